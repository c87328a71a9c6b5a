Saturation margins of ota, bias and vtoi
* ------------------------------------------------------------------------------
* headroom.sp        Least saturation margin in ota, bias and vtoi
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dac.spice
.include ../cells/vtoi.spice

* ---------------------------------------------------------------- conditions
.param vcm    = 0.9
.param vrefv  = 0.5

* ---------------------------------------------------------------- supplies and reference
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vrefv}
rrefs  vrefs  vref   1k

* ---------------------------------------------------------------- input, 100 ohm a side
vinp   vinps  0      {vcm}
rinp   vinps  vinp   100
vinn   vinns  0      {vcm}
rinn   vinns  vinn   100

* ---------------------------------------------------------------- device
* The integrator at mid-code with the V-to-I on its outputs; 10 Gohm around
* the integrator sets the operating point, as in the noise bench.
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xint   vdd 0 vinp vinn outp outn vgp vgn vocm pbias outp outn integrator
xdac   vdd 0 vdd vdd vdd 0 0 vgp vgn nbias ncas dac
rdcp   outn   vgp    10g
rdcn   outp   vgn    10g
vptail ptail  0      0.79
vtm    tm_sel 0      0
xvtoi  vdd 0 outp outn outp outn tm_sel ptail iout vtoi
viout  iout   ring   0
rring  ring   0      30k

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27

.control
set num_threads=1
op
* ota
let ota_min = abs(@m.xint.xota.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let margin = abs(@m.xint.xota.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmnr.msky130_fd_pr__nfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmct.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.xmct.msky130_fd_pr__pfet_01v8[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmc3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
let margin = abs(@m.xint.xota.xmc4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_min = 0.5*(ota_min + margin - abs(ota_min - margin))
* bias
let bias_min = abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let margin = abs(@m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm11.msky130_fd_pr__pfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
let margin = abs(@m.xbias.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm15.msky130_fd_pr__pfet_01v8[vdsat])
let bias_min = 0.5*(bias_min + margin - abs(bias_min - margin))
* vtoi
let vtoi_min = abs(@m.xvtoi.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let margin = abs(@m.xvtoi.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vtoi_min = 0.5*(vtoi_min + margin - abs(vtoi_min - margin))
let margin = abs(@m.xvtoi.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vtoi_min = 0.5*(vtoi_min + margin - abs(vtoi_min - margin))
let ota_min_sat_mv  = 1000*ota_min
let bias_min_sat_mv = 1000*bias_min
let vtoi_min_sat_mv = 1000*vtoi_min
print ota_min_sat_mv bias_min_sat_mv vtoi_min_sat_mv
.endc
.end
