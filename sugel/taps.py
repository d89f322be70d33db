"""Ladder taps of the loop filter at one corner, from a DC run of lpf."""

from pathlib import Path

from sugel import spice
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TAPS = ("vref", "vi_lo", "vi_mid", "vi_hi")


def taps_deck(header, netlist, vdd, temp=None):
    lines = ["* lpf ladder taps", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in netlist]
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vsel1 vi_sel1 0 {vdd}",
        "vsel0 vi_sel0 0 0",
        f"ven pump_en 0 {vdd}",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        ".control",
        "op",
        "let vref = v(xlpf.vref)",
        "let vi_lo = v(xlpf.vi_lo)",
        "let vi_mid = v(xlpf.vi_mid)",
        "let vi_hi = v(xlpf.vi_hi)",
        "print vref vi_lo vi_mid vi_hi",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def taps_from_log(text, vdd):
    """Tap voltages (V) from the run's log; each must lie strictly between 0 and vdd and
    rise from VI_LO through VI_MID to VI_HI."""
    figures = spice.parse_figures(text)
    missing = [name for name in TAPS if name not in figures]
    if missing:
        raise SimulationError("taps run printed no " + ", ".join(missing))
    taps = {name: figures[name] for name in TAPS}
    if not all(0 < value < vdd for value in taps.values()):
        raise SimulationError(f"taps outside 0..{vdd} V: {taps}")
    if not taps["vi_lo"] < taps["vi_mid"] < taps["vi_hi"]:
        raise SimulationError(f"VI taps out of order: {taps}")
    return taps


def taps_at(header, netlist, vdd, folder, temp=None):
    """VREF, VI_LO, VI_MID and VI_HI (V) at the header's corner, at vdd and, when given,
    at temp in place of the header's temperature."""
    deck = taps_deck(header, netlist, vdd, temp)
    return taps_from_log(spice.run(deck, Path(folder), "taps"), vdd)
