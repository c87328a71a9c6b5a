Main ring ceiling
* ------------------------------------------------------------------------------
* ring.sp        Main and replica rings at full steering
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* The lock starts held, below every corner's lock point, and has tpre to
* lock. The main gates then sit where the replica's do (ring side at vss,
* dump side at vdd) up to tswap, and the other way round after it.
.param period = 15.625n
.param tpre   = 1.2u
.param tswap  = 1.8u
.param tstop  = 2.2u
.csparam tpre_cs  = {tpre}
.csparam tswap_cs = {tswap}
.csparam tstop_cs = {tstop}
.csparam tlow_cs  = {tswap + 0.1u}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- V-to-I gates through 100 ohm
vinp   vinps  0      pwl(0 {vdd} {tswap} {vdd} {tswap + 10n} 0)
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 0 {tswap} 0 {tswap + 10n} {vdd})
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 r0 r1 r2 r3 rtick rgate rshift vco_core
xlock  vdd 0 clk_buf ready nbias r0 r1 r2 r3 rtick rgate rshift vlock range_lock

* ---------------------------------------------------------------- main samples, next-stage load
xfm0   clk_buf s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1   clk_buf s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2   clk_buf s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3   clk_buf s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1
xxm0   s0 fm0 0 0 vdd vdd km0 sky130_fd_sc_hd__xor2_1
xxm1   s1 fm1 0 0 vdd vdd km1 sky130_fd_sc_hd__xor2_1
xxm2   s2 fm2 0 0 vdd vdd km2 sky130_fd_sc_hd__xor2_1
xxm3   s3 fm3 0 0 vdd vdd km3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- slow nodes
* Bias and span start near their settled values. The lock starts held with
* vlock low and its hold nearly run out, which is a valid start at every
* corner; the hold then presets vlock.
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402
+ v(ptail)=0.794 v(vlock)=0.6 v(xlock.vh)=0.6 v(xlock.vdet)=0
+ v(xvco.mp0)=0.5 v(xvco.mn0)=0 v(xvco.mp1)=0 v(xvco.mn1)=0.5
+ v(xvco.rp0)=0.5 v(xvco.rn0)=0 v(xvco.rp1)=0 v(xvco.rn1)=0.5

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(xvco.mp0) v(xvco.mn0) v(xvco.rp0) v(xvco.rn0) v(vlock) v(xlock.vdet) v(xlock.vh) v(xlock.full) v(xlock.c0) v(xlock.c1) v(xlock.c2) v(xlock.c3)
save @m.xvco.xdr.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvco.xdr.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xvco.xdm.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvco.xdm.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.25n $&tstop_cs

* ---------------------------------------------------------------- rates
* Ring side low: every rising crossing of phase 0 from tpre to tswap counts.
let main = v(xvco.mp0) - v(xvco.mn0)
let replica = v(xvco.rp0) - v(xvco.rn0)
meas tran th1  when main=0 rise=1  from=$&tpre_cs
meas tran th17 when main=0 rise=17 from=$&tpre_cs
meas tran tr1  when replica=0 rise=1  from=$&tpre_cs
meas tran tr17 when replica=0 rise=17 from=$&tpre_cs
let fhigh_mhz = 16/(th17 - th1)/1e6
let freplica_mhz = 16/(tr17 - tr1)/1e6
let main_to_replica_pct = 100*(fhigh_mhz - freplica_mhz)/freplica_mhz

* Ring side high: the main ring may stop, which reads as zero. A stopped
* ring still crosses zero on clock feedthrough, so a swing under 0.2 V counts
* as stopped.
let tl1 = 0
let tl3 = 1
meas tran tl1 when main=0 rise=1 from=$&tlow_cs
meas tran tl3 when main=0 rise=3 from=$&tlow_cs
meas tran swing_low pp main from=$&tlow_cs to=$&tstop_cs
let flow_mhz = (swing_low gt 0.2)*2/(tl3 - tl1)/1e6
let fmax_mhz = 0.5*(fhigh_mhz + flow_mhz + abs(fhigh_mhz - flow_mhz))

* ---------------------------------------------------------------- divider split at lock
let irr = abs(@m.xvco.xdr.xmr.msky130_fd_pr__pfet_01v8_lvt[id])
let ird = abs(@m.xvco.xdr.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
let imr = abs(@m.xvco.xdm.xmr.msky130_fd_pr__pfet_01v8_lvt[id])
let imd = abs(@m.xvco.xdm.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
let beta_replica = irr/(irr + ird)
let beta_main = imr/(imr + imd)
meas tran beta avg beta_replica from=$&tpre_cs to=$&tswap_cs
meas tran beta_m avg beta_main from=$&tpre_cs to=$&tswap_cs
meas tran iring_ua avg irr from=$&tpre_cs to=$&tswap_cs
meas tran imain_ua avg imr from=$&tpre_cs to=$&tswap_cs
meas tran vlock_lock avg v(vlock) from=$&tpre_cs to=$&tswap_cs
let iring_ua = iring_ua*1e6
let imain_ua = imain_ua*1e6
meas tran full_fraction avg v(xlock.full) from=$&tpre_cs to=$&tswap_cs
meas tran c0_fraction avg v(xlock.c0) from=$&tpre_cs to=$&tswap_cs
meas tran c1_fraction avg v(xlock.c1) from=$&tpre_cs to=$&tswap_cs
meas tran vdet_max max v(xlock.vdet) from=$&tpre_cs to=$&tswap_cs
wrdata ring_lock.txt v(vlock) v(xlock.vdet) v(xlock.vh)
print fhigh_mhz flow_mhz freplica_mhz fmax_mhz main_to_replica_pct beta beta_m iring_ua imain_ua
.endc
.end
