"""Closed-loop jitter transfer of the PLL from a corner's fit: bandwidth and peaking."""

import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import ngspice  # noqa: E402

REFERENCE_HZ = 250e6
MODES = {16: 4.0e9, 18: 4.5e9, 20: 5.0e9}      # divide ratio (pump units) and output frequency
SPREAD = (0.8, 1.0, 1.2)                          # on R, and on C1 and C2 together
SWEEP = (1e4, 1e9, 400)                           # start, stop, points a decade


class FitError(ValueError):
    pass


# FIT
def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise FitError(f"{where} must be positive: {value!r}")
    return float(value)


def _numbers(values, count, where, positive=False):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise FitError(f"{where} must hold {count} numbers")
    return [_number(value, f"{where}[{k}]", positive) for k, value in enumerate(values)]


def checked(fit):
    """The fit with every number the loop needs checked. A missing or garbled field raises FitError."""
    try:
        corner, ring, pump, pfd, loop_filter = (fit[key] for key in ("corner", "ring", "pump", "pfd", "filter"))
        _number(corner["vdd"], "corner.vdd", True)
        _number(corner["temp"], "corner.temp")
        _number(corner["rscale"], "corner.rscale", True)
        _number(corner["cscale"], "corner.cscale", True)
        temps = _numbers(ring["temps"], 3, "ring.temps")
        if not temps[0] < temps[1] < temps[2]:
            raise FitError("ring.temps must rise")
        _numbers(ring["k1"], 3, "ring.k1", True)
        _numbers(ring["k2"], 3, "ring.k2")
        _number(pump["unit_a"], "pump.unit_a", True)
        ends = _numbers(pump["rscale_ends"], 2, "pump.rscale_ends", True)
        if not ends[0] < ends[1]:
            raise FitError("pump.rscale_ends must rise")
        units = _numbers(pump["unit_a_ends"], 2, "pump.unit_a_ends", True)
        if not units[0] > units[1]:
            raise FitError(f"pump.unit_a_ends {units} do not fall as R rises, so the R ends are swapped or garbled")
        _number(pump["slope_per_v"], "pump.slope_per_v")
        gain = _number(pump["charge_gain"], "pump.charge_gain", True)
        if gain > 1.5:
            raise FitError(f"pump.charge_gain {gain} is not a share of the ideal charge")
        _number(pump["offset_s"], "pump.offset_s")
        _number(pump["mismatch"], "pump.mismatch")
        _number(pfd["reset_s"], "pfd.reset_s", True)
        for key in ("r_ohm", "c1_f", "c2_f"):
            _number(loop_filter[key], f"filter.{key}", True)
    except (KeyError, TypeError) as error:
        raise FitError(f"the fit lacks {error}") from None
    return fit


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        return checked(json.loads(path.read_text()))
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None


def k1_at(fit, temp):
    """k1 (1/V) at temp, quadratic in T through the fit's three temperatures."""
    ring = fit["ring"]
    return float(np.polyval(np.polyfit(ring["temps"], ring["k1"], 2), temp))


def pump_current(fit, units, vctrl=None):
    """Delivered pump current (A): Icp at vctrl (vdd/2 by default) times the charge gain."""
    pump, vdd = fit["pump"], fit["corner"]["vdd"]
    vctrl = vdd / 2 if vctrl is None else vctrl
    return units * pump["unit_a"] * (1 + pump["slope_per_v"] * (vctrl - vdd / 2)) * pump["charge_gain"]


def unit_at(fit, rscale):
    """Pump unit current (A) with every resistor at rscale of nominal, at the corner's process, supply and
    temperature. The fit holds the current at both R ends and at the corner's own rscale. Between them Icp R
    is interpolated linearly in R, because the V/R reference holds it nearly flat. Outside them FitError."""
    pump, own = fit["pump"], fit["corner"]["rscale"]
    points = dict(zip(pump["rscale_ends"], pump["unit_a_ends"]))
    low, high = pump["rscale_ends"]
    if low < own < high and not any(math.isclose(own, r, rel_tol=1e-9) for r in points):
        points[own] = pump["unit_a"]
    for r, unit in points.items():
        if math.isclose(rscale, r, rel_tol=1e-9):
            return unit
    if not low < rscale < high:
        raise FitError(f"the fit has no pump current at R x{rscale:g}, outside its R ends {low:g} and {high:g}")
    found = sorted(points)
    return float(np.interp(rscale, found, [r * points[r] for r in found])) / rscale


