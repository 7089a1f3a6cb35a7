import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spacing  # noqa: E402
from kobring.measure import MeasureError  # noqa: E402

PERIOD = 200e-12


def phase_edges(offsets, cycles=5):
    """Rising edges of eight phases at k * T/8 plus an offset each."""
    return [np.arange(cycles) * PERIOD + k * PERIOD / 8 + offsets[k] for k in range(8)]


# SPACINGS

def test_even_phases_give_25_ps():
    assert spacing.spacings(phase_edges(np.zeros(8)), PERIOD) == pytest.approx(np.full(8, 25e-12), abs=1e-16)


def test_a_late_phase_widens_the_spacing_before_it_and_narrows_the_one_after():
    offsets = np.zeros(8)
    offsets[3] = 2e-12
    steps = spacing.spacings(phase_edges(offsets), PERIOD)
    assert steps[2] == pytest.approx(27e-12)
    assert steps[3] == pytest.approx(23e-12)
    assert np.delete(steps, [2, 3]) == pytest.approx(np.full(6, 25e-12))


def test_the_wrap_from_phase_seven_to_phase_zero_is_counted():
    offsets = np.zeros(8)
    offsets[7] = -1.5e-12
    steps = spacing.spacings(phase_edges(offsets), PERIOD)
    assert steps[7] == pytest.approx(26.5e-12)
    assert steps.sum() == pytest.approx(PERIOD)


def test_phases_out_of_order_fail():
    edges = phase_edges(np.zeros(8))
    edges[2], edges[5] = edges[5], edges[2]
    with pytest.raises(MeasureError):
        spacing.spacings(edges, PERIOD)


def test_a_missing_phase_fails():
    with pytest.raises(MeasureError):
        spacing.spacings(phase_edges(np.zeros(8))[:7], PERIOD)
    edges = phase_edges(np.zeros(8))
    edges[4] = np.array([])
    with pytest.raises(MeasureError):
        spacing.spacings(edges, PERIOD)


# WORST DEPARTURE

def test_worst_departure_keeps_sign_and_picks_either_order():
    assert spacing.worst_departure([25e-12, 27e-12, 22e-12], 25e-12) == (2, pytest.approx(-3e-12))
    assert spacing.worst_departure([22e-12, 27e-12, 25e-12], 25e-12) == (0, pytest.approx(-3e-12))
    assert spacing.worst_departure([26e-12, 21.5e-12, 28.9e-12], 25e-12) == (2, pytest.approx(3.9e-12))
    assert spacing.worst_departure([28.9e-12, 21.5e-12, 26e-12], 25e-12) == (0, pytest.approx(3.9e-12))


def test_worst_departure_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        spacing.worst_departure([], 25e-12)
    with pytest.raises(MeasureError):
        spacing.worst_departure([25e-12, np.nan], 25e-12)


# BUFFER MEASUREMENTS

def square(high, cycles=6, points=4000):
    time = np.linspace(0, cycles * PERIOD, points)
    return time, np.where((time % PERIOD) < high * PERIOD, 0.7, 0.0)


def test_duty_of_a_forty_percent_wave():
    time, value = square(0.4)
    assert spacing.duty(time, value, 0.35) == pytest.approx(0.4, abs=0.01)


def test_duty_of_a_flat_line_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        spacing.duty(time, np.zeros(100), 0.35)


def test_lateness_is_output_minus_reference():
    reference = np.array([0.0, 200e-12, 400e-12])
    assert spacing.lateness(reference, reference + 30e-12, PERIOD) == pytest.approx(np.full(3, 30e-12))
    assert spacing.lateness(reference + 30e-12, reference + 200e-12, PERIOD) == pytest.approx(np.full(3, 170e-12))


def test_lateness_fails_on_a_missing_edge():
    reference = np.array([0.0, 200e-12, 400e-12])
    with pytest.raises(MeasureError):
        spacing.lateness(reference, np.array([30e-12, 430e-12]), PERIOD)
    with pytest.raises(MeasureError):
        spacing.lateness(reference, np.array([30e-12, 230e-12]), PERIOD)


def test_charge_capacitance_of_a_known_capacitor():
    time = np.linspace(0, 1e-9, 5001)
    swing, capacitance = 0.5, 0.8e-15
    voltage = swing * np.clip((time % PERIOD - 50e-12) / 40e-12, 0, 1)
    current = capacitance * np.gradient(voltage, time)
    edges = np.array([270e-12, 470e-12, 670e-12])
    assert spacing.charge_capacitance(time, current, edges, PERIOD, swing) == pytest.approx(capacitance, rel=0.02)
    assert spacing.charge_capacitance(time, -current, edges, PERIOD, swing) == pytest.approx(-capacitance, rel=0.02)


def test_charge_capacitance_fails_at_the_record_end():
    time = np.linspace(0, 1e-9, 501)
    with pytest.raises(MeasureError):
        spacing.charge_capacitance(time, np.zeros(501), np.array([990e-12]), PERIOD, 0.5)


# NETLIST WITH MISMATCH

CELLS = """.subckt inner a b vss
Nn1 a b vss vss nmos_lvt l=20n nfin=1
Cw a vss {cwire}
.ends
.subckt outer a b c vdd
+ vss
Nn2 c a vss vss nmos_lvt l=20n nfin=2
Xin a b vss inner
Rr a c {1k*rscale}
.ends
"""


def stand_in_cells(tmp_path):
    """The test cells with every block of the bench standing in as the outer cell."""
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    cells = {**spacing.read_cells(path)}
    for block in spacing.BLOCKS:
        cells[f"kobring_{block}"] = cells["outer"]
    return cells


