import re
import subprocess
import sys
import threading

import numpy as np
import pytest

from kobring import ngspice


def test_read_table_splits_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0, 1, 0, 5], [1e-9, 2, 1e-9, 6], [2e-9, 3, 2e-9, 7]])
    time, (first, second) = ngspice.read_table(path, 2)
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert first == pytest.approx([1, 2, 3])
    assert second == pytest.approx([5, 6, 7])


def test_read_table_refuses_missing_and_wrong_files(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "absent.txt", 1)
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0, 1, 0], [1, 2, 1]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, 2)
    path.write_text("0 1\nzero one\n")
    with pytest.raises(ValueError):
        ngspice.read_table(path, 1)


def test_measures_reads_values_and_refuses_failures():
    log = "period              =   2.000000e-10 targ= 3e-9 trig= 2.8e-9\ndelay = 1.5e-11\n"
    assert ngspice.measures(log, ["period", "delay"]) == {"period": pytest.approx(2e-10), "delay": pytest.approx(1.5e-11)}
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(log, ["width"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures("meas tran width when v(a)=0.35 rise=5 failed!\nwidth = 1e-9\n", ["width"])


def test_fatal_lines_are_found():
    assert ngspice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert ngspice.FATAL.search("Error: no such vector v(x)")
    assert not ngspice.FATAL.search("Total analysis time (seconds) = 3")


def test_shorter_steps_after_a_stall_only():
    tried = []

    def attempt(step):
        tried.append(step)
        if step == 3e-12:
            raise ngspice.SimulationError("deck.sp: doAnalyses: TRAN:  Timestep too small; see deck.log")
        return f"done at {step}"

    assert ngspice.with_shorter_steps((3e-12, 2e-12), attempt, "deck") == "done at 2e-12"
    assert tried == [3e-12, 2e-12]


def test_shorter_steps_raise_other_errors_and_the_last_stall():
    def other(step):
        raise ngspice.SimulationError("deck.sp: Error: no such vector v(x)")

    def stall(step):
        raise ngspice.SimulationError("timestep too small")

    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.with_shorter_steps((None, 2e-12), other, "deck")
    with pytest.raises(ngspice.SimulationError, match="timestep"):
        ngspice.with_shorter_steps((None, 3e-12, 2e-12), stall, "deck")
    with pytest.raises(ValueError):
        ngspice.with_shorter_steps((), stall, "deck")


def test_cpu_seconds_counts_waited_runs_and_optionally_its_own():
    before = ngspice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    spent = ngspice.cpu_seconds() - before
    assert spent > 0.01
    assert ngspice.cpu_seconds(own=True) > ngspice.cpu_seconds()


def test_cpu_minutes_counts_a_child_run_in_minutes():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6: pass\n"
    before = ngspice.cpu_minutes()
    subprocess.run([sys.executable, "-c", burn], check=True)
    spent = (ngspice.cpu_minutes() - before) * 60
    assert 0.55 < spent < 0.9


def test_workers_take_half_the_cores_given(monkeypatch):
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert ngspice.workers(4) == 1
    assert ngspice.workers(1) == 1
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0})
    assert ngspice.workers(2) == 1
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert ngspice.workers(8) == 4
    assert ngspice.workers(4) == 4
    assert ngspice.workers(3) == 3
    with pytest.raises(ValueError):
        ngspice.workers(0)


# PARALLEL DEVICES
def devices(text):
    return [line for line in text.splitlines() if line.startswith("N")]


def test_merge_parallel_sums_copies_and_their_m():
    text = (".subckt buf in out vdd vss\n"
            "Na1 out in vss vss nmos_lvt l=20n nfin=1\n"
            "Na2 out in vss vss nmos_lvt l=20n nfin=1 m=2\n"
            "Cx out vss {cwire}\n"
            "Na3 out in vss vss nmos_lvt nfin=1 l=20n\n"
            "Nb1 out in vdd vdd pmos_lvt l=20n nfin=1\n"
            ".ends\n")
    merged = ngspice.merge_parallel(text)
    assert devices(merged) == ["Na1 out in vss vss nmos_lvt l=20n nfin=1 m=4", "Nb1 out in vdd vdd pmos_lvt l=20n nfin=1"]
    assert "Cx out vss {cwire}" in merged and merged.index("Cx") > merged.index("Na1")


