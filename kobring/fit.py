"""Fits of the loop model's blocks from short transistor decks, and the fit file that carries them."""

import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np

from kobring.measure import MeasureError

TEMPS = (-40, 25, 125)
BANDS = 16
SCALE_BANDS = (0, 8, 15)                                  # bands with a drift of their own
TRIM_MID = 512
TRIM_TOP = 1023
TARGET_HZ = 5.0e9
RSCALE_ENDS = (0.8, 1.2)                                  # R spread of the loop cases, on nominal
FILTER = {"r_ohm": 4e3, "c1_f": 80e-12, "c2_f": 1e-12}   # nominal values of the loop filter deck
ROOT = Path(__file__).resolve().parent.parent
# a fit is made from the netlists and from the fit bench with the deck builders it takes from the ring and pump
# benches
DIGEST_SOURCES = ("spice/*.sp", "benches/fit.py", "kobring/fit.py", "benches/ring.py", "benches/pump.py",
                  "kobring/noise.py", "kobring/loopgain.py")

# The fit's parts, each with its keys and the files that its decks are made from. A part whose files are those
# of the committed fit is taken from it, as in a fault's copy of a netlist that the part's decks do not hold.
PART_COMMON = ("benches/fit.py", "kobring/fit.py", "benches/loop.py")
PARTS = {
    "ring": {"keys": ("ring",),
             "sources": ("spice/kobring_bias.sp", "spice/kobring_boot.sp", "spice/kobring_ring.sp",
                         "spice/kobring_band.sp", "spice/kobring_trim.sp", "spice/kobring_obuf.sp",
                         "spice/kobring_tap.sp", "spice/kobring_tapload.sp", "spice/kobring_div2.sp",
                         "benches/ring.py")},
    "pump": {"keys": ("pump", "pfd", "window"),
             "sources": ("spice/kobring_bias.sp", "spice/kobring_cp.sp", "spice/kobring_pfd.sp",
                         "spice/kobring_wcomp.sp", "benches/pump.py")},
}
# The ring's noise sources run on the ring part's band, so their part holds its files too
PARTS["noise"] = {"keys": ("noise",),
                  "sources": PARTS["ring"]["sources"] + ("kobring/noise.py", "kobring/loopgain.py")}


def _finite(values, name, count=None):
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if values.ndim != 1 or (count is not None and values.size != count) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be {count or 'some'} finite numbers")
    return values


# RING

def quadratic(dv, frequencies):
    """f0, k1 and k2 of f = f0 (1 + k1 dv + k2 dv^2) through three or more points of vctrl offset dv."""
    dv, frequencies = _finite(dv, "dv"), _finite(frequencies, "frequencies")
    if dv.size < 3 or dv.size != frequencies.size:
        raise MeasureError("the quadratic needs three or more points, each with its frequency")
    if np.any(frequencies <= 0):
        raise MeasureError("a frequency is not positive")
    if np.unique(dv).size < 3:
        raise MeasureError("the quadratic needs three distinct vctrl points")
    if not dv.min() < 0 < dv.max():
        raise MeasureError("the vctrl points must lie on both sides of vdd/2")
    c2, c1, c0 = np.polyfit(dv, frequencies, 2)
    if not c0 > 0:
        raise MeasureError("the fitted frequency at vdd/2 is not positive")
    k1, k2 = c1 / c0, c2 / c0
    if not k1 > 0:
        raise MeasureError(f"the frequency falls as vctrl rises (k1 = {k1:.3g}/V)")
    return float(c0), float(k1), float(k2)


def temperature_scale(temps, frequencies):
    """Frequency at each temperature over that at 25 C. The scale may take either sign of drift, so a
    swapped pair of runs is caught by each run's own temperature (run_temperature), not here."""
    temps, frequencies = _finite(temps, "temps"), _finite(frequencies, "frequencies")
    if temps.size != frequencies.size or list(temps) != list(TEMPS):
        raise MeasureError(f"the temperatures must be {list(TEMPS)} in that order")
    if np.any(frequencies <= 0):
        raise MeasureError("a frequency is not positive")
    return [float(value) for value in frequencies / frequencies[TEMPS.index(25)]]


