* ------------------------------------------------------------------------------
* phase_decode.spice   Ring phase toggle detector driving the DAC units
* ------------------------------------------------------------------------------
.subckt phase_decode vdd vss clk s0 s1 s2 s3 code0 code1 code2 code3

* ---------------------------------------------------------------- previous sample
* The saff output changes after the same clk edge, so each flip-flop
* captures the old phase as long as the saff clock-to-q exceeds its hold.
Xprev0  clk s0 vss vss vdd vdd prev0 sky130_fd_sc_hd__dfxtp_1
Xprev1  clk s1 vss vss vdd vdd prev1 sky130_fd_sc_hd__dfxtp_1
Xprev2  clk s2 vss vss vdd vdd prev2 sky130_fd_sc_hd__dfxtp_1
Xprev3  clk s3 vss vss vdd vdd prev3 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- toggle detect
Xcode0  s0 prev0 vss vss vdd vdd code0 sky130_fd_sc_hd__xor2_1
Xcode1  s1 prev1 vss vss vdd vdd code1 sky130_fd_sc_hd__xor2_1
Xcode2  s2 prev2 vss vss vdd vdd code2 sky130_fd_sc_hd__xor2_1
Xcode3  s3 prev3 vss vss vdd vdd code3 sky130_fd_sc_hd__xor2_1

* ---------------------------------------------------------------- wires
Cwprev0 prev0 vss  0.5f $ wire estimate
Cwprev1 prev1 vss  0.5f $ wire estimate
Cwprev2 prev2 vss  0.5f $ wire estimate
Cwprev3 prev3 vss  0.5f $ wire estimate
Cwcode0 code0 vss  3f $ wire estimate
Cwcode1 code1 vss  3f $ wire estimate
Cwcode2 code2 vss  3f $ wire estimate
Cwcode3 code3 vss  3f $ wire estimate
.ends
