import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from jeweleye import pi_phase
from jeweleye.deck import SPICEINIT, netlist_lines
from jeweleye.pi_phase import CK0_CROSS, PERIOD, START, crossings, delay_sources, delay_table

ROOT = Path(__file__).resolve().parent.parent
CODES = pi_phase.DELAY_CODES
MAX_STEP = 16e-12
# Each code is held for four clock cycles, so every code is timed in the same state of the demux's
# four-cycle divider. With a 2 ns hold adjacent codes fell in alternate states, and each step carried
# up to about 1 ps of the divider's pattern on clk_d.
CODE_TIME = 4e-9
TAIL = PERIOD
# The driver aims the first clkb fall 0.4 ns after each step, and it landed within 60 ps of that at
# every corner. Every code is timed on the second cycle after its step, clk_d behind a clkb fall
# near 1.4 ns and clkb_d behind a clk fall near 1.9 ns, because the first cycle still read up to
# 0.8 ps off the same divider state four cycles later.
SETTLE = 1.3e-9  # from a code step to the first source edge that may be timed
SOURCE_AT = 0.4e-9
DECK = ROOT / "benches/ckdelay.sp"
CELLS = ("bias", "ckbuf", "ckdelay", "slicer_data", "slicer_err", "demux")
COLUMNS = ("time", "v(clk)", "v(clkb)", "v(clk_e)", "v(clkb_e)", "v(clk_d)", "v(clkb_d)", "i(vckdelay)",
           "v(vdd_ckdelay)")
# The driver's 700 ohm and the capacitance at the clock buffer's input make a pole near 1 GHz, as
# at the interpolator's output. The source is 1.41 times larger, so the buffer's input swings about
# as far as in the INL run. Its lead was set on the tt delay run, where clkb fell 18 ps early with
# an eighth of a period.
DRIVE_LEAD = PERIOD / 8 - 18e-12
DRIVE_GAIN = math.sqrt(2)
SLICER_CODE = 32  # every trim and dlev pin of the deck, offset binary zero
LATCH = ("xmkp1", "xmkn1", "xmkp2", "xmkn2")
OUTPUT = ("xmqp", "xmqn", "xmqbp", "xmqbn")


class DelayError(RuntimeError):
    pass


# STAND-INS

