"""Behavioural loop model in the time domain: fitted ring, divider, PFD, pump, filter, comparators and the logic."""

import json
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kobring import fit as fitting
from kobring import ngspice
from kobring.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")

REF_PERIOD = 4e-9
FIRST_REF = 4e-9  # first rising edge of ref_clk
TARGET_HZ = {0: 4.0e9, 1: 4.5e9, 2: 5.0e9}
GATE = 1e-12  # delay of every XSPICE gate, flip-flop and bridge unless stated
BRIDGE_EDGE = 5e-12
FB_LOGIC_DELAY = 1e-9  # fb_clk into the logic, away from the reference edges (deck)

IN_BITS = ["ref_clk", "rst_n", "fb_clk", "win_hi", "win_lo", "reg_we"] + [f"addr{k}" for k in range(3)] \
    + [f"data{k}" for k in range(16)]
OUT_BITS = ["pd", "preset", "cp_en"] + [f"icp{k}" for k in range(5)] + [f"band{k}" for k in range(4)] \
    + [f"trim{k}" for k in range(10)] + ["divsel0", "divsel1", "locked", "lol", "cal_fail", "trim_limit",
                                         "timeout"] + [f"state{k}" for k in range(3)]
FIELDS = {"pd": 1, "preset": 1, "cp_en": 1, "icp": 5, "band": 4, "trim": 10, "divsel": 2, "locked": 1, "lol": 1,
          "cal_fail": 1, "trim_limit": 1, "timeout": 1, "state": 3}
REGISTER = {"ctrl": 0, "pump": 1, "band": 2, "trim": 3, "track": 4, "status": 5}


class ModelError(RuntimeError):
    pass


class NotLocked(ModelError):
    """A run that ended with locked low: a figure of the loop, not a run that failed."""


@dataclass
class Case:
    mode: int = 2
    writes: list = field(default_factory=list)  # (time, register, value), written on the next ref_clk edge
    temperature: list = None  # PWL points (time, degC); None holds the fit's temperature
    release: float = 0.1e-6  # rst_n rises here
    resets: list = field(default_factory=list)  # (assert, release) pairs after the first release
    stop: float = 12e-6
    offset_pct: float = 0.0  # ring detuned from its fit, whole run
    detune: list = None  # PWL points (time, percent) instead of offset_pct
    hold: list = None  # PWL points (time, Hz) of a ring held whatever vctrl does, 0 for free
    ring_scale: float = 1.0  # multiplies every band frequency
    ramp_detune: dict = None  # detune that follows the band and the temperature (ramp_detune_line)


def load_fit(corner, folder=None):
    """The fit of a corner, fit_<corner>.json in folder or in tests/cases."""
    path = Path(folder or ROOT / "tests" / "cases") / f"fit_{corner}.json"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return json.loads(path.read_text())


# LOGIC BUILD

def logic_sources(root=ROOT):
    """The RTL and the co-simulation wrapper of the project tree at root."""
    rtl = sorted((Path(root) / "rtl").glob("*.sv"))
    wrapper = Path(root) / "model" / "kobring_ctrl_cosim.sv"
    if not rtl or not wrapper.is_file():
        raise ModelError(f"no rtl/*.sv or {wrapper} under {root}")
    return rtl, wrapper


def build_logic(folder, root=None):
    """Verilate the logic with its wrapper into folder/kobring_ctrl_cosim.so and return the path.

    KOBRING_RTL_ROOT points at another tree holding rtl/ and the wrapper while the branches are apart.
    """
    root = Path(root or os.environ.get("KOBRING_RTL_ROOT") or ROOT)
    rtl, wrapper = logic_sources(root)
    folder = Path(folder)
    work = folder / "logic_build"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # vlnggen passes every argument to Verilator, but ngspice would take a -W option as its own, so the
    # lint waivers go in a control file
    (work / "waivers.vlt").write_text("`verilator_config\nlint_off\n")
    sources = [str(wrapper)] + [str(path) for path in rtl]
    done = subprocess.run(["ngspice", "--", str(VLNGGEN), "waivers.vlt", "--top-module", "kobring_ctrl_cosim"] + sources,
                          cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=600)
    (work / "build.log").write_text(done.stdout)
    # with no .v among the sources vlnggen names the library ".so"
    built = work / ".so"
    if done.returncode or not built.is_file() or "%Error" in done.stdout:
        raise ModelError(f"the logic did not build; see {work / 'build.log'}")
    target = folder / "kobring_ctrl_cosim.so"
    shutil.move(built, target)
    return target


def compile_vco(folder):
    folder = Path(folder)
    target = folder / "loop_vco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "loop_vco.va"), "-o", str(target)],
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode or not target.is_file():
        raise ModelError(f"OpenVAF failed on loop_vco.va:\n{done.stdout}")
    return target


# STIMULUS

def register_word(register, value):
    if register not in REGISTER:
        raise ModelError(f"no register {register!r}")
    return REGISTER[register], int(value) & 0xFFFF


def ref_edge_after(time):
    """The first ref_clk rising edge after time."""
    return FIRST_REF + REF_PERIOD * np.floor((time - FIRST_REF) / REF_PERIOD + 1)


def source_lines(case):
    """d_source rows of rst_n, reg_we, reg_addr and reg_wdata.

    Each write is held from a quarter period before a ref_clk edge to a quarter after it, so the logic sees
    reg_we high at exactly that one edge.
    """
    events = [(0.0, {"rst_n": 0, "we": 0, "addr": 0, "data": 0}), (case.release, {"rst_n": 1})]
    for start, end in case.resets:
        events += [(start, {"rst_n": 0}), (end, {"rst_n": 1})]
    for time, register, value in case.writes:
        edge = ref_edge_after(time)
        address, data = register_word(register, value)
        events += [(edge - REF_PERIOD / 4, {"we": 1, "addr": address, "data": data}),
                   (edge + REF_PERIOD / 4, {"we": 0})]
    events.sort(key=lambda item: item[0])
    state = {"rst_n": 0, "we": 0, "addr": 0, "data": 0}
    lines = []
    for time, change in events:
        state.update(change)
        bits = [state["rst_n"], state["we"]] + [state["addr"] >> k & 1 for k in range(3)] \
            + [state["data"] >> k & 1 for k in range(16)]
        lines.append(f"{time:.12e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


def pwl_source(name, node, points, scale, constant):
    if not points:
        return f"{name} {node} 0 {constant * scale:.9g}"
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.9e} {value * scale:.9g}" for time, value in points) + ")"


