import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plot_model  # noqa: E402
import plot_tuning  # noqa: E402
from kobring.model import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MOMENTS = {"release": 0.1e-6, "bias": 0.108e-6, "search": 0.62e-6, "band": 3.404e-6, "acquire": 3.404e-6,
           "lock": 4.432e-6, "track": 4.432e-6, "settled": 5.3e-6}
WINDOW = {"hi_rise": 0.455, "lo_fall": 0.245}
SMALL_PNG = 150e3


def cold_start_run():
    time = np.arange(0, 12e-6, 10e-9)
    reference = 4e-9 * np.arange(1, 3000)
    return {"time": time, "freq_hz": np.interp(time, [0, 3.4e-6, 12e-6], [3e9, 5e9, 5e9]),
            "vctrl": np.full(time.size, 0.35), "temp": np.full(time.size, 25.0),
            "band": ([0.0, 1e-6, 2e-6], [0, 5, 11]), "trim": ([0.0, 1e-10], [0, 512]),
            "reference": reference, "errors": -100e-12 * np.exp(-(reference - 3.4e-6) / 0.5e-6)}


# STEPS

def test_steps_run_from_reset_to_track():
    spans = plot_model.step_spans(MOMENTS, 12e-6)
    assert [name for name, _, _ in spans] == ["reset", "bias", "search", "acquire", "track"]
    assert spans[0] == ("reset", 0.0, 0.108e-6)
    assert spans[2] == ("search", 0.62e-6, 3.404e-6)
    assert spans[-1] == ("track", 4.432e-6, 12e-6)


def test_steps_out_of_order_fail():
    with pytest.raises(ModelError):
        plot_model.step_spans(dict(MOMENTS, search=0.1e-6), 12e-6)
    with pytest.raises(ModelError):
        plot_model.step_spans(MOMENTS, 4e-6)
    with pytest.raises(KeyError):
        plot_model.step_spans({"bias": 0.1e-6}, 12e-6)


def test_levels_hold_the_last_value_to_the_end():
    times, values = plot_model.levels([0.0, 1e-6], [3, 7], 5e-6)
    assert list(times) == [0.0, 1e-6, 5e-6] and list(values) == [3, 7, 7]
    for bad in (([], []), ([0.0, 1e-6], [3]), ([0.0, 6e-6], [3, 7])):
        with pytest.raises(ModelError):
            plot_model.levels(*bad, 5e-6)


def test_fit_name():
    assert plot_model.fit_name("tests/cases/fit_ss.json") == "ss"


# PLOTS

def test_cold_start_plot_is_written_and_small(tmp_path):
    path = tmp_path / "cold_start.png"
    spans = plot_model.step_spans(MOMENTS, 12e-6)
    plot_model.plot_cold_start(cold_start_run(), MOMENTS, spans, 5e9, WINDOW, "Loop model, tt fit", path)
    assert path.read_bytes()[:4] == b"\x89PNG" and path.stat().st_size < SMALL_PNG


def test_ramp_plot_is_written_and_small(tmp_path):
    path = tmp_path / "ramp.png"
    run = cold_start_run()
    run["temp"] = np.interp(run["time"], [0, 1e-6, 6e-6, 12e-6], [-40, -40, 125, -40])
    plot_model.plot_ramp(run, 1e-6, WINDOW, "Loop model, tt fit", path)
    assert path.read_bytes()[:4] == b"\x89PNG" and path.stat().st_size < SMALL_PNG


def test_garbled_runs_are_not_plotted(tmp_path):
    spans = plot_model.step_spans(MOMENTS, 12e-6)
    run = cold_start_run()
    del run["vctrl"]
    with pytest.raises(KeyError):
        plot_model.plot_cold_start(run, MOMENTS, spans, 5e9, WINDOW, "", tmp_path / "a.png")
    run = cold_start_run()
    run["band"] = ([0.0, 13e-6], [0, 11])
    with pytest.raises(ModelError):
        plot_model.plot_cold_start(run, MOMENTS, spans, 5e9, WINDOW, "", tmp_path / "b.png")
    assert not list(tmp_path.glob("*.png"))


# TUNING CURVES

def write_bands(path, rows, label="# tt 0.7 V -40 C"):
    path.write_text(f"{label}\n# band vctrl f_hz\n" + "".join(f"{b} {v} {f}\n" for b, v, f in rows))
    return path


def test_tuning_table_is_read_with_its_label(tmp_path):
    path = write_bands(tmp_path / "ring_bands.txt", [(0, 0.245, 2.67e9), (0, 0.455, 3.58e9), (15, 0.455, 6.2e9)])
    label, data = plot_tuning.read_bands(path)
    assert label == "tt 0.7 V -40 C"
    assert data.shape == (3, 3)
    assert data[1, 2] == pytest.approx(3.58e9) and data[2, 0] == 15


@pytest.mark.parametrize("rows", [[(0, 0.245), (1, 0.455)], [(16, 0.245, 3e9), (0, 0.455, 3e9)],
                                  [(0, 0.245, -3e9), (0, 0.455, 3e9)], [(0.5, 0.245, 3e9), (0, 0.455, 3e9)],
                                  [(0, "nan", 3e9), (0, 0.455, 3e9)], [(0, 0.245, 3e9)]])
def test_garbled_tuning_tables_fail(tmp_path, rows):
    path = tmp_path / "ring_bands.txt"
    path.write_text("# tt\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    with pytest.raises(ValueError):
        plot_tuning.read_bands(path)


def test_tuning_plot_needs_its_tables(tmp_path):
    with pytest.raises(ValueError):
        plot_tuning.main([], tmp_path / "none.png")
    with pytest.raises(OSError):
        plot_tuning.main([tmp_path / "missing" / "ring_bands.txt"], tmp_path / "missing.png")
    path = write_bands(tmp_path / "ring_bands.txt", [(0, 0.245, 2.67e9), (0, 0.455, 3.58e9)])
    plot_tuning.main([path], tmp_path / "tuning.png", "Ring tuning at tt")
    assert (tmp_path / "tuning.png").stat().st_size < SMALL_PNG


# MAKEFILE

def test_make_alone_runs_the_model_start():
    rules = [line.split(":")[0] for line in (ROOT / "Makefile").read_text().splitlines()
             if line and line[0] not in "\t#." and ":" in line and ":=" not in line and "?=" not in line]
    assert rules[0] == "start"
