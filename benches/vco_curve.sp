vco_core tuning curve and replica ceiling
* ------------------------------------------------------------------------------
* vco_curve.sp     Tuning curve, linearity and ceiling of vco_core
* ------------------------------------------------------------------------------

.include ../cells/vco_core.spice

.param vlock_tt = 0.836
.param vcm      = 0.55
.param itail    = 30u

* ---------------------------------------------------------------- supplies and clock
vdd   vdd   0    {vdd}
vclk  clk0  0    PULSE(0 {vdd} 0.5n 100p 100p 7.7n 15.625n)
rclk  clk0  clk  50

* ---------------------------------------------------------------- bias stand-ins
* The tail gate comes from a diode copy of the tail device at the nominal
* current, and vlock from the level that puts the replica at 31 MHz at tt.
itl   pt    0    {itail}
xpd   pt    pt   vdd  vdd  sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
vlk   vlock 0    {vlock_tt}

* ---------------------------------------------------------------- control staircase
* Seventeen levels of 0.3 us from -0.5 V to +0.5 V differential.
vd    d     0    PWL(0 -0.5000 299n -0.5000 300n -0.4375 599n -0.4375 600n -0.3750 
+                899n -0.3750 900n -0.3125 1199n -0.3125 1200n -0.2500 1499n -0.2500 
+                1500n -0.1875 1799n -0.1875 1800n -0.1250 2099n -0.1250 2100n -0.0625 
+                2399n -0.0625 2400n 0.0000 2699n 0.0000 2700n 0.0625 2999n 0.0625 
+                3000n 0.1250 3299n 0.1250 3300n 0.1875 3599n 0.1875 3600n 0.2500 
+                3899n 0.2500 3900n 0.3125 4199n 0.3125 4200n 0.3750 4499n 0.3750 
+                4500n 0.4375 4799n 0.4375 4800n 0.5000)
vcm   cm    0    {vcm}
ep    ip0   cm   d    0    0.5
en    in0   cm   d    0    -0.5
rinp  ip0   inp  100
rinn  in0   inn  100
vtst  tst   0    {vcm}

* ---------------------------------------------------------------- device under test
xdut  vdd 0 clk inp inn tst tst 0 pt vlock s0 s1 s2 s3 r0 r1 r2 r3 rtick rgate rshift vco_core

* ---------------------------------------------------------------- next-stage load
xfm0  clk s0 0 0 vdd vdd fm0 sky130_fd_sc_hd__dfxtp_1
xfm1  clk s1 0 0 vdd vdd fm1 sky130_fd_sc_hd__dfxtp_1
xfm2  clk s2 0 0 vdd vdd fm2 sky130_fd_sc_hd__dfxtp_1
xfm3  clk s3 0 0 vdd vdd fm3 sky130_fd_sc_hd__dfxtp_1
xxm0  s0 fm0 0 0 vdd vdd km0 sky130_fd_sc_hd__xor2_1
xxm1  s1 fm1 0 0 vdd vdd km1 sky130_fd_sc_hd__xor2_1
xxm2  s2 fm2 0 0 vdd vdd km2 sky130_fd_sc_hd__xor2_1
xxm3  s3 fm3 0 0 vdd vdd km3 sky130_fd_sc_hd__xor2_1
xfr0  clk r0 0 0 vdd vdd fr0 sky130_fd_sc_hd__dfxtp_1
xfr1  clk r1 0 0 vdd vdd fr1 sky130_fd_sc_hd__dfxtp_1
xfr2  clk r2 0 0 vdd vdd fr2 sky130_fd_sc_hd__dfxtp_1
xfr3  clk r3 0 0 vdd vdd fr3 sky130_fd_sc_hd__dfxtp_1
xxr0  r0 fr0 0 0 vdd vdd kr0 sky130_fd_sc_hd__xor2_1
xxr1  r1 fr1 0 0 vdd vdd kr1 sky130_fd_sc_hd__xor2_1
xxr2  r2 fr2 0 0 vdd vdd kr2 sky130_fd_sc_hd__xor2_1
xxr3  r3 fr3 0 0 vdd vdd kr3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- phase probes
edm0  dm0   0    xdut.mp0 xdut.mn0 1
edm1  dm1   0    xdut.mp1 xdut.mn1 1
edm2  dm2   0    xdut.mp2 xdut.mn2 1
edm3  dm3   0    xdut.mp3 xdut.mn3 1
edr0  dr0   0    xdut.rp0 xdut.rn0 1
edr1  dr1   0    xdut.rp1 xdut.rn1 1
edr2  dr2   0    xdut.rp2 xdut.rn2 1
edr3  dr3   0    xdut.rp3 xdut.rn3 1