def ramp_detune_line(ramp):
    """A behavioural detune (share of f) of (1 + lead x pre[band]) (1 + share x drift[band]) - 1, where lead rises
    from 0 to 1 over ramp["lead"] (start, end in s) and share is the temperature's way from ramp["temps"][0] to
    ramp["temps"][1]. pre and drift are percent, one a band, so the deck sizes the drift for whatever band the
    search kept."""
    try:
        (lead_start, lead_end), (first, last) = ramp["lead"], ramp["temps"]
        pre, drift = np.asarray(ramp["pre_pct"], float), np.asarray(ramp["drift_pct"], float)
    except (KeyError, TypeError, ValueError):
        raise ModelError("a ramp detune needs lead, temps, pre_pct and drift_pct") from None
    if pre.shape != (16,) or drift.shape != (16,) or not (np.all(np.isfinite(pre)) and np.all(np.isfinite(drift))):
        raise ModelError("a ramp detune needs 16 finite values of pre_pct and drift_pct")
    if not 0 <= lead_start < lead_end or first == last:
        raise ModelError("a ramp detune needs a rising lead and two distinct temperatures")

    def table(values):
        return "pwl(v(band_v), " + ", ".join(f"{band}, {value / 100:.9g}" for band, value in enumerate(values)) + ")"

    share = f"(v(temp) - ({first:g})) / ({last - first:g})"
    return (f"vlead lead 0 pwl(0 0 {lead_start:.9e} 0 {lead_end:.9e} 1)\n"
            f"bdetune detune 0 v = (1 + v(lead) * {table(pre)}) * (1 + {share} * {table(drift)}) - 1")


def detune_source(case):
    if case.ramp_detune is not None:
        return ramp_detune_line(case.ramp_detune)
    return pwl_source("vdetune", "detune", case.detune, 0.01, case.offset_pct)


def temperature_source(fit, case):
    if not case.temperature:
        return f"vtemp temp 0 {fit['corner']['temp']}"
    points = " ".join(f"{time:.9e} {value:g}" for time, value in case.temperature)
    return f"vtemp temp 0 pwl({points})"


# DECK

def vco_parameters(fit, case):
    ring = fit["ring"]
    if len(ring["band_hz"]) != 16 or len(ring["temps"]) != 3:
        raise ModelError("the fit needs 16 bands and 3 temperatures")
    values = {f"f{k}": f * case.ring_scale for k, f in enumerate(ring["band_hz"])}
    for name in ("k1", "k2"):
        values |= {f"{name}_{k}": v for k, v in enumerate(ring[name])}
    try:
        rows = dict(zip(ring["scale_bands"], ring["band_scales"]))
        values |= {f"scale{band}_{k}": rows[band][k] for band in fitting.SCALE_BANDS for k in range(3)}
    except (KeyError, TypeError, IndexError):
        raise ModelError(f"the fit needs band_scales of bands {list(fitting.SCALE_BANDS)}") from None
    values |= {f"t{k}": t for k, t in enumerate(ring["temps"])}
    values |= {"vdd": fit["corner"]["vdd"], "lsb_down": ring["trim_lsb_down"], "lsb_up": ring["trim_lsb_up"]}
    return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def weighted_sum(name, bits):
    """Lines that make node NAME_v the binary value of the bridged bits a_NAME0 up, as the voltage of linear
    sources into 1 Ohm. A behavioural source did the same but was evaluated at every iteration, and the
    linear form took a tenth off the CPU of a ramp with the same events."""
    lines = [f"g{name}{k} 0 {name}_v a_{name}{k} 0 {1 << k}" for k in range(bits)]
    return "\n".join(lines + [f"r{name}_sum {name}_v 0 1"])


