import argparse
import json
import math
import os
import re
import resource
import sys
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jeweleye import channel, jitter, logic_run, measure, stateye
from jeweleye.jitter import JitterError
from jeweleye.constants import CK0_DELAY, DRIVE, EDGE, PERIOD, PI_STEP, PI_STEPS, UI
from jeweleye.logic_run import TRAINING
from jeweleye.plant import DELAY_CODES
from jeweleye.stateye import EyeError, Pulse

MODES = ("long", "short")
WORD = 16  # UI a word
PRBS7 = measure.prbs7(measure.PRBS7_PERIOD)

# JITTER OF THE SPECIFICATION'S ROWS
RJ_RMS = 10e-12
PJ_PP = 40e-12
PJ_FREQUENCY = 5e6
PPM_CASES = (0, 200, -200)

# CLOSED-LOOP RUNS
# The acquisition time-out resets to 4096 words and each time-out starts a frequency search. At tt
# the short channel at -200 ppm slipped at a false frequency until its first search and locked after
# about 9600 words, so a run allows three time-outs, as the logic bench does.
ACQUIRE_WORDS = 3 * 4096
TRAIN_WORDS = 16000  # allowed for the delay training after lock (13,900 the longest on the bench plant)
TRACK_WORDS = 2200  # kept after training, 80 periods of the PJ after settling
SETTLE_WORDS = 200  # dropped after training before the phase is read
TRAIN_FAILED = 1 << 10  # status bit
TRAIN_SKIPPED = 1 << 11  # status bit, the checker was not clean at offset 0
STARTUP_WAIT = 64  # words, as the plant has no coupling capacitors to charge
PLANT_SEED = 1

# RESET-CODE RUNS
# No run writes BOOST or LOCK_POINT, so the logic drives the register's reset codes. The short mode
# from reset is the short 0 ppm run, and one more run on the short trace starts in the long mode and
# writes MODE once that mode has trained.
MODE_WRITE_WORD = 16500
RESET_TRACK_WORDS = 1000  # compared with the bits sent, from SETTLE_WORDS after the training

# PLANT PIPELINE
# The bench writes each word to the logic as two bytes, and the first bit of a word reaches the pi
# pins four words later (LOGIC_WORDS, timed in Icarus by the tests). Two words of decision delay
# make the loop delay the D that cdr_mm states. The pi settles within the word that its pins
# change, so codes reach the slicers at once.
LOOP_DELAY = 6  # D of cdr_mm, words
LOGIC_WORDS = 4
DECISION_WORDS = LOOP_DELAY - LOGIC_WORDS
CODE_WORDS = 0

# SMALL-SIGNAL PULSES
PAD_CAPACITANCE = 200e-15  # a side
PULSE_STEP = 1e-12
PULSE_POINTS = 32768
PULSE_LEAD = 1e-9  # grid starts this long before the launch

# LEVER SETTINGS
CENTRING_LIMIT = 0.04  # UI from the bathtub centre
DELAYS = np.arange(0, 251, 10) * 1e-12  # data-clock delays weighed


class ModelError(RuntimeError):
    pass


# CORNER DATA

def entry(data, name):
    value = getattr(data, name, None)
    if value is None:
        raise ModelError(f"corner data lacks {name}")
    return value


def mode_boost(data, mode):
    boost = entry(data, "mode_boost").get(mode)
    if not isinstance(boost, int) or not 0 <= boost <= 15:
        raise ModelError(f"corner data has no boost code 0 to 15 for the {mode} mode")
    return boost


def transient_pulse(data, mode, boost):
    """The extracted pulse of one channel at one boost code, or None where it was not run."""
    tables = entry(data, "pulse").get(mode)
    if not isinstance(tables, dict):
        raise ModelError(f"corner data has no pulse for the {mode} channel")
    if "v" in tables:
        table = tables if boost == mode_boost(data, mode) else None
    else:
        table = tables.get(str(boost))
    return None if table is None else Pulse.from_table(table)


def mode_pulse(data, mode):
    pulse = transient_pulse(data, mode, mode_boost(data, mode))
    if pulse is None:
        raise ModelError(f"corner data has no pulse at the {mode} mode's boost code")
    return pulse


def table(data, group, name, size):
    values = np.asarray(entry(data, group)[name] if group else entry(data, name), float)
    if values.shape != (size,) or not np.all(np.isfinite(values)):
        raise ModelError(f"corner data {group + '.' if group else ''}{name} needs {size} finite values")
    return values


