import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from jeweleye.deck import SPICEINIT

CODES = 64
ZERO = 32
# Bisected codes. The data DAC's are taken on both sides of its three upper carries, where its
# largest step lies. The error DAC waits about 25 ns for its refs after every code change, so it
# keeps its six codes.
ERR_CODES = (16, 32, 40, 48, 56, 63)
TRIM_CODES = (0, 15, 16, 31, 32, 47, 48, 56, 63)
STEPS = 8
SLICERS = ("err_ev", "err_od", "trim_ev", "trim_od")
CELLS = ("bias", "ctle", "slicer_data", "slicer_err", "ckbuf")

# Bisection brackets around the pair ratio, as a multiple of the ref difference
RATIO_LOW = 1.2
RATIO_HIGH = 2.9
BRACKET_MARGIN = 0.015  # V, covers the offset where the ref difference is near zero
MOVES = 4  # searches past an end before a threshold counts as missing
OVERLAP_STEPS = 4

# EARLY READING
# The old tables read the decision of the second clock edge of each phase just before its next
# edge, from a fresh operating point. The dac bench still does so at one pair of codes, beside
# the settled thresholds.
EARLY = (56, 0)
READ_EVEN = 2.5e-9
READ_ODD = 3.0e-9
TRAN_STEP = 20e-12
TRAN_STOP = 3.02e-9
DELAY_OVERDRIVE = 0.005
DELAY_STOP = 4.02e-9
DELAY_SETTLE = 44e-9

# SETTLED READING
# The refs settle over 3 to 9 ns after the operating point, because the pairs' charge moves them
# away from their .op values, so every search runs in one transient after a first settle. A code
# change then waits for the group's ref difference to settle from its step. Each input is changed
# and read while its clock is low, and a step of the bisection lasts two clock cycles and reads
# the second decision. The first decision after a change read the error slicer's threshold 46 mV
# high at code 56 at ff_cold, on the even phase only.
SLOT = 2e-9
PAUSE = {"ev": 0.5e-9, "od": 1.0e-9}
FIRST_SETTLE = 45e-9
SETTLE_TAU = {"err": 4e-9, "trim": 1e-9}  # ref difference, above the 3 ns seen at tt
SETTLE_LEFT = 100e-6  # V of ref difference left from a code step
SETUP_GUARD = 50e-12  # no clock edge this soon after an input change
READ_GUARD = 50e-12  # and no output change this soon before a read


class DacError(RuntimeError):
    pass


# DECK

