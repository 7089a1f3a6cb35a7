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
BLOCKS = ("bias", "ring", "band", "trim", "obuf", "tap", "div2", "cml2cmos", "tapload", "boot")
WINDOW = (0.35, 0.65)          # control window, share of vdd
BANDS = 16
RELEASE = 50e-12               # pd falls from vdd to 0 over the 15 ps before this
PERIOD_SPREAD = 2.6            # period of band 0 over band 15 at vmid, nominal ring at ss and 125 C
RUNS = 8                       # runs that may go into placing one seed
MOVES = 2                      # band moves of a seed past its predicted band
FULL_SWING = 0.8               # least peak of n0 - n4 in a half cycle, share of the mean vring
START_SPAN = 1.5               # start run's record after its lead, in target periods a judged cycle
TAPLOADS = (1, 2, 3, 5, 6, 7)  # taps that drive a replica of the divider's clock pin

# Lane load: 20 fF and one inverter with the drive of four INVx2_ASAP7_75t_R, on its own supply
LANE_LOAD = """C{name} {node} 0 {{20e-15*cscale}}
Cw{name} {node} 0 {{cwire}}
N{name}_n {name}_y {node} 0 0 nmos_rvt l=20n nfin=24
N{name}_p {name}_y {node} {supply} {supply} pmos_rvt l=20n nfin=24
C{name}_y {name}_y 0 {{cwire}}"""

# Counter clock inverter on the CML-to-CMOS output
COUNTER_LOAD = """Ncount_n count_y {node} 0 0 nmos_lvt l=20n nfin=2
Ncount_p count_y {node} vdd vdd pmos_lvt l=20n nfin=2
Cw{node} {node} 0 {{cwire}}
Ccount_y count_y 0 {{cwire}}"""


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


