#!/usr/bin/env python3
"""Plots for the datasheet: lock transient of a loop run, tuning curves of a vco run and
output phase noise of a noise run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sugel import loop, measure, spice  # noqa: E402

OUT = ROOT / "doc"


def lock_transient(run, name):
    waves = measure.read_wrdata(run / "loop.txt", loop.WAVES)
    time = waves["time"]
    vdd = float(np.max(waves["ref"]))
    ref = measure.crossings(time, waves["ref"], vdd / 2)
    fdiv = measure.crossings(time, waves["fdiv"], vdd / 2)
    pairs = [(r, fdiv[np.argmin(np.abs(fdiv - r))]) for r in ref]
    # lead-in edges, before the pumps are on, are left out
    pairs = [(r, f) for r, f in pairs if abs(f - r) < 1e-9 and r > loop.LEAD_IN]
    fig, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot([r * 1e9 for r, _ in pairs], [(f - r) * 1e12 for r, f in pairs], "o-")
    axes[0].set_ylabel("FDIV - REF (ps)")
    axes[1].plot(time * 1e9, waves["vp"])
    axes[1].set_ylabel("VP (V)")
    axes[2].plot(time * 1e9, waves["vi"])
    axes[2].set_ylabel("VI (V)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"{name}: whole loop on transistors, 150 ps step (schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "lock_transient.png", dpi=80)


def tuning_curves(run, name):
    figures = spice.parse_figures((run / "command.log").read_text())
    levels = [figures[f"vi_{level}_v"] for level in ("lo", "mid", "hi")]
    fig, ax = plt.subplots(figsize=(6, 4))
    colours = plt.cm.viridis(np.linspace(0, 1, 32))
    for code in range(32):
        freqs = [figures[f"code{code}_{level}_ghz"] for level in ("lo", "mid", "hi")]
        ax.plot(levels, freqs, "o-", ms=2, lw=0.8, color=colours[code],
                label=f"code {code}" if code % 8 == 0 or code == 31 else None)
    ax.axhline(6.2, color="grey", lw=0.5)
    ax.axhline(6.4, color="grey", lw=0.5)
    ax.set_xlabel("VI (V), VP at VREF")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"{name}: oscillator tuning, every bank code (schematic)", fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(OUT / "tuning_curves.png", dpi=80)


def phase_noise(run, name):
    rows = (run / "phase_noise.csv").read_text().splitlines()
    names = rows[0].split(",")
    data = np.array([[float(x) for x in row.split(",")] for row in rows[1:]])
    offsets = data[:, 0]
    fig, ax = plt.subplots(figsize=(6, 4.5))
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for k, source in enumerate(names[1:], 1):
        if source == "free_running":
            ax.semilogx(offsets, 10 * np.log10(data[:, k] / 2), "k--", lw=0.8,
                        label="oscillator, free running")
        elif source == "total":
            ax.semilogx(offsets, 10 * np.log10(data[:, k] / 2), "k", lw=1.6, label="total")
        else:
            ax.semilogx(offsets, 10 * np.log10(data[:, k] / 2), lw=0.9, label=source,
                        color=colours[(2 * k) % 20 + (k // 10)])
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"{name}: output phase noise by source\n(estimate from simulated device "
                 "noise through the loop model)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / "phase_noise.png", dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plots.py LOOP_RUN_FOLDER VCO_RUN_FOLDER NOISE_RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    lock_transient(Path(sys.argv[1]), Path(sys.argv[1]).name)
    tuning_curves(Path(sys.argv[2]), f"vco bench, {Path(sys.argv[2]).name}")
    phase_noise(Path(sys.argv[3]), f"noise bench, {Path(sys.argv[3]).name}")
