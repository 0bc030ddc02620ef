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
- **Last code's window ran past the end of the run.** With the low-Vt clock buffer the pi bench
  stopped at tt with "code window 64: 0 edges instead of one". Code 64 ends the first run. Its clk
  edge fell 4 ps after its settle point and the edge of code 63 fell 3.8 ps before it, so the
  window, centred where the previous code's phase puts an edge, was centred almost a period
  later. Its second half lay beyond the end of the transient, and the edge it needed was never
  simulated. Each run now goes on for one period after its last code, and a window that would
  reach past the end of the waveform is refused with its own message. The tests put edges 1 ps
  either side of the settle point, 1 ps either side of a whole period after ck0, and through the
  step from code 127 to code 0.
- **INL of 7.5 ps at ff_cold (open).** The weights were fitted at tt only, at the pi output. They
  are now refitted to the clk edge with the lane's load over the three corners. The INL at clk is
  8.6 ps at tt, 18.5 ps at ss_hot and 20.5 ps at ff_cold, against 18.4 ps at tt and 36.5 ps at
  ss_hot with the old weights (ff_cold was 4.7 ps over the first quadrant). Weights alone cannot
  reach 5 ps at every corner, because the ckbuf's extra delay on the mid-quadrant swing differs
  between corners, and a second refit was predicted to gain only 0.05 ps. A pi swing that stays
  constant over the codes, or a ckbuf input stage that limits the smaller swing, is the next step.
  The entry stays open.
- **Weights stale after the clock buffer change.** With the low-Vt clock buffer and both delay
  lines as load, the old weights left 17.2, 4.9 and 27.1 ps of INL over the first quadrant at tt,
  ss_hot and ff_cold, with steps up to 18 ps near the end of each quadrant at ff_cold. One refit
  over the first quadrant (benches/pi_fit.py's fit, the three corners run side by side) gave 3.3,
  14.8 and 10.8 ps, and those weights are in circuits/pi.sp. A second refit was predicted at
  12.9 ps and was not run.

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
- **Even bits lost behind slow decisions.** With the real slicers and ckbuf in front of the demux,
  a slicer 1 to 4 mV from its threshold answers 389 ps after clk at tt and 481 ps at ss_hot. The
  even retiming flip-flops (Xed, Xee) captured on clkb, 500 ps after clk, and kept 4 ps of setup at
  tt and -107 ps at ss_hot, where the bench read 46 wrong bits in 19 data and error bytes. They now
  capture on a late copy of clkb from two equal inverter chains with long-channel middle stages,
  about 260 ps after clkb at tt, 340 ps at ss_hot and 200 ps at ff_cold. The chain slows with the
  slicers at ss_hot. The bench's setup replica sits behind its own copy of the chain, and the bench
  now also times the retimed bits into the phase flip-flops and reports hold.

  | corner | setup (ps) | even spare (ps) | retimed spare (ps) | odd spare (ps) | least hold (ps) | wrong bits |
  |---|---|---|---|---|---|---|
  | tt | 86 | 313 | 240 | 214 | 320 | 0 |
  | ss_hot | 124 | 281 | 135 | 142 | 265 | 0 |
  | ff_cold | 64 | 342 | 310 | 285 | 362 | 0 |

  Hold is counted from the edge that took the previous bit to the next change. A separate run of
  the flip-flop alone on the late clock captured correctly with data moving 1 ps after the edge at
  all three corners, so its own hold time takes almost none of that margin.
- **Clock buffer latched at ss_cold.** At the crossed corner ss_cold (ss, 1.71 V, 0 C) the demux
  bench found no clock edge. clk sat at the supply, clkb at ground and z near ground, while the
  first stage swung only 0.66 to 1.10 V behind the bench's 0.4 Vppd stand-in. The class-A stages
  of standard devices carry almost no current at their trip point there, because the two
  thresholds add up to nearly the supply, so the stages had too little gain at 1 GHz and the pairs
  at z held the halves latched. Taking out the z pair, or both pairs, still left the buffer dead
  below 0.48 Vppd, so a weaker coupling alone would not have mended it. The two class-A stages are
  now low-Vt devices (pfet W=2.4 L=0.35, nfet W=0.6) and the coupling is unchanged. The smallest
  swing at which the buffer still toggled every cycle, from a 1 GHz sine behind 500 ohm and 10 fF
  into 75 fF a side, in steps of 0.02 Vppd:

  | corner | before (Vppd) | after (Vppd) |
  |---|---|---|
  | tt | 0.16 | 0.08 |
  | ss_hot | 0.26 | 0.12 |
  | ss_cold | 0.48 | 0.10 |
  | ss_rc_low | not run | 0.14 |

  Within 0.02 Vppd of that edge the duty falls to about 41 %. From 0.20 Vppd up the buffer toggled
  at all 16 locked and crossed corners with a duty of 48.4 to 50.6 %. The interpolator's smallest
  swing is about 0.48 Vppd at ss_hot and 0.51 Vppd at ss_cold, so the margin is more than a factor
  of 2 everywhere.

  The low-Vt stages are faster and draw more. The demux bench before and after the change:

  | corner | ckbuf power (mW) | clock_delay_ps | setup to spare (ps) | ckbuf duty (%) |
  |---|---|---|---|---|
  | tt | 0.88 to 1.03 | 538.7 to 473.6 | 233.9 to 239.4 | 49.65 to 49.75 |
  | ss_hot | 0.78 to 0.85 | 756.6 to 610.8 | 133.3 to 133.9 | 49.26 to 49.79 |
  | ff_cold | 1.05 to 1.32 | 389.8 to 380.0 | 301.3 to 297.5 | 49.96 to 49.99 |

  The phase at clk for every pi code moves with that delay, so the interpolator's fitted weights
  and the lane codes must be checked against the new buffer. The pi bench at tt now stops with
  "code window 64: 0 edges instead of one". The clk edge of the last code lands 4 ps after that
  code's window begins, and the window, which is centred on the phase of the code before taken
  modulo one period, wraps to the far side of that instant and runs past the end of the transient.
  The measurement's window needs mending before the bench can give an INL with this buffer.

- **Clock buffer stops toggling at ss_cold (open).** At ss, 1.71 V and 0 C the thresholds of the
  self-biased class-A stages add up to nearly the supply, so the stages have too little gain at
  1 GHz, and below 0.48 Vppd at the input the coupling pairs hold the two halves latched (0.16 Vppd
  at tt, 0.26 at ss_hot). The interpolator swings 0.51 Vppd there, about 7 % above the edge.
  Low-Vt class-A stages (pfet W=2.4 L=0.35, nfet W=0.6) bring the edge to 0.10 Vppd, but they also
  shorten the clock delay by 65 ps at tt and 146 ps at ss_hot, which the lane's typical codes
  cannot absorb. They go in with the codes found per corner on the model (doc/crossed_corners.md).

## Data clock delay

- **Capacitors switched from their source and drain.** The first bank hung MOS capacitors on each
  node by their gates and took them out of circuit by raising source and drain. An open unit kept
  its depletion capacitance, code 0 took about 650 ps at tt and clk_d stopped toggling after a few
  cycles. Every unit is now a minimum switch in series with a MOS capacitor.
- **Range on two nodes ran out of half period at ss_hot.** A three-stage chain with switched
  capacitors on its two inner nodes gave 251 ps of range at tt and 226 ps at ff_cold in a short
  bench with a fixed load, but at ss_hot the node edges at the top codes ran past half a period,
  the swing stopped short of the rails, the last step fell to 0.4 ps and the duty reached 55 %.
  The range is now spread over four nodes of a five-stage chain.
- **Upper bits weak at ff_cold.** The wide switches of bits 3 to 5 shared their source diffusions,
  so each of their units carried less junction capacitance on the capacitor side than a bit 0 unit.
  The step from code 31 to 32 was 0.3 ps at ff_cold in a short bench with a fixed load. Sources are
  now drawn unshared.
- **Bit 0 heavier than half of bit 1.** The last node's driver is 1.5 times wider than the others,
  so its units moved the delay less, and bit 0 sits only on the first two nodes. At ff_cold the
  steps that set bit 0 were 4.8 ps and those that cleared it 2.9 ps. The last node's units are now
  1.5 times wide.
- **Step of 9.8 ps after a carry (bench).** At ss_hot the code buffers of bits 4 and 5 were still
  charging the switch gates when the bench timed the first edge 0.3 ns after a step, which read
  9.8 ps followed by 0.7 ps. The buffers were widened.
- **Step of 8.35 ps at ss_hot.** The carries into bits 3 to 5 are larger than the other steps at
  ss_hot (up to 1.7 times the median) and smaller at ff_cold. The unit capacitor was shortened from
  0.4 to 0.25 um, which brings the largest step to 7.4 ps at ss_hot.
- **Alternate steps differ by about 1 ps.** The demux's divider loads clk_d and clkb_d differently
  on alternate cycles, and with the code stepped every 2 ns consecutive codes are timed in
  alternate divider phases. The pattern is real in the lane too, so the bench keeps it.
- **Code-0 delay far above the aim.** Code 0 is 275, 358 and 217 ps at tt, ss_hot and
  ff_cold against an aim of 60 ps at tt. A bare three-inverter chain driving two data slicers, the
  demux and 100 um already takes about 130 ps at tt in this kit, and every open switch adds its
  drain to a node. With the error slicers on clk this is the least lock-point shift the design can
  have, and it exceeds what the model asks for in both modes at every corner (83, 85 and 34 ps
  long, 179, 177 and 166 ps short). The error slicers are now clocked by a copy of the block with
  its code tied to 0 (clk_e, clkb_e), so the data slicers trail them by the table's step from
  code 0 and the two slicers' own instants. In the extract bench at tt the data slicers then
  sampled 14.9 ps after the error slicers at code 0, and the step was 3.9 ps a code (range
  248.4 ps).
- **Duty rises with the code at ss_hot (open).** clk_d's duty goes from 49 to 52 % near code 0 to
  54.0 % at the top code at ss_hot, above 52 % from code 39 on. At tt it stays within 49.9 and
  51.5 % apart from one reading of 54.3 % at code 32, and at ff_cold within 49.4 and 50.4 %.
- **Demux hold on the error bits.** The error bits leave on clk and the demux captures on
  clk_d, so they arrive early by the whole delay. The demux bench gives a least hold of 58 ps at
  code 0 and -123 ps at code 63 at tt (11 of 42 bytes wrong), -78 and -280 ps at ss_hot (40
  wrong), and 161 and 6 ps at ff_cold (none wrong). At ss_hot the setup to spare at code 0 is
  also short (78 ps, a retimed even bit). A failed hold leaves the setup figure of that code
  meaningless, because the bench then times the next bit. Retiming the even error bits on the
  next clk edge inside the demux mended them at both codes, but no edge of clk or of a late copy
  of it served the odd error bits at both codes: retimed on a 270 ps late clk they missed the a_p
  capture at code 0 at tt by about 130 ps and 9 bytes were wrong. That trial was taken out and
  the demux is unchanged.
- **The demux bench timed falling bits on a_p and b_n late.** A flip-flop clocked by a_p passes a
  falling bit only through its master's nfet, which a_n turns off one loaded inverter (about
  130 ps at tt) before a_p rises, and b_n has the same relation to clk250. The bench timed every
  capture at the rising edge of its phase clock, so its setup figures for those captures read high
  by that much. Setup into the phase flip-flops is now taken to the earlier edge.
