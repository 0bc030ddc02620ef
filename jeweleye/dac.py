import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jeweleye.deck import SPICEINIT, bench_header

CODES = 64
ZERO = 32
# Each round bisects both error slicers at one code and both data slicers at another
ROUNDS = ((32, 32), (16, 0), (40, 16), (48, 48), (56, 56), (63, 63))
STEPS = 8
SLICERS = ("err_ev", "err_od", "trim_ev", "trim_od")
CELLS = ("bias", "ctle", "slicer_data", "slicer_err", "ckbuf")

# Bisection brackets around the pair ratio, as a multiple of the ref difference
RATIO_LOW = 1.2
RATIO_HIGH = 2.9
BRACKET_MARGIN = 0.015  # V, covers the offset where the ref difference is near zero
MOVES = 4  # searches past an end before a threshold counts as missing
OVERLAP_STEPS = 4

# The decision of the second clock edge of each phase is read just before its next edge
READ_EVEN = 2.5e-9
READ_ODD = 3.0e-9
TRAN_STEP = 20e-12
TRAN_STOP = 3.02e-9
DELAY_OVERDRIVE = 0.005
DELAY_STOP = 4.02e-9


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


def first_brackets(diffs):
    return {pair: {name: bracket(diffs[name][pair[0] if name.startswith("err") else pair[1]]) for name in SLICERS}
            for pair in ROUNDS}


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
    # The test offsets still hold the code-32 thresholds here. The swing sources toggle the
    # inputs by the overdrive every cycle, changing while the clock is low.
    lines = ["* DECISION DELAY AT CODE 32", set_code(ZERO, ZERO)]
    for name in SLICERS:
        lines.append(f"let test_{name} = zero_{name}")
    lines += apply_tests(SLICERS)
    for name in SLICERS:
        start = 0.45e-9 if name.endswith("ev") else 0.95e-9
        lines.append(f"alter @vswing_{name}[pulse] = [ {-DELAY_OVERDRIVE} {DELAY_OVERDRIVE} {start:g} 20p 20p 980p 2n ]")
    lines.append(f"tran {TRAN_STEP:g} {DELAY_STOP:g}")
    for name in SLICERS:
        clock = "clk" if name.endswith("ev") else "clkb"
        after = 2.6e-9 if name.endswith("ev") else 3.1e-9
        lines.append(f"meas tran edge_{name} when v({clock})={vdd / 2} rise=1 td={after:g}")
        lines.append(f"meas tran out_{name} when v(q_{name})={vdd / 2} cross=1 td={after:g}")
        lines.append(f"let delay_{name} = out_{name} - edge_{name}")
    lines.append(f"meas tran supply avg i(vdd_slicer) from={DELAY_STOP - 2.02e-9:g} to={DELAY_STOP - 0.02e-9:g}")
    lines.append("let power = -supply*" + f"{vdd}")
    values = " ".join(f"$&delay_{name}" for name in SLICERS)
    lines.append(f'echo "delay {values}"')
    lines.append('echo "power $&power"')
    return lines


def deck_text(header, netlists, vdd, rounds, brackets, delay):
    control = [".control", "set num_threads=1"]
    for name in SLICERS:
        control.append(f"let test_{name} = 0")
        for kind in ("diff", "low", "high", "first_low", "first_high", "zero", "delay"):
            control.append(f"let {kind}_{name} = 0")
    control.append("let power = 0")
    for err, trim in rounds:
        control += bisection_lines(err, trim, brackets[(err, trim)], vdd)
    if delay:
        control += delay_lines(vdd)
    control += ['echo "done"', ".endc", ".end", ""]
    return fixture(header, netlists, vdd) + "\n" + "\n".join(control)


# RESULTS

def parse_log(text):
    ref = {}
    bisected = {}
    delay = None
    power = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("ref", "threshold", "delay", "power"):
            continue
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
        elif words[0] == "delay":
            if len(numbers) != len(SLICERS):
                raise DacError(f"short line: {line.strip()}")
            delay = numbers
        elif len(numbers) == 1:
            power = numbers[0]
    if "done" not in text.split():
        raise DacError("the run did not finish")
    return ref, bisected, delay, power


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