def band_scales(bands, frequencies):
    """Each band's temperature scale (temperature_scale) from {temp: frequencies of the bands}, one list a band in
    the order of bands. The bands must be SCALE_BANDS, so that band_scale interpolates and never extrapolates."""
    if tuple(bands) != SCALE_BANDS:
        raise MeasureError(f"the drift bands must be {list(SCALE_BANDS)}")
    if not isinstance(frequencies, dict) or sorted(frequencies) != sorted(TEMPS):
        raise MeasureError(f"the drift runs must be at {list(TEMPS)} C")
    rows = np.array([_finite(frequencies[t], f"band frequencies at {t} C", len(SCALE_BANDS)) for t in TEMPS])
    return [temperature_scale(TEMPS, rows[:, k]) for k in range(len(SCALE_BANDS))]


def band_scale(ring, band, temp):
    """A band's frequency at temp over that at 25 C: quadratic in temperature through each fitted band's three
    points, and linear in the band code between the fitted bands."""
    try:
        bands = [int(value) for value in ring["scale_bands"]]
        rows = [_finite(row, "ring.band_scales", len(TEMPS)) for row in ring["band_scales"]]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the fit has no band_scales of its scale_bands") from None
    if tuple(bands) != SCALE_BANDS or len(rows) != len(bands):
        raise MeasureError(f"ring.scale_bands must be {list(SCALE_BANDS)} with one row of scales each")
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise MeasureError(f"band {band!r} is not a band code")
    if not (isinstance(temp, (int, float, np.number)) and math.isfinite(temp)):
        raise MeasureError(f"temperature {temp!r} is not a number")
    at_temp = [float(np.polyval(np.polyfit(TEMPS, row, 2), temp)) for row in rows]
    return float(np.interp(band, bands, at_temp))


# CORNER

def corner_values(header):
    """Process, supply, temperature and passive scales from the corner's header."""
    text = Path(header).read_text()
    process = re.search(r"7nm_(TT|SS|FF)", text, re.IGNORECASE)
    temp = re.search(r"(?im)^\s*\.temp\s+(\S+)", text)
    params = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)\b", " ".join(
        line for line in text.splitlines() if line.strip().lower().startswith(".param"))))
    try:
        values = {"process": process[1].lower(), "vdd": float(params["vdd"]), "temp": float(temp[1]),
                  "rscale": float(params["rscale"]), "cscale": float(params["cscale"]),
                  "cwire": float(params["cwire"])}
    except (TypeError, KeyError, ValueError):
        raise MeasureError(f"{header} does not give the corner's process, vdd, temp, rscale, cscale "
                                   "and cwire") from None
    if values["temp"] == int(values["temp"]):
        values["temp"] = int(values["temp"])
    return values


def run_temperature(log):
    """The temperature (C) at which an ngspice run made its analyses, read from its log. A log that names no
    temperature, or more than one, raises."""
    found = set()
    for value in re.findall(r"Doing analysis at TEMP = (\S+)", log):
        try:
            found.add(float(value))
        except ValueError:
            raise MeasureError(f"the log gives the temperature as {value!r}") from None
    if len(found) != 1:
        raise MeasureError(f"the log must give one analysis temperature, not {sorted(found)}")
    return found.pop()


def trim_lsb(bottom, middle, top):
    """Share of f per code below and above mid-code, from the frequencies at codes 0, 512 and 1023."""
    bottom, middle, top = _finite([bottom, middle, top], "trim frequencies", 3)
    if not 0 < bottom < middle < top:
        raise MeasureError("the frequency must rise through codes 0, 512 and 1023")
    return float((middle - bottom) / middle / TRIM_MID), float((top - middle) / middle / (TRIM_TOP - TRIM_MID))


