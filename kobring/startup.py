"""Moments of the start-up sequence, read from a loop-model run."""

import numpy as np

from kobring.model import ModelError, start_time

SETTLED = 5e-12  # phase error counted as settled, as in the loop bench's lock check
SAME_EDGE = 1e-9  # signals driven from one ref_clk edge differ by gate delays only

RESET, BIAS, SEARCH, ACQUIRE, TRACK = range(5)

# key, moment, how it is read
MOMENTS = (
    ("release", "reset released", "``rst_n`` rises in the stimulus"),
    ("bias", "bias starts", "``pd`` falls as ``state`` leaves RESET"),
    ("search", "bias settled, search starts", "``state`` enters SEARCH"),
    ("band", "band found", "``state`` leaves SEARCH for ACQUIRE"),
    ("acquire", "acquire starts", "``preset`` falls and ``cp_en`` rises"),
    ("lock", "lock", "last rise of ``locked``"),
    ("track", "into track", "``state`` enters TRACK"),
    ("settled", "phase settled", "phase error stays within 5 ps to the end of the run"),
)
SIGNALS = ("state", "pd", "preset", "cp_en", "locked")


def _series(times, values, name):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise ModelError(f"{name} needs equal, non-empty times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise ModelError(f"{name} must be finite with rising times")
    return times, values


def entered(times, values, value, name, after=0.0):
    """Last time at or after `after` that a signal took value from another value (or at its first sample)."""
    times, values = _series(times, values, name)
    previous = np.concatenate([[np.nan], values[:-1]])
    hits = times[(values == value) & (previous != value) & (times >= after)]
    if not hits.size:
        raise ModelError(f"{name} never reaches {value:g} after {after:g} s")
    return float(hits[-1])


def settle_time(reference, errors, limit=SETTLED):
    """First reference edge from which every phase error stays within limit."""
    reference, errors = _series(reference, errors, "phase error")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if not outside.size:
        return float(reference[0])
    if outside[-1] == reference.size - 1:
        raise ModelError(f"the phase error ends at {errors[-1] * 1e12:.2f} ps, outside {limit * 1e12:g} ps")
    return float(reference[outside[-1] + 1])


def sequence(changes, release, reference, errors):
    """Time of every moment in MOMENTS, in seconds from the start of the run.

    changes maps each name in SIGNALS to its (times, values). Each moment is looked for after the one before
    it, and signals driven from one ref_clk edge must move on it.
    """
    missing = [name for name in SIGNALS if name not in changes]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the run")
    if not np.isfinite(release) or release < 0:
        raise ModelError(f"reset release at {release} s")
    state = changes["state"]
    found = {"release": float(release)}
    found["bias"] = entered(*state, BIAS, "state", release)
    found["search"] = entered(*state, SEARCH, "state", found["bias"])
    found["band"] = entered(*state, ACQUIRE, "state", found["search"])
    found["acquire"] = entered(*changes["preset"], 0, "preset", found["search"])
    found["lock"] = entered(*changes["locked"], 1, "locked", found["acquire"])
    found["track"] = entered(*state, TRACK, "state", found["acquire"])

    pd_low = entered(*changes["pd"], 0, "pd", release)
    pump_on = entered(*changes["cp_en"], 1, "cp_en", found["search"])
    for name, time, other in (("pd", pd_low, found["bias"]), ("cp_en", pump_on, found["acquire"]),
                              ("preset", found["acquire"], found["band"]), ("locked", found["lock"], found["track"])):
        if abs(time - other) > SAME_EDGE:
            raise ModelError(f"{name} moves at {time:g} s, off the ref_clk edge at {other:g} s")
    if changes["locked"][1][-1] != 1 or state[1][-1] != TRACK:
        raise ModelError("the run does not end locked in TRACK")

    reference, errors = _series(reference, errors, "phase error")
    after = reference >= found["acquire"]
    found["settled"] = settle_time(reference[after], errors[after])

    return found


def from_result(result):
    """Moments of a cold start, plus the final band and trim and the start used for the lock time."""
    changes = {name: result.changes(name) for name in SIGNALS}
    reference, errors = result.errors()
    found = sequence(changes, result.case.release, reference, errors)
    return found, {"band": result.at("band", result.case.stop), "trim": result.at("trim", result.case.stop),
                   "start": start_time(result.case)}


def table(columns, unit=1e-6):
    """reStructuredText table of the moments, one column a corner, in us after the reset release."""
    if not columns:
        raise ModelError("no corner to tabulate")
    names = list(columns)
    rows = [["moment", "read from"] + [f"{name} (us)" for name in names]]
    for key, moment, signal in MOMENTS:
        cells = []
        for name in names:
            if key not in columns[name] or "release" not in columns[name]:
                raise ModelError(f"{name} has no {key} time")
            cells.append(f"{(columns[name][key] - columns[name]['release']) / unit:.3f}")
        rows.append([moment, signal] + cells)
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule]) + "\n"
