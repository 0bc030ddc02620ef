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

from jeweleye import acquire, measure
from jeweleye.ckdelay import DelayError, held_slicer, subcircuit
from jeweleye.constants import BOOST_LONG, CK0_DELAY, DRIVE, EDGE, PERIOD, PI_STEP, PI_STEPS, TRIM_ZERO, UI
from jeweleye.deck import (FIRST_SETTINGS, LANE_SETTINGS, SPICEINIT, DeckError, Settings, netlist_lines, pwl,
                           required_file, symbol_points, wrap)
from jeweleye.measure import (DECISION_HOLD, MeasureError, ck0_edge, clock_edges, decisions, phase_from_ck0,
                              wrap_phase)

ROOT = Path(__file__).resolve().parent.parent
RESET_FALL = 0.2e-9
RESET_RELEASE = 1e-9

# The drive's edges fall on the clock sources' corners and add no breakpoints. The pattern reaches
# the pads about 5 ns ahead of the first bit compared, so the eye is read from bit 16 on, where the
# pulse's whole tail is in.
PATTERN_START = 0.5e-9
COMPARED_BITS = 254
COMPARED_WORDS = math.ceil(COMPARED_BITS / 16)
SETTLE_WORDS = 2  # word clocks from the pi's code step to the first word compared
SETTINGS_START = 4.5e-9  # pattern start of the settings check's short lane
LATEST_CODE_STEP = 30e-9  # first word clock edge; 11.4 to 17.0 ns in the lanes so far
WORD_READ = 1e-9  # a word is read this long after its clock edge
FLIGHT_STOP = 40e-9
REST_WINDOW = 2e-9  # slicer input read before the first bit's pulse begins

BLOCKS = ("pad", "bias", "ctle", "slicer", "pi", "ckbuf", "demux")
CELLS = ("pad_esd", "term", "bias", "ctle", "slicer_data", "slicer_err", "pi", "ckbuf", "demux")
COSIM_BITS = 32  # ngspice's Icarus bridge carries no more than this in one port


class LaneError(DeckError):
    pass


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
    ports: tuple  # of rx_lane, in order
    vvp: Path = None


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
    ports = tuple(subckt_line(rx_lane.read_text(), "rx_lane").split())
    pi_pins = sum(1 for port in ports if re.fullmatch(r"c\d+", port))
    rtl = [required_file(Path(path) if Path(path).is_absolute() else ROOT / path, "RTL source") for path in args.rtl]
    return Setup(header=header.resolve(), netlist=netlist.resolve(), workdir=workdir,
                 corner=os.environ.get("SIGNOFF_CORNER", "unnamed"), vdd=float(vdd_text),
                 channel=required_file(ROOT / args.channel, "channel model").resolve(),
                 rx_lane=rx_lane.resolve(), rtl=rtl, top=args.top, pi_pins=pi_pins, ports=ports)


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

def bits_code(name, value, width, vdd):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << width:
        raise LaneError(f"code {name} = {value!r} does not fit in {width} bits")
    return [(f"{name}{k}", vdd if (value >> k) & 1 else 0.0) for k in range(width)]


# CODE BUSES
CODE_PINS = (("boost", 4), ("trim_ev", 6), ("trim_od", 6), ("dlev_ev", 6), ("dlev_od", 6), ("delay", 6))
FIXED_NODES = ("ck0", "ck90", "ck180", "ck270", "iref", "cal", "rstn", "clk250")


def lane_nodes(setup):
    """Nodes of the xlane instance in rx_lane's port order; every port must have its driver or load in the deck."""
    known = set(FIXED_NODES) | {f"vdd_{block}" for block in BLOCKS}
    known |= {f"c{k}" for k in range(setup.pi_pins)}
    known |= {f"{kind}{k}" for kind in ("d", "err") for k in range(8)}
    known |= {f"{prefix}{k}" for prefix, width in CODE_PINS for k in range(width)}
    renamed = {"in_p": "pad_p", "in_n": "pad_n", "vss": "0"}
    nodes = []
    for port in setup.ports:
        port = port.lower()
        if port not in known and port not in renamed:
            raise LaneError(f"the lane deck has nothing on rx_lane port {port}")
        nodes.append(renamed.get(port, port))
    unused = sorted(known - set(nodes))
    if unused:
        raise LaneError(f"rx_lane has no port {', '.join(unused)}")
    return nodes


@dataclass
class Run:
    name: str
    stop: float
    codes: dict  # a value for each CODE_PINS bus, and pi
    drive: list  # (instant, symbol) changes of the differential drive
    saves: tuple = ()
    settings: Settings = LANE_SETTINGS
    word_edges: int = 0  # when set, the run stops WORD_READ after this many word clock edges past the first
    held: bool = True  # the DACs and delay lines held at their codes (see STAND-INS)


