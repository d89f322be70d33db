import math

import numpy as np
import pytest

from sugel import measure, model
from sugel.measure import MeasureError
from sugel.model import Loop, ModelError
from sugel.point import BenchError


def slow_loop(**changes):
    values = dict(ip=500e-6, rp=10e3, cp=0.0, kp=100e6, ii=50e-6, ki=400e6, ci=12e-12, ndiv=32)
    values.update(changes)
    return Loop(**values)


# noise transfers

def test_path_loops_add_up_to_the_open_loop():
    loop = slow_loop(cp=1e-12, delay=1.2e-9)
    f = np.geomspace(1e4, 9e7, 50)
    proportional, integral = loop.path_loops(f)
    assert np.allclose(proportional + integral, loop.open_loop(f), rtol=1e-6, atol=0)


def test_oscillator_noise_is_high_passed_as_a_type_two_loop():
    loop = slow_loop(ip=50e-6, ii=5e-6)
    gains = loop.noise_gains(np.array([1e2, 2e2, 5e6]))["oscillator"]
    # |1/(1+G)|^2 rises as f^4 far below the bandwidth and tends to one above it
    assert gains[1] / gains[0] == pytest.approx(16, rel=0.01)
    assert gains[2] == pytest.approx(1.0, abs=0.03)


def test_edge_noise_is_low_passed_and_multiplied_by_the_carrier():
    loop = slow_loop(ip=50e-6, ii=5e-6)
    fout = 32 * model.FREF
    gains = loop.noise_gains(np.array([1e2, 2.5e6, 5e6]))["edge"]
    assert gains[0] == pytest.approx((2 * math.pi * fout) ** 2, rel=1e-3)
    # well above the bandwidth |G|^2 falls as (1 + (fz/f)^2)/f^2
    shape = 0.25 * (1 + (loop.fz / 5e6) ** 2) / (1 + (loop.fz / 2.5e6) ** 2)
    assert gains[2] / gains[1] == pytest.approx(shape, rel=0.03)


def test_vp_and_proportional_current_meet_their_free_running_forms_above_the_bandwidth():
    loop = slow_loop(ip=50e-6, ii=5e-6)
    f = np.array([5e6])
    gains = loop.noise_gains(f)
    assert gains["vp"][0] == pytest.approx((loop.kp / f[0]) ** 2, rel=0.03)
    # a current i into RP moves the frequency by KP*RP*i, so its phase is KP*RP*i/f
    assert gains["proportional"][0] == pytest.approx((loop.kp * loop.rp / f[0]) ** 2, rel=0.05)


def test_integral_current_is_untouched_in_band_and_proportional_current_is_not():
    loop = slow_loop(ip=50e-6, ii=5e-6)
    f = np.array([1e2, 2e2])
    gains = loop.noise_gains(f)
    fout = 32 * model.FREF
    # far below the bandwidth the integral path carries the whole loop: the current is an
    # error i*T/Ii that the loop follows, and the proportional path falls as f^2
    assert gains["integral"][0] == pytest.approx((2 * math.pi * fout * loop.tref / loop.ii) ** 2,
                                                 rel=0.01)
    assert gains["proportional"][1] / gains["proportional"][0] == pytest.approx(4, rel=0.01)


def test_edge_density_integrates_to_the_variance():
    sigma = 0.3e-12
    density = model.edge_density(sigma)
    assert density * model.FREF / 2 == pytest.approx(sigma ** 2, rel=1e-12)


def test_windowed_density_scales_white_by_the_duty_and_narrowband_by_its_square():
    assert model.windowed_density(np.array([4.0]), 4.0, 0.1)[0] == pytest.approx(0.4)
    assert model.windowed_density(np.array([4.0]), 0.0, 0.1)[0] == pytest.approx(0.04)
    assert model.windowed_density(np.array([10.0]), 2.0, 0.5)[0] == pytest.approx(
        0.25 * 8 + 0.5 * 2)
    with pytest.raises(ModelError):
        model.windowed_density(np.array([1.0]), 0.5, 0.0)


def test_oscillator_phase_noise_from_a_flat_sensitivity():
    sensitivity = np.full(8, 2e12)
    white = np.full(8, 1e-22)
    f = np.array([1e6, 2e6])
    result = model.oscillator_phase_noise(f, sensitivity, white)
    assert result[0] == pytest.approx(4e24 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-12)
    assert result[0] / result[1] == pytest.approx(4)


