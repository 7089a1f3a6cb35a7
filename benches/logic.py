"""Self-checking logic bench: the control logic in d_cosim inside the loop model, loops closed."""

import argparse
import os
import sys
import time as time_module
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import fit as fitting, model, ngspice  # noqa: E402

LOCK_LIMIT = 8e-6
LOCKED_AT = 8.5e-6  # every start that passes has locked by here
SYNC_CYCLES = 4  # fb_clk count reaches the lock detector through two synchroniser flops, a register and a compare
CTRL_RUN = 0x14  # start and track_en
CTRL_RESTART = 0x1C  # start, auto_restart and track_en
TIMEOUT_CYCLES = 1000
DEFAULT_ICP = {0: 16, 1: 18, 2: 20}


def fits(folder):
    return {corner: model.load_fit(corner, folder) for corner in ("tt", "ss")}


def outcome(name, ok, figure, value, note=""):
    return {"name": name, "ok": bool(ok), "figure": figure, "value": value, "note": note}


def held(result, name, value, start, stop):
    """Whether a field holds value from start to stop."""
    times, values = result.changes(name)
    inside = (times >= start) & (times <= stop)
    return result.at(name, start) == value and bool(np.all(values[inside] == value))


def locked_throughout(result, start, stop):
    return held(result, "locked", 1, start, stop)


def never_locked(result, start, stop):
    times, locked = result.changes("locked")
    return result.at("locked", start) == 0 and not np.any(locked[(times >= start) & (times <= stop)] == 1)


def acquire_start(result):
    """First time the state enters acquire (3) after the last start."""
    times, states = result.changes("state")
    after = times[(states == 3) & (times >= model.start_time(result.case))]
    if not after.size:
        raise model.ModelError("the state never reached acquire")
    return float(after[0])


def nearest_band(fit, mode, offset_pct=0.0, temp=None):
    """The band whose frequency at vdd/2 and trim 512, with the ring offset, lies nearest the mode's target,
    which is the band the search keeps."""
    distances = [abs(1 / model.band_ratio(fit, band, mode, temp, offset_pct) - 1) for band in range(16)]
    return int(np.argmin(distances))


def centre_band(fit, mode, offset_pct=0.0, exclude=()):
    """The band whose lock point with the ring offset lies inside the window and nearest vdd/2, and that
    point."""
    window, vdd = fit["window"], fit["corner"]["vdd"]
    points = {band: model.lock_point(fit, band, mode, offset_pct=offset_pct) for band in range(16)}
    inside = {band: vctrl for band, vctrl in points.items()
              if window["lo_rise"] < vctrl < window["hi_fall"] and band not in exclude}
    if not inside:
        raise model.ModelError("no band locks with vctrl inside the window")
    band = min(inside, key=lambda key: abs(inside[key] - vdd / 2))
    return band, inside[band]


def trim_offset(fit, code):
    """Ring offset in percent of a trim code against mid-code, as the model's oscillator applies it."""
    ring = fit["ring"]
    if not 0 <= code <= 1023:
        raise model.ModelError(f"trim code {code} is outside 0 to 1023")
    lsb = ring["trim_lsb_down"] if code < 512 else ring["trim_lsb_up"]
    return 100 * (code - 512) * lsb


def lock_verdict(result):
    """Pass, lock time (s, nan when not locked at the end) and a note of a start-up: locked at the end within
    LOCK_LIMIT of the start, cal_fail and lol clear."""
    end = result.case.stop
    flags = f"band {result.at('band', end)} cal_fail {result.at('cal_fail', end)} lol {result.at('lol', end)}"
    if result.at("locked", end) != 1:
        return False, float("nan"), "not locked at the end, " + flags
    lock = model.lock_time(result)
    ok = lock <= LOCK_LIMIT and result.at("cal_fail", end) == 0 and result.at("lol", end) == 0
    return ok, lock, flags


# CASES

