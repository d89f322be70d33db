"""The detector, pumps and filter in lock: REF and FDIV at set offsets, the lock setting of a
channel as the logic calibrates it at the corner, and the offset at which the integral pump's
charge a reference cycle is zero."""

import fcntl
import hashlib
import pickle
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sugel import blocks, measure, model, spice
from sugel.loop import Session, reference_pwl
from sugel.point import BenchError

FREF = 200e6
TREF = 1 / FREF
EDGE = 100e-12
SOURCE_IMPEDANCE = 100.0
CONTROL_IMPEDANCE = 1e3
OPTIONS = "method=trap klu"

# The search put the zero at 1.07, 1.24 and 2.44 ps at the detector with steps of 5, 10 and
# 20 ps (fast, N = 31), and 50 ps steps read the charge 0.8 fC off at typical. A picosecond
# moves 0.7 fC through the proportional pump and the VP ripple with it, so the in-lock run
# steps at 10 ps as well.
FINE_STEP = 10e-12

# PFD_EN is low at the operating point, so both flops start reset
ENABLE_AT = 1.5e-9
FIRST_EDGE = 2.5e-9

# a period that starts this long before a reference edge holds that edge's whole pulse
QUIET = 1.0e-9

# Offset search: one cycle at a first source offset, then two at the offset that its charge
# and the nominal slope point to, the last one read. The first cycle after the operating
# point or an offset change reads up to 0.1 fC off the later ones, which only moves the
# second offset. FDIV's path carries the logic's load and reaches the detector 12 to 17 ps
# after REF, so a source offset of -15 ps puts the detector within a few ps of zero.
FIRST_OFFSET = -15e-12
SEARCH_CYCLES = 3
FIRST_READ = 0
SECOND_READ = 2
# below this spacing the two reads give no slope and the nominal one serves
SECANT_SPAN = 2e-12

HELD = ["ref", "fdiv", "vp", "vi", "ii"]
RELEASED = ["ref", "fdiv", "vp", "vi"]


@dataclass
class Lock:
    ndiv: int
    code: int
    ptrim: int
    itrim: int
    vi: float
    slope: float


class TrimTank(blocks.Tank):
    """A tank whose "trims" runs hold only the levels that the logic's counts read: VI_MID,
    the calibration legs' VP and the CALI_UP step. VI_HI stays in because at 125 C the leakage
    takes VI 50 to 60 mV above VI_MID in one integral count window. Without the levels below
    VI_MID the lock VI at slow moved by 5 to 8 mV, the counts by one at most and the static
    phase error by 0.03 ps."""

    def plan(self, code, kind):
        if kind != "trims":
            return super().plan(code, kind)
        f = self.filter
        _, _, mid, step, high = self.vi_levels()
        return ([blocks.Level(code, mid, vp) for vp in (f.vref, f.vp_up, f.vp_dn)]
                + [blocks.Level(code, vi, f.vref) for vi in (step, high)])


def nominal_header(header):
    """The corner's header with its mismatch sections swapped for the nominal ones."""
    lines = [line.replace("_mismatch", "") for line in header.splitlines()
             if not line.lower().replace(" ", "").startswith(".optionseed")]
    return "\n".join(lines) + "\n"


def calibrated(point, channels, folder):
    """Bank code and trims of each channel as the logic counts them on the oscillator at the
    point, the lock VI there and the integral pump's current at the lock VI, which is the
    nominal slope of the charge into VI against the offset, and the tank. Every channel comes
    from one tank, anchored once, whose runs take the amplitude loop settled at their VI."""
    folder = Path(folder)
    # The kit draws mismatch device by device in deck order, so each calibration deck would
    # hold other devices than the in-lock deck, and the bank search would compare codes
    # measured on different oscillators. The calibration runs on nominal devices instead.
    point = replace(point, header=nominal_header(point.header))
    tank = blocks.prepare(point, point.temp, folder, kind=TrimTank)
    for k, ndiv in enumerate(channels):
        blocks.search(tank, ndiv, kind="trims", anchor=k == 0)
    found = {ndiv: blocks.calibrate(tank, ndiv) for ndiv in channels}
    for ndiv, cal in found.items():
        if cal.cal_fail:
            raise BenchError(f"calibration fails at N = {ndiv}")
    settings = [blocks.Setting(ndiv, cal.code, cal.ptrim, cal.itrim) for ndiv, cal in found.items()]
    vis = [blocks.lock_point(tank, setting)[0] for setting in settings]
    codes = {setting.itrim for setting in settings}
    # the pump run's sweep needs three states, and a lone code at one VI gives two
    if len(codes) * len(vis) < 2:
        codes.add(min(codes) ^ 1)
    pump = blocks.pump_run(tank.header, point.netlist, point.vdd, tank.filter.vref, vis,
                           sorted(codes), None, folder / "pumps")
    locks = [Lock(s.ndiv, s.code, s.ptrim, s.itrim, vi, pump.ii[k, s.itrim])
             for k, (s, vi) in enumerate(zip(settings, vis))]
    return locks, [found[ndiv] for ndiv in channels], tank


