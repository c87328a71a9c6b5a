Whole-circuit DC transfer and test-mode exit
* ------------------------------------------------------------------------------
* dc.sp        Whole-circuit DC transfer, codes and supply power
* ------------------------------------------------------------------------------

.include ../cells/adc.spice

* ---------------------------------------------------------------- conditions
* With exit = 1 the run starts in test mode, and tm_sel falls 0.5 ns after
* the clock edge that ends the pre-roll, as the controller's flip-flop would
* drop it. The codes are then written from 32 clocks after that edge and
* dc_post skips 32 more, so its 128-clock window opens 64 clocks after the
* exit.
.param vin      = 0.25
.param overload = 0
.param vover    = 0.6
.param tover    = {1u*overload}
.param before   = 0
.param vbefore  = -0.25
.param tbefore  = {1u*before*overload}
.param windows  = 1
.param wstep    = 8
.param exit     = 0
.param gap      = 0
.param tgapat   = 0.2u
.param tgap     = 0.5u
.param vcm      = 0.9
.param vrefv    = 0.5
.param period   = 15.625n
.param tpre     = {0.5u + tbefore + tover + 2u*gap}
.param nrec     = {160 + wstep*(windows - 1)}
.csparam vin_cs    = {vin}
.csparam vdd_cs    = {vdd}
.csparam vref_cs   = {vrefv}
.csparam texit_cs  = {tpre + 0.5n}
.csparam t0_cs     = {tpre + 0.5n + 32*period*exit}
.csparam period_cs = {period}
.csparam tstart_cs = {tpre + 0.5n + 32*period*exit + 32*period}
.csparam tend_cs   = {tpre + 0.5n + 32*period*exit + nrec*period}
.csparam windows_cs = {windows}
.csparam wstep_cs   = {wstep}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vrefv}
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- input, 100 ohm a side
* With overload = 1 the input starts at vover, steps to vin after 1 us with
* a 1 ns edge, and the pre-roll grows by the same 1 us, so the codes are
* read from 0.5 us plus 32 clocks after the step. With before = 1 as well,
* the converter first converts vbefore for 1 us, so the overload stops a
* running main ring.
.param vlead = {before*overload > 0 ? vbefore : (tover > 0 ? vover : vin)}
.param vmid  = {tover > 0 ? vover : vin}
vinp   vinps  0      pwl(0 {vcm + vlead/2} {tbefore + 1p} {vcm + vlead/2} {tbefore + 1n} {vcm + vmid/2}
+                        {tbefore + tover + 2n} {vcm + vmid/2} {tbefore + tover + 3n} {vcm + vin/2})
rinp   vinps  vinp   100
vinn   vinns  0      pwl(0 {vcm - vlead/2} {tbefore + 1p} {vcm - vlead/2} {tbefore + 1n} {vcm - vmid/2}
+                        {tbefore + tover + 2n} {vcm - vmid/2} {tbefore + tover + 3n} {vcm - vin/2})
rinn   vinns  vinn   100

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
* With gap = 1 the clock stops for 0.5 us, 0.2 us into the run, and the
* pre-roll grows by 2 us, so the codes are read from 2.3 us after it resumes.
* The gate's corner times stay increasing when gap is zero.
vcku   cku    0      pulse(0 1 0.5n 100p 100p {period/2 - 100p} {period})
vgate  gate   0      pwl(0 1 {tgapat} 1 {tgapat + 1p} {1 - gap} {tgapat + tgap} {1 - gap} {tgapat + tgap + 1p} 1)
bclk   clks   0      v = v(cku)*v(gate)*{vdd}
rclk   clks   clk    50

* ---------------------------------------------------------------- test pins, parked
* In test mode the V-to-I sits on the parked tester pins, so the integrator,
* cut off from the ring, runs into its rail during the pre-roll.
vtm    tms    0      pwl(0 {exit*vdd} {tpre + 1n} {exit*vdd} {tpre + 1.1n} 0)
rtm    tms    tm_sel 1k
vta    tas    0      0.55
rta    tas    ta     1k
vtb    tbs    0      0.55
rtb    tbs    tb     1k

* ---------------------------------------------------------------- device
xdut   vdd 0 vinp vinn vref clk tm_sel ta tb code0 code1 code2 code3 adc

* ---------------------------------------------------------------- slow nodes
* The bias, span, lock and replica nodes start from the state in which the
* lock settled alone at this corner (tools/dc_bench.tcl), the integrator
* balanced, and the main ring from rest with a 20 mV seed on phase 0.
.ic v(xdut.vgp)=0.584 v(xdut.vgn)=0.584 v(xdut.outp)=0.55 v(xdut.outn)=0.55
+ v(xdut.xvco.vmain)=0 v(xdut.mp)=0.02 v(xdut.mn)=0 v(xdut.xvco.mp1)=0 v(xdut.xvco.mn1)=0
+ v(xdut.xvco.mp2)=0 v(xdut.xvco.mn2)=0 v(xdut.xvco.mp3)=0 v(xdut.xvco.mn3)=0

* trtol is kept at 7. At 20 the time step stepped over the delay line's
* edge, so clk_d rose 0.3 ns early in two clocks of three and a DAC latch,
* still transparent, passed a code glitch.
.options klu bypass=1 reltol=3e-3 trtol=7

.control
set num_threads=1
save v(xdut.xdac.xunit0.q) v(xdut.xdac.xunit1.q) v(xdut.xdac.xunit2.q) v(xdut.xdac.xunit3.q)
+ v(xdut.vlock) v(xdut.outp) v(xdut.outn) vdd#branch
* tmax is given, because the print step would otherwise cap the time step.
tran 0.25n $&tend_cs 0 1n
rusage traniter tranpoints
meas tran idd avg i(vdd) from=$&tstart_cs to=$&tend_cs
let power_w = -idd*$&vdd_cs
let power_mw = power_w*1000
print power_mw
meas tran vlock_start find v(xdut.vlock) at=$&tstart_cs
let swing = v(xdut.outp) - v(xdut.outn)
meas tran swing_exit_v find swing at=$&texit_cs
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(xdut.xdac.xunit0.q) v(xdut.xdac.xunit1.q) v(xdut.xdac.xunit2.q) v(xdut.xdac.xunit3.q)
echo "vin $&vin_cs" > dc.txt
echo "vdd $&vdd_cs" >> dc.txt
echo "t0 $&t0_cs" >> dc.txt
echo "period $&period_cs" >> dc.txt
echo "vref $&vref_cs" >> dc.txt
echo "rin 8000" >> dc.txt
echo "rs 100" >> dc.txt
echo "rref 25600" >> dc.txt
echo "windows $&windows_cs" >> dc.txt
echo "window_step $&wstep_cs" >> dc.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
