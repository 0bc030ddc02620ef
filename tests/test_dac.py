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
    lines = dac.bisection_lines(63, 63, first[(63, 63)], 1.8)
    low, high = dac.bracket(diffs["err_ev"][63])
    assert f"let low_err_ev = {low:.6f}" in lines
    assert f"let high_err_ev = {high:.6f}" in lines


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
    ref, bisected, delay, power = dac.parse_log((CASES / "dac_sweep_good.txt").read_text())
    assert sorted(ref) == list(range(64))
    assert ref[63][0] == pytest.approx(31 * 0.0114)
    assert ref[0][2] == pytest.approx(-32 * 0.0014)
    assert bisected == {} and delay is None and power is None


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
    ref, _, _, _ = dac.parse_log(log)
    assert ref[0] == pytest.approx([0.9] * 4)
    assert 0.0 <= seconds < 10.0
    assert (tmp_path / "divider" / "divider.log").read_text() == log


def test_run_deck_that_fails_raises(tmp_path):
    with pytest.raises(DacError, match="failed"):
        dac.run_deck(tmp_path, "broken", DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nXbad b 0 nosuch"))
