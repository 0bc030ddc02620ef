import copy
import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jeweleye import jitter, logic_run, model, stateye
from jeweleye.model import ModelError
from jeweleye.plant import Plant, PlantConfig
from jeweleye.stateye import Pulse

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PS = 1e-12
PI_STEP = 2 * UI / 128
PEAK = 2e-9
DT = 1e-12
CK0 = 250e-12


def cursor_table(cursors, delay=0.0):
    """Straight lines between the given cursors h(-1), h(0), h(+1), ... and zero beyond them."""
    offsets = np.arange(-2, len(cursors))
    corners = PEAK + delay + offsets * UI
    levels = [0.0] + list(cursors) + [0.0]
    time = DT * np.arange(int(6e-9 / DT))
    return {"dt": DT, "t0": 0.0, "v": np.interp(time, corners, levels).tolist()}


def corner(long=(0.0, 0.3, 0.0), short=(0.0, 0.4, 0.0), clkb_late=0.0, bow=0.0, delay_skew=0.0, late_quadrant=0.0):
    codes = np.arange(128)
    delay = 40 * PS + np.arange(64) * 4 * PS
    clk = (100 * PS + codes * PI_STEP + bow * np.sin(2 * np.pi * codes / 128) + late_quadrant * (codes < 32)) % (2 * UI)
    dac = (np.arange(64) - 32) * 21e-3  # offset binary, code 32 at zero
    return SimpleNamespace(
        corner="tt", vdd=1.8, temp=27,
        pulse={"long": {"4": cursor_table(long)}, "short": {"0": cursor_table(short)}},
        mode_boost={"long": 4, "short": 0},
        ac={"freq": [0.0, 1e9, 20e9], "gain": {str(b): [[1.0, 0.0]] * 3 for b in range(16)}},
        limit_swing=0.59,
        dac={"err_ev": dac.tolist(), "err_od": dac.tolist(), "trim_ev": dac.tolist(), "trim_od": dac.tolist()},
        cal_offset={"ev": 0.0, "od": 0.0},
        clk_edge=clk.tolist(), clkb_edge=((clk + UI + clkb_late) % (2 * UI)).tolist(),
        decision_delay={"ev": 80 * PS, "od": 80 * PS},
        err_decision_delay={"ev": 70 * PS, "od": 70 * PS},
        data_clock_delay={"ev": delay.tolist(), "od": (delay + delay_skew * (np.arange(64) > 0)).tolist()},
        sweep_clock_delay={"ev": 40 * PS, "od": 40 * PS},
        duty=0.5)


def pad(peak=0.2):
    time = DT * np.arange(int(6e-9 / DT))
    return Pulse(dt=DT, t0=0.0, v=np.interp(time, PEAK + np.array([-1, 0, 1]) * UI, [0, peak, 0]))


def still_loop(phase=PEAK, residual=0.0, ppm=0):
    return model.Loop(residual_pj=residual, spread=np.zeros(8), mean_phase=phase, ppm=ppm)


ACQUIRING, TRACKING, TRAINING = 3, 4, 6


def word_trace(phase, code, lock_from=100, state=None, delay=0):
    """Columns as the logic runner returns them; phase is the even instant from the pulse peak."""
    words = phase.size
    locked = np.arange(words) >= lock_from
    return {"word": np.arange(words), "phase": phase - PEAK, "code": code, "locked": locked,
            "dlev_ev": np.full(words, 40), "dlev_od": np.full(words, 40), "data_delay": np.full(words, delay),
            "state": np.array(state if state is not None else [ACQUIRING] * words),
            "status": np.zeros(words, int), "boost": np.full(words, 1), "data": np.zeros(words, np.int64),
            "bit_index": 16 * np.arange(words)}


# CLOCK INSTANTS AND DCD

@pytest.mark.parametrize("late, expected", [(20 * PS, 20 * PS), (-20 * PS, -20 * PS)])
def test_dcd_from_the_two_clock_phases(late, expected):
    assert model.dcd_width(corner(clkb_late=late), 10) == pytest.approx(expected, abs=1e-3 * PS)


