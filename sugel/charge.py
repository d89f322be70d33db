"""Charge per pump pulse against the static pump currents times the PFD's pulse widths."""

from pathlib import Path

from sugel import blocks, measure, pumps, spice, taps as ladder

TREF = 5e-9
EDGE = 100e-12
SOURCE_IMPEDANCE = 100.0
CONTROL_IMPEDANCE = 1e3
TRIM = 14
STEP = 10e-12

# PFD_EN starts low, so both flops start reset
ENABLE_AT = 1.5e-9
FIRST_EDGE = 2.5e-9

# the errors alternate in sign, so that VP and VI stay near their set values
ERRORS = [300e-12, -300e-12, 150e-12, -150e-12, 50e-12, -50e-12]

# the divider's buffer is slower than the reference buffer by about this much
FDIV_LEAD = 4e-12

VP_SWING = 0.15

PUMPS = (("proportional", "ip"), ("integral", "ii"))


def points(taps):
    """(name, VP, VI): VP at VREF and VREF +- 0.15 V, VI in the middle and at the window ends."""
    vref = taps["vref"]
    return [("mid", vref, taps["vi_mid"]),
            ("high", vref + VP_SWING, taps["vi_hi"]),
            ("low", vref - VP_SWING, taps["vi_lo"])]


def reference_edges():
    return [FIRST_EDGE + k * TREF for k in range(len(ERRORS))]


def divider_edges():
    return [t + e - FDIV_LEAD for t, e in zip(reference_edges(), ERRORS)]


def windows():
    """One reference period about each reference edge."""
    return [(t - 2e-9, t + 3e-9) for t in reference_edges()]


def clock_pwl(edges, vdd, high=TREF / 2, edge=EDGE):
    corners = [(0.0, 0.0)]
    for t in edges:
        corners += [(t - edge / 2, 0.0), (t + edge / 2, vdd),
                    (t + high - edge / 2, vdd), (t + high + edge / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in corners)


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


def hold_lines(node, volts):
    """A source holds the node through about 200 ohm onto a CI-sized capacitor, so that a
    300 ps pulse moves VP by about 40 mV and VI by 4 mV, and both settle within a cycle."""
    return [f"xhold_c_{node} {node} 0 cap_cmim w=57.7u l=57.7u",
            f"xhold_r_{node} {node} {node}_set 0 rppd w=4u l=3u",
            f"vhold_{node} {node}_set 0 {volts:.4f}"]


def pulse_deck(point, vp, vi, wave_file, ptrim=TRIM, itrim=TRIM):
    vdd = point.vdd
    tstop = reference_edges()[-1] + TREF
    lines = [f"sugel charge, {point.corner}, vp {vp:.4f} vi {vi:.4f}", point.header]
    lines += [f".include {p}" for p in [*point.netlist, str(spice.STDCELLS)]]
    lines += [
        ".option method=trap",
        blocks.SHUNT,
        ".save v(up) v(dn) i(vmeter_p) i(vmeter_i) v(vp) v(vi)",
        f"vdd vdd 0 {vdd}",
        "",
        "* reference and divider edges",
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
        "* detector",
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
        *control_lines(vdd, ptrim, itrim),
        "xcp vdd 0 vdd up upb dn dnb vp_pump vi_pump ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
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


def measure_point(point, name, vp, vi, folder, log=print):
    """Static currents, then per pump the error of each pulse (percent) and the gain and offset
    of the charge against the static charge."""
    folder = Path(folder)
    static = pumps.pump_currents(point.header, [*point.netlist], TRIM, TRIM, vp, vi, point.vdd,
                                 folder / f"{name}_static")
    wave = f"{name}.txt"
    spice.run(pulse_deck(point, vp, vi, wave), folder / name, name)
    waves = measure.read_wrdata(folder / name / wave, ["up", "dn", "ip", "ii", "vp", "vi"])
    time = waves["time"]
    spans = windows()
    widths = measure.pulse_widths(time, waves["up"], waves["dn"], point.vdd / 2, spans)

    results = {}
    for pump, key in PUMPS:
        up, dn = static[f"{key}_up"], static[f"{key}_dn"]
        charges = measure.window_charges(time, waves[key], spans, idle=static[f"{key}_idle"])
        expected = [up * w_up - dn * w_dn for w_up, w_dn in widths]
        errors = [measure.charge_error_pct(q, w_up, w_dn, up, dn)
                  for q, (w_up, w_dn) in zip(charges, widths)]
        for error, (w_up, w_dn), q, e, pct in zip(ERRORS, widths, charges, expected, errors):
            log(f"  {name:4s} {pump:12s} {error * 1e12:+5.0f} ps"
                f"   UP-DN {(w_up - w_dn) * 1e12:+7.2f} ps   charge {q * 1e15:+8.2f} fC"
                f"   static {e * 1e15:+8.2f} fC   {pct:+7.2f} %")
        gain, offset = measure.charge_fit(charges, expected)
        results[pump] = (errors, gain, offset)
    swing = {"vp": float(abs(waves["vp"] - vp).max()), "vi": float(abs(waves["vi"] - vi).max())}
    return static, results, swing


def summary(results):
    """Figures over the VI taps, from {tap: {pump: (errors, gain, offset)}} with the offsets in
    coulombs: each pump's worst error, the worse of the two, and the integral pump's offset of
    largest magnitude in fC, with its sign."""
    figures = {}
    for pump, _ in PUMPS:
        figures[f"{pump}_error_pct"] = max(abs(measure.largest_magnitude(tap[pump][0]))
                                           for tap in results.values())
    figures["error_pct"] = max(figures[f"{pump}_error_pct"] for pump, _ in PUMPS)
    offsets = [tap["integral"][2] for tap in results.values()]
    figures["integral_offset_fc"] = measure.largest_magnitude(offsets) * 1e15
    return figures


def run_point(point, log=print):
    folder = point.folder / "charge"
    taps = ladder.taps_at(point.header, point.netlist, point.vdd, folder / "taps")
    for key in ("vref", "vi_lo", "vi_mid", "vi_hi"):
        log(f"{key}_v = {taps[key]:.4f}")
    every = {}
    for name, vp, vi in points(taps):
        static, results, swing = measure_point(point, name, vp, vi, folder, log)
        for key in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
            log(f"{key}_ua_{name} = {static[key] * 1e6:.3f}")
        log(f"vp_swing_mv_{name} = {swing['vp'] * 1e3:.2f}")
        log(f"vi_swing_mv_{name} = {swing['vi'] * 1e3:.2f}")
        for pump, (errors, gain, offset) in results.items():
            log(f"{pump}_error_pct_{name} = {abs(measure.largest_magnitude(errors)):.3f}")
            log(f"{pump}_gain_pct_{name} = {100 * (gain - 1):.3f}")
            log(f"{pump}_offset_fc_{name} = {offset * 1e15:.3f}")
        every[name] = results
    for key, value in summary(every).items():
        log(f"{key} = {value:.3f}")
