* ------------------------------------------------------------------------------
* vco_core.spice   V-to-I, divider, ring and samplers with lock replica
* ------------------------------------------------------------------------------

.include vtoi.spice
.include divider.spice
.include ring.spice
.include saff.spice

.subckt vco_core vdd vss clk inp inn ta tb tm_sel ptail vlock s0 s1 s2 s3 r0 r1 r2 r3

* ---------------------------------------------------------------- main path
xvm   vdd vss inp inn ta tb tm_sel ptail imain vtoi
xdm   imain vmain vss vlock vdd vss divider
xrm   vmain vss mp0 mp1 mp2 mp3 mn0 mn1 mn2 mn3 ring
xsm0  vdd vss clk mp0 mn0 s0 sb0 saff
xsm1  vdd vss clk mp1 mn1 s1 sb1 saff
xsm2  vdd vss clk mp2 mn2 s2 sb2 saff
xsm3  vdd vss clk mp3 mn3 s3 sb3 saff

* ---------------------------------------------------------------- replica path
* The dump-side gate sits at vdd and the iout-side gate at vss, so the whole
* tail reaches the replica divider however far the pair leaves saturation.
xvr   vdd vss vdd vss vdd vss vss ptail irep vtoi
xdr   irep vrep vss vlock vdd vss divider
xrr   vrep vss rp0 rp1 rp2 rp3 rn0 rn1 rn2 rn3 ring
xsr0  vdd vss clk rp0 rn0 r0 rb0 saff
xsr1  vdd vss clk rp1 rn1 r1 rb1 saff
xsr2  vdd vss clk rp2 rn2 r2 rb2 saff
xsr3  vdd vss clk rp3 rn3 r3 rb3 saff

* ---------------------------------------------------------------- complement loads
* Each qb drives an XOR input and an inverter standing in for the flip-flop D
* input that q drives downstream, so the latch stays loaded alike on both sides.
xlm0  sb0 vss vss vss vdd vdd lxm0 sky130_fd_sc_hd__xor2_1
xlm1  sb1 vss vss vss vdd vdd lxm1 sky130_fd_sc_hd__xor2_1
xlm2  sb2 vss vss vss vdd vdd lxm2 sky130_fd_sc_hd__xor2_1
xlm3  sb3 vss vss vss vdd vdd lxm3 sky130_fd_sc_hd__xor2_1
xim0  sb0 vss vss vdd vdd lim0 sky130_fd_sc_hd__inv_1
xim1  sb1 vss vss vdd vdd lim1 sky130_fd_sc_hd__inv_1
xim2  sb2 vss vss vdd vdd lim2 sky130_fd_sc_hd__inv_1
xim3  sb3 vss vss vdd vdd lim3 sky130_fd_sc_hd__inv_1
xlr0  rb0 vss vss vss vdd vdd lxr0 sky130_fd_sc_hd__xor2_1
xlr1  rb1 vss vss vss vdd vdd lxr1 sky130_fd_sc_hd__xor2_1
xlr2  rb2 vss vss vss vdd vdd lxr2 sky130_fd_sc_hd__xor2_1
xlr3  rb3 vss vss vss vdd vdd lxr3 sky130_fd_sc_hd__xor2_1
xir0  rb0 vss vss vdd vdd lir0 sky130_fd_sc_hd__inv_1
xir1  rb1 vss vss vdd vdd lir1 sky130_fd_sc_hd__inv_1
xir2  rb2 vss vss vdd vdd lir2 sky130_fd_sc_hd__inv_1
xir3  rb3 vss vss vdd vdd lir3 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wires
cwm   vmain vss 10f   $ wire estimate
cwr   vrep  vss 10f

.ends vco_core
