import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_icarus(tmp_path, sources, name):
    vvp = tmp_path / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figures(text):
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.M))
    return {name: int(value) for name, value in found.items()}


# WORD REGISTER RESET

def test_word_2to1_resets_with_clock_stopped(tmp_path):
    out = run_icarus(tmp_path, [ROOT / "benches/cosim/word_2to1_reset_tb.sv", ROOT / "rtl/word_2to1.sv"],
                     "reset")
    found = figures(out)
    assert found["reset_unknown_outputs"] == 0
    assert found["words_checked"] >= 32
    assert found["word_errors"] == 0


# INTERPOLATOR DECODE

@pytest.fixture(scope="module")
def decode_rows(tmp_path_factory):
    out = run_icarus(tmp_path_factory.mktemp("decode"),
                     [ROOT / "benches/pi_decode_table.sv", ROOT / "rtl/pi_decode.sv"], "table")
    rows = {}
    for line in out.splitlines():
        label, _, bits = line.partition(" ")
        if label == "reset" or label.isdigit():
            rows[label] = bits.strip()
    assert len(rows) == 129, out
    return rows


def test_decode_resets_to_code_zero(decode_rows):
    assert set(decode_rows["reset"]) <= {"0", "1"}
    assert decode_rows["reset"] == decode_rows["0"]


def test_decode_moves_one_unit_a_step_through_the_wrap(decode_rows):
    for code in range(128):
        before = decode_rows[str(code)]
        after = decode_rows[str((code + 1) % 128)]
        changed = sum(a != b for a, b in zip(before, after))
        assert changed == 2, f"code {code} to {(code + 1) % 128} changes {changed} pins"


def test_decode_puts_every_unit_on_exactly_one_pair(decode_rows):
    for code in range(128):
        bits = decode_rows[str(code)][::-1]
        for unit in range(32):
            assert sum(bits[32 * pair + unit] == "1" for pair in range(4)) == 1, (code, unit)
