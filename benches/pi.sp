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

* ERROR CLOCK
Xckdelay_e clk clkb clk_e clkb_e 0 0 0 0 0 0 vdd_ckbuf 0 ckdelay
cw_clk_e clk_e 0 10f  $ 50 um, ckdelay copy to error slicers
cw_clkb_e clkb_e 0 10f  $ 50 um

* DATA CLOCK DELAY
* Its code steps with the pi code (delay0 to delay5 through 1 kohm), so the same run gives the
* delay at every code.
Xckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckbuf 0 ckdelay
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
Vcode_one code_one 0 {vdd}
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

* DEMUX CLOCK LOAD
* Only the demux cells whose gates sit on clk_d and clkb_d are placed: the Johnson counter and the
* first inverters of the late clock, each with its own next stage as load. The clock pins see the
* same gates as in the whole demux, and the rest of it hangs behind them and only costs time.
* Against the whole demux the clk edges and the delay tables moved by under 0.01 ps at tt, ss_hot
* and ff_cold, in 65 to 73 % of the CPU time.
* The slicer outputs leave the slicers through their output latch and buffers, so the capture
* flip-flops behind them add nothing to the slicers' clock load and are left out with them.
* rstn falls and is released at the start, as the lane's reset pin does.
Vrstn src_rstn 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
Rrstn src_rstn rstn 1k
Xca bn clk_d clkb_d rstn qa vdd_load 0 demux_dffr
Xcb qa clk_d clkb_d rstn qb vdd_load 0 demux_dffr
Xnb qb bn vdd_load 0 demux_inv
Xa1 qa a_n vdd_load 0 demux_inv wn=0.84 wp=1.68
Xb1 qb b_x vdd_load 0 demux_inv wn=0.84 wp=1.68
Xp1 clkb_d clkb_1 vdd_load 0 demux_inv
Xp2 clkb_1 clkb_2 vdd_load 0 demux_inv l=0.35
Xn1 clk_d clk_1 vdd_load 0 demux_inv
Xn2 clk_1 clk_2 vdd_load 0 demux_inv l=0.35

* Trapezoidal integration, because Gear's damping moved the clk edge by 3.6 to 4.5 ps against
* trapezoidal steps over fifteen codes. reltol goes back to ngspice's default of 1e-3 after the
* header's 1e-4, and KLU is used, which cut 40 ns of this deck from over 500 s to 304 s.
.option reltol=1e-3 klu

* CONTROL PINS
