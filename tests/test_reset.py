import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import reset  # noqa: E402

GOOD = "reset_report outputs=115 samples=2010 unknown=0\nreset_tb.sv:61: $finish called at 8040001 (1ps)\n"
ONE_UNKNOWN = "reset_report outputs=115 samples=2010 unknown=1\nreset_unknown_bit 32\n"


def test_report_known_good():
    assert reset.unknown_outputs(GOOD) == 0


def test_report_one_unknown_bit_counts():
    assert reset.unknown_outputs(ONE_UNKNOWN) == 1


@pytest.mark.parametrize("log", [
    "",
    "reset_tb.sv:61: $finish called at 8040001 (1ps)\n",
    GOOD + GOOD,
    "reset_report outputs=115 samples=2010 unknown=\n",
    "reset_report outputs=115 samples=12 unknown=0\n",
    "reset_report outputs=3 samples=2010 unknown=0\n",
    "reset_report outputs=115 samples=2010 unknown=2\nreset_unknown_bit 32\n",
    "reset_report outputs=115 samples=2010 unknown=0\nreset_unknown_bit 7\n",
])
def test_report_missing_or_garbled_fails(log):
    with pytest.raises(reset.BenchError):
        reset.unknown_outputs(log)


# ICARUS

def test_bench_counts_a_flop_without_reset(tmp_path):
    """TRACK.dwell left without a reset value reads X on reg_rdata[1:0] at address 4."""
    rtl = tmp_path / "rtl"
    shutil.copytree(reset.ROOT / "rtl", rtl)
    registers = rtl / "kobring_regs.sv"
    text = registers.read_text()
    assert text.count("dwell         <= 2'd1;") == 1
    registers.write_text(text.replace("dwell         <= 2'd1;", ""))
    assert reset.unknown_outputs(reset.simulate(tmp_path, rtl)) == 2
    assert reset.unknown_outputs(reset.simulate(tmp_path)) == 0


def test_bench_refuses_logic_that_does_not_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(reset.ROOT / "rtl", rtl)
    (rtl / "kobring_ctrl.sv").write_text("module kobring_ctrl (\n")
    with pytest.raises(reset.BenchError):
        reset.simulate(tmp_path, rtl)
