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

* SLICER INPUTS
* The CTLE's output resistance at its output common mode. Each phase gets its own copy, so
* that a level can hold for a whole clock period around its edge and the clock can move
* by 370 ps over the corners. One decision in three is a few mV from the threshold, which
* is the slowest the slicers ever decide.
Vcm_in cm_in vss 1.15
Vin_ev_p src_ev_p cm_in pwl(
+ 0.0000n 0 2.0600n 0 2.1100n -0.1 3.0600n -0.1 3.1100n 0.0005 4.0600n 0.0005
+ 4.1100n -0.1 5.0600n -0.1 5.1100n 0.1 6.0600n 0.1 6.1100n -0.0005 7.0600n -0.0005
+ 7.1100n -0.1 8.0600n -0.1 8.1100n 0.1 9.0600n 0.1 9.1100n -0.0005 10.0600n -0.0005
+ 10.1100n -0.1 11.0600n -0.1 11.1100n 0.1 12.0600n 0.1 12.1100n -0.0005 13.0600n -0.0005
+ 13.1100n -0.1 14.0600n -0.1 14.1100n 0.1 15.0600n 0.1 15.1100n -0.0005 16.0600n -0.0005
+ 16.1100n -0.1 17.0600n -0.1 17.1100n 0.1 18.0600n 0.1 18.1100n -0.0005 19.0600n -0.0005
+ 19.1100n 0.1 20.0600n 0.1 20.1100n 0.1 21.0600n 0.1 21.1100n -0.0005 22.0600n -0.0005
+ 22.1100n 0.1 23.0600n 0.1 23.1100n 0.1 24.0600n 0.1 24.1100n -0.0005 25.0600n -0.0005
+ 25.1100n 0.1 26.0600n 0.1 26.1100n -0.1 27.0600n -0.1 27.1100n 0.0005 28.0600n 0.0005
+ 28.1100n 0.1 29.0600n 0.1 29.1100n -0.1 30.0600n -0.1 30.1100n 0.0005 31.0600n 0.0005
+ 31.1100n -0.1 32.0600n -0.1 32.1100n 0.1 33.0600n 0.1 33.1100n -0.0005 34.0600n -0.0005
+ 34.1100n -0.1 35.0600n -0.1 35.1100n 0.1 36.0600n 0.1 36.1100n -0.0005 37.0600n -0.0005
+ 37.1100n -0.1 38.0600n -0.1 38.1100n 0.1 39.0600n 0.1 39.1100n -0.0005 40.0600n -0.0005
+ 40.1100n 0.1 41.0600n 0.1 41.1100n 0.1 42.0600n 0.1 42.1100n -0.0005 43.0600n -0.0005
+ 43.1100n -0.1 44.0600n -0.1 44.1100n 0.1 45.0600n 0.1 45.1100n -0.0005 46.0600n -0.0005
+ 46.1100n 0.1 47.0600n 0.1 47.1100n -0.1 48.0600n -0.1 48.1100n 0.0005 49.0600n 0.0005
+ 49.1100n 0.1 50.0600n 0.1 50.1100n 0.1 51.0600n 0.1 51.1100n -0.0005 52.0600n -0.0005
+ 52.1100n -0.1 53.0600n -0.1 53.1100n 0.1 54.0600n 0.1 54.1100n -0.0005 55.0600n -0.0005
+ 55.1100n 0.1 56.0600n 0.1 56.1100n -0.1 57.0600n -0.1 57.1100n 0.0005 58.0600n 0.0005
+ 58.1100n -0.1 59.0600n -0.1 59.1100n 0.1 60.0600n 0.1 60.1100n -0.0005 61.0600n -0.0005
+ 61.1100n 0.1 62.0600n 0.1 62.1100n 0.1 63.0600n 0.1 63.1100n -0.0005 64.0600n -0.0005
+ 64.1100n 0.1 65.0600n 0.1 65.1100n 0.1 66.0600n 0.1 66.1100n -0.0005 67.0600n -0.0005
+ 67.1100n -0.1 68.0600n -0.1 68.1100n -0.1 69.0600n -0.1 69.1100n 0.0005 70.0600n 0.0005
+ 70.1100n -0.1 71.0600n -0.1 71.1100n -0.1 72.0600n -0.1 72.1100n 0.0005 73.0600n 0.0005
+ 73.1100n -0.1 74.0600n -0.1 74.1100n -0.1 75.0600n -0.1 75.1100n 0.0005 76.0600n 0.0005
+ 76.1100n -0.1 77.0600n -0.1 77.1100n -0.1 78.0600n -0.1 78.1100n 0.0005 79.0600n 0.0005
+ 79.1100n 0.1 80.0600n 0.1 80.1100n -0.1 81.0600n -0.1 81.1100n 0.0005 82.0600n 0.0005
+ 82.1100n -0.1 83.0600n -0.1 83.1100n -0.1 84.0600n -0.1 84.1100n 0.0005 85.0600n 0.0005
+ 85.1100n -0.1 86.0600n -0.1 86.1100n 0.1 87.0600n 0.1 87.1100n -0.0005 88.0600n -0.0005
+ 88.1100n -0.1 89.0600n -0.1 89.1100n -0.1 90.0600n -0.1 90.1100n 0.0005 91.0600n 0.0005
+ 91.1100n 0.1 92.0600n 0.1 92.1100n 0.1 93.0600n 0.1 93.1100n -0.0005 94.0600n -0.0005
+ 94.1100n -0.1 95.0600n -0.1 95.1100n -0.1 96.0600n -0.1 96.1100n 0.0005 97.0600n 0.0005
+ 97.1100n -0.1 98.0600n -0.1 98.1100n -0.1 99.0600n -0.1 99.1100n 0.0005 100.0600n 0.0005
+ 100.1100n 0.1 101.0600n 0.1 101.1100n -0.1 102.0600n -0.1 102.1100n 0.0005 103.0600n 0.0005
+ 103.1100n 0.1 104.0600n 0.1 104.1100n -0.1 105.0600n -0.1 105.1100n 0.0005 106.0600n 0.0005
+ 106.1100n 0.1 107.0600n 0.1 107.1100n 0.1 108.0600n 0.1 108.1100n -0.0005 109.0600n -0.0005
+ 109.1100n -0.1 110.0600n -0.1 110.1100n 0.1 111.0600n 0.1 111.1100n -0.0005 112.0600n -0.0005
+ 112.1100n 0.1 113.0600n 0.1 113.1100n -0.1 114.0600n -0.1 114.1100n 0.0005 115.0600n 0.0005
+ 115.1100n 0.1 116.0600n 0.1 116.1100n 0.1 117.0600n 0.1 117.1100n -0.0005 118.0600n -0.0005
+ 118.1100n 0.1 119.0600n 0.1 119.1100n 0.1 120.0600n 0.1 120.1100n -0.0005 121.0600n -0.0005
+ 121.1100n 0.1
+ )
Vin_ev_n src_ev_n cm_in pwl(
+ 0.0000n -0 2.0600n -0 2.1100n 0.1 3.0600n 0.1 3.1100n -0.0005 4.0600n -0.0005
+ 4.1100n 0.1 5.0600n 0.1 5.1100n -0.1 6.0600n -0.1 6.1100n 0.0005 7.0600n 0.0005
+ 7.1100n 0.1 8.0600n 0.1 8.1100n -0.1 9.0600n -0.1 9.1100n 0.0005 10.0600n 0.0005
+ 10.1100n 0.1 11.0600n 0.1 11.1100n -0.1 12.0600n -0.1 12.1100n 0.0005 13.0600n 0.0005
+ 13.1100n 0.1 14.0600n 0.1 14.1100n -0.1 15.0600n -0.1 15.1100n 0.0005 16.0600n 0.0005
+ 16.1100n 0.1 17.0600n 0.1 17.1100n -0.1 18.0600n -0.1 18.1100n 0.0005 19.0600n 0.0005
+ 19.1100n -0.1 20.0600n -0.1 20.1100n -0.1 21.0600n -0.1 21.1100n 0.0005 22.0600n 0.0005
+ 22.1100n -0.1 23.0600n -0.1 23.1100n -0.1 24.0600n -0.1 24.1100n 0.0005 25.0600n 0.0005
+ 25.1100n -0.1 26.0600n -0.1 26.1100n 0.1 27.0600n 0.1 27.1100n -0.0005 28.0600n -0.0005
+ 28.1100n -0.1 29.0600n -0.1 29.1100n 0.1 30.0600n 0.1 30.1100n -0.0005 31.0600n -0.0005
+ 31.1100n 0.1 32.0600n 0.1 32.1100n -0.1 33.0600n -0.1 33.1100n 0.0005 34.0600n 0.0005
+ 34.1100n 0.1 35.0600n 0.1 35.1100n -0.1 36.0600n -0.1 36.1100n 0.0005 37.0600n 0.0005
+ 37.1100n 0.1 38.0600n 0.1 38.1100n -0.1 39.0600n -0.1 39.1100n 0.0005 40.0600n 0.0005
+ 40.1100n -0.1 41.0600n -0.1 41.1100n -0.1 42.0600n -0.1 42.1100n 0.0005 43.0600n 0.0005
+ 43.1100n 0.1 44.0600n 0.1 44.1100n -0.1 45.0600n -0.1 45.1100n 0.0005 46.0600n 0.0005
+ 46.1100n -0.1 47.0600n -0.1 47.1100n 0.1 48.0600n 0.1 48.1100n -0.0005 49.0600n -0.0005
+ 49.1100n -0.1 50.0600n -0.1 50.1100n -0.1 51.0600n -0.1 51.1100n 0.0005 52.0600n 0.0005
+ 52.1100n 0.1 53.0600n 0.1 53.1100n -0.1 54.0600n -0.1 54.1100n 0.0005 55.0600n 0.0005
+ 55.1100n -0.1 56.0600n -0.1 56.1100n 0.1 57.0600n 0.1 57.1100n -0.0005 58.0600n -0.0005
+ 58.1100n 0.1 59.0600n 0.1 59.1100n -0.1 60.0600n -0.1 60.1100n 0.0005 61.0600n 0.0005
+ 61.1100n -0.1 62.0600n -0.1 62.1100n -0.1 63.0600n -0.1 63.1100n 0.0005 64.0600n 0.0005
+ 64.1100n -0.1 65.0600n -0.1 65.1100n -0.1 66.0600n -0.1 66.1100n 0.0005 67.0600n 0.0005
+ 67.1100n 0.1 68.0600n 0.1 68.1100n 0.1 69.0600n 0.1 69.1100n -0.0005 70.0600n -0.0005
+ 70.1100n 0.1 71.0600n 0.1 71.1100n 0.1 72.0600n 0.1 72.1100n -0.0005 73.0600n -0.0005
+ 73.1100n 0.1 74.0600n 0.1 74.1100n 0.1 75.0600n 0.1 75.1100n -0.0005 76.0600n -0.0005
+ 76.1100n 0.1 77.0600n 0.1 77.1100n 0.1 78.0600n 0.1 78.1100n -0.0005 79.0600n -0.0005
+ 79.1100n -0.1 80.0600n -0.1 80.1100n 0.1 81.0600n 0.1 81.1100n -0.0005 82.0600n -0.0005
+ 82.1100n 0.1 83.0600n 0.1 83.1100n 0.1 84.0600n 0.1 84.1100n -0.0005 85.0600n -0.0005
+ 85.1100n 0.1 86.0600n 0.1 86.1100n -0.1 87.0600n -0.1 87.1100n 0.0005 88.0600n 0.0005
+ 88.1100n 0.1 89.0600n 0.1 89.1100n 0.1 90.0600n 0.1 90.1100n -0.0005 91.0600n -0.0005
+ 91.1100n -0.1 92.0600n -0.1 92.1100n -0.1 93.0600n -0.1 93.1100n 0.0005 94.0600n 0.0005
+ 94.1100n 0.1 95.0600n 0.1 95.1100n 0.1 96.0600n 0.1 96.1100n -0.0005 97.0600n -0.0005
+ 97.1100n 0.1 98.0600n 0.1 98.1100n 0.1 99.0600n 0.1 99.1100n -0.0005 100.0600n -0.0005
+ 100.1100n -0.1 101.0600n -0.1 101.1100n 0.1 102.0600n 0.1 102.1100n -0.0005 103.0600n -0.0005
+ 103.1100n -0.1 104.0600n -0.1 104.1100n 0.1 105.0600n 0.1 105.1100n -0.0005 106.0600n -0.0005
+ 106.1100n -0.1 107.0600n -0.1 107.1100n -0.1 108.0600n -0.1 108.1100n 0.0005 109.0600n 0.0005
+ 109.1100n 0.1 110.0600n 0.1 110.1100n -0.1 111.0600n -0.1 111.1100n 0.0005 112.0600n 0.0005
+ 112.1100n -0.1 113.0600n -0.1 113.1100n 0.1 114.0600n 0.1 114.1100n -0.0005 115.0600n -0.0005
+ 115.1100n -0.1 116.0600n -0.1 116.1100n -0.1 117.0600n -0.1 117.1100n 0.0005 118.0600n 0.0005
+ 118.1100n -0.1 119.0600n -0.1 119.1100n -0.1 120.0600n -0.1 120.1100n 0.0005 121.0600n 0.0005
+ 121.1100n -0.1
+ )
Rin_ev_p src_ev_p in_ev_p 480
Rin_ev_n src_ev_n in_ev_n 480
cw_in_ev_p in_ev_p vss 24f                              $ 120 um
cw_in_ev_n in_ev_n vss 24f                              $ 120 um
Vin_od_p src_od_p cm_in pwl(
+ 0.0000n 0 2.5600n 0 2.6100n -0.1 3.5600n -0.1 3.6100n -0.1 4.5600n -0.1
+ 4.6100n 0.002 5.5600n 0.002 5.6100n -0.1 6.5600n -0.1 6.6100n -0.1 7.5600n -0.1
+ 7.6100n 0.002 8.5600n 0.002 8.6100n 0.1 9.5600n 0.1 9.6100n -0.1 10.5600n -0.1
+ 10.6100n 0.002 11.5600n 0.002 11.6100n -0.1 12.5600n -0.1 12.6100n -0.1 13.5600n -0.1
+ 13.6100n 0.002 14.5600n 0.002 14.6100n 0.1 15.5600n 0.1 15.6100n 0.1 16.5600n 0.1
+ 16.6100n -0.002 17.5600n -0.002 17.6100n -0.1 18.5600n -0.1 18.6100n -0.1 19.5600n -0.1
+ 19.6100n 0.002 20.5600n 0.002 20.6100n 0.1 21.5600n 0.1 21.6100n -0.1 22.5600n -0.1
+ 22.6100n 0.002 23.5600n 0.002 23.6100n -0.1 24.5600n -0.1 24.6100n -0.1 25.5600n -0.1
+ 25.6100n 0.002 26.5600n 0.002 26.6100n 0.1 27.5600n 0.1 27.6100n 0.1 28.5600n 0.1
+ 28.6100n -0.002 29.5600n -0.002 29.6100n 0.1 30.5600n 0.1 30.6100n -0.1 31.5600n -0.1
+ 31.6100n 0.002 32.5600n 0.002 32.6100n 0.1 33.5600n 0.1 33.6100n -0.1 34.5600n -0.1
+ 34.6100n 0.002 35.5600n 0.002 35.6100n -0.1 36.5600n -0.1 36.6100n 0.1 37.5600n 0.1
+ 37.6100n -0.002 38.5600n -0.002 38.6100n 0.1 39.5600n 0.1 39.6100n 0.1 40.5600n 0.1
+ 40.6100n -0.002 41.5600n -0.002 41.6100n -0.1 42.5600n -0.1 42.6100n 0.1 43.5600n 0.1
+ 43.6100n -0.002 44.5600n -0.002 44.6100n 0.1 45.5600n 0.1 45.6100n -0.1 46.5600n -0.1
+ 46.6100n 0.002 47.5600n 0.002 47.6100n -0.1 48.5600n -0.1 48.6100n 0.1 49.5600n 0.1
+ 49.6100n -0.002 50.5600n -0.002 50.6100n -0.1 51.5600n -0.1 51.6100n 0.1 52.5600n 0.1
+ 52.6100n -0.002 53.5600n -0.002 53.6100n 0.1 54.5600n 0.1 54.6100n 0.1 55.5600n 0.1
+ 55.6100n -0.002 56.5600n -0.002 56.6100n -0.1 57.5600n -0.1 57.6100n 0.1 58.5600n 0.1
+ 58.6100n -0.002 59.5600n -0.002 59.6100n -0.1 60.5600n -0.1 60.6100n -0.1 61.5600n -0.1
+ 61.6100n 0.002 62.5600n 0.002 62.6100n 0.1 63.5600n 0.1 63.6100n 0.1 64.5600n 0.1
+ 64.6100n -0.002 65.5600n -0.002 65.6100n -0.1 66.5600n -0.1 66.6100n -0.1 67.5600n -0.1
+ 67.6100n 0.002 68.5600n 0.002 68.6100n 0.1 69.5600n 0.1 69.6100n -0.1 70.5600n -0.1
+ 70.6100n 0.002 71.5600n 0.002 71.6100n 0.1 72.5600n 0.1 72.6100n -0.1 73.5600n -0.1
+ 73.6100n 0.002 74.5600n 0.002 74.6100n 0.1 75.5600n 0.1 75.6100n 0.1 76.5600n 0.1
+ 76.6100n -0.002 77.5600n -0.002 77.6100n 0.1 78.5600n 0.1 78.6100n 0.1 79.5600n 0.1
+ 79.6100n -0.002 80.5600n -0.002 80.6100n 0.1 81.5600n 0.1 81.6100n -0.1 82.5600n -0.1
+ 82.6100n 0.002 83.5600n 0.002 83.6100n 0.1 84.5600n 0.1 84.6100n -0.1 85.5600n -0.1
+ 85.6100n 0.002 86.5600n 0.002 86.6100n 0.1 87.5600n 0.1 87.6100n 0.1 88.5600n 0.1
+ 88.6100n -0.002 89.5600n -0.002 89.6100n -0.1 90.5600n -0.1 90.6100n 0.1 91.5600n 0.1
+ 91.6100n -0.002 92.5600n -0.002 92.6100n -0.1 93.5600n -0.1 93.6100n -0.1 94.5600n -0.1
+ 94.6100n 0.002 95.5600n 0.002 95.6100n 0.1 96.5600n 0.1 96.6100n 0.1 97.5600n 0.1
+ 97.6100n -0.002 98.5600n -0.002 98.6100n 0.1 99.5600n 0.1 99.6100n -0.1 100.5600n -0.1
+ 100.6100n 0.002 101.5600n 0.002 101.6100n 0.1 102.5600n 0.1 102.6100n -0.1 103.5600n -0.1
+ 103.6100n 0.002 104.5600n 0.002 104.6100n 0.1 105.5600n 0.1 105.6100n 0.1 106.5600n 0.1
+ 106.6100n -0.002 107.5600n -0.002 107.6100n 0.1 108.5600n 0.1 108.6100n 0.1 109.5600n 0.1
+ 109.6100n -0.002 110.5600n -0.002 110.6100n -0.1 111.5600n -0.1 111.6100n -0.1 112.5600n -0.1
+ 112.6100n 0.002 113.5600n 0.002 113.6100n 0.1 114.5600n 0.1 114.6100n -0.1 115.5600n -0.1
+ 115.6100n 0.002 116.5600n 0.002 116.6100n 0.1 117.5600n 0.1 117.6100n -0.1 118.5600n -0.1
+ 118.6100n 0.002 119.5600n 0.002 119.6100n -0.1 120.5600n -0.1 120.6100n 0.1 121.5600n 0.1
+ 121.6100n -0.002
+ )
Vin_od_n src_od_n cm_in pwl(
+ 0.0000n -0 2.5600n -0 2.6100n 0.1 3.5600n 0.1 3.6100n 0.1 4.5600n 0.1
+ 4.6100n -0.002 5.5600n -0.002 5.6100n 0.1 6.5600n 0.1 6.6100n 0.1 7.5600n 0.1
+ 7.6100n -0.002 8.5600n -0.002 8.6100n -0.1 9.5600n -0.1 9.6100n 0.1 10.5600n 0.1
+ 10.6100n -0.002 11.5600n -0.002 11.6100n 0.1 12.5600n 0.1 12.6100n 0.1 13.5600n 0.1
+ 13.6100n -0.002 14.5600n -0.002 14.6100n -0.1 15.5600n -0.1 15.6100n -0.1 16.5600n -0.1
+ 16.6100n 0.002 17.5600n 0.002 17.6100n 0.1 18.5600n 0.1 18.6100n 0.1 19.5600n 0.1
+ 19.6100n -0.002 20.5600n -0.002 20.6100n -0.1 21.5600n -0.1 21.6100n 0.1 22.5600n 0.1
+ 22.6100n -0.002 23.5600n -0.002 23.6100n 0.1 24.5600n 0.1 24.6100n 0.1 25.5600n 0.1
+ 25.6100n -0.002 26.5600n -0.002 26.6100n -0.1 27.5600n -0.1 27.6100n -0.1 28.5600n -0.1
+ 28.6100n 0.002 29.5600n 0.002 29.6100n -0.1 30.5600n -0.1 30.6100n 0.1 31.5600n 0.1
+ 31.6100n -0.002 32.5600n -0.002 32.6100n -0.1 33.5600n -0.1 33.6100n 0.1 34.5600n 0.1
+ 34.6100n -0.002 35.5600n -0.002 35.6100n 0.1 36.5600n 0.1 36.6100n -0.1 37.5600n -0.1
+ 37.6100n 0.002 38.5600n 0.002 38.6100n -0.1 39.5600n -0.1 39.6100n -0.1 40.5600n -0.1
+ 40.6100n 0.002 41.5600n 0.002 41.6100n 0.1 42.5600n 0.1 42.6100n -0.1 43.5600n -0.1
+ 43.6100n 0.002 44.5600n 0.002 44.6100n -0.1 45.5600n -0.1 45.6100n 0.1 46.5600n 0.1
+ 46.6100n -0.002 47.5600n -0.002 47.6100n 0.1 48.5600n 0.1 48.6100n -0.1 49.5600n -0.1
+ 49.6100n 0.002 50.5600n 0.002 50.6100n 0.1 51.5600n 0.1 51.6100n -0.1 52.5600n -0.1
+ 52.6100n 0.002 53.5600n 0.002 53.6100n -0.1 54.5600n -0.1 54.6100n -0.1 55.5600n -0.1
+ 55.6100n 0.002 56.5600n 0.002 56.6100n 0.1 57.5600n 0.1 57.6100n -0.1 58.5600n -0.1
+ 58.6100n 0.002 59.5600n 0.002 59.6100n 0.1 60.5600n 0.1 60.6100n 0.1 61.5600n 0.1
+ 61.6100n -0.002 62.5600n -0.002 62.6100n -0.1 63.5600n -0.1 63.6100n -0.1 64.5600n -0.1
+ 64.6100n 0.002 65.5600n 0.002 65.6100n 0.1 66.5600n 0.1 66.6100n 0.1 67.5600n 0.1
+ 67.6100n -0.002 68.5600n -0.002 68.6100n -0.1 69.5600n -0.1 69.6100n 0.1 70.5600n 0.1
+ 70.6100n -0.002 71.5600n -0.002 71.6100n -0.1 72.5600n -0.1 72.6100n 0.1 73.5600n 0.1
+ 73.6100n -0.002 74.5600n -0.002 74.6100n -0.1 75.5600n -0.1 75.6100n -0.1 76.5600n -0.1
+ 76.6100n 0.002 77.5600n 0.002 77.6100n -0.1 78.5600n -0.1 78.6100n -0.1 79.5600n -0.1
+ 79.6100n 0.002 80.5600n 0.002 80.6100n -0.1 81.5600n -0.1 81.6100n 0.1 82.5600n 0.1
+ 82.6100n -0.002 83.5600n -0.002 83.6100n -0.1 84.5600n -0.1 84.6100n 0.1 85.5600n 0.1
+ 85.6100n -0.002 86.5600n -0.002 86.6100n -0.1 87.5600n -0.1 87.6100n -0.1 88.5600n -0.1
+ 88.6100n 0.002 89.5600n 0.002 89.6100n 0.1 90.5600n 0.1 90.6100n -0.1 91.5600n -0.1
+ 91.6100n 0.002 92.5600n 0.002 92.6100n 0.1 93.5600n 0.1 93.6100n 0.1 94.5600n 0.1
+ 94.6100n -0.002 95.5600n -0.002 95.6100n -0.1 96.5600n -0.1 96.6100n -0.1 97.5600n -0.1
+ 97.6100n 0.002 98.5600n 0.002 98.6100n -0.1 99.5600n -0.1 99.6100n 0.1 100.5600n 0.1
+ 100.6100n -0.002 101.5600n -0.002 101.6100n -0.1 102.5600n -0.1 102.6100n 0.1 103.5600n 0.1
+ 103.6100n -0.002 104.5600n -0.002 104.6100n -0.1 105.5600n -0.1 105.6100n -0.1 106.5600n -0.1
+ 106.6100n 0.002 107.5600n 0.002 107.6100n -0.1 108.5600n -0.1 108.6100n -0.1 109.5600n -0.1
+ 109.6100n 0.002 110.5600n 0.002 110.6100n 0.1 111.5600n 0.1 111.6100n 0.1 112.5600n 0.1
+ 112.6100n -0.002 113.5600n -0.002 113.6100n -0.1 114.5600n -0.1 114.6100n 0.1 115.5600n 0.1
+ 115.6100n -0.002 116.5600n -0.002 116.6100n -0.1 117.5600n -0.1 117.6100n 0.1 118.5600n 0.1
+ 118.6100n -0.002 119.5600n -0.002 119.6100n 0.1 120.5600n 0.1 120.6100n -0.1 121.5600n -0.1
+ 121.6100n 0.002
+ )
Rin_od_p src_od_p in_od_p 480
Rin_od_n src_od_n in_od_n 480
cw_in_od_p in_od_p vss 24f                              $ 120 um
cw_in_od_n in_od_n vss 24f                              $ 120 um

