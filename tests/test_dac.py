from pathlib import Path

import numpy as np
import pytest

from jeweleye import dac
from jeweleye.dac import DacError

CASES = Path(__file__).parent / "cases"
CODES = np.arange(64)


def piecewise_case():
    # The balanced code carries 2 mV of ref difference and 1 mV of offset, so a table that
    # forgets either is off everywhere.
    diff = (CODES - 32) * 0.01 + 0.002
    codes = [0, 16, 32, 48, 63]
    ratios = {0: 2.0, 16: 2.2, 48: 2.4, 63: 2.0}
    thresholds = [0.001 if code == 32 else 0.001 + ratios[code] * (diff[code] - 0.002) for code in codes]
    return diff, codes, thresholds


# INTERPOLATION

def test_interpolation_known_answer():
    diff, codes, thresholds = piecewise_case()
    table = dac.interpolate(diff, codes, thresholds)
    for code, value in zip(codes, thresholds):
        assert table[code] == pytest.approx(value, abs=1e-12)
    assert table[8] == pytest.approx(0.001 + 2.1 * (-0.24), abs=1e-12)
    assert table[40] == pytest.approx(0.001 + 2.4 * 0.08, abs=1e-12)
    assert table[24] == pytest.approx(0.001 + 2.2 * (-0.08), abs=1e-12)
    assert table[56] == pytest.approx(0.001 + (7 / 15 * 2.4 + 8 / 15 * 2.0) * 0.24, abs=1e-12)


def test_interpolation_ignores_the_order_of_the_codes():
    diff, codes, thresholds = piecewise_case()
    forward = dac.interpolate(diff, codes, thresholds)
    backward = dac.interpolate(diff, codes[::-1], thresholds[::-1])
    assert np.allclose(forward, backward, atol=1e-15)


def test_interpolation_needs_codes_on_both_sides():
    diff, _, _ = piecewise_case()
    with pytest.raises(DacError):
        dac.interpolate(diff, [32, 48, 63], [0.0, 0.3, 0.6])
    with pytest.raises(DacError):
        dac.interpolate(diff, [0, 16, 32], [-0.6, -0.3, 0.0])


def test_interpolation_rejects_garbled_input():
    diff, codes, thresholds = piecewise_case()
    with pytest.raises(DacError):
        dac.interpolate(diff, codes, thresholds[:-1])
    broken = list(thresholds)
    broken[1] = float("nan")
    with pytest.raises(DacError):
        dac.interpolate(diff, codes, broken)


# MONOTONIC CHECK

def test_monotonic_check():
    dac.check_monotonic(np.linspace(-0.1, 0.1, 64))
    dipped = np.linspace(-0.1, 0.1, 64)
    dipped[40] = dipped[38]
    with pytest.raises(DacError):
        dac.check_monotonic(dipped)
    with pytest.raises(DacError):
        dac.check_monotonic(np.linspace(0.1, -0.1, 64))
    with pytest.raises(DacError):
        dac.check_monotonic(np.linspace(-0.1, 0.1, 63))


# BISECTION RESULT

def test_bisected_threshold_inside_and_at_the_ends():
    width = 0.256
    resolution = width / 2 ** dac.STEPS
    assert dac.bisected_threshold(0.100, 0.100 + resolution, 0.0, width) == pytest.approx(0.100 + resolution / 2)
    with pytest.raises(DacError):
        dac.bisected_threshold(0.0, resolution, 0.0, width)
    with pytest.raises(DacError):
        dac.bisected_threshold(width - resolution, width, 0.0, width)
    with pytest.raises(DacError):
        dac.bisected_threshold(0.1, 0.1, 0.2, 0.2)