def tabulate(header, netlists, workdir, jobs=1, extras=None, usage=None):
    """Both DAC tables of every slicer; usage, a dict, receives the CPU seconds of the runs."""
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    for path in [header, *netlists]:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise DacError(f"{path} is missing")
    vdd = header_vdd(header)

    # REF DIFFERENCES
    log, seconds = run_deck(workdir, "dac_sweep", sweep_text(header, netlists, vdd))
    ref, _, _, _ = parse_log(log)
    if sorted(ref) != list(range(CODES)):
        raise DacError("ref differences missing for some codes")
    diffs = {name: [ref[code][index] for code in range(CODES)] for index, name in enumerate(SLICERS)}

    # BISECTIONS
    # A search that ends at an end of its bracket is run again with its bracket moved past that
    # end. Only those rounds are rerun, and the other slicers of a round keep their first bracket.
    first = first_brackets(diffs)
    measured = {"seconds": seconds, "delay": None, "power": None, "decks": 0}

    def search(pending):
        rounds = [pair for pair in ROUNDS if any(key[0] == pair for key in pending)]
        count = max(1, min(jobs, len(rounds)))
        shares = [rounds[index::count] for index in range(count)]
        label = "dac" if measured["decks"] == 0 else f"dac_move{measured['decks']}_"
        measured["decks"] += 1
        texts = []
        for share in shares:
            brackets = {pair: {name: pending.get((pair, name), first[pair][name]) for name in SLICERS} for pair in share}
            texts.append(deck_text(header, netlists, vdd, share, brackets,
                                   delay=extras is not None and (ZERO, ZERO) in share))
        with ThreadPoolExecutor(max_workers=count) as pool:
            runs = list(pool.map(lambda item: run_deck(workdir, f"{label}{item[0]}", item[1]), enumerate(texts)))
        measured["seconds"] += sum(cpu for _, cpu in runs)
        results = {}
        for log, _ in runs:
            _, bisected, delay, power = parse_log(log)
            measured["delay"] = delay if delay is not None else measured["delay"]
            measured["power"] = power if power is not None else measured["power"]
            for pair, values in bisected.items():
                for index, name in enumerate(SLICERS):
                    if (pair, name) in pending:
                        results[(pair, name)] = values[index]
        if set(results) != set(pending):
            raise DacError("bisections missing for some codes")
        return results

    everything = {(pair, name): first[pair][name] for pair in ROUNDS for name in SLICERS}
    thresholds, moves = settle(search(everything), search)
    seconds, delay, power = measured["seconds"], measured["delay"], measured["power"]
    tables = {}
    found = {}
    for name in SLICERS:
        group = 0 if name.startswith("err") else 1
        found[name] = {pair[group]: thresholds[(pair, name)] for pair in ROUNDS}
        table = interpolate(diffs[name], list(found[name]), list(found[name].values()))
        check_monotonic(table, name)
        tables[name] = [float(value) for value in table]
    if usage is not None:
        usage["seconds"] = seconds
    if extras is not None:
        extras["bisected"] = found
        extras["delay"] = dict(zip(SLICERS, delay)) if delay else None
        extras["power"] = power
        extras["moves"] = moves
    return tables


def main():
    parser = argparse.ArgumentParser(description="slicer DAC tables at the corner in $SIGNOFF_HEADER")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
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
    extras = {}
    try:
        header = bench_header(os.environ["SIGNOFF_HEADER"], [netlist], workdir)
        tables = tabulate(header, netlist, workdir, jobs=args.jobs, extras=extras)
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
        print(f"err_delay_ps = {max(extras['delay']['err_ev'], extras['delay']['err_od']) * 1e12:.1f}")
        print(f"data_delay_ps = {max(extras['delay']['trim_ev'], extras['delay']['trim_od']) * 1e12:.1f}")
    if extras["power"] is not None:
        print(f"slicer_power_mw = {extras['power'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
