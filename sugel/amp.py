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
TOLERANCE = 5e4  # V/s of ctrl, 0.05 mV/ns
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


def short_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None, pk=None):
    """The tank kicked from rest with ctrl (and pk, where given) preset, for SHORT_NS at
    STEPS_PER_CYCLE."""
    lines, _ = vco.stress_circuit(header, includes, code, vco.Level(vi, vp), vdd, temp)
    lines = [line for line in lines if not line.startswith("ikick")]
    h = 1 / (STEPS_PER_CYCLE * FREQ_CEILING)
    nodes = ("tp", "tn", f"{INSTANCE}.ctrl", f"{INSTANCE}.pk", f"{INSTANCE}.rpk")
    lines += [f"ikick tp tn pulse({vco.kick_pulse(START_KICK)})",
              f".ic v({INSTANCE}.ctrl)={ctrl:.5f}"
              + ("" if pk is None else f" v({INSTANCE}.pk)={pk:.5f}"),
              ".control",
              f"tran {h / 2:.4e} {SHORT_NS * 1e-9:.4e} 0 {h:.4e}",
              f"wrdata loop.txt {' '.join(f'v({node})' for node in nodes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), nodes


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


def next_ctrl(runs):
    """Next preset of ctrl from the runs so far: between the two nearest presets on either
    side of zero slope where there are such, else a secant step on the last two. A tank that
    does not oscillate asks for more current (lower ctrl). The loop is settled where ctrl
    stands still, which is not exactly where the mean of pk meets rpk, because the error
    amplifier has a few millivolts of offset at slow and -40 C."""
    last = runs[-1]
    if last["amplitude"] < MIN_AMPLITUDE:
        return last["preset"] - 2 * FIRST_STEP
    running = [run for run in runs if run["amplitude"] >= MIN_AMPLITUDE]
    rising = [run for run in running if run["slope"] > 0]
    falling = [run for run in running if run["slope"] < 0]
    if rising and falling:
        low = max(rising, key=lambda run: run["preset"])
        high = min(falling, key=lambda run: run["preset"])
        share = low["slope"] / (low["slope"] - high["slope"])
        return low["preset"] + share * (high["preset"] - low["preset"])
    if len(running) < 2:
        return last["preset"] + (FIRST_STEP if last["slope"] > 0 else -FIRST_STEP)
    before = running[-2]
    if last["preset"] == before["preset"]:
        raise SimulationError("amplitude loop: two runs at the same preset")
    gain = (last["slope"] - before["slope"]) / (last["preset"] - before["preset"])
    if gain >= 0:
        raise SimulationError("amplitude loop: ctrl's slope does not fall as ctrl rises")
    # a secant step no longer than FIRST_STEP, because the slope is read to 0.03 mV/ns or so
    step = -last["slope"] / gain
    return last["preset"] + max(-FIRST_STEP, min(FIRST_STEP, step))


def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None):
    """Preset of the amplitude loop at one code and control level, and the runs that found
    it. Raise SimulationError when MAX_RUNS runs leave ctrl moving faster than TOLERANCE."""
    ctrl = GUESS * vdd if guess is None else guess
    pk = None
    runs = []
    for attempt in range(MAX_RUNS):
        deck, nodes = short_deck(header, includes, code, vi, vp, vdd, ctrl, temp, pk)
        where = Path(folder) / f"run{attempt}"
        spice.run(deck, where, "loop")
        runs.append({"preset": ctrl, **loop_error(where / "loop.txt", nodes)})
        last = runs[-1]
        if last["amplitude"] >= MIN_AMPLITUDE and abs(last["slope"]) < TOLERANCE:
            return Preset(ctrl, last["pk"]), runs
        if last["amplitude"] >= MIN_AMPLITUDE:
            pk = last["pk"]
        ctrl = min(max(next_ctrl(runs), 0.05), vdd - 0.1)
    raise SimulationError(f"{folder}: ctrl still moves {runs[-1]['slope'] * 1e-6:+.3f} mV/ns "
                          f"after {MAX_RUNS} runs")
