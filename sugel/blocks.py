"""Block runs that give the model its parameters at one corner."""

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sugel import amp, measure, model, spice
from sugel.point import BenchError
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
VCO_PARENT = ROOT / "top" / "vco.spice"
DIVIDER_PARENT = ROOT / "top" / "divider.spice"
PARALLEL = 1

# VI held near the middle of its window in the filter and PFD decks (VI_MID at -40 C)
VI_MID_SHARE = 0.505

# oscillator levels
STEPS_PER_CYCLE = 200
FREQ_CEILING = 7.2e9
# predicted frequency to the step's ceiling, for a single level and for VI_LO to VI_HI
CEILING_MARGINS = {"mid": 1.01, "levels": 1.03}
START_NS = 2.0
SETTLE_VP_NS = 0.35
SETTLE_VI_NS = 1.2
SETTLE_FAR_NS = 2.0
MEASURE_NS = 0.6
MEASURE_VP_NS = 0.5
EDGE_NS = 0.02
MIN_AMPLITUDE = 0.1
MAX_DRIFT = 100e-6
KICK = 6e-3
# A kick of 13 mA per volt of settled amplitude lands the first cycle within some 5 % of it
# (slow, 4 mA gave 0.326 V against 0.309 V settled at VI_MID, 6 mA 0.442 V at VI_LO).
KICK_PER_VOLT = 13e-3

OSCILLATOR_BIAS = """\
xbias vdd 0 vdd iref_vco iref_cml bias_bm
cw_iref_cml iref_cml 0 30f
"""


@dataclass(frozen=True)
class Level:
    code: int
    vi: float
    vp: float


def with_temperature(header, temp):
    """The corner's header at another temperature."""
    if temp is None:
        return header
    text, count = re.subn(r"^\s*\.temp\s+\S+.*$", f".temp {temp:g}", header, flags=re.M | re.I)
    if count == 0:
        text = header + f"\n.temp {temp:g}\n"
    return text


def level_times(levels):
    """Change times and measurement windows (ns) of levels. A VI step changes the tank's
    amplitude, and the frequency follows it for about 1 ns, so VI steps settle longer
    than VP steps. A VP step settles within 0.2 ns and takes a shorter window."""
    changes, windows = [], [(START_NS, START_NS + MEASURE_NS)]
    for before, level in zip(levels, levels[1:]):
        if level.code != before.code:
            raise BenchError("a bank code change needs a run of its own")
        jump = abs(level.vi - before.vi)
        if jump == 0:
            settle, span = SETTLE_VP_NS, MEASURE_VP_NS
        else:
            settle, span = (SETTLE_VI_NS if jump <= 0.2 else SETTLE_FAR_NS), MEASURE_NS
        changes.append(windows[-1][1])
        windows.append((changes[-1] + settle, changes[-1] + settle + span))
    return changes, windows


