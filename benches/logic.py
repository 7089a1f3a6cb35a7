"""Self-checking logic bench: the control logic in d_cosim inside the loop model, loops closed."""

import argparse
import os
import sys
import time as time_module
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import model, ngspice  # noqa: E402

LOCK_LIMIT = 8e-6
LOCKED_AT = 8.5e-6  # every start that passes has locked by here
SYNC_CYCLES = 4  # fb_clk count reaches the lock detector through two synchroniser flops, a register and a compare
CTRL_RUN = 0x14  # start and track_en
CTRL_RESTART = 0x1C  # start, auto_restart and track_en


def fits(folder):
    return {corner: model.load_fit(corner, folder) for corner in ("tt", "ss")}


def outcome(name, ok, figure, value, note=""):
    return {"name": name, "ok": bool(ok), "figure": figure, "value": value, "note": note}


def locked_throughout(result, start, stop):
    times, locked = result.changes("locked")
    return result.at("locked", start) == 1 and not np.any(locked[(times >= start) & (times <= stop)] == 0)


def acquire_start(result):
    """First time the state enters acquire (3) after the last start."""
    times, states = result.changes("state")
    after = times[(states == 3) & (times >= model.start_time(result.case))]
    if not after.size:
        raise model.ModelError("the state never reached acquire")
    return float(after[0])


# CASES

def normal_start(fit, mode, folder, logic, temp=None):
    case = model.start_case(fit, mode, stop=10e-6)
    if temp is not None:
        case.temperature = [(0, temp)]
    result = model.run(fit, case, folder, logic)
    end = case.stop
    if result.at("locked", end) != 1:
        return False, "lock_us", float("nan"), "not locked at the end"
    lock = model.lock_time(result)
    ok = lock <= LOCK_LIMIT and result.at("cal_fail", end) == 0 and result.at("lol", end) == 0
    return ok, "lock_us", lock * 1e6, f"band {result.at('band', end)} cal_fail {result.at('cal_fail', end)}"


def calibration_fails(fit, folder, logic):
    # every band scaled so that band 15 at the top trim code and vdd/2 runs at 0.85 of 5 GHz
    ring = fit["ring"]
    top = ring["band_hz"][15] * (1 + 511 * ring["trim_lsb_up"])
    top *= float(np.polyval(np.polyfit(ring["temps"], ring["scale"], 2), fit["corner"]["temp"]))
    case = model.start_case(fit, 2, stop=14e-6, ring_scale=0.85 * model.TARGET_HZ[2] / top)
    result = model.run(fit, case, folder, logic)
    end = case.stop
    closed = result.at("cp_en", end) == 1 and result.at("preset", end) == 0
    values = {name: result.at(name, end) for name in ("cal_fail", "band", "trim")}
    ok = values == {"cal_fail": 1, "band": 15, "trim": 1023} and closed
    return ok, "cal_fail", values["cal_fail"], f"band {values['band']} trim {values['trim']} closed {int(closed)}"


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
    slips_before = sum(slip <= first_lol for slip in slips)
    times, locked = result.changes("locked")
    relocked = np.any(locked[times >= first_lol] == 1) or result.at("locked", first_lol) == 1
    ok = first_lol <= slips[1] + SYNC_CYCLES * model.REF_PERIOD and not relocked
    late = (first_lol - slips[1]) / model.REF_PERIOD
    return ok, "lol_slips", slips_before, f"lol {late:+.0f} cycles after the second slip, locked again {int(relocked)}"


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
    return ok, "inside_us", settle * 1e6, f"cal_fail {result.at('cal_fail', case.stop)} band {result.at('band', case.stop)}"


def override(fit, register, value, pin, expected, folder, logic):
    case = model.start_case(fit, 2, stop=6e-6)
    case.writes = [(0.12e-6, register, value)]
    result = model.run(fit, case, folder, logic)
    got = result.at(pin, case.stop)
    return got == expected, pin, got, f"expected {expected}"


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
    window, vdd = fit["window"], fit["corner"]["vdd"]
    curve, _, _ = model.ring_curve(fit)
    points = {band: model.lock_point(fit, band, mode) for band in range(16)}
    inside = {band: vctrl for band, vctrl in points.items() if window["lo_rise"] < vctrl < window["hi_fall"]}
    if not inside:
        raise model.ModelError("no band locks with vctrl inside the window")
    band = min(inside, key=lambda key: abs(inside[key] - vdd / 2))
    start = inside[band]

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
              ("divider_free_running", "tt", divider_fault, ())]
    cases += [(f"held_off_{label}", "tt", held_off, (percent,)) for percent, label in
              ((0.3, "0p3"), (2, "2"), (5, "5"))]
    cases += [("ss_hot_start", "ss", slow_corner_start, ()),
              ("band_override", "tt", override, ("band", 7 | 0x10, "band", 7)),
              ("trim_override", "tt", override, ("trim", 300 | 0x400, "trim", 300)),
              ("pump_override", "tt", override, ("pump", 9 | 0x20, "icp", 9)),
              ("lol_restart", "tt", restart, ()),
              ("reset_in_search", "tt", reset_in_search, ()),
              ("tracker_direction", "tt", tracker_direction, ()),
              ("tracker_direction_low", "tt", tracker_direction, (), {"raise_trim": False})]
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

    with ProcessPoolExecutor(max_workers=ngspice.workers(3)) as pool:
        results = list(pool.map(run_case, cases, [fit_by_corner] * len(cases), [folder] * len(cases),
                                [logic] * len(cases)))

    failures = 0
    for found in results:
        failures += not found["ok"]
        print(f"{found['name']:22s} {'pass' if found['ok'] else 'FAIL'}  {found['figure']} {found['value']:.4g}"
              f"  ({found['note']})")
    print(f"wall {time_module.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    # The figures are printed, so the row's limit judges them; a non-zero exit would hide a
    # failed case behind "gave no value".
    return 0


if __name__ == "__main__":
    sys.exit(main())
