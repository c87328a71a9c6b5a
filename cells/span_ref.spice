* ------------------------------------------------------------------------------
* span_ref.spice        Switched-capacitor span reference for the V-to-I
* ------------------------------------------------------------------------------
.subckt span_ref vdd vss clk pbias ptail rtop rsense

* ---------------------------------------------------------------- clock phases
* Two phases that never overlap, so Csc never shorts vx to ground.
Xdly    clk    vss vss vdd vdd clkd           sky130_fd_sc_hd__dlygate4sd3_1
Xph1    clk    clkd   vss vss vdd vdd ph1     sky130_fd_sc_hd__and2_1
Xph2    clk    clkd   vss vss vdd vdd ph2     sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------- switched-capacitor resistor
* Iu flows into vx, which Csc empties once a clock, so vx = Iu T/Csc.
XMi     vx     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8   W=4    L=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Iu, the unit
XMs1    vx     ph1    top    vss  sky130_fd_pr__nfet_01v8   W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charge switch, settles Csc in well under a phase
XMs2    top    ph2    vss    vss  sky130_fd_pr__nfet_01v8   W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empty switch
XCsc    top    vss    sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 $ 0.76 pF, sets vx = 0.40 V, the tail's Itail Rdeg
XCf     vx     vss    sky130_fd_pr__cap_mim_m3_1 w=45   l=45   $ 4 pF smooths the step Csc takes each clock

* ---------------------------------------------------------------- servo amplifier
* Drives the tail mirror until the replica's Itail Rdeg equals vx. rtop and
* rsense are joined by the level above, and the stability bench opens them.
XM1     og     rsense cs     cs   sky130_fd_pr__pfet_01v8_lvt W=10  L=1    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, lvt for the 0.4 V inputs
XM2     d2     vx     cs     cs   sky130_fd_pr__pfet_01v8_lvt W=10  L=1    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input, matched to XM1
XM3     d2     d2     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2   L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode
XM4     og     d2     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2   L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load mirror
XM5     cs     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8   W=2    L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, Iu/2
XCc     og     vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF dominant pole of the span loop, below the ptail pole of the 80 uA tails

* ---------------------------------------------------------------- tail mirror
* The diode and the replica are each one unit of the V-to-I's four-unit
* tail, and the replica's Rdeg is four of its Rdeg in series, so the tail
* gets four times the replica's current at the same Itail x Rdeg.
XMc     ptail  og     vss    vss  sky130_fd_pr__nfet_01v8   W=16   L=1    nf=1 ad=4.64 as=4.64 pd=32.58  ps=32.58  $ converts the servo output to tail current
XMd     ptail  ptail  vdd    vdd  sky130_fd_pr__pfet_01v8   W=25   L=1    nf=1 ad=7.25 as=7.25 pd=50.58  ps=50.58  $ diode, one tail unit
XMr     rtop   ptail  vdd    vdd  sky130_fd_pr__pfet_01v8   W=25   L=1    nf=1 ad=7.25 as=7.25 pd=50.58  ps=50.58  $ replica tail, one unit
XRdeg1  rtop   rd1    vss    sky130_fd_pr__res_high_po W=2 L=27 $ replica of Rdeg
XRdeg2  rd1    rd2    vss    sky130_fd_pr__res_high_po W=2 L=27 $ replica of Rdeg
XRdeg3  rd2    rd3    vss    sky130_fd_pr__res_high_po W=2 L=27 $ replica of Rdeg
XRdeg4  rd3    vss    vss    sky130_fd_pr__res_high_po W=2 L=27 $ replica of Rdeg
.ends span_ref
