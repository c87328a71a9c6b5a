Design failures
===============

Each entry records a failure met while the blocks were designed, its cause
and the fix. Figures name the bench and corner that showed them.

1. Bias generator
-----------------

1.1 Operating point lost at ss_cold
   The bias bench found no operating point at ss_cold, every node NaN.
   Cause: the ready pull-down was two stacked nfet_01v8 of W=0.42 L=20, and
   the kit model returns NaN for the inner node of that stack at ss, -40 C.
   Fix: one nfet_01v8 of W=0.5 L=15.

1.2 ready low at ss_hot
   ready read 0 V at ss_hot with the bias running. Cause: the kit model of a
   single nfet_01v8 W=0.42 L=20 carries about 630 uA at ss, 125 C with 0.9 V
   across it (2.7 uA at tt), a binning artefact of that size. Fix: W=0.5 L=15,
   which gives 2.5 to 7.5 uA over the corners. The start-up trickle pfet was
   moved off the same size.

1.3 V/R loop error of 1.3 %
   vr settled 6.5 mV below vref at tt (bias bench). Cause: the five-transistor
   OTA had L=1 devices and its output sat 0.2 V from the point where its load
   mirror balances, which a gain of about 30 turns into input offset. Fix: L=2
   inputs and lvt L=4 loads; vr is now within 0.6 % at every corner.

1.4 vr 3 % high at ff_hot
   Cause: the pass device's VSG left its gate above the OTA's output range
   (the lvt pair's source sits only 0.4 V above vref there). Fix: pass device
   and copies reduced to W/L = 8/2, which lowers their gate by about 0.2 V.

1.5 DAC unit 4.2 % below Iu
   The offset bench showed a gain error of 4.4 % at tt. Cause: the DAC's unit
   source runs at a VDS of about 0.47 V, while the nbias diode ran at its own
   VGS of 0.97 V, and channel-length modulation does the rest. Fix: a wide lvt
   diode stacked on the nbias unit holds its drain near 0.42 V; the gain error
   at tt is now 0.2 %.

1.6 ncas copy out of saturation at ss_hot
   The headroom bench read -127 mV on XM9 at ss_hot, with ncas at 1.48 V.
   Widening only the ncas diode took the DAC source out of saturation
   instead (-88 mV at ss_hot with W=1). Fix: an lvt cascode in the DAC unit
   (W=2 L=0.15, still in triode) and the ncas diode at W=0.85.

1.7 nbias unit out of saturation after its enlargement
   With XM8 at W = L = 10.8 the headroom bench read -8 mV on it at ss_hot,
   because the lvt diode above it held its drain at 0.41 V against the DAC
   source's 0.51 V. Fix: the lvt diode XM8k at W=200.

1.8 Resistor units of the wrong value
   Rin, Rref and Rocm units redrawn at w=4 l=17.24 for matching gave 1.5 kohm
   (offset bench, tt: Rin 7.5 kohm, Iu 20.7 uA), because the head resistance
   of res_high_po scales as 1/w. Fix: l=18.47, back to 1.6 kohm a unit.

1.9 V/R loop margin of 42 degrees at ff_cold
   The larger pass device and input pair, taken for the gain spread, lowered
   the V/R loop's margin (stability, ff_cold). Fix: Miller capacitor 28 x 28
   and Rz at l=30; 57.9 degrees at ff_cold now.

1.10 vocm 35 mV high
   With the pass device at L=4 and its copies at L=2, channel-length
   modulation made the copies differ and vocm read 0.585 V (bias, tt). Fix:
   every copy of pg at L=4; vocm is 0.548 to 0.551 V over the corners.

2. Range lock
-------------

2.1 Alias detector tripping at the lock point
   vlock collapsed to zero in the first whole-circuit run (dc bench, tt).
   Cause: the detector was a kit inverter on vlock, whose trip point (about
   0.9 V) lies next to the lock point (0.84 V at tt), so the lock reset itself
   and started again. Fix: an NMOS follower shifts vlock down by one VGS ahead
   of the inverter, so the detector trips near 1.5 V.

2.2 Pump bench read no full codes
   The first pump check pumped up at every replica frequency. Cause: the bench
   fed free-running square waves straight into the XOR inputs, which change
   within the clock; the samplers hold their outputs for a whole clock. Fix:
   the bench samples its stand-in phases with flip-flops, as the saffs do.

2.3 Reworked lock ran away at tt
   A reworked lock (a comparator on a replica phase clocking a two-bit
   Johnson count, synchronised by two flip-flops and judged on a leaky
   integrator that trips at 34.1 MHz, with vlock preset from a copy of the
   divider pair at hold release) held the replica at 30.7 to 31.6 MHz at tt,
   ss_cold, ss_hot and ff_cold on the stage-1 bias. Merged with the enlarged
   nbias reference, whose W=0.5 L=6 copies carry about 20 % less current
   (bias bench: 1.27 uA against 1.59 uA at tt), it ran away at tt: the
   replica crossed 32 MHz, read as slow, and the pump drove vlock from 0.87 V
   to 1.26 V while the detector's node reached only 0.55 V (ring, tt, 60.9
   MHz). Widening the copies by 1.3 times did not stop it. Cause: the band
   from 32 MHz to the 34.1 MHz trip aliases without tripping, one pump step
   moves the replica about 0.6 MHz from a lock point near 31.5 MHz, and the
   comparator does not follow the replica far above the trip. Not fixed: the
   stage-1 lock was restored, and the reworked cells stay in the history.

2.4 Replica ring stops at ff_hot
   With the reworked lock the replica ring stopped oscillating at low
   current at ff_hot, every node resting near a trip point of the 0.36 V
   ring supply, and restarted only near 60 MHz, so the lock cycled through
   runaway, trip and preset (lock-range review bench, ff_hot). Open.

2.5 Down step smaller than intended
   Between windows the idle down source fell into triode, and its channel
   charge made the down step 1.04 mV against 3.42 mV up, so the replica
   settled at 30.1 MHz (ring, tt). Fix in the reworked lock: the down unit is
   steered to vdd between windows.

2.6 Preset amplifier leaking into vlock
   With its tail off, the preset pair still conducted from vlock into its
   clamped mirror and held vlock at 0.43 V (ring, ff_hot). Fix in the
   reworked lock: a transmission gate on its output.

2.7 Edge judge on current pulses stalled
   A second rework (commits on the branch of the lock rework, lock_recovery
   at tt, vlock started at vdd) read the replica's Johnson count correctly
   at 70 MHz (the comparator followed every cycle), but vdet stalled at
   0.46 V instead of tripping. Cause: the judge's up and down currents were
   switched on for 0.7 ns windows, and the drain charge of their sources set
   the packets more than the currents did (one changed bit gave +1 mV a
   clock, two gave +58 mV). Fix in the rework: packets on capacitors.

2.8 Capacitor judge on a gate threshold tripped falsely
   With packets on capacitors judged by a kit inverter, the lock recovered
   at tt but tripped at 31.5 MHz at ff_cold (lock_recovery). Cause: the
   packet level moves only about 13 mV a MHz, less than the inverter's
   trip point moves over the corners. Fix in the rework: a reference branch
   of the same build at the trip rate and a saff comparing the two once a
   clock.

2.9 Lock stuck at ss_cold
   From vlock at vdd the replica ran 36.8 MHz at ss_cold, its fastest, above
   the alias edge (33.4 MHz, where the pump turns round) and below the
   judge's 42 MHz trip, so the pump held vlock at the rail for good
   (lock_recovery, ss_cold). Fix in the rework: the trip moved to 36 MHz and
   a detector on vlock at 1.30 to 1.41 V added beside the edge judge.

