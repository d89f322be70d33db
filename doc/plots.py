#!/usr/bin/env python3
"""Plots for the datasheet from one sign-off run: tuning curves of the vco bench at every
corner, the lock transient of the loop bench and output phase noise of the noise bench."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sugel import loop, measure, noise, spice, tuning  # noqa: E402
from sugel.point import BenchError  # noqa: E402

OUT = ROOT / "doc"
CORNERS = ("typical", "slow", "fast")
LOOP_POINT = ("typical", 32)
NOISE_POINT = ("slow", 32)
CURVE_POINTS = 9
BAND_GHZ = (6.2, 6.4)
OSCILLATOR = ("vco_core", "vco_amp", "vco_bank", "varactor", "coil_pi")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)


class PlotError(Exception):
    pass


def point_folder(spec, bench, corner, ndiv=None):
    # signoff run names a point typical_ndiv_32, signoff sim --at ndiv=32 names it typical_ndiv_32.0
    names = [corner] if ndiv is None else [f"{corner}_ndiv_{ndiv}", f"{corner}_ndiv_{ndiv}.0"]
    found = [spec / bench / name for name in names if (spec / bench / name).is_dir()]
    if not found:
        raise PlotError(f"{spec / bench}: no run folder {' or '.join(names)}")
    if len(found) > 1:
        raise PlotError(f"{spec / bench}: both {' and '.join(names)}, so the point is ambiguous")
    return found[0]


def read_figures(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return spice.parse_figures(path.read_text())


def figure(figures, name, folder):
    if name not in figures:
        raise PlotError(f"{folder / 'command.log'}: no figure {name}")
    return figures[name]


def netlists(folder, cells=None):
    """How the cells that a plot rests on were simulated, from the run's cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing, so the netlists of the run are unknown")
    extracted = EXTRACTED.findall(path.read_text())
    if cells is not None:
        extracted = [cell for cell in extracted if cell in cells]
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, the rest schematic"


def label(corner, ndiv=None):
    return corner if ndiv is None else f"{corner}, N = {ndiv}"


def tuning_curves(folders, commit):
    fig, axes = plt.subplots(1, len(folders), figsize=(10, 4), sharey=True, layout="constrained")
    colours = plt.cm.viridis(np.linspace(0, 1, tuning.CODES))
    notes = set()
    for ax, (corner, folder) in zip(axes, folders.items()):
        figures = read_figures(folder)
        vis = []
        while f"curve_vi{len(vis)}_v" in figures:
            vis.append(figures[f"curve_vi{len(vis)}_v"])
        if len(vis) < CURVE_POINTS:
            raise PlotError(f"{folder / 'command.log'}: {len(vis)} points of VI "
                            f"(curve_vi<k>_v), {CURVE_POINTS} needed")
        for code in range(tuning.CODES):
            freqs = [figure(figures, f"code{code}_vi{k}_ghz", folder) for k in range(len(vis))]
            ax.plot(vis, freqs, "o-", ms=2, lw=0.8, color=colours[code])
        for band in BAND_GHZ:
            ax.axhline(band, color="red", lw=0.6, ls="--")
            ax.annotate(f"{band} GHz", (vis[0], band), xytext=(2, 2),
                        textcoords="offset points", fontsize=7, color="red")
        vref = figure(figures, "vref_v", folder)
        ax.set_title(f"{corner}, VP = VREF = {vref:.3f} V", fontsize=9)
        ax.set_xlabel("VI (V)")
        ax.grid(True, lw=0.3)
        notes.add(netlists(folder, OSCILLATOR))
    axes[0].set_ylabel("frequency (GHz)")
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, tuning.CODES - 1))
    fig.colorbar(scale, ax=axes, label="bank code", pad=0.01)
    fig.suptitle(f"vco bench, sign-off run of commit {commit}: oscillator tuning at every bank "
                 f"code ({'; '.join(sorted(notes))})", fontsize=9)
    return fig


def cycle_errors(figures, folder, prefix):
    errors = []
    for k in range(1, loop.COUNTED + 1):
        name = f"{prefix}cycle{k}_phase_error_ps"
        if name in figures:
            errors.append(figures[name])
        elif figure(figures, f"cycle{k}_fdiv_edges", folder) != 1:
            # the bench gives no error for a cycle without exactly one divider edge
            errors.append(np.nan)
        else:
            raise PlotError(f"{folder / 'command.log'}: no figure {name}")
    return np.array(errors)


