#!/usr/bin/env python3
import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice, noise  # noqa: E402
import spacing  # noqa: E402

TEMPS = (-40, 125)
FILTER_OHMS = 4e3
PERIOD = 4e-9                                  # 250 MHz reference
RESET_RANGE = (25e-12, 40e-12)
# The window deck keeps the step at 10 ps and reltol at 1e-4. With ASAP7 BSIM-CMG in ngspice 45, three
# inverters on a slow ramp stop with "timestep too small" at a 50 ps step, and the window deck still stopped at
# 20 ps with the default reltol at ff and -40 C.
WINDOW_STEP = 10e-12
WINDOW_OPTIONS = ".options method=trap reltol=1e-4"
WINDOW_STOP = 0.32e-6

# STATIC OFFSET
# Skew is the feedback edge minus the reference edge at the PFD's pins, so a positive skew is a late feedback
# edge, which pumps charge into vctrl. The static offset is the skew at which the net charge over one reference
# cycle is zero, and a positive offset means the loop settles with feedback late.
OFFSET_LEVELS = (0.35, 0.5, 0.65)              # vctrl as a share of vdd
OFFSET_BRACKET = (-4e-12, 4e-12)
OFFSET_RESOLUTION = 0.2e-12
OFFSET_ROUNDS = 8
SKEW_LIMIT = 40e-12
FIRST_EDGE = 0.3e-9
CHARGE_DELAY = 0.2e-9                          # the measured cycle starts this long after the first edge
# Breakpoints every 4 ps around each clock edge keep the step near 1 ps where the PFD and pump switch, and the
# step grows to 20 ps between. Against a 1 ps step throughout this moved the charge by under 0.002 fC (0.05 ps)
# for 0.4 of the CPU time. A plain 2 ps step, used once more if a run stalls, moved it by up to 0.007 fC.
EDGE_GRID = 4e-12
OFFSET_TAIL_STEP = 20e-12
PFD_STEP = 2e-12


# MEASUREMENTS

def mismatch_pct(up, down):
    """Worst |Iup - Idn| over their mean, in %, across the sweep."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0:
        raise measure.MeasureError("up and down sweeps must be equal and not empty")
    mean = (up + down) / 2
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise measure.MeasureError("pump current is not positive in the sweep")
    return float(np.max(np.abs(up - down) / mean) * 100)


def value_at(x, y, point):
    """y interpolated at x = point; point must lie inside the sweep."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or not (x.min() <= point <= x.max()):
        raise measure.MeasureError(f"{point:g} lies outside the sweep")
    order = np.argsort(x)
    return float(np.interp(point, x[order], y[order]))


def largest_departure(values, reference):
    """Signed departure from reference, in %, of the value that departs most."""
    if reference is None or not np.isfinite(reference) or reference == 0:
        raise measure.MeasureError("the reference value is missing")
    errors = {name: (value / reference - 1) * 100 for name, value in values.items()}
    for name, error in errors.items():
        if not np.isfinite(error):
            raise measure.MeasureError(f"{name} has no value")
    name = max(errors, key=lambda key: abs(errors[key]))
    return errors[name]


def net_charge(time, current, start, period=PERIOD):
    """Charge carried by current over the whole cycle from start, with the cycle's ends interpolated."""
    time, current = measure._checked(time, current)
    end = start + period
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise measure.MeasureError("the run does not hold the whole cycle")
    inside = (time > start) & (time < end)
    moments = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]])
    return float(np.trapezoid(values, moments))


