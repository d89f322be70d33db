import math
import re
from pathlib import Path

import numpy as np
import pytest

from sugel import inlock, measure, spe, spur
from sugel.point import BenchError, Point

VDD = 1.2
STEP = 4e-12
LOCKS = {31: inlock.Lock(31, 15, 18, 21, 0.6522, 80e-6),
         32: inlock.Lock(32, 11, 19, 19, 0.6329, 80e-6)}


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


def pwl_edges(values):
    """Rising edge centres of a clock PWL written by reference_pwl."""
    times = np.array(values[0::2])
    return list(times[1::4] + inlock.EDGE / 2)


def deck_edges(deck, source):
    values = re.search(rf"^{source} .*pwl\((.*)\)$", deck, re.M).group(1).split()
    return pwl_edges([float(x) for x in values])


class FakeSession:
    """Stands in for ngspice in pipe mode: writes the search records of a circuit whose charge
    into VI a cycle is slope times the detector offset less zero."""

    zeros = {31: -4e-12, 32: 9e-12}
    skew = 12e-12
    slope = 84e-6
    missing_edge = False

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.ndiv = int(re.search(r"ndiv (\d+)", deck).group(1))
        self.fdiv = deck_edges(deck, "vfdiv")
        self.end = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        self.stop = None
        self.cpu = 0.0
        self.sent = []

    def send(self, *commands, stopping=False):
        self.sent += commands
        for command in commands:
            if command.startswith("stop when time ="):
                self.stop = float(command.split("=")[1])
            elif command.startswith("alter @vfdiv[pwl]"):
                edges = pwl_edges([float(x) for x in command.split("[")[2].strip(" ]").split()])
                kept = inlock.FIRST_READ + 1
                assert edges[:kept] == pytest.approx(self.fdiv[:kept], abs=1e-18)
                self.fdiv = edges
            elif command.startswith("wrdata"):
                name = command.split()[1]
                self.write(self.folder / name, self.stop if name == "first.txt" else self.end)
        return []

    def write(self, path, stop):
        time = np.arange(0.0, stop, STEP)
        refs = inlock.reference_edges(inlock.SEARCH_CYCLES)
        fdivs = [t + self.skew for t in self.fdiv]
        if self.missing_edge:
            fdivs = fdivs[:1]
        current = np.zeros_like(time)
        for ref, fdiv in zip(refs, fdivs):
            # a pulse of whole steps, so that the sampled charge is exact
            first = int(np.ceil((max(ref, fdiv) + 100e-12) / STEP))
            charge = self.slope * (fdiv - ref - self.zeros[self.ndiv])
            current[first:first + 25] = charge / (25 * STEP)
        write_waves(path, time, [square(time, refs), square(time, fdivs),
                                 np.full_like(time, 0.7), np.full_like(time, 0.65), current])

    def close(self):
        return 0


def fake_session(monkeypatch, **changes):
    session = type("Session", (FakeSession,), changes)
    monkeypatch.setattr(inlock, "Session", session)
    return session


def test_search_deck_holds_vi_at_the_trims_of_the_channel(tmp_path):
    deck = inlock.search_deck(point(tmp_path), LOCKS[31], inlock.FINE_STEP)
    levels = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^vc_(\w+) \S+ 0 (\S+)$", deck, re.M)}
    # PTRIM 18, ITRIM 21
    assert [levels[f"ptrim{b}"] for b in range(5)] == [0, 1.2, 0, 0, 1.2]
    assert [levels[f"itrim{b}"] for b in range(5)] == [1.2, 0, 1.2, 0, 1.2]
    assert levels["vi_sel1"] == levels["vi_sel0"] == 0 and levels["pump_en"] == 1.2
    assert "vhold_vi vi 0 0.65220" in deck
    assert ".ic" not in deck
    gaps = np.subtract(deck_edges(deck, "vfdiv"), deck_edges(deck, "vrefin"))
    assert gaps == pytest.approx([inlock.FIRST_OFFSET] * inlock.SEARCH_CYCLES, abs=1e-16)


def test_released_deck_starts_vi_on_ci(tmp_path):
    deck = inlock.released_deck(point(tmp_path), LOCKS[32], -5e-12, 6, inlock.FINE_STEP)
    assert ".ic v(vi)=0.63290" in deck
    assert "vhold_vi" not in deck
    assert deck.count("tran ") == 1
    gaps = np.subtract(deck_edges(deck, "vfdiv"), deck_edges(deck, "vrefin"))
    assert gaps == pytest.approx([-5e-12] * 6, abs=1e-16)


