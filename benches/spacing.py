"""Adjacent phase spacing at 5.0 GHz over a mismatch run of the ring, its buffers and its taps."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobring import measure, ngspice  # noqa: E402

TARGET = 5.0e9
SIGMA_VT = 0.015
PHASES = 8
BLOCKS = ("bias", "ring", "band", "trim", "obuf", "tap")
WINDOW = (0.35, 0.65)          # control window, share of vdd
BANDS = 16
RELEASE = 50e-12               # end of the ring's pd pulse
PERIOD_SPREAD = 2.6            # period of band 0 over band 15 at vmid, nominal ring at ss and 125 C
RUNS = 8                       # runs that may go into placing one seed
MOVES = 2                      # band moves of a seed past its predicted band

# Lane load: 20 fF and one inverter with the drive of four INVx2_ASAP7_75t_R, on its own supply
LANE_LOAD = """C{name} {node} 0 {{20e-15*cscale}}
Cw{name} {node} 0 {{cwire}}
N{name}_n {name}_y {node} 0 0 nmos_rvt l=20n nfin=24
N{name}_p {name}_y {node} {supply} {supply} pmos_rvt l=20n nfin=24
C{name}_y {name}_y 0 {{cwire}}"""

# Divide-by-two clock input seen by each tap
TAP_LOAD = """C{name} {node} 0 {{3e-15*cscale}}
Cw{name} {node} 0 {{cwire}}"""


# MEASUREMENTS

def lateness(reference, edges, period):
    """For each reference time, the delay to the first edge at or after it. Every one must lie within a period."""
    reference, edges = np.asarray(reference, float), np.sort(np.asarray(edges, float))
    if reference.size == 0:
        raise measure.MeasureError("no reference edges")
    index = np.searchsorted(edges, reference)
    if np.any(index >= edges.size):
        raise measure.MeasureError("a reference edge has no later edge")
    delay = edges[index] - reference
    if np.any(delay >= period):
        raise measure.MeasureError("an edge is missing: a delay reaches a whole period")
    return delay


def duty(time, value, level, start=0.0):
    """Share of time above level, over the whole cycles between the first and last rising crossings after start."""
    rising = measure.crossings(time, value, level)
    falling = measure.crossings(time, value, level, "fall")
    rising = rising[rising >= start]
    if rising.size < 2:
        raise measure.MeasureError("fewer than two rising edges: no whole cycle")
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    if falling.size != rising.size - 1:
        raise measure.MeasureError(f"{rising.size - 1} cycles hold {falling.size} falling edges")
    return float((falling - rising[:-1]).sum() / (rising[-1] - rising[0]))


def charge_capacitance(time, current, edges, period, swing):
    """Mean charge drawn over a half period centred on each edge, divided by the swing."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("time and current must be equal arrays of finite values")
    edges = np.asarray(edges, float)
    if edges.size == 0 or swing == 0:
        raise measure.MeasureError("no edges or no swing")
    charges = []
    for edge in edges:
        if edge - period / 4 < time[0] or edge + period / 4 > time[-1]:
            raise measure.MeasureError("an edge lies too close to the end of the record")
        grid = np.linspace(edge - period / 4, edge + period / 4, 201)
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return float(np.mean(charges) / swing)


def spacings(edges, period):
    """Mean spacing from phase k to phase k+1 (phase 7 to the next edge of phase 0).

    edges holds the rising-edge times of every phase in order. Each edge of phase 0 that has a full set of
    later phases within one period starts a cycle, and the spacings are averaged over those cycles.
    """
    if len(edges) != PHASES:
        raise measure.MeasureError(f"{len(edges)} phases, not {PHASES}")
    edges = [np.sort(np.asarray(phase, float)) for phase in edges]
    cycles = []
    for start in edges[0]:
        times = [start]
        for phase in edges[1:] + [edges[0]]:
            later = phase[phase > times[-1]]
            if later.size == 0:
                break
            times.append(later[0])
        if len(times) == PHASES + 1:
            steps = np.diff(times)
            if np.all(steps < period / 2):
                cycles.append(steps)
            elif cycles:
                raise measure.MeasureError("a phase is out of order or has lost an edge")
    if not cycles:
        raise measure.MeasureError("no cycle holds the eight phases in order")
    return np.mean(cycles, axis=0)


