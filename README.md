# Current-telemetry ADC

This IP digitises the current-sense amplifier's output of a multiphase buck
PMIC on SKY130 (sky130A). It is a second-order continuous-time delta-sigma
modulator: an active-RC integrator followed by a ring-oscillator VCO whose
sampled phase is the second integrator and the quantizer. The clock is
64 MHz, the band 1 MHz and the target 66 dB SNDR. Full scale is +-0.5 V
differential about 0.9 V.

The design rests on residue suppression. The VCO's tuning-curve
nonlinearity reaches the output divided by the first integrator's gain at
the signal frequency, a/(2 pi f T), which is 39 dB at 101 kHz and 30 dB at
303 kHz for a = 0.9. The tuning curve measured on the schematic (bench
vco_curve, tt) bends by 0.70 % of span over codes 0.9 to 3.1, and the
integrator is what keeps that bend out of the codes.

Only `signoff`'s verdict signs the design off: the last line of
`signoff run` must read SIGNOFF PASS. The design ends with SIGNOFF OPEN
today, with every unmet row and every part not built yet in
signoff/pending.

## 1. Design

The modulator converts by current balance at the integrator's virtual
grounds. Each XOR of a new ring sample with the previous one drives one
unit of the feedback DAC, which sinks Iu from vgp when its bit is high and
from vgn when it is low, so the code k (0 to 4) obeys

    k = 2 + Vd / (2 Iu (Rin + Rs)),   Iu = Vref / Rref,   Rref = 3.2 Rin

and the gain is a resistor ratio. The block diagram follows.

```
          100R   Rin (8k)                Cfb (3 pF)
  vinp ---/\/\---/\/\---+ vgp    +--------||--------+
  vinn ---/\/\---/\/\---+ vgn    |                  |
                        +------ ota ----------------+--> vtoi --> divider --> ring --> 4 saff --> s[3:0]
                        |                              ^ ptail     ^ vlock               |
                        |                           span_ref    range_lock <-- r[3:0] <-- replica path
                        |                                                                v
                        +<==== dac: 4 dac_unit, driver latch on clk_d <==== code[3:0] == phase_decode
      vref --> bias (Rref = 3.2 Rin) --> nbias ncas pbias vocm ready       clk --> clock_delay --> clk_buf, clk_d
```

The blocks are one subcircuit a file in cells/. The leaves are listed in
signoff/adc.toml, and the levels above them (integrator, dac, vco_core,
phase_decode, clock_delay, adc) are included by the benches.

The table below lists the blocks and their ports.

| Block | Contents | Ports |
|---|---|---|
| bias | V/R loop (lvt OTA, pass device, Rref of 16 units), unit outputs, start-up trickle, ready detector | vdd vss vref nbias ncas pbias vocm ready vr vfb |
| ota | Two-stage Miller OTA, lvt input pair of 150 um2 a device, resistive common-mode sensing | vdd vss inp inn outp outn vocm pbias |
| integrator | ota, Rin of 5 units a side, Cfb 3.0 pF a side, Cfb plates brought out | vdd vss vinp vinn outp outn vgp vgn vocm pbias fbp fbn |
| dac_unit | Clocked driver latch, matched switch drivers, switch pair, lvt cascode, unit source of 117 um2 | vdd vss clk_d sel ioutp ioutn nbias ncas |
| dac | Four separate dac_unit | vdd vss clk_d sel0..sel3 ioutp ioutn nbias ncas |
| span_ref | Switched-capacitor resistor carrying Iu, servo onto a replica tail and Rdeg | vdd vss clk pbias ptail rtop rsense |
| vtoi | Degenerated lvt pair, Rdeg in res_high_po, test gates under tm_sel | vdd vss inp inn ta tb tm_sel ptail iout |
| divider | lvt steering pair, ratio beta set by vlock | iin iring idump vlock vdd vss |
| ring | Four pseudo-differential lvt stages, cross-coupled halves | vring vss p0..p3 n0..n3 |
| saff | PMOS StrongARM with a NOR SR latch | vdd vss clk inp inn q qb |
| vco_core | Main and replica paths (vtoi, divider, ring, four saff each) | vdd vss clk inp inn ta tb tm_sel ptail vlock s0..s3 r0..r3 |
| range_lock | Replica code decode, pulse-gated pump, 4 pF loop capacitor, start hold, alias detector | vdd vss clk ready nbias r0..r3 vlock |
| phase_decode | Four dfxtp_1 holding the previous sample, four xor2_1 | vdd vss clk s0..s3 code0..code3 |
| clock_delay | Kit clock buffer and the clk_d delay line | vdd vss clk clk_buf clk_d |
| adc | Top level | vdd vss vinp vinn vref clk tm_sel ta tb code0..code3 |
| tm_ctrl | Test-mode controller, SystemVerilog (rtl/tm_ctrl.sv) | clk rst_n test_en tester_ready code[3:0] tm_sel level sdo done |

