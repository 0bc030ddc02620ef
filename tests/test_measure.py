import math
from pathlib import Path

import numpy as np
import pytest

from jeweleye import measure
from jeweleye.measure import MeasureError

CASES = Path(__file__).parent / "cases"
UI = 500e-12


# PRBS7

def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])


def test_prbs7_recurrence_and_start():
    bits = measure.prbs7(200)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    # seven ones in the register give six zeros and then a one
    assert bits[:8].tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_zero_seed_fails():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


# BIT COMPARE

def planted():
    sent = measure.prbs7(300)
    received = sent[17:17 + 250].copy()
    for index in (5, 100, 200):
        received[index] ^= 1
    return sent, received


def test_compare_finds_shift_and_errors():
    sent, received = planted()
    assert measure.compare_bits(sent, received, min_overlap=200) == (17, 3, 250)


def test_compare_reverse_order():
    sent, received = planted()
    assert measure.compare_bits(received, sent, min_overlap=200) == (-17, 3, 250)


def test_compare_prefers_the_first_listed_shift_on_a_tie():
    sent = measure.prbs7(300)
    received = sent[17:17 + 250]
    assert measure.compare_bits(sent, received, shifts=[17 + 127, 17], min_overlap=100) == (144, 0, 156)
    assert measure.compare_bits(sent, received, shifts=[17, 17 + 127], min_overlap=100) == (17, 0, 250)


def test_compare_without_overlap_fails():
    sent, received = planted()
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, received, min_overlap=400)


# EYE

