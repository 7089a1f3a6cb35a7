import shutil
from pathlib import Path

import numpy as np
import pytest

from kobring import model

PERIOD = model.REF_PERIOD


def ring_fit(bands=4.0e9, k1=1.2, lsb_down=2e-4, lsb_up=1e-4):
    return {"corner": {"vdd": 0.7, "temp": 25},
            "ring": {"band_hz": [bands] * 16, "temps": [-40, 25, 125], "scale": [1.0, 1.0, 1.0],
                     "k1": [k1] * 3, "k2": [0.0] * 3, "trim_lsb_up": lsb_up, "trim_lsb_down": lsb_down,
                     "reference_band": 8, "scale_bands": [0, 8, 15], "band_scales": [[1.0, 1.0, 1.0]] * 3}}


# LOCK POINT

def test_trim_factor_known_answer_both_sides():
    fit = ring_fit()
    assert model.trim_factor(fit, 512) == 1
    assert model.trim_factor(fit, 612) == pytest.approx(1.01)
    assert model.trim_factor(fit, 412) == pytest.approx(0.98)
    assert model.trim_factor(fit, 0) == pytest.approx(1 - 512 * 2e-4)


@pytest.mark.parametrize("trim", [-1, 1024, 511.5])
def test_trim_factor_refuses_a_code_outside_the_dac(trim):
    with pytest.raises(model.ModelError):
        model.trim_factor(ring_fit(), trim)


def test_step_lock_point_known_answer_and_trim_sign():
    fit = ring_fit()
    assert model.step_lock_point(fit, 3, 512) == pytest.approx(0.35 + 0.25 / 1.2)
    # a faster trim needs less vctrl for the same target
    assert model.step_lock_point(fit, 3, 612) == pytest.approx(0.35 + (1.25 / 1.01 - 1) / 1.2)
    assert model.step_lock_point(fit, 3, 412) == pytest.approx(0.35 + (1.25 / 0.98 - 1) / 1.2)


def test_step_lock_point_refuses_a_band_that_cannot_reach_the_target():
    with pytest.raises(model.ModelError):
        model.step_lock_point(ring_fit(bands=2.0e9), 3, 512)
    with pytest.raises(model.ModelError):
        model.step_lock_point({"corner": {"vdd": 0.7, "temp": 25}}, 3, 512)


# HELD CODES AND REFERENCE

def test_held_codes_of_the_five_gigahertz_mode():
    levels = model.held_codes(band=9, trim=640)
    assert set(levels) == set(model.OUT_BITS)
    assert sum(levels[f"icp{k}"] << k for k in range(5)) == 20
    assert sum(levels[f"band{k}"] << k for k in range(4)) == 9
    assert sum(levels[f"trim{k}"] << k for k in range(10)) == 640
    assert (levels["divsel1"], levels["divsel0"], levels["cp_en"], levels["preset"], levels["pd"]) == (1, 0, 1, 0, 0)


def test_code_rows_enable_the_pump_at_its_time_only():
    rows = model.code_rows(model.held_codes(9, 640), 5e-9).splitlines()
    enable = model.OUT_BITS.index("cp_en")
    first, second = (row.split() for row in rows)
    assert float(first[0]) == 0 and float(second[0]) == pytest.approx(5e-9)
    assert first[1 + enable] == "0s" and second[1 + enable] == "1s"
    assert first[:1 + enable] == first[:1 + enable] and first[2 + enable:] == second[2 + enable:]
    with pytest.raises(model.ModelError):
        model.code_rows(model.held_codes(9, 640), 0.0)


def test_reference_rows_rise_on_the_edges_and_fall_half_a_period_later():
    rows = [row.split() for row in model.reference_rows([5e-9, 9.02e-9]).splitlines()]
    assert [float(time) for time, _ in rows] == pytest.approx([0.0, 5e-9, 7e-9, 9.02e-9, 11.02e-9], abs=1e-18)
    assert [level for _, level in rows] == ["0s", "1s", "0s", "1s", "0s"]
    for garbled in ([5e-9, 6e-9], [9e-9, 5e-9], [0.0, 4e-9]):
        with pytest.raises(model.ModelError):
            model.reference_rows(garbled)


# DECK

def test_step_deck_keeps_the_model_blocks_and_drops_the_logic():
    fit = model.load_fit("tt")
    text = model.step_deck(fit, 0.3123, 60e-9, Path("vco.osdi"), "reference.txt", "codes.txt")
    whole = model.deck(fit, model.Case(stop=60e-9), Path("none"), Path("vco.osdi"), "none")
    blocks = whole[whole.index("* OUTPUT BITS AS 0 TO 1 V"):whole.index(".options method=trap")]
    assert blocks in text
    assert "d_cosim" not in text and "d_osc (cntl_array=[0 10]" not in text
    assert ".ic v(vctrl)=0.3123 v(vint)=0.3123\n.options method=trap" in text
    assert 'input_file="reference.txt"' in text and 'input_file="codes.txt"' in text