def test_flicker_of_alternating_sign_cancels_and_of_one_sign_does_not():
    sensitivity = np.full(8, 1e12)
    white = np.zeros(8)
    alternating = np.array([[1e-11, -1e-11] * 4])
    steady = np.abs(alternating)
    f = np.array([1e5, 2e5])
    none = model.oscillator_phase_noise(f, sensitivity, white, alternating, 1e5)
    some = model.oscillator_phase_noise(f, sensitivity, white, steady, 1e5)
    assert np.all(none == 0)
    assert some[0] == pytest.approx((1e12 * 1e-11) ** 2 / (2 * math.pi * 1e5) ** 2)
    assert some[0] / some[1] == pytest.approx(8)


def test_oscillator_phase_noise_refuses_mismatched_inputs():
    with pytest.raises(ModelError):
        model.oscillator_phase_noise([1e6], np.ones(8), np.ones(7))
    with pytest.raises(ModelError):
        model.oscillator_phase_noise([1e6], np.ones(8), -np.ones(8))


# measurements

def kicked_crossings(period=1e-10, kicks=(2.03e-9, 4.41e-9), shifts=(5e-15, -8e-15),
                     cycles=80, ring=3e-15):
    times = np.arange(cycles) * period + 0.37e-10
    for kick, shift in zip(kicks, shifts):
        after = times > kick
        # a transient that dies within two cycles and a lasting shift
        times[after] += shift + ring * np.exp(-(times[after] - kick) / (0.5 * period))
    return times


def test_kick_shifts_recovers_the_lasting_shift_and_the_phase():
    period = 1e-10
    rising = kicked_crossings()
    phases, shifts = measure.kick_shifts(rising, [2.03e-9, 4.41e-9], 4 * period)
    assert shifts == pytest.approx([5e-15, -8e-15], abs=2e-17)
    # the second kick's phase counts from crossings that the first one moved
    assert phases == pytest.approx([(2.03e-9 - 0.37e-10) / period % 1,
                                    (4.41e-9 - 0.37e-10 - 5e-15) / period % 1], abs=1e-9)


def test_kick_shifts_in_the_other_order_of_sizes():
    rising = kicked_crossings(shifts=(-8e-15, 5e-15))
    _, shifts = measure.kick_shifts(rising, [2.03e-9, 4.41e-9], 4e-10)
    assert shifts == pytest.approx([-8e-15, 5e-15], abs=2e-17)


def test_kick_shifts_refuses_a_kick_outside_or_too_close():
    rising = kicked_crossings()
    with pytest.raises(MeasureError):
        measure.kick_shifts(rising, [9e-9], 4e-10)
    with pytest.raises(MeasureError):
        measure.kick_shifts(rising, [2.03e-9, 2.3e-9], 4e-10)
    with pytest.raises(MeasureError):
        measure.kick_shifts(rising[:5], [2e-10], 1e-10)


def test_periodic_resample_across_the_end_of_the_cycle():
    phases = np.array([0.9, 0.1, 0.5, 0.3, 0.7])
    values = np.cos(2 * np.pi * phases)
    grid = measure.periodic_resample(phases, values, 10)
    assert grid[0] == pytest.approx((np.cos(2 * np.pi * 0.9) + np.cos(2 * np.pi * 0.1)) / 2)
    assert grid[1] == pytest.approx(np.cos(2 * np.pi * 0.1))
    with pytest.raises(MeasureError):
        measure.periodic_resample([0.1, 0.1, 0.5], [1, 2, 3], 4)


def test_band_integral_of_known_shapes():
    f = np.geomspace(1e3, 1e9, 400)
    assert measure.band_integral(f, np.full(f.size, 2.0), 1e4, 1e8) == pytest.approx(
        2 * (1e8 - 1e4), rel=1e-9)
    assert measure.band_integral(f, 1.0 / f ** 2, 1e4, 1e8) == pytest.approx(
        1e-4 - 1e-8, rel=1e-9)
    # white noise through a first-order low pass
    corner = 3e6
    shaped = 5.0 / (1 + (f / corner) ** 2)
    expected = 5.0 * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert measure.band_integral(f, shaped, 1e4, 1e8) == pytest.approx(expected, rel=2e-3)


def test_band_integral_refuses_a_band_beyond_the_grid_or_a_bad_density():
    f = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(MeasureError):
        measure.band_integral(f, np.ones(10), 1e4, 1e7)
    with pytest.raises(MeasureError):
        measure.band_integral(f, -np.ones(10), 1e4, 1e5)


