"""Closed loop in the 5.0 GHz mode: preset on transistors, lock check on transistors, settling run.

The whole IP on transistors costs about 40 ms of CPU a time point at the 2 ps step that the kit's models
need, so 250 ns of it would take about 90 minutes. The specification's two-run form is used instead: ten
reference cycles of the whole IP on transistors, started in lock with the phase step, show the count and
the sign of the correction, and a settling run with the oscillator and divider behavioural (fitted to the
transistor runs of the same corner) and the rest on transistors shows the settled lock. Both start from the
node voltages at the end of a free run of the whole IP at the preset. The loop model's own deck takes the
check's phase step for the model's agreement, for as long as the settling run, on the corner's committed fit
when its digest is that of the netlists and fit bench now and it was made at this corner, and otherwise on a
fit that the fit bench makes in this run. The agreement holds each response against its own settled error: the model's at the end
of its run, the transistors' at the end of the settling run. The check starts from the free run's alignment,
which is not its settled error (0.755 against 2.143 ps at tt), while the model starts at its own lock.
"""

import argparse
import functools
import json
import math
import os
import re
import subprocess
import sys
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import fit as fitting, measure, model as loop_model, ngspice  # noqa: E402
from kobring.model import compile_vco  # noqa: E402

TARGET_HZ = 5.0e9
REF_PERIOD = 4e-9
RATIO = 20
STEP = 20e-12
SETTLED_RUN = 250e-9
CHECK_CYCLES = 10
SETTLED_TAIL = 20  # last cycles of a 250 ns run whose mean is its settled phase error
EDGE = 20e-12
PRESET_RUN = 6e-9
COUNT_START = 2e-9
TOLERANCE = 2e-4  # relative frequency error of the preset, about 0.25 mV of vctrl
GAIN_GUESS = 0.8  # Kvco as a share of f per volt, for the first secant step only
BAND_RATIO_GUESS = 1.08  # frequency ratio of adjacent bands, for band jumps only
BAND_START = 11
PRESET_RUNS = 10
# The behavioural deck of --model stalled at 4 and 3 ps at one vctrl and ran at 2 ps, 7 uV away at 4 ps
PRESET_STEPS = (2e-12, 1.5e-12, 1e-12)
# The search starts at the band and vctrl of each process's preset on the second cut, from the loop bench at
# a513a3d at tt and ss, and at ff from the first preset runs of the bench before the running start. A first pair
# of runs, the second GAIN_SPAN under the first, gives the ring's gain as well, which the settling run needs.
START = {"tt": (10, 0.3197), "ss": (12, 0.3679), "ff": (6, 0.3078)}
GAIN_SPAN = 7e-3
CHECK_TAIL = 0.1e-9  # the check ends this long after the last cycle's counting window
# Breakpoints every EDGE_GRID from before to after each reference edge (rising, falling) hold the settling run's
# step near 1 ps where the PFD and pump switch, and the step may grow to SETTLE_TAIL_STEP between.
EDGE_GRID = 4e-12
EDGE_WINDOWS = {True: (40e-12, 160e-12), False: (40e-12, 120e-12)}
SETTLE_TAIL_STEP = 50e-12
# Running start: the check and the settling run start from the last time point of a free run of the whole IP at
# the preset, which must hold its frequency within DRIFT_LIMIT over its last FREE_RUN. Each end of that window
# is gated over DRIFT_CYCLES ring cycles, two feedback periods, so that the divider's load ripple averages out.
FREE_LEAD = 4e-9  # one reference period ahead of the judged window
FREE_RUN = 25e-9
DRIFT_CYCLES = 40
# about three times the longest free run and check, 19.4 and 23.2 wall minutes in the whole run of 89c6dae on a
# shared eight-core machine
LONG_RUN_MINUTES = 75
# The limit is a rate: 0.01% between gates whose centres lie 42 ns apart, as in a 50 ns window of 8 ns gates at
# 5 GHz, scaled to the centres of this window's gates. At 50 ns the free run cost 11 to 12 CPU-minutes a corner.
DRIFT_LIMIT = 1e-4 * (FREE_RUN - DRIFT_CYCLES / TARGET_HZ) / 42e-9
FIRST_LEAD = 0.2e-9  # least time from the check's start to its first reference source edge
STATE = "state.ic"
SETTLE_BLOCKS = ("xbias", "xpfd", "xcp", "xlf", "xwcomp")
SETTLE_NETS = ("nbias", "pbias", "icp_ref", "up", "upb", "dn", "dnb", "vmid")
IP_ONLY = re.compile(r"(?i)(ph\d|lane\d|vlane|fb_clk)$")
FIT_BENCH = Path(__file__).resolve().parent / "fit.py"
MODE = {"divsel1": 1, "divsel0": 0, "icp4": 1, "icp3": 0, "icp2": 1, "icp1": 0, "icp0": 0}  # divide by 20, 20 units

PORTS = ("ref pd preset cp_en icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 "
         + " ".join(f"therm{k}" for k in range(30, -1, -1))
         + " bin4 bin3 bin2 bin1 bin0 divsel1 divsel0 "
         + " ".join(f"ph{k}" for k in range(8)) + " fb_clk win_hi win_lo vctrl vdd vss")

# The kit's gate-current model has a kink that stalls Newton on steps above about 3 ps, so the step is held
# to 2 ps. Gear takes a quarter of trap's Newton iterations on the ring's start. rshunt puts 1 GOhm from every
# node to ground, which gives the operating point a DC path at nodes that only leakage holds, and moves vctrl on
# 81 pF by about 1 uV over a run. KLU cut a 1.2 ns run of the whole IP from 75 to 59 CPU-seconds.
TRANSISTOR_OPTIONS = ".options method=gear rshunt=1e9 klu"
# The behavioural ring's smooth edges need neither, and gear with a 2 ps step makes it very slow
BEHAVIOURAL_OPTIONS = ".options method=trap"
# The settling run has no ring, and on its edge grid trap took 0.8 of gear's CPU
SETTLE_OPTIONS = ".options method=trap rshunt=1e9 klu"


