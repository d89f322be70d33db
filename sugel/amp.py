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
MAX_RUNS = 6
TOLERANCE = 0.5e-3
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


def short_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None):
    """The tank kicked from rest with ctrl preset, for SHORT_NS at STEPS_PER_CYCLE."""
    lines, _ = vco.tank_circuit(header, includes, code, vco.Level(vi, vp), vdd, temp)
    h = 1 / (STEPS_PER_CYCLE * FREQ_CEILING)
    nodes = ("tp", "tn", f"{INSTANCE}.ctrl", f"{INSTANCE}.pk", f"{INSTANCE}.rpk")
    lines += [f"ikick tp tn pulse({vco.kick_pulse(START_KICK)})",
              f".ic v({INSTANCE}.ctrl)={ctrl:.5f}",
              ".control",
              f"tran {h / 2:.4e} {SHORT_NS * 1e-9:.4e} 0 {h:.4e}",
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
    """Mean of pk - rpk and of ctrl, the last pk and the differential amplitude over the
    last WINDOW_NS of a short run."""
    waves = measure.read_wrdata(path, nodes)
    time = waves["time"]
    inside = time >= time[-1] - WINDOW_NS * 1e-9
    if np.count_nonzero(inside) < 10:
        raise SimulationError(f"{path}: too few points in the last {WINDOW_NS} ns")
    swing = waves["tp"][inside] - waves["tn"][inside]
    pk = waves[f"{INSTANCE}.pk"][inside]
    return {"error": float(np.mean(pk - waves[f"{INSTANCE}.rpk"][inside])),
            "ctrl": float(np.mean(waves[f"{INSTANCE}.ctrl"][inside])),
            "pk": float(pk[-1]),
            "amplitude": float((swing.max() - swing.min()) / 2)}


def next_ctrl(runs):
    """Secant step of the preset on the error from the last two runs; a tank that does not
    oscillate asks for more current (lower ctrl). The preset, not ctrl in the window, is
    stepped, because ctrl moves a few millivolts while the tank and pk come up and a later
    run starts the same way."""
    last = runs[-1]
    if last["amplitude"] < MIN_AMPLITUDE:
        return last["preset"] - 2 * FIRST_STEP
    if len(runs) < 2 or runs[-2]["amplitude"] < MIN_AMPLITUDE:
        return last["preset"] + (FIRST_STEP if last["error"] > 0 else -FIRST_STEP)
    before = runs[-2]
    if last["preset"] == before["preset"]:
        raise SimulationError("amplitude loop: two runs at the same preset")
    slope = (last["error"] - before["error"]) / (last["preset"] - before["preset"])
    if slope >= 0:
        raise SimulationError("amplitude loop: the error does not fall as ctrl rises")
    return last["preset"] - last["error"] / slope


def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None):
    """Preset of the amplitude loop at one code and control level, and the runs that found
    it. Raise SimulationError when MAX_RUNS runs leave the error above TOLERANCE."""
    ctrl = GUESS * vdd if guess is None else guess
    runs = []
    for attempt in range(MAX_RUNS):
        deck, nodes = short_deck(header, includes, code, vi, vp, vdd, ctrl, temp)
        where = Path(folder) / f"run{attempt}"
        spice.run(deck, where, "loop")
        runs.append({"preset": ctrl, **loop_error(where / "loop.txt", nodes)})
        last = runs[-1]
        if last["amplitude"] >= MIN_AMPLITUDE and abs(last["error"]) < TOLERANCE:
            return Preset(ctrl, last["pk"]), runs
        ctrl = min(max(next_ctrl(runs), 0.05), vdd - 0.1)
    raise SimulationError(f"{folder}: amplitude loop error {runs[-1]['error'] * 1e3:+.2f} mV "
                          f"after {MAX_RUNS} runs")
