"""Charge per pump pulse from the reference buffer, the PFD and the pumps, against the
static pump currents times the pulse widths that the PFD produced."""

from pathlib import Path

from sugel import measure, pumps, spice
from sugel.point import BenchError

TREF = 5e-9
EDGE = 100e-12
SOURCE_IMPEDANCE = 100.0
CONTROL_IMPEDANCE = 1e3
TRIM = 14
FIRST_EDGE = 1e-9
ENABLE_AT = 4.2e-9
STEP = 5e-12

# the first reference cycle is held by PFD_EN low; the errors alternate in sign so that
# VP and VI stay near their set values
ERRORS = [300e-12, -300e-12, 150e-12, -150e-12, 50e-12, -50e-12]
HELD_ERROR = 300e-12

# ladder taps as shares of VDD
VREF_SHARE = 0.6
VI_LO_SHARE = 0.263
VI_MID_SHARE = 0.505
VI_HI_SHARE = 0.746
VP_SWING = 0.15

# the divider's buffer is slower than the reference buffer by about this much
FDIV_LEAD = 4e-12

LIMIT_PCT = 5.0



def hold_lines(node, volts):
    """VP or VI held through 200 ohm onto a CI-sized capacitor, so that the largest pulse moves
    VP by about 40 mV and VI by 4 mV, and the node settles within each cycle."""
    return [f"xhold_c_{node} {node} 0 cap_cmim w=57.7u l=57.7u",
            f"xhold_r_{node} {node} {node}_set 0 rppd w=4u l=3u",
            f"vhold_{node} {node}_set 0 {volts:.4f}"]


def points(vdd):
    """Operating points as (name, VP, VI): VP at VREF and VREF +- 0.15 V, VI at the window
    ends and the middle."""
    vref = VREF_SHARE * vdd
    return [("mid", vref, VI_MID_SHARE * vdd),
            ("high", vref + VP_SWING, VI_HI_SHARE * vdd),
            ("low", vref - VP_SWING, VI_LO_SHARE * vdd)]


def clock_pwl(edges, vdd, high=TREF / 2, edge=EDGE):
    points_ = [(0.0, 0.0)]
    for t in edges:
        for time, level in ((t - edge / 2, 0.0), (t + edge / 2, vdd),
                            (t + high - edge / 2, vdd), (t + high + edge / 2, 0.0)):
            if time <= points_[-1][0]:
                raise BenchError("clock edges overlap")
            points_.append((time, level))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points_)


def reference_edges():
    return [FIRST_EDGE + k * TREF for k in range(len(ERRORS) + 1)]


def divider_edges():
    errors = [HELD_ERROR, *ERRORS]
    return [t + e - FDIV_LEAD for t, e in zip(reference_edges(), errors)]


def control_lines(vdd, ptrim, itrim):
    levels = {"pump_en": 1, "calp_up": 0, "calp_dn": 0, "cali_up": 0}
    for name, code in (("ptrim", ptrim), ("itrim", itrim)):
        for b in range(5):
            levels[f"{name}{b}"] = (code >> b) & 1
    lines = [f"vcontrol_high control_high 0 {vdd}", "vcontrol_low control_low 0 0"]
    for name, level in levels.items():
        source = "control_high" if level else "control_low"
        lines.append(f"rcontrol_{name} {source} {name} {CONTROL_IMPEDANCE:g}")
    return lines


