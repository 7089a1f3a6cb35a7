import json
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


# RUNNING START

def test_running_timing_carries_the_free_run_edges_on():
    edges = 10e-9 + 4e-9 * np.arange(8)  # last edge at 38 ns
    first, enable_at, aligned = loop.running_timing(edges, 40e-9, 0.0)
    assert aligned == pytest.approx(2e-9)
    assert first == pytest.approx(2e-9)
    assert enable_at == pytest.approx(4e-9)
    first, _, aligned = loop.running_timing(edges, 41.9e-9, 18e-12)
    assert aligned == pytest.approx(4.1e-9)
    assert first == pytest.approx(4.1e-9 - 18e-12)


def test_running_timing_keeps_the_first_edge_clear_of_the_start():
    edges = 10e-9 + 4e-9 * np.arange(8)
    _, _, aligned = loop.running_timing(edges, 38.1e-9, 0.0)
    assert aligned == pytest.approx(3.9e-9)
    _, _, aligned = loop.running_timing(edges, 37.95e-9, 0.0)
    assert aligned == pytest.approx(4.05e-9)


def test_running_timing_takes_the_period_of_the_last_edges():
    edges = np.append(10e-9 + 4e-9 * np.arange(4), 22e-9 + 4.004e-9 * np.arange(1, 5))
    _, _, aligned = loop.running_timing(edges, 39e-9, 0.0)
    assert aligned == pytest.approx(edges[-1] + 4.004e-9 - 39e-9)


def test_carried_edge_known_answer():
    edges = np.array([1.3e-9, 5.3e-9])
    assert loop.carried_edge(edges, 6e-9, 4e-9, 17e-12) == pytest.approx(3.3e-9)
    assert loop.carried_edge(edges, 9e-9, 4.01e-9, 17e-12) == pytest.approx(5.3e-9 + 4.01e-9 - 9e-9)
    assert loop.carried_edge(edges, 5.4e-9, 4e-9, 17e-12) == pytest.approx(3.9e-9)
    # an edge 0.1 ns after the restart comes too soon, so the next one is taken
    assert loop.carried_edge(edges, 9.2e-9, 4e-9, 17e-12) == pytest.approx(4.1e-9)
    with pytest.raises(measure.MeasureError):
        loop.carried_edge(edges, 1e-9, 4e-9, 17e-12)
    with pytest.raises(measure.MeasureError):
        loop.carried_edge(edges, 6e-9, 4e-9, -1e-12)