def test_every_device_gets_its_own_offset_in_a_fixed_order(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    cells = spacing.read_cells(path)
    assert cells["outer"][0].split()[-1] == "vss"
    assert spacing.device_count("outer", cells) == 2

    definitions = []
    name = spacing.uniquify("outer", "3", cells, iter([0.01, -0.02]), definitions)
    text = "\n".join(definitions)
    assert name == "outer__3"
    assert "Nn2 c a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01" in text
    assert "Nn1 a b vss vss nmos_lvt l=20n nfin=1 delvtrand=-0.02" in text
    assert "Xin a b vss inner__3_Xin" in text
    assert "Rr a c {1k*rscale}" in text


def test_parallel_copies_merge_into_one_device_at_the_mean_of_their_offsets(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace("Nn1 a b vss vss nmos_lvt l=20n nfin=1",
                                  "Nn1 a b vss vss nmos_lvt l=20n nfin=1\nNn1b a b vss vss nmos_lvt l=20n nfin=1"))
    cells = {**spacing.read_cells(path)}
    for block in spacing.BLOCKS:
        cells[f"kobring_{block}"] = cells["outer"]
    nominal = "\n".join(spacing.Ring(cells, 0, 0.0, 15, 512).definitions)
    assert "Nn1 a b vss vss nmos_lvt l=20n nfin=1 delvtrand=0 m=2" in nominal and "Nn1b" not in nominal

    apart = spacing.Ring(cells, 5, 0.015, 15, 512, merge=False).definitions
    assert "\n".join(apart).count("Nn1b ") == 29 and " m=2" not in "\n".join(apart)
    merged = spacing.Ring(cells, 5, 0.015, 15, 512).definitions
    assert len(merged) == len(apart) == 58
    for single, together in zip(apart, merged):
        pair = [float(re.search(r"delvtrand=(\S+)", line)[1]) for line in single.splitlines() if line.startswith("Nn1")]
        lone = re.search(r"(?m)^Nn2 .*delvtrand=(\S+)$", single)
        if pair:
            assert len(pair) == 2 and pair[0] != pair[1]
            line = next(line for line in together.splitlines() if line.startswith("Nn1"))
            assert line.endswith(" m=2") and "Nn1b" not in together
            assert float(re.search(r"delvtrand=(\S+)", line)[1]) == pytest.approx(np.mean(pair), abs=1e-7)
        else:
            assert re.search(r"(?m)^Nn2 .*delvtrand=(\S+)$", together)[1] == lone[1]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spacing.ngspice.SimulationError):
        spacing.read_cells(tmp_path / "absent.sp")


def test_seeds_repeat_and_differ(tmp_path):
    cells = stand_in_cells(tmp_path)
    first = spacing.Ring(cells, 7, 0.015, 15, 512).definitions
    assert spacing.Ring(cells, 7, 0.015, 15, 512).definitions == first
    assert spacing.Ring(cells, 8, 0.015, 15, 512).definitions != first
    offsets = [float(word.split("=")[1]) for text in first for word in text.split() if word.startswith("delvtrand")]
    # bias, ring, band, trim, eight buffers, eight taps, the divider, its CML-to-CMOS stage, six replicas and
    # the start-up timer
    assert len(offsets) == 2 * 29
    assert 0.005 < np.std(offsets) < 0.03


def test_the_divider_and_replicas_draw_after_every_other_block(tmp_path):
    cells = stand_in_cells(tmp_path)
    ring = spacing.Ring(cells, 7, 0.015, 15, 512)
    draws = np.random.default_rng(7).normal(0.0, 0.015, 100000)
    offsets = [float(word.split("=")[1]) for text in ring.definitions for word in text.split()
               if word.startswith("delvtrand")]
    # each block writes its inner cell (second draw) ahead of itself (first draw)
    assert offsets == pytest.approx([draws[2 * block + k] for block in range(29) for k in (1, 0)], abs=1e-6)
    assert list(ring.name)[:6] == ["bias", "ring", "band", "trim", "obuf0", "tap0"]
    assert list(ring.name)[20:] == ["div2", "cml2cmos"] + [f"tapload{k}" for k in (1, 2, 3, 5, 6, 7)] + ["boot"]
    assert ring.name["div2"] == "kobring_div2__0" and ring.name["cml2cmos"] == "kobring_cml2cmos__0"
    assert [label for label in ring.name if label.startswith("tapload")] == [f"tapload{k}" for k in (1, 2, 3, 5, 6, 7)]


def test_charge_capacitance_refuses_a_garbled_record():
    time = np.linspace(0, 1e-9, 501)
    current = np.zeros(501)
    current[250] = np.nan
    with pytest.raises(MeasureError):
        spacing.charge_capacitance(time, current, np.array([500e-12]), PERIOD, 0.5)
    with pytest.raises(MeasureError):
        spacing.charge_capacitance(time, current[:400], np.array([500e-12]), PERIOD, 0.5)


# DRIFT

def test_drift_of_a_ring_that_speeds_up():
    edges = np.cumsum([0.0] + [200e-12] * 3 + [199e-12] * 3)
    assert spacing.drift(edges) == pytest.approx(200 / 199 - 1, rel=1e-6)


def test_drift_of_a_ring_that_slows_down_is_negative():
    edges = np.cumsum([0.0] + [199e-12] * 3 + [200e-12] * 3)
    assert spacing.drift(edges) == pytest.approx(199 / 200 - 1, rel=1e-6)


def test_drift_leaves_out_the_middle_period_of_an_odd_count():
    edges = np.cumsum([0.0, 200e-12, 200e-12, 150e-12, 210e-12, 210e-12])
    assert spacing.drift(edges) == pytest.approx(200 / 210 - 1, rel=1e-6)
    assert spacing.drift(np.arange(9) * 200e-12) == pytest.approx(0.0, abs=1e-12)


def test_drift_refuses_a_garbled_record():
    for edges in ([], [0.0, 200e-12], [0.0, 200e-12, np.nan, 600e-12], [0.0, 400e-12, 200e-12, 600e-12],
                  np.zeros((2, 4))):
        with pytest.raises(MeasureError):
            spacing.drift(edges)


# SEARCH

def fake_runs(monkeypatch, frequency_at, drifts=None):
    """settled_run's simulate and measure_run replaced by a ring whose frequency follows frequency_at(vctrl)
    and whose drift comes from the list drifts, one value a run."""
    runs = []

    def simulate(ring, vctrl, lead, cycles, folder):
        runs.append((vctrl, lead))

    def measure_run(folder, name, vdd, start, cycles):
        change = drifts.pop(0) if drifts else 0.0
        return frequency_at(runs[-1][0]), change, np.full(8, 25e-12), 0.45

    monkeypatch.setattr(spacing, "simulate", simulate)
    monkeypatch.setattr(spacing, "measure_run", measure_run)
    return runs


def test_a_drifting_run_is_repeated_longer_and_never_used(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 5.0e9, drifts=[0.02, 0.004])
    frequency, _, lead = spacing.settled_run(None, None, 0.7, 0.35, 10, 6, 5e-3)
    assert [lead for _, lead in runs] == [10, 20]
    assert lead == 20 and frequency == 5.0e9


def test_a_ring_that_keeps_drifting_fails(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 5.0e9, drifts=[-0.01] * 5)
    with pytest.raises(spacing.ngspice.SimulationError, match="drifts"):
        spacing.settled_run(None, None, 0.7, 0.35, 10, 6, 5e-3)
    assert [lead for _, lead in runs] == [10, 20, 40]