def fixture(header, netlists, vdd):
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    slicers = []
    for name in SLICERS:
        kind = "slicer_err" if name.startswith("err") else "slicer_data"
        clock = "clk" if name.endswith("ev") else "clkb"
        pins = " ".join(f"{name[:-3]}{bit}" for bit in range(6))
        slicers.append(f"""V{name}_p {name}_p ctle_p 0
V{name}_n {name}_n ctle_n 0
Vswing_{name} {name}_s {name}_n pulse(0 0 0 20p 20p 980p 2n)
x{name} {name}_p {name}_s {clock} q_{name} qb_{name} {pins} vbn vdd_slicer 0 {kind}
cw_q_{name} q_{name} 0 8f  $ 40 um, slicer to demux
XMl{name}p load_{name} q_{name} vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl{name}n load_{name} q_{name} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58""")
    pins = code_pins(vdd)
    return f"""slicer DAC tables: clocked bisection at a few codes, ref differences at every code
.include {Path(header).resolve()}
{includes}

* The header's reltol of 1e-4 serves the offset benches. The tables work in millivolts and run
* at the default.
.options reltol=1e-3

* SUPPLIES AND BIAS
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_ckbuf vdd_ckbuf 0 {vdd}
Vdd_slicer vdd_slicer 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Iref vdd_bias iref 100u
xbias iref vbn vbp vcm vdd_bias 0 bias
cw_vbn vbn 0 80f  $ 400 um
cw_vcm vcm 0 40f  $ 200 um

* CTLE, INPUTS HELD AT VCM BY CAL
Rin_p in_p vcm 50
Rin_n in_n vcm 50
Vcal cal 0 {vdd}
xctle in_p in_n ctle_p ctle_n 0 0 0 0 cal vcm vbn vdd_ctle 0 ctle
cw_ctle_p ctle_p 0 24f  $ 120 um
cw_ctle_n ctle_n 0 24f  $ 120 um

* CLOCK PATH
* The interpolator output is stood in for by a 1 GHz sine behind its own 700 ohm loads and
* 100 fF across. The ckbuf is AC coupled and its first edge comes early, so decisions are
* read from the second edge on.
Vpi_p pi_src_p 0 sin(1.48 0.3 1G 0.2n)
Vpi_n pi_src_n 0 sin(1.48 -0.3 1G 0.2n)
Rpi_p pi_src_p pi_p 700
Rpi_n pi_src_n pi_n 700
Cpi pi_p pi_n 100f
cw_pi_p pi_p 0 10f  $ 50 um
cw_pi_n pi_n 0 10f  $ 50 um
xckbuf pi_p pi_n clk clkb vdd_ckbuf 0 ckbuf
cw_clk clk 0 30f  $ 150 um
cw_clkb clkb 0 30f  $ 150 um
cdemux_clk clk 0 6f  $ demux clock pins, from its 1 GHz input admittance
cdemux_clkb clkb 0 6f

* CODE PINS
{pins}

* SLICERS
* Each slicer has its own test offset between the CTLE and its inputs, half in each leg, and a
* swing source that only the delay run uses.
{chr(10).join(slicers)}
"""


def code_pins(vdd):
    # The bits follow the code set on Vcode_err and Vcode_trim, so a .dc sweep covers every code.
    pins = []
    for group in ("err", "trim"):
        pins.append(f"Vcode_{group} code_{group} 0 0")
        for bit in range(6):
            level = f"floor(v(code_{group})/{2 ** bit} + 0.001) - 2*floor(v(code_{group})/{2 ** (bit + 1)} + 0.0005)"
            pins.append(f"B{group}{bit} {group}_src{bit} 0 V = {vdd}*({level})")
            pins.append(f"R{group}{bit} {group}_src{bit} {group}{bit} 1k")
    return "\n".join(pins)


def set_code(err, trim):
    return f"alter vcode_err = {err}\nalter vcode_trim = {trim}"


def sweep_text(header, netlists, vdd):
    # Ref differences need no clock, and without mismatch every slicer of a kind has the same DAC,
    # so one cell of each kind with clk held low gives the whole table in two .dc sweeps.
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    pins = code_pins(vdd)
    lines = [f"""slicer DAC ref differences at every code
.include {Path(header).resolve()}
{includes}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn vbp vcm vdd 0 bias
Vin in 0 {{vdd - 0.65}}
Vclk clk 0 0
{pins}
xerr in in clk q_err qb_err err0 err1 err2 err3 err4 err5 vbn vdd 0 slicer_err
xtrim in in clk q_trim qb_trim trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd 0 slicer_data
.control
set num_threads=1
let code = 0
let sweep_err = vector({CODES})
let sweep_trim = vector({CODES})
let diff_err = 0
let diff_trim = 0"""]
    for group in ("err", "trim"):
        lines.append(f"dc vcode_{group} 0 {CODES - 1} 1")
        lines.append(f"let sweep_{group} = v(x{group}.ref_p) - v(x{group}.ref_n)")
    lines.append(f"""repeat {CODES}
  let diff_err = sweep_err[code]
  let diff_trim = sweep_trim[code]
  echo "ref $&code $&diff_err $&diff_err $&diff_trim $&diff_trim"
  let code = code + 1
end
echo "done"
.endc
.end
""")
    return "\n".join(lines)


