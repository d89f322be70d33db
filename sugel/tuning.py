"""The vco bench: bank overlap, gains, the calibration step's slope and the integral reach."""

from pathlib import Path

import numpy as np

from sugel import amp, cases, measure, search, spice, taps as ladder, vco

ROOT = Path(__file__).resolve().parents[1]
FREF = 200e6
CODES = 32
KI_SPAN = 0.1
KP_SPAN = 0.2
SLOPE_SPAN = 0.03
PREDICTED_STEPS = 1.5
EXTREMES = {"cold_low": dict(temp=-40, vdd=1.14), "hot_high": dict(temp=125, vdd=1.26)}
SETTLE_CODE = 16
CURVE_STEPS = 4
STRONG_CODE = 0
WEAK_CODE = 31
STARTUP_NS = 500.0
WEAK_START_NS = 500.0
START_SHARE = 0.9
SETTLED_SPAN_NS = 25.0
SETTLED_CTRL_V = 2e-3
SETTLED_AMPLITUDE = 0.005
DRIFT_TEMPS = {"cold": -40, "hot": 125}
DRIFT_CODES = (0, 31)


def overlap(lo, mid, hi):
    """Least overlap of adjacent codes' ranges as a share of the step between them (%).

    lo, mid and hi hold every code's frequency at VI_LO, VI_MID and VI_HI; a higher code
    runs slower. Returns the least overlap and the code below which it lies.
    """
    lo, mid, hi = (np.asarray(x, float) for x in (lo, mid, hi))
    if not lo.shape == mid.shape == hi.shape or lo.size < 2:
        raise measure.MeasureError("overlap: three equal tables of two or more codes needed")
    step = mid[:-1] - mid[1:]
    if np.any(step <= 0):
        code = int(np.argmax(step <= 0))
        raise measure.MeasureError(f"overlap: code {code + 1} is not slower than code {code}")
    if np.any(hi <= lo):
        raise measure.MeasureError("overlap: frequency does not rise from VI_LO to VI_HI")
    share = 100 * (hi[1:] - lo[:-1]) / step
    worst = int(np.argmin(share))
    return float(share[worst]), worst


def reach_left(target, freq_lo, freq_hi, step):
    """Reach left on the worse side, in bank steps, when VI must land target in
    [freq_lo, freq_hi]; negative when the target lies outside."""
    if step <= 0 or freq_hi <= freq_lo:
        raise measure.MeasureError("reach_left: needs a positive step and a rising VI range")
    return min(freq_hi - target, target - freq_lo) / step


def slope_error(freq_up, freq_dn, vp_up, vp_dn, slope_at_vref):
    """Calibration step's slope against the slope at VREF, as 100*(ratio - 1)."""
    if vp_up <= vp_dn:
        raise measure.MeasureError("slope_error: CALP_UP must raise VP above CALP_DN")
    if slope_at_vref <= 0:
        raise measure.MeasureError("slope_error: slope at VREF is not positive")
    return 100 * ((freq_up - freq_dn) / (vp_up - vp_dn) / slope_at_vref - 1)