def worst_departure(values, target):
    """Index and value of the spacing farthest from target (signed)."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no spacings, or one without a value")
    index = int(np.argmax(np.abs(values - target)))
    return index, float(values[index] - target)


def drift(edges):
    """Frequency over the second half of the edges' span against the first half, less one.

    Both halves hold the same whole number of periods; with an odd count the middle period is left out."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("drift needs three or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must rise")
    half = (edges.size - 1) // 2
    first = half / (edges[half] - edges[0])
    second = half / (edges[-1] - edges[-1 - half])
    return float(second / first - 1)


# NETLIST WITH MISMATCH

def read_cells(path, cells=None, seen=None):
    """Subcircuits defined in a netlist and the files it includes, as name -> (port line, body lines)."""
    cells = {} if cells is None else cells
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return cells
    seen.add(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include" and current is None:
            included = Path(words[1].strip("'\""))
            if included.suffix in (".sp", ".spice", ".cir") and ".pm" not in included.suffixes:
                read_cells(included if included.is_absolute() else path.parent / included, cells, seen)
        elif keyword == ".subckt":
            current = words[1]
            cells[current] = (line, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def instance_target(words, cells):
    """The subcircuit that an X line instantiates."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names and names[-1] in cells else None


def uniquify(cell, tag, cells, offsets, definitions):
    """Write a copy of cell named cell__tag whose every device carries the next offset, and return its name."""
    header, body = cells[cell]
    name = f"{cell}__{tag}"
    lines = [header.replace(cell, name, 1)]
    for line in body:
        words = line.split()
        if words[0][0] in "Nn":
            line = f"{line} delvtrand={next(offsets):.6g}"
        elif words[0][0] in "Xx":
            target = instance_target(words, cells)
            if target:
                child = uniquify(target, f"{tag}_{words[0]}", cells, offsets, definitions)
                line = " ".join(child if word == target else word for word in words)
        lines.append(line)
    definitions.append("\n".join(lines + [".ends"]))
    return name


def device_count(cell, cells):
    total = 0
    for line in cells[cell][1]:
        words = line.split()
        if words[0][0] in "Nn":
            total += 1
        elif words[0][0] in "Xx" and instance_target(words, cells):
            total += device_count(instance_target(words, cells), cells)
    return total


# TESTBENCH

class Ring:
    """The ring, its band bank, trim, bias, buffers and taps, with one seed's offsets on every device."""

    def __init__(self, cells, seed, sigma, band, trim, blocks=BLOCKS):
        draws = np.random.default_rng(seed).normal(0.0, sigma, 100000)
        offsets = iter(draws)
        self.definitions = []
        self.name = {}
        placed = [(block, block, "0") for block in ("bias", "ring", "band", "trim")]
        for k in range(PHASES):
            placed += [("obuf", f"obuf{k}", str(k)), ("tap", f"tap{k}", str(k))]
        for block, label, tag in placed:
            first = len(self.definitions)
            self.name[label] = uniquify(f"kobring_{block}", tag, cells, offsets, self.definitions)

            # A block left out of the run keeps its draws but loses them here, so a seed means the same
            # offsets whichever blocks carry them.
            if block not in blocks:
                for index in range(first, len(self.definitions)):
                    self.definitions[index] = re.sub(r"delvtrand=\S+", "delvtrand=0", self.definitions[index])
        self.band, self.trim = band, trim

    def deck(self, name, vctrl, lead, cycles, step=None):
        """Transient from the operating point, with the ring's pd pulsed high and released at RELEASE.
        The phase outputs are written from shortly before the end of the lead on."""
        period = 1 / TARGET
        therm = self.trim >> 5
        lines = self.definitions + [
            "* SUPPLIES AND CONTROLS",
            "Vdd vdd 0 {vdd}",
            "Vlane vlane 0 {vdd}",
            "Vbias_pd bias_pd 0 0",
            f"Vring_pd ring_pd 0 PWL(0 0 10p 0 25p {{vdd}} {RELEASE - 15e-12:.3g} {{vdd}} {RELEASE:.3g} 0)",
            f"Vctrl ctrl_src 0 {vctrl:.6f}",
            "Rctrl ctrl_src vctrl {5e3*rscale}",
            "Cctrl vctrl 0 {1e-12*cscale}",
        ]
        lines += [f"Vband{bit} band{bit} 0 {{{'vdd' if self.band >> bit & 1 else 0}}}" for bit in range(4)]
        lines += [f"Vtherm{k} therm{k} 0 {{{'vdd' if k < therm else 0}}}" for k in range(31)]
        lines += [f"Vbin{bit} bin{bit} 0 {{{'vdd' if self.trim >> bit & 1 else 0}}}" for bit in range(5)]
        nodes = " ".join(f"n{k}" for k in range(PHASES))
        therms = " ".join(f"therm{k}" for k in range(30, -1, -1))
        lines += [
            "* OSCILLATOR",
            f"Xbias bias_pd nbias pbias icp_ref vdd 0 {self.name['bias']}",
            "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
            f"Xring vctrl ring_pd pbias vring {nodes} vdd 0 {self.name['ring']}",
            f"Xband {nodes} band3 band2 band1 band0 vdd 0 {self.name['band']}",
            f"Xtrim {therms} bin4 bin3 bin2 bin1 bin0 vring nbias vdd 0 {self.name['trim']}",
            "* PHASE OUTPUTS AND TAPS",
        ]
        for k in range(PHASES):
            lines += [f"Xobuf{k} n{k} n{(k + 4) % PHASES} ph{k} vdd 0 {self.name[f'obuf{k}']}",
                      LANE_LOAD.format(node=f"ph{k}", name=f"lane{k}", supply="vlane"),
                      f"Xtap{k} n{k} n{(k + 4) % PHASES} tap{k} vdd 0 {self.name[f'tap{k}']}",
                      TAP_LOAD.format(node=f"tap{k}", name=f"tap{k}")]
        for net in ("vctrl", "nbias", "pbias", "icp_ref"):
            lines.append(f"Cw_{net} {net} 0 {{cwire}}")

        # No uic: the bias, the V-to-I and vctrl start at their operating point, and rshunt gives the
        # nodes that only leakage holds a path for it. The bias stays on, because it takes far longer to
        # settle than the run. The trim then feeds vring even while the ring's pd is high, so the
        # operating point with pd high is the common-mode latch. It is taken with pd low instead, and a
        # short pd pulse starts the ring from a differential state. A longer pulse pulls pgate to vdd
        # and leaves pbias and vring settling for several nanoseconds.
        keep = max(RELEASE + lead * period - 2 * period, 0.0)
        lines += [
            ".options method=trap rshunt=1e9",
            ".control",
            f"tran {period / 50:.4g} {RELEASE + (lead + cycles) * period:.4g} {keep:.4g} {step or period / 50:.4g}",
            f"wrdata {name}.txt v(vring) " + " ".join(f"v(ph{k})" for k in range(PHASES)),
            ".endc",
        ]
        return "\n".join(lines)


def measure_run(folder, name, vdd, start):
    """Frequency, drift, the eight mean spacings and the mean ring supply of one run, from the phase
    outputs after start.

    The spacings are scaled by the measured frequency over the target, which refers a run that lands
    within the tuning tolerance to exactly 5.0 GHz."""
    time, (vring, *phases) = ngspice.read_table(folder / f"{name}.txt", PHASES + 1)
    edges = [measure.crossings(time, phase, vdd / 2) for phase in phases]
    edges = [phase[phase >= start] for phase in edges]
    frequency = measure.frequency(time, phases[0], vdd / 2, start=start)
    return (frequency, drift(edges[0]), spacings(edges, 1 / frequency) * frequency / TARGET,
            float(vring[time >= start].mean()))


def simulate(ring, vctrl, lead, cycles, folder):
    """Run one deck. A run that stops on a collapsed time step is repeated with a shorter largest step,
    because the BSIM-CMG model occasionally stalls at the default limit of 50 steps a cycle."""
    return ngspice.with_shorter_steps(
        (None, 3e-12, 2e-12), lambda step: ngspice.run("spacing", ring.deck("spacing", vctrl, lead, cycles, step), folder),
        "spacing")


class Budget:
    """Runs left for placing one seed, and the lead that last settled it."""

    def __init__(self, runs=RUNS):
        self.runs, self.used, self.lead = runs, 0, 0

    def spend(self, vctrl):
        if self.used >= self.runs:
            raise ngspice.SimulationError(f"no run left after {self.used} runs (next at vctrl {vctrl:.4f} V)")
        self.used += 1


def settled_run(ring, folder, vdd, vctrl, settle, cycles, tolerance, longest=4, budget=None):
    """Frequency and spacings at vctrl from a run whose frequency holds within tolerance between the
    halves of its measured span. A drifting run is thrown away and repeated with twice the lead.
    With a budget, the run starts at the lead that last settled the seed."""
    lead = settle if budget is None else max(settle, budget.lead)
    while True:
        if budget is not None:
            budget.spend(vctrl)
        simulate(ring, vctrl, lead, cycles, folder)
        try:
            frequency, change, steps, vring = measure_run(folder, "spacing", vdd, RELEASE + lead / TARGET)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"at vctrl {vctrl:.4f} V after {lead} cycles: {error}") from None
        if abs(change) <= tolerance:
            if budget is not None:
                budget.lead = lead
            return frequency, steps, lead
        if lead >= longest * settle:
            raise ngspice.SimulationError(f"the ring still drifts by {100 * change:+.2f}% after {lead} cycles "
                                          f"at vctrl {vctrl:.4f} V")
        print(f"  drift {100 * change:+.2f}% at vctrl {vctrl:.4f} V after {lead} cycles: run again with "
              f"{2 * lead}", flush=True)
        lead *= 2


class OutsideWindow(ngspice.SimulationError):
    def __init__(self, message, faster):
        super().__init__(message)
        self.faster = faster  # a faster band is needed


def tune(ring, folder, vdd, vctrl, slope, settle, cycles, tolerance, known=(), tries=8, budget=None):
    """Secant search of vctrl for the target frequency, clipped to the control window. known holds
    (vctrl, frequency) points already run on this ring.

    Returns vctrl, frequency and spacings."""
    low, high = (share * vdd for share in WINDOW)
    vctrl = float(np.clip(vctrl, low, high))
    points = list(known)
    for _ in range(tries):
        frequency, steps, _ = settled_run(ring, folder, vdd, vctrl, settle, cycles, tolerance, budget=budget)
        if abs(frequency / TARGET - 1) <= tolerance:
            return vctrl, frequency, steps
        points.append((vctrl, frequency))
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            measured = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            if measured > 0:
                slope = measured
        vctrl = float(np.clip(vctrl + (TARGET - frequency) / slope, low, high))
        if vctrl == points[-1][0]:
            raise OutsideWindow(f"{TARGET / 1e9:g} GHz lies outside the control window "
                                f"({frequency / 1e9:.4f} GHz at {vctrl:.4f} V)", frequency < TARGET)
    raise ngspice.SimulationError(f"vctrl not found for {TARGET / 1e9:g} GHz in {tries} runs (last {points[-1]})")


def band_frequencies(measured):
    """Frequency at vmid of every band: as measured where run, otherwise from a period linear in the band
    code, between the measured bands on either side or along the two measured bands nearest."""
    if len(measured) < 2:
        raise KeyError("two measured bands are needed")
    codes = sorted(measured)
    periods = [1 / measured[code] for code in codes]
    filled = {}
    for band in range(BANDS):
        if band in measured:
            filled[band] = measured[band]
            continue
        if codes[0] < band < codes[-1]:
            period = float(np.interp(band, codes, periods))
        else:
            pair = [0, 1] if band < codes[0] else [-2, -1]
            (first, last), (early, late) = [codes[k] for k in pair], [periods[k] for k in pair]
            period = early + (late - early) * (band - first) / (last - first)
        filled[band] = 1 / period
    return filled


def predict(frequencies, gain, scale, vdd):
    """Band and vctrl at which a ring running scale times the nominal frequencies reaches the target,
    the band being the one whose vctrl lies nearest vmid. gain is the relative frequency change a volt."""
    low, high = (share * vdd for share in WINDOW)
    options = []
    for band, frequency in frequencies.items():
        vctrl = vdd / 2 + (TARGET / (scale * frequency) - 1) / gain
        if low <= vctrl <= high:
            options.append((abs(vctrl - vdd / 2), band, vctrl))
    if not options:
        raise ngspice.SimulationError(f"no band reaches {TARGET / 1e9:g} GHz inside the control window at "
                                      f"{scale:.3f} times the nominal frequency")
    _, band, vctrl = min(options)
    return band, vctrl


def choose_band(cells, folder, vdd, settle, cycles, trim, tolerance):
    """The band of the nominal ring (no offsets) that runs nearest the target at vmid and reaches it
    inside the control window.

    Band 15 is run first, a band is guessed from it with a period linear in the band code (PERIOD_SPREAD),
    and the guess is walked until two neighbours bracket the target. Returns the band, its vctrl for the
    target, the relative gain a volt and the frequency at vmid of every band."""
    low, high = (share * vdd for share in WINDOW)
    middle = vdd / 2
    runs = []

    def at(band, vctrl=middle):
        for code, voltage, frequency in runs:
            if code == band and voltage == vctrl:
                return frequency

        # band 0 runs at about half the target, so its span is stretched to hold as many periods
        span = 3 * cycles if band == 0 else cycles
        frequency, _, _ = settled_run(Ring(cells, 0, 0.0, band, trim), folder, vdd, vctrl, settle, span, tolerance)
        runs.append((band, vctrl, frequency))
        print(f"nominal ring: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz", flush=True)
        return frequency

    fastest = at(BANDS - 1)
    if fastest < TARGET:
        band = BANDS - 1
    else:
        slower = (fastest / TARGET - 1) / (PERIOD_SPREAD - 1) * (BANDS - 1)
        band = int(np.clip(np.floor(BANDS - 1 - slower), 0, BANDS - 2))
        while at(band) > TARGET and band > 0:
            band -= 1
        while at(band + 1) < TARGET and band < BANDS - 2:
            band += 1
        band = min((band, band + 1), key=lambda code: abs(at(code) / TARGET - 1))

    edge = high if at(band) < TARGET else low
    reach = at(band, edge)
    if (reach - TARGET) * (at(band) - TARGET) > 0:
        raise ngspice.SimulationError(f"no band reaches {TARGET / 1e9:g} GHz inside the control window: band "
                                      f"{band} runs at {at(band) / 1e9:.4f} GHz at vmid and {reach / 1e9:.4f} GHz "
                                      f"at {edge:.4f} V")
    slope = (reach - at(band)) / (edge - middle)
    measured = {code: frequency for code, vctrl, frequency in runs if vctrl == middle}
    return band, middle + (TARGET - at(band)) / slope, slope / at(band), band_frequencies(measured)


def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget=None):
    """Band, vctrl, frequency and spacings of one seed at the target. The first run is on the nominal
    band at its vctrl. A seed that misses is moved to the band that the nominal ring, scaled to the
    seed's frequency, predicts nearest vmid, as the band search would, and its vctrl is then searched.
    Where the search ends at a window edge, the seed moves on one band in the same direction, at most
    MOVES times. budget bounds the runs."""
    band, vctrl, gain, frequencies = nominal
    frequency, steps, _ = settled_run(ring_on(band), folder, vdd, vctrl, settle, cycles, tolerance, budget=budget)
    if abs(frequency / TARGET - 1) <= tolerance:
        return band, vctrl, frequency, steps
    scale = frequency / (frequencies[band] * (1 + gain * (vctrl - vdd / 2)))
    moved, guess = predict(frequencies, gain, scale, vdd)
    known = [(vctrl, frequency)] if moved == band else []
    direction, moves = 0, 0
    while True:
        try:
            return (moved, *tune(ring_on(moved), folder, vdd, guess, gain * scale * frequencies[moved], settle,
                                 cycles, tolerance, known, budget=budget))
        except OutsideWindow as error:
            step = 1 if error.faster else -1
            if direction == -step or not 0 <= moved + step < BANDS:
                raise
            if moves == MOVES:
                raise ngspice.SimulationError(f"band {moved}: {error}, after {MOVES} band moves") from None
            print(f"  band {moved}: {error}; band {moved + step} next", flush=True)
            direction, moved, guess, known, moves = step, moved + step, vdd / 2, [], moves + 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--trim", type=int, default=512)
    parser.add_argument("--sigma", type=float, default=SIGMA_VT)
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks that carry mismatch")
    parser.add_argument("--settle", type=int, default=5, help="cycles from release to the measurement")
    parser.add_argument("--cycles", type=int, default=4, help="cycles averaged")
    parser.add_argument("--tolerance", type=float, default=5e-3, help="frequency and drift tolerance, relative")
    parser.add_argument("--runs", type=int, default=RUNS, help="runs that may go into placing one seed")
    parser.add_argument("--workers", type=int, default=ngspice.workers(4),
                        help="seeds run at once, one ngspice thread each")
    arguments = parser.parse_args()

    folder, _, netlist = ngspice.environment()
    vdd, _ = ngspice.corner()
    cells = read_cells(netlist)
    missing = [f"kobring_{block}" for block in ("bias", "ring", "band", "trim", "obuf", "tap")
               if f"kobring_{block}" not in cells]
    if missing:
        raise ngspice.SimulationError(f"{netlist} lacks {', '.join(missing)}")

    nominal = choose_band(cells, folder, vdd, arguments.settle, arguments.cycles, arguments.trim, arguments.tolerance)
    print(f"band {nominal[0]}, nominal vctrl {nominal[1]:.4f} V, gain {100 * nominal[2]:.1f}%/V", flush=True)

    # Seeds are independent, so they run as parallel workers, each in its own folder with one ngspice thread
    def run_seed(seed, budget):
        def ring_on(band):
            return Ring(cells, seed, arguments.sigma, band, arguments.trim, arguments.blocks.split(","))

        place_folder = folder / f"seed{seed}"
        place_folder.mkdir(exist_ok=True)
        return place(ring_on, place_folder, vdd, nominal, arguments.settle, arguments.cycles, arguments.tolerance,
                     budget)

    seeds = list(range(arguments.first_seed, arguments.first_seed + arguments.samples))
    budgets = {seed: Budget(arguments.runs) for seed in seeds}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = {seed: pool.submit(run_seed, seed, budgets[seed]) for seed in seeds}
    errors, controls, bands, failed = [], [], [], []
    for seed, result in results.items():
        runs = budgets[seed].used
        try:
            band, vctrl, frequency, steps = result.result()
        except (ngspice.SimulationError, measure.MeasureError) as error:
            failed.append(seed)
            print(f"seed {seed}: not placed in {runs} runs: {error}", flush=True)
            continue
        bands.append(band)
        errors.append(steps - 1 / TARGET / PHASES)
        controls.append(vctrl)
        index, worst = worst_departure(steps, 1 / TARGET / PHASES)
        print(f"seed {seed}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.4f} GHz in {runs} runs, worst "
              f"spacing {index} to {(index + 1) % PHASES} at {1e12 * worst:+.3f} ps; spacings (ps) "
              + " ".join(f"{1e12 * step:.3f}" for step in steps), flush=True)
    print(f"runs = {sum(budget.used for budget in budgets.values())}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.3g}", flush=True)
    if failed:
        worst_placed = max(np.max(np.abs(error)) for error in errors) if errors else float("nan")
        raise ngspice.SimulationError(f"seeds {failed} found no band and vctrl for {TARGET / 1e9:g} GHz, so the run "
                                      f"has no figure; the {len(errors)} placed seeds reach {1e12 * worst_placed:.3g} ps")

    errors = np.array(errors)
    print(f"error_ps = {1e12 * np.max(np.abs(errors)):.4g}")
    print(f"sigma_ps = {1e12 * np.std(errors - errors.mean(axis=0)):.4g}")
    print(f"systematic_ps = {1e12 * np.max(np.abs(errors.mean(axis=0))):.4g}")
    print(f"samples = {len(errors)}")
    print(f"band = {nominal[0]}")
    print(f"band_min = {min(bands)}")
    print(f"band_max = {max(bands)}")
    print(f"vctrl_min_v = {min(controls):.4g}")
    print(f"vctrl_max_v = {max(controls):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"spacing: {error}")