def test_merge_parallel_keeps_devices_that_differ():
    text = ("Na out in vss vss nmos_lvt l=20n nfin=1\n"
            "Nb in out vss vss nmos_lvt l=20n nfin=1\n"
            "Nc out in vss vss nmos_lvt l=20n nfin=2\n"
            "Nd out in vss vss nmos_slvt l=20n nfin=1\n"
            "Ne out in vss vss nmos_lvt l=40n nfin=1\n"
            "Nf out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.012\n"
            "Ng out in vss vss nmos_lvt l=20n nfin=1 delvtrand=-0.004\n")
    assert len(devices(ngspice.merge_parallel(text))) == 7


def test_merge_parallel_stays_inside_each_subcircuit():
    text = (".subckt one a b\nNa a b 0 0 nmos_lvt nfin=1\n.ends\n"
            ".subckt two a b\nNa a b 0 0 nmos_lvt nfin=1\nNb a b 0 0 nmos_lvt nfin=1\n.ends\n")
    assert devices(ngspice.merge_parallel(text)) == ["Na a b 0 0 nmos_lvt nfin=1", "Na a b 0 0 nmos_lvt nfin=1 m=2"]


def test_merge_parallel_leaves_lines_it_cannot_read():
    text = ("Na out in vss vss nmos_lvt l=20n nfin={fins}\n"
            "Nb out in vss vss nmos_lvt l=20n nfin={fins}\n"
            "Nc out in vss vss nmos_lvt l=20n nfin=1 m=0.5\n"
            "Nd out in vss vss nmos_lvt l=20n nfin=1 m=0.5\n")
    assert devices(ngspice.merge_parallel(text)) == text.splitlines()


def test_merge_parallel_averages_the_offsets_of_the_copies():
    text = ("Na1 out in vss vss nmos_lvt l=20n nfin=6 delvtrand=0.010\n"
            "Na2 out in vss vss nmos_lvt l=20n nfin=6 delvtrand=-0.004\n"
            "Na3 out in vss vss nmos_lvt l=20n nfin=6 delvtrand=0.012 m=2\n"
            "Nb1 out in vdd vdd pmos_lvt l=20n nfin=9 delvtrand=0.007\n")
    merged = devices(ngspice.merge_parallel(text, averaged=("delvtrand",)))
    assert merged == ["Na1 out in vss vss nmos_lvt l=20n nfin=6 delvtrand=0.0075 m=4",
                      "Nb1 out in vdd vdd pmos_lvt l=20n nfin=9 delvtrand=0.007"]


def test_merge_parallel_averages_only_true_copies():
    text = ("Na out in vss vss nmos_lvt l=20n nfin=6 delvtrand=0.010\n"
            "Nb in out vss vss nmos_lvt l=20n nfin=6 delvtrand=0.002\n"
            "Nc out in vss vss nmos_lvt l=20n nfin=9 delvtrand=-0.010\n"
            "Nd out in vss vss nmos_lvt l=40n nfin=6 delvtrand=0.004\n"
            "Ne out in vss vss nmos_slvt l=20n nfin=6 delvtrand=0.008\n"
            "Nf out in vss vss nmos_lvt l=20n nfin=6\n"
            "Ng out in vss vss nmos_lvt l=20n nfin=6 delvtrand=-0.020\n")
    merged = devices(ngspice.merge_parallel(text, averaged=("delvtrand",)))
    assert merged == ["Na out in vss vss nmos_lvt l=20n nfin=6 delvtrand=-0.005 m=2"] + text.splitlines()[1:6]