def _skew_samples(skews, charges):
    skews, charges = np.asarray(skews, float), np.asarray(charges, float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise measure.MeasureError("the search needs two or more skews, each with its charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a skew or a charge is not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) == 0):
        raise measure.MeasureError("a skew was simulated twice")
    return skews, charges


def bracket(skews, charges):
    """Index k such that the charge changes sign between sorted skews k and k + 1, or None if all have one sign.

    The charge must rise with skew across the bracket, and it may change sign only once.
    """
    skews, charges = _skew_samples(skews, charges)
    signs = np.sign(charges)
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if changes.size == 0:
        return None
    if changes.size > 1 and not (changes.size == 2 and signs[changes[0] + 1] == 0):
        raise measure.MeasureError("the net charge changes sign more than once")
    k = changes[0]
    if charges[k + 1] <= charges[k] and charges[k] != 0:
        raise measure.MeasureError("the net charge falls as the feedback edge moves later")
    return int(k)


def zero_skew(skews, charges):
    """Skew of zero net charge, on the line across the tightest bracket."""
    k = bracket(skews, charges)
    if k is None:
        raise measure.MeasureError("the skews do not bracket a zero of net charge")
    skews, charges = _skew_samples(skews, charges)
    if charges[k] == 0:
        return float(skews[k])
    return float(skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k]))


def parabola_zero(skews, charges):
    """Zero inside the tightest bracket of the parabola through it and the nearest third skew, or on the line
    across the bracket where no third skew or no single root is found."""
    line = zero_skew(skews, charges)
    k = bracket(skews, charges)
    skews, charges = _skew_samples(skews, charges)
    low, high = skews[k], skews[k + 1]
    others = [j for j in (k - 1, k + 2) if 0 <= j < skews.size]
    if charges[k] == 0 or not others:
        return line
    third = min(others, key=lambda j: min(abs(skews[j] - low), abs(skews[j] - high)))
    chosen = [k, k + 1, third]
    # centred and scaled so that the fit is well conditioned at picosecond skews
    scale = high - low
    curve = np.polyfit((skews[chosen] - line) / scale, charges[chosen], 2)
    if abs(curve[0]) < 1e-12 * np.max(np.abs(charges[chosen])):
        return line
    roots = [line + root.real * scale for root in np.roots(curve) if abs(root.imag) < 1e-9]
    roots = [root for root in roots if low <= root <= high]
    return float(roots[0]) if len(roots) == 1 else line


def next_skew(skews, charges, resolution=OFFSET_RESOLUTION, limit=SKEW_LIMIT):
    """The next skew to simulate, or None once the charge at a simulated skew is worth under resolution.

    The charge is turned into skew by the mean slope across the samples, and a bracket narrower than twice the
    resolution also ends the search. Inside a bracket the next skew is the zero of a parabola through the
    nearest samples, kept out of the outer eighths of the bracket so that a curved charge cannot hold one
    end in place. Without a bracket, a secant through the two skews nearest the zero is carried beyond them,
    at most twice their span and never past +-limit.
    """
    skews, charges = _skew_samples(skews, charges)
    slope = (charges[-1] - charges[0]) / (skews[-1] - skews[0])
    if slope <= 0:
        raise measure.MeasureError("the net charge does not rise with skew")
    k = bracket(skews, charges)
    if k is not None:
        low, high = skews[k], skews[k + 1]
        if np.min(np.abs(charges)) <= slope * resolution or high - low <= 2 * resolution:
            return None
        margin = (high - low) / 8
        return float(np.clip(parabola_zero(skews, charges), low + margin, high - margin))
    side = slice(0, 2) if charges[0] > 0 else slice(-2, None)
    (low, high), (charge_low, charge_high) = skews[side], charges[side]
    slope = (charge_high - charge_low) / (high - low)
    if slope <= 0:
        raise measure.MeasureError("the net charge does not rise with skew, so the zero cannot be bracketed")
    guess = (high if charges[0] < 0 else low) - (charge_high if charges[0] < 0 else charge_low) / slope
    span = 2 * (high - low)
    guess = float(np.clip(guess, low - span, high + span))
    if abs(guess) > limit:
        raise measure.MeasureError(f"the zero of net charge lies beyond {limit * 1e12:g} ps")
    return guess


