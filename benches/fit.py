import argparse
import json
import os
import re
import subprocess
import sys
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
from kobring import fit as fitting  # noqa: E402
from kobring import measure, ngspice, noise  # noqa: E402

WORKERS = ngspice.workers(3)
LEVELS = (0.35, 0.5, 0.65)                     # vctrl as a share of vdd
SKEWS = (-5e-12, 0.0, 5e-12, 10e-12, 20e-12)   # fb minus ref
UNITS = 20                                     # pump units of the charge and sweep decks
LOADED_BANDS = (15, 8, 0)
SCALE_RUN = tuple(reversed(fitting.SCALE_BANDS))   # order of the bands in the drift runs
# With its discarded segments the loaded band run stalled at a 2 ps step at all three corners, so it starts
# at 1.5 ps and retries at 1 ps
LOADED_STEPS = (1.5e-12, 1e-12)
# The ring starts from its operating point with n0 and n4 held apart (.ic), and pd stays low. After a pd
# pulse the frequency fell by about 3% over the next 3 ns (tt, 25 C, no loads), and after the kick it was
# within 0.15% of its final value at 1.5 ns.
KICK_SETTLE = 2.0e-9
# The window ramp is the pump bench's without its excursion to vdd and its tail at 0 V. It turns at 0.72 vdd,
# about 20 ns after win_hi has set at every corner, and stops after the last slow segment. Against the pump
# bench's ramp no trip point moved by more than 2 uV at tt, ss and ff, for 60 to 70% of the CPU.
WINDOW_RAMP = ((0, 0), (20e-9, 0), (30e-9, 0.28), (80e-9, 0.42), (90e-9, 0.58), (140e-9, 0.72), (190e-9, 0.58),
               (200e-9, 0.42), (250e-9, 0.28))


# RING DECKS
def ring_body(band_sources, vctrl_source, trim, temp, stop, step, loads, name):
    body = ring.circuit(band_sources, trim, vctrl_source, loads=loads)
    return body + (".ic v(n0)=0 v(n4)={vdd/2}\n"
                   f".options method=gear rshunt=1e9\n.control\noption temp={temp}\n"
                   f"tran {step:.3g} {stop:.4g} 0 {step:.3g}\nwrdata {name}.txt v(n0) v(n4)\n.endc\n")


def band_run(folder, vdd, bands, loads, name="bands", temp=25):
    """The given bands in turn at vdd/2, trim 512 and temp, each gated as in the ring bench.

    A step of more than one band code is followed by a discarded segment, because the ring took about two
    periods to settle after a step from band 8 to band 0, where the ring bench's 60 ps serve for adjacent bands.
    """
    plan = []
    for band in bands:
        if plan and abs(band - plan[-1][0]) > 1:
            plan.append((band, vdd / 2, "settle"))
        plan.append((band, vdd / 2, f"band{band}"))
    ends = ring.boundaries(plan, KICK_SETTLE)
    bounds = [KICK_SETTLE] + ends[:-1]
    levels = [plan[0]] + plan
    band_sources = [ring.pwl([vdd * ring.bits(band)[k] for band, _, _ in levels], bounds) for k in range(4)]

    def deck(step):
        return ring_body(band_sources, f"{vdd / 2:.6g}", fitting.TRIM_MID, temp, ends[-1], step, loads, name)

    log = loop.retried(name, deck, LOADED_STEPS if loads else ring.STEPS, minutes=30, folder=folder)
    ran_at = fitting.run_temperature(log)
    if ran_at != temp:
        raise measure.MeasureError(f"{name} ran at {ran_at:g} C, not at {temp} C")
    time, (n0, n4) = ngspice.read_table(folder / f"{name}.txt", 2)
    frequencies, _ = ring.kept_frequencies(time, n0, n4, plan, ends, ring.gates(plan))
    return {band: float(frequency) for (band, _, kind), frequency in zip(plan, frequencies) if kind != "settle"}


def point_run(folder, band, vctrl, trim, temp, name):
    """Frequency of the ring without its loads at one static point, gated once it has settled.

    The buffers, taps and divider are left off, because they cost about seven times the CPU of the ring, bank,
    trim and bias alone. They lower the frequency, which the band runs carry. At tt they raised k1 and the
    trim steps by about 2% and lowered the drift from -40 to 125 C from 8.8 to 8.1%, and the points give
    only these ratios (scale, k1, k2 and the trim steps).
    """
    gate = ring.gate(band)
    stop = KICK_SETTLE + gate
    band_sources = ["{vdd}" if bit else "0" for bit in ring.bits(band)]

    def deck(step):
        return ring_body(band_sources, f"{vctrl:.6g}", trim, temp, stop, step, False, name)

    log = loop.retried(name, deck, ring.STEPS, minutes=10, folder=folder)
    ran_at = fitting.run_temperature(log)
    if ran_at != temp:
        raise measure.MeasureError(f"{name} ran at {ran_at:g} C, not at {temp} C")
    time, (n0, n4) = ngspice.read_table(folder / f"{name}.txt", 2)
    return float(ring.segment_frequencies(time, n0, n4, [stop], [gate])[0])


