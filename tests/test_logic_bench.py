import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from kobring import model  # noqa: E402


def test_missing_fit_fails(tmp_path):
    (tmp_path / "fit_tt.json").write_text("{}")
    with pytest.raises(model.ModelError):
        logic.fits(tmp_path)


def test_every_case_has_its_own_name():
    names = [entry[0] for entry in logic.case_list()]
    assert len(names) == len(set(names)) >= 17
    assert {"held_off_0p3", "held_off_2", "held_off_5", "tracker_direction", "ss_hot_start"} <= set(names)
