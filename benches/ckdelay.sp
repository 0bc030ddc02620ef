jeweleye ckdelay: data-clock delay at every code behind the interpolator, ckbuf and a copy of the line at code 0, with the lane's load

* SUPPLIES
Vpi vdd_pi 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}
Vckdelay vdd_ckdelay 0 {vdd}
Vckdelay_e vdd_ckdelay_e 0 {vdd}
Vload vdd_load 0 {vdd}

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

* INTERPOLATOR AT CODE 16
* Units 0 to 15 on the second pair and 16 to 31 on the first, where the swing and so the clk edge
* are at their smallest. Every pin is tied through 1 kohm as in the lane.
Vcode_one code_one 0 {vdd}
Rc0 0 c0 1k
Rc1 0 c1 1k
Rc2 0 c2 1k
Rc3 0 c3 1k
Rc4 0 c4 1k
Rc5 0 c5 1k
Rc6 0 c6 1k
Rc7 0 c7 1k
Rc8 0 c8 1k
Rc9 0 c9 1k
Rc10 0 c10 1k
Rc11 0 c11 1k
Rc12 0 c12 1k
Rc13 0 c13 1k
Rc14 0 c14 1k
Rc15 0 c15 1k
Rc16 code_one c16 1k
Rc17 code_one c17 1k
Rc18 code_one c18 1k
Rc19 code_one c19 1k
Rc20 code_one c20 1k
Rc21 code_one c21 1k
Rc22 code_one c22 1k
Rc23 code_one c23 1k
Rc24 code_one c24 1k
Rc25 code_one c25 1k
Rc26 code_one c26 1k
Rc27 code_one c27 1k
Rc28 code_one c28 1k
Rc29 code_one c29 1k
Rc30 code_one c30 1k
Rc31 code_one c31 1k
Rc32 code_one c32 1k
Rc33 code_one c33 1k
Rc34 code_one c34 1k
Rc35 code_one c35 1k
Rc36 code_one c36 1k
Rc37 code_one c37 1k
Rc38 code_one c38 1k
Rc39 code_one c39 1k
Rc40 code_one c40 1k
Rc41 code_one c41 1k
Rc42 code_one c42 1k
Rc43 code_one c43 1k
Rc44 code_one c44 1k
Rc45 code_one c45 1k
Rc46 code_one c46 1k
Rc47 code_one c47 1k
Rc48 0 c48 1k
Rc49 0 c49 1k
Rc50 0 c50 1k
Rc51 0 c51 1k
Rc52 0 c52 1k
Rc53 0 c53 1k
Rc54 0 c54 1k
Rc55 0 c55 1k
Rc56 0 c56 1k
Rc57 0 c57 1k
Rc58 0 c58 1k
Rc59 0 c59 1k
Rc60 0 c60 1k
Rc61 0 c61 1k
Rc62 0 c62 1k
Rc63 0 c63 1k
Rc64 0 c64 1k
Rc65 0 c65 1k
Rc66 0 c66 1k
Rc67 0 c67 1k
Rc68 0 c68 1k
Rc69 0 c69 1k
Rc70 0 c70 1k
Rc71 0 c71 1k
Rc72 0 c72 1k
Rc73 0 c73 1k
Rc74 0 c74 1k
Rc75 0 c75 1k
Rc76 0 c76 1k
Rc77 0 c77 1k
Rc78 0 c78 1k
Rc79 0 c79 1k
Rc80 0 c80 1k
Rc81 0 c81 1k
Rc82 0 c82 1k
Rc83 0 c83 1k
Rc84 0 c84 1k
Rc85 0 c85 1k
Rc86 0 c86 1k
Rc87 0 c87 1k
Rc88 0 c88 1k
Rc89 0 c89 1k
Rc90 0 c90 1k
Rc91 0 c91 1k
Rc92 0 c92 1k
Rc93 0 c93 1k
Rc94 0 c94 1k
Rc95 0 c95 1k
Rc96 0 c96 1k
Rc97 0 c97 1k
Rc98 0 c98 1k
Rc99 0 c99 1k
Rc100 0 c100 1k
Rc101 0 c101 1k
Rc102 0 c102 1k
Rc103 0 c103 1k
Rc104 0 c104 1k
Rc105 0 c105 1k
Rc106 0 c106 1k
Rc107 0 c107 1k
Rc108 0 c108 1k
Rc109 0 c109 1k
Rc110 0 c110 1k
Rc111 0 c111 1k
Rc112 0 c112 1k
Rc113 0 c113 1k
Rc114 0 c114 1k
Rc115 0 c115 1k
Rc116 0 c116 1k
Rc117 0 c117 1k
Rc118 0 c118 1k
Rc119 0 c119 1k
Rc120 0 c120 1k
Rc121 0 c121 1k
Rc122 0 c122 1k
Rc123 0 c123 1k
Rc124 0 c124 1k
Rc125 0 c125 1k
Rc126 0 c126 1k
Rc127 0 c127 1k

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
+ pi_p pi_n vbn vdd_pi 0 pi
cw_pi_p pi_p 0 10f  $ 50 um, pi to ckbuf
cw_pi_n pi_n 0 10f  $ 50 um
Xckbuf pi_p pi_n clk clkb vdd_ckbuf 0 ckbuf
cw_clk clk 0 24f  $ 120 um, ckbuf to both delay lines
cw_clkb clkb 0 24f  $ 120 um