def normal_start(fit, mode, folder, logic, temp=None):
    case = model.start_case(fit, mode, stop=10e-6)
    if temp is not None:
        case.temperature = [(0, temp)]
    result = model.run(fit, case, folder, logic)
    ok, lock, note = lock_verdict(result)
    return ok, "lock_us", lock * 1e6, note


def lowest_band(fit, folder, logic, share=0.99):
    # every band scaled so that band 0 runs at share of the 4.0 GHz target, which puts it nearest the target
    mode = 0
    scale = share * model.band_ratio(fit, 0, mode)
    if nearest_band(fit, mode, 100 * (scale - 1)) != 0:
        raise model.ModelError(f"band 0 at {share} of the target is not the nearest band")
    case = model.start_case(fit, mode, stop=10e-6, ring_scale=scale)
    result = model.run(fit, case, folder, logic)
    ok, lock, note = lock_verdict(result)
    band = result.at("band", case.stop)
    return ok and band == 0, "band", band, f"lock {lock * 1e6:.3f} us, {note}"


def calibration_scale(fit, share=0.85):
    """Ring scale at which band 15 at the top trim code runs at share of the 5.0 GHz target at the peak of the
    fitted curve, so that no vctrl can bring it to the target."""
    _, _, (k1, k2) = model.ring_curve(fit)
    if not k2 < 0:
        raise model.ModelError(f"the fitted curve has no peak (k2 = {k2:.3g}/V^2)")
    peak = 1 + k1 * k1 / (-4 * k2)
    return share * model.band_ratio(fit, 15, 2, offset_pct=trim_offset(fit, 1023)) / peak


def calibration_verdict(result):
    """Pass, time from the loop's closing to timeout (s) and a note of a start-up in which calibration fails:
    cal_fail, band 15, trim 1023, loop closed, locked low throughout and timeout set TIMEOUT_CYCLES after the
    loop was closed."""
    end = result.case.stop
    values = {name: result.at(name, end) for name in ("cal_fail", "band", "trim", "cp_en", "preset", "timeout")}
    never = never_locked(result, 0.0, end)
    note = " ".join(f"{name} {value}" for name, value in values.items()) + f" never locked {int(never)}"
    times, states = result.changes("state")
    closed = times[states == 3]
    times, timeout = result.changes("timeout")
    rises = times[timeout == 1]
    if not closed.size or not rises.size:
        return False, float("nan"), note
    wait = float(rises[0] - closed[0])
    expected = {"cal_fail": 1, "band": 15, "trim": 1023, "cp_en": 1, "preset": 0, "timeout": 1}
    on_time = abs(wait - TIMEOUT_CYCLES * model.REF_PERIOD) <= 2 * model.REF_PERIOD
    return values == expected and never and on_time, wait, note


def calibration_fails(fit, folder, logic):
    case = model.start_case(fit, 2, stop=14e-6, ring_scale=calibration_scale(fit))
    result = model.run(fit, case, folder, logic)
    ok, wait, note = calibration_verdict(result)
    return ok, "timeout_us", wait * 1e6, note


FREE_BELOW_GHZ = 3.5  # a faulty DIV2 free-runs below this input
FREE_RUN_GHZ = 2.2  # and gives this output while it does


def free_running_divider(deck):
    """The model's deck with DIV2 free-running below FREE_BELOW_GHZ. The edge source behind DIV2 runs at twice
    its output, so a free-running DIV2 is that source at twice FREE_RUN_GHZ."""
    line = "aring fdiv ring ring_edges"
    if deck.count(line) != 1:
        raise model.ModelError("the model's deck has no single ring edge source to put the faulty divider behind")
    faulty = (f"bfree free 0 v = v(fdiv) < {FREE_BELOW_GHZ} ? {2 * FREE_RUN_GHZ} : v(fdiv)\n"
              "aring free ring ring_edges")
    return deck.replace(line, faulty)


