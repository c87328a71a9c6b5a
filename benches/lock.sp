Range lock acquisition and ripple
* ------------------------------------------------------------------------------
* lock.sp        Range lock from both rails and from a latched replica
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vtoi.spice
.include ../cells/divider.spice
.include ../cells/ring.spice
.include ../cells/saff.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
.param period = 15.625n
.param tstop  = 4.5u
.csparam tstop_cs = {tstop}

* ---------------------------------------------------------------- replica path with its lock
* The replica path of vco_core is built from its leaf cells, with the same
* loads on the replica ring. The main V-to-I sits at full steering, but its
* ring is left out to save time. A 10 kohm stand-in takes the main pair's
* ring current, and the lock's dummy input sees a fixed level.
.subckt lock_path vdd vss clk nbias pbias ptail mfix vlock
xvm   vdd vss vdd vss vdd vss vss ptail imain vtoi
xvr   vdd vss vdd vss vdd vss vss ptail irep vtoi
xdiv  imain irep vmain vrep vss vlock vdd vss divider
rmain vmain  vss    10k
xrr   vrep vss rp rp1 rp2 rp3 rn rn1 rn2 rn3 ring
xsr0  vdd vss clk rp rn r0 rb0 saff
xsr1  vdd vss clk rp1 rn1 r1 rb1 saff
xsr2  vdd vss clk rp2 rn2 r2 rb2 saff
xsr3  vdd vss clk rp3 rn3 r3 rb3 saff
xlr00 rb0 vss vss vdd vdd lr00 sky130_fd_sc_hd__inv_1
xlr01 rb0 vss vss vdd vdd lr01 sky130_fd_sc_hd__inv_1
xlr02 rb0 vss vss vdd vdd lr02 sky130_fd_sc_hd__inv_1
xlr10 rb1 vss vss vdd vdd lr10 sky130_fd_sc_hd__inv_1
xlr11 rb1 vss vss vdd vdd lr11 sky130_fd_sc_hd__inv_1
xlr12 rb1 vss vss vdd vdd lr12 sky130_fd_sc_hd__inv_1
xlr20 rb2 vss vss vdd vdd lr20 sky130_fd_sc_hd__inv_1
xlr21 rb2 vss vss vdd vdd lr21 sky130_fd_sc_hd__inv_1
xlr22 rb2 vss vss vdd vdd lr22 sky130_fd_sc_hd__inv_1
xlr30 rb3 vss vss vdd vdd lr30 sky130_fd_sc_hd__inv_1
xlr31 rb3 vss vss vdd vdd lr31 sky130_fd_sc_hd__inv_1
xlr32 rb3 vss vss vdd vdd lr32 sky130_fd_sc_hd__inv_1
cwr   vrep vss 10f   $ wire estimate
xlock vdd vss clk nbias pbias rp rn mfix mfix vlock range_lock
.ends lock_path

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k
vfix   vfixs  0      0.4
rfix   vfixs  mfix   100

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- device
* Three copies share bias, span_ref and the clock buffer: lock a starts from
* vss, lock b from vdd, lock c from vdd with its replica latched.
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xa     vdd 0 clk_buf nbias pbias ptail mfix vlock_a lock_path
xb     vdd 0 clk_buf nbias pbias ptail mfix vlock_b lock_path
xc     vdd 0 clk_buf nbias pbias ptail mfix vlock_c lock_path

* ---------------------------------------------------------------- slow nodes and starts
* Bias and span nodes start near their settled values. vlock and the
* integrator output start at a rail and nothing holds them there. The rings
* of locks a and b start with one stage out of step, so they run at once.
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402
+ v(ptail)=0.794
.ic v(vlock_a)=0     v(xa.xlock.vf)=0     v(xa.xlock.vi)=0     v(xa.xlock.vg)=0
+ v(xa.xlock.vtl)=0 v(xa.xlock.vth)=0
+ v(xa.rp)=0   v(xa.rp1)=0.6 v(xa.rp2)=0   v(xa.rp3)=0.6
+ v(xa.rn)=0.6 v(xa.rn1)=0   v(xa.rn2)=0.6 v(xa.rn3)=0
.ic v(vlock_b)={vdd} v(xb.xlock.vf)={vdd} v(xb.xlock.vi)={vdd} v(xb.xlock.vg)=0
+ v(xb.xlock.vtl)=0 v(xb.xlock.vth)=0
+ v(xb.rp)=0   v(xb.rp1)=0.6 v(xb.rp2)=0   v(xb.rp3)=0.6
+ v(xb.rn)=0.6 v(xb.rn1)=0   v(xb.rn2)=0.6 v(xb.rn3)=0

* ---------------------------------------------------------------- latched replica
* Common-mode latch: both halves of a stage hold the same level, alternating
* from stage to stage, which the four stages keep without a transition.
.ic v(vlock_c)={vdd} v(xc.xlock.vf)={vdd} v(xc.xlock.vi)={vdd} v(xc.xlock.vg)=0
+ v(xc.xlock.vtl)=0 v(xc.xlock.vth)=0
+ v(xc.rp)=0.9 v(xc.rp1)=0 v(xc.rp2)=0.9 v(xc.rp3)=0
+ v(xc.rn)=0.9 v(xc.rn1)=0 v(xc.rn2)=0.9 v(xc.rn3)=0

.options klu bypass=1 reltol=3e-3 trtol=20 abstol=1e-10 vntol=1e-5

.control
set num_threads=1

* ---------------------------------------------------------------- run
save v(xa.rp) v(xa.rn) v(xb.rp) v(xb.rn) v(xc.rp) v(xc.rn) v(vlock_a) v(vlock_b) v(vlock_c) v(xa.xlock.cmp) v(xb.xlock.cmp) v(xc.xlock.cmp)
tran 0.25n $&tstop_cs 0 1n
rusage traniter tranpoints

* ---------------------------------------------------------------- record for lock_post
let replica_low = v(xa.rp) - v(xa.rn)
let replica_high = v(xb.rp) - v(xb.rn)
let replica_latched = v(xc.rp) - v(xc.rn)
let vlock_low = v(vlock_a)
let vlock_high = v(vlock_b)
let vlock_latched = v(vlock_c)
let packet_low = v(xa.xlock.cmp)
let packet_high = v(xb.xlock.cmp)
let packet_latched = v(xc.xlock.cmp)
set wr_singlescale
set wr_vecnames
wrdata lock.txt replica_low replica_high replica_latched vlock_low vlock_high vlock_latched packet_low packet_high packet_latched

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