def test_step_deck_refuses_a_model_deck_without_its_sections(monkeypatch):
    monkeypatch.setattr(model, "deck", lambda *args: "* RING\n.options method=trap\n")
    with pytest.raises(model.ModelError):
        model.step_deck(model.load_fit("tt"), 0.31, 60e-9, Path("vco.osdi"), "reference.txt", "codes.txt")


# EDGES AND ERRORS

def test_aligned_edges_carry_the_feedback_on():
    feedback = 1.3e-9 + PERIOD * np.arange(6)
    assert model.aligned_edges(feedback, 5.4e-9, 8) == pytest.approx(9.3e-9 + PERIOD * np.arange(8), abs=1e-18)


def test_aligned_edges_refuse_a_wrong_or_uneven_period_or_too_few_edges():
    with pytest.raises(model.ModelError):
        model.aligned_edges(1.3e-9 + 4.001e-9 * np.arange(6), 0.0, 8)
    with pytest.raises(model.ModelError):
        model.aligned_edges(1.3e-9 + PERIOD * np.arange(6) + np.array([0, 0, 0.5e-12, 0, 0, 0]), 0.0, 8)
    with pytest.raises(model.ModelError):
        model.aligned_edges(1.3e-9 + PERIOD * np.arange(6), 18e-9, 8)


def test_step_errors_known_answer_and_sign():
    reference = 1e-9 + PERIOD * np.arange(8)
    reference[3:] += 20e-12
    feedback = 1e-9 + PERIOD * np.arange(8) + np.array([0, 0.2e-12, -0.4e-12, 3e-12, 6e-12, 9e-12, 12e-12, 15e-12])
    errors, before = model.step_errors(reference, feedback, reference[2] + PERIOD / 2, lead=3)
    assert errors == pytest.approx([-17e-12, -14e-12, -11e-12, -8e-12, -5e-12], abs=1e-18)
    assert before == pytest.approx(0.4e-12, abs=1e-18)
    early = reference.copy()
    early[3:] -= 40e-12
    errors, _ = model.step_errors(early, feedback, reference[2] + PERIOD / 2, lead=3)
    assert errors[0] == pytest.approx(23e-12, abs=1e-18)


def test_step_errors_refuse_a_missing_or_doubled_edge_or_a_short_lead():
    reference = 1e-9 + PERIOD * np.arange(8)
    feedback = reference + 1e-12
    enable_at = reference[2] + PERIOD / 2
    with pytest.raises(model.ModelError):
        model.step_errors(reference, np.delete(feedback, 4), enable_at, lead=3)
    with pytest.raises(model.ModelError):
        model.step_errors(reference, np.sort(np.append(feedback, reference[5] + 1e-9)), enable_at, lead=3)
    with pytest.raises(model.ModelError):
        model.step_errors(reference, feedback, enable_at, lead=4)
    with pytest.raises(model.ModelError):
        model.step_errors(reference, feedback, reference[-1] + 1e-9, lead=3)
    with pytest.raises(model.ModelError):
        model.step_errors(reference[:1], feedback, enable_at, lead=1)


# RUN

def first_cycle_answer(fit, vctrl, step):
    """Phase moved over the first cycle after the step, from the charge on the filter and the ring's gain."""
    curve, _, (k1, k2) = model.ring_curve(fit)
    half = fit["corner"]["vdd"] / 2
    gain = (k1 + 2 * k2 * (vctrl - half)) / curve(vctrl)
    pump, loop_filter = fit["pump"], fit["filter"]
    current = pump["charge_gain"] * pump["unit_a"] * 20 * (1 + pump["slope_per_v"] * (vctrl - half))
    charge = current * abs(step)
    c1, c2, r = loop_filter["c1_f"], loop_filter["c2_f"], loop_filter["r_ohm"]
    tau = r * c1 * c2 / (c1 + c2)
    span = PERIOD - abs(step)
    area = charge / (c1 + c2) * span + charge * (1 / c2 - 1 / (c1 + c2)) * tau * (1 - np.exp(-span / tau))
    return gain * area


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_phase_step_of_the_tt_fit(tmp_path, step):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    fit = model.load_fit("tt")
    vco = model.compile_vco(tmp_path)
    errors, before, vctrl = model.phase_step(fit, 10, 512, 10, tmp_path, vco, step)
    assert vctrl == pytest.approx(model.step_lock_point(fit, 10, 512))
    assert before < 0.05e-12
    assert errors.size == 10
    # a late reference gives an early feedback edge, and the loop pulls it back
    assert errors[0] == pytest.approx(-step, abs=0.05e-12)
    moved = (errors[1] - errors[0]) * np.sign(step)
    assert moved == pytest.approx(first_cycle_answer(fit, vctrl, step), rel=0.15)
    assert np.all(np.abs(errors[1:]) < np.abs(errors[:-1]))


def test_phase_step_refuses_a_fit_off_its_lock_point(tmp_path, monkeypatch):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    fit = model.load_fit("tt")
    vco = model.compile_vco(tmp_path)
    monkeypatch.setattr(model, "step_lock_point", lambda *args: 0.33)
    with pytest.raises(model.ModelError):
        model.phase_step(fit, 10, 512, 10, tmp_path, vco)