def spacings(edges, period, count=None):
    """Mean spacing from phase k to phase k+1 (phase 7 to the next edge of phase 0).

    edges holds the rising-edge times of every phase in order. Each edge of phase 0 that has a full set of
    later phases within one period starts a cycle, and the spacings are averaged over those cycles, or
    over the first count of them, which must all be there.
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
    if count is not None:
        if len(cycles) < count:
            raise measure.MeasureError(f"{len(cycles)} cycles hold the eight phases in order, not {count}")
        cycles = cycles[:count]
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


def _waveforms(time, *values):
    time = np.asarray(time, float)
    values = [np.asarray(value, float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise measure.MeasureError("time and every waveform must be equal one-dimensional arrays")
    if not all(np.all(np.isfinite(array)) for array in [time, *values]):
        raise measure.MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time must not fall")
    return time, values


def full_swing(time, difference, vring, start, cycles, least=None):
    """Judged span and the reason n0 - n4 is not at full swing there ("" when it is).

    The span runs over `cycles` whole cycles from the first rising zero crossing at or after start, or
    over as many as the record holds, which must be `least` (by default all of them). Every half cycle
    must peak at FULL_SWING of the mean vring over the span or more."""
    time, (difference, vring) = _waveforms(time, difference, vring)
    least = cycles if least is None else least
    if not 1 <= least <= cycles:
        raise measure.MeasureError("at least one cycle is judged, and no more than are asked for")
    edges = measure.crossings(time, difference, 0.0, "both")
    edges = edges[edges >= start]
    rising = [k for k, edge in enumerate(edges) if np.interp(edge + 1e-15, time, difference) > 0]
    whole = min((edges.size - rising[0] - 1) // 2, cycles) if rising else 0
    if whole < least:
        return None, (f"n0 - n4 makes {max(whole, 0)} of {least} whole cycles from {1e9 * start:.3f} to "
                      f"{1e9 * time[-1]:.3f} ns")
    edges = edges[rising[0]:rising[0] + 2 * whole + 1]
    inside = (time >= edges[0]) & (time <= edges[-1])
    level = FULL_SWING * vring[inside].mean()
    for left, right in zip(edges[:-1], edges[1:]):
        part = (time > left) & (time < right)
        peak = np.abs(difference[part]).max() if part.any() else 0.0
        if peak < level:
            return None, (f"n0 - n4 peaks at {1e3 * peak:.1f} mV between {1e9 * left:.3f} and {1e9 * right:.3f} ns, "
                          f"under {1e3 * level:.1f} mV")
    return (float(edges[0]), float(edges[-1])), ""


def in_order(edges, start, stop):
    """Reason the phase outputs' rising edges in [start, stop) break the order 0, 1, .. 7, 0 or miss a
    whole cycle ("" when they hold it). edges holds the rising-edge times of each phase."""
    if len(edges) != PHASES:
        raise measure.MeasureError(f"{len(edges)} phases, not {PHASES}")
    edges = [np.asarray(phase, float) for phase in edges]
    if any(phase.ndim != 1 or not np.all(np.isfinite(phase)) for phase in edges):
        raise measure.MeasureError("edge times must be finite lists")
    times = np.concatenate(edges)
    phases = np.concatenate([np.full(phase.size, k) for k, phase in enumerate(edges)])
    kept = (times >= start) & (times < stop)
    order = phases[kept][np.argsort(times[kept], kind="stable")]
    if order.size < PHASES:
        return f"{order.size} phase edges between {1e9 * start:.3f} and {1e9 * stop:.3f} ns, fewer than one cycle"
    broken = np.nonzero(np.diff(order) % PHASES != 1)[0]
    if broken.size:
        return f"phase {order[broken[0] + 1]} follows phase {order[broken[0]]}"
    return ""


def oscillation(time, vring, n0, n4, phases, vdd, start, cycles, least=None):
    """Judged span and the reason the ring is not oscillating at full swing after start ("" when it is):
    n0 - n4 at full swing over its whole cycles (full_swing), and the phase outputs crossing vdd/2 in
    order over the same span."""
    time, (vring, n0, n4, *phases) = _waveforms(time, vring, n0, n4, *phases)
    if len(phases) != PHASES:
        raise measure.MeasureError(f"{len(phases)} phase outputs, not {PHASES}")
    span, reason = full_swing(time, n0 - n4, vring, start, cycles, least)
    if reason:
        return None, reason
    return span, in_order([measure.crossings(time, phase, vdd / 2) for phase in phases], *span)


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
    """The oscillator with the loads of kobring_top, with one seed's offsets on every device."""

    def __init__(self, cells, seed, sigma, band, trim, blocks=BLOCKS, merge=True):
        draws = np.random.default_rng(seed).normal(0.0, sigma, 100000)
        offsets = iter(draws)
        self.definitions = []
        self.name = {}
        placed = [(block, block, "0") for block in ("bias", "ring", "band", "trim")]
        for k in range(PHASES):
            placed += [("obuf", f"obuf{k}", str(k)), ("tap", f"tap{k}", str(k))]
        placed += [("div2", "div2", "0"), ("cml2cmos", "cml2cmos", "0")]
        placed += [("tapload", f"tapload{k}", str(k)) for k in TAPLOADS]
        placed.append(("boot", "boot", "0"))
        for block, label, tag in placed:
            first = len(self.definitions)
            self.name[label] = uniquify(f"kobring_{block}", tag, cells, offsets, self.definitions)

            # A block left out of the run keeps its draws but loses them here, so a seed means the same
            # offsets whichever blocks carry them.
            if block not in blocks:
                for index in range(first, len(self.definitions)):
                    self.definitions[index] = re.sub(r"delvtrand=\S+", "delvtrand=0", self.definitions[index])

        # Parallel copies of a device are merged into one that carries the mean of their offsets, which is
        # their current to first order. The ring runs about twice as fast merged (buffer notes, Phase spacing).
        if merge:
            self.definitions = [ngspice.merge_parallel(text, averaged=("delvtrand",)).rstrip("\n")
                                for text in self.definitions]
        self.band, self.trim = band, trim

    def deck(self, name, vctrl, lead, span, start=False, step=None, shunt=1e9, guess=False):
        """Transient from an operating point, run for RELEASE plus lead + span target periods. With start,
        the operating point is the IP's full power-down (pd high on the bias and the ring) and pd falls
        at RELEASE; otherwise pd is low and n0 and n4 are held apart for the operating point only. The
        waveforms are written from two periods before the end of the lead on. shunt is the resistance
        from every node to ground, and with guess a plain operating point is taken first as the
        transient's starting guess."""
        period = 1 / TARGET
        therm = self.trim >> 5
        release = f"PWL(0 {{vdd}} {RELEASE - 15e-12:.3g} {{vdd}} {RELEASE:.3g} 0)"
        lines = self.definitions + [
            "* SUPPLIES AND CONTROLS",
            "Vdd vdd 0 {vdd}",
            "Vlane vlane 0 {vdd}",
        ]
        lines += [f"Vpd pd 0 {release}"] if start else ["Vpd pd 0 0", ".ic v(n0)=0 v(n4)={vdd/2}"]
        lines += [
            f"Vctrl ctrl_src 0 {vctrl:.6f}",
            "Rctrl ctrl_src vctrl {4e3*rscale}",
            "Cctrl vctrl 0 {1e-12*cscale}",
        ]
        lines += [f"Vband{bit} band{bit} 0 {{{'vdd' if self.band >> bit & 1 else 0}}}" for bit in range(4)]
        lines += [f"Vtherm{k} therm{k} 0 {{{'vdd' if k < therm else 0}}}" for k in range(31)]
        lines += [f"Vbin{bit} bin{bit} 0 {{{'vdd' if self.trim >> bit & 1 else 0}}}" for bit in range(5)]
        nodes = " ".join(f"n{k}" for k in range(PHASES))
        therms = " ".join(f"therm{k}" for k in range(30, -1, -1))
        lines += [
            "* OSCILLATOR",
            f"Xbias pd nbias pbias icp_ref vdd 0 {self.name['bias']}",
            "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
            f"Xboot pd byp bypb vdd 0 {self.name['boot']}",
            f"Xring vctrl pd nbias byp bypb vring {nodes} vdd 0 {self.name['ring']}",
            f"Xband {nodes} band3 band2 band1 band0 vdd 0 {self.name['band']}",
            f"Xtrim {therms} bin4 bin3 bin2 bin1 bin0 vring nbias byp bypb vdd 0 {self.name['trim']}",
            "* PHASE OUTPUTS AND TAPS",
        ]
        for k in range(PHASES):
            lines += [f"Xobuf{k} n{k} n{(k + 4) % PHASES} ph{k} vdd 0 {self.name[f'obuf{k}']}",
                      LANE_LOAD.format(node=f"ph{k}", name=f"lane{k}", supply="vlane"),
                      f"Xtap{k} n{k} n{(k + 4) % PHASES} tap{k} vdd 0 {self.name[f'tap{k}']}",
                      f"Cw_tap{k} tap{k} 0 {{cwire}}"]
        lines += [
            "* FEEDBACK DIVIDER AND CLOCK-PIN REPLICAS",
            f"Xdiv2 tap0 tap4 div2p div2n nbias vdd 0 {self.name['div2']}",
            f"Xcml2cmos div2p div2n div2_out vdd 0 {self.name['cml2cmos']}",
            COUNTER_LOAD.format(node="div2_out"),
            "Cw_div2p div2p 0 {cwire}",
            "Cw_div2n div2n 0 {cwire}",
        ]
        lines += [f"Xtapload{k} tap{k} vdd 0 {self.name[f'tapload{k}']}" for k in TAPLOADS]
        for net in ("vctrl", "nbias", "pbias", "icp_ref"):
            lines.append(f"Cw_{net} {net} 0 {{cwire}}")

        # No uic: every node starts at the operating point, and rshunt gives the nodes that only leakage
        # holds a path for it. A start run is in full power-down until RELEASE (nbias clamped, so the
        # trim and the divider are off), as the IP is before pd falls. Its bias then settles for tens of
        # nanoseconds, so a measuring run takes its operating point with everything on, where the bias
        # is settled and the frequency holds from the start. The ring alone would rest at its
        # metastable point there, so n0 and n4 are held apart until the transient starts, as in the fit
        # and loop benches. The bias on with only the ring's pd high is no state of the IP, and its
        # operating point did not converge for the nominal ring at ff and -40 C.
        keep = max(RELEASE + lead * period - 2 * period, 0.0)
        columns = ["v(vring)", "v(n0)", "v(n4)"] + [f"v(ph{k})" for k in range(PHASES)]
        lines += [
            f".options method=trap rshunt={shunt:g}",
            ".control",
            *(["op"] if guess else []),
            f"tran {period / 50:.4g} {RELEASE + (lead + span) * period:.4g} {keep:.4g} {step or period / 50:.4g}",
            f"wrdata {name}.txt " + " ".join(columns),
            ".endc",
        ]
        return "\n".join(lines)