def shared_calibrated(point, channels):
    """calibrated() once for every sample of a bench run. The samples differ only in their
    mismatch draw, which the calibration leaves out, so the first sample to come calibrates
    beside the samples' folders and the others wait for it and read its result. The folder is
    named by the nominal header, the netlist and the channels, so another corner or netlist
    calibrates anew."""
    header = nominal_header(point.header)
    text = [header, *(Path(path).read_text() for path in point.netlist), repr(channels),
            repr(point.vdd)]
    key = hashlib.sha256("\n".join(text).encode()).hexdigest()[:16]
    folder = point.folder.parent / f"calibration_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    saved = folder / "calibration.pickle"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            return (*pickle.loads(saved.read_bytes()), False)
        result = calibrated(point, channels, folder)
        saved.write_bytes(pickle.dumps(result))
    return (*result, True)


def log_tank(log, tank):
    log(f"oscillator_runs = {tank.runs}")
    blocks.report_amplitude(log, "cal_", tank)


def log_calibration(log, lock, cal, tag=""):
    log(f"bank_code{tag} = {lock.code}")
    log(f"ptrim{tag} = {lock.ptrim}")
    log(f"itrim{tag} = {lock.itrim}")
    log(f"trim_sat{tag} = {int(cal.trim_sat)}")
    log(f"count_dp{tag} = {cal.counts['dp']}")
    log(f"count_di{tag} = {cal.counts['di']}")
    log(f"vi_lock_v{tag} = {lock.vi:.4f}")
    log(f"ii_ua{tag} = {lock.slope * 1e6:.3f}")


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


def control_sources(lock, vdd):
    """Static controls from a source resistance that stands in for the logic's drivers."""
    levels = dict(en=1, pump_en=1, calp_up=0, calp_dn=0, cali_up=0, vi_sel1=0, vi_sel0=0)
    levels.update(bits("ptrim", lock.ptrim))
    levels.update(bits("itrim", lock.itrim))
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


def stop_time(cycles, step):
    return FIRST_EDGE + cycles * TREF - QUIET + step


def period(k):
    """Window of cycle k, from QUIET before its reference edge."""
    return (FIRST_EDGE + k * TREF - QUIET, FIRST_EDGE + (k + 1) * TREF - QUIET)


def search_deck(point, lock, step):
    title = f"sugel in lock, offset search, {point.corner}, ndiv {lock.ndiv}"
    lines = [title, *netlist(point, lock, [FIRST_OFFSET] * SEARCH_CYCLES, hold=True),
             f".tran {step / 4:.3e} {stop_time(SEARCH_CYCLES, step):.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines)


def released_deck(point, lock, offset, cycles, step):
    title = f"sugel in lock, {point.corner}, ndiv {lock.ndiv}"
    lines = [title, *netlist(point, lock, [offset] * cycles, hold=False), ".control",
             f"tran {step / 4:.3e} {stop_time(cycles, step):.6e} 0 {step:.3e}",
             f"wrdata released{lock.ndiv}.txt v(ref) v(fdiv) v(vp) v(vi)", ".endc", ".end", ""]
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
    """Source and detector offsets and charges into VI of the two cycles read, and the
    offsets of zero charge at the detector and at the source."""
    source: list
    detector: list
    charge: list
    zero: float
    source_zero: float


def read_cycle(path, vdd, k):
    waves = measure.read_wrdata(path, HELD)
    return (detector_offset(waves, vdd, period(k)),
            measure.period_charge(waves["time"], waves["ii"], [period(k)]))


def zero_charge(point, lock, folder, name, step=FINE_STEP):
    """Offset at the detector's inputs at which the charge into VI a cycle is zero, from two
    reads in one run that pauses between them."""
    folder = Path(folder)
    vdd = point.vdd
    refs = reference_edges(SEARCH_CYCLES)
    probes = "v(ref) v(fdiv) v(vp) v(vi) ii"
    session = Session(search_deck(point, lock, step), folder, name)
    try:
        session.send(f"stop when time = {period(FIRST_READ)[1] + 2 * step:.6e}", "run",
                     stopping=True)
        session.send("let ii = i(vhold_vi)", f"wrdata first.txt {probes}")
        first, first_charge = read_cycle(folder / "first.txt", vdd, FIRST_READ)
        skew = first - FIRST_OFFSET
        second_source = first - first_charge / lock.slope - skew
        offsets = [FIRST_OFFSET] * (SECOND_READ - 1) + [second_source] * (
            SEARCH_CYCLES - SECOND_READ + 1)
        edges = [t + d for t, d in zip(refs, offsets)]
        session.send("delete all",
                     f"alter @vfdiv[pwl] = [ {reference_pwl(edges, vdd, TREF / 2, EDGE)} ]",
                     "resume")
        session.send("let ii = i(vhold_vi)", f"wrdata second.txt {probes}")
    finally:
        session.close()
    second, second_charge = read_cycle(folder / "second.txt", vdd, SECOND_READ)
    slope = lock.slope
    if abs(second - first) >= SECANT_SPAN:
        slope = (second_charge - first_charge) / (second - first)
    if not slope > 0:
        raise BenchError(f"N = {lock.ndiv}: charge falls as the divider edge moves later")
    zero = second - second_charge / slope
    source_skew = np.mean([first - FIRST_OFFSET, second - second_source])
    return Search([FIRST_OFFSET, second_source], [first, second],
                  [first_charge, second_charge], zero, float(zero - source_skew))


def log_search(log, lock, found):
    for source, detector, charge in zip(found.source, found.detector, found.charge):
        log(f"  channel {lock.ndiv}, FDIV source {source * 1e12:+6.2f} ps, at the detector "
            f"{detector * 1e12:+7.2f} ps, charge into VI {charge * 1e15:+8.4f} fC a cycle")
