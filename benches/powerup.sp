Whole-circuit DC transfer from a supply ramp
* ------------------------------------------------------------------------------
* powerup.sp        Codes at +-0.25 V after power-up, no initial state
* ------------------------------------------------------------------------------

.include ../cells/adc.spice

* ---------------------------------------------------------------- conditions
* The time from power-up to valid codes is not yet measured, and the lock's own budget is 6 us.
.param twait    = 4u
.param tramp    = 100n
.param vfirst   = -0.25
.param vsecond  = 0.25
.param vcm      = 0.9
.param vrefv    = 0.5
.param period   = 15.625n
.param tfirst   = {tramp + twait}
.param tsecond  = {tfirst + 160*period}
.param tend     = {tsecond + 160*period}
.csparam vdd_cs     = {vdd}
.csparam vref_cs    = {vrefv}
.csparam period_cs  = {period}
.csparam vfirst_cs  = {vfirst}
.csparam vsecond_cs = {vsecond}
.csparam tfirst_cs  = {tfirst}
.csparam tsecond_cs = {tsecond}
.csparam tend_cs    = {tend}

* ---------------------------------------------------------------- supply and reference
vdd    vdd    0      pwl(0 0 {tramp} {vdd})
vrefs  vrefs  0      {vrefv}
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- input, 100 ohm a side
vinp   vinps  0      pwl(0 {vcm + vfirst/2} {tsecond} {vcm + vfirst/2} {tsecond + 1n} {vcm + vsecond/2})
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 {vcm - vfirst/2} {tsecond} {vcm - vfirst/2} {tsecond + 1n} {vcm - vsecond/2})
rinn   vinns  vinn   100

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} {tramp} 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- test pins, parked
vtm    tms    0      0
rtm    tms    tm_sel 1k
vta    tas    0      0.55
rta    tas    ta     1k
vtb    tbs    0      0.55
rtb    tbs    tb     1k

* ---------------------------------------------------------------- device
xdut   vdd 0 vinp vinn vref clk tm_sel ta tb code0 code1 code2 code3 adc

* ---------------------------------------------------------------- code loads
xload0 code0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 code1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 code2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 code3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
cload0 code0  0      5f
cload1 code1  0      5f
cload2 code2  0      5f
cload3 code3  0      5f

* ---------------------------------------------------------------- start
* No node is given an initial value. The operating point is taken with the
* supply at 0 V, so the rings, the lock and the integrator start from rest
* as they would on a real supply ramp.
.options klu bypass=1 reltol=3e-3 trtol=7

.control
set num_threads=1
save v(xdut.xdac.xunit0.q) v(xdut.xdac.xunit1.q) v(xdut.xdac.xunit2.q) v(xdut.xdac.xunit3.q)
+ v(xdut.vlock) v(xdut.outp) v(xdut.outn) v(xdut.mp) v(xdut.rp)
* tmax is given, because the print step would otherwise cap the time step.
tran 0.25n $&tend_cs 0 1n
rusage traniter tranpoints
meas tran vlock_first find v(xdut.vlock) at=$&tfirst_cs
meas tran vlock_second find v(xdut.vlock) at=$&tsecond_cs
let swing = v(xdut.outp) - v(xdut.outn)
meas tran swing_first_v find swing at=$&tfirst_cs
meas tran swing_second_v find swing at=$&tsecond_cs
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(xdut.xdac.xunit0.q) v(xdut.xdac.xunit1.q) v(xdut.xdac.xunit2.q) v(xdut.xdac.xunit3.q)
wrdata rings.txt v(xdut.mp) v(xdut.rp) v(xdut.vlock) v(xdut.outp) v(xdut.outn)
echo "vdd $&vdd_cs" > powerup.txt
echo "period $&period_cs" >> powerup.txt
echo "vref $&vref_cs" >> powerup.txt
echo "rin 8000" >> powerup.txt
echo "rs 100" >> powerup.txt
echo "rref 25600" >> powerup.txt
echo "first_vin $&vfirst_cs" >> powerup.txt
echo "first_t0 $&tfirst_cs" >> powerup.txt
echo "second_vin $&vsecond_cs" >> powerup.txt
echo "second_t0 $&tsecond_cs" >> powerup.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
