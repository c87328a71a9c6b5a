Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it. Each finding below gives the failing case they showed, its
severity, the fix taken into the plan, and the test or run that covers it.
The result column gives what that run showed on the first-cut schematics of
stage 1, with the run that made it. A second reading of the plan added the
cases R1 to R4, and the review of the first cut added RV1 to RV16
(section 4). Section 5 gives the crossed-corner runs.

1. Findings of the first review
-------------------------------

The table lists the findings, DR1 to DR10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result (stage 1)
   * - DR1
     - pfet_01v8 reaches a threshold of 1.17 V at ss, -40 C, so no input pair
       of the OTA, bias OTA or V-to-I saturates from 1.7 V.
     - blocking
     - Every PMOS input pair is pfet_01v8_lvt in its own well; headroom is
       summed from the gate with the -40 C thresholds.
     - Operating point at ss_cold and ss_hot printing the least VDS - VDSAT
       in ota, bias and vtoi (``make review-dr1``, bench headroom).
     - Section 3.1.
   * - DR2
     - a = 16 Kv Iu T^2/Cfb moves by 0.74 to 1.37 over the kit's R and C
       corners, and the lock-set tail moves Kv further.
     - blocking
     - span_ref sets the V-to-I span with a switched-capacitor resistor; the
       range lock acts on a divider ahead of the ring, never on the tail.
     - Tuning curve, Kv, a and INL at tt (``make review-dr2``, bench
       vco_curve); a and SNDR at every corner come with the model.
     - Kv 26.2 MHz/V, so a = 0.67 with Cfb = 3.0 pF (budget 0.8 to 1.05);
       INL 0.70 % over codes 0.9 to 3.1 (budget 0.5 %). Both missed; the
       model's corner sweep is not built yet.
   * - DR3
     - XOR outputs driving the DAC directly give a code-dependent run width,
       up to -45 dBc of HD2.
     - blocking
     - Each DAC unit has a driver latch on clk_d with complementary,
       crossing-matched outputs.
     - phase_decode plus dac transient at tt and ss_cold (``make
       review-dr3``, bench dac_charge).
     - Section 3.2.
   * - DR4
     - A switch pair driven against a fixed level leaks 1.4 % at ss_hot.
     - blocking
     - Complementary drive from the driver latch; common source held in
       both states.
     - dac_unit run at tt, ss_hot and ff_cold (``make review-dr4``, bench
       dac_unit).
     - Section 3.3.
   * - DR5
     - The delay budget left out the OTA pole (1 + Cp/Cfb)/wu.
     - serious
     - OTA loaded bandwidth at least 250 MHz; clk-to-DAC delay plus the OTA
       pole at most 2.5 ns.
     - Integrator pole printed by ota_loop at tt and ss_cold (``make
       review-dr5``); the differential loop's crossover is printed by the
       stability bench.
     - Step-response pole 0.79 ns at tt, 0.71 ns at ss_cold, 1.04 ns at
       ss_hot; loop crossover 268 MHz at tt. The pole plus the clk-to-DAC
       delay is in section 3.
   * - DR6
     - The replica aliases above 32 MHz and its pump then rails for good,
       after a late clock, a clock gap, or a start from a DC operating point.
     - blocking
     - Pump charge once a clock from a pulse, start hold of sixteen clocks
       after ready, alias detector that restarts the hold; transients start
       from a ramp or an .ic with the hold released.
     - startup bench at tt with the clock 2 us late and with a 0.5 us gap
       (``make review-dr6``); ring and dc benches from their .ic.
     - Section 3.5.
   * - DR7
     - A PMOS StrongARM with a NAND latch gives q = qb = 1 in reset.
     - blocking, trivial fix
     - NOR SR latch.
     - saff bench with real clock edges at tt and ss_cold (``make
       review-dr7``).
     - q held through reset (least high level 1.707 V at tt, 1.663 V at
       ss_cold), q and qb never both high (largest of the two lows 0.30 V);
       clock-to-q 633 ps at tt and 1024 ps at ss_cold.
   * - DR8
     - A 16-clock mean of replica codes moves in steps of 1/16 and fails a
       lock well inside the window.
     - serious
     - Settling is judged on the lock's control node against its own final
       value.
     - Known-answer tests of the settle measure in tests/test_startup.tcl
       (locks at 3.82 and 3.74 settle, a ramp reports its end); startup at
       every corner.
     - Tests pass (102 in all). The startup bench's settle measure still
       reads ripple as unsettled, so startup is not yet measured (section 3.5).
   * - DR9
     - Code 4 needs exactly 32 MHz, so +0.48 V railed the integrator.
     - serious
     - Rref = 3.2 Rin, so +-0.5 V spans codes 0.42 to 3.58.
     - dc at +-0.48 V at tt (``make review-dr9``).
     - Section 3.6.
   * - DR10
     - The CPU budget left out the long ring transients and the fault runs.
     - serious
     - Transients start from an .ic of the slow nodes; faults aim at short
       rows; stage 1 measures the rates.
     - CPU time of each bench, in README section 5.
     - Whole circuit 2.5 CPU-minutes a simulated microsecond, twice the
       plan's 1.3 (README section 5).

