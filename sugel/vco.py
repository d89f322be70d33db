"""The oscillator in bench decks: tuning points, fresh starts at set levels, and the tank on
the real pumps and filter."""

from dataclasses import dataclass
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

# bias from the bias cell
CELL_BIAS = """\
xbias vdd 0 vdd iref_vco iref_cml bias_bm
cw_iref_cml iref_cml 0 30f
"""

CONTROL_PORTS = ("up", "upb", "dn", "dnb", "pump_en", "calp_up", "calp_dn", "cali_up",
                 "vi_sel1", "vi_sel0")
IDLE = dict(up=0, upb=1, dn=0, dnb=1, pump_en=1, calp_up=0, calp_dn=0, cali_up=0,
            vi_sel1=1, vi_sel0=0)
TRIM = 14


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


def preset_lines(preset):
    """The amplitude loop's .ic lines, none without a preset."""
    return [] if preset is None else preset.lines()


def bank_sources(code, vdd):
    if not 0 <= code <= 31:
        raise ValueError(f"bank code {code} outside 0..31")
    # through 1 kohm, as the loop bench drives its static controls: the switch gates are
    # not stiff, and direct drive reads about 900 ppm off the loop's frequency
    lines = []
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"vb{bit} b{bit}_src 0 {vdd if code >> bit & 1 else 0.0}")
        lines.append(f"rb{bit} b{bit}_src b{bit} 1k")
    return lines


def oscillator_lines(core="vdd", buffer="vdd", div_buffer="vdd", has_div_buf=True):
    """The oscillator with the output buffer into the clock tree and the divider buffer into
    the first divider cell."""
    lines = [
        "* oscillator",
        f"xvco {core} 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "",
        "* output buffer into the clock tree",
        f"xobuf {buffer} 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "",
    ]
    if has_div_buf:
        return lines + [
            "* divider buffer into the first divider cell",
            f"xdbuf {div_buffer} 0 tp tn dckp dckn iref_cml div_buf",
            "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
            "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        ]
    # Without div_buf, a second output buffer stands in for its tank load.
    return lines + [
        "* stand-in for the divider buffer",
        f"xdbuf {div_buffer} 0 tp tn dckp dckn iref_cml cml_buf",
        "xldp dckp 0 cap_cmim w=8.165u l=8.165u",
        "xldn dckn 0 cap_cmim w=8.165u l=8.165u",
    ]


def filter_lines(controls, vdd, trim=TRIM):
    """Bias cell, pumps and loop filter with the logic's controls and trims from sources."""
    lines = ["* controls and trims"]
    for name in CONTROL_PORTS:
        lines.append(f"v{name} {name}_src 0 {controls[name] * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [f"vt{name}{b} {name}{b} 0 {(trim >> b & 1) * vdd}"
              for name in ("ptrim", "itrim") for b in range(5)]
    return lines + [
        "",
        "* loop filter side",
        "xbias vdd 0 vdd iref_vco iref_cml bias_bm",
        "xpumps vdd 0 vdd up upb dn dnb vp vi ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
    ]


# tuning points: one code, VI and VP from ideal bias, the period over many cycles

def _cycles(tstop_ns):
    return int((tstop_ns - START_NS - 0.5) * MIN_FREQ_GHZ)


def tuning_deck(header, includes, code, vi, vp, vdd, bias_lines=None, tstop_ns=12.0,
                preset=None):
    """Deck that runs the oscillator at one bank code, VI and VP and prints its figures.

    The tank carries div_buf and cml_buf, each into its load, and the period is
    averaged over every cycle after START_NS. A preset holds the amplitude loop's nodes
    in the operating point.
    """
    bank = bank_sources(code, vdd)
    cycles = _cycles(tstop_ns)
    if cycles < 10:
        raise ValueError(f"tstop_ns {tstop_ns} leaves too few cycles")
    paths, has_div_buf = _include_list(includes)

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
        *bank,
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
        *oscillator_lines("vdd_core", "vdd_buf", "vdd_dbuf", has_div_buf),
    ]

    window = f"from={START_NS + 2}n to={tstop_ns}n"
    middle = (START_NS + 2 + tstop_ns) / 2
    lines += [
        "",
        "* start-up kick",
        "ikick tp tn pulse(0 200u 10p 20p 20p 60p 1)",
        *preset_lines(preset),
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
                   tstop_ns=12.0, preset=None):
    """Figures of one tuning point: freq (Hz), amplitude (V, differential peak),
    amplitude_drift, core_ma, buffer_ma, div_buffer_ma, tank_cm and ck_swing
    (V, single-ended). Raise SimulationError unless the tank runs steadily."""
    deck = tuning_deck(header, includes, code, vi, vp, vdd, bias_lines, tstop_ns, preset)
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


