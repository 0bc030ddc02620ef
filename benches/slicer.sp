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
let last = 0
let ones = 0
let err_ones = 0
let code_ones = 0
let code_zeros = 64
let step = 1
let gallop = 1
let grid_zeros = 0
let grid_ones = 64
let index = 0
let known = 0
let moves = 0
let early = 100
let next = 0
let waiting = 0
let ready = 0
let skip = 1
let redo = 1
let count = 0

* The ckbuf is AC coupled and its first edges after the operating point come early, so a
* decision is the one made at the third rising clk edge (about 2.72 ns at tt, 2.83 ns at ss_hot,
* 2.64 ns at ff_cold). Every trial is its own transient from a fresh operating point.

* DECISION STOPS
* Each transient is paused by point count in the precharge before the third edge (after 1.9 ns,
* clk low, all four StrongARM outputs high). Only then are stops armed on clk high, both
* StrongARMs regenerated and both latches agreeing with them, so the first two edges cannot stop
* a run. The latches hold what q gives at 3.5 ns. A run that meets no stop is read at 3.5 ns
* (point 175 of the 20 ps grid). Never stop on time: it places a breakpoint, and the time steps
* change and with them decisions near threshold. ngspice reports each pause as an interrupted
* transient, and the first pause of a run as "Too many iterations without convergence" as well,
* which here is no failure.

* RAW OFFSETS AT TRIM AND DLEV CODE 32
* The slicers share the CTLE output and can move each other's decisions near threshold, so
* both bisections keep their pairing of test offsets run by run. The second step (64 mV on the
* far side of zero from the first) is taken as read back towards zero for both slicers, which
* holds whenever both offsets come out within 56 mV. Otherwise the bisections are run again
* with every step simulated.
let skip = 1
let redo = 1
while redo
  let low = -0.128
  let high = 0.128
  let err_low = -0.128
  let err_high = 0.128
  let count = 0
  repeat 8
    let count = count + 1
    let test = (low + high)/2
    let err_test = (err_low + err_high)/2
    if skip*(count eq 2)
      if test lt 0
        let low = test
      else
        let high = test
      end
      if err_test lt 0
        let err_low = err_test
      else
        let err_high = err_test
      end
    else
      alter voffset_p = $&test/2
      alter voffset_n = -$&test/2
      alter verr_p = $&err_test/2
      alter verr_n = -$&err_test/2
      delete all
      stop after $&early
      tran 20p 3.52n
      set runplot = $curplot
      let last = length(time) - 1
      let waiting = time[last] lt 3.5e-9
      while waiting
        let ready = (time[last] gt 1.9e-9)*(v(clk)[last] lt 0.1)*(v(xdut.on)[last] gt 1.7)*(v(xdut.op)[last] gt 1.7)*(v(xerr_ev.on)[last] gt 1.7)*(v(xerr_ev.op)[last] gt 1.7)
        delete all
        if ready
          let early = last - 15
          stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
          stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
          stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
          stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
          let waiting = 0
        else
          if time[last] lt 2.6e-9
            let next = last + 6
            stop after $&next
          else
            let waiting = 0
          end
        end
        resume
        setplot $runplot
        let last = length(time) - 1
        if time[last] ge 3.5e-9
          let waiting = 0
        end
      end
      let supply = v(vdd_dut)[0]
      let last = length(time) - 1
      if time[last] lt 3.5e-9
        * Inside let a > would send the output to a file, so the comparison is written gt.
        let ones = v(q)[last] gt supply/2
        let err_ones = v(e_ev)[last] gt supply/2
      else
        linearize v(q) v(e_ev)
        let ones = v(q)[175] gt supply/2
        let err_ones = v(e_ev)[175] gt supply/2
      end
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
  end
  let raw_mv = (low + high)/2*1000
  let err_mv = (err_low + err_high)/2*1000
  let redo = skip*((abs(raw_mv) ge 56) + (abs(err_mv) ge 56) gt 0)
  let skip = 0