def data_clock_delay(data, delay_code):
    """How much later the data slicers sample than the error slicers (even, odd) at one delay code.

    The sweep timed the data slicers from clk at delay code 0, with no demux on their clock. Its
    own clk_d delay is taken out and the interpolator run's delay at the code, with the demux as
    load, put in.
    """
    tables, data_delay, error_delay, swept = (entry(data, name) for name in
                                              ("data_clock_delay", "decision_delay", "err_decision_delay",
                                               "sweep_clock_delay"))
    try:
        return tuple(float(data_delay[phase] - swept[phase] + np.asarray(tables[phase], float)[delay_code]
                           - error_delay[phase]) for phase in ("ev", "od"))
    except (KeyError, IndexError, TypeError, ValueError):
        raise ModelError(f"corner data has no data-clock delay at code {delay_code}") from None


def decision_instants(data, code, delay_code=None):
    """Even and odd decision instants from ck0's first edge at one pi code.

    Without a delay code they are the error slicers' instants, with one the data slicers'.
    """
    delay = entry(data, "err_decision_delay")
    clk = table(data, None, "clk_edge", PI_STEPS)[code]
    clkb = table(data, None, "clkb_edge", PI_STEPS)[code]
    lag = (0.0, 0.0) if delay_code is None else data_clock_delay(data, delay_code)
    return (CK0_DELAY + EDGE / 2 + clk + delay["ev"] + lag[0],
            CK0_DELAY + EDGE / 2 + clkb + delay["od"] + lag[1])


def sampling_phase(data, pulse, code, delay_code=None):
    """Mean of the even and odd instants in the pulse's own time (launch at zero)."""
    even, odd = decision_instants(data, code, delay_code)
    even = stateye.frame(pulse, even)
    odd = even + jitter.dcd_from_instants(even, odd, UI)
    return 0.5 * (even + odd)


def lock_code(data, pulse, phase, delay_code=None):
    """The pi code whose mean sampling phase lies nearest a target phase."""
    error = [abs(wrapped(sampling_phase(data, pulse, code, delay_code) - phase)) for code in range(PI_STEPS)]
    return int(np.argmin(error))


def wrapped(x, period=UI):
    return (x + period / 2) % period - period / 2


def dcd_width(data, code, delay_code=None):
    even, odd = decision_instants(data, code, delay_code)
    return jitter.dcd_from_instants(even, odd, UI)


def inl_table(data):
    return jitter.interpolator_inl(table(data, None, "clk_edge", PI_STEPS), PERIOD)


# SMALL-SIGNAL PULSES

def pad_pulse(mode):
    """Differential pad voltage after the termination for one +1 symbol, from the channel model."""
    time = -PULSE_LEAD + PULSE_STEP * np.arange(PULSE_POINTS)
    source = 2 * DRIVE * channel.pulse(time, -EDGE / 2, UI, EDGE)
    pad = channel.matched_response(source, PULSE_STEP, mode, PAD_CAPACITANCE)
    return Pulse(dt=PULSE_STEP, t0=-PULSE_LEAD, v=pad)


def gain(data, boost, frequency):
    ac = entry(data, "ac")
    try:
        table_frequency = np.asarray(ac["freq"], float)
        points = np.asarray(ac["gain"][str(boost)], float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"corner data has no ac gain at boost code {boost}: {error}") from None
    if points.shape != (table_frequency.size, 2) or table_frequency.size < 2 or np.any(np.diff(table_frequency) <= 0):
        raise ModelError(f"the ac table at boost code {boost} is garbled")

    # The gain above the table's last frequency is taken as zero, where the channel leaves almost nothing.
    real = np.interp(frequency, table_frequency, points[:, 0], right=0.0)
    imaginary = np.interp(frequency, table_frequency, points[:, 1], right=0.0)
    return real + 1j * imaginary


def ac_pulse(data, pad, boost):
    """Slicer-input pulse from the pad pulse and the small-signal gain, with no compression."""
    frequency = np.fft.rfftfreq(pad.v.size, pad.dt)
    spectrum = np.fft.rfft(pad.v) * gain(data, boost, frequency)
    return Pulse(dt=pad.dt, t0=pad.t0, v=np.fft.irfft(spectrum, pad.v.size))


def boost_pulses(data, mode, pad):
    """Every boost code's pulse: the transient one where extracted, else the small-signal one."""
    found = {}
    for boost in range(16):
        pulse = transient_pulse(data, mode, boost)
        found[boost] = (pulse, "transient") if pulse is not None else (ac_pulse(data, pad, boost), "ac")
    return found


# DLEV SPAN

