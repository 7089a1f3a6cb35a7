import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("wires", Path(__file__).resolve().parent.parent / "benches" / "wires.py")
wires = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wires)

ROWS = {
    "ring_high_end": ("ring.f_high_ghz", 5.0, None, "GHz"),
    "ring_low_end": ("ring.f_low_ghz", None, 3.9, "GHz"),
    "pump_icp_r": ("pump.icp_r_per_vdd_error_pct", -7, 7, "%"),
}
FIT_TEXT = "".join(f"{name} = {k + 1}.5\n" for k, name in enumerate(wires.FIT_FIGURES))


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def corner_lines(corner, temp, figures):
    """figures: {row: (value at 0.15 fF, value at 0.3 fF)}"""
    return [f"{row},{corner} cwire={load} temp={temp}.0,{value},GHz,configured"
            for row, pair in figures.items() for load, value in zip(("1.5e-16", "3e-16"), pair)]


def make_folder(tmp_path, figures):
    """figures: {corner: {row: (value at 0.15 fF, value at 0.3 fF)}}"""
    for corner, rows in figures.items():
        write_values(tmp_path / corner / "spec" / "values.csv", corner_lines(corner, wires.TEMPS[corner], rows))
    hot = [f"{row},{corner} cwire=3e-16 temp=125.0,{value},GHz,configured"
           for corner, value in zip(wires.CORNERS, (5.0, 4.0, 6.0)) for row in wires.HOT_ROWS]
    write_values(tmp_path / "divider_125" / "spec" / "values.csv", hot)
    for corner in wires.CORNERS:
        for word in wires.LOAD_WORDS:
            path = tmp_path / "fit" / f"{corner}_{word}.txt"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("fit bench\n" + FIT_TEXT)
        for bench in wires.BENCHES:
            for load in ("1.5e-16", "3e-16"):
                run = tmp_path / corner / "spec" / bench / f"{corner}_cwire_{load}_temp_{wires.TEMPS[corner]:.1f}"
                run.mkdir(parents=True, exist_ok=True)
                (run / "command.log").write_text("cpu_minutes = 1.50\n" if bench == "ring" else "no time\n")
    return tmp_path


HOT_LIMITS = {name: ("divider.x", 3.0, None, "GHz") for name in wires.HOT_ROWS}
GOOD = {
    "tt": {"ring_high_end": (6.0, 5.5), "ring_low_end": (3.0, 3.5), "pump_icp_r": (1.0, -3.5)},
    "ss": {"ring_high_end": (5.5, 4.5), "ring_low_end": (3.2, 3.3), "pump_icp_r": (2.0, 2.0)},
    "ff": {"ring_high_end": (7.0, 6.0), "ring_low_end": (2.0, 2.1), "pump_icp_r": (0.0, 1.0)},
}


# MARGINS
def test_margin_is_a_signed_share_of_the_limit():
    assert wires.margin(6.0, 5.0, None) == pytest.approx(0.2)
    assert wires.margin(4.0, 5.0, None) == pytest.approx(-0.2)
    assert wires.margin(3.0, None, 3.9) == pytest.approx(0.9 / 3.9)
    assert wires.margin(4.2, None, 3.9) == pytest.approx(-0.3 / 3.9)


def test_margin_of_a_two_sided_row_is_to_the_nearer_limit():
    assert wires.margin(5.6, -7, 7) == pytest.approx(0.2)
    assert wires.margin(-5.6, -7, 7) == pytest.approx(0.2)
    assert wires.margin(-8.4, -7, 7) == pytest.approx(-0.2)


def test_margin_refuses_a_zero_or_no_limit():
    with pytest.raises(wires.TableError):
        wires.margin(1.0, 0, None)
    with pytest.raises(wires.TableError):
        wires.margin(1.0, None, None)


def test_least_picks_the_smallest_margin_in_either_order():
    assert wires.least({"tt": 0.3, "ss": -0.1, "ff": 0.2}) == ("ss", -0.1)
    assert wires.least({"ff": 0.2, "ss": -0.1, "tt": 0.3}) == ("ss", -0.1)
    assert wires.least({"ss": 0.5, "tt": 0.1}) == ("tt", 0.1)
    assert wires.least({"tt": 0.1, "ss": 0.5}) == ("tt", 0.1)


# TABLE OF ROWS
def test_rows_give_worst_figures_margins_and_change():
    values = {}
    for corner, rows in GOOD.items():
        for row, (thin, thick) in rows.items():
            values[row, corner, 0.15e-15, wires.TEMPS[corner]] = thin
            values[row, corner, 0.3e-15, wires.TEMPS[corner]] = thick
    lines, missing = wires.row_lines(ROWS, values)
    assert missing == []
    high, low, icp = lines
    assert high == ["ring_high_end", "5.5 (ss)", "4.5 (ss)", "+10.0 %", "-10.0 %", "-20.0 % (ss)", "at least 5 GHz"]
    # the worst change of ring_low_end is at tt (-12.8 %), not at ss where the margin is least
    assert low[1:3] == ["3.2 (ss)", "3.5 (tt)"]
    assert low[5] == "-12.8 % (tt)"
    assert icp[1:6] == ["2 (ss)", "-3.5 (tt)", "+71.4 %", "+50.0 %", "-35.7 % (tt)"]


