Test-mode VCO gain
* ------------------------------------------------------------------------------
* testmode.sp        Test-mode VCO gain against a direct measurement
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice
.include ../cells/phase_decode.spice

* ---------------------------------------------------------------- conditions
* done rises near 9.33 us, so the run ends about five clocks after the 22nd
* serial bit.
.param period = 15.625n
.param edge   = 100p
.param va     = -0.15
.param vb     = 0.15
.param tstop  = 9.75u
.csparam tstop_cs = {tstop}
.csparam va_cs    = {va}
.csparam vb_cs    = {vb}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n {edge} {edge} {period/2 - edge} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- controller pins
vrst   rst_n  0      pwl(0 0 20n 0 {20n + edge} {vdd})
vten   ten    0      pwl(0 0 100n 0 {100n + edge} {vdd})
vone   one    0      {vdd}

* ---------------------------------------------------------------- tester
* The tester's differential source follows level through a 0.1 us time
* constant. Its ready answers from a settle timer, five time constants after
* the last move of level (0.7 % of the step left), and 0.1 us after tm_sel,
* so level B is reported about 0.5 us after it was asked for. The timer runs
* in the event domain, so ready needs no step function of analog nodes.
rlev   level  lslow  100k
clev   lslow  0      1p
bsrc   vsrc   0      v = {va} + ({vb} - {va})*v(lslow)/{vdd}
bta    tas    0      v = 0.55 + 0.5*v(vsrc)
btb    tbs    0      v = 0.55 - 0.5*v(vsrc)
rta    tas    ta     100
rtb    tbs    tb     100

asel   dsel   dsel_settled  sel_timer
alev   dlevel dlevel_late   level_timer
asame  [dlevel dlevel_late] dsame  same_level
aready [dsel_settled dsame] dready both_settled

.model sel_timer    d_buffer rise_delay = 100n fall_delay = 100p
.model level_timer  d_buffer rise_delay = 500n fall_delay = 500n
.model same_level   d_xnor   rise_delay = 100p fall_delay = 100p
.model both_settled d_and    rise_delay = 100p fall_delay = 100p

* ---------------------------------------------------------------- quantizer inputs, parked
vinp   inp    0      0.55
vinn   inn    0      0.55

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf inp inn ta tb tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock  vdd 0 clk_buf nbias pbias rp rn mp mn vlock range_lock
xdec   vdd 0 clk_buf s0 s1 s2 s3 code0 code1 code2 code3 phase_decode

* ---------------------------------------------------------------- controller in d_cosim
* Vector order, leftmost node most significant:
* in = {code[3:0], tester_ready, test_en, rst_n, clk}, out = {done, sdo, level, tm_sel}
aadc   [code3 code2 code1 code0 ten rst_n clk_buf] [dc3 dc2 dc1 dc0 dten drst dclk] to_logic
adut   [dc3 dc2 dc1 dc0 dready dten drst dclk] [ddone dsdo dlevel dsel] tm_ctrl
adac   [ddone dsdo dlevel dsel] [done sdo level tm_sel] to_volts

.model to_logic adc_bridge in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 10p fall_delay = 10p
.model to_volts dac_bridge out_low = 0 out_high = {vdd} t_rise = {edge} t_fall = {edge}
.model tm_ctrl  d_cosim simulation = "ivlng" delay = 100p sim_args = ["tm_ctrl.vvp"]

* ---------------------------------------------------------------- start
* The bias, span, lock and replica nodes start from the state in which the
* lock settled alone at this corner (tools/locked_bench.tcl). The main ring
* starts from rest, its feed at 0 V and a 20 mV seed on phase 0.
.ic v(xvco.vmain)=0 v(mp)=0.02 v(mn)=0 v(xvco.mp1)=0 v(xvco.mn1)=0
+ v(xvco.mp2)=0 v(xvco.mn2)=0 v(xvco.mp3)=0 v(xvco.mn3)=0

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Icarus image of the controller, built in the run folder
* d_cosim hangs when its file is missing, so a failed build stops the run here.
shell rm -f tm_ctrl.vvp
shell iverilog -g2012 -s tm_ctrl_cosim -o tm_ctrl.vvp $ROOT/rtl/tm_ctrl.sv
set silent_fileio
fopen model tm_ctrl.vvp
if $model < 0
  echo "tm_ctrl.vvp was not built"
  quit 1
end
fclose $model

* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is
* present, which doubles the time points; xtrtol keeps the deck's own value.
* tmax is given, because the print step would otherwise cap the time step.
set xtrtol=20
save v(clk_buf) v(sdo) v(done) v(level) v(mp) v(mn)
tran 0.25n $&tstop_cs 0 1n
rusage traniter tranpoints

* Direct rates over the two count windows. Count A ends where level rises,
* count B where done rises, each 256 clocks long.
meas tran tlevel when v(level)=0.9 rise=1
meas tran tdone  when v(done)=0.9 rise=1
let ta_from = tlevel - 250*15.625n
let tb_from = tdone - 250*15.625n
let main = v(mp) - v(mn)
meas tran ta1  when main=0 rise=1  from=$&ta_from
meas tran ta31 when main=0 rise=31 from=$&ta_from
meas tran tb1  when main=0 rise=1  from=$&tb_from
meas tran tb31 when main=0 rise=31 from=$&tb_from
let fa_direct = 30/(ta31 - ta1)
let fb_direct = 30/(tb31 - tb1)
let fa_mhz = fa_direct/1e6
let fb_mhz = fb_direct/1e6
print fa_mhz fb_mhz

echo "va $&va_cs"               > testmode_levels.txt
echo "vb $&vb_cs"              >> testmode_levels.txt
echo "fclk 64e6"               >> testmode_levels.txt
echo "fa_direct $&fa_direct"   >> testmode_levels.txt
echo "fb_direct $&fb_direct"   >> testmode_levels.txt

* linearize starts a new plot, so every figure above is written out first.
linearize
wrdata testmode.txt v(clk_buf) v(sdo) v(done)

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
