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
(model characterisation, tt), and the integrator is what keeps that bend
out of the codes. The datasheet is doc/datasheet.rst.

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
| ring | Four pseudo-differential lvt stages, halves coupled by feed-forward res_high_po resistors, explicit node capacitors | vring vss p0..p3 n0..n3 |
| saff | PMOS StrongARM with a NOR SR latch | vdd vss clk inp inn q qb |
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
drawn vco_core is signed off alone (section 5) but is not yet simulated in
the whole circuit. The model rows come from the real-number model with the
block parameters that the model bench and the dc bench characterise at the
same corner. Every figure was read from `make test` on a clean clone of
commit 7d6f66d (CI's own run, `signoff run signoff/adc.toml`, which ended
with SIGNOFF OPEN), and `signoff sim signoff/adc.toml BENCH --corner C`
repeats any of them. The table gives each row at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench, view | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt (mV, -0.25 / +0.25 V) | at most 10 | 1.74 / 1.74 | | | | | dc, schematic | met |
| dc_transfer (mV, -0.25 / +0.25 V) | at most 10, core extracted | 1.74 / 1.74 | 0.54 / 2.97 | 2.20 / 0.92 | 1.29 / 0.83 | 13.5 / 391.9 | dc, schematic | missed at ff_hot; schematic only |
| dc_mismatch (mV, worst of 30) | at most 10 | 6.90 (sample 17) | | | | | offset, schematic | met |
| noise (uVrms, .noise estimate) | at most 50 | 41.1 | 41.4 | 48.3 | 36.1 | 41.3 | noise, schematic | met |
| power (mW, -0.25 / +0.25 V) | at most 2.8 | 1.45 / 1.46 | | | | | dc, schematic | met |
| pm_integrator (deg) | at least 55 | 72.7 | 63.6 | 74.1 | 69.4 | 64.1 | stability, schematic | met |
| pm_common_mode (deg) | at least 45 | 72.4 | 79.2 | 75.6 | 68.9 | 68.2 | stability, schematic | met |
| pm_bias (deg) | at least 45 | 55.1 | 48.7 | 60.2 | 51.5 | 63.4 | stability, schematic | met |
| startup (us) | at most 2 | not measured | not measured | not measured | not measured | not measured | startup, schematic | missed |
| ring_ceiling (MHz, main at full steering) | at most 32 | 30.3 | 21.8 | 28.7 | 30.0 | 73.9 | ring, schematic | missed at ff_hot |
| testmode_kvco (%) | at most 3 | 0.17 | 1.19 | 0.08 | 0.13 | 107.3 | testmode, schematic | missed at ff_hot; schematic only |
| sndr (dB, -3 dBFS, 101.6 kHz) | at least 66 | 56.4 | 44.0 | 54.5 | 45.4 | not measured | model | missed |
| sndr_stretch (dB) | at least 70, stretch | 56.4 | | | | | model | missed, gates nothing |
| agreement (mV, -0.25 / +0.25 V) | at most 5 | 3.88 / 1.67 | 2.51 / 0.38 | 4.94 / 0.76 | 1.75 / 0.46 | not measured | dc, model against schematic | missed at ff_hot |
| model_replica (MHz, project's row) | 30.4 to 31.8 | 30.24 | 26.42 | 29.31 | 29.97 | not measured | model | missed |
| model_a (project's row) | 0.8 to 1.05 | 0.900 | 0.837 | 0.714 | 1.027 | not measured | model | missed at ss_hot and ff_hot |
| logic_bench (failures) | 0 | 0 | | | | | logic, RTL around the model | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | | reset, RTL | met |
| route_violations | 0 | 0 | | | | | flow, routed | met |
| setup slack, slow / fast (ns) | at least 0 | 3.52 / 8.60 | | | | | flow, routed | met |
| hold slack, slow / fast (ns) | at least 0 | 0.583 / 0.139 | | | | | flow, routed | met |

The misses at ff_hot share one cause: the dc, ring, testmode and model
benches start the stage-1 range lock from the tt lock point, which aliases
there, and the lock runs away. The model bench's characterisation then
finds the ring stopped below code 0.9 and stops, so the model rows and
agreement have no value at ff_hot. The start-up bench reads each quantity
once a clock and checks the replica's window at the end of the record, and
the stage-1 lock, which climbs from zero at its small step, leaves the
replica outside its window at every corner, so no corner is measured.
Three reworked locks that answer both did not land (Design failures,
sections 2.3 and 2.7 to 2.11), and signoff/pending carries both.

The model's SNDR is below 66 dB at every corner where it runs. At tt the
corner's own parameters give 56.4 dB against 71.4 dB with the design's
nominal values. The characterisation reads the DAC's fall edge 44 ps
after its rise, which its deck's loose tolerances cause (a tighter run of
the same deck reads 2 ps or less), and without it the model reads 58.6 dB;
a straight tuning curve as well gives 66.9 dB (Design failures, sections
8.8 and 8.9). The tuning curve's bend with the lock running at its own
point (1.26 to 2.25 % INL) is the cause, and the tuning-curve INL budget
carries it.

The model (model/adc_model.sv, Icarus at 32 steps a clock) takes every
parameter from block runs at the same corner: tools/characterise.tcl runs
three decks through the corner's header and the listed cells (the tuning
curve at 17 levels with bias, span_ref, the range lock and the replica
running, each DAC unit's currents and charge-equivalent edges, and the
integrator's Rin, Cfb, virtual-ground capacitance, OTA gain, bandwidth,
offset and .noise density) and writes a parameter file that the model
reads. The model bench then runs a -3 dBFS tone, and the dc bench runs the
model at its own input for agreement. The datasheet (section 5) gives the
characterisation at each corner.

