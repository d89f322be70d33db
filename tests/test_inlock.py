import math
import re
from pathlib import Path

import numpy as np
import pytest

from sugel import inlock, measure, spe, spur
from sugel.point import BenchError, Point

VDD = 1.2
STEP = 4e-12
LOCKS = {31: inlock.Lock(31, 15, 18, 21, 0.6522), 32: inlock.Lock(32, 11, 19, 19, 0.6329)}


def point(tmp_path, ndiv=None):
    return Point("slow", VDD, 125.0, ndiv, "* header", ["cells.spice"], Path(tmp_path))


def square(time, edges):
    """Clock with 100 ps edges rising at the given times, high for half a period."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / inlock.EDGE + 0.5, 0, 1)
        fall = np.clip((time - edge - inlock.TREF / 2) / inlock.EDGE + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def write_waves(path, time, columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def held_waves(path, skew, slope, zero, missing_edge=False):
    """Offset search record: FDIV at the search's source offsets plus skew, and a charge
    pulse into VI a cycle of slope times the detector offset less zero."""
    cycles = len(inlock.SEARCH)
    time = np.arange(0.0, inlock.stop_time(cycles), STEP)
    refs = inlock.reference_edges(cycles)
    fdivs = [t + d + skew for t, d in zip(refs, inlock.SEARCH)]
    if missing_edge:
        fdivs = fdivs[:-1]
    current = np.zeros_like(time)
    for ref, fdiv in zip(refs, fdivs):
        start = max(ref, fdiv) + 100e-12
        current[(time >= start) & (time < start + 100e-12)] = slope * (fdiv - ref - zero) / 100e-12
    write_waves(path, time, [square(time, refs), square(time, fdivs), np.full_like(time, 0.7),
                             np.full_like(time, 0.65), current])


def fake_search(zeros, skew=12e-12, slope=80e-6, missing_edge=False):
    """A spice.run that writes each channel's search record of the held deck."""
    calls = []

    def run(deck, folder, name):
        calls.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for ndiv in re.findall(r"wrdata held(\d+)\.txt", deck):
            held_waves(folder / f"held{ndiv}.txt", skew, slope, zeros[int(ndiv)], missing_edge)
        return ""
    return run, calls


def test_held_deck_runs_each_channel_at_its_own_trims(tmp_path):
    deck = inlock.held_deck(point(tmp_path), [LOCKS[31], LOCKS[32]], "title")
    control = deck.split(".control")[1]
    runs = control.split("tran ")
    assert len(runs) == 3
    # PTRIM 18, ITRIM 21 and VI for the first run, PTRIM 19, ITRIM 19 for the second
    assert "alter vc_ptrim4 = 1.2" in runs[0] and "alter vc_ptrim0 = 0" in runs[0]
    assert "alter vc_itrim0 = 1.2" in runs[0] and "alter vhold_vi = 0.65220" in runs[0]
    assert "alter vc_ptrim0 = 1.2" in runs[1] and "alter vc_itrim2 = 0" in runs[1]
    assert "alter vhold_vi = 0.63290" in runs[1]
    assert "wrdata held31.txt" in runs[1] and "wrdata held32.txt" in runs[2]
    assert deck.index("vhold_vi vi 0") < deck.index(".control")
    assert ".ic" not in deck


def test_search_offsets_are_placed_on_the_divider_edges(tmp_path):
    lines = inlock.netlist(point(tmp_path), LOCKS[31], inlock.SEARCH, hold=True)
    times = {}
    for line in lines:
        if line.startswith(("vrefin", "vfdiv")):
            values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            times[line.split()[0]] = np.array(values[0::2])
    assert times["vfdiv"] - times["vrefin"] == pytest.approx(
        np.repeat([0.0, *inlock.SEARCH], [1] + [4] * len(inlock.SEARCH)), abs=1e-16)


def test_released_deck_starts_vi_on_ci(tmp_path):
    deck = inlock.released_deck(point(tmp_path), LOCKS[32], -5e-12, 6, "title")
    assert ".ic v(vi)=0.63290" in deck
    assert "vhold_vi" not in deck
    assert deck.count("tran ") == 1


@pytest.mark.parametrize("zeros", [{31: -4e-12, 32: 9e-12}, {31: 9e-12, 32: -4e-12}])
def test_zero_charge_finds_the_offset_in_both_channels(monkeypatch, tmp_path, zeros):
    run, calls = fake_search(zeros)
    monkeypatch.setattr(inlock.spice, "run", run)
    found = inlock.zero_charge(point(tmp_path), [LOCKS[31], LOCKS[32]], tmp_path, "spe")
    assert len(calls) == 1
    for result, ndiv in zip(found, (31, 32)):
        assert result.zero == pytest.approx(zeros[ndiv], abs=0.05e-12)
        assert result.source_zero == pytest.approx(zeros[ndiv] - 12e-12, abs=0.05e-12)
        assert result.charge[1] > 0 > result.charge[0]


def test_zero_charge_fails_on_a_missing_edge(monkeypatch, tmp_path):
    run, _ = fake_search({31: 0.0}, missing_edge=True)
    monkeypatch.setattr(inlock.spice, "run", run)
    with pytest.raises(BenchError):
        inlock.zero_charge(point(tmp_path), [LOCKS[31]], tmp_path, "spe")