Some ports differ from the plan. bias brings out vr and vfb, span_ref
brings out rtop and rsense, and the integrator brings out its Cfb plates
fbp and fbn, which the top level joins, so that the stability bench can
open those loops on the cells themselves. span_ref takes pbias, because its
switched-capacitor node is fed from a PMOS source. range_lock takes nbias
and the replica samples r[3:0] from vco_core, which holds the only replica
path (case R4 of the design review). divider adds vdd and vss. tm_ctrl adds
tester_ready, which the tester raises once its source has settled at each
level (case R1).

## 2. Results

Each figure below names the run that made it; `signoff sim signoff/adc.toml
BENCH --corner C` repeats it. Every figure comes from the schematic with
estimated wire loads; no block is drawn or extracted yet, and the model does
not exist yet. The table gives the rows of the specification.

The dc, offset, noise, stability and ring (tt, ss_cold, ss_hot) figures
come from a `make test` run on a clean clone of these cells and decks, and
the startup, testmode and ring (ff_cold, ff_hot) figures from
`signoff sim signoff/adc.toml BENCH` runs of the same files. Each is from
the schematic.

| Row | Limit | Result | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| function_tt | at most 10 mV | 1.89 mV at -0.25 V, 1.76 mV at +0.25 V | tt | dc | met |
| dc_transfer | at most 10 mV, every corner, core extracted | 1.89 (tt), 4.87 (ss_hot), 1.68 (ff_cold) mV; 180 mV at ss_cold, -0.25 V; 358 mV at ff_hot, +0.25 V | ff_hot | dc | missed at ss_cold and ff_hot; schematic only |
| dc_mismatch | at most 10 mV, 30 samples | 9.91 mV (sample 15); offset sigma 2.6 mV, gain error sigma 1.25 % | tt | offset | met |
| noise | at most 50 uVrms, 1 kHz to 1 MHz | 76.5 (ff_hot) to 109.0 (ss_cold) uVrms, 94.9 at tt (.noise estimate at the operating point) | ss_cold | noise | missed |
| power | at most 2.8 mW at tt | 1.47 mW | tt, +0.25 V | dc | met |
| pm_integrator | at least 55 deg | 59.6 to 70.8 deg | ss_cold | stability | met |
| pm_common_mode | at least 45 deg | 68.4 to 79.4 deg | ff_hot | stability | met |
| pm_bias | at least 45 deg | 48.7 to 63.6 deg (bias V/R loop and span servo) | ss_cold | stability | met |
| startup | at most 2 us | not measured: the settle measure reads ripple as unsettled; read from the record, vlock enters 1 % of its final value 3.1 us after the supply reaches 1.7 V at tt, and does not settle by the end at ss_cold, ss_hot and ff_hot | | startup | missed |
| ring_ceiling | at most 32 MHz | 26.9 (tt), 24.3 (ss_cold), 26.4 (ss_hot), 24.7 (ff_cold) MHz; 64 MHz at ff_hot, where the lock runs away from the bench's start | ff_hot | ring | missed at ff_hot |
| testmode_kvco | at most 3 % | 0.02 % (tt, counts 330 and 598, Kv 27.9 MHz/V), 1.06 % (ss_cold), 0.54 % (ss_hot), 0.24 % (ff_cold); 109 % at ff_hot, where the lock runs away from the bench's start | ff_hot | testmode | missed at ff_hot; schematic only |
| sndr, sndr_stretch, agreement | model rows | not built (stage 3) | | model | open |
| logic and flow rows | controller rows | not built (stage 3) | | | open |

Block figures from the review runs (Design review, section 3) are given in
the next table.

| Figure | Value | Run |
|---|---|---|
| Tuning-curve INL, codes 0.9 to 3.1 | 0.70 % of span (budget 0.5 %) | vco_curve, tt |
| Kv and loop coefficient a | 26.2 MHz/V, a = 0.67 with Cfb = 3.0 pF (budget 0.8 to 1.05) | vco_curve, tt |
| Residue suppression at 101 kHz | a/(2 pi f T) = 0.67/0.0099 = 67, 36.6 dB | from the two figures above |
| Replica rate | 30.4 MHz (tt), 24.9 (ss_cold), 28.6 (ss_hot), 30.2 (ff_cold), 74.7 (ff_hot, lock run away) against 31.0 | ring |
| OTA DC gain, loaded bandwidth | 65.7 dB, 347 MHz | ota_loop, tt |
| Integrator pole from a DAC step | 0.79 ns | ota_loop, tt |
| Code-dependent DAC charge | 0.0085 fC a run (0.077 at ss_cold) | dac_charge |
| DAC off-side leakage | 2.4e-4 % at ss_hot | dac_unit |
| clk to DAC current | 1.35 ns (1.58 at ss_cold) | dac_charge |
| saff clock-to-q | 633 ps rise, 526 ps fall (1024 and 873 at ss_cold) | saff |

