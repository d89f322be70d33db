from pathlib import Path

import numpy as np
import pytest

from sugel import amp, blocks, model
from sugel.point import BenchError
from sugel.spice import SimulationError

HEADER = "* typical\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_header_at_another_temperature():
    text = blocks.with_temperature(HEADER, -40)
    assert ".temp -40" in text and ".temp 27" not in text
    assert blocks.with_temperature(HEADER, None) == HEADER
    assert blocks.with_temperature("* bare\n", 125).endswith(".temp 125\n")


def test_levels_settle_by_the_size_of_the_step():
    levels = [blocks.Level(13, 0.6, 0.72), blocks.Level(13, 0.6, 0.78),
              blocks.Level(13, 0.73, 0.72), blocks.Level(13, 0.3, 0.72)]
    changes, windows = blocks.level_times(levels)
    assert windows[0] == (blocks.START_NS, blocks.START_NS + blocks.MEASURE_NS)
    settles = [w[0] - c for c, w in zip(changes, windows[1:])]
    assert settles == pytest.approx([blocks.SETTLE_VP_NS, blocks.SETTLE_VI_NS,
                                     blocks.SETTLE_FAR_NS])
    spans = [w[1] - w[0] for w in windows]
    assert spans == pytest.approx([blocks.MEASURE_NS, blocks.MEASURE_VP_NS, blocks.MEASURE_NS,
                                   blocks.MEASURE_NS])
    with pytest.raises(BenchError):
        blocks.level_times([blocks.Level(13, 0.6, 0.72), blocks.Level(14, 0.6, 0.72)])


def test_oscillator_deck_sets_the_code_msb_first_and_steps_the_levels():
    levels = [blocks.Level(13, 0.6, 0.72), blocks.Level(13, 0.6, 0.78)]
    deck, windows = blocks.oscillator_deck(HEADER, ["cells.spice"], levels, 1.2, "w.txt")
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vb")}
    assert "pwl(0 1.2)" in sources["vb3"] and "pwl(0 0)" in sources["vb4"]
    assert "pwl(0 1.2)" in sources["vb0"] and "pwl(0 0)" in sources["vb1"]
    vp = next(line for line in deck.splitlines() if line.startswith("vvp"))
    assert "0.72" in vp and "0.78" in vp
    tran = next(line for line in deck.splitlines() if line.startswith("tran"))
    assert 1e-12 * float(tran.split()[4][:-1]) * 7.2e9 * 200 <= 1.0 + 1e-9
    with pytest.raises(BenchError):
        blocks.oscillator_deck(HEADER, [], [blocks.Level(32, 0.6, 0.72)], 1.2, "w.txt")


def test_knot_sources_follow_the_schedule():
    lines = blocks.knot_sources([(0, dict(up=1, vp=0.7)), (2, dict(up=0, vp=0.9))],
                                ("up",), ("vp",), 1.2)
    assert "bup up_src 0 v = pwl(v(state), 0, 1.2, 2, 0)" in lines
    assert "bvp vp 0 v = pwl(v(state), 0, 0.7, 2, 0.9)" in lines
    sweep = np.arange(0, 2.01, blocks.SWEEP_STEP / 4)
    assert blocks.knot_rows(sweep, [0, 1, 2]) == [0, 4, 8]
    with pytest.raises(SimulationError):
        blocks.knot_rows(sweep, [3])
    with pytest.raises(SimulationError):
        blocks.knot_rows(np.array([0.0, 0.5, 2.0]) * blocks.SWEEP_STEP, [1])


