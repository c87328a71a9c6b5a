* ------------------------------------------------------------------------------
* divider.spice    Lock-controlled current divider ahead of the ring
* ------------------------------------------------------------------------------

.subckt divider iin iring idump vlock vdd vss vc vd

* ---------------------------------------------------------------- ring gate level
* The ring branch gate sits at vdd/6, low enough that iin stays within the
* saturation range of the V-to-I output at full steering.
xrt   vdd   vc      vss  sky130_fd_pr__res_high_po W=0.35 L=330   $ 5 uA string
xrb   vc    vss     vss  sky130_fd_pr__res_high_po W=0.35 L=66    $ sets vc near 0.3 V

* ---------------------------------------------------------------- lock level shift
* The follower lowers vlock by one lvt threshold, so the lock point sits near
* the middle of the pump range instead of at its floor.
xfol  vdd   vlock   vd   vss  sky130_fd_pr__nfet_01v8_lvt W=4    L=0.5 nf=1 ad=1.16  as=1.16   pd=8.58 ps=8.58   $ wide, small and steady level shift
xfl   vd    vdd     vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ long load, about 5 uA so vd slews 2 V/us into the pair; W=0.42 L=20 misbehaves at ss, 125 C

* ---------------------------------------------------------------- steering pair
* Equal devices split exactly in half whatever the current when vd equals vc.
xmr   iring vc      iin  iin  sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6   $ long channel, ratio holds at 0.2 V drop
xmd   idump vd      iin  iin  sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6   $ matches the ring branch

cwi   iin   vss 5f   $ wire estimate

.ends divider
