* ------------------------------------------------------------------------------
* range_lock.spice        Replica-code range lock driving vlock
* ------------------------------------------------------------------------------
.subckt range_lock vdd vss clk ready nbias r0 r1 r2 r3 rtick rgate rshift vlock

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
* The lock is held at its preset until ready, and then for about thirty
* clocks while each pump window adds one step to vh. Either alias detector
* empties vh, so a runaway lock is preset and starts again.
Xrst    ready  aliasb railb vss vss vdd vdd rst sky130_fd_sc_hd__nand3_1
Xwinb   window vss vss vdd vdd windowb       sky130_fd_sc_hd__inv_1
XMt1    ht     pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=2    L=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timer source, Iu/12
XMt2    vh     windowb ht    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer switch, one step a window
XMt3    vh     rst    vss    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer reset
XCt     vh     vss    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, about 1/30 of the trip level a step
Xrunb   vh     vss vss vdd vdd runb          sky130_fd_sc_hd__inv_1
Xrun    runb   vss vss vdd vdd run           sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- pump control
Xdnon   window full   run  vss vss vdd vdd dnon sky130_fd_sc_hd__and3_1
Xupon   window fullb  run  vss vss vdd vdd upb  sky130_fd_sc_hd__nand3_1

* Acquisition aid: where neither bit 0 nor bit 1 toggled, the code is at
* most two and the replica below about 20 MHz, so a further twenty-eight
* units push. Near the lock point every code is three or four and the aid
* never acts, so the tracking step stays small.
Xslow   c0     c1     vss vss vdd vdd slow          sky130_fd_sc_hd__nor2_1
Xboost  window slow   run  vss vss vdd vdd boostb   sky130_fd_sc_hd__nand3_1

* ---------------------------------------------------------------- pump
* A full code pulls a unit and a half, any other code pushes seven. The up
* step also carries the charge stored on iup, so the measured steps settle
* the replica near seven clocks in eight full (31 MHz), well clear of the
* 32 MHz edge that one up step (about 0.6 MHz) must never cross.
* The down unit is steered to vdd between windows. Left idle, it fell into
* triode and its channel charge went into the first moment of every window,
* which made the down step 1.04 mV against 3.42 mV up at tt and put the
* replica at 30.1 MHz.
XMd1    idn    nbias  vss    vss  sky130_fd_pr__nfet_01v8   W=0.98 L=6    nf=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54 $ down unit, Iu/8 off the large nbias device
XMd2    vlock  dnon   idn    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ down switch, small for low injection
XMd3    vdd    dnonb  idn    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit to vdd between windows
Xdnonb  dnon   vss vss vdd vdd dnonb         sky130_fd_sc_hd__inv_1
XMr1    pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8   W=0.65 L=6    nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ up reference, Iu/12
XMr2    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=2    L=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode, low VSD so the source reaches 1.4 V
* The up sources are steered to vss between windows as the down unit is to
* vdd. Switched off instead, iup charged to vdd and its drain charge went
* into vlock with every up step, which made the step depend on the window's
* width and the lock point on the corner.
XMu1    iup    pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=14   L=1    nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ up source, seven units
XMu2    vlock  upb    iup    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up switch
XMu3    vss    up     iup    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit to vss between windows
Xupn    upb    vss vss vdd vdd up            sky130_fd_sc_hd__inv_1
XMb1    ibst   pref   vdd    vdd  sky130_fd_pr__pfet_01v8   W=56   L=1    nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ acquisition aid, twenty-eight units
XMb2    vlock  boostb ibst   vdd  sky130_fd_pr__pfet_01v8   W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ aid switch
XMb3    vss    boost  ibst   vdd  sky130_fd_pr__pfet_01v8   W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ steers the aid to vss between windows
Xboostn boostb vss vss vdd vdd boost         sky130_fd_sc_hd__inv_1
XCl     vlock  vss    sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, 0.6 to 1 % of the ceiling a seven-unit step

* ---------------------------------------------------------------- preset amplifier
* While the lock is held, a copy of the divider's steering pair drives vlock
* until the replica divider's shifted gate (rshift) stands where the ring
* side would carry a seventh of the current. Both pairs run in weak
* inversion, so the 6:1 width ratio sets beta near 0.14 at every corner,
* below the lock point at ff_hot (0.22) and above the current at which the
* ring stops there.
XMs1    ps     pref   vdd    vdd  sky130_fd_pr__pfet_01v8     W=40  L=1    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail, twenty units, 8 V/us into the loop capacitor
XMs2    pt     run    ps     vdd  sky130_fd_pr__pfet_01v8     W=4   L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ enable, on while held
XMsa    pm     rgate  pt     pt   sky130_fd_pr__pfet_01v8_lvt W=72  L=1    nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ ring side, six times the dump side
XMsb    po     rshift pt     pt   sky130_fd_pr__pfet_01v8_lvt W=12  L=1    nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dump side
XMsm    pm     pm     vss    vss  sky130_fd_pr__nfet_01v8     W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ mirror diode
XMso    po     pm     vss    vss  sky130_fd_pr__nfet_01v8     W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ mirror output
XMsc    pm     run    vss    vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirror off while the lock runs

