import copy
import json

import numpy as np
import pytest

from kobring import fit
from kobring.measure import MeasureError

DV = [-0.105, 0.0, 0.105]


# RING

def test_quadratic_recovers_known_curve():
    f0, k1, k2 = 5.1e9, 0.85, -0.6
    frequencies = [f0 * (1 + k1 * v + k2 * v * v) for v in DV]
    assert fit.quadratic(DV, frequencies) == pytest.approx((f0, k1, k2), rel=1e-9)


def test_quadratic_order_of_points_does_not_matter():
    frequencies = [5e9 * (1 + 0.9 * v + 0.3 * v * v) for v in DV]
    assert fit.quadratic(DV[::-1], frequencies[::-1]) == pytest.approx(fit.quadratic(DV, frequencies), rel=1e-9)


def test_quadratic_catches_sign_error():
    frequencies = [5e9 * (1 + 0.9 * v) for v in DV]
    with pytest.raises(MeasureError, match="falls"):
        fit.quadratic([-v for v in DV], frequencies)


@pytest.mark.parametrize("dv, frequencies", [
    ([-0.1, 0.0], [4.9e9, 5e9]),
    ([-0.1, 0.0, 0.0], [4.9e9, 5e9, 5e9]),
    ([0.0, 0.1, 0.2], [5e9, 5.1e9, 5.2e9]),
    ([-0.1, 0.0, 0.1], [4.9e9, float("nan"), 5.1e9]),
    ([-0.1, 0.0, 0.1], [4.9e9, -5e9, 5.1e9]),
    ([-0.1, 0.0, 0.1], ["4.9 GHz", 5e9, 5.1e9]),
])
def test_quadratic_refuses_bad_input(dv, frequencies):
    with pytest.raises(MeasureError):
        fit.quadratic(dv, frequencies)


def test_temperature_scale_known_answer():
    assert fit.temperature_scale([-40, 25, 125], [5.5e9, 5e9, 4.5e9]) == pytest.approx([1.1, 1.0, 0.9])


def test_temperature_scale_takes_either_drift():
    assert fit.temperature_scale([-40, 25, 125], [4.5e9, 5e9, 5.5e9]) == pytest.approx([0.9, 1.0, 1.1])
    assert fit.temperature_scale([-40, 25, 125], [5.001e9, 5e9, 5.04e9]) == pytest.approx([1.0002, 1.0, 1.008])


def test_temperature_scale_refuses_temperatures_out_of_order():
    with pytest.raises(MeasureError):
        fit.temperature_scale([125, 25, -40], [4.5e9, 5e9, 5.5e9])


LOG_AT_125 = "Note: Dynamic gmin stepping completed\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"


def test_band_scales_known_answer_one_row_a_band():
    frequencies = {-40: [4.24e9, 5.25e9, 6.24e9], 25: [4.0e9, 5.0e9, 6.0e9], 125: [3.6e9, 4.6e9, 5.64e9]}
    assert fit.band_scales((0, 8, 15), frequencies) == [pytest.approx([1.06, 1.0, 0.9]),
                                                        pytest.approx([1.05, 1.0, 0.92]),
                                                        pytest.approx([1.04, 1.0, 0.94])]


@pytest.mark.parametrize("bands, frequencies", [
    ((15, 8, 0), {-40: [1.0] * 3, 25: [1.0] * 3, 125: [1.0] * 3}),
    ((0, 8, 15), {-40: [1.0] * 3, 25: [1.0] * 3}),
    ((0, 8, 15), {-40: [1.0] * 3, 25: [1.0] * 3, 125: [1.0, float("nan"), 1.0]}),
    ((0, 8, 15), {-40: [1.0] * 3, 25: [1.0] * 2, 125: [1.0] * 3}),
    ((0, 8, 15), [[1.0] * 3] * 3),
])
def test_band_scales_refuse_other_bands_missing_temperatures_or_garbled_values(bands, frequencies):
    with pytest.raises(MeasureError):
        fit.band_scales(bands, frequencies)


RING = {"scale_bands": [0, 8, 15], "band_scales": [[1.06, 1.0, 0.9], [1.05, 1.0, 0.92], [1.04, 1.0, 0.94]]}


