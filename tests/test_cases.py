import pytest

from sugel import cases, model
from sugel.spice import SimulationError


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_lock_setting_reaches_channel(corner):
    case = cases.load_case(corner)
    oscillator = model.Oscillator.from_case(case)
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
                 bank_f_hi=[f * 2 for f in case["bank_f_hi"]])
    with pytest.raises(SimulationError):
        cases.lock_setting(moved, 32)


def test_missing_case_fails():
    with pytest.raises(SimulationError):
        cases.load_case("nocorner")
