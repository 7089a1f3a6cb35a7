import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from kobring.measure import MeasureError  # noqa: E402


# TRIM CODE LINES
def test_trim_lines_mid_code():
    therm, binary = ring.trim_lines(512)
    assert sum(therm) == 16 and therm[:16] == [1] * 16 and binary == [0] * 5


def test_trim_lines_low_bits():
    therm, binary = ring.trim_lines(35)
    assert therm[0] == 1 and sum(therm) == 1 and binary == [1, 1, 0, 0, 0]


def test_trim_lines_refuses_out_of_range():
    with pytest.raises(ValueError):
        ring.trim_lines(1024)


# SEGMENTS
def test_segment_frequencies_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    wave = np.where(time < 2e-9, np.sin(2 * np.pi * 4e9 * time), np.sin(2 * np.pi * 5e9 * time))
    found = ring.segment_frequencies(time, wave, -wave, [2e-9, 4e-9], [1e-9, 1e-9])
    assert found == pytest.approx([4e9, 5e9], rel=2e-3)


def test_segment_frequencies_refuses_a_dead_segment():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        ring.segment_frequencies(time, 0 * time + 0.1, 0 * time, [1e-9, 2e-9], [0.5e-9, 0.5e-9])


def test_plan_holds_vctrl_while_the_band_steps():
    segments = ring.plan(0.7, range(3))
    assert [kind for _, _, kind in segments] == ["start", "mid", "gain", "settle", "high", "high", "high",
                                                 "settle", "low", "low", "low"]
    assert [band for band, _, kind in segments if kind == "high"] == [2, 1, 0]
    assert [band for band, _, kind in segments if kind == "low"] == [0, 1, 2]
    assert {round(v, 4) for _, v, kind in segments if kind == "high"} == {0.455}
    assert {round(v, 4) for _, v, kind in segments if kind == "low"} == {0.245}


def test_plan_changes_one_input_at_a_time():
    segments = ring.plan(0.7)
    for (band, v, _), (next_band, next_v, _) in zip(segments, segments[1:]):
        assert band == next_band or abs(v - next_v) < 1e-9


def test_segment_frequencies_uses_whole_periods_only():
    # an offset sine has half-periods of 133 and 67 ps, so an odd count of them would be biased
    time = np.arange(0, 1e-9, 0.5e-12)
    wave = np.sin(2 * np.pi * 5e9 * time) + 0.5
    found = ring.segment_frequencies(time, wave, 0 * wave, [1e-9], [0.45e-9])
    assert found[0] == pytest.approx(5e9, rel=1e-3)


def test_slow_bands_get_the_longer_gate():
    ends = ring.boundaries([(0, 0.3, "low"), (15, 0.3, "low")], 1e-9)
    assert ends[0] - 1e-9 == pytest.approx(ring.SETTLE + 2 * ring.GATE)
    assert ends[1] - ends[0] == pytest.approx(ring.SETTLE + ring.GATE)


def test_pwl_holds_each_level_to_its_boundary():
    text = ring.pwl([0, 1, 2], [1e-9, 3e-9])
    assert text == "pwl(0 0 1e-09 0 1.02e-09 1 3e-09 1 3.02e-09 2)"


def test_pwl_refuses_a_missing_boundary():
    with pytest.raises(ValueError):
        ring.pwl([0, 1, 2], [1e-9])


# OVERLAP
def test_overlap_known_answer():
    # spans 1.0 and 0.8, overlap 0.4 of the narrower 0.8
    assert ring.overlap([4.0, 4.6], [5.0, 5.4]) == pytest.approx(50.0)


def test_overlap_takes_the_worst_pair_in_either_order():
    low, high = [3.0, 3.5, 4.2], [4.0, 4.5, 5.0]
    assert ring.overlap(low, high) == pytest.approx(100 * 0.3 / 0.8)
    low, high = [3.0, 3.8, 4.2], [4.0, 4.7, 5.0]
    assert ring.overlap(low, high) == pytest.approx(100 * 0.2 / 0.9)


def test_overlap_negative_when_bands_leave_a_gap():
    assert ring.overlap([4.0, 5.2], [5.0, 6.0]) < 0


def test_overlap_refuses_a_falling_band():
    with pytest.raises(MeasureError):
        ring.overlap([4.0, 5.0], [3.9, 5.5])


# TRIM STEP
def test_trim_step_known_answer():
    currents = np.arange(1024) * 1e-7
    currents[600:] += 0.5e-7          # one step of 1.5 LSB
    assert ring.trim_step(currents, 2000.0) == pytest.approx(100 * 2000 * 1.5e-7)


def test_trim_step_counts_a_falling_step():
    currents = np.arange(1024) * 1e-7
    currents[300:] -= 3e-7            # the step at 300 is -2 LSB
    assert ring.trim_step(currents, 1000.0) == pytest.approx(100 * 1000 * 2e-7)


def test_trim_step_refuses_a_short_sweep():
    with pytest.raises(MeasureError):
        ring.trim_step(np.arange(1000) * 1e-7, 1000.0)


def test_trim_step_refuses_a_missing_gain():
    with pytest.raises(MeasureError):
        ring.trim_step(np.arange(1024) * 1e-7, float("nan"))


# START-UP
def test_start_time_known_answer():
    time = np.arange(0, 6e-9, 1e-12)
    envelope = np.where(time < 2e-9, 0.02, 0.4)
    wave = envelope * np.sin(2 * np.pi * 5e9 * time)
    found = ring.start_time(time, wave, 0.5e-9, 4e-9)
    assert found == pytest.approx(1.5e-9, abs=0.25e-9)


def test_start_time_refuses_a_dead_ring():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(MeasureError):
        ring.start_time(time, 0 * time + 0.3, 0.5e-9, 4e-9)


def test_start_time_refuses_a_ring_that_never_reaches_full_swing():
    time = np.arange(0, 6e-9, 1e-12)
    wave = (time / 6e-9) ** 4 * np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(MeasureError):
        ring.start_time(time, wave, 0.5e-9, 0.5e-9)


# DAC TABLE
def test_read_dac_refuses_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        ring.read_dac(tmp_path / "dac.txt")


def test_read_dac_refuses_a_short_table(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("".join(f"{code % 32} {code}e-7\n" for code in range(1000)))
    with pytest.raises(MeasureError):
        ring.read_dac(path)


def test_read_dac_reads_a_whole_table(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("".join(f"{code % 32} {code}e-7\n" for code in range(1024)))
    assert ring.read_dac(path)[100] == pytest.approx(100e-7)


def test_read_dac_refuses_codes_out_of_order(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("".join(f"{code} {code}e-7\n" for code in range(1024)))
    with pytest.raises(MeasureError):
        ring.read_dac(path)
