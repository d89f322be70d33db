"""Divider over the oscillator's range: the real tank at its slowest and fastest setting."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sugel import measure, spice
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["top/vco.spice", "top/divider.spice"]

# ladder taps as shares of VDD
VREF_SHARE = 0.6
VI_LO_SHARE = 0.263
VI_HI_SHARE = 0.746

# slowest and fastest oscillator setting, and bounds on the frequency of each
ENDS = {"lo": dict(code=31, vi_share=VI_LO_SHARE, f_min=5.2e9, f_max=6.2e9),
        "hi": dict(code=0, vi_share=VI_HI_SHARE, f_min=6.8e9, f_max=7.8e9)}
CHANNELS = (31, 32)

STEPS_PER_CYCLE = 50
SETTLE = 2.5e-9
SETTLED_SHARE = 0.9
JUDGED = 4
# The divider starts from its operating point in no particular state, and at slow it took
# two periods to settle into division by 32.
LEAD_PERIODS = 2
# two of the four cases at once, to stay well inside a run's time limit
PARALLEL = 2

BIAS = """xbias vdd 0 vdd iref_cp iref_vco iref_cml bias_bm
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_iref_cml iref_cml 0 30f
"""

# FDIV drives the PFD's input inverter and the clock pin of the counter's first flop
FDIV_LOAD = """cw_fdiv fdiv 0 6f
xmnf fdivn fdiv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpf fdivn fdiv bench_vdd bench_vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xcount count_clk fdiv bench_vdd 0 sg13g2_inv_1
"""


def run_span(ndiv, f_min):
    """Simulated time: tank start-up, lead periods and the judged ones at the lowest frequency."""
    return SETTLE + (LEAD_PERIODS + JUDGED + 1.2) * ndiv / f_min


def divider_deck(header, includes, code, vi, ndiv, vdd, max_step, tstop, wave_file):
    if not 0 <= code <= 31:
        raise BenchError(f"bank code {code} outside 0..31")
    if ndiv not in CHANNELS:
        raise BenchError(f"ndiv {ndiv} is not a channel")
    bits = [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]
    lines = [f"* divider on the oscillator, code {code}, vi {vi:.4f}, ndiv {ndiv}", header]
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
        "* static controls, the logic's drive as 2 kohm",
        f"vhi bench_hi 0 {vdd}",
        "vlo bench_lo 0 0",
    ]
    levels = dict(zip(("b4", "b3", "b2", "b1", "b0"), bits), nsel=int(ndiv == 32))
    for name, bit in levels.items():
        lines.append(f"xdrv_{name} {'bench_hi' if bit else 'bench_lo'} {name} 0 rppd w=0.5u l=3.85u")
    lines += [
        "",
        "* ladder taps through filter-like impedances",
        f"vvi vi_src 0 {vi:.4f}",
        "xri vi_src vi 0 rppd w=1u l=3.85u",
        "xci vi 0 cap_cmim w=57.7u l=57.7u",
        f"vvp vp_src 0 {VREF_SHARE * vdd:.4f}",
        "xrp vp_src vp 0 rppd w=0.5u l=19.2u",
        "xcp vp 0 cap_cmim w=21.6u l=21.6u",
        "",
        "* oscillator with its output buffer into the clock tree",
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "",
        "* divider",
        "xdbuf vdd_div 0 tp tn dckp dckn iref_cml div_buf",
        "xdiv vdd_div 0 dckp dckn nsel fdiv iref_cml divider",
        FDIV_LOAD,
        "* start-up kick",
        "* The tank at code 31 and VI_LO grows by only 2.4 times a nanosecond at slow, so the",
        "* kick is 2 ma to start it near 0.2 v and leave it settled within 2 ns.",
        "ikick tp tn pulse(0 2m 10p 20p 20p 60p 1)",
        "",
        ".control",
        f"tran {max_step / 4:.3e} {tstop:.4e} 0 {max_step:.3e}",
        "let vco = v(tp) - v(tn)",
        "let idiv = -i(vdiv)",
        f"wrdata {wave_file} vco v(fdiv) idiv",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_case(header, netlist, end, ndiv, vdd, folder, log=print):
    setting = ENDS[end]
    name = f"{end}{ndiv}"
    vi = setting["vi_share"] * vdd
    max_step = 1 / (setting["f_max"] * STEPS_PER_CYCLE)
    tstop = run_span(ndiv, setting["f_min"])
    includes = [*netlist, str(spice.STDCELLS)] + [str(ROOT / p) for p in PARENTS]
    wave_file = f"{name}.txt"
    deck = divider_deck(header, includes, setting["code"], vi, ndiv, vdd, max_step, tstop,
                        wave_file)
    spice.run(deck, folder / name, name)
    waves = measure.read_wrdata(folder / name / wave_file, ["vco", "fdiv", "idiv"])

    time = waves["time"]
    vco_edges = measure.crossings(time, waves["vco"], 0.0, rising=True)
    fdiv_edges = measure.crossings(time, waves["fdiv"], vdd / 2, rising=True)
    settled, amplitude = measure.settle_time(time, waves["vco"], SETTLED_SHARE)
    late = vco_edges[vco_edges > settled]
    freq = (late.size - 1) / (late[-1] - late[0])

    # the run's span and step were set from the bounds, so a frequency outside them voids it
    if freq < setting["f_min"]:
        raise BenchError(f"{name}: oscillator at {freq / 1e9:.3f} GHz, below the "
                         f"{setting['f_min'] / 1e9:.2f} GHz that the run's span allows for")
    if freq * max_step > 1 / STEPS_PER_CYCLE:
        raise BenchError(f"{name}: {1 / (freq * max_step):.1f} steps a cycle at "
                         f"{freq / 1e9:.3f} GHz, under {STEPS_PER_CYCLE}")
    if settled + (LEAD_PERIODS + JUDGED + 1) * ndiv / freq > time[-1]:
        raise BenchError(f"{name}: tank settled at {settled * 1e9:.2f} ns, too late for "
                         f"{LEAD_PERIODS + JUDGED} divider periods before {time[-1] * 1e9:.2f} ns")

    counts = measure.division_counts(fdiv_edges, vco_edges, settled, LEAD_PERIODS, JUDGED)
    bad = measure.bad_periods(counts, ndiv, JUDGED)
    log(f"{name}_freq_ghz = {freq / 1e9:.4f}")
    log(f"{name}_amplitude_v = {amplitude:.3f}")
    log(f"{name}_settled_ns = {settled * 1e9:.3f}")
    for k, count in enumerate(counts, 1):
        log(f"{name}_period{k}_cycles = {count}")
    if counts:
        opened = fdiv_edges[fdiv_edges > settled][LEAD_PERIODS:LEAD_PERIODS + len(counts) + 1]
        current = measure.window_mean(time, waves["idiv"], opened[0], opened[-1])
        log(f"{name}_divider_ma = {current * 1e3:.3f}")
    log(f"{name}_bad_periods = {bad}")
    return bad, freq


def run_point(point, log=print):
    folder = point.folder
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(end, ndiv) for end in ENDS for ndiv in CHANNELS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda case: run_case(point.header, point.netlist, *case,
                                                      point.vdd, folder, log), cases))
    total = sum(bad for bad, _ in results)
    log(f"bad_periods = {total}")
    return total
