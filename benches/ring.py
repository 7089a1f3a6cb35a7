import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice  # noqa: E402

BANDS = 16
TRIM_MID = 512
WINDOW = 0.15                 # control window half-width, share of vdd
SOURCE_OHMS = 5e3             # loop filter resistor in front of vctrl
SETTLE = 0.15e-9              # after each band or vctrl step
GATE = 0.45e-9                # frequency gate of each segment
SLOW_BANDS = 6                # bands with a doubled gate
STEP_UA = 20.0                # known current step into vring for df/dI


# CIRCUIT
def trim_lines(code):
    """Thermometer and binary line levels of a trim code, as (therm list, bin list) of 0 or 1."""
    if not 0 <= code <= 1023:
        raise ValueError(f"trim code {code} is outside 0..1023")
    high, low = divmod(code, 32)
    return [int(k < high) for k in range(31)], [(low >> k) & 1 for k in range(5)]


def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def circuit(band_sources, trim_code, vctrl_source, pd_source="0", inject="0", bias_pd="0"):
    """The ring with its band bank, trim DAC, bias, buffers, taps and loads, fed by the given sources.
    inject is the source of a test current into vring, and bias_pd drives the bias block's pd."""
    therm, binary = trim_lines(trim_code)
    nodes = " ".join(f"n{k}" for k in range(8))
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vcore vcore 0 {vdd}",
        f"Iinject 0 vring {inject}",
        "Vlane vlane 0 {vdd}",
        f"Vpd pd 0 {pd_source}",
        f"Vbiaspd biaspd 0 {bias_pd}",
        "Xbias biaspd nbias pbias icp_ref vdd 0 kobring_bias",
        "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
        f"Vctl vsrc 0 {vctrl_source}",
        f"Rctl vsrc vctrl {SOURCE_OHMS:g}",
        f"Xring vctrl pd pbias vring {nodes} vcore 0 kobring_ring",
        f"Xband {nodes} band3 band2 band1 band0 vdd 0 kobring_band",
        "Xtrim " + " ".join(f"therm{k}" for k in range(30, -1, -1)) + " bin4 bin3 bin2 bin1 bin0 vring nbias vcore 0 kobring_trim",
    ]
    for k in range(4):
        lines.append(f"Vband{k} band{k} 0 {band_sources[k]}")
    for k in range(31):
        lines.append(f"Vth{k} therm{k} 0 {'{vdd}' if therm[k] else 0}")
    for k in range(5):
        lines.append(f"Vbin{k} bin{k} 0 {'{vdd}' if binary[k] else 0}")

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
    """Segments as (band, vctrl, weight) with vctrl held while the band steps: band 15 at vmid twice
    (start-up, then the gain point with a current step into vring), the bands down at vhi, then up at
    vlo. Each vctrl change is held for two segments, because the V-to-I mirror settles slowly."""
    vmid, half = vdd / 2, WINDOW * vdd
    top = max(bands)
    segments = [(top, vmid, "start"), (top, vmid, "mid"), (top, vmid, "gain"), (top, vmid + half, "settle")]
    segments += [(band, vmid + half, "high") for band in sorted(bands, reverse=True)]
    segments.append((min(bands), vmid - half, "settle"))
    segments += [(band, vmid - half, "low") for band in sorted(bands)]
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


def gate(band):
    """Frequency gate of a band's segment: the slow bands get a longer one, so that every gate holds
    at least one whole period at ss and 125 C."""
    return 2 * GATE if band < SLOW_BANDS else GATE


def boundaries(segments, start):
    """End time of every segment, each SETTLE plus its band's gate long."""
    return list(start + np.cumsum([SETTLE + gate(band) for band, *_ in segments]))


def segment_frequencies(time, n0, n4, ends, gates):
    """Mean frequency of the n0 - n4 difference over whole half-periods in the last gates[k] before
    ends[k]. Both crossings are used, so a short gate still holds several half-periods."""
    frequencies = []
    for k, (end, length) in enumerate(zip(ends, gates)):
        window = (time >= end - length) & (time <= end)
        edges = measure.crossings(time[window], (n0 - n4)[window], 0.0, "both")
        if edges.size < 3:
            raise measure.MeasureError(f"segment {k} holds {edges.size} crossings: the ring does not oscillate")
        # whole periods only, so that an unequal duty cycle does not bias the result
        edges = edges[:edges.size - (edges.size - 1) % 2]
        frequencies.append((edges.size - 1) / (2 * (edges[-1] - edges[0])))
    return np.array(frequencies)