def divider_fault(fit, folder, logic):
    # The ring is scaled so that band 0 sits at 3.2 GHz and the lowest bands reach DIV2 below 3.5 GHz,
    # where the faulty DIV2 free-runs and every such band counts alike
    scale = min(1.0, 3.2e9 / fit["ring"]["band_hz"][0])
    case = model.start_case(fit, 0, stop=12e-6, ring_scale=scale)
    result = model.run(fit, case, folder, logic, edit=free_running_divider)
    end = case.stop
    band = result.at("band", end)
    kept_hz = fit["ring"]["band_hz"][band] * scale
    free_bands = sum(f * scale < 3.5e9 for f in fit["ring"]["band_hz"])
    ok = free_bands > 0 and kept_hz >= 3.5e9 and result.at("locked", end) == 1
    ok &= result.at("cal_fail", end) == 0
    return ok, "band", band, f"{free_bands} bands free-run, locked {result.at('locked', end)}"


def held_off(fit, percent, folder, logic):
    mode, off_at = 2, LOCKED_AT
    held_hz = model.TARGET_HZ[mode] * (1 + percent / 100)
    slip_cycles = 1 / (percent / 100)
    stop = off_at + max(2e-6, 3.5 * slip_cycles * model.REF_PERIOD)
    writes = [(0.12e-6, "trim", 512 | 0x400)]
    case = model.Case(mode=mode, writes=writes, stop=stop, hold=[(0, 0), (off_at, 0), (off_at + 1e-9, held_hz)])
    result = model.run(fit, case, folder, logic)
    if result.at("locked", off_at) != 1:
        return False, "lol_slips", float("nan"), "not locked before the ring was held off"
    slips = model.slip_times(result.ref_edges, result.fb_edges, off_at)
    times, lol = result.changes("lol")
    set_at = times[(lol == 1) & (times >= off_at)]
    if not set_at.size or len(slips) < 2:
        return False, "lol_slips", float("nan"), f"lol never set, {len(slips)} slips"
    first_lol = float(set_at[0])
    in_time, after_first, after_second = lol_timing(slips, first_lol)
    slips_before = sum(slip <= first_lol for slip in slips)
    times, locked = result.changes("locked")
    relocked = np.any(locked[times >= first_lol] == 1) or result.at("locked", first_lol) == 1
    note = (f"lol {after_first:+.0f} cycles after the first slip and {after_second:+.0f} after the second, "
            f"locked again {int(relocked)}")
    return in_time and not relocked, "lol_slips", slips_before, note


def lol_timing(slips, first_lol):
    """Whether lol set no earlier than the first slip and no later than SYNC_CYCLES after the second, and its
    time after each in reference cycles."""
    slips = np.asarray(slips, float)
    if slips.ndim != 1 or slips.size < 2 or not np.all(np.isfinite(slips)) or np.any(np.diff(slips) <= 0):
        raise model.ModelError("lol is judged against two or more rising slip times")
    if not np.isfinite(first_lol):
        raise model.ModelError("lol has no time")
    after_first = (first_lol - slips[0]) / model.REF_PERIOD
    after_second = (first_lol - slips[1]) / model.REF_PERIOD
    return bool(after_first >= 0 and after_second <= SYNC_CYCLES), after_first, after_second


def slow_corner_start(fit, folder, logic):
    window = fit["window"]
    case = model.start_case(fit, 2, stop=10e-6)
    case.temperature = [(0, 125)]
    result = model.run(fit, case, folder, logic)
    release = acquire_start(result)
    outside = (result.vctrl > window["hi_rise"]) | (result.vctrl < window["lo_fall"])
    late = result.time[outside & (result.time >= release)]
    settle = (late[-1] - release) if late.size else 0.0
    ok = result.at("cal_fail", case.stop) == 0 and settle <= 1e-6 and late.size < outside.size
    if late.size and late[-1] >= result.time[-1]:
        ok = False
    started, lock, note = lock_verdict(result)
    return ok and started, "inside_us", settle * 1e6, f"lock {lock * 1e6:.3f} us, {note}"


# OVERRIDE CASES
# Each override is written just after reset release, and each case checks the loop as well as the pin.

