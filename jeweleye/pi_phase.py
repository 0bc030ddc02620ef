import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from jeweleye.deck import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
CODES = 128
PERIOD = 1e-9
STEP = PERIOD / CODES
CODE_TIME = 2e-9
# The clock buffer's AC-coupled inputs settle with a time constant of about 75 ns, so the first
# codes read up to 1.3 ps late at ss_hot. Waiting 60 ns instead of 10 ns halved the error at code 0
# and cost a fifth more CPU time, so the run keeps the short wait and reports the code-0 repeat.
START = 10e-9
CK0_CROSS = 0.25e-9  # ck0 rises from 0.9 V at 0.2 ns with a 100 ps edge, so it crosses 1.2 V here
PIN_EDGE = 100e-12
# A code's window can reach half a period past the end of its slot, so the run goes on for one
# period after the last code. Earlier codes need no tail. Their windows may reach into the next
# slot, but the edge taken lies within a step of the window centre, before the next code arrives.
TAIL = PERIOD
MAX_STEP = 10e-12  # edges within 0.22 ps of 5 ps steps over fifteen codes, in 57 % of the time
CELLS = ("pi", "bias", "ckbuf", "ckdelay")
COLUMNS = ("time", "v(out_p)", "v(out_n)", "v(clk)", "v(clkb)", "i(vpi)", "v(vdd_pi)",
           "i(vckbuf)", "v(vdd_ckbuf)")
DELAY_CODES = 64
DELAY_BITS = 6
# The run pauses once after this many time points, about 17 ns in, and writes what it has so far,
# which holds the whole window of the first code, so the delay run can start from it beside this
# one. The pause counts points and sets no breakpoint, so the time steps are those of a run without it.
HEAD_POINTS = 1100


class PhaseError(RuntimeError):
    pass


# CODE SEQUENCE

def code_runs(parts, first=0, last=CODES):
    """Consecutive code ranges from first to last, each ending on the next one's first code.

    With the default range the last run ends on code 0, so every code step, the wrap from 127 to 0
    included, is taken inside one transient.
    """
    if parts < 1 or parts > (last - first) // 2:
        raise PhaseError(f"cannot split codes {first} to {last} into {parts} runs")
    bounds = [first + round(part * (last - first) / parts) for part in range(parts + 1)]
    return [[code % CODES for code in range(bounds[part], bounds[part + 1] + 1)]
            for part in range(parts)]