def start_time(time, difference, release, settled):
    """Time from release until the n0 - n4 difference oscillates at full swing: the first rising
    crossing after which every half-cycle peak reaches 80% of the peak seen from settled on.
    The record must end with the first segment, whose swing is the reference."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    full = np.abs(difference[time >= settled]).max() if np.any(time >= settled) else 0.0
    if full <= 0:
        raise measure.MeasureError("no swing after the settling time")
    edges = measure.crossings(time, difference, 0.0, "both")
    edges = edges[edges > release]
    if edges.size < 4:
        raise measure.MeasureError("the ring does not start")
    peaks = np.array([np.abs(difference[(time >= a) & (time <= b)]).max(initial=0.0)
                      for a, b in zip(edges[:-1], edges[1:])])
    low = np.nonzero(peaks < 0.8 * full)[0]
    first = 0 if low.size == 0 else low[-1] + 1
    if first >= peaks.size - 2 or edges[first] > settled:
        raise measure.MeasureError("the ring does not reach full swing before the settling time")
    rising = measure.crossings(time, difference, 0.0, "rise")
    rising = rising[rising >= edges[first]]
    return rising[0] - release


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


def trim_step(currents, gain):
    """Largest frequency change between adjacent trim codes in percent, from the DAC current of
    every code (ascending) and the ring's relative gain (1/A)."""
    currents = np.asarray(currents, float)
    if currents.size != 1024 or not np.all(np.isfinite(currents)):
        raise measure.MeasureError(f"{currents.size} DAC currents, not 1024")
    if not gain > 0:
        raise measure.MeasureError("the ring gain must be positive")
    return 100 * gain * np.abs(np.diff(currents)).max()


# TRIM DAC SWEEP
def ramp(source, step):
    """Expression rising from 0 to 1 as v(source) goes from step - 0.75 to step - 0.25."""
    return f"min(max(2 * (v({source}) - {step - 0.75}), 0), 1)"


def dac_deck(vring):
    """Deck that writes the trim DAC's iout at every code to dac.txt, with iout held at vring.
    A nested sweep of two sources (the five MSBs outside, the five LSBs inside) sets the code
    lines through expressions that are continuous between codes, because lines that jump stop
    the sweep."""
    lines = ["Vdd vdd 0 {vdd}", "Vpd pd 0 0",
             "Xbias pd nbias pbias icp_ref vdd 0 kobring_bias",
             "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
             f"Vout iout 0 {vring:.6g}",
             "Vhigh high 0 0", "Vlow low 0 0",
             "Xtrim " + " ".join(f"therm{k}" for k in range(30, -1, -1))
             + " bin4 bin3 bin2 bin1 bin0 iout nbias vdd 0 kobring_trim"]
    lines += [f"Bth{k} therm{k} 0 V = {{vdd}} * {ramp('high', k + 1)}" for k in range(31)]
    for k in range(5):
        terms = [("+" if (step >> k) & 1 else "-") + ramp("low", step) for step in range(2 ** k, 32, 2 ** k)]
        lines.append(f"Bbin{k} bin{k} 0 V = {{vdd}} * (0 " + " ".join(terms) + ")")
    lines += [".control", "dc Vlow 0 31 1 Vhigh 0 31 1", "wrdata dac.txt i(Vout)", ".endc"]
    return "\n".join(lines) + "\n"


def read_dac(path):
    """The 1024 iout values of the DAC deck's table, in code order."""
    low, (current,) = ngspice.read_table(path, 1)
    if low.size != 1024 or np.any(np.round(low) != np.tile(np.arange(32), 32)):
        raise measure.MeasureError(f"{path} does not hold the 1024 codes of the nested sweep")
    return current


