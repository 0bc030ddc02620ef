# Design failures

Each entry is a failure met while designing a block or its bench: what was seen, why, and what
changed. Figures are from the schematic unless an entry says otherwise.

## Channel

- **S21 fit out of tolerance.** The long channel's vector fit reached only 1.8e-3 of error, all of
  it below 10 MHz, and some fixed orders diverged. The square-root skin term near DC is hard to fit.
  We now try four orders and keep the best stable fit.
- **Shared poles spoiled S21.** Fitting S11 and S21 with common poles left an S21 error floor near
  1.5e-3 because the far-end echo ripple in S11 pulled the poles. The two are fitted separately and
  the netlist is written by our own code rather than by scikit-rf's writer.
- **Skin loss not causal.** With R0 + Rs sqrt(f) alone, S21 with its delay removed could not be
  fitted with stable poles. An internal reactance equal to Rs sqrt(f) was added to the skin term.

## Pads, termination and bias

- **Phantom current at the pads.** vcm sat at 0.80 V and the termination carried 80 uA into the pads
  with no sink. The plain pd2nw diode model has an internal node behind a near-zero resistance,
  which left the matrix ill-conditioned at a pad fed from kilohms. The ESD variants of the kit's
  diodes are used instead, sized for their area factor.
- **pfet contract current 48 % low.** A W=0.6 L=0.5 pfet diode gave 52 uA in the W=10 contract
  device, and widening it made things worse, because narrow SKY130 pfets are stronger per micron.
  A minimum-width diode with its length trimmed to 0.633 um gives 100 uA at tt.
- **Start-up takes milliseconds.** With the coupling capacitors discharged, they draw the reference
  current through vcm and vbn stays low for about 4 ms (vcm settles in 5.1 ms at tt, 5.8 ms at
  ss_hot). Not mended in the bias cell, since a stiffer vcm costs current the bias budget does not
  have. The sequencer must wait for it (see the design review table).

## CTLE

- **Short on gain and boost.** The first cut gave -2.2 dB of DC gain and 15.3 dB of boost at
  code 15, because the degeneration zero sat near 0.64 GHz and was only partly bypassed at 1 GHz.
  The zero capacitance went up by half, the loads went to 1 kohm and 480 ohm, and the first pair
  was widened from 20 to 30 um.
- **Second-stage tail in triode at ss_hot.** A shared common-mode resistor on the first stage
  pulled its output to 1.07 V and the second stage's sources to 0.22 V. The resistor was removed
  from the first stage, and the second stage's capacitor switches were widened for the lower gate
  drive.
- **Bench bias reversed.** vcm read -1.1 V because the bench's reference current was drawn out of
  the bias block's diode. The source now pushes 100 uA into iref.

## Phase interpolator

- **INL of 9.4 ps where the weight model predicted none.** The number of units on a clock line
  changes its gate load, and through the 2 kohm input resistor that moves each phase's delay with
  the code. The unit weights were refitted to the bench's own phase at every code (1.9 ps at tt).
- **DNL spike of 5.3 ps at code 64.** The first code of each bench run was read while vbn and the
  bias decoupling were still settling from the operating point. The bench now waits 10 ns first.
- **Hard-switched pairs gave 13 to 27 ps of INL that moved with corner.** Their exponential edges
  follow the resistor and capacitor corners. Long lvt pairs, an input RC and about 100 fF across
  the output now give a near-sine output.
- **Phase read at the pi output with clk unloaded.** The bench took the zero crossing of
  out_p - out_n, so the clock buffer's part in the nonlinearity was never seen. It now reads the
  rising clk and clkb edges with two data slicers, two error slicers and the demux on the clock
  wires, as in the lane. With the weights fitted at tt, the INL at clk was 18.4 ps at tt and
  36.5 ps at ss_hot, against 2.3 and 3.6 ps at the pi output in the same runs.
