"""Random jitter at one point, an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sugel import amp, blocks, loop as loop_run, measure, model, spice
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
VCO_PARENT = ROOT / "top" / "vco.spice"

# impulse sensitivity run
ISF_STEPS = 200
KICKS = 20
CHECKS = 5
KICK_SPACING = 8
SETTLE_CYCLES = 3
LEAD = 3e-9
KICK_CHARGE = 2e-15
KICK_SIGMA = 1.5e-12
# differential inductance of coil_pi, which with the tank frequency gives the tank's
# capacitance and so q_max for the normalised figures
COIL = 1.0e-9

# frozen bias points of the cycle
PHASES = 16
WHITE_BAND = 0.01
FLICKER_AT = 100e3

# source groups of the tank by instance path; the tail's, the amplitude loop's and the bias
# cell's noise reaches the tank through the tail current, which changes sides over the cycle
GROUPS = {
    "core": ("xvco.xcore.xma.", "xvco.xcore.xmb."),
    "tail": ("xvco.xcore.",),
    "amp": ("xvco.xamp.",),
    "varactor": ("xvco.xvar.",),
    "bank": ("xvco.xbank.",),
    "coil": ("xvco.xcoil.",),
    "bias": ("xbias.",),
}
TAIL_SIGNED = ("tail", "amp", "bias")
TAIL_NODE = "xvco.xcore.common"
# extra tail current of the pushing run, 1 % of the tail
PUSH = 40e-6

LOW, HIGH = 10e3, 100e6


def group_of(device):
    """Source group of a device from its instance path in ngspice's noise summary."""
    path = device.lower()
    for name, patterns in GROUPS.items():
        if any(pattern in path for pattern in patterns):
            return name
    return "loads"


# impulse sensitivity