def test_rms_jitter_of_a_flat_density():
    f = np.geomspace(1e4, 1e8, 50)
    density = np.full(f.size, 1e-12)
    expected = math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * 6.4e9)
    assert measure.rms_jitter(f, density, 6.4e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)


SUMMARY = """\
inoise_total = 9.0e-04
onoise_total = 5.0e-03
onoise_total_n.xa.xm1.nsg13_lv_nmos = 7.0e+00
onoise_total_n.xa.xm1.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xa.xm1.nsg13_lv_nmos_flicker = 3.0e-03
onoise_total_n.xa.xm1.nsg13_lv_nmos_idid = 4.0e-03
onoise_total_n.xb.xr.nr1 = 2.0e+06
onoise_total_n.xb.xr.nr1_body 1/f noise = 0.0e+00
onoise_total_n.xb.xr.nr1_body thermal noise = 0.0e+00
onoise_total_r.xc.r1 = 0.0e+00
"""


def test_noise_contributions_drop_the_device_line_and_keep_the_parts():
    devices = measure.noise_contributions(SUMMARY)
    assert devices["n.xa.xm1.nsg13_lv_nmos"] == pytest.approx({"flicker": 9e-6, "idid": 16e-6})
    assert set(devices["n.xb.xr.nr1"]) == {"body 1/f noise", "body thermal noise"}
    assert devices["r.xc.r1"] == {"": 0.0}
    white, flicker = measure.split_flicker(devices["n.xa.xm1.nsg13_lv_nmos"])
    assert (white, flicker) == pytest.approx((16e-6, 9e-6))


def test_noise_contributions_fail_on_a_wrong_total_or_no_summary():
    with pytest.raises(MeasureError):
        measure.noise_contributions(SUMMARY.replace("5.0e-03", "6.0e-03"))
    with pytest.raises(MeasureError):
        measure.noise_contributions("onoise_spectrum = 1.0\n")


def test_marked_sections():
    text = "head\nmark 0 a\nx = 1\nmark 0 b\ny = 2\n"
    sections = measure.marked_sections(text, "mark")
    assert sections == {"0 a": "x = 1", "0 b": "y = 2"}
    with pytest.raises(MeasureError):
        measure.marked_sections(text + "mark 0 a\n", "mark")
    with pytest.raises(MeasureError):
        measure.marked_sections("nothing", "mark")


