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

* Every variable is made here, before the transient, so that it lives in the const plot.
* CYCLES: FIRST PAUSE, PAUSES IN ALL, FROM A TEST OFFSET CHANGE TO ITS READING, FROM A CODE CHANGE
let first = 20
let pauses = 120
let test_wait = 2
let code_wait = 3
let cycle = 0
let settle = 0
let settled = 0
let count = 0
let mean_now = 0
let mean_before = 0
let common0 = 0
let common1 = 0
let common2 = 0
let common3 = 0
let common4 = 0
let common5 = 0
let instant = 0
let last = 0
let supply = 0
let late = 0
let short = 0
let found = 0
let wait = 0
let low = 0
let high = 0
let test = 0
let err_low = 0
let err_high = 0
let err_test = 0
let ones = 0
let err_ones = 0
let first_ones = 0
let raw_mv = 0
let err_mv = 0
let code = 32
let trial = 0
let applied = 32
let rest = 0
let half = 0
let bit = 0
let level = 0
let code_ones = 0
let code_zeros = 64
let step = 1
let gallop = 1
let grid_zeros = 0
let grid_ones = 64
let index = 0
let known = 0
let moves = 0
let trimmed_mv = 0

* ONE SETTLED RUN
* The data slicer's threshold follows the common mode of its trim refs, which swings by about
* 90 mV within each clock cycle and settles to its periodic state with a time constant of 7 to
* 12 ns. A run starts 35 to 60 mV off that state, to either side depending on whether the ckbuf
* leaves the operating point with clk high or low, and a reading at the third edge was off by up
* to a fifth of the offset. Every search therefore runs in one transient, after the refs settle. The run pauses once a cycle, 0.5 ns after each zero crossing of the
* stand-in, when clk is low at every corner and 0.1 ns or more ahead of its next rising edge. An
* input or a code is changed at a pause and read at a later one from q, which the latch holds
* until the next edge, so each reading follows a decision made at the same input.
* Only the vectors that the searches read are kept, which cuts the CPU time of these long runs.
save v(clk) v(q) v(e_ev) v(vdd_dut) v(xdut.ref_p) v(xdut.ref_n)
let cycle = first
repeat $&pauses
  let instant = cycle*1e-9 + 0.5e-9
  stop when time = $&instant
  let cycle = cycle + 1
end
let instant = (first + pauses)*1e-9
tran 20p $&instant
let cycle = first
let last = length(time) - 1
let supply = v(vdd_dut)[0]
let late = v(clk)[last] gt supply/2
let found = length(v(xdut.ref_p))*length(v(xdut.ref_n)) gt 0

* SETTLE
* The refs count as settled once the mean of their common mode over two pauses moves by less
* than 0.1 mV in four cycles, which leaves about 0.3 mV of it at a 12 ns time constant. Two
* pauses are averaged because a slicer near its threshold at zero offset alternates its
* decisions and kicks the refs by a little more or less each cycle.
let common0 = (v(xdut.ref_p)[last] + v(xdut.ref_n)[last])/2
while settled eq 0
  if cycle lt first + pauses - 1
    resume
    let cycle = cycle + 1
    let last = length(time) - 1
    let late = late + (v(clk)[last] gt supply/2)
  else
    let short = 1
    let settled = 1
  end
  let common5 = common4
  let common4 = common3
  let common3 = common2
  let common2 = common1
  let common1 = common0
  let common0 = (v(xdut.ref_p)[last] + v(xdut.ref_n)[last])/2
  let count = count + 1
  if count ge 5
    let mean_now = (common0 + common1)/2
    let mean_before = (common4 + common5)/2
    if abs(mean_now - mean_before) lt 100e-6
      let settled = 1
    end
  end
end
let settle = cycle

* RAW OFFSETS AT TRIM AND DLEV CODE 32
* Both slicers sit at zero test offset through the settle, so the first step is read at once.
* Their bisections run side by side on the shared CTLE output.
let low = -0.128
let high = 0.128
let err_low = -0.128
let err_high = 0.128
repeat 8
  let test = (low + high)/2
  let err_test = (err_low + err_high)/2
  if test ne 0
    alter voffset_p = $&test/2
    alter voffset_n = -$&test/2
    alter verr_p = $&err_test/2
    alter verr_n = -$&err_test/2
    let wait = test_wait
    while wait gt 0
      if cycle lt first + pauses - 1
        resume
        let cycle = cycle + 1
        let last = length(time) - 1
        let late = late + (v(clk)[last] gt supply/2)
      else
        let short = 1
      end
      let wait = wait - 1
    end
  end
  * Inside let a > would send the output to a file, so the comparison is written gt.
  let ones = v(q)[last] gt supply/2
  let err_ones = v(e_ev)[last] gt supply/2
  if test eq 0
    let first_ones = ones
  end
  if ones
    let high = test
  else
    let low = test
  end
  if err_ones
    let err_high = err_test
  else
    let err_low = err_test
  end
end
let raw_mv = (low + high)/2*1000
let err_mv = (err_low + err_high)/2*1000
alter voffset_p = 0
alter voffset_n = 0
alter verr_p = 0
alter verr_n = 0