OVERRIDE_AT = 0.12e-6
PIN_FROM = 0.14e-6  # the write's edge has passed
PUMP_CODE = 9
PUMP_STEP = -1.0  # percent, the ring's step after lock that the pump answers
PUMP_SETTLE = 2.5e-6  # about ten of the loop's slow time constants at the smaller current
PUMP_AVERAGE = 0.25e-6  # vctrl averaged over this before the step and at the end of the settling
PUMP_ERROR = 0.05  # share of the fitted current
TRIM_CODE = 300


def band_override(fit, folder, logic, mode=2):
    # the band below the one the search keeps, so that a search run in spite of the override shows
    band = nearest_band(fit, mode) - 1
    predicted = model.lock_point(fit, band, mode)
    window = fit["window"]
    if not window["lo_rise"] < predicted < window["hi_fall"]:
        raise model.ModelError(f"band {band} locks at {predicted:.3f} V, outside the window")
    case = model.start_case(fit, mode, stop=6e-6)
    case.writes = [(OVERRIDE_AT, "band", band | 0x10)] + case.writes
    result = model.run(fit, case, folder, logic)
    end = case.stop
    pinned = held(result, "band", band, PIN_FROM, end)
    times, states = result.changes("state")
    searched = bool(np.any(states[times >= PIN_FROM] == 2))
    started, lock, note = lock_verdict(result)
    lock_v = result.vctrl_at(end)
    ok = pinned and not searched and started and abs(lock_v - predicted) <= TRACKER_LOCK_ERROR
    return ok, "band", result.at("band", end), (f"held {int(pinned)} searched {int(searched)}, lock "
                                                f"{lock * 1e6:.3f} us at {lock_v:.3f} V (fit {predicted:.3f}), {note}")


def trim_override(fit, folder, logic, mode=2):
    # The band is overridden too, so that the lock point with the trim code follows from the fit. After lock
    # the ring is slowed until vctrl sits beyond the window, where a tracker not held off would raise trim.
    offset = trim_offset(fit, TRIM_CODE)
    band, predicted = centre_band(fit, mode, offset)
    window = fit["window"]
    far = window["hi_rise"] + model.DRIFT_BEYOND
    percent = model.detune_to(fit, band, mode, far, offset_pct=offset)
    step_at = LOCKED_AT
    case = model.start_case(fit, mode, stop=step_at + TRACKER_RAMP + 2e-6)
    case.writes = [(OVERRIDE_AT, "trim", TRIM_CODE | 0x400), (OVERRIDE_AT + 0.01e-6, "band", band | 0x10)] \
        + case.writes
    case.detune = [(0, 0), (step_at, 0), (step_at + TRACKER_RAMP, percent)]
    result = model.run(fit, case, folder, logic)
    end = case.stop
    pinned = held(result, "trim", TRIM_CODE, PIN_FROM, end)
    lock_v = result.vctrl_at(step_at)
    end_v = result.vctrl[-1]
    beyond = end_v >= window["hi_rise"] + TRACKER_REACH * model.DRIFT_BEYOND
    kept = locked_throughout(result, step_at, end)
    ok = pinned and beyond and kept and abs(lock_v - predicted) <= TRACKER_LOCK_ERROR
    return ok, "trim", result.at("trim", end), (f"held {int(pinned)}, band {band} lock {lock_v:.3f} V (fit "
                                                f"{predicted:.3f}), detune {percent:+.2f} %, end {end_v:.3f} V, "
                                                f"locked {int(kept)}")


