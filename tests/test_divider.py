import re
from pathlib import Path

import numpy as np
import pytest

from sugel import amp, divider
from sugel.measure import MeasureError
from sugel.point import BenchError, Point

HEADER = "* header\n"
TANKS = {31: (5.6e9, 0.45), 0: (7.26e9, 0.74)}


def deck_levels(deck):
    levels = {}
    for line in deck.splitlines():
        if line.startswith("xdrv_"):
            fields = line.split()
            levels[fields[0][5:]] = fields[1] == "bench_hi"
    return levels


def test_tank_deck_sets_bank_code_msb_first():
    deck = divider.tank_deck(HEADER, [], 13, 0.3, 0.72, 1.2, 1.6e-12, "w.txt")
    assert deck_levels(deck) == {"b4": False, "b3": True, "b2": True, "b1": False, "b0": True}
    deck = divider.tank_deck(HEADER, [], 31, 0.3, 0.72, 1.2, 1.6e-12, "w.txt")
    assert all(deck_levels(deck).values())
    with pytest.raises(BenchError):
        divider.tank_deck(HEADER, [], 32, 0.3, 0.72, 1.2, 1.6e-12, "w.txt")


def test_start_state_sets_each_latch_to_a_logic_level():
    state = divider.start_state(1.2)
    assert ".ic v(xdiv.o1p)=1.200 v(xdiv.o1n)=0.750" in state
    assert ".ic v(xdiv.mi1p)=0.750 v(xdiv.mi1n)=1.200" in state
    assert ".ic v(xdiv.xc3.q4p)=0.750 v(xdiv.xc3.q4n)=1.200" in state
    assert ".ic v(fdiv)=0.000" in state
    assert ".ic v(xdiv.nsel_r)=0.000" in state
    assert ".ic v(xdiv.prog)=1.200" in state
    deck = divider.drive_deck(HEADER, [], 7e9, 0.7, 1.19, 1.2, "w.txt")
    assert state in deck


def test_drive_sources_are_opposite_and_make_up_the_source_loss():
    deck = divider.drive_deck(HEADER, [], 7e9, 0.7, 1.19, 1.2, "w.txt")
    source = field(deck, r"^vtp tp_src 0 sin\((\S+) (\S+) (\S+)")
    common, half, freq = (float(x) for x in source)
    assert (common, freq) == (1.19, 7e9)
    assert 2 * half == pytest.approx(0.7 * divider.SOURCE_GAIN, abs=1e-4)
    opposite = field(deck, r"^vtn tn_src 0 sin\((\S+) (\S+) (\S+)")
    assert opposite == ("1.1900", f"{-half:.4f}", "7e+09")


@pytest.mark.parametrize("freq", [5.0e9, 6.2e9, 7.8e9])
def test_switch_falls_well_inside_the_period_at_31(freq):
    switch, stop = divider.drive_times(freq)
    first = divider.FIRST_NS * 1e-9 + divider.FIRST_CYCLES / freq
    # a first edge anywhere from the start to its bound leaves the switch clear of both edges
    assert switch - first >= divider.GUARD
    assert 31 / freq >= switch + divider.GUARD
    assert stop >= first + 63 / freq


def field(deck, pattern):
    return re.search(pattern, deck, re.M).groups()


def fake_run(counts=(31, 32), scale=0.98, drift=0.0, tanks=TANKS, warning=False,
             points_per_cycle=24):
    """Runs that write a tank tone, or the driven tone with FDIV edges after the given
    cycle counts, the NSEL switch ignored."""
    def run(deck, folder, name):
        if name == "taps":
            return "vref = 0.72\nvi_lo = 0.35\nvi_mid = 0.67\nvi_hi = 0.93\n"
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        tstop = float(field(deck, r"^tran \S+ (\S+)")[0])
        if name == "tank":
            code = int(field(deck, r"^\* tank at code (\d+)")[0])
            freq, amplitude = tanks[code]
            time = np.arange(0, tstop, 1 / (freq * points_per_cycle))
            phase = 2 * np.pi * freq * time * (1 + drift * time / tstop)
            rows = [time, amplitude * np.sin(phase), time, np.full_like(time, 1.19)]
        else:
            source = field(deck, r"^vtp tp_src 0 sin\((\S+) (\S+) (\S+)")
            common, half, freq = (float(x) for x in source)
            time = np.arange(0, tstop, 1 / (freq * points_per_cycle))
            tank = 2 * half * scale * np.cos(2 * np.pi * freq * time)
            edges, cycle = [], 6
            for count in counts:
                edges.append((cycle + 0.75 + 0.3) / freq)
                cycle += count
            edges.append((cycle + 0.75 + 0.3) / freq)
            fdiv = np.zeros_like(time)
            for edge in edges:
                fdiv[(time >= edge) & (time < edge + 8 / freq)] = 1.2
            first_cell = 0.3 * np.cos(2 * np.pi * freq * time)
            rows = [time, tank, time, fdiv, time, np.full_like(time, 9e-3), time, first_cell]
        np.savetxt(folder / f"{name}.txt", np.column_stack(rows))
        return "Warning : IC on non-existent node - xdiv.o9, ignored\n" if warning else ""
    return run


def point(tmp_path, corner="typical"):
    return Point(corner, 1.2, 27.0, None, HEADER, [], tmp_path)