def test_the_search_lands_inside_the_window(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 4.8e9 + 3.2e9 * (vctrl - 0.35))
    vctrl, frequency, _ = spacing.tune(None, None, 0.7, 0.35, 2e9, 10, 6, 5e-3)
    assert abs(frequency / 5.0e9 - 1) <= 5e-3
    assert vctrl == pytest.approx(0.4125, abs=1e-6)
    assert [vctrl for vctrl, _ in runs] == pytest.approx([0.35, 0.45, 0.4125])


def test_the_search_never_leaves_the_window(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 4.5e9 + 1e9 * (vctrl - 0.35))
    with pytest.raises(spacing.ngspice.SimulationError, match="outside the control window"):
        spacing.tune(None, None, 0.7, 0.35, 1e9, 10, 6, 5e-3)
    assert max(vctrl for vctrl, _ in runs) == pytest.approx(0.65 * 0.7)
    runs = fake_runs(monkeypatch, lambda vctrl: 5.6e9 + 1e9 * (vctrl - 0.35))
    with pytest.raises(spacing.ngspice.SimulationError, match="outside the control window"):
        spacing.tune(None, None, 0.7, 0.6, 1e9, 10, 6, 5e-3)
    assert min(vctrl for vctrl, _ in runs) == pytest.approx(0.35 * 0.7)
    assert runs[0][0] == pytest.approx(0.455)


def band_ring(monkeypatch, top, spread=1.12):
    """A nominal ring whose period is linear in the band code (band 15 runs at top at vmid) and whose
    frequency rises 60% a volt of vctrl."""
    def frequency(band, vctrl):
        period = 1 / top * (1 + (spread - 1) * (15 - band) / 15)
        return (1 + 0.6 * (vctrl - 0.35)) / period

    runs = []
    monkeypatch.setattr(spacing, "Ring", lambda cells, seed, sigma, band, trim: band)
    monkeypatch.setattr(spacing, "settled_run",
                        lambda band, folder, vdd, vctrl, *rest, **options: runs.append((band, vctrl)) or
                        (frequency(band, vctrl), None, 10))
    return frequency, runs


def test_the_band_brackets_the_target_and_keeps_it_inside_the_window(monkeypatch):
    frequency, runs = band_ring(monkeypatch, 5.3e9, spread=1.6)
    band, vctrl, gain, frequencies = spacing.choose_band(None, None, 0.7, 10, 6, 512, 5e-3)
    middle = [frequency(code, 0.35) for code in range(16)]
    best = min(range(16), key=lambda code: abs(middle[code] / 5e9 - 1))
    assert band == best
    assert frequency(band, vctrl) == pytest.approx(5e9, rel=1e-3)
    assert 0.245 <= vctrl <= 0.455
    assert gain == pytest.approx(0.6, rel=1e-6)
    assert frequencies == pytest.approx({code: middle[code] for code in range(16)}, rel=1e-9)
    assert len(runs) <= 7


def test_no_band_in_reach_fails(monkeypatch):
    band_ring(monkeypatch, 4.5e9)
    with pytest.raises(spacing.ngspice.SimulationError, match="no band reaches"):
        spacing.choose_band(None, None, 0.7, 10, 6, 512, 5e-3)
    band_ring(monkeypatch, 7.0e9, spread=1.05)
    with pytest.raises(spacing.ngspice.SimulationError, match="no band reaches"):
        spacing.choose_band(None, None, 0.7, 10, 6, 512, 5e-3)


def test_band_frequencies_fill_in_from_a_period_linear_in_the_code():
    filled = spacing.band_frequencies({0: 2.5e9, 15: 5.0e9, 9: 4.0e9})
    assert filled[0] == 2.5e9 and filled[15] == 5.0e9 and filled[9] == 4.0e9
    # between bands 0 and 9, periods of 400 and 250 ps
    assert filled[5] == pytest.approx(1 / (400e-12 - 150e-12 * 5 / 9))
    assert filled[12] == pytest.approx(1 / (250e-12 - 50e-12 * 3 / 6))
    assert sorted(filled) == list(range(16))
    with pytest.raises(KeyError):
        spacing.band_frequencies({9: 4.0e9})


def test_band_frequencies_extend_the_two_nearest_bands():
    filled = spacing.band_frequencies({15: 1 / 180e-12, 14: 1 / 197e-12, 13: 1 / 215e-12})
    assert filled[12] == pytest.approx(1 / 233e-12)
    assert filled[0] == pytest.approx(1 / (215e-12 + 13 * 18e-12))
    filled = spacing.band_frequencies({3: 1 / 400e-12, 5: 1 / 360e-12})
    assert filled[15] == pytest.approx(1 / 160e-12) and filled[0] == pytest.approx(1 / 460e-12)


def test_a_slow_seed_is_predicted_onto_a_faster_band_and_a_fast_one_onto_a_slower():
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    assert spacing.predict(frequencies, 0.7, 1.0, 0.7) == (13, pytest.approx(0.35 + (5e9 / frequencies[13] - 1) / 0.7))
    assert spacing.predict(frequencies, 0.7, 0.93, 0.7)[0] == 14
    assert spacing.predict(frequencies, 0.7, 1.07, 0.7)[0] == 12
    with pytest.raises(spacing.ngspice.SimulationError, match="no band"):
        spacing.predict(frequencies, 0.7, 0.5, 0.7)


def test_a_seed_on_target_takes_one_run_and_a_slow_one_moves_band(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    vctrl = 0.35 + (5e9 / frequencies[13] - 1) / 0.7
    nominal = (13, vctrl, 0.7, frequencies)
    runs = []

    def ring_on(scale):
        def frequency(band, voltage):
            return scale * frequencies[band] * (1 + 0.7 * (voltage - 0.35))

        def settled_run(band, folder, vdd, voltage, *rest, **options):
            runs.append((band, voltage))
            return frequency(band, voltage), np.full(8, 25e-12), 10
        monkeypatch.setattr(spacing, "settled_run", settled_run)
        return lambda band: band

    band, found, frequency, _ = spacing.place(ring_on(1.0), None, 0.7, nominal, 10, 6, 5e-3)
    assert (band, found) == (13, vctrl) and len(runs) == 1

    runs.clear()
    band, found, frequency, _ = spacing.place(ring_on(0.92), None, 0.7, nominal, 10, 6, 5e-3)
    assert band == 14 and runs[0][0] == 13 and runs[-1][0] == 14
    assert abs(frequency / 5e9 - 1) <= 5e-3 and 0.245 <= found <= 0.455


def test_a_seed_with_an_estimate_starts_where_it_predicts(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    vctrl = 0.35 + (5e9 / frequencies[13] - 1) / 0.7
    nominal = (13, vctrl, 0.7, frequencies)
    runs = []

    def settled_run(band, folder, vdd, voltage, *rest, **options):
        runs.append((band, voltage))
        return 0.92 * frequencies[band] * (1 + 0.7 * (voltage - 0.35)), np.full(8, 25e-12), 10
    monkeypatch.setattr(spacing, "settled_run", settled_run)

    # a good estimate: no run on the nominal band, and the first run lands
    band, found, frequency, _ = spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3,
                                              estimate=0.92 * 5e9)
    assert band == 14 and len(runs) == 1 and abs(frequency / 5e9 - 1) <= 5e-3

    # an estimate 3% high costs a secant run, not a run on the nominal band
    runs.clear()
    band, found, frequency, _ = spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3,
                                              estimate=0.92 * 1.03 * 5e9)
    assert 13 not in [code for code, _ in runs] and 2 <= len(runs) <= 3 and abs(frequency / 5e9 - 1) <= 5e-3