def decode_table(workdir):
    """Control pattern of every code from pi_decode, through Icarus."""
    vvp = workdir / "pi_decode_table.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp),
         str(ROOT / "rtl/pi_decode.sv"), str(ROOT / "benches/pi_decode_table.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise PhaseError("iverilog: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if run.returncode != 0:
        raise PhaseError("vvp: " + run.stderr.strip())

    table = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and set(words[1]) <= {"0", "1"}:
            table[words[0]] = [int(bit) for bit in reversed(words[1])]
    if any(str(code) not in table for code in range(CODES)) or "reset" not in table:
        raise PhaseError("the decode table is incomplete or holds unknown bits")
    if table["reset"] != table["0"]:
        raise PhaseError("reset does not give the pattern of code 0")
    return [table[str(code)] for code in range(CODES)]


# DECK

def step_sources(rows, source, drive, pin, code_time=CODE_TIME):
    """A PWL for each pin that moves only when its bit changes, through 1 kohm like the lane's drivers.

    rows[i] holds every pin's bit from window i, which begins at START + i * code_time; source,
    drive and pin name a pin's parts by index.
    """
    lines = []
    for bit in range(len(rows[0])):
        points = [f"0 {{vdd*{rows[0][bit]}}}"]
        for index in range(1, len(rows)):
            if rows[index][bit] != rows[index - 1][bit]:
                t = START + index * code_time
                points.append(f"{t:.4e} {{vdd*{rows[index - 1][bit]}}}")
                points.append(f"{t + PIN_EDGE:.4e} {{vdd*{rows[index][bit]}}}")
        lines.append(f"V{source}{bit} {drive}{bit} 0 PWL({' '.join(points)})")
        lines.append(f"R{source}{bit} {drive}{bit} {pin}{bit} 1k")
    return lines


def pin_sources(rows):
    return step_sources(rows, "c", "drive", "c")


def delay_sources(count, code_time=CODE_TIME):
    """Window i holds delay code i modulo 64, so in the INL run the delay code steps with the pi code."""
    rows = [[(index % DELAY_CODES) >> bit & 1 for bit in range(DELAY_BITS)] for index in range(count)]
    return step_sources(rows, "delay", "drive_delay", "delay", code_time)


def write_deck(folder, header, netlists, rows, max_step=MAX_STEP, head=False):
    """The deck of one run; with head set it also writes pi_head.txt once HEAD_POINTS are taken."""
    body = (ROOT / "benches/pi.sp").read_text().splitlines()
    stop = START + len(rows) * CODE_TIME + TAIL
    deck = [body[0], f".include {header}"]
    deck += [f".include {netlist}" for netlist in netlists]
    deck += body[1:]
    deck += pin_sources(rows)
    deck += delay_sources(len(rows))
    deck += [".control",
             "save " + " ".join(COLUMNS[1:]),
             "set wr_singlescale",
             "set wr_vecnames"]
    if head:
        # The head is written under another name and then renamed, so it is never read half written.
        deck += [f"stop after {HEAD_POINTS}",
                 f"tran 2p {stop:.4e} 0 {max_step:.3g}",
                 "wrdata pi_head.part " + " ".join(COLUMNS[1:]),
                 "shell mv pi_head.part pi_head.txt",
                 "resume"]
    else:
        deck.append(f"tran 2p {stop:.4e} 0 {max_step:.3g}")
    deck += ["wrdata pi_wave.txt " + " ".join(COLUMNS[1:]),
             "rusage everything",
             ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return stop


# WAVEFORMS

def read_waveform(path, stop, columns=COLUMNS):
    """Columns of a wrdata file by name; a missing, garbled or short file raises."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"no waveform {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise PhaseError(f"{path}: the columns are not {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PhaseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns):
        raise PhaseError(f"{path}: rows do not hold {len(columns)} numbers")
    if not np.all(np.isfinite(data)):
        raise PhaseError(f"{path}: values that are not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise PhaseError(f"{path}: time does not increase")
    if t[-1] < stop * (1 - 1e-6):
        raise PhaseError(f"{path}: ends at {t[-1]:.4e} s before {stop:.4e} s")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(t, v, level, rising=True):
    """Interpolated instants where v passes level in one direction."""
    above = v >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def window_edges(edges, count, start=START, code_time=CODE_TIME, settle=PERIOD, period=PERIOD, stop=None):
    """The one edge of each code's window, in seconds from ck0, modulo the period.

    A code's edge is expected one settle time after its step, at the phase of the code before,
    and its window spans half a period either side of that instant. A window fixed in time would
    hold two edges or none whenever an edge sits on its boundary and the phase still drifts.
    """
    stop = start + count * code_time + TAIL if stop is None else stop
    found = []
    for index in range(count):
        begin = start + index * code_time + settle
        if found:
            centre = begin + (found[-1] + CK0_CROSS - begin) % period
        else:
            later = edges[edges >= begin]
            centre = later[0] if len(later) else begin
        if centre + period / 2 > stop:
            raise PhaseError(f"code window {index} runs {1e12 * (centre + period / 2 - stop):.1f} ps past the run")
        inside = edges[(edges >= centre - period / 2) & (edges < centre + period / 2)]
        if len(inside) != 1:
            raise PhaseError(f"code window {index}: {len(inside)} edges instead of one")
        found.append((inside[0] - CK0_CROSS) % period)
    return np.array(found)


def delay_table(values, windows):
    """Mean of each delay code over the windows that held it; window i of a run holds code i modulo 64."""
    values = np.asarray(values, dtype=float)
    codes = np.asarray(windows) % DELAY_CODES
    missing = sorted(set(range(DELAY_CODES)) - set(codes.tolist()))
    if missing:
        raise PhaseError(f"the windows hold no delay code {missing[0]}, so there is no table of all {DELAY_CODES}")
    return np.array([np.mean(values[codes == code]) for code in range(DELAY_CODES)])


def window_stats(t, v, count, start=START, code_time=CODE_TIME, settle=PERIOD, period=PERIOD):
    """Peak-to-peak and mean of v over the same windows."""
    spans, means = [], []
    for index in range(count):
        begin = start + index * code_time + settle
        inside = (t >= begin) & (t < begin + period)
        spans.append(np.ptp(v[inside]))
        means.append(np.trapezoid(v[inside], t[inside]) / np.ptp(t[inside]))
    return np.array(spans), np.array(means)


def mean_power(t, current, supply, after=START):
    settled = t >= after
    return -np.trapezoid(current[settled] * supply[settled], t[settled]) / np.ptp(t[settled])


# LINEARITY

def linearity(edges, step=STEP, period=PERIOD):
    """INL against a line of one step a code with its offset fitted, and DNL of every step.

    The edges are taken modulo the period, so each offset from the line is brought next to the
    first before the fit. DNL at code n is the step from code n - 1, and at code 0 the wrap from
    the last code.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise PhaseError("linearity needs a finite edge for every code")
    offsets = edges - np.arange(edges.size) * step
    offsets = (offsets - offsets[0] + period / 2) % period - period / 2 + offsets[0]
    inl = offsets - offsets.mean()
    dnl = inl - np.roll(inl, 1)
    return inl, dnl


# SIMULATION

def run_part(folder, header, netlists, rows, max_step=MAX_STEP, head=False):
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("pi_wave.txt", "pi_head.txt", "pi_head.part", "run.log"):
        (folder / old).unlink(missing_ok=True)
    stop = write_deck(folder, header, netlists, rows, max_step, head)
    log = open(folder / "run.log", "w")
    job = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return job, log, stop


def check_part(folder, job, log, stop):
    """The run's waveform and the CPU seconds of its ngspice."""
    _, status, usage = os.wait4(job.pid, 0)
    job.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = (folder / "run.log").read_text()
    if job.returncode != 0:
        raise PhaseError(f"ngspice exited with {job.returncode} in {folder}")
    if re.search(r"\berror\b|aborted|timestep too small", text, re.I):
        raise PhaseError(f"ngspice reported a failure in {folder}")
    return read_waveform(folder / "pi_wave.txt", stop), usage.ru_utime + usage.ru_stime


def wait_for_head(folder, job):
    """The waveform that a run wrote at its pause, once it is there; a run that ends first fails."""
    while not (folder / "pi_head.txt").is_file():
        if job.poll() is not None:
            raise PhaseError(f"the run in {folder} ended before it wrote its first window")
        time.sleep(0.2)
    wave = read_waveform(folder / "pi_head.txt", 0.0)
    return first_window(wave)


def first_window(wave):
    """The figures of a run's first window, from a waveform that may stop short of the run's end."""
    part, _, _ = part_figures(wave, 1)
    return {name: values[:1] for name, values in part.items()}


def inl_run(header, netlists, workdir, jobs=2, codes=None, max_step=MAX_STEP, head=None):
    """The INL run: clk and clkb edges from ck0 at every pi code, with the lane's load, at one corner.

    jobs transients run at once, each stepping one run of consecutive codes every 2 ns. codes
    (first, last) limits the runs to that range, last included, and then no linearity is given.
    head, where given, is called with the figures of the first run's first window as soon as the
    run has passed it, while the runs go on.
    """
    header = Path(header).resolve()
    netlists = [Path(netlist).resolve() for netlist in netlists]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in [header] + netlists:
        if not path.is_file():
            raise PhaseError(f"missing {path}")
    cells = "\n".join(path.read_text().lower() for path in netlists)
    absent = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.M)]
    if absent:
        raise PhaseError(f"the netlists lack {', '.join(absent)}")

    table = decode_table(workdir)
    runs = code_runs(jobs) if codes is None else code_runs(jobs, codes[0], codes[1])
    started = [(workdir / f"codes{part}", run,
                *run_part(workdir / f"codes{part}", header, netlists, [table[code] for code in run], max_step,
                          head is not None and part == 0))
               for part, run in enumerate(runs)]
    try:
        if head is not None:
            folder, _, job, _, _ = started[0]
            head(wait_for_head(folder, job))
        checked = [(run, *check_part(folder, job, log, stop)) for folder, run, job, log, stop in started]
    finally:
        for _, _, job, log, _ in started:
            if job.poll() is None:
                job.kill()
                job.wait()
            log.close()
    figures = edge_figures([(run, wave) for run, wave, _ in checked], limited=codes is not None)
    figures["cpu_seconds"] = sum(seconds for _, _, seconds in checked)
    return figures


