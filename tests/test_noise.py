import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kobring import loopgain, measure, ngspice, noise

FIT = json.loads((Path(__file__).parent / "cases" / "loop_fit.json").read_text())


def synthetic_rings(kicks, shift, period=200e-12, cycles=160):
    # twin rings with a common wander; the kicked one advances by shift(phase) after each kick
    count = np.arange(cycles)
    reference = 1e-9 + count * period + 3e-12 * np.sin(count / 9.0) + 2e-16 * count ** 2
    edges = reference.copy()
    for kick in kicks:
        last = edges[edges < kick].max()
        edges = np.where(edges > kick, edges - shift((kick - last) / period), edges)
    return edges, reference


KICKS = 1e-9 + 200e-12 * (3 + np.arange(24) * (noise.KICK_CYCLES + noise.GOLDEN))


def test_isf_from_known_phase_jumps():
    period, charge = 200e-12, 0.5e-15

    def shift(phase):
        return (0.2 * np.sin(2 * np.pi * phase) + 0.05) * 1e-12

    edges, reference = synthetic_rings(KICKS, shift)
    phases, isf, found_period = noise.sensitivity(edges, reference, KICKS, charge)
    expected = 2 * np.pi * shift(phases) / period / charge
    assert found_period == pytest.approx(period, rel=1e-3)
    assert isf == pytest.approx(expected, rel=0.01, abs=0.01 * np.abs(expected).max())
    assert np.mean(isf) > 0
    assert np.all(np.diff(phases) > 0) and phases[0] >= 0 and phases[-1] < 1


def test_isf_needs_whole_edges():
    edges, reference = synthetic_rings(KICKS, lambda phase: 0.1e-12)
    with pytest.raises(measure.MeasureError):
        noise.sensitivity(np.delete(edges, 20), np.delete(reference, 30), KICKS, 0.5e-15)
    with pytest.raises(measure.MeasureError):
        noise.sensitivity(edges[:-1], reference, KICKS, 0.5e-15)
    with pytest.raises(measure.MeasureError):
        noise.sensitivity(edges, reference, np.array([1.7e-9, 1.75e-9]), 0.5e-15)
    with pytest.raises(measure.MeasureError):
        noise.sensitivity(edges, reference, np.array([0.5e-9]), 0.5e-15)


