import math
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

STEP = 0.25e-12  # time grid of every jitter term
BER_TARGET = 1e-12
GAUSSIAN_SPAN = 9.0  # sigmas kept either side

# The terms follow "Jitter Models for the Design and Test of Gbps-Speed Serial Interconnects",
# section by section as named in each docstring.

# Every bit boundary is taken as a transition, so the bathtub of one edge is the tail
# probability itself. That is about twice PRBS7's error rate (64 transitions in 127 bits)
# and gives the customary Q of 7.03 at 1e-12.
TRANSITION_DENSITY = 1.0


class JitterError(ValueError):
    pass


# DISTRIBUTIONS ON THE TIME GRID

@dataclass
class Distribution:
    """Probability mass at times (start + i) * step."""

    start: int
    mass: np.ndarray
    step: float = STEP

    @property
    def times(self):
        return (self.start + np.arange(self.mass.size)) * self.step

    def mean(self):
        return float(np.dot(self.times, self.mass) / self.mass.sum())

    def rms(self):
        centred = self.times - self.mean()
        return float(np.sqrt(np.dot(centred**2, self.mass) / self.mass.sum()))

    def mirrored(self):
        return Distribution(-(self.start + self.mass.size - 1), self.mass[::-1].copy(), self.step)


def checked_step(step):
    if not step > 0:
        raise JitterError(f"the time step must be positive, got {step!r}")
    return step


def delta(step=STEP):
    return Distribution(0, np.ones(1), checked_step(step))


def lines(times, weights, step=STEP):
    """Dirac lines, each split between its two neighbouring grid points so that its mean is kept."""
    step = checked_step(step)
    times = np.atleast_1d(np.asarray(times, float))
    weights = np.atleast_1d(np.asarray(weights, float))
    if times.size == 0 or times.shape != weights.shape:
        raise JitterError("lines need one weight for each time, and at least one line")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(weights))) or np.any(weights < 0):
        raise JitterError("line times and weights must be finite and weights not negative")
    if weights.sum() <= 0:
        raise JitterError("the lines carry no probability")

    position = np.round(times / step, 6)
    low = np.floor(position).astype(int)
    upper = position - low
    start = int(low.min())
    mass = np.zeros(int(low.max()) - start + 2)
    np.add.at(mass, low - start, weights * (1 - upper))
    np.add.at(mass, low - start + 1, weights * upper)
    return trimmed(Distribution(start, mass / weights.sum(), step))


def trimmed(distribution):
    nonzero = np.nonzero(distribution.mass)[0]
    first, last = nonzero[0], nonzero[-1]
    return Distribution(distribution.start + first, distribution.mass[first:last + 1], distribution.step)


def convolve(*terms):
    """TJ = RJ * DJ, section "Total jitter"."""
    if not terms:
        raise JitterError("nothing to convolve")
    step = terms[0].step
    if any(not math.isclose(term.step, step) for term in terms):
        raise JitterError("jitter terms are on different time grids")
    result = terms[0]
    for term in terms[1:]:
        mass = np.clip(np.convolve(result.mass, term.mass), 0, None)
        result = Distribution(result.start + term.start, mass, step)
    return result


# RANDOM JITTER

def gaussian(sigma, step=STEP):
    """J(x) = exp(-x^2 / 2 sigma^2) / (sigma sqrt(2 pi)), integrated over each grid cell.

    Section "Modeling random jitter".
    """
    step = checked_step(step)
    if not sigma >= 0 or not math.isfinite(sigma):
        raise JitterError(f"RJ sigma must be finite and not negative, got {sigma!r}")
    if sigma == 0:
        return delta(step)
    half = int(math.ceil(GAUSSIAN_SPAN * sigma / step))
    centre = np.arange(-half, half + 1) * step
    low, high = (centre - step / 2) / sigma, (centre + step / 2) / sigma

    # Each side is taken from its own tail, so that cells near 1e-12 keep their precision.
    mass = np.where(centre < 0, ndtr(high) - ndtr(low), ndtr(-low) - ndtr(-high))
    return Distribution(-half, mass / mass.sum(), step)


# DUTY-CYCLE DISTORTION

def dcd_from_duty(duty, ui):
    """Peak-to-peak DCD of a half-rate clock: the odd instant moves by (2 duty - 1) UI."""
    if not 0 < duty < 1:
        raise JitterError(f"duty cycle must lie between 0 and 1, got {duty!r}")
    return (2 * duty - 1) * ui


def dcd_from_instants(even, odd, ui):
    """Odd decision instant less the even one, less one UI, wrapped into one UI."""
    return (odd - even - ui + ui / 2) % ui - ui / 2


def dual_dirac(width, step=STEP):
    """J(x) = [d(x - W/2) + d(x + W/2)] / 2, section "Duty-cycle distortion model"."""
    width = abs(width)
    return lines([-width / 2, width / 2], [0.5, 0.5], step)


# INTERSYMBOL INTERFERENCE

