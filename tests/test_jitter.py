import math

import numpy as np
import pytest

from jeweleye import jitter
from jeweleye.jitter import JitterError

UI = 500e-12
PS = 1e-12


def support(distribution, floor=1e-9):
    return distribution.times[distribution.mass > floor]


def local_maxima(distribution):
    mass = distribution.mass
    inside = np.nonzero((mass[1:-1] > mass[:-2]) & (mass[1:-1] >= mass[2:]))[0] + 1
    return distribution.times[inside]


# DUTY-CYCLE DISTORTION

def test_sixty_percent_duty_gives_two_lines_a_fifth_of_a_ui_apart():
    width = jitter.dcd_from_duty(0.6, UI)
    found = support(jitter.dual_dirac(width))
    assert found.size == 2
    assert found[1] - found[0] == pytest.approx(0.2 * UI, abs=0.01 * PS)
    assert found.sum() == pytest.approx(0.0, abs=0.01 * PS)


def test_duty_below_half_gives_the_opposite_sign():
    assert jitter.dcd_from_duty(0.4, UI) == pytest.approx(-0.2 * UI)
    assert jitter.dcd_from_duty(0.5, UI) == pytest.approx(0.0)


def test_dcd_from_the_two_decision_instants():
    even = 120 * PS
    assert jitter.dcd_from_instants(even, even + UI + 20 * PS, UI) == pytest.approx(20 * PS)
    assert jitter.dcd_from_instants(even, even + UI - 20 * PS, UI) == pytest.approx(-20 * PS)
    # a whole period later is the same instant
    assert jitter.dcd_from_instants(even, even + 3 * UI + 20 * PS, UI) == pytest.approx(20 * PS)


@pytest.mark.parametrize("duty", [0.0, 1.0, 1.2, -0.1, float("nan")])
def test_impossible_duty_fails(duty):
    with pytest.raises(JitterError):
        jitter.dcd_from_duty(duty, UI)


# INTERSYMBOL INTERFERENCE

@pytest.mark.parametrize("memory", [2, 3, 6])
def test_repeating_0011101_has_four_edge_patterns_of_a_quarter(memory):
    found = jitter.edge_patterns([0, 0, 1, 1, 1, 0, 1], memory)
    assert len(found) == 4
    assert all(probability == pytest.approx(0.25) for probability in found.values())


def test_edge_patterns_that_repeat_weigh_more():
    # repeating 010100: the fall after 01 comes twice among four edges
    found = jitter.edge_patterns([0, 1, 0, 1, 0, 0], 2)
    assert found[(0, 1, 0)] == pytest.approx(1 / 2)
    assert found[(0, 0, 1)] == pytest.approx(1 / 4)
    assert found[(1, 0, 1)] == pytest.approx(1 / 4)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_isi_lines_weighted_by_pattern_probability(order):
    patterns = [("a",), ("a",), ("b",)]
    crossings = [10 * PS, 10 * PS, 30 * PS]
    lines = jitter.isi([patterns[i] for i in order], [crossings[i] for i in order])
    assert lines.mass[np.argmin(abs(lines.times - 10 * PS))] == pytest.approx(2 / 3)
    assert lines.mass[np.argmin(abs(lines.times - 30 * PS))] == pytest.approx(1 / 3)
    assert lines.mean() == pytest.approx(50 / 3 * PS)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [0, 1, 2, 1], [1], []])
def test_pattern_without_edges_or_garbled_fails(bits):
    with pytest.raises(JitterError):
        jitter.edge_patterns(bits, 2)


def test_isi_with_missing_crossing_fails():
    with pytest.raises(JitterError):
        jitter.isi([(0, 1), (1, 0)], [10 * PS])


# PERIODIC AND RANDOM JITTER

def test_rj_with_pj_gives_a_double_peak_near_half_the_pj():
    total = jitter.convolve(jitter.gaussian(10 * PS), jitter.arcsine(100 * PS))
    peaks = local_maxima(total)
    assert peaks.size == 2
    assert peaks[0] == pytest.approx(-peaks[1], abs=0.3 * PS)
    assert 40 * PS < peaks[1] < 50 * PS
    middle = total.mass[np.argmin(abs(total.times))]
    assert middle < 0.8 * total.mass.max()