2. Cases of the second review
-----------------------------

These cases came from a second reading of the plan and the specification.
Nothing was simulated for them before this stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - R1
     - The controller starts count B 16 clocks after level changes, whether
       or not the tester has moved its source; a source 1 us late reads Kv
       19 % low.
     - serious
     - tm_ctrl waits for a synchronised tester_ready at each level, and for
       it to fall and rise again at level B, before its 16 settling clocks.
     - The testmode bench's tester answers about 1 us after each level
       change; the controller's smoke deck (benches/tm_smoke.sp) answers
       about 3 us late and checks the counts.
   * - R2
     - No bench holds the main ring's ceiling to 30.4 to 31.8 MHz under
       main-to-replica mismatch.
     - serious
     - Not built yet: a short fixed-seed mismatch run of the main and
       replica paths at full steering comes with stage 2 (listed in
       signoff/pending).
     - Stage 2.
   * - R3
     - The start-up run ended 2 us after the ramp and took its final values
       from its own last point, so it could not fail.
     - serious
     - The startup bench runs 3.5 us past the ramp and takes its final values
       from the last 0.5 us; a quantity outside 1 % of them at the end fails
       the measure.
     - startup bench.
   * - R4
     - The replica path was in both range_lock and vco_core, and the drawn
       one drove nothing.
     - serious
     - The only replica is in vco_core, which brings out its four samples
       r[3:0]; range_lock takes them as inputs.
     - ring and dc benches run the replica of vco_core.

3. Review runs of stage 1
-------------------------

The figures below come from the first-cut schematics.

3.1 DR1, headroom
   Bench headroom (``make review-dr1``), operating point with the integrator
   at mid-code and the V-to-I on its outputs. The least VDS - VDSAT was:

   ============ ======== ========= ========
   Corner       ota (mV) bias (mV) vtoi (mV)
   ============ ======== ========= ========
   tt             322       21       480
   ss_cold        248       46       669
   ss_hot         236     -127         9
   ============ ======== ========= ========

   The ota and vtoi hold at both slow corners. One bias device left
   saturation at ss_hot and the V-to-I kept only 9 mV there. Both were
   repaired with RV5 (section 4), and the headroom bench now runs at all five
   corners: the least margins are 64 mV in bias (ss_hot), 159 mV in the
   V-to-I and 64 mV in the OTA (ff_hot).

3.2 DR3, code-dependent DAC charge
   Bench dac_charge (``make review-dr3``): 0.0085 fC a run at tt and
   0.077 fC at ss_cold, against 0.1 fC; clk to DAC current 1.35 ns at tt and
   1.58 ns at ss_cold. The same bench gave 0.0069 fC at ff_hot and 0.012 fC at
   ff_cold.

3.3 DR4, off-side leakage
   Bench dac_unit (``make review-dr4``): the off switch carries 3.1e-6 % of
   Iu at tt, 2.4e-4 % at ss_hot and 3.3e-6 % at ff_cold, against 0.1 %. The
   common source sits at the same voltage in both states to 0.01 mV (576.78
   mV at tt, 571.63 mV at ss_hot).

3.4 DR5, loop delay
   The ota_loop bench reads the integrator pole from a DAC step: 0.79 ns at
   tt and 0.71 ns at ss_cold (1.04 ns at ss_hot). With the clk-to-DAC delay
   of dac_charge this gives 2.14 ns at tt and 2.29 ns at ss_cold against
   2.5 ns. ss_hot was not run in dac_charge, so its sum is not known; with the
   ss_cold delay it would be about 2.6 ns.