def deck_text(setup, run, wiring=None):
    """The lane deck; wiring is the rx_lane file to include, the cell's own unless given."""
    vdd = setup.vdd
    lines = [f"jeweleye lane {run.name} at {setup.corner}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {wiring or setup.rx_lane}",
             f".include {setup.channel}"]

    lines += ["", "* SUPPLIES", "vdd vdd 0 {vdd}"]
    for block in BLOCKS:
        lines.append(f"vs_{block} vdd vdd_{block} 0")
    lines.append("vs_iref vdd vdd_iref 0")

    lines += ["", "* DRIVER AND AC COUPLING"]
    points = symbol_points([s for _, s in run.drive], [t for t, _ in run.drive])
    lines.append(wrap(["vdrv_p", "drv_p", "0"] + pwl([(t, DRIVE * s) for t, s in points])))
    lines.append(wrap(["vdrv_n", "drv_n", "0"] + pwl([(t, -DRIVE * s) for t, s in points])))
    lines += ["rdrv_p drv_p src_p 50", "rdrv_n drv_n src_n 50",
              "cac_p src_p line_p 100n", "cac_n src_n line_n 100n",
              "xchannel line_p line_n pad_p pad_n channel_long"]

    lines += ["", "* CLOCKS AND REFERENCE"]
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = CK0_DELAY + k * PERIOD / 4
        lines.append(f"vsrc_{name} src_{name} 0 pulse(0.9 1.5 {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"r_{name} src_{name} {name} 50")
    lines += ["iref vdd_iref iref 100u", "riref vdd_iref iref 10meg"]

    lines += ["", "* CONTROL PINS"]
    missing = [prefix for prefix, _ in CODE_PINS + (("pi", 7),) if prefix not in run.codes]
    if missing:
        raise LaneError(f"the lane run has no code for {', '.join(missing)}")
    for prefix, width in CODE_PINS:
        for name, level in bits_code(prefix, run.codes[prefix], width, vdd):
            lines += [f"vsrc_{name} src_{name} 0 {level:g}", f"r_{name} src_{name} {name} 1k"]
    lines += ["vsrc_cal src_cal 0 0", "r_cal src_cal cal 1k"]
    # Icarus sees no edge on an input that starts low, so rstn falls once before it is released
    lines.append(f"vsrc_rstn src_rstn 0 pwl(0 {vdd:g} {RESET_FALL:.4e} {vdd:g} {RESET_FALL + EDGE:.4e} 0 "
                 f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd:g})")
    lines.append("r_rstn src_rstn rstn 1k")

    lines += ["", "* LOGIC"] + logic_lines(setup, run.codes["pi"])

    lines += ["", "* LANE", wrap(["xlane"] + lane_nodes(setup) + ["rx_lane"])]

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
    lines.append("save " + " ".join(run.saves + tuple(f"i(vs_{b})" for b in BLOCKS + ("iref",))))
    if run.word_edges:
        lines.append(f"stop when v(wclk) > {vdd / 2:g}")
    lines.append(f"tran 1p {run.stop:.4e} 0 {settings.max_step:.0e}")
    if run.word_edges:
        lines += word_stop_lines(run, vdd)
    lines += ["rusage everything",
              "let y = v(xlane.ctle_p) - v(xlane.ctle_n)"]
    for block in BLOCKS + ("iref",):
        lines.append(f"let i_{block} = i(vs_{block})")
    names = ["y"] + [name for name in waveform_names(run) if name != "y"]
    lines += [wrap(["wrdata", f"{run.name}.txt"] + names), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def word_stop_lines(run, vdd):
    """Control lines that pause at each word clock edge and end the run WORD_READ after the last one counted.

    The tran above pauses at the first edge. A pause does not change ngspice's time steps, so the run
    is the same as one to the fixed stop up to its end. A run that reaches its stop first ends there."""
    lines = [f"let last_time = {run.stop:.4e}", f"repeat {run.word_edges}"]
    for direction in ("<", ">"):
        lines += ["  if time[length(time) - 1] < last_time", "    delete all",
                  f"    stop when v(wclk) {direction} {vdd / 2:g}", "    resume", "  end"]
    lines += ["end", f"let stop_at = time[length(time) - 1] + {WORD_READ:.4e}", "if stop_at < last_time",
              "  delete all", "  stop when time > $&stop_at", "  resume", "end"]
    return lines


def waveform_names(run):
    names = ["y", "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.d_ev)", "v(xlane.d_od)",
             "v(xlane.e_ev)", "v(xlane.e_od)", "v(pad_p)", "v(pad_n)", "v(xlane.clk_d)", "v(xlane.clkb_d)",
             "v(xlane.clk_e)", "v(xlane.clkb_e)"]
    names += list(run.saves[len(BASE_SAVES):])
    names += [f"i_{block}" for block in BLOCKS + ("iref",)]
    return names


BASE_SAVES = ("v(xlane.ctle_p)", "v(xlane.ctle_n)", "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.d_ev)",
              "v(xlane.d_od)", "v(xlane.e_ev)", "v(xlane.e_od)", "v(pad_p)", "v(pad_n)", "v(xlane.clk_d)",
              "v(xlane.clkb_d)", "v(xlane.clk_e)", "v(xlane.clkb_e)")
WORD_SAVES = (BASE_SAVES + ("v(wclk)",) + tuple(f"v(w{k})" for k in range(16))
              + tuple(f"v(ew{k})" for k in range(16)))


def logic_lines(setup, code):
    """d_cosim instance of the logic with its bridges, wired from LOGIC_PORTS."""
    vdd = setup.vdd
    lines = [f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
             f".model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{setup.vvp}"] delay=1p']
    inputs, outputs = logic_nodes("input"), logic_nodes("output")
    for name, level in bits_code("code_", code, 7, vdd):
        lines.append(f"v{name} {name} 0 {level:g}")
    for k in range(setup.pi_pins):
        lines.append(f"r_ctrl_{k} ctrl_{k} c{k} 1k")
    digital_in = [f"dig_{node}" for node in inputs]
    digital_out = [f"dig_{node}" for node in outputs]
    lines.append(wrap(["a_logic_in", "["] + inputs + ["]", "["] + digital_in + ["]", "logic_in"]))
    lines.append(wrap(["a_logic", "["] + digital_in + ["]", "["] + digital_out + ["]", "logic"]))
    lines.append(wrap(["a_logic_out", "["] + digital_out + ["]", "["] + outputs + ["]", "logic_out"]))
    return lines


# STAND-INS

# Cells whose code pins never move in a lane run, with the name of those pins. Each instance is
# replaced by a copy held at the code on its pins: every DAC unit source wired to the reference it
# steers to, and the delay line without the first stage of its code buffers and without the MOS
# capacitor behind each open switch. Every device on a clock, a signal or a switched node stays.
HELD_PINS = {"slicer_data": "trim", "slicer_err": "dlev", "ckdelay": "delay"}
CODE_BITS = 6


def pin_levels(codes):
    """Level of every lane node that a code source drives, and of vss."""
    levels = {"vss": 0}
    for prefix, width in CODE_PINS:
        for k in range(width):
            levels[f"{prefix}{k}"] = (codes[prefix] >> k) & 1
    return levels


def instance_code(words, ports, prefix, levels):
    """The code that an instance line's nodes put on the cell's pins prefix0 to prefix5."""
    nodes = dict(zip((port.lower() for port in ports), (word.lower() for word in words[1:])))
    code = 0
    for bit in range(CODE_BITS):
        node = nodes.get(f"{prefix}{bit}")
        if node not in levels:
            raise LaneError(f"{words[0]}: pin {prefix}{bit} is on {node}, which no code source drives")
        code |= levels[node] << bit
    return code


def held_cell_name(cell, code):
    return f"{cell}_held{code}"


def held_delay_line(text, code):
    """The delay line held at one code.

    Each code buffer keeps only its last stage, whose input goes to the rail it would hold, so every
    switch gate is still driven through an inverter. Gates tied straight to the rails put clk_d
    0.14 ps late at ss_hot, because the closed switches' channel charge then reached an ideal node.
    The MOS capacitor behind each open switch is left out, because its node never moves; every switch
    keeps its drain on the line.
    """
    line = subcircuit(text, "ckdelay")
    path = subcircuit(text, "ckdelay_path")
    entries = [entry.split() for entry in line[1:-1]]
    level = {f"delay{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)}
    buffers = {}
    for _ in entries:
        for words in entries:
            source, drain = words[1].lower(), words[2].lower()
            if instance_cell(words) == "ckdelay_inv" and source in level and words[0].lower() not in buffers:
                level[drain] = 1 - level[source]
                buffers[words[0].lower()] = source
    path_ports = [port.lower() for port in path[0].split()[2:]]
    paths = [words for words in entries if instance_cell(words) == "ckdelay_path"]
    if not paths:
        raise DelayError("ckdelay holds no ckdelay_path")
    gate_nodes = {word.lower() for words in paths for port, word in zip(path_ports, words[1:])
                  if re.fullmatch(r"e[0-5]", port)}
    last = {name for name, words in ((words[0].lower(), words) for words in entries)
            if name in buffers and words[2].lower() in gate_nodes}
    if len(last) < CODE_BITS or not gate_nodes <= set(level):
        raise DelayError("ckdelay has no inverter buffers from its code pins to its switch gates")
    rails = {name: ("vdd" if level[source] else "vss") for name, source in buffers.items() if name in last}

    # BANKS
    path_levels = None
    for words in paths:
        found = {port: level[node.lower()] for port, node in zip(path_ports, words[1:]) if node.lower() in gate_nodes}
        if path_levels not in (None, found):
            raise DelayError("the two paths of ckdelay see different codes")
        path_levels = found
    held, banks = [], {}
    path_entries = [entry.split() for entry in path[1:-1]]
    for words in path_entries:
        cell = instance_cell(words)
        if not cell.startswith("ckdelay_bank"):
            continue
        bank = subcircuit(text, cell)
        bank_ports = [port.lower() for port in bank[0].split()[2:]]
        on = {port: path_levels[node.lower()] for port, node in zip(bank_ports, words[1:])
              if node.lower() in path_levels}
        key = (cell, tuple(sorted(on.items())))
        if key in banks:
            continue
        variants = sum(1 for other, _ in banks if other == cell)
        banks[key] = f"{cell}_held{code}" + (f"_{variants}" if variants else "")
        devices = [entry.split() for entry in bank[1:-1]]
        behind = {device[3].lower() for device in devices if device[2].lower() in on and not on[device[2].lower()]}
        caps = [device for device in devices if device[2].lower() in behind]
        if len(caps) != len(behind):
            raise DelayError(f"{cell} has no MOS capacitor behind each switch")
        held.append(" ".join([".subckt", banks[key]] + bank[0].split()[2:]))
        held += [" ".join(device) for device in devices if device not in caps]
        held.append(f".ends {banks[key]}")
    if not banks:
        raise DelayError("ckdelay_path holds no load bank")

    # PATH AND LINE
    path_name, line_name = held_cell_name("ckdelay_path", code), held_cell_name("ckdelay", code)
    held.append(" ".join([".subckt", path_name] + path[0].split()[2:]))
    for words in path_entries:
        cell = instance_cell(words)
        if cell.startswith("ckdelay_bank"):
            bank_ports = [port.lower() for port in subcircuit(text, cell)[0].split()[2:]]
            on = {port: path_levels[node.lower()] for port, node in zip(bank_ports, words[1:])
                  if node.lower() in path_levels}
            words = words[:-1] + [banks[(cell, tuple(sorted(on.items())))]]
        held.append(" ".join(words))
    held.append(f".ends {path_name}")
    held.append(" ".join([".subckt", line_name] + line[0].split()[2:]))
    for words in entries:
        name = words[0].lower()
        if name in buffers and name not in last:
            continue
        if name in last:
            words = [words[0], rails[name]] + words[2:]
        if instance_cell(words) == "ckdelay_path":
            words = words[:-1] + [path_name]
        held.append(" ".join(words))
    held.append(f".ends {line_name}")
    return held


def instance_cell(words):
    return [word for word in words if "=" not in word][-1].lower()


def held_lane(setup, codes):
    """rx_lane with every instance of a HELD_PINS cell replaced by its copy at the code on its pins."""
    cells = setup.netlist.read_text()
    wiring = netlist_lines(setup.rx_lane.read_text())
    levels = pin_levels(codes)
    held, written, lane = [], set(), []
    for line in wiring:
        words = line.split()
        cell = instance_cell(words) if words[0][0].lower() == "x" else None
        if cell in HELD_PINS:
            ports = subcircuit(cells, cell)[0].split()[2:]
            code = instance_code(words, ports, HELD_PINS[cell], levels)
            name = held_cell_name(cell, code)
            if name not in written:
                if cell == "ckdelay":
                    held += held_delay_line(cells, code)
                else:
                    copy = held_slicer(cells, cell, code)
                    held += [f".subckt {name} {' '.join(copy[0].split()[2:])}"] + copy[1:-1] + [f".ends {name}"]
                written.add(name)
            words = words[:-1] + [name]
        lane.append(wrap(words))
    if not written:
        raise LaneError("rx_lane holds none of the cells that the lane holds at their codes")
    return held + lane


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
    wiring = None
    if run.held:
        wiring = folder / "rx_lane_held.sp"
        wiring.write_text("\n".join(held_lane(setup, run.codes)) + "\n")
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(setup, run, wiring))
    waveform = folder / f"{run.name}.txt"
    waveform.unlink(missing_ok=True)

    wall = time.time()
    status, cpu, log = ngspice(folder, deck.name)
    wave = checked_wave(run.name, status, log, waveform, 0.0 if run.word_edges else run.stop)
    if run.word_edges:
        end = word_stop(wave, run, setup.vdd)
        if wave["time"][-1] < end * 0.999:
            raise LaneError(f"ngspice {run.name} stopped at {wave['time'][-1]:.3e} s, before {end:.3e} s")
    wave["seconds"] = time.time() - wall
    wave["cpu_seconds"] = cpu
    wave["effort"] = simulator_effort(log)
    print(f"# {run.name}: {wave['seconds']:.0f} s, {cpu:.0f} CPU s", file=sys.stderr)
    return wave


# Counters of ngspice's rusage report, by the name they are printed under.
EFFORT = (("timepoints", "Transient timepoints"), ("rejected_timepoints", "Rejected timepoints"),
          ("newton_iterations", "Transient iterations"), ("expansion_seconds", "Subckt and Param expansion time"),
          ("parse_seconds", "Netlist parsing time"), ("transient_seconds", "Transient analysis time"),
          ("load_seconds", "Transient load time"))


def word_stop(wave, run, vdd):
    """Where a run that counts word clock edges must end: WORD_READ past the last edge it counts, or its stop."""
    edges = clock_edges(wave, "v(wclk)", vdd, RESET_RELEASE)
    if edges.size > run.word_edges:
        return min(run.stop, edges[run.word_edges] + WORD_READ)
    return run.stop


def simulator_effort(log):
    text = Path(log).read_text(errors="replace")
    effort = {}
    for name, printed in EFFORT:
        found = re.findall(rf"^{re.escape(printed)} = ([0-9.eE+-]+)\s*$", text, re.M)
        if len(found) != 1:
            raise LaneError(f"{log} has {len(found)} lines of '{printed}' in its rusage report")
        value = float(found[0])
        effort[name] = int(value) if name.endswith(("points", "iterations")) else value
    return effort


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

# Each slicer is read after its own clock: the data slicers' delayed one and the error slicers' copy at code 0.
SLICER_OUTPUTS = (("v(xlane.clk_d)", "v(xlane.d_ev)"), ("v(xlane.clkb_d)", "v(xlane.d_od)"),
                  ("v(xlane.clk_e)", "v(xlane.e_ev)"), ("v(xlane.clkb_e)", "v(xlane.e_od)"))


# MAIN RUN

def prbs_drive(bits, start=PATTERN_START):
    times = start + np.arange(bits.size) * UI
    return list(zip(times, 2.0 * bits - 1.0))


def pattern_bits(flight):
    """Bits to send so that the pattern lasts until the last word compared is read.

    The run ends WORD_READ after the word clock edge of that word, SETTLE_WORDS + COMPARED_WORDS - 1
    word clocks after the code step. The pattern covers a code step as late as LATEST_CODE_STEP with
    one word clock to spare, because the code step can stretch the first word clock period (by
    0.79 ns at ss_hot). A later code step, or a pattern that reaches the words compared late, leaves
    fewer bits and the compare fails.
    """
    if not 0 < flight < 1e-6:
        raise LaneError(f"flight time {flight!r} s is not a channel's")
    last_read = LATEST_CODE_STEP + (SETTLE_WORDS + COMPARED_WORDS) * 16 * UI + WORD_READ
    return math.ceil((last_read - PATTERN_START) / UI)


def lane_run(codes, flight):
    sent = measure.prbs7(pattern_bits(flight))
    run = Run(name="lane", stop=PATTERN_START + sent.size * UI, codes=codes, drive=prbs_drive(sent),
              saves=WORD_SAVES, word_edges=SETTLE_WORDS + COMPARED_WORDS - 1)
    return run, sent


def received_words(wave, vdd, prefix="w"):
    edges = clock_edges(wave, "v(wclk)", vdd, RESET_RELEASE)
    edges = edges[edges < wave["time"][-1] - WORD_READ]
    if edges.size == 0:
        raise LaneError("the word clock never ran")
    words = np.array([measure.sample(wave["time"], wave[f"v({prefix}{k})"], edges + WORD_READ) > vdd / 2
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


def paired_decisions(d_edges, d_decisions, e_edges, e_decisions, window=UI):
    """Data and error decisions of the same bits: each error edge with the data edge that follows
    it within one UI, because the data slicers' clock trails the error slicers'. An edge at either
    end of the run without its partner is dropped; a gap inside the run raises."""
    index = np.searchsorted(d_edges, e_edges)
    found = (index < d_edges.size) & (d_edges[np.minimum(index, d_edges.size - 1)] - e_edges < window)
    pairs = np.nonzero(found)[0]
    if pairs.size < 2 or np.any(np.diff(pairs) != 1) or np.any(np.diff(index[pairs]) != 1):
        raise LaneError("the data and error slicers were read at different clock edges")
    if pairs.size < min(d_edges.size, e_edges.size) - 1:
        raise LaneError("the data and error slicers were read at different clock edges")
    return d_edges[index[pairs]], d_decisions[index[pairs]], e_decisions[pairs]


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


def period_windows(start, stop, ui=UI, period=measure.PRBS7_PERIOD):
    """(start, stop) of each whole pattern period that starts at start and ends by stop."""
    count = int(np.floor((stop - start) / (period * ui) + 1e-9))
    if count < 1:
        raise LaneError("the run holds no whole PRBS7 period")
    return [(start + k * period * ui, start + (k + 1) * period * ui) for k in range(count)]


def period_means(t, y, start, stop, ui=UI, period=measure.PRBS7_PERIOD):
    """Mean of y over each whole pattern period that starts at start and ends by stop."""
    return [window_mean(t, y, first, last) for first, last in period_windows(start, stop, ui, period)]


def compare_words(sent, edges, words, flight):
    """Find the bit alignment with the lowest latency that matches, from word SETTLE_WORDS on.

    edges[0] is the first word clock edge, where the pi takes its code. The data clock phase is
    within 2 ps of its end 2.5 ns after the step at every corner, and the first bit compared is
    sampled 4.3 to 4.7 ns after it. Bits that arrived before the pattern are not compared.
    Returns (shift, errors, compared, first word compared), where stream bit i holds sent bit
    i + shift.
    """
    received = words.reshape(-1)
    newest = math.floor((edges[0] - PATTERN_START - flight) / UI)
    first_word = SETTLE_WORDS
    start = 16 * first_word
    if received.size - start < COMPARED_BITS:
        raise LaneError(f"the run read {words.shape[0]} words, {first_word + COMPARED_WORDS} needed")
    best = None
    for shift in range(newest, newest - measure.PRBS7_PERIOD, -1):
        try:
            found = measure.compare_bits(sent, received[start:], shifts=[start + shift],
                                         min_overlap=measure.PRBS7_PERIOD)
        except MeasureError:
            continue
        errors, compared = found[1], found[2]
        if best is None or errors * best[2] < best[1] * compared:
            best = (shift, errors, compared, first_word)
    if best is None:
        raise LaneError("no alignment holds a whole PRBS7 period")
    if best[2] < COMPARED_BITS:
        raise LaneError(f"the words compared hold {best[2]} bits of the pattern, fewer than {COMPARED_BITS}")
    return best


def lane_figures(setup, wave, sent, flight, found, phase_now):
    """Figures of one lane run; found is the model part's Acquisition of the same corner."""
    vdd = setup.vdd
    t, y = wave["time"], wave["y"]
    pulse = found.pulse
    figures = {}

    edges, words = received_words(wave, vdd)
    shift, errors, compared, first_word = compare_words(sent, edges, words, flight)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["bits_simulated"] = bits_launched(sent, t[-1])
    figures["latency_ui"] = measure.latency(edges[first_word], 16 * first_word + shift, PATTERN_START, flight, UI)

    # eye at the slicer input over every bit that has fully arrived
    nominal = PATTERN_START + pulse.peak()
    last = int((t[-1] - nominal) / UI) - 2
    first = 16
    result = measure.eye(t, y, sent[first:last], nominal + first * UI, UI)
    figures["eye_height_mv"] = 1e3 * result["height"]
    figures["eye_width_ui"] = result["width"] / UI

    # The sweep timed the data slicers from clk with its own clk_d delay, which is exchanged for the table's.
    table, swept = found.data.data_clock_delay, found.data.sweep_clock_delay
    instants = {phase: ck0_edge(0) + phase_now[phase] + found.data.decision_delay[phase]
                + table[phase][found.codes["delay"]] - swept[phase] for phase in ("ev", "od")}
    for phase, instant in instants.items():
        offset = wrap_phase(instant - nominal - result["centre"], UI)
        figures[f"sample_offset_{phase}_ui"] = abs(offset) / UI
    figures["sample_offset_ui"] = max(figures["sample_offset_ev_ui"], figures["sample_offset_od_ui"])

    # whole PRBS7 periods of the pattern, bit-aligned at the slicer input, against the model
    arrival = PATTERN_START + pulse.t0
    figures["pad_diff_at_start_mv"] = 1e3 * float(wave["v(pad_p)"][0] - wave["v(pad_n)"][0])
    figures["rest_diff_mv"] = 1e3 * window_mean(t, y, arrival - REST_WINDOW, arrival)
    windows = period_windows(nominal - UI / 2, nominal + (last + 0.5) * UI)
    model_means = acquire.window_means(pulse, 2.0 * sent - 1.0, PATTERN_START, windows)
    lane_means = [window_mean(t, y, start, stop) for start, stop in windows]
    for p, (lane_mean, model_mean) in enumerate(zip(lane_means, model_means)):
        figures[f"mean_diff_period{p}_mv"] = 1e3 * lane_mean
        figures[f"mean_diff_model_period{p}_mv"] = 1e3 * model_mean
    figures["mean_diff_error_mv"] = 1e3 * worst_gap(lane_means, model_means)

    # model eye against the lane's own at the data slicers' mean phase
    phase = acquire.pulse_phase(pulse, instants["ev"], instants["od"], PATTERN_START)
    model_height = acquire.eye_height(pulse, phase)
    lane_height = height_at_phase(t, y, sent[first:last], PATTERN_START + phase + first * UI, UI)
    figures["eye_phase_ps_from_peak"] = 1e12 * (phase - pulse.peak())
    figures["eye_height_model_mv"] = 1e3 * model_height
    figures["eye_height_at_phase_mv"] = 1e3 * lane_height
    try:
        figures["eye_height_error_pct"] = height_error_pct(model_height, lane_height)
    except MeasureError as error:
        print(f"# no eye_height_error_pct: {error}", file=sys.stderr)

    # word bits against the slicers' own decisions
    _, err_words = received_words(wave, vdd, prefix="ew")
    d_edges, d_decisions = slicer_stream(wave, vdd, "d", RESET_RELEASE)
    e_edges, e_decisions = slicer_stream(wave, vdd, "e", RESET_RELEASE)
    d_edges, d_decisions, e_decisions = paired_decisions(d_edges, d_decisions, e_edges, e_decisions)
    index = np.arange(words.size)
    usable = (index >= 16 * first_word) & (index + shift >= 0) & (index + shift < sent.size)
    decision_shift, d_misses, e_misses, checked = word_decision_check(edges, words, err_words, d_edges, d_decisions,
                                                                      e_decisions, usable)
    figures["d_bit_mismatches"] = d_misses
    figures["err_bit_mismatches"] = e_misses
    figures["err_bits_compared"] = checked
    spread = compared_phase_spread(wave, vdd, d_edges[np.nonzero(usable)[0] + decision_shift])
    figures["compared_phase_spread_ps"] = 1e12 * spread

    powers = compared_powers(wave, vdd, edges, first_word)
    for block, power in powers.items():
        figures[f"power_{block}_mw"] = 1e3 * power
    figures["power_total_mw"] = 1e3 * sum(powers.values())
    figures["energy_pj_per_bit"] = 1e12 * sum(powers.values()) * UI
    return figures


def compared_powers(wave, vdd, word_edges, first_word):
    """Mean power of each block over the word clock periods that deliver the words compared, the
    reference current counted with the bias."""
    if not 1 <= first_word < len(word_edges) - 1:
        raise LaneError(f"no word clock period ahead of word {first_word} of {len(word_edges)}")
    start, stop = word_edges[first_word - 1], word_edges[-1]
    t = wave["time"]
    powers = {}
    for block in BLOCKS:
        powers[block] = measure.mean_power(t, wave[f"i_{block}"], vdd, start, stop)
        if block == "bias":
            powers[block] += measure.mean_power(t, wave["i_iref"], vdd, start, stop)
    return powers


def compared_phase_spread(wave, vdd, decision_edges):
    """Largest move of the data slicers' clock phase over the bits compared, refused past one pi step.

    The compare needs the pi settled from its code step, so that every bit is taken at the lane's
    own sampling phase."""
    first, last = decision_edges.min(), decision_edges.max()
    spread = 0.0
    for clock in ("v(xlane.clk_d)", "v(xlane.clkb_d)"):
        edges = clock_edges(wave, clock, vdd, first - UI / 2)
        spread = max(spread, measure.phase_spread(edges[edges <= last + UI / 2]))
    if spread > PI_STEP:
        raise LaneError(f"the data clock phase moves {1e12 * spread:.1f} ps over the bits compared, more than a "
                        f"pi step ({1e12 * PI_STEP:.1f} ps)")
    return spread


def bits_launched(sent, end):
    return int(min(sent.size, math.ceil((end - PATTERN_START) / UI)))


def window_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, y), times) / (stop - start))