- **Clock buffer delay follows the pi swing.** The differential swing of the pi falls from 0.62 to
  0.48 V in the middle of each quadrant at ss_hot (0.80 to 0.59 V at tt), and the buffer's
  AC-coupled first stage is slower on the smaller swing. clk therefore lags in mid-quadrant, by
  about 27 ps at ss_hot and 15 ps at tt against the quadrant ends, while ff_cold shows under
  5 ps. The arch repeats in every quadrant, so weights can cancel it at one corner, but not at
  all three at once.
- **Gear integration moved the clk edge.** With the heavier load the bench first used Gear
  integration, which put the clk edge 3.6 to 4.5 ps later than trapezoidal steps over fifteen
  codes, by an amount that drifted with the code. The bench is back on trapezoidal integration.
- **Bench too slow with the load.** With the slicers and demux added, 40 ns of the deck took over
  500 s. KLU, ngspice's default reltol of 1e-3 and a 10 ps step limit bring it
  to 173 s, and the 10 ps limit moves the clk edges by 0.15 to 0.37 ps against 5 ps steps. The
  reltol change alone was not compared against 1e-4.
- **Phase depends on how a code was reached.** A code read 1 ns after a step and the same code
  read 10 ns after the operating point differ by up to 5.0 ps with the tt weights (code 16 at
  ss_hot, code 0 at tt by 4.7 ps), and by 8.2 ps at tt with the refitted weights. The cause is not
  found yet. Until it is, an INL figure from this bench carries that much uncertainty, and the
  weights fitted to it do too.
- **Two edges in one code window at ss_hot.** Each code's edge was taken from a window fixed one
  period long after 1 ns of settling. With the refitted weights an edge sat on that boundary while
  the phase still drifted, we think, and the window held two edges. The window is now centred on the
  instant where the previous code's phase puts the edge.
- **INL of 7.5 ps at ff_cold (open).** The weights were fitted at tt only, at the pi output. They
  are now refitted to the clk edge with the lane's load over the three corners. The INL at clk is
  8.6 ps at tt, 18.5 ps at ss_hot and 20.5 ps at ff_cold, against 18.4 ps at tt and 36.5 ps at
  ss_hot with the old weights (ff_cold was 4.7 ps over the first quadrant). Weights alone cannot
  reach 5 ps at every corner, because the ckbuf's extra delay on the mid-quadrant swing differs
  between corners, and a second refit was predicted to gain only 0.05 ps. A pi swing that stays
  constant over the codes, or a ckbuf input stage that limits the smaller swing, is the next step.
  The entry stays open.

## Clock buffer and demux

- **Clock buffer duty of 43 %.** With one self-biased inverter, the first stage's output mean moved
  with its swing and the next inverter sliced off centre. Cross-coupling between the two halves at
  two levels and a tuned driver ratio give 49.4 to 50.1 % over the three corners.
- **Clock buffer skipped cycles.** Cross-coupled inverters as strong as their drivers, or coupling
  between class-A nodes, formed a latch and the output ran at a 2 to 3 ns period. The coupling on
  the non-full-swing stage is now weak (L=0.3) and the class-A nodes carry none.
- **A second self-biased stage** flipped the duty error to 53 % and skipped cycles at ss_hot. It
  was removed.
- **Demux clock too late.** clk250 came about 380 ps after clk, too late for the odd bits' hold
  window at ss, and the demux cost 157 CPU s for 62 ns. Clock phases are now shared from the phase
  buffers and clk250 is taken two inverters after the counter (about 280 ps), which also halved the
  simulation time.

## Logic in the simulator

- **Co-simulation hang.** ngspice spun forever at the first change of a 161-bit output port,
  because the Icarus shim packs each port into one 32-bit word. Ports are now 32 bits or fewer.
- **Outputs 1 ns late.** d_cosim has its own delay parameter, 1 ns by default, on top of the
  bridges' defaults. All three are set to 1 ps.