def one_tap_waveform(bits, main, post, rise):
    """NRZ with one post-cursor and linear edges that start at every bit boundary."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    levels = main * symbols + post * np.concatenate(([symbols[0]], symbols[:-1]))
    times, values = [0.0], [levels[0]]
    for k in range(1, levels.size):
        times += [k * UI, k * UI + rise]
        values += [levels[k - 1], levels[k]]
    return np.array(times), np.array(values)


def test_eye_known_answer():
    bits = measure.prbs7(200)
    rise = 0.2 * UI
    t, y = one_tap_waveform(bits, 0.3, 0.1, rise)
    result = measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=UI)

    # zero crossings sit between a half and two thirds of the edge
    assert result["height"] == pytest.approx(0.4, abs=1e-3)
    assert result["width"] == pytest.approx(UI - rise / 6, abs=0.004 * UI)
    assert result["centre"] == pytest.approx(7 / 12 * rise, abs=0.004 * UI)


def test_eye_follows_scale_and_delay():
    bits = measure.prbs7(200)
    t, y = one_tap_waveform(bits, 0.3, 0.1, 0.2 * UI)
    base = measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=UI)
    moved = measure.eye(t + 0.1 * UI, 2 * y, bits[2:-2], t_first=2.5 * UI, ui=UI)
    assert moved["height"] == pytest.approx(2 * base["height"], rel=1e-3)
    assert moved["width"] == pytest.approx(base["width"], abs=0.004 * UI)
    assert moved["centre"] - base["centre"] == pytest.approx(0.1 * UI, abs=0.004 * UI)


def test_eye_closed_fails():
    bits = measure.prbs7(200)
    t, y = one_tap_waveform(bits, 0.1, 0.2, 0.2 * UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=UI)


def test_eye_inverted_bits_fail():
    bits = measure.prbs7(200)
    t, y = one_tap_waveform(bits, 0.3, 0.1, 0.2 * UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, 1 - bits[2:-2], t_first=2.5 * UI, ui=UI)


@pytest.mark.parametrize("offsets", [(0.05, -0.05), (-0.05, 0.05)])
def test_eye_height_ignores_an_offset_in_either_order(offsets):
    bits = measure.prbs7(200)
    t, y = one_tap_waveform(bits, 0.3, 0.1, 0.2 * UI)
    for offset in offsets:
        result = measure.eye(t, y + offset, bits[2:-2], t_first=2.5 * UI, ui=UI)
        assert result["height"] == pytest.approx(0.4, abs=1e-3)


def test_eye_width_shrinks_with_an_offset_of_either_sign():
    bits = measure.prbs7(200)
    rise = 0.2 * UI
    t, y = one_tap_waveform(bits, 0.3, 0.1, rise)
    centred = measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=UI)
    high = measure.eye(t, y + 0.05, bits[2:-2], t_first=2.5 * UI, ui=UI)
    low = measure.eye(t, y - 0.05, bits[2:-2], t_first=2.5 * UI, ui=UI)
    # 50 mV off centre the last entry lands at 3/4 of the edge and the first exit at 3/8
    assert centred["width"] == pytest.approx(UI - rise / 6, abs=0.004 * UI)
    assert high["width"] == pytest.approx(UI - 3 * rise / 8, abs=0.004 * UI)
    assert low["width"] == pytest.approx(high["width"], abs=0.004 * UI)


def split_levels(ones_spread, zeros_spread):
    """Ones at 0.3 and zeros at -0.3, each bit moved by its own spread in a fixed pattern."""
    bits = measure.prbs7(200)
    wobble = np.where(np.arange(bits.size) % 3 == 0, -1.0, 1.0)
    levels = np.where(bits == 1, 0.3 + ones_spread * wobble, -0.3 + zeros_spread * wobble)
    t = np.repeat(np.arange(bits.size + 1) * UI, 2)[1:-1] + np.tile([0.02 * UI, 0], bits.size)
    return bits, t, np.repeat(levels, 2)


@pytest.mark.parametrize("ones_spread, zeros_spread", [(0.1, 0.02), (0.02, 0.1)])
def test_eye_takes_the_worst_of_ones_and_zeros(ones_spread, zeros_spread):
    bits, t, y = split_levels(ones_spread, zeros_spread)
    result = measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=UI)
    assert result["height"] == pytest.approx(0.6 - ones_spread - zeros_spread, abs=1e-6)


def test_eye_inputs_that_must_fail():
    bits = measure.prbs7(200)
    t, y = one_tap_waveform(bits, 0.3, 0.1, 0.2 * UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y[:-1], bits[2:-2], t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t[::-1], y, bits[2:-2], t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t, np.where(t > 50 * UI, np.nan, y), bits[2:-2], t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, np.ones(100, dtype=int), t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, 2 * bits[2:-2], t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, bits[2:6], t_first=2.5 * UI, ui=UI)
    with pytest.raises(MeasureError):
        measure.eye(t, y, bits, t_first=2.5 * UI, ui=UI)  # instants run past the waveform
    with pytest.raises(MeasureError):
        measure.eye(t, y, bits[2:-2], t_first=2.5 * UI, ui=0)


# PULSE RESPONSE

def test_mm_phase_on_asymmetric_triangle():
    # rises over 1 UI and falls over 2, so h(-1) = h(+1) 1/3 UI after the peak
    t = np.linspace(-2, 5, 7001) * UI
    pulse = np.interp(t, [0, UI, 3 * UI], [0, 1, 0])
    instant, cursor = measure.mm_phase(t, pulse, UI)
    assert instant == pytest.approx(4 / 3 * UI, abs=1e-3 * UI)
    assert cursor == pytest.approx(5 / 6, abs=1e-3)


def test_step_delay_of_rc():
    tau = 200e-12
    t = np.linspace(0, 5e-9, 5001)
    y = np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / tau), 0.0)
    assert measure.step_delay(t, y, 1e-9, final=1.0) == pytest.approx(tau * math.log(2), rel=1e-3)


# LATENCY AND ENERGY

def test_latency_known_delay():
    flight = 1.3e-9
    edge = 4e-9 + 32 * UI + flight + 41 * UI
    assert measure.latency(edge, 32, 4e-9, flight, UI) == pytest.approx(41)


@pytest.mark.parametrize("step_at", [1e-9, 9e-9])
def test_mean_power_ignores_a_step_outside_its_window(step_at):
    t = np.linspace(0, 10e-9, 10001)
    window = (2e-9, 8e-9)
    current = np.where(t < step_at, 1e-3, 5e-3)
    inside = 1e-3 if step_at > window[1] else 5e-3
    assert measure.mean_power(t, current, 1.8, *window) == pytest.approx(1.8 * inside, rel=1e-6)


def test_mean_power_window_outside_the_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones_like(t), 1.8, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones_like(t), 1.8, 6e-9, 5e-9)


def test_mean_power_of_known_current():
    t = np.linspace(0, 10e-9, 10001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.mean_power(t, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-4)
    assert measure.mean_power(t, current, 1.8, 0, 5e-9) == pytest.approx(3.6e-3, rel=1e-4)


# WAVEFORM FILES

def test_read_wrdata():
    wave = measure.read_wrdata(CASES / "wave_good.txt")
    assert wave["v(a)"].tolist() == [0.0, 0.5, 1.0]
    assert wave["time"][-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("name", ["missing.txt", "wave_garbled.txt", "wave_truncated.txt", "wave_backwards.txt"])
def test_read_wrdata_rejects(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


# PHASE SPREAD

def settling_edges(start_phase, step, tau, count=60):
    """Rising edges one period apart whose phase from ck0 decays from start_phase + step to start_phase."""
    n = np.arange(count)
    phase = start_phase + step * np.exp(-n * measure.PERIOD / tau)
    return measure.ck0_edge(20 + n) + phase


def test_phase_spread_known_answer():
    # 20 ps left after the step, against a median within 0.02 ps of the settled phase
    edges = settling_edges(300e-12, 20e-12, 2e-9)
    assert measure.phase_spread(edges) == pytest.approx(20e-12, abs=0.05e-12)
    assert measure.phase_spread(edges[8:]) == pytest.approx(20e-12 * np.exp(-4), abs=0.05e-12)


def test_phase_spread_is_the_same_for_a_step_either_way():
    up, down = settling_edges(300e-12, 20e-12, 2e-9), settling_edges(300e-12, -20e-12, 2e-9)
    assert measure.phase_spread(up) == pytest.approx(measure.phase_spread(down), abs=1e-15)
    assert measure.phase_spread(up[::-1]) == pytest.approx(measure.phase_spread(up), abs=1e-15)


def test_phase_spread_across_the_wrap():
    edges = settling_edges(measure.PERIOD - 3e-12, 8e-12, 2e-9)
    assert measure.phase_spread(edges) == pytest.approx(8e-12, abs=0.05e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, float("nan")]])
def test_phase_spread_refuses_too_few_edges(edges):
    with pytest.raises(MeasureError):
        measure.phase_spread(edges)
