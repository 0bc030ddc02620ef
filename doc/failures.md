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
- **Clock buffer's swing-dependent delay cut with a limiter (attempt 1, missed).** The ckbuf's
  inverters now sit behind two resistor-loaded pairs (Clock buffer, below), and the pi's unit
  current was cut by a tenth with its load raised to keep the swing. Over the first quadrant clk
  then followed the pi output within about 1.5 ps at tt and ff_cold and 4.7 ps at ss_hot. One
  refit over codes 0 to 32 left 2.90, 4.83 and 4.87 ps of INL at tt, ss_hot and ff_cold over all
  128 codes (benches/pi_fit.py check run, schematic). The pi output itself now made most of the
  difference between corners: refitted on its own, its phase would have kept 5.4 ps of INL.
- **Pairs compressed the gate swing by corner (attempt 2, missed at ss_hot).** With 2 kohm in
  front of each clock phase the gates swung well past the pairs' overdrive at ff_cold, where res
  and cap are low, and much less at ss_hot. The pairs therefore compressed by corner, and the
  bend of a quadrant's phase at the pi output differed by up to 8.7 ps between those two corners
  (code 5). About 3 kohm (l=8) keeps the pairs nearer linear at every corner. The swing lost was
  won back with a 930 ohm load and 72 fF across in place of 760 ohm and 90 fF, and the common
  mode fell to 1.28 V at ss_hot. A pi bench over the first quadrant predicted 1.95 ps from one
  refit, against 3.73 ps with 4.3 kohm, where the smaller swing made the ckbuf the larger error.
  The refit gave 1.32, 1.66 and 1.79 ps over codes 0 to 32 but 2.86, 4.89 and 2.93 ps over all
  128 codes (pi_fit check run, schematic). At ss_hot the clk edge still moved 7.5 ps against the
  pi output within a quadrant on the smaller swing, and the fourth quadrant sat 2.6 to 3.0 ps
  below the other three, an offset that the weights, the same in every quadrant, cannot remove.
- **Weights refitted over every code (attempt 3, met).** A full round of benches/pi_fit.py
  refits to all four quadrants of the check at the three corners, so the weights balance the
  quadrants against each other as well as the corners. This round was run from the check of
  attempt 2 with pi_fit's own refit, measure and report called from a short script, because the
  --full-rounds option was written while that check ran; the option itself is tested on synthetic
  edges only. Over all 128 codes at clk with the lane's
  load the INL is 2.60, 2.61 and 2.61 ps at tt, ss_hot and ff_cold and the DNL 1.23, 2.40 and
  1.15 ps (pi_fit's full round, two runs of 64 codes with a 10 ps step limit, schematic). Run as
  the model bench runs it (one run of 128 codes, 16 ps limit) the same circuits give 2.40, 2.58
  and 2.50 ps of INL and 1.46, 1.95 and 1.24 ps of DNL, where the circuits before attempt 1 gave
  5.93, 18.12 and 10.08 ps of INL and 3.34, 8.45 and 3.39 ps of DNL. The pi and the ckbuf draw
  1.489 and 1.296 mW at tt in that run, 1.364 and 1.135 mW at ss_hot and 1.624 and 1.514 mW at
  ff_cold, against 1.670 and 1.141, 1.537 and 0.971, and 1.812 and 1.403 mW before, so the two
  together draw 0.03, 0.01 and 0.08 mW less. The clk duty stays within 49.4 to 50.6 %. The pi
  bench (make pi) repeats the full round's figures at each corner: INL 2.60, 2.61 and 2.61 ps,
  DNL 1.23, 2.40 and 1.15 ps, in 433, 297 and 306 CPU s on a shared machine (378 CPU s at tt
  before). The model bench at tt then gave 0.257 and 0.303 UI of timing margin on the long and
  short channel (0.239 and 0.294 before), and the lane at tt compared 272 bits with no error at
  4.73 pJ/bit (4.75 before), the pi drawing 1.49 mW and the ckbuf with both delay lines 2.79 mW
  against 1.67 and 2.65 mW.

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

- **Slow levels reach one phase each (open).** The bench alternates its slow levels between 1 and
  4 mV, but one decision in three is slow and the phases alternate, so every slow decision of the
  even slicers is 1 mV and every slow decision of the odd slicers is 4 mV. The odd captures, which
  set the setup row, are never timed behind a 1 mV decision. At ff_cold only 28 of the 40 slow
  data decisions and 16 of the 40 slow error decisions at code 0 make their slicer toggle (57 and
  39 of 80 in the longer run), because the slicer's own threshold lies beyond the level.
- **Clock buffer delay followed its input swing.** From a 1 GHz sine behind 350 ohm a side and
  100 fF across, into the lane's clock load, the clk edge of the buffer with low-Vt class-A stages
  moved by the spans below as the swing changed. Each class-A inverter took 90 to 110 ps, and a
  stage that slow passes its input's slope on as delay, which the interpolator's weights could
  cancel at one corner only. Two resistor-loaded nfet pairs now come first (lvt W=4 L=0.15,
  4.6 kohm loads, tails mirrored from a 46 kohm reference at 62 uA each at tt), and the first two
  inverters are standard devices at minimum length behind a 32 fF coupling capacitor. A pair is
  linear about its crossing, so its zero crossing does not move with the swing, and the inverters
  get steeper edges. The tails are current sources, so each output's common mode at the crossing
  equals its mean, where the self-biased inverter slices.

  | corner | clk delay at 0.45 / 0.65 / 0.85 Vppd, before (ps) | after (ps) | span before / after (ps) | buffer power before / after (mW) |
  |---|---|---|---|---|
  | tt | 498.8 / 465.4 / 445.4 | 453.3 / 447.4 / 444.0 | 53.3 / 9.3 | 1.055 / 1.212 |
  | ss_hot | 617.8 / 575.6 / 549.6 | 607.0 / 599.0 / 594.6 | 68.2 / 12.4 | 0.891 / 1.063 |
  | ff_cold | 414.8 / 388.4 / 372.4 | 335.3 / 332.1 / 330.2 | 42.3 / 5.1 | 1.312 / 1.414 |

  The delay is counted from the source's zero crossing. The pi's swing now spans about 0.53 to
  0.69 Vppd at tt, 0.41 to 0.51 at ss_hot and 0.63 to 0.85 at ff_cold, and the buffer's extra
  power is paid by the pi (Phase interpolator, attempt 3).

  Things tried on the way, on the same bench at tt unless noted:
  - Resistor tails in place of the current sources gave a span of 11.8 ps against 9.7 ps (0.45
    to 0.85 Vppd, drain areas not yet drawn).
  - Dropping one inverter, so that the self-biased stage drove the cross-coupled pair at y, gave
    20.5 ps, because a latch's switching time follows its drive.
  - Without the coupling pairs the duty fell to 42 %.
  - A third pair cut the span at ss_hot from 7.9 to 5.4 ps (0.45 to 0.65 Vppd) for 0.09 mW more.
    It was left out, because the pi and ckbuf together must not draw more than before.

  At ss_cold the buffer still toggles every cycle at 0.08 Vppd on this bench, with a duty of
  48.7 % (none at 0.06), where the buffer with class-A stages gave no edge at 0.08. The pi's
  smallest swing there is 0.46 Vppd and the clk duty 49.3 to 50.2 % over all codes (INL run as
  the model bench runs it, crossed corner, schematic). The lane's clock load is 36 fF a side
  (24 fF of wire and the first inverter of both delay lines, from the charge of a full swing at
  each of the three corners), not the 75 fF that the driver's comment named.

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
  on alternate cycles, and with the code stepped every 2 ns consecutive codes were timed in
  alternate divider states. The delay run now holds each code for four cycles, so every code is
  timed in the same state. The steps into odd and into even codes still differ by about 0.3 ps on
  both clocks, which is the line's own bit 0 (see "Model extraction").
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

- **Benches timed for the old clock buffer.** The clock buffer with its limiter puts clk 0.28 ns
  behind the pi's input clocks at ff_cold and 0.55 ns at ss_hot, where the class-A buffer took
  0.36 and 0.59 ns. Two benches had that delay built in. The demux bench's setup sweep, placed
  from the midway delay, never reached a failing lead at ff_cold (no flop setup found), and the dac
  bench looked for the decision edge at ff_cold from a few ps after it and failed its measure.
  demux_gen.py now takes 0.413 ns, midway between the new figures, and the dac bench looks for
  each edge from 0.4 ns ahead and for each decision from its own edge. The demux bench then gave
  200.6, 114.9 and 257.0 ps of setup to spare and 139.4, 53.0 and 217.3 ps of hold at tt, ss_hot
  and ff_cold, and the dac bench met every row at ss_hot and ff_cold (schematic).

- **Slow decisions timed from each slicer's own threshold (not kept yet).** A rebuilt demux bench
  bisected each slicer's two thresholds (after a 0 and after a 1, to 0.005 mV) inside its pattern,
  placed slow levels at +-0.03, +-0.1 and +-1 mV from them at codes 0 and 63, read every decision
  0.9 ns after its edge, and bisected the flip-flop setup instead of sweeping it. It gave a setup
  spare of 221.6, 66.2 and 295.8 ps, a least hold of 54.9, -51.5 and 155.3 ps and 24, 14 and 20
  wrong decisions at tt, ss_hot and ff_cold, and -2.0 ps of setup spare at ss_cold (schematic,
  demux bench runs at each corner). The slowest decision it timed at ss_hot was a 0 at -0.03 mV,
  601 ps after its clock, which is the slicer latch's slow 0 (DR40). The wrong decisions were
  levels within 0.1 mV that repeated the previous decision, so the thresholds moved by more than
  0.1 mV between the bisection and the pattern, and the negative hold came from an odd error bit
  at code 63 rising just after a 1 mV 0 decision. Neither was traced, so the rebuilt bench is not
  in the project yet and the current bench still sets the rows.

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
- **Trained 8.6 ps late at -200 ppm.** The same correction shows that
  ``train_long_minus200ppm``, which slips 94 cycles before it locks, sat 8.6 ps after the eye
  centre and not 1.2 ps before it, with the trained code at 42. In 250-word medians the data
  slicers move from 5.9 ps just after the training to about 9 ps over the 3000 tracking words.
  At -250 ppm the integral held 0.233 step a word against a mean rate of 0.256 through the
  training and crept up by 300 LSB over the tracking words, so the proportional path carried the
  rest with a phase bias. The same is likely at -200 ppm, where the loop then tracks at a phase
  that drifts from the one the scans measured. Loading the integral with the mean rate on every
  frozen word was tried on the two cases alone. It put them -5.5 ps (-200 ppm) and -4.1 ps
  (-250 ppm) from the centre, both at code 37. On the whole logic bench (`signoff sim
  signoff/jeweleye.toml logic`) it then moved two cases that had passed past the 7.9 ps limit
  (long_0ppm at -11.7 ps and train_long_plus200ppm at -11.8 ps, every long case training to code
  37), so it was taken out again and the RTL keeps the integral frozen. train_long_minus200ppm
  stayed a listed miss at 8.6 ps until the next entry.
- **Integral not settled when the scans ran (mended).** We traced cdr_mm's integral and phase
  accumulator on ``train_long_minus200ppm``. The loop locks after two acquisition time-outs with
  the integral at 11,366 (in 2^-16 of a step a word), about 1,000 below where tracking settles it
  (near 12,340, against a mean rate of 13,400 to 13,600, the rest carried by the proportional
  path). The narrow step of 2^-13 on clear votes closed that gap only over more than 10,000
  words, and more slowly still in training, where the integral moves only in the running words.
  Near lock the vote moves so little with the phase that about 100 of integral error holds the
  phase two pi steps off. The scans therefore measured at one phase, and tracking moved away
  from it (6.5 to 10.2 ps after the eye centre in 500-word medians). At 0 ppm the integral held
  about -1,000 against a rate of 0, so the offset is there at every rate. seq now runs the CDR
  for 2048 words with the acquisition's integral step before the first scan (1024 words first
  gave 7.2 ps at -200 ppm and -7.6 ps at +200 ppm). The integral then reached 12,200 to 12,350
  before the scans, and on the whole bench the case trains to code 38 at -1.7 ps. A training now
  takes 13,100 to 13,900 words on the bench plant instead of 9,100 to 9,500. Two other changes
  were tried on the cases alone and dropped:

  - The integral loaded with the 256-word mean rate at lock. At 0 ppm the loop locks while its
    phase still moves, and the loaded rate (-3,800) was further off than the integral itself
    (-2,560), so long_0ppm trained 11.7 ps late.
  - Every vote, not only clear ones, moving the integral once locked, so that both paths balance
    at one phase and the integral settles on the mean rate. The phase then wandered more (2.95
    pi steps peak to peak at 0 ppm against 2.0), and with the settling run train_long_plus200ppm
    trained -8.3 ps from the centre.

  The centring still depends on the phase's slow wander near lock, by a few ps between runs that
  differ only in the plant's noise. In these runs the worst trained case went from 4.6 to 7.7 ps
  with the settling unchanged.
- **Lock lost at -250 ppm with the plant's offset sign corrected.** With the cal offset taken as
  a signal at the slicer input (design review DR39), the trims and so the slicers' small
  residual offsets changed, and ``train_long_minus250ppm`` never locked in 27,288 words. Each
  frequency search from +0.15 step a word drifted down to the integral's negative limit, where
  0.256 was needed. The proportional path reaches only 0.125 a word, so a start 0.106 from the
  rate left little room for the slipping vote's bias. The searches now start from +-0.2 step a
  word, which with 0 covers any rate up to 0.325 step a word (317 ppm) with the proportional
  path's reach. The case then locked at the second search (8,896 words on the whole bench).
- **Switched-input cases ran out of words.** The 2048-word settling run moved the end of training
  past word 11,000, where ``prbs15_while_tracking``, ``mode_write_under_prbs15`` and
  ``inverted_prbs7`` change the input, so the input now changes at word 16,500. The MODE write's
  relock also runs its settling run before the check at offset 0 finds PRBS15, and the 2048-word
  PRBS15 tail had already wrapped back to PRBS7 there, so that training scanned and moved the
  code to 13. That case now sends three PRBS15 periods and runs 5,000 words after the write.

