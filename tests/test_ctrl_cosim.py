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


# MODE CHANGE AND TIMEOUT IN ICARUS

SEQUENCE_TB = """`timescale 1ps / 1ps
module sequence_tb;
    logic ref_clk = 0, rst_n = 0, fb_clk = 0, reg_we = 0;
    logic [2:0] reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    logic pd, preset, cp_en, locked;
    logic [4:0] icp, trim_bin;
    logic [3:0] band;
    logic [30:0] trim_therm;
    logic [1:0] divsel;
    logic [31:0] reg_rdata, status;
    real fb_half = 2000.0;
    int cycle = 0;

    kobring_ctrl dut (.ref_clk, .rst_n, .fb_clk, .win_hi(1'b0), .win_lo(1'b0), .reg_we, .reg_addr, .reg_wdata,
                      .pd, .preset, .cp_en, .icp, .band, .trim_therm, .trim_bin, .divsel, .locked, .reg_rdata,
                      .status);

    always #2000 ref_clk = ~ref_clk;
    initial begin
        #700;
        forever #(fb_half) fb_clk = ~fb_clk;
    end

    always @(posedge ref_clk) begin
        cycle <= cycle + 1;
        #1 $display("cycle %0d state %0d locked %0d lol %0d timeout %0d divsel %0d icp %0d band %0d trim %0d",
                    cycle, status[2:0], locked, status[4], status[7], divsel, icp, band, status[21:12]);
    end

    task automatic write_ctrl(input logic [15:0] value);
        @(negedge ref_clk);
        reg_we = 1; reg_addr = 0; reg_wdata = value;
        @(negedge ref_clk);
        reg_we = 0;
        $display("write %0d at %0d", value, cycle);
    endtask

    initial begin
        repeat (10) @(posedge ref_clk);
        #1000 rst_n = 1;
        repeat (300) @(posedge ref_clk);
        write_ctrl(16'h17);
        repeat (20) @(posedge ref_clk);
        write_ctrl(16'h16);
        wait (locked);
        repeat (50) @(posedge ref_clk);
        fb_half = 1800.0;
        wait (status[7]);
        repeat (50) @(posedge ref_clk);
        write_ctrl(16'h16);
        repeat (20) @(posedge ref_clk);
        write_ctrl(16'h14);
        repeat (300) @(posedge ref_clk);
        $finish;
    end
endmodule
"""


def run_sequence(folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    (folder / "sequence_tb.sv").write_text(SEQUENCE_TB)
    sources = [str(path) for path in sorted((ctrl_cosim.ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequence_tb", "-o", "sequence.vvp", *sources,
                               "sequence_tb.sv"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", "sequence.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stderr
    rows = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if words and words[0] == "cycle":
            rows[int(words[1])] = {words[k]: int(words[k + 1]) for k in range(2, len(words), 2)}
    writes = [(int(words[1]), int(words[3])) for words in map(str.split, ran.stdout.splitlines())
              if words and words[0] == "write"]
    return rows, writes


def first(rows, after, **values):
    return next(cycle for cycle in sorted(rows) if cycle > after
                and all(rows[cycle][name] == value for name, value in values.items()))


def test_a_new_divsel_restarts_and_every_acquire_restarts_the_timeout(tmp_path):
    rows, writes = run_sequence(tmp_path)
    assert [value for value, _ in writes] == [0x17, 0x16, 0x16, 0x14]

    # mode 3 acts as mode 2, so neither write during the search restarts it
    searching, back = writes[0][1], writes[1][1]
    assert all(rows[cycle]["state"] == 2 for cycle in range(searching - 3, back + 3))

    # lock on the flat count, then a loss of lock back to acquire and the timeout 1000 cycles later
    locked = first(rows, back, locked=1)
    acquire = first(rows, locked, state=3)
    assert rows[acquire]["lol"] == 1 and rows[acquire]["locked"] == 0 and rows[acquire]["timeout"] == 0
    timeout = first(rows, acquire, timeout=1)
    assert timeout - acquire == pytest.approx(1000, abs=2)
    assert all(rows[cycle]["state"] == 3 for cycle in range(acquire, timeout + 40))

    # writing the same mode again leaves acquire alone
    same = writes[2][1]
    assert all(rows[cycle]["state"] == 3 and rows[cycle]["timeout"] == 1 for cycle in range(same - 3, same + 15))

    # the 4.0 GHz mode runs the reset step, then bias, with lol and timeout clear
    change = writes[3][1]
    reset = first(rows, change - 3, state=0)
    assert reset - change <= 2
    assert rows[reset + 1]["state"] == 1
    after = rows[reset + 2]
    assert (after["divsel"], after["icp"], after["band"], after["trim"], after["lol"], after["timeout"]) == \
        (0, 16, 0, 512, 0, 0)
    assert all(rows[cycle]["state"] == 1 for cycle in range(reset + 1, reset + 120))
