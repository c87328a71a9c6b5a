* ------------------------------------------------------------------------------
* range_lock.spice        Replica-code range lock driving vlock
* ------------------------------------------------------------------------------
.subckt range_lock vdd vss clk ready nbias r0 r1 r2 r3 vlock

* ---------------------------------------------------------------- replica code
* The replica samples come from vco_core. A full code (all four bits) means
* the replica advanced four transitions in the clock.
Xhold0  clk    r0     vss vss vdd vdd p0     sky130_fd_sc_hd__dfxtp_1
Xhold1  clk    r1     vss vss vdd vdd p1     sky130_fd_sc_hd__dfxtp_1
Xhold2  clk    r2     vss vss vdd vdd p2     sky130_fd_sc_hd__dfxtp_1
Xhold3  clk    r3     vss vss vdd vdd p3     sky130_fd_sc_hd__dfxtp_1
Xdiff0  r0     p0     vss vss vdd vdd c0     sky130_fd_sc_hd__xor2_1
Xdiff1  r1     p1     vss vss vdd vdd c1     sky130_fd_sc_hd__xor2_1
Xdiff2  r2     p2     vss vss vdd vdd c2     sky130_fd_sc_hd__xor2_1
Xdiff3  r3     p3     vss vss vdd vdd c3     sky130_fd_sc_hd__xor2_1
Xfull   c0 c1 c2 c3 vss vss vdd vdd full     sky130_fd_sc_hd__and4_1
Xfullb  full   vss vss vdd vdd fullb         sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- pump window
* One pulse a clock, opened by the falling clk when the code is settled and
* closed by the delayed clk, so a stopped clock moves no charge.
Xclkb   clk    vss vss vdd vdd clkb          sky130_fd_sc_hd__clkinv_1
Xdly1   clk    vss vss vdd vdd clkd1         sky130_fd_sc_hd__dlygate4sd3_1
Xdly2   clkd1  vss vss vdd vdd clkd2         sky130_fd_sc_hd__dlygate4sd3_1
Xwin    clkb   clkd2  vss vss vdd vdd window sky130_fd_sc_hd__and2_1

* ---------------------------------------------------------------- start hold
* vlock is held at zero until ready, and then for about sixteen clocks while
* each pump window adds one step to vh. The alias detector empties vh, so a
* runaway lock is discharged and starts again.
Xrst    ready  aliasb vss vss vdd vdd rst    sky130_fd_sc_hd__nand2_1
Xwinb   window vss vss vdd vdd windowb       sky130_fd_sc_hd__inv_1
XMt1    ht     pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=2    L=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timer source, Iu/12
XMt2    vh     windowb ht    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer switch, one step a window
XMt3    vh     rst    vss    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer reset
XCt     vh     vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 1/16 of the trip level a step
Xrunb   vh     vss vss vdd vdd runb          sky130_fd_sc_hd__inv_1
Xrun    runb   vss vss vdd vdd run           sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- pump control
Xdnon   window full   run  vss vss vdd vdd dnon sky130_fd_sc_hd__and3_1
Xupon   window fullb  run  vss vss vdd vdd upb  sky130_fd_sc_hd__nand3_1

* ---------------------------------------------------------------- pump
* A full code pulls one unit, any other code pushes seven, so the replica
* settles where seven clocks in eight are full (mean code 3.875, 31 MHz). The
* ratio enters the lock point only through p(full), which makes it forgiving.
XMd1    idn    nbias  vss    vss  sky130_fd_pr__nfet_01v8   W=0.65 L=6    nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ down unit, about Iu/12 off the large nbias device
XMd2    vlock  dnon   idn    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ down switch, small for low injection
XMr1    pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8   W=0.65 L=6    nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ up reference, as the down unit
XMr2    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=2    L=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode, low VSD so the source reaches 1.4 V
XMu1    iup    pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=14   L=1    nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ up source, seven units
XMu2    vlock  upb    iup    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up switch
XMh     vlock  hold   vss    vss  sky130_fd_pr__nfet_01v8   W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold discharge
Xholdn  runb   vss vss vdd vdd hold          sky130_fd_sc_hd__buf_1
XCl     vlock  vss    sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, about 6 mV a seven-unit step

* ---------------------------------------------------------------- alias detector
* Lock points lie below 1.4 V, so vlock one threshold above the inverter's
* trip point (about 1.5 V) means the replica ran past half the clock and the
* pump is running away.
XMa1    vdd    vlock  vsh    vss  sky130_fd_pr__nfet_01v8   W=1    L=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, shifts vlock down one VGS
XMa2    vsh    nbias  vss    vss  sky130_fd_pr__nfet_01v8   W=0.65 L=6    nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ follower load, as the down unit
Xalias  vsh    vss vss vdd vdd aliasb        sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wiring
Cwv     vlock  vss    30f   $ wire estimate, to both dividers
Cwi     window vss    5f    $ wire estimate
.ends range_lock