* ERROR CLOCK
Xckdelay_e clk clkb clk_e clkb_e 0 0 0 0 0 0 vdd_ckdelay_e 0 ckdelay
cw_clk_e clk_e 0 10f  $ 50 um, ckdelay copy to error slicers
cw_clkb_e clkb_e 0 10f  $ 50 um

* DELAY
Xckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckdelay 0 ckdelay
cw_clk_d clk_d 0 20f  $ 100 um, ckdelay to data slicers and demux
cw_clkb_d clkb_d 0 20f  $ 100 um

* SLICER INPUTS
* The CTLE output is held at its common mode with a fixed 100 mV difference behind its 480 ohm
* loads, so every slicer decides the same way at each edge and never sits at metastability.
Vin_p hold_p 0 1.2
Vin_n hold_n 0 1.1
Rin_p hold_p ctle_p 480
Rin_n hold_n ctle_n 480
cw_ctle_p ctle_p 0 24f  $ 120 um
cw_ctle_n ctle_n 0 24f  $ 120 um

* DAC CODES
* Trim and dlev pins at code 32 (offset binary zero), each through 1 kohm as in the lane.
Rtrim_ev0 0 trim_ev0 1k
Rtrim_ev1 0 trim_ev1 1k
Rtrim_ev2 0 trim_ev2 1k
Rtrim_ev3 0 trim_ev3 1k
Rtrim_ev4 0 trim_ev4 1k
Rtrim_ev5 code_one trim_ev5 1k
Rtrim_od0 0 trim_od0 1k
Rtrim_od1 0 trim_od1 1k
Rtrim_od2 0 trim_od2 1k
Rtrim_od3 0 trim_od3 1k
Rtrim_od4 0 trim_od4 1k
Rtrim_od5 code_one trim_od5 1k
Rdlev_ev0 0 dlev_ev0 1k
Rdlev_ev1 0 dlev_ev1 1k
Rdlev_ev2 0 dlev_ev2 1k
Rdlev_ev3 0 dlev_ev3 1k
Rdlev_ev4 0 dlev_ev4 1k
Rdlev_ev5 code_one dlev_ev5 1k
Rdlev_od0 0 dlev_od0 1k
Rdlev_od1 0 dlev_od1 1k
Rdlev_od2 0 dlev_od2 1k
Rdlev_od3 0 dlev_od3 1k
Rdlev_od4 0 dlev_od4 1k
Rdlev_od5 code_one dlev_od5 1k

* SLICERS
Xdata_ev ctle_p ctle_n clk_d d_ev dq_ev trim_ev0 trim_ev1 trim_ev2 trim_ev3 trim_ev4 trim_ev5 vbn vdd_load 0 slicer_data
Xdata_od ctle_p ctle_n clkb_d d_od dq_od trim_od0 trim_od1 trim_od2 trim_od3 trim_od4 trim_od5 vbn vdd_load 0 slicer_data
Xerr_ev ctle_p ctle_n clk_e e_ev eq_ev dlev_ev0 dlev_ev1 dlev_ev2 dlev_ev3 dlev_ev4 dlev_ev5 vbn vdd_load 0 slicer_err
Xerr_od ctle_p ctle_n clkb_e e_od eq_od dlev_od0 dlev_od1 dlev_od2 dlev_od3 dlev_od4 dlev_od5 vbn vdd_load 0 slicer_err
cw_d_ev d_ev 0 8f  $ 40 um, slicer to demux
cw_d_od d_od 0 8f  $ 40 um
cw_e_ev e_ev 0 8f  $ 40 um
cw_e_od e_od 0 8f  $ 40 um

* DEMUX
* rstn falls and is released at the start, as the lane's reset pin does.
Vrstn src_rstn 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
Rrstn src_rstn rstn 1k
Xdemux d_ev d_od e_ev e_od clk_d clkb_d rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6
+ err7 clk250 vdd_load 0 demux

* The interpolator's idle unit nodes float, so Gear and a 1 Gohm shunt keep the Newton count
* down as in the lane. reltol goes back to ngspice's default after the header's 1e-4.
.option method=gear rshunt=1e9 reltol=1e-3 klu

* CODE PINS
