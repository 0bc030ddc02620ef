demux and ckbuf: bytes checked against the pattern, clk250 to output delay, duty and power

* SUPPLIES
Vdd_demux vdd_demux 0 {vdd}
Vdd_ckbuf vdd_ckbuf 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* DEMUX CLOCKS
* Full-swing clocks with the ckbuf's edge rate and output resistance, so the slicer stand-ins
* below can be timed against them at every corner.
Vck clk_src vss pulse(0 {vdd} 9.700000000000002e-10 60p 60p 440p 1n)
Vckb clkb_src vss pulse({vdd} 0 9.700000000000002e-10 60p 60p 440p 1n)
Rck clk_src clk 100
Rckb clkb_src clkb 100
Cslicer_clk clk vss 30f                                 $ two slicer clock pins
Cslicer_clkb clkb vss 30f
cw_clk clk vss 30f                                      $ 150 um
cw_clkb clkb vss 30f                                    $ 150 um

* RESET
Vrst rstn_src vss pwl(0 0 5.3n 0 5.4n {vdd})
Rrst rstn_src rstn 1k

* SLICER STAND-INS
* A PRBS7 stream, even bits 100 ps after clk rises and odd bits 100 ps after clkb rises,
* through the output resistance of a slicer latch.
Vd_ev d_ev_src vss pwl(
+ 0.000n 0 4.100n 0 4.150n {vdd} 5.100n {vdd} 5.150n 0 7.100n 0
+ 7.150n {vdd} 8.100n {vdd} 8.150n 0 10.100n 0 10.150n {vdd} 12.100n {vdd}
+ 12.150n 0 13.100n 0 13.150n {vdd} 15.100n {vdd} 15.150n 0 16.100n 0
+ 16.150n {vdd} 17.100n {vdd} 17.150n 0 18.100n 0 18.150n {vdd} 20.100n {vdd}
+ 20.150n 0 21.100n 0 21.150n {vdd} 25.100n {vdd} 25.150n 0 26.100n 0
+ 26.150n {vdd} 28.100n {vdd} 28.150n 0 31.100n 0 31.150n {vdd} 33.100n {vdd}
+ 33.150n 0 34.100n 0 34.150n {vdd} 35.100n {vdd} 35.150n 0 37.100n 0
+ 37.150n {vdd} 38.100n {vdd} 38.150n 0 39.100n 0 39.150n {vdd} 42.100n {vdd}
+ 42.150n 0 43.100n 0 43.150n {vdd} 46.100n {vdd} 46.150n 0 48.100n 0
+ 48.150n {vdd} 50.100n {vdd} 50.150n 0 52.100n 0 52.150n {vdd} 53.100n {vdd}
+ 53.150n 0 54.100n 0 54.150n {vdd} 55.100n {vdd} 55.150n 0 56.100n 0
+ 56.150n {vdd} 57.100n {vdd} 57.150n 0 58.100n 0 58.150n {vdd}
+ )
Vd_od d_od_src vss pwl(
+ 0.000n 0 7.600n 0 7.650n {vdd} 8.600n {vdd} 8.650n 0 13.600n 0
+ 13.650n {vdd} 15.600n {vdd} 15.650n 0 19.600n 0 19.650n {vdd} 20.600n {vdd}
+ 20.650n 0 21.600n 0 21.650n {vdd} 22.600n {vdd} 22.650n 0 25.600n 0
+ 25.650n {vdd} 29.600n {vdd} 29.650n 0 31.600n 0 31.650n {vdd} 32.600n {vdd}
+ 32.650n 0 35.600n 0 35.650n {vdd} 36.600n {vdd} 36.650n 0 37.600n 0
+ 37.650n {vdd} 39.600n {vdd} 39.650n 0 41.600n 0 41.650n {vdd} 44.600n {vdd}
+ 44.650n 0 45.600n 0 45.650n {vdd} 46.600n {vdd} 46.650n 0 47.600n 0
+ 47.650n {vdd} 48.600n {vdd} 48.650n 0 50.600n 0 50.650n {vdd} 55.600n {vdd}
+ 55.650n 0 56.600n 0 56.650n {vdd} 57.600n {vdd} 57.650n 0
+ )
Ve_ev e_ev_src vss pwl(
+ 0.000n 0 2.100n 0 2.150n {vdd} 4.100n {vdd} 4.150n 0 6.100n 0
+ 6.150n {vdd} 7.100n {vdd} 7.150n 0 10.100n 0 10.150n {vdd} 15.100n {vdd}
+ 15.150n 0 16.100n 0 16.150n {vdd} 18.100n {vdd} 18.150n 0 20.100n 0
+ 20.150n {vdd} 25.100n {vdd} 25.150n 0 29.100n 0 29.150n {vdd} 30.100n {vdd}
+ 30.150n 0 31.100n 0 31.150n {vdd} 33.100n {vdd} 33.150n 0 36.100n 0
+ 36.150n {vdd} 40.100n {vdd} 40.150n 0 41.100n 0 41.150n {vdd} 43.100n {vdd}
+ 43.150n 0 44.100n 0 44.150n {vdd} 45.100n {vdd} 45.150n 0 46.100n 0
+ 46.150n {vdd} 47.100n {vdd} 47.150n 0 49.100n 0 49.150n {vdd} 50.100n {vdd}
+ 50.150n 0 51.100n 0 51.150n {vdd} 53.100n {vdd} 53.150n 0 55.100n 0
+ 55.150n {vdd} 56.100n {vdd} 56.150n 0 57.100n 0 57.150n {vdd} 58.100n {vdd}
+ 58.150n 0
+ )
Ve_od e_od_src vss pwl(
+ 0.000n {vdd} 3.600n {vdd} 3.650n 0 6.600n 0 6.650n {vdd} 8.600n {vdd}
+ 8.650n 0 14.600n 0 14.650n {vdd} 16.600n {vdd} 16.650n 0 18.600n 0
+ 18.650n {vdd} 19.600n {vdd} 19.650n 0 20.600n 0 20.650n {vdd} 23.600n {vdd}
+ 23.650n 0 25.600n 0 25.650n {vdd} 28.600n {vdd} 28.650n 0 29.600n 0
+ 29.650n {vdd} 32.600n {vdd} 32.650n 0 33.600n 0 33.650n {vdd} 37.600n {vdd}
+ 37.650n 0 38.600n 0 38.650n {vdd} 39.600n {vdd} 39.650n 0 42.600n 0
+ 42.650n {vdd} 45.600n {vdd} 45.650n 0 54.600n 0 54.650n {vdd} 55.600n {vdd}
+ 55.650n 0 57.600n 0 57.650n {vdd} 58.600n {vdd} 58.650n 0
+ )
Rd_ev d_ev_src d_ev 1k
Rd_od d_od_src d_od 1k
Re_ev e_ev_src e_ev 1k
Re_od e_od_src e_od 1k
cw_d_ev d_ev vss 8f                                     $ 40 um
cw_d_od d_od vss 8f                                     $ 40 um
cw_e_ev e_ev vss 8f                                     $ 40 um
cw_e_od e_od vss 8f                                     $ 40 um