def test_an_estimate_that_no_band_reaches_leaves_the_first_run_on_the_nominal_band(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    vctrl = 0.35 + (5e9 / frequencies[13] - 1) / 0.7
    runs = []

    def settled_run(band, folder, vdd, voltage, *rest, **options):
        runs.append((band, voltage))
        return frequencies[band] * (1 + 0.7 * (voltage - 0.35)), np.full(8, 25e-12), 10
    monkeypatch.setattr(spacing, "settled_run", settled_run)
    band, found, _, _ = spacing.place(lambda band: band, None, 0.7, (13, vctrl, 0.7, frequencies), 10, 6, 5e-3,
                                      estimate=0.3 * 5e9)
    assert runs == [(13, vctrl)] and (band, found) == (13, vctrl)


def test_a_seed_estimate_is_its_start_over_the_nominal_start(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)
    starts = {0: 4.0e9, 1: 4.4e9, 2: 3.8e9, 3: 4.0e9}
    estimates = {}
    monkeypatch.setattr(spacing, "start_run", lambda seed, *rest: ("", starts[seed]))

    def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget, estimate):
        estimates[int(folder.name[4:])] = estimate
        return 14, 0.3162, 5.0e9, np.array([26e-12, 24e-12] * 4)
    monkeypatch.setattr(spacing, "place", place)
    spacing.main()
    assert estimates == pytest.approx({1: 5.5e9, 2: 4.75e9, 3: 5.0e9})
    assert "nominal ring: 4.0000 GHz over its start from full power-down" in capsys.readouterr().out


def test_a_nominal_ring_that_does_not_start_stops_the_bench(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path)
    monkeypatch.setattr(spacing, "start_run", lambda seed, *rest: ("n0 - n4 makes 0 of 8 whole cycles", None)
                        if seed == 0 else ("", 5e9))
    with pytest.raises(spacing.ngspice.SimulationError, match="nominal ring does not start"):
        spacing.main()


def test_a_seed_that_reaches_a_window_edge_moves_one_band_on(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    nominal = (13, 0.35 + (5e9 / frequencies[13] - 1) / 0.7, 0.7, frequencies)
    runs = []

    def settled_run(band, folder, vdd, voltage, *rest, **options):
        runs.append((band, voltage))
        return 1.04 * frequencies[band] * (1 + 0.7 * (voltage - 0.35)), np.full(8, 25e-12), 10

    # a prediction two bands too slow
    monkeypatch.setattr(spacing, "predict", lambda *arguments: (10, 0.35))
    monkeypatch.setattr(spacing, "settled_run", settled_run)
    band, found, frequency, _ = spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3)
    assert abs(frequency / 5e9 - 1) <= 5e-3 and 0.245 <= found <= 0.455
    bands = [code for code, _ in runs]
    assert bands[0] == 13 and bands[1:] == sorted(bands[1:]) and bands[1] == 10 and band == 12
    assert frequency == pytest.approx(1.04 * frequencies[12] * (1 + 0.7 * (found - 0.35)))


def test_a_seed_that_no_band_reaches_fails(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    nominal = (13, 0.35 + (5e9 / frequencies[13] - 1) / 0.7, 0.7, frequencies)
    monkeypatch.setattr(spacing, "settled_run", lambda band, folder, vdd, voltage, *rest, **options:
                        (0.7 * frequencies[band] * (1 + 0.7 * (voltage - 0.35)), np.full(8, 25e-12), 10))
    with pytest.raises(spacing.ngspice.SimulationError, match="no band"):
        spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3)


# RUN COUNTS

def test_the_nominal_band_takes_four_runs_and_never_band_zero(monkeypatch):
    frequency, runs = band_ring(monkeypatch, 5.5655e9, spread=2.6)
    band, vctrl, gain, frequencies = spacing.choose_band(None, None, 0.7, 10, 6, 512, 5e-3)
    assert band == 14 and len(runs) == 4
    assert [code for code, _ in runs] == [15, 13, 14, 14]
    assert frequency(band, vctrl) == pytest.approx(5e9, rel=1e-3)
    assert frequencies[0] == pytest.approx(frequency(0, 0.35), rel=1e-9)


def test_a_seed_stops_when_its_runs_are_spent(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 5.0e9, drifts=[0.02] * 5)
    budget = spacing.Budget(2)
    with pytest.raises(spacing.ngspice.SimulationError, match="no run left after 2 runs"):
        spacing.settled_run(None, None, 0.7, 0.35, 10, 6, 5e-3, budget=budget)
    assert len(runs) == 2 and budget.used == 2


def test_a_seed_that_needs_more_runs_than_given_is_not_placed(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    nominal = (13, 0.35 + (5e9 / frequencies[13] - 1) / 0.7, 0.7, frequencies)
    runs = fake_runs(monkeypatch, lambda vctrl: 0.92 * frequencies[13] * (1 + 0.7 * (vctrl - 0.35)))
    with pytest.raises(spacing.ngspice.SimulationError, match="no run left after 1 runs"):
        spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3, spacing.Budget(1))
    assert len(runs) == 1


