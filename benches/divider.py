"""Divider chain bench: tap, DIV2, CML2CMOS and counter on transistors."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobring import measure, ngspice  # noqa: E402

START_GHZ = 3.9
LOW_EDGE_GHZ = 3.5  # the divider_low_edge row's bound
HIGH_EDGE_GHZ = 5.5  # the divider_high_edge row's bound
MARGIN = 0.1  # share by which each scan runs past the bound it decides
FLOOR_GHZ = round(LOW_EDGE_GHZ * (1 - MARGIN), 6)  # lowest input the low-edge search looks at
CEILING_GHZ = round(HIGH_EDGE_GHZ * (1 + MARGIN), 6)  # highest input the high-edge search looks at
SCAN_STEP_GHZ = 0.25  # largest gap between scan points
RESOLUTION_GHZ = 0.05
SWING_GHZ = (3.5, 4.5, 5.5)
LOW_RATE_GHZ = (0.0, 1.0, 2.0, 3.0, 3.5)  # 0 holds the clock still

SETTLE_CYCLES = 4  # input cycles before the DIV2 check starts
CHECK_CYCLES = 20  # input cycles over which every output period must be two input periods
SCAN_GUARD = 2  # input cycles after each frequency step before its check or rate window starts
SCAN_CYCLES = 4  # input cycles checked at each scan point
HYSTERESIS = 0.025  # V of differential output that an edge must pass on either side
CHAIN_SETTLE = 4  # input cycles from the operating point, or after the clock stops, before toggles are counted
CHAIN_WINDOW = 18  # input cycles over which the chain's toggles are counted
STILL_NS = 6.0  # window with the clock held still
DIVSEL_4G = (0, 0)  # divide by 8, so fb_clk toggles every 8 input cycles
SOURCE_OHM = 1000  # ring node source impedance
EDGE = 0.3  # ring node rise and fall times as a share of the period
RING_BAND = 15  # band of the ring's operating point; the band bank carries no DC current
RING_TRIM = 512  # trim at mid-code, 16 of the 31 thermometer cells on

# Every run uses this largest step and no other. A step that spans a regenerating edge of the taps,
# latches or counter can make a Newton attempt fail, and ngspice then retries from the failed iterate,
# which the kit's OSDI model cannot recover from. At ff and -40 C some runs stalled at 2 ps, so the step is 1.5 ps.
MAX_STEP = 1.5e-12


# MEASUREMENTS

def waveform(time, value):
    """Time and value as arrays, refusing an empty, ragged or non-finite wave."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("the waveform holds a value that is not finite")
    return time, value


def schmitt_rises(time, value, threshold):
    """Times at which value rises through +threshold after last being below -threshold."""
    if threshold <= 0:
        raise measure.MeasureError("the hysteresis threshold must be positive")
    time, value = waveform(time, value)
    upper = measure.crossings(time, value, threshold, "rise")
    lower = measure.crossings(time, value, -threshold, "fall")
    events = sorted([(t, 1) for t in upper] + [(t, -1) for t in lower])
    armed = bool(value[0] < -threshold)
    rises = []
    for when, kind in events:
        if kind < 0:
            armed = True
        elif armed:
            rises.append(when)
            armed = False
    return np.array(rises)


def divides_by_two(time, value, period, start, cycles, threshold=HYSTERESIS):
    """True when the output has exactly cycles/2 rising edges in [start, start + cycles * period)
    and every interval between them is two input periods within half an input period."""
    if cycles < 4 or cycles % 2 or period <= 0:
        raise measure.MeasureError("cycles must be an even number of at least 4 and the period positive")
    time, value = waveform(time, value)
    if time[-1] < start + cycles * period:
        raise measure.MeasureError(f"the waveform ends at {time[-1]:g} s, before the check window closes")
    edges = schmitt_rises(time, value, threshold)
    edges = edges[(edges >= start) & (edges < start + cycles * period)]
    if edges.size != cycles // 2:
        return False
    return bool(np.all(np.abs(np.diff(edges) - 2 * period) <= 0.5 * period))