@pytest.fixture(autouse=True)
def fake_settle(monkeypatch):
    """Settles that record their code, VI and header, and give a fixed preset."""
    calls = []

    def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None, finish=False):
        calls.append((code, vi, header, guess))
        return amp.Preset(0.5 + code / 1000, 0.8), [{"amplitude": 0.45}]
    monkeypatch.setattr(divider.amp, "settle", settle)
    return calls


def test_clean_divider_counts_both_channels_beyond_both_ends(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run())
    lines = []
    assert divider.run_point(point(tmp_path), lines.append) == 0
    assert "lo_drive_ghz = 5.4320" in lines
    assert "hi_drive_ghz = 7.4778" in lines
    assert "lo31_cycles = 31" in lines and "hi32_cycles = 32" in lines
    assert "lo_tank_amplitude_v = 0.450" in lines
    assert "lo_divider_ma = 9.000" in lines
    assert "lo_first_cell_swing_v = 0.300" in lines
    assert lines[-1] == "bad_periods = 0"
    assert not any("cold" in line for line in lines)


def test_each_setting_settles_the_amplitude_loop_and_presets_its_tank(monkeypatch, tmp_path,
                                                                       fake_settle):
    run = fake_run()
    decks = {}

    def recording(deck, folder, name):
        decks[Path(folder).name] = deck
        return run(deck, folder, name)
    monkeypatch.setattr(divider.spice, "run", recording)
    divider.run_point(point(tmp_path))
    assert [(code, vi) for code, vi, _, _ in fake_settle] == [(31, 0.35), (0, 0.93)]
    assert ".ic v(xvco.xamp.ctrl)=0.53100 v(xvco.xamp.pk)=0.80000" in decks["lo_tank"]
    assert ".ic v(xvco.xamp.ctrl)=0.50000 v(xvco.xamp.pk)=0.80000" in decks["hi_tank"]
    assert "xamp" not in decks["lo_drive"]


def test_slow_corner_runs_the_range_again_cold(monkeypatch, tmp_path, fake_settle):
    monkeypatch.setattr(divider.spice, "run", fake_run())
    lines = []
    header = "* slow\n.temp 125\n"
    slow = Point("slow", 1.14, 125.0, None, header, [], tmp_path)
    assert divider.run_point(slow, lines.append) == 0
    assert lines.index("bad_periods = 0") < lines.index("bad_periods_cold = 0")
    assert "lo_cold31_cycles = 31" in lines and "hi_cold_bad_periods = 0" in lines
    assert lines[-1] == "bad_periods_cold = 0"
    cold = [h for _, _, h, _ in fake_settle[2:]]
    assert len(cold) == 2 and all(".temp -40" in h and ".temp 125" not in h for h in cold)
    assert [guess for *_, guess in fake_settle] == [None, None, 0.531, 0.5]


def test_cold_miscount_is_its_own_figure(monkeypatch, tmp_path):
    good, bad = fake_run(), fake_run(counts=(28, 32))

    def run(deck, folder, name):
        return (bad if Path(folder).parent.name == "cold" else good)(deck, folder, name)
    monkeypatch.setattr(divider.spice, "run", run)
    lines = []
    assert divider.run_point(point(tmp_path, "slow"), lines.append) == 0
    assert "bad_periods_cold = 2" in lines


@pytest.mark.parametrize("counts, bad", [((30, 32), 1), ((31, 31), 1), ((32, 31), 2),
                                         ((31, 33), 1)])
def test_wrong_counts_are_bad_periods(monkeypatch, tmp_path, counts, bad):
    monkeypatch.setattr(divider.spice, "run", fake_run(counts=counts))
    lines = []
    assert divider.run_point(point(tmp_path), lines.append) == 2 * bad
    assert f"hi_bad_periods = {bad}" in lines


def test_stalled_divider_misses_both_periods(monkeypatch, tmp_path):
    # one FDIV edge, then none
    monkeypatch.setattr(divider.spice, "run", fake_run(counts=(200,)))
    lines = []
    assert divider.run_point(point(tmp_path), lines.append) == 4
    assert not any("_cycles" in line for line in lines)


def test_tank_outside_its_bounds_or_still_moving_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(tanks={31: (5.0e9, 0.45), 0: TANKS[0]}))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "slow"))
    monkeypatch.setattr(divider.spice, "run", fake_run(drift=0.01))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "moving"))
    monkeypatch.setattr(divider.spice, "run", fake_run(tanks={31: (5.6e9, 0.02), 0: TANKS[0]}))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "dead"))


def test_drive_that_misses_the_tank_swing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(scale=0.9))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "low"))
    monkeypatch.setattr(divider.spice, "run", fake_run(scale=1.05))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "high"))


def test_missing_taps_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(divider.spice.SimulationError):
        divider.run_point(point(tmp_path))


def test_missing_start_node_or_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(warning=True))
    with pytest.raises(BenchError):
        divider.run_point(point(tmp_path / "node"))
    taps_only = fake_run()
    monkeypatch.setattr(divider.spice, "run",
                        lambda deck, folder, name: taps_only(deck, folder, name) if name == "taps" else "")
    with pytest.raises(MeasureError):
        divider.run_point(point(tmp_path / "empty"))
