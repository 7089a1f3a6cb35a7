"""Plot the lock transient of a loop run: the free run's frequency, then vctrl and the phase error of the settling
run and the transistor check."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice  # noqa: E402

FEEDBACK_CYCLES = 20  # ring cycles in one feedback period of the 5.0 GHz mode


def period_frequencies(time, wave, cycles=FEEDBACK_CYCLES):
    """Mean frequency over each run of `cycles` ring cycles, placed at its middle."""
    groups = measure.crossings(time, wave, 0.0)[::cycles]
    if groups.size < 2:
        raise measure.MeasureError(f"fewer than {cycles} ring cycles")
    return (groups[:-1] + groups[1:]) / 2, cycles / np.diff(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a loop run (free/wave.txt, settle/settle.txt, "
                        "phase_error.txt, check_error.txt)")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--title", default="5.0 GHz mode, 20 ps reference step, tt")
    args = parser.parse_args()

    free_time, (n0, n4, *_) = ngspice.read_table(args.run / "free" / "wave.txt", 6)
    middles, frequencies = period_frequencies(free_time, n0 - n4)
    time, (_, _, vctrl) = ngspice.read_table(args.run / "settle" / "settle.txt", 3)
    settle_edges, settle_errors = np.loadtxt(args.run / "phase_error.txt", unpack=True)
    check_edges, check_errors = np.loadtxt(args.run / "check_error.txt", unpack=True)

    figure = plt.figure(figsize=(6, 5.6), dpi=100)
    free, top, bottom = figure.subplots(3, 1, gridspec_kw={"height_ratios": [0.8, 1, 1]})
    free.plot((middles - free_time[-1]) * 1e9, frequencies / 1e6, ".-", ms=3, lw=0.8)
    free.ticklabel_format(axis="y", useOffset=False)
    free.set_xlabel("free run, time before the start (ns)")
    free.set_ylabel("ring (MHz)")
    free.set_title(args.title, fontsize=9)
    top.sharex(bottom)
    top.plot(time * 1e9, vctrl * 1e3, lw=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(settle_edges * 1e9, settle_errors * 1e12, ".-", ms=3, lw=0.8,
                label="settling run (loop model's oscillator and dividers)")
    bottom.plot(check_edges * 1e9, check_errors * 1e12, "o", ms=4, mfc="none", label="whole IP on transistors")
    bottom.axhline(0, color="gray", lw=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
