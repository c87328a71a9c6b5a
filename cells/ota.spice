* ------------------------------------------------------------------------------
* ota.spice        Two-stage Miller OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn vocm pbias

* Fingered devices carry the diffusion of their own stripes, drains shared
* between fingers; single fingers use 0.29 um of diffusion a side.

* ---------------------------------------------------------------- bias
* pbias sits about 1.6 V below vdd at ss_cold, where a tail on it would have no
* headroom left. Iu/2 is copied once and rebuilt as a low-overdrive tail gate.
XMPC  nref  pbias  vdd   vdd   sky130_fd_pr__pfet_01v8     W=2   L=2   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ Iu/2, half the unit
XMNR  nref  nref   vss   vss   sky130_fd_pr__nfet_01v8     W=2   L=2   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ long, ratio only
XMNS  ptail nref   vss   vss   sky130_fd_pr__nfet_01v8     W=2   L=2   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1:1 with XMNR
XMPT  ptail ptail  vdd   vdd   sky130_fd_pr__pfet_01v8     W=10  L=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ wide for low vdsat

* ---------------------------------------------------------------- input stage
XMT   tail  ptail  vdd   vdd   sky130_fd_pr__pfet_01v8     W=120 L=1   nf=1 ad=34.8  as=34.8  pd=240.58 ps=240.58 $ 6 Iu, 12 x XMPT
XM1   xp    inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt W=150 L=1   nf=6 ad=21.75 as=29    pd=151.74 ps=202.32 $ 150 um2 for offset and flicker
XM2   xn    inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt W=150 L=1   nf=6 ad=21.75 as=29    pd=151.74 ps=202.32 $ 150 um2 for offset and flicker
XM3   xp    vcmfb  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=15  L=1   nf=3 ad=2.9   as=2.9   pd=21.16  ps=21.16  $ 3 Iu, fingers as XMC3
XM4   xn    vcmfb  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=15  L=1   nf=3 ad=2.9   as=2.9   pd=21.16  ps=21.16  $ 3 Iu, fingers as XMC3

* ---------------------------------------------------------------- output stage
XM5   outp  xp     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=30  L=0.5 nf=2 ad=4.35  as=8.7   pd=30.58  ps=61.16  $ gm against the output pole
XM6   outn  xn     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=30  L=0.5 nf=2 ad=4.35  as=8.7   pd=30.58  ps=61.16  $ gm against the output pole
XM7   outp  pbias  vdd   vdd   sky130_fd_pr__pfet_01v8     W=32  L=2   nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 8 Iu from pbias
XM8   outn  pbias  vdd   vdd   sky130_fd_pr__pfet_01v8     W=32  L=2   nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 8 Iu from pbias

* ---------------------------------------------------------------- compensation
* Rz (about 2 kohm) is above 1/gm2 so its zero lands on the output pole; a larger
* value lifts the crossover at ss_cold into a doublet and costs margin there.
XRZP  xp    zp     vss   sky130_fd_pr__res_high_po  w=1    l=5
XRZN  xn    zn     vss   sky130_fd_pr__res_high_po  w=1    l=5
XCCP  zp    outp         sky130_fd_pr__cap_mim_m3_1 w=14   l=14
XCCN  zn    outn         sky130_fd_pr__cap_mim_m3_1 w=14   l=14

* ---------------------------------------------------------------- common-mode loop
* The sense resistors (about 200 kohm) are bypassed so that the pole they make
* with the XMC1 gate stays well above the loop crossover.
XRSP  outp  vsense vss   sky130_fd_pr__res_high_po  w=0.35 l=200
XRSN  outn  vsense vss   sky130_fd_pr__res_high_po  w=0.35 l=200
XCSP  outp  vsense       sky130_fd_pr__cap_mim_m3_1 w=5    l=5
XCSN  outn  vsense       sky130_fd_pr__cap_mim_m3_1 w=5    l=5

* The diodes are lvt: at ff_hot the lvt pair's |VT| falls to about 0.15 V, and a
* standard-VT diode then pulls XMC1 out of saturation.
XMCT  ctail ptail  vdd   vdd   sky130_fd_pr__pfet_01v8     W=40  L=1   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 2 Iu, 4 x XMPT
XMC1  vcmfb vsense ctail ctail sky130_fd_pr__pfet_01v8_lvt W=10  L=0.5 nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ small gate on the sense node
XMC2  cref  vocm   ctail ctail sky130_fd_pr__pfet_01v8_lvt W=10  L=0.5 nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matches XMC1
XMC3  vcmfb vcmfb  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5   L=1   nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 1:3 into XM3 and XM4
XMC4  cref  cref   vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5   L=1   nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ matches XMC3

* ---------------------------------------------------------------- wire estimates
CWXP  xp     vss  5f   $ wire estimate
CWXN  xn     vss  5f   $ wire estimate
CWT   tail   vss  10f  $ wire estimate
CWS   vsense vss  5f   $ wire estimate

.ends ota
