import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sugel import amp, blocks, measure, model, settle, spice
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
FREF = 200e6
TREF = 1 / FREF
PHASE_STEP = 150e-12
COUNTED = 10
STEPS_PER_CYCLE = 51
# trtol and reltol at twice their defaults take 18 % of the iterations off the loop run and
# moved no per-cycle figure by more than 0.25 ps or 0.2 % (typical, N = 32). With KLU the
# whole-loop deck on the cells of eabf95d stopped with a time step too small in the lead-in at
# slow and typical (2.7 to 3.5 ns, on bias, divider and reference nodes), so it runs without.
OPTIONS = "method=trap trtol=15 reltol=2e-3"
REF_EDGE = 100e-12
REF_IMPEDANCE = 100.0
# Through a source resistance the bank switches' gates follow the tank, which moves it by
# some 1200 ppm, so the tank runs and the loop drive the controls alike.
CONTROL_IMPEDANCE = 1e3
LOAD = 100e-15
CML_SWING = 0.45
TRIM = 14
PARENTS = ["top/vco.spice", "top/divider.spice"]
PLL = ROOT / "top" / "sugel_pll.spice"
AMP = "xpll.xvco.xamp"

# blocks whose supply the loop run reads on a probe of its own, and how far the sum of
# their powers may lie from the supply's
BLOCKS = ("refbuf", "pfd", "pumps", "lpf", "bias_bm", "vco", "div_buf", "cml_buf", "divider")
POWER_TOLERANCE = 1e-3

# lead-in: the run stops at LEAD_IN, the reference is placed on the divider's edges and the
# run resumes; the frequency is taken from FREQ_FROM on, once the tank has its amplitude.
# The lead-in holds a whole divider period after the tank's start and the divider's first
# count, so that it always holds a rising FDIV edge.
LEAD_IN = 8.0e-9
FREQ_FROM = 1.5e-9
GUARD = 0.3e-9
VP_LEAD = blocks.VP_LEAD
VP_SETTLE = blocks.VP_SETTLE
PLACEMENT_TOLERANCE = 20e-12
RECORD_TOLERANCE = 0.1e-12
KICK = 6e-3

# VREF as a share of VDD, and VI near the middle of its window (VI_MID at -40 C)
VREF_SHARE = 0.6
VI_MID_SHARE = 0.505

# the block runs take their bias from bias_bm, as the loop does
BLOCK_BIAS = """xbias vdd 0 vdd iref_vco iref_cml bias_bm
"""
MIN_AMPLITUDE = 0.2
MAX_DRIFT = 300e-6

PORTS = ("vdd 0 REFIN CKP CKN CLK2 FDIV B4 B3 B2 B1 B0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 "
         "ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 NSEL PFD_EN PUMP_EN VI_SEL1 VI_SEL0 CALP_UP "
         "CALP_DN CALI_UP EN")
WAVES = ["ref", "fdiv", "vco", "vp", "vi", "ctrl", "idd", *(f"idd_{block}" for block in BLOCKS)]
PROBES = (f"v(xpll.REF) v(FDIV) vco v(xpll.VP) v(xpll.VI) v({AMP}.ctrl) idd "
          + " ".join(f"idd_{block}" for block in BLOCKS))
SAVED = (f"v(xpll.REF) v(FDIV) v(xpll.TP) v(xpll.TN) v(xpll.VP) v(xpll.VI) v({AMP}.ctrl) i(vdd) "
         + " ".join(f"i(vdd_{block})" for block in BLOCKS))
CURRENTS = ["let vco = v(xpll.TP) - v(xpll.TN)", "let idd = -i(vdd)",
            *(f"let idd_{block} = i(vdd_{block})" for block in BLOCKS)]


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} outside 0..31")
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def bus(name, code):
    return {f"{name}{4 - k}": bit for k, bit in enumerate(code_bits(code))}


def time_step(ndiv):
    return 1 / (ndiv * FREF * STEPS_PER_CYCLE)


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


def enable_pwl(time, vdd, edge=REF_EDGE):
    if time is None:
        return "0 0"
    return f"0 0 {time - edge / 2:.6e} 0 {time + edge / 2:.6e} {vdd:.4g}"


