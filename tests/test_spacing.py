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


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spacing.ngspice.SimulationError):
        spacing.read_cells(tmp_path / "absent.sp")


def test_seeds_repeat_and_differ(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    cells = {**spacing.read_cells(path)}
    for block in ("bias", "ring", "band", "trim", "obuf", "tap"):
        cells[f"kobring_{block}"] = cells["outer"]
    first = spacing.Ring(cells, 7, 0.015, 15, 512).definitions
    assert spacing.Ring(cells, 7, 0.015, 15, 512).definitions == first
    assert spacing.Ring(cells, 8, 0.015, 15, 512).definitions != first
    offsets = [float(word.split("=")[1]) for text in first for word in text.split() if word.startswith("delvtrand")]
    assert len(offsets) == 2 * 20
    assert 0.005 < np.std(offsets) < 0.03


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

    def measure_run(folder, name, vdd, start):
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


# BENCH OUTPUT

def fake_bench(monkeypatch, tmp_path, unplaced=()):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SPICE_USERINIT_DIR", tmp_path), ("SIGNOFF_VDD", "0.665"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(spacing, "read_cells", lambda path: {f"kobring_{block}": None for block in spacing.BLOCKS})
    monkeypatch.setattr(spacing, "choose_band", lambda *arguments: (14, 0.3162, 0.937, {}))
    monkeypatch.setattr(spacing, "Ring", lambda *arguments: None)

    def place(ring_on, folder, vdd, nominal, settle, cycles, tolerance, budget):
        budget.spend(0.3162)
        if int(folder.name[4:]) in unplaced:
            raise spacing.measure.MeasureError("at vctrl 0.3162 V after 5 cycles: it does not oscillate")
        return 14, 0.3162, 5.0e9, np.array([26e-12, 24e-12] * 4)

    monkeypatch.setattr(spacing, "place", place)
    monkeypatch.setattr(sys, "argv", ["spacing.py", "--samples", "3"])


def test_bench_prints_its_figures_and_cpu_time(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)
    spacing.main()
    out = capsys.readouterr().out
    assert "error_ps = 1" in out and "samples = 3" in out and "runs = 3" in out
    assert "cpu_minutes = " in out and "in 1 runs" in out


def test_bench_with_an_unplaced_seed_fails_and_still_prints_cpu_time(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, unplaced=(2,))
    with pytest.raises(spacing.ngspice.SimulationError, match=r"seeds \[2\]"):
        spacing.main()
    out = capsys.readouterr().out
    assert "seed 2: not placed in 1 runs: at vctrl 0.3162 V after 5 cycles: it does not oscillate" in out
    assert "cpu_minutes = " in out and "error_ps" not in out
