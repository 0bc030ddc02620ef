import re

import numpy as np
import pytest

from jeweleye import acquire, ckdelay, lane, logic_run, measure
from jeweleye.deck import DeckError
from jeweleye.lane import LaneError, UI
from jeweleye.measure import MeasureError
from jeweleye.model import ModelError
from jeweleye.stateye import Pulse

FLIGHT = 10e-9


# WORD COMPARE AND LATENCY

def words_with_latency(sent, shift, latency_ui, count, corrupt=()):
    """Words holding sent[i + shift] at stream bit i, each clocked latency_ui after its first bit left the pad."""
    stream = np.array([sent[i + shift] if 0 <= i + shift < sent.size else 0 for i in range(16 * count)], dtype=np.int8)
    for index in corrupt:
        stream[index] ^= 1
    first_bits = 16 * np.arange(count) + shift
    edges = lane.PATTERN_START + first_bits * UI + FLIGHT + latency_ui * UI
    return edges, stream.reshape(count, 16)


def test_compare_words_finds_40_ui_latency():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -3, 40, 22)
    shift, errors, compared, first_word = lane.compare_words(sent, edges, words, FLIGHT)
    assert (shift, errors) == (-3, 0)
    assert compared >= 254
    latency = measure.latency(edges[first_word], 16 * first_word + shift, lane.PATTERN_START, FLIGHT, UI)
    assert latency == pytest.approx(40, abs=1e-6)


def test_compare_words_counts_planted_errors():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -3, 40, 22, corrupt=(50, 51, 200))
    assert lane.compare_words(sent, edges, words, FLIGHT)[:2] == (-3, 3)


def test_word_clock_off_by_one_word_changes_latency():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -3, 40, 22)
    # each word read one word clock late, as a register stage too many would do
    late = edges + 16 * UI
    shift, errors, _, first_word = lane.compare_words(sent, late, words, FLIGHT)
    latency = measure.latency(late[first_word], 16 * first_word + shift, lane.PATTERN_START, FLIGHT, UI)
    assert errors == 0
    assert latency == pytest.approx(56, abs=1e-6)


def test_compare_words_starts_settle_words_after_the_code_step():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -22, 24, 22)
    shift, errors, compared, first_word = lane.compare_words(sent, edges, words, FLIGHT)
    assert (shift, errors, first_word) == (-22, 0, lane.SETTLE_WORDS)
    assert compared == 22 * 16 - 16 * lane.SETTLE_WORDS


def test_compare_words_ignores_errors_before_the_first_word_compared():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -22, 24, 22, corrupt=(22, 24, 31))
    assert lane.compare_words(sent, edges, words, FLIGHT)[:2] == (-22, 0)
    edges, words = words_with_latency(sent, -22, 24, 22, corrupt=(32,))
    assert lane.compare_words(sent, edges, words, FLIGHT)[:2] == (-22, 1)


def test_compare_words_with_too_few_words_fails():
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -37, 24, lane.SETTLE_WORDS + lane.COMPARED_WORDS - 1)
    with pytest.raises(LaneError, match="words"):
        lane.compare_words(sent, edges, words, FLIGHT)


def test_a_pattern_that_reaches_the_words_compared_late_fails():
    # word 2 then starts 12 bits ahead of the pattern, which leaves 244 bits in 18 words
    sent = measure.prbs7(360)
    edges, words = words_with_latency(sent, -44, 24, lane.SETTLE_WORDS + lane.COMPARED_WORDS)
    with pytest.raises(LaneError, match="244 bits of the pattern, fewer than 254"):
        lane.compare_words(sent, edges, words, FLIGHT)


def words_of_run(sent, code_step, latency_ui, flight):
    """Words that a lane run reads when its first word clock edge comes at code_step.

    The run stops WORD_READ after the word clock edge it counts to, or at the end of the pattern."""
    stop = min(lane.PATTERN_START + sent.size * UI,
               code_step + (lane.SETTLE_WORDS + lane.COMPARED_WORDS - 1) * 16 * UI + lane.WORD_READ)
    count = int(np.floor((stop - lane.WORD_READ - code_step) / (16 * UI) + 1e-9)) + 1
    shift = round((code_step - latency_ui * UI - lane.PATTERN_START - flight) / UI)
    edges, words = words_with_latency(sent, shift, latency_ui + (flight - FLIGHT) / UI, count)
    assert edges[0] == pytest.approx(code_step, abs=UI)
    return shift, edges, words


@pytest.mark.parametrize("offset", range(16))
def test_the_run_compares_254_bits_at_every_word_alignment(offset):
    flight = 9.3e-9
    sent = measure.prbs7(lane.pattern_bits(flight))
    shift, edges, words = words_of_run(sent, 11e-9 + offset * UI, 24.5, flight)
    assert lane.compare_words(sent, edges, words, flight)[:3] == (shift, 0, 256)


def test_the_pattern_lasts_for_the_latest_code_step():
    flight = 9.3e-9
    sent = measure.prbs7(lane.pattern_bits(flight))
    shift, edges, words = words_of_run(sent, lane.LATEST_CODE_STEP, 24.5, flight)
    assert lane.compare_words(sent, edges, words, flight)[:3] == (shift, 0, 256)
    # one word clock to spare, for a first word clock period that the code step stretches
    shift, edges, words = words_of_run(sent, lane.LATEST_CODE_STEP + 16 * UI, 24.5, flight)
    assert lane.compare_words(sent, edges, words, flight)[:3] == (shift, 0, 256)
    shift, edges, words = words_of_run(sent, lane.LATEST_CODE_STEP + 32 * UI, 24.5, flight)
    with pytest.raises(LaneError):
        lane.compare_words(sent, edges, words, flight)


def test_pattern_bits_reach_the_last_word_read():
    last_read = lane.LATEST_CODE_STEP + 18 * 16 * UI + lane.WORD_READ
    end = lane.PATTERN_START + lane.pattern_bits(9.3e-9) * UI
    assert last_read <= end < last_read + UI


@pytest.mark.parametrize("flight", [0.0, -1e-9, float("nan"), 2e-6])
def test_pattern_bits_refuse_a_flight_time_that_is_no_channel(flight):
    with pytest.raises(LaneError):
        lane.pattern_bits(flight)


def test_compare_words_without_the_pattern_fails():
    sent = measure.prbs7(360)
    edges = lane.PATTERN_START + FLIGHT + 16 * UI * np.arange(22)
    with pytest.raises(LaneError):
        lane.compare_words(sent, edges, np.zeros((3, 16), dtype=np.int8), FLIGHT)