def test_merge_parallel_without_averaging_keeps_every_offset():
    text = ("Na out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.012\n"
            "Nb out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.012\n"
            "Nc out in vss vss nmos_lvt l=20n nfin=1 delvtrand=-0.004\n"
            "Nd out in vss vss nmos_lvt l=20n nfin=1 delvtrand={offset}\n"
            "Ne out in vss vss nmos_lvt l=20n nfin=1 delvtrand={offset}\n")
    assert devices(ngspice.merge_parallel(text)) == [
        "Na out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.012 m=2", *text.splitlines()[2:]]
    assert devices(ngspice.merge_parallel(text, averaged=("delvtrand",)))[1:] == text.splitlines()[3:]


def test_merge_parallel_refuses_continuation_lines():
    with pytest.raises(ngspice.SimulationError):
        ngspice.merge_parallel("Na out in vss vss nmos_lvt\n+ l=20n nfin=1\n")


def test_inlined_follows_includes_and_refuses_missing_files(tmp_path):
    (tmp_path / "inner.sp").write_text("Na a b 0 0 nmos_lvt nfin=1\n")
    (tmp_path / "outer.sp").write_text("* cells\n.include inner.sp\n.INCLUDE '" + str(tmp_path / "inner.sp") + "'\n")
    assert devices(ngspice.inlined(tmp_path / "outer.sp")) == ["Na a b 0 0 nmos_lvt nfin=1"] * 2
    (tmp_path / "broken.sp").write_text(".include absent.sp\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.inlined(tmp_path / "broken.sp")
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.inlined(tmp_path / "loop.sp")


def test_merged_cells_written_from_the_corner_netlist(pair_cells):
    path = ngspice.merged_cells()
    assert path.parent == pair_cells
    assert devices(path.read_text()) == ["Na a b 0 0 nmos_lvt nfin=1 m=2"]
    (pair_cells / "cells.spice").unlink()
    with pytest.raises(ngspice.SimulationError):
        ngspice.merged_cells()


def test_shared_file_keeps_same_text_and_replaces_other_text(tmp_path):
    path = tmp_path / "cells_merged.spice"
    ngspice.shared_file(path, "first\n")
    inode = path.stat().st_ino
    ngspice.shared_file(path, "first\n")
    assert path.stat().st_ino == inode
    ngspice.shared_file(path, "second\n")
    assert path.read_text() == "second\n"
    assert path.stat().st_ino != inode
    assert [item.name for item in tmp_path.iterdir()] == ["cells_merged.spice"]


def test_shared_file_is_never_read_part_written(tmp_path):
    path = tmp_path / "cells.spice"
    texts = ["a" * 200000 + "\n", "b" * 300000 + "\n"]
    ngspice.shared_file(path, texts[0])
    seen = set()

    def writer():
        for index in range(40):
            ngspice.shared_file(path, texts[index % 2])

    thread = threading.Thread(target=writer)
    thread.start()
    while thread.is_alive():
        seen.add(path.read_text())
    thread.join()
    assert seen <= set(texts)


def test_kit_cells_join_their_continuation_lines():
    text = ngspice.kit_cells(["BUFx2_ASAP7_75t_R"])
    assert not any(line.lstrip().startswith("+") for line in text.splitlines())
    kit = ngspice.KIT_NETLIST.read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt PM_BUFx2_ASAP7_75t_R%.*?^\.ends", kit)[0]
    elements = [line.split()[0] for line in block.splitlines() if re.match(r"(?i)^[rc]\d", line)]
    assert len(elements) > 10
    assert [line.split()[0] for line in text.splitlines() if re.match(r"(?i)^[rc]\d", line)][:len(elements)] == elements
    assert "NM" in text and ngspice.merge_parallel(text).count("\n") > len(elements)
    header = next(line for line in text.splitlines() if line.startswith(".subckt PM_BUFx2_ASAP7_75t_R%4 "))
    assert header.split()[-7:] == ["14", "1", "2", "15", "17", "22", "12"]