# FIGURES

def part_figures(wave, count):
    """Figures of every window of one run, in window order."""
    t = wave["time"]
    level = np.mean(wave["v(vdd_ckbuf)"]) / 2
    differential = wave["v(out_p)"] - wave["v(out_n)"]
    part = {
        "clk_edge": window_edges(crossings(t, wave["v(clk)"], level), count, stop=t[-1]),
        "clkb_edge": window_edges(crossings(t, wave["v(clkb)"], level), count, stop=t[-1]),
        "clk_fall": window_edges(crossings(t, wave["v(clk)"], level, rising=False), count, stop=t[-1]),
        "clkb_fall": window_edges(crossings(t, wave["v(clkb)"], level, rising=False), count, stop=t[-1]),
        "out_edge": window_edges(crossings(t, differential, 0.0), count, stop=t[-1]),
    }
    part["swing"], _ = window_stats(t, differential, count)
    _, part["common"] = window_stats(t, (wave["v(out_p)"] + wave["v(out_n)"]) / 2, count)
    return part, mean_power(t, wave["i(vpi)"], wave["v(vdd_pi)"]), mean_power(t, wave["i(vckbuf)"], wave["v(vdd_ckbuf)"])


def edge_figures(waves, limited=False):
    """Every figure of the INL runs; waves holds (codes, waveform) of each run.

    The first code of a run comes from the operating point. A code is read in the window of the
    run that steps into it where there is one, and the two readings of its clk edge are compared.
    limited marks runs over part of the codes, whose first code counts as measured and which get
    no linearity.
    """
    names = ("clk_edge", "clkb_edge", "clk_fall", "clkb_fall", "out_edge", "swing", "common")
    parts, powers, ckbuf_powers = [], [], []
    for run, wave in waves:
        part, power, ckbuf_power = part_figures(wave, len(run))
        parts.append(part)
        powers.append(power)
        ckbuf_powers.append(ckbuf_power)

    # PER CODE
    stepped = {code: (number, index) for number, (run, _) in enumerate(waves)
               for index, code in enumerate(run) if index > 0}
    first = {run[0]: (number, 0) for number, (run, _) in enumerate(waves)}
    read = {**first, **stepped}
    measured = sorted(set(stepped) | ({waves[0][0][0]} if limited else set()))
    figures = {name: np.full(CODES, np.nan) for name in names}
    for code, (number, index) in read.items():
        for name in names:
            figures[name][code] = parts[number][name][index]
    repeat = []
    for code, (number, index) in first.items():
        if code in stepped:
            other, at = stepped[code]
            difference = parts[other]["clk_edge"][at] - parts[number]["clk_edge"][index]
            repeat.append(abs((difference + PERIOD / 2) % PERIOD - PERIOD / 2))
    if np.any(np.isnan(figures["clk_edge"][measured])):
        raise PhaseError("a code was not measured")

    figures.update(
        codes=np.array(measured),
        power=float(np.mean(powers)), ckbuf_power=float(np.mean(ckbuf_powers)),
        repeat=float(max(repeat)) if repeat else 0.0,
        first={name: parts[0][name][:1] for name in names})
    figures["clk_duty"] = ((figures["clk_fall"] - figures["clk_edge"]) % PERIOD) / PERIOD
    if limited:
        return figures

    inl, dnl = linearity(figures["clk_edge"])
    out_inl, out_dnl = linearity(figures["out_edge"])
    unwrapped = inl + np.arange(CODES) * STEP
    figures.update(clk_inl=inl, clk_dnl=dnl, out_inl=out_inl, out_dnl=out_dnl,
                   mean_step=float(np.polyfit(np.arange(CODES), unwrapped, 1)[0]))
    return figures
