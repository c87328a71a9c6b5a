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
303 kHz for a = 0.9. The tuning curve measured on the schematic bends by
0.548 % of span over codes 0.9 to 3.1 with the replica forced to 31 MHz
(vco_curve, tt) and by 1.26 % with the range lock running at its own point
(model characterisation, tt), both of the first design of the VCO path. The
integrator keeps that bend out of the codes only where the main ring runs
steadily, above its lowest steady code (2.06 at tt, ring_range, CI's run of
c02157a). Below that code, and at -0.25 V at tt and ff_cold, the loop runs
a cycle of about 9 clocks in which the ring slows or stops (Design
failures, section 11.9). The datasheet is
doc/datasheet.rst.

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
          100R   Rin (8k)                Cfb (3.1 pF)
  vinp ---/\/\---/\/\---+ vgp    +--------||--------+
  vinn ---/\/\---/\/\---+ vgn    |                  |
                        +------ ota ----------------+--> vtoi --> divider --> ring --> 4 saff --> s[3:0]
                        |                              ^ ptail     ^ vlock    | mp mn
                        |                           span_ref    range_lock <--+-- rp rn <-- replica path
                        |                                                                v
                        +<==== dac: 4 dac_unit, driver latch on clk_d <==== code[3:0] == phase_decode
      vref --> bias (Rref = 3.2 Rin) --> nbias ncas pbias vocm ready       clk --> clock_delay --> clk_buf, clk_d