def bisect(threshold, calls):
    # Bisects like the deck, whose slicer reads high once the test offset passes its threshold.
    def search(brackets):
        calls.append(dict(brackets))
        results = {}
        for key, (first_low, first_high) in brackets.items():
            low, high = first_low, first_high
            for _ in range(dac.STEPS):
                test = (low + high) / 2
                if test > threshold[key]:
                    high = test
                else:
                    low = test
            results[key] = (low, high, first_low, first_high)
        return results
    return search


def test_settle_leaves_a_threshold_inside_its_bracket_alone():
    calls = []
    search = bisect({"a": 0.1234}, calls)
    found, moves = dac.settle(search({"a": (0.0, 0.256)}), search)
    assert found["a"] == pytest.approx(0.1234, abs=0.256 / 2 ** dac.STEPS)
    assert moves == 0 and len(calls) == 1


def test_settle_moves_past_either_end():
    width = 0.256
    resolution = width / 2 ** dac.STEPS
    threshold = {"top": 0.60, "bottom": -0.30, "edge": width + resolution / 4}
    calls = []
    search = bisect(threshold, calls)
    found, moves = dac.settle(search({key: (0.0, width) for key in threshold}), search)
    for key, value in threshold.items():
        assert found[key] == pytest.approx(value, abs=resolution)
    # top needs two moves up, bottom two down and edge one up
    assert moves == 5 and len(calls) == 3
    assert set(calls[2]) == {"top", "bottom"}
    low, high = calls[1]["edge"]
    assert high - low == pytest.approx(width)
    assert low == pytest.approx(width - dac.OVERLAP_STEPS * resolution)


def test_settle_raises_when_no_bracket_holds_the_threshold():
    calls = []
    search = bisect({"far": 2.0}, calls)
    with pytest.raises(DacError, match="end of its bracket"):
        dac.settle(search({"far": (0.0, 0.256)}), search)
    assert len(calls) == 1 + dac.MOVES


def test_settle_raises_on_a_missing_result():
    calls = []
    search = bisect({"a": 0.5, "b": 0.1}, calls)
    first = search({"a": (0.0, 0.256), "b": (0.0, 0.256)})
    with pytest.raises(DacError, match="missing"):
        dac.settle(first, lambda brackets: {})


def test_first_decks_keep_their_brackets():
    diffs = {name: list((CODES - 32) * 0.0114) for name in dac.SLICERS}
    first = dac.first_brackets(diffs)
    events, _, _ = dac.plan(first, diffs, 1.8)
    lines = [line for block in events.values() for line in block]
    low, high = dac.bracket(diffs["err_ev"][63])
    assert f"let low_err_ev = {low:.6f}" in lines
    assert f"let high_err_ev = {high:.6f}" in lines


# SETTLED SEARCHES

def ramp_diffs(err_step=0.015, trim_step=0.0008):
    return {name: list((CODES - 32) * (err_step if name.startswith("err") else trim_step)) for name in dac.SLICERS}


def test_every_code_searched_on_both_phases():
    first = dac.first_brackets(ramp_diffs())
    assert {code for name, code in first if name == "err_od"} == set(dac.ERR_CODES)
    assert {code for name, code in first if name == "trim_ev"} == set(dac.TRIM_CODES)
    # the data DAC is searched on both sides of its upper carries
    assert {15, 16, 31, 32, 47, 48} <= set(dac.TRIM_CODES)


def test_settle_time_known_answer():
    # 120 mV of ref difference settled to 0.1 mV takes ln(1200) time constants
    assert dac.settle_time("err", 0.120) == pytest.approx(4e-9 * np.log(1200))
    assert dac.settle_time("err", -0.120) == dac.settle_time("err", 0.120)
    assert dac.settle_time("trim", 0.120) == pytest.approx(1e-9 * np.log(1200))
    assert dac.settle_time("err", 0.0) == 0.0