def test_zero_charge_fails_on_a_garbled_record(monkeypatch, tmp_path):
    def run(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "held31.txt").write_text("0 1 0 1\n1 x 1 1\n")
    monkeypatch.setattr(inlock.spice, "run", run)
    with pytest.raises(measure.MeasureError):
        inlock.zero_charge(point(tmp_path), [LOCKS[31]], tmp_path, "spe")


def test_lock_setting_of_an_unknown_corner_fails():
    with pytest.raises(BenchError):
        inlock.lock_setting("nokit", 32)


def figures(lines):
    return {m.group(1): float(m.group(2)) for m in
            (re.match(r"^(\w+) = (\S+)$", line) for line in lines) if m}


@pytest.mark.parametrize("zeros, worse", [({31: -4e-12, 32: 9e-12}, 9.0),
                                          ({31: 9e-12, 32: -4e-12}, 9.0),
                                          ({31: -11e-12, 32: 9e-12}, -11.0)])
def test_spe_reports_the_worse_channel_with_its_sign(monkeypatch, tmp_path, zeros, worse):
    run, _ = fake_search(zeros)
    monkeypatch.setattr(inlock.spice, "run", run)
    monkeypatch.setattr(spe.inlock, "lock_setting", lambda corner, ndiv: LOCKS[ndiv])
    lines = []
    spe.run_point(point(tmp_path), log=lines.append)
    found = figures(lines)
    assert found["offset_ps"] == pytest.approx(worse, abs=0.05)
    assert found["offset_ps_n31"] == pytest.approx(zeros[31] * 1e12, abs=0.05)


KP, KI, VP0 = 110e6, 430e6, 0.72


def released_waves(path, vp_amplitude, vp_phase, vi_amplitude, vi_phase, vi0):
    cycles = spur.SETTLE + spur.READ
    time = np.arange(0.0, inlock.stop_time(cycles), STEP)
    refs = inlock.reference_edges(cycles)
    start = inlock.period(spur.SETTLE)[0]
    angle = 2 * np.pi * (time - start) / inlock.TREF
    write_waves(path, time, [square(time, refs), square(time, refs),
                             VP0 + vp_amplitude * np.cos(angle + vp_phase),
                             vi0 + vi_amplitude * np.cos(angle + vi_phase)])


@pytest.mark.parametrize("vi_phase", [0.0, math.pi])
def test_spur_adds_both_paths_with_their_phases(monkeypatch, tmp_path, vi_phase):
    lock = LOCKS[32]
    search, _ = fake_search({32: -3e-12})

    def run(deck, folder, name):
        if "wrdata released32.txt" in deck:
            Path(folder).mkdir(parents=True, exist_ok=True)
            released_waves(Path(folder) / "released32.txt", 1e-3, 0.3, 2e-4, 0.3 + vi_phase,
                           lock.vi)
        else:
            search(deck, folder, name)

    def levels(header, netlist, wanted, vdd, folder, ceiling):
        return [dict(freq=6.4e9 + KP * (level.vp - VP0) + KI * (level.vi - lock.vi),
                     vp=level.vp, vi=level.vi) for level in wanted]

    monkeypatch.setattr(inlock.spice, "run", run)
    monkeypatch.setattr(spur.inlock, "lock_setting", lambda corner, ndiv: lock)
    monkeypatch.setattr(spur.blocks, "oscillator_levels", levels)
    lines = []
    spur.run_point(point(tmp_path, 32), log=lines.append)
    found = figures(lines)
    assert found["kp_mhz_per_v"] == pytest.approx(KP / 1e6, rel=1e-4)
    assert found["ki_mhz_per_v"] == pytest.approx(KI / 1e6, rel=1e-4)
    assert found["offset_ps"] == pytest.approx(-3.0, abs=0.05)
    deviation = KP * 1e-3 + KI * 2e-4 * (1 if vi_phase == 0 else -1)
    assert found["ref_spur_dbc"] == pytest.approx(20 * math.log10(deviation / 400e6), abs=0.02)
    assert found["proportional_dbc"] == pytest.approx(20 * math.log10(KP * 1e-3 / 400e6),
                                                      abs=0.02)


def test_spur_fails_when_the_tank_run_fails(monkeypatch, tmp_path):
    search, _ = fake_search({32: 0.0})

    def run(deck, folder, name):
        if "wrdata released32.txt" in deck:
            Path(folder).mkdir(parents=True, exist_ok=True)
            released_waves(Path(folder) / "released32.txt", 1e-3, 0.0, 0.0, 0.0, LOCKS[32].vi)
        else:
            search(deck, folder, name)

    def levels(*args):
        raise inlock.spice.SimulationError("the tank does not oscillate")

    monkeypatch.setattr(inlock.spice, "run", run)
    monkeypatch.setattr(spur.inlock, "lock_setting", lambda corner, ndiv: LOCKS[32])
    monkeypatch.setattr(spur.blocks, "oscillator_levels", levels)
    with pytest.raises(inlock.spice.SimulationError):
        spur.run_point(point(tmp_path, 32), log=lambda line: None)
