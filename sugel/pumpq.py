"""Static offset of the pumps: net integral charge a reference cycle at zero phase error."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sugel import cases, measure, spice, taps as ladder
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LPF = ROOT / "cells" / "lpf.spice"
FINGERS = ROOT / "layout" / "fingers.py"

TREF = 5e-9
EDGE = 100e-12
SOURCE_IMPEDANCE = 100.0
CONTROL_IMPEDANCE = 1e3
STEP = 2e-12
MAX_STEP = 200e-12
PARALLEL = 2

# pulse timing
FIRST_PULSE = 1e-9
SETTLE_CYCLES = 1
MEASURE_CYCLES = 2
LEAD = 1e-9

CHANNELS = (31, 32)
TAPS = ("vi_lo", "vi_mid", "vi_hi")

# PFD reset overlap with the pumps as load, pfd.overlap_ps of the pfd deck on commit f72b8e7
OVERLAP = {"typical": 173.4e-12, "slow": 222.8e-12, "fast": 133.0e-12}

# The offset moves by several ps with the drive's edge rates and skew, so every line has the
# strongest kit buffer, which keeps UP and DN within about 2 ps of each other at the pumps.
LINES = (("up", False, "sg13g2_buf_16"), ("upb", True, "sg13g2_buf_16"),
         ("dn", False, "sg13g2_buf_16"), ("dnb", True, "sg13g2_buf_16"))

# hold levels of UP and UPB for the static UP state, added to the pulse sources
STATIC_UP = {"up": 1, "upb": -1}

WAVES = ("up", "dn", "ii")

SOURCE_NODES = {"integral": ("src_in", "src_ip"), "proportional": ("src_pn", "src_pp")}


def pulse_times():
    return [FIRST_PULSE + k * TREF for k in range(SETTLE_CYCLES + MEASURE_CYCLES)]


def measure_start():
    return pulse_times()[SETTLE_CYCLES] - LEAD


def stop_time():
    return measure_start() + MEASURE_CYCLES * TREF + 0.1e-9


def pulse_source(name, node, vdd, overlap, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    delay = FIRST_PULSE - EDGE / 2
    return (f"v{name} {node} 0 pulse({low:.4g} {high:.4g} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{overlap - EDGE:.6e} {TREF:.6e})")


def control_lines(vdd, ptrim, itrim):
    levels = {"pump_en": 1, "calp_up": 0, "calp_dn": 0, "cali_up": 0}
    for name, code in (("ptrim", ptrim), ("itrim", itrim)):
        if not 0 <= code <= 31:
            raise SimulationError(f"{name} {code} outside 0..31")
        for b in range(5):
            levels[f"{name}{b}"] = (code >> b) & 1
    lines = [f"vcontrol_high control_high 0 {vdd}", "vcontrol_low control_low 0 0"]
    for name, level in levels.items():
        source = "control_high" if level else "control_low"
        lines.append(f"rcontrol_{name} {source} {name} {CONTROL_IMPEDANCE:g}")
    return lines


def static_steps(vdd):
    steps = [f"alter vhold_{line} dc = {sign * vdd:.4g}" for line, sign in STATIC_UP.items()]
    steps += ["op", "let ii_up = i(vvi)", "print ii_up"]
    steps += [f"alter vhold_{line} dc = 0" for line in STATIC_UP]
    return steps


def offset_deck(header, netlist, vdd, overlap, ptrim, itrim, vp, vi, wave_file, probes=()):
    """Pumps at the trims with VP and VI held, the static UP current into VI from an operating
    point, then UP and DN pulses of the overlap's width once a reference period."""
    saved = ["v(up)", "v(dn)", "i(vvi)", *probes]
    lines = [f"sugel pump offset, ptrim {ptrim} itrim {itrim}, vp {vp:.4f} vi {vi:.4f}", header]
    lines += [f".include {path}" for path in [*netlist, spice.STDCELLS]]
    lines += [
        ".option method=trap reltol=1e-4",
        ".option rshunt=1e12",
        f"vdd vdd 0 {vdd}",
        "",
        "* up and dn together for the overlap, complements from sources of their own",
    ]
    for name, inverted, cell in LINES:
        lines += [pulse_source(f"{name}_src", f"{name}_src", vdd, overlap, inverted),
                  f"vhold_{name} {name}_hold {name}_src 0",
                  f"r{name}_src {name}_hold {name}_in {SOURCE_IMPEDANCE:g}",
                  f"x{name}_buffer {name} {name}_in vdd 0 {cell}",
                  f"cw_{name} {name} 0 4f"]
    lines += [
        "",
        "* pumps at the trims",
        *control_lines(vdd, ptrim, itrim),
        "xcp vdd 0 vdd up upb dn dnb vp vi ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        f"vvp vp 0 {vp:.4f}",
        f"vvi vi 0 {vi:.4f}",
        "",
        ".save " + " ".join(saved),
        ".control",
        *static_steps(vdd),
        f"tran {STEP:.3e} {stop_time():.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {wave_file} " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def static_current(log):
    """Static UP current into VI (A) from the deck's log; it must be positive."""
    figures = spice.parse_figures(log)
    if "ii_up" not in figures:
        raise SimulationError("offset deck printed no ii_up")
    if not figures["ii_up"] > 0:
        raise SimulationError(f"static UP current {figures['ii_up']} A does not flow into VI")
    return figures["ii_up"]


def measure_offset(header, netlist, vdd, overlap, ptrim, itrim, vp, vi, folder, name,
                   probes=()):
    """Static UP current, pulse widths, charge a cycle and the offset (s) at one VI."""
    folder = Path(folder)
    wave = f"{name}.txt"
    deck = offset_deck(header, netlist, vdd, overlap, ptrim, itrim, vp, vi, wave, probes)
    current = static_current(spice.run(deck, folder, name))
    waves = measure.read_wrdata(folder / wave, [*WAVES, *probes])
    start = measure_start()
    spans = [(start + k * TREF, start + (k + 1) * TREF) for k in range(MEASURE_CYCLES)]
    widths = measure.pulse_widths(waves["time"], waves["up"], waves["dn"], vdd / 2, spans)
    charges = measure.period_charges(waves["time"], waves["ii"], start, TREF, MEASURE_CYCLES)
    offset = measure.charge_offset(charges, current)
    return dict(ii_up=current, charges=charges, widths=widths, offset=offset, waves=waves)


def source_wiring(text):
    """Extracted wiring (F) on each steering source node, or None for a netlist without
    capacitor cards, such as the schematic."""
    cards = spice.joined_cards(text)
    if not any(card[0] in "cC" for card in cards):
        return None
    nets = [net for pair in SOURCE_NODES.values() for net in pair]
    totals = measure.net_capacitance(cards, nets)
    bare = [net for net in nets if totals[net] <= 0]
    if bare:
        raise SimulationError(f"the extracted netlist has no wiring on {', '.join(bare)}")
    return totals


def merged_netlist(path, folder, log):
    """Magic's netlist with the fingers of each device merged by layout/fingers.py in the run
    folder, as the loop benches simulate it. A netlist whose devices give ng, the schematic,
    is simulated as it is."""
    text = Path(path).read_text()
    if any(" ng=" in card for card in spice.cards(text) if "sg13_lv_" in card):
        log("netlist with ng: simulated without merging")
        return str(path)
    target = Path(folder) / "pumps_merged.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([sys.executable, str(FINGERS), str(path), str(target)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimulationError(f"layout/fingers.py failed on {path}: "
                              f"{(proc.stderr or proc.stdout).strip()}")
    log(f"merged: {proc.stdout.strip()}")
    return str(target)


