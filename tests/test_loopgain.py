import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kobring import loopgain, ngspice

FIT = json.loads((Path(__file__).parent / "cases" / "loop_fit.json").read_text())


def nominal(fit=FIT):
    return next(case for case in loopgain.cases(fit)
                if case["divide"] == 20 and case["r_factor"] == 1 and case["c_factor"] == 1 and case["temp"] == 25)


def hand_transfer(frequencies):
    # 50 uA into 5 kOhm, 80 pF and 1 pF, 4 GHz/V, divide by 20, 2 ns delay as a second-order Pade
    s = 2j * math.pi * frequencies
    filter_z = 1 / (s * 1e-12 + 1 / (5e3 + 1 / (s * 80e-12)))
    delay = (1 - s * 1e-9 + s * s * 4e-18 / 12) / (1 + s * 1e-9 + s * s * 4e-18 / 12)
    gain = 50e-6 / (2 * math.pi) * filter_z * 2 * math.pi * 4e9 / s / 20 * delay
    return np.abs(gain / (1 + gain))


def test_case_values_of_the_nominal_mode():
    case = nominal()
    assert case["kpd"] == pytest.approx(50e-6 / (2 * math.pi), rel=1e-12)
    assert case["kvco_hz_per_v"] == pytest.approx(4e9, rel=1e-12)
    assert len(loopgain.cases(FIT)) == 81


def test_k1_is_quadratic_through_the_three_temperatures():
    assert loopgain.k1_at(FIT, -40) == pytest.approx(1.0)
    assert loopgain.k1_at(FIT, 125) == pytest.approx(0.6)
    assert 0.8 < loopgain.k1_at(FIT, 0) < 1.0


def test_deck_matches_the_closed_form(tmp_path):
    frequencies, (magnitude,) = loopgain.simulate([nominal()], tmp_path)
    assert magnitude == pytest.approx(hand_transfer(frequencies), rel=1e-6, abs=1e-9)
    edge, peaking = loopgain.bandwidth_and_peaking(frequencies, magnitude)
    assert edge == pytest.approx(12.08e6, rel=0.005)
    assert peaking == pytest.approx(0.384, abs=0.01)


def test_bandwidth_of_a_single_pole():
    frequencies = np.logspace(4, 9, 2001)
    edge, peaking = loopgain.bandwidth_and_peaking(frequencies, np.abs(1 / (1 + 1j * frequencies / 10e6)))
    assert edge == pytest.approx(10e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ngspice.SimulationError):
        loopgain.bandwidth_and_peaking(frequencies, np.abs(1 / (1 + 1j * frequencies / 10e9)))


def test_worst_in_both_orders():
    rows = [("a", 6e6, 0.2), ("b", 15e6, 1.1), ("c", 9e6, 0.5)]
    for order in (rows, rows[::-1]):
        found = loopgain.worst(order)
        assert (found["bw_min_case"], found["bw_max_case"], found["peaking_case"]) == ("a", "b", "b")
        assert found["bw_min_mhz"] == pytest.approx(6.0) and found["bw_max_mhz"] == pytest.approx(15.0)
    with pytest.raises(ngspice.SimulationError):
        loopgain.worst([])


def test_extremes_over_every_case(tmp_path):
    found = loopgain.bandwidth(FIT, tmp_path)
    assert found["bw_min_case"].startswith("4.0 GHz") and "125 C" in found["bw_min_case"]
    assert found["bw_max_case"].startswith("5.0 GHz") and "-40 C" in found["bw_max_case"]
    assert found["bw_min_mhz"] < 12.08 < found["bw_max_mhz"]


@pytest.mark.parametrize("garble", [
    lambda fit: fit.pop("filter"),
    lambda fit: fit["pump"].pop("charge_gain"),
    lambda fit: fit["filter"].update(r_ohm="5k"),
    lambda fit: fit["filter"].update(c1_f=-80e-12),
    lambda fit: fit["ring"].update(k1=[0.8, float("nan"), 0.6]),
    lambda fit: fit["ring"].update(k1=[0.8, 0.6]),
    lambda fit: fit["ring"].update(temps=[25, -40, 125]),
    lambda fit: fit["pump"].update(charge_gain=78),
])
def test_garbled_fit_fails(garble, tmp_path):
    fit = copy.deepcopy(FIT)
    garble(fit)
    with pytest.raises(loopgain.FitError):
        loopgain.bandwidth(fit, tmp_path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(loopgain.FitError):
        loopgain.load(tmp_path / "fit_tt.json")
    (tmp_path / "bad.json").write_text("{\"corner\": ")
    with pytest.raises(loopgain.FitError):
        loopgain.load(tmp_path / "bad.json")


def test_spread_is_on_nominal_passives_and_the_pump_follows_r():
    slow = copy.deepcopy(FIT)
    slow["corner"] |= {"rscale": 1.2, "cscale": 1.2}
    slow["filter"] = {"r_ohm": 6000.0, "c1_f": 96e-12, "c2_f": 1.2e-12}
    own = loopgain.cases(FIT)
    shifted = loopgain.cases(slow)
    for mine, theirs in zip(own, shifted):
        assert theirs["r"] == pytest.approx(5000 * mine["r_factor"])
        assert theirs["c1"] == pytest.approx(80e-12 * mine["c_factor"])
        assert theirs["kpd"] * theirs["r"] == pytest.approx(1.2 * mine["kpd"] * mine["r"])
    at_corner = next(case for case in shifted if case["r_factor"] == 1.2)
    nominal_r = next(case for case in shifted if case["r_factor"] == 1.0)
    assert nominal_r["kpd"] == pytest.approx(1.2 * at_corner["kpd"])