def test_running_timing_refuses_a_poor_free_run():
    with pytest.raises(measure.MeasureError):
        loop.running_timing(10e-9 + 4e-9 * np.arange(4), 40e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.running_timing(10e-9 + 2e-9 * np.arange(8), 40e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.running_timing(10e-9 + 4e-9 * np.arange(8), 40e-9, -5e-12)


def chirp(rate, stop=50e-9, base=5e9):
    """n0 - n4 of a ring whose frequency moves by rate of base over stop, sampled finely."""
    time = np.linspace(0, stop, 2_000_001)
    phase = base * (time + rate * time ** 2 / (2 * stop))
    return time, np.sin(2 * np.pi * phase)


def test_frequency_drift_known_answer_and_sign():
    time, wave = chirp(1e-3)
    frequency, drift = loop.frequency_drift(time, wave, 0.0, 50e-9)
    # the gates' middles lie 4 ns inside either end, so 42 of the 50 ns of drift are seen
    assert drift == pytest.approx(1e-3 * 42 / 50, rel=0.02)
    assert frequency == pytest.approx(5e9 * (1 + 1e-3 * 46 / 50), rel=2e-5)
    _, drift = loop.frequency_drift(*chirp(-2e-4), 0.0, 50e-9)
    assert drift == pytest.approx(-2e-4 * 42 / 50, rel=0.05)
    _, drift = loop.frequency_drift(*chirp(0.0), 0.0, 50e-9)
    assert abs(drift) < 2e-6


def test_frequency_drift_refuses_a_short_window():
    time, wave = chirp(0.0)
    with pytest.raises(measure.MeasureError):
        loop.frequency_drift(time, wave, 40e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        loop.frequency_drift(time, np.zeros_like(time) + 0.1, 0.0, 50e-9)


STATE = """* Intermediate Transient Solution
* Circuit: * free
* Recorded at simulation time: 5.6e-08
.ic v(vdd) = 0.7
.ic v(vctrl) = 0.330512
.ic v(xtop.xlf.vc1) = 0.330497
.ic v(xtop.xlf.presetb) = 0.7
.ic v(xtop.up) = 1.2e-05
.ic v(xtop.n0) = 0.41
.ic v(xtop.xring.pgate) = 0.212
.ic v(xtop.fb_stage) = 0.7
.ic v(fb_clk) = 0.69
.ic v(ph3) = 0.01
.ic v(lane3) = 0.69
.ic v(vlane) = 0.7
.ic v(xrefbuf.net1) = 0.0
.ic v(ref) = 0
"""


def test_read_state_known_answer(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    state = loop.read_state(path, 56e-9)
    assert len(state) == 14
    assert state["vctrl"] == pytest.approx(0.330512) and state["xtop.up"] == pytest.approx(1.2e-5)
    assert loop.ic_lines(state)[1] == ".ic v(vctrl)=0.330512"


def test_read_state_refuses_a_wrong_time_a_garbled_line_or_no_file(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    with pytest.raises(measure.MeasureError):
        loop.read_state(path, 50e-9)
    path.write_text(STATE + ".ic v(n5) = 0.3x\n")
    with pytest.raises(measure.MeasureError):
        loop.read_state(path, 56e-9)
    path.write_text(STATE.replace("vctrl", "vcontrol").replace("xtop.xlf.vc1", "xtop.xlf.v1"))
    with pytest.raises(measure.MeasureError):
        loop.read_state(path, 56e-9)
    with pytest.raises(loop.ngspice.SimulationError):
        loop.read_state(tmp_path / "none.ic", 56e-9)


def test_settle_state_keeps_the_loop_blocks_under_their_own_names(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    kept = loop.settle_state(loop.read_state(path, 56e-9))
    assert kept == pytest.approx({"vdd": 0.7, "vctrl": 0.330512, "xlf.vc1": 0.330497, "xlf.presetb": 0.7,
                                  "up": 1.2e-5, "xrefbuf.net1": 0.0, "ref": 0.0})
    with pytest.raises(measure.MeasureError):
        loop.settle_state({"vctrl": 0.33, "xtop.xring.vc1": 0.33})


def test_started_refuses_a_node_the_deck_lacks():
    log = "Circuit: * check\nWarning : IC on non-existent node - xtop.foo, ignored\n"
    with pytest.raises(loop.ngspice.SimulationError):
        loop.started(log, "check")
    assert loop.started("Circuit: * check\n", "check") == "Circuit: * check\n"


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
    assert set(groups) == {"bias", "pfd", "cp", "lf", "wcomp", "boot", "ring", "band", "trim", "obuf", "tap", "div2",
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

def fake_ring(gain_share, band_ratio, runs, failing=()):
    """A ring whose frequency rises by gain_share of 5 GHz per volt and by band_ratio a band, 5 GHz at band 9 and
    0.33 V, and reads 0.1% slow from the kick. A kick at a run index in failing has no operating point."""
    def free_run(vctrl, band, trim, model, index, previous=None):
        state = previous and previous["state"]
        runs.append((index, band, vctrl, state))
        if state is None and index in failing:
            raise loop.ngspice.SimulationError(f"preset{index}.sp: Error")
        frequency = 5e9 * band_ratio ** (band - 9) * (1 + gain_share * (vctrl - 0.33)) * (1 - 1e-3 * (state is None))
        return {"f0": frequency, "edges": np.array([2.3e-9]), "delay": 17e-12, "rise": 5e-12,
                "state": f"preset{index}/state.ic"}
    return free_run


def test_preset_ends_on_a_run_from_a_running_ring(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "free_run", fake_ring(1.2, 1.07, runs))
    monkeypatch.setattr(loop, "START", {"tt": (9, 0.3301)})
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    fit = loop.preset(512, False)
    # the kicked pair, a Newton step from its slow reading and one from the running ring, on the pair's gain
    assert fit["runs"] == 4 and fit["band"] == 9
    assert sorted(vctrl for _, _, vctrl, state in runs if state is None) == pytest.approx([0.3231, 0.3301])
    assert [state for *_, state in runs[2:]] == ["preset1/state.ic", "preset2/state.ic"]
    assert fit["v0"] == pytest.approx(0.33, abs=1e-5) and fit["state"] == "preset3/state.ic"
    assert fit["gain"] == pytest.approx(1.2 * 5e9 * (1 - 1e-3))
    assert abs(fit["f0"] / loop.TARGET_HZ - 1) < loop.TOLERANCE


def test_preset_runs_a_failed_kick_again_from_the_run_beside_it(monkeypatch):
    monkeypatch.setattr(loop, "START", {"tt": (9, 0.3301)})
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    for failing, other in ((0, 1), (1, 0)):
        runs = []
        monkeypatch.setattr(loop, "free_run", fake_ring(1.2, 1.07, runs, failing=(failing,)))
        fit = loop.preset(512, False)
        assert abs(fit["f0"] / loop.TARGET_HZ - 1) < loop.TOLERANCE
        again = [run for run in runs if run[0] == failing]
        assert again[-1] == (failing, 9, pytest.approx(0.3301 - (1 - failing) * loop.GAIN_SPAN),
                             f"preset{other}/state.ic")
    runs = []
    monkeypatch.setattr(loop, "free_run", fake_ring(1.2, 1.07, runs, failing=(0, 1)))
    with pytest.raises(loop.ngspice.SimulationError):
        loop.preset(512, False)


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
    assert [state for *_, state in runs[:2]] == [None, None]
    assert [state for *_, state in runs[2:]] == [f"preset{index}/state.ic" for index in (1, 1, 3)][:len(runs) - 2]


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


# PLOT

def test_period_frequencies_of_a_steady_and_a_rising_ring():
    import plot_loop

    time = np.linspace(0, 20e-9, 400_001)
    middles, frequencies = plot_loop.period_frequencies(time, -np.cos(2 * np.pi * 5e9 * time))
    assert frequencies == pytest.approx(np.full(frequencies.size, 5e9), rel=1e-5)
    # rising crossings from 50 ps on, a group of 20 every 4 ns
    assert frequencies.size == 4 and middles[0] == pytest.approx(2.05e-9, abs=2e-12)
    time, wave = chirp(1e-3)
    _, frequencies = plot_loop.period_frequencies(time, wave)
    assert np.all(np.diff(frequencies) > 0)
    assert frequencies[-1] / frequencies[0] - 1 == pytest.approx(1e-3 * 46 / 50, rel=0.05)
    with pytest.raises(measure.MeasureError):
        plot_loop.period_frequencies(time[:100], wave[:100])


def test_kick_starts_the_transistor_pfd_at_rest():
    line, = loop.kick(0.3609)
    assert "v(vctrl)=0.360900" in line and "v(xtop.xlf.vc1)=0.360900" in line
    assert "v(xtop.xpfd.uq)=0" in line and "v(xtop.xpfd.dq)=0" in line
    assert "v(xtop.upb)={vdd}" in line and "v(xtop.dnb)={vdd}" in line
    model_line, = loop.kick(0.3609, model=True)
    assert "xpfd" not in model_line and "upb" not in model_line


# MODEL AGREEMENT

def model_response(first=(-20e-12, -16e-12, -11e-12, -7e-12), settled=0.5e-12, cycles=62):
    """Model errors: the given first cycles, then its settled error to the end of the run."""
    return np.concatenate([first, np.full(cycles - len(first), settled)])


def test_model_agreement_takes_each_response_against_its_own_settled_error():
    check = np.array([-19.8e-12, -15e-12, -9e-12, -4e-12])
    # model against 0.5 ps and the check against 1.5 ps: -20.5, -16.5, -11.5, -7.5 and -21.3, -16.5, -10.5, -5.5
    figure, settled = loop.model_agreement(model_response(), check, 1.5e-12)
    assert settled == pytest.approx(0.5e-12)
    assert figure == pytest.approx(10.0)
    # the same settled errors give the plain difference, largest at the fourth cycle, and a settled error of
    # the other sign moves the largest to the first cycle (-18.5 against -21.3 ps)
    assert loop.model_agreement(model_response(settled=1.5e-12), check, 1.5e-12)[0] == pytest.approx(15.0)
    assert loop.model_agreement(model_response(settled=-1.5e-12), check, 1.5e-12)[0] == pytest.approx(14.0)
    # swapping which run lags leaves the figure
    swapped = model_response(first=tuple(check), settled=1.5e-12)
    assert loop.model_agreement(swapped, np.array([-20e-12, -16e-12, -11e-12, -7e-12]), 0.5e-12)[0] == \
        pytest.approx(10.0)


def test_model_agreement_refuses_a_short_or_garbled_model():
    check = np.array([-19.8e-12, -15e-12, -9e-12, -4e-12])
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(model_response(cycles=40), check, 1.5e-12)
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(model_response()[:3], check, 1.5e-12)
    garbled = model_response()
    garbled[1] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(garbled, check, 1.5e-12)
    garbled = model_response()
    garbled[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(garbled, check, 1.5e-12)
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(model_response(), check, float("nan"))


TT_CORNER = {"process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


def test_committed_fit_is_taken_only_when_current_and_of_the_corner(tmp_path):
    committed = json.loads((loop.fitting.CASES / "fit_tt.json").read_text())
    (tmp_path / "fit_tt.json").write_text(json.dumps(committed))
    fit, reason = loop.fitting.committed(TT_CORNER, tmp_path)
    assert reason is None and fit["corner"] == committed["corner"]
    # twice the wire load, another R and a corner with no fit are refused, each with its reason
    for change, word in (({"cwire": 3e-16}, "not at"), ({"rscale": 0.8}, "not at"), ({"process": "ss"}, "fit_ss")):
        fit, reason = loop.fitting.committed(TT_CORNER | change, tmp_path)
        assert fit is None and word in reason


@pytest.mark.parametrize("change", ["stale", "no_digest", "garbled", "missing_entry"])
def test_committed_fit_refuses_a_stale_or_garbled_fit(tmp_path, change):
    committed = json.loads((loop.fitting.CASES / "fit_tt.json").read_text())
    if change == "stale":
        committed["digest"] = "0" * 64
    elif change == "no_digest":
        del committed["digest"]
    elif change == "missing_entry":
        del committed["ring"]["k1"]
    text = json.dumps(committed) if change != "garbled" else json.dumps(committed)[:-40]
    (tmp_path / "fit_tt.json").write_text(text)
    fit, reason = loop.fitting.committed(TT_CORNER, tmp_path)
    assert fit is None and reason.startswith("fit_tt.json")


def test_checked_fit_takes_the_bench_corner_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    fit = {"corner": {"vdd": 0.665, "temp": 125}}
    assert loop.checked_fit(fit) is fit
    for wrong in ({"corner": {"vdd": 0.7, "temp": 125}}, {"corner": {"vdd": 0.665, "temp": 25}}, {},
                  {"corner": {"vdd": "high", "temp": 125}}):
        with pytest.raises(ValueError):
            loop.checked_fit(wrong)


FAKE_FIT = """import json, sys, time
began = time.process_time()
while time.process_time() - began < 0.3:
    pass
{action}
"""


@pytest.fixture
def fake_fit_bench(pair_cells, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")

    def bench(action):
        script = tmp_path / "fake_fit.py"
        script.write_text(FAKE_FIT.format(action=action))
        monkeypatch.setattr(loop, "FIT_BENCH", script)
        return tmp_path / "fit"

    return bench


def test_corner_fit_reads_the_fit_and_counts_its_cpu(fake_fit_bench):
    folder = fake_fit_bench('json.dump({"corner": {"vdd": 0.7, "temp": 25}, "ring": 1}, open(sys.argv[2], "w"))')
    fit, cpu = loop.corner_fit(folder)
    assert fit["ring"] == 1
    assert 0.25 < cpu < 5


@pytest.mark.parametrize("action", ["sys.exit(1)", "open(sys.argv[2], 'w').write('{\"corner\": ')", "pass",
                                    'json.dump({"corner": {"vdd": 0.7, "temp": 125}}, open(sys.argv[2], "w"))'])
def test_corner_fit_fails_on_a_failed_garbled_missing_or_foreign_fit(fake_fit_bench, action):
    folder = fake_fit_bench(action)
    with pytest.raises(loop.FitError) as caught:
        loop.corner_fit(folder)
    assert caught.value.cpu_seconds > 0.25