* SLICERS
* Trim and dlev at code 32, so every slicer's threshold is near zero.
Vcode_hi code_hi_src vss {vdd}
Rcode_hi code_hi_src code_hi 1k
Rcode_lo code_lo vss 1k
xdata_ev in_ev_p in_ev_n clk d_ev dq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_data
xdata_od in_od_p in_od_n clkb d_od dq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_data
xerr_ev in_ev_p in_ev_n clk e_ev eq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn
+ vdd_slicer vss slicer_err
xerr_od in_od_p in_od_n clkb e_od eq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn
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
* A copy of the even capture flip-flop behind its own copy of the demux's late clock chain, with
* its data edge stepped 5 ps closer to the late clkb each cycle. A second flip-flop and the wire
* give the chain the demux's load. The chain adds one inverter input to clk and clkb.
Vsu_d su_src vss pwl(
+ 0.0000n 0 4.9600n 0 5.0100n {vdd} 5.9650n {vdd} 6.0150n 0 6.9700n 0
+ 7.0200n {vdd} 7.9750n {vdd} 8.0250n 0 8.9800n 0 9.0300n {vdd} 9.9850n {vdd}
+ 10.0350n 0 10.9900n 0 11.0400n {vdd} 11.9950n {vdd} 12.0450n 0 13.0000n 0
+ 13.0500n {vdd} 14.0050n {vdd} 14.0550n 0 15.0100n 0 15.0600n {vdd} 16.0150n {vdd}
+ 16.0650n 0 17.0200n 0 17.0700n {vdd} 18.0250n {vdd} 18.0750n 0 19.0300n 0
+ 19.0800n {vdd} 20.0350n {vdd} 20.0850n 0 21.0400n 0 21.0900n {vdd} 22.0450n {vdd}
+ 22.0950n 0 23.0500n 0 23.1000n {vdd} 24.0550n {vdd} 24.1050n 0 25.0600n 0
+ 25.1100n {vdd} 26.0650n {vdd} 26.1150n 0 27.0700n 0 27.1200n {vdd} 28.0750n {vdd}
+ 28.1250n 0 29.0800n 0 29.1300n {vdd} 30.0850n {vdd} 30.1350n 0 31.0900n 0
+ 31.1400n {vdd} 32.0950n {vdd} 32.1450n 0 33.1000n 0 33.1500n {vdd} 34.1050n {vdd}
+ 34.1550n 0 35.1100n 0 35.1600n {vdd} 36.1150n {vdd} 36.1650n 0 37.1200n 0
+ 37.1700n {vdd} 38.1250n {vdd} 38.1750n 0 39.1300n 0 39.1800n {vdd} 40.1350n {vdd}
+ 40.1850n 0 41.1400n 0 41.1900n {vdd} 42.1450n {vdd} 42.1950n 0 43.1500n 0
+ 43.2000n {vdd} 44.1550n {vdd} 44.2050n 0 45.1600n 0 45.2100n {vdd} 46.1650n {vdd}
+ 46.2150n 0 47.1700n 0 47.2200n {vdd} 48.1750n {vdd} 48.2250n 0 49.1800n 0
+ 49.2300n {vdd} 50.1850n {vdd} 50.2350n 0 51.1900n 0 51.2400n {vdd} 52.1950n {vdd}
+ 52.2450n 0 53.2000n 0 53.2500n {vdd} 54.2050n {vdd} 54.2550n 0 55.2100n 0
+ 55.2600n {vdd} 56.2150n {vdd} 56.2650n 0 57.2200n 0 57.2700n {vdd} 58.2250n {vdd}
+ 58.2750n 0 59.2300n 0 59.2800n {vdd} 60.2350n {vdd} 60.2850n 0 61.2400n 0
+ 61.2900n {vdd} 62.2450n {vdd} 62.2950n 0 63.2500n 0 63.3000n {vdd} 64.2550n {vdd}
+ 64.3050n 0 65.2600n 0 65.3100n {vdd} 66.2650n {vdd} 66.3150n 0 67.2700n 0
+ 67.3200n {vdd} 68.2750n {vdd} 68.3250n 0 69.2800n 0 69.3300n {vdd} 70.2850n {vdd}
+ 70.3350n 0 71.2900n 0 71.3400n {vdd} 72.2950n {vdd} 72.3450n 0 73.3000n 0
+ 73.3500n {vdd} 74.3050n {vdd} 74.3550n 0 75.3100n 0 75.3600n {vdd} 76.3150n {vdd}
+ 76.3650n 0 77.3200n 0 77.3700n {vdd} 78.3250n {vdd} 78.3750n 0 79.3300n 0
+ 79.3800n {vdd} 80.3350n {vdd} 80.3850n 0 81.3400n 0 81.3900n {vdd} 82.3450n {vdd}
+ 82.3950n 0 83.3500n 0 83.4000n {vdd} 84.3550n {vdd} 84.4050n 0 85.3600n 0
+ 85.4100n {vdd} 86.3650n {vdd} 86.4150n 0 87.3700n 0 87.4200n {vdd} 88.3750n {vdd}
+ 88.4250n 0 89.3800n 0 89.4300n {vdd} 90.3850n {vdd} 90.4350n 0 91.3900n 0
+ 91.4400n {vdd} 92.3950n {vdd} 92.4450n 0 93.4000n 0 93.4500n {vdd} 94.4050n {vdd}
+ 94.4550n 0 95.4100n 0 95.4600n {vdd} 96.4150n {vdd} 96.4650n 0 97.4200n 0
+ 97.4700n {vdd} 98.4250n {vdd} 98.4750n 0 99.4300n 0 99.4800n {vdd} 100.4350n {vdd}
+ 100.4850n 0 101.4400n 0 101.4900n {vdd} 102.4450n {vdd} 102.4950n 0 103.4500n 0
+ 103.5000n {vdd} 104.4550n {vdd} 104.5050n 0 105.4600n 0 105.5100n {vdd} 106.4650n {vdd}
+ 106.5150n 0 107.4700n 0 107.5200n {vdd} 108.4750n {vdd} 108.5250n 0 109.4800n 0
+ 109.5300n {vdd} 110.4850n {vdd} 110.5350n 0 111.4900n 0 111.5400n {vdd} 112.4950n {vdd}
+ 112.5450n 0 113.5000n 0 113.5500n {vdd} 114.5050n {vdd} 114.5550n 0 115.5100n 0
+ 115.5600n {vdd} 116.5150n {vdd} 116.5650n 0 117.5200n 0 117.5700n {vdd} 118.5250n {vdd}
+ 118.5750n 0 119.5300n 0 119.5800n {vdd} 120.5350n {vdd} 120.5850n 0
+ )
Rsu_d su_src su_d 1k                                    $ slicer latch output resistance
cw_su_d su_d vss 8f                                     $ 40 um
Xsu_late clk clkb su_ckn su_ckp vdd_load vss demux_late
cw_su_ckn su_ckn vss 4f                                 $ 20 um
cw_su_ckp su_ckp vss 4f                                 $ 20 um
Xsu su_d su_ckp su_ckn su_q vdd_load vss demux_dff
Xsu_twin vss su_ckp su_ckn su_twin vdd_load vss demux_dff
Xsu_load su_q su_load vdd_load vss demux_inv
Xsu_load2 su_q su_load2 vdd_load vss demux_inv

