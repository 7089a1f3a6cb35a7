"""Plot the lock transient of a loop run: vctrl and the phase error at the PFD's pins."""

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
    parser.add_argument("run", type=Path, help="folder of a loop run (wave.txt and phase_error.txt)")
    parser.add_argument("--out", type=Path, default=ngspice.ROOT / "doc" / "plots" / "lock_transient.png")
    parser.add_argument("--title", default="Closed loop on transistors, tt, 5.0 GHz mode, 20 ps reference step")
    args = parser.parse_args()

    time, (_, _, _, _, vctrl) = ngspice.read_table(args.run / "wave.txt", 5)
    edges, errors = np.loadtxt(args.run / "phase_error.txt", unpack=True)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time * 1e9, vctrl * 1e3, lw=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(edges * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.axhline(0, color="gray", lw=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
