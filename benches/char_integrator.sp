Integrator, amplifier and input noise at the corner's operating point
* ------------------------------------------------------------------------------
* char_integrator.sp   Rin, Cfb, Cp, amplifier figures and noise for the model
* ------------------------------------------------------------------------------

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../cells/integrator.spice
.include ../cells/dac.spice

.param vcm   = 0.9
.param vg    = 0.584
.param vout  = 0.55

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k

* ================================================================ integrator in its loop
* As the noise bench: input through 100 ohm a side, DAC at mid-code, 80 fF
* of V-to-I gates on each output and 10 Gohm from each output back to its
* virtual ground for the operating point.
vinp   vinps  0      {vcm} ac 1
rinp   vinps  vinp   100
vinn   vinns  0      {vcm}
rinn   vinns  vinn   100

xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xint   vdd 0 vinp vinn outp outn vgp vgn vocm pbias outp outn integrator
xdac   vdd 0 vdd vdd vdd 0 0 vgp vgn nbias ncas dac
cload1 outp   0      80f
cload2 outn   0      80f
rdcp   outn   vgp    10g
rdcn   outp   vgn    10g

* ================================================================ amplifier driven
* A second copy whose virtual grounds are driven by sources at the first
* copy's operating point and whose Cfb plates are held by sources, so the
* plate sources carry only Cfb's current and the virtual-ground sources
* Rin's, Cfb's and the parasitic capacitance's. Its outputs carry 80 fF and
* the Cfb plates of a third copy, whose virtual grounds are loaded as in the
* loop, so the amplifier drives its own load without Cfb feeding its input
* forward.
vhinp  hinps  0      {vcm}
rhinp  hinps  hinp   100
vhinn  hinns  0      {vcm}
rhinn  hinns  hinn   100
vhgp   hgp    0      {vg}   ac 1
vhgn   hgn    0      {vg}   ac 1 180
vhfp   hfp    0      {vout}
vhfn   hfn    0      {vout}

xhbias vdd 0 vref hnbias hncas hpbias hvocm hready hvr hvr bias
xhint  vdd 0 hinp hinn hop hon hgp hgn hvocm hpbias hfp hfn integrator
xhdac  vdd 0 vdd vdd vdd 0 0 hgp hgn hnbias hncas dac
chop   hop    0      80f
chon   hon    0      80f

vlinp  linps  0      {vcm}
rlinp  linps  linp   100
vlinn  linns  0      {vcm}
rlinn  linns  linn   100
xlint  vdd 0 linp linn lop lon lgp lgn hvocm hpbias hop hon integrator
xldac  vdd 0 vdd vdd vdd 0 0 lgp lgn hnbias hncas dac
clop   lop    0      80f
clon   lon    0      80f

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27
.nodeset v(xhbias.pg)=0.40 v(hvr)=0.5 v(xhbias.cs)=1.1 v(hnbias)=0.98 v(hpbias)=0.27

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let vdd_v    = v(vdd)
let vgp_v    = v(vgp)
let vgn_v    = v(vgn)
let outp_v   = v(outp)
let outn_v   = v(outn)
let rin_p    = (v(vinp) - v(vgp))/(-i(vinp))
let rin_n    = (v(vinn) - v(vgn))/(-i(vinn))
print vdd_v vgp_v vgn_v outp_v outn_v rin_p rin_n

alter vhgp dc = $&vgp_v
alter vhgn dc = $&vgn_v
alter vhfp dc = $&outp_v
alter vhfn dc = $&outn_v

* ---------------------------------------------------------------- amplifier and capacitances
ac dec 20 10 10g
let gain    = mag((v(hop) - v(hon))/(v(hgp) - v(hgn)))
let gain_db = db(gain)
meas ac ota_gain find gain at=10
meas ac ota_ugbw_hz when gain_db=0 fall=1

* Cfb's plates are fbn on the vgp side and fbp on the vgn side, and vgn is
* driven in antiphase. The capacitances are read at the clock frequency.
let w      = 2*pi*frequency
let cfb_p  = imag(i(vhfn))/w
let cfb_n  = -imag(i(vhfp))/w
let cvg_p  = -imag(i(vhgp))/w
let cvg_n  = imag(i(vhgn))/w
meas ac cfb_p_f find cfb_p at=64meg
meas ac cfb_n_f find cfb_n at=64meg
meas ac cvg_p_f find cvg_p at=64meg
meas ac cvg_n_f find cvg_n at=64meg

* ---------------------------------------------------------------- input noise
alter vhgp acmag = 0
alter vhgn acmag = 0
noise v(outp,outn) vinp dec 20 1k 1meg 1
setplot noise2
let noise_vrms = inoise_total
print noise_vrms

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