def filter_waves(**changes):
    """State sweep of the filter deck with a known filter: RP 10 kOhm, ladder 850 Ohm, legs
    5.5 and 5.8 uA, CALI_UP 0.5 uA, 0.1 nA into the released VI."""
    values = dict(vref=0.72, vi_lo=0.32, vi_mid=0.61, vi_hi=0.9, rp=10e3, r_vref=850.0,
                  up=5.5e-6, dn=5.8e-6, cali=0.5e-6, leak=0.1e-9)
    values.update(changes)
    v = values
    rows = {
        "mid": (v["vref"], v["vi_mid"], 1e-11, 2e-11, 0.0, v["vref"]),
        "lo": (v["vref"], v["vi_lo"], 1e-11, 2e-11, -0.29, v["vref"]),
        "hi": (v["vref"], v["vi_hi"], 1e-11, 2e-11, 0.29, v["vref"]),
        "calp_up": (v["vref"] + v["up"] * (v["rp"] + v["r_vref"]), v["vi_mid"], v["up"] + 1e-11,
                    2e-11, 0.0, v["vref"] + v["up"] * v["r_vref"]),
        "calp_dn": (v["vref"] - v["dn"] * (v["rp"] + v["r_vref"]), v["vi_mid"], 1e-11 - v["dn"],
                    2e-11, 0.0, v["vref"] - v["dn"] * v["r_vref"]),
        "cali_up": (v["vref"], v["vi_mid"], 1e-11, v["cali"] + 2e-11, 0.0, v["vref"]),
        "released": (v["vref"], v["vi_mid"], 1e-11, 2e-11, v["leak"] * blocks.HOLD_OHMS,
                     v["vref"]),
    }
    waves = {"time": np.arange(len(rows), dtype=float)}
    for k, name in enumerate(blocks.FILTER_WAVES):
        waves[name] = np.array([rows[state][k] for state in blocks.FILTER_STATES])
    return waves


def test_filter_from_known_states():
    omega_p, omega_i = 2 * np.pi * blocks.VP_AC_HZ, 2 * np.pi * blocks.VI_AC_HZ
    f = blocks.filter_figures(filter_waves(), dict(bp=omega_p * 0.8e-12, bi=omega_i * 5.5e-12))
    assert f.rp == pytest.approx(10e3) and f.r_vref == pytest.approx(850.0)
    assert f.calp_up == pytest.approx(5.5e-6) and f.calp_dn == pytest.approx(5.8e-6)
    assert f.cali_up == pytest.approx(0.5e-6) and f.vi_leak == pytest.approx(0.1e-9)
    assert f.cp == pytest.approx(0.8e-12) and f.ci == pytest.approx(5.5e-12)
    assert (f.vi_lo, f.vi_mid, f.vi_hi, f.vref) == pytest.approx((0.32, 0.61, 0.9, 0.72))


def test_filter_refuses_a_missing_figure_or_a_dead_leg():
    with pytest.raises(SimulationError):
        blocks.filter_figures(filter_waves(), dict(bp=1e-4))
    with pytest.raises(SimulationError):
        blocks.filter_figures(filter_waves(up=-1e-6), dict(bp=1e-4, bi=1e-4))


def test_pump_run_reads_currents_and_compliance(monkeypatch, tmp_path):
    vp, vis, codes = 0.72, [0.6, 0.5], [10, 14]

    def current(code, state):
        return (16 + code) * (22e-6 if state == "p" else 2e-6)

    def fake_run(deck, folder, name):
        knots, ramps = blocks.pump_knots(1.2, vp, vis, codes, 14)
        at = np.array([k for k, _ in knots], float)
        sweep = np.arange(0, at[-1] + 1e-9, blocks.SWEEP_STEP)
        volts = {n: np.interp(sweep, at, [v[n] for _, v in knots]) for n in ("vp", "vi")}
        signs = np.array([v.get("up", 0) - v.get("dn", 0) for _, v in knots], float)
        size = {n: np.array([current(14, n) for _, v in knots]) for n in ("p", "i")}
        for n, (k, code, levels) in enumerate(blocks.pump_states(vis, codes)):
            size["p"][n], size["i"][n] = current(code, "p"), current(code, "i")
        columns = []
        for n, node in (("p", "vp"), ("i", "vi")):
            flow = np.interp(sweep, at, signs * size[n])
            # a knee 0.25 V either side of the start of each ramp
            centre = vp if node == "vp" else vis[0]
            flow = flow * np.clip(1 - 4 * (np.abs(volts[node] - centre) - 0.25), 0, 1)
            columns.append(flow)
        data = [sweep, volts["vp"], sweep, volts["vi"], sweep, columns[0], sweep, columns[1]]
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "sweep.txt", np.array(data).T)
        return ""

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    table = blocks.pump_run(HEADER, [], 1.2, vp, vis, codes, 14, tmp_path)
    assert table.ip[0, 10] == pytest.approx(26 * 22e-6)
    assert table.ii[1, 14] == pytest.approx(30 * 2e-6)
    assert table.vp_max == pytest.approx(0.72 + 0.275, abs=2e-3)
    assert table.vp_min == pytest.approx(0.72 - 0.275, abs=2e-3)
    assert table.vi_max == pytest.approx(0.6 + 0.275, abs=2e-3)
    assert table.vi_min == pytest.approx(0.6 - 0.275, abs=2e-3)


