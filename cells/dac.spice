* ------------------------------------------------------------------------------
* dac.spice        Four-unit feedback DAC of the first integrator
* ------------------------------------------------------------------------------
.include dac_unit.spice

.subckt dac vdd vss clk_d sel0 sel1 sel2 sel3 ioutp ioutn nbias ncas

* ---------------------------------------------------------------- units
* Four instances, never m=4, so each unit takes its own mismatch draw.
Xunit0  vdd vss clk_d sel0 ioutp ioutn nbias ncas dac_unit
Xunit1  vdd vss clk_d sel1 ioutp ioutn nbias ncas dac_unit
Xunit2  vdd vss clk_d sel2 ioutp ioutn nbias ncas dac_unit
Xunit3  vdd vss clk_d sel3 ioutp ioutn nbias ncas dac_unit

* ---------------------------------------------------------------- wires
Cwoutp  ioutp  vss  4f $ wire estimate
Cwoutn  ioutn  vss  4f $ wire estimate
Cwnbias nbias  vss  3f $ wire estimate
Cwncas  ncas   vss  3f $ wire estimate
.ends