def pump_current(ref_times, errors, time, vctrl, step_at, settle, average, capacitance):
    """Pump current (A) that the loop drew from the phase errors after a frequency step at step_at: the
    filter's capacitance times the settled change of vctrl, over the sum of the errors of the reference cycles
    from the step to settle after it, each taken against the mean error of the average before the step."""
    ref_times, errors = np.asarray(ref_times, float), np.asarray(errors, float)
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if ref_times.ndim != 1 or ref_times.shape != errors.shape or time.ndim != 1 or time.shape != vctrl.shape:
        raise model.ModelError("errors and vctrl must each come with one time a value")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl)) and capacitance > 0):
        raise model.ModelError("the errors, vctrl and the capacitance must be finite and positive")
    before = (ref_times >= step_at - average) & (ref_times < step_at)
    after = (ref_times >= step_at) & (ref_times <= step_at + settle)
    start = (time >= step_at - average) & (time < step_at)
    end = (time > step_at + settle - average) & (time <= step_at + settle)
    if before.sum() < 2 or after.sum() < 2 or start.sum() < 2 or end.sum() < 2:
        raise model.ModelError("too few samples before or after the step")
    charge = capacitance * (vctrl[end].mean() - vctrl[start].mean())
    error_sum = np.sum(errors[after] - errors[before].mean())
    if error_sum == 0:
        raise model.ModelError("the step moved no phase error")
    return float(charge / error_sum), float(vctrl[end].mean())


def fitted_pump_current(fit, code, vctrl):
    pump, vdd = fit["pump"], fit["corner"]["vdd"]
    return pump["charge_gain"] * pump["unit_a"] * code * (1 + pump["slope_per_v"] * (vctrl - vdd / 2))


def pump_override(fit, folder, logic, mode=2):
    # after lock the ring steps in frequency, and the charge that the pump moves to answer it gives its current
    step_at = LOCKED_AT
    case = model.start_case(fit, mode, stop=step_at + PUMP_SETTLE + 0.1e-6)
    case.writes = [(OVERRIDE_AT, "pump", PUMP_CODE | 0x20)] + case.writes
    case.detune = [(0, 0), (step_at, 0), (step_at + 1e-9, PUMP_STEP)]
    result = model.run(fit, case, folder, logic)
    end = case.stop
    pinned = held(result, "icp", PUMP_CODE, PIN_FROM, end)
    started, lock, note = lock_verdict(result)
    if result.at("locked", step_at) != 1:
        return False, "icp_ua", float("nan"), f"held {int(pinned)}, not locked at the step, {note}"
    capacitance = fit["filter"]["c1_f"] + fit["filter"]["c2_f"]
    ref, errors = result.errors()
    current, vctrl = pump_current(ref, errors, result.time, result.vctrl, step_at, PUMP_SETTLE, PUMP_AVERAGE,
                                  capacitance)
    fitted = fitted_pump_current(fit, PUMP_CODE, vctrl)
    ok = pinned and started and locked_throughout(result, step_at, end) and abs(current / fitted - 1) <= PUMP_ERROR
    return ok, "icp_ua", current * 1e6, (f"held {int(pinned)}, fit {fitted * 1e6:.2f} uA, lock {lock * 1e6:.3f} us, "
                                         f"{note}")


# MODE CHANGE
# Locked in one mode, CTRL is written to another with start held at 1.

MODE_WRITE_AT = LOCKED_AT


def relock_verdict(result, write_at, mode, band):
    """Pass, relock time from the write (s) and a note of a mode change: the reset step after the write, no
    lol, locked at the end and last locked within LOCK_LIMIT of the write with vctrl inside the window (lo_fall
    to hi_rise) from then on, and divsel, icp and band of the new mode."""
    end, window = result.case.stop, result.fit["window"]
    times, states = result.changes("state")
    restarted = bool(np.any(states[times >= write_at] == 0))
    clear = held(result, "lol", 0, write_at, end)
    finals = {name: result.at(name, end) for name in ("divsel", "icp", "band", "timeout", "cal_fail")}
    note = f"reset step {int(restarted)} lol clear {int(clear)} " + " ".join(f"{k} {v}" for k, v in finals.items())
    times, locked = result.changes("locked")
    rises = times[(locked == 1) & (times > write_at)]
    if result.at("locked", end) != 1 or not rises.size:
        return False, float("nan"), "not locked again, " + note
    outside = (result.vctrl > window["hi_rise"]) | (result.vctrl < window["lo_fall"])
    late = result.time[outside & (result.time >= write_at)]
    if late.size and late[-1] >= result.time[-1]:
        return False, float("nan"), "vctrl outside the window at the end, " + note
    relock = max(float(rises[-1]), float(late[-1]) if late.size else 0.0) - write_at
    ok = restarted and clear and relock <= LOCK_LIMIT and locked_throughout(result, float(rises[-1]), end)
    ok &= finals == {"divsel": mode, "icp": DEFAULT_ICP[mode], "band": band, "timeout": 0, "cal_fail": 0}
    return ok, relock, note


