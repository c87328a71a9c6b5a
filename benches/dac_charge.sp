* dac_charge bench, code-dependent DAC charge per run and clock-to-current delay
* ------------------------------------------------------------------------------
* dac_charge.sp    Charge per run and clock-to-current delay bench
* ------------------------------------------------------------------------------

.include ../cells/dac.spice
.include ../cells/phase_decode.spice
.include ../cells/clock_delay.spice

.param iu     = 19.53u
.param per    = 15.625n
.param t0     = 1n
.param vvg    = 0.584

* ---------------------------------------------------------------- supplies
* Logic (phase_decode and driver latches), clock buffers, sampler and
* bias stand-ins each have their own source so power can be read apart.
vddl   vddl   0      {vdd}
vddc   vddc   0      {vdd}
vdds   vdds   0      {vdd}
vdda   vdda   0      {vdd}
vss    vss    0      0

* ---------------------------------------------------------------- bias stand-in
ibn    vdda   nbias  {iu}
XMbn   nbias  nbias  vss  vss  sky130_fd_pr__nfet_01v8  W=10.8 L=10.8 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
ibc    vdda   ncas   {iu}
XMbc   ncas   ncas   vss  vss  sky130_fd_pr__nfet_01v8  W=0.85 L=2  nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* ---------------------------------------------------------------- virtual grounds
vp     ioutp  0      {vvg}
vn     ioutn  0      {vvg}

* ---------------------------------------------------------------- clock
vck    ckx    0      pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rck    ckx    clk    50
* eight saff clocks, span_ref, range_lock and wire
Cclk   clk_buf vss   70f

* ---------------------------------------------------------------- sampler stand-ins
* Kit flip-flops on clk_buf stand in for the saffs, so the s edges follow
* clk_buf at every corner. Unit i: a run of three toggles after clocks
* 3+12i to 5+12i, then three isolated toggles after clocks 8+12i, 10+12i
* and 12+12i. Units 0 and 1 start low, 2 and 3 high. All four toggle
* after clock 51, and from clock 53 every driver latch changes state
* every clock.
vd0    dx0    0      pwl(0 0  {t0+2.5*per} 0  {t0+2.5*per+100p} {vdd}  {t0+3.5*per} {vdd}
+ {t0+3.5*per+100p} 0  {t0+4.5*per} 0  {t0+4.5*per+100p} {vdd}  {t0+7.5*per} {vdd}
+ {t0+7.5*per+100p} 0  {t0+9.5*per} 0  {t0+9.5*per+100p} {vdd}  {t0+11.5*per} {vdd}
+ {t0+11.5*per+100p} 0  {t0+50.5*per} 0  {t0+50.5*per+100p} {vdd}  {t0+52.5*per} {vdd}
+ {t0+52.5*per+100p} 0  {t0+54.5*per} 0  {t0+54.5*per+100p} {vdd}  {t0+56.5*per} {vdd}
+ {t0+56.5*per+100p} 0  {t0+58.5*per} 0  {t0+58.5*per+100p} {vdd}  {t0+60.5*per} {vdd}
+ {t0+60.5*per+100p} 0  {t0+62.5*per} 0  {t0+62.5*per+100p} {vdd}  {t0+64.5*per} {vdd}
+ {t0+64.5*per+100p} 0)
rd0    dx0    d0     100
vd1    dx1    0      pwl(0 0  {t0+14.5*per} 0  {t0+14.5*per+100p} {vdd}  {t0+15.5*per} {vdd}
+ {t0+15.5*per+100p} 0  {t0+16.5*per} 0  {t0+16.5*per+100p} {vdd}  {t0+19.5*per} {vdd}
+ {t0+19.5*per+100p} 0  {t0+21.5*per} 0  {t0+21.5*per+100p} {vdd}  {t0+23.5*per} {vdd}
+ {t0+23.5*per+100p} 0  {t0+50.5*per} 0  {t0+50.5*per+100p} {vdd}  {t0+53.5*per} {vdd}
+ {t0+53.5*per+100p} 0  {t0+55.5*per} 0  {t0+55.5*per+100p} {vdd}  {t0+57.5*per} {vdd}
+ {t0+57.5*per+100p} 0  {t0+59.5*per} 0  {t0+59.5*per+100p} {vdd}  {t0+61.5*per} {vdd}
+ {t0+61.5*per+100p} 0  {t0+63.5*per} 0  {t0+63.5*per+100p} {vdd})
rd1    dx1    d1     100
vd2    dx2    0      pwl(0 {vdd}  {t0+26.5*per} {vdd}  {t0+26.5*per+100p} 0  {t0+27.5*per} 0
+ {t0+27.5*per+100p} {vdd}  {t0+28.5*per} {vdd}  {t0+28.5*per+100p} 0  {t0+31.5*per} 0
+ {t0+31.5*per+100p} {vdd}  {t0+33.5*per} {vdd}  {t0+33.5*per+100p} 0  {t0+35.5*per} 0
+ {t0+35.5*per+100p} {vdd}  {t0+50.5*per} {vdd}  {t0+50.5*per+100p} 0  {t0+52.5*per} 0
+ {t0+52.5*per+100p} {vdd}  {t0+54.5*per} {vdd}  {t0+54.5*per+100p} 0  {t0+56.5*per} 0
+ {t0+56.5*per+100p} {vdd}  {t0+58.5*per} {vdd}  {t0+58.5*per+100p} 0  {t0+60.5*per} 0
+ {t0+60.5*per+100p} {vdd}  {t0+62.5*per} {vdd}  {t0+62.5*per+100p} 0  {t0+64.5*per} 0
+ {t0+64.5*per+100p} {vdd})
rd2    dx2    d2     100
vd3    dx3    0      pwl(0 {vdd}  {t0+38.5*per} {vdd}  {t0+38.5*per+100p} 0  {t0+39.5*per} 0
+ {t0+39.5*per+100p} {vdd}  {t0+40.5*per} {vdd}  {t0+40.5*per+100p} 0  {t0+43.5*per} 0
+ {t0+43.5*per+100p} {vdd}  {t0+45.5*per} {vdd}  {t0+45.5*per+100p} 0  {t0+47.5*per} 0
+ {t0+47.5*per+100p} {vdd}  {t0+50.5*per} {vdd}  {t0+50.5*per+100p} 0  {t0+53.5*per} 0
+ {t0+53.5*per+100p} {vdd}  {t0+55.5*per} {vdd}  {t0+55.5*per+100p} 0  {t0+57.5*per} 0
+ {t0+57.5*per+100p} {vdd}  {t0+59.5*per} {vdd}  {t0+59.5*per+100p} 0  {t0+61.5*per} 0
+ {t0+61.5*per+100p} {vdd}  {t0+63.5*per} {vdd}  {t0+63.5*per+100p} 0)
rd3    dx3    d3     100

