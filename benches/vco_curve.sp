vco_core tuning curve at the corner's ceiling
* ------------------------------------------------------------------------------
* vco_curve.sp     Tuning curve, Kv, INL and loop coefficient a
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice
.include ../cells/dac_unit.spice
.include ../cells/integrator.spice

* ---------------------------------------------------------------- conditions
.param period  = 15.625n
.param vcm     = 0.55
.param vg      = 0.584
.param ramp    = 1e5
.param target  = 31.0
.param tpre    = 0.4u
.param dwell   = 0.3u
.param tsearch = 0.15u
.param tsread  = 0.08u
.param hyst    = 0.04
.param swing   = 0.3
.csparam period_cs  = {period}
.csparam ramp_cs    = {ramp}
.csparam target_cs  = {target}
.csparam tpre_cs    = {tpre}
.csparam dwell_cs   = {dwell}
.csparam tstop_cs   = {tsearch}
.csparam tread_cs   = {tsread}
.csparam swing_cs   = {swing}
.csparam hyst_cs    = {hyst}
.csparam tend_cs    = {tpre + 17*dwell}
.csparam vdd_cs     = {vdd}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- lock stand-in
* vlock comes from a source that the search below sets, standing in for the
* range lock until the lock cell sets it in the characterisation. Its 1 kohm
* and 4 pF give the source the impedance of the lock's loop capacitor.
vlk    vlks   0      0.9
rlk    vlks   vlock  1k
clock  vlock  0      4p

* ---------------------------------------------------------------- control staircase through 100 ohm
* Seventeen levels from +0.5 V down to -0.5 V differential about 0.55 V, the
* first held through the pre-roll. The staircase falls because the ring,
* started at a low current, stays stopped up to about 11 MHz at tt. Each
* level lasts 0.3 us and is read over its last 0.2 us.
vinp   vinps  0      pwl(
+      0n 0.80000  700n 0.80000  701n 0.76875  1000n 0.76875  1001n 0.73750  1300n 0.73750
+      1301n 0.70625  1600n 0.70625  1601n 0.67500  1900n 0.67500  1901n 0.64375  2200n 0.64375
+      2201n 0.61250  2500n 0.61250  2501n 0.58125  2800n 0.58125  2801n 0.55000  3100n 0.55000
+      3101n 0.51875  3400n 0.51875  3401n 0.48750  3700n 0.48750  3701n 0.45625  4000n 0.45625
+      4001n 0.42500  4300n 0.42500  4301n 0.39375  4600n 0.39375  4601n 0.36250  4900n 0.36250
+      4901n 0.33125  5200n 0.33125  5201n 0.30000  5500n 0.30000)
rinp   vinps  vinp   100
vinn   vinns  0      pwl(
+      0n 0.30000  700n 0.30000  701n 0.33125  1000n 0.33125  1001n 0.36250  1300n 0.36250
+      1301n 0.39375  1600n 0.39375  1601n 0.42500  1900n 0.42500  1901n 0.45625  2200n 0.45625
+      2201n 0.48750  2500n 0.48750  2501n 0.51875  2800n 0.51875  2801n 0.55000  3100n 0.55000
+      3101n 0.58125  3400n 0.58125  3401n 0.61250  3700n 0.61250  3701n 0.64375  4000n 0.64375
+      4001n 0.67500  4300n 0.67500  4301n 0.70625  4600n 0.70625  4601n 0.73750  4900n 0.73750
+      4901n 0.76875  5200n 0.76875  5201n 0.80000  5500n 0.80000)
rinn   vinns  vinn   100
vtst   tst    0      {vcm}
rtst   tst    tpin   1k
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xdut   vdd 0 clk_buf vinp vinn tpin tpin tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core

* ---------------------------------------------------------------- unit current
* One DAC unit, its bit held high, sinks Iu from a source at the virtual
* ground level, so a is formed with the corner's own Iu.
xunit  vdd 0 clk_d vdd iup iun nbias ncas dac_unit
vgup   iup    0      {vg}
vgun   iun    0      {vg}

