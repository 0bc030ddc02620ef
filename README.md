# jeweleye

jeweleye is a 2 GBd NRZ receiver slice in SKY130 at 1.8 V (5 %, 0 to 85 C) for the host side of an
optical module. It takes the signal from the pads to a 16-bit word at 125 MHz. The lane is clocked
at half rate, and a baud-rate Mueller-Muller CDR places the sampling clock through a phase
interpolator, so there are no edge samplers and no elastic buffer. One slice serves a short host
trace (3 dB at 1 GHz) and a long one (15 dB at 1 GHz).

```
 driver PRBS7 --> channel --> pad_esd x2 --> term --> ctle ---+--> slicer_data even, odd --+
 800 mVppd        (AC-coupled)                  boost[3:0]     +--> slicer_err  even, odd --+--> demux 1:8 --> d[7:0], err[7:0], clk250
 ck0/90/180/270 --> pi --> ckbuf --> clk, clkb --+--> ckdelay, delay[5:0] --> clk_d, clkb_d (data slicers, demux)
                                                  +--> ckdelay, code 0 -----> clk_e, clkb_e (error slicers)
 iref --> bias --> vbn, vbp, vcm (every block)
                            logic at 125 MHz (rx_logic): word_2to1, cdr_mm, seq, prbs7_chk, regs, pi_decode
```

iref takes 100 uA, pushed into the pin from the supply; every figure here was run at 100 uA. The
lane, the pi bench and the model bench's INL run drive the quadrature clocks ck0, ck90, ck180 and
ck270 as 1 GHz trapezoids of 0.9 to 1.5 V through 50 ohm a side, with 100 ps edges and 400 ps flat
tops, ck0 crossing 1.2 V first; the pi INL figures hold for that swing only.

Both slicers take a static threshold from a second input pair, twice the width of the signal pair,
whose gates sit on a current DAC loaded by a copy of the CTLE's output load, so the threshold
reaches beyond the CTLE's own swing. The demux retimes the even bits on a clock about 260 ps after
clkb, which leaves room for the slowest error decision.

The MM loop holds the error slicers where h1 crosses zero, which is 0.07 to 0.36 UI ahead of the
bathtub centre depending on channel and corner. The data slicers and the demux are therefore
clocked by a 6-bit switched-capacitor delay line (`circuits/ckdelay.sp`, 3 to 5 ps a code, 204 to
287 ps of range), and the error slicers by a copy of it with its code tied to 0, so the data
slicers trail the error slicers by the line's step from code 0 alone. BOOST resets to code 4 for
the long channel and code 1 for the short one, and the LOCK_POINT register holds one starting
delay code per mode (12 for the long channel, 40 for the short one). After each lock a
training step in seq scans the data slicers' eye with the pi code and moves the delay code onto its
centre at the corner and mode in use (see "Logic").

## Results

Every figure is from schematic simulation in ngspice 45 with the kit's models, or from the
statistical model built from those simulations; nothing is extracted yet. The last column names the
run.

| figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 | 0 | lane, schematic |
| bits compared / simulated | at least 254 | 256 / 297 | 256 / 298 | 256 / 297 | lane, schematic |
| word bits unlike the error slicers' own decisions | 0 | 0 | 0 | 0 | lane, schematic |
| eye height at the slicer input (mV) | at least 60 at ss_hot | 449.3 | 565.1 | 337.9 | lane, schematic |
| eye width at 0 V (UI) | at least 0.4 at ss_hot | 0.876 | 0.855 | 0.871 | lane, schematic |
| model against lane eye height at the data slicers' phase (%) | at most 20 | 0.80 | 2.04 | 0.89 | lane, model and schematic |
| mean slicer input over each PRBS7 period against the model (mV) | at most 5 | 1.25 | 1.44 | 1.06 | lane, model and schematic |
| latency, pad to word register (UI) | at most 56 | 24.4 | 24.5 | 24.3 | lane, schematic |
| energy per bit (pJ) | at most 5 (stretch) | 4.73 | 4.33 | 5.11 | lane, schematic |
| sampling instant from the eye centre (UI) | 0.05 (design review) | 0.003 | 0.036 | 0.003 | lane, schematic |
| codes found: trims, dlev, pi, trained delay | | 32/32, 40/40, 1, 16 | 32/32, 40/40, 30, 13 | 32/32, 40/40, 30, 12 | lane's model part, model |
| transistor lane CPU time (CPU s) | 800 (architecture) | 699 | 653 | 686 | lane |
| lane's model part CPU time (CPU s) | 450 (architecture) | 631 | 589 | 669 | lane |
| data-clock delay: range, largest step (ps) | at least 200, at most 8 | 248.2, 4.51 | 287.1, 6.79 | 205.2, 3.99 | model bench's delay run, schematic |
| data clock behind the error clock at code 0 (ps) | | 13.5 | 16.0 | 10.9 | model bench's delay run, schematic |
| demux setup to spare, every capture, codes 0 and 63 (ps) | at least 100 | 200.6 | 114.9 | 257.0 | demux bench, schematic |
| demux least hold, codes 0 and 63 (ps) | at least 0 | 139.4 | 53.0 | 217.3 | demux bench, schematic |
| error slicer threshold, code 32 / code 63 (mV) | at most 20 / at least 725 | 0.76 / 1027 | 2.85 / 1135 | 3.99 / 939 | dac bench, schematic, settled |
| data trim reach below / above zero, largest step (mV) | at least 70 each way, step at most 8 | 131 / 128, 4.4 | 168 / 162, 6.3 | 115 / 112, 4.7 | dac bench, schematic, settled |
| timing margin, long / short channel (UI) | at least 0.15 each | 0.251 / 0.300 | 0.228 / 0.299 | 0.261 / 0.286 | model bench, model |
| dlev span margin (mV) | at least 0 | 396.0 | 434.3 | 383.6 | model bench, model |
| lock words, long channel | at most 2000 (stretch) | 256 | 768 | 960 | model bench, model |
| pi INL at clk with the lane's load (ps), with quadrature clocks of 0.9 to 1.5 V through 50 ohm a side and 100 ps edges; the INL holds for that swing only | 4 (architecture, schematic) | 2.41 | 2.59 | 2.50 | model bench's INL run, schematic |

In the same CI run the CTLE, input and slicer rows gave, worst over the three corners, 17.04 dB of boost at code 15 (at least 14), -0.41 dB at code 0 (at most 3), -20.7 dB of return loss (at most -10) and 6.4 mV of trimmed offset over 20 mismatch samples a corner (at most 12), with a raw offset sigma of 23.5 to 26.5 mV, read once the trim refs have settled.

Every row is from the whole `signoff run` of CI (`bash .ci/run`) on a clean clone of commit 996912f
(2026-12-23): 649 tests passed, in 1964 s of wall time on 8 cores and 11,245 CPU s (user
11,147 s, system 98 s), against the architecture's 35 minutes and 9,500 CPU s. The rows of the specification took 1312 s of the wall time and the
planted faults 641 s. The run ended SIGNOFF OPEN, with the OpenROAD flow's rows the only ones
open. A later CI run on fe95982, which changes no circuit, RTL or bench, took 2308 s and 13,088
CPU s and gave the same timing margins, trained and lane codes, reset-code figures and bit errors
(the figures we compared), so the wall time and the CPU total move with the machine's state (both
listed in `signoff/pending`). The lane runs every block of the data path as transistors and the
RTL in Icarus through d_cosim, with the codes that the logic found on its own corner's model,
delay training included (see "Lane codes"). It compares every bit of the received data and error
words with the slicers' own decisions, and the demux bench times every capture behind the real
slicers, clock buffer and both delay lines at delay codes 0 and 63, with one decision in three 1
to 4 mV from its threshold. All three planted faults were caught: a CTLE degeneration resistor at a tenth of its length
(ctle_boost_max, 12.38 dB at ff_cold), the error DAC's side resistors drawn at 22 um instead of 64.8 um (dlev_span,
-72.4 and -180.5 mV at tt and ff_cold) and a pi code accumulator that clamps instead of wrapping
(logic_bench, 16 cases failed). The pi bench (`make pi`, which CI does not run) gave 2.60, 2.61 and 2.61 ps of INL
and 1.23, 2.40 and 1.15 ps of DNL over all 128 codes at tt, ss_hot and ff_cold (schematic, before
the CI run, on the same circuits), with quadrature clocks of 0.9 to 1.5 V through 50 ohm a side
and 100 ps edges; the INL holds for that swing only.

Power at tt from the same lane run: CTLE 3.42 mW, four slicers and their DACs 1.08 mW, pi 1.49 mW,
ckbuf and both delay lines 2.77 mW, demux 0.50 mW, bias 0.19 mW, 9.46 mW in all.