def test_rows_pick_the_same_worst_whatever_the_order_of_the_corners():
    values = {}
    for corner in reversed(list(GOOD)):
        for row, (thin, thick) in GOOD[corner].items():
            values[row, corner, 0.15e-15, wires.TEMPS[corner]] = thin
            values[row, corner, 0.3e-15, wires.TEMPS[corner]] = thick
    lines, _ = wires.row_lines(ROWS, values)
    assert lines[0][1:3] == ["5.5 (ss)", "4.5 (ss)"]
    assert lines[1][5] == "-12.8 % (tt)"


def test_a_value_at_the_wrong_temperature_is_not_taken():
    values = {("ring_high_end", corner, load, wires.TEMPS[corner]): 6.0
              for corner in wires.CORNERS for load in wires.LOADS}
    values["ring_high_end", "ss", 0.3e-15, 125] = 4.0
    values["ring_high_end", "ss", 0.3e-15, -40] = 9.0
    lines, _ = wires.row_lines({"ring_high_end": ROWS["ring_high_end"]}, values)
    assert lines[0][2] == "4 (ss)"


def test_a_missing_value_is_reported_and_not_filled():
    values = {("ring_high_end", corner, load, wires.TEMPS[corner]): 6.0
              for corner in wires.CORNERS for load in wires.LOADS}
    del values["ring_high_end", "ff", 0.3e-15, -40]
    lines, missing = wires.row_lines({"ring_high_end": ROWS["ring_high_end"]}, values)
    assert missing == ["ring_high_end (ff at 0.3 fF)"]
    assert lines[0][1:7] == ["none"] * 6


# FILES
def test_values_file_is_read_by_row_corner_load_and_temperature(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["ring_low_end,ss cwire=3e-16 temp=125.0,3.41,GHz,configured"])
    assert wires.read_values(path) == {("ring_low_end", "ss", 0.3e-15, 125.0): 3.41}


@pytest.mark.parametrize("line", ["ring_low_end,ss cwire=3e-16 temp=125.0,nan?,GHz,configured",
                                  "ring_low_end,ss temp=125.0,3.41,GHz,configured",
                                  "ring_low_end,,3.41,GHz,configured"])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    write_values(path, [line])
    with pytest.raises(wires.TableError):
        wires.read_values(path)


def test_missing_values_file_or_columns_fail(tmp_path):
    with pytest.raises(wires.TableError):
        wires.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,value\nring_low_end,3.4\n")
    with pytest.raises(wires.TableError):
        wires.read_values(tmp_path / "values.csv")


