Span reference
* ------------------------------------------------------------------------------
* span.sp        Span reference settling and its Itail Rdeg
* ------------------------------------------------------------------------------

.include ../cells/span_ref.spice
.include ../cells/vtoi.spice

* ---------------------------------------------------------------- conditions
.param period = 15.625n
.csparam vdd_cs = {vdd}

* ---------------------------------------------------------------- supply, clock, bias stand-in
vdd    vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50
ipb    pbias  0      19.53u
xpb    pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- device and its ptail load
* ptail drives the main and replica V-to-I cells, as in vco_core, with their
* outputs held at the divider's level. Itail Rdeg is read on the main cell
* at zero input, where each side's Rdeg carries half the tail.
xdut   vdd 0 clk pbias ptail rtop rtop span_ref
vmid   mid    0      0.55
xvm    vdd 0 mid mid mid mid 0 ptail imain vtoi
xvr    vdd 0 vdd 0 vdd 0 0 ptail irep vtoi
vom    imain  0      0.9
vor    irep   0      0.9

.control
set num_threads=1
tran 50p 6u
meas tran vx    avg v(xdut.vx) from=5u to=6u
meas tran vrep  avg v(rtop)    from=5u to=6u
meas tran vsa   avg v(xvm.sa)  from=5u to=6u
meas tran vsb   avg v(xvm.sb)  from=5u to=6u
meas tran vtl   avg v(xvm.tail) from=5u to=6u
meas tran ptail_v avg v(ptail) from=5u to=6u
meas tran idd   avg i(vdd)     from=5u to=6u
let vtail = 2*vtl - vsa - vsb
let span_error_pct = 100*(vtail - vx)/vx
let span_power_mw = -idd*$&vdd_cs*1000
print vx vtail span_error_pct span_power_mw

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
