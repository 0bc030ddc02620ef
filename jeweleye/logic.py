import argparse
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from jeweleye import frontend, jitter, logic_run, stateye
from jeweleye.logic_run import (ACQ_LIMIT, ACQUIRING, BOOST, CALIBRATING, DLEV_START, ENABLE, FAILED, LOCK_POINT, MODE,
                                POLARITY, TRACKING, TRAINING, WAIT, WAITING, LogicRunError)
from jeweleye.plant import (PERIOD, PI_STEPS, PRBS7_PERIOD, PRBS15_PERIOD, WORD_BITS, PlantConfig, PlantError,
                            prbs7, prbs15)

STEP = PERIOD / PI_STEPS
WORD_TIME = 8e-9

# BENCH PLANT
# Pulse responses come from the channel and the CTLE's transfer function alone. The clock and
# slicer figures below are round values near the first lane's, with a little INL and duty error
# so that the plant must follow measured steps.
CLOCK_PHASE = 812e-12  # clk edge after ck0 at code 0
INL = 2.4e-12  # amplitude of a sine over each quadrant
DUTY_ERROR = 3e-12  # clkb edge late of half a period
DECISION_DELAY = 22e-12
TRIM_STEP = 2.5e-3
DLEV_STEP = 21e-3
OFFSETS = (6e-3, -9e-3)  # data slicers, input-referred
DATA_CLOCK_STEP = 4e-12  # data slicers' clock behind the error slicers', a delay code
DATA_CLOCK_ZERO = 56  # delay code at which both clocks sample together
SAME_CLOCKS = (DATA_CLOCK_ZERO << 8) | DATA_CLOCK_ZERO  # LOCK_POINT of both modes at that code
NOISE = 2e-3  # V rms at the slicer input
RJ = 10e-12
PJ = 40e-12
PJ_FREQUENCY = 5e6
CROSSOVER_LIMIT = 0.6e6  # Hz
CROSSOVER_LEFT = 0.707  # fraction of PJ left at the crossover of a loop that tracks below it
BOOSTS = {"long": 8, "short": 1}  # least ISI of this model's CTLE on each channel
BAD_OFFSET = 0.12  # beyond the trim range of +-80 mV

# RUN LENGTHS
WAIT_WORDS = 100
ACQUIRE_LIMIT = 4096  # reset value of the acquisition time-out
SEARCH_TRACK_WORDS = 3000
ACQUIRE_WORDS = 1500  # acquisition time-out written in the cases that must not lock
SPREAD_WORDS = 10000
SETTLE_WORDS = 1000  # after lock, before the phase spread is taken
TRACK_WORDS = SETTLE_WORDS + SPREAD_WORDS
LOCK_WINDOWS_WORDS = 256  # four 64-word windows
LATEST_LOCK = 6000
TRAIN_WORDS = 16000  # allowed for the delay training, its settling run included
WRAP_TRIES = 6  # short tries that stop at the relock
PJ_SETTLE = 1000
WIDE_TRACK_WORDS = 1200  # nearly three pi wraps at 300 ppm
TRAINED_BY = 16500  # word by which a lock at 0 ppm has trained, where a case changes the input
AFTER_TRAINING_WORDS = 1000
TIMEOUT_TRACK_WORDS = 2000
RELOCK_WORDS = 5000  # calibration, acquisition, the settling run and the offset-0 check after a MODE write
SLIP_WORD = 2000  # rate step, long after lock with the training off
SLIP_PPM = 300.0
SLIP_WORDS = 2500  # run after the step
DISABLE_WORD = 4220  # inside the first scan of a lock at +200 ppm from the same-instant code
DISABLED_WORDS = 400

# STATUS BITS
FAIL_EV, FAIL_OD, CAL_TIMEOUT, ACQUIRE_TIMEOUT, LOCK_LOST, TRAIN_DONE, TRAIN_FAILED, TRAIN_SKIPPED = (
    1 << 4, 1 << 5, 1 << 6, 1 << 7, 1 << 8, 1 << 9, 1 << 10, 1 << 11)
CHECKER_INVERTED = 1 << 13
RESET_DELAY = {"long": 12, "short": 40}  # LOCK_POINT at reset
CENTRING = STEP / 2 + DATA_CLOCK_STEP  # trained data slicers from the eye centre


@dataclass
class Result:
    name: str
    passed: bool
    notes: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


# PLANT SET-UP

_pulses = {}


def pulses(mode):
    if mode not in _pulses:
        _pulses[mode] = frontend.pulse_responses(mode)
    return _pulses[mode]


def clock_tables(turn=0):
    """clk and clkb edges per code, with the clock turned on by a number of codes."""
    codes = np.arange(PI_STEPS) + turn
    clk = CLOCK_PHASE + codes * STEP + INL * np.sin(2 * np.pi * codes / 32)
    return clk % PERIOD, (clk + PERIOD / 2 + DUTY_ERROR) % PERIOD