def control_lines(controls, vdd):
    """Static controls from a source resistance that stands in for the logic's drivers."""
    lines = [f"vcontrol_high control_high 0 {vdd}", "vcontrol_low control_low 0 0"]
    for name, level in controls.items():
        source = "control_high" if level else "control_low"
        lines.append(f"rcontrol_{name.lower()} {source} {name} {CONTROL_IMPEDANCE:g}")
    return lines


def tank_circuit(point, code):
    """Oscillator with both buffers, the filter and the bias, as the loop holds them."""
    vdd = point.vdd
    controls = bus("B", code)
    controls.update(VI_SEL1=0, VI_SEL0=0, PUMP_EN=1)
    return [
        f"vdd vdd 0 {vdd}",
        *control_lines(controls, vdd),
        BLOCK_BIAS,
        "xlpf vdd 0 vp vi VI_SEL1 VI_SEL0 PUMP_EN lpf",
        "xvco vdd 0 tp tn vi vp B4 B3 B2 B1 B0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "cw_iref_cml iref_cml 0 30f",
        "xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf",
        f"cload_p ckp 0 {LOAD}",
        f"cload_n ckn 0 {LOAD}",
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "* the first divider cell loads the tank through div_buf as much as the whole",
        "* divider does; held at divide by 2, with the next cell's clock input as its load",
        f"vmi_low mi_low 0 {vdd - CML_SWING:.4f}",
        "xc1 vdd 0 dckp dckn o1p o1n mi_low vdd mo1p mo1n control_high iref_cml div23_cml "
        "scale=1",
        "cw_o1p o1p 0 13f",
        "cw_o1n o1n 0 13f",
    ]


def kick_line(nodes, amplitude=None):
    """A kick of 60 ps that starts the tank near its amplitude, the settled one where given."""
    kick = KICK if amplitude is None else blocks.KICK_PER_VOLT * amplitude
    return f"ikick {nodes} pulse(0 {kick:.4g} 10p 20p 20p 60p 1)"


