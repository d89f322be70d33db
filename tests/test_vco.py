import numpy as np
import pytest

from sugel import cases, search, vco
from sugel.measure import MeasureError

FREF = 200e6


def linear_bank(top=7.0e9, step=40e6):
    return lambda code: top - step * code


def test_count_is_the_floor_of_edges_in_the_window():
    assert search.count(6.4e9, 2048, 32, FREF) == 2048
    assert search.count(6.4e9 * (1 - 1e-6), 2048, 32, FREF) == 2047
    assert search.count(6.2e9, 512, 32, FREF) == 496
    with pytest.raises(ValueError):
        search.count(0.0, 512, 32, FREF)


@pytest.mark.parametrize("ndiv", [31, 32])
def test_search_lands_on_the_nearest_code(ndiv):
    freq = linear_bank()
    code = search.bank_search(freq, ndiv, FREF)
    target = ndiv * FREF
    assert abs(freq(code) - target) <= 20e6
    assert code == int(round((7.0e9 - target) / 40e6))


def test_search_moves_with_the_bank():
    assert search.bank_search(linear_bank(7.0e9), 32, FREF) == 15
    assert search.bank_search(linear_bank(7.2e9), 32, FREF) == 20


def test_neighbour_check_prefers_the_closer_code_either_side():
    # target 6.4 GHz between codes 15 (6.41 GHz) and 16 (6.37 GHz): 15 is closer
    freq = lambda code: 7.01e9 - 40e6 * code
    assert search.bank_search(freq, 32, FREF) == 15
    # between codes 15 (6.43 GHz) and 16 (6.39 GHz): 16 is closer
    freq = lambda code: 7.03e9 - 40e6 * code
    assert search.bank_search(freq, 32, FREF) == 16


def test_tie_keeps_the_higher_code():
    # codes 15 and 16 read 10 counts either side of the target
    freq = lambda code: 6.4e9 * (1 + (10.5 - 20 * (code - 15)) / 2048)
    assert search.bank_search(freq, 32, FREF) == 16


def test_stalled_count_in_the_fast_half_reads_as_fast():
    bank = linear_bank()
    # codes below 12 are above the divider's range and count a quarter of the target
    freq = lambda code: bank(code) if code >= 12 else 1.6e9
    assert search.bank_search(freq, 32, FREF) == 15


def test_reach_check_margin():
    target = 32 * FREF
    step = target / 2048
    assert search.reach_ok(target - 12 * step, target + 12 * step + 1, 32, FREF, 12)
    assert not search.reach_ok(target - 11 * step, target + 12 * step + 1, 32, FREF, 12)
    assert not search.reach_ok(target - 12 * step, target + 11 * step, 32, FREF, 12)


def test_compliance_edges_of_a_flat_top():
    voltage = np.linspace(0, 1.2, 121)
    current = np.clip(np.minimum(voltage / 0.2, (1.2 - voltage) / 0.3), 0, 1) * 5e-4
    low, high = cases.compliance_edge(voltage, current, 0.6)
    assert low == pytest.approx(0.18, abs=2e-3)
    assert high == pytest.approx(0.93, abs=2e-3)
    low, high = cases.compliance_edge(voltage, -current, 0.6)
    assert (low, high) == pytest.approx((0.18, 0.93), abs=2e-3)


def test_compliance_refuses_bad_sweeps():
    voltage = np.linspace(0, 1.2, 121)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage[::-1], np.ones(121), 0.6)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage, np.ones(121), 1.5)
    with pytest.raises(ValueError):
        cases.compliance_edge(voltage, np.zeros(121), 0.6)


def test_sweep_windows_follow_the_level_changes():
    changes, windows = vco.sweep_times(3)
    assert len(changes) == 2 and len(windows) == 3
    assert windows[0][0] == vco.SWEEP_START_NS
    for change, window in zip(changes, windows[1:]):
        assert window[0] == pytest.approx(change + vco.SWEEP_SETTLE_NS)
        assert window[1] - window[0] == pytest.approx(vco.SWEEP_MEASURE_NS)
    assert changes[0] >= windows[0][1]