def bench_plant(mode="long", turn=0, **changes):
    # This plant's MM point lies after its eye centre on both channels, unlike the transistor
    # lane's, so its data clock may also lead the error clock. The eye centre is then reached from
    # the reset codes at codes near 41 (long) and 15 (short).
    codes = np.arange(64)
    clk, clkb = clock_tables(turn)
    config = PlantConfig(
        pulses=pulses(mode), clk_edge=clk, clkb_edge=clkb, decision_delay=(DECISION_DELAY, DECISION_DELAY),
        trim_dac=((codes - 32) * TRIM_STEP,) * 2, dlev_dac=((codes - 32) * DLEV_STEP,) * 2,
        slicer_offset=OFFSETS, data_clock_delay=((codes - DATA_CLOCK_ZERO) * DATA_CLOCK_STEP,) * 2,
        rj_rms=RJ, noise_rms=NOISE, limit_swing=frontend.LIMIT_SWING, seed=11)
    return replace(config, **changes)


def setup_writes(mode="long", acquire_limit=None, training=True, same_clocks=False):
    # Cases about the loop alone turn the delay training off, which keeps the bench short, and
    # write the code at which the data slicers sample with the error slicers, as the loop was tuned.
    writes = [(1, BOOST, (BOOSTS["long"] << 4) | BOOSTS["short"]), (2, WAIT, WAIT_WORDS)]
    if not training or same_clocks:
        writes.append((5, LOCK_POINT, SAME_CLOCKS))
    if not training:
        writes.append((6, ENABLE, 0xF))
    if mode == "short":
        writes.append((3, MODE, 0))
    if acquire_limit is not None:
        writes.append((4, ACQ_LIMIT, acquire_limit))
    return writes


# TRACE READING

def first(mask):
    found = np.nonzero(mask)[0]
    return int(found[0]) if found.size else None


def acquisition_start(trace):
    return first(trace["state"] == ACQUIRING)


