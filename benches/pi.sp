jeweleye pi: clk phase at every code with the lane's clock load

* SUPPLIES
Vpi vdd_pi 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}
Vload vdd_load 0 {vdd}

* BIAS
Iref vdd_bias iref 100u
Xbias iref vbn vbp vcm vdd_bias 0 bias
cw_vbn vbn 0 80f  $ 400 um, bias to CTLE, slicers and pi

* QUADRATURE CLOCKS
* Trapezoids from 0.9 to 1.5 V with 100 ps edges and 400 ps flat tops, the shape of a PULSE
* source, written as behavioural sources. A PULSE source sets a breakpoint at each corner and
* ngspice restarts its step after every one, which took 30 % of the time points here. At a 10 ps
* step limit the clk edges agree with the PULSE sources' within 0.22 ps.
B0 src0 0 V = time < 2e-10 ? 0.9 : 0.9 + 0.6*max(0, min(1, min((time-2e-10-floor((time-2e-10)/1e-9)*1e-9)/1e-10, (6e-10-(time-2e-10-floor((time-2e-10)/1e-9)*1e-9))/1e-10)))
B90 src90 0 V = time < 4.5e-10 ? 0.9 : 0.9 + 0.6*max(0, min(1, min((time-4.5e-10-floor((time-4.5e-10)/1e-9)*1e-9)/1e-10, (6e-10-(time-4.5e-10-floor((time-4.5e-10)/1e-9)*1e-9))/1e-10)))
B180 src180 0 V = time < 7e-10 ? 0.9 : 0.9 + 0.6*max(0, min(1, min((time-7e-10-floor((time-7e-10)/1e-9)*1e-9)/1e-10, (6e-10-(time-7e-10-floor((time-7e-10)/1e-9)*1e-9))/1e-10)))
B270 src270 0 V = time < 9.5e-10 ? 0.9 : 0.9 + 0.6*max(0, min(1, min((time-9.5e-10-floor((time-9.5e-10)/1e-9)*1e-9)/1e-10, (6e-10-(time-9.5e-10-floor((time-9.5e-10)/1e-9)*1e-9))/1e-10)))
R0 src0 ck0 50
R90 src90 ck90 50
R180 src180 ck180 50
R270 src270 ck270 50

* INTERPOLATOR AND CLOCK BUFFER
Xpi ck0 ck90 ck180 ck270
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ c64 c65 c66 c67 c68 c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79
+ c80 c81 c82 c83 c84 c85 c86 c87 c88 c89 c90 c91 c92 c93 c94 c95
+ c96 c97 c98 c99 c100 c101 c102 c103 c104 c105 c106 c107 c108 c109 c110 c111
+ c112 c113 c114 c115 c116 c117 c118 c119 c120 c121 c122 c123 c124 c125 c126 c127
+ out_p out_n vbn vdd_pi 0 pi
cw_out_p out_p 0 10f  $ 50 um, pi to ckbuf
cw_out_n out_n 0 10f  $ 50 um
Xckbuf out_p out_n clk clkb vdd_ckbuf 0 ckbuf
cw_clk clk 0 24f  $ 120 um, ckbuf to both delay lines
cw_clkb clkb 0 24f  $ 120 um

* DELAY LINE INPUTS
* Each delay line's first inverter with its load bank and the next inverter stands in for the
* whole line, because clk and clkb see only those gates. The data line's bank steps with the pi
* code (delay0 to delay5 through 1 kohm) as the lane's code buffers would drive it, and the
* copy's bank stays at code 0.
.subckt ckdelay_input clk clkb e0 e1 e2 e3 e4 e5 vdd vss
Xp1 clkb p1 vdd vss ckdelay_inv wn=1 wp=4
Xpb p1 e0 e1 e2 e3 e4 e5 vss ckdelay_bank
Xp2 p1 p2 vdd vss ckdelay_inv wn=1 wp=4
Xn1 clk n1 vdd vss ckdelay_inv wn=1 wp=4
Xnb n1 e0 e1 e2 e3 e4 e5 vss ckdelay_bank
Xn2 n1 n2 vdd vss ckdelay_inv wn=1 wp=4
.ends ckdelay_input
Xckdelay_e clk clkb 0 0 0 0 0 0 vdd_ckbuf 0 ckdelay_input
Xckdelay clk clkb delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckbuf 0 ckdelay_input

* Trapezoidal integration, because Gear's damping moved the clk edge by 3.6 to 4.5 ps against
* trapezoidal steps over fifteen codes. reltol goes back to ngspice's default of 1e-3 after the
* header's 1e-4, and KLU is used, which cut 40 ns of this deck from over 500 s to 304 s.
* abstol and vntol are the lane's, which take about 5 % fewer Newton iterations at the same time
* points. Device bypass (12 ps) and a larger gmin (2 ps) moved the edges too far.
.option reltol=1e-3 klu abstol=1e-10 vntol=1e-5

* CONTROL PINS