![channel loss](doc/channel_loss.png) ![eye](doc/eye_tt_long.png)

### The statistical model

The model bench (`make model CORNER=x`, `python3 -m jeweleye.model`) measures the blocks at its
corner (front-end pulses for both channels, the ac gain at every boost code, the limiting swing,
both DACs at every code, the clk edge at every pi code from the INL run, the data-clock delay at
every delay code from the delay run, and the slicers' decision delays from a sweep of 25 offsets), runs the RTL in Verilator on that
corner's plant, and builds the bathtub from RJ, DCD, ISI, the residual PJ, the pi INL and the CDR's
own phase spread. The plant samples the error slicers at their own instant and the data slicers
later by the delay of the code that the logic holds once its delay training has ended. The rate of 1e-12 is an estimate with 10 ps
rms RJ and 40 ps pp of PJ at 5 MHz, at 0 and +-200 ppm. Figures from `signoff sim
signoff/jeweleye.toml model --corner X` as part of the same CI run. The codes are those held after
training in each of the three frequency-offset runs, and the other figures are taken at the worst
offset, as the rows are. No run writes BOOST or LOCK_POINT, so both modes run at the register's
reset codes (boost 4 on the long channel, boost 1 on the short one). One more run starts in the
long mode on the short trace and writes MODE to short once that mode has trained.

| figure (model) | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| timing margin, long channel (UI) | at least 0.15 | 0.251 | 0.228 | 0.261 |
| timing margin, short channel (UI) | at least 0.15 (0.3 stretch) | 0.300 | 0.299 | 0.286 |
| dlev span margin (mV) | at least 0 | 396.0 | 434.3 | 383.6 |
| lock words, long channel, 0 ppm | at most 2000 (stretch) | 256 | 768 | 960 |
| trained code, long channel, 0 / +200 / -200 ppm | | 17 / 15 / 17 | 16 / 15 / 13 | 13 / 11 / 11 |
| trained code, short channel, 0 / +200 / -200 ppm | | 39 / 40 / 39 | 33 / 33 / 34 | 44 / 43 / 41 |
| mean sampling phase less the bathtub centre, long / short (ps) | +-20 (design review) | +5.4 / +3.2 | -10.0 / -3.8 | +5.7 / -10.7 |
| the same, long / short (UI) | 0.04 (design review) | 0.011 / 0.006 | 0.020 / 0.008 | 0.011 / 0.021 |
| training words, fewest and most of the six runs | | 11068 and 13301 | 12141 and 13461 | 12581 and 13381 |
| short mode from reset: lock words, trained code, words wrong | at most 4096, -, 0 | 1216, 39, 0 of 2001 | 256, 33, 0 of 2001 | 256, 44, 0 of 2001 |
| MODE written from long to short on the short trace: lock words, trained code, words wrong | at most 4096, -, 0 | 320, 39, 0 of 15480 | 768, 35, 0 of 15032 | 384, 45, 0 of 15736 |
| pi INL (ps), with quadrature clocks of 0.9 to 1.5 V through 50 ohm a side and 100 ps edges; the INL holds for that swing only | 4 (architecture, schematic) | 2.41 | 2.59 | 2.50 |
| model part (CPU s): INL and delay runs, sweep, DAC tables, front end, RTL on the plant | 450 (architecture) | 751: 358, 124, 167, 40, 60 | 685: 313, 115, 157, 34, 63 | 787: 363, 150, 166, 37, 70 |

In the two reset-code rows, lock words count from the start of acquisition, and the words are
compared with the bits sent from 200 words after the training to the end of the run.

With one fixed code per mode (12 long, 40 short, the LOCK_POINT reset values) the same bench had
missed the centring on the long channel at tt (0.041 UI) and on the short one at ss_hot
(0.068 UI), because the delay line's step grows about 1.4 times from ff_cold to ss_hot while the
leads do not follow it. No training run failed. The bench still weighs the other levers and prints
each one's lock point and margin.

![bathtubs](doc/bathtub_tt.png) ![training](doc/training_tt.png)

### Boost codes

Each mode was run through acquisition, delay training and 1,200 more words at boost codes 1 to 7
(long) and 0 to 4 (short) on the model bench's plant at each corner, at 0 ppm with 10 ps rms RJ
and 40 ps pp of PJ (`make boost-codes`, on the corner data of `signoff sim
signoff/jeweleye.toml model` runs at each corner on the circuits and RTL of the CI run above,
whose reset-code figures equal that run's). A code counts where the loop locked, the training ended with clean offsets and
the last 1,001 words equalled the bits sent. Codes 2
to 5 (long) and 0 to 2 (short) take the front end's transient pulses, and the others its
small-signal response. Each cell gives the trained delay code, or what failed.

| mode, boost code | tt | ss_hot | ff_cold |
|---|---|---|---|
| short 0 | no lock in 29,317 words | no lock | no lock |
| short 1 (reset) | 39 | 33 | 44 |
| short 2 | 46 | 39 | 55 |
| short 3 | 49 | 41 | 60 |
| short 4 | 50 | 39 | 60 |
| long 1 | training failed, 4487 of 8677 words wrong | training failed, 398 of 1001 words wrong | training failed, 848 of 1001 words wrong |
| long 2 | 0 | 0 | training failed, 248 of 1001 words wrong |
| long 3 | 0 | 8 | 0 |
| long 4 (reset) | 17 | 16 | 13 |
| long 5 | 20 | 14 | 19 |
| long 6 | 23 | 11 | 29 |
| long 7 | 21 | 9 | 30 |

The short mode locks, trains and carries the data at codes 1 to 4 at every corner, and the long
mode at codes 4 to 7. At short code 0 the MM point lies after the eye centre, where the data
slicers cannot follow it, so the loop has no lock point. At long codes 2 and 3 a training that
ends at delay code 0 has reached the end of the line with the eye centre still ahead, so the data
slicers are not centred there, and at long code 1 (and code 2 at ff_cold) the training fails and
words are wrong.

## Logic

rtl/rx_logic.sv holds word_2to1, cdr_mm, seq, prbs7_chk, regs and pi_decode on the word clock,
which word_2to1 divides from clk250. Its outputs are the 16-bit received word (bit 0 the earliest)
and the word clock, lock, the analog controls and the register port. Reset is asserted
asynchronously, puts pi_decode on code 0's pattern and is released on the second word clock. The
demux's rstn comes from the IP's reset pin.

- cdr_mm sums the MM votes e[n](d[n-1] - d[n+1]) at d[n] = +1 over a word and drives a 7-bit phase
  accumulator with 16 fraction bits, which wraps modulo 128. The proportional step is 1/8 of a pi
  step a word on the sign of the vote sum, below 1/(D + 1) for the stated loop delay D = 6 words.
  The integral moves 2^-11 of a step a word while acquiring and 2^-13 once locked, only on vote sums
  of 3 or more, and saturates at 0.5 step a word (490 ppm). Each acquisition time-out restarts the
  integral at -0.2, +0.2 and 0 step a word in turn, which with the proportional path's reach of
  0.125 covers any rate up to 0.325 step a word (317 ppm). dlev adapts sign-sign on every d = +1 sample
  of its phase, one code per 32 net votes.
- seq waits (WAIT, 2^20 words after reset), calibrates each data slicer with cal asserted by a
  6-bit successive approximation (8 settling and 8 counted words a bit, failure when the code ends
  at 0 or 63), acquires and tracks. While acquiring, a 64-word window passes when the vote sum is
  within +-48, the integral moves by at most 1/128 step a word, each phase has at least 32
  informative samples and 8 of each sign of e at d = +1, and both dlev codes are 36 or more. Four
  passing windows in a row declare lock, and a window that does so in the word of the acquisition
  time-out wins over the time-out.
- While tracking, the integral's drift cannot fail a window, because its narrow step times 64
  words equals the acquisition limit. The window instead needs the words steered early and late
  to net within +-32 of its 64, along with the vote, sample and dlev rules above. A loop that
  slips pushes its phase one way for most of a window. A failing window adds one to a count and a
  passing one takes one back, and lock is dropped when the count reaches eight. The checker's
  errors never drop lock.
- A write to MODE or BOOST sends seq back to calibration with the CDR held, and the new mode's
  LOCK_POINT code is then used until a training moves it.
- After lock, seq trains the data-clock delay (state 6, lock stays asserted). It uses the data
  slicers and the PRBS7 checker as the eye monitor, not the error slicer, because the eye that must
  be centred is the data slicers' own, behind their delay line. With the CDR's phase frozen, a
  signed offset is added to the code that pi_decode receives and stepped outward from 0 and from
  -1, one pi step (7.8 ps) at a time. Each offset is held for 8 words to pass the loop delay and
  then for 16 counted words (two PRBS7 periods), and a checker mismatch or an unlocked checker in
  those marks it. The last clean offsets R and L give the eye centre at (R + L) / 2 pi steps from
  the data slicers, and the delay code moves by that times 29/16, the pi step over the nominal delay
  step of 4.3 ps, clamped to 0 to 63. A frozen phase still advances at the loop's mean step over the
  last 256 words, taken from a signed sum of the steps applied, so a frequency offset stays
  followed. The CDR is held for 8 more words after each offset and then runs for 8, so it never
  acts on votes taken at an offset code.
- Training runs up to four rounds of both scans, with 128 words of the CDR running before each
  and after the last. Before the first round the CDR runs 2048 words with the acquisition's
  integral step (2^-11), because the integral has not settled at lock, and near lock an integral
  0.0015 step a word off holds the phase about two pi steps away from where tracking keeps it.
  The first two rounds move the code, and the second runs only if the first moved it, because the
  real delay step differs from 4.3 ps by up to 25 %. The last two scan at the same code and move
  it once by their mean, because each edge found is uncertain by about a step. Lock is not judged
  while training. A whole training takes 13,000 to 14,000 words (105 to 112 us).
- A training ends early and keeps the delay code in use in three cases. If the checker is not
  clean at offset 0 (no PRBS7 from the host, either polarity), the scan is skipped and STATUS bit 11
  is set. If ENABLE bit 1 (CDR) is cleared, training stops at once with bit 11 set, and the frozen
  phase stands still, because a hold always wins over the freeze. If a round has no clean offset
  on either side, or a side is still clean 48 steps out (a silent input looks clean to the
  checker), bit 10 is set. Either way the checker's count is cleared when training ends. The
  trained code stays until a write to MODE, BOOST or LOCK_POINT or a restart, and a later lock
  trains again from the code in use. ENABLE bit 4 turns training off.
- prbs7_chk checks each bit against bits n-6 and n-7 of the received stream. It locks after four
  clean words in a row at one polarity (a constant word does not count) and unlocks after four
  words in a row with a mismatch. STATUS shows the lock and the polarity. It counts mismatches
  against the polarity of its last lock while the CDR is locked, in a saturating counter.
- POLARITY bit 0 inverts the received word at the output, for a pair swapped on the board. It
  does not change what the CDR, the checker or STATUS see.

Training needs PRBS7 of either polarity from the host for about 112 us after each lock. On live
traffic the skip comes after the 2048 settling words (16 us). A host
that cannot send PRBS7 should write LOCK_POINT with the delay code of each mode (the reset codes,
or codes trained on another lane or at test) before it enables seq or writes MODE. The lane then
locks and tracks at that code, and STATUS bit 11 shows that the training was skipped. A host that
trains on PRBS7 and then moves to traffic keeps its trained code through any relock in the same
mode and boost.

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0 | MODE | [0] | 1 | 1 long, 0 short channel; a write recalibrates and reloads LOCK_POINT's code |
| 1 | BOOST | [3:0] short, [7:4] long | 0x41 | boost code of each mode (see "Boost codes"); a write recalibrates and reloads LOCK_POINT's code |
| 2 | LOCK_POINT | [5:0] long, [13:8] short | 0x280C | data-clock delay code of each mode before training; a write clears the trained code |
| 3 | WAIT | [20:0] | 0x100000 | start-up wait in words |
| 4 | ENABLE | [0] seq, [1] CDR, [2] dlev adaptation, [3] checker, [4] delay training | 0x1F | enables |
| 5 | DLEV_START | [5:0] | 44 | dlev of both phases when the wait ends |
| 6 | ACQ_LIMIT | [15:0] | 4096 | acquisition time-out in words |
| 7 | STATUS (read only) | [2:0] state (0 wait, 1 cal, 2 settle, 3 acquire, 4 track, 5 failed, 6 train), [3] lock, [4] cal fail even, [5] cal fail odd, [6] cal time-out, [7] acquisition time-out, [8] lock lost, [9] training ended, [10] training found no clean offset, [11] training skipped or stopped, [12] checker locked, [13] checker locked to inverted PRBS7 | 0 | status |
| 8 | ERRORS (read only, a write clears) | [15:0] | 0 | checker mismatches while locked, saturating |
| 9 | CODES (read only) | [6:0] pi code, [13:8] dlev_ev, [21:16] dlev_od, [29:24] data-clock delay code in use | | loop codes |
| 10 | POLARITY | [0] | 0 | invert the received word |

The logic bench (`make logic`, `python3 -m jeweleye.logic`) runs the RTL under cocotb around a
plant built from the channel and an analytic CTLE alone, whose limiting acts on the sum of the
pulses, with 10 ps RJ and 40 ps pp of PJ at 5 MHz where a case calls for jitter. Its closed loops
run one after another in one Verilator simulator, which gives the same words as Icarus, and each
starts from its own reset. The reset test runs in Icarus, whose unknown state it needs. Every case
judged error-free also compares the logic's words with the bits the plant sent. The trained
centring is measured at the sent symbol, because the plant's phase counts in the sender's time.
From the logic bench in the CI run of 996912f:

| figure | limit | value |
|---|---|---|
| failed cases | 0 | 0 of 28 |
| unknown outputs after reset with clk250 stopped | 0 | 0 |
| lock words, long channel, 0 ppm | | 448 |
| training words, long channel, 0 ppm | | 13501 |
| trained data slicers from the eye centre, worst of the trained cases (ps) | 7.9 | 4.6 (short, +200 ppm) |
| trained codes, long 0 / +200 / -200 / +250 / -250 ppm | | 39 / 39 / 38 / 38 / 38 |
| trained codes, short 0 / +200 / -200 ppm | | 14 / 13 / 13 |
| trained data slicers from the eye centre, long 0 / +200 / -200 / +250 / -250 ppm (ps) | | 4.5 / -0.7 / -1.7 / -3.9 / -3.0 |
| lock words, long channel, +300 / -300 ppm (training off) | | 4864 / 1856 |
| words from a +300 ppm rate step to lock lost | | 767 |
| phase spread, code peak to peak over 10,000 words, 0 / +200 / -200 ppm (steps) | | 2.98 / 5.31 / 4.66 |
| residual of 40 ps pp PJ at 5 MHz (ps pp) | | 41.0 |
| words simulated / bench CPU time | 200 CPU s (architecture) | 364,487 / 158 s |

The bench plant's MM point lies after its eye centre, unlike the transistor lane's, so its data
clock leads the error clock by 224 ps at delay code 0 and steps 4 ps a code. The eye centre then
lies near code 39 (long) and 14 (short), inside the range from the reset codes.

The main cases are lock, delay training and tracking at 0 ppm on both channels, at +-200 and
+-250 ppm on the long channel and at -200 ppm on the short one. Each needs the trained data
slicers' mean phase within half a pi step and one delay code (7.9 ps) of the plant's eye centre
under ISI and RJ, the checker clean and the words equal to the bits sent. The long channel at
+-300 ppm (training off) must lock and hold over two pi wraps. Further cases are:

- +-200 ppm on the long channel with a relock across the pi wrap held over 17 more wraps
  (training off), and +200 ppm on the short channel (trained);
- an input that falls silent after lock (the training fails, its status bit is set and the
  register's code stays);
- calibration that cannot succeed, a silent input, a 1010 clock pattern and a distant starting
  dlev (none locks, and the time-out status is set);
- a boost write during the training, the start-up wait, the 5 MHz PJ and crossover cases
  (training off), and reset with clk250 stopped, which checks the word among the outputs;
- the acquisition time-out set to the word that declares lock (lock wins), a +300 ppm step of
  the sender's rate while tracking (lock is dropped), and ENABLE's CDR bit cleared during training
  at +200 ppm (training stops, the pi code and the delay code stay);
- PRBS7 switched to PRBS15 while tracking (lock stays, no scan, the words equal the bits sent),
  a lane trained on the short channel and then switched to long under PRBS15 (LOCK_POINT's code 12
  and STATUS bit 11), and inverted PRBS7 (trained, STATUS bit 13, and POLARITY restores the word).

At -200 ppm the lane had trained 8.6 ps after the eye centre. It locks after two acquisition
time-outs with the integral about 0.015 step a word short of where tracking settles it, and the
narrow integral step closed that gap only over more than 10,000 words, so the scans measured at one
phase and the loop tracked at another. The settling run before the first scan mends it (-1.7 ps).

The data slicers' decisions feed the MM votes, so where they sample changes the acquisition.
From the reset codes the long channel at -200 ppm, whose data slicers then sample 176 ps ahead of
the error slicers, locks only after two time-outs (8576 words), against 1024 words with both on
the same instant.

The relock across the wrap takes 555 words from the boost write on most starts and a few windows
more on others. The bench's tries stop at the relock and move the write by the last relock's
timing, and only the write that landed runs on over the wraps. At +200 ppm it landed at word
2551 and at -200 ppm at the first write (word 2231).

## Using it

Two commands do all the set-up. The first runs the typical lane, the second passes the tests:

```
make lane
make test
```

`make lane` installs the Python packages, builds the channel's SPICE view and the RTL, and runs the
lane bench at tt through `signoff sim` (its model part and then the transistor lane, about 35 minutes on two cores). `make test` installs the
packages, builds everything from source and runs pytest. CI runs `bash .ci/run` (also
`make check`), which builds, runs `make test` beside `signoff run` on `signoff/jeweleye.toml`
(both must pass), prints each bench run's time and `signoff/pending`, and ends with the user and
system CPU time of everything it started and its own wall time, each beside its budget (9,500 CPU s,
and 35 minutes on 8 cores).

Other targets, each at `CORNER=tt` unless given: `make model`, `make logic`, `make pi`, `make dac`,
`make demux`, `make ckdelay`, `make extract`, `make startup`, `make boost-codes MODEL_RUN=folder` (each mode at other boost codes on a model bench run's corner data), `make cdr-delay-fault` (the model bench on a copy with one more word of loop delay), `make lane-settings` (clk, clk_d
and clk_e edges and the decisions of a short lane under the first and the current simulator
settings, with fixed mid codes), `make pi-fit` (refits the pi unit weights over the three
corners), `make demux-deck` (rewrites
`benches/demux.sp` from its generator), `make crossed BENCH=x CORNER=y` (block benches at crossed
corners, see doc/crossed_corners.md), `make lint` (Verilator and Yosys on the logic), `make eye
RUN=folder` (redraws the eye from a lane run) and `make model-plots RUN=folder` (the bathtubs and
the acquisition trace from a model run).

The project needs these tools on the machine: ngspice 45 with its d_cosim and Icarus bridge,
Icarus Verilog 13, Verilator 5 (the logic bench's closed loops), Python 3.11 with the packages in
`requirements.txt` (cocotb among them), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list and is not a
sign-off.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_lane.sp`, which only wires them |
| `benches/` | ngspice decks (`input`, `ctle`, `slicer`, `startup`, `demux` and its generator, `pi`, `ckdelay`), the pi weight fit, the logic's cocotb bench and the RTL co-simulation notes |
| `rtl/` | the logic (`rx_logic` and its modules) and the lane's d_cosim wrapper `lane_logic` |
| `jeweleye/` | `constants.py` (the lane's UI, clock and drive), `deck.py` (simulator settings and deck text), `measure.py` (waveform measurements), `channel.py`; the model: `extract.py`, `dac.py`, `pi_phase.py`, `ckdelay.py`, `frontend.py`, `plant.py`, `jitter.py`, `stateye.py`, `model.py`; `acquire.py` (the lane's model part) and `lane.py`; the logic's runner and bench (`logic_run.py`, `logic.py`). Imports run one way, in that order. |
| `tests/` | pytest, the test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `corners/` | the crossed-corner configuration, which CI does not run |
| `doc/` | design review, design failures, crossed corners, plots and their generators |

## Lane codes

The lane bench finds its own codes at its corner before the transistor run. It runs the
extraction's lane subset (the long channel's pulse at boost 4, the clk edge and the data-clock
delay at every code, the decision sweep and both DAC tables), builds the long mode's plant and runs
the RTL's acquisition on it in Icarus (0 ppm, 10 ps rms RJ, no PJ, seed 1) to lock, through the
delay training and 256 words beyond. It takes both trims, the dlev of each phase and the pi code
(medians after training) and the trained delay code, ties them to the lane's pins, and prints them with the flight
time, which it measures in its own small deck. `make lane-settings` alone runs fixed mid codes.

## What is not built yet

The OpenROAD flow, the interpolator's layout, and the layout fault. These parts, every figure
still missed and the reason for each are listed in `signoff/pending`. The design review and what
covers each finding are in
`doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.
