from pathlib import Path

import numpy as np
import pytest

from sugel import cases, search, vco
from sugel.measure import MeasureError
from sugel.spice import SimulationError

FREF = 200e6


def linear_bank(top=7.0e9, step=40e6):
    return lambda code: top - step * code


def test_count_is_the_floor_of_edges_in_the_window():
    assert search.count(6.4e9, 2048, 32, FREF) == 2048
    assert search.count(6.4e9 * (1 - 1e-6), 2048, 32, FREF) == 2047
    assert search.count(6.2e9, 512, 32, FREF) == 496
    with pytest.raises(ValueError):
        search.count(0.0, 512, 32, FREF)


@pytest.mark.parametrize("ndiv", [31, 32])
def test_search_lands_on_the_nearest_code(ndiv):
    freq = linear_bank()
    code = search.bank_search(freq, ndiv, FREF)
    target = ndiv * FREF
    assert abs(freq(code) - target) <= 20e6
    assert code == int(round((7.0e9 - target) / 40e6))


def test_search_moves_with_the_bank():
    assert search.bank_search(linear_bank(7.0e9), 32, FREF) == 15
    assert search.bank_search(linear_bank(7.2e9), 32, FREF) == 20


def test_neighbour_check_prefers_the_closer_code_either_side():
    # target 6.4 GHz between codes 15 (6.41 GHz) and 16 (6.37 GHz): 15 is closer
    freq = lambda code: 7.01e9 - 40e6 * code
    assert search.bank_search(freq, 32, FREF) == 15
    # between codes 15 (6.43 GHz) and 16 (6.39 GHz): 16 is closer
    freq = lambda code: 7.03e9 - 40e6 * code
    assert search.bank_search(freq, 32, FREF) == 16


def test_tie_keeps_the_higher_code():
    # codes 15 and 16 read 10 counts either side of the target
    freq = lambda code: 6.4e9 * (1 + (10.5 - 20 * (code - 15)) / 2048)
    assert search.bank_search(freq, 32, FREF) == 16


def test_stalled_count_in_the_fast_half_reads_as_fast():
    bank = linear_bank()
    # codes below 12 are above the divider's range and count a quarter of the target
    freq = lambda code: bank(code) if code >= 12 else 1.6e9
    assert search.bank_search(freq, 32, FREF) == 15


def test_reach_check_margin():
    target = 32 * FREF
    step = target / 2048
    assert search.reach_ok(target - 12 * step, target + 12 * step + 1, 32, FREF, 12)
    assert not search.reach_ok(target - 11 * step, target + 12 * step + 1, 32, FREF, 12)
    assert not search.reach_ok(target - 12 * step, target + 11 * step, 32, FREF, 12)


def test_compliance_edges_of_a_flat_top():
    voltage = np.linspace(0, 1.2, 121)
    current = np.clip(np.minimum(voltage / 0.2, (1.2 - voltage) / 0.3), 0, 1) * 5e-4
    low, high = cases.compliance_edge(voltage, current, 0.6)
    assert low == pytest.approx(0.18, abs=2e-3)
    assert high == pytest.approx(0.93, abs=2e-3)
    low, high = cases.compliance_edge(voltage, -current, 0.6)
    assert (low, high) == pytest.approx((0.18, 0.93), abs=2e-3)


def test_compliance_refuses_bad_sweeps():
    voltage = np.linspace(0, 1.2, 121)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage[::-1], np.ones(121), 0.6)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage, np.ones(121), 1.5)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage, np.zeros(121), 0.6)


def test_step_and_window_give_the_cycles_asked_for():
    for freq in (5.6e9, 6.4e9, 7.3e9):
        assert 1 / (vco.step(freq) * freq) >= vco.STEPS_PER_CYCLE
        start, stop = vco.window(freq)
        assert start > vco.kick_end()
        assert (stop - start) * freq == pytest.approx(vco.WINDOW_PERIODS)
        assert vco.WINDOW_PERIODS >= 3


def levels_of(deck, source):
    return [float(line.split("=")[1]) for line in deck.splitlines()
            if line.startswith(f"alter {source} dc")]


