Range-lock pump drift
* ------------------------------------------------------------------------------
* lock_pump.sp        Range-lock pump drift against replica rate
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/saff.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* fr is the rate of the stand-in replica; 31 MHz is the lock point, below it
* the pump must push vlock up and above it pull it down.
.param fr     = 31e6
.param period = 15.625n

* ---------------------------------------------------------------- supply, clock, bias stand-in
vdd    vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias

* ---------------------------------------------------------------- replica stand-in
* Four phases an eighth of a cycle apart, sampled by flip-flops as the saffs
* sample the replica ring.
vw0    w0     0      pulse(0 {vdd} {0.3n + 0/8/fr} 100p 100p {0.5/fr - 100p} {1/fr})
vw1    w1     0      pulse(0 {vdd} {0.3n + 1/8/fr} 100p 100p {0.5/fr - 100p} {1/fr})
vw2    w2     0      pulse(0 {vdd} {0.3n + 2/8/fr} 100p 100p {0.5/fr - 100p} {1/fr})
vw3    w3     0      pulse(0 {vdd} {0.3n + 3/8/fr} 100p 100p {0.5/fr - 100p} {1/fr})
xs0    clk w0 0 0 vdd vdd r0 sky130_fd_sc_hd__dfxtp_1
xs1    clk w1 0 0 vdd vdd r1 sky130_fd_sc_hd__dfxtp_1
xs2    clk w2 0 0 vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xs3    clk w3 0 0 vdd vdd r3 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- device
* The prescaler sees phase 0 of the stand-in, and the preset amplifier two
* fixed gate levels; neither acts once the hold has ended.
vgate  rgate  0      0.30
vshift rshift 0      0.25

xdut   vdd 0 clk ready nbias r0 r1 r2 r3 w0 rgate rshift vlock range_lock
cdiv   vlock  0      20f

* Bias settled and the hold already run out, so vlock moves only by the pump
* from its start at 0.8 V.
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(vlock)=0.8 v(xdut.vh)={vdd} v(xdut.vdet)=0
+ v(xdut.vref)={0.2727*vdd}

.control
set num_threads=1
tran 0.1n 1.5u 0 0.1n
meas tran vdet_max max v(xdut.vdet) from=0.7u to=1.45u
meas tran v1 find v(vlock) at=0.7u
meas tran v2 find v(vlock) at=1.45u
let drift_v_per_us = (v2 - v1)/0.75
print drift_v_per_us
.endc
.end
