import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from jeweleye import pi_phase
from jeweleye.pi_phase import crossings

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
CODES = 2 ** BITS
PERIOD = 1e-9
CODE_TIME = 2e-9
START = 10e-9  # the ckbuf's coupling capacitors and vbn settle from the operating point first
SETTLE = 0.3e-9  # from a code step to the first clk edge that may be timed; the bit drivers settle well within it
PIN_EDGE = 100e-12
MAX_STEP = 10e-12
TAIL = 1.5e-9  # the last code is held past its window, so its timed edge has a period to pair in
DECK = ROOT / "benches/ckdelay.sp"
CELLS = ("ckdelay", "pi", "bias", "ckbuf", "slicer_data", "slicer_err", "demux")
COLUMNS = ("time", "v(clk)", "v(clkb)", "v(clk_e)", "v(clkb_e)", "v(clk_d)", "v(clkb_d)", "i(vckdelay)", "v(vdd_ckdelay)")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class DelayError(RuntimeError):
    pass


# DECK

def pin_sources(codes=range(CODES), start=START, code_time=CODE_TIME):
    """delay0 to delay5 as PWL sources through 1 kohm, one code every code_time from start."""
    codes = list(codes)
    lines = []
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                t = start + index * code_time
                points.append(f"{t:.4e} {{vdd*{levels[index - 1]}}}")
                points.append(f"{t + PIN_EDGE:.4e} {{vdd*{levels[index]}}}")
        lines.append(f"Vdelay{bit} drive{bit} 0 PWL({' '.join(points)})")
        lines.append(f"Rdelay{bit} drive{bit} delay{bit} 1k")
    return lines


def write_deck(folder, header, netlists, max_step=MAX_STEP):
    body = DECK.read_text().splitlines()
    stop = START + CODES * CODE_TIME + TAIL
    deck = [body[0], f".include {header}"]
    deck += [f".include {netlist}" for netlist in netlists]
    deck += body[1:]
    deck += pin_sources()
    deck += [".control",
             "save " + " ".join(COLUMNS[1:]),
             f"tran 2p {stop:.4e} 0 {max_step:.0e}",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata ckdelay_wave.txt " + " ".join(COLUMNS[1:]),
             ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return stop


# WAVEFORMS

def read_waveform(path, stop):
    """Columns of a wrdata file by name; a missing, garbled or short file raises."""
    try:
        return pi_phase.read_waveform(path, stop, COLUMNS)
    except pi_phase.PhaseError as error:
        raise DelayError(str(error)) from None


# EDGES

def paired_delays(source, delayed, begin, end, period=PERIOD):
    """Delay of each delayed rising edge behind the source edge before it, from begin to end.

    Every source period from begin on must hold exactly one delayed edge, so a skipped or doubled
    edge anywhere fails rather than pairing with the wrong cycle.
    """
    source = source[(source >= begin) & (source < end)]
    if len(source) < 2:
        raise DelayError(f"fewer than two source edges from {begin:.4e} s to {end:.4e} s")
    if np.max(np.diff(source)) > 1.5 * period or np.min(np.diff(source)) < 0.5 * period:
        raise DelayError("the source clock skipped or doubled an edge")
    delays = []
    for first, second in zip(source[:-1], source[1:]):
        inside = delayed[(delayed > first) & (delayed <= second)]
        if len(inside) != 1:
            raise DelayError(f"{len(inside)} delayed edges in the period from {first:.4e} s")
        delays.append(inside[0] - first)
    return source[:-1], np.array(delays)


def code_delays(source, delayed, count, start=START, code_time=CODE_TIME, settle=SETTLE):
    """One delay a code, from the last pair of edges that lies wholly between its settling and the next step."""
    stop = start + count * code_time + PERIOD
    times, delays = paired_delays(source, delayed, start, stop)
    found = []
    for index in range(count):
        begin = start + index * code_time + settle
        end = start + (index + 1) * code_time
        inside = (times >= begin) & (times + delays < end)
        if not np.any(inside):
            raise DelayError(f"code {index}: no pair of edges between its settling and the next step")
        found.append(delays[inside][-1])
    return np.array(found)


def code_duty(rises, falls, count, start=START, code_time=CODE_TIME, settle=SETTLE, period=PERIOD):
    """High time over the period, from the last whole pulse in each code's window."""
    try:
        return pi_phase.window_duty(rises, falls, count, start, code_time, settle, period)
    except pi_phase.PhaseError as error:
        raise DelayError(str(error)) from None


def code_power(t, current, supply, count, start=START, code_time=CODE_TIME, settle=SETTLE, period=PERIOD):
    """Mean power over one whole period in each code's window."""
    power = []
    for index in range(count):
        begin = start + index * code_time + settle
        inside = (t >= begin) & (t <= begin + period)
        power.append(-np.trapezoid(current[inside] * supply[inside], t[inside]) / np.ptp(t[inside]))
    return np.array(power)


def measure(wave, count=CODES):
    """Delays, duty and power of every code from one stepped waveform.

    clk_e and clkb_e are timed behind clk and clkb like the delayed clocks, so a data clock that
    lands a few ps before its error clock still pairs with the right cycle.
    """
    t = wave["time"]
    level = np.mean(wave["v(vdd_ckdelay)"]) / 2
    edges = {name: (crossings(t, wave[f"v({name})"], level), crossings(t, wave[f"v({name})"], level, False))
             for name in ("clk", "clkb", "clk_e", "clkb_e", "clk_d", "clkb_d")}
    return {
        "ev": code_delays(edges["clk"][0], edges["clk_d"][0], count),
        "od": code_delays(edges["clkb"][0], edges["clkb_d"][0], count),
        "copy_ev": code_delays(edges["clk"][0], edges["clk_e"][0], count),
        "copy_od": code_delays(edges["clkb"][0], edges["clkb_e"][0], count),
        "duty_ev": code_duty(*edges["clk_d"], count),
        "duty_od": code_duty(*edges["clkb_d"], count),
        "power": code_power(t, wave["i(vckdelay)"], wave["v(vdd_ckdelay)"], count),
    }


# SIMULATION

def tabulate(header, netlists, workdir, max_step=MAX_STEP):
    """Delay of clk_d behind clk (ev) and of clkb_d behind clkb (od) at every code, in seconds.

    One transient steps the code every 2 ns with the ckbuf driven by the interpolator at a fixed
    code and the lane's load on every clock. Also gives the delay of the copy at code 0 (clk_e
    behind clk, clkb_e behind clkb), the duty of clk_d and clkb_d, the block's power at every code
    and the CPU time of the run.
    """
    header = Path(header).resolve()
    netlists = [Path(netlist).resolve() for netlist in netlists]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in [header] + netlists:
        if not path.is_file():
            raise DelayError(f"missing {path}")
    cells = "\n".join(path.read_text().lower() for path in netlists)
    absent = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.M)]
    if absent:
        raise DelayError(f"the netlists lack {', '.join(absent)}")

    for old in ("ckdelay_wave.txt", "run.log"):
        (workdir / old).unlink(missing_ok=True)
    stop = write_deck(workdir, header, netlists, max_step)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / "run.log", "w") as log:
        job = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (workdir / "run.log").read_text()
    if job.returncode != 0:
        raise DelayError(f"ngspice exited with {job.returncode} in {workdir}")
    if re.search(r"\berror\b|aborted|timestep too small", text, re.I):
        raise DelayError(f"ngspice reported a failure in {workdir}")

    found = measure(read_waveform(workdir / "ckdelay_wave.txt", stop))
    found["cpu_seconds"] = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    return {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in found.items()}


