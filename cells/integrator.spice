* ------------------------------------------------------------------------------
* integrator.spice        Active-RC first integrator of the modulator
* ------------------------------------------------------------------------------

.include ota.spice

.subckt integrator vdd vss vinp vinn outp outn vgp vgn vocm pbias fbp fbn

* ---------------------------------------------------------------- input resistors
* Rin is five 1.6 kohm units in series; Rref in the bias block is sixteen of the
* same unit, so the code gain rests on a count of identical resistors. The
* units are 4 um wide for the offset and gain spread.
XRP1  vinp  rp1   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRP2  rp1   rp2   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRP3  rp2   rp3   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRP4  rp3   rp4   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRP5  rp4   vgp   vss   sky130_fd_pr__res_high_po  w=4  l=18.47

XRN1  vinn  rn1   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRN2  rn1   rn2   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRN3  rn2   rn3   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRN4  rn3   rn4   vss   sky130_fd_pr__res_high_po  w=4  l=18.47
XRN5  rn4   vgn   vss   sky130_fd_pr__res_high_po  w=4  l=18.47

* ---------------------------------------------------------------- feedback capacitors
* Crossed so that outp rises with vinp. The far plates come out on fbp and
* fbn, which the level above joins to outp and outn, so that the stability
* bench can open the differential loop there.
XCFP  vgp   fbn   sky130_fd_pr__cap_mim_m3_1  w=39.3   l=39.3    $ 3.12 pF, a of 0.8 to 0.9 at tt, ss_cold and ff_cold with the V-to-I that follows within 6 ns
XCFN  vgn   fbp   sky130_fd_pr__cap_mim_m3_1  w=39.3   l=39.3

* ---------------------------------------------------------------- amplifier
XOTA  vdd   vss   vgp   vgn   outp  outn  vocm  pbias  ota

* ---------------------------------------------------------------- wire estimates
CWGP  vgp   vss   20f   $ wire estimate
CWGN  vgn   vss   20f   $ wire estimate
CWOP  outp  vss   20f   $ wire estimate
CWON  outn  vss   20f   $ wire estimate

.ends integrator
