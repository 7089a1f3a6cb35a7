import re
import subprocess

import numpy as np
import pytest

from kobring import model

PERIOD = model.REF_PERIOD


def reference(count=40):
    return model.FIRST_REF + PERIOD * np.arange(count)


# PHASE ERROR

def test_phase_error_of_late_and_early_feedback():
    ref = reference()
    assert model.phase_errors(ref, ref + 7e-12) == pytest.approx(np.full(ref.size, 7e-12), abs=1e-16)
    assert model.phase_errors(ref, ref - 3e-12) == pytest.approx(np.full(ref.size, -3e-12), abs=1e-16)


def test_phase_error_takes_the_nearest_edge():
    ref = reference(5)
    feedback = ref + np.array([1e-12, 1.9e-9, -1.9e-9, 2.1e-9, 0])
    errors = model.phase_errors(ref, np.sort(feedback))
    assert errors[0] == pytest.approx(1e-12)
    assert errors[4] == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("feedback", [np.array([1e-9]), np.array([3e-9, 1e-9, 5e-9]),
                                      np.array([1e-9, np.nan, 9e-9]), np.array([[1e-9, 2e-9]])])
def test_phase_error_refuses_garbled_edges(feedback):
    with pytest.raises(model.ModelError):
        model.phase_errors(reference(), feedback)


# SLIPS

def drifting(percent, count=400):
    """fb_clk edges of a ring percent off target, aligned with ref_clk at the start."""
    period = PERIOD / (1 + percent / 100)
    return model.FIRST_REF + period * np.arange(int(count * (1 + abs(percent) / 100)) + 5)


@pytest.mark.parametrize("percent", [2.0, -2.0])
def test_slips_every_fifty_cycles_at_two_percent_either_way(percent):
    ref = reference(400)
    slips = model.slip_times(ref, drifting(percent), model.FIRST_REF)
    cycles = (np.array(slips) - model.FIRST_REF) / PERIOD
    expected = 50  # fb_clk gains or loses 0.02 of its cycles a reference cycle
    assert len(slips) >= 6
    assert cycles[0] == pytest.approx(expected, abs=1)
    assert np.diff(cycles) == pytest.approx(np.full(len(slips) - 1, expected), abs=1)


def test_slips_of_a_five_percent_ring_come_faster_than_of_two():
    ref = reference(400)
    fast = model.slip_times(ref, drifting(5), model.FIRST_REF)
    slow = model.slip_times(ref, drifting(2), model.FIRST_REF)
    assert len(fast) > 2 * len(slow)


def test_no_slip_when_aligned_and_start_counts():
    ref = reference(200)
    assert model.slip_times(ref, ref + 2e-12, model.FIRST_REF) == []
    later = model.slip_times(ref, drifting(2, 200), model.FIRST_REF + 100 * PERIOD)
    assert (later[0] - model.FIRST_REF) / PERIOD == pytest.approx(150, abs=1)
    with pytest.raises(model.ModelError):
        model.slip_times(ref, ref, 1.0)


# BEYOND THE WINDOW

def test_beyond_window_above_and_below_in_both_orders():
    time = np.arange(0, 100e-9, 1e-9)
    vctrl = np.full(time.size, 0.35)
    vctrl[10:20] = 0.5   # 10 ns above
    vctrl[50:75] = 0.2   # 25 ns below
    assert model.beyond_window(time, vctrl, 0.455, 0.245) == (pytest.approx(25e-9), -1)
    assert model.beyond_window(time, 0.7 - vctrl, 0.455, 0.245) == (pytest.approx(25e-9), 1)
    swapped = vctrl.copy()
    swapped[10:20], swapped[50:75] = 0.2, 0.5
    assert model.beyond_window(time, swapped, 0.455, 0.245) == (pytest.approx(25e-9), 1)