def apply_tests(names):
    lines = []
    for name in names:
        lines.append(f"alter v{name}_p = $&test_{name}/2")
        lines.append(f"alter v{name}_n = -$&test_{name}/2")
    return lines


def bracket(diff):
    center = (RATIO_LOW + RATIO_HIGH) / 2 * diff
    half = (RATIO_HIGH - RATIO_LOW) / 2 * abs(diff) + BRACKET_MARGIN
    return center - half, center + half


def moved(first_low, first_high, side):
    # The next bracket has the same width, so the same resolution, and overlaps the end reached
    # by a few steps, so a threshold just past that end still lies inside it.
    width = first_high - first_low
    overlap = OVERLAP_STEPS * width / 2 ** STEPS
    if side < 0:
        return first_low + overlap - width, first_low + overlap
    return first_high - overlap, first_high - overlap + width


def group_of(name):
    return "err" if name.startswith("err") else "trim"


def searched_codes(name):
    return ERR_CODES if group_of(name) == "err" else TRIM_CODES


def first_brackets(diffs):
    """Bracket of every search, keyed by (slicer, code)."""
    return {(name, code): bracket(diffs[name][code]) for name in SLICERS for code in searched_codes(name)}


def bisection_lines(err, trim, brackets, vdd):
    lines = [f"* ERROR CODE {err}, TRIM CODE {trim}", set_code(err, trim)]
    for name in SLICERS:
        low, high = brackets[name]
        lines.append(f"let low_{name} = {low:.6f}")
        lines.append(f"let high_{name} = {high:.6f}")
        lines.append(f"let first_low_{name} = low_{name}")
        lines.append(f"let first_high_{name} = high_{name}")
    lines.append(f"repeat {STEPS}")
    for name in SLICERS:
        lines.append(f"  let test_{name} = (low_{name} + high_{name})/2")
    lines += ["  " + line for line in apply_tests(SLICERS)]
    lines.append(f"  tran {TRAN_STEP:g} {TRAN_STOP:g}")
    lines.append("  linearize " + " ".join(f"v(q_{name})" for name in SLICERS))
    for name in SLICERS:
        point = round((READ_EVEN if name.endswith("ev") else READ_ODD) / TRAN_STEP)
        lines.append(f"  if v(q_{name})[{point}] > {vdd / 2}")
        lines.append(f"    let high_{name} = test_{name}")
        lines.append("  else")
        lines.append(f"    let low_{name} = test_{name}")
        lines.append("  end")
    lines.append("end")
    if (err, trim) == (ZERO, ZERO):
        for name in SLICERS:
            lines.append(f"let zero_{name} = (low_{name} + high_{name})/2")
    values = " ".join(f"$&low_{name} $&high_{name} $&first_low_{name} $&first_high_{name}" for name in SLICERS)
    lines.append(f'echo "threshold {err} {trim} {values}"')
    return lines


def delay_lines(vdd):
    # The test offsets hold the settled code-32 thresholds, so the run settles before its edges
    # are timed, as the searches do. The swing sources toggle the inputs by the overdrive every
    # cycle, changing while the clock is low, and the wait is a whole number of their periods.
    lines = ["* DECISION DELAY AT CODE 32", set_code(ZERO, ZERO)]
    for name in SLICERS:
        lines.append(f"let test_{name} = zero_{name}")
    lines += apply_tests(SLICERS)
    for name in SLICERS:
        start = 0.45e-9 if name.endswith("ev") else 0.95e-9
        lines.append(f"alter @vswing_{name}[pulse] = [ {-DELAY_OVERDRIVE} {DELAY_OVERDRIVE} {start:g} 20p 20p 980p 2n ]")
    stop = DELAY_SETTLE + DELAY_STOP
    lines.append(f"tran {TRAN_STEP:g} {stop:g}")
    # Each edge is looked for from 0.4 ns ahead of where the clock's delay puts it, since that
    # delay moves with the corner, and each decision from its own edge.
    for name in SLICERS:
        clock = "clk" if name.endswith("ev") else "clkb"
        after = DELAY_SETTLE + (2.2e-9 if name.endswith("ev") else 2.7e-9)
        lines.append(f"meas tran edge_{name} when v({clock})={vdd / 2} rise=1 td={after:g}")
        lines.append(f"meas tran out_{name} when v(q_{name})={vdd / 2} cross=1 td=$&edge_{name}")
        lines.append(f"let delay_{name} = out_{name} - edge_{name}")
    lines.append(f"meas tran supply avg i(vdd_slicer) from={stop - 2.02e-9:g} to={stop - 0.02e-9:g}")
    lines.append("let power = -supply*" + f"{vdd}")
    values = " ".join(f"$&delay_{name}" for name in SLICERS)
    lines.append(f'echo "delay {values}"')
    lines.append('echo "power $&power"')
    return lines


