* ------------------------------------------------------------------------------
* ring.spice       Four-stage resistor-coupled current-fed ring
* ------------------------------------------------------------------------------

.subckt ring vring vss p0 p1 p2 p3 n0 n1 n2 n3

* ---------------------------------------------------------------- stage 0
* The halves cross over into stage 0, so four stages give an odd inversion.
* Each coupling resistor comes from the other half's input, which is in
* phase with this stage's output, so it adds to the differential gain and
* takes from the common-mode gain that would latch the ring. R and C set
* the bottom of the range: below about 1/(10 R C) the swing collapses and
* the rate stops falling. R gm stays well above 2, so the common mode keeps
* a latched state; the pairs at the end of the file take it away.
xpp0  p0  n3  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=1, at 0.35 the lvt |VT| drop at ff_hot stalls the ring
xnp0  p0  n3  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip point near half of vring over the corners
xpn0  n0  p3  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn0  n0  p3  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp0  p3  p0  vss   sky130_fd_pr__res_high_po W=0.35 L=130  $ 131 kohm at tt
xrn0  n3  n0  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xcp0  p0  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8  $ 128 fF, about two thirds of the node
xcn0  n0  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
cwp0  p0  vss   10f  $ wire estimate
cwn0  n0  vss   10f  $ wire estimate

* ---------------------------------------------------------------- stage 1
xpp1  p1  p0  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp1  p1  p0  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1  n1  n0  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn1  n1  n0  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1  n0  p1  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xrn1  p0  n1  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xcp1  p1  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcn1  n1  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
cwp1  p1  vss   10f  $ wire estimate
cwn1  n1  vss   10f  $ wire estimate

* ---------------------------------------------------------------- stage 2
xpp2  p2  p1  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2  p2  p1  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2  n2  n1  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn2  n2  n1  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2  n1  p2  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xrn2  p1  n2  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xcp2  p2  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcn2  n2  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
cwp2  p2  vss   10f  $ wire estimate
cwn2  n2  vss   10f  $ wire estimate

* ---------------------------------------------------------------- stage 3
xpp3  p3  p2  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp3  p3  p2  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3  n3  n2  vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn3  n3  n2  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp3  n2  p3  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xrn3  p2  n3  vss   sky130_fd_pr__res_high_po W=0.35 L=130
xcp3  p3  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcn3  n3  vss   sky130_fd_pr__cap_mim_m3_1 W=8 L=8
cwp3  p3  vss   10f  $ wire estimate
cwn3  n3  vss   10f  $ wire estimate

* ---------------------------------------------------------------- common-mode latch breakers
* Without them the ring has a stable latched state, with p and n of each
* stage equal and the stages alternating, that holds from 30 uA at ss_hot
* and from 50 uA at the other corners, near the main ring's 44 to 60 uA at
* full steering; a main ring stopped by an overload and then driven to full
* steering stays there. Each node has an inverter from its own stage's other
* half. While the ring runs, p and n of a stage are opposite and each such
* inverter agrees with its node; in the latched state each fights its node,
* so the latch draws eight static currents from vring and does not hold at
* or below 80 uA at ss_hot and 120 uA at the other corners (ring alone,
* started latched). Their positive feedback lowers the rate at a given
* current by 15 to 19 %, and at 2 uA at tt, ss_cold and ss_hot it holds a
* ring at rest with its halves apart.
xxp0  p0  n0  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the stage's PMOS; at W = 0.7 the latch held at 80 uA at ss_hot and ff_hot
xxn0  p0  n0  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the stage's NMOS in W/L
xyp0  n0  p0  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyn0  n0  p0  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp1  p1  n1  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn1  p1  n1  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyp1  n1  p1  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyn1  n1  p1  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp2  p2  n2  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn2  p2  n2  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyp2  n2  p2  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyn2  n2  p2  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp3  p3  n3  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn3  p3  n3  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyp3  n3  p3  vring vring sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyn3  n3  p3  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ring
