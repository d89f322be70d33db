"""Plant cases for the model and the logic bench, from block runs of the schematic."""

import argparse
import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from sugel import amp, blocks, model, pumps, search, spice, vco
from sugel.point import Point
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREF = 200e6
CODES = 32
TRIM = vco.TRIM
TEST_CURRENT = 10e-6
AC_FREQUENCY = 100e6
COMPLIANCE_SHARE = 0.9
DELAY_CHANNEL = 32


def netlist(folder):
    """Every cell of cells/ in one file, as the sign-off netlist holds them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("".join(p.read_text() + "\n" for p in sorted((ROOT / "cells").glob("*.spice"))))
    return [str(path), str(ROOT / "top" / "vco.spice")]


def filter_deck(header, includes, vdd, controls, body, control_block):
    """Pumps, filter, bias and the oscillator at rest, with the controls held by sources."""
    lines = ["* filter and pumps at rest", header]
    lines += [f".include {path}" for path in includes]
    lines += [blocks.SHUNT, f"vdd vdd 0 {vdd}", "", *vco.filter_lines(controls, vdd)]
    lines += [f"vb{b} b{b} 0 0" for b in range(5)]
    lines += [
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "xmcml iref_cml iref_cml 0 0 sg13_lv_nmos w=10u l=0.26u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        *body,
        ".control",
        *control_block,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_figures(header, includes, vdd, folder):
    """Ladder taps, RP, the VREF Thevenin resistance, CP, CI, the VI leakage and the
    resistance from VI to its ladder through the select switch at VI_MID (r_vi)."""
    folder = Path(folder)
    dc = filter_deck(header, includes, vdd, vco.IDLE, ["itest 0 vp dc 0", "itest_vi 0 vi dc 0"], [
        "op",
        "let vref0 = v(xlpf.vref)",
        "let vp0 = v(vp)",
        "print v(xlpf.vi_lo) v(xlpf.vi_mid) v(xlpf.vi_hi) vref0 vp0",
        f"alter itest dc = {TEST_CURRENT}",
        "op",
        "let vref1 = v(xlpf.vref)",
        "let vp1 = v(vp)",
        "let vi1 = v(vi)",
        "print vref1 vp1 vi1",
        "alter itest dc = 0",
        f"alter itest_vi dc = {TEST_CURRENT}",
        "op",
        "let vi2 = v(vi)",
        "print vi2",
    ])
    figures = spice.parse_figures(spice.run(dc, folder / "dc", "dc"))
    try:
        figures["r_vref"] = (figures["vref1"] - figures["vref0"]) / TEST_CURRENT
        figures["rp"] = (figures["vp1"] - figures["vref1"] - figures["vp0"]
                         + figures["vref0"]) / TEST_CURRENT
        figures["r_vi"] = (figures["vi2"] - figures["vi1"]) / TEST_CURRENT
    except KeyError as missing:
        raise SimulationError(f"filter deck printed no {missing}") from None

    released = dict(vco.IDLE, vi_sel1=0, vi_sel0=0)
    ac = filter_deck(header, includes, vdd, released,
                     ["iacp 0 vp dc 0 ac 1", "iaci 0 vi dc 0 ac 0"], [
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let cp = imag(1 / v(vp)) / {2 * math.pi * AC_FREQUENCY:.6e}",
        "print cp",
        "alter iacp ac = 0",
        "alter iaci ac = 1",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let ci = imag(1 / v(vi)) / {2 * math.pi * AC_FREQUENCY:.6e}",
        "print ci",
    ])
    figures.update(spice.parse_figures(spice.run(ac, folder / "ac", "ac")))

    vi_mid = figures.get("v(xlpf.vi_mid)")
    if vi_mid is None:
        raise SimulationError("filter deck printed no VI_MID tap")
    leak = filter_deck(header, includes, vdd, released, [f"vhold vi 0 {vi_mid}"], [
        "op",
        "let vi_leak = i(vhold)",
        "print vi_leak",
    ])
    figures.update(spice.parse_figures(spice.run(leak, folder / "leak", "leak")))

    names = {"v(xlpf.vi_lo)": "vi_lo", "v(xlpf.vi_mid)": "vi_mid", "v(xlpf.vi_hi)": "vi_hi",
             "vref0": "vref", "r_vref": "r_vref", "rp": "rp", "cp": "cp", "ci": "ci",
             "vi_leak": "vi_leak", "r_vi": "r_vi"}
    missing = [key for key in names if key not in figures]
    if missing:
        raise SimulationError("filter decks printed no " + ", ".join(missing))
    return {names[key]: figures[key] for key in names}


def compliance_deck(header, includes, vdd, node, direction, wave_file):
    """Sweep of one pump output with one pump direction on."""
    controls = dict(vco.IDLE, up=int(direction == "up"), upb=int(direction != "up"),
                    dn=int(direction == "dn"), dnb=int(direction != "dn"))
    lines = [f"* {node} compliance, {direction}", header]
    lines += [f".include {path}" for path in includes]
    lines += [f"vdd vdd 0 {vdd}", f"vdd_pumps vdd_p 0 {vdd}"]
    for name in vco.CONTROL_PORTS[:8]:
        lines.append(f"v{name} {name}_src 0 {controls[name] * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [f"vt{name}{b} {name}{b} 0 {(TRIM >> b & 1) * vdd}"
              for name in ("ptrim", "itrim") for b in range(5)]
    lines += [
        "xbias vdd 0 vdd iref_vco iref_cml bias_bm",
        "xmvco iref_vco iref_vco 0 0 sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u",
        "xmcml iref_cml iref_cml 0 0 sg13_lv_nmos w=10u l=0.26u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "xpumps vdd_p 0 vdd up upb dn dnb vp vi ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        f"vvp vp 0 {0.6 * vdd}",
        f"vvi vi 0 {0.5 * vdd}",
        ".control",
        f"dc v{node} 0 {vdd} {vdd / 120:.5f}",
        f"wrdata {wave_file} i(v{node})",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def compliance_edge(voltage, current, centre, share=COMPLIANCE_SHARE):
    """Voltages on each side of centre where |current| falls to share of its value at centre."""
    voltage = np.asarray(voltage, float)
    magnitude = np.abs(np.asarray(current, float))
    if voltage.size < 3 or np.any(np.diff(voltage) <= 0):
        raise ValueError("compliance: voltages must rise over three or more points")
    if not voltage[0] < centre < voltage[-1]:
        raise ValueError("compliance: centre outside the sweep")
    level = share * float(np.interp(centre, voltage, magnitude))
    if level <= 0:
        raise ValueError("compliance: no current at the centre")
    below = magnitude < level
    low = voltage[0]
    for k in range(int(np.searchsorted(voltage, centre)) - 1, -1, -1):
        if below[k]:
            low = np.interp(level, [magnitude[k], magnitude[k + 1]], [voltage[k], voltage[k + 1]])
            break
    high = voltage[-1]
    for k in range(int(np.searchsorted(voltage, centre)), voltage.size):
        if below[k]:
            high = np.interp(level, [magnitude[k], magnitude[k - 1]], [voltage[k], voltage[k - 1]])
            break
    return float(low), float(high)


def compliance(header, includes, vdd, vref, vi_mid, folder):
    """vp_min, vp_max, vi_min, vi_max: where the pump current falls to 90 %."""
    edges = {}
    for node, centre in (("vp", vref), ("vi", vi_mid)):
        for direction in ("up", "dn"):
            name = f"{node}_{direction}"
            deck = compliance_deck(header, includes, vdd, node, direction, f"{name}.txt")
            spice.run(deck, Path(folder) / name, name)
            data = np.loadtxt(Path(folder) / name / f"{name}.txt")
            edges[name] = compliance_edge(data[:, 0], data[:, 1], centre)
    # an up pump runs out of headroom at the top, a down pump at the bottom
    return {"vp_min": edges["vp_dn"][0], "vp_max": edges["vp_up"][1],
            "vi_min": edges["vi_dn"][0], "vi_max": edges["vi_up"][1]}


def preset_deck(text, presets):
    """A start deck with the amplitude loop's ctrl driven at the preset of each start's VI,
    interpolated between presets, a list of (VI, amp.Preset), and pk preset."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise SimulationError("start deck without a control section")
    vis = [vi for vi, _ in presets]
    ctrls = [preset.ctrl for _, preset in presets]
    pk = float(np.mean([preset.pk for _, preset in presets]))
    deck = []
    for line in lines:
        if line == ".control":
            deck += [f"vctrl {amp.INSTANCE}.ctrl 0 {ctrls[0]:.5f}",
                     f".ic v({amp.INSTANCE}.pk)={pk:.5f}"]
        deck.append(line)
        found = re.fullmatch(r"alter vvi dc = (\S+)", line)
        if found:
            ctrl = float(np.interp(float(found.group(1)), vis, ctrls))
            deck.append(f"alter vctrl dc = {ctrl:.5f}")
    return "\n".join(deck) + "\n"