* The block benches' reltol of 1e-4 is kept for offsets. A timing bench needs no more than
* ngspice's default, which halves the run.
.options klu reltol=1e-3

.control
set num_threads=1
save v(half) v(clk) v(clkb) v(clk250) v(d_ev) v(d_od) v(e_ev) v(e_od) v(xdemux.d_od_b) v(xdemux.e_od_b) v(xdemux.a_n) v(xdemux.b_n) v(xdemux.a_p) v(xdemux.clkb_late) v(xdemux.ed) v(xdemux.ee) v(su_d) v(su_ckp) v(su_q) i(vdd_demux) i(vdd_ckbuf) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
tran 5p 124n 0 20p
let vh = v(half)[0]
* Every variable is made before it is used in a loop. The last cycles are left out so that every
* clock edge measured after them still lies inside the run.
let first_cycle = 2
let hold_first = 8
let last_cycle = 117
let dec_d = vector(248)
let dec_e = vector(248)
let tck = 0
let tcb = 0
let tcl = 0
let tcl_prev = 0
let tck_next = 0
let tph = 0
let tph_prev = 0
let tnext = 0
let arrive = 0
let spare = 0
let spare_ev_min = 1
let spare_od_min = 1
let spare_rt_min = 1
let hold = 0
let hold_ev_min = 1
let hold_od_min = 1
let hold_rt_min = 1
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
* The setup time is how far the data led the clock in the last trial that captured, of the same edge as the first trial
* that did not, where a capture must land within 10 % of the clock-to-output delay of the first
* trial of that edge. Taking the same-edge trial keeps the figure within one 10 ps step above the
* true value, on the safe side.
let n = 0
while n lt 116
  let m = n + 1
  meas tran tdx when v(su_d)=$&vh cross=$&m
  let tnext = tdx - 0.1e-9
  meas tran tcb when v(su_ckp)=$&vh rise=1 td=$&tnext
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
* that captures it: the late clkb for the even bits, and for the odd bits and the retimed even bits
* the first phase clock after the next clk edge. Hold is the time from the edge that captured the
* previous bit to the change, before the flip-flop's own hold time. It is taken from hold_first on,
* because the phase clocks stand still until the counter leaves reset.
let n = first_cycle
while n le last_cycle
  let tnext = n * 1e-9
  meas tran tck when v(clk)=$&vh rise=1 td=$&tnext
  if n eq first_cycle
    let clock_delay = tck - tnext
  end
  meas tran tcb when v(clkb)=$&vh rise=1 td=$&tck
  meas tran tcl when v(xdemux.clkb_late)=$&vh rise=1 td=$&tck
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
      let spare = tcl - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let hold = arr - tcl_prev
      if n ge hold_first
        let hold_ev_min = hold lt hold_ev_min ? hold : hold_ev_min
      end
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      meas tran arr when v(xdemux.ed)=$&vh cross=1 td=$&tcl
      let spare = tph - arr - setup
      let spare_rt_min = spare lt spare_rt_min ? spare : spare_rt_min
      let hold = arr - tph_prev
      if n ge hold_first
        let hold_rt_min = hold lt hold_rt_min ? hold : hold_rt_min
      end
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_data = slow_data + 1
      end
    end
    if dec_e[m] ne dec_e[m - 2]
      meas tran arr when v(e_ev)=$&vh cross=1 td=$&tck
      let spare = tcl - arr - setup
      let spare_ev_min = spare lt spare_ev_min ? spare : spare_ev_min
      let hold = arr - tcl_prev
      if n ge hold_first
        let hold_ev_min = hold lt hold_ev_min ? hold : hold_ev_min
      end
      let delay_max = arr - tck gt delay_max ? arr - tck : delay_max
      meas tran arr when v(xdemux.ee)=$&vh cross=1 td=$&tcl
      let spare = tph - arr - setup
      let spare_rt_min = spare lt spare_rt_min ? spare : spare_rt_min
      let hold = arr - tph_prev
      if n ge hold_first
        let hold_rt_min = hold lt hold_rt_min ? hold : hold_rt_min
      end
      let idx = m - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_error = slow_error + 1
      end
    end
    if dec_d[m + 1] ne dec_d[m - 1]
      meas tran arr when v(xdemux.d_od_b)=$&vh cross=1 td=$&tcb
      let spare = tph - arr - setup
      let spare_od_min = spare lt spare_od_min ? spare : spare_od_min
      let hold = arr - tph_prev
      if n ge hold_first
        let hold_od_min = hold lt hold_od_min ? hold : hold_od_min
      end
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
      let hold = arr - tph_prev
      if n ge hold_first
        let hold_od_min = hold lt hold_od_min ? hold : hold_od_min
      end
      meas tran arr when v(e_od)=$&vh cross=1 td=$&tcb
      let delay_max = arr - tcb gt delay_max ? arr - tcb : delay_max
      let idx = m + 1 - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let slow_error = slow_error + 1
      end
    end
  end
  let tcl_prev = tcl
  let tph_prev = tph
  let n = n + 1
