Starved main ring, code read by the samplers and decode
* ------------------------------------------------------------------------------
* starved.sp       Code of a stopped main ring against -0.5 V
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/phase_decode.spice

* ---------------------------------------------------------------- conditions
* The codes are written from the first rising clock edge at 0.5 ns. The post
* skips 16 clocks, averages 64 and sets the mean against the resistor-ratio
* code of vd = -0.5 V, the lowest input that the loop must reach.
.param period = 15.625n
.param vcm    = 0.55
.param vdiff  = -0.6
.csparam vdd_cs    = {vdd}
.csparam period_cs = {period}
.csparam tend_cs   = {0.5n + 81*period}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- main V-to-I starved
* The integrator's low rail as the V-to-I sees it: -0.6 V steers the tail to
* the dump side, so the main ring stands still. vlock at vss gives the
* replica its least current as well.
vinp   vinps  0      {vcm + vdiff/2}
rinp   vinps  vinp   1k
vinn   vinns  0      {vcm - vdiff/2}
rinn   vinns  vinn   1k
vtst   tst    0      {vcm}
rtst   tst    tpin   1k
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias   vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock  vdd 0 clk clk_buf clk_d clock_delay
xspan   vdd 0 clk_buf pbias ptail srep srep span_ref
xvco    vdd 0 clk_buf vinp vinn tpin tpin tm_sel ptail 0 s0 s1 s2 s3 rp rn mp mn vco_core
xdecode vdd 0 clk_buf s0 s1 s2 s3 code0 code1 code2 code3 phase_decode

* ---------------------------------------------------------------- code loads
xl0    code0  0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1    code1  0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2    code2  0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3    code3  0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
cl0    code0  0 5f
cl1    code1  0 5f
cl2    code2  0 5f
cl3    code3  0 5f

.options klu bypass=1 reltol=3e-3 trtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3)
tran 0.25n $&tend_cs 0 1n
rusage traniter tranpoints
linearize
wrdata codes.txt v(code0) v(code1) v(code2) v(code3)
echo "vdd $&vdd_cs" > starved.txt
echo "t0 0.5e-9" >> starved.txt
echo "period $&period_cs" >> starved.txt
echo "vd -0.5" >> starved.txt
echo "vref 0.5" >> starved.txt
echo "rin 8000" >> starved.txt
echo "rs 100" >> starved.txt
echo "rref 25600" >> starved.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