def mode_change(fit, old, new, folder, logic):
    case = model.start_case(fit, old, stop=MODE_WRITE_AT + LOCK_LIMIT + 1e-6)
    case.writes = case.writes + [(MODE_WRITE_AT, "ctrl", new | CTRL_RUN)]
    result = model.run(fit, case, folder, logic)
    write_at = model.ref_edge_after(MODE_WRITE_AT)
    if result.at("locked", write_at) != 1:
        return False, "relock_us", float("nan"), "not locked before the write"
    ok, relock, note = relock_verdict(result, write_at, new, nearest_band(fit, new))
    return ok, "relock_us", relock * 1e6, f"band {result.at('band', write_at)} before, {note}"


def restart(fit, folder, logic):
    # the ring is held 5 % fast for 0.5 us after lock, long enough for loss of lock, then freed
    mode, off_at = 2, LOCKED_AT
    case = model.Case(mode=mode, writes=[(0.12e-6, "ctrl", CTRL_RESTART - 4), (0.14e-6, "ctrl", CTRL_RESTART)],
                      stop=off_at + 8e-6,
                      hold=[(0, 0), (off_at, 0), (off_at + 1e-9, model.TARGET_HZ[mode] * 1.05),
                            (off_at + 0.5e-6, model.TARGET_HZ[mode] * 1.05), (off_at + 0.5e-6 + 1e-9, 0)])
    result = model.run(fit, case, folder, logic)
    if result.at("locked", off_at) != 1:
        return False, "relock_us", float("nan"), "not locked before the ring was held off"
    times, lol = result.changes("lol")
    set_at = times[(lol == 1) & (times >= off_at)]
    if not set_at.size:
        return False, "relock_us", float("nan"), "lol never set"
    times, states = result.changes("state")
    searched = np.any((states == 2) & (times >= set_at[0]))
    times, locked = result.changes("locked")
    rises = times[(locked == 1) & (times > set_at[0])]
    ok = searched and rises.size > 0 and result.at("locked", case.stop) == 1
    relock = float(rises[-1] - set_at[0]) * 1e6 if rises.size else float("nan")
    return ok, "relock_us", relock, f"search again {int(searched)}"


def reset_in_search(fit, folder, logic):
    assert_at, release_at = 1.5e-6, 1.7e-6
    case = model.start_case(fit, 2, stop=release_at + 9e-6, resets=[(assert_at, release_at)])
    result = model.run(fit, case, folder, logic)
    searching = result.at("state", assert_at - 10e-9) == 2
    probe = release_at - 20e-9
    reset_values = {name: result.at(name, probe) for name in ("pd", "preset", "cp_en", "trim", "band", "state",
                                                              "locked")}
    clean = reset_values == {"pd": 1, "preset": 1, "cp_en": 0, "trim": 512, "band": 0, "state": 0, "locked": 0}
    end = case.stop
    if result.at("locked", end) != 1:
        return False, "lock_us", float("nan"), f"searching {int(searching)} reset step {int(clean)} not locked"
    lock = model.lock_time(result)
    ok = searching and clean and lock <= LOCK_LIMIT and result.at("cal_fail", end) == 0
    return ok, "lock_us", lock * 1e6, f"searching {int(searching)} reset step {int(clean)}"


# TRACKER CASES
# After lock the ring is detuned, so the tracker answers a drift of known size whatever the fit's temperature
# slope, which the second cut of the ring nearly removed. The band is overridden to the one that locks nearest
# vdd/2, so the lock point and the detune that puts vctrl past the window follow from the fit alone.