class Bench:
    def __init__(self, point, log=print):
        self.point = point
        self.log = log
        self.folder = Path(point.folder)
        self.includes = [*point.netlist, str(ROOT / "top" / "vco.spice")]
        self.tank = vco.Oscillator(point.header, self.includes, point.vdd, self.folder)
        self.ends = {}
        self.mids = {extreme: {} for extreme in EXTREMES}
        self.taps = {}
        self.settle_runs = 0
        self.settled = {}

    def settle(self, name, code, vi, vp, vdd, temp=None, guess=None):
        """The amplitude loop's preset at one code and level, and its settled amplitude; a
        point settled before is not run again."""
        key = (code, round(vi, 4), round(vp, 4), vdd, temp)
        if key not in self.settled:
            preset, runs = amp.settle(self.point.header, self.includes, code, vi, vp, vdd,
                                      self.folder / name, temp, guess)
            self.settle_runs += len(runs)
            self.settled[key] = preset, runs[-1]["amplitude"]
        return self.settled[key]

    def end(self, extreme):
        if extreme not in self.ends:
            settings = EXTREMES[extreme]
            taps = self.end_taps(extreme)
            preset, amplitude = self.settle(f"{extreme}/settle", SETTLE_CODE, taps["vi_mid"],
                                            taps["vref"], settings["vdd"], settings["temp"],
                                            self.tank.preset.ctrl)
            self.log(f"{extreme}_preset_ctrl_v = {preset.ctrl:.4f}")
            self.log(f"{extreme}_preset_pk_v = {preset.pk:.4f}")
            self.log(f"{extreme}_preset_amplitude_v = {amplitude:.4f}")
            self.ends[extreme] = vco.Oscillator(self.point.header, self.includes,
                                                settings["vdd"], self.folder / extreme,
                                                settings["temp"], reference=self.tank,
                                                preset=preset)
        return self.ends[extreme]

    def table(self, taps):
        """Frequency of every code at VI_LO, VI_MID, VI_HI and CURVE_STEPS - 1 points
        between each pair, and the amplitudes alike."""
        inner = np.linspace(0, 1, CURVE_STEPS + 1)[1:-1]
        lower = taps["vi_lo"] + inner * (taps["vi_mid"] - taps["vi_lo"])
        upper = taps["vi_mid"] + inner * (taps["vi_hi"] - taps["vi_mid"])
        vis = [taps["vi_lo"], *lower, taps["vi_mid"], *upper, taps["vi_hi"]]
        levels = [(vi, taps["vref"]) for vi in vis]
        rows = [self.tank.run(code, levels, f"bank/code{code}") for code in range(CODES)]
        freqs = np.array([[level["freq"] for level in row] for row in rows])
        amplitudes = np.array([[level["amplitude"] for level in row] for row in rows])
        return vis, freqs, amplitudes

    def gains(self, code, taps, name):
        mid, vref = taps["vi_mid"], taps["vref"]
        levels = [(mid - KI_SPAN, vref), (mid + KI_SPAN, vref),
                  (mid, vref - KP_SPAN), (mid, vref + KP_SPAN)]
        low_i, high_i = self.tank.run(code, levels[:2], f"{name}/ki")
        low_p, high_p = self.tank.run(code, levels[2:], f"{name}/kp", shared=True)
        ki = (high_i["freq"] - low_i["freq"]) / (high_i["vi"] - low_i["vi"])
        kp = (high_p["freq"] - low_p["freq"]) / (high_p["vp"] - low_p["vp"])
        return ki, kp

    def calibration_slope(self, code, taps, name):
        up, dn = self.tank.calibration(code, ("calp_up", "calp_dn"), taps["vi_mid"],
                                       taps["vref"], f"{name}/legs")
        vi = (up["vi"] + dn["vi"]) / 2
        vref = taps["vref"]
        low, high = self.tank.run(code, [(vi, vref - SLOPE_SPAN), (vi, vref + SLOPE_SPAN)],
                                  f"{name}/vref", filter_like=True, shared=True)
        slope = (high["freq"] - low["freq"]) / (high["vp"] - low["vp"])
        error = slope_error(up["freq"], dn["freq"], up["vp"], dn["vp"], slope)
        return error, up, dn, slope

    def startup(self, code, vi, vref, stop_ns, name, stress=True):
        """The tank from the bias cell's enable, its record and its stress devices."""
        deck, nets, terminals = vco.startup_deck(self.point.header, self.includes, code,
                                                 vco.Level(vi, vref), self.point.vdd, stop_ns,
                                                 stress=stress)
        folder = self.folder / name
        spice.run(deck, folder, "startup")
        return measure.read_wrdata(folder / "startup.txt", nets), terminals

    def stress(self, taps):
        """Device stress at the code of the largest swing: from the bias cell's enable at
        VI_HI until the amplitude loop has settled, and in the settled state at VI_LO, where
        the integral varactor's gate sees most."""
        waves, terminals = self.startup(STRONG_CODE, taps["vi_hi"], taps["vref"], STARTUP_NS,
                                        "stress_start")
        time, swing, ctrl = waves["time"], waves["tp"] - waves["tn"], waves[vco.CTRL]
        span = SETTLED_SPAN_NS * 1e-9
        ctrl_change, amplitude_change = measure.loop_settling(time, ctrl, swing, span)
        self.log(f"stress_start_ctrl_change_mv = {ctrl_change * 1e3:.3f}")
        self.log(f"stress_start_amplitude_change_pct = {amplitude_change * 100:.3f}")
        self.log(f"stress_start_ctrl_v = {ctrl[time >= time[-1] - span].mean():.4f}")
        amplitude = measure.peak_amplitude(time, swing, time[-1] - span, time[-1])
        self.log(f"stress_start_amplitude_v = {amplitude:.4f}")
        # An unsettled start withholds stress_max_v, so that device_stress fails as unmeasured
        # while the bench's other rows still read their figures.
        unsettled = (abs(ctrl_change) > SETTLED_CTRL_V
                     or abs(amplitude_change) > SETTLED_AMPLITUDE)
        if unsettled:
            self.log(f"device stress withheld: the amplitude loop has not settled "
                     f"{STARTUP_NS:g} ns after the enable (ctrl {ctrl_change * 1e3:+.2f} mV and "
                     f"amplitude {amplitude_change:+.2%} over the last {SETTLED_SPAN_NS:g} ns)")
        start = vco.group_stress(waves, terminals)

        preset, _ = self.settle("stress_vi_lo/settle", STRONG_CODE, taps["vi_lo"], taps["vref"],
                                self.point.vdd, guess=self.tank.preset.ctrl)
        settled, amplitude = amp.settled_stress(self.point.header, self.includes, STRONG_CODE,
                                                taps["vi_lo"], taps["vref"], self.point.vdd,
                                                preset, self.folder / "stress_vi_lo")
        self.log(f"stress_vi_lo_amplitude_v = {amplitude:.4f}")

        largest = 0.0
        for group in vco.STRESS_DEVICES:
            worst = measure.worst_stress((start[group], settled[group]))
            for key, value in worst.items():
                self.log(f"stress_{group}_{key}_v = {value:.4f}")
            largest = max(largest, *worst.values())
        if unsettled:
            self.log(f"stress_largest_unsettled_v = {largest:.4f}")
        else:
            self.log(f"stress_max_v = {largest:.4f}")

    def weak_start(self, taps):
        """Time from the bias cell's enable until the weakest code reaches START_SHARE of its
        settled amplitude at VI_MID."""
        _, settled = self.settle("weak/settle", WEAK_CODE, taps["vi_mid"], taps["vref"],
                                 self.point.vdd, guess=self.tank.preset.ctrl)
        self.log(f"start_weak_settled_v = {settled:.4f}")
        waves, _ = self.startup(WEAK_CODE, taps["vi_mid"], taps["vref"], WEAK_START_NS,
                                "weak/start", stress=False)
        reached = measure.crossings(waves["time"], waves["tp"] - waves["tn"],
                                    START_SHARE * settled)
        if reached.size == 0:
            raise measure.MeasureError(f"code {WEAK_CODE} does not reach {START_SHARE:.0%} of "
                                       f"its settled amplitude within {WEAK_START_NS:g} ns")
        self.log(f"start_weak_ns = {(reached[0] - vco.ENABLE_NS * 1e-9) * 1e9:.2f}")

    def amplitude_drift(self, corner_taps):
        """Settled amplitude at both temperature ends at the corner's process and supply."""
        amplitudes = {}
        for end, temp in DRIFT_TEMPS.items():
            # the corner's own temperature shares its taps and settled points with the weak start
            if temp == self.point.temp:
                taps, temp = corner_taps, None
            else:
                taps = ladder.taps_at(self.point.header, self.includes, self.point.vdd,
                                      self.folder / f"drift_{end}" / "taps", temp)
            guess = self.tank.preset.ctrl
            for code in DRIFT_CODES:
                preset, amplitude = self.settle(f"drift_{end}/code{code}", code,
                                                taps["vi_mid"], taps["vref"], self.point.vdd,
                                                temp, guess)
                guess = preset.ctrl
                amplitudes[end, code] = amplitude
                self.log(f"amplitude_c{code}_{end}_v = {amplitude:.4f}")
        drift = max(100 * abs(amplitudes["hot", code] / amplitudes["cold", code] - 1)
                    for code in DRIFT_CODES)
        self.log(f"amplitude_drift_pct = {drift:.2f}")

    def end_taps(self, extreme):
        """Ladder taps at an extreme; the VI taps rise with temperature."""
        if extreme not in self.taps:
            settings = EXTREMES[extreme]
            self.taps[extreme] = ladder.taps_at(self.point.header, self.includes, settings["vdd"],
                                                self.folder / extreme / "taps", settings["temp"])
            for key, value in self.taps[extreme].items():
                self.log(f"{extreme}_{key}_v = {value:.4f}")
        return self.taps[extreme]

    def mid_at(self, extreme, code, typical_mid, steps, target):
        """Frequency at VI_MID at an extreme. A code runs only when its frequency, scaled from
        the corner's table by the ratio at the nearest code run at that extreme, lies within
        PREDICTED_STEPS of the target. The ratio moves by under 0.02 % a code (0.03 step), so
        the search decides a code farther out exactly as a run would."""
        runs = self.mids[extreme]
        if code in runs:
            return runs[code]
        if runs:
            near = min(runs, key=lambda c: (abs(c - code), c))
            scaled = typical_mid[code] * runs[near] / typical_mid[near]
            if abs(scaled - target) > PREDICTED_STEPS * steps[code]:
                return scaled
        taps = self.end_taps(extreme)
        level = [(taps["vi_mid"], taps["vref"])]
        runs[code] = self.end(extreme).run(code, level, f"mid{code}")[0]["freq"]
        return runs[code]

    def search_at(self, extreme, ndiv, typical_mid, steps):
        """Bank code that the logic's search chooses at a supply and temperature extreme."""
        return search.bank_search(
            lambda code: self.mid_at(extreme, code, typical_mid, steps, ndiv * FREF),
            ndiv, FREF)

    def reach_at(self, extreme, code, name):
        taps = self.end_taps(extreme)
        low, high = self.end(extreme).run(
            code, [(taps[key], taps["vref"]) for key in ("vi_lo", "vi_hi")], name)
        return low["freq"], high["freq"]

    def extremes(self, ndiv, typical_mid, steps):
        """Reach left both ways for one channel: calibrated at one extreme, run at the other."""
        results = {}
        for calibrated, running in (("cold_low", "hot_high"), ("hot_high", "cold_low")):
            code = self.search_at(calibrated, ndiv, typical_mid, steps)
            low, high = self.reach_at(running, code, f"reach_n{ndiv}_c{code}")
            results[calibrated] = (code, reach_left(ndiv * FREF, low, high, steps[code]))
        return results

    def run(self):
        point, log = self.point, self.log
        vdd = point.vdd
        taps = cases.filter_figures(point.header, self.includes, vdd, self.folder / "filter")
        for key in ("vi_lo", "vi_mid", "vi_hi", "vref"):
            log(f"{key}_v = {taps[key]:.4f}")
        log(f"r_vref_ohm = {taps['r_vref']:.1f}")
        log(f"r_vi_mid_ohm = {taps['r_vi']:.1f}")

        preset, amplitude = self.settle("settle", SETTLE_CODE, taps["vi_mid"], taps["vref"], vdd)
        self.tank.preset = preset
        log(f"preset_ctrl_v = {preset.ctrl:.4f}")
        log(f"preset_pk_v = {preset.pk:.4f}")
        log(f"preset_amplitude_v = {amplitude:.4f}")

        vis, freqs, amplitudes = self.table(taps)
        middle = len(vis) // 2
        lo, mid, hi = freqs[:, 0], freqs[:, middle], freqs[:, -1]
        for code in range(CODES):
            for level, table in (("lo", lo), ("mid", mid), ("hi", hi)):
                log(f"code{code}_{level}_ghz = {table[code] / 1e9:.5f}")
        for k, vi in enumerate(vis):
            log(f"curve_vi{k}_v = {vi:.4f}")
        for code in range(CODES):
            for k in range(len(vis)):
                log(f"code{code}_vi{k}_ghz = {freqs[code, k] / 1e9:.5f}")
        for level, column in zip(("lo", "mid", "hi"), amplitudes[:, [0, middle, -1]].T):
            log(f"amplitude_{level}_max_v = {column.max():.4f}")
            log(f"amplitude_{level}_min_v = {column.min():.4f}")
        least, where = overlap(lo, mid, hi)
        step = mid[:-1] - mid[1:]
        log(f"f_min_ghz = {lo[-1] / 1e9:.4f}")
        log(f"f_max_ghz = {hi[0] / 1e9:.4f}")
        log(f"step_min_mhz = {step.min() / 1e6:.2f}")
        log(f"step_max_mhz = {step.max() / 1e6:.2f}")
        log(f"overlap_code = {where}")
        log(f"overlap_pct = {least:.1f}")
        # a code's step is the mean of the steps on each side of it
        steps = np.concatenate(([step[0]], (step[:-1] + step[1:]) / 2, [step[-1]]))
        reach_lo = (mid - lo) / steps
        reach_hi = (hi - mid) / steps
        log(f"reach_min_steps = {min(reach_lo.min(), reach_hi.min()):.3f}")

        channels = {ndiv: search.bank_search(lambda c: mid[c], ndiv, FREF) for ndiv in (31, 32)}
        errors = []
        for ndiv, code in channels.items():
            log(f"bank_code_n{ndiv} = {code}")
            ki, kp = self.gains(code, taps, f"gains_n{ndiv}")
            log(f"ki_n{ndiv}_mhz_per_v = {ki / 1e6:.2f}")
            log(f"kp_n{ndiv}_mhz_per_v = {kp / 1e6:.2f}")
            error, up, dn, slope = self.calibration_slope(code, taps, f"slope_n{ndiv}")
            log(f"cal_vp_step_n{ndiv}_mv = {(up['vp'] - dn['vp']) * 1e3:.2f}")
            log(f"cal_vi_step_n{ndiv}_mv = {(up['vi'] - dn['vi']) * 1e3:.3f}")
            log(f"slope_at_vref_n{ndiv}_mhz_per_v = {slope / 1e6:.2f}")
            log(f"cal_slope_error_n{ndiv}_pct = {error:.2f}")
            errors.append(error)
        log(f"cal_slope_error_pct = {max(errors, key=abs):.2f}")

        left = []
        for ndiv in channels:
            reaches = self.extremes(ndiv, mid, steps)
            for calibrated, (code, reach) in reaches.items():
                log(f"reach_left_{calibrated}_n{ndiv}_steps = {reach:.3f}")
                log(f"code_{calibrated}_n{ndiv} = {code}")
                left.append(reach)
            code = reaches["cold_low"][0]
            ends = [self.mids[extreme].get(code) for extreme in ("cold_low", "hot_high")]
            if None not in ends:
                log(f"drift_n{ndiv}_steps = {(ends[1] - ends[0]) / steps[code]:.3f}")
        log(f"reach_left_steps = {min(left):.3f}")
        self.stress(taps)
        self.amplitude_drift(taps)
        self.weak_start(taps)
        log(f"oscillator_starts = {self.tank.starts + sum(e.starts for e in self.ends.values())}")
        log(f"settle_runs = {self.settle_runs}")


def run_point(point, log=print):
    Bench(point, log).run()
