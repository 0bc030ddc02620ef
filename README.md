# jeweleye

jeweleye is a 2 GBd NRZ receiver slice in SKY130 at 1.8 V (5 %, 0 to 85 C) for the host side of an
optical module. It takes the signal from the pads to a 16-bit word at 125 MHz. The lane is clocked
at half rate, and a baud-rate Mueller-Muller CDR places the sampling clock through a phase
interpolator, so there are no edge samplers and no elastic buffer. One slice serves a short host
trace (3 dB at 1 GHz) and a long one (15 dB at 1 GHz).

```
 driver PRBS7 --> channel --> pad_esd x2 --> term --> ctle ---+--> slicer_data even, odd --+
 800 mVppd        (AC-coupled)                  boost[3:0]     +--> slicer_err  even, odd --+--> demux 1:8 --> d[7:0], err[7:0], clk250
 ck0/90/180/270 ----------------> pi --> ckbuf --> clk, clkb ---------------------------------^          |
 iref --> bias --> vbn, vbp, vcm (every block)                                                           v
                            logic at 125 MHz (rx_logic): word_2to1, cdr_mm, seq, prbs7_chk, regs, pi_decode
```

Both slicers take a static threshold from a second input pair, twice the width of the signal pair,
whose gates sit on a current DAC loaded by a copy of the CTLE's output load, so the threshold
reaches beyond the CTLE's own swing. The demux retimes the even bits on a clock about 260 ps after
clkb, which leaves room for the slowest error decision.

## Results

Every figure is from schematic simulation in ngspice 45 with the kit's models, or from the
statistical model built from those simulations; nothing is extracted yet. The last column names the
run.

| figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 | 40 | lane, schematic |
| bits compared / simulated | at least 254 | 304 / 360 | 288 / 360 | 304 / 360 | lane, schematic |
| word bits unlike the slicers' own decisions, error / data | 0 | 0 / 0 | 0 / 0 | 0 / 0 | lane, schematic |
| eye height at the slicer input (mV) | at least 60 at ss_hot | 457.9 | 561.4 | 338.2 | lane, schematic |
| eye width at 0 V (UI) | at least 0.4 at ss_hot | 0.876 | 0.855 | 0.867 | lane, schematic |
| latency, pad to word register (UI) | at most 56 | 24.2 | 24.8 | 24.7 | lane, schematic |
| energy per bit (pJ) | at most 5 (stretch) | 3.84 | 3.55 | 4.13 | lane, schematic |
| sampling instant from the eye centre (UI) | 0.05 (design review) | 0.209 | 0.149 | 0.461 | lane, schematic |
| lane CPU time (CPU s a simulated bit) | 2.5 at tt (design review) | 2.74 | 2.59 | 2.85 | lane |
| CTLE boost at 1 GHz, code 15 / code 0 (dB) | at least 14 / at most 3 | 17.55 / -0.44 | 18.04 / -0.47 | 17.04 / -0.41 | ctle bench, schematic |
| slicer offset after trim, worst of 20 samples (mV) | at most 12 | 7.9 | 6.4 | 4.1 | slicer bench, schematic |
| raw offset sigma, CTLE and data slicer / error slicer (mV) | stretch, none | 14.8 / 21.4 | 17.6 / 24.8 | 13.9 / 21.4 | slicer bench, schematic |
| error slicer threshold, code 32 / code 63 (mV) | at most 20 / at least 725 | 0.06 / 1011 | 4.39 / 1081 | 3.60 / 786 | dac bench, schematic |
| data trim reach below / above zero, largest step (mV) | at least 70 each way, step at most 8 | 106 / 104, 3.6 | 135 / 131, 5.0 | 88 / 87, 3.1 | dac bench, schematic |
| demux setup to spare, every capture (ps) | at least 100 | 233.9 | 133.3 | 301.3 | demux bench, schematic |
| differential return loss to 1 GHz (dB) | at most -10 | -26.0 | -20.7 | -20.8 | input bench, schematic |
| timing margin, long / short channel (UI) | at least 0.15 each | 0.077 / -0.079 | 0.039 / -0.092 | 0.142 / -0.058 | model bench, model |
| dlev span margin (mV) | at least 0 | 379.9 | 380.0 | 230.4 | model bench, model |
| lock words, long channel | at most 2000 (stretch) | 960 | 256 | 384 | model bench, model |
| pi INL / DNL at clk with the lane's load (ps) | INL within 5 (plan) | 8.6 / 4.7 | 18.5 / 8.7 | 20.5 / 8.1 | `make pi`, schematic |