- **Error slicers on a copy of the line at code 0.** The error slicers now take clk_e and clkb_e
  from a second ckdelay with its code pins tied low, so the data slicers trail them by the line's
  own step from code 0 plus the small difference of the two loads, and the error bits reach the
  demux early only by that step. The demux bench (schematic, no mismatch samples) at codes 0 and
  63 gave:

  | corner | code | clk_d behind clk_e (ps) | setup to spare (ps) | least hold, data (ps) | least hold, error (ps) | wrong bits |
  |---|---|---|---|---|---|---|
  | tt | 0 | 14.3 | 203.9 | 348.0 | 324.6 | 0 |
  | tt | 63 | 263.0 | 201.5 | 406.1 | 130.0 | 0 |
  | ss_hot | 0 | 17.5 | 73.5 | 293.0 | 269.4 | 0 |
  | ss_hot | 63 | 305.9 | 63.3 | 372.4 | 51.9 | 0 |
  | ff_cold | 0 | 12.0 | 259.8 | 387.8 | 364.6 | 0 |
  | ff_cold | 63 | 218.5 | 256.4 | 440.1 | 204.9 | 0 |

  The error bits still set the least hold at the top code, 51.9 ps at ss_hot. The delay bench
  (schematic, every code) times clk_d behind clk_e as well as behind clk. The copy's own delay
  moves by less than 0.3 ps over the run, so the range and steps are the same either way:

  | corner | clk_e behind clk (ps) | clk_d behind clk_e, code 0 (ps) | code 63 (ps) | range (ps) | largest step (ps) | duty (%) | mean power (mW) |
  |---|---|---|---|---|---|---|---|
  | tt | 258.3 | 13.5 | 261.3 | 247.2 | 4.62 | 49.6 to 51.2 | 1.25 |
  | ss_hot | 337.1 | 16.3 | 303.7 | 287.1 | 7.42 | 49.2 to 53.6 | 1.13 |
  | ff_cold | 203.8 | 11.5 | 216.1 | 204.2 | 4.08 | 49.1 to 50.0 | 1.38 |

  The copy draws 0.77, 0.72 and 0.83 mW at tt, ss_hot and ff_cold in the demux bench.
