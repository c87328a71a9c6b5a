Ring range from rest, main path and replica
* ------------------------------------------------------------------------------
* ring_range.sp    Lowest steady code of the main ring from rest
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice

* ---------------------------------------------------------------- conditions
.param period = 15.625n
.param vcm    = 0.55
.param target = 31.0
.param hyst   = 0.04
.csparam period_cs = {period}
.csparam vcm_cs    = {vcm}
.csparam target_cs = {target}
.csparam hyst_cs   = {hyst}
.csparam vdd_cs    = {vdd}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- lock stand-in
* The search below sets vlock, standing in for the frequency lock. 1 kohm and
* 4 pF give the source the impedance of the lock's loop capacitor.
vlk    vlks   0      0.85
rlk    vlks   vlock  1k
clock  vlock  0      4p

* ---------------------------------------------------------------- control levels through 100 ohm
vinp   vinps  0      0.8
rinp   vinps  vinp   100
vinn   vinns  0      0.3
rinn   vinns  vinn   100
vtst   tst    0      {vcm}
rtst   tst    tpin   1k
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvco   vdd 0 clk_buf vinp vinn tpin tpin tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core

* ---------------------------------------------------------------- next-stage load
xfm0  clk_buf s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1  clk_buf s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2  clk_buf s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3  clk_buf s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1
xxm0  s0 fm0 0 0 vdd vdd km0 sky130_fd_sc_hd__xor2_1
xxm1  s1 fm1 0 0 vdd vdd km1 sky130_fd_sc_hd__xor2_1
xxm2  s2 fm2 0 0 vdd vdd km2 sky130_fd_sc_hd__xor2_1
xxm3  s3 fm3 0 0 vdd vdd km3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- start from rest
* Every run starts both rings from rest with their feeds held at 0 V and
* released at the start. Phase 0 starts 20 mV apart, standing in for the
* noise that tips a ring in silicon.
.ic v(xvco.vmain)=0 v(mp)=0.02 v(mn)=0 v(xvco.mp1)=0 v(xvco.mn1)=0
+ v(xvco.mp2)=0 v(xvco.mn2)=0 v(xvco.mp3)=0 v(xvco.mn3)=0
.ic v(xvco.vrep)=0 v(rp)=0.02 v(rn)=0 v(xvco.rp1)=0 v(xvco.rn1)=0
+ v(xvco.rp2)=0 v(xvco.rn2)=0 v(xvco.rp3)=0 v(xvco.rn3)=0

* ---------------------------------------------------------------- ring copy for R gm
* A copy of the ring with all its nodes joined is eight inverters biased at
* their trip point, the ring's operating point at rest, with no latched
* solution for Newton to find. It is fed only in a short run after each
* level, with the current that the main ring drew, and read at its start.
* A plain op would lose the slow nodes' .ic and misplace span_ref.
igm    0      vgm    0
xgm    vgm 0 gnode gnode gnode gnode gnode gnode gnode gnode ring

* ---------------------------------------------------------------- phase probes
edm0  dm0   0    mp       mn       1
edm1  dm1   0    xvco.mp1 xvco.mn1 1
edm2  dm2   0    xvco.mp2 xvco.mn2 1
edm3  dm3   0    xvco.mp3 xvco.mn3 1
edr0  dr0   0    rp       rn       1
edr1  dr1   0    xvco.rp1 xvco.rn1 1
edr2  dr2   0    xvco.rp2 xvco.rn2 1
edr3  dr3   0    xvco.rp3 xvco.rn3 1

* ---------------------------------------------------------------- slow nodes
* Each run starts the bias and span_ref nodes where the previous run left
* them, so they settle over the search and every level sees the same tail.
.param ic_vr    = 0.498
.param ic_nbias = 0.933
.param ic_ncas  = 1.23
.param ic_pbias = 0.261
.param ic_vocm  = 0.550
.param ic_pg    = 0.385
.param ic_cs    = 1.10
.param ic_vx    = 0.403
.param ic_srep  = 0.402
.param ic_ptail = 0.794
.param ic_og    = 0.9
.ic v(vr)={ic_vr} v(nbias)={ic_nbias} v(ncas)={ic_ncas} v(pbias)={ic_pbias} v(vocm)={ic_vocm}
+ v(xbias.pg)={ic_pg} v(xbias.cs)={ic_cs} v(xspan.vx)={ic_vx} v(srep)={ic_srep}
+ v(ptail)={ic_ptail} v(xspan.og)={ic_og}

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 v(xvco.vmain) v(xvco.vrep)
+ v(vr) v(nbias) v(ncas) v(pbias) v(vocm) v(xbias.pg) v(xbias.cs)
+ v(xspan.vx) v(srep) v(ptail) v(xspan.og)
+ @m.xvco.xdiv.xpom.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xvco.xdiv.xpor.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xgm.xpp0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xgm.xnp0.msky130_fd_pr__nfet_01v8_lvt[gm]