def test_beyond_window_counts_a_stretch_to_the_end():
    time = np.arange(0, 10e-9, 1e-9)
    vctrl = np.where(time >= 6e-9, 0.5, 0.35)
    assert model.beyond_window(time, vctrl, 0.455, 0.245)[0] == pytest.approx(3e-9)
    assert model.beyond_window(time, np.full(10, 0.35), 0.455, 0.245) == (0.0, 0)


@pytest.mark.parametrize("time, vctrl, high, low", [
    (np.array([0, 1e-9]), np.array([0.3]), 0.455, 0.245),
    (np.array([0, 2e-9, 1e-9]), np.array([0.3, 0.3, 0.3]), 0.455, 0.245),
    (np.array([0, 1e-9]), np.array([0.3, np.nan]), 0.455, 0.245),
    (np.array([0, 1e-9]), np.array([0.3, 0.3]), 0.245, 0.455)])
def test_beyond_window_refuses_garbled_input(time, vctrl, high, low):
    with pytest.raises(model.ModelError):
        model.beyond_window(time, vctrl, high, low)


# TRACKER STEP

def test_step_excursion_against_the_error_before():
    ref = reference(20)
    errors = np.full(20, 2e-12)
    errors[11:14] = [6e-12, 9e-12, 5e-12]
    errors[16] = -10e-12
    found = model.step_excursions(ref, errors, [ref[10] + 1e-9, ref[15] + 1e-9], 3 * PERIOD)
    assert found == pytest.approx([7e-12, 12e-12])


def test_step_excursion_refuses_a_step_outside_the_run():
    ref = reference(20)
    with pytest.raises(model.ModelError):
        model.step_excursions(ref, np.zeros(20), [ref[0] - 1e-9], PERIOD)
    with pytest.raises(model.ModelError):
        model.step_excursions(ref, np.zeros(19), [ref[5]], PERIOD)


# EVENT LISTINGS

LISTING = """
**** Results Data ****

Time or Step
locked


0.000000000e+00    0s
1.010203234e-10    1s
4.572001000e-06    0s



**** Messages ****
"""


def test_event_listing(tmp_path):
    path = tmp_path / "edges_locked.txt"
    path.write_text(LISTING)
    times, levels = model.read_events(path)
    assert list(levels) == [0, 1, 0]
    assert times[2] == pytest.approx(4.572001e-6)
    assert model.field_value([(times, levels)], 1e-6) == 1
    assert model.field_value([(times, levels), (np.array([0.0]), np.array([1]))], 5e-6) == 2


@pytest.mark.parametrize("text", [LISTING.replace("4.572001000e-06    0s", "4.572001000e-06    Us"),
                                  LISTING.replace("1.010203234e-10    1s", "1.010203234e-10    1s 0s"),
                                  "\n**** Results Data ****\n"])
def test_event_listing_refuses_garbled_rows(tmp_path, text):
    path = tmp_path / "edges_locked.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_events(path)
    with pytest.raises(model.ModelError):
        model.read_events(tmp_path / "missing.txt")


# REGISTER WRITES

def test_write_is_seen_at_exactly_one_ref_edge():
    case = model.Case(writes=[(1.001e-6, "trim", 300 | 0x400)])
    rows = [line.split() for line in model.source_lines(case).splitlines()]
    times = [float(row[0]) for row in rows]
    we = [row[2] for row in rows]
    high = [(start, end) for start, end, level in zip(times, times[1:] + [1.0], we) if level == "1s"]
    assert len(high) == 1
    edges = model.FIRST_REF + PERIOD * np.arange(400)
    assert np.sum((edges > high[0][0]) & (edges < high[0][1])) == 1
    row = rows[times.index(high[0][0])]
    data = sum(int(bit[0]) << k for k, bit in enumerate(row[6:22]))
    address = sum(int(bit[0]) << k for k, bit in enumerate(row[3:6]))
    assert (address, data) == (3, 300 | 0x400)
    with pytest.raises(model.ModelError):
        model.source_lines(model.Case(writes=[(1e-6, "nothing", 1)]))


