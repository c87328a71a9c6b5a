Main ring ceiling
* ------------------------------------------------------------------------------
* ring.sp        Main ring frequency at both control extremes
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* The gates sit where the replica's do (inp at vdd, inn at vss) for the
* first microsecond and the other way round for the second, so the main
* path is at full steering both ways.
.param period = 15.625n

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- V-to-I gates through 100 ohm
vinp   vinps  0      pwl(0 {vdd} 1u {vdd} 1.01u 0)
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 0 1u 0 1.01u {vdd})
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock  vdd 0 clk_buf nbias pbias rp rn mp mn vlock range_lock

* ---------------------------------------------------------------- start
* The bias, span, lock and replica nodes start from the state in which the
* lock settled alone at this corner (tools/locked_bench.tcl), and the main
* ring from rest.
.ic v(mp)=0 v(mn)=0

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(mp) v(mn) v(rp) v(rn) v(vlock)
tran 0.25n 2u 0 1n
rusage traniter tranpoints
let main = v(mp) - v(mn)
let replica = v(rp) - v(rn)
meas tran th1 when main=0 rise=1 from=0.6u
meas tran th9 when main=0 rise=9 from=0.6u
let tl1 = 0
let tl3 = 1
meas tran tl1 when main=0 rise=1 from=1.6u
meas tran tl3 when main=0 rise=3 from=1.6u
meas tran tr1 when replica=0 rise=1 from=0.6u
meas tran tr9 when replica=0 rise=9 from=0.6u
let fhigh_mhz = 8/(th9 - th1)/1e6
let flow_mhz = 2/(tl3 - tl1)/1e6
let freplica_mhz = 8/(tr9 - tr1)/1e6
let fmax_mhz = 0.5*(fhigh_mhz + flow_mhz + abs(fhigh_mhz - flow_mhz))
meas tran vlock_mid find v(vlock) at=0.99u
let main_to_replica_pct = 100*(fhigh_mhz - freplica_mhz)/freplica_mhz
print fhigh_mhz flow_mhz freplica_mhz fmax_mhz main_to_replica_pct
meas tran vlock_0 find v(vlock) at=0.05u
meas tran vlock_3 find v(vlock) at=0.3u
meas tran m_max max main from=0.5u to=1u
meas tran m_min min main from=0.5u to=1u
meas tran r_max max replica from=0.5u to=1u

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
