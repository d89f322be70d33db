from pathlib import Path

import numpy as np
import pytest

from sugel import divider
from sugel.measure import MeasureError
from sugel.point import BenchError

HEADER = "* header\n"


def deck_levels(deck):
    levels = {}
    for line in deck.splitlines():
        if line.startswith("xdrv_"):
            fields = line.split()
            levels[fields[0][5:]] = fields[1] == "bench_hi"
    return levels


def test_deck_sets_bank_code_msb_first_and_channel():
    deck = divider.divider_deck(HEADER, [], 13, 0.3, 32, 1.2, 2.6e-12, 30e-9, "w.txt")
    assert deck_levels(deck) == {"b4": False, "b3": True, "b2": True, "b1": False, "b0": True,
                                 "nsel": True}
    deck = divider.divider_deck(HEADER, [], 31, 0.3, 31, 1.2, 2.6e-12, 30e-9, "w.txt")
    assert deck_levels(deck)["nsel"] is False
    with pytest.raises(BenchError):
        divider.divider_deck(HEADER, [], 32, 0.3, 31, 1.2, 2.6e-12, 30e-9, "w.txt")
    with pytest.raises(BenchError):
        divider.divider_deck(HEADER, [], 0, 0.3, 16, 1.2, 2.6e-12, 30e-9, "w.txt")


def test_span_holds_the_judged_periods_at_the_lowest_frequency():
    span = divider.run_span(32, 6e9)
    periods = (span - divider.SETTLE) * 6e9 / 32
    assert periods >= divider.LEAD_PERIODS + divider.JUDGED + 1


def fake_run(freq, ndiv, vdd=1.2, extra=0, stall_after=None, settle_at=0.0, points_per_cycle=24):
    """A run that writes a tank sine and an FDIV square with the given cycles a period."""
    def run(deck, folder, name):
        tstop = float(deck.split("\ntran ")[1].split()[1])
        time = np.arange(0, tstop, 1 / (freq * points_per_cycle))
        tank = np.where(time < settle_at, 0.05, 0.8) * np.sin(2 * np.pi * freq * time - 0.3)
        edges = []
        cycle = 5
        while cycle / freq < tstop:
            edges.append((cycle + 0.25) / freq)
            cycle += ndiv + (extra if len(edges) == 3 else 0)
        if stall_after is not None:
            edges = [e for e in edges if e < stall_after]
        phase = np.zeros_like(time)
        for edge in edges:
            phase[(time >= edge) & (time < edge + 8 / freq)] = vdd
        current = np.full_like(time, 10e-3)
        rows = np.column_stack([time, tank, time, phase, time, current])
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / f"{name}.txt", rows)
        return ""
    return run


@pytest.mark.parametrize("ndiv", [31, 32])
def test_case_counts_a_clean_divider(monkeypatch, tmp_path, ndiv):
    monkeypatch.setattr(divider.spice, "run", fake_run(7.0e9, ndiv))
    lines = []
    bad, freq = divider.run_case(HEADER, [], "hi", ndiv, 1.2, tmp_path, lines.append)
    assert bad == 0
    assert freq == pytest.approx(7.0e9, rel=1e-3)
    assert f"hi{ndiv}_bad_periods = 0" in lines
    assert f"hi{ndiv}_period4_cycles = {ndiv}" in lines


def test_case_sees_a_swallow_error_and_the_other_channel(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(7.0e9, 31, extra=-1))
    bad, _ = divider.run_case(HEADER, [], "hi", 31, 1.2, tmp_path, lambda line: None)
    assert bad == 1
    monkeypatch.setattr(divider.spice, "run", fake_run(7.0e9, 31))
    bad, _ = divider.run_case(HEADER, [], "hi", 32, 1.2, tmp_path, lambda line: None)
    assert bad == divider.JUDGED


def test_case_counts_a_stalled_divider_as_bad(monkeypatch, tmp_path):
    # edges at 0.75, 5.3, 9.9 and 14.5 ns, then none: one judged period of four
    monkeypatch.setattr(divider.spice, "run", fake_run(7.0e9, 32, stall_after=16e-9))
    bad, _ = divider.run_case(HEADER, [], "hi", 32, 1.2, tmp_path, lambda line: None)
    assert bad == divider.JUDGED - 1


def test_case_refuses_a_slow_tank_and_a_missing_record(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(5.0e9, 31))
    with pytest.raises(BenchError):
        divider.run_case(HEADER, [], "hi", 31, 1.2, tmp_path, lambda line: None)
    monkeypatch.setattr(divider.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(MeasureError):
        divider.run_case(HEADER, [], "lo", 31, 1.2, tmp_path / "empty", lambda line: None)


def test_case_waits_for_the_tank_to_settle(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", fake_run(7.0e9, 31, settle_at=20e-9))
    with pytest.raises(BenchError):
        divider.run_case(HEADER, [], "hi", 31, 1.2, tmp_path, lambda line: None)
