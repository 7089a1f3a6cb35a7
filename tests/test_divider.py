import argparse
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kobring.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("divider", Path(__file__).resolve().parent.parent / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

PERIOD = 1 / 4e9


def square(frequency, stop, amplitude=0.15, points=200):
    """Differential square of the given frequency with 10% edges, sampled finely."""
    time = np.linspace(0, stop, int(stop * frequency * points) + 1)
    phase = (time * frequency) % 1
    value = np.clip(10 * np.where(phase < 0.5, phase - 0.025, 0.525 - phase), -1, 1) * amplitude
    return time, value


# EDGES WITH HYSTERESIS

def test_schmitt_rises_ignore_chatter_inside_the_band():
    time = np.arange(12.0)
    value = np.array([-1, 1, 0.01, -0.01, 0.01, -1, -0.01, 0.01, 1, -1, 1, 1]) * 0.1
    rises = divider.schmitt_rises(time, value, 0.05)
    assert rises == pytest.approx([0.75, 7 + 0.049 / 0.099, 9.75])


def test_schmitt_rises_refuse_a_zero_band():
    with pytest.raises(MeasureError):
        divider.schmitt_rises(np.arange(3.0), np.zeros(3), 0)


# DIVIDE BY TWO

def test_half_rate_output_divides():
    time, value = square(1 / (2 * PERIOD), 50 * PERIOD)
    assert divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)
    assert divider.divides_by_two(time, -value, PERIOD, 6 * PERIOD, 40)


def test_full_rate_third_rate_and_a_missed_cycle_fail():
    time, value = square(1 / PERIOD, 50 * PERIOD)
    assert not divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)
    time, value = square(1 / (3 * PERIOD), 50 * PERIOD)
    assert not divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)
    time, value = square(1 / (2 * PERIOD), 50 * PERIOD)
    missed = (time > 20 * PERIOD) & (time < 22 * PERIOD)
    value[missed] = -0.15
    assert not divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)


def test_a_small_output_is_no_division():
    time, value = square(1 / (2 * PERIOD), 50 * PERIOD, amplitude=0.02)
    assert not divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)


def test_divide_check_refuses_short_or_garbled_waves():
    time, value = square(1 / (2 * PERIOD), 30 * PERIOD)
    with pytest.raises(MeasureError):
        divider.divides_by_two(time, value, PERIOD, 6 * PERIOD, 40)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        divider.divides_by_two(time, value, PERIOD, 2 * PERIOD, 20)
    with pytest.raises(MeasureError):
        divider.divides_by_two(np.array([]), np.array([]), PERIOD, 0, 20)


# SWING

def test_least_swing_known_answer_in_both_orders():
    time, value = square(1 / (2 * PERIOD), 50 * PERIOD)
    late = time > 25 * PERIOD
    smaller = np.where(late, value * 2 / 3, value)
    assert divider.least_swing(time, smaller, PERIOD, 6 * PERIOD, 40) == pytest.approx(0.2, rel=1e-3)
    larger = np.where(late, value, value * 2 / 3)
    assert divider.least_swing(time, larger, PERIOD, 6 * PERIOD, 40) == pytest.approx(0.2, rel=1e-3)
    assert divider.least_swing(time, value, PERIOD, 6 * PERIOD, 40) == pytest.approx(0.3, rel=1e-3)


def test_least_swing_refuses_a_short_wave():
    time, value = square(1 / (2 * PERIOD), 20 * PERIOD)
    with pytest.raises(MeasureError):
        divider.least_swing(time, value, PERIOD, 6 * PERIOD, 40)


# RATE

def test_toggle_rate_known_answer():
    time, value = square(195e6, 40e-9, amplitude=0.35)
    assert divider.toggle_rate(time, value + 0.35, 0.2, 0.5, 5e-9, 30e-9) == pytest.approx(195e6, rel=1e-3)
    time, value = square(97.5e6, 40e-9, amplitude=0.35)
    assert divider.toggle_rate(time, value + 0.35, 0.2, 0.5, 5e-9, 30e-9) == pytest.approx(97.5e6, rel=1e-3)