def test_figures_must_all_be_printed_once_as_numbers(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("fit_reset_ps = 31.5\nfit_charge_gain = 0.98\n")
    assert wires.read_figures(path, ["fit_reset_ps", "fit_charge_gain"]) == {"fit_reset_ps": 31.5,
                                                                              "fit_charge_gain": 0.98}
    with pytest.raises(wires.TableError):
        wires.read_figures(path, ["fit_reset_ps", "fit_band0_ghz"])
    path.write_text("fit_reset_ps = 31.5\nfit_reset_ps = 30.5\n")
    with pytest.raises(wires.TableError):
        wires.read_figures(path, ["fit_reset_ps"])
    path.write_text("fit_reset_ps = none\n")
    with pytest.raises(wires.TableError):
        wires.read_figures(path, ["fit_reset_ps"])


def test_limits_take_the_block_rows_from_both_files():
    rows = wires.limits([wires.ROOT / "signoff" / "kobring.limits.toml", wires.ROOT / "signoff" / "kobring.toml"])
    assert rows["divider_swing"] == ("divider.swing_mv", 150, None, "mV")
    assert rows["pump_icp_r"] == ("pump.icp_r_per_vdd_error_pct", -7, 7, "%")
    assert "power" not in rows and "phase_spacing" not in rows
    assert set(wires.HOT_ROWS) <= set(rows)


# WHOLE TABLE
def test_tables_from_a_folder_and_splice(tmp_path):
    figures = {corner: rows | {name: (5.0, 4.5) for name in wires.HOT_ROWS} for corner, rows in GOOD.items()}
    folder = make_folder(tmp_path, figures)
    text, missing = wires.tables(folder, ROWS | HOT_LIMITS, "abc1234")
    assert missing == []
    assert "at commit abc1234" in text
    assert "     - 5.5 (ss)" in text.split("Divider rows")[0]
    hot = text.split("Divider rows")[1].split("Fits")[0]
    assert "     - +33.3 % (ss)" in hot
    assert "     - 1.5" in text.split("Fits")[1]
    assert "   * - ring\n     - 1.5\n" in text and "   * - pump\n     - not printed\n" in text
    document = f"Intro\n\n{wires.BEGIN}\nold\n{wires.END}\n\nAfter\n"
    done = wires.splice(document, text)
    assert done.startswith("Intro") and done.endswith("After\n") and "old" not in done


def test_missing_hot_run_is_reported(tmp_path):
    figures = {corner: rows | {name: (5.0, 4.5) for name in wires.HOT_ROWS} for corner, rows in GOOD.items()}
    folder = make_folder(tmp_path, figures)
    write_values(folder / "divider_125" / "spec" / "values.csv",
                 [f"{row},tt cwire=3e-16 temp=125.0,5.0,GHz,configured" for row in wires.HOT_ROWS])
    _, missing = wires.tables(folder, ROWS | HOT_LIMITS, "abc1234")
    assert len(missing) == 4 and all("(ss, ff)" in line for line in missing)


def test_missing_fit_fails(tmp_path):
    folder = make_folder(tmp_path, GOOD)
    (folder / "fit" / "ff_0.3e-15.txt").unlink()
    with pytest.raises(wires.TableError):
        wires.tables(folder, ROWS | HOT_LIMITS, "abc1234")


def test_document_without_markers_fails():
    with pytest.raises(wires.TableError):
        wires.splice("no markers here\n", "table")


def test_script_exits_non_zero_on_an_empty_folder(tmp_path):
    (tmp_path / "commit.txt").write_text("abc1234\n")
    done = subprocess.run([sys.executable, str(wires.ROOT / "benches" / "wires.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "wires table failed" in done.stderr


def test_cpu_time_is_read_in_minutes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("f_low_ghz = 2.000\ncpu_minutes = 8.98\n")
    assert wires.cpu_minutes(log) == pytest.approx(8.98)
    log.write_text("power_mw = 0.794\ncpu_minutes = 12\n")
    assert wires.cpu_minutes(log) == pytest.approx(12)
    log.write_text("cpu_s = 739\n")
    assert wires.cpu_minutes(log) is None
    log.write_text("cpu_minutes = 12.3\ncpu_minutes = 0.2\n")
    with pytest.raises(wires.TableError):
        wires.cpu_minutes(log)
    with pytest.raises(wires.TableError):
        wires.cpu_minutes(tmp_path / "absent.log")


def test_percent_keeps_the_sign_and_drops_it_at_zero():
    assert wires.percent(0.1234) == "+12.3 %"
    assert wires.percent(-0.0004) == "0.0 %"
    assert wires.percent(-0.0006) == "-0.1 %"


def test_rows_that_fix_the_wire_load_are_left_out(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "divider_swing"\nfigure = "divider.swing_mv"\nmin = 150\n\n'
                    '[[spec]]\nname = "divider_swing_wires"\nfigure = "divider.swing_mv"\nmin = 150\n'
                    'at = { temp = [125], cwire = [0.3e-15] }\n')
    assert list(wires.limits([path])) == ["divider_swing"]


def test_a_row_with_several_points_at_a_corner_gives_its_worst_in_either_order(tmp_path):
    lines = ["ring_high_end,ss cwire=3e-16 rscale=0.8 temp=125.0,5.6,GHz,configured",
             "ring_high_end,ss cwire=3e-16 rscale=1.2 temp=125.0,5.2,GHz,configured"]
    for order in (lines, lines[::-1]):
        write_values(tmp_path / "values.csv", order)
        values = wires.read_values(tmp_path / "values.csv")
        assert values[("ring_high_end", "ss", 0.3e-15, 125.0, "rscale=1.2")] == 5.2
        assert wires.value_at(values, "ring_high_end", "ss", 0.3e-15, 125, 5.0, None) == 5.2
        assert wires.value_at(values, "ring_high_end", "ss", 0.3e-15, 125, None, 5.4) == 5.6
        assert wires.value_at(values, "ring_high_end", "tt", 0.3e-15, 125, 5.0, None) is None


def test_cpu_time_of_a_plain_deck_is_read_from_its_run_log(tmp_path):
    folder = make_folder(tmp_path, {corner: GOOD[corner] for corner in wires.CORNERS})
    for corner in wires.CORNERS:
        for load in ("1.5e-16", "3e-16"):
            run = folder / corner / "spec" / "pfd_reset" / f"{corner}_cwire_{load}_temp_{wires.TEMPS[corner]:.1f}"
            (run / "command.log").rename(run / "run.log")
    lines = wires.cpu_lines(folder)
    assert next(line for line in lines if line[0] == "pfd_reset")[1:] == ["not printed"] * 6
    (run / "run.log").unlink()
    with pytest.raises(wires.TableError):
        wires.cpu_lines(folder)