def test_mode_start_writes_stop_then_start():
    writes = model.mode_writes(0)
    assert [value & 4 for _, _, value in writes] == [0, 4]
    assert all(value & 3 == 0 for _, _, value in writes)
    assert model.mode_writes(2) == []
    assert model.start_time(model.Case(writes=writes)) == pytest.approx(model.ref_edge_after(writes[1][0]))


# RING OPERATING POINTS

BANDS = [5.0e9] * 16


def ring_fit(k1=1.2, k2=0.0, bands=BANDS, scale=(1.02, 1.0, 0.98), rows=None):
    """A fit whose bands 0, 8 and 15 all drift by scale, unless rows gives each its own."""
    return {"corner": {"vdd": 0.7, "temp": 25},
            "ring": {"band_hz": list(bands), "temps": [-40, 25, 125], "scale": list(scale),
                     "k1": [k1] * 3, "k2": [k2] * 3, "trim_lsb_up": 2.5e-4, "trim_lsb_down": 2.5e-4,
                     "reference_band": 8, "scale_bands": [0, 8, 15],
                     "band_scales": rows if rows is not None else [list(scale)] * 3},
            "window": {"hi_rise": 0.46, "hi_fall": 0.45, "lo_fall": 0.24, "lo_rise": 0.25}}


def test_lock_point_of_a_linear_and_a_bent_curve():
    assert model.lock_point(ring_fit(bands=[4.0e9] * 16), 3, 2) == pytest.approx(0.35 + 0.25 / 1.2)
    fit = ring_fit(k2=-0.5, bands=[4.8e9] * 16)
    vctrl = model.lock_point(fit, 0, 2)
    curve, _, _ = model.ring_curve(fit)
    assert 4.8e9 * curve(vctrl) == pytest.approx(5.0e9)
    assert 0.35 < vctrl < 0.40


def test_lock_point_follows_the_temperature_scale_and_the_offset():
    fit = ring_fit()
    assert model.lock_point(fit, 0, 2, temp=125) == pytest.approx(0.35 + (1 / 0.98 - 1) / 1.2)
    assert model.lock_point(fit, 0, 2, temp=-40) == pytest.approx(0.35 + (1 / 1.02 - 1) / 1.2)
    fit["corner"]["temp"] = 125
    assert model.lock_point(fit, 0, 2) == pytest.approx(0.35 + (1 / 0.98 - 1) / 1.2)
    slow = model.lock_point(ring_fit(), 0, 2, offset_pct=-5.0)
    assert slow == pytest.approx(0.35 + (1 / 0.95 - 1) / 1.2)


def test_detune_to_a_point_above_slows_the_ring_and_below_speeds_it():
    fit = ring_fit()
    assert model.detune_to(fit, 0, 2, 0.49) == pytest.approx(100 * (1 / (1 + 1.2 * 0.14) - 1))
    assert model.detune_to(fit, 0, 2, 0.21) == pytest.approx(100 * (1 / (1 - 1.2 * 0.14) - 1))
    # on top of an offset, the two together land on the same point
    both = model.detune_to(fit, 0, 2, 0.49, offset_pct=-4.0)
    assert 0.96 * (1 + both / 100) == pytest.approx(1 / (1 + 1.2 * 0.14))
    assert model.lock_point(fit, 0, 2, offset_pct=100 * (0.96 * (1 + both / 100) - 1)) == pytest.approx(0.49)


@pytest.mark.parametrize("change", ["nan_gain", "no_gain", "bad_temps", "no_band", "zero_band", "outside"])
def test_operating_points_refuse_a_fit_they_cannot_use(change):
    fit, band, vctrl = ring_fit(), 0, 0.49
    if change == "nan_gain":
        fit["ring"]["k1"] = [float("nan")] * 3
    elif change == "no_gain":
        del fit["ring"]["k1"]
    elif change == "bad_temps":
        fit["ring"]["temps"] = [25]
    elif change == "no_band":
        band = 16
    elif change == "zero_band":
        fit["ring"]["band_hz"][0] = 0.0
    else:
        vctrl = 0.75
    with pytest.raises(model.ModelError):
        model.detune_to(fit, band, 2, vctrl)


