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
* first 0.8 us and the other way round after it, so the main path is at full
* steering both ways. The lock starts settled, so each direction is read
* over its last 0.5 us and 0.4 us.
.param period = 15.625n
.csparam high_from_cs = 0.3u
.csparam high_to_cs   = 0.8u
.csparam low_from_cs  = 1.0u
.csparam low_to_cs    = 1.4u

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- V-to-I gates through 100 ohm
vinp   vinps  0      pwl(0 {vdd} 0.8u {vdd} 0.81u 0)
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 0 0.8u 0 0.81u {vdd})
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
* lock settled alone at this corner (tools/locked_bench.tcl). The main ring
* starts from rest, its feed at 0 V and a 20 mV seed on phase 0, the start
* from which a resistor-coupled ring runs rather than latches.
.ic v(xvco.vmain)=0 v(mp)=0.02 v(mn)=0 v(xvco.mp1)=0 v(xvco.mn1)=0
+ v(xvco.mp2)=0 v(xvco.mn2)=0 v(xvco.mp3)=0 v(xvco.mn3)=0

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(mp) v(mn) v(rp) v(rn) v(vlock)
tran 0.25n 1.4u 0 1n
rusage traniter tranpoints
let main = v(mp) - v(mn)
let replica = v(rp) - v(rn)
meas tran vlock_mid find v(vlock) at=0.79u
set wr_singlescale
set wr_vecnames
wrdata ring_wave.txt main replica
echo "high_from $&high_from_cs" > ring_windows.txt
echo "high_to $&high_to_cs" >> ring_windows.txt
echo "low_from $&low_from_cs" >> ring_windows.txt
echo "low_to $&low_to_cs" >> ring_windows.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
