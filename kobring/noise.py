"""Random-jitter estimate and reference spur of the loop from device noise, the ring's impulse
sensitivity and a corner's fit."""

import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kobring import loopgain, measure, ngspice  # noqa: E402

BAND = (1e5, 1e8)                 # integration limits, Hz
REFERENCE_DBC = -150.0            # assumed reference floor at 250 MHz, dBc/Hz
DIVIDER_DBC = -150.0              # assumed counter output floor at 250 MHz, dBc/Hz
BOLTZMANN = 1.380649e-23
NOISE_SWEEP = (1e4, 1e10, 10)     # .noise start, stop, points a decade
SOURCES = ("ring", "supply", "pump", "resistor", "reference", "divider")

# Pump mismatch over the fixed seeds of make pump-mismatch, which the spur carries at SPUR_SIGMAS of its spread
MISMATCH_RECORD = ROOT / "tests" / "cases" / "pump_mismatch.json"
MISMATCH_SOURCES = ("spice/kobring_bias.sp", "spice/kobring_pfd.sp", "spice/kobring_cp.sp", "benches/pump.py",
                    "benches/spacing.py")  # the netlists that the seeds draw on, and the benches that draw them
SPUR_SIGMAS = 3

# ISF transient
KICKS = 20
KICK_CYCLES = 4                   # planned cycles from one kick to the next
PLAN_SHARE = 0.95                 # of the band's fitted frequency, for which the kicks are planned
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
SETTLE_CYCLES = 2                 # edges this soon after a kick are left out of the fit
RELEASE = 0.3e-9
LEAD = 2e-9                       # release to the first kick
STEP_CYCLES = 14                  # cycles of the vring current step
STEP_SETTLE = 0.3e-9
BIAS_POINTS = 16
STEP_A = 40e-6                    # current step into vring for df/dI
STEPS = (2e-12, 1.5e-12)
TAP_INPUT = 4.6e-15               # buffer and tap inputs on each ring node
GOLDEN = (math.sqrt(5) - 1) / 2
HELD_LIMIT = 0.1                  # A, summed over the held nodes; above it the operating point ran away
NUDGES = (0.5e-3, 1e-3, 2e-3)     # V added to every held node of a point whose operating point ran away


class BudgetError(ValueError):
    pass