def deck(fit, case, logic, vco, source_file):
    vdd = fit["corner"]["vdd"]
    pump, window, loop_filter = fit["pump"], fit["window"], fit["filter"]
    offset = pump.get("offset_s", 0.0)
    ins = " ".join(reversed(IN_BITS)).replace("fb_clk", "fb_logic")
    outs = " ".join(reversed(OUT_BITS))
    units = weighted_sum("icp", 5)
    trim = weighted_sum("trim", 10)
    band = weighted_sum("band", 4)
    analog = [f"icp{k}" for k in range(5)] + [f"trim{k}" for k in range(10)] + [f"band{k}" for k in range(4)] \
        + ["preset", "cp_en", "up", "dn"]
    stop = case.stop
    return f"""
.param vsup={vdd}
vmid vmid 0 {vdd / 2}
{temperature_source(fit, case)}

* REFERENCE AND REGISTER WRITES
vref_ctl ref_ctl 0 0.25
aref ref_ctl ref_clk reference
.model reference d_osc (cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=180
+ rise_delay={GATE} fall_delay={GATE})
asource [rst_n reg_we addr0 addr1 addr2 {' '.join(f'data{k}' for k in range(16))}] stimulus
.model stimulus d_source (input_file="{source_file}")

* LOGIC
* d_cosim loses an input change that comes less than about 1 ps before another one, and a locked loop's fb_clk
* and ref_clk rise within a picosecond, so fb_clk reaches the logic a quarter of a reference cycle late
afb_logic fb_clk fb_logic fb_logic_path
.model fb_logic_path d_buffer (rise_delay={FB_LOGIC_DELAY} fall_delay={FB_LOGIC_DELAY})
* d_cosim maps a vector's most significant bit to the first node of the list
alogic [{ins}] [{outs}] logic
.model logic d_cosim (simulation="{logic}" delay={GATE})

* OUTPUT BITS AS 0 TO 1 V
abits [{' '.join(analog)}] [{' '.join('a_' + name for name in analog)}] bits
.model bits dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})
{band}
{trim}

* RING
{detune_source(case)}
{pwl_source("vhold", "hold", case.hold, 1e-9, 0.0)}
nvco vctrl band_v trim_v temp detune hold freq fdiv ring_fit
.model ring_fit loop_vco {vco_parameters(fit, case)}
rfreq freq 0 1e9
rfdiv fdiv 0 1e9
aring fdiv ring ring_edges
.model ring_edges d_osc (cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0
+ rise_delay={GATE} fall_delay={GATE})

* DIVIDER
adiv2 ring half div2
.model div2 d_fdiv (div_factor=2 high_cycles=1 i_count=0 rise_delay={GATE} fall_delay={GATE})
adiv8 half count8 div8
adiv9 half count9 div9
adiv10 half count10 div10
.model div8 d_fdiv (div_factor=8 high_cycles=4 i_count=0 rise_delay={GATE} fall_delay={GATE})
.model div9 d_fdiv (div_factor=9 high_cycles=4 i_count=0 rise_delay={GATE} fall_delay={GATE})
.model div10 d_fdiv (div_factor=10 high_cycles=5 i_count=0 rise_delay={GATE} fall_delay={GATE})
ainv0 divsel0 sel0_n gate_inv
ainv1 divsel1 sel1_n gate_inv
apick8 [count8 sel0_n sel1_n] pick8 gate_and
apick9 [count9 divsel0 sel1_n] pick9 gate_and
apick10 [count10 sel0_n divsel1] pick10 gate_and
afb [pick8 pick9 pick10] fb_clk gate_or
.model gate_inv d_inverter (rise_delay={GATE} fall_delay={GATE})
.model gate_and d_and (rise_delay={GATE} fall_delay={GATE})
.model gate_or d_or (rise_delay={GATE} fall_delay={GATE})

* PFD
* The pump's static offset is a later fb edge at the PFD, so a positive offset_s locks fb_clk early by it
aref_pfd ref_clk ref_pfd pfd_ref_path
afb_pfd fb_clk fb_pfd pfd_fb_path
.model pfd_ref_path d_buffer (rise_delay={GATE + max(-offset, 0):.6e} fall_delay={GATE + max(-offset, 0):.6e})
.model pfd_fb_path d_buffer (rise_delay={GATE + max(offset, 0):.6e} fall_delay={GATE + max(offset, 0):.6e})
aone one logic_one
.model logic_one d_pullup
aup one ref_pfd pfd_none pfd_reset up up_n pfd_flop
adn one fb_pfd pfd_none pfd_reset dn dn_n pfd_flop
azero pfd_none logic_zero
.model logic_zero d_pulldown
areset [up dn] pfd_reset pfd_and
.model pfd_flop d_dff (clk_delay={GATE} set_delay={GATE} reset_delay={GATE} rise_delay={GATE} fall_delay={GATE} ic=0)
.model pfd_and d_and (rise_delay={fit['pfd']['reset_s']:.6e} fall_delay={GATE})

* PUMP AND FILTER
{units}
bpump 0 vctrl i = {pump['charge_gain']} * {pump['unit_a']} * v(icp_v) * (1 + {pump['slope_per_v']} * (v(vctrl) - {vdd / 2}))
+ * v(a_cp_en) * ((1 + {pump['mismatch'] / 2}) * v(a_up) - (1 - {pump['mismatch'] / 2}) * v(a_dn))
rzero vctrl vint {loop_filter['r_ohm']}
cint vint 0 {loop_filter['c1_f']}
cpole vctrl 0 {loop_filter['c2_f']}
spreset_out vctrl vmid a_preset 0 preset_switch
spreset_int vint vmid a_preset 0 preset_switch
.model preset_switch sw (vt=0.5 vh=0.1 ron=100 roff=1e12)

* WINDOW COMPARATORS
* Each latch is set by one trip point and cleared by the other. The bridges' unequal delays keep set and
* clear from overlapping when vctrl crosses both trip points within one time step
.model sense_hi_rise adc_bridge (in_low={window['hi_rise']} in_high={window['hi_rise']} rise_delay=3e-12 fall_delay=1e-12)
ahi_rise [vctrl] [above_hi_rise] sense_hi_rise
ahi_fall [vctrl] [above_hi_fall] sense_hi_fall
alo_fall [vctrl] [above_lo_fall] sense_lo_fall
alo_rise [vctrl] [above_lo_rise] sense_lo_rise
.model sense_hi_fall adc_bridge (in_low={window['hi_fall']} in_high={window['hi_fall']} rise_delay=1e-12 fall_delay=3e-12)
.model sense_lo_fall adc_bridge (in_low={window['lo_fall']} in_high={window['lo_fall']} rise_delay=1e-12 fall_delay=3e-12)
.model sense_lo_rise adc_bridge (in_low={window['lo_rise']} in_high={window['lo_rise']} rise_delay=3e-12 fall_delay=1e-12)
ainv_hi above_hi_fall below_hi_fall gate_inv
ainv_lo above_lo_fall below_lo_fall gate_inv
ahi pfd_none pfd_none above_hi_rise below_hi_fall win_hi win_hi_n latch
alo pfd_none pfd_none below_lo_fall above_lo_rise win_lo win_lo_n latch
.model latch d_dff (clk_delay={GATE} set_delay={GATE} reset_delay={GATE} rise_delay={GATE} fall_delay={GATE} ic=0)

.options method=trap
.control
set num_threads=1
pre_osdi {vco}
tran 10n {stop:.6e} 0 1n
linearize vctrl freq temp
wrdata analog.txt vctrl freq temp
{chr(10).join(f'eprint {name} > edges_{name}.txt' for name in ['ref_clk', 'fb_clk', 'win_hi', 'win_lo'] + OUT_BITS)}
.endc
"""


# READERS

