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


def test_setup_trials_step_toward_the_late_clock(generator):
    points = generator.setup_points()[1:]
    edges = [(points[k][0] + points[k + 1][0]) / 2 for k in range(0, len(points), 2)]
    assert len(edges) == generator.SWEEP_CYCLES
    late_rises = [(generator.SWEEP_FIRST + trial + 0.5) * 1e-9 + generator.CLOCK_DELAY
                  + generator.DATA_DELAY[0] + generator.LATE_DELAY for trial in range(len(edges))]
    leads = [rise - edge for rise, edge in zip(late_rises, edges)]
    assert leads[0] == pytest.approx(generator.LEAD_FIRST, abs=0.1e-12)
    steps = [earlier - later for earlier, later in zip(leads, leads[1:])]
    assert steps == pytest.approx([generator.LEAD_STEP] * len(steps), abs=0.1e-12)


def test_setup_trials_alternate_in_sign(generator):
    levels = [level for _, level in generator.setup_points()[1:]]
    rising = levels[1::2]
    assert rising == [1 - trial % 2 for trial in range(generator.SWEEP_CYCLES)]


def test_sweep_ends_before_the_code_step(generator):
    last_trial = (generator.SWEEP_FIRST + generator.SWEEP_CYCLES) * 1e-9
    assert last_trial < generator.SWITCH
