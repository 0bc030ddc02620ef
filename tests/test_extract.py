import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jeweleye import extract, measure
from jeweleye.extract import ExtractError

CASES = Path(__file__).parent / "cases"
UI = 500e-12


# CORNER DATA

def test_load_good_corner():
    data = extract.load(CASES / "corner_good.json")
    assert data.corner == "tt"
    assert data.mode_boost == {"long": 4, "short": 1}
    assert len(data.clk_edge) == 128 and len(data.dac["trim_od"]) == 64
    assert data.decision_delay["od"] == pytest.approx(33e-12)
    t, v = data.pulse_of("long")
    assert t[0] == pytest.approx(8.39e-9) and t[3] - t[0] == pytest.approx(15e-12)
    assert v[3] == pytest.approx(0.29)
    assert data.pulse_of("long", 6)[1][5] == pytest.approx(-0.087)
    assert data.gain(15)[1] == pytest.approx(6.98 - 0.5j)


def test_load_missing_field_fails():
    with pytest.raises(ExtractError, match="clk_edge"):
        extract.load(CASES / "corner_missing.json")


def test_load_garbled_file_fails():
    with pytest.raises(ExtractError, match="not valid JSON"):
        extract.load(CASES / "corner_garbled.json")


def test_load_absent_file_fails(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.load(tmp_path / "corner.json")


def altered(tmp_path, change):
    table = json.loads((CASES / "corner_good.json").read_text())
    change(table)
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda t: t["clk_edge"].pop(), "clk_edge holds 127"),
    (lambda t: t["dac"]["err_od"].__setitem__(5, "n/a"), r"dac.err_od\[5\]"),
    (lambda t: t["clkb_edge"].__setitem__(0, 1.2e-9), r"clkb_edge\[0\]"),
    (lambda t: t["pulse"]["short"]["1"].pop("t0"), "t0"),
    (lambda t: t["mode_boost"].__setitem__("short", 3), "mode's boost code 3"),
    (lambda t: t["ac"]["gain"].pop("15"), "ac.gain lacks 15"),
    (lambda t: t["ac"]["gain"]["2"][1].pop(), r"ac.gain.2\[1\]"),
    (lambda t: t["cal_offset"].__setitem__("ev", None), "cal_offset.ev"),
    (lambda t: t.__setitem__("duty", math.nan), "duty"),
    (lambda t: t.__setitem__("limit_gain", 3.0), "unknown fields limit_gain"),
    (lambda t: t.__setitem__("data_clock_delay", {"ev": [1e-10] * 64}), "an ev and an od table"),
    (lambda t: t.__setitem__("data_clock_delay", {"ev": [1e-10] * 64, "od": [1e-10] * 63}),
     "data_clock_delay.od holds 63"),
])
def test_load_rejects_a_bad_field(tmp_path, change, message):
    with pytest.raises(ExtractError, match=message):
        extract.load(altered(tmp_path, change))


def test_save_and_load_agree(tmp_path):
    data = extract.load(CASES / "corner_good.json")
    extract.save(data, tmp_path / "corner.json")
    assert extract.load(tmp_path / "corner.json") == data


# PULSE ALIGNMENT

def triangle_run(launch, peak_after_launch, height=0.3, baseline=0.012, stop=12e-9):
    t = np.arange(0.0, stop, 1e-12)
    peak = launch + peak_after_launch
    y = baseline + height * np.clip(1 - np.abs(t - peak) / 200e-12, 0, None)
    return t, y


@pytest.mark.parametrize("launch", [1e-9, 2.3e-9])
def test_pulse_window_counts_from_the_launch(launch):
    t, y = triangle_run(launch, 3.0e-9)
    t0, v = extract.pulse_window(t, y, launch, 1.5e-9, 2e-9, 5e-12)
    assert t0 == pytest.approx(1.5e-9)
    assert v.size == 701
    assert t0 + 5e-12 * np.argmax(v) == pytest.approx(3.0e-9)
    assert v.max() == pytest.approx(0.3, abs=1e-6)
    assert v[0] == pytest.approx(0.0, abs=1e-9)