def read_events(path):
    """Times and 0/1 levels of one eprint listing. An unknown level or an unparsed row raises."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    times, levels = [], []
    started = False
    for line in path.read_text().splitlines():
        if line.startswith("**** Messages"):
            break
        words = line.split()
        if len(words) == 2 and words[1] in ("0s", "1s", "Us", "0r", "1r", "Ur", "0z", "1z", "Uz", "0u", "1u", "Uu"):
            started = True
            if words[1][0] == "U":
                if times:
                    raise ModelError(f"{path.name}: unknown level at {words[0]}")
                continue
            times.append(float(words[0]))
            levels.append(int(words[1][0]))
        elif started and line.strip():
            raise ModelError(f"{path.name}: unparsed row {line!r}")
    if not times:
        raise ModelError(f"{path.name} holds no events")
    return np.array(times), np.array(levels)


def rising_edges(times, levels):
    times, levels = np.asarray(times, float), np.asarray(levels, int)
    rise = np.nonzero((levels[1:] == 1) & (levels[:-1] == 0))[0] + 1
    return times[rise]


def field_value(bits, time):
    """Value at time of a field given as a list of (times, levels), least significant bit first."""
    value = 0
    for k, (times, levels) in enumerate(bits):
        index = np.searchsorted(times, time, side="right") - 1
        value |= int(levels[max(index, 0)]) << k
    return value


class Result:
    """Time series of one model run."""

    def __init__(self, folder, case, fit):
        self.folder, self.case, self.fit = Path(folder), case, fit
        time, (vctrl, freq, temp) = ngspice.read_table(self.folder / "analog.txt", 3)
        self.time, self.vctrl, self.freq_hz, self.temp = time, vctrl, freq * 1e9, temp
        self.bits = {name: read_events(self.folder / f"edges_{name}.txt")
                     for name in ["ref_clk", "fb_clk", "win_hi", "win_lo"] + OUT_BITS}
        self.ref_edges = rising_edges(*self.bits["ref_clk"])
        expected = FIRST_REF + REF_PERIOD * np.arange(min(self.ref_edges.size, 3))
        if self.ref_edges.size < 3 or np.max(np.abs(self.ref_edges[:3] - expected)) > 2e-12:
            raise ModelError(f"ref_clk rises at {self.ref_edges[:3]}, not every {REF_PERIOD:g} s from {FIRST_REF:g} s")
        self.fb_edges = rising_edges(*self.bits["fb_clk"])

    def field(self, name):
        if FIELDS[name] == 1:
            return [self.bits[name]]
        return [self.bits[f"{name}{k}"] for k in range(FIELDS[name])]

    def at(self, name, time):
        return field_value(self.field(name), time)

    def changes(self, name):
        """Times at which a field changes and its value from then on, starting at time 0."""
        times = np.unique(np.concatenate([t for t, _ in self.field(name)]))
        return times, np.array([self.at(name, t) for t in times])

    def errors(self):
        """ref_clk edge times and the phase error of fb_clk against each.

        A reference edge after the last fb_clk edge is left out, since its own fb_clk edge may fall after the
        end of the run."""
        ref = self.ref_edges[(self.ref_edges >= self.fb_edges[0]) & (self.ref_edges <= self.fb_edges[-1])]
        return ref, phase_errors(ref, self.fb_edges)

    def vctrl_at(self, time):
        return float(np.interp(time, self.time, self.vctrl))


def run(fit, case, folder, logic, edit=None):
    """Build the deck of case, run it in folder and return its Result. edit, when given, takes the deck's text
    and returns the text to run, for a bench that puts a block of its own in place of the model's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("edges_*.txt"):
        old.unlink()
    vco = compile_vco(folder)
    (folder / "stimulus.txt").write_text(source_lines(case))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    body = deck(fit, case, Path(logic).resolve(), vco.resolve(), "stimulus.txt")
    if edit is not None:
        body = edit(body)
    # its own .spiceinit, without the kit's OSDI model, given to this run alone because the benches run
    # model and transistor decks side by side in one process
    ngspice.run("model", body, folder=folder, minutes=30, cells=False, userinit=folder)
    return Result(folder, case, fit)


# MEASUREMENTS

def _edges(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2:
        raise ModelError(f"{name} needs two or more edges")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} must be finite and rising")
    return values


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (positive when fb_clk is late)."""
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(reference - before <= after - reference, before, after)
    return nearest - reference


def slip_times(reference, feedback, start):
    """Reference edge times at which fb_clk has gained or lost 1, 2, ... whole cycles on ref_clk since the first
    reference edge after start. fb_clk's position is its edge count interpolated at each reference edge."""
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    inside = (reference >= max(start, feedback[0])) & (reference <= feedback[-1])
    if not inside.any():
        raise ModelError("no reference edge after start within the feedback edges")
    times = reference[inside]
    drift = np.interp(times, feedback, np.arange(feedback.size)) - np.arange(times.size)
    moved = np.abs(drift - drift[0])
    return [float(times[np.argmax(moved >= slips)]) for slips in range(1, int(moved.max() + 1e-9) + 1)]


