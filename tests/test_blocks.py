import pytest

from sugel import pumps, spice, vco

HEADER = "* header\n"


def test_tuning_deck_sets_the_bank_code_msb_first():
    deck = vco.tuning_deck(HEADER, [], 13, 0.6, 0.72, 1.2)
    levels = {line.split()[0]: float(line.split()[3]) for line in deck.splitlines()
              if line[:3] in ("vb4", "vb3", "vb2", "vb1", "vb0")}
    assert levels == {"vb4": 0.0, "vb3": 1.2, "vb2": 1.2, "vb1": 0.0, "vb0": 1.2}
    with pytest.raises(ValueError):
        vco.tuning_deck(HEADER, [], 32, 0.6, 0.72, 1.2)


def fake_run(text):
    def run(deck, folder, name):
        return text
    return run


GOOD_TUNING = "\n".join(f"{k} = 1.0" for k in vco.FIGURES)


def test_tuning_point_returns_the_frequency(monkeypatch, tmp_path):
    text = GOOD_TUNING.replace("freq = 1.0", "freq = 6.4e9").replace("amplitude_drift = 1.0",
                                                                     "amplitude_drift = 0.01")
    monkeypatch.setattr(vco.spice, "run", fake_run(text))
    assert vco.tuning_point(HEADER, [], 13, 0.6, 0.72, 1.2, tmp_path) == 6.4e9


@pytest.mark.parametrize("change", [("amplitude = 1.0", "amplitude = 0.02"),
                                    ("amplitude_drift = 0.01", "amplitude_drift = 0.2"),
                                    ("freq = 1.0", "")])
def test_tuning_point_refuses_a_tank_that_does_not_run(monkeypatch, tmp_path, change):
    text = GOOD_TUNING.replace("amplitude_drift = 1.0", "amplitude_drift = 0.01")
    text = text.replace(*change)
    monkeypatch.setattr(vco.spice, "run", fake_run(text))
    with pytest.raises(spice.SimulationError):
        vco.tuning_point(HEADER, [], 13, 0.6, 0.72, 1.2, tmp_path)


PUMP_LOG = """vp_up = 6.5e-4
vp_dn = -6.6e-4
vi_up = 5.9e-5
vi_dn = -5.8e-5
vp_cal_up = 5.5e-6
vp_cal_dn = -5.6e-6
vi_cal_up = 5e-7
vp_idle = 1e-9
vi_idle = -1e-10
vp_off = 1e-10
vi_off = 1e-10
idd_idle = 9e-4
idd_off = 9e-4
"""


def test_pump_currents_signs(monkeypatch, tmp_path):
    monkeypatch.setattr(pumps.spice, "run", fake_run(PUMP_LOG))
    got = pumps.pump_currents(HEADER, [], 14, 14, 0.72, 0.6, 1.2, tmp_path)
    assert got["ip_up"] == pytest.approx(6.5e-4) and got["ip_dn"] == pytest.approx(6.6e-4)
    assert got["ii_up"] == pytest.approx(5.9e-5) and got["ii_dn"] == pytest.approx(5.8e-5)
    assert got["calp_dn"] == pytest.approx(5.6e-6)


def test_pump_currents_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pumps.spice, "run", fake_run(PUMP_LOG.replace("vi_dn = -5.8e-5\n", "")))
    with pytest.raises(spice.SimulationError):
        pumps.pump_currents(HEADER, [], 14, 14, 0.72, 0.6, 1.2, tmp_path)
    with pytest.raises(ValueError):
        pumps.currents_deck(HEADER, [], 32, 14, 0.72, 0.6, 1.2)


def test_defines_finds_subcircuits(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text("* x\n.SUBCKT bias_bm VDD VSS\n.ends\n")
    assert spice.defines([tmp_path / "none.spice", path], "bias_bm")
    assert not spice.defines([path], "bias")


def test_charge_summary_keeps_the_sign_of_the_largest_offset():
    from sugel import charge
    results = {
        "mid": {"proportional": ([1.0, -3.0], 0.98, 2e-15), "integral": ([4.0, -2.0], 0.95, 0.1e-15)},
        "high": {"proportional": ([-6.5, 2.0], 0.97, -4e-15), "integral": ([1.0], 0.95, -0.3e-15)},
        "low": {"proportional": ([0.5], 0.99, 5e-15), "integral": ([-2.5], 0.94, 0.2e-15)},
    }
    figures = charge.summary(results)
    assert figures["proportional_error_pct"] == 6.5
    assert figures["integral_error_pct"] == 4.0
    assert figures["error_pct"] == 6.5
    assert figures["integral_offset_fc"] == pytest.approx(-0.3)
    assert list(figures) == ["proportional_error_pct", "integral_error_pct", "error_pct",
                             "integral_offset_fc"]