2.10 Preset above the lock point at ff_hot
   The reworked lock_range run at ff_hot put the lock point at beta 0.22
   (vlock 0.70 V, 30.9 MHz), below the preset's 0.25, so the preset started
   the replica in the alias band. The ring also stops below beta 0.13 there
   (section 4.7). Fix in the rework: preset at beta near 0.14.

2.11 Third rework: slow acquisition at ss corners, runaway at ff_hot
   With the reference judge, the vlock detector, an acquisition aid (28
   more up units while the code is at most two), a 2.6 pF loop capacitor
   and the up sources steered to vss between windows, the lock recovered
   from vlock at vdd at tt (in the window after 0.8 us) and ff_cold (1.0
   us), with no false trip at lock (lock_recovery). It failed elsewhere:
   at ss_cold the replica climbed from the preset at about 1.2 mV of vlock
   a clock and was still at 24.7 MHz 3 us after the reset; at ff_hot it
   passed 31 MHz, sat at 32.1 to 33.1 MHz for 0.8 us and then ran away to
   84 MHz before the judge tripped, so the lock cycled. With a steady 9 uA
   the ring and its samplers read full codes 86 % of clocks at 31.0 MHz at
   ff_hot, so the cause lies in the pump's balance there, which was not
   measured. Not landed: three reworks have failed (sections 2.3 and 2.7 to
   2.11), the stage-1 lock stays in the design, and the reworked cells stay
   in the history, merged without their changes. This rework also adds 285
   MOS devices to every whole-circuit run (range_lock 484 against 215, and
   the comparators in vco_core), eight kit flip-flops among them, which
   cost most at ff_cold (section 6.8).

3. Integrator
-------------

3.1 Output common mode 17 mV off vocm
   Cause: the common-mode diode (W=2.5) and the loads (W=10) had different
   narrow-width thresholds. Fix: loads fingered at the diode's width.

3.2 DC gain of 55 dB
   Cause: the input pair had L=0.5 and only 0.28 V of VDS. Fix: lvt output
   stage, pair L=1 and 200 kohm sense resistors; 65.7 dB at tt (ota_loop).

3.3 Common-mode pair out of saturation at ff_hot
   Cause: the lvt pfet threshold falls to about 0.12 V there, which pulled
   the pair below standard-VT diodes. Fix: lvt diodes and loads.

3.4 Differential margin of 31 to 47 degrees at ss_cold
   Cause: a large nulling resistor put its zero past the output pole as gm2
   rose at cold. Fix: Rz about 2 kohm and Cc 0.40 pF; 59.6 degrees at
   ss_cold (stability).

3.5 Split load
   A fixed high-overdrive load with a small controlled part, tried for
   noise, turned the second stage off at tt because narrow-width mismatch
   made the fixed part exceed the pair current. Reverted.

4. VCO core
-----------

4.1 Timestep too small at a clock fall
   ngspice stopped at a breakpoint of a PULSE clock with a 1 ns delay. Fix:
   the benches start their clocks at 0.5 ns.

4.2 V-to-I output at 0.96 V at lock
   Cause: the divider's ring-side gate came from an lvt diode at 0.41 to
   0.45 V. Fix: a resistor string at about vdd/6 and a wider, longer
   divider pair.

4.3 Tuning-curve INL of 1.88 %
   Cause: the samplers pulled the ring into step near 16 and 24 MHz, and the
   divider's ring-side device sat at the edge of saturation. Fix: sampler
   input pair from W=2 to W=1, divider W=120 L=1, ring-side gate 0.30 V;
   0.70 % at tt (vco_curve), still above the 0.5 % budget.

4.4 Curved ring
   The first ring (drive 2/1 with 60 fF per node) bent by about 0.5 % on its
   own. Fix: drive 12/6 with a 3/1.5 latch, about 0.08 % with an ideal
   current feed.

4.5 No model for pfet_01v8 at L=40
   Fix: L=20.

4.6 Divider follower load at W=0.42 L=20
   The same binning artefact as 1.2 sat in the divider's follower load.
   Fix: W=0.5 L=15.

4.7 Ring stops below 5 uA at ff_hot
   Fed from an ideal current staircase with its four samplers clocked, the
   ring's swing collapses between 6 and 5 uA at ff_hot (vring 0.29 V, 26
   MHz), while at tt and ss_cold it still runs at 1 uA (ring low-current
   runs outside CI, staircase of 40 to 1 uA, 0.3 us a step). Cause: at
   125 C on the fast corner the lvt stages draw their current at so low a
   supply that their gain falls below what the ring needs. Tried, at
   ff_hot: NMOS at L=0.3 (stops at 5 uA), latches at minimum width (stops
   at 5 uA), NMOS and PMOS at L=1 (runs to 2 uA, but only 12.9 MHz at 12 uA
   at ss_cold, which leaves the lock no ceiling there), all widths a
   quarter (stops near 3.5 uA). With a steady 9 uA the ring and its
   samplers read codes as they should (p(full) 0.86 at 31.0 MHz). Open: at
   ff_hot the main ring cannot run steadily below about 26 MHz (code 3.3).
   The dc runs at -0.25 V at ff_hot met their row, but no run has looked at
   how the loop reaches the lower codes there.

4.8 Stalled ring read as 127 MHz
   On a ring resting at its trip point the clock's kickback crossed zero
   once a clock, which read as a fast ring (vco_curve, ff_hot, vlock 0.57
   V). Fix: crossings are read at +-40 mV.

4.9 Ring started from rest read 0 MHz
   On a rising staircase the main ring read 0 MHz up to 11 MHz (vco_curve,
   tt), because a ring started from rest at low current can stay stalled.
   Fix: the staircase falls, and every run starts with vlock raised by 0.6
   V for 0.1 us; falling, the ring ran down to 6.09 MHz at tt.

4.10 Sampler pulling at whole codes
   Two levels 62.5 mV apart read 23.90 and 24.26 MHz where about 1.5 MHz
   apart was expected, which gave an INL of 1.83 % at ff_cold (vco_curve);
   the same pull shows at 24.00 MHz at tt. Open, in the ring and saff cells.

4.11 V-to-I output squeezed near the top codes
   Alone at tt, the V-to-I pair's INL is 0.33 % with its output held at 0.5
   to 0.6 V, 0.49 % at 0.75 V and 1.93 % at 0.9 V, because the output-side
   drain comes close to its source near the top codes. A pair at W=40 L=2
   cut the part's INL from 0.56 to 0.35 % (scratch decks, tt), but the
   17-level INL of vco_curve rose from 0.362 to 0.468 % at tt and from
   0.405 to 0.594 % at ss_cold, so the drawn pair (W=20 L=0.5) was kept.

5. DAC and clock
----------------

5.1 Sampler stand-ins after clk_d
   The first charge bench gave -0.59 fC at tt because its fixed s edges came
   after clk_d. Fix: kit flip-flops on clk_buf stand in for the saffs, and
   the delay line was lengthened.

5.2 Run charge of 0.146 fC at ss_hot
   Cause: the two write stacks were driven unequally, sel directly and selb
   through an inverter. Fix: both data gates from matched inverters, and
   W=4 switches; at most 0.022 fC now (dac_unit).

5.3 Narrow switches
   W=0.5 switches doubled the run charge to 0.285 fC, because the common
   source moves more while both conduct. W=4 kept.

5.4 Charge figures moving with the time step
   The default tolerances could not resolve 0.1 fC. The DAC decks set
   reltol 1e-5 (unit) and 1e-4 (charge bench) with chgtol 1e-17.