def worst_gap(lane_values, model_values):
    if len(lane_values) != len(model_values) or not lane_values:
        raise LaneError("the lane and the model give different numbers of period means")
    return max(abs(a - b) for a, b in zip(lane_values, model_values))


def height_at_phase(t, y, bits, first_instant, ui=UI):
    """Lowest one less highest zero, every bit read at first_instant + k ui; negative when closed."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all() or bits.min() == bits.max():
        raise MeasureError("an eye needs a list of both ones and zeros")
    values = measure.sample(t, y, first_instant + ui * np.arange(bits.size))
    return float(values[bits == 1].min() - values[bits == 0].max())


def height_error_pct(model, lane):
    if not lane > 0:
        raise MeasureError(f"the lane's eye is closed at the slicers' phase ({1e3 * lane:.1f} mV)")
    return 100 * abs(model - lane) / lane


# FLOW

MID_CODES = {"boost": BOOST_LONG, "trim_ev": TRIM_ZERO, "trim_od": TRIM_ZERO, "dlev_ev": TRIM_ZERO,
             "dlev_od": TRIM_ZERO, "delay": 0, "pi": PI_STEPS // 2}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.lane")
    parser.add_argument("--channel", default="build/channel/channel_long.sp")
    parser.add_argument("--rtl", nargs="+", default=["rtl/lane_logic.sv", "rtl/word_2to1.sv", "rtl/pi_decode.sv"])
    parser.add_argument("--top", default=LOGIC_TOP)
    parser.add_argument("--settings-check", type=int, metavar="BITS",
                        help="run a short lane with fixed mid codes under the first and the current simulator "
                             "settings and compare")
    args = parser.parse_args(argv)

    try:
        figures = run_lane(args)
    except (RuntimeError, ValueError, OSError, ImportError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    if not args.settings_check:
        print(f"lane at {os.environ.get('SIGNOFF_CORNER', 'this corner')}: schematic transistors and the RTL in "
              "Icarus, with the codes, decision delays and pulse that the model part extracted and found by the "
              "logic on its plant at the same corner; the model's eye and period means come from that pulse, "
              "the eye at the mean of the two data slicers' decision instants", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {round(value, 4):g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run_lane(args):
    setup = environment(args)
    compile_logic(setup)
    ctrl_pins = sum(1 for node in logic_nodes("output") if node.startswith("ctrl_"))
    if ctrl_pins != setup.pi_pins:
        raise LaneError(f"the logic drives {ctrl_pins} pi pins and rx_lane has {setup.pi_pins}")
    if args.settings_check:
        print("lane_settings runs fixed mid codes, not codes found by the logic: "
              + ", ".join(f"{name} {value}" for name, value in MID_CODES.items()), file=sys.stderr)
        return settings_check(setup, dict(MID_CODES), args.settings_check)

    started = time.time()
    found = acquire.acquire(setup.header, setup.netlist, setup.workdir / "model")
    flight = flight_time(setup)
    codes = found.codes
    (setup.workdir / "codes.json").write_text(json.dumps(
        dict(codes, lock_words=found.lock_words, flight=flight, cursor_delay=found.pulse.peak(),
             decision_delay=found.data.decision_delay), indent=1) + "\n")

    run, sent = lane_run(codes, flight)
    wave = simulate(setup, run)
    phase_now = settled_phases(wave, setup.vdd)

    figures = {f"code_{name}": int(codes[name])
               for name in ("trim_ev", "trim_od", "dlev_ev", "dlev_od", "pi", "boost", "delay")}
    for phase in ("ev", "od"):
        figures[f"data_clock_delay_{phase}_ps"] = 1e12 * found.data.data_clock_delay[phase][codes["delay"]]
    figures["lock_words"] = found.lock_words
    figures["flight_ps"] = 1e12 * flight
    figures["cursor_delay_ps"] = 1e12 * found.pulse.peak()
    for phase in ("ev", "od"):
        figures[f"decision_delay_{phase}_ps"] = 1e12 * found.data.decision_delay[phase]
    figures.update(lane_figures(setup, wave, sent, flight, found, phase_now))
    for part, seconds in found.extract_seconds.items():
        figures[f"model_extract_{part}_cpu_seconds"] = seconds
    figures["model_cpu_seconds"] = found.cpu_seconds
    figures["lane_cpu_seconds"] = wave["cpu_seconds"]
    for name, value in wave["effort"].items():
        figures[f"lane_{name}"] = value
    figures["lane_seconds"] = wave["seconds"]
    figures["cpu_seconds_per_bit"] = wave["cpu_seconds"] / figures["bits_simulated"]
    figures["bench_seconds"] = time.time() - started
    return figures


def settled_phases(wave, vdd):
    """Median clk and clkb phase from ck0 over the word clock periods of the words compared."""
    words = clock_edges(wave, "v(wclk)", vdd, RESET_RELEASE)
    if words.size <= SETTLE_WORDS:
        raise LaneError(f"the word clock ran {words.size} edges, fewer than the {SETTLE_WORDS + 1} of a compare")
    phases = {}
    for phase, clock in (("ev", "v(xlane.clk)"), ("od", "v(xlane.clkb)")):
        edges = clock_edges(wave, clock, vdd, words[SETTLE_WORDS - 1])
        phases[phase] = float(np.median(phase_from_ck0(edges)))
    return phases


def settings_check(setup, codes, bits):
    """The same short lane under the first lane's simulator settings and under the lane's own."""
    sent = measure.prbs7(bits)
    stop = SETTINGS_START + bits * UI
    runs = [Run(name=f"short_{label}", stop=stop, codes=codes, drive=prbs_drive(sent, SETTINGS_START),
                saves=BASE_SAVES, settings=settings)
            for label, settings in (("first", FIRST_SETTINGS), ("lane", LANE_SETTINGS))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, lane = pool.map(lambda run: simulate(setup, run), runs)

    figures = {"bits_simulated": bits}
    figures.update(edge_shifts(first, lane, setup.vdd, bits))
    figures.update(changed_decisions(first, lane, setup.vdd))
    for label, wave in (("first", first), ("lane", lane)):
        figures[f"cpu_seconds_per_bit_{label}"] = wave["cpu_seconds"] / bits
        figures[f"seconds_{label}"] = wave["seconds"]
        for name, value in wave["effort"].items():
            figures[f"{name}_{label}"] = value
    return figures


SETTINGS_CLOCKS = (("clk", ("v(xlane.clk)", "v(xlane.clkb)")), ("clk_d", ("v(xlane.clk_d)", "v(xlane.clkb_d)")),
                   ("clk_e", ("v(xlane.clk_e)", "v(xlane.clkb_e)")))
ARRIVAL_LEVEL = 0.05  # slicer input that marks the first pulse at the slicers


def edge_shifts(first, other, vdd, bits):
    """Largest rising-edge shift of each slicer clock pair after the reset, against the first settings."""
    stop = SETTINGS_START + bits * UI
    figures = {}
    for label, clocks in SETTINGS_CLOCKS:
        shifts = []
        for clock in clocks:
            before = clock_edges(first, clock, vdd, RESET_RELEASE)
            after = clock_edges(other, clock, vdd, RESET_RELEASE)
            before, after = before[before < stop - UI], after[after < stop - UI]
            if before.size < bits // 2 or before.size != after.size:
                raise LaneError(f"{clock} has {before.size} edges under the first settings and {after.size} "
                                "under the new")
            shifts.append(np.abs(after - before).max())
        figures[f"{label}_edge_shift_max_ps"] = 1e12 * max(shifts)
    return figures


def changed_decisions(first, other, vdd):
    """Decisions that differ from the first settings', and those of them taken before the first pulse.

    Until the first pulse reaches the slicers they sample an input within a fraction of a millivolt
    of zero, so those decisions are also counted on their own."""
    loud = np.nonzero((first["time"] > SETTINGS_START) & (np.abs(first["y"]) > ARRIVAL_LEVEL))[0]
    if loud.size == 0:
        raise LaneError(f"the slicer input never leaves {1e3 * ARRIVAL_LEVEL:g} mV in the short lane")
    arrival = first["time"][loud[0]]
    counts = {"decisions_changed": 0, "decisions_compared": 0, "resting_decisions_changed": 0,
              "resting_decisions_compared": 0}
    for clock, output in SLICER_OUTPUTS:
        edges, held_first = decisions(first, clock, output, vdd, SETTINGS_START)
        held_other = measure.sample(other["time"], other[output], edges + DECISION_HOLD) > vdd / 2
        changed = held_first != held_other
        resting = edges < arrival
        counts["decisions_changed"] += int(np.count_nonzero(changed))
        counts["decisions_compared"] += edges.size
        counts["resting_decisions_changed"] += int(np.count_nonzero(changed & resting))
        counts["resting_decisions_compared"] += int(np.count_nonzero(resting))
    counts["pulse_arrival_ns"] = 1e9 * arrival
    return counts


if __name__ == "__main__":
    sys.exit(main())