# SPECTRA
def integrate(frequencies, spectrum, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided spectrum from low to high. Between points the spectrum is taken as a power
    law, so a 1/f^2 slope is integrated exactly."""
    frequencies, spectrum = np.asarray(frequencies, float), np.asarray(spectrum, float)
    if frequencies.ndim != 1 or frequencies.shape != spectrum.shape or frequencies.size < 2:
        raise BudgetError("a spectrum needs equal arrays of two or more points")
    if not (np.all(np.isfinite(spectrum)) and np.all(spectrum > 0) and np.all(np.diff(frequencies) > 0)):
        raise BudgetError("a spectrum must be positive and finite over rising frequencies")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g}")
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(spectrum)))
    f1, f2, s1, s2 = grid[:-1], grid[1:], values[:-1], values[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    flat = np.abs(slope + 1) < 1e-9
    power = np.where(flat, s1 * f1 * np.log(f2 / f1),
                     s1 * f1 / np.where(flat, 1, slope + 1) * ((f2 / f1) ** np.where(flat, 0, slope + 1) - 1))
    return float(power.sum())


def jitter(phase_variance, carrier_hz):
    """rms jitter (s) of a phase variance (rad^2) on a carrier."""
    return math.sqrt(phase_variance) / (2 * math.pi * carrier_hz)


def floor_spectrum(dbc, frequencies):
    """One-sided phase spectrum (rad^2/Hz) of a flat SSB floor in dBc/Hz."""
    return np.full(np.shape(frequencies), 2 * 10 ** (dbc / 10))


# IMPULSE SENSITIVITY
def kick_shifts(edges, reference, kicks, settle=SETTLE_CYCLES):
    """Time advance (s) that each kick gives the kicked ring against its unkicked twin, the period and
    the kicks' phases.

    edges and reference hold the rising crossings of the two rings in order, edge for edge. Their
    difference is flat between kicks whatever the rings' common drift, and each kick's advance is the
    step in its mean across the kick. Edges within `settle` periods after a kick are left out, because
    the ring's amplitude is still recovering there. A kick's phase is its delay after the last rising
    edge of the kicked ring, over the period."""
    edges, reference, kicks = (np.asarray(values, float) for values in (edges, reference, kicks))
    if edges.ndim != 1 or edges.shape != reference.shape or edges.size < 8:
        raise measure.MeasureError("the kick fit needs eight or more edges of each ring, edge for edge")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(reference) <= 0) or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("edges and kicks must be in time order")
    period = float(np.median(np.diff(reference)))
    for times in (edges, reference):
        if np.any(np.diff(times) > 1.5 * period) or np.any(np.diff(times) < 0.5 * period):
            raise measure.MeasureError("an edge is missing or doubled")
    if np.any(np.abs(edges - reference) > period / 4):
        raise measure.MeasureError("the rings' edges do not pair up")
    if kicks.size == 0 or kicks[0] <= edges[0] + period or kicks[-1] >= edges[-1] - (settle + 2) * period:
        raise measure.MeasureError("every kick must have edges of the ring before and after it")
    if np.any(np.diff(kicks) < (settle + 2) * period):
        raise measure.MeasureError("the kicks are too close together to be told apart")
    lead = edges - reference
    bounds = np.concatenate([[edges[0] - period], kicks, [edges[-1] + period]])
    means = []
    for k in range(bounds.size - 1):
        # an edge that a kick moves across the kick's own time would be counted on the wrong side
        kept = (edges > bounds[k] + settle * period) & (edges < bounds[k + 1] - 0.1 * period)
        if not np.any(kept):
            raise measure.MeasureError(f"no settled edge between kicks {k - 1} and {k}")
        means.append(lead[kept].mean())
    last = np.searchsorted(edges, kicks) - 1
    return -np.diff(means), period, (kicks - edges[last]) / period


def sensitivity(edges, reference, kicks, charge, settle=SETTLE_CYCLES):
    """Phases (share of a period) and phase change a coulomb (rad/C) of every kick, sorted by phase."""
    shifts, period, phases = kick_shifts(edges, reference, kicks, settle)
    order = np.argsort(phases)
    return phases[order], (2 * math.pi * shifts / period / charge)[order], period


def periodic(phases, values, at):
    """Linear interpolation of a function of phase (share of a period) around the cycle."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    return np.interp(np.mod(at, 1.0), np.concatenate([phases - 1, phases, phases + 1]),
                     np.tile(values, 3))


def ring_spectrum(frequencies, isf, currents, nodes):
    """Phase spectrum (rad^2/Hz) from device noise at the ring's nodes. isf holds the sensitivity (rad/C)
    at each bias point and currents the node's noise current spectrum there (A^2/Hz, one row a bias point,
    over frequencies). The spectrum's floor is taken as the white part, which every harmonic of the ISF
    folds down. What lies above it is flicker, which only the ISF's mean turns into phase noise."""
    isf, currents = np.asarray(isf, float), np.asarray(currents, float)
    white = currents.min(axis=1)
    flicker = np.clip(currents - white[:, None], 0, None)
    spectral = np.mean(isf ** 2 * white) + np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * spectral / (2 * math.pi * np.asarray(frequencies, float)) ** 2


# DECKS
def band_frequencies(fit):
    """Every band's fitted frequency at vdd/2 and the corner's temperature."""
    ring = fit["ring"]
    bands = ring["band_hz"]
    if not isinstance(bands, list) or len(bands) != 16:
        raise loopgain.FitError("ring.band_hz must hold 16 numbers")
    scales = loopgain._numbers(ring["scale"], 3, "ring.scale", True)
    scale = float(np.polyval(np.polyfit(ring["temps"], scales, 2), fit["corner"]["temp"]))
    return [loopgain._number(value, "ring.band_hz", True) * scale for value in bands]


