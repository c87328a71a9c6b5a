* ------------------------------------------------------------------------------
* offset.sp        Offset and gain error with the DAC at mid-code
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dac.spice

* ---------------------------------------------------------------- conditions
.param vcm    = 0.9
.param vrefv  = 0.5
.param rin    = 8000
.param rs     = 100
.param rref   = 25600
.param vin    = 0

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vrefv}
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- input, 100 ohm a side
evp    vinps  0      vsweep 0 0.5
vcp    vcps   vinps  {vcm}
rinp   vcps   vinp   {rs}
evn    vinns  0      vsweep 0 -0.5
vcn    vcns   vinns  {vcm}
rinn   vcns   vinn   {rs}
vsweep vsweep 0      {vin}

* ---------------------------------------------------------------- device
* Two units steer to each side, so a balanced input is the offset.
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xint   vdd 0 vinp vinn outp outn vgp vgn vocm pbias integrator
xdac   vdd 0 vdd vdd vdd 0 0 vgp vgn nbias ncas dac
cload1 outp 0 80f
cload2 outn 0 80f

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.97 v(pbias)=0.27

.control
set num_threads=1
dc vsweep -30m 30m 0.1m
let vout = v(outp) - v(outn)
meas dc offset_v when vout=0
meas dc itot find i(vcp) when vout=0
meas dc itotn find i(vcn) when vout=0
meas dc vgpb find v(vgp) when vout=0
meas dc vinpb find v(vinp) when vout=0
let iu = -(itot + itotn)/4
let rin_act = (vinpb - vgpb)/(-itot)
let gain_err = 0.5*(8000 + 100)/(25600*iu*(rin_act + 100)) - 1
let error_mv = 1000*abs(offset_v) + 250*abs(gain_err)
let offset_mv = 1000*offset_v
let iu_ua = iu*1e6
print offset_mv gain_err iu_ua rin_act error_mv
op
print v(xdac.xunit0.mid) v(xdac.xunit0.cs) v(xbias.nd8) v(nbias) v(vr) v(vgp)
.endc
.end