Xsaff0 clk_buf d0 vss vss vdds vdds s0 sky130_fd_sc_hd__dfxtp_1
Xsaff1 clk_buf d1 vss vss vdds vdds s1 sky130_fd_sc_hd__dfxtp_1
Xsaff2 clk_buf d2 vss vss vdds vdds s2 sky130_fd_sc_hd__dfxtp_1
Xsaff3 clk_buf d3 vss vss vdds vdds s3 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- blocks
xclk   vddc vss clk clk_buf clk_d clock_delay
xdec   vddl vss clk_buf s0 s1 s2 s3 code0 code1 code2 code3 phase_decode
xdac   vddl vss clk_d code0 code1 code2 code3 ioutp ioutn nbias ncas dac

.ic v(s0)=0 v(s1)=0 v(s2)={vdd} v(s3)={vdd}
.ic v(xdec.prev0)=0 v(xdec.prev1)=0 v(xdec.prev2)={vdd} v(xdec.prev3)={vdd}
.ic v(xdac.xunit0.q)=0 v(xdac.xunit0.qb)={vdd} v(xdac.xunit1.q)=0 v(xdac.xunit1.qb)={vdd}
.ic v(xdac.xunit2.q)=0 v(xdac.xunit2.qb)={vdd} v(xdac.xunit3.q)=0 v(xdac.xunit3.qb)={vdd}

.control
set num_threads=1
* The run charge is 1e-4 of the charge of a clock, below what the default
* tolerances resolve.
option reltol=1e-4 chgtol=1e-17
save vp#branch vddl#branch vddc#branch vddl clk clk_buf clk_d s0 code0
tran 10p 1.05u

let ip   = -i(vp)
let vdd  = v(vddl)
let half = vdd[0]/2
let per  = 15.625e-9
let t0   = 1e-9