# PUMP DECKS
def sweep_run(folder, vdd, temp):
    """unit_a, slope_per_v and mismatch from Icp of up and down across the control window."""
    ngspice.run("pump_sweep", pump.pump_sweep(vdd, "sweep", (temp,)), folder=folder, minutes=5)
    levels, (up, down) = ngspice.read_table(folder / f"sweep_{temp}.txt", 2)
    return fitting.pump_current(levels, up, down, vdd, UNITS)


def end_runs(folder, header, vdd, temp):
    """Pump unit current with every resistor at each R end, one sweep an end at the corner's process, supply
    and temperature. The header is swapped through the environment, so these run before any worker starts."""
    units = []
    for rscale in fitting.RSCALE_ENDS:
        place = folder / f"pump_r{rscale:g}"
        place.mkdir(parents=True, exist_ok=True)
        moved = place / "header.spice"
        moved.write_text(rscale_header(Path(header).read_text(), rscale))
        os.environ["SIGNOFF_HEADER"] = str(moved)
        try:
            units.append(sweep_run(place, vdd, temp)[0])
        finally:
            os.environ["SIGNOFF_HEADER"] = str(header)
    return fitting.pump_ends(fitting.RSCALE_ENDS, units)


def charge_run(folder, vdd, temp, skew):
    """Net charge into vctrl at vdd/2 over one reference cycle at one skew, and the overlap of up and dn.
    Each skew has a deck of its own, as in the pump bench, so that no deck holds the edges of several skews."""
    name = "charge"
    try:
        ngspice.run(name, pump.offset_deck(vdd, name, [(skew, 0.5)], (temp,)), folder=folder, minutes=15)
    except ngspice.SimulationError as error:
        if "too small" not in str(error).lower():
            raise
        print(f"{folder.name} stalled with the edge grid, run again at a {pump.PFD_STEP * 1e12:g} ps step", flush=True)
        ngspice.run(name, pump.offset_deck(vdd, name, [(skew, 0.5)], (temp,), pump.PFD_STEP),
                    folder=folder, minutes=15)
    time, (up, down, meter) = ngspice.read_table(folder / f"{name}_{temp}.txt", 3)
    # the meter reads the current that the pump draws from the held node
    charge = pump.net_charge(time, -meter, pump.FIRST_EDGE + pump.CHARGE_DELAY)
    return charge, float(np.mean(pump.overlap_widths(time, up, down, vdd / 2)[1:]))


def window_run(folder, vdd, temp):
    ngspice.run("pump_window", pump.window_deck(vdd, (temp,), WINDOW_RAMP, WINDOW_RAMP[-1][0]), folder=folder,
                minutes=10)
    time, (vin, high, low) = ngspice.read_table(folder / f"window_{temp}.txt", 3)
    high_set, high_clear = pump.trip_points(time, vin, high, vdd / 2)
    low_set, low_clear = pump.trip_points(time, vin, low, vdd / 2)
    return fitting.window_trips(high_set, high_clear, low_set, low_clear)


def rscale_header(text, rscale):
    """The corner's header with every resistor at rscale of nominal and nothing else changed."""
    pattern = re.compile(r"(?im)^(\s*\.param\b.*?\brscale\s*=\s*)([-+0-9.eE]+)")
    if len(pattern.findall(text)) != 1:
        raise measure.MeasureError("the header must set rscale once in a .param line")
    return pattern.sub(lambda match: f"{match[1]}{rscale:g}", text)


