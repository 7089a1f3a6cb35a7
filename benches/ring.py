import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice  # noqa: E402

BANDS = 16
TRIM_MID = 512
WINDOW = 0.15                 # control window half-width, share of vdd
SOURCE_OHMS = 4e3             # loop filter resistor in front of vctrl
SETTLE = 0.06e-9              # after each band step
STEP_SETTLE = 0.2e-9          # after each step of the test current
VCTRL_SETTLE = 0.6e-9         # whole segment after each vctrl step
SLOWEST_HZ = 1.5e9            # floor for band 0 at vlo, ss and -40 C
BAND_SPREAD = 2.2             # floor for band 15 over band 0 at one vctrl
# Floors of each process at either temperature end, as (band 0 at vlo, band 15 over band 0)
CORNER_FLOORS = {"ss": (SLOWEST_HZ, BAND_SPREAD), "tt": (2.25e9, 2.0), "ff": (3.3e9, 1.7)}
OWN_PASSIVES = {"ss": 1.2, "tt": 1.0, "ff": 0.8}  # R and C scale at which each process's floors were set
HIGH_RISE = 1.1               # least rise of any band from vlo to vhi
GATE_PERIODS = 1.5            # periods of a band's floor in its gate
STEP_UA = 40.0                # known current step into vring for df/dI
STEPS = (2e-12, 1.5e-12)      # largest time step, then the retry after a stall


# CIRCUIT
def trim_lines(code):
    """Thermometer and binary line levels of a trim code, as (therm list, bin list) of 0 or 1."""
    if not 0 <= code <= 1023:
        raise ValueError(f"trim code {code} is outside 0..1023")
    high, low = divmod(code, 32)
    return [int(k < high) for k in range(31)], [(low >> k) & 1 for k in range(5)]


def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def circuit(band_sources, trim_code, vctrl_source, pd_source="0", inject="0", loads=True):
    """The ring with its band bank, trim DAC, bias, buffers, taps and loads, fed by the given sources.
    inject is the source of a test current into vring.
    Without loads the buffers, taps and divider are left out, which only a DC supply figure allows."""
    therm, binary = trim_lines(trim_code)
    nodes = " ".join(f"n{k}" for k in range(8))
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vcore vcore 0 {vdd}",
        f"Iinject 0 vring {inject}",
        "Vlane vlane 0 {vdd}",
        f"Vpd pd 0 {pd_source}",
        "Vbiaspd biaspd 0 0",
        "Xbias biaspd nbias pbias icp_ref vdd 0 kobring_bias",
        "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
        f"Vctl vsrc 0 {vctrl_source}",
        f"Rctl vsrc vctrl {SOURCE_OHMS:g}",
        "Xboot pd byp bypb vdd 0 kobring_boot",
        f"Xring vctrl pd nbias byp bypb vring {nodes} vcore 0 kobring_ring",
        f"Xband {nodes} band3 band2 band1 band0 vdd 0 kobring_band",
        "Xtrim " + " ".join(f"therm{k}" for k in range(30, -1, -1)) + " bin4 bin3 bin2 bin1 bin0 vring nbias byp bypb vcore 0 kobring_trim",
    ]
    for k in range(4):
        lines.append(f"Vband{k} band{k} 0 {band_sources[k]}")
    for k in range(31):
        lines.append(f"Vth{k} therm{k} 0 {'{vdd}' if therm[k] else 0}")
    for k in range(5):
        lines.append(f"Vbin{k} bin{k} 0 {'{vdd}' if binary[k] else 0}")

    if not loads:
        lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("vctrl", "nbias", "pbias", "icp_ref")]
        return "\n".join(lines) + "\n"

    # phase buffers with their lane loads
    for k in range(8):
        lines += [f"Xobuf{k} n{k} n{(k + 4) % 8} lane{k} vdd 0 kobring_obuf",
                  f"Clane{k} lane{k} 0 {{20e-15*cscale}}",
                  f"Nlanen{k} lout{k} lane{k} 0 0 nmos_rvt l=20n nfin=24",
                  f"Nlanep{k} lout{k} lane{k} vlane vlane pmos_rvt l=20n nfin=24",
                  f"Cwl{k} lane{k} 0 {{cwire}}",
                  f"Cwlo{k} lout{k} 0 {{cwire}}"]

    # taps 0 and 4 clock the divider, the others drive its clock-pin replica
    for k in range(8):
        lines += [f"Xtap{k} n{k} n{(k + 4) % 8} tap{k} vdd 0 kobring_tap", f"Cwt{k} tap{k} 0 {{cwire}}"]
        if k not in (0, 4):
            lines.append(f"Xtapload{k} tap{k} vdd 0 kobring_tapload")
    lines += ["Xdiv2 tap0 tap4 divp divn nbias vdd 0 kobring_div2", "Cwdp divp 0 {cwire}", "Cwdn divn 0 {cwire}"]
    for net in ("vctrl", "nbias", "pbias", "icp_ref"):
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")
    return "\n".join(lines) + "\n"