def codes(band, trim):
    """Static levels of the mode, band and trim pins as 0 or 1."""
    levels = dict(MODE)
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(4)}
    levels |= {f"therm{k}": int(k < trim >> 5) for k in range(31)}
    levels |= {f"bin{bit}": trim >> bit & 1 for bit in range(5)}
    return levels


def reference_wave(first_edge, stop, step_at):
    """PWL points of the reference: rising edges every period from first_edge, STEP later from step_at on."""
    points, edge = [(0.0, 0.0)], first_edge
    while edge < stop:
        rise = edge + (STEP if edge >= step_at else 0.0)
        for time, level in ((rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + REF_PERIOD / 2 - EDGE / 2, 1),
                            (rise + REF_PERIOD / 2 + EDGE / 2, 0)):
            if time > points[-1][0]:
                points.append((time, level))
        edge += REF_PERIOD
    return points


def stimulus(band, trim, reference, enable_at):
    """Supplies, static pins, the reference through 100 ohm and a kit buffer, and the pump enable.
    Without enable_at the pump stays off."""
    lines = ["vdd vdd 0 {vdd}", "vpd pd 0 0", "vpreset preset 0 0"]
    lines += [f"v{name} {name} 0 {{vdd * {level}}}" for name, level in codes(band, trim).items()]
    lines.append("xrefbuf 0 vdd refin ref BUFx2_ASAP7_75t_R")
    wave = " ".join(f"{time:.6e} {{vdd * {level}}}" for time, level in reference)
    lines += [f"vrefsrc refsrc 0 pwl({wave})", "rref refsrc refin 100"]
    if enable_at is None:
        lines.append("vcpen cp_en 0 0")
    else:
        lines.append(f"vcpen cp_en 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {{vdd}})")
    return lines


def probed_top(text):
    """kobring_top as kobring_top_probed, each block fed through a 0 V source of its own so that its supply
    current can be read. The blocks are grouped by cell; every instance must end in vdd vss and a kobring cell."""
    lines, groups, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "kobring_top"]:
            inside = True
            line = line.replace("kobring_top", "kobring_top_probed", 1)
        elif words[:1] == [".ends"] and inside:
            lines += [f"vp_{group} vdd vdd_{group} 0" for group in groups]
            line, inside = ".ends kobring_top_probed", False
        elif inside and words and words[0].lower().startswith("x"):
            if len(words) < 4 or words[-3:-1] != ["vdd", "vss"] or not words[-1].startswith("kobring_"):
                raise ValueError(f"kobring_top: no block supply in '{line}'")
            group = words[-1].removeprefix("kobring_")
            groups += [] if group in groups else [group]
            line = " ".join(words[:-3] + [f"vdd_{group}", "vss", words[-1]])
        lines.append(line)
    if not groups or inside:
        raise ValueError("kobring_top: no whole subcircuit with blocks")
    return "\n".join(lines), groups


def kick(vctrl, model=False):
    """Start of a preset run from the operating point: ring kicked differentially, vctrl and the filter at vctrl.
    The transistor PFD also starts at rest, both flip-flops and outputs low. Without that, the operating point
    of the whole IP with the widened PFD failed on every homotopy at ss."""
    rest = "" if model else (" v(xtop.xpfd.uq)=0 v(xtop.xpfd.dq)=0 v(xtop.up)=0 v(xtop.upb)={vdd}"
                             " v(xtop.dn)=0 v(xtop.dnb)={vdd}")
    return [f".ic v(xtop.n0)=0 v(xtop.n4)={{vdd / 2}} v(vctrl)={vctrl:.6f} v(xtop.xlf.vc1)={vctrl:.6f}{rest}"]


def ip_deck(start, band, trim, stop, reference, enable_at=None, model=False, step=2e-12, probed=False):
    """The whole IP with its lane loads, started from the .ic lines of start. Without enable_at the pump stays
    off. With probed, each block's supply current is measured over the last five reference cycles. Every run
    leaves its last time point in state.ic."""
    top = ngspice.ROOT / "spice" / "kobring_top.sp"
    groups = []
    if probed:
        text, groups = probed_top(top.read_text())
        lines = [text]
    else:
        lines = [f".include {top}"]
    if model:
        lines += [f".include {path}" for path in sorted((ngspice.ROOT / "model").glob("*.sp"))]
        lines += [f".param band_code={band} trim_code={trim}", ngspice.kit_cells(["BUFx2_ASAP7_75t_R"])]
    lines += stimulus(band, trim, reference, enable_at)
    lines += ["vlane vlane 0 {vdd}", f"xtop {PORTS.replace(' vss', ' 0')} {'kobring_top_probed' if probed else 'kobring_top'}"]

    # lane loads: 20 fF and one inverter of four INVx2 on every phase
    for k in range(8):
        lines += [f"clane{k} ph{k} 0 20f", f"nlane{k}n lane{k} ph{k} 0 0 nmos_rvt l=20n nfin=24",
                  f"nlane{k}p lane{k} ph{k} vlane vlane pmos_rvt l=20n nfin=24", f"clane{k}out lane{k} 0 {{cwire}}"]

    lines += list(start)
    options, step = (BEHAVIOURAL_OPTIONS, 2 * step) if model else (TRANSISTOR_OPTIONS, step)
    lines += [options, f".tran 1p {stop:.4e} 0 {step:.3e}"]
    probes = "v(xtop.n0) v(xtop.n4) v(ref) v(fb_clk) v(vctrl) v(refsrc)"
    window = f"from={max(0.0, stop - 5 * REF_PERIOD):.4e} to={stop:.4e}"
    lines += [".control", "run", f"wrdata wave.txt {probes}", f"wrnodev {STATE}",
              f"meas tran supply avg i(vdd) {window}"]
    lines += [f"meas tran supply_{group} avg i(v.xtop.vp_{group}) {window}" for group in groups]
    lines.append(".endc")
    return "\n".join(lines)


