* ------------------------------------------------------------------------------
* adc.spice        Top level of the current-telemetry modulator
* ------------------------------------------------------------------------------

.include bias.spice
.include integrator.spice
.include clock_delay.spice
.include span_ref.spice
.include vco_core.spice
.include range_lock.spice
.include phase_decode.spice
.include dac.spice

.subckt adc vdd vss vinp vinn vref clk tm_sel ta tb code0 code1 code2 code3

* ---------------------------------------------------------------- bias
* The V/R loop's sense input is joined to Rref here.
xbias   vdd vss vref nbias ncas pbias vocm ready vr vr bias

* ---------------------------------------------------------------- clock
xclock  vdd vss clk clk_buf clk_d clock_delay

* ---------------------------------------------------------------- first integrator
xint    vdd vss vinp vinn outp outn vgp vgn vocm pbias outp outn integrator

* ---------------------------------------------------------------- quantizer
xspan   vdd vss clk_buf pbias ptail srep srep span_ref
xvco    vdd vss clk_buf outp outn ta tb tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn vco_core
xlock   vdd vss clk_buf nbias pbias rp rn mp mn vlock range_lock
xdecode vdd vss clk_buf s0 s1 s2 s3 code0 code1 code2 code3 phase_decode

* ---------------------------------------------------------------- feedback DAC
xdac    vdd vss clk_d code0 code1 code2 code3 vgp vgn nbias ncas dac

* ---------------------------------------------------------------- wiring
cwbuf   clk_buf vss 30f   $ wire estimate, the sampler clock tree
cwout   outp    vss 10f   $ wire estimate, integrator to V-to-I
cwoutn  outn    vss 10f   $ wire estimate
.ends adc