- **Retimed even bits short of setup at ss_hot.** The even bits retimed on the late clkb kept
  only 73.5 ps (code 0) and 63.3 ps (code 63) of setup to spare into the phase flip-flops at
  ss_hot, against 100 ps. That path runs wholly on clk_d inside the demux, so the error-clock copy
  did not move it. The bench's own timing at ss_hot shows the path. clkb_late rose 862 to 871 ps
  after clk_d, ed and ee followed 207 to 221 ps later, and the first capturing edge after the next
  clk_d rise was a_n falling, which closes the masters of Xd4 and Xe4 ahead of a_p, 265 to 280 ps
  after that rise. With 124 ps of flip-flop setup that left 73.5 and 63.3 ps, while the same bits
  kept about 280 ps of setup into Xed and Xee. The middle stages of both late chains are now
  L=0.25 instead of 0.35, which moves the late clkb from 364 to 272 ps behind clkb at ss_hot (274
  to 204 ps at tt, 214 to 159 ps at ff_cold) and shares the slack between the two captures. The
  loads on clk and clkb are unchanged. The bench's estimate of the late clock for its setup
  replica went from 0.27 to 0.215 ns with it, so the first trial at ff_cold still leads by 111 ps.
  The demux bench (schematic, codes 0 and 63, each pair given as code 0 / code 63) now gives:

  | corner | flip-flop setup (ps) | even spare (ps) | retimed spare (ps) | odd spare (ps) | least hold (ps) | wrong bits |
  |---|---|---|---|---|---|---|
  | tt | 87.7 | 260.4 / 270.8 | 267.4 / 266.5 | 200.4 / 210.9 | 324.3 / 141.6 | 0 |
  | ss_hot | 116.7 | 192.7 / 195.1 | 174.3 / 164.7 | 114.5 / 124.3 | 270.4 / 51.9 | 0 |
  | ff_cold | 65.9 | 369.9 / 371.3 | 330.3 / 329.9 | 263.1 / 260.9 | 364.1 / 214.4 | 0 |

  The odd captures did not change. Their spare at ss_hot rose from 107.2 to 114.5 ps only because
  the replica's setup figure fell from 123.7 to 116.7 ps. Its trials now fall at other leads, and
  the figure is the last passing trial of its edge, up to 10 ps above the true setup. The earlier
  late clock also raised the hold of the even error bits at Xee at code 63 from 52.5 to 145.2 ps at
  ss_hot. The least hold is still that of the odd error bits at code 63.
- **Demux bench step limit.** We tried a 40 ps step limit in place of 20 ps to cut the bench's
  cost. It took 17 % fewer time points at ss_hot and 16 % at tt (508 against 598 CPU s and 535
  against 603 CPU s on a shared machine), but it moved the setup and hold figures by up to 16.7 ps
  and the flip-flop setup by 6.4 ps, so the limit stays at 20 ps. The step is mostly set by the
  truncation error, not by the limit. The run's length is set by the setup sweep, whose 116 trials
  must reach the failing lead from ff_cold to ss_hot at code 0, and by the 54 cycles at code 63.

## Logic in the simulator

- **Co-simulation hang.** ngspice spun forever at the first change of a 161-bit output port,
  because the Icarus shim packs each port into one 32-bit word. Ports are now 32 bits or fewer.
- **Outputs 1 ns late.** d_cosim has its own delay parameter, 1 ns by default, on top of the
  bridges' defaults. All three are set to 1 ps.
- **Outputs unknown in the reset test.** The testbench started rst_n at 0, so the asynchronous
  reset never saw an edge. It now starts unknown, as the d_cosim inputs do.
- **CDR rang after acquisition.** With a proportional step of 1/32 and an integral step of 2^-12
  of a pi step, the code swung by 15 steps with a period near 1000 words and lock was lost once.
  The MM vote saturates a few steps from lock and repeats every UI, so the loop acts as a relay and
  arrives with more frequency error than the proportional path can absorb. The proportional step is
  now 1/8 and Kp^2 / Ki stays at 32 steps or more, so half a UI of error settles without overshoot.
- **Slow lock at +200 ppm.** Lock took 6080 words at +200 ppm and 1152 at -200 ppm. The vote is
  positive over about 38 codes of each UI and negative over 26, so slipped cycles bias the integral
  against one direction. The acquisition integral step went to 2^-11 (2048 and 768 words).
- **Phase wandered with narrow tracking gains.** Dropping to 1/32 and 2^-15 at lock let the phase
  drift 17 steps and lose lock at 0 ppm. The vote's slope near lock is only about 0.04 a step on
  the long channel, so a small integral error needs a large phase error to cancel it. Only the
  integral now narrows at lock, to 2^-13.
- **Phase spread of 6 steps.** Lock is declared while the phase is still a few steps from its
  final point, and the first 10 000 words after lock included that settling. The spread is taken
  from 1000 words after lock.
- **False frequency lock near 200 ppm.** A run of three seeds and two pattern delays at each of
  0 and +-200 ppm found +200 ppm starts that slipped cycles for 8000 words with the integral near
  zero, and with a limit of 0.5 step a word the integral ran to the wrong end and lock was declared
  while slipping (622 checker errors). While cycles slip, the weak positive votes outweigh the
  negative ones and hold the integral at a false frequency. The integral now moves only when a
  word's vote sum is 3 or more either way, and its limit is 0.25 step a word (250 ppm). Every
  long-channel start of that run, and of a second one over two more seeds and four delays, then
  locked within 1920 words.
- **Lock declared while settling, then lost.** At 0 and -200 ppm, two passing windows were
  sometimes reached 4 steps from the final phase, and the slow return through the weak-vote region
  then failed four windows and dropped lock. Lock now needs four passing windows in a row and is
  dropped after eight failing ones.
- **No lock on the short channel at +200 ppm.** The short channel's vote is positive over about
  48 codes of each UI and negative over 12, so the integral held a false frequency for 8000 words
  even with the clear-vote rule. An acquisition time-out now restarts the integral at -0.15, then
  +0.15, then 0 step a word, and the time-out resets to 4096 words. The short channel then locked
  at +200 ppm after one time-out, in 3392 to 4160 words with a 3000-word limit and in 4992 to
  5056 words with the reset limit.