Three planted faults run in CI, each a patch applied to a copy. With the
DAC's outputs wired to the wrong virtual grounds (dac_polarity) the whole
circuit reads 304.9 and 382.8 mV off (function_tt). With the DAC unit
source typed 11.8 um wide against the 10.8 um of the nbias device that it
copies (unit_width), every unit carries about 9 % more than Iu, which the
characterisation carries into the model, and dc_mismatch reads 18.3 to
25.6 mV. The model's own rows (sndr, agreement) cannot catch a fault while
they miss without one. The logic fault is described in section 4.

Block figures from the review runs (Design review, sections 3 to 5) are
given in the next table, each from the schematic.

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
| Full scale at ss_cold | -0.48 V reads code 2.213 against 0.483 (547 mV, integrator at its rail); +0.48 V misses by 14.7 mV | dc, ss_cold, vin = -0.48 and +0.48 V (`make review-dr9`) |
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
ends with the shell's `times`. The figures below are read from CI's own log
of `make test` on a clean clone of commit 7d6f66d, on this machine kind
with 8 cores and one ngspice thread a run. The table gives the CPU-minutes
of each run at each corner; dc and model include the characterisation of
the blocks at the corner (about 1.2 to 2.5 CPU-minutes a run).

| Run | Simulated | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|
| dc, -0.25 V | 0.5 us pre-roll and 161 clocks (3.0 us), then the characterisation and the model | 10.35 | 10.71 | 9.12 | 14.96 | 9.41 | 54.5 |
| dc, +0.25 V | as above | 10.14 | 11.19 | 9.47 | 15.61 | 8.98 | 55.4 |
| testmode | 9.75 us | 12.12 | 13.32 | 11.83 | 23.73 | 12.63 | 73.6 |
| startup | 1 us ramp and 3.3 us | 4.20 | 4.77 | 3.65 | 6.15 | 4.00 | 22.8 |
| model | characterisation (1.25 us of curve), 9216 model clocks | 2.30 | 2.05 | 2.05 | 3.59 | 2.18 | 12.2 |
| ring | 2 us | 2.23 | 2.15 | 2.02 | 3.35 | 1.65 | 11.4 |
| planted fault dac_polarity, dc at tt | two runs | 7.65 / 7.70 | | | | | 15.4 |
| flow (stock OpenROAD flow, no corners) | | 3.76 | | | | | 3.8 |
| logic, reset, planted fault shift_order | Icarus | 0.16, 0.01, 0.15 | | | | | 0.3 |
| core_phase, extracted vco_core (core.toml) | 64 samples | 0.72 | 0.65 | 0.70 | 0.73 | 0.70 | 3.5 |
| planted layout fault, core_phase | as above | 0.83 | 0.72 | 0.80 | 0.83 | 0.83 | 4.0 |
| offset (30 samples, and the unit_width fault), noise, stability, DRC, LVS, extraction | operating point, AC, layout checks | untimed | | | | | |

The timed runs add up to 256.9 CPU-minutes, and the whole of CI took 261.0
CPU-minutes (user and system time from `times`) and 56 minutes of wall
time on 8 cores, against a budget of 180, so the budget is missed by 81
CPU-minutes. Nine runs exceed the 12-minute limit of one run: testmode at
every corner but ss_hot (23.7 at ff_cold) and dc at ff_cold (15.0 and
15.6). On a 2-core machine CI would not finish inside its 120 minutes.
The same simulations, with the same iteration and point counts, cost 232
CPU-minutes in CI's run of the commit before (0806d6b, which stopped at the
cost table on a failed model run that printed no CPU time), and the
stage-2 part of them cost 175.2 CPU-minutes in CI's run of 8ea6bf7, so the
CPU time of one run moves by up to 40 % with the load on the host (Design
failures, section 6.11); the iteration and point counts do not. Stage 3
added about 50 CPU-minutes at this load: the characterisation in each of
the ten dc runs and the two dc runs of the dac_polarity fault, the model
bench at five corners, and the flow. The ff_cold runs cost most because
the kit's dfxtp_1 and the DAC's switching double the Newton iterations
there (Design failures, section 6.8). signoff/pending carries the budget.

## 7. Open items

signoff/pending lists every row that is not met at every corner, with its
best figure, and every part of the specification not built yet. CI prints
it after `signoff run`.

The second design of the VCO path is built but not closed. The frequency
lock cannot alias and recovers from every start, a latched replica
included, but it settles the replica 6.5 to 15 % below 30.97 MHz at tt,
ss_hot and ff_hot, for a cause not yet found beyond the integrator's
offset (Design failures, section 10.16), and at ss_cold it holds the
replica at 30 MHz with its integrator at the clamp. The resistor-coupled
ring runs over a window of about 10:1 that moves 1.6 times between the ss
and ff corners, so no corner reaches code 0.4, and with the shared divider
in triode and the ring's rate going as about I^0.77 the tuning curve bends
by 6.5 % of span at tt against 1.0 %. The model's characterisation (RV20),
the corner rows on the second design and the CI budget are the next stage,
and the redrawn core after it.