def test_pulse_window_keeps_a_late_grid_on_the_launch():
    t, y = triangle_run(1e-9, 3.0023e-9)
    t0, v = extract.pulse_window(t, y, 1e-9, 1.5e-9, 2e-9, 5e-12)
    assert t0 == pytest.approx(1.5e-9)
    assert t0 + 5e-12 * np.argmax(v) == pytest.approx(3.0e-9)


def test_pulse_window_without_room_fails():
    t, y = triangle_run(1e-9, 1.0e-9)
    with pytest.raises(ExtractError, match="no room"):
        extract.pulse_window(t, y, 1e-9, 1.5e-9, 2e-9, 5e-12)
    t, y = triangle_run(1e-9, 9.0e-9)
    with pytest.raises(ExtractError, match="no room"):
        extract.pulse_window(t, y, 1e-9, 1.5e-9, 4e-9, 5e-12)


def test_pulse_window_without_baseline_fails():
    t, y = triangle_run(1e-9, 3e-9)
    with pytest.raises(ExtractError, match="baseline"):
        extract.pulse_window(t[2000:], y[2000:], 1e-9, 1.5e-9, 2e-9, 5e-12)


# CURSORS

def falling_pulse(zero, pre=0.004, main=0.3):
    """A pulse whose tail after the peak is a straight line through zero at peak + UI + zero."""
    peak = 5e-9
    slope = main / (UI + zero)
    knots = [peak - 2 * UI, peak - UI, peak, peak + 1.6 * UI]
    values = [0.0, pre, main, main - slope * 1.6 * UI]
    t = np.arange(3e-9, 7e-9, 1e-12)
    return t, np.interp(t, knots, values), main * zero / (UI + zero)


@pytest.mark.parametrize("zero", [-87e-12, 40e-12])
def test_cursors_known_pulse(zero):
    t, v, post = falling_pulse(zero)
    found = extract.cursors(t, v)
    assert found["peak"] == pytest.approx(5e-9)
    assert found["main"] == pytest.approx(0.3)
    assert found["pre"] == pytest.approx(0.004)
    assert found["post"] == pytest.approx(post, abs=1e-6)
    assert found["h1_zero"] == pytest.approx(zero, abs=0.5e-12)


# CLOCK AND SWING

def square(duty, period=1e-9, cycles=12):
    t = np.arange(0.0, cycles * period, 1e-12)
    return t, np.where((t % period) < duty * period, 1.8, 0.0)


@pytest.mark.parametrize("duty", [0.6, 0.4])
def test_duty_cycle(duty):
    t, clock = square(duty)
    assert extract.duty_cycle(t, clock, 0.9, 0.5e-9) == pytest.approx(duty, abs=2e-3)


def test_duty_cycle_of_a_stopped_clock_fails():
    t = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(ExtractError):
        extract.duty_cycle(t, np.full(t.size, 1.8), 0.9)


def test_limit_swing_takes_either_sign():
    assert extract.limit_swing(np.array([-0.71, 0.2, 0.65])) == pytest.approx(0.71)
    assert extract.limit_swing(np.array([0.71, 0.2, -0.65])) == pytest.approx(0.71)


def test_sweep_instants_follow_the_clock():
    rises, falls = extract.sweep_instants(0.8e-9, 0.3e-9)
    offsets = [rise - measure.ck0_edge(extract.SWEEP_FIRST_CYCLE + k) - 0.8e-9 for k, rise in enumerate(rises)]
    lead = extract.DECISION_GUESS - extract.FRONT_END_GUESS
    assert np.allclose(np.array(offsets) - lead, extract.SWEEP_OFFSETS)
    assert np.allclose(np.array(falls) - np.array(rises), 0.5e-9)
    later = extract.sweep_instants(0.3e-9, 0.8e-9)
    assert np.allclose(np.array(later[1]) - np.array(later[0]), 0.5e-9)
    assert later[0][0] == pytest.approx(rises[0] - 0.5e-9)