# CASES
def cases(fit, spread=SPREAD):
    """Every loop case: mode, R and C factors, and the temperature of Kvco, with its element values.

    The factors are on the nominal R and C (4 kOhm, 80 pF, 1 pF), whatever the corner's own rscale and
    cscale, so the fit's values are first divided by them. The pump current at each R is the one measured
    with the pump's own resistors at that R (unit_at), with the corner's charge gain. The pump gain is in
    A/rad and the oscillator gain in rad/s/V."""
    corner = fit["corner"]
    found = []
    for (units, frequency), r_factor, c_factor, temp in itertools.product(
            MODES.items(), spread, spread, fit["ring"]["temps"]):
        r_share = r_factor / corner["rscale"]
        c_share = c_factor / corner["cscale"]
        found.append({
            "divide": units, "f_out_hz": frequency, "r_factor": r_factor, "c_factor": c_factor, "temp": temp,
            "kpd": pump_current(fit, units) * unit_at(fit, r_factor) / fit["pump"]["unit_a"] / (2 * math.pi),
            "kvco_hz_per_v": frequency * k1_at(fit, temp),
            "kv": 2 * math.pi * frequency * k1_at(fit, temp),
            "r": fit["filter"]["r_ohm"] * r_share,
            "c1": fit["filter"]["c1_f"] * c_share,
            "c2": fit["filter"]["c2_f"] * c_share,
        })
    return found


def label(case):
    return (f"{case['f_out_hz'] / 1e9:.1f} GHz, R x{case['r_factor']:g}, C x{case['c_factor']:g}, "
            f"Kvco at {case['temp']:g} C")


# TRANSFER FUNCTIONS
def pade(s, delay):
    """Second-order Pade all-pass of a delay."""
    a, b = delay / 2, delay ** 2 / 12
    return (1 - a * s + b * s * s) / (1 + a * s + b * s * s)


def impedance(s, r, c1, c2):
    """Filter impedance seen by the pump: R in series with C1, in parallel with C2."""
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def open_loop(case, frequencies, reference_hz=REFERENCE_HZ):
    s = 2j * math.pi * np.asarray(frequencies, float)
    return (case["kpd"] * impedance(s, case["r"], case["c1"], case["c2"]) * case["kv"] / s / case["divide"]
            * pade(s, 0.5 / reference_hz))


def closed_loop(case, frequencies, reference_hz=REFERENCE_HZ):
    """Jitter transfer from the reference to the output, over N."""
    gain = open_loop(case, frequencies, reference_hz)
    return gain / (1 + gain)


# READING A TRANSFER
def bandwidth_and_peaking(frequencies, magnitude):
    """Half-power frequency (Hz) and peaking (dB) of a low-pass magnitude that is 1 at the low end.
    The edge is interpolated in log frequency."""
    frequencies, magnitude = np.asarray(frequencies, float), np.asarray(magnitude, float)
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 3 \
            or not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequencies) <= 0):
        raise ngspice.SimulationError("the transfer must be finite values over rising frequencies")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300))
    if abs(level[0]) > 0.1:
        raise ngspice.SimulationError(f"the transfer reads {level[0]:+.2f} dB at {frequencies[0]:g} Hz, not 0 dB")
    half = 10 * np.log10(0.5)
    below = np.nonzero(level < half)[0]
    if below.size == 0:
        raise ngspice.SimulationError("the transfer never falls 3 dB inside the sweep")
    k = below[0]
    share = (half - level[k - 1]) / (level[k] - level[k - 1])
    edge = 10 ** (np.log10(frequencies[k - 1]) + share * np.log10(frequencies[k] / frequencies[k - 1]))
    return float(edge), float(max(level.max(), 0.0))


def worst(results):
    """Least and greatest bandwidth and greatest peaking over (case label, bandwidth Hz, peaking dB) rows."""
    if not results:
        raise ngspice.SimulationError("no loop cases")
    low = min(results, key=lambda row: row[1])
    high = max(results, key=lambda row: row[1])
    peak = max(results, key=lambda row: row[2])
    return {"bw_min_mhz": low[1] / 1e6, "bw_min_case": low[0],
            "bw_max_mhz": high[1] / 1e6, "bw_max_case": high[0],
            "peaking_db": peak[2], "peaking_case": peak[0]}