class PresetOscillator(vco.Oscillator):
    """vco.Oscillator whose starts hold the amplitude loop at the presets of their VI."""

    def __init__(self, header, includes, vdd, folder, presets):
        super().__init__(header, includes, vdd, folder)
        self.presets = sorted(presets)

    def run(self, code, levels, name, shared=False):
        planned = [self.guess(code, vi, vp) for vi, vp in levels]
        if shared:
            planned = vco.share(planned)

        def deck(levels):
            return preset_deck(vco.start_deck(self.header, self.includes, code, levels, self.vdd,
                                              self.temp), self.presets)

        return self._finish(code, planned, deck, name, shared)


def tuning_levels(taps, cal_step):
    """VI_LO, halfway to VI_MID, VI_MID, where CALI_UP takes VI, and VI_HI, as the model
    bench's oscillator runs hold them."""
    step = min(taps["vi_mid"] + cal_step, (taps["vi_mid"] + taps["vi_hi"]) / 2)
    return [taps["vi_lo"], (taps["vi_lo"] + taps["vi_mid"]) / 2, taps["vi_mid"], step,
            taps["vi_hi"]]


def bank_table(tank, taps, cal_step):
    levels = tuning_levels(taps, cal_step)
    rows = [tank.run(code, [(vi, taps["vref"]) for vi in levels], f"bank/code{code}")
            for code in range(CODES)]
    table = [[level["freq"] for level in row] for row in rows]
    return {"bank_f_lo": [row[0] for row in table], "bank_f_mid": [row[2] for row in table],
            "bank_f_hi": [row[4] for row in table], "tuning": {"vi": levels, "bank_f": table}}


