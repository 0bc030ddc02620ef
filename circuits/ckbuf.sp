* Clock buffer: CML from the interpolator to full-swing clk and clkb.

* BUFFER HALF
* The input is AC coupled into an inverter held at its own trip point, so the limiter's common
* mode does not bear on the duty cycle.
.subckt ckbuf_half in y yx z zx yo vdd vss
XCc in x sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                        $ about 32 fF
XMfn x vdd a vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ always-on feedback gate, long so it barely loads the first stage
XMfp x vss a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GAIN STAGES
* The limiter ahead of them gives x about 0.35 V pp with steep edges, so standard devices at
* minimum length are fast enough, and the stage still toggles at ss_cold.
XM1p a x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ class A at its own trip point, p to n of 2 puts the trip near mid-rail
XM1n a x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2p y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same devices as the first stage, so it slices at the bias
XM2n y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3p z y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3n z y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EDGE AVERAGING
* Inverters from the other half pull y and z toward the complement of that half. Both halves
* slice at the same wrong threshold, so one is early where the other is late, and the coupling
* moves both edges to their mean. A pair as strong as its driver latched and skipped cycles, so
* the coupling at y is kept weak.
XMyp y yx vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ weak, about a fifth of the stage it opposes
XMyn y yx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMzp z zx vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18    $ 90 % of the stage it opposes
XMzn z zx vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

* DRIVER
XM4p yo z vdd vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.15 nf=2 ad=0.96 as=1.91 pd=7.18 ps=14.36   $ p to n of 2.2 sets equal crossing delays into the lane's 36 fF a side, wire and both delay lines' first inverter
XM4n yo z vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
.ends ckbuf_half

.subckt ckbuf in_p in_n clk clkb vdd vss

* LIMITER BIAS
XRb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=45                                 $ about 46 kohm, 19 uA at tt
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror diode, long for matching with the tails

* LIMITER
* Two resistor-loaded pairs with current-source tails. The inverters alone were slower on the
* smaller mid-quadrant swing of the interpolator, by 15 ps at tt and 27 ps at ss_hot. A pair is
* linear about its crossing, so its zero crossing does not move with the input swing, and two of
* them steepen the edges into the inverters: the clk edge now moves 9 ps at tt between 0.45 and
* 0.85 Vppd where it moved 53 ps. A constant tail current also keeps each output's common mode at
* the crossing equal to its mean, where the AC-coupled inverter slices.
XMt0 t0 nb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ three times the diode, 62 uA at tt, 53 at ss_hot, 75 at ff_cold
XM0a l0n in_p t0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ low-Vt, leaves the tail 0.3 V above its saturation voltage at the interpolator's 1.28 V common mode at ss_hot
XM0b l0p in_n t0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRl0a vdd l0n vss sky130_fd_pr__res_high_po w=1 l=13                                  $ about 4.6 kohm, 0.29 V a side when switched
XRl0b vdd l0p vss sky130_fd_pr__res_high_po w=1 l=13
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1a l1n l0p t1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM1b l1p l0n t1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRl1a vdd l1n vss sky130_fd_pr__res_high_po w=1 l=13
XRl1b vdd l1p vss sky130_fd_pr__res_high_po w=1 l=13

* HALVES
Xp l1p yp yn zp zn clk vdd vss ckbuf_half
Xn l1n yn yp zn zp clkb vdd vss ckbuf_half
.ends ckbuf