5.5 clk_d too close to the code at ss_cold
   The charge bench gave -0.35 fC on two units at ss_cold with clk_d 0.1 ns
   after the code settled, because the delay cells slow down less at cold
   than the code path. Fix: a second dlygate4sd1_1; 0.077 fC now.

5.6 Input noise twice the limit
   The noise bench read 94.9 uVrms at tt and 109 at ss_cold, 97 % of it the
   flicker noise of the four DAC unit sources (nfet_01v8 W=2 L=2, 46.8 uVrms
   each at tt). Fix: the unit sources and the nbias device that they copy at
   W = L = 10.8, 29 times the gate area; 41.1 uVrms at tt and 48.4 at
   ss_hot now (noise).

5.7 Gain spread of the first cut
   The offset bench's worst sample read 9.91 mV of 10 at tt (gain-error sigma
   1.25 %), from the small DAC sources and the Iu copies. Fix: the enlarged
   sources, the pass device and its copies at W=16 L=4, the V/R pair at
   W=40 L=4 and wider resistor units; 6.90 mV worst of 30 samples now.

6. Benches
----------

6.1 Bias loop gain of -42 dB
   The first bias-loop probe read -42 dB at DC with -180 degrees. Cause: the
   probe's voltage source and current injection were wired load side first.
   Fix: the probe follows the orientation checked on a loop of known gain
   (drive side on the positive terminal, current injected into the load side).

6.2 Whole-circuit transient too slow
   A 0.2 us whole-circuit run took 124 CPU-seconds (10 CPU-minutes a
   simulated microsecond), eight times the plan's rate. Cause: about 2000
   time points a 0.2 us, each loading about a thousand BSIM4 devices, with
   every node saved. Fix: KLU, device bypass, reltol of 3e-3 in the transient
   decks and saving only the figures' nodes, which gives 49 CPU-seconds.

6.3 False V-to-I headroom at ss_hot
   The headroom bench held ptail at its tt value of 0.79 V, which at ss_hot
   drove 57 uA into the V-to-I tail where span_ref sets about 19 uA, and
   read 9 mV of margin. Fix: the bench takes ptail from span_ref, with the
   switched capacitor replaced by its T/Csc resistance.

6.4 Bias bench broken
   ngspice refused `v(xdut.vr)/25.6k` in the bias bench, and its power figure
   included the bench's loads. Both were mended.

6.5 trtol ignored in the test-mode run
   The test-mode deck cost 32.5 CPU-minutes at tt. ngspice resets trtol to 1
   for the whole circuit once any XSPICE device is present (log line
   "Reducing trtol to 1 for xspice 'A' devices"), so the deck's trtol of 20
   never took effect, and the 0.25 ns print step capped the time step. Fix:
   `set xtrtol=20` and a 1 ns tmax; 11.8 CPU-minutes at tt (testmode). The
   trapezoidal method and an xtrtol of 50 were also tried and gave wrong
   counts (kvco_error_pct of 62.7 % and 442 %), so the deck stays on gear.

6.6 ngspice's rusage reports wall time
   In this build `rusage cputime` printed the wall time of the run under
   load, so the decks read their own CPU time from ps (cpu_seconds).

6.7 saff hold figure read near the trip
   The saff bench read q falling to -0.04 V after the trip at ss_hot, where
   the trip lay at -0.07 mV. The hold window opened 1 ns after the first high
   decision, while the ramp was still within a fraction of a millivolt of
   the trip and a decision could fall either way. Fix: the window opens eight
   clocks (2 mV) past the trip; q then holds at 1.64 V or more at tt, ss_cold
   and ss_hot (saff).

6.8 ff_cold runs cost twice the other corners
   The dc and test-mode runs cost about twice as much at ff_cold. The extra
   cost is Newton iterations a time point (12.6 against 6.7 at tt, dc, first
   1 us), not time points. Block pieces alone show it comes from the kit
   dfxtp_1, whose special_nfet_01v8 devices double the iterations at ff and
   -40 C, and from the DAC switching on clk_d. No simulator option cuts it
   without moving the figures (tmax 2 ns, trtol 10 and 40, reltol 5e-3 and
   1e-3, trap, bypass off, vntol, gmin). Open.

6.9 clk_d placed early
   With trtol 20 the time step stepped over the delay line's edge, and clk_d
   rose 0.66 ns after the clock in 14 of 21 clocks against about 0.98 ns in
   the rest, so the latch of DAC unit 0 passed a code glitch in 2 of 16
   clocks at tt and 4 of 16 at ff_cold (dc, 0.4 us piece). Fix: trtol 7 in
   the dc deck, which places every clk_d edge at 0.97 to 0.99 ns at about
   the same cost (dc at -0.25 V, tt: 341 against 335 CPU-s).

6.10 A looser reltol moves the codes
   reltol 5e-3 cut the iterations at tt but moved error_mv by 2.0 mV (dc,
   tt), because one code decision moves the triangular mean by up to about
   5 mV. Not used.

6.11 CPU time depends on the machine's load
   The same dc run at tt took 280 CPU-s at a load of 2 and 335 at 10.7. Fix:
   each whole-circuit deck prints its Newton iterations and time points
   beside cpu_seconds, and the cost table lists them.

6.12 A meas with an expression in from or to voids the run
   vco_curve at tt gave no figures when a meas took its window from an
   expression. Fix: the time is computed into a vector first.

6.13 Cost table stopped on a failed command bench
   In CI's run of 0806d6b the model bench failed at ff_hot, as the stage-1
   lock runs away there, and exited without a CPU time, so the cost table
   refused its command.log and CI failed after a SIGNOFF OPEN. Fix: every
   command bench prints its CPU time whether it succeeds or not
   (measure::timed_run), and a test covers a refused run.

6.14 ngspice's Error lines were never caught
   The command benches' log check matched "Error" followed by \b, which a
   Tcl regular expression reads as a backspace, not a word boundary, so a
   line such as "Error: no such vector" passed unnoticed unless another
   pattern matched it (tests of deck.tcl). Fix: \y, with a test of a plain
   Error line; a measure that a deck gives its own value first is named in
   the bench's may-fail list.

7. Layout
---------

7.1 Wire estimates fail LVS
   LVS refused the schematic with ideal elements (the first block check,
   divider). Cause: the wire-estimate capacitors in the cells. Fix: `make
   layout` writes the LVS schematic from the core's cells without them.

7.2 Resistors lost on GDS write
   res_high_po read back from the GDS as res_generic_po (LVS of divider and
   vtoi). Running Magic's DRC in the script switched the output style, so a
   GDS written afterwards in the same session had no RPM layer. Fix: the
   script runs no DRC, and signoff runs it.

7.3 Capacitor spacing
   Magic's capm.11 rule (1.34 um from a MIM to foreign metal3) failed on the
   capacitors' own terminal pads and then on neighbours 1 um apart. Fix:
   1.65 um of pad clearance and 1.5 um between capacitors.

7.4 Ring node wiring
   The first full cell carried 174 fF of wiring on each ring node
   (extraction, tt): full-width tracks at 0.6 um pitch stretched along a 390
   um sampler row. A 1.2 um pitch with spacing by well brought it to 93 fF,
   two sampler rows to 79 fF, and the ring capacitors over the gate channel
   to 65 fF; a 1.8 um pitch made it worse (67 fF). The main ring went from
   10.3 to 15.9 MHz at tt, against 28.0 MHz on the schematic (core_phase).
   Open: a compact ring is needed before the extracted core can serve the
   dc and test-mode rows.

