# Crossed corners

The locked corners move process, supply, temperature and the kit's passives in step (tt, ss_hot
and ff_cold). The specification allows 1.71 to 1.89 V and 0 to 85 C with any process, and the kit
moves res and cap together but independently of the transistors. We ran the short block benches
once at corners that cross those ranges, to find a block that only works because its worst cases
are tied together. CI does not run these corners. Every figure here is from the schematic in
ngspice 45 with the kit's models.

## Corners

The first six are the planned crossings. The other seven were added to bracket the CTLE's boost,
which has the least margin, and to skew the n and p devices against each other.

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | 0 | high |
| ff_hot_low | ff | 1.71 | 85 | low |
| ss_rc_low | ss | 1.71 | 85 | low |
| ff_rc_high | ff | 1.89 | 0 | high |
| tt_rc_low | tt | 1.80 | 27 | low |
| tt_rc_high | tt | 1.80 | 27 | high |
| ff_hot_hv_low | ff | 1.89 | 85 | low |
| tt_hot_low | tt | 1.71 | 85 | low |
| ff_cold_lv_low | ff | 1.71 | 0 | low |
| sf_hot_low | sf | 1.71 | 85 | low |
| fs_hot_low | fs | 1.71 | 85 | low |
| sf_cold_high | sf | 1.71 | 0 | high |
| fs_cold_high | fs | 1.71 | 0 | high |

## How the runs were made

The configuration is `corners/crossed.toml`. It holds the same cells, [spice] options and benches
as the sign-off configuration, and its rows carry the same limits as the project's and the
specification's rows for these benches. A run is started with, for example,

```
make crossed BENCH=ctle CORNER=ss_cold
make crossed BENCH=slicer CORNER=ss_cold SAMPLES=5
```

which calls `signoff sim corners/crossed.toml BENCH --corner CORNER -j 1`. The slicer bench ran
5 fixed-seed mismatch samples at each corner (the locked rows use 20). The other benches ran
without mismatch. At most two simulations ran at once.

What was run:

- input, ctle, slicer, dac and startup at all 13 corners;
- the dac bench at tt, ss_hot and ff_cold from the sign-off configuration, for comparison;
- the demux bench at ss_cold, before and after the clock buffer was changed;
- the interpolator with its clock buffer and the lane's clock load at ss_cold, codes 12 to 20
  only, before and after the change (the pi bench's own measurement, called for that range from a scratch script outside the
  project, not committed).

The demux bench ran at ss_cold, and the interpolator bench's measurement on codes 12 to 20 at
ss_cold. The lane and the statistical model were not run at any crossed corner.

## Results: input, CTLE and start-up

| corner | return loss (dB) | boost, code 15 (dB) | boost, code 0 (dB) | vcm settling (ms) |
|---|---|---|---|---|
| limit | at most -10 | at least 14 | at most 3 | none |
| ss_cold | -22.1 | 19.16 | -0.47 | 5.40 |
| ff_hot_low | -22.1 | 14.69 | -0.39 | 4.83 |
| ss_rc_low | -21.6 | 15.40 | -0.33 | 4.93 |
| ff_rc_high | -22.4 | 19.44 | -0.58 | 5.32 |
| tt_rc_low | -20.9 | 15.99 | -0.38 | 4.66 |
| tt_rc_high | -21.8 | 18.68 | -0.52 | 5.48 |
| ff_hot_hv_low | -22.2 | 15.05 | -0.39 | 4.82 |
| tt_hot_low | -21.8 | 15.21 | -0.35 | 4.88 |
| ff_cold_lv_low | -20.8 | 16.77 | -0.40 | 4.51 |
| sf_hot_low | -21.9 | 15.15 | -0.46 | 4.81 |
| fs_hot_low | -21.8 | 15.19 | -0.28 | 4.94 |
| sf_cold_high | -22.6 | 18.63 | -0.70 | 5.30 |
| fs_cold_high | -22.0 | 18.87 | -0.42 | 5.43 |

