#!/usr/bin/env python3
"""Reset bench: output bits of kobring_ctrl that are unknown in Icarus during and after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kobring.ngspice import cpu_minutes  # noqa: E402

TESTBENCH = ROOT / "benches" / "reset_tb.sv"
OUTPUT_BITS = 115    # every output port of kobring_ctrl
SAMPLES = 2010       # 10 reference cycles in reset and 2000 after release, as in the testbench
REPORT = re.compile(r"^reset_report outputs=(\d+) samples=(\d+) unknown=(\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def unknown_outputs(log):
    """Output bits that were X or Z in any sample, from the testbench's log."""
    reports = REPORT.findall(log)
    if len(reports) != 1:
        raise BenchError(f"expected one reset_report line, found {len(reports)}")
    outputs, samples, unknown = map(int, reports[0])
    if outputs != OUTPUT_BITS or samples != SAMPLES:
        raise BenchError(f"report covers {outputs} bits in {samples} samples, not {OUTPUT_BITS} in {SAMPLES}")
    listed = re.findall(r"^reset_unknown_bit (\d+)$", log, re.M)
    if len(listed) != unknown or unknown > outputs:
        raise BenchError(f"report counts {unknown} unknown bits but lists {len(listed)}")
    return unknown


def simulate(folder, rtl=ROOT / "rtl"):
    """Compile the logic in rtl with the testbench in Icarus, run it and return its log."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no *.sv in {rtl}")
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    log = ran.stdout + ran.stderr
    (folder / "reset.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("KOBRING_RUN", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        count = unknown_outputs(simulate(folder))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