def test_start_deck_starts_every_level_afresh():
    levels = [vco.Level(0.3, 0.7, 6.4e9), vco.Level(0.6, 0.7, 6.5e9), vco.Level(0.9, 0.5, 6.6e9)]
    deck = vco.start_deck("* header", ["div_buf.spice"], 5, levels, 1.2)
    assert levels_of(deck, "vvi") == [0.3, 0.6, 0.9]
    assert levels_of(deck, "vvp") == [0.7, 0.7, 0.5]
    trans = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(trans) == 3
    for tran, level in zip(trans, levels):
        assert float(tran[4]) == pytest.approx(vco.step(level.freq))
        assert float(tran[2]) > vco.window(level.slowest)[1]
    assert [line for line in deck.splitlines() if line.startswith("wrdata")] == [
        f"wrdata start{k}.txt vd v(vi) v(vp)" for k in range(3)]
    bits = {l.split()[0]: float(l.split()[3]) for l in deck.splitlines() if l.startswith("vb")}
    assert bits == {"vb4": 0.0, "vb3": 0.0, "vb2": 1.2, "vb1": 0.0, "vb0": 1.2}
    with pytest.raises(ValueError):
        vco.start_deck("* header", ["div_buf.spice"], 32, levels, 1.2)
    with pytest.raises(ValueError):
        vco.start_deck("* header", ["div_buf.spice"], 5, [], 1.2)


class Held:
    def lines(self):
        return [".ic v(xvco.xamp.ctrl)=0.51000 v(xvco.xamp.pk)=0.58000"]


def ic_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(".ic")]


def test_every_oscillator_deck_carries_the_preset():
    levels = [vco.Level(0.3, 0.7, 6.4e9), vco.Level(0.6, 0.7, 6.5e9)]
    held = Held().lines()
    assert ic_lines(vco.start_deck("* header", ["div_buf.spice"], 5, levels, 1.2,
                                   preset=Held())) == held
    legs = [leg_level(0, 1), leg_level(1, 0)]
    assert ic_lines(vco.calibration_deck("* header", [], 13, legs, 1.2, preset=Held())) == held
    assert ic_lines(vco.tuning_deck("* header", ["div_buf.spice"], 5, 0.6, 0.7, 1.2,
                                    preset=Held())) == held
    assert ic_lines(vco.start_deck("* header", ["div_buf.spice"], 5, levels, 1.2)) == []


def test_kick_pulse_carries_the_kick():
    fields = vco.kick_pulse(6.2e-3).split()
    assert float(fields[1]) == pytest.approx(6.2e-3)
    assert sum(float(x) for x in fields[2:6]) == pytest.approx(vco.kick_end())


def test_overlap_of_a_known_bank():
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    lo, hi = mid - 30e6, mid + 30e6
    share, code = overlap(lo, mid, hi)
    assert share == pytest.approx(50.0) and code in (0, 1, 2)


@pytest.mark.parametrize("narrow", [0, 2])
def test_overlap_finds_the_least_pair_either_end(narrow):
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    lo, hi = mid - 30e6, mid + 30e6
    lo[narrow] = mid[narrow] - 20e6
    share, code = overlap(lo, mid, hi)
    assert code == narrow and share == pytest.approx(25.0)


def test_overlap_refuses_a_bank_out_of_order():
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    with pytest.raises(MeasureError):
        overlap(mid - 30e6, mid[::-1], mid + 30e6)
    with pytest.raises(MeasureError):
        overlap(mid + 30e6, mid, mid - 30e6)
    with pytest.raises(MeasureError):
        overlap(mid[:3] - 30e6, mid, mid + 30e6)


def test_reach_left_worse_side_in_steps():
    from sugel.tuning import reach_left
    assert reach_left(6.4e9, 6.36e9, 6.46e9, 40e6) == pytest.approx(1.0)
    assert reach_left(6.4e9, 6.34e9, 6.42e9, 40e6) == pytest.approx(0.5)
    assert reach_left(6.4e9, 6.41e9, 6.5e9, 40e6) == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        reach_left(6.4e9, 6.42e9, 6.38e9, 40e6)


