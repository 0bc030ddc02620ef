import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(offset_raw_mv|err_offset_raw_mv|trim_code|offset_trimmed_mv) = (\S+)", re.M)


def reference(raw, err, gain):
    """The searches as seq runs them: bisections and a successive approximation, every trial simulated."""

    def data_ones(test, code):
        return test > raw + gain * (code - 32)

    low, high, err_low, err_high = -0.128, 0.128, -0.128, 0.128
    for _ in range(8):
        test, err_test = (low + high) / 2, (err_low + err_high) / 2
        low, high = (low, test) if data_ones(test, 32) else (test, high)
        err_low, err_high = (err_low, err_test) if err_test > err else (err_test, err_high)
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if data_ones(0.0, code + weight):
            code += weight
    residual_low, residual_high = -0.024, 0.024
    for _ in range(6):
        test = (residual_low + residual_high) / 2
        residual_low, residual_high = (residual_low, test) if data_ones(test, code) else (test, residual_high)
    return {
        "offset_raw_mv": (low + high) / 2 * 1000,
        "err_offset_raw_mv": (err_low + err_high) / 2 * 1000,
        "trim_code": code,
        "offset_trimmed_mv": abs(residual_low + residual_high) / 2 * 1000,
    }


def run_deck(tmp_path, raw, err, gain, netlist=None, control=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    bench = (ROOT / "benches" / "slicer.sp").read_text()
    control = control if control is not None else bench[bench.index(".control"):]
    toy = netlist if netlist is not None else (CASES / "slicer_toy.sp").read_text()
    toy = toy.replace(".param raw=7.3m err=-23.2m gain=4.5m", f".param raw={raw} err={err} gain={gain}")
    deck = tmp_path / "deck.sp"
    deck.write_text(toy.replace(".end\n", "") + control)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def cycles(result):
    found = re.search(r"settled after (\S+) cycles, readings took (\S+) cycles more, (\S+) pauses with clk high",
                      result.stdout)
    assert found, result.stdout[-2000:]
    return float(found.group(2)), float(found.group(3))


def settled_after(result):
    return float(re.search(r"settled after (\S+) cycles", result.stdout).group(1))


def test_reference_known_answer():
    assert reference(7.3e-3, -23.2e-3, 4.5e-3) == pytest.approx(
        {"offset_raw_mv": 7.5, "err_offset_raw_mv": -23.5, "trim_code": 30, "offset_trimmed_mv": 1.875})


# SEARCHES AGAINST SEQ'S

@pytest.mark.parametrize("raw, err, gain, most", [
    (7.3e-3, -23.2e-3, 4.5e-3, 27),      # guess right
    (-38.4e-3, 50.7e-3, 2.6e-3, 38),     # guess 8 codes low, gallops up
    (30.2e-3, -0.4e-3, 7.1e-3, 34),      # guess 2 codes low, residual -5.3 mV
    (0.6e-3, 12.1e-3, 4.4e-3, 25),       # code 32 read from the first raw step
    (-3.1e-3, -3.1e-3, 0.9e-3, 36),      # guess 3 codes low, residual -0.4 mV
    (-15.2e-3, 55.3e-3, 4.0e-3, 29),     # residual -3.2 mV, just below the first try
    (-15.2e-3, 61.7e-3, 4.0e-3, 29),     # error offset beyond 56 mV
    (-60.3e-3, 0.2e-3, 4.0e-3, 32),      # data offset beyond 56 mV
])
def test_figures_match_seq(tmp_path, raw, err, gain, most):
    result, figures = run_deck(tmp_path, raw, err, gain)
    expected = reference(raw, err, gain)
    assert figures == pytest.approx(expected, abs=1e-9), result.stdout[-2000:]
    used, late = cycles(result)
    assert used <= most
    assert late == 0


def test_known_answer(tmp_path):
    # 7.3 mV lies in the bisection's step from 7 to 8 mV, and code 30 leaves 7.3 - 2 * 4.5 =
    # -1.7 mV, in the residual step from -2.25 to -1.5 mV.
    _, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3)
    assert figures == {"offset_raw_mv": 7.5, "err_offset_raw_mv": -23.5, "trim_code": 30, "offset_trimmed_mv": 1.875}