- **No lock in the short mode from reset.** BOOST reset the short mode to code 0, while the model
  bench and the logic bench wrote code 1 and no bench ran the reset codes. On the short channel at
  code 0 the MM point lies 41 ps after the pulse peak and 138 ps after the centre of the 0 V eye,
  which spans -335 to +140 ps from the peak (transient pulse at tt). The delay line can only put
  the data slicers later, and at LOCK_POINT's code 40 they sampled about 180 ps after the error
  slicers, beyond the eye's right edge. d[n-1] and d[n+1] in each vote then came from other bits,
  the vote was early at every phase and the loop had no lock point. The model bench's new runs
  showed it at all three corners. The short mode from reset did not lock in 29,320 words from the
  start of acquisition, and 251, 646 and 524 of its last 1,000 words were wrong at tt, ss_hot and
  ff_cold. A MODE write from long to short, once the long mode had trained on the short trace,
  gave the same (154, 78 and 112 words wrong). BOOST now resets the short mode to code 1, where the
  MM point lies 180 ps ahead of the eye centre at tt, as on the long channel. Both runs then lock
  in 256 to 1,216 words, train with clean offsets to codes 33 to 45 and have no word wrong, and a
  test ties the register's reset codes to the model's mode codes. The plant superposes the front
  end's transient pulses, so we checked it against a transistor run of the front end at tt on two
  PRBS7 periods through the short trace at codes 0 and 1. The waveform lay within 7.1 and
  12.8 mV rms of the superposed pulses, the 0 V eye edges agreed within 5 ps, and with the data
  slicers 185 ps late the vote at code 0 was early at every phase in both.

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

- **DAC tables read before the refs settled.** The tables bisected each code from a fresh
  operating point and read the decision 2.5 and 3 ns after it. The pairs' charge moves the refs
  away from their .op values, and they settle with about 3.3 ns for the error DAC's ref difference
  (a step from code 32 to 40 at tt) and about 9 ns for the common mode of both DACs. Read early,
  the error thresholds at code 56 lay up to 57 mV and the data thresholds at trim code 0 up to
  31 mV from their settled values (table below).

  Every bisection now runs in one transient. Both groups of slicers wait 45 ns after the
  operating point, and a code change waits 4 ns times the natural log of the ref-difference step
  over 0.1 mV (25 to 31 ns for the error DAC). Each step changes a slicer's input while its clock
  is low and reads the second decision after it, two clock cycles later. With one cycle a step
  the first decision after a change read the even error slicer 46 mV high at code 56 at ff_cold
  (666.84 mV against 618.63 mV on the odd phase, data slicers held at trim code 0). Two cycles a
  step gave 620.92 and 618.63 mV there and -106.88 mV for the data slicers, and a bisection from
  fresh operating points, each read 44 ns after its own, gave the same error thresholds and
  -106.45 mV. The run checks on its own waveforms
  that no clock edge comes within 50 ps after an input change and no output moves within 50 ps
  before a read. The data DAC is now bisected on both sides of its carries into codes 16, 32 and
  48 (codes 0, 15, 16, 31, 32, 47, 48, 56 and 63), the error DAC at its six codes as before. The
  dac bench prints the early and settled thresholds at error code 56 and trim code 0, and times
  its decisions 44 ns into their run.

  dac bench at each corner (`signoff sim signoff/jeweleye.toml dac --corner X`, schematic). The
  rows before are from the old code run on the same corner files; early and settled are ev and od.

  | corner | dac_err_low (mV) | dac_err_top (mV) | dac_trim_reach_neg (mV) | dac_trim_reach_pos (mV) | dac_trim_step (mV) | error code 56, early / settled (mV) | trim code 0, early / settled (mV) | bench CPU s after |
  |---|---|---|---|---|---|---|---|---|
  | tt | 0.06 to 1.00 | 1001.65 to 1043.40 | 106.31 to 128.81 | 104.78 to 125.42 | 3.49 to 4.36 | 813.68, 816.19 / 841.32, 841.32 | -104.93, -105.39 / -128.81, -128.81 | 136.5 |
  | ss_hot | 4.39 to 2.85 | 1080.81 to 1111.30 | 136.80 to 168.02 | 133.33 to 162.90 | 5.07 to 6.21 | 923.53, 920.86 / 958.16, 947.51 | -137.76, -137.76 / -168.50, -168.02 | 126.0 |
  | ff_cold | 3.60 to 4.63 | 786.29 to 818.69 | 89.71 to 109.46 | 88.39 to 107.68 | 3.12 to 4.79 | 600.26, 680.62 / 625.52, 623.22 | -86.27, -86.27 / -110.32, -109.46 | 145.0 |

  Every row stays met. The settled thresholds are larger in magnitude at every corner, and the
  largest trim step grew with them (6.21 mV at ss_hot against 8 allowed). The decision delays of
  the bench moved by up to 10 ps (475.9 to 465.9 ps for the error slicers at ss_hot), because they
  are now timed around the settled code-32 threshold after the same settle. The thresholds also
  follow what the other group of slicers reads. At ff_cold the table run, with the data slicers at
  trim code 63 while the error slicers searched code 56, read 625.52 and 623.22 mV there, 4.6 mV
  above the runs that held the data slicers at trim code 0. At tt the bisection from fresh
  operating points read 836.29 mV at error code 56 and -126.98 mV at trim code 0 on both phases,
  and the table run 841.32 and -128.81 mV. The early readings were not
  consistent between phases either: 600.26 and 680.62 mV at ff_cold.

- **Settled DAC run refused a slow decision under the planted fault.** The settled run checked
  that no decision crossed its threshold within 50 ps before its read, and stopped otherwise. In
  CI on a clean clone of 61e5c83 the planted fault err_dac_load_length (the error DAC's side
  resistors drawn at a third of their length) drove a bisection step at ss_hot within a few
  microvolts of the threshold, whose slow decision crossed just before its read, so the model
  bench stopped there and signoff could not judge the fault (dlev_span fell to -72.4 and -180.5 mV
  at tt and ff_cold as it should). Such a read still takes the crossed value, so the run now
  counts these reads (the dac bench prints close_reads, the model part writes a line to its log)
  and refuses only a clock edge that follows an input change too closely. None of the unfaulted
  runs of that CI had such a read, so their tables are unchanged. The faulted dac bench at ss_hot
  then stopped at the next hurdle: its threshold lay beyond the end of the bisection bracket, also
  after the bracket was moved once (0.1466 to 0.4054 V, dac bench on a patched copy, ss_hot,
  schematic). The model bench's own DAC tables did not stop there: in CI on a clean clone of
  e60f945 the faulted model bench gave dlev_span -72.4, 38.8 and -180.5 mV at tt, ss_hot and
  ff_cold, so the fault is caught. The dac bench's bracket past its end stays open.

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

- **Decisions near threshold follow the time steps.** With a breakpoint at 2.45 ns, which
  changes nothing but the time steps, 14 of the 60 mismatch samples moved by one bisection step.
  In tt sample 20 the data slicer at -12 mV, 1.5 mV above the threshold that the bisection had
  found, stayed near balance for about 200 ps after the third edge, and it read ones in the full
  run and zeros with the breakpoint. We think the error slicer, which decided at -28 mV in the
  same run, moved it there through the CTLE output, but this was not traced. The raw and trimmed
  figures therefore repeat only to about 1 mV between decks that differ in their time steps, and
  a cut of this bench must keep the time steps of every run it keeps.

- **Raw offset read before the trim refs settled (mended).** The raw offset sigma of CTLE and
  data slicer went from 15.8 to 17.3 mV in the CI run of ec9b284 to 25.8 to 28.6 mV in that of
  e60f945. Two things changed in between: the clock buffer gained its two-pair limiter, and the
  slicer bench got its shorter searches and decision stops. We ran the old and the new bench on
  both clock buffers (tt sample 1 on both, and tt samples 14 and 18 and ss_hot sample 1 on the new
  buffer): the two benches gave the same four figures every time, so the searches moved nothing.
  The limiter moved every sample, in two ways.

  - Mismatch is drawn in the order of the deck, so a device added ahead of others changes their
    draws. One transistor added at the top of the deck changed all four figures of tt sample 1,
    and one added at its end changed none. The limiter's twelve devices come ahead of both
    slicers, so every sample got new slicer draws (the bias and CTLE keep theirs). With the old
    clock buffer moved behind the slicers, so that they keep the new draws, the 20 tt samples gave
    a raw sigma of 22.75 mV against 15.81 with the old draws, and 21.64 against 22.39 mV for the
    error slicer.
  - The rest came from reading the decision at the third clock edge, 2.7 ns after the operating
    point. The data slicer's threshold follows the common mode of its trim refs, most likely
    through the gain of the threshold pair against the signal pair. That common mode swings by
    about 90 mV within each cycle, and at tt the cycle mean of its periodic state lies close to
    the operating point's value. The first clock transition kicks it by the whole swing rather
    than half of it, so at tt the following cycles sit 35 to 45 mV above the periodic state when
    the ckbuf leaves the operating point with clk high (the first transition is a precharge) and
    below it with clk low. It then settles with a time constant of about 9 ns at tt, 12 ns at
    ss_hot and 7 ns at ff_cold. Read early, most offsets came out 10 to 20 % too large with clk
    high and too small with clk low. Which way the ckbuf starts is set by its own mismatch, so the
    limiter changed it for half of the samples. Where both clock buffers started the same way (9 of the 20 tt samples), the raw
    offsets agreed within 1 mV. Where they did not, 8 of the 11 differed by 3 to 16 mV (tt sample
    18: 68.5 mV with clk high, 52.5 mV with clk low, 60.5 mV settled). The error slicer moved by
    1 mV at most, and trim codes by one code at most.

  The early reading was a bench artefact, and it was there before the limiter too. Every search now
  runs in one transient per sample. The run pauses once a cycle, 0.5 ns after each zero crossing
  of the stand-in, which is in the low phase of clk at all three corners, and the bench refuses
  the run if clk is high at any pause. The readings start once the mean of the refs' common mode
  over two pauses moves by less than 0.1 mV in four cycles (53 to 56 cycles at tt, 60 to 66 at
  ss_hot, 45 to 47 at ff_cold). A test offset is read two cycles after it is set, and a trim code
  three cycles after it is set, so that every reading follows a decision at the same input. The
  searches are those of the old bench, and a test runs them on ideal comparators against seq's.
  On tt sample 1 fixed settles of 30, 40 and 60 cycles gave the same figures, but on ss_hot
  sample 1 a 30-cycle settle read -46.5 mV against -43.5 mV after 60 cycles or the rule above. A
  rule four times tighter (0.025 mV, reached 10 to 17 cycles later) gave the same raw offsets,
  error slicer offsets and trim codes on samples 1 and 18 of ff_cold and ss_hot and samples 14
  and 18 of tt, the same trimmed offsets on five of them, and 0.375 against 1.125 mV on ff_cold
  sample 18.

  Slicer bench, schematic, 20 samples a corner, the e60f945 deck against the settled deck on the
  same corner files and seeds:

  | corner | raw sigma (mV) | error slicer sigma (mV) | worst trimmed (mV) | largest raw move (mV) | trim codes moved by one |
  |---|---|---|---|---|---|
  | tt | 25.83 / 23.90 | 21.82 / 21.85 | 4.875 / 4.875 | 8.0 | 6 |
  | ss_hot | 28.59 / 26.46 | 25.67 / 25.58 | 7.125 / 6.375 | 11.0 | 6 |
  | ff_cold | 26.11 / 23.49 | 21.62 / 21.55 | 4.875 / 4.125 | 9.0 | 4 |

  Settled, the clock buffer makes no difference: with the new draws the 20 tt samples give
  23.87 mV behind the old clock buffer and 23.90 mV behind the new one, every trim code the same
  and no raw offset more than 2 mV apart. The old draws behind the old clock buffer give 15.32 mV
  settled (15.81 mV read early), and seeds 21 to 40 on the present circuits 13.87 mV (22.63 mV for
  the error slicer). So the rise at tt is the new set of draws, which holds four samples beyond
  38 mV, and the reading at the third edge added about 2 mV to it. The settled figures are the circuit's raw offset for these
  draws at the lane's steady clocking, and they are well above the 8 mV planned. At ss_hot several samples
  trim to 6.375 mV, because seq keeps the highest code that reads ones and the settled trim step
  there is about 6.1 mV (ss_hot sample 4: -12.1, -6.1 and +0.1 mV at codes 31, 32 and 33).

  The slow common mode belongs to the circuit: the trim refs reach vdd through the 28 kohm top
  resistor with 130 fF on each side. A data slicer read within about 50 ns of its clock starting
  is off by up to a fifth of its offset. A settled slicer held within
  about 0.5 mV of its threshold alternates its decisions, so its threshold depends on its last
  decision by a fraction of a millivolt. Holding a trim code for two cycles instead of three moved
  the trimmed offset of tt sample 1 from 1.875 to 0.375 mV.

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

- **The lane ran past its last readable word.** The lane sent 360 PRBS7 bits and compared 304 at
  tt and ff_cold and 288 at ss_hot. Of the 56 to 72 bits left over, the last 30 to 45 were still in
  the channel or the word pipeline when the run stopped, and up to a word clock period went to a
  word that could not be read. The lane now sends `pattern_bits(flight)` bits, so that the word
  that completes 254 compared bits is read at the worst word alignment. At that alignment the first
  word compared starts with bit 31 and the last one needed with bit 271. To that we add
  LATENCY_ALLOWANCE of 28 UI (the lanes measure 24.2 to 24.5 UI) and the flight time with the 1 ns
  word read, rounded up to whole UI. With the channel's 9.99 ns flight the lane sends 322 bits and
  stops at 165.5 ns instead of 184.5 ns. A lane whose latency passes the allowance compares fewer
  than 254 bits, and the compare then fails with that count rather than printing it.