def tuning_point(header, includes, code, vi, vp, vdd, folder, bias_lines=None, preset=None):
    """Oscillation frequency in Hz at one bank code, VI and VP."""
    return tuning_figures(header, includes, code, vi, vp, vdd, folder, bias_lines,
                          preset=preset)["freq"]


# fresh starts: every level of a run starts the tank again from its operating point

STEPS_PER_CYCLE = 200
FREQ_CEILING = 7.6e9
FREQ_FLOOR = 5.0e9
CODE_STEP = 0.012  # largest step between codes, share of the frequency
STEP_MARGIN = 0.01
KICK = 6.5e-3
KICK_TIMES_PS = (10, 20, 60, 20)
WINDOW_NS = 0.35
WINDOW_PERIODS = 3.0

# The amplitude settles with a time constant near 0.4 ns and moves the frequency by about
# 60 ppm per 0.1 %, so a start counts only when its first cycle lands within KICK_TOLERANCE
# of the window's amplitude.
KICK_TOLERANCE = 0.008
SHARED_KICK_TOLERANCE = 0.015
KICK_GAIN = 1.6
MAX_FREQ_DRIFT = 100e-6
RETRIES = 4


@dataclass
class Level:
    """One start: VI and VP (V), the highest and lowest frequency expected (Hz), which set the
    step and the window, the kick (A) and, on the pumps, the calibration legs' states."""
    vi: float
    vp: float
    freq: float = FREQ_CEILING
    kick: float = KICK
    legs: tuple = ()
    slowest: float = FREQ_FLOOR


def kick_end():
    return sum(KICK_TIMES_PS) * 1e-12


def kick_pulse(kick):
    delay, rise, width, fall = (t * 1e-12 for t in KICK_TIMES_PS)
    return f"0 {kick:.6g} {delay:.4g} {rise:.4g} {fall:.4g} {width:.4g} 1"


def step(freq):
    """Largest simulator step (s) that gives STEPS_PER_CYCLE at freq raised by STEP_MARGIN."""
    return 1 / (STEPS_PER_CYCLE * freq * (1 + STEP_MARGIN))


def window(slowest):
    """Measurement window (s) of a start, WINDOW_PERIODS periods from WINDOW_NS on. It holds
    two whole cycles or more while the tank runs at slowest or faster."""
    start = WINDOW_NS * 1e-9
    return start, start + WINDOW_PERIODS / slowest


def control_lines(vi, vp, filter_like=False):
    if filter_like:
        # the loop filter's impedances, which no level change settles through in one run
        return [
            f"vvi vi_src 0 {vi:.6g}",
            "xri vi_src vi 0 rppd w=10u l=1u",
            "xci vi 0 cap_cmim w=57.7u l=57.7u",
            f"vvp vp_src 0 {vp:.6g}",
            "xrp vp_src vp 0 rppd w=1u l=38.7u",
            "xcp vp 0 cap_cmim w=21u l=21u",
        ]
    return [
        f"vvi vi_src 0 {vi:.6g}",
        "xri vi_src vi 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
        "xci vi 0 cap_cmim w=26u l=26u",
        f"vvp vp_src 0 {vp:.6g}",
        "xrp vp_src vp 0 rppd w=10u l=1u $ 30 ohm, settles in 0.3 ns",
        "xcp vp 0 cap_cmim w=26u l=26u",
    ]


def start_commands(levels, vdd, calibration=False):
    """One transient a level, each from its own operating point, into start{k}.txt."""
    commands = []
    for k, level in enumerate(levels):
        if calibration:
            commands += [f"alter v{port} dc = {on * vdd:.6g}" for port, on in level.legs]
        else:
            commands += [f"alter vvi dc = {level.vi:.6g}", f"alter vvp dc = {level.vp:.6g}"]
        h = step(level.freq)
        commands += [
            f"alter @ikick[pulse] = [ {kick_pulse(level.kick)} ]",
            f"tran {h / 2:.4e} {window(level.slowest)[1] + 10e-12:.4e} 0 {h:.4e}",
            "let vd = v(tp) - v(tn)",
            f"wrdata start{k}.txt vd v(vi) v(vp)",
            "destroy all",
        ]
    return commands