def test_supply_gain_from_the_lead_over_the_twin():
    count = np.arange(60)
    reference = 1e-9 + count * 200e-12 + 1e-12 * np.sin(count / 5.0)
    start = reference[20] + 1e-12
    # 40 uA makes the kicked ring 0.2% faster, 0.4 ps a cycle
    edges = reference - np.where(count > 20, (count - 20) * 0.002 * 200e-12, 0.0)
    assert noise.supply_gain(edges, reference, start, 40e-6, settle=0.0) == pytest.approx(0.002 / 40e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        noise.supply_gain(edges, reference, start, -40e-6, settle=0.0)
    with pytest.raises(measure.MeasureError):
        noise.supply_gain(edges, reference, reference[-2], 40e-6, settle=0.0)


def test_integral_of_known_spectra():
    frequencies = np.logspace(4, 9, 51)
    assert noise.integrate(frequencies, 1e-4 / frequencies ** 2) == pytest.approx(1e-4 * (1e-5 - 1e-8), rel=1e-9)
    assert noise.integrate(frequencies, 3e-3 / frequencies) == pytest.approx(3e-3 * math.log(1e3), rel=1e-9)
    assert noise.integrate(frequencies, np.full(51, 2e-15)) == pytest.approx(2e-15 * (1e8 - 1e5), rel=1e-9)
    assert noise.jitter(1e-4, 5e9) == pytest.approx(1e-2 / (2 * np.pi * 5e9))


def test_integral_fails_on_a_short_or_bad_spectrum():
    frequencies = np.logspace(6, 9, 31)
    with pytest.raises(noise.BudgetError):
        noise.integrate(frequencies, 1 / frequencies ** 2)
    frequencies = np.logspace(4, 9, 51)
    spectrum = 1 / frequencies ** 2
    spectrum[10] = np.nan
    with pytest.raises(noise.BudgetError):
        noise.integrate(frequencies, spectrum)


def test_ring_spectrum_of_white_and_flicker():
    frequencies = np.logspace(4, 10, 61)
    white, corner = 1e-23, 1e7
    currents = np.tile(white * (1 + corner / frequencies), (16, 1))
    flat = noise.ring_spectrum(frequencies, np.full(16, 2e13), currents, nodes=8)
    expected = 8 * 4e26 * currents[0] / (2 * np.pi * frequencies) ** 2
    # the top point is the white floor, taken as flat
    assert flat[:40] == pytest.approx(expected[:40] * (1 + corner / frequencies[-1]) ** -1 * 0
                                      + 8 * 4e26 * (white * (1 + corner / frequencies[-1])
                                                    + white * corner * (1 / frequencies[:40] - 1 / frequencies[-1]))
                                      / (2 * np.pi * frequencies[:40]) ** 2, rel=1e-9)
    assert flat[10] == pytest.approx(expected[10], rel=2e-3)
    odd = noise.ring_spectrum(frequencies, 2e13 * np.sin(2 * np.pi * np.arange(16) / 16), currents, nodes=8)
    assert odd[0] == pytest.approx(8 * 0.5 * 4e26 * currents[0, -1] / (2 * np.pi * 1e4) ** 2, rel=1e-6)


def test_reference_is_multiplied_by_n_inside_the_loop():
    sources = fake_sources()
    frequencies = np.array([1e5, 1e6, 1e8])
    parts = noise.spectra(FIT, sources, 20, frequencies)
    assert parts["reference"][0] == pytest.approx(400 * 2e-15, rel=0.01)
    assert parts["reference"][2] < 400 * 2e-15 / 10


def test_spur_against_a_sampled_current():
    level, ripple = noise.spur(FIT, 20)
    current, mismatch, reset = 50e-6, 0.03, 30e-12
    strong, weak = current * (1 + mismatch / 2), current * (1 - mismatch / 2)
    extra = reset * (strong - weak) / weak
    time = (np.arange(4000000) + 0.5) * 4e-9 / 4000000
    wave = np.where(time < extra, -weak, 0.0) + np.where((time >= extra) & (time < extra + reset), strong - weak, 0.0)
    fundamental = 2 * abs(np.mean(wave * np.exp(-2j * np.pi * 250e6 * time)))
    s = 2j * np.pi * 250e6
    vctrl = fundamental * abs(1 / (s * 1e-12 + 1 / (5e3 + 1 / (s * 80e-12))))
    assert ripple == pytest.approx(vctrl, rel=0.01)
    assert level == pytest.approx(20 * math.log10(4e9 * vctrl / 500e6), abs=0.1)
    louder = copy.deepcopy(FIT)
    louder["pump"]["mismatch"] = 0.06
    assert noise.spur(louder, 20)[0] == pytest.approx(level + 20 * math.log10(2), abs=0.5)


def fake_sources():
    frequencies = list(np.logspace(4, 10, 61))
    row = list(1e-23 * (1 + 1e7 / np.array(frequencies)))
    return {"band": 14, "ring_hz": 5e9, "kick_charge_c": 0.3e-15,
            "isf_phase": list(np.arange(24) / 24), "isf_rad_per_c": list(1e13 * np.sin(2 * np.pi * np.arange(24) / 24)),
            "bias_phase": list(np.arange(16) / 16), "supply_gain_per_a": 1e3, "frequencies_hz": frequencies,
            "node_noise_a2_hz": [row] * 16, "supply_noise_a2_hz": [row] * 16, "pump_noise_a2_hz": row,
            "cpu_s": {"isf_transient": 0, "noise": 0}}


def test_budget_shares_and_worst_mode():
    found = noise.budget(FIT, None, fake_sources())
    assert sum(found["shares"].values()) == pytest.approx(1.0)
    assert found["rj_ps"] == pytest.approx(max(found["rj_ps_by_mode"].values()))
    assert found["rj_ps"] > 0 and found["spur_dbc"] < 0


@pytest.mark.parametrize("garble", [
    lambda sources: sources.pop("pump_noise_a2_hz"),
    lambda sources: sources.update(node_noise_a2_hz=[[1e-23] * 61] * 15),
    lambda sources: sources.update(supply_gain_per_a=0.0),
    lambda sources: sources.update(isf_rad_per_c=[1e13] * 3, isf_phase=[0, 0.3, 0.6]),
    lambda sources: sources["supply_noise_a2_hz"].__setitem__(3, [float("nan")] * 61),
])
def test_missing_sources_fail(garble):
    sources = copy.deepcopy(fake_sources())
    garble(sources)
    with pytest.raises(noise.BudgetError):
        noise.budget(FIT, None, sources)


def test_garbled_fit_and_missing_spectrum_fail(tmp_path):
    fit = copy.deepcopy(FIT)
    fit["pfd"].pop("reset_s")
    with pytest.raises(loopgain.FitError):
        noise.budget(fit, None, fake_sources())
    with pytest.raises(ngspice.SimulationError):
        noise.read_spectrum(tmp_path / "noise_pump.txt")


def test_band_for_the_mode_at_the_corner_temperature():
    assert noise.band_for(FIT, 5.0e9) == 14
    hot = copy.deepcopy(FIT)
    hot["corner"]["temp"] = 125
    assert noise.band_for(hot, 4.5e9) == 14
    hot["ring"]["band_hz"] = hot["ring"]["band_hz"][:15]
    with pytest.raises(loopgain.FitError):
        noise.band_for(hot, 4.5e9)


def test_band_frequencies_follow_the_corner_temperature():
    cold = copy.deepcopy(FIT)
    cold["corner"]["temp"] = cold["ring"]["temps"][0]
    found = noise.band_frequencies(cold)
    expected = np.array(FIT["ring"]["band_hz"]) * FIT["ring"]["scale"][0]
    assert found == pytest.approx(expected, rel=1e-9)
    cold["ring"]["band_hz"][3] = -1.0
    with pytest.raises(loopgain.FitError):
        noise.band_frequencies(cold)


# RUNAWAY OPERATING POINTS
def test_runaway_points_finds_a_point_over_the_limit():
    log = "held_0 = 1.7e-03\nheld_1 = 1.4e+08\nheld_2 = 2.0e-03\n"
    assert noise.runaway_points(log, range(3)) == [1]


def test_runaway_points_takes_a_missing_or_garbled_point_as_failed():
    log = "held_0 = 1.7e-03\nheld_2 = nan\n"
    assert noise.runaway_points(log, range(3)) == [1, 2]


def test_runaway_points_keeps_points_at_the_limit():
    log = f"held_4 = {noise.HELD_LIMIT}\nheld_7 = 0\n"
    assert noise.runaway_points(log, [7, 4]) == []


def test_noise_deck_echoes_the_held_current_of_each_point():
    points = [[0.1 * k] * len(noise.NODES) for k in range(2)]
    deck = noise.noise_deck(0.7, 15, points, indices=[3, 8])
    assert 'echo "held_3 = $&held"' in deck and 'echo "held_8 = $&held"' in deck
    assert deck.count("\nop\n") == 2 and "noise_vring_8.txt" in deck and "noise_vring_0.txt" not in deck


# SPUR WITH THE SEEDS' MISMATCH

def mismatch_record(digest="d", **changes):
    entry = {"at": {"vdd": FIT["corner"]["vdd"], "temp": FIT["corner"]["temp"], "rscale": FIT["corner"]["rscale"],
                    "cscale": FIT["corner"]["cscale"]},
             "samples": 20, "seeds_failed": 1, "mismatch_vmid_sigma_pct": 15.0} | changes
    return {"digest": digest, "corners": {FIT["corner"]["process"]: entry}}


def test_seeded_mismatch_adds_three_sigma_away_from_zero_on_the_nominal_side():
    mismatch, entry = noise.seeded_mismatch(FIT, mismatch_record(), "d")
    assert mismatch == pytest.approx(math.copysign(abs(FIT["pump"]["mismatch"]) + 0.45, FIT["pump"]["mismatch"]))
    assert entry["samples"] == 20
    flipped = copy.deepcopy(FIT)
    flipped["pump"]["mismatch"] = -0.004
    assert noise.seeded_mismatch(flipped, mismatch_record(), "d")[0] == pytest.approx(-0.454)
    flipped["pump"]["mismatch"] = 0.004
    assert noise.seeded_mismatch(flipped, mismatch_record(), "d")[0] == pytest.approx(0.454)


@pytest.mark.parametrize("record, digest", [
    (mismatch_record("old"), "d"),
    ({"digest": "d", "corners": {}}, "d"),
    (mismatch_record(at={"vdd": 0.7, "temp": -40, "rscale": 1.0, "cscale": 1.0}), "d"),
    (mismatch_record(seeds_failed=19), "d"),
    (mismatch_record(mismatch_vmid_sigma_pct=float("nan")), "d"),
])
def test_seeded_mismatch_refuses_a_stale_absent_or_foreign_record(record, digest):
    with pytest.raises(measure.MeasureError):
        noise.seeded_mismatch(FIT, record, digest)


def test_spur_with_a_given_mismatch_is_that_of_a_fit_with_it():
    other = copy.deepcopy(FIT)
    other["pump"]["mismatch"] = 0.2
    assert noise.spur(FIT, 20, 0.2)[0] == pytest.approx(noise.spur(other, 20)[0], abs=1e-9)
    assert noise.spur(FIT, 20, 0.2)[0] > noise.spur(FIT, 20, 0.02)[0] + 15


def test_budget_spur_carries_the_record_and_keeps_the_nominal():
    plain = noise.budget(FIT, None, fake_sources())
    seeded = noise.budget(FIT, None, fake_sources(), record=(mismatch_record(), "d"))
    assert seeded["spur_nominal_dbc"] == pytest.approx(plain["spur_dbc"])
    assert seeded["spur_dbc"] > plain["spur_dbc"] + 20
    assert plain["spur_mismatch"] is None and seeded["spur_mismatch"] == pytest.approx(
        math.copysign(abs(FIT["pump"]["mismatch"]) + 0.45, FIT["pump"]["mismatch"]))


def test_mismatch_digest_follows_every_source_and_read_record_fails_on_garble(tmp_path):
    for name in noise.MISMATCH_SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(name)
    first = noise.mismatch_digest(tmp_path)
    (tmp_path / noise.MISMATCH_SOURCES[-1]).write_text("changed")
    assert noise.mismatch_digest(tmp_path) != first
    (tmp_path / "record.json").write_text("{not json")
    with pytest.raises(measure.MeasureError):
        noise.read_record(tmp_path / "record.json", tmp_path)
    with pytest.raises(measure.MeasureError):
        noise.read_record(tmp_path / "absent.json", tmp_path)
    (tmp_path / noise.MISMATCH_SOURCES[0]).unlink()
    with pytest.raises(OSError):
        noise.mismatch_digest(tmp_path)


def test_committed_mismatch_record_is_of_the_netlists_now_at_every_corner():
    record, digest = noise.read_record()
    assert record["digest"] == digest, "tests/cases/pump_mismatch.json is stale: run make pump-mismatch"
    assert sorted(record["corners"]) == ["ff", "ss", "tt"]
