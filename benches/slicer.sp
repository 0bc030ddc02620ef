slicer offset: CTLE with cal asserted ahead of the even data slicer, clocked through the ckbuf, raw offset, trim search, trimmed offset

* SUPPLIES AND BIAS
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Iref vdd_bias iref 100u
xbias iref vbn vbp vcm vdd_bias 0 bias
cw_vbn vbn 0 80f  $ 400 um
cw_vcm vcm 0 40f  $ 200 um

* CTLE, INPUTS HELD AT VCM BY CAL
Rin_p in_p vcm 50
Rin_n in_n vcm 50
Vcal cal 0 {vdd}
Vboost boost 0 0
xctle in_p in_n ctle_p ctle_n boost boost boost boost cal vcm vbn vdd_ctle 0 ctle
cw_ctle_p ctle_p 0 24f  $ 120 um
cw_ctle_n ctle_n 0 24f  $ 120 um

* TEST OFFSET
* The offset is applied between the CTLE and the slicer under test, half in each leg. A
* positive value raises in_p over in_n.
Voffset_p slicer_p ctle_p 0
Voffset_n slicer_n ctle_n 0

* CLOCK PATH
* The interpolator output is stood in for by a 1 GHz sine behind its own 700 ohm loads and
* 100 fF across, and the real ckbuf drives the lane's clk load. The odd slicers are left out
* because they would double the run time, so clkb carries their clock pins as 30 fF.
Vck_p pi_src_p 0 sin(1.48 0.3 1G 0.2n)
Vck_n pi_src_n 0 sin(1.48 -0.3 1G 0.2n)
Rck_p pi_src_p pi_p 700
Rck_n pi_src_n pi_n 700
Cpi pi_p pi_n 100f
cw_pi_p pi_p 0 10f  $ 50 um
cw_pi_n pi_n 0 10f  $ 50 um
xckbuf pi_p pi_n clk clkb vdd_load 0 ckbuf
cw_clk clk 0 30f  $ 150 um
cw_clkb clkb 0 30f  $ 150 um
cdemux_clk clk 0 6f  $ demux clock pins, from its 1 GHz input admittance
cdemux_clkb clkb 0 6f
codd_clkb clkb 0 30f  $ clock pins of the two odd slicers

* TRIM PINS
Vtrim0 trim_src0 0 0
Vtrim1 trim_src1 0 0
Vtrim2 trim_src2 0 0
Vtrim3 trim_src3 0 0
Vtrim4 trim_src4 0 0
Vtrim5 trim_src5 0 {vdd}
Rtrim0 trim_src0 trim0 1k
Rtrim1 trim_src1 trim1 1k
Rtrim2 trim_src2 trim2 1k
Rtrim3 trim_src3 trim3 1k
Rtrim4 trim_src4 trim4 1k
Rtrim5 trim_src5 trim5 1k

* SLICER UNDER TEST
xdut slicer_p slicer_n clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd_dut 0 slicer_data
cw_q q 0 8f  $ 40 um
cw_qb qb 0 8f  $ 40 um
XMlq1p q_load q vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlq1n q_load q 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMlq2p qb_load qb vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlq2n qb_load qb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ERROR SLICER ON THE SAME CLOCK
* It kicks the CTLE output at the same instant as the slicer under test, and its own offset at
* dlev code 32 is found by a second search that shares the transients of the raw search.
Verr_p err_p ctle_p 0
Verr_n err_n ctle_n 0
Vmid mid 0 {vdd}
xerr_ev err_p err_n clk e_ev e_evb 0 0 0 0 0 mid vbn vdd_load 0 slicer_err
cw_e_ev e_ev 0 8f  $ 40 um

.control
set num_threads=1

* Every loop variable is made here, before the first transient, so that it lives in the const
* plot and keeps its value when each new transient becomes the current plot.
let low = 0
let high = 0
let test = 0
let err_low = 0
let err_high = 0
let err_test = 0
let code = 0
let weight = 0
let trial = 0
let rest = 0
let half = 0
let bit = 0
let level = 0
let supply = 0
let raw_mv = 0
let err_mv = 0
let trimmed_mv = 0
let first_ones = 0
let known = 0

* The ckbuf is AC coupled and its first edges after the operating point come early, so a
* decision is the one made at the third rising clk edge (about 2.74 ns at tt). It is read at
* 3.5 ns (point 175 of the 20 ps grid), after the slowest decision and ahead of the next edge at
* every corner. Every trial is its own transient from a fresh operating point.

* RAW OFFSETS AT TRIM AND DLEV CODE 32
let low = -0.128
let high = 0.128
let err_low = -0.128
let err_high = 0.128
repeat 8
  let test = (low + high)/2
  let err_test = (err_low + err_high)/2
  alter voffset_p = $&test/2
  alter voffset_n = -$&test/2
  alter verr_p = $&err_test/2
  alter verr_n = -$&err_test/2
  tran 20p 3.52n
  let supply = v(vdd_dut)[0]
  linearize v(q) v(e_ev)
  if test eq 0
    * Inside let a > would send the output to a file, so the comparison is written gt.
    let first_ones = v(q)[175] gt supply/2
  end
  if v(q)[175] > supply/2
    let high = test
  else
    let low = test
  end
  if v(e_ev)[175] > supply/2
    let err_high = err_test
  else
    let err_low = err_test
  end
end
let raw_mv = (low + high)/2*1000
let err_mv = (err_low + err_high)/2*1000
if abs(raw_mv) < 127
  echo "offset_raw_mv = $&raw_mv"
else
  echo "raw offset beyond the +-128 mV search range"
end
if abs(err_mv) < 127
  echo "err_offset_raw_mv = $&err_mv"
else
  echo "error slicer offset beyond the +-128 mV search range"
end

* TRIM SEARCH
* Successive approximation from the MSB at zero test offset. A bit is kept when the slicer
* still reads ones, because a higher code raises the threshold. The first trial, code 32 at zero
* offset, is the circuit of the first raw step, so its decision is taken from there.
alter voffset_p = 0
alter voffset_n = 0
alter verr_p = 0
alter verr_n = 0
let code = 0
let weight = 32
repeat 6
  let trial = code + weight
  if trial eq 32
    if first_ones
      let code = trial
    end
  else
    let rest = trial
    let bit = 0
    repeat 6
      let half = floor(rest/2)
      let level = (rest - 2*half)*supply
      alter vtrim$&bit = $&level
      let rest = half
      let bit = bit + 1
    end
    tran 20p 3.52n
    linearize v(q)
    if v(q)[175] > supply/2
      let code = trial
    end
  end
  let weight = weight/2
end
echo "trim_code = $&code"

* RESIDUAL OFFSET AT THE FINAL CODE
* The first step, zero offset at the final code, repeats the trial that kept that code, which read
* ones. It is run only when no trial was kept.
let rest = code
let bit = 0
repeat 6
  let half = floor(rest/2)
  let level = (rest - 2*half)*supply
  alter vtrim$&bit = $&level
  let rest = half
  let bit = bit + 1
end
let low = -0.024
let high = 0.024
let known = code gt 0
repeat 6
  let test = (low + high)/2
  if known
    let high = test
    let known = 0
  else
    alter voffset_p = $&test/2
    alter voffset_n = -$&test/2
    tran 20p 3.52n
    linearize v(q)
    if v(q)[175] > supply/2
      let high = test
    else
      let low = test
    end
  end
end
let trimmed_mv = abs(low + high)/2*1000
if trimmed_mv < 23
  echo "offset_trimmed_mv = $&trimmed_mv"
else
  echo "residual offset beyond the +-24 mV search range"
end
.endc
.end
