import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from sugel import pumpq
from sugel.measure import MeasureError
from sugel.point import Point
from sugel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TAPS = {"vref": 0.72, "vi_lo": 0.35, "vi_mid": 0.67, "vi_hi": 0.93}
TRIMS = {31: dict(code=18, ptrim=12, itrim=26, vi=0.69), 32: dict(code=13, ptrim=13, itrim=24, vi=0.62)}
UP = 80e-6


def deck_value(deck, pattern):
    found = re.search(pattern, deck, re.M)
    assert found, pattern
    return found.group(1)


def wave_file(deck, folder, extra, dn_pulse=True):
    """Waves of an offset deck: UP and DN pulses of the overlap with 1 ps edges, a matched
    current while both are high, and extra coulombs a cycle into VI just after each pulse."""
    overlap = float(deck_value(deck, r"^vup_src .* pulse\(\S+ \S+ \S+ \S+ \S+ (\S+)")) + pumpq.EDGE
    vdd = float(deck_value(deck, r"^vdd vdd 0 (\S+)"))
    edge = 1e-12
    pulse_knots, pulse_levels, spike_knots, spike_levels = [0.0], [0.0], [0.0], [0.0]
    for start in pumpq.pulse_times():
        pulse_knots += [start - edge / 2, start + edge / 2, start + overlap - edge / 2,
                        start + overlap + edge / 2]
        pulse_levels += [0.0, vdd, vdd, 0.0]
        first, last = start + overlap + 50e-12, start + overlap + 150e-12
        spike_knots += [first, first + edge, last, last + edge]
        spike_levels += [0.0, extra / (last - first), extra / (last - first), 0.0]
    t = np.unique(np.concatenate([np.arange(0, pumpq.stop_time(), 20e-12), pulse_knots,
                                  spike_knots]))
    up = np.interp(t, pulse_knots, pulse_levels)
    dn = up if dn_pulse else np.zeros_like(t)
    current = np.interp(t, spike_knots, spike_levels)
    name = deck_value(deck, r"^wrdata (\S+)")
    np.savetxt(Path(folder) / name, np.column_stack([t, up, t, dn, t, current]), fmt="%.9e")


def fake_run(extra_by_vi, dn_pulse=True, static=True):
    def run(deck, folder, name="run"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if deck.startswith("* lpf ladder taps"):
            return "\n".join(f"{key} = {value}" for key, value in TAPS.items())
        vi = float(deck_value(deck, r"^vvi vi 0 (\S+)"))
        key = min(TAPS, key=lambda k: abs(TAPS[k] - vi))
        wave_file(deck, folder, extra_by_vi[key], dn_pulse)
        return f"ii_up = {UP:.6e}\n" if static else "no static current\n"
    return run


SCHEMATIC = """.subckt pumps VDD VSS VP VI
xmn_dn_i VI DN src_in VSS sg13_lv_nmos w=4u l=0.13u ng=8
.ends pumps
"""

EXTRACTED = """* pumps, extracted by Magic
.subckt pumps VDD VSS VP VI
X0 VI DN src_in VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 src_in DN VI VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
C0 src_in VSS 4.5e-15
C1 src_ip DN 0.75f
C2 src_ip VSS 6e-15
C3 src_pn VSS 12e-15
C4 src_pp src_pn 3e-15
.ends pumps
"""


def point(tmp_path, corner="typical", netlist=SCHEMATIC):
    path = tmp_path / "pumps.spice"
    path.write_text(netlist)
    return Point(corner, 1.2, 27, None, "* header", [str(path)], tmp_path)


@pytest.fixture
def trims(monkeypatch):
    monkeypatch.setattr(pumpq, "settings", lambda corner: TRIMS)


def figures(lines):
    out = {}
    for line in lines:
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def test_known_charges_give_offsets_and_the_worst_with_its_sign(monkeypatch, tmp_path, trims):
    extra = {"vi_lo": 0.16e-15, "vi_mid": 0.0, "vi_hi": -0.4e-15, "vref": 0.0}
    monkeypatch.setattr(pumpq.spice, "run", fake_run(extra))
    lines = []
    pumpq.run_point(point(tmp_path), log=lines.append)
    found = figures(lines)
    assert found["offset_ps_n31_vi_lo"] == pytest.approx(2.0, abs=0.01)
    assert found["offset_ps_n32_vi_mid"] == pytest.approx(0.0, abs=0.01)
    assert found["offset_ps_n32_vi_hi"] == pytest.approx(-5.0, abs=0.01)
    assert found["offset_ps"] == pytest.approx(-5.0, abs=0.01)
    assert found["ii_up_ua_n31_vi_hi"] == pytest.approx(80.0)
    assert found["up_width_ps_n31_vi_mid"] == pytest.approx(pumpq.OVERLAP["typical"] * 1e12, abs=1.5)
    assert found["itrim_n31"] == 26 and found["ptrim_n32"] == 13


def test_net_up_charge_is_a_positive_offset(monkeypatch, tmp_path, trims):
    extra = {"vi_lo": 0.1e-15, "vi_mid": 0.8e-15, "vi_hi": -0.2e-15, "vref": 0.0}
    monkeypatch.setattr(pumpq.spice, "run", fake_run(extra))
    lines = []
    pumpq.run_point(point(tmp_path), log=lines.append)
    assert figures(lines)["offset_ps"] == pytest.approx(10.0, abs=0.01)


def test_missing_static_current_fails(monkeypatch, tmp_path, trims):
    monkeypatch.setattr(pumpq.spice, "run", fake_run({k: 0.0 for k in TAPS}, static=False))
    with pytest.raises(SimulationError, match="ii_up"):
        pumpq.run_point(point(tmp_path), log=lambda line: None)


def test_missing_dn_pulse_fails(monkeypatch, tmp_path, trims):
    monkeypatch.setattr(pumpq.spice, "run", fake_run({k: 0.0 for k in TAPS}, dn_pulse=False))
    with pytest.raises(MeasureError):
        pumpq.run_point(point(tmp_path), log=lambda line: None)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="overlap"):
        pumpq.run_point(point(tmp_path, corner="nokit"), log=lambda line: None)