def pwl(values, changes, edge_ns=EDGE_NS):
    points = [f"0 {values[0]:.6g}"]
    for value, before, t in zip(values[1:], values, changes):
        if value != before:
            points.append(f"{t - edge_ns:.4f}n {before:.6g} {t:.4f}n {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def oscillator_deck(header, netlist, levels, vdd, wave_file, freq_ceiling=FREQ_CEILING,
                    preset=None, kick=KICK):
    for level in levels:
        if not 0 <= level.code <= 31:
            raise BenchError(f"bank code {level.code} outside 0..31")
    changes, windows = level_times(levels)
    stop = windows[-1][1] + 0.01
    step = 1e12 / (STEPS_PER_CYCLE * freq_ceiling)
    lines = [f"* oscillator at {len(levels)} levels", header]
    lines += [f".include {path}" for path in [*netlist, VCO_PARENT]]
    lines += [".option method=trap klu", "", f"vdd vdd 0 {vdd}", "", "* bank code"]
    for bit in (4, 3, 2, 1, 0):
        values = [vdd * (level.code >> bit & 1) for level in levels]
        lines.append(f"vb{bit} b{bit}_src 0 {pwl(values, changes)}")
        lines.append(f"rb{bit} b{bit}_src b{bit} 1k")
    lines += [
        "",
        "* control levels",
        f"vvi vi_src 0 {pwl([level.vi for level in levels], changes)}",
        "xri vi_src vi 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
        "xci vi 0 cap_cmim w=26u l=26u",
        f"vvp vp_src 0 {pwl([level.vp for level in levels], changes)}",
        "xrp vp_src vp 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
        "xcp vp 0 cap_cmim w=26u l=26u",
        "",
        OSCILLATOR_BIAS,
        "* oscillator and its loads",
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
        "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        "",
        "* a kick of 60 ps starts the tank near its amplitude",
        f"ikick tp tn pulse(0 {kick:.4g} 10p 20p 20p 60p 1)",
        *amp.preset_lines(preset),
        "",
        ".control",
        f"tran {step / 2:.4f}p {stop:.4f}n 0 {step:.4f}p",
        "let vd = v(tp) - v(tn)",
        f"wrdata {wave_file} vd v(vi) v(vp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), windows


def oscillator_levels(header, netlist, levels, vdd, folder, freq_ceiling=FREQ_CEILING,
                      preset=None, kick=KICK):
    """Frequency (Hz), amplitude, drift and the simulated VI and VP of every level, in one run,
    the amplitude loop preset to preset (an amp.Preset). The step is set for STEPS_PER_CYCLE
    at freq_ceiling, and a run that turns out faster runs again at FREQ_CEILING."""
    folder = Path(folder)
    deck, windows = oscillator_deck(header, netlist, levels, vdd, "levels.txt", freq_ceiling,
                                    preset, kick)
    spice.run(deck, folder, "levels")
    waves = measure.read_wrdata(folder / "levels.txt", ["vd", "vi", "vp"])
    results = []
    for level, (start, stop) in zip(levels, windows):
        figures = measure.oscillation(waves["time"], waves["vd"], start * 1e-9, stop * 1e-9)
        where = f"{folder.name}: code {level.code}, vi {level.vi:.3f}, vp {level.vp:.3f}"
        if figures["amplitude"] < MIN_AMPLITUDE:
            raise SimulationError(f"{where}: the tank does not oscillate")
        if figures["steps"] < STEPS_PER_CYCLE and freq_ceiling < FREQ_CEILING:
            return oscillator_levels(header, netlist, levels, vdd, folder / "full",
                                     preset=preset, kick=kick)
        if figures["steps"] < STEPS_PER_CYCLE:
            raise SimulationError(f"{where}: {figures['steps']:.0f} steps a cycle")
        if abs(figures["drift"]) > MAX_DRIFT:
            raise SimulationError(f"{where}: frequency still moving "
                                  f"({figures['drift'] * 1e6:+.0f} ppm)")
        figures["vi"] = measure.window_mean(waves["time"], waves["vi"], start * 1e-9, stop * 1e-9)
        figures["vp"] = measure.window_mean(waves["time"], waves["vp"], start * 1e-9, stop * 1e-9)
        results.append(figures)
    return results


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_parallel(jobs):
    """Run independent block runs, PARALLEL ngspice processes at a time."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: job(), jobs))


def logic_sources(names, levels, vdd):
    """Static logic inputs from bench sources through 1 kOhm."""
    lines = []
    for name in names:
        lines.append(f"v{name} {name}_src 0 {levels.get(name, 0) * vdd:g}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


SWEEP_STEP = 1.0

# The kit's compiled device models add no gmin, so nodes between off devices are nearly
# floating. The filter's DC sweep failed at slow and -40 C, and every other operating point
# needed gmin stepping. A shunt of 1 TOhm on every node stands in for gmin; it moves the
# VI leakage at typical by 4 % and the delays and currents by less than 1e-6.
SHUNT = ".option rshunt=1e12"


def knot_sources(knots, logic, analog, vdd):
    """B sources that follow knots, a list of (s, values), linearly in the DC sweep of
    vstate, so every sweep point starts from a near solution. Logic inputs (0 or 1) go
    through 1 kOhm, analog ones (volts) drive their node directly."""
    lines = ["vstate state 0 0"]
    for name in (*logic, *analog):
        scale = vdd if name in logic else 1.0
        points = ", ".join(f"{at:g}, {values.get(name, 0) * scale:.9g}" for at, values in knots)
        if name in logic:
            lines += [f"b{name} {name}_src 0 v = pwl(v(state), {points})",
                      f"r{name} {name}_src {name} 1k"]
        else:
            lines.append(f"b{name} {name} 0 v = pwl(v(state), {points})")
    return lines


def knot_rows(sweep, positions):
    """Rows of a sweep at the given positions of vstate."""
    rows = []
    for at in positions:
        k = int(np.argmin(np.abs(sweep - at)))
        if abs(sweep[k] - at) > SWEEP_STEP / 4:
            raise SimulationError(f"sweep has no point at {at}")
        rows.append(k)
    return rows


def trim_levels(prefix, code):
    return {f"{prefix}{b}": code >> b & 1 for b in range(5)}


PUMP_PORTS = ("vdd up upb dn dnb {vp} {vi} ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 "
              "itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up")
PUMP_INPUTS = ("up", "upb", "dn", "dnb", "pump_en", "calp_up", "calp_dn", "cali_up",
               *[f"ptrim{b}" for b in range(5)], *[f"itrim{b}" for b in range(5)])


# filter, pumps and varactor around VP and VI

HOLD_OHMS = 1e6
VP_AC_HZ = 1e8
VI_AC_HZ = 10e6
IDLE = dict(upb=1, dnb=1, pump_en=1, **trim_levels("ptrim", 14), **trim_levels("itrim", 14))
FILTER_STATES = {
    "mid": dict(IDLE, vi_sel1=1),
    "lo": dict(IDLE, vi_sel0=1),
    "hi": dict(IDLE, vi_sel1=1, vi_sel0=1),
    "calp_up": dict(IDLE, vi_sel1=1, calp_up=1),
    "calp_dn": dict(IDLE, vi_sel1=1, calp_dn=1),
    "cali_up": dict(IDLE, vi_sel1=1, cali_up=1),
    "released": dict(IDLE),
}


@dataclass
class Filter:
    vref: float
    vi_lo: float
    vi_mid: float
    vi_hi: float
    vp_up: float
    vp_dn: float
    calp_up: float
    calp_dn: float
    cali_up: float
    vi_leak: float
    vi_shift: float
    rp: float
    r_vref: float
    cp: float
    ci: float


FILTER_WAVES = ["vp", "vi", "ip", "ii", "hold", "vref"]


def filter_deck(header, netlist, vdd, wave_file):
    inputs = PUMP_INPUTS + ("vi_sel1", "vi_sel0")
    states = list(FILTER_STATES.values())
    lines = ["* pumps, filter and varactor at their operating points", header]
    lines += [f".include {path}" for path in netlist]
    lines += [
        SHUNT,
        f"vdd vdd 0 {vdd}",
        "xpumps vdd 0 " + PUMP_PORTS.format(vp="vp_pump", vi="vi_pump") + " pumps",
        "vmeas_p vp_pump vp 0",
        "vmeas_i vi_pump vi 0",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
        "",
        "* varactor, its gates at the tank's common mode through the coil",
        "xcoil tp tn vdd coil_pi",
        "xvar tp tn vi vp 0 varactor",
        "",
        "* VI floats when released, so a 1 MOhm hold to the VI_MID tap reads the leakage",
        "* there, where the integral calibration counts; it moves a driven tap by 0.2 mV",
        f"rhold vi hold {HOLD_OHMS:g}",
        "ehold hold 0 xlpf.vi_mid 0 1",
        "* VP and VI hardly couple at these frequencies, so both are driven at once",
        "iac_p 0 vp dc 0 ac 1",
        "iac_i 0 vi dc 0 ac 1",
        "",
        *knot_sources(list(enumerate(states)), inputs, (), vdd),
        ".control",
        f"dc vstate 0 {len(states) - 1} {SWEEP_STEP}",
        "let ip = i(vmeas_p)",
        "let ii = i(vmeas_i)",
        "let hold = v(vi) - v(hold)",
        f"wrdata {wave_file} v(vp) v(vi) ip ii hold v(xlpf.vref)",
        f"alter vstate = {len(states) - 1}",
        f"ac dec 1 {VI_AC_HZ:g} {VP_AC_HZ:g}",
        "let yp = 1 / v(vp)",
        "let yi = 1 / v(vi)",
        "let ypi = imag(yp)",
        "let yii = imag(yi)",
        "let bp = ypi[1]",
        "let bi = yii[0]",
        "print bp bi",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_figures(waves, figures):
    """Filter from the state sweep and the printed AC figures of filter_deck."""
    f = {}
    rows = knot_rows(waves["time"], range(len(FILTER_STATES)))
    for k, state in zip(rows, FILTER_STATES):
        for name in FILTER_WAVES:
            f[f"{state}_{name}"] = float(waves[name][k])
    try:
        bp, bi = figures["bp"], figures["bi"]
    except KeyError as missing:
        raise SimulationError(f"filter run printed no {missing}") from None
    calp_up = f["calp_up_ip"] - f["mid_ip"]
    calp_dn = f["mid_ip"] - f["calp_dn_ip"]
    if not (calp_up > 0 and calp_dn > 0 and bp > 0 and bi > 0):
        raise SimulationError("filter run: a leg current, CP or CI is not positive")
    rp = ((f["calp_up_vp"] - f["calp_up_vref"]) / calp_up
          + (f["calp_dn_vref"] - f["calp_dn_vp"]) / calp_dn) / 2
    r_total = ((f["calp_up_vp"] - f["mid_vp"]) / calp_up
               + (f["mid_vp"] - f["calp_dn_vp"]) / calp_dn) / 2
    return Filter(
        vref=f["mid_vp"], vi_lo=f["lo_vi"], vi_mid=f["mid_vi"], vi_hi=f["hi_vi"],
        vp_up=f["calp_up_vp"], vp_dn=f["calp_dn_vp"], calp_up=calp_up, calp_dn=calp_dn,
        cali_up=f["cali_up_ii"] - f["mid_ii"], vi_leak=f["released_hold"] / HOLD_OHMS,
        vi_shift=(f["calp_up_vi"] - f["calp_dn_vi"]) / 2, rp=rp, r_vref=r_total - rp,
        cp=bp / (2 * math.pi * VP_AC_HZ), ci=bi / (2 * math.pi * VI_AC_HZ))


def filter_run(header, netlist, vdd, folder):
    folder = Path(folder)
    log = spice.run(filter_deck(header, netlist, vdd, "states.txt"), folder, "filter")
    waves = measure.read_wrdata(folder / "states.txt", FILTER_WAVES)
    return filter_figures(waves, spice.parse_figures(log))


# pump currents per trim code and compliance


COMPLIANCE_SPAN = 80
RAMP_GAP = 4


def pump_states(vis, codes):
    states = []
    for k in range(len(vis)):
        for code in codes:
            trims = dict(pump_en=1, **trim_levels("ptrim", code), **trim_levels("itrim", code))
            states.append((k, code, dict(trims, up=1, dnb=1)))
            states.append((k, code, dict(trims, upb=1, dn=1)))
    return states


def pump_knots(vdd, vp, vis, codes, sweep_code):
    """Knots of the pump sweep: every state at its VP and VI, then, unless sweep_code is None,
    both outputs driven from their lock voltages to VDD with UP on and to VSS with DN on."""
    knots = []
    for n, (k, code, levels) in enumerate(pump_states(vis, codes)):
        knots.append((n, dict(levels, vp=vp, vi=vis[k])))
    if sweep_code is None:
        return knots, {}
    trims = dict(pump_en=1, **trim_levels("ptrim", sweep_code), **trim_levels("itrim", sweep_code))
    start = len(knots)
    ramps = {}
    for name, levels, end in (("up", dict(trims, up=1, dnb=1), vdd),
                              ("dn", dict(trims, upb=1, dn=1), 0.0)):
        ramps[name] = (start, start + COMPLIANCE_SPAN)
        knots.append((start, dict(levels, vp=vp, vi=vis[0])))
        knots.append((start + COMPLIANCE_SPAN, dict(levels, vp=end, vi=end)))
        start += COMPLIANCE_SPAN + RAMP_GAP
    return knots, ramps


def pump_deck(header, netlist, vdd, vp, vis, codes, sweep_code, wave_file):
    knots, _ = pump_knots(vdd, vp, vis, codes, sweep_code)
    lines = ["* pump currents per trim code, VP and VI held", header]
    lines += [f".include {path}" for path in netlist]
    lines += [
        SHUNT,
        f"vdd vdd 0 {vdd}",
        "xpumps vdd 0 " + PUMP_PORTS.format(vp="vp", vi="vi") + " pumps",
        *knot_sources(knots, PUMP_INPUTS, ("vp", "vi"), vdd),
        ".control",
        f"dc vstate 0 {knots[-1][0]} {SWEEP_STEP}",
        f"wrdata {wave_file} v(vp) v(vi) i(bvp) i(bvi)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass
class PumpTable:
    ip: dict
    ii: dict
    vp_min: float
    vp_max: float
    vi_min: float
    vi_max: float


def pump_run(header, netlist, vdd, vp, vis, codes, sweep_code, folder):
    """Mean of the UP and DN currents of both pumps at each code and each VI in vis, and the
    compliance of both pumps at sweep_code from vp and vis[0], nan without a sweep_code."""
    folder = Path(folder)
    codes = sorted(set(codes) | ({sweep_code} - {None}))
    states = pump_states(vis, codes)
    spice.run(pump_deck(header, netlist, vdd, vp, vis, codes, sweep_code, "sweep.txt"),
              folder, "pumps")
    waves = measure.read_wrdata(folder / "sweep.txt", ["vp", "vi", "ip", "ii"])
    sweep = waves["time"]
    rows = knot_rows(sweep, range(len(states)))
    ip, ii = {}, {}
    for n in range(0, len(states), 2):
        k, code, _ = states[n]
        up, dn = rows[n], rows[n + 1]
        ip[k, code] = float(waves["ip"][up] - waves["ip"][dn]) / 2
        ii[k, code] = float(waves["ii"][up] - waves["ii"][dn]) / 2
    _, ramps = pump_knots(vdd, vp, vis, codes, sweep_code)
    limits = {(node, name): math.nan for node in ("vp", "vi") for name in ("up", "dn")}
    for name, (first, last) in ramps.items():
        inside = (sweep >= first - 1e-9) & (sweep <= last + 1e-9)
        for node, centre in (("vp", vp), ("vi", vis[0])):
            volts = waves[node][inside]
            current = waves["i" + node[1]][inside]
            if name == "dn":
                volts, current = volts[::-1], -current[::-1]
            limits[node, name] = measure.compliance(volts, current, centre, rising=name == "up")
    return PumpTable(ip, ii, limits["vp", "dn"], limits["vp", "up"], limits["vi", "dn"],
                     limits["vi", "up"])


# oscillator: small-signal resonance per code

RESONANCE_BAND = (4.5e9, 8.5e9)
RESONANCE_POINTS = 81


def resonance_deck(header, netlist, vdd, vi, vp, codes, prefix):
    lines = ["* tank resonance per bank code at the operating point", header]
    lines += [f".include {path}" for path in [*netlist, VCO_PARENT]]
    lines += [".option klu", f"vdd vdd 0 {vdd}"] + [f"vb{b} b{b} 0 0" for b in range(5)]
    lines += [
        f"vvi vi 0 {vi:.5f}",
        f"vvp vp 0 {vp:.5f}",
        OSCILLATOR_BIAS,
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
        "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        "iac tn tp dc 0 ac 1",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vb{b} = {vdd * (code >> b & 1):g}" for b in range(5)]
        lines += [f"ac lin {RESONANCE_POINTS} {RESONANCE_BAND[0]:g} {RESONANCE_BAND[1]:g}",
                  "let z = v(tp) - v(tn)", f"wrdata {prefix}{code}.txt imag(z)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resonances(header, netlist, vdd, vi, vp, folder, codes=range(model.CODES)):
    """Small-signal parallel resonance of the loaded tank at each bank code (Hz)."""
    folder = Path(folder)
    codes = list(codes)
    spice.run(resonance_deck(header, netlist, vdd, vi, vp, codes, "z"), folder, "resonance")
    result = {}
    for code in codes:
        waves = measure.read_wrdata(folder / f"z{code}.txt", ["reactance"])
        result[code] = measure.resonance(waves["time"], waves["reactance"])
    return result


# oscillator table at one temperature

PRIOR_RATIO = 1.022
VP_SPAN = 0.2


NEWTON_RUNS = 3


def short_runs(runs):
    """The short runs of a settle that oscillated, each with the error amplifier's offset."""
    return [run for run in runs if "offset" in run and run["amplitude"] >= amp.MIN_AMPLITUDE]


def loop_gain(runs):
    """How fast the loop's error falls as the preset of ctrl rises, fitted over the short
    runs of a settle; None without two presets or where the error does not fall."""
    short = short_runs(runs)
    if len({run["preset"] for run in short}) < 2:
        return None
    gain = np.polyfit([run["preset"] for run in short], [run["error"] for run in short], 1)[0]
    return float(gain) if gain < 0 else None


def last_step(runs, preset):
    """What a settle's long run of the loop itself added to the ctrl of its last short run,
    and the pk it ended at; None where the settle holds no short run."""
    short = short_runs(runs)
    if not short:
        return None
    return preset.ctrl - short[-1]["preset"], preset.pk


def resettle(header, includes, code, vi, vp, vdd, folder, guess, gain, step):
    """The amplitude loop settled from a guess of ctrl, with the short runs of amp.settle
    stepped by the gain that an earlier settle found, and (amp.Preset, runs) as amp.settle
    gives them. The earlier settle's long run stands in for this one's: its step of ctrl is
    added and its pk kept. amp.settle takes over after NEWTON_RUNS runs or a run that does not
    oscillate."""
    shift, pk = step
    ctrl = guess - shift
    runs = []
    for attempt in range(NEWTON_RUNS):
        where = Path(folder) / f"run{attempt}"
        log = spice.run(amp.offset_deck(header, includes, code, vi, vp, vdd, ctrl), where,
                        "offset")
        offset = amp.amplifier_offset(log)
        deck, nodes = amp.short_deck(header, includes, code, vi, vp, vdd, ctrl)
        spice.run(deck, where, "loop")
        figures = amp.loop_error(where / "loop.txt", nodes)
        runs.append({**figures, "preset": ctrl, "offset": offset,
                     "error": figures["error"] - offset})
        last = runs[-1]
        if last["amplitude"] < amp.MIN_AMPLITUDE:
            break
        if abs(last["error"]) < amp.TOLERANCE:
            return amp.Preset(ctrl + shift, pk), runs
        change = -last["error"] / gain
        ctrl = min(max(ctrl + max(-amp.FIRST_STEP, min(amp.FIRST_STEP, change)), 0.05),
                   vdd - 0.1)
    preset, more = amp.settle(header, includes, code, vi, vp, vdd, Path(folder) / "secant",
                              guess=ctrl, finish=True)
    return preset, runs + more


def ctrl_guess(settled, vi):
    """ctrl at vi on the line through the two nearest of the settled levels."""
    near = sorted(settled.values(), key=lambda entry: abs(entry["vi"] - vi))[:2]
    if len(near) == 1:
        return near[0]["preset"].ctrl
    (vi0, ctrl0), (vi1, ctrl1) = [(entry["vi"], entry["preset"].ctrl) for entry in near]
    return ctrl0 + (ctrl1 - ctrl0) * (vi - vi0) / (vi1 - vi0)


def kick_amplitude(settled, vi):
    """The settled amplitude that a start at vi is kicked to: that of the nearest of the
    settled levels whose settle ended with a long run of the loop, since a short run reads
    some 15 % above it at slow."""
    entries = [entry for entry in settled.values() if entry.get("long")]
    entries = entries or list(settled.values())
    return min(entries, key=lambda entry: abs(entry["vi"] - vi))["amplitude"]


def settle_near(header, includes, code, vi, vp, vdd, folder, settled):
    """The amplitude loop settled at code, vi and vp, next to the settled levels (a dict of
    entries with vi, preset and loop), as amp.settle returns it, and the loop's gain and long
    run step that later settles take. Once a level holds them, a settle starts from ctrl_guess
    and runs as resettle."""
    guess = ctrl_guess(settled, vi) if settled else None
    loop = next((entry["loop"] for entry in settled.values() if entry.get("loop")), None)
    if loop is None:
        found = amp.settle(header, includes, code, vi, vp, vdd, folder, guess=guess, finish=True)
        gain, step = loop_gain(found[1]), last_step(found[1], found[0])
        return found, None if gain is None or step is None else (gain, step)
    return resettle(header, includes, code, vi, vp, vdd, folder, guess, *loop), loop


def vi_groups(levels):
    """Runs of consecutive levels at one VI."""
    groups = []
    for level in levels:
        if groups and groups[-1][-1].vi == level.vi:
            groups[-1].append(level)
        else:
            groups.append([level])
    return groups


@dataclass
class Tank:
    """Oscillator frequencies at one temperature: the small-signal resonance of some codes,
    and transient levels at some. An unmeasured code takes its resonance times the ratio of
    the nearest measured code, and the VI and VP shape of the nearest fully measured code
    with its slopes scaled by the cube of the frequency ratio. Codes without a resonance
    here follow the reference tank's prediction, scaled to the nearest code that has one."""

    header: str
    netlist: list
    vdd: float
    filter: Filter
    cal_step: float
    folder: Path
    resonance: dict = field(default_factory=dict)
    reference: "Tank" = None
    mid: dict = field(default_factory=dict)
    mid_vp: dict = field(default_factory=dict)
    vi_points: dict = field(default_factory=dict)
    vi_curve: dict = field(default_factory=dict)
    vp_curve: dict = field(default_factory=dict)
    runs: int = 0
    main_code: int = None
    settled: dict = field(default_factory=dict)

    def vi_levels(self):
        """VI_LO, halfway to VI_MID, VI_MID, where CALI_UP takes VI, and VI_HI."""
        f = self.filter
        step = min(f.vi_mid + self.cal_step, (f.vi_mid + f.vi_hi) / 2)
        return f.vi_lo, (f.vi_lo + f.vi_mid) / 2, f.vi_mid, step, f.vi_hi

    def vp_levels(self):
        f = self.filter
        return [f.vp_up, f.vp_dn, f.vref + VP_SPAN, f.vref - VP_SPAN]

    def predicted(self, code):
        if code in self.mid:
            return self.mid[code]
        if code not in self.resonance:
            near = min(self.resonance, key=lambda c: (abs(c - code), c))
            return (self.reference.predicted(code) * self.predicted(near)
                    / self.reference.predicted(near))
        anchors = [c for c in self.mid if c in self.resonance]
        if anchors:
            near = min(anchors, key=lambda c: (abs(c - code), c))
            return self.resonance[code] * self.mid[near] / self.resonance[near]
        if self.reference is not None:
            ratio = self.reference.predicted(code) / self.reference.resonance[code]
            return self.resonance[code] * ratio
        return self.resonance[code] * PRIOR_RATIO

    def plan(self, code, kind):
        """Levels of a run: "mid" alone, "full" from VI_LO to VI_HI with the VP levels at
        VI_MID, "near" the same without the window ends, "ends" VI_LO and VI_HI alone, "lo" and
        "hi" one of them."""
        f = self.filter
        lo, q1, mid, step, hi = self.vi_levels()
        at_vref = {"mid": [mid], "full": [lo, q1, mid], "near": [q1, mid], "ends": [lo, hi],
                   "lo": [lo], "hi": [hi]}[kind]
        levels = [Level(code, vi, f.vref) for vi in at_vref]
        if kind in ("full", "near"):
            levels += [Level(code, mid, vp) for vp in self.vp_levels()]
            levels += [Level(code, step, f.vref)] + ([Level(code, hi, f.vref)] if kind == "full"
                                                     else [])
        return levels

    def amplitude_at(self, vi):
        """The amplitude loop settled at the main code (that of the tank's first run), vi and
        VREF: the runs' last figures with the preset, the number of runs and their CPU (s).
        At slow the tail settled at VI_MID left the tank at VI_LO at half its amplitude, so
        every VI level settles once."""
        key = round(vi, 6)
        if key not in self.settled:
            before = children_cpu()
            (preset, runs), loop = settle_near(
                self.header, [*self.netlist, VCO_PARENT], self.main_code, vi, self.filter.vref,
                self.vdd, self.folder / f"amplitude{len(self.settled)}", self.settled)
            self.settled[key] = dict(runs[-1], vi=vi, preset=preset, runs=len(runs), loop=loop,
                                     long="offset" not in runs[-1],
                                     cpu=children_cpu() - before)
        return self.settled[key]


    def _run(self, code, kind):
        """The levels of a run, a start of its own for each VI with the VP levels at it. The
        core's tail gate follows ctrl through 20 ns, so a VI step inside a run would keep
        the tail of the VI before."""
        levels = self.plan(code, kind)
        folder = self.folder / f"code{code}_{kind}"
        margin = CEILING_MARGINS["mid" if kind == "mid" else "levels"]
        ceiling = min(self.predicted(code) * margin, FREQ_CEILING)
        groups = vi_groups(levels)
        results = []
        for k, group in enumerate(groups):
            settled = self.settled[round(group[0].vi, 6)]
            where = folder if len(groups) == 1 else folder / f"vi{k}"
            results += oscillator_levels(self.header, self.netlist, group, self.vdd, where,
                                         ceiling, settled["preset"],
                                         KICK_PER_VOLT * kick_amplitude(self.settled,
                                                                        group[0].vi))
        return code, levels, results

    def measure(self, runs):
        """runs: (code, kind) pairs, run PARALLEL at a time. The amplitude loop is settled
        first at every VI the runs hold."""
        f = self.filter
        if runs and self.main_code is None:
            self.main_code = runs[0][0]
        for code, kind in runs:
            for level in self.plan(code, kind):
                self.amplitude_at(level.vi)
        for (code, kind), (_, levels, results) in zip(runs, run_parallel([
                (lambda c=c, k=k: self._run(c, k)) for c, k in runs])):
            self.runs += 1
            # Points of one run share its history; a run with VI_MID among others replaces
            # the code's points, because two runs' VI_MID levels can differ by some 50 ppm
            # and a near double point would make the curve's slope meaningless.
            if kind == "mid" and code in self.vi_curve:
                continue
            if kind not in ("ends", "lo", "hi"):
                self.vi_points[code] = {}
            for level, result in zip(levels, results):
                if level.vp != f.vref:
                    continue
                if level.vi == f.vi_mid:
                    self.mid[code] = result["freq"]
                    self.mid_vp[code] = result["vp"]
                self.vi_points.setdefault(code, {})[result["vi"]] = result["freq"]
            vp = [(r["vp"], r["freq"]) for l, r in zip(levels, results)
                  if l.vi == f.vi_mid and l.vp != f.vref]
            if vp:
                self.vp_curve[code] = sorted([(self.mid_vp[code], 0.0)]
                                             + [(v, x - self.mid[code]) for v, x in vp])
            if len(self.vi_points.get(code, ())) > 1:
                self.vi_curve[code] = sorted(self.vi_points[code].items())

    def span(self, code):
        points = self.vi_curve.get(code)
        return (points[0][0], points[-1][0]) if points else None

    def curves(self, code):
        """VI curve at VREF and VP curve at VI_MID of one code, derived where unmeasured."""
        if not self.vi_curve or not self.vp_curve:
            raise BenchError("no fully measured code at this temperature")
        base_vi = min((c for c in self.vi_curve if len(self.vi_curve[c]) > 2),
                      key=lambda c: (abs(c - code), c))
        base_vp = min(self.vp_curve, key=lambda c: (abs(c - code), c))
        centre = self.predicted(code)
        vi_points, vi_f = map(np.array, zip(*self.vi_curve[base_vi]))
        scale = (centre / self.mid[base_vi]) ** 3
        vi_f = centre + scale * (vi_f - self.mid[base_vi])
        vp_points, vp_df = map(np.array, zip(*self.vp_curve[base_vp]))
        vp_df = vp_df * (centre / self.mid[base_vp]) ** 3
        return model.Curve(vi_points, vi_f), model.Curve(vp_points, vp_df)

    def oscillator(self):
        pairs = [self.curves(code) for code in range(model.CODES)]
        return model.Oscillator([p[0] for p in pairs], [p[1] for p in pairs], self.filter.vref)


# loop delay: PFD and divider

PFD_LEAD = 200e-12
PFD_PAIRS = (0.3e-9, 1.8e-9)
PFD_HIGH = 0.5e-9
CLOCK_EDGE = 100e-12


def pfd_deck(header, netlist, vdd, wave_file):
    def pulses(lead):
        points = ["0 0"]
        for start in PFD_PAIRS:
            t = start + lead
            points += [f"{t - CLOCK_EDGE / 2:.4e} 0", f"{t + CLOCK_EDGE / 2:.4e} {vdd}",
                       f"{t + PFD_HIGH - CLOCK_EDGE / 2:.4e} {vdd}",
                       f"{t + PFD_HIGH + CLOCK_EDGE / 2:.4e} 0"]
        return "pwl(" + " ".join(points) + ")"

    lines = ["* pfd delay into the pumps", header]
    lines += [f".include {path}" for path in netlist]
    lines += [
        ".option method=trap klu",
        SHUNT,
        f"vdd vdd 0 {vdd}",
        "* the first pair leaves the flops reset, the second is measured",
        f"vref ref_src 0 {pulses(0.0)}",
        "rref ref_src ref 100",
        f"vfdiv fdiv_src 0 {pulses(PFD_LEAD)}",
        "rfdiv fdiv_src fdiv 100",
        f"ven pfd_en 0 {vdd}",
        "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd",
        "cw_up up 0 4f",
        "cw_upb upb 0 4f",
        "cw_dn dn 0 4f",
        "cw_dnb dnb 0 4f",
        "xpumps vdd 0 " + PUMP_PORTS.format(vp="vp", vi="vi") + " pumps",
        f"vvp vp 0 {0.6 * vdd:.4f}",
        f"vvi vi 0 {VI_MID_SHARE * vdd:.4f}",
        *logic_sources(PUMP_INPUTS[4:], dict(pump_en=1, **trim_levels("ptrim", 14),
                                             **trim_levels("itrim", 14)), vdd),
        ".control",
        f"tran 1p {PFD_PAIRS[-1] + PFD_LEAD + PFD_HIGH + 0.3e-9:.4e} 0 4p",
        f"wrdata {wave_file} v(ref) v(fdiv) v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pfd_delay(header, netlist, vdd, folder):
    """Mean of REF to UP and FDIV to DN, both rising, in the last cycle."""
    folder = Path(folder)
    spice.run(pfd_deck(header, netlist, vdd, "pfd.txt"), folder, "pfd")
    waves = measure.read_wrdata(folder / "pfd.txt", ["ref", "fdiv", "up", "dn"])
    delays = []
    for source, output in (("ref", "up"), ("fdiv", "dn")):
        inputs = measure.crossings(waves["time"], waves[source], vdd / 2)
        outputs = measure.crossings(waves["time"], waves[output], vdd / 2)
        if inputs.size != len(PFD_PAIRS):
            raise SimulationError(f"pfd run: {inputs.size} {source.upper()} edges")
        after = outputs[outputs > inputs[-1]]
        if after.size == 0:
            raise SimulationError(f"pfd run: {output.upper()} did not follow {source.upper()}")
        delays.append(float(after[0] - inputs[-1]))
    if not all(0 < d < model.TREF / 4 for d in delays):
        raise SimulationError(f"pfd run: delays {delays} out of range")
    return sum(delays) / 2


DIVIDER_SWING = 0.37
DIVIDER_STEPS = 25
# the first FDIV edge came at 3.5 to 4.0 ns at every corner and channel
DIVIDER_SPANS = (4.5e-9, 12e-9)


def divider_deck(header, netlist, vdd, ndiv, span, wave_file):
    freq = ndiv * model.FREF
    step = 1 / (DIVIDER_STEPS * freq)
    lines = ["* divider delay from the tank nodes to FDIV", header]
    lines += [f".include {path}" for path in [*netlist, spice.STDCELLS, DIVIDER_PARENT]]
    lines += [
        ".option method=trap klu",
        SHUNT,
        f"vdd vdd 0 {vdd}",
        OSCILLATOR_BIAS,
        "* the tank's swing through a source resistance",
        f"vtp tp_src 0 sin({vdd} {DIVIDER_SWING} {freq:.6g})",
        f"vtn tn_src 0 sin({vdd} {-DIVIDER_SWING} {freq:.6g})",
        "xrtp tp_src tp 0 rppd w=10u l=1u",
        "xrtn tn_src tn 0 rppd w=10u l=1u",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "xdiv vdd 0 dckp dckn nsel fdiv iref_cml divider",
        f"vnsel nsel_src 0 {vdd if ndiv == 32 else 0}",
        "rnsel nsel_src nsel 1k",
        "cw_fdiv fdiv 0 6f",
        "xmnf fdivn fdiv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "xmpf fdivn fdiv vdd vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u",
        ".control",
        f"tran {step / 4:.3e} {span:.4e} 0 {step:.3e}",
        "let tank = v(tp) - v(tn)",
        "let dck = v(dckp) - v(dckn)",
        "let o1 = v(xdiv.o1p) - v(xdiv.o1n)",
        "let o2 = v(xdiv.o2p) - v(xdiv.o2n)",
        "let o3 = v(xdiv.o3p) - v(xdiv.o3n)",
        f"wrdata {wave_file} tank dck o1 o2 o3 v(xdiv.ck4) v(fdiv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def divider_delay(header, netlist, vdd, ndiv, folder):
    """Tank crossing to FDIV rising edge, traced through the buffer, the three CML cells,
    the level shifter and the first CMOS cell."""
    folder = Path(folder)
    names = ["tank", "dck", "o1", "o2", "o3", "ck4", "fdiv"]
    levels = [0.0] * 5 + [vdd / 2] * 2
    for span in DIVIDER_SPANS:
        spice.run(divider_deck(header, netlist, vdd, ndiv, span, "divider.txt"), folder, "divider")
        waves = measure.read_wrdata(folder / "divider.txt", names)
        # the operating point sets when the first FDIV edge comes, so a longer run follows
        # only when the short one holds none
        if measure.crossings(waves["time"], waves["fdiv"], vdd / 2).size:
            break
    total, _ = measure.chain_delay(waves["time"], [(waves[n], v) for n, v in zip(names, levels)])
    return total


# VP's response to pump pulses

# the loop bench reads a VP step from VP_LEAD before the earlier of REF and FDIV to VP_SETTLE
# after the later one; the pulse ends the PFD's delay and reset overlap after the later
# edge, some 0.55 ns
VP_LEAD = 50e-12
VP_SETTLE = 1.0e-9

# One pair of edges a reference period, as in the loop. A train of late FDIV edges that
# falls as slowly as the loop's first cycles after its phase step starts from rest and gives
# CP: every pair of edges joins the pumps' source nodes to VP while the steering dummy and
# the replica loop lag behind VP. Two cycles without error then show VP's decay, and two
# early edges complete the charges at zero width. After a train falling from 150 to 60 ps
# the loop's VP steps came out 8 % above the model's at fast (N = 31).
PULSE_ERRORS = (150e-12, 145e-12, 135e-12, 125e-12, 0.0, 0.0, -40e-12, -15e-12)
PULSE_TRAIN = slice(0, 4)
PULSE_QUIET = slice(4, 6)
# against a run at 10 ps steps and trtol=1 these moved CP by under 0.4 %, the decay by 0.1 %
# and the charges at zero width by under 0.6 fC (slow N = 32, fast N = 31) for 40 to 60 % of
# the CPU time
PULSE_OPTIONS = "trtol=2"
PULSE_MAX_STEP = 100e-12
PULSE_EDGE = 100e-12
PULSE_ENABLE = 1.0e-9
PULSE_START = 2.0e-9
PULSE_TAIL = 4.1e-9
# a cycle's charge is counted from this long before its reference edge, over a period
CHARGE_LEAD = 1.0e-9
PULSE_WAVES = ["ref", "fdiv", "vp", "vi", "ip", "ii"]


@dataclass
class Pulse:
    """VP's response to pump pulses at a setting: VP's decay, each pump's charge at zero
    width, and the CP that gives the model's VP steps for Ip times the error plus that
    charge."""
    cp: float
    decay: float
    qp_zero: float
    qi_zero: float
    errors: list
    steps: list
    charges_p: list
    charges_i: list
    rest: float


def pulse_edges():
    """REF and FDIV source edges of every cycle."""
    refs = [PULSE_START + k * model.TREF for k in range(len(PULSE_ERRORS))]
    return refs, [t + e for t, e in zip(refs, PULSE_ERRORS)]


def edge_pwl(edges, vdd, high=model.TREF / 2, edge=PULSE_EDGE):
    points = ["0 0"]
    for t in edges:
        points += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} {vdd:.4g}",
                   f"{t + high - edge / 2:.6e} {vdd:.4g}", f"{t + high + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulse_deck(header, netlist, vdd, vi, ptrim, itrim, wave_file):
    """The loop's detector, pumps and filter with REF through refbuf and FDIV through a
    divider-like output stage. VI is held at the lock VI, which spares the operating point
    two thirds of its iterations; a pulse moves the released VI by under a millivolt."""
    refs, fdivs = pulse_edges()
    stop = refs[-1] + PULSE_TAIL
    levels = dict(pump_en=1, **trim_levels("ptrim", ptrim), **trim_levels("itrim", itrim))
    lines = ["* vp's response to pump pulses from the pfd", header]
    lines += [f".include {path}" for path in [*netlist, spice.STDCELLS]]
    lines += [
        f".option method=trap klu {PULSE_OPTIONS}",
        SHUNT,
        ".save v(ref) v(fdiv) v(vp) v(vi) i(vmeter_p) i(vmeter_i)",
        f"vdd vdd 0 {vdd}",
        f"vrefin refin_src 0 {edge_pwl(refs, vdd)}",
        "rrefin refin_src refin 100",
        "xref vdd 0 refin ref clk2 refbuf",
        "xclk2_load clk2_logic clk2 vdd 0 sg13g2_inv_1",
        f"vfdiv fdiv_src 0 {edge_pwl(fdivs, vdd)}",
        "rfdiv fdiv_src mo4 100",
        "xfdiv_a fdiv_n mo4 vdd 0 sg13g2_inv_1",
        "xfdiv_b fdiv fdiv_n vdd 0 sg13g2_inv_2",
        "cw_fdiv fdiv 0 6f",
        "xfdiv_load fdiv_logic fdiv vdd 0 sg13g2_inv_1",
        "* PFD_EN low at the operating point leaves both flops reset",
        f"ven en_src 0 pwl(0 0 {PULSE_ENABLE - PULSE_EDGE / 2:.4e} 0 "
        f"{PULSE_ENABLE + PULSE_EDGE / 2:.4e} {vdd:.4g})",
        "ren en_src pfd_en 1k",
        "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd",
        "cw_up up 0 4f",
        "cw_upb upb 0 4f",
        "cw_dn dn 0 4f",
        "cw_dnb dnb 0 4f",
        "xpumps vdd 0 " + PUMP_PORTS.format(vp="vp_pump", vi="vi_pump") + " pumps",
        "vmeter_p vp_pump vp 0",
        "vmeter_i vi_pump vi 0",
        *logic_sources(("pump_en", "calp_up", "calp_dn", "cali_up", "vi_sel1", "vi_sel0",
                        *[f"ptrim{b}" for b in range(5)], *[f"itrim{b}" for b in range(5)]),
                       levels, vdd),
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
        "xcoil tp tn vdd coil_pi",
        "xvar tp tn vi vp 0 varactor",
        f"vhold_vi vi 0 {vi:.5f}",
        ".control",
        f"tran 5p {stop:.4e} 0 {PULSE_MAX_STEP:.3e}",
        f"wrdata {wave_file} v(ref) v(fdiv) v(vp) v(vi) i(vmeter_p) i(vmeter_i)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pulse_figures(waves, vdd, ip, delay):
    """Pulse from the pulse deck's record, with Ip the proportional pump's current at the
    setting and delay the PFD's."""
    time = waves["time"]
    refs, _ = pulse_edges()
    errors, starts, stops = [], [], []
    for ref in refs:
        span = (ref - model.TREF / 4, ref + model.TREF / 4)
        edges = []
        for name in ("ref", "fdiv"):
            found = measure.crossings(time, waves[name], vdd / 2)
            found = found[(found > span[0]) & (found < span[1])]
            if found.size != 1:
                raise SimulationError(f"pulse run: {found.size} {name.upper()} edges about "
                                      f"{ref * 1e9:.1f} ns")
            edges.append(float(found[0]))
        errors.append(edges[1] - edges[0])
        starts.append(min(edges) - VP_LEAD)
        stops.append(max(edges) + VP_SETTLE)
    errors = np.array(errors)

    quiet = (PULSE_ENABLE + 0.5e-9, starts[0] - 0.2e-9)
    rest = measure.window_mean(time, waves["vp"], *quiet)
    # between the pairs of edges, so that what a pair does to VP stays in the steps
    between = range(PULSE_TRAIN.stop - 1, PULSE_QUIET.stop)
    decay = measure.decay_time(time, waves["vp"], rest,
                               [(stops[k], starts[k + 1]) for k in between])

    periods = [(ref - CHARGE_LEAD, ref - CHARGE_LEAD + model.TREF) for ref in refs]
    charges = {}
    for pump in ("ip", "ii"):
        idle = measure.window_mean(time, waves[pump], *quiet)
        charges[pump] = np.array(measure.window_charges(time, waves[pump], periods, idle))
    qp_zero = measure.zero_width_charge(errors, charges["ip"])[0]
    qi_zero = measure.zero_width_charge(errors, charges["ii"])[0]

    ends = measure.sample(time, waves["vp"], [*starts, *stops])
    before = ends[:len(starts)] - rest
    steps = ends[len(starts):] - ends[:len(starts)]
    settling = model.pulse_step(before, errors, 0.0, 1.0, decay, delay, VP_LEAD, VP_SETTLE)
    shapes = model.pulse_step(0.0, errors, ip, 1.0, decay, delay, VP_LEAD, VP_SETTLE, qp_zero)
    cp = measure.charge_over_step(shapes, steps - settling)
    return Pulse(cp, decay, qp_zero, qi_zero, errors.tolist(), steps.tolist(),
                 charges["ip"].tolist(), charges["ii"].tolist(), rest)


def pulse_run(header, netlist, vdd, vi, ptrim, itrim, ip, delay, folder):
    folder = Path(folder)
    spice.run(pulse_deck(header, netlist, vdd, vi, ptrim, itrim, "pulses.txt"), folder, "pulses")
    waves = measure.read_wrdata(folder / "pulses.txt", PULSE_WAVES)
    return pulse_figures(waves, vdd, ip, delay)


def pulse_at(tank, pump, setting, vi, pfd, folder, vi_index=0):
    """Pulse of a setting on this tank at its lock VI."""
    return pulse_run(tank.header, tank.netlist, tank.vdd, vi, setting.ptrim, setting.itrim,
                     pump.ip[vi_index, setting.ptrim], pfd, folder)


# calibration on the model

def flat_oscillator(tank):
    """Predicted frequencies at VI_MID and VREF for every code, flat in VI and VP."""
    flat = [model.Curve([0.0, 1.0], [tank.predicted(c)] * 2) for c in range(model.CODES)]
    zero = model.Curve([0.0, 1.0], [0.0, 0.0])
    return model.Oscillator(flat, [zero] * model.CODES, tank.filter.vref)


def plant_case(tank, oscillator, pump=None, delay=0.0, ip_codes=None, ii_codes=None,
               pulse=None):
    f = tank.filter
    case = dict(oscillator=oscillator, fref=model.FREF, vref=f.vref, vi_lo=f.vi_lo,
                vi_mid=f.vi_mid, vi_hi=f.vi_hi, ip_unit=22e-6, ii_unit=2e-6, calp_up=f.calp_up,
                calp_dn=f.calp_dn, cali_up=f.cali_up, vi_leak=f.vi_leak, rp=f.rp,
                r_vref=f.r_vref, cp=f.cp, ci=f.ci, vp_min=0.0, vp_max=tank.vdd, vi_min=0.0,
                vi_max=tank.vdd, delay=delay)
    if pump is not None:
        case.update(vp_min=pump.vp_min, vp_max=pump.vp_max, vi_min=pump.vi_min,
                    vi_max=pump.vi_max)
    if ip_codes is not None:
        case.update(ip_codes=ip_codes, ii_codes=ii_codes)
    if pulse is not None:
        case.update(cp_pulse=pulse.cp, vp_decay=pulse.decay, qp_zero=pulse.qp_zero,
                    qi_zero=pulse.qi_zero)
    return case


# a prediction anchored at the next code; the ratio of the transient frequency to the
# resonance moves by about 0.05 % from one code to the next
PREDICTION_SPREAD = 0.75e-3


def search(tank, ndiv, kind="full", anchor=False, neighbours=True, rounds=5):
    """Bank code as the logic's search finds it on this tank. The chosen code is measured
    with the levels of kind, after a run at VI_MID alone when anchor is set. A neighbour
    that is only predicted is measured too when the prediction's spread could change the
    choice. After rounds runs the code stands on its prediction."""
    target = ndiv * model.FREF
    for _ in range(rounds):
        plant = model.Plant(plant_case(tank, flat_oscillator(tank)))
        plant.apply(NSEL=ndiv - 31)
        code, _, _ = model.bank_search(plant)
        if anchor and code not in tank.mid:
            tank.measure([(code, "mid")])
            anchor = False
            continue
        runs = []
        if code not in tank.mid or (kind != "mid" and code not in tank.vp_curve):
            runs.append((code, kind))
        elif neighbours:
            here = abs(tank.mid[code] - target)
            for other in (code - 1, code + 1):
                if 0 <= other < model.CODES and other not in tank.mid:
                    there = abs(tank.predicted(other) - target)
                    if abs(there - here) < 2 * PREDICTION_SPREAD * target:
                        runs.append((other, "mid"))
        if not runs:
            return code
        tank.measure(runs)
    if rounds < 5:
        return code
    raise BenchError(f"bank search for N = {ndiv} did not settle on a measured code")


def nearest_curve(tank, code):
    return min(tank.vi_curve, key=lambda c: (abs(c - code), c))


def calibrate(tank, ndiv):
    plant = model.Plant(plant_case(tank, tank.oscillator()))
    return model.calibrate(plant, ndiv)


@dataclass
class Setting:
    ndiv: int
    code: int
    ptrim: int
    itrim: int


def lock_point(tank, setting):
    """Lock VI, KP across VREF and KI at the lock VI of a setting on this tank. KP is the
    secant between the calibration legs' VP levels, where the logic measures it, some 60 mV
    either side of VREF; over VREF +- VP_SPAN it came out 10 to 15 % lower, because the
    tuning curve flattens away from VREF."""
    oscillator = tank.oscillator()
    f = tank.filter
    target = setting.ndiv * model.FREF
    vi = oscillator.lock_vi(setting.code, target, f.vi_lo, f.vi_hi)
    if vi is None:
        raise BenchError(f"N = {setting.ndiv} at code {setting.code}: the channel lies outside "
                         f"VI_LO..VI_HI ({f.vi_lo:.3f}..{f.vi_hi:.3f} V)")
    vi_curve = oscillator.vi_curves[setting.code]
    vp_curve = oscillator.vp_curves[setting.code]
    scale = (target / float(vi_curve(f.vi_mid))) ** 3
    kp = float(vp_curve(f.vp_up) - vp_curve(f.vp_dn)) / (f.vp_up - f.vp_dn) * scale
    ki = float(vi_curve.slope(vi))
    return vi, kp, ki


def loop_at(tank, pump, setting, vi_index, delay, pulse=None):
    """The sampled loop of a setting, with CP, VP's decay and the charges at zero width
    from a pulse run when one is given, else with the filter's CP at rest."""
    vi, kp, ki = lock_point(tank, setting)
    f = tank.filter
    values = dict(ip=pump.ip[vi_index, setting.ptrim], rp=f.rp, cp=f.cp, kp=kp,
                  ii=pump.ii[vi_index, setting.itrim], ki=ki, ci=f.ci, ndiv=setting.ndiv,
                  delay=delay)
    if pulse is not None:
        values.update(cp=pulse.cp, decay=pulse.decay, qp_zero=pulse.qp_zero,
                      qi_zero=pulse.qi_zero)
    return model.Loop(**values)


def prepare(point, temp, folder, reference=None, codes=range(model.CODES), kind=None):
    header = with_temperature(point.header, temp)
    filt = filter_run(header, point.netlist, point.vdd, folder / "filter")
    registers = model.REGISTERS
    cal_step = filt.cali_up * (1 << registers["TI"]) * model.CLK2 / filt.ci
    tank = (kind or Tank)(header, point.netlist, point.vdd, filt, cal_step, folder,
                          reference=reference)
    tank.resonance = resonances(header, point.netlist, point.vdd, filt.vi_mid, filt.vref,
                                folder / "resonance", codes)
    return tank


# the model bench

def report(log, prefix, values):
    for name, value, scale, digits in values:
        log(f"{prefix}{name} = {value * scale:.{digits}f}")


def loop_delays(point, folder):
    """PFD and divider delays at the point."""
    return (pfd_delay(point.header, point.netlist, point.vdd, folder / "pfd"),
            divider_delay(point.header, point.netlist, point.vdd, point.ndiv, folder / "divider"))


def calibrate_channels(tank, ndiv):
    """Settings of the channel and of the other one, calibrated as the logic does."""
    other = 63 - ndiv
    search(tank, ndiv, anchor=True)
    # the other channel only starts the relock, so its code may stand on a prediction
    # anchored at the measured code next to it
    search(tank, other, kind="mid", neighbours=False, rounds=1)
    calibrations = {n: calibrate(tank, n) for n in (ndiv, other)}
    settings = [Setting(n, c.code, c.ptrim, c.itrim) for n, c in calibrations.items()]
    return settings, calibrations[ndiv]


def channel_pumps(tank, settings):
    """Pump currents at both channels' lock VI and compliance at the first one's PTRIM."""
    vis = [lock_point(tank, s)[0] for s in settings]
    codes = [s.ptrim for s in settings] + [s.itrim for s in settings]
    pump = pump_run(tank.header, tank.netlist, tank.vdd, tank.filter.vref, vis, codes,
                    settings[0].ptrim, tank.folder.parent / "pumps")
    return pump, vis


def report_calibration(log, cal):
    log(f"bank_code = {cal.code}")
    log(f"ptrim = {cal.ptrim}")
    log(f"itrim = {cal.itrim}")
    log(f"cal_fail = {int(cal.cal_fail)}")
    log(f"trim_sat = {int(cal.trim_sat)}")
    for key, value in cal.counts.items():
        log(f"count_{key} = {value}")


def report_loop(log, f, pump, loop, vi, pfd, divider):
    report(log, "", [
        ("vref_v", f.vref, 1, 4), ("vi_lo_v", f.vi_lo, 1, 4), ("vi_mid_v", f.vi_mid, 1, 4),
        ("vi_hi_v", f.vi_hi, 1, 4), ("vi_lock_v", vi, 1, 4), ("vp_up_v", f.vp_up, 1, 4),
        ("vp_dn_v", f.vp_dn, 1, 4), ("vi_shift_mv", f.vi_shift, 1e3, 3),
        ("calp_up_ua", f.calp_up, 1e6, 3), ("calp_dn_ua", f.calp_dn, 1e6, 3),
        ("cali_up_ua", f.cali_up, 1e6, 4), ("vi_leak_na", f.vi_leak, 1e9, 4),
        ("rp_kohm", f.rp, 1e-3, 4), ("r_vref_kohm", f.r_vref, 1e-3, 4), ("cp_pf", f.cp, 1e12, 4),
        ("ci_pf", f.ci, 1e12, 4), ("ip_ua", loop.ip, 1e6, 3), ("ii_ua", loop.ii, 1e6, 3),
        ("kp_mhz_per_v", loop.kp, 1e-6, 3), ("ki_mhz_per_v", loop.ki, 1e-6, 3),
        ("vp_min_v", pump.vp_min, 1, 4), ("vp_max_v", pump.vp_max, 1, 4),
        ("vi_min_v", pump.vi_min, 1, 4), ("vi_max_v", pump.vi_max, 1, 4),
        ("pfd_delay_ps", pfd, 1e12, 2), ("divider_delay_ps", divider, 1e12, 2),
        ("fc_mhz", loop.crossover(), 1e-6, 4), ("fz_mhz", loop.fz, 1e-6, 4),
        ("fp_mhz", loop.fp, 1e-6, 4), ("k", loop.k, 1, 6), ("alpha", loop.alpha, 1, 6),
        ("beta", loop.beta, 1, 6)])


def report_amplitude(log, prefix, tank):
    """The amplitude loop's presets at the VI levels the tank ran, and what settling took."""
    if not tank.settled:
        raise BenchError("the amplitude loop was never settled on this tank")
    log(f"{prefix}amp_code = {tank.main_code}")
    for k, key in enumerate(sorted(tank.settled)):
        settled = tank.settled[key]
        run = "long" if settled.get("long") else "short"
        log(f"  {prefix}amp {k}: VI {settled['vi']:.4f} V, ctrl {settled['preset'].ctrl:.4f} V, "
            f"pk {settled['preset'].pk:.4f} V, amplitude {settled['amplitude']:.4f} V at the "
            f"end of its {run} run, {settled['runs']} runs")
    values = list(tank.settled.values())
    ctrls = [settled["preset"].ctrl for settled in values]
    report(log, prefix, [
        ("amp_amplitude_v", kick_amplitude(tank.settled, values[0]["vi"]), 1, 4),
        ("amp_ctrl_min_v", min(ctrls), 1, 4), ("amp_ctrl_max_v", max(ctrls), 1, 4),
        ("amp_settles", len(values), 1, 0),
        ("amp_settle_runs", sum(settled["runs"] for settled in values), 1, 0),
        ("amp_settle_cpu_minutes", sum(settled["cpu"] for settled in values), 1 / 60, 2)])


def report_pulse(log, pulse):
    for k, (error, step, qp, qi) in enumerate(zip(pulse.errors, pulse.steps, pulse.charges_p,
                                                   pulse.charges_i), 1):
        log(f"  pulse {k}: error {error * 1e12:+7.2f} ps, VP step {step * 1e3:+8.3f} mV, "
            f"charge {qp * 1e15:+8.3f} fC into VP, {qi * 1e15:+7.3f} fC into VI")
    report(log, "", [("cp_pulse_pf", pulse.cp, 1e12, 4), ("vp_decay_ns", pulse.decay, 1e9, 3),
                     ("qp_zero_fc", pulse.qp_zero, 1e15, 3),
                     ("qi_zero_fc", pulse.qi_zero, 1e15, 3)])


def channel_plant(tank, pump, settings, delay, pulse=None):
    """The plant with the pump currents of both settings at their own lock VI."""
    here, other = settings
    ip_codes = np.full(model.CODES, pump.ip[0, here.ptrim])
    ii_codes = np.full(model.CODES, pump.ii[0, here.itrim])
    ip_codes[other.ptrim] = pump.ip[1, other.ptrim]
    ii_codes[other.itrim] = pump.ii[1, other.itrim]
    ip_codes[here.ptrim] = pump.ip[0, here.ptrim]
    ii_codes[here.itrim] = pump.ii[0, here.itrim]
    return model.Plant(plant_case(tank, tank.oscillator(), pump, delay, ip_codes, ii_codes,
                                  pulse))


def relock(tank, pump, settings, vis, delay, pulse=None):
    """Relock time from the other channel's lock to this channel's."""
    here, other = settings
    start = (other.ndiv, other.code, other.ptrim, other.itrim, vis[1])
    new = (here.ndiv, here.code, here.ptrim, here.itrim, vis[0])
    return model.relock_time(channel_plant(tank, pump, settings, delay, pulse), start, new)


def static_phase_error(tank, pump, settings, vis, delay, pulse):
    """The nonlinear form's static phase error at this channel's lock."""
    here = settings[0]
    plant = channel_plant(tank, pump, settings, delay, pulse)
    return model.static_phase_error(plant, (here.ndiv, here.code, here.ptrim, here.itrim,
                                            vis[0]))


def run_point(point, log=print):
    """The model bench: block runs at the corner, calibration of both channels as the logic
    counts, then bandwidth, phase margin and relock from the sampled model."""
    folder = point.folder / "model"
    tank = prepare(point, point.temp, folder / f"t{point.temp:g}")
    pfd, divider = loop_delays(point, folder)
    settings, cal = calibrate_channels(tank, point.ndiv)
    pump, vis = channel_pumps(tank, settings)
    pulse = pulse_at(tank, pump, settings[0], vis[0], pfd, folder / "pulses")
    loop = loop_at(tank, pump, settings[0], 0, pfd + divider, pulse)

    report_calibration(log, cal)
    report_amplitude(log, "", tank)
    report_loop(log, tank.filter, pump, loop, vis[0], pfd, divider)
    report_pulse(log, pulse)
    p_target, i_target = model.fit_targets(loop, cal)
    log(f"p_target_fit = {p_target:.1f}")
    log(f"i_target_fit = {i_target:.1f}")
    log(f"bw_mhz = {loop.bandwidth() / 1e6:.4f}")
    log(f"pm_deg = {loop.phase_margin():.3f}")

    other = settings[1]
    log(f"other_bank_code = {other.code}")
    log(f"other_ptrim = {other.ptrim}")
    log(f"other_itrim = {other.itrim}")
    log(f"other_vi_lock_v = {vis[1]:.4f}")
    log(f"relock_us = {relock(tank, pump, settings, vis, pfd + divider, pulse) * 1e6:.4f}")
    spe = static_phase_error(tank, pump, settings, vis, pfd + divider, pulse)
    log(f"spe_predicted_ps = {spe * 1e12:.3f}")
    log(f"oscillator_runs = {tank.runs}")


# review case C2: trims calibrated at one temperature end, run at the other

C2_TEMPS = (-40.0, 125.0)


def end_setting(tank, ndiv):
    search(tank, ndiv, kind="near", anchor=True, neighbours=False)
    c = calibrate(tank, ndiv)
    return Setting(ndiv, c.code, c.ptrim, c.itrim)


def crossed_loop(tank, setting, netlist, pfd, divider):
    """Loop of a setting on a tank at the other end, with the levels its lock VI needs and a
    pulse run there."""
    if setting.code not in tank.mid:
        tank.measure([(setting.code, "mid")])
    vi = lock_point(tank, setting)[0]
    low, high = tank.span(nearest_curve(tank, setting.code))
    if not low <= vi <= high:
        tank.measure([(nearest_curve(tank, setting.code), "lo" if vi < low else "hi")])
        vi = lock_point(tank, setting)[0]
    pump = pump_run(tank.header, netlist, tank.vdd, tank.filter.vref, [vi],
                    [setting.ptrim, setting.itrim], None, tank.folder / "pumps_c2")
    pulse = pulse_run(tank.header, netlist, tank.vdd, vi, setting.ptrim, setting.itrim,
                      pump.ip[0, setting.ptrim], pfd, tank.folder / "pulses_c2")
    return loop_at(tank, pump, setting, 0, pfd + divider, pulse)


def c2_point(point, log=print):
    """The c2 bench: bank code and trims calibrated at each temperature end and the loop run
    at the other, with the PFD and divider delays of the point."""
    folder = point.folder / "c2"
    pfd, divider = loop_delays(point, folder)
    tanks = {temp: prepare(point, temp, folder / f"t{temp:g}") for temp in C2_TEMPS}
    ends = {temp: end_setting(tanks[temp], point.ndiv) for temp in C2_TEMPS}
    cold, hot = C2_TEMPS
    crossed = {cold: crossed_loop(tanks[hot], ends[cold], point.netlist, pfd, divider),
               hot: crossed_loop(tanks[cold], ends[hot], point.netlist, pfd, divider)}

    report(log, "", [("pfd_delay_ps", pfd, 1e12, 2), ("divider_delay_ps", divider, 1e12, 2)])
    for temp, tag in ((cold, "cold"), (hot, "hot")):
        setting, loop = ends[temp], crossed[temp]
        report(log, f"c2_{tag}_", [
            ("bank_code", setting.code, 1, 0), ("ptrim", setting.ptrim, 1, 0),
            ("itrim", setting.itrim, 1, 0), ("ip_ua", loop.ip, 1e6, 3),
            ("ii_ua", loop.ii, 1e6, 3), ("kp_mhz_per_v", loop.kp, 1e-6, 3),
            ("ki_mhz_per_v", loop.ki, 1e-6, 3), ("bw_mhz", loop.bandwidth(), 1e-6, 4)])
        report_amplitude(log, f"c2_{tag}_", tanks[temp])
    log(f"oscillator_runs = {sum(t.runs for t in tanks.values())}")
    worst = max((loop.bandwidth() for loop in crossed.values()),
                key=lambda bw: abs(bw - model.BANDWIDTH_TARGET))
    log(f"bw_c2_mhz = {worst / 1e6:.4f}")
