import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from jeweleye import deck, measure
from jeweleye.constants import BOOST_LONG, CK0_DELAY, DRIVE, EDGE, PERIOD, PI_STEPS, TRIM_ZERO, UI
from jeweleye.deck import netlist_lines
from jeweleye.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
DELAY_CODES = 64
BOOST_CODES = 16

CHANNELS = ("long", "short")
SCOPES = {"full": CHANNELS, "lane": ("long",)}  # channels whose pulses each scope measures
MODE_BOOST = {"long": BOOST_LONG, "short": 1}
# Transient pulses at the codes where the zero of h1 crosses the pulse peak. Above them the lock
# point only moves further ahead, and the model takes the small-signal pulse there.
SWEEP_BOOST = {"long": range(2, 6), "short": range(0, 3)}

# PULSE RUNS
LAUNCH = 1e-9
# The long trace alone delays the pulse by about 9.1 ns. Each run ends about 0.5 ns after the
# window it keeps (peaks near 10.9 and 3.4 ns at tt), and a late peak fails the window.
PULSE_STOP = {"long": 19.5e-9, "short": 12e-9}
PULSE_DT = 5e-12
PULSE_BEFORE = 1.5e-9  # window kept ahead of the peak
PULSE_AFTER = 8e-9  # and after it, 16 UI of tail
# A 15 ps limit kept the long channel's pulses within 0.55 mV of 10 ps at tt in 67 % of the time,
# but moved the short channel's faster pulse at boost 2 by 2.0 mV.
PULSE_MAX_STEP = {"long": 15e-12, "short": 10e-12}

# The pulse decks hold every slicer clock low, so the slicers' output latches and buffers never
# move and sit behind the precharged outputs, away from the CTLE's load. The decks leave them out.
HELD_LATCH = ("xmsp", "xmsn", "xmrp", "xmrn", "xmls", "xmlr", "xmkp1", "xmkn1", "xmkp2", "xmkn2",
              "xmqp", "xmqn", "xmqbp", "xmqbn")
SLICER_CELLS = ("slicer_data", "slicer_err")

# SMALL-SIGNAL AND LIMITING RUNS
AC_SWEEP = "dec 20 1e6 2e10"
OVERDRIVE = 2.5 * DRIVE  # a side, so 2 Vppd at the pads, enough to steer both CTLE stages fully
LIMIT_HALF_PERIOD = 2e-9
LIMIT_STOP = 9e-9
LIMIT_BOOST = 15

# INTERPOLATOR RUNS
# All 128 codes go in one INL run. Split in two at once, the stepped run took 346 s of wall time
# instead of 591 s at tt, but the second half starts from its operating point at code 64, and its
# clk and clkb edges stayed up to 2.4 and 4.3 ps off the one-run edges over the next 30 codes,
# because the clock buffer's input coupling takes some 80 ns to settle. On codes 0 to 8 at tt,
# trapezoidal clocks with a 16 ps limit put the clk edges within 0.75 ps of pulse clocks with a
# 20 ps limit and within 0.97 ps of a 10 ps limit, in 77 % of the time of the former. The delay
# run keeps the same limit, and it runs beside the INL run from that run's first window, so the two
# take two simulators at once.
PI_PARTS = 1
PI_MAX_STEP = 16e-12

# SWEEP RUN
SWEEP_PI_CODE = 0
CAL_UNTIL = 9.5e-9  # the delay lines put the slicers' instants about 0.27 ns after clk at tt
CAL_FROM = 6e-9  # the AC-coupled clock buffer first toggles after about 5.4 ns at ss_hot
SWEEP_HOLD = 10e-9  # driver steps to -1 here, two cycles ahead of the first swept pulse
SWEEP_FIRST_CYCLE = 12
FRONT_END_GUESS = 60e-12  # pad edge to slicer-input crossing without a channel, for placing the sweep
DECISION_GUESS = 35e-12
# The error slicers decide 14 to 18 ps ahead of the data slicers, and every decision at the three
# corners flipped between 24 ps before and 6 ps after the aim. The window runs from 36 ps before
# to 24 ps after it, because the interpolator run's clk edge can lie about 5 ps off this deck's.
SWEEP_STEP = 2.5e-12
SWEEP_HALF = 12  # steps either side of the window's centre
SWEEP_CENTRE = -6e-12
SWEEP_OFFSETS = SWEEP_CENTRE + SWEEP_STEP * np.arange(-SWEEP_HALF, SWEEP_HALF + 1)
SWEEP_SPAN = 600e-12  # instants searched either side of clk, past the delay lines' 360 ps at ss_hot
SWEEP_TOLERANCE = 5e-12  # widest interval of consistent delays that counts as found
SWEEP_MAX_STEP = 20e-12
DUTY_FROM = 12e-9
# At delay code 0 every switch of the delay lines' load banks is open, and the MOS capacitors
# behind them only follow their switches' leakage. The sweep deck, which holds code 0, leaves them
# out. Its clock delays moved by 0.003 ps at most and its decisions not at all.
DELAY_BANKS = ("ckdelay_bank", "ckdelay_bank_upper", "ckdelay_bank_last")
DELAY_CELLS = DELAY_BANKS + ("ckdelay_path", "ckdelay")

# No deck here uses KLU. With it the sweep deck stopped at its first step (time step too small)
# at tt and ss_hot, and the long pulse deck aborted on exit at ss_hot, both with the
# static-threshold slicers. The sweep and pulse decks take the lane's abstol and vntol.
SPICEINIT = deck.SPICEINIT
TOLERANCES = f"abstol={deck.LANE_SETTINGS.abstol:g} vntol={deck.LANE_SETTINGS.vntol:g}"
CELLS = ("pad_esd", "term", "bias", "ctle", "slicer_data", "slicer_err", "pi", "ckbuf", "ckdelay")
FRONT_END = ("xpad_p", "xpad_n", "xterm", "xbias", "xctle", "xdata_ev", "xdata_od", "xerr_ev", "xerr_od")
CLOCKED = FRONT_END + ("xpi", "xckbuf", "xckdelay_e", "xckdelay")


class ExtractError(RuntimeError):
    pass


# CORNER DATA

