"""The vco bench: bank overlap, gains, the calibration step's slope and the integral reach."""

import os
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sugel import cases, measure, search, spice, vco
from sugel.point import BenchError

ROOT = Path(__file__).resolve().parents[1]
FREF = 200e6
CODES = 32
WORKERS = 1
KI_SPAN = 0.1
KP_SPAN = 0.2
SLOPE_SPAN = 0.03
TRIM = 14
CEILING_MARGIN = 1.06
EXTREMES = {"cold_low": dict(temp=-40, vdd=1.14), "hot_high": dict(temp=125, vdd=1.26)}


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


def calibration_deck(header, includes, code, vdd, leg, wave_file, temp=None):
    """Oscillator on the real pumps and filter with one proportional calibration leg on,
    the PFD held (UP and DN low), PUMP_EN high and VI on VI_MID."""
    if leg not in ("calp_up", "calp_dn"):
        raise ValueError(f"leg {leg}")
    controls = dict(cases.IDLE, **{leg: 1})
    stop = vco.SWEEP_START_NS + vco.SWEEP_MEASURE_NS + 0.05
    step = vco.max_step()
    lines = [f"* calibration leg {leg}, code {code}", header]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {path}" for path in includes]
    # KLU warns of a singular matrix in this deck's operating point at slow, and the warning can
    # come out joined to another line that the run check then reads as a failure
    lines += [".option method=trap", f"vdd vdd 0 {vdd}", "", "* controls, PFD held"]
    for name in cases.CONTROL_PORTS:
        lines.append(f"v{name} {name}_src 0 {controls[name] * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [f"vt{name}{b} {name}{b} 0 {(TRIM >> b & 1) * vdd}"
              for name in ("ptrim", "itrim") for b in range(5)]
    lines += [f"vb{b} b{b} 0 {vdd if code >> b & 1 else 0.0}" for b in range(5)]
    lines += [
        "",
        "* loop filter side",
        "xbias vdd 0 vdd iref_cp iref_vco iref_cml bias_bm",
        "xpumps vdd 0 up upb dn dnb vp vi iref_cp ptrim4 ptrim3 ptrim2 ptrim1 ptrim0",
        "+ itrim4 itrim3 itrim2 itrim1 itrim0 pump_en calp_up calp_dn cali_up pumps",
        "xlpf vdd 0 vp vi vi_sel1 vi_sel0 pump_en lpf",
        "cw_vp vp 0 10f",
        "cw_vi vi 0 10f",
        "cw_iref_cml iref_cml 0 30f",
        "",
        "* oscillator and its loads",
        "xvco vdd 0 tp tn vi vp b4 b3 b2 b1 b0 iref_vco vco",
        "cw_tp tp 0 8f",
        "cw_tn tn 0 8f",
        "xobuf vdd 0 tp tn ckp ckn iref_cml cml_buf",
        "xlp ckp 0 cap_cmim w=8.165u l=8.165u",
        "xln ckn 0 cap_cmim w=8.165u l=8.165u",
        "xdbuf vdd 0 tp tn dckp dckn iref_cml div_buf",
        "xldp dckp 0 cap_cmim w=3.65u l=3.65u",
        "xldn dckn 0 cap_cmim w=3.65u l=3.65u",
        f"ikick tp tn pulse(0 {vco.KICK} 10p 20p 20p 60p 1)",
        "",
        ".control",
        f"tran {step * 1e12 / 2:.4f}p {stop:.4f}n 0 {step * 1e12:.4f}p",
        "let vd = v(tp) - v(tn)",
        f"wrdata {wave_file} vd v(vi) v(vp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def calibration_point(header, includes, code, vdd, leg, folder, temp=None):
    folder = Path(folder)
    deck = calibration_deck(header, includes, code, vdd, leg, "cal.txt", temp)
    spice.run(deck, folder, "cal")
    waves = measure.read_wrdata(folder / "cal.txt", ["vd", "vi", "vp"])
    start = vco.SWEEP_START_NS * 1e-9
    stop = start + vco.SWEEP_MEASURE_NS * 1e-9
    figures = vco.check_level(measure.oscillation(waves["time"], waves["vd"], start, stop),
                              folder, 0)
    figures["vi"] = measure.window_mean(waves["time"], waves["vi"], start, stop)
    figures["vp"] = measure.window_mean(waves["time"], waves["vp"], start, stop)
    return figures


class Bench:
    def __init__(self, point, log=print, workers=WORKERS):
        self.point = point
        self.log = log
        self.folder = Path(point.folder)
        self.includes = [*point.netlist, str(ROOT / "top" / "vco.spice")]
        self.pool = ThreadPoolExecutor(workers)
        self.highs = {}
        self.mids = {}
        self.lock = threading.Lock()

    def ceiling(self, code):
        """Highest frequency that code can reach, from the fastest slower code run so far."""
        known = [c for c in self.highs if c <= code]
        if not known:
            return vco.FREQ_CEILING
        return min(vco.FREQ_CEILING, CEILING_MARGIN * self.highs[max(known)])

    def sweep(self, code, levels, name, temp=None, vdd=None, filter_like=False):
        return vco.sweep(self.point.header, self.includes, code, levels, vdd or self.point.vdd,
                         self.folder / name, temp=temp, freq_ceiling=self.ceiling(code),
                         filter_like=filter_like)

    def table(self, taps):
        levels = [(taps["vi_lo"], taps["vref"]), (taps["vi_mid"], taps["vref"]),
                  (taps["vi_hi"], taps["vref"])]

        def one(code):
            row = self.sweep(code, levels, f"bank/code{code}")
            self.highs[code] = row[2]["freq"]
            return row

        rows = list(self.pool.map(one, range(CODES)))
        return [np.array([row[k]["freq"] for row in rows]) for k in range(3)]

    def gains(self, code, taps, name):
        mid, vref = taps["vi_mid"], taps["vref"]
        levels = [(mid - KI_SPAN, vref), (mid + KI_SPAN, vref),
                  (mid, vref - KP_SPAN), (mid, vref + KP_SPAN)]
        low_i, high_i, low_p, high_p = self.sweep(code, levels, name)
        ki = (high_i["freq"] - low_i["freq"]) / (high_i["vi"] - low_i["vi"])
        kp = (high_p["freq"] - low_p["freq"]) / (high_p["vp"] - low_p["vp"])
        return ki, kp

    def calibration_slope(self, code, taps, name):
        header, vdd = self.point.header, self.point.vdd
        up, dn = (calibration_point(header, self.includes, code, vdd, leg, self.folder / name / leg)
                  for leg in ("calp_up", "calp_dn"))
        vi = (up["vi"] + dn["vi"]) / 2
        vref = taps["vref"]
        low, high = (self.sweep(code, [(vi, vp)], f"{name}/vp{k}", filter_like=True)[0]
                     for k, vp in enumerate((vref - SLOPE_SPAN, vref + SLOPE_SPAN)))
        slope = (high["freq"] - low["freq"]) / (high["vp"] - low["vp"])
        error = slope_error(up["freq"], dn["freq"], up["vp"], dn["vp"], slope)
        return error, up, dn, slope

    def mid_at(self, extreme, code, shares):
        """Frequency at VI_MID at an extreme, run once for both channels' searches."""
        with self.lock:
            future = self.mids.get((extreme, code))
            owner = future is None
            if owner:
                future = self.mids[(extreme, code)] = Future()
        if owner:
            settings = EXTREMES[extreme]
            vdd = settings["vdd"]
            level = [(shares["vi_mid"] * vdd, shares["vref"] * vdd)]
            try:
                future.set_result(self.sweep(code, level, f"{extreme}/mid{code}",
                                             temp=settings["temp"], vdd=vdd)[0]["freq"])
            except Exception as err:
                future.set_exception(err)
        return future.result()

    def search_at(self, extreme, ndiv, shares):
        """Bank code that the logic's search chooses at a supply and temperature extreme."""
        return search.bank_search(lambda code: self.mid_at(extreme, code, shares), ndiv, FREF)

    def reach_at(self, extreme, code, shares, name):
        settings = EXTREMES[extreme]
        vdd = settings["vdd"]
        # the window ends are a large step apart, so each runs on its own
        low, high = (self.sweep(code, [(shares[key] * vdd, shares["vref"] * vdd)],
                                f"{name}/{key}", temp=settings["temp"], vdd=vdd)[0]["freq"]
                     for key in ("vi_lo", "vi_hi"))
        return low, high

    def extremes(self, ndiv, shares, steps):
        """Reach left both ways for one channel: calibrated at one extreme, run at the other."""
        results = {}
        for calibrated, running in (("cold_low", "hot_high"), ("hot_high", "cold_low")):
            code = self.search_at(calibrated, ndiv, shares)
            low, high = self.reach_at(running, code, shares, f"{running}/reach_n{ndiv}_c{code}")
            results[calibrated] = (code, reach_left(ndiv * FREF, low, high, steps[code]))
        return results

    def run(self):
        point, log = self.point, self.log
        vdd = point.vdd
        taps = cases.filter_figures(point.header, self.includes, vdd, self.folder / "filter")
        shares = {key: taps[key] / vdd for key in ("vi_lo", "vi_mid", "vi_hi", "vref")}
        for key in ("vi_lo", "vi_mid", "vi_hi", "vref"):
            log(f"{key}_v = {taps[key]:.4f}")
        log(f"r_vref_ohm = {taps['r_vref']:.1f}")
        log(f"r_vi_mid_ohm = {taps['r_vi']:.1f}")

        lo, mid, hi = self.table(taps)
        for code in range(CODES):
            for level, table in (("lo", lo), ("mid", mid), ("hi", hi)):
                log(f"code{code}_{level}_ghz = {table[code] / 1e9:.5f}")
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
        gains = {ndiv: self.pool.submit(self.gains, code, taps, f"gains_n{ndiv}")
                 for ndiv, code in channels.items()}
        slopes = {ndiv: self.pool.submit(self.calibration_slope, code, taps, f"slope_n{ndiv}")
                  for ndiv, code in channels.items()}
        reaches = {ndiv: self.pool.submit(self.extremes, ndiv, shares, steps)
                   for ndiv in channels}

        errors = []
        for ndiv, code in channels.items():
            log(f"bank_code_n{ndiv} = {code}")
            ki, kp = gains[ndiv].result()
            log(f"ki_n{ndiv}_mhz_per_v = {ki / 1e6:.2f}")
            log(f"kp_n{ndiv}_mhz_per_v = {kp / 1e6:.2f}")
            error, up, dn, slope = slopes[ndiv].result()
            log(f"cal_vp_step_n{ndiv}_mv = {(up['vp'] - dn['vp']) * 1e3:.2f}")
            log(f"cal_vi_step_n{ndiv}_mv = {(up['vi'] - dn['vi']) * 1e3:.3f}")
            log(f"slope_at_vref_n{ndiv}_mhz_per_v = {slope / 1e6:.2f}")
            log(f"cal_slope_error_n{ndiv}_pct = {error:.2f}")
            errors.append(error)
        log(f"cal_slope_error_pct = {max(errors, key=abs):.2f}")

        left = []
        for ndiv in channels:
            for calibrated, (code, reach) in reaches[ndiv].result().items():
                log(f"reach_left_{calibrated}_n{ndiv}_steps = {reach:.3f}")
                log(f"code_{calibrated}_n{ndiv} = {code}")
                left.append(reach)
            code = reaches[ndiv].result()["cold_low"][0]
            ends = [self.mids.get((extreme, code)) for extreme in ("cold_low", "hot_high")]
            if all(end is not None and end.done() for end in ends):
                drift = (ends[1].result() - ends[0].result()) / steps[code]
                log(f"drift_n{ndiv}_steps = {drift:.3f}")
        log(f"reach_left_steps = {min(left):.3f}")
        self.pool.shutdown()


def run_point(point, log=print, env=os.environ):
    """SUGEL_WORKERS caps the ngspice processes that run at once (default 1)."""
    try:
        workers = int(env.get("SUGEL_WORKERS", WORKERS))
    except ValueError:
        raise BenchError(f"SUGEL_WORKERS is {env['SUGEL_WORKERS']!r}, not a count") from None
    if workers < 1:
        raise BenchError("SUGEL_WORKERS must be at least 1")
    Bench(point, log, workers).run()