def tank_deck(point, code, vi, wave_file, steps=STEPS_PER_CYCLE, stop=LEAD_IN, extra=(),
              waves=("vco", "v(vp)", "v(vi)"), amplitude=None):
    """Oscillator with both buffers, the filter and the bias, stepped as the loop run is.
    Without a wave_file the deck has no control section, for a Session."""
    step = 1 / (point.ndiv * FREF * steps)
    lines = [f"sugel loop tank, {point.corner}, code {code}, vi {vi:.4f}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(ROOT / "top/vco.spice")]]
    lines += [
        f".option {OPTIONS}",
        ".save v(tp) v(tn) v(vp) v(vi)",
        *tank_circuit(point, code),
        kick_line("tp tn", amplitude),
        *extra,
        f".ic v(vi)={vi:.4f}",
        f".tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    if wave_file is not None:
        lines += [".control", "run", "let vco = v(tp) - v(tn)",
                  f"wrdata {wave_file} {' '.join(waves)}", ".endc"]
    return "\n".join(lines + [".end", ""])


@dataclass
class TankPoint:
    freq: float
    vp: float
    vi: float


def tank_point(point, code, vi, folder, amplitude=None, settled=None):
    """Frequency and the mean VP and VI over the window that the lead-in measures, the
    amplitude loop preset to amplitude and the tank kicked to settled (V)."""
    name = f"tank_{code}_{vi:.4f}".replace(".", "p")
    deck = tank_deck(point, code, vi, f"{name}.txt", extra=amp.preset_lines(amplitude),
                     amplitude=settled)
    spice.run(deck, Path(folder) / name, name)
    waves = measure.read_wrdata(Path(folder) / name / f"{name}.txt", ["vco", "vp", "vi"])
    figures = oscillation(waves, FREQ_FROM, LEAD_IN)
    return TankPoint(figures["freq"],
                     measure.window_mean(waves["time"], waves["vp"], FREQ_FROM, LEAD_IN),
                     measure.window_mean(waves["time"], waves["vi"], FREQ_FROM, LEAD_IN))


def oscillation(waves, start, stop):
    figures = measure.oscillation(waves["time"], waves["vco"], start, stop)
    if figures["amplitude"] < MIN_AMPLITUDE:
        raise BenchError(f"tank does not oscillate ({figures['amplitude']:.3f} V)")
    if abs(figures["drift"]) > MAX_DRIFT:
        raise BenchError(f"tank frequency still moving ({figures['drift'] * 1e6:+.0f} ppm)")
    return figures


def probed_parent(text, blocks=BLOCKS):
    """sugel_pll as sugel_pll_probed, each block's VDD on a port of its own, VDD_<block>,
    appended to the ports. Every block must be placed once, and nothing else may keep VDD."""
    probed, placed = [], []
    for card in spice.joined_cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            if words[1] != "sugel_pll":
                raise BenchError(f"expected the subcircuit sugel_pll, found {words[1]}")
            words[1] = "sugel_pll_probed"
            words += [f"VDD_{block}" for block in blocks]
        elif words[0].lower() == ".ends":
            words = [".ends", "sugel_pll_probed"]
        elif words[0].lower().startswith("x"):
            cell = [w for w in words if "=" not in w][-1]
            if cell in blocks:
                placed.append(cell)
                words = [f"VDD_{cell}" if w.upper() == "VDD" else w for w in words]
        if words[0].lower() != ".subckt" and "VDD" in (w.upper() for w in words[1:]):
            raise BenchError(f"sugel_pll: {words[0]} is on VDD outside every probed block")
        probed.append(" ".join(words))
    if sorted(placed) != sorted(blocks):
        raise BenchError(f"sugel_pll places {', '.join(placed) or 'none'} of the probed "
                         f"blocks {', '.join(blocks)}, each once")
    return "\n".join(probed)


def supply_probes(blocks=BLOCKS):
    """0-V sources from the supply to each block; their current is the block's own draw."""
    return [f"vdd_{block} vdd VDD_{block} 0" for block in blocks]


def loop_deck(point, code, ptrim, itrim, vi_preset, refin_edges, tstop, amplitude=None,
              settled=None):
    vdd = point.vdd
    controls = bus("B", code)
    controls.update(bus("PTRIM", ptrim))
    controls.update(bus("ITRIM", itrim))
    # The pumps run from the operating point on, so their replica loops have settled;
    # PFD_EN holds the PFD reset until the reference is placed.
    controls.update(NSEL=int(point.ndiv == 32), PUMP_EN=1, VI_SEL1=0, VI_SEL0=0, CALP_UP=0,
                    CALP_DN=0, CALI_UP=0, EN=1)
    step = time_step(point.ndiv)
    includes = [*point.netlist, str(spice.STDCELLS), *[str(ROOT / p) for p in PARENTS]]
    lines = [f"sugel loop, {point.corner}, ndiv {point.ndiv}", point.header]
    lines += [f".include {p}" for p in includes]
    lines += [
        "",
        "* sugel_pll with a supply probe on each block, made from top/sugel_pll.spice",
        probed_parent(PLL.read_text()),
        "",
        f".option {OPTIONS}",
        "* without it the operating point failed at fast, N = 31, PTRIM 8 (gmin and source stepping)",
        blocks.SHUNT,
        f".save {SAVED}",
        f"vdd vdd 0 {vdd}",
        *supply_probes(),
        f"vrefin refin_src 0 pwl({reference_pwl(refin_edges, vdd)})",
        f"rrefin refin_src REFIN {REF_IMPEDANCE}",
        *control_lines(controls, vdd),
        f"vpfd_en pfd_en_src 0 pwl({enable_pwl(None, vdd)})",
        f"rpfd_en pfd_en_src PFD_EN {CONTROL_IMPEDANCE:g}",
        f"xpll {PORTS} {' '.join(f'VDD_{block}' for block in BLOCKS)} sugel_pll_probed",
        f"cload_p CKP 0 {LOAD}",
        f"cload_n CKN 0 {LOAD}",
        "xclk2_load clk2_logic CLK2 control_high 0 sg13g2_inv_1",
        "xfdiv_load fdiv_logic FDIV control_high 0 sg13g2_inv_1",
        kick_line("xpll.TP xpll.TN", settled),
        f".ic v(xpll.VI)={vi_preset:.4f}",
        *amp.preset_lines(amplitude, AMP),
        f".tran {step / 4:.3e} {tstop:.6e} 0 {step:.3e}",
        ".end",
        "",
    ]
    return "\n".join(lines)


class Session:
    """One ngspice process in pipe mode, so that a run can stop, be altered and resume."""

    FAILURE = re.compile(r"\berror\b|simulation interrupted|simulation\(s\) aborted|"
                         r"timestep too small|singular matrix|no such vector|failed", re.I)
    HARMLESS = re.compile(r"(gmin|source) stepping failed|^warning: singular matrix", re.I)
    PAUSED = ("run simulation interrupted", "simulation interrupted")

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log_file = self.folder / f"{name}.log"
        self.lines = []
        self.count = 0
        self.cpu = None
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            env=dict(os.environ, PDK_ROOT=str(spice.PDK_ROOT), PDK="ihp-sg13g2",
                     OMP_NUM_THREADS="1"))

    def send(self, *commands, stopping=False):
        """Run commands and return their output; a stop breakpoint may interrupt the run."""
        self.count += 1
        marker = f"sugel_session_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise spice.SimulationError(f"ngspice ended early on {self.deck}") from None
        output = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.lines += output
            self.close()
            raise spice.SimulationError(f"ngspice ended early on {self.deck}: "
                                        + " ".join(output[-3:]).strip())
        self.lines += output
        paused = stopping and any("condition met: stop" in line for line in output)
        bad = [line.strip() for line in output if self.FAILURE.search(line)
               and not self.HARMLESS.search(line)
               and not (paused and line.strip() in self.PAUSED)]
        if stopping and not paused:
            bad.append("the run did not reach its stop")
        if bad:
            self.close()
            raise spice.SimulationError(f"ngspice failed on {self.deck}: " + "; ".join(bad[:5]))
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.lines += self.process.stdout.readlines()
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        self.log_file.write_text("".join(self.lines))
        return self.process.returncode


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, rising=True)