def beyond_window(time, vctrl, high, low):
    """Longest stretch with vctrl above high or below low, in seconds, and the side (+1 above, -1 below)."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2:
        raise ModelError("time and vctrl must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) <= 0):
        raise ModelError("time must rise and both must be finite")
    if not high > low:
        raise ModelError("the window's high edge must lie above its low edge")
    worst, side = 0.0, 0
    for sign, outside in ((1, vctrl > high), (-1, vctrl < low)):
        edges = np.diff(np.concatenate([[0], outside.astype(int), [0]]))
        starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
        for first, last in zip(starts, ends):
            length = time[min(last, time.size - 1)] - time[first]
            if length > worst:
                worst, side = float(length), sign
    return worst, side


def step_excursions(ref_times, errors, step_times, window):
    """Largest |error - error just before the step| within window after each step, one a step."""
    ref_times, errors = _edges(ref_times, "reference"), np.asarray(errors, float)
    if errors.shape != ref_times.shape or not np.all(np.isfinite(errors)):
        raise ModelError("one finite error is needed at every reference edge")
    found = []
    for step in np.asarray(step_times, float):
        before = np.searchsorted(ref_times, step) - 1
        if before < 0:
            raise ModelError(f"no reference edge before the step at {step:g} s")
        after = (ref_times > step) & (ref_times <= step + window)
        if not after.any():
            raise ModelError(f"no reference edge after the step at {step:g} s")
        found.append(float(np.max(np.abs(errors[after] - errors[before]))))
    return found


def lock_time(result):
    """Time from reset release to the last rise of locked, which must stay high to the end."""
    times, locked = result.changes("locked")
    if locked[-1] != 1:
        raise NotLocked("locked is low at the end of the run")
    rises = times[(locked == 1) & (np.concatenate([[0], locked[:-1]]) == 0)]
    return float(rises[-1] - start_time(result.case))


def final_error(result, cycles=20):
    ref, errors = result.errors()
    return float(np.mean(errors[-cycles:]))


# ANALYSES

def mode_writes(mode, release=0.1e-6):
    """Register writes that start the loop in mode: none for the reset mode, else stop, set mode, start."""
    if mode == 2:
        return []
    return [(release + 0.02e-6, "ctrl", mode | 0x10), (release + 0.04e-6, "ctrl", mode | 0x14)]


def start_time(case):
    """The last reset release or 0 to 1 write of CTRL.start."""
    times = [case.release] + [end for _, end in case.resets]
    times += [ref_edge_after(time) for time, register, value in case.writes if register == "ctrl" and value & 4]
    return max(times)


def start_case(fit, mode, **options):
    return Case(mode=mode, writes=mode_writes(mode), **options)


def _setup(folder, logic):
    folder = Path(folder or os.environ.get("KOBRING_RUN", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder, Path(logic) if logic else build_logic(folder)


def cold_start_run(fit, mode, folder=None, logic=None):
    folder, logic = _setup(folder, logic)
    result = run(fit, start_case(fit, mode, stop=12e-6), folder / "cold_start", logic)
    return lock_time(result) * 1e6, final_error(result) * 1e12, result


def cold_start(fit, mode, folder=None, logic=None):
    """Lock time from reset release (or the start write) in us and the final phase error in ps."""
    return cold_start_run(fit, mode, folder, logic)[:2]


def dwell_seconds(dwell_code=1):
    return (8 << dwell_code) * REF_PERIOD


# RING OPERATING POINTS

DRIFT_BEYOND = 0.03  # V past the window edge at which a forced drift would hold vctrl without the tracker
LEAD_INSIDE = 0.02  # V inside the far window edge, the furthest that a ramp's lead takes vctrl
COLD, HOT = -40, 125  # ramp ends, degC
RAMP_HOLD = 16e-6  # lock and the lead at the start temperature before the ramp
RAMP_LEG = 100e-6  # each way
LEAD = (8e-6, 12e-6)  # the ramp's lead detune rises over this stretch of the hold, after the 8 us lock limit
BURST_GAP = 2e-6  # tracker steps closer than this form one burst


def band_scale(fit, band, temp):
    """band's fitted frequency at temp over that at 25 C."""
    try:
        return fitting.band_scale(fit["ring"], band, temp)
    except (KeyError, TypeError, MeasureError) as error:
        raise ModelError(f"the fit's band scales cannot be read ({error})") from None


def ring_curve(fit, temp=None, band=None):
    """Frequency over that at vdd/2 as a function of vctrl, band's temperature scale (the reference band's when
    None), and k1 and k2, at temp (the fit's own temperature when None)."""
    try:
        ring = fit["ring"]
        temp = fit["corner"]["temp"] if temp is None else temp
        band = ring["reference_band"] if band is None else band
        half = fit["corner"]["vdd"] / 2
        k1, k2 = (float(np.polyval(np.polyfit(ring["temps"], ring[name], 2), temp)) for name in ("k1", "k2"))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the fit's ring cannot be read ({type(error).__name__}: {error})") from None
    scale = band_scale(fit, band, temp)
    if not (k1 > 0 and scale > 0):
        raise ModelError("the fit's ring gain and scale must be positive")

    def curve(vctrl):
        return 1 + k1 * (vctrl - half) + k2 * (vctrl - half) ** 2

    return curve, scale, (k1, k2)


def band_ratio(fit, band, mode, temp=None, offset_pct=0.0):
    """The mode's target over band's frequency at vdd/2 and mid-code trim, at temp and with the ring offset."""
    try:
        band_hz = float(fit["ring"]["band_hz"][band])
    except (IndexError, TypeError, ValueError, KeyError) as error:
        raise ModelError(f"band {band} cannot be read from the fit ({error})") from None
    _, scale, _ = ring_curve(fit, temp, band)
    ring_hz = band_hz * scale * (1 + offset_pct / 100)
    if not (np.isfinite(ring_hz) and ring_hz > 0):
        raise ModelError(f"band {band} has no positive frequency")
    return TARGET_HZ[mode] / ring_hz


def lock_point(fit, band, mode, temp=None, offset_pct=0.0):
    """vctrl at which band runs at the mode's target with trim at mid-code, on the rising side of the curve, or
    nan when the curve never reaches the target."""
    return curve_point(fit, band, temp, band_ratio(fit, band, mode, temp, offset_pct))


def curve_point(fit, band, temp, value):
    """vctrl at which band's curve (ring_curve) at temp reaches value, on its rising side, or nan when it never
    does."""
    _, _, (k1, k2) = ring_curve(fit, temp, band)
    half = fit["corner"]["vdd"] / 2
    if k2 == 0:
        return half + (value - 1) / k1
    root = k1 * k1 + 4 * k2 * (value - 1)
    if root < 0:
        return float("nan")
    return half + (-k1 + np.sqrt(root)) / (2 * k2)


