tm_smoke bench: tm_ctrl in d_cosim against a slow tester
* ------------------------------------------------------------------------------
* tm_smoke.sp        Test-mode controller smoke run in d_cosim
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 15.625n
.param edge   = 50p

* ---------------------------------------------------------------- bench sources
vclk  clk   0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vrst  rst_n 0 pwl(0 0 50n 0 {50n + edge} {vdd})
vten  ten   0 pwl(0 0 200n 0 {200n + edge} {vdd} 15.5u {vdd} {15.5u + edge} 0)
vone  one   0 {vdd}
vzero zero  0 0

* ---------------------------------------------------------------- tester
* The tester moves its source (src) after level with a 0.7 us time constant
* and raises ready once tm_sel is settled and src is within 2 % of level, so
* each answer comes about 3 us late. Code bit 2 follows src, which makes the
* code 2 ones at level A and 3 at level B only after the source has moved.
rsrc  level   src      700k
csrc  src     0        1p
rsel  tm_sel  sel_slow 700k
csel  sel_slow 0       1p
bready ready 0 v = {vdd} * u(v(sel_slow) - 0.99 * {vdd}) * u(0.02 * {vdd} - abs(v(src) - v(level)))

* ---------------------------------------------------------------- controller
* Vector order, leftmost node most significant:
* in  = {code[3:0], tester_ready, test_en, rst_n, clk}, out = {done, sdo, level, tm_sel}
aadc [zero src one one ready ten rst_n clk] [dc3 dc2 dc1 dc0 dready dten drst dclk] to_logic
adut [dc3 dc2 dc1 dc0 dready dten drst dclk] [ddone dsdo dlevel dsel] tm_ctrl
adac [ddone dsdo dlevel dsel] [done sdo level tm_sel] to_volts

.model to_logic adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p
.model to_volts dac_bridge out_low = 0 out_high = {vdd} t_rise = {edge} t_fall = {edge}
.model tm_ctrl  d_cosim simulation = "ivlng" delay = 100p sim_args = ["tm_ctrl.vvp"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Icarus model, built in the run folder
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

tran 1n 16u
wrdata testmode.txt v(clk) v(sdo) v(done)

* Levels of the tester and the ring rates implied by codes 2 and 3 at 8 MHz a code
echo "va -0.15"        > testmode_levels.txt
echo "vb 0.15"        >> testmode_levels.txt
echo "fclk 64e6"      >> testmode_levels.txt
echo "fa_direct 16e6" >> testmode_levels.txt
echo "fb_direct 24e6" >> testmode_levels.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc

.end