def read_waves(path, stop):
    waves = measure.read_wrdata(path, WAVES)
    if abs(waves["time"][-1] - stop) > RECORD_TOLERANCE:
        raise BenchError(f"{path}: record ends at {waves['time'][-1]:.6g} s, not {stop:.6g} s")
    return waves


def schedule(fdiv_last, period, ref_delay, nominal):
    """Reference edges and the PFD_EN time that step the loop by PHASE_STEP from lock.

    fdiv_last is the last divider edge of the lead-in and period the divider's period. The
    lead-in's reference pulses that start before LEAD_IN are kept. PFD_EN rises at least
    GUARD after the lead-in and up to half a period before the first counted edge, which
    comes PHASE_STEP before the next divider edge. Returns the REFIN edges, the enable
    time and that divider edge.
    """
    kept = [e for e in nominal if e - REF_EDGE / 2 < LEAD_IN]
    start = LEAD_IN + GUARD
    if kept:
        start = max(start, kept[-1] + TREF / 2 + REF_EDGE / 2 + GUARD)
    j = 1
    while fdiv_last + j * period < start + GUARD + REF_EDGE:
        j += 1
    anchor = fdiv_last + j * period
    enable = max(start, anchor - TREF / 2)
    counted = [anchor - PHASE_STEP + k * TREF for k in range(COUNTED)]
    return kept + [e - ref_delay for e in counted], enable, anchor


def end_time(anchor):
    """Last counted cycle plus the quarter period that its VI step averages over."""
    return anchor - PHASE_STEP + (COUNTED - 1) * TREF + 0.75 * TREF + REF_EDGE