7.5 Strict decode failed a good layout
   A decode that rejected every sample word out of ring order failed the
   first layout at ff_hot (40 of 128 words, step error 0.16, core_phase).
   Fix: a word out of order is read as the nearest ring state, and the steps
   still sum to the true rotation over the window.

7.6 A refusing post is not a catch
   A post that refused mostly-bubbled words gave the layout fault no value,
   which signoff does not count as caught (first full run of core.toml,
   faults FAIL). Fix: the post always reports its figure.

7.7 A .param is not a vector in .control
   core_phase's tran got a stop time of 0 at tt, because a .param is not
   visible as a vector inside .control. Fix: let vectors.

7.8 Second pass: ring-node wiring still three times the target
   A second pass of the layout, drawn on the reworked lock's ring, divider
   and core cells (not landed, with section 2.11), placed each ring stage
   beside the sampler that reads it. Three attempts (stage-and-sampler
   slices; the sampler pair inside the stage; the drive NMOS as two W=6
   devices) brought each ring node's wiring from 65 fF to 37 to 40 fF (45
   fF on the comparator's node 0), against a target of 10 to 15 fF. Of
   each node's total, 26 fF lies inside its own slice, 7 fF of it in the
   kit devices' own source and drain metal. With vlock at vdd the extracted
   core then reaches only 25.3 MHz at ss_cold (core_phase), below the 31
   MHz ceiling. Open: hand-interleaved devices would be needed.

7.9 Sampler held high at ff_hot
   In the second pass clkb ran beside sa only (6.0 fF against 0 on sb), and
   every sample read 1111 at ff_hot (core_phase, extracted, step error
   4.61). Fix: the sampler's tracks mirrored about clkb (6.2 and 6.3 fF).

7.10 Replica slower at ss_cold
   In the second pass the ptail spine rose beside the V-to-I output of the
   main column only, and the replica ran 1.32 % slow (core_phase, ss_cold,
   extracted). Fix: every spine runs equally high in both columns (0.30 %).

7.11 Two-finger devices failed LVS
   Below a minimum length the kit's generator puts the gate contacts of
   alternate fingers top and bottom, so one finger's gate floated. Fix: two
   one-finger devices.


8. Model and characterisation
-----------------------------

8.1 OTA rail clipped on the wrong quantity
   Clipping the OTA's target A (vg - Vos) at the rail limited the output's
   slope to the pole frequency times 1.1 V, so vg sat at 31 mV and +0.25 V
   read code 2.714 against 2.790 (model, nominal parameters). Fix: the
   output is clipped and held at the rail.

8.2 Runge-Kutta too slow
   A Runge-Kutta step at 32 steps a clock took about 4 ms a clock in vvp,
   43 s for the 9216 clocks of one SNDR. Fix: exact step matrices, about
   1 ms a clock.

8.3 String parameters in Icarus
   Icarus 13 does not bind a string parameter of the model to a parent's
   parameter ("Unable to bind variable"), so neither the model's bench nor
   the controller's bench built. Fix: the parameter file's path comes in as
   the macro MODEL_PARAMS.

8.4 First OTA bandwidth of 1.17 GHz
   The output over the input inside the closed integrator picked up Cfb's
   feedthrough (characterise, tt). Fix: a driven copy of the integrator
   loaded by a third copy's Cfb plates; it reads 334.7 MHz against 345 MHz
   from ota_loop.

8.5 DAC deck too costly
   The first DAC deck switched the four units in turn at a 20 ps step and
   cost 86 CPU-seconds (characterise, tt). Fix: a source pair for each unit,
   all units switching together, and a 0.5 ns step; 6 to 9 CPU-seconds.

8.6 Tuning-curve readings scatter by 1.6 %
   A level read over three clocks scatters by 1.61 % rms against a 16-clock
   reading of the same level, because the samplers' kickback moves each
   ring crossing by up to 1 ns (characterise, tt). Three estimators were
   tried: least squares over the eight phases (1.61 %), clock-phase terms in
   each window (0.53 to 0.75 % at four clocks, but 1 % shifts near whole
   clock ratios), and a clock-synchronous quadrature phase (1.03 to 1.82 %).
   About 50 clocks a level would reach 0.1 %, some 13 CPU-minutes at tt.
   Open. A cubic fit through the same readings gives the model nearly the
   same SNDR (58.1 against 58.6 dB at tt, both with the DAC's fall set
   equal to its rise), so the scatter is not what limits it.

8.7 Whole-run lock fit gave a 24.5 MHz ceiling
   Fitting the replica's rate against vlock over the whole run took in the
   settling of bias and span_ref, and read a 24.5 MHz ceiling at ss_cold
   (characterise). Fix: the fit runs over the staircase only, and the
   ceiling is the main ring's rate over the replica's at full steering,
   times the replica's final rate.

8.8 DAC edges read at their mid-point
   The model places each DAC step at one time, so the step must carry the
   edge's charge. Read at the mid-point of the p - n current, the rise and
   fall differed by 7 ps at tt; read as the time of the step with the same
   charge, they differ by 44 ps (1.295 against 1.339 ns, char_dac, tt).
   Fix: charge-equivalent times, which moved the model's SNDR at tt from
   58.2 to 56.4 dB, HD2 at -57.5 dBc. Integrated over whole clocks, the p
   side of char_dac carries 0.61 and 0.88 fC more than Iu T in its one-
   clock runs (CI's run of 7d6f66d), while the review bench dac_charge
   reads 0.0081 fC a run. The cause is the characterisation deck's
   tolerances, not the circuit: the same deck run by hand with reltol 1e-4
   and chgtol 1e-17, as dac_charge is, reads 0.003 and -0.001 fC (66 CPU-
   seconds against 10), with reltol 1e-4 alone 0.048 and 0.040 fC (19 CPU-
   seconds), and with chgtol 1e-17 alone 0.016 and 0.003 fC (30 CPU-
   seconds), all four units switching together. Open: char_dac is to take
   the tighter tolerance, which the model's SNDR and agreement in CI must
   then confirm; this was found after CI's last run and is not in the
   design yet.

8.9 Model SNDR of 56.4 dB at tt
   With the corner's own parameters the model reads 56.4 dB at tt (model,
   tt), against 71.4 dB with the design's nominal values. Setting the DAC's
   fall equal to its rise, as the tighter characterisation of section 8.8
   would, gives 58.6 dB (HD2 -61.0 dBc); a straight line through the tuning
   curve as well gives 66.9 dB. The tuning curve's bend at the lock point
   (INL 1.26 % of span over codes 0.9 to 3.1 with the lock running, against
   0.548 % at vco_curve's forced 31 MHz) sets the row's miss. Open, with
   the tuning-curve INL budget.

9. Controller
-------------

9.1 Reset test counted known outputs
   The first reset test reported three unknowns at the first edge after
   reset while printing them as 0, because the outputs were read through a
   vector initialised in its declaration inside an automatic task, which
   Icarus did not evaluate again (reset). Fix: each output is tested
   directly.

9.2 Pin access done twice
   The stock flow took 306 CPU-seconds, 190 of them in pin access, which
   detailed routing repeated after global routing (flow). Fix:
   -no_pin_access through DETAILED_ROUTE_ARGS, the same clean route in 185
   CPU-seconds.

9.3 Associative arrays in Icarus
   The logic bench's count of ones a clock did not elaborate as an
   associative array (logic). Fix: a fixed array over the bench's
   20,000-clock limit.

10. Second design of the VCO path
---------------------------------

10.1 Packets reset into a resistor-fed level
   The frequency lock's first integrator returned the b plates of its
   packet capacitors to a resistor-fed common-mode level. Each return step
   dumped C vq into that node and moved it by about 50 mV, so the packets
   were not exact and vlock collapsed (lock, tt). Fix: the integrator's
   input sits at vss, and the b plates rest on vss between packets.

10.2 Stall detector reset by a one-gate pulse
   The first stall detector was emptied by an edge pulse one dlygate delay
   (about 0.4 ns) wide, which missed edges, so it fired on a running loop
   (lock, tt). Fix: two timers, each emptied by one level of the
   comparator's output.

10.3 Lock comparator stuck at ff_hot
   The replica swings only 0 to 0.5 V at ff_hot, and the comparator's NMOS
   mirror loads needed more VGS than the pair's source left them (lock,
   ff_hot). Fix: lvt loads, W = 4 um, L = 1 um.