def test_band_scale_at_the_fitted_points_and_between_bands():
    assert fit.band_scale(RING, 0, 125) == pytest.approx(0.9)
    assert fit.band_scale(RING, 15, -40) == pytest.approx(1.04)
    assert fit.band_scale(RING, 8, 25) == pytest.approx(1.0)
    # band 4 lies halfway from band 0 to band 8, band 13 five sevenths of the way from band 8 to band 15
    assert fit.band_scale(RING, 4, 125) == pytest.approx(0.91)
    assert fit.band_scale(RING, 13, 125) == pytest.approx(0.92 + 0.02 * 5 / 7)
    # between the temperatures the quadratic through each band's three points holds
    weights = np.polyfit([-40, 25, 125], [1.06, 1.0, 0.9], 2)
    assert fit.band_scale(RING, 0, 75) == pytest.approx(np.polyval(weights, 75))
    assert fit.band_scale(RING, 0, 75) < fit.band_scale(RING, 15, 75)


@pytest.mark.parametrize("change, band, temp", [
    ("none", 16, 25), ("none", -1, 25), ("none", 3.5, 25), ("none", 3, float("nan")), ("none", 3, "hot"),
    ("no_rows", 3, 25), ("short_row", 3, 25), ("other_bands", 3, 25),
])
def test_band_scale_refuses_a_bad_band_temperature_or_ring(change, band, temp):
    ring = copy.deepcopy(RING)
    if change == "no_rows":
        del ring["band_scales"]
    elif change == "short_row":
        ring["band_scales"][1] = [1.05, 1.0]
    elif change == "other_bands":
        ring["scale_bands"] = [0, 7, 15]
    with pytest.raises(MeasureError):
        fit.band_scale(ring, band, temp)


def test_run_temperature_known_answer():
    assert fit.run_temperature(LOG_AT_125) == 125.0
    assert fit.run_temperature(LOG_AT_125.replace("125.000000", "-40.000000")) == -40.0
    assert fit.run_temperature(LOG_AT_125 + LOG_AT_125) == 125.0


@pytest.mark.parametrize("log", [
    "",
    "Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 25.000000\n",
    "Doing analysis at TEMP = hot and TNOM = 27.000000\n",
])
def test_run_temperature_refuses_missing_mixed_or_garbled_log(log):
    with pytest.raises(MeasureError):
        fit.run_temperature(log)


def test_temperature_scale_refuses_missing_point():
    with pytest.raises(MeasureError):
        fit.temperature_scale([-40, 25], [5.5e9, 5e9])


def test_trim_lsb_known_answer():
    middle = 5e9
    down, up = fit.trim_lsb(middle * (1 - 512 * 1.8e-4), middle, middle * (1 + 511 * 2.1e-4))
    assert (down, up) == pytest.approx((1.8e-4, 2.1e-4), rel=1e-9)


def test_trim_lsb_catches_swapped_ends():
    with pytest.raises(MeasureError):
        fit.trim_lsb(5.4e9, 5e9, 4.6e9)
    with pytest.raises(MeasureError):
        fit.trim_lsb(4.6e9, 5e9, None)


def bands(low=3.8e9, ratio=1.03):
    return [low * ratio ** band for band in range(16)]


def test_reference_band_picks_nearest_from_either_side():
    even = [4.0e9 + 0.1e9 * band for band in range(16)]
    assert fit.reference_band(even) == 10
    assert fit.reference_band([frequency + 0.04e9 for frequency in even]) == 10   # 4.94 and 5.04 GHz
    assert fit.reference_band([frequency + 0.06e9 for frequency in even]) == 9    # 4.96 and 5.06 GHz


def test_loaded_bands_recovers_added_period():
    bare = bands(4.2e9)
    added = [1.6e-11 + 1e-13 * band - 2e-15 * band * band for band in range(16)]
    loaded = [1 / (1 / frequency + extra) for frequency, extra in zip(bare, added)]
    found = fit.loaded_bands(bare, {band: loaded[band] for band in (15, 8, 0)})
    assert found == pytest.approx(loaded, rel=1e-9)
    found = fit.loaded_bands(bare, {band: loaded[band] for band in (0, 15)})
    assert found[0] == pytest.approx(loaded[0], rel=1e-9) and found[15] == pytest.approx(loaded[15], rel=1e-9)


