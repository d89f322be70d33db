"""Tuning points of the oscillator at transistor level."""

from pathlib import Path

from sugel import measure, spice
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

START_NS = 4.0
MIN_FREQ_GHZ = 5.0
MAX_STEP_PS = 2.0
MIN_AMPLITUDE = 0.1
MAX_AMPLITUDE_DRIFT = 0.05

# Bias lines drive the nodes vdd, iref_vco and iref_cml.
DEFAULT_BIAS = """\
* bench bias
ivco vdd iref_vco 50u
icml vdd iref_cml 100u
xmcml iref_cml iref_cml 0 0 sg13_lv_nmos w=10u l=0.26u as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_iref_cml iref_cml 0 30f
"""


def _include_list(includes):
    """Caller's includes, plus the buffer cells when no include defines them."""
    paths = [Path(p).resolve() for p in includes]
    has_div_buf = spice.defines(paths, "div_buf")
    if not has_div_buf and (CELLS / "div_buf.spice").exists():
        paths.append(CELLS / "div_buf.spice")
        has_div_buf = True
    if not spice.defines(paths, "cml_buf"):
        paths.append(CELLS / "cml_buf.spice")
    return paths, has_div_buf


def _cycles(tstop_ns):
    return int((tstop_ns - START_NS - 0.5) * MIN_FREQ_GHZ)


