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
    assert [kind for _, _, kind in segments] == ["start", "settle", "high", "high", "high", "settle", "low", "low",
                                                 "low", "settle", "settle", "mid", "step", "after"]
    assert [band for band, _, kind in segments if kind == "high"] == [2, 1, 0]
    assert [band for band, _, kind in segments if kind == "low"] == [0, 1, 2]
    assert {round(v, 4) for _, v, kind in segments if kind == "high"} == {0.455}
    assert {round(v, 4) for _, v, kind in segments if kind == "low"} == {0.245}
    assert {round(v, 4) for _, v, kind in segments if kind in ("mid", "step", "after")} == {0.35}
    assert {band for band, _, kind in segments if kind in ("start", "mid", "step", "after")} == {2}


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


# GATES
def test_every_gate_holds_one_and_a_half_periods_of_the_slowest_band():
    # band 0 at vlo reads 2.09 GHz at ss and 125 C, and the range may move down by 10%
    assert ring.gate(0) >= 1.5 / 1.8e9
    for band in range(ring.BANDS):
        assert ring.gate(band) * ring.floor_frequency(band) >= 1.5 * (1 - 1e-9)


def test_gates_shorten_with_the_band_code():
    gates = [ring.gate(band) for band in range(ring.BANDS)]
    assert all(a > b for a, b in zip(gates, gates[1:]))
    assert ring.floor_frequency(15) == pytest.approx(ring.BAND_SPREAD * ring.SLOWEST_HZ)
    # period linear in the code: band 5 is a third of the way from band 0 to band 15
    periods = [1 / ring.floor_frequency(band) for band in (0, 5, 15)]
    assert periods[1] == pytest.approx(periods[0] + (periods[2] - periods[0]) / 3)


def test_gate_refuses_a_band_out_of_range():
    with pytest.raises(ValueError):
        ring.gate(16)


def test_segments_are_settle_plus_gate_long():
    segments = [(0, 0.3, "low"), (15, 0.3, "low"), (15, 0.35, "settle"), (15, 0.35, "step")]
    ends = ring.boundaries(segments, 1e-9)
    assert ends[0] - 1e-9 == pytest.approx(ring.SETTLE + ring.gate(0))
    assert ends[1] - ends[0] == pytest.approx(ring.SETTLE + ring.gate(15))
    assert ends[2] - ends[1] == pytest.approx(ring.VCTRL_SETTLE)
    assert ends[3] - ends[2] == pytest.approx(ring.STEP_SETTLE + ring.gate(15))
    assert ring.gates(segments) == pytest.approx([ring.gate(0), ring.gate(15), ring.VCTRL_SETTLE, ring.gate(15)])


def test_slowest_segment_is_measured_from_its_gate():
    # band 0 at 1.8 GHz in its own gate, after a faster band whose edges must not leak in
    start = 1e-9
    ends = ring.boundaries([(15, 0.3, "high"), (0, 0.3, "low")], start)
    time = np.arange(0, ends[-1], 1e-12)
    phase = np.where(time < ends[0], 2 * np.pi * 3.6e9 * time,
                     2 * np.pi * 3.6e9 * ends[0] + 2 * np.pi * 1.8e9 * (time - ends[0]))
    wave = np.sin(phase + 0.3)
    found = ring.segment_frequencies(time, wave, -wave, ends, [ring.gate(15), ring.gate(0)])
    assert found == pytest.approx([3.6e9, 1.8e9], rel=2e-3)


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


# RING GAIN
def drifting_segments(gain, drift, step=40e-6, base=5e9):
    """A sine whose frequency drifts linearly by `drift` (share per ns) and rises by gain * step * f
    during the middle of three segments; returns the segment frequencies and centres."""
    segments = [(15, 0.35, kind) for kind in ("mid", "step", "after")]
    start = 1e-9
    ends = ring.boundaries(segments, start)
    time = np.arange(start, ends[-1], 0.5e-12)
    frequency = base * (1 + drift * (time - start) / 1e-9)
    frequency = np.where((time > ends[0]) & (time <= ends[1]), frequency * (1 + gain * step), frequency)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(time))])
    wave = np.sin(phase + 0.4)
    return ring.segment_frequencies(time, wave, -wave, ends, ring.gates(segments), centres=True)


