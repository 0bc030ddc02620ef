jeweleye pi: output phase at every code

* SUPPLIES
Vpi vdd_pi 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}

* BIAS
Iref vdd_bias iref 100u
Xbias iref vbn vbp vcm vdd_bias 0 bias
cw_vbn vbn 0 80f  $ 400 um, bias to CTLE, slicers and pi

* QUADRATURE CLOCKS
V0 src0 0 PULSE(0.9 1.5 0.2n 100p 100p 400p 1n)
V90 src90 0 PULSE(0.9 1.5 0.45n 100p 100p 400p 1n)
V180 src180 0 PULSE(0.9 1.5 0.7n 100p 100p 400p 1n)
V270 src270 0 PULSE(0.9 1.5 0.95n 100p 100p 400p 1n)
R0 src0 ck0 50
R90 src90 ck90 50
R180 src180 ck180 50
R270 src270 ck270 50

* CONTROL PINS
.include pi_pins.inc

* INTERPOLATOR AND LOAD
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

* Sixty-four codes of 2 ns each follow a 10 ns start, which lets vbn and its decoupling settle
* after the operating point.
.control
tran 2p 138n 0 5p
wrdata pi_wave.txt v(out_p) v(out_n) v(src0) v(src180) i(vpi) v(vdd_pi)
.endc

.end