def least_swing(time, value, period, start, cycles):
    """Least peak-to-peak value over consecutive spans of two input periods in the window."""
    time, value = waveform(time, value)
    if time[-1] < start + cycles * period:
        raise measure.MeasureError(f"the waveform ends at {time[-1]:g} s, before the swing window closes")
    swings = []
    for k in range(cycles // 2):
        span = (time >= start + 2 * k * period) & (time <= start + 2 * (k + 1) * period)
        if np.count_nonzero(span) < 4:
            raise measure.MeasureError(f"span {k} holds fewer than four points")
        swings.append(value[span].max() - value[span].min())
    if not swings:
        raise measure.MeasureError("the swing window holds no span")
    return float(min(swings))


def toggle_rate(time, value, low, high, start, window):
    """Cycles a second of a signal from its toggles through the band [low, high] in [start, start + window).

    Each crossing that leaves the band on the far side counts as one toggle, and a cycle is two toggles, so
    the answer is half the number of toggles between the first and the last over their span. One toggle
    gives half a cycle over the window, and none gives 0.
    """
    time, value = waveform(time, value)
    if window <= 0 or time[-1] < start + window:
        raise measure.MeasureError(f"the waveform ends at {time[-1]:g} s, before the rate window closes")
    if high <= low:
        raise measure.MeasureError("the band's upper level must lie above its lower level")
    middle, half = (low + high) / 2, (high - low) / 2
    rises = schmitt_rises(time, value - middle, half)
    falls = schmitt_rises(time, middle - value, half)
    toggles = np.sort(np.concatenate([rises, falls]))
    toggles = toggles[(toggles >= start) & (toggles < start + window)]
    if toggles.size >= 2:
        return (toggles.size - 1) / (2 * (toggles[-1] - toggles[0]))
    return toggles.size / (2 * window)


def verdict(result, ghz):
    """A check's answer as a bool, refusing anything that is not one."""
    if not isinstance(result, (bool, np.bool_)):
        raise measure.MeasureError(f"the check at {ghz:g} GHz answered {result!r}, not True or False")
    return bool(result)


def scan_points(start, limit, step):
    """Evenly spaced points from start (left out) to limit (kept), no two more than step apart."""
    if step <= 0 or start == limit:
        raise measure.MeasureError("a scan needs a positive step and a limit away from its start")
    count = int(np.ceil(abs(limit - start) / step - 1e-9))
    return [start + (limit - start) * k / count for k in range(1, count)] + [limit]


def scan(passes, start, limit, step):
    """Last point of the unbroken passing run from start toward limit, and the first point that fails.

    The second is None when every point up to and including limit passes.
    """
    inside = start
    for ghz in scan_points(start, limit, step):
        if not verdict(passes(ghz), ghz):
            return inside, ghz
        inside = ghz
    return inside, None


def bisect_edge(passes, inside, outside, resolution):
    """Last passing frequency between inside, which passes, and outside, which fails."""
    if resolution <= 0:
        raise measure.MeasureError("the bisection needs a positive resolution")
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if verdict(passes(middle), middle):
            inside = middle
        else:
            outside = middle
    return inside


def find_edge(scan_passes, passes, start, limit, step, resolution):
    """Where division first fails going from start toward limit, or limit when no scan point fails.

    scan_passes answers at the scan points, and passes at the bisection points between the last passing
    scan point and the first failing one.
    """
    inside, outside = scan(scan_passes, start, limit, step)
    if outside is None:
        return limit
    return bisect_edge(passes, inside, outside, resolution)


# RING SUPPLY

def ring_deck():
    """Operating point of the ring with every node tied to n0, vctrl at vdd/2, the bias on and the start-up
    timer done. The ring's nodes swing from 0 V to its supply vring, which this point gives at the corner."""
    band = " ".join("high" if RING_BAND >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    cells = RING_TRIM // 32
    therm = " ".join(["0"] * (31 - cells) + ["high"] * cells)
    bins = " ".join("high" if RING_TRIM % 32 >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0))
    lines = ["Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vpd pd 0 0", "Vctl vsrc 0 {vdd/2}", "Rctl vsrc vctrl 4k"]
    lines += [f"Vtie{k} n{k} n0 0" for k in range(1, 8)]
    lines += ["Xbias pd nbias pbias icp_ref vdd 0 kobring_bias",
              "Nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4",
              "Xboot pd byp bypb vdd 0 kobring_boot",
              "Xring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 kobring_ring",
              f"Xband n0 n1 n2 n3 n4 n5 n6 n7 {band} vdd 0 kobring_band",
              f"Xtrim {therm} {bins} vring nbias byp bypb vdd 0 kobring_trim"]

    # The ring notes' latch deck needs this nodeset at tt and -40 C, and rshunt gives the nodes that only
    # leakage holds a path.
    lines += [".nodeset v(vring)={0.65*vdd}", ".options rshunt=1e9",
              ".control", "op", "echo \"ring_supply = $&v(vring)\"", ".endc"]
    return "\n".join(lines)


def ring_level(log, vdd):
    """vring from the operating point's log, refusing a missing, repeated or out-of-range value."""
    found = re.findall(r"(?m)^ring_supply = (\S+)\s*$", log)
    if len(found) != 1:
        raise measure.MeasureError(f"the ring's operating point printed {len(found)} supply levels, not one")
    try:
        level = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"the ring's supply reads {found[0]!r}, not a number") from None
    if not 0.2 * vdd < level < vdd:
        raise measure.MeasureError(f"the ring's supply of {level:g} V lies outside 0.2 vdd to vdd ({vdd:g} V)")
    return level