* TRIM SEARCH
* seq's successive approximation keeps the highest code that still reads ones at zero offset,
* because a higher code raises the threshold. That code is found here as the boundary between a
* code that reads ones and the next one up that reads zeros. Code 0 counts as ones and code 64
* as zeros, as in the successive approximation, which never tries code 0. The search starts
* at the code that the raw offset predicts with 4.5 mV a code, steps away from it by 1, 2, 4
* codes until the boundary is bracketed, then bisects. Code 32 at zero offset was the first raw
* step. A code is held for three cycles, which leaves its ref difference settled to well under
* 0.1 mV.
let trial = ceil(32 - raw_mv/4.5) - 1
let trial = (trial gt 63)*63 + (trial lt 1)*1 + (trial le 63)*(trial ge 1)*trial
let applied = 32
while code_zeros - code_ones gt 1
  if trial eq 32
    let ones = first_ones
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
    let applied = trial
    let wait = code_wait
    while wait gt 0
      if cycle lt first + pauses - 1
        resume
        let cycle = cycle + 1
        let last = length(time) - 1
        let late = late + (v(clk)[last] gt supply/2)
      else
        let short = 1
      end
      let wait = wait - 1
    end
    let ones = v(q)[last] gt supply/2
  end
  if ones
    if gallop
      if code_zeros lt 64
        let gallop = 0
      end
    end
    let code_ones = trial
  else
    if gallop
      if code_ones gt 0
        let gallop = 0
      end
    end
    let code_zeros = trial
  end
  if gallop
    if ones
      let trial = code_ones + step
    else
      let trial = code_zeros - step
    end
    let step = 2*step
    let trial = (trial gt code_zeros - 1)*(code_zeros - 1) + (trial lt code_ones + 1)*(code_ones + 1) + (trial le code_zeros - 1)*(trial ge code_ones + 1)*trial
  else
    let trial = floor((code_ones + code_zeros)/2)
  end
end
let code = code_ones

* RESIDUAL OFFSET AT THE FINAL CODE
* seq bisects over +-24 mV in 0.75 mV steps. The same step of its grid (-24 mV + 0.75 mV times
* index, index 0 to 64) is found here between the highest grid point that reads zeros and the
* lowest that reads ones. The end points count as zeros and ones, as in the bisection, which
* never tries them. The search starts at zero offset and tries 3, 6, 12 and 24 mV below or above
* it before it bisects. Zero offset at the final code read ones when the code was kept, so it is
* run only when no code read ones.
if code ne applied
  let rest = code
  let bit = 0
  repeat 6
    let half = floor(rest/2)
    let level = (rest - 2*half)*supply
    alter vtrim$&bit = $&level
    let rest = half
    let bit = bit + 1
  end
  let applied = code
  let wait = code_wait - test_wait
  while wait gt 0
    if cycle lt first + pauses - 1
      resume
      let cycle = cycle + 1
      let last = length(time) - 1
      let late = late + (v(clk)[last] gt supply/2)
    else
      let short = 1
    end
    let wait = wait - 1
  end
end
let index = 32
let step = 4
let gallop = 1
let known = code gt 0
while grid_ones - grid_zeros gt 1
  if known*(index eq 32)
    let ones = 1
  else
    let test = (index*0.75 - 24)/1000
    alter voffset_p = $&test/2
    alter voffset_n = -$&test/2
    let wait = test_wait
    while wait gt 0
      if cycle lt first + pauses - 1
        resume
        let cycle = cycle + 1
        let last = length(time) - 1
        let late = late + (v(clk)[last] gt supply/2)
      else
        let short = 1
      end
      let wait = wait - 1
    end
    let ones = v(q)[last] gt supply/2
  end
  if ones
    if gallop
      if grid_zeros gt 0
        let gallop = 0
      end
    end
    let grid_ones = index
  else
    if gallop
      if grid_ones lt 64
        let gallop = 0
      end
    end
    let grid_zeros = index
  end
  if gallop
    if ones
      let index = grid_ones - step
    else
      let index = grid_zeros + step
    end
    if moves gt 0
      let step = 2*step
    end
    let moves = moves + 1
    let index = (index gt grid_ones - 1)*(grid_ones - 1) + (index lt grid_zeros + 1)*(grid_zeros + 1) + (index le grid_ones - 1)*(index ge grid_zeros + 1)*index
  else
    let index = floor((grid_zeros + grid_ones)/2)
  end
end
let trimmed_mv = abs(grid_zeros + grid_ones - 64)*0.75/2

* FIGURES
* A run that paused with clk high, ran out of pauses or found no trim refs gives no offsets, so
* its rows fail.
let cycle = cycle - settle
echo "settled after $&settle cycles, readings took $&cycle cycles more, $&late pauses with clk high"
if late + short + (found eq 0) gt 0
  echo "pause timing broken, pauses used up or trim refs missing, no offsets"
else
  echo "trim_code = $&code"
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
  if trimmed_mv < 23
    echo "offset_trimmed_mv = $&trimmed_mv"
  else
    echo "residual offset beyond the +-24 mV search range"
  end
end
.endc
.end
