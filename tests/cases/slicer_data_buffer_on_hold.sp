* Data slicer: StrongARM with an lvt input pair, output SR latch and a static 6-bit offset trim.
.subckt slicer_data in_p in_n clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss

* STRONGARM CORE
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16        $ carries both pairs, wider than the first cut's 4 um to keep the decision delay
XMinp dn in_p tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 nf=2 ad=0.72 as=1.45 pd=5.58 ps=11.16     $ 1.25 um2 of gate for about 8 mV offset sigma
XMinn dp in_n tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 nf=2 ad=0.72 as=1.45 pd=5.58 ps=11.16
* The trim pair works against the signal pair: ref_p above ref_n discharges dp first.
XMthp dp ref_p tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.25 nf=4 ad=1.45 as=2.17 pd=11.16 ps=16.74  $ twice the signal pair, as in the error slicer
XMthn dn ref_n tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.25 nf=4 ad=1.45 as=2.17 pd=11.16 ps=16.74
XMcn on op dn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16               $ wide at minimum length, cuts the latch offset without slowing regeneration
XMcp op on dp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMpn on op vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMpp op on vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PRECHARGE
XMron on clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ full reset at ss_hot, a weaker one left a memory of the last bit
XMrop op clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ internal nodes too, so no charge is left from the last decision
XMrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* The StrongARM outputs see only these inverters, whose input state is the same at every
* evaluation. Loading them with the latch directly gave 17 mV of hysteresis toward the last bit.
XMsp set on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ threshold skewed low so the common-mode droop does not fire both
XMsn set on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp rst op vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn rst op vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMls hold_b set vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ overpowers the keeper pfet, and a 0 still reaches q 85 to 90 ps after a 1 would at tt
XMlr hold rst vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkp1 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkn1 hold hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkp2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkn2 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT BUFFERS
XMqp q hold vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ drives the demux flip-flop and its wire
XMqn q hold_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbp qb hold vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbn qb hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM BIT COMPLEMENTS
XMi0p cb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ minimum, the load is one steering gate
XMi0n cb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p cb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1n cb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p cb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2n cb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3p cb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3n cb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4p cb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4n cb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi5p cb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi5n cb5 trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRIM DAC
* A scaled copy of the CTLE's second-stage load (shared top resistor, one resistor a side) with
* its tail current steered by the code instead of the signal, so ref_p and ref_n sit at the
* CTLE's output common mode at every corner. Bit i steers 2^i unit sources onto ref_n (raising
* the threshold) or ref_p. Keep every current source at unit size, or the weights break.
XRtop vdd top vss sky130_fd_pr__res_high_po W=1 L=82                       $ about 28 kohm, puts the ref common mode on the CTLE's
XRp top ref_p vss sky130_fd_pr__res_high_po W=2 L=12.9                     $ about 2.2 kohm, 0.8 mV a unit
XRn top ref_n vss sky130_fd_pr__res_high_po W=2 L=12.9                     $ about 2.2 kohm, 0.8 mV a unit
XCrp ref_p vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8                                          $ about 130 fF, holds ref_p against kickback from the pair
XCrn ref_n vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMu0 src_u vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42              $ L=16 gives about 0.35 uA a unit at tt
XMup ref_p vdd src_u vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ fixed unit on ref_p, so code 32 is balanced
XMs0 src0 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42               $ one unit
XMt0n ref_n trim0 src0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ minimum length, the switch only passes its unit currents
XMt0p ref_p cb0 src0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 src1 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=16 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84          $ 2 unit fingers
XMt1n ref_n trim1 src1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84
XMt1p ref_p cb1 src1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84
XMs2 src2 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=16 nf=4 ad=0.24 as=0.37 pd=2.84 ps=4.26          $ 4 unit fingers
XMt2n ref_n trim2 src2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.24 as=0.37 pd=2.84 ps=4.26
XMt2p ref_p cb2 src2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.24 as=0.37 pd=2.84 ps=4.26
XMs3 src3 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=16 nf=8 ad=0.49 as=0.61 pd=5.68 ps=7.1           $ 8 unit fingers
XMt3n ref_n trim3 src3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.49 as=0.61 pd=5.68 ps=7.1
XMt3p ref_p cb3 src3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.49 as=0.61 pd=5.68 ps=7.1
XMs4 src4 vbn vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=16 nf=16 ad=0.97 as=1.1 pd=11.36 ps=12.78        $ 16 unit fingers
XMt4n ref_n trim4 src4 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.97 as=1.1 pd=11.36 ps=12.78
XMt4p ref_p cb4 src4 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.97 as=1.1 pd=11.36 ps=12.78
XMs5 src5 vbn vss vss sky130_fd_pr__nfet_01v8 W=13.44 L=16 nf=32 ad=1.95 as=2.07 pd=22.72 ps=24.14      $ 32 unit fingers
XMt5n ref_n trim5 src5 vss sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=1.95 as=2.07 pd=22.72 ps=24.14
XMt5p ref_p cb5 src5 vss sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=1.95 as=2.07 pd=22.72 ps=24.14

* WIRES
cw_on on vss 1f     $ 5 um
cw_op op vss 1f     $ 5 um
cw_dn dn vss 0.8f   $ 4 um
cw_dp dp vss 0.8f   $ 4 um
.ends slicer_data
