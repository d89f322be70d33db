from pathlib import Path

import numpy as np
import pytest

from sugel import measure, model, settle, spice
from sugel.point import BenchError, Point

CHANNEL = 6.4e9
VREF = 0.72
KI = 160e6
KP = 80e6


def straight_fit(vi_lock=0.6, delay=600e-12, edge=40e-12, ptrim=11, itrim=9):
    vi_curve = model.Curve([0.3, 0.9], [CHANNEL + KI * (0.3 - vi_lock),
                                        CHANNEL + KI * (0.9 - vi_lock)])
    vp_curve = model.Curve([VREF - 0.2, VREF + 0.2], [-0.2 * KP, 0.2 * KP])
    vi_table, vp_table = settle.tables(vi_curve, vp_curve, vi_lock, VREF, CHANNEL)
    return settle.Fit(32, 13, ptrim, itrim, False, VREF, vi_lock, KP, KI, delay, edge, 0.3e-12,
                      40e-15, vi_table, vp_table)


def test_tables_follow_the_curves_about_the_lock_point():
    fit = straight_fit()
    k = np.arange(settle.GRID) - settle.GRID // 2
    assert np.allclose(fit.vi_table, KI * settle.VI_STEP * k / CHANNEL, rtol=0, atol=1e-12)
    assert np.allclose(fit.vp_table, KP * settle.VP_STEP * k / CHANNEL, rtol=0, atol=1e-12)
    assert fit.vi_table[settle.GRID // 2] == pytest.approx(0, abs=1e-15)
    assert fit.vi_table[-1] > 0 and fit.vp_table[-1] > 0


def test_first_fdiv_edge_is_one_low_time_of_the_preset_frequency():
    fit = straight_fit()
    vi = fit.vi_lock + 0.01
    ratio = 1 + KI * 0.01 / CHANNEL
    expected = settle.FDIV_LOW / ratio + fit.edge / 1.6
    assert settle.first_fdiv_edge(fit, vi) == pytest.approx(expected, rel=1e-12)
    assert settle.first_fdiv_edge(fit, vi) < settle.first_fdiv_edge(fit, fit.vi_lock)


def pwl_pairs(text):
    values = [float(x) for x in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_centred_on_their_times():
    time, level = pwl_pairs(settle.reference_pwl(2e-9, 3, 1.2, edge=50e-12, high=0.3e-9))
    assert np.all(np.diff(time) > 0)
    rising = measure.crossings(time, level, 0.6, rising=True)
    falling = measure.crossings(time, level, 0.6, rising=False)
    assert np.allclose(rising, 2e-9 + settle.TREF * np.arange(3), rtol=0, atol=1e-15)
    assert np.allclose(falling - rising, 0.3e-9, rtol=0, atol=1e-15)
    assert np.allclose(time[2:6] - time[1:5], [50e-12, 0.25e-9, 50e-12, settle.TREF - 0.35e-9],
                       rtol=0, atol=1e-15)
    time, level = pwl_pairs(settle.reference_pwl(2e-9, 3, 1.2))
    falling = measure.crossings(time, level, 0.6, rising=False)
    assert np.allclose(falling[:2], 2e-9 + settle.TREF * np.arange(2) + 0.15e-9, rtol=0,
                       atol=1e-15)


def test_reference_before_time_zero_fails():
    with pytest.raises(BenchError):
        settle.reference_pwl(settle.REF_EDGE / 4, 2, 1.2)


@pytest.mark.parametrize("high", [40e-12, 4.97e-9])
def test_reference_pulse_outside_a_period_fails(high):
    with pytest.raises(BenchError):
        settle.reference_pwl(2e-9, 2, 1.2, edge=50e-12, high=high)


def test_deck_sets_trims_preset_and_enable():
    fit = straight_fit(ptrim=11, itrim=9)
    point = Point("typical", 1.2, 27, 32, "* header", ["cells.spice"], Path("."))
    deck = settle.settle_deck(point, fit, 0.61, 3e-9, 20e-9, "waves.txt")
    lines = deck.splitlines()
    pumps = next(line for line in lines if line.startswith("xcp")).split()
    assert pumps[:4] == ["xcp", "vdd", "0", "vdd"]
    assert pumps[10:15] == ["0", "vdd", "0", "vdd", "vdd"]
    assert pumps[15:20] == ["0", "vdd", "0", "0", "vdd"]
    assert pumps[20:] == ["vdd", "0", "0", "0", "pumps"]
    assert next(line for line in lines if line.startswith("xlpf")).split()[5:] == ["0", "0", "vdd",
                                                                                 "lpf"]
    assert not any(line.startswith(("xbias", "vptrim", "rptrim")) for line in lines)
    assert ".ic v(VI)=0.61000" in lines
    enable = next(line for line in lines if line.startswith("vpfd_en"))
    times, _ = pwl_pairs(enable.split("pwl(")[1].rstrip(")"))
    assert times[-1] < 3e-9 - settle.REF_EDGE / 2
    instance = next(line for line in lines if line.startswith("xosc"))
    assert "vco_divider_behav" in instance and "delay=6e-10" in instance
    assert "i16=" in instance and "p16=" in instance


def behavioural_deck(vi, vp_step, delays, fit):
    lines = ["behavioural oscillator and divider", spice.kit_header("typical"),
             f".include {settle.BEHAVIOURAL}", "vdd vdd 0 1.2", f"vvi vi 0 {vi}",
             f"vvp vp 0 pwl(0 {VREF} 20n {VREF} 20.1n {VREF + vp_step})"]
    for k, delay in enumerate(delays):
        params = dict(settle.behavioural_parameters(fit), delay=delay)
        values = " ".join(f"{name}={value:.10g}" for name, value in params.items())
        lines += [f"xosc{k} vdd 0 vi vp fdiv{k} vco_divider_behav {values}",
                  f"cw{k} fdiv{k} 0 6f"]
    lines += [".control", "set xtrtol=7", "tran 10p 60n 0 200p",
              "wrdata waves.txt " + " ".join(f"v(fdiv{k})" for k in range(len(delays))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def test_behavioural_block_frequency_and_delay(tmp_path):
    fit = straight_fit(vi_lock=0.6)
    vi, vp_step = 0.625, 0.2
    delays = [0.2e-9, 4.2e-9]
    spice.run(behavioural_deck(vi, vp_step, delays, fit), tmp_path, "block")
    waves = measure.read_wrdata(tmp_path / "waves.txt", ["a", "b"])
    edges = [measure.crossings(waves["time"], waves[n], 0.6) for n in ("a", "b")]

    ratio = 1 + KI * 0.025 / CHANNEL
    before = edges[0][edges[0] < 20e-9]
    assert np.mean(np.diff(before)) == pytest.approx(1 / (settle.FREF * ratio), rel=1e-6)

    # after the VP step the later lag leaves its edges later by the frequency step times the
    # difference of the delays
    step = KP * vp_step / CHANNEL
    late = [e[e > 40e-9] for e in edges]
    expected = step * (delays[1] - delays[0]) / (ratio + step)
    assert np.allclose(late[1] - late[0], expected, rtol=0.02, atol=0)
    assert np.allclose(edges[1][edges[1] < 20e-9], before, rtol=0, atol=1e-14)

    # low for FDIV_LOW before each rising edge, which takes the real divider's rise time
    falling = measure.crossings(waves["time"], waves["a"], 0.6, rising=False)
    lows = before[1:] - falling[falling < before[-1]][-(before.size - 1):]
    assert np.allclose(lows, settle.FDIV_LOW / ratio, rtol=0, atol=2e-12)
    rise = measure.rise_time(waves["time"], waves["a"], 0.0, 1.2)
    assert rise == pytest.approx(fit.edge, rel=0.1)


def straight_beyond(x, grid, table):
    table = np.asarray(table)
    step = grid[1] - grid[0]
    below = table[0] + (table[1] - table[0]) * (x - grid[0]) / step
    above = table[-1] + (table[-1] - table[-2]) * (x - grid[-1]) / step
    return np.where(x < grid[0], below, np.where(x > grid[-1], above, np.interp(x, grid, table)))


def test_behavioural_tables_inside_and_beyond_the_grid(tmp_path):
    vi_curve = model.Curve([0.3, 0.6, 0.9], [CHANNEL - 40e6, CHANNEL, CHANNEL + 70e6])
    vp_curve = model.Curve([VREF - 0.3, VREF, VREF + 0.3], [-30e6, 0.0, 20e6])
    vi_table, vp_table = settle.tables(vi_curve, vp_curve, 0.6, VREF, CHANNEL)
    fit = settle.Fit(32, 13, 14, 14, False, VREF, 0.6, KP, KI, 600e-12, 40e-12, 0.3e-12, 40e-15,
                     vi_table, vp_table)
    values = " ".join(f"{k}={v:.10g}" for k, v in settle.behavioural_parameters(fit).items())
    deck = "\n".join([
        "behavioural tables", spice.kit_header("typical"), f".include {settle.BEHAVIOURAL}", "vdd vdd 0 1.2", "vvi vi 0 0.6", f"vvp vp 0 {VREF}",
        f"xosc vdd 0 vi vp fdiv vco_divider_behav {values}",
        ".control", "dc vvi 0.3 0.9 0.01", "wrdata vi.txt v(xosc.deviation)",
        f"alter vvi = 0.6", f"dc vvp {VREF - 0.6:.3f} {VREF + 0.45:.3f} 0.01",
        "wrdata vp.txt v(xosc.deviation)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "tables")
    vi = measure.read_wrdata(tmp_path / "vi.txt", ["deviation"])
    vp = measure.read_wrdata(tmp_path / "vp.txt", ["deviation"])
    vi_grid = settle.grid(0.6, settle.VI_STEP)
    vp_grid = settle.grid(VREF, settle.VP_STEP)
    expected_vi = straight_beyond(vi["time"], vi_grid, vi_table) + vp_table[settle.GRID // 2]
    expected_vp = straight_beyond(vp["time"], vp_grid, vp_table) + vi_table[settle.GRID // 2]
    assert np.allclose(vi["deviation"], expected_vi, rtol=0, atol=1e-9)
    assert np.allclose(vp["deviation"], expected_vp, rtol=0, atol=1e-9)
    assert vi["time"][0] < vi_grid[0] and vi["time"][-1] > vi_grid[-1]
    assert vp["time"][0] < vp_grid[0] and vp["time"][-1] > vp_grid[-1]


def test_varactor_load_reads_both_capacitances(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt varactor TP TN VI VP VSS\nci VI VSS 150f\ncp VP TP 12f\n.ends\n")
    point = Point("typical", 1.2, 27, 32, spice.kit_header("typical"), [str(cells)], tmp_path)
    c_vi, c_vp = settle.varactor_load(point, 0.6, VREF, tmp_path / "run")
    assert c_vi == pytest.approx(150e-15, rel=1e-4)
    assert c_vp == pytest.approx(12e-15, rel=1e-4)


def test_varactor_load_without_a_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt varactor TP TN VI VP VSS\nci VI VSS 150f\n.ends\n")
    point = Point("typical", 1.2, 27, 32, spice.kit_header("typical"), [str(cells)], tmp_path)
    with pytest.raises(spice.SimulationError):
        settle.varactor_load(point, 0.6, VREF, tmp_path / "run")


RC_DECK = """settle runner test
vin a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 100f
.control
tran 10p 10n 0 20p
wrdata settle.txt v(nonode)
.endc
.end
"""


def test_run_fails_on_a_simulator_error(monkeypatch, tmp_path):
    monkeypatch.setattr(settle, "settle_deck", lambda *args: RC_DECK)
    point = Point("typical", 1.2, 27, 32, "* header", ["cells.spice"], tmp_path)
    with pytest.raises(spice.SimulationError):
        settle.run(point, straight_fit(), tmp_path / "settle", log=lambda line: None)


def clock(rising, high, edge, vdd):
    """Corner times and levels of a clock with the given rising edges."""
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + high - edge / 2, vdd),
                   (t + high + edge / 2, 0.0)]
    return np.array(points)


def test_trace_reads_the_hold_over_the_last_window(tmp_path):
    vdd = 1.2
    first = 3e-9
    count = int((settle.RUN_TIME + 1.2 * settle.TREF) / settle.TREF) + 1
    ref = first + settle.TREF * np.arange(count)
    errors = 1e-9 * np.exp(-np.arange(count) / 20.0)
    stop = first + settle.RUN_TIME + settle.TREF / 4
    late = ref >= stop - settle.HOLD_WINDOW
    errors[late] = 0.1e-12 + 2e-12 * (-1) ** np.arange(late.sum())
    errors[np.flatnonzero(ref <= stop)[-1]] = 0.1e-12 + 3e-12
    ref_wave = clock(ref, settle.REF_HIGH, settle.REF_EDGE, vdd)
    fdiv_wave = clock(ref + errors, settle.TREF - settle.FDIV_LOW, 40e-12, vdd)
    time = np.union1d(ref_wave[:, 0], fdiv_wave[:, 0])
    time = time[time <= ref[-1] + 1e-9]
    columns = [np.interp(time, ref_wave[:, 0], ref_wave[:, 1]),
               np.interp(time, fdiv_wave[:, 0], fdiv_wave[:, 1]),
               np.full(time.size, 0.72), np.full(time.size, 0.6)]
    rows = [" ".join(f"{t:.15e} {v:.12e}" for v in values)
            for t, values in zip(time, zip(*columns))]
    (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
    point = Point("typical", vdd, 27, 32, "* header", ["cells.spice"], tmp_path)
    lines = []
    hold = settle.trace(point, tmp_path / "settle.txt", first, log=lines.append)
    window = errors[late & (ref <= stop)]
    assert hold == pytest.approx(np.max(np.abs(window - window.mean())), abs=1e-15)
    assert hold > 2.5e-12
    assert f"hold_ps = {hold * 1e12:.3f}" in lines
    assert "settle_start_error_ps = 1000.00" in lines
    assert "settle_hold_points_per_cycle = 8.0" in lines


def test_trace_without_a_first_reference_edge_fails(tmp_path):
    time = np.linspace(0, 3e-6, 400)
    rows = [" ".join(f"{t:.9e} 0.0" for _ in range(4)) for t in time]
    (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
    point = Point("typical", 1.2, 27, 32, "* header", ["cells.spice"], tmp_path)
    with pytest.raises((BenchError, measure.MeasureError)):
        settle.trace(point, tmp_path / "settle.txt", 3e-9, log=lambda line: None)


def test_fdiv_edge_reads_the_divider_run(tmp_path):
    time = np.linspace(0, 1e-9, 1001)
    fdiv = np.clip((time - 0.4e-9) / 100e-12, 0, 1) * 1.2
    rows = [" ".join(f"{t:.9e} {v:.6f}" for v in [0.0] * 6 + [f]) for t, f in zip(time, fdiv)]
    (tmp_path / "divider.txt").write_text("\n".join(rows) + "\n")
    point = Point("typical", 1.2, 27, 32, "* header", ["cells.spice"], tmp_path)
    assert settle.fdiv_edge(point, tmp_path) == pytest.approx(80e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        settle.fdiv_edge(point, tmp_path / "none")


def test_trace_fails_a_run_that_leaves_the_rails(tmp_path):
    first = 3e-9
    count = int((settle.RUN_TIME + 1.2 * settle.TREF) / settle.TREF) + 1
    ref = first + settle.TREF * np.arange(count)
    ref_wave = clock(ref, settle.REF_HIGH, settle.REF_EDGE, 1.2)
    time = ref_wave[:, 0]
    vp = np.where(time > 1e-6, -12.0, 0.72)
    rows = [f"{t:.15e} {r:.6e} {t:.15e} {r:.6e} {t:.15e} {p:.6e} {t:.15e} 0.6"
            for t, r, p in zip(time, ref_wave[:, 1], vp)]
    (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
    point = Point("typical", 1.2, 27, 32, "* header", ["cells.spice"], tmp_path)
    with pytest.raises(BenchError, match="VP"):
        settle.trace(point, tmp_path / "settle.txt", first, log=lambda line: None)