def test_sweep_window_covers_both_slicers_with_room():
    offsets = np.asarray(extract.SWEEP_OFFSETS)
    assert np.allclose(np.diff(offsets), extract.SWEEP_STEP)
    assert extract.SWEEP_STEP <= 2.5e-12
    assert offsets[0] <= -24e-12 - 10e-12
    assert offsets[-1] >= 6e-12 + 10e-12


# CODES AND DECKS

def test_pi_pins():
    assert [k for k, bit in enumerate(extract.pi_pins(0)) if bit] == list(range(32))
    assert [k for k, bit in enumerate(extract.pi_pins(33)) if bit] == list(range(33, 64)) + [64]
    assert [k for k, bit in enumerate(extract.pi_pins(127)) if bit] == list(range(31)) + [127]
    with pytest.raises(ExtractError):
        extract.pi_pins(128)


def test_code_levels():
    assert extract.code_levels("boost", 5, 4, 1.8) == {"boost0": 1.8, "boost1": 0.0, "boost2": 1.8, "boost3": 0.0}


WIRING = """\
.subckt rx_lane in_p in_n clk_in boost0 vdd_a vdd_b
+ vss
* BLOCKS
xa in_p in_n mid boost0 vdd_a vss block_a
xb mid clk_in out vdd_b vss block_b gain=2
cw_mid mid vss 20f  $ 100 um
cw_out out vss 8f  $ 40 um
.ends
"""


def test_lane_part_keeps_named_instances_and_their_wires():
    text, ports = extract.lane_part(WIRING, ["xa"], "part", extra=("mid", "clk"))
    assert ports == ["in_p", "in_n", "boost0", "vdd_a", "vss", "mid"]
    assert "xb " not in text and "cw_out" not in text
    assert "cw_mid mid vss 20f" in text and "$" not in text
    text, ports = extract.lane_part(WIRING, ["xa", "xb"], "part")
    assert ports == ["in_p", "in_n", "clk_in", "boost0", "vdd_a", "vdd_b", "vss"]
    assert "cw_out out vss 8f" in text
    text, ports = extract.lane_part(WIRING, ["xb"], "part", extra=("block_b", "mid"))
    assert ports == ["clk_in", "vdd_b", "vss", "mid"]


def test_lane_part_of_a_missing_instance_fails():
    with pytest.raises(ExtractError, match="xc"):
        extract.lane_part(WIRING, ["xa", "xc"], "part")
    with pytest.raises(ExtractError, match="rx_lane"):
        extract.lane_part(WIRING.replace("rx_lane", "other"), ["xa"], "part")


def slicer_cell(name, extra=""):
    latch = "\n".join(f"{device} a b c vss nfet w=1 l=0.15" for device in extract.HELD_LATCH)
    return (f".subckt {name} in_p in_n clk q qb t0 vbn vdd vss\nXMtail tail clk vss vss nfet w=6 l=0.15\n"
            f"XMinp dn in_p tail vss nfet w=5\n+ l=0.25\n{latch}\n{extra}.ends {name}\n")


def test_held_slicers_drop_only_the_output_latch():
    text = extract.held_slicers(slicer_cell("slicer_data") + slicer_cell("slicer_err"))
    assert ".subckt slicer_data_held in_p in_n clk q qb t0 vbn vdd vss" in text
    assert ".ends slicer_err_held" in text
    assert "XMinp dn in_p tail vss nfet w=5 l=0.25" in text
    assert not any(device in text.lower() for device in ("xmls ", "xmkp1 ", "xmqbn "))
    assert text.count("XMtail") == 2


def test_held_slicers_fail_on_a_changed_slicer():
    with pytest.raises(ExtractError, match="slicer_err"):
        extract.held_slicers(slicer_cell("slicer_data"))
    renamed = slicer_cell("slicer_err").replace("xmkp1 ", "xmkeep ")
    assert renamed != slicer_cell("slicer_err")
    with pytest.raises(ExtractError, match="output latch"):
        extract.held_slicers(slicer_cell("slicer_data") + renamed)