def test_sampling_phase_of_a_code():
    data = corner()
    pulse = model.mode_pulse(data, "long")
    # error slicers' even instant at code c: ck0 edge + 100 ps + c steps + 70 ps, modulo one UI near the peak
    expected = stateye.frame(pulse, CK0 + 170 * PS + 5 * PI_STEP)
    assert model.sampling_phase(data, pulse, 5) == pytest.approx(expected, abs=1e-3 * PS)
    odd_late = corner(clkb_late=20 * PS)
    assert model.sampling_phase(odd_late, pulse, 5) == pytest.approx(expected + 10 * PS, abs=1e-3 * PS)


def test_lock_code_lands_on_the_target():
    data = corner()
    pulse = model.mode_pulse(data, "long")
    code = model.lock_code(data, pulse, PEAK + 3 * PS)
    assert abs(model.sampling_phase(data, pulse, code) - (PEAK + 3 * PS)) <= PI_STEP / 2 + 1e-15


# CLOSED-LOOP TRACE

def test_tracking_splits_residual_pj_from_spread():
    words = 3000
    index = np.arange(words)
    sinusoid = 6 * PS * np.sin(2 * np.pi * model.PJ_FREQUENCY * index * 16 * UI + 0.3)
    dither = np.where(index % 2 == 0, 1.0, -1.0) * PI_STEP / 2
    phase = PEAK + 7 * UI + 12 * PS + sinusoid + dither
    loop = model.tracking(word_trace(phase, np.full(words, 40)), corner(), model.mode_pulse(corner(), "long"), 200)
    assert loop.residual_pj == pytest.approx(12 * PS, rel=0.01)
    assert np.ptp(loop.spread) == pytest.approx(PI_STEP, rel=0.01)
    assert loop.mean_phase == pytest.approx(PEAK + 12 * PS, abs=0.1 * PS)
    assert loop.ppm == 200


@pytest.mark.parametrize("late", [20 * PS, -20 * PS])
def test_tracking_moves_the_even_phase_to_the_mean_of_both(late):
    data = corner(clkb_late=late)
    loop = model.tracking(word_trace(np.full(1000, PEAK), np.full(1000, 9)), data, model.mode_pulse(data, "long"), 0)
    assert loop.mean_phase == pytest.approx(PEAK + late / 2, abs=0.01 * PS)


@pytest.mark.parametrize("skew", [6 * PS, -6 * PS])
def test_tracking_keeps_the_delay_code_and_its_skew(skew):
    data = corner(delay_skew=skew)
    trace = word_trace(np.full(1000, PEAK), np.full(1000, 9), delay=17)
    loop = model.tracking(trace, data, model.mode_pulse(data, "long"), 0)
    assert loop.delay_code == 17
    assert loop.mean_phase == pytest.approx(PEAK + skew / 2, abs=0.01 * PS)


def test_tracking_fails_when_the_delay_code_moves_after_lock():
    trace = word_trace(np.full(1000, PEAK), np.full(1000, 9), delay=17)
    trace["data_delay"][600] = 18
    with pytest.raises(ModelError):
        model.tracking(trace, corner(), model.mode_pulse(corner(), "long"), 0)


@pytest.mark.parametrize("delay_code", [0, 25])
def test_lock_code_counts_the_data_clock_delay(delay_code):
    data = corner()
    pulse = model.mode_pulse(data, "long")
    target = model.sampling_phase(data, pulse, 70, delay_code)
    assert model.lock_code(data, pulse, target, delay_code) % 64 == 70 % 64  # 64 codes make one UI
    moved = model.sampling_phase(data, pulse, 70, delay_code) - model.sampling_phase(data, pulse, 70)
    assert moved == pytest.approx((10 + 4 * delay_code) * PS, abs=0.01 * PS)


def test_data_clock_delay_beyond_the_table_fails():
    with pytest.raises(ModelError):
        model.data_clock_delay(corner(), 64)


def test_tracking_takes_the_inl_out_of_the_spread():
    data = corner(bow=4 * PS)
    inl = model.inl_table(data)
    words = 2000
    code = np.arange(words) % 128
    phase = PEAK + inl[code]
    loop = model.tracking(word_trace(phase, code), data, model.mode_pulse(data, "long"), 0)
    assert np.ptp(loop.spread) < 0.05 * PS
    assert np.ptp(inl) == pytest.approx(8 * PS, rel=0.02)


