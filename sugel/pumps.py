"""Static pump currents at given trims and output voltages."""

from sugel import spice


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


def currents_deck(header, includes, ptrim, itrim, vp, vi, vdd):
    """Deck that holds VP and VI and prints the pump and calibration currents.

    The pumps hold their own reference core and have a supply of their own.
    """
    includes = [str(p) for p in includes]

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
xpumps vdd_p 0 vdd up upb dn dnb vp vi ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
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


def pump_currents(header, includes, ptrim, itrim, vp, vi, vdd, folder):
    """Pump and calibration currents in amperes, positive when flowing the named way.

    Also returns the idle and disabled output currents (into the node) and the supply
    current of the pumps when idle and when disabled.
    """
    deck = currents_deck(header, includes, ptrim, itrim, vp, vi, vdd)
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