def settle_time(group, step):
    """Wait after a code change whose ref difference moves by step volts."""
    if abs(step) <= SETTLE_LEFT:
        return 0.0
    return SETTLE_TAU[group] * math.log(abs(step) / SETTLE_LEFT)


def plan(searches, diffs, vdd):
    """Pause instants of one settled run and what happens at each.

    searches maps (slicer, code) to the bracket of its bisection. Each group of slicers (error,
    data) takes its codes in rising order. Returns {instant in ps: [control lines]}, the starting
    code of each group and the instant of the last pause.
    """
    events = {}

    def at(instant, lines):
        events.setdefault(round(instant * 1e12), []).extend(lines)

    start, last = {}, 0.0
    for group in ("err", "trim"):
        names = [name for name in SLICERS if group_of(name) == group]
        codes = sorted({code for name, code in searches if name in names})
        if not codes:
            continue
        start[group] = codes[0]
        ready, done, previous = FIRST_SETTLE, None, None
        for code in codes:
            if previous is not None:
                shift = max(abs(diffs[name][code] - diffs[name][previous]) for name in names)
                ready = done + settle_time(group, shift)
                # inputs wait at their brackets' centres while the refs settle
                lines = [f"alter vcode_{group} = {code}"]
                for name in names:
                    if (name, code) in searches:
                        lines += [f"let test_{name} = {sum(searches[(name, code)]) / 2:.6f}"] + apply_tests([name])
                at(done, lines)
            first = math.ceil(ready / SLOT - 1e-6)
            for name in names:
                if (name, code) not in searches:
                    continue
                low, high = searches[(name, code)]
                for step in range(STEPS + 1):
                    lines = []
                    if step == 0:
                        lines += [f"let low_{name} = {low:.6f}", f"let high_{name} = {high:.6f}"]
                    else:
                        lines += [f"if v(q_{name})[last] > {vdd / 2:g}",
                                  f"  let high_{name} = test_{name}", "else", f"  let low_{name} = test_{name}", "end"]
                    if step < STEPS:
                        lines += [f"let test_{name} = (low_{name} + high_{name})/2"] + apply_tests([name])
                    else:
                        lines += [f"let diff_{name} = v(x{name}.ref_p)[last] - v(x{name}.ref_n)[last]",
                                  f'echo "search {name} {code} $&low_{name} $&high_{name} {low:.6f} {high:.6f} $&diff_{name}"']
                        if code == ZERO:
                            lines.append(f"let zero_{name} = (low_{name} + high_{name})/2")
                    at((first + step) * SLOT + PAUSE[name[-2:]], lines)
            done = (first + STEPS) * SLOT + PAUSE["od"]
            previous = code
        last = max(last, done)
    return events, start, last


