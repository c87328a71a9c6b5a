Loop gain of the integrator loops
* ------------------------------------------------------------------------------
* stability.sp        Loop-gain probes of the integrator loops
* ------------------------------------------------------------------------------

.include ../cells/integrator.spice
.include ../cells/bias.spice
.include ../cells/span_ref.spice
.include ../cells/vtoi.spice

* ---------------------------------------------------------------- supplies and bias stand-in
VDD      vdd      0      {vdd}
IREF     pbias    0      19.53u
XMREF    pbias    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VOCM     vocm     0      0.55
VOCMAC   vocm_ac  0      0.55  ac 0

* ---------------------------------------------------------------- input source
VINP     source_p 0      0.9
VINN     source_n 0      0.9
RSP      source_p vinp   100
RSN      source_n vinn   100

* ---------------------------------------------------------------- integrator in its loads
* The cell's feedback plates (fbp, fbn) are the load side of the
* differential probe and its amplifier outputs the drive side, so the loop
* is opened inside the real integrator.
XDUT     vdd 0 vinp vinn drive_p drive_n vgp vgn vocm_ac pbias load_p load_n integrator
IDACP    vgp      0      39.06u
IDACN    vgn      0      39.06u
CDACP    vgp      0      100f
CDACN    vgn      0      100f
CLOADP   drive_p  0      80f
CLOADN   drive_n  0      80f

* Tian's probe, differential: series voltage injection from drive to load side,
* and current injection into the drive side, each run on its own.
VPROBEP  load_p   drive_p  dc 0 ac 1
VPROBEN  load_n   drive_n  dc 0 ac 1 180
IPROBEP  0        drive_p  dc 0 ac 0
IPROBEN  drive_n  0        dc 0 ac 0

* ---------------------------------------------------------------- common-mode loop
* The AC source on vocm enters the loop at the common-mode pair, opposite the
* sense node, so with G = vsense/vocm the loop gain is G / (1 - G). This holds
* near crossover; at low frequency the pair's tail admittance caps the reading
* near 40 dB. The differential probe sources are zero in this run.

.control
set num_threads=1
op

* ---------------------------------------------------------------- differential loop
* Tv = -v(drive)/v(load) with voltage injection; Ti = -i(from drive)/i(to load)
* with current injection; T = (Tv Ti - 1) / (Tv + Ti + 2).
ac dec 40 10 10g
let tv = -(v(drive_p) - v(drive_n)) / (v(load_p) - v(load_n))

alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 40 10 10g
let to_load   = i(vproben) - i(vprobep)
let from_drive = to_load - 2
let ti = -from_drive / to_load
let tdiff = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdiff_db    = db(tdiff)
let tdiff_phase = 180 / pi * cph(tdiff)
meas ac ugf_diff when tdiff_db=0 fall=1
meas ac phase_diff find tdiff_phase at=ugf_diff
let pm_diff_deg  = 180 + phase_diff
let ugf_diff_mhz = ugf_diff / 1e6
echo "pm_diff_deg = $&pm_diff_deg"
echo "ugf_diff_mhz = $&ugf_diff_mhz"

* ---------------------------------------------------------------- common-mode loop
alter iprobep acmag=0
alter iproben acmag=0
alter vocmac acmag=1
ac dec 40 10 10g
let gcm = v(xdut.xota.vsense) / v(vocm_ac)
let tcm = gcm / (1 - gcm)
let tcm_db    = db(tcm)
let tcm_phase = 180 / pi * cph(tcm)
meas ac ugf_cm when tcm_db=0 fall=1
meas ac phase_cm find tcm_phase at=ugf_cm
let pm_cm_deg  = 180 + phase_cm
let ugf_cm_mhz = ugf_cm / 1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc

* ---------------------------------------------------------------- bias loops
* The V/R loop of the bias block and the span servo are opened at their sense
* inputs with the same probe, one loop at a time.
VREFB    vrefs_b  0      0.5
RREFB    vrefs_b  vref_b 1k
XBIAS    vdd 0 vref_b nbias_b ncas_b pbias_b vocm_b ready_b vr_b vfb_b bias
VBPROBE  vr_b     vfb_b  dc 0 ac 0
IBPROBE  0        vfb_b  dc 0 ac 0

* The span servo's switched capacitor is replaced in the small-signal run by
* its mean resistance T/Csc (20.5 kohm); the clock is parked low, so Csc
* itself is disconnected.
VCLKS    clk_s    0      0
XSPAN    vdd 0 clk_s pbias ptail_s rtop_s rsense_s span_ref
RSC      xspan.vx 0      20.5k
VSPROBE  rtop_s   rsense_s dc 0 ac 0
ISPROBE  0        rsense_s dc 0 ac 0

* ptail loads the main and replica V-to-I cells, as in vco_core.
VMIDS    mid_s    0      0.55
XVMS     vdd 0 mid_s mid_s mid_s mid_s 0 ptail_s imain_s vtoi
XVRS     vdd 0 vdd 0 vdd 0 0 ptail_s irep_s vtoi
VOMS     imain_s  0      0.9
VORS     irep_s   0      0.9

.nodeset v(xbias.pg)=0.40 v(vr_b)=0.5 v(xbias.cs)=1.1 v(nbias_b)=0.98 v(pbias_b)=0.27

.control
set num_threads=1
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0
alter iproben acmag=0
alter vocmac acmag=0

* ---------------------------------------------------------------- bias V/R loop
alter vbprobe acmag=1
ac dec 40 10 10g
let tvb = -v(vr_b)/v(vfb_b)
set plot_vb = $curplot
alter vbprobe acmag=0
alter ibprobe acmag=1
ac dec 40 10 10g
let tib = -i(vbprobe)/(1 + i(vbprobe))
let tbias = ({$plot_vb}.tvb * tib - 1)/({$plot_vb}.tvb + tib + 2)
let tbias_db    = db(tbias)
let tbias_phase = 180/pi*cph(tbias)
meas ac ugf_bias when tbias_db=0 fall=1
meas ac phase_bias find tbias_phase at=ugf_bias
let pm_vr_deg = 180 + phase_bias
let ugf_vr_mhz = ugf_bias/1e6
set plot_b2 = $curplot
alter ibprobe acmag=0

* ---------------------------------------------------------------- span servo loop
alter vsprobe acmag=1
ac dec 40 10 10g
let tvs = -v(rtop_s)/v(rsense_s)
set plot_vs = $curplot
alter vsprobe acmag=0
alter isprobe acmag=1
ac dec 40 10 10g
let tis = -i(vsprobe)/(1 + i(vsprobe))
let tspan = ({$plot_vs}.tvs * tis - 1)/({$plot_vs}.tvs + tis + 2)
let tspan_db    = db(tspan)
let tspan_phase = 180/pi*cph(tspan)
meas ac ugf_span when tspan_db=0 fall=1
meas ac phase_span find tspan_phase at=ugf_span
let pm_span_deg = 180 + phase_span
let pm_vr_deg = {$plot_b2}.pm_vr_deg
let ugf_vr_mhz = {$plot_b2}.ugf_vr_mhz
let pm_bias_deg = 0.5*(pm_vr_deg + pm_span_deg - abs(pm_vr_deg - pm_span_deg))
let ugf_span_mhz = ugf_span/1e6
print pm_vr_deg ugf_vr_mhz pm_span_deg ugf_span_mhz pm_bias_deg

* CPU time of this ngspice process, which rusage does not give in this build
let cpu_seconds = `ps --no-headers -o times -p $$`
print cpu_seconds
.endc

.end