def start_deck(header, includes, code, levels, vdd, temp=None, filter_like=False, preset=None):
    """The tank at one bank code, started afresh at every level, the amplitude loop's nodes
    held at the preset in each operating point."""
    bank = bank_sources(code, vdd)
    if not levels:
        raise ValueError("one level or more")
    paths, has_div_buf = _include_list(includes)
    if not has_div_buf:
        raise ValueError("the starts need div_buf as the tank's divider load")
    lines = [f"* oscillator starts, code {code}, {len(levels)} levels", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in paths]
    lines += [".option method=trap klu", "", f"vdd vdd 0 {vdd}", "", "* bank code", *bank, "",
              "* control levels", *control_lines(levels[0].vi, levels[0].vp, filter_like), "",
              CELL_BIAS, *oscillator_lines(), "", "* start-up kick",
              f"ikick tp tn pulse({kick_pulse(levels[0].kick)})", *preset_lines(preset), "",
              ".control", *start_commands(levels, vdd), ".endc", ".end", ""]
    return "\n".join(lines)


def calibration_deck(header, includes, code, levels, vdd, temp=None, preset=None):
    """The tank on the real pumps and filter with the PFD held (UP and DN low), PUMP_EN high
    and VI on VI_MID; each level names the calibration leg that is on."""
    bank = bank_sources(code, vdd)
    legs = [dict(level.legs) for level in levels]
    if not levels or any(set(leg) != {"calp_up", "calp_dn"} or sum(leg.values()) > 1
                         for leg in legs):
        raise ValueError("every level sets calp_up and calp_dn, at most one of them on")
    controls = dict(IDLE, **legs[0])
    lines = [f"* oscillator on the pumps and filter, code {code}", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in includes]
    # KLU warns of a singular matrix in this deck's operating point at slow, and the warning can
    # come out joined to another line that the run check then reads as a failure
    lines += [".option method=trap", f"vdd vdd 0 {vdd}", "", *filter_lines(controls, vdd), "",
              "* bank code", *bank, "cw_iref_cml iref_cml 0 30f", "", *oscillator_lines(), "",
              "* start-up kick", f"ikick tp tn pulse({kick_pulse(levels[0].kick)})",
              *preset_lines(preset), "",
              ".control", *start_commands(levels, vdd, calibration=True), ".endc", ".end", ""]
    return "\n".join(lines)


def level_problem(figures, kick_tolerance=KICK_TOLERANCE):
    if figures["amplitude"] < MIN_AMPLITUDE:
        return "tank does not oscillate"
    if figures["steps"] < STEPS_PER_CYCLE:
        return f"only {figures['steps']:.0f} steps a cycle"
    if abs(figures["first_amplitude"] / figures["amplitude"] - 1) > kick_tolerance:
        return (f"kick missed the orbit (first cycle {figures['first_amplitude']:.4f} V "
                f"against {figures['amplitude']:.4f} V)")
    if abs(figures["drift"]) > MAX_FREQ_DRIFT:
        return f"frequency still moving ({figures['drift'] * 1e6:+.0f} ppm)"
    return None


def start_figures(path, level):
    """Figures of one start: freq (Hz), amplitude and first_amplitude (V, differential peak,
    in the window and in the first cycle after the kick), drift, steps, vi and vp (V, means
    over the window) and the kick (A)."""
    waves = measure.read_wrdata(path, ["vd", "vi", "vp"])
    start, stop = window(level.slowest)
    figures = measure.oscillation(waves["time"], waves["vd"], start, stop)
    first = kick_end()
    figures["first_amplitude"] = measure.peak_amplitude(waves["time"], waves["vd"], first,
                                                        first + 1 / figures["freq"])
    figures["vi"] = measure.window_mean(waves["time"], waves["vi"], start, stop)
    figures["vp"] = measure.window_mean(waves["time"], waves["vp"], start, stop)
    figures["kick"] = level.kick
    return figures


def orbit(figures):
    """Frequency of a start and the kick that would have landed it on its amplitude."""
    # The window still carries a fifth of the first cycle's error, and the first cycle grows
    # as the kick to the power 0.8, so the kick moves by 1.6 times the error seen.
    return figures["freq"], figures["kick"] * (figures["amplitude"]
                                               / figures["first_amplitude"]) ** KICK_GAIN


