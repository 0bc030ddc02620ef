demux capture behind the real slicers and ckbuf: setup to spare, bytes against the slicers' own decisions, clock-to-output delay, duty and power
* Written by benches/demux_gen.py. Edit the generator and rerun it.

* SUPPLIES AND BIAS
Vdd_demux vdd_demux 0 {vdd}
Vdd_ckbuf vdd_ckbuf 0 {vdd}
Vdd_slicer vdd_slicer 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
Iref vdd_bias iref 100u
Riref vdd_bias iref 10meg
xbias iref vbn vbp vcm vdd_bias vss bias
cw_vbn vbn vss 80f                                      $ 400 um
cw_vcm vcm vss 40f                                      $ 200 um

* CKBUF FROM THE INTERPOLATOR
* The interpolator's smallest output, 0.4 Vppd at 1.4 V common mode, through its load resistance.
Vpi_p pi_p_src vss dc 1.4 sin(1.4 0.1 1g 0 0 0)
Vpi_n pi_n_src vss dc 1.4 sin(1.4 0.1 1g 0 0 180)
Rpi_p pi_p_src pi_p 500
Rpi_n pi_n_src pi_n 500
cw_pi_p pi_p vss 10f                                    $ 50 um
cw_pi_n pi_n vss 10f                                    $ 50 um
Xckbuf pi_p pi_n clk clkb vdd_ckbuf vss ckbuf
cw_clk clk vss 30f                                      $ 150 um
cw_clkb clkb vss 30f                                    $ 150 um