def settings(corner):
    case = cases.load_case(corner)
    return {ndiv: cases.lock_setting(case, ndiv) for ndiv in CHANNELS}


def run_point(point, log=print):
    folder = Path(point.folder) / "pumpq"
    if point.corner not in OVERLAP:
        raise SimulationError(f"no PFD overlap for corner {point.corner}")
    overlap = OVERLAP[point.corner]
    if len(point.netlist) != 1:
        raise SimulationError(f"expected the pumps' netlist alone, got {len(point.netlist)} files")
    wiring = source_wiring(Path(point.netlist[0]).read_text())
    if wiring is None:
        log("source node wiring: the netlist has no capacitor cards, so no figure")
    else:
        for net, value in wiring.items():
            log(f"wiring_ff_{net} = {value * 1e15:.2f}")
        log(f"source_node_wiring_ff = {max(wiring[net] for net in SOURCE_NODES['integral']) * 1e15:.2f}")
        log(f"source_node_wiring_proportional_ff = "
            f"{max(wiring[net] for net in SOURCE_NODES['proportional']) * 1e15:.2f}")

    # Magic gives every gate finger as a device, which costs several times the simulation time
    netlist = [merged_netlist(point.netlist[0], folder, log)]
    log(f"overlap_ps = {overlap * 1e12:.1f}")
    levels = ladder.taps_at(point.header, [*netlist, str(LPF)], point.vdd, folder / "taps")
    for key in ("vref", *TAPS):
        log(f"{key}_v = {levels[key]:.4f}")
    trims = settings(point.corner)
    for ndiv, setting in trims.items():
        log(f"ptrim_n{ndiv} = {setting['ptrim']}")
        log(f"itrim_n{ndiv} = {setting['itrim']}")

    jobs = [(ndiv, tap) for ndiv in CHANNELS for tap in TAPS]

    def one(job):
        ndiv, tap = job
        name = f"n{ndiv}_{tap}"
        return measure_offset(point.header, netlist, point.vdd, overlap, trims[ndiv]["ptrim"],
                              trims[ndiv]["itrim"], levels["vref"], levels[tap], folder / name,
                              name)

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))

    # positive for net UP charge, so that in lock the divider edge leads the reference by this time
    offsets = {}
    for (ndiv, tap), result in results.items():
        key = f"n{ndiv}_{tap}"
        up, dn = zip(*result["widths"])
        log(f"ii_up_ua_{key} = {result['ii_up'] * 1e6:.3f}")
        log(f"up_width_ps_{key} = {sum(up) / len(up) * 1e12:.2f}")
        log(f"dn_width_ps_{key} = {sum(dn) / len(dn) * 1e12:.2f}")
        log(f"charge_fc_{key} = {sum(result['charges']) / len(result['charges']) * 1e15:.4f}")
        log(f"offset_ps_{key} = {result['offset'] * 1e12:.3f}")
        offsets[key] = result["offset"]
    name, worst = measure.worst_of(offsets)
    log(f"worst at {name}")
    log(f"offset_ps = {worst * 1e12:.3f}")