def retry(level, tries):
    """The level again after the starts in tries missed: the step follows the fastest tank
    seen, and the kick comes from the last two tries' misses where there are two."""
    last = tries[-1]
    kick = orbit(last)[1]
    if len(tries) > 1:
        before = tries[-2]
        miss, earlier = (t["first_amplitude"] - t["amplitude"] for t in (last, before))
        if miss != earlier and last["kick"] != before["kick"]:
            kick = last["kick"] - miss * (last["kick"] - before["kick"]) / (miss - earlier)
    freq = max(level.freq, *(t["freq"] for t in tries))
    slowest = min(level.slowest, *(t["freq"] for t in tries)) * (1 - STEP_MARGIN)
    return Level(level.vi, level.vp, freq, kick, level.legs, slowest)


def share(levels):
    """The levels with one kick, their mean, and one step and window that suit them all."""
    kick = sum(level.kick for level in levels) / len(levels)
    freq = max(level.freq for level in levels)
    slowest = min(level.slowest for level in levels)
    return [Level(level.vi, level.vp, freq, kick, level.legs, slowest) for level in levels]


class Oscillator:
    """Starts of the tank at one supply and temperature. Every start's frequency, amplitude
    and kick are kept, so that a later start near it gets the step and the kick that land it
    on its orbit; a start that misses runs again with what it measured. A reference tank at
    another supply or temperature lends its table's shape, and a preset holds the amplitude
    loop in every start."""

    def __init__(self, header, includes, vdd, folder, temp=None, reference=None, preset=None):
        self.header = header
        self.preset = preset
        self.reference = reference
        self.includes = list(includes)
        self.vdd = vdd
        self.temp = temp
        self.folder = Path(folder)
        self.known = []
        self.starts = 0

    def nearest(self, code, vi, vp):
        """Frequency and orbit kick of the nearest code run so far, taken between its two VI
        levels on either side of vi where it has them, with that code and the VI and VP they
        hold for."""
        # the code itself first, then distance in codes, 0.1 V of VI and 0.4 V of VP alike
        near = min(self.known, key=lambda k: (k[0] != code, abs(k[0] - code)
                                              + abs(k[1] - vi) / 0.1 + abs(k[2] - vp) / 0.4))
        same = [k for k in self.known if k[0] == near[0] and abs(k[2] - vp) < 0.05]
        below = [k for k in same if k[1] <= vi]
        above = [k for k in same if k[1] > vi]
        if not (below and above):
            return (*orbit(near[3]), near[0], near[1], near[2])
        low = max(below, key=lambda k: k[1])
        high = min(above, key=lambda k: k[1])
        share = (vi - low[1]) / (high[1] - low[1])
        freq, kick = (a + share * (b - a) for a, b in zip(orbit(low[3]), orbit(high[3])))
        return freq, kick, near[0], vi, vp

    def guess(self, code, vi, vp):
        """Level for a start from the nearest starts so far. With a reference tank, the
        reference's value at this level is scaled by the ratio between here and there at
        the nearest point run here."""
        if self.reference is not None and self.reference.known:
            scale = self.reference.vdd / self.vdd
            freq, kick = self.reference.nearest(code, vi * scale, vp * scale)[:2]
            if self.known:
                here_freq, here_kick, near, near_vi, near_vp = self.nearest(code, vi, vp)
                there_freq, there_kick = self.reference.nearest(near, near_vi * scale,
                                                                near_vp * scale)[:2]
                freq *= here_freq / there_freq
                kick *= here_kick / there_kick
            return Level(vi, vp, freq, kick, slowest=freq * (1 - STEP_MARGIN))
        if not self.known:
            return Level(vi, vp)
        freq, kick, near = self.nearest(code, vi, vp)[:3]
        faster = 1 + CODE_STEP * max(0, near - code)
        slower = (1 - CODE_STEP * max(0, code - near)) * (1 - STEP_MARGIN)
        return Level(vi, vp, freq * faster, kick, slowest=freq * slower)

    def run(self, code, levels, name, filter_like=False, shared=False):
        """Figures of every (vi, vp) level at one bank code, each from a start of its own.
        With shared, every start takes the same kick, step and window, so that the levels'
        difference is free of what the starts leave unsettled."""
        planned = [self.guess(code, vi, vp) for vi, vp in levels]
        if shared:
            planned = share(planned)

        def deck(levels):
            return start_deck(self.header, self.includes, code, levels, self.vdd, self.temp,
                              filter_like, self.preset)

        return self._finish(code, planned, deck, name, shared)

    def calibration(self, code, legs, vi, vp, name):
        """Figures with each calibration leg of legs on in turn, on the pumps and filter, from
        starts that share their kick; vi and vp are where the tank is expected."""
        planned = []
        for leg in legs:
            level = self.guess(code, vi, vp)
            level.legs = tuple((port, int(port == leg)) for port in ("calp_up", "calp_dn"))
            planned.append(level)

        def deck(levels):
            return calibration_deck(self.header, self.includes, code, levels, self.vdd,
                                    self.temp, self.preset)

        return self._finish(code, share(planned), deck, name, shared=True)

    def _finish(self, code, planned, deck, name, shared):
        """Run the planned starts, and again those that missed; shared starts run again
        together."""
        groups = [planned] if shared else [[level] for level in planned]
        tolerance = SHARED_KICK_TOLERANCE if shared else KICK_TOLERANCE
        tries = [[] for _ in planned]
        folder = self.folder / name
        spice.run(deck(planned), folder, "starts")
        self.starts += len(planned)
        for k, level in enumerate(planned):
            tries[k].append(start_figures(folder / f"start{k}.txt", level))
        results = [None] * len(planned)
        first = 0
        for group in groups:
            members = range(first, first + len(group))
            first += len(group)
            for attempt in range(RETRIES + 1):
                problems = [level_problem(tries[k][-1], tolerance) for k in members]
                if not any(problems) or "tank does not oscillate" in problems:
                    break
                if attempt == RETRIES:
                    break
                again = [retry(planned[k], tries[k]) for k in members]
                if shared:
                    again = share(again)
                where = folder / f"level{members[0]}_{attempt}"
                spice.run(deck(again), where, "starts")
                self.starts += len(again)
                for j, (k, level) in enumerate(zip(members, again)):
                    planned[k] = level
                    tries[k].append(start_figures(where / f"start{j}.txt", level))
            for k in members:
                figures = tries[k][-1]
                problem = level_problem(figures, tolerance)
                if problem:
                    raise SimulationError(f"{folder}: {problem} at level {k}")
                self.known.append((code, figures["vi"], figures["vp"], figures))
                results[k] = figures
        return results


