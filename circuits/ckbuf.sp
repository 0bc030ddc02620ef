* Clock buffer: CML from the interpolator to full-swing clk and clkb.

* BUFFER HALF
* The input is AC coupled into an inverter held at its own trip point, so the interpolator's
* common mode (1.3 to 1.5 V) does not bear on the duty cycle.
.subckt ckbuf_half in y yx z zx yo vdd vss
XCc in x sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                        $ about 72 fF, large against the Miller input of the first stage
XMfn x vdd a vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ always-on feedback gate, long so it barely loads the first stage
XMfp x vss a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GAIN STAGES
* The two class-A stages are low-Vt. With standard devices at ss, 1.71 V and 0 C the thresholds
* add up to nearly the supply, the stage at its trip point carries almost no current, and the
* buffer stopped toggling below 0.48 Vppd and latched behind the 0.4 Vppd stand-in.
XM1p a x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=0.35 ad=0.70 as=0.70 pd=5.38 ps=5.38   $ class A at its own trip point, L at the low-Vt pfet's minimum
XM1n a x vss vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ low-Vt, sets the bias current with the pfet
XM2p y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=0.35 ad=0.70 as=0.70 pd=5.38 ps=5.38   $ same devices as the first stage, so it slices at the bias
XM2n y a vss vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM3p z y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ standard Vt, y already swings most of the rail
XM3n z y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EDGE AVERAGING
* Inverters from the other half pull y and z toward the complement of that half. Both halves
* slice at the same wrong threshold, so one is early where the other is late, and the coupling
* moves both edges to their mean. A pair as strong as its driver latched and skipped cycles, so
* the coupling at y is kept weak.
XMyp y yx vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ weak, because y is driven from a stage that is not full swing
XMyn y yx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMzp z zx vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18    $ 90 % of the stage it opposes
XMzn z zx vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

* DRIVER
XM4p yo z vdd vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.15 nf=2 ad=0.96 as=1.91 pd=7.18 ps=14.36   $ p to n of 2.2 sets equal crossing delays into about 75 fF
XM4n yo z vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
.ends ckbuf_half

.subckt ckbuf in_p in_n clk clkb vdd vss
Xp in_p yp yn zp zn clk vdd vss ckbuf_half
Xn in_n yn yp zn zp clkb vdd vss ckbuf_half
.ends ckbuf