def data_level(pulse):
    """Mean slicer input at d = +1 where the loop holds the error slicers (the peak if h1 has no zero)."""
    try:
        phase = stateye.mm_zero(pulse)
    except EyeError:
        phase = pulse.peak()
    return stateye.data_levels(pulse, PRBS7, phase)["mean"]


def dlev_span(data, levels):
    """Worst of the top threshold less the largest level and the smallest level less the bottom."""
    if not levels:
        raise ModelError("no data levels for the dlev span")
    tops, bottoms = [], []
    for phase in ("err_ev", "err_od"):
        thresholds = table(data, "dac", phase, 64)
        if thresholds[-1] <= thresholds[0]:
            raise ModelError(f"the {phase} DAC does not rise from code 0 to code 63")
        tops.append(thresholds[-1])
        bottoms.append(thresholds[0])
    swing = float(entry(data, "limit_swing"))
    if not swing > 0:
        raise ModelError("corner data limit_swing must be positive")

    capped = np.minimum(np.asarray(levels, float), swing)
    top, bottom = min(tops), max(bottoms)
    largest, smallest = float(capped.max()), float(capped.min())
    return {"margin": min(top - largest, smallest - bottom), "top": top, "bottom": bottom,
            "largest": largest, "smallest": smallest}


# CLOSED LOOP

@dataclass
class Loop:
    """What the CDR leaves, measured on the plant: residual PJ (s pp), phase spread and mean phase (s)."""

    residual_pj: float
    spread: np.ndarray
    mean_phase: float
    ppm: int = 0
    delay_code: int = 0  # data-clock delay code the logic held


def column(trace, name):
    try:
        values = np.asarray([word[name] for word in trace] if isinstance(trace, list) else trace[name])
    except (KeyError, TypeError):
        raise ModelError(f"the logic trace has no {name}") from None
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"the logic trace's {name} is empty")
    return values


def lock_words(trace, acquiring):
    """Words from the first word in acquisition to the first word with lock asserted."""
    state = column(trace, "state")
    locked = column(trace, "locked").astype(bool)
    if state.size != locked.size:
        raise ModelError("the logic trace's columns differ in length")
    entered = np.nonzero(state == acquiring)[0]
    if entered.size == 0:
        raise ModelError("the logic never entered acquisition")
    found = np.nonzero(locked[entered[0]:])[0]
    if found.size == 0:
        raise ModelError(f"the CDR did not lock within {locked.size - entered[0]} words")
    return int(found[0])


def training_end(trace):
    """First locked word after the delay training, or the lock word where none ran."""
    locked = column(trace, "locked").astype(bool)
    state = column(trace, "state")
    if state.size != locked.size:
        raise ModelError("the logic trace's columns differ in length")
    found = np.nonzero(locked & (state != TRAINING))[0]
    if found.size == 0:
        raise ModelError("the delay training did not end within the run" if locked.any() else "the CDR never locked")
    return int(found[0])


def training(trace):
    """Words from lock to the end of the delay training, and whether it found no clean offset or
    was skipped."""
    end = training_end(trace)
    lock = int(np.argmax(column(trace, "locked").astype(bool)))
    return end - lock, bool(int(column(trace, "status")[end]) & (TRAIN_FAILED | TRAIN_SKIPPED))


