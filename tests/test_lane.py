import re

import numpy as np
import pytest

from jeweleye import lane, measure
from jeweleye.lane import LaneError, UI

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
    edges, words = words_with_latency(sent, -3, 40, 22, corrupt=(40, 41, 200))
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
    delay, spread = lane.decision_delay(edges, held, rises, falls)
    assert delay == pytest.approx(21e-12, abs=1.5e-12)
    assert spread <= 3e-12


def test_decision_delay_follows_a_negative_delay():
    edges, held, rises, falls = decision_sweep(-35e-12)
    assert lane.decision_delay(edges, held, rises, falls)[0] == pytest.approx(-35e-12, abs=1.5e-12)


def test_decision_delay_with_swapped_edges_is_not_the_answer():
    edges, held, rises, falls = decision_sweep(21e-12)
    try:
        delay, _ = lane.decision_delay(edges, held, falls, rises)
    except LaneError:
        return
    assert abs(delay - 21e-12) > 5e-12


def test_decision_delay_without_a_flip_fails():
    edges, held, rises, falls = decision_sweep(21e-12)
    with pytest.raises(LaneError):
        lane.decision_delay(edges, np.ones_like(held), rises, falls)


def test_decision_delay_with_a_wide_spread_fails():
    edges, held, rises, falls = decision_sweep(21e-12, step=20e-12)
    with pytest.raises(LaneError):
        lane.decision_delay(edges, held, rises, falls)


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

def deck_setup(tmp_path):
    return lane.Setup(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, channel=tmp_path / "channel.sp", rx_lane=tmp_path / "rx_lane.sp",
                      rtl=[], top=lane.LOGIC_TOP, pi_pins=128, vvp=tmp_path / "lane_logic.vvp")


def lane_run(settings=lane.LANE_SETTINGS):
    codes = {"boost": 4, "trim_ev": 31, "trim_od": 31, "dlev_ev": 44, "dlev_od": 44, "pi": 27}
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