def calibration(point, folder):
    """Bank code, trims, lock VI and the sampled loop, as the model bench finds them."""
    tank = blocks.prepare(point, point.temp, folder)
    blocks.search(tank, point.ndiv, anchor=True)
    cal = blocks.calibrate(tank, point.ndiv)
    if cal.cal_fail:
        raise BenchError(f"calibration fails at N = {point.ndiv}")
    setting = blocks.Setting(point.ndiv, cal.code, cal.ptrim, cal.itrim)
    vi, _, _ = blocks.lock_point(tank, setting)
    pump = blocks.pump_run(tank.header, point.netlist, point.vdd, tank.filter.vref, [vi],
                           [cal.ptrim, cal.itrim], cal.ptrim, folder / "pumps")
    pfd = blocks.pfd_delay(point.header, point.netlist, point.vdd, folder / "pfd")
    divider = blocks.divider_delay(point.header, point.netlist, point.vdd, point.ndiv,
                                   folder / "divider")
    pulse = blocks.pulse_at(tank, pump, setting, vi, pfd, folder / "pulses")
    loop_model = blocks.loop_at(tank, pump, setting, 0, pfd + divider, pulse)
    return tank, cal, vi, loop_model, pfd, divider


def amplitude_preset(point, tank, code, vi, folder):
    """The amplitude loop settled at the lock code and VI with VP at VREF, next to the model
    tank's presets."""
    includes = [*point.netlist, str(ROOT / "top/vco.spice")]
    found, _ = blocks.settle_near(point.header, includes, code, vi, tank.filter.vref,
                                  point.vdd, folder, tank.settled)
    return found


def preset(point, tank, code, vi, folder, amplitude=None, settled=None):
    """VI that puts the loop run on the channel, the frequency predicted there with VP at
    VREF, and the tank run's offset from the model's curves.

    The model's curves come from runs at 200 steps a cycle with a lighter divider load, so
    tank runs at the loop's own step and load give the offset that moves them.
    """
    oscillator = tank.oscillator()
    target = point.ndiv * FREF
    f = tank.filter

    # The second run sits where the first one's offset puts the channel, so the prediction
    # rests on the curves over a millivolt or two rather than over the whole offset.
    for _ in range(2):
        here = tank_point(point, code, vi, folder, amplitude, settled)
        offset = here.freq - float(oscillator.frequency(code, here.vi, here.vp))
        vi = oscillator.lock_vi(code, target - offset, f.vi_lo, f.vi_hi)
        if vi is None:
            raise BenchError(f"N = {point.ndiv} at code {code}: the channel lies outside "
                             f"VI_LO..VI_HI at the loop's step")
    return vi, float(oscillator.frequency(code, vi, f.vref)) + offset, offset


