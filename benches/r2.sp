Main ring against replica at full steering under mismatch
* ------------------------------------------------------------------------------
* r2.sp            Main-to-replica ceiling ratio and its shares
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vco_core.spice

* ---------------------------------------------------------------- conditions
.param period  = 15.625n
.param target  = 31.0
.param tstop   = 0.15u
.param tread   = 0.08u
.param hyst    = 0.04
.param swing   = 0.3
.csparam target_cs = {target}
.csparam tstop_cs  = {tstop}
.csparam tread_cs  = {tread}
.csparam hyst_cs   = {hyst}
.csparam swing_cs  = {swing}
.csparam vdd_cs    = {vdd}

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- clock, 50 ohm and 100 ps edges
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50

* ---------------------------------------------------------------- lock stand-in
* The search below sets vlock through the lock's loop impedance (1 kohm and
* 4 pF).
vlk    vlks   0      0.8
rlk    vlks   vlock  1k
clock  vlock  0      4p

* ---------------------------------------------------------------- full steering through 100 ohm
vinp   vinps  0      0.8
rinp   vinps  vinp   100
vinn   vinns  0      0.3
rinn   vinns  vinn   100
vtst   tst    0      0.55
rtst   tst    tpin   1k
vtm    tm_sel 0      0

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xdut   vdd 0 clk_buf vinp vinn tpin tpin tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core

* ---------------------------------------------------------------- next-stage load
xfm0  clk_buf s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1  clk_buf s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2  clk_buf s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3  clk_buf s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1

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
save dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3
+ @m.xdut.xvm.xt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvm.xt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xvm.xt3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvm.xt4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xvr.xt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvr.xt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xvr.xt3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvr.xt4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xvm.xpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xvr.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdiv.xmrm.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdiv.xmrr.msky130_fd_pr__pfet_01v8_lvt[id]

* ================================================================ lock search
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

* ================================================================ ratio and shares
* The ratio is split into the tails, the rest of the V-to-I (its follower
* bias), the dividers' beta and the rings' own rate per current, so the
* four shares multiply to the whole.
let vlock_v = vtry
let search_runs = runs
let fmain_mhz = fmain
let freplica_mhz = fnow
meas tran itm1 avg @m.xdut.xvm.xt1.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itm2 avg @m.xdut.xvm.xt2.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itm3 avg @m.xdut.xvm.xt3.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itm4 avg @m.xdut.xvm.xt4.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itr1 avg @m.xdut.xvr.xt1.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itr2 avg @m.xdut.xvr.xt2.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itr3 avg @m.xdut.xvr.xt3.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran itr4 avg @m.xdut.xvr.xt4.msky130_fd_pr__pfet_01v8[id] from=$&tread_cs to=$&tstop_cs
meas tran iom avg @m.xdut.xvm.xpb.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tread_cs to=$&tstop_cs
meas tran ior avg @m.xdut.xvr.xpb.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tread_cs to=$&tstop_cs
meas tran irm avg @m.xdut.xdiv.xmrm.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tread_cs to=$&tstop_cs
meas tran irr avg @m.xdut.xdiv.xmrr.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tread_cs to=$&tstop_cs

let itail_main_ua = abs(1e6*(itm1 + itm2 + itm3 + itm4))
let itail_rep_ua  = abs(1e6*(itr1 + itr2 + itr3 + itr4))
let iout_main_ua  = abs(1e6*iom)
let iout_rep_ua   = abs(1e6*ior)
let iring_main_ua = abs(1e6*irm)
let iring_rep_ua  = abs(1e6*irr)
let beta_rep      = iring_rep_ua/iout_rep_ua

* a stopped ring's zero is kept out of the divisions, and its figure is then
* left unprinted below
let fdiv        = freplica_mhz + (freplica_mhz eq 0)
let ratio_pct   = 100*fmain_mhz/fdiv
let tail_pct    = 100*itail_main_ua/itail_rep_ua
let follow_pct  = 100*(iout_main_ua/itail_main_ua)/(iout_rep_ua/itail_rep_ua)
let divider_pct = 100*(iring_main_ua/iout_main_ua)/(iring_rep_ua/iout_rep_ua)
let ring_pct    = 100*(fmain_mhz/iring_main_ua)/(fdiv/iring_rep_ua)
print vlock_v search_runs freplica_mhz fmain_mhz itail_main_ua itail_rep_ua iout_main_ua iout_rep_ua
print iring_main_ua iring_rep_ua beta_rep
print ratio_pct tail_pct follow_pct divider_pct ring_pct

* A replica that the search left outside 30.7 to 31.3 MHz, or a stopped
* main ring, gives no ceiling, so the row fails for want of its figure.
if stopped_main
  echo "r2: main ring stopped with the replica at $&freplica_mhz MHz"
end
if (abs(freplica_mhz - $&target_cs) lt 0.3) and (stopped_main eq 0)
  let main_mhz = $&target_cs*fmain_mhz/fdiv
  print main_mhz
else
  echo "r2: replica at $&freplica_mhz MHz with vlock at $&vlock_v V, outside the search window"
end

rusage traniter tranpoints
* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
