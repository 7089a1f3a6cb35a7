"""Split-load sweep of DIV2: edges and swing against the ratio R1:R2 at fixed R1."""

import argparse
import multiprocessing
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import divider  # noqa: E402
from kobring import ngspice  # noqa: E402

RATIOS = (None, 8.0, 4.0, 2.0, 1.0)  # R1:R2, None for an unsplit load
CORNERS = {
    "tt 25 C": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss 125 C": dict(process="ss", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
}
RESOLUTION_GHZ = 0.25
# The sweep compares whole ranges, so it searches wider than the divider bench, which stops at its rows' margin
FLOOR_GHZ = 2.0
CEILING_GHZ = 10.0
SWING_GHZ = 5.5  # the least swing of the range is at its top
LOAD = re.compile(r"^(R[ms]2[pn] \S+ \S+) \{\d+\*rscale\}$", re.M)
TOP = re.compile(r"^Rm1p \S+ \S+ \{(\d+)\*rscale\}$", re.M)


def swept_cell(ratio, folder):
    """A copy of kobring_div2 with R2 set for the ratio; R2 of a fraction of an ohm leaves the load unsplit."""
    text = (ROOT / "spice" / "kobring_div2.sp").read_text()
    r1 = TOP.search(text)
    if not r1:
        raise SystemExit("no R1 (Rm1p) found in kobring_div2")
    r2 = 1e-3 if ratio is None else float(r1[1]) / ratio
    text, count = LOAD.subn(lambda match: f"{match[1]} {{{r2:.4g}*rscale}}", text)
    if count != 4:
        raise SystemExit(f"expected four R2 loads in kobring_div2, found {count}")
    path = folder / f"kobring_div2_{'unsplit' if ratio is None else f'{ratio:g}'}.sp"
    path.write_text(text)
    return path


def sweep_corner(name, corner, options, others):
    folder = options.out / name.split()[0]
    folder.mkdir(exist_ok=True)
    rscale = corner["rscale"] if options.rscale is None else options.rscale
    os.environ.update(KOBRING_RUN=str(folder), SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
                      SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_RSCALE=str(rscale),
                      SIGNOFF_CSCALE=str(corner["cscale"]), SIGNOFF_CWIRE=str(options.cwire))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        os.environ.pop(key, None)
    rows, vring = [], None
    for ratio in RATIOS:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in others + [swept_cell(ratio, folder)]))
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        vdd = corner["vdd"]
        if vring is None:
            vring = divider.ring_supply(vdd)
            print(f"{name:9s} R at {rscale:g}: taps driven at the ring's swing, 0 to {vring:.4f} V", flush=True)
        record = []
        f_low, f_high = divider.div2_edges(vdd, vring, record, floor=FLOOR_GHZ, ceiling=options.ceiling,
                                            resolution=RESOLUTION_GHZ)
        swing = divider.div2_swing(SWING_GHZ, vdd, vring, record)[0]
        label = "unsplit" if ratio is None else f"{ratio:g}:1"
        rows.append((name, label, f_low, f_high, swing))
        print(f"{name:9s} {label:8s} f_low {f_low:6.2f} GHz  f_high {f_high:6.2f} GHz  swing {1e3 * swing:4.0f} mV",
              flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", type=Path, help="netlist of the other blocks (default: spice/kobring_*.sp)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "div2_sweep")
    parser.add_argument("--ceiling", type=float, default=CEILING_GHZ, help="top of the high-edge search (GHz)")
    parser.add_argument("--cwire", type=float, default=0.15e-15, help="wire load on each local net (F)")
    parser.add_argument("--rscale", type=float, help="R of every corner as a share of nominal (default: the corner's)")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice each")
    options = parser.parse_args()
    options.out = options.out.resolve()
    options.out.mkdir(parents=True, exist_ok=True)
    if options.cells:
        others = [options.cells.resolve()]
    else:
        others = [path for path in sorted((ROOT / "spice").glob("kobring_*.sp"))
                  if path.stem not in ("kobring_div2", "kobring_top")]

    # The corners run in their own processes because each sets the corner through the environment.
    jobs = [(name, corner, options, others) for name, corner in CORNERS.items()]
    if options.jobs > 1:
        with multiprocessing.get_context("fork").Pool(min(options.jobs, len(jobs))) as pool:
            found = pool.starmap(sweep_corner, jobs)
    else:
        found = [sweep_corner(*job) for job in jobs]
    rows = [row for corner_rows in found for row in corner_rows]

    table = ["| corner | R1:R2 | f_low (GHz) | f_high (GHz) | swing at 5.5 GHz (mV) |", "|---|---|---|---|---|"]
    table += [f"| {name} | {label} | {f_low:.2f} | {f_high:.2f} | {1e3 * swing:.0f} |"
              for name, label, f_low, f_high, swing in rows]
    rscale = "the corner's" if options.rscale is None else f"{options.rscale:g}"
    table.insert(0, f"cwire {options.cwire:g} F, R at {rscale}\n")
    (options.out / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, divider.measure.MeasureError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
