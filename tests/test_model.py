import math

import numpy as np
import pytest

from sugel import model

# typical loop of the architecture's table
TYPICAL = dict(ip=660e-6, rp=10e3, cp=0.7e-12, kp=80e6, ii=60e-6, ki=160e6, ci=5e-12, ndiv=32)


def typical(**changes):
    return model.Loop(**dict(TYPICAL, **changes))


# linear form

@pytest.mark.parametrize("alpha", [0.5, 0.8, 0.98])
def test_core_is_stable_just_below_the_bound_and_unstable_just_above(alpha):
    bound = 4 / (1 + alpha)
    assert model.Loop.from_gains(bound * 0.99, alpha).stable(core=True)
    assert not model.Loop.from_gains(bound * 1.01, alpha).stable(core=True)


def test_core_has_a_pole_at_minus_one_on_the_bound():
    poles = model.Loop.from_gains(4 / 1.6, 0.6).poles(core=True)
    assert np.min(np.abs(poles + 1)) < 1e-9


def test_core_gains_of_the_typical_loop():
    loop = typical()
    a = 660e-6 * 10e3 * 80e6 * 5e-9 / 32
    b = 60e-6 * 160e6 * 25e-18 / (5e-12 * 32)
    assert loop.k == pytest.approx(a + b)
    assert loop.alpha == pytest.approx(a / (a + b))
    assert loop.beta == pytest.approx(math.exp(-5e-9 / 7e-9))


def test_typical_corner_frequencies_match_their_closed_forms():
    loop = typical(cp=0.0)
    wc = 660e-6 * 10e3 * 80e6 / 32
    wz = 60e-6 * 160e6 / (5e-12 * 660e-6 * 10e3 * 80e6)
    assert loop.fc == pytest.approx(wc / (2 * math.pi))
    assert loop.fz == pytest.approx(0.58e6, rel=0.01)
    assert typical().fp == pytest.approx(23e6, rel=0.02)
    # unity gain of wc(s + wz)/s^2 and -3 dB of wc(s + wz)/(s^2 + wc s + wc wz)
    crossover = math.sqrt((wc**2 + math.sqrt(wc**4 + 4 * wc**2 * wz**2)) / 2) / (2 * math.pi)
    wn, zeta = math.sqrt(wc * wz), wc / (2 * math.sqrt(wc * wz))
    corner = 1 + 2 * zeta**2
    bandwidth = wn * math.sqrt(corner + math.sqrt(corner**2 + 1)) / (2 * math.pi)
    assert crossover == pytest.approx(2.69e6, rel=0.01)
    assert loop.bandwidth_s(core=True) == pytest.approx(bandwidth, rel=1e-4)
    assert loop.crossover(core=True) == pytest.approx(crossover, rel=0.02)
    assert loop.bandwidth(core=True) == pytest.approx(bandwidth, rel=0.06)


def test_typical_loop_with_ripple_pole_and_delay():
    loop = typical(delay=0.6e-9)
    assert 3.5e6 < loop.bandwidth() < 4.0e6
    assert 62 < loop.phase_margin() < 75


@pytest.mark.parametrize("core", [True, False])
def test_response_approaches_the_s_domain_as_the_bandwidth_falls(core):
    errors, spreads = [], []
    for ratio in (20, 50, 200):
        tref = 1 / (ratio * 2.7e6)
        loop = model.Loop(ip=660e-6, rp=10e3, cp=0.7e-12 * tref / 5e-9, kp=80e6, ii=60e-6,
                          ki=160e6, ci=5e-12, ndiv=32, tref=tref)
        cycles = 6 * ratio
        sampled = loop.step_response(cycles, core=core)
        continuous = loop.step_response_s(np.arange(cycles) * tref, core=core)
        errors.append(np.max(np.abs(sampled - continuous)))
        spreads.append(abs(loop.bandwidth(core) / loop.bandwidth_s(core) - 1))
    assert errors[0] > errors[1] > errors[2]
    assert spreads[0] > spreads[1] > spreads[2]
    assert errors[2] < 0.02 and spreads[2] < 0.03