def test_plan_places_steps_at_each_phase_pause():
    diffs = ramp_diffs()
    searches = {("err_ev", 32): (-0.015, 0.015), ("err_ev", 40): (0.1, 0.3), ("trim_od", 0): (-0.04, 0.0)}
    events, start, last = dac.plan(searches, diffs, 1.8)
    assert start == {"err": 32, "trim": 0}
    instants = sorted(events)
    slot = round(dac.SLOT * 1e12)
    steps = dac.STEPS * slot

    # the first search starts on the first slot after the first settle, one step a slot
    first = int(np.ceil(dac.FIRST_SETTLE / dac.SLOT - 1e-6)) * slot
    assert first >= round(dac.FIRST_SETTLE * 1e12)
    assert first + 500 in instants and first + 500 + steps in instants
    assert first + 500 + slot // 2 not in instants
    # the odd slicer's steps fall half a clock period later
    assert first + 1000 in instants and first + 1000 + steps in instants

    # the code change waits for the error refs before the second search
    done = first + steps + 1000
    assert "alter vcode_err = 40" in events[done]
    wait = dac.settle_time("err", 8 * 0.015)
    second = int(np.ceil((done * 1e-12 + wait) / dac.SLOT - 1e-6)) * slot + 500
    assert "let low_err_ev = 0.100000" in events[second]
    assert not any("low_err_ev" in line for instant in instants if done < instant < second for line in events[instant])
    assert last == pytest.approx((second + steps + 500) * 1e-12)


def test_plan_reads_before_it_moves_the_input():
    diffs = ramp_diffs()
    events, _, _ = dac.plan({("trim_ev", 63): (0.0, 0.05)}, diffs, 1.8)
    steps = [events[instant] for instant in sorted(events)]
    assert len(steps) == dac.STEPS + 1
    middle = steps[3]
    assert middle.index("if v(q_trim_ev)[last] > 0.9") < middle.index("let test_trim_ev = (low_trim_ev + high_trim_ev)/2")
    assert any(line.startswith('echo "search trim_ev 63') for line in steps[-1])
    assert not any(line.startswith("alter") for line in steps[-1])


def clocked_wave(clock_phase, output_after, stop=60e-9, dt=5e-12):
    # clk rises at clock_phase into each ns and clkb half a period later; q changes output_after an edge
    t = np.arange(0.0, stop, dt)
    phase = (t - clock_phase) % 1e-9
    wave = {"time": t, "v(clk)": np.where(phase < 0.5e-9, 1.8, 0.0), "v(clkb)": np.where(phase >= 0.5e-9, 1.8, 0.0)}
    for name in dac.SLICERS:
        shift = 0.0 if name.endswith("ev") else 0.5e-9
        flips = ((t - clock_phase - shift - output_after) % 2e-9) < 1e-9
        wave[f"v(q_{name})"] = np.where(flips, 1.8, 0.0)
    return wave


def test_timing_check_passes_a_clock_between_the_pauses():
    diffs = ramp_diffs()
    searches = {("err_ev", 32): (-0.015, 0.015), ("trim_od", 32): (-0.015, 0.015)}
    dac.check_timing(clocked_wave(0.7e-9, 0.3e-9), searches, diffs, 1.8)


def test_timing_check_fails_an_edge_just_after_an_input_change():
    diffs = ramp_diffs()
    searches = {("err_ev", 32): (-0.015, 0.015)}
    with pytest.raises(DacError, match="follows the input change"):
        dac.check_timing(clocked_wave(0.52e-9, 0.3e-9), searches, diffs, 1.8)


def test_timing_check_counts_a_decision_close_to_its_read():
    diffs = ramp_diffs()
    searches = {("trim_od", 32): (-0.015, 0.015)}
    assert dac.check_timing(clocked_wave(0.7e-9, 0.3e-9), searches, diffs, 1.8) == 0
    assert dac.check_timing(clocked_wave(0.7e-9, 0.78e-9), searches, diffs, 1.8) > 0