def loaded_bands(bare_hz, loaded_hz):
    """Every band's frequency with the ring's loads from a run of every band without them and a run of a few
    bands with them. The loads add to each band's period, and the added period is interpolated in the band
    code through the loaded bands (a line through two, a parabola through three)."""
    bare_hz = _finite(bare_hz, "bare band frequencies", BANDS)
    if not isinstance(loaded_hz, dict) or not 2 <= len(loaded_hz) <= 3:
        raise MeasureError("two or three loaded bands are needed")
    bands = np.array(sorted(loaded_hz), float)
    if np.any(bands != np.round(bands)) or bands.min() < 0 or bands.max() > BANDS - 1:
        raise MeasureError("a loaded band is not a band code")
    loaded = _finite([loaded_hz[band] for band in sorted(loaded_hz)], "loaded band frequencies")
    if np.any(bare_hz <= 0) or np.any(loaded <= 0):
        raise MeasureError("a band frequency is not positive")
    added = 1 / loaded - 1 / bare_hz[bands.astype(int)]
    if np.any(added <= 0):
        raise MeasureError("a band runs faster with its loads than without")
    if bands.min() != 0 or bands.max() != BANDS - 1:
        raise MeasureError("the loaded bands must include bands 0 and 15, so that nothing is extrapolated")
    curve = np.polyfit(bands, added, bands.size - 1)
    return [float(value) for value in 1 / (1 / bare_hz + np.polyval(curve, np.arange(BANDS)))]


def reference_band(band_hz, target=TARGET_HZ):
    """The band whose frequency lies nearest the target. Bands must rise in frequency with the code."""
    band_hz = _finite(band_hz, "band_hz", BANDS)
    if np.any(band_hz <= 0) or not np.all(np.diff(band_hz) > 0):
        raise MeasureError("the band frequencies must be positive and rise with the band code")
    return int(np.argmin(np.abs(band_hz - target)))


def kvco_extremes(k1):
    """Least and largest k1 in %/V over the temperatures."""
    k1 = _finite(k1, "k1")
    if k1.size == 0:
        raise MeasureError("no k1 to judge")
    return 100 * float(k1.min()), 100 * float(k1.max())


# PUMP

def charge_line(skews, charges, current, fit_from=0.0):
    """Charge gain and static offset from the net charge of one reference cycle at each skew (fb minus ref).

    The gain is the slope of a least-squares line through the skews at or above fit_from, over the ideal
    charge per second of error (the pump current). The offset is the skew of zero charge, interpolated across
    the tightest pair of skews whose charges differ in sign, or on the line when no pair does.
    """
    skews, charges = _finite(skews, "skews"), _finite(charges, "charges")
    if skews.size != charges.size or skews.size < 2:
        raise MeasureError("the charge line needs two or more skews, each with its charge")
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise MeasureError("the pump current must be a positive number")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) == 0):
        raise MeasureError("a skew appears twice")
    used = skews >= fit_from
    if used.sum() < 2:
        raise MeasureError(f"fewer than two skews at or above {fit_from:g} s")
    slope, intercept = np.polyfit(skews[used], charges[used], 1)
    if not slope > 0:
        raise MeasureError("the net charge does not rise as the feedback edge moves later")
    signs = np.sign(charges)
    pairs = [k for k in range(skews.size - 1) if signs[k] < 0 <= signs[k + 1] or signs[k] <= 0 < signs[k + 1]]
    if pairs:
        k = pairs[0]
        if charges[k + 1] == charges[k]:
            raise MeasureError("the charge is flat across its zero")
        offset = skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k])
    else:
        offset = -intercept / slope
    return float(slope / current), float(offset)


def pump_current(levels, up, down, vdd, units):
    """unit_a, slope_per_v and mismatch of Icp(v) = units unit_a (1 + s (v - vdd/2)) from a sweep of the up
    and down currents over vctrl. The slope is a least-squares line through the mean of up and down."""
    levels, up, down = _finite(levels, "vctrl levels"), _finite(up, "up currents"), _finite(down, "down currents")
    if not (levels.size == up.size == down.size) or levels.size < 2:
        raise MeasureError("the sweep needs two or more levels, each with an up and a down current")
    if not (isinstance(units, int) and units > 0) or not vdd > 0:
        raise MeasureError("units and vdd must be positive")
    if not levels.min() <= vdd / 2 <= levels.max():
        raise MeasureError("the sweep does not hold vdd/2")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive")
    order = np.argsort(levels)
    levels, up, down = levels[order], up[order], down[order]
    mean = (up + down) / 2
    middle = float(np.interp(vdd / 2, levels, mean))
    slope = np.polyfit(levels - vdd / 2, mean, 1)[0]
    mismatch = (np.interp(vdd / 2, levels, up) - np.interp(vdd / 2, levels, down)) / middle
    return middle / units, float(slope / middle), float(mismatch)


