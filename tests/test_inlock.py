import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sugel import amp, blocks, inlock, measure, model, spe, spur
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


def synthetic_filter():
    return blocks.Filter(vref=0.72, vi_lo=0.32, vi_mid=0.61, vi_hi=0.9, vp_up=0.78, vp_dn=0.66,
                         calp_up=5.5e-6, calp_dn=5.5e-6, cali_up=0.5e-6, vi_leak=0.0,
                         vi_shift=0.0, rp=10e3, r_vref=850.0, cp=0.8e-12, ci=5.5e-12)


def truth(code, vi, vp):
    """A made-up oscillator: 45 MHz a code, 200 MHz/V on VI, 90 MHz/V on VP."""
    return 7.0e9 - 45e6 * code + 200e6 * (vi - 0.61) + 90e6 * (vp - 0.72)


def ii_table(vis, codes):
    return {(k, c): (16 + c) * 1.6e-6 * (1 + 0.01 * k) for k in range(len(vis)) for c in codes}


def fake_blocks(monkeypatch, ratio=1.021):
    """Block runs of the synthetic oscillator, with the amplitude loop settled at a fixed
    preset; returns the levels of every oscillator run."""
    runs = []

    def levels(header, netlist, wanted, vdd, folder, ceiling, preset=None, kick=None):
        runs.append(wanted)
        return [dict(freq=truth(l.code, l.vi, l.vp), vi=l.vi, vp=l.vp) for l in wanted]

    def pump_run(header, netlist, vdd, vp, vis, codes, sweep_code, folder):
        assert sweep_code is None
        ii = ii_table(vis, codes)
        return blocks.PumpTable({}, ii, math.nan, math.nan, math.nan, math.nan)

    monkeypatch.setattr(blocks, "filter_run", lambda *args: synthetic_filter())
    monkeypatch.setattr(blocks, "resonances", lambda header, netlist, vdd, vi, vp, folder, codes=None: {
        c: truth(c, 0.61, 0.72) / ratio for c in range(model.CODES)})
    monkeypatch.setattr(blocks, "oscillator_levels", levels)
    monkeypatch.setattr(blocks, "pump_run", pump_run)
    monkeypatch.setattr(amp, "settle", lambda *args, **kwargs: (amp.Preset(0.5, 0.45),
                                                                [{"amplitude": 0.44}]))
    return runs


def exact_calibration(ndiv):
    """The logic's counts on the synthetic oscillator itself."""
    oscillator = model.Oscillator(
        [model.Curve([0.0, 1.0], [truth(c, 0.0, 0.72), truth(c, 1.0, 0.72)]) for c in range(32)],
        [model.Curve([0.0, 1.0], [-90e6 * 0.72, 90e6 * 0.28])] * 32, 0.72)
    tank = blocks.Tank("", [], 1.2, synthetic_filter(), 0.0, Path("."))
    return model.calibrate(model.Plant(blocks.plant_case(tank, oscillator)), ndiv)


def test_trims_run_holds_the_count_levels_and_the_lock_span(tmp_path):
    f = synthetic_filter()
    tank = inlock.TrimTank("", [], 1.2, f, 0.05, tmp_path)
    levels = tank.plan(12, "trims")
    assert [l.vi for l in levels] == pytest.approx([0.61, 0.61, 0.61, 0.66, 0.9])
    assert [l.vp for l in levels] == pytest.approx([0.72, 0.78, 0.66, 0.72, 0.72])
    assert tank.plan(12, "full") == blocks.Tank.plan(tank, 12, "full")


def test_calibration_finds_the_logic_codes_of_both_channels(monkeypatch, tmp_path):
    runs = fake_blocks(monkeypatch)
    locks, cals, tank = inlock.calibrated(point(tmp_path), (31, 32), tmp_path)
    # a run may start afresh at each of its VI levels
    assert tank.runs <= 6 and sum(len(levels) for levels in runs) <= 5 * tank.runs
    assert all({level.vi for level in levels} <= set(inlock.TrimTank.vi_levels(tank))
               for levels in runs)
    for k, (lock, cal) in enumerate(zip(locks, cals)):
        exact = exact_calibration(lock.ndiv)
        assert (lock.code, lock.ptrim, lock.itrim) == (exact.code, exact.ptrim, exact.itrim)
        assert (cal.code, cal.ptrim, cal.itrim) == (exact.code, exact.ptrim, exact.itrim)
        assert truth(lock.code, lock.vi, 0.72) == pytest.approx(lock.ndiv * 200e6, rel=1e-9)
        assert lock.slope == pytest.approx(ii_table([0, 0], [lock.itrim])[k, lock.itrim])
    assert [lock.ndiv for lock in locks] == [31, 32]
    assert locks[0].code != locks[1].code