TRACKER_MODE = 2
TRACKER_BAND_AT = 0.11e-6
TRACKER_RAMP = 1e-6  # the detune is ramped in, because a step slipped cycles with the faster second cut
TRACKER_REACH = 0.5  # share of model.DRIFT_BEYOND that vctrl must reach past the edge
TRACKER_LOCK_ERROR = 5e-3  # V between the fitted and the simulated lock point
TRACKER_SYNC_CYCLES = 3  # synchroniser and the cycle that restarts the dwell after a step


def tracker_plan(fit, raise_trim, mode=TRACKER_MODE):
    """Band, lock point, settling point without the tracker, detune (percent), trim codes to answer it and the
    run's stop time of a tracker case. With raise_trim the ring is slowed so that vctrl settles above the
    window, otherwise it is sped up so that vctrl settles below it."""
    window = fit["window"]
    curve, _, _ = model.ring_curve(fit)
    band, start = centre_band(fit, mode)

    ring = fit["ring"]
    if raise_trim:
        far, back, lsb, room = window["hi_rise"] + model.DRIFT_BEYOND, window["hi_fall"], ring["trim_lsb_up"], 511
    else:
        far, back, lsb, room = window["lo_fall"] - model.DRIFT_BEYOND, window["lo_rise"], ring["trim_lsb_down"], 512
    percent = model.detune_to(fit, band, mode, far)
    codes = abs(np.log(curve(far) / curve(back))) / np.log(1 + lsb)
    if not codes < room:
        raise model.ModelError(f"the detune needs {codes:.0f} trim codes, more than the {room} in range")

    step_at = LOCKED_AT
    answer = codes * (model.dwell_seconds() + TRACKER_SYNC_CYCLES * model.REF_PERIOD)
    stop = step_at + TRACKER_RAMP + 2 * answer + 4e-6
    return {"band": band, "start_v": start, "far_v": far, "percent": percent, "codes": codes,
            "step_at": step_at, "stop": stop}


def tracker_verdict(plan, raise_trim, window, result):
    """Pass, trim codes moved the way that answers the detune, and a note."""
    step_at, stop = plan["step_at"], result.case.stop
    after = result.time > step_at
    if not after.any():
        raise model.ModelError("no vctrl sample after the detune")
    lock_v = result.vctrl_at(step_at)
    reach = TRACKER_REACH * model.DRIFT_BEYOND
    if raise_trim:
        beyond = result.vctrl[after].max() >= window["hi_rise"] + reach
    else:
        beyond = result.vctrl[after].min() <= window["lo_fall"] - reach
    sign = 1 if raise_trim else -1
    moved = sign * (result.at("trim", stop) - result.at("trim", step_at))
    end_v = result.vctrl[-1]
    inside = window["lo_fall"] < end_v < window["hi_rise"]
    matched = abs(lock_v - plan["start_v"]) <= TRACKER_LOCK_ERROR
    limit = result.at("trim_limit", stop)
    held = locked_throughout(result, step_at, stop)
    ok = matched and beyond and inside and moved > 0 and limit == 0 and held
    note = (f"band {result.at('band', step_at)} lock {lock_v:.3f} V (fit {plan['start_v']:.3f}), "
            f"detune {plan['percent']:+.2f} %, beyond {int(beyond)}, end {end_v:.3f} V, "
            f"trim_limit {limit}, locked {int(held)}")
    return ok, moved, note


def tracker_direction(fit, folder, logic, raise_trim=True):
    plan = tracker_plan(fit, raise_trim)
    step_at = plan["step_at"]
    case = model.start_case(fit, TRACKER_MODE, stop=plan["stop"])
    case.writes = [(TRACKER_BAND_AT, "band", plan["band"] | 0x10)] + case.writes
    case.detune = [(0, 0), (step_at, 0), (step_at + TRACKER_RAMP, plan["percent"])]
    result = model.run(fit, case, folder, logic)
    ok, moved, note = tracker_verdict(plan, raise_trim, fit["window"], result)
    return ok, "trim_steps", moved, note