- **Delay training drifted while frozen.** The first training froze the phase and kept adding
  the integral, and the scan's right side reached 48 steps while the code moved only 6, because
  near lock the integral held about -0.04 step a word that the proportional path cancelled. A
  frozen phase now advances at the loop's mean step over the last 256 words, and the CDR runs for
  a few words between offsets.
- **Checker errors carried into the next offset.** The words of an offset still in the pipeline
  after it returned to zero were counted against the next offset, so the first step on the left
  always looked dirty and the code moved 20 the wrong way. Only the 16 counted words of each offset
  are judged now.
- **Trained code wandered by 5 codes.** With one scan a round, rounds at codes 16 and 21 on the
  long channel put the centre 4 codes apart, because each edge found moves by about a step with
  the CDR's dither and the RJ. The last two rounds now scan at the same code and move it once by
  their mean.

- **Words compared a byte off.** The first comparison of the logic's words with the bits the plant
  sent found every word wrong at every latency. The word register has no framing, so its word
  starts a byte into the plant's. The comparison now searches the latency and both byte offsets,
  and its tests show that one wrong bit makes one wrong word.
- **No relock after a MODE write on the short plant.** The bench plant keeps one channel, so after
  MODE = long the logic drove the long mode's boost 8 into the short channel and did not lock
  within 2,900 words under PRBS15. The case now writes the short channel's boost for both modes,
  because what it tests is the delay code that the write reloads.
- **Relock across the wrap at +200 ppm.** With the tracking rule judged on the phase's steering,
  the case ``long_plus200ppm`` locked and held with its words equal to the bits sent, but the
  boost write's relock did not land across the pi wrap in three tries. The relock takes 555 words
  from the write on most starts and 250 to 400 more on others, where a few windows fail before
  four pass in a row. Each try predicted the next write from the last relock's timing, so a try
  with the long relock sent the next write past the wrap. The tries now stop at the relock and
  may be six, and only the write that landed runs on over the 17 wraps. The case then landed at
  word 3829, with 555 relock words.
- **Trained 10.6 ps early at -250 ppm was a bench error.** The case ``train_long_minus250ppm``
  locks after two acquisition time-outs (9280 words), and the loop slips 100 cycles while it
  searches. The plant's phase counts in the sender's time from a symbol that many cycles back,
  but the bench wrapped it at the receiver's UI, which put it 100 times 0.125 ps (12.5 ps) early.
  The scans in the trace show the data slicers' clean offsets centred on the tracking phase
  within a step, and the plant alone gives the same edges at +250 and -250 ppm. The bench now
  wraps the phase at the sent symbol. At +250 ppm, which locks after 26 slipped cycles, the same
  correction moves the figure from 2.2 to -1.0 ps. The RTL is unchanged.
- **Trained 8.6 ps late at -200 ppm (open).** The same correction shows that
  ``train_long_minus200ppm``, which slips 94 cycles before it locks, sat 8.6 ps after the eye
  centre and not 1.2 ps before it, with the trained code at 42. In 250-word medians the data
  slicers move from 5.9 ps just after the training to about 9 ps over the 3000 tracking words.
  At -250 ppm the integral held 0.233 step a word against a mean rate of 0.256 through the
  training and crept up by 300 LSB over the tracking words, so the proportional path carried the
  rest with a phase bias. The same is likely at -200 ppm, where the loop then tracks at a phase
  that drifts from the one the scans measured. Loading the integral with the mean rate on every
  frozen word was tried on the two cases alone. It put them -5.5 ps (-200 ppm) and -4.1 ps
  (-250 ppm) from the centre, both at code 37, but the whole bench, the model bench and the
  fault patches have not been run with it, so the RTL keeps the integral frozen.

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
- **Threshold DACs followed the clock edge.** The first DACs shared charge with the StrongARM's
  internal nodes when clk rose, so behind the real ckbuf the error slicer reached only 273 mV at tt
  and the data trim 62 mV. Both slicers now take a static threshold from a second lvt pair, twice
  the width of the signal pair, whose gates sit on a current DAC loaded by a scaled copy of the
  CTLE's output load, so its common mode follows the CTLE's.
- **Decisions scattered near the top code.** Bisection runs with a 50 ps step limit read ones and
  zeros alternately over about 90 mV around the error slicer's code-63 threshold, while a slow ramp
  in one long run switched cleanly at 927 mV. The DAC runs now use a 20 ps limit.
- **First decision off.** The ckbuf is AC coupled and its first edge after the operating point
  comes about 300 ps early, so every bench reads decisions from a later edge.
- **Error slicer short of range at ff_cold.** The top threshold was 891 mV at ss_hot and 576 mV
  at ff_cold. The ref difference is only 14 % lower at ff_cold, but the ratio of the two pairs
  falls from 2.45 to 1.83 as the signal pair leaves square law at low threshold voltage. The error
  DAC's side resistors went from 47.5 to 64.8 um, which makes its steps at ss_hot about 51 mV.
- **Raw offset sigma up to 17.6 mV.** The threshold pair adds its own mismatch, scaled by the pair
  ratio, to the slicer's, so the raw sigma of CTLE and data slicer went from 14.4 to 14.8, 17.6
  and 13.9 mV at tt, ss_hot and ff_cold (20 samples each). The trim reaches 87 mV each way at
  ff_cold, and the worst trimmed sample is 7.9 mV. The error slicer's sigma at dlev code 32 (CTLE
  included) is 21 to 25 mV, and its top code is held to 650 mV plus three times that.
- **Reference sweep took 80 s.** A .dc sweep of the code through the whole bench fell back to gmin
  stepping at almost every point. The ref differences now come from one slicer of each kind with
  clk held low (13 s at tt), because without mismatch every slicer of a kind has the same DAC.

- **DAC bench stops at ff_rc_high and fs_cold_high (open).** At these crossed corners (fast
  nfets at 0 C with high res) the dac bench exits with its threshold at the end of the bracket, so
  its rows get no value. The bracket spans 1.8 to 2.9 times the ref difference, and the top error
  code's ratio falls to 1.70 and 1.73 as the signal pair leaves square law at 0.54 to 0.57 V of ref
  difference. A run with the lower bound at 1.2 meets every row (924 and 981 mV at code 63). The
  bracket in the bench is to be widened. The slicers were not changed.