def tuning_deck(header, includes, code, vi, vp, vdd, bias_lines=None, tstop_ns=12.0):
    """Deck that runs the oscillator at one bank code, VI and VP and prints its figures.

    The tank carries div_buf and cml_buf, each into its load, and the period is
    averaged over every cycle after START_NS.
    """
    if not 0 <= code <= 31:
        raise ValueError(f"bank code {code} outside 0..31")
    cycles = _cycles(tstop_ns)
    if cycles < 10:
        raise ValueError(f"tstop_ns {tstop_ns} leaves too few cycles")
    paths, has_div_buf = _include_list(includes)
    bits = [vdd if code >> bit & 1 else 0.0 for bit in (4, 3, 2, 1, 0)]

    lines = [f"* oscillator tuning point, code {code}, vi {vi:g}, vp {vp:g}", header]
    lines += [f".include {path}" for path in paths]
    lines += [
        ".option method=trap",
        "",
        "* supplies, split to read the currents",
        f"vdd vdd 0 {vdd}",
        f"vcore vdd_core 0 {vdd}",
        f"vbuf vdd_buf 0 {vdd}",
        f"vdbuf vdd_dbuf 0 {vdd}",
        "",
        "* bank code",
    ]
    lines += [f"vb{bit} b{bit} 0 {level}" for bit, level in zip((4, 3, 2, 1, 0), bits)]
    lines += [
        "",
        "* control nodes through filter-like impedances",
        f"vvi vi_src 0 {vi}",
        "xri vi_src vi 0 rppd w=1u l=3.85u",
        "xci vi 0 cap_cmim w=57.7u l=57.7u",
        f"vvp vp_src 0 {vp}",
        "xrp vp_src vp 0 rppd w=0.5u l=19.2u",
        "xcp vp 0 cap_cmim w=21.6u l=21.6u",
        "",
        bias_lines if bias_lines is not None else DEFAULT_BIAS,
        "* oscillator",
        "xvco vdd_core 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "",
        "* output buffer into the clock tree",
        "xobuf vdd_buf 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "",
    ]
    if has_div_buf:
        lines += [
            "* divider buffer into the first divider cell",
            "xdbuf vdd_dbuf 0 tp tn dckp dckn iref_cml div_buf",
            "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
            "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        ]
    else:
        # Without div_buf, a second output buffer stands in for its tank load.
        lines += [
            "* stand-in for the divider buffer",
            "xdbuf vdd_dbuf 0 tp tn dckp dckn iref_cml cml_buf",
            "xldp dckp 0 cap_cmim w=8.165u l=8.165u",
            "xldn dckn 0 cap_cmim w=8.165u l=8.165u",
        ]

    window = f"from={START_NS + 2}n to={tstop_ns}n"
    middle = (START_NS + 2 + tstop_ns) / 2
    lines += [
        "",
        "* start-up kick",
        "ikick tp tn pulse(0 200u 10p 20p 20p 60p 1)",
        "",
        ".control",
        f"tran 1p {tstop_ns}n 0 {MAX_STEP_PS}p",
        "let vd = v(tp) - v(tn)",
        "let vcm = (v(tp) + v(tn)) / 2",
        f"meas tran vd_max max vd {window}",
        f"meas tran vd_min min vd {window}",
        f"meas tran vd_early max vd from={START_NS + 2}n to={middle}n",
        f"meas tran vd_late max vd from={middle}n to={tstop_ns}n",
        f"meas tran t_first when vd=0 rise=1 td={START_NS}n",
        f"meas tran t_last when vd=0 rise={cycles + 1} td={START_NS}n",
        f"meas tran i_core avg i(vcore) {window}",
        f"meas tran i_buf avg i(vbuf) {window}",
        f"meas tran i_dbuf avg i(vdbuf) {window}",
        f"meas tran tank_cm avg vcm {window}",
        f"meas tran ck_max max v(ckp) {window}",
        f"meas tran ck_min min v(ckp) {window}",
        f"let freq = {cycles} / (t_last - t_first)",
        "let amplitude = (vd_max - vd_min) / 2",
        "let core_ma = -i_core * 1000",
        "let buffer_ma = -i_buf * 1000",
        "let div_buffer_ma = -i_dbuf * 1000",
        "let ck_swing = ck_max - ck_min",
        "let amplitude_drift = vd_late / vd_early - 1",
        "print freq amplitude amplitude_drift core_ma buffer_ma div_buffer_ma tank_cm ck_swing",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


FIGURES = ("freq", "amplitude", "amplitude_drift", "core_ma", "buffer_ma", "div_buffer_ma",
           "tank_cm", "ck_swing")


def tuning_figures(header, includes, code, vi, vp, vdd, folder, bias_lines=None,
                   tstop_ns=12.0):
    """Figures of one tuning point: freq (Hz), amplitude (V, differential peak),
    amplitude_drift, core_ma, buffer_ma, div_buffer_ma, tank_cm and ck_swing
    (V, single-ended). Raise SimulationError unless the tank runs steadily."""
    deck = tuning_deck(header, includes, code, vi, vp, vdd, bias_lines, tstop_ns)
    name = f"tune_c{code}_vi{vi:.3f}_vp{vp:.3f}".replace(".", "p")
    # One folder a point, so that parallel points never share a .spiceinit.
    log = spice.run(deck, Path(folder) / name, name)
    figures = spice.parse_figures(log)
    for key in FIGURES:
        if key not in figures:
            raise SimulationError(f"{name}: no {key} in the log")
    if figures["amplitude"] < MIN_AMPLITUDE:
        raise SimulationError(f"{name}: tank does not oscillate ({figures['amplitude']:.3f} V)")
    if abs(figures["amplitude_drift"]) > MAX_AMPLITUDE_DRIFT:
        raise SimulationError(f"{name}: amplitude still moving ({figures['amplitude_drift']:+.1%})")
    return {key: figures[key] for key in FIGURES}


def tuning_point(header, includes, code, vi, vp, vdd, folder, bias_lines=None):
    """Oscillation frequency in Hz at one bank code, VI and VP."""
    return tuning_figures(header, includes, code, vi, vp, vdd, folder, bias_lines)["freq"]


# sweeps: one bank code, several VI and VP levels in one run

STEPS_PER_CYCLE = 200
FREQ_CEILING = 7.6e9
KICK = "6m"
SWEEP_START_NS = 1.5
SWEEP_SETTLE_NS = 0.6
SWEEP_MEASURE_NS = 0.56
EDGE_NS = 0.02
MAX_FREQ_DRIFT = 150e-6

# bias from the bias cell, the pumps' reference into a diode as in the pumps
SWEEP_BIAS = """\
xbias vdd 0 vdd iref_cp iref_vco iref_cml bias_bm
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""


def max_step(freq_ceiling=FREQ_CEILING):
    return 1 / (STEPS_PER_CYCLE * freq_ceiling)


def sweep_times(count):
    """Change times and measurement windows (ns) of count levels."""
    hold = SWEEP_SETTLE_NS + SWEEP_MEASURE_NS
    changes = [SWEEP_START_NS + SWEEP_MEASURE_NS + k * hold for k in range(count - 1)]
    windows = [(SWEEP_START_NS, SWEEP_START_NS + SWEEP_MEASURE_NS)]
    windows += [(t + SWEEP_SETTLE_NS, t + hold) for t in changes]
    return changes, windows


def pwl(values, changes, edge_ns=EDGE_NS):
    points = [f"0 {values[0]:.6g}"]
    for value, before, t in zip(values[1:], values, changes):
        points.append(f"{t - edge_ns:.4f}n {before:.6g} {t:.4f}n {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def sweep_deck(header, includes, code, levels, vdd, wave_file, bias_lines=SWEEP_BIAS,
               temp=None, freq_ceiling=FREQ_CEILING, filter_like=False):
    """With filter_like, VI and VP see the loop filter's impedances, which only a single
    level can settle through."""
    if not 0 <= code <= 31:
        raise ValueError(f"bank code {code} outside 0..31")
    if not levels or (filter_like and len(levels) != 1):
        raise ValueError("one level or more, exactly one with filter_like")
    paths, has_div_buf = _include_list(includes)
    if not has_div_buf:
        raise ValueError("the sweep needs div_buf as the tank's divider load")
    changes, windows = sweep_times(len(levels))
    stop = windows[-1][1] + 0.05
    step = max_step(freq_ceiling)
    vi_levels = [vi for vi, _ in levels]
    vp_levels = [vp for _, vp in levels]

    lines = [f"* oscillator sweep, code {code}, {len(levels)} levels", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in paths]
    lines += [
        ".option method=trap klu",
        "",
        f"vdd vdd 0 {vdd}",
        "",
        "* bank code",
    ]
    lines += [f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in (4, 3, 2, 1, 0)]
    if filter_like:
        control = [
            f"vvi vi_src 0 {vi_levels[0]}",
            "xri vi_src vi 0 rppd w=10u l=1u",
            "xci vi 0 cap_cmim w=57.7u l=57.7u",
            f"vvp vp_src 0 {vp_levels[0]}",
            "xrp vp_src vp 0 rppd w=1u l=38.7u",
            "xcp vp 0 cap_cmim w=21u l=21u",
        ]
    else:
        control = [
            f"vvi vi_src 0 {pwl(vi_levels, changes)}",
            "xri vi_src vi 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
            "xci vi 0 cap_cmim w=26u l=26u",
            f"vvp vp_src 0 {pwl(vp_levels, changes)}",
            "xrp vp_src vp 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
            "xcp vp 0 cap_cmim w=26u l=26u",
        ]
    lines += ["", "* control levels", *control, "",
        bias_lines,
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
        "cw_iref_cml iref_cml 0 30f",
        "",
        "* A kick of 6 mA for 60 ps starts the tank near its amplitude, so the first level",
        f"* settles in {SWEEP_START_NS:g} ns.",
        f"ikick tp tn pulse(0 {KICK} 10p 20p 20p 60p 1)",
        "",
        ".control",
        f"tran {step * 1e12 / 2:.4f}p {stop:.4f}n 0 {step * 1e12:.4f}p",
        "let vd = v(tp) - v(tn)",
        f"wrdata {wave_file} vd v(vi) v(vp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), windows


def level_problem(figures):
    if figures["amplitude"] < MIN_AMPLITUDE:
        return "tank does not oscillate"
    if figures["steps"] < STEPS_PER_CYCLE:
        return f"only {figures['steps']:.0f} steps a cycle"
    if abs(figures["drift"]) > MAX_FREQ_DRIFT:
        return f"frequency still moving ({figures['drift'] * 1e6:+.0f} ppm)"
    return None


def check_level(figures, folder, level):
    problem = level_problem(figures)
    if problem:
        raise SimulationError(f"{folder}: {problem} at level {level}")
    return figures


def sweep(header, includes, code, levels, vdd, folder, bias_lines=SWEEP_BIAS, temp=None,
          freq_ceiling=FREQ_CEILING, filter_like=False):
    """Oscillator figures at one bank code for each (vi, vp) level, in one run.

    Each entry holds freq (Hz), amplitude (V, differential peak), drift (relative frequency
    change across its window), steps (simulator steps a cycle), vi and vp (V, as simulated).
    The step is set for 200 steps a cycle at freq_ceiling, and a run that turns out faster
    runs again at FREQ_CEILING.
    """
    folder = Path(folder)
    deck, windows = sweep_deck(header, includes, code, levels, vdd, "sweep.txt", bias_lines,
                               temp, freq_ceiling, filter_like)
    spice.run(deck, folder, "sweep")
    waves = measure.read_wrdata(folder / "sweep.txt", ["vd", "vi", "vp"])
    results = []
    for k, (start, stop) in enumerate(windows):
        figures = measure.oscillation(waves["time"], waves["vd"], start * 1e-9, stop * 1e-9)
        problem = level_problem(figures)
        if problem and problem.endswith("steps a cycle") and freq_ceiling < FREQ_CEILING:
            return sweep(header, includes, code, levels, vdd, folder / "full", bias_lines, temp,
                         FREQ_CEILING, filter_like)
        if problem and k > 0 and problem.startswith("frequency"):
            # a large step settles slower than the others, so that level runs again on its own
            results.append(sweep(header, includes, code, [levels[k]], vdd, folder / f"level{k}",
                                 bias_lines, temp, freq_ceiling)[0])
            continue
        check_level(figures, folder, k)
        figures["vi"] = measure.window_mean(waves["time"], waves["vi"], start * 1e-9, stop * 1e-9)
        figures["vp"] = measure.window_mean(waves["time"], waves["vp"], start * 1e-9, stop * 1e-9)
        results.append(figures)
    return results