def tracking(trace, data, pulse, ppm, mode=""):
    """Residual PJ, phase spread and mean phase of the data slicers after the delay training.

    The plant's true phase is the even data slicer's decision instant from the peak of the
    pulse of the bit it samples, PJ included, so what the CDR leaves of the PJ is the 5 MHz
    part of it. Half the DCD at each word's code moves it to the mean of the two phases. The
    pi's INL at each code is taken out of the spread because the INL has its own term.
    """
    lock = column(trace, "locked").astype(bool)
    phase = column(trace, "phase").astype(float) + pulse.peak()
    code = column(trace, "code").astype(int)
    if not lock.size == phase.size == code.size:
        raise ModelError("the logic trace's columns differ in length")
    if not lock.any():
        raise ModelError(f"the CDR did not lock in the {mode} {ppm} ppm run within {lock.size} words")
    first = training_end(trace) + SETTLE_WORDS
    if phase.size - first < 4 * WORD:
        raise ModelError(f"the {ppm} ppm run holds too few words after lock")
    if not np.all(lock[first:]):
        raise ModelError(f"the CDR lost lock in the {mode} {ppm} ppm run")
    if np.any((code < 0) | (code >= PI_STEPS)) or not np.all(np.isfinite(phase)):
        raise ModelError(f"the {ppm} ppm run holds a pi code or phase out of range")

    code = code[first:]
    delays = column(trace, "data_delay").astype(int)[first:]
    if np.any(delays != delays[0]):
        raise ModelError(f"the data-clock delay code moved in the {mode} {ppm} ppm run after training")
    delay_code = int(delays[0])
    dcd = np.array([dcd_width(data, each, delay_code) for each in range(PI_STEPS)])
    reference = stateye.frame(pulse, float(np.median(phase[first:])))
    phase = reference + wrapped(phase[first:] - reference) + 0.5 * dcd[code]
    phase_without_inl = phase - inl_table(data)[code]

    words = np.arange(first, lock.size)
    angle = 2 * np.pi * PJ_FREQUENCY * words * WORD * UI
    basis = np.column_stack([np.ones(words.size), np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, phase_without_inl, rcond=None)
    sinusoid = basis[:, 1:] @ fit[1:]
    return Loop(residual_pj=2 * math.hypot(fit[1], fit[2]), spread=phase_without_inl - sinusoid,
                mean_phase=float(phase.mean()), ppm=ppm, delay_code=delay_code)


# TIMING

def edge(data, pulse, code, loop):
    """Crossing-time distribution of the left edge as the data slicers see it.

    A late sampling instant acts as an early edge, so the measured spread and the pi's INL,
    both offsets of the sampling instant, enter mirrored.
    """
    patterns, crossings = stateye.edge_crossings(pulse, PRBS7)
    terms = [jitter.isi(patterns, crossings),
             jitter.gaussian(RJ_RMS),
             jitter.dual_dirac(dcd_width(data, code, loop.delay_code)),
             jitter.inl(table(data, None, "clk_edge", PI_STEPS), PERIOD).mirrored(),
             jitter.arcsine(loop.residual_pj),
             jitter.histogram(loop.spread).mirrored()]
    return jitter.convolve(*terms)


def timing(data, pulse, loops):
    """Margin at the worst frequency offset, with the lock point and the bathtub centre."""
    zero = stateye.mm_zero(pulse)
    worst = None
    for loop in loops:
        code = lock_code(data, pulse, loop.mean_phase, loop.delay_code)
        distribution = edge(data, pulse, code, loop)
        left, right = jitter.opening(distribution, UI)
        margin = min(loop.mean_phase - left, right - loop.mean_phase)
        if worst is None or margin < worst["margin"]:
            worst = {"margin": margin, "centre": 0.5 * (left + right), "left": left, "right": right,
                     "mean_phase": loop.mean_phase, "loop": loop, "code": code, "edge": distribution}
    worst["mm_zero"] = zero
    return worst


# LEVERS

def levers(data, mode, pulses, loop):
    """Lock point and margin for each lever, with the loop's own terms kept.

    The boost lever keeps the sampling phase at the zero of h1 of each code's pulse. The
    delay lever samples the data that long after the error slicers. Training is taken to
    land within half a pi step of the bathtub centre. Sampling phases are printed from the
    bathtub centre, positive when late.
    """
    figures = {}
    for boost, (pulse, source) in pulses.items():
        key = f"lever_boost_{mode}_{boost}"
        try:
            zero = stateye.mm_zero(pulse)
            distribution = edge(data, pulse, lock_code(data, pulse, zero), loop)
            centre = jitter.centre(distribution, UI)
        except (EyeError, JitterError):
            figures[f"{key}_usable"] = 0
            continue
        figures[f"{key}_usable"] = 1
        figures[f"{key}_small_signal"] = int(source == "ac")
        figures[f"{key}_lock_ps_from_peak"] = 1e12 * (zero - pulse.peak())
        figures[f"{key}_centre_ps_from_peak"] = 1e12 * (centre - pulse.peak())
        figures[f"{key}_from_centre_ui"] = (zero - centre) / UI
        figures[f"{key}_margin_ui"] = jitter.timing_margin(distribution, UI, zero) / UI
    usable = [boost for boost in pulses if figures.get(f"lever_boost_{mode}_{boost}_usable")]
    if usable:
        best = max(usable, key=lambda boost: figures[f"lever_boost_{mode}_{boost}_margin_ui"])
        figures[f"lever_boost_{mode}_best"] = best
        figures[f"lever_boost_{mode}_best_margin_ui"] = figures[f"lever_boost_{mode}_{best}_margin_ui"]
        figures[f"lever_boost_{mode}_best_from_centre_ui"] = figures[f"lever_boost_{mode}_{best}_from_centre_ui"]

    pulse = pulses[mode_boost(data, mode)][0]
    zero = stateye.mm_zero(pulse)
    distribution = edge(data, pulse, lock_code(data, pulse, zero), loop)
    left, right = jitter.opening(distribution, UI)
    centre = 0.5 * (left + right)
    figures[f"lever_delay_{mode}_needed_ps"] = 1e12 * (centre - zero)
    for delay in DELAYS:
        key = f"lever_delay_{mode}_{round(1e12 * delay)}ps"
        figures[f"{key}_from_centre_ui"] = (zero + delay - centre) / UI
        figures[f"{key}_margin_ui"] = min(zero + delay - left, right - zero - delay) / UI
    figures[f"lever_training_{mode}_margin_ui"] = (0.5 * (right - left) - PI_STEP / 2) / UI
    return figures


# FIGURES

def mode_figures(data, mode, pulse, loops, plots=None):
    found = timing(data, pulse, loops)
    if plots is not None:
        plots[mode] = bathtub_plot(found)
    loop = found["loop"]
    peak = pulse.peak()
    patterns, crossings = stateye.edge_crossings(pulse, PRBS7)
    isi = jitter.isi(patterns, crossings)
    inl = inl_table(data)
    figures = {
        f"timing_margin_{mode}_ui": found["margin"] / UI,
        f"boost_{mode}": mode_boost(data, mode),
        f"data_delay_code_{mode}": loop.delay_code,
        f"data_clock_delay_{mode}_ps": 1e12 * float(np.mean(data_clock_delay(data, loop.delay_code))),
        f"worst_ppm_{mode}": loop.ppm,
        f"residual_pj_{mode}_ps_pp": 1e12 * loop.residual_pj,
        f"phase_spread_{mode}_ps_rms": 1e12 * float(np.std(loop.spread)),
        f"phase_spread_{mode}_ps_pp": 1e12 * float(np.ptp(loop.spread)),
        f"isi_{mode}_ps_pp": 1e12 * float(np.ptp(isi.times[isi.mass > 0])),
        f"dcd_{mode}_ps": 1e12 * abs(dcd_width(data, found["code"], loop.delay_code)),
        f"inl_{mode}_ps": 1e12 * float(np.abs(inl).max()),
        f"lock_code_{mode}": found["code"],
        f"mm_zero_{mode}_ps_from_peak": 1e12 * (found["mm_zero"] - peak),
        f"mean_phase_{mode}_ps_from_peak": 1e12 * (found["mean_phase"] - peak),
        f"bathtub_centre_{mode}_ps_from_peak": 1e12 * (found["centre"] - peak),
        f"lock_lead_{mode}_ui": (found["centre"] - found["mm_zero"]) / UI,
        f"sample_offset_{mode}_ui": abs(found["mean_phase"] - found["centre"]) / UI,
        f"opening_{mode}_ui": (found["right"] - found["left"]) / UI,
        f"eye_height_{mode}_mv": 1e3 * stateye.inner_height(pulse, PRBS7, found["mean_phase"]),
    }
    return figures, loop


def assumptions():
    return {"rj_rms_ps": 1e12 * RJ_RMS, "pj_pp_ps": 1e12 * PJ_PP, "pj_frequency_mhz": 1e-6 * PJ_FREQUENCY,
            "ber_estimate_log10": math.log10(jitter.BER_TARGET), "transition_density": jitter.TRANSITION_DENSITY,
            "frequency_offset_ppm": max(abs(ppm) for ppm in PPM_CASES), "loop_delay_words": LOOP_DELAY,
            "centring_limit_ui": CENTRING_LIMIT}


def dlev_figures(data, pulses):
    span = dlev_span(data, [data_level(pulse) for pulse in pulses])
    return {"dlev_span_margin_mv": 1e3 * span["margin"], "dlev_top_mv": 1e3 * span["top"],
            "dlev_bottom_mv": 1e3 * span["bottom"], "data_level_largest_mv": 1e3 * span["largest"],
            "data_level_smallest_mv": 1e3 * span["smallest"],
            "limit_swing_mv": 1e3 * float(entry(data, "limit_swing"))}


def bathtub_plot(found):
    """The bathtub of the worst frequency offset, phases in UI from the mean sampling phase."""
    phases, ber = jitter.bathtub(found["edge"], UI)
    keep = ber > 1e-18
    return {"phase_ui": ((phases[keep] - found["mean_phase"]) / UI).tolist(), "ber": ber[keep].tolist(),
            "left_ui": (found["left"] - found["mean_phase"]) / UI, "right_ui": (found["right"] - found["mean_phase"]) / UI,
            "centre_ui": (found["centre"] - found["mean_phase"]) / UI, "ppm": found["loop"].ppm}


def corner_figures(data, loops, lock, pulses, plots=None):
    """Every figure of the model at one corner.

    loops maps each mode to its tracking runs, and pulses each mode to boost_pulses().
    """
    figures = assumptions()
    figures["lock_words"] = lock
    figures["dcd_from_duty_ps"] = 1e12 * abs(jitter.dcd_from_duty(float(entry(data, "duty")), UI))
    levels = []
    for mode in MODES:
        pulse = mode_pulse(data, mode)
        found, worst = mode_figures(data, mode, pulse, loops[mode], plots)
        figures.update(found)
        figures.update(levers(data, mode, pulses[mode], worst))
        levels += [pulse] + [each for each, _ in pulses[mode].values()]
    figures.update(dlev_figures(data, levels))
    return figures


# WIRING TO EXTRACT, PLANT AND THE RTL RUNNER

def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} names no file")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return workdir


