Input-referred noise estimate
* ------------------------------------------------------------------------------
* noise.sp        Input-referred noise estimate, DAC at mid-code
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dac.spice

* ---------------------------------------------------------------- conditions
.param vcm    = 0.9
.param vrefv  = 0.5

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vrefv}
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- input, 100 ohm a side
vinp   vinps  0      {vcm} ac 1
rinp   vinps  vinp   100
vinn   vinns  0      {vcm}
rinn   vinns  vinn   100

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xint   vdd 0 vinp vinn outp outn vgp vgn vocm pbias outp outn integrator
xdac   vdd 0 vdd vdd vdd 0 0 vgp vgn nbias ncas dac
cload1 outp 0 80f
cload2 outn 0 80f

* The integrator has no DC path around it, so 10 Gohm from each output back
* to its virtual ground sets the operating point. Below 1 kHz it is 3000
* times the impedance of Cfb, so it leaves the band's noise alone.
rdcp   outn   vgp    10g
rdcn   outp   vgn    10g

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27

.control
set num_threads=1
* One point a summary keeps each source's integrated noise in noise2,
* which the post script sums by block.
noise v(outp,outn) vinp dec 20 1k 1meg 1
setplot noise2
print all > noise_devices.txt
let input_uvrms = inoise_total*1e6
let output_uvrms = onoise_total*1e6
echo "noise estimate from .noise at the operating point, DAC at mid-code"
print input_uvrms output_uvrms
.endc
.end
