* ------------------------------------------------------------------------------
* range_lock.spice     Frequency lock of the replica ring
* ------------------------------------------------------------------------------
.subckt range_lock vdd vss clk nbias pbias rp rn mp mn vlock

* ---------------------------------------------------------------- replica comparator
* Cross-coupled loads of three times the diodes give the comparator
* hysteresis, so a sampler's kick near a crossing of the replica phase
* cannot toggle cmp twice and each replica cycle gives one packet.
xct    ct     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=4     L=2     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ tail, Iu as the pbias diode
xc1    cd     rp     ct     ct   sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt and wide, the tail keeps headroom over a 0.5 V crossing at ss_cold
xc2    co     rn     ct     ct   sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matched to xc1
xc3    cd     cd     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2     L=1     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ diode load
xc4    co     co     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2     L=1     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ diode load
xc7    cd     co     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=6     L=1     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ cross load, three times the diode, trips at half the tail
xc8    co     cd     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=6     L=1     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ cross load
xc5    cs     co     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lvt, co reaches only 0.45 V at ff_hot, and cs must clear the inverter at ss_cold
xc6    cs     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=4     L=2     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load, Iu
xcinv  cs     vss vss vdd vdd cmp           sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- main ring dummy
* The same input stage, so mp and mn carry the load of rp and rn. Nothing
* downstream uses it, so it has no output stage.
xdt    dt     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=4     L=2     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ as xct
xd1    dd     mp     dt     dt   sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as xc1
xd2    do     mn     dt     dt   sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as xc2
xd3    dd     dd     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2     L=1     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as xc3
xd4    do     do     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2     L=1     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as xc4
xd7    dd     do     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=6     L=1     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ as xc7
xd8    do     dd     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=6     L=1     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ as xc8

* ---------------------------------------------------------------- packet phases
* b plates reach the virtual ground on the phase, a plates step one gate
* delay later, so each step lands while its b plate is on vg.
xrdly  cmp    vss vss vdd vdd cmpd          sky130_fd_sc_hd__dlygate4sd3_1
xrb    cmp    vss vss vdd vdd cmpb          sky130_fd_sc_hd__inv_1
xrdb   cmpd   vss vss vdd vdd cmpdb         sky130_fd_sc_hd__inv_1
xkdly  clk    vss vss vdd vdd clkd          sky130_fd_sc_hd__dlygate4sd3_1
xkb    clk    vss vss vdd vdd clkb          sky130_fd_sc_hd__inv_1
xkdb   clkd   vss vss vdd vdd clkdb         sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- packet level
* vq sits near 0.5 V. Both trains carry the integrator's offset as an
* error of 2 Vos / vq in the lock point, because one train draws its charge
* from vg and the other pushes it in, so vq is kept as high as the NMOS
* a-plate switches still pass fully at ss_cold and 1.7 V. A follower at
* 2 Iu with a reservoir recharges each a plate within its off phase. The
* string's taps also set the integrator's clamp and the stall detector's
* level.
xqi    vqg    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=4     L=2     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ Iu
xrq1   vqg    vtap   vss  sky130_fd_pr__res_high_po W=1 L=125  $ 41 kohm, vqg near 1.14 V
xrq2   vtap   vstall vss  sky130_fd_pr__res_high_po W=1 L=11.5 $ 3.8 kohm, vtap near 0.35 V
xrq3   vstall vss    vss  sky130_fd_pr__res_high_po W=1 L=43.5 $ 14 kohm, vstall near 0.28 V
xqf    vdd    vqg    vq     vss  sky130_fd_pr__nfet_01v8_lvt W=16    L=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ follower, 1 kohm against the packet
xqs    vq     nbias  vss    vss  sky130_fd_pr__nfet_01v8    W=21.6  L=10.8  nf=1 ad=6.264  as=6.264  pd=43.78  ps=43.78  $ follower sink, 2 Iu from nbias
xcq    vq     vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF, dips about 30 mV a packet

