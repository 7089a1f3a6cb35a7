"""Build the control logic for ngspice's d_cosim and read the value change dumps of its decks."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "kobring_ctrl_cosim.so"


class CosimError(RuntimeError):
    pass


def build(folder):
    """Compile model/kobring_ctrl_cosim.sv and rtl/*.sv with vlnggen into folder and return the library's path.

    vlnggen names its output after the first argument ending in .v, so with .sv sources alone it writes
    a file called .so in the current folder, which is renamed here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "verilator"):
        if not shutil.which(tool):
            raise CosimError(f"{tool} is not installed")
    sources = [ROOT / "model" / "kobring_ctrl_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["ngspice", "-b", "vlnggen", "--", "--top-module", "kobring_ctrl_cosim", *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    built = folder / ".so"
    if result.returncode != 0 or not built.is_file():
        raise CosimError(f"vlnggen did not build the library, see {folder / 'vlnggen.log'}")
    return built.replace(folder / LIBRARY)


def read_vcd(path):
    """Changes of every one-bit wire in a VCD file, as {name: [(time, value), ...]} with time in the file's unit."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"no dump {path}")
    text = path.read_text()
    if "$enddefinitions" not in text:
        raise CosimError(f"{path} has no header")
    head, body = text.split("$enddefinitions", 1)
    codes = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", head))
    if not codes:
        raise CosimError(f"{path} declares no wires")
    changes = {name: [] for name in codes.values()}
    time = 0  # $dumpvars ahead of the first time stamp gives the values at 0
    for token in body.split()[1:]:
        if token.startswith("#"):
            time = int(token[1:])
        elif token[0] in "01xzXZ" and token[1:] in codes:
            changes[codes[token[1:]]].append((time, token[0].lower()))
        elif not token.startswith("$"):
            raise CosimError(f"{path}: unexpected token {token!r}")
    return changes


def value_at(changes, name, time):
    """The bit name holds at time (after the changes at time), as '0', '1', 'x' or 'z'."""
    if name not in changes:
        raise CosimError(f"no wire {name}")
    value = None
    for when, bit in changes[name]:
        if when > time:
            break
        value = bit
    if value is None:
        raise CosimError(f"{name} has no value at {time}")
    return value


def word_at(changes, prefix, width, time):
    """The unsigned number on wires prefix{width-1} .. prefix0 at time; an unknown bit raises."""
    bits = "".join(value_at(changes, f"{prefix}{index}", time) for index in reversed(range(width)))
    if set(bits) - {"0", "1"}:
        raise CosimError(f"{prefix} is {bits} at {time}")
    return int(bits, 2)


def first_time(changes, name, value, after=0):
    """The first time at or after after when name changes to value."""
    for when, bit in changes.get(name, []):
        if when >= after and bit == value:
            return when
    raise CosimError(f"{name} never becomes {value} after {after}")