- **First bits wrong at ss_hot when the first word was compared.** On the way we also compared
  the first word that carries the pattern, which would have saved 16 more bits. At ss_hot that
  word held three bit errors (bits 0, 6 and 8), and the words still matched the slicers'
  decisions. The pi takes its code at a word clock edge near the pattern's arrival, and at ss_hot
  (code 100) the clk phase moves by 214 ps between 17.1 and 19.0 ns and is still 35 ps from its
  final phase at 21 ns. The first whole word of the pattern is skipped again, as before, and the
  bit count above allows for it. tt and ff_cold made no error in that word.

  We reran each corner's transistor deck from a scratch script before and after, with the codes of
  the CI run of f2494b7 (tt: trims 31/31, dlev 41/40, pi 3, delay 17; ss_hot: 31/31, 40/41, pi 100,
  delay 14; ff_cold: 32/32, 40/40, pi 29, delay 6; boost 4), the corner's header from an input
  bench run and the lane's own cells (schematic, one ngspice a run, the machine shared at a load of
  7 to 9 on 8 cores). Up to the new stop both runs take the same time steps, so the clk, clk_d and
  clk_e edges agree to 0.00 ps and none of the 629 to 652 decisions changes. The eye below was read
  at a nominal instant found by a scan of the waveform, not at the model's pulse peak, so it is
  comparable only within a row. Errors, latency, err mismatches and eye are the same before and
  after, and the energy is taken over the shorter run.

  | corner | CPU s, 360 bits | CPU s, 322 bits | Newton iterations, before / after | bits compared, before / after | bit errors | latency (UI) | err mismatches | eye (mV) | energy (pJ/bit), before / after |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 1219 | 1114 | 88170 / 79021 | 304 / 256 | 0 | 24.35 | 0 | 449.0 | 4.715 / 4.713 |
  | ss_hot | 1116 | 1000 | 82277 / 73688 | 288 / 256 | 0 | 24.51 | 0 | 562.3 | 4.315 / 4.312 |
  | ff_cold | 1280 | 1068 | 91454 / 81983 | 304 / 272 | 0 | 24.22 | 0 | 337.5 | 5.105 / 5.102 |

  The Newton iterations fall by 10.4 % at every corner and the CPU time by 8.6 to 16.6 %, the spread
  being the shared machine's. That is short of the 800 CPU s that the budget allows. The run cannot
  be much shorter. The pi takes its code between 11 and 19 ns, the 254 bits take 127 ns after the
  skipped word, and the last word needs its 24 UI of latency, so about 160 ns must be simulated, and
  a simulated ns costs 5.5 to 6.1 CPU s on the shared machine (tt and ss_hot, from the two run
  lengths). A profile of the first 12 ns at tt put 0.17 % of the samples in XSPICE's digital models,
  so the bridges cost nothing that a setting could win back. Of the fixed cost, 40 to 62 s of each
  run (ngspice's elapsed clock) is the expansion of the kit's transistor models, whose bins ngspice
  copies into every transistor instance. A header whose models_fet.spice kept only the bins that the
  lane's sizes can select (31, 11, 12 and 1 of 48, 48, 40 and 42) brought a 0.2 ns run at tt from
  43.2 to 14.6 CPU s, with no bin missing, but it is not in the lane, because it was not run through
  the whole lane at the three corners.

- **Words compared counted from the code step.** The lane compared from the second whole word
  of the pattern, so where the pattern fell against the word clock decided how many bits the run
  needed, and the run had to allow for the worst alignment (322 bits for 256 to 272 compared). The
  pi takes its code at the first word clock edge, which comes at 11.4 to 17.0 ns, and in the CI run
  of acc6b0b the second whole word was the one clocked three word clocks after that edge at every
  corner. The compare now starts at that word by rule (`SETTLE_WORDS`), and ngspice pauses at each
  word clock edge and ends the run 1 ns after the eighteenth past the first, so 16 words are always
  read. The lane also prints how far the data clock phase moves over the bits compared
  (`compared_phase_spread_ps`, 1.78, 2.45 and 0.73 ps at tt, ss_hot and ff_cold) and fails past one
  pi step (7.8 ps). The figures are in "CI time".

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
  230 ns, so the run keeps its 10 ns wait, and the INL run that replaced it keeps it too (2.68,
  5.46 and 2.78 ps at tt, ss_hot and ff_cold). The extraction bench prints the code-0 repeat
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

- **Stepped pi run split into an INL run and a delay run (delay figures open).** The stepped run
  carried about 1,000 transistors for 267 ns, although clk and clkb see only the first inverter of
  each delay line. It is now two runs.
  - The INL run keeps the pi, bias and ckbuf, the 2 ns code slot, the 10 ns start, the 16 ps limit
    and all 129 windows. Each delay line is replaced by its first inverter, its load bank and the
    next inverter, and the data line's bank still steps with the pi code. The pi bench, pi_fit and
    the extraction take their clk edges from it.
  - The delay run drops the pi. A sine through the pi's 700 ohm loads and 100 fF, at the INL run's
    code-0 swing and common mode, drives the ckbuf, and both lines keep their slicers and demux
    cells. Each delay code is held for 2 ns and timed on the first cycle after it settles (clkb
    falls about 0.4 ns after the step). clk_d follows clkb and clkb_d follows clk
    through five inversions, so each window's delay behind clk is the INL run's clkb fall behind clk
    at that window's pi code plus the line's delay behind that clkb fall. The error clocks and the
    duty are taken the same way.

  We compared both against the old stepped run on the same corner files (schematic, scratch
  scripts calling the run functions, one ngspice thread each, a shared machine). The INL figures
  hold within tolerance, apart from a few codes at ff_cold where the pi's own output crossing
  (out_edge, ahead of the load) moved by as much as clk did:

  | corner | clk edge | clkb edge | clk fall | out_edge | stepped duty (%) | clk_code0_repeat_ps | INL at clk |
  |---|---|---|---|---|---|---|---|
  | tt | within 0.14 ps | within 0.11 ps | within 0.07 ps | within 0.04 ps | 50.078, 50.078 | 2.68, 2.68 | 5.94, 5.93 ps |
  | ss_hot | within 0.08 ps | within 0.12 ps | within 0.13 ps | within 0.02 ps | 49.919, 49.920 | 5.45, 5.46 | 18.13, 18.12 ps |
  | ff_cold | within 0.44 ps (8 codes over 0.2) | within 0.52 ps | within 0.61 ps | within 0.47 ps | 50.351, 50.352 | 2.85, 2.78 | 10.10, 10.08 ps |

  The delay figures do not hold within 0.2 ps. The tables moved by up to 0.92, 1.99 and 0.73 ps at
  tt, ss_hot and ff_cold (0.4 to 0.5 ps early on average at ss_hot), the error clocks by up to
  0.17 ps and the clk_d duty table by up to 0.30, 0.50 and 0.18 %. The old run met every delay code at
  two pi codes, and its own two passes already differed by up to 0.47 ps at tt and 1.9 ps at
  ss_hot. Part of this is the demux divider. In a scratch run of the delay deck that held codes 32
  to 63 for 6 ns each (schematic, tt and ss_hot), clk_d behind the clkb fall repeats every four
  cycles from the second cycle after a step, over 1.0 ps peak to peak at both corners, and clkb_d
  over 0.5 and 0.3 ps. The first cycle after a step reads up to 0.8 ps off the four-cycle mean.
  The old run timed each window on whichever cycle the pi phase gave, and the new run times both
  clocks on the first cycle. That spread does not explain the old run's
  readings above code 33 at ss_hot. Taken on the line alone (clkb fall to clk_d, clk fall to
  clkb_d), they lie up to 2.4 ps away from the new run's, mostly later, in both passes and for
  both clocks, while below code 33 the two agree within about 0.2 ps. The cause is not found.

  | corner | ckdelay_range_ps | ckdelay_step_max_ps | ckdelay_step_min_ps | behind clk_e at code 0 (ps) | duty (%) |
  |---|---|---|---|---|---|
  | tt | 248.21, 248.12 | 4.80, 4.91 | 2.99, 3.01 | 13.00, 12.84 | 49.28 to 51.74, 49.45 to 51.53 |
  | ss_hot | 287.79, 287.20 | 7.99, 7.57 | 2.06, 2.69 | 16.04, 16.46 | 49.64 to 54.65, 49.96 to 54.11 |
  | ff_cold | 204.39, 204.98 | 4.35, 4.39 | 1.81, 1.50 | 10.96, 10.56 | 48.74 to 50.77, 48.96 to 50.33 |

  Each pair is the old run and then the new one. No step reversed in either. The step at ss_hot
  fell by 0.42 ps and the range at ff_cold rose by 0.59 ps, both away from their limits, so these
  rows must not be read as new margin until the delay run meets every divider state that the lane
  meets. That needs a hold of 5 ns a code, which costs about as much as the old stepped run. The
  table should then be the mean over the four states, with their spread given as a figure of its
  own.

- **Delay run read the top codes on another cycle at ss_hot.** The first delay run timed each
  delayed edge from 1 ns after the step, with clkb aimed 0.33 ns after it, so that clk_d was read
  on the second cycle. The driver's placement of clkb moves with corner (the sine's lag through
  the 700 ohm and the buffer's input differs from the pi's), and at ss_hot clkb fell 54 ps later
  than at tt. Above a line delay of 0.62 ns the edge read then belonged to the first cycle, in
  another divider state, and the largest step read 7.03 ps. Every code is now timed on the first
  cycle after it settles, which fits at every corner, and the step reads 7.57 ps.

- **A shorter code slot moved the INL run's edges by several ps.** We tried two slots in place of
  the INL run's 2 ns, each with the 128 codes and the wrap in one transient. Every code change was
  placed at a fixed distance from the pi output's crossings of its own code.
  - 1 ns. A code lasted one period and one step (1.0078 ns), so each change fell at the same place
    relative to its edges. The rising crossing came 0.45 to 0.53 ns after the change and the falling
    one at most 25 ps after the next change began.
  - 1.5 ns. A code lasted one and a half periods and one step, so the first crossing after a change
    was rising and falling in turn, 0.55 to 0.63 ns after it, and the second came 0.37 to 0.45 ns
    ahead of the next change.

  Against the 2 ns INL run on the same corner files (schematic, scratch scripts calling the run
  function, 16 ps step limit, one ngspice thread each, a shared machine), the largest differences
  at any code were:

  | corner | slot | clk edge (ps) | clkb edge (ps) | clkb fall (ps) | stepped duty (%) | INL at clk (ps) | clk_code0_repeat_ps | CPU s |
  |---|---|---|---|---|---|---|---|---|
  | tt | 2 ns | | | | 50.078 | 5.93 | 2.68 | 236 |
  | tt | 1 ns | 6.28 | 7.28 | 6.39 | 50.443 | 4.25 | 5.67 | 123 |
  | tt | 1.5 ns | 4.74 | 4.46 | 4.37 | 50.113 | 5.20 | 4.31 | 161 |
  | ss_hot | 2 ns | | | | 49.920 | 18.12 | 5.46 | 196 |
  | ss_hot | 1 ns | 6.33 | 10.31 | 6.09 | 50.416 | 19.67 | 5.56 | 115 |
  | ss_hot | 1.5 ns | 9.95 | 9.98 | 9.95 | 49.964 | 17.34 | 2.29 | 150 |
  | ff_cold | 2 ns | | | | 50.352 | 10.08 | 2.78 | 209 |
  | ff_cold | 1 ns | 6.52 | 5.02 | 6.81 | 50.681 | 11.44 | 6.64 | 117 |
  | ff_cold | 1.5 ns | 5.93 | 5.84 | 5.79 | 50.372 | 11.24 | 6.33 | 169 |

  Both miss the 0.2 ps by a factor of 20 or more, and the code-0 repeat grew at tt and ff_cold, so
  the INL run keeps its 2 ns slot. Two causes showed in the 1.5 ns run at tt.
  - The pi output's own crossing, read 0.55 to 0.6 ns after a change, lay up to 2.3 ps from the
    2 ns run in the middle of each quadrant. Read about 1.1 ns after the change (the odd codes) it
    lay within 0.5 ps.
  - The clock buffer adds its own history. Where the pi crossing agreed, clk still moved by up to
    2 ps, and at ss_hot, where the buffer takes 0.50 ns, the second edge of each code came after
    the next change and moved by up to 10 ps.

  The 2 ns run reads each clk edge 1 to 2 ns after its change, which leaves the pi crossing about
  1 ns to settle, half a period to the other crossing and the buffer's delay before the next
  change. A slot that keeps the edges within 0.2 ps is therefore not much shorter than 2 ns. The
  run's shorter length also matters, because the clock buffer's 75 ns input coupling then settles
  over fewer codes, and the early codes would differ from the 2 ns run even with every code
  settled.