# FIGURES

def figures(table):
    """Code-0 delay, range, steps, even-odd difference, duty and power from a tabulated delay.

    Every delay is given behind clk and clkb, and behind the copy's clk_e and clkb_e. Where a
    figure has a worse side, the worse of the two clocks is taken: the smaller range, the larger
    step and the larger code-0 delay.
    """
    try:
        ev = np.asarray(table["ev"], dtype=float)
        od = np.asarray(table["od"], dtype=float)
        copy_ev = np.asarray(table["copy_ev"], dtype=float)
        copy_od = np.asarray(table["copy_od"], dtype=float)
        duty = np.concatenate([np.asarray(table["duty_ev"], dtype=float), np.asarray(table["duty_od"], dtype=float)])
        power = np.asarray(table["power"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise DelayError(f"the table is incomplete: {error}") from None
    if (ev.ndim != 1 or ev.size < 2 or any(column.shape != ev.shape for column in (od, copy_ev, copy_od, power))
            or duty.size != 2 * ev.size):
        raise DelayError("the table needs equal columns of at least two codes")
    if not all(np.all(np.isfinite(column)) for column in (ev, od, copy_ev, copy_od, duty, power)):
        raise DelayError("the table holds values that are not finite")
    steps = np.concatenate([np.diff(ev), np.diff(od)])
    behind_ev = ev - copy_ev
    behind_od = od - copy_od
    steps_behind = np.concatenate([np.diff(behind_ev), np.diff(behind_od)])
    return {
        "delay_code0": float(max(ev[0], od[0])),
        "copy_delay": float(max(copy_ev.max(), copy_od.max())),
        "copy_spread": float(max(np.ptp(copy_ev), np.ptp(copy_od))),
        "behind_copy_code0": float(max(behind_ev[0], behind_od[0])),
        "behind_copy_least": float(min(behind_ev.min(), behind_od.min())),
        "range": float(min(ev[-1] - ev[0], od[-1] - od[0])),
        "range_behind_copy": float(min(behind_ev[-1] - behind_ev[0], behind_od[-1] - behind_od[0])),
        "behind_copy_top": float(max(behind_ev[-1], behind_od[-1])),
        "step_max_behind_copy": float(np.max(np.abs(steps_behind))),
        "step_max": float(np.max(np.abs(steps))),
        "step_min": float(np.min(steps)),
        "reversed_steps": int(np.sum(steps < 0)),
        "even_odd": float(np.max(np.abs(ev - od))),
        "duty_min": float(duty.min()),
        "duty_max": float(duty.max()),
        "power_mean": float(power.mean()),
        "power_max": float(power.max()),
    }