def synthetic_filter():
    return blocks.Filter(vref=0.72, vi_lo=0.32, vi_mid=0.61, vi_hi=0.9, vp_up=0.78, vp_dn=0.66,
                         calp_up=5.5e-6, calp_dn=5.5e-6, cali_up=0.5e-6, vi_leak=0.0,
                         vi_shift=0.0, rp=10e3, r_vref=850.0, cp=0.8e-12, ci=5.5e-12)


def truth(code, vi, vp):
    """A made-up oscillator: 45 MHz a code, 200 MHz/V on VI, 90 MHz/V on VP."""
    return 7.0e9 - 45e6 * code + 200e6 * (vi - 0.61) + 90e6 * (vp - 0.72)


def fake_settle(settles):
    """Settles whose ctrl follows VI and whose amplitude is 0.3 V."""
    def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None, finish=False):
        settles.append((code, vi, vp, guess))
        preset = amp.Preset(0.4 + 0.1 * vi, 0.45)
        return preset, [dict(preset=0.5, amplitude=0.28, pk=0.45, ctrl=0.49, slope=1e5),
                        dict(preset=preset.ctrl, amplitude=0.3, pk=0.45, ctrl=preset.ctrl,
                             slope=2e4)]
    return settle


def synthetic_tank(tmp_path, monkeypatch, ratio=1.02):
    tank = blocks.Tank(HEADER, [], 1.2, synthetic_filter(), 0.12, tmp_path)
    tank.resonance = {c: truth(c, 0.61, 0.72) / ratio for c in range(model.CODES)}
    runs = []

    def fake_levels(header, netlist, levels, vdd, folder, freq_ceiling, preset=None,
                    kick=blocks.KICK):
        assert len({l.vi for l in levels}) == 1
        assert preset.ctrl == pytest.approx(0.4 + 0.1 * levels[0].vi)
        assert kick == pytest.approx(blocks.KICK_PER_VOLT * 0.3)
        # the starts at each VI of one run go into one entry
        where = Path(folder)
        if where.name.startswith("vi") and where.name != "vi0":
            runs[-1] += levels
        else:
            runs.append(list(levels))
        return [dict(freq=truth(l.code, l.vi, l.vp), vi=l.vi, vp=l.vp) for l in levels]

    monkeypatch.setattr(blocks, "oscillator_levels", fake_levels)
    monkeypatch.setattr(blocks.amp, "settle", fake_settle([]))
    return tank, runs


def test_oscillator_deck_presets_the_amplitude_loop_and_sizes_the_kick():
    levels = [blocks.Level(12, 0.6, 0.7), blocks.Level(12, 0.6, 0.8)]
    deck, _ = blocks.oscillator_deck(HEADER, [], levels, 1.2, "w.txt",
                                     preset=amp.Preset(0.48, 0.86), kick=4e-3)
    lines = deck.splitlines()
    assert ".ic v(xvco.xamp.ctrl)=0.48000 v(xvco.xamp.pk)=0.86000" in lines
    assert "ikick tp tn pulse(0 0.004 10p 20p 20p 60p 1)" in lines
    bare, _ = blocks.oscillator_deck(HEADER, [], levels, 1.2, "w.txt")
    assert not any(line.startswith(".ic") for line in bare.splitlines())