def band_for(fit, frequency):
    """The band nearest a frequency at vdd/2 and the corner's temperature."""
    return int(np.argmin([abs(value - frequency) for value in band_frequencies(fit)]))


def kick_times(period):
    """Kick centres, stepped by a golden share of a period so that their phases spread over the cycle
    whatever the ring's exact frequency."""
    return np.array([RELEASE + LEAD + k * (KICK_CYCLES + GOLDEN) * period for k in range(KICKS)])


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def step_start(kicks, period):
    return kicks[-1] + (KICK_CYCLES + 1) * period


def supply_gain(edges, reference, start, current, settle=STEP_SETTLE):
    """Relative frequency change an ampere (1/A) of the kicked ring, from the slope of its lead over the
    twin after a current step into its vring at start."""
    edges, reference = np.asarray(edges, float), np.asarray(reference, float)
    if edges.shape != reference.shape or current == 0:
        raise measure.MeasureError("the gain needs both rings' edges, edge for edge, and a current step")
    kept = edges > start + settle
    if kept.sum() < 4:
        raise measure.MeasureError("fewer than four edges after the current step")
    period = float(np.median(np.diff(reference)))
    slope = np.polyfit(np.arange(kept.sum()), (edges - reference)[kept], 1)[0]
    gain = -slope / period / current
    if not gain > 0:
        raise measure.MeasureError("the ring did not speed up with the current step")
    return float(gain)


def node_loads():
    """The buffer and tap inputs as a capacitor on each node, because their transistors would cost more
    time than the ring's own."""
    return "".join(f"Cinput{k} n{k} 0 {TAP_INPUT:g}\n" for k in range(8))


def twin(name, body):
    return f".subckt {name} {' '.join(NODES)}\n{body}.ends {name}\n"


NODES = ("n0", "n4", "n1", "n2", "n3", "n5", "n6", "n7", "vring")


def isf_deck(vdd, band, period, step):
    """Two copies of the ring deck in one transient. The first takes the kicks on n0 and then a current
    step into vring, the second runs untouched, so that the drift of their common start-up cancels."""
    import ring

    kicks = kick_times(period)
    begin = step_start(kicks, period)
    stop = begin + STEP_CYCLES * period
    bands = [f"{vdd * bit:g}" for bit in ring.bits(band)]
    inject = f"pwl(0 0 {begin:.6e} 0 {begin + 20e-12:.6e} {STEP_A:g})"
    pd_source = f"pwl(0 0 30p 0 50p {vdd:g} {RELEASE:.3g} {vdd:g} {RELEASE + 20e-12:.3g} 0)"
    kicked = ring.circuit(bands, ring.TRIM_MID, f"{vdd / 2:g}", pd_source=pd_source, inject=inject, loads=False)
    kicked += f"Ikick 0 n0 {kick_source(kicks)}\n" + node_loads()
    untouched = ring.circuit(bands, ring.TRIM_MID, f"{vdd / 2:g}", pd_source=pd_source, loads=False) + node_loads()
    body = twin("ring_kicked", kicked) + twin("ring_twin", untouched)
    body += "Xkicked " + " ".join(NODES) + " ring_kicked\n"
    body += "Xtwin " + " ".join(f"t_{node}" for node in NODES) + " ring_twin\n"
    body += (f".options method=trap rshunt=1e9\n.control\ntran {step:.3g} {stop:.6e} 0 {step:.3g}\n"
             f"wrdata isf.txt " + " ".join(f"v({node})" for node in NODES) + " v(t_n0) v(t_n4)\n.endc\n")
    return body, kicks, begin




