"""Divider over the oscillator's range: tank runs find both ends, and the divider is driven
beyond them."""

from pathlib import Path

from sugel import amp, measure, spice, taps as ladder
from sugel.blocks import with_temperature
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
VCO_PARENT = ROOT / "top" / "vco.spice"
DIVIDER_PARENT = ROOT / "top" / "divider.spice"


# slowest and fastest oscillator setting, bounds on the tank there, and the side the drive goes
ENDS = {"lo": dict(code=31, tap="vi_lo", f_min=5.2e9, f_max=6.2e9, beyond=-1),
        "hi": dict(code=0, tap="vi_hi", f_min=6.8e9, f_max=7.8e9, beyond=1)}
CHANNELS = (31, 32)

# At the slow corner the divider runs again at -40 C, where slow process and cold once left
# the tank too small for the first cell (review S6).
COLD = {"slow": -40.0}

# The drive sits 3 % beyond each end. That covers the tank run's capacitive divider load (the
# divider raises the tank by about 0.1 %), VP away from VREF in lock and the trapezoidal
# rule's frequency error several times over.
MARGIN = 0.03

# tank run
TANK_STEPS = 100
TANK_SPAN = 2.5e-9
TANK_FROM = 1.0e-9
TANK_DRIFT = 1e-3
MIN_AMPLITUDE = 0.1

# drive run
# 20 steps a cycle moved the FDIV edges by 1 ps against 50 at 7.37 GHz, slow.
DRIVE_STEPS = 20
FIRST_NS = 0.9
FIRST_CYCLES = 4
GUARD = 0.5e-9
TAIL = 0.5e-9
NSEL_EDGE = 100e-12
# The source resistance into the two buffers' inputs takes 1.5 to 3 % of the swing, so the
# source is set 2.5 % above the tank and the tank nodes are held to it within 2 %.
SOURCE_GAIN = 1.025
AMPLITUDE_SPAN = (0.98, 1.02)

BIAS = """xbias vdd 0 vdd iref_vco iref_cml bias_bm
cw_iref_cml iref_cml 0 30f
"""

# the output buffer into the clock tree, which shares the tank and IREF_CML with the divider
OUTPUT_BUFFER = """xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf
xlp ckp 0 cap_cmim w=8.165u l=8.165u
xln ckn 0 cap_cmim w=8.165u l=8.165u
"""

# FDIV drives the PFD's input inverter and the clock pin of the counter's first flop
FDIV_LOAD = """cw_fdiv fdiv 0 6f
xmnf fdivn fdiv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpf fdivn fdiv bench_vdd bench_vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xcount count_clk fdiv bench_vdd 0 sg13g2_inv_1
"""

# CML cells: (output, modulus output) pins as the divider wires them
CML_PINS = {1: ("o1", "mo1"), 2: ("o2", "mi1"), 3: ("o3", "mi2")}
CML_SWING = 0.45


def start_state(vdd):
    """Initial conditions that start the divider in a legal state with no swallow pending.

    Cells 1 to 3 output high with their end-of-cycle latches low, and cell 4 is one clock
    before its end of cycle, so the first FDIV edge comes a few cycles in and opens a full
    division by 31. Cell 5 is stopped with o5 low as after a period at 31.
    """
    lines = []

    def cml(node, value):
        high, low = vdd, vdd - CML_SWING
        lines.append(f".ic v({node}p)={high if value else low:.3f} "
                     f"v({node}n)={low if value else high:.3f}")

    for cell, (out, modulus) in CML_PINS.items():
        cml(f"xdiv.xc{cell}.q1", 1)
        cml(f"xdiv.{out}", 1)
        cml(f"xdiv.{modulus}", 0)
        cml(f"xdiv.xc{cell}.q4", 0)
    levels = {"xdiv.o4": 0, "fdiv": 0, "xdiv.xc4.swallow": 0, "xdiv.o5": 0, "xdiv.mo5": 0,
              "xdiv.xc5.swallow": 0, "xdiv.nsel_r": 0, "xdiv.prog": 1}
    lines += [f".ic v({node})={vdd * level:.3f}" for node, level in levels.items()]
    return "\n".join(lines)


def bank_drivers(code):
    if not 0 <= code <= 31:
        raise BenchError(f"bank code {code} outside 0..31")
    lines = []
    for bit in (4, 3, 2, 1, 0):
        level = "bench_hi" if code >> bit & 1 else "bench_lo"
        lines.append(f"xdrv_b{bit} {level} b{bit} 0 rppd w=0.5u l=3.85u")
    return lines