## 3. Using the project

Two commands set everything up on a fresh machine that has the kit under
PDK_ROOT and the tools of this machine kind:

| Command | What it does |
|---|---|
| `make typical` | The whole circuit at tt, printing the mean codes at +-0.25 V and their error against the resistor-ratio ideal |
| `make test` | What CI runs: the measurement tests, then `signoff run` on each configuration in signoff/ |
| `make corners` | The dc, stability, noise and startup benches at every corner |
| `make testmode` | The test-mode bench at tt: tm_ctrl in d_cosim counting the VCO at two tester levels |
| `make tm-smoke` | tm_ctrl alone in d_cosim against a tester that answers about 3 us late; it decodes A = 512 and B = 768 |
| `make testmode-exit` | The whole circuit leaving test mode at tt, codes averaged from 64 clocks after tm_sel falls |
| `make crossed` | Each block's shortest bench at the crossed corners of review/crossed.toml, outside CI |
| `make cost` | The CPU table of the runs under COST_DIR (build/signoff by default) |
| `make core` | Stage 2; it exits non-zero, naming the missing drawn vco_core |
| `make model-sndr TONE=101k AMP=-3` | Stage 3; it exits non-zero, naming the missing model |
| `make review` | The runs that cover the design review's findings |

The project needs `signoff`, the sign-off command installed on this machine
kind (/usr/local/bin/signoff), together with ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, tclsh 8.6 with tcllib, and the sky130A kit. The
measurement code (code decoding and the triangular-weighted mean, the settle
time, the test-mode count decoding and Kv, the noise sum by block and the
CPU table of a run) is Tcl in tools/, with its tests in tests/. The decks
read their own CPU time from `ps` (procps), because this ngspice build
reports wall time under `rusage`.

## 4. Test mode

When test_en rises, tm_ctrl asserts tm_sel, which switches the V-to-I gates
from the integrator to the tester pins ta and tb. It then counts the VCO's
transitions over 256 clocks at each of two tester levels and shifts the two
11-bit counts out on sdo, count A first, MSB first. The tester raises
tester_ready once its source has settled at the level that `level` asks
for, and the controller waits for it, so a slow fixture costs time and not
accuracy. The tester computes Kv = (B - A) fclk / (8 x 256 x (VB - VA)).

In the testmode bench the tester's source moves through a 0.1 us time
constant and an event-domain timer raises tester_ready 0.5 us after each
move of `level` (0.1 us after tm_sel), so level B is answered about 0.5 us
late; `make tm-smoke` answers about 3 us late. When test_en falls the loop
converts again: `make testmode-exit` gave codes within 2.82 mV of the ideal
at tt and +0.25 V, averaged from 64 clocks after tm_sel fell (bench
tm_exit).

## 5. Simulation cost

The whole-circuit transient is the costly part of every run. The rates
below were measured on this machine kind (8 cores, one ngspice thread a run)
with the decks' own settings (KLU, device bypass, reltol 3e-3, trtol 20,
and only the figures' nodes saved). The table gives the CPU time of each
bench at tt.

| Bench | Simulated | CPU time at tt | Rate | Plan (Architecture, section 3.6) |
|---|---|---|---|---|
| dc (whole circuit) | 0.5 us pre-roll and 161 clocks, 3.0 us | 7.5 min | 2.5 CPU-min/us | 5 min, 1.3 CPU-min/us |
| ring (core, lock, span, bias) | 2 us | 4.4 min | 2.2 CPU-min/us | 4 min |
| startup (core, lock, span, bias) | 8.5 us from a supply ramp | about 9 min | 1.1 CPU-min/us | 3 min |
| testmode (core, lock, decoder, controller) | 10 us | about 40 min (48 at ff_cold) | 4 CPU-min/us | 5 min |
| offset, one mismatch sample | one operating point | 2 s | | |
| noise, stability | AC | under 10 s a corner | | |

The first whole-circuit run, with SPARSE and every node saved, took 10
CPU-minutes a simulated microsecond (Design failures, section 6.2). Summed
over every corner, the runs of `make test` come to about 380 CPU-minutes
(dc 100, startup 45, ring 25, testmode 210, the planted fault 16 and the
small benches a few), against the plan's 150, so CI takes an hour to an
hour and a half on 8 cores, the test-mode runs being the long pole, and
would not fit 120 minutes on 2. That total was added up from
the benches' own runs; no uninterrupted `make test` of this commit was
timed. Cutting it (fewer kit cells in the range lock and decoders, a
shorter start-up record, a lighter test-mode run) is a stage-2 item.

## 6. Open items

signoff/pending lists every row that is not met at every corner, with its
best figure, and every part of the specification not built yet. CI prints
it after `signoff run`.
