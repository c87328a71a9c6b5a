* ------------------------------------------------------------------------------
* divider.spice    Lock-controlled current dividers of both VCO paths
* ------------------------------------------------------------------------------

.subckt divider iin_main iin_rep iring_main iring_rep idump vlock vdd vss

* ---------------------------------------------------------------- ring gate level
* One string sets the ring-side gate of both pairs, so its error is common
* to the main and replica paths. The string runs at 15 uA so that vc, loaded
* by 6 pF of pair gates, recovers from ring kickback within about 70 ns.
xrt   vdd   vc      vss  sky130_fd_pr__res_high_po W=0.35 L=110   $ 15 uA string
xrb   vc    vss     vss  sky130_fd_pr__res_high_po W=0.35 L=14.6  $ sets vc near 0.2 V

* ---------------------------------------------------------------- lock level shift
* One follower drives the dump-side gate of both pairs, so its offset moves
* the main and replica ratios together.
xfol  vdd   vlock   vd   vss  sky130_fd_pr__nfet_01v8_lvt W=4    L=0.5 nf=1 ad=1.16  as=1.16   pd=8.58 ps=8.58   $ wide, small and steady level shift
xfl   vd    vdd     vss  vss  sky130_fd_pr__nfet_01v8     W=0.5  L=8  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 12 uA, holds vd against ring kickback through the dump gates

* ---------------------------------------------------------------- main pair
xmrm  iring_main vc iin_main iin_main sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ 320 um2 for matching, weak inversion for headroom
xmdm  idump      vd iin_main iin_main sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ matches the ring branch

* ---------------------------------------------------------------- replica pair
xmrr  iring_rep  vc iin_rep  iin_rep  sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ as the main pair
xmdr  idump      vd iin_rep  iin_rep  sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ as the main pair

* ---------------------------------------------------------------- wires
cwim  iin_main vss 5f   $ wire estimate
cwir  iin_rep  vss 5f
cwvc  vc       vss 5f
cwvd  vd       vss 5f

.ends divider
