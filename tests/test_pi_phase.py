import re
import sys
from pathlib import Path

import numpy as np
import pytest

from jeweleye import pi_phase
from jeweleye.pi_phase import (CK0_CROSS, CODE_TIME, CODES, PERIOD, START, STEP, TAIL, PhaseError, code_runs,
                               crossings, linearity, read_waveform, window_edges)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
RAMP = 40e-12
VDD = 1.8


def clock_wave(phases, high=0.5, resolution=1e-12):
    """A clock whose rising edges sit at each code's phase after ck0, one code every 2 ns."""
    stop = START + len(phases) * CODE_TIME + TAIL
    corners_t, corners_v = [0.0], [0.0]
    first = int(np.floor((START - CK0_CROSS) / PERIOD))
    for period in range(first, int(stop / PERIOD) + 1):
        begin = CK0_CROSS + period * PERIOD
        index = min(max(int((begin - START) // CODE_TIME), 0), len(phases) - 1)
        rise = begin + phases[index]
        fall = rise + high * PERIOD
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, stop, resolution)
    keep = np.diff(corners_t, prepend=-1.0) > 0
    return t, np.interp(t, np.array(corners_t)[keep], np.array(corners_v)[keep])


def measured(phases, **options):
    t, v = clock_wave(phases, **options)
    return window_edges(crossings(t, v, VDD / 2), len(phases))


# EDGES

def test_edges_follow_the_code_steps():
    phases = 120e-12 + np.arange(CODES) * STEP
    edges = measured(phases)
    assert np.max(np.abs(edges - phases % PERIOD)) < 0.05e-12


def test_rising_edge_is_taken_not_the_falling_one():
    phases = np.full(8, 300e-12)
    edges = measured(phases, high=0.3)
    assert np.allclose(edges, 300e-12, atol=0.05e-12)
    falls = window_edges(crossings(*clock_wave(phases, high=0.3), VDD / 2, rising=False), 8)
    assert np.allclose(falls, 600e-12, atol=0.05e-12)


def test_edges_across_the_period_wrap():
    phases = (990e-12 + np.arange(CODES) * STEP) % PERIOD
    edges = measured(phases)
    inl, dnl = linearity(edges)
    assert np.max(np.abs(inl)) < 0.05e-12
    assert np.max(np.abs(dnl)) < 0.05e-12


def test_window_without_an_edge_fails():
    t, v = clock_wave(np.full(4, 300e-12))
    # low from the window's start until after the next falling edge, so no edge is made at its ends
    v[(t > START + CODE_TIME + PERIOD) & (t < START + 2 * CODE_TIME + 100e-12)] = 0.0
    with pytest.raises(PhaseError, match="window 1: 0 edges"):
        window_edges(crossings(t, v, VDD / 2), 4)


def test_window_with_a_glitch_fails():
    t, v = clock_wave(np.full(4, 300e-12))
    low = START + 2 * CODE_TIME + PERIOD + 100e-12
    glitch = (t > low) & (t < low + 20e-12)
    v[glitch] = VDD
    with pytest.raises(PhaseError, match="window 2: 2 edges"):
        window_edges(crossings(t, v, VDD / 2), 4)


# LINEARITY

def test_planted_step_shows_as_dnl_at_its_code():
    phases = 200e-12 + np.arange(CODES) * STEP
    phases[50:] += 2e-12
    inl, dnl = linearity(measured(phases))
    assert dnl[50] == pytest.approx(2e-12, abs=0.05e-12)
    assert dnl[0] == pytest.approx(-2e-12, abs=0.05e-12)
    others = np.delete(dnl, [0, 50])
    assert np.max(np.abs(others)) < 0.05e-12
    # 50 codes at -78/64 ps and 78 at +50/64 ps about the mean
    assert inl[0] == pytest.approx(-2e-12 * 78 / 128, abs=0.05e-12)
    assert inl[100] == pytest.approx(2e-12 * 50 / 128, abs=0.05e-12)


def test_planted_steps_of_both_signs_in_either_order():
    base = 200e-12 + np.arange(CODES) * STEP
    for first, second in ((3e-12, -1e-12), (-1e-12, 3e-12)):
        phases = base.copy()
        phases[40:] += first
        phases[90:] += second
        inl, dnl = linearity(phases)
        assert dnl[40] == pytest.approx(first, abs=1e-15)
        assert dnl[90] == pytest.approx(second, abs=1e-15)
        assert np.argmax(np.abs(dnl)) == (40 if abs(first) > abs(second) else 90)


def test_inl_of_a_bow_against_its_own_mean():
    codes = np.arange(CODES)
    bow = 4e-12 * np.sin(2 * np.pi * codes / CODES)
    inl, _ = linearity(100e-12 + codes * STEP + bow)
    assert np.max(np.abs(inl)) == pytest.approx(4e-12, rel=1e-3)
    assert inl[32] > 0 and inl[96] < 0


def test_half_the_step_is_not_linear():
    inl, dnl = linearity(100e-12 + np.arange(CODES) * STEP / 2)
    assert np.allclose(dnl[1:], -STEP / 2, rtol=1e-6)
    assert np.max(np.abs(inl)) > 200e-12


def test_linearity_refuses_missing_edges():
    edges = 100e-12 + np.arange(CODES) * STEP
    edges[7] = np.nan
    with pytest.raises(PhaseError):
        linearity(edges)
    with pytest.raises(PhaseError):
        linearity([])


# CODE SEQUENCE

def test_runs_cover_every_step_and_the_wrap():
    for parts in (1, 2, 3):
        runs = code_runs(parts)
        steps = {(run[index], run[index + 1]) for run in runs for index in range(len(run) - 1)}
        assert steps == {(code, (code + 1) % CODES) for code in range(CODES)}
        assert runs[-1][-1] == 0
    assert code_runs(2) == [list(range(0, 65)), list(range(64, 128)) + [0]]
    with pytest.raises(PhaseError):
        code_runs(0)


# WAVEFORM FILES

def test_good_waveform_reads_by_name():
    wave = read_waveform(CASES / "pi_wave_good.txt", 5e-12)
    assert wave["v(clk)"][1] == pytest.approx(0.9)
    assert wave["i(vpi)"][0] == pytest.approx(-9e-4)


@pytest.mark.parametrize("name", ["pi_wave_garbled.txt", "pi_wave_short_row.txt", "pi_wave_renamed.txt",
                                  "pi_wave_missing.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(PhaseError):
        read_waveform(CASES / name, 5e-12)


def test_waveform_that_stops_early_fails():
    with pytest.raises(PhaseError, match="ends at"):
        read_waveform(CASES / "pi_wave_good.txt", 1e-9)


def test_edge_on_the_old_window_boundary_is_found():
    # Code 19 stands for code 119 at tt with the slicers as load: its clk edges fell 1 ps ahead of
    # its last whole nanosecond and 0.6 ps after the next one.
    phases = 999e-12 + (np.arange(32) - 19) * STEP
    edges = []
    for index, phase in enumerate(phases):
        slot = START + index * CODE_TIME
        late = 1.6e-12 if index == 19 else 0.0
        edges += [slot + phase, slot + PERIOD + phase + late]
    found = window_edges(np.sort(edges), 32)
    assert found[19] == pytest.approx((START + 19 * CODE_TIME + PERIOD + 999e-12 + 1.6e-12 - CK0_CROSS) % PERIOD,
                                      abs=1e-15)
    expected = (START + np.arange(32) * CODE_TIME + PERIOD + phases - CK0_CROSS) % PERIOD
    assert np.allclose(np.delete(found, 19), np.delete(expected, 19), atol=1e-15)


def edge_train(phases):
    """One rising edge a period at its code's phase after ck0, through the run's tail."""
    stop = START + len(phases) * CODE_TIME + TAIL
    edges = []
    for period in range(int(START / PERIOD) - 2, int(stop / PERIOD)):
        base = period * PERIOD
        index = min(max(int(round((base - START) / PERIOD)) // 2, 0), len(phases) - 1)
        edges.append(base + CK0_CROSS + phases[index])
    edges = np.array(edges)
    return edges[edges < stop]


def settle_phase(offset):
    """Phase whose edge falls offset after a whole nanosecond."""
    return (offset - CK0_CROSS) % PERIOD


@pytest.mark.parametrize("side", [-1e-12, 1e-12])
def test_last_code_one_ps_from_its_settle_point(side):
    # The clock buffer's change put the last code's edge 4 ps after its settle point, with the
    # code before 3.8 ps ahead of it, and the window then ran past the end of the run.
    phases = [settle_phase(side - STEP / 2), settle_phase(side)]
    found = window_edges(edge_train(phases), 2)
    assert found == pytest.approx(phases, abs=1e-15)


@pytest.mark.parametrize("before, after", [(-1e-12, 1e-12), (1e-12, -1e-12), (-1e-12, -1e-12), (1e-12, 1e-12)])
def test_codes_either_side_of_the_settle_point(before, after):
    phases = [300e-12, settle_phase(before), settle_phase(after), 300e-12]
    found = window_edges(edge_train(phases), 4)
    assert found == pytest.approx(phases, abs=1e-15)


@pytest.mark.parametrize("offset", [-1e-12, 1e-12])
def test_every_code_with_the_wrap_one_ps_from_a_whole_period(offset):
    # Code 127 steps to code 0 at the end of the run, and the edge of code 0 lies 1 ps from a
    # whole period after ck0.
    phases = (offset - CODES * STEP + np.arange(CODES + 1) * STEP) % PERIOD
    found = window_edges(edge_train(phases), CODES + 1)
    assert found == pytest.approx(phases, abs=1e-15)
    assert found[-1] == pytest.approx(offset % PERIOD, abs=1e-15)
    inl, dnl = linearity(found[1:])
    assert np.max(np.abs(dnl)) < 0.01e-12


def test_window_past_the_end_of_the_run_fails():
    phases = [settle_phase(-STEP / 2), settle_phase(1e-12)]
    with pytest.raises(PhaseError, match="window 1 runs"):
        window_edges(edge_train(phases), 2, stop=START + 2 * CODE_TIME)


@pytest.mark.parametrize("jump", [PERIOD / 2 - 1e-12, PERIOD / 2 + 1e-12, -PERIOD / 2 + 1e-12])
def test_edge_one_ps_from_a_window_end_is_found_once(jump):
    # A window is one period wide and half open, so a step that puts the edge 1 ps inside or
    # outside either end still leaves exactly one edge in it.
    phases = [300e-12, (300e-12 + jump) % PERIOD, (300e-12 + jump) % PERIOD]
    found = window_edges(edge_train(phases), 3)
    assert found == pytest.approx(phases, abs=1e-15)


# DATA-CLOCK DELAY

def test_delay_table_needs_every_code():
    with pytest.raises(pi_phase.PhaseError, match="no delay code 40"):
        pi_phase.delay_table(np.zeros(40), np.arange(40))
    with pytest.raises(pi_phase.PhaseError, match="no delay code 0"):
        pi_phase.delay_table(np.zeros(63), np.arange(1, 64))


def test_delay_table_from_windows_of_two_runs():
    windows = np.concatenate([np.arange(1, 65), np.arange(1, 65)])
    values = 1e-12 * (windows % 64) + 1e-12 * (np.arange(128) >= 64)
    assert pi_phase.delay_table(values, windows) == pytest.approx(1e-12 * (np.arange(64) + 0.5), abs=1e-18)


# SPLIT RUNS

def stepped_waves(run, phase_of_code, resolution=2e-12):
    """The INL run's waveform for one run of pi codes."""
    count = len(run)
    stop = START + count * CODE_TIME + TAIL
    t = np.arange(0.0, stop + resolution, resolution)

    def train(offset):
        """Edges offset after ck0 at the pi code in force at each."""
        base = CK0_CROSS + offset + PERIOD * np.arange(int(START / PERIOD) - 2, int(stop / PERIOD) + 1)
        guess = base + np.array([phase_of_code(run[index]) for index in window(base)])
        return base + np.array([phase_of_code(run[index]) for index in window(guess)])

    def window(instants):
        # a code reaches the edges 100 ps after its step, as the pins take that long to move
        return np.clip(((instants - 100e-12 - START) // CODE_TIME).astype(int), 0, count - 1)

    def clock(edges, high):
        corners_t, corners_v = [0.0], [0.0]
        for rise in edges:
            corners_t += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
            corners_v += [0.0, VDD, VDD, 0.0]
        return np.interp(t, corners_t, corners_v)

    rises = train(0.0)
    falls = train(PERIOD / 2)
    clk, clkb = clock(rises, PERIOD / 2), clock(falls, PERIOD / 2)
    supply = np.full(len(t), VDD)
    wave = {"time": t, "v(out_p)": clk, "v(out_n)": VDD - clk, "v(clk)": clk, "v(clkb)": clkb,
            "i(vpi)": np.full(len(t), -1e-3), "v(vdd_pi)": supply, "i(vckbuf)": np.full(len(t), -2e-3),
            "v(vdd_ckbuf)": supply}
    return wave


def test_two_runs_read_the_same_figures_as_one():
    def phase(code):
        return 100e-12 + code * STEP

    one = pi_phase.edge_figures([(run, stepped_waves(run, phase)) for run in code_runs(1)])
    two = pi_phase.edge_figures([(run, stepped_waves(run, phase)) for run in code_runs(2)])
    for found in (one, two):
        assert found["clk_edge"] == pytest.approx((100e-12 + np.arange(CODES) * STEP) % PERIOD, abs=0.01e-12)
        assert found["clkb_edge"] == pytest.approx((600e-12 + np.arange(CODES) * STEP) % PERIOD, abs=0.01e-12)
        assert found["repeat"] < 0.01e-12
    assert list(one["codes"]) == list(two["codes"]) == list(range(CODES))


def test_limited_run_counts_its_first_code():
    def phase(code):
        return 100e-12 + code * STEP

    found = pi_phase.edge_figures([(run, stepped_waves(run, phase)) for run in code_runs(1, 0, 40)], limited=True)
    assert list(found["codes"]) == list(range(41))
    assert "clk_inl" not in found


# FIRST WINDOW

def test_first_window_of_the_head_is_that_of_the_whole_run():
    def phase(code):
        return 100e-12 + code * STEP + (3e-12 if code == 5 else 0.0)

    run = code_runs(1)[0]
    wave = stepped_waves(run, phase)
    whole = pi_phase.edge_figures([(run, wave)])
    head = {name: values[wave["time"] < START + 3 * CODE_TIME] for name, values in wave.items()}
    first = pi_phase.first_window(head)
    assert set(first) == set(whole["first"]) >= {"clk_edge", "clkb_fall", "out_edge", "swing", "common"}
    for name in first:
        assert first[name] == pytest.approx(whole["first"][name], abs=1e-18)
    assert first["clk_edge"][0] == pytest.approx(100e-12, abs=0.01e-12)
    assert first["clkb_fall"][0] == pytest.approx(100e-12, abs=0.01e-12)


def test_head_that_stops_inside_the_first_window_fails():
    run = code_runs(1)[0]
    wave = stepped_waves(run, lambda code: 100e-12 + code * STEP)
    head = {name: values[wave["time"] < START + PERIOD + 0.3e-9] for name, values in wave.items()}
    with pytest.raises(PhaseError, match="past the run"):
        pi_phase.first_window(head)


def test_run_that_ends_without_its_head_fails(tmp_path):
    class Ended:
        def poll(self):
            return 0

    with pytest.raises(PhaseError, match="before it wrote its first window"):
        pi_phase.wait_for_head(tmp_path, Ended())


def test_head_is_written_at_a_point_count_without_a_breakpoint(tmp_path):
    rows = [[0] * CODES, [1] + [0] * (CODES - 1)]
    pi_phase.write_deck(tmp_path, tmp_path / "header.spice", [], rows, head=True)
    control = (tmp_path / "run.sp").read_text().split(".control\n")[1].splitlines()
    start = control.index(f"stop after {pi_phase.HEAD_POINTS}")
    assert control[start + 1].startswith("tran ")
    assert control[start + 2:start + 5] == ["wrdata pi_head.part " + " ".join(pi_phase.COLUMNS[1:]),
                                            "shell mv pi_head.part pi_head.txt", "resume"]
    assert not [line for line in control if line.startswith("stop when")]
    pi_phase.write_deck(tmp_path, tmp_path / "header.spice", [], rows)
    control = (tmp_path / "run.sp").read_text().split(".control\n")[1]
    assert "stop" not in control and "pi_head" not in control


# DECK

def clock_cells(text, cell, clocks):
    """Instances of a subcircuit with a pin on one of the clocks: name, cell, and each clock pin's place."""
    from jeweleye.deck import netlist_lines

    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I).group(0)
    found = {}
    for line in netlist_lines(body)[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() != "x":
            continue
        nodes, model = [word.lower() for word in words[1:-1]], words[-1].lower()
        places = {place: clocks[node] for place, node in enumerate(nodes) if node in clocks}
        if places:
            found[words[0].lower()] = (model, places)
    return found


def test_deck_loads_clk_and_clkb_with_the_first_stage_of_both_lines():
    path = (ROOT / "circuits/ckdelay.sp").read_text()
    line = clock_cells(path, "ckdelay_path", {"in": "in"})
    assert line == {"x1": ("ckdelay_inv", {0: "in"})}
    text = (ROOT / "benches/pi.sp").read_text()
    stand_in = clock_cells(text, "ckdelay_input", {"clk": "clk", "clkb": "clkb"})
    assert stand_in == {"xp1": ("ckdelay_inv", {0: "clkb"}), "xn1": ("ckdelay_inv", {0: "clk"})}
    top = re.sub(r"^\.subckt.*?^\.ends\s\S+", "", text.split("\n", 1)[1], flags=re.M | re.S | re.I)
    lines = clock_cells(".subckt deck\n" + top + "\n.ends\n", "deck", {"clk": "clk", "clkb": "clkb"})
    assert lines == {"xckbuf": ("ckbuf", {2: "clk", 3: "clkb"}),
                     "xckdelay_e": ("ckdelay_input", {0: "clk", 1: "clkb"}),
                     "xckdelay": ("ckdelay_input", {0: "clk", 1: "clkb"})}


# WEIGHT FIT

def fit_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("pi_fit", ROOT / "benches/pi_fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_fit_keeps_the_worse_corner(order):
    inl = {"tt": np.array([1.0, -2.5, 0.5]) * 1e-12, "ss_hot": np.array([-4.0, 3.0, 0.0]) * 1e-12}
    found = {corner: {"clk_inl": inl[corner]} for corner in order}
    assert fit_module().worst_inl(found) == pytest.approx(4.0e-12, abs=1e-16)


def test_fit_refuses_a_run_without_inl():
    with pytest.raises(KeyError):
        fit_module().worst_inl({"tt": {"clk_edge": np.zeros(CODES)}})


@pytest.mark.parametrize("bows, kept", [((3e-12, 1e-12), "full"), ((1e-12, 3e-12), "check")])
def test_fit_writes_the_weights_of_the_better_full_run(tmp_path, monkeypatch, capsys, bows, kept):
    fit = fit_module()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/pi.sp").write_text((ROOT / "circuits/pi.sp").read_text())
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    headers = []
    for corner in fit.CORNERS:
        (tmp_path / f"{corner}.spice").write_text(".param vdd=1.8\n")
        headers += ["--header", f"{corner}={tmp_path / corner}.spice"]
    runs = []

    def measure(headers, weights, folder, codes):
        bow = 0.0 if codes is not None else bows[sum(name != "round0" for name in runs)]
        runs.append(folder.name)
        edges = 100e-12 + np.arange(CODES) * STEP + bow * np.sin(2 * np.pi * np.arange(CODES) / 32)
        figures = {"clk_edge": edges % PERIOD, "power": 1e-3, "cpu_seconds": 1.0}
        if codes is None:
            inl, dnl = linearity(figures["clk_edge"])
            figures.update(clk_inl=inl, clk_dnl=dnl, mean_step=STEP)
        return {corner: figures for corner in fit.CORNERS}

    monkeypatch.setattr(fit, "measure", measure)
    monkeypatch.setattr(sys, "argv", ["pi_fit.py", "--rounds", "0", "--full-rounds", "1", "--write",
                                      "--out", str(tmp_path / "fit")] + headers)
    fit.main()
    printed = capsys.readouterr().out
    assert runs == ["round0", "check", "full1"]
    assert "kept weights, inl_ps = 1.00" in printed
    line = next(text for text in printed.splitlines() if text.startswith(f"{kept} ") and " weights " in text)
    assert fit.read_weights((tmp_path / "circuits/pi.sp").read_text()) == pytest.approx(
        [float(word) for word in line.split(" weights ")[1].split()], abs=1e-3)
