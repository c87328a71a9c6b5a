* ------------------------------------------------------------------------------
* ring.spice       Four-stage pseudo-differential current-fed ring
* ------------------------------------------------------------------------------

.subckt ring vring vss p0 p1 p2 p3 n0 n1 n2 n3

* ---------------------------------------------------------------- stage 0
* The halves cross over into stage 0, so four stages give an odd inversion.
xpp0   p0    n3    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnp0   p0    n3    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn0   n0    p3    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnn0   n0    p3    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc0p  p0    n0    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc0p  p0    n0    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xpc0n  n0    p0    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc0n  n0    p0    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xcp0  p0    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
xcn0  n0    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
cwp0  p0    vss   2f   $ wire estimate
cwn0  n0    vss   2f   $ wire estimate

* ---------------------------------------------------------------- stage 1
xpp1   p1    p0    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnp1   p1    p0    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn1   n1    n0    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnn1   n1    n0    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc1p  p1    n1    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc1p  p1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xpc1n  n1    p1    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc1n  n1    p1    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xcp1  p1    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
xcn1  n1    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
cwp1  p1    vss   2f   $ wire estimate
cwn1  n1    vss   2f   $ wire estimate

* ---------------------------------------------------------------- stage 2
xpp2   p2    p1    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnp2   p2    p1    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn2   n2    n1    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnn2   n2    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc2p  p2    n2    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc2p  p2    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xpc2n  n2    p2    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc2n  n2    p2    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xcp2  p2    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
xcn2  n2    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
cwp2  p2    vss   2f   $ wire estimate
cwn2  n2    vss   2f   $ wire estimate

* ---------------------------------------------------------------- stage 3
xpp3   p3    p2    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnp3   p3    p2    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn3   n3    n2    vring vring sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ half the NMOS width, keeps the trip point off vring at ff_hot
xnn3   n3    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc3p  p3    n3    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc3p  p3    n3    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xpc3n  n3    p3    vring vring sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch at a quarter of drive
xnc3n  n3    p3    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ latch at a quarter of drive
xcp3  p3    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
xcn3  n3    vss   sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ linear share of node charge, small enough for 38 MHz at ss_cold
cwp3  p3    vss   2f   $ wire estimate
cwn3  n3    vss   2f   $ wire estimate

.ends ring
