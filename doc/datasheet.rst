=======================================
Current-telemetry ADC for SKY130
=======================================

1. Design
---------

The ADC digitises the current-sense amplifier's output of a multiphase buck
PMIC. It is a second-order continuous-time delta-sigma modulator on sky130A
with a 64 MHz clock and a 1 MHz band (oversampling ratio 32). An active-RC
integrator drives a PMOS V-to-I converter, which feeds a four-stage
pseudo-differential ring oscillator whose halves are coupled by resistors,
with a weak cross-coupled inverter pair in each stage so that the common
mode has no latched state up to 80 uA at ss_hot and 120 uA at the other
corners, above the main ring's 44 to 60 uA at full steering (Design
failures, section 11.7). Four sense-amplifier flip-flops sample
the ring's phases, kit flip-flops hold the previous sample, and four XOR
cells give the code (0 to 4). Each XOR output drives one unit of an NMOS
current-steering DAC back into the integrator's virtual grounds, so the
ring's rotation scrambles the units.

The design rests on residue suppression. The ring's tuning-curve
nonlinearity enters the loop after the first integrator and reaches the
output divided by that integrator's gain at the signal frequency,
a/(2 pi f T), about 39 dB at 101 kHz for a = 0.882 (model, tt, CI's run of
c02157a). The second design of the VCO path makes the V-to-I itself linear
to 0.013 % of its tail at tt (each side's source follows its gate through a
local loop that follows a step within 3.4 to 7.3 ns), but the whole tuning
curve now bends by about 6.5 % of span at tt, from the resistor-coupled
ring's rate (about I^0.77) and the shared divider's ring-side devices in
triode, against a budget of 1.0 % over codes 0.5 to 3.5 (Design failures,
section 10.22). The integrator keeps the bend out of the codes only where
the main ring runs steadily, above its lowest steady code (2.06 at tt,
ring_range, CI's run of c02157a). Below that code, and at -0.25 V at tt
and ff_cold, the loop runs a cycle of about 9 clocks in which the ring
slows or stops (Design failures, sections 11.8 and 11.9).

The DC transfer is set by current balance at the virtual grounds and is a
resistor ratio:

    k = 2 + Vd / (2 Iu (Rin + Rs)),   Iu = Vref / Rref,   Rref = 3.2 Rin

with Rin = 8 kohm, Rs the 100 ohm source and Vref = 0.5 V, so one code is
0.316 V and full scale (+-0.5 V differential about 0.9 V) spans codes 0.42
to 3.58. On the second design of the VCO path full scale is not converted
accurately: -0.5 V reads code 1.534 at tt (352 mV off) and 3.349 at ff_hot
(927 mV off), because it needs code 0.42, far below the main ring's lowest
steady code, so the ring stops for part of each clock and the integrator
saturates (dc at vin = -0.5 V, signoff sim at tt and ff_hot). +0.5 V is
not reached at ss_cold, ss_hot and ff_hot either, because the main ring's
ceiling (ring_ceiling 27.37, 25.01 and 26.27 MHz, CI's run of c02157a) is
code 3.42, 3.13 and 3.28, so inputs above about +0.45, +0.36 and +0.41 V
read as the ceiling there. At ss_cold the first design missed -0.48 V as
well (design review DR9), and -0.5 V was not run there on the second.

A frequency-locked range lock holds a replica path at fclk x 15/31 =
30.97 MHz, and the main divider copies its ratio, so the ring stays below
half the clock rate; span_ref sets the V-to-I span with a
switched-capacitor resistor, so that a is a capacitor ratio.

Every figure below names its view: schematic (transistors with estimated
wire loads), extracted (the drawn vco_core), or model (the real-number
model with the corner's own block parameters). Figures of the second
design of the VCO path name their run; a figure of the first design that
names no run comes from CI's run of commit 7d6f66d (``make test`` on a
clean clone). ``signoff sim signoff/adc.toml BENCH --corner C`` repeats
any of them.

2. Ports
--------

The top level is cells/adc.spice; tm_ctrl is rtl/tm_ctrl.sv. The table
lists the ports.

============== ========= ===================================================
Port           Direction Function
============== ========= ===================================================
vdd, vss       supply    1.7 to 1.9 V
vinp, vinn     input     differential input, +-0.5 V about 0.9 V, from 100 ohm
vref           input     0.5 V reference for the bias generator
clk            input     64 MHz clock, 100 ps edges
tm_sel         input     from tm_ctrl: V-to-I gates to the tester pins
ta, tb         input     tester pins, used while tm_sel is high
code0..code3   output    DAC bits; the code is their sum, read at mid-period
rst_n          input     tm_ctrl reset, active low
test_en        input     tm_ctrl: starts the test-mode sequence
tester_ready   input     tm_ctrl: the tester's source has settled
level          output    tm_ctrl: tester level A (0) or B (1)
sdo, done      output    tm_ctrl: serial counts, A then B, MSB first
============== ========= ===================================================

3. Operating conditions
-----------------------

The design is judged at five corners of process, supply, temperature and
passives, listed below.

========= ======= ====== ====== =================
Corner    Process Supply Temp   Resistors and MIM
========= ======= ====== ====== =================
tt        tt      1.8 V  27 C   typical
ss_cold   ss      1.7 V  -40 C  high
ss_hot    ss      1.7 V  125 C  high
ff_cold   ff      1.9 V  -40 C  low
ff_hot    ff      1.9 V  125 C  low
========= ======= ====== ====== =================

The powerup bench meets 10 mV at every corner in its window after the
ramp (powerup_error within 7.46 mV, at ss_cold and +0.25 V, CI's run of
c02157a). On the first design of the VCO path, codes read at ss_cold while
the lock was still settling missed 10 mV, and the lock settled about
9.8 us after the ramp there; that run was not repeated on the second
design.

4. Performance
--------------

The table gives each row of the specification with its limit, its minimum,
typical (tt) and maximum over the corners, and its view; a row read at two
inputs gives the worse of the two at each corner. A row marked open is
listed in signoff/pending with its reason. The figures are of the second
design of the VCO path, from CI's run of c02157a, and the README's results
table gives every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10

   * - Row
     - Limit
     - Min
     - Typ (tt)
     - Max
     - View
     - State
   * - function_tt, mV at +-0.25 V
     - at most 10
     - 
     - 1.68
     - 
     - schematic
     - met
   * - dc_transfer, mV at +-0.25 V
     - at most 10
     - 1.00
     - 1.68
     - 3.28
     - schematic
     - met on the schematic; open extracted
   * - dc_mismatch, mV, worst of 30
     - at most 10
     - 
     - 6.90
     - 
     - schematic
     - met
   * - noise, uVrms, .noise estimate
     - at most 50
     - 36.2
     - 41.1
     - 48.4
     - schematic
     - met
   * - power, mW
     - at most 2.8
     - 
     - 2.16
     - 
     - schematic
     - met
   * - pm_integrator, deg
     - at least 55
     - 59.9
     - 69.0
     - 70.4
     - schematic
     - met
   * - pm_common_mode, deg
     - at least 45
     - 68.3
     - 72.4
     - 79.1
     - schematic
     - met
   * - pm_bias, deg
     - at least 45
     - 51.0
     - 58.3
     - 63.4
     - schematic
     - met
   * - startup, us
     - at most 2
     - 0.53
     - 1.40
     - no value (ss_cold)
     - schematic
     - open
   * - ring_ceiling, MHz
     - at most 32
     - 25.01
     - 28.68
     - 29.94
     - schematic
     - met
   * - testmode_kvco, %
     - at most 3
     - 0.13
     - 0.48
     - 0.48
     - schematic
     - met on the schematic; open extracted
   * - sndr, dB, -3 dBFS at 101.6 kHz
     - at least 66
     - 35.6
     - 48.2
     - 60.9
     - model
     - open
   * - sndr_stretch, dB
     - at least 70
     - 
     - 48.2
     - 
     - model
     - stretch, unmet
   * - agreement, mV at +-0.25 V
     - at most 5
     - 0.76
     - 1.60
     - 1.83
     - model
     - met
   * - logic_bench, failures
     - 0
     - 
     - 0
     - 
     - RTL
     - met
   * - logic_reset, unknown outputs
     - 0
     - 
     - 0
     - 
     - RTL
     - met
   * - route_violations
     - 0
     - 
     - 0
     - 
     - routed
     - met
   * - setup slack, slow and fast, ns
     - at least 0
     - 
     - 3.52 and 8.60
     - 
     - routed
     - met
   * - hold slack, slow and fast, ns
     - at least 0
     - 
     - 0.583 and 0.139
     - 
     - routed
     - met

The model's SNDR is 48.2, 60.9, 35.6, 49.6 and 46.4 dB at tt, ss_cold,
ss_hot, ff_cold and ff_hot, and section 5 gives the causes. Agreement, the
model's mean code against the transistors' at the same corner and input,
is within 1.83 mV at every corner, the largest at ss_hot and -0.25 V. The
start-up row misses at ss_cold, where the bias current is still moving at
the end of the record. dc_transfer and testmode_kvco ask for the extracted
core, and the whole circuit still simulates the schematic core (section
9).

5. Model and characterisation
-----------------------------

model/adc_model.sv is a real-number model of the loop, run in Icarus at 32
steps a clock. The model bench first characterises the blocks at the
corner (tools/characterise.tcl, three decks through the corner's header and
the listed cells): the main ring's tuning curve at 17 levels with bias,
span_ref, the range lock and the replica running, each DAC unit's currents
and charge-equivalent edge times, the integrator's Rin, Cfb, virtual-ground
capacitance, OTA gain, loaded bandwidth and offset, and the input-referred
noise density from .noise. The model then converts 9216 clocks of a
-3 dBFS tone on the odd coherent bin nearest 101 kHz, and the SNDR is read
from 8192 codes after 1024 settling clocks with a Hann window (bins 3 to
128). The table gives the characterisation of the second design of the
VCO path at each corner (model bench, CI's run of 0446da1).

==================== ======== ======== ======== ======== ========
Figure               tt       ss_cold  ss_hot   ff_cold  ff_hot
==================== ======== ======== ======== ======== ========
Replica, MHz         28.73    27.32    24.94    30.32    26.45
Ceiling, MHz         28.72    27.37    24.99    30.33    26.44
a                    0.882    0.829    0.478    0.861    0.598
Kv, MHz/V            36.19    42.31    26.44    26.03    19.76
INL, % of span       5.20     0.79     8.86     3.89     5.27
Iu, uA               19.41    17.49    16.13    23.34    21.37
Cfb, pF              3.113    3.487    3.487    2.757    2.757
OTA gain, dB         65.7     67.0     64.6     66.3     60.7
OTA bandwidth, MHz   323.4    404.2    201.1    514.3    267.1
SNDR, dB             48.2     60.9     35.6     49.6     46.4
==================== ======== ======== ======== ======== ========

With the design's nominal values (tests/cases/model_nominal.params) the
model reads 71.4 dB (unit tests, CI's run of 0446da1). The lock settles the
replica below its 30.4 to 31.8 MHz window at every corner, so Kv and a fall
at ss_hot and ff_hot, and the tuning curve bends by 0.8 to 8.9 % of span
(Design failures, sections 10.16, 10.22 and 11.7). On the first design, at
tt, setting the DAC's fall edge equal to its rise gave 58.6 dB, and a
straight tuning curve as well gave 66.9 dB, so the tuning curve's bend set
the miss there too (section 8.9); this was not repeated on the second
design. The characterisation reads the DAC's fall edge 44 ps after its
rise at tt (model.params of CI's run of 0446da1) because its deck runs at
loose tolerances; the same deck at reltol
1e-4 read 2 ps or less on the first design (section 8.8). The curve's
readings scatter by 1.6 % because each level is read over three clocks to
hold the cost (section 8.6). The spectrum at tt and the tuning curves at
the five corners follow; both pictures are drawn by ``make plots``
(tools/model_sndr.tcl and tools/curve_plot.tcl) from the model bench's
parameter files of CI's run of 0446da1.

.. image:: model_spectrum.png

.. image:: tuning_curve.png

6. Test mode
------------

When test_en rises, tm_ctrl asserts tm_sel, which opens the
integrator-to-V-to-I gates and closes the tester gates on ta and tb. The
controller then runs the sequence below, and the tester computes
Kv = (B - A) fclk / (8 x 256 x (VB - VA)).

==== ============================== ===============================
Step Controller                     Tester
==== ============================== ===============================
1    tm_sel high, level low         set VA = -0.15 V, raise ready
2    16 clocks, then 256 counted    hold VA
     (count A)
3    level high                     drop ready, set VB = +0.15 V,
                                    raise ready once settled
4    16 clocks, then 256 counted    hold VB
     (count B)
5    done high, 22 bits on sdo      read sdo on the rising edges
                                    after done, A first, MSB first
==== ============================== ===============================

The test-mode bench runs this sequence on the core with tm_ctrl in
d_cosim; Kv from the counts is within 0.13 to 0.48 % of a direct
frequency measurement at every corner (testmode, schematic core, CI's run
of c02157a). The logic bench runs the same sequence in Icarus around the
model and checks it clock by clock (section 8). When test_en falls, the
loop of the first design of the VCO path converted again within 64
clocks: codes within 2.73 mV (-0.25 V) and 1.53 mV (+0.25 V) of the ideal
at tt (``make testmode-exit``); that run was not repeated on the second
design.

7. Power
--------

Power from vdd while converting at tt, 1.8 V and 27 C is 2.13 mW at
-0.25 V and 2.16 mW at +0.25 V on the second design of the VCO path (dc,
CI's run of c02157a). The DAC's 78 uA comes from the input source through
Rin. The table splits the first design's 1.46 mW by block from the review
benches, each run once at tt with ``signoff sim``; it was not rerun on the
second design.

=================================================== ======= ====================
Block                                               mW      Run
=================================================== ======= ====================
OTA with its common-mode loop                       0.841   ota_loop, tt
Bias generator                                      0.235   bias, tt
span_ref                                            0.254   span, tt
Clock buffers and clk_d delay line, loaded          0.033   dac_charge, tt
phase_decode and DAC driver latches                 0.030   dac_charge, tt
V-to-I, dividers, rings, samplers and range lock    0.07    the total less the
                                                            blocks above
Total while converting at +0.25 V                   1.46    dc, tt
=================================================== ======= ====================

8. Controller
-------------

tm_ctrl has a self-checking bench around the model (logic), a reset test
in Icarus (reset), and a script that takes it through the stock OpenROAD
flow on sky130hd (flow/tm_ctrl, tools/flow.tcl) with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners and a 5 % derate.
The table gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - Logic bench failures
     - 0 (count A 358, count B 666, Kv 32.08 MHz/V, nominal model)
   * - Unknown outputs after reset
     - 0 over four resets with X and random inputs
   * - Routing violations
     - 0
   * - Setup slack, slow and fast
     - 3.52 and 8.60 ns
   * - Hold slack, slow and fast
     - 0.583 and 0.139 ns
   * - Cells and area
     - 341 cells, 3719 um2

9. Layout
---------

vco_core (V-to-I, divider, ring and samplers of the main and replica
paths) is drawn by layout/vco_core.tcl in Magic from the kit's device
generators: zero DRC errors in KLayout and Magic, LVS match, 93,624 um2
(``make core``). The drawn ring nodes carry about 65 fF of wiring, so the
extracted ring runs 15.9 MHz at tt against 28.0 MHz on the schematic, and
the whole-circuit rows still simulate the schematic core.

.. image:: vco_core.png

10. Simulation cost
-------------------

CI runs every row's bench at every corner, the planted faults and the
controller's flow. The table sums the CPU time of each bench over its runs
from CI's own log (commit 0446da1, 8 cores); the README gives every run.

======================================== ============ ================
Bench                                    CPU-minutes  Longest run
======================================== ============ ================
windows, ten runs                        90.6         11.60 (ff_cold)
recover, ten runs                        60.7         7.35 (tt)
dc, ten runs with characterisation       52.2         6.33 (ff_cold)
powerup, five runs                       30.8         7.43 (ff_cold)
testmode, five runs                      30.1         8.77 (ff_cold)
starved, five runs and 60 samples        29.3         0.55
lock, five runs                          15.5         3.55 (ff_cold)
vco_curve, five runs                     12.3         3.20 (ff_cold)
model, five runs                         12.2         2.66 (ff_hot)
ring, five runs                          10.5         2.31 (tt)
ring_range, five runs                    8.3          2.17 (ff_cold)
planted faults                           7.5          3.80 (dac_polarity)
r2, 30 samples                           7.1          0.30
startup, five runs                       5.1          1.22 (ff_cold)
flow, logic, reset                       1.9          1.84 (flow)
stability, five runs                     0.1          0.03
All of CI (times)                        377.5
======================================== ============ ================

The budget is 180 CPU-minutes in all and 12 a run. CI is over the first;
its longest run takes 11.60. The CPU time of one run moves with the host's
load, while its iteration and point counts do not: the same decks and
cells took 304.5 CPU-minutes in their timed runs, and 7.90 for the longest,
in CI's run of c02157a.

11. Open items
--------------

The second design of the VCO path (frequency lock, linear V-to-I, shared
divider, resistor-coupled ring with a weak cross-coupled inverter pair in
each stage) is built and converts at every corner on the schematic, from
the benches' pre-settled start (dc_transfer within 3.28 mV, ring_ceiling
at most 29.94 MHz), from power-up (powerup_error within 7.46 mV) and after
1 us at -0.75 V (overload_recovery within 3.35 mV), CI's run of c02157a.
The ring's pairs are a departure from a ring coupled by resistors alone:
without them a main ring stopped by an overload and then driven to full
steering stayed in the common mode's latched state at ss_hot (Design
failures, section 11.7). A stopped main ring reads code 0, because each
sampler's input pair is 20 % unequal, and the lock's stall detector waits
about 0.6 us, so a ring at rest at ss_cold has time to start. At -0.25 V
the codes stay busy at ss_cold and ss_hot and mostly at ff_hot, but at tt
and ff_cold the loop runs a cycle of about 9 clocks, which the model does
not have; each 128-clock window's mean moves with its phase, by up to
3.43 mV over 41 windows (dc_windows). Under mismatch the starved main ring
reads above the code of -0.5 V in 1 of 30 samples at ss_hot
(starved_mismatch). Full scale is not converted accurately (section 1).
The lock settles the replica below its window at every corner, the main
ring does not run down to code 0.4 at any corner, the tuning curve bends
by about 6.5 % of span, and the ring's pairs hold it at rest at 2 uA at
three corners, so the model's SNDR is 35.6 to 60.9 dB and its loop
coefficient misses at ss_hot and ff_hot. At the crossed corners of the
design review the ring bench's lock pre-run did not settle at ss, -40 C,
1.9 V and at ff, 125 C, 1.9 V with high passives, and the V-to-I tail is
33 mV out of saturation at ss, -40 C, 1.7 V with low passives. Start-up
misses at ss_cold: the bias current is still moving at the end of the
record. Figures in sections 5 to 10 that name no run of the second design
are of the first. The drawn core is the first design's and fails LVS
against the second. CI costs 377.5 CPU-minutes against 180 (CI's run of
0446da1).
signoff/pending lists every open row with its best figure.
