* Demux: 1:8 for the data and error slicers, 1 GHz in, bytes out on clk250.

* INVERTER
.subckt demux_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends demux_inv

* TRANSMISSION GATE
.subckt demux_tg a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum, each node sees one gate
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends demux_tg

* TWO-INPUT NAND
.subckt demux_nand a b y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMna y a mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ doubled for the series stack
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends demux_nand

* STATIC FLIP-FLOP
* Master-slave on transmission gates with clocked keepers, so the state survives a stopped
* clock. Both clock phases come from outside, which saves two inverters in every flip-flop.
.subckt demux_dff d ckp ckn q vdd vss wn=0.42 wp=0.84
Xtm d m1 ckn ckp vdd vss demux_tg
Xim m1 m2 vdd vss demux_inv
Xkm m2 m3 vdd vss demux_inv
Xfm m3 m1 ckp ckn vdd vss demux_tg
Xts m2 s1 ckp ckn vdd vss demux_tg
Xiq s1 q vdd vss demux_inv wn={wn} wp={wp}
Xks q s3 vdd vss demux_inv
Xfs s3 s1 ckn ckp vdd vss demux_tg
.ends demux_dff

* LATE CLOCK
* Two equal inverter chains give clkb and clk about 205 ps later at tt (275 ps at ss_hot,
* 160 ps at ff_cold). The delay follows the slicers' own delay over the corners.
.subckt demux_late clk clkb clk_late clkb_late vdd vss
Xp1 clkb clkb_1 vdd vss demux_inv                                       $ minimum, small load on the ckbuf
Xp2 clkb_1 clkb_2 vdd vss demux_inv l=0.25                              $ long channel sets the delay, setup shared by the two captures
Xp3 clkb_2 clkb_3 vdd vss demux_inv l=0.25
Xp4 clkb_3 clkb_late vdd vss demux_inv wn=0.84 wp=1.68                  $ two flip-flops and 20 um, sharp edge
Xn1 clk clk_1 vdd vss demux_inv
Xn2 clk_1 clk_2 vdd vss demux_inv l=0.25
Xn3 clk_2 clk_3 vdd vss demux_inv l=0.25
Xn4 clk_3 clk_late vdd vss demux_inv wn=0.84 wp=1.68
.ends demux_late

* FLIP-FLOP WITH RESET
* NANDs replace the master inverter and the slave keeper, so rn low forces q low with the
* clock at either level.
.subckt demux_dffr d ckp ckn rn q vdd vss
Xtm d m1 ckn ckp vdd vss demux_tg
Xim m1 rn m2 vdd vss demux_nand
Xkm m2 m3 vdd vss demux_inv
Xfm m3 m1 ckp ckn vdd vss demux_tg
Xts m2 s1 ckp ckn vdd vss demux_tg
Xiq s1 q vdd vss demux_inv
Xks q rn s3 vdd vss demux_nand
Xfs s3 s1 ckn ckp vdd vss demux_tg
.ends demux_dffr

.subckt demux d_ev d_od e_ev e_od clk clkb rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6 err7 clk250 vdd vss

* DIVIDER
* Johnson counter on clk. The phases p0 (a_n), p1 (b_n), p2 (a_p) and clk250 rise on four
* successive clk edges, about 280 ps after clk at tt, inside the odd slicers' output window.
Xca bn clk clkb rstn qa vdd vss demux_dffr
Xcb qa clk clkb rstn qb vdd vss demux_dffr
Xnb qb bn vdd vss demux_inv

* PHASE BUFFERS
* Each pair gives both clock polarities. The true phase leads its complement by one inverter,
* which the flip-flops tolerate because every data path between them is half a clk cycle or longer.
Xa1 qa a_n vdd vss demux_inv wn=0.84 wp=1.68                            $ eight flip-flops on each polarity
Xa2 a_n a_p vdd vss demux_inv wn=0.84 wp=1.68
Xb1 qb b_x vdd vss demux_inv wn=0.84 wp=1.68
Xb2 b_x clk250 vdd vss demux_inv wn=2 wp=4                              $ twenty flip-flops, the logic input and wire
Xb3 clk250 b_n vdd vss demux_inv wn=2 wp=4
Cw_a_n a_n vss 6f                                                       $ 30 um
Cw_a_p a_p vss 6f                                                       $ 30 um
Cw_b_n b_n vss 16f                                                      $ 80 um across the output register
Cw_clk250 clk250 vss 16f                                                $ 80 um across the output register