def pump_ends(rscales, units):
    """The pump's R-end entries of the fit from the unit current measured with every resistor at each of two
    rscales. The pump reference is a V/R leg, so the current must fall as R rises."""
    rscales, units = _finite(rscales, "R ends", 2), _finite(units, "unit currents at the R ends", 2)
    if not 0 < rscales[0] < rscales[1]:
        raise MeasureError("the R ends must be positive and rise")
    if np.any(units <= 0):
        raise MeasureError("a unit current at an R end is not positive")
    if not units[0] > units[1]:
        raise MeasureError("the pump current does not fall as R rises")
    return {"rscale_ends": [float(value) for value in rscales], "unit_a_ends": [float(value) for value in units]}


def window_trips(high_set, high_clear, low_set, low_clear):
    """The window entry of the fit from the vctrl at which win_hi and win_lo are asserted and released.
    win_hi sets on a rising vctrl above where it clears, and win_lo sets on a falling vctrl below where it
    clears."""
    values = _finite([high_set, high_clear, low_set, low_clear], "trip points", 4)
    high_set, high_clear, low_set, low_clear = values
    if not high_set > high_clear:
        raise MeasureError("win_hi must set above the level where it clears")
    if not low_set < low_clear:
        raise MeasureError("win_lo must set below the level where it clears")
    if not low_clear < high_clear:
        raise MeasureError("the low trip points must lie under the high ones")
    return {"hi_rise": float(high_set), "hi_fall": float(high_clear),
            "lo_fall": float(low_set), "lo_rise": float(low_clear)}


def filter_values(rscale, cscale):
    if not (rscale > 0 and cscale > 0):
        raise MeasureError("rscale and cscale must be positive")
    return {"r_ohm": FILTER["r_ohm"] * rscale, "c1_f": FILTER["c1_f"] * cscale, "c2_f": FILTER["c2_f"] * cscale}


# FIT FILE

SHAPE = {
    "corner": ("process", "vdd", "temp", "rscale", "cscale", "cwire"),
    "ring": ("band_hz", "temps", "scale", "k1", "k2", "trim_lsb_down", "trim_lsb_up", "reference_band",
             "scale_bands", "band_scales"),
    "pump": ("unit_a", "slope_per_v", "charge_gain", "offset_s", "mismatch", "rscale_ends", "unit_a_ends"),
    "pfd": ("reset_s",),
    "window": ("hi_rise", "hi_fall", "lo_fall", "lo_rise"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
}


def check(fit):
    """Raise unless fit has every entry of the fit file with numbers of the right count and sign."""
    if not isinstance(fit, dict):
        raise MeasureError("the fit is not a mapping")
    for group, keys in SHAPE.items():
        entry = fit.get(group)
        if not isinstance(entry, dict):
            raise MeasureError(f"the fit has no {group} entry")
        for key in keys:
            if key not in entry:
                raise MeasureError(f"the fit has no {group}.{key}")
            if group == "corner" and key == "process":
                if entry[key] not in ("tt", "ss", "ff"):
                    raise MeasureError(f"corner.process is {entry[key]!r}")
                continue
            value = entry[key]
            if key in ("scale_bands", "band_scales"):
                continue
            if isinstance(value, list):
                count = BANDS if key == "band_hz" else len(RSCALE_ENDS) if key.endswith("_ends") else len(TEMPS)
                _finite(value, f"{group}.{key}", count)
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"{group}.{key} is not a number")
    ring = fit["ring"]
    if ring["temps"] != list(TEMPS) or ring["scale"][TEMPS.index(25)] != 1.0:
        raise MeasureError("ring.temps and ring.scale do not follow the fit's temperatures")
    reference_band(ring["band_hz"])
    band_scale(ring, 0, 25)
    if any(isinstance(value, bool) or not isinstance(value, (int, float))
           for row in ring["band_scales"] for value in row):
        raise MeasureError("ring.band_scales holds a value that is not a number")
    if any(row[TEMPS.index(25)] != 1.0 or min(row) <= 0 for row in ring["band_scales"]):
        raise MeasureError("every band scale must be 1 at 25 C and positive")
    if not (isinstance(ring["reference_band"], int) and 0 <= ring["reference_band"] < BANDS):
        raise MeasureError("ring.reference_band is not a band")
    if min(ring["k1"]) <= 0 or ring["trim_lsb_down"] <= 0 or ring["trim_lsb_up"] <= 0:
        raise MeasureError("the ring's gain and trim steps must be positive")
    pump = fit["pump"]
    if pump["unit_a"] <= 0 or pump["charge_gain"] <= 0:
        raise MeasureError("the pump's unit current and charge gain must be positive")
    pump_ends(pump["rscale_ends"], pump["unit_a_ends"])
    window = fit["window"]
    window_trips(window["hi_rise"], window["hi_fall"], window["lo_fall"], window["lo_rise"])
    if fit["pfd"]["reset_s"] <= 0 or min(fit["filter"].values()) <= 0:
        raise MeasureError("the reset pulse and the filter values must be positive")
    return fit


