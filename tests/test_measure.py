import numpy as np
import pytest

from sugel.measure import (MeasureError, average_power, crossings, loop_cycles,
                           read_wrdata, sample)


def test_sine_crossings_known_times():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    up = crossings(t, v, 0.0, rising=True)
    down = crossings(t, v, 0.0, rising=False)
    expect_up = (np.arange(1, 5) - 0.3 / (2 * np.pi)) * 1e-9
    assert np.allclose(up, expect_up, rtol=0, atol=1e-14)
    assert up.size == 4
    # each falling edge sits half a period before the next rising one
    assert down.size == 4
    assert np.allclose(down, up - 0.5e-9, rtol=0, atol=1e-14)


def test_crossings_level_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.25, True), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.25, False), [1.75])


def test_crossings_rejects_unequal_arrays():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_average_power_known_current():
    t = np.linspace(0, 10e-9, 101)
    i = np.where(t < 5e-9, 10e-3, 30e-3)
    assert average_power(t, i, 1.2, 0.0, 10e-9) == pytest.approx(24e-3, rel=1e-2)
    assert average_power(t, i, 1.2, 5e-9, 10e-9) == pytest.approx(36e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        average_power(t, i, 1.2, 5e-9, 11e-9)


def synthetic_loop(ndiv=4, period=1e-9, cycles=6, error=50e-12, vi_sign=1.0,
                   drop=None, extra=None):
    fvco = ndiv / period
    vco = np.arange(0, (cycles + 2) * ndiv) / fvco + 0.1e-12
    fdiv = vco[::ndiv][1:]
    if drop is not None:
        fdiv = np.delete(fdiv, drop)
    if extra is not None:
        fdiv = np.sort(np.append(fdiv, extra))
    ref = vco[::ndiv][2:2 + cycles] - error
    time = np.linspace(-period, (cycles + 3) * period, 24001)
    vi = 0.5 + vi_sign * 1e-3 * time / period
    vp = 0.7 + 0.0 * time
    return ref, fdiv, vco, time, vp, vi


def test_loop_cycles_all_good():
    ref, fdiv, vco, time, vp, vi = synthetic_loop()
    result = loop_cycles(ref, fdiv, vco, time, vp, vi, 4, 1e-9, 5)
    assert [c.good for c in result] == [True] * 5
    assert result[0].phase_error == pytest.approx(50e-12, abs=1e-15)
    assert result[0].vco_cycles == 4


def test_loop_cycles_vi_step_rejects_ripple():
    ref, fdiv, vco, time, vp, vi = synthetic_loop()
    ripple = vi + 2e-3 * np.sin(2 * np.pi * 3.7 * time / 1e-9 + 0.7)
    result = loop_cycles(ref, fdiv, vco, time, vp, ripple, 4, 1e-9, 5)
    assert [c.good for c in result] == [True] * 5
    assert result[2].vi_step == pytest.approx(1e-3, abs=0.2e-3)


def test_loop_cycles_wrong_sign_is_bad():
    ref, fdiv, vco, time, vp, vi = synthetic_loop(vi_sign=-1.0)
    assert sum(c.good for c in loop_cycles(ref, fdiv, vco, time, vp, vi, 4, 1e-9, 5)) == 0
    # a leading divider needs VI to fall
    ref, fdiv, vco, time, vp, vi = synthetic_loop(error=-50e-12, vi_sign=-1.0)
    assert sum(c.good for c in loop_cycles(ref, fdiv, vco, time, vp, vi, 4, 1e-9, 5)) == 5


def test_loop_cycles_counts_the_divider_ratio():
    ref, fdiv, vco, time, vp, vi = synthetic_loop(ndiv=4)
    result = loop_cycles(ref, fdiv, vco, time, vp, vi, 8, 1e-9, 5)
    assert sum(c.good for c in result) == 0
    assert result[0].vco_cycles == 4


def test_loop_cycles_missing_and_extra_divider_edges():
    ref, fdiv, vco, time, vp, vi = synthetic_loop(drop=3)
    result = loop_cycles(ref, fdiv, vco, time, vp, vi, 4, 1e-9, 5)
    assert sum(c.good for c in result) == 3
    assert result[2].fdiv_edges == 0 and result[3].vco_cycles == 8
    ref, fdiv, vco, time, vp, vi = synthetic_loop(extra=3.3e-9)
    result = loop_cycles(ref, fdiv, vco, time, vp, vi, 4, 1e-9, 5)
    assert result[1].fdiv_edges == 2 and not result[1].good


def test_loop_cycles_too_few_reference_edges():
    ref, fdiv, vco, time, vp, vi = synthetic_loop()
    with pytest.raises(MeasureError):
        loop_cycles(ref[:3], fdiv, vco, time, vp, vi, 4, 1e-9, 5)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n 2e-9 5 2e-9 6\n")
    w = read_wrdata(path, ["a", "b"])
    assert list(w["a"]) == [1, 3, 5] and list(w["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n2 3 2\n", "0 1 0 x\n1 2 1 2\n2 2 2 2\n",
                                  "", "1 1 1 1\n0 1 0 1\n2 1 2 1\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def chirp(start_freq, end_freq, stop=4e-9, points=20001, amplitude=0.7):
    t = np.linspace(0, stop, points)
    freq = start_freq + (end_freq - start_freq) * t / stop
    phase = 2 * np.pi * np.cumsum(freq) * (t[1] - t[0])
    return t, amplitude * np.sin(phase + 0.4)


def test_oscillation_known_tone():
    from sugel.measure import oscillation
    t, v = chirp(6.3e9, 6.3e9)
    got = oscillation(t, v, 0.5e-9, 3.5e-9)
    assert got["freq"] == pytest.approx(6.3e9, rel=2e-4)
    assert got["amplitude"] == pytest.approx(0.7, rel=1e-3)
    assert abs(got["drift"]) < 2e-4
    assert got["steps"] == pytest.approx(1 / (6.3e9 * 2e-13), rel=1e-6)


@pytest.mark.parametrize("start, end", [(6.2e9, 6.4e9), (6.4e9, 6.2e9)])
def test_oscillation_drift_sign(start, end):
    from sugel.measure import oscillation
    t, v = chirp(start, end)
    got = oscillation(t, v, 0.0, 4e-9)
    assert np.sign(got["drift"]) == np.sign(end - start)
    assert abs(got["drift"]) == pytest.approx(abs(end - start) / 6.3e9 / 2, rel=0.2)


def test_oscillation_refuses_a_short_or_outside_window():
    from sugel.measure import oscillation
    t, v = chirp(6.3e9, 6.3e9)
    with pytest.raises(MeasureError):
        oscillation(t, v, 1e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        oscillation(t, v, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        oscillation(t, np.zeros_like(t), 0.5e-9, 3.5e-9)


from sugel.measure import bad_periods, division_counts  # noqa: E402


def divider_edges(ndiv=31, periods=6, fvco=7e9, swallow=None):
    """Oscillator edges and divider edges every ndiv cycles, one period optionally one longer."""
    vco = np.arange(0, (periods + 2) * (ndiv + 1)) / fvco + 3e-12
    cycles = [ndiv] * periods
    if swallow is not None:
        cycles[swallow] += 1
    marks = np.concatenate(([5], 5 + np.cumsum(cycles)))
    return vco[marks] + 20e-12, vco


def test_division_counts_known_periods():
    fdiv, vco = divider_edges(ndiv=31)
    counts = division_counts(fdiv, vco, 0.0, 1, 4)
    assert counts == [31, 31, 31, 31]
    assert bad_periods(counts, 31, 4) == 0
    # the same edges read against the other channel, or by half, are all wrong
    assert bad_periods(counts, 32, 4) == 4
    half = division_counts(fdiv[::2], vco, 0.0, 0, 2)
    assert half == [62, 62] and bad_periods(half, 31, 2) == 2


def test_division_counts_sees_one_late_swallow():
    fdiv, vco = divider_edges(ndiv=32, swallow=3)
    counts = division_counts(fdiv, vco, 0.0, 1, 4)
    assert counts == [32, 32, 33, 32]
    assert bad_periods(counts, 32, 4) == 1
    # the swallow inside the skipped lead period is not judged
    fdiv, vco = divider_edges(ndiv=32, swallow=0)
    assert bad_periods(division_counts(fdiv, vco, 0.0, 1, 4), 32, 4) == 0


def test_stalled_divider_counts_every_missing_period():
    fdiv, vco = divider_edges(ndiv=31)
    counts = division_counts(fdiv[:3], vco, 0.0, 1, 4)
    assert counts == [31]
    assert bad_periods(counts, 31, 4) == 3
    assert bad_periods(division_counts(fdiv, vco, fdiv[-1], 1, 4), 31, 4) == 4


def test_division_counts_rejects_garbled_edges():
    fdiv, vco = divider_edges()
    with pytest.raises(MeasureError):
        division_counts(fdiv[::-1], vco, 0.0, 1, 4)
    with pytest.raises(MeasureError):
        division_counts(fdiv, np.append(vco, np.nan), 0.0, 1, 4)
    with pytest.raises(MeasureError):
        division_counts(fdiv, vco[: vco.size // 2], 0.0, 1, 4)
    with pytest.raises(MeasureError):
        bad_periods([31] * 5, 31, 4)


def reference_and_divider(count=8, error=30e-12, period=5e-9):
    ref = 1e-9 + period * np.arange(count)
    return ref, ref + error


def test_phase_errors_sign_follows_the_later_edge():
    from sugel.measure import phase_errors
    ref, fdiv = reference_and_divider()
    assert np.allclose(phase_errors(ref, fdiv, 5e-9), 30e-12, rtol=0, atol=1e-16)
    assert np.allclose(phase_errors(fdiv, ref, 5e-9), -30e-12, rtol=0, atol=1e-16)


def test_phase_errors_pair_within_half_a_period():
    from sugel.measure import phase_errors
    ref, fdiv = reference_and_divider(error=-2.4e-9)
    assert np.allclose(phase_errors(ref, fdiv, 5e-9), -2.4e-9, rtol=0, atol=1e-16)
    ref, fdiv = reference_and_divider(error=2.6e-9)
    errors = phase_errors(ref, fdiv, 5e-9)
    assert np.isnan(errors[0])
    assert np.allclose(errors[1:], -2.4e-9, rtol=0, atol=1e-16)


def test_phase_errors_missing_or_extra_edge_is_nan():
    from sugel.measure import phase_errors
    ref, fdiv = reference_and_divider()
    errors = phase_errors(ref, np.delete(fdiv, 3), 5e-9)
    assert np.isnan(errors[3]) and np.all(np.isfinite(np.delete(errors, 3)))
    errors = phase_errors(ref, np.sort(np.append(fdiv, fdiv[5] + 1e-9)), 5e-9)
    assert np.isnan(errors[5]) and np.all(np.isfinite(np.delete(errors, 5)))


@pytest.mark.parametrize("ref, fdiv, period", [
    ([1e-9, 6e-9, 5e-9], [1e-9, 6e-9], 5e-9),
    ([1e-9, np.nan], [1e-9, 6e-9], 5e-9),
    ([1e-9, 6e-9], [[1e-9, 6e-9]], 5e-9),
    ([1e-9, 6e-9], [1e-9, 6e-9], 0.0),
])
def test_phase_errors_garbled_input_fails(ref, fdiv, period):
    from sugel.measure import phase_errors
    with pytest.raises(MeasureError):
        phase_errors(ref, fdiv, period)


def test_hold_deviation_known_ripple():
    from sugel.measure import hold_deviation
    times = 5e-9 * np.arange(40)
    errors = 3e-12 + 2e-12 * (-1.0) ** np.arange(40)
    deviation, mean = hold_deviation(times, errors, times[10], times[-1])
    assert deviation == pytest.approx(2e-12, rel=1e-9)
    assert mean == pytest.approx(3e-12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_deviation_takes_the_worst_side_in_either_order(order):
    from sugel.measure import hold_deviation
    times = 5e-9 * np.arange(10)
    errors = np.array([0, 0, 4, 0, 0, 0, -6, 0, 0, 0], float)[::order] * 1e-12
    deviation, mean = hold_deviation(times, errors, times[0], times[-1])
    assert mean == pytest.approx(-0.2e-12, rel=1e-9)
    assert deviation == pytest.approx(5.8e-12, rel=1e-9)


def test_hold_deviation_counts_the_window_only():
    from sugel.measure import hold_deviation
    times = 5e-9 * np.arange(20)
    errors = np.where(np.arange(20) < 10, 1e-9, 1e-12)
    errors[15] = 2e-12
    deviation, mean = hold_deviation(times, errors, times[10], times[-1])
    assert mean == pytest.approx(1.1e-12, rel=1e-9)
    assert deviation == pytest.approx(0.9e-12, rel=1e-9)


def test_hold_deviation_fails_without_a_clean_window():
    from sugel.measure import hold_deviation
    times = 5e-9 * np.arange(10)
    errors = np.zeros(10)
    broken = errors.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        hold_deviation(times, broken, times[2], times[-1])
    with pytest.raises(MeasureError):
        hold_deviation(times, errors, times[2], times[-1] + 1e-9)
    with pytest.raises(MeasureError):
        hold_deviation(times, errors, times[3], times[3] + 1e-9)
    with pytest.raises(MeasureError):
        hold_deviation(times, errors[:-1], times[2], times[-1])


def test_rise_time_of_the_last_edge():
    from sugel.measure import rise_time
    t = np.linspace(0, 10e-9, 100001)
    first = np.clip((t - 1e-9) / 200e-12, 0, 1) * (t < 4e-9)
    second = np.clip((t - 6e-9) / 50e-12, 0, 1)
    v = 1.2 * (first + second)
    assert rise_time(t, v, 0.0, 1.2) == pytest.approx(40e-12, abs=0.2e-12)
    assert rise_time(t[t < 5e-9], v[t < 5e-9], 0.0, 1.2) == pytest.approx(160e-12, abs=0.2e-12)


def test_rise_time_fails_without_an_edge():
    from sugel.measure import rise_time
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        rise_time(t, np.zeros_like(t), 0.0, 1.2)
    with pytest.raises(MeasureError):
        rise_time(t, t * 1e9, 1.2, 0.0)


def pulse_pair(t, up=(1e-9, 300e-12), dn=(1.1e-9, 150e-12), edge=20e-12):
    def pulse(start, width):
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        return 1.2 * (rise - fall)
    return pulse(*up), pulse(*dn)


def test_pulse_widths_known_pulses():
    from sugel.measure import pulse_widths
    t = np.linspace(0, 12e-9, 120001)
    up1, dn1 = pulse_pair(t)
    up2, dn2 = pulse_pair(t, up=(6.05e-9, 80e-12), dn=(6e-9, 200e-12))
    widths = pulse_widths(t, up1 + up2, dn1 + dn2, 0.6, [(0, 5e-9), (5e-9, 10e-9)])
    assert np.allclose(widths, [(300e-12, 150e-12), (80e-12, 200e-12)], rtol=0, atol=0.05e-12)
    swapped = pulse_widths(t, dn1 + dn2, up1 + up2, 0.6, [(0, 5e-9), (5e-9, 10e-9)])
    assert np.allclose(swapped, [(150e-12, 300e-12), (200e-12, 80e-12)], rtol=0, atol=0.05e-12)


def test_pulse_widths_fails_without_one_whole_pulse():
    from sugel.measure import pulse_widths
    t = np.linspace(0, 12e-9, 120001)
    up, dn = pulse_pair(t)
    with pytest.raises(MeasureError):
        pulse_widths(t, up, np.zeros_like(t), 0.6, [(0, 5e-9)])
    with pytest.raises(MeasureError):
        pulse_widths(t, up, dn, 0.6, [(0, 1.2e-9)])
    twice, _ = pulse_pair(t, up=(3e-9, 100e-12))
    with pytest.raises(MeasureError):
        pulse_widths(t, up + twice, dn, 0.6, [(0, 5e-9)])


def test_window_charges_known_pulse_and_idle():
    from sugel.measure import window_charges
    t = np.linspace(0, 10e-9, 100001)
    current = 1e-6 + np.where((t >= 1e-9) & (t < 1.3e-9), 660e-6, 0.0)
    current -= np.where((t >= 6e-9) & (t < 6.1e-9), 660e-6, 0.0)
    spans = [(0, 5e-9), (5e-9, 10e-9)]
    assert np.allclose(window_charges(t, current, spans, idle=1e-6), [198e-15, -66e-15],
                       rtol=2e-3, atol=0)
    assert np.allclose(window_charges(t, current, spans), [203e-15, -61e-15], rtol=2e-3, atol=0)
    with pytest.raises(MeasureError):
        window_charges(t, current, [(5e-9, 11e-9)])


def test_charge_error_sign_and_scale():
    from sugel.measure import charge_error_pct
    expected = 650e-6 * 300e-12 - 660e-6 * 150e-12
    assert charge_error_pct(1.02 * expected, 300e-12, 150e-12, 650e-6, 660e-6) == \
        pytest.approx(2.0, abs=1e-9)
    down = 650e-6 * 150e-12 - 660e-6 * 300e-12
    assert charge_error_pct(0.98 * down, 150e-12, 300e-12, 650e-6, 660e-6) == \
        pytest.approx(2.0, abs=1e-9)
    assert charge_error_pct(1.02 * down, 150e-12, 300e-12, 650e-6, 660e-6) == \
        pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(MeasureError):
        charge_error_pct(1e-15, 100e-12, 100e-12, 600e-6, 600e-6)
    with pytest.raises(MeasureError):
        charge_error_pct(float("nan"), 300e-12, 150e-12, 650e-6, 660e-6)


def test_largest_magnitude_in_both_orders():
    from sugel.measure import largest_magnitude
    assert largest_magnitude([1.5, -4.0, 3.0]) == -4.0
    assert largest_magnitude([-4.0, 3.0, 1.5]) == -4.0
    assert largest_magnitude([-2.0, 7.0]) == 7.0
    assert largest_magnitude([7.0, -2.0]) == 7.0
    with pytest.raises(MeasureError):
        largest_magnitude([])
    with pytest.raises(MeasureError):
        largest_magnitude([1.0, float("nan")])


def tank_reactance(freq, f0, r=250.0, q=10.0):
    detune = freq / f0 - f0 / freq
    return (r / (1 + 1j * q * detune)).imag


def test_resonance_of_a_known_tank():
    from sugel.measure import resonance
    freq = np.linspace(4.5e9, 8.5e9, 81)
    assert resonance(freq, tank_reactance(freq, 6.31e9)) == pytest.approx(6.31e9, rel=2e-4)
    assert resonance(freq, tank_reactance(freq, 5.55e9)) == pytest.approx(5.55e9, rel=2e-4)


def test_resonance_refuses_garbled_sweeps():
    from sugel.measure import resonance
    freq = np.linspace(4.5e9, 8.5e9, 81)
    x = tank_reactance(freq, 6.31e9)
    with pytest.raises(MeasureError):
        resonance(freq, -x)
    with pytest.raises(MeasureError):
        resonance(freq, np.concatenate((x[:40], [np.nan], x[41:])))
    with pytest.raises(MeasureError):
        resonance(freq[::-1], x[::-1])
    with pytest.raises(MeasureError):
        resonance(freq, np.concatenate((x, -x))[:81] * np.sign(np.sin(freq / 2e8)))


def pump_sweep(knee, rising):
    volts = np.linspace(0.0, 1.2, 241)
    # flat 500 uA, falling 2 mA/V beyond the knee
    beyond = volts - knee if rising else knee - volts
    return volts, 500e-6 - 2e-3 * np.clip(beyond, 0, None)


def test_compliance_finds_the_knee_both_ways():
    from sugel.measure import compliance
    volts, current = pump_sweep(0.95, rising=True)
    assert compliance(volts, current, 0.72, rising=True) == pytest.approx(0.975, abs=1e-6)
    volts, current = pump_sweep(0.30, rising=False)
    assert compliance(volts, current, 0.72, rising=False) == pytest.approx(0.275, abs=1e-6)


def test_compliance_beyond_the_sweep_and_bad_input():
    from sugel.measure import compliance
    volts, current = pump_sweep(2.0, rising=True)
    assert compliance(volts, current, 0.72, rising=True) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        compliance(volts, current, 1.5)
    with pytest.raises(MeasureError):
        compliance(volts, -current, 0.72)
    with pytest.raises(MeasureError):
        compliance(volts[::-1], current, 0.72)


def chain_waves(delays, period=0.15e-9, stop=5e-9):
    """A differential clock and stages that each halve it after their delay."""
    t = np.linspace(0, stop, 50001)
    waves = [np.sin(2 * np.pi * t / period)]
    edges = crossings(t, waves[0], 0.0, rising=True)
    for delay in delays:
        toggles = edges[::1] + delay
        level = np.zeros_like(t)
        for k, at in enumerate(toggles):
            level[t >= at] = 1.0 if k % 2 == 0 else -1.0
        waves.append(level)
        edges = np.sort(np.concatenate((crossings(t, level, 0.0, True),
                                        crossings(t, level, 0.0, False))))
        edges = edges[::2]
    return t, waves


def test_chain_delay_adds_the_stages():
    from sugel.measure import chain_delay
    t, waves = chain_waves([20e-12, 50e-12, 90e-12])
    total, steps = chain_delay(t, [(w, 0.0) for w in waves])
    assert total == pytest.approx(160e-12, abs=0.3e-12)
    assert steps == pytest.approx([20e-12, 50e-12, 90e-12], abs=0.3e-12)


def test_chain_delay_refuses_a_missing_stage():
    from sugel.measure import chain_delay
    t, waves = chain_waves([20e-12, 50e-12])
    with pytest.raises(MeasureError):
        chain_delay(t, [(np.full_like(t, 1.0), 0.0), (waves[1], 0.0), (waves[2], 0.0)])
    with pytest.raises(MeasureError):
        chain_delay(t, [(waves[0], 0.0), (np.full_like(t, -1.0), 0.0)])
    with pytest.raises(MeasureError):
        chain_delay(t, [(waves[0], 0.0)])


def test_response_difference_is_the_largest_gap_in_percent_of_the_step():
    from sugel.measure import response_difference_pct
    measured = np.array([150, 120, 100, 80]) * 1e-12
    predicted = np.array([150, 126, 97, 80]) * 1e-12
    assert response_difference_pct(measured, predicted, 150e-12) == pytest.approx(4.0)
    assert response_difference_pct(predicted, measured, 150e-12) == pytest.approx(4.0)
    assert response_difference_pct(measured[::-1], predicted[::-1], 150e-12) == pytest.approx(4.0)
    assert response_difference_pct(measured, predicted, 75e-12) == pytest.approx(8.0)


def test_response_difference_refuses_broken_input():
    from sugel.measure import response_difference_pct
    good = np.ones(4)
    for measured, predicted, step in ((good, good[:3], 1.0), (good, good, 0.0),
                                      (np.array([1, np.nan, 1, 1]), good, 1.0),
                                      (np.array([]), np.array([]), 1.0)):
        with pytest.raises(MeasureError):
            response_difference_pct(measured, predicted, step)


def test_gain_error_of_a_scaled_and_of_a_flipped_sequence():
    from sugel.measure import gain_error_pct
    predicted = np.array([75, 60, 48, 30]) * 1e-3
    assert gain_error_pct(1.1 * predicted, predicted) == pytest.approx(10.0)
    assert gain_error_pct(2 * predicted, predicted) == pytest.approx(100.0)
    assert gain_error_pct(predicted, 2 * predicted) == pytest.approx(-50.0)
    assert gain_error_pct(-predicted, predicted) == pytest.approx(-200.0)


def test_gain_error_refuses_broken_input():
    from sugel.measure import gain_error_pct
    with pytest.raises(MeasureError):
        gain_error_pct([1.0, 2.0], [0.0, 0.0])
    with pytest.raises(MeasureError):
        gain_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        gain_error_pct([1.0, float("inf")], [1.0, 2.0])


def test_charge_fit_gain_and_offset():
    from sugel.measure import charge_fit
    expected = np.array([200e-15, -195e-15, 104e-15, -96e-15, 39e-15, -29e-15])
    gain, offset = charge_fit(0.96 * expected + 8e-15, expected)
    assert gain == pytest.approx(0.96, abs=1e-9)
    assert offset == pytest.approx(8e-15, abs=1e-21)
    gain, offset = charge_fit(1.04 * expected[::-1] - 2e-15, expected[::-1])
    assert gain == pytest.approx(1.04, abs=1e-9)
    assert offset == pytest.approx(-2e-15, abs=1e-21)
    with pytest.raises(MeasureError):
        charge_fit([1e-15], [1e-15])
    with pytest.raises(MeasureError):
        charge_fit([1e-15, 2e-15], [1e-15, 1e-15])
    with pytest.raises(MeasureError):
        charge_fit([1e-15, float("nan")], [1e-15, 2e-15])


def growing_tone(rate=2e9, stop=8e-9, freq=6e9, final=0.8):
    t = np.linspace(0, stop, 40001)
    envelope = final / (1 + 40 * np.exp(-rate * t))
    return t, envelope * np.sin(2 * np.pi * freq * t)


def test_settle_time_known_envelope():
    from sugel.measure import settle_time
    t, v = growing_tone()
    settled, amplitude = settle_time(t, v, share=0.9)
    # the envelope reaches 0.9 of its final value at ln(360) / rate
    assert settled == pytest.approx(np.log(360) / 2e9, abs=1 / 6e9)
    assert amplitude == pytest.approx(0.8, rel=2e-3)
    faster, _ = settle_time(*growing_tone(rate=4e9), share=0.9)
    assert faster < settled


def test_settle_time_refuses_a_moving_or_short_record():
    from sugel.measure import settle_time
    with pytest.raises(MeasureError):
        settle_time(*growing_tone(rate=0.3e9))
    t, v = growing_tone(stop=2e-9)
    with pytest.raises(MeasureError):
        settle_time(t, v)
    t, v = growing_tone()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v)


def test_peak_amplitude_of_a_known_sine():
    from sugel.measure import peak_amplitude
    time = np.linspace(0, 2e-9, 2001)
    value = 0.3 * np.sin(2 * np.pi * 5e9 * time) + 0.6 * (time > 1e-9)
    assert peak_amplitude(time, value, 0.1e-9, 0.9e-9) == pytest.approx(0.3, rel=1e-3)
    assert peak_amplitude(time, 2 * value, 0.1e-9, 0.9e-9) == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(MeasureError):
        peak_amplitude(time, value, 1.5e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        peak_amplitude(time, value, 0.5e-9, 0.5e-9 + 1e-13)


from sugel.measure import change_counts  # noqa: E402


def change_edges(first=31, second=32, fvco=7e9, lead=6):
    """Oscillator edges, and divider edges after lead cycles, then first and second cycles."""
    vco = np.arange(0, lead + first + second + 4) / fvco + 3e-12
    marks = np.array([lead, lead + first, lead + first + second])
    return vco[marks] + 20e-12, vco


def test_change_counts_known_periods_in_order():
    fdiv, vco = change_edges(31, 32)
    switch = (fdiv[0] + fdiv[1]) / 2
    assert change_counts(fdiv, vco, switch, 0.5e-9) == (31, 32)
    fdiv, vco = change_edges(32, 31)
    assert change_counts(fdiv, vco, (fdiv[0] + fdiv[1]) / 2, 0.5e-9) == (32, 31)
    # a lost swallow shortens the first period by one cycle
    fdiv, vco = change_edges(30, 32)
    assert change_counts(fdiv, vco, (fdiv[0] + fdiv[1]) / 2, 0.5e-9) == (30, 32)


def test_change_counts_misses_periods_that_do_not_close():
    fdiv, vco = change_edges(31, 32)
    switch = (fdiv[0] + fdiv[1]) / 2
    assert change_counts(fdiv[:2], vco, switch, 0.5e-9) == (31, None)
    assert change_counts(fdiv[:1], vco, switch, 0.5e-9) == (None, None)
    assert change_counts(fdiv[:0], vco, switch, 0.5e-9) == (None, None)
    # a first edge after the switch opens no period before it
    assert change_counts(fdiv[1:], vco, switch, 0.5e-9) == (None, 32)
    # an edge inside the guard opens nothing after the switch and closes the period before
    inside = np.sort(np.append(fdiv[:1], switch + 0.1e-9))
    assert change_counts(inside, vco, switch, 0.5e-9)[1] is None


def test_change_counts_rejects_garbled_edges():
    fdiv, vco = change_edges()
    switch = (fdiv[0] + fdiv[1]) / 2
    with pytest.raises(MeasureError):
        change_counts(fdiv[::-1], vco, switch, 0.5e-9)
    with pytest.raises(MeasureError):
        change_counts(fdiv, np.append(vco, np.nan), switch, 0.5e-9)
    with pytest.raises(MeasureError):
        change_counts(fdiv, vco[:20], switch, 0.5e-9)
    with pytest.raises(MeasureError):
        change_counts(fdiv, vco, switch, 0.0)


# in-lock measurements

from sugel.measure import (fundamental, largest_magnitude, period_charge,  # noqa: E402
                           sideband_dbc, zero_crossing)

PERIOD = 5e-9


def pulse_train(height=80e-6, width=200e-12, start=1e-9, periods=4, step=1e-12):
    time = np.arange(0.0, periods * PERIOD + step / 2, step)
    phase = np.mod(time - start, PERIOD)
    return time, np.where((phase >= 0) & (phase < width), height, 0.0)


def test_period_charge_of_a_pulse_train():
    time, current = pulse_train()
    windows = [(k * PERIOD + 0.5e-9, (k + 1) * PERIOD + 0.5e-9) for k in range(3)]
    assert period_charge(time, current, windows) == pytest.approx(16e-15, rel=2e-3)
    assert period_charge(time, -current, windows[:1]) == pytest.approx(-16e-15, rel=2e-3)


def test_period_charge_fails_on_garbled_or_short_input():
    time, current = pulse_train()
    with pytest.raises(MeasureError):
        period_charge(time, current, [])
    with pytest.raises(MeasureError):
        period_charge(time, current, [(18e-9, 23e-9)])
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        period_charge(time, bad, [(0.5e-9, 5.5e-9)])
    with pytest.raises(MeasureError):
        period_charge(time[:2], current[:2], [(0.0, 1e-12)])


def test_fundamental_of_a_sine_with_offset_and_drift():
    time = np.linspace(0.0, 6 * PERIOD, 6001)
    wave = 0.7 + 3e-3 * np.cos(2 * np.pi * time / PERIOD + 0.6) + 2e4 * time
    value = fundamental(time, wave, PERIOD, PERIOD, 4)
    assert abs(value) == pytest.approx(3e-3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.6, abs=2e-3)
    # a quarter period later the phase has moved by 90 degrees
    later = fundamental(time, wave, 1.25 * PERIOD, PERIOD, 4)
    assert np.angle(later) == pytest.approx(0.6 + np.pi / 2, abs=2e-3)


def test_fundamental_of_a_pulse_train():
    height, width, start = 2e-3, 300e-12, 1e-9
    time, wave = pulse_train(height, width, start, periods=5)
    omega = 2 * np.pi / PERIOD
    expected = 2 * height / PERIOD * (np.exp(-1j * omega * start)
                                      - np.exp(-1j * omega * (start + width))) / (1j * omega)
    value = fundamental(time, wave, 0.0, PERIOD, 4)
    assert abs(value) == pytest.approx(abs(expected), rel=5e-3)
    assert np.angle(value) == pytest.approx(np.angle(expected), abs=5e-3)
    assert abs(value) == pytest.approx(2 * height * width / PERIOD, rel=0.03)


def test_fundamental_fails_on_garbled_or_short_input():
    time = np.linspace(0.0, 3 * PERIOD, 3001)
    wave = np.cos(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0.0, PERIOD, 4)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0.0, PERIOD, 1)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0.0, -PERIOD, 2)
    with pytest.raises(MeasureError):
        fundamental(time[::-1], wave, 0.0, PERIOD, 2)
    bad = wave.copy()
    bad[10] = np.inf
    with pytest.raises(MeasureError):
        fundamental(time, bad, 0.0, PERIOD, 2)


def test_zero_crossing_interpolates_and_extrapolates():
    assert zero_crossing([-8e-12, 32e-12], [-0.4e-15, 3.0e-15]) == pytest.approx(
        -8e-12 + 0.4 / 3.4 * 40e-12)
    assert zero_crossing([-10.0, 0.0, 10.0], [-2.0, 1.0, 3.0]) == pytest.approx(-10 / 3)
    assert zero_crossing([-10.0, 10.0], [2.0, 0.0]) == 10.0
    with pytest.raises(MeasureError):
        zero_crossing([0.0, 10.0], [1.0, 3.0])
    assert zero_crossing([0.0, 10.0], [1.0, 3.0], extrapolate=True) == pytest.approx(-5.0)


def test_zero_crossing_fails_on_garbled_or_short_input():
    for x, y in (([1.0], [1.0]), ([1.0, 0.0], [-1.0, 1.0]), ([0.0, 1.0], [-1.0, np.nan]),
                 ([0.0, 1.0], [1.0, 1.0, 2.0]), ([0.0, 1.0], [1.0, 1.0])):
        with pytest.raises(MeasureError):
            zero_crossing(x, y, extrapolate=True)


def test_worse_channel_keeps_its_sign_in_both_orders():
    assert largest_magnitude([-3.1e-12, 12.5e-12]) == 12.5e-12
    assert largest_magnitude([12.5e-12, -3.1e-12]) == 12.5e-12
    assert largest_magnitude([-14e-12, 9e-12]) == -14e-12
    assert largest_magnitude([9e-12, -14e-12]) == -14e-12


def test_sideband_of_a_known_deviation():
    assert sideband_dbc(4e6, 200e6) == pytest.approx(-40.0)
    assert sideband_dbc(2e6j, 200e6) == pytest.approx(-46.0206, abs=1e-4)
    # two paths in antiphase cancel
    assert sideband_dbc(3e6 + (-1e6 + 0j), 200e6) == pytest.approx(sideband_dbc(2e6, 200e6))
    for deviation, modulation in ((0.0, 200e6), (1e6, 0.0), (np.nan, 200e6)):
        with pytest.raises(MeasureError):
            sideband_dbc(deviation, modulation)


def pump_pulses(period=5e-9, width=200e-12, up=80e-6, dn=78e-6, count=4, step=1e-12):
    """UP and DN pulses together once a period, with a small net charge of (up - dn) * width."""
    t = np.arange(0, count * period + step / 2, step)
    inside = (t % period >= 1e-9) & (t % period < 1e-9 + width)
    return t, np.where(inside, up - dn, 0.0)


def test_period_charges_known_pulses():
    from sugel.measure import period_charges
    t, i = pump_pulses()
    charges = period_charges(t, i, 0.5e-9, 5e-9, 3)
    assert len(charges) == 3
    assert charges == pytest.approx([2e-6 * 200e-12] * 3, rel=1e-2)
    # a net DN charge comes out negative
    t, i = pump_pulses(up=78e-6, dn=80e-6)
    assert period_charges(t, i, 0.5e-9, 5e-9, 2)[0] == pytest.approx(-0.4e-15, rel=1e-2)


def test_period_charges_keeps_ringing_out():
    from sugel.measure import period_charges
    # alternating samples whose trapezoid sum cancels pair by pair
    t = np.arange(0, 101) * 1e-11
    i = np.where(np.arange(101) % 2 == 0, 1e-5, -1e-5)
    assert abs(period_charges(t, i, 0.0, 2e-10, 4)[0]) < 1e-18


def test_period_charges_refuses_garbled_input():
    from sugel.measure import period_charges
    t, i = pump_pulses()
    with pytest.raises(MeasureError):
        period_charges(t, i, 0.5e-9, 5e-9, 4)
    with pytest.raises(MeasureError):
        period_charges(t, i, 0.5e-9, 0.0, 2)
    with pytest.raises(MeasureError):
        period_charges(t, i, 0.5e-9, 5e-9, 0)
    with pytest.raises(MeasureError):
        period_charges(t, i[:-1], 0.5e-9, 5e-9, 2)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        period_charges(t, bad, 0.5e-9, 5e-9, 2)
    with pytest.raises(MeasureError):
        period_charges(t[::-1], i, 0.5e-9, 5e-9, 2)


def test_charge_offset_scale_and_sign():
    from sugel.measure import charge_offset
    assert charge_offset([0.4e-15, 0.4e-15], 80e-6) == pytest.approx(5e-12)
    assert charge_offset([-0.8e-15, -0.4e-15], 60e-6) == pytest.approx(-10e-12)
    for charges, current in (([], 80e-6), ([float("nan")], 80e-6), ([1e-15], 0.0),
                             ([1e-15], -80e-6)):
        with pytest.raises(MeasureError):
            charge_offset(charges, current)


def test_worst_of_in_both_orders():
    from sugel.measure import worst_of
    assert worst_of({"lo": 2e-12, "hi": -9e-12, "mid": 5e-12}) == ("hi", -9e-12)
    assert worst_of({"mid": 5e-12, "hi": -9e-12, "lo": 2e-12}) == ("hi", -9e-12)
    assert worst_of({"lo": -3e-12, "hi": 8e-12}) == ("hi", 8e-12)
    assert worst_of({"hi": 8e-12, "lo": -3e-12}) == ("hi", 8e-12)
    with pytest.raises(MeasureError):
        worst_of({})
    with pytest.raises(MeasureError):
        worst_of({"lo": float("nan")})


# device stress

def tank_terminals():
    """Core device with its drain on a tank that swings 0.6 V about 1.2 V and its gate on the
    other side, the source on a tail that sits at 0.7 V."""
    t = np.linspace(0, 1e-9, 2001)
    drain = 1.2 + 0.6 * np.sin(2 * np.pi * 5e9 * t)
    gate = 1.2 - 0.6 * np.sin(2 * np.pi * 5e9 * t)
    source = np.full_like(t, 0.7)
    return drain, gate, source


def test_terminal_stress_of_a_cross_coupled_device():
    from sugel.measure import terminal_stress
    drain, gate, source = tank_terminals()
    stress = terminal_stress(drain, gate, source, 0)
    assert stress["vg"] == pytest.approx(1.2, abs=1e-4)   # gate to drain, 2 x 0.6
    assert stress["vgb"] == pytest.approx(1.8, abs=1e-4)
    assert stress["vds"] == pytest.approx(1.1, abs=1e-4)
    assert stress["vj"] == pytest.approx(1.8, abs=1e-4)   # drain to bulk


def test_terminal_stress_gate_to_source_and_source_junction():
    from sugel.measure import terminal_stress
    t = np.linspace(0, 1.0, 11)
    # gate 1.5 V above the source, the source 0.9 V below the bulk
    stress = terminal_stress(np.zeros_like(t) + 0.2, np.full_like(t, 0.6), np.full_like(t, -0.9),
                             0)
    assert stress["vg"] == pytest.approx(1.5)
    assert stress["vds"] == pytest.approx(1.1)
    assert stress["vj"] == pytest.approx(0.9)
    assert stress["vgb"] == pytest.approx(0.6)


def test_terminal_stress_swapped_drain_and_source_agree():
    from sugel.measure import terminal_stress
    drain, gate, source = tank_terminals()
    assert terminal_stress(drain, gate, source, 0) == terminal_stress(source, gate, drain, 0)


def test_terminal_stress_takes_negative_excursions():
    from sugel.measure import terminal_stress
    t = np.linspace(0, 1.0, 11)
    stress = terminal_stress(np.zeros_like(t), -1.7 * t, np.zeros_like(t), 0)
    assert stress["vg"] == pytest.approx(1.7)
    assert stress["vgb"] == pytest.approx(1.7)


def test_terminal_stress_refuses_unequal_or_broken_records():
    from sugel.measure import terminal_stress
    with pytest.raises(MeasureError):
        terminal_stress(np.zeros(5), np.zeros(4), np.zeros(5), 0)
    with pytest.raises(MeasureError):
        terminal_stress(np.array([0.0, np.nan]), np.zeros(2), np.zeros(2), 0)
    with pytest.raises(MeasureError):
        terminal_stress(0, 0, 0, 0)
    with pytest.raises(MeasureError):
        terminal_stress(np.zeros(0), np.zeros(0), np.zeros(0), 0)


def test_worst_stress_takes_each_figure_from_its_own_device():
    from sugel.measure import worst_stress
    first = {"vg": 1.1, "vds": 0.4}
    second = {"vg": 0.9, "vds": 1.3}
    assert worst_stress([first, second]) == {"vg": 1.1, "vds": 1.3}
    assert worst_stress([second, first]) == {"vg": 1.1, "vds": 1.3}
    with pytest.raises(MeasureError):
        worst_stress([])
    with pytest.raises(MeasureError):
        worst_stress([first, {"vg": 1.0}])


# amplitude loop settling

def loop_record(ctrl_slope, growth):
    t = np.linspace(0, 100e-9, 200001)
    amplitude = 0.5 * (1 + growth * t / 100e-9)
    return t, 0.55 + ctrl_slope * t, amplitude * np.sin(2 * np.pi * 6.1e9 * t)


def test_loop_settling_of_a_steady_loop():
    from sugel.measure import loop_settling
    t, ctrl, swing = loop_record(0.0, 0.0)
    ctrl_change, amplitude_change = loop_settling(t, ctrl, swing, 20e-9)
    assert ctrl_change == pytest.approx(0, abs=1e-12)
    assert amplitude_change == pytest.approx(0, abs=1e-4)


def test_loop_settling_reads_a_loop_still_moving():
    from sugel.measure import loop_settling
    t, ctrl, swing = loop_record(-0.1e6, 0.1)   # -0.1 mv/ns, 10 % over the record
    ctrl_change, amplitude_change = loop_settling(t, ctrl, swing, 20e-9)
    assert ctrl_change == pytest.approx(-2e-3, rel=1e-3)
    # 0.5 * (1.1 / 1.08) - 1
    assert amplitude_change == pytest.approx(1.1 / 1.08 - 1, abs=2e-4)


def test_loop_settling_refuses_a_short_or_dead_record():
    from sugel.measure import loop_settling
    t, ctrl, swing = loop_record(0.0, 0.0)
    with pytest.raises(MeasureError):
        loop_settling(t, ctrl, swing, 60e-9)
    with pytest.raises(MeasureError):
        loop_settling(t, ctrl, np.zeros_like(t), 20e-9)


def test_power_split_takes_a_small_residual_and_refuses_a_lost_part():
    from sugel.measure import power_split
    assert power_split(25.0, [10.0, 10.0, 5.01], 1e-3) == pytest.approx(4e-4)
    assert power_split(25.0, [5.0, 10.0, 9.99], 1e-3) == pytest.approx(-4e-4)
    with pytest.raises(MeasureError):
        power_split(25.0, [10.0, 10.0], 1e-3)
    with pytest.raises(MeasureError):
        power_split(25.0, [10.0, 10.0, 5.0, 0.1], 1e-3)
    with pytest.raises(MeasureError):
        power_split(25.0, [], 1e-3)
    with pytest.raises(MeasureError):
        power_split(25.0, [10.0, float("nan")], 1e-3)


def test_decay_time_of_exponential_spans_with_their_own_amplitudes():
    from sugel.measure import decay_time
    t = np.linspace(0, 40e-9, 4001)
    value = 0.7 + np.where(t < 20e-9, 0.08 * np.exp(-t / 12e-9),
                           -0.03 * np.exp(-(t - 20e-9) / 12e-9))
    tau = decay_time(t, value, 0.7, [(1e-9, 19e-9), (21e-9, 39e-9)])
    assert tau == pytest.approx(12e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        decay_time(t, value, 0.7, [(15e-9, 25e-9)])
    with pytest.raises(MeasureError):
        decay_time(t, 0.7 + 0.01 * np.exp(t / 12e-9), 0.7, [(1e-9, 10e-9)])
    with pytest.raises(MeasureError):
        decay_time(t, value, 0.7, [])


def test_charge_over_step_is_least_squares_capacitance():
    from sugel.measure import charge_over_step
    charges = np.array([90e-15, 70e-15, -25e-15, 3e-15])
    assert charge_over_step(charges, charges / 1.3e-12) == pytest.approx(1.3e-12)
    with pytest.raises(MeasureError):
        charge_over_step(charges, -charges / 1.3e-12)
    with pytest.raises(MeasureError):
        charge_over_step(charges[:2], charges / 1.3e-12)


def test_zero_width_charge_with_a_slope_either_side():
    from sugel.measure import zero_width_charge
    errors = np.array([150e-12, 120e-12, 2.5e-12, -40e-12, -15e-12])
    charges = np.where(errors > 0, 52e-6, 49e-6) * errors + 1.3e-15
    zero, late, early = zero_width_charge(errors, charges)
    assert zero == pytest.approx(1.3e-15, abs=1e-21)
    assert late == pytest.approx(52e-6) and early == pytest.approx(49e-6)
    with pytest.raises(MeasureError):
        zero_width_charge(errors[:4], charges[:4])


def test_net_capacitance_sums_every_capacitor_on_a_net_with_its_unit():
    from sugel.measure import net_capacitance
    cards = ["X0 a g b VSS sg13_lv_nmos w=1u l=1u",
             "C0 src_in VSS 2.5e-15",
             "Cw1 DN src_in 0.5f",
             "C2 src_in src_ip 1e-15",
             "C3 src_ip 0 0.25F",
             "C4 VDD VSS 3p"]
    totals = net_capacitance(cards, ["src_in", "src_ip", "src_pn"])
    assert totals["src_in"] == pytest.approx(4.0e-15)
    assert totals["src_ip"] == pytest.approx(1.25e-15)
    assert totals["src_pn"] == 0.0
    with pytest.raises(MeasureError):
        net_capacitance(["C0 src_in VSS big"], ["src_in"])
    with pytest.raises(MeasureError):
        net_capacitance(["C0 src_in VSS"], ["src_in"])
