from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sugel import amp, blocks, loop, model, point


@pytest.mark.parametrize("text, value", [("31", 31), ("32", 32), ("31.0", 31), ("32.0", 32)])
def test_ndiv_accepts_both_channels(text, value):
    assert point.parse_ndiv(text) == value


@pytest.mark.parametrize("text", [None, "", "30", "33", "31.5", "sixty", "-32"])
def test_ndiv_rejects_anything_else(text):
    with pytest.raises(point.BenchError):
        point.parse_ndiv(text)


def test_point_from_env_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    env = dict(SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_NDIV="32")
    here = point.point_from_env(env)
    assert here.ndiv == 32 and here.vdd == 1.2 and here.netlist == [str(netlist)]
    for key in env:
        broken = dict(env)
        del broken[key]
        with pytest.raises(point.BenchError):
            point.point_from_env(broken)
    missing = dict(env, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    with pytest.raises(point.BenchError):
        point.point_from_env(missing)


def pwl_pairs(text):
    values = [float(x) for x in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_are_centred_and_high_for_half_a_period():
    time, level = pwl_pairs(loop.reference_pwl([1e-9, 6e-9], 1.2))
    rising = time[1:][(level[:-1] == 0) & (level[1:] == 1.2)]
    falling = time[1:][(level[:-1] == 1.2) & (level[1:] == 0)]
    starts = time[:-1][(level[:-1] == 0) & (level[1:] == 1.2)]
    assert np.allclose((starts + rising) / 2, [1e-9, 6e-9], rtol=1e-6, atol=1e-15)
    assert np.allclose(falling - rising, [loop.TREF / 2] * 2, rtol=1e-6, atol=1e-15)
    assert np.all(np.diff(time) > 0)


def test_reference_pulse_of_its_own_width():
    time, level = pwl_pairs(loop.reference_pwl([1e-9, (4e-9, 1e-9), 6e-9], 1.2))
    highs = time[1:][(level[:-1] == 0) & (level[1:] == 1.2)]
    lows = time[1:][(level[:-1] == 1.2) & (level[1:] == 0)]
    assert np.allclose(lows - highs, [2.5e-9, 1e-9, 2.5e-9], rtol=1e-6, atol=1e-15)


def test_overlapping_reference_edges_fail():
    with pytest.raises(point.BenchError):
        loop.reference_pwl([1e-9, 2e-9], 1.2)


def test_code_bits_msb_first():
    assert loop.code_bits(13) == [0, 1, 1, 0, 1]
    assert loop.code_bits(16) == [1, 0, 0, 0, 0]
    with pytest.raises(point.BenchError):
        loop.code_bits(32)


def load_bias_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "bias_drift.py"
    spec = importlib.util.spec_from_file_location("bias_drift", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bias_bench_reads_rp_from_the_lpf_cell(tmp_path):
    bench = load_bias_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nxr_p VP vref VSS rppd w=9u l=9u\n.ends other\n"
                       ".subckt lpf VDD VSS VP VI\nxr_p VP vref VSS rppd w=1u l=38.7u\n"
                       ".ends lpf\n")
    assert bench.rp_geometry(netlist) == "w=1u l=38.7u"
    netlist.write_text(".subckt lpf VDD VSS VP VI\nxr_x VP vref VSS rppd w=1u l=38.7u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.rp_geometry(netlist)


def test_bias_bench_refuses_a_run_at_another_temperature():
    bench = load_bias_bench()
    bench.check_temp("Doing analysis at TEMP = 125.000000 and TNOM = 27", 125)
    with pytest.raises(bench.BenchError):
        bench.check_temp("Doing analysis at TEMP = 27.000000 and TNOM = 27", 125)
    with pytest.raises(bench.BenchError):
        bench.check_temp("no analysis line", -40)


def test_schedule_steps_the_reference_ahead_of_the_next_divider_edge():
    nominal = [1e-9, 6e-9]
    refin, enable, anchor = loop.schedule(6.5e-9, 5.0001e-9, 76e-12, nominal)
    assert anchor == pytest.approx(11.5001e-9, abs=1e-16)
    assert refin[:2] == nominal and len(refin) == 2 + loop.COUNTED
    counted = np.array(refin[2:]) + 76e-12
    expect = anchor - loop.PHASE_STEP + loop.TREF * np.arange(loop.COUNTED)
    assert np.allclose(counted, expect, rtol=0, atol=1e-16)
    assert enable == pytest.approx(anchor - loop.TREF / 2, abs=1e-16)
    assert enable >= loop.LEAD_IN + loop.GUARD
    loop.reference_pwl(refin, 1.2)


def test_schedule_skips_a_divider_edge_too_close_to_the_stop():
    refin, enable, anchor = loop.schedule(0.1e-9, 5e-9, 0.0, [1e-9, 6e-9])
    assert anchor == pytest.approx(10.1e-9, abs=1e-16)
    assert enable == pytest.approx(6e-9 + loop.TREF / 2 + loop.REF_EDGE / 2 + loop.GUARD, abs=1e-16)
    refin, enable, anchor = loop.schedule(4.0e-9, 5e-9, 0.0, [1e-9])
    assert anchor == pytest.approx(9.0e-9, abs=1e-16)
    assert refin[1] == pytest.approx(9.0e-9 - loop.PHASE_STEP, abs=1e-16)
    assert enable == pytest.approx(loop.LEAD_IN + loop.GUARD, abs=1e-16)


def test_enable_edge_is_centred():
    assert loop.enable_pwl(None, 1.2) == "0 0"
    time, level = pwl_pairs(loop.enable_pwl(5e-9, 1.2))
    assert np.allclose(time, [0, 4.95e-9, 5.05e-9], rtol=0, atol=1e-18)
    assert list(level) == [0, 0, 1.2]


def test_controls_go_through_the_source_resistance_to_their_rail():
    lines = loop.control_lines({"B4": 1, "NSEL": 0}, 1.14)
    assert "vcontrol_high control_high 0 1.14" in lines
    assert f"rcontrol_b4 control_high B4 {loop.CONTROL_IMPEDANCE:g}" in lines
    assert f"rcontrol_nsel control_low NSEL {loop.CONTROL_IMPEDANCE:g}" in lines


def deck_point(tmp_path, ndiv=32):
    return point.Point("typical", 1.2, 27, ndiv, "* header", [], tmp_path)


def test_tank_and_loop_decks_step_alike(tmp_path):
    here = deck_point(tmp_path)
    tank = loop.tank_deck(here, 13, 0.62, "tank.txt").splitlines()
    whole = loop.loop_deck(here, 13, 14, 15, 0.62, [1e-9], 20e-9).splitlines()
    for deck in (tank, whole):
        steps = [line for line in deck if line.startswith(".tran")]
        assert len(steps) == 1
        assert float(steps[0].split()[-1]) == pytest.approx(1 / (6.4e9 * loop.STEPS_PER_CYCLE),
                                                            rel=1e-3)
        assert f".option {loop.OPTIONS}" in deck
    assert "rcontrol_b0 control_high B0 1000" in whole and "rcontrol_b1 control_low B1 1000" in whole
    assert "rcontrol_itrim0 control_high ITRIM0 1000" in whole
    assert "rcontrol_ptrim0 control_low PTRIM0 1000" in whole
    assert "rcontrol_pump_en control_high PUMP_EN 1000" in whole
    assert any(line.startswith("xc1 ") and "div23_cml" in line for line in tank)


def test_tank_and_loop_decks_preset_the_amplitude_loop(tmp_path):
    here = deck_point(tmp_path)
    preset = amp.Preset(0.512, 0.871)
    whole = loop.loop_deck(here, 13, 14, 15, 0.62, [1e-9], 20e-9, preset).splitlines()
    assert ".ic v(xpll.xvco.xamp.ctrl)=0.51200 v(xpll.xvco.xamp.pk)=0.87100" in whole
    assert whole.index(".ic v(xpll.xvco.xamp.ctrl)=0.51200 v(xpll.xvco.xamp.pk)=0.87100") < next(
        k for k, line in enumerate(whole) if line.startswith(".tran"))
    saved = next(line for line in whole if line.startswith(".save"))
    assert "v(xpll.xvco.xamp.ctrl)" in saved.split()
    assert "v(xpll.xvco.xamp.ctrl)" in loop.PROBES.split()
    assert len(loop.PROBES.split()) == len(loop.WAVES)

    texts = []

    def fake_run(deck, folder, name):
        texts.append(deck)
        rows = [f"{t:.6e} {np.sin(2 * np.pi * 6.4e9 * t) * 0.4:.6f} {t:.6e} 0.7 {t:.6e} 0.62"
                for t in np.arange(0, loop.LEAD_IN, 2e-12)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.txt").write_text("\n".join(rows) + "\n")

    monkeypatch = pytest.MonkeyPatch()
    monkeypatch.setattr(loop.spice, "run", fake_run)
    try:
        loop.tank_point(here, 13, 0.62, tmp_path, preset, 0.3)
    finally:
        monkeypatch.undo()
    assert ".ic v(xvco.xamp.ctrl)=0.51200 v(xvco.xamp.pk)=0.87100" in texts[0].splitlines()
    assert "ikick tp tn pulse(0 0.0039 10p 20p 20p 60p 1)" in texts[0].splitlines()


def test_lock_settle_starts_next_to_the_model_tank(tmp_path, monkeypatch):
    calls = []

    def settle_near(header, includes, code, vi, vp, vdd, folder, settled):
        calls.append((code, vi, vp, includes[-1], settled))
        return (amp.Preset(0.45, 0.49), [{"amplitude": 0.43}]), None

    monkeypatch.setattr(loop.blocks, "settle_near", settle_near)
    tank = SimpleNamespace(filter=SimpleNamespace(vref=0.68), settled={"levels": 1})
    preset, runs = loop.amplitude_preset(deck_point(tmp_path), tank, 10, 0.69, tmp_path)
    assert preset == amp.Preset(0.45, 0.49) and runs[-1]["amplitude"] == 0.43
    assert calls == [(10, 0.69, 0.68, str(loop.ROOT / "top/vco.spice"), {"levels": 1})]


def test_ctrl_drift_over_the_run_and_the_counted_cycles():
    time = np.linspace(0, 60e-9, 61)
    waves = {"time": time, "ctrl": 0.5 + 1e-3 * time / 60e-9}
    lines = []
    loop.ctrl_drift(waves, 10e-9, lines.append)
    assert lines == ["amp_ctrl_drift_mv = 1.000", "amp_ctrl_counted_drift_mv = 0.833"]


def test_predicted_errors_from_a_known_step_response():
    unit = 0.5 ** np.arange(5)
    got = loop.predicted_errors(unit, 100.0, 0.0, 5)
    assert np.allclose(got, [100, 50, 25, 12.5, 6.25])
    got = loop.predicted_errors(unit, 0.0, 2.0, 4)
    assert np.allclose(got, [0, 2, 3, 3.5])
    got = loop.predicted_errors(unit, 100.0, -2.0, 3)
    assert np.allclose(got, [100, 48, 22])
    with pytest.raises(point.BenchError):
        loop.predicted_errors(unit[:4], 100.0, 0.0, 5)


def cycle(error, vp_before=0.72, ref=10e-9):
    from sugel.measure import Cycle
    return Cycle(ref, 1, 32, error, 0.0, 0.0, True, vp_before)


def filter_loop(**changes):
    values = dict(ip=600e-6, rp=10e3, cp=1e-12, kp=80e6, ii=50e-6, ki=300e6, ci=13e-12, ndiv=32)
    values.update(changes)
    return model.Loop(**values)


def test_predicted_vp_step_is_ip_times_error_over_cp_without_decay():
    steps = loop.predicted_vp_steps([cycle(100e-12), cycle(-50e-12)],
                                    filter_loop(rp=1e9, cp=0.8e-12), 0.72, 0.3e-9)
    assert np.allclose(steps, [75e-3, -37.5e-3], rtol=1e-3)


def test_predicted_vp_step_decays_towards_vref():
    tau = 10e3 * 1e-12
    steps = loop.predicted_vp_steps([cycle(0.0, vp_before=0.82)], filter_loop(), 0.72, 0.3e-9)
    span = loop.VP_LEAD + loop.VP_SETTLE
    assert steps[0] == pytest.approx(0.1 * (np.exp(-span / tau) - 1), rel=1e-9)
    late = loop.predicted_vp_steps([cycle(200e-12)], filter_loop(), 0.72, 0.3e-9)[0]
    early = 600e-6 * 200e-12 / 1e-12
    assert early * np.exp(-(loop.VP_SETTLE - 0.3e-9 + 200e-12) / tau) < late
    assert late < early * np.exp(-(loop.VP_SETTLE - 0.3e-9) / tau)
    sooner = loop.predicted_vp_steps([cycle(200e-12)], filter_loop(), 0.72, 0.0)[0]
    assert sooner < late


def test_predicted_vp_step_follows_the_pulse_cp_decay_and_zero_width_charge():
    at_rest = filter_loop(cp=1e-12)
    pulsed = filter_loop(cp=1.25e-12, decay=12e-9, qp_zero=-2e-15)
    cycles = [cycle(100e-12, vp_before=0.72)]
    tail = loop.VP_SETTLE - 0.3e-9
    expected = ((600e-6 * 12e-9 / 1.25e-12) * (np.exp(-tail / 12e-9)
                                               - np.exp(-(tail + 100e-12) / 12e-9))
                - 2e-15 / 1.25e-12 * np.exp(-tail / 12e-9))
    step = loop.predicted_vp_steps(cycles, pulsed, 0.72, 0.3e-9)[0]
    assert step == pytest.approx(expected, rel=1e-9)
    assert step < 0.8 * loop.predicted_vp_steps(cycles, at_rest, 0.72, 0.3e-9)[0]


def test_predicted_errors_add_the_zero_width_response():
    unit = 0.5 ** np.arange(4)
    got = loop.predicted_errors(unit, 100.0, 0.0, 4, zero_width=[0.0, -1.0, -1.5, -1.75])
    assert np.allclose(got, [100, 49, 23.5, 10.75])


RC_DECK = """session test
vin a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 100f
.tran 10p 10n 0 20p
.end
"""


def test_session_stops_alters_and_resumes(tmp_path):
    session = loop.Session(RC_DECK, tmp_path, "rc")
    try:
        session.send("stop when time = 3e-9", "run", stopping=True)
        session.send("delete all", "alter @vin[pwl] = [ 0 0 1n 0 1.1n 1 4n 1 4.1n 0 ]",
                     "stop when time = 8e-9", "resume", stopping=True)
        session.send("wrdata rc.txt v(b)")
    finally:
        assert session.close() == 0
    assert session.cpu >= 0
    waves = loop.measure.read_wrdata(tmp_path / "rc.txt", ["b"])
    assert waves["time"][-1] == pytest.approx(8e-9, rel=1e-9)
    at = loop.measure.sample(waves["time"], waves["b"], [3.9e-9, 7.9e-9])
    assert at[0] == pytest.approx(1.0, abs=1e-3) and at[1] == pytest.approx(0.0, abs=0.02)
    assert (tmp_path / "rc.log").read_text().count("condition met") == 2


def test_session_fails_when_the_run_ends_short_of_its_stop(tmp_path):
    session = loop.Session(RC_DECK, tmp_path, "rc")
    with pytest.raises(loop.spice.SimulationError):
        session.send("stop when time = 20e-9", "run", stopping=True)
    session.close()


def test_session_fails_on_a_simulator_error(tmp_path):
    session = loop.Session(RC_DECK, tmp_path, "rc")
    with pytest.raises(loop.spice.SimulationError):
        session.send("run", "wrdata rc.txt v(nonode)")
    session.close()


def test_read_waves_needs_the_record_to_reach_its_stop(tmp_path):
    path = tmp_path / "w.txt"
    rows = [" ".join(f"{t:.6e} {v:.3f}" for v in range(len(loop.WAVES)))
            for t in (0.0, 1e-9, 2e-9)]
    path.write_text("\n".join(rows) + "\n")
    assert loop.read_waves(path, 2e-9)["time"].size == 3
    with pytest.raises(point.BenchError):
        loop.read_waves(path, 3e-9)


def test_probed_parent_gives_each_block_its_own_supply():
    text = loop.probed_parent(loop.PLL.read_text())
    cards = text.splitlines()
    assert cards[0].startswith(".subckt sugel_pll_probed VDD VSS REFIN")
    assert cards[0].endswith(" ".join(f"VDD_{block}" for block in loop.BLOCKS))
    assert any(c.startswith("xcp VDD_pumps VSS EN UP") and c.endswith(" pumps") for c in cards)
    assert any(c.startswith("xvco VDD_vco VSS TP TN") for c in cards)
    assert not [c for c in cards[1:] if "VDD" in c.split()]


def test_probed_parent_refuses_a_block_left_off_or_a_device_on_vdd():
    text = loop.PLL.read_text()
    with pytest.raises(point.BenchError):
        loop.probed_parent(text.replace("xobuf VDD VSS TP TN CKP CKN IREF_CML cml_buf", ""))
    with pytest.raises(point.BenchError):
        loop.probed_parent(text.replace(".ends sugel_pll", "cw_new VDD VSS 1f\n.ends sugel_pll"))
    with pytest.raises(point.BenchError):
        loop.probed_parent(text.replace(".ends sugel_pll",
                                        "xnew VDD VSS a b sg13g2_inv_1\n.ends sugel_pll"))


def test_loop_deck_probes_every_block_supply(tmp_path):
    deck = loop.loop_deck(deck_point(tmp_path), 13, 14, 15, 0.62, [1e-9], 20e-9).splitlines()
    for block in loop.BLOCKS:
        assert f"vdd_{block} vdd VDD_{block} 0" in deck
    assert not any(line.startswith(".include") and line.endswith("sugel_pll.spice")
                   for line in deck)
    assert any(line.startswith("xpll ") and line.endswith("sugel_pll_probed") for line in deck)


def test_loop_deck_shunts_every_node_as_the_block_decks_do(tmp_path):
    deck = loop.loop_deck(deck_point(tmp_path), 8, 8, 1, 0.62, [1e-9], 20e-9).splitlines()
    assert blocks.SHUNT in deck
    assert deck.index(blocks.SHUNT) < next(k for k, line in enumerate(deck)
                                           if line.startswith(".tran"))


def test_block_currents_keep_the_supply_sign():
    # i(vdd) flows into the supply's positive node, the probes' current out of vdd
    assert "let idd = -i(vdd)" in loop.CURRENTS
    for block in loop.BLOCKS:
        assert f"let idd_{block} = i(vdd_{block})" in loop.CURRENTS


class FakeSession:
    def __init__(self, events, deck_text, folder, name):
        self.events = events
        self.cpu = 60.0
        events.append("ten-cycle run starts")

    def send(self, *commands, stopping=False):
        return []

    def close(self):
        self.events.append("ten-cycle run ends")
        return 0


def test_settling_run_follows_the_ten_cycle_run_from_the_same_calibration(monkeypatch,
                                                                          tmp_path):
    events = []
    cal = SimpleNamespace(code=11, ptrim=15, itrim=14)
    model_loop = SimpleNamespace(ip=580e-6, ii=50e-6, kp=86e6, ki=370e6, rp=11e3, cp=1e-12,
                                 ci=13e-12, delay=1.3e-9)
    calibration = (object(), cal, 0.65, model_loop, 0.33e-9, 0.9e-9)

    def calibrate(here, folder):
        events.append("calibration")
        return calibration

    def fit(here, tank, fitted_cal, divider_delay, divider_folder, folder, log):
        assert (tank, fitted_cal, divider_delay) == (calibration[0], cal, calibration[5])
        events.append("fit")
        return "fitted"

    def settling_run(here, fitted, folder, log):
        assert fitted == "fitted"
        events.append("settling run")
        return 1.5e-12

    lead = {"time": np.linspace(0, 80e-9, 50), "vp": np.full(50, 0.68),
            "ctrl": np.full(50, 0.5)}
    preset = amp.Preset(0.5, 0.87)

    def amplitude_preset(here, tank, code, vi, folder):
        assert (tank, code, vi) == (calibration[0], 11, 0.65)
        events.append("amplitude settle")
        return preset, [{"amplitude": 0.45}]

    def vi_preset(here, tank, code, vi, folder, amplitude, settled):
        assert amplitude is preset and settled == 0.45
        return 0.63, 6.4e9, 7e6

    def session(deck_text, folder, name):
        assert ".ic v(xpll.xvco.xamp.ctrl)=0.50000 v(xpll.xvco.xamp.pk)=0.87000" in deck_text
        kick = f"ikick xpll.TP xpll.TN pulse(0 {blocks.KICK_PER_VOLT * 0.45:.4g} 10p 20p 20p 60p 1)"
        assert kick in deck_text.splitlines()
        return FakeSession(events, deck_text, folder, name)

    monkeypatch.setattr(loop, "calibration", calibrate)
    monkeypatch.setattr(loop, "amplitude_preset", amplitude_preset)
    monkeypatch.setattr(loop, "preset", vi_preset)
    monkeypatch.setattr(loop, "Session", session)
    monkeypatch.setattr(loop, "read_waves", lambda path, stop: lead)
    monkeypatch.setattr(loop, "oscillation", lambda *args: {"freq": 6.4e9, "amplitude": 0.45})
    monkeypatch.setattr(loop, "edges", lambda waves, name, vdd: np.array(
        [3.75e-9] if name == "fdiv" else [1.1e-9]))
    monkeypatch.setattr(loop, "judge", lambda *args: (10, 5e-3, []))
    monkeypatch.setattr(loop, "compare", lambda *args: events.append("compare"))
    monkeypatch.setattr(loop.settle, "fit", fit)
    monkeypatch.setattr(loop.settle, "run", settling_run)
    lines = []
    result = loop.run_point(deck_point(tmp_path), log=lines.append)
    assert events == ["calibration", "amplitude settle", "ten-cycle run starts",
                      "ten-cycle run ends", "compare", "fit", "settling run"]
    assert result[3] == 1.5e-12
    assert "loop_run_cpu_minutes = 1.00" in lines
    assert "amp_ctrl_v = 0.5000" in lines and "amp_ctrl_drift_mv = 0.000" in lines
