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
+ 0.0000n 0 1.9750n 0 2.0250n -0.1 2.4750n -0.1 2.5250n -0.1 2.9750n -0.1
+ 3.0250n 0.0005 3.4750n 0.0005 3.5250n -0.1 3.9750n -0.1 4.0250n -0.1 4.4750n -0.1
+ 4.5250n 0.002 4.9750n 0.002 5.0250n 0.1 5.4750n 0.1 5.5250n -0.1 5.9750n -0.1
+ 6.0250n 0.0005 6.4750n 0.0005 6.5250n -0.1 6.9750n -0.1 7.0250n -0.1 7.4750n -0.1
+ 7.5250n 0.002 7.9750n 0.002 8.0250n 0.1 8.4750n 0.1 8.5250n 0.1 8.9750n 0.1
+ 9.0250n -0.0005 9.4750n -0.0005 9.5250n -0.1 9.9750n -0.1 10.0250n -0.1 10.4750n -0.1
+ 10.5250n 0.002 10.9750n 0.002 11.0250n 0.1 11.4750n 0.1 11.5250n -0.1 11.9750n -0.1
+ 12.0250n 0.0005 12.4750n 0.0005 12.5250n -0.1 12.9750n -0.1 13.0250n -0.1 13.4750n -0.1
+ 13.5250n 0.002 13.9750n 0.002 14.0250n 0.1 14.4750n 0.1 14.5250n 0.1 14.9750n 0.1
+ 15.0250n -0.0005 15.4750n -0.0005 15.5250n 0.1 15.9750n 0.1 16.0250n -0.1 16.4750n -0.1
+ 16.5250n 0.002 16.9750n 0.002 17.0250n 0.1 17.4750n 0.1 17.5250n -0.1 17.9750n -0.1
+ 18.0250n 0.0005 18.4750n 0.0005 18.5250n -0.1 18.9750n -0.1 19.0250n 0.1 19.4750n 0.1
+ 19.5250n -0.002 19.9750n -0.002 20.0250n 0.1 20.4750n 0.1 20.5250n 0.1 20.9750n 0.1
+ 21.0250n -0.0005 21.4750n -0.0005 21.5250n -0.1 21.9750n -0.1 22.0250n 0.1 22.4750n 0.1
+ 22.5250n -0.002 22.9750n -0.002 23.0250n 0.1 23.4750n 0.1 23.5250n -0.1 23.9750n -0.1
+ 24.0250n 0.0005 24.4750n 0.0005 24.5250n -0.1 24.9750n -0.1 25.0250n 0.1 25.4750n 0.1
+ 25.5250n -0.002 25.9750n -0.002 26.0250n -0.1 26.4750n -0.1 26.5250n 0.1 26.9750n 0.1
+ 27.0250n -0.0005 27.4750n -0.0005 27.5250n 0.1 27.9750n 0.1 28.0250n 0.1 28.4750n 0.1
+ 28.5250n -0.002 28.9750n -0.002 29.0250n -0.1 29.4750n -0.1 29.5250n 0.1 29.9750n 0.1
+ 30.0250n -0.0005 30.4750n -0.0005 30.5250n -0.1 30.9750n -0.1 31.0250n -0.1 31.4750n -0.1
+ 31.5250n 0.002 31.9750n 0.002 32.0250n 0.1 32.4750n 0.1 32.5250n 0.1 32.9750n 0.1
+ 33.0250n -0.0005 33.4750n -0.0005 33.5250n -0.1 33.9750n -0.1 34.0250n -0.1 34.4750n -0.1
+ 34.5250n 0.002 34.9750n 0.002 35.0250n 0.1 35.4750n 0.1 35.5250n -0.1 35.9750n -0.1
+ 36.0250n 0.0005 36.4750n 0.0005 36.5250n 0.1 36.9750n 0.1 37.0250n -0.1 37.4750n -0.1
+ 37.5250n 0.002 37.9750n 0.002 38.0250n 0.1 38.4750n 0.1 38.5250n 0.1 38.9750n 0.1
+ 39.0250n -0.0005 39.4750n -0.0005 39.5250n 0.1 39.9750n 0.1 40.0250n 0.1 40.4750n 0.1
+ 40.5250n -0.002 40.9750n -0.002 41.0250n 0.1 41.4750n 0.1 41.5250n -0.1 41.9750n -0.1
+ 42.0250n 0.0005 42.4750n 0.0005 42.5250n 0.1 42.9750n 0.1 43.0250n -0.1 43.4750n -0.1
+ 43.5250n 0.002 43.9750n 0.002 44.0250n 0.1 44.4750n 0.1 44.5250n 0.1 44.9750n 0.1
+ 45.0250n -0.0005 45.4750n -0.0005 45.5250n -0.1 45.9750n -0.1 46.0250n 0.1 46.4750n 0.1
+ 46.5250n -0.002 46.9750n -0.002 47.0250n -0.1 47.4750n -0.1 47.5250n -0.1 47.9750n -0.1
+ 48.0250n 0.0005 48.4750n 0.0005 48.5250n 0.1 48.9750n 0.1 49.0250n 0.1 49.4750n 0.1
+ 49.5250n -0.002 49.9750n -0.002 50.0250n 0.1 50.4750n 0.1 50.5250n -0.1 50.9750n -0.1
+ 51.0250n 0.0005 51.4750n 0.0005 51.5250n 0.1 51.9750n 0.1 52.0250n -0.1 52.4750n -0.1
+ 52.5250n 0.002 52.9750n 0.002 53.0250n 0.1 53.4750n 0.1 53.5250n 0.1 53.9750n 0.1
+ 54.0250n -0.0005 54.4750n -0.0005 54.5250n 0.1 54.9750n 0.1 55.0250n 0.1 55.4750n 0.1
+ 55.5250n -0.002 55.9750n -0.002 56.0250n -0.1 56.4750n -0.1 56.5250n -0.1 56.9750n -0.1
+ 57.0250n 0.0005 57.4750n 0.0005 57.5250n 0.1 57.9750n 0.1 58.0250n -0.1 58.4750n -0.1
+ 58.5250n 0.002 58.9750n 0.002 59.0250n 0.1 59.4750n 0.1 59.5250n -0.1 59.9750n -0.1
+ 60.0250n 0.0005 60.4750n 0.0005 60.5250n -0.1 60.9750n -0.1 61.0250n 0.1 61.4750n 0.1
+ 61.5250n -0.002 61.9750n -0.002 62.0250n 0.1 62.4750n 0.1 62.5250n 0.1 62.9750n 0.1
+ 63.0250n -0.0005 63.4750n -0.0005 63.5250n 0.1 63.9750n 0.1 64.0250n 0.1 64.4750n 0.1
+ 64.5250n -0.002 64.9750n -0.002 65.0250n 0.1 65.4750n 0.1 65.5250n -0.1 65.9750n -0.1
+ 66.0250n 0.0005 66.4750n 0.0005 66.5250n -0.1 66.9750n -0.1 67.0250n -0.1 67.4750n -0.1
+ 67.5250n 0.002 67.9750n 0.002 68.0250n -0.1 68.4750n -0.1 68.5250n 0.1 68.9750n 0.1
+ 69.0250n -0.0005 69.4750n -0.0005 69.5250n -0.1
+ )
Vin_n src_n cm_in pwl(
+ 0.0000n -0 1.9750n -0 2.0250n 0.1 2.4750n 0.1 2.5250n 0.1 2.9750n 0.1
+ 3.0250n -0.0005 3.4750n -0.0005 3.5250n 0.1 3.9750n 0.1 4.0250n 0.1 4.4750n 0.1
+ 4.5250n -0.002 4.9750n -0.002 5.0250n -0.1 5.4750n -0.1 5.5250n 0.1 5.9750n 0.1
+ 6.0250n -0.0005 6.4750n -0.0005 6.5250n 0.1 6.9750n 0.1 7.0250n 0.1 7.4750n 0.1
+ 7.5250n -0.002 7.9750n -0.002 8.0250n -0.1 8.4750n -0.1 8.5250n -0.1 8.9750n -0.1
+ 9.0250n 0.0005 9.4750n 0.0005 9.5250n 0.1 9.9750n 0.1 10.0250n 0.1 10.4750n 0.1
+ 10.5250n -0.002 10.9750n -0.002 11.0250n -0.1 11.4750n -0.1 11.5250n 0.1 11.9750n 0.1
+ 12.0250n -0.0005 12.4750n -0.0005 12.5250n 0.1 12.9750n 0.1 13.0250n 0.1 13.4750n 0.1
+ 13.5250n -0.002 13.9750n -0.002 14.0250n -0.1 14.4750n -0.1 14.5250n -0.1 14.9750n -0.1
+ 15.0250n 0.0005 15.4750n 0.0005 15.5250n -0.1 15.9750n -0.1 16.0250n 0.1 16.4750n 0.1
+ 16.5250n -0.002 16.9750n -0.002 17.0250n -0.1 17.4750n -0.1 17.5250n 0.1 17.9750n 0.1
+ 18.0250n -0.0005 18.4750n -0.0005 18.5250n 0.1 18.9750n 0.1 19.0250n -0.1 19.4750n -0.1
+ 19.5250n 0.002 19.9750n 0.002 20.0250n -0.1 20.4750n -0.1 20.5250n -0.1 20.9750n -0.1
+ 21.0250n 0.0005 21.4750n 0.0005 21.5250n 0.1 21.9750n 0.1 22.0250n -0.1 22.4750n -0.1
+ 22.5250n 0.002 22.9750n 0.002 23.0250n -0.1 23.4750n -0.1 23.5250n 0.1 23.9750n 0.1
+ 24.0250n -0.0005 24.4750n -0.0005 24.5250n 0.1 24.9750n 0.1 25.0250n -0.1 25.4750n -0.1
+ 25.5250n 0.002 25.9750n 0.002 26.0250n 0.1 26.4750n 0.1 26.5250n -0.1 26.9750n -0.1
+ 27.0250n 0.0005 27.4750n 0.0005 27.5250n -0.1 27.9750n -0.1 28.0250n -0.1 28.4750n -0.1
+ 28.5250n 0.002 28.9750n 0.002 29.0250n 0.1 29.4750n 0.1 29.5250n -0.1 29.9750n -0.1
+ 30.0250n 0.0005 30.4750n 0.0005 30.5250n 0.1 30.9750n 0.1 31.0250n 0.1 31.4750n 0.1
+ 31.5250n -0.002 31.9750n -0.002 32.0250n -0.1 32.4750n -0.1 32.5250n -0.1 32.9750n -0.1
+ 33.0250n 0.0005 33.4750n 0.0005 33.5250n 0.1 33.9750n 0.1 34.0250n 0.1 34.4750n 0.1
+ 34.5250n -0.002 34.9750n -0.002 35.0250n -0.1 35.4750n -0.1 35.5250n 0.1 35.9750n 0.1
+ 36.0250n -0.0005 36.4750n -0.0005 36.5250n -0.1 36.9750n -0.1 37.0250n 0.1 37.4750n 0.1
+ 37.5250n -0.002 37.9750n -0.002 38.0250n -0.1 38.4750n -0.1 38.5250n -0.1 38.9750n -0.1
+ 39.0250n 0.0005 39.4750n 0.0005 39.5250n -0.1 39.9750n -0.1 40.0250n -0.1 40.4750n -0.1
+ 40.5250n 0.002 40.9750n 0.002 41.0250n -0.1 41.4750n -0.1 41.5250n 0.1 41.9750n 0.1
+ 42.0250n -0.0005 42.4750n -0.0005 42.5250n -0.1 42.9750n -0.1 43.0250n 0.1 43.4750n 0.1
+ 43.5250n -0.002 43.9750n -0.002 44.0250n -0.1 44.4750n -0.1 44.5250n -0.1 44.9750n -0.1
+ 45.0250n 0.0005 45.4750n 0.0005 45.5250n 0.1 45.9750n 0.1 46.0250n -0.1 46.4750n -0.1
+ 46.5250n 0.002 46.9750n 0.002 47.0250n 0.1 47.4750n 0.1 47.5250n 0.1 47.9750n 0.1
+ 48.0250n -0.0005 48.4750n -0.0005 48.5250n -0.1 48.9750n -0.1 49.0250n -0.1 49.4750n -0.1
+ 49.5250n 0.002 49.9750n 0.002 50.0250n -0.1 50.4750n -0.1 50.5250n 0.1 50.9750n 0.1
+ 51.0250n -0.0005 51.4750n -0.0005 51.5250n -0.1 51.9750n -0.1 52.0250n 0.1 52.4750n 0.1
+ 52.5250n -0.002 52.9750n -0.002 53.0250n -0.1 53.4750n -0.1 53.5250n -0.1 53.9750n -0.1
+ 54.0250n 0.0005 54.4750n 0.0005 54.5250n -0.1 54.9750n -0.1 55.0250n -0.1 55.4750n -0.1
+ 55.5250n 0.002 55.9750n 0.002 56.0250n 0.1 56.4750n 0.1 56.5250n 0.1 56.9750n 0.1
+ 57.0250n -0.0005 57.4750n -0.0005 57.5250n -0.1 57.9750n -0.1 58.0250n 0.1 58.4750n 0.1
+ 58.5250n -0.002 58.9750n -0.002 59.0250n -0.1 59.4750n -0.1 59.5250n 0.1 59.9750n 0.1
+ 60.0250n -0.0005 60.4750n -0.0005 60.5250n 0.1 60.9750n 0.1 61.0250n -0.1 61.4750n -0.1
+ 61.5250n 0.002 61.9750n 0.002 62.0250n -0.1 62.4750n -0.1 62.5250n -0.1 62.9750n -0.1
+ 63.0250n 0.0005 63.4750n 0.0005 63.5250n -0.1 63.9750n -0.1 64.0250n -0.1 64.4750n -0.1
+ 64.5250n 0.002 64.9750n 0.002 65.0250n -0.1 65.4750n -0.1 65.5250n 0.1 65.9750n 0.1
+ 66.0250n -0.0005 66.4750n -0.0005 66.5250n 0.1 66.9750n 0.1 67.0250n 0.1 67.4750n 0.1
+ 67.5250n -0.002 67.9750n -0.002 68.0250n 0.1 68.4750n 0.1 68.5250n -0.1 68.9750n -0.1
+ 69.0250n 0.0005 69.4750n 0.0005 69.5250n 0.1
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
+ 0.0000n 0 4.4750n 0 4.5250n {vdd} 5.4800n {vdd} 5.5300n 0 6.4850n 0
+ 6.5350n {vdd} 7.4900n {vdd} 7.5400n 0 8.4950n 0 8.5450n {vdd} 9.5000n {vdd}
+ 9.5500n 0 10.5050n 0 10.5550n {vdd} 11.5100n {vdd} 11.5600n 0 12.5150n 0
+ 12.5650n {vdd} 13.5200n {vdd} 13.5700n 0 14.5250n 0 14.5750n {vdd} 15.5300n {vdd}
+ 15.5800n 0 16.5350n 0 16.5850n {vdd} 17.5400n {vdd} 17.5900n 0 18.5450n 0
+ 18.5950n {vdd} 19.5500n {vdd} 19.6000n 0 20.5550n 0 20.6050n {vdd} 21.5600n {vdd}
+ 21.6100n 0 22.5650n 0 22.6150n {vdd} 23.5700n {vdd} 23.6200n 0 24.5750n 0
+ 24.6250n {vdd} 25.5800n {vdd} 25.6300n 0 26.5850n 0 26.6350n {vdd} 27.5900n {vdd}
+ 27.6400n 0 28.5950n 0 28.6450n {vdd} 29.6000n {vdd} 29.6500n 0 30.6050n 0
+ 30.6550n {vdd} 31.6100n {vdd} 31.6600n 0 32.6150n 0 32.6650n {vdd} 33.6200n {vdd}
+ 33.6700n 0 34.6250n 0 34.6750n {vdd} 35.6300n {vdd} 35.6800n 0 36.6350n 0
+ 36.6850n {vdd} 37.6400n {vdd} 37.6900n 0 38.6450n 0 38.6950n {vdd} 39.6500n {vdd}
+ 39.7000n 0 40.6550n 0 40.7050n {vdd} 41.6600n {vdd} 41.7100n 0 42.6650n 0
+ 42.7150n {vdd} 43.6700n {vdd} 43.7200n 0 44.6750n 0 44.7250n {vdd} 45.6800n {vdd}
+ 45.7300n 0 46.6850n 0 46.7350n {vdd} 47.6900n {vdd} 47.7400n 0 48.6950n 0
+ 48.7450n {vdd} 49.7000n {vdd} 49.7500n 0 50.7050n 0 50.7550n {vdd} 51.7100n {vdd}
+ 51.7600n 0 52.7150n 0 52.7650n {vdd} 53.7200n {vdd} 53.7700n 0 54.7250n 0
+ 54.7750n {vdd} 55.7300n {vdd} 55.7800n 0 56.7350n 0 56.7850n {vdd} 57.7400n {vdd}
+ 57.7900n 0 58.7450n 0 58.7950n {vdd} 59.7500n {vdd} 59.8000n 0 60.7550n 0
+ 60.8050n {vdd} 61.7600n {vdd} 61.8100n 0 62.7650n 0 62.8150n {vdd} 63.7700n {vdd}
+ 63.8200n 0 64.7750n 0 64.8250n {vdd} 65.7800n {vdd} 65.8300n 0 66.7850n 0
+ 66.8350n {vdd} 67.7900n {vdd} 67.8400n 0
+ )
Rsu_d su_src su_d 1k                                    $ slicer latch output resistance
cw_su_d su_d vss 8f                                     $ 40 um
Xsu su_d clkb clk su_q vdd_load vss demux_dff
Xsu_load su_q su_load vdd_load vss demux_inv
Xsu_load2 su_q su_load2 vdd_load vss demux_inv

.control
set num_threads=1
tran 5p 72n 0 20p
let vh = v(half)[0]
* Every variable is made before it is used in a loop.
let first_cycle = 2
let last_cycle = 68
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
    if dec_d[m] ne dec_d[m - 1]
      meas tran arr when v(d_ev)=$&vh cross=1 td=$&tck
      let spare = tcb - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_data = slow_data + 1
      end
    end
    if dec_e[m] ne dec_e[m - 1]
      meas tran arr when v(e_ev)=$&vh cross=1 td=$&tck
      let spare = tcb - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_error = slow_error + 1
      end
    end
    if dec_d[m + 1] ne dec_d[m]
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
    if dec_e[m + 1] ne dec_e[m]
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
