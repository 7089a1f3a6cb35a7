"""Cold start, temperature ramp and start-up timing of the loop model, with their plots."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import loopgain, model, ngspice, startup  # noqa: E402

MODE_GHZ = {0: "4.0", 1: "4.5", 2: "5.0"}
STEP_COLOURS = {"reset": "0.85", "bias": "#fde0c5", "search": "#d6e6f5", "acquire": "#fff2b3", "track": "#dcefd9"}


def step_spans(moments, stop):
    """(step, start, end) of reset, bias, search, acquire and track, each ending where the next begins."""
    edges = [("reset", 0.0), ("bias", moments["bias"]), ("search", moments["search"]),
             ("acquire", moments["acquire"]), ("track", moments["track"]), (None, stop)]
    if any(later < earlier for (_, earlier), (_, later) in zip(edges, edges[1:])):
        raise model.ModelError("the steps of the sequence are out of order: "
                               + ", ".join(f"{name} {time:g}" for name, time in edges))
    return [(name, start, end) for (name, start), (_, end) in zip(edges, edges[1:])]


def levels(times, values, stop):
    """Step-plot points of a field given at its changes, held to stop."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0 or times[-1] > stop:
        raise model.ModelError("a field needs equal, non-empty times and values within the run")
    return np.append(times, stop), np.append(values, values[-1])


def shade(axes, spans):
    for name, start, end in spans:
        axes.axvspan(start * 1e6, end * 1e6, color=STEP_COLOURS[name], linewidth=0, label=name)


def band_and_trim(axes, band, trim, stop, full_trim=False):
    times, values = levels(*band, stop)
    axes.step(times * 1e6, values, where="post", color="C0", linewidth=1)
    axes.set_ylabel("band", color="C0")
    axes.set_ylim(-0.5, 15.5)
    right = axes.twinx()
    times, values = levels(*trim, stop)
    right.step(times * 1e6, values, where="post", color="C3", linewidth=1)
    right.set_ylabel("trim", color="C3")
    if full_trim:
        right.set_ylim(-32, 1055)
    return right


def window_lines(axes, window):
    for key in ("hi_rise", "lo_fall"):
        axes.axhline(window[key] * 1e3, color="0.4", linestyle=":", linewidth=0.8)


def plot_cold_start(run, moments, spans, target_hz, window, title, path):
    """Ring frequency, band and trim, vctrl and phase error against time, over the steps of the sequence.

    run holds time, freq_hz, vctrl, band and trim (each (times, values) at its changes), reference and errors.
    """
    stop = spans[-1][2]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4), dpi=80)
    try:
        draw_cold_start(figure, axes, run, moments, spans, target_hz, window, stop)
        figure.suptitle(title, fontsize=8)
        figure.tight_layout(rect=(0, 0, 1, 0.95))
        figure.savefig(path)
    finally:
        plt.close(figure)


def draw_cold_start(figure, axes, run, moments, spans, target_hz, window, stop):
    for panel in axes:
        shade(panel, spans)
        panel.axvline(moments["lock"] * 1e6, color="C2", linewidth=1)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="upper center", ncol=5, fontsize=7,
                  bbox_to_anchor=(0.5, 0.965), frameon=False)

    axes[0].plot(run["time"] * 1e6, run["freq_hz"] / 1e9, color="k", linewidth=0.8)
    axes[0].axhline(target_hz / 1e9, color="C2", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("ring (GHz)")
    axes[0].text(moments["lock"] * 1e6, 0.05, " locked", color="C2", fontsize=7,
                 transform=axes[0].get_xaxis_transform())

    band_and_trim(axes[1], run["band"], run["trim"], stop, full_trim=True)

    axes[2].plot(run["time"] * 1e6, run["vctrl"] * 1e3, color="k", linewidth=0.8)
    window_lines(axes[2], window)
    axes[2].set_ylabel("vctrl (mV)")

    # before acquire the phase error wraps every reference cycle, so only the closed loop is drawn
    closed = run["reference"] >= moments["acquire"]
    axes[3].plot(run["reference"][closed] * 1e6, run["errors"][closed] * 1e12, color="k", linewidth=0.8)
    axes[3].set_yscale("symlog", linthresh=10)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(0, stop * 1e6)


def plot_ramp(run, hold, window, title, path):
    """Temperature, band and trim, vctrl and phase error against time over the ramp."""
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4), dpi=80)
    try:
        draw_ramp(axes, run, hold, window)
        figure.suptitle(title, fontsize=8)
        figure.tight_layout()
        figure.savefig(path)
    finally:
        plt.close(figure)


def draw_ramp(axes, run, hold, window):
    stop = run["time"][-1]
    axes[0].plot(run["time"] * 1e6, run["temp"], color="k", linewidth=0.8)
    axes[0].set_ylabel("temperature (C)")
    axes[0].text(hold * 1e6, 0.85, " ramp starts", color="C2", fontsize=7, transform=axes[0].get_xaxis_transform())

    # trim is 0 until the reset step loads mid-code, so its axis spans the codes used while tracking
    trim = band_and_trim(axes[1], run["band"], run["trim"], stop)
    times, codes = np.asarray(run["trim"][0], float), np.asarray(run["trim"][1], float)
    used = codes[times >= times[times <= hold][-1]]
    trim.set_ylim(used.min() - 8, used.max() + 8)

    axes[2].plot(run["time"] * 1e6, run["vctrl"] * 1e3, color="k", linewidth=0.6)
    window_lines(axes[2], window)
    axes[2].set_ylabel("vctrl (mV)")

    tracking = run["reference"] >= hold
    axes[3].plot(run["reference"][tracking] * 1e6, run["errors"][tracking] * 1e12, color="k", linewidth=0.5)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(0, stop * 1e6)
    for panel in axes:
        panel.axvline(hold * 1e6, color="C2", linewidth=0.8)