* ODD INPUT BUFFERS
* Two inverters delay the odd bits by about 60 ps to add hold margin at the phase edges, and
* keep the slicer load equal to the even side.
Xob1 d_od d_od_n vdd vss demux_inv
Xob2 d_od_n d_od_b vdd vss demux_inv wn=0.84 wp=1.68
Xeb1 e_od e_od_n vdd vss demux_inv
Xeb2 e_od_n e_od_b vdd vss demux_inv wn=0.84 wp=1.68

* EVEN RETIMING
* A slicer near its threshold answers up to about 480 ps after clk at ss_hot, which leaves too
* little setup before clkb. The even bits are therefore taken on the late copy of clkb and held
* for the clk-side phases. The late edge leaves about 190 ps of setup here at ss_hot and 165 ps
* into the phase flip-flops, whose earliest edge is a_n falling ahead of a_p.
Xlate clk clkb clk_late clkb_late vdd vss demux_late
Cw_clk_late clk_late vss 4f                                             $ 20 um
Cw_clkb_late clkb_late vss 4f                                           $ 20 um
Xed d_ev clkb_late clk_late ed vdd vss demux_dff
Xee e_ev clkb_late clk_late ee vdd vss demux_dff

* CAPTURE
* The odd bits go straight into the phase flip-flops, whose edges fall in the middle of the
* odd slicers' output window.
Xd0 ed a_n a_p cd0 vdd vss demux_dff
Xd1 d_od_b a_n a_p cd1 vdd vss demux_dff
Xd2 ed b_n clk250 cd2 vdd vss demux_dff
Xd3 d_od_b b_n clk250 cd3 vdd vss demux_dff
Xd4 ed a_p a_n cd4 vdd vss demux_dff
Xd5 d_od_b a_p a_n cd5 vdd vss demux_dff
Xe0 ee a_n a_p ce0 vdd vss demux_dff
Xe1 e_od_b a_n a_p ce1 vdd vss demux_dff
Xe2 ee b_n clk250 ce2 vdd vss demux_dff
Xe3 e_od_b b_n clk250 ce3 vdd vss demux_dff
Xe4 ee a_p a_n ce4 vdd vss demux_dff
Xe5 e_od_b a_p a_n ce5 vdd vss demux_dff

* OUTPUT REGISTER
* Bits 6 and 7 of each byte are taken directly at the launching edge.
Xo0 cd0 clk250 b_n d0 vdd vss demux_dff wn=0.84 wp=1.68                 $ cosim input and up to 100 um of wire
Xo1 cd1 clk250 b_n d1 vdd vss demux_dff wn=0.84 wp=1.68
Xo2 cd2 clk250 b_n d2 vdd vss demux_dff wn=0.84 wp=1.68
Xo3 cd3 clk250 b_n d3 vdd vss demux_dff wn=0.84 wp=1.68
Xo4 cd4 clk250 b_n d4 vdd vss demux_dff wn=0.84 wp=1.68
Xo5 cd5 clk250 b_n d5 vdd vss demux_dff wn=0.84 wp=1.68
Xo6 ed clk250 b_n d6 vdd vss demux_dff wn=0.84 wp=1.68
Xo7 d_od_b clk250 b_n d7 vdd vss demux_dff wn=0.84 wp=1.68
Xr0 ce0 clk250 b_n err0 vdd vss demux_dff wn=0.84 wp=1.68
Xr1 ce1 clk250 b_n err1 vdd vss demux_dff wn=0.84 wp=1.68
Xr2 ce2 clk250 b_n err2 vdd vss demux_dff wn=0.84 wp=1.68
Xr3 ce3 clk250 b_n err3 vdd vss demux_dff wn=0.84 wp=1.68
Xr4 ce4 clk250 b_n err4 vdd vss demux_dff wn=0.84 wp=1.68
Xr5 ce5 clk250 b_n err5 vdd vss demux_dff wn=0.84 wp=1.68
Xr6 ee clk250 b_n err6 vdd vss demux_dff wn=0.84 wp=1.68
Xr7 e_od_b clk250 b_n err7 vdd vss demux_dff wn=0.84 wp=1.68

.ends demux
