"""Loop model at one corner: the corner's fit of the blocks on transistors, then the model's analyses.

The fit is the committed one of the corner when its digest is that of the netlists and fit bench now and it was
made at this corner, since the fit bench would make the same fit from the same sources; otherwise the blocks are
characterised here, as in a fault's copy of a netlist, and a part of the committed fit whose own files are
unchanged is taken from it."""

import argparse
import json
import math
import sys
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import fit as fitting  # noqa: E402
from kobring import fit as fit_file, loopgain, measure, model, ngspice, noise  # noqa: E402

MODES = (0, 1, 2)                 # 4.0, 4.5 and 5.0 GHz
RAMPS = [(mode, start) for mode in MODES for start in (model.COLD, model.HOT)]
WORKERS = ngspice.workers(3)
SETTLED_ERROR = 5e-12             # a cold start counts only if the phase error has settled under this


def cold_start(fit, mode, folder, logic):
    """A mode's (lock_us, final_error_ps), or the reason why the start ended unlocked, so that the start fails
    its own row and leaves the bench's other rows their figures."""
    try:
        return model.cold_start(fit, mode, folder, logic)
    except model.NotLocked as error:
        return f"{error}"


def lock_time(starts):
    """Worst lock time in us over the modes' (lock_us, final_error_ps) pairs; a start that never settled or
    ended unlocked (its reason in place of the pair) raises."""
    if len(starts) != len(MODES):
        raise measure.MeasureError(f"{len(starts)} cold starts for {len(MODES)} modes")
    for mode, start in starts.items():
        if isinstance(start, str):
            raise measure.MeasureError(f"the cold start in mode {mode} failed: {start}")
        lock_us, error_ps = start
        if not math.isfinite(lock_us) or not math.isfinite(error_ps) or abs(error_ps) * 1e-12 > SETTLED_ERROR:
            raise measure.MeasureError(f"the cold start in mode {mode} did not settle: lock {lock_us} us, "
                                       f"phase error {error_ps} ps")
    return max(lock_us for lock_us, _ in starts.values())


