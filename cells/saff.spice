* ------------------------------------------------------------------------------
* saff.spice       PMOS-input StrongARM flip-flop with NOR latch
* ------------------------------------------------------------------------------

.subckt saff vdd vss clk inp inn q qb

* ---------------------------------------------------------------- clock inverter
xcp   clkb  clk   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ drives tail and four resets
xcn   clkb  clk   vss   vss   sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ half the PMOS width

* ---------------------------------------------------------------- strongarm
* Evaluates while clk is high. Side a regenerates low when inp - inn is above
* the trip, so the high-going output sb sets the latch.
*
* xia is 20 % wider than xib on purpose. The trip then sits at inp - inn =
* +0.13 to +0.16 V with both inputs near 0.12 V, where a stopped ring rests,
* so a ring at rest reads a steady q = 0 and decodes as code 0. At 30 % the
* codes at -0.25 V moved by about 8 mV at ss_hot and ff_hot.
xtl   tail  clkb  vdd   vdd   sky130_fd_pr__pfet_01v8     W=4   L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58   $ tail, fast rise at evaluation
xia   xa    inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ designed offset, see above
xib   xb    inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ small, limits kickback into the ring
xpa   sa    sb    xa    vdd   sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ regeneration, minimum length
xpb   sb    sa    xb    vdd   sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ regeneration, minimum length
xna   sa    sb    vss   vss   sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ regeneration, minimum length
xnb   sb    sa    vss   vss   sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ regeneration, minimum length

* ---------------------------------------------------------------- reset
xrsa  sa    clkb  vss   vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum reset
xrsb  sb    clkb  vss   vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum reset
xrxa  xa    clkb  vss   vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum reset
xrxb  xb    clkb  vss   vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum reset

* ---------------------------------------------------------------- nor latch
* Reset leaves sa = sb = 0, which a NOR latch holds; a NAND latch would give
* q = qb = 1 there.
xq1p  q1    sa    vdd   vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ series pair, twice the NMOS
xq2p  q     qb    q1    vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ series pair, twice the NMOS
xq1n  q     sa    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum NOR pull-down
xq2n  q     qb    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum NOR pull-down
xb1p  qb1   sb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ series pair, twice the NMOS
xb2p  qb    q     qb1   vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ series pair, twice the NMOS
xb1n  qb    sb    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum NOR pull-down
xb2n  qb    q     vss   vss   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum NOR pull-down

* ---------------------------------------------------------------- wires
cwsa  sa    vss 1f   $ wire estimate
cwsb  sb    vss 1f
cwq   q     vss 2f
cwqb  qb    vss 2f

.ends saff