Every row is met. The return loss lies between -20.8 and -22.6 dB, close to its figures at ss_hot
and ff_cold (-20.7 and -20.8 dB). The longest vcm settling is 5.48 ms at tt_rc_high, inside the
5.8 ms measured at ss_hot, from which the sequencer's start-up wait of about 6 ms is taken.

The maximum boost follows the passives more than the transistors. Both degeneration resistors are
res_high_po, and the boost is roughly the bypassed gain over the degenerated one, so the low
resistor corner takes 1.6 dB from it at tt (15.99 against 17.6 dB). It is lowest at ff_hot_low
(14.69 dB), where low res, a hot die and a low supply coincide. That is 0.69 dB above the limit,
where ff_cold keeps 3.0 dB. No change was made, but the CTLE has no margin left for a
resistor that lands low, and a redesign of its degeneration should be checked at ff_hot_low first.

## Results: slicer, 5 samples

| corner | offset after trim, worst (mV) | raw offset sigma, data (mV) | raw offset sigma, error (mV) |
|---|---|---|---|
| limit | at most 12 | none | none |
| ss_cold | 5.63 | 11.6 | 25.8 |
| ff_hot_low | 4.88 | 5.4 | 21.5 |
| ss_rc_low | 1.13 | 8.6 | 24.0 |
| ff_rc_high | 1.88 | 6.8 | 21.7 |
| tt_rc_low | 3.38 | 6.6 | 23.5 |
| tt_rc_high | 2.63 | 10.0 | 22.5 |
| ff_hot_hv_low | 3.38 | 5.5 | 22.1 |
| tt_hot_low | 5.63 | 6.6 | 22.8 |
| ff_cold_lv_low | 2.63 | 4.0 | 21.1 |
| sf_hot_low | 1.88 | 6.9 | 23.2 |
| fs_hot_low | 4.13 | 10.2 | 21.6 |
| sf_cold_high | 4.13 | 8.6 | 22.8 |
| fs_cold_high | 6.38 | 6.9 | 22.4 |

The trimmed offset is met at every corner. Five samples give a rough sigma only, so the raw
figures are not comparable with the 20-sample figures of the locked corners. Every corner drew the
same five seeds, and all five have a negative raw offset, so the trim codes sit between 32 and 40.

## Results: threshold DACs

| corner | error, code 32 (mV) | error, code 63 (mV) | trim, code 0 (mV) | trim, code 63 (mV) | largest trim step (mV) | error decision (ps) | data decision (ps) |
|---|---|---|---|---|---|---|---|
| limit | at most 20 | at least 725 | at least 70 | at least 70 | at most 8 | none | none |
| ss_cold | 4.39 | 1000.9 | 123.5 | 118.4 | 4.67 | 506.6 | 460.0 |
| ff_hot_low | 3.41 | 852.1 | 88.8 | 86.9 | 3.06 | 314.4 | 315.4 |
| ss_rc_low | 2.71 | 915.0 | 102.0 | 99.0 | 3.86 | 444.7 | 438.5 |
| ff_rc_high | no value | no value | no value | no value | no value | no value | no value |
| tt_rc_low | 0.12 | 902.8 | 92.7 | 91.5 | 3.20 | 325.3 | 324.7 |
| tt_rc_high | 0.12 | 1065.7 | 117.4 | 115.0 | 4.07 | 340.1 | 332.5 |
| ff_hot_hv_low | 3.66 | 857.1 | 97.2 | 95.1 | 3.36 | 257.9 | 260.0 |
| tt_hot_low | 0.12 | 894.9 | 93.8 | 92.0 | 3.13 | 365.1 | 361.3 |
| ff_cold_lv_low | 3.93 | 814.8 | 80.0 | 78.9 | 2.85 | 308.4 | 310.4 |
| sf_hot_low | 4.84 | 873.7 | 97.4 | 95.3 | 3.45 | 364.7 | 358.7 |
| fs_hot_low | 5.61 | 909.1 | 89.6 | 88.0 | 3.69 | 379.5 | 373.3 |
| sf_cold_high | 7.75 | 943.4 | 112.0 | 108.7 | 3.89 | 398.3 | 381.2 |
| fs_cold_high | no value | no value | no value | no value | no value | no value | no value |
| tt (locked) | 0.12 | 1008.0 | 105.8 | 103.7 | 3.53 | 332.7 | 326.5 |
| ss_hot (locked) | 4.40 | 1081.0 | 135.2 | 131.2 | 4.90 | 478.0 | 451.3 |
| ff_cold (locked) | 3.19 | 784.8 | 88.4 | 87.2 | 3.08 | 248.7 | 255.6 |