* SLICER INPUT
* The CTLE's output resistance at its output common mode. One decision in three is a few mV
* from the threshold, which is the slowest the slicers ever decide.
Vcm_in cm_in vss 1.15
Vin_p src_p cm_in pwl(
+ 0.0000n 0 2.2750n 0 2.3250n -0.1 2.7750n -0.1 2.8250n -0.1 3.2750n -0.1
+ 3.3250n 0.0005 3.7750n 0.0005 3.8250n -0.1 4.2750n -0.1 4.3250n -0.1 4.7750n -0.1
+ 4.8250n 0.002 5.2750n 0.002 5.3250n 0.1 5.7750n 0.1 5.8250n -0.1 6.2750n -0.1
+ 6.3250n -0.0005 6.7750n -0.0005 6.8250n -0.1 7.2750n -0.1 7.3250n -0.1 7.7750n -0.1
+ 7.8250n 0.002 8.2750n 0.002 8.3250n 0.1 8.7750n 0.1 8.8250n 0.1 9.2750n 0.1
+ 9.3250n -0.0005 9.7750n -0.0005 9.8250n -0.1 10.2750n -0.1 10.3250n -0.1 10.7750n -0.1
+ 10.8250n 0.002 11.2750n 0.002 11.3250n 0.1 11.7750n 0.1 11.8250n -0.1 12.2750n -0.1
+ 12.3250n -0.0005 12.7750n -0.0005 12.8250n -0.1 13.2750n -0.1 13.3250n -0.1 13.7750n -0.1
+ 13.8250n 0.002 14.2750n 0.002 14.3250n 0.1 14.7750n 0.1 14.8250n 0.1 15.2750n 0.1
+ 15.3250n -0.0005 15.7750n -0.0005 15.8250n 0.1 16.2750n 0.1 16.3250n -0.1 16.7750n -0.1
+ 16.8250n -0.002 17.2750n -0.002 17.3250n 0.1 17.7750n 0.1 17.8250n -0.1 18.2750n -0.1
+ 18.3250n -0.0005 18.7750n -0.0005 18.8250n -0.1 19.2750n -0.1 19.3250n 0.1 19.7750n 0.1
+ 19.8250n 0.002 20.2750n 0.002 20.3250n 0.1 20.7750n 0.1 20.8250n 0.1 21.2750n 0.1
+ 21.3250n -0.0005 21.7750n -0.0005 21.8250n -0.1 22.2750n -0.1 22.3250n 0.1 22.7750n 0.1
+ 22.8250n 0.002 23.2750n 0.002 23.3250n 0.1 23.7750n 0.1 23.8250n -0.1 24.2750n -0.1
+ 24.3250n -0.0005 24.7750n -0.0005 24.8250n -0.1 25.2750n -0.1 25.3250n 0.1 25.7750n 0.1
+ 25.8250n 0.002 26.2750n 0.002 26.3250n -0.1 26.7750n -0.1 26.8250n 0.1 27.2750n 0.1
+ 27.3250n 0.0005 27.7750n 0.0005 27.8250n 0.1 28.2750n 0.1 28.3250n 0.1 28.7750n 0.1
+ 28.8250n -0.002 29.2750n -0.002 29.3250n -0.1 29.7750n -0.1 29.8250n 0.1 30.2750n 0.1
+ 30.3250n 0.0005 30.7750n 0.0005 30.8250n -0.1 31.2750n -0.1 31.3250n -0.1 31.7750n -0.1
+ 31.8250n 0.002 32.2750n 0.002 32.3250n 0.1 32.7750n 0.1 32.8250n 0.1 33.2750n 0.1
+ 33.3250n -0.0005 33.7750n -0.0005 33.8250n -0.1 34.2750n -0.1 34.3250n -0.1 34.7750n -0.1
+ 34.8250n 0.002 35.2750n 0.002 35.3250n 0.1 35.7750n 0.1 35.8250n -0.1 36.2750n -0.1
+ 36.3250n -0.0005 36.7750n -0.0005 36.8250n 0.1 37.2750n 0.1 37.3250n -0.1 37.7750n -0.1
+ 37.8250n -0.002 38.2750n -0.002 38.3250n 0.1 38.7750n 0.1 38.8250n 0.1 39.2750n 0.1
+ 39.3250n -0.0005 39.7750n -0.0005 39.8250n 0.1 40.2750n 0.1 40.3250n 0.1 40.7750n 0.1
+ 40.8250n -0.002 41.2750n -0.002 41.3250n 0.1 41.7750n 0.1 41.8250n -0.1 42.2750n -0.1
+ 42.3250n -0.0005 42.7750n -0.0005 42.8250n 0.1 43.2750n 0.1 43.3250n -0.1 43.7750n -0.1
+ 43.8250n -0.002 44.2750n -0.002 44.3250n 0.1 44.7750n 0.1 44.8250n 0.1 45.2750n 0.1
+ 45.3250n -0.0005 45.7750n -0.0005 45.8250n -0.1 46.2750n -0.1 46.3250n 0.1 46.7750n 0.1
+ 46.8250n 0.002 47.2750n 0.002 47.3250n -0.1 47.7750n -0.1 47.8250n -0.1 48.2750n -0.1
+ 48.3250n 0.0005 48.7750n 0.0005 48.8250n 0.1 49.2750n 0.1 49.3250n 0.1 49.7750n 0.1
+ 49.8250n -0.002 50.2750n -0.002 50.3250n 0.1 50.7750n 0.1 50.8250n -0.1 51.2750n -0.1
+ 51.3250n -0.0005 51.7750n -0.0005 51.8250n 0.1 52.2750n 0.1 52.3250n -0.1 52.7750n -0.1
+ 52.8250n -0.002 53.2750n -0.002 53.3250n 0.1 53.7750n 0.1 53.8250n 0.1 54.2750n 0.1
+ 54.3250n -0.0005 54.7750n -0.0005 54.8250n 0.1 55.2750n 0.1 55.3250n 0.1 55.7750n 0.1
+ 55.8250n -0.002 56.2750n -0.002 56.3250n -0.1 56.7750n -0.1 56.8250n -0.1 57.2750n -0.1
+ 57.3250n 0.0005 57.7750n 0.0005 57.8250n 0.1 58.2750n 0.1 58.3250n -0.1 58.7750n -0.1
+ 58.8250n -0.002 59.2750n -0.002 59.3250n 0.1 59.7750n 0.1 59.8250n -0.1 60.2750n -0.1
+ 60.3250n -0.0005 60.7750n -0.0005 60.8250n -0.1 61.2750n -0.1 61.3250n 0.1 61.7750n 0.1
+ 61.8250n 0.002 62.2750n 0.002 62.3250n 0.1 62.7750n 0.1 62.8250n 0.1 63.2750n 0.1
+ 63.3250n -0.0005 63.7750n -0.0005 63.8250n 0.1 64.2750n 0.1 64.3250n 0.1 64.7750n 0.1
+ 64.8250n -0.002 65.2750n -0.002 65.3250n 0.1 65.7750n 0.1 65.8250n -0.1 66.2750n -0.1
+ 66.3250n -0.0005 66.7750n -0.0005 66.8250n -0.1 67.2750n -0.1 67.3250n -0.1 67.7750n -0.1
+ 67.8250n 0.002 68.2750n 0.002 68.3250n -0.1 68.7750n -0.1 68.8250n 0.1 69.2750n 0.1
+ 69.3250n 0.0005 69.7750n 0.0005 69.8250n -0.1
+ )
Vin_n src_n cm_in pwl(
+ 0.0000n -0 2.2750n -0 2.3250n 0.1 2.7750n 0.1 2.8250n 0.1 3.2750n 0.1
+ 3.3250n -0.0005 3.7750n -0.0005 3.8250n 0.1 4.2750n 0.1 4.3250n 0.1 4.7750n 0.1
+ 4.8250n -0.002 5.2750n -0.002 5.3250n -0.1 5.7750n -0.1 5.8250n 0.1 6.2750n 0.1
+ 6.3250n 0.0005 6.7750n 0.0005 6.8250n 0.1 7.2750n 0.1 7.3250n 0.1 7.7750n 0.1
+ 7.8250n -0.002 8.2750n -0.002 8.3250n -0.1 8.7750n -0.1 8.8250n -0.1 9.2750n -0.1
+ 9.3250n 0.0005 9.7750n 0.0005 9.8250n 0.1 10.2750n 0.1 10.3250n 0.1 10.7750n 0.1
+ 10.8250n -0.002 11.2750n -0.002 11.3250n -0.1 11.7750n -0.1 11.8250n 0.1 12.2750n 0.1
+ 12.3250n 0.0005 12.7750n 0.0005 12.8250n 0.1 13.2750n 0.1 13.3250n 0.1 13.7750n 0.1
+ 13.8250n -0.002 14.2750n -0.002 14.3250n -0.1 14.7750n -0.1 14.8250n -0.1 15.2750n -0.1
+ 15.3250n 0.0005 15.7750n 0.0005 15.8250n -0.1 16.2750n -0.1 16.3250n 0.1 16.7750n 0.1
+ 16.8250n 0.002 17.2750n 0.002 17.3250n -0.1 17.7750n -0.1 17.8250n 0.1 18.2750n 0.1
+ 18.3250n 0.0005 18.7750n 0.0005 18.8250n 0.1 19.2750n 0.1 19.3250n -0.1 19.7750n -0.1
+ 19.8250n -0.002 20.2750n -0.002 20.3250n -0.1 20.7750n -0.1 20.8250n -0.1 21.2750n -0.1
+ 21.3250n 0.0005 21.7750n 0.0005 21.8250n 0.1 22.2750n 0.1 22.3250n -0.1 22.7750n -0.1
+ 22.8250n -0.002 23.2750n -0.002 23.3250n -0.1 23.7750n -0.1 23.8250n 0.1 24.2750n 0.1
+ 24.3250n 0.0005 24.7750n 0.0005 24.8250n 0.1 25.2750n 0.1 25.3250n -0.1 25.7750n -0.1
+ 25.8250n -0.002 26.2750n -0.002 26.3250n 0.1 26.7750n 0.1 26.8250n -0.1 27.2750n -0.1
+ 27.3250n -0.0005 27.7750n -0.0005 27.8250n -0.1 28.2750n -0.1 28.3250n -0.1 28.7750n -0.1
+ 28.8250n 0.002 29.2750n 0.002 29.3250n 0.1 29.7750n 0.1 29.8250n -0.1 30.2750n -0.1
+ 30.3250n -0.0005 30.7750n -0.0005 30.8250n 0.1 31.2750n 0.1 31.3250n 0.1 31.7750n 0.1
+ 31.8250n -0.002 32.2750n -0.002 32.3250n -0.1 32.7750n -0.1 32.8250n -0.1 33.2750n -0.1
+ 33.3250n 0.0005 33.7750n 0.0005 33.8250n 0.1 34.2750n 0.1 34.3250n 0.1 34.7750n 0.1
+ 34.8250n -0.002 35.2750n -0.002 35.3250n -0.1 35.7750n -0.1 35.8250n 0.1 36.2750n 0.1
+ 36.3250n 0.0005 36.7750n 0.0005 36.8250n -0.1 37.2750n -0.1 37.3250n 0.1 37.7750n 0.1
+ 37.8250n 0.002 38.2750n 0.002 38.3250n -0.1 38.7750n -0.1 38.8250n -0.1 39.2750n -0.1
+ 39.3250n 0.0005 39.7750n 0.0005 39.8250n -0.1 40.2750n -0.1 40.3250n -0.1 40.7750n -0.1
+ 40.8250n 0.002 41.2750n 0.002 41.3250n -0.1 41.7750n -0.1 41.8250n 0.1 42.2750n 0.1
+ 42.3250n 0.0005 42.7750n 0.0005 42.8250n -0.1 43.2750n -0.1 43.3250n 0.1 43.7750n 0.1
+ 43.8250n 0.002 44.2750n 0.002 44.3250n -0.1 44.7750n -0.1 44.8250n -0.1 45.2750n -0.1
+ 45.3250n 0.0005 45.7750n 0.0005 45.8250n 0.1 46.2750n 0.1 46.3250n -0.1 46.7750n -0.1
+ 46.8250n -0.002 47.2750n -0.002 47.3250n 0.1 47.7750n 0.1 47.8250n 0.1 48.2750n 0.1
+ 48.3250n -0.0005 48.7750n -0.0005 48.8250n -0.1 49.2750n -0.1 49.3250n -0.1 49.7750n -0.1
+ 49.8250n 0.002 50.2750n 0.002 50.3250n -0.1 50.7750n -0.1 50.8250n 0.1 51.2750n 0.1
+ 51.3250n 0.0005 51.7750n 0.0005 51.8250n -0.1 52.2750n -0.1 52.3250n 0.1 52.7750n 0.1
+ 52.8250n 0.002 53.2750n 0.002 53.3250n -0.1 53.7750n -0.1 53.8250n -0.1 54.2750n -0.1
+ 54.3250n 0.0005 54.7750n 0.0005 54.8250n -0.1 55.2750n -0.1 55.3250n -0.1 55.7750n -0.1
+ 55.8250n 0.002 56.2750n 0.002 56.3250n 0.1 56.7750n 0.1 56.8250n 0.1 57.2750n 0.1
+ 57.3250n -0.0005 57.7750n -0.0005 57.8250n -0.1 58.2750n -0.1 58.3250n 0.1 58.7750n 0.1
+ 58.8250n 0.002 59.2750n 0.002 59.3250n -0.1 59.7750n -0.1 59.8250n 0.1 60.2750n 0.1
+ 60.3250n 0.0005 60.7750n 0.0005 60.8250n 0.1 61.2750n 0.1 61.3250n -0.1 61.7750n -0.1
+ 61.8250n -0.002 62.2750n -0.002 62.3250n -0.1 62.7750n -0.1 62.8250n -0.1 63.2750n -0.1
+ 63.3250n 0.0005 63.7750n 0.0005 63.8250n -0.1 64.2750n -0.1 64.3250n -0.1 64.7750n -0.1
+ 64.8250n 0.002 65.2750n 0.002 65.3250n -0.1 65.7750n -0.1 65.8250n 0.1 66.2750n 0.1
+ 66.3250n 0.0005 66.7750n 0.0005 66.8250n 0.1 67.2750n 0.1 67.3250n 0.1 67.7750n 0.1
+ 67.8250n -0.002 68.2750n -0.002 68.3250n 0.1 68.7750n 0.1 68.8250n -0.1 69.2750n -0.1
+ 69.3250n -0.0005 69.7750n -0.0005 69.8250n 0.1
+ )
Rin_p src_p ctle_p 480
Rin_n src_n ctle_n 480
cw_ctle_p ctle_p vss 24f                                $ 120 um
cw_ctle_n ctle_n vss 24f                                $ 120 um

