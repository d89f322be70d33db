import pytest

from sugel import spice, taps
from sugel.spice import SimulationError

LOG = """
Circuit: * lpf ladder taps
vref = 7.199000e-01
vi_lo = 3.158000e-01
vi_mid = 6.059000e-01
vi_hi = 8.951000e-01
"""


def test_taps_read_from_the_log():
    found = taps.taps_from_log(LOG, 1.2)
    assert found == {"vref": 0.7199, "vi_lo": 0.3158, "vi_mid": 0.6059, "vi_hi": 0.8951}


def test_missing_tap_fails():
    with pytest.raises(SimulationError, match="vi_hi"):
        taps.taps_from_log(LOG.replace("vi_hi", "vi_top"), 1.2)


def test_swapped_window_ends_fail():
    swapped = LOG.replace("vi_lo = 3.158", "vi_lo = 9.158").replace("vi_hi = 8.951", "vi_hi = 3.158")
    with pytest.raises(SimulationError):
        taps.taps_from_log(swapped, 1.2)
    with pytest.raises(SimulationError, match="out of order"):
        taps.taps_from_log(LOG.replace("vi_lo = 3.158", "vi_lo = 6.5"), 1.2)


def test_tap_above_the_supply_fails():
    with pytest.raises(SimulationError, match="outside"):
        taps.taps_from_log(LOG, 0.8)


def test_deck_sets_the_temperature_after_the_header():
    deck = taps.taps_deck("* corner\n.temp 27", ["lpf.spice"], 1.14, temp=-40)
    assert deck.index(".temp -40") > deck.index(".temp 27")
    assert "vdd vdd 0 1.14" in deck
    assert ".temp" not in taps.taps_deck("* corner", ["lpf.spice"], 1.2).split("* corner")[1]


def test_ladder_taps_rise_with_temperature(tmp_path):
    header = spice.kit_header("typical")
    netlist = [str(taps.ROOT / "cells" / "lpf.spice")]
    cold = taps.taps_at(header, netlist, 1.2, tmp_path / "cold", temp=-40)
    hot = taps.taps_at(header, netlist, 1.2, tmp_path / "hot", temp=125)
    for name, share in (("vref", 0.6), ("vi_lo", 0.263), ("vi_mid", 0.505), ("vi_hi", 0.746)):
        assert cold[name] == pytest.approx(share * 1.2, abs=3e-3)
    for name, low, high in (("vi_lo", 0.05, 0.1), ("vi_mid", 0.1, 0.18), ("vi_hi", 0.05, 0.1)):
        assert low < hot[name] - cold[name] < high
    assert hot["vref"] == pytest.approx(cold["vref"], abs=3e-3)