def test_slope_error_sign_and_size():
    from sugel.tuning import slope_error
    assert slope_error(6.405e9, 6.395e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(0.0)
    assert slope_error(6.4055e9, 6.3945e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(10.0)
    assert slope_error(6.4045e9, 6.3955e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        slope_error(6.405e9, 6.395e9, 0.66, 0.78, 10e6 / 0.12)


def leg_level(up, dn):
    return vco.Level(0.6, 0.72, 6.4e9, legs=(("calp_up", up), ("calp_dn", dn)))


def test_calibration_deck_holds_the_pfd_and_one_leg():
    deck = vco.calibration_deck("* header", [], 13, [leg_level(0, 1), leg_level(1, 0)], 1.2)
    levels = {l.split()[0]: float(l.split()[3]) for l in deck.splitlines()
              if l.startswith("v") and l.split()[1].endswith("_src")}
    assert levels["vup"] == 0 and levels["vdn"] == 0
    assert levels["vupb"] == 1.2 and levels["vdnb"] == 1.2
    assert levels["vpump_en"] == 1.2 and levels["vcalp_dn"] == 1.2
    assert levels["vcalp_up"] == 0 and levels["vcali_up"] == 0
    assert (levels["vvi_sel1"], levels["vvi_sel0"]) == (1.2, 0)
    assert levels_of(deck, "vcalp_up") == [0, 1.2]
    assert levels_of(deck, "vcalp_dn") == [1.2, 0]
    with pytest.raises(ValueError):
        vco.calibration_deck("* header", [], 13, [leg_level(1, 1)], 1.2)
    with pytest.raises(ValueError):
        vco.calibration_deck("* header", [], 13, [vco.Level(0.6, 0.72)], 1.2)


GOOD_START = {"freq": 6.4e9, "amplitude": 0.5, "first_amplitude": 0.501, "drift": 2e-5,
              "steps": 230}


@pytest.mark.parametrize("change, problem", [
    ({}, None), ({"amplitude": 0.05}, "tank"), ({"steps": 150}, "steps"),
    ({"first_amplitude": 0.51}, "kick"), ({"first_amplitude": 0.49}, "kick"),
    ({"drift": 3e-4}, "frequency"), ({"drift": -3e-4}, "frequency")])
def test_level_problem(change, problem):
    found = vco.level_problem(dict(GOOD_START, **change))
    assert (found is None) if problem is None else problem in found


def test_retry_moves_the_kick_toward_the_orbit_and_the_step_with_the_tank():
    level = vco.Level(0.6, 0.72, 6.4e9, 6e-3)
    high = vco.retry(level, [dict(GOOD_START, first_amplitude=0.52, kick=6e-3)])
    low = vco.retry(level, [dict(GOOD_START, first_amplitude=0.48, kick=6e-3)])
    assert low.kick > level.kick > high.kick
    assert high.kick == pytest.approx(6e-3 * (0.5 / 0.52) ** vco.KICK_GAIN)
    assert vco.retry(level, [dict(GOOD_START, freq=6.6e9, kick=6e-3)]).freq == 6.6e9
    assert vco.retry(level, [dict(GOOD_START, freq=6.2e9, kick=6e-3)]).freq == 6.4e9


def test_second_retry_takes_the_kick_between_two_misses():
    tries = [dict(GOOD_START, first_amplitude=0.52, kick=6e-3),
             dict(GOOD_START, first_amplitude=0.49, kick=5.7e-3)]
    assert vco.retry(vco.Level(0.6, 0.72), tries).kick == pytest.approx(5.8e-3)


def test_shared_levels_take_one_kick_step_and_window():
    levels = vco.share([vco.Level(0.6, 0.7, 6.4e9, 6e-3, slowest=6.3e9),
                        vco.Level(0.6, 0.74, 6.5e9, 6.2e-3, slowest=6.2e9)])
    assert [(l.freq, l.slowest) for l in levels] == [(6.5e9, 6.2e9)] * 2
    assert [l.kick for l in levels] == pytest.approx([6.1e-3] * 2)
    assert [l.vp for l in levels] == [0.7, 0.74]


def sine_record(path, freq, amplitude, first, stop):
    """A tank record whose first cycle after the kick swings first and the rest amplitude."""
    time = np.arange(0, stop, 1 / (250 * freq))
    swing = np.where(time < vco.kick_end() + 1 / freq, first, amplitude)
    rows = np.column_stack([time, swing * np.sin(2 * np.pi * freq * time), time,
                            np.full_like(time, 0.6), time, np.full_like(time, 0.72)])
    np.savetxt(path, rows)


def fake_starts(freq, amplitude, orbit_kick):
    """Stand-in for ngspice: every start's first cycle grows with its kick."""
    def run(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        kicks = [float(line.split("[")[2].split()[1]) for line in deck.splitlines()
                 if line.startswith("alter @ikick")]
        for k, kick in enumerate(kicks):
            stop = float([l for l in deck.splitlines() if l.startswith("tran ")][k].split()[2])
            sine_record(Path(folder) / f"start{k}.txt", freq, amplitude,
                        amplitude * (kick / orbit_kick) ** (1 / vco.KICK_GAIN), stop)
        return ""
    return run


def test_oscillator_runs_a_missed_start_again(monkeypatch, tmp_path):
    monkeypatch.setattr(vco.spice, "run", fake_starts(6.4e9, 0.5, vco.KICK * 1.03))
    tank = vco.Oscillator("* header", ["div_buf.spice"], 1.2, tmp_path)
    (figures,) = tank.run(7, [(0.6, 0.72)], "code7")
    assert figures["freq"] == pytest.approx(6.4e9, rel=1e-5)
    assert figures["kick"] > vco.KICK and tank.starts > 1
    # the next start near it takes the kick that worked
    runs = tank.starts
    tank.run(8, [(0.6, 0.72)], "code8")
    assert tank.starts == runs + 1


def test_oscillator_refuses_a_tank_that_does_not_run(monkeypatch, tmp_path):
    monkeypatch.setattr(vco.spice, "run", fake_starts(6.4e9, 0.02, vco.KICK))
    tank = vco.Oscillator("* header", ["div_buf.spice"], 1.2, tmp_path)
    with pytest.raises(SimulationError):
        tank.run(7, [(0.6, 0.72)], "code7")


def start_result(freq, kick):
    return dict(GOOD_START, freq=freq, kick=kick, first_amplitude=0.5)


def test_guess_between_vi_levels_and_from_a_reference_tank():
    typical = vco.Oscillator("* header", [], 1.2, "unused")
    typical.known += [(10, 0.3, 0.72, start_result(6.3e9, 5.8e-3)),
                      (10, 0.9, 0.72, start_result(6.5e9, 7.0e-3)),
                      (12, 0.6, 0.72, start_result(6.3e9, 6.3e-3))]
    level = typical.guess(10, 0.45, 0.72)
    assert level.kick == pytest.approx(6.1e-3) and level.freq == pytest.approx(6.35e9)
    # a faster code than any run so far gets a shorter step
    assert typical.guess(9, 0.3, 0.72).freq > 6.3e9
    hot = vco.Oscillator("* header", [], 1.26, "unused", reference=typical)
    assert hot.guess(10, 0.315, 0.756).kick == pytest.approx(5.8e-3)
    hot.known.append((12, 0.63, 0.756, start_result(6.237e9, 6.93e-3)))
    level = hot.guess(10, 0.315, 0.756)
    assert level.kick == pytest.approx(5.8e-3 * 1.1)
    assert level.freq == pytest.approx(6.3e9 * 0.99)


class CountingTank:
    def __init__(self, bank):
        self.bank = bank
        self.codes = []

    def run(self, code, levels, name):
        self.codes.append(code)
        return [{"freq": self.bank(code)}]


@pytest.mark.parametrize("ndiv", [31, 32])
def test_search_at_an_extreme_runs_only_the_codes_near_the_target(ndiv):
    from sugel.tuning import Bench, PREDICTED_STEPS
    typical = linear_bank(7.0e9, 40e6)
    hot = lambda code: 0.995 * typical(code) * (1 + 2e-4 * code)
    bench = object.__new__(Bench)
    bench.mids = {"hot_high": {}}
    tank = CountingTank(hot)
    bench.end = lambda extreme: tank
    mids = np.array([typical(c) for c in range(32)])
    steps = np.full(32, 40e6)
    bench.taps = {"hot_high": {"vi_mid": 0.63, "vref": 0.756}}
    code = bench.search_at("hot_high", ndiv, mids, steps)
    assert code == search.bank_search(hot, ndiv, FREF)
    assert len(tank.codes) < 8
    for run in tank.codes[1:]:
        assert abs(hot(run) - ndiv * FREF) < (PREDICTED_STEPS + 0.5) * 40e6


NESTED = """\
.subckt inner D G S B
xm D G S B sg13_lv_nmos w={max(1u, 2 * 0.5u)} l=0.13u
+ as=0.34p
.ends inner
.subckt outer TOP BOT CTL VSS
xi TOP CTL mid VSS inner
xj mid CTL BOT VSS inner $ second half
.ends outer
"""


def test_device_terminals_follow_the_ports_down():
    found = vco.instances([NESTED, "xo tp tn b0 0 outer\nxd a b c 0 sg13_lv_nmos w=1u"])
    assert vco.device_terminals(found, "xo.xi.xm") == ["tp", "b0", "xo.mid", "0"]
    assert vco.device_terminals(found, "xo.xj.xm") == ["xo.mid", "b0", "tn", "0"]
    assert vco.device_terminals(found, "xd") == ["a", "b", "c", "0"]


def test_device_terminals_refuse_a_missing_instance():
    found = vco.instances([NESTED, "xo tp tn b0 0 outer"])
    with pytest.raises(SimulationError):
        vco.device_terminals(found, "xo.xk.xm")
    with pytest.raises(SimulationError):
        vco.device_terminals(found, "xo.xi")


VCO_TOP = """\
.subckt vco VDD VSS TP TN VI VP B4 B3 B2 B1 B0 IREF_VCO
xamp VDD VSS TP TN IREF_VCO TAIL vco_amp
.ends vco
.subckt vco_amp VDD VSS TP TN IREF_VCO TAIL
xmd_p VDD gp pk VSS sg13_lv_nmos w=8u l=0.5u
.ends vco_amp
.subckt div_buf VDD VSS INP INN OUTP OUTN IREF_CML
.ends div_buf
"""


def test_startup_deck_enables_the_bias_late_and_records_the_loop(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(VCO_TOP)
    monkeypatch.setattr(vco, "STRESS_DEVICES", {"detector": ["xvco.xamp.xmd_p"]})
    deck, nets, terminals = vco.startup_deck("* header", [cells], 0, vco.Level(0.9, 0.7), 1.26,
                                             300.0)
    lines = deck.splitlines()
    assert "xbias vdd 0 en iref_vco iref_cml bias_bm" in lines
    enable = next(line for line in lines if line.startswith("ven "))
    assert enable.endswith(f"{vco.ENABLE_NS + vco.ENABLE_RISE_NS:g}n 1.26)")
    assert not any(line.startswith(".ic") for line in lines)
    assert not any(line.startswith("ikick") for line in lines)
    noise = next(line for line in lines if line.startswith("inoise")).split("(")[1].split()
    sample = float(noise[1].rstrip("p")) * 1e-12
    assert float(noise[0]) * (2 * sample) ** 0.5 == pytest.approx(vco.NOISE_DENSITY, rel=1e-3)
    assert terminals == {"detector": {"xvco.xamp.xmd_p": ["vdd", "xvco.xamp.gp",
                                                          "xvco.xamp.pk", "0"]}}
    assert nets[:4] == ["tp", "tn", vco.CTRL, vco.PK]
    assert set(nets) == {"tp", "tn", vco.CTRL, vco.PK, "vdd", "xvco.xamp.gp"}
    assert len(nets) == len(set(nets))
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[2]) == pytest.approx(300e-9)
    assert float(tran[4]) == pytest.approx(1 / (vco.STARTUP_STEPS_PER_CYCLE * vco.FREQ_CEILING))


def test_settled_stress_deck_presets_the_loop_and_records_the_devices(monkeypatch, tmp_path):
    from sugel import amp
    cells = tmp_path / "cells.spice"
    cells.write_text(VCO_TOP)
    monkeypatch.setattr(vco, "STRESS_DEVICES", {"detector": ["xvco.xamp.xmd_p"]})
    deck, nets, terminals = amp.stress_deck("* header", [cells], 0, 0.32, 0.75, 1.26,
                                            amp.Preset(0.51, 0.43))
    lines = deck.splitlines()
    assert ic_lines(deck) == amp.Preset(0.51, 0.43).lines()
    assert "xbias vdd 0 vdd iref_vco iref_cml bias_bm" in lines
    assert nets[:2] == ["tp", "tn"] and len(nets) == len(set(nets))
    assert set(nets) == {"tp", "tn", "vdd", "xvco.xamp.gp", "xvco.xamp.pk"}
    assert terminals["detector"]["xvco.xamp.xmd_p"] == ["vdd", "xvco.xamp.gp", "xvco.xamp.pk",
                                                        "0"]
    wrdata = next(line for line in lines if line.startswith("wrdata")).split()
    assert wrdata[2:] == [f"v({net})" for net in nets]


def test_group_stress_takes_the_worst_device_within_the_window():
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "a": np.where(time > 0.5e-9, 1.5, 0.2), "b": np.full(11, 0.3),
             "c": np.zeros(11)}
    terminals = {"pair": {"x1": ["a", "b", "c", "0"], "x2": ["b", "a", "c", "0"]}}
    whole = vco.group_stress(waves, terminals)["pair"]
    assert whole["vds"] == pytest.approx(1.5) and whole["vg"] == pytest.approx(1.5)
    early = vco.group_stress(waves, terminals, time <= 0.5e-9)["pair"]
    assert early["vds"] == pytest.approx(0.3) and early["vgb"] == pytest.approx(0.3)
