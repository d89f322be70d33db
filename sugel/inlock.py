"""The detector, pumps and filter in lock: REF and FDIV at set offsets, the lock setting of a
channel, and the offset at which the integral pump's charge a reference cycle is zero."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sugel import cases, measure, spice
from sugel.loop import reference_pwl
from sugel.point import BenchError

FREF = 200e6
TREF = 1 / FREF
EDGE = 100e-12
SOURCE_IMPEDANCE = 100.0
CONTROL_IMPEDANCE = 1e3
OPTIONS = "method=trap klu"

# At 20 ps the charge a period came within 0.07 fC (under 1 ps of offset) of runs at 5 ps,
# and at 50 ps it was 0.8 fC off, so the step is capped here.
MAX_STEP = 20e-12

# PFD_EN is low at the operating point, so both flops start reset
ENABLE_AT = 1.5e-9
FIRST_EDGE = 2.5e-9

# a period that starts this long before a reference edge holds that edge's whole pulse
QUIET = 1.0e-9

# Offset search: two cycles at each source offset, the second one read. The first cycle
# after the operating point or an offset change reads up to 0.15 fC off the later ones.
# FDIV's path carries the logic's load and reaches the detector 12 to 17 ps after REF, so
# source offsets of -30 and +10 ps put the detector near -20 and +20 ps.
SEARCH = (-30e-12, -30e-12, 10e-12, 10e-12)
SEARCH_READ = (1, 3)

HELD = ["ref", "fdiv", "vp", "vi", "ii"]
RELEASED = ["ref", "fdiv", "vp", "vi"]


@dataclass
class Lock:
    ndiv: int
    code: int
    ptrim: int
    itrim: int
    vi: float


def lock_setting(corner, ndiv):
    """Bank code, trims and lock VI of a channel as the logic calibrates them on the corner's
    plant case."""
    try:
        found = cases.lock_setting(cases.load_case(corner), ndiv)
    except spice.SimulationError as err:
        raise BenchError(str(err)) from None
    return Lock(ndiv, found["code"], found["ptrim"], found["itrim"], found["vi"])


def bits(name, code):
    if not 0 <= code <= 31:
        raise BenchError(f"{name} {code} outside 0..31")
    return {f"{name}{b}": (code >> b) & 1 for b in range(5)}


def reference_edges(cycles):
    return [FIRST_EDGE + k * TREF for k in range(cycles)]


def clock(name, node, edges, vdd):
    """A clock with real edges through the source resistance, rising at the given times."""
    return [f"v{name} {node}_src 0 pwl({reference_pwl(edges, vdd, TREF / 2, EDGE)})",
            f"r{name} {node}_src {node} {SOURCE_IMPEDANCE:g}"]


def trim_levels(lock):
    return dict(bits("ptrim", lock.ptrim), **bits("itrim", lock.itrim))


def control_sources(lock, vdd):
    """One source a control line through the resistance that stands in for the logic's
    driver, so a trim can be altered between runs."""
    levels = dict(en=1, pump_en=1, calp_up=0, calp_dn=0, cali_up=0, vi_sel1=0, vi_sel0=0)
    levels.update(trim_levels(lock))
    lines = []
    for name, level in levels.items():
        lines.append(f"vc_{name} {name}_src 0 {level * vdd:.4g}")
        lines.append(f"rc_{name} {name}_src {name} {CONTROL_IMPEDANCE:g}")
    return lines


def netlist(point, lock, offsets, hold):
    """The in-lock circuit with FDIV offset from REF by offsets[k] in cycle k. With hold a
    source holds VI at the lock VI and takes the charge into it; otherwise VI starts there
    on CI."""
    vdd = point.vdd
    refs = reference_edges(len(offsets))
    lines = [point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(spice.STDCELLS)]]
    lines += [
        f".option {OPTIONS}",
        ".save v(ref) v(fdiv) v(vp) v(vi)" + (" i(vhold_vi)" if hold else ""),
        f"vdd vdd 0 {vdd}",
        "",
        "* reference",
        *clock("refin", "refin", refs, vdd),
        "xref vdd 0 refin ref clk2 refbuf",
        "cw_ref ref 0 6f",
        "xclk2_load clk2_logic clk2 vdd 0 sg13g2_inv_1",
        "",
        "* divider output stage",
        *clock("fdiv", "mo4", [t + d for t, d in zip(refs, offsets)], vdd),
        "xfdiv_a fdiv_n mo4 vdd 0 sg13g2_inv_1",
        "xfdiv_b fdiv fdiv_n vdd 0 sg13g2_inv_2",
        "xfdiv_side fdiv_side fdiv_n vdd 0 sg13g2_inv_1",
        "cw_fdiv_cell fdiv 0 4f",
        "cw_fdiv fdiv 0 6f",
        "xfdiv_load fdiv_logic fdiv vdd 0 sg13g2_inv_1",
        "",
        "* detector",
        f"vpfd_en pfd_en_src 0 pwl(0 0 {ENABLE_AT - EDGE / 2:.6e} 0 "
        f"{ENABLE_AT + EDGE / 2:.6e} {vdd:.4g})",
        f"rpfd_en pfd_en_src pfd_en {CONTROL_IMPEDANCE:g}",
        "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd",
        "cw_up up 0 4f",
        "cw_upb upb 0 4f",
        "cw_dn dn 0 4f",
        "cw_dnb dnb 0 4f",
        "",
        "* pumps and filter",
        *control_sources(lock, vdd),
        "xcp vdd 0 en up upb dn dnb vp vi ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
        "",
        "* varactor, its gates at the tank's common mode through the coil",
        "xcoil tp tn vdd coil_pi",
        "xvar tp tn vi vp 0 varactor",
        "",
        f"vhold_vi vi 0 {lock.vi:.5f}" if hold else f".ic v(vi)={lock.vi:.5f}",
    ]
    return lines


def stop_time(cycles):
    return FIRST_EDGE + cycles * TREF - QUIET + MAX_STEP


def tran_line(cycles):
    return f"tran {MAX_STEP / 4:.3e} {stop_time(cycles):.6e} 0 {MAX_STEP:.3e}"


def period(k):
    """Window of cycle k, from QUIET before its reference edge."""
    return (FIRST_EDGE + k * TREF - QUIET, FIRST_EDGE + (k + 1) * TREF - QUIET)


def held_deck(point, locks, title):
    """The offset search with VI held, one run a channel in one ngspice process."""
    lines = [title, *netlist(point, locks[0], SEARCH, hold=True), ".control"]
    for lock in locks:
        lines += [f"alter vc_{name} = {level * point.vdd:.4g}"
                  for name, level in trim_levels(lock).items()]
        lines += [f"alter vhold_vi = {lock.vi:.5f}", tran_line(len(SEARCH)),
                  "let ii = i(vhold_vi)",
                  f"wrdata held{lock.ndiv}.txt v(ref) v(fdiv) v(vp) v(vi) ii", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def released_deck(point, lock, offset, cycles, title):
    lines = [title, *netlist(point, lock, [offset] * cycles, hold=False), ".control",
             tran_line(cycles), f"wrdata released{lock.ndiv}.txt v(ref) v(fdiv) v(vp) v(vi)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def detector_offset(waves, vdd, window):
    """FDIV edge less REF edge at the detector's inputs in a window."""
    start, stop = window
    edges = []
    for name in ("ref", "fdiv"):
        found = measure.crossings(waves["time"], waves[name], vdd / 2)
        found = found[(found > start) & (found < stop)]
        if found.size != 1:
            raise BenchError(f"{found.size} {name.upper()} edges in the period from "
                             f"{start * 1e9:.2f} ns")
        edges.append(found[0])
    return float(edges[1] - edges[0])