def measure_corner(workdir):
    """Block benches of this corner through jeweleye.extract, which also writes corner.json.

    Returns the corner data, the CPU seconds of each part and the delay line's figures.
    """
    from jeweleye import extract

    folder = workdir / "extract"
    folder.mkdir(exist_ok=True)
    data, seconds, extra = extract.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    return data, seconds, extra["delay_line"]


def stated_loop_delay(path=Path(__file__).resolve().parent.parent / "rtl/cdr_mm.sv"):
    found = re.search(r"\bD = (\d+) words", Path(path).read_text())
    if not found:
        raise ModelError(f"{path} states no loop delay D")
    return int(found.group(1))


def plant_config(data, mode, pulses, ppm, pj):
    """The plant of one mode; it holds every boost code because the logic starts at its reset code."""
    from jeweleye.plant import PlantConfig

    delay, dac, offset = entry(data, "err_decision_delay"), entry(data, "dac"), entry(data, "cal_offset")
    lags = [data_clock_delay(data, code) for code in range(DELAY_CODES)]
    return PlantConfig(pulses={boost: (pulse.dt, pulse.t0, pulse.v) for boost, (pulse, _) in pulses.items()},
                       clk_edge=table(data, None, "clk_edge", PI_STEPS),
                       clkb_edge=table(data, None, "clkb_edge", PI_STEPS),
                       decision_delay=(delay["ev"], delay["od"]),
                       trim_dac=(dac["trim_ev"], dac["trim_od"]), dlev_dac=(dac["err_ev"], dac["err_od"]),
                       slicer_offset=(offset["ev"], offset["od"]),
                       data_clock_delay=tuple(np.array(column) for column in zip(*lags)),
                       ui=UI, pattern="prbs7", ppm=ppm,
                       rj_rms=RJ_RMS, pj_pp=pj, pj_frequency=PJ_FREQUENCY, seed=PLANT_SEED,
                       decision_words=DECISION_WORDS, code_words=CODE_WORDS, data_delay=0.0)


