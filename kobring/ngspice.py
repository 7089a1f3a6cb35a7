"""Run ngspice decks for the command benches and read what they write."""

import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice reports these and still exits 0, so every log is searched
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname")


KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_EXTRA = ("BUFx2_ASAP7_75t_R",)  # used by the benches themselves


class SimulationError(RuntimeError):
    pass


def shared_file(path, text):
    """Write a file that runs on other threads may be reading: left alone when it already holds text, else
    written beside it and renamed over it, so that no reader sees it part written.

    The fit bench's threads each wrote the merged cells in place, and one ngspice read the file while another
    thread had it truncated (faults run of 768ea8f on the CI machine: bands.sp stopped with Error).
    """
    path = Path(path)
    try:
        if path.read_text() == text:
            return path
    except FileNotFoundError:
        pass
    spare = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, path)
    return path


def kit_cells(names):
    """The kit's netlists of these cells, with the device names and widths that the OSDI model takes.
    Continuation lines are joined to the lines they continue, so that the netlist can be merged
    (merge_parallel)."""
    text = KIT_NETLIST.read_text(errors="replace")
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends", text)
        if not match:
            raise SimulationError(f"the kit has no cell {name}")
        parasitics = re.findall(rf"(?ims)^\.subckt PM_{re.escape(name)}%.*?^\.ends", text)
        body = re.sub(r"(?im)^m(\w+)", r"NM\1", match[0])
        found += parasitics + [re.sub(r"(?i)\s+W=\S+", "", body)]
    return re.sub(r"\n\+\s*", " ", "\n".join(found)) + "\n"


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, or a hand-run stand-in for each."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("KOBRING_RUN", ROOT / "build" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        process = os.environ.get("SIGNOFF_PROCESS", "tt").upper()
        temp = os.environ.get("SIGNOFF_TEMP", "25")
        vdd = os.environ.get("SIGNOFF_VDD", "0.7")
        header = folder / "header.spice"
        shared_file(header, f".include {pdk}/asap7/models/ngspice/7nm_{process}.pm\n.temp {temp}\n.param vdd={vdd}\n"
                    f".param rscale={os.environ.get('SIGNOFF_RSCALE', 1)} cscale={os.environ.get('SIGNOFF_CSCALE', 1)}"
                    f" cwire={os.environ.get('SIGNOFF_CWIRE', '0.15e-15')}\n")
    if not netlist:
        netlist = folder / "cells.spice"
        own = [path for path in sorted((ROOT / "spice").glob("kobring_*.sp")) if path.stem != "kobring_top"]
        used = set(re.findall(r"(?im)^x\S*\s.*\s(\w+_ASAP7_75t_R)\s*$", "\n".join(path.read_text() for path in own)))
        shared_file(netlist, "".join(f".include {path}\n" for path in own) + kit_cells(sorted(used | set(KIT_EXTRA))))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        shared_file(folder / ".spiceinit", f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return folder, Path(header), Path(netlist)


def corner():
    """The corner's supply and temperature as numbers."""
    return float(os.environ.get("SIGNOFF_VDD", 0.7)), float(os.environ.get("SIGNOFF_TEMP", 25))


def run(name, body, folder=None, minutes=30, cells=True, userinit=None):
    """Write NAME.sp with the corner's header and cells ahead of body, run it, and return the log.

    body holds the circuit, the analysis and a .control block that writes results to files. With cells false
    the deck brings its own subcircuits. userinit is a folder whose .spiceinit this run reads in place of
    the corner's.
    """
    where, header, netlist = environment()
    folder = Path(folder or where)
    deck = folder / f"{name}.sp"
    cells = f".include {netlist}\n" if cells else ""
    deck.write_text(f"* {name}\n.include {header}\n{cells}{body}\n.end\n")
    log = folder / f"{name}.log"
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(where))
    if userinit:
        env["SPICE_USERINIT_DIR"] = str(userinit)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60, text=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} had not finished after {minutes} minutes") from None
    log.write_text(done.stdout)
    if done.returncode or FATAL.search(done.stdout):
        line = FATAL.search(done.stdout)
        raise SimulationError(f"{deck}: {line[0].strip() if line else 'exit code ' + str(done.returncode)}; see {log}")
    return done.stdout


def with_shorter_steps(steps, attempt, name):
    """attempt(step) at each step in turn until one finishes; only a collapsed time step moves on to the next.

    The kit's BSIM-CMG model now and then stalls a transient at a step that suits the circuit, so each deck
    names the steps it may fall back to. None stands for ngspice's own limit.
    """
    steps = tuple(steps)
    if not steps:
        raise ValueError("no time step to try")
    for step, following in zip(steps, steps[1:] + (None,)):
        try:
            return attempt(step)
        except SimulationError as error:
            if following is None or "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: time-step stall at {_step_label(step)}, run again at {_step_label(following)}", flush=True)