* ---------------------------------------------------------------- defined start
.ic v(xdut.mp0)=0.5 v(xdut.mn0)=0   v(xdut.mp1)=0   v(xdut.mn1)=0.5
.ic v(xdut.mp2)=0.5 v(xdut.mn2)=0   v(xdut.mp3)=0   v(xdut.mn3)=0.5
.ic v(xdut.rp0)=0.5 v(xdut.rn0)=0   v(xdut.rp1)=0   v(xdut.rn1)=0.5
.ic v(xdut.rp2)=0.5 v(xdut.rn2)=0   v(xdut.rp3)=0   v(xdut.rn3)=0.5

.control
set num_threads=1
save dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 d xdut.vmain xdut.vrep xdut.imain
save @m.xdut.xvm.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xvm.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xvm.xma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xvm.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xvm.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvm.xtail.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.2n 5.1u

* ---------------------------------------------------------------- crossing times
let np = length(time)
let t0 = time[0,np-2]
let t1 = time[1,np-1]
let v0 = v(dm0)[0,np-2]
let v1 = v(dm0)[1,np-1]
let mc0 = (v0 le 0) and (v1 gt 0)
let mt0 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm0)[0,np-2]
let v1 = v(dm0)[1,np-1]
let mc1 = (v0 ge 0) and (v1 lt 0)
let mt1 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm1)[0,np-2]
let v1 = v(dm1)[1,np-1]
let mc2 = (v0 le 0) and (v1 gt 0)
let mt2 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm1)[0,np-2]
let v1 = v(dm1)[1,np-1]
let mc3 = (v0 ge 0) and (v1 lt 0)
let mt3 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm2)[0,np-2]
let v1 = v(dm2)[1,np-1]
let mc4 = (v0 le 0) and (v1 gt 0)
let mt4 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm2)[0,np-2]
let v1 = v(dm2)[1,np-1]
let mc5 = (v0 ge 0) and (v1 lt 0)
let mt5 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm3)[0,np-2]
let v1 = v(dm3)[1,np-1]
let mc6 = (v0 le 0) and (v1 gt 0)
let mt6 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dm3)[0,np-2]
let v1 = v(dm3)[1,np-1]
let mc7 = (v0 ge 0) and (v1 lt 0)
let mt7 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr0)[0,np-2]
let v1 = v(dr0)[1,np-1]
let rc0 = (v0 le 0) and (v1 gt 0)
let rt0 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr0)[0,np-2]
let v1 = v(dr0)[1,np-1]
let rc1 = (v0 ge 0) and (v1 lt 0)
let rt1 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr1)[0,np-2]
let v1 = v(dr1)[1,np-1]
let rc2 = (v0 le 0) and (v1 gt 0)
let rt2 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr1)[0,np-2]
let v1 = v(dr1)[1,np-1]
let rc3 = (v0 ge 0) and (v1 lt 0)
let rt3 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr2)[0,np-2]
let v1 = v(dr2)[1,np-1]
let rc4 = (v0 le 0) and (v1 gt 0)
let rt4 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr2)[0,np-2]
let v1 = v(dr2)[1,np-1]
let rc5 = (v0 ge 0) and (v1 lt 0)
let rt5 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr3)[0,np-2]
let v1 = v(dr3)[1,np-1]
let rc6 = (v0 le 0) and (v1 gt 0)
let rt6 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))
let v0 = v(dr3)[0,np-2]
let v1 = v(dr3)[1,np-1]
let rc7 = (v0 ge 0) and (v1 lt 0)
let rt7 = t0 + (t1 - t0)*v0/(v0 - v1 + (v0 eq v1))

