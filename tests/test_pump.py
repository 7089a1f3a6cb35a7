import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from kobring.measure import MeasureError  # noqa: E402
from kobring.ngspice import SimulationError  # noqa: E402

CELLS = {
    "kobring_bias": (".subckt kobring_bias a vdd vss", ["Nb a a vss vss nmos_lvt l=40n nfin=4"]),
    "kobring_pfd": (".subckt kobring_pfd a vdd vss", ["Np a a vdd vdd pmos_lvt l=20n nfin=1"]),
    "kobring_cp": (".subckt kobring_cp a vdd vss", ["Nu_0 a a vdd vdd pmos_lvt l=40n nfin=2",
                                                     "Nu_1 a a vdd vdd pmos_lvt l=40n nfin=2",
                                                     "Cw a vss {cwire}"]),
}


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# MISMATCH DRAWS

def test_mismatched_cells_draw_in_block_order_and_merge_the_units():
    text, names = pump.mismatched_cells(CELLS, 7, 0.015)
    draws = np.random.default_rng(7).normal(0.0, 0.015, 4)
    assert names == {"kobring_bias": "kobring_bias__seed7", "kobring_pfd": "kobring_pfd__seed7",
                     "kobring_cp": "kobring_cp__seed7"}
    assert offsets(text) == pytest.approx([draws[0], draws[1], (draws[2] + draws[3]) / 2], abs=1e-6)
    unit = [line for line in text.splitlines() if line.startswith("Nu_0")]
    assert len(unit) == 1 and unit[0].endswith("m=2") and "Nu_1" not in text
    assert ".subckt kobring_cp__seed7 a vdd vss" in text and "Cw a vss {cwire}" in text


def test_mismatched_cells_differ_between_seeds_and_repeat_for_one():
    assert pump.mismatched_cells(CELLS, 1, 0.015) == pump.mismatched_cells(CELLS, 1, 0.015)
    assert offsets(pump.mismatched_cells(CELLS, 1, 0.015)[0]) != offsets(pump.mismatched_cells(CELLS, 2, 0.015)[0])


def test_mismatched_cells_refuse_a_missing_block():
    cells = dict(CELLS)
    del cells["kobring_pfd"]
    with pytest.raises(SimulationError):
        pump.mismatched_cells(cells, 1, 0.015)


def test_renamed_replaces_whole_cell_names_only():
    names = {"kobring_cp": "kobring_cp__seed3", "kobring_bias": "kobring_bias__seed3"}
    body = "xcp0 up0 a kobring_cp\nxbias0 0 b kobring_bias\nxother c kobring_cp_spare\nv(xcp0.kobring_cp)"
    assert pump.renamed(body, names).splitlines() == ["xcp0 up0 a kobring_cp__seed3", "xbias0 0 b kobring_bias__seed3",
                                                      "xother c kobring_cp_spare", "v(xcp0.kobring_cp)"]


# SPREAD OVER SEEDS

def test_spread_known_answer_in_both_orders():
    worst, sigma = pump.spread([1.0, -3.0, 2.0])
    assert worst == -3.0 and sigma == pytest.approx(np.sqrt(14 / 3), rel=1e-9)
    assert pump.spread([2.0, 1.0, -3.0])[0] == -3.0
    assert pump.spread([-1.0, 3.0])[0] == 3.0 and pump.spread([3.0, -1.0])[0] == 3.0
    assert pump.spread([4.0, 6.0])[1] == pytest.approx(1.0)


def test_spread_refuses_too_few_or_unreadable_values():
    for values in ([], [1.0], [1.0, float("nan")], [[1.0, 2.0]]):
        with pytest.raises(MeasureError):
            pump.spread(values)


# WIRE LOADS

def test_offset_deck_loads_the_nets_between_pfd_and_pump():
    deck = pump.offset_deck(0.7, "offset", [(0.0, 0.5)], (25,))
    for net in ("up0", "upb0", "dn0", "dnb0"):
        assert f"cw{net} {net} 0 {{cwire}}" in deck


def test_mismatched_cells_keep_the_draws_of_a_block_left_out():
    text, _ = pump.mismatched_cells(CELLS, 7, 0.015, carried=("cp",))
    draws = np.random.default_rng(7).normal(0.0, 0.015, 4)
    assert offsets(text) == pytest.approx([0.0, 0.0, (draws[2] + draws[3]) / 2], abs=1e-6)


# MISMATCH RECORD

def test_write_record_keeps_corners_of_the_same_digest_only(tmp_path, monkeypatch):
    path = tmp_path / "record.json"
    monkeypatch.setattr(pump.noise, "mismatch_digest", lambda: "one")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    pump.write_record(path, {"samples": 20})
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    pump.write_record(path, {"samples": 19})
    record = json.loads(path.read_text())
    assert record["digest"] == "one" and record["corners"] == {"ff": {"samples": 19}, "ss": {"samples": 20}}
    monkeypatch.setattr(pump.noise, "mismatch_digest", lambda: "two")
    pump.write_record(path, {"samples": 18})
    record = json.loads(path.read_text())
    assert record["digest"] == "two" and record["corners"] == {"ff": {"samples": 18}}
