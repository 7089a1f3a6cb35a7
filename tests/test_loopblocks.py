import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from kobring.measure import MeasureError  # noqa: E402


# PUMP CURRENTS

def test_mismatch_known_answer():
    assert pump.mismatch_pct([50e-6, 50e-6], [50e-6, 49e-6]) == pytest.approx(2.0202, rel=1e-3)


def test_mismatch_worst_in_both_orders():
    assert pump.mismatch_pct([50e-6, 48e-6], [49e-6, 50e-6]) == pytest.approx(4.0816, rel=1e-3)
    assert pump.mismatch_pct([48e-6, 50e-6], [50e-6, 49e-6]) == pytest.approx(4.0816, rel=1e-3)


def test_mismatch_refuses_bad_input():
    with pytest.raises(MeasureError):
        pump.mismatch_pct([], [])
    with pytest.raises(MeasureError):
        pump.mismatch_pct([50e-6], [50e-6, 49e-6])
    with pytest.raises(MeasureError):
        pump.mismatch_pct([-50e-6], [0.0])


def test_value_at_interpolates_and_refuses_outside():
    assert pump.value_at([0.2, 0.4], [10.0, 20.0], 0.35) == pytest.approx(17.5)
    with pytest.raises(MeasureError):
        pump.value_at([0.2, 0.4], [10.0, 20.0], 0.5)


def test_largest_departure_keeps_sign_and_picks_worst():
    assert pump.largest_departure({"cold": 0.26, "hot": 0.24}, 0.25) == pytest.approx(4.0)
    assert pump.largest_departure({"cold": 0.2475, "hot": 0.235}, 0.25) == pytest.approx(-6.0)
    assert pump.largest_departure({"cold": 0.235, "hot": 0.2475}, 0.25) == pytest.approx(-6.0)
    with pytest.raises(MeasureError):
        pump.largest_departure({"cold": float("nan")}, 0.25)
    with pytest.raises(MeasureError):
        pump.largest_departure({"cold": 0.25}, None)


# SETTLING

def test_settle_time_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    wave = 0.37 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9))
    # 2 mV of 0.37 V is reached after ln(185) time constants
    assert pump.settle_time(time, wave, 20e-9, 2e-3) == pytest.approx(10e-9 * np.log(185), abs=1.5e-9)


def test_settle_time_refuses_unsettled_and_garbled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        pump.settle_time(time, time * 1e6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        pump.settle_time(time[::-1], time, 0.0, 1e-3)


# COMPARATOR TRIP POINTS

def test_trip_points_with_hysteresis():
    time = np.linspace(0, 2e-6, 2001)
    vin = np.where(time < 1e-6, 0.2 + 0.3 * time / 1e-6, 0.5 - 0.3 * (time - 1e-6) / 1e-6)
    out = np.zeros_like(time)
    state = 0.0
    for k, value in enumerate(vin):
        state = 0.7 if value > 0.455 else (0.0 if value < 0.450 else state)
        out[k] = state
    rise, fall = pump.trip_points(time, vin, out, 0.35)
    assert rise == pytest.approx(0.455, abs=1e-3)
    assert fall == pytest.approx(0.450, abs=1e-3)


def test_trip_points_refuse_a_stuck_output():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        pump.trip_points(time, time, np.zeros_like(time), 0.35)


def test_trip_points_refuse_chatter():
    time = np.linspace(0, 1e-6, 101)
    out = np.where((time > 0.2e-6) & (time < 0.4e-6) | (time > 0.6e-6) & (time < 0.8e-6), 0.7, 0.0)
    with pytest.raises(MeasureError):
        pump.trip_points(time, time, out, 0.35)


def test_window_ramp_covers_the_supply():
    values = [float(word) for word in pump.window_ramp(0.7).split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0 and levels[-1] == 0 and max(levels) == pytest.approx(0.7)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] < pump.WINDOW_STOP


# PFD OVERLAP

def test_overlap_widths_known_answer():
    time = np.arange(0, 400e-12, 1e-12)
    first = np.where((time >= 100e-12) & (time < 160e-12), 0.7, 0.0)
    second = np.where((time >= 130e-12) & (time < 160e-12), 0.7, 0.0)
    assert pump.overlap_widths(time, first, second, 0.35) == pytest.approx([30e-12], abs=1.5e-12)
    assert pump.overlap_widths(time, second, first, 0.35) == pytest.approx([30e-12], abs=1.5e-12)


def test_overlap_widths_interpolate_between_samples():
    time = np.arange(0, 400e-12, 1e-12)
    first = np.clip((time - 100.3e-12) / 10e-12, 0, 1) * 0.7 * (time < 160e-12)
    second = np.clip((time - 130.6e-12) / 10e-12, 0, 1) * 0.7
    # second crosses 0.35 V at 135.6 ps and first falls between 159 and 160 ps
    assert pump.overlap_widths(time, first, second, 0.35) == pytest.approx([23.9e-12], abs=0.2e-12)
    assert pump.overlap_widths(time, second, first, 0.35) == pytest.approx([23.9e-12], abs=0.2e-12)


def test_overlap_widths_refuse_no_overlap():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(MeasureError):
        pump.overlap_widths(time, time > 50e-12, time < 20e-12, 0.5)


def test_farthest_from_centre_picks_the_worst_side():
    assert pump.farthest_from_centre([30e-12, 44e-12, 26e-12], 25e-12, 40e-12) == pytest.approx(44e-12)
    assert pump.farthest_from_centre([44e-12, 20e-12], 25e-12, 40e-12) == pytest.approx(20e-12)
    assert pump.farthest_from_centre([20e-12, 44e-12], 25e-12, 40e-12) == pytest.approx(20e-12)


def test_farthest_from_centre_refuses_bad_input():
    with pytest.raises(MeasureError):
        pump.farthest_from_centre([], 25e-12, 40e-12)
    with pytest.raises(MeasureError):
        pump.farthest_from_centre([float("nan")], 25e-12, 40e-12)
    with pytest.raises(MeasureError):
        pump.farthest_from_centre([30e-12], 40e-12, 25e-12)


def test_decks_with_logic_edges_limit_the_step():
    for deck in (pump.window_deck(0.7), pump.settle_deck(0.7)):
        assert pump.WINDOW_OPTIONS in deck and f"0 {pump.WINDOW_STEP:g}" in deck
    assert "uic" in pump.settle_deck(0.7)
    assert "20.02n" in pump.window_deck(0.7)


def test_pfd_deck_runs_one_case():
    deck = pump.pfd_deck(0.7, "late", 10e-12)
    assert deck.count("kobring_pfd") == 1 and "pfd_late_{temp}" not in deck
    assert "pfd_late_-40.txt" in deck and "pfd_late_125.txt" in deck
    assert "1.001e-09" in deck or "1.01e-09" in deck


# TYPICAL HEADER

def test_reference_header_moves_to_typical():
    text = (".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n.param vdd=0.665\n"
            ".param rscale=1.2 cscale=1.2 cwire=0.15e-15\n")
    moved = pump.reference_header(text)
    assert "7nm_TT.pm" in moved and ".temp 25" in moved and ".param vdd=0.7" in moved
    assert "rscale=1 cscale=1" in moved and "cwire=0.15e-15" in moved


def test_reference_header_refuses_missing_models():
    with pytest.raises(MeasureError):
        pump.reference_header(".temp 25\n")