* The output is switched as well, because with the tail off the pair would
* still conduct from vlock through pt into the clamped mirror.
XMsn    po     runb   vlock  vss  sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMsp    po     run    vlock  vdd  sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------- alias detector
* A Johnson count of the replica's own edges, synchronised to clk by two
* flip-flops, so each clock reads how many of its two bits changed.
Xjb     j1     vss vss vdd vdd j1b           sky130_fd_sc_hd__inv_1
Xj0     rtick  j1b    vss vss vdd vdd j0     sky130_fd_sc_hd__dfxtp_1
Xj1     rtick  j0     vss vss vdd vdd j1     sky130_fd_sc_hd__dfxtp_1
Xy0a    clk    j0     vss vss vdd vdd y0a    sky130_fd_sc_hd__dfxtp_1
Xy0b    clk    y0a    vss vss vdd vdd y0     sky130_fd_sc_hd__dfxtp_1
Xz0     clk    y0     vss vss vdd vdd z0     sky130_fd_sc_hd__dfxtp_1
Xy1a    clk    j1     vss vss vdd vdd y1a    sky130_fd_sc_hd__dfxtp_1
Xy1b    clk    y1a    vss vss vdd vdd y1     sky130_fd_sc_hd__dfxtp_1
Xz1     clk    y1     vss vss vdd vdd z1     sky130_fd_sc_hd__dfxtp_1
Xstep0  y0     z0     vss vss vdd vdd e0     sky130_fd_sc_hd__xor2_1
Xstep1  y1     z1     vss vss vdd vdd e1     sky130_fd_sc_hd__xor2_1
Xadd0   window e0     vss vss vdd vdd a0b    sky130_fd_sc_hd__nand2_1
Xadd1   window e1     vss vss vdd vdd a1b    sky130_fd_sc_hd__nand2_1
Xadd0n  a0b    vss vss vdd vdd a0            sky130_fd_sc_hd__inv_1
Xadd1n  a1b    vss vss vdd vdd a1            sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- judge
* Charge packets on capacitors. While clk is high each up capacitor charges
* to vdd and the down capacitors empty; in the window each changed bit shares
* its up capacitor with vdet, and the down capacitor always does. vdet settles
* at vdd n Cu / (n Cu + Cd) for n changes a clock, over about forty clocks
* on Ce. A reference branch of the same build shares Cr = 0.5625 Cu every
* window, so vref stands where vdet would at n = 0.5625 (36 MHz), and a
* sampler compares the two once a clock. The trip therefore rests on a
* capacitor ratio, not on a gate's threshold. A stopped clock moves no
* packet, and the first clock after a gap moves at most two, about half the
* 43 mV between vdet at the window's top (31.8 MHz) and vref.
XMq0    q0     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while clk is high
XMq1    q1     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqr    qr     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0n   q0     a0     vdet   vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ share in the window
XMg0p   q0     a0b    vdet   vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1n   q1     a1     vdet   vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1p   q1     a1b    vdet   vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgrn   qr     window vref   vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgrp   qr     windowb vref  vdd  sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCq0    q0     vss    sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ Cu, 11.5 fF
XCq1    q1     vss    sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCqr    qr     vss    sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ Cr, 0.5625 Cu
XMqd    qd     clk    vss    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties Cd while clk is high
XMqe    qe     clk    vss    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgd    qd     window vdet   vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ both levels stay near 0.5 V
XMge    qe     window vref   vss  sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqd    qd     vss    sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ Cd, 1.5 Cu, keeps both levels low for the sampler
XCqe    qe     vss    sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMe7    vdet   runb   vss    vss  sky130_fd_pr__nfet_01v8   W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties vdet during the hold
XCe     vdet   vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Ce, 1 pF
XCr     vref   vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as Ce, so both rise alike from zero
Xjudge  vdd vss clk vdet vref over overb saff
Xtrip   over   vss vss vdd vdd aliasb        sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- rail detector
* Where the replica's fastest rate lies between the alias edge (33.4 MHz)
* and the judge's trip, as at ss_cold (36.8 MHz with the whole tail), the
* pump holds vlock at its top and the judge never trips. vlock one lvt
* threshold above the inverter's trip (1.30 to 1.41 V) then resets the lock;
* every corner's lock point lies at least 0.25 V below it.
XMa1    vdd    vlock  vsh    vss  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ wide follower, near its threshold, trips at 1.30 to 1.41 V
XMa2    vsh    nbias  vss    vss  sky130_fd_pr__nfet_01v8     W=0.65 L=6   nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ follower load, Iu/12
Xrail   vsh    vss vss vdd vdd railb         sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- wiring
Cwv     vlock  vss    30f   $ wire estimate, to both dividers
Cwi     window vss    5f    $ wire estimate
Cwt     rtick  vss    5f    $ wire estimate, from the replica comparator
.ends range_lock