Every row but the pi's is from the whole `signoff run` of CI (`bash .ci/run`) on a clean clone of
commit 668cfcb (2026-12-21), which took 1529 s of wall time on 8 cores and ended SIGNOFF OPEN; a
second whole run on a clean clone of e03a682, whose changes were to documents only, gave the same
figures in 1378 s. The
pi row is from `make pi CORNER=x` on the same circuits. The lane runs every block of the data path
as transistors and the RTL in Icarus through d_cosim, with the typical codes at every corner (see
below). At ff_cold it makes 40 bit errors, because the faster clock path puts the sampling instant
0.461 UI from the eye centre, at the crossing. The lane compares every bit of the received data and
error words with the slicers' own decisions, and the demux bench times every capture behind the
real slicers and clock buffer, with one decision in three 1 to 4 mV from its threshold. The lane's
simulator settings (KLU, `xtrtol=7`, a 10 ps step limit, abstol 1e-10, vntol 1e-5) keep clk edges
within 0.54 ps of the first lane's settings on a 32-bit lane (`make lane-settings`). The two
planted faults (a CTLE degeneration resistor at a tenth of its length, caught by ctle_boost_max,
and a pi code accumulator that clamps instead of wrapping, caught by logic_bench) were both caught
in that run.

Power at tt from the same lane run: CTLE 3.42 mW, four slicers and their DACs 1.05 mW, pi 1.68 mW,
ckbuf 0.87 mW, demux 0.48 mW, bias 0.19 mW, 7.69 mW in all.

![channel loss](doc/channel_loss.png) ![eye](doc/eye_tt_long.png)

### The statistical model

