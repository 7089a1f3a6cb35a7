"""Block bench of the phase buffer and the tap: delay, output duty, input capacitance and power."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kobring import measure, ngspice  # noqa: E402
from spacing import LANE_LOAD, TAP_LOAD, charge_capacitance, duty, lateness  # noqa: E402

FREQUENCY = 5.0e9
CYCLES = 8
SETTLE = 3

# Ring-like drive: the ring's own edges take about a quarter of the period, and its stage output
# resistance is a few kilohms.
EDGE = 50e-12
SOURCE_OHMS = 2000.0


def deck(swing):
    period = 1 / FREQUENCY
    high = period / 2 - EDGE
    return f"""
* SUPPLIES
Vobuf vdd_obuf 0 {{vdd}}
Vtap vdd_tap 0 {{vdd}}
Vlane vlane 0 {{vdd}}
Vspare vdd_spare 0 {{vdd}}

* RING-LIKE DRIVE
Vp src_p 0 PULSE(0 {swing} 0 {EDGE} {EDGE} {high} {period})
Vn src_n 0 PULSE({swing} 0 0 {EDGE} {EDGE} {high} {period})
Rp src_p in_p {SOURCE_OHMS}
Rn src_n in_n {SOURCE_OHMS}

* SENSED INPUT PINS
Vsense_in in_p obuf_in 0
Vsense_inb in_n obuf_inb 0
Vsense_tap in_p tap_in 0
Xobuf obuf_in obuf_inb out vdd_obuf 0 kobring_obuf
Xtap tap_in in_n tap_out vdd_tap 0 kobring_tap
Xbalance in_n in_p spare_out vdd_spare 0 kobring_tap
{LANE_LOAD.format(node="out", name="lane", supply="vlane")}
{TAP_LOAD.format(node="tap_out", name="tap")}
{TAP_LOAD.format(node="spare_out", name="spare")}

.tran {period / 100:.4g} {(SETTLE + CYCLES) * period:.4g}
.options method=trap
.control
run
wrdata buffer.txt v(in_p) v(in_n) v(out) v(tap_out) i(vsense_in) i(vsense_inb) i(vsense_tap) i(vobuf) i(vtap)
.endc
"""


def main():
    vdd, _ = ngspice.corner()
    swing = float(os.environ.get("BUFFER_SWING", 0.45))
    folder, _, _ = ngspice.environment()
    ngspice.run("buffer", deck(swing))
    time, (in_p, in_n, out, tap_out, i_in, i_inb, i_tap, i_obuf, i_tapsupply) = \
        ngspice.read_table(folder / "buffer.txt", 9)

    period = 1 / FREQUENCY
    start, stop = SETTLE * period, (SETTLE + CYCLES) * period
    crossing = measure.crossings(time, in_p - in_n, 0.0)
    crossing = crossing[(crossing >= start) & (crossing < stop - period / 2)]
    figures = {
        "obuf_delay_ps": 1e12 * lateness(crossing, measure.crossings(time, out, vdd / 2), period).mean(),
        "tap_delay_ps": 1e12 * lateness(crossing, measure.crossings(time, tap_out, vdd / 2), period).mean(),
        "obuf_duty_pct": 100 * duty(time, out, vdd / 2, start),
        "tap_duty_pct": 100 * duty(time, tap_out, vdd / 2, start),
        "obuf_cin_in_ff": 1e15 * charge_capacitance(time, i_in, crossing, period, swing),
        "obuf_cin_inb_ff": 1e15 * charge_capacitance(time, -i_inb, crossing, period, swing),
        "tap_cin_ff": 1e15 * charge_capacitance(time, i_tap, crossing, period, swing),
    }
    window = (time >= crossing[0]) & (time <= crossing[-1])
    for name, current in (("obuf_power_uw", i_obuf), ("tap_power_uw", i_tapsupply)):
        figures[name] = -1e6 * vdd * average(time[window], current[window])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def average(time, value):
    return float(((value[1:] + value[:-1]) / 2 * (time[1:] - time[:-1])).sum() / (time[-1] - time[0]))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"buffer: {error}")
