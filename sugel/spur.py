"""Reference spur: the ripple of VP and VI in lock through the oscillator's gains, measured at
the corner, as narrowband FM."""

from sugel import blocks, inlock, measure
from sugel.loop import amplitude_preset

SETTLE = 2
READ = 3
# gains over a small step about the lock point, since the ripple is millivolts
GAIN_STEP = 0.05


def gains(point, lock, vp, preset, amplitude, folder):
    """KP and KI at the lock code, about VP and the lock VI, from one oscillator run at
    200 steps a cycle. Every level keeps the amplitude loop's lock preset, as the loop cannot
    follow the ripple at the reference frequency."""
    level = blocks.Level
    levels = [level(lock.code, lock.vi, vp),
              level(lock.code, lock.vi, vp + GAIN_STEP), level(lock.code, lock.vi, vp - GAIN_STEP),
              level(lock.code, lock.vi + GAIN_STEP, vp), level(lock.code, lock.vi - GAIN_STEP, vp)]
    ceiling = min(lock.ndiv * inlock.FREF * blocks.CEILING_MARGINS["levels"], blocks.FREQ_CEILING)
    found = blocks.oscillator_levels(point.header, point.netlist, levels, point.vdd, folder,
                                     ceiling, preset, blocks.KICK_PER_VOLT * amplitude)
    kp = (found[1]["freq"] - found[2]["freq"]) / (found[1]["vp"] - found[2]["vp"])
    ki = (found[3]["freq"] - found[4]["freq"]) / (found[3]["vi"] - found[4]["vi"])
    return kp, ki, found[0]["freq"]


def run_point(point, log=print):
    folder = point.folder / "spur"
    (lock,), (cal,), tank = inlock.calibrated(point, [point.ndiv], folder / "calibration")
    inlock.log_calibration(log, lock, cal)
    inlock.log_tank(log, tank)

    search = inlock.zero_charge(point, lock, folder / "search", "search")
    inlock.log_search(log, lock, search)
    log(f"offset_ps = {search.zero * 1e12:.3f}")

    deck = inlock.released_deck(point, lock, search.source_zero, SETTLE + READ,
                                inlock.FINE_STEP)
    inlock.spice.run(deck, folder / "lock", "lock")
    waves = measure.read_wrdata(folder / "lock" / f"released{lock.ndiv}.txt", inlock.RELEASED)
    start = inlock.period(SETTLE)[0]
    stop = start + READ * inlock.TREF
    vp_mean = measure.window_mean(waves["time"], waves["vp"], start, stop)
    vi_mean = measure.window_mean(waves["time"], waves["vi"], start, stop)
    vp_ripple = measure.fundamental(waves["time"], waves["vp"], start, inlock.TREF, READ)
    vi_ripple = measure.fundamental(waves["time"], waves["vi"], start, inlock.TREF, READ)
    vi_drift = (measure.window_mean(waves["time"], waves["vi"], stop - inlock.TREF, stop)
                - measure.window_mean(waves["time"], waves["vi"], start, start + inlock.TREF))
    log(f"vp_mean_v = {vp_mean:.5f}")
    log(f"vi_mean_v = {vi_mean:.5f}")
    log(f"vi_drift_uv_per_cycle = {vi_drift / (READ - 1) * 1e6:.3f}")
    log(f"vp_ripple_uv = {abs(vp_ripple) * 1e6:.3f}")
    log(f"vi_ripple_uv = {abs(vi_ripple) * 1e6:.3f}")

    preset, settled = amplitude_preset(point, tank, lock.code, lock.vi, folder / "amp")
    amplitude = settled[-1]["amplitude"]
    log(f"amp_ctrl_v = {preset.ctrl:.4f}")
    log(f"amp_pk_v = {preset.pk:.4f}")
    log(f"amp_settled_v = {amplitude:.4f}")
    log(f"amp_runs = {len(settled)}")

    kp, ki, freq = gains(point, lock, vp_mean, preset, amplitude, folder / "gains")
    log(f"vco_freq_ghz = {freq / 1e9:.6f}")
    log(f"kp_mhz_per_v = {kp / 1e6:.3f}")
    log(f"ki_mhz_per_v = {ki / 1e6:.3f}")
    proportional = kp * vp_ripple
    integral = ki * vi_ripple
    log(f"proportional_khz = {abs(proportional) / 1e3:.4f}")
    log(f"integral_khz = {abs(integral) / 1e3:.4f}")
    log(f"proportional_dbc = {measure.sideband_dbc(proportional, inlock.FREF):.2f}")
    log(f"integral_dbc = {measure.sideband_dbc(integral, inlock.FREF):.2f}")
    log(f"ref_spur_dbc = {measure.sideband_dbc(proportional + integral, inlock.FREF):.2f}")
