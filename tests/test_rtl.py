import re
import subprocess
from pathlib import Path

import pytest

from jeweleye.extract import MODE_BOOST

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


# LANE WRAPPER UNDER D_COSIM'S PORT ORDER

def expected_ctrl(code):
    """c(32 p + u) high where unit u sits on pair p: code 32 q + k moves units below k to pair q + 1."""
    pins = [0] * 128
    trail, moved = code // 32, code % 32
    for unit in range(32):
        pair = (trail + 1) % 4 if unit < moved else trail
        pins[32 * pair + unit] = 1
    return pins


def wrapper_bench(ports):
    """Icarus bench that joins the wrapper by position, in the order d_cosim uses: inputs, then
    outputs, each port most significant bit first."""
    inputs = [node for kind, _, nodes in ports if kind == "input" for node in nodes]
    outputs = [node for kind, _, nodes in ports if kind == "output" for node in nodes]
    connections, low = [], {"input": 0, "output": 0}
    for kind, _, nodes in ports:
        vector = "stimulus" if kind == "input" else "response"
        connections.append(f"{vector}[{low[kind]}:{low[kind] + len(nodes) - 1}]")
        low[kind] += len(nodes)
    text = f"""`timescale 1ns / 1ps
module wrapper_tb;
    logic [0:{len(inputs) - 1}] steps [0:4095];
    logic [0:{len(inputs) - 1}] stimulus;
    logic [0:{len(outputs) - 1}] response;
    int count;
    lane_logic dut ({", ".join(connections)});
    initial begin
        $readmemb("steps.txt", steps);
        count = $value$plusargs("count=%d", count) ? count : 0;
        for (int step = 0; step < count; step++) begin
            stimulus = steps[step];
            #1;
            $display("%b", response);
        end
        $finish;
    end
endmodule
"""
    return text, inputs, outputs