def test_edge_slope_and_pulse_spans():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) * 2e10, 0, 1.2) - np.clip((t - 0.7e-9) * 4e10, 0, 1.2)
    assert measure.edge_slope(t, v, 0.6, 0.0, 1e-9) == pytest.approx(2e10, rel=1e-6)
    assert measure.edge_slope(t, v, 0.6, 0.5e-9, 1e-9) == pytest.approx(4e10, rel=1e-6)
    rise, fall = measure.pulse_spans(t, v, 0.6, 0.0, 1e-9)
    assert rise == pytest.approx(0.23e-9, abs=1e-15)
    assert fall == pytest.approx(0.715e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.edge_slope(t, v, 2.0, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        measure.pulse_spans(t, v, 0.6, 0.25e-9, 1e-9)


def test_kick_shifts_guard_leaves_out_a_crossing_the_kick_has_begun_to_move():
    period = 1e-10
    rising = kicked_crossings(ring=0.0, kicks=(2.03e-9, 4.41e-9))
    # the kick sits 2 ps after the crossing at 2.037 ns, which already carries its shift
    # and 3 fs more
    kick = 2.037e-9 + 2e-12
    rising[20] += 3e-15
    _, unguarded = measure.kick_shifts(rising, [kick, 4.41e-9], 3 * period)
    _, guarded = measure.kick_shifts(rising, [kick, 4.41e-9], 3 * period, guard=6e-12)
    assert abs(unguarded[0] - 5e-15) > 1e-15
    assert guarded[0] == pytest.approx(5e-15, abs=2e-17)


def test_kick_plan_places_every_phase_and_its_twins():
    from sugel import noise
    period = 1.5e-10
    plan = noise.kick_plan(1e-9, period)
    assert len(plan) == noise.KICKS + noise.CHECKS
    shares = [((t - 1e-9) / period) % 1 for t, _ in plan]
    assert shares[:noise.KICKS] == pytest.approx(np.arange(noise.KICKS) / noise.KICKS, abs=1e-9)
    step = noise.KICKS // noise.CHECKS
    assert shares[noise.KICKS:] == pytest.approx(shares[:noise.KICKS:step], abs=1e-9)
    charges = [q for _, q in plan]
    assert charges[noise.KICKS:] == pytest.approx([2 * noise.KICK_CHARGE] * noise.CHECKS)
    gaps = np.diff([t for t, _ in plan]) / period
    assert np.all(gaps > noise.KICK_SPACING - 1)


def test_group_of_devices_by_instance_path():
    from sugel import noise
    assert noise.group_of("n.xvco.xcore.xma.nsg13_lv_nmos") == "core"
    assert noise.group_of("n.xvco.xcore.xmt.nsg13_lv_nmos") == "tail"
    assert noise.group_of("n.xvco.xcore.xr1.nr1") == "tail"
    assert noise.group_of("r.xvco.xcoil.r1") == "coil"
    assert noise.group_of("n.xbias.xmn_core1.nsg13_lv_nmos") == "bias"
    assert noise.group_of("n.xdbuf.xmn.nsg13_lv_nmos") == "loads"
    assert noise.group_of("n.xvco.xamp.xmp_l1.nsg13_lv_pmos") == "amp"
    assert "amp" in noise.TAIL_SIGNED


# the amplitude loop

def test_amplitude_loop_noise_follows_the_input_in_band_and_falls_above():
    offsets = np.array([1e4, 2e4, 1e8, 2e8])
    density = np.full(4, 1e-14)
    result = model.amplitude_loop_phase_noise(offsets, density, 0.4, 50e6, 1e6)
    in_band = (50e6 ** 2 * 1e-14 / 0.16) / 1e4 ** 2
    assert result[0] == pytest.approx(in_band, rel=1e-3)
    assert result[0] / result[1] == pytest.approx(4, rel=1e-3)
    # a further 1/f^2 from the loop's single pole far above its bandwidth
    assert result[2] / result[3] == pytest.approx(16, rel=1e-3)
    same = model.amplitude_loop_phase_noise(offsets, density, -0.4, -50e6, 1e6)
    assert np.allclose(same, result)
    with pytest.raises(ModelError):
        model.amplitude_loop_phase_noise(offsets, density, 0.0, 50e6, 1e6)
    with pytest.raises(ModelError):
        model.amplitude_loop_phase_noise(offsets, density[:3], 0.4, 50e6, 1e6)


def test_amplitude_loop_parts_by_device():
    from sugel import noise
    assert noise.amp_part("n.xvco.xamp.xmd_p.nsg13_lv_nmos") == "detector"
    assert noise.amp_part("n.xvco.xamp.xr_bn.nr1") == "detector"
    assert noise.amp_part("n.xvco.xamp.xmr_b.nsg13_lv_nmos") == "replica"
    assert noise.amp_part("n.xvco.xamp.xmp_in2.nsg13_lv_pmos") == "amplifier"
    assert noise.amp_part("n.xvco.xamp.xr_l2.nr1") == "ladder"
    assert noise.amp_part("n.xbias.xmp_core2.nsg13_lv_pmos") == "bias"
    assert noise.amp_part("n.xvco.xcore.xmt.nsg13_lv_nmos") == "others"


def noise_point(tmp_path):
    from sugel.point import Point
    return Point("slow", 1.14, 125.0, 32, "* slow\n", [], tmp_path)


def test_amplitude_loop_deck_holds_ctrl_only_for_the_operating_point(tmp_path):
    from sugel import amp, noise
    held = noise.Sensitivity(1.6e-10, 0.45, 1e-13, np.zeros(16), 0.0, [], 0.61, 0.68)
    deck = noise.amp_noise_deck(noise_point(tmp_path), 16, held, amp.Preset(0.45123, 0.46))
    assert "vctrl ctrl_src 0 0.45123" in deck
    assert f"lhold ctrl_src xvco.xamp.ctrl {noise.HOLD_HENRY:g}" in deck
    assert "flift_n 0 xvco.xamp.gn vlift_p 1" in deck
    assert "meas dc lift when v(xvco.xamp.pk)=v(xvco.xamp.rpk)" in deck
    assert deck.count("noise v(xvco.xamp.ctrl) ipk") == noise.NOISE_BANDS.size
    assert "vhold_vi vi 0 0.610000" in deck
    tank = noise.tank_noise_deck(noise_point(tmp_path), 16, held, amp.Preset(0.45123, 0.46))
    assert "vhold_ctrl xvco.xamp.ctrl 0 0.45123" in tank
    assert f"itail {noise.TAIL_NODE} 0 dc 0 ac 1" in tank


def amp_log(gain=2.0, lift=True):
    from sugel import noise
    lines = ["lift = 7.5e-08" if lift else "", "sugel_amp op", "amp_pk = 0.46",
             "sugel_amp gain", "integrator = 1.4e+07"]
    for k, f in enumerate(noise.NOISE_BANDS):
        band = 2 * noise.BAND_SHARE * f
        lines += [f"sugel_amp {k} gain", f"gain = {gain:g}", f"sugel_amp {k} noise",
                  f"onoise_total = {math.sqrt(3 * band):.9e}",
                  f"onoise_total_n.xvco.xamp.xmd_p.nsg13_lv_nmos = {math.sqrt(band):.9e}",
                  f"onoise_total_n.xbias.xmp_core2.nsg13_lv_pmos = {math.sqrt(2 * band):.9e}"]
    return "\n".join(lines) + "\n"


def test_amplitude_loop_noise_is_referred_to_pk(monkeypatch, tmp_path):
    from sugel import amp, noise
    held = noise.Sensitivity(1.6e-10, 0.45, 1e-13, np.zeros(16), 0.0, [], 0.61, 0.68)
    monkeypatch.setattr(noise.spice, "run", lambda deck, folder, name: amp_log())
    found = noise.amp_noise(noise_point(tmp_path), 16, held, amp.Preset(0.45, 0.46), tmp_path)
    assert found.integrator == pytest.approx(1.4e7)
    assert found.parts["detector"] == pytest.approx(np.full(noise.NOISE_BANDS.size, 0.25))
    assert found.parts["bias"] == pytest.approx(np.full(noise.NOISE_BANDS.size, 0.5))
    assert found.total == pytest.approx(np.full(noise.NOISE_BANDS.size, 0.75))
    monkeypatch.setattr(noise.spice, "run", lambda deck, folder, name: amp_log(lift=False))
    with pytest.raises(BenchError):
        noise.amp_noise(noise_point(tmp_path), 16, held, amp.Preset(0.45, 0.46), tmp_path)
    monkeypatch.setattr(noise.spice, "run", lambda deck, folder, name: amp_log(gain=0))
    with pytest.raises(BenchError):
        noise.amp_noise(noise_point(tmp_path), 16, held, amp.Preset(0.45, 0.46), tmp_path)


def settle_run(preset, error, amplitude):
    return {"preset": preset, "error": error, "amplitude": amplitude, "ctrl": preset, "pk": 0.4}


def test_detector_slopes_take_the_nearest_run_far_enough(tmp_path):
    from sugel import noise
    runs = [settle_run(0.50, 0.020, 0.50), settle_run(0.55, -0.004, 0.44),
            settle_run(0.545, -0.001, 0.445), settle_run(0.5452, 0.0, 0.4448)]
    slope, detector = noise.detector_slopes(noise_point(tmp_path), 16, 0.6, 0.68, runs, tmp_path)
    # the run at 0.55 is 4.8 mV away, under SLOPE_SPAN, so the one at 0.50 serves
    assert slope == pytest.approx(-0.020 / 0.0452)
    assert detector == pytest.approx(-0.020 / (0.4448 - 0.50))


def test_detector_slopes_add_a_run_when_the_settle_made_none(monkeypatch, tmp_path):
    from sugel import noise
    calls = []
    monkeypatch.setattr(noise.amp, "short_deck",
                        lambda *args: (calls.append(args[6]) or "deck", ("tp",)))
    monkeypatch.setattr(noise.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(noise.amp, "loop_error",
                        lambda path, nodes: {"error": -0.012, "amplitude": 0.42, "ctrl": 0.5,
                                             "pk": 0.4})
    runs = [settle_run(0.48, 0.0, 0.45)]
    slope, detector = noise.detector_slopes(noise_point(tmp_path), 16, 0.6, 0.68, runs, tmp_path)
    assert calls == [pytest.approx(0.48 + noise.SLOPE_STEP)]
    assert slope == pytest.approx(-0.012 / noise.SLOPE_STEP)
    assert detector == pytest.approx(0.4)