def test_loaded_bands_refuses_bad_input():
    bare = bands(4.2e9)
    with pytest.raises(MeasureError):
        fit.loaded_bands(bare, {15: 5e9})
    with pytest.raises(MeasureError):
        fit.loaded_bands(bare, {15: bare[15] * 1.01, 0: bare[0] * 0.9})      # faster with the loads
    with pytest.raises(MeasureError):
        fit.loaded_bands(bare, {15: bare[15] * 0.9, 8: bare[8] * 0.9})       # band 0 missing
    with pytest.raises(MeasureError):
        fit.loaded_bands(bare[:15], {15: bare[15] * 0.9, 0: bare[0] * 0.9})
    with pytest.raises(MeasureError):
        fit.loaded_bands(bare, {15: "fast", 0: bare[0] * 0.9})


def test_reference_band_refuses_bad_bank():
    with pytest.raises(MeasureError):
        fit.reference_band(bands()[::-1])
    with pytest.raises(MeasureError):
        fit.reference_band(bands()[:15])


def test_kvco_extremes_in_both_orders():
    assert fit.kvco_extremes([1.2, 0.9, 0.7]) == pytest.approx((70.0, 120.0))
    assert fit.kvco_extremes([0.7, 0.9, 1.2]) == pytest.approx((70.0, 120.0))


# PUMP

def test_charge_line_known_answer():
    current, gain, offset = 50e-6, 0.78, 1.5e-12
    skews = np.array([-5e-12, 0, 5e-12, 10e-12, 20e-12])
    charges = gain * current * (skews - offset)
    assert fit.charge_line(skews, charges, current) == pytest.approx((gain, offset), rel=1e-9)


def test_charge_line_offset_of_either_sign():
    current = 50e-6
    skews = np.array([-5e-12, 0, 5e-12, 10e-12, 20e-12])
    for offset in (-2e-12, 3e-12):
        charges = 0.75 * current * (skews - offset)
        assert fit.charge_line(skews[::-1], charges[::-1], current)[1] == pytest.approx(offset, rel=1e-9)


def test_charge_line_catches_sign_error():
    skews = np.array([0, 5e-12, 10e-12, 20e-12])
    with pytest.raises(MeasureError):
        fit.charge_line(skews, -0.78 * 50e-6 * skews, 50e-6)
    with pytest.raises(MeasureError):
        fit.charge_line(skews, 0.78 * 50e-6 * skews, -50e-6)


def test_charge_line_refuses_bad_input():
    with pytest.raises(MeasureError):
        fit.charge_line([0, 0], [1e-16, 2e-16], 50e-6)
    with pytest.raises(MeasureError):
        fit.charge_line([0, 5e-12], [1e-16], 50e-6)
    with pytest.raises(MeasureError):
        fit.charge_line([0, 5e-12], [1e-16, float("inf")], 50e-6)


def test_pump_current_known_answer():
    vdd, units, unit, slope = 0.7, 20, 2.5e-6, -0.2
    levels = np.linspace(0.245, 0.455, 13)
    mean = units * unit * (1 + slope * (levels - vdd / 2))
    up, down = mean * 1.01, mean * 0.99
    found = fit.pump_current(levels, up, down, vdd, units)
    assert found == pytest.approx((unit, slope, 0.02), rel=1e-6)
    assert fit.pump_current(levels, down, up, vdd, units)[2] == pytest.approx(-0.02, rel=1e-6)


def test_pump_current_refuses_bad_input():
    levels = np.linspace(0.245, 0.455, 13)
    with pytest.raises(MeasureError):
        fit.pump_current(levels, np.full(13, 50e-6), np.full(12, 50e-6), 0.7, 20)
    with pytest.raises(MeasureError):
        fit.pump_current(levels + 0.2, np.full(13, 50e-6), np.full(13, 50e-6), 0.7, 20)
    with pytest.raises(MeasureError):
        fit.pump_current(levels, np.full(13, -50e-6), np.full(13, 50e-6), 0.7, 20)