@dataclass
class CornerData:
    corner: str
    vdd: float
    temp: float
    pulse: dict
    mode_boost: dict
    ac: dict
    limit_swing: float
    dac: dict
    cal_offset: dict  # slicer-input difference with cal asserted, at each phase's decision instant
    clk_edge: list
    clkb_edge: list
    decision_delay: dict
    duty: float
    err_decision_delay: dict = field(default=None)
    data_clock_delay: dict = field(default=None)  # ev, od: clk_d behind clk at every delay code
    sweep_clock_delay: dict = field(default=None)  # ev, od: clk_d behind clk in the sweep, at code 0
    scope: str = "full"  # "lane" holds the long channel at its mode's code and no ac or limiting run

    def pulse_of(self, channel, boost=None):
        """(t, v) of a pulse response, t from the launch of the symbol."""
        code = str(self.mode_boost[channel] if boost is None else boost)
        if code not in self.pulse.get(channel, {}):
            raise ExtractError(f"the {self.scope} corner data holds no {channel} pulse at boost code {code}")
        entry = self.pulse[channel][code]
        v = np.asarray(entry["v"], dtype=float)
        return entry["t0"] + entry["dt"] * np.arange(v.size), v

    def gain(self, boost):
        if self.ac is None:
            raise ExtractError(f"the {self.scope} corner data holds no ac table")
        return np.array([complex(re, im) for re, im in self.ac["gain"][str(boost)]])