def test_extended_form_reduces_to_the_core():
    freqs = np.geomspace(1e4, 90e6, 200)
    core = typical(cp=0.0).open_loop(freqs, core=True)
    gaps = []
    for scale in (1.0, 0.1, 0.01, 0.0):
        loop = typical(cp=0.7e-12 * scale, delay=0.6e-9 * scale)
        gaps.append(np.max(np.abs(loop.open_loop(freqs) / core - 1)))
    assert gaps[0] > gaps[1] > gaps[2] > gaps[3]
    assert gaps[3] < 1e-9


def test_step_response_starts_at_the_step_and_settles():
    error = typical(delay=0.6e-9).step_response(2000)
    assert error[0] == pytest.approx(1.0)
    assert abs(error[-1]) < 1e-3


def test_unstable_loop_has_no_step_response():
    with pytest.raises(model.ModelError):
        model.Loop.from_gains(3.0, 0.5).step_response(10, core=True)


@pytest.mark.parametrize("bad", [dict(ip=0.0), dict(ci=-1e-12), dict(delay=6e-9), dict(cp=-1e-15)])
def test_loop_refuses_parameters_out_of_range(bad):
    with pytest.raises(model.ModelError):
        typical(**bad)


def test_decay_apart_from_rp_cp_sets_the_ripple_pole_and_the_proportional_gain():
    plain = typical()
    same = typical(decay=10e3 * 0.7e-12)
    assert same.a == pytest.approx(plain.a) and same.beta == pytest.approx(plain.beta)
    assert same.bandwidth() == pytest.approx(plain.bandwidth(), rel=1e-9)
    slower = typical(cp=0.9e-12, decay=7e-9)
    assert slower.tau == 7e-9 and slower.rpulse == pytest.approx(7e-9 / 0.9e-12)
    assert slower.a == pytest.approx(plain.a * 0.7 / 0.9)
    assert slower.beta == pytest.approx(plain.beta)
    assert slower.fc < plain.fc
    with pytest.raises(model.ModelError):
        typical(cp=0.0, decay=7e-9)


def sampled_errors(loop, cycles):
    """e[n] from the pulses' own sums in the Loop docstring, reference held, every pump
    seeing e plus its zero-width offset."""
    a, b, beta = loop.a, loop.b, loop.beta
    gamma, delta = math.exp(loop.delay / loop.tau), loop.delay / loop.tref
    offset_p, offset_i = loop.qp_zero / loop.ip, loop.qi_zero / loop.ii
    errors = []
    for n in range(cycles):
        errors.append(-sum((e + offset_p) * a * (1 - gamma * beta ** (n - m))
                           + (e + offset_i) * b * (n - m - delta)
                           for m, e in enumerate(errors)))
    return np.array(errors)


def test_zero_width_response_follows_the_pulse_sums_and_ends_at_the_integral_offset():
    loop = typical(delay=0.6e-9, qp_zero=-3e-15, qi_zero=1.2e-15)
    response = loop.zero_width_response(40)
    assert response[0] == 0.0
    assert np.allclose(response, sampled_errors(loop, 40), atol=1e-16)
    settled = loop.zero_width_response(3000)[-1]
    assert settled == pytest.approx(-1.2e-15 / 60e-6, rel=1e-3)
    proportional_only = typical(delay=0.6e-9, qp_zero=-3e-15).zero_width_response(3000)
    assert abs(proportional_only[-1]) < 1e-15
    assert np.min(proportional_only[1:]) > 0
    assert not np.any(typical().zero_width_response(20))