def test_ring_gain_known_answer_under_drift():
    # 250 /A is 1% for 40 uA, and a drift of 0.5% a ns either way moves the on segment by about
    # a quarter of that against the off segment before it
    for drift in (-0.005, 0.005):
        frequencies, centres = drifting_segments(250.0, drift)
        assert ring.ring_gain(frequencies, centres, 40e-6) == pytest.approx(250.0, rel=0.03)


def test_ring_gain_catches_a_factor_of_two_and_a_sign():
    frequencies, centres = drifting_segments(125.0, -0.003)
    assert ring.ring_gain(frequencies, centres, 40e-6) == pytest.approx(125.0, rel=0.03)
    frequencies, centres = drifting_segments(-250.0, 0.002)
    with pytest.raises(MeasureError):
        ring.ring_gain(frequencies, centres, 40e-6)


def test_ring_gain_refuses_a_drift_larger_than_the_step():
    frequencies, centres = drifting_segments(50.0, 0.01)
    with pytest.raises(MeasureError):
        ring.ring_gain(frequencies, centres, 40e-6)


def test_ring_gain_refuses_garbled_input():
    good = ([5e9, 5.05e9, 5e9], [1e-9, 2e-9, 3e-9], 40e-6)
    assert ring.ring_gain(*good) == pytest.approx(250.0)
    for frequencies, centres, step in (([5e9, np.nan, 5e9], good[1], 40e-6), ([0.0, 5.05e9, 5e9], good[1], 40e-6),
                                       (good[0], good[1], 0.0), (good[0], [1e-9, 3e-9, 2e-9], 40e-6),
                                       (good[0][:2], good[1][:2], 40e-6)):
        with pytest.raises(MeasureError):
            ring.ring_gain(frequencies, centres, step)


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


# DAC TABLE
def dac_rows(lsb=1e-7, base=140e-6, carry=0.0):
    """A linear DAC as dac_deck writes it: all off, each line alone, then the check codes. carry moves
    every whole check code from 512 on, as a DAC whose sum does not hold there would."""
    rows = [base] + [base + 32 * lsb] * 31 + [base + lsb * 2 ** k for k in range(5)]
    rows += [base + lsb * code + (carry if code >= 512 else 0.0) for code in ring.CHECK_CODES]
    return "".join(f"0.7 {value:.12e}\n" for value in rows)


def test_read_dac_refuses_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        ring.read_dac(tmp_path / "dac.txt")