def run_point(point, log=print):
    folder = point.folder
    folder.mkdir(parents=True, exist_ok=True)
    vdd = point.vdd

    tank, cal, vi_model, loop_model, pfd_delay, divider_delay = calibration(point,
                                                                            folder / "model")
    code, ptrim, itrim = cal.code, cal.ptrim, cal.itrim
    amplitude, runs = amplitude_preset(point, tank, code, vi_model, folder / "amplitude")
    # a settle without a long run of its own reads its amplitude from a short run
    settled = runs[-1]["amplitude"]
    if "offset" in runs[-1]:
        settled = blocks.kick_amplitude(tank.settled, vi_model)
    vi, f_block, offset = preset(point, tank, code, vi_model, folder / "tank", amplitude, settled)
    log(f"bank_code = {code}")
    log(f"ptrim = {ptrim}")
    log(f"itrim = {itrim}")
    log(f"vi_lock_model_v = {vi_model:.4f}")
    log(f"amp_ctrl_v = {amplitude.ctrl:.4f}")
    log(f"amp_pk_v = {amplitude.pk:.4f}")
    log(f"amp_amplitude_v = {settled:.4f}")
    log(f"amp_settle_runs = {len(runs)}")
    log(f"tank_offset_ppm = {offset / (point.ndiv * FREF) * 1e6:.1f}")
    log(f"vi_preset_v = {vi:.4f}")
    log(f"vco_block_f_ghz = {f_block / 1e9:.6f}")
    for name, value, scale in (("ip_ua", loop_model.ip, 1e6), ("ii_ua", loop_model.ii, 1e6),
                               ("kp_mhz_per_v", loop_model.kp, 1e-6),
                               ("ki_mhz_per_v", loop_model.ki, 1e-6),
                               ("rp_kohm", loop_model.rp, 1e-3), ("cp_pf", loop_model.cp, 1e12),
                               ("ci_pf", loop_model.ci, 1e12),
                               ("delay_ps", loop_model.delay, 1e12)):
        log(f"model_{name} = {value * scale:.4f}")
    # the deck's stop time covers the latest anchor; the run ends at its own stop
    nominal = [1e-9 + k * TREF for k in range(int(LEAD_IN / TREF) + 2)]
    latest = LEAD_IN + 3 * GUARD + REF_EDGE + TREF / 2 + TREF
    deck = loop_deck(point, code, ptrim, itrim, vi, nominal, end_time(latest) + TREF, amplitude,
                     settled)
    calibration_cpu = children_cpu()
    session = Session(deck, folder, "loop")
    try:
        session.send(f"stop when time = {LEAD_IN:.6e}", "run", stopping=True)
        session.send(*CURRENTS, f"wrdata lead_in.txt {PROBES}")
        lead = read_waves(folder / "lead_in.txt", LEAD_IN)

        lead_figures = oscillation(lead, FREQ_FROM, LEAD_IN)
        f_run = lead_figures["freq"]
        log(f"lead_in_freq_ghz = {f_run / 1e9:.6f}")
        log(f"lead_in_amplitude_v = {lead_figures['amplitude']:.4f}")
        log(f"freq_agree_ppm = {(f_run / f_block - 1) * 1e6:.1f}")
        vp_rest = measure.window_mean(lead["time"], lead["vp"], FREQ_FROM, LEAD_IN)
        fdiv_edges = edges(lead, "fdiv", vdd)
        ref_edges = edges(lead, "ref", vdd)
        if fdiv_edges.size == 0:
            raise BenchError(f"divider gave no edge in the {LEAD_IN:.3g} s lead-in")
        if ref_edges.size == 0:
            raise BenchError("no REF edge in the lead-in")
        ref_delay = ref_edges[0] - nominal[0]
        log(f"ref_buffer_delay_ps = {ref_delay * 1e12:.2f}")
        period = point.ndiv / f_run
        refin, enable, anchor = schedule(fdiv_edges[-1], period, ref_delay, nominal)
        tstop = end_time(anchor)

        session.send("delete all",
                     f"alter @vrefin[pwl] = [ {reference_pwl(refin, vdd)} ]",
                     f"alter @vpfd_en[pwl] = [ {enable_pwl(enable, vdd)} ]",
                     f"stop when time = {tstop:.6e}", "resume", stopping=True)
        session.send(*CURRENTS, f"wrdata loop.txt {PROBES}", "rusage all")
    finally:
        session.close()
    waves = read_waves(folder / "loop.txt", tstop)
    ctrl_drift(waves, enable, log)
    good, power, cycles = judge(point, waves, enable, log)
    compare(loop_model, pfd_delay, cycles, period - TREF, vp_rest, log)
    log(f"calibration_cpu_minutes = {calibration_cpu / 60:.2f}")
    log(f"loop_run_cpu_minutes = {session.cpu / 60:.2f}")

    # The settling run follows the ten cycles rather than running beside them, so a point
    # holds one ngspice process at a time.
    fitted = settle.fit(point, tank, cal, divider_delay, folder / "model" / "divider",
                        folder / "settle", log)
    hold = settle.run(point, fitted, folder / "settle", log)
    return good, power, cycles, hold


def ctrl_drift(waves, enable, log):
    """How far the amplitude loop's ctrl moved from its preset over the whole run, and over
    the counted cycles from PFD_EN on."""
    time = waves["time"]
    start, at_enable, end = measure.sample(time, waves["ctrl"], [time[0], enable, time[-1]])
    log(f"amp_ctrl_drift_mv = {(end - start) * 1e3:.3f}")
    log(f"amp_ctrl_counted_drift_mv = {(end - at_enable) * 1e3:.3f}")


