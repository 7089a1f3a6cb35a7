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
    lambda fit: fit["pump"].pop("unit_a_ends"),
    lambda fit: fit["pump"].pop("rscale_ends"),
    lambda fit: fit["pump"].update(unit_a_ends=[3.125e-6]),
    lambda fit: fit["pump"].update(unit_a_ends=[3.125e-6, "2.08e-6"]),
    lambda fit: fit["pump"].update(unit_a_ends=[3.125e-6, -2.08e-6]),
    lambda fit: fit["pump"].update(unit_a_ends=[2.0833e-6, 3.125e-6]),
    lambda fit: fit["pump"].update(rscale_ends=[1.2, 0.8]),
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


def test_spread_is_on_nominal_passives():
    slow = copy.deepcopy(FIT)
    slow["corner"] |= {"rscale": 1.2, "cscale": 1.2}
    slow["filter"] = {"r_ohm": 6000.0, "c1_f": 96e-12, "c2_f": 1.2e-12}
    for mine, theirs in zip(loopgain.cases(FIT), loopgain.cases(slow)):
        assert theirs["r"] == pytest.approx(5000 * mine["r_factor"])
        assert theirs["c1"] == pytest.approx(80e-12 * mine["c_factor"])
        assert theirs["c2"] == pytest.approx(1e-12 * mine["c_factor"])


def measured(rscale=1.0, unit=2.5e-6, ends=(3.0e-6, 2.2e-6)):
    # Icp R is 4% short at R x0.8 and 5.6% long at R x1.2, so 1/R scaling misses both ends
    fit = copy.deepcopy(FIT)
    fit["corner"]["rscale"] = rscale
    fit["pump"] |= {"unit_a": unit, "charge_gain": 0.8, "rscale_ends": [0.8, 1.2], "unit_a_ends": list(ends)}
    return fit


def kpd_by_r(fit):
    found = {}
    for case in loopgain.cases(loopgain.checked(fit)):
        if case["divide"] == 20:
            found.setdefault(case["r_factor"], set()).add(round(case["kpd"] * 2 * math.pi / (20 * 0.8), 18))
    assert all(len(values) == 1 for values in found.values())
    return {r_factor: values.pop() for r_factor, values in found.items()}


def test_pump_current_at_each_r_end_is_the_measured_one():
    assert kpd_by_r(measured()) == pytest.approx({0.8: 3.0e-6, 1.0: 2.5e-6, 1.2: 2.2e-6}, rel=1e-9)


def test_pump_current_between_the_ends_interpolates_icp_r():
    # the ss corner sits at the upper end, so R x1 lies between the ends: (2.4 + 2.64) / 2 uA at R x1
    slow = measured(rscale=1.2, unit=2.2e-6)
    assert kpd_by_r(slow) == pytest.approx({0.8: 3.0e-6, 1.0: 2.52e-6, 1.2: 2.2e-6}, rel=1e-9)
    assert loopgain.unit_at(slow, 0.9) == pytest.approx(2.46e-6 / 0.9, rel=1e-9)
    fast = measured(rscale=0.8, unit=3.0e-6)
    assert kpd_by_r(fast) == pytest.approx(kpd_by_r(slow), rel=1e-9)


def test_swapped_r_ends_are_refused():
    with pytest.raises(loopgain.FitError):
        kpd_by_r(measured(ends=(2.2e-6, 3.0e-6)))


def test_no_pump_current_outside_the_r_ends():
    with pytest.raises(loopgain.FitError):
        loopgain.cases(measured(), spread=(0.7, 1.0))
    with pytest.raises(loopgain.FitError):
        loopgain.unit_at(measured(), 1.25)