def delay_cells(bank_extra=""):
    bank = (".subckt {name} n e1 e2 vss\nXMs1 n e1 m1 vss nfet w=0.42\nXMc1 vss m1 vss vss nfet w=0.42\n"
            "XMs2 n e2 m2 vss nfet w=0.84\nXMc2 vss m2 vss vss nfet w=0.84\n{extra}.ends {name}\n")
    banks = "".join(bank.format(name=name, extra=bank_extra if name == "ckdelay_bank" else "")
                    for name in extract.DELAY_BANKS)
    path = (".subckt ckdelay_path in out e1 e2 vdd vss\nX1 in n1 vdd vss ckdelay_inv\nXb1 n1 e1 e2 vss ckdelay_bank\n"
            "Xb3 n1 e1 e2 vss ckdelay_bank_upper\nXb4 n1 e1 e2 vss ckdelay_bank_last\nXMop out n1 vdd vdd pfet w=6.6\n"
            ".ends ckdelay_path\n")
    top = (".subckt ckdelay clk clkb clk_d clkb_d d1 d2 vdd vss\nXf1 d1 e1 vdd vss ckdelay_inv\n"
           "Xp clkb clk_d e1 e2 vdd vss ckdelay_path\n.ends ckdelay\n")
    return banks + path + top


def test_held_delay_lines_drop_only_the_bank_capacitors():
    text = extract.held_delay_lines(delay_cells())
    assert "XMc" not in text
    assert text.count("XMs1 n e1 m1 vss nfet w=0.42") == 3
    assert ".subckt ckdelay_held clk clkb clk_d clkb_d d1 d2 vdd vss" in text
    assert "Xb1 n1 e1 e2 vss ckdelay_bank_held" in text and "Xb4 n1 e1 e2 vss ckdelay_bank_last_held" in text
    assert "Xp clkb clk_d e1 e2 vdd vss ckdelay_path_held" in text
    # cells outside the line keep their names
    assert "X1 in n1 vdd vss ckdelay_inv\n" in text and "XMop out n1 vdd vdd pfet w=6.6" in text


def test_held_delay_lines_fail_on_a_changed_bank():
    with pytest.raises(ExtractError, match="ckdelay_bank"):
        extract.held_delay_lines(delay_cells(bank_extra="XMs3 n e2 m3 vss nfet w=1.68\n"))
    with pytest.raises(ExtractError, match="ckdelay_path"):
        extract.held_delay_lines(delay_cells().replace(".subckt ckdelay_path", ".subckt other_path"))


def test_swap_cells_renames_only_the_named_instances():
    part = ".subckt part clk clkb\nxckdelay clk clkb a b c d vdd vss ckdelay\nxckbuf p n clk clkb vdd vss ckbuf\n.ends part\n"
    text = extract.swap_cells(part, ("ckdelay",))
    assert "xckdelay clk clkb a b c d vdd vss ckdelay_held" in text
    assert "xckbuf p n clk clkb vdd vss ckbuf\n" in text


FRONT = """.subckt part ctle_p ctle_n clk_d vbn vdd vss
xctle ctle_p ctle_n vbn vdd vss ctle
xdata_ev ctle_p ctle_n clk_d d_ev dq_ev t0 vbn
+ vdd vss slicer_data
cw_ctle_p ctle_p vss 24f
cw_d_ev d_ev vss 8f
cw_clk_d clk_d vss 20f
.ends part
"""


def test_held_part_moves_outputs_to_vss_and_drops_their_wires():
    text = extract.held_part(FRONT)
    assert "xdata_ev ctle_p ctle_n clk_d vss vss t0 vbn vdd vss slicer_data_held" in text.replace("\n+", "")
    assert "cw_d_ev" not in text and "d_ev" not in text and "dq_ev" not in text
    assert "cw_ctle_p ctle_p vss 24f" in text and "cw_clk_d clk_d vss 20f" in text
    assert "xctle ctle_p ctle_n vbn vdd vss ctle" in text


def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain gain\n 1e6 1.0 -0.01\n 1e9 4.0 -2.0\n")
    freq, gain = extract.read_ac(path)
    assert freq.tolist() == [1e6, 1e9]
    assert gain[1] == 4.0 - 2.0j
    path.write_text(" frequency gain\n 1e6 1.0\n 1e9 4.0\n")
    with pytest.raises(ExtractError):
        extract.read_ac(path)
    path.write_text(" frequency gain gain\n 1e6 1.0 -0.01\n 1e9 4.0 nan(x)\n")
    with pytest.raises(ExtractError):
        extract.read_ac(path)