def tank_deck(header, includes, code, vi, vp, vdd, max_step, wave_file, preset=None):
    lines = [f"* tank at code {code}, vi {vi:.4f}, vp {vp:.4f}", header]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".option method=trap",
        "",
        f"vdd vdd 0 {vdd}",
        "",
        BIAS,
        "* bank code, the logic's drive as 2 kohm",
        f"vhi bench_hi 0 {vdd}",
        "vlo bench_lo 0 0",
        *bank_drivers(code),
        "",
        "* ladder taps through filter-like impedances",
        f"vvi vi_src 0 {vi:.4f}",
        "xri vi_src vi 0 rppd w=1u l=3.85u",
        "xci vi 0 cap_cmim w=57.7u l=57.7u",
        f"vvp vp_src 0 {vp:.4f}",
        "xrp vp_src vp 0 rppd w=0.5u l=19.2u",
        "xcp vp 0 cap_cmim w=21.6u l=21.6u",
        "",
        "* oscillator with both buffers",
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        OUTPUT_BUFFER,
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
        "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        "",
        "* A 4.4 mA kick of 80 ps puts 0.35 pC on the tank, near its orbit at both ends.",
        "ikick tp tn pulse(0 4.4m 10p 20p 20p 60p 1)",
        *amp.preset_lines(preset),
        "",
        ".control",
        f"tran {max_step / 4:.3e} {TANK_SPAN:.4e} 0 {max_step:.3e}",
        "let vd = v(tp) - v(tn)",
        "let vc = (v(tp) + v(tn)) / 2",
        f"wrdata {wave_file} vd vc",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tank_figures(waves, end):
    """Frequency, differential peak amplitude and common mode of the tank after its start."""
    setting = ENDS[end]
    time = waves["time"]
    figures = measure.oscillation(time, waves["vd"], TANK_FROM, time[-1])
    figures["common"] = measure.window_mean(time, waves["vc"], TANK_FROM, time[-1])
    where = f"{end} tank"
    if figures["amplitude"] < MIN_AMPLITUDE:
        raise BenchError(f"{where}: the tank does not oscillate")
    if not setting["f_min"] <= figures["freq"] <= setting["f_max"]:
        raise BenchError(f"{where}: {figures['freq'] / 1e9:.3f} GHz outside the "
                         f"{setting['f_min'] / 1e9:.1f} to {setting['f_max'] / 1e9:.1f} GHz "
                         "that the run's step allows for")
    if abs(figures["drift"]) > TANK_DRIFT:
        raise BenchError(f"{where}: frequency still moving ({figures['drift'] * 1e6:+.0f} ppm)")
    return figures


def tank_run(header, includes, end, taps, vdd, folder, preset=None):
    setting = ENDS[end]
    max_step = 1 / (setting["f_max"] * TANK_STEPS)
    deck = tank_deck(header, includes, setting["code"], taps[setting["tap"]], taps["vref"], vdd,
                     max_step, "tank.txt", preset)
    spice.run(deck, folder, "tank")
    return tank_figures(measure.read_wrdata(folder / "tank.txt", ["vd", "vc"]), end)


def drive_times(freq):
    """NSEL switch and end of the drive run: the first FDIV edge is due by first, and the
    switch falls halfway through the period at 31 that it opens."""
    first = FIRST_NS * 1e-9 + FIRST_CYCLES / freq
    switch = first + CHANNELS[0] / 2 / freq
    stop = first + sum(CHANNELS) / freq + TAIL
    return switch, stop