def test_pulse_step_of_a_charge_and_of_vp_before_it():
    tau, delay, lead, settle = 12e-9, 0.4e-9, 50e-12, 1e-9
    rest = model.pulse_step(0.03, 0.0, 600e-6, 1e-12, tau, delay, lead, settle)
    assert rest == pytest.approx(0.03 * (math.exp(-(lead + settle) / tau) - 1))
    kick = model.pulse_step(0.0, 0.0, 600e-6, 1.2e-12, tau, delay, lead, settle, zero=1.2e-15)
    assert kick == pytest.approx(1e-3 * math.exp(-(settle - delay) / tau))
    up, down = model.pulse_step(0.0, [100e-12, -100e-12], 600e-6, 1e-12, 1.0, delay, lead,
                                settle)
    assert up == pytest.approx(60e-3, rel=1e-5) and down == pytest.approx(-up)


# trim rule

def test_rounding_is_half_up_in_integers():
    assert model.rounded_ratio(5, 2) == 3
    assert model.rounded_ratio(7, 3) == 2
    assert model.rounded_ratio(5850, 217) == 27


@pytest.mark.parametrize("dp, di, expected", [
    (217, 116, (11, 9)),      # 5850/217 = 26.96, 2900/116 = 25.0
    (390, 181, (-1, -1)),     # 15 and 16 less 16: PTRIM clamps low
    (120, 60, (-1, -1)),
])
def test_trim_codes_from_made_up_counts(dp, di, expected):
    registers = dict(model.REGISTERS, P_TARGET=5850, I_TARGET=2900)
    ptrim, itrim, saturated = model.trim_codes(dp, di, registers)
    p_raw = (2 * 5850 + dp) // (2 * dp) - 16
    i_raw = (2 * 2900 + di) // (2 * di) - 16
    assert ptrim == min(max(p_raw, 0), 31) and itrim == min(max(i_raw, 0), 31)
    assert saturated == (not 0 <= p_raw <= 31 or not 0 <= i_raw <= 31)
    if expected != (-1, -1):
        assert (ptrim, itrim) == expected and not saturated