def edge_patterns(bits, memory):
    """Probability of each edge pattern of a repeating bit pattern.

    An edge pattern is the memory bits before an edge followed by the bit after it.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise JitterError("a bit pattern is a list of at least two zeros and ones")
    if memory < 1:
        raise JitterError("an edge pattern needs at least one bit before the edge")
    counts = {}
    for n in range(bits.size):
        if bits[n] != bits[n - 1]:
            key = tuple(bits[(n - memory + np.arange(memory + 1)) % bits.size].tolist())
            counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise JitterError("the bit pattern has no edges")
    total = sum(counts.values())
    return {key: count / total for key, count in counts.items()}


def isi(patterns, crossings, step=STEP):
    """J(x) = sum_i P_i d(x - x_i), with x_i the mean crossing time of edge pattern i.

    Section "Intersymbol interference model".
    """
    if len(patterns) != len(crossings) or not len(patterns):
        raise JitterError("ISI needs one crossing time for each edge")
    grouped = {}
    for key, time in zip(patterns, crossings):
        grouped.setdefault(key, []).append(time)
    probability = np.array([len(times) for times in grouped.values()], float) / len(patterns)
    times = np.array([np.mean(times) for times in grouped.values()])
    return lines(times, probability, step)


# PERIODIC JITTER

def arcsine(peak_to_peak, step=STEP):
    """J(x) = 1 / (pi sqrt(A^2 - x^2)) for |x| < A, integrated over each grid cell.

    Section "Periodic jitter model", with A half the peak-to-peak.
    """
    step = checked_step(step)
    if not peak_to_peak >= 0 or not math.isfinite(peak_to_peak):
        raise JitterError(f"PJ must be finite and not negative, got {peak_to_peak!r}")
    amplitude = peak_to_peak / 2
    if amplitude < step:
        return lines([-amplitude, amplitude], [0.5, 0.5], step)
    half = int(math.ceil(amplitude / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step
    cumulative = 0.5 + np.arcsin(np.clip(edges / amplitude, -1, 1)) / np.pi
    return Distribution(-half, np.diff(cumulative), step)


# INTERPOLATOR AND CDR

def interpolator_inl(edges, period):
    """Phase of each pi code less the ideal staircase of period / codes a step.

    The slope is fixed rather than fitted because the codes wrap: code 0 follows the last
    code one period on, so a fitted slope would take up part of any bow.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
        raise JitterError("the interpolator needs a finite phase for every code")
    phase = np.unwrap(edges * 2 * np.pi / period) * period / (2 * np.pi)
    step = period / edges.size
    if abs(phase[-1] + step - phase[0] - period) > period / 4:
        raise JitterError("the interpolator phase does not advance one period over its codes")
    deviation = phase - step * np.arange(edges.size)
    return deviation - deviation.mean()


def inl(edges, period, step=STEP):
    """Every code equally likely, as the code walks through all of them at a frequency offset.

    The lines are offsets of the sampling instant, so an edge distribution takes them mirrored.
    """
    deviation = interpolator_inl(edges, period)
    return lines(deviation, np.ones(deviation.size), step)


def histogram(samples, step=STEP):
    """Measured spread about its own mean, one line a sample."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise JitterError("a measured spread needs at least two finite samples")
    return lines(samples - samples.mean(), np.ones(samples.size), step)


# BATHTUB

def bathtub(edge, ui, density=TRANSITION_DENSITY):
    """BER over the sampling phase for one bit whose left edge is distributed as edge.

    The right edge is the same distribution one UI later. An error follows when the left
    edge comes after the sampling instant or the right edge before it, as in section "Jitter
    probability density functions and bit error rate". Phases fall on the boundaries between
    grid cells.
    """
    shift = ui / edge.step
    if abs(shift - round(shift)) > 1e-6:
        raise JitterError("the UI must be a whole number of grid steps")
    shift = int(round(shift))
    start = edge.start
    stop = edge.start + edge.mass.size + shift
    phases = (np.arange(start, stop) + 0.5) * edge.step

    mass = np.zeros(phases.size)
    mass[:edge.mass.size] = edge.mass
    late_left = np.concatenate((np.cumsum(mass[::-1])[::-1][1:], [0.0]))
    early_right = np.cumsum(np.roll(mass, shift))
    return phases, density * (late_left + early_right)


def opening(edge, ui, target=BER_TARGET):
    """The two phases where the bathtub falls to the target, interpolated in log BER."""
    phases, ber = bathtub(edge, ui)
    below = ber <= target
    if not below.any():
        raise JitterError(f"the bathtub never reaches {target:g}: the eye is closed")
    first, last = np.nonzero(below)[0][[0, -1]]
    if not below[first:last + 1].all():
        raise JitterError(f"the bathtub reaches {target:g} in more than one region")

    def crossing(inside, outside):
        low, high = np.log10(max(ber[inside], 1e-300)), np.log10(ber[outside])
        fraction = (np.log10(target) - low) / (high - low)
        return phases[inside] + (phases[outside] - phases[inside]) * fraction

    return crossing(first, first - 1), crossing(last, last + 1)


def centre(edge, ui, target=BER_TARGET):
    left, right = opening(edge, ui, target)
    return 0.5 * (left + right)


def timing_margin(edge, ui, phase, target=BER_TARGET):
    """Smaller distance from the mean sampling phase to the two target points, in seconds."""
    left, right = opening(edge, ui, target)
    return min(phase - left, right - phase)