def test_a_run_starts_afresh_at_each_vi():
    levels = [blocks.Level(3, 0.3, 0.7), blocks.Level(3, 0.5, 0.7), blocks.Level(3, 0.5, 0.8),
              blocks.Level(3, 0.5, 0.6), blocks.Level(3, 0.9, 0.7)]
    assert blocks.vi_groups(levels) == [levels[:1], levels[1:4], levels[4:]]


def test_tank_settles_the_amplitude_loop_once_at_every_vi_of_its_main_code(tmp_path,
                                                                           monkeypatch):
    tank, runs = synthetic_tank(tmp_path, monkeypatch)
    settles = []
    monkeypatch.setattr(blocks.amp, "settle", fake_settle(settles))
    code = blocks.search(tank, 32, anchor=True)
    tank.measure([(code + 2, "ends")])
    main = runs[0][0].code
    f = tank.filter
    assert {(c, vp) for c, _, vp, _ in settles} == {(main, f.vref)}
    assert sorted(vi for _, vi, _, _ in settles) == pytest.approx(sorted(tank.vi_levels()))
    assert settles[0][3] is None and all(guess is not None for *_, guess in settles[1:])
    lines = []
    blocks.report_amplitude(lines.append, "c2_cold_", tank)
    assert f"c2_cold_amp_code = {main}" in lines
    assert "c2_cold_amp_settles = 5" in lines and "c2_cold_amp_settle_runs = 10" in lines
    assert "c2_cold_amp_amplitude_v = 0.3000" in lines
    with pytest.raises(BenchError):
        blocks.report_amplitude(lines.append, "", blocks.Tank(HEADER, [], 1.2, synthetic_filter(),
                                                              0.12, tmp_path))


GAIN = -0.43
OFFSET = 2e-3


def fake_short_runs(monkeypatch, root, gain=GAIN, dead_above=1.0):
    """Short runs whose error falls by gain against the preset of ctrl, zero (less the
    amplifier's offset) at 0.40 + 0.1 VI, and whose tank does not start with ctrl above
    dead_above."""
    runs = []

    def offset_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None):
        return "offset"

    def short_deck(header, includes, code, vi, vp, vdd, ctrl, temp=None, pk=None,
                   stop_ns=12.0, steps=100):
        return f"{vi} {ctrl} {stop_ns}", ("tp",)

    def run(deck, folder, name):
        runs.append((Path(folder).name, deck.split()[-1]))
        (Path(folder)).mkdir(parents=True, exist_ok=True)
        if name == "loop":
            (Path(folder) / "loop.txt").write_text(deck)
        return ""

    def loop_error(path, nodes):
        vi, ctrl, _ = map(float, Path(path).read_text().split())
        return dict(error=OFFSET + gain * (ctrl - 0.40 - 0.1 * vi), ctrl=ctrl, pk=0.45,
                    slope=0.0, amplitude=0.3 if ctrl <= dead_above else 0.01)

    def read_wrdata(path, nodes):
        vi, ctrl, _ = map(float, Path(path).read_text().split())
        return {"xvco.xamp.ctrl": [ctrl, ctrl + 0.004]}

    monkeypatch.setattr(blocks.amp, "offset_deck", offset_deck)
    monkeypatch.setattr(blocks.amp, "amplifier_offset", lambda log: OFFSET)
    monkeypatch.setattr(blocks.amp, "short_deck", short_deck)
    monkeypatch.setattr(blocks.amp.spice, "run", run)
    monkeypatch.setattr(blocks.amp, "loop_error", loop_error)
    monkeypatch.setattr(blocks.amp.measure, "read_wrdata", read_wrdata)
    return runs


