ctle ac response at every boost code, loaded by its four slicers

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vsense_ctle vdd vdd_ctle 0
Vsense_rest vdd vdd_rest 0
Iref vdd iref 100u
Xbias iref vbn vbp vcm vdd_rest 0 bias

* INPUT
* The differential source rides on the bias block's own vcm, as the centre-tapped termination
* would hold it. The CTLE gates draw no DC current, so vcm is not loaded.
Vdiff diff 0 dc 0 ac 1
Ein_p in_p vcm diff 0 0.5
Ein_n in_n vcm diff 0 -0.5

* CONTROL PINS
Vboost0 boost0_drive 0 0
Vboost1 boost1_drive 0 0
Vboost2 boost2_drive 0 0
Vboost3 boost3_drive 0 0
Rboost0 boost0_drive boost0 1k
Rboost1 boost1_drive boost1 1k
Rboost2 boost2_drive boost2 1k
Rboost3 boost3_drive boost3 1k
Vcal cal_drive 0 0
Rcal cal_drive cal 1k

* DEVICE UNDER TEST
Xctle in_p in_n out_p out_n boost0 boost1 boost2 boost3 cal vcm vbn vdd_ctle 0 ctle
Cw_out_p out_p 0 24f ; 120 um to the four slicers
Cw_out_n out_n 0 24f ; 120 um to the four slicers

* SLICER LOADS
* Clocks are held low and the codes sit at 32, so every slicer shows its reset input capacitance.
Vclk clk 0 0
Vcode_high code_high 0 {vdd}
Xslicer_data_even out_p out_n clk qde qdeb 0 0 0 0 0 code_high vbn vdd_rest 0 slicer_data
Xslicer_data_odd out_p out_n clk qdo qdob 0 0 0 0 0 code_high vbn vdd_rest 0 slicer_data
Xslicer_err_even out_p out_n clk qee qeeb 0 0 0 0 0 code_high vbn vdd_rest 0 slicer_err
Xslicer_err_odd out_p out_n clk qeo qeob 0 0 0 0 0 code_high vbn vdd_rest 0 slicer_err

.control
set num_threads=1

* OPERATING POINT
op
let supply = v(vdd)
let power = supply*i(vsense_ctle)*1000
let out_cm = 500*(v(out_p)+v(out_n))
let in_cm = 1000*v(vcm)
echo "power_mw = $&power"
echo "out_cm_mv = $&out_cm"
echo "in_cm_mv = $&in_cm"
set supply_volts = $&supply

* BOOST SWEEP
* The loop counter lives in the const plot because every ac run opens a new plot. Results that
* outlive an iteration are kept as shell variables for the same reason.
setplot const
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  let bit3 = floor(code/8) % 2
  let level0 = bit0*$supply_volts
  let level1 = bit1*$supply_volts
  let level2 = bit2*$supply_volts
  let level3 = bit3*$supply_volts
  alter vboost0 dc = $&level0
  alter vboost1 dc = $&level1
  alter vboost2 dc = $&level2
  alter vboost3 dc = $&level3
  ac dec 20 1e5 2e10
  let gain = db(v(out_p)-v(out_n))
  meas ac dc_gain_db find gain at=1e5
  meas ac gain_at_1g_db find gain at=1e9
  let boost = gain_at_1g_db - dc_gain_db
  echo "gain_dc_db_c$&code = $&dc_gain_db"
  echo "gain_1g_db_c$&code = $&gain_at_1g_db"
  echo "boost_db_c$&code = $&boost"
  if code = 0
    set boost_min_value = $&boost
    let corner_3db = dc_gain_db - 3
    meas ac bandwidth_c0_hz when gain=corner_3db fall=last
    let bandwidth_ghz = bandwidth_c0_hz/1e9
    echo "bandwidth_c0_ghz = $&bandwidth_ghz"
  end
  if code = 15
    set boost_max_value = $&boost
  end
  let code = code + 1
end
echo "boost_min_db = $boost_min_value"
echo "boost_max_db = $boost_max_value"
.endc
.end