def test_pump_ends_known_answer():
    assert fit.pump_ends((0.8, 1.2), (3.0e-6, 2.2e-6)) == {"rscale_ends": [0.8, 1.2], "unit_a_ends": [3.0e-6, 2.2e-6]}


@pytest.mark.parametrize("rscales, units", [
    ((0.8, 1.2), (2.2e-6, 3.0e-6)),
    ((1.2, 0.8), (3.0e-6, 2.2e-6)),
    ((0.8, 1.2), (3.0e-6,)),
    ((0.8, 1.2), (3.0e-6, -2.2e-6)),
    ((0.8, 1.2), (3.0e-6, float("nan"))),
    ((0.8, 1.2), ("3 uA", 2.2e-6)),
])
def test_pump_ends_refuse_swapped_or_garbled_input(rscales, units):
    with pytest.raises(MeasureError):
        fit.pump_ends(rscales, units)


def test_window_trips_names_and_order():
    assert fit.window_trips(0.461, 0.451, 0.238, 0.248) == {
        "hi_rise": 0.461, "hi_fall": 0.451, "lo_fall": 0.238, "lo_rise": 0.248}
    with pytest.raises(MeasureError):
        fit.window_trips(0.451, 0.461, 0.238, 0.248)
    with pytest.raises(MeasureError):
        fit.window_trips(0.461, 0.451, 0.248, 0.238)


def test_filter_values_scale():
    assert fit.filter_values(1.2, 0.8) == pytest.approx({"r_ohm": 4.8e3, "c1_f": 64e-12, "c2_f": 0.8e-12})
    with pytest.raises(MeasureError):
        fit.filter_values(0, 1)


# FIT FILE

