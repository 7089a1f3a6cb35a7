"""Tables of the block rows and the fits at the corner's wire load and at twice it, from the runs of make wires."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
TEMPS = {"tt": 25, "ss": 125, "ff": -40}
LOAD_WORDS = ("0.15e-15", "0.3e-15")  # as make wires names the fit runs
LOADS = tuple(map(float, LOAD_WORDS))
# preset_settle is left out: its deck carries no wire load, so signoff refuses cwire for it
BENCHES = ("ring", "divider", "pump", "ring_start", "pfd_reset", "bias_settle", "div2_fast")
HOT_ROWS = ("divider_low_edge", "divider_high_edge", "divider_swing", "divider_no_false_count")
FIT_FIGURES = {
    "fit_band0_ghz": ("band 0 at vmid and 25 C (GHz)", "{:.3f}"),
    "fit_band15_ghz": ("band 15 at vmid and 25 C (GHz)", "{:.3f}"),
    "fit_kvco_pct_per_v": ("Kvco at 25 C (%/V)", "{:.1f}"),
    "fit_kvco_min_pct_per_v": ("least Kvco (%/V)", "{:.1f}"),
    "fit_trim_lsb_down_pct": ("trim LSB, down (%)", "{:.4f}"),
    "fit_trim_lsb_up_pct": ("trim LSB, up (%)", "{:.4f}"),
    "fit_charge_gain": ("pump charge gain", "{:.4g}"),
    "fit_reset_ps": ("PFD reset (ps)", "{:.1f}"),
    "fit_window_hi_v": ("window high trip (V)", "{:.4f}"),
    "fit_window_lo_v": ("window low trip (V)", "{:.4f}"),
    "fit_window_hyst_mv": ("window hysteresis (mV)", "{:.1f}"),
    "fit_cpu_minutes": ("CPU (min)", "{:.1f}"),
}
BEGIN = ".. Tables written by benches/wires.py"
END = ".. End of the tables written by benches/wires.py"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
CPU = re.compile(r"^cpu_minutes = (\d+\.?\d*)\s*$", re.M)


class TableError(RuntimeError):
    pass


# LIMITS
def limits(paths):
    """Rows of the block benches: name to (figure, min, max, unit), in the order of the files."""
    found = {}
    for path in paths:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
        for row in config.get("spec", []):
            # rows that fix cwire in their own `at` are the doubled-load copies, which the hot table shows
            if row["figure"].split(".")[0] in BENCHES and not row.get("stretch") and "cwire" not in row.get("at", {}):
                found[row["name"]] = (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""))
    if not found:
        raise TableError(f"no row of {', '.join(BENCHES)} in {', '.join(map(str, paths))}")
    return found


def margin(value, low, high):
    """Distance inside the nearer limit as a share of that limit: positive where met, negative where missed."""
    shares = []
    for bound, sign in ((low, 1), (high, -1)):
        if bound is None:
            continue
        if bound == 0:
            raise TableError("a limit of zero has no margin as a share of itself")
        shares.append(sign * (value - bound) / abs(bound))
    if not shares:
        raise TableError("a row without a limit has no margin")
    return min(shares)


def least(margins):
    """Corner and value of the least margin; a tie goes to the corner named first in CORNERS."""
    ranked = sorted(margins.items(), key=lambda item: (item[1], CORNERS.index(item[0])))
    return ranked[0]


# RUNS
def read_values(path):
    """values.csv of signoff sim: {(row, corner, cwire, temp): value}. A point that also sets other parameters
    (a row's own rscale and cscale) is keyed with them as a fifth item."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            words = (line["where"] or "").split()
            changes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            others = " ".join(f"{name}={value}" for name, value in sorted(changes.items())
                              if name not in ("cwire", "temp"))
            try:
                key = (line["row"], words[0], float(changes["cwire"]), float(changes["temp"])) + ((others,) if others else ())
                found[key] = float(line["value"])
            except (IndexError, KeyError, ValueError):
                raise TableError(f"{path}: cannot read the line {line}") from None
    return found


def value_at(values, row, corner, load, temp, low, high):
    """The row's value at the corner, load and temperature, the one of least margin where the row has several
    points there (its own R and C); None where it has none."""
    found = [value for (name, where, cwire, at, *_), value in values.items()
             if name == row and where == corner and abs(cwire - load) < 1e-20 and at == temp]
    return min(found, key=lambda value: margin(value, low, high)) if found else None


def read_figures(path, names):
    """The `name = number` lines of a bench's output. Every name asked for must be there once, as a number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for name, word in FIGURE.findall(path.read_text()):
        if name in names:
            if name in found:
                raise TableError(f"{path} prints {name} twice")
            try:
                found[name] = float(word)
            except ValueError:
                raise TableError(f"{path}: {name} = {word} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise TableError(f"{path} does not print {', '.join(missing)}")
    return found


def cpu_minutes(log):
    """CPU time that a bench printed in its log, or None where it printed none."""
    path = Path(log)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = CPU.findall(path.read_text())
    if len(found) > 1:
        raise TableError(f"{path} prints its CPU time {len(found)} times")
    return float(found[0]) if found else None


# TABLES
def percent(share):
    text = f"{100 * share:+.1f} %"
    return "0.0 %" if text in ("+0.0 %", "-0.0 %") else text


def number(value):
    return f"{value:.4g}"


def limit_text(low, high, unit):
    words = [f"at least {low:g}" if low is not None else "", f"at most {high:g}" if high is not None else ""]
    return " and ".join(word for word in words if word) + f" {unit}".rstrip()


def row_lines(rows, values):
    """One line a row, with each figure, margin and change worst over the corners; rows without values go to missing."""
    lines, missing = [], []
    for name, (_, low, high, unit) in rows.items():
        figures = {load: {corner: value_at(values, name, corner, load, TEMPS[corner], low, high) for corner in CORNERS}
                   for load in LOADS}
        absent = [f"{corner} at {load * 1e15:g} fF" for load in LOADS for corner in CORNERS
                  if figures[load][corner] is None]
        if absent:
            missing.append(f"{name} ({', '.join(absent)})")
            lines.append([name] + ["none"] * 6 + [limit_text(low, high, unit)])
            continue
        margins = {load: {corner: margin(figures[load][corner], low, high) for corner in CORNERS} for load in LOADS}
        changes = {corner: margins[LOADS[1]][corner] - margins[LOADS[0]][corner] for corner in CORNERS}
        worst = {load: least(margins[load]) for load in LOADS}
        corner, change = least(changes)
        lines.append([name] + [f"{number(figures[load][worst[load][0]])} ({worst[load][0]})" for load in LOADS]
                     + [percent(worst[load][1]) for load in LOADS]
                     + [f"{percent(change)} ({corner})", limit_text(low, high, unit)])
    return lines, missing


def hot_lines(rows, values):
    """The divider rows at 125 C and twice the wire load on every corner."""
    lines, missing = [], []
    for name in HOT_ROWS:
        _, low, high, unit = rows[name]
        figures = {corner: value_at(values, name, corner, LOADS[1], 125, low, high) for corner in CORNERS}
        if None in figures.values():
            missing.append(f"{name} at 125 C ({', '.join(c for c, v in figures.items() if v is None)})")
            lines.append([name] + ["none"] * 3 + [limit_text(low, high, unit), "none"])
            continue
        corner, share = least({corner: margin(value, low, high) for corner, value in figures.items()})
        lines.append([name] + [number(figures[corner]) for corner in CORNERS]
                     + [limit_text(low, high, unit), f"{percent(share)} ({corner})"])
    return lines, missing


def fit_lines(fits):
    lines = []
    for name, (label, form) in FIT_FIGURES.items():
        lines.append([label] + [form.format(fits[corner, load][name]) for corner in CORNERS for load in LOADS])
    return lines


def cpu_lines(folder):
    lines = []
    for bench in BENCHES:
        cells = [bench]
        for corner in CORNERS:
            for load in LOADS:
                run = folder / corner / "spec" / bench / f"{corner}_cwire_{load:g}_temp_{TEMPS[corner]:.1f}"
                # a plain deck's run leaves run.log, which prints no CPU time
                log = run / "command.log" if (run / "command.log").is_file() else run / "run.log"
                minutes = cpu_minutes(log)
                cells.append("not printed" if minutes is None else f"{minutes:.1f}")
        lines.append(cells)
    return lines


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def tables(folder, rows, stamp):
    """The text between the markers of doc/wires.rst, and the list of what was not measured."""
    values = {}
    for corner in CORNERS:
        values.update(read_values(folder / corner / "spec" / "values.csv"))
    lines, missing = row_lines(rows, values)
    hot, absent = hot_lines(rows, read_values(folder / "divider_125" / "spec" / "values.csv"))
    missing += absent
    fits = {(corner, load): read_figures(folder / "fit" / f"{corner}_{word}.txt", FIT_FIGURES)
            for corner in CORNERS for load, word in zip(LOADS, LOAD_WORDS)}

    loads = [f"{load * 1e15:g} fF" for load in LOADS]
    text = [BEGIN, "", f"Made by ``make wires`` at commit {stamp}. Every figure is on transistors (schematic with wire",
            "loads).", ""]
    text.append(list_table("Block rows at each corner's own temperature, worst over tt, ss and ff",
                           ["row", f"at {loads[0]}", f"at {loads[1]}", f"margin at {loads[0]}",
                            f"margin at {loads[1]}", "change in margin", "limit"], lines))
    text.append(list_table(f"Divider rows at 125 C and {loads[1]}",
                           ["row", "tt", "ss", "ff", "limit", "least margin"], hot))
    text.append(list_table("Fits, ring at 25 C, pump, PFD and window at the corner's own temperature",
                           ["parameter"] + [f"{corner} {load}" for corner in CORNERS for load in loads],
                           fit_lines(fits)))
    text.append(list_table("CPU minutes of each bench run, script and ngspice",
                           ["bench"] + [f"{corner} {load}" for corner in CORNERS for load in loads], cpu_lines(folder)))
    return "\n".join(text) + "\n" + END, missing


def splice(document, generated):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError("the document needs exactly one pair of table markers")
    head, rest = document.split(BEGIN)
    return head + generated + rest.split(END)[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the runs (build/wires)")
    parser.add_argument("--doc", type=Path, help="document whose tables are replaced")
    parser.add_argument("--limits", type=Path, nargs="+",
                        default=[ROOT / "signoff" / "kobring.limits.toml", ROOT / "signoff" / "kobring.toml"])
    options = parser.parse_args()
    stamp = options.folder / "commit.txt"
    if not stamp.is_file():
        raise TableError(f"{stamp} is missing")
    generated, missing = tables(options.folder, limits(options.limits), stamp.read_text().strip())
    if options.doc:
        options.doc.write_text(splice(options.doc.read_text(), generated))
    else:
        print(generated)
    if missing:
        raise TableError("not measured: " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wires table failed: {error}", file=sys.stderr)
        sys.exit(1)
