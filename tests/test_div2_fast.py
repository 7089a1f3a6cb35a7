import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "div2_fast.sp"
PERIOD = 1 / 5.5e9
NAMES = ("divides", "cycles", "period_ps", "swing_mv")


def check(tmp_path, sources):
    """The deck's own run and division check on ideal outputs in place of DIV2; returns its figures."""
    text = DECK.read_text()
    tran = re.search(r"(?im)^\.tran .*$", text)[0]
    control = re.search(r"(?ims)^\.control$.*?^\.endc$", text)[0]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "check.sp").write_text(f"division check on ideal outputs\n{sources}\n{tran}\n{control}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    log = done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log) if name in NAMES}
    return found, log


def outputs(period, delay=50e-12, low=0.3, high=0.6, swap=False):
    """Complementary square outputs of the given period with 20 ps edges."""
    width = period / 2 - 20e-12
    first, second = (high, low) if swap else (low, high)
    return (f"voutp outp 0 pulse({first} {second} {delay} 20p 20p {width} {period})\n"
            f"voutn outn 0 pulse({second} {first} {delay} 20p 20p {width} {period})\n"
            "rp outp 0 1k\nrn outn 0 1k")


def test_half_rate_outputs_divide_in_both_polarities(tmp_path):
    for swap in (False, True):
        found, log = check(tmp_path, outputs(2 * PERIOD, swap=swap))
        assert found["divides"] == 1, log
        assert found["cycles"] == 20
        assert found["period_ps"] == pytest.approx(363.64, abs=0.05)
        assert found["swing_mv"] == pytest.approx(600, abs=1)


def test_full_rate_three_halves_and_a_stalled_pair_do_not_divide(tmp_path):
    found, _ = check(tmp_path, outputs(PERIOD))
    assert found["divides"] == 0 and found["period_ps"] == pytest.approx(181.82, abs=0.05)
    found, _ = check(tmp_path, outputs(2 * PERIOD / 3))
    assert found["divides"] == 0
    found, _ = check(tmp_path, "voutp outp 0 0.6\nvoutn outn 0 0.3")
    assert found["divides"] == 0 and found["period_ps"] == 0 and found["swing_mv"] == pytest.approx(0, abs=1e-6)


def test_a_free_running_pair_slips_off_the_clock(tmp_path):
    for share in (0.98, 1.02):
        found, _ = check(tmp_path, outputs(2 * PERIOD * share))
        assert found["divides"] == 0
        assert found["period_ps"] == pytest.approx(363.64 * share, rel=2e-3)


def test_a_small_or_late_output_does_not_divide(tmp_path):
    found, _ = check(tmp_path, outputs(2 * PERIOD, low=0.44, high=0.46))
    assert found["divides"] == 0 and found["swing_mv"] == pytest.approx(40, abs=1)
    found, _ = check(tmp_path, outputs(2 * PERIOD, delay=10 * PERIOD))
    assert found["divides"] == 0


def test_a_missing_output_voids_the_run(tmp_path):
    found, log = check(tmp_path, "voutp outp 0 pulse(0.3 0.6 50p 20p 20p 162p 364p)\nrp outp 0 1k")
    assert re.search(r"(?i)error|no such vector", log)
    assert found.get("divides") != 1