def detune_to(fit, band, mode, vctrl, temp=None, offset_pct=0.0):
    """Detune in percent, on top of the ring offset, that moves band's lock point in the mode to vctrl with trim
    at mid-code."""
    curve, _, _ = ring_curve(fit, temp, band)
    vdd = fit["corner"]["vdd"]
    if not 0 < vctrl < vdd or curve(vctrl) <= 0:
        raise ModelError(f"vctrl {vctrl:.3f} V is outside the supply or the fitted curve")
    return 100 * (band_ratio(fit, band, mode, temp, offset_pct) / curve(vctrl) - 1)


# RAMPS

def worst_drift(fit, leg=RAMP_LEG):
    """Fastest drift of any band's frequency on a ramp between COLD and HOT in leg, in ppm of f per us, and the
    band and temperature where it is found."""
    temps = np.linspace(COLD, HOT, 331)
    worst = (0.0, None, None)
    for band in range(16):
        scales = np.array([band_scale(fit, band, temp) for temp in temps])
        rates = np.abs(np.diff(scales) / np.diff(temps) / scales[1:])
        k = int(np.argmax(rates))
        if rates[k] > worst[0]:
            worst = (float(rates[k]), band, float(temps[k + 1]))
    rate, band, temp = worst
    return rate * (HOT - COLD) / (leg * 1e6) * 1e6, band, temp


def far_edge(fit, start, beyond=DRIFT_BEYOND):
    """vctrl beyond past the window edge that a ramp from start heads for, inside it when beyond is negative."""
    window = fit["window"]
    if start == COLD:
        return window["hi_rise"] + beyond
    if start == HOT:
        return window["lo_fall"] - beyond
    raise ModelError(f"a ramp starts at {COLD} or {HOT} C, not at {start}")


def ramp_plan(fit, mode, start, leg=RAMP_LEG):
    """Lead and drift of the ramp from start, in percent, for each band the search may keep, and the fit's
    worst drift in ppm/us.

    The ring slows as it heats. The lead, before the ramp, moves vctrl toward the far window edge, to the point
    from which the fit's worst drift over the leg, in the slowing sense from COLD and the other from HOT, takes
    vctrl DRIFT_BEYOND past that edge at the other end if trim did not move. The drift is the ring's change at
    that point, its own and the added one together: the ring's gain changes with temperature, and at ff the
    ring's own change at the window's low edge was 5 % less than at vdd/2. The lead stops LEAD_INSIDE inside
    the far edge, and is nil where the lock point already lies beyond the point."""
    end = HOT if start == COLD else COLD
    toward = 1 if start == COLD else -1                     # vctrl's way as the ramp goes
    far, inside = far_edge(fit, start), far_edge(fit, start, -LEAD_INSIDE)
    rate, _, _ = worst_drift(fit, leg)
    target = 1 - toward * rate * 1e-6 * leg * 1e6
    pre, drift = [], []
    for band in range(16):
        at_start, start_scale, _ = ring_curve(fit, start, band)
        at_end, end_scale, _ = ring_curve(fit, end, band)
        lock = lock_point(fit, band, mode, start)
        point = curve_point(fit, band, end, target * at_end(far))
        if not np.isfinite(point) or (point - inside) * toward > 0:
            point = inside
        if not np.isfinite(lock):
            # a band that cannot reach the target is never kept, and gets the drift at vdd/2 alone
            point, lead = fit["corner"]["vdd"] / 2, 1.0
        elif (point - lock) * toward <= 0:
            point, lead = lock, 1.0
        else:
            lead = 1 + detune_to(fit, band, mode, point, start) / 100
        pre.append(100 * (lead - 1))
        drift.append(100 * (target * start_scale * at_start(point) / (end_scale * at_end(point)) - 1))
    return {"start": start, "end": end, "pre_pct": pre, "drift_pct": drift, "rate_ppm_us": rate}


def ramp(fit, mode, start=COLD, folder=None, logic=None):
    """(ramp_locked 0/1, track_step_ps, track_burst_ps, worst time beyond the window in s, tracker steps, band)
    of the ramp from start to the other end and back. Both figures are nan when the tracker never stepped."""
    locked, step_ps, burst_ps, beyond, result = ramp_run(fit, mode, start, folder, logic)
    return locked, step_ps, burst_ps, beyond, tracker_steps(result, RAMP_HOLD).size, result.at("band", RAMP_HOLD)


def ramp_run(fit, mode, start=COLD, folder=None, logic=None, hold=RAMP_HOLD, leg=RAMP_LEG):
    """The ramp after a start at start, leg each way, with its Result as a last value. The band is the search's."""
    folder, logic = _setup(folder, logic)
    plan = ramp_plan(fit, mode, start, leg)
    temperature = [(0, start), (hold, start), (hold + leg, plan["end"]), (hold + 2 * leg, start)]
    detune = {"lead": LEAD, "temps": (start, plan["end"]), "pre_pct": plan["pre_pct"], "drift_pct": plan["drift_pct"]}
    case = Case(mode=mode, writes=mode_writes(mode), temperature=temperature, stop=hold + 2 * leg, ramp_detune=detune)
    result = run(fit, case, folder / "ramp", logic)
    return judge_ramp(result, hold) + (result,)


def tracker_steps(result, hold):
    """Times of the tracker's one-code trim steps after hold."""
    times, trims = result.changes("trim")
    return times[(times >= hold) & (np.abs(np.diff(np.concatenate([[trims[0]], trims]))) == 1)]