def register_writes(mode):
    """(word, address, data): a short start-up wait and the mode, from word 1 as the logic bench's.

    BOOST keeps its reset codes, which are the extracted mode codes.
    """
    return [(1, logic_run.WAIT, STARTUP_WAIT), (3, logic_run.MODE, int(mode == "long"))]


class Simulators:
    """One Icarus build for each thread, because a cocotb runner keeps the state of its last run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.local = threading.local()
        self.lock = threading.Lock()
        self.count = 0

    def runner(self):
        if not hasattr(self.local, "runner"):
            with self.lock:
                self.count += 1
                folder = self.folder / f"icarus{self.count}"
            folder.mkdir(parents=True, exist_ok=True)
            self.local.folder = folder
            self.local.runner = logic_run.build(folder)
        return self.local.runner, self.local.folder

    def run(self, config, words, writes, stop_after_lock):
        runner, folder = self.runner()
        return logic_run.run(config, words, writes=writes, stop_after_lock=stop_after_lock, folder=folder,
                             runner=runner)

    def close(self):
        pass


class VerilatorLoops:
    """The closed loops one after another in one Verilator simulator, which gives the same trace as
    Icarus. Its build costs about 20 CPU s and saves about 0.7 CPU ms a word, so it pays for the
    model bench's eight loops (about 156,000 words) but not for the lane's one (about 14,000)."""

    def __init__(self, folder):
        self.folder = Path(folder) / "verilator"
        self.server = None

    def run(self, config, words, writes, stop_after_lock):
        if self.server is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            self.server = logic_run.Server(logic_run.build(self.folder, "verilator"), self.folder)
        return self.server.run(config, words, writes, stop_after_lock)

    def close(self):
        if self.server is not None:
            self.server.close()


def closed_loop(data, mode, pulses, ppm=0, pj=0.0, track=None, simulators=None):
    """The RTL around this corner's plant, in Verilator or Icarus; returns the trace, a column a signal.

    With track, the run stops that many words after the delay training ends. Returns the trace
    and the state code of acquisition.
    """
    simulators = simulators or Simulators(Path(tempfile.mkdtemp(prefix="logic_")))
    words = ACQUIRE_WORDS + TRAIN_WORDS + (track or 0)
    trace = simulators.run(plant_config(data, mode, pulses, ppm, pj), words, register_writes(mode),
                           track)
    return trace, logic_run.ACQUIRING


def cpu_seconds():
    """This process and every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_loops(data, pulses, workdir):
    """The lock run and the tracking runs of both modes, one after another in one simulator."""
    simulators = VerilatorLoops(workdir / "logic")
    try:
        lock_trace, acquiring = closed_loop(data, "long", pulses["long"], track=0, simulators=simulators)
        lock = lock_words(lock_trace, acquiring)
        traces = {(mode, ppm): closed_loop(data, mode, pulses[mode], ppm, PJ_PP, TRACK_WORDS, simulators)
                  for mode in MODES for ppm in PPM_CASES}
        written = mode_write_run(data, pulses["short"], simulators)
    finally:
        simulators.close()
    short_config = plant_config(data, "short", pulses["short"], 0, PJ_PP)
    mode_written = register_writes("short")[-1][0]
    written.update(reset_figures("short_reset", traces["short", 0][0], short_config, mode_written))
    loops = {mode: [tracking(traces[mode, ppm][0], data, mode_pulse(data, mode), ppm, mode) for ppm in PPM_CASES]
             for mode in MODES}
    searches = {f"lock_words_{mode}_{ppm_name(ppm)}": lock_words(*traces[mode, ppm]) for mode, ppm in traces}
    for (mode, ppm), (trace, _) in traces.items():
        words, failed = training(trace)
        searches[f"train_words_{mode}_{ppm_name(ppm)}"] = words
        searches[f"train_failed_{mode}_{ppm_name(ppm)}"] = int(failed)
        searches[f"data_delay_code_{mode}_{ppm_name(ppm)}"] = int(column(trace, "data_delay")[-1])
    searches.update(written)
    return lock, loops, searches, lock_trace


