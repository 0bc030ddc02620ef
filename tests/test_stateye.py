import numpy as np
import pytest

from jeweleye import jitter, measure, stateye
from jeweleye.stateye import EyeError, Pulse

UI = 500e-12
PS = 1e-12
DT = 1e-12
PEAK = 2e-9  # main cursor of the test pulses


def cursor_pulse(pre, main, post, delay=0.0):
    """Straight lines between h(-1), h(0) and h(+1), zero two UI either side of the peak."""
    corners = PEAK + delay + np.array([-2, -1, 0, 1, 2]) * UI
    t0 = 0.0
    time = t0 + DT * np.arange(int(4.5e-9 / DT))
    return Pulse(dt=DT, t0=t0, v=np.interp(time, corners, [0, pre, main, post, 0]))


PRBS7 = measure.prbs7(127)


# CURSORS AND MM POINT

def test_cursors_read_back():
    found = stateye.cursors(cursor_pulse(0.02, 0.3, 0.1), PEAK)
    assert found == pytest.approx({-1: 0.02, 0: 0.3, 1: 0.1})


@pytest.mark.parametrize("pre, post, sign", [(0.02, 0.1, 1), (0.1, 0.02, -1)])
def test_mm_zero_of_known_cursors(pre, post, sign):
    # with straight lines between cursors, h(-1) = h(+1) at 0.08 / 0.38 UI from the peak
    zero = stateye.mm_zero(cursor_pulse(pre, 0.3, post))
    assert zero - PEAK == pytest.approx(sign * 0.08 / 0.38 * UI, abs=0.5 * PS)


def test_mm_zero_of_a_symmetric_pulse_is_its_peak():
    assert stateye.mm_zero(cursor_pulse(0.05, 0.3, 0.05)) == pytest.approx(PEAK, abs=0.5 * PS)


def test_mm_zero_follows_a_delay():
    assert stateye.mm_zero(cursor_pulse(0.02, 0.3, 0.1, delay=37 * PS)) - stateye.mm_zero(
        cursor_pulse(0.02, 0.3, 0.1)) == pytest.approx(37 * PS, abs=0.5 * PS)


# EYE AND DATA LEVELS

@pytest.mark.parametrize("pre, post", [(0.02, 0.1), (0.1, 0.02)])
def test_prbs7_eye_height_of_known_cursors(pre, post):
    # PRBS7 holds every three-bit pattern, so the worst one and zero are h0 -+ (|h-1| + |h+1|)
    height = stateye.inner_height(cursor_pulse(pre, 0.3, post), PRBS7, PEAK)
    assert height == pytest.approx(2 * (0.3 - 0.12), abs=1e-6)


def test_eye_height_with_a_negative_post_cursor():
    height = stateye.inner_height(cursor_pulse(0.0, 0.3, -0.05), PRBS7, PEAK)
    assert height == pytest.approx(2 * (0.3 - 0.05), abs=1e-6)


def test_eye_closes_away_from_the_peak():
    pulse = cursor_pulse(0.02, 0.3, 0.1)
    assert stateye.inner_height(pulse, PRBS7, PEAK + 0.45 * UI) < stateye.inner_height(pulse, PRBS7, PEAK)


@pytest.mark.parametrize("pre, post", [(0.02, 0.1), (0.1, 0.02)])
def test_data_levels_of_known_cursors(pre, post):
    found = stateye.data_levels(cursor_pulse(pre, 0.3, post), PRBS7, PEAK)
    assert found["smallest"] == pytest.approx(0.3 - 0.12, abs=1e-6)
    assert found["largest"] == pytest.approx(0.3 + 0.12, abs=1e-6)
    assert found["mean"] == pytest.approx(0.3, abs=0.01)


def test_samples_superpose_the_pattern():
    pulse = cursor_pulse(0.02, 0.3, 0.1)
    bits = [1, 0, 0, 1, 1, 0]
    y = stateye.samples(pulse, bits, PEAK)
    a = 2 * np.array(bits) - 1
    expected = 0.3 * a + 0.02 * np.roll(a, -1) + 0.1 * np.roll(a, 1)
    assert y == pytest.approx(expected, abs=1e-9)


# EDGES

def test_edges_of_a_triangle_cross_half_a_ui_before_the_peak():
    pulse = cursor_pulse(0.0, 0.3, 0.0)
    patterns, times = stateye.edge_crossings(pulse, [0, 0, 1, 1, 1, 0, 1], memory=2)
    assert len(set(patterns)) == 4
    assert times == pytest.approx(np.full(4, PEAK - UI / 2), abs=0.2 * PS)


def test_post_cursor_delays_the_edge_after_a_run():
    # h(+1) > 0 holds the old level longer after a run of equal bits
    pulse = cursor_pulse(0.0, 0.3, 0.1)
    patterns, times = stateye.edge_crossings(pulse, [0, 0, 1, 1, 1, 0, 1], memory=2)
    crossing = dict(zip(patterns, times))
    assert crossing[(0, 0, 1)] > crossing[(1, 0, 1)]
    assert crossing[(1, 1, 0)] > crossing[(0, 1, 0)]
    assert crossing[(1, 0, 1)] == pytest.approx(PEAK - UI / 2, abs=0.5 * PS)


def test_isi_lines_from_prbs7_edges():
    pulse = cursor_pulse(0.0, 0.3, 0.1)
    patterns, times = stateye.edge_crossings(pulse, PRBS7)
    lines = jitter.isi(patterns, times)
    assert len(patterns) == 64
    assert lines.times[lines.mass > 0].min() == pytest.approx(PEAK - UI / 2, abs=0.5 * PS)


def test_frame_places_an_instant_near_the_peak():
    pulse = cursor_pulse(0.0, 0.3, 0.0)
    assert stateye.frame(pulse, PEAK + 7 * UI + 10 * PS) == pytest.approx(PEAK + 10 * PS)
    assert stateye.frame(pulse, PEAK - 3 * UI - 10 * PS) == pytest.approx(PEAK - 10 * PS)


# GARBLED INPUTS

@pytest.mark.parametrize("table", [
    {"dt": 1e-12, "t0": 0.0},
    {"dt": 0.0, "t0": 0.0, "v": [0, 1, 0, 0]},
    {"dt": 1e-12, "t0": 0.0, "v": [0, float("nan"), 0, 0]},
    {"dt": 1e-12, "t0": 0.0, "v": [0, -1, 0, 0]},
    {"dt": "1p", "t0": 0.0, "v": [0, 1, 0, 0]},
    {"dt": 1e-12, "t0": 0.0, "v": [1, 0]},
])
def test_garbled_pulse_fails(table):
    with pytest.raises(EyeError):
        Pulse.from_table(table)


def test_eye_of_all_ones_fails():
    with pytest.raises(EyeError):
        stateye.inner_height(cursor_pulse(0.0, 0.3, 0.0), [1] * 10, PEAK)


def test_pattern_with_a_two_fails():
    with pytest.raises(EyeError):
        stateye.samples(cursor_pulse(0.0, 0.3, 0.0), [0, 1, 2], PEAK)
