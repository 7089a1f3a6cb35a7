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


def test_overlap_widths_take_the_later_rise_and_the_earlier_fall():
    # Both signals cross within one 1 ps step at each end. On the samples the rises read 10.0 and 10.44 ps and
    # the falls 40.29 and 40.56 ps, so the nearest crossing to the sampled end would give 30.11 ps.
    time = np.arange(0, 60e-12, 1e-12)
    first = np.clip((time - 9.5e-12) / 1e-12, 0, 1) - np.clip((time - 40.1e-12) / 1e-12, 0, 1)
    second = np.clip((time - 9.9e-12) / 1e-12, 0, 1) - np.clip((time - 39.7e-12) / 1e-12, 0, 1)
    for pair in ((first, second), (second, first)):
        assert pump.overlap_widths(time, *pair, 0.5) == pytest.approx([29.84e-12], abs=0.05e-12)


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


def test_window_deck_limits_the_step():
    assert pump.WINDOW_OPTIONS in pump.window_deck(0.7) and f"0 {pump.WINDOW_STEP:g}\n" in pump.window_deck(0.7)


# STATIC OFFSET

def test_offset_deck_drives_each_point():
    deck = pump.offset_deck(0.7, "offset", [(-4e-12, 0.35), (3e-12, 0.65)], (125,))
    assert deck.count("kobring_pfd") == 2 and deck.count("kobring_cp") == 2
    assert "pulse(0 0.7 2.96e-10 " in deck and "pulse(0 0.7 3.03e-10 " in deck
    assert "vset0 vset0 0 0.245" in deck and "vset1 vset1 0 0.455" in deck
    assert "offset_125.txt v(up0) v(dn0) i(vmeter0) v(up1) v(dn1) i(vmeter1)" in deck
    stop = pump.FIRST_EDGE + pump.CHARGE_DELAY + pump.PERIOD
    assert f"tran 1p {stop:g} 0 {pump.OFFSET_TAIL_STEP:g}" in deck and "vgrid" in deck
    plain = pump.offset_deck(0.7, "offset", [(-4e-12, 0.35)], (125,), pump.PFD_STEP)
    assert f"tran 1p {stop:g} 0 {pump.PFD_STEP:g}" in plain and "vgrid" not in plain


def test_edge_grid_covers_every_clock_edge():
    words = pump.edge_grid([-4e-12, 3e-12]).split("\n")[0].split("(")[1].rstrip(")").split()
    corners = np.array([float(word) for word in words[0::2]])
    assert np.all(np.diff(corners) > 0)
    for edge in (pump.FIRST_EDGE, pump.FIRST_EDGE + pump.PERIOD / 2, pump.FIRST_EDGE + pump.PERIOD):
        for moment in np.arange(edge - 4e-12, edge + 103e-12, 1e-12):
            assert np.min(np.abs(corners - moment)) <= pump.EDGE_GRID
    # none in the quiet part of the cycle
    assert not np.any((corners > pump.FIRST_EDGE + 0.5e-9) & (corners < pump.FIRST_EDGE + 1.5e-9))


def test_net_charge_known_answer():
    time = np.arange(0, 4.6e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 4.30e-9) & (time < 4.33e-9)] = 50e-6            # 30 ps up
    current[(time >= 4.33e-9) & (time < 4.35e-9)] = -50e-6           # 20 ps down
    current[(time >= 0.30e-9) & (time < 0.40e-9)] = 1e-3             # start-up, before the measured cycle
    assert pump.net_charge(time, current, 0.5e-9) == pytest.approx(0.5e-15, rel=0.03)
    assert pump.net_charge(time, -current, 0.5e-9) == pytest.approx(-0.5e-15, rel=0.03)


