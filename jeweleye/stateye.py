import math
from dataclasses import dataclass

import numpy as np

from jeweleye import measure

UI = 500e-12
CROSSING_POINTS = 1001  # across the UI searched for each edge


class EyeError(ValueError):
    pass


# PULSE RESPONSE

@dataclass
class Pulse:
    """Slicer-input voltage of one isolated +1 symbol launched at t = 0."""

    dt: float
    t0: float
    v: np.ndarray

    def __post_init__(self):
        self.v = np.asarray(self.v, float)
        if not (isinstance(self.dt, (int, float)) and isinstance(self.t0, (int, float))):
            raise EyeError("a pulse needs numbers for dt and t0")
        if not self.dt > 0 or not math.isfinite(self.t0):
            raise EyeError(f"a pulse needs a positive dt and a finite t0, got {self.dt!r} and {self.t0!r}")
        if self.v.ndim != 1 or self.v.size < 4 or not np.all(np.isfinite(self.v)):
            raise EyeError("a pulse needs at least four finite samples")
        if self.v.max() <= 0:
            raise EyeError("the pulse never goes positive")

    @classmethod
    def from_table(cls, table):
        try:
            return cls(dt=table["dt"], t0=table["t0"], v=table["v"])
        except (KeyError, TypeError) as error:
            raise EyeError(f"pulse table lacks dt, t0 or v: {error}") from None

    @property
    def time(self):
        return self.t0 + self.dt * np.arange(self.v.size)

    @property
    def end(self):
        return self.t0 + self.dt * (self.v.size - 1)

    def at(self, times):
        """p(t), zero outside the run."""
        return np.interp(times, self.time, self.v, left=0.0, right=0.0)

    def peak(self):
        return float(self.time[int(np.argmax(self.v))])


def symbols(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("a bit pattern is a list of at least two zeros and ones")
    return 2.0 * bits - 1.0


def taps(pulse, low, high, ui):
    """Cursor indices k for which p(t + k UI) can be nonzero with t in [low, high]."""
    return np.arange(math.floor((pulse.t0 - high) / ui), math.ceil((pulse.end - low) / ui) + 1)


# CURSORS AND THE MM POINT

def cursors(pulse, phase, ui=UI, pre=1, post=1):
    """h(k) = p(phase + k UI) for k from -pre to post."""
    k = np.arange(-pre, post + 1)
    return dict(zip(k.tolist(), pulse.at(phase + k * ui).tolist()))


def mm_zero(pulse, ui=UI):
    """Phase where h(-1) = h(+1), the point where the Mueller-Muller vote averages to zero.

    Searched within half a UI of the peak, and the root nearest the peak is taken.
    """
    peak = pulse.peak()
    grid = np.linspace(peak - ui / 2, peak + ui / 2, 2001)
    difference = pulse.at(grid - ui) - pulse.at(grid + ui)
    roots = measure.crossings(grid, difference, 0.0)
    if roots.size == 0:
        raise EyeError("h(-1) and h(+1) never meet within half a UI of the pulse peak")
    return float(roots[np.argmin(np.abs(roots - peak))])


# SUPERPOSITION OVER A REPEATING PATTERN

def samples(pulse, bits, phase, ui=UI):
    """y at phase + n UI for every bit n of a repeating pattern, y = sum_k a(n - k) p(phase + k UI)."""
    a = symbols(bits)
    k = taps(pulse, phase, phase, ui)
    h = pulse.at(phase + k * ui)
    n = np.arange(a.size)
    return a[(n[:, None] - k[None, :]) % a.size] @ h


def inner_height(pulse, bits, phase, ui=UI):
    """Lowest one less highest zero at one phase; negative when the eye is closed there."""
    a = symbols(bits)
    if a.min() == a.max():
        raise EyeError("an eye needs both ones and zeros")
    y = samples(pulse, bits, phase, ui)
    return float(y[a > 0].min() - y[a < 0].max())


def data_levels(pulse, bits, phase, ui=UI):
    """Mean, smallest and largest slicer input where d = +1."""
    a = symbols(bits)
    if a.max() < 0:
        raise EyeError("the pattern holds no ones")
    y = samples(pulse, bits, phase, ui)[a > 0]
    return {"mean": float(y.mean()), "smallest": float(y.min()), "largest": float(y.max())}


# EDGES

def edge_crossings(pulse, bits, ui=UI, memory=7):
    """Zero crossing of every edge of a repeating pattern, as a time from the launch of the bit after it.

    Returns the edge patterns (memory bits and the new one) and the crossing times. The
    crossing nearest the middle of the two bits' peaks is taken where ISI makes several.
    """
    a = symbols(bits)
    edges = np.nonzero(a != np.roll(a, 1))[0]
    if edges.size == 0:
        raise EyeError("the bit pattern has no edges")
    peak = pulse.peak()
    grid = np.linspace(peak - ui, peak, CROSSING_POINTS)
    k = taps(pulse, grid[0], grid[-1], ui)
    response = pulse.at(grid[None, :] + k[:, None] * ui)
    waveforms = a[(edges[:, None] - k[None, :]) % a.size] @ response

    times = np.empty(edges.size)
    for row, (n, y) in enumerate(zip(edges, waveforms)):
        found = measure.crossings(grid, y, 0.0, rising=bool(a[n] > 0))
        if found.size == 0:
            raise EyeError(f"the edge into bit {n} never crosses zero between the two bits")
        times[row] = found[np.argmin(np.abs(found - (peak - ui / 2)))]
    bits = np.asarray(bits, dtype=int)
    patterns = [tuple(bits[(n - memory + np.arange(memory + 1)) % bits.size].tolist()) for n in edges]
    return patterns, times


def frame(pulse, instant, ui=UI):
    """A sampling instant taken modulo one UI, placed within half a UI of the pulse peak."""
    peak = pulse.peak()
    return peak + ((instant - peak + ui / 2) % ui) - ui / 2