def test_lock_point_takes_the_band_s_own_drift():
    fit = ring_fit(rows=[[1.0, 1.0, 1.0], [1.0, 1.0, 1.0], [1.065, 1.0, 0.9]])
    assert model.lock_point(fit, 15, 2, temp=125) == pytest.approx(0.35 + (1 / 0.9 - 1) / 1.2)
    assert model.lock_point(fit, 8, 2, temp=125) == pytest.approx(0.35)
    # band 12 lies four sevenths of the way from band 8 to band 15
    assert model.lock_point(fit, 12, 2, temp=125) == pytest.approx(0.35 + (1 / (1 - 0.4 / 7) - 1) / 1.2)


# A ring whose band 15 runs 1.065 times its 25 C frequency at -40 C and 0.9 times at 125 C, on a line
STEEP = [1.065, 1.0, 0.9]


def test_worst_drift_is_the_steepest_band_at_its_slowest_in_either_sense():
    # the scale falls 0.001 a degree, 1.65 degrees a us, and the rate is largest where the ring is slowest
    rate, band, temp = model.worst_drift(ring_fit(rows=[[1.0] * 3, [1.0] * 3, STEEP]))
    assert (rate, band, temp) == (pytest.approx(0.001 / 0.9 * 1.65e6), 15, pytest.approx(125))
    # band 0 rising 0.001 a degree is slowest at -40 C, and the first rate of the scan lies half a degree above
    rate, band, temp = model.worst_drift(ring_fit(rows=[[0.935, 1.0, 1.1], [1.0] * 3, [1.0] * 3]))
    assert (rate, band, temp) == (pytest.approx(0.001 / 0.935 * 1.65e6, rel=1e-3), 0, pytest.approx(-39.5))
    # half as fast on a ramp twice as long
    assert model.worst_drift(ring_fit(rows=[[1.0] * 3, [1.0] * 3, STEEP]), leg=200e-6)[0] == \
        pytest.approx(0.001 / 0.9 * 0.825e6)


def test_ramp_plan_known_answers_from_either_end():
    fit = ring_fit(rows=[[1.0] * 3, [1.0] * 3, STEEP])
    rate = 0.001 / 0.9 * 1.65e6
    cold = model.ramp_plan(fit, 2, model.COLD)
    assert (cold["start"], cold["end"], cold["rate_ppm_us"]) == (-40, 125, pytest.approx(rate))
    # band 15 slows by its own 0.9 / 1.065 and the added drift makes the leg's change the worst drift
    added = (1 - rate * 1e-4) / (0.9 / 1.065)
    lead = 1 / (0.9 * (1 + 1.2 * 0.14)) / added
    assert cold["drift_pct"][15] == pytest.approx(100 * (added - 1))
    assert cold["pre_pct"][15] == pytest.approx(100 * (lead - 1))
    assert cold["pre_pct"][15] < 0 and cold["drift_pct"][15] < 0
    assert model.lock_point(fit, 15, 2, temp=125, offset_pct=100 * (lead * added - 1)) == pytest.approx(0.49)
    # band 8 has no drift of its own, and from its lock point the worst drift takes it past 0.49 V already, so
    # it gets no lead and the worst drift whole
    assert cold["pre_pct"][8] == 0.0
    assert cold["drift_pct"][8] == pytest.approx(-100 * rate * 1e-4)
    # from 125 C band 15 speeds up by its own drift alone, so the lead takes vctrl the rest of the way to 0.21 V
    hot = model.ramp_plan(fit, 2, model.HOT)
    assert (hot["start"], hot["end"]) == (125, -40)
    assert hot["drift_pct"][15] == pytest.approx(0.0, abs=1e-9)
    assert hot["pre_pct"][15] == pytest.approx(100 * ((1 / 1.065) / (1 - 1.2 * 0.14) - 1))
    assert model.lock_point(fit, 15, 2, temp=-40, offset_pct=hot["pre_pct"][15]) == pytest.approx(0.21)


