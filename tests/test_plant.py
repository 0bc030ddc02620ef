from dataclasses import replace

import numpy as np
import pytest

from jeweleye.plant import (CK0_FIRST_EDGE, PATTERN_START, PERIOD, PI_STEPS, PRBS15_PERIOD, UI, Controls, Plant,
                            PlantConfig, PlantError, prbs7, prbs15)

STEP = PERIOD / PI_STEPS
LEVEL = 0.3
DECISION_DELAY = 20e-12
CODES = np.arange(64)
# A non-uniform table whose edge wraps round the clock period between codes 127 and 0, so that a
# step taken from the code alone or from the plain difference would be wrong.
CLK_EDGE = (1e-12 + np.arange(PI_STEPS) * STEP + 1.5e-12 * np.sin(2 * np.pi * np.arange(PI_STEPS) / 16)) % PERIOD
WRAP_WALK = [126, 127, 0, 1, 1, 0, 127, 126]


def clean_pulse(step=1e-12, t0=2e-9):
    """Raised cosine two UI wide, so every other symbol adds nothing at the cursor."""
    time = np.arange(round(2 * UI / step) + 1) * step
    return step, t0, LEVEL * 0.5 * (1 - np.cos(np.pi * time / UI))


def config(**changes):
    step, t0, voltage = clean_pulse()
    cursor = t0 + UI
    first_sample = CK0_FIRST_EDGE + CLK_EDGE[WRAP_WALK[0]] + DECISION_DELAY
    base = PlantConfig(
        pulses={4: (step, t0, voltage)}, clk_edge=CLK_EDGE, clkb_edge=(CLK_EDGE + UI) % PERIOD,
        decision_delay=(DECISION_DELAY, DECISION_DELAY), trim_dac=((CODES - 32) * 2.5e-3,) * 2,
        dlev_dac=((CODES - 32) * 20e-3,) * 2, slicer_offset=(0.0, 0.0), decision_words=0,
        data_delay=(first_sample - PATTERN_START - cursor) % UI - 20 * UI)  # pattern running at word 0
    return replace(base, **changes)


def walk(plant, codes, **controls):
    words, phases, indices = [], [], []
    for code in codes:
        words.append(plant.word(Controls(code=code, boost=4, **controls)))
        phases.append(plant.sampling_phase)
        indices.append(plant.bit_index)
    return words, np.array(phases), np.array(indices)


# PI WRAP

def test_bit_index_advances_sixteen_a_word_through_the_wrap():
    _, _, indices = walk(Plant(config()), WRAP_WALK)
    assert list(np.diff(indices)) == [16] * (len(WRAP_WALK) - 1)


def test_sampling_time_moves_one_measured_step_a_code():
    _, phases, _ = walk(Plant(config()), WRAP_WALK)
    for before, after, moved in zip(WRAP_WALK, WRAP_WALK[1:], np.diff(phases)):
        expected = (CLK_EDGE[after] - CLK_EDGE[before] + PERIOD / 2) % PERIOD - PERIOD / 2
        assert moved == pytest.approx(expected, abs=1e-15), (before, after)
    assert np.diff(phases)[1] == pytest.approx(CLK_EDGE[0] + PERIOD - CLK_EDGE[127], abs=1e-15)


def test_no_bit_lost_or_repeated_at_the_wrap():
    plant = Plant(config())
    words, _, indices = walk(plant, WRAP_WALK)
    received = np.concatenate([data for data, _ in words])
    sent = plant.sent_bits(indices[0], received.size)
    assert np.array_equal(received, sent)


def test_decisions_wait_their_pipeline():
    plant = Plant(config(decision_words=2))
    words, _, indices = walk(plant, WRAP_WALK)
    assert not np.any(words[0][0]) and not np.any(words[1][0])
    assert np.array_equal(words[2][0], plant.sent_bits(indices[0], 16))


# SLICERS

def test_error_slicer_reads_one_only_below_the_data_level():
    plant = Plant(config())
    below = 32 + round(0.8 * LEVEL / 20e-3)
    above = 32 + round(1.2 * LEVEL / 20e-3)
    (data, error), = walk(plant, [126], dlev_ev=below, dlev_od=below)[0]
    assert np.array_equal(error, data)
    (data, error), = walk(plant, [126], dlev_ev=above, dlev_od=above)[0]
    assert not np.any(error) and np.any(data)


def test_calibration_sees_only_the_offset():
    plant = Plant(config(slicer_offset=(10e-3, -10e-3)))
    for trim_ev, trim_od, even, odd in ((32, 32, 1, 0), (38, 26, 0, 1), (34, 30, 1, 0)):
        (data, _), = walk(plant, [126], cal=True, trim_ev=trim_ev, trim_od=trim_od)[0]
        assert list(data[0::2]) == [even] * 8 and list(data[1::2]) == [odd] * 8, (trim_ev, trim_od)


def trim_search(plant):
    """seq's search with cal asserted: a bit is kept while most of a phase's decisions are ones."""
    found = [0, 0]
    for bit in range(5, -1, -1):
        trial = [code | 1 << bit for code in found]
        (data, _), = walk(plant, [126], cal=True, trim_ev=trial[0], trim_od=trial[1])[0]
        for phase in (0, 1):
            if data[phase::2].sum() > 4:
                found[phase] = trial[phase]
    return found