def settled_lines(searches, diffs, vdd):
    events, start, last = plan(searches, diffs, vdd)
    lines = ["* SETTLED SEARCHES"]
    for group, code in start.items():
        lines.append(f"alter vcode_{group} = {code}")
        for name in SLICERS:
            if group_of(name) == group and (name, code) in searches:
                lines += [f"let test_{name} = {sum(searches[(name, code)]) / 2:.6f}"] + apply_tests([name])
    lines.append("save v(clk) v(clkb) " + " ".join(f"v(q_{name}) v(x{name}.ref_p) v(x{name}.ref_n)" for name in SLICERS))
    lines += [f"stop when time = {instant * 1e-12:.6e}" for instant in sorted(events)]
    lines.append(f"tran {TRAN_STEP:g} {last + SLOT / 2:.6e}")
    for instant in sorted(events):
        lines.append("let last = length(time) - 1")
        lines += events[instant]
        lines.append("resume")
    lines.append("wrdata settled.txt v(clk) v(clkb) " + " ".join(f"v(q_{name})" for name in SLICERS))
    lines += ["destroy all", "delete all"]
    return lines


def deck_text(header, netlists, vdd, searches, diffs, early=None, delay=False):
    """One run: the early bisection at one pair of codes if asked, the settled searches, the delay run if asked."""
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name in SLICERS:
        control.append(f"let test_{name} = 0")
        for kind in ("diff", "low", "high", "first_low", "first_high", "zero", "delay"):
            control.append(f"let {kind}_{name} = 0")
    control.append("let power = 0")
    if early:
        control += bisection_lines(early[0], early[1], early[2], vdd)
    control += settled_lines(searches, diffs, vdd)
    if delay:
        control += delay_lines(vdd)
    control += ['echo "done"', ".endc", ".end", ""]
    return fixture(header, netlists, vdd) + "\n" + "\n".join(control)


# RESULTS