end
let setup_spare_even_ps = spare_ev_min * 1e12
let setup_spare_odd_ps = spare_od_min * 1e12
let setup_spare_retimed_ps = spare_rt_min * 1e12
let spare = spare_ev_min lt spare_od_min ? spare_ev_min : spare_od_min
let spare = spare_rt_min lt spare ? spare_rt_min : spare
let setup_spare_ps = spare * 1e12
let hold_margin_even_ps = hold_ev_min * 1e12
let hold_margin_odd_ps = hold_od_min * 1e12
let hold_margin_retimed_ps = hold_rt_min * 1e12
let slicer_delay_max_ps = delay_max * 1e12
echo "slow_data_toggles = $&slow_data"
echo "slow_error_toggles = $&slow_error"
let clock_delay_ps = clock_delay * 1e12
print clock_delay_ps
if setup gt -0.5
  print setup_spare_even_ps setup_spare_odd_ps setup_spare_retimed_ps setup_spare_ps slicer_delay_max_ps
  print hold_margin_even_ps hold_margin_odd_ps hold_margin_retimed_ps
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
while j le 20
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
meas tran idemux avg i(Vdd_demux) from=20n to=124n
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
meas tran icbuf avg i(Vdd_ckbuf) from=30n to=124n
let fall_after = ck_f1 gt ck_r1 ? ck_f1 - ck_r1 : ck_f1 - ck_r1 + (ck_r2 - ck_r1)
let ckbuf_duty_pct = 100 * fall_after / (ck_r2 - ck_r1)
let skew = ckb_f - ck_r1
let ckbuf_skew_ps = skew gt 0.5e-9 ? (skew - (ck_r2 - ck_r1)) * 1e12 : skew * 1e12
let ckbuf_power_mw = -icbuf * vh * 2 * 1e3
print ckbuf_duty_pct ckbuf_skew_ps ckbuf_power_mw
.endc
.end