* SLICERS
* Trim and dlev at code 32, so every slicer's threshold is near zero.
Vcode_hi code_hi_src vss {vdd}
Rcode_hi code_hi_src code_hi 1k
Rcode_lo code_lo vss 1k
xdata_ev ctle_p ctle_n clk d_ev dq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_data
xdata_od ctle_p ctle_n clkb d_od dq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_data
xerr_ev ctle_p ctle_n clk e_ev eq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_err
xerr_od ctle_p ctle_n clkb e_od eq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_err
cw_d_ev d_ev vss 8f                                     $ 40 um
cw_d_od d_od vss 8f                                     $ 40 um
cw_e_ev e_ev vss 8f                                     $ 40 um
cw_e_od e_od vss 8f                                     $ 40 um

* RESET
Vrst rstn_src vss pwl(0 0 5.3n 0 5.4n {vdd})
Rrst rstn_src rstn 1k

* DEMUX
Xdemux d_ev d_od e_ev e_od clk clkb rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6
+ err7 clk250 vdd_demux vss demux
* Each output sees a d_cosim input bridge (5 fF) and 50 um of wire.
Cl_d0 d0 vss 15f
Cl_err0 err0 vss 15f
Cl_d1 d1 vss 15f
Cl_err1 err1 vss 15f
Cl_d2 d2 vss 15f
Cl_err2 err2 vss 15f
Cl_d3 d3 vss 15f
Cl_err3 err3 vss 15f
Cl_d4 d4 vss 15f
Cl_err4 err4 vss 15f
Cl_d5 d5 vss 15f
Cl_err5 err5 vss 15f
Cl_d6 d6 vss 15f
Cl_err6 err6 vss 15f
Cl_d7 d7 vss 15f
Cl_err7 err7 vss 15f
Cl_clk250 clk250 vss 25f                                $ logic input and 100 um of wire