def reset_figures(name, trace, config, write_word):
    """Lock, training and words against the bits sent, from the acquisition after the last write."""
    state, locked = column(trace, "state"), column(trace, "locked").astype(bool)
    entered = np.nonzero(state[write_word:] == logic_run.ACQUIRING)[0]
    if entered.size == 0:
        raise ModelError(f"the {name} run never entered acquisition after word {write_word}")
    start = write_word + int(entered[0])
    found = np.nonzero(locked[start:])[0]
    figures = {f"{name}_boost": int(column(trace, "boost")[-1]),
               f"{name}_delay_code": int(column(trace, "data_delay")[-1]),
               f"{name}_locked": int(found.size > 0)}
    if found.size:
        figures[f"{name}_lock_words"] = int(found[0])
        trained = np.nonzero(locked[start:] & (state[start:] == logic_run.TRACKING))[0]
        end = start + int(trained[0]) if trained.size else state.size
        status = int(column(trace, "status")[min(end, state.size - 1)])
        figures[f"{name}_train_failed"] = int(not trained.size or bool(status & (TRAIN_FAILED | TRAIN_SKIPPED)))
        first = end + SETTLE_WORDS
    else:
        # never locked: the figure is every word it acquired for, and the last words are compared
        figures[f"{name}_lock_words"] = int(state.size - start)
        figures[f"{name}_train_failed"] = 1
        first = state.size - RESET_TRACK_WORDS
    first = min(first, state.size - 1)
    figures[f"{name}_words_compared"] = state.size - first
    figures[f"{name}_word_errors"] = logic_run.word_mismatches(trace, config, first, state.size)
    return figures


def mode_write_run(data, pulses, simulators):
    """A MODE write from long to short on the short trace, once the long mode has trained there."""
    config = plant_config(data, "short", pulses, 0, PJ_PP)
    writes = [(1, logic_run.WAIT, STARTUP_WAIT), (MODE_WRITE_WORD, logic_run.MODE, 0)]

    # A run stops by the lock only once it is past every write, so this one keeps its whole length.
    trace = simulators.run(config, MODE_WRITE_WORD + ACQUIRE_WORDS + TRAIN_WORDS + SETTLE_WORDS + RESET_TRACK_WORDS,
                           writes, None)
    state = column(trace, "state")
    if state.size <= MODE_WRITE_WORD or state[MODE_WRITE_WORD] != logic_run.TRACKING:
        raise ModelError(f"the long mode had not locked and trained on the short trace by word {MODE_WRITE_WORD}")
    figures = reset_figures("mode_write_short", trace, config, MODE_WRITE_WORD)
    figures["mode_write_long_delay_code"] = int(column(trace, "data_delay")[MODE_WRITE_WORD])
    return figures


