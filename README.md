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
          100R   Rin (8k)                Cfb (2.25 pF)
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
| integrator | ota, Rin of 5 units a side, Cfb 2.25 pF a side, Cfb plates brought out | vdd vss vinp vinn outp outn vgp vgn vocm pbias fbp fbn |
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

Every figure below comes from the schematic with estimated wire loads: the
drawn vco_core is signed off alone (section 5) but is not yet simulated in
the whole circuit, and the model does not exist yet. The rows of the
specification were read from `make test` on a clean clone of commit
8ea6bf7 (CI's own run, `signoff run signoff/adc.toml`, which ended with
SIGNOFF OPEN), and `signoff sim signoff/adc.toml BENCH --corner C` repeats
any of them. The table gives each row at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt (mV, -0.25 / +0.25 V) | at most 10 | 1.74 / 1.74 | | | | | dc | met |
| dc_transfer (mV, -0.25 / +0.25 V) | at most 10, core extracted | 1.74 / 1.74 | 0.54 / 2.97 | 2.20 / 0.92 | 1.29 / 0.83 | 13.5 / 391.9 | dc | missed at ff_hot; schematic only |
| dc_mismatch (mV, worst of 30) | at most 10 | 6.90 (sample 17) | | | | | offset | met |
| noise (uVrms, .noise estimate) | at most 50 | 41.1 | 41.4 | 48.3 | 36.1 | 41.3 | noise | met |
| power (mW, -0.25 / +0.25 V) | at most 2.8 | 1.45 / 1.46 | | | | | dc | met |
| pm_integrator (deg) | at least 55 | 72.7 | 63.6 | 74.1 | 69.4 | 64.1 | stability | met |
| pm_common_mode (deg) | at least 45 | 72.4 | 79.2 | 75.6 | 68.9 | 68.2 | stability | met |
| pm_bias (deg) | at least 45 | 55.1 | 48.7 | 60.2 | 51.5 | 63.4 | stability | met |
| startup (us) | at most 2 | not measured | not measured | not measured | not measured | not measured | startup | missed |
| ring_ceiling (MHz, main at full steering) | at most 32 | 30.3 | 21.8 | 28.7 | 30.0 | 73.9 | ring | missed at ff_hot |
| testmode_kvco (%) | at most 3 | 0.17 | 1.19 | 0.08 | 0.13 | 107.3 | testmode | missed at ff_hot; schematic only |
| sndr, sndr_stretch, agreement | model rows | | | | | | model | not built (stage 3) |
| logic and flow rows | controller rows | | | | | | | not built (stage 3) |

The misses at ff_hot share one cause: the dc, ring and testmode benches
start the stage-1 range lock from the tt lock point, which aliases there,
and the lock runs away. The start-up bench now reads each quantity once a
clock and checks the replica's window at the end of the record, and the
stage-1 lock, which climbs from zero at its small step, leaves the replica
outside its window at every corner there (below 15 MHz or stopped at tt,
ss_hot and ff_cold, aliased at 64.3 and 128.1 MHz at ss_cold and ff_hot),
so no corner is measured. Three reworked locks that answer both did not
land (Design failures, sections 2.3 and 2.7 to 2.11), and signoff/pending
carries both.

Since the last landing, Cfb went from 3.0 to 2.25 pF (a = 0.941 at tt), the
dc deck runs at trtol 7 (Design failures, section 6.9), and the ring bench
drives the main path to full steering, where it runs within 0.2 % of the
replica at tt, ss_hot and ff_cold and 2.3 % below it at ss_cold (ring, CI).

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
| `make typical` | The whole circuit at tt, printing the mean codes at +-0.25 V and their error against the resistor-ratio ideal |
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
(core_phase, tt, extracted against schematic). Until a more compact ring is
drawn, signoff/adc.toml keeps simulating the schematic of vco_core.

## 6. Simulation cost

The whole-circuit transient is the costly part of every run. Each
transient deck prints its own CPU time (cpu_seconds) with its Newton
iterations and time points, and after `signoff run` the Makefile prints the
table of every run with `tools/cost.tcl`; .ci/run ends with the shell's
`times`. The figures below are read from CI's own log of `make test` on a
clean clone of commit 8ea6bf7, on this machine kind with 8 cores and one
ngspice thread a run. The table gives the CPU-minutes of each run at each
corner.

| Run | Simulated | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|
| dc, -0.25 V | 0.5 us pre-roll and 161 clocks, 3.0 us | 6.27 | 7.17 | 5.80 | 9.43 | 6.27 | |
| dc, +0.25 V | as above | 6.43 | 6.97 | 5.78 | 9.88 | 6.00 | 70.0 |
| testmode | 9.75 us | 10.92 | 11.20 | 10.35 | 16.58 | 10.73 | 59.8 |
| startup | 1 us ramp and 3.3 us | 3.45 | 3.90 | 2.93 | 5.53 | 3.63 | 19.4 |
| ring | 2 us | 1.83 | 1.88 | 1.77 | 3.15 | 1.85 | 10.5 |
| planted fault dac_polarity, dc at tt | 3.0 us, two runs | 3.70 / 3.78 | | | | | 7.5 |
| core_phase, extracted vco_core (core.toml) | 64 samples | 0.50 | 0.48 | 0.47 | 0.52 | 0.53 | 2.5 |
| planted layout fault, core_phase | as above | 0.62 | 0.53 | 0.53 | 0.62 | 0.57 | 2.9 |
| offset (30 samples), noise, stability, DRC, LVS, extraction | operating point, AC, layout checks | untimed | | | | | |

The timed runs add up to 172.6 CPU-minutes, and the whole of CI took 175.2
CPU-minutes (user and system time from `times`) and 34 minutes of wall time
on 8 cores, inside the budget of 180 with little margin. The test-mode run
at ff_cold (16.6 CPU-minutes) exceeds the 12-minute limit of one run, which
signoff/pending carries. The CI run of the commit before (c1ab6d7, the
same circuits and benches but an older start-up measure) took 186.0
CPU-minutes while another simulation job shared the machine, with the same
iteration and point counts, so the total moves with the machine's load. The ff_cold runs cost most because the
kit's dfxtp_1 and the DAC's switching double the Newton iterations a time
point at ff and -40 C, which no simulator option cuts without moving the
figures (Design failures, section 6.8). Every run also spends about 30
CPU-seconds reading the kit's models. A whole-circuit run is 897 BSIM4
devices, of which vco_core holds 314, range_lock 215 and phase_decode 136.

## 7. Open items

signoff/pending lists every row that is not met at every corner, with its
best figure, and every part of the specification not built yet. CI prints
it after `signoff run`.

The largest open item is still the range lock. It must recover from every
start at every corner, detect an alias on the replica's own edges, and
acquire from a preset in about 50 clocks, so that every bench can start
from that preset rather than from the tt lock point. Three reworks were
built and none landed (Design failures, sections 2.3 and 2.7 to 2.11). The
last recovers from vlock at vdd at tt and ff_cold, but acquires slowly at
the ss corners, runs away at ff_hot, and adds 285 devices to every
whole-circuit run, more than CI's budget can carry. The ring itself stops
below about 5 uA at ff_hot (section 4.7), and at ss_cold the loop does not
convert -0.48 V. The drawn vco_core passes its own sign-off, but its ring
nodes carry about 65 fF of wiring and run 43 % slower than the schematic,
so the whole-circuit rows still simulate the schematic. The model and the
controller's bench and flow come next.