def number(value, where, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ExtractError(f"{where} is not a finite number")
    if not low <= value <= high:
        raise ExtractError(f"{where} = {value:g} lies outside {low:g} to {high:g}")
    return float(value)


def numbers(values, where, count=None, low=-math.inf, high=math.inf):
    if not isinstance(values, list) or not values:
        raise ExtractError(f"{where} is not a list of numbers")
    if count is not None and len(values) != count:
        raise ExtractError(f"{where} holds {len(values)} values, not {count}")
    return [number(value, f"{where}[{k}]", low, high) for k, value in enumerate(values)]


def entry(table, key, where):
    if not isinstance(table, dict):
        raise ExtractError(f"{where} is not an object")
    if key not in table:
        raise ExtractError(f"{where} lacks {key}")
    return table[key]


def phase_pair(table, where):
    return {phase: number(entry(table, phase, where), f"{where}.{phase}") for phase in ("ev", "od")}


def checked_pulse(table, channels=CHANNELS):
    pulse = {}
    if isinstance(table, dict) and set(table) - set(channels):
        raise ExtractError(f"pulse holds channels other than {', '.join(channels)}")
    for channel in channels:
        codes = entry(table, channel, "pulse")
        if not isinstance(codes, dict) or not codes:
            raise ExtractError(f"pulse.{channel} holds no boost code")
        pulse[channel] = {}
        for code, response in codes.items():
            where = f"pulse.{channel}.{code}"
            if not code.isdigit() or int(code) >= BOOST_CODES:
                raise ExtractError(f"{where} is not a boost code")
            pulse[channel][code] = {"dt": number(entry(response, "dt", where), f"{where}.dt", 1e-15, UI),
                                    "t0": number(entry(response, "t0", where), f"{where}.t0", -1e-6, 1e-6),
                                    "v": numbers(entry(response, "v", where), f"{where}.v")}
    return pulse


def checked_ac(table):
    freq = numbers(entry(table, "freq", "ac"), "ac.freq", low=0.0)
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ExtractError("ac.freq does not rise")
    gains = entry(table, "gain", "ac")
    ac = {"freq": freq, "gain": {}}
    for code in range(BOOST_CODES):
        points = entry(gains, str(code), "ac.gain")
        where = f"ac.gain.{code}"
        if not isinstance(points, list) or len(points) != len(freq):
            raise ExtractError(f"{where} does not hold one point a frequency")
        ac["gain"][str(code)] = [numbers(point, f"{where}[{k}]", count=2) for k, point in enumerate(points)]
    return ac


def load(path):
    """Read a corner.json; any missing or malformed field raises ExtractError."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"corner data {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ExtractError(f"corner data {path} is not valid JSON: {error}") from None
    return from_dict(data)


def from_dict(data):
    if not isinstance(data, dict):
        raise ExtractError("corner data is not an object")
    known = {item.name for item in fields(CornerData)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ExtractError(f"corner data has unknown fields {', '.join(unknown)}")

    corner = entry(data, "corner", "corner data")
    if not isinstance(corner, str) or not corner:
        raise ExtractError("corner is not a name")
    scope = data.get("scope", "full")
    if scope not in SCOPES:
        raise ExtractError(f"scope {scope!r} is not one of {', '.join(SCOPES)}")
    measured = SCOPES[scope]
    pulse = checked_pulse(entry(data, "pulse", "corner data"), measured)
    mode_boost = {}
    for channel in CHANNELS:
        code = entry(entry(data, "mode_boost", "corner data"), channel, "mode_boost")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < BOOST_CODES:
            raise ExtractError(f"mode_boost.{channel} is not a boost code")
        if channel in measured and str(code) not in pulse[channel]:
            raise ExtractError(f"pulse.{channel} lacks the mode's boost code {code}")
        mode_boost[channel] = code
    if scope == "full":
        ac = checked_ac(entry(data, "ac", "corner data"))
        swing = number(entry(data, "limit_swing", "corner data"), "limit_swing", 0.0, 5.0)
    else:
        extra = [name for name in ("ac", "limit_swing") if data.get(name) is not None]
        if extra:
            raise ExtractError(f"lane corner data holds {', '.join(extra)}")
        if set(pulse["long"]) != {str(mode_boost["long"])}:
            raise ExtractError("lane corner data holds long pulses at other boost codes than the mode's")
        ac, swing = None, None

    dac_table = entry(data, "dac", "corner data")
    dac = {name: numbers(entry(dac_table, name, "dac"), f"dac.{name}", count=CODES)
           for name in ("err_ev", "err_od", "trim_ev", "trim_od")}
    err_delay = data.get("err_decision_delay")
    lags = data.get("data_clock_delay")
    if lags is not None:
        if not isinstance(lags, dict) or set(lags) != {"ev", "od"}:
            raise ExtractError("data_clock_delay needs an ev and an od table")
        lags = {phase: numbers(lags[phase], f"data_clock_delay.{phase}", DELAY_CODES, 0.0, PERIOD)
                for phase in ("ev", "od")}
    return CornerData(
        corner=corner,
        vdd=number(entry(data, "vdd", "corner data"), "vdd", 0.5, 5.0),
        temp=number(entry(data, "temp", "corner data"), "temp", -273.0, 200.0),
        pulse=pulse,
        mode_boost=mode_boost,
        ac=ac,
        limit_swing=swing,
        dac=dac,
        cal_offset=phase_pair(entry(data, "cal_offset", "corner data"), "cal_offset"),
        clk_edge=numbers(entry(data, "clk_edge", "corner data"), "clk_edge", PI_STEPS, 0.0, PERIOD),
        clkb_edge=numbers(entry(data, "clkb_edge", "corner data"), "clkb_edge", PI_STEPS, 0.0, PERIOD),
        decision_delay=phase_pair(entry(data, "decision_delay", "corner data"), "decision_delay"),
        duty=number(entry(data, "duty", "corner data"), "duty", 0.0, 1.0),
        err_decision_delay=None if err_delay is None else phase_pair(err_delay, "err_decision_delay"),
        data_clock_delay=lags,
        sweep_clock_delay=None if data.get("sweep_clock_delay") is None
        else phase_pair(data["sweep_clock_delay"], "sweep_clock_delay"),
        scope=scope)


def save(data, path):
    table = {item.name: getattr(data, item.name) for item in fields(CornerData)}
    for name in ("err_decision_delay", "data_clock_delay", "sweep_clock_delay", "ac", "limit_swing"):
        if table[name] is None:
            del table[name]
    if table["scope"] == "full":
        del table["scope"]
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# PULSE FIGURES

def pulse_window(t, y, launch, peak_before, peak_after, dt):
    """Window of a pulse response on a grid of dt counted from the launch.

    The baseline is the mean before the launch, when nothing has reached the
    slicer yet.  Returns (t0, v) with t0 the time of v[0] after the launch.
    """
    before = t < launch
    if np.count_nonzero(before) < 2:
        raise ExtractError("the run holds no baseline ahead of the launch")
    baseline = float(np.mean(y[before]))
    peak = float(t[np.argmax(y - baseline)])
    first = math.floor((peak - peak_before - launch) / dt + 1e-6)
    count = math.ceil((peak_before + peak_after) / dt) + 1
    grid = launch + (first + np.arange(count)) * dt
    if grid[0] < launch or grid[-1] > t[-1]:
        raise ExtractError(f"pulse peak at {1e9 * (peak - launch):.3f} ns after launch leaves no room for its window")
    return first * dt, np.interp(grid, t, y) - baseline


def cursors(t, v, ui=UI):
    """Main cursor, h(-1) and h(+1) at the peak, and the zero of h(+1) from the peak."""
    peak = float(t[np.argmax(v)])
    main, before, after = np.interp([peak, peak - ui, peak + ui], t, v)
    grid = np.linspace(peak - ui, peak + ui / 2, 1501)
    post = np.interp(grid + ui, t, v)
    zeros = measure.crossings(grid, post, 0.0)
    zero = float(zeros[np.argmin(np.abs(zeros - peak))] - peak) if zeros.size else math.nan
    return {"main": float(main), "pre": float(before), "post": float(after), "h1_zero": zero, "peak": peak}


def limit_swing(y):
    return float(np.max(np.abs(y)))


def duty_cycle(t, clock, level, after=0.0):
    """Share of each period that clock spends above level, mean over whole periods."""
    rises = measure.crossings(t, clock, level, rising=True)
    falls = measure.crossings(t, clock, level, rising=False)
    rises = rises[rises > after]
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise ExtractError("the clock does not fall exactly once a period")
        highs.append((fall[0] - start) / (stop - start))
    if len(highs) < 3:
        raise ExtractError("too few clock periods for a duty cycle")
    return float(np.mean(highs))


# DECK PIECES

def pi_pins(code):
    """Pins c0..c127 of a pi code: units below code mod 32 on the leading pair, the others on the trailing one."""
    if not 0 <= code < PI_STEPS:
        raise ExtractError(f"pi code {code} out of range")
    trail, moved = code // 32, code % 32
    pins = [0] * PI_STEPS
    for unit in range(32):
        pins[32 * ((trail + 1) % 4 if unit < moved else trail) + unit] = 1
    return pins


def code_levels(prefix, code, width, vdd):
    return {f"{prefix}{k}": vdd if (code >> k) & 1 else 0.0 for k in range(width)}


def lane_part(text, keep, name, extra=()):
    """A subcircuit of the instances named in keep, taken from rx_lane with their wire capacitors.

    Ports are those of rx_lane that the kept instances use, in rx_lane's
    order, then the nets in extra.  Returns (text, ports).
    """
    found = re.search(r"^\.subckt\s+rx_lane\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ExtractError("no .subckt rx_lane in the lane wiring")
    lines = netlist_lines(found.group(1))
    header = lines[0].split()
    body = lines[1:]

    kept, nets = [], set()
    wanted = {instance.lower() for instance in keep}
    for line in body:
        words = line.split()
        if words[0].lower() in wanted:
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(node.lower() for node in nodes)
            kept.append(line)
            wanted.discard(words[0].lower())
    if wanted:
        raise ExtractError(f"rx_lane has no instance {', '.join(sorted(wanted))}")
    for line in body:
        words = line.split()
        if words[0][0].lower() in "cr" and all(node.lower() in nets for node in words[1:3]):
            kept.append(line)

    ports = [port for port in header if port.lower() in nets]
    ports += [net for net in extra if net.lower() in nets and net not in ports]
    subckt = [deck.wrap([".subckt", name] + ports)] + kept + [f".ends {name}"]
    return "\n".join(subckt) + "\n", ports


@dataclass
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temp: float
    rx_lane: Path
    channels: dict


def environment(channels):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"{', '.join(missing)} not set")
    return setup_for(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], channels)


def setup_for(header, netlist, workdir, channels):
    header = deck.required_file(header, "corner header").resolve()
    netlist = deck.required_file(netlist, "cell netlist").resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = header.read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not vdd or not temp:
        raise ExtractError(f"corner header {header} gives no vdd or no .temp")
    cells = netlist.read_text().lower()
    absent = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.M)]
    if absent:
        raise ExtractError(f"cell netlist lacks {', '.join(absent)}")
    paths = {channel: deck.required_file(ROOT / path, f"{channel} channel model").resolve()
             for channel, path in channels.items()}
    corner = os.environ.get("SIGNOFF_CORNER") or header.read_text().splitlines()[0].lstrip("* ").strip() or "unnamed"
    return Setup(header=header, netlist=netlist, workdir=workdir, corner=corner, vdd=float(vdd.group(1)),
                 temp=float(temp.group(1)), rx_lane=deck.required_file(ROOT / "circuits/rx_lane.sp", "lane wiring").resolve(),
                 channels=paths)


def tie_ports(setup, ports, codes, held_low=()):
    """Sources for every port of a lane part; codes maps pin names to levels."""
    lines = ["vdd vdd 0 {vdd}", "vs_iref vdd vdd_iref 0"]
    for port in ports:
        low = port.lower()
        if low in ("in_p", "in_n", "vss"):
            continue
        if low.startswith("vdd_"):
            lines.append(f"vs_{low[4:]} vdd {low} 0")
        elif low == "iref":
            lines += ["iref vdd_iref iref 100u", "riref vdd_iref iref 10meg"]
        elif re.fullmatch(r"ck(0|90|180|270)", low):
            delay = CK0_DELAY + int(low[2:]) / 360 * PERIOD
            lines.append(f"vsrc_{low} src_{low} 0 pulse(0.9 1.5 {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                         f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
            lines.append(f"r_{low} src_{low} {low} 50")
        elif low in codes:
            level = codes[low] if isinstance(codes[low], str) else f"{codes[low]:g}"
            lines += [f"vsrc_{low} src_{low} 0 {level}", f"r_{low} src_{low} {low} 1k"]
        elif low in held_low:
            lines += [f"vsrc_{low} src_{low} 0 0", f"r_{low} src_{low} {low} 1k"]
        else:
            raise ExtractError(f"the extraction decks have no source for lane port {port}")
    return lines


def part_call(name, ports):
    nodes = ["pad_p" if p.lower() == "in_p" else "pad_n" if p.lower() == "in_n" else "0" if p.lower() == "vss" else p
             for p in ports]
    return deck.wrap(["xfe"] + nodes + [name])


def control_codes(setup, boost=None, trim=TRIM_ZERO, dlev=TRIM_ZERO, pi=None, cal=False):
    vdd = setup.vdd
    codes = {"cal": vdd if cal else 0.0}
    if boost is not None:
        codes.update(code_levels("boost", boost, 4, vdd))
    for prefix, value in (("trim_ev", trim), ("trim_od", trim), ("dlev_ev", dlev), ("dlev_od", dlev)):
        codes.update(code_levels(prefix, value, 6, vdd))
    if pi is not None:
        codes.update({f"c{k}": vdd * bit for k, bit in enumerate(pi_pins(pi))})
    # The sweep times the data slicers at delay code 0, and the model adds the table's step from there.
    codes.update(code_levels("delay", 0, 6, vdd))
    return codes


def boost_lines(code, vdd):
    return [f"alter vsrc_boost{k} dc = {level:g}" for k, level in enumerate(code_levels("", code, 4, vdd).values())]


def driver_lines(points, ac=False):
    lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        source = [f"vdrv_{side}", f"drv_{side}", "0", "dc 0"] + ([f"ac {0.5 * sign:g}"] if ac else [])
        lines.append(deck.wrap(source + deck.pwl([(t, sign * DRIVE * level) for t, level in points])))
    return lines


# FRONT-END DECKS

def overdrive_points():
    """A square wave from zero, one half period at each sign, through the limiting run."""
    points, level, t = [(0.0, 0.0)], 0.0, LAUNCH
    while t + LIMIT_HALF_PERIOD < LIMIT_STOP:
        new = 1.0 if level <= 0 else -1.0
        points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level, t = new, t + LIMIT_HALF_PERIOD
    return points


def cell_lines(text, cell):
    """Element lines of one subcircuit of the cell netlist, .subckt and .ends included."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ExtractError(f"no .subckt {cell} in the cell netlist")
    return netlist_lines(found.group(0))


def held_slicers(text):
    """The slicer cells without their output latch and buffers, named {cell}_held."""
    cells = []
    for cell in SLICER_CELLS:
        lines = cell_lines(text, cell)
        header, body = lines[0].split(), lines[1:-1]
        kept = [line for line in body if line.split()[0].lower() not in HELD_LATCH]
        if len(body) - len(kept) != len(HELD_LATCH):
            raise ExtractError(f"{cell} no longer holds the output latch the pulse decks leave out")
        cells += [deck.wrap([".subckt", f"{cell}_held"] + header[2:])] + kept + [f".ends {cell}_held"]
    return "\n".join(cells) + "\n"


def held_part(part):
    """The front part with each slicer swapped for its held copy, its outputs and their wires on vss."""
    lines = []
    for line in netlist_lines(part):
        words = line.split()
        if words[-1].lower() in SLICER_CELLS:
            words[4:6] = [words[-2], words[-2]]  # q and qb, no longer driven
            words[-1] = f"{words[-1]}_held"
        lines.append(words)
    used = {word.lower() for words in lines if words[0][0].lower() not in "cr." for word in words[1:]}
    used |= {word.lower() for word in lines[0][2:]}
    kept = [words for words in lines if words[0][0].lower() not in "cr" or all(node.lower() in used for node in words[1:3])]
    return "\n".join(deck.wrap(words) for words in kept) + "\n"


def held_delay_lines(text):
    """The delay line and its parts without the MOS capacitors of its load banks, named {cell}_held."""
    cells = []
    for cell in DELAY_CELLS:
        lines = cell_lines(text, cell)
        body = [line.split() for line in lines[1:-1]]
        kept = [words for words in body if not (cell in DELAY_BANKS and words[0].lower().startswith("xmc"))]
        if cell in DELAY_BANKS and (len(kept) * 2 != len(body) or not kept):
            raise ExtractError(f"{cell} no longer pairs each switch with one MOS capacitor")
        for words in kept:
            if words[0][0].lower() == "x" and words[-1].lower() in DELAY_CELLS:
                words[-1] = f"{words[-1]}_held"
        header = lines[0].split()
        cells += [deck.wrap([".subckt", f"{cell}_held"] + header[2:])] + [" ".join(words) for words in kept]
        cells.append(f".ends {cell}_held")
    return "\n".join(cells) + "\n"


def swap_cells(part, cells):
    """The part with every instance of the named cells swapped for its held copy."""
    lines = []
    for line in netlist_lines(part):
        words = line.split()
        if words[0][0].lower() == "x" and words[-1].lower() in cells:
            words[-1] = f"{words[-1]}_held"
        lines.append(deck.wrap(words))
    return "\n".join(lines) + "\n"


def pulse_deck(setup, channel, boosts, with_ac):
    """Pulse responses of one channel at each boost code; the short deck also carries the ac and limiting runs."""
    held = ("clk_e", "clkb_e", "clk_d", "clkb_d")
    part, ports = lane_part(setup.rx_lane.read_text(), FRONT_END, "extract_front", extra=held)
    part = held_slicers(setup.netlist.read_text()) + held_part(part)
    stop = PULSE_STOP[channel]
    drive = deck.symbol_points([1.0, 0.0], [LAUNCH, LAUNCH + UI])
    lines = [f"jeweleye extraction, front end through the {channel} channel at {setup.corner}",
             f".include {setup.header}", f".include {setup.netlist}", f".include {setup.channels[channel]}",
             "", part, "* SUPPLIES, CODES AND HELD CLOCKS"]
    lines += tie_ports(setup, ports, control_codes(setup, boost=boosts[0]), held_low=held)

    lines += ["", "* DRIVER, AC COUPLING AND CHANNEL"] + driver_lines(drive, ac=with_ac)
    if with_ac:
        # The overdrive source sits idle in series with the driver until the limiting run alters
        # it. It starts from zero so that the coupling capacitors hold no charge from it.
        idle = " ".join(f"{t:.4e} 0" for t, _ in overdrive_points())
        lines += [f"vover_p drv_p ovr_p pwl({idle})", f"vover_n ovr_n drv_n pwl({idle})",
                  "rdrv_p ovr_p src_p 50", "rdrv_n ovr_n src_n 50"]
    else:
        lines += ["rdrv_p drv_p src_p 50", "rdrv_n drv_n src_n 50"]
    lines += ["cac_p src_p line_p 100n", "cac_n src_n line_n 100n",
              f"xchannel line_p line_n pad_p pad_n channel_{channel}",
              "", "* FRONT END", part_call("extract_front", ports),
              "", f".option method=gear {TOLERANCES}",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(xfe.ctle_p) v(xfe.ctle_n) v(pad_p) v(pad_n)"]

    outputs = []
    for code in boosts:
        name = f"pulse_{channel}_{code}"
        lines += boost_lines(code, setup.vdd)
        lines += [f"tran 1p {stop:.4e} 0 {PULSE_MAX_STEP[channel]:.3g}",
                  "let y = v(xfe.ctle_p) - v(xfe.ctle_n)", f"wrdata {name}.txt y", "destroy all"]
        outputs.append((name, stop))

    if with_ac:
        for code in range(BOOST_CODES):
            lines += boost_lines(code, setup.vdd)
            lines += [f"ac {AC_SWEEP}",
                      "let gain = (v(xfe.ctle_p) - v(xfe.ctle_n)) / (v(pad_p) - v(pad_n))",
                      f"wrdata ac_{code}.txt gain", "destroy all"]
        square = " ".join(f"{t:.4e} {OVERDRIVE * level:g}" for t, level in overdrive_points())
        lines += boost_lines(LIMIT_BOOST, setup.vdd)
        lines += [f"alter @vover_p[pwl] = [ {square} ]", f"alter @vover_n[pwl] = [ {square} ]",
                  f"tran 1p {LIMIT_STOP:.4e} 0 {PULSE_MAX_STEP[channel]:.3g}",
                  "let y = v(xfe.ctle_p) - v(xfe.ctle_n)", "wrdata limit.txt y"]
        outputs.append(("limit", LIMIT_STOP))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), outputs


# SWEEP DECK

def sweep_instants(clk_phase, clkb_phase, offsets=SWEEP_OFFSETS):
    """Pad drive instants of the swept pulses: rises aimed at the even sample, falls at the odd one."""
    lead = DECISION_GUESS - FRONT_END_GUESS
    odd_after = (clkb_phase - clk_phase) % PERIOD
    rises, falls = [], []
    for k, offset in enumerate(offsets):
        instant = measure.ck0_edge(SWEEP_FIRST_CYCLE + k) + clk_phase + lead + offset
        rises.append(instant)
        falls.append(instant + odd_after)
    return rises, falls


def sweep_deck(setup, boost, clk_phase, clkb_phase, offsets=SWEEP_OFFSETS):
    part, ports = lane_part(setup.rx_lane.read_text(), CLOCKED, "extract_clocked")
    part = held_delay_lines(setup.netlist.read_text()) + swap_cells(part, ("ckdelay",))
    rises, falls = sweep_instants(clk_phase, clkb_phase, offsets)
    events = sorted([(SWEEP_HOLD, -1.0)] + [(t, 1.0) for t in rises] + [(t, -1.0) for t in falls])
    points = deck.symbol_points([s for _, s in events], [t for t, _ in events])
    stop = falls[-1] + 1.5e-9
    vdd = setup.vdd
    # cal is held for the first few cycles, so the same run also gives what the trim search reads
    codes = control_codes(setup, boost=boost, pi=SWEEP_PI_CODE)
    codes["cal"] = f"pwl(0 {vdd:g} {CAL_UNTIL:.4e} {vdd:g} {CAL_UNTIL + EDGE:.4e} 0)"
    lines = [f"jeweleye extraction, decision instants against the clock at {setup.corner}",
             f".include {setup.header}", f".include {setup.netlist}", "", part,
             "* SUPPLIES, CODES AND CLOCKS"] + tie_ports(setup, ports, codes)
    lines += ["", "* DRIVER AND AC COUPLING"] + driver_lines(points)
    lines += ["rdrv_p drv_p src_p 50", "rdrv_n drv_n src_n 50", "cac_p src_p pad_p 100n", "cac_n src_n pad_n 100n",
              "", "* LANE PART", part_call("extract_clocked", ports),
              "", "* Gear and a 1 Gohm shunt, as in the lane, because the idle pi units leave floating nodes.",
              "* With the default abstol and vntol the run crept through its first 0.2 ns in 0.1 ps steps",
              "* of 24 Newton iterations each, which cost 650 of its 790 CPU s at tt.",
              f".option method=gear rshunt=1e9 reltol=1e-3 {TOLERANCES}",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(xfe.ctle_p) v(xfe.ctle_n) v(xfe.clk) v(xfe.clkb) v(xfe.clk_d) v(xfe.clkb_d) v(xfe.clk_e) v(xfe.clkb_e)",
              "save v(xfe.d_ev) v(xfe.d_od) v(xfe.e_ev) v(xfe.e_od)",
              f"tran 1p {stop:.4e} 0 {SWEEP_MAX_STEP:.3g}",
              "let y = v(xfe.ctle_p) - v(xfe.ctle_n)",
              "wrdata sweep.txt y v(xfe.clk) v(xfe.clkb) v(xfe.clk_d) v(xfe.clkb_d) v(xfe.clk_e) v(xfe.clkb_e) v(xfe.d_ev) v(xfe.d_od) v(xfe.e_ev) v(xfe.e_od)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), [("sweep", stop)], rises, falls


# SIMULATION

def simulate(setup, name, text, outputs):
    """Run one deck in its own folder; returns the CPU seconds of its ngspice."""
    folder = setup.workdir / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    for output, _ in outputs:
        (folder / f"{output}.txt").unlink(missing_ok=True)

    log = folder / f"{name}.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    trouble = re.search(r"^.*(\berror\b|timestep too small|aborted|can not be reused|singular matrix).*$",
                        text, re.M | re.I)
    if process.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit status {process.returncode}"
        raise ExtractError(f"ngspice {name} failed: {reason} (see {log})")
    for output, stop in outputs:
        path = folder / f"{output}.txt"
        if stop is None:
            continue
        try:
            last = float(path.read_text().rstrip().splitlines()[-1].split()[0])
        except (OSError, IndexError, ValueError):
            raise ExtractError(f"ngspice {name} wrote no {output}.txt (see {log})") from None
        if last < stop * 0.999:
            raise ExtractError(f"ngspice {name} stopped {output} at {last:.3e} s of {stop:.3e} s")
    return usage.ru_utime + usage.ru_stime


def read_ac(path):
    """Frequency and complex gain from a wrdata file of one complex vector."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    try:
        table = np.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise ExtractError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ExtractError(f"{path} does not hold frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# PARTS

def front_end(setup, channel, boosts, with_ac):
    text, outputs = pulse_deck(setup, channel, boosts, with_ac)
    name = f"front_{channel}"
    seconds = simulate(setup, name, text, outputs)
    folder = setup.workdir / name
    result = {"pulse": {}, "seconds": seconds}
    for code in boosts:
        wave = measure.read_wrdata(folder / f"pulse_{channel}_{code}.txt")
        t0, v = pulse_window(wave["time"], wave["y"], LAUNCH, PULSE_BEFORE, PULSE_AFTER, PULSE_DT)
        result["pulse"][str(code)] = {"dt": PULSE_DT, "t0": t0, "v": [round(float(x), 7) for x in v]}
    if with_ac:
        freq, gains = None, {}
        for code in range(BOOST_CODES):
            f, gain = read_ac(folder / f"ac_{code}.txt")
            if freq is not None and not np.allclose(f, freq):
                raise ExtractError(f"ac run of boost code {code} has other frequencies")
            freq = f
            gains[str(code)] = [[float(x.real), float(x.imag)] for x in gain]
        result["ac"] = {"freq": [float(x) for x in freq], "gain": gains}
        wave = measure.read_wrdata(folder / "limit.txt")
        result["limit_swing"] = limit_swing(wave["y"][wave["time"] > LAUNCH])
    return result


def decision_sweep(setup, boost, clk_phase, clkb_phase, offsets=SWEEP_OFFSETS):
    text, outputs, rises, falls = sweep_deck(setup, boost, clk_phase, clkb_phase, offsets)
    seconds = simulate(setup, "sweep", text, outputs)
    result = sweep_figures(measure.read_wrdata(setup.workdir / "sweep" / "sweep.txt"), rises, falls, setup.vdd)
    result["seconds"] = seconds
    return result


def source_edges(edges, delayed, period=PERIOD):
    """The edge of clk that each delayed edge follows, the last one within a period before it."""
    found = []
    for instant in delayed:
        before = edges[(edges <= instant) & (edges > instant - period)]
        if before.size != 1:
            raise ExtractError(f"sweep: {before.size} clock edges in the period before a delayed edge")
        found.append(before[0])
    return np.array(found)


def sweep_figures(wave, rises, falls, vdd):
    """Decision delays, the cal reading and the duty cycle from the sweep run."""
    t, y = wave["time"], wave["y"]
    start, stop = rises[0] - UI, falls[-1] + UI
    out_rises, out_falls = measure.pulse_crossings(wave, start - UI)
    result = {"decision_delay": {}, "err_decision_delay": {}, "sweep_clock_delay": {}, "spread": {}, "cal_offset": {}}
    for phase, clock, data, error in (("ev", "v(xfe.clk)", "v(xfe.d_ev)", "v(xfe.e_ev)"),
                                      ("od", "v(xfe.clkb)", "v(xfe.d_od)", "v(xfe.e_od)")):
        # Each slicer is read after its own delay line's clock and timed from clk.
        clk_edges = measure.clock_edges(wave, clock, vdd, start - PERIOD)
        delayed, held = measure.decisions(wave, clock.replace(")", "_d)"), data, vdd, start, stop)
        edges = source_edges(clk_edges, delayed)
        if edges.size < len(rises) - 1:
            raise ExtractError(f"sweep: too few {phase} decisions")
        result["sweep_clock_delay"][phase] = float(np.mean(delayed - edges))
        delay, spread = measure.decision_delay(edges, held, out_rises, out_falls, span=SWEEP_SPAN)
        if spread > SWEEP_TOLERANCE:
            raise ExtractError(f"sweep: the {phase} decision instant is known only within {1e12 * spread:.1f} ps")
        result["decision_delay"][phase] = delay
        result["spread"][phase] = spread
        delayed, held = measure.decisions(wave, clock.replace(")", "_e)"), error, vdd, start, stop)
        edges = source_edges(clk_edges, delayed)
        result["err_decision_delay"][phase] = measure.decision_delay(edges, held, out_rises, out_falls, span=SWEEP_SPAN)[0]

        cal_edges = measure.clock_edges(wave, clock, vdd, CAL_FROM)
        cal_edges = cal_edges[cal_edges + delay < CAL_UNTIL]
        if cal_edges.size < 2:
            raise ExtractError("sweep: too few clock edges while cal is asserted")
        result["cal_offset"][phase] = float(np.mean(measure.sample(t, y, cal_edges + delay)))
    result["duty"] = duty_cycle(t, wave["v(xfe.clk)"], vdd / 2, DUTY_FROM)
    return result


def interpolator_edges(setup):
    """clk and clkb edges from ck0 at every pi code from the INL run, and the delay lines from the delay run.

    The delay run's driver takes the INL run's first window, so it starts as soon as the INL run has
    passed that window and runs beside it. Its table follows the INL run's phase at every window,
    so it is read once both have ended.
    """
    from jeweleye import ckdelay, pi_phase
    started = []

    def start(first):
        started.append(ckdelay.start_delay_run(setup.header, [setup.netlist], setup.workdir / "ckdelay", first,
                                               max_step=PI_MAX_STEP))

    try:
        found = pi_phase.inl_run(setup.header, [setup.netlist], setup.workdir / "pi_phase", jobs=PI_PARTS,
                                 max_step=PI_MAX_STEP, head=start)
        if not started:
            raise ExtractError("the INL run never started the delay run")
        edges = {name: numbers([float(x) for x in found[name]], name, PI_STEPS, 0.0, PERIOD)
                 for name in ("clk_edge", "clkb_edge")}
        lines = ckdelay.finish_delay_run(started[0], found)
    except ckdelay.DelayError as error:
        raise ExtractError(f"delay run: {error}") from None
    finally:
        for run in started:
            ckdelay.stop_delay_run(run)
    for phase in ("ev", "od"):
        if f"data_clock_delay_{phase}" not in lines:
            raise ExtractError("the delay run gave no data-clock delay table")
    lags = {phase: numbers([float(x) for x in lines[f"data_clock_delay_{phase}"]], f"data_clock_delay.{phase}",
                           DELAY_CODES, 0.0, PERIOD) for phase in ("ev", "od")}
    if any(f"error_clock_delay_{phase}" not in lines for phase in ("ev", "od")):
        raise ExtractError("the delay run gave no error-clock delay")
    copy = {phase: number(lines[f"error_clock_delay_{phase}"], f"error_clock_delay.{phase}", 0.0, PERIOD)
            for phase in ("ev", "od")}
    for name in ("data_clock_runs", "data_clock_duty_runs"):
        if any(f"{name}_{phase}" not in lines for phase in ("ev", "od")):
            raise ExtractError(f"the delay run gave no {name.replace('_', ' ')} by window")
    passes = {phase: [numbers([float(x) for x in run], f"data_clock_runs.{phase}", low=0.0, high=PERIOD)
                      for run in lines[f"data_clock_runs_{phase}"]] for phase in ("ev", "od")}
    duty = {phase: [numbers([float(x) for x in run], f"data_clock_duty_runs.{phase}", low=0.0, high=1.0)
                    for run in lines[f"data_clock_duty_runs_{phase}"]] for phase in ("ev", "od")}
    return {**edges, "data_clock_delay": lags, "error_clock_delay": copy, "data_clock_runs": passes,
            "data_clock_duty": duty, "stepped_duty": float(np.mean(found["clk_duty"])), "repeat": found["repeat"],
            "seconds": found["cpu_seconds"] + lines["cpu_seconds"]}


def delay_line_figures(edges):
    """The data-clock delay line's figures from the delay run, worse clock where there is one.

    Window i of a run holds delay code i modulo 64. The range is read in every pass from code 0 to
    code 63 and the steps between every two windows of adjacent codes, each reading on its own,
    and the worst is taken. The table's own range and largest step are given beside them, and the
    code-0 lag behind the error clock of the same phase comes from the table.
    """
    ranges, steps, duty = [], [], []
    for phase in ("ev", "od"):
        for run in edges["data_clock_runs"][phase]:
            run = np.asarray(run, dtype=float)
            ranges += [run[first + DELAY_CODES - 1] - run[first]
                       for first in range(0, run.size - DELAY_CODES + 1, DELAY_CODES)]
            adjacent = np.arange(run.size - 1) % DELAY_CODES != DELAY_CODES - 1
            steps += list(np.diff(run)[adjacent])
        duty += [value for run in edges["data_clock_duty"][phase] for value in run]
    if not ranges:
        raise ExtractError("no run of the delay line held every delay code in order")
    steps = np.array(steps)
    table = edges["data_clock_delay"]
    return {"ckdelay_range_ps": 1e12 * float(min(ranges)),
            "ckdelay_step_max_ps": 1e12 * float(np.max(np.abs(steps))),
            "ckdelay_step_min_ps": 1e12 * float(np.min(steps)),
            "ckdelay_reversed_steps": int(np.sum(steps < 0)),
            "ckdelay_table_range_ps": 1e12 * float(min(table[phase][-1] - table[phase][0] for phase in ("ev", "od"))),
            "ckdelay_table_step_max_ps": 1e12 * float(max(np.max(np.abs(np.diff(table[phase]))) for phase in ("ev", "od"))),
            "ckdelay_behind_clk_e_code0_ps": 1e12 * float(max(table[phase][0] - edges["error_clock_delay"][phase]
                                                                for phase in ("ev", "od"))),
            "ckdelay_duty_min_pct": 100 * min(duty),
            "ckdelay_duty_max_pct": 100 * max(duty)}


def dac_tables(setup):
    """Thresholds of both DACs at every code, referred to the slicer input."""
    from jeweleye import dac
    usage = {}
    found = dac.tabulate(setup.header, [setup.netlist], setup.workdir / "dac", usage=usage)
    tables = {name: numbers([float(x) for x in found[name]], f"dac.{name}", CODES)
              for name in ("err_ev", "err_od", "trim_ev", "trim_od")}
    if usage["close_reads"]:
        print(f"extract: {usage['close_reads']} DAC bisection reads came within "
              f"{dac.READ_GUARD * 1e12:.0f} ps of their decision", file=sys.stderr)
    return {"tables": tables, "seconds": usage["seconds"]}


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(header, netlist, workdir, channels=None, boosts=None, mode_boost=None, lane=False):
    """Every measurement of one corner; writes corner.json in workdir.

    With lane set, only what the lane's codes need is measured: the long channel's pulse at its
    mode's boost code, the clk edges at every pi code, the decision sweep and both DAC tables.
    Returns the CornerData, the CPU seconds of each part and the sweep's own figures.
    """
    scope = "lane" if lane else "full"
    measured = SCOPES[scope]
    channels = channels or {channel: f"build/channel/channel_{channel}.sp" for channel in measured}
    mode_boost = dict(mode_boost or MODE_BOOST)
    if lane:
        boosts = {"long": [mode_boost["long"]]}
    else:
        boosts = {channel: sorted(set(boosts[channel] if boosts else SWEEP_BOOST[channel]) | {mode_boost[channel]})
                  for channel in CHANNELS}
    setup = setup_for(header, netlist, workdir, {channel: channels[channel] for channel in measured})
    self_start = time.process_time()
    children_start = children_seconds()

    # The interpolator's run is by far the longest, so the pulse decks and the DAC tables run
    # beside it, one at a time, and the delay run starts beside it from its first window. The
    # sweep needs the clk phase of its code and follows both, so no more than three simulators
    # run at once. Keep it there, because CI runs every corner's model and lane benches side by
    # side on eight cores, and more would only wait for a core.
    def others():
        fronts = {channel: front_end(setup, channel, boosts[channel], channel == "short") for channel in measured}
        return fronts, dac_tables(setup)

    with ThreadPoolExecutor(max_workers=2) as pool:
        beside = pool.submit(others)
        edges = interpolator_edges(setup)
        # Both slicers sample about one delay line behind clk, the error slicers' line lighter loaded,
        # so the sweep is aimed between the two.
        aim = {phase: 0.5 * (edges["data_clock_delay"][phase][0] + edges["error_clock_delay"][phase])
               for phase in ("ev", "od")}
        sweep = decision_sweep(setup, mode_boost["long"], edges["clk_edge"][SWEEP_PI_CODE] + aim["ev"],
                               edges["clkb_edge"][SWEEP_PI_CODE] + aim["od"])
        fronts, dac = beside.result()

    seconds = {"front_end": sum(fronts[channel]["seconds"] for channel in measured), "pi_phase": edges["seconds"],
               "sweep": sweep["seconds"], "dac": dac["seconds"]}
    seconds["other"] = children_seconds() - children_start - sum(seconds.values())
    seconds["python"] = time.process_time() - self_start

    short = fronts.get("short", {})
    data = CornerData(
        corner=setup.corner, vdd=setup.vdd, temp=setup.temp,
        pulse={channel: fronts[channel]["pulse"] for channel in measured},
        mode_boost=mode_boost, ac=short.get("ac"), limit_swing=short.get("limit_swing"),
        dac=dac["tables"], cal_offset=sweep["cal_offset"], clk_edge=edges["clk_edge"], clkb_edge=edges["clkb_edge"],
        decision_delay=sweep["decision_delay"], duty=sweep["duty"],
        err_decision_delay=sweep["err_decision_delay"], data_clock_delay=edges["data_clock_delay"],
        sweep_clock_delay=sweep["sweep_clock_delay"], scope=scope)
    save(data, setup.workdir / "corner.json")
    data = load(setup.workdir / "corner.json")
    return data, seconds, {"spread": sweep["spread"], "stepped_duty": edges["stepped_duty"], "repeat": edges["repeat"],
                           "delay_line": delay_line_figures(edges)}


# REPORT

def figures(data, seconds, extra):
    rows = {}
    for channel in SCOPES[data.scope]:
        t, v = data.pulse_of(channel)
        found = cursors(t, v)
        rows[f"{channel}_main_cursor_mv"] = 1e3 * found["main"]
        rows[f"{channel}_pre_cursor_mv"] = 1e3 * found["pre"]
        rows[f"{channel}_post_cursor_mv"] = 1e3 * found["post"]
        if math.isfinite(found["h1_zero"]):
            rows[f"{channel}_h1_zero_from_peak_ps"] = 1e12 * found["h1_zero"]
        rows[f"{channel}_peak_after_launch_ps"] = 1e12 * found["peak"]
        rows[f"{channel}_boost"] = data.mode_boost[channel]
    if data.ac is not None:
        freq = np.array(data.ac["freq"])
        for code in (0, 15):
            gain = np.abs(data.gain(code))
            rows[f"boost_db_c{code}"] = 20 * math.log10(np.interp(1e9, freq, gain) / gain[0])
        rows["limit_swing_mv"] = 1e3 * data.limit_swing
    for phase in ("ev", "od"):
        rows[f"decision_delay_{phase}_ps"] = 1e12 * data.decision_delay[phase]
        rows[f"decision_spread_{phase}_ps"] = 1e12 * extra["spread"][phase]
        rows[f"err_decision_delay_{phase}_ps"] = 1e12 * data.err_decision_delay[phase]
        rows[f"cal_offset_{phase}_mv"] = 1e3 * data.cal_offset[phase]
    rows["clk_edge_code0_ps"] = 1e12 * data.clk_edge[0]
    rows["duty_percent"] = 100 * data.duty
    rows["stepped_duty_percent"] = 100 * extra["stepped_duty"]
    rows["clk_code0_repeat_ps"] = 1e12 * extra["repeat"]
    rows.update(extra["delay_line"])
    for name in ("err_ev", "trim_ev"):
        rows[f"dac_{name}_code0_mv"] = 1e3 * data.dac[name][0]
        rows[f"dac_{name}_code63_mv"] = 1e3 * data.dac[name][63]
    for part, value in seconds.items():
        rows[f"cpu_{part}_seconds"] = value
    rows["extract_cpu_seconds"] = sum(seconds.values())
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.extract")
    parser.add_argument("--long", default="build/channel/channel_long.sp")
    parser.add_argument("--short", default="build/channel/channel_short.sp")
    parser.add_argument("--boost-long", type=int, default=MODE_BOOST["long"])
    parser.add_argument("--boost-short", type=int, default=MODE_BOOST["short"])
    parser.add_argument("--sweep-long", type=int, nargs="+", default=list(SWEEP_BOOST["long"]))
    parser.add_argument("--sweep-short", type=int, nargs="+", default=list(SWEEP_BOOST["short"]))
    parser.add_argument("--lane", action="store_true", help="only what the lane's codes need")
    args = parser.parse_args(argv)

    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise ExtractError(f"{name} not set")
        data, seconds, extra = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                                    channels={"long": args.long, "short": args.short},
                                    boosts={"long": args.sweep_long, "short": args.sweep_short},
                                    mode_boost={"long": args.boost_long, "short": args.boost_short}, lane=args.lane)
    except (RuntimeError, ImportError) as error:
        print(f"extract failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(data, seconds, extra).items():
        print(f"{name} = {round(value, 4):g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