def test_tracking_near_the_wrap_of_the_frame_keeps_one_cluster():
    words = 1000
    phase = PEAK + UI / 2 + np.where(np.arange(words) % 2 == 0, 2, -2) * PS
    loop = model.tracking(word_trace(phase, np.full(words, 3)), corner(), model.mode_pulse(corner(), "long"), 0)
    assert np.ptp(loop.spread) == pytest.approx(4 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("change", ["no lock", "lost lock", "short", "no phase", "bad code"])
def test_tracking_with_a_broken_trace_fails(change):
    words = 1000
    trace = word_trace(np.full(words, PEAK), np.full(words, 3))
    if change == "no lock":
        trace["locked"][:] = False
    elif change == "lost lock":
        trace["locked"][700] = False
    elif change == "short":
        trace = {name: values[:320] for name, values in trace.items()}
    elif change == "no phase":
        del trace["phase"]
    else:
        trace["code"][500] = 128
    with pytest.raises(ModelError):
        model.tracking(trace, corner(), model.mode_pulse(corner(), "long"), 0)


def trained_trace(words=1200, lock_from=100, train_until=500):
    """Lock at lock_from, delay training to train_until with the phase scanned and the code moved."""
    index = np.arange(words)
    phase = np.where((index >= lock_from) & (index < train_until), PEAK + 60 * PS, PEAK)
    state = np.where(index < lock_from, ACQUIRING, np.where(index < train_until, TRAINING, TRACKING))
    trace = word_trace(phase, np.full(words, 9), lock_from=lock_from, state=state, delay=12)
    trace["data_delay"][lock_from + 200:] = 20
    return trace


def test_tracking_starts_after_the_delay_training():
    loop = model.tracking(trained_trace(), corner(), model.mode_pulse(corner(), "long"), 0)
    assert loop.delay_code == 20
    assert loop.mean_phase == pytest.approx(PEAK, abs=0.01 * PS)


def test_tracking_fails_when_the_training_never_ends():
    with pytest.raises(ModelError):
        model.tracking(trained_trace(train_until=2000), corner(), model.mode_pulse(corner(), "long"), 0)


@pytest.mark.parametrize("failed", [False, True])
def test_training_words_and_failure(failed):
    trace = trained_trace()
    trace["status"][500:] = model.TRAIN_FAILED if failed else 0
    assert model.training(trace) == (400, failed)


def test_training_words_without_training_are_zero():
    trace = word_trace(np.full(300, PEAK), np.full(300, 9), state=[ACQUIRING] * 100 + [TRACKING] * 200)
    assert model.training(trace) == (0, False)


def test_lock_words_count_from_acquisition():
    state = [0] * 30 + [1] * 70 + [ACQUIRING] * 400
    trace = word_trace(np.zeros(500), np.zeros(500, int), lock_from=350, state=state)
    assert model.lock_words(trace, ACQUIRING) == 250


def test_lock_words_from_a_list_of_words():
    trace = [{"state": "acquire", "locked": n >= 17} for n in range(40)]
    assert model.lock_words(trace, "acquire") == 17


@pytest.mark.parametrize("state, lock_from", [([1] * 50, 10), ([ACQUIRING] * 50, 99), ([ACQUIRING] * 49, 10)])
def test_lock_words_without_acquisition_or_lock_fails(state, lock_from):
    trace = word_trace(np.zeros(50), np.zeros(50, int), lock_from=lock_from)
    trace["state"] = np.array(state)
    with pytest.raises(ModelError):
        model.lock_words(trace, ACQUIRING)


# RUNS FROM THE REGISTER'S RESET CODES

def sent_trace_of(config, lock_from=310, train_until=800, words=2000, start=10):
    """A run that acquires from start, locks, trains and then puts out exactly the bits sent."""
    plant = Plant(config)
    state = [1] * start + [ACQUIRING] * (lock_from - start) + [TRAINING] * (train_until - lock_from)
    state += [TRACKING] * (words - train_until)
    trace = word_trace(np.full(words, PEAK), np.full(words, 9), lock_from=lock_from, state=state, delay=40)
    index = 16 * np.arange(words) + 3
    trace["bit_index"] = index
    trace["data"] = np.zeros(words, np.int64)
    trace["data"][2:] = logic_run.sent_words(plant, index[:-2])
    return trace


def bits_plant():
    codes = np.arange(64)
    return PlantConfig(pulses={1: (DT, 0.0, np.ones(8))}, clk_edge=np.zeros(128), clkb_edge=np.zeros(128),
                       decision_delay=(0.0, 0.0), trim_dac=(codes * 1e-3,) * 2, dlev_dac=(codes * 1e-3,) * 2,
                       slicer_offset=(0.0, 0.0))


def test_reset_run_locks_trains_and_carries_the_bits():
    config = bits_plant()
    figures = model.reset_figures("short_reset", sent_trace_of(config), config, 3)
    assert figures["short_reset_lock_words"] == 300
    assert figures["short_reset_locked"] == 1
    assert figures["short_reset_train_failed"] == 0
    assert figures["short_reset_word_errors"] == 0
    assert figures["short_reset_words_compared"] == 2000 - 800 - model.SETTLE_WORDS
    assert (figures["short_reset_boost"], figures["short_reset_delay_code"]) == (1, 40)


def test_reset_run_counts_from_the_acquisition_after_the_write():
    config = bits_plant()
    trace = sent_trace_of(config)
    trace["state"][:200] = ACQUIRING
    trace["state"][200:260] = 1
    assert model.reset_figures("x", trace, config, 200)["x_lock_words"] == 50


def test_reset_run_counts_each_wrong_word_after_the_training():
    config = bits_plant()
    trace = sent_trace_of(config)
    trace["data"][[500, 1500, 1600]] ^= 1 << 4
    assert model.reset_figures("x", trace, config, 3)["x_word_errors"] == 2


@pytest.mark.parametrize("bit", [model.TRAIN_FAILED, model.TRAIN_SKIPPED])
def test_reset_run_with_a_failed_training(bit):
    config = bits_plant()
    trace = sent_trace_of(config)
    trace["status"][800:] = bit
    assert model.reset_figures("x", trace, config, 3)["x_train_failed"] == 1


def test_reset_run_that_never_locks():
    config = bits_plant()
    trace = sent_trace_of(config, lock_from=2000, train_until=2000)
    figures = model.reset_figures("x", trace, config, 3)
    assert (figures["x_locked"], figures["x_lock_words"], figures["x_train_failed"]) == (0, 1990, 1)
    assert figures["x_words_compared"] == model.RESET_TRACK_WORDS


def test_reset_run_without_acquisition_fails():
    config = bits_plant()
    trace = sent_trace_of(config)
    trace["state"][:] = 1
    with pytest.raises(ModelError):
        model.reset_figures("x", trace, config, 3)


def test_boost_writes_change_only_the_mode_in_use():
    data = corner()
    short = model.boost_writes(data, "short", 3)
    assert [address for _, address, _ in short] == [logic_run.WAIT, logic_run.BOOST, logic_run.MODE]
    assert (short[1][2], short[2][2]) == (4 << 4 | 3, 0)
    long = model.boost_writes(data, "long", 6)
    assert (long[1][2], long[2][2]) == (6 << 4 | 0, 1)


def test_boost_code_runs_give_a_row_a_code(monkeypatch, tmp_path):
    config = bits_plant()
    runs = []

    class Loops:
        def __init__(self, folder):
            pass

        def run(self, config, words, writes, stop_after_lock):
            runs.append(writes[1][2])
            return sent_trace_of(config)

        def close(self):
            pass

    monkeypatch.setattr(model, "VerilatorLoops", Loops)
    monkeypatch.setattr(model, "plant_config", lambda *args: config)
    monkeypatch.setattr(model, "pad_pulse", lambda mode: pad())
    rows = model.boost_code_runs(corner(), tmp_path, {"long": [2, 5], "short": [1]})
    assert runs == [2 << 4 | 0, 5 << 4 | 0, 4 << 4 | 1]
    assert [(row["mode"], row["boost"], row["pulse"]) for row in rows] == [("long", 2, "ac"), ("long", 5, "ac"),
                                                                            ("short", 1, "ac")]
    assert all(row["locked"] == 1 and row["word_errors"] == 0 and row["lock_words"] == 300 for row in rows)


def test_boost_codes_without_a_run_fail(tmp_path, capsys):
    assert model.main(["--boost-codes", str(tmp_path / "none")]) == 1
    assert "boost code runs failed" in capsys.readouterr().err


# TIMING MARGIN

@pytest.mark.parametrize("offset", [0.0, 20 * PS, -20 * PS])
def test_margin_of_a_pulse_without_isi(offset):
    # a triangle two UI wide has every edge at half a UI from its peak, so only RJ is left
    data = corner()
    found = model.timing(data, model.mode_pulse(data, "long"), [still_loop(PEAK + offset)])
    half_opening = UI / 2 - 7.034 * model.RJ_RMS
    assert found["centre"] == pytest.approx(PEAK, abs=0.2 * PS)
    assert found["margin"] == pytest.approx(half_opening - abs(offset), abs=0.3 * PS)
    assert found["mm_zero"] == pytest.approx(PEAK, abs=0.5 * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_takes_the_worst_frequency_offset(order):
    data = corner()
    loops = [still_loop(PEAK, ppm=0), still_loop(PEAK + 30 * PS, residual=20 * PS, ppm=200)]
    found = model.timing(data, model.mode_pulse(data, "long"), [loops[i] for i in order])
    assert found["loop"].ppm == 200
    assert found["margin"] < UI / 2 - 7.034 * model.RJ_RMS - 30 * PS


def test_inl_enters_the_edge_mirrored():
    # codes 0 to 31 sample 18 ps late: the instants lie 13.5 ps late a quarter of the time and
    # 4.5 ps early otherwise, which as edges moves the bathtub centre early
    data = corner(late_quadrant=18 * PS)
    found = model.timing(data, model.mode_pulse(data, "long"), [still_loop()])
    assert (found["centre"] - PEAK) / PS == pytest.approx(-3.72, abs=0.05)


def test_margin_with_dcd_alone():
    # 40 ps of dual-Dirac DCD with 10 ps RJ, centred
    data = corner(clkb_late=40 * PS)
    found = model.timing(data, model.mode_pulse(data, "long"), [still_loop()])
    assert found["margin"] / PS == pytest.approx(160.63, abs=0.05)
    assert (found["centre"] - PEAK) / PS == pytest.approx(0.0, abs=0.05)


def test_margin_with_residual_pj_alone():
    # 40 ps pp arcsine with 10 ps RJ, centred; a quadrature of the same tail gives 162.83 ps
    data = corner()
    found = model.timing(data, model.mode_pulse(data, "long"), [still_loop(residual=40 * PS)])
    assert found["margin"] / PS == pytest.approx(162.83, abs=0.1)


def test_margin_takes_the_data_slicers_dcd():
    # the odd delay table runs 40 ps behind the even one above code 0, so the data slicers carry
    # 40 ps of DCD that the error slicers lack
    data = corner(delay_skew=40 * PS)
    loop = model.Loop(residual_pj=0.0, spread=np.zeros(8), mean_phase=PEAK, ppm=0, delay_code=40)
    found = model.timing(data, model.mode_pulse(data, "long"), [loop])
    assert found["margin"] / PS == pytest.approx(160.63, abs=0.05)


def test_margin_takes_the_lock_code_with_its_delay_code():
    # clkb is 40 ps late only near the code that holds the data slicers on the mean phase at
    # delay code 40; without the delay code the lock code lands 40 codes earlier, outside it
    data = corner()
    pulse = model.mode_pulse(data, "long")
    code = model.lock_code(data, pulse, PEAK, 40)
    assert model.lock_code(data, pulse, PEAK) not in range(code - 8, code + 9)
    clkb = np.asarray(data.clkb_edge)
    near = np.abs(np.arange(128) - code) <= 8
    data.clkb_edge = ((clkb + 40 * PS * near) % (2 * UI)).tolist()
    loop = model.Loop(residual_pj=0.0, spread=np.zeros(8), mean_phase=PEAK, ppm=0, delay_code=40)
    found = model.timing(data, pulse, [loop])
    assert found["code"] in range(code - 8, code + 9)
    assert found["margin"] / PS == pytest.approx(160.63, abs=0.05)


def test_dcd_and_pj_narrow_the_opening():
    plain = corner()
    skewed = corner(clkb_late=40 * PS)
    pulse = model.mode_pulse(plain, "long")
    base = model.timing(plain, pulse, [still_loop()])
    wider = model.timing(skewed, pulse, [still_loop(PEAK + 20 * PS, residual=30 * PS)])
    opening = base["right"] - base["left"]
    assert wider["right"] - wider["left"] < opening - 40 * PS


# DLEV SPAN

def test_dlev_span_of_known_levels():
    data = corner()
    found = model.dlev_span(data, [0.15, 0.45, 0.3])
    assert found["margin"] == pytest.approx(0.651 - 0.45)
    assert found["largest"] == pytest.approx(0.45)
    assert found["smallest"] == pytest.approx(0.15)


def test_dlev_span_bottom_side():
    data = corner()
    data.dac["err_ev"] = np.linspace(0.1, 0.7, 64).tolist()
    assert model.dlev_span(data, [0.12, 0.3])["margin"] == pytest.approx(0.02)


@pytest.mark.parametrize("low_phase", ["err_ev", "err_od"])
def test_dlev_span_takes_the_weaker_phase(low_phase):
    data = corner()
    data.dac[low_phase] = np.linspace(0.0, 0.5, 64).tolist()
    found = model.dlev_span(data, [0.1, 0.45])
    assert found["top"] == pytest.approx(0.5)
    assert found["bottom"] == pytest.approx(0.0)
    assert found["margin"] == pytest.approx(0.05)


def test_data_levels_are_bounded_by_the_limiting_swing():
    data = corner()
    data.limit_swing = 0.5
    assert model.dlev_span(data, [0.2, 0.9])["largest"] == pytest.approx(0.5)


@pytest.mark.parametrize("change", ["short table", "falling table", "no levels"])
def test_dlev_span_with_garbled_tables_fails(change):
    data = corner()
    levels = [0.2]
    if change == "short table":
        data.dac["err_od"] = data.dac["err_od"][:63]
    elif change == "falling table":
        data.dac["err_ev"] = data.dac["err_ev"][::-1]
    else:
        levels = []
    with pytest.raises(ModelError):
        model.dlev_span(data, levels)


def test_data_level_is_the_main_cursor_at_the_mm_point():
    pulse = Pulse.from_table(cursor_table((0.0, 0.3, 0.05)))
    assert model.data_level(pulse) == pytest.approx(stateye.data_levels(
        pulse, model.PRBS7, stateye.mm_zero(pulse))["mean"])


# SMALL-SIGNAL PULSES

def test_ac_pulse_scales_with_the_gain():
    data = corner()
    data.ac["freq"] = [0.0, 1e9, 1e12]  # past the grid's Nyquist, so the triangle keeps its corner
    data.ac["gain"]["7"] = [[2.0, 0.0]] * 3
    pulse = model.ac_pulse(data, pad(0.2), 7)
    assert pulse.v.max() == pytest.approx(0.4, rel=1e-3)
    assert pulse.peak() == pytest.approx(PEAK, abs=DT)


def test_ac_pulse_with_a_quarter_period_of_phase_delays():
    # a pure delay of 25 ps, as the phase of the gain table
    data = corner()
    frequency = np.linspace(0, 20e9, 2001)
    phase = -2 * np.pi * frequency * 25 * PS
    data.ac = {"freq": frequency.tolist(),
               "gain": {str(b): np.column_stack([np.cos(phase), np.sin(phase)]).tolist() for b in range(16)}}
    assert model.ac_pulse(data, pad(), 3).peak() == pytest.approx(PEAK + 25 * PS, abs=2 * DT)


def test_transient_pulses_stand_before_small_signal_ones():
    found = model.boost_pulses(corner(), "long", pad())
    assert found[4][1] == "transient"
    assert found[5][1] == "ac"
    assert len(found) == 16


@pytest.mark.parametrize("change", ["no gain", "garbled gain", "no pulse", "no clk edges"])
def test_garbled_corner_data_fails(change):
    data = corner()
    if change == "no gain":
        del data.ac["gain"]["9"]
        call = lambda: model.ac_pulse(data, pad(), 9)
    elif change == "garbled gain":
        data.ac["gain"]["9"] = [[1.0]] * 3
        call = lambda: model.ac_pulse(data, pad(), 9)
    elif change == "no pulse":
        data.pulse["long"] = {"7": data.pulse["long"]["4"]}
        call = lambda: model.mode_pulse(data, "long")
    else:
        data.clk_edge = data.clk_edge[:100]
        call = lambda: model.dcd_width(data, 3)
    with pytest.raises(ModelError):
        call()


# LEVERS AND THE WHOLE CORNER

def test_delay_lever_centres_an_early_lock_point():
    # an undershoot one UI after the peak puts the zero of h1 83 ps ahead of it
    data = corner(long=(0.0, 0.3, -0.06))
    pulse = model.mode_pulse(data, "long")
    figures = model.levers(data, "long", {4: (pulse, "transient")}, still_loop())
    needed = figures["lever_delay_long_needed_ps"]
    assert 20 < needed < 83
    margins = {int(name.split("_")[3][:-2]): value for name, value in figures.items()
               if name.startswith("lever_delay_long_") and name.endswith("ps_margin_ui")}
    best = max(margins, key=margins.get)
    assert abs(best - needed) <= 10
    assert figures["lever_training_long_margin_ui"] >= max(margins.values()) - PI_STEP / UI


@pytest.mark.parametrize("order", [(0.02, 0.08), (0.08, 0.02)])
def test_boost_lever_picks_the_code_nearest_the_centre(order):
    pulses = {boost: (model.mode_pulse(corner(long=(0.0, 0.3, -undershoot)), "long"), "transient")
              for boost, undershoot in zip((4, 5), order)}
    figures = model.levers(corner(), "long", pulses, still_loop())
    best = 4 if order[0] < order[1] else 5
    other = 9 - best
    assert figures["lever_boost_long_best"] == best
    assert figures["lever_boost_long_best_margin_ui"] > figures[f"lever_boost_long_{other}_margin_ui"]
    assert figures[f"lever_boost_long_{best}_lock_ps_from_peak"] > figures[f"lever_boost_long_{other}_lock_ps_from_peak"]


def test_corner_figures_hold_every_row_figure():
    data = corner(long=(0.02, 0.3, 0.08, 0.02))
    loops = {mode: [still_loop(stateye.mm_zero(model.mode_pulse(data, mode)))] for mode in model.MODES}
    pulses = {"long": model.boost_pulses(data, "long", pad(0.15)), "short": model.boost_pulses(data, "short", pad(0.35))}
    figures = model.corner_figures(data, loops, 321, pulses)
    for name in ("timing_margin_long_ui", "timing_margin_short_ui", "dlev_span_margin_mv", "lock_words",
                 "rj_rms_ps", "pj_pp_ps", "residual_pj_long_ps_pp", "sample_offset_long_ui",
                 "bathtub_centre_short_ps_from_peak", "lever_training_short_margin_ui"):
        assert math.isfinite(figures[name]), name
    assert figures["lock_words"] == 321
    assert figures["rj_rms_ps"] == pytest.approx(10)
    assert figures["pj_pp_ps"] == pytest.approx(40)
    assert figures["timing_margin_short_ui"] == pytest.approx((UI / 2 - 7.034 * model.RJ_RMS) / UI, abs=0.002)
    assert figures["timing_margin_long_ui"] < figures["timing_margin_short_ui"]


def test_main_without_the_corner_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "model failed" in capsys.readouterr().err


def test_main_fails_when_extraction_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def broken(workdir):
        raise ModelError("the block benches failed at this corner (exit 1)")

    monkeypatch.setattr(model, "measure_corner", broken)
    assert model.main([]) == 1
    assert "block benches failed" in capsys.readouterr().err


def test_main_prints_every_row_figure(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    data = corner(long=(0.0, 0.3, -0.03))

    def locked_trace(data, mode, pulses, ppm=0, pj=0.0, track=None, simulators=None):
        words = 1000
        phase = np.full(words, stateye.mm_zero(model.mode_pulse(data, mode)))
        return word_trace(phase, np.full(words, 7)), ACQUIRING

    delay_line = {"ckdelay_range_ps": 248.0, "ckdelay_step_max_ps": 4.6, "ckdelay_reversed_steps": 0}
    monkeypatch.setattr(model, "measure_corner", lambda workdir: (data, {"front_end": 1.0}, delay_line))
    monkeypatch.setattr(model, "pad_pulse", lambda mode: pad())
    monkeypatch.setattr(model, "closed_loop", locked_trace)
    monkeypatch.setattr(model, "mode_write_run", lambda data, pulses, simulators: {"mode_write_short_lock_words": 320})
    assert model.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("timing_margin_long_ui", "timing_margin_short_ui", "dlev_span_margin_mv", "lock_words"):
        assert math.isfinite(float(printed[name])), name
    assert int(printed["lock_words"]) == 100
    assert (int(printed["short_reset_locked"]), int(printed["short_reset_lock_words"])) == (1, 97)
    assert int(printed["mode_write_short_lock_words"]) == 320
    assert float(printed["ckdelay_range_ps"]) == pytest.approx(248.0)
    assert int(printed["ckdelay_reversed_steps"]) == 0
    assert (int(printed["train_words_long_0ppm"]), int(printed["train_failed_short_minus200ppm"])) == (0, 0)
    assert int(printed["loop_delay_words"]) == 6
    assert float(printed["cpu_extract_front_end_seconds"]) == 1.0
    plots = json.loads((tmp_path / "run" / "plots.json").read_text())
    assert set(plots) == {"long", "short", "training"}
    assert plots["long"]["left_ui"] < 0 < plots["long"]["right_ui"]
    assert len(plots["training"]["code"]) == 1000


# LOOP DELAY

LOGIC_SOURCES = ["tests/cases/loop_delay_tb.sv", "benches/logic/logic_tb.sv", "rtl/rx_logic.sv", "rtl/word_2to1.sv",
                 "rtl/pi_decode.sv", "rtl/cdr_mm.sv", "rtl/seq.sv", "rtl/prbs7_chk.sv", "rtl/regs.sv"]


def logic_delay_rows(tmp_path):
    vvp = tmp_path / "loop_delay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / path) for path in LOGIC_SOURCES],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    pattern = r"^word (\d+) wrote (\d+) (\d+) words (\d+) (\d+) phase (\d+) code (\d+) ctrl_changed (\d)$"
    rows = [tuple(map(int, found)) for found in re.findall(pattern, run.stdout, re.M)]
    assert len(rows) == 80, run.stdout[-500:]
    return rows


def logic_words(rows):
    """Words from the plant word written with the first votes to the pi pins that follow them."""
    written = next(word for word, d, *_ in rows if d) - 1
    moved = next(word for word, *_, phase, code, changed in rows if phase)
    coded = next(word for word, *_, code, changed in rows if code)
    pinned = next(word for word, *_, changed in rows if word > coded and changed)
    return moved - written + pinned - coded


def test_logic_takes_the_words_that_the_plant_assumes(tmp_path):
    assert logic_words(logic_delay_rows(tmp_path)) == model.LOGIC_WORDS


def test_plant_pipeline_makes_the_stated_loop_delay():
    assert model.stated_loop_delay() == 6
    assert model.DECISION_WORDS + model.LOGIC_WORDS + model.CODE_WORDS == model.stated_loop_delay()
    config = model.plant_config(corner(), "long", {4: (pad(), "transient")}, 0, 0.0)
    assert (config.decision_words, config.code_words) == (2, 0)


def test_logic_words_counts_from_the_vote_to_the_pins():
    # votes written at word 40, phase moves at 43, code at 50 and the pins at 51
    rows = [(word, 1 if word > 40 else 0, 0, 0, 0, 1 if word >= 43 else 0, 1 if word >= 50 else 0,
             1 if word in (51, 59) else 0) for word in range(80)]
    assert logic_words(rows) == 4
    late_pins = [row[:7] + (1 if row[0] in (53, 59) else 0,) for row in rows]
    assert logic_words(late_pins) == 6


def test_stated_loop_delay_must_be_found(tmp_path):
    path = tmp_path / "cdr_mm.sv"
    path.write_text("// Loop delay of a few words.\n")
    with pytest.raises(ModelError):
        model.stated_loop_delay(path)


def test_data_clock_delay_exchanges_the_sweeps_own_delay():
    data = corner()
    data.sweep_clock_delay = {"ev": 25 * PS, "od": 40 * PS}
    # decision delays 80 and 70 ps, table 40 ps + 4 ps a code
    assert model.data_clock_delay(data, 3) == pytest.approx((37 * PS, 22 * PS), abs=1e-3 * PS)