def proportional_gain(tank, taps, codes, low, high):
    levels = [(taps["vi_mid"], low), (taps["vi_mid"], high)]
    gains = []
    for code in codes:
        below, above = tank.run(code, levels, f"kp{code}", shared=True)
        gains.append((above["freq"] - below["freq"]) / (above["vp"] - below["vp"]))
    return gains


def code_gains(mids, codes, gains):
    """KP of every code from the nearest measured one, scaled by the cube of the frequency."""
    found = []
    for code in range(CODES):
        near = min(range(len(codes)), key=lambda k: (abs(codes[k] - code), codes[k]))
        found.append(gains[near] * (mids[code] / mids[codes[near]]) ** 3)
    return found


def pump_figures(header, includes, vdd, taps, folder):
    currents = pumps.pump_currents(header, list(includes), TRIM, TRIM, taps["vref"],
                                   taps["vi_mid"], vdd, folder)
    units = 16 + TRIM
    return {"ip_unit": (currents["ip_up"] + currents["ip_dn"]) / 2 / units,
            "ii_unit": (currents["ii_up"] + currents["ii_dn"]) / 2 / units,
            "calp_up": currents["calp_up"], "calp_dn": currents["calp_dn"],
            "cali_up": currents["cali_up"]}


def model_tank(corner, header, cells, folder):
    """The model bench's tank at the corner: its filter, resonances, the amplitude loop's
    presets and the oscillator runs of its bank search for both channels."""
    settings = spice.CORNERS[corner]
    point = Point(corner, settings["vdd"], settings["temp"], 31, header, [cells], Path(folder))
    tank = blocks.prepare(point, point.temp, Path(folder))
    for k, ndiv in enumerate((31, 32)):
        blocks.search(tank, ndiv, anchor=k == 0)
    record = {"vdd": tank.vdd, "filter": dataclasses.asdict(tank.filter), "cal_step": tank.cal_step,
              "resonance": [tank.resonance[code] for code in range(CODES)],
              "amplitude_code": tank.main_code,
              "amplitude_presets": [dict(vi=settled["vi"], ctrl=settled["preset"].ctrl,
                                         pk=settled["preset"].pk, amplitude=settled["amplitude"])
                                    for _, settled in sorted(tank.settled.items())]}
    for name in ("mid", "mid_vp", "vi_curve", "vp_curve"):
        table = getattr(tank, name)
        record[name] = {str(code): table[code] for code in sorted(table)}
    return json.loads(json.dumps(record, default=float))


