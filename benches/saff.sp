saff bench: clock-to-q, hold through reset, offset
* ------------------------------------------------------------------------------
* saff.sp          Sense-amplifier flip-flop timing and offset bench
* ------------------------------------------------------------------------------

.include ../cells/saff.spice

.param period = 15.625n
.param vcm    = 0.30
.csparam vdd_cs = {vdd}

* ---------------------------------------------------------------- supplies and clock
vdd   vdd   0   {vdd}
vclk  clk0  0   PULSE(0 {vdd} 0.5n 100p 100p 7.7n 15.625n)
rclk  clk0  clk 50

* ---------------------------------------------------------------- differential input
* The pair is unequal on purpose, so a first run ramps the input over
* +-0.3 V at 2 mV a clock and finds the trip roughly (it reads up to 7 mV
* low at that rate). The second run moves every level below by that rough
* trip: eight clocks of +-30 mV toggling in the low phase time clock-to-q,
* then a 32 mV ramp over 128 clocks finds the trip.
vcm   cm    0   {vcm}
vcr   cr    0   PWL(0 -0.3 16.1n -0.3 4703.6n 0.3)
vd    d     0   PWL(0 -30m 12.7n -30m 12.8n 30m 28.3n 30m 28.4n -30m 43.9n -30m 44.0n 30m
+               59.6n 30m 59.7n -30m 75.2n -30m 75.3n 30m 90.8n 30m 90.9n -30m
+               106.5n -30m 106.6n 30m 122.1n 30m 122.2n -30m 130n -30m 131n -16m 2131n 16m)
vmode mode  0   1
vsh   sh    0   0
bds   ds    0   V = v(mode)*v(cr) + (1 - v(mode))*(v(d) + v(sh))
ep    ip0   cm  ds  0   0.5
en    in0   cm  ds  0   -0.5
rinp  ip0   inp 100
rinn  in0   inn 100

* ---------------------------------------------------------------- device under test
xdut  vdd 0 clk inp inn q qb saff

* ---------------------------------------------------------------- next-stage load
xffq  clk q  0 0 vdd vdd sq  sky130_fd_sc_hd__dfxtp_1
xffb  clk qb 0 0 vdd vdd sqb sky130_fd_sc_hd__dfxtp_1
xxq   q  sq  0 0 vdd vdd xq  sky130_fd_sc_hd__xor2_1
xxb   qb sqb 0 0 vdd vdd xqb sky130_fd_sc_hd__xor2_1

.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1

* ---------------------------------------------------------------- rough trip
save q ds
tran 20p 4704n
let vhalf = $&vdd_cs/2
meas tran trough WHEN v(q)=$&vhalf RISE=1
let tbefore = trough - 1n
meas tran vrough FIND v(ds) AT=$&tbefore
alter vmode = 0
alter vsh = $&vrough
destroy

save vdd clk q qb ds inp inn xdut.sa xdut.sb
tran 10p 2140n

* ---------------------------------------------------------------- clock to q
meas tran vsup AVG v(vdd) FROM=1n TO=2n
let vhalf = vsup/2
meas tran cq_rise TRIG v(clk) VAL=$&vhalf RISE=4 TARG v(q) VAL=$&vhalf RISE=2
meas tran cq_fall TRIG v(clk) VAL=$&vhalf RISE=5 TARG v(q) VAL=$&vhalf FALL=2
let saff_clk_q_rise_ps = cq_rise*1e12
let saff_clk_q_fall_ps = cq_fall*1e12
echo "saff_clk_q_rise_ps = $&saff_clk_q_rise_ps"
echo "saff_clk_q_fall_ps = $&saff_clk_q_fall_ps"

* ---------------------------------------------------------------- trip point
meas tran ttrip WHEN v(q)=$&vhalf RISE=1 FROM=135n
meas tran vtrip FIND v(ds) AT=$&ttrip
let saff_offset_mv = vtrip*1e3
echo "saff_offset_mv = $&saff_offset_mv"

* ---------------------------------------------------------------- hold and exclusion
* q must stay high through every reset phase once the input is 2 mV past the
* trip (eight clocks of the ramp), and q and qb must never be high together.
* Closer to the trip a decision may still fall either way.
let both = (v(q) + v(qb) - abs(v(q) - v(qb)))/2
meas tran both_max MAX both FROM=2n
let qfrom = ttrip + 125n
meas tran q_low MIN v(q) FROM=$&qfrom TO=2140n
echo "saff_both_high_v = $&both_max"
echo "saff_q_held_min_v = $&q_low"
.endc
.end