def subcircuit(text, cell):
    """The element lines of one subcircuit, its .subckt line first and .ends last."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise DelayError(f"the netlists hold no subcircuit {cell}")
    return netlist_lines(found.group(0))


def held_slicer(text, cell, code=SLICER_CODE, decision=None):
    """The slicer with its DAC held at one code: every unit source wired to the reference it steers to.

    The switches, the bit complements and the fixed unit's switch are dropped. Their gates never
    move in the delay run, and each closed switch only passes its source's current on. With a
    decision (1 for q high) the output latch is held too: its two nodes go onto the rails that
    decision leaves them on, and the keepers and output buffers, which then never move, are
    dropped. The latch's set and reset stages stay on the StrongARM's outputs.
    """
    lines = subcircuit(text, cell)
    if decision is not None:
        lines = held_latch(lines, cell, decision)
    ports = lines[0].split()[2:]
    pins = [port for port in ports if re.fullmatch(r"(trim|dlev)[0-5]", port)]
    if len(pins) != 6:
        raise DelayError(f"{cell} has no six code pins")
    level = {pin: (code >> int(pin[-1])) & 1 for pin in pins}
    level.update({f"cb{bit}": 1 - ((code >> bit) & 1) for bit in range(6)})
    level["vdd"] = 1

    switches = {f"xmt{bit}{side}" for bit in range(6) for side in "np"} | {"xmup"}
    complements = {f"xmi{bit}{side}" for bit in range(6) for side in "np"}
    names = {line.split()[0].lower() for line in lines[1:-1]}
    if not switches <= names or not complements <= names:
        raise DelayError(f"{cell} does not hold the DAC switches and bit complements of a held stand-in")
    into = {}
    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower() not in switches:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate not in level:
            raise DelayError(f"{cell}: switch {words[0]} has its gate on {gate}, not a code pin")
        if level[gate]:
            if source in into:
                raise DelayError(f"{cell}: two closed switches on {source}")
            into[source] = drain
    held = [f".subckt {cell}_held {' '.join(ports)}"]
    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower() in switches | complements:
            continue
        held.append(" ".join([words[0]] + [into.get(word.lower(), word) for word in words[1:]]))
    if any(source in " ".join(held).lower().split() for source in into):
        raise DelayError(f"{cell}: a unit source is still on its switch node")
    held = balanced_sources(held)
    held.append(f".ends {cell}_held")
    return held


def fingers(words):
    found = [word.split("=")[1] for word in words if word.lower().startswith("nf=")]
    return int(found[0]) if found else 1


def balanced_sources(held):
    """A held slicer whose references draw equal currents, each from one copy of its widest unit source.

    At the balanced code each reference takes as many unit fingers as the widest source has, so
    one copy of that source stands in for the sources wired to each reference. At any other code
    the sources are left as they are.
    """
    sources = [line.split() for line in held[1:] if re.fullmatch(r"xm(u0|s[0-5])", line.split()[0], re.I)]
    widest = max(sources, key=fingers)
    groups = {}
    for words in sources:
        groups.setdefault(words[1].lower(), []).append(words)
    if any(sum(fingers(words) for words in group) != fingers(widest) for group in groups.values()):
        return held
    kept = [line for line in held if line.split() not in sources]
    for node in groups:
        kept.append(" ".join([f"XMsrc_{node}", node] + widest[2:]))
    return kept


def held_latch(lines, cell, decision):
    """A slicer's element lines with its output latch on the rails of one decision.

    hold_b is the node that the set side pulls down, and q follows its complement, so q high
    leaves hold_b on vss and hold on vdd.
    """
    found = {line.split()[0].lower(): [word.lower() for word in line.split()[1:]] for line in lines[1:-1]}
    if not set(LATCH) | set(OUTPUT) | {"xmls", "xmlr"} <= set(found):
        raise DelayError(f"{cell} does not hold the output latch of a held stand-in")
    hold_b, hold = found["xmls"][0], found["xmlr"][0]
    if {found[name][0] for name in LATCH} != {hold, hold_b} or found["xmqp"][1] != hold_b:
        raise DelayError(f"{cell}: the keepers and buffers do not sit on the latch's two nodes")
    rails = {hold: "vdd", hold_b: "vss"} if decision else {hold: "vss", hold_b: "vdd"}
    held = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower() in LATCH + OUTPUT:
            continue
        held.append(" ".join([words[0]] + [rails.get(word.lower(), word) for word in words[1:]]))
    return held + [lines[-1]]


def instance_cell(words):
    """The subcircuit an instance line calls: its last word that sets no parameter."""
    return [word for word in words if "=" not in word][-1].lower()


def renamed(words, names):
    """An instance line with its subcircuit replaced by names[cell], where there is one."""
    cell = instance_cell(words)
    return [names.get(cell, word) if word.lower() == cell and "=" not in word else word for word in words]


def held_line(text):
    """The delay line held at code 0, as its copy for the error slicers is.

    The code buffers are dropped and the banks' switch gates tied to vss. Each open switch keeps
    its drain on the line, and the MOS capacitor behind it is dropped, because its node never moves.
    """
    line = subcircuit(text, "ckdelay")
    path = subcircuit(text, "ckdelay_path")
    buffers = {f"x{stage}{bit}" for stage in "fe" for bit in range(6)}
    if not buffers <= {entry.split()[0].lower() for entry in line[1:-1]}:
        raise DelayError("ckdelay does not hold the code buffers of a held stand-in")
    held = []

    # BANKS
    banks = {}
    for words in (entry.split() for entry in path[1:-1]):
        cell = instance_cell(words)
        if cell.startswith("ckdelay_bank") and cell not in banks:
            banks[cell] = f"{cell}_held"
            bank = subcircuit(text, cell)
            pins = [port.lower() for port in bank[0].split()[2:] if re.fullmatch(r"e[0-5]", port, re.I)]
            devices = [entry.split() for entry in bank[1:-1]]
            behind = {device[3].lower() for device in devices if device[2].lower() in pins}
            caps = [device for device in devices if device[2].lower() in behind]
            if not pins or len(caps) != len(behind):
                raise DelayError(f"{cell} has no MOS capacitor behind each switch")
            held.append(" ".join([".subckt", banks[cell]] + bank[0].split()[2:]))
            held += [" ".join(device) for device in devices if device not in caps]
            held.append(f".ends {banks[cell]}")
    if not banks:
        raise DelayError("ckdelay_path holds no load bank")

    # PATH AND LINE
    held.append(" ".join([".subckt", "ckdelay_path_held"] + path[0].split()[2:]))
    held += [" ".join(renamed(entry.split(), banks)) for entry in path[1:-1]]
    held.append(".ends ckdelay_path_held")
    held.append(" ".join([".subckt", "ckdelay_held"] + line[0].split()[2:]))
    for words in (entry.split() for entry in line[1:-1]):
        if words[0].lower() in buffers:
            continue
        words = ["vss" if re.fullmatch(r"e[0-5]", word, re.I) else word for word in words]
        held.append(" ".join(renamed(words, {"ckdelay_path": "ckdelay_path_held"})))
    held.append(".ends ckdelay_held")
    return held


# DECK

def drive_phase(inl):
    """Where the driver's differential source crosses zero rising, in seconds after ck0.

    The INL run gives the clock buffer's lag from its input crossing to the clkb fall at code 0,
    and the source is placed so that clkb falls SOURCE_AT after every code step.
    """
    lag = (float(inl["clkb_fall"][0]) - float(inl["out_edge"][0])) % PERIOD
    return (SOURCE_AT - CK0_CROSS - lag - DRIVE_LEAD) % PERIOD


def stand_ins(netlists, decision):
    """Subcircuits of the parts that hold still through the run, taken from the cells themselves."""
    text = "\n".join(Path(netlist).read_text() for netlist in netlists)
    return (held_slicer(text, "slicer_data", decision=decision) + held_slicer(text, "slicer_err", decision=decision)
            + held_line(text))


def input_decision(body):
    """The decision every slicer takes from the deck's fixed input difference: 1 with in_p above in_n."""
    levels = {}
    for words in (line.split() for line in body):
        if len(words) == 4 and words[0].lower() in ("vin_p", "vin_n"):
            try:
                levels[words[0].lower()] = float(words[3])
            except ValueError:
                raise DelayError(f"{DECK.name}: {words[0]} has no plain level") from None
    if len(levels) != 2 or levels["vin_p"] == levels["vin_n"]:
        raise DelayError(f"{DECK.name} must hold the slicer inputs apart with Vin_p and Vin_n")
    return int(levels["vin_p"] > levels["vin_n"])