GOOD = {
    "corner": {"process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16},
    "ring": {"band_hz": bands(), "temps": [-40, 25, 125], "scale": [1.05, 1.0, 0.92], "k1": [1.1, 0.85, 0.7],
             "k2": [0.0, 0.0, 0.0], "trim_lsb_down": 1.8e-4, "trim_lsb_up": 1.7e-4, "reference_band": 9,
             "scale_bands": [0, 8, 15], "band_scales": [[1.06, 1.0, 0.9], [1.05, 1.0, 0.92], [1.04, 1.0, 0.94]]},
    "pump": {"unit_a": 2.5e-6, "slope_per_v": 0.0, "charge_gain": 0.78, "offset_s": 1e-12, "mismatch": 0.02,
             "rscale_ends": [0.8, 1.2], "unit_a_ends": [3.0e-6, 2.2e-6]},
    "pfd": {"reset_s": 30e-12},
    "window": {"hi_rise": 0.455, "hi_fall": 0.450, "lo_fall": 0.245, "lo_rise": 0.250},
    "filter": {"r_ohm": 5000, "c1_f": 80e-12, "c2_f": 1e-12},
}


def test_load_reads_a_good_fit(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(GOOD))
    assert fit.load(path) == GOOD


@pytest.mark.parametrize("group, key, value", [
    ("ring", "band_hz", bands()[:15]),
    ("ring", "k1", [1.1, 0.85]),
    ("ring", "scale", [0.92, 1.0, 1.05, 1.1]),
    ("ring", "temps", [125, 25, -40]),
    ("ring", "trim_lsb_up", "0.00017"),
    ("pump", "charge_gain", None),
    ("pump", "charge_gain", -0.78),
    ("window", "hi_fall", 0.46),
    ("corner", "process", "typical"),
    ("pump", "unit_a_ends", [2.2e-6, 3.0e-6]),
    ("pump", "unit_a_ends", [3.0e-6]),
    ("pump", "rscale_ends", [0.8, 1.0, 1.2]),
    ("ring", "scale_bands", [0, 7, 15]),
    ("ring", "band_scales", [[1.06, 1.0, 0.9], [1.05, 1.0, 0.92]]),
    ("ring", "band_scales", [[1.06, 1.01, 0.9], [1.05, 1.0, 0.92], [1.04, 1.0, 0.94]]),
    ("ring", "band_scales", [[1.06, 1.0, -0.9], [1.05, 1.0, 0.92], [1.04, 1.0, 0.94]]),
    ("ring", "band_scales", [[1.06, 1.0, "0.9"], [1.05, 1.0, 0.92], [1.04, 1.0, 0.94]]),
])
def test_check_refuses_garbled_entry(group, key, value):
    garbled = copy.deepcopy(GOOD)
    garbled[group][key] = value
    with pytest.raises(MeasureError):
        fit.check(garbled)


def test_check_refuses_missing_entry():
    for group, keys in fit.SHAPE.items():
        missing = copy.deepcopy(GOOD)
        del missing[group][keys[0]]
        with pytest.raises(MeasureError):
            fit.check(missing)
        missing = copy.deepcopy(GOOD)
        del missing[group]
        with pytest.raises(MeasureError):
            fit.check(missing)


@pytest.mark.parametrize("key", ["rscale_ends", "unit_a_ends"])
def test_check_refuses_a_fit_without_the_r_ends(key):
    missing = copy.deepcopy(GOOD)
    del missing["pump"][key]
    with pytest.raises(MeasureError):
        fit.check(missing)


def test_load_refuses_missing_or_broken_file(tmp_path):
    with pytest.raises(MeasureError):
        fit.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": ')
    with pytest.raises(MeasureError):
        fit.load(broken)


# CORNER HEADER

def fit_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "fit.py"
    spec = importlib.util.spec_from_file_location("fit_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_reader():
    return fit.corner_values


def test_corner_values_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n.param vdd=0.665\n"
                      ".param rscale=1.2 cscale=1.2 cwire=0.15e-15\n")
    assert corner_reader()(header) == {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2,
                                       "cwire": pytest.approx(1.5e-16)}


def test_corner_values_refuses_incomplete_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param rscale=1 cscale=1\n")
    with pytest.raises(MeasureError):
        corner_reader()(header)


SS_HEADER = (".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n"
             ".param cscale=1.2\n.param cwire=1.5e-16\n")


def test_rscale_header_moves_r_alone():
    moved = fit_bench().rscale_header(SS_HEADER, 0.8)
    assert moved == SS_HEADER.replace("rscale=1.2", "rscale=0.8")
    assert fit_bench().rscale_header(moved, 1.2) == SS_HEADER


@pytest.mark.parametrize("header", [
    SS_HEADER.replace(".param rscale=1.2\n", ""),
    SS_HEADER + ".param rscale=1.0\n",
    SS_HEADER.replace(".param rscale=1.2", "* rscale=1.2"),
])
def test_rscale_header_refuses_a_header_without_one_rscale(header):
    with pytest.raises(MeasureError):
        fit_bench().rscale_header(header, 0.8)


def test_written_fit_names_its_generator_and_still_loads(tmp_path):
    note = fit_bench().generated_note()
    assert note.startswith("generated by benches/fit.py (make fits) on ")
    written = tmp_path / "fit_tt.json"
    written.write_text(json.dumps({"generated": note} | GOOD))
    assert fit.load(written)["generated"] == note


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fits_carry_the_digest_of_the_sources_now(corner):
    committed = json.loads((fit.ROOT / "tests" / "cases" / f"fit_{corner}.json").read_text())
    assert fit.stale(committed) is None, f"tests/cases/fit_{corner}.json is stale: run make fits"


# FIT PARTS

def cells_below(deck, definitions):
    """Files of every kobring cell that the deck's X lines reach, through the cells' own X lines."""
    files, pending = set(), [deck]
    while pending:
        for line in pending.pop().splitlines():
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            cell = next((word for word in reversed(words) if "=" not in word), "")
            if cell in definitions and definitions[cell][0] not in files:
                files.add(definitions[cell][0])
                pending.append(definitions[cell][1])
    return files


def definitions():
    found = {}
    for path in sorted((fit.ROOT / "spice").glob("*.sp")):
        name, body = None, []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, body = words[1], []
            elif words and words[0].lower() == ".ends" and name:
                found[name] = (f"spice/{path.name}", "\n".join(body))
                name = None
            elif name:
                body.append(line)
    return found


def test_part_sources_hold_every_cell_of_the_parts_decks():
    bench = fit_bench()
    cells = definitions()
    ring_decks = bench.ring.circuit(["0"] * 4, 512, "0.35", loads=True)
    pump_decks = "\n".join([bench.pump.pump_sweep(0.7, "sweep", (25,)),
                            bench.pump.offset_deck(0.7, "charge", [(0.0, 0.5)], (25,)),
                            bench.pump.window_deck(0.7, (25,), bench.WINDOW_RAMP, bench.WINDOW_RAMP[-1][0])])
    for part, deck in (("ring", ring_decks), ("pump", pump_decks)):
        spice = {name for name in fit.PARTS[part]["sources"] if name.startswith("spice/")}
        assert cells_below(deck, cells) == spice, part
    noise_decks = bench.noise.isf_deck(0.7, 9, 200e-12, 2e-12)[0] + bench.noise.noise_deck(0.7, 9, [[0.3] * 9])
    noise_spice = {name for name in fit.PARTS["noise"]["sources"] if name.startswith("spice/")}
    assert cells_below(noise_decks, cells) and cells_below(noise_decks, cells) <= noise_spice


def test_committed_fits_carry_the_part_digests_now():
    now = fit.part_digests()
    for corner in ("tt", "ss", "ff"):
        committed = json.loads((fit.ROOT / "tests" / "cases" / f"fit_{corner}.json").read_text())
        assert committed.get("parts") == now, f"tests/cases/fit_{corner}.json is stale: run make fits"


@pytest.fixture
def tree(tmp_path):
    """A copy of the fit's files, with a committed fit of tt that carries their part digests."""
    for name in {name for entry in fit.PARTS.values() for name in entry["sources"]} | set(fit.PART_COMMON):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes((fit.ROOT / name).read_bytes())
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "fit_tt.json").write_text(json.dumps(GOOD | {"parts": fit.part_digests(tmp_path)}))
    return tmp_path, cases


