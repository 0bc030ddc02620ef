.subckt rx_lane in_p in_n ck0 ck90 ck180 ck270 iref boost0 boost1 boost2 boost3 cal trim_ev0
+ trim_ev1 trim_ev2 trim_ev3 trim_ev4 trim_ev5 trim_od0 trim_od1 trim_od2 trim_od3 trim_od4 trim_od5
+ dlev_ev0 dlev_ev1 dlev_ev2 dlev_ev3 dlev_ev4 dlev_ev5 dlev_od0 dlev_od1 dlev_od2 dlev_od3 dlev_od4
+ dlev_od5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48
+ c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63 c64 c65 c66 c67 c68 c69 c70 c71 c72
+ c73 c74 c75 c76 c77 c78 c79 c80 c81 c82 c83 c84 c85 c86 c87 c88 c89 c90 c91 c92 c93 c94 c95 c96
+ c97 c98 c99 c100 c101 c102 c103 c104 c105 c106 c107 c108 c109 c110 c111 c112 c113 c114 c115 c116
+ c117 c118 c119 c120 c121 c122 c123 c124 c125 c126 c127 rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2
+ err3 err4 err5 err6 err7 clk250 vdd_pad vdd_bias vdd_ctle vdd_slicer vdd_pi vdd_ckbuf vdd_demux
+ vss delay0 delay1 delay2 delay3 delay4 delay5

* PADS AND TERMINATION
xpad_p in_p vdd_pad vss pad_esd
xpad_n in_n vdd_pad vss pad_esd
xterm in_p in_n vcm vss term
cw_in_p in_p vss 30f  $ 150 um, pad to termination and CTLE
cw_in_n in_n vss 30f  $ 150 um

* BIAS
xbias iref vbn vbp vcm vdd_bias vss bias
cw_vbn vbn vss 80f  $ 400 um, bias to CTLE, slicers and pi
cw_vcm vcm vss 40f  $ 200 um, bias to termination and CTLE

* CTLE
xctle in_p in_n ctle_p ctle_n boost0 boost1 boost2 boost3 cal vcm vbn vdd_ctle vss ctle
cw_ctle_p ctle_p vss 24f  $ 120 um, CTLE to four slicers
cw_ctle_n ctle_n vss 24f  $ 120 um

* SLICERS
xdata_ev ctle_p ctle_n clk_d d_ev dq_ev trim_ev0 trim_ev1 trim_ev2 trim_ev3 trim_ev4 trim_ev5 vbn
+ vdd_slicer vss slicer_data
xdata_od ctle_p ctle_n clkb_d d_od dq_od trim_od0 trim_od1 trim_od2 trim_od3 trim_od4 trim_od5 vbn
+ vdd_slicer vss slicer_data
xerr_ev ctle_p ctle_n clk_e e_ev eq_ev dlev_ev0 dlev_ev1 dlev_ev2 dlev_ev3 dlev_ev4 dlev_ev5 vbn
+ vdd_slicer vss slicer_err
xerr_od ctle_p ctle_n clkb_e e_od eq_od dlev_od0 dlev_od1 dlev_od2 dlev_od3 dlev_od4 dlev_od5 vbn
+ vdd_slicer vss slicer_err
cw_d_ev d_ev vss 8f  $ 40 um, slicer to demux
cw_d_od d_od vss 8f  $ 40 um
cw_e_ev e_ev vss 8f  $ 40 um
cw_e_od e_od vss 8f  $ 40 um

* CLOCK PATH
xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20
+ c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44
+ c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63 c64 c65 c66 c67 c68
+ c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79 c80 c81 c82 c83 c84 c85 c86 c87 c88 c89 c90 c91 c92
+ c93 c94 c95 c96 c97 c98 c99 c100 c101 c102 c103 c104 c105 c106 c107 c108 c109 c110 c111 c112 c113
+ c114 c115 c116 c117 c118 c119 c120 c121 c122 c123 c124 c125 c126 c127 pi_p pi_n vbn vdd_pi vss pi
cw_pi_p pi_p vss 10f  $ 50 um, pi to ckbuf
cw_pi_n pi_n vss 10f  $ 50 um
xckbuf pi_p pi_n clk clkb vdd_ckbuf vss ckbuf
cw_clk clk vss 24f  $ 120 um, ckbuf to both delay lines
cw_clkb clkb vss 24f  $ 120 um

* ERROR CLOCK
* A copy of the delay line with its code tied to 0 clocks the error slicers, so the data slicers
* trail them by the line's step from code 0 alone, not by its whole delay (258 ps at tt, 337 ps
* at ss_hot and 204 ps at ff_cold in the ckdelay bench).
xckdelay_e clk clkb clk_e clkb_e vss vss vss vss vss vss vdd_ckbuf vss ckdelay
cw_clk_e clk_e vss 10f  $ 50 um, ckdelay copy to error slicers
cw_clkb_e clkb_e vss 10f  $ 50 um

* DATA CLOCK DELAY
* The data slicers and the demux sample on a delayed copy of the clock, because the MM loop holds
* the error slicers ahead of the eye centre. The block shares the ckbuf's supply.
xckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckbuf vss ckdelay
cw_clk_d clk_d vss 20f  $ 100 um, ckdelay to data slicers and demux
cw_clkb_d clkb_d vss 20f  $ 100 um

* DEMUX
xdemux d_ev d_od e_ev e_od clk_d clkb_d rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6
+ err7 clk250 vdd_demux vss demux
.ends
