* ------------------------------------------------------------------------------
* vtoi.spice       Linear PMOS V-to-I with source-following loops
* ------------------------------------------------------------------------------

.subckt vtoi vdd vss inp inn ta tb tm_sel ptail iout

* ---------------------------------------------------------------- select inverter
xsp   tm_selb tm_sel vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic inverter
xsn   tm_selb tm_sel vss  vss  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ logic inverter

* ---------------------------------------------------------------- input gates
* The NMOS half carries the 0.3 V to 0.8 V gate range, the PMOS half only its
* upper end, so the NMOS is the wider one.
xgan  inp   tm_selb ga   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ TG pole near 1 GHz into the sense gate
xgap  inp   tm_sel  ga   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ passes the upper end only
xgbn  inn   tm_selb gb   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ TG pole near 1 GHz into the sense gate
xgbp  inn   tm_sel  gb   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ passes the upper end only

* ---------------------------------------------------------------- tester gates
xtan  ta    tm_sel  ga   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the input gate
xtap  ta    tm_selb ga   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as the input gate
xtbn  tb    tm_sel  gb   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the input gate
xtbp  tb    tm_selb gb   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as the input gate

* ---------------------------------------------------------------- tail
* Four matched units, so the main and replica tails differ by about 0.2 %
* and the VDSAT stays near 0.12 V at ss_cold. Their gates load ptail, the
* span servo's slowest node after its own, so they are kept to 25 um2 each.
xt1   tail  ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=25   L=1    nf=1 ad=7.25  as=7.25  pd=50.58  ps=50.58  $ 20 uA a unit
xt2   tail  ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=25   L=1    nf=1 ad=7.25  as=7.25  pd=50.58  ps=50.58  $ 20 uA a unit
xt3   tail  ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=25   L=1    nf=1 ad=7.25  as=7.25  pd=50.58  ps=50.58  $ 20 uA a unit
xt4   tail  ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=25   L=1    nf=1 ad=7.25  as=7.25  pd=50.58  ps=50.58  $ 20 uA a unit

* ---------------------------------------------------------------- follower bias
* Ib of about 1 uA a side sinks each sense device's drain, and a source of
* about 4 uA into each source node puts it back. The extra 3 uA keeps a
* side's loop closed while its Rdeg current reverses, which at ss takes a
* 0.32 V input, and iout gains it as a fixed offset that the replica shares.
* Ib sets how fast the loop follows, because the sense device's current
* charges the Miller capacitor. With a third of this Ib and a 32 fF Miller
* capacitor, iout took 20 to 29 ns to reach 90 % of a 0.4 V input step and
* 30 to 52 ns to come back from cut-off (-0.7 V to -0.2 V); these sizes
* take 3.5 to 7.5 ns and 14 to 18 ns (V-to-I alone into 0.95 V, five
* corners). The off side's sense device, about 0.1 V below its Ib at full
* steering, leaks a share of Ib out of the main path; at +0.5 V the main
* path's ratio to the replica moves by at most 1.8 % from where a third of
* Ib left it (same deck).
xbp   nb    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 0.8 uA, a 25th of a tail unit
xbd   nb    nb      vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=4    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode
xba   ya    nb      vss  vss  sky130_fd_pr__nfet_01v8 W=2.4  L=4    nf=1 ad=0.696 as=0.696 pd=5.58   ps=5.58   $ Ib, side a, 1.2 times the diode
xbb   yb    nb      vss  vss  sky130_fd_pr__nfet_01v8 W=2.4  L=4    nf=1 ad=0.696 as=0.696 pd=5.58   ps=5.58   $ Ib, side b
xia   sa    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=5    L=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ Ib plus 3 uA into side a
xib   sb    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8 W=5    L=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ Ib plus 3 uA into side b

* ---------------------------------------------------------------- cut-off catch
* Beyond cut-off a side's sense device starves and Ib pulls its y node to
* vss; the loop then came back only after Ib had recharged it. A follower
* holds each y node about 0.1 V below its working level instead, where the
* inverting stage passes a fiftieth of its load and the pass device stays
* off. Its gate is set by a copy of the follower on a copy of the inverting
* stage, both at 0.34 uA, so the level tracks the corner.
xkp   vk    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42   $ 0.34 uA
xk2   vk    vk      vk1  vss  sky130_fd_pr__nfet_01v8_lvt W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ copy of the followers
xk1   vk1   vk1     vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ copy of the inverting stage
xfa   vdd   vk      ya   vss  sky130_fd_pr__nfet_01v8_lvt W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds ya, off while the loop works
xfb   vdd   vk      yb   vss  sky130_fd_pr__nfet_01v8_lvt W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds yb

* ---------------------------------------------------------------- degeneration
* Side a (gate from inp) dumps to vss; side b (gate from inn) is iout, so iout
* rises with inp - inn.
xra   tail  sa      vss  sky130_fd_pr__res_high_po W=2 L=27   $ Rdeg, Itail x Rdeg near 0.40 V at 80 uA
xrb   tail  sb      vss  sky130_fd_pr__res_high_po W=2 L=27   $ Rdeg, matched to side a

* ---------------------------------------------------------------- side a loop
* The sense device holds Ib, so its source follows its gate, and the pass
* device takes the rest of the side's current. The loop divides the sense
* device's 1/gm by its gain.
xsa   ya    ga      sa   sa   sky130_fd_pr__pfet_01v8_lvt W=3   L=2   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ sense, Ib per um as at W = 1, so Vsg still clears the divider node at tt
xna   za    ya      vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8   L=1   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ inverting stage
xla   za    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8     W=20  L=1   nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ Ic, 16 uA from vdd
xpa   vss   za      sa   sa   sky130_fd_pr__pfet_01v8_lvt W=80  L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pass, into the dump; at W = 20 it sat up to 48 mV into triode at code 3.5 (headroom, tt and ss_hot)
xca   za    ya      sky130_fd_pr__cap_mim_m3_1 W=3 L=3     $ Miller, 19 fF: at most 9 % overshoot on a 0.4 V step, 21 % at 2.5 um

* ---------------------------------------------------------------- side b loop
xsb   yb    gb      sb   sb   sky130_fd_pr__pfet_01v8_lvt W=3   L=2   nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as side a
xnb   zb    yb      vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8   L=1   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as side a
xlb   zb    ptail   vdd  vdd  sky130_fd_pr__pfet_01v8     W=20  L=1   nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ as side a
xpb   iout  zb      sb   sb   sky130_fd_pr__pfet_01v8_lvt W=80  L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pass, into the divider
xcb   zb    yb      sky130_fd_pr__cap_mim_m3_1 W=3 L=3     $ as side a

* ---------------------------------------------------------------- wires
cwga  ga    vss 3f   $ wire estimate
cwgb  gb    vss 3f
cwt   tail  vss 10f
cwo   iout  vss 5f

.ends vtoi