def test_read_dac_refuses_a_short_table(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("".join(dac_rows().splitlines(keepends=True)[:40]))
    with pytest.raises(MeasureError):
        ring.read_dac(path)


def test_read_dac_sums_the_lines_of_a_code(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text(dac_rows())
    currents = ring.read_dac(path)
    # code 100 is three thermometer groups and bins 2 and 5
    assert currents[100] == pytest.approx(140e-6 + 100e-7)
    assert currents[1023] - currents[0] == pytest.approx(1023e-7)


def test_read_dac_refuses_a_sum_that_misses_a_carry(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text(dac_rows(carry=0.5e-7))
    with pytest.raises(MeasureError, match="511 to 512"):
        ring.read_dac(path)


@pytest.mark.parametrize("line, error", [("0.7 nan\n", MeasureError), ("0.7 1.4e-04 garbled\n", ValueError)])
def test_read_dac_refuses_a_value_that_is_not_a_number(tmp_path, line, error):
    path = tmp_path / "dac.txt"
    rows = dac_rows().splitlines(keepends=True)
    path.write_text("".join(rows[:5] + [line] + rows[6:]))
    with pytest.raises(error):
        ring.read_dac(path)


def test_dac_deck_sets_each_line_alone_and_the_check_codes():
    deck = ring.dac_deck(0.45, 0.7)
    assert deck.count("\nop\n") == 37 + len(ring.CHECK_CODES)
    assert "alter Vth30 dc=0.7\nop" in deck and "alter Vbin4 dc=0.7\nop" in deck
    assert "Vout iout 0 0.45" in deck and "iout nbias 0 vdd vdd 0 kobring_trim" in deck


# TIME-STEP RETRY
def test_stepped_run_retries_once_after_a_stall(monkeypatch, capsys):
    steps = []

    def fake(vdd, step, name, process=None):
        steps.append(step)
        if len(steps) == 1:
            raise ring.ngspice.SimulationError("bands.sp: doAnalyses: TRAN:  Timestep too small; see bands.log")
        return "result"

    monkeypatch.setattr(ring, "run_bands", fake)
    assert ring.stepped_run(0.7) == "result"
    assert steps == [2e-12, 1.5e-12]
    assert "run again at a 1.5 ps step" in capsys.readouterr().out


def test_stepped_run_does_not_retry_other_failures(monkeypatch):
    steps = []

    def fake(vdd, step, name, process=None):
        steps.append(step)
        raise ring.ngspice.SimulationError("bands.sp: exit code 1")

    monkeypatch.setattr(ring, "run_bands", fake)
    with pytest.raises(ring.ngspice.SimulationError):
        ring.stepped_run(0.7)
    assert steps == [2e-12]


def test_stepped_run_fails_after_a_second_stall(monkeypatch):
    steps = []

    def fake(vdd, step, name, process=None):
        steps.append(step)
        raise ring.ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(ring, "run_bands", fake)
    with pytest.raises(ring.ngspice.SimulationError):
        ring.stepped_run(0.7)
    assert steps == [2e-12, 1.5e-12]


# BENCH OUTPUT
def fake_bench(monkeypatch, tmp_path, stepped=6.06e9):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SPICE_USERINIT_DIR", tmp_path), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, str(value))
    segments = ring.plan(0.7)
    frequencies = []
    for band, _, kind in segments:
        low = 3e9 + 0.2e9 * band
        frequencies.append({"high": 1.2 * low, "low": low, "step": stepped}.get(kind, 6e9))
    centres = np.arange(len(segments)) * 1e-9
    monkeypatch.setattr(ring, "stepped_run", lambda vdd, process=None: (segments, np.array(frequencies), centres,
                                                                         0.8e-3, 0.45))

    def run(name, body):
        if name == "dac":
            (tmp_path / "dac.txt").write_text(dac_rows())
        return ""

    monkeypatch.setattr(ring.ngspice, "run", run)


def test_bench_prints_the_rows_first(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)
    ring.main()
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:4] == ["f_low_ghz", "f_high_ghz", "overlap_pct", "trim_step_pct"]
    assert lines[0] == "f_low_ghz = 3.0000" and lines[1] == "f_high_ghz = 7.2000"
    # 1% for 40 uA and a largest DAC step of 0.1 uA
    assert lines[3] == "trim_step_pct = 0.0025"
    assert lines[-1].startswith("cpu_minutes = ")


def test_bench_fails_when_a_row_is_missing(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, stepped=5.94e9)
    with pytest.raises(SystemExit) as stop:
        ring.main()
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert "overlap_pct = " in out and "trim_step_pct = " not in out
    assert "trim_step_pct is not given: the ring did not speed up" in out


def test_kept_frequencies_skip_the_settling_segments_only():
    time = np.linspace(0, 3e-9, 30001)
    wave = np.where(time < 1e-9, np.sin(2 * np.pi * 2e9 * time), 0.1 + 0 * time)
    wave = np.where(time >= 2e-9, np.sin(2 * np.pi * 3e9 * time), wave)
    segments = [(0, 0.3, "low"), (0, 0.3, "settle"), (1, 0.3, "low")]
    found, centres = ring.kept_frequencies(time, wave, -wave, segments, [1e-9, 2e-9, 3e-9], [0.9e-9] * 3)
    assert found[0] == pytest.approx(2e9, rel=1e-3)
    assert np.isnan(found[1]) and np.isnan(centres[1])
    assert found[2] == pytest.approx(3e9, rel=1e-3)
    with pytest.raises(MeasureError):
        ring.kept_frequencies(time, wave, -wave, [(0, 0.3, "low"), (0, 0.3, "low"), (1, 0.3, "low")],
                              [1e-9, 2e-9, 3e-9], [0.9e-9] * 3)


def test_stepped_transient_runs_on_the_merged_cells(monkeypatch, pair_cells):
    runs = []

    def run(name, body, cells=True):
        runs.append((body, cells))
        raise ring.ngspice.SimulationError("no waveform in this test")

    monkeypatch.setattr(ring.ngspice, "run", run)
    with pytest.raises(ring.ngspice.SimulationError):
        ring.run_bands(0.7, 2e-12)
    body, with_cells = runs[0]
    included = Path(body.splitlines()[0].split()[1])
    assert not with_cells and "Na a b 0 0 nmos_lvt nfin=1 m=2" in included.read_text()


# CORNER GATES
def test_corner_gates_shorten_the_sweeps_but_not_the_row_segments():
    segments = ring.plan(0.7)
    slow = ring.gates(segments)
    for process in ("tt", "ff"):
        slowest, spread = ring.CORNER_FLOORS[process]
        fast = ring.sweep_gates(segments, process)
        kinds = [kind for _, _, kind in segments]
        first_high, first_low = kinds.index("high"), kinds.index("low")
        assert fast[first_high] == slow[first_high] and fast[first_low] == slow[first_low]
        for index, (band, _, kind) in enumerate(segments):
            if kind in ("start", "settle", "mid", "step", "after"):
                assert fast[index] == slow[index]
            elif index not in (first_high, first_low):
                rise = ring.HIGH_RISE if kind == "high" else 1
                assert fast[index] * ring.floor_frequency(band, slowest * rise, spread) == pytest.approx(1.5)
                assert fast[index] < slow[index]
        assert ring.boundaries(segments, 1e-9, fast)[-1] < ring.boundaries(segments, 1e-9)[-1]


def test_ss_gates_shorten_only_at_vhi():
    segments = ring.plan(0.665)
    fast, slow = ring.sweep_gates(segments, "ss"), ring.gates(segments)
    for index, (band, _, kind) in enumerate(segments):
        if kind == "high" and band != 15:
            assert fast[index] == pytest.approx(slow[index] / ring.HIGH_RISE)
        else:
            assert fast[index] == slow[index]


def test_boundaries_refuse_a_missing_gate():
    with pytest.raises(ValueError):
        ring.boundaries([(0, 0.3, "low"), (1, 0.3, "low")], 1e-9, [0.5e-9])


def test_short_gates_find_a_band_under_its_floor():
    segments = [(15, 0.3, "high"), (14, 0.3, "high"), (14, 0.2, "settle"), (0, 0.2, "low"), (15, 0.35, "mid")]
    windows = [0.3e-9, 0.3e-9, 0.6e-9, 0.6e-9, 0.3e-9]
    # 1.5 periods need 5 GHz in a 0.3 ns gate and 2.5 GHz in a 0.6 ns gate
    frequencies = np.array([5.1e9, 4.9e9, np.nan, 2.6e9, 1e9])
    assert ring.short_gates(frequencies, segments, windows) == [1]
    frequencies = np.array([4.9e9, 5.1e9, np.nan, np.nan, 1e9])
    assert ring.short_gates(frequencies, segments, windows) == [0, 3]


def test_gated_run_falls_back_to_the_slowest_floors(monkeypatch, capsys):
    calls = []

    def fake(vdd, process=None):
        calls.append(process)
        if process is not None:
            raise ring.ShortGate("band 3 at 0.2570 V runs at 3.2000 GHz, under the floor of ff")
        return "slow gates"

    monkeypatch.setattr(ring, "stepped_run", fake)
    assert ring.gated_run(0.735, "ff") == "slow gates"
    assert calls == ["ff", None]
    assert "under the floor of ff; run again on the floors of ss" in capsys.readouterr().out
    calls.clear()
    assert ring.gated_run(0.7, "sf") == "slow gates" and calls == [None]


def test_gated_run_takes_the_slowest_floors_away_from_the_own_passives(monkeypatch):
    calls = []

    def fake(vdd, process=None):
        calls.append(process)
        return "gates"

    monkeypatch.setattr(ring, "stepped_run", fake)
    ring.gated_run(0.735, "ff", 1.2, 1.2)
    ring.gated_run(0.735, "ff", 0.8, 1.2)
    ring.gated_run(0.665, "ss", 1.2, 0.8)
    assert calls == [None, None, None]
    calls.clear()
    ring.gated_run(0.735, "ff", 0.8, 0.8)
    ring.gated_run(0.665, "ss", 1.2, 1.2)
    ring.gated_run(0.7, "tt")
    assert calls == ["ff", "ss", "tt"]


def test_own_passives():
    assert ring.own_passives("ff", 0.8, 0.8)
    assert not ring.own_passives("ff", 1.2, 1.2)
    assert not ring.own_passives("ss", 0.8, 0.8)
    assert ring.own_passives("tt", 1.0, 1.0)
    assert not ring.own_passives("sf", 1.0, 1.0)


def test_gated_run_does_not_hide_other_failures(monkeypatch):
    def fake(vdd, process=None):
        raise MeasureError("the gain segments must hold positive frequencies in time order")

    monkeypatch.setattr(ring, "stepped_run", fake)
    with pytest.raises(MeasureError):
        ring.gated_run(0.7, "tt")