def noise_deck(vdd, band, points, indices=None):
    """.noise at each bias point with every ring node and vring held at its sampled voltage. The current
    of the source that holds n0 gives the node's noise and that of vring the supply's. Each point's
    operating point is taken first and the sum of the held currents is echoed as held_INDEX."""
    import ring

    indices = list(range(len(points))) if indices is None else list(indices)
    bands = [f"{vdd * bit:g}" for bit in ring.bits(band)]
    body = ring.circuit(bands, ring.TRIM_MID, f"{vdd / 2:g}", loads=False)

    # vctrl is grounded for AC, because the source resistor of the ring's deck is not the loop
    # filter's and the filter's own noise is counted apart
    body += "Cquiet vctrl 0 1\n"
    body += "".join(f"Vhold_{node} {node} 0 dc {points[0][k]:.6f} ac 1\n" for k, node in enumerate(NODES))
    body += "Hsense_n0 sense_n0 0 Vhold_n0 1\nHsense_vring sense_vring 0 Vhold_vring 1\n"
    start, stop, density = NOISE_SWEEP
    # Newton from zero never converged at a bias point and cost a fifth of the run before gmin stepping took
    # over, so noopiter goes straight to stepping. The spectra agreed with those of the default to 1e-7 at tt.
    lines = [".options rshunt=1e9 noopiter", ".control"]
    held = " + ".join(f"abs(i(Vhold_{node}))" for node in NODES)
    plot = 1
    for index, point in zip(indices, points):
        lines += [f"alter Vhold_{node} dc = {point[k]:.6f}" for k, node in enumerate(NODES)]
        lines += ["op", f"let held = {held}", f'echo "held_{index} = $&held"']
        for sensed in ("n0", "vring"):
            lines += [f"noise v(sense_{sensed}) Vhold_{sensed} dec {density} {start:g} {stop:g}",
                      f"setplot noise{plot}", f"wrdata noise_{sensed}_{index}.txt onoise_spectrum"]
            plot += 2
    lines.append(".endc")
    return body + "\n".join(lines) + "\n"


def runaway_points(log, indices):
    """Indices whose held currents sum above HELD_LIMIT or were not echoed. At a few bias points the kit's
    self-heating nodes run away in the operating point (held currents of 1e8 A and more at ff), while a
    point 0.5 mV away converges normally."""
    found = {int(index): float(value) for index, value in re.findall(r"^held_(\d+) = (\S+)\s*$", log, re.M)}
    return [index for index in indices if not found.get(index, math.inf) <= HELD_LIMIT]


def ring_noise(cells, vdd, band, points, folder):
    """Run noise_deck, and again for each point whose operating point ran away, with every held node moved by
    each of NUDGES in turn. Returns the points as used and the moved indices."""
    sampled = [list(point) for point in points]
    points = [list(point) for point in points]
    log = ngspice.run("ring_noise", cells + noise_deck(vdd, band, points), folder, minutes=20, cells=False)
    failed = runaway_points(log, range(len(points)))
    moved = list(failed)
    for nudge in NUDGES:
        if not failed:
            break
        for index in failed:
            points[index] = [value + nudge for value in sampled[index]]
        log = ngspice.run("ring_noise_again", cells + noise_deck(vdd, band, [points[index] for index in failed], failed),
                          folder, minutes=20, cells=False)
        failed = runaway_points(log, failed)
    if failed:
        raise ngspice.SimulationError(f"the operating point ran away at bias points {failed} after every nudge")
    return points, moved


def pump_deck(vdd):
    """.noise of the pump's output current with up and down both on, vctrl held at vdd/2."""
    start, stop, density = NOISE_SWEEP
    return f"""Vsupply vdd 0 {vdd:g}
Vpd pd 0 0
Vhigh high 0 {vdd:g}
Vhold vctrl 0 dc {vdd / 2:g} ac 1
Hsense sense 0 Vhold 1
Xbias pd nbias pbias icp_ref vdd 0 kobring_bias
Xcp high 0 high 0 high 0 high 0 0 high vctrl icp_ref vdd 0 kobring_cp
Cw_icp icp_ref 0 {{cwire}}
.options rshunt=1e9
.control
noise v(sense) Vhold dec {density} {start:g} {stop:g}
setplot noise1
wrdata noise_pump.txt onoise_spectrum
.endc
"""