10.4 Stall detector tripped during acquisition
   The upper-half sensor on vlock, a long nfet against Iu/16, switched at
   0.7 to 0.8 V, inside the lock's normal range, so the detector fired
   while the loop acquired (lock, ss_cold). Fix: an lvt PMOS sensor tied to
   the integrator clamp's reference, 0.15 V below the clamp.

10.5 Lock point 5.5 to 10 % low
   The first frequency lock settled the replica at 27.7 to 29.3 MHz against
   30.97 MHz at every corner where it ran (lock, five corners). Run open,
   the clock packet read 3.4 % short and the replica packet 1.3 % short,
   which explains only 2.4 % of it.

10.6 V-to-I follower loop too slow
   The first local loop of each V-to-I side (1 uA of follower bias into a
   0.4 pF Miller capacitor) took over 50 ns to follow a 0.3 V step (scratch
   step run, tt). A diode load on its second stage before that let the
   current run away at ff_hot. Fix: Ib of about 3.5 uA, a 16 uA current
   source as the second stage's load and a 32 fF Miller capacitor; a 0.16 V
   step now reaches 90 % in 3 to 5 ns.

10.7 Span loop margin with two 80 uA tails
   With both V-to-I tails of 80 uA on ptail, the span loop's phase margin
   fell to 14 to 45 degrees (span_ref with two vtoi loads, scratch runs).
   Fix: tail units of 25 um2 and a 5 pF servo capacitor, 53 to 73 degrees.

10.8 Ring kickback held the divider's level shift up
   With vlock at vss the replica divider's ratio stopped falling near 0.17,
   because the samplers' kickback through the ring held vd up behind a weak
   follower load (r2, tt). Fix: a follower load of about 12 uA.

10.9 Divider in moderate inversion
   At the 80 uA tail the divider's pairs (pfet_01v8_lvt W = 160 um,
   L = 2 um) are in moderate inversion, so their ratio depends on the
   current: at tt, at one vlock, 0.095 at 10 uA, 0.14 at 40 uA and 0.18 at
   80 uA (headroom sweep). Weak inversion at this current would need a W/L
   of about 1300, whose gate capacitance puts a pole inside the loop.

10.10 Ring PMOS at L = 0.35 um stalled the ring at ff_hot
   With pfet_01v8_lvt at L = 0.35 um the resistor-coupled ring's PMOS leaked
   0.94 uA at zero gate drive at ff_hot, its trip point sat at 0.9 of vring
   and its stage gain at 1.4, so it stopped below 8 uA (ideal feed, ff_hot).
   Fix: L = 1 um.

10.11 Wider ring stages latched early
   Stages of 8/1 and 4/0.35 latched from rest at 30 uA at ss_cold (ideal
   feed). Fix: PMOS 4/1 and NMOS 2/0.5.

10.12 Ring started at its trip point latched
   Started at the trip point with a small kick, the ring latched from 40 uA
   at ss_cold and 60 uA at ff_hot. Started from rest with its feed released
   from 0 V it runs to 60 to 100 uA (ideal feed). Fix: ring_range starts
   every level from rest.

10.13 Ring starved by the divider at rest
   A resistor-coupled ring at rest sits at its trip point and needs vring of
   about 0.82 V (tt), 0.89 V (ff_cold) and 1.13 V (ss_cold) to draw even a
   small current, while the divider's ring-side gate sat near 0.2 V, so its
   ring-side device left saturation and the ring never started at low
   current (ring_range: ff_cold stopped already at mid-scale, tt below
   19 uA).

10.14 ngspice parses a list of values as a subtraction
   `compose values 0.0 -0.2` gave one value of -0.2 (ring_range). Fix: each
   element is set on its own. `reset` also drops the save list, so every
   reset is followed by its save.

10.15 Lock packets four times too small
   The second lock's first packets assumed about 8 fF a unit capacitor; the
   kit's 2 um x 2 um unit is about 4 fF, and the packet level sat at 0.21 V,
   so the integrator moved at 0.25 V/us and had not settled after 6.5 us
   (lock, tt). Fix: Cint from 5.5 to 3.6 pF and the packet level's follower
   gate on a 1.14 V tap, vq 0.437 V at tt.

10.16 Lock point still 6.5 to 15 % low
   With comparator hysteresis, the higher packet level and a second filter
   pole, the replica settles at 28.9 MHz (tt), 26.2 (ss_hot), 30.6 to 30.9
   (ff_cold) and 27.4 MHz (ff_hot) against 30.97 (lock, four corners). The
   comparator gives one edge a replica cycle at every corner (the bench
   counts them), so chatter is not the cause. The integrator's input sits
   about -4.9 mV off vss, which each train's charge carries with opposite
   sign (2 Vos/vq, about 2 % at tt); a further 4 % at tt, 11.5 % at ff_hot
   and 15 % at ss_hot does not depend on vq and is not explained. Open.

10.17 Lock at ss_cold held at its clamp
   At ss_cold the lock held the replica near 30 MHz with its integrator at
   the clamp, and started from vss the ring did not run at any vlock up to
   about 0.9 V (lock, ss_cold). The whole-circuit benches therefore start the
   lock pre-run from the top of its range, from which the lock bench settles
   at every corner. A ring at rest at ss_cold does start from a vlock of
   about 0.95 V, given time (section 11.3), and half of the clamp figure came
   from the comparator's output stage (section 11.4).

10.18 False stall on a slowly running ring
   With 60 ns timers the stall detector fired while the ring started slowly
   at tt and at ss_cold, and pulled vlock from 0.81 to 0.68 V (lock, tt).
   Fix: timers of about 250 ns with 0.3 pF capacitors, since pfet_01v8 has
   no model at L = 32 um. One false trip remains at tt.

10.19 V-to-I side loop open at code 3.5 at ss
   At ss Itail x Rdeg is about 0.305 V, below the 0.32 V that the headroom
   bench applies at code 3.5, so the dump side's Rdeg current reversed, its
   sense device ran short and the side's loop saturated (headroom, ss_cold
   -116 mV, ss_hot -154 mV). Fix: about 3.2 uA fed into each source node
   from ptail, Ib of 0.6 uA, sense devices W = 1 um, L = 2 um; 320 to 617 mV.

10.20 Main path 1.3 to 3 % below the replica
   The off side's sense device leaked 1 to 3 uA at full steering (scratch
   deck, five corners). Fix: the smaller Ib and sense device of 10.19, -0.44
   to -0.87 %. The rest is the tail's channel-length modulation, and at ff
   full steering at 0.5 V barely exceeds Itail x Rdeg.

10.21 R2 search on a dc map
   At dc, span_ref's switched-capacitor node floats to vdd, so a dc map of
   the replica against vlock gave a meaningless tail (r2, tt). Fix: a secant
   search in short transient runs from vdd/2, with ngspice's evaluation of
   every branch of an if guarded against division by zero.