def test_a_seed_moves_band_at_most_twice(monkeypatch):
    frequencies = {band: 4.0e9 * 1.08 ** (band - 10) for band in range(16)}
    nominal = (13, 0.35 + (5e9 / frequencies[13] - 1) / 0.7, 0.7, frequencies)
    runs = []

    def settled_run(band, folder, vdd, voltage, *rest, **options):
        runs.append(band)
        return 1.04 * frequencies[band] * (1 + 0.7 * (voltage - 0.35)), np.full(8, 25e-12), 10

    # a prediction three bands too slow
    monkeypatch.setattr(spacing, "predict", lambda *arguments: (9, 0.35))
    monkeypatch.setattr(spacing, "settled_run", settled_run)
    with pytest.raises(spacing.ngspice.SimulationError, match="after 2 band moves"):
        spacing.place(lambda band: band, None, 0.7, nominal, 10, 6, 5e-3)
    assert max(runs[1:]) == 11


def test_a_run_without_a_reading_names_its_vctrl(monkeypatch):
    monkeypatch.setattr(spacing, "simulate", lambda *arguments: None)

    def measure_run(*arguments):
        raise MeasureError("only 0 rising edges after 1e-09 s: it does not oscillate")

    monkeypatch.setattr(spacing, "measure_run", measure_run)
    with pytest.raises(MeasureError, match="at vctrl 0.3162 V after 10 cycles: only 0 rising edges"):
        spacing.settled_run(None, None, 0.7, 0.3162, 10, 6, 5e-3)


def test_a_seed_that_drifted_starts_its_next_run_at_the_longer_lead(monkeypatch):
    runs = fake_runs(monkeypatch, lambda vctrl: 5.0e9, drifts=[0.02, 0.004, 0.0])
    budget = spacing.Budget()
    spacing.settled_run(None, None, 0.7, 0.35, 10, 6, 5e-3, budget=budget)
    spacing.settled_run(None, None, 0.7, 0.40, 10, 6, 5e-3, budget=budget)
    assert runs == [(0.35, 10), (0.35, 20), (0.40, 20)] and budget.used == 3
    # without a budget every run starts at the given lead
    runs.clear()
    spacing.settled_run(None, None, 0.7, 0.40, 10, 6, 5e-3)
    assert runs == [(0.40, 10)]


# FULL SWING AND PHASE ORDER

VRING = 0.45
VDD = 0.665


def ring_waves(cycles=12, amplitude=1.0, order=range(8), period=PERIOD, points=100, lag=40e-12):
    """n0 and n4 in antiphase about vring/2 with n0 - n4 peaking at amplitude times vring, and the eight
    phase outputs rising at lag + k T/8 past each rising zero crossing of n0 - n4, k taken from order."""
    time = np.arange(cycles * points + 1) * period / points
    difference = amplitude * VRING * np.sin(2 * np.pi * time / period)
    phases = [VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (time - lag - position * period / 8) / period)))
              for position in order]
    return time, np.full(time.size, VRING), VRING / 2 + difference / 2, VRING / 2 - difference / 2, phases


def test_a_full_swing_ring_is_judged_over_exactly_the_cycles_asked():
    time, vring, n0, n4, _ = ring_waves(cycles=20)
    span, reason = spacing.full_swing(time, n0 - n4, vring, 1.05e-9, 8)
    assert reason == ""
    # first rising zero crossing after 1.05 ns is at 1.2 ns, and eight cycles end at 2.8 ns
    assert span == pytest.approx((1.2e-9, 2.8e-9), abs=1e-14)


def test_a_swing_under_eighty_percent_is_not_full():
    time, vring, n0, n4, _ = ring_waves(amplitude=0.78)
    span, reason = spacing.full_swing(time, n0 - n4, vring, 0.0, 8)
    assert span is None and "peaks at 351.0 mV between 0.200 and 0.300 ns, under 360.0 mV" in reason
    time, vring, n0, n4, _ = ring_waves(amplitude=0.82)
    assert spacing.full_swing(time, n0 - n4, vring, 0.0, 8)[1] == ""


def test_one_weak_half_cycle_of_either_sign_is_caught():
    for sign in (1, -1):
        time, vring, n0, n4, _ = ring_waves()
        difference = n0 - n4
        weak = (time > 1.3e-9) & (time < 1.5e-9) & (sign * difference > 0)
        difference[weak] *= 0.5
        span, reason = spacing.full_swing(time, difference, vring, 0.0, 8)
        assert span is None and "peaks at 225.0 mV" in reason


def test_a_ring_that_stops_makes_too_few_cycles():
    time, vring, n0, n4, _ = ring_waves()
    difference = np.where(time < 1.0e-9, n0 - n4, 0.3)
    span, reason = spacing.full_swing(time, difference, vring, 0.0, 8)
    assert span is None and reason.startswith("n0 - n4 makes 4 of 8 whole cycles")
    # a flat common-mode latch makes none
    assert spacing.full_swing(time, np.zeros(time.size), vring, 0.0, 8)[1].startswith("n0 - n4 makes 0 of 8")


def test_a_short_record_is_judged_over_what_it_holds_when_allowed():
    time, vring, n0, n4, _ = ring_waves(cycles=6)
    assert spacing.full_swing(time, n0 - n4, vring, 0.0, 8)[1].startswith("n0 - n4 makes 5 of 8")
    span, reason = spacing.full_swing(time, n0 - n4, vring, 0.0, 8, least=4)
    assert reason == "" and span == pytest.approx((0.2e-9, 1.2e-9), abs=1e-14)


def test_full_swing_refuses_garbled_waveforms():
    time, vring, n0, n4, _ = ring_waves()
    difference = n0 - n4
    with pytest.raises(MeasureError):
        spacing.full_swing(time, difference[:-1], vring, 0.0, 8)
    broken = difference.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        spacing.full_swing(time, broken, vring, 0.0, 8)
    with pytest.raises(MeasureError):
        spacing.full_swing(time[::-1], difference, vring, 0.0, 8)
    with pytest.raises(MeasureError):
        spacing.full_swing(time, difference, vring, 0.0, 8, least=9)


def rising_edges(order=range(8), cycles=4):
    return [np.arange(cycles) * PERIOD + position * PERIOD / 8 + 40e-12 for position in order]


def test_phases_in_order_pass_and_a_swap_is_named():
    assert spacing.in_order(rising_edges(), 0.0, 4 * PERIOD) == ""
    order = [0, 1, 5, 3, 4, 2, 6, 7]
    assert spacing.in_order(rising_edges(order), 0.0, 4 * PERIOD) == "phase 5 follows phase 1"


def test_a_lost_edge_or_a_silent_phase_breaks_the_order():
    edges = rising_edges()
    edges[3] = np.delete(edges[3], 2)
    assert spacing.in_order(edges, 0.0, 4 * PERIOD) == "phase 4 follows phase 2"
    edges = rising_edges()
    edges[6] = np.array([])
    assert spacing.in_order(edges, 0.0, 4 * PERIOD) == "phase 7 follows phase 5"
    assert "fewer than one cycle" in spacing.in_order([np.array([])] * 8, 0.0, 4 * PERIOD)