def pulse_deck(point, vp, vi, wave_file, ptrim=TRIM, itrim=TRIM):
    vdd = point.vdd
    tstop = reference_edges()[-1] + TREF
    lines = [f"sugel charge, {point.corner}, vp {vp:.4f} vi {vi:.4f}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(spice.STDCELLS)]]
    lines += [
        ".option method=trap",
        ".save v(up) v(dn) i(vmeter_p) i(vmeter_i) v(vp) v(vi)",
        f"vdd vdd 0 {vdd}",
        "",
        "* reference and divider edges through a source impedance",
        f"vrefin refin_src 0 pwl({clock_pwl(reference_edges(), vdd)})",
        f"rrefin refin_src refin {SOURCE_IMPEDANCE:g}",
        "xref vdd 0 refin ref clk2 refbuf",
        "xclk2_load clk2_logic clk2 vdd 0 sg13g2_inv_1",
        f"vfdiv fdiv_src 0 pwl({clock_pwl(divider_edges(), vdd)})",
        f"rfdiv fdiv_src fdiv_in {SOURCE_IMPEDANCE:g}",
        "xfdiv fdiv fdiv_in vdd 0 sg13g2_buf_2",
        "xfdiv_load fdiv_logic fdiv vdd 0 sg13g2_inv_1",
        "cw_fdiv fdiv 0 6f",
        "",
        "* detector, held through the first cycle",
        f"vpfd_en pfd_en_src 0 pwl(0 0 {ENABLE_AT - EDGE / 2:.6e} 0 "
        f"{ENABLE_AT + EDGE / 2:.6e} {vdd})",
        f"rpfd_en pfd_en_src pfd_en {CONTROL_IMPEDANCE:g}",
        "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd",
        "cw_up up 0 4f",
        "cw_upb upb 0 4f",
        "cw_dn dn 0 4f",
        "cw_dnb dnb 0 4f",
        "",
        "* pumps and their bias",
        pumps.DEFAULT_BIAS,
        *control_lines(vdd, ptrim, itrim),
        "xcp vdd 0 up upb dn dnb vp_pump vi_pump iref_cp ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        "vmeter_p vp_pump vp 0",
        "vmeter_i vi_pump vi 0",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
        "",
        "* vp and vi held",
        *hold_lines("vp", vp),
        *hold_lines("vi", vi),
        f".tran {STEP:.3e} {tstop:.6e}",
        ".control",
        "run",
        f"wrdata {wave_file} v(up) v(dn) i(vmeter_p) i(vmeter_i) v(vp) v(vi)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def windows():
    """One reference period about each measured cycle's reference edge."""
    return [(t - 2e-9, t + 3e-9) for t in reference_edges()[1:]]


def measure_point(point, name, vp, vi, folder, log=print):
    folder = Path(folder)
    static = pumps.pump_currents(point.header, [*point.netlist], TRIM, TRIM, vp, vi, point.vdd,
                                 folder / f"{name}_static")
    wave = f"{name}.txt"
    spice.run(pulse_deck(point, vp, vi, wave), folder / name, name)
    waves = measure.read_wrdata(folder / name / wave, ["up", "dn", "ip", "ii", "vp", "vi"])
    time = waves["time"]
    spans = windows()
    widths = measure.pulse_widths(time, waves["up"], waves["dn"], point.vdd / 2, spans)
    held = measure.window_max(time, waves["up"], 0.0, reference_edges()[1] - 2e-9)
    held = max(held, measure.window_max(time, waves["dn"], 0.0, reference_edges()[1] - 2e-9))
    if held > 0.1 * point.vdd:
        raise BenchError(f"{name}: UP or DN reached {held:.3f} V while PFD_EN was low")

    results = {}
    for pump, key, up, dn, idle in (("proportional", "ip", "ip_up", "ip_dn", "ip_idle"),
                                    ("integral", "ii", "ii_up", "ii_dn", "ii_idle")):
        charges = measure.window_charges(time, waves[key], spans, idle=static[idle])
        errors = []
        for error, (w_up, w_dn), charge in zip(ERRORS, widths, charges):
            pct = measure.charge_error_pct(charge, w_up, w_dn, static[up], static[dn])
            errors.append(pct)
            expected = static[up] * w_up - static[dn] * w_dn
            log(f"  {name:4s} {pump:12s} {error * 1e12:+6.0f} ps  width {(w_up - w_dn) * 1e12:+8.2f} ps"
                f"  charge {charge * 1e15:+8.2f} fC  static {expected * 1e15:+8.2f} fC"
                f"  error {pct:+6.2f} %")
        results[pump] = errors
    swing = {"vp": float(abs(waves["vp"] - vp).max()), "vi": float(abs(waves["vi"] - vi).max())}
    return static, results, swing


def run_point(point, log=print):
    folder = point.folder / "charge"
    worst = {"proportional": 0.0, "integral": 0.0}
    for name, vp, vi in points(point.vdd):
        static, results, swing = measure_point(point, name, vp, vi, folder, log)
        log(f"ip_up_ua_{name} = {static['ip_up'] * 1e6:.3f}")
        log(f"ip_dn_ua_{name} = {static['ip_dn'] * 1e6:.3f}")
        log(f"ii_up_ua_{name} = {static['ii_up'] * 1e6:.3f}")
        log(f"ii_dn_ua_{name} = {static['ii_dn'] * 1e6:.3f}")
        log(f"vp_swing_mv_{name} = {swing['vp'] * 1e3:.2f}")
        log(f"vi_swing_mv_{name} = {swing['vi'] * 1e3:.2f}")
        for pump, errors in results.items():
            here = max(abs(e) for e in errors)
            log(f"{pump}_error_pct_{name} = {here:.3f}")
            worst[pump] = max(worst[pump], here)
    for pump, value in worst.items():
        log(f"{pump}_error_pct = {value:.3f}")
    log(f"error_pct = {max(worst.values()):.3f}")
