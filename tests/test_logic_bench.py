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
    assert len(names) == len(set(names)) >= 22
    assert {"held_off_0p3", "held_off_2", "held_off_5", "tracker_direction", "tracker_direction_low",
            "ss_hot_start", "lowest_band", "mode_5g0_to_4g0", "mode_4g0_to_4g5", "mode_4g5_to_5g0"} <= set(names)


# TRACKER CASES

BANDS = [3.0e9 * 1.06 ** band for band in range(16)]


def tracker_fit(k1=1.2, k2=0.0, bands=BANDS, lsb=2.5e-4):
    return {"corner": {"vdd": 0.7, "temp": 25},
            "ring": {"band_hz": list(bands), "temps": [-40, 25, 125], "scale": [1.02, 1.0, 0.98],
                     "k1": [k1] * 3, "k2": [k2] * 3, "trim_lsb_up": lsb, "trim_lsb_down": lsb,
                     "reference_band": 8, "scale_bands": [0, 8, 15], "band_scales": [[1.02, 1.0, 0.98]] * 3},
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

    def __init__(self, time, vctrl, fields, stop, fit=None):
        self.time, self.vctrl, self.fields = np.asarray(time, float), np.asarray(vctrl, float), fields
        self.case, self.fit = model.Case(stop=stop), fit or tracker_fit()

    def vctrl_at(self, time):
        return float(np.interp(time, self.time, self.vctrl))

    def changes(self, name):
        times, values = self.fields[name]
        return np.asarray(times, float), np.asarray(values)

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


def test_centre_band_follows_the_ring_offset_and_skips_excluded_bands():
    bands = [1e9] * 16
    bands[4], bands[5] = 5.0e9 / (1 + 1.2 * 0.01), 5.0e9 / (1 + 1.2 * 0.05)
    fit = tracker_fit(bands=bands)
    assert logic.centre_band(fit, 2) == (4, pytest.approx(0.36))
    assert logic.centre_band(fit, 2, exclude=(4,)) == (5, pytest.approx(0.40))
    band, vctrl = logic.centre_band(fit, 2, offset_pct=-4.0)
    assert band == 4 and vctrl == pytest.approx(0.35 + (1 / 0.96 * 1.012 - 1) / 1.2)
    with pytest.raises(model.ModelError):
        logic.centre_band(fit, 2, exclude=(4, 5))


def test_held_needs_the_value_from_start_to_stop():
    run = Run([0, 1], [0.35, 0.35], {"icp": ([0, 1e-6, 5e-6], [20, 9, 20])}, 6e-6)
    assert logic.held(run, "icp", 9, 1.5e-6, 4e-6)
    assert not logic.held(run, "icp", 9, 1.5e-6, 5.5e-6)
    assert not logic.held(run, "icp", 9, 0.5e-6, 4e-6)
    assert not logic.held(run, "icp", 20, 1.5e-6, 4e-6)


# START-UP AND SEARCH

def test_nearest_band_takes_the_band_nearest_the_target_either_side():
    below = [1e9] * 16
    below[3], below[4] = 4.9e9, 5.2e9
    above = [1e9] * 16
    above[3], above[4] = 4.7e9, 5.05e9
    assert logic.nearest_band(tracker_fit(bands=below), 2) == 3
    assert logic.nearest_band(tracker_fit(bands=above), 2) == 4
    assert logic.nearest_band(tracker_fit(bands=above), 2, offset_pct=4.0) == 3
    assert logic.nearest_band(tracker_fit(bands=[4.1e9] + [4.3e9] * 15), 0) == 0


def test_nearest_band_refuses_a_fit_without_bands():
    fit = tracker_fit()
    fit["ring"]["band_hz"] = fit["ring"]["band_hz"][:4]
    with pytest.raises(model.ModelError):
        logic.nearest_band(fit, 2)


def test_trim_offset_uses_the_step_of_its_own_side():
    fit = tracker_fit()
    fit["ring"]["trim_lsb_up"], fit["ring"]["trim_lsb_down"] = 3e-4, 4e-4
    assert logic.trim_offset(fit, 300) == pytest.approx(-212 * 4e-2)
    assert logic.trim_offset(fit, 1023) == pytest.approx(511 * 3e-2)
    assert logic.trim_offset(fit, 512) == 0
    with pytest.raises(model.ModelError):
        logic.trim_offset(fit, 1024)


def test_calibration_scale_puts_band_15_at_the_top_code_below_the_target_at_the_peak():
    fit = tracker_fit(k1=1.2, k2=-0.6, bands=[4e9] * 16)
    peak = 1 + 1.2 ** 2 / 2.4
    top = 4e9 * (1 + 511 * 2.5e-4)
    scale = logic.calibration_scale(fit)
    assert scale * top * peak == pytest.approx(0.85 * 5e9)
    fit["ring"]["k2"] = [0.1] * 3
    with pytest.raises(model.ModelError):
        logic.calibration_scale(fit)


def started_run(lock_at=4e-6, stop=10e-6, **changes):
    fields = {"locked": ([0, lock_at], [0, 1]), "cal_fail": ([0], [0]), "lol": ([0], [0]), "band": ([0], [9])}
    fields.update(changes)
    return Run([0, stop], [0.35, 0.35], fields, stop)


def test_lock_verdict_times_lock_from_reset_release():
    ok, lock, _ = logic.lock_verdict(started_run())
    assert ok and lock == pytest.approx(3.9e-6)


@pytest.mark.parametrize("changes", [{"lock_at": 8.2e-6}, {"locked": ([0, 4e-6, 9e-6], [0, 1, 0])},
                                     {"cal_fail": ([0, 4e-6], [0, 1])}, {"lol": ([0, 5e-6], [0, 1])}])
def test_lock_verdict_fails_a_late_lost_or_flagged_start(changes):
    options = {"lock_at": changes.pop("lock_at")} if "lock_at" in changes else {}
    ok, lock, _ = logic.lock_verdict(started_run(**options, **changes))
    assert not ok
    if "locked" in changes:
        assert np.isnan(lock)


def failed_calibration(timeout_at=9.2e-6, locked=((0,), (0,)), closed_at=5.2e-6):
    fields = {"state": ([0, 0.11e-6, 0.62e-6, closed_at], [0, 1, 2, 3]), "locked": locked,
              "timeout": ([0, timeout_at], [0, 1]) if timeout_at else ([0], [0]),
              "cal_fail": ([0, closed_at], [0, 1]), "band": ([0, 2e-6], [0, 15]), "trim": ([0, 4e-6], [512, 1023]),
              "cp_en": ([0, closed_at], [0, 1]), "preset": ([0, closed_at], [1, 0])}
    return Run([0, 14e-6], [0.35, 3.0], fields, 14e-6)


def test_calibration_verdict_times_the_timeout_from_the_closed_loop():
    ok, wait, _ = logic.calibration_verdict(failed_calibration())
    assert ok and wait == pytest.approx(4e-6)


@pytest.mark.parametrize("options", [{"timeout_at": 9.3e-6}, {"timeout_at": 7.2e-6}, {"timeout_at": None},
                                     {"locked": ([0, 6e-6, 6.5e-6], [0, 1, 0])}])
def test_calibration_verdict_fails_a_wrong_timeout_or_a_lock(options):
    assert not logic.calibration_verdict(failed_calibration(**options))[0]


# LOSS OF LOCK

def test_lol_timing_in_cycles_after_each_slip():
    in_time, first, second = logic.lol_timing([1e-6, 1.08e-6], 1.016e-6)
    assert in_time and first == pytest.approx(4) and second == pytest.approx(-16)


@pytest.mark.parametrize("lol_at", [0.996e-6, 1.08e-6 + (logic.SYNC_CYCLES + 1) * 4e-9])
def test_lol_timing_fails_lol_before_the_first_slip_or_late_after_the_second(lol_at):
    assert not logic.lol_timing([1e-6, 1.08e-6], lol_at)[0]


@pytest.mark.parametrize("slips, lol_at", [([1e-6], 1.1e-6), ([1.08e-6, 1e-6], 1.1e-6), ([1e-6, float("nan")], 1e-6),
                                           ([1e-6, 1.08e-6], float("nan"))])
def test_lol_timing_refuses_missing_or_garbled_slips(slips, lol_at):
    with pytest.raises(model.ModelError):
        logic.lol_timing(slips, lol_at)


# PUMP CURRENT

def step_response(current=15e-6, capacitance=81e-12, step_at=8e-6, offset=2e-12, peak=300e-12, tau=0.3e-6):
    ref = np.arange(1, 3000) * 4e-9
    after = ref >= step_at
    errors = offset + np.where(after, peak * np.exp(-(ref - step_at) / tau), 0.0)
    moved = np.sum(errors[after & (ref <= step_at + 2.5e-6)] - offset)
    time = np.arange(0, 12e-6, 10e-9)
    vctrl = 0.37 + np.where(time >= step_at, current * moved / capacitance * (1 - np.exp(-(time - step_at) / tau)),
                            0.0)
    return ref, errors, time, vctrl


def test_pump_current_from_the_charge_of_a_step():
    current, vctrl = logic.pump_current(*step_response(), 8e-6, 2.5e-6, 0.25e-6, 81e-12)
    assert current == pytest.approx(15e-6, rel=1e-3)
    assert vctrl > 0.37
    ref, errors, time, vctrl = step_response(current=33e-6)
    assert logic.pump_current(ref, errors, time, vctrl, 8e-6, 2.5e-6, 0.25e-6, 81e-12)[0] == \
        pytest.approx(33e-6, rel=1e-3)


def test_pump_current_keeps_the_sign_of_the_errors():
    ref, errors, time, vctrl = step_response()
    current, _ = logic.pump_current(ref, 4e-12 - errors, time, vctrl, 8e-6, 2.5e-6, 0.25e-6, 81e-12)
    assert current == pytest.approx(-15e-6, rel=1e-3)


@pytest.mark.parametrize("change", ["late_step", "nan", "short", "flat", "no_capacitance"])
def test_pump_current_refuses_a_run_it_cannot_judge(change):
    ref, errors, time, vctrl = step_response()
    step, capacitance = 8e-6, 81e-12
    if change == "late_step":
        step = 11e-6
    elif change == "nan":
        errors[2500] = float("nan")
    elif change == "short":
        time = time[:5]
        vctrl = vctrl[:5]
    elif change == "flat":
        errors = np.full_like(errors, 2e-12)
    else:
        capacitance = 0.0
    with pytest.raises(model.ModelError):
        logic.pump_current(ref, errors, time, vctrl, step, 2.5e-6, 0.25e-6, capacitance)


def test_fitted_pump_current_follows_code_and_vctrl():
    fit = {"pump": {"charge_gain": 0.8, "unit_a": 2.5e-6, "slope_per_v": -0.3}, "corner": {"vdd": 0.7}}
    assert logic.fitted_pump_current(fit, 9, 0.35) == pytest.approx(18e-6)
    assert logic.fitted_pump_current(fit, 9, 0.45) == pytest.approx(18e-6 * 0.97)


# MODE CHANGE

def relocked_run(states=(4, 0, 1, 2, 3, 4), lock_at=13e-6, lol=0, band=6, divsel=0, icp=16, end_v=0.36):
    write = 8.5e-6
    fields = {"state": ([0, 8.504e-6, 8.508e-6, 9.02e-6, 12e-6, lock_at][:len(states)], list(states)),
              "locked": ([0, 4e-6, 8.504e-6, lock_at], [0, 1, 0, 1]), "lol": ([0, 8.6e-6], [0, lol]),
              "divsel": ([0, write], [2, divsel]), "icp": ([0, write], [20, icp]), "band": ([0, 8.504e-6], [9, band]),
              "timeout": ([0], [0]), "cal_fail": ([0], [0])}
    return Run([0, 8.5e-6, 12e-6, 12.5e-6, 17.5e-6], [0.36, 0.37, 0.2, 0.36, end_v], fields, 17.5e-6)


def test_relock_verdict_times_the_relock_from_the_write():
    ok, relock, _ = logic.relock_verdict(relocked_run(), 8.5e-6, 0, 6)
    assert ok and relock == pytest.approx(4.5e-6)


@pytest.mark.parametrize("options", [{"states": (4, 3, 3, 3, 3, 4)}, {"lock_at": 16.6e-6}, {"lol": 1},
                                     {"band": 9}, {"divsel": 2}, {"icp": 20}, {"end_v": 0.47}])
def test_relock_verdict_fails_a_mode_change_that_did_not_restart_and_relock(options):
    ok, _, _ = logic.relock_verdict(relocked_run(**options), 8.5e-6, 0, 6)
    assert not ok


# FREE-RUNNING DIVIDER

def test_free_running_divider_puts_the_fault_behind_the_ring_source():
    deck = "nvco a b freq fdiv ring_fit\naring fdiv ring ring_edges\nadiv2 ring half div2\n"
    edited = logic.free_running_divider(deck)
    assert "bfree free 0 v = v(fdiv) < 3.5 ? 4.4 : v(fdiv)" in edited
    assert "aring free ring ring_edges" in edited and "aring fdiv" not in edited
    for broken in (deck.replace("aring fdiv", "aring fout"), deck + "aring fdiv ring ring_edges\n"):
        with pytest.raises(model.ModelError):
            logic.free_running_divider(broken)


# REPORT

def test_stale_fits_give_their_reasons(tmp_path):
    digest = logic.fitting.source_digest()
    reasons = logic.stale_fits({"tt": {"digest": digest}, "ss": {}, "ff": {"digest": "0" * 64}})
    assert set(reasons) == {"ss", "ff"}
    assert "no digest" in reasons["ss"] and "not that of" in reasons["ff"]
    assert "cannot be made" in logic.stale_fits({"tt": {"digest": digest}}, root=tmp_path)["tt"]


def results(*states):
    return [logic.outcome(f"case{k}", state == "pass", "error" if state == "error" else "lock_us",
                          float("nan") if state == "error" else 4.2, "") for k, state in enumerate(states)]


def test_report_counts_failures_and_exits_1_on_an_error_only():
    lines, failures, code = logic.report(results("pass", "fail", "pass"), {})
    assert (failures, code) == (1, 0) and len(lines) == 3 and "lock_us 4.2" in lines[0]
    lines, failures, code = logic.report(results("pass", "error"), {})
    assert (failures, code) == (1, 1)


def test_report_fails_every_case_on_a_stale_fit_and_still_prints_figures():
    lines, failures, code = logic.report(results("pass", "pass"), {"tt": "the fit carries no digest"})
    assert (failures, code) == (2, 0)
    assert lines[0] == "stale fit_tt: the fit carries no digest"
    assert all("FAIL  lock_us 4.2" in line for line in lines[1:])
