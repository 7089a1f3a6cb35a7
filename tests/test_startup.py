import numpy as np
import pytest

from kobring import startup
from kobring.model import ModelError

RELEASE = 0.1e-6
REFERENCE = 4e-9 * np.arange(1, 3001)  # to 12 us


def run(settle_at=5.0e-6, error=-100e-12):
    """Signals of a clean cold start: bias at 0.108 us, search at 0.62, acquire at 3.404, lock at 4.432."""
    changes = {
        "state": ([0.0, 0.108e-6, 0.62e-6, 3.404e-6, 4.432e-6], [0, 1, 2, 3, 4]),
        "pd": ([0.0, 1e-10, 0.108e-6 + 1e-12], [0, 1, 0]),
        "preset": ([0.0, 1e-10, 3.404e-6 + 1e-12], [0, 1, 0]),
        "cp_en": ([0.0, 3.404e-6 + 2e-12], [0, 1]),
        "locked": ([0.0, 4.432e-6 + 1e-12], [0, 1]),
    }
    errors = np.where(REFERENCE < settle_at, error, 1e-12)
    return changes, errors


# KNOWN ANSWER

def test_moments_of_a_clean_start():
    changes, errors = run()
    found = startup.sequence(changes, RELEASE, REFERENCE, errors)
    expected = {"release": 0.1e-6, "bias": 0.108e-6, "search": 0.62e-6, "band": 3.404e-6, "acquire": 3.404e-6,
                "lock": 4.432e-6, "track": 4.432e-6, "settled": 5.0e-6}
    assert set(found) == set(expected)
    for key, time in expected.items():
        assert found[key] == pytest.approx(time, abs=2e-12), key


def test_settling_ignores_the_sign_and_holds_to_five_picoseconds():
    changes, _ = run()
    late = startup.sequence(changes, RELEASE, REFERENCE, np.where(REFERENCE < 6e-6, 100e-12, 1e-12))
    early = startup.sequence(changes, RELEASE, REFERENCE, np.where(REFERENCE < 6e-6, -100e-12, 1e-12))
    assert late["settled"] == early["settled"] == pytest.approx(6e-6)
    assert startup.settle_time(REFERENCE, np.full(REFERENCE.size, 4e-12)) == REFERENCE[0]
    with pytest.raises(ModelError, match="outside"):
        startup.settle_time(REFERENCE, np.full(REFERENCE.size, 6e-12))


def test_the_last_lock_counts():
    changes, errors = run()
    changes["locked"] = ([0.0, 2e-6, 2.5e-6, 4.432e-6], [0, 1, 0, 1])
    assert startup.sequence(changes, RELEASE, REFERENCE, errors)["lock"] == pytest.approx(4.432e-6)


def test_table_counts_from_the_reset_release():
    changes, errors = run()
    tt = startup.sequence(changes, RELEASE, REFERENCE, errors)
    ss = dict(tt, lock=tt["lock"] + 1e-6)
    text = startup.table({"tt": tt, "ss": ss})
    lock = next(line for line in text.splitlines() if line.startswith("lock "))
    assert lock.split()[-2:] == ["4.332", "5.332"]
    assert "tt (us)" in text and "ss (us)" in text
    assert text.count("\n") == len(startup.MOMENTS) + 4


# FAILURES

def test_a_run_that_does_not_end_locked_fails():
    changes, errors = run()
    changes["locked"] = ([0.0, 4.432e-6, 11e-6], [0, 1, 0])
    with pytest.raises(ModelError, match="locked"):
        startup.sequence(changes, RELEASE, REFERENCE, errors)


def test_a_pump_off_the_acquire_edge_fails():
    changes, errors = run()
    changes["cp_en"] = ([0.0, 3.5e-6], [0, 1])
    with pytest.raises(ModelError, match="cp_en"):
        startup.sequence(changes, RELEASE, REFERENCE, errors)


def test_an_inverted_power_down_fails():
    changes, errors = run()
    changes["pd"] = ([0.0, 1e-10, 0.108e-6], [1, 0, 1])
    with pytest.raises(ModelError, match="pd"):
        startup.sequence(changes, RELEASE, REFERENCE, errors)


def test_a_search_that_never_ends_fails():
    changes, errors = run()
    changes["state"] = ([0.0, 0.108e-6, 0.62e-6], [0, 1, 2])
    with pytest.raises(ModelError, match="state"):
        startup.sequence(changes, RELEASE, REFERENCE, errors)


@pytest.mark.parametrize("garble", ["missing", "backwards", "nan", "short"])
def test_missing_or_garbled_signals_fail(garble):
    changes, errors = run()
    if garble == "missing":
        del changes["preset"]
    elif garble == "backwards":
        changes["state"] = ([0.0, 0.62e-6, 0.108e-6, 3.404e-6, 4.432e-6], [0, 1, 2, 3, 4])
    elif garble == "nan":
        changes["locked"] = ([0.0, np.nan], [0, 1])
    else:
        changes["cp_en"] = ([0.0, 3.404e-6], [0])
    with pytest.raises(ModelError):
        startup.sequence(changes, RELEASE, REFERENCE, errors)


def test_garbled_phase_errors_and_tables_fail():
    changes, errors = run()
    with pytest.raises(ModelError):
        startup.sequence(changes, RELEASE, REFERENCE, errors[:-1])
    with pytest.raises(ModelError):
        startup.sequence(changes, np.nan, REFERENCE, errors)
    with pytest.raises(ModelError):
        startup.table({})
    with pytest.raises(ModelError, match="no search"):
        startup.table({"tt": {"release": 0.1e-6, "bias": 0.2e-6}})