# STEPPED TRANSIENT
def plan(vdd, bands=range(BANDS)):
    """Segments as (band, vctrl, kind) with vctrl held while the band steps: band 15 at vmid for
    start-up, the bands down at vhi and up at vlo, then band 15 at vmid again, off, on and off for
    a current step into vring. The gain is read last, because the ring's supply current drifts
    for nanoseconds after pd falls. A segment after each vctrl change is discarded, and two
    before the gain, because the V-to-I mirror settles slowly."""
    vmid, half = vdd / 2, WINDOW * vdd
    top, bottom = max(bands), min(bands)
    segments = [(top, vmid, "start"), (top, vmid + half, "settle")]
    segments += [(band, vmid + half, "high") for band in sorted(bands, reverse=True)]
    segments.append((bottom, vmid - half, "settle"))
    segments += [(band, vmid - half, "low") for band in sorted(bands)]
    segments += [(top, vmid, "settle"), (top, vmid, "settle"), (top, vmid, "mid"), (top, vmid, "step"),
                 (top, vmid, "after")]
    return segments


def pwl(levels, bounds, edge=20e-12):
    """PWL text that holds levels[k] from bounds[k - 1] to bounds[k] (levels[0] from time 0)."""
    if len(bounds) != len(levels) - 1:
        raise ValueError("one boundary is needed between every two levels")
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        when = bounds[k - 1]
        points += [(when, levels[k - 1]), (when + edge, levels[k])]
    return "pwl(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in points) + ")"


def floor_frequency(band, slowest=SLOWEST_HZ, spread=BAND_SPREAD):
    """Lowest frequency expected of a band, by default at ss and 125 C. The period is taken as linear
    in the band code, as it is for a binary bank on a current-fed ring, between band 0 at slowest and
    band 15 at spread times that."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    share = band / (BANDS - 1)
    return slowest / (1 - share * (1 - 1 / spread))


def gate(band, slowest=SLOWEST_HZ, spread=BAND_SPREAD):
    """Frequency gate of a band's segment, GATE_PERIODS periods of its floor frequency."""
    return GATE_PERIODS / floor_frequency(band, slowest, spread)


def boundaries(segments, start, windows=None):
    """End time of every segment. A band's segment settles briefly and then holds its gate (gates()
    unless windows gives them), the segments of the current step settle longer, and a segment after
    a vctrl change is VCTRL_SETTLE long."""
    windows = gates(segments) if windows is None else windows
    if len(windows) != len(segments):
        raise ValueError("one gate is needed for every segment")
    lengths = []
    for (_, _, kind), window in zip(segments, windows):
        if kind == "settle":
            lengths.append(VCTRL_SETTLE)
        else:
            lengths.append((STEP_SETTLE if kind in ("mid", "step", "after") else SETTLE) + window)
    return list(start + np.cumsum(lengths))


def gates(segments):
    """Frequency gate of every segment, which ends with the segment."""
    return [VCTRL_SETTLE if kind == "settle" else gate(band) for band, _, kind in segments]


