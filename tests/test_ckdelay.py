import re
from pathlib import Path

import numpy as np
import pytest

from jeweleye import ckdelay
from jeweleye.ckdelay import (CODE_TIME, PERIOD, SETTLE, START, DelayError, crossings, delay_figures, drive_phase, figures,
                              path_delays, read_waveform, settled_delays)

from test_pi_phase import clock_cells

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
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
    """clk, clkb, the error clocks and the delayed clocks, the code stepping every CODE_TIME from START.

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

def measure(wave, count):
    found = path_delays(wave, count)
    return {"ev": found["rise_ev"], "od": found["rise_od"], **found}


def test_delay_of_every_code():
    found = measure(stepped_wave(LINE, LINE + 1.5e-12), count=8)
    assert np.allclose(found["ev"], LINE, atol=0.05e-12)
    assert np.allclose(found["od"], LINE + 1.5e-12, atol=0.05e-12)
    assert np.allclose(found["source"], PHASE, atol=0.05e-12)


def test_step_of_twice_the_size_reads_twice():
    found = measure(stepped_wave(2 * LINE, 2 * LINE), count=8)
    assert np.allclose(np.diff(found["ev"]), 8e-12, atol=0.05e-12)


def test_delay_longer_than_half_a_period():
    delays = 600e-12 + np.arange(8) * 6e-12
    found = measure(stepped_wave(delays, delays), count=8)
    assert np.allclose(found["ev"], delays, atol=0.05e-12)


def test_falling_edges_give_the_fall_path():
    # clk_d is high for 55 % of the period, so it falls 50 ps later behind the clkb rise than it rises
    found = measure(stepped_wave(LINE, LINE, duty_ev=0.55), count=8)
    assert np.allclose(found["ev"], LINE, atol=0.05e-12)
    assert np.allclose(found["fall_ev"], LINE + 50e-12, atol=0.05e-12)
    steady = measure(stepped_wave(np.full(8, 60e-12), np.full(8, 60e-12), duty_od=0.45), count=8)
    assert np.allclose(steady["fall_od"], 10e-12, atol=0.05e-12)


def test_even_and_odd_are_not_swapped():
    found = measure(stepped_wave(LINE, LINE + 20e-12), count=8)
    assert np.allclose(found["od"] - found["ev"], 20e-12, atol=0.05e-12)


def test_copy_delay_of_both_clocks():
    found = measure(stepped_wave(LINE, LINE + 1.5e-12, copy_ev=45e-12, copy_od=61e-12), count=8)
    assert np.allclose(found["copy_ev"], 45e-12, atol=0.05e-12)
    assert np.allclose(found["copy_od"], 61e-12, atol=0.05e-12)


def test_power_of_each_code():
    power = 1e-3 + np.arange(8) * 0.1e-3
    found = measure(stepped_wave(LINE, LINE, power=power), count=8)
    assert np.allclose(found["power"], power, rtol=1e-3)


def test_skipped_edge_fails():
    with pytest.raises(DelayError, match="code 3: no delayed edge"):
        measure(stepped_wave(LINE, LINE, drop=START + 3 * CODE_TIME + SETTLE + 0.2e-9), count=8)


def test_first_source_edge_after_settling_is_read():
    source = START + SETTLE + np.array([-0.1e-9, 0.9e-9])
    found = settled_delays(source, np.array([source[0] + 50e-12, source[1] + 52e-12]), 1)
    assert found == pytest.approx([52e-12])


def test_code_without_a_settled_source_edge_fails():
    source = START + np.array([SETTLE - 0.1e-9, CODE_TIME + 0.5e-9])
    with pytest.raises(DelayError, match="code 0: no source edge"):
        settled_delays(source, source + 50e-12, 2)


def test_delayed_edge_after_the_next_step_fails():
    source = START + np.array([CODE_TIME - 0.3e-9, CODE_TIME + 1.5e-9])
    with pytest.raises(DelayError, match="code 0: the delayed edge falls after the next step"):
        settled_delays(source, source + 400e-12, 2)


def test_delay_past_a_period_fails():
    source = START + SETTLE + np.array([0.05e-9, CODE_TIME + 0.05e-9])
    with pytest.raises(DelayError, match="within a period"):
        settled_delays(source, source + 1.05e-9, 2)


# TABLES

def inl_clocks(skew=3e-12, low=0.49):
    """clk rising at 100 ps plus one step a code, clkb falling skew later and rising low periods after that."""
    clk = (100e-12 + np.arange(128) * PERIOD / 128) % PERIOD
    clkb_fall = (clk + skew) % PERIOD
    return {"clk_edge": clk, "clk_fall": (clk + 0.5 * PERIOD) % PERIOD, "clkb_fall": clkb_fall,
            "clkb_edge": (clkb_fall + low * PERIOD) % PERIOD}


def line_paths(ev, od):
    return {"rise_ev": ev, "rise_od": od, "fall_ev": ev + 1e-12, "fall_od": od,
            "copy_ev": np.full(64, 250e-12), "copy_od": np.full(64, 251e-12), "power": np.full(64, 1e-3)}


def test_table_adds_the_clock_skew_to_the_line():
    ev = 260e-12 + 4e-12 * np.arange(64)
    found = delay_figures(line_paths(ev, ev + 2e-12), inl_clocks(skew=3e-12))
    assert found["data_clock_delay_ev"] == pytest.approx(ev + 3e-12, abs=0.001e-12)
    # clkb_d follows the clk fall, which comes 0.01 period less 3 ps after the clkb rise
    assert found["data_clock_delay_od"] == pytest.approx(ev + 2e-12 + 0.01 * PERIOD - 3e-12, abs=0.001e-12)
    assert found["error_clock_delay_ev"] == pytest.approx(253e-12, abs=0.001e-12)
    assert found["copy_delay_ev"] == pytest.approx(np.full(64, 253e-12), abs=0.001e-12)


def test_clkb_falling_before_clk_gives_a_smaller_delay():
    ev = 260e-12 + 4e-12 * np.arange(64)
    early = delay_figures(line_paths(ev, ev), inl_clocks(skew=-3e-12))
    late = delay_figures(line_paths(ev, ev), inl_clocks(skew=3e-12))
    assert late["data_clock_delay_ev"] - early["data_clock_delay_ev"] == pytest.approx(np.full(64, 6e-12), abs=0.001e-12)


def test_windows_follow_the_pi_codes_of_the_stepped_run():
    # clkb falls 2 ps after clk from pi code 64 on, so the second pass reads 2 ps longer
    ev = 260e-12 + 4e-12 * np.arange(64)
    clocks = inl_clocks(skew=0.0)
    clocks["clkb_fall"][64:] += 2e-12
    found = delay_figures(line_paths(ev, ev), clocks)
    run = found["data_clock_runs_ev"][0]
    assert len(found["data_clock_runs_ev"]) == 1 and len(run) == 129
    assert run[:64] == pytest.approx(ev, abs=0.001e-12)
    assert run[64:128] == pytest.approx(ev + 2e-12, abs=0.001e-12)
    assert run[128] == pytest.approx(ev[0], abs=0.001e-12)
    assert found["data_clock_delay_ev"][1:] == pytest.approx(ev[1:] + 1e-12, abs=0.001e-12)


def test_duty_from_the_source_low_time_and_both_paths():
    ev = 260e-12 + 4e-12 * np.arange(64)
    found = delay_figures(line_paths(ev, ev), inl_clocks(low=0.49))
    # clk_d is high from the clkb fall plus the rise path to the clkb rise plus the fall path, 1 ps longer
    assert found["data_clock_duty_ev"] == pytest.approx(np.full(64, 0.49 + 0.001), abs=1e-6)
    assert found["data_clock_duty_od"] == pytest.approx(np.full(64, 0.5), abs=1e-6)


def test_tables_refuse_incomplete_runs():
    ev = 260e-12 + 4e-12 * np.arange(64)
    clocks = inl_clocks()
    del clocks["clkb_fall"]
    with pytest.raises(DelayError, match="incomplete"):
        delay_figures(line_paths(ev, ev), clocks)
    clocks = inl_clocks()
    clocks["clk_edge"][7] = float("nan")
    with pytest.raises(DelayError, match="not finite"):
        delay_figures(line_paths(ev, ev), clocks)
    short = line_paths(ev, ev)
    short["rise_od"] = short["rise_od"][:63]
    with pytest.raises(DelayError, match="one reading"):
        delay_figures(short, inl_clocks())


# DRIVER

def test_driver_places_the_clkb_fall_after_each_step():
    inl = {"clkb_fall": [0.7e-9], "out_edge": [0.55e-9]}
    phase = drive_phase(inl)
    # the buffer lags its input by 150 ps, so the input crosses at 230 ps after a whole ns
    crossing = (phase + ckdelay.DRIVE_LEAD + 0.25e-9) % PERIOD
    assert crossing == pytest.approx(ckdelay.SOURCE_AT - 150e-12, abs=0.001e-12)


def test_delay_run_refuses_incomplete_inl_figures(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("\n".join(f".subckt {cell} a b\n.ends" for cell in ckdelay.CELLS) + "\n")
    with pytest.raises(DelayError, match="incomplete"):
        ckdelay.delay_run(header, [netlist], tmp_path / "run",
                          {"first": {"out_edge": [0.1e-9], "swing": [0.8], "common": [1.4]}})
    first = {"out_edge": [0.1e-9], "clkb_fall": [0.3e-9], "swing": [float("nan")], "common": [1.4]}
    with pytest.raises(DelayError, match="not finite"):
        ckdelay.delay_run(header, [netlist], tmp_path / "run", {"first": first})
    with pytest.raises(DelayError, match="no first window"):
        ckdelay.delay_run(header, [netlist], tmp_path / "run", {name: values for name, values in first.items()})


def test_delay_run_needs_every_cell(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt ckbuf a b\n.ends\n")
    with pytest.raises(DelayError, match="lack bias"):
        ckdelay.delay_run(header, [netlist], tmp_path / "run", {})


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

def test_deck_places_every_demux_cell_on_the_data_clock():
    demux = (ROOT / "circuits/demux.sp").read_text()
    expected = clock_cells(demux, "demux", {"clk": "clk", "clkb": "clkb"})
    late = expected.pop("xlate")
    assert late[0] == "demux_late"
    expected.update(clock_cells(demux, "demux_late", {"clk": "clk", "clkb": "clkb"}))
    deck = ".subckt deck\n" + (ROOT / "benches/ckdelay.sp").read_text().split("\n", 1)[1] + "\n.ends\n"
    placed = {name: cell for name, cell in clock_cells(deck, "deck", {"clk_d": "clk", "clkb_d": "clkb"}).items()
              if cell[0].startswith("demux")}
    assert placed == expected
    assert set(placed) == {"xca", "xcb", "xp1", "xn1"}


def test_deck_clocks_every_slicer_from_its_own_line():
    deck = ".subckt deck\n" + (ROOT / "benches/ckdelay.sp").read_text().split("\n", 1)[1] + "\n.ends\n"
    clocks = {"clk_d": "clk_d", "clkb_d": "clkb_d", "clk_e": "clk_e", "clkb_e": "clkb_e"}
    slicers = {name: cell for name, cell in clock_cells(deck, "deck", clocks).items() if cell[0].startswith("slicer")}
    assert slicers == {"xdata_ev": ("slicer_data_held", {2: "clk_d"}), "xdata_od": ("slicer_data_held", {2: "clkb_d"}),
                       "xerr_ev": ("slicer_err_held", {2: "clk_e"}), "xerr_od": ("slicer_err_held", {2: "clkb_e"})}


def test_delay_code_steps_once_per_divider_cycle():
    assert CODE_TIME == pytest.approx(4 * PERIOD)
    bit0 = next(line for line in ckdelay.delay_sources(4, CODE_TIME) if line.startswith("Vdelay0 "))
    times = [float(word) for word in re.findall(r"([0-9.e+-]+) \{vdd\*", bit0)]
    changes = START + np.array([1, 2, 3]) * CODE_TIME
    assert times[1:] == pytest.approx(np.ravel(np.column_stack([changes, changes + 100e-12])), abs=1e-15)


# STAND-INS

def devices(lines):
    return {line.split()[0].lower(): [word.lower() for word in line.split()[1:]] for line in lines[1:-1]}


def test_held_slicer_feeds_each_reference_from_one_copy_of_the_widest_source_at_code_32():
    text = (ROOT / "circuits/slicer_data.sp").read_text()
    held = ckdelay.held_slicer(text, "slicer_data")
    assert held[0].split()[1] == "slicer_data_held" and held[-1] == ".ends slicer_data_held"
    found = devices(held)
    widest = devices(ckdelay.subcircuit(text, "slicer_data"))["xms5"]
    assert not [name for name in found if re.fullmatch(r"xm(t[0-5][np]|i[0-5][np]|up|u0|s[0-5])", name)]
    assert found["xmsrc_ref_p"] == ["ref_p"] + widest[1:]
    assert found["xmsrc_ref_n"] == ["ref_n"] + widest[1:]
    assert "nf=32" in widest
    assert not any(word.startswith("src") for words in found.values() for word in words)


def test_balanced_sources_need_equal_fingers_on_each_reference():
    head, tail = [".subckt toy ref_p ref_n vbn vss"], [".ends toy"]
    wide = "XMs5 ref_n vbn vss vss nfet W=4 L=16 nf=4"
    even = head + ["XMu0 ref_p vbn vss vss nfet W=1 L=16", "XMs1 ref_p vbn vss vss nfet W=3 L=16 nf=3", wide] + tail
    merged = devices(ckdelay.balanced_sources(even[:-1]) + tail)
    assert merged == {"xmsrc_ref_p": ["ref_p", "vbn", "vss", "vss", "nfet", "w=4", "l=16", "nf=4"],
                      "xmsrc_ref_n": ["ref_n", "vbn", "vss", "vss", "nfet", "w=4", "l=16", "nf=4"]}
    uneven = head + ["XMu0 ref_p vbn vss vss nfet W=1 L=16", "XMs1 ref_p vbn vss vss nfet W=2 L=16 nf=2", wide] + tail
    assert ckdelay.balanced_sources(uneven[:-1]) == uneven[:-1]


def test_held_slicer_follows_the_code_either_way():
    text = (ROOT / "circuits/slicer_err.sp").read_text()
    low = devices(ckdelay.held_slicer(text, "slicer_err", code=31))
    high = devices(ckdelay.held_slicer(text, "slicer_err", code=33))
    assert [low[f"xms{bit}"][0] for bit in range(6)] == ["ref_n"] * 5 + ["ref_p"]
    assert [high[f"xms{bit}"][0] for bit in range(6)] == ["ref_n"] + ["ref_p"] * 4 + ["ref_n"]
    assert low["xmu0"][0] == high["xmu0"][0] == "ref_p"


def test_held_slicer_keeps_every_device_on_the_clock_and_the_core():
    text = (ROOT / "circuits/slicer_err.sp").read_text()
    whole = devices(ckdelay.subcircuit(text, "slicer_err"))
    held = devices(ckdelay.held_slicer(text, "slicer_err"))
    on_clock = {name for name, words in whole.items() if "clk" in words[:4]}
    assert on_clock == {"xmtail", "xmron", "xmrop", "xmrdn", "xmrdp"}
    sources = {name for name in whole if re.fullmatch(r"xm(s[0-5]|u0)", name)}
    kept = set(whole) - sources - {name for name in whole if re.fullmatch(r"xm(t[0-5][np]|i[0-5][np]|up)", name)}
    assert set(held) == kept | {"xmsrc_ref_p", "xmsrc_ref_n"}
    assert all(held[name] == whole[name] for name in kept)


def test_held_slicer_refuses_a_slicer_without_every_switch():
    with pytest.raises(DelayError, match="DAC switches"):
        ckdelay.held_slicer((CASES / "slicer_err_no_switch.sp").read_text(), "slicer_err")
    with pytest.raises(DelayError, match="no subcircuit slicer_data"):
        ckdelay.held_slicer((CASES / "slicer_err_no_switch.sp").read_text(), "slicer_data")


def test_held_line_drops_buffers_and_the_capacitors_behind_open_switches():
    text = (ROOT / "circuits/ckdelay.sp").read_text()
    held = ckdelay.held_line(text)
    cells = {line.split()[1]: index for index, line in enumerate(held) if line.startswith(".subckt")}
    assert set(cells) == {"ckdelay_bank_held", "ckdelay_bank_upper_held", "ckdelay_bank_last_held",
                          "ckdelay_path_held", "ckdelay_held"}
    for cell in ("ckdelay_bank", "ckdelay_bank_upper", "ckdelay_bank_last"):
        whole = devices(ckdelay.subcircuit(text, cell))
        start = cells[f"{cell}_held"]
        bank = devices(held[start:held.index(f".ends {cell}_held") + 1])
        assert set(bank) == {name for name in whole if name.startswith("xms")}
        assert all(bank[name] == whole[name] for name in bank)
    top = devices(held[cells["ckdelay_held"]:])
    assert top == {"xp": ["clkb", "clk_d"] + ["vss"] * 6 + ["vdd", "vss", "ckdelay_path_held"],
                   "xn": ["clk", "clkb_d"] + ["vss"] * 6 + ["vdd", "vss", "ckdelay_path_held"]}
    path = devices(held[cells["ckdelay_path_held"]:held.index(".ends ckdelay_path_held") + 1])
    cells = {name: ckdelay.instance_cell(words) for name, words in path.items()}
    assert [cells[name] for name in ("x1", "x2", "x3", "x4")] == ["ckdelay_inv"] * 4
    assert [cells[name] for name in ("xb1", "xb2", "xb3", "xb4")] == [
        "ckdelay_bank_held", "ckdelay_bank_held", "ckdelay_bank_upper_held", "ckdelay_bank_last_held"]


def test_held_line_refuses_a_bank_without_its_capacitors():
    with pytest.raises(DelayError, match="MOS capacitor"):
        ckdelay.held_line((CASES / "ckdelay_bank_no_capacitor.sp").read_text())


def test_deck_holds_the_copy_at_code_0(tmp_path, monkeypatch):
    netlists = [ROOT / f"circuits/{cell}.sp" for cell in ("slicer_data", "slicer_err", "ckdelay")]
    stop = ckdelay.write_deck(tmp_path, tmp_path / "header.spice", netlists, 0.1e-9, 0.5, 1.4)
    deck = (tmp_path / "run.sp").read_text()
    assert stop == pytest.approx(START + ckdelay.CODES * CODE_TIME + PERIOD)
    for cell in ("slicer_data_held", "slicer_err_held", "ckdelay_held"):
        assert len(re.findall(rf"^\.subckt {cell} ", deck, re.M)) == 1
    moved = tmp_path / "moved.sp"
    moved.write_text(ckdelay.DECK.read_text().replace("clk_e clkb_e 0 0 0 0 0 0", "clk_e clkb_e 0 0 0 0 0 delay5"))
    monkeypatch.setattr(ckdelay, "DECK", moved)
    with pytest.raises(DelayError, match="code 0"):
        ckdelay.write_deck(tmp_path, tmp_path / "header.spice", netlists, 0.1e-9, 0.5, 1.4)


def test_both_clock_decks_take_the_same_solver_options():
    options = [re.findall(r"^\.option .*$", (ROOT / f"benches/{deck}.sp").read_text(), re.M) for deck in ("pi", "ckdelay")]
    assert options[0] == options[1] == [".option reltol=1e-3 klu abstol=1e-10 vntol=1e-5"]


def test_deck_sets_every_slicer_pin_to_the_held_code(tmp_path, monkeypatch):
    assert ckdelay.pin_codes(ckdelay.DECK.read_text().splitlines()) == {
        "trim_ev": 32, "trim_od": 32, "dlev_ev": 32, "dlev_od": 32}
    assert ckdelay.pin_codes(["Rdlev_od1 code_one dlev_od1 1k", "Rdlev_od5 0 dlev_od5 1k"]) == {"dlev_od": 2}
    netlists = [ROOT / f"circuits/{cell}.sp" for cell in ("slicer_data", "slicer_err", "ckdelay")]
    moved = tmp_path / "moved.sp"
    moved.write_text(ckdelay.DECK.read_text().replace("Rdlev_od0 0 dlev_od0 1k", "Rdlev_od0 code_one dlev_od0 1k"))
    monkeypatch.setattr(ckdelay, "DECK", moved)
    with pytest.raises(DelayError, match="code 32"):
        ckdelay.write_deck(tmp_path, tmp_path / "header.spice", netlists, 0.1e-9, 0.5, 1.4)


def test_held_latch_puts_its_nodes_on_the_rails_of_the_decision():
    text = (ROOT / "circuits/slicer_data.sp").read_text()
    whole = devices(ckdelay.subcircuit(text, "slicer_data"))
    high = devices(ckdelay.held_slicer(text, "slicer_data", decision=1))
    low = devices(ckdelay.held_slicer(text, "slicer_data", decision=0))
    for held in (high, low):
        assert not set(ckdelay.LATCH + ckdelay.OUTPUT) & set(held)
        assert not any(node in ("hold", "hold_b") for words in held.values() for node in words)
        assert {name for name in set(whole) - set(held)} == set(ckdelay.LATCH + ckdelay.OUTPUT) | {
            name for name in whole if re.fullmatch(r"xm(t[0-5][np]|i[0-5][np]|up|u0|s[0-5])", name)}
    assert high["xmls"][0] == "vss" and high["xmlr"][0] == "vdd"
    assert low["xmls"][0] == "vdd" and low["xmlr"][0] == "vss"
    for name in ("xmtail", "xmron", "xmrop", "xmrdn", "xmrdp", "xmsp", "xmsn", "xmrp", "xmrn"):
        assert high[name] == low[name] == whole[name]


def test_held_latch_refuses_a_buffer_off_the_latch():
    with pytest.raises(DelayError, match="keepers and buffers"):
        ckdelay.held_slicer((CASES / "slicer_data_buffer_on_hold.sp").read_text(), "slicer_data", decision=1)
    with pytest.raises(DelayError, match="output latch"):
        ckdelay.held_slicer((CASES / "slicer_err_no_switch.sp").read_text().replace("XMkp2", "* XMkp2"),
                            "slicer_err", decision=1)


def test_deck_decision_follows_its_input_difference():
    body = ckdelay.DECK.read_text().splitlines()
    assert ckdelay.input_decision(body) == 1
    assert ckdelay.input_decision(["Vin_p hold_p 0 1.1", "Vin_n hold_n 0 1.2"]) == 0
    with pytest.raises(DelayError, match="apart"):
        ckdelay.input_decision(["Vin_p hold_p 0 1.2", "Vin_n hold_n 0 1.2"])
    with pytest.raises(DelayError, match="apart"):
        ckdelay.input_decision(["Vin_p hold_p 0 1.2"])
    with pytest.raises(DelayError, match="plain level"):
        ckdelay.input_decision(["Vin_p hold_p 0 {vdd}", "Vin_n hold_n 0 1.2"])