# CHARACTERISATION
def characterise(folder=None, kept=None):
    """Run the block decks at the corner in up to WORKERS folders under folder and return the fit as a dict,
    with the run's CPU and wall time and the measured points under "record" (not part of the fit). The parts in
    kept ({part: {key: value}}, from fitting.current_parts) are taken as they are and their decks not run."""
    began, spent = time_module.monotonic(), ngspice.cpu_seconds()
    where, header, netlist = ngspice.environment()
    folder = Path(folder or where)
    kept = kept or {}
    corner = fitting.corner_values(header)
    vdd, temp = corner["vdd"], corner["temp"]
    # every worker runs from these files, so they are written once here and not again by each run
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")}
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    os.environ.setdefault("SPICE_USERINIT_DIR", str(where))
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            pump_done = None if "pump" in kept else pump_decks(pool, folder, header, vdd, temp)
            ring_part, record = (kept["ring"], {}) if "ring" in kept else ring_decks(pool, folder, vdd)
            pump_part, pump_record = (kept["pump"], {}) if pump_done is None else pump_done()
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value

    fit = {"corner": corner} | ring_part | pump_part
    fit["filter"] = fitting.filter_values(corner["rscale"], corner["cscale"])
    fitting.check(fit)
    # the model's noise budget takes the ring's noise sources from here, on the band of this fit's ring
    fit |= kept["noise"] if "noise" in kept else {"noise": noise.ring_sources(fit, place(folder, "noise"))}
    fit["record"] = {"cpu_s": ngspice.cpu_seconds() - spent, "wall_s": time_module.monotonic() - began,
                     "kept_parts": sorted(kept)} | record | pump_record
    return fit


def place(folder, name):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def pump_decks(pool, folder, header, vdd, temp):
    """Start the pump, PFD and window decks in pool and return a call that gives their part of the fit. The R
    end runs swap the header through the environment, so they run before the others start."""
    ends = end_runs(folder, header, vdd, temp)
    swept = pool.submit(sweep_run, place(folder, "pump_sweep"), vdd, temp)
    charged = [pool.submit(charge_run, place(folder, f"pump_charge_{k}"), vdd, temp, skew)
               for k, skew in enumerate(SKEWS)]
    window = pool.submit(window_run, place(folder, "window"), vdd, temp)

    def part():
        unit, slope, mismatch = swept.result()
        charges = [run.result() for run in charged]
        gain, offset = fitting.charge_line(SKEWS, [charge for charge, _ in charges], unit * UNITS)
        part = {"pump": {"unit_a": unit, "slope_per_v": slope, "charge_gain": gain, "offset_s": offset,
                         "mismatch": mismatch} | ends,
                "pfd": {"reset_s": charges[SKEWS.index(0.0)][1]},
                "window": window.result()}
        return part, {"skews_s": list(SKEWS), "charges_c": [charge for charge, _ in charges]}

    return part


def ring_decks(pool, folder, vdd):
    """The ring's part of the fit from its band and point decks in pool, and their measured points."""
    points = [(f"{t}_{share:g}", share * vdd, fitting.TRIM_MID, t) for t in fitting.TEMPS for share in LEVELS]
    points += [(f"25_trim{code}", vdd / 2, code, 25) for code in (0, fitting.TRIM_TOP)]
    loaded = pool.submit(band_run, place(folder, "bands_loaded"), vdd, LOADED_BANDS, True)
    bare = pool.submit(band_run, place(folder, "bands"), vdd, range(fitting.BANDS - 1, -1, -1), False)
    ends_bare = {t: pool.submit(band_run, place(folder, f"bands_{t}"), vdd, SCALE_RUN, False, f"bands_{t}", t)
                 for t in fitting.TEMPS if t != 25}
    band_hz = fitting.loaded_bands([bare.result()[band] for band in range(fitting.BANDS)], loaded.result())
    reference = fitting.reference_band(band_hz)
    runs = {name: pool.submit(point_run, place(folder, f"ring_{name}"), reference, vctrl, trim, t, f"ring_{name}")
            for name, vctrl, trim, t in points}
    found = {name: run.result() for name, run in runs.items()}
    bare_by_temp = {t: run.result() for t, run in ends_bare.items()} | {25: bare.result()}

    dv = [(share - 0.5) * vdd for share in LEVELS]
    curves = [fitting.quadratic(dv, [found[f"{t}_{share:g}"] for share in LEVELS]) for t in fitting.TEMPS]
    scale = fitting.temperature_scale(fitting.TEMPS, [found[f"{t}_0.5"] for t in fitting.TEMPS])
    band_scales = fitting.band_scales(fitting.SCALE_BANDS, {t: [bare_by_temp[t][band] for band in fitting.SCALE_BANDS]
                                                             for t in fitting.TEMPS})
    down, up = fitting.trim_lsb(found["25_trim0"], found["25_0.5"], found[f"25_trim{fitting.TRIM_TOP}"])
    part = {"ring": {"band_hz": band_hz, "temps": list(fitting.TEMPS), "scale": scale,
                     "k1": [k1 for _, k1, _ in curves], "k2": [k2 for _, _, k2 in curves],
                     "trim_lsb_down": down, "trim_lsb_up": up, "reference_band": reference,
                     "scale_bands": list(fitting.SCALE_BANDS), "band_scales": band_scales}}
    record = {"bands_bare_hz": [bare.result()[band] for band in range(fitting.BANDS)],
              "bands_loaded_hz": {str(band): value for band, value in loaded.result().items()},
              "bands_bare_by_temp_hz": {str(t): {str(band): bare_by_temp[t][band] for band in fitting.SCALE_BANDS}
                                        for t in fitting.TEMPS},
              "points_bare_hz": found}
    return part, record