Xdemux d_ev d_od e_ev e_od clk clkb rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6 err7
+ clk250 vdd_demux vss demux

* DEMUX LOAD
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

* CKBUF FROM THE INTERPOLATOR
* The interpolator's smallest output, 0.4 Vppd at 1.4 V common mode, through its load resistance.
Vpi_p pi_p_src vss dc 1.4 sin(1.4 0.1 1g 0 0 0)
Vpi_n pi_n_src vss dc 1.4 sin(1.4 0.1 1g 0 0 180)
Rpi_p pi_p_src pi_p 500
Rpi_n pi_n_src pi_n 500
Xckbuf pi_p pi_n ck ckb vdd_ckbuf vss ckbuf
Cck_load ck vss 40f                                     $ two slicers and the demux clock pins
Cckb_load ckb vss 40f
cw_ck ck vss 30f                                        $ 150 um
cw_ckb ckb vss 30f                                      $ 150 um

.control
set num_threads=1
tran 5p 60n 0 20p

* EXPECTED STREAMS
compose dbit_0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
compose dbit_1 values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
compose dbit_2 values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
compose ebit_0 values 0 1 1 1 1 0 0 0 0 0 1 1 0 1 0 0 0 0 1 0 1 0 1 0 1 0 1 1 0 1 1 0 1 0 0 1 0 0 1 1
compose ebit_1 values 1 1 1 1 1 0 1 0 0 1 0 1 0 1 0 0 1 1 0 1 1 1 1 0 0 1 0 1 0 1 1 1 1 0 1 1 1 0 0 0
compose ebit_2 values 1 0 1 1 0 1 1 1 0 0 1 0 0 0 0 0 1 0 0 0 1 0 1 0 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0 0
let dbits = vector(120)
let ebits = vector(120)
let m = 0
while m lt 40
  let dbits[0+m] = dbit_0[m]
  let ebits[0+m] = ebit_0[m]
  let m = m + 1