* SETUP REPLICA
* A copy of the even capture flip-flop on the same clk and clkb, with its data edge stepped 5 ps
* closer to clkb each cycle. Its clock pins add about 4 fF to the lane's clock load.
Vcode_vdd su_vdd vss {vdd}
Vsu_d su_src vss pwl(
+ 0.0000n 0 4.7750n 0 4.8250n {vdd} 5.7800n {vdd} 5.8300n 0 6.7850n 0
+ 6.8350n {vdd} 7.7900n {vdd} 7.8400n 0 8.7950n 0 8.8450n {vdd} 9.8000n {vdd}
+ 9.8500n 0 10.8050n 0 10.8550n {vdd} 11.8100n {vdd} 11.8600n 0 12.8150n 0
+ 12.8650n {vdd} 13.8200n {vdd} 13.8700n 0 14.8250n 0 14.8750n {vdd} 15.8300n {vdd}
+ 15.8800n 0 16.8350n 0 16.8850n {vdd} 17.8400n {vdd} 17.8900n 0 18.8450n 0
+ 18.8950n {vdd} 19.8500n {vdd} 19.9000n 0 20.8550n 0 20.9050n {vdd} 21.8600n {vdd}
+ 21.9100n 0 22.8650n 0 22.9150n {vdd} 23.8700n {vdd} 23.9200n 0 24.8750n 0
+ 24.9250n {vdd} 25.8800n {vdd} 25.9300n 0 26.8850n 0 26.9350n {vdd} 27.8900n {vdd}
+ 27.9400n 0 28.8950n 0 28.9450n {vdd} 29.9000n {vdd} 29.9500n 0 30.9050n 0
+ 30.9550n {vdd} 31.9100n {vdd} 31.9600n 0 32.9150n 0 32.9650n {vdd} 33.9200n {vdd}
+ 33.9700n 0 34.9250n 0 34.9750n {vdd} 35.9300n {vdd} 35.9800n 0 36.9350n 0
+ 36.9850n {vdd} 37.9400n {vdd} 37.9900n 0 38.9450n 0 38.9950n {vdd} 39.9500n {vdd}
+ 40.0000n 0 40.9550n 0 41.0050n {vdd} 41.9600n {vdd} 42.0100n 0 42.9650n 0
+ 43.0150n {vdd} 43.9700n {vdd} 44.0200n 0 44.9750n 0 45.0250n {vdd} 45.9800n {vdd}
+ 46.0300n 0 46.9850n 0 47.0350n {vdd} 47.9900n {vdd} 48.0400n 0 48.9950n 0
+ 49.0450n {vdd} 50.0000n {vdd} 50.0500n 0 51.0050n 0 51.0550n {vdd} 52.0100n {vdd}
+ 52.0600n 0 53.0150n 0 53.0650n {vdd} 54.0200n {vdd} 54.0700n 0 55.0250n 0
+ 55.0750n {vdd} 56.0300n {vdd} 56.0800n 0 57.0350n 0 57.0850n {vdd} 58.0400n {vdd}
+ 58.0900n 0 59.0450n 0 59.0950n {vdd} 60.0500n {vdd} 60.1000n 0 61.0550n 0
+ 61.1050n {vdd} 62.0600n {vdd} 62.1100n 0 63.0650n 0 63.1150n {vdd} 64.0700n {vdd}
+ 64.1200n 0 65.0750n 0 65.1250n {vdd} 66.0800n {vdd} 66.1300n 0 67.0850n 0
+ 67.1350n {vdd} 68.0900n {vdd} 68.1400n 0
+ )
Rsu_d su_src su_d 1k                                    $ slicer latch output resistance
cw_su_d su_d vss 8f                                     $ 40 um
Xsu su_d clkb clk su_q vdd_load vss demux_dff
Xsu_load su_q su_load vdd_load vss demux_inv
Xsu_load2 su_q su_load2 vdd_load vss demux_inv