def tank_from_record(record):
    """A blocks.Tank holding the recorded runs, for the model bench's calibration without a
    simulator."""
    tank = blocks.Tank("", [], record["vdd"], blocks.Filter(**record["filter"]), record["cal_step"],
                       ROOT)
    tank.resonance = dict(enumerate(record["resonance"]))
    tank.mid = {int(c): f for c, f in record["mid"].items()}
    tank.mid_vp = {int(c): v for c, v in record["mid_vp"].items()}
    for name in ("vi_curve", "vp_curve"):
        setattr(tank, name, {int(c): [tuple(p) for p in points]
                             for c, points in record[name].items()})
    return tank


def cells_commit():
    """Last commit of cells/, marked when cells/ holds changes not yet committed."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise SimulationError(f"git {args[0]} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "cells")
    if not commit:
        raise SimulationError("git knows no commit of cells/")
    return commit + ("+changes" if git("status", "--porcelain", "--", "cells") else "")


def make_case(corner, folder):
    settings = spice.CORNERS[corner]
    vdd = settings["vdd"]
    header = spice.kit_header(corner)
    includes = netlist(folder)

    taps = filter_figures(header, includes, vdd, Path(folder) / "filter")
    limits = compliance(header, includes, vdd, taps["vref"], taps["vi_mid"],
                        Path(folder) / "compliance")
    currents = pump_figures(header, includes, vdd, taps, Path(folder) / "pumps")
    # the model bench's tank settles the amplitude loop at the first channel's code, and the
    # bank table and gains hold its presets
    record = model_tank(corner, header, includes[0], Path(folder) / "model")
    presets = [(p["vi"], amp.Preset(p["ctrl"], p["pk"])) for p in record["amplitude_presets"]]
    tank = PresetOscillator(header, includes, vdd, folder, presets)
    cal_step = currents["cali_up"] * (1 << model.REGISTERS["TI"]) * model.CLK2 / taps["ci"]
    table = bank_table(tank, taps, cal_step)

    channel_codes = []
    for ndiv in (31, 32):
        code = search.bank_search(lambda c: table["bank_f_mid"][c], ndiv, FREF)
        channel_codes.append(code)
    # VP where the calibration legs hold it
    ladder = taps["rp"] + taps["r_vref"]
    vp_dn = taps["vref"] - currents["calp_dn"] * ladder
    vp_up = taps["vref"] + currents["calp_up"] * ladder
    kp = proportional_gain(tank, taps, channel_codes, vp_dn, vp_up)
    pfd = blocks.pfd_delay(header, includes, vdd, Path(folder) / "pfd")
    divider = blocks.divider_delay(header, includes, vdd, DELAY_CHANNEL, Path(folder) / "divider")

    case = {
        "source": "",
        "cells_commit": cells_commit(),
        "corner": corner, "vdd": vdd, "temp": settings["temp"], "fref": FREF,
        "vref": taps["vref"], "vi_lo": taps["vi_lo"], "vi_mid": taps["vi_mid"],
        "vi_hi": taps["vi_hi"],
        **table,
        "kp": code_gains(table["bank_f_mid"], channel_codes, kp),
        **currents,
        "vi_leak": taps["vi_leak"], "rp": taps["rp"], "r_vref": taps["r_vref"],
        "cp": taps["cp"], "ci": taps["ci"],
        **limits,
        "delay": pfd + divider,
        "model_tank": record,
    }
    case["source"] = (
        f"python3 -m sugel.cases {corner}: schematic block runs at the {corner} corner in ngspice. "
        f"Bank table from oscillator runs of every code (bias_bm, both buffers loaded, "
        f"{vco.STEPS_PER_CYCLE} or more steps a cycle, every level started afresh by a kick "
        f"sized to land the tank on its amplitude and measured over {vco.WINDOW_PERIODS:g} "
        f"periods from {vco.WINDOW_NS:g} ns on, the amplitude loop's ctrl held at model_tank's "
        f"amplitude_presets, interpolated in VI), at VI_LO, VI_MID and VI_HI and, under tuning, "
        f"also halfway from VI_LO to VI_MID and where CALI_UP takes VI from VI_MID. kp is the "
        f"slope over the calibration legs' VP ({vp_dn:.4f} and {vp_up:.4f} V) at VI_MID at the "
        f"channel codes {channel_codes[0]} (N 31) and {channel_codes[1]} (N 32), and at every "
        f"other code that of the nearer one scaled by the cube of the frequency. "
        f"Pump currents from sugel/pumps.py at trims {TRIM}, "
        f"VP at vref and VI at VI_MID, units as current over {16 + TRIM}. Taps, rp, r_vref and "
        f"vi_leak from operating points and cp, ci from an AC run at {AC_FREQUENCY / 1e6:g} MHz of "
        f"pumps, lpf, bias_bm and the oscillator at rest. Compliance where the pump current "
        f"falls to {COMPLIANCE_SHARE:.0%} of its value at vref or VI_MID, trims {TRIM}. "
        f"delay is the PFD's REF to UP and FDIV to DN delay ({pfd * 1e12:.0f} ps) plus the "
        f"divider's tank to FDIV delay at N {DELAY_CHANNEL} ({divider * 1e12:.0f} ps), from "
        f"the runs of sugel/blocks.py. model_tank holds the model bench's filter, resonances, "
        f"the amplitude loop's presets, settled at each VI level of its runs at the code of the "
        f"first channel's search (amplitude_code, sugel/amp.py), and the oscillator runs of "
        f"both channels' bank search (sugel/blocks.py), which the logic bench does not read. "
        f"cells_commit is the last commit of cells/ when the case was made."
    )
    return case


def write_case(case, path):
    text = json.dumps(case, indent=1)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n")


def load_case(corner):
    path = CASES / f"plant_{corner}.json"
    if not path.is_file():
        raise SimulationError(f"no plant case {path.relative_to(ROOT)}; run make cases")
    return json.loads(path.read_text())


def oscillator(case):
    """The case's oscillator, each code's VI curve through the tuning levels where the case
    has them."""
    found = model.Oscillator.from_case(case)
    tuning = case.get("tuning")
    if not tuning:
        return found
    return model.Oscillator([model.Curve(tuning["vi"], row) for row in tuning["bank_f"]],
                            found.vp_curves, case["vref"])


def with_oscillator(case):
    """The case with its oscillator built, for model.Plant."""
    return dict(case, oscillator=oscillator(case))


def lock_setting(case, ndiv):
    """Bank code and trims as the logic calibrates them on the case, and VI in lock there."""
    cal = model.calibrate(model.Plant(with_oscillator(case)), ndiv)
    if cal.cal_fail:
        raise SimulationError(f"calibration fails at N = {ndiv} on the {case['corner']} case")
    vi = oscillator(case).lock_vi(cal.code, ndiv * case["fref"], case["vi_min"], case["vi_max"])
    if vi is None:
        raise SimulationError(f"code {cal.code} does not reach N = {ndiv} on the "
                              f"{case['corner']} case")
    return dict(code=cal.code, ptrim=cal.ptrim, itrim=cal.itrim, vi=vi)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugel.cases")
    parser.add_argument("corners", nargs="+", choices=sorted(spice.CORNERS))
    parser.add_argument("--work", default=str(ROOT / "build" / "cases"))
    args = parser.parse_args(argv)
    for corner in args.corners:
        case = make_case(corner, Path(args.work) / corner)
        write_case(case, CASES / f"plant_{corner}.json")
        print(f"wrote {CASES / f'plant_{corner}.json'}")


if __name__ == "__main__":
    main()