# DECK
LOOP_CELL = """.subckt pll_phase ref fb kpd=1 r=1 c1=1 c2=1 kv=1 ninv=1 cap=1 ind=1
* phase error and the PFD's sampling delay: out = 2 v(m1) - v(err) across a series RLC
Eerr err 0 ref fb 1
Rap err m1 1
Lap m1 m2 {ind}
Cap m2 0 {cap}
Eneg neg 0 err 0 -1
Edel del neg m1 0 2
* pump and filter
Gcp 0 vctrl del 0 {kpd}
Rf vctrl c1n {r}
C1 c1n 0 {c1}
C2 vctrl 0 {c2}
* oscillator and divider; the 1e15 Ohm paths only give the operating point a solution
Gvco 0 ph vctrl 0 {kv}
Cvco ph 0 1
Rdc1 vctrl 0 1e15
Rdc2 ph 0 1e15
Ediv fb 0 ph 0 {ninv}
.ends pll_phase
"""


def deck(loop_cases, reference_hz=REFERENCE_HZ, sweep=SWEEP):
    """AC deck with one loop instance a case, all driven from one reference phase source. The
    all-pass is 1 - 2as / (1 + as + bs^2), so a = R C and b = L C with R = 1 Ohm."""
    delay = 0.5 / reference_hz
    a, b = delay / 2, delay ** 2 / 12
    lines = [LOOP_CELL, "Vref ref 0 dc 0 ac 1"]
    for k, case in enumerate(loop_cases):
        lines.append(f"X{k} ref fb{k} pll_phase kpd={case['kpd']:.9e} r={case['r']:.9e} c1={case['c1']:.9e} "
                     f"c2={case['c2']:.9e} kv={case['kv']:.9e} ninv={1 / case['divide']:.9e} "
                     f"cap={a:.9e} ind={b / a:.9e}")
    start, stop, points = sweep
    vectors = " ".join(f"vm(fb{k})" for k in range(len(loop_cases)))
    lines += [".control", f"ac dec {points} {start:g} {stop:g}", f"wrdata loopgain.txt {vectors}", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(loop_cases, folder, reference_hz=REFERENCE_HZ, sweep=SWEEP):
    """Frequencies and one magnitude array a case, from one ngspice AC run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loopgain.txt").unlink(missing_ok=True)
    ngspice.run("loopgain", deck(loop_cases, reference_hz, sweep), folder, minutes=5, cells=False)
    frequencies, magnitudes = ngspice.read_table(folder / "loopgain.txt", len(loop_cases))
    return frequencies, magnitudes


def bandwidth(fit, folder, spread=SPREAD):
    """Least and greatest -3 dB bandwidth and the greatest peaking over every case, each with its case."""
    loop_cases = cases(checked(fit), spread)
    frequencies, magnitudes = simulate(loop_cases, folder)
    rows = []
    for case, magnitude in zip(loop_cases, magnitudes):
        edge, peaking = bandwidth_and_peaking(frequencies, magnitude)
        rows.append((label(case), edge, peaking))
    return worst(rows)


def main():
    import argparse
    import os
    import time

    parser = argparse.ArgumentParser()
    parser.add_argument("fit", help="fit JSON of one corner")
    parser.add_argument("--folder", default=os.environ.get("KOBRING_RUN", "build/loopgain"))
    arguments = parser.parse_args()
    clock = time.process_time()
    found = bandwidth(load(arguments.fit), arguments.folder)
    usage = os.times()
    for key in ("bw_min", "bw_max"):
        print(f"{key}_mhz = {found[key + '_mhz']:.3f}")
        print(f"  {key} case: {found[key + '_case']}")
    print(f"peaking_db = {found['peaking_db']:.3f}")
    print(f"  peaking case: {found['peaking_case']}")
    print(f"cpu_s = {time.process_time() - clock + usage.children_user + usage.children_system:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ngspice.SimulationError) as error:
        sys.exit(f"loopgain: {error}")