def test_static_current_must_flow_into_vi():
    assert pumpq.static_current("ii_up = 7.5e-05\n") == 7.5e-05
    with pytest.raises(SimulationError):
        pumpq.static_current("ii_up = -7.5e-05\n")
    with pytest.raises(SimulationError):
        pumpq.static_current("ii_dn = 7.5e-05\n")


def test_deck_drives_complements_and_holds_up_for_the_static_current():
    deck = pumpq.offset_deck("* header", ["pumps.spice"], 1.2, 184.8e-12, 12, 26, 0.72, 0.35,
                             "w.txt")
    up = deck_value(deck, r"^vup_src up_src 0 pulse\((\S+ \S+) ")
    upb = deck_value(deck, r"^vupb_src upb_src 0 pulse\((\S+ \S+) ")
    assert up == "0 1.2" and upb == "1.2 0"
    assert deck_value(deck, r"^vdnb_src dnb_src 0 pulse\((\S+ \S+) ") == "1.2 0"
    width = float(deck_value(deck, r"^vdn_src .* pulse\(\S+ \S+ \S+ \S+ \S+ (\S+)"))
    assert width + pumpq.EDGE == pytest.approx(184.8e-12)
    for line in ("up", "upb", "dn", "dnb"):
        assert re.search(rf"^x{line}_buffer {line} {line}_in vdd 0 sg13g2_buf_\d+$", deck, re.M)
    # the static state is taken before the transient and released again
    control = deck[deck.index(".control"):]
    assert control.index("alter vhold_up dc = 1.2") < control.index("op") < control.index("tran")
    assert control.index("alter vhold_upb dc = -1.2") < control.index("op")
    assert control.index("alter vhold_up dc = 0") < control.index("tran")
    # itrim 26 is 11010, msb first in the port order
    levels = dict(re.findall(r"^rcontrol_(\w+) control_(high|low)", deck, re.M))
    assert [levels[f"itrim{b}"] for b in (4, 3, 2, 1, 0)] == ["high", "high", "low", "high", "low"]
    assert levels["pump_en"] == "high" and levels["cali_up"] == "low"


def test_measured_periods_hold_one_pulse_each_and_end_inside_the_run():
    start = pumpq.measure_start()
    pulses = pumpq.pulse_times()[pumpq.SETTLE_CYCLES:]
    assert len(pulses) == pumpq.MEASURE_CYCLES
    for k, pulse in enumerate(pulses):
        assert start + k * pumpq.TREF < pulse < start + (k + 1) * pumpq.TREF - 1e-9
    assert start + pumpq.MEASURE_CYCLES * pumpq.TREF < pumpq.stop_time()


def test_bench_exits_non_zero_on_a_failed_run(monkeypatch):
    spec = importlib.util.spec_from_file_location("sugel_bench", ROOT / "benches" / "sugel_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def fail(point, log):
        raise SimulationError("ngspice failed")
    monkeypatch.setattr(bench.pumpq_run, "run_point", fail)
    monkeypatch.setattr(bench, "point_from_env", lambda channel: None)
    assert bench.main(["sugel_bench.py", "pumpq"]) == 1


def test_extracted_netlist_is_merged_and_its_source_wiring_printed(monkeypatch, tmp_path, trims):
    decks = []
    run = fake_run({k: 0.0 for k in TAPS})

    def keep(deck, folder, name="run"):
        decks.append(deck)
        return run(deck, folder, name)
    monkeypatch.setattr(pumpq.spice, "run", keep)
    lines = []
    pumpq.run_point(point(tmp_path, netlist=EXTRACTED), log=lines.append)
    found = figures(lines)
    assert found["wiring_ff_src_in"] == pytest.approx(4.5)
    assert found["wiring_ff_src_ip"] == pytest.approx(6.75)
    assert found["source_node_wiring_ff"] == pytest.approx(6.75)
    assert found["source_node_wiring_proportional_ff"] == pytest.approx(15.0)
    merged = tmp_path / "pumpq" / "pumps_merged.spice"
    assert "ng=2" in merged.read_text()
    offset_decks = [deck for deck in decks if "pump offset" in deck]
    assert offset_decks and all(f".include {merged}" in deck for deck in offset_decks)


def test_schematic_netlist_gives_no_wiring_figure(monkeypatch, tmp_path, trims):
    monkeypatch.setattr(pumpq.spice, "run", fake_run({k: 0.0 for k in TAPS}))
    lines = []
    pumpq.run_point(point(tmp_path), log=lines.append)
    found = figures(lines)
    assert "source_node_wiring_ff" not in found and "offset_ps" in found


def test_extracted_netlist_without_wiring_on_a_source_node_fails(tmp_path, trims):
    netlist = EXTRACTED.replace("C3 src_pn VSS 12e-15\n", "").replace("C4 src_pp src_pn 3e-15\n", "")
    with pytest.raises(SimulationError, match="src_pn, src_pp"):
        pumpq.run_point(point(tmp_path, netlist=netlist), log=lambda line: None)
