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


def run_deck(tmp_path, raw, err, gain, late=False, netlist=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    bench = (ROOT / "benches" / "slicer.sp").read_text()
    control = bench[bench.index(".control"):]
    toy = netlist if netlist is not None else (CASES / "slicer_toy.sp").read_text()
    toy = toy.replace(".param raw=7.3m err=-23.2m gain=4.5m tq=2.75n",
                      f".param raw={raw} err={err} gain={gain} tq={'3.3n' if late else '2.75n'}")
    deck = tmp_path / "deck.sp"
    deck.write_text(toy.replace(".end\n", "") + control)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def transients(result):
    return result.stdout.count("Initial Transient Solution")


def test_reference_known_answer():
    assert reference(7.3e-3, -23.2e-3, 4.5e-3) == pytest.approx(
        {"offset_raw_mv": 7.5, "err_offset_raw_mv": -23.5, "trim_code": 30, "offset_trimmed_mv": 1.875})


# SEARCHES AGAINST SEQ'S

@pytest.mark.parametrize("raw, err, gain, most", [
    (7.3e-3, -23.2e-3, 4.5e-3, 13),      # guess right
    (-38.4e-3, 50.7e-3, 2.6e-3, 20),     # guess 8 codes low, gallops up
    (30.2e-3, -0.4e-3, 7.1e-3, 15),      # guess 2 codes low, residual -5.3 mV
    (0.6e-3, 12.1e-3, 4.4e-3, 13),       # code 32 read from the first raw step
    (-3.1e-3, -3.1e-3, 0.9e-3, 15),      # guess 3 codes low, residual -0.4 mV
    (-15.2e-3, 55.3e-3, 4.0e-3, 14),     # residual -3.2 mV, just below the first try
    (-15.2e-3, 61.7e-3, 4.0e-3, 22),     # error offset beyond 56 mV, raw steps all run again
    (-60.3e-3, 0.2e-3, 4.0e-3, 24),      # data offset beyond 56 mV
])
def test_figures_match_seq(tmp_path, raw, err, gain, most):
    result, figures = run_deck(tmp_path, raw, err, gain)
    expected = reference(raw, err, gain)
    assert figures == pytest.approx(expected, abs=1e-9), result.stdout[-2000:]
    assert transients(result) <= most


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


def test_late_latch_is_read_at_the_end_of_the_run(tmp_path):
    # q follows only after clk has fallen, so no run stops early and every ones decision is read
    # at 3.5 ns.
    result, figures = run_deck(tmp_path, 7.3e-3, -23.2e-3, 4.5e-3, late=True)
    assert figures == pytest.approx(reference(7.3e-3, -23.2e-3, 4.5e-3), abs=1e-9)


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
    assert re.search(r"(?m)^Error: no such vector v\(q\)", result.stdout + result.stderr)
