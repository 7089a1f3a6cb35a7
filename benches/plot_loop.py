"""Plot the lock transient of a loop run: vctrl and the phase error of the settling run and the transistor check."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a loop run (settle/settle.txt, phase_error.txt, check_error.txt)")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--title", default="5.0 GHz mode, 20 ps reference step, tt")
    args = parser.parse_args()

    time, (_, _, vctrl) = ngspice.read_table(args.run / "settle" / "settle.txt", 3)
    settle_edges, settle_errors = np.loadtxt(args.run / "phase_error.txt", unpack=True)
    check_edges, check_errors = np.loadtxt(args.run / "check_error.txt", unpack=True)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time * 1e9, vctrl * 1e3, lw=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(settle_edges * 1e9, settle_errors * 1e12, ".-", ms=3, lw=0.8,
                label="settling run (loop model's oscillator and dividers)")
    bottom.plot(check_edges * 1e9, check_errors * 1e12, "o", ms=4, mfc="none", label="whole IP on transistors")
    bottom.axhline(0, color="gray", lw=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