@pytest.mark.parametrize("start", [model.COLD, model.HOT])
def test_ramp_plan_with_a_gain_that_falls_as_the_ring_heats(start):
    fit = ring_fit(k2=-0.6, bands=[5.0e9 * 0.99 ** band for band in range(16)],
                   rows=[[1.01, 1.0, 0.99], [1.02, 1.0, 0.97], [1.065, 1.0, 0.9]])
    fit["ring"]["k1"] = [1.6, 1.3, 1.0]
    plan = model.ramp_plan(fit, 2, start)
    end, toward = plan["end"], (1 if start == model.COLD else -1)
    far, inside = (0.49, 0.44) if start == model.COLD else (0.21, 0.26)
    target = 1 - toward * plan["rate_ppm_us"] * 1e-4
    checked = []
    for band in range(16):
        lock = model.lock_point(fit, band, 2, temp=start)
        if not 0.24 < lock < 0.46:
            continue
        checked.append(band)
        lead, drift = plan["pre_pct"][band], plan["drift_pct"][band]
        point = model.lock_point(fit, band, 2, temp=start, offset_pct=lead)
        # the lead stays inside and toward the far edge, and the ring changes by the worst drift at its point
        assert (point - inside) * toward <= 1e-9 and (point - lock) * toward >= -1e-9
        start_curve, start_scale, _ = model.ring_curve(fit, start, band)
        end_curve, end_scale, _ = model.ring_curve(fit, end, band)
        change = end_scale * end_curve(point) * (1 + drift / 100) / (start_scale * start_curve(point))
        assert change == pytest.approx(target)
        # without trim steps the ramp ends DRIFT_BEYOND past the edge, or further when the lead was nil
        final = model.lock_point(fit, band, 2, temp=end, offset_pct=100 * ((1 + lead / 100) * (1 + drift / 100) - 1))
        assert (final - far) * toward >= -1e-9
        if lead != 0.0 and (point - inside) * toward < -1e-9:
            assert final == pytest.approx(far)
    assert len(checked) >= 4


def test_ramp_plan_refuses_a_start_that_is_no_end():
    with pytest.raises(model.ModelError):
        model.ramp_plan(ring_fit(), 2, 25)


PLAN = {"lead": (6e-6, 12e-6), "temps": (-40, 125), "pre_pct": [-1.0 * band for band in range(16)],
        "drift_pct": [-0.5 * band for band in range(16)]}


def test_ramp_detune_follows_the_band_the_lead_and_the_temperature_in_ngspice(tmp_path):
    deck = (f"ramp detune\nvband band_v 0 3.5\nvtemp temp 0 42.5\n{model.ramp_detune_line(PLAN)}\n"
            "rdetune detune 0 1\n.control\ntran 0.1u 20u\nmeas tran early find v(detune) at=3u\n"
            "meas tran halfway find v(detune) at=9u\nmeas tran late find v(detune) at=20u\n.endc\n.end\n")
    (tmp_path / "detune.sp").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "detune.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(early|halfway|late)\s*=\s*(\S+)", ran.stdout, re.M))
    assert sorted(found) == ["early", "halfway", "late"], ran.stdout + ran.stderr
    # band 3.5 reads -3.5 % of lead and -1.75 % of drift; 42.5 C is halfway from -40 to 125 C
    assert float(found["early"]) == pytest.approx(0.5 * -0.0175, abs=1e-7)
    assert float(found["halfway"]) == pytest.approx((1 - 0.5 * 0.035) * (1 - 0.5 * 0.0175) - 1, abs=1e-7)
    assert float(found["late"]) == pytest.approx((1 - 0.035) * (1 - 0.5 * 0.0175) - 1, abs=1e-7)


@pytest.mark.parametrize("change", ["no_lead", "short", "nan", "falling_lead", "one_temperature"])
def test_ramp_detune_refuses_a_plan_it_cannot_follow(change):
    plan = dict(PLAN)
    if change == "no_lead":
        del plan["lead"]
    elif change == "short":
        plan["pre_pct"] = plan["pre_pct"][:15]
    elif change == "nan":
        plan["drift_pct"] = plan["drift_pct"][:15] + [float("nan")]
    elif change == "falling_lead":
        plan["lead"] = (12e-6, 6e-6)
    else:
        plan["temps"] = (125, 125)
    with pytest.raises(model.ModelError):
        model.ramp_detune_line(plan)