def test_search_lines_parse_and_garbled_ones_fail():
    text = "search err_ev 40 0.26119 0.262106 0.129314 0.363760 0.120956\nsearch trim_od 0 -0.1295 -0.1290 -0.1644 -0.0468 -0.0546\ndone\n"
    _, _, found, _, _ = dac.parse_log(text)
    assert found[("err_ev", 40)] == pytest.approx([0.26119, 0.262106, 0.129314, 0.363760, 0.120956])
    assert found[("trim_od", 0)][0] == pytest.approx(-0.1295)
    for bad in ("search err_ev 40 0.26119 0.262106 0.129314 0.363760\ndone\n",
                "search err_xx 40 0.26119 0.262106 0.129314 0.363760 0.1\ndone\n",
                "search err_ev 40 0.26119 nan 0.129314 0.363760 0.1\ndone\n",
                "search err_ev 40 0.26119 0.262106 0.129314 0.363760 0.1\n"):
        with pytest.raises(DacError):
            dac.parse_log(bad)


# FIGURES

def test_figures_pick_the_worst_slicer_in_either_order():
    ramp = (CODES - 32) / 32
    narrow = {"err_ev": 0.70 * ramp, "err_od": 0.72 * ramp, "trim_ev": 0.080 * ramp, "trim_od": 0.090 * ramp}
    swapped = {"err_ev": narrow["err_od"], "err_od": narrow["err_ev"],
               "trim_ev": narrow["trim_od"], "trim_od": narrow["trim_ev"]}
    for tables in (narrow, swapped):
        values = dac.figures(tables)
        assert values["err_top_mv"] == pytest.approx(700 * 31 / 32)
        assert values["err_low_mv"] == pytest.approx(0.0)
        assert values["trim_reach_neg_mv"] == pytest.approx(80.0)
        assert values["trim_reach_pos_mv"] == pytest.approx(80 * 31 / 32)
        assert values["trim_step_max_mv"] == pytest.approx(90 / 32)


def test_figures_take_the_largest_step():
    table = np.linspace(-0.09, 0.09, 64)
    stepped = table.copy()
    stepped[32:] += 0.004
    values = dac.figures({"err_ev": table * 8, "err_od": table * 8, "trim_ev": table, "trim_od": stepped})
    assert values["trim_step_max_mv"] == pytest.approx((0.18 / 63 + 0.004) * 1e3)


# LOGS

def test_sweep_log_reads_every_code():
    ref, bisected, searches, delay, power = dac.parse_log((CASES / "dac_sweep_good.txt").read_text())
    assert sorted(ref) == list(range(64))
    assert ref[63][0] == pytest.approx(31 * 0.0114)
    assert ref[0][2] == pytest.approx(-32 * 0.0014)
    assert bisected == {} and searches == {} and delay is None and power is None


def test_garbled_or_truncated_log_fails():
    with pytest.raises(DacError):
        dac.parse_log((CASES / "dac_sweep_garbled.txt").read_text())
    with pytest.raises(DacError):
        dac.parse_log((CASES / "dac_sweep_truncated.txt").read_text())


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(DacError):
        dac.tabulate(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(DacError):
        dac.tabulate(header, [tmp_path / "cells.spice"], tmp_path)


# RUNS

DIVIDER = """divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 1k
.control
op
echo "ref 0 $&v(b) $&v(b) $&v(b) $&v(b)"
echo "done"
.endc
.end
"""


def test_run_deck_returns_its_log_and_cpu(tmp_path):
    log, seconds = dac.run_deck(tmp_path, "divider", DIVIDER)
    ref = dac.parse_log(log)[0]
    assert ref[0] == pytest.approx([0.9] * 4)
    assert 0.0 <= seconds < 10.0
    assert (tmp_path / "divider" / "divider.log").read_text() == log


def test_run_deck_that_fails_raises(tmp_path):
    with pytest.raises(DacError, match="failed"):
        dac.run_deck(tmp_path, "broken", DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nXbad b 0 nosuch"))