def figures(fit):
    ring_fit, pump_fit = fit["ring"], fit["pump"]
    slowest, fastest = fitting.kvco_extremes(ring_fit["k1"])
    icp_r = [unit * rscale for unit, rscale in zip(pump_fit["unit_a_ends"], pump_fit["rscale_ends"])]
    icp_r_own = pump_fit["unit_a"] * fit["corner"]["rscale"]
    rows = {
        "fit_band0_ghz": ring_fit["band_hz"][0] / 1e9,
        "fit_band15_ghz": ring_fit["band_hz"][-1] / 1e9,
        "fit_reference_band": ring_fit["reference_band"],
        "fit_kvco_pct_per_v": 100 * ring_fit["k1"][1],
        "fit_kvco_cold_pct_per_v": 100 * ring_fit["k1"][0],
        "fit_kvco_hot_pct_per_v": 100 * ring_fit["k1"][2],
        "fit_kvco_min_pct_per_v": slowest,
        "fit_kvco_max_pct_per_v": fastest,
        "fit_scale_cold": ring_fit["scale"][0],
        "fit_scale_hot": ring_fit["scale"][2],
        "fit_trim_lsb_down_pct": 100 * ring_fit["trim_lsb_down"],
        "fit_trim_lsb_up_pct": 100 * ring_fit["trim_lsb_up"],
        "fit_charge_gain": pump_fit["charge_gain"],
        "fit_offset_ps": pump_fit["offset_s"] * 1e12,
        "fit_unit_ua": pump_fit["unit_a"] * 1e6,
        "fit_icp_slope_pct_per_v": 100 * pump_fit["slope_per_v"],
        "fit_mismatch_pct": 100 * pump_fit["mismatch"],
        "fit_unit_r_low_ua": pump_fit["unit_a_ends"][0] * 1e6,
        "fit_unit_r_high_ua": pump_fit["unit_a_ends"][1] * 1e6,
        "fit_icp_r_low_pct": 100 * (icp_r[0] / icp_r_own - 1),
        "fit_icp_r_high_pct": 100 * (icp_r[1] / icp_r_own - 1),
        "fit_reset_ps": fit["pfd"]["reset_s"] * 1e12,
        "fit_window_hi_v": fit["window"]["hi_rise"],
        "fit_window_lo_v": fit["window"]["lo_fall"],
        "fit_window_hyst_mv": 1e3 * min(fit["window"]["hi_rise"] - fit["window"]["hi_fall"],
                                        fit["window"]["lo_rise"] - fit["window"]["lo_fall"]),
    }
    if "record" in fit:
        rows["fit_cpu_minutes"] = fit["record"]["cpu_s"] / 60
        rows["fit_wall_minutes"] = fit["record"]["wall_s"] / 60
    return rows


SOURCES = ("spice", "benches", "kobring")      # what a fit is made from


def generated_note():
    """The line that a written fit opens with: its generator and the commit it ran on, marked as changed when
    the fit's sources differ from it. The fits themselves are left out, because make fits writes them one
    after another."""
    root = Path(__file__).resolve().parent.parent

    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout.strip()

    try:
        tree = git("describe", "--always")
        if git("status", "--porcelain", "--", *SOURCES):
            tree += " with changed sources"
    except (OSError, subprocess.CalledProcessError):
        tree = "a tree outside git"
    return f"generated by benches/fit.py (make fits) on {tree} from transistor decks; not to be edited by hand"


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks at the corner and write the model's fit.")
    parser.add_argument("--out", type=Path, help="fit file to write (JSON)")
    args = parser.parse_args()
    fit = characterise()
    record = fit.pop("record")
    if args.out:
        args.out.write_text(json.dumps({"generated": generated_note(), "digest": fitting.source_digest(),
                                        "parts": fitting.part_digests()} | fit, indent=1) + "\n")
    (ngspice.environment()[0] / "fit_record.json").write_text(json.dumps(record, indent=1) + "\n")
    fit["record"] = record
    for name, value in figures(fit).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"fit bench failed: {error}", file=sys.stderr)
        sys.exit(1)
