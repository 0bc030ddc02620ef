* Data slicer: StrongARM latch with an lvt input pair, output SR latch and a 6-bit offset trim.
.subckt slicer_data in_p in_n clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss

* STRONGARM CORE
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16       $ strong tail so the pair starts with full overdrive
XMinp dn in_p tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16  $ 1.25 um2 of gate for about 8 mV offset sigma
XMinn dp in_n tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.25 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
XMcn on op dn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16                  $ wide at minimum length, cuts the latch offset without slowing regeneration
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
XMls hold_b set vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ overpowers the keeper pfet, keeper sized so q falls within 400 ps at ss_hot
XMlr hold rst vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkp1 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkn1 hold hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkp2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkn2 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT BUFFERS
XMqp q hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ drives the demux flip-flop and its wire
XMqn q hold_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbp qb hold vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbn qb hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM BIT COMPLEMENTS
XMi0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4p tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4n tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi5p tb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi5n tb5 trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRIM DAC
* Each bit is 2^i copies of one unit cell (a vbn current source and a steering pair) whose node
* joins rail_p (raising the threshold) or rail_n. One extra unit always joins rail_n, so code 32
* is balanced and every code puts 64 units on the two rails. The evaluation lasts only tens of
* ps, so most of the trim comes from the charge the unit nodes share with dp and dn when the
* clocked switches close. Keep every device of the cell at unit size, or the weights break.
XMen dn clk rail_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ long L, its Vt mismatch sets the shared charge
XMep dp clk rail_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The rails are cleared while clk is low. At ss_hot the unit sources alone left 10 to 20 mV on
* them that followed the last decision and bent the DAC curve.
XMcbp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcbn clk_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMzn rail_n clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMzp rail_p clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMu0 src_u vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L=2 gives about 3 uA a unit
XMtun rail_n vdd src_u vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtup rail_p vss src_u vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ balances the rail loads
XMs0 src0 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt0p rail_p trim0 src0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt0n rail_n tb0 src0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 src1 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=2 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
XMt1p rail_p trim1 src1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
XMt1n rail_n tb1 src1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
XMs2 src2 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=2 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68
XMt2p rail_p trim2 src2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68
XMt2n rail_n tb2 src2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68
XMs3 src3 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=2 nf=8 ad=0.96 as=0.96 pd=11.36 ps=11.36
XMt3p rail_p trim3 src3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.96 as=0.96 pd=11.36 ps=11.36
XMt3n rail_n tb3 src3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.96 as=0.96 pd=11.36 ps=11.36
XMs4 src4 vbn vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=2 nf=16 ad=1.92 as=1.92 pd=22.72 ps=22.72
XMt4p rail_p trim4 src4 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=1.92 as=1.92 pd=22.72 ps=22.72
XMt4n rail_n tb4 src4 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=1.92 as=1.92 pd=22.72 ps=22.72
XMs5 src5 vbn vss vss sky130_fd_pr__nfet_01v8 W=13.44 L=2 nf=32 ad=3.84 as=3.84 pd=45.44 ps=45.44
XMt5p rail_p trim5 src5 vss sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=3.84 as=3.84 pd=45.44 ps=45.44
XMt5n rail_n tb5 src5 vss sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=3.84 as=3.84 pd=45.44 ps=45.44

* WIRES
cw_on on vss 1f     $ 5 um
cw_op op vss 1f     $ 5 um
cw_dn dn vss 0.6f   $ 3 um
cw_dp dp vss 0.6f   $ 3 um
.ends slicer_data
