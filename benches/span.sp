Span reference
* ------------------------------------------------------------------------------
* span.sp        Span reference settling and its Itail Rdeg
* ------------------------------------------------------------------------------

.include ../cells/span_ref.spice

* ---------------------------------------------------------------- conditions
.param period = 15.625n
.csparam vdd_cs = {vdd}

* ---------------------------------------------------------------- supply, clock, bias stand-in
vdd    vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50
ipb    pbias  0      19.53u
xpb    pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- device and one V-to-I tail
xdut   vdd 0 clk pbias ptail rtop rtop span_ref
xtl    lt     ptail  vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrl    lt     0      0   sky130_fd_pr__res_high_po W=1 L=40

.control
set num_threads=1
tran 50p 6u
meas tran vx    avg v(xdut.vx) from=5u to=6u
meas tran vrep  avg v(rtop)    from=5u to=6u
meas tran vtail avg v(lt)      from=5u to=6u
meas tran ptail_v avg v(ptail) from=5u to=6u
meas tran idd   avg i(vdd)     from=5u to=6u
let span_error_pct = 100*(vtail - vx)/vx
let span_power_mw = -idd*$&vdd_cs*1000
print span_error_pct span_power_mw
.endc
.end