- **Slowest decisions at ss_cold, not ss_hot (open).** With 5 mV of overdrive the error slicer
  decides 506.6 ps after clk at ss_cold against 478.0 ps at ss_hot, and the data slicer 460.0 ps
  against 451.3 ps. The slicer rows are met there, but the demux's even captures, already short of
  setup at ss_hot, lose another 29 ps. The demux timing must also be checked at ss_cold.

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
- **The lane cost 5.8 CPU s a bit.** The Sparse solver, the 10 ps step limit and XSPICE's trtol of 1
  made the first lane take 2143 s at tt. We compared settings on the same 32-bit lane at tt
  (`make lane-settings`, which prints the largest clk edge shift against the first settings). KLU
  with `xtrtol=7` and a 20 ps limit halved the CPU time but moved every clk edge by 2.5 to 3 ps, and
  by 17 ps right after the code step out of reset. Keeping the 10 ps limit with KLU and `xtrtol=7`
  held the edges within 0.54 ps and took no more CPU time (111 s for the 32 bits against 129 s with
  the 20 ps limit). abstol of 1e-10 and vntol of 1e-5 then brought it to 101 s with the same edges.
  The lanes now run with these settings. The 32-bit check reads 6.65 CPU s a bit before and 3.72
  after (about 50 s of each run expands the kit's models), with no decision changed. The whole lane
  at tt took 928 and 993 CPU s in two runs (2.58 and 2.76 CPU s a simulated bit, 1071 and 996 s)
  with the same bits, eye, latency and energy as before, and ss_hot and ff_cold repeated their
  earlier figures too (2.73 and 2.96 CPU s a bit, run side by side). These CPU times were taken with
  the machine's other cores busy (load average 5 to 9 on 8 cores), and the 2.5 CPU s a bit that the
  CI budget assumes is not yet shown, so the lane has no row on its CPU time.
- **Error bits never compared with the slicers.** Only the data words were compared with the
  pattern, so an error bit lost between slicer and word would have gone unseen. The lane now reads
  the error words too and compares every word bit with the slicers' own decisions, data and error at
  the same alignment (`d_bit_mismatches`, `err_bit_mismatches`). Both are 0 at every corner (304,
  288 and 304 bits at tt, ss_hot and ff_cold). A clean lane does not clear the demux, because the
  demux bench (above) loses even bits at ss_hot when a slicer input is held 1 to 4 mV from its
  threshold.
- **Mean windows off the bit grid.** The first and last 127 UI windows started at the sampling
  instant. The means now run over each whole PRBS7 period of the pattern, from the first bit's
  boundary at the slicer input (`mean_diff_period0_mv` and `mean_diff_period1_mv`: -1.2 and 2.5 mV
  at tt, -0.8 and 2.9 mV at ss_hot, -1.4 and 2.2 mV at ff_cold). The driver holds zero difference
  from the operating point until 4.45 ns.
- **Co-simulation ports read by regular expression.** The d_cosim wrapper was generated from the
  RTL by matching port names, so a swapped control group could move the clock by a UI without a
  failing figure. `rtl/lane_logic.sv` is now written by hand, the lane wires it from one port
  table, and a test walks a one through every input bit of the wrapper in Icarus.
- **Typical codes and timings at every corner.** The lane read its trims, dlev, pi code, flight
  time, cursor delay and decision delays from a file that a search on the typical lane had written.
  At ff_cold those codes sampled 0.46 UI from the eye centre, and the low-Vt clock buffer then moved
  the clock at every corner. The lane bench now runs its own model part first, at its own corner:
  the extraction's lane subset, the long mode's plant, and the RTL's acquisition on it (0 ppm,
  10 ps rms RJ, no PJ, seed 1) to lock and 256 words beyond. The trims are read at lock. dlev and
  the pi code are the medians over the words after lock, the pi code counted from the first of
  them so that a wrap is one step. The flight time comes from a channel deck in the same run and
  the decision delays from the extraction's sweep. At tt the logic locked in 1024 words and chose
  trims 31, dlev 40 and pi code 95, and the lane made no bit errors in 304 bits. ss_hot (pi code
  12) and ff_cold (pi code 119) made none in 288 and 304 bits, and ff_cold now samples 0.10 UI
  from its eye centre. The code file, the typical search and its bench are gone, and lane_settings
  runs fixed mid codes.
- **Period means compared with nothing.** The means over whole PRBS7 periods were printed, but a
  start error decays with the 10 us coupling time constant and moves every period alike, so the lane
  could not fail against itself. The model now gives the same means by superposing the extracted
  pulse over the bits sent, in the same windows, and the lane prints the worst difference
  (`mean_diff_error_mv`). At tt the lane reads -0.86 and 2.51 mV and the model 0.38 and 2.49 mV,
  1.24 mV apart (1.43 mV at ss_hot, 1.05 mV at ff_cold). The pads hold zero difference at the
  operating point, and the slicer input rests within 0.02 mV of zero before the first pulse
  arrives, so the model takes no rest level. The gap is in the first period, and the second agrees
  within 0.06 mV at every corner.
- **No model eye beside the lane's.** The model's eye is now the PRBS7 inner eye of the extracted
  pulse at the mean phase of the two data slicers' decision instants in the lane, and the lane's
  own eye is read from its waveform at that phase. At tt the phase lies 112 ps ahead of the pulse
  peak, and the heights are 442 mV (model) and 420 mV (lane), 5.2 % apart (1.2 % at ss_hot and
  2.3 % at ff_cold).
- **Settings check blind to the delay lines.** The 32-bit check compared only clk and clkb with
  the first settings, and counted every decision alike, although the first pulse reaches the
  slicers about 9.5 ns after the pattern starts, so 38 of its 60 decisions sample a slicer input
  within 0.6 mV of zero. It now also compares clk_d, clkb_d, clk_e and clkb_e, and prints the
  resting decisions on their own (`resting_decisions_changed`) beside the total. It also prints the
  time points, rejected steps, Newton iterations and parse, load and transient times of each
  run from ngspice's rusage report, and the lane prints the same for its own run.
- **Lane settings put the data and error clocks 1.8 ps late (open).** On the extended check at tt
  (schematic) the lane's settings keep clk within 1.04 ps of the first settings, but clk_d and
  clk_e sit 1.4 ps late on average and 1.81 ps at worst. The shift grows through the delay lines
  (clk moves 0.28 ps on average), whose edges xtrtol=7 crosses mostly in steps at the 10 ps limit.
  One resting decision changed and none of the 22 after the first pulse. Only xtrtol=1, the first
  settings' own step control, brings every edge within 1 ps, and it takes 37 % more Newton
  iterations (below).
