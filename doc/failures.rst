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

3. Benches
----------

3.1 Bias loop gain of -42 dB
   The first bias-loop probe read -42 dB at DC with -180 degrees. Cause: the
   probe's voltage source and current injection were wired load side first.
   Fix: the probe follows the orientation checked on a loop of known gain
   (drive side on the positive terminal, current injected into the load side).

3.2 Whole-circuit transient too slow
   A 0.2 us whole-circuit run took 124 CPU-seconds (10 CPU-minutes a
   simulated microsecond), eight times the plan's rate. Cause: about 2000
   time points a 0.2 us, each loading about a thousand BSIM4 devices, with
   every node saved. Fix: KLU, device bypass, reltol of 3e-3 in the transient
   decks and saving only the figures' nodes, which gives 49 CPU-seconds.