def trip_points(time, vin, out, level):
    """Input voltage at the rising and at the falling crossing of out. Each must happen exactly once."""
    rising = measure.crossings(time, out, level, "rise")
    falling = measure.crossings(time, out, level, "fall")
    if rising.size != 1 or falling.size != 1:
        raise measure.MeasureError(f"the comparator output rises {rising.size} and falls {falling.size} times")
    return float(np.interp(rising[0], time, vin)), float(np.interp(falling[0], time, vin))


def farthest_from_centre(values, low, high):
    """The value farthest from the middle of the range low to high."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not low < high:
        raise measure.MeasureError("no values to judge against the range")
    return float(values[np.argmax(np.abs(values - (low + high) / 2))])


def overlap_widths(time, first, second, level):
    """Widths of the intervals in which both signals are above level, from interpolated crossings."""
    both = (np.asarray(first) >= level) & (np.asarray(second) >= level)
    both = np.where(both, 1.0, 0.0)
    rises = measure.crossings(time, both, 0.5, "rise")
    falls = measure.crossings(time, both, 0.5, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count == 0:
        raise measure.MeasureError("the signals are never high together")
    step = float(np.max(np.diff(time)))

    # An overlap starts at the later of the two rising crossings and ends at the earlier of the two falling
    # ones. Both signals often cross within one time step, so the nearest crossing of either can be wrong.
    def refined(moments, edge, pick):
        crossings = np.concatenate([measure.crossings(time, first, level, edge),
                                    measure.crossings(time, second, level, edge)])
        found = []
        for moment in moments:
            near = crossings[np.abs(crossings - moment) <= step]
            if not near.size:
                raise measure.MeasureError("an overlap edge has no crossing of either signal")
            found.append(pick(near))
        return np.array(found)

    return refined(falls[:count], "fall", np.min) - refined(rises[:count], "rise", np.max)


# DECKS
MISMATCH_BLOCKS = ("bias", "pfd", "cp")           # in the order their offsets are drawn

def simulate(name, body, minutes):
    """Run a deck on the corner's cells with their parallel unit devices merged, which holds the bench's time."""
    return ngspice.run(name, f".include {ngspice.merged_cells()}\n{body}", minutes=minutes, cells=False)


def mismatched_cells(cells, seed, sigma, carried=MISMATCH_BLOCKS):
    """The bias, PFD and pump with one seed's threshold offsets, drawn in that order as the spacing bench draws
    them, and the name that each cell takes. Parallel unit devices are merged with the mean of their offsets.
    A block that is not carried keeps its draws but loses them, so a seed means the same offsets whichever
    blocks carry them."""
    offsets = iter(np.random.default_rng(seed).normal(0.0, sigma, 100000))
    definitions, names = [], {}
    for block in MISMATCH_BLOCKS:
        cell = f"kobring_{block}"
        if cell not in cells:
            raise ngspice.SimulationError(f"the netlist has no {cell}")
        first = len(definitions)
        names[cell] = spacing.uniquify(cell, f"seed{seed}", cells, offsets, definitions)
        if block not in carried:
            definitions[first:] = [re.sub(r"delvtrand=\S+", "delvtrand=0", text) for text in definitions[first:]]
    merged = [ngspice.merge_parallel(text, averaged=("delvtrand",)).rstrip("\n") for text in definitions]
    return "\n".join(merged) + "\n", names


def renamed(body, names):
    """body with every whole-word use of a cell replaced by its name in names."""
    for cell, name in names.items():
        body = re.sub(rf"(?<![\w.]){re.escape(cell)}(?![\w.])", name, body)
    return body


def option_temps(body, temps=TEMPS):
    return "\n".join(f"option temp={temp}\n{body.format(temp=temp)}" for temp in temps)


def pump_sweep(vdd, name, temps=TEMPS):
    low, high = 0.35 * vdd, 0.65 * vdd
    step = (high - low) / 12
    sweep = "dc vset {0} {1} {2}\nwrdata {3}_{{temp}}.txt -i(vmup) i(vmdn)".format(low, high, step, name)
    return f"""