def test_arcsine_alone_is_bounded_by_half_its_peak_to_peak():
    found = support(jitter.arcsine(40 * PS), floor=0)
    assert found.min() == pytest.approx(-20 * PS, abs=jitter.STEP)
    assert found.max() == pytest.approx(20 * PS, abs=jitter.STEP)
    assert jitter.arcsine(40 * PS).rms() == pytest.approx(20 * PS / math.sqrt(2), rel=0.02)


def test_gaussian_has_its_sigma():
    assert jitter.gaussian(10 * PS).rms() == pytest.approx(10 * PS, rel=1e-3)


def test_gaussian_alone_reaches_1e12_at_7_03_sigma():
    sigma = 10 * PS
    left, right = jitter.opening(jitter.gaussian(sigma), UI)
    assert left / sigma == pytest.approx(7.034, abs=0.01)
    assert (UI - right) / sigma == pytest.approx(7.034, abs=0.01)


@pytest.mark.parametrize("value", [-1 * PS, float("nan"), float("inf")])
def test_bad_jitter_amounts_fail(value):
    with pytest.raises(JitterError):
        jitter.gaussian(value)
    with pytest.raises(JitterError):
        jitter.arcsine(value)


# INTERPOLATOR AND MEASURED SPREAD

def test_inl_of_a_sine_bow_across_the_wrap():
    period = 2 * UI
    codes = np.arange(128)
    phase = 300 * PS + codes * period / 128 + 3 * PS * np.sin(2 * np.pi * codes / 128)
    found = jitter.interpolator_inl(phase % period, period)
    assert found[32] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert found[96] == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert jitter.inl(phase % period, period).rms() == pytest.approx(3 * PS / math.sqrt(2), rel=0.02)


def test_inl_with_a_missing_code_value_fails():
    edges = np.linspace(0, 990 * PS, 128)
    edges[5] = np.nan
    with pytest.raises(JitterError):
        jitter.interpolator_inl(edges, 2 * UI)


def test_mirrored_spread_reverses_its_skew():
    spread = jitter.histogram(np.array([0, 0, 0, 30]) * PS)
    assert spread.mean() == pytest.approx(0, abs=1e-3 * PS)
    assert spread.times[np.argmax(spread.mass)] == pytest.approx(-7.5 * PS)
    assert spread.mirrored().times[np.argmax(spread.mirrored().mass)] == pytest.approx(7.5 * PS)


def test_histogram_of_one_sample_fails():
    with pytest.raises(JitterError):
        jitter.histogram([1 * PS])


# BATHTUB AND MARGIN

def test_lines_shift_the_bathtub_by_their_own_offset():
    edge = jitter.convolve(jitter.lines([40 * PS], [1.0]), jitter.gaussian(10 * PS))
    left, right = jitter.opening(edge, UI)
    assert left == pytest.approx(40 * PS + 70.34 * PS, abs=0.2 * PS)
    assert right == pytest.approx(40 * PS + UI - 70.34 * PS, abs=0.2 * PS)
    assert jitter.centre(edge, UI) == pytest.approx(40 * PS + UI / 2, abs=0.2 * PS)


@pytest.mark.parametrize("phase, expected", [(150 * PS, 150 - 70.34), (400 * PS, 500 - 70.34 - 400)])
def test_margin_takes_the_nearer_side(phase, expected):
    margin = jitter.timing_margin(jitter.gaussian(10 * PS), UI, phase)
    assert margin == pytest.approx(expected * PS, abs=0.2 * PS)


def test_closed_bathtub_fails():
    with pytest.raises(JitterError):
        jitter.opening(jitter.gaussian(60 * PS), UI)


def test_terms_on_different_grids_fail():
    with pytest.raises(JitterError):
        jitter.convolve(jitter.gaussian(10 * PS), jitter.gaussian(10 * PS, step=0.5 * PS))
