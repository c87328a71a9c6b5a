Start-up on a supply ramp
* ------------------------------------------------------------------------------
* startup.sp        Bias and span start-up on a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* The record runs 3.3 us past the end of the ramp, so it ends at least 3 us
* after the supply reaches 1.7 V, and its last 0.6 us give the final values.
.param period = 15.625n
.param tramp  = 1u
.param tclk   = 0
.param tgap   = 0
.param tgapat = {tramp + 1u}
.param tstop  = {tramp + 3.3u}
.param tfinal = {tstop - 0.6u}
.csparam tstop_cs  = {tstop}
.csparam tfinal_cs = {tfinal}
.csparam period_cs = {period}
.csparam edge_cs   = {tclk + 0.5n}

* ---------------------------------------------------------------- supply and reference ramps
vdd    vdd    0      pwl(0 0 {tramp} {vdd})
vrefs  vrefs  0      pwl(0 0 {tramp} 0.5)
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, follows the supply
* tclk delays the first edge and tgap stops the clock for that long, 1 us
* after the ramp. The gate's corner times stay increasing when tgap is zero.
vcku   cku    0      pulse(0 1 {tclk + 0.5n} 100p 100p {period/2 - 100p} {period})
vgate  gate   0      pwl(0 1 {tgapat} 1 {tgapat + 1p} {tgap > 0 ? 0 : 1} {tgapat + max(tgap, 2p)} {tgap > 0 ? 0 : 1} {tgapat + max(tgap, 2p) + 1p} 1)
bclk   clks   0      v = v(cku)*v(gate)*v(vdd)
rclk   clks   clk    50

* ---------------------------------------------------------------- quantizer inputs at mid-scale
vinp   vinps  0      0.55
rinp   vinps  vinp   100
vinn   vinns  0      0.55
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock  vdd 0 clk_buf nbias pbias rp rn mp mn vlock range_lock

* ---------------------------------------------------------------- defined ring start
.ic v(mp)=0 v(mn)=0 v(rp)=0 v(rn)=0 v(vlock)=0

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(vdd) v(vr) v(srep) v(vlock) v(ready)
tran 1n $&tstop_cs
rusage traniter tranpoints

meas tran ready_at when v(ready)=0.9 rise=1
echo "period $&period_cs" > startup_clock.txt
echo "first_edge $&edge_cs" >> startup_clock.txt
echo "final_start $&tfinal_cs" >> startup_clock.txt

* linearize starts a new plot, so every figure above is written out first.
let ibias = v(vr)
let ispan = v(srep)
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) ibias ispan

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
