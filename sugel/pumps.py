"""Static pump currents at given trims and output voltages."""

from pathlib import Path

from sugel import spice

ROOT = Path(__file__).resolve().parents[1]
BIAS_CELL = ROOT / "cells" / "bias_bm.spice"

DEFAULT_BIAS = """xbias vdd 0 vdd iref_cp iref_vco iref_cml bias_bm
xm_vco_load iref_vco iref_vco 0 0 sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
xc_cml_load iref_cml 0 cap_cmim w=45u l=45u
"""

# name, UP, DN, PUMP_EN, CALP_UP, CALP_DN, CALI_UP
# PFD_EN is low whenever PUMP_EN is, so the disabled state has UP and DN low as well
STATES = [
    ("up", 1, 0, 1, 0, 0, 0),
    ("dn", 0, 1, 1, 0, 0, 0),
    ("idle", 0, 0, 1, 0, 0, 0),
    ("off", 0, 0, 0, 0, 0, 0),
    ("cal_up", 0, 0, 0, 1, 0, 1),
    ("cal_dn", 0, 0, 0, 0, 1, 0),
]

INPUTS = ("up", "upb", "dn", "dnb", "pump_en", "calp_up", "calp_dn", "cali_up")


def _bits(code, name):
    if not 0 <= code <= 31:
        raise ValueError(f"{name} {code} outside 0..31")
    return [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]


def _levels(state, vdd):
    _, up, dn, enable, calp_up, calp_dn, cali_up = state
    logic = dict(up=up, upb=1 - up, dn=dn, dnb=1 - dn, pump_en=enable,
                 calp_up=calp_up, calp_dn=calp_dn, cali_up=cali_up)
    return {k: v * vdd for k, v in logic.items()}


def currents_deck(header, includes, ptrim, itrim, vp, vi, vdd, bias_lines=None):
    """Deck that holds VP and VI and prints the pump and calibration currents.

    bias_lines must feed node iref_cp from node vdd; the pumps have their own supply.
    """
    includes = [str(p) for p in includes]
    if bias_lines is None:
        bias_lines = DEFAULT_BIAS
        if not spice.defines(includes, "bias_bm"):
            includes.append(str(BIAS_CELL))

    trims = []
    for name, code in (("ptrim", ptrim), ("itrim", itrim)):
        for b, level in zip((4, 3, 2, 1, 0), _bits(code, name)):
            trims.append(f"v{name}{b} {name}{b} 0 {level * vdd}")

    first = _levels(STATES[0], vdd)
    sources = []
    for name in INPUTS:
        sources.append(f"v{name} {name}_src 0 {first[name]}")
        sources.append(f"r{name} {name}_src {name} 1k")

    steps = []
    for state in STATES:
        levels = _levels(state, vdd)
        steps += [f"alter v{name} = {levels[name]}" for name in INPUTS]
        tag = state[0]
        steps += ["op",
                  f"let vp_{tag} = i(vvp)",
                  f"let vi_{tag} = i(vvi)",
                  f"let idd_{tag} = -i(vdd_pumps)",
                  f"print vp_{tag} vi_{tag} idd_{tag}"]
    control = "\n".join(steps)

    return f"""pump currents ptrim {ptrim} itrim {itrim} vp {vp} vi {vi}
{header}
{"".join(f".include {p}{chr(10)}" for p in includes)}
vdd vdd 0 {vdd}
vdd_pumps vdd_p 0 {vdd}
{bias_lines}
xpumps vdd_p 0 up upb dn dnb vp vi iref_cp ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps
vvp vp 0 {vp}
vvi vi 0 {vi}
{chr(10).join(trims)}
{chr(10).join(sources)}
.control
{control}
.endc
.end
"""


def pump_currents(header, includes, ptrim, itrim, vp, vi, vdd, folder, bias_lines=None):
    """Pump and calibration currents in amperes, positive when flowing the named way.

    Also returns the idle and disabled output currents (into the node) and the supply
    current of the pumps when idle and when disabled.
    """
    deck = currents_deck(header, includes, ptrim, itrim, vp, vi, vdd, bias_lines)
    log = spice.run(deck, folder, f"pumps_p{ptrim}_i{itrim}")
    figures = spice.parse_figures(log)
    try:
        result = {
            "ip_up": figures["vp_up"],
            "ip_dn": -figures["vp_dn"],
            "ii_up": figures["vi_up"],
            "ii_dn": -figures["vi_dn"],
            "calp_up": figures["vp_cal_up"],
            "calp_dn": -figures["vp_cal_dn"],
            "cali_up": figures["vi_cal_up"],
            "ip_idle": figures["vp_idle"],
            "ii_idle": figures["vi_idle"],
            "ip_off": figures["vp_off"],
            "ii_off": figures["vi_off"],
            "idd_idle": figures["idd_idle"],
            "idd_off": figures["idd_off"],
        }
    except KeyError as missing:
        raise spice.SimulationError(f"pump deck printed no {missing}") from None
    return result
