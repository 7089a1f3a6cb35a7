import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from kobring import model  # noqa: E402


def test_missing_fit_fails(tmp_path):
    (tmp_path / "fit_tt.json").write_text("{}")
    with pytest.raises(model.ModelError):
        logic.fits(tmp_path)


def test_every_case_has_its_own_name():
    names = [entry[0] for entry in logic.case_list()]
    assert len(names) == len(set(names)) >= 18
    assert {"held_off_0p3", "held_off_2", "held_off_5", "tracker_direction", "tracker_direction_low",
            "ss_hot_start"} <= set(names)


# TRACKER CASES

BANDS = [3.0e9 * 1.06 ** band for band in range(16)]


def tracker_fit(k1=1.2, k2=0.0, bands=BANDS, lsb=2.5e-4):
    return {"corner": {"vdd": 0.7, "temp": 25},
            "ring": {"band_hz": list(bands), "temps": [-40, 25, 125], "scale": [1.02, 1.0, 0.98],
                     "k1": [k1] * 3, "k2": [k2] * 3, "trim_lsb_up": lsb, "trim_lsb_down": lsb},
            "window": {"hi_rise": 0.46, "hi_fall": 0.45, "lo_fall": 0.24, "lo_rise": 0.25}}


@pytest.mark.parametrize("near, far", [(0.36, 0.33), (0.34, 0.375)])
def test_plan_takes_the_band_that_locks_nearest_mid_supply(near, far):
    bands = [1e9] * 16
    bands[4] = 5.0e9 / (1 + 1.2 * (near - 0.35))
    bands[5] = 5.0e9 / (1 + 1.2 * (far - 0.35))
    plan = logic.tracker_plan(tracker_fit(bands=bands), True)
    assert plan["band"] == 4
    assert plan["start_v"] == pytest.approx(near)


def test_plan_slows_the_ring_to_raise_trim_and_speeds_it_to_lower_it():
    fit = tracker_fit(bands=[5.0e9] * 16)
    up, down = logic.tracker_plan(fit, True), logic.tracker_plan(fit, False)
    assert up["far_v"] == pytest.approx(0.49) and down["far_v"] == pytest.approx(0.21)
    assert up["percent"] == pytest.approx(100 * (1 / (1 + 1.2 * 0.14) - 1))
    assert down["percent"] == pytest.approx(100 * (1 / (1 - 1.2 * 0.14) - 1))
    assert up["codes"] == pytest.approx(np.log((1 + 1.2 * 0.14) / (1 + 1.2 * 0.10)) / np.log(1.00025))
    assert up["stop"] > up["step_at"] + 2 * up["codes"] * model.dwell_seconds()


@pytest.mark.parametrize("change", ["no_band", "small_trim", "nan_gain", "no_gain", "bad_temps"])
def test_plan_refuses_a_fit_it_cannot_use(change):
    fit = tracker_fit()
    if change == "no_band":
        fit["ring"]["band_hz"] = [1e9] * 16
    elif change == "small_trim":
        fit["ring"]["trim_lsb_up"] = 1e-5
    elif change == "nan_gain":
        fit["ring"]["k1"] = [float("nan")] * 3
    elif change == "no_gain":
        del fit["ring"]["k1"]
    else:
        fit["ring"]["temps"] = [25]
    with pytest.raises(model.ModelError):
        logic.tracker_plan(fit, True)


class Run:
    """Stand-in for a model result: vctrl samples and stepwise fields."""

    def __init__(self, time, vctrl, fields, stop):
        self.time, self.vctrl, self.fields = np.asarray(time), np.asarray(vctrl), fields
        self.case = model.Case(stop=stop)

    def vctrl_at(self, time):
        return float(np.interp(time, self.time, self.vctrl))

    def changes(self, name):
        times, values = self.fields[name]
        return np.asarray(times), np.asarray(values)

    def at(self, name, time):
        times, values = self.fields[name]
        return values[max(np.searchsorted(times, time, side="right") - 1, 0)]


WINDOW = tracker_fit()["window"]
PLAN = {"start_v": 0.35, "step_at": 10e-6, "percent": -14.0}


def tracked_run(peak=0.48, end=0.44, trims=(512, 600), lost=False, limit=0, start=0.35):
    time = np.array([0, 10e-6, 11e-6, 12e-6, 30e-6])
    fields = {"trim": ([0, 12e-6], list(trims)), "band": ([0], [9]), "trim_limit": ([0], [limit]),
              "locked": ([0, 20e-6, 20.1e-6], [1, 0 if lost else 1, 1])}
    return Run(time, [0.35, start, peak, 0.45, end], fields, 30e-6)


def test_verdict_passes_a_tracked_detune():
    ok, moved, _ = logic.tracker_verdict(PLAN, True, WINDOW, tracked_run())
    assert ok and moved == 88


@pytest.mark.parametrize("options", [{"trims": (512, 424)}, {"peak": 0.47}, {"end": 0.47}, {"lost": True},
                                     {"limit": 1}, {"start": 0.36}])
def test_verdict_fails_a_run_that_did_not_answer(options):
    ok, moved, _ = logic.tracker_verdict(PLAN, True, WINDOW, tracked_run(**options))
    assert not ok
    if "trims" in options:
        assert moved == -88


def test_verdict_of_the_falling_case_mirrors_the_rising_one():
    run = tracked_run(peak=0.22, end=0.26, trims=(512, 424))
    assert logic.tracker_verdict(PLAN, False, WINDOW, run)[:2] == (True, 88)
    run = tracked_run(peak=0.22, end=0.26, trims=(512, 600))
    assert logic.tracker_verdict(PLAN, False, WINDOW, run)[:2] == (False, -88)
    assert not logic.tracker_verdict(PLAN, True, WINDOW, run)[0]