- **No cheaper lane settings found (open).** On the same check the lane's run took 163 CPU s. By
  ngspice's own clock, which counts elapsed time, 57 s went to expanding and parsing the netlist
  and 122 s to the transient (94 s device load, 10 s factor, 3 s solve, 4 s truncation error). It
  takes 2593 time points (126 a ns), 9306 Newton iterations and 6 rejected steps. The whole lane
  at tt with these settings and the machine shared took 1287 CPU s (3.57 CPU s a simulated bit)
  for 23216 points, 87554 iterations and 6 rejected steps, with 993 s of device load, and made no
  bit error in 304 bits (eye 451.2 mV and 0.876 UI). After 4.5 ns two steps in three sit at the 10 ps limit, and
  the points above the limit's 100 a ns follow the breakpoints of the PULSE clocks (16 % of the
  points) and of the drive's PWL (3 %). Under xtrtol=1 the truncation error adds about 150 steps
  under 5 ps at the ckbuf's and the delay lines' edges in the 16 ns of pattern, besides the 500
  after the clock sources' corners. In scratch decks with ideal clocks in place of the pi and
  ckbuf, the load per iteration fell by a third and expansion and parsing from 57 to 22 s. With
  ideal data and error clocks in place of the two delay lines, expansion and parsing took 44 s and
  the load per iteration fell by about a tenth, which is within the spread between runs. We ran
  each candidate below once on the check's deck and compared it with the first settings. No
  decision after the first pulse changed in any of them. The load time per iteration ranged from
  9.1 to 12.3 ms between runs because the machine was shared, so the iterations are the measure.

  | candidate, on the lane's settings | points | rejected | Newton iterations | worst shift clk / clk_d / clk_e (ps) |
  |---|---|---|---|---|
  | none (lane's settings) | 2593 | 6 | 9306 | 1.04 / 1.81 / 1.75 |
  | first settings (Sparse, xtrtol 1, default abstol and vntol) | 3755 | 634 | 13324 | 0 |
  | `bypass=1` | 2593 | 6 | 9477 | 190 / 27.6 / 27.5 |
  | behavioural trapezoid clocks | 2188 | 6 | 8222 | 15.3 / 4.58 / 4.49 |
  | trapezoid clocks and behavioural PWL drive | 2111 | 8 | 8000 | 15.3 / 4.58 / 4.49 |
  | xtrtol 3 | 2641 | 37 | 9448 | 3.28 / 3.04 / 3.05 |
  | xtrtol 2 | 2918 | 220 | 10288 | 1.00 / 1.16 / 1.17 |
  | xtrtol 2, trapezoid clocks and drive | 2449 | 238 | 9060 | 15.8 / 4.41 / 4.33 |
  | xtrtol 1 | 3762 | 649 | 12718 | 0.78 / 0.35 / 0.35 |
  | xtrtol 1, behavioural drive | 3761 | 649 | 12712 | 0.78 / 0.35 / 0.35 |
  | xtrtol 1, 8 ps limit | 3741 | 395 | 12347 | 39.0 / 7.65 / 7.70 |
  | xtrtol 1, 15 ps limit | 3896 | 917 | 13282 | 52.6 / 9.05 / 9.05 |
  | xtrtol 1, trapezoid clocks and drive | 3499 | 848 | 12137 | 15.8 / 3.71 / 3.70 |
  | `chgtol=1e-15` | 3312 | 386 | 11476 | 1.89 / 2.08 / 2.10 |
  | `chgtol=1e-16` | 5387 | 1261 | 17185 | 0.98 / 0.72 / 0.72 |

  The largest shifts of 7 to 190 ps fall on the ckbuf's start-up edge at 2.8 ns and the delay
  lines' copies of it, which come 1.7 ns before the buffer toggles steadily. From 4.4 ns on, the
  trapezoid clocks leave clk_d and clk_e 2.1 ps from the first settings, and the 8 ps limit under
  xtrtol=1 leaves them 0.26 ps. Breakpoints and step control are what is left to trade, and no
  candidate that keeps every edge within 1 ps takes fewer iterations than the lane's settings, so
  LANE_SETTINGS are unchanged.

## Statistical model

- **INL read back at half its size.** A sine bow of 3 ps over the 128 pi codes came back as 1.6 ps,
  because the straight line fitted through the codes took up part of the bow. The codes wrap, so the
  line's slope is now fixed at one clock period over 128 codes and only its offset is fitted.
- **Gaussian tail 0.12 ps short.** RJ alone reached 1e-12 at 7.02 sigma instead of 7.03, because the
  bathtub summed the tail from the centres of the 0.25 ps grid cells. It is now read at the cell
  boundaries.
- **Short channel did not lock at -200 ppm.** At tt the CDR on the short channel slipped at a false
  frequency of about 0.5 pi steps a word until the acquisition time-out, with or without the 5 MHz
  PJ, so the 6000-word run ended unlocked. The frequency search after the first time-out locked it at
  word 9643. The model's runs now allow three time-outs (12288 words), as the logic bench does, and
  print the lock words of every run. Lock within 2000 words is judged on the long channel alone.
- **Plant pipeline one word short of D.** The plant held decisions for one word, and the testbench
  with the RTL takes four words from a plant word to the pi pins (Icarus, with the CDR's hold
  released by hand), so the model's loop had five words of delay against the six that cdr_mm states.
  The model's plant now holds decisions for two words, and a test times the RTL against that.
- **Lock point far ahead on the short channel.** The short channel's pulse at boost 1 rises within
  half a UI and falls late (7.7 mV half a UI before the peak, 342 mV half a UI after it), so the
  zero of h1 sits 85 ps ahead of the peak and the bathtub centre 94 ps after it. At tt the MM lock
  point leads the centre by 0.36 UI on the short channel and 0.17 UI on the long one.
- **Timing rows missed with the lock point as built.** With boost 4 (long) and 1 (short) and no
  data-clock delay, the model gave timing_margin_long_ui of 0.076, 0.047 and 0.145 and
  timing_margin_short_ui of -0.083, -0.088 and -0.057 at tt, ss_hot and ff_cold. Nothing in the
  circuits or the logic was changed. The model prints every lever's lock point and margin instead.
- **Lock flag lost at the pi wrap at ff_cold.** With the low-Vt clock buffer and the old pi
  weights the short channel at -200 ppm locked at word 3819 and dropped lock at word 4650, while
  the CDR kept tracking with no checker error. The code was passing 122 to 3, where the clk step
  reached 18 ps (INL 26.6 ps at ff_cold), and the burst of votes failed eight lock windows. The
  model bench stopped there. The pi weights were refitted (see "Phase interpolator").
- **Data slicers on the MM point.** The plant sampled data and error slicers at the same instant,
  the data slicers' decision delay. The error slicers now sample at their own measured instant,
  and the data slicers later by the data-clock delay of the code that the logic holds.
- **One delay code per mode missed the centring.** With LOCK_POINT at 12 (long) and 40 (short),
  the data slicers' mean phase less the bathtub centre was -20.4, -13.1 and +18.7 ps on the long
  channel and +1.9, +34.0 and -17.0 ps on the short one at tt, ss_hot and ff_cold, against 20 ps.
  The delay line's step grows about 1.4 times from ff_cold to ss_hot while the MM point's lead on
  the eye centre does not follow it. The codes wanted were near 17, 15 and 7 (long) and 40, 33 and
  45 (short). seq now trains the delay code after each lock, with the data slicers and the checker
  as the eye monitor, and LOCK_POINT is only its starting point.


## Model extraction

- **First codes of the stepped run read late (open).** The clock buffer's inputs are AC coupled
  through an always-on feedback device, with a time constant of about 75 ns, and the stepped run
  starts its first code 10 ns after the operating point. At ss_hot code 0 read 5.45 ps apart at
  the start and at the end of the run. With a 60 ns wait it read 2.85 ps apart, codes 1 to 50
  moved 1.0 to 1.3 ps earlier and codes above 96 less than 0.05 ps, for 19 % more CPU time
  (636 CPU s, the stepped run alone with the wait changed, schematic). Settling to 0.3 ps would need about
  230 ns, so the run keeps its 10 ns wait. The extraction bench prints the code-0 repeat
  (`clk_code0_repeat_ps`); the model bench does not print it yet. The bias is part of the INL
  figures until the run starts settled.
- **Limiting run decayed on one side.** The first overdrive started at its negative level, so the
  operating point charged the coupling capacitors to it and the pads swung between zero and twice
  the drive. The positive half fell from 600 to 100 mV within 1.5 ns at boost 15. The overdrive
  now starts from zero and alternates, and the swing is 650 mV on both sides at tt.
- **Sweep deck took 343 CPU s at tt.** The header's reltol of 1e-4 and a 10 ps step limit, with
  the interpolator and the clock buffer in the deck. The deck now sets reltol 1e-3 and a 20 ps
  limit, as the lane does, and took 112 s. The decision delay moved from 32.3 to 33.5 ps, inside
  the sweep's 3 ps step.
- **reltol 1e-3 moved a pulse by 6.5 mV.** The same change in the pulse decks left boost 2 and 4
  within 0.8 mV but moved the long channel's pulse at boost 6 by 6.5 mV, and saved no time. The
  pulse decks keep the header's reltol.
- **KLU failed with the static-threshold slicers.** The sweep deck stopped at its first step at tt
  (time step too small at the cal node), and the long pulse deck aborted on exit at ss_hot with a
  corrupted heap after writing its pulses. The pulses matched a run without KLU exactly. The
  extraction decks no longer use KLU, and the long deck takes 85 s instead of 66 s at ss_hot.
- **No clock while cal was read at ss_hot.** The AC-coupled clock buffer first toggles about
  5.4 ns into the run at ss_hot, so a cal window over the first 4 ns held no clock edge. cal is
  now held to 8 ns and read from 6 ns.
- **Small-signal pulses overstate the boosted pulse.** At tt the ac pulse of the long channel was
  13.7 mV above the transient one at boost 4 and 52 mV above it at boost 8, and it put the zero of
  h1 up to 15 ps earlier. The lock-point levers use transient pulses at the codes where the zero of
  h1 crosses the peak (long 2 to 5, short 0 to 2). The transient sweep no longer runs the codes above
  them, where the lock point only moves further ahead.
- **Gear and rshunt did not speed up the stepped pi run.** On codes 0 to 15 at tt the deck took
  226 CPU s as drawn (trapezoidal, KLU), 234 s with rshunt=1e9 and 244 s with Gear and rshunt. Both
  moved the clk edges by 3.4 to 5.1 ps, so the deck keeps its trapezoidal integration. A 20 ps step
  limit instead of 10 ps took 117 CPU s on the same codes at ss_hot and put the edges 0.5 to 1.0 ps
  later, and the extraction now runs the deck with it. The pi bench keeps 10 ps.
- **Sweep missed the slicers behind the delay lines.** With the data slicers on clk_d the sweep,
  aimed at clk, found no decision that flipped, and with both slicers behind a delay line it read
  too few clock edges while cal was asserted. The sweep is now aimed at the mean of the data and
  error clocks' delays behind clk, which the interpolator run measures, and is widened by half
  their difference. Each slicer is read after its own clock and timed from clk, and cal is held
  and the sweep started two cycles later. The sweep also gives its own clk_d delay, which the
  model exchanges for the interpolator run's table, because the sweep has no demux on clk_d.
- **Extraction over its CPU budget (open).** With the low-Vt clock buffer the extraction took
  1906 CPU s at tt against the 300 s a corner of the architecture's budgets. The sweep deck alone
  took 790 s, because with ngspice's default abstol and vntol it crept through its first 0.2 ns in
  0.1 ps steps of 24 Newton iterations each (at ss_hot the same deck took 108 s). We changed the
  numerics, not the decks' circuits or loads:
  - The sweep and pulse decks take the lane's abstol (1e-10) and vntol (1e-5). On the same decks
    the decision delays, cal offsets and short-channel pulses came out within 0.13 ps, 0.01 mV and
    0.03 mV of the old settings, at tt and, for the sweep, at ss_hot. The DAC deck gained nothing
    from them (89.9 against 89.6 s) and is unchanged.
  - The long channel's pulse deck steps at most 15 ps instead of 10 ps (pulses within 0.55 mV at
    tt and 0.93 mV at ss_hot). The short channel keeps 10 ps, because 15 ps moved its boost 2 pulse
    by 2.0 mV.
  - The interpolator's 128 codes run in one transient instead of two, which saves one expansion of
    the kit's models (about 30 s) and one 10 ns settle. Its quadrature clocks are behavioural
    trapezoids of the same shape, because the four PULSE sources put breakpoints at eight instants
    in every period and ngspice restarts its step after each. With them the run takes a 16 ps step
    limit instead of 20 ps.

  CPU seconds per part. The tt figures after the change are from the model bench
  (`signoff sim signoff/jeweleye.toml model --corner tt`), the others from the extract bench at
  each corner. The same DAC deck took 73 to 105 s in different runs, so a figure can move by about
  a quarter with the machine's load.

  | part | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
  |---|---|---|---|---|---|---|
  | front end | 65 | 53 | 69 | 47 | 60 | 55 |
  | interpolator | 945 | 654 | 714 | 634 | 839 | 679 |
  | sweep | 790 | 85 | 108 | 70 | 102 | 84 |
  | DAC tables | 105 | 73 | 80 | 101 | 97 | 97 |
  | whole extraction | 1906 | 866 | 971 | 852 | 1099 | 915 |

  Before the buffer change the CI run gave 1290 to 1360 s a corner. On codes 0 to 63, which both
  versions read in a run started at code 0, the new clk and clkb edges lie within 1.13, 1.23 and
  1.39 ps of the old ones at tt, ss_hot and ff_cold, and 1 to 7 codes a corner differ by more than
  1 ps. On codes 64 to 95 they differ by up to 3.1, 6.4 and 3.1 ps, because the old second run
  read them soon after its operating point. Against a one-run, 10 ps reference at all 128 codes at
  tt the new edges lie within 1.17 ps (mean 0.64 ps late) and the old ones within 3.79 ps (mean
  1.23 ps late). The interpolator run is still over
  the whole budget by itself, and the demux is most of it. On codes 0 to 8 at tt the run took
  103 s with the demux as load and 42 s without it, and the demux moves the clk edges by 3.8 ps,
  so it stays.

  In the whole runs the decision delays moved by up to 2.75 ps at tt and 3.1 ps at ss_hot. The
  sweep places its pulses from the clk phase of code 0, which moved by 0.9 and 0.5 ps, and with
  3 ps between its offsets it resolves the decision instant only to about 3 ps. With the old
  settings alone, two placements 5.4 ps apart at ss_hot gave delays 1.5 and 2.75 ps apart.
