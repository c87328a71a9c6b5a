Range lock recovery from a rail
* ------------------------------------------------------------------------------
* lock_recovery.sp        Range lock recovery from vlock at a rail
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/range_lock.spice

* ---------------------------------------------------------------- conditions
* vstart is 0 for vss and 1 for vdd. The hold starts released, so nothing
* but the lock itself brings vlock back.
.param period = 15.625n
.param vstart = 1
.param window = 0.2u
.param tstop  = 3u
.csparam tstop_cs  = {tstop}
.csparam window_cs = {window}
.csparam count_cs  = {floor(tstop/window)}
.csparam tlast_cs  = {tstop - 0.4u}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- quantizer inputs at mid-scale
vinp   vinps  0      0.55
rinp   vinps  vinp   100
vinn   vinns  0      0.55
rinn   vinns  vinn   100
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn vinp vinn tm_sel ptail vlock s0 s1 s2 s3 r0 r1 r2 r3 rtick rgate rshift vco_core
xlock  vdd 0 clk_buf ready nbias r0 r1 r2 r3 rtick rgate rshift vlock range_lock

* ---------------------------------------------------------------- start
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402
+ v(ptail)=0.794 v(vlock)={vstart*vdd} v(xlock.vh)={vdd} v(xlock.vdet)=0
+ v(xvco.mp0)=0.5 v(xvco.mn0)=0 v(xvco.mp1)=0 v(xvco.mn1)=0.5
+ v(xvco.rp0)=0.5 v(xvco.rn0)=0 v(xvco.rp1)=0 v(xvco.rn1)=0.5

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save v(xvco.rp0) v(xvco.rn0) v(vlock) v(xlock.vdet) v(xlock.vref) v(xlock.railb) v(xlock.vh)
tran 0.25n $&tstop_cs
wrdata lock_trace.txt v(vlock) v(xlock.vdet) v(xlock.vref) v(xlock.railb) v(xlock.vh)

* ---------------------------------------------------------------- replica rate window by window
* Each window's rate is four whole cycles over their span, zero when the
* window holds fewer. The lock has entered once every later window lies
* within 30.4 to 31.8 MHz.
let replica = v(xvco.rp0) - v(xvco.rn0)
let count = $&count_cs
let rate = vector(count)
let k = 0
while k < count
  let ta = k*$&window_cs
  let tb = (k + 1)*$&window_cs
  let tw1 = 0
  let tw5 = 0
  meas tran tw1 when replica=0 rise=1 from=$&ta to=$&tb
  meas tran tw5 when replica=0 rise=5 from=$&ta to=$&tb
  let rate[k] = (tw5 gt tw1)*(tw1 gt 0)*4/(tw5 - tw1 + (tw5 le tw1))/1e6
  let rk = rate[k]
  echo "window $&k rate $&rk MHz"
  let k = k + 1
end
let inside = (rate ge 30.4) and (rate le 31.8)
let enter = count
let k = count - 1
while k ge 0
  if inside[k] eq 0
    break
  end
  let enter = k
  let k = k - 1
end
let enter_us = enter*$&window_cs*1e6
let final_mhz = rate[count - 1]
meas tran vlock_final avg v(vlock) from=$&tlast_cs to=$&tstop_cs
meas tran vdet_max max v(xlock.vdet)
if enter lt count
  print enter_us final_mhz
else
  echo "lock_recovery: the replica never stays within 30.4 to 31.8 MHz"
  print final_mhz
end
.endc
.end
