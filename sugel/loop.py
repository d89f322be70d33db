"""Whole-loop transistor run: ten reference cycles started in lock after a phase step."""

import re
from pathlib import Path

import numpy as np

from sugel import measure, pumps, spice, vco
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
FREF = 200e6
TREF = 1 / FREF
PHASE_STEP = 150e-12
COUNTED = 10
STEPS_PER_CYCLE = 51
ALIGNED = 1
LEAD_IN = 6e-9
REF_EDGE = 100e-12
REF_IMPEDANCE = 100.0
LOAD = 100e-15
TRIM = 14
FREQ_TOLERANCE = 200e-6
LEAD_IN_RUNS = 2
PARENTS = ["top/vco.spice", "top/divider.spice", "top/sugel_pll.spice"]
BEHAVIOURAL = {"vco": "benches/behavioural/vco_behav.spice",
               "divider": "benches/behavioural/divider_behav.spice"}

# ladder taps as shares of VDD
VREF_SHARE = 0.6
VI_LO_SHARE = 0.263
VI_MID_SHARE = 0.505
VI_HI_SHARE = 0.746

# the block runs take their bias from bias_bm, as the loop does
BLOCK_BIAS = """xbias vdd 0 vdd iref_cp iref_vco iref_cml bias_bm
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""

# first bank code tried per channel; the search moves from there
CODE_GUESS = {31: 18, 32: 13}


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} outside 0..31")
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def reference_pwl(edges, vdd, width=TREF / 2, edge=REF_EDGE):
    """PWL points of a clock with rising edges centred at the given times.

    An edge may be a (time, width) pair for a pulse of its own width.
    """
    points = [(0.0, 0.0)]
    for item in edges:
        t, high = item if isinstance(item, tuple) else (item, width)
        for time, level in ((t - edge / 2, 0.0), (t + edge / 2, vdd),
                            (t + high - edge / 2, vdd), (t + high + edge / 2, 0.0)):
            if time <= points[-1][0]:
                raise BenchError("reference edges overlap")
            points.append((time, level))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def control_lines(controls, vdd, enable_time=None):
    """Static controls through kit buffers, as the logic drives them."""
    lines = [f"vbench_hi bench_hi 0 {vdd}", "vbench_lo bench_lo 0 0",
             f"vbench_vdd bench_vdd 0 {vdd}"]
    for name, level in controls.items():
        lines.append(f"xdrv_{name.lower()} {name} {'bench_hi' if level else 'bench_lo'} "
                     f"bench_vdd 0 sg13g2_buf_1")
    if enable_time is None:
        lines.append("xdrv_pump_en PUMP_EN bench_lo bench_vdd 0 sg13g2_buf_1")
    else:
        lines.append(f"vpump_en pump_en_src 0 pwl(0 0 {enable_time:.6e} 0 "
                     f"{enable_time + REF_EDGE:.6e} {vdd})")
        lines.append("xdrv_pump_en PUMP_EN pump_en_src bench_vdd 0 sg13g2_buf_1")
    return lines


def pll_text(behavioural=None):
    """sugel_pll with the named blocks swapped for their behavioural stand-ins."""
    text = (ROOT / "top/sugel_pll.spice").read_text()
    for block, params in (behavioural or {}).items():
        values = " ".join(f"{k}={v:.6g}" for k, v in params.items())
        text, count = re.subn(rf"^(x[^\n]*\s){block}[ \t]*$", rf"\g<1>{block}_behav {values}",
                              text, flags=re.M)
        if count != 1:
            raise BenchError(f"sugel_pll has {count} instances of {block}")
    return text


def loop_deck(point, code, vi_preset, refin_edges, enable_time, tstop, wave_file,
              behavioural=None):
    vdd = point.vdd
    controls = {f"B{4 - k}": bit for k, bit in enumerate(code_bits(code))}
    controls.update({f"PTRIM{4 - k}": bit for k, bit in enumerate(code_bits(TRIM))})
    controls.update({f"ITRIM{4 - k}": bit for k, bit in enumerate(code_bits(TRIM))})
    controls.update(NSEL=int(point.ndiv == 32), PFD_EN=1, VI_SEL1=0, VI_SEL0=0, CALP_UP=0, CALP_DN=0,
                    CALI_UP=0, EN=1)
    fvco = point.ndiv * FREF
    step = 1 / (fvco * STEPS_PER_CYCLE)
    includes = [*point.netlist, str(spice.STDCELLS)]
    includes += [str(ROOT / p) for p in PARENTS if not p.endswith("sugel_pll.spice")]
    includes += [str(ROOT / BEHAVIOURAL[b]) for b in (behavioural or {})]
    pll_file = point.folder / "sugel_pll_bench.spice"
    pll_file.write_text(pll_text(behavioural))
    includes.append(str(pll_file))
    ports = ("vdd 0 REFIN CKP CKN CLK2 FDIV B4 B3 B2 B1 B0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 "
             "ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 NSEL PFD_EN PUMP_EN VI_SEL1 VI_SEL0 CALP_UP CALP_DN "
             "CALI_UP EN")
    lines = [f"sugel loop, {point.corner}, ndiv {point.ndiv}", point.header]
    lines += [f".include {p}" for p in includes]
    lines += [
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        f"vrefin refin_src 0 pwl({reference_pwl(refin_edges, vdd)})",
        f"rrefin refin_src REFIN {REF_IMPEDANCE}",
        *control_lines(controls, vdd, enable_time),
        f"xpll {ports} sugel_pll",
        f"cload_p CKP 0 {LOAD}",
        f"cload_n CKN 0 {LOAD}",
        "xclk2_load clk2_logic CLK2 bench_vdd 0 sg13g2_inv_1",
        "xfdiv_load fdiv_logic FDIV bench_vdd 0 sg13g2_inv_1",
        "ikick xpll.TP xpll.TN pulse(0 200u 10p 20p 20p 60p 1)",
        f".ic v(xpll.VI)={vi_preset:.4f}",
        f".tran {step / 4:.3e} {tstop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        "let vco = v(xpll.TP) - v(xpll.TN)",
        "let idd = -i(vdd)",
        f"wrdata {wave_file} v(xpll.REF) v(FDIV) vco v(xpll.VP) v(xpll.VI) idd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVES = ["ref", "fdiv", "vco", "vp", "vi", "idd"]


def run_waves(point, name, **deck_args):
    wave_file = f"{name}.txt"
    deck = loop_deck(point, wave_file=wave_file, **deck_args)
    spice.run(deck, point.folder, name)
    return measure.read_wrdata(point.folder / wave_file, WAVES)


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, rising=True)


def choose_code(point, folder):
    """Bank code whose tuning range holds the channel best, and the VI that lands on it."""
    target = point.ndiv * FREF
    vdd = point.vdd
    vi_mid, vp_rest = VI_MID_SHARE * vdd, VREF_SHARE * vdd
    includes = [*point.netlist, str(ROOT / "top/vco.spice")]
    cache = {}

    def freq(code, vi):
        key = (code, round(vi, 4))
        if key not in cache:
            cache[key] = vco.tuning_point(point.header, includes, code, vi, vp_rest, vdd,
                                          folder / f"tune_{code}_{len(cache)}", BLOCK_BIAS)
        return cache[key]

    code = CODE_GUESS[point.ndiv]
    f_here = freq(code, vi_mid)
    neighbour = code + 1 if code < 31 else code - 1
    step = abs(freq(neighbour, vi_mid) - f_here) / abs(neighbour - code)
    if step <= 0:
        raise BenchError("bank step is zero")
    for _ in range(4):
        move = int(round((f_here - target) / step))
        if move == 0:
            break
        code = min(31, max(0, code + move))
        f_here = freq(code, vi_mid)
    vi_probe = vi_mid + 0.08
    slope = (freq(code, vi_probe) - f_here) / (vi_probe - vi_mid)
    if slope <= 0:
        raise BenchError(f"VCO frequency does not rise with VI at code {code}")
    vi = vi_mid + (target - f_here) / slope
    lo, hi = VI_LO_SHARE * vdd, VI_HI_SHARE * vdd
    if not lo <= vi <= hi:
        raise BenchError(f"channel {target / 1e9:.3f} GHz needs VI {vi:.3f} V at code {code}, "
                         f"outside {lo:.3f}..{hi:.3f} V")
    return code, vi, slope, f_here, step


def frequency(waves, start, stop):
    vco_edges = measure.crossings(waves["time"], waves["vco"], 0.0, rising=True)
    inside = vco_edges[(vco_edges >= start) & (vco_edges <= stop)]
    if inside.size < 20:
        raise BenchError(f"oscillator: only {inside.size} cycles between {start:.3g} "
                         f"and {stop:.3g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def run_point(point, behavioural=None, log=print):
    folder = point.folder
    folder.mkdir(parents=True, exist_ok=True)
    target = point.ndiv * FREF
    vdd = point.vdd

    if behavioural and "vco" in behavioural:
        code, vi, slope = CODE_GUESS[point.ndiv], VI_MID_SHARE * vdd, behavioural["vco"]["ki"]
    else:
        code, vi, slope, f_mid, step = choose_code(point, folder / "blocks")
        log(f"bank_code = {code}")
        log(f"vco_block_f_mid_ghz = {f_mid / 1e9:.5f}")
        log(f"vco_block_step_mhz = {step / 1e6:.3f}")
        log(f"vco_block_ki_mhz_per_v = {slope / 1e6:.3f}")
    log(f"vi_preset_v = {vi:.4f}")

    currents = pumps.pump_currents(point.header, [*point.netlist], TRIM, TRIM, VREF_SHARE * vdd,
                                   vi, vdd, folder / "blocks" / "pumps")
    for key in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
        log(f"{key}_ua = {currents[key] * 1e6:.3f}")

    # lead-in with the pumps off: free-running frequency and divider phase. The operating
    # point, and with it the divider's starting state, depends on VI, so after a VI
    # correction the pumps-off lead-in runs again and the loop run keeps that VI.
    tstop = LEAD_IN + TREF
    nominal = [1e-9 + k * TREF for k in range(int(tstop / TREF) + 1)]
    for attempt in range(LEAD_IN_RUNS):
        waves = run_waves(point, f"lead_in_{attempt}", code=code, vi_preset=vi,
                          refin_edges=nominal, enable_time=None, tstop=tstop,
                          behavioural=behavioural)
        f_free = frequency(waves, LEAD_IN / 2, tstop)
        error = f_free / target - 1
        log(f"lead_in_{attempt}_freq_error_ppm = {error * 1e6:.1f}")
        if abs(error) <= FREQ_TOLERANCE or attempt == LEAD_IN_RUNS - 1:
            break
        vi += (target - f_free) / slope
    log(f"vi_start_v = {vi:.4f}")
    fdiv_edges = edges(waves, "fdiv", vdd)
    ref_edges = edges(waves, "ref", vdd)
    if fdiv_edges.size < 2:
        raise BenchError(f"divider gave {fdiv_edges.size} edges in the {tstop:.3g} s lead-in")
    refs_late = ref_edges[ref_edges > nominal[1]]
    if refs_late.size == 0:
        raise BenchError("no REF edge after the reference buffer")
    ref_delay = refs_late[0] - max(n for n in nominal if n < refs_late[0])
    log(f"ref_buffer_delay_ps = {ref_delay * 1e12:.2f}")
    last = fdiv_edges[-1]
    period = point.ndiv / f_free

    # reference train: in phase up to the step, then PHASE_STEP ahead of the divider
    j = 1
    while last + j * period <= LEAD_IN + (ALIGNED + 0.5) * TREF:
        j += 1
    anchor = last + j * period
    before = [anchor - k * TREF for k in range(int((anchor - 1e-9) / TREF), 0, -1)]
    after = [anchor - PHASE_STEP + k * TREF for k in range(COUNTED)]
    # One extra, narrow reference pulse between two lead-in edges leaves the tristate PFD
    # idle whatever state the operating point gave it, as it is in a locked loop.
    extra = anchor - (ALIGNED + 2) * TREF + 0.64 * TREF
    pfd_edges = sorted(before + [(extra, 0.2 * TREF)] + after,
                       key=lambda e: e[0] if isinstance(e, tuple) else e)
    refin = [(e[0] - ref_delay, e[1]) if isinstance(e, tuple) else e - ref_delay
             for e in pfd_edges]
    enable = anchor - (ALIGNED + 0.5) * TREF
    tstop = after[-1] + 0.75 * TREF + 0.1e-9
    waves = run_waves(point, "loop", code=code, vi_preset=vi, refin_edges=refin,
                      enable_time=enable, tstop=tstop, behavioural=behavioural)

    time = waves["time"]
    ref_edges = edges(waves, "ref", vdd)
    fdiv_edges = edges(waves, "fdiv", vdd)
    vco_edges = measure.crossings(time, waves["vco"], 0.0, rising=True)
    counted = ref_edges[ref_edges > anchor - PHASE_STEP - TREF / 4]
    aligned = ref_edges[(ref_edges > enable) & (ref_edges < anchor - PHASE_STEP - TREF / 4)]
    cycles = measure.loop_cycles(counted, fdiv_edges, vco_edges, time, waves["vp"],
                                 waves["vi"], point.ndiv, TREF, COUNTED)
    for k, ref in enumerate(aligned, 1):
        inside = fdiv_edges[np.abs(fdiv_edges - ref) < TREF / 2]
        if inside.size == 1:
            log(f"aligned{k}_phase_error_ps = {(inside[0] - ref) * 1e12:.2f}")
    for k, c in enumerate(cycles, 1):
        log(f"cycle{k}_fdiv_edges = {c.fdiv_edges}")
        log(f"cycle{k}_vco_cycles = {c.vco_cycles}")
        if c.fdiv_edges == 1:
            log(f"cycle{k}_phase_error_ps = {c.phase_error * 1e12:.3f}")
            log(f"cycle{k}_vp_step_mv = {c.vp_step * 1e3:.4f}")
        log(f"cycle{k}_vi_step_mv = {c.vi_step * 1e3:.4f}")
    start, stop = counted[0] - TREF / 2, counted[COUNTED - 1] + TREF / 2
    power = measure.average_power(time, waves["idd"], vdd, start, stop)
    good = sum(c.good for c in cycles)
    log(f"power_mw = {power * 1e3:.3f}")
    log(f"tr_good_cycles = {good}")
    return good, power, cycles
