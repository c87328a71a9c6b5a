Saturation margins of ota, bias, vtoi, divider and the DAC source
* ------------------------------------------------------------------------------
* headroom.sp        Saturation margins of ota, bias, vtoi, divider, DAC
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dac.spice
.include ../cells/vtoi.spice
.include ../cells/divider.spice
.include ../cells/ring.spice
.include ../cells/span_ref.spice

* ---------------------------------------------------------------- conditions
.param vcm    = 0.9
.param vrefv  = 0.5
.csparam vdd_cs = {vdd}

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

* ---------------------------------------------------------------- tail bias
* span_ref sets the tail. Its switched capacitor is replaced by the mean
* resistance T/Csc (20.5 kohm at nominal Csc) with the clock parked low, as
* in the stability bench. At the high-cap corners this overstates the tail
* current by the cap spread, which only lowers the margins read here.
vclk   clk    0      0
xspan  vdd 0 clk pbias ptail rtop rtop span_ref
rsc    xspan.vx 0    20.5k

* ---------------------------------------------------------------- V-to-I, divider and rings
* The main V-to-I hangs on the integrator's outputs, or on its tester gates
* at code 3.5 (0.39 V and 0.71 V) once tm_sel is raised. The replica takes
* the whole tail, as in vco_core. vlock is set in the deck so that both
* divider gates sit at the same level, half of each input into its ring.
vtm    tm_sel 0      0
vta    tas    0      0.71
rta    tas    ta     100
vtb    tbs    0      0.39
rtb    tbs    tb     100
vlk    vlock  0      0.9
xvtoi  vdd 0 outp outn ta tb tm_sel ptail imain vtoi
xvrep  vdd 0 vdd 0 vdd 0 0 ptail irep vtoi
xdiv   imain irep vmain vrep 0 vlock vdd 0 divider
xrm    vmain 0 mp0 mp1 mp2 mp3 mn0 mn1 mn2 mn3 ring
xrr    vrep  0 rp0 rp1 rp2 rp3 rn0 rn1 rn2 rn3 ring

.nodeset v(xbias.pg)=0.40 v(vr)=0.5 v(xbias.cs)=1.1 v(nbias)=0.98 v(pbias)=0.27

.control
set num_threads=1

* made before the first analysis, so that every reading's plot sees them
let vtoi_min_sat_mv    = 1e6
let divider_min_sat_mv = 1e6
let pass               = 0
op

* ---------------------------------------------------------------- margins
* VDS - VDSAT of each device in saturation, both read as magnitudes and
* grouped by model. Diodes, the start-up trickle and the ready detector are
* left out.
let ota_min_sat_mv  = 1e6
let bias_min_sat_mv = 1e6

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

* ---------------------------------------------------------------- V-to-I and divider
* Two readings, mid-code and code 3.5, each with the dump-side gate moved
* onto the ring-side gate by three steps on the follower's own drop. The
* replica's follower loop runs open by design with its gate at vss, so
* only its tail is read.
print ota_min_sat_mv bias_min_sat_mv
foreach reading mid top
  if pass eq 1
    alter vtm = $&vdd_cs
  end
  foreach step 1 2 3
    if (pass gt 0) or ($step gt 1)
      op
    end
    let vlock_v = v(vlock) - v(xdiv.vd) + v(xdiv.vc)
    alter vlk = $&vlock_v
  end
  op
  let gate_step_mv = 1000*(v(xdiv.vd) - v(xdiv.vc))
  echo "{$reading}_vlock_v = $&v(vlock)"
  echo "{$reading}_gate_step_mv = $&gate_step_mv"

  foreach device xt1 xt2 xt3 xt4 xla xlb
    let margin_mv = 1000*(abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "sat_vtoi_{$reading}_{$device}_mv = $&margin_mv"
    let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
  end
  foreach device xt1 xt2 xt3 xt4
    let margin_mv = 1000*(abs(@m.xvrep.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvrep.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "sat_vrep_{$reading}_{$device}_mv = $&margin_mv"
    let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
  end
  foreach device xsa xsb xpa xpb
    let margin_mv = 1000*(abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "sat_vtoi_{$reading}_{$device}_mv = $&margin_mv"
    let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
  end
  foreach device xna xnb
    let margin_mv = 1000*(@m.xvtoi.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "sat_vtoi_{$reading}_{$device}_mv = $&margin_mv"
    let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
  end
  foreach device xba xbb
    let margin_mv = 1000*(@m.xvtoi.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xvtoi.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "sat_vtoi_{$reading}_{$device}_mv = $&margin_mv"
    let vtoi_min_sat_mv = min(vtoi_min_sat_mv, margin_mv)
  end

  foreach device xmrm xmrr xmdm xmdr xpom xpor
    let margin_mv = 1000*(abs(@m.xdiv.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdiv.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "sat_divider_{$reading}_{$device}_mv = $&margin_mv"
    let divider_min_sat_mv = min(divider_min_sat_mv, margin_mv)
  end
  foreach device xnmm xnmr
    let margin_mv = 1000*(@m.xdiv.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdiv.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "sat_divider_{$reading}_{$device}_mv = $&margin_mv"
    let divider_min_sat_mv = min(divider_min_sat_mv, margin_mv)
  end
  let follower_sat_mv = 1000*(@m.xdiv.xfol.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdiv.xfol.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "sat_divider_{$reading}_xfol_mv = $&follower_sat_mv"

  let itail_ua = 1e6*abs(@m.xvtoi.xt1.msky130_fd_pr__pfet_01v8[id] + @m.xvtoi.xt2.msky130_fd_pr__pfet_01v8[id] + @m.xvtoi.xt3.msky130_fd_pr__pfet_01v8[id] + @m.xvtoi.xt4.msky130_fd_pr__pfet_01v8[id])
  let iout_ua  = 1e6*abs(@m.xvtoi.xpb.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "{$reading}_itail_ua = $&itail_ua"
  echo "{$reading}_iout_ua = $&iout_ua"
  echo "{$reading}_tail_v = $&v(xvtoi.tail)"
  echo "{$reading}_source_v = $&v(xvtoi.sb)"
  echo "{$reading}_imain_v = $&v(imain)"
  echo "{$reading}_vmain_v = $&v(vmain)"
  echo "{$reading}_irep_v = $&v(irep)"
  echo "{$reading}_vrep_v = $&v(vrep)"
  let pass = pass + 1
end

let ptail_v = v(ptail)
let ncas_v  = v(ncas)
print ptail_v ncas_v
print vtoi_min_sat_mv divider_min_sat_mv

* ---------------------------------------------------------------- ring current range
* The replica path over vlock from vss to vdd: the whole tail and the share
* of it that the divider can put into the ring, its 5/4 fold included.
alter vtm = 0
save all @m.xdiv.xpor.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvrep.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
dc vlk 0 $&vdd_cs 0.02
let iring_ua  = 1e6*abs(@m.xdiv.xpor.msky130_fd_pr__pfet_01v8_lvt[id])
let irep_ua   = 1e6*abs(@m.xvrep.xpb.msky130_fd_pr__pfet_01v8_lvt[id])
let beta      = iring_ua/irep_ua
let beta_min  = vecmin(beta)
let beta_max  = vecmax(beta)
let iring_min_ua = vecmin(iring_ua)
let iring_max_ua = vecmax(iring_ua)
let irep_ua_mean = mean(irep_ua)
print beta_min beta_max iring_min_ua iring_max_ua irep_ua_mean

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc
.end