- **Delay run timed in one divider state.** With a 2 ns hold, adjacent delay codes were timed in
  alternate states of the demux's four-cycle divider, so every step carried part of the divider's
  pattern. Each code is now held for 4 ns, four cycles of clk_d, and timed on the second cycle
  after its step (clk_d behind a clkb fall near 1.4 ns, clkb_d behind a clk fall near 1.9 ns),
  because the first cycle still read up to 0.8 ps off the same state four cycles later and the
  second within 0.24 ps (scratch run holding codes 32 to 63 for 6 ns each, tt and ss_hot). The mean
  of the four states would need a hold of at least five cycles, so one state costs less. We expect
  one state to sit a nearly fixed offset from the four-state mean, within about half the pattern's
  1 ps peak to peak, which the range and steps would not see. That offset was not checked over
  every code.

  The delay run's figures (schematic, scratch script calling the run function with the 2 ns INL
  run's figures of the same corner files, 16 ps step limit, one ngspice thread, a shared machine),
  against today's 2 ns delay run and the old stepped run. The alternation is the mean step into odd
  codes less the mean step into even codes, for clk_d and then clkb_d.

  | corner | run | ckdelay_range_ps | ckdelay_step_max_ps | ckdelay_step_min_ps | table range (ps) | table largest step (ps) | behind clk_e at code 0 (ps) | duty (%) | alternation (ps) | CPU s |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt | old stepped | 248.21 | 4.80 | 2.99 | 248.24 | 4.73 | 13.00 | 49.28 to 51.74 | -1.23, 0.30 | 634 |
  | tt | 2 ns delay | 248.12 | 4.91 | 3.01 | 248.17 | 4.77 | 12.84 | 49.45 to 51.53 | -0.80, 0.14 | 163 |
  | tt | 4 ns delay | 248.38 | 4.51 | 3.20 | 248.40 | 4.50 | 13.18 | 49.48 to 51.54 | 0.27, 0.35 | 249 |
  | ss_hot | old stepped | 287.79 | 7.99 | 2.06 | 288.88 | 6.99 | 16.04 | 49.64 to 54.65 | 1.13, -0.71 | 613 |
  | ss_hot | 2 ns delay | 287.20 | 7.57 | 2.69 | 287.30 | 7.52 | 16.46 | 49.96 to 54.11 | -1.73, -0.64 | 177 |
  | ss_hot | 4 ns delay | 287.46 | 6.76 | 3.30 | 287.56 | 6.73 | 16.15 | 50.01 to 54.08 | -0.33, -0.33 | 236 |
  | ff_cold | old stepped | 204.39 | 4.35 | 1.81 | 204.56 | 4.21 | 10.96 | 48.74 to 50.77 | -0.72, 0.58 | 676 |
  | ff_cold | 2 ns delay | 204.98 | 4.39 | 1.50 | 205.01 | 4.36 | 10.56 | 48.96 to 50.33 | -0.63, 0.08 | 205 |
  | ff_cold | 4 ns delay | 204.99 | 4.00 | 1.85 | 205.02 | 3.95 | 10.88 | 48.97 to 50.34 | 0.36, 0.34 | 297 |

  The old stepped run's CPU seconds cover its whole run, clk edges included. Against the 2 ns delay
  run the clk_d table moved by up to 0.84, 1.69 and 1.11 ps at tt, ss_hot and ff_cold and the
  clkb_d table by up to 0.38, 0.31 and 0.93 ps, with the duty table within 0.28 %. The error
  clocks moved by less than 0.41 ps. The largest step fell at every corner, by 0.81 ps at ss_hot,
  and the least step rose, so the divider had been widening both. The two clocks now alternate
  alike, which leaves about 0.3 ps to the line's bit 0.

  The run now costs 59 to 92 CPU s more a corner. With the INL run, the interpolator and delay
  line take 485, 432 and 506 CPU s at tt, ss_hot and ff_cold, against 399, 373 and 414 s before,
  which leaves no room in the model part's 450 s for the sweep, DAC tables, front end and RTL.