# BURSTS

def burst_errors(ref, bumps):
    """1 ps everywhere, with (start, end, ps) stretches of another error."""
    errors = np.full(ref.size, 1e-12)
    for start, end, ps in bumps:
        errors[(ref >= start) & (ref < end)] = ps * 1e-12
    return errors


def test_bursts_group_close_steps_and_measure_from_the_error_before():
    ref = reference(3000)
    # steps at 1 and 1.5 us form one burst, whose window ends 2 us after 1.5 us; 5 us is a burst of its own
    errors = burst_errors(ref, [(1.2e-6, 1.6e-6, 9.0), (3.6e-6, 3.7e-6, 30.0), (5.1e-6, 5.2e-6, -3.0)])
    found = model.bursts(ref, errors, [1.0e-6, 1.5e-6, 5.0e-6])
    assert [(first, steps) for first, steps, _ in found] == [(pytest.approx(1.0e-6), 2), (pytest.approx(5.0e-6), 1)]
    # 9 ps against 1 ps before the first step, and |-3 - 1| ps; the 30 ps at 3.6 us lies outside both windows
    assert [excursion for _, _, excursion in found] == [pytest.approx(8e-12), pytest.approx(4e-12)]


def test_a_burst_ends_where_the_next_begins():
    ref = reference(3000)
    errors = burst_errors(ref, [(3.6e-6, 3.7e-6, 30.0)])
    # 2 us apart is two bursts, so the first one's window stops at 3.5 us and the second starts from 1 ps
    found = model.bursts(ref, errors, [1.5e-6, 3.5e-6])
    assert [steps for _, steps, _ in found] == [1, 1]
    assert [excursion for _, _, excursion in found] == [pytest.approx(0.0), pytest.approx(29e-12)]
    # 1.99 us apart is one burst
    assert [steps for _, steps, _ in model.bursts(ref, errors, [1.51e-6, 3.5e-6])] == [2]


@pytest.mark.parametrize("errors, steps", [
    (np.full(3000, 1e-12), []),
    (np.full(3000, 1e-12), [2e-6, 1e-6]),
    (np.full(3000, 1e-12), [1e-6, float("nan")]),
    (np.full(2999, 1e-12), [1e-6]),
    (np.concatenate([np.full(2999, 1e-12), [np.nan]]), [1e-6]),
    (np.full(3000, 1e-12), [model.FIRST_REF - 1e-9]),
    (np.full(3000, 1e-12), [model.FIRST_REF + 2999 * PERIOD]),
])
def test_bursts_refuse_garbled_input(errors, steps):
    with pytest.raises(model.ModelError):
        model.bursts(reference(3000), errors, steps)


# RAMP VERDICT

class RampStub:
    """A ramp result with one trim step, locked from 1 us on."""

    def __init__(self, vctrl_high_for=0.0, limit_at=None, lose_lock_at=None):
        self.fit = {"window": {"hi_rise": 0.455, "hi_fall": 0.45, "lo_fall": 0.245, "lo_rise": 0.25}}
        self.case = model.Case(stop=20e-6)
        self.time = np.arange(0, 20e-6, 10e-9)
        self.vctrl = np.where((self.time >= 10e-6) & (self.time < 10e-6 + vctrl_high_for), 0.47, 0.35)
        self.fields = {"locked": ([0, 1e-6], [0, 1]), "lol": ([0], [0]), "trim_limit": ([0], [0]),
                       "trim": ([0, 12e-6], [512, 513])}
        if lose_lock_at:
            self.fields["locked"] = ([0, 1e-6, lose_lock_at], [0, 1, 0])
            self.fields["lol"] = ([0, lose_lock_at], [0, 1])
        if limit_at:
            self.fields["trim_limit"] = ([0, limit_at], [0, 1])
        self.ref = model.FIRST_REF + PERIOD * np.arange(5000)
        self.error = np.where((self.ref > 12e-6) & (self.ref < 12.03e-6), 6e-12, 1e-12)

    def changes(self, name):
        times, values = self.fields[name]
        return np.array(times, float), np.array(values)

    def at(self, name, time):
        times, values = self.changes(name)
        return int(values[np.searchsorted(times, time, side="right") - 1])

    def errors(self):
        return self.ref, self.error

    def vctrl_at(self, time):
        return float(np.interp(time, self.time, self.vctrl))