def test_sweep_deck_holds_the_levels_in_order():
    deck, _ = vco.sweep_deck("* header", ["div_buf.spice"], 5, [(0.3, 0.7), (0.6, 0.7)],
                             1.2, "w.txt")
    line = next(l for l in deck.splitlines() if l.startswith("vvi "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert values[0] == 0.3 and values[-1] == 0.6
    bits = {l.split()[0]: float(l.split()[3]) for l in deck.splitlines() if l.startswith("vb")}
    assert bits == {"vb4": 0.0, "vb3": 0.0, "vb2": 1.2, "vb1": 0.0, "vb0": 1.2}
    with pytest.raises(ValueError):
        vco.sweep_deck("* header", ["div_buf.spice"], 32, [(0.3, 0.7)], 1.2, "w.txt")


def test_overlap_of_a_known_bank():
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    lo, hi = mid - 30e6, mid + 30e6
    share, code = overlap(lo, mid, hi)
    assert share == pytest.approx(50.0) and code in (0, 1, 2)


@pytest.mark.parametrize("narrow", [0, 2])
def test_overlap_finds_the_least_pair_either_end(narrow):
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    lo, hi = mid - 30e6, mid + 30e6
    lo[narrow] = mid[narrow] - 20e6
    share, code = overlap(lo, mid, hi)
    assert code == narrow and share == pytest.approx(25.0)


def test_overlap_refuses_a_bank_out_of_order():
    from sugel.tuning import overlap
    mid = 7.0e9 - 40e6 * np.arange(4)
    with pytest.raises(MeasureError):
        overlap(mid - 30e6, mid[::-1], mid + 30e6)
    with pytest.raises(MeasureError):
        overlap(mid + 30e6, mid, mid - 30e6)
    with pytest.raises(MeasureError):
        overlap(mid[:3] - 30e6, mid, mid + 30e6)


def test_reach_left_worse_side_in_steps():
    from sugel.tuning import reach_left
    assert reach_left(6.4e9, 6.36e9, 6.46e9, 40e6) == pytest.approx(1.0)
    assert reach_left(6.4e9, 6.34e9, 6.42e9, 40e6) == pytest.approx(0.5)
    assert reach_left(6.4e9, 6.41e9, 6.5e9, 40e6) == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        reach_left(6.4e9, 6.42e9, 6.38e9, 40e6)


def test_slope_error_sign_and_size():
    from sugel.tuning import slope_error
    assert slope_error(6.405e9, 6.395e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(0.0)
    assert slope_error(6.4055e9, 6.3945e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(10.0)
    assert slope_error(6.4045e9, 6.3955e9, 0.78, 0.66, 10e6 / 0.12) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        slope_error(6.405e9, 6.395e9, 0.66, 0.78, 10e6 / 0.12)


def test_calibration_deck_holds_the_pfd_and_one_leg():
    from sugel.tuning import calibration_deck
    deck = calibration_deck("* header", [], 13, 1.2, "calp_dn", "w.txt")
    levels = {l.split()[0]: float(l.split()[3]) for l in deck.splitlines()
              if l.startswith("v") and l.split()[1].endswith("_src")}
    assert levels["vup"] == 0 and levels["vdn"] == 0
    assert levels["vupb"] == 1.2 and levels["vdnb"] == 1.2
    assert levels["vpump_en"] == 1.2 and levels["vcalp_dn"] == 1.2
    assert levels["vcalp_up"] == 0 and levels["vcali_up"] == 0
    assert (levels["vvi_sel1"], levels["vvi_sel0"]) == (1.2, 0)
    with pytest.raises(ValueError):
        calibration_deck("* header", [], 13, 1.2, "cali_up", "w.txt")


@pytest.mark.parametrize("change, problem", [
    ({}, None), ({"amplitude": 0.05}, "tank"), ({"steps": 150}, "steps"),
    ({"drift": 3e-4}, "frequency"), ({"drift": -3e-4}, "frequency")])
def test_level_problem(change, problem):
    figures = dict({"freq": 6.4e9, "amplitude": 0.5, "drift": 2e-5, "steps": 230}, **change)
    found = vco.level_problem(figures)
    assert (found is None) if problem is None else problem in found


@pytest.mark.parametrize("workers", ["x", "0"])
def test_bench_refuses_a_bad_worker_count(workers):
    from sugel.point import BenchError
    from sugel.tuning import run_point
    with pytest.raises(BenchError):
        run_point(None, env={"SUGEL_WORKERS": workers})