def wraps(codes):
    """Indices of word steps that cross between codes 127 and 0."""
    step = np.diff(codes.astype(int))
    return np.nonzero(np.abs(step) > PI_STEPS // 2)[0] + 1


def trained(trace, lock):
    """First locked word after the delay training that follows a lock, None if it never ends."""
    return first((trace["word"] >= lock) & (trace["locked"] == 1) & (trace["state"] != TRAINING))


def spread_steps(trace, settled):
    phase = trace["phase"][settled + SETTLE_WORDS:settled + TRACK_WORDS]
    return float(np.ptp(phase) / STEP)


def lock_summary(result, trace):
    """Lock words from acquisition; returns the lock word and the end of its delay training."""
    start = acquisition_start(trace)
    lock = logic_run.first_lock(trace)
    if start is None or lock is None:
        result.passed = False
        result.notes.append("never locked" if start is not None else "never reached acquisition")
        return None, None
    result.figures["lock_words"] = lock - start
    settled = trained(trace, lock)
    if settled is None:
        result.passed = False
        result.notes.append("delay training never ended")
        return None, None
    result.figures["train_words"] = settled - lock
    return lock, settled


def pulse(mode):
    step, t0, voltage = pulses(mode)[BOOSTS[mode]]
    return stateye.Pulse(dt=step, t0=t0, v=np.asarray(voltage))


def eye_centre(mode):
    """Centre of the analytic plant's opening under ISI and RJ, from the pulse peak."""
    response = pulse(mode)
    patterns, crossings = stateye.edge_crossings(response, prbs7(PRBS7_PERIOD))
    left, right = jitter.opening(jitter.convolve(jitter.isi(patterns, crossings), jitter.gaussian(RJ)), PERIOD / 2)
    return 0.5 * (left + right) - response.peak()


def centre_offset(phase, mode, config):
    """Median of the data slicers' phase, even and odd, from the eye centre of the sent symbol.

    The plant's phase counts in the sender's time from the cursor of a symbol many symbols back
    after a slipping acquisition, so it is wrapped at the sender's symbol, not at the receiver's UI.
    """
    phase = np.asarray(phase, float)
    if phase.size == 0:
        raise ValueError("no phase to measure the centring on")
    symbol = config.ui / (1 + 1e-6 * config.ppm)
    phase = phase + DUTY_ERROR / 2 - eye_centre(mode)
    return float(np.median((phase + symbol / 2) % symbol - symbol / 2))


def centred(result, trace, settled, config, mode, status_bits=TRAIN_DONE):
    """The trained data slicers' mean phase against the eye centre."""
    status = int(trace["status"][-1])
    if status & (TRAIN_DONE | TRAIN_FAILED | TRAIN_SKIPPED) != status_bits:
        result.passed = False
        result.notes.append(f"status {status:#x} after training")
    tracked = trace["phase"][settled + SETTLE_WORDS:]
    if not tracked.size:
        result.passed = False
        result.notes.append("no tracking words after training to measure the centring on")
        return
    offset = centre_offset(tracked, mode, config)
    result.figures["trained_code"] = int(trace["data_delay"][-1])
    result.figures["centre_offset_ps"] = 1e12 * offset
    if abs(offset) > CENTRING:
        result.passed = False
        result.notes.append(f"trained data slicers {1e12 * offset:.1f} ps from the eye centre")


def words_sent(result, trace, config, start, stop=None, inverted=False):
    stop = len(trace["word"]) if stop is None else stop
    wrong = logic_run.word_mismatches(trace, config, start, stop, inverted)
    result.figures.setdefault("word_mismatches", 0)
    result.figures["word_mismatches"] += wrong
    if wrong or stop <= start:
        result.passed = False
        result.notes.append(f"{wrong} of {stop - start} words from word {start} differ from the bits sent")


def held_after(result, trace, lock, words=None, searched=False, config=None):
    """Lock held from the lock word to this many words after its delay training, checker clean and
    the words equal to the bits sent."""
    settled = trained(trace, lock)
    if settled is None:
        result.passed = False
        result.notes.append("delay training never ended")
        return
    stop = len(trace["word"]) if words is None else settled + words
    if len(trace["word"]) < stop:
        result.passed = False
        result.notes.append(f"ran {len(trace['word']) - settled} words after training, short of {words}")
    if not np.all(trace["locked"][lock:stop]):
        result.passed = False
        result.notes.append(f"lost lock at word {lock + first(trace['locked'][lock:stop] == 0)}")
    errors = int(trace["errors"][-1])
    if errors:
        result.passed = False
        result.notes.append(f"{errors} checker errors while locked")
    status = int(trace["status"][-1])
    allowed = ACQUIRE_TIMEOUT if searched else 0
    if status & (ACQUIRE_TIMEOUT | LOCK_LOST | CAL_TIMEOUT) & ~allowed:
        result.passed = False
        result.notes.append(f"status {status:#x} holds a time-out or lost lock")
    if config is not None:
        words_sent(result, trace, config, settled, min(stop, len(trace["word"])))


# CASES

def lock_and_track(context, name, mode, ppm=0.0):
    """Lock, delay training onto the eye centre, then tracking with the checker clean."""
    result = Result(name, True)
    searched = ppm != 0
    words = (3 * ACQUIRE_LIMIT if searched else LATEST_LOCK) + TRAIN_WORDS
    track = SEARCH_TRACK_WORDS if searched else TRACK_WORDS
    config = bench_plant(mode, ppm=ppm)
    trace = context.run(config, words + track, setup_writes(mode), stop_after_lock=track)
    lock, settled = lock_summary(result, trace)
    if lock is not None:
        held_after(result, trace, lock, track, searched=searched, config=config)
        centred(result, trace, settled, config, mode)
        if not searched:
            result.figures["phase_spread_steps"] = spread_steps(trace, settled)
    return result


def relock_word(trace, after):
    found = first((trace["word"] > after) & (trace["state"] == ACQUIRING))
    if found is None:
        return None
    return first((trace["word"] > found) & (trace["locked"] == 1))


def frequency_offset(context, name, ppm):
    """Relock lands with a pi wrap inside its windows and holds over two more wraps.

    Where the first lock lands follows from the loop's own settling, so the case writes the boost
    register (with its own value) once locked, and times that write so that the relock, which
    starts from the held code, lands across the wrap. The delay training is off.
    """
    result = Result(name, True)
    config = bench_plant("long", ppm=ppm)
    boost = (BOOSTS["long"] << 4) | BOOSTS["short"]
    trace = context.run(config, LATEST_LOCK, setup_writes(training=False), stop_after_lock=0)
    first_lock = logic_run.first_lock(trace)
    first_settled = None if first_lock is None else trained(trace, first_lock)
    if first_settled is None:
        result.passed = False
        result.notes.append("never locked and trained")
        return result

    # STEERING
    # A relock takes 555 words from the write on most starts and a few windows more on others, so
    # one prediction from the last try can step over the wrap. The tries stop at the relock, which
    # keeps them cheap, and only the write that landed runs on over the wraps.
    write = first_settled + SETTLE_WORDS
    landed = False
    for attempt in range(WRAP_TRIES):
        writes = setup_writes(training=False) + [(write, BOOST, boost)]
        # The count after lock restarts at the relock, but the words before the write takes effect
        # must not end the run.
        trace = context.run(config, write + LATEST_LOCK, writes, stop_after_lock=write - first_lock + 16)
        relock = relock_word(trace, write)
        if relock is None:
            result.passed = False
            result.notes.append(f"no relock after the write at word {write}")
            return result
        crossings = wraps(trace["code"])
        if np.any((crossings > relock - LOCK_WINDOWS_WORDS) & (crossings <= relock)):
            landed = True
            break

        # Move the write so that the code halfway through the relock windows sits at the wrap.
        unwrapped = np.unwrap(trace["code"].astype(float), period=PI_STEPS)
        rate = (unwrapped[write] - unwrapped[first_settled]) / (write - first_settled)
        middle = trace["code"][relock - LOCK_WINDOWS_WORDS // 2]
        distance = (middle + 0.5) if rate < 0 else (PI_STEPS - 0.5 - middle)
        write += int(round(distance / abs(rate)))

    if not landed:
        result.passed = False
        result.notes.append(f"relock never landed across the wrap in {WRAP_TRIES} tries, the last write at word {write}")
        return result

    writes = setup_writes(training=False) + [(write, BOOST, boost)]
    trace = context.run(config, write + LATEST_LOCK + TRACK_WORDS, writes, stop_after_lock=TRACK_WORDS)
    relock = relock_word(trace, write)
    settled = None if relock is None else trained(trace, relock)
    if settled is None or settled + TRACK_WORDS > len(trace["word"]):
        result.passed = False
        result.notes.append(f"no relock and training after the write at word {write}")
        return result
    crossings = wraps(trace["code"])
    if np.any((crossings > relock - LOCK_WINDOWS_WORDS) & (crossings <= relock)):
        result.notes.append(f"relock across the wrap after a boost write at word {write}")
    else:
        result.passed = False
        result.notes.append(f"relock after the write at word {write} did not land across the wrap on the long run")

    result.figures["lock_words"] = first_lock - acquisition_start(trace)
    result.figures["relock_words"] = relock - write
    held_after(result, trace, first_lock, write - first_settled, config=config)
    held_after(result, trace, relock, TRACK_WORDS, config=config)
    later = crossings[crossings > settled]
    result.figures["wraps_after_relock"] = int(later.size)
    if later.size < 2:
        result.passed = False
        result.notes.append(f"only {later.size} wraps after relock")
    result.figures["phase_spread_steps"] = spread_steps(trace, settled)
    return result


def frequency_search(context, name, ppm):
    """Short channel against the vote's bias: lock after the integral's restart below zero."""
    result = Result(name, True)
    config = bench_plant("short", ppm=ppm)
    trace = context.run(config, 3 * ACQUIRE_LIMIT + TRAIN_WORDS + SEARCH_TRACK_WORDS,
                        setup_writes("short"), stop_after_lock=SEARCH_TRACK_WORDS)
    lock, settled = lock_summary(result, trace)
    if lock is not None:
        held_after(result, trace, lock, SEARCH_TRACK_WORDS, searched=True, config=config)
        centred(result, trace, settled, config, "short")
        result.figures["acquire_timeout"] = int(trace["status"][-1]) >> 7 & 1
    return result


def calibration_fails(context):
    result = Result("cal_out_of_range", True)
    config = bench_plant("long", slicer_offset=(BAD_OFFSET, -BAD_OFFSET))
    trace = context.run(config, 1500, setup_writes())
    status = int(trace["status"][-1])
    if not (status & FAIL_EV and status & FAIL_OD):
        result.passed = False
        result.notes.append(f"status {status:#x} lacks the failure of both phases")
    if trace["state"][-1] != FAILED:
        result.passed = False
        result.notes.append(f"seq ended in state {trace['state'][-1]}, not failed")
    if np.any(trace["locked"]) or np.any(trace["state"] == ACQUIRING):
        result.passed = False
        result.notes.append("acquired after a failed calibration")
    if trace["cal"][-1]:
        result.passed = False
        result.notes.append("cal still asserted")
    result.notes.append(f"trims ended at {trace['trim_ev'][-1]} and {trace['trim_od'][-1]}")
    return result


def never_locks(context, name, config, extra_writes=()):
    result = Result(name, True)
    trace = context.run(config, 2 * ACQUIRE_WORDS + 600, setup_writes(acquire_limit=ACQUIRE_WORDS) + list(extra_writes))
    if np.any(trace["locked"]):
        result.passed = False
        result.notes.append(f"declared lock at word {logic_run.first_lock(trace)}")
    if acquisition_start(trace) is None:
        result.passed = False
        result.notes.append("never reached acquisition")
    if not int(trace["status"][-1]) & ACQUIRE_TIMEOUT:
        result.passed = False
        result.notes.append("acquisition time-out status not set")
    return result


def boost_write(context):
    """A boost write while tracking recalibrates with the CDR held, then locks again."""
    result = Result("boost_write", True)
    writes = setup_writes() + [(5, LOCK_POINT, SAME_CLOCKS)]
    first_trace = context.run(bench_plant("long"), LATEST_LOCK, writes, stop_after_lock=0)
    lock = logic_run.first_lock(first_trace)
    if lock is None:
        result.passed = False
        result.notes.append("never locked before the write")
        return result
    write_word = lock + 300  # during the delay training
    writes = writes + [(write_word, BOOST, ((BOOSTS["long"] + 1) << 4) | BOOSTS["short"])]
    trace = context.run(bench_plant("long"), write_word + LATEST_LOCK + TRAIN_WORDS, writes, stop_after_lock=SETTLE_WORDS)
    after = trace["word"] > write_word
    calibrating = first(after & (trace["state"] == CALIBRATING))
    if calibrating is None or calibrating > write_word + 4:
        result.passed = False
        result.notes.append("seq did not return to calibration")
        return result
    searching = (trace["state"] == CALIBRATING) & (trace["word"] >= calibrating)
    restart = first(after & (trace["word"] > calibrating) & (trace["state"] == ACQUIRING))
    if restart is None:
        result.passed = False
        result.notes.append("never returned to acquisition")
        return result
    # The CDR is held, so code and dlev stand still from the write until acquisition restarts. The
    # pins follow the training's offset one word late, through pi_decode's register.
    span = slice(calibrating + 1, restart)
    for name in ("code", "dlev_ev", "dlev_od"):
        if np.ptp(trace[name][span]) != 0:
            result.passed = False
            result.notes.append(f"{name} moved during calibration")
    if not np.all(trace["cal"][searching]):
        result.passed = False
        result.notes.append("cal not asserted during the search")
    relock = first(after & (trace["word"] > restart) & (trace["locked"] == 1))
    if relock is None:
        result.passed = False
        result.notes.append("no lock after the boost write")
        return result
    result.figures["relock_words"] = relock - restart
    if int(trace["errors"][-1]):
        result.passed = False
        result.notes.append(f"{int(trace['errors'][-1])} checker errors while locked")
    if int(trace["boost"][-1]) != BOOSTS["long"] + 1:
        result.passed = False
        result.notes.append("boost output did not follow the write")
    return result


def startup_wait(context):
    """No calibration before the start-up wait expires, at a written wait and at the reset value."""
    result = Result("startup_wait", True)
    wait = 3000
    trace = context.run(bench_plant("long"), wait + 200, [(1, WAIT, wait)])
    start = first(trace["cal"] == 1)
    if start is None or not wait <= start <= wait + 8:
        result.passed = False
        result.notes.append(f"calibration started at word {start} with a wait of {wait}")
    trace = context.run(bench_plant("long"), 3000, [])
    if np.any(trace["cal"]) or np.any(trace["state"] != WAITING):
        result.passed = False
        result.notes.append("calibration started within 3000 words at the reset wait of 2^20 words")
    return result


def swing_left(context, result, frequency):
    """Phase swing at the PJ frequency after lock, on the long channel with 40 ps pp of PJ there."""
    config = bench_plant("long", pj_pp=PJ, pj_frequency=frequency)
    trace = context.run(config, LATEST_LOCK + PJ_SETTLE + 4000, setup_writes(training=False),
                        stop_after_lock=PJ_SETTLE + 4000)
    lock, settled = lock_summary(result, trace)
    if lock is None:
        return None
    held_after(result, trace, lock, PJ_SETTLE + 4000, config=config)
    return swing_at(trace["phase"][settled + PJ_SETTLE:], frequency)


def residual_pj(context):
    result = Result("pj_5mhz", True)
    swing = swing_left(context, result, PJ_FREQUENCY)
    if swing is not None:
        result.figures["pj_residual_ps"] = 1e12 * swing
    return result


def crossover(context):
    """PJ at 0.6 MHz is mostly left in place when the loop crosses over at or below 0.6 MHz."""
    result = Result("crossover", True)
    swing = swing_left(context, result, CROSSOVER_LIMIT)
    if swing is not None:
        left = swing / PJ
        result.figures["pj_left_at_0p6mhz"] = left
        if left < CROSSOVER_LEFT:
            result.passed = False
            result.notes.append(f"the loop removes {1 - left:.0%} of PJ at 0.6 MHz, so it crosses over above it")
    return result


def swing_at(phase, frequency):
    """Peak-to-peak of the sine at this frequency in a phase sampled once a word."""
    time_ = WORD_TIME * np.arange(phase.size)
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time_), np.cos(2 * np.pi * frequency * time_),
                             np.ones_like(time_), time_])
    fit = np.linalg.lstsq(basis, phase, rcond=None)[0]
    return 2 * float(np.hypot(fit[0], fit[1]))