def ring_supply(vdd):
    """The ring's supply vring at the corner, from a short operating point of the ring on transistors."""
    return ring_level(ngspice.run("ring_supply", f".include {ngspice.merged_cells()}\n" + ring_deck(), cells=False),
                      vdd)


# DECKS

def stepped(points):
    """Segments (GHz, cycles) of a run that settles at START_GHZ and then steps through points, the start
    of each point's check window and the end of the last segment."""
    segments, windows = [(START_GHZ, SETTLE_CYCLES)], {}
    now = SETTLE_CYCLES * 1e-9 / START_GHZ
    for ghz in points:
        period = 1e-9 / ghz
        windows[ghz] = now + SCAN_GUARD * period
        segments.append((ghz, SCAN_GUARD + SCAN_CYCLES))
        now += (SCAN_GUARD + SCAN_CYCLES) * period
    return segments, windows, now


def chain_steps(rates):
    """Segments (GHz, cycles) of the chain run, the rate window (start, length) at START_GHZ, at each of
    rates and with the clock held still (0), and the end of the run.

    The run holds START_GHZ from the operating point for the full DIV2 check, steps through rates, and
    then stops the clock with n0 high.
    """
    period = 1e-9 / START_GHZ
    segments = [(START_GHZ, SETTLE_CYCLES + CHECK_CYCLES)]
    windows = {START_GHZ: (CHAIN_SETTLE * period, CHAIN_WINDOW * period)}
    now = (SETTLE_CYCLES + CHECK_CYCLES) * period
    for ghz in rates:
        if ghz <= 0 or ghz in windows:
            raise measure.MeasureError(f"{ghz} GHz cannot be a step of the chain run")
        period = 1e-9 / ghz
        windows[ghz] = (now + SCAN_GUARD * period, CHAIN_WINDOW * period)
        segments.append((ghz, SCAN_GUARD + CHAIN_WINDOW))
        now += (SCAN_GUARD + CHAIN_WINDOW) * period
    still = now + EDGE * period + CHAIN_SETTLE * 1e-9 / START_GHZ
    windows[0.0] = (still, STILL_NS * 1e-9)
    return segments, windows, still + STILL_NS * 1e-9 + 1e-9 / START_GHZ