def test_toggle_rate_ignores_a_runt_inside_the_band():
    time, value = square(100e6, 40e-9, amplitude=0.35)
    value = value + 0.35
    runt = (time > 12.6e-9) & (time < 12.9e-9)
    value[runt] = 0.45
    assert divider.toggle_rate(time, value, 0.2, 0.5, 5e-9, 30e-9) == pytest.approx(100e6, rel=1e-3)


def test_toggle_rate_with_one_toggle_or_none():
    time = np.linspace(0, 40e-9, 4001)
    still = np.full(time.size, 0.7)
    assert divider.toggle_rate(time, still, 0.2, 0.5, 5e-9, 30e-9) == 0
    single = np.where(time > 10e-9, 0.7, 0.0)
    assert divider.toggle_rate(time, single, 0.2, 0.5, 5e-9, 30e-9) == pytest.approx(1 / 60e-9)


def test_toggle_rate_refuses_short_garbled_or_inverted_input():
    time, value = square(195e6, 20e-9, amplitude=0.35)
    with pytest.raises(MeasureError):
        divider.toggle_rate(time, value + 0.35, 0.2, 0.5, 5e-9, 30e-9)
    with pytest.raises(MeasureError):
        divider.toggle_rate(time, value + 0.35, 0.5, 0.2, 1e-9, 10e-9)
    value[10] = np.inf
    with pytest.raises(MeasureError):
        divider.toggle_rate(time, value + 0.35, 0.2, 0.5, 1e-9, 10e-9)


# DUTY CYCLE