def kick_plan(first, period):
    """Kick times and charges: KICKS phases KICK_SPACING cycles apart, 1/KICKS of a cycle
    later each time, then every (KICKS/CHECKS)th phase again at twice the charge."""
    plan = []
    for n in range(KICKS + CHECKS):
        if n < KICKS:
            share, charge = n / KICKS, KICK_CHARGE
        else:
            share, charge = (n - KICKS) * (KICKS // CHECKS) / KICKS, 2 * KICK_CHARGE
        plan.append((first + (n * KICK_SPACING + share) * period, charge))
    return plan


def kick_lines(plan):
    """Gaussian kicks of KICK_SIGMA from one B source. A PWL source would put breakpoints on
    the kicks, and the short steps after each one shift trap's phase error by some 10 fs,
    which is 7 % of a kick's shift."""
    terms = []
    for time, charge in plan:
        height = charge / (KICK_SIGMA * math.sqrt(2 * math.pi))
        terms.append(f"{height:.6e}*exp(-0.5*((time-{time:.6e})*{1 / KICK_SIGMA:.6e})^2)")
    lines = ["bkick tp tn i = " + terms[0]]
    lines += [f"+ + {term}" for term in terms[1:]]
    return lines


@dataclass
class Sensitivity:
    period: float
    amplitude: float
    q_max: float
    dphi_dq: np.ndarray
    linearity: float
    freeze: list
    vi: float
    vp: float

    @property
    def gamma(self):
        return self.dphi_dq * self.q_max


ISF_WAVES = ["tp", "tn", "vp", "vi"]
ISF_PROBES = ("v(tp)", "v(tn)", "v(vp)", "v(vi)")
ISF_OPTIONS = ".option reltol=1e-3 trtol=7"


def impulse_sensitivity(point, code, vi, folder, preset=None, amplitude=None):
    """d(phase)/d(charge) at PHASES equal steps of the cycle, and the tank nodes at those
    phases in a steady cycle before the first kick.

    A first run to LEAD gives the period, so that the kicks of the second run land on the
    phases they are meant for. Both runs are the same up to the first kick.
    """
    folder = Path(folder)
    held = amp.preset_lines(preset)
    deck = loop_run.tank_deck(point, code, vi, "lead.txt", steps=ISF_STEPS, stop=LEAD,
                              extra=[ISF_OPTIONS, *held], waves=ISF_PROBES, amplitude=amplitude)
    spice.run(deck, folder, "lead")
    lead = measure.read_wrdata(folder / "lead.txt", ISF_WAVES)
    vd = lead["tp"] - lead["tn"]
    steady = measure.oscillation(lead["time"], vd, LEAD / 2, LEAD)
    if steady["steps"] < ISF_STEPS * 0.95:
        raise BenchError(f"isf run: {steady['steps']:.0f} steps a cycle")
    period = 1 / steady["freq"]
    lead_rising = measure.crossings(lead["time"], vd, 0.0)
    plan = kick_plan(lead_rising[-1] + 2 * period, period)
    end = plan[-1][0] + KICK_SPACING * period

    deck = loop_run.tank_deck(point, code, vi, "isf.txt", steps=ISF_STEPS, stop=end,
                              extra=[ISF_OPTIONS, *held, *kick_lines(plan)], waves=ISF_PROBES,
                              amplitude=amplitude)
    spice.run(deck, folder, "isf")
    waves = measure.read_wrdata(folder / "isf.txt", ISF_WAVES)
    vd = waves["tp"] - waves["tn"]
    rising = measure.crossings(waves["time"], vd, 0.0)
    rising = rising[rising > LEAD / 2]
    times = np.array([t for t, _ in plan])
    charges = np.array([q for _, q in plan])
    phases, shifts = measure.kick_shifts(rising, times, SETTLE_CYCLES * period,
                                         guard=4 * KICK_SIGMA)
    dphi_dq = -2 * np.pi * shifts / period / charges

    grid = measure.periodic_resample(phases[:KICKS], dphi_dq[:KICKS], PHASES)
    twins = dphi_dq[:KICKS][::KICKS // CHECKS]
    linearity = float(np.sqrt(np.mean((dphi_dq[KICKS:] - twins) ** 2))
                      / np.sqrt(np.mean(dphi_dq[:KICKS] ** 2)))
    capacitance = 1 / ((2 * np.pi * steady["freq"]) ** 2 * COIL)
    q_max = capacitance * steady["amplitude"]
    return Sensitivity(period, steady["amplitude"], q_max, grid, linearity,
                       frozen_points(lead, lead_rising),
                       measure.window_mean(lead["time"], lead["vi"], LEAD / 2, LEAD),
                       measure.window_mean(lead["time"], lead["vp"], LEAD / 2, LEAD))


def frozen_points(waves, rising_before):
    """TP and TN at PHASES equal steps of the last full cycle of the lead-in."""
    start, end = rising_before[-2], rising_before[-1]
    at = start + (end - start) * np.arange(PHASES) / PHASES
    tp = measure.sample(waves["time"], waves["tp"], at)
    tn = measure.sample(waves["time"], waves["tn"], at)
    return list(zip(tp.tolist(), tn.tolist()))


# device noise into the tank at frozen points of the cycle

def tank_noise_deck(point, code, sensitivity, preset=None):
    """The tank nodes held at each frozen point by sources whose currents, read through
    current-controlled sources that add no noise, give the differential short-circuit noise
    current (i(vtn) - i(vtp))/2. VI and VP are held as well, so their own noise is left to
    the loop side. A unit test current from the tail node gives the sign with which the tail
    current reaches the tank at each point."""
    f0 = 1 / sensitivity.period
    lines = [f"sugel tank noise, {point.corner}, code {code}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(ROOT / "top/vco.spice")]]
    lines += [
        ".option method=trap",
        *loop_run.tank_circuit(point, code),
        f"vhold_vi vi 0 {sensitivity.vi:.6f}",
        f"vhold_vp vp 0 {sensitivity.vp:.6f}",
        "vtp tp 0 0",
        "vtn tn 0 0",
        "hprobe_p probe_p 0 vtp 0.5",
        "hprobe_n probe_n 0 vtn 0.5",
        f"itail {TAIL_NODE} 0 dc 0 ac 1",
    ]
    # The held tank has no swing to detect, so the amplitude loop would rail its integrator.
    # ctrl is held at the preset instead, and the loop's own noise through the detector is
    # added from the amplitude loop's run.
    if preset is not None:
        lines.append(f"vhold_ctrl {amp.INSTANCE}.ctrl 0 {preset.ctrl:.5f}")
    lines += [
        ".control",
    ]
    for k, (tp, tn) in enumerate(sensitivity.freeze):
        lines += [
            f"alter vtp dc = {tp:.6f}",
            f"alter vtn dc = {tn:.6f}",
            f"noise v(probe_n, probe_p) itail lin 2 {f0 * (1 - WHITE_BAND):.6e} "
            f"{f0 * (1 + WHITE_BAND):.6e} 1",
            f"echo sugel_point {k} white",
            "print all",
            f"noise v(probe_n, probe_p) itail lin 2 {FLICKER_AT * 0.95:.6e} "
            f"{FLICKER_AT * 1.05:.6e} 1",
            f"echo sugel_point {k} flicker",
            "print all",
            f"ac lin 1 {FLICKER_AT:.6e} {FLICKER_AT:.6e}",
            "let tail_sign = real(v(probe_n) - v(probe_p))",
            f"echo sugel_point {k} sign",
            "print tail_sign",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class TankNoise:
    white: dict
    flicker: dict
    groups: dict
    tail: np.ndarray


def section(sections, key, run):
    if key not in sections:
        raise BenchError(f"{run}: ngspice printed no section {key}")
    return sections[key]


def tank_noise(point, code, sensitivity, folder, preset=None):
    """White densities a group and signed flicker root densities a device, at each frozen
    point, of the differential current into the tank."""
    log = spice.run(tank_noise_deck(point, code, sensitivity, preset), folder, "tank_noise")
    sections = measure.marked_sections(log, "sugel_point")
    f0 = 1 / sensitivity.period
    white_band = 2 * WHITE_BAND * f0
    flicker_band = 0.1 * FLICKER_AT
    white = {name: np.zeros(PHASES) for name in (*GROUPS, "loads")}
    flicker, groups = {}, {}
    tail = np.zeros(PHASES)
    for k in range(PHASES):
        text = section(sections, f"{k} white", "tank noise")
        for device, parts in measure.noise_contributions(text).items():
            white[group_of(device)][k] += sum(parts.values()) / white_band
        figures = spice.parse_figures(section(sections, f"{k} sign", "tank noise"))
        if "tail_sign" not in figures:
            raise BenchError(f"tank noise: no tail sign at point {k}")
        tail[k] = figures["tail_sign"]
        sign = 1.0 if tail[k] >= 0 else -1.0
        text = section(sections, f"{k} flicker", "tank noise")
        for device, parts in measure.noise_contributions(text).items():
            group = group_of(device)
            _, part = measure.split_flicker(parts)
            root = math.sqrt(part / flicker_band) * (sign if group in TAIL_SIGNED else 1.0)
            flicker.setdefault(device, np.zeros(PHASES))[k] = root
            groups[device] = group
    return TankNoise(white, flicker, groups, tail)


def tail_pushing(point, code, vi, sensitivity, folder, preset=None, amplitude=None):
    """Frequency and amplitude steps for PUSH more tail current, from a run to LEAD against
    the lead-in run."""
    deck = loop_run.tank_deck(point, code, vi, "push.txt", steps=ISF_STEPS, stop=LEAD,
                              extra=[ISF_OPTIONS, *amp.preset_lines(preset),
                                     f"ipush {TAIL_NODE} 0 dc {PUSH:g}"],
                              waves=ISF_PROBES, amplitude=amplitude)
    spice.run(deck, folder, "push")
    waves = measure.read_wrdata(Path(folder) / "push.txt", ISF_WAVES)
    pushed = measure.oscillation(waves["time"], waves["tp"] - waves["tn"], LEAD / 2, LEAD)
    return pushed["freq"] - 1 / sensitivity.period, pushed["amplitude"] - sensitivity.amplitude


def predicted_pushing(sensitivity, noise):
    """The same step from the impulse sensitivity and the tail's transfer into the tank at
    the frozen points, which is the path of the tail's and the bias cell's flicker."""
    return float(np.mean(sensitivity.dphi_dq * noise.tail)) * PUSH / (2 * np.pi)


def oscillator_spectra(sensitivity, noise, offsets):
    """Free-running phase noise (rad^2/Hz) of each group at the offsets."""
    spectra = {}
    for group, white in noise.white.items():
        rows = [row for device, row in noise.flicker.items() if noise.groups[device] == group]
        spectra[group] = model.oscillator_phase_noise(
            offsets, sensitivity.dphi_dq, white, np.array(rows) if rows else None,
            FLICKER_AT)
    return spectra


# the amplitude loop's own noise: detector, replica, error amplifier and target ladder

# ctrl is held for the operating point by an inductor that is open at every band
HOLD_HENRY = 1e6
LIFT_SPAN = 3e-6
LIFT_STEP = 2e-9
GAIN_AT = 1e6
# the settle runs' slopes need presets this far apart; closer pairs read the ripple of pk
SLOPE_SPAN = 0.01
SLOPE_STEP = 0.03
AMP_PARTS = {
    "detector": ("xmd_", "xmn_det", "xr_bp", "xr_bn"),
    "replica": ("xmr_", "xmn_rep"),
    "amplifier": ("xmp_in", "xmn_ld", "xmp_ota"),
    "ladder": ("xr_l",),
    "mirrors": ("xmn_ref", "xmn_pb", "xmp_pb"),
}


def amp_part(device):
    path = device.lower()
    if ".xbias." in f".{path}":
        return "bias"
    if f"{amp.INSTANCE}." not in path:
        return "others"
    for name, patterns in AMP_PARTS.items():
        if any(f"{amp.INSTANCE}.{pattern}" in path for pattern in patterns):
            return name
    return "others"


def amp_noise_deck(point, code, sensitivity, preset):
    """The amplitude loop around the tank at rest, VI and VP held at the lock point. In the
    settled loop pk sits at rpk and the detector conducts at the tank's peaks, so ideal
    currents into both detector gates lift them until pk meets rpk. An AC current into pk
    gives the gain from pk to ctrl; the noise at ctrl over that gain is the noise at the
    loop's input."""
    where = amp.INSTANCE
    lines = [f"sugel amplitude loop noise, {point.corner}, code {code}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(VCO_PARENT)]]
    lines += [
        blocks.SHUNT,
        *loop_run.tank_circuit(point, code),
        f"vhold_vi vi 0 {sensitivity.vi:.6f}",
        f"vhold_vp vp 0 {sensitivity.vp:.6f}",
        f"vctrl ctrl_src 0 {preset.ctrl:.5f}",
        f"lhold ctrl_src {where}.ctrl {HOLD_HENRY:g}",
        "ilift 0 lift_p dc 0",
        f"vlift_p lift_p {where}.gp 0",
        f"flift_n 0 {where}.gn vlift_p 1",
        f"ipk 0 {where}.pk dc 0 ac 1",
        ".control",
        f"dc ilift 0 {LIFT_SPAN:g} {LIFT_STEP:g}",
        f"meas dc lift when v({where}.pk)=v({where}.rpk)",
        "alter ilift dc = $&lift",
        "op",
        f"let amp_pk = v({where}.pk)",
        f"let amp_rpk = v({where}.rpk)",
        f"let amp_gp = v({where}.gp)",
        "echo sugel_amp op",
        "print amp_pk amp_rpk amp_gp",
        f"ac lin 1 {GAIN_AT:.6e} {GAIN_AT:.6e}",
        f"let integrator = mag(v({where}.ctrl) / v({where}.pk)) * {2 * math.pi * GAIN_AT:.6e}",
        "echo sugel_amp gain",
        "print integrator",
        "destroy all",
    ]
    for k, f in enumerate(NOISE_BANDS):
        lines += [
            f"ac lin 1 {f:.6e} {f:.6e}",
            f"let gain = mag(v({where}.ctrl) / v({where}.pk))",
            f"echo sugel_amp {k} gain",
            "print gain",
            "destroy all",
            f"noise v({where}.ctrl) ipk lin 2 {f * (1 - BAND_SHARE):.6e} "
            f"{f * (1 + BAND_SHARE):.6e} 1",
            f"echo sugel_amp {k} noise",
            "print all",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class AmpNoise:
    """Noise at the amplitude loop's input (V^2/Hz at pk) at NOISE_BANDS, by part of the
    loop, and the integrator's gm over its capacitance (1/s)."""
    parts: dict
    integrator: float

    @property
    def total(self):
        return sum(self.parts.values())


def amp_noise(point, code, sensitivity, preset, folder):
    log = spice.run(amp_noise_deck(point, code, sensitivity, preset), folder, "amp_noise")
    sections = measure.marked_sections(log, "sugel_amp")
    figures = spice.parse_figures(log)
    if "lift" not in figures:
        raise BenchError("amplitude loop noise: pk never meets rpk as the detector gates rise")
    gain = spice.parse_figures(section(sections, "gain", "amplitude loop noise"))
    if not gain.get("integrator", 0) > 0:
        raise BenchError("amplitude loop noise: no gain from pk to ctrl")
    parts = {name: np.zeros(NOISE_BANDS.size) for name in (*AMP_PARTS, "bias", "others")}
    for k, f in enumerate(NOISE_BANDS):
        at = spice.parse_figures(section(sections, f"{k} gain", "amplitude loop noise"))
        if not at.get("gain", 0) > 0:
            raise BenchError(f"amplitude loop noise: no gain at {f:.3g} Hz")
        text = section(sections, f"{k} noise", "amplitude loop noise")
        for device, values in measure.noise_contributions(text).items():
            parts[amp_part(device)][k] += (sum(values.values()) / (2 * BAND_SHARE * f)
                                           / at["gain"] ** 2)
    return AmpNoise(parts, gain["integrator"])


def detector_slopes(point, code, vi, vp, runs, folder):
    """Slopes of the loop's error (pk - rpk) against ctrl and against the tank amplitude,
    from the settle's last run and the nearest one at least SLOPE_SPAN away; a run
    SLOPE_STEP above the last preset is added when the settle made none."""
    last = runs[-1]
    others = [run for run in runs[:-1] if run["amplitude"] >= amp.MIN_AMPLITUDE
              and abs(run["preset"] - last["preset"]) >= SLOPE_SPAN]
    if others:
        other = min(others, key=lambda run: abs(run["preset"] - last["preset"]))
    else:
        ctrl = last["preset"] + SLOPE_STEP
        deck, nodes = amp.short_deck(point.header, [*point.netlist, str(VCO_PARENT)], code, vi,
                                     vp, point.vdd, ctrl)
        spice.run(deck, folder, "loop")
        other = {"preset": ctrl, **amp.loop_error(Path(folder) / "loop.txt", nodes)}
    rise = last["error"] - other["error"]
    if other["amplitude"] == last["amplitude"]:
        raise BenchError("amplitude loop: two runs with the same amplitude")
    return (rise / (last["preset"] - other["preset"]),
            rise / (last["amplitude"] - other["amplitude"]))


def amplitude_loop(point, code, vi, vp, sensitivity, preset, runs, pushed, swing, folder, log):
    """Free-running phase noise (rad^2/Hz at OFFSETS) from the amplitude loop's input noise.

    The loop holds the detector's output at the replica, so inside its bandwidth the tank
    amplitude follows the input noise of the detector, replica, ladder and error amplifier,
    and the tail's pushing turns that into frequency (df/dA = df/dI over dA/dI from the
    push run). The bandwidth is the integrator's gm/C times the error's slope against ctrl.

    Left out: the loop's suppression of the tail's, the bias cell's and its own limiter's
    noise inside its bandwidth (those groups keep their free-running values); the detector
    conducting only at the peaks, which .noise treats as a follower at DC; the tail filter's
    pole and the detector's hold, so the loop is a lone integrator. The whole of the tail's
    pushing is taken as passing through the amplitude, which overstates this path by any
    pushing that reaches the frequency otherwise.
    """
    noise = amp_noise(point, code, sensitivity, preset, Path(folder) / "amp_noise")
    slope, detector = detector_slopes(point, code, vi, vp, runs, Path(folder) / "amp_slope")
    bandwidth = abs(slope) * noise.integrator / (2 * math.pi)
    if swing == 0:
        raise BenchError("amplitude loop: the push run did not move the amplitude")
    through = pushed / swing
    log(f"amp_error_per_ctrl = {slope:.4f}")
    log(f"amp_detector_gain = {detector:.4f}")
    log(f"amp_integrator_per_us = {noise.integrator * 1e-6:.3f}")
    log(f"amp_loop_bw_mhz = {bandwidth / 1e6:.4f}")
    log(f"amp_pushing_mhz_per_v = {through / 1e6:.2f}")
    for offset, tag in ((100e3, "100khz"), (1e6, "1mhz")):
        density = band_density(noise.total, np.array([offset]))[0]
        log(f"amp_input_{tag}_nv_rthz = {math.sqrt(density) * 1e9:.1f}")
        for name, values in noise.parts.items():
            part = band_density(values, np.array([offset]))[0]
            log(f"amp_input_{tag}_{name}_pct = {part / density * 100:.1f}")
    return model.amplitude_loop_phase_noise(OFFSETS, band_density(noise.total), detector,
                                            through, bandwidth)


# loop side: pumps, filter and bias from .noise at the lock point

NOISE_BANDS = np.geomspace(LOW / 2, 2 * HIGH, 12)
BAND_SHARE = 0.05
PUMP_LOGIC = blocks.PUMP_INPUTS + ("vi_sel1", "vi_sel0")


def pump_states(cal):
    trims = dict(pump_en=1, **blocks.trim_levels("ptrim", cal.ptrim),
                 **blocks.trim_levels("itrim", cal.itrim))
    return {"on": dict(trims, up=1, dn=1), "off": dict(trims, upb=1, dnb=1)}


def pump_noise_deck(point, cal, vp, vi):
    """Pumps and filter with VP and VI held at the lock point. Each state's short-circuit
    noise currents into VP and VI, read through current-controlled sources, in narrow
    bands. In lock both pumps conduct only while UP and DN overlap."""
    states = pump_states(cal)
    lines = [f"sugel pump noise, {point.corner}", point.header]
    lines += [f".include {p}" for p in point.netlist]
    lines += [
        blocks.SHUNT,
        f"vdd vdd 0 {point.vdd}",
        "xpumps vdd 0 " + blocks.PUMP_PORTS.format(vp="vp", vi="vi") + " pumps",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        *blocks.logic_sources(PUMP_LOGIC, states["off"], point.vdd),
        f"vhold_vp vp 0 dc {vp:.6f} ac 1",
        f"vhold_vi vi 0 dc {vi:.6f} ac 1",
        "hprobe_vp probe_vp 0 vhold_vp 1",
        "hprobe_vi probe_vi 0 vhold_vi 1",
        ".control",
    ]
    for state, levels in states.items():
        lines += [f"alter v{name} dc = {levels.get(name, 0) * point.vdd:g}"
                  for name in PUMP_LOGIC]
        for node in ("vp", "vi"):
            for k, f in enumerate(NOISE_BANDS):
                lines += [
                    f"noise v(probe_{node}) vhold_{node} lin 2 {f * (1 - BAND_SHARE):.6e} "
                    f"{f * (1 + BAND_SHARE):.6e} 1",
                    f"echo sugel_band {state} {node} {k}",
                    "print all",
                    "destroy all",
                ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise(point, cal, vp, vi, folder):
    """Densities (A^2/Hz) at NOISE_BANDS of the pumps' and the filter's current into VP and
    VI, in each pump state: {(state, node, owner): array}."""
    log = spice.run(pump_noise_deck(point, cal, vp, vi), folder, "pump_noise")
    sections = measure.marked_sections(log, "sugel_band")
    result = {}
    for state in ("on", "off"):
        for node in ("vp", "vi"):
            for owner in ("pumps", "filter"):
                result[state, node, owner] = np.zeros(NOISE_BANDS.size)
            for k, f in enumerate(NOISE_BANDS):
                text = section(sections, f"{state} {node} {k}", "pump noise")
                for device, parts in measure.noise_contributions(text).items():
                    owner = "filter" if ".xlpf." in f".{device}" else "pumps"
                    result[state, node, owner][k] += sum(parts.values()) / (2 * BAND_SHARE * f)
    return result


# edges: reference buffer, the divider's output stage and the PFD

# (name, held input, output, other held nodes at their levels before the edge as shares of
# VDD); the capture stage's precharged node and output are held, so that its keeper does
# not latch during the sweep
STAGES = {
    "ref": [
        ("refbuf_in", "refin", "xref.refn", {}),
        ("refbuf_out", "xref.refn", "ref", {}),
        ("pfd_ref_in", "ref", "xpfd.refn", {}),
        ("pfd_ref_buffer", "xpfd.refn", "xpfd.refi", {}),
        ("up_capture", "xpfd.refi", "xpfd.xup.b", {"xpfd.xup.a": 1, "xpfd.qup": 0}),
        ("up_copy", "xpfd.xup.b", "xpfd.qdup", {}),
        ("up_driver_in", "xpfd.qdup", "xpfd.xdup.x", {}),
        ("up_gate", "xpfd.xdup.x", "xpfd.xdup.y", {}),
        ("up_driver_out", "xpfd.xdup.y", "up", {}),
    ],
    "fdiv": [
        ("divider_out_a", "fdivin", "fdiv_n", {}),
        ("divider_out_b", "fdiv_n", "fdiv", {}),
        ("pfd_fdiv_in", "fdiv", "xpfd.fdivn", {}),
        ("pfd_fdiv_buffer", "xpfd.fdivn", "xpfd.fdivi", {}),
        ("dn_capture", "xpfd.fdivi", "xpfd.xdn.b", {"xpfd.xdn.a": 1, "xpfd.qdn": 0}),
        ("dn_copy", "xpfd.xdn.b", "xpfd.qddn", {}),
        ("dn_driver_in", "xpfd.qddn", "xpfd.xddn.x", {}),
        ("dn_gate", "xpfd.xddn.x", "xpfd.xddn.y", {}),
        ("dn_driver_out", "xpfd.xddn.y", "dn", {}),
    ],
}
# stages whose output noise the pumps' load reaches; the extracted pumps take five sixths of
# a stage deck's time, so the others run without them, which moved their noise by 0.5 % at
# most (the drivers' first inverters)
PUMP_LOADED = ("up_gate", "up_driver_out", "dn_gate", "dn_driver_out")
EDGE_PAIRS = (0.3e-9, 1.8e-9)
EDGE_HIGH = 1.0e-9
EDGE_STEP = 2e-12
SWEEP_VOLTS = 0.02
EDGE_NOISE_BAND = (1e6, 1e11)


def edge_circuit(point, cal, vp, vi, pumps=True):
    """REF from refbuf and FDIV from the divider's own output stage (an inv_1 into an inv_2
    with an inv_1 beside it) into the PFD, the pumps as its load with VP and VI held."""
    trims = dict(pump_en=1, **blocks.trim_levels("ptrim", cal.ptrim),
                 **blocks.trim_levels("itrim", cal.itrim))
    load = [
        "xpumps vdd 0 " + blocks.PUMP_PORTS.format(vp="vp", vi="vi") + " pumps",
        f"vvp vp 0 {vp:.6f}",
        f"vvi vi 0 {vi:.6f}",
        *blocks.logic_sources(blocks.PUMP_INPUTS[4:], trims, point.vdd),
    ]
    return [
        blocks.SHUNT,
        f"vdd vdd 0 {point.vdd}",
        "xref vdd 0 refin ref clk2 refbuf",
        "xfdiv_a fdiv_n fdivin vdd 0 sg13g2_inv_1",
        "xfdiv_b fdiv fdiv_n vdd 0 sg13g2_inv_2",
        "xfdiv_side fdiv_side fdiv_n vdd 0 sg13g2_inv_1",
        "cw_fdiv fdiv 0 4f",
        "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd",
        "cw_up up 0 4f",
        "cw_upb upb 0 4f",
        "cw_dn dn 0 4f",
        "cw_dnb dnb 0 4f",
        f"vpfd_en pfd_en_src 0 {point.vdd}",
        "rpfd_en pfd_en_src pfd_en 1k",
        *(load if pumps else []),
    ]


def edge_pwl(vdd):
    points = ["0 0"]
    for t in EDGE_PAIRS:
        points += [f"{t - blocks.CLOCK_EDGE / 2:.4e} 0", f"{t + blocks.CLOCK_EDGE / 2:.4e} {vdd}",
                   f"{t + EDGE_HIGH - blocks.CLOCK_EDGE / 2:.4e} {vdd}",
                   f"{t + EDGE_HIGH + blocks.CLOCK_EDGE / 2:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def edge_nodes():
    return [stage[2] for path in STAGES.values() for stage in path]


def edge_deck(point, cal, vp, vi):
    """REF and FDIV in phase, so that UP and DN rise together and overlap as in lock."""
    includes = [*point.netlist, str(spice.STDCELLS)]
    lines = [f"sugel edges, {point.corner}", point.header]
    lines += [f".include {p}" for p in includes]
    lines += [
        ".option method=trap klu",
        *edge_circuit(point, cal, vp, vi),
        f"vrefin refin_src 0 {edge_pwl(point.vdd)}",
        "rrefin refin_src refin 100",
        f"vfdivin fdivin_src 0 {edge_pwl(point.vdd)}",
        "rfdivin fdivin_src fdivin 100",
        ".control",
        f"tran 1p {EDGE_PAIRS[-1] + EDGE_HIGH + 0.5e-9:.4e} 0 {EDGE_STEP:.1e}",
        "wrdata edges.txt " + " ".join(f"v({node})" for node in edge_nodes()),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass
class Edges:
    overlap: float
    slopes: dict
    sigma_v: dict

    def jitter(self, path):
        return math.sqrt(sum((self.sigma_v[name] / self.slopes[name]) ** 2
                             for name, *_ in STAGES[path]))


def edge_slopes(point, cal, vp, vi, folder):
    """Overlap of UP and DN, and each stage's output slope at VDD/2 on the second edge."""
    spice.run(edge_deck(point, cal, vp, vi), folder, "edges")
    nodes = edge_nodes()
    waves = measure.read_wrdata(Path(folder) / "edges.txt", nodes)
    time = waves["time"]
    half = point.vdd / 2
    start, stop = EDGE_PAIRS[1] - 0.1e-9, EDGE_PAIRS[1] + 0.8 * EDGE_HIGH
    slopes = {}
    for path in STAGES.values():
        for name, _, output, _ in path:
            slopes[name] = measure.edge_slope(time, waves[output], half, start, stop)
    up = measure.pulse_spans(time, waves["up"], half, start, time[-1])
    dn = measure.pulse_spans(time, waves["dn"], half, start, time[-1])
    overlap = min(up[1], dn[1]) - max(up[0], dn[0])
    if not 0 < overlap < model.TREF / 2:
        raise BenchError(f"edges: UP and DN overlap {overlap * 1e12:.1f} ps")
    return overlap, slopes


def stage_deck(point, cal, vp, vi, stages):
    """Each stage's input held and swept until its output crosses VDD/2, then each output's
    noise there, integrated over EDGE_NOISE_BAND. A stage of the REF path and one of the
    FDIV path share a deck, as the two paths meet only in the PFD's reset."""
    vdd = point.vdd
    held = [stage[1] for stage in stages]
    includes = [*point.netlist, str(spice.STDCELLS)]
    lines = [f"sugel edge stages {' '.join(s[0] for s in stages)}, {point.corner}", point.header]
    lines += [f".include {p}" for p in includes]
    lines += edge_circuit(point, cal, vp, vi, pumps=any(s[0] in PUMP_LOADED for s in stages))
    lines += [f"v{node} {node} 0 {vdd}" for node in ("refin", "fdivin") if node not in held]
    # with both PFD inputs near their thresholds the reset loop has no stable operating
    # point, so the reset is held low, as it is before the edges
    lines.append("vhold_rst xpfd.rst 0 0")
    for j, (name, node, output, others) in enumerate(stages):
        lines.append(f"vhold{j} {node} 0 dc 0 ac 1")
        lines += [f"vhold{j}_{k} {other} 0 {share * vdd:g}"
                  for k, (other, share) in enumerate(others.items())]
    lines.append(".control")
    for j, (name, node, output, others) in enumerate(stages):
        lines += [f"dc vhold{j} 0 {vdd} {SWEEP_VOLTS}",
                  f"meas dc threshold{j} when v({output})={vdd / 2:.6f}",
                  f"alter vhold{j} dc = $&threshold{j}"]
    for j, (name, node, output, others) in enumerate(stages):
        lines += [f"noise v({output}) vhold{j} dec 4 {EDGE_NOISE_BAND[0]:g} "
                  f"{EDGE_NOISE_BAND[1]:g}",
                  f"echo sugel_stage {name}",
                  "print onoise_total"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stage_noise(point, cal, vp, vi, folder):
    """Rms noise voltage (V) of each stage's output with its input at the threshold."""
    sigma = {}
    for pair in zip(STAGES["ref"], STAGES["fdiv"]):
        name = "_".join(stage[0] for stage in pair)
        log = spice.run(stage_deck(point, cal, vp, vi, pair), Path(folder) / name, "stages")
        found = spice.parse_figures(log)
        sections = measure.marked_sections(log, "sugel_stage")
        for j, stage in enumerate(pair):
            figures = spice.parse_figures(section(sections, stage[0], "edge stages"))
            if f"threshold{j}" not in found or "onoise_total" not in figures:
                raise BenchError(f"edge stage {stage[0]}: no threshold or noise figure")
            sigma[stage[0]] = figures["onoise_total"]
    return sigma


# shaping by the loop, and the bench

OFFSETS = np.geomspace(LOW, HIGH, 241)
NOTE = ("note: ngspice has no periodic noise analysis and its devices are silent in transient, "
        "so jitter_ps is an estimate from simulated sensitivities and device noise (impulse "
        "sensitivity from charge kicks, .noise at frozen bias points), shaped by the sampled "
        "loop model; the amplitude loop's own noise enters through its detector and pushing "
        "as a one-integrator loop; the reference source's own noise is not included")


def band_density(values, offsets=OFFSETS):
    """Densities at NOISE_BANDS taken to the offsets, straight on log scales."""
    values = np.maximum(np.asarray(values, float), 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(NOISE_BANDS), np.log(values)))


def output_spectra(loop, oscillator, pumps, duty, edge_sigma, offsets=OFFSETS):
    """Output phase noise (rad^2/Hz) of each source, and the free-running oscillator's."""
    gains = loop.noise_gains(offsets)
    spectra = {f"vco_{group}": density * gains["oscillator"]
               for group, density in oscillator.items()}

    def pump(node):
        # the top band stands for the white floor, taken flat far beyond the reference
        total = 0.0
        for state, share in (("on", duty), ("off", 1 - duty)):
            values = pumps[state, node, "pumps"]
            total = total + model.windowed_density(band_density(values, offsets), values[-1],
                                                   share)
        return total

    spectra["pump_p"] = pump("vp") * gains["proportional"]
    spectra["pump_i"] = pump("vi") * gains["integral"]
    omega = 2 * np.pi * offsets
    impedance = loop.rp ** 2 / (1 + (omega * loop.tau) ** 2)
    spectra["filter"] = (band_density(pumps["off", "vp", "filter"], offsets) * impedance
                         * gains["vp"]
                         + band_density(pumps["off", "vi", "filter"], offsets) * gains["integral"])
    spectra["edges"] = np.full(offsets.shape, model.edge_density(edge_sigma, loop.tref)) \
        * gains["edge"]
    return spectra


def write_spectra(path, offsets, spectra, free_running):
    names = list(spectra)
    lines = ["offset_hz," + ",".join(names) + ",total,free_running"]
    total = sum(spectra.values())
    for k, f in enumerate(offsets):
        values = [spectra[name][k] for name in names] + [total[k], free_running[k]]
        lines.append(f"{f:.6e}," + ",".join(f"{v:.6e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def dbc(density):
    """Single-sideband phase noise (dBc/Hz) of a one-sided phase density."""
    return 10 * np.log10(np.asarray(density) / 2)


def step_cpu(log, name, mark):
    now = loop_run.children_cpu()
    log(f"{name}_cpu_minutes = {(now - mark) / 60:.2f}")
    return now


def run_point(point, log=print):
    folder = point.folder
    folder.mkdir(parents=True, exist_ok=True)
    tank, cal, vi, loop, _, _ = loop_run.calibration(point, folder / "model")
    log(f"bank_code = {cal.code}")
    log(f"ptrim = {cal.ptrim}")
    log(f"itrim = {cal.itrim}")
    log(f"vi_lock_v = {vi:.4f}")
    log(f"bw_mhz = {loop.bandwidth() / 1e6:.4f}")
    log(f"calibration_cpu_minutes = {loop_run.children_cpu() / 60:.2f}")
    mark = loop_run.children_cpu()

    vp = tank.filter.vref
    preset, settle_runs = loop_run.amplitude_preset(point, tank, cal.code, vi, folder / "amp")
    settled = settle_runs[-1]["amplitude"]
    log(f"amp_ctrl_v = {preset.ctrl:.4f}")
    log(f"amp_pk_v = {preset.pk:.4f}")
    log(f"amp_settled_v = {settled:.4f}")
    log(f"amp_runs = {len(settle_runs)}")
    mark = step_cpu(log, "amp_settle", mark)

    sensitivity = impulse_sensitivity(point, cal.code, vi, folder / "isf", preset, settled)
    gamma = sensitivity.gamma
    log(f"tank_amplitude_v = {sensitivity.amplitude:.4f}")
    log(f"q_max_fc = {sensitivity.q_max * 1e15:.2f}")
    log(f"kick_share_pct = {KICK_CHARGE / sensitivity.q_max * 100:.3f}")
    log(f"gamma_rms = {math.sqrt(np.mean(gamma ** 2)):.4f}")
    log(f"gamma_dc = {np.mean(gamma):.4f}")
    log(f"isf_linearity_pct = {sensitivity.linearity * 100:.2f}")
    mark = step_cpu(log, "isf", mark)

    tank_sources = tank_noise(point, cal.code, sensitivity, folder / "tank_noise", preset)
    oscillator = oscillator_spectra(sensitivity, tank_sources, OFFSETS)
    pushed, swing = tail_pushing(point, cal.code, vi, sensitivity, folder / "isf", preset,
                                 settled)
    log(f"tail_pushing_sim_mhz_per_ma = {pushed / PUSH * 1e-9:.3f}")
    log(f"tail_pushing_isf_mhz_per_ma = "
        f"{predicted_pushing(sensitivity, tank_sources) / PUSH * 1e-9:.3f}")
    log(f"tail_swing_mv_per_ma = {swing / PUSH:.3f}")
    mark = step_cpu(log, "tank_noise", mark)

    amp_loop = amplitude_loop(point, cal.code, vi, vp, sensitivity, preset, settle_runs,
                              pushed, swing, folder, log)
    oscillator["amp"] = oscillator["amp"] + amp_loop
    mark = step_cpu(log, "amp_noise", mark)
    free_running = sum(oscillator.values())
    for offset, tag in ((1e6, "1mhz"), (10e6, "10mhz")):
        at = np.interp(np.log(offset), np.log(OFFSETS), np.log(free_running))
        log(f"vco_pn_{tag}_dbc = {dbc(np.exp(at)):.2f}")

    pumps = pump_noise(point, cal, vp, vi, folder / "pump_noise")
    mark = step_cpu(log, "pump_noise", mark)
    overlap, slopes = edge_slopes(point, cal, vp, vi, folder / "edges")
    edges = Edges(overlap, slopes, stage_noise(point, cal, vp, vi, folder / "stages"))
    duty = overlap / loop.tref
    step_cpu(log, "edges", mark)
    log(f"overlap_ps = {overlap * 1e12:.1f}")
    log(f"pump_duty = {duty:.4f}")
    for path in STAGES:
        log(f"edge_jitter_{path}_fs = {edges.jitter(path) * 1e15:.1f}")
    edge_sigma = math.hypot(edges.jitter("ref"), edges.jitter("fdiv"))

    spectra = output_spectra(loop, oscillator, pumps, duty, edge_sigma)
    write_spectra(folder / "phase_noise.csv", OFFSETS, spectra, free_running)
    fout = point.ndiv / loop.tref
    variances = {name: measure.band_integral(OFFSETS, density, LOW, HIGH)
                 for name, density in spectra.items()}
    total = sum(variances.values())
    for name, variance in variances.items():
        log(f"share_{name}_pct = {variance / total * 100:.2f}")
    through_loop = measure.band_integral(
        OFFSETS, amp_loop * loop.noise_gains(OFFSETS)["oscillator"], LOW, HIGH)
    log(f"share_amp_loop_pct = {through_loop / total * 100:.2f}")
    log(NOTE)
    log(f"jitter_ps = {math.sqrt(total) / (2 * math.pi * fout) * 1e12:.4f}")
    return math.sqrt(total) / (2 * math.pi * fout)