def _step_label(step):
    return "the default step" if step is None else f"a {step * 1e12:g} ps step"


def cpu_seconds(own=False):
    """CPU of the runs this process has started and waited for, and with own its own CPU as well."""
    who = (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF) if own else (resource.RUSAGE_CHILDREN,)
    return sum(used.ru_utime + used.ru_stime for used in map(resource.getrusage, who))


def cpu_minutes():
    """CPU minutes of a bench: its own and those of every run it has started and waited for."""
    return cpu_seconds(own=True) / 60


def workers(wanted):
    """Parallel workers for a bench: wanted, but never more than half the cores that this process may use,
    and at least one.

    Sign-off runs as many benches at once as there are cores, so a bench's own workers only add runs that
    share a core, which cost up to half again the CPU of the same decks."""
    if wanted < 1:
        raise ValueError("a bench needs at least one worker")
    return min(wanted, max(1, len(os.sched_getaffinity(0)) // 2))


def read_table(path, columns):
    """Read a wrdata file of `columns` vectors: returns time and a list of value arrays.

    wrdata writes a time column before every vector, so the file has 2 * columns numbers a row.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def measures(log, names):
    """Values of .meas results in a log. A measure that failed or is missing raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match or re.search(rf"(?im)^.*\b{re.escape(name)}\b.*failed", log):
            raise SimulationError(f"measure {name} found nothing")
        found[name] = float(match[1])
    return found


# PARALLEL DEVICES
DEVICE = re.compile(r"(?i)^(N\S*)((?:\s+\S+){4})\s+([A-Za-z_]\w*)((?:\s+\w+=[^\s={}()]+)*)\s*$")


def inlined(path, seen=()):
    """Text of a netlist with every .include replaced by the text of the file it names."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"netlist {path} does not exist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if match:
            name = Path(match[1].strip("'\""))
            lines.append(inlined(name if name.is_absolute() else path.parent / name, seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def merge_parallel(text, averaged=()):
    """Netlist text with the devices that share every node, model and parameter inside one subcircuit
    merged into the first of them, with m the sum of their m. Other lines stay as they are.

    A parameter named in averaged may differ between the copies and is not part of the match. The merged
    device carries its mean over the copies, weighted by their m, so that a threshold offset drawn per
    copy (delvtrand) acts as it does to first order across the parallel devices."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise SimulationError("a netlist with continuation lines cannot be merged")
    averaged = {name.lower() for name in averaged}
    kept, merged, groups = [], [], {}
    for line in lines:
        if re.match(r"(?i)^\s*\.(subckt|ends)\b", line):
            groups = {}
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        parameters = dict(item.split("=") for item in match[4].split())
        count = parameters.pop("m", parameters.pop("M", "1"))
        if not re.fullmatch(r"[1-9]\d*", count):
            kept.append(line)
            continue
        spread = {name.lower(): parameters.pop(name) for name in list(parameters) if name.lower() in averaged}
        try:
            spread = {name: float(value) for name, value in spread.items()}
        except ValueError:
            kept.append(line)
            continue
        key = (tuple(match[2].lower().split()), match[3].lower(),
               tuple(sorted((name.lower(), value.lower()) for name, value in parameters.items())),
               tuple(sorted(spread)))
        if key not in groups:
            groups[key] = [len(kept), 0, 0, match, parameters, {name: 0.0 for name in spread}]
            merged.append(groups[key])
            kept.append(line)
        group = groups[key]
        group[1] += int(count)
        group[2] += 1
        for name, value in spread.items():
            group[5][name] += int(count) * value
    for index, count, copies, match, parameters, sums in merged:
        if copies > 1:
            words = [match[1], *match[2].split(), match[3]] + [f"{name}={value}" for name, value in parameters.items()]
            words += [f"{name}={total / count:.6g}" for name, total in sums.items()]
            kept[index] = " ".join(words + [f"m={count}"])
    return "\n".join(kept) + "\n"


def merged_cells(name="cells_merged.spice"):
    """The corner's cells with parallel devices merged (merge_parallel), written to the run folder.
    The file's first line says what it was made from."""
    folder, _, netlist = environment()
    return shared_file(folder / name, f"* {netlist} with parallel devices merged by kobring.ngspice.merge_parallel\n"
                       + merge_parallel(inlined(netlist)))