vsupply vdd 0 {vdd}
vpd pd 0 0
vcpen cp_en 0 {vdd}
vset vset 0 {vdd / 2}
vmup vset vctrlup 0
vmdn vset vctrldn 0
vhigh high 0 {vdd}
xbiasup pd nbup pbup refup vdd 0 kobring_bias
xcpup high 0 0 high high 0 high 0 0 cp_en vctrlup refup vdd 0 kobring_cp
xbiasdn pd nbdn pbdn refdn vdd 0 kobring_bias
xcpdn 0 high high 0 high 0 high 0 0 cp_en vctrldn refdn vdd 0 kobring_cp
.control
{option_temps(sweep, temps)}
.endc
"""


# vctrl over the whole supply and back as (time, share of vdd), slow across both trip regions
WINDOW_RAMP = ((0, 0), (20e-9, 0), (30e-9, 0.28), (80e-9, 0.42), (90e-9, 0.58), (140e-9, 0.72), (150e-9, 1),
               (160e-9, 1), (170e-9, 0.72), (220e-9, 0.58), (230e-9, 0.42), (280e-9, 0.28), (290e-9, 0))


def window_ramp(vdd, points=WINDOW_RAMP):
    return " ".join(f"{time:g} {share * vdd:.5g}" for time, share in points)


def window_deck(vdd, temps=TEMPS, points=WINDOW_RAMP, stop=WINDOW_STOP):
    """The window comparators on a vctrl ramp of (time, share of vdd) points, run to stop at each temperature."""
    run = (f"tran 0.2n {stop:g} 0 {WINDOW_STEP:g}\n"
           "wrdata window_{temp}.txt v(vramp) v(winhi) v(winlo)")
    return f"""
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias pbias icpref vdd 0 kobring_bias
vramp vramp 0 pwl({window_ramp(vdd, points)})
xwcomp vramp nbias vmid winhi winlo vdd 0 kobring_wcomp
cwinhi winhi 0 1f
cwinlo winlo 0 1f
{WINDOW_OPTIONS}
.control
{option_temps(run, temps)}
.endc
"""


def edge_source(name, vdd, delay):
    return f"v{name} {name} 0 pulse(0 {vdd} {delay:.6g} 20p 20p {PERIOD / 2 - 20e-12:g} {PERIOD:g})"


def edge_grid(skews, spacing=EDGE_GRID):
    """Breakpoints every `spacing` around each clock edge of the run, written as a PWL source on a node of its
    own, so the step stays short where the PFD and pump switch and can grow to OFFSET_TAIL_STEP between."""
    early, late = min(0.0, *skews), max(0.0, *skews)
    windows = [(FIRST_EDGE + early - 10e-12, FIRST_EDGE + late + 160e-12),
               (FIRST_EDGE + PERIOD / 2 + early - 10e-12, FIRST_EDGE + PERIOD / 2 + late + 120e-12),
               (FIRST_EDGE + PERIOD + early - 10e-12, FIRST_EDGE + PERIOD + late + 160e-12)]
    corners = np.concatenate([np.arange(start, end, spacing) for start, end in windows])
    pairs = " ".join(f"{moment:.5g} {index % 2}" for index, moment in enumerate(corners))
    return f"vgrid grid 0 pwl(0 0 {pairs})\nrgrid grid 0 1k"


def offset_deck(vdd, name, points, temps=TEMPS, step=None):
    """A bias, PFD and pump for every (skew, level) point. Each pump drives a source at level x vdd through a
    meter, and each PFD input is driven through its own 100 ohm with 20 ps edges. With a step given, the
    step is held to it throughout and the grid is left out."""
    rows = [f"vsupply vdd 0 {vdd}", f"vhigh high 0 {vdd}", edge_source("refsrc", vdd, FIRST_EDGE)]
    vectors = []
    for k, (skew, level) in enumerate(points):
        rows += [edge_source(f"fbsrc{k}", vdd, FIRST_EDGE + skew),
                 f"rref{k} refsrc ref{k} 100",
                 f"rfb{k} fbsrc{k} fb{k} 100",
                 f"xpfd{k} ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} vdd 0 kobring_pfd",
                 f"xbias{k} 0 nbias{k} pbias{k} icpref{k} vdd 0 kobring_bias",
                 f"xcp{k} up{k} upb{k} dn{k} dnb{k} high 0 high 0 0 high vctrl{k} icpref{k} vdd 0 kobring_cp",
                 *(f"cw{net}{k} {net}{k} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")),
                 f"vset{k} vset{k} 0 {level * vdd:.6g}",
                 f"vmeter{k} vset{k} vctrl{k} 0"]
        vectors += [f"v(up{k})", f"v(dn{k})", f"i(vmeter{k})"]
    if step is None:
        rows.append(edge_grid([skew for skew, _ in points]))
    run = (f"tran 1p {FIRST_EDGE + CHARGE_DELAY + PERIOD:g} 0 {step or OFFSET_TAIL_STEP:g}\n"
           f"wrdata {name}_{{temp}}.txt {' '.join(vectors)}")
    return "\n".join([*rows, ".options method=trap", ".control", option_temps(run, temps), ".endc"])


# REFERENCE AT TT 25 C

def reference_header(text):
    """The corner's header moved to the typical process at 25 C, 0.70 V and nominal passives."""
    lines = []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".include") and "7nm_" in line:
            line = line.replace("7nm_SS", "7nm_TT").replace("7nm_FF", "7nm_TT")
        elif low.startswith(".temp"):
            line = ".temp 25"
        elif low.startswith(".param") and "vdd" in low:
            line = ".param vdd=0.7"
        elif low.startswith(".param") and ("rscale" in low or "cscale" in low):
            words = [word for word in line.split()[1:] if not word.lower().startswith(("rscale", "cscale"))]
            line = ".param rscale=1 cscale=1" + "".join(" " + word for word in words)
        lines.append(line)
    if not any("7nm_TT" in line for line in lines):
        raise measure.MeasureError("the header names no device models")
    return "\n".join(lines) + "\n"


