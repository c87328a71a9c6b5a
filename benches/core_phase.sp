vco_core sampled phase step against the ring's own rate
* ------------------------------------------------------------------------------
* core_phase.sp    Phase step and path match of the drawn core
* ------------------------------------------------------------------------------

.include ../cells/vco_core.spice

* ---------------------------------------------------------------- conditions
* Both V-to-I stages sit at full steering and vlock is held, so the two
* rings run at the same rate and are compared with each other and with the
* main samples, not with an absolute figure.
.param period      = 15.625n
.param vlock_level = 0.84

* ---------------------------------------------------------------- supply and clock, 50 ohm and 100 ps edges
vdd    vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- main gates as the replica's, through 100 ohm
vinp   inps   0      {vdd}
rinp   inps   inp    100
vinn   inns   0      0
rinn   inns   inn    100
vta    tas    0      {vdd}
rta    tas    ta     100
vtb    tbs    0      0
rtb    tbs    tb     100
vtm    tms    0      0
rtm    tms    tm_sel 100

* ---------------------------------------------------------------- tail bias and lock level
xbias  ptail  ptail  vdd    vdd    sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6   $ diode copy of the V-to-I tail
rbias  ptail  0      27k
vlk    vlks   0      {vlock_level}
rlk    vlks   vlock  1k

* ---------------------------------------------------------------- device
xdut   vdd 0 clk inp inn ta tb tm_sel ptail vlock s0 s1 s2 s3 r0 r1 r2 r3 rtick rgate rshift vco_core

* ---------------------------------------------------------------- next-stage load
* Three inverter inputs on every sample, the load the core gives each qb.
xm00   s0 0 0 vdd vdd m00 sky130_fd_sc_hd__inv_1
xm01   s0 0 0 vdd vdd m01 sky130_fd_sc_hd__inv_1
xm02   s0 0 0 vdd vdd m02 sky130_fd_sc_hd__inv_1
xm10   s1 0 0 vdd vdd m10 sky130_fd_sc_hd__inv_1
xm11   s1 0 0 vdd vdd m11 sky130_fd_sc_hd__inv_1
xm12   s1 0 0 vdd vdd m12 sky130_fd_sc_hd__inv_1
xm20   s2 0 0 vdd vdd m20 sky130_fd_sc_hd__inv_1
xm21   s2 0 0 vdd vdd m21 sky130_fd_sc_hd__inv_1
xm22   s2 0 0 vdd vdd m22 sky130_fd_sc_hd__inv_1
xm30   s3 0 0 vdd vdd m30 sky130_fd_sc_hd__inv_1
xm31   s3 0 0 vdd vdd m31 sky130_fd_sc_hd__inv_1
xm32   s3 0 0 vdd vdd m32 sky130_fd_sc_hd__inv_1
xr00   r0 0 0 vdd vdd r00 sky130_fd_sc_hd__inv_1
xr01   r0 0 0 vdd vdd r01 sky130_fd_sc_hd__inv_1
xr02   r0 0 0 vdd vdd r02 sky130_fd_sc_hd__inv_1
xr10   r1 0 0 vdd vdd r10 sky130_fd_sc_hd__inv_1
xr11   r1 0 0 vdd vdd r11 sky130_fd_sc_hd__inv_1
xr12   r1 0 0 vdd vdd r12 sky130_fd_sc_hd__inv_1
xr20   r2 0 0 vdd vdd r20 sky130_fd_sc_hd__inv_1
xr21   r2 0 0 vdd vdd r21 sky130_fd_sc_hd__inv_1
xr22   r2 0 0 vdd vdd r22 sky130_fd_sc_hd__inv_1
xr30   r3 0 0 vdd vdd r30 sky130_fd_sc_hd__inv_1
xr31   r3 0 0 vdd vdd r31 sky130_fd_sc_hd__inv_1
xr32   r3 0 0 vdd vdd r32 sky130_fd_sc_hd__inv_1

* The lock's prescaler clocks on rtick. The replica divider's gates are
* left open, as the main divider's are inside the core: the lock's pump
* pair on rgate alone moves the replica ring by about 2 %, a difference
* between the paths that lies outside the drawn core.
xj0    rtick 0 0 0 vdd vdd j0 sky130_fd_sc_hd__dfxtp_1
xj1    rtick 0 0 0 vdd vdd j1 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- ring start
* Stage 0 of each ring starts split, so neither ring sits at its balance point.
.ic v(xdut.mp0)=0.8 v(xdut.mn0)=0.1 v(xdut.rp0)=0.8 v(xdut.rn0)=0.1

.options klu bypass=1 reltol=3e-3

.control
set num_threads=1
save v(s0) v(s1) v(s2) v(s3) v(xdut.mp0) v(xdut.mn0) v(xdut.rp0) v(xdut.rn0)

* The window opens 20 clocks in and holds 64 samples.
let period = 15.625e-9
let first  = 20
let clocks = 64
let stop   = 0.5e-9 + (first + clocks + 1) * period
tran 0.1n $&stop 0 0.5n

* Samples are read at mid-period after each rising clock edge.
let q0 = v(s0)
let q1 = v(s1)
let q2 = v(s2)
let q3 = v(s3)
let main    = v(xdut.mp0) - v(xdut.mn0)
let replica = v(xdut.rp0) - v(xdut.rn0)
set wr_singlescale
set wr_vecnames
wrdata core_phase.txt q0 q1 q2 q3 main replica
let first_sample = 0.55e-9 + first * period + period / 2
echo "period $&period" > core_phase_setup.txt
echo "first_sample $&first_sample" >> core_phase_setup.txt
echo "clocks $&clocks" >> core_phase_setup.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