# BOOST CODES
# Not part of the model bench: each mode's acquisition and training at other boost codes, on the
# corner data of a finished run, tells a host which codes it may write.
BOOST_SWEEP = {"long": range(1, 8), "short": range(0, 5)}


def boost_writes(data, mode, code):
    boosts = {each: mode_boost(data, each) for each in MODES} | {mode: code}
    return [(1, logic_run.WAIT, STARTUP_WAIT), (2, logic_run.BOOST, boosts["long"] << 4 | boosts["short"]),
            (3, logic_run.MODE, int(mode == "long"))]


def boost_code_runs(data, workdir, codes=BOOST_SWEEP):
    """One run a boost code of each mode at 0 ppm with the rows' jitter; a row of figures each."""
    pulses = {mode: boost_pulses(data, mode, pad_pulse(mode)) for mode in MODES}
    simulators = VerilatorLoops(Path(workdir) / "logic")
    rows = []
    try:
        for mode in MODES:
            config = plant_config(data, mode, pulses[mode], 0, PJ_PP)
            for code in codes[mode]:
                track = SETTLE_WORDS + RESET_TRACK_WORDS
                writes = boost_writes(data, mode, code)
                trace = simulators.run(config, ACQUIRE_WORDS + TRAIN_WORDS + track, writes, track)
                found = reset_figures("run", trace, config, writes[-1][0])
                rows.append({name.removeprefix("run_"): value for name, value in found.items()}
                            | {"mode": mode, "boost": code, "pulse": pulses[mode][code][1]})
    finally:
        simulators.close()
    return rows


def ppm_name(ppm):
    return f"{'minus' if ppm < 0 else 'plus'}{abs(ppm)}ppm" if ppm else "0ppm"


def run_model():
    workdir = environment()
    if stated_loop_delay() != LOOP_DELAY:
        raise ModelError(f"cdr_mm states D = {stated_loop_delay()} words, the plant's pipeline {LOOP_DELAY}")
    started = cpu_seconds()
    data, parts, delay_line = measure_corner(workdir)
    extracted = cpu_seconds()

    pulses = {mode: boost_pulses(data, mode, pad_pulse(mode)) for mode in MODES}
    lock, loops, searches, lock_trace = run_loops(data, pulses, workdir)
    looped = cpu_seconds()

    plots = {}
    figures = corner_figures(data, loops, lock, pulses, plots)
    plots["training"] = {name: column(lock_trace, name).astype(float).tolist()
                         for name in ("word", "code", "data_delay", "dlev_ev", "dlev_od", "state", "locked")}
    (workdir / "plots.json").write_text(json.dumps(plots))
    figures.update(searches)
    figures.update(delay_line)
    for part, seconds in parts.items():
        figures[f"cpu_extract_{part}_seconds"] = seconds
    figures["extract_cpu_seconds"] = extracted - started
    figures["logic_cpu_seconds"] = looped - extracted
    figures["model_cpu_seconds"] = cpu_seconds() - looped
    figures["total_cpu_seconds"] = cpu_seconds() - started
    return figures


def print_boost_codes(run, workdir):
    from jeweleye import extract

    data = extract.load(Path(run) / "extract" / "corner.json")
    print("mode boost pulse locked lock_words train_failed delay_code word_errors words_compared")
    for row in boost_code_runs(data, workdir):
        print(" ".join(str(row[name]) for name in ("mode", "boost", "pulse", "locked", "lock_words", "train_failed",
                                                   "delay_code", "word_errors", "words_compared")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.model")
    parser.add_argument("--boost-codes", metavar="RUN",
                        help="a model bench run's folder: runs the logic at other boost codes on its corner data")
    args = parser.parse_args(argv)
    if args.boost_codes:
        try:
            print_boost_codes(args.boost_codes, Path(tempfile.mkdtemp(prefix="boost_")))
        except (ModelError, OSError, RuntimeError, ValueError) as error:
            print(f"boost code runs failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        figures = run_model()
    except (ModelError, EyeError, JitterError, ImportError, OSError, RuntimeError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(f"figures of the statistical model at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, built from "
          "schematic block benches at that corner and the RTL in Verilator on its plant; the 1e-12 rate is an "
          "estimate with the RJ, PJ and frequency offsets printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {round(value, 4):g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
