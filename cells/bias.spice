* ------------------------------------------------------------------------------
* bias.spice        Constant V/R bias generator with start-up
* ------------------------------------------------------------------------------
.subckt bias vdd vss vref nbias ncas pbias vocm ready vr vfb

* ---------------------------------------------------------------- reference resistor
* Rref = 3.2 Rin, sixteen units of the input resistor's 1.6 kohm so the ratio holds over process.
* The units are 4 um wide for matching, and l = 18.47 keeps 1.6 kohm with the
* smaller end resistance of the wider strip.
XRref1   vr     rr1    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref2   rr1    rr2    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref3   rr2    rr3    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref4   rr3    rr4    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref5   rr4    rr5    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref6   rr5    rr6    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref7   rr6    rr7    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref8   rr7    rr8    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref9   rr8    rr9    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref10  rr9    rr10   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref11  rr10   rr11   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref12  rr11   rr12   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref13  rr12   rr13   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref14  rr13   rr14   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref15  rr14   rr15   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRref16  rr15   vss    vss sky130_fd_pr__res_high_po w=4 l=18.47

* ---------------------------------------------------------------- V/R loop
* vr and vfb are joined by the level above. The stability bench opens the
* loop there.
XMP0   vr     pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ pass, low VSG keeps pg inside the OTA's output range, 64 um2 to match XM7
XM1    pg     vref   cs     cs    sky130_fd_pr__pfet_01v8_lvt    W=40     L=4     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ input, lvt so the pair fits 1.7 V at -40 C, 160 um2 for the V/R offset
XM2    d2     vfb    cs     cs    sky130_fd_pr__pfet_01v8_lvt    W=40     L=4     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ input, matched to XM1
XM3    d2     d2     vss    vss   sky130_fd_pr__nfet_01v8_lvt    W=8      L=8     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ load diode, 64 um2
XM4    pg     d2     vss    vss   sky130_fd_pr__nfet_01v8_lvt    W=8      L=8     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ load mirror
XM5    cs     pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=8      L=4     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ tail, Iu/2 copied from the pass device
XM6    cs     vss    vdd    vdd   sky130_fd_pr__pfet_01v8        W=0.5    L=15    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ start-up trickle, keeps the OTA alive with no Iu
XCc    pg     cz     sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ Miller, splits the pg and vr poles
XRz    cz     vr     vss sky130_fd_pr__res_high_po w=1 l=30 $ moves the Miller zero into the left half plane, sized with the larger pass device

* ---------------------------------------------------------------- unit outputs
XM7    nbias  pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ Iu copy into the DAC reference, 64 um2 like XMP0 for the gain spread
XM8    nd8    nbias  vss    vss   sky130_fd_pr__nfet_01v8        W=10.8   L=10.8  nf=1 ad=3.132  as=3.132  pd=22.18  ps=22.18  $ nbias unit, same size as the DAC source, its VDS held near the source's
XM8k   nbias  nbias  nd8    vss   sky130_fd_pr__nfet_01v8_lvt    W=200    L=0.5   nf=1 ad=58     as=58     pd=400.58 ps=400.58 $ wide lvt diode on top holds XM8's drain near the DAC source's VDS
XM9    ncas   pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ Iu copy
XM10   ncas   ncas   vss    vss   sky130_fd_pr__nfet_01v8        W=0.85   L=2     nf=1 ad=0.2465 as=0.2465 pd=2.28   ps=2.28   $ ncas diode, low enough that XM9 stays saturated at ss_hot
XM11   nsk    pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ Iu copy
XM12   nsk    nsk    vss    vss   sky130_fd_pr__nfet_01v8        W=32     L=1     nf=1 ad=9.28   as=9.28   pd=64.58  ps=64.58  $ low-VOV sink reference, wide for headroom at ss_cold
XM13   pbias  nsk    vss    vss   sky130_fd_pr__nfet_01v8        W=32     L=1     nf=1 ad=9.28   as=9.28   pd=64.58  ps=64.58  $ sink, stays saturated with pbias near 0.25 V
XM14   pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8        W=4      L=2     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ pbias unit diode

* ---------------------------------------------------------------- output common mode
* vocm = Iu Rocm = 1.1 vref, a resistor ratio like the gain.
XM15   vocm   pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ Iu copy
XRocm1   vocm   ro1    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm2   ro1    ro2    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm3   ro2    ro3    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm4   ro3    ro4    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm5   ro4    ro5    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm6   ro5    ro6    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm7   ro6    ro7    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm8   ro7    ro8    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm9   ro8    ro9    vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm10  ro9    ro10   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm11  ro10   ro11   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm12  ro11   ro12   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm13  ro12   ro13   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm14  ro13   ro14   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm15  ro14   ro15   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm16  ro15   ro16   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm17  ro16   ro17   vss sky130_fd_pr__res_high_po w=4 l=18.47
XRocm18  ro17   vss    vss sky130_fd_pr__res_high_po w=2 l=5.43 $ trims the string to 1.1 Rref

* ---------------------------------------------------------------- ready
XM16   rd     pg     vdd    vdd   sky130_fd_pr__pfet_01v8        W=16     L=4     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ Iu copy, beats the pull-down once the loop runs
XM17   rd     vdd    vss    vss   sky130_fd_pr__nfet_01v8        W=0.5    L=15    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ weak pull-down, 2.5 to 7.5 uA; W=0.42 L=20 misbehaves at ss, 125 C
Xrdinv rd     vss vss vdd vdd rdb   sky130_fd_sc_hd__inv_1
Xrdbuf rdb    vss vss vdd vdd ready sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wiring
Cwpg   pg     vss    20f   $ wire estimate
Cwnb   nbias  vss    60f   $ wire estimate, bus to the DAC and span_ref
Cwnc   ncas   vss    60f   $ wire estimate
Cwpb   pbias  vss    60f   $ wire estimate, bus to the OTA
Cwcm   vocm   vss    30f   $ wire estimate
.ends bias