def corners(segments, vring, hold=False):
    """Corner times and values of the n0 trapezoids for segments of (GHz, cycles), with the same edges as
    the fixed-rate PULSE sources. With hold, n0 rises once more after the last cycle and stays high."""
    times, values, now = [], [], 0.0
    for ghz, cycles in segments:
        if ghz <= 0 or cycles < 1:
            raise measure.MeasureError(f"a segment of {cycles} cycles at {ghz} GHz cannot be drawn")
        period = 1e-9 / ghz
        for _ in range(cycles):
            times += [now, now + EDGE * period, now + 0.5 * period, now + (0.5 + EDGE) * period]
            values += [0.0, vring, vring, 0.0]
            now += period
    times.append(now)
    values.append(0.0)
    if hold:
        times.append(now + EDGE * period)
        values.append(vring)
    return np.array(times), np.array(values)


def drive(ghz, vring, segments=None, hold=False):
    """Ring nodes n0 and n4 through the ring's source impedance: trapezoids of ring swing.

    With segments the rate steps through them, in one PWL source a node, and with hold n0 then stays high.
    """
    if segments:
        times, values = corners(segments, vring, hold)
        high = " ".join(f"{t:.6e} {v:g}" for t, v in zip(times, values))
        low = " ".join(f"{t:.6e} {vring - v:g}" for t, v in zip(times, values))
        sources = f"Vr0 r0 0 PWL({high})\nVr4 r4 0 PWL({low})\n"
    else:
        period = 1e-9 / ghz
        edge, width = EDGE * period, (0.5 - EDGE) * period
        sources = (f"Vr0 r0 0 PULSE(0 {vring} 0 {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})\n"
                   f"Vr4 r4 0 PULSE({vring} 0 0 {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})\n")
    return sources + f"Rs0 r0 n0 {SOURCE_OHM}\nRs4 r4 n4 {SOURCE_OHM}\n"


def deck(ghz, vdd, vring, stop, chain, segments=None, hold=False):
    vring = round(vring, 4)
    lines = [f"Vdd vdd 0 {vdd}", "Vdiv vdd vdiv 0", "Vpd pd 0 0",
             "Xbias pd nbias pbias icp_ref vdd 0 kobring_bias",
             drive(ghz, vring, segments, hold).strip(),
             "Xtap0 n0 n4 ckp vdd 0 kobring_tap",
             "Xtap4 n4 n0 ckn vdd 0 kobring_tap",
             "Xdiv ckp ckn outp outn nbias vdiv 0 kobring_div2",
             "Xc2c outp outn cmos vdd 0 kobring_cml2cmos"]
    if chain:
        high, low = (vdd if bit else 0 for bit in DIVSEL_4G)
        lines += [f"Vsel1 sel1 0 {high}", f"Vsel0 sel0 0 {low}",
                  "Xcount cmos sel1 sel0 fb vdd 0 kobring_count",
                  "* PFD input: one INVx2 of the kit",
                  "Nnpfd pfd fb 0 0 nmos_rvt l=20n nfin=6",
                  "Nppfd pfd fb vdd vdd pmos_rvt l=20n nfin=6"]
        nets, saved = ("n0", "n4", "ckp", "ckn", "pfd"), "v(outp) v(outn) v(fb)"
    else:
        lines += ["* counter clock input: its first clock inverter",
                  "Nnck ckload cmos 0 0 nmos_lvt l=20n nfin=2",
                  "Npck ckload cmos vdd vdd pmos_lvt l=20n nfin=2",
                  "* clock gates of the counter's second inverter and flip-flops",
                  "Cck ckload 0 1f"]
        nets, saved = ("n0", "n4", "ckp", "ckn", "ckload"), "v(outp) v(outn) v(cmos)"
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in nets]

    # The run starts from the operating point, as in the closed loop, with neither .ic nor uic. At -40 C
    # the counter's stack nodes are held only by sub-picoampere leakage and the operating point does not
    # converge, so every node gets 10 Gohm to ground (under 0.1 nA at the supply).
    lines.append(".options rshunt=1e10")
    lines.append(f".tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}")
    lines += [".control", "run", "meas tran idiv avg i(vdiv) from={:.4e} to={:.4e}".format(stop / 2, stop),
              f"wrdata wave.txt {saved}", ".endc"]
    return "\n".join(lines)