def oscillator_lines(fit, start, vctrl="vctrl"):
    """The loop model's oscillator and dividers at the preset's band and trim, held still until start.

    loop_vco is given one band whose line passes through the preset's frequency and gain at v0, and XSPICE
    dividers by 2 and 10 make fb_clk. The ring's phase stays put until start, so the first feedback edge comes a
    fixed delay after it, and fb_clk's edge ramps over the transistor run's rise time.
    """
    vdd, temp = ngspice.corner()
    band_hz = fit["f0"] - fit["gain"] * (fit["v0"] - vdd / 2)
    values = {f"f{k}": band_hz for k in range(16)} | {"vdd": vdd, "t0": -40, "t1": 25, "t2": 125}
    for k in range(3):
        values |= {f"scale{k}": 1.0, f"k1_{k}": fit["gain"] / band_hz, f"k2_{k}": 0.0}
    parameters = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    bridge_edge = fit["rise"] / 0.6  # the bridge ramps linearly, so 20 to 80% takes 0.6 of it
    return [f"vvco_band vco_band 0 {fit['band']}", f"vvco_trim vco_trim 0 {fit['trim']}",
            f"vvco_temp vco_temp 0 {temp}", "vvco_zero vco_zero 0 0",
            f"nvco {vctrl} vco_band vco_trim vco_temp vco_zero vco_zero vco_freq vco_fdiv ring_fit",
            f".model ring_fit loop_vco {parameters}",
            "rvco_freq vco_freq 0 1e9", "rvco_fdiv vco_fdiv 0 1e9",
            f"vvco_start vco_start 0 pwl(0 0 {start:.9e} 0 {start + 1e-15:.9e} 1)",
            # a d_osc at zero frequency complains, so the held ring runs at 1 Hz
            "bvco_run vco_run 0 v = v(vco_start) > 0.5 ? v(vco_fdiv) : 1e-9",
            "avco vco_run vco_ring vco_edges",
            ".model vco_edges d_osc (cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0"
            " rise_delay=1e-12 fall_delay=1e-12)",
            "avco_div2 vco_ring vco_half vco_div2",
            ".model vco_div2 d_fdiv (div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)",
            "avco_div10 vco_half vco_fb vco_div10",
            ".model vco_div10 d_fdiv (div_factor=10 high_cycles=5 i_count=0 rise_delay=1e-12 fall_delay=1e-12)",
            "avco_out [vco_fb] [fb_clk] vco_bridge",
            f".model vco_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2}"
            f" t_rise={bridge_edge:.4e} t_fall={bridge_edge:.4e})"]


def first_edge_delay(fit, osdi):
    """Delay from the oscillator's start to its first feedback edge at vdd/2, vctrl held at the preset."""
    vdd, _ = ngspice.corner()
    start = 1e-9
    lines = [f"vvctrl vctrl 0 {fit['v0']:.6f}", *oscillator_lines(fit, start), "cfb fb_clk 0 1f",
             ".options method=trap", f".tran 1p {start + 2 * REF_PERIOD:.4e} 0 5p",
             ".control", f"pre_osdi {osdi}", "run", "wrdata start.txt v(fb_clk)", ".endc"]
    ngspice.run("oscillator_start", "\n".join(lines), cells=False)
    time, (fb,) = ngspice.read_table(ngspice.environment()[0] / "start.txt", 1)
    edges = measure.crossings(time, fb, vdd / 2)
    if edges.size < 2 or not start < edges[0] < start + 0.1 * REF_PERIOD:
        raise measure.MeasureError(f"the held oscillator's first edges came at {edges * 1e9} ns")
    if abs(edges[1] - edges[0] - RATIO / fit["f0"]) > 0.1e-12:
        raise measure.MeasureError(f"the oscillator's divided period is {(edges[1] - edges[0]) * 1e12:.2f} ps, "
                                   f"not {RATIO / fit['f0'] * 1e12:.2f} ps")
    return float(edges[0] - start)


def oscillator_start(aligned, delay, f0):
    """Start of the held oscillator that puts a feedback edge on aligned, within the first divided period.

    Starting a whole number of periods ahead of the aligned edge lets the PFD see pairs of edges from the first
    reference edge on; a lone reference edge would hold UP for a period and the idle pump would leak charge
    onto vctrl.
    """
    period = RATIO / f0
    if not 0 <= delay < period or aligned - delay < 0.1e-9:
        raise measure.MeasureError(f"no start puts an edge on {aligned * 1e9:g} ns with a {delay * 1e12:g} ps delay")
    start = aligned - delay
    return start - period * math.floor((start - 0.1e-9) / period)


def edge_grid(reference, stop):
    """PWL source on a node of its own with a corner every EDGE_GRID around each edge of the reference's points."""
    corners = []
    for (start, low), (end, high) in zip(reference, reference[1:]):
        if low != high:
            before, after = EDGE_WINDOWS[high > low]
            middle = (start + end) / 2
            corners += list(middle - before + EDGE_GRID * np.arange(round((before + after) / EDGE_GRID)))
    corners = [moment for moment in sorted(set(corners)) if 0 < moment < stop]
    if not corners:
        raise measure.MeasureError("the reference has no edge to hold the step at")
    pairs = " ".join(f"{moment:.6e} {index % 2}" for index, moment in enumerate(corners))
    return [f"vgrid grid 0 pwl(0 0 {pairs})", "rgrid grid 0 1k"]