* ---------------------------------------------------------------- feedback capacitance
* An unpowered integrator with its virtual grounds held at 0 V, whose Cfb
* plates follow a ramp, gives Cfb at the corner from the plate current.
xcfb   0 0 0 0 cfo1 cfo2 cfg1 cfg2 0 0 cfp cfn integrator
vcg1   cfg1   0      0
vcg2   cfg2   0      0
vcfb   cfr    0      pwl(0 0 10u {10u*ramp})
rcfp   cfr    cfp    1
rcfn   cfr    cfn    1

* ---------------------------------------------------------------- next-stage load
xfm0  clk_buf s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1  clk_buf s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2  clk_buf s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3  clk_buf s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1
xxm0  s0 fm0 0 0 vdd vdd km0 sky130_fd_sc_hd__xor2_1
xxm1  s1 fm1 0 0 vdd vdd km1 sky130_fd_sc_hd__xor2_1
xxm2  s2 fm2 0 0 vdd vdd km2 sky130_fd_sc_hd__xor2_1
xxm3  s3 fm3 0 0 vdd vdd km3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- phase probes
edm0  dm0   0    mp       mn       1
edm1  dm1   0    xdut.mp1 xdut.mn1 1
edm2  dm2   0    xdut.mp2 xdut.mn2 1
edm3  dm3   0    xdut.mp3 xdut.mn3 1
edr0  dr0   0    rp       rn       1
edr1  dr1   0    xdut.rp1 xdut.rn1 1
edr2  dr2   0    xdut.rp2 xdut.rn2 1
edr3  dr3   0    xdut.rp3 xdut.rn3 1

* ---------------------------------------------------------------- slow nodes and defined start
.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402
+ v(ptail)=0.65 v(xspan.og)=0.66
.ic v(mp)=0.5       v(mn)=0         v(xdut.mp1)=0   v(xdut.mn1)=0.5
.ic v(xdut.mp2)=0.5 v(xdut.mn2)=0   v(xdut.mp3)=0   v(xdut.mn3)=0.5
.ic v(rp)=0.5       v(rn)=0         v(xdut.rp1)=0   v(xdut.rn1)=0.5
.ic v(xdut.rp2)=0.5 v(xdut.rn2)=0   v(xdut.rp3)=0   v(xdut.rn3)=0.5

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 v(ptail) v(xdut.vmain) v(xdut.vrep)
+ vgup#branch vgun#branch vcg1#branch vcg2#branch
+ @m.xdut.xdiv.xmrr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xvr.xpb.msky130_fd_pr__pfet_01v8_lvt[id]

* ================================================================ ceiling search
* Each short run reads both rings and the replica divider's beta. The next
* ring current follows from a secant of ln f on ln I (a slope of 0.8 for the
* first step), and the vlock for it from a secant of logit(beta) on vlock (a
* slope of 6 per volt for the first step, as read at tt). The first run
* starts from half the supply. A stopped replica moves logit(beta) by one, up if it holds less than half
* of its current, else down. Runs stop once the replica is within 0.3 MHz of
* 31.0 MHz, five at most, each 0.15 us and read over its last 0.07 us. A
* ring whose differential phases swing less than 0.3 V over the window, or
* that gives fewer than four cycles, reads as stopped.

* made before the first analysis, so that every run's plot sees them
let vtry   = 0
let vprev  = 0
let lprev  = 0
let lnow   = 0
let lwant  = 0
let iprev  = 0
let inow   = 0
let iwant  = 0
let ioutr  = 0
let beta   = 0
let fprev  = 0
let search = 0
let runs   = 0
let fnow   = 0
let fmain  = 0
let fslope = 0.8
let vslope = 6
let bwant  = 0
let stopped_rep  = 0
let stopped_main = 0

let vtry = 0.5*$&vdd_cs

