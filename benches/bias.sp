Bias generator operating point
* ------------------------------------------------------------------------------
* bias.sp        Operating point of the bias generator
* ------------------------------------------------------------------------------

.include ../cells/bias.spice

* ---------------------------------------------------------------- supplies
vdd    vdd    0      {vdd}
vref   vrefs  0      0.5
rref   vrefs  vref   1k

* ---------------------------------------------------------------- device
xdut   vdd 0 vref nbias ncas pbias vocm ready vr vr bias

* ---------------------------------------------------------------- loads
* Unit loads standing in for the blocks that mirror each bias line.
xln    dn nbias 0 0 sky130_fd_pr__nfet_01v8 W=10.8 L=10.8 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
vln    vdd dn 0
xlp    dp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlp    dp 0 0
* one of the range lock's Iu/12 units on nbias
xlk    dk nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=6 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
vlk    vdd dk 0

.nodeset v(xdut.pg)=0.25 v(vr)=0.5 v(xdut.cs)=1.3 v(nbias)=0.97 v(pbias)=0.1
.control
set num_threads=1
op
let iu_ua = 1e6*v(vr)/25.6e3
print v(xdut.rd) v(xdut.rdb) v(vr) v(nbias) v(ncas) v(pbias) v(vocm) v(ready) v(xdut.pg) v(xdut.cs)
print i(vln) i(vlp)
let lock_unit_ua = 1e6*i(vlk)

* The loads draw from vdd, so their currents are taken out.
let idd = -i(vdd)
let bias_power_mw = 1e3*(idd - i(vln) - i(vlp) - i(vlk))*v(vdd)
print idd iu_ua bias_power_mw lock_unit_ua
.endc
.end