def icp_at_mid(folder, name, vdd, temp):
    sweep, (up, down) = ngspice.read_table(folder / f"{name}_{temp}.txt", 2)
    return value_at(sweep, up, vdd / 2), value_at(sweep, down, vdd / 2), up, down


def run_offset(folder, name, vdd, points, temps, runner=simulate):
    """Net charge into vctrl over the measured cycle, with time, up and dn, for every temperature and point."""
    try:
        runner(name, offset_deck(vdd, name, points, temps), 15)
    except ngspice.SimulationError as error:
        if "too small" not in str(error).lower():
            raise
        print(f"{name} stalled with the edge grid; rerun with a {PFD_STEP * 1e12:g} ps step", file=sys.stderr)
        runner(name, offset_deck(vdd, name, points, temps, PFD_STEP), 15)
    found = {}
    for temp in temps:
        time, columns = ngspice.read_table(folder / f"{name}_{temp}.txt", 3 * len(points))
        for k, point in enumerate(points):
            up, down, meter = columns[3 * k:3 * k + 3]
            # the meter reads the current that the pump draws from the held node
            found[temp, point] = (net_charge(time, -meter, FIRST_EDGE + CHARGE_DELAY), time, up, down)
    return found


def offset_search(folder, vdd, temp, level, runner):
    """Static offset at one temperature and vctrl level, by the bracketing search of the bench."""
    found = {}
    for search in range(OFFSET_ROUNDS):
        skews = OFFSET_BRACKET if search == 0 else [next_skew(list(found), list(found.values()))]
        if skews[0] is None:
            break
        for index, skew in enumerate(skews):
            result = run_offset(folder, f"pump_offset{search}_{index}", vdd, [(skew, level)], (temp,), runner)
            found[skew] = result[temp, (skew, level)][0]
    if next_skew(list(found), list(found.values())) is not None:
        raise measure.MeasureError(f"the static offset is not found to {OFFSET_RESOLUTION * 1e12:g} ps after "
                                   f"{OFFSET_ROUNDS} runs")
    return zero_skew(list(found), list(found.values()))


