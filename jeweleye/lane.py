import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jeweleye import measure
from jeweleye.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PERIOD = 2 * UI
PI_STEPS = 128
PI_STEP = PERIOD / PI_STEPS
EDGE = 100e-12
CK0_DELAY = 200e-12  # ck0 crosses 1.2 V at CK0_DELAY + EDGE / 2 and every period after
DRIVE = 0.4  # source voltage a side, so 800 mVppd across 100 ohm
RESET_FALL = 0.2e-9
RESET_RELEASE = 1e-9
TRIM_ZERO = 32
BOOST_LONG = 4  # least ISI on the long channel at tt; code 15 over-equalizes it (h(+2) near -0.36 h(0))

PATTERN_START = 4.5e-9
PATTERN_BITS = 360
CAL_STOP = 7.5e-9
CAL_FROM = 2e-9
PULSE_AT = 6e-9
PULSE_STOP = 26e-9
FLIGHT_STOP = 40e-9
SWEEP_FROM = 4e-9
COARSE_CYCLES = 20
FINE_CYCLES = 17
FINE_STEP = 2e-12
LEVEL = 0.25  # held drive for the error-slicer step, as a fraction of the full swing
LEVEL_AT = 1e-9
LEVEL_FROM = 5.5e-9
LEVEL_STOP = 10e-9
PHASE_STOP = 15e-9

BLOCKS = ("pad", "bias", "ctle", "slicer", "pi", "ckbuf", "demux")
CELLS = ("pad_esd", "term", "bias", "ctle", "slicer_data", "slicer_err", "pi", "ckbuf", "demux")
COSIM_BITS = 32  # ngspice's Icarus bridge carries no more than this in one port
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class LaneError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    solver: str = "klu"
    xtrtol: int = 7  # XSPICE devices otherwise cut trtol to 1 and reject many steps
    max_step: float = 10e-12
    abstol: float = 1e-10
    vntol: float = 1e-5


# A 20 ps step limit moved clk edges by 3 ps against the first lane's settings, and 10 ps with the
# looser abstol and vntol kept them within 0.6 ps at less CPU time.
LANE_SETTINGS = Settings()
FIRST_SETTINGS = Settings(solver="sparse", xtrtol=None, max_step=10e-12, abstol=None, vntol=None)


# INPUTS

@dataclass
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    channel: Path
    rx_lane: Path
    rtl: list
    top: str
    pi_pins: int
    vvp: Path = None


def required_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LaneError(f"{what} {path} is missing")
    return path


def environment(args):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise LaneError(f"{', '.join(missing)} not set")
    header = required_file(os.environ["SIGNOFF_HEADER"], "corner header")
    netlist = required_file(os.environ["SIGNOFF_NETLIST"], "cell netlist")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    vdd_text = os.environ.get("SIGNOFF_VDD") or header_vdd(header)
    cells = netlist.read_text().lower()
    absent = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.M)]
    if absent:
        raise LaneError(f"cell netlist lacks {', '.join(absent)}")

    rx_lane = required_file(ROOT / "circuits" / "rx_lane.sp", "lane wiring")
    pi_pins = len(re.findall(r"\bc\d+\b", subckt_line(rx_lane.read_text(), "rx_lane")))
    rtl = [required_file(Path(path) if Path(path).is_absolute() else ROOT / path, "RTL source") for path in args.rtl]
    return Setup(header=header.resolve(), netlist=netlist.resolve(), workdir=workdir,
                 corner=os.environ.get("SIGNOFF_CORNER", "unnamed"), vdd=float(vdd_text),
                 channel=required_file(ROOT / args.channel, "channel model").resolve(),
                 rx_lane=rx_lane.resolve(), rtl=rtl, top=args.top, pi_pins=pi_pins)


def header_vdd(header):
    found = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not found:
        raise LaneError(f"no vdd in {header}")
    return found.group(1)


