Offset and gain error at mid-code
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
* A bench servo moves the input until the outputs balance, so one operating
* point gives the offset.
eservo vsweep 0      outp outn -1000

* ---------------------------------------------------------------- device
* Two units steer to each side, so a balanced input is the offset.
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xint   vdd 0 vinp vinn outp outn vgp vgn vocm pbias outp outn integrator
xdac   vdd 0 vdd vdd vdd 0 0 vgp vgn nbias ncas dac
cload1 outp 0 80f
cload2 outn 0 80f

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27 v(outp)=0.55 v(outn)=0.55

.control
set num_threads=1
op
let offset_v = v(vsweep)
let itot = i(vcp)
let itotn = i(vcn)
let vgpb = v(vgp)
let vinpb = v(vinp)
let iu = -(itot + itotn)/4
let rin_act = (vinpb - vgpb)/(-itot)
let gain_err = 0.5*(8000 + 100)/(25600*iu*(rin_act + 100)) - 1
let error_mv = 1000*abs(offset_v) + 250*abs(gain_err)
let offset_mv = 1000*offset_v
let iu_ua = iu*1e6
print offset_mv gain_err iu_ua rin_act error_mv

* ---------------------------------------------------------------- gain error by stage
* vr against vref (V/R loop), the Iu copy against the pass device, and the
* mean DAC unit against that copy.
let vr_error_pct     = 100*(v(vr)/v(vref) - 1)
let copy_error_pct   = 100*(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]/@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[id] - 1)
let unit_error_pct   = 100*(iu/abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]) - 1)
print vr_error_pct copy_error_pct unit_error_pct

* ---------------------------------------------------------------- offset by source
* The amplifier's own input difference at balance, the DAC's side
* currents through the nominal resistance, and Rin's side difference.
let rin_p_act       = (v(vinp) - v(vgp))/(-i(vcp))
let rin_n_act       = (v(vinn) - v(vgn))/(-i(vcn))
let ota_offset_mv   = 1000*(v(vgp) - v(vgn))
let dac_offset_mv   = 1000*(i(vcn) - i(vcp))*(8000 + 100)
let rin_offset_mv   = -500*(i(vcp) + i(vcn))*(rin_p_act - rin_n_act)
print ota_offset_mv dac_offset_mv rin_offset_mv
.endc
.end