3.5 DR6, late clock and clock gap
   Bench startup at tt (``make review-dr6``). The settle measure of the bench
   fails on ripple (signoff/pending), so these runs were read from their
   records. With the clock starting 2 us late the lock ends at 0.8667 V,
   against 0.8663 V with the clock from the start, and enters 1 % of it at
   7.9 us, against 7.8 us: the late clock neither aliases nor rails the
   pump. With a 0.5 us clock gap at 6 us the lock ends the record at
   0.837 V, still settling and nowhere near a rail. At ff_hot (same
   target) neither run could be measured: with the late clock the lock had
   not settled by the end of the record (vlock 0.221 V, moving, against its
   last 0.6 us mean of 0.224 V), and with the clock gap the span current
   had not returned within 1 % of its final value. Neither run railed
   vlock, but the stage-1 lock's window at ff_hot is not shown by them.

3.6 DR9, input near full scale
   Bench dc at tt with vin = -0.48 and +0.48 V (``make review-dr9``): mean
   codes 0.488 and 3.524, errors 1.66 mV and 2.29 mV against the
   resistor-ratio ideal, so the largest inputs convert without railing the
   integrator. At ss_cold (same target) the largest inputs do not convert:
   at -0.48 V the mean code is 2.213 against 0.483, 547 mV of error, with
   the integrator at its -1.15 V differential rail, and at +0.48 V the
   error is 14.7 mV. Recovery from a 0.6 V overload at ss_cold is good:
   with the input stepped from 0.6 V to -0.25 and +0.25 V after 1 us, the
   codes read 0.5 us plus 32 clocks after the step are within 1.00 and
   0.62 mV of the ideal (dc with overload = 1).

4. Review of the first cut
--------------------------