* The block benches' reltol of 1e-4 is kept for offsets. A timing bench needs no more than
* ngspice's default, which halves the run.
.options klu reltol=1e-3

.control
set num_threads=1
save v(half) v(clk) v(clkb) v(clk250) v(d_ev) v(d_od) v(e_ev) v(e_od) v(xdemux.d_od_b) v(xdemux.e_od_b) v(xdemux.a_n) v(xdemux.b_n) v(xdemux.a_p) v(su_d) v(su_q) i(vdd_demux) i(vdd_ckbuf) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
tran 5p 72n 0 20p
let vh = v(half)[0]
* Every variable is made before it is used in a loop. The last cycles are left out so that every
* clock edge measured after them still lies inside the run.
let first_cycle = 2
let last_cycle = 65
let dec_d = vector(144)
let dec_e = vector(144)
let tck = 0
let tcb = 0
let tph = 0
let tnext = 0
let arrive = 0
let spare = 0
let spare_ev_min = 1
let spare_od_min = 1
let delay_max = 0
let slow_data = 0
let slow_error = 0
let idx = 0
let clock_delay = 0
let n = 0
let m = 0
let lead = 0
let q_new = 0
let d_new = 0
let tq = 0
let tcq_ref_r = 0
let tcq_ref_f = 0
let tcq_ref = 0
let parity = 0
let setup = -1
let lead_pass_1 = 1
let lead_pass_2 = 1
let failed = 0