def read_spectrum(path):
    frequencies, (amplitude,) = ngspice.read_table(path, 1)
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise ngspice.SimulationError(f"{path} holds a noise spectrum that is not positive")
    return frequencies, amplitude ** 2


# TRANSISTOR RUNS
def noise_cells():
    # parallel copies of a device run as one device with m, which gives the same currents, charges and
    # noise (the .noise spectra of both netlists agreed to 1e-7 at tt)
    return f".include {ngspice.merged_cells('cells_merged_noise.spice')}\n"


def ring_sources(fit, folder):
    """The ring's sources: its ISF from one transient with charge kicks and the noise at its bias points."""
    fit = loopgain.checked(fit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, _ = ngspice.corner()
    target = loopgain.MODES[max(loopgain.MODES)]
    band = band_for(fit, target)
    planned = PLAN_SHARE * band_frequencies(fit)[band]
    cells = noise_cells()
    clock = os.times()

    # ISF transient
    def isf_run(step):
        body, kicks, begin = isf_deck(vdd, band, 1 / planned, step)
        ngspice.run("isf", cells + body, folder, minutes=20, cells=False)
        return kicks, begin

    kicks, begin = ngspice.with_shorter_steps(STEPS, isf_run, "isf")
    time_axis, waves = ngspice.read_table(folder / "isf.txt", len(NODES) + 2)
    edges = measure.crossings(time_axis, waves[0] - waves[1], 0.0, "rise")
    reference = measure.crossings(time_axis, waves[-2] - waves[-1], 0.0, "rise")
    edges, reference = edges[edges > RELEASE + LEAD / 2], reference[reference > RELEASE + LEAD / 2]
    count = min(edges.size, reference.size)
    edges, reference = edges[:count], reference[:count]
    before = edges < begin
    phases, isf, period = sensitivity(edges[before], reference[before], kicks, KICK_CHARGE)
    gain = supply_gain(edges, reference, begin, STEP_A)
    transient_cpu = os.times()

    # bias points over the cycle before the first kick
    before = edges[edges < kicks[0] - period]
    first = before[-2]
    moments = first + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    points = [[float(np.interp(moment, time_axis, wave)) for wave in waves[:len(NODES)]] for moment in moments]
    points, moved = ring_noise(cells, vdd, band, points, folder)
    node_noise, supply_noise = [], []
    for index in range(BIAS_POINTS):
        noise_frequencies, spectrum = read_spectrum(folder / f"noise_n0_{index}.txt")
        node_noise.append(spectrum)
        supply_noise.append(read_spectrum(folder / f"noise_vring_{index}.txt")[1])
    finished = os.times()

    return {
        "band": band, "ring_hz": 1 / period, "kick_charge_c": KICK_CHARGE,
        "isf_phase": list(phases), "isf_rad_per_c": list(isf),
        "bias_phase": list(np.arange(BIAS_POINTS) / BIAS_POINTS),
        "supply_gain_per_a": gain,
        "frequencies_hz": list(noise_frequencies),
        "node_noise_a2_hz": [list(row) for row in node_noise],
        "supply_noise_a2_hz": [list(row) for row in supply_noise],
        "cpu_s": {"isf_transient": spent(clock, transient_cpu), "noise": spent(transient_cpu, finished)},
        "moved_points": moved,
    }


def pump_sources(folder, frequencies):
    """The pump's output current noise, on the ring's sweep of frequencies."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, _ = ngspice.corner()
    ngspice.run("pump_noise", noise_cells() + pump_deck(vdd), folder, minutes=10, cells=False)
    pump_frequencies, pump_noise = read_spectrum(folder / "noise_pump.txt")
    if not np.allclose(pump_frequencies, frequencies):
        raise ngspice.SimulationError("the pump and ring noise sweeps differ")
    return {"pump_noise_a2_hz": list(pump_noise)}


def spent(begin, end):
    return end.children_user + end.children_system - begin.children_user - begin.children_system


def checked_sources(sources):
    try:
        frequencies = np.asarray(sources["frequencies_hz"], float)
        shapes = {"node_noise_a2_hz": (BIAS_POINTS, frequencies.size),
                  "supply_noise_a2_hz": (BIAS_POINTS, frequencies.size),
                  "pump_noise_a2_hz": (frequencies.size,)}
        for key, shape in shapes.items():
            values = np.asarray(sources[key], float)
            if values.shape != shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise BudgetError(f"{key} must be positive numbers of shape {shape}")
        isf = np.asarray(sources["isf_rad_per_c"], float)
        if isf.size < 8 or isf.shape != np.asarray(sources["isf_phase"], float).shape or not np.all(np.isfinite(isf)):
            raise BudgetError("the ISF needs eight or more finite points with their phases")
        for key in ("ring_hz", "supply_gain_per_a"):
            if not float(sources[key]) > 0:
                raise BudgetError(f"{key} must be positive")
    except (KeyError, TypeError) as error:
        raise BudgetError(f"the noise sources lack {error}") from None
    return sources


# BUDGET
def spectra(fit, sources, units, frequencies):
    """Output phase spectrum (rad^2/Hz) of every source in one mode, at the corner's temperature with the
    fit's own R and C."""
    carrier = loopgain.MODES[units]
    case = next(case for case in loopgain.cases(fit, spread=(1.0,)) if case["divide"] == units)
    temp = float(fit["corner"]["temp"])
    case["kv"] = 2 * math.pi * carrier * loopgain.k1_at(fit, temp)
    s = 2j * math.pi * frequencies
    open_loop = loopgain.open_loop(case, frequencies)
    error = 1 / (1 + open_loop)
    through = open_loop / (1 + open_loop)
    to_phase = case["kv"] / s * error            # vctrl to output phase, closed loop
    impedance = loopgain.impedance(s, case["r"], case["c1"], case["c2"])
    noise_frequencies = np.asarray(sources["frequencies_hz"], float)

    def on_grid(values):
        return np.exp(np.interp(np.log(frequencies), np.log(noise_frequencies), np.log(np.asarray(values, float))))

    # free-running ring, referred from the run's frequency to the mode's
    scale = (carrier / sources["ring_hz"]) ** 2
    isf = periodic(sources["isf_phase"], sources["isf_rad_per_c"], np.asarray(sources["bias_phase"]))
    node = np.array([on_grid(row) for row in sources["node_noise_a2_hz"]])
    ring = ring_spectrum(frequencies, isf, node, nodes=8) * scale
    supply = on_grid(np.mean(sources["supply_noise_a2_hz"], axis=0))
    supply = (sources["ring_hz"] * sources["supply_gain_per_a"]) ** 2 * supply / frequencies ** 2 * scale

    # pump on for the reset pulse and the static offset, once a reference cycle
    share = (fit["pfd"]["reset_s"] + abs(fit["pump"]["offset_s"])) * loopgain.REFERENCE_HZ
    pump = share * on_grid(sources["pump_noise_a2_hz"]) * np.abs(impedance * to_phase) ** 2
    resistor = (4 * BOLTZMANN * (temp + 273.15) * case["r"]
                * np.abs(impedance / (case["r"] + 1 / (s * case["c1"])) * to_phase) ** 2)
    gain = units ** 2 * np.abs(through) ** 2
    return {"ring": ring * np.abs(error) ** 2, "supply": supply * np.abs(error) ** 2, "pump": pump,
            "resistor": resistor, "reference": floor_spectrum(REFERENCE_DBC, frequencies) * gain,
            "divider": floor_spectrum(DIVIDER_DBC, frequencies) * gain}


def spur(fit, units, mismatch=None):
    """Reference spur (dBc) from the pump's mismatch during the reset pulse. In lock the net charge of a
    cycle is zero, so the weaker side stays on longer by the mismatch's share of the pulse. The
    fundamental of that current reaches vctrl through the filter and frequency-modulates the ring.
    mismatch is up over down less 1; the fit's own, of the nominal devices, unless given."""
    case = next(case for case in loopgain.cases(fit, spread=(1.0,)) if case["divide"] == units)
    current = case["kpd"] * 2 * math.pi
    mismatch = fit["pump"]["mismatch"] if mismatch is None else mismatch
    reset = fit["pfd"]["reset_s"]
    strong, weak = current * (1 + abs(mismatch) / 2), current * (1 - abs(mismatch) / 2)
    extra = reset * (strong - weak) / weak
    omega = 2 * math.pi * loopgain.REFERENCE_HZ
    # -weak for extra, then strong - weak for the reset pulse, once a period
    fundamental = 2 * loopgain.REFERENCE_HZ * (
        -weak * (1 - np.exp(-1j * omega * extra)) / (1j * omega)
        + (strong - weak) * (np.exp(-1j * omega * extra) - np.exp(-1j * omega * (extra + reset))) / (1j * omega))
    ripple = abs(fundamental) * abs(loopgain.impedance(1j * omega, case["r"], case["c1"], case["c2"]))
    if ripple == 0:
        return -math.inf, 0.0
    kvco = loopgain.MODES[units] * loopgain.k1_at(fit, float(fit["corner"]["temp"]))
    return 20 * math.log10(kvco * ripple / (2 * loopgain.REFERENCE_HZ)), ripple


def mismatch_digest(root=ROOT):
    """SHA-256 of the files that a mismatch record depends on, each with its name."""
    digest = hashlib.sha256()
    for name in MISMATCH_SOURCES:
        digest.update(name.encode() + b"\0" + (Path(root) / name).read_bytes() + b"\0")
    return digest.hexdigest()


def seeded_mismatch(fit, record, digest):
    """The spur's mismatch at the fit's corner: the fit's own mismatch, away from zero by SPUR_SIGMAS standard
    deviations of the seeds' mismatch at vmid in a record of make pump-mismatch. The record must come from the
    netlists and benches that digest names and from the fit's corner. Returns (mismatch, corner entry)."""
    if record.get("digest") != digest:
        raise measure.MeasureError("the pump mismatch record is stale: its digest is not that of the pump, PFD "
                                   "and bias netlists and benches now; run make pump-mismatch")
    corner = fit["corner"]
    entry = record.get("corners", {}).get(corner["process"])
    if entry is None:
        raise measure.MeasureError(f"the pump mismatch record has no run at {corner['process']}")
    for key in ("vdd", "temp", "rscale", "cscale"):
        if not math.isclose(float(entry["at"][key]), float(corner[key]), rel_tol=1e-9, abs_tol=1e-12):
            raise measure.MeasureError(f"the pump mismatch record at {corner['process']} has {key} "
                                       f"{entry['at'][key]}, not the fit's {corner[key]}")
    sigma = float(entry["mismatch_vmid_sigma_pct"]) / 100
    if not math.isfinite(sigma) or sigma < 0 or int(entry["samples"]) - int(entry["seeds_failed"]) < 2:
        raise measure.MeasureError(f"the pump mismatch record at {corner['process']} has no usable spread")
    nominal = float(fit["pump"]["mismatch"])
    return math.copysign(abs(nominal) + SPUR_SIGMAS * sigma, nominal), entry


def budget(fit, folder, sources=None, record=None):
    """rj_ps of the worst mode, each source's share of its variance, and spur_dbc of the worst mode.
    The ring and pump sources come from transistor runs in folder unless sources are given, and the ring's from
    the fit when it carries them (the fit bench's noise part). With a mismatch
    record (read_record) spur_dbc carries the seeds' mismatch, and spur_nominal_dbc is that of the nominal
    devices."""
    fit = loopgain.checked(fit)
    if sources is None:
        ring = fit["noise"] if "noise" in fit else ring_sources(fit, folder)
        sources = ring | pump_sources(folder, ring["frequencies_hz"])
    checked_sources(sources)
    frequencies = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 601)
    modes = {}
    for units, carrier in loopgain.MODES.items():
        parts = {name: integrate(frequencies, spectrum) for name, spectrum in spectra(fit, sources, units,
                                                                                      frequencies).items()}
        total = sum(parts.values())
        modes[units] = (jitter(total, carrier), {name: value / total for name, value in parts.items()})
    worst_mode = max(modes, key=lambda units: modes[units][0])
    nominal = max(spur(fit, units)[0] for units in loopgain.MODES)
    mismatch, entry = (None, None) if record is None else seeded_mismatch(fit, *record)
    spurs = {units: spur(fit, units, mismatch)[0] for units in loopgain.MODES}
    spur_mode = max(spurs, key=spurs.get)
    return {"rj_ps": modes[worst_mode][0] * 1e12, "rj_mode_ghz": loopgain.MODES[worst_mode] / 1e9,
            "shares": modes[worst_mode][1],
            "rj_ps_by_mode": {loopgain.MODES[units] / 1e9: value[0] * 1e12 for units, value in modes.items()},
            "spur_dbc": spurs[spur_mode], "spur_mode_ghz": loopgain.MODES[spur_mode] / 1e9,
            "spur_nominal_dbc": nominal, "spur_mismatch": mismatch, "spur_record": entry, "sources": sources}


