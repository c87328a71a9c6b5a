Integrator amplifier in its loads
* ------------------------------------------------------------------------------
* ota_loop.sp        Amplifier gain, bandwidth, pole, headroom and power
* ------------------------------------------------------------------------------

.include ../cells/integrator.spice

* ---------------------------------------------------------------- supplies and bias stand-in
* The integrator has a supply of its own so that its current alone is read.
VDD      vdd      0      {vdd}
VDDAUX   vdd_aux  0      {vdd}
IREF     pbias    0      19.53u
XMREF    pbias    pbias  vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VOCM     vocm     0      0.55

* ---------------------------------------------------------------- integrator in its loads
* At 2 ns one DAC unit moves from the vgp side to the vgn side.
VINP     source_p 0      0.9
VINN     source_n 0      0.9
RSP      source_p vinp   100
RSN      source_n vinn   100
XDUT     vdd 0 vinp vinn outp outn vgp vgn vocm pbias outp outn integrator
IDACP    vgp      0      pwl(0 39.06u 2n 39.06u 2.1n 19.53u)
IDACN    vgn      0      pwl(0 39.06u 2n 39.06u 2.1n 58.59u)
CDACP    vgp      0      100f
CDACN    vgn      0      100f
CLOADP   outp     0      80f
CLOADN   outn     0      80f

* ---------------------------------------------------------------- amplifier, open loop
* Inputs held at the integrator's virtual-ground level. Each output carries the
* load, Cfb and a virtual-ground copy (Rin, DAC, wire and the input gates of a
* second amplifier), as in the closed integrator.
BINCM    in_cm    0      v = (v(vgp) + v(vgn)) / 2
VOLP     ol_inp   in_cm  dc 0 ac 1
VOLN     ol_inn   in_cm  dc 0
XOL      vdd_aux 0 ol_inp ol_inn ol_outp ol_outn vocm pbias ota
COLLP    ol_outp  0      100f
COLLN    ol_outn  0      100f
XOLFP    copy_gp  ol_outn   sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XOLFN    copy_gn  ol_outp   sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
RCSP     source_p copy_rp   100
RCSN     source_n copy_rn   100
XRCP1    copy_rp  copy_p1   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCP2    copy_p1  copy_p2   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCP3    copy_p2  copy_p3   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCP4    copy_p3  copy_p4   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCP5    copy_p4  copy_gp   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCN1    copy_rn  copy_n1   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCN2    copy_n1  copy_n2   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCN3    copy_n2  copy_n3   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCN4    copy_n3  copy_n4   0  sky130_fd_pr__res_high_po w=4 l=18.47
XRCN5    copy_n4  copy_gn   0  sky130_fd_pr__res_high_po w=4 l=18.47
ICDACP   copy_gp  0      39.06u
ICDACN   copy_gn  0      39.06u
CCDACP   copy_gp  0      120f
CCDACN   copy_gn  0      120f
XGATES   vdd_aux 0 copy_gp copy_gn gates_outp gates_outn vocm pbias ota
CGATESP  gates_outp 0    100f
CGATESN  gates_outn 0    100f

.control
set num_threads=1
op

* ---------------------------------------------------------------- operating point
let vg_cm       = (v(vgp) + v(vgn)) / 2
let out_cm      = (v(outp) + v(outn)) / 2
let ota_power_mw = -i(vdd) * v(vdd) * 1000
echo "vg_cm = $&vg_cm"
echo "out_cm = $&out_cm"
echo "ota_power_mw = $&ota_power_mw"

* ---------------------------------------------------------------- headroom
* vds and vdsat of each device, both read as magnitudes.
let sat_xmpc = abs(@m.xdut.xota.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmnr = abs(@m.xdut.xota.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmnr.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xmns = abs(@m.xdut.xota.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xmpt = abs(@m.xdut.xota.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmt  = abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xm1  = abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xm2  = abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xm3  = abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm4  = abs(@m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm5  = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm6  = abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm7  = abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xm8  = abs(@m.xdut.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmct = abs(@m.xdut.xota.xmct.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmct.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmc1 = abs(@m.xdut.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xmc2 = abs(@m.xdut.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xmc3 = abs(@m.xdut.xota.xmc3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xmc4 = abs(@m.xdut.xota.xmc4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmc4.msky130_fd_pr__nfet_01v8_lvt[vdsat])

let ota_min_sat_mv = 1e6
foreach device xmpc xmnr xmns xmpt xmt xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xmct xmc1 xmc2 xmc3 xmc4
  let margin_mv = sat_{$device} * 1000
  echo "sat_{$device}_mv = $&margin_mv"
  if margin_mv < ota_min_sat_mv
    let ota_min_sat_mv = margin_mv
  end
end
echo "ota_min_sat_mv = $&ota_min_sat_mv"

* ---------------------------------------------------------------- gain and bandwidth
ac dec 40 10 10g
let gain    = v(ol_outp, ol_outn) / (v(ol_inp) - v(ol_inn))
let gain_db = db(gain)
meas ac ota_dc_gain_db find gain_db at=10
meas ac ota_ugbw when gain_db=0 fall=1
let ota_ugbw_mhz = ota_ugbw / 1e6
echo "ota_ugbw_mhz = $&ota_ugbw_mhz"

* ---------------------------------------------------------------- noise
* Referred to the amplifier's input; 1 kHz to 1 MHz holds flicker and thermal.
noise v(ol_outp, ol_outn) volp dec 20 1k 1meg
setplot noise1
let ota_noise_nv = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
echo "ota_noise_nv = $&ota_noise_nv"
setplot noise2
let ota_noise_uvrms = inoise_total * 1e6
echo "ota_noise_uvrms = $&ota_noise_uvrms"

* ---------------------------------------------------------------- integrator pole
* The differential output ramps from the unit step, after a dip of current fed
* through Cfb. The ramp's asymptote meets the pre-step level one integrator pole
* after the middle of the edge.
tran 5p 12n 0 5p
let out_diff = v(outp) - v(outn)
meas tran level_before find out_diff at=1.9n
meas tran level_early  find out_diff at=8n
meas tran level_late   find out_diff at=12n
let ramp_slope = (level_late - level_early) / 4n
let ramp_start = 8n - (level_early - level_before) / ramp_slope
let integrator_pole_ns = (ramp_start - 2.05n) * 1e9
echo "integrator_pole_ns = $&integrator_pole_ns"
.endc

.end
