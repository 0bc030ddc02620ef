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
                                         logic at 125 MHz: word_2to1, pi_decode (cdr_mm, seq, prbs7_chk, regs to come)
```

## Results

Every figure below is from schematic simulation in ngspice 45 with the kit's models; nothing is
extracted yet and the statistical model is not built yet. The lane figures come from
`python3 -m jeweleye.lane` (the `lane` bench) on the long channel with every block of the data path
as transistors and the RTL in Icarus through d_cosim.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 | 7 | lane, schematic |
| bits compared / simulated | at least 254 | 304 / 360 | 288 / 360 | 304 / 360 | lane, schematic |
| eye height at the slicer input (mV) | at least 60 at ss_hot | 458 | 566 | 345 | lane, schematic |
| eye width at 0 V (UI) | at least 0.4 at ss_hot | 0.877 | 0.858 | 0.872 | lane, schematic |
| latency, pad to word register (UI) | at most 56 | 24.3 | 24.9 | 23.8 | lane, schematic |
| energy per bit (pJ) | at most 5 (stretch) | 3.70 | 3.40 | 4.02 | lane, schematic |
| sampling instant from the eye centre (UI) | at most 0.05 (design review) | 0.133 | 0.207 | 0.457 | lane, schematic |
| CTLE boost at 1 GHz, code 15 (dB) | at least 14 | 17.6 | 18.1 | 17.0 | ctle bench, schematic |
| CTLE boost at 1 GHz, code 0 (dB) | at most 3 | -0.4 | -0.5 | -0.4 | ctle bench, schematic |
| slicer offset after trim, 20 samples (mV) | at most 12 | 1.9 | 2.6 | 1.9 | slicer bench, schematic |
| raw offset sigma, CTLE and slicer (mV) | stretch, none | 14.4 | 14.3 | 14.5 | slicer bench, schematic |
| differential return loss to 1 GHz (dB) | at most -10 | -26.0 | -20.7 | -20.8 | input bench, schematic |
| pi INL / DNL (ps) | INL within 5 (plan) | 2.4 / 1.1 | 3.5 / 1.4 | 7.5 / 1.6 | `make pi`, schematic |

The lane columns are from the `lane` bench in one whole `signoff run` on a clean clone
(2414 s of CI wall time on 8 cores), and the ctle, slicer and input rows from those benches in a later whole run on a
clean clone of the same circuits. The pi row is from `benches/pi.py` (`make pi`) at each corner,
with the real ckbuf as load. The lane ran with the codes in `benches/lane_codes.json`. At ff_cold the
lane makes 7 bit errors: the typical codes are used at every corner, and the faster clock path puts
the sampling instant 0.457 UI from the eye centre, at the crossing. Codes found per corner by the
logic on the model will replace them. Every row still missed is listed in `signoff/pending` with its
reason.

Power at tt from the same lane run: CTLE 3.42 mW, four slicers 0.76 mW, pi 1.67 mW, ckbuf 0.99 mW,
demux 0.37 mW, bias 0.19 mW, 7.4 mW in all.

![channel loss](doc/channel_loss.png) ![eye](doc/eye_tt_long.png)

## Using it

Two commands do all the set-up. The first runs the typical lane, the second passes the tests:

```
make lane
make test
```

`make lane` installs the Python packages, builds the channel's SPICE view and the RTL, and runs the
lane bench at tt through `signoff sim` (about 35 minutes of one core). `make test` installs the
packages, builds everything from source and runs pytest. CI runs `bash .ci/run` (also
`make check`), which calls `make test`, then `signoff run` on `signoff/jeweleye.toml` and prints
`signoff/pending`.

Other targets: `make codes` (searches the lane codes at tt, about an
hour), `make eye RUN=folder` (redraws the eye from a lane run), `make pi`, `make demux` and
`make startup CORNER=ss_hot` (design benches with no row).

The project needs these tools on the machine: ngspice 45 with its d_cosim and Icarus bridge,
Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list and is not a sign-off.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_lane.sp`, which only wires them |
| `benches/` | ngspice decks (`input`, `ctle`, `slicer`, `startup`, `demux`, `pi`), the lane codes and the RTL co-simulation wrapper |
| `rtl/` | `word_2to1`, `pi_decode` and the wrapper the lane runs through d_cosim |
| `jeweleye/` | `channel.py` (RLGC channel and its SPICE view), `lane.py` (the transistor lane), `measure.py` |
| `tests/` | pytest: channel, measurement code, RTL reset and decode |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, design failures, plots and their generators |

## Lane codes

Until the logic exists, the lane runs with fixed codes: boost code 4 for the long channel (the code
with the least ISI at tt, since code 15 over-equalizes it), trims from a calibration run of the lane
with cal asserted, dlev at the main cursor, and the pi code at the Mueller-Muller point of the
front end's pulse response. The sampling phase for the pi code is measured from ck0 to the slicer's
decision instant, with pulses swept against the loaded clock. `make codes` reruns that search at tt
and rewrites `benches/lane_codes.json`. The lane uses the same typical codes at every corner. The
committed codes came from a search in which the pi, ckbuf and demux were still behavioural; the pi
code was then re-aimed with the real interpolator's measured phase at code 0.

## What is not built yet

The logic (cdr_mm, seq, prbs7_chk, regs) and its bench, the statistical model, the OpenROAD flow,
the interpolator's layout and the four planted faults. Their rows and parts are listed in
`signoff/pending`. The design review and what covers each finding are in
`doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.