def case_list():
    cases = [(f"start_{label}", "tt", normal_start, (mode,)) for mode, label in ((0, "4g0"), (1, "4g5"), (2, "5g0"))]
    cases += [("start_cold", "tt", normal_start, (2,), {"temp": -40}),
              ("start_hot", "tt", normal_start, (2,), {"temp": 125}),
              ("calibration_fails", "tt", calibration_fails, ()),
              ("divider_free_running", "tt", divider_fault, ()),
              ("lowest_band", "tt", lowest_band, ())]
    cases += [(f"held_off_{label}", "tt", held_off, (percent,)) for percent, label in
              ((0.3, "0p3"), (2, "2"), (5, "5"))]
    cases += [("ss_hot_start", "ss", slow_corner_start, ()),
              ("band_override", "tt", band_override, ()),
              ("trim_override", "tt", trim_override, ()),
              ("pump_override", "tt", pump_override, ()),
              ("lol_restart", "tt", restart, ()),
              ("reset_in_search", "tt", reset_in_search, ()),
              ("tracker_direction", "tt", tracker_direction, ()),
              ("tracker_direction_low", "tt", tracker_direction, (), {"raise_trim": False})]
    labels = {0: "4g0", 1: "4g5", 2: "5g0"}
    cases += [(f"mode_{labels[old]}_to_{labels[new]}", "tt", mode_change, (old, new)) for old, new in
              ((2, 0), (0, 1), (1, 2))]
    return [entry if len(entry) == 5 else entry + ({},) for entry in cases]


def run_case(entry, fit_by_corner, folder, logic):
    name, corner, function, arguments, options = entry
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    os.environ["KOBRING_RUN"] = str(where)
    try:
        ok, figure, value, note = function(fit_by_corner[corner], *arguments, where, logic, **options)
    except Exception as error:  # a case that cannot run fails
        return outcome(name, False, "error", float("nan"), f"{type(error).__name__}: {error}")
    return outcome(name, ok and np.isfinite(value), figure, value, note)


def stale_fits(fit_by_corner, root=None):
    """The reason that each stale fit is stale, by corner. A digest that cannot be made counts as stale."""
    reasons = {}
    for corner, fit in fit_by_corner.items():
        try:
            reason = fitting.stale(fit, root or model.ROOT)
        except Exception as error:
            reason = f"the digest cannot be made ({type(error).__name__}: {error})"
        if reason:
            reasons[corner] = reason
    return reasons


def report(results, reasons):
    """Printed lines, failures and the exit code of the bench. A stale fit fails every case, and a case that
    raised makes the exit code 1."""
    lines = [f"stale fit_{corner}: {reason}" for corner, reason in reasons.items()]
    failures = 0
    for found in results:
        ok = found["ok"] and not reasons
        failures += not ok
        lines.append(f"{found['name']:22s} {'pass' if ok else 'FAIL'}  {found['figure']} {found['value']:.4g}"
                     f"  ({found['note']})")
    errors = sum(found["figure"] == "error" for found in results)
    return lines, failures, int(errors > 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", help="folder of fit_tt.json and fit_ss.json (default tests/cases)")
    parser.add_argument("--only", nargs="*", help="run these cases only")
    options = parser.parse_args()

    started = time_module.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("KOBRING_RUN", model.ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    cases = [entry for entry in case_list() if not options.only or entry[0] in options.only]
    try:
        fit_by_corner = fits(options.fits)
        logic = model.build_logic(folder)
    except Exception as error:
        print(f"setup fail: {error}")
        print(f"failures = {len(cases) or 1}")
        print(f"cases = {len(cases)}")
        return 1

    reasons = stale_fits(fit_by_corner)
    with ProcessPoolExecutor(max_workers=ngspice.workers(3)) as pool:
        results = list(pool.map(run_case, cases, [fit_by_corner] * len(cases), [folder] * len(cases),
                                [logic] * len(cases)))

    lines, failures, code = report(results, reasons)
    print("\n".join(lines))
    print(f"wall {time_module.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    # A case that only failed leaves the exit code at 0, so the row's limit judges the figures
    return code


if __name__ == "__main__":
    sys.exit(main())