* ---------------------------------------------------------------- replica
let cyc = 0
let span = 0
let w = rc0 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt0*w + (1 - w)*1)
let last = vecmax(rt0*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc1 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt1*w + (1 - w)*1)
let last = vecmax(rt1*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc2 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt2*w + (1 - w)*1)
let last = vecmax(rt2*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc3 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt3*w + (1 - w)*1)
let last = vecmax(rt3*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc4 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt4*w + (1 - w)*1)
let last = vecmax(rt4*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc5 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt5*w + (1 - w)*1)
let last = vecmax(rt5*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc6 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt6*w + (1 - w)*1)
let last = vecmax(rt6*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = rc7 and (t0 ge 100n) and (t0 lt 5.1u)
let n = mean(w)*length(w)
let first = vecmin(rt7*w + (1 - w)*1)
let last = vecmax(rt7*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let freplica_mhz = cyc/(span + (span eq 0))/1e6
echo "freplica_mhz = $&freplica_mhz"

* ---------------------------------------------------------------- main, level by level
let fl = vector(17)
let vl = vector(17)
let k = 0
while k < 17
  let ta = k*0.3u + 0.1u
  let tb = (k + 1)*0.3u
  let vl[k] = -0.5 + k*0.0625
let cyc = 0
let span = 0
let w = mc0 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt0*w + (1 - w)*1)
let last = vecmax(mt0*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc1 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt1*w + (1 - w)*1)
let last = vecmax(mt1*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc2 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt2*w + (1 - w)*1)
let last = vecmax(mt2*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc3 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt3*w + (1 - w)*1)
let last = vecmax(mt3*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc4 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt4*w + (1 - w)*1)
let last = vecmax(mt4*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc5 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt5*w + (1 - w)*1)
let last = vecmax(mt5*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc6 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt6*w + (1 - w)*1)
let last = vecmax(mt6*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let w = mc7 and (t0 ge ta) and (t0 lt tb)
let n = mean(w)*length(w)
let first = vecmin(mt7*w + (1 - w)*1)
let last = vecmax(mt7*w)
let use = n ge 2
let cyc = cyc + use*(n - 1)
let span = span + use*(last - first)
let fk = cyc/(span + (span eq 0))/1e6
  let fl[k] = fk
  let vk = vl[k]
  echo "level $&k vd = $&vk f_mhz = $&fk"
  let k = k + 1
end
let fmax_mhz = fl[16]
echo "fmax_mhz = $&fmax_mhz"

* ---------------------------------------------------------------- fit over codes 0.9 to 3.1
* Levels whose frequency lies between 7.2 MHz and 24.8 MHz enter a least
* squares line; INL is the largest residual over the 32 MHz span of codes 0 to 4.
let inr = (fl ge 7.2) and (fl le 24.8)
let nfit = mean(inr)*length(inr)
let sx = mean(inr*vl)*17/nfit
let sy = mean(inr*fl)*17/nfit
let sxy = mean(inr*(vl - sx)*(fl - sy))*17
let sxx = mean(inr*(vl - sx)*(vl - sx))*17
let kv_mhz_per_v = sxy/sxx
let resid = inr*(fl - sy - kv_mhz_per_v*(vl - sx))
let inl_pct = 100*vecmax(abs(resid))/32
echo "fit_levels = $&nfit"
echo "kv_mhz_per_v = $&kv_mhz_per_v"
echo "inl_pct = $&inl_pct"

* ---------------------------------------------------------------- headroom
let mb = abs(@m.xdut.xvm.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xvm.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mt = abs(@m.xdut.xvm.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvm.xtail.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mb_min MIN mb FROM=100n TO=5.1u
let ma = abs(@m.xdut.xvm.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xvm.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mt_min MIN mt FROM=100n TO=5.1u
meas tran ma_min MIN ma FROM=100n TO=5.1u
let vcomin_mv = 1e3*min(min(mb_min, mt_min), ma_min)
echo "vcomin_mv = $&vcomin_mv"
meas tran vring_max AVG v(xdut.vmain) FROM=4.9u TO=5.1u
meas tran iin_max AVG v(xdut.imain) FROM=4.9u TO=5.1u
.endc
.end