def judge(point, waves, enable, log):
    """Lock figures of the counted cycles, the reference edges after PFD_EN."""
    vdd = point.vdd
    time = waves["time"]
    ref_edges = edges(waves, "ref", vdd)
    fdiv_edges = edges(waves, "fdiv", vdd)
    vco_edges = measure.crossings(time, waves["vco"], 0.0, rising=True)
    counted = ref_edges[ref_edges > enable]
    cycles = measure.loop_cycles(counted, fdiv_edges, vco_edges, time, waves["vp"],
                                 waves["vi"], point.ndiv, TREF, COUNTED, VP_SETTLE, VP_LEAD)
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
    by_block = {block: measure.average_power(time, waves[f"idd_{block}"], vdd, start, stop)
                for block in BLOCKS}
    for block, value in by_block.items():
        log(f"power_{block}_mw = {value * 1e3:.3f}")
    residual = measure.power_split(power, by_block.values(), POWER_TOLERANCE)
    log(f"power_blocks_residual_pct = {residual * 100:.4f}")
    log(f"tr_good_cycles = {good}")

    # the first divider edge comes before any pump pulse can move it
    placement = cycles[0].phase_error - PHASE_STEP
    log(f"placement_error_ps = {placement * 1e12:.2f}")
    if not abs(placement) <= PLACEMENT_TOLERANCE:
        raise BenchError(f"the first cycle is {placement * 1e12:.1f} ps off its step; the "
                         f"lead-in did not place the reference on the divider")
    return good, power, cycles


def predicted_errors(unit, first, drift, count, zero_width=None):
    """Phase errors of the counted cycles from the loop's unit step response: the first
    cycle's error as a step, the divider's free-running drift a cycle as a ramp, and the
    response to the pumps' charges at zero width when given."""
    unit = np.asarray(unit, float)
    if unit.size < count:
        raise BenchError(f"step response of {unit.size} cycles, {count} needed")
    ramp = np.concatenate(([0.0], np.cumsum(unit)[:count - 1]))
    errors = first * unit[:count] + drift * ramp
    if zero_width is not None:
        errors = errors + np.asarray(zero_width, float)[:count]
    return errors


def predicted_vp_steps(cycles, loop_model, vref, delay, settle=None, lead=None):
    """VP steps over the windows that loop_cycles reads, for a pump pulse of Ip as wide as
    each cycle's error, delay after the edges, and the charge at zero width, into the
    model's CP and decay, from VP as the run had it before the pulse."""
    settle = VP_SETTLE if settle is None else settle
    lead = VP_LEAD if lead is None else lead
    before = np.array([c.vp_before for c in cycles]) - vref
    errors = np.array([c.phase_error for c in cycles])
    return model.pulse_step(before, errors, loop_model.ip, loop_model.cp, loop_model.tau, delay,
                            lead, settle, loop_model.qp_zero)


def compare(loop_model, pfd_delay, cycles, drift, vp_rest, log):
    """The model's response to the same step, and its VP and VI steps a pulse."""
    unit = loop_model.step_response(COUNTED)
    measured = np.array([c.phase_error for c in cycles])
    predicted = predicted_errors(unit, measured[0], drift, COUNTED,
                                 loop_model.zero_width_response(COUNTED))
    for k, value in enumerate(predicted, 1):
        log(f"model_cycle{k}_phase_error_ps = {value * 1e12:.3f}")
    log(f"agree_pct = {measure.response_difference_pct(measured, predicted, PHASE_STEP):.2f}")

    for name, value, scale in (("decay_ns", loop_model.tau, 1e9),
                               ("qp_zero_fc", loop_model.qp_zero, 1e15),
                               ("qi_zero_fc", loop_model.qi_zero, 1e15)):
        log(f"model_{name} = {value * scale:.4f}")
    vp = predicted_vp_steps(cycles, loop_model, vp_rest, pfd_delay)
    vi = (loop_model.ii * measured + loop_model.qi_zero) / loop_model.ci
    for k, (p, i) in enumerate(zip(vp, vi), 1):
        log(f"model_cycle{k}_vp_step_mv = {p * 1e3:.4f}")
        log(f"model_cycle{k}_vi_step_mv = {i * 1e3:.4f}")
    log(f"vp_step_error_pct = "
        f"{measure.gain_error_pct([c.vp_step for c in cycles], vp):.2f}")
    log(f"vi_step_error_pct = "
        f"{measure.gain_error_pct([c.vi_step for c in cycles], vi):.2f}")