* ---------------------------------------------------------------- charge per run
* Window A holds one run of three ones, window B three runs of one, so
* (QB - QA)/2 is the charge that a run adds by its two edges.
let k = 0
let worst = 0
while k < 4
  let b  = 3 + 12*k
  let a1 = t0 + b*per
  let a2 = a1 + 4*per
  let b1 = a1 + 5*per
  let b2 = a1 + 11*per
  meas tran qa integ ip from=$&a1 to=$&a2
  meas tran qb integ ip from=$&b1 to=$&b2
  let run = (qb - qa)/2*1e15
  echo "run_charge_fc_unit$&k = $&run"
  if abs(run) > abs(worst)
    let worst = run
  end
  let k = k + 1
end
echo "charge_per_run_fc = $&worst"

* ---------------------------------------------------------------- clock edges
let c3  = t0 + 3*per
let c3e = c3 + 5e-9
meas tran tclk3  when v(clk)=$&half rise=1 from=$&c3 to=$&c3e
meas tran tbuf3  when v(clk_buf)=$&half rise=1 from=$&c3 to=$&c3e
meas tran tclkd3 when v(clk_d)=$&half rise=1 from=$&c3 to=$&c3e

* ---------------------------------------------------------------- code timing
* code0 rises through the xor from s0 after clock 3 and falls through
* the flip-flop after clock 6; clk_d must follow both.
let c6  = t0 + 6*per
let c6e = c6 + 5e-9
meas tran ts3    when v(s0)=$&half rise=1 from=$&c3 to=$&c3e
meas tran tcode3 when v(code0)=$&half rise=1 from=$&c3 to=$&c3e
meas tran tclk6  when v(clk)=$&half rise=1 from=$&c6 to=$&c6e
meas tran tcode6 when v(code0)=$&half fall=1 from=$&c6 to=$&c6e

* ---------------------------------------------------------------- clk to DAC current
let c51 = t0 + 51*per
let c52 = c51 + per
let m1  = c51 + 6e-9
let m2  = c51 + 14e-9
meas tran i4 avg ip from=$&m1 to=$&m2
let i4h = i4/2
meas tran tclk51 when v(clk)=$&half rise=1 from=$&c51 to=$&c52
meas tran tiout  when ip=$&i4h rise=1 from=$&c51 to=$&c52
meas tran q51    integ ip from=$&c51 to=$&c52

* ---------------------------------------------------------------- power while busy
let p1 = t0 + 54*per
let p2 = t0 + 66*per
meas tran il avg i(vddl) from=$&p1 to=$&p2
meas tran ic avg i(vddc) from=$&p1 to=$&p2

let clk_to_clk_buf_ns   = (tbuf3 - tclk3)*1e9
let clk_to_clk_d_ns     = (tclkd3 - tclk3)*1e9
let xor_delay_ns        = (tcode3 - ts3)*1e9
let code_rise_ns        = (tcode3 - tclk3)*1e9
let code_fall_ns        = (tcode6 - tclk6)*1e9
let code_settled_ns     = code_rise_ns
if code_fall_ns > code_rise_ns
  let code_settled_ns   = code_fall_ns
end
let clk_d_margin_ns     = clk_to_clk_d_ns - code_settled_ns
let clk_to_iout_ns      = (tiout - tclk51)*1e9
let clk_to_iout_mean_ns = (c52 - q51/i4 - tclk51)*1e9
let iout_4_ua           = i4*1e6
let logic_power_mw      = -il*vdd[0]*1e3
let clock_power_mw      = -ic*vdd[0]*1e3
echo "clk_to_clk_buf_ns = $&clk_to_clk_buf_ns"
echo "clk_to_clk_d_ns = $&clk_to_clk_d_ns"
echo "xor_delay_ns = $&xor_delay_ns"
echo "code_rise_ns = $&code_rise_ns"
echo "code_fall_ns = $&code_fall_ns"
echo "code_settled_ns = $&code_settled_ns"
echo "clk_d_margin_ns = $&clk_d_margin_ns"
echo "clk_to_iout_ns = $&clk_to_iout_ns"
echo "clk_to_iout_mean_ns = $&clk_to_iout_mean_ns"
echo "iout_4_ua = $&iout_4_ua"
echo "logic_power_mw = $&logic_power_mw"
echo "clock_power_mw = $&clock_power_mw"
.endc
.end
