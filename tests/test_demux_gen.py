import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("demux_gen", BENCHES / "demux_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_deck_is_the_generator_output(generator):
    assert (BENCHES / "demux.sp").read_text() == generator.deck()


def trial_edges(generator):
    """Data edge time and lead on the planned late clkb rise of every trial, both replicas in trial order."""
    edges = []
    for index in range(len(generator.REPLICAS)):
        points = generator.setup_points(index * generator.SWEEP_CYCLES)[1:-1]
        for cycle in range(generator.SWEEP_CYCLES):
            edge = (points[2 * cycle][0] + points[2 * cycle + 1][0]) / 2
            late_rise = ((generator.SWEEP_FIRST + cycle + 0.5) * 1e-9 + generator.CLOCK_DELAY
                         + generator.DATA_DELAY[0] + generator.LATE_DELAY)
            edges.append((edge, late_rise - edge))
    return edges


def test_replicas_share_the_trials_evenly(generator):
    assert len(generator.REPLICAS) * generator.SWEEP_CYCLES == generator.SWEEP_TRIALS


def test_each_chain_carries_two_flip_flops_as_in_the_demux(generator):
    chains = [chain for _, chain in generator.REPLICAS]
    assert all(chains.count(chain) == 2 for chain in chains)


def test_setup_trials_step_toward_the_late_clock(generator):
    leads = [lead for _, lead in trial_edges(generator)]
    assert len(leads) == generator.SWEEP_TRIALS
    assert leads[0] == pytest.approx(generator.LEAD_FIRST, abs=0.1e-12)
    steps = [earlier - later for earlier, later in zip(leads, leads[1:])]
    assert steps == pytest.approx([generator.LEAD_STEP] * len(steps), abs=0.1e-12)


def test_sweep_spans_leads_from_370_down_to_minus_205_ps(generator):
    leads = [lead for _, lead in trial_edges(generator)]
    assert leads[0] == pytest.approx(370e-12, abs=0.1e-12)
    assert leads[-1] == pytest.approx(-205e-12, abs=0.1e-12)


def test_setup_trials_alternate_in_sign(generator):
    for index in range(len(generator.REPLICAS)):
        first_trial = index * generator.SWEEP_CYCLES
        levels = [level for _, level in generator.setup_points(first_trial)[1:-1]]
        assert levels[0] == first_trial % 2
        rising = levels[1::2]
        assert rising == [1 - trial % 2 for trial in range(first_trial, first_trial + generator.SWEEP_CYCLES)]


def test_sweep_ends_before_the_code_step(generator):
    last_trial = (generator.SWEEP_FIRST + generator.SWEEP_CYCLES) * 1e-9
    assert last_trial < generator.SWITCH


def test_code_0_runs_the_start_of_the_pattern(generator):
    switch = round(generator.SWITCH / 1e-9) - generator.FIRST_BIT
    levels = generator.pattern_levels(40 + switch)
    pattern = generator.slicer_levels(40 + switch + generator.PATTERN_SKIP)
    assert levels[:2 * switch] == pattern[:2 * switch]


def test_code_63_is_timed_from_pattern_cycle_128(generator):
    (_, _, _, _), (_, first, last, _) = generator.segments()
    cycles = round(generator.STOP / 1e-9) - generator.FIRST_BIT - 1
    levels = generator.pattern_levels(cycles)
    pattern = generator.slicer_levels(cycles + generator.PATTERN_SKIP)
    assert first + generator.PATTERN_SKIP == 128
    assert last + generator.PATTERN_SKIP <= 182
    for cycle in range(first, last + 1):
        index = 2 * (cycle - generator.FIRST_BIT)
        assert levels[index:index + 2] == pattern[index + 2 * generator.PATTERN_SKIP:index + 2 * generator.PATTERN_SKIP + 2]


def test_skip_keeps_byte_position_and_slow_decisions(generator):
    assert generator.PATTERN_SKIP > 0
    assert generator.PATTERN_SKIP % 12 == 0


def test_sources_hold_their_last_level_past_the_stop(generator):
    levels = generator.pattern_levels(20)
    sources = [generator.setup_points(index * generator.SWEEP_CYCLES) for index in range(len(generator.REPLICAS))]
    for points in sources + [generator.input_points(levels, 1, True)]:
        assert points[-1][0] > generator.STOP
        assert points[-1][1] == points[-2][1]


def test_behavioural_source_lists_every_point(generator):
    lines = generator.behavioural_pwl("Bx", "a", "b", [(0.0, 0), (1e-9, 0), (1.05e-9, "{vdd}"), (2e-9, "{vdd}")])
    text = " ".join(line.lstrip("+ ") for line in lines)
    assert text.startswith("Bx a b V=pwl(time,")
    assert "0.0000n, 0, 1.0000n, 0, 1.0500n, {vdd}, 2.0000n, {vdd} )" in text


def test_each_trial_is_measured_on_its_own_replica(generator):
    lines = generator.replica_branch("meas tran qv find v({flop}_q) at=$&tq").splitlines()
    assert lines == ["  if trial ge 0 and trial lt 58",
                     "    meas tran qv find v(su_q) at=$&tq",
                     "  end",
                     "  if trial ge 58 and trial lt 116",
                     "    meas tran qv find v(su_twin_q) at=$&tq",
                     "  end"]