def test_resettle_steps_by_the_known_gain_and_adds_the_long_run_step(tmp_path, monkeypatch):
    runs = fake_short_runs(monkeypatch, tmp_path)
    preset, found = blocks.resettle(HEADER, [], 11, 0.5, 0.7, 1.2, tmp_path, 0.484,
                                    GAIN * 1.02, (0.004, 0.46))
    assert len(found) == 2 and [name for name, _ in runs] == ["run0", "run0", "run1", "run1"]
    assert abs(found[-1]["error"]) < blocks.amp.TOLERANCE
    assert preset == blocks.amp.Preset(pytest.approx(found[-1]["preset"] + 0.004), 0.46)
    assert found[-1]["preset"] == pytest.approx(0.45, abs=1e-3)
    assert blocks.loop_gain(found) == pytest.approx(GAIN)
    assert blocks.loop_gain(found[:1]) is None


def test_resettle_hands_over_to_the_secant_settle(tmp_path, monkeypatch):
    fake_short_runs(monkeypatch, tmp_path, dead_above=0.55)
    handed = []

    def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None, finish=False):
        handed.append((Path(folder).name, guess))
        return blocks.amp.Preset(0.45, 0.45), [dict(preset=0.45, amplitude=0.3)]

    monkeypatch.setattr(blocks.amp, "settle", settle)
    preset, found = blocks.resettle(HEADER, [], 11, 0.5, 0.7, 1.2, tmp_path, 0.60, GAIN,
                                    (0.0, 0.45))
    assert len(found) == 2 and handed == [("secant", 0.60)]
    assert preset == blocks.amp.Preset(0.45, 0.45)


def test_ctrl_guess_on_the_line_through_the_nearest_levels():
    settled = {0.3: dict(vi=0.3, preset=amp.Preset(0.43, 0.45)),
               0.6: dict(vi=0.6, preset=amp.Preset(0.46, 0.45)),
               0.9: dict(vi=0.9, preset=amp.Preset(0.50, 0.45))}
    assert blocks.ctrl_guess(settled, 0.45) == pytest.approx(0.445)
    assert blocks.ctrl_guess(settled, 1.0) == pytest.approx(0.50 + 0.04 / 3)
    assert blocks.ctrl_guess({0.6: settled[0.6]}, 0.3) == 0.46


def test_tank_settles_by_amp_settle_first_and_by_resettle_after(tmp_path, monkeypatch):
    tank = blocks.Tank(HEADER, [], 1.2, synthetic_filter(), 0.12, tmp_path)
    tank.main_code = 11
    runs = fake_short_runs(monkeypatch, tmp_path)
    first = tank.amplitude_at(0.61)
    gain, (shift, pk) = first["loop"]
    assert first["runs"] >= 3 and gain == pytest.approx(GAIN)
    # the long run's ctrl ended 4 mV above its start
    assert shift == pytest.approx(0.004, abs=1e-3) and pk == 0.45
    runs.clear()
    later = tank.amplitude_at(0.32)
    assert later["runs"] == 2 and "settle" not in [name for name, _ in runs]
    assert later["preset"].ctrl == pytest.approx(0.432 + shift, abs=1e-3)
    assert later["loop"] == first["loop"]
    assert first["long"] and not later["long"]
    # every start is kicked to the amplitude at the end of the long run
    first["amplitude"], later["amplitude"] = 0.50, 0.58
    assert blocks.kick_amplitude(tank.settled, 0.32) == 0.50
    # settles with no short runs, as the in-lock tests fake them, keep to amp.settle
    other = blocks.Tank(HEADER, [], 1.2, synthetic_filter(), 0.12, tmp_path)
    other.main_code = 11
    monkeypatch.setattr(blocks.amp, "settle", lambda *args, **kwargs: (
        amp.Preset(0.5, 0.45), [{"amplitude": 0.44}]))
    assert other.amplitude_at(0.61)["loop"] is None