while search < 5
  if runs gt 0
    destroy
  end
  alter vlk = $&vtry
  tran 0.5n $&tstop_cs 0 0.5n
  let runs = runs + 1

  * both rings over the read window
  let np = length(time)
  let t0 = time[0,np-2]
  let t1 = time[1,np-1]
  let inside = (t0 ge $&tread_cs) and (t0 lt $&tstop_cs)
  let cycm = 0
  let spanm = 0
  let cycr = 0
  let spanr = 0
  let swingm = 10
  let swingr = 10
  foreach node dm0 dm1 dm2 dm3
    let y0 = v($node)[0,np-2]
    let y1 = v($node)[1,np-1]
    let swingm = min(swingm, vecmax(y0*inside - 10*(1 - inside)) - vecmin(y0*inside + 10*(1 - inside)))
    foreach sense 1 -1
      let edge = $sense*$&hyst_cs
      let w = inside and ($sense*(y0 - edge) le 0) and ($sense*(y1 - edge) gt 0)
      let tx = t0 + (t1 - t0)*(y0 - edge)/(y0 - y1 + (y0 eq y1))
      let n = mean(w)*length(w)
      let use = n ge 2
      let cycm = cycm + use*(n - 1)
      let spanm = spanm + use*(vecmax(tx*w) - vecmin(tx*w + (1 - w)))
    end
  end
  foreach node dr0 dr1 dr2 dr3
    let y0 = v($node)[0,np-2]
    let y1 = v($node)[1,np-1]
    let swingr = min(swingr, vecmax(y0*inside - 10*(1 - inside)) - vecmin(y0*inside + 10*(1 - inside)))
    foreach sense 1 -1
      let edge = $sense*$&hyst_cs
      let w = inside and ($sense*(y0 - edge) le 0) and ($sense*(y1 - edge) gt 0)
      let tx = t0 + (t1 - t0)*(y0 - edge)/(y0 - y1 + (y0 eq y1))
      let n = mean(w)*length(w)
      let use = n ge 2
      let cycr = cycr + use*(n - 1)
      let spanr = spanr + use*(vecmax(tx*w) - vecmin(tx*w + (1 - w)))
    end
  end
  let stopped_rep  = (swingr lt $&swing_cs) or (cycr lt 4)
  let stopped_main = (swingm lt $&swing_cs) or (cycm lt 4)
  let fnow  = (1 - stopped_rep)*cycr/(spanr + (spanr eq 0))/1e6
  let fmain = (1 - stopped_main)*cycm/(spanm + (spanm eq 0))/1e6
  let wr = inside*(t1 - t0)
  let inow  = mean(wr*abs(@m.xdut.xdiv.xmrr.msky130_fd_pr__pfet_01v8_lvt[id][0,np-2]))/mean(wr)
  let ioutr = mean(wr*abs(@m.xdut.xvr.xpb.msky130_fd_pr__pfet_01v8_lvt[id][0,np-2]))/mean(wr)
  let beta  = min(max(inow/ioutr, 0.002), 0.998)
  let lnow  = ln(beta/(1 - beta))
  echo "search $&search: vlock $&vtry V, replica ring $&inow A of $&ioutr A, replica $&fnow MHz (swing $&swingr V), main $&fmain MHz (swing $&swingm V)"

  if (stopped_rep eq 0) and (abs(fnow - $&target_cs) lt 0.3)
    let search = 5
  else
    if stopped_rep
      let lwant = lnow + 1 - 2*(beta gt 0.5)
    else
      if (fprev gt 0) and (abs(ln(inow/(iprev + (iprev eq 0)))) gt 1e-3) and (abs(ln(fnow/(fprev + (fprev eq 0)))) gt 1e-3)
        let fslope = min(max(ln(fnow/fprev)/ln(inow/iprev), 0.3), 3)
      end
      let iwant = inow*exp(ln($&target_cs/fnow)/fslope)
      let bwant = min(max(iwant/ioutr, 0.002), 0.998)
      let lwant = ln(bwant/(1 - bwant))
    end
    if (runs gt 1) and (abs(vtry - vprev) gt 1e-3) and (abs(lnow - lprev) gt 1e-3)
      let vslope = min(max((lnow - lprev)/(vtry - vprev), 5), 80)
    end
    let vprev = vtry
    let lprev = lnow
    let iprev = inow
    let fprev = fnow
    let vtry = vtry + min(max((lwant - lnow)/vslope, -0.3), 0.3)
    let vtry = min(max(vtry, 0), $&vdd_cs)
    let search = search + 1
  end
end

let vlock_v = vtry
echo "vlock_v = $&vlock_v"
destroy

* ================================================================ sweep
alter vlk = $&vtry
tran 0.5n $&tend_cs 0 0.5n
let np = length(time)
let t0 = time[0,np-2]
let t1 = time[1,np-1]

