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
+ 0.0000n 0 2.3450n 0 2.3950n -0.1 2.8450n -0.1 2.8950n -0.1 3.3450n -0.1
+ 3.3950n 0.0005 3.8450n 0.0005 3.8950n -0.1 4.3450n -0.1 4.3950n -0.1 4.8450n -0.1
+ 4.8950n 0.002 5.3450n 0.002 5.3950n 0.1 5.8450n 0.1 5.8950n -0.1 6.3450n -0.1
+ 6.3950n -0.0005 6.8450n -0.0005 6.8950n -0.1 7.3450n -0.1 7.3950n -0.1 7.8450n -0.1
+ 7.8950n 0.002 8.3450n 0.002 8.3950n 0.1 8.8450n 0.1 8.8950n 0.1 9.3450n 0.1
+ 9.3950n -0.0005 9.8450n -0.0005 9.8950n -0.1 10.3450n -0.1 10.3950n -0.1 10.8450n -0.1
+ 10.8950n 0.002 11.3450n 0.002 11.3950n 0.1 11.8450n 0.1 11.8950n -0.1 12.3450n -0.1
+ 12.3950n -0.0005 12.8450n -0.0005 12.8950n -0.1 13.3450n -0.1 13.3950n -0.1 13.8450n -0.1
+ 13.8950n 0.002 14.3450n 0.002 14.3950n 0.1 14.8450n 0.1 14.8950n 0.1 15.3450n 0.1
+ 15.3950n -0.0005 15.8450n -0.0005 15.8950n 0.1 16.3450n 0.1 16.3950n -0.1 16.8450n -0.1
+ 16.8950n -0.002 17.3450n -0.002 17.3950n 0.1 17.8450n 0.1 17.8950n -0.1 18.3450n -0.1
+ 18.3950n -0.0005 18.8450n -0.0005 18.8950n -0.1 19.3450n -0.1 19.3950n 0.1 19.8450n 0.1
+ 19.8950n 0.002 20.3450n 0.002 20.3950n 0.1 20.8450n 0.1 20.8950n 0.1 21.3450n 0.1
+ 21.3950n -0.0005 21.8450n -0.0005 21.8950n -0.1 22.3450n -0.1 22.3950n 0.1 22.8450n 0.1
+ 22.8950n 0.002 23.3450n 0.002 23.3950n 0.1 23.8450n 0.1 23.8950n -0.1 24.3450n -0.1
+ 24.3950n -0.0005 24.8450n -0.0005 24.8950n -0.1 25.3450n -0.1 25.3950n 0.1 25.8450n 0.1
+ 25.8950n 0.002 26.3450n 0.002 26.3950n -0.1 26.8450n -0.1 26.8950n 0.1 27.3450n 0.1
+ 27.3950n 0.0005 27.8450n 0.0005 27.8950n 0.1 28.3450n 0.1 28.3950n 0.1 28.8450n 0.1
+ 28.8950n -0.002 29.3450n -0.002 29.3950n -0.1 29.8450n -0.1 29.8950n 0.1 30.3450n 0.1
+ 30.3950n 0.0005 30.8450n 0.0005 30.8950n -0.1 31.3450n -0.1 31.3950n -0.1 31.8450n -0.1
+ 31.8950n 0.002 32.3450n 0.002 32.3950n 0.1 32.8450n 0.1 32.8950n 0.1 33.3450n 0.1
+ 33.3950n -0.0005 33.8450n -0.0005 33.8950n -0.1 34.3450n -0.1 34.3950n -0.1 34.8450n -0.1
+ 34.8950n 0.002 35.3450n 0.002 35.3950n 0.1 35.8450n 0.1 35.8950n -0.1 36.3450n -0.1
+ 36.3950n -0.0005 36.8450n -0.0005 36.8950n 0.1 37.3450n 0.1 37.3950n -0.1 37.8450n -0.1
+ 37.8950n -0.002 38.3450n -0.002 38.3950n 0.1 38.8450n 0.1 38.8950n 0.1 39.3450n 0.1
+ 39.3950n -0.0005 39.8450n -0.0005 39.8950n 0.1 40.3450n 0.1 40.3950n 0.1 40.8450n 0.1
+ 40.8950n -0.002 41.3450n -0.002 41.3950n 0.1 41.8450n 0.1 41.8950n -0.1 42.3450n -0.1
+ 42.3950n -0.0005 42.8450n -0.0005 42.8950n 0.1 43.3450n 0.1 43.3950n -0.1 43.8450n -0.1
+ 43.8950n -0.002 44.3450n -0.002 44.3950n 0.1 44.8450n 0.1 44.8950n 0.1 45.3450n 0.1
+ 45.3950n -0.0005 45.8450n -0.0005 45.8950n -0.1 46.3450n -0.1 46.3950n 0.1 46.8450n 0.1
+ 46.8950n 0.002 47.3450n 0.002 47.3950n -0.1 47.8450n -0.1 47.8950n -0.1 48.3450n -0.1
+ 48.3950n 0.0005 48.8450n 0.0005 48.8950n 0.1 49.3450n 0.1 49.3950n 0.1 49.8450n 0.1
+ 49.8950n -0.002 50.3450n -0.002 50.3950n 0.1 50.8450n 0.1 50.8950n -0.1 51.3450n -0.1
+ 51.3950n -0.0005 51.8450n -0.0005 51.8950n 0.1 52.3450n 0.1 52.3950n -0.1 52.8450n -0.1
+ 52.8950n -0.002 53.3450n -0.002 53.3950n 0.1 53.8450n 0.1 53.8950n 0.1 54.3450n 0.1
+ 54.3950n -0.0005 54.8450n -0.0005 54.8950n 0.1 55.3450n 0.1 55.3950n 0.1 55.8450n 0.1
+ 55.8950n -0.002 56.3450n -0.002 56.3950n -0.1 56.8450n -0.1 56.8950n -0.1 57.3450n -0.1
+ 57.3950n 0.0005 57.8450n 0.0005 57.8950n 0.1 58.3450n 0.1 58.3950n -0.1 58.8450n -0.1
+ 58.8950n -0.002 59.3450n -0.002 59.3950n 0.1 59.8450n 0.1 59.8950n -0.1 60.3450n -0.1
+ 60.3950n -0.0005 60.8450n -0.0005 60.8950n -0.1 61.3450n -0.1 61.3950n 0.1 61.8450n 0.1
+ 61.8950n 0.002 62.3450n 0.002 62.3950n 0.1 62.8450n 0.1 62.8950n 0.1 63.3450n 0.1
+ 63.3950n -0.0005 63.8450n -0.0005 63.8950n 0.1 64.3450n 0.1 64.3950n 0.1 64.8450n 0.1
+ 64.8950n -0.002 65.3450n -0.002 65.3950n 0.1 65.8450n 0.1 65.8950n -0.1 66.3450n -0.1
+ 66.3950n -0.0005 66.8450n -0.0005 66.8950n -0.1 67.3450n -0.1 67.3950n -0.1 67.8450n -0.1
+ 67.8950n 0.002 68.3450n 0.002 68.3950n -0.1 68.8450n -0.1 68.8950n 0.1 69.3450n 0.1
+ 69.3950n 0.0005 69.8450n 0.0005 69.8950n -0.1 70.3450n -0.1 70.3950n -0.1 70.8450n -0.1
+ 70.8950n 0.002 71.3450n 0.002 71.3950n -0.1 71.8450n -0.1 71.8950n 0.1 72.3450n 0.1
+ 72.3950n 0.0005 72.8450n 0.0005 72.8950n -0.1 73.3450n -0.1 73.3950n -0.1 73.8450n -0.1
+ 73.8950n 0.002 74.3450n 0.002 74.3950n -0.1 74.8450n -0.1 74.8950n 0.1
+ )
Vin_n src_n cm_in pwl(
+ 0.0000n -0 2.3450n -0 2.3950n 0.1 2.8450n 0.1 2.8950n 0.1 3.3450n 0.1
+ 3.3950n -0.0005 3.8450n -0.0005 3.8950n 0.1 4.3450n 0.1 4.3950n 0.1 4.8450n 0.1
+ 4.8950n -0.002 5.3450n -0.002 5.3950n -0.1 5.8450n -0.1 5.8950n 0.1 6.3450n 0.1
+ 6.3950n 0.0005 6.8450n 0.0005 6.8950n 0.1 7.3450n 0.1 7.3950n 0.1 7.8450n 0.1
+ 7.8950n -0.002 8.3450n -0.002 8.3950n -0.1 8.8450n -0.1 8.8950n -0.1 9.3450n -0.1
+ 9.3950n 0.0005 9.8450n 0.0005 9.8950n 0.1 10.3450n 0.1 10.3950n 0.1 10.8450n 0.1
+ 10.8950n -0.002 11.3450n -0.002 11.3950n -0.1 11.8450n -0.1 11.8950n 0.1 12.3450n 0.1
+ 12.3950n 0.0005 12.8450n 0.0005 12.8950n 0.1 13.3450n 0.1 13.3950n 0.1 13.8450n 0.1
+ 13.8950n -0.002 14.3450n -0.002 14.3950n -0.1 14.8450n -0.1 14.8950n -0.1 15.3450n -0.1
+ 15.3950n 0.0005 15.8450n 0.0005 15.8950n -0.1 16.3450n -0.1 16.3950n 0.1 16.8450n 0.1
+ 16.8950n 0.002 17.3450n 0.002 17.3950n -0.1 17.8450n -0.1 17.8950n 0.1 18.3450n 0.1
+ 18.3950n 0.0005 18.8450n 0.0005 18.8950n 0.1 19.3450n 0.1 19.3950n -0.1 19.8450n -0.1
+ 19.8950n -0.002 20.3450n -0.002 20.3950n -0.1 20.8450n -0.1 20.8950n -0.1 21.3450n -0.1
+ 21.3950n 0.0005 21.8450n 0.0005 21.8950n 0.1 22.3450n 0.1 22.3950n -0.1 22.8450n -0.1
+ 22.8950n -0.002 23.3450n -0.002 23.3950n -0.1 23.8450n -0.1 23.8950n 0.1 24.3450n 0.1
+ 24.3950n 0.0005 24.8450n 0.0005 24.8950n 0.1 25.3450n 0.1 25.3950n -0.1 25.8450n -0.1
+ 25.8950n -0.002 26.3450n -0.002 26.3950n 0.1 26.8450n 0.1 26.8950n -0.1 27.3450n -0.1
+ 27.3950n -0.0005 27.8450n -0.0005 27.8950n -0.1 28.3450n -0.1 28.3950n -0.1 28.8450n -0.1
+ 28.8950n 0.002 29.3450n 0.002 29.3950n 0.1 29.8450n 0.1 29.8950n -0.1 30.3450n -0.1
+ 30.3950n -0.0005 30.8450n -0.0005 30.8950n 0.1 31.3450n 0.1 31.3950n 0.1 31.8450n 0.1
+ 31.8950n -0.002 32.3450n -0.002 32.3950n -0.1 32.8450n -0.1 32.8950n -0.1 33.3450n -0.1
+ 33.3950n 0.0005 33.8450n 0.0005 33.8950n 0.1 34.3450n 0.1 34.3950n 0.1 34.8450n 0.1
+ 34.8950n -0.002 35.3450n -0.002 35.3950n -0.1 35.8450n -0.1 35.8950n 0.1 36.3450n 0.1
+ 36.3950n 0.0005 36.8450n 0.0005 36.8950n -0.1 37.3450n -0.1 37.3950n 0.1 37.8450n 0.1
+ 37.8950n 0.002 38.3450n 0.002 38.3950n -0.1 38.8450n -0.1 38.8950n -0.1 39.3450n -0.1
+ 39.3950n 0.0005 39.8450n 0.0005 39.8950n -0.1 40.3450n -0.1 40.3950n -0.1 40.8450n -0.1
+ 40.8950n 0.002 41.3450n 0.002 41.3950n -0.1 41.8450n -0.1 41.8950n 0.1 42.3450n 0.1
+ 42.3950n 0.0005 42.8450n 0.0005 42.8950n -0.1 43.3450n -0.1 43.3950n 0.1 43.8450n 0.1
+ 43.8950n 0.002 44.3450n 0.002 44.3950n -0.1 44.8450n -0.1 44.8950n -0.1 45.3450n -0.1
+ 45.3950n 0.0005 45.8450n 0.0005 45.8950n 0.1 46.3450n 0.1 46.3950n -0.1 46.8450n -0.1
+ 46.8950n -0.002 47.3450n -0.002 47.3950n 0.1 47.8450n 0.1 47.8950n 0.1 48.3450n 0.1
+ 48.3950n -0.0005 48.8450n -0.0005 48.8950n -0.1 49.3450n -0.1 49.3950n -0.1 49.8450n -0.1
+ 49.8950n 0.002 50.3450n 0.002 50.3950n -0.1 50.8450n -0.1 50.8950n 0.1 51.3450n 0.1
+ 51.3950n 0.0005 51.8450n 0.0005 51.8950n -0.1 52.3450n -0.1 52.3950n 0.1 52.8450n 0.1
+ 52.8950n 0.002 53.3450n 0.002 53.3950n -0.1 53.8450n -0.1 53.8950n -0.1 54.3450n -0.1
+ 54.3950n 0.0005 54.8450n 0.0005 54.8950n -0.1 55.3450n -0.1 55.3950n -0.1 55.8450n -0.1
+ 55.8950n 0.002 56.3450n 0.002 56.3950n 0.1 56.8450n 0.1 56.8950n 0.1 57.3450n 0.1
+ 57.3950n -0.0005 57.8450n -0.0005 57.8950n -0.1 58.3450n -0.1 58.3950n 0.1 58.8450n 0.1
+ 58.8950n 0.002 59.3450n 0.002 59.3950n -0.1 59.8450n -0.1 59.8950n 0.1 60.3450n 0.1
+ 60.3950n 0.0005 60.8450n 0.0005 60.8950n 0.1 61.3450n 0.1 61.3950n -0.1 61.8450n -0.1
+ 61.8950n -0.002 62.3450n -0.002 62.3950n -0.1 62.8450n -0.1 62.8950n -0.1 63.3450n -0.1
+ 63.3950n 0.0005 63.8450n 0.0005 63.8950n -0.1 64.3450n -0.1 64.3950n -0.1 64.8450n -0.1
+ 64.8950n 0.002 65.3450n 0.002 65.3950n -0.1 65.8450n -0.1 65.8950n 0.1 66.3450n 0.1
+ 66.3950n 0.0005 66.8450n 0.0005 66.8950n 0.1 67.3450n 0.1 67.3950n 0.1 67.8450n 0.1
+ 67.8950n -0.002 68.3450n -0.002 68.3950n 0.1 68.8450n 0.1 68.8950n -0.1 69.3450n -0.1
+ 69.3950n -0.0005 69.8450n -0.0005 69.8950n 0.1 70.3450n 0.1 70.3950n 0.1 70.8450n 0.1
+ 70.8950n -0.002 71.3450n -0.002 71.3950n 0.1 71.8450n 0.1 71.8950n -0.1 72.3450n -0.1
+ 72.3950n -0.0005 72.8450n -0.0005 72.8950n 0.1 73.3450n 0.1 73.3950n 0.1 73.8450n 0.1
+ 73.8950n -0.002 74.3450n -0.002 74.3950n 0.1 74.8450n 0.1 74.8950n -0.1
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
+ 0.0000n 0 4.7950n 0 4.8450n {vdd} 5.8000n {vdd} 5.8500n 0 6.8050n 0
+ 6.8550n {vdd} 7.8100n {vdd} 7.8600n 0 8.8150n 0 8.8650n {vdd} 9.8200n {vdd}
+ 9.8700n 0 10.8250n 0 10.8750n {vdd} 11.8300n {vdd} 11.8800n 0 12.8350n 0
+ 12.8850n {vdd} 13.8400n {vdd} 13.8900n 0 14.8450n 0 14.8950n {vdd} 15.8500n {vdd}
+ 15.9000n 0 16.8550n 0 16.9050n {vdd} 17.8600n {vdd} 17.9100n 0 18.8650n 0
+ 18.9150n {vdd} 19.8700n {vdd} 19.9200n 0 20.8750n 0 20.9250n {vdd} 21.8800n {vdd}
+ 21.9300n 0 22.8850n 0 22.9350n {vdd} 23.8900n {vdd} 23.9400n 0 24.8950n 0
+ 24.9450n {vdd} 25.9000n {vdd} 25.9500n 0 26.9050n 0 26.9550n {vdd} 27.9100n {vdd}
+ 27.9600n 0 28.9150n 0 28.9650n {vdd} 29.9200n {vdd} 29.9700n 0 30.9250n 0
+ 30.9750n {vdd} 31.9300n {vdd} 31.9800n 0 32.9350n 0 32.9850n {vdd} 33.9400n {vdd}
+ 33.9900n 0 34.9450n 0 34.9950n {vdd} 35.9500n {vdd} 36.0000n 0 36.9550n 0
+ 37.0050n {vdd} 37.9600n {vdd} 38.0100n 0 38.9650n 0 39.0150n {vdd} 39.9700n {vdd}
+ 40.0200n 0 40.9750n 0 41.0250n {vdd} 41.9800n {vdd} 42.0300n 0 42.9850n 0
+ 43.0350n {vdd} 43.9900n {vdd} 44.0400n 0 44.9950n 0 45.0450n {vdd} 46.0000n {vdd}
+ 46.0500n 0 47.0050n 0 47.0550n {vdd} 48.0100n {vdd} 48.0600n 0 49.0150n 0
+ 49.0650n {vdd} 50.0200n {vdd} 50.0700n 0 51.0250n 0 51.0750n {vdd} 52.0300n {vdd}
+ 52.0800n 0 53.0350n 0 53.0850n {vdd} 54.0400n {vdd} 54.0900n 0 55.0450n 0
+ 55.0950n {vdd} 56.0500n {vdd} 56.1000n 0 57.0550n 0 57.1050n {vdd} 58.0600n {vdd}
+ 58.1100n 0 59.0650n 0 59.1150n {vdd} 60.0700n {vdd} 60.1200n 0 61.0750n 0
+ 61.1250n {vdd} 62.0800n {vdd} 62.1300n 0 63.0850n 0 63.1350n {vdd} 64.0900n {vdd}
+ 64.1400n 0 65.0950n 0 65.1450n {vdd} 66.1000n {vdd} 66.1500n 0 67.1050n 0
+ 67.1550n {vdd} 68.1100n {vdd} 68.1600n 0 69.1150n 0 69.1650n {vdd} 70.1200n {vdd}
+ 70.1700n 0 71.1250n 0 71.1750n {vdd} 72.1300n {vdd} 72.1800n 0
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
tran 5p 76n 0 20p
let vh = v(half)[0]
* Every variable is made before it is used in a loop. The last cycles are left out so that every
* clock edge measured after them still lies inside the run.
let first_cycle = 2
let last_cycle = 70
let dec_d = vector(154)
let dec_e = vector(154)
let tck = 0
let tcb = 0
let tck_next = 0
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
while n lt 68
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
* that captures it: clkb for the even bits, and for the odd bits the first phase clock after the
* next clk edge.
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
  meas tran tck_next when v(clk)=$&vh rise=1 td=$&tcb
  meas tran ta0 when v(xdemux.a_n)=$&vh rise=1 td=$&tck_next
  meas tran ta1 when v(xdemux.b_n)=$&vh rise=1 td=$&tck_next
  meas tran ta2 when v(xdemux.a_p)=$&vh rise=1 td=$&tck_next
  meas tran ta3 when v(clk250)=$&vh rise=1 td=$&tck_next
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
let last_d = vector(8)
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
      if checked gt 0 and got ne last_d[i]
        meas tran tc when v(d$&i)=$&vh cross=1 td=$&tl
        let tco_min = tco_min gt tc - tl ? tc - tl : tco_min
        let tco_max = tco_max lt tc - tl ? tc - tl : tco_max
      end
      let last_d[i] = got
      let got = ve gt vh
      if got ne dec_e[base + i]
        let errors = errors + 1
      end
      let i = i + 1
    end
    let checked = checked + 1
  end
  let j = j + 1
end
let demux_tco_min_ns = tco_min * 1e9
let demux_tco_max_ns = tco_max * 1e9
meas tran idemux avg i(Vdd_demux) from=20n to=76n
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
meas tran icbuf avg i(Vdd_ckbuf) from=30n to=76n
let fall_after = ck_f1 gt ck_r1 ? ck_f1 - ck_r1 : ck_f1 - ck_r1 + (ck_r2 - ck_r1)
let ckbuf_duty_pct = 100 * fall_after / (ck_r2 - ck_r1)
let skew = ckb_f - ck_r1
let ckbuf_skew_ps = skew gt 0.5e-9 ? (skew - (ck_r2 - ck_r1)) * 1e12 : skew * 1e12
let ckbuf_power_mw = -icbuf * vh * 2 * 1e3
print ckbuf_duty_pct ckbuf_skew_ps ckbuf_power_mw
.endc
.end
