Loop gain of the integrator loops
* ------------------------------------------------------------------------------
* stability.sp        Loop-gain probes of the integrator loops
* ------------------------------------------------------------------------------

.include ../cells/integrator.spice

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

* ---------------------------------------------------------------- common-mode loop
* The real integrator in its loads. The AC source on vocm enters the loop at the
* common-mode pair, opposite the sense node, so with G = vsense/vocm the loop
* gain is G / (1 - G). This holds near crossover; at low frequency the pair's
* tail admittance caps the reading near 40 dB.
XDUT     vdd 0 vinp vinn outp outn vgp vgn vocm_ac pbias integrator
IDACP    vgp      0      39.06u
IDACN    vgn      0      39.06u
CDACP    vgp      0      100f
CDACN    vgn      0      100f
CLOADP   outp     0      80f
CLOADN   outn     0      80f

* ---------------------------------------------------------------- differential loop
* The integrator has no branch between its amplifier and Cfb, so the loop is
* rebuilt here from the same devices as cells/integrator.spice, and broken at
* the amplifier outputs. Keep the two in step.
RLSP     source_p rinp   100
RLSN     source_n rinn   100
XRLP1    rinp     rlp1   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLP2    rlp1     rlp2   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLP3    rlp2     rlp3   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLP4    rlp3     rlp4   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLP5    rlp4     lvgp   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLN1    rinn     rln1   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLN2    rln1     rln2   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLN3    rln2     rln3   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLN4    rln3     rln4   0  sky130_fd_pr__res_high_po w=2 l=8.62
XRLN5    rln4     lvgn   0  sky130_fd_pr__res_high_po w=2 l=8.62
XCLFP    lvgp     load_n    sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XCLFN    lvgn     load_p    sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XLOTA    vdd 0 lvgp lvgn drive_p drive_n vocm pbias ota
CWLGP    lvgp     0      20f
CWLGN    lvgn     0      20f
CWLOP    load_p   0      20f
CWLON    load_n   0      20f
ILDACP   lvgp     0      39.06u
ILDACN   lvgn     0      39.06u
CLDACP   lvgp     0      100f
CLDACN   lvgn     0      100f
CLLOADP  load_p   0      80f
CLLOADN  load_n   0      80f

* Tian's probe, differential: series voltage injection from drive to load side,
* and current injection into the drive side, each run on its own.
VPROBEP  load_p   drive_p  dc 0 ac 1
VPROBEN  load_n   drive_n  dc 0 ac 1 180
IPROBEP  0        drive_p  dc 0 ac 0
IPROBEN  drive_n  0        dc 0 ac 0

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

.end
