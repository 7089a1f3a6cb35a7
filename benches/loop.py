"""Closed loop of the whole IP in the 5.0 GHz mode: preset, phase step, lock and power."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kobring import measure, ngspice  # noqa: E402

TARGET_HZ = 5.0e9
REF_PERIOD = 4e-9
RATIO = 20
STEP = 20e-12
SETTLED_RUN = 250e-9
EDGE = 20e-12
PRESET_RUN = 11e-9
COUNT_START = 3e-9
TOLERANCE = 2e-4  # relative frequency error of the preset, about 0.25 mV of vctrl
MODE = {"divsel1": 1, "divsel0": 0, "icp4": 1, "icp3": 0, "icp2": 1, "icp1": 0, "icp0": 0}  # divide by 20, 20 units

PORTS = ("ref pd preset cp_en icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 "
         + " ".join(f"therm{k}" for k in range(30, -1, -1))
         + " bin4 bin3 bin2 bin1 bin0 divsel1 divsel0 "
         + " ".join(f"ph{k}" for k in range(8)) + " fb_clk win_hi win_lo vctrl vdd vss")


def codes(band, trim):
    """Static levels of the mode, band and trim pins as 0 or 1."""
    levels = dict(MODE)
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(4)}
    levels |= {f"therm{k}": int(k < trim >> 5) for k in range(31)}
    levels |= {f"bin{bit}": trim >> bit & 1 for bit in range(5)}
    return levels


def reference_wave(first_edge, stop, step_at):
    """PWL points of the reference: rising edges every period from first_edge, STEP later from step_at on."""
    points, edge = [(0.0, 0.0)], first_edge
    while edge < stop:
        late = STEP if edge >= step_at else 0.0
        rise = edge + late
        for time, level in ((rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + REF_PERIOD / 2 - EDGE / 2, 1),
                            (rise + REF_PERIOD / 2 + EDGE / 2, 0)):
            if time > points[-1][0]:
                points.append((time, level))
        edge += REF_PERIOD
    return points


def deck(vctrl, band, trim, stop, reference=None, enable_at=None, model=False):
    """The IP with its lane loads and stimuli. Without a reference the pump stays off."""
    lines = [f".include {ngspice.ROOT / 'spice' / 'kobring_top.sp'}"]
    if model:
        lines += [f".include {path}" for path in sorted((ngspice.ROOT / "model").glob("*.sp"))]
        lines += [f".param band_code={band} trim_code={trim}", ngspice.kit_cells(["BUFx2_ASAP7_75t_R"])]
    lines += ["vdd vdd 0 {vdd}", "vlane vlane 0 {vdd}", "vpd pd 0 0", "vpreset preset 0 0"]
    lines += [f"v{name} {name} 0 {{vdd * {level}}}" for name, level in codes(band, trim).items()]
    lines.append(f"xtop {PORTS.replace(' vss', ' 0')} kobring_top")

    # lane loads: 20 fF and one inverter of four INVx2 on every phase
    for k in range(8):
        lines += [f"clane{k} ph{k} 0 20f", f"nlane{k}n lane{k} ph{k} 0 0 nmos_rvt l=20n nfin=24",
                  f"nlane{k}p lane{k} ph{k} vlane vlane pmos_rvt l=20n nfin=24", f"clane{k}out lane{k} 0 1f"]

    # reference through 100 ohm and a kit buffer, with the pump enabled after the preset phase
    lines.append("xrefbuf 0 vdd refin ref BUFx2_ASAP7_75t_R")
    if reference:
        wave = " ".join(f"{time:.6e} {{vdd * {level}}}" for time, level in reference)
        lines += [f"vrefsrc refsrc 0 pwl({wave})", "rref refsrc refin 100",
                  f"vcpen cp_en 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {{vdd}})"]
    else:
        lines += ["vrefsrc refin 0 0", "vcpen cp_en 0 0"]

    # start: ring kicked differentially, vctrl at its preset
    lines.append(f".ic v(xtop.n0)=0 v(xtop.n4)={{vdd / 2}} v(vctrl)={vctrl:.6f} v(xtop.xlf.vc1)={vctrl:.6f}")
    # The kit's gate-current model has a kink that stalls Newton on larger steps, so the step is held to 2 ps.
    lines += [".options method=trap", f".tran 1p {stop:.4e} 0 2p"]
    probes = "v(xtop.n0) v(xtop.n4) v(ref) v(fb_clk) v(vctrl)"
    lines += [".control", "run", f"wrdata wave.txt {probes}", "meas tran supply avg i(vdd) from=" f"{max(0, stop - 100e-9):.4e} to={stop:.4e}",
              "print supply", ".endc"]
    return "\n".join(lines)


def waves(folder):
    time, (n0, n4, ref, fb, vctrl) = ngspice.read_table(folder / "wave.txt", 5)
    return time, n0 - n4, ref, fb, vctrl


def free_run(vctrl, band, trim, model, index):
    """Ring frequency and feedback edges with the pump off."""
    ngspice.run(f"preset{index}", deck(vctrl, band, trim, PRESET_RUN, model=model), minutes=10, cells=not model)
    time, differential, _, fb, _ = waves(ngspice.environment()[0])
    vdd, _ = ngspice.corner()
    return measure.frequency(time, differential, 0.0, start=COUNT_START), measure.crossings(time, fb, vdd / 2)


def preset(band, trim, model):
    """Secant search of vctrl for TARGET_HZ with the pump off. Returns vctrl, frequency and feedback edges."""
    vdd, _ = ngspice.corner()
    low, high = 0.35 * vdd, 0.65 * vdd
    tried = []
    for index, vctrl in enumerate((low + 0.3 * (high - low), low + 0.7 * (high - low))):
        frequency, edges = free_run(vctrl, band, trim, model, index)
        tried.append((vctrl, frequency, edges))
    for index in range(2, 10):
        (v1, f1, _), (v2, f2, edges) = tried[-2], tried[-1]
        if abs(f2 / TARGET_HZ - 1) < TOLERANCE:
            return v2, f2, edges, index
        if f1 == f2:
            break
        vctrl = min(vdd, max(0.0, v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)))
        frequency, edges = free_run(vctrl, band, trim, model, index)
        tried.append((vctrl, frequency, edges))
    vctrl, frequency, edges = tried[-1]
    if abs(frequency / TARGET_HZ - 1) >= TOLERANCE:
        raise ngspice.SimulationError(f"vctrl search ended at {frequency / 1e9:.4f} GHz with vctrl {vctrl:.4f} V")
    return vctrl, frequency, edges, len(tried)


def closed_loop(vctrl, band, trim, edges, model):
    """Pump enabled on the last free-run edge, reference stepped a few cycles later."""
    if edges.size < 2:
        raise measure.MeasureError("the divider gave fewer than two edges in the free run")
    first = edges[-1] - REF_PERIOD * math.floor((edges[-1] - 2e-9) / REF_PERIOD)
    enable_at = edges[-1] - REF_PERIOD / 4
    step_at = edges[-1] + 2.5 * REF_PERIOD
    stop = step_at + SETTLED_RUN
    reference = reference_wave(first, stop, step_at)
    log = ngspice.run("loop", deck(vctrl, band, trim, stop, reference, enable_at, model), minutes=40, cells=not model)
    time, _, ref, fb, control = waves(ngspice.environment()[0])
    return log, time, ref, fb, control, enable_at, step_at


def judge(time, ref, fb, enable_at, step_at):
    vdd, _ = ngspice.corner()
    reference = measure.crossings(time, ref, vdd / 2)
    reference = reference[(reference > enable_at) & (reference < time[-1] - REF_PERIOD / 2)]
    feedback = measure.crossings(time, fb, vdd / 2)
    errors, counts = measure.edge_errors(reference, feedback, REF_PERIOD)
    after = reference > step_at
    return measure.lock_verdict(errors[after], counts[after], STEP), errors, reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=12, help="band code of the preset")
    parser.add_argument("--trim", type=int, default=512, help="trim code of the preset")
    parser.add_argument("--model", action="store_true", help="behavioural blocks from model/ in place of the transistors")
    args = parser.parse_args()

    vctrl, frequency, edges, runs = preset(args.band, args.trim, args.model)
    log, time, ref, fb, control, enable_at, step_at = closed_loop(vctrl, args.band, args.trim, edges, args.model)
    locked, errors, reference = judge(time, ref, fb, enable_at, step_at)
    vdd, _ = ngspice.corner()
    supply = ngspice.measures(log, ["supply"])["supply"]

    folder = ngspice.environment()[0]
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, errors]), header="reference_edge_s phase_error_s")
    tail = errors[-20:]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"band {args.band}, trim {args.trim}, {runs} preset runs")
    print(f"preset_vctrl_v = {vctrl:.5f}")
    print(f"preset_ghz = {frequency / 1e9:.5f}")
    print(f"final_error_ps = {np.nanmean(tail) * 1e12:.3f}")
    print(f"final_spread_ps = {np.ptp(tail) * 1e12:.3f}")
    print(f"locked = {locked}")
    print(f"power_mw = {-supply * vdd * 1e3:.4f}")
    print(f"cpu_minutes = {cpu:.2f}")


if __name__ == "__main__":
    main()