def test_net_charge_refuses_a_short_run():
    time = np.arange(0, 4.0e-9, 1e-12)
    with pytest.raises(MeasureError):
        pump.net_charge(time, np.zeros_like(time), 0.5e-9)
    with pytest.raises(MeasureError):
        pump.net_charge(time, np.full_like(time, np.nan), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        pump.net_charge(time, np.zeros(3), 0.0, 1e-9)


def test_zero_skew_known_answer_in_any_order():
    def charge(skew):
        return 40e-6 * (skew - 2.3e-12)
    skews = [-4e-12, 4e-12, 1e-12]
    assert pump.zero_skew(skews, [charge(s) for s in skews]) == pytest.approx(2.3e-12, abs=1e-15)
    skews = skews[::-1]
    assert pump.zero_skew(skews, [charge(s) for s in skews]) == pytest.approx(2.3e-12, abs=1e-15)
    assert pump.zero_skew([-4e-12, 4e-12], [-0.1e-15, 0.3e-15]) == pytest.approx(-2e-12, abs=1e-15)


def test_parabola_zero_follows_a_curved_charge():
    def charge(skew):
        return 40e-6 * (skew - 1.5e-12) + 3e6 * (skew - 1.5e-12) ** 2
    skews = [-4e-12, 4e-12, 1e-12]
    assert pump.parabola_zero(skews, [charge(s) for s in skews]) == pytest.approx(1.5e-12, abs=1e-15)
    # the line across the tightest bracket lands 0.08 ps early
    assert pump.zero_skew(skews, [charge(s) for s in skews]) == pytest.approx(1.4185e-12, abs=0.002e-12)
    assert pump.parabola_zero(skews[1:], [charge(s) for s in skews[1:]]) == pytest.approx(1.4185e-12, abs=0.002e-12)


def test_zero_skew_refuses_bad_samples():
    with pytest.raises(MeasureError):                                # charge falls with a later feedback edge
        pump.zero_skew([-4e-12, 4e-12], [0.1e-15, -0.1e-15])
    with pytest.raises(MeasureError):                                # no zero between the skews
        pump.zero_skew([-4e-12, 4e-12], [0.1e-15, 0.2e-15])
    with pytest.raises(MeasureError):                                # two zeros
        pump.zero_skew([-4e-12, 0.0, 4e-12], [-0.1e-15, 0.1e-15, -0.1e-15])
    with pytest.raises(MeasureError):
        pump.zero_skew([-4e-12, 4e-12], [-0.1e-15, np.nan])
    with pytest.raises(MeasureError):
        pump.zero_skew([-4e-12], [-0.1e-15])
    with pytest.raises(MeasureError):
        pump.zero_skew([1e-12, 1e-12], [-0.1e-15, 0.1e-15])


def test_next_skew_brackets_then_converges():
    def charge(skew):
        return 40e-6 * (skew - 9e-12) + 1e6 * (skew - 9e-12) ** 3
    skews = [-4e-12, 4e-12]
    for _ in range(8):
        skew = pump.next_skew(skews, [charge(s) for s in skews])
        if skew is None:
            break
        skews.append(skew)
    assert skew is None and len(skews) <= 6
    assert pump.zero_skew(skews, [charge(s) for s in skews]) == pytest.approx(9e-12, abs=pump.OFFSET_RESOLUTION)


def test_next_skew_converges_on_a_plateau():
    # net charge read at ff and -40 C with vctrl at 0.35 of vdd, flat between 2.2 and 2.6 ps
    skews = np.array([-4, 1.191, 2.163, 2.574, 4]) * 1e-12
    charges = np.array([-0.28538, -0.01792, 0.01307, 0.01476, 0.0619]) * 1e-15
    def charge(skew):
        return float(np.interp(skew, skews, charges))
    found = [-4e-12, 4e-12]
    for _ in range(pump.OFFSET_ROUNDS - 1):
        skew = pump.next_skew(found, [charge(s) for s in found])
        if skew is None:
            break
        found.append(skew)
    assert skew is None
    assert pump.zero_skew(found, [charge(s) for s in found]) == pytest.approx(1.758e-12, abs=pump.OFFSET_RESOLUTION)


def test_next_skew_stops_on_a_narrow_bracket():
    assert pump.next_skew([-4e-12, 1.0e-12, 1.3e-12, 4e-12], [-0.2e-15, -0.02e-15, 0.02e-15, 0.1e-15]) is None
    assert pump.next_skew([-4e-12, 1.0e-12, 1.5e-12, 4e-12], [-0.2e-15, -0.02e-15, 0.02e-15, 0.1e-15]) is not None


def test_next_skew_stops_on_a_small_charge():
    # the mean slope is 0.04 fC/ps, so 0.004 fC is worth 0.1 ps and 0.02 fC 0.5 ps
    assert pump.next_skew([-4e-12, 1.5e-12, 4e-12], [-0.22e-15, 0.004e-15, 0.1e-15]) is None
    assert pump.next_skew([-4e-12, 1.5e-12, 4e-12], [-0.22e-15, 0.02e-15, 0.1e-15]) < 1.5e-12


def test_next_skew_extrapolates_towards_the_zero():
    # all negative: later than the latest skew; all positive: earlier than the earliest
    assert pump.next_skew([-4e-12, 4e-12], [-0.4e-15, -0.08e-15]) == pytest.approx(6e-12)
    assert pump.next_skew([4e-12, -4e-12], [0.4e-15, 0.08e-15]) == pytest.approx(-6e-12)
    # the step is held to twice the span of the two skews
    assert pump.next_skew([-1e-12, 1e-12], [-1e-15, -0.99e-15]) == pytest.approx(5e-12)


def test_next_skew_refuses_a_falling_charge_or_a_far_zero():
    with pytest.raises(MeasureError):
        pump.next_skew([-4e-12, 4e-12], [-0.1e-15, -0.3e-15])
    with pytest.raises(MeasureError):
        pump.next_skew([20e-12, 30e-12], [-0.3e-15, -0.2e-15])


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
