* ------------------------------------------------------------------------------
* dac_unit.spice   Feedback DAC unit with its clocked driver latch
* ------------------------------------------------------------------------------
.subckt dac_unit vdd vss clk_d sel ioutp ioutn nbias ncas

* ---------------------------------------------------------------- select buffers
* Both write stacks take their data from like inverters, so the two
* sides see the same source impedance when clk_d kicks the data gates.
XMi1   selb  sel   vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, settles long before clk_d
XMi2   selb  sel   vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XMi3   selt  selb  vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matched to XMi1
XMi4   selt  selb  vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matched to XMi2

* ---------------------------------------------------------------- write stacks
* The clocked device sits at the rail so a data change while clk_d is low
* only shares charge with a node that the latch holds.
XMw1   qb    selt  xw1   vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ data, overpowers the latch pull-up
XMw2   xw1   clk_d vss   vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clock, same as the data device
XMw3   q     selb  xw2   vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ data, mirror of XMw1
XMw4   xw2   clk_d vss   vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clock, mirror of XMw2

* ---------------------------------------------------------------- latch
XMl1   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, so the write stack wins
XMl2   q     qb    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum hold
XMl3   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, mirror of XMl1
XMl4   qb    q     vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum hold, mirror of XMl2

* ---------------------------------------------------------------- switch drivers
* The write stack pulls one latch node down at once and the weak pull-up
* raises the other about 0.3 ns later, so the gate that turns on leads and
* the one that turns off lags. The gates cross high and one switch always
* conducts; both orders of edges are alike, so a run gains no charge.
XMd1   a1    qb    vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ first stage, light load on the latch
XMd2   a1    qb    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ first stage
XMd3   a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ second stage
XMd4   a2    a1    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ second stage
XMd5   gp    a2    vdd   vdd  sky130_fd_pr__pfet_01v8  W=1.26  L=0.15  nf=1 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ gate rise, matched to XMd6 fall
XMd6   gp    a2    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate fall
XMd7   b1    q     vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of XMd1
XMd8   b1    q     vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of XMd2
XMd9   b2    b1    vdd   vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ mirror of XMd3
XMd10  b2    b1    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of XMd4
XMd11  gn    b2    vdd   vdd  sky130_fd_pr__pfet_01v8  W=1.26  L=0.15  nf=1 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ mirror of XMd5
XMd12  gn    b2    vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ mirror of XMd6

* ---------------------------------------------------------------- current path
XMs1   ioutp gp    cs    vss  sky130_fd_pr__nfet_01v8  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ switch, wide so the common source moves little while both conduct
XMs2   ioutn gn    cs    vss  sky130_fd_pr__nfet_01v8  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ switch, mirror of XMs1
XMc    cs    ncas  mid   vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ cascode in triode, lvt and short so ncas can sit low enough for the bias copy at ss_hot
XMu    mid   nbias vss   vss  sky130_fd_pr__nfet_01v8  W=10.8  L=10.8  nf=1 ad=3.132  as=3.132  pd=22.18  ps=22.18  $ unit source, 117 um2 for flicker noise and matching

* ---------------------------------------------------------------- wires
Cwq    q     vss   0.5f $ wire estimate
Cwqb   qb    vss   0.5f $ wire estimate
Cwgp   gp    vss   1f   $ wire estimate
Cwgn   gn    vss   1f   $ wire estimate
Cwcs   cs    vss   0.5f $ wire estimate
Cwmid  mid   vss   0.5f $ wire estimate
.ends