def sweep_gates(segments, process):
    """gates() with the bands of both sweeps gated on the floors of the process (CORNER_FLOORS), raised
    by HIGH_RISE at vhi. The first band of each sweep keeps its gate, so that band 15 at vhi and band 0
    at vlo, which give f_high and f_low, are read as long after their vctrl step as before, and so do
    the start and the current step."""
    slowest, spread = CORNER_FLOORS[process]
    windows = gates(segments)
    kinds = [kind for _, _, kind in segments]
    firsts = {kinds.index(kind) for kind in ("high", "low") if kind in kinds}
    for index, (band, _, kind) in enumerate(segments):
        if kind in ("high", "low") and index not in firsts:
            windows[index] = gate(band, slowest * (HIGH_RISE if kind == "high" else 1), spread)
    return windows


def short_gates(frequencies, segments, windows):
    """Indices of the band segments whose gate held fewer than GATE_PERIODS periods of the frequency
    read in it, or no reading at all."""
    return [index for index, ((_, _, kind), frequency, window) in enumerate(zip(segments, frequencies, windows))
            if kind in ("high", "low") and not frequency * window >= GATE_PERIODS * (1 - 1e-9)]


def segment_frequencies(time, n0, n4, ends, gates, centres=False):
    """Mean frequency of the n0 - n4 difference over whole periods in the last gates[k] before
    ends[k]. Both crossings are used, so a short gate still holds several half-periods. With
    centres, the midpoint of the edges used in each segment is returned as well."""
    frequencies, middles = [], []
    for k, (end, length) in enumerate(zip(ends, gates)):
        window = (time >= end - length) & (time <= end)
        edges = measure.crossings(time[window], (n0 - n4)[window], 0.0, "both")
        if edges.size < 3:
            raise measure.MeasureError(f"segment {k} holds {edges.size} crossings: the ring does not oscillate")
        # whole periods only, so that an unequal duty cycle does not bias the result
        edges = edges[:edges.size - (edges.size - 1) % 2]
        frequencies.append((edges.size - 1) / (2 * (edges[-1] - edges[0])))
        middles.append((edges[0] + edges[-1]) / 2)
    if centres:
        return np.array(frequencies), np.array(middles)
    return np.array(frequencies)


def kept_frequencies(time, n0, n4, segments, ends, gates):
    """segment_frequencies with centres for every segment but those after a vctrl change, which are
    discarded and read as nan, so that their few crossings never stop the bench."""
    frequencies, centres = np.full(len(segments), np.nan), np.full(len(segments), np.nan)
    kept = [k for k, (_, _, kind) in enumerate(segments) if kind != "settle"]
    frequencies[kept], centres[kept] = segment_frequencies(time, n0, n4, [ends[k] for k in kept],
                                                           [gates[k] for k in kept], centres=True)
    return frequencies, centres


def overlap(low, high):
    """Least overlap of adjacent bands as a share of the narrower span, in percent.
    low[b] and high[b] are the band's frequencies at vlo and vhi."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.size != high.size or low.size < 2:
        raise measure.MeasureError("overlap needs two or more bands at both window edges")
    span = high - low
    if np.any(span <= 0):
        raise measure.MeasureError("a band's frequency does not rise with vctrl")
    shares = [(high[b] - low[b + 1]) / min(span[b], span[b + 1]) for b in range(low.size - 1)]
    return 100 * min(shares)


def ring_gain(frequencies, centres, step):
    """Relative gain df/dI / f (1/A) from three settled segments: off, on with a current step into
    vring, and off again. The drift is taken out by interpolating the off segments to the centre
    of the on segment. A drift across the step larger than the step's own effect means the
    segments had not settled."""
    frequencies, centres = np.asarray(frequencies, float), np.asarray(centres, float)
    if frequencies.shape != (3,) or centres.shape != (3,) or not np.all(np.isfinite(frequencies)) \
            or not np.all(np.isfinite(centres)) or not np.isfinite(step) or step == 0:
        raise measure.MeasureError("the gain needs three frequencies, their times and a current step")
    if np.any(frequencies <= 0) or not centres[0] < centres[1] < centres[2]:
        raise measure.MeasureError("the gain segments must hold positive frequencies in time order")
    before, during, after = frequencies
    share = (centres[1] - centres[0]) / (centres[2] - centres[0])
    base = before + share * (after - before)
    effect = during - base
    if abs(after - before) > abs(effect):
        raise measure.MeasureError(f"drift across the step ({100 * (after / before - 1):+.3f}%) exceeds its "
                                   f"effect ({100 * effect / base:+.3f}%)")
    gain = effect / step / base
    if not gain > 0:
        raise measure.MeasureError("the ring did not speed up with the current step")
    return gain


def trim_step(currents, gain):
    """Largest frequency change between adjacent trim codes in percent, from the DAC current of
    every code (ascending) and the ring's relative gain (1/A)."""
    currents = np.asarray(currents, float)
    if currents.size != 1024 or not np.all(np.isfinite(currents)):
        raise measure.MeasureError(f"{currents.size} DAC currents, not 1024")
    if not gain > 0:
        raise measure.MeasureError("the ring gain must be positive")
    return 100 * gain * np.abs(np.diff(currents)).max()