The decision columns are the time from the clock's mid-rail crossing to the output's, with 5 mV
of overdrive, as the dac bench prints them.

### DAC bench stops at ff_rc_high and fs_cold_high

At both corners the bench exits with "threshold at the end of its bracket", so none of its five
rows gets a value there, and those rows fail. The bench bisects each threshold inside 1.8 to 2.9
times the code's ref difference. At these corners the top error code has a large ref difference
(0.54 to 0.57 V) with fast nfets at 0 C, the signal pair leaves square law further, and the ratio
at code 63 falls to 1.73 (ff_rc_high, odd phase) and 1.70 (fs_cold_high). The slicer itself still
reaches the row. We ran the same bench with the lower bound of the bracket at 1.2 (a scratch
wrapper outside the project, not committed) and got:

| corner | error, code 32 (mV) | error, code 63 (mV) | trim, code 0 (mV) | trim, code 63 (mV) | largest trim step (mV) | error decision (ps) | data decision (ps) |
|---|---|---|---|---|---|---|---|
| ff_rc_high, wider bracket | 4.59 | 981.1 | 109.7 | 108.0 | 3.87 | 254.9 | 253.6 |
| fs_cold_high, wider bracket | 7.22 | 924.2 | 93.6 | 91.7 | 3.99 | 420.7 | 387.1 |

The bracket now starts at 1.2 times the ref difference, with one more bisection step so its
resolution stays finer than before. The dac bench at ff_rc_high then gave 4.66 mV at code 32,
979.1 mV at code 63, a trim reach of 110.0 and 107.8 mV and a largest trim step of 3.88 mV, and at
tt the same figures as before (0.06 mV, 1011.3 mV, 105.9 and 103.9 mV, 3.64 mV). At fs_cold_high
(`make crossed BENCH=dac CORNER=fs_cold_high`, run again on the circuits of the current lane) it
gave 7.14 mV at code 32, 918.6 mV at code 63, a trim reach of 94.9 and 93.0 mV and a largest trim
step of 4.04 mV, and every dac row is met there.

At ff_rc_high the two phases also differ more than elsewhere at code 63 (1121 mV even, 981 mV
odd, against 785 and 832 mV at ff_cold). Both are well above the row.

### Slowest decisions at ss_cold

The slicers decide latest at ss_cold, not at ss_hot. The error slicer takes 506.6 ps against
478.0 ps at ss_hot (29 ps later), and the data slicer 460.0 ps against 451.3 ps. The likely cause
is that at 1.71 V the threshold voltage of a cold slow die rises by more than its mobility gain
makes up, but this was not isolated. The offset and DAC rows are met there.

The demux now retimes its even bits on a late copy of clkb and keeps 135 ps of setup at ss_hot.
Its bench at ss_cold is described below.

## Clock buffer at ss_cold

