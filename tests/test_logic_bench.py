import numpy as np
import pytest

from jeweleye import logic, logic_run, stateye
from jeweleye.plant import Plant

UNITS = 32


def decode_pattern(code):
    """Pins as rtl/pi_decode.sv drives them: units below code % 32 on the leading pair."""
    trail, moved = divmod(code, UNITS)
    lead = (trail + 1) % 4
    pins = 0
    for unit in range(UNITS):
        pins |= 1 << (UNITS * (lead if unit < moved else trail) + unit)
    return pins


# PIN DECODE

def test_every_code_decodes_back():
    assert [logic_run.code_from_ctrl(decode_pattern(code)) for code in range(128)] == list(range(128))


@pytest.mark.parametrize("pins", [
    0,
    decode_pattern(5) | 1 << (UNITS * 2 + 7),  # a unit on two pairs
    decode_pattern(5) & ~(1 << 31),  # a unit on none
    (decode_pattern(40) & ~(1 << (UNITS + 10))) | 1 << (UNITS * 2 + 10),  # units not filled from 0
])
def test_illegal_pins_fail(pins):
    with pytest.raises(logic_run.LogicRunError):
        logic_run.code_from_ctrl(pins)


def test_pack_puts_the_earliest_bit_at_zero():
    assert logic_run.pack([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 0x8001
    assert logic_run.pack([0, 1] + [0] * 14) == 2


def test_decisions_put_data_below_error():
    data = np.array([1] + [0] * 15, np.int8)
    error = np.array([0] * 15 + [1], np.int8)
    assert logic_run.pack_decisions(data, error) == 1 | 1 << 31
    assert logic_run.pack_decisions(error, data) == 1 << 15 | 1 << 16
    # a second look-up of the same words gives the same value
    assert logic_run.pack_decisions(data, error) == 1 | 1 << 31


def test_decisions_of_a_short_word_fail():
    with pytest.raises(logic_run.LogicRunError):
        logic_run.pack_decisions(np.zeros(15, np.int8), np.zeros(16, np.int8))


# MONITOR

def monitor(**fields):
    value = 0
    for name, low, width in logic_run.MONITOR:
        field = fields.get(name, 0)
        assert 0 <= field < 1 << width
        value |= field << low
    return value


CONTROLS = dict(ctrl=decode_pattern(77), boost=9, cal=1, trim_ev=3, trim_od=60, dlev_ev=41, dlev_od=17,
                data_delay=22)


class Handle:
    """Stands in for a cocotb handle whose simulator object gives this bit string."""

    def __init__(self, bits):
        self._handle = self
        self.bits = bits

    def get_signal_val_binstr(self):
        return self.bits


def test_monitor_value_reads_the_bit_string_msb_first():
    assert logic_run.monitor_value(Handle("1" + "0" * 209 + "1")) == 1 << 210 | 1
    assert logic_run.monitor_value(Handle("0110")) == 6


@pytest.mark.parametrize("bits", ["01X1", "Z" * 211, ""])
def test_an_unknown_or_missing_monitor_bit_fails(bits):
    with pytest.raises(logic_run.LogicRunError):
        logic_run.monitor_value(Handle(bits))


def test_controls_come_from_their_own_fields():
    found = logic_run.controls(monitor(**CONTROLS))
    assert (found.code, found.boost, found.cal, found.trim_ev, found.trim_od, found.dlev_ev, found.dlev_od,
            found.delay) == (77, 9, True, 3, 60, 41, 17, 22)


def test_controls_ignore_the_word_status_and_errors():
    first = logic_run.controls(monitor(**CONTROLS))
    later = logic_run.controls(monitor(**CONTROLS, data=0xBEEF, status=0x2FF, errors=1234))
    assert later == first
    other = logic_run.controls(monitor(**dict(CONTROLS, dlev_od=18)))
    assert other.dlev_od == 18 and other.dlev_ev == 41


def test_controls_of_illegal_pins_fail():
    with pytest.raises(logic_run.LogicRunError):
        logic_run.controls(monitor(**dict(CONTROLS, ctrl=decode_pattern(77) | 1)))


def test_state_and_lock_from_the_status_field():
    assert logic_run.state_and_lock(monitor(status=logic_run.TRACKING | 1 << 3 | 1 << 9)) == (logic_run.TRACKING, 1)
    assert logic_run.state_and_lock(monitor(status=logic_run.TRAINING, data=0xFFFF)) == (logic_run.TRAINING, 0)


def test_trace_columns_of_two_words():
    values = [monitor(**CONTROLS, data=0x1234, status=logic_run.ACQUIRING, errors=5),
              monitor(**dict(CONTROLS, ctrl=decode_pattern(78), trim_ev=4), data=0x8001,
                      status=logic_run.TRACKING | 1 << 3, errors=6)]
    trace = logic_run.trace_columns(values, [1e-12, -2e-12], [7, 23])
    assert tuple(trace) == logic_run.TRACE
    expected = {"word": [0, 1], "code": [77, 78], "boost": [9, 9], "cal": [1, 1], "trim_ev": [3, 4],
                "trim_od": [60, 60], "dlev_ev": [41, 41], "dlev_od": [17, 17], "data_delay": [22, 22],
                "state": [logic_run.ACQUIRING, logic_run.TRACKING], "locked": [0, 1],
                "status": [logic_run.ACQUIRING, logic_run.TRACKING | 1 << 3], "errors": [5, 6],
                "phase": [1e-12, -2e-12], "bit_index": [7, 23], "data": [0x1234, 0x8001]}
    for name, column in expected.items():
        assert trace[name].tolist() == column, name


def test_trace_columns_of_unequal_lengths_fail():
    with pytest.raises(logic_run.LogicRunError):
        logic_run.trace_columns([monitor(**CONTROLS)] * 2, [0.0], [0, 16])


# BENCH MEASUREMENTS

def test_swing_of_a_known_sine():
    words = np.arange(2000)
    phase = 20e-12 * np.sin(2 * np.pi * 5e6 * logic.WORD_TIME * words + 0.4) + 3e-12 + 1e-15 * words
    assert logic.swing_at(phase, 5e6) == pytest.approx(40e-12, rel=1e-3)
    assert logic.swing_at(phase, 3e6) < 2e-12


def test_wraps_are_found_in_both_directions():
    codes = np.array([125, 126, 127, 0, 1, 2, 1, 0, 127, 126, 64, 65])
    assert list(logic.wraps(codes)) == [3, 8]


def test_phase_spread_skips_the_settling_words():
    phase = np.zeros(logic.TRACK_WORDS + 50)
    phase[:logic.SETTLE_WORDS] = 1e-9
    phase[logic.SETTLE_WORDS + 10] = 3 * logic.STEP
    phase[logic.SETTLE_WORDS + 20] = -1 * logic.STEP
    assert logic.spread_steps({"phase": phase}, 0) == pytest.approx(4.0)


def training_trace(train_from=10, train_until=30, words=50):
    word = np.arange(words)
    state = np.where(word < train_from, logic_run.ACQUIRING,
                     np.where(word < train_until, logic_run.TRAINING, logic_run.TRACKING))
    return {"word": word, "locked": (word >= train_from).astype(int), "state": state}


def test_training_ends_at_the_first_locked_word_out_of_it():
    assert logic.trained(training_trace(), 10) == 30


def test_training_that_never_ends_has_no_end():
    assert logic.trained(training_trace(train_until=60), 10) is None


def test_centring_allows_half_a_pi_step_and_one_delay_code():
    assert logic.CENTRING == pytest.approx(logic.STEP / 2 + 4e-12)


def phase_at(offset, mode, ppm, symbols):
    """Plant phase that lies this far after the eye centre of a symbol this many symbols away."""
    symbol = logic.bench_plant(mode, ppm=ppm).ui / (1 + 1e-6 * ppm)
    return logic.eye_centre(mode) - logic.DUTY_ERROR / 2 + offset + symbols * symbol


@pytest.mark.parametrize("ppm", [-250.0, 0.0, 250.0])
@pytest.mark.parametrize("symbols", [-100, 0, 100])
def test_centre_offset_wraps_at_the_sent_symbol(ppm, symbols):
    config = logic.bench_plant("long", ppm=ppm)
    phase = np.full(8, phase_at(3e-12, "long", ppm, symbols))
    assert logic.centre_offset(phase, "long", config) == pytest.approx(3e-12, abs=0.05e-12)


def test_centre_offset_keeps_its_sign():
    config = logic.bench_plant("long", ppm=-250.0)
    early = np.full(8, phase_at(-6e-12, "long", -250.0, -100))
    late = np.full(8, phase_at(6e-12, "long", -250.0, -100))
    assert logic.centre_offset(early, "long", config) == pytest.approx(-6e-12, abs=0.05e-12)
    assert logic.centre_offset(late, "long", config) == pytest.approx(6e-12, abs=0.05e-12)


def test_centre_offset_of_no_words_fails():
    with pytest.raises(ValueError):
        logic.centre_offset(np.array([]), "long", logic.bench_plant("long"))


def test_centring_without_tracking_words_fails():
    result = logic.Result("case", True)
    trace = {"status": np.array([logic.TRAIN_DONE]), "phase": np.zeros(10), "data_delay": np.array([40])}
    logic.centred(result, trace, 5, logic.bench_plant("long"), "long")
    assert not result.passed


def test_eye_centre_of_the_bench_plant_lies_before_its_mm_point():
    for mode in ("long", "short"):
        response = logic.pulse(mode)
        assert logic.eye_centre(mode) < stateye.mm_zero(response) - response.peak()


# RESET IN ICARUS

def test_reset_with_the_clock_stopped_leaves_no_unknown_output(tmp_path):
    found = logic_run.reset_check(tmp_path)
    assert (found["during"], found["released"], found["running"]) == (0, 0, 0)
    assert found["reset_ctrl"] == "0" * 96 + "1" * 32


# SIMULATORS

LOOP_WORDS = 600  # through calibration into acquisition


def loops():
    writes = logic.setup_writes(training=False)
    return [(logic.bench_plant("long", ppm=200.0), writes), (logic.bench_plant("short", seed=3), writes)]


def assert_same_traces(first, second):
    assert first.keys() == second.keys()
    for name in first:
        assert np.array_equal(first[name], second[name]), name


def test_served_loops_equal_loops_in_their_own_simulators(tmp_path):
    # The second loop follows one on another channel, so any state left from it would show.
    runner = logic_run.build(tmp_path, "icarus")
    alone = [logic_run.run(config, LOOP_WORDS, writes, folder=tmp_path, runner=runner) for config, writes in loops()]
    server = logic_run.Server(runner, tmp_path)
    served = [server.run(config, LOOP_WORDS, writes) for config, writes in loops()]
    server.close()
    for first, second in zip(alone, served):
        assert first["state"][-1] == logic_run.ACQUIRING
        assert_same_traces(first, second)


def test_verilator_gives_the_words_of_icarus(tmp_path):
    config, writes = loops()[0]
    traces = [logic_run.run(config, LOOP_WORDS, writes, folder=tmp_path / simulator,
                            runner=logic_run.build(tmp_path / simulator, simulator))
              for simulator in ("icarus", "verilator")]
    assert_same_traces(*traces)

    # the runtime in one unit, and only the bench's ports public
    built = tmp_path / "verilator"
    assert (built / "runtime.o").exists() and not (built / "verilated_vpi.o").exists()
    assert "public_flat_rw" in (built / "ports.vlt").read_text()
    command = (built / "Vtop__verFiles.dat").read_text().splitlines()[1]
    assert "ports.vlt" in command and "--public-flat-rw" not in command


def test_a_loop_that_fails_in_the_simulator_fails_the_server(tmp_path):
    # the plant has no pulse for the boost code that the logic drives
    config = logic.bench_plant("long", pulses={3: logic.pulses("long")[3]})
    server = logic_run.Server(logic_run.build(tmp_path, "icarus"), tmp_path)
    with pytest.raises(logic_run.LogicRunError):
        server.run(config, LOOP_WORDS, logic.setup_writes())
    with pytest.raises(logic_run.LogicRunError):
        server.close()


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(logic_run.LogicRunError):
        logic_run.build(tmp_path, "xcelium")


# WORDS AGAINST THE BITS SENT

def sent_trace(latency=3, byte=8, words=300, inverted=False):
    config = logic.bench_plant("long")
    plant = Plant(config)
    index = 16 * np.arange(words) + 5
    data = np.zeros(words, np.int64)
    data[latency:] = logic_run.sent_words(plant, index[:words - latency] + byte)
    if inverted:
        data ^= 0xFFFF
    return {"word": np.arange(words), "bit_index": index, "data": data}, config


def test_words_equal_to_the_bits_sent_at_any_latency_and_byte():
    trace, config = sent_trace()
    assert logic_run.word_mismatches(trace, config, 50, 300) == 0
    trace, config = sent_trace(latency=6, byte=0)
    assert logic_run.word_mismatches(trace, config, 50, 300) == 0


def test_one_wrong_bit_is_one_wrong_word():
    trace, config = sent_trace()
    trace["data"][120] ^= 1 << 9
    assert logic_run.word_mismatches(trace, config, 50, 300) == 1


def test_inverted_words_match_only_when_asked():
    trace, config = sent_trace(inverted=True)
    assert logic_run.word_mismatches(trace, config, 50, 300) == 250
    assert logic_run.word_mismatches(trace, config, 50, 300, inverted=True) == 0


def test_a_trace_without_words_fails():
    trace, config = sent_trace()
    del trace["data"]
    with pytest.raises(KeyError):
        logic_run.word_mismatches(trace, config, 50, 300)


def test_sent_words_put_the_earliest_bit_at_zero():
    plant = Plant(logic.bench_plant("long"))
    bits = plant.sent_bits(40, 16)
    assert int(logic_run.sent_words(plant, np.array([40]))[0]) == logic_run.pack(bits)
    assert int(logic_run.sent_words(plant, np.array([41]))[0]) == logic_run.pack(plant.sent_bits(41, 16))