# WORD BITS AGAINST SLICER DECISIONS

def decision_case(delay_words=3):
    rng = np.random.default_rng(7)
    count = 400
    decision_edges = 1e-9 + 0.5e-9 * np.arange(count)
    d = rng.integers(0, 2, count).astype(np.int8)
    e = rng.integers(0, 2, count).astype(np.int8)
    words = 20
    offset = 40  # word k holds decisions 16 k + offset onward
    word_edges = decision_edges[16 * np.arange(words) + offset + 15] + delay_words * 8e-9
    d_words = d[offset:offset + 16 * words].reshape(words, 16)
    e_words = e[offset:offset + 16 * words].reshape(words, 16)
    usable = np.ones(16 * words, dtype=bool)
    usable[:16] = False
    return word_edges, d_words.copy(), e_words.copy(), decision_edges, d, e, usable


def test_word_bits_match_their_decisions():
    case = decision_case()
    shift, d_misses, e_misses, compared = lane.word_decision_check(*case)
    assert (shift, d_misses, e_misses, compared) == (40, 0, 0, 304)


def test_error_bit_mismatch_is_counted():
    word_edges, d_words, e_words, edges, d, e, usable = decision_case()
    e_words[5, 3] ^= 1
    e_words[9, 15] ^= 1
    assert lane.word_decision_check(word_edges, d_words, e_words, edges, d, e, usable)[1:3] == (0, 2)


def test_error_words_one_bit_late_are_caught():
    word_edges, d_words, e_words, edges, d, e, usable = decision_case()
    late = np.roll(e_words.reshape(-1), 1).reshape(e_words.shape)
    _, d_misses, e_misses, _ = lane.word_decision_check(word_edges, d_words, late, edges, d, e, usable)
    assert d_misses == 0
    assert e_misses > 100


def test_word_decision_check_rejects_unequal_inputs():
    word_edges, d_words, e_words, edges, d, e, usable = decision_case()
    with pytest.raises(LaneError):
        lane.word_decision_check(word_edges, d_words, e_words[:-1], edges, d, e, usable)
    with pytest.raises(LaneError):
        lane.word_decision_check(word_edges, d_words, e_words, edges, d, e, np.zeros_like(usable))


# DECISION INSTANT