def test_ramp_passes_and_measures_the_step():
    locked, step, burst, beyond = model.judge_ramp(RampStub(), hold=2e-6)
    assert (locked, beyond) == (1, 0.0)
    assert step == pytest.approx(5.0)
    assert burst == pytest.approx(5.0)


def test_ramp_burst_figure_is_the_largest_burst_in_both_orders():
    for bumps in ([(4e-6, 4.1e-6, 9.0), (12.2e-6, 12.3e-6, 4.0)], [(4e-6, 4.1e-6, 4.0), (12.2e-6, 12.3e-6, 9.0)]):
        stub = RampStub()
        stub.fields["trim"] = ([0, 3.9e-6, 12.1e-6], [512, 513, 514])
        stub.error = burst_errors(stub.ref, bumps)
        assert model.judge_ramp(stub, hold=2e-6)[2] == pytest.approx(8.0)


@pytest.mark.parametrize("stub", [RampStub(vctrl_high_for=200e-9), RampStub(vctrl_high_for=100e-9, limit_at=10.05e-6),
                                  RampStub(lose_lock_at=15e-6)])
def test_ramp_fails_beyond_two_dwells_on_a_limit_outside_or_on_lost_lock(stub):
    assert model.judge_ramp(stub, hold=2e-6)[0] == 0


def test_tracker_steps_are_single_codes_after_the_hold():
    stub = RampStub()
    stub.fields["trim"] = ([0, 0.5e-6, 1.5e-6, 3e-6, 4e-6, 5e-6, 6e-6], [0, 512, 513, 514, 516, 515, 514])
    assert list(model.tracker_steps(stub, 2e-6)) == pytest.approx([3e-6, 5e-6, 6e-6])
    assert list(model.tracker_steps(stub, 0.0)) == pytest.approx([1.5e-6, 3e-6, 5e-6, 6e-6])


def test_ramp_without_a_tracker_step_has_no_step_figure():
    stub = RampStub()
    stub.fields["trim"] = ([0, 0.5e-6], [0, 512])
    locked, step, burst, _ = model.judge_ramp(stub, hold=2e-6)
    assert locked == 1 and np.isnan(step) and np.isnan(burst)


def test_ramp_allows_a_short_excursion_and_a_limit_inside():
    assert model.judge_ramp(RampStub(vctrl_high_for=100e-9, limit_at=15e-6), hold=2e-6)[0] == 1


def test_result_leaves_out_a_reference_edge_after_the_last_feedback_edge():
    result = model.Result.__new__(model.Result)
    result.ref_edges = reference(10)
    result.fb_edges = reference(9) + 0.3e-12
    ref, errors = result.errors()
    assert ref.size == 8
    assert errors == pytest.approx(np.full(8, 0.3e-12), abs=1e-16)


def test_weighted_sum_drives_its_node_with_binary_weights():
    lines = model.weighted_sum("icp", 5).splitlines()
    sources = [line.split() for line in lines if line.startswith("g")]
    # current flows from the first node through the source into the second, so 0 then icp_v raises icp_v
    assert [words[1:5] for words in sources] == [["0", "icp_v", f"a_icp{k}", "0"] for k in range(5)]
    assert [float(words[5]) for words in sources] == [1, 2, 4, 8, 16]
    assert lines[-1].split()[1:] == ["icp_v", "0", "1"]