* FLIP-FLOP SETUP TIME
* The setup time is the lead of the last trial that captured, of the same edge as the first trial
* that did not, where a capture must land within 10 % of the clock-to-output delay of the first
* trial of that edge. Taking the same-edge trial keeps the figure within one 10 ps step above the
* true value, on the safe side.
let n = 0
while n lt 64
  let m = n + 1
  meas tran tdx when v(su_d)=$&vh cross=$&m
  let tnext = tdx - 0.1e-9
  meas tran tcb when v(clkb)=$&vh rise=1 td=$&tnext
  let lead = tcb - tdx
  let tq = tcb + 0.45e-9
  meas tran qv find v(su_q) at=$&tq
  let parity = n - 2 * floor(n / 2)
  let q_new = qv gt vh
  let d_new = 1 - parity
  let tcq = 1
  if q_new eq d_new
    meas tran tqx when v(su_q)=$&vh cross=1 td=$&tcb
    let tcq = tqx - tcb
  end
  if n eq 0
    let tcq_ref_r = tcq
  end
  if n eq 1
    let tcq_ref_f = tcq
  end
  let tcq_ref = parity eq 0 ? tcq_ref_r : tcq_ref_f
  if failed eq 0
    if tcq gt 1.1 * tcq_ref
      let failed = 1
      let setup = lead_pass_2
    end
  end
  let lead_pass_2 = lead_pass_1
  let lead_pass_1 = lead
  let n = n + 1
