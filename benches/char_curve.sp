Tuning curve and ceiling of the main ring with the range lock running
* ------------------------------------------------------------------------------
* char_curve.sp    Tuning curve, ceiling and replica rate for the model
* ------------------------------------------------------------------------------

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../cells/clock_delay.spice
.include ../cells/vco_core.spice

* ---------------------------------------------------------------- schedule
* Full steering for twelve clocks from the ring bench's start, then
* seventeen levels from +0.5 V down to -0.5 V differential about 0.55 V.
* The staircase falls because a ring started at a low current can stay
* stopped. Levels change on clock edges and last four clocks, of which the
* last three are read. The samplers' kickback moves each ring crossing by
* up to a nanosecond, so a three-clock reading scatters by about 1.5 %;
* longer levels do not fit the CI budget.
.param period = 15.625n
.param tpre   = {12*period + 0.5n}
.param dwell  = {4*period}
.param settle = {period}
.csparam curve_pre_s    = {tpre}
.csparam curve_dwell_s  = {dwell}
.csparam curve_settle_s = {settle}
.csparam curve_end_s    = {tpre + 17*dwell}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- V-to-I gates through 100 ohm
vinp   vinps  0      pwl(0 {vdd}  {tpre} {vdd}  {tpre+1n} 0.80000  {tpre+1*dwell} 0.80000
+ {tpre+1*dwell+1n} 0.76875  {tpre+2*dwell} 0.76875  {tpre+2*dwell+1n} 0.73750
+ {tpre+3*dwell} 0.73750  {tpre+3*dwell+1n} 0.70625  {tpre+4*dwell} 0.70625
+ {tpre+4*dwell+1n} 0.67500  {tpre+5*dwell} 0.67500  {tpre+5*dwell+1n} 0.64375
+ {tpre+6*dwell} 0.64375  {tpre+6*dwell+1n} 0.61250  {tpre+7*dwell} 0.61250
+ {tpre+7*dwell+1n} 0.58125  {tpre+8*dwell} 0.58125  {tpre+8*dwell+1n} 0.55000
+ {tpre+9*dwell} 0.55000  {tpre+9*dwell+1n} 0.51875  {tpre+10*dwell} 0.51875
+ {tpre+10*dwell+1n} 0.48750  {tpre+11*dwell} 0.48750  {tpre+11*dwell+1n} 0.45625
+ {tpre+12*dwell} 0.45625  {tpre+12*dwell+1n} 0.42500  {tpre+13*dwell} 0.42500
+ {tpre+13*dwell+1n} 0.39375  {tpre+14*dwell} 0.39375  {tpre+14*dwell+1n} 0.36250
+ {tpre+15*dwell} 0.36250  {tpre+15*dwell+1n} 0.33125  {tpre+16*dwell} 0.33125
+ {tpre+16*dwell+1n} 0.30000  {tpre+17*dwell} 0.30000)
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 0  {tpre} 0  {tpre+1n} 0.30000  {tpre+1*dwell} 0.30000
+ {tpre+1*dwell+1n} 0.33125  {tpre+2*dwell} 0.33125  {tpre+2*dwell+1n} 0.36250
+ {tpre+3*dwell} 0.36250  {tpre+3*dwell+1n} 0.39375  {tpre+4*dwell} 0.39375
+ {tpre+4*dwell+1n} 0.42500  {tpre+5*dwell} 0.42500  {tpre+5*dwell+1n} 0.45625
+ {tpre+6*dwell} 0.45625  {tpre+6*dwell+1n} 0.48750  {tpre+7*dwell} 0.48750
+ {tpre+7*dwell+1n} 0.51875  {tpre+8*dwell} 0.51875  {tpre+8*dwell+1n} 0.55000
+ {tpre+9*dwell} 0.55000  {tpre+9*dwell+1n} 0.58125  {tpre+10*dwell} 0.58125
+ {tpre+10*dwell+1n} 0.61250  {tpre+11*dwell} 0.61250  {tpre+11*dwell+1n} 0.64375
+ {tpre+12*dwell} 0.64375  {tpre+12*dwell+1n} 0.67500  {tpre+13*dwell} 0.67500
+ {tpre+13*dwell+1n} 0.70625  {tpre+14*dwell} 0.70625  {tpre+14*dwell+1n} 0.73750
+ {tpre+15*dwell} 0.73750  {tpre+15*dwell+1n} 0.76875  {tpre+16*dwell} 0.76875
+ {tpre+16*dwell+1n} 0.80000  {tpre+17*dwell} 0.80000)
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock  vdd 0 clk_buf nbias pbias rp rn mp mn vlock range_lock

* ---------------------------------------------------------------- next-stage load
xfm0  clk_buf s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1  clk_buf s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2  clk_buf s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3  clk_buf s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1
xxm0  s0 fm0 0 0 vdd vdd km0 sky130_fd_sc_hd__xor2_1
xxm1  s1 fm1 0 0 vdd vdd km1 sky130_fd_sc_hd__xor2_1
xxm2  s2 fm2 0 0 vdd vdd km2 sky130_fd_sc_hd__xor2_1
xxm3  s3 fm3 0 0 vdd vdd km3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- start
* The bias, span, lock and replica nodes start from the state in which the
* lock settled alone at this corner (tools/characterise.tcl), and the main
* ring from a defined phase.
.ic v(mp)=0.5 v(mn)=0 v(xvco.mp1)=0 v(xvco.mn1)=0.5
+ v(xvco.mp2)=0.5 v(xvco.mn2)=0 v(xvco.mp3)=0 v(xvco.mn3)=0.5

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(mp) v(mn) v(xvco.mp1) v(xvco.mn1) v(xvco.mp2) v(xvco.mn2) v(xvco.mp3) v(xvco.mn3)
+ v(rp) v(rn) v(xvco.rp1) v(xvco.rn1) v(xvco.rp2) v(xvco.rn2) v(xvco.rp3) v(xvco.rn3)
+ v(vinp) v(vinn) v(vlock)
tran 0.25n $&curve_end_s 0 1n
rusage traniter tranpoints

* ---------------------------------------------------------------- differential phases
let dm0 = v(mp) - v(mn)
let dm1 = v(xvco.mp1) - v(xvco.mn1)
let dm2 = v(xvco.mp2) - v(xvco.mn2)
let dm3 = v(xvco.mp3) - v(xvco.mn3)
let dr0 = v(rp) - v(rn)
let dr1 = v(xvco.rp1) - v(xvco.rn1)
let dr2 = v(xvco.rp2) - v(xvco.rn2)
let dr3 = v(xvco.rp3) - v(xvco.rn3)
let vd  = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata curve_wave.txt dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 vd v(vlock)

echo "curve_pre_s = $&curve_pre_s"
echo "curve_dwell_s = $&curve_dwell_s"
echo "curve_settle_s = $&curve_settle_s"
echo "curve_end_s = $&curve_end_s"

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
