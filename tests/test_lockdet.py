"""The lock detector alone in Icarus, driven with the fb_clk edges counted in each reference cycle."""

import shutil
import subprocess

import pytest

from kobring import ctrl_cosim

LOCK_CYCLES = 256

TESTBENCH = """`timescale 1ps / 1ps
module lockdet_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic [2:0] edges = 3'd1;
    logic       locked;
    logic       lost;
    logic       seen;
    logic [2:0] plan [0:{last}];

    kobring_lockdet dut (.clk(clk), .rst_n(rst_n), .arm(arm), .edges(edges), .locked(locked), .lost(lost));

    always #2000 clk = ~clk;

    initial begin
        $readmemh("plan.hex", plan);
        repeat (2) @(posedge clk);
        rst_n <= 1'b1;
        arm   <= 1'b1;
        // each row: lost as the edge that takes plan[k] sees it, and locked after that edge
        for (int k = 0; k <= {last}; k++) begin
            edges <= plan[k];
            @(negedge clk);
            seen = lost;
            @(posedge clk);
            #1 $display("cycle %0d locked %0d lost %0d", k, locked, seen);
        end
        $finish;
    end
endmodule
"""


def run(folder, plan):
    """(locked, lost) after each cycle of plan, the fb_clk edges counted in each reference cycle."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    (folder / "lockdet_tb.sv").write_text(TESTBENCH.replace("{last}", str(len(plan) - 1)))
    (folder / "plan.hex").write_text("".join(f"{value:x}\n" for value in plan))
    source = ctrl_cosim.ROOT / "rtl" / "kobring_lockdet.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "lockdet_tb", "-o", "lockdet.vvp", str(source),
                               "lockdet_tb.sv"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", "lockdet.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    rows = [line.split() for line in ran.stdout.splitlines() if line.startswith("cycle ")]
    assert [int(row[1]) for row in rows] == list(range(len(plan))), ran.stdout
    return [(int(row[3]), int(row[5])) for row in rows]


def locked_at(rows):
    return next(cycle for cycle, (locked, _) in enumerate(rows) if locked)


# One fb_clk edge a reference cycle is a locked loop. A cycle with an extra edge (2) or a missing one (0) moves
# the difference by one: a slip, or the phase crossing the sampling edge.

@pytest.mark.parametrize("moved", [0, 2])
def test_a_slip_inside_the_lock_count_leaves_the_band_at_its_value_at_lock(tmp_path, moved):
    """A slip in the count, which stays inside +-1 and so does not restart it, then the phase crossing the
    sampling edge after lock: two from where the count began but one from the value at lock."""
    plan = [1] * 10 + [moved] + [1] * 300 + [moved] + [1] * 60
    rows = run(tmp_path, plan)
    assert locked_at(rows) == LOCK_CYCLES - 1
    assert all(locked for locked, _ in rows[locked_at(rows):])
    assert not any(lost for _, lost in rows)


@pytest.mark.parametrize("moved", [0, 2])
def test_two_slips_after_lock_lose_it_on_the_second_cycle_outside(tmp_path, moved):
    plan = [1] * 300 + [moved, moved] + [1] * 20
    rows = run(tmp_path, plan)
    assert locked_at(rows) == LOCK_CYCLES - 1
    lost_at = next(cycle for cycle, (_, lost) in enumerate(rows) if lost)
    assert lost_at == 302
    assert not any(locked for locked, _ in rows[lost_at:])
    assert all(locked for locked, _ in rows[locked_at(rows):lost_at])


@pytest.mark.parametrize("moved", [0, 2])
def test_one_slip_and_back_after_lock_is_kept(tmp_path, moved):
    """A count misread at one sample and made good at the next."""
    plan = [1] * 300 + [moved, 2 - moved] + [1] * 20
    rows = run(tmp_path, plan)
    assert all(locked for locked, _ in rows[locked_at(rows):])
    assert not any(lost for _, lost in rows)
