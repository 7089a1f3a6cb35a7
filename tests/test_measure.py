import numpy as np
import pytest

from kobring import measure


def test_crossings_find_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_repeated_time_keeps_the_later_value():
    assert measure.crossings([0, 1, 1, 2], [0, 0.2, 1, 1], 0.5) == pytest.approx([0.5])


def test_frequency_known_answer():
    time = np.linspace(0, 10e-9, 50001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time)
    assert measure.frequency(time, value, 0.35, start=1e-9) == pytest.approx(5e9, rel=1e-4)


def test_frequency_refuses_a_flat_line():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.35)


def test_swing_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.2 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.swing(time, value) == pytest.approx(0.4, rel=1e-3)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_edge_errors_sign_follows_late_feedback():
    reference = np.arange(10) * 4e-9
    errors, counts = measure.edge_errors(reference, reference + 20e-12, 4e-9)
    assert np.all(counts == 1)
    assert errors == pytest.approx(np.full(10, 20e-12))
    errors, _ = measure.edge_errors(reference, reference - 20e-12, 4e-9)
    assert errors == pytest.approx(np.full(10, -20e-12))


def test_edge_errors_count_a_missing_and_a_doubled_edge():
    reference = np.arange(6) * 4e-9
    feedback = np.concatenate([reference[:2], reference[3:], [reference[4] + 1e-9]])
    errors, counts = measure.edge_errors(reference, feedback, 4e-9)
    assert list(counts) == [1, 1, 0, 1, 2, 1]
    assert np.isnan(errors[2]) and np.isnan(errors[4])


def test_lock_verdict():
    counts = np.ones(40, int)
    settled = np.concatenate([np.linspace(20e-12, 3e-12, 20), np.full(20, 1e-12)])
    assert measure.lock_verdict(settled, counts, 20e-12) == 1
    assert measure.lock_verdict(settled * 6, counts, 20e-12) == 0
    ringing = settled.copy()
    ringing[-20:] += np.tile([0, 2.5e-12], 10)
    assert measure.lock_verdict(ringing, counts, 20e-12) == 0
    slipped = counts.copy()
    slipped[3] = 2
    assert measure.lock_verdict(settled, slipped, 20e-12) == 0
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(settled[:10], counts[:10], 20e-12)


def test_worst_picks_either_order_and_refuses_missing():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, key=min) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, key=min) == ("a", 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.worst({})