def parse_log(text):
    """ref lines by code, early thresholds by code pair, searches by (slicer, code), delay and power."""
    ref = {}
    bisected = {}
    searches = {}
    delay = None
    power = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("ref", "threshold", "search", "delay", "power"):
            continue
        if words[0] == "search":
            if len(words) != 8 or words[1] not in SLICERS:
                raise DacError(f"short line: {line.strip()}")
            words = [words[0]] + words[2:]
            name = line.split()[1]
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError as error:
            raise DacError(f"unreadable line: {line.strip()}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise DacError(f"non-finite value: {line.strip()}")
        if words[0] == "ref":
            if len(numbers) != 1 + len(SLICERS):
                raise DacError(f"short line: {line.strip()}")
            ref[int(numbers[0])] = numbers[1:]
        elif words[0] == "threshold":
            if len(numbers) != 2 + 4 * len(SLICERS):
                raise DacError(f"short line: {line.strip()}")
            bisected[(int(numbers[0]), int(numbers[1]))] = [numbers[2 + 4 * index:6 + 4 * index]
                                                            for index in range(len(SLICERS))]
        elif words[0] == "search":
            searches[(name, int(numbers[0]))] = numbers[1:]
        elif words[0] == "delay":
            if len(numbers) != len(SLICERS):
                raise DacError(f"short line: {line.strip()}")
            delay = numbers
        elif len(numbers) == 1:
            power = numbers[0]
    if "done" not in text.split():
        raise DacError("the run did not finish")
    return ref, bisected, searches, delay, power


def bracket_end(low, high, first_low, first_high):
    """-1 or 1 for a search that never left the low or the high end of its bracket, else 0."""
    resolution = (first_high - first_low) / 2 ** STEPS
    if not first_low < first_high:
        raise DacError(f"empty bracket {first_low} to {first_high}")
    if low - first_low < resolution / 2:
        return -1
    if first_high - high < resolution / 2:
        return 1
    return 0


def bisected_threshold(low, high, first_low, first_high):
    # A search that never left an end of its bracket has no threshold inside it.
    if bracket_end(low, high, first_low, first_high):
        raise DacError(f"threshold at the end of its bracket {first_low:.4f} to {first_high:.4f} V")
    return (low + high) / 2


def settle(results, search, moves=MOVES):
    """Thresholds from bisection results (low, high, first low, first high), moving the bracket of
    any search that ended at an end. search takes {key: (low, high)} and returns the results of
    those keys. Returns the thresholds and the number of searches moved."""
    results = dict(results)
    count = 0
    for _ in range(moves):
        pending = {key: moved(result[2], result[3], side) for key, result in results.items()
                   if (side := bracket_end(*result))}
        if not pending:
            break
        found = search(pending)
        if set(found) != set(pending):
            raise DacError("moved bisections missing for some codes")
        results.update(found)
        count += len(pending)
    return {key: bisected_threshold(*result) for key, result in results.items()}, count


def interpolate(diff, codes, thresholds):
    """Threshold at every code from bisections at a few, through the ratio of threshold to ref difference."""
    diff = np.asarray(diff, dtype=float)
    codes = [int(code) for code in codes]
    thresholds = np.asarray(thresholds, dtype=float)
    if diff.ndim != 1 or len(codes) != len(thresholds) or len(set(codes)) != len(codes):
        raise DacError("codes and thresholds do not pair up")
    if not np.all(np.isfinite(diff)) or not np.all(np.isfinite(thresholds)):
        raise DacError("non-finite input")
    order = np.argsort(codes)
    codes = [codes[index] for index in order]
    thresholds = thresholds[order]
    anchor = min(range(len(codes)), key=lambda index: abs(diff[codes[index]]))
    if anchor == 0 or anchor == len(codes) - 1:
        raise DacError("bisected codes must lie on both sides of the balanced code")

    # RATIO AT THE BISECTED CODES
    base_diff = diff[codes[anchor]]
    base = thresholds[anchor]
    ratio = np.empty(len(codes))
    for index, code in enumerate(codes):
        if index != anchor:
            span = diff[code] - base_diff
            if abs(span) < 1e-9:
                raise DacError(f"code {code} has the ref difference of the balanced code")
            ratio[index] = (thresholds[index] - base) / span
    ratio[anchor] = math.nan

    # RATIO BETWEEN THEM
    table = np.empty(len(diff))
    for code in range(len(diff)):
        below = [index for index, known in enumerate(codes) if known <= code]
        above = [index for index, known in enumerate(codes) if known >= code]
        if below and codes[below[-1]] == code:
            table[code] = thresholds[below[-1]]
            continue
        lower = below[-1] if below else None
        upper = above[0] if above else None
        if lower is None or lower == anchor and code < codes[anchor]:
            local = ratio[upper]
        elif upper is None:
            local = ratio[lower]
        elif lower == anchor:
            local = ratio[upper]
        elif upper == anchor:
            local = ratio[lower]
        else:
            weight = (code - codes[lower]) / (codes[upper] - codes[lower])
            local = (1 - weight) * ratio[lower] + weight * ratio[upper]
        table[code] = base + local * (diff[code] - base_diff)
    return table


def check_monotonic(table, name="table"):
    steps = np.diff(np.asarray(table, dtype=float))
    if len(table) != CODES or not np.all(steps > 0):
        raise DacError(f"{name} is not monotonic over {CODES} codes")


def figures(tables):
    errs = [np.asarray(tables[name]) for name in ("err_ev", "err_od")]
    trims = [np.asarray(tables[name]) for name in ("trim_ev", "trim_od")]
    return {
        "err_low_mv": max(abs(table[ZERO]) for table in errs) * 1e3,
        "err_top_mv": min(table[-1] for table in errs) * 1e3,
        "err_step_max_mv": max(np.max(np.diff(table[ZERO:])) for table in errs) * 1e3,
        "trim_reach_neg_mv": min(-table[0] for table in trims) * 1e3,
        "trim_reach_pos_mv": min(table[-1] for table in trims) * 1e3,
        "trim_step_max_mv": max(np.max(np.diff(table)) for table in trims) * 1e3,
    }


# RUNS

def header_vdd(header):
    found = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise DacError(f"no vdd in {header}")
    return float(found.group(1))


def run_deck(workdir, name, text):
    """Run one deck; returns its log and the CPU seconds of its ngspice."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    path = folder / f"{name}.log"
    with path.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = path.read_text(errors="replace")
    trouble = re.search(r"^.*(\berror\b|timestep too small|aborted|failed).*$", log, re.M | re.I)
    if process.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit status {process.returncode}"
        raise DacError(f"ngspice {name} failed: {reason} (see {path})")
    return log, usage.ru_utime + usage.ru_stime


def check_timing(wave, searches, diffs, vdd):
    """The settled run's pauses must fall while each phase's clock is low, after its decision.

    Returns the reads that came within READ_GUARD of their decision's crossing. Such a decision is
    slow because its input lies within a few microvolts of the threshold, and its read still takes
    the crossed value, so it is counted, not refused.
    """
    events, _, _ = plan(searches, diffs, vdd)
    t = wave["time"]
    close = 0
    for phase, clock in (("ev", "v(clk)"), ("od", "v(clkb)")):
        pauses = np.array(sorted(instant * 1e-12 for instant in events
                                 if abs((instant * 1e-12 - PAUSE[phase]) / SLOT - round((instant * 1e-12 - PAUSE[phase]) / SLOT)) < 1e-6))
        edges = crossings(t, wave[clock], vdd / 2, rising=True)
        outputs = np.concatenate([crossings(t, wave[f"v(q_{name})"], vdd / 2) for name in SLICERS if name.endswith(phase)])
        if pauses.size == 0:
            continue
        if edges.size < 2:
            raise DacError(f"the {phase} clock does not toggle in the settled run")
        for pause in pauses:
            if np.any((edges >= pause) & (edges < pause + SETUP_GUARD)):
                raise DacError(f"a {phase} clock edge follows the input change at {pause * 1e9:.2f} ns too closely")
            if np.any((outputs > pause - READ_GUARD) & (outputs <= pause)):
                close += 1
    return close


def crossings(t, y, level, rising=None):
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise DacError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise DacError(f"{path} is garbled") from None
    if len(lines) < 3 or rows.ndim != 2 or rows.shape[1] != len(lines[0]) or not np.all(np.isfinite(rows)):
        raise DacError(f"{path} is garbled")
    return {name.lower(): rows[:, index] for index, name in enumerate(lines[0])}


def tabulate(header, netlists, workdir, extras=None, usage=None):
    """Both DAC tables of every slicer; usage, a dict, receives the CPU seconds of the runs."""
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    for path in [header, *netlists]:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise DacError(f"{path} is missing")
    vdd = header_vdd(header)

    # REF DIFFERENCES
    log, seconds = run_deck(workdir, "dac_sweep", sweep_text(header, netlists, vdd))
    ref = parse_log(log)[0]
    if sorted(ref) != list(range(CODES)):
        raise DacError("ref differences missing for some codes")
    diffs = {name: [ref[code][index] for code in range(CODES)] for index, name in enumerate(SLICERS)}

    # SEARCHES
    # A search that ends at an end of its bracket is run again with its bracket moved past that
    # end, in a settled run of its own. The first run also gives the bench's early reading and
    # the decision delay.
    first = first_brackets(diffs)
    measured = {"seconds": seconds, "delay": None, "power": None, "decks": 0, "early": None, "diff": {},
                "close_reads": 0}

    def search(pending):
        label = "dac" if measured["decks"] == 0 else f"dac_move{measured['decks']}"
        opening = measured["decks"] == 0 and extras is not None
        measured["decks"] += 1
        early = None
        if opening:
            early = (*EARLY, {name: first[(name, EARLY[0] if group_of(name) == "err" else EARLY[1])] for name in SLICERS})
        text = deck_text(header, netlists, vdd, pending, diffs, early=early, delay=opening)
        log, cpu = run_deck(workdir, label, text)
        measured["seconds"] += cpu
        _, bisected, found, delay, power = parse_log(log)
        measured["close_reads"] += check_timing(read_wave(Path(workdir) / label / "settled.txt"), pending, diffs, vdd)
        if opening:
            if EARLY not in bisected or delay is None or power is None:
                raise DacError("the first run gave no early reading, delay or power")
            measured.update(early=dict(zip(SLICERS, bisected[EARLY])), delay=delay, power=power)
        if set(found) != set(pending):
            raise DacError("bisections missing for some codes")
        measured["diff"].update({key: values[4] for key, values in found.items()})
        return {key: values[:4] for key, values in found.items()}

    thresholds, moves = settle(search(first), search)
    tables = {}
    found = {}
    for name in SLICERS:
        found[name] = {code: thresholds[(name, code)] for code in searched_codes(name)}
        table = interpolate(diffs[name], list(found[name]), list(found[name].values()))
        check_monotonic(table, name)
        tables[name] = [float(value) for value in table]
    if usage is not None:
        usage["seconds"] = measured["seconds"]
        usage["close_reads"] = measured["close_reads"]
    if extras is not None:
        extras["bisected"] = found
        extras["delay"] = dict(zip(SLICERS, measured["delay"]))
        extras["power"] = measured["power"]
        extras["moves"] = moves
        extras["early"] = {name: (bisected_threshold(*measured["early"][name]),
                                  found[name][EARLY[0] if group_of(name) == "err" else EARLY[1]]) for name in SLICERS}
    return tables


def main():
    parser = argparse.ArgumentParser(description="slicer DAC tables at the corner in $SIGNOFF_HEADER")
    parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"dac: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if netlist.is_file():
        cells = netlist.read_text().lower()
        absent = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.M)]
        if absent:
            print(f"dac: cell netlist lacks {', '.join(absent)}", file=sys.stderr)
            return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/dac")).resolve()
    extras, usage = {}, {}
    try:
        tables = tabulate(os.environ["SIGNOFF_HEADER"], netlist, workdir, extras=extras, usage=usage)
    except DacError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1

    # TABLES
    print(f"# thresholds referred to the slicer input (mV), schematic, corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}")
    print("# code " + " ".join(f"{name:>8}" for name in SLICERS))
    for code in range(CODES):
        print(f"# {code:4d} " + " ".join(f"{tables[name][code] * 1e3:8.2f}" for name in SLICERS))
    print("# bisected: " + ", ".join(f"{name} " + " ".join(f"{code}:{value * 1e3:.1f}" for code, value in extras["bisected"][name].items())
                                     for name in SLICERS))
    if extras["moves"]:
        print(f"# bisections rerun with a moved bracket: {extras['moves']}")

    # FIGURES
    for name, value in figures(tables).items():
        print(f"{name} = {value:.2f}")
    if extras["delay"]:
        print(f"close_reads = {usage['close_reads']}")
        print(f"err_delay_ps = {max(extras['delay']['err_ev'], extras['delay']['err_od']) * 1e12:.1f}")
        print(f"data_delay_ps = {max(extras['delay']['trim_ev'], extras['delay']['trim_od']) * 1e12:.1f}")
    if extras["power"] is not None:
        print(f"slicer_power_mw = {extras['power'] * 1e3:.3f}")
    print(f"dac_cpu_seconds = {usage['seconds']:.1f}")

    # EARLY AND SETTLED READINGS
    print(f"# thresholds (mV) at error code {EARLY[0]} and trim code {EARLY[1]}: read early, 2.5 and 3 ns "
          "after a fresh operating point, and settled")
    for name in SLICERS:
        early, settled = extras["early"][name]
        print(f"{name}_early_mv = {early * 1e3:.2f}")
        print(f"{name}_settled_mv = {settled * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