# BENCH
def run_bands(vdd):
    """The stepped transient of plan(). Returns the segments, their frequencies, the start-up time,
    the ring and trim power at band 15 and vmid, and vring there."""
    segments = plan(vdd)
    release = 0.3e-9
    start = 1.2e-9
    ends = boundaries(segments, start)
    gates = [gate(band) for band, *_ in segments]
    levels = [segments[0]] + segments
    band_sources = [pwl([vdd * bits(band)[k] for band, _, _ in levels], [start] + ends[:-1]) for k in range(4)]
    vctrl_source = pwl([v for _, v, _ in levels], [start] + ends[:-1])
    gain = [k for k, (_, _, kind) in enumerate(segments) if kind == "gain"][0]
    inject = pwl([STEP_UA * 1e-6 if k == gain + 1 else 0.0 for k in range(len(levels))], [start] + ends[:-1])
    stop = ends[-1]
    # The operating point is taken with pd low. The ring's pd then rises and falls again, and the
    # run counts from that fall. The bias block stays on, because it takes far longer to settle
    # than the ring and its drift would spoil the gain step.
    pd_source = f"pwl(0 0 30p 0 50p {{vdd}} {release:.3g} {{vdd}} {release + 20e-12:.3g} 0)"
    body = circuit(band_sources, TRIM_MID, vctrl_source, pd_source=pd_source, inject=inject)
    # Gear with a 2 ps ceiling on the step, because larger steps stall on the kit's gate-current
    # model. rshunt gives the nodes that only leakage holds a path for the operating point.
    body += (f".options method=gear rshunt=1e9\n.control\ntran 2p {stop:.4g} 0 2p\n"
             "wrdata bands.txt v(n0) v(n4) v(vring) i(Vcore)\n.endc\n")
    ngspice.run("bands", body)
    folder, _, _ = ngspice.environment()
    time_axis, (n0, n4, vring, core) = ngspice.read_table(folder / "bands.txt", 4)
    frequencies = segment_frequencies(time_axis, n0, n4, ends, gates)
    first = time_axis <= ends[0]
    startup = start_time(time_axis[first], (n0 - n4)[first], release + 10e-12, start)
    middle = [k for k, (_, _, kind) in enumerate(segments) if kind == "mid"][0]
    window = (time_axis > ends[middle] - gates[middle]) & (time_axis <= ends[middle])
    power = -np.mean(core[window]) * vdd
    vring_mid = float(np.mean(vring[window]))
    return segments, frequencies, startup, power, vring_mid


def power_down_current():
    """Ring and trim supply current with pd held high, from an operating point."""
    body = circuit(["0"] * 4, TRIM_MID, "{vdd/2}", pd_source="{vdd}", bias_pd="{vdd}")
    body += ".options rshunt=1e9\n.control\nop\nprint i(Vcore)\n.endc\n"
    log = ngspice.run("powerdown", body)
    match = re.search(r"(?im)^i\(vcore\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise measure.MeasureError("the power-down operating point gave no supply current")
    return -float(match[1])


def main():
    clock = time.process_time()
    vdd, temp = ngspice.corner()
    folder, _, _ = ngspice.environment()
    segments, frequencies, startup, power, vring_mid = run_bands(vdd)
    power_down = power_down_current()

    found = {kind: {} for kind in ("low", "high")}
    for (band, _, kind), frequency in zip(segments, frequencies):
        if kind in found:
            found[kind][band] = frequency
    low = np.array([found["low"][band] for band in range(BANDS)])
    high = np.array([found["high"][band] for band in range(BANDS)])
    kinds = [kind for _, _, kind in segments]
    middle, stepped = frequencies[kinds.index("mid")], frequencies[kinds.index("gain")]
    gain = (stepped - middle) / (STEP_UA * 1e-6) / middle
    if not gain > 0:
        raise measure.MeasureError("the ring did not speed up with the current step")

    ngspice.run("dac", dac_deck(vring_mid))
    currents = read_dac(folder / "dac.txt")

    vlo, vhi = vdd / 2 - WINDOW * vdd, vdd / 2 + WINDOW * vdd
    with open(folder / "ring_bands.txt", "w") as out:
        out.write(f"# {os.environ.get('SIGNOFF_PROCESS', 'tt')} {vdd:g} V {temp:g} C\n# band vctrl f_hz\n")
        for band in range(BANDS):
            out.write(f"{band} {vlo:.4f} {low[band]:.6e}\n{band} {vhi:.4f} {high[band]:.6e}\n")
        out.write(f"{BANDS - 1} {vdd / 2:.4f} {middle:.6e}\n")

    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap(low, high):.2f}")
    print(f"trim_step_pct = {trim_step(currents, gain):.4f}")
    print(f"start_ns = {startup * 1e9:.3f}")
    print(f"f_band15_mid_ghz = {middle / 1e9:.4f}")
    print(f"kvco_pct_per_v = {100 * (high[-1] - low[-1]) / (vhi - vlo) / middle:.1f}")
    print(f"trim_lsb_pct = {100 * gain * np.median(np.abs(np.diff(currents))):.4f}")
    print(f"trim_range_pct = {100 * gain * (currents[1023] - currents[0]) / 2:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"pd_current_ua = {power_down * 1e6:.1f}")
    print(f"cpu_s = {time.process_time() - clock + child_cpu():.0f}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