def test_tank_predicts_from_the_nearest_measured_code(tmp_path, monkeypatch):
    tank, _ = synthetic_tank(tmp_path, monkeypatch, ratio=1.03)
    assert tank.predicted(10) == pytest.approx(truth(10, 0.61, 0.72) / 1.03 * blocks.PRIOR_RATIO)
    tank.measure([(12, "full")])
    assert tank.predicted(14) == pytest.approx(truth(14, 0.61, 0.72), rel=1e-12)
    vi_curve, vp_curve = tank.curves(12)
    assert float(vi_curve.slope(0.65)) == pytest.approx(200e6, rel=1e-6)
    assert float(vp_curve(0.92)) == pytest.approx(90e6 * 0.2, rel=1e-6)
    # a code without levels takes the shape, its slopes scaled by the cube of the frequency
    vi_curve, _ = tank.curves(16)
    scale = (truth(16, 0.61, 0.72) / truth(12, 0.61, 0.72)) ** 3
    assert float(vi_curve.slope(0.65)) == pytest.approx(200e6 * scale, rel=1e-6)


def test_search_finds_the_logic_code_and_measures_it_in_full(tmp_path, monkeypatch):
    tank, runs = synthetic_tank(tmp_path, monkeypatch, ratio=1.021)
    code = blocks.search(tank, 32, anchor=True)
    exact = model.Plant(blocks.plant_case(tank, model.Oscillator(
        [model.Curve([0.0, 1.0], [truth(c, 0.61, 0.72)] * 2) for c in range(32)],
        [model.Curve([0.0, 1.0], [0.0, 0.0])] * 32, 0.72)))
    exact.apply(NSEL=1)
    assert code == model.bank_search(exact)[0]
    assert code in tank.vp_curve and len(tank.vi_curve[code]) == 5
    assert len(runs) <= 4


def test_lock_point_of_a_setting(tmp_path, monkeypatch):
    tank, _ = synthetic_tank(tmp_path, monkeypatch)
    code = blocks.search(tank, 32, anchor=True)
    vi, kp, ki = blocks.lock_point(tank, blocks.Setting(32, code, 14, 14))
    assert truth(code, vi, 0.72) == pytest.approx(6.4e9, rel=1e-9)
    assert kp == pytest.approx(90e6 * (6.4e9 / truth(code, 0.61, 0.72)) ** 3, rel=1e-6)
    assert ki == pytest.approx(200e6, rel=1e-4)
    with pytest.raises(BenchError):
        blocks.lock_point(tank, blocks.Setting(32, 0, 14, 14))


def test_kp_is_the_secant_between_the_calibration_legs(tmp_path, monkeypatch):
    tank, _ = synthetic_tank(tmp_path, monkeypatch)
    bend = -800e6

    def bent_levels(header, netlist, levels, vdd, folder, freq_ceiling, preset=None,
                    kick=blocks.KICK):
        return [dict(freq=truth(l.code, l.vi, l.vp) + bend * (l.vp - 0.72) ** 3, vi=l.vi,
                     vp=l.vp) for l in levels]

    monkeypatch.setattr(blocks, "oscillator_levels", bent_levels)
    code = blocks.search(tank, 32, anchor=True)
    _, kp, _ = blocks.lock_point(tank, blocks.Setting(32, code, 14, 14))
    scale = (6.4e9 / truth(code, 0.61, 0.72)) ** 3
    assert kp == pytest.approx((90e6 + bend * 0.06 ** 2) * scale, rel=1e-6)
    span = blocks.VP_SPAN
    assert kp > (90e6 + bend * span ** 2) * scale * 1.4