# LANE SUBSET

def lane_table():
    table = json.loads((CASES / "corner_good.json").read_text())
    table["scope"] = "lane"
    table["pulse"] = {"long": {"4": table["pulse"]["long"]["4"]}}
    del table["ac"], table["limit_swing"]
    return table


def written(tmp_path, table):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(table))
    return path


def test_lane_subset_loads_and_saves(tmp_path):
    data = extract.load(written(tmp_path, lane_table()))
    assert data.scope == "lane" and data.ac is None and data.limit_swing is None
    assert data.pulse_of("long")[1][3] == pytest.approx(0.29)
    with pytest.raises(ExtractError, match="no short pulse"):
        data.pulse_of("short")
    with pytest.raises(ExtractError, match="no ac table"):
        data.gain(15)
    extract.save(data, tmp_path / "again.json")
    assert extract.load(tmp_path / "again.json") == data
    assert json.loads((tmp_path / "again.json").read_text())["scope"] == "lane"


@pytest.mark.parametrize("change, message", [
    (lambda t: t.__setitem__("ac", {"freq": [1e6], "gain": {}}), "holds ac"),
    (lambda t: t.__setitem__("limit_swing", 0.6), "holds limit_swing"),
    (lambda t: t["pulse"].__setitem__("short", {"1": t["pulse"]["long"]["4"]}), "other than long"),
    (lambda t: t["pulse"]["long"].__setitem__("6", t["pulse"]["long"]["4"]), "other boost codes"),
    (lambda t: t["mode_boost"].__setitem__("long", 5), "mode's boost code 5"),
    (lambda t: t.__setitem__("scope", "partial"), "scope 'partial'"),
    (lambda t: t.__setitem__("scope", "full"), "pulse lacks short"),
])
def test_lane_subset_rejects_a_bad_field(tmp_path, change, message):
    table = lane_table()
    change(table)
    with pytest.raises(ExtractError, match=message):
        extract.load(written(tmp_path, table))


def test_full_data_without_ac_fails(tmp_path):
    with pytest.raises(ExtractError, match="lacks ac"):
        extract.load(altered(tmp_path, lambda t: t.pop("ac")))


def test_lane_figures_leave_out_what_was_not_run(tmp_path):
    data = extract.load(written(tmp_path, lane_table()))
    seconds = {"front_end": 10.0, "pi_phase": 200.0, "sweep": 30.0, "dac": 50.0, "other": 1.0, "python": 2.0}
    rows = extract.figures(data, seconds, {"spread": {"ev": 3e-12, "od": 3e-12}, "stepped_duty": 0.5, "repeat": 1e-12,
                                           "delay_line": {"ckdelay_range_ps": 250.0}})
    assert "long_main_cursor_mv" in rows and "short_main_cursor_mv" not in rows
    assert "boost_db_c15" not in rows and "limit_swing_mv" not in rows
    assert rows["decision_delay_od_ps"] == pytest.approx(33.0)
    assert rows["extract_cpu_seconds"] == pytest.approx(293.0)
    assert rows["ckdelay_range_ps"] == pytest.approx(250.0)


def test_run_without_its_inputs_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        extract.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work", lane=True)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pad_esd a b c\n.ends\n")
    with pytest.raises(ExtractError, match="lacks term"):
        extract.run(header, cells, tmp_path / "work", lane=True)


def test_lane_subset_feeds_the_plant(tmp_path):
    from jeweleye import model
    data = extract.load(written(tmp_path, lane_table()))
    pulse = model.mode_pulse(data, "long")
    config = model.plant_config(data, "long", {4: (pulse, "transient")}, 0, 0.0)
    assert sorted(config.pulses) == [4]
    assert config.decision_delay == pytest.approx((34e-12, 35e-12))
    assert config.data_clock_delay[0][10] == pytest.approx(-2e-12 + 40e-12)
    assert config.data_clock_delay[1][0] == pytest.approx(-2e-12)
    assert len(config.clk_edge) == 128