def run_wrapper(tmp_path, ports, wrapper, steps):
    text, inputs, outputs = wrapper_bench(ports)
    (tmp_path / "wrapper_tb.sv").write_text(text)
    (tmp_path / "steps.txt").write_text("\n".join("".join(str(step[node]) for node in inputs) for step in steps) + "\n")
    vvp = tmp_path / "wrapper.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tmp_path / "wrapper_tb.sv"), str(wrapper),
                            str(ROOT / "rtl/word_2to1.sv"), str(ROOT / "rtl/pi_decode.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp), f"+count={len(steps)}"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    rows = [line for line in run.stdout.splitlines() if set(line) <= {"0", "1", "x", "z"} and line]
    assert len(rows) == len(steps)
    return [dict(zip(outputs, row)) for row in rows]


def walking_one_steps(inputs):
    """Steps of 1 ns, clk250 at 250 MHz. Each code bit, then each data and error bit, is held alone
    for eight clk250 cycles, and the last step of each hold is checked."""
    base = {node: 0 for node in inputs}
    steps, checks = [], []

    def hold(values, cycles, check=None):
        for n in range(4 * cycles):
            step = dict(base, **values)
            step["clk250"] = 1 if n % 4 < 2 else 0
            steps.append(step)
        if check is not None:
            checks.append((len(steps) - 1, check))

    hold({"rstn": 1}, 1)
    hold({"rstn": 0}, 2, ("reset", 0))
    for k in range(7):
        hold({"rstn": 1, f"code_{k}": 1}, 8, ("code", 1 << k))
    for prefix in ("d", "err"):
        for k in range(8):
            hold({"rstn": 1, f"{prefix}{k}": 1}, 8, ("byte", prefix, k))
    return steps, checks


def wrapper_failures(tmp_path, ports, wrapper):
    inputs = [node for kind, _, nodes in ports if kind == "input" for node in nodes]
    steps, checks = walking_one_steps(inputs)
    rows = run_wrapper(tmp_path, ports, wrapper, steps)
    assert len(checks) == 1 + 7 + 16
    failures = []
    for index, check in checks:
        row = rows[index]
        ctrl = [int(row[f"ctrl_{k}"]) if row[f"ctrl_{k}"] in "01" else -1 for k in range(128)]
        d_word = [row[f"w{k}"] for k in range(16)]
        e_word = [row[f"ew{k}"] for k in range(16)]
        if check[0] in ("reset", "code"):
            code = check[1]
            if ctrl != expected_ctrl(code):
                failures.append(f"pi pins wrong at code {code}")
        if check[0] == "byte":
            _, prefix, k = check
            ones = {str(k), str(k + 8)}
            want_d = ["1" if str(j) in ones and prefix == "d" else "0" for j in range(16)]
            want_e = ["1" if str(j) in ones and prefix == "err" else "0" for j in range(16)]
            if d_word != want_d or e_word != want_e:
                failures.append(f"words wrong for {prefix}{k}")
            if ctrl != expected_ctrl(0):
                failures.append(f"pi pins moved for {prefix}{k}")
    return failures


def test_lane_wrapper_matches_the_port_table(tmp_path):
    from jeweleye.lane import LOGIC_PORTS
    assert all(len(nodes) <= 32 for _, _, nodes in LOGIC_PORTS)
    assert wrapper_failures(tmp_path, LOGIC_PORTS, ROOT / "rtl/lane_logic.sv") == []


def test_swapped_control_group_is_caught(tmp_path):
    from jeweleye.lane import LOGIC_PORTS
    text = (ROOT / "rtl/lane_logic.sv").read_text()
    swapped = (text.replace("assign ctrl2 = ctrl[95:64];", "assign ctrl2 = ctrl[TMP];")
               .replace("assign ctrl1 = ctrl[63:32];", "assign ctrl1 = ctrl[95:64];")
               .replace("ctrl[TMP]", "ctrl[63:32]"))
    assert swapped != text
    wrapper = tmp_path / "lane_logic_swapped.sv"
    wrapper.write_text(swapped)
    assert wrapper_failures(tmp_path, LOGIC_PORTS, wrapper)


def test_swapped_bytes_in_the_table_are_caught(tmp_path):
    from jeweleye.lane import LOGIC_PORTS
    table = list(LOGIC_PORTS)
    d = next(i for i, port in enumerate(table) if port[1] == "d_byte")
    e = next(i for i, port in enumerate(table) if port[1] == "err_byte")
    table[d], table[e] = (table[d][0], table[d][1], table[e][2]), (table[e][0], table[e][1], table[d][2])
    assert wrapper_failures(tmp_path, table, ROOT / "rtl/lane_logic.sv")


# DATA-CLOCK DELAY REGISTER

def test_delay_code_follows_mode_and_register(tmp_path):
    out = run_icarus(tmp_path, [ROOT / "tests/cases/regs_delay_tb.sv", ROOT / "rtl/regs.sv"], "regs")
    found = figures(out)
    text = (ROOT / "rtl/regs.sv").read_text()
    long_reset = int(re.search(r"DELAY_LONG\s*=\s*6'd(\d+)", text).group(1))
    short_reset = int(re.search(r"DELAY_SHORT\s*=\s*6'd(\d+)", text).group(1))
    assert long_reset != short_reset
    assert found["reset_long"] == long_reset
    assert found["reset_short"] == short_reset
    assert found["reset_register"] == (short_reset << 8) | long_reset
    assert found["written_short"] == 5
    assert found["written_long"] == 33
    assert found["written_register"] == (5 << 8) | 33


def test_reset_boost_codes_are_the_models_mode_codes(tmp_path):
    found = figures(run_icarus(tmp_path, [ROOT / "tests/cases/regs_delay_tb.sv", ROOT / "rtl/regs.sv"], "regs"))
    assert MODE_BOOST["long"] != MODE_BOOST["short"]
    assert (found["reset_boost_long"], found["reset_boost_short"]) == (MODE_BOOST["long"], MODE_BOOST["short"])
    assert found["boost_register"] == (MODE_BOOST["long"] << 4) | MODE_BOOST["short"]


def test_lock_point_write_clears_the_trained_code_without_a_restart(tmp_path):
    found = figures(run_icarus(tmp_path, [ROOT / "tests/cases/regs_delay_tb.sv", ROOT / "rtl/regs.sv"], "regs"))
    assert found["reset_train_enable"] == 1
    assert (found["mode_restarts"], found["mode_clears"]) == (1, 1)
    assert (found["lock_point_restarts"], found["lock_point_clears"]) == (1, 2)
    assert found["codes_delay"] == 21


def test_polarity_register_inverts_without_a_restart(tmp_path):
    found = figures(run_icarus(tmp_path, [ROOT / "tests/cases/regs_delay_tb.sv", ROOT / "rtl/regs.sv"], "regs"))
    assert (found["reset_invert"], found["written_invert"], found["polarity_register"]) == (0, 1, 1)
    assert found["polarity_restarts"] == 2


# PRBS7 CHECKER

@pytest.fixture(scope="module")
def checker(tmp_path_factory):
    return figures(run_icarus(tmp_path_factory.mktemp("checker"),
                              [ROOT / "tests/cases/prbs7_chk_tb.sv", ROOT / "rtl/prbs7_chk.sv"], "checker"))


def test_checker_locks_to_true_prbs7(checker):
    assert checker["true_locked_words"] == 36
    assert checker["true_inverted"] == 0
    assert checker["true_error_words"] == 5


def test_checker_locks_to_inverted_prbs7_and_shows_it(checker):
    assert checker["inverted_locked_words"] == 36
    assert checker["inverted_inverted"] == 1
    assert checker["inverted_error_words"] == 5


def test_checker_drops_prbs15_and_never_takes_a_constant(checker):
    assert checker["prbs15_locked_words"] == 3
    assert checker["prbs15_error_words"] == 200
    assert checker["constant_locked_words"] == 3