# MISMATCH RUN

def spread(values):
    """The value farthest from zero and the standard deviation of values."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a spread needs two or more finite values")
    return float(values[np.argmax(np.abs(values))]), float(np.std(values))


def seed_figures(cells, seed, sigma, vdd, temp, folder, carried=MISMATCH_BLOCKS):
    """Worst mismatch over the window, signed mismatch at vmid (up over down), Icp at vmid and the static offset
    at vmid of one seed."""
    definitions, names = mismatched_cells(cells, seed, sigma, carried)
    folder.mkdir(parents=True, exist_ok=True)

    def runner(name, body, minutes):
        return ngspice.run(name, definitions + renamed(body, names), folder=folder, minutes=minutes, cells=False)

    runner("pump_sweep", pump_sweep(vdd, "sweep", (temp,)), 5)
    up, down, ups, downs = icp_at_mid(folder, "sweep", vdd, temp)
    middle = (up - down) / ((up + down) / 2) * 100
    return mismatch_pct(ups, downs), middle, (up + down) / 2, offset_search(folder, vdd, temp, 0.5, runner)


def write_record(path, entry):
    """Put one corner's figures into the mismatch record, which the model bench's spur reads, with the digest of the
    netlists and benches that made them. The other corners' entries are kept only if their digest is the same."""
    path = Path(path)
    record = json.loads(path.read_text()) if path.is_file() else {}
    digest = noise.mismatch_digest()
    corners = record.get("corners", {}) if record.get("digest") == digest else {}
    corners[os.environ["SIGNOFF_PROCESS"]] = entry
    record = {"about": "Written by make pump-mismatch (benches/pump.py --mismatch --record); do not edit. Up and "
                       "down mismatch and static offset of the bias, PFD and pump over fixed seeds, by corner.",
              "digest": digest, "sources": list(noise.MISMATCH_SOURCES), "corners": dict(sorted(corners.items()))}
    path.write_text(json.dumps(record, indent=1) + "\n")