def settle_deck(start, fit, reference, enable_at, stop, osdi, model=False, step=None):
    """Bias, PFD, pump, filter and comparators on transistors around the loop model's oscillator and dividers.
    Without step the step follows the edge grid, and with one it is held to it throughout."""
    lines = []
    if model:
        lines += [f".include {ngspice.ROOT / 'model' / name}.sp" for name in
                  ("parameters", "kobring_bias", "kobring_pfd", "kobring_cp", "kobring_lf", "kobring_wcomp")]
        lines.append(ngspice.kit_cells(["BUFx2_ASAP7_75t_R"]))
    lines += stimulus(fit["band"], fit["trim"], reference, enable_at)
    lines += ["xbias pd nbias pbias icp_ref vdd 0 kobring_bias",
              "xpfd ref fb_clk up upb dn dnb vdd 0 kobring_pfd",
              "xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en vctrl icp_ref vdd 0 kobring_cp",
              "xlf vctrl preset vmid vdd 0 kobring_lf",
              "xwcomp vctrl nbias vmid win_hi win_lo vdd 0 kobring_wcomp"]
    lines += oscillator_lines(fit, fit["start"])
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "icp_ref", "up", "upb", "dn", "dnb",
                                                         "vctrl", "vmid", "win_hi", "win_lo", "fb_clk")]
    lines += list(start)
    if step is None:
        lines += edge_grid(reference, stop) + [SETTLE_OPTIONS, f".tran 1p {stop:.4e} 0 {SETTLE_TAIL_STEP:.3e}"]
    else:
        lines += [TRANSISTOR_OPTIONS, f".tran 1p {stop:.4e} 0 {step:.3e}"]
    lines += [".control", f"pre_osdi {osdi}", "run", "wrdata settle.txt v(ref) v(fb_clk) v(vctrl)", ".endc"]
    return "\n".join(lines)


def free_run(vctrl, band, trim, model, index, previous=None):
    """Ring frequency, feedback edges, reference buffer delay and feedback rise time of the whole IP, pump off.

    The run starts from the kick, with the reference at any phase, or from the end of the previous preset run
    with vctrl and the filter moved to vctrl and the reference on the feedback edges carried on from that run.
    """
    folder = ngspice.environment()[0] / f"preset{index}"
    folder.mkdir(exist_ok=True)
    if previous is None:
        start, reference = kick(vctrl, model), reference_wave(1e-9, PRESET_RUN, math.inf)
    else:
        start, reference, _ = carried_on(previous, vctrl, PRESET_RUN)
    retried(f"preset{index}", lambda step: ip_deck(start, band, trim, PRESET_RUN, reference, model=model, step=step),
            PRESET_STEPS, minutes=15, cells=not model, folder=folder)
    time, (n0, n4, ref, fb, _, source) = ngspice.read_table(folder / "wave.txt", 6)
    vdd, _ = ngspice.corner()
    return {"f0": measure.frequency(time, n0 - n4, 0.0, start=COUNT_START), "state": folder / STATE,
            "edges": measure.crossings(time, fb, vdd / 2),
            "delay": buffer_delay(time, source, ref, vdd / 2),
            "rise": rise_time(time, fb, 0.2 * vdd, 0.8 * vdd)}


@functools.cache
def merged_cells():
    """The corner's cells with parallel copies of a device merged, written once for every run of the bench."""
    return ngspice.merged_cells()


def retried(name, deck, steps, minutes, cells=True, folder=None):
    """Run deck(step) at each step in turn until one finishes; only a time-step stall moves on to the next.
    With cells the deck runs on the corner's cells with parallel devices merged."""
    include = f".include {merged_cells()}\n" if cells else ""
    return ngspice.with_shorter_steps(
        steps, lambda step: ngspice.run(name, include + deck(step), folder=folder, minutes=minutes, cells=False), name)


def settle_run(deck, cells, folder):
    """The settling run on its edge grid, and once more at a 2 ps step throughout if that stalls."""
    try:
        return retried("settle", deck, (None,), minutes=30, cells=cells, folder=folder)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print("settle: time-step stall on the edge grid, run again at a 2 ps step", flush=True)
        return retried("settle", deck, (2e-12,), minutes=30, cells=cells, folder=folder)


# RUNNING START

def read_state(path, stop):
    """Node voltages that wrnodev wrote at the last time point of a run that stopped at stop, as {node: volts}."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    text = path.read_text()
    recorded = re.search(r"(?m)^\* Recorded at simulation time: (\S+)\s*$", text)
    if not recorded or abs(float(recorded[1]) - stop) > 1e-13:
        raise measure.MeasureError(f"{path} was not written at the run's end, {stop:g} s")
    state = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = ([-+0-9.eE]+)", line.strip())
        if not match:
            raise measure.MeasureError(f"{path}: line '{line}' is not a node voltage")
        state[match[1].lower()] = float(match[2])
    if "vctrl" not in state or "xtop.xlf.vc1" not in state:
        raise measure.MeasureError(f"{path} holds no filter node")
    return state


def ic_lines(state):
    return [f".ic v({node})={value:.9g}" for node, value in state.items()]


def settle_state(state):
    """The nodes of the whole IP's state that the settling deck holds, under that deck's names: the loop blocks
    and their nets, and the stimulus. fb_clk is left to the model's dividers."""
    found = {}
    for node, value in state.items():
        inner = node.removeprefix("xtop.")
        if node.startswith("xtop."):
            if inner.split(".")[0] in SETTLE_BLOCKS and "." in inner or inner in SETTLE_NETS:
                found[inner] = value
        elif not IP_ONLY.match(node) and not node.startswith("xtop"):
            found[node] = value
    if "vctrl" not in found or "xlf.vc1" not in found:
        raise measure.MeasureError("the state holds no filter node")
    return found


def started(log, name):
    """Refuse a run whose log shows an initial condition on a node that the deck does not have."""
    missing = re.findall(r"(?im)^\s*warning\s*:\s*ic on non-existent node - (\S+)", log)
    if missing:
        raise ngspice.SimulationError(f"{name}: {len(missing)} nodes of the start are not in the deck, "
                                      f"first {missing[0]}")
    return log


