import importlib.util
import math
from pathlib import Path

import pytest

from kobring.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def ramp_rows(step=7.5, burst=9.0):
    """One ramp row (locked, step_ps, burst_ps, beyond_s, steps, band) a mode and start."""
    return {key: (1, step, burst, 0.0, 40, 9) for key in bench.RAMPS}


def test_ramp_figures_take_least_lock_and_greatest_step_and_burst_in_both_orders():
    ramps = ramp_rows()
    ramps[(1, -40)] = (0, 12.25, 10.5, 3e-9, 52, 9)
    ramps[(2, 125)] = (1, 9.0, 21.0, 0.0, 47, 11)
    assert bench.ramp_figures(ramps) == (0, 12.25, 21.0)
    backwards = dict(reversed(list(ramps.items())))
    assert bench.ramp_figures(backwards) == (0, 12.25, 21.0)
    # the greatest step and the greatest burst may come from different ramps
    ramps[(0, 125)] = (1, 14.0, 3.0, 0.0, 12, 3)
    assert bench.ramp_figures(ramps) == (0, 14.0, 21.0)


@pytest.mark.parametrize("stepless", [[(0, -40)], [(2, 125)], list(bench.RAMPS)])
def test_ramp_figures_give_no_step_when_a_ramp_never_stepped(stepless):
    ramps = ramp_rows()
    for key in stepless:
        ramps[key] = (1, math.nan, math.nan, 0.0, 0, 9)
    assert bench.ramp_figures(ramps) == (1, None, None)


def test_ramps_run_from_both_ends_in_every_mode():
    assert sorted(bench.RAMPS) == [(mode, start) for mode in (0, 1, 2) for start in (-40, 125)]


@pytest.mark.parametrize("drop", [(0, -40), (2, 125)])
def test_ramp_figures_refuse_a_missing_ramp(drop):
    ramps = ramp_rows()
    del ramps[drop]
    with pytest.raises(MeasureError):
        bench.ramp_figures(ramps)


def test_lock_time_is_the_slowest_mode_in_both_orders():
    assert bench.lock_time({0: (3.75, 0.3), 1: (4.04, -1.0), 2: (4.33, 1.75)}) == 4.33
    assert bench.lock_time({0: (4.33, 1.75), 1: (4.04, -1.0), 2: (3.75, 0.3)}) == 4.33


@pytest.mark.parametrize("starts", [
    {0: (3.75, 0.3), 1: (4.04, -1.0)},
    {0: (3.75, 0.3), 1: (4.04, -6.0), 2: (4.33, 1.75)},
    {0: (3.75, 0.3), 1: (math.nan, 0.0), 2: (4.33, 1.75)},
    {0: (3.75, 0.3), 1: "locked is low at the end of the run", 2: (4.33, 1.75)},
])
def test_lock_time_refuses_a_missing_or_unsettled_start(starts):
    with pytest.raises(MeasureError):
        bench.lock_time(starts)


def test_cold_start_gives_the_reason_of_an_unlocked_end_and_passes_other_errors(monkeypatch):
    def unlocked(*args):
        raise bench.model.NotLocked("locked is low at the end of the run")

    def broken(*args):
        raise bench.model.ModelError("time must rise")

    monkeypatch.setattr(bench.model, "cold_start", unlocked)
    assert bench.cold_start(None, 1, None, None) == "locked is low at the end of the run"
    monkeypatch.setattr(bench.model, "cold_start", broken)
    with pytest.raises(bench.model.ModelError):
        bench.cold_start(None, 1, None, None)