end
let m = 0
while m lt 40
  let dbits[40+m] = dbit_1[m]
  let ebits[40+m] = ebit_1[m]
  let m = m + 1
end
let m = 0
while m lt 40
  let dbits[80+m] = dbit_2[m]
  let ebits[80+m] = ebit_2[m]
  let m = m + 1
end

* BYTES AND DELAYS
* The first byte after reset is incomplete, so the check starts at the second launch and the
* delays at the third.
let vh = v(half)[0]
let tstart = 1e-09
let checked = 0
let errors = 0
let tco_min = 1
let tco_max = 0
let lat = 0
let j = 2
while j le 12
  meas tran tl when v(clk250)=$&vh rise=$&j
  let k = floor((tl - tstart) / 1e-9)
  let base = 2 * (k - 4)
  let ts = tl + 2e-9
  let i = 0
  while i lt 8
    meas tran vd find v(d$&i) at=$&ts
    meas tran ve find v(err$&i) at=$&ts
    let got_d = vd gt vh
    let got_e = ve gt vh
    if got_d ne dbits[base + i]
      let errors = errors + 1
    end
    if got_e ne ebits[base + i]
      let errors = errors + 1
    end
    if j gt 2 and dbits[base + i] ne dbits[base + i - 8]
      meas tran tc when v(d$&i)=$&vh cross=1 td=$&tl
      let tco_min = tco_min gt tc - tl ? tc - tl : tco_min
      let tco_max = tco_max lt tc - tl ? tc - tl : tco_max
    end
    if j gt 2 and ebits[base + i] ne ebits[base + i - 8]
      meas tran tc when v(err$&i)=$&vh cross=1 td=$&tl
      let tco_min = tco_min gt tc - tl ? tc - tl : tco_min
      let tco_max = tco_max lt tc - tl ? tc - tl : tco_max
    end
    let i = i + 1
  end
  let lat = (tl - (tstart + (k - 4) * 1e-9)) / 0.5e-9
  let checked = checked + 1
  let j = j + 1
end
let demux_tco_min_ns = tco_min * 1e9
let demux_tco_max_ns = tco_max * 1e9
meas tran idemux avg i(Vdd_demux) from=20n to=60n
let demux_power_mw = -idemux * vh * 2 * 1e3
print demux_tco_min_ns demux_tco_max_ns
echo "demux_bytes_checked = $&checked"
echo "demux_byte_errors = $&errors"
echo "demux_latency_ui = $&lat"
echo "demux_power_mw = $&demux_power_mw"

* CKBUF DUTY, SKEW AND POWER
meas tran ck_r1 when v(ck)=$&vh rise=30
meas tran ck_f1 when v(ck)=$&vh fall=30
meas tran ck_r2 when v(ck)=$&vh rise=31
meas tran ckb_f when v(ckb)=$&vh fall=1 td=$&ck_r1
meas tran icbuf avg i(Vdd_ckbuf) from=30n to=60n
let fall_after = ck_f1 gt ck_r1 ? ck_f1 - ck_r1 : ck_f1 - ck_r1 + (ck_r2 - ck_r1)
let ckbuf_duty_pct = 100 * fall_after / (ck_r2 - ck_r1)
let skew = ckb_f - ck_r1
let ckbuf_skew_ps = skew gt 0.5e-9 ? (skew - (ck_r2 - ck_r1)) * 1e12 : skew * 1e12
let ckbuf_power_mw = -icbuf * vh * 2 * 1e3
print ckbuf_duty_pct ckbuf_skew_ps ckbuf_power_mw
.endc
.end
