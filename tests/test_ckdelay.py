from pathlib import Path

import numpy as np
import pytest

from jeweleye.ckdelay import (CODE_TIME, PERIOD, START, DelayError, code_delays, crossings, figures, measure,
                              paired_delays, pin_sources, read_waveform)

CASES = Path(__file__).parent / "cases"
RAMP = 40e-12
VDD = 1.8
PHASE = 0.47e-9  # clk rises this long after each whole nanosecond


def clock(t, rises, high):
    """A clock with the given rising edges, each high for its own time, with straight ramps."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, width in zip(rises, high):
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, rise + width - RAMP / 2, rise + width + RAMP / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners_t, corners_v)


def stepped_wave(delay_ev, delay_od, duty_ev=0.5, duty_od=0.5, power=None, resolution=1e-12, drop=None,
                 copy_ev=40e-12, copy_od=40e-12):
    """clk, clkb, the error clocks and the delayed clocks, the code stepping every 2 ns from START.

    A delayed edge takes the delay of the code in force when its source edge rises. drop removes
    the clk_d pulse that follows the clk edge nearest that instant.
    """
    count = len(delay_ev)
    stop = START + count * CODE_TIME
    t = np.arange(0.0, stop + 2e-9, resolution)
    rises = np.arange(PHASE, stop + 1e-9, PERIOD)
    falls = rises + PERIOD / 2

    def code(instant):
        return int(np.clip((instant - START) // CODE_TIME, 0, count - 1))

    rises_d = np.array([rise + delay_ev[code(rise)] for rise in rises])
    falls_d = np.array([fall + delay_od[code(fall)] for fall in falls])
    keep = np.ones(len(rises), dtype=bool)
    if drop is not None:
        keep[np.argmin(np.abs(rises - drop))] = False
    wave = {
        "time": t,
        "v(clk)": clock(t, rises, np.full(len(rises), PERIOD / 2)),
        "v(clkb)": clock(t, falls, np.full(len(falls), PERIOD / 2)),
        "v(clk_e)": clock(t, rises + copy_ev, np.full(len(rises), PERIOD / 2)),
        "v(clkb_e)": clock(t, falls + copy_od, np.full(len(falls), PERIOD / 2)),
        "v(clk_d)": clock(t, rises_d[keep], np.full(keep.sum(), duty_ev * PERIOD)),
        "v(clkb_d)": clock(t, falls_d, np.full(len(falls), duty_od * PERIOD)),
        "v(vdd_ckdelay)": np.full(len(t), VDD),
    }
    current = np.zeros(len(t)) if power is None else -np.array([power[code(instant)] for instant in t]) / VDD
    wave["i(vckdelay)"] = current
    return wave


LINE = 50e-12 + np.arange(8) * 4e-12


# DELAYS

def test_delay_of_every_code():
    found = measure(stepped_wave(LINE, LINE + 1.5e-12), count=8)
    assert np.allclose(found["ev"], LINE, atol=0.05e-12)
    assert np.allclose(found["od"], LINE + 1.5e-12, atol=0.05e-12)


def test_step_of_twice_the_size_reads_twice():
    found = measure(stepped_wave(2 * LINE, 2 * LINE), count=8)
    assert np.allclose(np.diff(found["ev"]), 8e-12, atol=0.05e-12)


def test_delay_longer_than_half_a_period():
    delays = 600e-12 + np.arange(8) * 6e-12
    found = measure(stepped_wave(delays, delays), count=8)
    assert np.allclose(found["ev"], delays, atol=0.05e-12)


def test_rising_edges_are_timed_not_the_falling_ones():
    # clk_d is high for 30 % of the period, so its falling edge is 200 ps early against clk's
    found = measure(stepped_wave(LINE, LINE, duty_ev=0.3), count=8)
    assert np.allclose(found["ev"], LINE, atol=0.05e-12)
    assert np.allclose(found["duty_ev"], 0.3, atol=1e-4)
    assert np.allclose(found["duty_od"], 0.5, atol=1e-4)


def test_even_and_odd_are_not_swapped():
    found = measure(stepped_wave(LINE, LINE + 20e-12), count=8)
    assert np.allclose(found["od"] - found["ev"], 20e-12, atol=0.05e-12)


def test_copy_delay_and_data_clock_behind_it():
    found = measure(stepped_wave(LINE, LINE + 1.5e-12, copy_ev=45e-12, copy_od=61e-12), count=8)
    assert np.allclose(found["copy_ev"], 45e-12, atol=0.05e-12)
    assert np.allclose(found["copy_od"], 61e-12, atol=0.05e-12)
    assert np.allclose(found["ev"] - found["copy_ev"], LINE - 45e-12, atol=0.05e-12)
    assert np.allclose(found["od"] - found["copy_od"], LINE + 1.5e-12 - 61e-12, atol=0.05e-12)


def test_data_clock_ahead_of_its_copy_pairs_with_the_same_cycle():
    # clk_d leads clk_e by 6 ps at code 0, which a pairing of clk_d against clk_e would read as 994 ps
    found = measure(stepped_wave(LINE, LINE, copy_ev=56e-12, copy_od=56e-12), count=8)
    figure = figures({name: found[name] for name in ("ev", "od", "copy_ev", "copy_od", "duty_ev", "duty_od",
                                                     "power")})
    assert figure["behind_copy_code0"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert figure["behind_copy_least"] == pytest.approx(-6e-12, abs=0.05e-12)


def test_power_of_each_code():
    power = 1e-3 + np.arange(8) * 0.1e-3
    found = measure(stepped_wave(LINE, LINE, power=power), count=8)
    assert np.allclose(found["power"], power, rtol=1e-3)


def test_skipped_edge_fails():
    with pytest.raises(DelayError, match="0 delayed edges"):
        measure(stepped_wave(LINE, LINE, drop=START + 3 * CODE_TIME + 1e-9), count=8)


def test_skipped_source_edge_fails():
    t = np.arange(0, 5e-9, 1e-12)
    source = np.array([0.5e-9, 1.5e-9, 3.5e-9])
    with pytest.raises(DelayError, match="skipped"):
        paired_delays(source, source + 50e-12, 0, 5e-9)


def test_code_with_no_whole_pair_fails():
    # a delay that leaves every delayed edge past the next code step
    source = np.arange(0.2e-9, 8e-9, PERIOD) + START
    with pytest.raises(DelayError, match="code 0"):
        code_delays(source, source + 990e-12, 2)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


# FIGURES

def table(ev, od, duty=0.5, power=1e-3, copy_ev=40e-12, copy_od=40e-12):
    return {"ev": list(ev), "od": list(od), "duty_ev": [duty] * len(ev), "duty_od": [duty] * len(od),
            "power": [power] * len(ev), "copy_ev": [copy_ev] * len(ev), "copy_od": [copy_od] * len(od)}


def test_figures_of_a_line():
    ev = 50e-12 + np.arange(64) * 4e-12
    found = figures(table(ev, ev + 1e-12))
    assert found["delay_code0"] == pytest.approx(51e-12)
    assert found["range"] == pytest.approx(252e-12)
    assert found["step_max"] == pytest.approx(4e-12)
    assert found["reversed_steps"] == 0
    assert found["even_odd"] == pytest.approx(1e-12)
    assert found["copy_delay"] == pytest.approx(40e-12)
    assert found["behind_copy_code0"] == pytest.approx(11e-12)
    assert found["behind_copy_top"] == pytest.approx(51e-12 + 252e-12 - 40e-12)
    assert found["range_behind_copy"] == pytest.approx(252e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_later_copy_is_taken_in_either_order(swap):
    ev = 50e-12 + np.arange(64) * 4e-12
    early, late = (30e-12, 70e-12)
    first, second = (late, early) if swap else (early, late)
    found = figures(table(ev, ev, copy_ev=first, copy_od=second))
    assert found["copy_delay"] == pytest.approx(70e-12)
    assert found["behind_copy_code0"] == pytest.approx(20e-12)
    assert found["behind_copy_least"] == pytest.approx(-20e-12)


def test_copy_that_moves_with_the_code_shrinks_the_range_behind_it():
    ev = 50e-12 + np.arange(64) * 4e-12
    moving = table(ev, ev)
    moving["copy_ev"] = list(40e-12 + np.arange(64) * 0.5e-12)
    found = figures(moving)
    assert found["range"] == pytest.approx(252e-12)
    assert found["range_behind_copy"] == pytest.approx(252e-12 - 31.5e-12)
    assert found["copy_spread"] == pytest.approx(31.5e-12)
    assert found["step_max_behind_copy"] == pytest.approx(4e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_clock_is_taken_in_either_order(swap):
    short = 50e-12 + np.arange(64) * 3.5e-12
    jumpy = 50e-12 + np.arange(64) * 4e-12
    jumpy[32:] += 6e-12
    first, second = (jumpy, short) if swap else (short, jumpy)
    found = figures(table(first, second))
    assert found["range"] == pytest.approx(63 * 3.5e-12)
    assert found["step_max"] == pytest.approx(10e-12)
    duty = table(first, second)
    duty["duty_ev"], duty["duty_od"] = ([0.49] * 64, [0.52] * 64) if swap else ([0.52] * 64, [0.49] * 64)
    found = figures(duty)
    assert found["duty_min"] == pytest.approx(0.49)
    assert found["duty_max"] == pytest.approx(0.52)


def test_reversed_step_is_counted_and_kept_as_magnitude():
    ev = 50e-12 + np.arange(64) * 4e-12
    ev[40] -= 9e-12
    found = figures(table(ev, ev))
    assert found["reversed_steps"] == 2
    assert found["step_max"] == pytest.approx(13e-12)
    assert found["step_min"] == pytest.approx(-5e-12)


def test_incomplete_table_fails():
    ev = 50e-12 + np.arange(64) * 4e-12
    broken = table(ev, ev)
    broken["od"] = broken["od"][:-1]
    with pytest.raises(DelayError):
        figures(broken)
    broken = table(ev, ev)
    del broken["power"]
    with pytest.raises(DelayError):
        figures(broken)
    broken = table(ev, ev)
    del broken["copy_od"]
    with pytest.raises(DelayError):
        figures(broken)
    broken = table(ev, ev)
    broken["copy_ev"] = broken["copy_ev"][:-1]
    with pytest.raises(DelayError):
        figures(broken)
    broken = table(ev, ev)
    broken["ev"][5] = float("nan")
    with pytest.raises(DelayError):
        figures(broken)


# CODE PINS

def test_pins_step_through_every_code_in_binary():
    lines = pin_sources(range(4), start=0.0, code_time=1e-9)
    assert lines[1] == "Rdelay0 drive0 delay0 1k"
    assert lines[0] == ("Vdelay0 drive0 0 PWL(0 {vdd*0} 1.0000e-09 {vdd*0} 1.1000e-09 {vdd*1} "
                        "2.0000e-09 {vdd*1} 2.1000e-09 {vdd*0} 3.0000e-09 {vdd*0} 3.1000e-09 {vdd*1})")
    assert lines[2] == "Vdelay1 drive1 0 PWL(0 {vdd*0} 2.0000e-09 {vdd*0} 2.1000e-09 {vdd*1})"
    assert lines[10] == "Vdelay5 drive5 0 PWL(0 {vdd*0})"


# WAVEFORM FILES

def test_good_waveform_reads_by_name():
    wave = read_waveform(CASES / "ckdelay_wave_good.txt", 5e-12)
    assert wave["v(clk_d)"][1] == pytest.approx(0.2)
    assert wave["v(clk_e)"][1] == pytest.approx(0.1)
    assert wave["v(clkb_e)"][1] == pytest.approx(1.7)
    assert wave["i(vckdelay)"][0] == pytest.approx(-3e-4)


@pytest.mark.parametrize("name", ["ckdelay_wave_garbled.txt", "ckdelay_wave_renamed.txt", "ckdelay_wave_missing.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(DelayError):
        read_waveform(CASES / name, 5e-12)


def test_waveform_that_stops_early_fails():
    with pytest.raises(DelayError, match="ends at"):
        read_waveform(CASES / "ckdelay_wave_good.txt", 1e-9)


# BENCH DECK

def test_bench_holds_the_interpolator_at_code_16():
    # code 32q + k puts units 0 to k-1 on pair q+1 and the others on pair q
    expected = [0] * 128
    for unit in range(32):
        expected[32 * (1 if unit < 16 else 0) + unit] = 1
    tied = [None] * 128
    for line in (Path(__file__).parent.parent / "benches/ckdelay.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Rc") and words[2] == f"c{words[0][2:]}":
            tied[int(words[0][2:])] = 1 if words[1] == "code_one" else 0
    assert tied == expected