def test_in_order_refuses_garbled_edges():
    with pytest.raises(MeasureError):
        spacing.in_order(rising_edges()[:7], 0.0, 4 * PERIOD)
    edges = rising_edges()
    edges[2] = np.array([np.nan])
    with pytest.raises(MeasureError):
        spacing.in_order(edges, 0.0, 4 * PERIOD)


def test_oscillation_needs_both_full_swing_and_order():
    time, vring, n0, n4, phases = ring_waves()
    span, reason = spacing.oscillation(time, vring, n0, n4, phases, VDD, 0.3e-9, 8)
    assert reason == "" and span == pytest.approx((0.4e-9, 2.0e-9), abs=1e-14)
    time, vring, n0, n4, phases = ring_waves(order=[0, 1, 2, 3, 4, 5, 7, 6])
    # the span opens just after the edge of phase 6, which now comes last in the cycle
    assert spacing.oscillation(time, vring, n0, n4, phases, VDD, 0.3e-9, 8)[1] == "phase 0 follows phase 6"
    time, vring, n0, n4, phases = ring_waves(amplitude=0.5)
    span, reason = spacing.oscillation(time, vring, n0, n4, phases, VDD, 0.3e-9, 8)
    assert span is None and "under" in reason
    with pytest.raises(MeasureError):
        spacing.oscillation(time, vring, n0, n4, phases[:7], VDD, 0.3e-9, 8)


# RUN RECORDS

def write_run(folder, waves):
    """A wrdata file of vring, n0, n4 and the eight phases, with its time column before each vector."""
    time, vring, n0, n4, phases = waves
    columns = []
    for value in [vring, n0, n4, *phases]:
        columns += [time, value]
    np.savetxt(folder / "spacing.txt", np.column_stack(columns))


def test_a_run_is_measured_over_the_cycles_after_the_lead(tmp_path):
    time, vring, n0, n4, phases = ring_waves(cycles=14, period=202e-12)
    # phase 3 rises 2 ps late, so spacing 2 widens and spacing 3 narrows, by 2 ps a 202 ps period
    phases[3] = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (time - 42e-12 - 3 * 202e-12 / 8) / 202e-12)))
    write_run(tmp_path, (time, vring, n0, n4, phases))
    frequency, change, steps, supply = spacing.measure_run(tmp_path, "spacing", VDD, 0.5e-9, 8)
    assert frequency == pytest.approx(1 / 202e-12, rel=1e-6)
    assert change == pytest.approx(0.0, abs=1e-6) and supply == pytest.approx(VRING)
    # scaled by 202/200 to the target
    expected = np.full(8, 202e-12 / 8)
    expected[2] += 2e-12
    expected[3] -= 2e-12
    assert steps == pytest.approx(expected * 200 / 202, abs=0.05e-12)


def test_a_slow_run_gives_its_frequency_and_no_spacings(tmp_path):
    write_run(tmp_path, ring_waves(cycles=6, period=300e-12))
    frequency, _, steps, _ = spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)
    assert frequency == pytest.approx(1 / 300e-12, rel=1e-6) and steps is None


def test_a_run_whose_phase_outputs_close_after_the_record_gives_no_spacings(tmp_path):
    # n0 - n4 makes 8 cycles from 0.2 to 1.8 ns; the outputs lag by 40 ps, so their 8th cycle closes at 1.84 ns
    time, vring, n0, n4, phases = ring_waves(cycles=10)
    kept = time <= 1.82e-9
    write_run(tmp_path, (time[kept], vring[kept], n0[kept], n4[kept], [phase[kept] for phase in phases]))
    frequency, _, steps, _ = spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-6) and steps is None
    kept = time <= 1.86e-9
    write_run(tmp_path, (time[kept], vring[kept], n0[kept], n4[kept], [phase[kept] for phase in phases]))
    assert spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)[2] == pytest.approx(np.full(8, 25e-12), abs=0.05e-12)


def test_a_run_on_target_without_spacings_fails(monkeypatch):
    monkeypatch.setattr(spacing, "settled_run", lambda *arguments, **options: (5.0e9, None, 20))
    with pytest.raises(MeasureError, match="fewer than 6 cycles of the phase outputs"):
        spacing.tune(None, None, 0.7, 0.35, 5e9, 20, 6, 5e-3)
    nominal = (13, 0.35, 0.7, {band: 5e9 for band in range(16)})
    with pytest.raises(MeasureError, match="on target"):
        spacing.place(lambda band: band, None, 0.7, nominal, 20, 6, 5e-3)


def test_a_run_without_full_swing_raises_latched_and_a_garbled_one_fails(tmp_path):
    write_run(tmp_path, ring_waves(amplitude=0.6))
    with pytest.raises(spacing.Latched, match="under"):
        spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)
    time, vring, n0, n4, phases = ring_waves()
    write_run(tmp_path, (time, vring, n0, n4, phases[:7]))
    with pytest.raises(spacing.ngspice.SimulationError, match="columns"):
        spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)
    (tmp_path / "spacing.txt").unlink()
    with pytest.raises(spacing.ngspice.SimulationError, match="was not written"):
        spacing.measure_run(tmp_path, "spacing", VDD, 0.0, 8)