* ---------------------------------------------------------------- clock packet, C2
* Fifteen units. The integrator's input sits at vss, so the b plates rest
* on vss between packets and the packet charge returns to a stiff node.
* The a plate falls from vq while b is on vg, so each clock draws C2 vq
* from vg and raises the integrator.
xk1    kb     clk    vg     vss  sky130_fd_pr__nfet_01v8    W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ b to vg
xk1d   vg     clkb   vg     vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ half of xk1, takes back its injection
xk2    kb     clkb   vss    vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ b to vss
xk3    ka     clkdb  vq     vss  sky130_fd_pr__nfet_01v8    W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ a to vq
xk4    ka     clkd   vss    vss  sky130_fd_pr__nfet_01v8    W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ a to vss
xck0   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2   $ unit, the kit's smallest
xck1   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck2   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck3   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck4   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck5   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck6   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck7   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck8   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck9   ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck10  ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck11  ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck12  ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck13  ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xck14  ka     kb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ---------------------------------------------------------------- replica packet, C1
* Thirty-one units, stepped the other way, so each replica cycle pushes
* C1 vq into vg and lowers the integrator.
xr1    rb     cmp    vg     vss  sky130_fd_pr__nfet_01v8    W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ as xk1
xr1d   vg     cmpb   vg     vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ as xk1d
xr2    rb     cmpb   vss    vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ as xk2
xr3    ra     cmpd   vq     vss  sky130_fd_pr__nfet_01v8    W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xk3
xr4    ra     cmpdb  vss    vss  sky130_fd_pr__nfet_01v8    W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xk4
xcr0   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr1   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr2   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr3   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr4   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr5   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr6   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr7   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr8   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr9   ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr10  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr11  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr12  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr13  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr14  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr15  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr16  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr17  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr18  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr19  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr20  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr21  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr22  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr23  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr24  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr25  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr26  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr27  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr28  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr29  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcr30  ra     rb     sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ---------------------------------------------------------------- integrator
* Two stages with inputs at vss, so vi spans about 0.15 V to vdd - 0.2 V.
* The lvt loads sit in weak inversion below the pair's source, and the
* second stage runs at their current density to keep the offset low. Its
* 4 Iu sets the output pole, which sees Cg through Cint, so a clock packet
* settles within its 7 ns phase.
xot    ot     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=8     L=2     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ tail, 2 Iu
xo1    od     vg     ot     ot   sky130_fd_pr__pfet_01v8_lvt W=8     L=1     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt, gm for a 3 ns recovery
xo2    o1     vss    ot     ot   sky130_fd_pr__pfet_01v8_lvt W=8     L=1     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matched to xo1
xo3    od     od     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=16    L=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ wide load diode, low VGS
xo4    o1     od     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=16    L=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ load mirror
xo5    vi     o1     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=64    L=1     nf=1 ad=18.56  as=18.56  pd=128.58 ps=128.58 $ gain stage, 4 Iu at the loads' density
xo6    vi     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=16    L=2     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ gain-stage load, 4 Iu
xcc    o1     vi     sky130_fd_pr__cap_mim_m3_1 W=17 L=17  $ 0.6 pF Miller
* Cg takes each packet's kick, so vg moves by only a few mV. Larger kicks
* are rectified by the input pair into an offset on vg, which the lock
* point takes as 2 Vos / vq.
xcg0   vg     vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 5.4 pF in three
xcg1   vg     vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcg2   vg     vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* The clamp holds vi near 1.25 V (1.1 to 1.35 V over the corners), where the
* divider already gives the ring the whole tail, so a start from vdd does
* not slew through a flat range of the replica's rate.
xcl    vss    vtap   vi     vi   sky130_fd_pr__pfet_01v8_lvt W=2     L=0.5   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ clamp, conducts above vtap + |VT|
* Cint sets the step that one replica packet gives vi, about 17 mV at tt,
* or 3.5 % of the replica's rate at its slope there of 62 MHz/V. From vss
* the clock packets alone raise vi by about 0.5 V/us.
xci0   vi     vg     sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 3.6 pF in two
xci1   vi     vg     sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ---------------------------------------------------------------- filter
* Two RC sections, poles near 1.2 and 3 MHz, against the 2.06 MHz packet
* pattern.
xrf1   vi     vf     vss  sky130_fd_pr__res_high_po W=0.35 L=87.5 $ 80 kohm
xcf1   vf     vss    sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ 1 pF
xrf2   vf     vlock  vss  sky130_fd_pr__res_high_po W=0.35 L=350  $ 320 kohm, four times xrf1
xcf2   vlock  vss    sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.25 pF, a quarter of xcf1

* ---------------------------------------------------------------- stall detector
* Two timers ramp from small currents, one while cmp is low and one while
* it is high, and each is emptied by the other level. A replica stopped in
* either state trips one of them after about 250 ns, longer than a half
* cycle of the slowest running replica. With vf above every corner's lock
* point as well, a little below the clamp, vi is tied to vg and the
* integrator is discharged until vf has fallen out of that range.
* The level reaches the gate through about 0.6 us of RC, because a ring at
* rest at ss_cold starts quickly only with vlock near the clamp, some 0.1 V
* above where vf first crosses the level.
xs1    vtl    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=1     L=8     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ Iu/16 ramp
xs2    vtl    cmp    vss    vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ empties vtl while cmp is high
xctl   vtl    vss    sky130_fd_pr__cap_mim_m3_1 W=12 L=12  $ 0.3 pF, trips near 250 ns
xs3    vth    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8    W=1     L=8     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ Iu/16 ramp
xs4    vth    cmpb   vss    vss  sky130_fd_pr__nfet_01v8    W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ empties vth while cmp is low
xcth   vth    vss    sky130_fd_pr__cap_mim_m3_1 W=12 L=12  $ as xctl
xtlb   vtl    vss vss vdd vdd tlb           sky130_fd_sc_hd__inv_1
xthb   vth    vss vss vdd vdd thb           sky130_fd_sc_hd__inv_1
xrun   tlb    thb    vss vss vdd vdd running sky130_fd_sc_hd__and2_1
xh1    up     vstall vf     vf    sky130_fd_pr__pfet_01v8_lvt W=0.42  L=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ conducts about 0.07 V below the clamp
xh2    up     nbias  vss    vss  sky130_fd_pr__nfet_01v8    W=0.42  L=8     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-down, about 1 uA
xrh    up     upd    vss  sky130_fd_pr__res_high_po W=0.35 L=350  $ 320 kohm
xch    upd    vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF, level delayed by about 0.6 us
xhb    upd    vss vss vdd vdd hib           sky130_fd_sc_hd__inv_1
xsn    running hib   vss vss vdd vdd stall  sky130_fd_sc_hd__nor2_1
xsd    vi     stall  vg     vss  sky130_fd_pr__nfet_01v8    W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ discharges Cint

* ---------------------------------------------------------------- wiring
cwv    vlock  vss    30f   $ wire estimate, to the divider
cwg    vg     vss    10f   $ wire estimate
cwr    rb     vss    3f    $ wire estimate
cwk    kb     vss    3f    $ wire estimate
cwc    cmp    vss    5f    $ wire estimate
.ends range_lock