def simulate(name, stop, ghz, vdd, vring, chain, segments=None, hold=False):
    """Run one deck with the taps driven at the ring's swing vring and return time, waves (outp, outn, and
    fb_clk with chain or cmos without) and the DIV2 supply current."""
    folder, _, _ = ngspice.environment()
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    # Parallel copies of a device run as one device with m, which gives the same currents and charges.
    log = ngspice.run(name, f".include {ngspice.merged_cells()}\n" + deck(ghz, vdd, vring, stop, chain, segments, hold),
                      cells=False)
    time, waves = ngspice.read_table(wave, 3)
    current = ngspice.measures(log, ["idiv"])["idiv"]
    return time, waves, current


# DIVIDER ALONE

def div2_passes(ghz, vdd, vring, record):
    period = 1e-9 / ghz
    time, (outp, outn, _), _ = simulate("div2", (SETTLE_CYCLES + CHECK_CYCLES + 1) * period, ghz, vdd, vring,
                                        chain=False)
    result = divides_by_two(time, outp - outn, period, SETTLE_CYCLES * period, CHECK_CYCLES)
    record.append((ghz, result, f"{CHECK_CYCLES} cycles from the operating point"))
    return result


def div2_scan(name, points, vdd, vring, record):
    """One run through every scan point in turn; returns the check at each of them."""
    segments, windows, end = stepped(points)
    time, (outp, outn, _), _ = simulate(name, end + 0.25e-9 / points[-1], START_GHZ, vdd, vring, chain=False,
                                        segments=segments)

    def passes(ghz):
        if ghz not in windows:
            raise measure.MeasureError(f"{ghz} GHz is not a point of the {name} run")
        result = divides_by_two(time, outp - outn, 1e-9 / ghz, windows[ghz], SCAN_CYCLES)
        record.append((ghz, result, f"{SCAN_CYCLES} cycles in the {name} run"))
        return result
    return passes


def div2_edges(vdd, vring, record, divides_at_start=None, floor=FLOOR_GHZ, ceiling=CEILING_GHZ,
               resolution=RESOLUTION_GHZ):
    """Low and high edges of division around START_GHZ, both START_GHZ when it does not divide there.

    divides_at_start is the full check at START_GHZ where a chain run has made it, and None runs it here.
    """
    def full(ghz):
        return div2_passes(ghz, vdd, vring, record)

    if divides_at_start is None:
        divides_at_start = full(START_GHZ)
    if not verdict(divides_at_start, START_GHZ):
        return START_GHZ, START_GHZ
    low = div2_scan("scan_low", scan_points(START_GHZ, floor, SCAN_STEP_GHZ), vdd, vring, record)
    f_low = find_edge(low, full, START_GHZ, floor, SCAN_STEP_GHZ, resolution)
    high = div2_scan("scan_high", scan_points(START_GHZ, ceiling, SCAN_STEP_GHZ), vdd, vring, record)
    f_high = find_edge(high, full, START_GHZ, ceiling, SCAN_STEP_GHZ, resolution)
    return f_low, f_high


