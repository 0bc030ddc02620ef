* Data clock delay: clk and clkb delayed by a 6-bit code for the data slicers and the demux.

* INVERTER
.subckt ckdelay_inv a y vdd vss wn=1 wp=4
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ckdelay_inv

* LOAD BANKS
* A unit is a switch in series with a MOS capacitor, and bit k closes 2^(k+1) units over the four
* nodes of a path. Two of the nodes fall and two rise on each output edge, and every bit loads
* both kinds alike, so the rising and falling output edges move together and the duty holds at
* every code. Only the first two nodes carry bit 0.

.subckt ckdelay_bank n e0 e1 e2 e3 e4 e5 vss
XMs0 n e0 m0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                                $ minimum switch, drain toward the node so an open unit adds little, source unshared so every unit's node is alike
XMc0 vss m0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42                              $ about 0.9 fF in inversion, one unit is half a step
XMs1 n e1 m1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                                $ 1 unit
XMc1 vss m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42                             $ 1 unit
XMs2 n e2 m2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84                           $ 2 units
XMc2 vss m2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84                        $ 2 units
XMs3 n e3 m3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.244 as=0.488 pd=2.84 ps=5.68                           $ 4 units
XMc3 vss m3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.25 nf=4 ad=0.244 as=0.365 pd=2.84 ps=4.26                        $ 4 units
XMs4 n e4 m4 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.487 as=0.976 pd=5.68 ps=11.4                           $ 8 units
XMc4 vss m4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.25 nf=8 ad=0.487 as=0.609 pd=5.68 ps=7.1                         $ 8 units
XMs5 n e5 m5 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.974 as=1.95 pd=11.4 ps=22.7                           $ 16 units
XMc5 vss m5 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.25 nf=16 ad=0.974 as=1.1 pd=11.4 ps=12.8                         $ 16 units
.ends ckdelay_bank

.subckt ckdelay_bank_upper n e1 e2 e3 e4 e5 vss
XMs1 n e1 m1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                                $ 1 unit
XMc1 vss m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42                             $ 1 unit
XMs2 n e2 m2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84                           $ 2 units
XMc2 vss m2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84                        $ 2 units
XMs3 n e3 m3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.244 as=0.488 pd=2.84 ps=5.68                           $ 4 units
XMc3 vss m3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.25 nf=4 ad=0.244 as=0.365 pd=2.84 ps=4.26                        $ 4 units
XMs4 n e4 m4 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.487 as=0.976 pd=5.68 ps=11.4                           $ 8 units
XMc4 vss m4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.25 nf=8 ad=0.487 as=0.609 pd=5.68 ps=7.1                         $ 8 units
XMs5 n e5 m5 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.974 as=1.95 pd=11.4 ps=22.7                           $ 16 units
XMc5 vss m5 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.25 nf=16 ad=0.974 as=1.1 pd=11.4 ps=12.8                         $ 16 units
.ends ckdelay_bank_upper

.subckt ckdelay_bank_last n e1 e2 e3 e4 e5 vss
XMs1 n e1 m1 vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84                                $ 1.5 times the unit, because this node's driver is 1.5 times wider
XMc1 vss m1 vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.25 ad=0.183 as=0.183 pd=1.84 ps=1.84                             $ 1 unit
XMs2 n e2 m2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=2 ad=0.183 as=0.365 pd=1.84 ps=3.68                           $ 2 units
XMc2 vss m2 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.25 nf=2 ad=0.183 as=0.365 pd=1.84 ps=3.68                        $ 2 units
XMs3 n e3 m3 vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=4 ad=0.365 as=0.731 pd=3.68 ps=7.36                           $ 4 units
XMc3 vss m3 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.25 nf=4 ad=0.365 as=0.548 pd=3.68 ps=5.52                        $ 4 units
XMs4 n e4 m4 vss sky130_fd_pr__nfet_01v8 W=5.04 L=0.15 nf=8 ad=0.731 as=1.46 pd=7.36 ps=14.7                            $ 8 units
XMs5 n e5 m5 vss sky130_fd_pr__nfet_01v8 W=10.08 L=0.15 nf=16 ad=1.46 as=2.92 pd=14.7 ps=29.4                           $ 16 units
XMc5 vss m5 vss vss sky130_fd_pr__nfet_01v8 W=10.08 L=0.25 nf=16 ad=1.46 as=1.64 pd=14.7 ps=16.6                        $ 16 units
.ends ckdelay_bank_last

* DELAY PATH
* Four switched nodes keep each node's share of the range near 75 ps at ss_hot. With two nodes
* the node edges at the top codes ran past half a period there, the swing stopped short of the
* rails and the duty reached 55 %.
.subckt ckdelay_path in out e0 e1 e2 e3 e4 e5 vdd vss
X1 in n1 vdd vss ckdelay_inv wn=1 wp=4                                   $ p four times n, so each node rises as fast as it falls
Xb1 n1 e0 e1 e2 e3 e4 e5 vss ckdelay_bank
X2 n1 n2 vdd vss ckdelay_inv wn=1 wp=4
Xb2 n2 e0 e1 e2 e3 e4 e5 vss ckdelay_bank
X3 n2 n3 vdd vss ckdelay_inv wn=1 wp=4
Xb3 n3 e1 e2 e3 e4 e5 vss ckdelay_bank_upper
X4 n3 n4 vdd vss ckdelay_inv wn=1.5 wp=6                                 $ drives the output stage's 9.6 um of gate
Xb4 n4 e1 e2 e3 e4 e5 vss ckdelay_bank_last
XMop out n4 vdd vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.15 nf=2 ad=0.96 as=1.91 pd=7.18 ps=14.36   $ as the ckbuf driver, two data slicers, the demux and 100 um
XMon out n4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
.ends ckdelay_path

.subckt ckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd vss

* CODE BUFFERS
* The pins arrive through 1 kohm. The second inverter of each bit is sized for the switch gates
* it drives, so a new code settles well within 0.3 ns.
Xf0 delay0 f0 vdd vss ckdelay_inv wn=0.5 wp=1
Xf1 delay1 f1 vdd vss ckdelay_inv wn=0.5 wp=1
Xf2 delay2 f2 vdd vss ckdelay_inv wn=0.5 wp=1
Xf3 delay3 f3 vdd vss ckdelay_inv wn=0.5 wp=1
Xf4 delay4 f4 vdd vss ckdelay_inv wn=1 wp=2
Xf5 delay5 f5 vdd vss ckdelay_inv wn=2 wp=4
Xe0 f0 e0 vdd vss ckdelay_inv wn=0.42 wp=0.84                              $ 1.7 um of switch gate
Xe1 f1 e1 vdd vss ckdelay_inv wn=0.42 wp=0.84
Xe2 f2 e2 vdd vss ckdelay_inv wn=1 wp=2
Xe3 f3 e3 vdd vss ckdelay_inv wn=2 wp=4
Xe4 f4 e4 vdd vss ckdelay_inv wn=4 wp=8
Xe5 f5 e5 vdd vss ckdelay_inv wn=8 wp=16                                   $ 60 um of switch gate

* PATHS
* Each output is taken from the other clock through five inversions, which saves a stage.
Xp clkb clk_d e0 e1 e2 e3 e4 e5 vdd vss ckdelay_path
Xn clk clkb_d e0 e1 e2 e3 e4 e5 vdd vss ckdelay_path
.ends ckdelay