class Latched(Exception):
    """A run in which the ring does not oscillate at full swing."""


def read_run(folder, name):
    """Time, vring, n0, n4 and the eight phase outputs of a run."""
    time, (vring, n0, n4, *phases) = ngspice.read_table(folder / f"{name}.txt", PHASES + 3)
    return time, vring, n0, n4, phases


def measure_run(folder, name, vdd, start, cycles):
    """Frequency, drift, the eight mean spacings and the mean ring supply over `cycles` whole cycles of
    n0 - n4 from its first rising zero crossing after start. A ring too slow to make them all in the
    record is judged and measured over those it makes, at least half, and gives no spacings (None).
    A ring that is not at full swing raises Latched.

    The spacings are scaled by the measured frequency over the target, which refers a run that lands
    within the tuning tolerance to exactly 5.0 GHz."""
    time, vring, n0, n4, phases = read_run(folder, name)
    span, reason = oscillation(time, vring, n0, n4, phases, vdd, start, cycles, max(cycles // 2, 1))
    if reason:
        raise Latched(reason)
    first, last = span
    rising = measure.crossings(time, n0 - n4, 0.0)
    rising = rising[(rising >= first - 1e-15) & (rising <= last + 1e-15)]
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    # The phase outputs lag n0 - n4 by the buffer delay, so a slow ring's last cycle of them may close
    # after the record ends. That run gives its frequency alone.
    steps = None
    edges = [measure.crossings(time, phase, vdd / 2) for phase in phases]
    edges = [phase[phase >= first] for phase in edges]
    if rising.size == cycles + 1 and edges[0].size > cycles:
        steps = spacings(edges, 1 / frequency, cycles) * frequency / TARGET
    inside = (time >= first) & (time <= last)
    return frequency, drift(rising), steps, float(vring[inside].mean())


def simulate(ring, vctrl, lead, span, folder, start=False):
    """Run one deck. A run that stops on a collapsed time step is repeated with a shorter largest step,
    because the BSIM-CMG model occasionally stalls at the default limit of 50 steps a cycle."""
    def attempt(shunt, guess):
        return ngspice.with_shorter_steps(
            (None, 3e-12, 2e-12),
            lambda step: ngspice.run("spacing", ring.deck("spacing", vctrl, lead, span, start, step, shunt, guess),
                                     folder),
            "spacing")

    # In full power-down some nodes are held by leakage alone, and under mismatch the operating point
    # then fails now and then (seed 10 of the present ring at ss and 125 C). A tenfold shunt and a plain
    # operating point as the starting guess let source stepping converge there, and 10 nS on a ring
    # node is far below what moves its timing.
    try:
        return attempt(1e9, False)
    except ngspice.SimulationError:
        log = Path(folder) / "spacing.log"
        if not (log.is_file() and "operating point could not be simulated" in log.read_text()):
            raise
    print(f"spacing: no operating point in {folder.name} with rshunt at 1 GOhm, run again at 100 MOhm from a "
          f"plain operating point", flush=True)
    return attempt(1e8, True)


def start_run(ring, folder, vdd, vctrl, lead, cycles):
    """Start from the IP's full power-down: the reason the ring is not oscillating at full swing over
    `cycles` whole cycles from `lead` periods after release ("" when it is), and the frequency of n0 - n4
    over those cycles (None when it is not)."""
    simulate(ring, vctrl, lead, (cycles + 2) * START_SPAN, folder, start=True)
    time, vring, n0, n4, phases = read_run(folder, "spacing")
    span, reason = oscillation(time, vring, n0, n4, phases, vdd, RELEASE + lead / TARGET, cycles)
    if reason:
        return reason, None
    return "", cycles / (span[1] - span[0])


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
        simulate(ring, vctrl, lead, cycles + 2, folder)
        try:
            frequency, change, steps, vring = measure_run(folder, "spacing", vdd, RELEASE + lead / TARGET, cycles)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"at vctrl {vctrl:.4f} V after {lead} cycles: {error}") from None
        except Latched as error:
            raise Latched(f"at vctrl {vctrl:.4f} V after {lead} cycles: {error}") from None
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


class NoBand(ngspice.SimulationError):
    def __init__(self, message, nearest):
        super().__init__(message)
        self.nearest = nearest  # band and vctrl that come nearest the target


class OutsideWindow(ngspice.SimulationError):
    def __init__(self, message, faster):
        super().__init__(message)
        self.faster = faster  # a faster band is needed


def on_target(steps, vctrl, cycles):
    """The spacings of a run at the target, which must have them."""
    if steps is None:
        raise measure.MeasureError(f"the run at vctrl {vctrl:.4f} V is on target, but its record holds fewer than "
                                   f"{cycles} cycles of the phase outputs")
    return steps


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
            return vctrl, frequency, on_target(steps, vctrl, cycles)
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
        try:
            frequency, _, _ = settled_run(Ring(cells, 0, 0.0, band, trim), folder, vdd, vctrl, settle, span,
                                          tolerance)
        except Latched as error:
            raise ngspice.SimulationError(f"the nominal ring on band {band} latched {error}") from None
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
        raise NoBand(f"no band reaches {TARGET / 1e9:g} GHz inside the control window: band {band} runs at "
                     f"{at(band) / 1e9:.4f} GHz at vmid and {reach / 1e9:.4f} GHz at {edge:.4f} V", (band, edge))
    slope = (reach - at(band)) / (edge - middle)
    measured = {code: frequency for code, vctrl, frequency in runs if vctrl == middle}
    return band, middle + (TARGET - at(band)) / slope, slope / at(band), band_frequencies(measured)


def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget=None, estimate=None):
    """Band, vctrl, frequency and spacings of one seed at the target. The first run is on the nominal
    band at its vctrl or, given the seed's estimated frequency there, on the band and at the vctrl that
    the estimate predicts. A seed that misses is moved to the band that the nominal ring, scaled to the
    seed's measured frequency, predicts nearest vmid, as the band search would, and its vctrl is then
    searched. Where the search ends at a window edge, the seed moves on one band in the same direction,
    at most MOVES times. budget bounds the runs."""
    band, vctrl, gain, frequencies = nominal

    def scaled(frequency, band, vctrl):
        return frequency / (frequencies[band] * (1 + gain * (vctrl - vdd / 2)))

    # An estimate that no band reaches is no verdict on the seed, which then starts on the nominal band
    if estimate is not None:
        try:
            band, vctrl = predict(frequencies, gain, scaled(estimate, *nominal[:2]), vdd)
        except ngspice.SimulationError:
            pass
    frequency, steps, _ = settled_run(ring_on(band), folder, vdd, vctrl, settle, cycles, tolerance, budget=budget)
    if abs(frequency / TARGET - 1) <= tolerance:
        return band, vctrl, frequency, on_target(steps, vctrl, cycles)
    scale = scaled(frequency, band, vctrl)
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


