"""Settling run of the loop around an oscillator and divider fitted at the corner."""

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sugel import blocks, measure, spice
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "vco_divider_behav.spice"
FREF = 200e6
TREF = 1 / FREF

RUN_TIME = 2e-6
HOLD_WINDOW = 0.5e-6
SUMMARY_TIMES = (0.5e-6, 1e-6, 1.5e-6, 2e-6)
PHASE_ERROR = 1e-9
VI_OFFSET = 0.01
PFD_ENABLE_LEAD = 0.5e-9

# reference
# The reference buffer is left out, so REF comes from a source through 100 ohm. REF and FDIV
# fall 0.15 ns after their rising edges, inside the burst of short steps that the rising edges
# draw anyway and before the pump pulse. The square model sets its falling edge again each
# time the frequency falls over the step that lands on it, so an FDIV edge inside the pump
# pulse, where VP moves fast, drew some 20 time points of its own.
REF_EDGE = 50e-12
REF_HIGH = 0.15e-9
REF_IMPEDANCE = 100.0
FDIV_LOW = TREF - 0.15e-9

# simulator
# Trapezoidal integration takes a quarter fewer time points than Gear at reltol 1e-3. At
# reltol 2e-3 it once ran VP off to -12 V within a picosecond, so trace() fails a run whose VP
# or VI leaves the rails. A reltol of 2e-3 also leaves about 1.5 ps of numerical noise on the
# settled phase error. ngspice drops trtol to 1 when an XSPICE device is present, which
# doubles the steps, so xtrtol restores the default.
MAX_STEP = 1e-9
METHOD = "trap"
RELTOL = 1e-3
TRTOL = 7
RAIL_MARGIN = 0.1

# fitted tables, 17 points centred on the lock VI and on VREF
GRID = 17
VI_STEP = 0.025
VP_STEP = 0.05

VARACTOR_HZ = 10e6

DIVIDER_WAVES = ["tank", "dck", "o1", "o2", "o3", "ck4", "fdiv"]


@dataclass
class Fit:
    ndiv: int
    code: int
    ptrim: int
    itrim: int
    cal_fail: bool
    vref: float
    vi_lock: float
    kp: float
    ki: float
    delay: float
    edge: float
    c_vi: float
    c_vp: float
    vi_table: list
    vp_table: list