def bursts(ref_times, errors, step_times, gap=BURST_GAP):
    """Tracker steps less than gap apart taken together, as (first step, steps, excursion in s) a burst.

    The excursion is the largest |error - error at the reference edge before the first step|, from that edge up
    to gap after the last step or to the next burst's first step, whichever comes first."""
    ref_times, errors = _edges(ref_times, "reference"), np.asarray(errors, float)
    if errors.shape != ref_times.shape or not np.all(np.isfinite(errors)):
        raise ModelError("one finite error is needed at every reference edge")
    steps = np.asarray(step_times, float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(np.diff(steps) <= 0):
        raise ModelError("the steps must be one or more finite, rising times")
    if not gap > 0:
        raise ModelError("the burst gap must be positive")
    breaks = np.nonzero(np.diff(steps) >= gap)[0] + 1
    groups = np.split(steps, breaks)
    found = []
    for k, group in enumerate(groups):
        before = np.searchsorted(ref_times, group[0]) - 1
        if before < 0:
            raise ModelError(f"no reference edge before the step at {group[0]:g} s")
        until = group[-1] + gap
        if k + 1 < len(groups):
            until = min(until, groups[k + 1][0])
        inside = (ref_times > ref_times[before]) & (ref_times <= until)
        if not np.any(inside & (ref_times > group[-1])):
            raise ModelError(f"no reference edge after the step at {group[-1]:g} s")
        excursion = float(np.max(np.abs(errors[inside] - errors[before])))
        found.append((float(group[0]), int(group.size), excursion))
    return found


def judge_ramp(result, hold, dwell_code=1):
    """(ramp_locked 0/1, largest step excursion in ps, largest burst excursion in ps, worst time beyond the
    window in s). Both excursions are nan when the tracker never stepped."""
    window = result.fit["window"]
    ramp_part = result.time >= hold
    worst, _ = beyond_window(result.time[ramp_part], result.vctrl[ramp_part], window["hi_rise"], window["lo_fall"])
    ok = worst <= 2 * dwell_seconds(dwell_code)

    times, locked = result.changes("locked")
    ok &= result.at("locked", hold) == 1 and not np.any(locked[times >= hold] == 0)
    ok &= result.at("lol", result.case.stop) == 0

    times, limit = result.changes("trim_limit")
    for time in times[limit == 1]:
        vctrl = result.vctrl_at(time)
        if vctrl > window["hi_rise"] or vctrl < window["lo_fall"]:
            ok = False

    ref, errors = result.errors()
    steps = tracker_steps(result, hold)
    if not steps.size:
        return int(ok), float("nan"), float("nan"), worst
    excursions = step_excursions(ref, errors, steps, dwell_seconds(dwell_code))
    burst = max(excursion for _, _, excursion in bursts(ref, errors, steps))
    return int(ok), max(excursions) * 1e12, burst * 1e12, worst


# PHASE STEP

STEP_MODE = 2                  # 5.0 GHz
STEP_UNITS = 20                # the mode's pump units
ALIGN_LIMIT = 1e-12            # largest phase error before the step


def trim_factor(fit, trim):
    """Frequency of trim code over that of mid-code, as loop_vco applies the fitted steps."""
    if not 0 <= trim <= 1023 or trim != int(trim):
        raise ModelError(f"trim code {trim} is not a code of the DAC")
    try:
        lsb = float(fit["ring"]["trim_lsb_down" if trim < 512 else "trim_lsb_up"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the fit's trim step cannot be read ({type(error).__name__}: {error})") from None
    return 1 + (trim - 512) * lsb


def step_lock_point(fit, band, trim):
    """vctrl at which the fitted ring runs at the 5.0 GHz target with band and trim, at the fit's temperature."""
    vctrl = lock_point(fit, band, STEP_MODE, offset_pct=100 * (trim_factor(fit, trim) - 1))
    if not 0 < vctrl < fit["corner"]["vdd"]:
        raise ModelError(f"band {band} and trim {trim} reach {TARGET_HZ[STEP_MODE] / 1e9:g} GHz at no vctrl "
                         f"inside the supply ({vctrl})")
    return float(vctrl)


def held_codes(band, trim):
    """Levels of the logic's outputs in the 5.0 GHz mode with band and trim, pump enabled."""
    levels = dict.fromkeys(OUT_BITS, 0)
    levels |= {f"icp{k}": STEP_UNITS >> k & 1 for k in range(5)}
    levels |= {f"band{k}": band >> k & 1 for k in range(4)}
    levels |= {f"trim{k}": trim >> k & 1 for k in range(10)}
    levels |= {"divsel1": STEP_MODE >> 1 & 1, "divsel0": STEP_MODE & 1, "cp_en": 1}
    return levels


def code_rows(levels, enable_at):
    """d_source rows of the held codes: the pump disabled until enable_at, then enabled."""
    if not enable_at > 0:
        raise ModelError("the pump must be enabled after the start")
    rows = []
    for time, enabled in ((0.0, 0), (enable_at, 1)):
        bits = [levels[name] if name != "cp_en" else enabled for name in OUT_BITS]
        rows.append(f"{time:.12e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(rows) + "\n"


def reference_rows(edges):
    """d_source rows of ref_clk with rising edges at edges and a duty cycle of one half."""
    edges = np.asarray(edges, float)
    if edges.size and (edges[0] <= 0 or np.any(np.diff(edges) <= REF_PERIOD / 2)):
        raise ModelError("the reference's edges must lie after 0 and more than half a period apart")
    rows = ["0.000000000000e+00 0s"]
    for edge in edges:
        rows += [f"{edge:.12e} 1s", f"{edge + REF_PERIOD / 2:.12e} 0s"]
    return "\n".join(rows) + "\n"


def step_deck(fit, vctrl, stop, vco, reference_file, codes_file):
    """The model's deck with ref_clk and the logic's outputs from files and vctrl and the integrator started at
    vctrl. The logic itself is left out, since it takes no action within the few cycles of a step."""
    text = deck(fit, Case(stop=stop), Path("none"), vco, "none")
    start, end = "* REFERENCE AND REGISTER WRITES\n", "* OUTPUT BITS AS 0 TO 1 V\n"
    if text.count(start) != 1 or text.count(end) != 1 or text.count(".options method=trap\n") != 1:
        raise ModelError("the model deck has lost the sections that the step deck replaces")
    held = (f"* REFERENCE AND HELD CODES\n"
            f"areference [ref_clk] reference\n"
            f".model reference d_source (input_file=\"{reference_file}\")\n"
            f"acodes [{' '.join(OUT_BITS)}] codes\n"
            f".model codes d_source (input_file=\"{codes_file}\")\n\n")
    text = text[:text.index(start)] + held + text[text.index(end):]
    return text.replace(".options method=trap\n", f".ic v(vctrl)={vctrl:.9g} v(vint)={vctrl:.9g}\n"
                        ".options method=trap\n")


def step_run(fit, band, trim, vctrl, edges, enable_at, stop, folder, vco):
    """Run the step deck in folder and return the rising edges of ref_clk and fb_clk and the ring's frequency
    (Hz) at the start."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("edges_*.txt"):
        old.unlink()
    (folder / "reference.txt").write_text(reference_rows(edges))
    (folder / "codes.txt").write_text(code_rows(held_codes(band, trim), enable_at))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    body = step_deck(fit, vctrl, stop, Path(vco).resolve(), "reference.txt", "codes.txt")
    ngspice.run("step", body, folder=folder, minutes=5, cells=False, userinit=folder)
    time, (_, freq, _) = ngspice.read_table(folder / "analog.txt", 3)
    fb = rising_edges(*read_events(folder / "edges_fb_clk.txt"))
    ref = rising_edges(*read_events(folder / "edges_ref_clk.txt")) if len(edges) else np.array([])
    return ref, fb, float(freq[0] * 1e9)


def aligned_edges(feedback, after, count, period=REF_PERIOD):
    """count reference edges on the free-running feedback edges from the first one after `after`, carried on at
    the feedback's own period, which must be the reference's."""
    feedback = _edges(feedback, "feedback")
    feedback = feedback[feedback > after]
    if feedback.size < 3:
        raise ModelError(f"fewer than three feedback edges after {after:g} s")
    own = float(np.mean(np.diff(feedback)))
    if np.ptp(np.diff(feedback)) > 0.1e-12 or abs(own - period) > 0.1e-12:
        raise ModelError(f"the feedback's period is {own * 1e12:.3f} ps, not {period * 1e12:.3f} ps")
    return feedback[0] + own * np.arange(count)


def step_errors(reference, feedback, enable_at, lead, period=REF_PERIOD):
    """Phase errors (fb_clk minus ref_clk) from the first reference edge after enable_at on, and the largest
    error over the lead edges before it. Every reference period must hold exactly one feedback edge."""
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    counts = np.histogram(feedback, bins=np.append(reference - period / 2, reference[-1] + period / 2))[0]
    if np.any(counts != 1):
        raise ModelError(f"reference periods hold {counts.tolist()} feedback edges, not one each")
    errors = phase_errors(reference, feedback)
    after = reference > enable_at
    before = np.nonzero(~after)[0]
    if before.size < lead or not after.any() or np.any(np.diff(after.astype(int)) < 0):
        raise ModelError(f"the step needs {lead} reference edges before enable_at and one or more after")
    return errors[after], float(np.max(np.abs(errors[before[-lead:]])))


def phase_step(fit, band, trim, cycles, folder, vco, step=20e-12, lead=3):
    """Phase errors of the model over `cycles` reference edges after a late reference step, from lock.

    A first run without a reference gives the free-running feedback edges at the lock point. The second places
    lead reference edges on them, enables the pump half a period after the last, and steps the reference
    late from the next edge on. Returns the errors, the largest error before the step and the lock point.
    """
    vctrl = step_lock_point(fit, band, trim)
    folder = Path(folder)
    lead_time = 2 * REF_PERIOD
    stop = lead_time + (lead + cycles + 1) * REF_PERIOD
    _, feedback, hz = step_run(fit, band, trim, vctrl, [], stop, stop, folder / "free", vco)
    if abs(hz / TARGET_HZ[STEP_MODE] - 1) > 1e-6:
        raise ModelError(f"the ring runs at {hz / 1e9:.6f} GHz at its lock point")
    edges = aligned_edges(feedback, lead_time - REF_PERIOD / 2, lead + cycles)
    edges[lead:] += step
    enable_at = edges[lead - 1] + REF_PERIOD / 2
    reference, feedback, _ = step_run(fit, band, trim, vctrl, edges, enable_at, stop, folder / "step", vco)
    if reference.size != edges.size or np.max(np.abs(reference - edges)) > 1e-15:
        raise ModelError("ref_clk did not rise on the edges it was given")
    errors, before = step_errors(reference, feedback, enable_at, lead)
    if before > ALIGN_LIMIT:
        raise ModelError(f"the model starts {before * 1e12:.3f} ps out of lock")
    return errors[:cycles], before, vctrl


def main():
    import argparse
    import resource

    parser = argparse.ArgumentParser(description="cold start or temperature ramp of the loop model")
    parser.add_argument("analysis", choices=("cold_start", "ramp"))
    parser.add_argument("--fit", required=True, help="fit JSON of one corner")
    parser.add_argument("--mode", type=int, default=2, choices=(0, 1, 2))
    parser.add_argument("--start", type=int, default=COLD, choices=(COLD, HOT), help="ramp start, degC")
    options = parser.parse_args()

    fit = json.loads(Path(options.fit).read_text())
    folder, logic = _setup(None, None)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if options.analysis == "cold_start":
        lock, error = cold_start(fit, options.mode, folder, logic)
        print(f"lock_us = {lock:.3f}")
        print(f"final_error_ps = {error:.2f}")
    else:
        plan = ramp_plan(fit, options.mode, options.start)
        locked, step, burst, beyond, steps, band = ramp(fit, options.mode, options.start, folder, logic)
        print(f"band = {band}")
        print(f"lead_pct = {plan['pre_pct'][band]:.2f}")
        print(f"ramp_drift_pct = {plan['drift_pct'][band]:.2f}")
        print(f"worst_drift_ppm_per_us = {plan['rate_ppm_us']:.0f}")
        print(f"ramp_locked = {locked}")
        print(f"track_step_ps = {step:.2f}")
        print(f"track_burst_ps = {burst:.2f}")
        print(f"beyond_window_ns = {beyond * 1e9:.1f}")
        print(f"trim_steps = {steps}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the run {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