* Crossings are read at +-40 mV of each differential phase, so a ring resting
* at its trip point, which the clock's kickback crosses once a clock, reads
* as stopped. A window's rate is cycles over the span of its crossings.

* ================================================================ replica at 31 MHz
* A safeguarded secant on ln(f) finds the vlock that puts the replica within
* 0.5 MHz of 31.0 MHz in four runs at most, read over the last 0.1 us of
* a 0.2 us run.
let vtry   = 0.85
let vlow   = 0.2
let vhigh  = $&vdd_cs
let vprev  = 0
let fprev  = 0
let search = 0
let fnow   = 0
let vnext  = 0
let held   = 0
let latched = 0
* lowest vlock at which the replica ran
let vran   = $&vdd_cs
let vran   = 2*vran
while search < 4
  alter vlk = $&vtry
  tran 0.5n 0.2u 0 0.5n
  let np = length(time)
  let t0 = time[0,np-2]
  let t1 = time[1,np-1]
  let cyc = 0
  let span = 0
  foreach node dr0 dr1 dr2 dr3
    let y0 = v($node)[0,np-2]
    let y1 = v($node)[1,np-1]
    let inside = t0 ge 0.1u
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
  let fnow = cyc/(span + (span eq 0))/1e6
  * crossings bunched by a ring that stops read far above any ring rate
  let fnow = fnow*(fnow lt 80)
  let held = mean(abs(v(dr0))*(time ge 0.1u))/mean(time ge 0.1u)

  * carry the slow nodes into the next run
  let carry = v(vr)[np-1]
  alterparam ic_vr    = $&carry
  let carry = v(nbias)[np-1]
  alterparam ic_nbias = $&carry
  let carry = v(ncas)[np-1]
  alterparam ic_ncas  = $&carry
  let carry = v(pbias)[np-1]
  alterparam ic_pbias = $&carry
  let carry = v(vocm)[np-1]
  alterparam ic_vocm  = $&carry
  let carry = v(xbias.pg)[np-1]
  alterparam ic_pg    = $&carry
  let carry = v(xbias.cs)[np-1]
  alterparam ic_cs    = $&carry
  let carry = v(xspan.vx)[np-1]
  alterparam ic_vx    = $&carry
  let carry = v(srep)[np-1]
  alterparam ic_srep  = $&carry
  let carry = v(ptail)[np-1]
  alterparam ic_ptail = $&carry
  let carry = v(xspan.og)[np-1]
  alterparam ic_og    = $&carry
  let tail_v = v(ptail)[np-1]
  echo "search $&search: vlock $&vtry V, replica $&fnow MHz, phase 0 held $&held V, ptail $&tail_v V"
  destroy
  reset
  save dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 v(xvco.vmain) v(xvco.vrep)
  + v(vr) v(nbias) v(ncas) v(pbias) v(vocm) v(xbias.pg) v(xbias.cs)
  + v(xspan.vx) v(srep) v(ptail) v(xspan.og)
  + @m.xvco.xdiv.xpom.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xvco.xdiv.xpor.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xgm.xpp0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xgm.xnp0.msky130_fd_pr__nfet_01v8_lvt[gm]

  * A ring that stops above any vlock where it ran, or stops with its phases
  * held apart rather than at the trip point, has latched, so it reads as too
  * fast.
  let latched = (fnow eq 0) and ((vtry gt vran) or (held gt 0.2))
  if (fnow gt 0) and (vtry lt vran)
    let vran = vtry
  end
  if (fnow lt $&target_cs) and (latched eq 0)
    let vlow = vtry
  else
    let vhigh = vtry
  end
  if abs(fnow - $&target_cs) lt 0.5
    let search = 4
  else
    let vnext = 0.5*(vlow + vhigh)
    if (fnow gt 0) and (fprev gt 0) and (abs(fnow - fprev) gt 1e-3)
      let vnext = vtry + (ln($&target_cs) - ln(fnow))*(vtry - vprev)/(ln(fnow) - ln(fprev))
    end
    if search eq 0
      let vnext = vtry + 0.1*(1 - 2*((fnow gt $&target_cs) or latched))
    end
    if abs(vnext - vtry) gt 0.25
      let vnext = vtry + 0.25*(vnext - vtry)/abs(vnext - vtry)
    end
    if (vnext le vlow) or (vnext ge vhigh)
      let vnext = 0.5*(vlow + vhigh)
    end
    let vprev = vtry
    let fprev = fnow
    let vtry = vnext
    let search = search + 1
  end
