* ------------------------------------------------------------------------------
* vtoi.spice       Degenerated PMOS V-to-I converter with test gates
* ------------------------------------------------------------------------------

.subckt vtoi vdd vss inp inn ta tb tm_sel ptail iout

* ---------------------------------------------------------------- select inverter
xsp   tm_selb tm_sel vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic inverter
xsn   tm_selb tm_sel vss  vss  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ logic inverter

* ---------------------------------------------------------------- input gates
* The NMOS half carries the 0.3 V to 0.8 V gate range, the PMOS half only its
* upper end, so the NMOS is the wider one.
xgan  inp   tm_selb ga   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ TG pole near 1 GHz into the pair gate
xgap  inp   tm_sel  ga   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ passes the upper end only
xgbn  inn   tm_selb gb   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ TG pole near 1 GHz into the pair gate
xgbp  inn   tm_sel  gb   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ passes the upper end only

* ---------------------------------------------------------------- tester gates
xtan  ta    tm_sel  ga   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the input gate
xtap  ta    tm_selb ga   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as the input gate
xtbn  tb    tm_sel  gb   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the input gate
xtbp  tb    tm_selb gb   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as the input gate

* ---------------------------------------------------------------- tail
xtail tail  ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=80   L=0.5  nf=1 ad=23.2  as=23.2  pd=160.6 ps=160.6  $ VDSAT near 0.12 V at 30 uA, fits 0.15 V at ss_cold

* ---------------------------------------------------------------- degenerated pair
* Side a (gate from inp) dumps to vss; side b (gate from inn) is iout, so iout
* rises with inp - inn.
xra   tail  sa      vss  sky130_fd_pr__res_high_po W=1 L=40   $ Rdeg, Itail x Rdeg near 0.40 V at 30 uA
xrb   tail  sb      vss  sky130_fd_pr__res_high_po W=1 L=40   $ Rdeg, matched to side a
xma   vss   ga      sa   sa   sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion keeps 1/gm small against Rdeg
xmb   iout  gb      sb   sb   sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ matched to side a

* ---------------------------------------------------------------- wires
cwga  ga    vss 3f   $ wire estimate
cwgb  gb    vss 3f
cwt   tail  vss 5f
cwo   iout  vss 5f

.ends vtoi
