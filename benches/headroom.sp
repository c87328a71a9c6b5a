Saturation margins of ota, bias, vtoi and the DAC source
* ------------------------------------------------------------------------------
* headroom.sp        Saturation margins of ota, bias, vtoi and DAC
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dac.spice
.include ../cells/vtoi.spice
.include ../cells/span_ref.spice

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
vtm    tm_sel 0      0

* ---------------------------------------------------------------- tail bias
* span_ref sets the tail. Its switched capacitor is replaced by the mean
* resistance T/Csc (20.5 kohm at nominal Csc) with the clock parked low, as
* in the stability bench. At the high-cap corners this overstates the tail
* current by the cap spread, which only lowers the margins read here.
vclk   clk    0      0
xspan  vdd 0 clk pbias ptail rtop rtop span_ref
rsc    xspan.vx 0    20.5k

* ---------------------------------------------------------------- V-to-I into a ring stand-in
xvtoi  vdd 0 outp outn outp outn tm_sel ptail iout vtoi
viout  iout   ring   0
rring  ring   0      30k

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27

.control
set num_threads=1
op

* ---------------------------------------------------------------- margins
* VDS - VDSAT of each device in saturation, both read as magnitudes and
* grouped by model. Diodes, the start-up trickle and the ready detector are
* left out.
let ota_min_sat_mv  = 1e6
let bias_min_sat_mv = 1e6
let vtoi_min_sat_mv = 1e6

foreach device xmpc xmpt xmt xm7 xm8 xmct
  let margin_mv = 1000*(abs(@m.xint.xota.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xota.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "sat_ota_{$device}_mv = $&margin_mv"
  let ota_min_sat_mv = min(ota_min_sat_mv, margin_mv)
end
foreach device xm1 xm2 xmc1 xmc2
  let margin_mv = 1000*(abs(@m.xint.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "sat_ota_{$device}_mv = $&margin_mv"
  let ota_min_sat_mv = min(ota_min_sat_mv, margin_mv)
end
foreach device xmnr xmns
  let margin_mv = 1000*(abs(@m.xint.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "sat_ota_{$device}_mv = $&margin_mv"
  let ota_min_sat_mv = min(ota_min_sat_mv, margin_mv)
end
foreach device xm3 xm4 xm5 xm6 xmc3 xmc4
  let margin_mv = 1000*(abs(@m.xint.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "sat_ota_{$device}_mv = $&margin_mv"
  let ota_min_sat_mv = min(ota_min_sat_mv, margin_mv)
end

foreach device xmp0 xm5 xm7 xm9 xm11 xm15
  let margin_mv = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "sat_bias_{$device}_mv = $&margin_mv"
  let bias_min_sat_mv = min(bias_min_sat_mv, margin_mv)
end
foreach device xm1 xm2
  let margin_mv = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "sat_bias_{$device}_mv = $&margin_mv"
  let bias_min_sat_mv = min(bias_min_sat_mv, margin_mv)
end
foreach device xm8 xm13
  let margin_mv = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "sat_bias_{$device}_mv = $&margin_mv"
  let bias_min_sat_mv = min(bias_min_sat_mv, margin_mv)
end
foreach device xm3 xm4
  let margin_mv = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "sat_bias_{$device}_mv = $&margin_mv"
  let bias_min_sat_mv = min(bias_min_sat_mv, margin_mv)
end

* The DAC's cascode works in triode, so only its unit source is read.
let dac_source_sat_mv = 1000*(@m.xdac.xunit0.xmu.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit0.xmu.msky130_fd_pr__nfet_01v8[vdsat])
echo "dac_source_sat_mv = $&dac_source_sat_mv"

foreach device xtail
  let margin_mv = 1000*(abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "sat_vtoi_{$device}_mv = $&margin_mv"
  let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
end
foreach device xma xmb
  let margin_mv = 1000*(abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "sat_vtoi_{$device}_mv = $&margin_mv"
  let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
end

let ptail_v  = v(ptail)
let itail_ua = 1e6*abs(@m.xvtoi.xtail.msky130_fd_pr__pfet_01v8[id])
let ncas_v   = v(ncas)
print ptail_v itail_ua ncas_v
print ota_min_sat_mv bias_min_sat_mv vtoi_min_sat_mv
.endc
.end
