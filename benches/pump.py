#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice  # noqa: E402

TEMPS = (-40, 125)
FILTER_OHMS = 5e3
OFFSET = 10e-12                                # PFD phase error for the dead-zone check
PERIOD = 4e-9                                  # 250 MHz reference
RESET_RANGE = (25e-12, 40e-12)
# Decks with logic edges keep the step at 10 ps and reltol at 1e-4. With ASAP7 BSIM-CMG in ngspice 45, three
# inverters on a slow ramp stop with "timestep too small" at a 50 ps step, and the window deck still stopped at
# 20 ps with the default reltol at ff and -40 C.
WINDOW_STEP = 10e-12
WINDOW_OPTIONS = ".options method=trap reltol=1e-4"
WINDOW_STOP = 0.45e-6
SETTLE_STOP = 150e-9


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


def settle_time(time, value, start, tolerance):
    """Time after start at which value last leaves final value +- tolerance."""
    time, value = measure._checked(time, value)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("start lies outside the run")
    outside = np.nonzero((np.abs(value - value[-1]) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time.size - 2:
        raise measure.MeasureError("the waveform has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)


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
    edges = np.sort(np.concatenate([measure.crossings(time, first, level, "both"),
                                    measure.crossings(time, second, level, "both")]))
    step = float(np.max(np.diff(time)))

    # move each edge of the sampled overlap onto the nearest interpolated crossing
    def refined(moments):
        nearest = edges[np.argmin(np.abs(edges[None, :] - moments[:, None]), axis=1)]
        if np.any(np.abs(nearest - moments) > step):
            raise measure.MeasureError("an overlap edge has no crossing of either signal")
        return nearest

    return refined(falls[:count]) - refined(rises[:count])


# DECKS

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


def settle_deck(vdd):
    # Start from zero (uic) in power-down. The power-down operating point has nodes whose only DC path is
    # leakage, and at ss and -40 C its Newton iteration ends in NaN.
    run = f"tran 0.2n {SETTLE_STOP:g} 0 {WINDOW_STEP:g} uic\nwrdata settle_{{temp}}.txt v(nbias) v(pbias) v(icpref)"
    return f"""
vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vhigh high 0 {vdd}
vctrl vctrl 0 {vdd / 2}
xbias pd nbias pbias icpref vdd 0 kobring_bias
xcp 0 high 0 high high 0 high 0 0 high vctrl icpref vdd 0 kobring_cp
{WINDOW_OPTIONS}
.control
{option_temps(run)}
.endc
"""


def window_ramp(vdd):
    """vctrl over the whole supply and back, slow across both trip regions."""
    points = [(0, 0), (20e-9, 0), (30e-9, 0.28), (80e-9, 0.42), (90e-9, 0.58), (140e-9, 0.72), (150e-9, 1),
              (160e-9, 1), (170e-9, 0.72), (220e-9, 0.58), (230e-9, 0.42), (280e-9, 0.28), (290e-9, 0)]
    return " ".join(f"{time:g} {share * vdd:.5g}" for time, share in points)


def window_deck(vdd):
    run = (f"tran 0.2n {WINDOW_STOP:g} 0 {WINDOW_STEP:g}\n"
           "wrdata window_{temp}.txt v(vramp) v(winhi) v(winlo) v(vpreset) v(vmidpreset)")
    return f"""
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias pbias icpref vdd 0 kobring_bias
vramp vramp 0 pwl({window_ramp(vdd)})
xwcomp vramp nbias vmid winhi winlo vdd 0 kobring_wcomp
cwinhi winhi 0 1f
cwinlo winlo 0 1f
* filter preset from ground with a sharp edge, as at power-up
vpreset preset 0 pwl(0 0 20n 0 20.02n {vdd})
xlfpreset vpreset preset vmidpreset vdd 0 kobring_lf
xwcomppreset vpreset nbias vmidpreset winhipreset winlopreset vdd 0 kobring_wcomp
cwinhipreset winhipreset 0 1f
cwinlopreset winlopreset 0 1f
.ic v(vpreset)=0 v(xlfpreset.vc1)=0
{WINDOW_OPTIONS}
.control
{option_temps(run)}
.endc
"""


def clock(name, node, vdd, delay):
    return (f"v{name} {name}src 0 pulse(0 {vdd} {delay} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})\n"
            f"r{name} {name}src {node} 100")


def pfd_deck(vdd, case, delay):
    """One PFD driving its pump, fb delay after ref. Each case runs alone to keep its operating point small."""
    rows = [clock("ref", "ref", vdd, 1e-9), clock("fb", "fb", vdd, 1e-9 + delay),
            "xpfd ref fb up upb dn dnb vdd 0 kobring_pfd",
            "xbias 0 nbias pbias icpref vdd 0 kobring_bias",
            "xcp up upb dn dnb high 0 high 0 0 high vctrl icpref vdd 0 kobring_cp",
            "vmeter vset vctrl 0"]
    run = f"tran 1p 13n 0 1p\nwrdata pfd_{case}_{{temp}}.txt v(up) v(dn) i(vmeter)"
    return "\n".join([f"vsupply vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vset vset 0 {vdd / 2}", *rows,
                      ".options method=trap", ".control", option_temps(run), ".endc"])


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
        ngspice.run("pump_typical", pump_sweep(0.7, "typical", (25,)), minutes=5)
    finally:
        if saved is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = saved
    up, down, _, _ = icp_at_mid(folder, "typical", 0.7, 25)
    reference = (up + down) / 2 * FILTER_OHMS

    # pump sweep across the window
    ngspice.run("pump_sweep", pump_sweep(vdd, "sweep"), minutes=5)
    products, mismatches, currents = {}, [], {}
    for temp in TEMPS:
        up, down, ups, downs = icp_at_mid(folder, "sweep", vdd, temp)
        currents[temp] = (up + down) / 2
        products[f"{temp} C"] = currents[temp] * FILTER_OHMS * rscale
        mismatches.append(mismatch_pct(ups, downs))

    # bias settling
    ngspice.run("pump_settle", settle_deck(vdd), minutes=10)
    settles, presets = [], []
    for temp in TEMPS:
        time, waves = ngspice.read_table(folder / f"settle_{temp}.txt", 3)
        settles.append(max(settle_time(time, wave, 20e-9, 2e-3) for wave in waves))

    # window comparators
    ngspice.run("pump_window", window_deck(vdd), minutes=10)
    lows, highs, hysteresis = {}, {}, []
    for temp in TEMPS:
        time, (vin, high, low, vctrl, vmid) = ngspice.read_table(folder / f"window_{temp}.txt", 5)
        presets.append(settle_time(time, vctrl, 20e-9, 2e-3))
        high_rise, high_fall = trip_points(time, vin, high, vdd / 2)
        low_rise, low_fall = trip_points(time, vin, low, vdd / 2)
        highs[temp], lows[temp] = high_rise, low_rise
        hysteresis += [high_rise - high_fall, low_fall - low_rise]

    # PFD reset pulse and dead zone
    for case, delay in (("even", 0.0), ("late", OFFSET)):
        ngspice.run(f"pump_pfd_{case}", pfd_deck(vdd, case, delay), minutes=15)
    resets, gains = [], []
    for temp in TEMPS:
        time, (up_even, down_even, i_even) = ngspice.read_table(folder / f"pfd_even_{temp}.txt", 3)
        late_time, (_, _, i_late) = ngspice.read_table(folder / f"pfd_late_{temp}.txt", 3)
        resets += list(overlap_widths(time, up_even, down_even, vdd / 2)[1:])
        start = PERIOD + 0.5e-9
        charge = (np.trapezoid(i_even[time >= start], time[time >= start])
                  - np.trapezoid(i_late[late_time >= start], late_time[late_time >= start]))
        cycles = np.floor((time[-1] - start) / PERIOD)
        gains.append(charge / (cycles * currents[temp] * OFFSET) * 100)

    print(f"icp_r_error_pct = {largest_departure(products, reference):.3f}")
    # Icp*R follows k*vdd by design, so the row holds its ratio to the supply
    print(f"icp_r_per_vdd_error_pct = {largest_departure({k: v / vdd for k, v in products.items()}, reference / 0.7):.3f}")
    print(f"mismatch_pct = {max(mismatches):.3f}")
    print(f"icp_cold_ua = {currents[TEMPS[0]] * 1e6:.3f}")
    print(f"icp_hot_ua = {currents[TEMPS[1]] * 1e6:.3f}")
    print(f"window_lo_v = {max(lows.values(), key=lambda v: abs(v - 0.35 * vdd)):.4f}")
    print(f"window_hi_v = {max(highs.values(), key=lambda v: abs(v - 0.65 * vdd)):.4f}")
    print(f"window_hyst_mv = {min(hysteresis) * 1e3:.2f}")
    print(f"bias_settle_ns = {max(settles) * 1e9:.1f}")
    print(f"preset_settle_ns = {max(presets) * 1e9:.1f}")
    print(f"reset_ps = {farthest_from_centre(resets, *RESET_RANGE) * 1e12:.1f}")
    print(f"pfd_gain_pct = {min(gains):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
