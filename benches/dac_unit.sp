* dac_unit bench, off-side leakage, common source and charge per state change
* ------------------------------------------------------------------------------
* dac_unit.sp      Unit leakage, common source and edge charge bench
* ------------------------------------------------------------------------------

.include ../cells/dac_unit.spice

.param iu     = 19.53u
.param period = 15.625n
.param vvg    = 0.584

* ---------------------------------------------------------------- supplies
vdd    vdd    0      {vdd}
vss    vss    0      0

* ---------------------------------------------------------------- bias stand-in
ibn    vdd    nbias  {iu}
XMbn   nbias  nbias  vss  vss  sky130_fd_pr__nfet_01v8  W=10.8 L=10.8 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
ibc    vdd    ncas   {iu}
XMbc   ncas   ncas   vss  vss  sky130_fd_pr__nfet_01v8  W=0.85 L=2  nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* ---------------------------------------------------------------- virtual grounds
vp     ioutp  0      {vvg}
vn     ioutn  0      {vvg}

* ---------------------------------------------------------------- clock and select
* sel changes 0.9 ns ahead of each clk_d edge, so the latch changes state
* at every edge.
vck    ckx    0      pulse(0 {vdd} 1.5n 100p 100p {period/2-100p} {period})
rck    ckx    clk_d  50
vsel   selx   0      pulse(0 {vdd} 0.6n 100p 100p {period-100p} {2*period})
rsel   selx   sel    100

xdut   vdd vss clk_d sel ioutp ioutn nbias ncas dac_unit

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
* The run charge is 1e-4 of the charge of a clock, below what the default
* tolerances resolve.
option reltol=1e-5 abstol=1e-14 chgtol=1e-17

* ---------------------------------------------------------------- source bias
op
let src_vov_mv   = (v(nbias) - @m.xdut.xmu.msky130_fd_pr__nfet_01v8[vth])*1e3
let src_vdsat_mv = @m.xdut.xmu.msky130_fd_pr__nfet_01v8[vdsat]*1e3
echo "src_vov_mv = $&src_vov_mv"
echo "src_vdsat_mv = $&src_vdsat_mv"
set vdsat = $&src_vdsat_mv

tran 5p 100n 0 10p

* ---------------------------------------------------------------- windows
* State high from t2, low from t3, high from t4, low from t5; each edge
* at the 50 % point of clk_d.
let ip   = -i(vp)
let in   = -i(vn)
let itot = ip + in
let per  = 15.625e-9
let win  = 4e-9
let t2   = 1.55e-9 + 2*per
let t3   = t2 + per
let t4   = t3 + per
let t5   = t4 + per
let h1   = t2 + 8e-9
let h2   = t2 + 15e-9
let l1   = t3 + 8e-9
let l2   = t3 + 15e-9
let w2   = t2 + win
let w3   = t3 + win

* ---------------------------------------------------------------- steady state
meas tran iu_a    avg itot       from=$&h1 to=$&h2
meas tran ip_high avg ip         from=$&h1 to=$&h2
meas tran in_high avg in         from=$&h1 to=$&h2
meas tran ip_low  avg ip         from=$&l1 to=$&l2
meas tran in_low  avg in         from=$&l1 to=$&l2
meas tran vcs_h   avg v(xdut.cs)  from=$&h1 to=$&h2
meas tran vcs_l   avg v(xdut.cs)  from=$&l1 to=$&l2
meas tran vmid    avg v(xdut.mid) from=$&h1 to=$&h2

* ---------------------------------------------------------------- charge
* A run of one clock on each side against its steady currents; the
* common-mode charge of each state change against iu.
meas tran qp_run  integ ip   from=$&t2 to=$&t4
meas tran qn_run  integ in   from=$&t3 to=$&t5
meas tran qp_rise integ ip   from=$&t2 to=$&w2
meas tran qp_fall integ ip   from=$&t3 to=$&w3
meas tran qt_rise integ itot from=$&t2 to=$&w2
meas tran qt_fall integ itot from=$&t3 to=$&w3

* ---------------------------------------------------------------- figures
let iu_ua           = iu_a*1e6
let offside_high    = 100*in_high/iu_a
let offside_low     = 100*ip_low/iu_a
let offside_pct     = max(abs(offside_high), abs(offside_low))
let vcs_high_mv     = vcs_h*1e3
let vcs_low_mv      = vcs_l*1e3
let src_vds_mv      = vmid*1e3
let src_margin_mv   = src_vds_mv - $vdsat
let step            = ip_high - ip_low
let qrun_p_fc       = (qp_run - (ip_high + ip_low)*per)*1e15
let qrun_n_fc       = (qn_run - (in_high + in_low)*per)*1e15
let qrun_fc         = max(abs(qrun_p_fc), abs(qrun_n_fc))
let qcm_rise_fc     = (qt_rise - iu_a*win)*1e15
let qcm_fall_fc     = (qt_fall - iu_a*win)*1e15
let delay_rise_ps   = (win - (qp_rise - ip_low*win)/step)*1e12
let delay_fall_ps   = ((qp_fall - ip_low*win)/step)*1e12

echo "iu_ua = $&iu_ua"
echo "offside_pct = $&offside_pct"
echo "offside_high_pct = $&offside_high"
echo "offside_low_pct = $&offside_low"
echo "vcs_high_mv = $&vcs_high_mv"
echo "vcs_low_mv = $&vcs_low_mv"
echo "src_vds_mv = $&src_vds_mv"
echo "src_margin_mv = $&src_margin_mv"
echo "qrun_p_fc = $&qrun_p_fc"
echo "qrun_n_fc = $&qrun_n_fc"
echo "qrun_fc = $&qrun_fc"
echo "qcm_rise_fc = $&qcm_rise_fc"
echo "qcm_fall_fc = $&qcm_fall_fc"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