* ---------------------------------------------------------------- replica over the staircase
let cyc = 0
let span = 0
foreach node dr0 dr1 dr2 dr3
  let y0 = v($node)[0,np-2]
  let y1 = v($node)[1,np-1]
  let inside = (t0 ge $&tpre_cs) and (t0 lt $&tend_cs)
  foreach sense 1 -1
    let edge = $sense*$&hyst_cs
    let w = inside and ($sense*(y0 - edge) le 0) and ($sense*(y1 - edge) gt 0)
    let tx = t0 + (t1 - t0)*(y0 - edge)/(y0 - y1 + (y0 eq y1))
    let n = mean(w)*length(w)
    let first = vecmin(tx*w + (1 - w))
    let last = vecmax(tx*w)
    let use = n ge 2
    let cyc = cyc + use*(n - 1)
    let span = span + use*(last - first)
  end
end
let freplica_mhz = cyc/(span + (span eq 0))/1e6
echo "freplica_mhz = $&freplica_mhz"

* ---------------------------------------------------------------- main path level by level
* A level whose phases swing less than 0.3 V is written as stopped, which
* covers a ring resting at its trip point and one latched at the rails. A
* running ring too slow to give a whole cycle in the window reads zero.
let fl = vector(17)
let stop = vector(17)
let sw = vector(17)
let level = 0
while level < 17
  let ta = $&tpre_cs + level*$&dwell_cs + 0.1u
  let tb = $&tpre_cs + (level + 1)*$&dwell_cs
  let cyc = 0
  let span = 0
  let swingl = 10
  foreach node dm0 dm1 dm2 dm3
    let y0 = v($node)[0,np-2]
    let y1 = v($node)[1,np-1]
    let inside = (t0 ge ta) and (t0 lt tb)
    let swingl = min(swingl, vecmax(y0*inside - 10*(1 - inside)) - vecmin(y0*inside + 10*(1 - inside)))
    foreach sense 1 -1
      let edge = $sense*$&hyst_cs
      let w = inside and ($sense*(y0 - edge) le 0) and ($sense*(y1 - edge) gt 0)
      let tx = t0 + (t1 - t0)*(y0 - edge)/(y0 - y1 + (y0 eq y1))
      let n = mean(w)*length(w)
      let first = vecmin(tx*w + (1 - w))
      let last = vecmax(tx*w)
      let use = n ge 2
      let cyc = cyc + use*(n - 1)
      let span = span + use*(last - first)
    end
  end
  let fl[level] = cyc/(span + (span eq 0))/1e6
  let stop[level] = swingl lt $&swing_cs
  let sw[level] = swingl
  let level = level + 1
end

* written in rising vd
echo "vd_v f_mhz" > curve.txt
let level = 16
while level ge 0
  let vd = 0.5 - level*0.0625
  let f = fl[level]
  let swing_v = sw[level]
  if stop[level]
    echo "$&vd stopped" >> curve.txt
    echo "level $&level: vd $&vd V, main stopped (swing $&swing_v V)"
  else
    echo "$&vd $&f" >> curve.txt
    echo "level $&level: vd $&vd V, main $&f MHz (swing $&swing_v V)"
  end
  let level = level - 1
end

* ---------------------------------------------------------------- unit current and Cfb
meas tran iu_a avg i(vgup) from=$&tpre_cs to=$&tend_cs
meas tran iu_b avg i(vgun) from=$&tpre_cs to=$&tend_cs
meas tran icfb_a avg i(vcg1) from=$&tpre_cs to=$&tend_cs
meas tran icfb_b avg i(vcg2) from=$&tpre_cs to=$&tend_cs
let iu_ua = -1e6*(iu_a + iu_b)
let cfb_pf = 1e12*0.5*(icfb_a + icfb_b)/$&ramp_cs
let ttop = $&tpre_cs + $&dwell_cs
meas tran vring_top avg v(xdut.vmain) from=$&tpre_cs to=$&ttop
meas tran ptail_v avg v(ptail) from=$&tpre_cs to=$&tend_cs
print iu_ua cfb_pf
echo "iu_ua $&iu_ua" > curve_values.txt
echo "cfb_pf $&cfb_pf" >> curve_values.txt
echo "period_s $&period_cs" >> curve_values.txt
echo "freplica_mhz $&freplica_mhz" >> curve_values.txt

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
