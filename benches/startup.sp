Start-up on a supply ramp
* ------------------------------------------------------------------------------
* startup.sp        Bias, span and lock start-up on a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* The record runs 3.5 us past the ramp, and the final values are taken from its
* last 0.5 us, so a node still moving at the 2 us limit shows as unsettled.
.param period = 15.625n
.param tramp  = 1u
.param tclk   = 0
.param tgap   = 0
.param tgapat = {tramp + 1u}
.param tstop  = {tramp + 3.5u}
.csparam tstop_cs = {tstop}
.csparam tfin_cs  = {tstop - 0.5u}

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
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 r0 r1 r2 r3 vco_core
xlock  vdd 0 clk_buf ready nbias r0 r1 r2 r3 vlock range_lock

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(vdd) v(vr) v(srep) v(vlock) v(ready)
tran 1n $&tstop_cs
rusage traniter tranpoints
let ibias = v(vr)
let ispan = v(srep)
let lock  = v(vlock)
meas tran ibias_fin avg ibias from=$&tfin_cs to=$&tstop_cs
meas tran ispan_fin avg ispan from=$&tfin_cs to=$&tstop_cs
meas tran lock_fin  avg lock  from=$&tfin_cs to=$&tstop_cs
meas tran ready_at  when v(ready)=0.9 rise=1
echo "ibias $&ibias_fin" > startup_final.txt
echo "ispan $&ispan_fin" >> startup_final.txt
echo "lock $&lock_fin" >> startup_final.txt

* linearize starts a new plot, so every figure above is written out first.
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) ibias ispan lock

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