The demux bench at ss_cold gave no figure, because the clock buffer stopped toggling: clk sat at
the supply and clkb at ground behind the bench's 1 GHz stand-in of 0.4 Vppd for the interpolator.
At ss, 1.71 V and 0 C the n and p thresholds of the buffer's self-biased class-A stages add up to
nearly the supply, so the stages carry almost no current at their trip point and have too little
gain at 1 GHz, and the coupling pairs then hold the two halves latched. The smallest input at which
the buffer still toggled every cycle was 0.16 Vppd at tt, 0.26 Vppd at ss_hot and 0.48 Vppd at
ss_cold (a sine behind 500 ohm and 10 fF into 75 fF a side, 0.02 Vppd steps). The real
interpolator swings 0.51 to 0.54 Vppd at ss_cold, and with it (codes 12 to 20 only, through the pi
bench's own measurement) the buffer did toggle, but with about 7 % of margin, a duty of 45.4 to
48.3 % and clk steps from -2.4 to 31.2 ps a code.

Low-Vt class-A stages (pfet W=2.4 L=0.35, nfet W=0.6 L=0.15, coupling and driver unchanged) mend
it: the smallest swing fell to 0.08, 0.12 and 0.10 Vppd at tt, ss_hot and ss_cold, the buffer
toggled at all 16 locked and crossed corners from 0.20 Vppd up with a duty of 48.4 to 50.6 %, and
the demux bench at ss_cold then gave 144.8 ps of setup to spare. That mend also shortens the clock
delay by 65 ps at tt and 146 ps at ss_hot and adds about 0.15 mW at tt, which would move the lane's
sampling instant with the typical codes by up to 0.29 UI. It is in the design now, because the lane
takes its codes from the logic on each corner's model. The demux bench after the change:

| corner | setup to spare (ps) | even (ps) | odd (ps) | retimed (ps) | least hold (ps) | ckbuf duty (%) | ckbuf power (mW) |
|---|---|---|---|---|---|---|---|
| limit | at least 100 | none | none | none | none | none | none |
| ss_cold | 144.8 | 253.5 | 144.8 | 152.2 | 296.3 | 49.09 | 0.79 |
| ss_hot (locked) | 133.9 | 282.1 | 164.9 | 133.9 | 288.3 | 49.79 | 0.85 |

With the interpolator at codes 12 to 20 at ss_cold the new buffer's clk steps by 3.9 to 11.3 ps a
code, where the first buffer's stepped by -2.4 to 31.2 ps (7.8 ps is ideal).

## Delay line and demux with both delay lines

The data-clock delay line and the demux with the shorter late-clock chain were run after the
corners above, at the crossings most likely to break them: the ckdelay bench (pi held at one
code, every delay code, both delay lines with the lane's load) at ss_cold and ff_hot_hv_low, and
the demux bench at ss_cold. The runs were `make crossed BENCH=ckdelay CORNER=ss_cold` and the
same for the other two, one simulator each, on the schematic.

| corner | range (ps) | largest step (ps) | reversed steps | data clock behind error clock at code 0 (ps) | duty (%) |
|---|---|---|---|---|---|
| limit | at least 200 | at most 8 | 0 | none | none |
| ss_cold | 294.6 | 7.38 | 0 | 16.6 | 49.1 to 51.2 |
| ff_hot_hv_low | 212.6 | 4.18 | 0 | 11.6 | 49.6 to 51.1 |

| demux at ss_cold | code 0 (ps) | code 63 (ps) |
|---|---|---|
| setup to spare, even / odd / retimed | 162.3 / 94.3 / 175.2 | 166.8 / 101.5 / 174.0 |
| least hold, data / error | 296.6 / 275.4 | 379.5 / 65.2 |

The delay line meets its rows at both corners. The demux misses its setup row at ss_cold by
5.7 ps on the odd bits at code 0, which go straight from the odd slicers into the phase
flip-flops. The flip-flop's own setup reads 119.8 ps there against 116.7 ps at ss_hot. It is
listed as `crossed_demux_setup` in `signoff/pending` and not mended yet.

## Summary of what failed

- The clock buffer stops toggling at ss_cold below 0.48 Vppd, about 7 % under the interpolator's
  smallest swing there (mended with low-Vt class-A stages).
- The dac bench's bracket gave no value at ff_rc_high and fs_cold_high (mended).
- The slicers decide latest at ss_cold (506.6 ps for the error slicer), which the demux's late
  even retiming covers at ss_hot; the demux could not be timed at ss_cold behind the latched
  buffer.
- The CTLE's boost at code 15 falls to 14.69 dB at ff_hot_low, 0.69 dB above its row.
- The demux's odd bits have 94.3 ps of setup to spare at ss_cold at delay code 0, 5.7 ps short of
  the row (open).
