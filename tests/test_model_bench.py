import importlib.util
import math
from pathlib import Path

import pytest

from kobring.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_ramp_figures_take_least_lock_and_greatest_step_in_both_orders():
    ramps = {0: (1, 7.5, 0.0, 40), 1: (0, 12.25, 3e-9, 52), 2: (1, 9.0, 0.0, 47)}
    assert bench.ramp_figures(ramps) == (0, 12.25)
    backwards = {0: (1, 9.0, 0.0, 47), 1: (0, 12.25, 3e-9, 52), 2: (1, 7.5, 0.0, 40)}
    assert bench.ramp_figures(backwards) == (0, 12.25)


@pytest.mark.parametrize("stepless", [(0,), (2,), (0, 1, 2)])
def test_ramp_figures_give_no_step_when_a_ramp_never_stepped(stepless):
    ramps = {mode: (1, math.nan, 0.0, 0) if mode in stepless else (1, 7.5, 0.0, 40) for mode in bench.MODES}
    assert bench.ramp_figures(ramps) == (1, None)


def test_ramp_figures_refuse_a_missing_mode():
    with pytest.raises(MeasureError):
        bench.ramp_figures({0: (1, 7.5, 0.0, 40), 1: (1, 8.0, 0.0, 41)})


def test_lock_time_is_the_slowest_mode_in_both_orders():
    assert bench.lock_time({0: (3.75, 0.3), 1: (4.04, -1.0), 2: (4.33, 1.75)}) == 4.33
    assert bench.lock_time({0: (4.33, 1.75), 1: (4.04, -1.0), 2: (3.75, 0.3)}) == 4.33


@pytest.mark.parametrize("starts", [
    {0: (3.75, 0.3), 1: (4.04, -1.0)},
    {0: (3.75, 0.3), 1: (4.04, -6.0), 2: (4.33, 1.75)},
    {0: (3.75, 0.3), 1: (math.nan, 0.0), 2: (4.33, 1.75)},
])
def test_lock_time_refuses_a_missing_or_unsettled_start(starts):
    with pytest.raises(MeasureError):
        bench.lock_time(starts)
