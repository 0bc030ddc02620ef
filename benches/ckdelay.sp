jeweleye ckdelay: data-clock delay at every code behind the clock buffer and a copy of the line at code 0, with the lane's load

* SUPPLIES
Vbias vdd_bias 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}
Vckdelay vdd_ckdelay 0 {vdd}
Vckdelay_e vdd_ckdelay_e 0 {vdd}
Vload vdd_load 0 {vdd}

* BIAS
Iref vdd_bias iref 100u
Xbias iref vbn vbp vcm vdd_bias 0 bias
cw_vbn vbn 0 80f  $ 400 um, bias to CTLE, slicers and pi

* INTERPOLATOR STAND-IN
* A sine through the interpolator's 700 ohm loads and its 100 fF across the outputs, with the
* swing and common mode that the INL run gave at code 0. phase is in ns.
Bsrc_p src_p 0 V = {common} + {swing}/4*sin(2*pi*(time*1e9 - {phase}))
Bsrc_n src_n 0 V = {common} - {swing}/4*sin(2*pi*(time*1e9 - {phase}))
XRs_p src_p out_p 0 sky130_fd_pr__res_high_po w=2 l=3.05
XRs_n src_n out_n 0 sky130_fd_pr__res_high_po w=2 l=3.05
XCout out_p out_n sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 mult=1
cw_out_p out_p 0 10f  $ 50 um, pi to ckbuf
cw_out_n out_n 0 10f  $ 50 um

* CLOCK BUFFER
Xckbuf out_p out_n clk clkb vdd_ckbuf 0 ckbuf
cw_clk clk 0 24f  $ 120 um, ckbuf to both delay lines
cw_clkb clkb 0 24f  $ 120 um

* ERROR CLOCK
* The copy is ckdelay_held, the line at code 0 without its code buffers and without the MOS
* capacitors behind its open switches, which never move. Its clock pins and every node of its
* paths see the same devices as in the line itself.
Xckdelay_e clk clkb clk_e clkb_e 0 0 0 0 0 0 vdd_ckdelay_e 0 ckdelay_held
cw_clk_e clk_e 0 10f  $ 50 um, ckdelay copy to error slicers
cw_clkb_e clkb_e 0 10f  $ 50 um

* DATA CLOCK DELAY
* Its code steps every 4 ns (delay0 to delay5 through 1 kohm), once per cycle of the demux divider.
Xckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckdelay 0 ckdelay
cw_clk_d clk_d 0 20f  $ 100 um, ckdelay to data slicers and demux
cw_clkb_d clkb_d 0 20f  $ 100 um

* SLICER INPUTS
* The CTLE output is held at its common mode with a fixed 100 mV difference behind its 480 ohm
* loads, so every slicer decides the same way at each edge and never sits at metastability.
* The held slicers take that decision from Vin_p and Vin_n, so both keep plain levels.
Vin_p hold_p 0 1.2
Vin_n hold_n 0 1.1
Rin_p hold_p ctle_p 480
Rin_n hold_n ctle_n 480
cw_ctle_p ctle_p 0 24f  $ 120 um
cw_ctle_n ctle_n 0 24f  $ 120 um

* DAC CODES
* Trim and dlev pins at code 32 (offset binary zero), each through 1 kohm as in the lane. The
* slicers are held stand-ins at the same code: each DAC unit source is wired to the reference
* it steers to, and the switches and bit complements are left out. Against the whole slicers
* no delay moved by 0.001 ps or more (12 codes at tt). At this code each reference draws 32 unit
* fingers, so one copy of the 32-finger source feeds each, in place of the six on ref_p.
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
* Each output latch is held on the rails of that one decision, its set and reset stages still on
* the StrongARM's outputs, and the keepers and output buffers are left out with the outputs' wires,
* because nothing in them moves after the first edge. Against the latch as drawn the delay tables
* moved by 0.013 ps at most at tt.
Xdata_ev ctle_p ctle_n clk_d d_ev dq_ev trim_ev0 trim_ev1 trim_ev2 trim_ev3 trim_ev4 trim_ev5 vbn vdd_load 0 slicer_data_held
Xdata_od ctle_p ctle_n clkb_d d_od dq_od trim_od0 trim_od1 trim_od2 trim_od3 trim_od4 trim_od5 vbn vdd_load 0 slicer_data_held
Xerr_ev ctle_p ctle_n clk_e e_ev eq_ev dlev_ev0 dlev_ev1 dlev_ev2 dlev_ev3 dlev_ev4 dlev_ev5 vbn vdd_load 0 slicer_err_held
Xerr_od ctle_p ctle_n clkb_e e_od eq_od dlev_od0 dlev_od1 dlev_od2 dlev_od3 dlev_od4 dlev_od5 vbn vdd_load 0 slicer_err_held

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

* Trapezoidal integration and ngspice's default reltol of 1e-3 after the header's 1e-4, with
* KLU and the lane's abstol and vntol, as in the INL run.
.option reltol=1e-3 klu abstol=1e-10 vntol=1e-5

* CONTROL PINS