def test_trim_codes_shift_with_the_windows():
    registers = dict(model.REGISTERS, P_TARGET=5850, I_TARGET=2900, WP=13, WI=11, TI=8)
    # a 16 times shorter P window and an I window 16 times shorter but twice as long a step
    ptrim, itrim, saturated = model.trim_codes(217 // 16, 116 // 8, registers)
    assert (ptrim, itrim) == (model.rounded_ratio(5850, (217 // 16) << 4) - 16,
                              model.rounded_ratio(2900, (116 // 8) << 3) - 16)
    assert not saturated


@pytest.mark.parametrize("dp, di", [(0, 100), (-5, 100), (100, 0), (20, 100), (100, 3000)])
def test_trim_codes_saturate(dp, di):
    ptrim, itrim, saturated = model.trim_codes(dp, di, dict(model.REGISTERS, P_TARGET=5850,
                                                            I_TARGET=2900))
    assert saturated
    assert 0 <= ptrim <= 31 and 0 <= itrim <= 31


@pytest.mark.parametrize("pulse", [{}, dict(cp=0.9e-12, decay=7.5e-9, qi_zero=1e-15)])
def test_fit_targets_gives_the_bandwidth_back(pulse):
    loop = typical(delay=0.6e-9, **pulse)
    calibration = model.Calibration(13, 14, 14, dict(dp=200, di=100), False, False)
    p_target, i_target = model.fit_targets(loop, calibration)
    x = p_target / (30 * 200)
    y = i_target / (30 * 100)
    fitted = typical(ip=660e-6 * x, ii=60e-6 * y, delay=0.6e-9, **pulse)
    assert fitted.bandwidth() == pytest.approx(4.0e6, rel=1e-4)
    assert fitted.fz == pytest.approx(0.58e6, rel=1e-4)


# oscillator table

def test_curve_passes_its_points_and_stays_monotone():
    curve = model.Curve([0.3, 0.45, 0.6, 0.75, 0.9], [6.1e9, 6.2e9, 6.3e9, 6.33e9, 6.34e9])
    assert curve([0.3, 0.6, 0.9]) == pytest.approx([6.1e9, 6.3e9, 6.34e9])
    grid = np.linspace(0.2, 1.0, 400)
    assert np.all(np.diff(curve(grid)) >= 0)
    value, slope, curvature = curve.taylor(0.5)
    assert value == pytest.approx(float(curve(0.5)))
    assert slope == pytest.approx(float(curve.slope(0.5)), rel=1e-5)
    assert curve(1.0) == pytest.approx(6.34e9 + curve.d[-1] * 0.1)


def test_curve_refuses_bad_points():
    with pytest.raises(model.ModelError):
        model.Curve([0.3], [1.0])
    with pytest.raises(model.ModelError):
        model.Curve([0.3, 0.3], [1.0, 2.0])


def synthetic_case(**changes):
    codes = np.arange(32)
    f_mid = 7.0e9 - codes * 40e6
    case = dict(source="synthetic", corner="typical", vdd=1.2, temp=27, fref=2e8,
                vref=0.72, vi_lo=0.316, vi_mid=0.606, vi_hi=0.895,
                bank_f_lo=list(f_mid - 160e6 * 0.29 * 1.1), bank_f_mid=list(f_mid),
                bank_f_hi=list(f_mid + 160e6 * 0.29 * 0.9), kp=80e6, ip_unit=22e-6,
                ii_unit=2e-6, calp_up=5.5e-6, calp_dn=5.5e-6, cali_up=0.5e-6, vi_leak=-0.2e-9,
                rp=10e3, r_vref=850, cp=0.7e-12, ci=5e-12, vp_min=0.3, vp_max=0.95,
                vi_min=0.25, vi_max=0.95, delay=0.6e-9)
    case.update(changes)
    return case


def test_oscillator_from_a_case():
    oscillator = model.Oscillator.from_case(synthetic_case())
    assert oscillator.frequency(15, 0.606, 0.72) == pytest.approx(6.4e9)
    assert oscillator.frequency(15, 0.606, 0.82) == pytest.approx(6.4e9 + 8e6)
    vi = oscillator.lock_vi(15, 6.41e9, 0.316, 0.895)
    assert oscillator.frequency(15, vi, 0.72) == pytest.approx(6.41e9)
    assert oscillator.lock_vi(15, 7.5e9, 0.316, 0.895) is None


# cycle-by-cycle form

def closed_loop(plant, code=15, trims=14):
    plant.apply(BANK=code, PTRIM=trims, ITRIM=trims, NSEL=1, PUMP_EN=1, VI_SEL=0, PFD_EN=1)


def test_open_loop_edges_follow_the_frequency():
    plant = model.Plant(synthetic_case())
    plant.apply(BANK=15, NSEL=1, VI_SEL=2)
    plant.advance(200e-9)
    edges = plant.advance(10e-6)
    assert len(edges) == pytest.approx(10e-6 * plant.frequency() / 32, abs=1)
    assert np.allclose(np.diff(edges), 32 / plant.frequency(), rtol=1e-6)


def test_nsel_takes_effect_at_an_fdiv_edge():
    plant = model.Plant(synthetic_case())
    plant.apply(BANK=15, VI_SEL=2)
    plant.advance(100e-9)
    plant.apply(NSEL=1)
    edges = np.array(plant.advance(100e-9))
    periods = np.diff(edges) * plant.frequency()
    assert periods[0] == pytest.approx(32, abs=1e-6)
    assert np.allclose(periods, 32, atol=1e-6)


def test_loop_on_channel_locks():
    plant = model.Plant(synthetic_case(), seed=3)
    closed_loop(plant)
    plant.advance(5e-6)
    edges = np.array(plant.advance(1e-6))
    assert np.allclose(32 / np.diff(edges), 6.4e9, rtol=1e-7)
    before = plant.phase_error
    plant.advance(1e-6)
    assert abs(plant.phase_error - before) < 1e-15
    assert abs(plant.phase_error) < 0.1e-12


def test_loop_started_2000_ppm_off_slips_then_locks():
    # VP's compliance lets the proportional path make up a quarter of the error alone
    case = synthetic_case(vp_min=0.68, vp_max=0.76)
    plant = model.Plant(case, seed=2)
    oscillator = model.Oscillator.from_case(case)
    plant.force(vi=oscillator.lock_vi(15, 6.4e9 * (1 - 2000e-6), 0.3, 0.9))
    closed_loop(plant)
    errors = []
    for _ in range(400):
        plant.advance(10e-9)
        errors.append(plant.phase_error)
    assert max(abs(e) for e in errors) > plant.tref
    plant.advance(8e-6)
    edges = np.array(plant.advance(1e-6))
    assert np.allclose(32 / np.diff(edges), 6.4e9, rtol=1e-6)


def test_integral_node_clips_at_the_compliance():
    plant = model.Plant(synthetic_case(), seed=1)
    plant.force(offset_hz=-300e6)
    closed_loop(plant)
    plant.advance(3e-6)
    assert plant.vi == pytest.approx(0.95)
    assert plant.vp <= 0.95
    plant.force(offset_hz=300e6)
    plant.advance(3e-6)
    assert plant.vi == pytest.approx(0.25)


def test_released_vi_integrates_the_calibration_leg():
    case = synthetic_case(vi_leak=0.0)
    plant = model.Plant(case)
    plant.apply(BANK=15, PUMP_EN=1, VI_SEL=2)
    plant.advance(1e-6)
    start = plant.vi
    plant.apply(VI_SEL=0, CALI_UP=1)
    plant.advance(1.28e-6)
    assert plant.vi - start == pytest.approx(0.5e-6 * 1.28e-6 / 5e-12, rel=1e-6)


def test_calibration_leg_moves_vp_through_rp_and_the_ladder():
    plant = model.Plant(synthetic_case())
    plant.apply(BANK=15, PUMP_EN=1, VI_SEL=2, CALP_UP=1)
    plant.advance(1e-6)
    assert plant.vp == pytest.approx(0.72 + 5.5e-6 * 10.85e3, rel=1e-6)
    plant.apply(PUMP_EN=0)
    plant.advance(1e-6)
    assert plant.vp == pytest.approx(0.72)


def test_pulse_sees_its_own_cp_and_decay_and_the_legs_still_see_rp():
    case = synthetic_case(cp_pulse=1.0e-12, vp_decay=14e-9, vi_leak=0.0, delay=0.0)
    plant = model.Plant(case)
    plant.apply(BANK=15, PTRIM=14, ITRIM=14, NSEL=1, PUMP_EN=1, VI_SEL=0)
    plant.pump = 1
    plant.controls["PFD_EN"] = 1
    plant._run(plant.t + 100e-12, cut=False)
    assert plant.vp - 0.72 == pytest.approx(30 * 22e-6 * 100e-12 / 1.0e-12, rel=0.01)
    plant.pump = 0
    start = plant.vp - 0.72
    plant._run(plant.t + 5e-9, cut=False)
    assert (plant.vp - 0.72) / start == pytest.approx(math.exp(-5e-9 / 14e-9), rel=1e-6)
    legs = model.Plant(case)
    legs.apply(BANK=15, PUMP_EN=1, VI_SEL=2, CALP_UP=1)
    legs.advance(2e-6)
    assert legs.vp == pytest.approx(0.72 + 5.5e-6 * 10.85e3, rel=1e-6)


@pytest.mark.parametrize("delay", [0.0, 0.6e-9])
def test_static_phase_error_is_the_integral_charge_at_zero_width_over_ii(delay):
    leak = -0.2e-9
    case = synthetic_case(qp_zero=-4e-15, qi_zero=1.0e-15, cp_pulse=0.9e-12, vp_decay=8e-9,
                          vi_leak=leak, delay=delay)
    oscillator = model.Oscillator.from_case(case)
    vi = oscillator.lock_vi(15, 6.4e9, 0.316, 0.895)
    error = model.static_phase_error(model.Plant(case, seed=3), (32, 15, 14, 14, vi))
    assert error == pytest.approx(-(1.0e-15 + leak * 5e-9) / (30 * 2e-6), rel=1e-3)
    bare = synthetic_case(vi_leak=leak, delay=delay)
    error = model.static_phase_error(model.Plant(bare, seed=3), (32, 15, 14, 14, vi))
    assert error == pytest.approx(-leak * 5e-9 / (30 * 2e-6), rel=1e-2)


def test_stalled_divider_and_stopped_reference():
    plant = model.Plant(synthetic_case())
    closed_loop(plant)
    plant.advance(2e-6)
    plant.force(divider_stall=True)
    assert plant.advance(200e-9) == []
    plant.force(divider_stall=False)
    plant.apply(REF_ON=False)
    vi = plant.vi
    edges = plant.advance(200e-9)
    assert len(edges) > 30 and plant.vi < vi


def test_plant_refuses_unknown_controls_and_missing_keys():
    plant = model.Plant(synthetic_case())
    with pytest.raises(model.ModelError):
        plant.apply(BANKS=3)
    with pytest.raises(model.ModelError):
        plant.apply(BANK=32)
    case = synthetic_case()
    del case["ci"]
    with pytest.raises(model.ModelError):
        model.Plant(case)


# the logic's rules on the plant

def test_bank_search_keeps_the_highest_code_that_is_not_slow():
    plant = model.Plant(synthetic_case(bank_f_mid=list(7.0e9 - np.arange(32) * 40e6 + 15e6)))
    plant.apply(NSEL=1)
    code, counts, cal_fail = model.bank_search(plant)
    assert code == 15
    assert counts["neighbour_15"] == 2048 + 4
    assert not cal_fail


def test_calibration_counts_match_the_frequencies():
    case = synthetic_case(vi_leak=0.0)
    plant = model.Plant(case)
    calibration = model.calibrate(plant, 32)
    assert calibration.code == 15
    step = 80e6 * (5.5e-6 + 5.5e-6) * 10.85e3
    assert calibration.counts["dp"] == pytest.approx(2**17 * step / 6.4e9, abs=1)
    oscillator = model.Oscillator.from_case(case)
    vi_step = 0.5e-6 * 2**7 * 10e-9 / 5e-12
    df = oscillator.frequency(15, 0.606 + vi_step, 0.72) - oscillator.frequency(15, 0.606, 0.72)
    assert calibration.counts["di"] == pytest.approx(2**15 * df / 6.4e9, abs=1)
    expected = model.trim_codes(calibration.counts["dp"], calibration.counts["di"])
    assert (calibration.ptrim, calibration.itrim) == expected[:2]


def test_relock_after_a_channel_change():
    case = synthetic_case()
    oscillator = model.Oscillator.from_case(case)
    plant = model.Plant(case)
    # one code above the exact 200 MHz step, so VI must move by a bank step
    start = (31, 20, 14, 14, oscillator.lock_vi(20, 6.2e9, 0.3, 0.9))
    new = (32, 16, 14, 14, oscillator.lock_vi(16, 6.4e9, 0.3, 0.9))
    relock = model.relock_time(plant, start, new)
    assert 0.2e-6 < relock < 5e-6


def test_relock_that_never_settles_fails():
    case = synthetic_case()
    oscillator = model.Oscillator.from_case(case)
    plant = model.Plant(case)
    start = (31, 20, 14, 14, oscillator.lock_vi(20, 6.2e9, 0.3, 0.9))
    with pytest.raises(model.ModelError):
        model.relock_time(plant, start, (32, 31, 14, 14, 0.6), span=4e-6)