def frequency_drift(time, wave, start, stop, cycles=DRIFT_CYCLES):
    """Frequency over the last `cycles` cycles before stop, and its change against the first `cycles` cycles
    after start as a share of the first."""
    edges = measure.crossings(time, wave, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 * cycles + 2:
        raise measure.MeasureError(f"{edges.size} ring edges in the drift window, fewer than {2 * cycles + 2}")
    first = cycles / (edges[cycles] - edges[0])
    last = cycles / (edges[-1] - edges[-1 - cycles])
    return float(last), float(last / first - 1)


def carried_edge(edges, elapsed, period, delay):
    """The first feedback edge of a run restarted at `elapsed` of the run that gave edges, carried on at period,
    that comes at least FIRST_LEAD plus the reference buffer's delay after the restart, in the new run's time."""
    edges = np.asarray(edges, float)
    edges = edges[edges <= elapsed]
    if edges.size < 1:
        raise measure.MeasureError("the run gave no feedback edge to carry on")
    if not 0 <= delay < REF_PERIOD / 4:
        raise measure.MeasureError(f"a reference buffer delay of {delay * 1e12:g} ps is not credible")
    return edges[-1] - elapsed + period * math.ceil((elapsed + FIRST_LEAD + delay - edges[-1]) / period)


def carried_on(previous, vctrl, stop):
    """Start lines, reference and first aligned feedback edge of a run from the end of a preset run, with vctrl
    and the filter at vctrl.

    The reference's edges meet the feedback edges carried on at the preset run's frequency, so that UP and DN
    only pulse. A disabled pump leaks from a held UP or DN (0.6 mV of vctrl in 60 ns at ss and 125 C).
    """
    start = ic_lines(read_state(previous["state"], PRESET_RUN) | {"vctrl": vctrl, "xtop.xlf.vc1": vctrl})
    aligned = carried_edge(previous["edges"], PRESET_RUN, RATIO / previous["f0"], previous["delay"])
    return start, reference_wave(aligned - previous["delay"], stop, math.inf), aligned


def running_start(fit, model, probed):
    """Free run of the whole IP from the end of the preset run, pump off and the reference on the feedback edges.
    It stops three quarters of a period after a reference edge, with the reference low and the PFD at rest.
    Returns its last time point, its feedback edges and the frequency and drift of its last FREE_RUN."""
    vdd, _ = ngspice.corner()
    folder = ngspice.environment()[0] / "free"
    folder.mkdir(exist_ok=True)
    _, _, aligned = carried_on(fit, fit["v0"], 0.0)
    stop = aligned + REF_PERIOD * (math.ceil((FREE_LEAD + FREE_RUN - aligned) / REF_PERIOD - 0.75) + 0.75)
    # whole picoseconds, which the deck's five digits give exactly, so that wrnodev's time matches stop
    stop = round(stop * 1e12) * 1e-12
    start, reference, _ = carried_on(fit, fit["v0"], stop)
    log = retried("free", lambda step: ip_deck(start, fit["band"], fit["trim"], stop, reference, model=model,
                                               step=step, probed=probed),
                  PRESET_STEPS, minutes=LONG_RUN_MINUTES, cells=not model, folder=folder)
    started(log, "free")
    time, (n0, n4, _, fb, _, _) = ngspice.read_table(folder / "wave.txt", 6)
    frequency, drift = frequency_drift(time, n0 - n4, stop - FREE_RUN, stop)
    state = read_state(folder / STATE, stop)
    return {"state": state, "f0": frequency, "drift": drift, "v0": state["vctrl"], "stop": stop,
            "edges": measure.crossings(time, fb, vdd / 2)}


def running_timing(edges, stop, delay):
    """First reference source edge, pump enable and aligned feedback edge of a check that starts where the free
    run stopped, with the free run's feedback edges carried on at the period of its last four.

    The first reference edge at the PFD meets the first feedback edge at least FIRST_LEAD plus the buffer delay
    after the start, and the pump is enabled half a period later.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges <= stop]
    if edges.size < 5:
        raise measure.MeasureError("the free run ended with fewer than five feedback edges")
    period = (edges[-1] - edges[-5]) / 4
    if abs(period / REF_PERIOD - 1) > 0.01:
        raise measure.MeasureError(f"a feedback period of {period * 1e9:g} ns is not the reference's")
    aligned = carried_edge(edges, stop, period, delay)
    return aligned - delay, aligned + REF_PERIOD / 2, aligned


# MODEL AGREEMENT

class FitError(RuntimeError):
    def __init__(self, message, cpu_seconds=0.0):
        super().__init__(message)
        self.cpu_seconds = cpu_seconds


def corner_fit(folder):
    """The fit bench at the corner in a process of its own, into folder/fit.json. Returns the fit and the CPU
    seconds of the process and its runs.

    The fit bench runs up to three decks at once, so it is held to one core, where it runs one at a time beside
    the free run. wait4 gives its own CPU, which also reaches this process's count of its children.
    """
    where, header, netlist = ngspice.environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "fit.json"
    target.unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    environment.setdefault("SPICE_USERINIT_DIR", str(where))
    core = str(max(os.sched_getaffinity(0)))
    command = ["taskset", "-c", core, sys.executable, str(FIT_BENCH), "--out", str(target)]
    with open(folder / "fit.log", "w") as log:
        process = subprocess.Popen(command, cwd=ngspice.ROOT, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode:
        raise FitError(f"the fit bench exited with {process.returncode}; see {folder / 'fit.log'}", cpu)
    try:
        return checked_fit(json.loads(target.read_text())), cpu
    except (OSError, ValueError, FitError) as error:
        raise FitError(f"no fit of the corner from the fit bench ({error})", cpu) from None


def checked_fit(fit):
    """The fit, if it was made at the bench's own supply and temperature."""
    vdd, temp = ngspice.corner()
    try:
        made_at = float(fit["corner"]["vdd"]), float(fit["corner"]["temp"])
    except (KeyError, TypeError, ValueError):
        raise ValueError("the fit names no corner") from None
    if abs(made_at[0] - vdd) > 1e-9 or abs(made_at[1] - temp) > 1e-9:
        raise ValueError(f"the fit was made at {made_at[0]:g} V and {made_at[1]:g} C, not {vdd:g} V and {temp:g} C")
    return fit


def model_step(fit, band, trim, folder, osdi):
    """The loop model's phase errors over the settling run's length after the check's step, from its own lock
    point at band and trim."""
    cycles = int(round(SETTLED_RUN / REF_PERIOD))
    errors, before, vctrl = loop_model.phase_step(fit, band, trim, cycles, folder, osdi, STEP)
    return {"errors": errors, "before": before, "vctrl": vctrl}


def model_agreement(model_errors, check_errors, check_settled):
    """agreement() of the responses to the step over every cycle of the check, each against its own settled
    error: the model's the mean of its last SETTLED_TAIL cycles, the check's check_settled, which the settling
    run gives. The model must cover the check and more than twice SETTLED_TAIL cycles."""
    model_errors, check_errors = np.asarray(model_errors, float), np.asarray(check_errors, float)
    if model_errors.size < max(check_errors.size, 2 * SETTLED_TAIL + 1):
        raise measure.MeasureError(f"the model has {model_errors.size} cycles after the step, the check "
                                   f"{check_errors.size}")
    if not (np.isfinite(check_settled) and np.all(np.isfinite(model_errors[-SETTLED_TAIL:]))):
        raise measure.MeasureError("the settled errors are not numbers")
    settled = float(np.mean(model_errors[-SETTLED_TAIL:]))
    return agreement(model_errors[:check_errors.size] - settled, check_errors - check_settled), settled


# EDGE MEASUREMENTS

def buffer_delay(time, source, buffered, level):
    """Mean delay from each rising crossing of source to the next rising crossing of buffered."""
    inputs = measure.crossings(time, source, level)
    outputs = measure.crossings(time, buffered, level)
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasureError("no buffered reference edge follows a source edge")
    delays = np.array(delays)
    if np.ptp(delays) > 1e-12 or delays.max() > REF_PERIOD / 4:
        raise measure.MeasureError(f"reference buffer delays {delays * 1e12} ps are not one delay")
    return float(delays.mean())


def rise_time(time, value, low, high):
    """Mean time from the low to the high level over the rising edges that pass both."""
    if not low < high:
        raise measure.MeasureError("the low level must lie under the high level")
    lows = measure.crossings(time, value, low)
    highs = measure.crossings(time, value, high)
    rises = []
    for edge in highs:
        earlier = lows[lows < edge]
        if earlier.size and edge - earlier[-1] < REF_PERIOD / 4:
            rises.append(edge - earlier[-1])
    if not rises:
        raise measure.MeasureError("no rising edge passes both levels")
    return float(np.mean(rises))


def next_vctrl(points, vdd):
    """Secant step on the band's points, or a first step from the guessed gain."""
    (v1, f1), (v2, f2) = ([(0.0, 0.0)] + points)[-2:] if len(points) == 1 else points[-2:]
    if len(points) == 1 or f1 == f2:
        slope = GAIN_GUESS * f2
    else:
        slope = (f2 - f1) / (v2 - v1)
    return v2 + (TARGET_HZ - f2) / slope, slope


def start_point(vdd):
    """Band and vctrl at which the search starts: the process's entry in START, or the window's middle."""
    return START.get(os.environ.get("SIGNOFF_PROCESS", "").lower(), (BAND_START, 0.5 * vdd))


def gain_pair(vctrl, low):
    """The first pair of runs on a band, in the order run: a second point GAIN_SPAN under vctrl, or over it
    where that leaves the window, then vctrl."""
    return [vctrl - GAIN_SPAN if vctrl - GAIN_SPAN >= low else vctrl + GAIN_SPAN, vctrl]


def search_runs(trials, band, trim, model, first, latest):
    """Preset runs at the levels of trials side by side, from latest, the end of the last run, or from the kick
    while there is none. The kick's operating point fails at some points of the second cut, so such a run is made
    again from the end of a run beside it."""
    if latest is not None:
        with ThreadPoolExecutor(max_workers=ngspice.workers(len(trials))) as pool:
            return list(pool.map(lambda pair: free_run(pair[1], band, trim, model, first + pair[0], latest)
                                 | {"kicked": False}, enumerate(trials)))


    def kicked(pair):
        try:
            return free_run(pair[1], band, trim, model, first + pair[0]) | {"kicked": True}
        except ngspice.SimulationError as error:
            return error

    with ThreadPoolExecutor(max_workers=ngspice.workers(len(trials))) as pool:
        found = list(pool.map(kicked, enumerate(trials)))
    done = [result for result in found if isinstance(result, dict)]
    for index, result in enumerate(found):
        if isinstance(result, dict):
            continue
        if not done:
            raise result
        print(f"preset{first + index}: {result}; run again from the end of another run", flush=True)
        found[index] = free_run(trials[index], band, trim, model, first + index, done[0]) | {"kicked": False}
    return found


def preset(trim, model):
    """Band and vctrl for TARGET_HZ with the pump off.

    The first pair of runs starts from the kick, and every later run from the end of the run before it with
    vctrl and the filter moved. A kicked ring reads about 0.1% slow at the second cut's tt for tens of
    nanoseconds, so only runs from a running ring may end the search. Each band starts with a pair of runs side
    by side, which gives the gain, and goes on by Newton steps on vctrl; a band step follows when the estimate
    leaves the window.
    """
    vdd, _ = ngspice.corner()
    low, high = 0.35 * vdd, 0.65 * vdd
    band, vctrl = start_point(vdd)
    trials, tried, runs, latest = gain_pair(vctrl, low), {}, 0, None
    while runs + len(trials) <= PRESET_RUNS:
        points = tried.setdefault(band, [])
        found = search_runs(trials, band, trim, model, runs, latest)
        latest = found[-1]
        runs += len(trials)
        batch = [(level, result["f0"], result) for level, result in zip(trials, found)]
        points += batch
        if len(batch) == 2:
            gain = next_vctrl([point[:2] for point in batch], vdd)[1]
        # Runs from a running ring still read within a few 1e-4 of one another at equal vctrl, so a secant over
        # points under a millivolt apart can be far off. Steps after the pair take the pair's gain.
        level, frequency = ([point[:2] for point in points if not point[2]["kicked"]] or [batch[-1][:2]])[-1]
        estimate, slope = level + (TARGET_HZ - frequency) / gain, gain
        inside = [point for point in batch if not point[2]["kicked"]
                  and abs(point[1] / TARGET_HZ - 1) < TOLERANCE and low <= point[0] <= high]
        if inside:
            level, frequency, result = min(inside, key=lambda point: abs(point[1] - TARGET_HZ))
            return result | {"band": band, "trim": trim, "v0": level, "gain": slope, "runs": runs}
        if band == 15 and estimate > high or band == 0 and estimate < low:
            break
        if low <= estimate <= high:
            trials = [estimate]
            continue
        level, frequency, _ = points[-1]
        at_middle = frequency * (1 + (0.5 * vdd - level) * slope / frequency)
        jump = round(math.log(TARGET_HZ / at_middle) / math.log(BAND_RATIO_GUESS))
        jump = min(15, max(0, band + (jump or (1 if estimate > high else -1)))) - band
        band += jump
        guess = 0.5 * vdd + (TARGET_HZ - at_middle * BAND_RATIO_GUESS ** jump) / slope
        trials = gain_pair(min(high, max(low, guess)), low)
    raise ngspice.SimulationError(f"no band and vctrl gave {TARGET_HZ / 1e9:g} GHz within the window in {runs} runs")


def phase_errors(time, ref, fb, enable_at):
    vdd, _ = ngspice.corner()
    reference = measure.crossings(time, ref, vdd / 2)
    reference = reference[(reference > enable_at) & (reference < time[-1] - REF_PERIOD / 2)]
    errors, counts = measure.edge_errors(reference, measure.crossings(time, fb, vdd / 2), REF_PERIOD)
    return reference, errors, counts


def correction_sign(errors, vctrl_start, vctrl_end):
    """1 when vctrl moved against the first phase error and the error shrank; a late feedback edge must raise vctrl."""
    first, last = errors[0], errors[-1]
    if not (np.isfinite(first) and np.isfinite(last)) or first == 0:
        raise measure.MeasureError("the check run has no phase error to correct")
    moved = vctrl_end - vctrl_start
    return int(np.sign(moved) == np.sign(first) and abs(last) < abs(first))


def agreement(model_errors, transistor_errors):
    """Largest difference of the two phase-step responses over the common cycles, as a share of the step."""
    cycles = min(model_errors.size, transistor_errors.size)
    difference = np.abs(model_errors[:cycles] - transistor_errors[:cycles])
    if cycles < 2 or not np.all(np.isfinite(difference)):
        raise measure.MeasureError("the runs have no common settled cycles to compare")
    return 100 * difference.max() / STEP


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, default=512, help="trim code of the preset")
    parser.add_argument("--model", action="store_true", help="behavioural blocks from model/ in the transistor runs")
    parser.add_argument("--power", action="store_true", help="power of each block group in the ten-cycle check")
    args = parser.parse_args()
    began = time_module.monotonic()
    folder = ngspice.environment()[0]
    vdd, _ = ngspice.corner()
    cells = not args.model
    if cells:
        merged_cells()

    # preset: band and vctrl on the whole IP
    fit = preset(args.trim, args.model)
    preset_cpu = ngspice.cpu_minutes()

    # The corner's fit: the committed one when it is current and of this corner, as it is in the sign-off,
    # else the fit bench beside the free run, which runs one deck. The fit bench took 5.7 CPU-minutes of a
    # 28.1 CPU-minute bench at tt on two cores and slowed the free run beside it (whole run of 49e2f85).
    header = ngspice.environment()[1]
    corner, reason = fitting.committed(fitting.corner_values(header))
    fitter = ThreadPoolExecutor(max_workers=1)
    fitted = fitter.submit(corner_fit, folder / "fit") if corner is None else None
    print(f"model_fit = {'the fit bench in this run, ' + reason if corner is None else 'committed, current'}")

    # running start: free run from the preset run's end, held to its drift limit
    try:
        free = running_start(fit, args.model, args.power)
    finally:
        fitter.shutdown(wait=True)
    fit_cpu, failure = 0.0, None
    if fitted is not None:
        try:
            corner, fit_cpu = fitted.result()
        except (FitError, OSError) as error:
            corner, fit_cpu, failure = None, getattr(error, "cpu_seconds", 0.0), error
    free_cpu = ngspice.cpu_minutes() - preset_cpu - fit_cpu / 60
    print(f"free_ghz = {free['f0'] / 1e9:.5f}")
    print(f"free_drift_pct = {100 * free['drift']:.4f}")
    print(f"free_drift_limit_pct = {100 * DRIFT_LIMIT:.4f}")
    print(f"free_cpu_minutes = {free_cpu:.2f}", flush=True)
    if abs(free["drift"]) >= DRIFT_LIMIT:
        sys.exit(f"loop: the free run drifted {100 * free['drift']:+.4f}% over its last {FREE_RUN * 1e9:g} ns, "
                 f"more than {100 * DRIFT_LIMIT:.4f}%")
    first, enable_at, aligned = running_timing(free["edges"], free["stop"], fit["delay"])
    fit |= {"f0": free["f0"], "v0": free["v0"]}

    # The check and the settling run need only the running start, so they run side by side, each in its own folder
    stop = enable_at + CHECK_CYCLES * REF_PERIOD + CHECK_TAIL
    reference = reference_wave(first, stop, enable_at)
    osdi = compile_vco(folder).resolve()
    fit["start"] = oscillator_start(aligned, first_edge_delay(fit, osdi), fit["f0"])

    # the loop model's step, from the corner fit
    # A failed fit or model run fails the agreement alone, after the other figures are printed.
    before_model, response = ngspice.cpu_minutes(), None
    if failure is None:
        try:
            response = model_step(corner, fit["band"], fit["trim"], folder / "model_step", osdi)
        except (loop_model.ModelError, ngspice.SimulationError, OSError, ValueError, KeyError) as error:
            failure = error
    model_cpu = ngspice.cpu_minutes() - before_model
    settle_stop = enable_at + SETTLED_RUN + REF_PERIOD
    settle_reference = reference_wave(first, settle_stop, enable_at)
    check_start, settle_start = ic_lines(free["state"]), ic_lines(settle_state(free["state"]))
    check_folder, settle_folder = folder / "check", folder / "settle"
    for place in (check_folder, settle_folder):
        place.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=ngspice.workers(2)) as pool:
        check = pool.submit(retried, "check", lambda step: ip_deck(check_start, fit["band"], fit["trim"], stop,
                                                                   reference, enable_at, args.model, step, args.power),
                            (2e-12, 1.5e-12), minutes=LONG_RUN_MINUTES, cells=cells, folder=check_folder)
        settle = pool.submit(settle_run, lambda step: settle_deck(settle_start, fit, settle_reference, enable_at,
                                                                  settle_stop, osdi, args.model, step),
                             cells, settle_folder)
        log = started(check.result(), "check")
        started(settle.result(), "settle")

    # transistor check: ten reference cycles from lock, reference stepped late
    time, (_, _, ref, fb, vctrl, _) = ngspice.read_table(check_folder / "wave.txt", 6)
    check_edges, check_errors, check_counts = phase_errors(time, ref, fb, enable_at)
    count_ok = int(check_counts.size >= CHECK_CYCLES and np.all(check_counts == 1))
    # the second cut's loop crosses zero error within ten cycles, so the sign is read over the first one
    around = check_edges[0] + np.array([-0.5, 0.5]) * REF_PERIOD
    sign_ok = correction_sign(check_errors, *np.interp(around, time, vctrl))
    groups = probed_top((ngspice.ROOT / "spice" / "kobring_top.sp").read_text())[1] if args.power else []
    supplies = ngspice.measures(log, ["supply"] + [f"supply_{group}" for group in groups])
    supply = supplies["supply"]

    # settling run: fitted oscillator and divider, the loop's other blocks on transistors
    time, (ref, fb, _) = ngspice.read_table(settle_folder / "settle.txt", 3)
    settle_edges, settle_errors, settle_counts = phase_errors(time, ref, fb, enable_at)
    settle_locked = measure.lock_verdict(settle_errors, settle_counts, STEP)

    if response is not None:
        np.savetxt(folder / "model_error.txt", response["errors"], header="loop model: phase_error_s from the step")
    np.savetxt(folder / "phase_error.txt", np.column_stack([settle_edges, settle_errors]),
               header="settling run: reference_edge_s phase_error_s")
    np.savetxt(folder / "check_error.txt", np.column_stack([check_edges, check_errors]),
               header="transistor check: reference_edge_s phase_error_s")
    tail = settle_errors[-SETTLED_TAIL:]
    print(f"band {fit['band']}, trim {fit['trim']}, {fit['runs']} preset runs on transistors")
    print(f"preset_vctrl_v = {fit['v0']:.5f}")
    print(f"preset_ghz = {fit['f0'] / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {fit['gain'] / 1e9:.4f}")
    print(f"reference_buffer_ps = {fit['delay'] * 1e12:.3f}")
    print(f"fb_rise_ps = {fit['rise'] * 1e12:.3f}")
    print(f"transistor_count_ok = {count_ok}")
    print(f"transistor_sign_ok = {sign_ok}")
    print(f"transistor_first_error_ps = {check_errors[0] * 1e12:.3f}")
    print(f"transistor_start_offset_ps = {(check_errors[0] + STEP) * 1e12:.3f}")
    print(f"transistor_last_error_ps = {check_errors[-1] * 1e12:.3f}")
    print(f"settle_locked = {settle_locked}")
    print(f"settle_final_error_ps = {np.nanmean(tail) * 1e12:.3f}")
    print(f"settle_final_spread_ps = {np.ptp(tail) * 1e12:.3f}")
    print(f"settle_agreement_pct = {agreement(settle_errors, check_errors):.2f}")
    if response is not None:
        print(f"model_vctrl_v = {response['vctrl']:.5f}")
        print(f"model_start_error_ps = {response['before'] * 1e12:.3f}")
        print(f"model_first_error_ps = {response['errors'][0] * 1e12:.3f}")
        print(f"model_tenth_error_ps = {response['errors'][CHECK_CYCLES - 1] * 1e12:.3f}")
        figure, settled = model_agreement(response["errors"], check_errors, float(np.nanmean(tail)))
        print(f"model_settled_error_ps = {settled * 1e12:.3f}")
        # for the record: the same comparison of the errors as they are, each with its own static error in it
        print(f"agreement_raw_pct = {agreement(response['errors'][:check_errors.size], check_errors):.2f}")
        print(f"agreement_pct = {figure:.2f}")
    print(f"locked = {int(settle_locked and count_ok and sign_ok)}")
    print(f"power_mw = {-supply * vdd * 1e3:.4f}")
    for group in groups:
        print(f"power_{group}_mw = {supplies[f'supply_{group}'] * vdd * 1e3:.4f}")
    print(f"preset_cpu_minutes = {preset_cpu:.2f}")
    print(f"fit_cpu_minutes = {fit_cpu / 60:.2f}")
    print(f"model_step_cpu_minutes = {model_cpu:.3f}")
    print(f"check_and_settle_cpu_minutes = {ngspice.cpu_minutes() - preset_cpu - free_cpu - fit_cpu / 60 - model_cpu:.2f}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time_module.monotonic() - began) / 60:.2f}")
    if failure is not None:
        sys.exit(f"loop: no model agreement, {failure}")


if __name__ == "__main__":
    main()