def test_a_start_run_gives_its_verdict_and_its_frequency(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(spacing, "simulate", lambda *arguments, **options: asked.append((arguments, options)))
    write_run(tmp_path, ring_waves(cycles=30, period=280e-12))
    reason, frequency = spacing.start_run(None, tmp_path, VDD, 0.33, 10, 8)
    assert reason == "" and frequency == pytest.approx(1 / 280e-12, rel=1e-4)
    assert asked[0][0][2:4] == (10, 15.0) and asked[0][1] == {"start": True}
    write_run(tmp_path, ring_waves(cycles=30, period=140e-12))
    assert spacing.start_run(None, tmp_path, VDD, 0.33, 10, 8)[1] == pytest.approx(1 / 140e-12, rel=1e-4)
    write_run(tmp_path, ring_waves(cycles=30, amplitude=0.3))
    reason, frequency = spacing.start_run(None, tmp_path, VDD, 0.33, 10, 8)
    assert "under" in reason and frequency is None
    # a ring that slows and stops within the record
    write_run(tmp_path, ring_waves(cycles=9, period=400e-12))
    assert spacing.start_run(None, tmp_path, VDD, 0.33, 1, 8) == \
        ("n0 - n4 makes 7 of 8 whole cycles from 0.250 to 3.600 ns", None)
    (tmp_path / "spacing.txt").unlink()
    with pytest.raises(spacing.ngspice.SimulationError, match="was not written"):
        spacing.start_run(None, tmp_path, VDD, 0.33, 10, 8)


def test_spacings_average_only_the_cycles_counted():
    edges = phase_edges(np.zeros(8), cycles=6)
    edges[3][4] += 4e-12
    assert spacing.spacings(edges, PERIOD, 4) == pytest.approx(np.full(8, 25e-12), abs=1e-16)
    assert spacing.spacings(edges, PERIOD, 5)[2] == pytest.approx(25.8e-12)
    with pytest.raises(MeasureError):
        spacing.spacings(edges, PERIOD, 7)


# DECK

def test_a_start_deck_powers_down_the_bias_and_the_ring_and_a_measuring_deck_holds_n0_and_n4_apart(tmp_path):
    cells = stand_in_cells(tmp_path)
    ring = spacing.Ring(cells, 3, 0.015, 14, 512)
    start = ring.deck("spacing", 0.33, 10, 15, start=True).splitlines()
    assert [line for line in start if line.startswith("V") and "pd" in line.split()[1]] == \
        ["Vpd pd 0 PWL(0 {vdd} 3.5e-11 {vdd} 5e-11 0)"]
    assert next(line for line in start if line.startswith("Xbias")).split()[1] == "pd"
    assert next(line for line in start if line.startswith("Xring")).split()[2] == "pd"
    assert "tran 4e-12 5.05e-09 1.65e-09 4e-12" in start and "op" not in start
    assert ring.deck("spacing", 0.33, 10, 15, True, None, 1e8, True).splitlines()[-4:-2] == \
        ["op", "tran 4e-12 5.05e-09 1.65e-09 4e-12"]
    measuring = ring.deck("spacing", 0.33, 20, 10, step=2e-12).splitlines()
    assert "Vpd pd 0 0" in measuring and ".ic v(n0)=0 v(n4)={vdd/2}" in measuring
    assert ".ic v(n0)=0 v(n4)={vdd/2}" not in start
    assert "tran 4e-12 6.05e-09 3.65e-09 2e-12" in measuring


def test_the_deck_loads_the_taps_as_the_ip_does(tmp_path):
    cells = stand_in_cells(tmp_path)
    deck = spacing.Ring(cells, 3, 0.015, 14, 512).deck("spacing", 0.33, 20, 10)
    assert "Xdiv2 tap0 tap4 div2p div2n nbias vdd 0 kobring_div2__0" in deck
    assert "Xcml2cmos div2p div2n div2_out vdd 0 kobring_cml2cmos__0" in deck
    assert re.findall(r"(?m)^Xtapload\d (tap\d) ", deck) == [f"tap{k}" for k in (1, 2, 3, 5, 6, 7)]
    assert "3e-15" not in deck
    assert "wrdata spacing.txt v(vring) v(n0) v(n4) v(ph0)" in deck


# BENCH OUTPUT

def fake_bench(monkeypatch, tmp_path, unplaced=(), latched=(), unjudged=(), arguments=()):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SPICE_USERINIT_DIR", tmp_path), ("SIGNOFF_VDD", "0.665"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(spacing, "read_cells", lambda path: {f"kobring_{block}": None for block in spacing.BLOCKS})
    monkeypatch.setattr(spacing, "choose_band", lambda *arguments: (14, 0.3162, 0.937, {}))
    monkeypatch.setattr(spacing, "Ring", lambda cells, seed, *rest: seed)
    placed = []

    def start_run(seed, folder, vdd, vctrl, lead, cycles):
        if seed in unjudged:
            raise spacing.ngspice.SimulationError("spacing.sp: timestep too small")
        return ("n0 - n4 makes 0 of 8 whole cycles from 2.050 to 6.050 ns", None) if seed in latched else ("", 5.1e9)

    def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget, estimate):
        placed.append(ring_on(14))
        budget.spend(0.3162)
        if int(folder.name[4:]) in unplaced:
            raise spacing.ngspice.SimulationError("band 15: 5 GHz lies outside the control window")
        return 14, 0.3162, 5.0e9, np.array([26e-12, 24e-12] * 4)

    monkeypatch.setattr(spacing, "start_run", start_run)
    monkeypatch.setattr(spacing, "place", place)
    monkeypatch.setattr(sys, "argv", ["spacing.py", "--samples", "3", *arguments])
    return placed


def figures(out):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))


def test_bench_prints_its_figures_and_cpu_time(monkeypatch, tmp_path, capsys):
    placed = fake_bench(monkeypatch, tmp_path)
    spacing.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert found["error_ps"] == "1" and found["samples"] == "3" and found["runs"] == "6"
    assert found["seeds_placed"] == "3" and found["seeds_latched"] == "0"
    assert "cpu_minutes" in found and "in 2 runs" in out and sorted(placed) == [1, 2, 3]


def test_a_seed_latched_at_start_is_counted_and_leaves_no_spacing_figure(monkeypatch, tmp_path, capsys):
    placed = fake_bench(monkeypatch, tmp_path, latched=(2,))
    spacing.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds_latched"] == "1" and found["seeds_placed"] == "2" and "error_ps" not in found
    assert "seed 2: latched in 1 runs: after full power-down: n0 - n4 makes 0 of 8" in out
    assert "no error_ps: seeds [2] have no 5 GHz point" in out
    assert sorted(placed) == [1, 3]


def test_an_unplaced_seed_leaves_no_spacing_figure_and_is_not_latched(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, unplaced=(3,))
    spacing.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds_latched"] == "0" and found["seeds_placed"] == "2" and "error_ps" not in found
    assert "seed 3: not placed in 2 runs: band 15: 5 GHz lies outside the control window" in out


def test_a_seed_latched_in_a_later_run_counts_as_latched(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)

    def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget, estimate):
        budget.spend(0.3162)
        if int(folder.name[4:]) == 1:
            raise spacing.Latched("at vctrl 0.3162 V after 20 cycles: n0 - n4 makes 0 of 4 whole cycles")
        return 14, 0.3162, 5.0e9, np.array([26e-12, 24e-12] * 4)

    monkeypatch.setattr(spacing, "place", place)
    spacing.main()
    found = figures(capsys.readouterr().out)
    assert found["seeds_latched"] == "1" and found["seeds_placed"] == "2" and "error_ps" not in found


