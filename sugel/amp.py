"""The amplitude loop in bench decks: its operating point found once a corner from short
oscillator runs, and preset in every later run."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sugel import measure, spice, vco
from sugel.spice import SimulationError

INSTANCE = "xvco.xamp"
SHORT_NS = 12.0
WINDOW_NS = 4.0
STEPS_PER_CYCLE = 100
FREQ_CEILING = 7.6e9
START_KICK = 4e-3
FIRST_STEP = 0.05
MAX_RUNS = 8
TOLERANCE = 0.5e-3
SETTLE_NS = 150.0
SETTLE_STEPS = 50
OFFSET_STEP = 0.01
MIN_AMPLITUDE = 0.05
GUESS = 0.42


@dataclass
class Preset:
    """The integrator (ctrl) and the detector's hold node (pk) of the amplitude loop (V)."""
    ctrl: float
    pk: float

    def lines(self, instance=INSTANCE):
        return [f".ic v({instance}.ctrl)={self.ctrl:.5f} v({instance}.pk)={self.pk:.5f}"]


def preset_lines(preset, instance=INSTANCE):
    """.ic lines for a deck, none where no preset is given."""
    return [] if preset is None else preset.lines(instance)


def short_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None, pk=None,
               stop_ns=SHORT_NS, steps=STEPS_PER_CYCLE):
    """The tank kicked from rest with ctrl (and pk, where given) preset, for stop_ns at steps
    a cycle."""
    lines, _ = vco.tank_circuit(header, includes, code, vco.Level(vi, vp), vdd, temp)
    h = 1 / (steps * FREQ_CEILING)
    nodes = ("tp", "tn", f"{INSTANCE}.ctrl", f"{INSTANCE}.pk", f"{INSTANCE}.rpk")
    lines += [f"ikick tp tn pulse({vco.kick_pulse(START_KICK)})",
              f".ic v({INSTANCE}.ctrl)={ctrl:.5f}"
              + ("" if pk is None else f" v({INSTANCE}.pk)={pk:.5f}"),
              ".control",
              f"tran {h / 2:.4e} {stop_ns * 1e-9:.4e} 0 {h:.4e}",
              f"wrdata loop.txt {' '.join(f'v({node})' for node in nodes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), nodes


def stress_deck(header, includes, code, vi, vp, vdd, preset, temp=None):
    """The tank kicked from rest with the loop preset to its settled state, for SHORT_NS, with
    the nets of every stress device recorded."""
    lines, paths = vco.tank_circuit(header, includes, code, vco.Level(vi, vp), vdd, temp)
    lines += [f"ikick tp tn pulse({vco.kick_pulse(START_KICK)})", *preset.lines()]
    terminals, nets = vco.stress_terminals(lines, paths)
    nets = ["tp", "tn", *(net for net in nets if net not in ("tp", "tn"))]
    lines += vco.record_lines(nets, SHORT_NS, STEPS_PER_CYCLE, "stress.txt")
    return "\n".join(lines), nets, terminals


def settled_stress(header, includes, code, vi, vp, vdd, preset, folder, temp=None):
    """Worst stress of each device group over the last WINDOW_NS of a preset run, and the
    amplitude there."""
    deck, nets, terminals = stress_deck(header, includes, code, vi, vp, vdd, preset, temp)
    spice.run(deck, folder, "stress")
    waves = measure.read_wrdata(Path(folder) / "stress.txt", nets)
    inside = waves["time"] >= waves["time"][-1] - WINDOW_NS * 1e-9
    swing = waves["tp"][inside] - waves["tn"][inside]
    return vco.group_stress(waves, terminals, inside), float((swing.max() - swing.min()) / 2)


def loop_error(path, nodes):
    """Mean of pk - rpk and of ctrl, the slope of ctrl (V/s), the last pk and the
    differential amplitude over the last WINDOW_NS of a short run."""
    waves = measure.read_wrdata(path, nodes)
    time = waves["time"]
    inside = time >= time[-1] - WINDOW_NS * 1e-9
    if np.count_nonzero(inside) < 10:
        raise SimulationError(f"{path}: too few points in the last {WINDOW_NS} ns")
    swing = waves["tp"][inside] - waves["tn"][inside]
    pk = waves[f"{INSTANCE}.pk"][inside]
    ctrl = waves[f"{INSTANCE}.ctrl"][inside]
    return {"error": float(np.mean(pk - waves[f"{INSTANCE}.rpk"][inside])),
            "ctrl": float(np.mean(ctrl)),
            "slope": float(np.polyfit(time[inside], ctrl, 1)[0]),
            "pk": float(pk[-1]),
            "amplitude": float((swing.max() - swing.min()) / 2)}


def offset_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None):
    """Operating point of the tank at rest with ctrl held and pk held OFFSET_STEP above and
    below rpk; the current into ctrl's source gives the error amplifier's offset."""
    lines, _ = vco.tank_circuit(header, includes, code, vco.Level(vi, vp), vdd, temp)
    lines += [f"vctrl {INSTANCE}.ctrl 0 {ctrl:.5f}",
              f"vpk {INSTANCE}.pk pk_ref 0",
              f"epk pk_ref 0 {INSTANCE}.rpk 0 1",
              ".control"]
    for k, offset in enumerate((-OFFSET_STEP, OFFSET_STEP)):
        lines += [f"alter vpk {offset:.4f}", "op", "let current = i(vctrl)",
                  f"echo offset_current{k} = $&current"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_offset(log):
    """pk - rpk (V) at which the error amplifier gives no current into ctrl."""
    figures = spice.parse_figures(log)
    try:
        low, high = figures["offset_current0"], figures["offset_current1"]
    except KeyError as err:
        raise SimulationError(f"amplitude loop: no {err.args[0]} in the offset run") from None
    if low == high:
        raise SimulationError("amplitude loop: the error amplifier does not respond to pk")
    return -OFFSET_STEP + 2 * OFFSET_STEP * low / (low - high)


def next_ctrl(runs):
    """Next preset of ctrl, a secant step on the error of the last two runs. A tank that does
    not oscillate asks for more current (lower ctrl)."""
    last = runs[-1]
    if last["amplitude"] < MIN_AMPLITUDE:
        return last["preset"] - 2 * FIRST_STEP
    running = [run for run in runs if run["amplitude"] >= MIN_AMPLITUDE]
    if len(running) < 2:
        return last["preset"] + (FIRST_STEP if last["error"] > 0 else -FIRST_STEP)
    before = running[-2]
    if last["preset"] == before["preset"]:
        raise SimulationError("amplitude loop: two runs at the same preset")
    gain = (last["error"] - before["error"]) / (last["preset"] - before["preset"])
    if gain >= 0:
        raise SimulationError("amplitude loop: the error does not fall as ctrl rises")
    return last["preset"] - last["error"] / gain


def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None, finish=False):
    """Preset of the amplitude loop at one code and control level, and the runs that found
    it. Short runs from rest find the ctrl at which pk - rpk equals the error amplifier's
    offset, a few millivolts that follow process and temperature. A start disturbs the bias
    lines, which recover over 40 to 70 ns, so with finish one run of SETTLE_NS from there,
    with pk preset and at SETTLE_STEPS a cycle, lets the loop itself take the last step, and
    its end is the preset. A run longer than a few nanoseconds needs that (the model tank takes
    it once and passes its step on); a short oscillator run does not, and it costs about a minute. Raise SimulationError when MAX_RUNS runs leave the error above TOLERANCE."""
    ctrl = GUESS * vdd if guess is None else guess
    runs = []
    for attempt in range(MAX_RUNS):
        where = Path(folder) / f"run{attempt}"
        log = spice.run(offset_deck(header, includes, code, vi, vp, vdd, ctrl, temp), where,
                        "offset")
        offset = amplifier_offset(log)
        deck, nodes = short_deck(header, includes, code, vi, vp, vdd, ctrl, temp)
        spice.run(deck, where, "loop")
        figures = loop_error(where / "loop.txt", nodes)
        runs.append({**figures, "preset": ctrl, "offset": offset,
                     "error": figures["error"] - offset})
        last = runs[-1]
        if last["amplitude"] >= MIN_AMPLITUDE and abs(last["error"]) < TOLERANCE:
            break
        ctrl = min(max(next_ctrl(runs), 0.05), vdd - 0.1)
    else:
        raise SimulationError(f"{folder}: amplitude loop error {runs[-1]['error'] * 1e3:+.2f} "
                              f"mV after {MAX_RUNS} runs")
    if not finish:
        return Preset(ctrl, last["pk"]), runs
    where = Path(folder) / "settle"
    deck, nodes = short_deck(header, includes, code, vi, vp, vdd, ctrl, temp, last["pk"],
                             SETTLE_NS, SETTLE_STEPS)
    spice.run(deck, where, "loop")
    waves = measure.read_wrdata(where / "loop.txt", nodes)
    final = {**loop_error(where / "loop.txt", nodes), "preset": ctrl,
             "ctrl": float(waves[f"{INSTANCE}.ctrl"][-1])}
    runs.append(final)
    return Preset(final["ctrl"], final["pk"]), runs