def grid(centre, step):
    return centre + step * (np.arange(GRID) - GRID // 2)


def tables(vi_curve, vp_curve, vi_centre, vp_centre, channel):
    """F(VI) / channel - 1 and G(VP) / channel on the grids of the behavioural block."""
    vi_table = np.asarray(vi_curve(grid(vi_centre, VI_STEP)), float) / channel - 1
    vp_table = np.asarray(vp_curve(grid(vp_centre, VP_STEP)), float) / channel
    return vi_table.tolist(), vp_table.tolist()


def fdiv_edge(point, folder):
    """10 to 90 % time of FDIV in the divider run that blocks.divider_delay left in folder."""
    waves = measure.read_wrdata(Path(folder) / "divider.txt", DIVIDER_WAVES)
    return measure.rise_time(waves["time"], waves["fdiv"], 0.0, point.vdd)


def varactor_deck(point, vi, vp):
    lines = ["* varactor capacitance seen from VI and VP", point.header]
    lines += [f".include {p}" for p in point.netlist]
    lines += [
        f"vdd vdd 0 {point.vdd}",
        f"vvi vi 0 dc {vi:.5f} ac 1",
        f"vvp vp 0 dc {vp:.5f} ac 0",
        "xvar vdd vdd vi vp 0 varactor",
        ".control",
        f"ac lin 1 {VARACTOR_HZ:g} {VARACTOR_HZ:g}",
        f"let c_vi = -imag(i(vvi)) / {2 * np.pi * VARACTOR_HZ:.6e}",
        "print c_vi",
        "alter vvi acmag = 0",
        "alter vvp acmag = 1",
        f"ac lin 1 {VARACTOR_HZ:g} {VARACTOR_HZ:g}",
        f"let c_vp = -imag(i(vvp)) / {2 * np.pi * VARACTOR_HZ:.6e}",
        "print c_vp",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def varactor_load(point, vi, vp, folder):
    """Small-signal capacitance of the varactor cell from VI and from VP, its gates at the
    tank's common mode (VDD through the coil)."""
    log = spice.run(varactor_deck(point, vi, vp), folder, "varactor")
    figures = spice.parse_figures(log)
    try:
        loads = figures["c_vi"], figures["c_vp"]
    except KeyError as missing:
        raise spice.SimulationError(f"varactor run printed no {missing}") from None
    if not all(0 < c < 1e-11 for c in loads):
        raise spice.SimulationError(f"varactor run: capacitances {loads} out of range")
    return loads


def fit(point, tank, cal, divider_delay, divider_folder, folder, log=print):
    """The oscillator and divider at the bank code and trims of cal, from the block runs
    that prepared tank and from the divider run in divider_folder."""
    setting = blocks.Setting(point.ndiv, cal.code, cal.ptrim, cal.itrim)
    vi_lock, kp, ki = blocks.lock_point(tank, setting)
    oscillator = tank.oscillator()
    vref = tank.filter.vref
    vi_table, vp_table = tables(oscillator.vi_curves[cal.code], oscillator.vp_curves[cal.code],
                                vi_lock, vref, point.ndiv * FREF)
    edge = fdiv_edge(point, divider_folder)
    c_vi, c_vp = varactor_load(point, vi_lock, vref, Path(folder) / "varactor")
    result = Fit(point.ndiv, cal.code, cal.ptrim, cal.itrim, bool(cal.cal_fail), vref, vi_lock,
                 kp, ki, divider_delay, edge, c_vi, c_vp, vi_table, vp_table)
    log(f"settle_kp_mhz_per_v = {kp / 1e6:.3f}")
    log(f"settle_ki_mhz_per_v = {ki / 1e6:.3f}")
    log(f"settle_fdiv_edge_ps = {edge * 1e12:.2f}")
    log(f"settle_varactor_vi_ff = {c_vi * 1e15:.2f}")
    log(f"settle_varactor_vp_ff = {c_vp * 1e15:.2f}")
    return result


def behavioural_parameters(fitted):
    values = dict(fref=FREF, duty=1 - FDIV_LOW * FREF, edge=fitted.edge, delay=fitted.delay, c_vi=fitted.c_vi, c_vp=fitted.c_vp,
                  vi_centre=fitted.vi_lock, vi_step=VI_STEP, vp_centre=fitted.vref,
                  vp_step=VP_STEP)
    values.update({f"i{k}": v for k, v in enumerate(fitted.vi_table)})
    values.update({f"p{k}": v for k, v in enumerate(fitted.vp_table)})
    return values


def first_fdiv_edge(fitted, vi):
    """The divided phase starts at zero with FDIV low, so its first rising edge comes
    FDIV_LOW in, stretched by the preset frequency."""
    ratio = 1 + float(np.interp(vi, grid(fitted.vi_lock, VI_STEP), fitted.vi_table))
    return FDIV_LOW / ratio + fitted.edge / 1.6


def reference_pwl(first, count, vdd, edge=None, high=None):
    """PWL points of a clock whose rising edges are centred at first + k T, each a ramp of
    edge, and whose falling edges are centred high after them."""
    edge = REF_EDGE if edge is None else edge
    high = REF_HIGH if high is None else high
    points = [(0.0, 0.0)]
    for k in range(count):
        for centre, low, high_level in ((first + k * TREF, 0.0, vdd),
                                        (first + k * TREF + high, vdd, 0.0)):
            points.append((centre - edge / 2, low))
            points.append((centre + edge / 2, high_level))
    if points[1][0] <= 0:
        raise BenchError("the first reference edge starts before time zero")
    if high <= edge or high >= TREF - edge:
        raise BenchError("reference pulse width outside one period")
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def code_pins(prefix, code):
    return {f"{prefix}{b}": "vdd" if code >> b & 1 else "0" for b in range(5)}


def settle_deck(point, fitted, vi_preset, first_ref, tstop, wave_file):
    vdd = point.vdd
    # Static controls sit on the rails themselves, which spares a node and a source each.
    pins = dict(code_pins("PTRIM", fitted.ptrim), **code_pins("ITRIM", fitted.itrim))
    pins.update(EN="vdd", PUMP_EN="vdd", CALP_UP="0", CALP_DN="0", CALI_UP="0", VI_SEL1="0",
                VI_SEL0="0")
    count = int(np.ceil((tstop - first_ref) / TREF)) + 1
    enable = first_ref - PFD_ENABLE_LEAD
    params = " ".join(f"{k}={v:.10g}" for k, v in behavioural_parameters(fitted).items())
    enable_pin = pins["EN"]
    trims = " ".join(pins[f"{bus}{b}"] for bus in ("PTRIM", "ITRIM") for b in (4, 3, 2, 1, 0))
    calibration = " ".join(pins[name] for name in ("PUMP_EN", "CALP_UP", "CALP_DN", "CALI_UP"))
    lines = [f"sugel settling run, {point.corner}, ndiv {point.ndiv}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, spice.STDCELLS, BEHAVIOURAL]]
    lines += [
        ".option klu",
        f".option method={METHOD} reltol={RELTOL:g}",
        f"vdd vdd 0 {vdd}",
        "",
        "* reference and detector",
        f"vref ref_src 0 pwl({reference_pwl(first_ref, count, vdd)})",
        f"rref ref_src REF {REF_IMPEDANCE:g}",
        "xpfd vdd 0 REF FDIV PFD_EN UP UPB DN DNB pfd",
        "cw_up UP 0 4f",
        "cw_upb UPB 0 4f",
        "cw_dn DN 0 4f",
        "cw_dnb DNB 0 4f",
        "",
        "* pumps and filter",
        f"xcp vdd 0 {enable_pin} UP UPB DN DNB VP VI {trims} {calibration} pumps",
        f"xlpf vdd 0 VP VI {pins['VI_SEL1']} {pins['VI_SEL0']} {pins['PUMP_EN']} lpf",
        "cw_vp VP 0 10f",
        "cw_vi VI 0 10f",
        "",
        "* fitted oscillator and divider",
        f"xosc vdd 0 VI VP FDIV vco_divider_behav {params}",
        "cw_fdiv FDIV 0 6f",
        "xfdiv_load fdiv_logic FDIV vdd 0 sg13g2_inv_1",
        "",
    ]
    lines += [
        f"vpfd_en pfd_en_src 0 pwl(0 0 {enable:.6e} 0 {enable + REF_EDGE:.6e} {vdd})",
        "rpfd_en pfd_en_src PFD_EN 1k",
        "",
        f".ic v(VI)={vi_preset:.5f}",
        ".save v(REF) v(FDIV) v(VP) v(VI)",
        ".control",
        f"set xtrtol={TRTOL:g}",
        f"tran {REF_EDGE / 10:.3e} {tstop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {wave_file} v(REF) v(FDIV) v(VP) v(VI)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def summary(ref_edges, errors, first_ref, times=SUMMARY_TIMES):
    """Phase error of the reference edge nearest each time after the first edge."""
    result = []
    for t in times:
        k = int(np.argmin(np.abs(ref_edges - (first_ref + t))))
        result.append((t, float(errors[k])))
    return result


def run(point, fitted, folder, log=print):
    """hold_ps and the settling trace from a run at the fitted point."""
    folder = Path(folder)
    vi_preset = fitted.vi_lock + VI_OFFSET
    first_ref = first_fdiv_edge(fitted, vi_preset) - PHASE_ERROR
    while first_ref - PFD_ENABLE_LEAD < REF_EDGE:
        first_ref += TREF
    tstop = first_ref + RUN_TIME + 1.2 * TREF
    log(f"settle_vi_preset_v = {vi_preset:.4f}")

    before = children_cpu()
    spice.run(settle_deck(point, fitted, vi_preset, first_ref, tstop, "settle.txt"), folder,
              "settle")
    log(f"settle_cpu_minutes = {(children_cpu() - before) / 60:.2f}")
    return trace(point, folder / "settle.txt", first_ref, log)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trace(point, wave_file, first_ref, log=print):
    """hold_ps, the phase error along the run and the filter's levels at its end."""
    waves = measure.read_wrdata(wave_file, ["ref", "fdiv", "vp", "vi"])
    time = waves["time"]
    log(f"settle_time_points = {time.size}")
    ref_edges = measure.crossings(time, waves["ref"], point.vdd / 2)
    fdiv_edges = measure.crossings(time, waves["fdiv"], point.vdd / 2)
    errors = measure.phase_errors(ref_edges, fdiv_edges, TREF)
    if ref_edges.size == 0 or ref_edges[0] > first_ref + TREF / 2:
        raise BenchError("no reference edge at the PFD in the first cycle")
    for node in ("vp", "vi"):
        low, high = float(np.min(waves[node])), float(np.max(waves[node]))
        if low < -RAIL_MARGIN or high > point.vdd + RAIL_MARGIN:
            raise BenchError(f"settling run: {node.upper()} reached {low:.3f} to {high:.3f} V, "
                             f"beyond the rails")
    end = ref_edges[0] + RUN_TIME + TREF / 4
    hold, mean = measure.hold_deviation(ref_edges, errors, end - HOLD_WINDOW, end)
    log(f"settle_start_error_ps = {errors[0] * 1e12:.2f}")
    for t, error in summary(ref_edges, errors, ref_edges[0]):
        log(f"settle_error_{t * 1e9:.0f}ns_ps = {error * 1e12:.3f}")
    log(f"settle_mean_ps = {mean * 1e12:.3f}")
    inside = (time >= end - HOLD_WINDOW) & (time <= end)
    log(f"settle_hold_points_per_cycle = {np.count_nonzero(inside) * TREF / HOLD_WINDOW:.1f}")
    for node in ("vp", "vi"):
        level = measure.window_mean(time, waves[node], end - HOLD_WINDOW, end)
        log(f"settle_end_{node}_v = {level:.4f}")
    log(f"hold_ps = {hold * 1e12:.3f}")
    return hold