- **The whole demux loaded the stepped pi run.** The deck carried all 556 transistors of the demux
  only as the load of clk_d and clkb_d. It now places just the cells whose gates sit on those
  clocks (the Johnson counter with its inverter and its phase buffers' first stages, and the first
  two inverters of each late-clock chain). The slicers' outputs leave through their output latch
  and buffers, so the capture flip-flops behind them were dropped too. Against the whole demux, on
  the same 17603 time points:

  | corner | CPU s before | CPU s after | clk, clkb, clk fall | delay tables | clk and clk_d duty |
  |---|---|---|---|---|---|
  | tt | 893 | 580 | within 0.001 ps | within 0.003 ps | within 0.001 % |
  | ss_hot | 791 | 557 | within 0.005 ps | within 0.002 ps | within 0.001 % |
  | ff_cold | 935 | 678 | within 0.002 ps | within 0.002 ps | within 0.001 % |

  The CPU figures before are from the model bench's extraction and after from the stepped run
  alone on the same corner files, both with other runs on the machine. Most of the rest is still
  matrix loading (431 of 547 s of analysis at tt). In a whole model bench run at tt the stepped
  run took 632 s and the extraction 1090 s instead of 1328 s. Every margin row and lock word came
  out as before to the fourth digit, the centring moved by 0.0001 UI and the sweep's odd decision
  delay by 0.13 ps.