@pytest.mark.parametrize("ndiv, slope", [(31, 84e-6), (32, 84e-6), (31, 60e-6), (32, 110e-6)])
def test_zero_charge_finds_the_offset(monkeypatch, tmp_path, ndiv, slope):
    session = fake_session(monkeypatch, slope=slope)
    found = inlock.zero_charge(point(tmp_path), LOCKS[ndiv], tmp_path, "search")
    zero = session.zeros[ndiv]
    # reads closer than SECANT_SPAN take the nominal slope, which leaves a little of the error
    assert found.zero == pytest.approx(zero, abs=0.1e-12)
    assert found.source_zero == pytest.approx(zero - session.skew, abs=0.1e-12)
    # the second read sits where the first charge and the nominal slope point
    expected = found.detector[0] - found.charge[0] / LOCKS[ndiv].slope
    assert found.detector[1] == pytest.approx(expected, abs=0.05e-12)


def test_zero_charge_fails_on_a_missing_edge(monkeypatch, tmp_path):
    fake_session(monkeypatch, missing_edge=True)
    with pytest.raises(BenchError):
        inlock.zero_charge(point(tmp_path), LOCKS[31], tmp_path, "search")


def test_zero_charge_fails_when_the_charge_falls_with_the_offset(monkeypatch, tmp_path):
    fake_session(monkeypatch, slope=-84e-6, zeros={31: -20e-12})
    with pytest.raises(BenchError):
        inlock.zero_charge(point(tmp_path), LOCKS[31], tmp_path, "search")


def test_zero_charge_fails_on_a_garbled_record(monkeypatch, tmp_path):
    class Garbled(FakeSession):
        def write(self, path, stop):
            Path(path).write_text("0 1 0 1\n1 x 1 1\n")
    monkeypatch.setattr(inlock, "Session", Garbled)
    with pytest.raises(measure.MeasureError):
        inlock.zero_charge(point(tmp_path), LOCKS[31], tmp_path, "search")


def test_lock_setting_of_an_unknown_corner_fails():
    with pytest.raises(BenchError):
        inlock.lock_setting("nokit", 32)


def test_lock_setting_slope_is_the_integral_current():
    lock = inlock.lock_setting("typical", 32)
    assert lock.slope == pytest.approx((16 + lock.itrim) * 2e-6, rel=0.1)


def figures(lines):
    return {m.group(1): float(m.group(2)) for m in
            (re.match(r"^(\w+) = (\S+)$", line) for line in lines) if m}


@pytest.mark.parametrize("zeros, worse", [({31: -4e-12, 32: 9e-12}, 9.0),
                                          ({31: 9e-12, 32: -4e-12}, 9.0),
                                          ({31: -11e-12, 32: 9e-12}, -11.0)])
def test_spe_reports_the_worse_channel_with_its_sign(monkeypatch, tmp_path, zeros, worse):
    fake_session(monkeypatch, zeros=zeros)
    monkeypatch.setattr(spe.inlock, "lock_setting", lambda corner, ndiv: LOCKS[ndiv])
    lines = []
    spe.run_point(point(tmp_path), log=lines.append)
    found = figures(lines)
    assert found["offset_ps"] == pytest.approx(worse, abs=0.05)
    assert found["offset_ps_n31"] == pytest.approx(zeros[31] * 1e12, abs=0.05)
    assert found["offset_ps_n32"] == pytest.approx(zeros[32] * 1e12, abs=0.05)


KP, KI, VP0 = 110e6, 430e6, 0.72


def released_waves(path, vp_amplitude, vp_phase, vi_amplitude, vi_phase, vi0):
    cycles = spur.SETTLE + spur.READ
    time = np.arange(0.0, inlock.stop_time(cycles, inlock.FINE_STEP), STEP)
    refs = inlock.reference_edges(cycles)
    start = inlock.period(spur.SETTLE)[0]
    angle = 2 * np.pi * (time - start) / inlock.TREF
    write_waves(path, time, [square(time, refs), square(time, refs),
                             VP0 + vp_amplitude * np.cos(angle + vp_phase),
                             vi0 + vi_amplitude * np.cos(angle + vi_phase)])


@pytest.mark.parametrize("vi_phase", [0.0, math.pi])
def test_spur_adds_both_paths_with_their_phases(monkeypatch, tmp_path, vi_phase):
    lock = LOCKS[32]
    fake_session(monkeypatch, zeros={32: -3e-12})

    def run(deck, folder, name):
        assert "wrdata released32.txt" in deck
        Path(folder).mkdir(parents=True, exist_ok=True)
        released_waves(Path(folder) / "released32.txt", 1e-3, 0.3, 2e-4, 0.3 + vi_phase, lock.vi)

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
    fake_session(monkeypatch, zeros={32: 0.0})

    def run(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        released_waves(Path(folder) / "released32.txt", 1e-3, 0.0, 0.0, 0.0, LOCKS[32].vi)

    def levels(*args):
        raise inlock.spice.SimulationError("the tank does not oscillate")

    monkeypatch.setattr(inlock.spice, "run", run)
    monkeypatch.setattr(spur.inlock, "lock_setting", lambda corner, ndiv: LOCKS[32])
    monkeypatch.setattr(spur.blocks, "oscillator_levels", levels)
    with pytest.raises(inlock.spice.SimulationError):
        spur.run_point(point(tmp_path, 32), log=lambda line: None)