def test_current_parts_keep_every_part_of_unchanged_files(tree):
    root, cases = tree
    kept = fit.current_parts(GOOD["corner"], cases, root)
    assert kept == {"ring": {"ring": GOOD["ring"]},
                    "pump": {"pump": GOOD["pump"], "pfd": GOOD["pfd"], "window": GOOD["window"]}}
    data = json.loads((cases / "fit_tt.json").read_text()) | {"noise": {"band": 9}}
    (cases / "fit_tt.json").write_text(json.dumps(data))
    assert fit.current_parts(GOOD["corner"], cases, root)["noise"] == {"noise": {"band": 9}}


@pytest.mark.parametrize("changed, left", [
    ("spice/kobring_cp.sp", ["noise", "ring"]),
    ("spice/kobring_ring.sp", ["pump"]),
    ("spice/kobring_div2.sp", ["pump"]),
    ("kobring/noise.py", ["pump", "ring"]),
    ("spice/kobring_bias.sp", []),
    ("benches/fit.py", []),
])
def test_current_parts_drop_a_part_whose_files_changed(tree, changed, left):
    root, cases = tree
    data = json.loads((cases / "fit_tt.json").read_text()) | {"noise": {"band": 9}}
    (cases / "fit_tt.json").write_text(json.dumps(data))
    with open(root / changed, "a") as handle:
        handle.write("* changed\n")
    assert sorted(fit.current_parts(GOOD["corner"], cases, root)) == left


@pytest.mark.parametrize("change", [
    lambda data: data["corner"].update(temp=125),
    lambda data: data.pop("parts"),
    lambda data: data["ring"].pop("k1"),
])
def test_current_parts_keep_nothing_of_another_corner_or_a_bad_fit(tree, change):
    root, cases = tree
    data = json.loads((cases / "fit_tt.json").read_text())
    change(data)
    (cases / "fit_tt.json").write_text(json.dumps(data))
    assert fit.current_parts(GOOD["corner"], cases, root) == {}
    (cases / "fit_tt.json").write_text("{garbled")
    assert fit.current_parts(GOOD["corner"], cases, root) == {}