def mismatch_main(arguments):
    folder, _, netlist = ngspice.environment()
    vdd, temp = ngspice.corner()
    cells = spacing.read_cells(netlist)
    seeds = list(range(arguments.first_seed, arguments.first_seed + arguments.samples))
    carried = arguments.blocks.split(",")
    if not set(carried) <= set(MISMATCH_BLOCKS):
        raise ValueError(f"--blocks names a block outside {', '.join(MISMATCH_BLOCKS)}")
    if arguments.record and (tuple(carried) != MISMATCH_BLOCKS or arguments.sigma != spacing.SIGMA_VT):
        raise ValueError("--record takes the mismatch of every block at the bench's own sigma only")
    with ThreadPoolExecutor(max_workers=ngspice.workers(arguments.workers)) as pool:
        results = {seed: pool.submit(seed_figures, cells, seed, arguments.sigma, vdd, temp, folder / f"seed{seed}",
                                     carried)
                   for seed in seeds}
    figures, failed = {}, []
    for seed, result in results.items():
        try:
            figures[seed] = result.result()
        except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
            failed.append(seed)
            print(f"seed {seed}: no figure: {error}", flush=True)
            continue
        worst, middle, current, offset = figures[seed]
        print(f"seed {seed}: mismatch {worst:.3f} % over the window, {middle:+.3f} % at vmid, Icp {current * 1e6:.2f} uA, "
              f"static offset {offset * 1e12:+.2f} ps", flush=True)
    print(f"samples = {len(seeds)}")
    print(f"seeds_failed = {len(failed)}")
    if len(figures) >= 2:
        values = np.array(list(figures.values()))
        worst, _ = spread(values[:, 0])
        _, middle_sigma = spread(values[:, 1])
        offset, offset_sigma = spread(values[:, 3] * 1e12)
        print(f"mismatch_worst_pct = {worst:.3f}")
        print(f"mismatch_vmid_sigma_pct = {middle_sigma:.3f}")
        print(f"static_offset_worst_ps = {offset:.2f}")
        print(f"static_offset_mean_ps = {np.mean(values[:, 3]) * 1e12:.2f}")
        print(f"static_offset_sigma_ps = {offset_sigma:.2f}")
        if arguments.record:
            write_record(arguments.record, {
                "at": {"vdd": vdd, "temp": temp, "rscale": float(os.environ.get("SIGNOFF_RSCALE", 1)),
                       "cscale": float(os.environ.get("SIGNOFF_CSCALE", 1))},
                "samples": len(seeds), "first_seed": seeds[0], "seeds_failed": len(failed),
                "sigma_vt_v": arguments.sigma, "blocks": carried,
                "mismatch_worst_pct": round(worst, 3), "mismatch_vmid_sigma_pct": round(middle_sigma, 3),
                "static_offset_worst_ps": round(offset, 2), "static_offset_sigma_ps": round(offset_sigma, 2)})
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}", flush=True)
    if failed:
        raise ngspice.SimulationError(f"seeds {failed} gave no figure")


