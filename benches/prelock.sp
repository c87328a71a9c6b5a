Replica path and frequency lock settling ahead of a whole-circuit run
* ------------------------------------------------------------------------------
* prelock.sp        Replica path and lock settled alone at the corner
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* tend is a whole number of clocks, so the state written at its end has the
* clock at the phase at which every whole-circuit run starts. The record
* holds the last 31 clocks, one repeat of the lock's packet pattern.
.param period = 15.625n
.param tend   = 2u
.csparam tend_cs    = {tend}
.csparam tfrom_cs   = {tend - 31*period}
.csparam period_cs  = {period}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- main path at rest
* The main V-to-I steers its whole tail to the dump side, so the main ring
* stands still and costs the run nothing.
vinp   vinps  0      0
rinp   vinps  vinp   100
vinn   vinns  0      {vdd}
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock  vdd 0 clk_buf nbias pbias rp rn mp mn vlock range_lock

* ---------------------------------------------------------------- start
* The bias and span nodes start near their settled values, and the lock
* from the top of its range, the start from which the lock bench shows it
* settling at every corner.
* The replica ring starts with its stages in step, the main ring at rest.
* A continued run replaces all of these with the state the last run ended in.
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402
+ v(vlock)={vdd} v(xlock.vf)={vdd} v(xlock.vi)={vdd} v(xlock.vg)=0
+ v(xlock.vtl)=0 v(xlock.vth)=0
+ v(rp)=0 v(xvco.rp1)=0.6 v(xvco.rp2)=0 v(xvco.rp3)=0.6
+ v(rn)=0.6 v(xvco.rn1)=0 v(xvco.rn2)=0.6 v(xvco.rn3)=0
+ v(mp)=0 v(mn)=0

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The print step of one clock puts linearize's points on the clock phase at
* which every run starts; tmax keeps the internal step.
save all
tran $&period_cs $&tend_cs $&tfrom_cs 0.25n
rusage traniter tranpoints

let replica = v(rp) - v(rn)
wrdata prelock_rate.txt replica v(vlock)
linearize
wrdata prelock_state.txt all

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