# start-up: the bias cell's enable rising with the amplitude loop in its reset state

ENABLE_NS = 1.0
ENABLE_RISE_NS = 0.1
# A transient carries no device noise, so a white current across the tank at about the
# thermal noise of its parallel resistance (400 ohm) stands in for it and starts the tank.
NOISE_DENSITY = 7e-12
NOISE_SAMPLE_PS = 40.0
# the starts are read for peaks, not the frequency, so 50 steps a cycle do: a sampled peak
# falls short of the true one by at most 0.2 %
STARTUP_STEPS_PER_CYCLE = 50
STRESS_DEVICES = {
    "core": ["xvco.xcore.xma", "xvco.xcore.xmb"],
    "var_i": ["xvco.xvar.xmip", "xvco.xvar.xmin"],
    "var_p": ["xvco.xvar.xmpp", "xvco.xvar.xmpn"],
    "bank": [f"xvco.xbank.x{bit}.{device}" for bit in range(5)
             for device in ("xms", "xmda", "xmdb")],
    "div_buf": ["xdbuf.xmp", "xdbuf.xmn"],
    "cml_buf": ["xobuf.xmp", "xobuf.xmn"],
    "detector": ["xvco.xamp.xmd_p", "xvco.xamp.xmd_n"],
}
CTRL = "xvco.xamp.ctrl"
PK = "xvco.xamp.pk"


def instances(texts):
    """Ports and instances of every subcircuit in the texts, the top level under None. An
    instance maps to its nodes and its cell."""
    found = {None: ([], {})}
    scope = None
    for text in texts:
        for card in spice.cards(text):
            words = card.split()
            if words[0] == ".subckt":
                scope = words[1]
                found[scope] = ([w for w in words[2:] if "=" not in w], {})
            elif words[0] == ".ends":
                scope = None
            elif words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                found[scope][1][words[0]] = (nodes[:-1], nodes[-1])
    return found