- **Decision sweep cut to 25 offsets.** The sweep deck ran 35 offsets 3 ps apart at every corner
  (31 around the aim, widened by half the distance between the data and error clocks) and took
  204 to 281 CPU s. It now runs 25 offsets 2.5 ps apart, from 36 ps before to 24 ps after the aim,
  with no widening. Every decision at the three corners flipped between 24 ps before and 6 ps
  after the aim, and the interpolator run's clk edge, from which the extraction aims, lay 4.7 ps
  off this deck's at tt, so the window leaves at least 12 ps on either side.

  A 3 ps sweep resolves a decision instant only to about half a step, and the fine sweep we compare
  against (0.25 ps steps, data and error slicers in separate runs) moves by 0.5 ps with the time
  steps alone. A 0.2 ps proof is therefore not possible on this deck, and we accepted a cut when,
  at tt, ss_hot and ff_cold:
  - each of the four decision delays lies within 1.81 ps of the fine sweep, the worst of the 3 ps
    sweep at any corner,
  - the mean distance of the four from the fine sweep is no more than the 3 ps sweep's at that
    corner plus 0.25 ps,
  - the cal offsets lie within 0.5 mV, the sweep's clock delay within 0.3 ps and the duty within
    0.1 % of the 3 ps sweep.

  Every run below is the sweep deck alone on the schematic (`decision_sweep`) with the corner's
  header and the cell netlist, aimed from the clock edges of a short run of the same deck, at boost
  4, with other runs on the machine. After the change the model bench ran once at tt
  (`signoff sim signoff/jeweleye.toml model --corner tt`), aimed from the interpolator run. Its
  sweep took 198 CPU s (257 s for the 35 offsets in the extract bench at tt) and gave decision
  delays of 299.25, 299.13, 281.50 and 281.25 ps, 0.85 to 1.32 ps from the fine sweep, with cal
  offsets of 0.413 and 0.429 mV. The model bench at ss_hot and ff_cold and the lane bench were not
  rerun.

  Decision delays from clk in ps:

  | corner | slicer | fine sweep | 35 offsets, 3 ps | 25 offsets, 2.5 ps |
  |---|---|---|---|---|
  | tt | data ev | 300.10 | 298.87 | 301.12 |
  | tt | data od | 300.44 | 302.25 | 298.87 |
  | tt | error ev | 282.45 | 283.75 | 283.12 |
  | tt | error od | 282.12 | 280.87 | 281.00 |
  | ss_hot | data ev | 401.19 | 400.75 | 402.00 |
  | ss_hot | data od | 401.15 | 400.50 | 401.62 |
  | ss_hot | error ev | 383.52 | 382.87 | 384.25 |
  | ss_hot | error od | 383.96 | 382.62 | 384.12 |
  | ff_cold | data ev | 233.23 | 234.37 | 232.87 |
  | ff_cold | data od | 233.07 | 231.87 | 233.00 |
  | ff_cold | error ev | 219.21 | 219.25 | 219.75 |
  | ff_cold | error od | 218.80 | 219.75 | 217.87 |

  The sweep's clock delay is clk_d behind clk in ps, ev and od, and the clk edge is its mean phase
  from ck0 over the swept cycles. Distances are to the fine sweep, mean and worst of the four.

  | corner | CPU s before | CPU s after | distance before (ps) | distance after (ps) | cal before (mV) | cal after (mV) | clock delay before | clock delay after | duty before (%) | duty after (%) | clk edge before | clk edge after |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|
  | tt | 233 | 158 | 1.39 / 1.81 | 1.10 / 1.57 | 0.413, 0.424 | 0.413, 0.429 | 267.35, 267.39 | 267.37, 267.36 | 49.980 | 49.975 | 737.59 | 737.72 |
  | ss_hot | 204 | 131 | 0.77 / 1.34 | 0.54 / 0.81 | 0.699, 0.660 | 0.731, 0.685 | 348.54, 348.53 | 348.80, 348.80 | 49.820 | 49.822 | 887.95 | 888.21 |
  | ff_cold | 281 | 185 | 0.83 / 1.20 | 0.47 / 0.93 | 0.338, 0.361 | 0.353, 0.350 | 209.26, 209.27 | 209.23, 209.27 | 50.198 | 50.199 | 630.11 | 630.20 |

  The sweep is still above the 100 CPU s a corner we wanted. We tried the following and kept none:
  - 21 offsets 3 ps apart over the same window took 161, 138 and 218 CPU s, but its mean distance
    at ss_hot was 1.07 ps against 1.02 ps allowed.
  - 25 offsets 2 ps apart, from 30 ps before to 18 ps after the aim, took 145, 119 and 196 CPU s and
    met every limit but the sweep's clock delay at ss_hot (0.43 ps). The delay of clk_d behind clk
    wanders by about 1 ps from cycle to cycle with the decisions around it (347.5 to 349.6 ps at
    ss_hot), so its mean depends on where the flips sit in the window. The 2.5 ps window met the
    limit there with 0.27 ps, which is little margin.
  - A bench driver in place of the pi took 74 to 77 CPU s for 21 offsets. Two antiphase sines, with
    the pi's common-mode second harmonic and differential third harmonic added, drove the clock
    buffer through the kit's 700 ohm load resistors and the pi's output capacitor. A 6 ns run of
    the clock buffer alone (about 1 CPU s) trimmed them to the pi's code-0 output, which matched
    to 1 mV of swing and 0.15 ps of crossing at tt and ss_hot, and the clk edge stayed within
    1.3 ps. The cal reading
    moved by 1.56 mV at tt, because the pi's units also load and kick vbn (with the whole pi back on
    vbn and its outputs on dummy loads it came back within 0.06 mV). Without the pi's clock sources
    the deck also took other time steps, and the sweep's clock delay moved by 3.8 ps at ss_hot with a
    20 ps step limit. With 10 ps it stayed within 0.07 ps at ss_hot but moved by 1.2 ps at tt.
  - One unit of weight 32 in place of the 32 units at code 0 took 60 CPU s at ss_hot, but put the
    clk edge 13 ps early. The kit's threshold shift and model bins depend on the device width, so a
    merged unit is not the same device.
  - A bisection in one transient (`stop when time`, `resume`, `alter` on the driver's PWL) took
    171 CPU s at tt instead of 233 s and put the decision delays 0.65 to 1.41 ps from the fine
    sweep. The pulse before each probe moved the probe's crossing by up to 2 ps.

  A shorter start was not tried. The clock buffer first toggles about 5.4 ns into the run at
  ss_hot and cal is read from 6 ns, so the first swept cycle could move by about 1 ns at most.
- **ngspice control traps met in the bisection.** `compose` reads its values as one expression,
  so `1e-8 -0.4` is a difference and a continuation line is a sum. Each value must be bracketed
  and the vector kept on one line. A PWL altered in a paused run sets no breakpoints of its own,
  so the run steps across its corners unless a stop is placed on each. `$&` prints six
  significant digits, which is 0.1 ps at 10 to 40 ns. `meas` works in a paused run, and a
  `stop when time` condition fires once.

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

- **Logic bench in one Verilator simulator.** The logic bench took 432 CPU s for 330,909 words in
  the CI run of ec9b284, against 200. We made three cuts, none of which moves a word of any case.
  Every figure here is from the bench plant, on this machine with a load average of 6 to 9 on
  its 8 cores.

  - The closed loops run in Verilator instead of Icarus. Over a 3000-word run of the long
    channel at +200 ppm (training off) every column of the trace, the words among them, is the
    same in both, and the run cost 4.05 CPU s against 5.19, with 1.91 against 2.32 for a
    200-word run. The build costs 22 to 28 CPU s against 0.2. The reset test stays in Icarus,
    because Verilator has no unknown state to find. A build without C++ optimisation took 16 CPU s
    but ran 24,000 words at 0.55 CPU ms a word against 0.41, so it was dropped.
  - The plant looks up its thresholds, delay lags and tap indices once and skips the zero
    padding of its symbols. Over 16,000 words in four plants (long at +200 ppm, long at -250 ppm
    with 40 ps pp of PJ, short and long at 0 ppm, with random codes and trims and cal asserted
    now and then) the decisions and the phase history are bit for bit the same as before, at
    0.254 CPU ms a word against 0.300.
  - Every closed loop of the bench runs in one simulator, which restarts the clock in reset for
    each loop, instead of starting a simulator for each (about 2 CPU s each, over 40 of them).
    On the whole bench every case printed the same figures both ways, and the bench took
    141.7 CPU s against 236.3 s for 361,040 and 359,040 words (one case ran 2,000 words longer in
    the served run). The tests run two loops both ways, the second on another channel.

  | run of the logic bench (`signoff sim signoff/jeweleye.toml logic`) | words | CPU s |
  |---|---|---|
  | CI run of ec9b284, Icarus, a simulator a loop | 330,909 | 432 |
  | this machine, same simulators, the RTL with its settling run | 367,750 | 435.7 |
  | Verilator and the plant cut, a simulator a loop | 359,040 | 236.3 |
  | Verilator, the plant cut, one simulator | 361,040 | 141.7 |
  | the same after the plant's offset sign and limiting of the summed pulses | 360,490 | 156.0 |
  | the same with the training's word allowance at 16,000 | 364,490 | 179.3 |

  Two runs of the same code and words cost 156.0 and 166.5 CPU s, so the machine's load moves
  the figure by several percent. The training's settling run added about 2,000 words to each
  trained lock, and the switched-input cases 5,500 to 7,500 more, so the bench simulates 10 %
  more words than in ec9b284. No case was shortened. The model bench's and lane's closed loops keep Icarus, with a
  simulator each, because a Verilator build costs more than their 15,000 to 26,000 words save,
  and they gain the plant cut alone. The model bench's RTL on the plant at tt is under "Model
  bench after the logic changes" below. ss_hot and ff_cold were not run, and the plant cut was
  proved on the bench plant, not on the corners' extracted plants.

- **Model bench's closed loops in one Verilator simulator.** The model bench's seven closed loops
  (the lock run and the six tracking runs, 111,183 words at tt) now run one after another in one
  Verilator simulator, as the logic bench's do, in place of two Icarus simulators side by side. On
  the plant of a model bench run at tt (schematic block benches) every column of all seven traces
  is the same in both simulators. The model bench at tt spent 107.8 CPU s in its loops with Icarus
  and 97.3 with Verilator, its build included, in two runs of the same code on the loaded machine.
  The lane's single acquisition run keeps Icarus, where the build would cost more than it saves.

- **Model bench after the logic changes.** The model bench at tt (`signoff sim
  signoff/jeweleye.toml model --corner tt`, schematic block benches, on two cores of the loaded
  machine) ran with the settling run, the new search starts, the plant's offset sign and the
  plant cut. Its seven closed loops (RTL in Icarus on the corner's plant, a simulator each) took
  95.7 CPU s, against 108 in the CI run of ec9b284, while each
  trained run simulated about 3,000 words more. The whole bench took 652.7 CPU s (extraction
  555.4, of which the INL and delay runs 325.4, the sweep 118.7, the DAC tables 66.5 and the
  front end 44.0). Because the RTL changed in the same step, its figures moved for that reason
  and not through the plant cut, which leaves every decision as it was:

  | figure (model bench, tt) | CI run of ec9b284 | after |
  |---|---|---|
  | timing margin, long / short channel (UI) | 0.239 / 0.294 | 0.2459 / 0.2925 |
  | dlev span margin (mV) | 370.3 | 370.3 |
  | lock words, long channel, 0 ppm | 256 | 256 |
  | trained code, long channel, 0 / +200 / -200 ppm | 16 / 17 / 15 | 15 / 17 / 17 |
  | trained code, short channel, 0 / +200 / -200 ppm | 39 / 40 / 39 | 39 / 40 / 41 |
  | mean sampling phase less the bathtub centre, long / short (ps) | -8.2 / -4.4 | -7.1 / -5.4 |
  | training words, fewest and most of the six runs | 8741 and 9541 | 10988 and 13341 |
  | lock words of the six runs, long 0 / +200 / -200, short 0 / +200 / -200 ppm | not listed | 256 / 1088 / 1024, 960 / 832 / 896 |

  ss_hot and ff_cold were not run, nor the lane bench, whose model part runs the same RTL.

- **CI over its 35 minutes (open).** The whole CI run of 686a5ff took 3211 s on 8 cores. We cut
  the stepped interpolator run's load to the demux cells on its clocks (a third of that run), moved
  the delay line's rows onto the model bench's stepped run so that the ckdelay bench (about
  1000 CPU s a corner) no longer runs in CI, and let pytest run beside signoff. The lane's own
  simulator settings could not be made cheaper (see "Lane"). In the CI run of f2494b7 the rows of
  the specification took 2415 s, the three lanes 2218 to 2412 s each (about 1000 CPU s of model
  part and 1170 to 1220 CPU s of transistor lane), and the planted faults 1914 s more,
  because the DAC slip reruns the model bench at all three corners (940 to 990 s each, two at a
  time, then the third). The whole run took 4340 s.

- **Demux bench over its CPU budget.** The bench simulated 188 ns a corner. Code 0 took 124 ns,
  as long as the 116 setup trials of its one replica flip-flop, and code 63 took 64 ns. The run
  cost 619, 584 and 644 CPU s at tt, ss_hot and ff_cold against a budget of 300. We made three
  cuts.

  - The second flip-flop on the replica's late chain was there only as load. It now runs the
    second half of the trials, so each cycle serves two trials and the chain's load is unchanged.
    The leads (370 ps down to -205 ps in 5 ps steps) and the two reference trials are as before,
    and code 0 now takes 64 ns.
  - Code 63 is timed on 37 cycles instead of 55. The level pattern skips 60 cycles at the code
    step, a whole number of the 12 cycles over which byte position and slow decisions repeat, so
    the timed cycles are pattern cycles 128 to 164 with the levels they always had.
  - The slicer inputs and the replica data are B sources. The pwl V sources set about ten
    breakpoints a nanosecond, and the run spent about 40 % of its time points on them.

  The run is now 110 ns with 5522 time points at tt (15733 before).

  | corner | CPU s before | CPU s after |
  |---|---|---|
  | tt | 619 | 285 |
  | ss_hot | 584 | 247 |
  | ff_cold | 644 | 286 |

  Figures from the demux bench on the schematic, no mismatch, before and after:

  | figure (ps) | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | flop setup time | 87.7 to 87.5 | 116.7 to 118.0 | 65.8 to 71.9 |
  | even spare, code 0 | 260.4 to 258.1 | 192.7 to 193.3 | 369.9 to 305.9 |
  | odd spare, code 0 | 200.4 to 200.7 | 114.5 to 115.4 | 263.1 to 249.0 |
  | retimed spare, code 0 | 267.4 to 268.7 | 174.3 to 173.8 | 330.3 to 323.2 |
  | even spare, code 63 | 270.8 to 254.0 | 195.1 to 193.2 | 371.2 to 367.5 |
  | odd spare, code 63 | 210.9 to 205.9 | 124.3 to 119.6 | 260.9 to 258.3 |
  | retimed spare, code 63 | 266.5 to 266.1 | 164.7 to 165.1 | 329.9 to 323.6 |
  | even hold, code 0 | 454.7 to 456.5 | 442.4 to 442.6 | 466.4 to 465.5 |
  | odd hold, code 0 | 324.3 to 326.2 | 270.4 to 269.9 | 364.1 to 369.8 |
  | retimed hold, code 0 | 405.6 to 405.4 | 372.7 to 372.2 | 423.3 to 424.8 |
  | even hold, code 63 | 200.0 to 202.8 | 145.2 to 144.7 | 258.8 to 263.1 |
  | odd hold, code 63 | 141.6 to 144.6 | 51.9 to 52.1 | 214.4 to 216.8 |
  | retimed hold, code 63 | 400.9 to 402.2 | 358.8 to 361.9 | 422.2 to 422.6 |
  | setup_spare_ps (row) | 200.4 to 200.7 | 114.5 to 115.4 | 260.9 to 249.0 |
  | least_hold_ps (row) | 141.6 to 144.6 | 51.9 to 52.1 | 214.4 to 216.8 |
  | slicer_delay_max_ps | 359.0 to 367.0 | 465.2 to 467.2 | 266.9 to 281.3 |

  Every capture is still timed at both codes, both rows pass at every corner, and the bytes
  checked (42 before, 22 now) still match the slicers' decisions with no error. Clock delays moved
  by less than 0.7 ps, duty by less than 0.03 %, and the ckdelay and ckbuf power by less than
  0.1 %. The demux power is averaged over a shorter stretch of data and moved by up to 4 %.

  The tolerance of 1 ps is not met. Every timing figure above moved by more than 1 ps at one
  corner or more, the worst by 64 ps (even spare at code 0, ff_cold), and the ff_cold setup time
  moved by one trial step. The spares are set by decisions 1 or 4 mV from 0 V on slicers whose
  own thresholds at code 32 lie a few millivolts from 0 V (4.39 mV at ss_hot), so the slowest
  decisions resolve from a fraction of a millivolt and their delay follows the integration error
  of the regeneration. In the old deck, at tt and ff_cold, the other phase's input corners fell
  20 to 190 ps after each slicer's sampling edge, while a slow decision was still regenerating,
  and gave it short time steps. The B sources took those away. The old deck is not repeatable to 1 ps either. A pwl source on a node of its own, which
  changes nothing but the time steps, moved the least hold by 1.2 ps and the even spare at code 0
  by 1.3 ps at tt. A mixed deck (pwl slicer inputs, B replica sources, two replica chains, 92 ns)
  took 343 CPU s at tt, so the budget cannot be kept with the breakpoints. A bench that times
  decisions this close to the threshold needs its time step held short around the sampling
  edges, or its figures will not repeat.
- **Slicer mismatch samples over their CPU budget (open).** Each sample ran one operating point
  for the trim pin level and 20 transients of 3.52 ns, each from its own operating point: eight
  for the raw offsets, six for the trim search and six for the residual offset. Two of them
  repeated a circuit already simulated. The trim search's first trial (code 32, zero offset) is
  the first raw step, and the residual search's first step (zero offset at the final code) is the
  trial that kept that code. Both decisions are now taken from those runs, and the supply for the
  trim pins is read from the first transient. A sample now runs 18 transients and nothing else.

  | corner | CPU s before (20 samples) | CPU s after |
  |---|---|---|
  | tt | 604 | 539 |
  | ss_hot | 510 | 510 |
  | ff_cold | 682 | 633 |
  | all | 1796 | 1682 |

  Every one of the 60 samples gives the same raw offset, error slicer offset, trim code and
  trimmed offset as before (slicer bench, schematic, mismatch samples 1 to 20 at each corner). The
  cut removes about 11 % of ngspice's iterations (ss_hot sample 3 went from 26,846 to 23,801),
  but CPU time on this shared machine moves by more than that. Run back to back, that sample
  took 30.6 and 26.0 CPU s before and 27.1 and 26.5 s after, so the ss_hot run shows no gain.
  The budget of 1000 CPU s is not met, and the runs here cost 45 % more than the 1240 CPU s listed
  under Budgets in the architecture. Two more cuts were tried and dropped:

  - Reading the decision at the second rising clk edge (2.52 ns runs) cut a quarter of the
    iterations, but the data slicer's raw offset moved by 1 mV in all six tt samples tried and
    two of their trim codes changed, because the ckbuf is still settling then.
  - Going straight to gmin stepping (option noopiter) saved 7 % of the iterations of tt sample 1,
    whose operating points all need gmin stepping, but other samples converge directly on most of
    their runs (tt sample 7 needed gmin stepping once in 21), and the transients were no longer
    bit for bit the same.

- **Slicer mismatch samples: shorter searches and transients (open).** Each sample ran 18
  transients of 3.52 ns, and the decision of the third clk edge was read at 3.5 ns. Four cuts
  now take it to about 12.8 transients, most of them stopped at the decision:

  - The raw bisections skip their second step. It tries 64 mV on the far side of zero from the
    first step, and it reads back towards zero for both slicers whenever both offsets come out
    within 56 mV, 8 mV clear of it. The later steps then pair the same test offsets as before.
    A sample with either offset at 56 mV or beyond runs both bisections again with every step.
  - The trim search starts from the raw offset. seq's successive approximation keeps the highest
    code that reads ones at zero offset. The bench now finds that code as the boundary between a
    code that reads ones and the next one up that reads zeros, starting at the code that the raw
    offset predicts at 4.5 mV a code and stepping 1, 2 and 4 codes away before it bisects. With a
    monotonic trim DAC this is the same code, and every code tried is the same circuit as a trial
    of the old search. It takes about 2.3 transients where the old search took 5.
  - The residual search looks for the same 0.75 mV step of the old bisection's grid, trying 3, 6,
    12 and 24 mV below zero before it bisects, since the residual lies within one trim step of
    zero. About 3.5 transients where the bisection took 5.
  - Each transient stops at the decision. It is paused by point count in the precharge before
    the third edge, and stops are then armed on clk high, both StrongARMs regenerated and both
    output latches agreeing with them. Up to the stop the run follows exactly the time steps of
    a full run (checked point for point on tt sample 20), and the latches hold what q gives at
    3.5 ns. At tt the stop comes about 0.5 ns before the end of the run.

  The raw bisections keep the pairing of data and error test offsets in every run they simulate,
  because the two slicers share the CTLE output and a decision near threshold can depend on the
  other slicer's test offset (see the Slicers section).

  We ran the old and the new deck back to back on samples 1 to 5 of each corner, one run at a
  time with the machine's other 7 cores busy (load about 8), and the new deck alone on all 60
  samples the same way (slicer bench, schematic, the CI run's corner files and seeds):

  | corner | old deck, samples 1 to 5: CPU s / iterations | new deck, samples 1 to 5: CPU s / iterations | new deck, 20 samples: CPU s |
  |---|---|---|---|
  | tt | 86.3 / 123,091 | 59.3 / 70,269 | 264.0 |
  | ss_hot | 83.2 / 108,337 | 59.3 / 74,304 | 216.8 |
  | ff_cold | 106.4 / 146,140 | 70.3 / 89,124 | 269.1 |
  | all | 275.9 / 377,568 | 188.9 / 233,697 | 749.9 |

  The new deck takes 0.68 of the old deck's CPU time and 0.62 of its iterations. A sample runs
  12.6, 13.0 and 12.8 transients on average at tt, ss_hot and ff_cold, against 18. At ss_hot about
  three transients a sample run to 3.52 ns, because a latch that falls to 0 finishes after clk
  has fallen and no stop is met. The stops save fewer iterations than the shorter searches, and
  on tt sample 1 they cut only about 5 % of the CPU time (11.2 and 11.7 CPU s against 11.7 and
  12.3 without them, back to back). The operating points are about a fifth of the analysis time
  in samples that need gmin stepping (2.4 of 12.6 s at tt sample 1) and are not cut.

  Run through signoff one sample at a time (`signoff sim signoff/jeweleye.toml slicer --corner
  C -j 1`), the three corners took 254, 247 and 264 CPU s at tt, ss_hot and ff_cold, 765 in all
  with signoff's own work, and every sample and row came out as below.

  Here the 60 samples took 750 CPU s against 1000. The old deck takes 1.46 times as long as the
  new one, and in the CI run of acc6b0b it took 1682 CPU s, so at that run's load the new deck
  would take about 1150 CPU s. The budget is met on this machine at this load but not yet shown
  in CI.

  Every one of the 60 samples gives the same raw offset, error slicer offset, trim code and
  trimmed offset as the CI run of acc6b0b, so the rows are unchanged: raw sigma 15.808, 17.331 and
  16.401 mV, error slicer sigma 22.393, 24.392 and 22.189 mV at tt, ss_hot and ff_cold, and the
  worst trimmed offset 9.375 mV (ss_hot sample 5). The tests run the deck's searches on ideal
  comparators against seq's bisections and successive approximation. Tried and dropped:

  - Stops with a time condition (`stop when time > 2.45n ...`) to skip the first two edges.
    ngspice places a breakpoint at that time, which changes the time steps from there on. Figures
    of 14 of the 60 samples moved by 1 mV (0.75 mV for trimmed offsets), and two trim codes
    changed (tt sample 14 from 39 to 38, ff_cold sample 7 from 34 to 35), for 1035 CPU s in all.
  - KLU for the transients. It saved 4 % on the first runs of tt sample 1, and the time steps
    changed (198 points to the stop instead of 201), so it was not carried on.
  - Limiting the vectors kept (`save`) to the eight that the searches read. No change in CPU
    time on tt sample 3.
  - The CTLE with cal asserted as a fixed source. Its output carries both slicers' kickback,
    which the raw offsets depend on, and no ideal source may stand between the blocks.
  - Holding the operating point between transients. ngspice builds every transient's operating
    point from the devices' initial junction guesses, and uic would start from zero node
    voltages, so no way was found that keeps the time steps.

- **Slicer mismatch samples settled: CPU up (open).** The samples now run one transient each,
  which waits for the trim refs to settle before any reading (see "Slicers"). A sample simulates
  69 to 105 clock cycles: 45 to 66 of settle and 24 to 39 of readings. The e60f945 deck ran 11 to
  22 transients of up to 3.5 ns. Both decks were run through signoff on this machine one corner
  at a time (`signoff sim signoff/jeweleye.toml slicer --corner C -j 2`, schematic, load average
  7 to 9 on its 8 cores), with user and system CPU seconds:

  | corner | e60f945 deck (CPU s) | settled deck (CPU s) |
  |---|---|---|
  | tt | 387 | 686 |
  | ss_hot | 424 | 631 |
  | ff_cold | 460 | 843 |
  | all | 1271 | 2160 |

  The figures moved as listed under "Slicers", because the old ones were early readings. The
  budget of 1000 CPU s is not met, and the settle alone costs more than it. Cuts tried on the
  settled deck and not kept:

  - The settle at reltol 1e-3, with 1e-4 restored for the readings: 13.4 and 15.6 CPU s against
    20.1 and 24.4 on tt samples 1 and 14 (30-cycle settle, codes held two cycles), but the raw
    offset of tt sample 14 moved from -24.5 to -28.5 mV and its trim code from 37 to 38. The refs
    settle to another state at the looser tolerance and must settle again at the tighter one.
  - A fixed settle of 30 cycles: the same figures as the settle rule on tt samples 1, 10, 11 and
    12, but -46.5 mV against -43.5 mV on ss_hot sample 1.
  - Trim codes held two cycles instead of three: the trimmed offset of tt sample 1 moved from
    1.875 to 0.375 mV.

  One cut was kept: the settled deck now saves only the six vectors that its searches read. Run
  side by side on the same sample, the two decks took 32.5 against 34.7 CPU s (tt sample 1),
  32.9 against 36.2 (ff_cold sample 5) and 28.3 against 38.9 (ff_cold sample 9). All 60 samples
  then gave the same raw offsets, error slicer offsets, trim codes, trimmed offsets and settle
  and reading cycle counts as before the cut (slicer bench through signoff, schematic, the same
  corner files and seeds). The whole run took 660, 607 and 673 CPU s at tt, ss_hot and ff_cold,
  1940 in all against 2160, with the machine at a load average of 6 to 7 against 7 to 9 before,
  so part of that difference is the load.

  A looser settle rule was not tried, since 2.5 mV of common mode left at ss_hot moved a raw
  offset by 3 mV. The next levers are refs whose common mode settles in a few cycles (a circuit
  change) or a run that starts the refs at their periodic state, for example from a short first
  run and an initial condition, which was not tried.
- **Stepped pi run split in two.** The old stepped run took 634, 613 and 676 CPU s at tt, ss_hot and
  ff_cold on a shared machine. The INL run took 236, 196 and 209 s and the delay run 163, 177 and
  205 s on the same corner files, 399, 373 and 414 s together, which is still above the 170 s a
  corner that the model part's budget needs. The INL run still steps 129 windows of 2 ns and the
  delay run 64, so a shorter slot is the next lever. See "Model extraction" for the figures.
- **No shorter slot for the INL run, and a longer hold for the delay run (open).** A 1 ns slot
  (115 to 123 CPU s) and a 1.5 ns slot (150 to 169 CPU s) moved the INL run's edges by 4.4 to
  10.3 ps, so the INL run keeps 2 ns and its 196 to 236 s. The delay run now holds each code for
  4 ns to stay in one divider state and takes 236 to 297 s instead of 163 to 205 s. Both are in
  "Model extraction". In a model bench run at tt (`signoff sim signoff/jeweleye.toml model
  --corner tt`, schematic) the two runs took 469 CPU s and the whole model part 1029 s, and the
  delay rows came out as in the scratch run (range 248.38 ps, largest step 4.51 ps, no reversed
  step). ss_hot and ff_cold were not run through the model bench.
- **CI still over its CPU and wall-time budgets (open).** The whole CI run on a clean clone of
  ec9b284 passed (SIGNOFF OPEN, exit 0) in 3333 s of wall time on 8 cores: 1990 s for the rows and
  1333 s for the planted faults. Its CPU line read 0 s, because `.ci/run` took bash's `times`
  through a pipeline, whose subshell has no children; `.ci/run` now reads it in its own shell and
  fails when it cannot. The benches' own figures in that run, each with every core busy, against
  the budgets of the architecture:

  | work | tt | ss_hot | ff_cold | budget |
  |---|---|---|---|---|
  | model bench, CPU s (INL and delay runs, sweep, DAC tables, front end, RTL) | 998 (532, 182, 104, 69, 108) | 907 (484, 159, 100, 61, 100) | 1031 (541, 203, 107, 62, 116) | 450 |
  | lane's model part, CPU s | 799 | 738 | 866 | 450 |
  | transistor lane, CPU s (322 bits, 256 / 256 / 272 compared) | 1047 | 999 | 1074 | 800 |
  | demux bench, s of wall time | 332 | 239 | 313 | 300 |
  | lane bench, s of wall time | 1910 | 1797 | 1989 | |

  The 60 slicer samples took 1753 s of wall time in all (budget 1000 CPU s) and the logic bench
  444 CPU s for its 28 cases (budget 200). In the CI run of f2494b7 the model part had taken 1214,
  1142 and 1277 CPU s and the transistor lane 1170 to 1220, so the model part fell by about a fifth
  and the transistor lane by about a tenth. Every figure of the runs above was taken with eight
  simulators on eight cores, where the same deck costs up to 45 % more CPU time than on a quiet
  machine (see the slicer entry above), so these figures do not compare with the architecture's
  table one for one. The wall time is set by the longest lane (1989 s) and then by the faults'
  three model benches, which run side by side after the rows.

  With `.ci/run` mended, the same CI on a clean clone of acc6b0b passed in 3165 s of wall time
  (rows 1952 s, faults 1207 s) and 14,666 CPU s (user 14,559 s, system 107 s), against 9,500 CPU s.

- **INL and delay runs: held stand-ins and the lane's tolerances (open).** In the CI runs of ec9b284
  and acc6b0b the two runs took about 500 CPU s of the model bench's 1000 at tt, against 450 s for
  the whole model part. We cut devices from the delay run and Newton iterations from both runs,
  and left their time lines as they were, because a shorter INL slot or delay hold had already
  moved the figures by picoseconds (entries above).
  - The delay run's four slicers are held stand-ins at DAC code 32. Each DAC unit source is wired
    straight to the reference its switch steers it to, and the 12 switches, 12 bit complements and
    the fixed unit's switch of each slicer are left out (100 transistors). Every device on the
    clock pin and in the StrongARM core is unchanged.
  - The error slicers' copy of the line is held at code 0. Its code buffers are left out, its bank
    gates are tied to vss, and the MOS capacitor behind each open switch is left out, while the
    switch itself stays on the line (68 transistors).
  - Both stand-ins are written from the cells' own netlists at every run, so a change to the slicer
    or the line carries over. A cell without the expected switches, complements or capacitors
    stops the run. The delay deck went from 585 to 417 transistors and 3288 to 2384 equations.
  - Both decks take the lane's abstol (1e-10) and vntol (1e-5). This took 3.6 to 4.7 % fewer
    iterations in the INL run and 1.4 to 3.2 % fewer in the delay run, on the same time points.

  We compared every figure against the previous decks on the same corner files (schematic, a
  scratch script calling `inl_run` and `delay_run` with the model bench's settings, one job and a
  16 ps limit, on the header and cell netlist of the model bench folder). The first five columns
  are the largest differences at any code, the last two are before and after:

  | corner | clk, clkb edge (ps) | clk, clkb fall (ps) | delay tables ev, od (ps) | copy tables (ps) | duty tables (%) | stepped duty (%) | clk_code0_repeat_ps |
  |---|---|---|---|---|---|---|---|
  | tt | 0.093, 0.085 | 0.080, 0.112 | 0.021, 0.018 | 0.028 | 0.005 | 50.078, 50.078 | 2.68, 2.69 |
  | ss_hot | 0.083, 0.049 | 0.054, 0.093 | 0.018, 0.024 | 0.028 | 0.007 | 49.920, 49.921 | 5.46, 5.49 |
  | ff_cold | 0.049, 0.041 | 0.041, 0.050 | 0.013, 0.012 | 0.025 | 0.003 | 50.352, 50.352 | 2.78, 2.78 |

  The delay rows, before and after:

  | corner | ckdelay_range_ps | ckdelay_step_max_ps | ckdelay_step_min_ps | reversed steps | behind clk_e at code 0 (ps) | duty (%) |
  |---|---|---|---|---|---|---|
  | tt | 248.38, 248.38 | 4.51, 4.51 | 3.20, 3.20 | 0, 0 | 13.18, 13.16 | 49.48 to 51.54, 49.48 to 51.54 |
  | ss_hot | 287.46, 287.46 | 6.76, 6.76 | 3.30, 3.29 | 0, 0 | 16.15, 16.14 | 50.01 to 54.08, 50.01 to 54.08 |
  | ff_cold | 204.99, 204.98 | 4.00, 3.99 | 1.85, 1.85 | 0, 0 | 10.88, 10.88 | 48.97 to 50.34, 48.97 to 50.34 |

  The INL at clk stayed at 5.93, 18.12 to 18.13 and 10.08 to 10.09 ps. The error clocks moved by
  less than 0.02 ps and the line's power by less than 0.01 %.

  CPU seconds of the INL and delay runs. Each corner's runs before and after were started side by
  side, so that both saw the same load, because CPU time on this machine moves by a third with the
  load (the same 16-code INL deck took 30.3 and 36.7 CPU s in two runs). The iterations are the
  same in every run of a deck.

  | corner | before: INL, delay, both | after: INL, delay, both | INL iterations | delay iterations |
  |---|---|---|---|---|
  | tt | 131, 186, 317 | 124, 110, 234 | 67,909 to 64,738 | 76,901 to 74,980 |
  | ss_hot | 147, 199, 346 | 142, 118, 260 | 63,926 to 61,623 | 72,377 to 71,344 |
  | ff_cold | 156, 216, 372 | 162, 144, 306 | 70,156 to 67,618 | 81,376 to 78,775 |

  In the first runs, two corners at a time under a heavier load, both runs together went from 563
  to 368, 533 to 320 and 559 to 300 CPU s. Afterwards the model bench ran once at tt on the new
  decks (`signoff sim signoff/jeweleye.toml model --corner tt`, schematic, a shared machine). It
  gave the same delay rows (248.38 ps, 4.51 ps, no reversed step) and an INL of 5.93 ps, and took
  264 CPU s for the two runs and 572 CPU s for the whole model part. The model bench at ss_hot
  and ff_cold and the lane bench were not rerun.

  The 200 CPU s we aimed at for both runs is not met. The INL run alone costs 124 to 196 s, because
  its 1664 interpolator transistors are solved at 17,591 time points that the 16 ps limit sets, and
  the changes of step, integration or device evaluation that would save more moved its edges too
  far. The delay run holds every code for four cycles to stay in one divider state, and a shorter
  hold cannot keep that state. Tried and dropped, each against the same runs:
  - Device bypass (`bypass=1`) moved the INL run's edges by up to 11.8 ps on codes 0 to 15 at tt.
    In the delay run it saved about a tenth of the time but moved the delays by up to 0.10 ps.
  - gmin of 1e-10 moved the INL edges by 2.1 ps. abstol 1e-9 with vntol 1e-4 took 8 % fewer
    iterations than the old settings (5 % with the lane's) but moved the edges by 0.13 ps on codes
    0 to 15 at tt, too much of the 0.2 ps for 128 codes at three corners.
  - A 24 ps step limit in the delay run took a fifth fewer iterations and moved the delays by
    3.3 ps (12 codes, tt).
  - Holding the slicers' output latches on the rails (their keepers left out) moved nothing, but
    saves only 16 transistors and would tie the stand-in to the deck's one decision, so it was not
    kept.

- **Transistor lane over its 800 CPU s (open).** We tried two cuts, kept one, and proved them on the
  transistor decks of the CI run of acc6b0b (codes, cells and header of each corner, schematic),
  rerun alone from a scratch script through the lane's own deck writer, one ngspice at a time on
  the shared machine.

  - A copy of the corner header whose models_fet.spice held only the families and bins that the
    cells, rx_lane and the DAC fixture's loads can select (31, 11, 12 and 1 bins of nfet_01v8,
    pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt, the other 18 families dropped) gave, at tt, a lane
    waveform file byte for byte the same as the CI run's, and cut ngspice's expansion and parsing
    from 35.6 and 18.7 s to 20.0 and 10.1 s. It was taken out again before it reached CI: in the
    model bench at ff_cold the short channel's front-end deck crashed ngspice (segmentation fault)
    on its second transient, after an alter of the boost sources, with the trimmed copy, and ran
    to its end with the kit's whole file (the same deck run both ways by hand). The crash was not
    traced, so no bench takes the copy.
  - The run stops 1 ns after the word clock edge of its last compared word (see "Lane"), so it
    simulates 158.7, 162.8 and 156.6 ns instead of 165.5 ns. Up to that stop the waveforms match
    the CI run's in every saved vector and every sample, but for the two points at the stop
    itself. The pauses at the word clock edges do not change the time steps.

  | corner | CPU s, CI run / after | time points | Newton iterations | bits compared | eye (mV) | eye at the slicers' phase (mV) | period means (mV) | energy (pJ/bit) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1053 / 715 | 20825 / 19972 | 79660 / 76359 | 256 / 256 | 449.21 / 449.21 | 433.542 / 433.536 | -0.861, 2.508 / same | 4.7480 / 4.7466 |
  | ss_hot | 998 / 656 | 20851 / 20511 | 73688 / 72468 | 256 / 256 | 562.29 / 562.29 | 546.112 / 546.112 | -0.307, 2.989 / same | 4.3121 / 4.3127 |
  | ff_cold | 1065 / 695 | 20831 / 19714 | 81630 / 77233 | 272 / 256 | 337.15 / 337.15 | 324.412 / 324.410 | -1.148, 2.167 / same | 5.1085 / 5.1090 |

  The figures after are the lane's own, from its figure code run on the new waveforms with the CI
  run's model part (corner.json and codes). The clk, clk_d, clk_e and word clock edges agree to
  0.000 ps, none of the 616 decisions a corner changes, no bit error is found, the d and err words
  still match the slicers, and the latency, sample offsets, period means and their model values
  are unchanged (24.37, 24.51 and 24.22 UI). The data slicers' phase is a median over the run, so
  it moved by 0.01 to 0.02 ps, and the eye at that phase by at most 0.006 mV, the model's eye by
  0.006 mV. ff_cold compares 256 bits where it had 272, because the
  run no longer reads a 17th word. The energy moves by at most 0.0014 pJ because it is averaged
  over a shorter run. The CPU times are not like for like: the CI runs had every core busy and
  spent 9.9 to 10.2 ms of device load an iteration, the runs after 6.9 to 7.3 ms with the machine
  at a load of 7 to 9. The cuts themselves removed 1.7 to 5.4 % of the iterations and about 25 s
  of set-up (the trimmed copy's, since taken out), so at the CI run's load the lane would take about
  950 to 980 CPU s a corner, and some 25 s more without the copy. Whether
  the next CI run meets 800 depends on its load.

  A whole lane bench at tt through `signoff sim` on this branch (model part and transistor lane,
  one core shared with another run for part of the time) met every row. Its model part wrote a
  corner.json byte for byte the same as the CI run's and found the same codes, its transistor lane
  took the same 19,972 time points and 76,359 iterations as the scratch run and printed the same
  figures, and it cost 798 CPU s of model part (800 in the CI run) and 856 CPU s of transistor lane.
  ss_hot and ff_cold were not run through the bench.

  Tried and dropped on the same decks:

  - A behavioural drive (a B source with `pwl(time, ...)` in place of the two pwl sources) took
    5046 time points to 40 ns at tt against 5031, with edges unchanged to 0.001 ps, so the drive's
    breakpoints cost nothing.
  - Behavioural trapezoid clocks, as in the pi bench, cut the time points to 40 ns at tt from 5031
    to 4293 and the iterations by about 11 %, but after the pattern arrives they moved clk by
    0.29 ps, clk_d by 0.52 ps and clk_e by 0.38 ps, and the slicer input by up to 1.0 mV (clkb by
    14.2 ps on the clock buffer's start-up edge), against 0.2 ps.
  - Holding all four clock sources at 1.5 V through the operating point, so that the pi starts at
    its running common mode, did not start the clock buffer earlier at ss_hot. Its first two clk
    edges came at 1.40 and 7.20 ns (0.65 and 7.34 ns before), and the first word clock edge at
    16.95 ns against 16.96 ns (25 ns run).
  - Comparing from the second word clock after the code step would save 8 ns a corner, but at
    ss_hot its first bit is taken at 21.4 ns, while the data clock phase still moves by 36.4 ps over
    the bits compared. tt and ff_cold would move by 3.7 and 0.8 ps.

- **Front end: slicer output latches left out of the pulse decks.** The pulse decks hold every
  slicer clock low, so each slicer's output latch and buffers (14 of its 59 devices) never move
  and sit behind outputs precharged to vdd. The decks now take copies of the two slicer cells
  without them, with q and qb on vss and their wires dropped. Each pulse run also stops 0.5 ns
  after the window it keeps (19.5 and 12 ns instead of 20 and 13 ns), and a later peak fails the
  window instead of passing. Both decks alone on the same corner files (schematic, a scratch
  script calling `front_end`, one core shared with other runs), before and after:

  | corner | CPU s before | CPU s after | worst pulse sample | main, pre and post cursors | zero of h1 | ac gain, relative | limiting swing (mV) |
  |---|---|---|---|---|---|---|---|
  | tt | 43.6 | 35.4 | 0.35 mV | within 0.07, 0.02 and 0.06 mV | within 0.10 ps | 1.8e-6 | 631.37, 631.35 |
  | ss_hot | 35.2 | 25.8 | 0.27 mV | within 0.12, 0.07 and 0.03 mV | within 0.07 ps | 1.3e-6 | 700.82, 700.82 |
  | ff_cold | 38.4 | 29.4 | 0.13 mV | within 0.03, 0.00 and 0.01 mV | within 0.05 ps | 2.2e-6 | 555.89, 555.89 |

  The worst sample is the largest difference at any point of the seven pulses' windows. The long
  channel's pulse at boost 4 gave a main cursor of 286.70 and 286.69 mV at tt, 382.41 and
  382.44 mV at ss_hot and 216.02 mV both times at ff_cold. We did not take these cuts:
  - One transient for the four long-channel pulses, with the boost code changed between them,
    would skip three of the four 9 ns flights down the trace, but the long pulse still holds
    1.3 mV 8 ns after its peak at tt, so each window would carry its neighbour's tail.
  - The ac runs cost about 0.5 CPU s a code. Only code 2 is never read by the model, and only while
    the transient pulses keep their codes, so all 16 stay. Fewer frequency points would move every
    ac pulse the model builds.
  - KLU was not tried in the pulse decks, where it once corrupted the long deck's heap at ss_hot.

- **Decision sweep: bank capacitors of the delay lines left out, KLU dropped.** The sweep times
  the data slicers at delay code 0, where every switch of the delay lines' load banks is open.
  The MOS capacitors behind those switches (88 of the deck's devices, 22 a path) then follow only
  their switches' leakage, and the sweep deck now takes copies of both delay lines without them.
  The sweep deck alone on the same corner files (schematic, a scratch script calling
  `decision_sweep` with the same aim before and after, one core shared with other runs), before
  and after:

  | corner | CPU s before | CPU s after | data slicers ev, od (ps) | error slicers ev, od (ps) | sweep clock delay ev, od (ps) | cal ev, od (mV) | duty (%) |
  |---|---|---|---|---|---|---|---|
  | tt | 122.6 | 103.4 | 301.375, 299.125 both | 281.375, 281.250 both | 267.254, 267.364 and 267.254, 267.365 | 0.4132, 0.4287 both | 49.9740, 49.9739 |
  | ss_hot | 127.4 | 82.2 | 400.875, 401.000 both | 383.500, 383.500 both | 348.732, 348.796 and 348.730, 348.793 | 0.7023, 0.6708 both | 49.8242 both |
  | ff_cold | 162.9 | 124.3 | 233.125, 233.625 both | 220.625, 218.250 both | 209.160, 209.319 and 209.160, 209.318 | 0.3505, 0.3442 both | 50.2023, 50.2005 |

  The decision delays are those of the 2.5 ps sweep, and every spread stayed as it was, so the
  sweep's own distances to its fine sweep are unchanged. The aims at ss_hot and ff_cold (1228 and
  834 ps from ck0, clkb 502.9 ps later) were taken from the sweep's recorded clk edges and clock
  delays, not from an interpolator run. A second run of the old deck at tt took 141.3 CPU s, so one
  figure can move by 15 % with the machine's load, and inside the model bench at tt, beside the
  model part's other runs on one shared core, it took 191 CPU s.

  With KLU added the deck stopped at its first step at tt and ss_hot (time step too small) with
  the capacitors left out, although with them it had run at tt (104.7 CPU s, decisions unchanged,
  cal within 0.012 mV). A solver that fails on a small change of the circuit is no cut, so the
  deck keeps the default solver. In the DAC deck KLU failed gmin and source stepping at the
  operating point and fell back to a transient operating point, and we stopped it after 280 CPU s.

- **DAC tables: the settled reading costs more (open).** The tables now settle before they are
  read (see "Slicers"). The error DAC's six codes take 45 ns of first settle, five code changes of
  25 to 31 ns and six searches of 17 ns, about 290 ns in one transient against 48 runs of 3 ns from
  their own operating points before. The old tables alone took 92.1 CPU s at tt
  in a scratch run. The dac bench, which adds an early bisection and its decision timing, took
  136.5, 126.0 and 145.0 CPU s at tt, ss_hot and ff_cold, against about 240 CPU s in all that the
  architecture gives the dac, ctle and input benches together. Other settings were not tried on
  the settled run.

  In the model bench at tt (`signoff sim signoff/jeweleye.toml model --corner tt`, schematic,
  every run of this work on one core shared with other runs) the three parts took 98.9, 191.2 and
  138.9 CPU s before (front end, sweep, DAC tables, 429 in all) and 32.2, 156.6 and 135.3 CPU s
  after (324 in all), against the 200 we aimed at. The interpolator and delay runs, which did not
  change, took 616 and 434 CPU s in the two runs, so the machine's load moved every figure. The
  rows stayed met: timing_margin_long 0.2391 to 0.2509 UI, timing_margin_short 0.2937 to
  0.2934 UI, dlev_span 370.3 to 412.0 mV (top threshold 1001.7 to 1043.4 mV), cdr_lock 256 words
  both times, and the delay rows unchanged. The lock code of the long mode moved from 2 to 67 and
  its trained delay code from 15 to 16, with the settled trim and dlev tables. In one model bench
  run at ss_hot after the changes the three parts took 69.7, 123.1 and 216.3 CPU s, the DAC tables
  beside the interpolator run on the same core, and every row was met (timing_margin_long
  0.2015 UI, timing_margin_short 0.255 UI, dlev_span 410.5 mV, cdr_lock 960 words, the delay rows
  as before). ff_cold was not run through the model bench, and the lane bench was not run.

- **Closed loops: a cheaper Verilator build and word loop.** In the CI run of e60f945 the model
  bench's seven closed loops took 73, 77 and 71 CPU s at tt, ss_hot and ff_cold, and the logic bench
  209 CPU s for its 28 cases, against about 35 and 170 that we aimed at. Almost all of a loop's
  time is Python inside the simulator. A sampled profile (perf) of a 6000-word loop put about 2 %
  of the simulator's time in the Verilated model and its runtime, and cProfile put two thirds of
  the loop's Python time in the plant's word before the cuts and three quarters after. We made
  four cuts, none of which moves a word of any trace.

  - The Verilator build (verilating, compiling and linking, one job) took 26 to 31 CPU s, because
    cocotb's runner makes every signal public and compiles Verilator's runtime in five units at
    -Os. Only logic_tb's ports are now public (a control file in place of --public-flat-rw), the
    runtime and cocotb's main loop are compiled as one unit at -Os, so their headers are parsed
    once, and the model is compiled at -O1, which costs no more than -O0. The build takes 19 to
    20 CPU s. A runtime at -O0 compiles about 2.5 CPU s faster but made the runtime's share of a
    loop five times larger (5.2 % of the samples against 1.1 %), so it was not kept.
  - The bench drives the data and error words through one 32-bit input (decisions) instead of
    two, and packs each word through a table of the words already seen.
  - The monitor is read as the simulator's bit string without a LogicArray, and the plant's
    controls are decoded once for each value that the monitor's control fields take (the word,
    status and error count change every word, the controls seldom). Each word keeps its monitor
    value, and the trace's columns are unpacked when the loop ends.
  - The word timer is made once a loop.

  Every figure below is from this machine with a load of 7 to 10 on its 8 cores, each pair run
  back to back. The model bench's loops were run by a scratch script calling `run_loops` on the
  corner.json of a model bench run at that corner (schematic block benches), the build included.

  | run | words | CPU s before | CPU s after |
  |---|---|---|---|
  | Verilator build alone, two runs each | | 25.8, 30.6 | 19.0, 20.3 |
  | model bench's seven loops, tt | 105,957 | 87.4 | 64.5 |
  | model bench's seven loops, ss_hot | 110,343 | 89.7 | 54.8 |
  | model bench's seven loops, ff_cold | 111,486 | 99.3 | 67.1 |
  | logic bench (`signoff sim signoff/jeweleye.toml logic`) | 364,487 | 210.7 | 149.0 |
  | lane's acquisition and training in Icarus, on the tt corner.json above | 13,945 | 16.7 | 16.1 |

  A third pair at tt, both runs pinned to one core as the benches were, took 98.4 and 67.8 CPU s.
  CPU time on this machine moves by a third with its load (two runs of the same 6000-word loop took
  2.5 and 4.3 s), so we also counted the simulator's instructions (valgrind's cachegrind) over a
  loop on the bench plant (long channel, +200 ppm, training off). A 2200-word loop less a 200-word
  one took 819,000 instructions a word before and 701,000 after, 14 % fewer.

  Every column of every trace is the same before and after, word for word: the seven loops at
  each corner, the lane's loop and all 35 loops of the logic bench's 28 cases. The model's lock
  words, training words and trained delay codes of every run are unchanged, and the logic bench
  printed the same figures and passed all 28 cases both times. With the planted fault
  tests/faults/logic_code_modulo.patch applied to a copy, the logic bench missed 16 of its 28
  cases, so the fault is still caught.

  The model bench itself ran at every corner before and after (`signoff sim
  signoff/jeweleye.toml model --corner C`, schematic, pinned to one core, each pair about 40
  minutes apart). It wrote the same corner.json and printed the same figures and rows at each
  corner, and its loops took these CPU s:

  | corner | logic_cpu_seconds before | after |
  |---|---|---|
  | tt | 68.3 | 68.1 |
  | ss_hot | 97.2 | 65.8 |
  | ff_cold | 80.0 | 68.8 |

  These pairs are not like for like, because the machine's load moved between them (the
  extraction of the same corner took 932 and 1000 CPU s at tt, 959 and 788 at ss_hot, 882 and
  916 at ff_cold).

  The model bench's loops are not at 35 CPU s. The plant's word costs about 0.3 CPU ms on this
  machine, about 33 CPU s of the 110,000 words alone, so a further cut has to come from the plant.
  The lane keeps Icarus for its single loop, because Verilator saves about 0.75 CPU ms a word,
  about 10 CPU s over its 14,000 words, against a 20 CPU s build.

- **INL and delay runs: more held stand-ins, and the delay run beside the INL run (open).** In the
  CI run of e60f945 the two runs took 318, 313 and 323 CPU s at tt, ss_hot and ff_cold, and we
  aimed at about 170. We kept three changes, all in the delay run or in how it is started.
  - The four slicer stand-ins also hold their output latch. Every slicer in the delay deck takes
    the same decision at every edge (q high, because Vin_p sits above Vin_n), so hold and hold_b
    are put on the rails that decision leaves them on, and the keepers, the output buffers and the
    outputs' 8 fF wires are left out. The set and reset stages stay on the StrongARM's outputs.
    The stand-in takes the decision from the deck's own Vin_p and Vin_n and refuses a deck without
    them.
  - At code 32 each slicer reference draws 32 unit fingers, six sources on ref_p and one on ref_n.
    One copy of the 32-finger source now feeds each reference. At any other code the sources stay
    as they are.
  - The delay run starts beside the INL run. The INL run pauses once after 1100 time points (about
    17 ns, past its first window), writes its waveform so far and goes on. The delay run's driver
    takes its swing, common mode and phase from that first window, where it used to wait for the
    code-0 reading at the end of the run (window 128) and the mean common mode of all windows.
    The pause counts points and sets no breakpoint.

  The delay deck went from 417 to 365 transistors and from 2431 to 2155 equations. The INL deck
  did not change. Its waveform came out byte for byte the same as before at all three corners,
  with the same time points and Newton iterations, so the clk, clkb and out edges, the INL (2.41,
  2.59 and 2.50 ps) and the DNL (1.46, 1.94 and 1.24 ps) did not move at all.

  We compared both runs before and after on the same corner files (schematic, a scratch script
  calling `interpolator_edges` as the model bench does, and the delay run alone on the same INL
  figures, one ngspice thread each). The first four columns are the largest differences at any
  code, the others before and after:

  | corner | delay tables (ps) | copy tables (ps) | duty tables (%) | error clock (ps) | ckdelay_range_ps | ckdelay_step_max_ps | ckdelay_step_min_ps | behind clk_e at code 0 (ps) | duty (%) |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 0.037 | 0.020 | 0.005 | 0.015 | 248.20, 248.23 | 4.50, 4.51 | 3.21, 3.19 | 13.50, 13.50 | 49.54 to 51.19, same |
  | ss_hot | 0.070 | 0.025 | 0.009 | 0.018 | 287.19, 287.14 | 6.77, 6.79 | 3.20, 3.24 | 16.01, 15.97 | 50.35 to 54.12, same |
  | ff_cold | 0.157 | 0.161 | 0.015 | 0.109 | 205.15, 205.18 | 4.02, 3.99 | 1.84, 1.83 | 11.04, 10.92 | 48.94 to 49.95, same |

  No step reversed. Most of each difference comes from the driver. The held latch alone, driven as
  before, moved the delay tables by 0.013 ps at tt and 0.003 ps at ff_cold (not run at ss_hot),
  and the shared source then moved nothing by more than 0.005 ps at any corner. The swing of the
  first window is 1.2 %, 0.2 % and 1.8 % below that at the end of the run at tt, ss_hot and
  ff_cold, because the interpolator is still settling 12 ns after the operating point.

  CPU seconds of the delay run, the old and the new deck started together at each corner on the
  same INL figures, with the machine's other cores busy:

  | corner | CPU s before | CPU s after | Newton iterations before, after |
  |---|---|---|---|
  | tt | 196.4 | 166.9 | 75,140, 74,470 |
  | ss_hot | 193.5 | 139.2 | 71,626, 71,471 |
  | ff_cold | 182.2 | 152.0 | 79,338, 78,090 |

  The transistors fell by 12.5 % and the iterations by 0.2 to 1.6 %, so about 13 % less CPU time
  is what to expect under an even load. In an earlier pair with the held latch alone the cut was
  10.0, 7.2 and 9.6 %, and the two runs of a pair do not always see the same load, so the pairs
  above spread from 15 to 28 %. The INL run is the same deck and took 197 to 260 CPU s here.
  Side by side the two runs took 283, 265 and 233 s of wall time, where one after the
  other they would take the sum of the two, about 450 s at tt. The model bench now runs up to
  three simulators at once (the front end or DAC tables, the INL run and the delay run).

  The model bench at tt (`signoff sim signoff/jeweleye.toml model --corner tt`, schematic, before
  and after on the same two cores, the after run before the shared source) met every row both times, with dlev_span 396.0 mV, 256 lock
  words and the delay rows above, but its closed loops came out otherwise: timing_margin_long
  0.2533 to 0.2511 UI, timing_margin_short 0.3029 to 0.2999 UI, the long channel's trained delay
  code 15 to 17 (16 to 17 and 15 to 17 in the 0 and -200 ppm runs), and the short channel's lock
  words at 0 and +200 ppm 960 and 896 to 1216 and 1024. The decision sweep is aimed from the code-0 delay and the error
  clock, which moved by up to 0.04 ps, and its decision delays then moved by 0.125 ps, its cal
  offset by 0.001 mV. We ran the model's loops and figures again from the stored corner data. The
  before data gave every figure of the before bench. The before data with only the new delay
  tables gave the same margins, lock words and codes as before, and moved the continuous figures
  by at most 0.013 ps and 0.003 mV (data_clock_delay_long_ps 80.668 to 80.681). The before data
  with only the new sweep gave every margin, lock word and code of the after bench. The loops'
  outcomes follow a 0.1 ps change of the decision delay, not the tables. The bench's CPU figures
  do not compare. In the after run three simulators shared the two cores for most of the
  extraction, and every part, the unchanged front end and DAC tables too, took 40 to 50 % more
  CPU time than before (INL and delay runs 333 and 483 CPU s). ss_hot and ff_cold were not run
  through the model bench, nor was the lane bench.

  The 170 CPU s we aimed at is not met, and it cannot be met while the INL edges hold within
  0.2 ps. The INL run alone took about 182 CPU s at tt in CI (318 less the delay run's 136). It
  solves 519 transistors, 416 of them in the interpolator, at 17,591 time points with 3.76 Newton
  iterations each, and each of those is held by the figures. The points are set by the 16 ps limit
  and the 2 ns slot (a 20 ps limit moved the edges by 0.5 to 1.0 ps, a 1.5 ns slot by 4 to 10 ps,
  both above). Every unit of the interpolator moves at some code, so none of it can be held. The
  only part of that deck that holds still is the load banks of the code-0 copy's stand-in, 12
  transistors. Tried and dropped on the same corner files at tt:
  - Device bypass in the delay run moved the delay tables by 0.31 ps.
  - abstol 1e-9 and vntol 1e-4 in the INL run moved the edges by up to 0.19 ps and the DNL by
    0.32 ps, for 4.5 % fewer iterations. In the delay run they held the tables within 0.09 ps but
    saved only 1.4 % of the iterations.
  - A shorter delay hold. A code needs two clock cycles before it is timed and the divider has
    four states, so a 3 ns hold would need the divider reset at every code. That reset must fall
    between the timed clkb_d edge and the next clk_d edge, a window of about 0.35 ns that moves
    with the line's own delay (0.21 to 0.63 ns over the codes and corners), so no fixed pulse fits
    every code. It was not built.

- **Transistor lane: DACs and delay lines held at their codes, and a shorter start (open at
  ff_cold).** The lane took 876, 822 and 906 CPU s at tt, ss_hot and ff_cold in the CI run of
  e60f945, against 800. In that run's tt waveform every 5 ns holds 125 time points, from the
  operating point to the stop, and every step is either the 10 ps limit or one of the 1, 2, 4 and
  8 ps steps that follow a breakpoint. The truncation error never set a step. The four clock
  sources place 8 breakpoints a ns and the drive's edges fall on the same instants, so those
  short steps are 24 of the 124 points a ns. ngspice keeps one step limit for the whole transient
  (a stop and resume does not change it), so a coarser limit ahead of the compared words would
  need a second transient from a saved state, which the logic running in Icarus rules out. The
  breakpoints belong to the clock sources, whose trapezoid replacement was dropped (entry above).
  We therefore cut devices and nanoseconds:

  - The four slicers' DACs are held at their codes as in the model part's delay run: every unit
    source is wired to the reference its switch steers it to, and the switches, bit complements
    and fixed unit's switch are left out. Each delay line keeps the last stage of every code
    buffer, with its input on the rail it would see, and loses the first stage and the MOS
    capacitor behind each open switch. The lane writes its own copy of rx_lane with these cells
    into the run folder at every run, and reads each copy's code from the lane nodes on its pins,
    so a swapped code pin in rx_lane still reaches the copy. 1356, 1348 and 1340 of the lane's
    1540 transistors remain at the CI run's codes. A first cut that tied the switch gates straight
    to the rails put clk_d 0.14 ps late at ss_hot, because the closed switches' channel charge then
    reached an ideal node, so the last buffer stage stays.
  - With the limiter in the clock buffer the data clock phase is within 2 ps of its final value
    2.5 ns after the pi's code step at every corner (4.7 ps at 14.0 ns at ss_hot, step at 12.0 ns,
    CI run of e60f945). The second word after the step holds bits sampled 4.3 to 4.7 ns after it,
    so the compare now starts there (SETTLE_WORDS 2 in place of 3). The pattern starts at 0.5 ns in
    place of 4.5 ns, four clock periods earlier, so every bit keeps its sampling phase and the
    drive's edges still fall on the clock sources' breakpoints. The run ends 8 ns earlier (297 or
    298 bits simulated in place of 305 or 306). The first compared bit now has 5 ns of pattern
    ahead of it where it had 9 ns, so bits 10 to 15 miss up to 13, 16 and 11 mV of the pulse's
    tail at tt, ss_hot and ff_cold. The eye is still read from bit 16 on, and bits 18 to 265, all
    compared, hold every PRBS7 pattern with the pulse's whole tail. The settings check keeps its pattern at
    4.5 ns.
  - The energy is averaged over the 16 word clock periods that deliver the compared words, in
    place of from the pattern's arrival at the pads to the end of the run. On the CI run's own
    waveforms the new window gives 4.7231, 4.3275 and 5.0814 pJ/bit against 4.7157, 4.3222 and
    5.0762.

  We ran the transistor lane from a scratch script through the lane's own deck writer and figure
  code, on each corner's header, cells, codes and corner.json from the CI run of e60f945
  (schematic, one ngspice a run, two runs at a time on a machine at a load of 7 to 10 on 8 cores).
  The old code, run the same way, reproduced the CI run's time points, iterations and figures
  exactly. Whole lane, before and after:

  | corner | bit errors | bits compared / simulated | eye (mV) | eye width (UI) | energy (pJ/bit) | model agreement (%) | period mean gap (mV) | phase spread over the compare (ps) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 0 / 0 | 256 / 305, 256 / 297 | 449.088 / 449.119 | 0.8760 / 0.8761 | 4.7157 / 4.7219 | 0.459 / 0.472 | 1.244 / 1.253 | 0.71 / 1.13 |
  | ss_hot | 0 / 0 | 256 / 306, 256 / 298 | 565.133 / 565.139 | 0.8553 / 0.8553 | 4.3222 / 4.3267 | 2.031 / 2.044 | 1.427 / 1.445 | 1.21 / 2.30 |
  | ff_cold | 0 / 0 | 256 / 305, 256 / 297 | 338.899 / 338.856 | 0.8712 / 0.8712 | 5.0762 / 5.0801 | 0.956 / 0.952 | 1.056 / 1.064 | 0.99 / 1.36 |

  The data and error words still match the slicers (0 mismatches at every corner), and the
  latency and the sample offsets are unchanged (24.35, 24.49 and 24.21 UI). The phase spread
  grows because the compare now starts 8 ns after the code step, and stays far inside its 7.8 ps.

  The stand-ins were also run alone at every corner, with the old pattern start, so that every
  edge can be set against the CI run's at the same instant. The whole cut was compared the same
  way for the clocks, and with the slicer input and decisions taken 4 ns earlier in the new run,
  where each bit now is. Largest clock edge differences from 1 ns on (and from 18 ns on, past the
  code step), and decisions changed:

  | run | clk (ps) | clk_d (ps) | clk_e (ps) | mean shift, any clock, from 18 ns (ps) | decisions changed |
  |---|---|---|---|---|---|
  | tt, stand-ins alone | 0.018 | 0.029 | 0.014 | 0.006 | 0 of 550 |
  | ss_hot, stand-ins alone | 0.034 | 0.119 | 0.035 | 0.001 | 0 of 552 |
  | ff_cold, stand-ins alone | 0.166 | 0.362 | 0.195 | 0.002 | 1 of 550 |
  | tt, whole cut | 0.222 (0.005) | 0.204 (0.034) | 0.462 (0.026) | 0.005 | 0 of 534 |
  | ss_hot, whole cut | 0.115 (0.040) | 0.133 (0.128) | 0.139 (0.045) | 0.001 | 0 of 536 |
  | ff_cold, whole cut | 0.828 (0.220) | 0.434 (0.263) | 0.450 (0.206) | 0.003 | 1 of 534 |

  The 0.2 ps aim is met at tt and ss_hot from 18 ns on, and missed at ff_cold and, once the
  pattern moves, before 18 ns. No clock moves on average. At ff_cold 13 of the 930 edges moved by
  more than 0.1 ps with the stand-ins alone, and within 0.3 ns ahead of each of them the two runs'
  time points lie 3 to 5 ps apart, where everywhere else they agree. The runs part first at
  69.46 ns around an XSPICE event. An event is taken at the first time point past a crossing, so a
  slight change of the analog solution can move it by a whole step, and the short steps after it
  then fall elsewhere. The decision that changed is the even error slicer's at 129.29 ns. Its input
  there differs by 1.3 uV between the runs (214.636 and 214.637 mV), so it sat on the threshold.
  With the pattern moved, the code step's events move too, and the clock phase while the pi
  settles differs by up to 0.8 ps before the compare starts. As a check on that account we ran the
  old deck at ff_cold with the vbn wire capacitor 1 % larger (80.8 fF). It took the same 20255 time
  points, kept every edge within 0.007 ps and changed no decision, so that change moved no event,
  and the check neither confirms nor rules out the account. The ff_cold miss stays open.

  CPU seconds of the transistor lane. Each run shared the machine with one other run of ours and
  with other work at a load of 7 to 10, so the CPU figures are not like for like; the time points
  and iterations are.

  | corner | CPU s, before / after | time points | Newton iterations |
  |---|---|---|---|
  | tt | 1049 / 912 (867 with the stand-ins alone, beside the old deck) | 19723 / 18717 | 75816 / 71317 |
  | ss_hot | 978 / 802 | 19799 / 18793 | 70421 / 65910 |
  | ff_cold | 1148 / 865 | 20255 / 19192 | 79550 / 75359 |

  The iterations fall by 5.3 to 6.4 %, and the stand-ins alone took 17 % off the CPU time at tt
  beside the old deck with the same time points. Scaled by the ratios above the CI run's 876, 822
  and 906 CPU s would become about 690 to 760, 670 and 680; the next CI run gives the figure. The
  cost of the saved outputs (56 vectors a point and the wrdata file) was not measured.