def pin_codes(body):
    """The code that the deck's resistors put on each slicer's trim or dlev pins."""
    codes = {}
    for words in (line.split() for line in body):
        if len(words) < 3 or words[0][0].lower() != "r":
            continue
        found = re.fullmatch(r"((?:trim|dlev)_(?:ev|od))([0-5])", words[2].lower())
        if found:
            bit = int(words[1].lower() == "code_one") << int(found.group(2))
            codes[found.group(1)] = codes.get(found.group(1), 0) + bit
    return codes


def write_deck(folder, header, netlists, phase, swing, common, max_step=MAX_STEP):
    body = DECK.read_text().splitlines()
    copies = [line for line in body if re.search(r"\sckdelay_held\s*$", line, re.I)]
    if not copies or any(line.split()[5:11] != ["0"] * 6 for line in copies):
        raise DelayError(f"{DECK.name} must hold every ckdelay_held copy at code 0")
    codes = pin_codes(body)
    if sorted(codes) != ["dlev_ev", "dlev_od", "trim_ev", "trim_od"] or set(codes.values()) != {SLICER_CODE}:
        raise DelayError(f"{DECK.name} must set every slicer's DAC pins to code {SLICER_CODE}, as its stand-in holds")
    stop = START + CODES * CODE_TIME + TAIL
    deck = [body[0], f".include {header}"]
    deck += [f".include {netlist}" for netlist in netlists]
    deck += stand_ins(netlists, input_decision(body))
    deck += [f".param common={common:.4f} swing={DRIVE_GAIN * swing:.4f} phase={1e9 * (phase + CK0_CROSS):.6f}"]
    deck += body[1:]
    deck += delay_sources(CODES, CODE_TIME)
    deck += [".control",
             "save " + " ".join(COLUMNS[1:]),
             f"tran 2p {stop:.4e} 0 {max_step:.3g}",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata ckdelay_wave.txt " + " ".join(COLUMNS[1:]),
             "rusage everything",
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


def settled_delays(source, delayed, count, start=START, code_time=CODE_TIME, settle=SETTLE):
    """Delay of the delayed edge that follows each code's first source edge after the code settled.

    The delayed edge must come within a period and before the next step, so each reading holds
    one code.
    """
    found = []
    for index in range(count):
        step = start + index * code_time
        edges = source[(source >= step + settle) & (source < step + code_time)]
        if not len(edges):
            raise DelayError(f"code {index}: no source edge between its settling and the next step")
        after = delayed[delayed > edges[0]]
        if not len(after) or after[0] - edges[0] >= PERIOD:
            raise DelayError(f"code {index}: no delayed edge within a period of the source edge")
        if after[0] >= step + code_time:
            raise DelayError(f"code {index}: the delayed edge falls after the next step")
        found.append(after[0] - edges[0])
    return np.array(found)


def window_power(t, current, supply, count):
    power = []
    for index in range(count):
        begin = START + index * CODE_TIME + SETTLE
        inside = (t >= begin) & (t <= begin + PERIOD)
        power.append(-np.trapezoid(current[inside] * supply[inside], t[inside]) / np.ptp(t[inside]))
    return np.array(power)


def path_delays(wave, count=CODES):
    """Each line's delay from its own input edge at every code.

    clk_d is clkb through five inversions, so its rise follows a clkb fall, and clkb_d follows clk.
    The error clocks are timed the same way, and each clock's fall path gives its duty.
    """
    t = wave["time"]
    level = np.mean(wave["v(vdd_ckdelay)"]) / 2
    edge = {}
    for name in ("clk", "clkb", "clk_e", "clkb_e", "clk_d", "clkb_d"):
        edge[name] = crossings(t, wave[f"v({name})"], level)
        edge[name + "_fall"] = crossings(t, wave[f"v({name})"], level, rising=False)
    return {
        "rise_ev": settled_delays(edge["clkb_fall"], edge["clk_d"], count),
        "rise_od": settled_delays(edge["clk_fall"], edge["clkb_d"], count),
        "fall_ev": settled_delays(edge["clkb"], edge["clk_d_fall"], count),
        "fall_od": settled_delays(edge["clk"], edge["clkb_d_fall"], count),
        "copy_ev": settled_delays(edge["clkb_fall"], edge["clk_e"], count),
        "copy_od": settled_delays(edge["clk_fall"], edge["clkb_e"], count),
        "source": np.array([edge["clkb_fall"][edge["clkb_fall"] >= START + index * CODE_TIME][0]
                            - START - index * CODE_TIME for index in range(count)]),
        "power": window_power(t, wave["i(vckdelay)"], wave["v(vdd_ckdelay)"], count),
    }


# TABLES

def centred(values):
    return (np.asarray(values, dtype=float) + PERIOD / 2) % PERIOD - PERIOD / 2


def delay_figures(paths, inl):
    """The delay lines as the stepped pi would read them, from the INL run's clocks and the delay run's lines.

    Window i of the stepped sequence holds pi code i modulo 128 and delay code i modulo 64, over
    codes 0 to 127 and back to 0. Its delay behind clk is the INL run's clkb fall behind clk at
    that pi code plus the line's delay behind that clkb fall, and likewise for clkb and the error
    clocks. The tables are means over the windows that held each code.
    """
    try:
        windows = np.arange(pi_phase.CODES + 1)
        pi_codes = windows % pi_phase.CODES
        clocks = {name: np.asarray(inl[name], dtype=float)[pi_codes]
                  for name in ("clk_edge", "clkb_edge", "clk_fall", "clkb_fall")}
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise DelayError(f"the INL run's figures are incomplete: {error}") from None
    if not all(np.all(np.isfinite(values)) for values in clocks.values()):
        raise DelayError("the INL run's figures hold values that are not finite")
    codes = windows % CODES
    if any(np.shape(paths[name]) != (CODES,) for name in ("rise_ev", "rise_od", "fall_ev", "fall_od",
                                                          "copy_ev", "copy_od")):
        raise DelayError(f"the delay run needs one reading of each of {CODES} codes")
    skew = {"ev": centred(clocks["clkb_fall"] - clocks["clk_edge"]),
            "od": centred(clocks["clk_fall"] - clocks["clkb_edge"])}
    low = {"ev": (clocks["clkb_edge"] - clocks["clkb_fall"]) % PERIOD,
           "od": (clocks["clk_edge"] - clocks["clk_fall"]) % PERIOD}

    result = {}
    for phase in ("ev", "od"):
        rise = np.asarray(paths[f"rise_{phase}"])[codes]
        fall = np.asarray(paths[f"fall_{phase}"])[codes]
        data = skew[phase] + rise
        duty = (low[phase] + fall - rise) / PERIOD
        copies = skew[phase] + np.asarray(paths[f"copy_{phase}"])[codes]
        result[f"data_clock_delay_{phase}"] = delay_table(data, windows)
        result[f"data_clock_duty_{phase}"] = delay_table(duty, windows)
        result[f"copy_delay_{phase}"] = delay_table(copies, windows)
        result[f"error_clock_delay_{phase}"] = float(np.mean(copies))
        result[f"data_clock_runs_{phase}"] = [data]
        result[f"data_clock_duty_runs_{phase}"] = [duty]
    result["power"] = np.asarray(paths["power"], dtype=float)
    return result


# SIMULATION

def delay_run(header, netlists, workdir, inl, max_step=MAX_STEP):
    """The delay run: both delay lines with their own loads, stepped through every delay code once.

    A bench driver with the interpolator's source impedance, swing, common mode and code-0 phase
    from the INL run's first window (inl["first"]) drives the clock buffer. Every code is held for
    CODE_TIME. Returns the figures of delay_figures, how far the first clkb fall after a step landed
    from SOURCE_AT, and the CPU seconds of the run.
    """
    first = inl.get("first") if isinstance(inl, dict) else None
    return finish_delay_run(start_delay_run(header, netlists, workdir, first, max_step), inl)


def start_delay_run(header, netlists, workdir, first, max_step=MAX_STEP):
    """Starts the delay run from the figures of the INL run's first window and returns at once.

    The INL run's other windows are not needed until finish_delay_run, so the two can run side by side.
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
    if first is None:
        raise DelayError("the INL run's figures are incomplete: no first window")
    try:
        phase = drive_phase(first)
        swing = float(first["swing"][0])
        common = float(first["common"][0])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise DelayError(f"the INL run's figures are incomplete: {error}") from None
    if not all(math.isfinite(value) for value in (phase, swing, common)):
        raise DelayError("the INL run's figures hold values that are not finite")

    for old in ("ckdelay_wave.txt", "run.log"):
        (workdir / old).unlink(missing_ok=True)
    stop = write_deck(workdir, header, netlists, phase, swing, common, max_step)
    log = open(workdir / "run.log", "w")
    job = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    return {"job": job, "log": log, "workdir": workdir, "stop": stop}


def finish_delay_run(started, inl):
    """Waits for a started delay run and gives its figures against the whole INL run's clocks."""
    job, workdir = started["job"], started["workdir"]
    try:
        _, status, usage = os.wait4(job.pid, 0)
    finally:
        started["log"].close()
    job.returncode = os.waitstatus_to_exitcode(status)
    text = (workdir / "run.log").read_text()
    if job.returncode != 0:
        raise DelayError(f"ngspice exited with {job.returncode} in {workdir}")
    if re.search(r"\berror\b|aborted|timestep too small", text, re.I):
        raise DelayError(f"ngspice reported a failure in {workdir}")

    paths = path_delays(read_waveform(workdir / "ckdelay_wave.txt", started["stop"]))
    result = delay_figures(paths, inl)
    result["source_offset"] = float(np.max(np.abs(paths["source"] - SOURCE_AT)))
    result["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    return result


def stop_delay_run(started):
    """Ends a started delay run that is no longer wanted."""
    if started["job"].poll() is None:
        started["job"].kill()
        started["job"].wait()
    started["log"].close()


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