def measure_at(ring_on, folder, vdd, seeds, band, vctrl, arguments):
    """Frequency and spacings of every seed at one band and vctrl, one settled run each."""
    band = int(band)
    if band != arguments.point[0] or not 0 <= band < BANDS:
        raise ngspice.SimulationError(f"band {arguments.point[0]:g} is not a band code")

    def one(seed):
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(exist_ok=True)
        return settled_run(ring_on(seed, band), seed_folder, vdd, vctrl, arguments.settle, arguments.cycles,
                           arguments.tolerance)

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = {seed: pool.submit(one, seed) for seed in seeds}
    for seed, result in results.items():
        frequency, steps, lead = result.result()
        if steps is None:
            raise measure.MeasureError(f"seed {seed} at {frequency / 1e9:.4f} GHz holds fewer than "
                                       f"{arguments.cycles} cycles of the phase outputs")
        print(f"seed {seed}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.4f} GHz after {lead} cycles; "
              "spacings (ps) " + " ".join(f"{1e12 * step:.3f}" for step in steps), flush=True)
    print(f"cpu_minutes = {ngspice.cpu_minutes():.3g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--trim", type=int, default=512)
    parser.add_argument("--sigma", type=float, default=SIGMA_VT)
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks that carry mismatch")
    parser.add_argument("--settle", type=int, default=20, help="cycles from release to the measurement")
    parser.add_argument("--cycles", type=int, default=8, help="cycles averaged")
    parser.add_argument("--start-lead", type=int, default=10,
                        help="cycles from the release of full power-down to the start judgement")
    parser.add_argument("--start-only", action="store_true", help="judge each seed's start and place none")
    parser.add_argument("--tolerance", type=float, default=5e-3, help="frequency and drift tolerance, relative")
    parser.add_argument("--runs", type=int, default=RUNS, help="runs that may go into placing one seed")
    parser.add_argument("--workers", type=int, default=ngspice.workers(4),
                        help="seeds run at once, one ngspice thread each")
    parser.add_argument("--point", nargs=2, type=float, metavar=("BAND", "VCTRL"),
                        help="measure each seed once at this band and vctrl, with no start run and no placing")
    parser.add_argument("--unmerged", action="store_true",
                        help="keep every parallel copy of a device as its own instance with its own offset")
    arguments = parser.parse_args()
    if arguments.settle < 20 or arguments.cycles < 8:
        parser.error("the spacings are measured after 20 cycles of settling or more, over 8 cycles or more")

    folder, _, netlist = ngspice.environment()
    vdd, _ = ngspice.corner()
    cells = read_cells(netlist)
    missing = [f"kobring_{block}" for block in BLOCKS if f"kobring_{block}" not in cells]
    if missing:
        raise ngspice.SimulationError(f"{netlist} lacks {', '.join(missing)}")
    seeds = list(range(arguments.first_seed, arguments.first_seed + arguments.samples))

    def ring_on(seed, band):
        return Ring(cells, seed, arguments.sigma, band, arguments.trim, arguments.blocks.split(","),
                    not arguments.unmerged)

    if arguments.point:
        measure_at(ring_on, folder, vdd, seeds, *arguments.point, arguments)
        return

    # A ring that no band takes to the target has no spacing figure, but its seeds still start as the IP
    # would, on the band and vctrl nearest the target, so ring_start_mismatch keeps its count.
    try:
        nominal = choose_band(cells, folder, vdd, arguments.settle, arguments.cycles, arguments.trim,
                              arguments.tolerance)
        print(f"band {nominal[0]}, nominal vctrl {nominal[1]:.4f} V, gain {100 * nominal[2]:.1f}%/V", flush=True)
        unreached = ""
    except NoBand as error:
        nominal, unreached = error.nearest, str(error)
        print(f"{error}; the seeds start on band {nominal[0]} at {nominal[1]:.4f} V and are not placed", flush=True)

    # The bias is still settling over the start run, so a seed's frequency in it is referred to the
    # nominal ring's own start on the same band and vctrl, where the settled ring runs at the target.
    # That estimate places the seed's first measuring run.
    opening = None
    if not unreached and not arguments.start_only:
        nominal_folder = folder / "nominal"
        nominal_folder.mkdir(exist_ok=True)
        reason, opening = start_run(Ring(cells, 0, 0.0, nominal[0], arguments.trim), nominal_folder, vdd, nominal[1],
                                    arguments.start_lead, arguments.cycles)
        if reason:
            raise ngspice.SimulationError(f"the nominal ring does not start from full power-down: {reason}")
        print(f"nominal ring: {opening / 1e9:.4f} GHz over its start from full power-down", flush=True)

    # Seeds are independent, so they run as parallel workers, each in its own folder with one ngspice thread.
    # A seed's first run is its start from full power-down, and it is placed only if the ring runs at full swing.
    judged = set()

    def run_seed(seed, budget):
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(exist_ok=True)
        reason, frequency = start_run(ring_on(seed, nominal[0]), seed_folder, vdd, nominal[1], arguments.start_lead,
                                      arguments.cycles)
        judged.add(seed)
        if reason:
            raise Latched(f"after full power-down: {reason}")
        if arguments.start_only or unreached:
            return None
        estimate = TARGET * frequency / opening
        print(f"seed {seed}: {frequency / 1e9:.4f} GHz over its start, so about {estimate / 1e9:.4f} GHz settled",
              flush=True)
        return place(lambda band: ring_on(seed, band), seed_folder, vdd, nominal, arguments.settle,
                     arguments.cycles, arguments.tolerance, budget, estimate)

    budgets = {seed: Budget(arguments.runs) for seed in seeds}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = {seed: pool.submit(run_seed, seed, budgets[seed]) for seed in seeds}
    errors, controls, bands, latched, failed = [], [], [], [], []
    for seed, result in results.items():
        runs = budgets[seed].used + 1
        try:
            placed = result.result()
        except Latched as error:
            latched.append(seed)
            print(f"seed {seed}: latched in {runs} runs: {error}", flush=True)
            continue
        except (ngspice.SimulationError, measure.MeasureError) as error:
            failed.append(seed)
            print(f"seed {seed}: not placed in {runs} runs: {error}", flush=True)
            continue
        if placed is None:
            print(f"seed {seed}: at full swing after full power-down", flush=True)
            if not arguments.start_only:
                failed.append(seed)
            continue
        band, vctrl, frequency, steps = placed
        bands.append(band)
        errors.append(steps - 1 / TARGET / PHASES)
        controls.append(vctrl)
        index, worst = worst_departure(steps, 1 / TARGET / PHASES)
        print(f"seed {seed}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.4f} GHz in {runs} runs, worst "
              f"spacing {index} to {(index + 1) % PHASES} at {1e12 * worst:+.3f} ps; spacings (ps) "
              + " ".join(f"{1e12 * step:.3f}" for step in steps), flush=True)
    print(f"runs = {sum(budget.used for budget in budgets.values()) + len(judged)}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.3g}", flush=True)
    unjudged = [seed for seed in seeds if seed not in judged]
    if unjudged:
        raise ngspice.SimulationError(f"the start of seeds {unjudged} could not be judged, so the run has no figure")
    print(f"samples = {len(seeds)}")
    print(f"seeds_latched = {len(latched)}")
    if arguments.start_only:
        return
    print(f"seeds_placed = {len(errors)}")
    if unreached:
        print(f"no error_ps: {unreached}", flush=True)
        return
    if len(errors) < len(seeds):
        worst_placed = f"{1e12 * max(np.max(np.abs(error)) for error in errors):.3g} ps" if errors else "nothing"
        print(f"no error_ps: seeds {sorted(latched + failed)} have no {TARGET / 1e9:g} GHz point, and the "
              f"{len(errors)} placed seeds reach {worst_placed}", flush=True)
        return

    errors = np.array(errors)
    print(f"error_ps = {1e12 * np.max(np.abs(errors)):.4g}")
    print(f"sigma_ps = {1e12 * np.std(errors - errors.mean(axis=0)):.4g}")
    print(f"systematic_ps = {1e12 * np.max(np.abs(errors.mean(axis=0))):.4g}")
    print(f"band = {nominal[0]}")
    print(f"band_min = {min(bands)}")
    print(f"band_max = {max(bands)}")
    print(f"vctrl_min_v = {min(controls):.4g}")
    print(f"vctrl_max_v = {max(controls):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, Latched) as error:
        sys.exit(f"spacing: {error}")
