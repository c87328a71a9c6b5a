* ------------------------------------------------------------------------------
* divider.spice    Lock-controlled current dividers of both VCO paths
* ------------------------------------------------------------------------------

.subckt divider iin_main iin_rep iring_main iring_rep idump vlock vdd vss

* ---------------------------------------------------------------- ring gate level
* One string sets the ring-side gate of both pairs, so its error is common
* to the main and replica paths. The ring-side drains sit on NMOS diodes, not
* on the rings, so vc only has to keep the pairs' sources between the diodes
* plus a VDSAT and the V-to-I pass device's compliance at a 0.30 V gate
* (0.20 vdd).
xrt   vdd   vc      vss  sky130_fd_pr__res_high_po W=0.35 L=99.7  $ 15 uA string
xrb   vc    vss     vss  sky130_fd_pr__res_high_po W=0.35 L=24.9  $ sets vc near 0.36 V

* ---------------------------------------------------------------- lock level shift
* One follower drives the dump-side gate of both pairs, so its offset moves
* the main and replica ratios together.
xfol  vdd        vlock  vd       vss      sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ wide, small and steady level shift
xfl   vd         vdd    vss      vss      sky130_fd_pr__nfet_01v8      W=0.5  L=8    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58  $ about 12 uA, holds vd against ring kickback

* ---------------------------------------------------------------- main pair
* W/L of 1280 keeps the pair near weak inversion up to the whole tail, so the
* split moves little with current. Both drains sit on matched NMOS diodes,
* because at L = 0.5 a drain-voltage difference alone shifts the split.
xmrm  nrm        vc     iin_main iin_main sky130_fd_pr__pfet_01v8_lvt  W=640  L=0.5  nf=8  ad=92.8   as=116    pd=2.32   ps=162.32  $ 320 um2 for matching
xmdm  ndm        vd     iin_main iin_main sky130_fd_pr__pfet_01v8_lvt  W=640  L=0.5  nf=8  ad=92.8   as=116    pd=2.32   ps=162.32  $ matches the ring branch
xndm  ndm        ndm    idump    vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58  $ dump diode, equals the ring-side drain

* ---------------------------------------------------------------- main fold
* The fold frees the ring node from the V-to-I's stack: the PMOS output can
* rise to about vdd - 0.45 V, where the pair needs its drain below 0.8 V.
* The PMOS output is 5/4 of its diode, so the whole tail at ss_hot still
* carries the replica past 31 MHz.
xnrm  nrm        nrm    vss      vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58  $ 64 um2, strong inversion at the top
xnmm  pgm        nrm    vss      vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58  $ 1:1 copy
xpgm  pgm        pgm    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  W=16   L=2    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ diode
xpom  iring_main pgm    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  W=20   L=2    nf=1  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ ring feed, 1.25 times the diode

* ---------------------------------------------------------------- replica pair
xmrr  nrr        vc     iin_rep  iin_rep  sky130_fd_pr__pfet_01v8_lvt  W=640  L=0.5  nf=8  ad=92.8   as=116    pd=2.32   ps=162.32  $ as the main pair
xmdr  ndr        vd     iin_rep  iin_rep  sky130_fd_pr__pfet_01v8_lvt  W=640  L=0.5  nf=8  ad=92.8   as=116    pd=2.32   ps=162.32
xndr  ndr        ndr    idump    vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58

* ---------------------------------------------------------------- replica fold
xnrr  nrr        nrr    vss      vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58
xnmr  pgr        nrr    vss      vss      sky130_fd_pr__nfet_01v8_lvt  W=32   L=2    nf=2  ad=4.64   as=9.28   pd=0.58   ps=32.58
xpgr  pgr        pgr    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  W=16   L=2    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xpor  iring_rep  pgr    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  W=20   L=2    nf=1  ad=5.8    as=5.8    pd=40.58  ps=40.58

* ---------------------------------------------------------------- wires
cwiin_main iin_main  vss 5f   $ wire estimate
cwiin_rep  iin_rep   vss 5f
cwvc       vc        vss 5f
cwvd       vd        vss 5f
cwnrm      nrm       vss 5f
cwnrr      nrr       vss 5f
cwpgm      pgm       vss 5f
cwpgr      pgr       vss 5f

.ends divider