def drive_deck(header, includes, freq, amplitude, common, vdd, wave_file):
    switch, stop = drive_times(freq)
    max_step = 1 / (freq * DRIVE_STEPS)
    half = SOURCE_GAIN * amplitude / 2
    lines = [f"* divider driven at {freq / 1e9:.4f} GHz, {amplitude:.3f} v", header]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".option method=trap",
        "",
        "* supplies, the divider and its buffer apart",
        f"vdd vdd 0 {vdd}",
        f"vdiv vdd_div 0 {vdd}",
        f"vbench bench_vdd 0 {vdd}",
        "",
        BIAS,
        "* the amplitude loop's reference diode on IREF_VCO",
        ("xmvco iref_vco iref_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u "
         "pd=21.36u $ as vco_amp's xmn_ref"),
        "",
        "* the tank's swing, starting at its peak, through a source resistance",
        f"vtp tp_src 0 sin({common:.4f} {half:.4f} {freq:.6g} 0 0 90)",
        f"vtn tn_src 0 sin({common:.4f} {-half:.4f} {freq:.6g} 0 0 90)",
        "xrtp tp_src tp 0 rppd w=10u l=1u $ about 30 ohm",
        "xrtn tn_src tn 0 rppd w=10u l=1u $ about 30 ohm",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        OUTPUT_BUFFER,
        "* NSEL from 31 to 32, the logic's drive as 2 kohm",
        f"vnsel nsel_src 0 pwl(0 0 {switch:.4e} 0 {switch + NSEL_EDGE:.4e} {vdd})",
        "xdrv_nsel nsel_src nsel 0 rppd w=0.5u l=3.85u",
        "",
        "* divider",
        "xdbuf vdd_div 0 tp tn dckp dckn iref_cml div_buf",
        "xdiv vdd_div 0 dckp dckn nsel fdiv iref_cml divider",
        FDIV_LOAD,
        start_state(vdd),
        "",
        ".control",
        f"tran {max_step / 4:.3e} {stop:.4e} 0 {max_step:.3e}",
        "let vd = v(tp) - v(tn)",
        "let idiv = -i(vdiv)",
        "let vck = v(dckp) - v(dckn)",
        f"wrdata {wave_file} vd v(fdiv) idiv vck",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drive_run(header, includes, end, tank, vdd, folder, log=print, tag=""):
    """Bad periods of the divider driven beyond one end of the oscillator's range."""
    freq = tank["freq"] * (1 + ENDS[end]["beyond"] * MARGIN)
    deck = drive_deck(header, includes, freq, tank["amplitude"], tank["common"], vdd,
                      "drive.txt")
    text = spice.run(deck, folder, "drive")
    # ngspice only warns about an initial condition on a node that does not exist
    if "ic on non-existent node" in text.lower():
        raise BenchError(f"{end} drive: the divider's start state names a missing node")
    waves = measure.read_wrdata(folder / "drive.txt", ["vd", "fdiv", "idiv", "vck"])

    time = waves["time"]
    switch, _ = drive_times(freq)
    vco_edges = measure.crossings(time, waves["vd"], 0.0, rising=True)
    fdiv_edges = measure.crossings(time, waves["fdiv"], vdd / 2, rising=True)
    drive = measure.oscillation(time, waves["vd"], vco_edges[0], time[-1])
    first_cell = measure.oscillation(time, waves["vck"], vco_edges[0], time[-1])
    ratio = drive["amplitude"] / tank["amplitude"]
    if not AMPLITUDE_SPAN[0] <= ratio <= AMPLITUDE_SPAN[1]:
        raise BenchError(f"{end} drive: {drive['amplitude']:.3f} V at the tank nodes against "
                         f"the tank's {tank['amplitude']:.3f} V")
    if abs(drive["freq"] / freq - 1) > 1e-3:
        raise BenchError(f"{end} drive: {drive['freq'] / 1e9:.4f} GHz at the tank nodes "
                         f"against {freq / 1e9:.4f} GHz set")

    counts = measure.change_counts(fdiv_edges, vco_edges, switch, GUARD)
    bad = sum(count != ndiv for count, ndiv in zip(counts, CHANNELS))
    name = end + tag
    log(f"{name}_tank_ghz = {tank['freq'] / 1e9:.4f}")
    log(f"{name}_tank_amplitude_v = {tank['amplitude']:.3f}")
    log(f"{name}_tank_common_v = {tank['common']:.3f}")
    log(f"{name}_drive_ghz = {freq / 1e9:.4f}")
    log(f"{name}_drive_amplitude_v = {drive['amplitude']:.3f}")
    log(f"{name}_first_cell_swing_v = {first_cell['amplitude']:.3f}")
    if fdiv_edges.size:
        log(f"{name}_first_fdiv_ns = {fdiv_edges[0] * 1e9:.3f}")
    for ndiv, count in zip(CHANNELS, counts):
        if count is not None:
            log(f"{name}{ndiv}_cycles = {count}")
    if None not in counts:
        current = measure.window_mean(time, waves["idiv"], fdiv_edges[0], fdiv_edges[2])
        log(f"{name}_divider_ma = {current * 1e3:.3f}")
    log(f"{name}_bad_periods = {bad}")
    return bad


def range_at(point, header, folder, log, tag="", guesses=None):
    """Bad periods beyond both ends at the header's temperature, each oscillator setting
    with the amplitude loop settled there first, and the presets."""
    tank_includes = [*point.netlist, str(VCO_PARENT)]
    drive_includes = [*point.netlist, str(spice.STDCELLS), str(DIVIDER_PARENT)]
    taps = ladder.taps_at(header, point.netlist, point.vdd, folder / "taps")
    for key in ("vi_lo", "vi_hi", "vref"):
        log(f"{key}{tag}_v = {taps[key]:.4f}")
    total, presets = 0, {}
    for end, setting in ENDS.items():
        name = end + tag
        guess = guesses[end].ctrl if guesses else None
        preset, runs = amp.settle(header, tank_includes, setting["code"], taps[setting["tap"]],
                                  taps["vref"], point.vdd, folder / f"{end}_amp", guess=guess)
        presets[end] = preset
        log(f"{name}_amp_ctrl_v = {preset.ctrl:.4f}")
        log(f"{name}_amp_pk_v = {preset.pk:.4f}")
        log(f"{name}_amp_settled_v = {runs[-1]['amplitude']:.3f}")
        log(f"{name}_amp_runs = {len(runs)}")
        tank = tank_run(header, tank_includes, end, taps, point.vdd, folder / f"{end}_tank",
                        preset)
        total += drive_run(header, drive_includes, end, tank, point.vdd, folder / f"{end}_drive",
                           log, tag)
    return total, presets


def run_point(point, log=print):
    folder = point.folder
    folder.mkdir(parents=True, exist_ok=True)
    total, presets = range_at(point, point.header, folder, log)
    log(f"bad_periods = {total}")
    if point.corner in COLD:
        temp = COLD[point.corner]
        log(f"cold_temp_c = {temp:g}")
        # each cold setting starts its settle from the same setting's preset
        cold, _ = range_at(point, with_temperature(point.header, temp), folder / "cold", log,
                           "_cold", presets)
        log(f"bad_periods_cold = {cold}")
    return total