def ramp_figures(ramps):
    """ramp_locked (the least), track_step_ps and track_burst_ps (the greatest) over rows of (locked, step_ps,
    burst_ps, ...), one a mode and start. Each figure in ps is None when the tracker never stepped in one ramp or
    more, since every ramp must be measured."""
    if sorted(ramps) != sorted(RAMPS):
        raise measure.MeasureError(f"ramps {sorted(ramps)} are not one a mode and start")
    locked = min(int(row[0]) for row in ramps.values())
    found = []
    for column in (1, 2):
        values = [row[column] for row in ramps.values()]
        found.append(max(values) if all(math.isfinite(value) for value in values) else None)
    return locked, found[0], found[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, help="a fit file to run the model with, in place of characterising")
    args = parser.parse_args()
    began = time_module.monotonic()
    folder = ngspice.environment()[0]

    # CHARACTERISATION AND FIT
    if args.fit:
        fit = json.loads(args.fit.read_text())
        print(f"model_fit = {args.fit}")
    else:
        corner = fit_file.corner_values(ngspice.environment()[1])
        fit, reason = fit_file.committed(corner)
        if fit is None:
            kept = fit_file.current_parts(corner)
            fit = fitting.characterise(folder / "fit", kept)
            fit.pop("record", None)
            if kept:
                reason += f"; the {' and '.join(sorted(kept))} part taken from it, whose files are unchanged"
        print(f"model_fit = {'characterised in this run, ' + reason if reason else 'committed, current'}")
    (folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    fit_cpu = ngspice.cpu_minutes()

    # The spur carries the pump mismatch of the seeds of make pump-mismatch. A record that is missing, stale or of
    # another corner leaves the spur alone with no figure, as in a fault's copy of a pump netlist; make test fails
    # on a committed record that is stale.
    try:
        record = noise.read_record()
        noise.seeded_mismatch(fit, *record)
        record_error = None
    except (measure.MeasureError, KeyError, TypeError, ValueError) as error:
        record, record_error = None, f"{error}".replace("\n", " ")

    # MODEL ANALYSES
    # The noise budget's transistor runs, the cold starts and the ramps are independent, so they run as
    # workers, each in its own folder with one ngspice thread. The noise budget is the longest and goes first.
    logic = model.build_logic(folder / "logic")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        budget = pool.submit(noise.budget, fit, folder / "noise", record=record)
        starts = {mode: pool.submit(cold_start, fit, mode, folder / f"start{mode}", logic) for mode in MODES}
        ramps = {(mode, start): pool.submit(model.ramp, fit, mode, start, folder / f"ramp{mode}_{start}", logic)
                 for mode, start in RAMPS}
        transfer = loopgain.bandwidth(fit, folder / "loopgain")
        starts = {mode: job.result() for mode, job in starts.items()}
        ramps = {mode: job.result() for mode, job in ramps.items()}
        budget = budget.result()
    locked, step, burst = ramp_figures(ramps)

    for mode, start in starts.items():
        if isinstance(start, str):
            print(f"mode {mode}: cold start failed: {start}")
        else:
            print(f"mode {mode}: cold start {start[0]:.3f} us, final error {start[1]:.2f} ps")
    for mode, start in RAMPS:
        plan = model.ramp_plan(fit, mode, start)
        ok, step_ps, burst_ps, beyond, steps, band = ramps[(mode, start)]
        print(f"mode {mode} ramp from {start} C on band {band}, lead {plan['pre_pct'][band]:+.2f} %, drift "
              f"{plan['drift_pct'][band]:+.2f} % at {plan['end']} C: locked {ok}, {steps} tracker steps, largest "
              f"step {step_ps:.2f} ps, largest burst {burst_ps:.2f} ps, beyond the window {beyond * 1e9:.1f} ns")
    print(f"worst drift of the fit on the ramp: {model.worst_drift(fit)[0]:.0f} ppm/us")
    print(f"bw_min case: {transfer['bw_min_case']}")
    print(f"bw_max case: {transfer['bw_max_case']}")
    print(f"peaking case: {transfer['peaking_case']}")
    print("pump unit current by R: " + ", ".join(f"x{r:g} {loopgain.unit_at(fit, r) * 1e6:.4f} uA"
                                                  for r in loopgain.SPREAD))
    print("random jitter shares: " + ", ".join(f"{name} {100 * share:.1f}%"
                                               for name, share in budget["shares"].items()))
    print(f"bw_min_mhz = {transfer['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {transfer['bw_max_mhz']:.3f}")
    print(f"peaking_db = {transfer['peaking_db']:.3f}")
    # a start that failed gives the row a line that is no number, so that it fails alone
    try:
        print(f"lock_time_us = {lock_time(starts):.3f}")
    except measure.MeasureError as error:
        print(f"lock_time_us = none, {error}")
    print(f"ramp_locked = {locked}")
    # With a ramp that never stepped the row gets a line that is no number, so it fails alone and the rows
    # beside it keep their figures
    missing = ", ".join(f"mode {mode} from {start} C" for (mode, start), row in ramps.items()
                        if not math.isfinite(row[1]))
    for name, value in (("track_step_ps", step), ("track_burst_ps", burst)):
        if value is None:
            print(f"{name} = none, the tracker never stepped in the ramp of {missing}")
        else:
            print(f"{name} = {value:.2f}")
    print(f"rj_ps = {budget['rj_ps']:.3f}")
    if record_error is None:
        entry = budget["spur_record"]
        print(f"spur with the pump mismatch of make pump-mismatch: nominal {100 * fit['pump']['mismatch']:+.3f} %, "
              f"{noise.SPUR_SIGMAS} sigma of {entry['mismatch_vmid_sigma_pct']:.3f} % from "
              f"{entry['samples'] - entry['seeds_failed']} of {entry['samples']} seeds, "
              f"{100 * budget['spur_mismatch']:+.3f} % in all")
        print(f"spur_dbc = {budget['spur_dbc']:.1f}")
    else:
        print(f"spur_dbc = none, {record_error}")
    print(f"spur_nominal_dbc = {budget['spur_nominal_dbc']:.1f}")
    print(f"fit_cpu_minutes = {fit_cpu:.2f}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time_module.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError, loopgain.FitError, OSError,
            ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