end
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
* seq's successive approximation keeps the highest code that still reads ones at zero offset,
* because a higher code raises the threshold. That code is found here as the boundary between a
* code that reads ones and the next one up that reads zeros. Code 0 counts as ones and code 64
* as zeros, as in the successive approximation, which never tries code 0. The search starts
* at the code that the raw offset predicts with 4.5 mV a code, steps away from it by 1, 2, 4
* codes until the boundary is bracketed, then bisects. Code 32 at zero offset is the circuit
* of the first raw step, so its decision is taken from there.
alter voffset_p = 0
alter voffset_n = 0
alter verr_p = 0
alter verr_n = 0
let trial = ceil(32 - raw_mv/4.5) - 1
let trial = (trial gt 63)*63 + (trial lt 1)*1 + (trial le 63)*(trial ge 1)*trial
let code_ones = 0
let code_zeros = 64
let step = 1
let gallop = 1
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
    delete all
    stop after $&early
    tran 20p 3.52n
    set runplot = $curplot
    let last = length(time) - 1
    let waiting = time[last] lt 3.5e-9
    while waiting
      let ready = (time[last] gt 1.9e-9)*(v(clk)[last] lt 0.1)*(v(xdut.on)[last] gt 1.7)*(v(xdut.op)[last] gt 1.7)*(v(xerr_ev.on)[last] gt 1.7)*(v(xerr_ev.op)[last] gt 1.7)
      delete all
      if ready
        let early = last - 15
        stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
        stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
        stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
        stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
        let waiting = 0
      else
        if time[last] lt 2.6e-9
          let next = last + 6
          stop after $&next
        else
          let waiting = 0
        end
      end
      resume
      setplot $runplot
      let last = length(time) - 1
      if time[last] ge 3.5e-9
        let waiting = 0
      end
    end
    let last = length(time) - 1
    if time[last] lt 3.5e-9
      let ones = v(q)[last] gt supply/2
    else
      linearize v(q)
      let ones = v(q)[175] gt supply/2
    end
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
echo "trim_code = $&code"

* RESIDUAL OFFSET AT THE FINAL CODE
* seq bisects over +-24 mV in 0.75 mV steps. The same step of its grid (-24 mV + 0.75 mV times
* index, index 0 to 64) is found here between the highest grid point that reads zeros and the
* lowest that reads ones. The end points count as zeros and ones, as in the bisection, which
* never tries them. The search starts at zero offset and tries 3, 6, 12 and 24 mV below or above
* it before it bisects. Zero offset at the final code is the trial that kept that code, which
* read ones, so it is run only when no code read ones.
let rest = code
let bit = 0
repeat 6
  let half = floor(rest/2)
  let level = (rest - 2*half)*supply
  alter vtrim$&bit = $&level
  let rest = half
  let bit = bit + 1
end
let grid_zeros = 0
let grid_ones = 64
let index = 32
let step = 4
let moves = 0
let gallop = 1
while grid_ones - grid_zeros gt 1
  if code gt 0
    if index eq 32
      let ones = 1
      let known = 1
    else
      let known = 0
    end
  else
    let known = 0
  end
  if known eq 0
    let test = (index*0.75 - 24)/1000
    alter voffset_p = $&test/2
    alter voffset_n = -$&test/2
    delete all
    stop after $&early
    tran 20p 3.52n
    set runplot = $curplot
    let last = length(time) - 1
    let waiting = time[last] lt 3.5e-9
    while waiting
      let ready = (time[last] gt 1.9e-9)*(v(clk)[last] lt 0.1)*(v(xdut.on)[last] gt 1.7)*(v(xdut.op)[last] gt 1.7)*(v(xerr_ev.on)[last] gt 1.7)*(v(xerr_ev.op)[last] gt 1.7)
      delete all
      if ready
        let early = last - 15
        stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
        stop when v(clk) > 0.9 when v(xdut.on) < 0.1 when v(q) > 1.7 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
        stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.on) < 0.1 when v(e_ev) > 1.7
        stop when v(clk) > 0.9 when v(xdut.op) < 0.1 when v(q) < 0.1 when v(xerr_ev.op) < 0.1 when v(e_ev) < 0.1
        let waiting = 0
      else
        if time[last] lt 2.6e-9
          let next = last + 6
          stop after $&next
        else
          let waiting = 0
        end
      end
      resume
      setplot $runplot
      let last = length(time) - 1
      if time[last] ge 3.5e-9
        let waiting = 0
      end
    end
    let last = length(time) - 1
    if time[last] lt 3.5e-9
      let ones = v(q)[last] gt supply/2
    else
      linearize v(q)
      let ones = v(q)[175] gt supply/2
    end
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
if trimmed_mv < 23
  echo "offset_trimmed_mv = $&trimmed_mv"
else
  echo "residual offset beyond the +-24 mV search range"
end
.endc
.end