def duty_cycle(time, value, level):
    """Mean high time over the mean period of a logic wave, from whole cycles between rising crossings."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < 3:
        raise measure.MeasureError(f"only {rises.size} rising crossings, too few for a duty cycle")
    highs = [falls[(falls > first) & (falls < second)] - first for first, second in zip(rises[:-1], rises[1:])]
    if any(high.size != 1 for high in highs):
        raise measure.MeasureError("a cycle does not hold exactly one falling crossing")
    return float(np.mean([high[0] for high in highs]) / np.mean(np.diff(rises)))


def div2_swing(ghz, vdd, vring, record):
    period = 1e-9 / ghz
    time, (outp, outn, cmos), current = simulate("swing", (SETTLE_CYCLES + CHECK_CYCLES + 1) * period, ghz, vdd,
                                                 vring, chain=False)
    record.append((ghz, divides_by_two(time, outp - outn, period, SETTLE_CYCLES * period, CHECK_CYCLES),
                   f"{CHECK_CYCLES} cycles of the swing run"))
    swing = least_swing(time, outp - outn, period, SETTLE_CYCLES * period, CHECK_CYCLES)
    # duty over the second half, once the coupling capacitors have settled
    kept = time >= (SETTLE_CYCLES + CHECK_CYCLES / 2) * period
    try:
        duty = duty_cycle(time[kept], cmos[kept], vdd / 2)
    except measure.MeasureError as error:
        print(f"  {ghz} GHz: no CML2CMOS duty cycle ({error})")
        duty = None
    return swing, duty, current


# WHOLE CHAIN

def chain_rates(vdd, vring, record):
    """fb_clk rate at START_GHZ, at each low rate and with the clock held still, and the full DIV2 check at
    START_GHZ, all from one chain run."""
    rates = sorted((ghz for ghz in LOW_RATE_GHZ if ghz > 0), reverse=True)
    segments, windows, end = chain_steps(rates)
    time, (outp, outn, fb), _ = simulate("chain", end, START_GHZ, vdd, vring, chain=True, segments=segments,
                                         hold=True)
    period = 1e-9 / START_GHZ
    divides = divides_by_two(time, outp - outn, period, SETTLE_CYCLES * period, CHECK_CYCLES)
    record.append((START_GHZ, divides, f"{CHECK_CYCLES} cycles from the operating point in the chain run"))
    found = {ghz: toggle_rate(time, fb, 0.3 * vdd, 0.7 * vdd, start, window)
             for ghz, (start, window) in windows.items()}
    return found, divides


def main():
    vdd, temp = ngspice.corner()
    record = []

    # RING SWING
    vring = ring_supply(vdd)
    print(f"  taps driven at the ring's swing, 0 to {vring:.4f} V")

    # CHAIN
    rates, divides_at_start = chain_rates(vdd, vring, record)

    # EDGES
    f_low, f_high = div2_edges(vdd, vring, record, divides_at_start)
    if f_low == f_high == START_GHZ:
        print(f"DIV2 does not divide at {START_GHZ} GHz, so its range is empty")
    if f_low == FLOOR_GHZ:
        print(f"DIV2 divides at every scan point down to the end of the scan, {FLOOR_GHZ} GHz "
              f"({LOW_EDGE_GHZ} GHz less {100 * MARGIN:g}%)")
    if f_high == CEILING_GHZ:
        print(f"DIV2 divides at every scan point up to the end of the scan, {CEILING_GHZ} GHz "
              f"({HIGH_EDGE_GHZ} GHz plus {100 * MARGIN:g}%)")

    # SWING
    swings = {}
    for ghz in SWING_GHZ:
        swing, duty, current = div2_swing(ghz, vdd, vring, record)
        swings[f"{ghz} GHz"] = swing
        duty = "none" if duty is None else f"{100 * duty:.1f} %"
        print(f"  {ghz} GHz: DIV2 swing {1e3 * swing:.0f} mV, CML2CMOS duty {duty}, "
              f"DIV2 power {1e3 * vdd * abs(current):.3f} mW")
    _, swing = measure.worst(swings, key=min)
    for ghz, result, how in record:
        print(f"  {ghz:7.4f} GHz: {'divides' if result else 'misses'} ({how})")

    # LOW RATES
    reference = rates[START_GHZ]
    if reference <= 0:
        raise measure.MeasureError(f"the chain gives no fb_clk edge at {START_GHZ} GHz")
    print(f"  chain at {START_GHZ} GHz: fb_clk at {reference / 1e6:.2f} MHz")
    ratios = {}
    for ghz in LOW_RATE_GHZ:
        ratios[f"{ghz} GHz"] = rates[ghz] / reference
        print(f"  chain at {ghz} GHz: {ratios[f'{ghz} GHz']:.3f} of its rate at {START_GHZ} GHz")
    _, ratio = measure.worst(ratios, key=max)

    print(f"f_low_ghz = {f_low:.3f}")
    print(f"f_high_ghz = {f_high:.3f}")
    print(f"swing_mv = {1e3 * swing:.1f}")
    print(f"low_rate_ratio = {ratio:.4f}")
    print(f"vring_v = {vring:.4f}")
    print(f"corner {vdd} V, {temp} C")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}", flush=True)