# TRIM DAC CURRENTS
CHECK_CODES = (31, 32, 511, 512, 991, 992)   # carries taken whole, to check the sum of single lines
SUM_TOLERANCE = 0.02                         # of the median step


def dac_deck(vring, vdd):
    """Deck that appends the trim DAC's iout to dac.txt for every line on alone and for CHECK_CODES, with iout
    held at vring and the start-up bypass open. Each point is its own operating point, because a sweep
    that flips a code line in one step does not converge on the line inverters."""
    lines = ["Vdd vdd 0 {vdd}", "Vpd pd 0 0",
             "Xbias pd nbias pbias icp_ref vdd 0 kobring_bias",
             "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
             f"Vout iout 0 {vring:.6g}",
             "Xtrim " + " ".join(f"therm{k}" for k in range(30, -1, -1))
             + " bin4 bin3 bin2 bin1 bin0 iout nbias 0 vdd vdd 0 kobring_trim"]
    sources = [f"Vth{k}" for k in range(31)] + [f"Vbin{k}" for k in range(5)]
    lines += [f"Vth{k} therm{k} 0 0" for k in range(31)] + [f"Vbin{k} bin{k} 0 0" for k in range(5)]
    # reltol 1e-4, because at the default one line's operating point at ff and 125 C came out 40 nA off,
    # more than the carry check allows, and at 1e-5 one point at ff and -40 C did not converge
    control = [".options reltol=1e-4", ".control", "set appendwrite", "op", "wrdata dac.txt i(Vout)"]
    for source in sources:
        control += [f"alter {source} dc={vdd:g}", "op", "wrdata dac.txt i(Vout)", f"alter {source} dc=0"]
    for code in CHECK_CODES:
        therm, binary = trim_lines(code)
        control += [f"alter {source} dc={vdd * level:g}" for source, level in zip(sources, therm + binary)]
        control += ["op", "wrdata dac.txt i(Vout)"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def summed(base, therm, binary, code):
    """DAC current of a code from the all-off current and each line's own increment."""
    high, low = trim_lines(code)
    return base + np.dot(high, therm) + np.dot(low, binary)


def read_dac(path):
    """The 1024 iout values, in code order, summed from the single lines of dac_deck. The sum must give
    the steps of CHECK_CODES within SUM_TOLERANCE of the median step."""
    _, (current,) = ngspice.read_table(path, 1)
    if current.size != 37 + len(CHECK_CODES) or not np.all(np.isfinite(current)):
        raise measure.MeasureError(f"{path} holds {current.size} DAC currents, not {37 + len(CHECK_CODES)}")
    base, therm, binary = current[0], current[1:32] - current[0], current[32:37] - current[0]
    currents = np.array([summed(base, therm, binary, code) for code in range(1024)])
    step = np.median(np.abs(np.diff(currents)))
    whole = dict(zip(CHECK_CODES, current[37:]))
    for low, high in zip(CHECK_CODES[::2], CHECK_CODES[1::2]):
        error = (whole[high] - whole[low]) - (currents[high] - currents[low])
        if not abs(error) <= SUM_TOLERANCE * step:
            raise measure.MeasureError(f"the step from code {low} to {high} is {error * 1e9:+.2f} nA off the sum of "
                                       f"its lines, over {100 * SUM_TOLERANCE:g}% of the median step")
    return currents


# BENCH
class ShortGate(measure.MeasureError):
    pass


def run_bands(vdd, step, name="bands", process=None):
    """The stepped transient of plan() at a largest time step, gated as gates() or, for a process, as
    sweep_gates(). Returns the segments, their frequencies and centre times, and the ring and trim
    power and vring in the mid segment. A band that runs under its process floor raises ShortGate."""
    segments = plan(vdd)
    release = 0.3e-9
    start = 1.0e-9
    windows = gates(segments) if process is None else sweep_gates(segments, process)
    ends = boundaries(segments, start, windows)
    levels = [segments[0]] + segments
    band_sources = [pwl([vdd * bits(band)[k] for band, _, _ in levels], [start] + ends[:-1]) for k in range(4)]
    vctrl_source = pwl([v for _, v, _ in levels], [start] + ends[:-1])
    kinds = [kind for _, _, kind in levels]
    inject = pwl([STEP_UA * 1e-6 if kind == "step" else 0.0 for kind in kinds], [start] + ends[:-1])
    stop = ends[-1]
    # The operating point is taken with pd low, and the ring's pd then rises and falls again to start
    # it. The bias block stays on, because it takes far longer to settle than the ring.
    pd_source = f"pwl(0 0 30p 0 50p {{vdd}} {release:.3g} {{vdd}} {release + 20e-12:.3g} 0)"
    body = circuit(band_sources, TRIM_MID, vctrl_source, pd_source=pd_source, inject=inject)
    # Gear with a ceiling on the step, because larger steps stall on the kit's gate-current model.
    # rshunt gives the nodes that only leakage holds a path for the operating point. Without a nodeset on
    # vring, and on the trim DAC's sum node behind its output switch, the operating point failed at tt and
    # -40 C on every homotopy.
    body += (f".nodeset v(vring)={{0.65*vdd}} v(xtrim.isum)={{0.65*vdd}}\n.options method=gear rshunt=1e9\n.control\ntran {step:.3g} {stop:.4g} 0 {step:.3g}\n"
             f"wrdata {name}.txt v(n0) v(n4) v(vring) i(Vcore)\n.endc\n")
    # Parallel copies of a device are run as one device with m, which gives the same currents and
    # charges and takes the model once. The phase buffers are drawn one fin an instance.
    ngspice.run(name, f".include {ngspice.merged_cells()}\n" + body, cells=False)
    folder, _, _ = ngspice.environment()
    time_axis, (n0, n4, vring, core) = ngspice.read_table(folder / f"{name}.txt", 4)
    try:
        frequencies, centres = kept_frequencies(time_axis, n0, n4, segments, ends, windows)
    except measure.MeasureError as error:
        if process is None:
            raise
        raise ShortGate(f"{error} on the floors of {process}") from None
    if process is not None:
        short = short_gates(frequencies, segments, windows)
        if short:
            band, vctrl, _ = segments[short[0]]
            raise ShortGate(f"band {band} at {vctrl:.4f} V runs at {frequencies[short[0]] / 1e9:.4f} GHz, under "
                            f"the floor of {process} ({GATE_PERIODS / windows[short[0]] / 1e9:.4f} GHz)")
    middle = [kind for _, _, kind in segments].index("mid")
    window = (time_axis > ends[middle] - windows[middle]) & (time_axis <= ends[middle])
    power = -np.mean(core[window]) * vdd
    vring_mid = float(np.mean(vring[window]))
    return segments, frequencies, centres, power, vring_mid


def stepped_run(vdd, process=None):
    """run_bands at the first largest step, and once more at the second after a time-step stall."""
    prefix = "bands" if process is None else f"bands_{process}"
    return ngspice.with_shorter_steps(
        STEPS, lambda step: run_bands(vdd, step, f"{prefix}_{step * 1e12:g}ps".replace(".", "p"), process),
        "stepped transient")


def own_passives(process, rscale, cscale):
    """True when R and C sit at the scale on which the process's floors were set."""
    own = OWN_PASSIVES.get(process)
    return own is not None and math.isclose(rscale, own) and math.isclose(cscale, own)


def gated_run(vdd, process, rscale=None, cscale=None):
    """stepped_run on the floors of the process, and on the slowest floors (gates()) where a band ran
    under them, so that every gate holds GATE_PERIODS periods of its band. Away from the process's own R
    and C the ring can run under its floors, so the slowest floors are taken at once."""
    rscale = OWN_PASSIVES.get(process, 1.0) if rscale is None else rscale
    cscale = OWN_PASSIVES.get(process, 1.0) if cscale is None else cscale
    if process not in CORNER_FLOORS or not own_passives(process, rscale, cscale):
        return stepped_run(vdd)
    try:
        return stepped_run(vdd, process)
    except ShortGate as error:
        print(f"stepped transient: {error}; run again on the floors of ss and 125 C", flush=True)
        return stepped_run(vdd)


def main():
    vdd, temp = ngspice.corner()
    folder, _, _ = ngspice.environment()
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    segments, frequencies, centres, power, vring_mid = gated_run(
        vdd, process, float(os.environ.get("SIGNOFF_RSCALE", OWN_PASSIVES.get(process, 1.0))),
        float(os.environ.get("SIGNOFF_CSCALE", OWN_PASSIVES.get(process, 1.0))))

    found = {kind: {} for kind in ("low", "high", "mid", "step", "after")}
    for (band, _, kind), frequency in zip(segments, frequencies):
        if kind in found:
            found[kind][band] = frequency
    low = np.array([found["low"][band] for band in range(BANDS)])
    high = np.array([found["high"][band] for band in range(BANDS)])
    top = BANDS - 1
    middle = found["mid"][top]

    vlo, vhi = vdd / 2 - WINDOW * vdd, vdd / 2 + WINDOW * vdd
    with open(folder / "ring_bands.txt", "w") as out:
        out.write(f"# {process} {vdd:g} V {temp:g} C\n# band vctrl f_hz\n")
        for band in range(BANDS):
            out.write(f"{band} {vlo:.4f} {low[band]:.6e}\n{band} {vhi:.4f} {high[band]:.6e}\n")
        out.write(f"{top} {vdd / 2:.4f} {middle:.6e}\n")

    # ROWS
    rows = {"f_low_ghz": f"{low[0] / 1e9:.4f}", "f_high_ghz": f"{high[-1] / 1e9:.4f}"}
    missing = []
    try:
        rows["overlap_pct"] = f"{overlap(low, high):.2f}"
    except measure.MeasureError as error:
        missing.append(("overlap_pct", error))
    gain = currents = None
    try:
        kinds = [kind for _, _, kind in segments]
        chosen = [kinds.index(kind) for kind in ("mid", "step", "after")]
        gain = ring_gain(frequencies[chosen], centres[chosen], STEP_UA * 1e-6)
        (folder / "dac.txt").unlink(missing_ok=True)
        ngspice.run("dac", dac_deck(vring_mid, vdd))
        currents = read_dac(folder / "dac.txt")
        rows["trim_step_pct"] = f"{trim_step(currents, gain):.4f}"
    except (ngspice.SimulationError, measure.MeasureError) as error:
        missing.append(("trim_step_pct", error))
    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "trim_step_pct"):
        if name in rows:
            print(f"{name} = {rows[name]}")
    for name, error in missing:
        print(f"{name} is not given: {error}")
    sys.stdout.flush()

    # OTHER FIGURES
    print(f"f_band15_mid_ghz = {middle / 1e9:.4f}")
    print(f"kvco_pct_per_v = {100 * (high[-1] - low[-1]) / (vhi - vlo) / middle:.1f}")
    print(f"gain_drift_pct = {100 * (found['after'][top] / middle - 1):.4f}")
    if gain is not None:
        print(f"ring_gain_pct_per_ua = {100 * gain * 1e-6:.4f}")
    if gain is not None and currents is not None:
        print(f"trim_lsb_pct = {100 * gain * np.median(np.abs(np.diff(currents))):.4f}")
        print(f"trim_range_pct = {100 * gain * (currents[1023] - currents[0]) / 2:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.3g}")
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