def test_one_window_end_adds_a_point_to_the_curve(tmp_path, monkeypatch):
    tank, runs = synthetic_tank(tmp_path, monkeypatch)
    tank.measure([(12, "near")])
    low, high = tank.span(12)
    tank.measure([(12, "hi")])
    assert runs[-1] == [blocks.Level(12, tank.filter.vi_hi, tank.filter.vref)]
    assert tank.span(12) == (low, tank.filter.vi_hi) and high < tank.filter.vi_hi
    assert len(tank.vi_curve[12]) == 4


def test_crossed_loop_measures_the_window_end_its_lock_needs(tmp_path, monkeypatch):
    tank, runs = synthetic_tank(tmp_path, monkeypatch)
    tank.measure([(12, "near")])
    calls = []

    def fake_pump_run(header, netlist, vdd, vp, vis, codes, sweep_code, folder):
        calls.append(vis)
        table = {(0, c): (16 + c) * 22e-6 for c in codes}
        return blocks.PumpTable(table, {k: v / 11 for k, v in table.items()}, 0.3, 1.0, 0.3, 1.0)

    def fake_pulse_run(header, netlist, vdd, vi, ptrim, itrim, ip, delay, folder):
        assert vi == calls[0][0] and ip == pytest.approx(30 * 22e-6) and delay == 0.4e-9
        return blocks.Pulse(1.3e-12, 12e-9, 3e-15, 1.2e-15, [], [], [], [], 0.72)

    monkeypatch.setattr(blocks, "pump_run", fake_pump_run)
    monkeypatch.setattr(blocks, "pulse_run", fake_pulse_run)
    # code 14 reaches 6.4 GHz about 0.16 V above VI_MID, beyond the near run's span of code 12
    setting = blocks.Setting(32, 14, 14, 14)
    loop = blocks.crossed_loop(tank, setting, [], 0.4e-9, 0.1e-9)
    assert runs[-2] == [blocks.Level(14, tank.filter.vi_mid, tank.filter.vref)]
    assert runs[-1] == [blocks.Level(12, tank.filter.vi_hi, tank.filter.vref)]
    scale = (truth(14, 0.61, 0.72) / truth(12, 0.61, 0.72)) ** 3
    assert calls[0][0] == pytest.approx(0.61 + 0.03e9 / (200e6 * scale), rel=1e-6)
    assert loop.ki == pytest.approx(200e6 * scale, rel=1e-3)
    assert loop.ip == pytest.approx(30 * 22e-6)
    assert loop.delay == pytest.approx(0.5e-9)
    assert (loop.cp, loop.tau, loop.qi_zero) == (1.3e-12, 12e-9, 1.2e-15)


def test_pump_sweep_without_compliance_holds_the_states_only():
    knots, ramps = blocks.pump_knots(1.2, 0.72, [0.6], [10, 14], None)
    assert ramps == {} and [at for at, _ in knots] == [0, 1, 2, 3]
    assert [(v.get("up", 0), v.get("dn", 0)) for _, v in knots] == [(1, 0), (0, 1)] * 2


def test_pump_run_without_compliance_reads_the_currents(monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        knots, _ = blocks.pump_knots(1.2, 0.72, [0.6], [10, 14], None)
        sweep = np.array([at for at, _ in knots], float)
        sign = np.array([v.get("up", 0) - v.get("dn", 0) for _, v in knots], float)
        size = np.array([16 + (10 if k < 2 else 14) for k in range(4)], float)
        data = [sweep, sweep * 0 + 0.72, sweep, sweep * 0 + 0.6, sweep, sign * size * 22e-6,
                sweep, sign * size * 2e-6]
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "sweep.txt", np.array(data).T)
        return ""

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    table = blocks.pump_run(HEADER, [], 1.2, 0.72, [0.6], [14, 10], None, tmp_path)
    assert table.ip[0, 10] == pytest.approx(26 * 22e-6) and table.ii[0, 14] == pytest.approx(60e-6)
    assert np.isnan(table.vp_max) and np.isnan(table.vi_min)