The first cut was reviewed after it converted at tt. The table lists the
findings RV1 to RV16, the fix or the state of each, and the run that covers
it. Every figure is from the schematic, and each names the bench and corner
that gave it (``signoff sim signoff/adc.toml BENCH --corner C``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run, result
   * - RV1
     - Noise 94.9 uVrms at tt and 109 at ss_cold, 97 % from the flicker of
       the four DAC unit sources.
     - blocking
     - Fixed. The unit sources and the nbias device that they copy are
       W = L = 10.8 um, 29 times the first cut's gate area. The noise bench
       sums ngspice's per-device summary (``noise ... 1``) by block.
     - noise at five corners: 41.1 (tt), 41.5 (ss_cold), 48.4 (ss_hot),
       36.1 (ff_cold), 41.4 (ff_hot) uVrms, a .noise estimate. At tt the
       input resistors give 17.3, the OTA 14.7 and the four DAC units 34.3
       (flicker 17.6, thermal 29.4). The aim of 35 is missed, because the
       units' channel noise at 0.41 V of overdrive is 29.4 against the 10
       allotted.
   * - RV2
     - The lock runs away at ff_hot and sits outside its window at three
       corners; a detector on vlock's level cannot trip there.
     - blocking
     - Open after three reworks, none landed (Design failures, sections
       2.3 and 2.7 to 2.11). The last judges a two-bit Johnson count of the
       replica's phase-0 comparator on charge packets against a reference
       branch at 36 MHz, read by a saff, adds a detector on vlock at 1.30 to
       1.41 V for ss_cold, presets vlock near beta 0.14, and steers every
       pump source. The stage-1 lock is in the design, and the reworked
       cells stay in the history, merged without their changes. The
       reworks also showed that the ring stops below 5 uA at ff_hot
       (section 4.7).
     - lock_recovery of the last rework, vlock started at vdd: in the
       window after 0.8 us at tt and 1.0 us at ff_cold, no false trip at
       lock; at ss_cold still at 24.7 MHz 3 us after its reset; at ff_hot
       it passed 31 MHz and ran away to 84 MHz before tripping, so it
       cycled. The ring and dc rows at ff_hot stay in the pending list.
   * - RV3
     - CI cost 380 CPU-minutes; a test-mode run 40 to 48.
     - blocking
     - Partly fixed. The test-mode deck lost its hidden trtol of 1 and its
       0.25 ns step cap (Design failures, section 6.5); the dc and ring
       decks have a 1 ns tmax; the start-up ramp is 1 us. Every transient
       prints its CPU time, and ``tools/cost.tcl`` prints the table of a run
       in CI's log.
     - testmode at tt from 32.5 to 11.8 CPU-minutes. CI on a clean clone of
       8ea6bf7: 175.2 CPU-minutes in all and 34 minutes on 8 cores, within
       the 180 of the budget; testmode at ff_cold 16.6 CPU-minutes, over the
       12-minute limit (186.0 and 18.4 in the run of c1ab6d7, which shared
       the machine with another job). At ff and -40 C the
       kit's dfxtp_1 and the DAC's switching double the Newton iterations a
       time point, which no simulator option cuts without moving the
       figures (Design failures, section 6.8). README section 6.
   * - RV4
     - dc_mismatch 9.91 mV of 10 in the worst of 30 samples.
     - serious
     - Fixed. The enlarged DAC sources, the Iu copies at W=16 L=4 beside
       the pass device, the V/R pair at W=40 L=4, and wider resistor units.
     - offset, 30 samples at tt: worst 6.90 mV (sample 17), offset sigma
       2.12 mV, gain-error sigma 0.55 %.
   * - RV5
     - At ss_hot one bias device 127 mV out of saturation and the V-to-I at
       9 mV.
     - serious
     - Fixed. An lvt cascode in the DAC unit with a wider ncas diode, the
       nbias unit's lvt diode at W=200 and a wider pbias sink. The V-to-I
       reading came from the bench's fixed tail gate, which now comes from
       span_ref (Design failures, section 6.3).
     - headroom at five corners, least VDS - VDSAT: bias 64 mV (ss_hot),
       V-to-I 159 mV (ff_hot), OTA 64 mV (ff_hot), DAC source 55 mV (ff_hot).
   * - RV6
     - The start-up bench could not measure.
     - serious
     - Open. The measure is fixed: each quantity is read once a clock at a
       fixed phase, the final values come from the last 0.6 us of the same
       run, which ends 3.3 us after the 1 us ramp, and the replica must be
       in its window at the end (tools/startup_post.tcl, tested). The
       stage-1 lock does not settle in that record, so the row is still not
       met; a lock that acquires from a preset did not land (RV2, RV13).
     - startup in CI: at tt, ss_hot and ff_cold the replica makes fewer
       than eight cycles in the last 0.6 us (below 15 MHz or stopped); at
       ss_cold it ends at 64.3 MHz and at ff_hot at 128.1 MHz, aliased.
   * - RV7
     - a = 0.67 and INL 0.70 % at tt.
     - serious
     - Partly fixed. Cfb is 2.25 pF, which brings a into its window. The
       vco_curve bench now runs the real bias and span_ref, finds within
       the deck the vlock at which the replica runs 31.0 MHz (a bounded
       search that stands in for the lock until the model's
       characterisation), sweeps 17 levels and prints Kv, INL and a
       (tools/curve_post.tcl, tested). INL stays over 0.5 %: the ring's
       concave law and the samplers pulling the ring at whole codes limit
       it (Design failures, sections 4.10 and 4.11), and at ff_hot the ring
       stops below the replica's lock current (section 4.7).
     - vco_curve at tt on the design: replica 30.99 MHz, Kv 27.92 MHz/V,
       INL 0.548 %, a = 0.941. With a longer V-to-I pair that was not kept:
       a = 1.013 (ss_cold), 0.801 (ss_hot), 1.048 (ff_cold), scaled to
       2.25 pF from runs at 2.21 and 2.31 pF; INL 0.594 %, 0.441 % and
       1.829 %; ff_hot not measurable.
   * - RV8
     - Main ring 26.9 MHz against the replica's 30.4 MHz at tt.
     - serious
     - Fixed. The ring bench drives the main gates to vdd and vss as the
       replica's are and prints both rates. The gap came from gates at
       +-0.25 V a side not reaching full steering; at full steering the two
       paths agree.
     - ring at tt: main 30.31 MHz, replica 30.35 MHz, -0.15 %; with the
       reworked lock -0.55 to +0.04 % at tt, ss_cold, ss_hot and ff_cold.
       The other corners' figures are in CI's run (README section 2).
   * - RV9
     - ``make typical`` ends with a make error until the model exists.
     - minor
     - Fixed. The dc bench is a command bench that runs the whole-circuit
       deck, then characterises the blocks at the same corner and runs the
       model at the same input, and prints agreement_mv beside error_mv.
     - ``make typical`` on a fresh clone of 89c4d39 exits 0 in 8 minutes
       20 s (dc at tt): function_tt 1.74 / 1.74 mV, agreement 3.88 mV
       (-0.25 V) and 1.67 mV (+0.25 V) against 5 mV, every row met.
   * - RV10
     - No run shows the loop recovering from test mode.
     - serious
     - Fixed. ``make testmode-exit`` runs the dc bench with exit = 1: the
       whole circuit holds tm_sel high through the pre-roll, and the codes
       are averaged from 64 clocks after it falls.
     - dc with exit = 1 at tt: the integrator leaves a 1.1 V differential
       rail, and the codes are within 2.73 mV (-0.25 V) and 1.53 mV
       (+0.25 V) of the ideal (limit 10 mV). Other corners not run.
   * - RV11
     - The stability bench kept a hand copy of the integrator.
     - serious
     - Fixed. The integrator brings out its Cfb plates (fbp, fbn), which
       the top level joins to its outputs, and the bench opens the loop
       there.
     - stability at five corners (CI, Cfb 2.25 pF): pm_integrator 63.6 to
       74.1 deg, pm_common_mode 68.2 to 79.2 deg, pm_bias 48.7 to 63.4 deg;
       the cell and the old copy agreed at tt at Cfb 3.0 pF (69.3 deg, 268
       MHz).
   * - RV12
     - A direction check or a ripple count cannot detect an alias above
       64 MHz or survive a clock gap.
     - blocking
     - Open, with RV2. No trip near 40 MHz can serve alone, because the
       full-tail replica reaches only 36.8 MHz at ss_cold (lock_recovery,
       ss_cold), above the 33.4 MHz where the pump turns round; the last
       rework trips at 36 MHz and adds a detector on vlock for that case.
       A first clock after a gap moves the judge by at most two packets,
       about 31 mV of the 43 mV margin at the window's top.
     - Late-clock and clock-gap runs were not made with any rework.
   * - RV13
     - The lock climbs from zero too slowly.
     - serious
     - Open, with RV2. A preset near beta 0.25 lay above the lock point at
       ff_hot (0.22, lock_range, ff_hot), so the last rework presets near
       0.14; the lock points then span 0.22 (ff_hot) to 0.80 (ss_cold), and
       even with an acquisition aid the climb at ss_cold is about 1.2 mV of
       vlock a clock, so acquisition there takes over 2 us, not 50 clocks.
     - lock_recovery, vlock started at vdd: 0.8 us at tt and 1.0 us at
       ff_cold (last rework); 2.4 us at ss_hot (before the aid and the
       steering were added); at ss_cold not in the window 3 us after the
       reset (last rework).
   * - RV14
     - Degeneration alone cannot fix the DAC noise.
     - serious
     - Fixed with RV1 by area alone, W = L = 10.8 um.
     - dac_charge: 0.0081 (tt), 0.0789 (ss_cold), 0.0366 (ss_hot), 0.0143
       (ff_cold), 0.0090 (ff_hot) fC a run against 0.1 fC; dac_unit off side
       at most 2.4e-4 % (ss_hot).
   * - RV15
     - The CI budget cannot hold at the measured rates.
     - blocking
     - Open. Stage 2 brought CI to 175.2 CPU-minutes; stage 3 adds the
       characterisation to every dc run, the model bench and the flow.
     - CI's run of 7d6f66d: 261.0 CPU-minutes in all, testmode at ff_cold
       23.7 and dc at ff_cold 15.6 CPU-minutes, against 180 and 12 (README
       section 6).
   * - RV16
     - The tuning-curve bench uses a fixed vlock and an ideal tail.
     - serious
     - Partly fixed. The characterisation's curve deck holds bias,
       span_ref, the range lock and the replica, with the lock running
       through the sweep, and refers every reading to the lock's final
       vlock through a fit of the replica's rate against vlock. It starts
       from the ring bench's lock point, not from a preset, because the
       stage-1 lock has none (pending corner_start), and it prints the
       replica's rate beside a, both held by rows of the project's own
       configuration (model_replica, model_a).
     - model bench: replica 30.24 MHz and a = 0.900 at tt, 26.42 MHz and
       0.837 at ss_cold, 29.31 MHz and 0.714 at ss_hot, 29.97 MHz and 1.027
       at ff_cold; at ff_hot the lock runs away (77.4 MHz) and the
       characterisation stops. The replica is outside 30.4 to 31.8 MHz at
       every corner, and a is below 0.8 at ss_hot.

5. Crossed corners
------------------

Each block's shortest bench was run once, outside CI, at the crossings
that the supply, temperature and passive ranges allow beside the five
locked corners (``make crossed``, review/crossed.toml). The crossings are
ss at -40 C and 1.9 V with high passives (ss_cold_hv), ff at 125 C and at
-40 C at 1.7 V with low passives (ff_hot_lv, ff_cold_lv), ss transistors
with low passives at both temperatures (ss_cold_lowrc, ss_hot_lowrc), and
ff transistors with high passives at both temperatures (ff_cold_highrc,
ff_hot_highrc). The runs were made on the second design of the VCO path,
with the cells of CI's run of 4c20ff8; headroom and stability were run
again on the cells of c02157a (``signoff sim review/crossed.toml headroom``
and ``stability`` at the seven crossings), after the V-to-I and Cfb change
of Design failures section 11.9, and their rows give that run. The table
gives the least or worst figure over the seven crossings and where it
fell.

======================================= ================== ==================
Figure (bench)                          Least or worst     Crossing
======================================= ================== ==================
Bias VDS - VDSAT (headroom)             -71 mV (XM9)       ss_hot_lowrc
OTA VDS - VDSAT (headroom)              65 mV (XMC2)       ff_hot_lv
V-to-I VDS - VDSAT (headroom)           -33 mV (tail)      ss_cold_lowrc
DAC source margin (dac_unit)            57.6 mV            ss_hot_lowrc
OTA DC gain (ota_loop)                  57.9 dB            ff_hot_highrc
OTA unity-gain bandwidth (ota_loop)     245.7 MHz          ff_hot_lv
pm_integrator (stability)               55.6 deg           ff_cold_highrc
pm_common_mode (stability)              63.6 deg           ss_hot_lowrc
pm_bias (stability)                     51.7 deg           ss_cold_lowrc
Input noise (noise, .noise estimate)    49.3 uVrms         ff_hot_highrc
DAC off-side leakage (dac_unit)         2.4e-4 %           ff_hot_lv
Span error (span)                       -18.8 %            ss_cold_lowrc
saff clock-to-q, rise (saff)            999 ps             ss_cold_lowrc
saff q held through reset (saff)        1.60 V             ff_hot_lv
Main ring at full steering (ring)       22.4 to 29.8 MHz   six crossings
Lowest steady code (ring_range)         0.72 to 3.87       six crossings
======================================= ================== ==================

The worst crossing is ss_cold_lowrc. There the span servo raises the
V-to-I tail to 93.6 uA, its four units leave saturation by 14 mV (33 mV
with the V-to-I of section 11.9), the
span is 18.8 % low, and the main ring does not run at full
steering, in the ring bench (no phase crossing in its record, after the
replica's pre-run settled at 29.93 MHz) and in ring_range. At the six
other crossings the main ring runs at full steering within 0.13 % of the
replica, at 22.4 (ff_hot_highrc) to 29.8 MHz (ff_cold_lv), below half the
clock rate. The integrator's phase margin was 54.7 deg at ff_cold_highrc
against 55 with Cfb of 3.39 pF at tt, and is 55.6 deg with Cfb of
3.12 pF. The saff bench stopped at ff_cold_highrc (time step too small
at 0.66 us), so its figures there are missing. As at the locked corners,
the lock bench's replica never enters 30.4 to 31.8 MHz to stay at any
crossing, and the ring's lowest steady code is far above 0.4. The bias
block's ncas copy XM9 leaves saturation at ss_hot_lowrc, the OTA's DC
gain falls to 57.9 dB at ff_hot_highrc against 60 dB and its loaded
bandwidth to 245.7 MHz at ff_hot_lv against 250 MHz, as on the first
design. The divider's ring-side devices work in triode at every crossing
(-143 to -254 mV on the cells of c02157a), as the second design's shared
divider does (Design failures, section 10.22). Every one of these is in
the pending list.

The ring bench was run again at the seven crossings with the ring's
cross-coupled pairs (Design failures, section 11.7; ``signoff sim
review/crossed.toml ring`` on a scratch copy that also had Cfb at
3.14 pF, which was not kept). The main ring
now runs at full steering at ss_cold_lowrc, at 29.84 MHz within 0.011 %
of the replica, and at 25.6 to 29.6 MHz at four other crossings. At
ss_cold_hv and ff_hot_highrc the bench's lock pre-run did not settle
within its 7 us (28.87 MHz with vlock moving 2.04 mV over 31 clocks, and
21.07 MHz with 3.11 mV), where the ring ran before, so the ring was not
read there. The other block benches were not rerun.

6. Review of stages 2 and 3
---------------------------

The review of stages 2 and 3 traced the model's SNDR, the runaway at
ff_hot, the unmeasured start-up and the CI cost to the VCO path's
architecture, and gave it a second design: a frequency-locked range lock, a
V-to-I whose sources follow their gates, a shared divider and a
resistor-coupled ring. The table lists findings RV17 to RV28 as far as the
second design's first stage (2b) covers them; RV20, RV22, RV23 and RV28
belong to the stage that follows (2c). Runs named "helper run" were made
with ``signoff sim signoff/adc.toml BENCH --corner C`` on the block's own
branch, before the blocks were merged; runs named "integrated" were made on
the merged cells.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run, result
   * - RV17
     - The stage-1 lock runs away at ff_hot and leaves start-up unmeasured;
       a detector that samples the replica with clk reads an alias as slow.
     - blocking
     - Built: range_lock is a frequency-locked loop. A comparator with
       hysteresis on the replica's phase 0 gives one packet C1 vq a replica
       cycle, each clock gives C2 vq (15 and 31 unit capacitors), an
       integrator with its input at vss and a two-pole filter drive vlock.
       No alias detector, preset or hold. The old lock and its pump bench
       are gone. Open: the lock settles 6.5 to 15 % low (Design failures,
       section 10.16).
     - lock, helper run on the merged cells: replica 28.9 MHz (tt), 30.0 at
       its clamp (ss_cold), 26.2 (ss_hot), 30.6 to 30.9 (ff_cold), 27.4
       (ff_hot); one comparator edge a replica cycle at every corner; no
       runaway at any corner. CI's run of 4c839c4: dc_transfer within
       2.97 mV, ring_ceiling 26.4 to 30.0 MHz and agreement within 4.64 mV
       at all five corners, ff_hot included; lock_acquire and lock_ripple
       not measured (the replica never enters its window).
   * - RV18
     - The curve's bend, three quarters of it from the V-to-I pair, holds
       the model at 56 dB.
     - blocking
     - Built: each V-to-I side's source follows its gate through a local
       loop (sense device at a fixed Ib, inverting stage, pass device), tail
       of four 20 uA units, Rdeg about 5 kohm a side, Ib about 1 uA, about
       4 uA fed into each source node, a follower that holds each loop's
       inner node beyond cut-off (Design failures, section 11.9); Cfb
       3.12 pF. Open: the whole curve bends by 6.5 % of span at tt from the ring
       and the divider (Design failures, section 10.22); the model's SNDR
       against the deviation is not rerun yet.
     - V-to-I alone (scratch dc sweep, 15 to 88 % of its range): +0.005 /
       -0.013 % of tail at tt, at most 0.135 % at ff_hot, against +0.57 /
       -1.06 % before. vco_curve prints curve_dev_pct and a row holds it
       at 1.0 %; no corner gave the figure yet (vco_curve, helper run).
   * - RV19
     - The ring couples its halves by latches and stops at low current.
     - blocking
     - Built: feed-forward res_high_po coupling (131 kohm at tt) from the
       other half's previous node, 128 fF MIM a node, pfet_01v8_lvt W = 4
       L = 1 and nfet_01v8_lvt W = 2 L = 0.5. Three attempts recorded
       (Design failures, section 10); none spans codes 0.4 to 3.9 at every
       corner: the running window is about 10:1 and moves 1.6 times between
       ss and ff. The resistor coupling stays, since the latch ring stopped
       below code 3.3 at ff_hot.
     - ring_range, CI's run of 4c839c4: lowest steady code 2.19 (tt), 1.34
       (ss_cold), 0.74 (ss_hot), 3.88 (ff_cold), 2.26 (ff_hot) against 0.4;
       the replica at the whole tail runs at every corner but ff_cold, where
       it latches. The ring alone from an ideal feed runs tt 4.1 to 47,
       ss_cold 3.5 to 32.5, ss_hot 3.2 to 40.5, ff_cold 6.0 to 54.8, ff_hot
       5.7 to 61.5 MHz (helper run).
   * - RV21
     - The drawn core is too large and slow.
     - serious
     - Not started in this stage. The drawn core is the first design's, so
       signoff/core.toml's LVS, extraction and rows stand in the pending
       list until it is redrawn.
     - make core: LVS fails on the unlabelled ports rp, rn, mp and mn.
   * - RV24
     - The lock's time constant is fixed by its packet step, and the same
       acquisition would have to fit every whole-circuit run.
     - blocking
     - Built: the lock has its own bench and rows (lock_acquire at most
       6 us, lock_ripple at most 0.5 %). Every whole-circuit bench (dc,
       ring, testmode, the characterisation's curve) first runs the replica
       path and lock alone at the corner (benches/prelock.sp through
       tools/prelock.tcl) until vlock moves less than 2 mV over 31 clocks,
       and starts from that state; no lock point is typed in. The start-up
       row is read on the bias and span_ref currents alone.
     - startup, CI's run of 4c839c4: 1.41 (tt), 1.17 (ss_hot), 1.40
       (ff_cold), 0.54 us (ff_hot); at ss_cold the bias current is still
       moving at the end of the record. Lock pre-run: settled in 3 to 4 us,
       7 us at ss_cold. Ripple read by hand from the lock bench: 0.40
       to 3.0 % (ff_cold), 0.76 to 1.27 % (ff_hot) against 0.5 %; the rows
       are not measured, because the lock never enters its window.
   * - RV25
     - A resistor-coupled ring can latch at high current, and a latched
       replica would hold vlock at its rail.
     - blocking
     - Built: a stall detector (two timers of about 250 ns, emptied by
       opposite levels of the comparator) discharges the integrator once
       when vlock is in its upper range. The replica does latch at the whole
       tail at ff_cold (and at tt and ss_cold behind the folded divider).
     - lock, latched start (vlock at vdd, ring given a latched .ic):
       recovers at tt, ss_cold, ss_hot, ff_cold and ff_hot (helper run).
   * - RV26
     - Main and replica paths matched only to 6 to 8 % sigma.
     - blocking
     - Built: one level shift and one ring-side gate string serve both
       dividers; R2 (benches/r2.sp) finds each sample's replica at 31 MHz by
       a bounded secant search and tables each block's share.
     - r2, 30 samples at tt, CI's run of 4c839c4: main ring 30.52 to
       31.18 MHz (limit 32), row ceiling_mismatch met; ratio sigma 0.55 %:
       tails 0.85 %, V-to-I follower bias 0.30 %, divider 0.55 %, rings
       0.21 % (helper run); 24 to 35 CPU-s a sample.
   * - RV27
     - Strong inversion over codes 0.4 to 3.9 does not fit 1.0 V at ss_cold.
     - serious
     - Open: R gm of a stage at the top of the range is 24.4 (ss_cold) and
       10.0 (ff_hot), far outside the small-signal window; code 0.4 is not
       reached; the ring node at code 3.82 at ss_cold is 1.084 V.
     - ring_range, CI's run of 4c839c4.


7. Start from power-up
----------------------

No bench started the converter from power-up before the powerup bench was
added, and two faults stood behind that. The table gives each with its fix
and the runs that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - PU1
     - ss_cold: the stall detector emptied the lock before a ring at rest grew, so neither ring started.
     - blocking
     - Stall level delayed 0.6 us by RC; comparator output device 4 um.
     - powerup, five corners: within 7.46 mV (CI's run of ba12c5d)
   * - PU2
     - A stopped main ring read as a high code and held the loop at its low rail.
     - blocking
     - Sampler input pair 20 % unequal, trip near +0.15 V.
     - starved, five corners, 30 samples at tt and ss_hot: margin at least 0.125 code (CI's run of ba12c5d)
   * - PU3
     - ss_hot: after -0.75 V the main ring held the ring's common-mode latch at full steering and read code 0.
     - blocking
     - Weak cross-coupled inverter pair in each ring stage.
     - overload_recovery (recover), five corners: within 5.55 mV (CI's run of ba12c5d)
   * - PU4
     - -0.25 V: the loop's stop-and-burst cycle moves each window's mean.
     - major
     - V-to-I local loops follow within a clock (Ib about 1 uA, 19 fF Miller, cut-off follower); a shorter cycle remains at tt and ff_cold (Design failures, section 11.9).
     - dc_windows (windows), five corners: worst window 3.43 mV (CI's run of c02157a)