def subckt_line(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not found:
        raise LaneError(f"no .subckt {name}")
    return found.group(1).replace("\n+", " ")


# RTL

def bus(prefix, width, low=0):
    """Node names of a bus, most significant first, as d_cosim maps a vector port."""
    return tuple(f"{prefix}{k}" for k in reversed(range(low, low + width)))


# Ports of rtl/lane_logic.sv in declaration order, with the lane nodes of each bit, most significant
# first. code_k are fixed sources and ctrl_k reach the pi pin c_k through a resistor.
LOGIC_PORTS = (
    ("input", "rst_n", ("rstn",)),
    ("input", "clk250", ("clk250",)),
    ("input", "code", bus("code_", 7)),
    ("input", "d_byte", bus("d", 8)),
    ("input", "err_byte", bus("err", 8)),
    ("output", "clk125", ("wclk",)),
    ("output", "d_word", bus("w", 16)),
    ("output", "err_word", bus("ew", 16)),
    ("output", "ctrl3", bus("ctrl_", 32, 96)),
    ("output", "ctrl2", bus("ctrl_", 32, 64)),
    ("output", "ctrl1", bus("ctrl_", 32, 32)),
    ("output", "ctrl0", bus("ctrl_", 32, 0)),
)
LOGIC_TOP = "lane_logic"


def logic_nodes(direction):
    nodes = [node for kind, _, names in LOGIC_PORTS if kind == direction for node in names]
    for kind, port, names in LOGIC_PORTS:
        if len(names) > COSIM_BITS:
            raise LaneError(f"logic port {port} is {len(names)} bits, more than the Icarus bridge carries")
    return nodes


def compile_logic(setup):
    setup.vvp = setup.workdir / f"{setup.top}.vvp"
    command = ["iverilog", "-g2012", "-s", setup.top, "-o", str(setup.vvp)] + [str(path) for path in setup.rtl]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LaneError(f"iverilog failed: {' '.join(result.stderr.strip().splitlines()[:2])}")


# DECK

def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def pwl(points):
    words = ["pwl("]
    for t, v in points:
        words.append(f"{t:.6e} {v:.6g}")
    words.append(")")
    return words


def symbol_points(symbols, times):
    """Points of an NRZ drive whose level changes at the given instants, edges centred on them."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t, symbol in zip(times, symbols):
        if symbol == level:
            continue
        points += [(t - EDGE / 2, level), (t + EDGE / 2, symbol)]
        level = symbol
    return points


def bits_code(name, value, width, vdd):
    return [(f"{name}{k}", vdd if (value >> k) & 1 else 0.0) for k in range(width)]


@dataclass
class Run:
    name: str
    stop: float
    codes: dict
    drive: list  # (instant, symbol) changes of the differential drive
    channel: bool = True
    cal: bool = False
    saves: tuple = ()
    settings: Settings = LANE_SETTINGS


def deck_text(setup, run):
    vdd = setup.vdd
    lines = [f"jeweleye lane {run.name} at {setup.corner}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {setup.rx_lane}"]
    if run.channel:
        lines.append(f".include {setup.channel}")

    lines += ["", "* SUPPLIES", "vdd vdd 0 {vdd}"]
    for block in BLOCKS:
        lines.append(f"vs_{block} vdd vdd_{block} 0")
    lines.append("vs_iref vdd vdd_iref 0")

    lines += ["", "* DRIVER AND AC COUPLING"]
    points = symbol_points([s for _, s in run.drive], [t for t, _ in run.drive])
    lines.append(wrap(["vdrv_p", "drv_p", "0"] + pwl([(t, DRIVE * s) for t, s in points])))
    lines.append(wrap(["vdrv_n", "drv_n", "0"] + pwl([(t, -DRIVE * s) for t, s in points])))
    lines += ["rdrv_p drv_p src_p 50", "rdrv_n drv_n src_n 50"]
    if run.channel:
        lines += ["cac_p src_p line_p 100n", "cac_n src_n line_n 100n",
                  "xchannel line_p line_n pad_p pad_n channel_long"]
    else:
        lines += ["cac_p src_p pad_p 100n", "cac_n src_n pad_n 100n"]

    lines += ["", "* CLOCKS AND REFERENCE"]
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = CK0_DELAY + k * PERIOD / 4
        lines.append(f"vsrc_{name} src_{name} 0 pulse(0.9 1.5 {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"r_{name} src_{name} {name} 50")
    lines += ["iref vdd_iref iref 100u", "riref vdd_iref iref 10meg"]

    lines += ["", "* CONTROL PINS"]
    pins = [("boost", run.codes["boost"], 4), ("trim_ev", run.codes["trim_ev"], 6),
            ("trim_od", run.codes["trim_od"], 6), ("dlev_ev", run.codes["dlev_ev"], 6),
            ("dlev_od", run.codes["dlev_od"], 6)]
    for prefix, value, width in pins:
        for name, level in bits_code(prefix, value, width, vdd):
            lines += [f"vsrc_{name} src_{name} 0 {level:g}", f"r_{name} src_{name} {name} 1k"]
    lines += [f"vsrc_cal src_cal 0 {vdd if run.cal else 0:g}", "r_cal src_cal cal 1k"]
    # Icarus sees no edge on an input that starts low, so rstn falls once before it is released
    lines.append(f"vsrc_rstn src_rstn 0 pwl(0 {vdd:g} {RESET_FALL:.4e} {vdd:g} {RESET_FALL + EDGE:.4e} 0 "
                 f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd:g})")
    lines.append("r_rstn src_rstn rstn 1k")

    lines += ["", "* LOGIC"] + logic_lines(setup, run.codes["pi"])

    data = [f"d{k}" for k in range(8)] + [f"err{k}" for k in range(8)]
    lane = (["xlane", "pad_p", "pad_n", "ck0", "ck90", "ck180", "ck270", "iref"]
            + [f"boost{k}" for k in range(4)] + ["cal"]
            + [f"{p}{k}" for p in ("trim_ev", "trim_od", "dlev_ev", "dlev_od") for k in range(6)]
            + [f"c{k}" for k in range(setup.pi_pins)] + ["rstn"] + data + ["clk250"]
            + [f"vdd_{block}" for block in BLOCKS] + ["0", "rx_lane"])
    lines += ["", "* LANE", wrap(lane)]

    # Gear and a 1 Gohm shunt on every node: the pi's idle unit nodes float, and with trapezoidal
    # integration the lane then needs five times the Newton iterations. The lane keeps ngspice's
    # default reltol, which the block benches tighten in the header; at 1e-4 the ss_hot lane took
    # 2.2 times as long and decided the same bits.
    settings = run.settings
    lines += ["", ".option method=gear rshunt=1e9 reltol=1e-3"]
    if settings.solver == "klu":
        lines.append(".options klu")
    if settings.abstol is not None:
        lines.append(f".options abstol={settings.abstol:g} vntol={settings.vntol:g}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if settings.xtrtol is not None:
        lines.append(f"set xtrtol={settings.xtrtol}")
    lines += ["save " + " ".join(run.saves + tuple(f"i(vs_{b})" for b in BLOCKS + ("iref",))),
              f"tran 1p {run.stop:.4e} 0 {settings.max_step:.0e}",
              "let y = v(xlane.ctle_p) - v(xlane.ctle_n)"]
    for block in BLOCKS + ("iref",):
        lines.append(f"let i_{block} = i(vs_{block})")
    names = ["y"] + [name for name in waveform_names(run) if name != "y"]
    lines += [wrap(["wrdata", f"{run.name}.txt"] + names), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def waveform_names(run):
    names = ["y", "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.d_ev)", "v(xlane.d_od)",
             "v(xlane.e_ev)", "v(xlane.e_od)", "v(pad_p)", "v(pad_n)"]
    names += list(run.saves[len(BASE_SAVES):])
    names += [f"i_{block}" for block in BLOCKS + ("iref",)]
    return names


BASE_SAVES = ("v(xlane.ctle_p)", "v(xlane.ctle_n)", "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.d_ev)",
              "v(xlane.d_od)", "v(xlane.e_ev)", "v(xlane.e_od)", "v(pad_p)", "v(pad_n)")
WORD_SAVES = (BASE_SAVES + ("v(wclk)",) + tuple(f"v(w{k})" for k in range(16))
              + tuple(f"v(ew{k})" for k in range(16)))


def logic_lines(setup, code):
    """d_cosim instance of the logic with its bridges, wired from LOGIC_PORTS."""
    vdd = setup.vdd
    lines = [f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
             f".model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{setup.vvp}"] delay=1p']
    inputs, outputs = logic_nodes("input"), logic_nodes("output")
    for k in range(7):
        lines.append(f"vcode_{k} code_{k} 0 {vdd if (code >> k) & 1 else 0:g}")
    for k in range(setup.pi_pins):
        lines.append(f"r_ctrl_{k} ctrl_{k} c{k} 1k")
    digital_in = [f"dig_{node}" for node in inputs]
    digital_out = [f"dig_{node}" for node in outputs]
    lines.append(wrap(["a_logic_in", "["] + inputs + ["]", "["] + digital_in + ["]", "logic_in"]))
    lines.append(wrap(["a_logic", "["] + digital_in + ["]", "["] + digital_out + ["]", "logic"]))
    lines.append(wrap(["a_logic_out", "["] + digital_out + ["]", "["] + outputs + ["]", "logic_out"]))
    return lines


# SIMULATION

SIMULATION_SLOTS = threading.BoundedSemaphore(2)


TROUBLE = re.compile(r"^.*(\berror\b|timestep too small|aborted|can not be reused).*$", re.M | re.I)


def ngspice(folder, deck_name):
    """Run one deck in batch mode. Returns the exit status and the CPU seconds of that process alone."""
    log = folder / (Path(deck_name).stem + ".log")
    with SIMULATION_SLOTS, log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, log


def checked_wave(name, status, log, waveform, stop):
    """Waveform of a finished run, refused on a bad exit, an error in its log or an early stop."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if not text:
        raise LaneError(f"ngspice {name} left no log")
    trouble = TROUBLE.search(text)
    if status != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit status {status}"
        raise LaneError(f"ngspice {name} failed: {reason} (see {log})")
    wave = measure.read_wrdata(waveform)
    if wave["time"][-1] < stop * 0.999:
        raise LaneError(f"ngspice {name} stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    return wave


def simulate(setup, run):
    folder = setup.workdir / run.name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(setup, run))
    waveform = folder / f"{run.name}.txt"
    waveform.unlink(missing_ok=True)

    wall = time.time()
    status, cpu, log = ngspice(folder, deck.name)
    wave = checked_wave(run.name, status, log, waveform, run.stop)
    wave["seconds"] = time.time() - wall
    wave["cpu_seconds"] = cpu
    print(f"# {run.name}: {wave['seconds']:.0f} s, {cpu:.0f} CPU s", file=sys.stderr)
    return wave


def flight_time(setup):
    """Channel alone between 50 ohm a side: launch to 50 % of the settled step."""
    folder = setup.workdir / "flight"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    launch = 2e-9
    deck = "\n".join([
        "jeweleye channel step delay",
        f".include {setup.channel}",
        f"vdrv_p drv_p 0 pwl(0 0 {launch - EDGE / 2:.4e} 0 {launch + EDGE / 2:.4e} {DRIVE})",
        f"vdrv_n drv_n 0 pwl(0 0 {launch - EDGE / 2:.4e} 0 {launch + EDGE / 2:.4e} {-DRIVE})",
        "rdrv_p drv_p in_p 50", "rdrv_n drv_n in_n 50",
        "xchannel in_p in_n out_p out_n channel_long",
        "rload_p out_p 0 50", "rload_n out_n 0 50",
        ".options klu",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {FLIGHT_STOP:.4e} 0 5p", "let out = v(out_p) - v(out_n)",
        "wrdata flight.txt out", "quit", ".endc", ".end", ""])
    (folder / "flight.sp").write_text(deck)
    (folder / "flight.txt").unlink(missing_ok=True)
    status, _, log = ngspice(folder, "flight.sp")
    wave = checked_wave("flight", status, log, folder / "flight.txt", FLIGHT_STOP)
    return measure.step_delay(wave["time"], wave["out"], launch)


# DECISIONS

DECISION_HOLD = 0.6e-9  # a decision is read this long after its clock edge
SLICER_OUTPUTS = (("v(xlane.clk)", "v(xlane.d_ev)"), ("v(xlane.clkb)", "v(xlane.d_od)"),
                  ("v(xlane.clk)", "v(xlane.e_ev)"), ("v(xlane.clkb)", "v(xlane.e_od)"))

def clock_edges(wave, name, vdd, after=0.0):
    edges = measure.crossings(wave["time"], wave[name], vdd / 2, rising=True)
    return edges[edges > after]


def decisions(wave, clock, output, vdd, after, before=None):
    """Edge times of a slicer clock and the decision held 0.6 ns after each edge."""
    before = wave["time"][-1] - 0.7e-9 if before is None else before
    edges = clock_edges(wave, clock, vdd, after)
    edges = edges[edges < before]
    held = measure.sample(wave["time"], wave[output], edges + DECISION_HOLD) > vdd / 2
    return edges, held.astype(int)


def ck0_edge(n):
    return CK0_DELAY + EDGE / 2 + n * PERIOD


def phase_from_ck0(t):
    return (t - ck0_edge(0)) % PERIOD


# TRIM SEARCH

def calibration_run(setup, name, trims, codes):
    run = Run(name=name, stop=CAL_STOP, codes=dict(codes, trim_ev=trims[0], trim_od=trims[1]),
              drive=[], cal=True, saves=BASE_SAVES)
    wave = simulate(setup, run)
    fractions = []
    for clock, output in (("v(xlane.clk)", "v(xlane.d_ev)"), ("v(xlane.clkb)", "v(xlane.d_od)")):
        _, held = decisions(wave, clock, output, setup.vdd, CAL_FROM)
        if held.size < 4:
            raise LaneError(f"{name}: too few decisions of {output}")
        fractions.append(float(held.mean()))
    return fractions


def trim_search(setup, codes):
    """Bisection on each data slicer with cal asserted; both phases share every run."""
    low, high = 0, 63
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = list(pool.map(lambda code: calibration_run(setup, f"cal_{code}", (code, code), codes), (low, high)))
    bounds = []
    for phase in range(2):
        at_low, at_high = ends[0][phase] > 0.5, ends[1][phase] > 0.5
        if at_low == at_high:
            raise LaneError(f"trim range does not cover the offset of the {('even', 'odd')[phase]} data slicer")
        bounds.append([low, high, at_low])

    step = 0
    while any(b[1] - b[0] > 1 for b in bounds):
        trial = [(b[0] + b[1]) // 2 for b in bounds]
        fractions = calibration_run(setup, f"cal_step{step}", trial, codes)
        step += 1
        for phase, b in enumerate(bounds):
            if b[1] - b[0] <= 1:
                continue
            if (fractions[phase] > 0.5) == b[2]:
                b[0] = trial[phase]
            else:
                b[1] = trial[phase]
    # the code whose decisions flip is the upper bound; either neighbour leaves under one step
    return [b[1] for b in bounds]


# DECISION INSTANT

def sweep_run(setup, name, codes, rises, falls, stop):
    events = sorted([(t, 1.0) for t in rises] + [(t, -1.0) for t in falls])
    drive = [(SWEEP_FROM - 2e-9, -1.0)] + events
    run = Run(name=name, stop=stop, codes=codes, drive=drive, channel=False, saves=BASE_SAVES)
    return simulate(setup, run)


def pulse_crossings(wave, after):
    rises = measure.crossings(wave["time"], wave["y"], 0.0, rising=True)
    falls = measure.crossings(wave["time"], wave["y"], 0.0, rising=False)
    return rises[rises > after], falls[falls > after]


def decision_delay(edges, held, rises, falls, span=300e-12, step=0.25e-12, max_spread=10e-12):
    """Delay from a clock edge to the instant whose sign the slicer decides.

    Every decision says whether the slicer input was above zero at edge +
    delay; the delays consistent with all of them form an interval whose
    middle is returned together with its width. A sweep whose decisions never
    change, or whose interval is wider than max_spread, tells nothing and raises.
    """
    held = np.asarray(held)
    if held.size == 0 or held.min() == held.max():
        raise LaneError("no decision of the sweep flips, so the decision instant is unknown")
    candidates = np.arange(-span, span, step)
    misses = np.zeros(candidates.size, dtype=int)
    for edge, bit in zip(edges, held):
        instants = edge + candidates
        last_rise = np.searchsorted(rises, instants) - 1
        last_fall = np.searchsorted(falls, instants) - 1
        rise_time = np.where(last_rise >= 0, rises[np.maximum(last_rise, 0)], -np.inf)
        fall_time = np.where(last_fall >= 0, falls[np.maximum(last_fall, 0)], -np.inf)
        misses += (rise_time > fall_time).astype(int) != bit
    best = misses.min()
    good = candidates[misses == best]
    if best > 0:
        print(f"# decision delay leaves {best} inconsistent decisions", file=sys.stderr)
    runs = np.split(good, np.nonzero(np.diff(good) > 1.5 * step)[0] + 1)
    widest = max(runs, key=len)
    spread = float(widest[-1] - widest[0] + step)
    if spread > max_spread:
        raise LaneError(f"decision instant known only within {1e12 * spread:.1f} ps")
    return float(0.5 * (widest[0] + widest[-1])), spread


def front_end_delay(pads, crossings_out):
    """Median delay from the pad drive instants to the nearest slicer-input crossings.

    The CTLE boost can make the crossing lead the pad edge, so the delay may be negative.
    """
    delays = []
    for t in pads:
        nearest = crossings_out[np.argmin(np.abs(crossings_out - t))] if crossings_out.size else np.inf
        if abs(nearest - t) < UI / 2:
            delays.append(nearest - t)
    if not delays:
        raise LaneError("no slicer-input crossing follows the sweep drive")
    return float(np.median(delays))


def sweep_offsets(setup, codes):
    """Decision instant of every slicer from ck0, by pulses swept against the clock (code 0)."""
    vdd = setup.vdd
    probe = dict(codes, pi=0)

    # coarse: a 1 UI pulse every cycle, sliding by a twentieth of a period
    first = SWEEP_FROM
    rises = [first + k * (PERIOD + PERIOD / COARSE_CYCLES) for k in range(COARSE_CYCLES)]
    falls = [t + UI for t in rises]
    coarse = sweep_run(setup, "sweep_coarse", probe, rises, falls, falls[-1] + 3e-9)
    out_rises, out_falls = pulse_crossings(coarse, first - UI)
    fe_delay = front_end_delay(np.array(rises), out_rises)
    result = {"front_end_delay": fe_delay}
    rough = {}
    for phase, clock, output in (("ev", "v(xlane.clk)", "v(xlane.d_ev)"), ("od", "v(xlane.clkb)", "v(xlane.d_od)")):
        edges, held = decisions(coarse, clock, output, vdd, first, falls[-1] + 1e-9)
        rough[phase] = decision_delay(edges, held, out_rises, out_falls, max_spread=2 * PERIOD / COARSE_CYCLES)[0]
        result[f"clock_phase_{phase}"] = float(np.median(phase_from_ck0(edges)))

    # fine: each pulse edge steps across the coarse instant by FINE_STEP
    rises, falls = [], []
    for k in range(FINE_CYCLES):
        shift = (k - FINE_CYCLES // 2) * FINE_STEP
        base = ck0_edge(int(first / PERIOD) + 1 + k)
        rises.append(base + result["clock_phase_ev"] + rough["ev"] + shift - fe_delay)
        falls.append(base + result["clock_phase_od"] + rough["od"] - shift - fe_delay)
    if result["clock_phase_od"] < result["clock_phase_ev"]:
        falls = [t + PERIOD for t in falls]
    fine = sweep_run(setup, "sweep_fine", probe, rises, falls, falls[-1] + 3e-9)
    out_rises, out_falls = pulse_crossings(fine, first - UI)
    for phase, clock, data in (("ev", "v(xlane.clk)", "v(xlane.d_ev)"), ("od", "v(xlane.clkb)", "v(xlane.d_od)")):
        edges, held = decisions(fine, clock, data, vdd, first, falls[-1] + 1e-9)
        delay, spread = decision_delay(edges, held, out_rises, out_falls)
        result[f"decision_delay_{phase}"] = delay
        result[f"decision_spread_{phase}"] = spread
        result[f"clock_phase_{phase}"] = float(np.median(phase_from_ck0(edges)))
    return result


# ERROR-SLICER STEP

def level_run(setup, name, dlevs, codes):
    run = Run(name=name, stop=LEVEL_STOP, codes=dict(codes, dlev_ev=dlevs[0], dlev_od=dlevs[1]),
              drive=[(LEVEL_AT, LEVEL)], channel=False, saves=BASE_SAVES)
    wave = simulate(setup, run)
    fractions, levels = [], []
    for clock, output in (("v(xlane.clk)", "v(xlane.e_ev)"), ("v(xlane.clkb)", "v(xlane.e_od)")):
        edges, held = decisions(wave, clock, output, setup.vdd, LEVEL_FROM)
        if held.size < 4:
            raise LaneError(f"{name}: too few decisions of {output}")
        fractions.append(float(held.mean()))
        levels.append(measure.sample(wave["time"], wave["y"], edges))
    levels = np.concatenate(levels)
    if levels.max() - levels.min() > 0.1 * abs(levels.mean()):
        raise LaneError(f"{name}: slicer input not settled for the error-slicer step")
    return fractions, float(levels.mean())


def dlev_step(setup, codes):
    """Error-slicer DAC step from the code whose threshold meets a held input level.

    The threshold rises with the code by contract, so a plain bisection from
    both ends needs no run at the ends themselves.
    """
    bounds = [[0, 63], [0, 63]]
    levels = []
    step = 0
    while any(b[1] - b[0] > 1 for b in bounds):
        trial = [(b[0] + b[1]) // 2 for b in bounds]
        fractions, level = level_run(setup, f"level_step{step}", trial, codes)
        levels.append(level)
        step += 1
        for phase, b in enumerate(bounds):
            if b[1] - b[0] > 1:
                b[0 if fractions[phase] > 0.5 else 1] = trial[phase]
    codes_found = [b[1] for b in bounds]
    if any(code in (1, 63) for code in codes_found):
        raise LaneError("the held level lies outside the error-slicer range")
    level = float(np.mean(levels))
    steps = [level / (code - 0.5 - TRIM_ZERO) for code in codes_found]
    return float(np.mean(steps)), level, codes_found


# PULSE RESPONSE AND CODES

def pulse_response(setup, codes):
    drive = [(PULSE_AT, 1.0), (PULSE_AT + UI, 0.0)]
    run = Run(name="pulse", stop=PULSE_STOP, codes=dict(codes, pi=0), drive=drive, saves=BASE_SAVES)
    wave = simulate(setup, run)
    t, y = wave["time"], wave["y"]
    peak = float(t[np.argmax(np.abs(y - np.median(y)))])
    if peak - 5e-9 < PULSE_AT or peak + 4e-9 > PULSE_STOP:
        raise LaneError(f"pulse response peaks at {1e9 * peak:.2f} ns, too close to the ends of the run")
    baseline = float(np.mean(measure.sample(t, y, np.linspace(peak - 5e-9, peak - 2e-9, 61))))
    return t, y - baseline


def phase_run(setup, codes, code):
    run = Run(name=f"phase_{code}", stop=PHASE_STOP, codes=dict(codes, pi=code), drive=[],
              saves=BASE_SAVES)
    wave = simulate(setup, run)
    edges = clock_edges(wave, "v(xlane.clk)", setup.vdd, PHASE_STOP - 3.5e-9)
    phases = phase_from_ck0(edges)
    if edges.size < 2 or np.ptp(phases) > 2e-12:
        raise LaneError(f"clock phase at pi code {code} has not settled by the end of its run")
    return float(np.median(phases))


def wrap_phase(x, period=PERIOD):
    return (x + period / 2) % period - period / 2


def choose_pi_code(setup, codes, instant, sweep):
    """Code whose even decision instant lands on the MM instant modulo one UI, checked by measurement."""
    target = (instant - ck0_edge(0)) % UI
    decision_ev = sweep["decision_delay_ev"]
    phase_zero = sweep["clock_phase_ev"]
    code = round(((target - phase_zero - decision_ev) % UI) / PI_STEP) % PI_STEPS
    tried = {}
    for _ in range(4):
        if code in tried:
            break
        tried[code] = phase_run(setup, codes, code)
        error = wrap_phase(target - (tried[code] + decision_ev), UI)
        code = (code + round(error / PI_STEP)) % PI_STEPS
    best = min(tried, key=lambda c: abs(wrap_phase(target - (tried[c] + decision_ev), UI)))
    return best, tried[best]


# MAIN RUN

def prbs_drive(bits):
    times = PATTERN_START + np.arange(bits.size) * UI
    return list(zip(times, 2.0 * bits - 1.0))


def received_words(wave, vdd, prefix="w"):
    edges = clock_edges(wave, "v(wclk)", vdd, RESET_RELEASE)
    edges = edges[edges < wave["time"][-1] - 1e-9]
    if edges.size == 0:
        raise LaneError("the word clock never ran")
    words = np.array([measure.sample(wave["time"], wave[f"v({prefix}{k})"], edges + 1e-9) > vdd / 2
                      for k in range(16)]).T.astype(np.int8)
    return edges, words


def slicer_stream(wave, vdd, kind, after):
    """Decisions of the even and odd data (kind d) or error (kind e) slicers in the order they were taken."""
    edges, held = [], []
    for clock, output in SLICER_OUTPUTS:
        if output.startswith(f"v(xlane.{kind}_"):
            found = decisions(wave, clock, output, vdd, after)
            edges.append(found[0])
            held.append(found[1])
    edges, held = np.concatenate(edges), np.concatenate(held)
    order = np.argsort(edges)
    return edges[order], held[order].astype(np.int8)


def word_decision_check(word_edges, d_words, err_words, decision_edges, d_decisions, e_decisions, usable):
    """Compare the word bits with the slicers' own decisions.

    Bit i of the word stream (bit 0 of the first word first) is aligned with decision i + s. The
    newest s that lets every word hold only decisions taken before its own edge is tried first, then
    older ones for one PRBS7 period, and the data bits choose. The error bits are then compared at
    that same alignment, so a word pipeline that slips between data and error bits is caught.
    usable marks the word bits that carry the pattern. Returns (shift, data mismatches, error
    mismatches, bits compared).
    """
    d_bits, e_bits = d_words.reshape(-1), err_words.reshape(-1)
    usable = np.asarray(usable, dtype=bool)
    if d_bits.size != e_bits.size or usable.size != d_bits.size:
        raise LaneError("data words, error words and the usable mask differ in length")
    indices = np.nonzero(usable)[0]
    if indices.size < 16:
        raise LaneError("too few word bits carry the pattern")
    newest = None
    for k, edge in enumerate(word_edges):
        last = 16 * k + 15
        if not usable[16 * k:16 * k + 16].any():
            continue
        taken = int(np.searchsorted(decision_edges, edge)) - 1
        newest = taken - last if newest is None else min(newest, taken - last)
    if newest is None:
        raise LaneError("no word carries the pattern")

    best = None
    for shift in range(newest, newest - measure.PRBS7_PERIOD, -1):
        aligned = indices + shift
        if aligned.min() < 0 or aligned.max() >= d_decisions.size:
            continue
        misses = int(np.count_nonzero(d_bits[indices] != d_decisions[aligned]))
        if best is None or misses < best[1]:
            best = (shift, misses)
    if best is None:
        raise LaneError("the slicer decisions do not cover the words")
    shift, d_misses = best
    e_misses = int(np.count_nonzero(e_bits[indices] != e_decisions[indices + shift]))
    return shift, d_misses, e_misses, int(indices.size)


def period_means(t, y, start, stop, ui=UI, period=measure.PRBS7_PERIOD):
    """Mean of y over each whole pattern period that starts at start and ends by stop."""
    means = []
    first = start
    while first + period * ui <= stop:
        means.append(window_mean(t, y, first, first + period * ui))
        first += period * ui
    if not means:
        raise LaneError("the run holds no whole PRBS7 period")
    return means


def compare_words(sent, edges, words, flight):
    """Find the bit alignment with the lowest latency that matches, skipping the first word."""
    received = words.reshape(-1)
    newest = math.floor((edges[0] - PATTERN_START - flight) / UI)
    best = None
    for shift in range(newest, newest - measure.PRBS7_PERIOD, -1):
        first_word = max(0, math.ceil(-shift / 16)) + 1
        start = 16 * first_word
        if start >= received.size:
            continue
        try:
            found = measure.compare_bits(sent, received[start:], shifts=[start + shift], min_overlap=254)
        except MeasureError:
            continue
        errors, compared = found[1], found[2]
        if best is None or errors * best[2] < best[1] * compared:
            best = (shift, errors, compared, first_word)
    if best is None:
        raise LaneError("no bits could be compared")
    return best



def lane_figures(setup, codes, wave, sent, flight, cursor_delay, sweep, phase_now):
    vdd = setup.vdd
    t, y = wave["time"], wave["y"]
    figures = {}

    edges, words = received_words(wave, vdd)
    shift, errors, compared, first_word = compare_words(sent, edges, words, flight)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["bits_simulated"] = int(sent.size)
    figures["latency_ui"] = measure.latency(edges[first_word], 16 * first_word + shift, PATTERN_START, flight, UI)

    # eye at the slicer input over every bit that has fully arrived
    nominal = PATTERN_START + cursor_delay
    last = int((t[-1] - nominal) / UI) - 2
    first = 16
    result = measure.eye(t, y, sent[first:last], nominal + first * UI, UI)
    figures["eye_height_mv"] = 1e3 * result["height"]
    figures["eye_width_ui"] = result["width"] / UI

    offsets = []
    for phase in ("ev", "od"):
        instant = ck0_edge(0) + phase_now[phase] + sweep[f"decision_delay_{phase}"]
        offset = wrap_phase(instant - nominal - result["centre"], UI)
        figures[f"sample_offset_{phase}_ui"] = abs(offset) / UI
        offsets.append(abs(offset) / UI)
    figures["sample_offset_ui"] = max(offsets)

    # whole PRBS7 periods of the pattern, bit-aligned at the slicer input
    for p, value in enumerate(period_means(t, y, nominal - UI / 2, nominal + (last + 0.5) * UI)):
        figures[f"mean_diff_period{p}_mv"] = 1e3 * value

    # word bits against the slicers' own decisions
    _, err_words = received_words(wave, vdd, prefix="ew")
    d_edges, d_decisions = slicer_stream(wave, vdd, "d", RESET_RELEASE)
    e_edges, e_decisions = slicer_stream(wave, vdd, "e", RESET_RELEASE)
    if not np.array_equal(d_edges, e_edges):
        raise LaneError("the data and error slicers were read at different clock edges")
    index = np.arange(words.size)
    usable = (index >= 16 * first_word) & (index + shift >= 0) & (index + shift < sent.size)
    _, d_misses, e_misses, checked = word_decision_check(edges, words, err_words, d_edges, d_decisions,
                                                         e_decisions, usable)
    figures["d_bit_mismatches"] = d_misses
    figures["err_bit_mismatches"] = e_misses
    figures["err_bits_compared"] = checked

    start = PATTERN_START + flight
    total = 0.0
    for block in BLOCKS:
        power = measure.mean_power(t, wave[f"i_{block}"], vdd, start, t[-1])
        if block == "bias":
            power += measure.mean_power(t, wave["i_iref"], vdd, start, t[-1])
        figures[f"power_{block}_mw"] = 1e3 * power
        total += power
    figures["power_total_mw"] = 1e3 * total
    figures["energy_pj_per_bit"] = 1e12 * total * UI
    return figures


def window_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, y), times) / (stop - start))


# FLOW

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.lane")
    parser.add_argument("--channel", default="build/channel/channel_long.sp")
    parser.add_argument("--rtl", nargs="+", default=["rtl/lane_logic.sv", "rtl/word_2to1.sv", "rtl/pi_decode.sv"])
    parser.add_argument("--top", default=LOGIC_TOP)
    parser.add_argument("--boost", type=int, default=BOOST_LONG)
    parser.add_argument("--codes", help="JSON of trim, dlev and pi codes from an earlier search")
    parser.add_argument("--search", metavar="JSON", help="search the codes at this corner, write them here and stop")
    parser.add_argument("--settings-check", type=int, metavar="BITS",
                        help="run a short lane under the first and the current simulator settings and compare")
    args = parser.parse_args(argv)

    try:
        figures = run_lane(args)
    except (LaneError, MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {round(value, 4):g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run_lane(args):
    setup = environment(args)
    compile_logic(setup)
    ctrl_pins = sum(1 for node in logic_nodes("output") if node.startswith("ctrl_"))
    if ctrl_pins != setup.pi_pins:
        raise LaneError(f"the logic drives {ctrl_pins} pi pins and rx_lane has {setup.pi_pins}")
    codes = {"boost": args.boost, "trim_ev": TRIM_ZERO, "trim_od": TRIM_ZERO,
             "dlev_ev": TRIM_ZERO, "dlev_od": TRIM_ZERO, "pi": 0}
    started = time.time()

    if args.search:
        found = search_codes(setup, codes)
        found.update(boost=args.boost, corner=setup.corner)
        Path(args.search).write_text(json.dumps(found, indent=1) + "\n")
        return {f"code_{name}": int(found[name]) for name in ("trim_ev", "trim_od", "dlev_ev", "dlev_od", "pi")}
    if args.codes:
        codes_file = required_file(Path(args.codes), "lane codes")
        try:
            found = json.loads(codes_file.read_text())
        except json.JSONDecodeError as error:
            raise LaneError(f"{codes_file} is not valid JSON: {error}")
        missing = [key for key in ("trim_ev", "trim_od", "dlev_ev", "dlev_od", "pi", "flight", "cursor_delay",
                                   "main_cursor", "dlev_step", "decision_delay_ev", "decision_delay_od") if key not in found]
        if missing:
            raise LaneError(f"{codes_file} lacks {', '.join(missing)}")
    else:
        found = search_codes(setup, codes)
    (setup.workdir / "codes.json").write_text(json.dumps(found, indent=1))
    codes.update({k: found[k] for k in ("trim_ev", "trim_od", "dlev_ev", "dlev_od", "pi")})
    if args.settings_check:
        return settings_check(setup, codes, args.settings_check)

    sent = measure.prbs7(PATTERN_BITS)
    stop = PATTERN_START + PATTERN_BITS * UI
    run = Run(name="lane", stop=stop, codes=codes, drive=prbs_drive(sent), saves=WORD_SAVES)
    wave = simulate(setup, run)
    phase_now = {}
    for phase, clock in (("ev", "v(xlane.clk)"), ("od", "v(xlane.clkb)")):
        edges = clock_edges(wave, clock, setup.vdd, PATTERN_START)
        phase_now[phase] = float(np.median(phase_from_ck0(edges)))

    # Flight time, cursor delay and decision delays still come from the typical code search, so
    # they shape the compare window and sample_offset_ui but are not printed as this run's figures.
    figures = lane_figures(setup, codes, wave, sent, found["flight"], found["cursor_delay"], found, phase_now)
    for name in ("boost", "trim_ev", "trim_od", "dlev_ev", "dlev_od", "pi"):
        figures[f"code_{name}"] = int(codes[name])
    figures["lane_seconds"] = wave["seconds"]
    figures["cpu_seconds_per_bit"] = wave["cpu_seconds"] / PATTERN_BITS
    figures["bench_seconds"] = time.time() - started
    return figures


def settings_check(setup, codes, bits):
    """The same short lane under the first lane's simulator settings and under the lane's own."""
    sent = measure.prbs7(bits)
    stop = PATTERN_START + bits * UI
    runs = [Run(name=f"short_{label}", stop=stop, codes=codes, drive=prbs_drive(sent), saves=BASE_SAVES,
                settings=settings)
            for label, settings in (("first", FIRST_SETTINGS), ("lane", LANE_SETTINGS))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, lane = pool.map(lambda run: simulate(setup, run), runs)

    figures = {"bits_simulated": bits}
    shifts = []
    for clock in ("v(xlane.clk)", "v(xlane.clkb)"):
        before = clock_edges(first, clock, setup.vdd, RESET_RELEASE)
        after = clock_edges(lane, clock, setup.vdd, RESET_RELEASE)
        before, after = before[before < stop - UI], after[after < stop - UI]
        if before.size < bits // 2 or before.size != after.size:
            raise LaneError(f"{clock} has {before.size} edges under the first settings and {after.size} under the new")
        shifts.append(np.abs(after - before).max())
    figures["clk_edge_shift_max_ps"] = 1e12 * max(shifts)

    changed = compared = 0
    for clock, output in SLICER_OUTPUTS:
        edges, held_first = decisions(first, clock, output, setup.vdd, PATTERN_START)
        held_lane = measure.sample(lane["time"], lane[output], edges + DECISION_HOLD) > setup.vdd / 2
        changed += int(np.count_nonzero(held_first != held_lane))
        compared += edges.size
    figures["decisions_changed"] = changed
    figures["decisions_compared"] = compared
    for label, wave in (("first", first), ("lane", lane)):
        figures[f"cpu_seconds_per_bit_{label}"] = wave["cpu_seconds"] / bits
        figures[f"seconds_{label}"] = wave["seconds"]
    return figures


def search_codes(setup, codes):
    with ThreadPoolExecutor(max_workers=4) as pool:
        flight = pool.submit(flight_time, setup)
        pulse = pool.submit(pulse_response, setup, codes)
        level = pool.submit(dlev_step, setup, codes)
        trims = trim_search(setup, codes)
        codes = dict(codes, trim_ev=trims[0], trim_od=trims[1])
        sweep = sweep_offsets(setup, codes)

        t, response = pulse.result()
        instant, cursor = measure.mm_phase(t, response, UI)
        pi_code, phase = choose_pi_code(setup, codes, instant, sweep)
        step, held_level, held_codes = level.result()
        dlev = TRIM_ZERO + round(cursor / step)
        if not 0 < dlev < 63:
            raise LaneError(f"main cursor {1e3 * cursor:.0f} mV lies outside the error-slicer range")

    found = dict(sweep)
    found.update(trim_ev=trims[0], trim_od=trims[1], dlev_ev=dlev, dlev_od=dlev, pi=pi_code,
                 main_cursor=cursor, cursor_delay=instant - PULSE_AT, mm_instant=instant,
                 flight=flight.result(), clock_phase_at_code=phase, dlev_step=step,
                 dlev_held_level=held_level, dlev_held_codes=held_codes)
    return found


if __name__ == "__main__":
    sys.exit(main())