def read_record(path=MISMATCH_RECORD, root=ROOT):
    """(record, digest now) for budget; a missing or unreadable record fails."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"the pump mismatch record {path} cannot be read: {error}") from error
    if not isinstance(record, dict):
        raise measure.MeasureError(f"the pump mismatch record {path} is not a table")
    return record, mismatch_digest(root)


def plot(fit, sources, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 301)
    parts = spectra(fit, sources, 20, frequencies)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    styles = {"reference": ":", "divider": "-."}
    axes.semilogx(frequencies, 10 * np.log10(sum(parts.values()) / 2), color="0.6", linewidth=4, label="total")
    for name, spectrum in parts.items():
        axes.semilogx(frequencies, 10 * np.log10(spectrum / 2), styles.get(name, "-"), label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("fit", help="fit JSON of one corner")
    parser.add_argument("--folder", default=os.environ.get("KOBRING_RUN", "build/noise"))
    parser.add_argument("--sources", help="noise sources JSON of an earlier run, in place of the transistor runs")
    parser.add_argument("--plot", help="phase-noise plot of the 5.0 GHz mode")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    clock = time.process_time()
    fit = loopgain.load(arguments.fit)
    sources = json.loads(Path(arguments.sources).read_text()) if arguments.sources else None
    found = budget(fit, arguments.folder, sources)
    if sources is None:
        (Path(arguments.folder) / "noise_sources.json").write_text(json.dumps(found["sources"]))
    print(f"rj_ps = {found['rj_ps']:.3f}")
    print(f"  worst mode {found['rj_mode_ghz']:.1f} GHz; by mode " + ", ".join(
        f"{mode:.1f} GHz {value:.3f} ps" for mode, value in found["rj_ps_by_mode"].items()))
    for name in SOURCES:
        print(f"  share of {name}: {100 * found['shares'][name]:.1f}%")
    print(f"spur_dbc = {found['spur_dbc']:.1f}")
    print(f"  spur mode {found['spur_mode_ghz']:.1f} GHz")
    used = found["sources"]
    if used.get("moved_points"):
        print(f"  bias points {used['moved_points']} moved after their operating points ran away")
    print(f"  ring run: band {used['band']}, {used['ring_hz'] / 1e9:.4f} GHz, df/dI "
          f"{100 * used['supply_gain_per_a'] * 1e-6:.4f} %/uA, transient {used['cpu_s']['isf_transient']:.0f} s, "
          f"noise {used['cpu_s']['noise']:.0f} s CPU")
    if arguments.plot:
        plot(fit, used, arguments.plot, arguments.title)
    usage = os.times()
    print(f"cpu_s = {time.process_time() - clock + usage.children_user + usage.children_system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loopgain.FitError, BudgetError, ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