def device_terminals(found, path):
    """Drain, gate, source and bulk nets of the device at an instance path such as
    xvco.xcore.xma, named as ngspice names them."""
    names = path.lower().split(".")
    scope, ports, prefix = None, {}, ""
    for depth, name in enumerate(names):
        inside = found[scope][1]
        if name not in inside:
            raise SimulationError(f"no instance {name} in {scope or 'the deck'} ({path})")
        nodes, cell = inside[name]
        nets = [node if node == "0" else ports.get(node, prefix + node) for node in nodes]
        if depth == len(names) - 1:
            if cell in found:
                raise SimulationError(f"{path} is a {cell}, not a device")
            if len(nets) != 4:
                raise SimulationError(f"{path} has {len(nets)} terminals, not 4")
            return nets
        if cell not in found:
            raise SimulationError(f"no subcircuit {cell} for {path}")
        if len(found[cell][0]) != len(nets):
            raise SimulationError(f"{path}: {len(nets)} nodes for the {len(found[cell][0])} "
                                  f"ports of {cell}")
        scope, ports, prefix = cell, dict(zip(found[cell][0], nets)), prefix + name + "."


def enable_lines(vdd):
    return [
        "* bias cell enabled after a rest",
        f"ven en 0 pwl(0 0 {ENABLE_NS:g}n 0 {ENABLE_NS + ENABLE_RISE_NS:g}n {vdd})",
        "xbias vdd 0 en iref_vco iref_cml bias_bm",
        "cw_iref_cml iref_cml 0 30f",
    ]


def tank_circuit(header, includes, code, level, vdd, temp=None, enable=False):
    """The tank at one bank code and level without a kick, with the bias on from the start
    or, with enable, off until ENABLE_NS."""
    bank = bank_sources(code, vdd)
    paths, has_div_buf = _include_list(includes)
    if not has_div_buf:
        raise ValueError("the tank needs div_buf as its divider load")
    lines = [f"* oscillator from rest, code {code}", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in paths]
    bias = enable_lines(vdd) if enable else [CELL_BIAS]
    lines += [".option method=trap klu", "", f"vdd vdd 0 {vdd}", "", "* bank code", *bank, "",
              "* control levels", *control_lines(level.vi, level.vp), "", *bias,
              *oscillator_lines()]
    return lines, paths


def stress_terminals(lines, paths):
    """Every stress device's terminals and the nets that they need."""
    found = instances([*(Path(p).read_text() for p in paths), "\n".join(lines)])
    terminals = {group: {path: device_terminals(found, path) for path in devices}
                 for group, devices in STRESS_DEVICES.items()}
    nets = {net for group in terminals.values() for four in group.values() for net in four}
    return terminals, sorted(nets - {"0"})


def record_lines(nets, stop_ns, steps_per_cycle, name):
    """One transient at steps_per_cycle of the fastest tank, saving only nets."""
    h = 1 / (steps_per_cycle * FREQ_CEILING)
    return [".control",
            "save " + " ".join(nets),
            f"tran {h / 2:.4e} {stop_ns * 1e-9:.4e} 0 {h:.4e}",
            f"wrdata {name} {' '.join(f'v({net})' for net in nets)}",
            ".endc", ".end", ""]


def startup_deck(header, includes, code, level, vdd, stop_ns, temp=None, stress=True):
    """The tank from rest as the bias cell's enable rises, with the amplitude loop starting
    from its reset; the deck, the nets it records and, with stress, each stress device's
    terminals."""
    lines, paths = tank_circuit(header, includes, code, level, vdd, temp, enable=True)
    rms = NOISE_DENSITY / (2 * NOISE_SAMPLE_PS * 1e-12) ** 0.5
    lines += ["", "* tank noise", f"inoise tp tn dc 0 trnoise({rms:.4g} {NOISE_SAMPLE_PS:g}p 0 0)"]
    terminals, nets = stress_terminals(lines, paths) if stress else ({}, [])
    first = ["tp", "tn", CTRL, PK]
    nets = [*first, *(net for net in nets if net not in first)]
    lines += ["", *record_lines(nets, stop_ns, STARTUP_STEPS_PER_CYCLE, "startup.txt")]
    return "\n".join(lines), nets, terminals


def group_stress(waves, terminals, inside=slice(None)):
    """Worst stress of each device group over the records, or a part of them."""
    waves = dict(waves, **{"0": 0.0})
    return {group: measure.worst_stress(
                measure.terminal_stress(*(waves[net] if net == "0" else waves[net][inside]
                                          for net in four))
                for four in devices.values())
            for group, devices in terminals.items()}
