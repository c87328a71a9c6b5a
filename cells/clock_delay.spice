* ------------------------------------------------------------------------------
* clock_delay.spice   Sampler clock buffer and clk_d delay line
* ------------------------------------------------------------------------------
.subckt clock_delay vdd vss clk clk_buf clk_d

* ---------------------------------------------------------------- sampler clock
Xbuf    clk     vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_8

* ---------------------------------------------------------------- delay line
* clk_d follows clk_buf so that it tracks the samplers' own clock edge.
* The delay cells slow down less at ss, -40 C than the saff and xor2 path
* that they wait for, so the line is sized at that corner.
Xdelay1 clk_buf  vss vss vdd vdd delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 delay1   vss vss vdd vdd delay2 sky130_fd_sc_hd__dlygate4sd1_1
Xdelay3 delay2   vss vss vdd vdd delay3 sky130_fd_sc_hd__dlygate4sd1_1
Xdrive  delay3   vss vss vdd vdd clk_d  sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------- wires
Cwdly1  delay1  vss 1f $ wire estimate
Cwdly2  delay2  vss 1f $ wire estimate
Cwdly3  delay3  vss 1f $ wire estimate
Cwclkd  clk_d   vss 8f $ wire estimate, run along the four driver latches
.ends