CASES = ROOT / "tests" / "cases"


def committed(corner, cases=CASES):
    """The committed fit of the corner (make fits) and None, when its digest is that of the netlists and fit
    bench now and it was made at the corner in every value; otherwise None and the reason. Such a fit is the one
    that the fit bench would make in a run at the corner, from the same sources."""
    path = Path(cases) / f"fit_{corner['process']}.json"
    try:
        fit = load(path)
    except MeasureError as error:
        return None, f"{path.name}: {error}"
    reason = stale(fit)
    if reason:
        return None, f"{path.name}: {reason}"
    elsewhere = made_elsewhere(fit, corner)
    if elsewhere:
        return None, f"{path.name} was {elsewhere}"
    return fit, None


def part_digests(root=ROOT):
    """SHA-256 of each part's files and the fit bench, as {part: digest}."""
    found = {}
    for part, entry in PARTS.items():
        names = sorted(entry["sources"] + PART_COMMON)
        missing = [name for name in names if not (Path(root) / name).is_file()]
        if missing:
            raise MeasureError(f"no {missing[0]} under {root} for the digest of the fit's {part} part")
        found[part] = files_digest(root, names)
    return found


def current_parts(corner, cases=CASES, root=ROOT):
    """The parts of the corner's committed fit whose files are unchanged, as {part: {key: value}}, from a fit
    that was made at the corner. Nothing is kept from a fit that cannot be read or carries no part digests."""
    path = Path(cases) / f"fit_{corner['process']}.json"
    try:
        fit = load(path)
    except MeasureError:
        return {}
    if made_elsewhere(fit, corner) or not isinstance(fit.get("parts"), dict):
        return {}
    now = part_digests(root)
    return {part: {key: fit[key] for key in PARTS[part]["keys"]} for part in PARTS
            if fit["parts"].get(part) == now[part] and all(key in fit for key in PARTS[part]["keys"])}


def made_elsewhere(fit, corner):
    """None when the fit was made at the corner in every value, else the reason."""
    made = fit["corner"]
    if sorted(made) != sorted(corner) or made["process"] != corner["process"] or any(
            not math.isclose(float(made[key]), float(corner[key]), rel_tol=1e-9, abs_tol=1e-21)
            for key in corner if key != "process"):
        return f"made at {made}, not at {corner}"
    return None


def load(path):
    """Read and check a fit file."""
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path} cannot be read as a fit: {error}") from None
    return check(fit)


def source_digest(root=ROOT):
    """SHA-256 of the files that a fit is made from, each with its name, in name order."""
    root = Path(root)
    names = []
    for pattern in DIGEST_SOURCES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise MeasureError(f"no {pattern} under {root} for the fit's digest")
        names += [path.relative_to(root).as_posix() for path in paths]
    return files_digest(root, names)


def files_digest(root, names):
    """SHA-256 of the files under root named in names, each with its name, in the order given."""
    digest = hashlib.sha256()
    for name in names:
        digest.update(name.encode() + b"\0" + (Path(root) / name).read_bytes() + b"\0")
    return digest.hexdigest()


def stale(fit, root=ROOT):
    """None when the fit carries the digest of the sources under root, else the reason it is stale."""
    carried = fit.get("digest") if isinstance(fit, dict) else None
    if not carried:
        return "the fit carries no digest of the netlists and fit bench it came from; run make fits"
    if carried != source_digest(root):
        return "the fit's digest is not that of spice/ and the fit bench now; run make fits"
    return None