def training_fails(context, name, config, silent_after=None):
    """Training that finds no clean offset sets its status bit and keeps the register's code.

    With silent_after, the input falls silent that many words after lock, found first from a run
    without training; the checker sees no error in silence, so the scan reaches its limit.
    """
    result = Result(name, True)
    if silent_after is not None:
        untrained = context.run(config, LATEST_LOCK, setup_writes() + [(4, ENABLE, 0xF)], stop_after_lock=0)
        lock = logic_run.first_lock(untrained)
        if lock is None:
            result.passed = False
            result.notes.append("never locked")
            return result
        sent = np.tile(prbs7(PRBS7_PERIOD), 16 * (lock + silent_after) // PRBS7_PERIOD + 1)
        config = replace(config, pattern="bits", bits=np.concatenate([sent, np.zeros(16 * 2 * TRAIN_WORDS, np.int8)]))
    trace = context.run(config, LATEST_LOCK + TRAIN_WORDS, setup_writes(), stop_after_lock=SETTLE_WORDS)
    lock, settled = lock_summary(result, trace)
    if lock is None:
        return result
    status = int(trace["status"][settled])
    if status & (TRAIN_DONE | TRAIN_FAILED) != TRAIN_DONE | TRAIN_FAILED:
        result.passed = False
        result.notes.append(f"status {status:#x} lacks the training's failure")
    codes = set(int(code) for code in trace["data_delay"][lock:])
    if codes != {RESET_DELAY["long"]}:
        result.passed = False
        result.notes.append(f"data-clock delay codes {sorted(codes)} after lock, not the register's alone")
    return result


def wide_offset(context, name, ppm):
    """Lock and tracking at a wide offset with training off, checker clean over two pi wraps."""
    result = Result(name, True)
    config = bench_plant("long", ppm=ppm)
    trace = context.run(config, 3 * ACQUIRE_LIMIT + WIDE_TRACK_WORDS, setup_writes(training=False),
                        stop_after_lock=WIDE_TRACK_WORDS)
    lock, settled = lock_summary(result, trace)
    if lock is None:
        return result
    held_after(result, trace, lock, WIDE_TRACK_WORDS, searched=True, config=config)
    later = wraps(trace["code"])
    result.figures["wraps_after_lock"] = int(np.count_nonzero(later > settled))
    if result.figures["wraps_after_lock"] < 2:
        result.passed = False
        result.notes.append(f"only {result.figures['wraps_after_lock']} pi wraps after lock")
    return result


def lock_on_timeout(context):
    """The acquisition time-out falls in the word whose window declares lock, and lock wins."""
    result = Result("lock_on_timeout_word", True)
    config = bench_plant("long")
    reference = context.run(config, LATEST_LOCK, setup_writes(training=False), stop_after_lock=0)
    start, lock = acquisition_start(reference), logic_run.first_lock(reference)
    if start is None or lock is None:
        result.passed = False
        result.notes.append("the reference run never locked")
        return result

    # The trace shows the state registered at each word, so lock is declared in the word before.
    limit = lock - 1 - start
    trace = context.run(config, lock + TIMEOUT_TRACK_WORDS, setup_writes(acquire_limit=limit, training=False),
                        stop_after_lock=TIMEOUT_TRACK_WORDS)
    result.figures["acquire_limit"] = limit
    if logic_run.first_lock(trace) != lock:
        result.passed = False
        result.notes.append(f"locked at word {logic_run.first_lock(trace)}, not at {lock} as without the time-out")
    held_after(result, trace, lock, TIMEOUT_TRACK_WORDS, config=config)
    return result


def forced_slip(context):
    """A step of the sender's rate that the tracking loop cannot follow without slipping drops lock."""
    result = Result("forced_slip", True)
    config = bench_plant("long", step_time=SLIP_WORD * WORD_TIME, step_ppm=SLIP_PPM)
    trace = context.run(config, SLIP_WORD + SLIP_WORDS, setup_writes(training=False))
    if trace["state"][SLIP_WORD] != TRACKING:
        result.passed = False
        result.notes.append(f"not tracking at the rate step, state {trace['state'][SLIP_WORD]}")
        return result
    lost = first(trace["locked"][SLIP_WORD:] == 0)
    if lost is None:
        result.passed = False
        result.notes.append(f"lock held for {SLIP_WORDS} words after a {SLIP_PPM:.0f} ppm step")
        return result
    result.figures["words_to_drop"] = lost
    if not int(trace["status"][-1]) & LOCK_LOST:
        result.passed = False
        result.notes.append("lock-lost status not set")
    relock = first((trace["word"] > SLIP_WORD + lost) & (trace["locked"] == 1))
    if relock is None:
        result.notes.append("no relock within the run")
    else:
        result.figures["relock_words"] = relock - SLIP_WORD - lost
    return result


def disabled_in_training(context):
    """ENABLE's CDR bit cleared during the scan: the training stops, the phase and the code stay."""
    result = Result("cdr_disabled_in_training", True)
    config = bench_plant("long", ppm=200.0)
    writes = setup_writes(same_clocks=True) + [(DISABLE_WORD, ENABLE, 0x1D)]
    trace = context.run(config, DISABLE_WORD + DISABLED_WORDS, writes)
    if trace["state"][DISABLE_WORD] != TRAINING:
        result.passed = False
        result.notes.append(f"not training at the write, state {trace['state'][DISABLE_WORD]}")
        return result

    # The write lands one word later and pi_decode's register adds one more.
    after = slice(DISABLE_WORD + 3, None)
    if np.any(trace["state"][after] == TRAINING):
        result.passed = False
        result.notes.append("training went on with the CDR disabled")
    moved = int(np.count_nonzero(np.diff(trace["code"][after])))
    result.figures["code_moves_disabled"] = moved
    if moved:
        result.passed = False
        result.notes.append(f"the pi code moved {moved} times with the CDR disabled")
    delays = set(int(code) for code in trace["data_delay"][DISABLE_WORD:])
    if len(delays) != 1:
        result.passed = False
        result.notes.append(f"data-clock delay codes {sorted(delays)} after the write")
    if not int(trace["status"][-1]) & TRAIN_SKIPPED:
        result.passed = False
        result.notes.append(f"status {int(trace['status'][-1]):#x} lacks the stopped training")
    return result


def switched_input(first_words, tail, inverted=False):
    """PRBS7 for a whole number of periods covering these words, then the given tail of bits."""
    periods = WORD_BITS * first_words // PRBS7_PERIOD + 1
    head = np.tile(prbs7(PRBS7_PERIOD), periods)
    if inverted:
        head = 1 - head
    return np.concatenate([head, tail]).astype(np.int8)


def traffic_after_training(context):
    """PRBS7 switched to PRBS15 while tracking: lock stays, no scan, the words equal the bits sent."""
    result = Result("prbs15_while_tracking", True)
    bits = switched_input(TRAINED_BY, prbs15(PRBS15_PERIOD))
    config = bench_plant("long", pattern="bits", bits=bits)
    trace = context.run(config, TRAINED_BY + AFTER_TRAINING_WORDS, setup_writes())
    lock = logic_run.first_lock(trace)
    settled = None if lock is None else trained(trace, lock)
    if settled is None or settled >= TRAINED_BY:
        result.passed = False
        result.notes.append("not locked and trained before the switch")
        return result
    if not np.all(trace["locked"][lock:]):
        result.passed = False
        result.notes.append(f"lost lock at word {lock + first(trace['locked'][lock:] == 0)}")
    if np.any(trace["state"][settled:] != TRACKING):
        result.passed = False
        result.notes.append("left tracking after the switch")
    status = int(trace["status"][-1])
    if status & (TRAIN_SKIPPED | LOCK_LOST):
        result.passed = False
        result.notes.append(f"status {status:#x} after the switch")
    words_sent(result, trace, config, settled)
    return result


def mode_write_on_traffic(context):
    """Trained on the short channel, then MODE set to long under PRBS15: LOCK_POINT's long code, no scan."""
    result = Result("mode_write_under_prbs15", True)

    # PRBS15 for longer than the relock, whose training runs the settling words before its check
    bits = switched_input(TRAINED_BY, np.tile(prbs15(PRBS15_PERIOD), 3))
    config = bench_plant("short", pattern="bits", bits=bits)

    # The plant keeps the short channel, so the long mode gets the short one's boost code.
    writes = setup_writes("short") + [(7, BOOST, (BOOSTS["short"] << 4) | BOOSTS["short"]), (TRAINED_BY, MODE, 1)]
    trace = context.run(config, TRAINED_BY + RELOCK_WORDS, writes)
    lock = logic_run.first_lock(trace)
    settled = None if lock is None else trained(trace, lock)
    if settled is None or settled >= TRAINED_BY:
        result.passed = False
        result.notes.append("not locked and trained on the short channel before the write")
        return result
    result.figures["trained_code_short"] = int(trace["data_delay"][TRAINED_BY - 1])
    relock = first((trace["word"] > TRAINED_BY) & (trace["state"] == ACQUIRING))
    relock = None if relock is None else first((trace["word"] > relock) & (trace["locked"] == 1))
    if relock is None:
        result.passed = False
        result.notes.append("no relock after the MODE write")
        return result
    codes = set(int(code) for code in trace["data_delay"][relock:])
    result.figures["code_after_relock"] = min(codes)
    if codes != {RESET_DELAY["long"]}:
        result.passed = False
        result.notes.append(f"data-clock delay codes {sorted(codes)} after the relock, not LOCK_POINT's long code")
    status = int(trace["status"][-1])
    if not status & TRAIN_SKIPPED or status & TRAIN_FAILED:
        result.passed = False
        result.notes.append(f"status {status:#x} lacks the skipped training alone")
    if not trace["locked"][-1]:
        result.passed = False
        result.notes.append("not locked at the end")
    return result


def inverted_pair(context):
    """Inverted PRBS7 trains, STATUS shows the polarity, and the invert bit restores the word."""
    result = Result("inverted_prbs7", True)
    sent = 1 - prbs7(PRBS7_PERIOD)
    config = bench_plant("long", pattern="bits", bits=sent)
    writes = setup_writes() + [(TRAINED_BY, POLARITY, 1)]
    trace = context.run(config, TRAINED_BY + AFTER_TRAINING_WORDS, writes)
    lock = logic_run.first_lock(trace)
    settled = None if lock is None else trained(trace, lock)
    if settled is None or settled >= TRAINED_BY:
        result.passed = False
        result.notes.append("not locked and trained before the invert write")
        return result
    if not int(trace["status"][TRAINED_BY]) & CHECKER_INVERTED:
        result.passed = False
        result.notes.append(f"status {int(trace['status'][TRAINED_BY]):#x} lacks the inverted polarity")
    centred(result, trace, settled, config, "long")
    words_sent(result, trace, config, settled, TRAINED_BY)
    words_sent(result, trace, config, TRAINED_BY + 3, inverted=True)
    if int(trace["errors"][TRAINED_BY]):
        result.passed = False
        result.notes.append(f"{int(trace['errors'][TRAINED_BY])} checker errors after training")
    return result


def reset_case(context):
    result = Result("reset_clock_stopped", True)
    found = logic_run.reset_check(context.folder)
    unknown = found["during"] + found["released"] + found["running"]
    result.figures["reset_unknown_outputs"] = unknown
    if unknown:
        result.passed = False
        result.notes.append(f"{found['during']} unknown output bits in reset, {found['released']} after release, "
                            f"{found['running']} once clocked")
    ctrl = found["reset_ctrl"]
    if ctrl != "0" * 96 + "1" * 32:
        result.passed = False
        result.notes.append("interpolator pins in reset differ from code 0")
    return result


# BENCH

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


class Context:
    """The bench's closed loops, one after another in one Verilator simulator."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.server = logic_run.Server(logic_run.build(self.folder, "verilator"), self.folder)
        self.words = 0

    def run(self, config, words, writes, stop_after_lock=None):
        trace = self.server.run(config, words, writes, stop_after_lock)
        self.words += len(trace["word"])
        return trace

    def close(self):
        self.server.close()


def cases(context):
    silent = bench_plant("long", pattern="silent")
    clock = bench_plant("long", pattern="clock")
    far = [(5, DLEV_START, 63), (6, ENABLE, 0b1011)]  # dlev held at the top code
    return [
        lambda: lock_and_track(context, "long_0ppm", "long"),
        lambda: lock_and_track(context, "short_0ppm", "short"),
        lambda: lock_and_track(context, "train_long_plus200ppm", "long", 200.0),
        lambda: lock_and_track(context, "train_long_minus200ppm", "long", -200.0),
        lambda: lock_and_track(context, "train_short_minus200ppm", "short", -200.0),
        lambda: training_fails(context, "train_silent_after_lock", bench_plant("long"), silent_after=20),
        lambda: frequency_search(context, "short_plus200ppm", 200.0),
        lambda: frequency_offset(context, "long_plus200ppm", 200.0),
        lambda: frequency_offset(context, "long_minus200ppm", -200.0),
        lambda: calibration_fails(context),
        lambda: never_locks(context, "silent_input", silent),
        lambda: never_locks(context, "clock_pattern", clock),
        lambda: never_locks(context, "dlev_far", bench_plant("long"), far),
        lambda: boost_write(context),
        lambda: startup_wait(context),
        lambda: residual_pj(context),
        lambda: crossover(context),
        lambda: reset_case(context),
        lambda: wide_offset(context, "long_plus300ppm", 300.0),
        lambda: wide_offset(context, "long_minus300ppm", -300.0),
        lambda: lock_and_track(context, "train_long_plus250ppm", "long", 250.0),
        lambda: lock_and_track(context, "train_long_minus250ppm", "long", -250.0),
        lambda: lock_on_timeout(context),
        lambda: forced_slip(context),
        lambda: disabled_in_training(context),
        lambda: traffic_after_training(context),
        lambda: mode_write_on_traffic(context),
        lambda: inverted_pair(context),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.logic")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)
    started = cpu_seconds()

    try:
        context = Context(args.folder)
    except Exception as error:
        print(f"logic bench could not build the RTL: {error}", file=sys.stderr)
        return 1

    results = []
    try:
        for case in cases(context):
            results.append(case())
        context.close()
    except (LogicRunError, PlantError) as error:
        print(f"logic bench could not run a case: {error}", file=sys.stderr)
        return 1

    figures = {}
    for result in results:
        verdict = "pass" if result.passed else "MISS"
        notes = "; ".join(result.notes)
        details = ", ".join(f"{key} {value:.3g}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in result.figures.items())
        print(f"case {result.name}: {verdict}" + (f" ({details})" if details else "") + (f". {notes}" if notes else ""))
        for key, value in result.figures.items():
            figures[f"{key}_{result.name}"] = value

    by_name = {result.name: result for result in results}
    print(f"failures = {sum(not result.passed for result in results)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_outputs = {by_name['reset_clock_stopped'].figures.get('reset_unknown_outputs', 1)}")
    print(f"lock_words = {by_name['long_0ppm'].figures.get('lock_words', -1)}")
    for label, name in (("0ppm", "long_0ppm"), ("plus200ppm", "long_plus200ppm"), ("minus200ppm", "long_minus200ppm")):
        spread = by_name[name].figures.get("phase_spread_steps")
        if spread is not None:
            print(f"phase_spread_{label}_steps = {spread:.2f}")
    residual = by_name["pj_5mhz"].figures.get("pj_residual_ps")
    if residual is not None:
        print(f"pj_residual_ps = {residual:.1f}")
    left = by_name["crossover"].figures.get("pj_left_at_0p6mhz")
    if left is not None:
        print(f"pj_left_at_0p6mhz = {left:.2f}")
    offsets = [abs(result.figures["centre_offset_ps"]) for result in results if "centre_offset_ps" in result.figures]
    if offsets:
        print(f"train_centre_offset_worst_ps = {max(offsets):.1f}")
    words = by_name["long_0ppm"].figures.get("train_words")
    if words is not None:
        print(f"train_words = {words}")
    print(f"words_simulated = {context.words}")
    print(f"bench_cpu_seconds = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