10.22 Tuning curve bent by 6.5 % of span
   On the resistor-coupled ring and the shared divider the curve leaves its
   best line by 6.5 % of span at tt over the running levels (concave, with
   the ring stopped below about 8.7 MHz) (vco_curve, tt, read from the
   levels after the post refused). The ring's rate goes as I^0.75 to I^0.79
   and the divider's ring-side devices are in triode at every corner
   (headroom, -141 to -261 mV). Open.

10.23 Folded divider, not kept
   Folding the divider's ring-side output through NMOS and PMOS mirrors,
   with pairs of W/L 1280, kept the pairs saturated at tt, ss_cold and
   ff_cold (+68 to +242 mV) and held beta flat to about 1 % from 5 to
   110 uA near beta 0.45, but near 0.9 beta still fell 23 to 34 %, and at
   ff_hot the dump-side diode stopped beta below 0.59 while the lock needs
   about 0.30, so the replica could not be brought down to 31 MHz (headroom
   and ring_range, five corners, branch 2c-ringdiv). Not merged; the
   design keeps the unfolded shared divider.

10.24 Bias not settled at ss_cold in the start-up record
   On the second design the start-up bench read the bias current at ss_cold
   still moving at the end of the record (last sample 0.496 against a
   final-window mean of 0.444), so the row has no value there (startup,
   ss_cold, CI's run of 4c839c4); the other corners settle in 0.54 to
   1.41 us. Open, not traced.

10.25 Test-mode error at ff_cold and ff_hot
   The test-mode VCO gain misses the direct measurement by 99.9 % at ff_cold
   and 4.99 % at ff_hot, while tt, ss_cold and ss_hot read 0.12 to 0.45 %
   (testmode, CI's run of 4c839c4). Open, not traced.


11. Start from power-up
-----------------------

11.1 No bench started the converter from power-up
   Every whole-circuit bench started from a settled state: the integrator
   balanced by .ic, the main ring seeded on phase 0, and the lock in the
   state that its pre-run reached from the top of its range with the
   replica's stages out of step. No ring ever had to start from rest, and
   the loop never had to leave a rail. From a 100 ns supply ramp with no
   initial condition the converter read -0.25 / +0.25 V with errors of
   312.5 / 2.29 mV (tt), 59.3 / 486.5 (ss_cold), 882.8 / 382.8 (ss_hot),
   1.36 / 1.53 (ff_cold) and 868.2 / 339.9 mV (ff_hot) (powerup, branch
   run). Fix: the powerup bench and its row powerup_error, which start the
   whole circuit from the ramp at every corner.

11.2 Stopped main ring read as a high code
   A main ring at rest gives its four samplers equal inputs, near 0.1 V and
   within 1.5 mV of each other. With an even input pair each decision was
   set by the one before, so the samplers changed state on most clocks and
   the decode read 1.24 to 4.00 over the five corners, and 0 to 1.24 in 30
   samples at tt, 9 of them above the code of -0.5 V (starved). A loop at
   its low rail then kept the DAC sinking from vgp and the ring starved.
   Three input pairs with a designed offset were run. At 30 % unequal (trip
   +0.18 to +0.22 V) every stopped ring read code 0, but the whole circuit
   at -0.25 V moved to 7.75 mV (ss_hot) and 8.66 mV (ff_hot) from the
   pre-settled start, and agreement to 10.5 and 10.6 mV. At 10 % unequal 9
   of 60 samples at tt and ss_hot still read above the code of -0.5 V. Fix:
   xia 20 % wider than xib (trip +0.13 to +0.16 V); the worst of 60 samples
   reads 0.197 (tt), and -0.25 V reads 4.34 mV (ss_hot) and 4.48 mV
   (ff_hot) off with agreement 1.67 and 6.54 mV (dc, signoff sim). The
   agreement at ff_hot is over its 5 mV (section 11.5).

11.3 Ring at rest discharged by the stall detector at ss_cold
   From a supply ramp neither ring ran at ss_cold. The bias brought the tail
   up only 3.6 us after the ramp, the integrator then rose at about
   0.9 V/us, and the stall detector fired when vf crossed 1.12 V while
   vlock, behind the filter, was at 1.03 V. There a ring at rest needs
   0.55 us to start, against under 0.1 us at 1.15 V (replica path alone,
   fixed-vlock scratch runs from the trip point with a 1 mV kick). A native
   level shift in the divider (nfet_05v0_nvt) started the ring at every
   corner but put the clamp far above the flat top of the ss_cold rate, so
   from vdd vlock fell at about 0.09 V/us with the replica at 33 to 34 MHz
   and the pre-run could not settle. It was not kept. Fix: the stall level
   reaches its gate through 320 kohm and 1.8 pF, about 0.6 us, so the
   integrator rests at its clamp long enough for the ring to start. A
   latched replica is recovered about 1 us later than before.

11.4 Lock comparator output at the inverter's threshold
   In one ss_cold mismatch sample xc5 (W = 2 um) left cs at 0.70 V, at the
   threshold of the inverter after it, so cmp never toggled while the
   replica ran at 30 to 33 MHz, and the stall detector fired four times in
   5 us. At nominal cs fell only to 0.44 V. Fix: xc5 at 4 um, and cs falls
   to 0.05 V. With this change alone the ss_cold lock point in the pre-run
   moves from 30.07 to 29.3 MHz, so the earlier figure came from the
   half-switched output (lock pre-run, ss_cold, scratch run).


11.5 Agreement at ff_hot and -0.25 V over 5 mV
   At -0.25 V the loop does not settle into busy codes about 1.21 at any
   corner. It runs in a cycle of about 10 to 15 clocks, with runs of code 0
   and bursts of codes 3 and 4, while at +0.25 V the codes stay at 2 to 4,
   mostly 3 (code records read clock by clock from dc runs with signoff
   sim: -0.25 V at all five corners on the present cells, +0.25 V at
   ss_cold on the present cells and at all five corners with repair (4)
   below). The mean of that cycle moves by several mV with small changes
   elsewhere. At ff_hot it reads code 1.224, 4.48 mV off the ideal, against
   the model's 1.2034, so the agreement is 6.54 mV (the same as CI's run of
   4c20ff8). Earlier runs at this point read 4.64 mV before the
   power-up repairs (CI's run of 4c839c4), 5.93 and 7.99 mV with the lock's
   changes and the even sampler pair, 7.30 mV with a 10 % unequal pair and
   10.6 mV with a 30 % pair, so the margin of 0.36 mV that was met came from
   the same cycle.
   Code 1.21 leaves the main path about a tenth of its tail, and the loop's
   step of about 0.22 V a clock for each code of error (2 Iu T / Cfb) takes
   vo past the V-to-I's cut-off. There the iout side's Rdeg current reverses
   by more than xib feeds, its sense device starves, zb runs to vdd and the
   main current falls below 1 uA. When vo comes back the current returns
   only about two clocks later, near vo = 0, and the ring restarts with a
   burst of high codes. At ff_hot vo swings from -1.21 to +0.43 V, into the
   OTA's rail, and the virtual grounds read -4.18 mV on average over the
   window. At tt vo swings from -1.12 to +0.55 V, zb reaches 1.80 V, the
   ring stops with vring at 0.58 V, and the virtual grounds read -0.39 mV
   (reruns of the composed dc decks at ff_hot and tt with the V-to-I's and
   the ring's nodes saved).
   The model has none of this. Its curve is read over +-0.5 V and held at
   its ends, and its loop stays in codes 0 to 2. Neither a curve extended
   to +-1.1 V with the ring stopped below -0.6 V nor a lag of 5 to 40 ns on
   the model's control moved its mean out of 1.2034 to 1.2039 (model alone,
   on the ff_hot parameters of the run above), because its OTA is linear up
   to its rail.
   Four repairs of the V-to-I were run, and none was kept. The first three
   were reruns of the composed deck at ff_hot and -0.25 V from the lock
   pre-run state of the present cells.
   (1) A PMOS clamp on za and zb (W = 1 um, L = 0.5 um, gate at nb) held
   zb at 1.55 V, but yb still fell to 0.07 V and the current still
   returned two clocks late. The cycle stayed (vo -1.11 to +0.43 V) and
   the error read 1.61 mV.
   (2) The source-node feeds xia and xib at W = 8 um instead of 4 gave
   1.67 mV, with the cycle in place (vo -1.18 to +0.33 V).
   (3) A keep-alive source of about 1.6 uA from ptail into iout quieted the
   loop for most of the window (0.89 mV), but bursts of the cycle remained
   (vo down to -1.01 V). On the starved bench at ff_hot it read code 0 at
   nominal, but 1 of 30 samples read 0.420, above the code of -0.5 V
   (starved, ff_hot, 30 samples, signoff sim on a scratch copy). The
   present cells were not run with samples at ff_hot.
   (4) A native follower (nfet_03v3_nvt, W = 4 um, L = 0.6 um) from vdd to
   sb with its gate on zb kept the iout side's loop closed past cut-off.
   At ff_hot the loop then stayed in codes 0 to 2 (vo -0.75 to -0.01 V),
   and -0.25 V read 1.07 mV with agreement 0.91 mV. The cycle remained at
   the four other corners, and ff_cold at -0.25 V moved from 0.16 to
   7.14 mV with agreement 7.45 mV (dc, five corners at +-0.25 V, signoff
   sim on a scratch copy).
   At tt zb still reached 1.80 V with the follower in place, because with
   its source near 1.45 V its threshold keeps it off below vdd, so there
   the catch never acted (rerun of the composed dc deck at tt, -0.25 V,
   with the follower). The other three corners were not probed. The main
   ring from rest starts only above code 2.19 (tt), 1.34 (ss_cold), 0.75
   (ss_hot), 3.91 (ff_cold) and 2.26 (ff_hot) (ring_range, CI's run of
   4c20ff8), so at four corners a ring that stops at -0.25 V restarts only
   at a higher code. Open: a catch that holds the iout side's loop closed
   at every corner, and a ring that keeps running at a tenth of its tail.

11.6 Conversion at -0.25 V under mismatch at ss_cold
   The cycle of section 11.5 also runs under mismatch (dc, samples 1, 2
   and 6 read clock by clock), and its mean moves further. In six
   fixed-seed samples at ss_cold both rings started from power-up and the
   converter read codes 1.215 to 1.284 at -0.25 V and 2.812 to 2.836 at
   +0.25 V, with errors of 1.67 to 23.3 mV and 7.76 to 14.5 mV (powerup,
   ss_cold, 6 samples, signoff sim). From the pre-settled start the same
   samples read 1.13 to 25.2 mV at -0.25 V and 0.77 to 4.95 mV at +0.25 V
   where the lock pre-run settled, and in samples 3 and 4 it did not
   settle within its 7 us (30.33 MHz with vlock moving 2.15 mV over 31
   clocks, and 31.81 MHz with 8.68 mV) (dc, ss_cold, 6 samples, signoff
   sim). No row of the specification holds +-0.25 V under mismatch, whose
   row is held at mid-code (dc_mismatch, 6.90 mV). Open, with section
   11.5.

11.7 Main ring latched after an overload at ss_hot
   After -0.75 V for 1 us the converter at ss_hot read code 0 in every
   clock at +0.25 V (882.8 mV off), while tt, ss_cold, ff_cold and ff_hot
   recovered (recover, signoff sim). A shortened rerun of the composed
   recover deck at ss_hot (0.4 us at -0.25 V, 0.5 us at -0.75 V, then
   +0.25 V) with the ring's nodes saved showed the cause: as the integrator
   crossed to full steering the main ring left its weak running state and
   settled with both halves of each stage equal, stages 0 and 2 at 0.052 V
   and stages 1 and 3 at 0.814 V, vring 0.943 V. That is the common mode's
   latched state, which R gm far above 2 leaves stable. The ring alone,
   started in it from an ideal feed, stayed latched from 30 uA at ss_hot and
   from 50 uA at tt, ss_cold, ff_cold and ff_hot, up to 120 uA, while from
   rest it ran at 30 uA everywhere. The main ring draws 44 to 60 uA at full
   steering, so a ring that stops and is then driven hard can stay there at
   every corner; at ss_hot the loop's fast swing took it there. No bench
   had asked, because the old overload run started from the pre-settled
   state, the starved bench holds the V-to-I at -0.6 V, and ring_range
   starts every level from rest (section 10.12).
   Latch breakers tried on the ring alone, started latched at 30 to 120 uA
   and from rest at 2 to 120 uA, at five corners:
   (1) Cross-coupled inverter pairs on each stage, W/L 0.42/2: the latch
   broke at 30 uA at ss_hot but held from 50 uA at four corners and from
   80 uA at ff_cold.
   (2) The same at 0.42/1: it held from 50 uA at ss_hot and from 80 uA at
   the other corners.
   (3) At 0.7/1: it held from 80 uA at ss_hot and ff_hot and at 120 uA at
   tt.
   (4) Stacked NMOS and PMOS pairs that pull a node only while both halves
   agree, W/L 2/1: it held from 80 uA at ss_hot and at 120 uA at tt,
   ff_cold and ff_hot, and elsewhere the ring ran from the latched start
   with a reduced swing.
   (5) At 1/1, a quarter of the stage's drive: the latch does not hold at or
   below 80 uA at ss_hot and 120 uA at the other corners. Kept.
   The pairs lower the rate at a given current by 15 to 19 % and at 2 uA
   hold a ring at rest with its halves apart at tt, ss_cold and ss_hot.
   They also lower the main ring's ceiling at full steering to 27.37,
   25.01 and 26.27 MHz at ss_cold, ss_hot and ff_hot (ring_ceiling, CI's
   run of c02157a), codes 3.42, 3.13 and 3.28, below the 3.58 of +0.5 V,
   so inputs above about +0.45, +0.36 and +0.41 V read as the ceiling
   there. The documents kept the +0.5 V figures read before the pairs
   (48.0 mV at ff_hot) until they were set against the ceiling; they now
   give the ceiling.
   The shortened deck then restarted at ss_hot (22.9 MHz), and the recover
   bench read 0.53 to 5.55 mV at +-0.25 V at all five corners (recover,
   signoff sim). The replica now runs at the whole tail at every corner,
   where before it latched at ff_cold (ring_range). The lock pre-run settles
   the replica lower: 28.81 (tt), 27.51 (ss_cold), 25.35 (ss_hot), 30.01
   (ff_cold) and 26.44 MHz (ff_hot), against 28.97, 29.30, 26.49, 30.15 and
   27.12 MHz.
   The pairs cut Kv at ff_cold by 5.5 % (25.47 against 26.94 MHz/V), so
   the model's a falls there from 0.819 to 0.774, below 0.8; pairs of 0.7/1
   gave 0.787 (model, signoff sim). Cfb at 3.14 pF instead of 3.39 pF at tt
   (w = l = 39.5 um) gave a = 0.816 (tt), 0.970 (ss_cold), 0.688 (ss_hot),
   0.834 (ff_cold) and 0.604 (ff_hot), but its larger step per clock moved
   the cycle of section 11.8 so that -0.25 V read 10.49 mV at ff_hot both
   in the powerup bench (3.66 mV with the pairs alone) and in the worst
   window (4.56 mV) (powerup and windows, signoff sim on a scratch copy).
   Cfb at 3.23 pF gave a = 0.813 at ff_cold, but -0.25 V then read 15.05 mV
   in the worst window at ff_hot (9.42 mV in powerup) (model, windows and
   powerup, signoff sim on a scratch copy). Neither was kept then, and a
   missed at ff_cold; section 11.9 gives the change that let Cfb fall. The
   pairs' hold at 2 uA bends the bottom of the tuning curve, and the
   model's SNDR fell to 36.2 dB at ss_hot and 52.7 dB at ss_cold, from
   42.3 and 58.7 dB (model).

11.8 The mean at -0.25 V wanders from window to window
   The cycle of section 11.5 makes a window's mean depend on where the
   window falls in it. In the windows bench's 7.5 us record from the
   pre-settled start, the 41 windows that open 8 clocks apart read -0.25 V
   at worst 8.13 mV (tt), 4.19 (ss_cold), 6.84 (ff_cold) and 6.99 mV
   (ff_hot) off before the pairs of section 11.7 (windows, signoff sim;
   ss_hot not run), and the single dc window moved with the record's
   length alone (tt: 2.43 mV in a 15-window record against 0.16 mV in CI's
   run of 4c20ff8). The windows beyond 10 mV that were reported at ff_cold
   came from a 16 us record started from power-up, which no run of at most
   12 CPU-minutes holds, so the row did not fail on the project's bench.
   With the pairs of section 11.7 the worst windows read 1.53 to 4.56 mV
   and agreement 0.08 to 3.04 mV at -0.25 V (windows and dc, signoff sim),
   but the codes, read clock by clock, still run the cycle at every corner
   (tt: codes 0 to 4 in 178, 120, 55, 70 and 25 clocks of 448).
   Two more attempts, on scratch copies with the pairs:
   (1) A keep-alive of about 1.2 uA from ptail into each ring's supply:
   the cycle stayed (tt: 166, 137, 54, 66 and 25 clocks) and the worst
   windows read 1.76 to 7.37 mV.
   (2) The divider's ring-side gate string at 0.40 V instead of 0.21 V: the
   lowest code from rest moved to 1.86 (tt), 1.08 (ss_cold), 2.12
   (ss_hot), 1.49 (ff_cold) and 0.74 (ff_hot), from 2.08, 1.94, 1.26,
   2.21 and 2.42, and vlock settled at 1.67 to 1.68 V at ss_cold and
   ss_hot, near the top of its range (ring_range); the loop was not run.
   Cause as far as it was read: below about 8 uA the ring alone draws its
   current at a higher vring than above it (0.786 V at 2 uA, 0.679 V at
   8 uA at tt), and the divider's ring-side device is in triode, so a ring
   whose current falls there loses its share and stops, and from rest it
   restarts only well above the code it stopped at. The model has neither
   the triode feed nor the ring's stop. Open.

11.9 V-to-I local loops slowed by the small Ib of section 10.19
   The fix of sections 10.19 and 10.20 cut each side's Ib from about 3.5 uA
   to 0.32 uA, and with it the sense device's current that charges the
   32 fF Miller capacitor; no step run followed. Alone into 0.95 V the V-to-I
   then took 20 to 29 ns to bring iout to 90 % of a 0.4 V input step and 30
   to 52 ns to come back from cut-off (-0.7 V to -0.2 V), against a clock
   period of 15.6 ns (scratch step deck, five corners). At -0.25 V the
   integrator's output passes the static cut-off of -0.40 V every few clocks;
   iout came back only near 0 V, the ring's current a clock later still, and
   the integrator overshot into the cycle of sections 11.5 and 11.8 (rerun of
   the composed dc deck at tt, -0.25 V, with the V-to-I's and the divider's
   nodes saved).
   Attempts on that deck, with codes 0 to 4 in 51, 37, 12, 21 and 7 of 128
   clocks before:
   (1) A follower holding yb about 0.1 V below its working level: 52, 34, 17,
   22 and 3. iout still came back near 0 V, because zb then had to slew from
   vdd through the Miller capacitor on the sense device's current.
   (2) With a PMOS clamp on zb, gate at nb, as well: 49, 40, 14, 18 and 7;
   the clamp did not act at tt.
   (3) A catch that sources current into sb once yb falls: 53, 32, 17, 20
   and 6.
   (4) The follower of (1) with a clamp holding zb about 0.15 V above sb:
   52, 32, 16, 22 and 6.
   (5) Divider pairs of W = 40 um, L = 0.5 um alone: 48, 30, 29, 20 and 1.
   Fix: Ib of about 1 uA with sense devices of W = 3 um (the same current
   density, so the same Vsg and headroom), a 19 fF Miller capacitor, and
   the follower of (1) on both sides. The step now takes 3.4 to 7.3 ns and
   the return from cut-off 14 to 18 ns, with at most 9 % overshoot (same
   step deck). Pass devices of W = 20 um with a 13 fF capacitor were as
   fast (composed deck at tt: 41, 38, 32, 17 and 0) but sat up to 48 mV
   into triode at code 3.5 (headroom, tt and ss_hot), so the pass devices
   stay at W = 80 um. Under mismatch a starved main ring now reads above
   the code of -0.5 V in 1 of 30 samples at ss_hot (sample 18, 0.168 over):
   once its nodes sink to about 0.08 V, kickback from sampler 0 toggles the
   sampler's decision each clock. The new devices make each sample a new
   draw; with the cut-off followers left out, sample 18 at tt read 0.053
   over instead, and with the first V-to-I 1 of 90 samples at ss_cold,
   ss_hot and ff_hot read below the margin, at ff_hot (starved, signoff
   sim). Open, in pending.
   The characterisation reads the curve in three-clock levels, so it had
   followed the slow V-to-I too: Kv now reads +7 % at tt and -15 % at
   ss_cold, and with Cfb at 3.12 pF a = 0.882 (tt), 0.829 (ss_cold), 0.478
   (ss_hot), 0.861 (ff_cold) and 0.598 (ff_hot) (model, signoff sim); with
   pass devices of W = 20 um the ss_hot curve's ceiling, 24.77 MHz, lay
   below code 3.1, inside the fit window, and the characterisation refused
   it. Cfb is now 3.12 pF.
   In the windows bench at -0.25 V the codes now stay busy about 1.2 at
   ss_cold (61, 242, 138, 7 and 0 of 448 clocks) and ss_hot (33, 290, 122, 3
   and 0) with pass devices of W = 20 um, as in the model at tt (84, 239,
   169, 8 and 0 of 500); at ff_hot they are mostly busy (93, 201, 124, 26
   and 4). At tt (145, 142, 85, 73 and 3) and ff_cold (172, 107, 83, 77 and
   9) a shorter cycle of about 9 clocks remains, with up to three clocks of
   code 0 in a row (windows, signoff sim on a scratch copy with the fix).
   Three more changes on top of the fix with pass devices of W = 20 um did
   not remove it at tt (dc, -0.25 V, signoff sim on scratch copies): the divider's ring-side gate at 0.3 V
   (42, 39, 24, 22 and 1 of 128), divider pairs of W = 80 um, L = 1 um (46,
   36, 18, 28 and 0), and both (46, 28, 34, 20 and 0). Open, with section
   11.8.