- **Outputs unknown in the reset test.** The testbench started rst_n at 0, so the asynchronous
  reset never saw an edge. It now starts unknown, as the d_cosim inputs do.

## Slicers

- **Hysteresis of 17 mV.** The threshold followed the last bit because the NAND SR latch loaded the
  StrongARM outputs with state-dependent gate capacitance. The StrongARM outputs now drive only two
  skewed inverters, which pull down a keeper latch.
- **Trim step against the trend at code 32.** The binary bits had unequal capacitance, and with an
  evaluation of about 30 ps the weights are set by charge sharing, not by the unit current. Every
  bit is now 2^i identical unit cells, with a balanced fixed unit and a dummy.
- **Raw offset sigma of 17 mV (slicer alone).** W=2 latch devices and W=1 clocked DAC switches
  dominated. They went to W=4 and W=2 L=0.3. A longer latch failed to resolve 5 mV at ss_hot.
- **Decision memory at ss_hot.** W=1 precharge pfets left one output 20 mV low after a zero, so the
  slicer stuck at +-5 mV. The precharge devices are now W=2.
- **One sample trimmed to 12.4 mV at ss_hot.** The DAC rails kept 10 to 20 mV from the last
  decision, making the DAC non-monotonic for that sample. A local inverted clock now clears the
  rails during precharge (worst sample 2.6 mV).
- **Raw offset sigma of 14 mV at the slicer input (open).** The slicer alone gives 9.8 mV, the rest
  comes from the CTLE with cal asserted. It is a stretch figure with no limit, and the trim range
  covers about 7 sigma, so the CTLE pair was not enlarged in the first cut.

## Lane

- **Time step too small at the channel input.** A T line without `rel=10` in the first stand-in
  channel. All T lines now carry `rel=10`.
- **Time step of 80 fs in the sweep deck.** A 1 mohm link between the coupling capacitor and
  230 fF of pad. The coupling capacitor now lands on the pad directly.
- **Fine sweep aimed 1 ns off.** With boost, the slicer-input crossing leads the pad edge by about
  17 ps, so "first crossing after the pad edge" picked the next pulse. The nearest crossing within
  half a UI is taken instead.
- **Logic unknown after one word clock.** Under d_cosim, Icarus sees no falling edge on an input
  that starts low, so the asynchronous reset never fired. rstn now starts high, falls at 0.2 ns
  and rises at 1 ns.
- **Error-slicer level never settled.** The CTLE takes about 4 ns to settle after a held step, so
  the decision window starts at 5.5 ns.
- **Main cursor outside the error-slicer range at boost 15.** Code 15 over-equalizes the long
  channel (h(+1) = -178 mV against h(0) = 496 mV at tt). A survey of every code found the least
  ISI at code 4, which is the long-mode code.
- **Three nanoseconds of lane took 183 s.** With the real interpolator, trapezoidal integration
  needed about 20 Newton iterations a point because idle unit nodes float. Gear integration and a
  1 Gohm shunt on every node bring it to about 5.
- **Sampling instant 0.13 UI off the eye centre at tt (open).** The CTLE's pulse at boost 4 rises
  fast and falls slowly, so the point where h(-1) = h(+1) sits about 0.17 UI before the eye centre.
  The eye is wide enough that no error results, but the review target of 0.05 UI is not met.
- **Lane timed out in sign-off.** The [spice] reltol of 1e-4, which the header carries for the
  offset benches, made the all-transistor lane take 57 minutes at ss_hot, and tt and ff_cold passed
  the 60-minute limit. The lane deck now sets ngspice's default reltol of 1e-3 after the header.
- **Seven bit errors at ff_cold (open).** With the typical codes, the faster ckbuf and slicers move
  the decision 0.457 UI from the eye centre, onto the crossing. tt and ss_hot are error-free with
  the same codes. Codes found at each corner by the logic on the model are the fix, and the row
  stays listed until then.
