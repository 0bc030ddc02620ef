slicer offset: CTLE with cal asserted ahead of the even data slicer, raw offset, trim search, trimmed offset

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

* CLOCKS
* The driver stands in for the ckbuf output stage so that the clock edges are real.
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
XMd1p ckn ck vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd1n ckn ck 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2p clk ckn vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMd2n clk ckn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cw_clk clk 0 30f  $ 150 um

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
* It kicks the CTLE output at the same instant as the slicer under test. The two odd slicers
* are left out because their kickback settles half a cycle before this decision and they
* would double the run time.
Vmid mid 0 {vdd}
xerr_ev ctle_p ctle_n clk e_ev eq_ev 0 0 0 0 0 mid vbn vdd_load 0 slicer_err

.control
set num_threads=1

* Every loop variable is made here, before the first transient, so that it lives in the const
* plot and keeps its value when each new transient becomes the current plot.
let low = 0
let high = 0
let test = 0
let ones = 0
let code = 0
let weight = 0
let trial = 0
let rest = 0
let half = 0
let bit = 0
let level = 0
let supply = 0
let raw_mv = 0
let trimmed_mv = 0

* TRIM PIN LEVEL
op
let supply = v(vdd_dut)

* A decision is the majority of the three clock cycles after the first one, each read about
* 100 ps ahead of the next rising edge (points 107, 157 and 207 of the 20 ps grid). Every trial
* is its own transient from a fresh operating point.

* RAW OFFSET AT TRIM CODE 32
let low = -0.064
let high = 0.064
repeat 7
  let test = (low + high)/2
  alter voffset_p = $&test/2
  alter voffset_n = -$&test/2
  tran 20p 4.2n
  linearize v(q)
  let ones = (v(q)[107] gt 0.9) + (v(q)[157] gt 0.9) + (v(q)[207] gt 0.9)
  if ones > 1.5
    let high = test
  else
    let low = test
  end
end
let raw_mv = (low + high)/2*1000
if abs(raw_mv) < 63
  echo "offset_raw_mv = $&raw_mv"
else
  echo "raw offset beyond the +-64 mV search range"
end

* TRIM SEARCH
* Successive approximation from the MSB at zero test offset. A bit is kept when the slicer
* still reads ones, because a higher code raises the threshold.
alter voffset_p = 0
alter voffset_n = 0
let code = 0
let weight = 32
repeat 6
  let trial = code + weight
  let rest = trial
  let bit = 0
  repeat 6
    let half = floor(rest/2)
    let level = (rest - 2*half)*supply
    alter vtrim$&bit = $&level
    let rest = half
    let bit = bit + 1
  end
  tran 20p 4.2n
  linearize v(q)
  let ones = (v(q)[107] gt 0.9) + (v(q)[157] gt 0.9) + (v(q)[207] gt 0.9)
  if ones > 1.5
    let code = trial
  end
  let weight = weight/2
end
echo "trim_code = $&code"

* RESIDUAL OFFSET AT THE FINAL CODE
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
repeat 6
  let test = (low + high)/2
  alter voffset_p = $&test/2
  alter voffset_n = -$&test/2
  tran 20p 4.2n
  linearize v(q)
  let ones = (v(q)[107] gt 0.9) + (v(q)[157] gt 0.9) + (v(q)[207] gt 0.9)
  if ones > 1.5
    let high = test
  else
    let low = test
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
