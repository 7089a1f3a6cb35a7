import pytest


@pytest.fixture
def pair_cells(monkeypatch, tmp_path):
    """A sign-off run folder whose cells hold one pair of parallel devices."""
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pair a b\nNa a b 0 0 nmos_lvt nfin=1\nNb a b 0 0 nmos_lvt nfin=1\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", cells), ("SPICE_USERINIT_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    return tmp_path
