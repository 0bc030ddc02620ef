import math
import sys
from pathlib import Path

import numpy as np

from jeweleye.constants import CK0_DELAY, EDGE, PERIOD

PRBS7_SEED = 0x7F  # all seven register bits set
PRBS7_PERIOD = 127


class MeasureError(RuntimeError):
    pass


# PRBS7

def prbs7(count, seed=PRBS7_SEED):
    """Bits of x^7 + x^6 + 1, where bit n is bit n-6 xor bit n-7.

    The register holds the last seven bits with the newest in bit 0, so
    the default seed makes the stream start as if seven ones had been sent.
    """
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("a PRBS7 register of zero never leaves zero")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


# BIT COMPARE

def compare_bits(sent, received, shifts=None, min_overlap=None):
    """Align received[i] with sent[i + shift] and count the differing bits.

    Candidate shifts are tried in the order given and the first with the
    lowest error ratio wins, so the caller can put the physically likely
    ones first.  Returns (shift, errors, compared).
    """
    sent = np.asarray(sent, dtype=np.int8)
    received = np.asarray(received, dtype=np.int8)
    if sent.size == 0 or received.size == 0:
        raise MeasureError("no bits to compare")
    if shifts is None:
        shifts = range(-(received.size - 1), sent.size)
    if min_overlap is None:
        min_overlap = min(sent.size, received.size) // 2

    best = None
    for shift in shifts:
        first = max(0, -shift)
        last = min(received.size, sent.size - shift)
        compared = last - first
        if compared < max(min_overlap, 1):
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + shift:last + shift]))
        if best is None or errors * best[2] < best[1] * compared:
            best = (shift, errors, compared)
    if best is None:
        raise MeasureError("no shift leaves enough overlapping bits to compare")
    return best


# WAVEFORMS

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds no data")

    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"waveform file {path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"waveform file {path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")

    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform file {path} has time running backwards")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


def crossings(t, y, level=0.0, rising=None):
    """Times where y passes level, by linear interpolation."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    y0, y1 = y[index] - level, y[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * y0 / (y0 - y1)


def first_crossing(t, y, level, after=-math.inf, rising=True):
    times = crossings(t, y, level, rising)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(times[0])


def sample(t, y, times):
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(times, t, y)


# EYE

def eye(t, y, bits, t_first, ui, step=None):
    """Inner eye of y around 0 for bits whose nominal sampling instants are t_first + k*ui.

    Phases are searched over two UI so that an eye centred away from the
    nominal instant is still found whole.  Returns the height, the width of
    the region where every one lies above 0 and every zero below, and the
    centre of that region as a phase from the nominal instant.
    """
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("an eye needs times and values of equal length")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(y)):
        raise MeasureError("an eye needs increasing times and finite values")
    if not ui > 0:
        raise MeasureError("the unit interval must be positive")
    bits = np.asarray(bits)
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    bits = bits.astype(np.int8)
    if bits.size < 8:
        raise MeasureError("too few bits for an eye")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    step = step or ui / 500
    phases = np.arange(-ui, ui, step)
    instants = t_first + np.arange(bits.size) * ui
    ones, zeros = bits == 1, bits == 0

    lowest_one = np.empty(phases.size)
    highest_zero = np.empty(phases.size)
    for n, phase in enumerate(phases):
        values = sample(t, y, instants + phase)
        lowest_one[n] = values[ones].min()
        highest_zero[n] = values[zeros].max()

    height = lowest_one - highest_zero
    best = int(np.argmax(height))
    if height[best] <= 0:
        raise MeasureError("the eye is closed at every phase")

    margin = np.minimum(lowest_one, -highest_zero)
    if margin[best] <= 0:
        raise MeasureError("the eye does not open around 0 V")
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < phases.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise MeasureError("the eye opening reaches the end of the phase search")

    def edge(inside, outside):
        m0, m1 = margin[inside], margin[outside]
        return phases[inside] + (phases[outside] - phases[inside]) * m0 / (m0 - m1)

    opening = (edge(left, left - 1), edge(right, right + 1))
    return {
        "height": float(height[best]),
        "height_phase": float(phases[best]),
        "width": float(opening[1] - opening[0]),
        "centre": float(0.5 * (opening[0] + opening[1])),
        "opening": opening,
    }


# PULSE RESPONSE

def mm_phase(t, pulse, ui):
    """Sampling instant where the first pre- and post-cursors of a pulse response are equal.

    Searched within half a UI of the peak.  Returns (instant, main cursor).
    """
    peak = float(t[int(np.argmax(pulse))])
    grid = np.linspace(peak - ui / 2, peak + ui / 2, 1001)
    difference = sample(t, pulse, grid - ui) - sample(t, pulse, grid + ui)
    roots = crossings(grid, difference, 0.0)
    if roots.size == 0:
        raise MeasureError("pre- and post-cursor never meet near the pulse peak")
    instant = float(roots[np.argmin(np.abs(roots - peak))])
    return instant, float(sample(t, pulse, [instant])[0])


def step_delay(t, y, t_launch, final=None):
    """Time from launch to the step reaching half its final value."""
    if final is None:
        final = float(y[-1])
    initial = float(sample(t, y, [t_launch])[0])
    middle = 0.5 * (initial + final)
    return first_crossing(t, y, middle, after=t_launch, rising=final > initial) - t_launch


# LATENCY AND ENERGY

def latency(edge_time, first_bit, t_launch, flight, ui):
    """UI from the first bit of a word at the pad to the word-clock edge that first holds it."""
    return (edge_time - (t_launch + first_bit * ui + flight)) / ui


def mean_power(t, current, voltage, t_start, t_stop):
    """Mean of voltage * current between two instants, by the trapezoidal rule."""
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError("power window outside the waveform")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    return voltage * float(np.trapezoid(values, times)) / (t_stop - t_start)


# CLOCKS AND DECISIONS

DECISION_HOLD = 0.6e-9  # a decision is read this long after its clock edge


def clock_edges(wave, name, vdd, after=0.0):
    edges = crossings(wave["time"], wave[name], vdd / 2, rising=True)
    return edges[edges > after]


def decisions(wave, clock, output, vdd, after, before=None):
    """Edge times of a slicer clock and the decision held 0.6 ns after each edge."""
    before = wave["time"][-1] - 0.7e-9 if before is None else before
    edges = clock_edges(wave, clock, vdd, after)
    edges = edges[edges < before]
    held = sample(wave["time"], wave[output], edges + DECISION_HOLD) > vdd / 2
    return edges, held.astype(int)


def ck0_edge(n):
    return CK0_DELAY + EDGE / 2 + n * PERIOD


def phase_from_ck0(t):
    return (t - ck0_edge(0)) % PERIOD


def wrap_phase(x, period=PERIOD):
    return (x + period / 2) % period - period / 2


def phase_spread(edges, period=PERIOD):
    """Largest distance of an edge's phase from ck0 to the median phase of all of them, wrapped."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("a phase spread needs two clock edges or more")
    offsets = wrap_phase(phase_from_ck0(edges) - phase_from_ck0(edges[0]), period)
    return float(np.abs(offsets - np.median(offsets)).max())


# DECISION INSTANT

def pulse_crossings(wave, after):
    rises = crossings(wave["time"], wave["y"], 0.0, rising=True)
    falls = crossings(wave["time"], wave["y"], 0.0, rising=False)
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
        raise MeasureError("no decision of the sweep flips, so the decision instant is unknown")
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
        raise MeasureError(f"decision instant known only within {1e12 * spread:.1f} ps")
    return float(0.5 * (widest[0] + widest[-1])), spread
