import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from kobring import measure  # noqa: E402
from kobring.model import compile_vco  # noqa: E402


def test_codes_of_mid_trim_and_band():
    levels = loop.codes(band=9, trim=512)
    assert [levels[f"band{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert sum(levels[f"therm{k}"] for k in range(31)) == 16
    assert levels["therm15"] == 1 and levels["therm16"] == 0
    assert sum(levels[f"bin{bit}"] for bit in range(5)) == 0
    assert loop.codes(0, 1023)["therm30"] == 1 and loop.codes(0, 31)["therm0"] == 0


def test_reference_steps_late_once():
    points = loop.reference_wave(1e-9, 20e-9, 9e-9)
    rises = [time + loop.EDGE / 2 for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    assert np.diff(rises) == pytest.approx([4e-9, 4e-9 + loop.STEP, 4e-9, 4e-9], abs=1e-15)


def test_timing_enables_after_the_first_aligned_pair():
    first, enable_at, aligned = loop.timing(np.array([0.4e-9, 2.3e-9, 6.3e-9]), 0.0)
    assert aligned == pytest.approx(2.3e-9)
    assert first == pytest.approx(2.3e-9)
    assert enable_at == pytest.approx(4.3e-9)
    first, _, _ = loop.timing(np.array([5.5e-9]), 0.0)
    assert first == pytest.approx(1.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.timing(np.array([0.5e-9]), 0.0)


def test_timing_leads_the_source_by_the_buffer_delay():
    first, enable_at, aligned = loop.timing(np.array([2.3e-9, 6.3e-9]), 18e-12)
    assert first == pytest.approx(2.3e-9 - 18e-12)
    assert aligned == pytest.approx(2.3e-9)
    first, _, _ = loop.timing(np.array([1.6e-9]), 0.8e-9)
    assert first == pytest.approx(0.8e-9 + loop.REF_PERIOD)
    with pytest.raises(measure.MeasureError):
        loop.timing(np.array([2.3e-9]), -5e-12)
    with pytest.raises(measure.MeasureError):
        loop.timing(np.array([2.3e-9]), 2e-9)


# EDGE MEASUREMENTS

def ramps(time, starts, width):
    return sum(np.clip((time - start) / width, 0, 1) - np.clip((time - start - 2e-9) / width, 0, 1)
               for start in starts)


def test_buffer_delay_known_answer_and_sign():
    time = np.linspace(0, 12e-9, 120001)
    source = ramps(time, [1e-9, 5e-9], 20e-12)
    buffered = ramps(time, [1.018e-9, 5.018e-9], 10e-12)
    # mid crossings: source at start + 10 ps, buffered at start + 18 ps + 5 ps
    assert loop.buffer_delay(time, source, buffered, 0.5) == pytest.approx(13e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        loop.buffer_delay(time, buffered, source, 0.5)


def test_buffer_delay_refuses_unequal_or_missing_edges():
    time = np.linspace(0, 12e-9, 120001)
    source = ramps(time, [1e-9, 5e-9], 20e-12)
    with pytest.raises(measure.MeasureError):
        loop.buffer_delay(time, source, ramps(time, [1.018e-9, 5.030e-9], 10e-12), 0.5)
    with pytest.raises(measure.MeasureError):
        loop.buffer_delay(time, source, np.zeros_like(time), 0.5)


def test_rise_time_known_answer():
    time = np.linspace(0, 12e-9, 120001)
    wave = ramps(time, [1e-9, 5e-9], 30e-12)
    assert loop.rise_time(time, wave, 0.2, 0.8) == pytest.approx(18e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        loop.rise_time(time, wave, 0.8, 0.2)
    with pytest.raises(measure.MeasureError):
        loop.rise_time(time, 0.5 * wave, 0.2, 0.8)


def test_rise_time_of_a_tanh_edge():
    divided = 250e6
    time = np.linspace(0, 8e-9, 800001)
    for slope in (30.0, 60.0):
        wave = 0.5 * (1 + np.tanh(slope * np.sin(2 * np.pi * divided * time)))
        expected = 2 * math.atanh(0.6) / (slope * 2 * math.pi * divided)
        assert loop.rise_time(time, wave, 0.2, 0.8) == pytest.approx(expected, rel=0.01)
    with pytest.raises(measure.MeasureError):
        loop.rise_time(time, wave, 0.8, 0.2)


def test_secant_step_known_answer():
    vctrl, slope = loop.next_vctrl([(0.30, 4.6e9), (0.40, 5.4e9)], 0.7)
    assert slope == pytest.approx(8e9)
    assert vctrl == pytest.approx(0.35)
    vctrl, slope = loop.next_vctrl([(0.35, 4.0e9)], 0.7)
    assert slope == pytest.approx(loop.GAIN_GUESS * 4.0e9)
    assert vctrl > 0.35


def test_correction_sign_both_ways():
    assert loop.correction_sign(np.array([-20e-12, -5e-12]), 0.35, 0.34) == 1
    assert loop.correction_sign(np.array([-20e-12, -5e-12]), 0.35, 0.36) == 0
    assert loop.correction_sign(np.array([20e-12, 5e-12]), 0.35, 0.36) == 1
    assert loop.correction_sign(np.array([20e-12, 25e-12]), 0.35, 0.36) == 0
    with pytest.raises(measure.MeasureError):
        loop.correction_sign(np.array([np.nan, 1e-12]), 0.35, 0.36)


def test_agreement_known_answer_and_order():
    model = np.array([-20e-12, -10e-12, -5e-12])
    transistors = np.array([-20e-12, -12e-12, -4e-12, 0.0])
    assert loop.agreement(model, transistors) == pytest.approx(10.0)
    assert loop.agreement(transistors, model) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        loop.agreement(np.array([np.nan, 1e-12]), transistors)


def test_oscillator_start_puts_an_edge_on_the_aligned_one():
    period = loop.RATIO / 5e9
    start = loop.oscillator_start(9.5e-9, 6e-12, 5e9)
    assert 0.1e-9 <= start < 0.1e-9 + period
    assert (9.5e-9 - 6e-12 - start) / period == pytest.approx(2, abs=1e-9)
    assert loop.oscillator_start(1.6e-9, 6e-12, 5e9) == pytest.approx(1.594e-9, abs=1e-15)


def test_oscillator_start_refuses_a_delay_it_cannot_place():
    with pytest.raises(measure.MeasureError):
        loop.oscillator_start(1.6e-9, -1e-12, 5e9)
    with pytest.raises(measure.MeasureError):
        loop.oscillator_start(0.05e-9, 1e-12, 5e9)


def test_first_edge_delay_of_the_model_oscillator(tmp_path, monkeypatch):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    monkeypatch.setenv("KOBRING_RUN", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    osdi = compile_vco(tmp_path)
    fit = {"f0": 5e9, "gain": 6e9, "v0": 0.33, "band": 11, "trim": 512, "rise": 6e-12}
    # the oscillator's first edge comes at its start, then two 1 ps divider delays and half the bridge's ramp
    assert loop.first_edge_delay(fit, osdi) == pytest.approx(7e-12, abs=0.3e-12)
    fit["rise"] = 12e-12
    assert loop.first_edge_delay(fit, osdi) == pytest.approx(12e-12, abs=0.3e-12)
    fit["f0"] = 0.0
    with pytest.raises(measure.MeasureError):
        loop.first_edge_delay(fit, osdi)


def test_probed_top_feeds_each_cell_group_through_its_own_source():
    text = "\n".join([".subckt kobring_top a b vdd vss", "xbias a nb vdd vss kobring_bias",
                      "xobuf0 a b p0 vdd vss kobring_obuf", "xobuf1 b a p1 vdd vss kobring_obuf",
                      "cw_a a vss 1f", ".ends kobring_top"])
    probed, groups = loop.probed_top(text)
    assert groups == ["bias", "obuf"]
    lines = probed.splitlines()
    assert lines[0] == ".subckt kobring_top_probed a b vdd vss"
    assert "xobuf1 b a p1 vdd_obuf vss kobring_obuf" in lines and "cw_a a vss 1f" in lines
    assert lines[-3:] == ["vp_bias vdd vdd_bias 0", "vp_obuf vdd vdd_obuf 0", ".ends kobring_top_probed"]


def test_probed_top_of_the_project_covers_every_block():
    text = (Path(__file__).resolve().parent.parent / "spice" / "kobring_top.sp").read_text()
    probed, groups = loop.probed_top(text)
    assert set(groups) == {"bias", "pfd", "cp", "lf", "wcomp", "ring", "band", "trim", "obuf", "tap", "div2",
                           "tapload", "cml2cmos", "count"}
    assert " vdd vss kobring_" not in probed


def test_probed_top_refuses_an_instance_without_a_block_supply():
    with pytest.raises(ValueError):
        loop.probed_top(".subckt kobring_top a vdd vss\nxodd a vss vdd kobring_bias\n.ends kobring_top")
    with pytest.raises(ValueError):
        loop.probed_top(".subckt kobring_top a vdd vss\nxbias a vdd vss kobring_bias")
    with pytest.raises(ValueError):
        loop.probed_top("* nothing here")


# PRESET SEARCH

def fake_ring(gain_share, band_ratio, runs):
    """A ring whose frequency rises by gain_share of 5 GHz per volt and by band_ratio a band, 5 GHz at band 9 and
    0.33 V."""
    def free_run(vctrl, band, trim, model, index):
        runs.append((index, band, vctrl))
        frequency = 5e9 * band_ratio ** (band - 9) * (1 + gain_share * (vctrl - 0.33))
        return {"f0": frequency, "edges": np.array([2.3e-9]), "delay": 17e-12, "rise": 5e-12}
    return free_run


def test_preset_from_the_start_point_runs_one_pair(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "free_run", fake_ring(1.2, 1.07, runs))
    monkeypatch.setattr(loop, "START", {"tt": (9, 0.3301)})
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    fit = loop.preset(512, False)
    assert fit["runs"] == 2 and fit["band"] == 9
    assert fit["v0"] == pytest.approx(0.3301)
    assert fit["gain"] == pytest.approx(1.2 * 5e9)
    assert sorted(runs)[0][:2] == (0, 9) and sorted(runs)[1][:2] == (1, 9)
    assert [vctrl for _, _, vctrl in sorted(runs)] == pytest.approx([0.3301 - loop.GAIN_SPAN, 0.3301])


def test_preset_steps_band_and_vctrl_from_a_poor_start(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "free_run", fake_ring(0.6, 1.07, runs))
    monkeypatch.setattr(loop, "START", {})
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    fit = loop.preset(512, False)
    assert fit["band"] == 9
    assert abs(fit["f0"] / loop.TARGET_HZ - 1) < loop.TOLERANCE
    assert fit["gain"] == pytest.approx(0.6 * 5e9, rel=1e-6)
    assert runs[0][1] == loop.BAND_START and fit["runs"] == len(runs) <= loop.PRESET_RUNS


def test_preset_fails_when_no_band_reaches_the_target(monkeypatch):
    monkeypatch.setattr(loop, "free_run", fake_ring(0.8, 1.0, []))
    monkeypatch.setattr(loop, "START", {})
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(loop, "TARGET_HZ", 9e9)
    with pytest.raises(loop.ngspice.SimulationError):
        loop.preset(512, False)


def test_gain_pair_stays_in_the_window():
    assert loop.gain_pair(0.33, 0.245) == pytest.approx([0.33 - loop.GAIN_SPAN, 0.33])
    assert loop.gain_pair(0.25, 0.245) == pytest.approx([0.25 + loop.GAIN_SPAN, 0.25])


# SETTLING RUN GRID

def grid_corners(lines):
    words = lines[0].split("pwl(", 1)[1].rstrip(")").split()
    return np.array([float(word) for word in words[0::2]]), [int(word) for word in words[1::2]]


def test_edge_grid_holds_each_edge_in_its_window():
    reference = loop.reference_wave(1e-9, 6e-9, math.inf)
    corners, levels = grid_corners(loop.edge_grid(reference, 6e-9))
    rising = corners[(corners > 0.9e-9) & (corners < 1.5e-9)]
    falling = corners[(corners > 2.9e-9) & (corners < 3.5e-9)]
    assert rising.size == 50 and falling.size == 40
    assert rising[0] == pytest.approx(1e-9 - 40e-12) and rising[-1] == pytest.approx(1e-9 + 156e-12)
    assert falling[0] == pytest.approx(3e-9 - 40e-12) and falling[-1] == pytest.approx(3e-9 + 116e-12)
    assert np.diff(rising) == pytest.approx(np.full(49, loop.EDGE_GRID))
    assert corners[-1] < 6e-9 and np.all(np.diff(corners) > 0)
    assert levels[:4] == [0, 0, 1, 0]


def test_edge_grid_refuses_a_reference_without_edges():
    with pytest.raises(measure.MeasureError):
        loop.edge_grid([(0.0, 0), (5e-9, 0)], 6e-9)