def decision_sweep(true_delay, count=17, step=2e-12):
    """Clock edges every ns, each with a pulse that rises across edge + true_delay in steps, as in the fine sweep."""
    edges = 5e-9 + 1e-9 * np.arange(count)
    offsets = (np.arange(count) - count // 2 + 0.5) * step
    rises = edges + true_delay + offsets
    falls = edges + true_delay + 0.5e-9
    held = (offsets < 0).astype(int)
    return edges, held, rises, falls


def test_decision_delay_known_answer():
    edges, held, rises, falls = decision_sweep(21e-12)
    delay, spread = measure.decision_delay(edges, held, rises, falls)
    assert delay == pytest.approx(21e-12, abs=1.5e-12)
    assert spread <= 3e-12


def test_decision_delay_follows_a_negative_delay():
    edges, held, rises, falls = decision_sweep(-35e-12)
    assert measure.decision_delay(edges, held, rises, falls)[0] == pytest.approx(-35e-12, abs=1.5e-12)


def test_decision_delay_with_swapped_edges_is_not_the_answer():
    edges, held, rises, falls = decision_sweep(21e-12)
    try:
        delay, _ = measure.decision_delay(edges, held, falls, rises)
    except MeasureError:
        return
    assert abs(delay - 21e-12) > 5e-12


def test_decision_delay_without_a_flip_fails():
    edges, held, rises, falls = decision_sweep(21e-12)
    with pytest.raises(MeasureError):
        measure.decision_delay(edges, np.ones_like(held), rises, falls)


def test_decision_delay_with_a_wide_spread_fails():
    edges, held, rises, falls = decision_sweep(21e-12, step=20e-12)
    with pytest.raises(MeasureError):
        measure.decision_delay(edges, held, rises, falls)


# PATTERN PERIODS

def test_period_means_of_a_known_pattern():
    bits = measure.prbs7(3 * 127)
    t = np.arange(bits.size + 1) * UI
    t_steps = np.repeat(t, 2)[1:-1] + np.tile([1e-13, 0], bits.size)
    y_steps = np.repeat(0.2 * (2.0 * bits - 1), 2)
    drift = 1e6 * t_steps  # 1 mV a ns
    means = lane.period_means(t_steps, y_steps + drift, 0.0, t[-1])
    assert len(means) == 3
    # 64 ones and 63 zeros in a period
    level = 0.2 / 127
    for p, mean in enumerate(means):
        assert mean == pytest.approx(level + 1e6 * (p + 0.5) * 127 * UI, abs=1e-5)


def test_period_means_needs_a_whole_period():
    t = np.linspace(0, 100 * UI, 1001)
    with pytest.raises(LaneError):
        lane.period_means(t, np.zeros_like(t), 0.0, t[-1])


# DECK

LANE_PORTS = tuple(lane.subckt_line((lane.ROOT / "circuits/rx_lane.sp").read_text(), "rx_lane").split())


def deck_setup(tmp_path, ports=LANE_PORTS):
    return lane.Setup(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, channel=tmp_path / "channel.sp", rx_lane=tmp_path / "rx_lane.sp",
                      rtl=[], top=lane.LOGIC_TOP, pi_pins=128, ports=ports, vvp=tmp_path / "lane_logic.vvp")


def lane_run(settings=lane.LANE_SETTINGS):
    codes = {"boost": 4, "trim_ev": 31, "trim_od": 31, "dlev_ev": 44, "dlev_od": 44, "delay": 9, "pi": 27}
    return lane.Run(name="lane", stop=30e-9, codes=codes, drive=lane.prbs_drive(measure.prbs7(40)),
                    saves=lane.WORD_SAVES, settings=settings)


def source_points(deck, name):
    text = deck.split(f"\n{name} ")[1].split(")")[0].replace("\n+", " ")
    values = [float(x) for x in text.split("pwl(")[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_driver_holds_zero_difference_until_the_pattern(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    for name in ("vdrv_p", "vdrv_n"):
        t, v = source_points(deck, name)
        assert t[0] == 0 and v[0] == 0
        assert np.all(v[t < lane.PATTERN_START - lane.EDGE / 2] == 0)
        assert np.any(v != 0)


def test_lane_deck_carries_the_simulator_settings(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    assert ".options klu" in deck
    assert ".options abstol=1e-10 vntol=1e-05" in deck
    assert "set xtrtol=7" in deck
    assert "tran 1p 3.0000e-08 0 1e-11" in deck
    first = lane.deck_text(deck_setup(tmp_path), lane_run(lane.FIRST_SETTINGS))
    assert "klu" not in first and "xtrtol" not in first and "abstol" not in first
    assert "tran 1p 3.0000e-08 0 1e-11" in first


def test_logic_instance_follows_the_port_table(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    rows = deck.split("\na_logic ")[1].split("\n")
    text = rows[0]
    for row in rows[1:]:
        if not row.startswith("+"):
            break
        text += row[1:]
    inputs, outputs = [group.split() for group in re.findall(r"\[([^\]]*)\]", text)]
    assert inputs[:3] == ["dig_rstn", "dig_clk250", "dig_code_6"]
    assert inputs[-1] == "dig_err0" and len(inputs) == 25
    assert outputs[0] == "dig_wclk" and outputs[-1] == "dig_ctrl_0" and len(outputs) == 161
    assert "vcode_0 code_0 0 1.8" in deck and "vcode_2 code_2 0 0" in deck  # code 27
    assert "r_ctrl_127 ctrl_127 c127 1k" in deck


def lane_instance(deck):
    rows = deck.split("\nxlane ")[1].split("\n")
    text = rows[0]
    for row in rows[1:]:
        if not row.startswith("+"):
            break
        text += row[1:]
    return text.split()


def test_lane_instance_follows_the_rx_lane_ports(tmp_path):
    nodes = lane_instance(lane.deck_text(deck_setup(tmp_path), lane_run()))
    assert nodes[:8] == ["pad_p", "pad_n", "ck0", "ck90", "ck180", "ck270", "iref", "boost0"]
    assert nodes[10:13] == ["boost3", "cal", "trim_ev0"]
    assert nodes[-9:] == ["vdd_demux", "0"] + [f"delay{bit}" for bit in range(6)] + ["rx_lane"]
    assert len(nodes) == len(LANE_PORTS) + 1


def test_code_pins_drive_each_bit(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    # trim 31 is 011111, dlev 44 is 101100
    assert "vsrc_trim_ev5 src_trim_ev5 0 0\n" in deck and "vsrc_trim_ev0 src_trim_ev0 0 1.8\n" in deck
    assert "vsrc_dlev_od5 src_dlev_od5 0 1.8\n" in deck and "vsrc_dlev_od0 src_dlev_od0 0 0\n" in deck
    assert "vsrc_boost2 src_boost2 0 1.8\n" in deck and "vsrc_boost0 src_boost0 0 0\n" in deck


def test_one_more_code_bus_is_one_table_row(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "CODE_PINS", lane.CODE_PINS + (("spare", 3),))
    ports = LANE_PORTS + ("spare0", "spare1", "spare2")
    run = lane_run()
    run.codes["spare"] = 5
    deck = lane.deck_text(deck_setup(tmp_path, ports), run)
    assert "vsrc_spare2 src_spare2 0 1.8\n" in deck and "vsrc_spare1 src_spare1 0 0\n" in deck
    assert lane_instance(deck)[-4:] == ["spare0", "spare1", "spare2", "rx_lane"]


def test_delay_code_drives_its_pins(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    assert "vsrc_delay0 src_delay0 0 1.8\n" in deck and "vsrc_delay3 src_delay3 0 1.8\n" in deck
    assert "vsrc_delay1 src_delay1 0 0\n" in deck and "vsrc_delay5 src_delay5 0 0\n" in deck


def test_a_port_without_a_driver_fails(tmp_path):
    with pytest.raises(LaneError):
        lane.deck_text(deck_setup(tmp_path, LANE_PORTS + ("spare0",)), lane_run())


def test_a_code_bus_without_a_port_fails(tmp_path):
    ports = tuple(port for port in LANE_PORTS if port != "dlev_od5")
    with pytest.raises(LaneError):
        lane.deck_text(deck_setup(tmp_path, ports), lane_run())


@pytest.mark.parametrize("name, value", [("dlev_ev", 64), ("trim_od", -1), ("pi", 128), ("boost", 16),
                                         ("trim_ev", 3.0)])
def test_a_code_out_of_range_fails(tmp_path, name, value):
    run = lane_run()
    run.codes[name] = value
    with pytest.raises(LaneError):
        lane.deck_text(deck_setup(tmp_path), run)


def test_a_missing_code_fails(tmp_path):
    run = lane_run()
    del run.codes["dlev_od"]
    with pytest.raises(LaneError):
        lane.deck_text(deck_setup(tmp_path), run)


def test_settings_check_codes_are_mid_codes():
    assert lane.MID_CODES == {"boost": lane.BOOST_LONG, "trim_ev": 32, "trim_od": 32, "dlev_ev": 32, "dlev_od": 32,
                              "delay": 0, "pi": 64}


# EYE AT THE SLICERS' PHASE

def nrz_wave(bits, level, first, ui=UI, edge=100e-12):
    """Slicer input that holds +-level around each bit's instant first + k ui and ramps between bits."""
    times, values = [], []
    for k, bit in enumerate(bits):
        centre = first + k * ui
        value = level if bit else -level
        times += [centre - ui / 2 + edge / 2, centre + ui / 2 - edge / 2]
        values += [value, value]
    return np.array(times), np.array(values)


def test_height_at_phase_known_answer():
    bits = measure.prbs7(60)
    t, y = nrz_wave(bits, 0.3, 20e-9)
    assert lane.height_at_phase(t, y, bits[2:50], 20e-9 + 2 * UI) == pytest.approx(0.6)
    # half a UI late every bit lands on an edge between unlike bits
    assert lane.height_at_phase(t, y, bits[2:50], 20e-9 + 2.5 * UI) < 0.1


def test_height_at_phase_with_bits_one_off_is_closed():
    bits = measure.prbs7(60)
    t, y = nrz_wave(bits, 0.3, 20e-9)
    assert lane.height_at_phase(t, y, bits[3:51], 20e-9 + 2 * UI) == pytest.approx(-0.6)


@pytest.mark.parametrize("bits", [np.ones(20, dtype=int), np.array([0, 1, 2, 1])])
def test_height_at_phase_refuses_bad_bits(bits):
    t, y = nrz_wave(measure.prbs7(30), 0.3, 20e-9)
    with pytest.raises(MeasureError):
        lane.height_at_phase(t, y, bits, 20e-9)


def test_height_at_phase_outside_the_run_fails():
    bits = measure.prbs7(30)
    t, y = nrz_wave(bits, 0.3, 20e-9)
    with pytest.raises(MeasureError):
        lane.height_at_phase(t, y, bits, 20e-9 + 5 * UI)


def test_height_error_is_taken_against_the_lane():
    assert lane.height_error_pct(0.4, 0.5) == pytest.approx(20)
    assert lane.height_error_pct(0.5, 0.4) == pytest.approx(25)
    with pytest.raises(MeasureError):
        lane.height_error_pct(0.1, -0.05)


def test_worst_gap_in_either_order():
    assert lane.worst_gap([1e-3, -4e-3], [0.0, 0.0]) == pytest.approx(4e-3)
    assert lane.worst_gap([-4e-3, 1e-3], [0.0, 0.0]) == pytest.approx(4e-3)
    assert lane.worst_gap([2e-3, 0.0], [-1e-3, 0.5e-3]) == pytest.approx(3e-3)
    with pytest.raises(LaneError):
        lane.worst_gap([1e-3], [1e-3, 2e-3])
    with pytest.raises(LaneError):
        lane.worst_gap([], [])


def test_period_windows_cover_whole_periods_only():
    period = 127 * UI
    windows = lane.period_windows(1e-9, 1e-9 + 2 * period + 100 * UI)
    assert windows == [(pytest.approx(1e-9), pytest.approx(1e-9 + period)),
                       (pytest.approx(1e-9 + period), pytest.approx(1e-9 + 2 * period))]
    assert len(lane.period_windows(0.0, 2 * period)) == 2
    with pytest.raises(LaneError):
        lane.period_windows(0.0, period - UI)


# RUN CHECKS

def write_run(folder, log_text, stop):
    (folder / "run.log").write_text(log_text)
    t = np.linspace(0, stop, 11)
    (folder / "run.txt").write_text("time out\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, t)) + "\n")


def test_checked_wave_accepts_a_clean_run(tmp_path):
    write_run(tmp_path, "Circuit: test\nDone\n", 40e-9)
    wave = lane.checked_wave("run", 0, tmp_path / "run.log", tmp_path / "run.txt", 40e-9)
    assert wave["time"][-1] == pytest.approx(40e-9)


@pytest.mark.parametrize("log_text, status, stop", [
    ("Circuit: test\nError: no such vector out\n", 0, 40e-9),
    ("Circuit: test\ndoAnalyses: TRAN:  Timestep too small\n", 0, 40e-9),
    ("Circuit: test\nDone\n", 1, 40e-9),
    ("Circuit: test\nDone\n", 0, 20e-9),
    ("", 0, 40e-9),
])
def test_checked_wave_refuses_a_bad_run(tmp_path, log_text, status, stop):
    write_run(tmp_path, log_text, stop)
    with pytest.raises(LaneError):
        lane.checked_wave("run", status, tmp_path / "run.log", tmp_path / "run.txt", 40e-9)


def test_flight_time_refuses_an_early_stop(tmp_path, monkeypatch):
    def short_run(folder, deck_name):
        log = folder / "flight.log"
        log.write_text("Circuit: jeweleye channel step delay\n")
        t = np.linspace(0, 10e-9, 101)
        (folder / "flight.txt").write_text("time out\n" + "\n".join(f"{a:.6e} {0.4 * (a > 2e-9):.6e}" for a in t))
        return 0, 1.0, log

    monkeypatch.setattr(lane, "ngspice", short_run)
    with pytest.raises(LaneError):
        lane.flight_time(deck_setup(tmp_path))


def test_flight_time_measures_a_clean_step(tmp_path, monkeypatch):
    def step_run(folder, deck_name):
        log = folder / "flight.log"
        log.write_text("Circuit: jeweleye channel step delay\n")
        t = np.linspace(0, lane.FLIGHT_STOP, 4001)
        out = 0.4 * (1 - np.exp(-np.clip(t - 12e-9, 0, None) / 1e-9))
        (folder / "flight.txt").write_text("time out\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, out)))
        return 0, 1.0, log

    monkeypatch.setattr(lane, "ngspice", step_run)
    assert lane.flight_time(deck_setup(tmp_path)) == pytest.approx(10e-9 + np.log(2) * 1e-9, abs=20e-12)


RUSAGE = """No. of Data Rows : 2100
Total elapsed time (seconds) = 150.2
Subckt and Param expansion time = 40.1
Netlist parsing time = 17.5
Transient iterations = 8000
Transient timepoints = 2111
Accepted timepoints = 2100
Rejected timepoints = 8
Transient analysis time = 90.5
Transient load time = 70.25
"""


def test_simulator_effort_reads_the_rusage_report(tmp_path):
    (tmp_path / "run.log").write_text(RUSAGE)
    effort = lane.simulator_effort(tmp_path / "run.log")
    assert effort == {"timepoints": 2111, "rejected_timepoints": 8, "newton_iterations": 8000,
                      "expansion_seconds": 40.1, "parse_seconds": 17.5, "transient_seconds": 90.5,
                      "load_seconds": 70.25}


def test_simulator_effort_refuses_a_missing_counter(tmp_path):
    (tmp_path / "run.log").write_text(RUSAGE.replace("Rejected timepoints = 8\n", ""))
    with pytest.raises(LaneError):
        lane.simulator_effort(tmp_path / "run.log")


def test_lane_run_stops_at_the_last_word_compared(tmp_path):
    run, sent = lane.lane_run(lane_run().codes, FLIGHT)
    deck = lane.deck_text(deck_setup(tmp_path), run)
    control = deck.split(".control\n")[1]
    assert run.word_edges == 17 and sent.size == lane.pattern_bits(FLIGHT)
    assert control.index("stop when v(wclk) > 0.9\ntran 1p 1.7500e-07 0 1e-11\n") < control.index("repeat 17\n")
    assert control.count("resume") == 3 and control.count("stop when v(wclk) < 0.9") == 1
    assert "let stop_at = time[length(time) - 1] + 1.0000e-09\nif stop_at < last_time\n" in control
    assert control.index("rusage everything") > control.rindex("resume")


def test_a_fixed_run_has_no_pause(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    assert "stop when" not in deck and "resume" not in deck


def word_clock_wave(first_edge, count, end):
    t = np.arange(0, end, 10e-12)
    edges = first_edge + 8e-9 * np.arange(count)
    level = np.zeros_like(t)
    for edge in edges:
        level[(t >= edge) & (t < edge + 4e-9)] = 1.8
    return {"time": t, "v(wclk)": level}


def test_word_stop_is_a_read_past_the_edge_counted():
    run = lane.Run(name="lane", stop=183e-9, codes={}, drive=[], word_edges=18)
    wave = word_clock_wave(13.66e-9, 20, 170e-9)
    assert lane.word_stop(wave, run, 1.8) == pytest.approx(13.66e-9 + 18 * 8e-9 + lane.WORD_READ, abs=20e-12)


def test_word_stop_without_enough_edges_is_the_run_stop():
    run = lane.Run(name="lane", stop=183e-9, codes={}, drive=[], word_edges=18)
    assert lane.word_stop(word_clock_wave(40e-9, 18, 183e-9), run, 1.8) == 183e-9
    assert lane.word_stop(word_clock_wave(40e-9, 0, 183e-9), run, 1.8) == 183e-9


def test_lane_deck_reports_its_effort(tmp_path):
    deck = lane.deck_text(deck_setup(tmp_path), lane_run())
    assert "tran 1p 3.0000e-08 0 1e-11\nrusage everything\n" in deck


# SETTINGS CHECK

def settings_wave(bits, shift=0.0, flipped=()):
    """Short lane with square slicer clocks, a slicer input that wakes at ARRIVAL and decisions that follow it."""
    t = np.arange(0, lane.SETTINGS_START + bits * UI, 1e-12)
    wave = {"time": t}
    y = np.where(t > ARRIVAL, 0.2 * np.sign(np.sin(2 * np.pi * t / (4 * UI)) + 1e-9), 1e-5)
    wave["y"] = y
    for k, (clock, output) in enumerate(lane.SLICER_OUTPUTS):
        delay = shift if "clk_d" in clock or "clkb_d" in clock else 0.0
        wave[clock] = 0.9 + 0.9 * np.clip(10 * np.sin(2 * np.pi * (t - 0.3e-9 - k % 2 * UI - delay) / lane.PERIOD), -1, 1)
        edges = measure.clock_edges(wave, clock, 1.8)
        held = np.zeros_like(t)
        for n, edge in enumerate(edges):
            level = 1.8 if np.interp(edge, t, y) > 0 else 0.0
            if n in flipped:
                level = 1.8 - level
            held[t >= edge + 20e-12] = level
        wave[output] = held
    wave["v(xlane.clk)"] = wave["v(xlane.clk_e)"]
    wave["v(xlane.clkb)"] = wave["v(xlane.clkb_e)"]
    return wave


ARRIVAL = 10e-9


def test_edge_shifts_cover_every_slicer_clock():
    first, other = settings_wave(32), settings_wave(32, shift=2e-12)
    shifts = lane.edge_shifts(first, other, 1.8, 32)
    assert shifts["clk_edge_shift_max_ps"] == pytest.approx(0, abs=0.01)
    assert shifts["clk_e_edge_shift_max_ps"] == pytest.approx(0, abs=0.01)
    assert shifts["clk_d_edge_shift_max_ps"] == pytest.approx(2, abs=0.01)


def test_changed_decisions_count_resting_ones_apart():
    first = settings_wave(32)
    counts = lane.changed_decisions(first, settings_wave(32, flipped=(7, 12)), 1.8)
    assert counts["pulse_arrival_ns"] == pytest.approx(1e9 * ARRIVAL, abs=0.01)
    assert counts["resting_decisions_changed"] == 4 and counts["decisions_changed"] == 8
    assert counts["decisions_compared"] == 60 and counts["resting_decisions_compared"] == 22
    assert lane.changed_decisions(first, first, 1.8)["decisions_changed"] == 0


def test_changed_decisions_need_a_pulse():
    first = settings_wave(32)
    first["y"] = np.zeros_like(first["y"])
    with pytest.raises(LaneError):
        lane.changed_decisions(first, first, 1.8)


# MODEL PART: CODES AFTER LOCK

def acquisition_trace(dlev_before=50, dlev_after=(40, 40, 44, 39, 41), codes_after=(126, 127, 0, 1, 2),
                      lost=False):
    """Ten words of calibration, acquisition from word 10 and lock from word 30."""
    after = max(len(dlev_after), len(codes_after))
    words = 30 + after
    state = [acquire_state(word) for word in range(words)]
    locked = [int(word >= 30) for word in range(words)]
    if lost:
        locked[-1] = 0
    dlev = [dlev_before] * 30 + list(dlev_after) + [dlev_after[-1]] * (after - len(dlev_after))
    code = [60] * 30 + list(codes_after) + [codes_after[-1]] * (after - len(codes_after))
    return {"word": list(range(words)), "state": state, "locked": locked, "code": code,
            "trim_ev": [20] * 10 + [29] * (words - 10), "trim_od": [20] * 10 + [35] * (words - 10),
            "dlev_ev": dlev, "dlev_od": [dlev_before + 1] * 30 + [45] * after, "data_delay": [12] * words}


def acquire_state(word):
    return logic_run.CALIBRATING if word < 10 else logic_run.ACQUIRING if word < 30 else logic_run.TRACKING


def test_codes_after_lock_known_answer():
    codes, lock = acquire.codes_after_lock(acquisition_trace(), logic_run.ACQUIRING)
    assert lock == 20
    assert codes == {"trim_ev": 29, "trim_od": 35, "dlev_ev": 40, "dlev_od": 45, "delay": 12, "pi": 0}


def test_codes_after_lock_start_at_the_lock_word():
    # one word early would add 50 and give 42, one word late would drop a 40 and give 42
    trace = acquisition_trace(dlev_after=(40, 40, 44, 44, 39))
    assert acquire.codes_after_lock(trace, logic_run.ACQUIRING)[0]["dlev_ev"] == 40


def test_codes_after_lock_refuse_a_delay_code_that_moves():
    trace = acquisition_trace()
    trace["data_delay"][-1] = 13
    with pytest.raises(ModelError):
        acquire.codes_after_lock(trace, logic_run.ACQUIRING)


def test_codes_after_lock_take_the_trained_code():
    trace = acquisition_trace(dlev_after=(60, 60, 40, 40, 40), codes_after=(90, 90, 0, 0, 0))
    trace["state"][30:32] = [logic_run.TRAINING] * 2
    trace["data_delay"][31:] = [17] * (len(trace["data_delay"]) - 31)
    codes, lock = acquire.codes_after_lock(trace, logic_run.ACQUIRING)
    assert lock == 20
    assert (codes["delay"], codes["dlev_ev"], codes["pi"]) == (17, 40, 0)


def test_codes_after_lock_refuse_a_training_that_never_ends():
    trace = acquisition_trace()
    trace["state"][30:] = [logic_run.TRAINING] * (len(trace["state"]) - 30)
    with pytest.raises(ModelError):
        acquire.codes_after_lock(trace, logic_run.ACQUIRING)


def test_codes_after_lock_refuse_a_trim_that_moves():
    trace = acquisition_trace()
    trace["trim_od"][-1] = 36
    with pytest.raises(ModelError):
        acquire.codes_after_lock(trace, logic_run.ACQUIRING)


def test_codes_after_lock_refuse_a_lost_lock():
    with pytest.raises(ModelError):
        acquire.codes_after_lock(acquisition_trace(lost=True), logic_run.ACQUIRING)


def test_codes_after_lock_refuse_a_run_that_never_locks():
    trace = acquisition_trace()
    trace["locked"] = [0] * len(trace["locked"])
    with pytest.raises(ModelError):
        acquire.codes_after_lock(trace, logic_run.ACQUIRING)


def test_codes_after_lock_refuse_a_missing_column():
    trace = acquisition_trace()
    del trace["dlev_od"]
    with pytest.raises(ModelError):
        acquire.codes_after_lock(trace, logic_run.ACQUIRING)


@pytest.mark.parametrize("codes, median", [
    ([126, 127, 0, 1, 2], 0),
    ([2, 1, 0, 127, 126], 0),
    ([10, 11, 11, 12], 11),
    ([127, 0, 0], 0),
    ([0, 127, 127], 127),
    ([64, 63, 66], 64),
])
def test_circular_median(codes, median):
    assert acquire.circular_median(codes) == median


@pytest.mark.parametrize("codes", [[], [128, 1], [-1, 3], [1.5, 2]])
def test_circular_median_refuses_bad_codes(codes):
    with pytest.raises(ModelError):
        acquire.circular_median(codes)


# MODEL PART: MEAN AND EYE FROM THE PULSE

def square_pulse(height=0.2, width=UI, start=0.0, dt=1e-12):
    """A pulse of one height from start for width, zero around it."""
    time = np.arange(-50e-12, start + width + 50e-12, dt)
    v = np.where((time >= start - dt / 2) & (time < start + width - dt / 2), height, 0.0)
    return Pulse(dt=dt, t0=float(time[0]), v=v)


def test_window_means_known_answer():
    pulse = square_pulse(0.2)
    means = acquire.window_means(pulse, [1, 1, -1], 0.0, [(0.0, 3 * UI), (0.5 * UI, 1.5 * UI), (2 * UI, 3 * UI),
                                                          (-UI, 0.0)])
    assert means == pytest.approx([0.2 / 3, 0.2, -0.2, 0.0], abs=2e-3)


def test_window_means_follow_the_launch():
    pulse = square_pulse(0.2)
    means = acquire.window_means(pulse, [-1, 1], 10e-9, [(10e-9, 10e-9 + UI), (10e-9 + UI, 10e-9 + 2 * UI),
                                                         (9.5e-9, 10e-9)])
    assert means == pytest.approx([-0.2, 0.2, 0.0], abs=2e-3)


def test_window_means_of_prbs7_periods():
    # PRBS7 holds one more one than zeros, so a whole period averages 1/127 of the cursor
    pulse = square_pulse(0.254, start=200e-12)
    symbols = 2.0 * measure.prbs7(300) - 1.0
    windows = lane.period_windows(200e-12, 200e-12 + 254 * UI)
    assert acquire.window_means(pulse, symbols, 0.0, windows) == pytest.approx([2e-3, 2e-3], abs=1e-4)


def test_window_means_refuse_bad_input():
    pulse = square_pulse()
    with pytest.raises(ModelError):
        acquire.window_means(pulse, [], 0.0, [(0.0, UI)])
    with pytest.raises(ModelError):
        acquire.window_means(pulse, [1, -1], 0.0, [(UI, UI)])


def test_pulse_phase_takes_the_mean_of_both_slicers():
    pulse = square_pulse(0.3, width=UI, start=9.6e-9)
    peak = pulse.peak()
    even = 4.5e-9 + peak + 7 * UI + 10e-12
    assert acquire.pulse_phase(pulse, even, even + UI + 4e-12, 4.5e-9) == pytest.approx(peak + 12e-12, abs=1e-14)
    assert acquire.pulse_phase(pulse, even, even - UI + 4e-12, 4.5e-9) == pytest.approx(peak + 12e-12, abs=1e-14)
    assert acquire.pulse_phase(pulse, even, even + 3 * UI - 30e-12, 4.5e-9) == pytest.approx(peak - 5e-12, abs=1e-14)


def test_eye_height_of_a_clean_pulse():
    pulse = square_pulse(0.25, start=1e-9)
    assert acquire.eye_height(pulse, 1e-9 + UI / 2) == pytest.approx(0.5)


def test_model_part_asks_for_the_lane_subset(tmp_path, monkeypatch):
    from jeweleye import extract

    asked = {}

    def run(header, netlist, workdir, **options):
        asked.update(options, workdir=workdir)
        return "data", {"pi_phase": 1.0}, {}

    monkeypatch.setattr(extract, "run", run)
    assert acquire.measure_corner("header.spice", "cells.spice", tmp_path) == ("data", {"pi_phase": 1.0})
    assert asked == {"lane": True, "workdir": tmp_path / "extract"}


def test_model_part_fails_without_its_inputs(tmp_path):
    from jeweleye.extract import ExtractError

    with pytest.raises((ExtractError, DeckError)):
        acquire.measure_corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# DATA AND ERROR DECISIONS OF THE SAME BITS

def test_paired_decisions_drop_an_unpartnered_edge_at_the_end():
    errors = np.arange(10) * UI + 1e-9
    data = errors[:-1] + 60e-12
    d, d_bits, e_bits = lane.paired_decisions(data, np.arange(9) % 2, errors, np.arange(10) % 3)
    assert d.size == 9 and np.array_equal(d_bits, np.arange(9) % 2) and np.array_equal(e_bits, np.arange(9) % 3)


def test_paired_decisions_with_a_gap_fail():
    errors = np.arange(10) * UI + 1e-9
    data = np.delete(errors + 60e-12, 4)
    with pytest.raises(LaneError):
        lane.paired_decisions(data, np.zeros(9, int), errors, np.zeros(10, int))


def test_bits_launched_stop_at_the_run_end():
    sent = measure.prbs7(357)
    assert lane.bits_launched(sent, lane.PATTERN_START + 300.2 * UI) == 301
    assert lane.bits_launched(sent, 200e-9) == 357


# CLOCK PHASE OVER THE BITS COMPARED

def data_clock_wave(step, tau, end=60e-9):
    """clk_d and clkb_d whose phase from ck0 decays from 300 ps + step to 300 ps after a code step at 10 ns."""
    cycles = np.arange(int(end / lane.PERIOD) - 1)
    rises = {}
    for name, offset in (("v(xlane.clk_d)", 0.0), ("v(xlane.clkb_d)", UI)):
        phase = 300e-12 + offset + step * np.exp(-np.clip(cycles * lane.PERIOD - 10e-9, 0, None) / tau)
        rises[name] = measure.ck0_edge(cycles) + phase
    # ramps of 20 ps with a point at each corner, so that the crossings come out exact
    t = np.unique(np.concatenate([[0.0, end]] + [r + d for r in rises.values() for d in (-10e-12, 10e-12, UI - 10e-12,
                                                                                        UI + 10e-12)]))
    wave = {"time": t}
    for name, rise in rises.items():
        level = np.zeros_like(t)
        for edge in rise:
            level += np.interp(t, [edge - 10e-12, edge + 10e-12, edge + UI - 10e-12, edge + UI + 10e-12],
                               [0, 1.8, 1.8, 0], left=0, right=0)
        wave[name] = level
    return wave


def test_compared_phase_spread_known_answer():
    wave = data_clock_wave(60e-12, 2e-9)
    # bits from 20 ns on: the first of them, on clkb_d at 20.05 ns, is 60 ps e^-4.5 = 0.67 ps from the end
    spread = lane.compared_phase_spread(wave, 1.8, np.array([20e-9, 50e-9]))
    assert spread == pytest.approx(60e-12 * np.exp(-4.5), abs=0.02e-12)


def test_compared_phase_spread_refuses_bits_taken_while_the_pi_settles():
    wave = data_clock_wave(60e-12, 2e-9)
    with pytest.raises(LaneError, match="more than a pi step"):
        lane.compared_phase_spread(wave, 1.8, np.array([14e-9, 50e-9]))
    with pytest.raises(LaneError, match="more than a pi step"):
        lane.compared_phase_spread(data_clock_wave(-60e-12, 2e-9), 1.8, np.array([14e-9, 50e-9]))


# STAND-INS

CASES = lane.ROOT / "tests/cases"
HELD_CODES = {"boost": 4, "trim_ev": 31, "trim_od": 33, "dlev_ev": 44, "dlev_od": 20, "delay": 9, "pi": 27}


def cell_setup(tmp_path, wiring=lane.ROOT / "circuits/rx_lane.sp"):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((lane.ROOT / f"circuits/{cell}.sp").read_text()
                               for cell in ("slicer_data", "slicer_err", "ckdelay")))
    setup = deck_setup(tmp_path)
    setup.netlist, setup.rx_lane = cells, wiring
    return setup


def cell_devices(lines, cell):
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {cell} ", line))
    end = lines.index(f".ends {cell}", start)
    return {line.split()[0].lower(): [word.lower() for word in line.split()[1:]] for line in lines[start + 1:end]}


def wiring_instances(lines):
    text = "\n".join(lines).split(".subckt rx_lane ")[1].replace("\n+", " ")
    return {line.split()[0]: line.split()[-1] for line in text.splitlines()[1:] if line.startswith("x")}


def test_held_lane_holds_each_coded_cell_at_the_code_on_its_pins(tmp_path):
    held = lane.held_lane(cell_setup(tmp_path), HELD_CODES)
    instances = wiring_instances(held)
    coded = ("xdata_ev", "xdata_od", "xerr_ev", "xerr_od", "xckdelay_e", "xckdelay")
    assert {name: instances[name] for name in coded} == {
        "xdata_ev": "slicer_data_held31", "xdata_od": "slicer_data_held33", "xerr_ev": "slicer_err_held44",
        "xerr_od": "slicer_err_held20", "xckdelay_e": "ckdelay_held0", "xckdelay": "ckdelay_held9"}
    assert {instances[name] for name in ("xpi", "xckbuf", "xctle", "xdemux", "xbias")} == {
        "pi", "ckbuf", "ctle", "demux", "bias"}
    names = [line.split()[1] for line in held if line.startswith(".subckt")]
    assert len(names) == len(set(names))
    # bit 5 of trim 31 is low and of trim 33 high, so each copy steers its largest source the other way
    assert cell_devices(held, "slicer_data_held31")["xms5"][0] == "ref_p"
    assert cell_devices(held, "slicer_data_held33")["xms5"][0] == "ref_n"
    assert cell_devices(held, "slicer_err_held20")["xms4"][0] == "ref_n"


def test_held_delay_line_drives_each_switch_gate_from_its_bit():
    text = (lane.ROOT / "circuits/ckdelay.sp").read_text()
    held = lane.held_delay_line(text, 9)
    top = cell_devices(held, "ckdelay_held9")
    whole = {line.split()[0].lower(): line.lower().split()[1:] for line in ckdelay.subcircuit(text, "ckdelay")[1:-1]}
    # code 9 is 001001, so the last stages of bits 0 and 3 take vss and drive their gates high
    rails = ["vss", "vdd", "vdd", "vss", "vdd", "vdd"]
    assert {name: words[0] for name, words in top.items() if name.startswith("xe")} == {
        f"xe{bit}": rail for bit, rail in enumerate(rails)}
    assert all(top[f"xe{bit}"][1:] == whole[f"xe{bit}"][1:] for bit in range(6))
    assert not [name for name in top if name.startswith("xf")]
    assert top["xp"] == whole["xp"][:-1] + ["ckdelay_path_held9"]
    assert top["xn"] == whole["xn"][:-1] + ["ckdelay_path_held9"]
    bank = cell_devices(held, "ckdelay_bank_held9")
    assert {name for name in bank if name.startswith("xmc")} == {"xmc0", "xmc3"}
    assert {name for name in bank if name.startswith("xms")} == {f"xms{bit}" for bit in range(6)}
    upper = cell_devices(held, "ckdelay_bank_upper_held9")
    assert {name for name in upper if name.startswith("xmc")} == {"xmc3"}
    path = cell_devices(held, "ckdelay_path_held9")
    assert [path[name][-1] for name in ("xb1", "xb2", "xb3", "xb4")] == [
        "ckdelay_bank_held9", "ckdelay_bank_held9", "ckdelay_bank_upper_held9", "ckdelay_bank_last_held9"]


def test_held_delay_line_at_code_0_keeps_the_model_part_banks():
    text = (lane.ROOT / "circuits/ckdelay.sp").read_text()
    ours, theirs = lane.held_delay_line(text, 0), ckdelay.held_line(text)
    for cell in ("ckdelay_bank", "ckdelay_bank_upper", "ckdelay_bank_last"):
        assert cell_devices(ours, f"{cell}_held0") == cell_devices(theirs, f"{cell}_held")
    assert {words[0] for name, words in cell_devices(ours, "ckdelay_held0").items() if name.startswith("xe")} == {"vdd"}


def test_held_delay_line_refuses_a_bank_without_its_capacitors():
    with pytest.raises(RuntimeError, match="MOS capacitor"):
        lane.held_delay_line((CASES / "ckdelay_bank_no_capacitor.sp").read_text(), 0)


def test_held_delay_line_refuses_a_line_without_code_buffers():
    text = (lane.ROOT / "circuits/ckdelay.sp").read_text()
    unbuffered = re.sub(r"^Xe[0-5] .*$", "", text, flags=re.M | re.I)
    with pytest.raises(RuntimeError, match="buffers"):
        lane.held_delay_line(unbuffered, 9)


def test_instance_code_reads_each_pin_and_refuses_an_undriven_one():
    levels = lane.pin_levels(HELD_CODES)
    ports = ["in_p", "clk"] + [f"trim{bit}" for bit in range(6)]
    words = ["xa", "ctle_p", "clk_d"] + [f"trim_ev{bit}" for bit in range(6)] + ["slicer_data"]
    assert lane.instance_code(words, ports, "trim", levels) == 31
    swapped = words[:3] + [f"trim_ev{bit}" for bit in (5, 1, 2, 3, 4, 0)] + words[-1:]
    assert lane.instance_code(swapped, ports, "trim", levels) == 0b111110
    assert lane.instance_code(words[:3] + ["vss"] * 6 + words[-1:], ports, "trim", levels) == 0
    with pytest.raises(LaneError, match="trim3"):
        lane.instance_code(words[:6] + ["spare"] + words[7:], ports, "trim", levels)


def test_held_lane_without_a_coded_cell_fails(tmp_path):
    wiring = tmp_path / "rx_lane.sp"
    wiring.write_text(".subckt rx_lane a b vss\nr1 a b 1k\n.ends\n")
    with pytest.raises(LaneError, match="none of the cells"):
        lane.held_lane(cell_setup(tmp_path, wiring), HELD_CODES)


def test_deck_includes_the_held_wiring(tmp_path):
    wiring = tmp_path / "rx_lane_held.sp"
    deck = lane.deck_text(deck_setup(tmp_path), lane_run(), wiring)
    assert f".include {wiring}\n" in deck and ".include " + str(tmp_path / "rx_lane.sp") not in deck


# SETTLED PHASE AND ENERGY

def word_clock_run(phases, word_edges, end=60e-9):
    """clk and clkb with a rising edge every period at phases(t) after ck0, and a word clock."""
    t = np.arange(0, end, 1e-12)
    wave = {"time": t}
    for name, offset in (("v(xlane.clk)", 0.0), ("v(xlane.clkb)", UI)):
        rises = measure.ck0_edge(np.arange(int(end / lane.PERIOD))) + offset
        rises = rises + phases(rises)
        level = np.zeros_like(t)
        for rise in rises:
            level[(t >= rise) & (t < rise + UI)] = 1.8
        wave[name] = level
    level = np.zeros_like(t)
    for edge in word_edges:
        level[(t >= edge) & (t < edge + 4e-9)] = 1.8
    wave["v(wclk)"] = level
    return wave


def test_settled_phases_are_read_after_the_word_clock_before_the_compare():
    words = 12e-9 + 8e-9 * np.arange(6)
    # 200 ps until 20 ns, then 300 ps: only edges past word clock SETTLE_WORDS - 1 count
    wave = word_clock_run(lambda rise: np.where(rise < 20.5e-9, 200e-12, 300e-12), words)
    phases = lane.settled_phases(wave, 1.8)
    assert phases["ev"] == pytest.approx(300e-12, abs=2e-12)
    assert phases["od"] == pytest.approx(300e-12 + UI, abs=2e-12)


def test_settled_phases_need_the_word_clock():
    wave = word_clock_run(lambda rise: 0 * rise + 200e-12, [12e-9])
    with pytest.raises(LaneError, match="word clock"):
        lane.settled_phases(wave, 1.8)


def test_compared_powers_cover_the_word_clock_periods_of_the_compare():
    t = np.arange(0, 40e-9, 10e-12)
    edges = np.array([4e-9, 12e-9, 20e-9, 28e-9, 36e-9])
    wave = {"time": t, "i_iref": np.full_like(t, 100e-6)}
    for block in lane.BLOCKS:
        wave[f"i_{block}"] = np.where(t < edges[1], 5e-3, 1e-3)
    powers = lane.compared_powers(wave, 1.8, edges, 2)
    assert powers["ctle"] == pytest.approx(1.8e-3, rel=1e-3)
    assert powers["bias"] == pytest.approx(1.8e-3 + 0.18e-3, rel=1e-3)
    # a window one word clock earlier takes in the start-up current
    assert lane.compared_powers(wave, 1.8, edges, 1)["ctle"] > 2.5e-3


def test_compared_powers_refuse_a_compare_without_a_period_ahead():
    t = np.arange(0, 40e-9, 10e-12)
    wave = {"time": t, "i_iref": np.zeros_like(t), **{f"i_{block}": np.zeros_like(t) for block in lane.BLOCKS}}
    with pytest.raises(LaneError):
        lane.compared_powers(wave, 1.8, np.array([4e-9, 12e-9, 20e-9]), 0)
    with pytest.raises(MeasureError):
        lane.compared_powers({**wave, "time": t[:100]}, 1.8, np.array([4e-9, 12e-9, 20e-9]), 1)
