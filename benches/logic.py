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


def divider_fault(fit, folder, logic):
    # The ring is scaled so that band 0 sits at 3.2 GHz and the lowest bands reach DIV2 below 3.5 GHz,
    # where the faulty DIV2 free-runs and every such band counts alike
    scale = min(1.0, 3.2e9 / fit["ring"]["band_hz"][0])
    case = model.start_case(fit, 0, stop=12e-6, divider_fault=True, ring_scale=scale)
    result = model.run(fit, case, folder, logic)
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


def tracker_direction(fit, folder, logic):
    # After lock the ring slows in one step so that vctrl settles about 30 mV above the window. The tracker
    # must raise trim until vctrl is back inside, with lock held throughout
    window, vdd = fit["window"], fit["corner"]["vdd"]
    temp = fit["corner"]["temp"]
    gain = float(np.polyval(np.polyfit(fit["ring"]["temps"], fit["ring"]["k1"], 2), temp))
    step_at = LOCKED_AT
    percent = -100 * gain * (window["hi_rise"] + 0.03 - vdd / 2)
    case = model.start_case(fit, 2, stop=step_at + 30e-6)
    case.detune = [(0, 0), (step_at, 0), (step_at + 10e-9, percent)]
    result = model.run(fit, case, folder, logic)
    trim_before, trim_after = result.at("trim", step_at), result.at("trim", case.stop)
    inside = window["lo_fall"] < result.vctrl[-1] < window["hi_rise"]
    beyond = result.vctrl[result.time > step_at].max() > window["hi_rise"]
    ok = beyond and inside and trim_after > trim_before and locked_throughout(result, step_at, case.stop)
    return ok, "trim_steps", trim_after - trim_before, f"vctrl end {result.vctrl[-1]:.3f} V, beyond {int(beyond)}"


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
              ("tracker_direction", "tt", tracker_direction, ())]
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