@dataclass
class Search:
    """Detector offsets and charges into VI of the cycles read, and the zero between them."""
    source: list
    detector: list
    charge: list
    zero: float
    source_zero: float


def search_result(waves, vdd):
    source = [SEARCH[k] for k in SEARCH_READ]
    detector = [detector_offset(waves, vdd, period(k)) for k in SEARCH_READ]
    charge = [measure.period_charge(waves["time"], waves["ii"], [period(k)])
              for k in SEARCH_READ]
    zero = measure.zero_crossing(detector, charge, extrapolate=True)
    skew = float(np.mean(np.subtract(detector, source)))
    return Search(source, detector, charge, zero, zero - skew)


def zero_charge(point, locks, folder, name):
    """Offset search of each lock setting, in one run."""
    folder = Path(folder)
    title = f"sugel in lock, offset search, {point.corner}"
    spice.run(held_deck(point, locks, title), folder, name)
    results = []
    for lock in locks:
        waves = measure.read_wrdata(folder / f"held{lock.ndiv}.txt", HELD)
        results.append(search_result(waves, point.vdd))
    return results


def log_search(log, lock, found):
    for source, detector, charge in zip(found.source, found.detector, found.charge):
        log(f"  channel {lock.ndiv}, FDIV source {source * 1e12:+6.1f} ps, at the detector "
            f"{detector * 1e12:+7.2f} ps, charge into VI {charge * 1e15:+8.4f} fC a cycle")
