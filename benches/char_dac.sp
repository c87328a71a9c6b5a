DAC unit currents and clock-to-current delays at the corner
* ------------------------------------------------------------------------------
* char_dac.sp      DAC unit currents and edge delays for the model
* ------------------------------------------------------------------------------

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../cells/clock_delay.spice
.include ../cells/phase_decode.spice

.param per = 15.625n
.param t0  = 1n
.param vg  = 0.584

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vck    ckx    0      pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rck    ckx    clk    50
* eight saff clocks, span_ref, range_lock and wire
cclk   clk_buf 0     70f

* ---------------------------------------------------------------- sampler stand-ins
* Kit flip-flops on clk_buf stand in for the saffs. Every code bit is low
* in clocks 0 to 2, high in 3, low in 4, high in 5 and low in 6.
vd     dx     0      pwl(0 0  {t0+2.5*per} 0  {t0+2.5*per+100p} {vdd}  {t0+4.5*per} {vdd}  {t0+4.5*per+100p} 0)
rd0    dx     d0     100
rd1    dx     d1     100
rd2    dx     d2     100
rd3    dx     d3     100
xs0    clk_buf d0 0 0 vdd vdd s0 sky130_fd_sc_hd__dfxtp_1
xs1    clk_buf d1 0 0 vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
xs2    clk_buf d2 0 0 vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
xs3    clk_buf d3 0 0 vdd vdd s3 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- virtual grounds through 100 ohm
* Each unit has its own pair of sources, so its currents are read apart.
vgp0   gp0    0      {vg}
rgp0   gp0    p0     100
vgn0   gn0    0      {vg}
rgn0   gn0    n0     100
vgp1   gp1    0      {vg}
rgp1   gp1    p1     100
vgn1   gn1    0      {vg}
rgn1   gn1    n1     100
vgp2   gp2    0      {vg}
rgp2   gp2    p2     100
vgn2   gn2    0      {vg}
rgn2   gn2    n2     100
vgp3   gp3    0      {vg}
rgp3   gp3    p3     100
vgn3   gn3    0      {vg}
rgn3   gn3    n3     100

* ---------------------------------------------------------------- device
* The four units of the dac cell, each on its own outputs, with the cell's
* output wire shared out among them.
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xdec   vdd 0 clk_buf s0 s1 s2 s3 code0 code1 code2 code3 phase_decode
xunit0 vdd 0 clk_d code0 p0 n0 nbias ncas dac_unit
xunit1 vdd 0 clk_d code1 p1 n1 nbias ncas dac_unit
xunit2 vdd 0 clk_d code2 p2 n2 nbias ncas dac_unit
xunit3 vdd 0 clk_d code3 p3 n3 nbias ncas dac_unit
cwp0   p0     0      1f $ wire estimate
cwn0   n0     0      1f $ wire estimate
cwp1   p1     0      1f $ wire estimate
cwn1   n1     0      1f $ wire estimate
cwp2   p2     0      1f $ wire estimate
cwn2   n2     0      1f $ wire estimate
cwp3   p3     0      1f $ wire estimate
cwn3   n3     0      1f $ wire estimate
cwnb   nbias  0      3f $ wire estimate
cwnc   ncas   0      3f $ wire estimate

* ---------------------------------------------------------------- start
* The bias settles in the operating point; the flip-flops and latches start
* with every bit low.
.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27
.ic v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0
.ic v(xdec.prev0)=0 v(xdec.prev1)=0 v(xdec.prev2)=0 v(xdec.prev3)=0
.ic v(xunit0.q)=0 v(xunit0.qb)={vdd} v(xunit1.q)=0 v(xunit1.qb)={vdd}
.ic v(xunit2.q)=0 v(xunit2.qb)={vdd} v(xunit3.q)=0 v(xunit3.qb)={vdd}

.control
set num_threads=1
save v(clk) vgp0#branch vgn0#branch vgp1#branch vgn1#branch vgp2#branch vgn2#branch vgp3#branch vgn3#branch
tran 20p 111n 0 0.5n
rusage traniter tranpoints

let ip0 = -i(vgp0)
let in0 = -i(vgn0)
let ip1 = -i(vgp1)
let in1 = -i(vgn1)
let ip2 = -i(vgp2)
let in2 = -i(vgn2)
let ip3 = -i(vgp3)
let in3 = -i(vgn3)
set wr_singlescale
set wr_vecnames
wrdata dac_wave.txt v(clk) ip0 in0 ip1 in1 ip2 in2 ip3 in3

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