- **A split pi run moved the edges again.** Run as two halves at once, the stepped run took 346 s
  of wall time at tt instead of 591 s (676 CPU s instead of 580). The second half starts from its
  operating point at code 64, and its clk and clkb edges stayed up to 2.4 and 4.3 ps off the
  one-run edges over the next 30 codes before they settled to within 0.3 ps, because the clock
  buffer's input coupling takes some 80 ns to settle. The extraction keeps one run. The delay
  tables are now taken over the windows of every run, so a split would still give them.
- **Planted DAC slip stopped the model bench.** For a fault against dlev_span we drew the error
  DAC's side resistors at 22 um instead of 64.8 um (the 22 kohm typed as the length). At ss_hot
  the ref difference at code 63 fell from 493 to 173 mV, but the threshold only from 1081 to
  726 mV, because its ratio to the ref difference rose from 2.2 to 4.2. Every error bisection away
  from code 32 ended at an end of its bracket (1.2 to 2.9 times the ref difference), so the DAC
  tables raised an error and the model printed no dlev_span. A search that ends at an end of its
  bracket is now run again with a bracket of the same width moved past that end, overlapping it by
  four steps. After four moves the tables still raise. The first decks are unchanged, so nothing
  is rerun on the clean circuit, and the dac bench at tt gave the same bisections as the model
  bench's extraction and tables within 0.005 mV of its corner data. With the slip the model bench
  ran to the end at every corner:

  | corner | top threshold (mV) | limiting swing (mV) | dlev_span margin (mV) | moved searches |
  |---|---|---|---|---|
  | tt | 503.6 | 631.4 | -127.8 | 3 |
  | ss_hot | 725.7 | 700.9 | 24.9 | 10 |
  | ff_cold | 392.1 | 555.9 | -163.8 | 0 |

## CI time

- **Logic plant loop.** We cut the cocotb loop's cost per word, which the logic bench and the
  model's closed loops share. The plant now evaluates the error and data slicers' inputs in one
  call, the bench reads one 211-bit monitor vector instead of eleven outputs, the pin decode is
  memoised, and the clock runs in the simulator (cocotb's GPI clock) with one 8 ns timer a word
  instead of a Python clock, an edge and a timer. On a 3000-word run of the long channel at 0 ppm
  (training off, less a 200-word run to take out the start-up) the cost went from 1.34 to 0.82
  CPU ms a word. The start-up of each simulation, about 3.3 CPU s, is unchanged. The plant's
  decisions over 2000 words with RJ are bit for bit the same before and after. The RTL changed in
  the same work, so the bench's figures are not a like-for-like proof of the cut, but the lock
  words (448), PJ residual (41.4 ps) and crossover figure (0.99) of the older cases are unchanged.
  The whole logic bench went from 390 CPU s (18 cases,
  203,180 words) to 417 CPU s (28 cases, 328,042 words), both measured on the same machine, where
  the CI table gives 173 for the first. A plant that keeps its symbol table and skips a zero PJ
  cut a further 0.05 ms a word with the same decisions. The model bench at tt (schematic), run
  before that last step, spent 118.6 CPU s in its seven closed loops. We have no figure from
  before the cut on this machine, and ss_hot and ff_cold were not run.

- **CI over its 35 minutes (open).** The whole CI run of 686a5ff took 3211 s on 8 cores. We cut
  the stepped interpolator run's load to the demux cells on its clocks (a third of that run), moved
  the delay line's rows onto the model bench's stepped run so that the ckdelay bench (about
  1000 CPU s a corner) no longer runs in CI, and let pytest run beside signoff. The lane's own
  simulator settings could not be made cheaper (see "Lane"). In the CI run of f2494b7 the rows of
  the specification took 2415 s, the three lanes 2218 to 2412 s each (about 1000 CPU s of model
  part and 1170 to 1220 CPU s of transistor lane), and the planted faults 1914 s more,
  because the DAC slip reruns the model bench at all three corners (940 to 990 s each, two at a
  time, then the third). The whole run took 4340 s.