def test_a_start_that_cannot_be_judged_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, unjudged=(2,))
    with pytest.raises(spacing.ngspice.SimulationError, match=r"start of seeds \[2\] could not be judged"):
        spacing.main()
    out = capsys.readouterr().out
    assert "seeds_latched" not in out and "error_ps" not in out and "cpu_minutes = " in out


def test_start_only_judges_every_seed_and_places_none(monkeypatch, tmp_path, capsys):
    placed = fake_bench(monkeypatch, tmp_path, latched=(1, 3), arguments=["--start-only"])
    spacing.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds_latched"] == "2" and found["samples"] == "3" and found["runs"] == "3"
    assert "seeds_placed" not in found and "error_ps" not in found and not placed
    assert "seed 2: at full swing after full power-down" in out


def test_the_bench_refuses_a_shorter_settling_or_measurement(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, arguments=["--settle", "10"])
    with pytest.raises(SystemExit):
        spacing.main()
    fake_bench(monkeypatch, tmp_path, arguments=["--cycles", "4"])
    with pytest.raises(SystemExit):
        spacing.main()


def test_a_nominal_ring_that_latches_stops_the_band_search(monkeypatch):
    monkeypatch.setattr(spacing, "Ring", lambda cells, seed, sigma, band, trim: band)

    def settled_run(band, *rest, **options):
        raise spacing.Latched("at vctrl 0.3325 V after 20 cycles: n0 - n4 makes 0 of 4 whole cycles")

    monkeypatch.setattr(spacing, "settled_run", settled_run)
    with pytest.raises(spacing.ngspice.SimulationError, match="nominal ring on band 15 latched at vctrl 0.3325 V"):
        spacing.choose_band(None, None, 0.7, 20, 8, 512, 5e-3)


def test_a_failed_operating_point_is_run_again_with_a_stronger_shunt(monkeypatch, tmp_path, capsys):
    decks = []

    class Ring:
        def deck(self, name, vctrl, lead, span, start, step, shunt, guess):
            return f".options method=trap rshunt={shunt:g}" + "\nop" * guess

    def run(name, deck, folder):
        decks.append(deck)
        if len(decks) == 1:
            (folder / "spacing.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise spacing.ngspice.SimulationError("spacing.sp: Error; see spacing.log")
        return "ok"

    monkeypatch.setattr(spacing.ngspice, "run", run)
    assert spacing.simulate(Ring(), 0.33, 10, 20, tmp_path, start=True) == "ok"
    assert decks == [".options method=trap rshunt=1e+09", ".options method=trap rshunt=1e+08\nop"]
    assert "run again at 100 MOhm" in capsys.readouterr().out


def test_any_other_failure_is_not_run_again(monkeypatch, tmp_path):
    decks = []

    class Ring:
        def deck(self, *arguments):
            return "deck"

    def run(name, deck, folder):
        decks.append(deck)
        (folder / "spacing.log").write_text("Error: no such vector v(ph9)\n")
        raise spacing.ngspice.SimulationError("spacing.sp: Error; see spacing.log")

    monkeypatch.setattr(spacing.ngspice, "run", run)
    with pytest.raises(spacing.ngspice.SimulationError):
        spacing.simulate(Ring(), 0.33, 10, 20, tmp_path)
    assert len(decks) == 1


def test_a_ring_that_no_band_takes_to_the_target_still_judges_every_start(monkeypatch, tmp_path, capsys):
    placed = fake_bench(monkeypatch, tmp_path, latched=(3,))
    started = []

    def choose_band(*arguments):
        raise spacing.NoBand("no band reaches 5 GHz inside the control window: band 15 runs at 4.6183 GHz at vmid "
                             "and 4.8923 GHz at 0.4323 V", (15, 0.4323))

    def start_run(seed, folder, vdd, vctrl, lead, cycles):
        started.append((seed, vctrl))
        return ("n0 - n4 makes 0 of 8 whole cycles from 2.050 to 6.050 ns", None) if seed == 3 else ("", 5.1e9)

    monkeypatch.setattr(spacing, "choose_band", choose_band)
    monkeypatch.setattr(spacing, "start_run", start_run)
    spacing.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds_latched"] == "1" and found["seeds_placed"] == "0" and "error_ps" not in found
    assert sorted(started) == [(1, 0.4323), (2, 0.4323), (3, 0.4323)] and not placed
    assert "no error_ps: no band reaches 5 GHz" in out


def test_no_band_names_the_point_nearest_the_target(monkeypatch):
    band_ring(monkeypatch, 4.5e9)
    with pytest.raises(spacing.NoBand) as raised:
        spacing.choose_band(None, None, 0.7, 10, 6, 512, 5e-3)
    assert raised.value.nearest == (15, pytest.approx(0.455))


def test_a_point_run_measures_every_seed_once_there(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, arguments=("--point", "12", "0.37", "--unmerged"))
    made, measured = [], []
    monkeypatch.setattr(spacing, "Ring", lambda cells, seed, sigma, band, trim, blocks, merge: made.append(
        (seed, band, merge)) or seed)

    def settled_run(seed, folder, vdd, vctrl, settle, cycles, tolerance):
        measured.append((seed, vctrl, settle, cycles))
        return 4.9e9 + seed * 1e7, np.array([24e-12, 26e-12] * 4) + seed * 1e-13, settle

    monkeypatch.setattr(spacing, "settled_run", settled_run)
    spacing.main()
    out = capsys.readouterr().out
    assert sorted(made) == [(1, 12, False), (2, 12, False), (3, 12, False)]
    assert sorted(measured) == [(seed, 0.37, 20, 8) for seed in (1, 2, 3)]
    assert "seed 2: band 12, vctrl 0.3700 V, 4.9200 GHz after 20 cycles; spacings (ps) 24.200 26.200" in out
    assert "error_ps" not in figures(out) and "cpu_minutes" in figures(out)


def test_a_point_run_fails_off_the_band_codes_or_without_spacings(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, arguments=("--point", "12.5", "0.37"))
    with pytest.raises(spacing.ngspice.SimulationError):
        spacing.main()
    fake_bench(monkeypatch, tmp_path, arguments=("--point", "16", "0.37"))
    with pytest.raises(spacing.ngspice.SimulationError):
        spacing.main()
    fake_bench(monkeypatch, tmp_path, arguments=("--point", "12", "0.37"))
    monkeypatch.setattr(spacing, "Ring", lambda cells, seed, *rest: seed)
    monkeypatch.setattr(spacing, "settled_run", lambda seed, *rest: (4.5e9, None if seed == 2 else np.ones(8), 20))
    with pytest.raises(MeasureError):
        spacing.main()