def pulse_record(cp=1.3e-12, decay=12e-9, qp=3e-15, qi=1.2e-15, ip=600e-6, ii=50e-6,
                 delay=0.4e-9, rest=0.7, vdd=1.2, skew=2.5e-12, buffer=0.13e-9):
    """A made-up pulse run: every pulse is Ip (Ii) for the error, delay after the earlier
    edge, and a short charge at its end; VP is CP with the decay."""
    step = 0.5e-12
    refs, _ = blocks.pulse_edges()
    time = np.arange(0.0, refs[-1] + blocks.PULSE_TAIL, step)
    waves = dict(time=time, ref=np.zeros_like(time), fdiv=np.zeros_like(time),
                 vp=np.full_like(time, rest), vi=np.full_like(time, 0.6),
                 ip=np.zeros_like(time), ii=np.zeros_like(time))
    kick = 20e-12
    for ref, error in zip(refs, blocks.PULSE_ERRORS):
        ref_edge, fdiv_edge = ref + buffer, ref + buffer + error + skew
        for name, edge in (("ref", ref_edge), ("fdiv", fdiv_edge)):
            waves[name] += np.interp(time, [edge - 10e-12, edge + 10e-12, edge + 2.5e-9,
                                            edge + 2.52e-9], [0, vdd, vdd, 0], left=0, right=0)
        start = min(ref_edge, fdiv_edge) + delay
        end = max(ref_edge, fdiv_edge) + delay
        sign = np.sign(fdiv_edge - ref_edge)
        during = (time >= start) & (time < end)
        after = time >= end
        rise = ip * decay / cp * (1 - np.exp(-(np.minimum(time, end) - start) / decay))
        waves["vp"] += sign * np.where(during, rise, 0.0)
        waves["vp"] += np.where(after, (sign * rise + qp / cp) * np.exp(-(time - end) / decay),
                                0.0)
        tail = (time >= end) & (time < end + kick)
        waves["ip"] += np.where(during, sign * ip, 0.0) + np.where(tail, qp / kick, 0.0)
        waves["ii"] += np.where(during, sign * ii, 0.0) + np.where(tail, qi / kick, 0.0)
    return waves


def test_pulse_figures_give_back_cp_decay_and_zero_width_charges():
    waves = pulse_record()
    pulse = blocks.pulse_figures(waves, 1.2, 600e-6, 0.4e-9)
    assert pulse.rest == pytest.approx(0.7)
    assert pulse.decay == pytest.approx(12e-9, rel=1e-3)
    assert pulse.cp == pytest.approx(1.3e-12, rel=2e-3)
    assert pulse.qp_zero == pytest.approx(3e-15, abs=0.05e-15)
    assert pulse.qi_zero == pytest.approx(1.2e-15, abs=0.02e-15)
    assert pulse.errors[0] == pytest.approx(blocks.PULSE_ERRORS[0] + 2.5e-12, abs=0.1e-12)
    waves["fdiv"][waves["time"] > 20e-9] = 0.0
    with pytest.raises(SimulationError):
        blocks.pulse_figures(waves, 1.2, 600e-6, 0.4e-9)


def test_pulse_deck_places_the_loop_paths_and_holds_vi():
    deck = blocks.pulse_deck(HEADER, ["cells.spice"], 1.2, 0.61, 16, 15, "w.txt")
    lines = deck.splitlines()
    assert "xref vdd 0 refin ref clk2 refbuf" in lines
    assert "xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd" in lines
    assert "vhold_vi vi 0 0.61000" in lines
    assert "vptrim4 ptrim4_src 0 1.2" in lines and "vptrim0 ptrim0_src 0 0" in lines
    assert "vitrim3 itrim3_src 0 1.2" in lines and "vitrim4 itrim4_src 0 0" in lines
    refs, fdivs = blocks.pulse_edges()
    assert [f - r for r, f in zip(refs, fdivs)] == pytest.approx(list(blocks.PULSE_ERRORS))
    assert np.allclose(np.diff(refs), model.TREF)