end
if failed eq 0
  echo "the setup sweep found no failing trial"
end
if setup lt -0.5
  echo "the setup sweep failed on its first trials"
end
let flop_setup_ps = setup * 1e12
print flop_setup_ps

* DECISIONS AND ARRIVALS
* Every decision is read 0.9 ns after its own clock edge. Where it differs from the one before, the
* slicer output is timed at vdd/2 (the odd bits at the demux's own buffered copy) against the edge
* that captures it: clkb for the even bits, and for the odd bits the first phase clock after clkb.
let n = first_cycle
while n le last_cycle
  let tnext = n * 1e-9
  meas tran tck when v(clk)=$&vh rise=1 td=$&tnext
  if n eq first_cycle
    let clock_delay = tck - tnext
  end
  meas tran tcb when v(clkb)=$&vh rise=1 td=$&tck
  let tq = tck + 0.9e-9
  meas tran vde find v(d_ev) at=$&tq
  meas tran vee find v(e_ev) at=$&tq
  let tq = tcb + 0.9e-9
  meas tran vdo find v(d_od) at=$&tq
  meas tran veo find v(e_od) at=$&tq
  let m = 2 * n
  let dec_d[m] = vde gt vh
  let dec_e[m] = vee gt vh
  let dec_d[m + 1] = vdo gt vh
  let dec_e[m + 1] = veo gt vh
  meas tran ta0 when v(xdemux.a_n)=$&vh rise=1 td=$&tcb
  meas tran ta1 when v(xdemux.b_n)=$&vh rise=1 td=$&tcb
  meas tran ta2 when v(xdemux.a_p)=$&vh rise=1 td=$&tcb
  meas tran ta3 when v(clk250)=$&vh rise=1 td=$&tcb
  let tph = ta0
  let tph = ta1 lt tph ? ta1 : tph
  let tph = ta2 lt tph ? ta2 : tph
  let tph = ta3 lt tph ? ta3 : tph
  if n gt first_cycle
    if dec_d[m] ne dec_d[m - 2]
      meas tran arr when v(d_ev)=$&vh cross=1 td=$&tck
      let spare = tcb - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_data = slow_data + 1
      end
    end
    if dec_e[m] ne dec_e[m - 2]
      meas tran arr when v(e_ev)=$&vh cross=1 td=$&tck
      let spare = tcb - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_error = slow_error + 1
      end
    end
    if dec_d[m + 1] ne dec_d[m - 1]
      meas tran arr when v(xdemux.d_od_b)=$&vh cross=1 td=$&tcb
      let spare = tph - arr - setup
      let spare_od_min = spare lt spare_od_min ? spare : spare_od_min
      meas tran arr when v(d_od)=$&vh cross=1 td=$&tcb
      let delay_max = arr - tcb gt delay_max ? arr - tcb : delay_max
      let idx = m + 1 - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_data = slow_data + 1
      end
    end
    if dec_e[m + 1] ne dec_e[m - 1]
      meas tran arr when v(xdemux.e_od_b)=$&vh cross=1 td=$&tcb
      let spare = tph - arr - setup
      let spare_od_min = spare lt spare_od_min ? spare : spare_od_min
      meas tran arr when v(e_od)=$&vh cross=1 td=$&tcb
      let delay_max = arr - tcb gt delay_max ? arr - tcb : delay_max
      let idx = m + 1 - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_error = slow_error + 1
      end
    end
  end
  let n = n + 1
end
let setup_spare_even_ps = spare_ev_min * 1e12
let setup_spare_odd_ps = spare_od_min * 1e12
let setup_spare_ps = spare_ev_min lt spare_od_min ? setup_spare_even_ps : setup_spare_odd_ps
let slicer_delay_max_ps = delay_max * 1e12
echo "slow_data_toggles = $&slow_data"
echo "slow_error_toggles = $&slow_error"
let clock_delay_ps = clock_delay * 1e12
print clock_delay_ps
if setup gt -0.5
  print setup_spare_even_ps setup_spare_odd_ps setup_spare_ps slicer_delay_max_ps
end

* BYTES AGAINST THE SLICERS
* A byte launched by the clk250 edge about 280 ps after clk edge k holds the even and odd decisions of
* edges k-4 to k-1, earliest in bit 0.
let checked = 0
let errors = 0
let tco_min = 1
let tco_max = 0
let tl = 0
let k = 0
let base = 0
let ts = 0
let got = 0
let i = 0
let j = 2
while j le 16
  meas tran tl when v(clk250)=$&vh rise=$&j
  let k = floor((tl - clock_delay - 0.1e-9) / 1e-9)
  let base = 2 * (k - 4)
  if base ge 2 * first_cycle + 2
    let ts = tl + 2e-9
    let i = 0
    while i lt 8
      meas tran vd find v(d$&i) at=$&ts
      meas tran ve find v(err$&i) at=$&ts
      let got = vd gt vh
      if got ne dec_d[base + i]
        let errors = errors + 1
      end
      let got = ve gt vh
      if got ne dec_e[base + i]
        let errors = errors + 1
      end
      if base - 8 ge 2 * first_cycle and dec_d[base + i] ne dec_d[base + i - 8]
        meas tran tc when v(d$&i)=$&vh cross=1 td=$&tl
        let tco_min = tco_min gt tc - tl ? tc - tl : tco_min
        let tco_max = tco_max lt tc - tl ? tc - tl : tco_max
      end
      let i = i + 1
    end
    let checked = checked + 1
  end
  let j = j + 1
end
let demux_tco_min_ns = tco_min * 1e9
let demux_tco_max_ns = tco_max * 1e9
meas tran idemux avg i(Vdd_demux) from=20n to=72n
let demux_power_mw = -idemux * vh * 2 * 1e3
print demux_tco_min_ns demux_tco_max_ns
echo "demux_bytes_checked = $&checked"
echo "demux_byte_errors = $&errors"
echo "demux_power_mw = $&demux_power_mw"

* CKBUF DUTY, SKEW AND POWER
meas tran ck_r1 when v(clk)=$&vh rise=30
meas tran ck_f1 when v(clk)=$&vh fall=30
meas tran ck_r2 when v(clk)=$&vh rise=31
meas tran ckb_f when v(clkb)=$&vh fall=1 td=$&ck_r1
meas tran icbuf avg i(Vdd_ckbuf) from=30n to=72n
let fall_after = ck_f1 gt ck_r1 ? ck_f1 - ck_r1 : ck_f1 - ck_r1 + (ck_r2 - ck_r1)
let ckbuf_duty_pct = 100 * fall_after / (ck_r2 - ck_r1)
let skew = ckb_f - ck_r1
let ckbuf_skew_ps = skew gt 0.5e-9 ? (skew - (ck_r2 - ck_r1)) * 1e12 : skew * 1e12
let ckbuf_power_mw = -icbuf * vh * 2 * 1e3
print ckbuf_duty_pct ckbuf_skew_ps ckbuf_power_mw
.endc
.end