def series(result):
    reference, errors = result.errors()
    return {"time": result.time, "freq_hz": result.freq_hz, "vctrl": result.vctrl, "temp": result.temp,
            "band": result.changes("band"), "trim": result.changes("trim"), "reference": reference,
            "errors": errors}


def fit_name(path):
    return Path(path).stem.removeprefix("fit_")


# COMMANDS

def cold_start(options, folder, logic):
    fit = json.loads(Path(options.fit).read_text())
    lock_us, error_ps, result = model.cold_start_run(fit, options.mode, folder, logic)
    moments, final = startup.from_result(result)
    spans = step_spans(moments, result.case.stop)
    title = (f"Loop model, {fit_name(options.fit)} fit: cold start in the {MODE_GHZ[options.mode]} GHz mode "
             f"at {fit['corner']['temp']:g} C")
    plot_cold_start(series(result), moments, spans, model.TARGET_HZ[options.mode], fit["window"], title, options.out)
    transfer = loopgain.bandwidth(fit, folder / "loopgain")

    print(f"lock_us = {lock_us:.3f}")
    print(f"final_error_ps = {error_ps:.2f}")
    print(f"band = {final['band']}")
    print(f"trim = {final['trim']}")
    print(f"final_vctrl_v = {result.vctrl[-1]:.4f}")
    print(f"final_freq_ghz = {result.freq_hz[-1] / 1e9:.4f}")
    for key, _, _ in startup.MOMENTS[1:]:
        print(f"{key}_after_release_us = {(moments[key] - moments['release']) * 1e6:.3f}")
    print(f"bw_min_mhz = {transfer['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {transfer['bw_max_mhz']:.3f}")
    print(f"peaking_db = {transfer['peaking_db']:.3f}")
    print(f"wrote {options.out}")


def ramp(options, folder, logic):
    fit = json.loads(Path(options.fit).read_text())
    hold = model.RAMP_HOLD
    locked, step_ps, burst_ps, beyond, result = model.ramp_run(fit, options.mode, options.start, folder, logic,
                                                                 hold=hold)
    plan = model.ramp_plan(fit, options.mode, options.start)
    band = result.at("band", hold)
    title = (f"Loop model, {fit_name(options.fit)} fit: {plan['start']} to {plan['end']} to {plan['start']} C ramp, "
             f"100 us each way, {MODE_GHZ[options.mode]} GHz mode,\nband {band} from the search, "
             f"lead {plan['pre_pct'][band]:+.1f} %, drift {plan['drift_pct'][band]:+.1f} %")
    plot_ramp(series(result), hold, fit["window"], title, options.out)

    print(f"ramp_locked = {locked}")
    print(f"track_step_ps = {step_ps:.2f}")
    print(f"track_burst_ps = {burst_ps:.2f}")
    print(f"beyond_window_ns = {beyond * 1e9:.1f}")
    print(f"trim_steps = {model.tracker_steps(result, hold).size}")
    print(f"band = {band}")
    print(f"lead_pct = {plan['pre_pct'][band]:.2f}")
    print(f"ramp_drift_pct = {plan['drift_pct'][band]:.2f}")
    print(f"wrote {options.out}")


def timing(options, folder, logic):
    columns = {}
    for path in options.fits:
        fit = json.loads(Path(path).read_text())
        _, _, result = model.cold_start_run(fit, options.mode, folder / fit_name(path), logic)
        columns[fit_name(path)], final = startup.from_result(result)
        print(f"{fit_name(path)}: " + ", ".join(f"{key} {columns[fit_name(path)][key] * 1e6:.3f} us"
                                               for key, _, _ in startup.MOMENTS)
              + f", band {final['band']}, trim {final['trim']}")
    text = startup.table(columns)
    Path(options.out).write_text(text)
    print(text, end="")
    print(f"wrote {options.out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("cold_start", "ramp"):
        command = commands.add_parser(name)
        command.add_argument("--fit", required=True, help="fit JSON of one corner")
        command.add_argument("--out", required=True, type=Path, help="PNG to write")
    commands.choices["ramp"].add_argument("--start", type=int, default=model.COLD, choices=(model.COLD, model.HOT),
                                          help="temperature at which the ramp starts, degC")
    command = commands.add_parser("timing")
    command.add_argument("--fits", nargs="+", required=True, help="fit JSON of each corner")
    command.add_argument("--out", required=True, type=Path, help="reStructuredText table to write")
    for command in commands.choices.values():
        command.add_argument("--mode", type=int, default=2, choices=(0, 1, 2))
    options = parser.parse_args()

    folder = ngspice.environment()[0]
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    logic = model.build_logic(folder)
    {"cold_start": cold_start, "ramp": ramp, "timing": timing}[options.command](options, folder, logic)
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, loopgain.FitError, OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_model: {error}")