end
let vlock_v = vtry
print vlock_v

* ================================================================ levels
* One run a level, each from rest, read in two halves of its window. The
* first three levels are set in vd. The V-to-I's span and bend move with
* the corner, so each lower level is placed at its share of the current at
* full steering by a false-position search on short runs that read only
* the feed. A ring fed 2 uA takes about 0.5 us to charge its nodes, so the
* lowest levels are the longest. Full steering is read at vd = 0.5 V (gates
* at 0.30 and 0.80 V, the ends of the V-to-I's range), because a gate near
* vss pulls the on side's source below the divider's and starves the ring.
let nlevel = 5
let vd_list  = vector(nlevel)
let end_list = vector(nlevel)
let share    = vector(nlevel)
let vd_list[0]  = 0.5
let vd_list[1]  = 0.0
let vd_list[2]  = -0.15
let share[3]    = 0.12
let share[4]    = 0.07
let end_list[0] = 0.4u
let end_list[1] = 0.5u
let end_list[2] = 0.7u
let end_list[3] = 1.0u
let end_list[4] = 1.1u
let level_ua = vector(nlevel)
let target   = 0
let vd_hi    = 0
let i_hi     = 0
let vd_lo    = 0
let i_lo     = 0
let vd_try   = 0
let i_try    = 0
let probe    = 0
let vd_best  = 0
let i_best   = 0
alter vlk = $&vlock_v
echo "vd_v first_mhz second_mhz cycles gap vring_v r_gm ring_ua" > levels.txt
let vd         = 0
let tend       = 0
let first_mhz  = 0
let second_mhz = 0
let cycles     = 0
let gap        = 0
let vring      = 0
let iring      = 0
let rgm        = 0
let gstage     = 0
let rcouple    = 0
let gcopy      = 0
let level      = 0
let tmax       = 1n
while level le nlevel
  * place a lower level at its share of the top current
  if (level ge 3) and (level lt nlevel)
    let target = share[level]*level_ua[0]
    let vd_hi = vd_list[level-1]
    let i_hi  = level_ua[level-1]
    let vd_lo = -0.6
    let i_lo  = 0
    let probe = 0
    let vd_best = vd_hi - 0.02
    let i_best  = i_hi
    * a level already below its share moves a step down
    if i_hi le target
      let probe = 3
    end
    while probe < 3
      let vd_try = vd_lo + (target - i_lo)*(vd_hi - vd_lo)/(i_hi - i_lo)
      if (vd_try - vd_lo lt 0.1*(vd_hi - vd_lo)) or (vd_hi - vd_try lt 0.1*(vd_hi - vd_lo))
        let vd_try = 0.5*(vd_lo + vd_hi)
      end
      let vp = $&vcm_cs + 0.5*vd_try
      let vn = $&vcm_cs - 0.5*vd_try
      alter vinp = $&vp
      alter vinn = $&vn
      tran 0.5n 60n 0 1n
      let feed = @m.xvco.xdiv.xpom.msky130_fd_pr__pfet_01v8_lvt[id]
      let late = time ge 40n
      let i_try = 1e6*abs(mean(feed*late)/mean(late))
      destroy
      if i_try gt target
        let vd_hi = vd_try
        let i_hi  = i_try
      else
        let vd_lo = vd_try
        let i_lo  = i_try
      end
      if abs(i_try - target) lt abs(i_best - target)
        let vd_best = vd_try
        let i_best  = i_try
      end
      let probe = probe + 1
      if abs(i_try - target) lt 0.1*target
        let probe = 3
      end
    end
    let vd_list[level] = vd_best
  end
  if level lt nlevel
    let vd   = vd_list[level]
    let tend = end_list[level]
    let vp = $&vcm_cs + 0.5*vd
    let vn = $&vcm_cs - 0.5*vd
    alter vinp = $&vp
    alter vinn = $&vn
    set phases = ( dm0 dm1 dm2 dm3 )
  else
    * replica given the whole tail
    let vd = 0
    let tend = 0.3u
    alter vlk = $&vdd_cs
    set phases = ( dr0 dr1 dr2 dr3 )
  end
  * slow levels take a 2 ns ceiling on the step, which still puts 50 points
  * on a cycle at 10 MHz
  let tmax = 1n + 1n*(level ge 2)*(level lt nlevel)
  tran 0.5n $&tend 0 $&tmax

  let np = length(time)
  let t0 = time[0,np-2]
  let t1 = time[1,np-1]
  let tb = tend
  let ta = tb - 0.7*(tend - 0.1u)
  let tm = 0.5*(ta + tb)
  let rate = vector(2)
  let half = 0
  while half < 2
    let hs = ta + half*(tm - ta)
    let he = tm + half*(tb - tm)
    let cyc = 0
    let span = 0
    foreach node $phases
      let y0 = v($node)[0,np-2]
      let y1 = v($node)[1,np-1]
      let inside = (t0 ge hs) and (t0 lt he)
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
    let rate[half] = cyc/(span + (span eq 0))/1e6
    let half = half + 1
  end

  * cycles and the gap after the last rising crossing of phase 0
  * Cycles are the window's length at its rate, because phase 0's own
  * crossings count 2 where the window holds 3.2 cycles at 4.6 MHz. Each half
  * still needs crossings of its own to give a rate.
  if level lt nlevel
    let y = dm0
    let ring = v(xvco.vmain)
    let feed = @m.xvco.xdiv.xpom.msky130_fd_pr__pfet_01v8_lvt[id]
  else
    let y = dr0
    let ring = v(xvco.vrep)
    let feed = @m.xvco.xdiv.xpor.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  let y0 = y[0,np-2]
  let y1 = y[1,np-1]
  let w = (t0 ge ta) and (t0 lt tb) and (y0 le $&hyst_cs) and (y1 gt $&hyst_cs)
  let tx = t0 + (t1 - t0)*(y0 - $&hyst_cs)/(y0 - y1 + (y0 eq y1))
  let cycles = (tb - ta)*0.5*(rate[0] + rate[1])*1e6*(rate[0] gt 0)*(rate[1] gt 0)
  let last = vecmax(tx*w)
  let gap = (tb - last)*0.5*(rate[0] + rate[1])*1e6
  let inside = (time ge ta) and (time le tb)
  let vring = mean(ring*inside)/mean(inside)
  let iring = 1e6*abs(mean(feed*inside)/mean(inside))
  let first_mhz = rate[0]
  let second_mhz = rate[1]
  destroy

  * R gm of the copy at the same current
  let rgm = 0
  if level lt nlevel
    let level_ua[level] = iring
    alter igm = $&iring*1e-6
    tran 0.5n 2n 0 0.5n
    let gcopy = @m.xgm.xpp0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xgm.xnp0.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gstage = gcopy[0]
    let rcouple = @r.xgm.xrp0.rbody[resistance] + @r.xgm.xrp0.rhead[resistance]
    let rgm = gstage*rcouple
    destroy
    alter igm = 0
  end

  if level lt nlevel
    echo "$&vd $&first_mhz $&second_mhz $&cycles $&gap $&vring $&rgm $&iring" >> levels.txt
    echo "level $&level: vd $&vd V, $&first_mhz and $&second_mhz MHz, $&cycles cycles, ring $&vring V $&iring uA, R gm $&rgm"
    * the range ends at a stopped level, so the levels below it are skipped
    if (first_mhz eq 0) and (second_mhz eq 0)
      let level = nlevel - 1
    end
  else
    echo "vd_v first_mhz second_mhz cycles gap vring_v r_gm ring_ua" > tail.txt
    echo "$&vd $&first_mhz $&second_mhz $&cycles $&gap $&vring $&rgm $&iring" >> tail.txt
    echo "replica at the whole tail: $&first_mhz and $&second_mhz MHz, $&cycles cycles, ring $&vring V $&iring uA"
  end
  let level = level + 1
end

rusage traniter tranpoints

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