def main():
    folder, header, _ = ngspice.environment()
    vdd, _ = ngspice.corner()
    rscale = float(os.environ.get("SIGNOFF_RSCALE", 1))

    # typical reference for Icp*R
    saved = os.environ.get("SIGNOFF_HEADER")
    typical = folder / "typical_header.spice"
    typical.write_text(reference_header(Path(header).read_text()))
    os.environ["SIGNOFF_HEADER"] = str(typical)
    try:
        simulate("pump_typical", pump_sweep(0.7, "typical", (25,)), 5)
    finally:
        if saved is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = saved
    up, down, _, _ = icp_at_mid(folder, "typical", 0.7, 25)
    reference = (up + down) / 2 * FILTER_OHMS

    # pump sweep across the window
    simulate("pump_sweep", pump_sweep(vdd, "sweep"), 5)
    products, mismatches, currents = {}, {}, {}
    for temp in TEMPS:
        up, down, ups, downs = icp_at_mid(folder, "sweep", vdd, temp)
        currents[temp] = (up + down) / 2
        products[f"{temp} C"] = currents[temp] * FILTER_OHMS * rscale
        mismatches[temp] = mismatch_pct(ups, downs)

    # static offset by a bracketing search on the skew, one temperature and skew a deck so that no deck holds the
    # edges of several skews
    samples = {(temp, level): {} for temp in TEMPS for level in OFFSET_LEVELS}
    waves = {}
    for search in range(OFFSET_ROUNDS):
        decks = []
        for temp in TEMPS:
            if search == 0:
                decks += [(temp, [(skew, level) for level in OFFSET_LEVELS]) for skew in OFFSET_BRACKET]
                continue
            for level in OFFSET_LEVELS:
                found = samples[temp, level]
                skew = next_skew(list(found), list(found.values()))
                if skew is not None:
                    decks.append((temp, [(skew, level)]))
        for index, (temp, points) in enumerate(decks):
            for (_, (skew, level)), (charge, *wave) in run_offset(folder, f"pump_offset{search}_{index}", vdd,
                                                                  points, (temp,)).items():
                samples[temp, level][skew] = charge
                waves[temp, level, skew] = wave
    offsets, locked_resets = {}, []
    for (temp, level), found in samples.items():
        if next_skew(list(found), list(found.values())) is not None:
            raise measure.MeasureError(f"the static offset at {temp} C and {level} vdd is not found to "
                                       f"{OFFSET_RESOLUTION * 1e12:g} ps after {OFFSET_ROUNDS} runs")
        offsets[temp, level] = zero_skew(list(found), list(found.values()))
        nearest = min(found, key=lambda skew: abs(skew - offsets[temp, level]))
        time, up, down = waves[temp, level, nearest]
        locked_resets += list(overlap_widths(time, up, down, vdd / 2)[1:])
    print("static offset by point, ps: " + ", ".join(f"{temp} C and {level:.2f} vdd {offset * 1e12:+.2f}"
                                                     for (temp, level), offset in offsets.items()))

    # charge gain across the bracket at vmid
    gains = []
    for temp in TEMPS:
        low, high = OFFSET_BRACKET
        rise = samples[temp, 0.5][high] - samples[temp, 0.5][low]
        gains.append(rise / ((high - low) * currents[temp]) * 100)

    # window comparators
    simulate("pump_window", window_deck(vdd), 10)
    lows, highs, hysteresis = {}, {}, []
    for temp in TEMPS:
        time, (vin, high, low) = ngspice.read_table(folder / f"window_{temp}.txt", 3)
        high_rise, high_fall = trip_points(time, vin, high, vdd / 2)
        low_rise, low_fall = trip_points(time, vin, low, vdd / 2)
        highs[temp], lows[temp] = high_rise, low_rise
        hysteresis += [high_rise - high_fall, low_fall - low_rise]

    print(f"icp_r_error_pct = {largest_departure(products, reference):.3f}")
    # Icp*R follows k*vdd by design, so the row holds its ratio to the supply
    print(f"icp_r_per_vdd_error_pct = {largest_departure({k: v / vdd for k, v in products.items()}, reference / 0.7):.3f}")
    print(f"mismatch_pct = {max(mismatches.values()):.3f}")
    print(f"icp_cold_ua = {currents[TEMPS[0]] * 1e6:.3f}")
    print(f"icp_hot_ua = {currents[TEMPS[1]] * 1e6:.3f}")
    print(f"window_lo_v = {max(lows.values(), key=lambda v: abs(v - 0.35 * vdd)):.4f}")
    print(f"window_hi_v = {max(highs.values(), key=lambda v: abs(v - 0.65 * vdd)):.4f}")
    print(f"window_hyst_mv = {min(hysteresis) * 1e3:.2f}")
    print(f"reset_at_offset_ps = {farthest_from_centre(locked_resets, *RESET_RANGE) * 1e12:.1f}")
    print(f"pfd_gain_pct = {min(gains):.1f}")
    print(f"static_offset_ps = {max(offsets.values(), key=abs) * 1e12:.2f}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")

    # ROW FIGURES AT EACH END
    # The rows take the worst of both ends, and these tell the ends apart. The decks set their own temperatures,
    # so --at temp does not move this bench.
    for temp, end in zip(TEMPS, ("cold", "hot")):
        product = {f"{temp} C": products[f"{temp} C"] / vdd}
        print(f"icp_r_per_vdd_error_{end}_pct = {largest_departure(product, reference / 0.7):.3f}")
        print(f"mismatch_{end}_pct = {mismatches[temp]:.3f}")
        print(f"static_offset_{end}_ps = {max((offsets[temp, level] for level in OFFSET_LEVELS), key=abs) * 1e12:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true",
                        help="mismatch run at the corner's own temperature in place of the bench")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--sigma", type=float, default=spacing.SIGMA_VT)
    parser.add_argument("--workers", type=int, default=2, help="seeds run at once, one ngspice thread each")
    parser.add_argument("--blocks", default=",".join(MISMATCH_BLOCKS), help="blocks that carry mismatch")
    parser.add_argument("--record", type=Path, help="mismatch record to put this corner's figures in")
    arguments = parser.parse_args()
    try:
        if arguments.mismatch:
            mismatch_main(arguments)
        else:
            main()
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
