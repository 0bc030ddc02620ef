import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jeweleye import model, stateye
from jeweleye.constants import PI_STEPS, UI
from jeweleye.model import ModelError

MODE = "long"
TRACK_WORDS = 256  # kept after the delay training; the codes are read from these words


@dataclass
class Acquisition:
    codes: dict  # boost, trim_ev, trim_od, dlev_ev, dlev_od, delay and pi
    lock_words: int
    data: object  # the corner's CornerData
    pulse: stateye.Pulse  # slicer input for one +1 symbol at the mode's boost code, launched at t = 0
    cpu_seconds: float
    extract_seconds: dict
    train_words: int = 0  # from lock to the end of the delay training


# CODES AFTER LOCK

def circular_median(codes, steps=PI_STEPS):
    """Median of pi codes measured from the first one, so that a wrap from 127 to 0 is one step."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("no pi codes to take a median of")
    if np.any((codes < 0) | (codes >= steps)) or np.any(codes != np.round(codes)):
        raise ModelError("a pi code lies outside 0 to 127")
    codes = codes.astype(int)
    moves = (codes - codes[0] + steps // 2) % steps - steps // 2
    return (int(codes[0]) + math.floor(np.median(moves) + 0.5)) % steps


def codes_after_lock(trace, acquiring):
    """Both trims, each phase's dlev, the data-clock delay and the pi code, from the end of the delay
    training to the end of the trace.

    dlev and the pi code are medians over those words. The trims, set by calibration, and the
    trained delay code must not move from there on. Returns the codes and the lock time in words.
    """
    lock = model.lock_words(trace, acquiring)
    state = model.column(trace, "state")
    locked = model.column(trace, "locked").astype(bool)
    if not np.all(locked[int(np.nonzero(state == acquiring)[0][0]) + lock:]):
        raise ModelError("the CDR lost lock after acquisition")
    first = model.training_end(trace)
    if locked.size - first < 2:
        raise ModelError("the trace holds no words after lock")

    codes = {}
    for name in ("trim_ev", "trim_od", "data_delay"):
        values = model.column(trace, name)[first:]
        if values.size != locked.size - first:
            raise ModelError("the logic trace's columns differ in length")
        if np.any(values != values[0]):
            raise ModelError(f"{name} moved after lock")
        codes[name] = int(values[0])
    for name in ("dlev_ev", "dlev_od"):
        codes[name] = math.floor(np.median(model.column(trace, name)[first:]) + 0.5)
    codes["pi"] = circular_median(model.column(trace, "code")[first:])
    codes["delay"] = codes.pop("data_delay")
    return codes, lock


# MODEL SIDE OF THE COMPARISON

def window_means(pulse, symbols, first_launch, windows, ui=UI):
    """Mean slicer input over each (start, stop) window, one pulse for each symbol sent.

    Symbol n is launched at first_launch + n ui, and nothing was sent before the first. The
    extracted pulse is measured from the front end's own level before its launch, so the level at
    rest is zero, and the pulse is taken as zero beyond its run.
    """
    symbols = np.asarray(symbols, float)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ModelError("no symbols for the window means")
    launches = first_launch + ui * np.arange(symbols.size)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (pulse.v[1:] + pulse.v[:-1]) * pulse.dt)))

    def integral(until):
        return np.interp(until, pulse.time, area, left=0.0, right=area[-1])

    means = []
    for start, stop in windows:
        if not stop > start:
            raise ModelError("a window must end after it starts")
        inside = integral(stop - launches) - integral(start - launches)
        means.append(float(symbols @ inside) / (stop - start))
    return means


def pulse_phase(pulse, even, odd, first_launch, ui=UI):
    """Mean of the even and odd data slicers' instants, in the pulse's own time near its peak."""
    even = stateye.frame(pulse, even - first_launch, ui)
    odd = even + model.wrapped(odd - first_launch - even, ui)
    return 0.5 * (even + odd)


def eye_height(pulse, phase):
    """PRBS7 inner eye at one phase of the pulse, as the model builds it."""
    return stateye.inner_height(pulse, model.PRBS7, phase)


# FLOW

def measure_corner(header, netlist, workdir):
    """The extraction's lane subset at this corner."""
    from jeweleye import extract

    folder = Path(workdir) / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    data, seconds, _ = extract.run(header, netlist, folder, lane=True)
    return data, seconds


def acquire_codes(data, workdir):
    """The long mode's plant and the RTL's acquisition and delay training on it; returns the codes,
    the lock time and the training's words."""
    boost = model.mode_boost(data, MODE)
    pulse = model.mode_pulse(data, MODE)
    simulators = model.Simulators(Path(workdir) / "logic")
    trace, acquiring = model.closed_loop(data, MODE, {boost: (pulse, "transient")}, ppm=0, pj=0.0,
                                         track=TRACK_WORDS, simulators=simulators)
    codes, lock = codes_after_lock(trace, acquiring)
    codes["boost"] = boost
    words, failed = model.training(trace)
    if failed:
        raise ModelError("the delay training found no clean offset or was skipped")
    return codes, lock, words


def acquire(header, netlist, workdir):
    """The corner's blocks, then the acquisition on its plant."""
    if model.stated_loop_delay() != model.LOOP_DELAY:
        raise ModelError(f"cdr_mm states D = {model.stated_loop_delay()} words, the plant's pipeline "
                         f"{model.LOOP_DELAY}")
    started = model.cpu_seconds()
    data, seconds = measure_corner(header, netlist, workdir)
    codes, lock, words = acquire_codes(data, workdir)
    return Acquisition(codes=codes, lock_words=lock, data=data, pulse=model.mode_pulse(data, MODE),
                       cpu_seconds=model.cpu_seconds() - started, extract_seconds=seconds, train_words=words)
