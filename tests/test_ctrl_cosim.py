import shutil
import subprocess

import pytest

from kobring import ctrl_cosim
from kobring.ctrl_cosim import CosimError

CASES = ctrl_cosim.ROOT / "tests" / "cases"
NS = 1000  # the dump's unit is 1 ps
OUTPUTS = ("state", 3), ("trim", 10), ("band", 4), ("icp", 5), ("divsel", 2)


# DUMP READER

HEADER = """$timescale 1 ps $end
$var wire 1 ! a0 $end
$var wire 1 " a1 $end
$var wire 1 # flag $end
$enddefinitions $end
"""


def test_read_vcd_known_answer(tmp_path):
    path = tmp_path / "wave.vcd"
    path.write_text(HEADER + "$dumpvars\n0!\n1\"\n0#\n$end\n#1500\n1!\n0\"\n#4000\n1#\n")
    changes = ctrl_cosim.read_vcd(path)
    assert ctrl_cosim.word_at(changes, "a", 2, 0) == 2
    assert ctrl_cosim.word_at(changes, "a", 2, 1499) == 2
    assert ctrl_cosim.word_at(changes, "a", 2, 1500) == 1
    assert ctrl_cosim.first_time(changes, "flag", "1") == 4000
    with pytest.raises(CosimError):
        ctrl_cosim.first_time(changes, "flag", "1", after=4001)


def test_read_vcd_refuses_unknown_missing_and_garbled(tmp_path):
    path = tmp_path / "wave.vcd"
    path.write_text(HEADER + "#0\n0!\nx\"\n0#\n")
    with pytest.raises(CosimError):
        ctrl_cosim.word_at(ctrl_cosim.read_vcd(path), "a", 2, 10)
    with pytest.raises(CosimError):
        ctrl_cosim.value_at(ctrl_cosim.read_vcd(path), "b0", 10)
    with pytest.raises(CosimError):
        ctrl_cosim.read_vcd(tmp_path / "absent.vcd")
    path.write_text("$var wire 1 ! a0 $end\n#0\n0!\n")
    with pytest.raises(CosimError):
        ctrl_cosim.read_vcd(path)
    path.write_text(HEADER + "#0\n0!\nbogus\n")
    with pytest.raises(CosimError):
        ctrl_cosim.read_vcd(path)


# D_COSIM DECK

def test_cosim_deck_starts_up_on_a_flat_count(tmp_path):
    """fb_clk runs at 250 MHz on every band: search to band 15, trim to 1023, cal_fail, then lock there."""
    ctrl_cosim.build(tmp_path)
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "ctrl_cosim.cir", tmp_path)
    result = subprocess.run(["ngspice", "-b", "ctrl_cosim.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "mismatched" not in log and "rror" not in log, log
    changes = ctrl_cosim.read_vcd(tmp_path / "ctrl_cosim.vcd")

    # during reset
    during = 20 * NS
    assert [ctrl_cosim.value_at(changes, name, during) for name in ("pd", "preset", "cp_en", "locked")] == \
        ["1", "1", "0", "0"]
    assert ctrl_cosim.word_at(changes, "trim", 10, during) == 512
    assert ctrl_cosim.word_at(changes, "band", 4, during) == 0

    # step times, 4 ns a reference cycle
    bias = ctrl_cosim.first_time(changes, "state0", "1")
    search = ctrl_cosim.first_time(changes, "state1", "1")
    acquire = ctrl_cosim.first_time(changes, "cal_fail", "1")
    locked = ctrl_cosim.first_time(changes, "locked", "1")
    assert 30 * NS < bias < 50 * NS
    assert search - bias == pytest.approx(128 * 4 * NS, abs=2 * NS)
    assert acquire - search == pytest.approx(32 * 36 * 4 * NS, abs=4 * NS)
    assert locked - acquire == pytest.approx(257 * 4 * NS, abs=4 * NS)
    assert ctrl_cosim.first_time(changes, "cp_en", "1") == acquire

    # at the end
    end = 7000 * NS
    final = {name: ctrl_cosim.word_at(changes, name, width, end) for name, width in OUTPUTS}
    assert final == {"state": 4, "trim": 1023, "band": 15, "icp": 20, "divsel": 2}
    flags = {name: ctrl_cosim.value_at(changes, name, end)
             for name in ("pd", "preset", "cp_en", "locked", "lol", "cal_fail", "trim_limit", "timeout")}
    assert flags == {"pd": "0", "preset": "0", "cp_en": "1", "locked": "1", "lol": "0", "cal_fail": "1",
                     "trim_limit": "0", "timeout": "0"}