The model bench (`make model CORNER=x`, `python3 -m jeweleye.model`) measures the blocks at its
corner (front-end pulses for both channels, the ac gain at every boost code, the limiting swing,
both DACs at every code, the clk edge at every pi code and the slicers' decision delay), runs the
RTL in Icarus on that corner's plant, and builds the bathtub from RJ, DCD, ISI, the residual PJ,
the pi INL and the CDR's own phase spread. The rate of 1e-12 is an estimate with 10 ps rms RJ and
40 ps pp of PJ at 5 MHz, at 0 and +-200 ppm. Figures from `signoff sim signoff/jeweleye.toml model
--corner X`, here as part of the same CI run:

| figure (model) | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| timing margin, long channel (UI) | at least 0.15 | 0.077 | 0.039 | 0.142 |
| timing margin, short channel (UI) | at least 0.15 | -0.079 | -0.092 | -0.058 |
| dlev span margin (mV) | at least 0 | 379.9 | 380.0 | 230.4 |
| lock words, long channel, 0 ppm | at most 2000 (stretch) | 960 | 256 | 384 |
| MM lock point / bathtub centre, long (ps from the pulse peak) | | -108.8 / -26.3 | -111.2 / -26.6 | -49.5 / -15.1 |
| MM lock point / bathtub centre, short (ps from the pulse peak) | | -85.4 / +94.0 | -110.2 / +67.2 | -71.3 / +95.1 |
| residual PJ long / short (ps pp) | | 44.4 / 47.0 | 42.9 / 48.2 | 42.7 / 45.8 |
| CDR phase spread long / short (ps rms) | | 4.3 / 4.1 | 5.0 / 5.6 | 4.5 / 6.6 |
| ISI long / short (ps pp) | | 63 / 7.8 | 78 / 5.0 | 55 / 9.3 |
| pi INL (ps) | | 9.3 | 18.9 | 20.5 |
| model part (CPU s), of which the stepped pi run | 300 (plan) | 1317, 903 | 1292, 861 | 1355, 949 |

Both margin rows are missed because the MM loop settles where h1 crosses zero, well ahead of the
bathtub centre, and no lock-point lever is built yet. The model bench weighs the levers at every
corner and prints each one's lock point and margin. Boost alone fails in both modes, because the
best code differs by corner. A fixed delay of the data slicers' clock behind the error slicers'
needs 83, 85 and 34 ps on the long channel at tt, ss_hot and ff_cold and 179, 177 and 166 ps on
the short one. At 60 ps it gives the long channel 0.210, 0.175 and 0.196 UI of margin but misses
the 0.04 UI centring (0.045 to 0.051 UI off), and 170 ps suits the short channel only if the delay
stays near 170 ps at every corner, which an inverter chain does not. A trained delay (at least
180 ps of range in steps of 8 ps or less, found by a training state in seq with the error slicer
as an eye monitor) meets both rows at every corner on the model (long 0.247, 0.216 and 0.240 UI,
short 0.287, 0.270 and 0.269 UI), assuming that training lands within half a pi step of the
centre.

## Logic

rtl/rx_logic.sv holds word_2to1, cdr_mm, seq, prbs7_chk, regs and pi_decode on the word clock,
which word_2to1 divides from clk250. Reset is asserted asynchronously, puts pi_decode on code 0's
pattern and is released on the second word clock. The demux's rstn comes from the IP's reset pin.

- cdr_mm sums the MM votes e[n](d[n-1] - d[n+1]) at d[n] = +1 over a word and drives a 7-bit phase
  accumulator with 16 fraction bits, which wraps modulo 128. The proportional step is 1/8 of a pi
  step a word on the sign of the vote sum, below 1/(D + 1) for the stated loop delay D = 6 words.
  The integral moves 2^-11 of a step a word while acquiring and 2^-13 once locked, only on vote sums
  of 3 or more, and saturates at 0.25 step a word (250 ppm). Each acquisition time-out restarts the
  integral at -0.15, +0.15 and 0 step a word in turn. dlev adapts sign-sign on every d = +1 sample
  of its phase, one code per 32 net votes.
- seq waits (WAIT, 2^20 words after reset), calibrates each data slicer with cal asserted by a
  6-bit successive approximation (8 settling and 8 counted words a bit, failure when the code ends
  at 0 or 63), acquires and tracks. A 64-word window passes when the vote sum is within +-48, the
  integral moves by at most 1/128 step a word, each phase has at least 32 informative samples and 8
  of each sign of e at d = +1, and both dlev codes are 36 or more. Four passing windows declare
  lock and eight failing ones drop it. A write to MODE or BOOST sends seq back to calibration with
  the CDR held.
- prbs7_chk synchronises itself to the word and counts errors while locked in a saturating counter.

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0 | MODE | [0] | 1 | 1 long, 0 short channel; a write recalibrates |
| 1 | BOOST | [3:0] short, [7:4] long | 0x40 | boost code of each mode; a write recalibrates |
| 2 | LOCK_POINT | [5:0] long, [13:8] short | 0x280C | data-clock delay code of each mode; the data slicers and the demux are clocked this far behind the error slicers |
| 3 | WAIT | [20:0] | 0x100000 | start-up wait in words |
| 4 | ENABLE | [0] seq, [1] CDR, [2] dlev adaptation, [3] checker | 0xF | enables |
| 5 | DLEV_START | [5:0] | 44 | dlev of both phases when the wait ends |
| 6 | ACQ_LIMIT | [15:0] | 4096 | acquisition time-out in words |
| 7 | STATUS (read only) | [2:0] state (0 wait, 1 cal, 2 settle, 3 acquire, 4 track, 5 failed), [3] lock, [4] cal fail even, [5] cal fail odd, [6] cal time-out, [7] acquisition time-out, [8] lock lost | 0 | status |
| 8 | ERRORS (read only, a write clears) | [15:0] | 0 | PRBS7 errors while locked, saturating |
| 9 | CODES (read only) | [6:0] pi code, [13:8] dlev_ev, [21:16] dlev_od | | loop codes |

The logic bench (`make logic`, `python3 -m jeweleye.logic`) runs the RTL in Icarus under cocotb
around a plant built from the channel and an analytic CTLE alone, with 10 ps RJ and 40 ps pp of PJ
at 5 MHz where a case calls for jitter. From `signoff sim signoff/jeweleye.toml logic` at
commit 060ed82 (2026-12-21):

| figure | limit | value |
|---|---|---|
| failed cases | 0 | 0 of 14 |
| unknown outputs after reset with clk250 stopped | 0 | 0 |
| lock words, long channel, 0 ppm | | 448 |
| phase spread, code peak to peak over 10,000 words, 0 / +200 / -200 ppm (steps) | | 3.02 / 4.30 / 4.30 |
| residual of 40 ps pp PJ at 5 MHz (ps pp) | | 41.4 |
| words simulated / bench CPU time | | 111,200 / 217 s |

The cases are lock and track at 0 ppm on both channels, +-200 ppm on the long channel with a relock
across the pi wrap held over 26 more wraps, +200 ppm on the short channel, calibration that cannot
succeed, a silent input, a 1010 clock pattern and a distant starting dlev (none locks, and the
time-out status is set), a boost write while tracking, the start-up wait, the 5 MHz PJ and
crossover cases, and reset with clk250 stopped. The short channel at +200 ppm locks only after one
acquisition time-out (5056 words), and the first lock at +-200 ppm is not steered across the wrap;
a boost write starts the relock that lands there.

## Using it

Two commands do all the set-up. The first runs the typical lane, the second passes the tests:

```
make lane
make test
```

`make lane` installs the Python packages, builds the channel's SPICE view and the RTL, and runs the
lane bench at tt through `signoff sim` (about 17 minutes of one core). `make test` installs the
packages, builds everything from source and runs pytest. CI runs `bash .ci/run` (also
`make check`), which calls `make test`, then `signoff run` on `signoff/jeweleye.toml`, prints each
bench run's time and then `signoff/pending`.

Other targets, each at `CORNER=tt` unless given: `make model`, `make logic`, `make pi`, `make dac`,
`make demux`, `make extract`, `make startup`, `make lane-settings` (clk edges of a short lane under
the first and the current simulator settings), `make pi-fit` (refits the pi unit weights over the
three corners), `make crossed BENCH=x CORNER=y` (block benches at crossed corners, see
doc/crossed_corners.md), `make codes` (the typical code search), `make lint` (Verilator and Yosys
on the logic) and `make eye RUN=folder` (redraws the eye from a lane run).

The project needs these tools on the machine: ngspice 45 with its d_cosim and Icarus bridge,
Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt` (cocotb among them), and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list and is not a
sign-off.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_lane.sp`, which only wires them |
| `benches/` | ngspice decks (`input`, `ctle`, `slicer`, `startup`, `demux` and its generator, `pi`), the logic's cocotb bench, the lane codes and the RTL co-simulation notes |
| `rtl/` | the logic (`rx_logic` and its modules) and the lane's d_cosim wrapper `lane_logic` |
| `jeweleye/` | `channel.py`, `lane.py`, `measure.py`; the model: `extract.py`, `dac.py`, `pi_phase.py`, `frontend.py`, `plant.py`, `jitter.py`, `stateye.py`, `model.py`; the logic's runner and bench (`logic_run.py`, `logic.py`) |
| `tests/` | pytest, the test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `corners/` | the crossed-corner configuration, which CI does not run |
| `doc/` | design review, design failures, crossed corners, plots and their generators |

## Lane codes

The lane still runs with fixed codes from `benches/lane_codes.json`: boost code 4 for the long
channel, trims 32 (the code that calibration finds with nominal devices at tt on the slicer bench),
dlev 40 (the code nearest the 262 mV main cursor in the tt DAC table) and pi code 27, the
Mueller-Muller point from the first typical search. The lane uses the same codes at every corner,
and its compare window and `sample_offset_ui` still use the flight time and decision delay stored
by that search. Codes found at each corner by the logic on the model will replace the file.

## What is not built yet

The lane's model part (codes from the logic on each corner's model), a lock-point lever, the
OpenROAD flow, the interpolator's layout, and two of the four planted faults (a circuit slip that
moves a row of the model, and the layout fault). Their rows and parts are listed in
`signoff/pending`, with every figure still missed. The design review and what covers each finding
are in `doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.