def test_one_channel_reads_its_integral_current(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    asked = []
    pump_run = blocks.pump_run

    def counted(header, netlist, vdd, vp, vis, codes, sweep_code, folder):
        asked.append((len(vis), list(codes)))
        return pump_run(header, netlist, vdd, vp, vis, codes, sweep_code, folder)

    monkeypatch.setattr(blocks, "pump_run", counted)
    (lock,), _, _ = inlock.calibrated(point(tmp_path), (32,), tmp_path)
    count, codes = asked[0]
    assert count * len(codes) >= 2 and lock.itrim in codes
    assert lock.slope == pytest.approx((16 + lock.itrim) * 1.6e-6)


def test_failed_calibration_stops_the_bench(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    failed = model.Calibration(15, 16, 16, {}, cal_fail=True, trim_sat=False)
    monkeypatch.setattr(blocks, "calibrate", lambda tank, ndiv: failed)
    with pytest.raises(BenchError):
        inlock.calibrated(point(tmp_path), (31,), tmp_path)


def calibration_of(locks):
    def calibrated(point, channels, folder):
        chosen = [locks[ndiv] for ndiv in channels]
        cals = [model.Calibration(lock.code, lock.ptrim, lock.itrim, dict(dp=210, di=100),
                                  False, False) for lock in chosen]
        settled = dict(vi=0.61, preset=amp.Preset(0.5, 0.45), amplitude=0.44, runs=3, cpu=30.0)
        return chosen, cals, SimpleNamespace(runs=3, main_code=11, settled={0.61: settled},
                                             filter=SimpleNamespace(vref=0.72))
    return calibrated


def figures(lines):
    return {m.group(1): float(m.group(2)) for m in
            (re.match(r"^(\w+) = (\S+)$", line) for line in lines) if m}


@pytest.mark.parametrize("zeros, worse", [({31: -4e-12, 32: 9e-12}, 9.0),
                                          ({31: 9e-12, 32: -4e-12}, 9.0),
                                          ({31: -11e-12, 32: 9e-12}, -11.0)])
def test_spe_reports_the_worse_channel_with_its_sign(monkeypatch, tmp_path, zeros, worse):
    fake_session(monkeypatch, zeros=zeros)
    monkeypatch.setattr(spe.inlock, "calibrated", calibration_of(LOCKS))
    lines = []
    spe.run_point(sample(tmp_path, 1), log=lines.append)
    found = figures(lines)
    assert "calibration made here" in lines
    for ndiv in (31, 32):
        assert found[f"bank_code_n{ndiv}"] == LOCKS[ndiv].code
        assert found[f"ptrim_n{ndiv}"] == LOCKS[ndiv].ptrim
        assert found[f"itrim_n{ndiv}"] == LOCKS[ndiv].itrim
        assert found[f"vi_lock_v_n{ndiv}"] == pytest.approx(LOCKS[ndiv].vi, abs=1e-4)
    assert found["offset_ps"] == pytest.approx(worse, abs=0.05)
    assert found["offset_ps_n31"] == pytest.approx(zeros[31] * 1e12, abs=0.05)
    assert found["offset_ps_n32"] == pytest.approx(zeros[32] * 1e12, abs=0.05)


def sample(tmp_path, k, header=".lib m.lib mos_ss_mismatch\n"):
    """One sample's point of a bench run, its netlist beside the samples' folders."""
    netlist = Path(tmp_path) / "cells.spice"
    netlist.write_text("* cells\n")
    return Point("slow", VDD, 125.0, None, f"* slow sample {k}\n{header}.option seed={k}\n",
                 [str(netlist)], Path(tmp_path) / f"slow_sample_{k}")


def test_samples_share_one_calibration(monkeypatch, tmp_path):
    made = []
    fake = calibration_of(LOCKS)

    def calibrated(point, channels, folder):
        made.append((point.corner, Path(folder).parent))
        return fake(point, channels, folder)

    monkeypatch.setattr(inlock, "calibrated", calibrated)
    first = inlock.shared_calibrated(sample(tmp_path, 1), (31, 32))
    second = inlock.shared_calibrated(sample(tmp_path, 2), (31, 32))
    assert (first[-1], second[-1]) == (True, False)
    assert [lock.code for lock in second[0]] == [lock.code for lock in first[0]]
    assert second[2].settled == first[2].settled
    # the calibration strips the mismatch itself, so the samples' seeds do not part them
    assert len(made) == 1 and made[0][1] == tmp_path
    # another corner's header or another channel list calibrates anew
    inlock.shared_calibrated(sample(tmp_path, 3, ".lib m.lib mos_ff_mismatch\n"), (31, 32))
    inlock.shared_calibrated(sample(tmp_path, 4), (32,))
    assert len(made) == 3


KP, KI, VP0 = 110e6, 430e6, 0.72


def fake_settle(monkeypatch):
    """Settles of the amplitude loop that record their code and VI."""
    calls = []

    def settle(header, includes, code, vi, vp, vdd, folder, temp=None, guess=None, finish=False):
        calls.append((code, vi, vp, guess))
        return amp.Preset(0.5, 0.45), [{"amplitude": 0.44}]
    monkeypatch.setattr(amp, "settle", settle)
    return calls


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

    held = []

    def levels(header, netlist, wanted, vdd, folder, ceiling, preset=None, kick=None):
        held.append((preset, kick))
        return [dict(freq=6.4e9 + KP * (level.vp - VP0) + KI * (level.vi - lock.vi),
                     vp=level.vp, vi=level.vi) for level in wanted]

    monkeypatch.setattr(inlock.spice, "run", run)
    monkeypatch.setattr(spur.inlock, "calibrated", calibration_of(LOCKS))
    monkeypatch.setattr(spur.blocks, "oscillator_levels", levels)
    settles = fake_settle(monkeypatch)
    lines = []
    spur.run_point(point(tmp_path, 32), log=lines.append)
    found = figures(lines)
    # one settle at the lock code and VI, the preset of every level of the gain run
    assert settles == [(lock.code, lock.vi, 0.72, 0.5)]
    (preset, kick), = held
    assert preset == amp.Preset(0.5, 0.45)
    assert kick == pytest.approx(blocks.KICK_PER_VOLT * 0.44)
    assert found["amp_settled_v"] == pytest.approx(0.44)
    assert (found["bank_code"], found["ptrim"], found["itrim"]) == (11, 19, 19)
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
    monkeypatch.setattr(spur.inlock, "calibrated", calibration_of(LOCKS))
    monkeypatch.setattr(spur.blocks, "oscillator_levels", levels)
    fake_settle(monkeypatch)
    with pytest.raises(inlock.spice.SimulationError):
        spur.run_point(point(tmp_path, 32), log=lambda line: None)


def test_calibration_header_has_no_mismatch():
    header = ("* slow sample 9\n"
              ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
              ".lib /kit/cornerRES.lib res_wcs_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_ss\n"
              ".option seed=9 \n"
              ".temp 125\n")
    nominal = inlock.nominal_header(header)
    assert "mismatch" not in nominal and "seed" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in nominal
    assert ".lib /kit/cornerDIO.lib dio_ss" in nominal and ".temp 125" in nominal


def test_calibration_runs_on_nominal_devices(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    headers = []
    filter_run = blocks.filter_run

    def seen(header, netlist, vdd, folder):
        headers.append(header)
        return filter_run(header, netlist, vdd, folder)

    monkeypatch.setattr(blocks, "filter_run", seen)
    sampled = replace(point(tmp_path), header=".lib m.lib mos_ss_mismatch\n.option seed=3\n")
    inlock.calibrated(sampled, (32,), tmp_path)
    assert headers and all("mismatch" not in h and "seed" not in h for h in headers)