def lock_transient(folder, point, commit):
    figures = read_figures(folder)
    measured = cycle_errors(figures, folder, "")
    predicted = cycle_errors(figures, folder, "model_")
    waves = measure.read_wrdata(folder / "loop.txt", loop.WAVES)
    time = waves["time"]

    # the record ends just after the counted cycles, so its last reference edges are theirs
    ref = loop.edges(waves, "ref", float(np.max(waves["ref"])))
    if ref.size < loop.COUNTED:
        raise PlotError(f"{folder / 'loop.txt'}: {ref.size} reference edges, "
                        f"{loop.COUNTED} needed")
    counted = ref[-loop.COUNTED:] * 1e9

    fig, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(counted, measured, "o-", ms=4, label="transistors")
    axes[0].plot(counted, predicted, "x--", ms=5, label="loop model")
    axes[0].set_ylabel("FDIV - REF (ps)")
    axes[0].legend(fontsize=7)
    for ax, node in zip(axes[1:], ("vp", "vi")):
        ax.plot(time * 1e9, waves[node], lw=0.8)
        ax.set_ylabel(f"{node.upper()} (V)")
    for ax in axes:
        ax.axvspan(0, loop.LEAD_IN * 1e9, color="grey", alpha=0.15, lw=0)
        ax.grid(True, lw=0.3)
    axes[1].annotate("lead-in", (loop.LEAD_IN * 1e9 / 2, 0.9), xycoords=("data", "axes fraction"),
                     ha="center", fontsize=7)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"loop bench at {label(*point)}, sign-off run of commit {commit}\n"
                      f"whole loop on transistors ({netlists(folder)}), "
                      f"{loop.PHASE_STEP * 1e12:.0f} ps step", fontsize=8)
    fig.tight_layout()
    return fig


def phase_noise(folder, point, commit):
    path = folder / "phase_noise.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = path.read_text().splitlines()
    names = rows[0].split(",")
    try:
        data = np.array([[float(x) for x in row.split(",")] for row in rows[1:]])
    except ValueError as err:
        raise PlotError(f"{path}: not a number ({err})") from err
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: rows do not match the header's {len(names)} columns")
    for needed in ("offset_hz", "total", "free_running"):
        if needed not in names:
            raise PlotError(f"{path}: no column {needed}")

    offsets = data[:, names.index("offset_hz")]
    sources = [name for name in names if name not in ("offset_hz", "total", "free_running")]
    # dark shades of tab20 first, then the light ones
    colours = [plt.cm.tab20((2 * k) % 20 + (2 * k // 20) % 2) for k in range(len(sources))]
    fig, ax = plt.subplots(figsize=(7.5, 4.5))
    for k, source in enumerate(sources):
        ax.semilogx(offsets, noise.dbc(data[:, names.index(source)]), lw=0.9, label=source,
                    color=colours[k], ls="-" if source.startswith("vco_") else "-.")
    ax.semilogx(offsets, noise.dbc(data[:, names.index("total")]), "k", lw=1.6, label="total")
    ax.semilogx(offsets, noise.dbc(data[:, names.index("free_running")]), "k--", lw=0.8,
                label="oscillator, free running")
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"noise bench at {label(*point)}, sign-off run of commit {commit}\n"
                 f"output phase noise by source ({netlists(folder)}),\n"
                 "an estimate from simulated device noise through the loop model", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    fig.tight_layout()
    return fig


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py SIGNOFF_SPEC_FOLDER COMMIT", file=sys.stderr)
        return 2
    spec, commit = Path(argv[1]), argv[2]
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder (make signoff writes it)")
        vco_folders = {corner: point_folder(spec, "vco", corner) for corner in CORNERS}
        loop_folder = point_folder(spec, "loop", *LOOP_POINT)
        noise_folder = point_folder(spec, "noise", *NOISE_POINT)

        # every plot is drawn before any is written, so a failure leaves the old set whole
        figures = {"tuning_curves.png": tuning_curves(vco_folders, commit),
                   "lock_transient.png": lock_transient(loop_folder, LOOP_POINT, commit),
                   "phase_noise.png": phase_noise(noise_folder, NOISE_POINT, commit)}
    except (PlotError, BenchError, measure.MeasureError) as err:
        print(f"plots.py: {err}", file=sys.stderr)
        return 1
    for name, fig in figures.items():
        fig.savefig(OUT / name, dpi=80)
        print(f"wrote {OUT / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