# DELAYED CLOCK

def test_source_edges_pair_each_delayed_edge_with_its_own():
    edges = np.arange(10) * 1e-9 + 0.2e-9
    delayed = edges[2:6] + 0.35e-9
    assert extract.source_edges(edges, delayed) == pytest.approx(edges[2:6], abs=1e-18)


def test_source_edges_without_an_edge_before_fails():
    edges = np.arange(5, 10) * 1e-9
    with pytest.raises(ExtractError):
        extract.source_edges(edges, np.array([2.5e-9]))


def test_data_clock_delay_round_trips(tmp_path):
    lags = {"ev": list(np.linspace(50e-12, 400e-12, 64)), "od": list(np.linspace(52e-12, 402e-12, 64))}
    data = extract.load(altered(tmp_path, lambda t: t.__setitem__("data_clock_delay", lags)))
    extract.save(data, tmp_path / "again.json")
    again = extract.load(tmp_path / "again.json")
    assert again.data_clock_delay["od"][63] == pytest.approx(402e-12)


# DELAY LINE FROM THE INTERPOLATOR'S RUN

def inl_found():
    return {"clk_edge": np.full(128, 1e-10), "clkb_edge": np.full(128, 6e-10), "clk_duty": np.full(128, 0.5),
            "repeat": 0.0, "cpu_seconds": 100.0}


def delay_found(ev=None, od=None):
    codes = np.arange(64)
    return {"data_clock_delay_ev": 100e-12 + 4e-12 * codes if ev is None else ev,
            "data_clock_delay_od": 102e-12 + 4e-12 * codes if od is None else od,
            "error_clock_delay_ev": 90e-12, "error_clock_delay_od": 91e-12,
            "data_clock_runs_ev": [100e-12 + 4e-12 * (np.arange(129) % 64)],
            "data_clock_runs_od": [102e-12 + 4e-12 * (np.arange(129) % 64)],
            "data_clock_duty_runs_ev": [0.5 + 0.0005 * (np.arange(129) % 64)],
            "data_clock_duty_runs_od": [np.full(129, 0.49)],
            "cpu_seconds": 50.0}


def test_interpolator_runs_give_the_delay_line(monkeypatch, tmp_path):
    from jeweleye import ckdelay, pi_phase

    asked = {"order": []}

    def inl_run(header, netlists, workdir, head=None, **options):
        asked.update(options)
        head({"clkb_fall": [0.3e-9]})
        asked["order"].append("inl ended")
        return inl_found()

    def start_delay_run(header, netlists, workdir, first, **options):
        asked["first"] = first
        asked["order"].append("delay started")
        return {"run": 1}

    def finish_delay_run(started, inl):
        asked["inl"] = inl
        asked["order"].append("delay read")
        return delay_found()

    monkeypatch.setattr(pi_phase, "inl_run", inl_run)
    monkeypatch.setattr(ckdelay, "start_delay_run", start_delay_run)
    monkeypatch.setattr(ckdelay, "finish_delay_run", finish_delay_run)
    monkeypatch.setattr(ckdelay, "stop_delay_run", lambda started: asked["order"].append("delay stopped"))
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path)
    edges = extract.interpolator_edges(setup)
    assert asked["jobs"] == extract.PI_PARTS == 1
    assert asked["first"] == {"clkb_fall": [0.3e-9]}
    assert asked["order"] == ["delay started", "inl ended", "delay read", "delay stopped"]
    assert asked["inl"]["cpu_seconds"] == 100.0
    assert edges["seconds"] == pytest.approx(150.0)
    found = extract.delay_line_figures(edges)
    assert found["ckdelay_range_ps"] == pytest.approx(252.0)
    assert found["ckdelay_step_max_ps"] == pytest.approx(4.0)
    assert found["ckdelay_reversed_steps"] == 0
    assert found["ckdelay_behind_clk_e_code0_ps"] == pytest.approx(11.0)
    assert found["ckdelay_duty_min_pct"] == pytest.approx(49.0)
    assert found["ckdelay_duty_max_pct"] == pytest.approx(50.0 + 0.05 * 63)
    assert found["ckdelay_table_range_ps"] == pytest.approx(252.0)


