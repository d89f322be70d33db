import dataclasses
import json
import re

import pytest

from sugel import blocks, cases, model
from sugel.spice import SimulationError


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_lock_setting_reaches_channel(corner):
    case = cases.load_case(corner)
    oscillator = cases.oscillator(case)
    for ndiv in (31, 32):
        setting = cases.lock_setting(case, ndiv)
        assert 0 <= setting["code"] <= 31
        assert 0 <= setting["ptrim"] <= 31 and 0 <= setting["itrim"] <= 31
        assert case["vi_min"] < setting["vi"] < case["vi_max"]
        hz = oscillator.frequency(setting["code"], setting["vi"], case["vref"])
        assert hz == pytest.approx(ndiv * case["fref"], rel=1e-6)


def test_lock_setting_out_of_reach_fails():
    case = cases.load_case("typical")
    moved = dict(case, bank_f_lo=[f * 2 for f in case["bank_f_lo"]],
                 bank_f_mid=[f * 2 for f in case["bank_f_mid"]],
                 bank_f_hi=[f * 2 for f in case["bank_f_hi"]],
                 tuning=dict(case["tuning"],
                             bank_f=[[f * 2 for f in row] for row in case["tuning"]["bank_f"]]))
    with pytest.raises(SimulationError):
        cases.lock_setting(moved, 32)


def test_missing_case_fails():
    with pytest.raises(SimulationError):
        cases.load_case("nocorner")


def test_tuning_levels_follow_the_model_bench():
    taps = dict(vi_lo=0.35, vi_mid=0.67, vi_hi=0.93)
    assert cases.tuning_levels(taps, 0.05) == pytest.approx([0.35, 0.51, 0.67, 0.72, 0.93])
    # a long step stops halfway to VI_HI, as the tank's runs do
    assert cases.tuning_levels(taps, 0.2)[3] == pytest.approx(0.8)


def test_tuning_table_gives_the_vi_curves():
    case = cases.load_case("typical")
    levels = [case["vi_lo"], 0.5, case["vi_mid"], 0.7, case["vi_hi"]]
    table = [[f - 4e7, f - 2e7, f, f + 2.5e7, f + 3e7] for f in case["bank_f_mid"]]
    tuned = dict(case, tuning={"vi": levels, "bank_f": table})
    oscillator = cases.oscillator(tuned)
    for code in (0, 13, 31):
        for vi, f in zip(levels, table[code]):
            assert oscillator.frequency(code, vi, case["vref"]) == pytest.approx(f, rel=1e-12)
    plain = dict(case)
    plain.pop("tuning", None)
    assert cases.oscillator(plain).frequency(13, 0.7, case["vref"]) == pytest.approx(
        model.Oscillator.from_case(plain).frequency(13, 0.7, case["vref"]), rel=1e-12)
    assert cases.with_oscillator(tuned)["oscillator"].frequency(13, 0.7, case["vref"]) == \
        pytest.approx(table[13][3], rel=1e-12)


def test_code_gains_scale_from_the_nearer_channel_code():
    mids = [7.0e9 - 4.5e7 * c for c in range(32)]
    gains = cases.code_gains(mids, [18, 12], [100e6, 110e6])
    assert gains[18] == pytest.approx(100e6) and gains[12] == pytest.approx(110e6)
    assert gains[25] == pytest.approx(100e6 * (mids[25] / mids[18]) ** 3)
    assert gains[2] == pytest.approx(110e6 * (mids[2] / mids[12]) ** 3)
    # halfway between them the lower code serves
    assert gains[15] == pytest.approx(110e6 * (mids[15] / mids[12]) ** 3)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_case_names_the_cells_that_made_it(corner):
    commit = cases.load_case(corner).get("cells_commit", "")
    assert re.fullmatch(r"[0-9a-f]{7,40}", commit), f"cells_commit {commit!r}"


def test_recorded_tank_calibrates_as_its_runs(tmp_path):
    filt = blocks.Filter(vref=0.72, vi_lo=0.32, vi_mid=0.61, vi_hi=0.9, vp_up=0.78, vp_dn=0.66,
                         calp_up=5.5e-6, calp_dn=5.5e-6, cali_up=0.5e-6, vi_leak=1e-9,
                         vi_shift=0.0, rp=10e3, r_vref=850.0, cp=0.8e-12, ci=5.5e-12)
    tank = blocks.Tank("", [], 1.2, filt, 0.1, tmp_path)
    tank.resonance = {c: 6.9e9 - 45e6 * c for c in range(32)}
    tank.mid = {17: 6.21e9, 18: 6.17e9}
    tank.mid_vp = {17: 0.721}
    tank.vi_curve = {17: [(0.32, 6.15e9), (0.61, 6.21e9), (0.71, 6.225e9), (0.9, 6.24e9)]}
    tank.vp_curve = {17: [(0.66, -5e6), (0.721, 0.0), (0.78, 5.2e6)]}
    record = json.loads(json.dumps({
        "vdd": 1.2, "filter": dataclasses.asdict(filt), "cal_step": 0.1,
        "resonance": [tank.resonance[c] for c in range(32)],
        **{name: {str(c): v for c, v in getattr(tank, name).items()}
           for name in ("mid", "mid_vp", "vi_curve", "vp_curve")}}))
    again = cases.tank_from_record(record)
    assert blocks.calibrate(again, 31) == blocks.calibrate(tank, 31)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_model_bench_and_logic_calibrate_within_one_code(corner):
    case = cases.load_case(corner)
    tank = cases.tank_from_record(case["model_tank"])
    misses = []
    for ndiv in (31, 32):
        bench = blocks.calibrate(tank, ndiv)
        logic = cases.lock_setting(case, ndiv)
        for name in ("code", "ptrim", "itrim"):
            if abs(getattr(bench, name) - logic[name]) > 1:
                misses.append(f"N = {ndiv}: {name} {getattr(bench, name)} in the model bench, "
                              f"{logic[name]} on the case")
    assert not misses, "; ".join(misses)


def test_starts_of_the_case_oscillator_hold_the_amplitude_presets(tmp_path, monkeypatch):
    presets = [(0.7, cases.amp.Preset(0.56, 0.46)), (0.4, cases.amp.Preset(0.50, 0.44))]
    tank = cases.PresetOscillator("* header", [], 1.2, tmp_path, presets)
    decks = []

    def finish(code, planned, deck, name, shared):
        decks.append(deck(planned))
        return [None] * len(planned)

    monkeypatch.setattr(tank, "_finish", finish)
    tank.run(12, [(0.4, 0.7), (0.6, 0.7)], "bank/code12")
    lines = decks[0].splitlines()
    control = lines.index(".control")
    assert lines[control - 2:control] == ["vctrl xvco.xamp.ctrl 0 0.50000",
                                          ".ic v(xvco.xamp.pk)=0.45000"]
    altered = [line for line in lines if line.startswith("alter vctrl")]
    assert altered == ["alter vctrl dc = 0.50000", "alter vctrl dc = 0.54000"]
    for line in altered:
        assert lines[lines.index(line) - 1].startswith("alter vvi dc = ")
    with pytest.raises(SimulationError):
        cases.preset_deck("* no control\n.end\n", presets)