def test_sign_of_the_offset(tmp_path):
    _, figures = run_deck(tmp_path, -7.3e-3, 23.2e-3, 4.5e-3)
    assert figures["offset_raw_mv"] == -7.5
    assert figures["err_offset_raw_mv"] == 23.5
    assert figures["trim_code"] == 33


# PAUSES

def test_reading_waits_for_the_next_edge(tmp_path):
    # With no wait a reading would take the decision made before the change.
    bench = (ROOT / "benches" / "slicer.sp").read_text()
    control = bench[bench.index(".control"):].replace("let test_wait = 2", "let test_wait = 0")
    _, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, control=control)
    assert figures.get("offset_raw_mv") != 7.5


def test_pause_with_clk_high_gives_no_figures(tmp_path):
    toy = (CASES / "slicer_toy.sp").read_text().replace("pulse(0 1.8 0.7n", "pulse(0 1.8 0.3n")
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, netlist=toy)
    assert cycles(result)[1] > 0
    assert "pause timing broken, pauses used up or trim refs missing, no offsets" in result.stdout
    assert figures == {}


def test_settle_follows_the_refs(tmp_path):
    # Pauses fall at 0.5 ns past each whole ns. 40 mV at a 10 ns time constant meets the rule
    # from the pause at 53.5 ns on, and at 6 ns from the one at 36.5 ns.
    result, _ = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3)
    assert settled_after(result) == 53
    toy = (CASES / "slicer_toy.sp").read_text().replace("tref=10n", "tref=6n")
    result, _ = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, netlist=toy)
    assert settled_after(result) == 36


def test_refs_that_never_settle_give_no_figures(tmp_path):
    toy = (CASES / "slicer_toy.sp").read_text().replace("40m*exp(-time/tref)", "1e6*time")
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, netlist=toy)
    assert "pause timing broken, pauses used up or trim refs missing, no offsets" in result.stdout
    assert figures == {}


def test_missing_refs_give_no_figures(tmp_path):
    toy = re.sub(r"(?m)^Bref_[pn] .*\n", "", (CASES / "slicer_toy.sp").read_text())
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, netlist=toy)
    assert "pause timing broken, pauses used up or trim refs missing, no offsets" in result.stdout
    assert figures == {}


def test_pauses_used_up_gives_no_figures(tmp_path):
    bench = (ROOT / "benches" / "slicer.sp").read_text()
    control = bench[bench.index(".control"):].replace("let pauses = 120", "let pauses = 40")
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, control=control)
    assert "pause timing broken, pauses used up or trim refs missing, no offsets" in result.stdout
    assert figures == {}


# ENDS OF THE RANGES

def test_code_63_and_residual_beyond_range(tmp_path):
    result, figures = run_deck(tmp_path, -150e-3, 5e-3, 2e-3)
    assert "raw offset beyond the +-128 mV search range" in result.stdout
    assert "residual offset beyond the +-24 mV search range" in result.stdout
    assert figures["trim_code"] == 63
    assert "offset_raw_mv" not in figures
    assert "offset_trimmed_mv" not in figures


def test_code_0(tmp_path):
    result, figures = run_deck(tmp_path, 140e-3, -140e-3, 4.5e-3)
    expected = reference(140e-3, -140e-3, 4.5e-3)
    assert figures["trim_code"] == expected["trim_code"] == 0
    assert figures["offset_trimmed_mv"] == expected["offset_trimmed_mv"]
    assert "error slicer offset beyond the +-128 mV search range" in result.stdout


# BROKEN INPUT

def test_missing_slicer_gives_errors_and_no_data_figures(tmp_path):
    toy = (CASES / "slicer_toy.sp").read_text()
    toy = re.sub(r"(?m)^xdut .*\n", "", toy)
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, netlist=toy)
    assert "offset_raw_mv" not in figures
    assert "offset_trimmed_mv" not in figures
    assert re.search(r"(?m)^Error: RHS \"v\(q\)\[last\] gt supply/2\" invalid", result.stdout + result.stderr)