def test_delay_line_counts_a_reversed_step_as_a_magnitude():
    ev = 100e-12 + 4e-12 * np.arange(64)
    ev[31:] -= 9e-12
    edges = {"data_clock_delay": {"ev": ev, "od": 100e-12 + 4e-12 * np.arange(64)},
             "data_clock_runs": {"ev": [np.concatenate([ev, ev, ev[:1]])], "od": [100e-12 + 4e-12 * (np.arange(129) % 64)]},
             "error_clock_delay": {"ev": 90e-12, "od": 90e-12},
             "data_clock_duty": {"ev": [np.full(129, 0.5)], "od": [np.full(129, 0.5)]}}
    found = extract.delay_line_figures(edges)
    assert found["ckdelay_reversed_steps"] == 2
    assert found["ckdelay_step_max_ps"] == pytest.approx(5.0)
    assert found["ckdelay_step_min_ps"] == pytest.approx(-5.0)
    assert found["ckdelay_range_ps"] == pytest.approx(243.0)


def test_delay_line_takes_the_worse_pass_not_the_mean():
    # Two passes read code 40 1.5 ps apart: the table's mean halves the step into it, the row takes it whole.
    runs = [100e-12 + 4e-12 * (np.arange(65) % 64) for _ in range(2)]
    runs[1][40] += 1.5e-12
    runs[1][63] -= 1e-12
    table = np.mean([run[:64] for run in runs], axis=0)
    edges = {"data_clock_delay": {"ev": table, "od": table}, "data_clock_runs": {"ev": runs, "od": runs},
             "error_clock_delay": {"ev": 90e-12, "od": 90e-12},
             "data_clock_duty": {"ev": [np.full(65, 0.5)] * 2, "od": [np.full(65, 0.5)] * 2}}
    found = extract.delay_line_figures(edges)
    assert found["ckdelay_step_max_ps"] == pytest.approx(5.5)
    assert found["ckdelay_table_step_max_ps"] == pytest.approx(4.75)
    assert found["ckdelay_range_ps"] == pytest.approx(251.0)
    assert found["ckdelay_table_range_ps"] == pytest.approx(251.5)
    assert found["ckdelay_behind_clk_e_code0_ps"] == pytest.approx(10.0)


def test_delay_run_without_the_duty_table_fails(monkeypatch, tmp_path):
    from jeweleye import ckdelay, pi_phase

    found = delay_found()
    del found["data_clock_duty_runs_od"]
    monkeypatch.setattr(pi_phase, "inl_run", lambda *args, head=None, **options: head({}) or inl_found())
    monkeypatch.setattr(ckdelay, "start_delay_run", lambda *args, **options: {})
    monkeypatch.setattr(ckdelay, "finish_delay_run", lambda *args: found)
    monkeypatch.setattr(ckdelay, "stop_delay_run", lambda started: None)
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path)
    with pytest.raises(ExtractError, match="duty"):
        extract.interpolator_edges(setup)


def test_delay_run_is_stopped_when_the_inl_run_fails(monkeypatch, tmp_path):
    from jeweleye import ckdelay, pi_phase

    stopped = []

    def inl_run(*args, head=None, **options):
        head({})
        raise pi_phase.PhaseError("code window 7: 2 edges instead of one")

    monkeypatch.setattr(pi_phase, "inl_run", inl_run)
    monkeypatch.setattr(ckdelay, "start_delay_run", lambda *args, **options: {"run": 1})
    monkeypatch.setattr(ckdelay, "stop_delay_run", stopped.append)
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path)
    with pytest.raises(pi_phase.PhaseError, match="window 7"):
        extract.interpolator_edges(setup)
    assert stopped == [{"run": 1}]


def test_inl_run_that_never_starts_the_delay_run_fails(monkeypatch, tmp_path):
    from jeweleye import pi_phase

    monkeypatch.setattr(pi_phase, "inl_run", lambda *args, **options: inl_found())
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path)
    with pytest.raises(ExtractError, match="never started"):
        extract.interpolator_edges(setup)
