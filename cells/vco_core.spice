* ------------------------------------------------------------------------------
* vco_core.spice   V-to-I, divider, ring and samplers with lock replica
* ------------------------------------------------------------------------------

.include vtoi.spice
.include divider.spice
.include ring.spice
.include saff.spice

.subckt vco_core vdd vss clk inp inn ta tb tm_sel ptail vlock s0 s1 s2 s3 rp rn mp mn

* ---------------------------------------------------------------- main path
xvm   vdd vss inp inn ta tb tm_sel ptail imain vtoi
* Phase 0 of each ring leaves the core for the lock: the replica's to its
* comparator, the main ring's to a matching dummy input.
xrm   vmain vss mp mp1 mp2 mp3 mn mn1 mn2 mn3 ring
xsm0  vdd vss clk mp mn s0 sb0 saff
xsm1  vdd vss clk mp1 mn1 s1 sb1 saff
xsm2  vdd vss clk mp2 mn2 s2 sb2 saff
xsm3  vdd vss clk mp3 mn3 s3 sb3 saff

* ---------------------------------------------------------------- replica path
* The dump-side gate sits at vdd and the iout-side gate at vss, so the whole
* tail reaches the replica divider however far the pair leaves saturation.
xvr   vdd vss vdd vss vdd vss vss ptail irep vtoi
xrr   vrep vss rp rp1 rp2 rp3 rn rn1 rn2 rn3 ring
xsr0  vdd vss clk rp rn r0 rb0 saff
xsr1  vdd vss clk rp1 rn1 r1 rb1 saff
xsr2  vdd vss clk rp2 rn2 r2 rb2 saff
xsr3  vdd vss clk rp3 rn3 r3 rb3 saff

* ---------------------------------------------------------------- dividers
xdiv  imain irep vmain vrep vss vlock vdd vss divider

* ---------------------------------------------------------------- complement loads
* q drives a flip-flop D and an XOR input (6.1 fF); three inverter inputs
* (6.9 fF) give each qb nearly the same load, so the latch stays symmetric.
xlm00  sb0 vss vss vdd vdd lm00 sky130_fd_sc_hd__inv_1
xlm01  sb0 vss vss vdd vdd lm01 sky130_fd_sc_hd__inv_1
xlm02  sb0 vss vss vdd vdd lm02 sky130_fd_sc_hd__inv_1
xlm10  sb1 vss vss vdd vdd lm10 sky130_fd_sc_hd__inv_1
xlm11  sb1 vss vss vdd vdd lm11 sky130_fd_sc_hd__inv_1
xlm12  sb1 vss vss vdd vdd lm12 sky130_fd_sc_hd__inv_1
xlm20  sb2 vss vss vdd vdd lm20 sky130_fd_sc_hd__inv_1
xlm21  sb2 vss vss vdd vdd lm21 sky130_fd_sc_hd__inv_1
xlm22  sb2 vss vss vdd vdd lm22 sky130_fd_sc_hd__inv_1
xlm30  sb3 vss vss vdd vdd lm30 sky130_fd_sc_hd__inv_1
xlm31  sb3 vss vss vdd vdd lm31 sky130_fd_sc_hd__inv_1
xlm32  sb3 vss vss vdd vdd lm32 sky130_fd_sc_hd__inv_1
xlr00  rb0 vss vss vdd vdd lr00 sky130_fd_sc_hd__inv_1
xlr01  rb0 vss vss vdd vdd lr01 sky130_fd_sc_hd__inv_1
xlr02  rb0 vss vss vdd vdd lr02 sky130_fd_sc_hd__inv_1
xlr10  rb1 vss vss vdd vdd lr10 sky130_fd_sc_hd__inv_1
xlr11  rb1 vss vss vdd vdd lr11 sky130_fd_sc_hd__inv_1
xlr12  rb1 vss vss vdd vdd lr12 sky130_fd_sc_hd__inv_1
xlr20  rb2 vss vss vdd vdd lr20 sky130_fd_sc_hd__inv_1
xlr21  rb2 vss vss vdd vdd lr21 sky130_fd_sc_hd__inv_1
xlr22  rb2 vss vss vdd vdd lr22 sky130_fd_sc_hd__inv_1
xlr30  rb3 vss vss vdd vdd lr30 sky130_fd_sc_hd__inv_1
xlr31  rb3 vss vss vdd vdd lr31 sky130_fd_sc_hd__inv_1
xlr32  rb3 vss vss vdd vdd lr32 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wires
cwm   vmain vss 10f   $ wire estimate
cwr   vrep  vss 10f

.ends vco_core