@pytest.mark.parametrize("offset, codes", [(11e-3, [36, 27]), (-11e-3, [27, 36])])
def test_cal_reading_trims_to_the_transistor_slicers_side(offset, codes):
    # extract reads the cal offset as the slicer-input difference with cal asserted. A positive
    # signal there must be cancelled by a threshold above zero, so the trim ends above code 32,
    # as on the transistor slicer (2.5 mV a code here, so 11 mV trims to code 36).
    assert trim_search(Plant(config(slicer_offset=(offset, -offset)))) == codes


@pytest.mark.parametrize("limit, expected", [(None, LEVEL), (0.2, 0.2 * np.tanh(LEVEL / 0.2))])
def test_front_end_limits_the_sum_of_the_pulses(limit, expected):
    # Ones in a row sum to LEVEL at every instant, while each pulse alone is below LEVEL between
    # cursors, so limiting each pulse would read higher there than limiting their sum.
    plant = Plant(config(pattern="bits", bits=np.ones(8, np.int8), limit_swing=limit))
    times = PATTERN_START + 2e-9 + 40 * UI + np.linspace(0, 3 * UI, 13)
    assert plant.slicer_input(times, 4) == pytest.approx(np.full(times.size, expected), abs=1e-9)


def test_data_clock_delay_moves_only_the_data_slicers():
    later = tuple(np.where(CODES == 9, UI, 0.0) for _ in range(2))
    below = 32 + round(0.8 * LEVEL / 20e-3)
    plant = Plant(config(data_clock_delay=later))
    (data, error), = walk(plant, [126], dlev_ev=below, dlev_od=below)[0]
    same = Plant(config(data_clock_delay=later))
    (data_late, error_late), = walk(same, [126], dlev_ev=below, dlev_od=below, delay=9)[0]
    assert np.array_equal(error_late, error) and np.array_equal(data, error)
    assert np.array_equal(data_late[:-1], data[1:])
    assert same.sampling_phase - plant.sampling_phase == pytest.approx(UI, abs=1e-15)
    assert same.bit_index == plant.bit_index + 1


# FREQUENCY AND JITTER

def test_sender_ahead_moves_the_phase_later_by_its_ppm():
    plant = Plant(config(ppm=200.0))
    _, phases, _ = walk(plant, [126] * 11)
    per_word = 16 * UI * (1 - 1 / (1 + 200e-6))
    assert np.diff(phases) == pytest.approx(np.full(10, per_word), rel=1e-6)


def test_rate_step_moves_the_phase_at_the_new_offset():
    step_time = 6 * 16 * UI
    plant = Plant(config(ppm=0.0, step_time=step_time, step_ppm=-300.0))
    _, phases, _ = walk(plant, [126] * 14)
    per_word = 16 * UI * (1 - 1 / (1 - 300e-6))
    assert np.diff(phases[:5]) == pytest.approx(np.zeros(4), abs=1e-16)
    assert np.diff(phases[9:]) == pytest.approx(np.full(4, per_word), rel=1e-3)


def test_periodic_jitter_swings_its_peak_to_peak():
    plant = Plant(config(pj_pp=40e-12, pj_frequency=5e6))
    _, phases, _ = walk(plant, [126] * 50)
    assert np.ptp(phases) == pytest.approx(40e-12, rel=0.02)


def test_prbs7_repeats_after_127_bits():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs15_repeats_after_its_period_and_differs_from_prbs7():
    bits = prbs15(PRBS15_PERIOD + 200)
    assert np.array_equal(bits[:200], bits[PRBS15_PERIOD:])
    assert bits[:PRBS15_PERIOD].sum() == 16384
    stream = bits[:400].astype(int)
    assert np.any(stream[7:] ^ stream[1:-6] ^ stream[:-7])


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("changes", [
    {"clk_edge": CLK_EDGE[:127]},
    {"clkb_edge": np.full(PI_STEPS, np.nan)},
    {"pulses": {}},
    {"pulses": {4: (1e-12, 0.0, [0.1, np.nan, 0.2, 0.1])}},
    {"pulses": {4: (1e-12, 0.0)}},
    {"trim_dac": ((CODES - 32) * 2.5e-3,)},
    {"pattern": "noise"},
    {"pattern": "bits", "bits": [0, 1, 2]},
    {"decision_words": -1},
    {"rj_rms": -1e-12},
    {"ppm": "200"},
    {"step_time": "later"},
    {"step_ppm": np.nan},
    {"limit_swing": 0.0},
    {"limit_swing": "0.59"},
    {"data_clock_delay": (np.zeros(63), np.zeros(63))},
    {"data_clock_delay": (np.zeros(64), np.full(64, np.nan))},
])
def test_garbled_configuration_fails(changes):
    with pytest.raises(PlantError):
        Plant(config(**changes))


def test_configuration_of_another_type_fails():
    with pytest.raises(PlantError):
        Plant({"clk_edge": CLK_EDGE})


@pytest.mark.parametrize("controls", [
    Controls(code=128, boost=4),
    Controls(code=-1, boost=4),
    Controls(code=5, boost=4, trim_ev=64),
    Controls(code=5, boost=4, dlev_od=-1),
    Controls(code=5, boost=9),
    Controls(code=5, boost=4, delay=64),
])
def test_illegal_controls_fail(controls):
    with pytest.raises(PlantError):
        Plant(config()).word(controls)
