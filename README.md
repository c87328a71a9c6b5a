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
steadily, above its lowest steady code (2.19 at tt, ring_range, CI's run of
4c20ff8). Below that code, and at -0.25 V at every corner, the loop runs in
a cycle of 10 to 15 clocks in which the ring slows or stops and the
integrator's output swings far beyond the V-to-I's span, cutting the main
current off at tt and ff_hot. The datasheet is doc/datasheet.rst.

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
          100R   Rin (8k)                Cfb (3.4 pF)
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
| integrator | ota, Rin of 5 units a side, Cfb 3.4 pF a side, Cfb plates brought out | vdd vss vinp vinn outp outn vgp vgn vocm pbias fbp fbn |
| dac_unit | Clocked driver latch, matched switch drivers, switch pair, lvt cascode, unit source of 117 um2 | vdd vss clk_d sel ioutp ioutn nbias ncas |
| dac | Four separate dac_unit | vdd vss clk_d sel0..sel3 ioutp ioutn nbias ncas |
| span_ref | Switched-capacitor resistor carrying Iu, servo onto one tail unit and four Rdeg | vdd vss clk pbias ptail rtop rsense |
| vtoi | Degenerated pair whose sources follow their gates through local loops, tail of four units, Rdeg in res_high_po, test gates under tm_sel | vdd vss inp inn ta tb tm_sel ptail iout |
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
of commit 4c20ff8 with an empty HOME (CI's run of 4c20ff8 below), which
ended with SIGNOFF OPEN on both configurations. CI's run of 17d73d3, with
the same cells and benches, printed the same figure for every row below.
`signoff sim signoff/adc.toml BENCH --corner C` repeats any of them. The
table gives each row at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench, view | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt (mV, -0.25 / +0.25 V) | at most 10 | 0.16 / 1.45 | | | | | dc, schematic | met |
| dc_transfer (mV, -0.25 / +0.25 V) | at most 10, core extracted | 0.16 / 1.45 | 1.15 / 3.28 | 4.34 / 2.74 | 0.16 / 0.46 | 4.48 / 1.98 | dc, schematic | met on the schematic |
| powerup_error (mV, -0.25 / +0.25 V, project's row) | at most 10 | 2.12 / 2.36 | 3.11 / 7.00 | 5.32 / 5.18 | 1.82 / 1.45 | 3.95 / 4.72 | powerup, schematic | met |
| dc_mismatch (mV, worst of 30) | at most 10 | 6.90 | | | | | offset, schematic | met |
| noise (uVrms, .noise estimate) | at most 50 | 41.1 | 41.5 | 48.4 | 36.2 | 41.4 | noise, schematic | met |
| power (mW, -0.25 / +0.25 V) | at most 2.8 | 2.11 / 2.14 | | | | | dc, schematic | met |
| pm_integrator (deg) | at least 55 | 68.1 | 59.1 | 69.6 | 64.7 | 59.7 | stability, schematic | met |
| pm_common_mode (deg) | at least 45 | 72.4 | 79.1 | 75.6 | 68.8 | 68.3 | stability, schematic | met |
| pm_bias (deg) | at least 45 | 58.4 | 50.9 | 62.6 | 54.9 | 63.4 | stability, schematic | met |
| startup (us) | at most 2 | 1.40 | no value | 1.17 | 1.42 | 0.53 | startup, schematic | missed at ss_cold |
| ring_ceiling (MHz, main at full steering) | at most 32 | 28.87 | 29.13 | 26.24 | 30.06 | 26.81 | ring, schematic | met |
| testmode_kvco (%) | at most 3 | 0.05 | 0.01 | 0.02 | 100 | 1.44 | testmode, schematic | missed at ff_cold |
| sndr (dB, -3 dBFS, 101.6 kHz) | at least 66 | 48.1 | 58.7 | 42.3 | 50.1 | 48.9 | model | missed |
| sndr_stretch (dB) | at least 70, stretch | 48.1 | | | | | model | missed, gates nothing |
| agreement (mV, -0.25 / +0.25 V) | at most 5 | 1.90 / 1.37 | 1.98 / 0.84 | 1.67 / 1.29 | 0.08 / 0.23 | 6.54 / 1.37 | dc, model against schematic | missed at ff_hot |
| model_replica (MHz, project's row) | 30.4 to 31.8 | 28.87 | 29.07 | 26.16 | 30.08 | 27.01 | model | missed |
| model_a (project's row) | 0.8 to 1.05 | 0.721 | 0.908 | 0.751 | 0.819 | 0.579 | model | missed at tt, ss_hot and ff_hot |
| lock_acquire (us, project's row) | at most 6 | not measured | not measured | not measured | not measured | not measured | lock, schematic | missed |
| lock_ripple (%, project's row) | at most 0.5 | not measured | not measured | not measured | not measured | not measured | lock, schematic | missed |
| ring_lowest_code (project's row) | at most 0.4 | 2.19 | 1.34 | 0.75 | 3.91 | 2.26 | ring_range, schematic | missed |
| ceiling_mismatch (MHz, 30 samples, project's row) | at most 32 | 30.52 to 31.18 | | | | | r2, schematic | met |
| curve_deviation (%, project's row) | at most 1.0 | not measured | not measured | not measured | not measured | not measured | vco_curve, schematic | missed |
| starved_margin (codes, project's row) | at least 0 | 0.420 | 0.420 | 0.420 | 0.420 | 0.420 | starved, schematic | met |
| starved_mismatch (codes, 30 samples, project's row) | at least 0 | 0.223 to 0.420 | | 0.420 in every sample | | | starved, schematic | met |
| logic_bench, logic_reset, route_violations | 0 | 0, 0, 0 | | | | | logic, reset, flow | met |
| setup and hold slack, slow and fast (ns) | at least 0 | 3.52 and 0.583 (slow), 8.60 and 0.139 (fast) | | | | | flow | met |

Start-up misses at ss_cold: the bias current is still moving at the end
of the record (last sample 0.495 against a
final-window mean of 0.382). The lock's rows read no value at any corner,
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
over 31 clocks, which took 3 to 4 us and 6 us at ss_cold, and starts the
whole circuit from that state, so no lock point is typed into a bench. The
lock settles the replica at 28.97 (tt), 29.30 (ss_cold), 26.49 (ss_hot),
30.15 (ff_cold) and 27.12 MHz (ff_hot) in that pre-run, below its window
at every corner (Design failures, section 10.16), which is why
the lock's rows, model_replica and model_a miss. The start-up row is read
on the bias and span_ref currents alone. The test-mode error at ff_cold is
not traced yet.

The model's SNDR falls to 42.3 to 58.7 dB, because the second design's
tuning curve bends more than the first's: the resistor-coupled ring's rate
goes as about I^0.77 and the shared divider's ring-side devices are in
triode (Design failures, section 10.22). The V-to-I alone is linear to
0.013 % of its tail at tt. R2 holds the main ring at 30.52 to 31.18 MHz in
30 fixed-seed samples with the replica found at 31 MHz in each, the ratio's
sigma 0.55 % (tails 0.85 %, V-to-I follower bias 0.30 %, divider 0.55 %,
rings 0.21 %, r2 run on the block's branch).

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
| Recovery from a -0.75 V overload, second design | within 1.45 mV (ss_hot) and 3.80 mV (ff_hot) of the ideal at -0.25 V, 0.5 us plus 32 clocks after a 1 us step to -0.75 V, which lies beyond the codes' range | dc with overload = 1 and vover = -0.75 V from the pre-settled start, a scratch run of the composed deck at commit 4c20ff8's cells |
| Full scale, second design | -0.5 V reads code 1.534 against 0.418 (352 mV) at tt and 3.349 (927 mV) at ff_hot; +0.5 V misses by 1.6 mV at tt and 48.0 mV at ff_hot. -0.5 V needs a code far below the main ring's lowest steady code, so the ring stops for part of each clock and the integrator saturates | dc, tt and ff_hot, vin = -0.5 and +0.5 V, from the pre-settled start (`signoff sim signoff/adc.toml dc --corner tt --at vin=-0.5,0.5`) |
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
folders of CI's run of 17d73d3 (`bash .ci/run` on a clean clone, 8 cores,
one ngspice thread a run). dc, ring and testmode include the lock pre-run
(3 to 6 us of replica path), and dc and model the characterisation of the
blocks at the corner. The table gives the CPU-minutes of each run at each
corner.

| Run | Simulated | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|
| dc, -0.25 V | lock pre-run, 0.5 us pre-roll and 161 clocks, then the characterisation and the model | 7.19 | 8.94 | 6.37 | 8.65 | 7.31 | 38.5 |
| dc, +0.25 V | as above | 7.44 | 9.38 | 6.32 | 9.06 | 7.14 | 39.3 |
| powerup | 100 ns ramp, 4 us, 320 clocks | 10.38 | 10.03 | 9.43 | 11.82 | 10.28 | 51.9 |
| testmode | lock pre-run, 9.75 us | 9.13 | 10.79 | 7.88 | 10.63 | 8.88 | 47.3 |
| ring | lock pre-run, 1.4 us | 3.24 | 4.43 | 3.08 | 2.90 | 3.03 | 16.7 |
| model | lock pre-run, characterisation, 9216 model clocks | 3.69 | 4.96 | 3.24 | 4.25 | 3.88 | 20.0 |
| lock | three replica paths and locks, 4.5 us | 4.27 | 4.35 | 3.67 | 5.23 | 4.33 | 21.8 |
| vco_curve | replica search, 17 levels | 3.62 | 4.10 | 3.35 | 6.07 | 4.05 | 21.2 |
| ring_range | replica search, levels from rest, whole tail | 2.22 | 2.15 | 2.47 | 1.57 | 2.00 | 10.4 |
| startup | 1 us ramp and 3.3 us | 1.68 | 1.48 | 1.50 | 1.80 | 1.78 | 8.2 |
| starved | 80 clocks with the main ring stopped | 0.73 | 0.87 | 0.77 | 1.03 | 0.83 | 4.2 |
| starved, 30 samples at tt and at ss_hot | as above | 0.62 to 0.85 a sample | | 0.53 to 0.75 a sample | | | 41.8 |
| r2, 30 samples at tt | replica search, both paths at full steering | 0.20 to 0.37 a sample | | | | | 8.4 |
| stability | AC | 0.05 | 0.05 | 0.05 | 0.05 | 0.03 | 0.2 |
| flow (stock OpenROAD flow, no corners) | | 3.08 | | | | | 3.1 |
| logic, reset | Icarus | 0.12, 0.01 | | | | | 0.1 |
| planted faults (dac_polarity: dc twice at tt; shift_order: logic) | | 5.22 and 5.16; 0.09 | | | | | 10.5 |
| offset (30 samples), noise, unit_width's offset runs, DRC, LVS | operating point, AC, layout checks | untimed | | | | | |

The 156 timed runs add up to 343.8 CPU-minutes (tools/cost.tcl in CI's
log), and the whole of CI took 347.8 CPU-minutes (user and system time
from `times`) and 48.8 minutes of wall time on 8 cores (the specification
check 42.6 minutes of it), against a budget of 180. No run exceeds the
12-minute limit of one run, but the longest, powerup at ff_cold, takes
11.82 and is within 0.2 of it. The same runs cost about a fifth less in
CI's run of 4c20ff8 (285.5 for the timed runs, powerup at ff_cold 10.33)
and about twice as much in CI's run of 4c839c4 (dc 11.4 to 19.9 a run),
although the decks did not change, because CPU time moves with the host's
load (Design failures, section 6.11). The powerup and starved benches cost
97.9 CPU-minutes, and the lock pre-run adds about 2 to 3 to each of the 20
whole-circuit runs. On a 2-core machine CI would take about 174 minutes of
wall time and would not finish inside its 120. Cutting this is the next
stage's work (design review RV23 and RV28); signoff/pending carries the
budget.

## 7. Open items

signoff/pending lists every row that is not met at every corner, with its
best figure, and every part of the specification not built yet. CI prints
it after `signoff run`.

The second design of the VCO path is built but not closed. The frequency
lock cannot alias and recovers from the lock bench's starts (vlock at vss
and at vdd, and a latched replica) and from power-up with the replica at
rest. It settles the replica 2.6 to 14.5 % below 30.97 MHz at every
corner, for a cause not yet found beyond the integrator's offset (Design
failures, section 10.16). At -0.25 V the loop does not settle into busy
codes at any corner but runs in a cycle of 10 to 15 clocks, which the
model does not have and which at tt and ff_hot passes through the V-to-I's
cut-off. The cycle's mean sets the agreement, 6.54 mV against 5 at ff_hot,
and under mismatch at ss_cold it reads up to 25.2 mV at -0.25 V (Design
failures, sections 11.5 and 11.6). At the crossed corners of the design
review (its section 5) the main ring does not run at ss, -40 C, 1.7 V
with low passives, and the integrator's phase margin is 54.7 deg at ff,
-40 C, 1.9 V with high passives. The resistor-coupled ring runs over a window of about 10:1 that moves 1.6 times between the ss
and ff corners, so no corner reaches code 0.4, and with the shared divider
in triode and the ring's rate going as about I^0.77 the tuning curve bends
by 6.5 % of span at tt against 1.0 %. The model's characterisation (RV20),
the corner rows on the second design and the CI budget are the next stage,
and the redrawn core after it.