def pulses(high, period=1e-9, cycles=10, points=1000):
    """Logic wave of 0 and 0.7 V with the given high share, sampled finely."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    return time, np.where((time / period) % 1 < high, 0.7, 0.0)


def test_duty_cycle_known_answers():
    time, value = pulses(0.3)
    assert divider.duty_cycle(time, value, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert divider.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=2e-3)


def test_duty_cycle_refuses_too_few_edges_or_garbled_input():
    time, value = pulses(0.5, cycles=2)
    with pytest.raises(MeasureError):
        divider.duty_cycle(time, value, 0.35)
    time, value = pulses(0.5)
    value[500] = np.nan
    with pytest.raises(MeasureError):
        divider.duty_cycle(time, value, 0.35)


# EDGE SEARCH

def test_known_edges():
    assert 3.21 <= divider.find_edge(lambda ghz: ghz >= 3.21, lambda ghz: ghz >= 3.21,
                                     3.9, 2.0, 0.25, 0.05) <= 3.26
    assert 5.68 <= divider.find_edge(lambda ghz: ghz <= 5.73, lambda ghz: ghz <= 5.73,
                                     3.9, 10.0, 0.25, 0.05) <= 5.73


def test_a_hole_in_the_range_is_the_edge():
    def low(ghz):
        return not 2.6 < ghz < 2.8

    def high(ghz):
        return not 6.0 < ghz < 6.2
    assert 2.8 <= divider.find_edge(low, low, 3.9, 2.0, 0.25, 0.05) <= 2.85
    assert 5.95 <= divider.find_edge(high, high, 3.9, 10.0, 0.25, 0.05) <= 6.0


def test_the_bisection_stays_between_the_scan_points():
    asked = []

    def full(ghz):
        asked.append(ghz)
        return ghz >= 3.0
    assert 3.0 <= divider.find_edge(lambda ghz: ghz >= 3.3, full, 3.9, 2.0, 0.25, 0.05) <= 3.425
    assert asked and all(3.1875 < ghz < 3.425 for ghz in asked)


def test_every_passing_scan_gives_the_limit():
    def never(ghz):
        raise AssertionError("no bisection once every scan point passes")
    assert divider.find_edge(lambda ghz: True, never, 3.9, 2.0, 0.25, 0.05) == 2.0
    assert divider.find_edge(lambda ghz: True, never, 3.9, 10.0, 0.25, 0.05) == 10.0


def test_the_scan_never_skips_more_than_its_step():
    for start, limit in ((3.9, 2.0), (3.9, 10.0), (3.9, 3.8), (3.9, 3.65), (3.9, 4.15001)):
        asked = []
        divider.scan(lambda ghz: asked.append(ghz) is None, start, limit, 0.25)
        gaps = np.abs(np.diff([start] + asked))
        assert asked[-1] == limit
        assert np.all(gaps <= 0.25 + 1e-12) and np.all(gaps > 0)
        assert np.all(np.diff([start] + asked) * (limit - start) > 0)


def test_the_scan_stops_at_the_first_miss():
    asked = []

    def passes(ghz):
        asked.append(ghz)
        return ghz > 3.0
    assert divider.scan(passes, 3.9, 2.0, 0.25) == (3.1875, 2.95)
    assert asked[-1] == 2.95


def test_a_check_that_raises_or_is_garbled_fails():
    def broken(ghz):
        raise MeasureError("no wave")
    with pytest.raises(MeasureError):
        divider.find_edge(broken, broken, 3.9, 2.0, 0.25, 0.05)
    with pytest.raises(MeasureError):
        divider.find_edge(lambda ghz: ghz > 3.0, broken, 3.9, 2.0, 0.25, 0.05)
    for garbled in (None, 1, 0.0, "True", np.nan, np.array([True, True])):
        with pytest.raises(MeasureError):
            divider.scan(lambda ghz: garbled, 3.9, 2.0, 0.25)
        with pytest.raises(MeasureError):
            divider.bisect_edge(lambda ghz: garbled, 3.9, 3.0, 0.05)


def test_a_scan_needs_a_step_and_a_span():
    with pytest.raises(MeasureError):
        divider.scan_points(3.9, 2.0, 0)
    with pytest.raises(MeasureError):
        divider.scan_points(3.9, 3.9, 0.25)
    with pytest.raises(MeasureError):
        divider.bisect_edge(lambda ghz: True, 3.9, 3.0, 0)


# STEPPED RUN

def test_stepped_segments_and_windows_known_answer():
    segments, windows, end = divider.stepped([2.0, 2.5])
    assert segments == [(3.9, 4), (2.0, 6), (2.5, 6)]
    assert windows[2.0] == pytest.approx(4 / 3.9e9 + 2 * 0.5e-9)
    assert windows[2.5] == pytest.approx(4 / 3.9e9 + 6 * 0.5e-9 + 2 * 0.4e-9)
    assert end == pytest.approx(4 / 3.9e9 + 6 * 0.5e-9 + 6 * 0.4e-9)


def test_stepped_drive_keeps_the_pulse_edges():
    times, values = divider.corners([(2.0, 1), (4.0, 1)], 0.5)
    assert times == pytest.approx(np.array([0, 0.15, 0.25, 0.4, 0.5, 0.575, 0.625, 0.7, 0.75]) * 1e-9)
    assert list(values) == [0, 0.5, 0.5, 0, 0, 0.5, 0.5, 0, 0]
    with pytest.raises(MeasureError):
        divider.corners([(0.0, 4)], 0.5)


def test_each_step_of_a_stepped_run_is_checked_alone():
    points = [3.0, 2.5]
    segments, windows, end = divider.stepped(points)
    time = np.linspace(0, end + 0.1e-9, 40001)
    # half-rate square that drops one edge in the 2.5 GHz segment
    cycles = np.interp(time, np.cumsum([0] + [n / (g * 1e9) for g, n in segments]),
                       np.cumsum([0] + [n for _, n in segments]))
    value = np.where(((cycles - 0.8) / 2) % 1 < 0.5, 0.15, -0.15)
    assert divider.divides_by_two(time, value, 1 / 3.0e9, windows[3.0], 4)
    assert divider.divides_by_two(time, value, 1 / 2.5e9, windows[2.5], 4)
    value[(cycles > 12.5) & (cycles < 14.5)] = -0.15
    assert divider.divides_by_two(time, value, 1 / 3.0e9, windows[3.0], 4)
    assert not divider.divides_by_two(time, value, 1 / 2.5e9, windows[2.5], 4)


def test_edges_from_the_bench_checks(monkeypatch):
    def rule(ghz):
        return 3.3 <= ghz <= 5.8
    monkeypatch.setattr(divider, "div2_passes", lambda ghz, vdd, vring, record: rule(ghz))
    monkeypatch.setattr(divider, "div2_scan", lambda name, points, vdd, vring, record: rule)
    f_low, f_high = divider.div2_edges(0.7, 0.44, [], True)
    assert 3.3 <= f_low <= 3.35 and 5.75 <= f_high <= 5.8


def test_the_scans_end_a_tenth_past_the_rows_bounds(monkeypatch):
    asked = []

    def scan(name, points, vdd, vring, record):
        asked.append(points)
        return lambda ghz: True
    monkeypatch.setattr(divider, "div2_scan", scan)
    assert divider.div2_edges(0.7, 0.44, [], True) == (3.15, 6.05)
    assert divider.FLOOR_GHZ == 3.15 and divider.CEILING_GHZ == 6.05
    low, high = asked
    assert low == pytest.approx([3.65, 3.4, 3.15]) and len(high) == 9 and high[-1] == 6.05


def test_no_division_at_the_start_gives_an_empty_range(monkeypatch):
    def scan(name, points, vdd, vring, record):
        raise AssertionError("no scan without division at the start")
    monkeypatch.setattr(divider, "div2_passes", lambda ghz, vdd, vring, record: True)
    monkeypatch.setattr(divider, "div2_scan", scan)
    assert divider.div2_edges(0.7, 0.44, [], False) == (divider.START_GHZ, divider.START_GHZ)
    for garbled in (1, "True", np.nan):
        with pytest.raises(MeasureError):
            divider.div2_edges(0.7, 0.44, [], garbled)


def test_the_edges_make_their_own_start_check_without_a_chain_run(monkeypatch):
    asked = []

    def full(ghz, vdd, vring, record):
        asked.append(ghz)
        return False
    monkeypatch.setattr(divider, "div2_passes", full)
    assert divider.div2_edges(0.7, 0.44, []) == (divider.START_GHZ, divider.START_GHZ)
    assert asked == [divider.START_GHZ]


# CHAIN RUN

def test_chain_steps_known_answer():
    segments, windows, end = divider.chain_steps([3.5, 1.0])
    assert segments == [(3.9, 24), (3.5, 20), (1.0, 20)]
    assert windows[3.9] == pytest.approx((4 / 3.9e9, 18 / 3.9e9))
    assert windows[3.5] == pytest.approx((24 / 3.9e9 + 2 / 3.5e9, 18 / 3.5e9))
    stop = 24 / 3.9e9 + 20 / 3.5e9 + 20e-9
    assert windows[1.0] == pytest.approx((stop - 18e-9, 18e-9))
    assert windows[0.0] == pytest.approx((stop + 0.3e-9 + 4 / 3.9e9, 6e-9))
    assert end == pytest.approx(windows[0.0][0] + 6e-9 + 1 / 3.9e9)
    with pytest.raises(MeasureError):
        divider.chain_steps([3.5, 0.0])
    with pytest.raises(MeasureError):
        divider.chain_steps([3.9])


def test_a_held_drive_rises_once_more_and_stays_high():
    times, values = divider.corners([(2.0, 1)], 0.5, hold=True)
    assert times == pytest.approx(np.array([0, 0.15, 0.25, 0.4, 0.5, 0.65]) * 1e-9)
    assert list(values) == [0, 0.5, 0.5, 0, 0, 0.5]


def chain_waves(free_running=False, step=0.5e-12):
    """Waves of an ideal chain in the chain run: DIV2 at half the input rate and fb_clk toggling every
    8 input cycles, going on at 4 GHz once the clock stops when free-running."""
    segments, windows, end = divider.chain_steps(sorted((g for g in divider.LOW_RATE_GHZ if g > 0), reverse=True))
    bounds = np.cumsum([0] + [n / (g * 1e9) for g, n in segments])
    counts = np.cumsum([0] + [n for _, n in segments])
    time = np.arange(0, end + step, step)
    cycles = np.interp(time, bounds, counts) + 0.4
    if free_running:
        cycles = cycles + np.clip(time - bounds[-1], 0, None) / 0.25e-9
    outp = np.where((cycles / 2) % 1 < 0.5, 0.6, 0.3)
    fb = np.where((cycles / 16) % 1 < 0.5, 0.7, 0.0)
    return time, (outp, 0.9 - outp, fb), -2e-4


def test_chain_rates_known_answer(monkeypatch):
    monkeypatch.setattr(divider, "simulate", lambda *args, **kwargs: chain_waves())
    record = []
    rates, divides = divider.chain_rates(0.7, 0.44, record)
    assert divides and record == [(3.9, True, "20 cycles from the operating point in the chain run")]
    assert sorted(rates) == [0.0, 1.0, 2.0, 3.0, 3.5, 3.9]
    for ghz in (1.0, 2.0, 3.0, 3.5, 3.9):
        assert rates[ghz] == pytest.approx(ghz * 1e9 / 16, rel=1e-3)
    assert rates[0.0] == 0


def test_chain_rates_see_a_free_running_chain_and_a_missed_division(monkeypatch):
    time, (outp, outn, fb), current = chain_waves(free_running=True)
    monkeypatch.setattr(divider, "simulate", lambda *args, **kwargs: (time, (outp, outn, fb), current))
    rates, divides = divider.chain_rates(0.7, 0.44, [])
    assert divides and rates[0.0] == pytest.approx(4e9 / 16, rel=1e-3)
    stuck = np.where(time > 2.5e-9, outp[0], outp)
    monkeypatch.setattr(divider, "simulate", lambda *args, **kwargs: (time, (stuck, 0.9 - stuck, fb), current))
    assert divider.chain_rates(0.7, 0.44, [])[1] is False


def test_chain_rates_refuse_a_short_run(monkeypatch):
    time, waves, current = chain_waves()
    kept = time < 40e-9
    monkeypatch.setattr(divider, "simulate",
                        lambda *args, **kwargs: (time[kept], [wave[kept] for wave in waves], current))
    with pytest.raises(MeasureError):
        divider.chain_rates(0.7, 0.44, [])


# CELLS

def test_decks_run_on_the_merged_cells(monkeypatch, pair_cells):
    runs = []

    def run(name, body, cells=True):
        runs.append((body, cells))
        np.savetxt(pair_cells / "wave.txt", [[0, 0, 0, 0, 0, 0], [1e-9, 0, 1e-9, 0, 1e-9, 0]])
        return "idiv = -2e-4\n"

    monkeypatch.setattr(divider.ngspice, "run", run)
    assert divider.simulate("div2", 1e-9, 4.0, 0.7, 0.44, chain=False)[2] == pytest.approx(-2e-4)
    body, with_cells = runs[0]
    included = Path(body.splitlines()[0].split()[1])
    assert not with_cells and "Na a b 0 0 nmos_lvt nfin=1 m=2" in included.read_text()


# RING SWING

def test_ring_level_known_answer():
    log = "Circuit: ring_supply\nring_supply = 3.600750e-01\n"
    assert divider.ring_level(log, 0.665) == pytest.approx(0.36008, abs=1e-5)


def test_ring_level_refuses_a_missing_repeated_garbled_or_stray_level():
    for log in ("", "ring_supply = 0.36\nring_supply = 0.37\n", "ring_supply = v(vring)\n",
                "ring_supply = nan\n", "ring_supply = 0.05\n", "ring_supply = 0.71\n"):
        with pytest.raises(MeasureError):
            divider.ring_level(log, 0.7)


def test_ring_deck_holds_every_node_at_one_level_with_band_15_and_mid_trim():
    lines = divider.ring_deck().splitlines()
    assert [line for line in lines if line.startswith("Vtie")] == [f"Vtie{k} n{k} n0 0" for k in range(1, 8)]
    band = next(line for line in lines if line.startswith("Xband")).split()
    assert band[9:13] == ["high"] * 4
    trim = next(line for line in lines if line.startswith("Xtrim")).split()
    assert trim[1:32] == ["0"] * 15 + ["high"] * 16 and trim[32:37] == ["0"] * 5
    assert trim[37] == "vring" and "Vctl vsrc 0 {vdd/2}" in lines
    assert 'echo "ring_supply = $&v(vring)"' in lines


def test_ring_supply_runs_on_the_merged_cells(monkeypatch, tmp_path):
    runs = []

    def run(name, body, cells=True):
        runs.append((name, body, cells))
        return "ring_supply = 0.4354\n"
    monkeypatch.setattr(divider.ngspice, "run", run)
    monkeypatch.setattr(divider.ngspice, "merged_cells", lambda: tmp_path / "cells_merged.spice")
    assert divider.ring_supply(0.7) == pytest.approx(0.4354)
    name, body, cells = runs[0]
    assert not cells and body.splitlines()[0] == f".include {tmp_path / 'cells_merged.spice'}"


def test_the_taps_swing_to_the_ring_supply_and_not_to_vdd():
    lines = divider.deck(4.0, 0.665, 0.36, 1e-9, chain=False).splitlines()
    assert "Vdd vdd 0 0.665" in lines
    assert next(line for line in lines if line.startswith("Vr0")).startswith("Vr0 r0 0 PULSE(0 0.36 0 ")
    assert next(line for line in lines if line.startswith("Vr4")).startswith("Vr4 r4 0 PULSE(0.36 0 0 ")
    lines = divider.deck(4.0, 0.665, 0.36, 1e-9, chain=True, segments=[(3.9, 2)], hold=True).splitlines()
    high = [float(word) for word in next(line for line in lines if line.startswith("Vr0"))[13:-1].split()[1::2]]
    low = [float(word) for word in next(line for line in lines if line.startswith("Vr4"))[13:-1].split()[1::2]]
    assert max(high) == max(low) == 0.36 and min(high) == min(low) == 0.0
    assert high[1] == 0.36 and low[1] == 0.0 and high[-1] == 0.36


# SPLIT-LOAD SWEEP

def test_the_sweep_takes_r_at_either_end_or_the_corners_own(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("div2_sweep", Path(divider.__file__).with_name("div2_sweep.py"))
    sweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sweep)
    environment, seen = {}, []
    monkeypatch.setattr(sweep.os, "environ", environment)
    monkeypatch.setattr(sweep.divider, "ring_supply", lambda vdd: 0.36 if vdd == 0.665 else 0.44)

    def edges(vdd, vring, record, **options):
        seen.append((environment["SIGNOFF_RSCALE"], environment["SIGNOFF_CSCALE"], vring))
        return 2.0, 10.0
    monkeypatch.setattr(sweep.divider, "div2_edges", edges)
    monkeypatch.setattr(sweep.divider, "div2_swing", lambda ghz, vdd, vring, record: (0.3, None, 0.0))
    for rscale, wanted in ((0.8, "0.8"), (1.2, "1.2"), (None, "1.2")):
        seen.clear()
        options = argparse.Namespace(out=tmp_path, cwire=0.15e-15, ceiling=10.0, rscale=rscale)
        rows = sweep.sweep_corner("ss 125 C", sweep.CORNERS["ss 125 C"], options, [])
        assert len(rows) == len(sweep.RATIOS) and seen == [(wanted, "1.2", 0.36)] * len(sweep.RATIOS)
    options.rscale = 0.8
    sweep.sweep_corner("tt 25 C", sweep.CORNERS["tt 25 C"], options, [])
    assert seen[-1] == ("0.8", "1.0", 0.44)
