.subckt term in_p in_n vcm vss

* TERMINATION HALVES
* Each half is four 200 ohm strips in parallel. The head resistance of a 5.73 um strip is
* about 58 ohm, so the body is kept short (l=2.25) to land the strip at 200 ohm.
XRP1 in_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRP2 in_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRP3 in_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRP4 in_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN1 in_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN2 in_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN3 in_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN4 in_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* CENTRE TAP
XCTAP vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.2 pF, common-mode ground at the tap

.ends term