```

The range lock is a frequency-locked loop. A comparator turns phase 0 of
the replica ring (rp, rn) into a full-swing clock, and each of its cycles
takes a packet C1 vq out of an integrator while each clock cycle puts C2 vq
in, so the loop settles where the replica runs at fclk C2 / C1 = 64 MHz x
15/31 = 30.97 MHz. The detector's output rises with the replica's rate at
every rate, so no alias detector, preset or start hold is needed. A matching
comparator input loads phase 0 of the main ring (mp, mn). The main and
replica dividers share one level shift from vlock and one ring-side gate
string, so the main ring at full steering copies the replica.

The blocks are one subcircuit a file in cells/. The leaves are listed in
signoff/adc.toml, and the levels above them (integrator, dac, vco_core,
phase_decode, clock_delay, adc) are included by the benches.

The table below lists the blocks and their ports.

| Block | Contents | Ports |
|---|---|---|
| bias | V/R loop (lvt OTA, pass device, Rref of 16 units), unit outputs, start-up trickle, ready detector | vdd vss vref nbias ncas pbias vocm ready vr vfb |
| ota | Two-stage Miller OTA, lvt input pair of 150 um2 a device, resistive common-mode sensing | vdd vss inp inn outp outn vocm pbias |
| integrator | ota, Rin of 5 units a side, Cfb 3.1 pF a side, Cfb plates brought out | vdd vss vinp vinn outp outn vgp vgn vocm pbias fbp fbn |
| dac_unit | Clocked driver latch, matched switch drivers, switch pair, lvt cascode, unit source of 117 um2 | vdd vss clk_d sel ioutp ioutn nbias ncas |
| dac | Four separate dac_unit | vdd vss clk_d sel0..sel3 ioutp ioutn nbias ncas |
| span_ref | Switched-capacitor resistor carrying Iu, servo onto one tail unit and four Rdeg | vdd vss clk pbias ptail rtop rsense |
| vtoi | Degenerated pair whose sources follow their gates through local loops that hold their inner nodes beyond cut-off, tail of four units, Rdeg in res_high_po, test gates under tm_sel | vdd vss inp inn ta tb tm_sel ptail iout |
| divider | Main and replica lvt steering pairs with one shared level shift and gate string, ratio beta set by vlock | iin_main iin_rep iring_main iring_rep idump vlock vdd vss |
| ring | Four pseudo-differential lvt stages, halves coupled by feed-forward res_high_po resistors, explicit node capacitors, a weak cross-coupled inverter pair a stage against the common-mode latch | vring vss p0..p3 n0..n3 |
| saff | PMOS StrongARM with a NOR SR latch, input pair 20 % unequal so that equal inputs read low | vdd vss clk inp inn q qb |
| vco_core | Main and replica paths (vtoi, ring, four saff each) and the shared divider | vdd vss clk inp inn ta tb tm_sel ptail vlock s0..s3 rp rn mp mn |
| range_lock | Comparator on the replica's phase 0 and a matching dummy on the main ring's, switched-capacitor charge balance (C2/C1 = 15/31), integrator, RC filter, stall detector | vdd vss clk nbias pbias rp rn mp mn vlock |
| phase_decode | Four dfxtp_1 holding the previous sample, four xor2_1 | vdd vss clk s0..s3 code0..code3 |
| clock_delay | Kit clock buffer and the clk_d delay line | vdd vss clk clk_buf clk_d |
| adc | Top level | vdd vss vinp vinn vref clk tm_sel ta tb code0..code3 |
| tm_ctrl | Test-mode controller, SystemVerilog (rtl/tm_ctrl.sv) | clk rst_n test_en tester_ready code[3:0] tm_sel level sdo done |

Some ports differ from the plan. bias brings out vr and vfb, span_ref
brings out rtop and rsense, and the integrator brings out its Cfb plates
fbp and fbn, which the top level joins, so that the stability bench can
open those loops on the cells themselves. span_ref takes pbias, because its
switched-capacitor node is fed from a PMOS source. range_lock takes nbias
and pbias for its comparator, packet level and integrator, and phase 0 of
both rings from vco_core, which holds the only replica path (case R4 of the
design review). divider adds vdd and vss. tm_ctrl adds
tester_ready, which the tester raises once its source has settled at each
level (case R1).

## 2. Results

The transistor rows come from the schematic with estimated wire loads: the
drawn vco_core is of the first design and is not simulated in the whole
circuit (section 5). The model rows come from the real-number model with
the block parameters that the model bench and the dc bench characterise at
the same corner. Every figure was read from `bash .ci/run` on a clean clone
of commit c02157a with an empty HOME (CI's run of c02157a below), which
ended with SIGNOFF OPEN on both configurations: 23 of the 32 items of
adc.toml's specification passed, and all 9 that failed are in the pending
list. `signoff sim signoff/adc.toml BENCH --corner C` repeats any of them. The
table gives each row at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench, view | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt (mV, -0.25 / +0.25 V) | at most 10 | 0.54 / 1.68 | | | | | dc, schematic | met |
| dc_transfer (mV, -0.25 / +0.25 V) | at most 10, core extracted | 0.54 / 1.68 | 2.74 / 3.28 | 0.77 / 2.97 | 0.62 / 1.00 | 1.91 / 1.76 | dc, schematic | met on the schematic |
| dc_windows (mV, worst of 41 windows, -0.25 / +0.25 V, project's row) | at most 10 | 1.91 / 1.83 | 3.12 / 3.43 | 1.53 / 2.97 | 1.22 / 1.38 | 1.91 / 2.14 | windows, schematic | met |
| overload_recovery (mV, -0.25 / +0.25 V, project's row) | at most 10 | 0.92 / 1.45 | 2.14 / 3.35 | 1.07 / 3.12 | 0.62 / 1.00 | 0.92 / 1.83 | recover, schematic | met |
| powerup_error (mV, -0.25 / +0.25 V, project's row) | at most 10 | 0.91 / 2.06 | 0.16 / 7.46 | 2.05 / 6.09 | 0.91 / 1.76 | 0.08 / 3.20 | powerup, schematic | met |
| dc_mismatch (mV, worst of 30) | at most 10 | 6.90 | | | | | offset, schematic | met |
| noise (uVrms, .noise estimate) | at most 50 | 41.1 | 41.5 | 48.4 | 36.2 | 41.4 | noise, schematic | met |
| power (mW, -0.25 / +0.25 V) | at most 2.8 | 2.13 / 2.16 | | | | | dc, schematic | met |
| pm_integrator (deg) | at least 55 | 69.0 | 59.9 | 70.4 | 65.6 | 60.5 | stability, schematic | met |
| pm_common_mode (deg) | at least 45 | 72.4 | 79.1 | 75.6 | 68.8 | 68.3 | stability, schematic | met |
| pm_bias (deg) | at least 45 | 58.3 | 51.0 | 62.6 | 54.8 | 63.4 | stability, schematic | met |
| startup (us) | at most 2 | 1.40 | no value | 1.17 | 1.53 | 0.53 | startup, schematic | missed at ss_cold |
| ring_ceiling (MHz, main at full steering) | at most 32 | 28.68 | 27.37 | 25.01 | 29.94 | 26.27 | ring, schematic | met |
| testmode_kvco (%) | at most 3 | 0.48 | 0.13 | 0.19 | 0.47 | 0.35 | testmode, schematic | met on the schematic |
| sndr (dB, -3 dBFS, 101.6 kHz) | at least 66 | 48.2 | 60.9 | 35.6 | 49.6 | 46.4 | model | missed |
| sndr_stretch (dB) | at least 70, stretch | 48.2 | | | | | model | missed, gates nothing |
| agreement (mV, -0.25 / +0.25 V) | at most 5 | 1.52 / 1.60 | 0.30 / 0.91 | 1.83 / 1.22 | 0.38 / 0.76 | 0.15 / 1.14 | dc, model against schematic | met |
| model_replica (MHz, project's row) | 30.4 to 31.8 | 28.73 | 27.32 | 24.94 | 30.32 | 26.45 | model | missed |
| model_a (project's row) | 0.8 to 1.05 | 0.882 | 0.829 | 0.478 | 0.861 | 0.598 | model | missed at ss_hot and ff_hot |
| lock_acquire (us, project's row) | at most 6 | not measured | not measured | not measured | not measured | not measured | lock, schematic | missed |
| lock_ripple (%, project's row) | at most 0.5 | not measured | not measured | not measured | not measured | not measured | lock, schematic | missed |
| ring_lowest_code (project's row) | at most 0.4 | 2.06 | 1.03 | 1.22 | 2.18 | 2.40 | ring_range, schematic | missed |
| ceiling_mismatch (MHz, 30 samples, project's row) | at most 32 | 30.53 to 31.10 | | | | | r2, schematic | met |
| curve_deviation (%, project's row) | at most 1.0 | not measured | not measured | not measured | not measured | not measured | vco_curve, schematic | missed |
| starved_margin (codes, project's row) | at least 0 | 0.420 | 0.420 | 0.420 | 0.420 | 0.420 | starved, schematic | met |
| starved_mismatch (codes, 30 samples, project's row) | at least 0 | 0.342 to 0.420 | | -0.168 to 0.420, 1 of 30 below | | | starved, schematic | missed at ss_hot |
| logic_bench, logic_reset, route_violations | 0 | 0, 0, 0 | | | | | logic, reset, flow | met |
| setup and hold slack, slow and fast (ns) | at least 0 | 3.52 and 0.583 (slow), 8.60 and 0.139 (fast) | | | | | flow | met |

Start-up misses at ss_cold: the bias current is still moving at the end
of the record (last sample 0.496 against a final-window mean of 0.361). The lock's rows read no value at any corner,
because the replica started from vss never enters 30.4 to 31.8 MHz to stay
in the lock bench's 4.5 us record.

The converter starts from power-up at every corner. The powerup bench
ramps the supply from 0 V in 100 ns with no initial condition on any node
and reads the codes 4 us later at -0.25 V and then at +0.25 V, each as the
triangular-weighted mean of 128 clocks after 32 skipped (powerup_error). A
stopped main ring reads code 0, because each sampler's input pair is 20 %
unequal and trips near +0.15 V (starved_margin, starved_mismatch), so a
loop at its low rail drives the ring harder rather than holding it starved.
The lock's stall detector waits about 0.6 us before it empties the
integrator, so a ring at rest at ss_cold has time to start. Every other
whole-circuit bench (dc, ring,
testmode and the characterisation's curve deck) first runs the replica
path and lock alone at the corner from the top of the lock's range
(benches/prelock.sp, tools/prelock.tcl) until vlock moves less than 2 mV
over 31 clocks, which took 4 to 5 us, and starts the whole circuit from
that state, so no lock point is typed into a bench. The lock settles the
replica at 28.81 (tt), 27.51 (ss_cold), 25.35 (ss_hot), 30.01 (ff_cold)
and 26.44 MHz (ff_hot) in that pre-run, below its window at every corner
(Design failures, section 10.16), which is why the lock's rows,
model_replica and model_a (at ss_hot and ff_hot) miss; Cfb of 3.12 pF
holds a at 0.83 to 0.88 at tt, ss_cold and ff_cold (section 11.9). The start-up row
is read on the bias and span_ref currents alone. The test-mode error at
ff_cold, 100 % before the ring had its pairs, reads 0.43 %; the earlier
miss was not traced.

After an input beyond full scale the converter converts again at every
corner (overload_recovery). Before the ring had its cross-coupled pairs, a
main ring stopped by -0.75 V and then driven to full steering stayed in the
common mode's latched state at ss_hot and read code 0 (882.8 mV off at
+0.25 V; Design failures, section 11.7). At -0.25 V the loop ran a
stop-and-burst cycle of 10 to 15 clocks at every corner, mostly because the
V-to-I's local loops took 20 to 29 ns to follow a step; with Ib of about
1 uA, a 19 fF Miller capacitor and a follower that holds each loop's inner
node beyond cut-off they take 3.4 to 7.3 ns (section 11.9). The codes then
stay busy about 1.2 at ss_cold and ss_hot as in the model, but a shorter
cycle of about 9 clocks remains at tt and ff_cold (145, 142, 85, 73 and 3
of 448 clocks at tt, windows, signoff sim); the worst of 41 windows reads
3.43 mV (dc_windows, CI's run of c02157a). The cycle is open (sections
11.5, 11.8 and 11.9).

The model's SNDR falls to 36.2 to 52.7 dB, because the second design's
tuning curve bends more than the first's: the resistor-coupled ring's rate
goes as about I^0.77, the shared divider's ring-side devices are in triode
(Design failures, section 10.22), and the ring's cross-coupled pairs hold
it at rest at 2 uA at tt, ss_cold and ss_hot, which bends the curve's
bottom (section 11.7; INL 10.9 % at ss_hot). The V-to-I alone is linear to
0.013 % of its tail at tt. R2 holds the main ring at 30.64 to 31.32 MHz in
30 fixed-seed samples with the replica found at 31 MHz in each; on the
ring without its pairs the ratio's sigma was 0.55 % (tails 0.85 %, V-to-I
follower bias 0.30 %, divider 0.55 %, rings 0.21 %, r2 run on the block's
branch).

Block figures from the review runs of the first design are in the next
table; they are of the schematic, and the rows named there were not rerun
on the second design unless the table above gives them.

| Figure | Value | Run |
|---|---|---|
| Noise by block at tt | input resistors 17.3, OTA 14.7, four DAC units 34.3 (flicker 17.6, thermal 29.4) uVrms | noise, tt |
| Tuning-curve INL, codes 0.9 to 3.1 | 0.548 % of span (budget 0.5 %) | vco_curve, tt |
| Kv and loop coefficient a | 27.92 MHz/V, a = 0.941 with Cfb = 2.25 pF (budget 0.8 to 1.05), replica at 30.99 MHz | vco_curve, tt |
| Residue suppression at 101 kHz | a/(2 pi f T) = 0.941/0.0099 = 95, 39.6 dB | from the two figures above |
| Offset and gain spread, 30 samples | offset sigma 2.12 mV, gain-error sigma 0.55 % | offset, tt |
| Least VDS - VDSAT | bias 64 mV (ss_hot), V-to-I 159 mV, OTA 64 mV, DAC source 55 mV (ff_hot) | headroom, five corners |
| OTA DC gain, loaded bandwidth | 65.7 dB, 345 MHz at tt; 61.8 dB, 249.7 MHz at ff_hot | ota_loop |
| Integrator pole from a DAC step | 0.79 ns at tt | ota_loop, tt |
| Code-dependent DAC charge | 0.0081 fC a run at tt, 0.0789 at ss_cold, at most 0.1 fC at every corner | dac_charge, five corners |
| DAC off-side leakage | at most 2.4e-4 % (ss_hot) | dac_unit, five corners |
| clk to DAC current | 1.35 ns at tt, 1.64 ns at ss_hot | dac_charge |
| saff clock-to-q | 633 ps rise, 526 ps fall at tt (1024 and 873 at ss_cold) | saff |
| Recovery from a -0.75 V overload, second design | within 3.35 mV (ss_cold, +0.25 V) of the ideal at every corner, 0.5 us plus 32 clocks after 1 us at -0.75 V, which lies beyond the codes' range, itself after 1 us of conversion at -0.25 V (overload_recovery above, CI's run of c02157a); with 4 mismatch samples at +0.25 V on the cells of ba12c5d, before the V-to-I change of Design failures section 11.9, within 7.46 mV (ss_hot) and 6.02 mV (tt); the samples were not rerun on the present V-to-I | recover; samples: `signoff sim signoff/adc.toml recover --corner ss_hot,tt --at vin=0.25 --samples 4` |
| Full scale, second design | -0.5 V reads code 1.534 against 0.418 (352 mV) at tt and 3.349 (927 mV) at ff_hot; +0.5 V is not reached at ss_cold, ss_hot and ff_hot either, because the main ring's ceiling (ring_ceiling 27.37, 25.01 and 26.27 MHz, CI's run of c02157a) is code 3.42, 3.13 and 3.28, so inputs above about +0.45, +0.36 and +0.41 V read as the ceiling there. -0.5 V needs a code far below the main ring's lowest steady code, so the ring stops for part of each clock and the integrator saturates | dc, tt and ff_hot, vin = -0.5 V, from the pre-settled start (`signoff sim signoff/adc.toml dc --corner tt --at vin=-0.5`); ring for the ceiling |
| Full scale at ss_cold, first design | -0.48 V reads code 2.213 against 0.483 (547 mV, integrator at its rail); +0.48 V misses by 14.7 mV; not rerun on the second design | dc, ss_cold, vin = -0.48 and +0.48 V (`make review-dr9`) |
| Recovery from a 0.6 V overload | within 1.00 mV (-0.25 V) and 0.62 mV (+0.25 V), 0.5 us plus 32 clocks after the step | dc with overload = 1, ss_cold |
| Recovery from test mode | codes within 2.73 mV (-0.25 V) and 1.53 mV (+0.25 V) of the ideal, 64 clocks after tm_sel falls from a 1.1 V differential rail | dc with exit = 1 (`make testmode-exit`), tt |

## 3. Using the project

Two commands set everything up on a fresh machine that has the kit under
PDK_ROOT and the tools of this machine kind:

| Command | What it does |
|---|---|
| `make typical` | The whole circuit at tt, printing the mean codes at +-0.25 V, their error against the resistor-ratio ideal, the power, and the model's agreement at the same corner |
| `make test` | What CI runs: the measurement tests, then `signoff run` on each configuration in signoff/ |
| `make corners` | The dc, stability, noise and startup benches at every corner |
| `make testmode` | The test-mode bench at tt: tm_ctrl in d_cosim counting the VCO at two tester levels |
| `make tm-smoke` | tm_ctrl alone in d_cosim against a tester that answers about 3 us late; it decodes A = 512 and B = 768 |
| `make testmode-exit` | The whole circuit leaving test mode at tt, codes averaged from 64 clocks after tm_sel falls |
| `make crossed` | Each block's shortest bench at the crossed corners of review/crossed.toml, outside CI |
| `make cost` | The CPU table of the runs under COST_DIR (build/signoff by default) |
| `make layout` | Draws vco_core with layout/vco_core.tcl in Magic into build/layout/ (GDS and the LVS schematic) |
| `make core` | `make layout`, then `signoff run signoff/core.toml`: DRC, LVS, extraction and the core's own rows on the drawn vco_core |
| `make core-picture` | Redraws doc/vco_core.png from the GDS with KLayout |
| `make model-sndr TONE=101k AMP=-3` | Characterises the blocks at tt, runs the model at any tone and amplitude, prints its SNDR and writes build/model_sndr/spectrum.png; `PARAMS=FILE` runs it from a parameter file instead |
| `make plots` | Redraws the datasheet's spectrum and tuning curves from the model bench's run folders (PLOT_RUNS, build/signoff/adc/spec/model by default) |
| `make review` | The runs that cover the design review's findings |

The project needs `signoff`, the sign-off command installed on this machine
kind (/usr/local/bin/signoff), together with ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the
stock flow scripts (FLOW_HOME), tclsh 8.6 with tcllib, and the sky130A kit;
`make model-sndr` and `make plots` also need gnuplot (Debian's gnuplot-nox).
Only SIGNOFF PASS, the last line of `signoff run`, signs a configuration
off. The measurement code (code decoding and the triangular-weighted mean,
the settle time, the test-mode count decoding and Kv, the noise sum by
block, the characterisation's frequencies, edges and fits, the model's
coherent bin and SNDR, the flow's report reading and the CPU table of a
run) is Tcl in tools/, with its tests in tests/. The decks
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
converts again: `make testmode-exit` runs the dc bench with exit = 1 and gave
codes within 2.73 mV (-0.25 V) and 1.53 mV (+0.25 V) of the ideal at tt,
averaged from 64 clocks after tm_sel fell, with the integrator leaving a
1.1 V differential rail.

The controller has its own checks: a self-checking bench in Icarus around
the model, which plays the tester and compares the shifted counts with its
own sums over the same clocks (logic); a reset test that counts unknown
outputs after resets with unknown and random inputs (reset); and a script
that takes tm_ctrl through the stock OpenROAD flow on sky130hd and times it
at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a
5 % derate (flow, tools/flow.tcl). The planted logic fault
(tests/faults/shift_order.patch) shifts count B out first, and the logic
bench catches it.

## 5. Layout

vco_core is drawn by one Magic Tcl script, layout/vco_core.tcl, from the
kit's device generators, with one procedure a sub-block and explicit wires.
Each sub-block is a row of devices between two channels of metal-2 tracks,
one track a net, with dummies at both ends. The main and replica paths sit
side by side in the same orientation, each ring stage is mirrored about its
middle, and every ring node reaches its sampler through a riser of the same
length between shields. The GDS and the LVS schematic (the core's cells
without their wire estimates) are written to build/layout/ and stay out of
git. The picture below is the drawn cell.

![vco_core](doc/vco_core.png)

signoff/core.toml signs the drawn cell off alone. Its bench, core_phase,
holds both V-to-I stages at full steering with vlock fixed and decodes the
main samples in ring order. The table gives its figures from `make core` on
the extracted core at commit 37f12e1, which ended with SIGNOFF PASS (zero
DRC errors in KLayout and Magic, LVS match, 93,624 um2).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| core_phase_step (transitions a clock) | at most 0.05 | 0.0003 | 0.0014 | 0.0127 | 0.0068 | 0.0128 |
| core_path_match (%) | at most 1.5 | 0.010 | 0.061 | 0.005 | 0.041 | 0.005 |
| Main ring rate (MHz) | | 15.87 | 5.73 | 23.09 | 9.32 | 34.01 |

The planted layout fault (tests/faults/crossed_risers.patch) swaps the
risers of ring stages 1 and 2 in the script; core_phase_step catches it at
every corner (step errors 0.53 to 4.00). The extraction puts about 65 fF of
wiring on each ring node against the 2 fF estimate of the schematic, so the
drawn ring runs 15.9 MHz at tt where the schematic runs 28.0 MHz
(core_phase, tt, extracted against schematic).

The drawing and the figures above are of the first design of the VCO path.
The second design (frequency lock, linear V-to-I, shared divider,
resistor-coupled ring, phase 0 of both rings brought out) is not drawn yet,
so `make core` now fails LVS on the unlabelled ports rp, rn, mp and mn, and
the core's extraction, rows and planted fault stand in signoff/pending
until the core is redrawn. signoff/adc.toml simulates the schematic of
vco_core.

## 6. Simulation cost

The whole-circuit transient is the costly part of every run. Each
transient deck prints its own CPU time (cpu_seconds) with its Newton
iterations and time points, and each command bench prints the CPU time of
itself and its simulators, also when it fails. After `signoff run` the
Makefile prints the table of every run with `tools/cost.tcl`, and .ci/run
ends with the shell's `times`. The figures below are read from the run
folders of CI's run of 0446da1 (`bash .ci/run` on a clean clone, 8 cores,
one ngspice thread a run). dc, windows, recover, ring and testmode include
the lock pre-run (4 to 5 us of replica path), and dc and model the characterisation of the
blocks at the corner. The table gives the CPU-minutes of each run at each
corner.

| Run | Simulated | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|
| dc, -0.25 V | lock pre-run, 0.5 us pre-roll and 161 clocks, then the characterisation and the model | 5.46 | 5.24 | 4.78 | 6.04 | 4.34 | 25.9 |
| dc, +0.25 V | as above | 5.68 | 5.28 | 4.51 | 6.33 | 4.49 | 26.3 |
| windows, -0.25 V | lock pre-run, 0.5 us pre-roll and 7.5 us | 8.03 | 9.04 | 7.66 | 10.58 | 8.25 | 43.6 |
| windows, +0.25 V | as above | 8.80 | 9.74 | 8.61 | 11.60 | 8.27 | 47.0 |
| recover, -0.25 V | lock pre-run, 1 us at -0.25 V, 1 us at -0.75 V, 0.5 us and 161 clocks | 7.35 | 6.30 | 5.29 | 6.17 | 5.02 | 30.1 |
| recover, +0.25 V | as above | 6.86 | 6.45 | 5.83 | 6.91 | 4.57 | 30.6 |
| powerup | 100 ns ramp, 4 us, 320 clocks | 6.25 | 6.18 | 5.17 | 7.43 | 5.72 | 30.8 |
| testmode | lock pre-run, 9.75 us | 5.91 | 5.11 | 5.13 | 8.77 | 5.17 | 30.1 |
| ring | lock pre-run, 1.4 us | 2.31 | 1.59 | 2.17 | 2.20 | 2.26 | 10.5 |
| model | lock pre-run, characterisation, 9216 model clocks | 2.50 | 1.79 | 2.61 | 2.63 | 2.66 | 12.2 |
| lock | three replica paths and locks, 4.5 us | 3.37 | 2.78 | 2.48 | 3.55 | 3.35 | 15.5 |
| vco_curve | replica search, 17 levels | 2.47 | 2.25 | 2.15 | 3.20 | 2.22 | 12.3 |
| ring_range | replica search, levels from rest, whole tail | 1.67 | 1.60 | 1.47 | 2.17 | 1.35 | 8.3 |
| startup | 1 us ramp and 3.3 us | 0.95 | 0.85 | 0.93 | 1.22 | 1.13 | 5.1 |
| starved | 80 clocks with the main ring stopped | 0.43 | 0.40 | 0.37 | 0.50 | 0.43 | 2.1 |
| starved, 30 samples at tt and at ss_hot | as above | 0.37 to 0.55 a sample | | 0.37 to 0.52 a sample | | | 27.2 |
| r2, 30 samples at tt | replica search, both paths at full steering | 0.18 to 0.30 a sample | | | | | 7.1 |
| stability | AC | 0.03 | 0.02 | 0.02 | 0.03 | 0.02 | 0.1 |
| flow (stock OpenROAD flow, no corners) | | 1.84 | | | | | 1.8 |
| logic, reset | Icarus | 0.07, 0.00 | | | | | 0.1 |
| planted faults (dac_polarity: dc twice at tt; shift_order: logic) | | 3.68 and 3.80; 0.06 | | | | | 7.5 |
| offset (30 samples), noise, unit_width's offset runs, DRC, LVS | operating point, AC, layout checks | untimed | | | | | |

The 176 timed runs add up to 374.1 CPU-minutes (tools/cost.tcl in CI's
log), and the whole of CI took 377.5 CPU-minutes (user and system time
from `times`) and 50.9 minutes of wall time on 8 cores, against a budget
of 180. No run exceeds the 12-minute limit of one run, but the longest,
windows at ff_cold and +0.25 V, takes 11.60, with 389,906 Newton
iterations. CPU time moves with the host's load while the iteration and
point counts do not: the same decks and cells took 304.5 CPU-minutes in
all and 7.90 for that run in CI's run of c02157a (Design failures, section
6.11). On a 2-core machine CI would take about 190 minutes of wall time
and would not finish inside its 120. Cutting this is the next stage's work
(design review RV23 and RV28); signoff/pending carries the budget.

## 7. Open items

signoff/pending lists every row that is not met at every corner, with its
best figure, and every part of the specification not built yet. CI prints
it after `signoff run`.

The second design of the VCO path is built but not closed. The frequency
lock cannot alias and recovers from the lock bench's starts (vlock at vss
and at vdd, and a latched replica) and from power-up with the replica at
rest. It settles the replica 3.1 to 18.1 % below 30.97 MHz at every
corner, for a cause not yet found beyond the integrator's offset (Design
failures, section 10.16). The ring carries a weak cross-coupled inverter
pair in each stage beside its coupling resistors, so that a main ring
stopped by an overload starts again at full steering (section 11.7); the
specification names a ring coupled by resistors, and pending lists the
departure. At -0.25 V the codes stay busy at ss_cold and ss_hot and
mostly at ff_hot, but at tt and ff_cold the loop runs a cycle of about 9
clocks, which the model does not have. It moves each window's mean by a
few mV (worst of 41 windows 3.43 mV, CI's run of c02157a), and under
mismatch at ss_cold, on the ring without its pairs and with the first
V-to-I, it read up to 25.2 mV at -0.25 V (Design failures, sections 11.5,
11.6, 11.8 and 11.9). Under mismatch the starved main ring reads above the
code of -0.5 V in 1 of 30 samples at ss_hot (starved_mismatch). At the
crossed corners of the design review (its section 5) the ring bench's lock
pre-run did not settle at two crossings once the ring had its pairs, and
the V-to-I tail is 33 mV out of saturation at ss, -40 C, 1.7 V with low
passives. The resistor-coupled ring runs over a
window of about 10:1 that moves 1.6 times between the ss and ff corners,
so no corner reaches code 0.4, and with the shared divider in triode and
the ring's rate going as about I^0.77 the tuning curve bends by 6.5 % of
span at tt against 1.0 %. The model's characterisation (RV20), the corner
rows on the second design and the CI budget are the next stage, and the
redrawn core after it.
