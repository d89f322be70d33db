"""Waveform measurements shared by the benches."""

import math
import re
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors (time, value pairs)."""
    try:
        lines = open(path).read().split("\n")
    except OSError as err:
        raise MeasureError(f"cannot read waveform file {path}: {err}") from err
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: not a number ({err})") from err
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for k, name in enumerate(names):
        waves[name] = data[:, 2 * k + 1]
    return waves


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings: time and value must be equal arrays of two or more points")
    before, after = value[:-1], value[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    k = np.nonzero(hit)[0]
    share = before[k] / (before[k] - after[k])
    return time[k] + share * (time[k + 1] - time[k])


def sample(time, value, at):
    """Linear interpolation of value at the times in at, inside the record only."""
    at = np.atleast_1d(np.asarray(at, float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample: time outside the record")
    return np.interp(at, time, value)


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window_mean: window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (stop - start)


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply."""
    return vdd * window_mean(time, current, start, stop)


@dataclass
class Cycle:
    ref_edge: float
    fdiv_edges: int
    vco_cycles: int
    phase_error: float
    vp_step: float
    vi_step: float
    good: bool
    vp_before: float = float("nan")


def loop_cycles(ref_edges, fdiv_edges, vco_edges, time, vp, vi, ndiv, period, count,
                settle=0.5e-9, lead=50e-12):
    """Judge count reference cycles, starting at the first reference edge given.

    Cycle k is the window of one period centred on reference edge k. It is good when
    exactly one divider edge falls in it, exactly ndiv oscillator cycles lie between
    that divider edge and the one before it, and the integral node moves the way that
    reduces the phase error (a late divider edge, a positive error, needs VI to rise).
    The VI step compares VI averaged over half a period about each end of the window, which
    rejects the divider's ripple on VI. The VP step is taken from just before the earlier of
    the two edges to settle after the later one.
    """
    ref_edges = np.asarray(ref_edges, float)
    fdiv_edges = np.asarray(fdiv_edges, float)
    vco_edges = np.asarray(vco_edges, float)
    if ref_edges.size < count:
        raise MeasureError(f"loop_cycles: {ref_edges.size} reference edges, {count} needed")
    cycles = []
    for ref in ref_edges[:count]:
        lo, hi = ref - period / 2, ref + period / 2
        inside = fdiv_edges[(fdiv_edges >= lo) & (fdiv_edges < hi)]
        earlier = fdiv_edges[fdiv_edges < lo]
        vi_step = float(window_mean(time, vi, hi - period / 4, hi + period / 4)
                        - window_mean(time, vi, lo - period / 4, lo + period / 4))
        if inside.size != 1 or earlier.size == 0:
            cycles.append(Cycle(ref, int(inside.size), 0, float("nan"), float("nan"),
                                vi_step, False))
            continue
        edge, previous = inside[0], earlier[-1]
        between = int(np.count_nonzero((vco_edges > previous) & (vco_edges <= edge)))
        error = edge - ref
        vp_ends = sample(time, vp, [min(ref, edge) - lead, max(ref, edge) + settle])
        right_sign = np.sign(vi_step) == np.sign(error) and error != 0
        good = between == ndiv and bool(right_sign)
        cycles.append(Cycle(ref, 1, between, float(error), float(vp_ends[1] - vp_ends[0]),
                            vi_step, good, float(vp_ends[0])))
    return cycles


def division_counts(fdiv_edges, vco_edges, start, lead, periods):
    """Oscillator cycles in each divider period after start.

    The divider edges after start open the periods. The first lead periods are skipped, and
    up to periods of the rest are counted, fewer when the divider stops. A cycle belongs to
    the period in which its rising edge falls.
    """
    fdiv_edges = np.asarray(fdiv_edges, float)
    vco_edges = np.asarray(vco_edges, float)
    for name, values in (("divider", fdiv_edges), ("oscillator", vco_edges)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasureError(f"division_counts: {name} edges are not a list of times")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"division_counts: {name} edges are not in order")
    if lead < 0 or periods < 1:
        raise MeasureError("division_counts: lead must be 0 or more and periods 1 or more")
    opened = fdiv_edges[fdiv_edges > start][lead:lead + periods + 1]
    if opened.size and (vco_edges.size == 0 or vco_edges[0] > opened[0]
                        or vco_edges[-1] < opened[-1]):
        raise MeasureError("division_counts: oscillator edges do not cover the divider periods")
    return [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b)))
            for a, b in zip(opened[:-1], opened[1:])]


def bad_periods(counts, ndiv, periods):
    """Periods that did not hold exactly ndiv cycles, a missing period counting as bad."""
    if len(counts) > periods:
        raise MeasureError(f"bad_periods: {len(counts)} counts for {periods} periods")
    return sum(count != ndiv for count in counts) + periods - len(counts)


def oscillation(time, value, start, stop):
    """Frequency, amplitude and settling of a zero-mean oscillation over [start, stop].

    freq counts rising zero crossings, drift is the second half's frequency against the
    first half's less one, and steps is the period over the longest simulator step.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("oscillation: window outside the record")
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], value[inside], 0.0)
    if edges.size < 3:
        raise MeasureError(f"oscillation: {edges.size} rising crossings in the window")
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    span = (time >= edges[0]) & (time <= edges[-1])
    longest = float(np.max(np.diff(time[span])))
    amplitude = (float(np.max(value[inside])) - float(np.min(value[inside]))) / 2
    return {"freq": float(freq), "amplitude": amplitude, "drift": float(second / first - 1),
            "steps": 1 / (freq * longest)}


def resonance(freq, reactance):
    """Frequency at which a parallel tank's reactance falls through zero, from a cubic
    through the four points about the one crossing."""
    freq = np.asarray(freq, float)
    reactance = np.asarray(reactance, float)
    if freq.shape != reactance.shape or freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise MeasureError("resonance: frequencies must rise, with a reactance for each")
    if not np.all(np.isfinite(reactance)):
        raise MeasureError("resonance: reactance is not finite")
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if falls.size != 1:
        raise MeasureError(f"resonance: {falls.size} falling zero crossings, one expected")
    k = min(max(falls[0] - 1, 0), freq.size - 4)
    scale = freq[falls[0]]
    fit = np.polyfit(freq[k:k + 4] / scale, reactance[k:k + 4], 3)
    low, high = freq[falls[0]] / scale, freq[falls[0] + 1] / scale
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(fit, middle) > 0:
            low = middle
        else:
            high = middle
    return float((low + high) / 2 * scale)


def compliance(volts, current, centre, rising=True, share=0.9):
    """Output voltage at which a pump's current falls to share of its value at centre,
    searching upwards from centre when rising, downwards otherwise; the end of the
    sweep if it never does."""
    volts = np.asarray(volts, float)
    current = np.asarray(current, float)
    if volts.shape != current.shape or volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError("compliance: voltages must rise, with a current for each")
    if not volts[0] - 1e-6 <= centre <= volts[-1] + 1e-6:
        raise MeasureError("compliance: centre outside the sweep")
    centre = min(max(centre, volts[0]), volts[-1])
    level = share * float(np.interp(centre, volts, current))
    if not level > 0:
        raise MeasureError("compliance: no current at the centre")
    if not rising:
        volts, current, centre = -volts[::-1], current[::-1], -centre
    beyond = np.nonzero((volts > centre) & (current < level))[0]
    if beyond.size == 0:
        edge = volts[-1]
    else:
        k = beyond[0]
        edge = volts[k - 1] + (current[k - 1] - level) / (current[k - 1] - current[k]) * (
            volts[k] - volts[k - 1])
    return float(edge if rising else -edge)


def chain_delay(time, stages):
    """Delay from the first stage to the last rising edge of the last stage, traced back one
    stage at a time to the latest crossing, either way, of the stage before.

    stages is a list of (wave, level), input first. A stage slower than half the period of
    its input is traced to the wrong edge, and nothing in the waves shows it.
    """
    time = np.asarray(time, float)
    if len(stages) < 2:
        raise MeasureError("chain_delay: two or more stages needed")
    last_wave, last_level = stages[-1]
    finals = crossings(time, last_wave, last_level, rising=True)
    if finals.size == 0:
        raise MeasureError("chain_delay: the last stage never rises")
    moment = finals[-1]
    steps = []
    for wave, level in reversed(stages[:-1]):
        edges = np.sort(np.concatenate((crossings(time, wave, level, rising=True),
                                        crossings(time, wave, level, rising=False))))
        before = np.nonzero(edges <= moment)[0]
        if before.size < 2:
            raise MeasureError("chain_delay: an input stage has too few crossings")
        k = before[-1]
        steps.append(float(moment - edges[k]))
        moment = edges[k]
    return float(sum(steps)), steps[::-1]


def ordered_times(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} edges are not a list of times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges are not in order")
    return values


def phase_errors(ref_edges, fdiv_edges, period):
    """Divider edge less reference edge for every reference edge, pairing each with the
    divider edge within half a period of it; nan where there is not exactly one."""
    ref_edges = ordered_times(ref_edges, "reference")
    fdiv_edges = ordered_times(fdiv_edges, "divider")
    if not period > 0:
        raise MeasureError("phase_errors: the period must be positive")
    errors = np.full(ref_edges.size, np.nan)
    for k, ref in enumerate(ref_edges):
        near = fdiv_edges[(fdiv_edges >= ref - period / 2) & (fdiv_edges < ref + period / 2)]
        if near.size == 1:
            errors[k] = near[0] - ref
    return errors


def hold_deviation(times, errors, start, stop):
    """Largest deviation of the phase errors from their mean, and the mean, over the
    reference edges in [start, stop]. Every cycle there must have its divider edge."""
    times = ordered_times(times, "reference")
    errors = np.asarray(errors, float)
    if errors.shape != times.shape:
        raise MeasureError("hold_deviation: one error is needed for each reference edge")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("hold_deviation: window outside the record")
    inside = (times >= start) & (times <= stop)
    chosen = errors[inside]
    if chosen.size < 2:
        raise MeasureError(f"hold_deviation: {chosen.size} reference edges in the window")
    if not np.all(np.isfinite(chosen)):
        raise MeasureError("hold_deviation: a cycle in the window has no single divider edge")
    mean = float(np.mean(chosen))
    return float(np.max(np.abs(chosen - mean))), mean


def rise_time(time, value, low, high):
    """10 to 90 % time of the last rising edge from low to high."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not high > low:
        raise MeasureError("rise_time: high must lie above low")
    tops = crossings(time, value, low + 0.9 * (high - low), rising=True)
    if tops.size == 0:
        raise MeasureError("rise_time: no rising edge reaches 90 %")
    bottoms = crossings(time, value, low + 0.1 * (high - low), rising=True)
    bottoms = bottoms[bottoms <= tops[-1]]
    if bottoms.size == 0:
        raise MeasureError("rise_time: the last rising edge has no 10 % crossing")
    return float(tops[-1] - bottoms[-1])


def pulse_widths(time, up, dn, level, spans):
    """Width of the one UP and the one DN pulse in each span, as (up, dn) pairs."""
    widths = []
    for start, stop in spans:
        pair = []
        for name, wave in (("UP", up), ("DN", dn)):
            rises = crossings(time, wave, level, rising=True)
            falls = crossings(time, wave, level, rising=False)
            rises = rises[(rises >= start) & (rises < stop)]
            falls = falls[(falls >= start) & (falls < stop)]
            if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
                raise MeasureError(f"pulse_widths: {rises.size} rising and {falls.size} falling "
                                   f"{name} edges in {start:.4g}..{stop:.4g} s, one pulse expected")
            pair.append(float(falls[0] - rises[0]))
        widths.append(tuple(pair))
    return widths


def window_charges(time, current, spans, idle=0.0):
    """Charge of current over each span, less idle current over the span's length."""
    return [(window_mean(time, current, start, stop) - idle) * (stop - start)
            for start, stop in spans]


def charge_error_pct(charge, up_width, dn_width, up_current, dn_current):
    """Charge against the static currents times the pulse widths, in percent of the latter."""
    expected = up_current * up_width - dn_current * dn_width
    if not np.isfinite(charge) or not np.isfinite(expected) or expected == 0:
        raise MeasureError("charge_error_pct: no static charge to compare with")
    return 100 * (charge - expected) / abs(expected)


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("largest_magnitude: no values, or one is not finite")
    return float(values[np.argmax(np.abs(values))])


def _sequences(measured, predicted, name):
    measured = np.asarray(measured, float)
    predicted = np.asarray(predicted, float)
    if measured.ndim != 1 or measured.shape != predicted.shape or measured.size == 0:
        raise MeasureError(f"{name}: needs two sequences of one equal, non-zero length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError(f"{name}: a value is not finite")
    return measured, predicted


def response_difference_pct(measured, predicted, step):
    """Largest difference between two phase-error sequences, in percent of the step."""
    measured, predicted = _sequences(measured, predicted, "response_difference_pct")
    if not step > 0:
        raise MeasureError("response_difference_pct: the step must be positive")
    return float(np.max(np.abs(measured - predicted)) / step * 100)


def gain_error_pct(measured, predicted):
    """Least-squares gain of measured against predicted, less one, in percent."""
    measured, predicted = _sequences(measured, predicted, "gain_error_pct")
    energy = float(np.sum(predicted * predicted))
    if energy <= 0:
        raise MeasureError("gain_error_pct: the prediction is zero")
    return float(np.sum(measured * predicted) / energy - 1) * 100


def charge_fit(charges, expected):
    """Gain and offset of the line through measured against expected charge (least squares)."""
    charges = np.asarray(charges, float)
    expected = np.asarray(expected, float)
    if charges.shape != expected.shape or charges.size < 2 or np.ptp(expected) == 0:
        raise MeasureError("charge_fit: two or more distinct expected charges needed")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(expected))):
        raise MeasureError("charge_fit: a charge is not finite")
    gain, offset = np.polyfit(expected, charges, 1)
    return float(gain), float(offset)


def settle_time(time, value, share=0.9, tail=0.25, max_drift=0.02):
    """When a growing oscillation has settled, and its final amplitude.

    The amplitude of each cycle is the peak of value between rising zero crossings. The final
    amplitude is the mean over the last tail of the cycles, which must agree within max_drift
    between their two halves. The oscillation has settled from the first cycle after which
    every amplitude is at least share of the final one.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("settle_time: record holds a value that is not a number")
    edges = crossings(time, value, 0.0, rising=True)
    if edges.size < 17:
        raise MeasureError(f"settle_time: only {edges.size} cycles")
    starts = np.searchsorted(time, edges)
    peaks = np.array([value[a:b].max() for a, b in zip(starts[:-1], starts[1:])])
    last = peaks[-max(8, int(peaks.size * tail)):]
    half = last.size // 2
    early, late = last[:half].mean(), last[half:].mean()
    if abs(late / early - 1) > max_drift:
        raise MeasureError(f"settle_time: amplitude still moving ({late / early - 1:+.1%})")
    final = last.mean()
    low = np.nonzero(peaks < share * final)[0]
    first = low[-1] + 1 if low.size else 0
    return float(edges[first]), float(final)


def loop_settling(time, level, swing, span):
    """Change of a control level's mean and of an oscillation's amplitude (as a share) from
    the second-last span of a record to the last."""
    time = np.asarray(time, float)
    end = time[-1]
    if end - time[0] < 2 * span:
        raise MeasureError("loop_settling: record shorter than two spans")
    last = (time >= end - span)
    before = (time >= end - 2 * span) & ~last
    if min(np.count_nonzero(last), np.count_nonzero(before)) < 10:
        raise MeasureError("loop_settling: too few points in a span")
    level = np.asarray(level, float)
    swing = np.asarray(swing, float)

    def amplitude(inside):
        return (swing[inside].max() - swing[inside].min()) / 2

    if amplitude(before) <= 0:
        raise MeasureError("loop_settling: no oscillation")
    return (float(level[last].mean() - level[before].mean()),
            float(amplitude(last) / amplitude(before) - 1))


def peak_amplitude(time, value, start, stop):
    """Half the peak-to-peak value over [start, stop]."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("peak_amplitude: window outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("peak_amplitude: fewer than two points in the window")
    return (float(np.max(value[inside])) - float(np.min(value[inside]))) / 2


def change_counts(fdiv_edges, vco_edges, switch, guard):
    """Oscillator cycles in the divider period before a channel change and in the one after.

    The first divider edge opens the period before and must come at least guard ahead of the
    switch. The first edge at least guard after the switch opens the period after. A cycle
    belongs to the period in which its rising edge falls, and a period that never closes is
    None.
    """
    fdiv_edges = np.asarray(fdiv_edges, float)
    vco_edges = np.asarray(vco_edges, float)
    for name, values in (("divider", fdiv_edges), ("oscillator", vco_edges)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasureError(f"change_counts: {name} edges are not a list of times")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"change_counts: {name} edges are not in order")
    if not guard > 0:
        raise MeasureError("change_counts: guard must be positive")

    def count(opened):
        if opened.size < 2:
            return None
        start, stop = opened[0], opened[1]
        if vco_edges.size == 0 or vco_edges[0] > start or vco_edges[-1] < stop:
            raise MeasureError("change_counts: oscillator edges do not cover the divider period")
        return int(np.count_nonzero((vco_edges > start) & (vco_edges <= stop)))

    before = fdiv_edges if fdiv_edges.size and fdiv_edges[0] <= switch - guard else fdiv_edges[:0]
    return count(before), count(fdiv_edges[fdiv_edges >= switch + guard])


# in-lock measurements

def _record(time, value, name):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError(f"{name}: time and value must be equal arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not rise")
    return time, value


def period_charge(time, current, windows):
    """Mean charge of current over the windows (one reference period each)."""
    time, current = _record(time, current, "period_charge")
    if not windows:
        raise MeasureError("period_charge: no window")
    return float(np.mean([window_mean(time, current, start, stop) * (stop - start)
                          for start, stop in windows]))


def fundamental(time, value, start, period, count):
    """Complex amplitude at 1/period of value over count whole periods from start, so that
    value holds abs(c) * cos(2 pi t / period + angle(c)).

    A drift is taken out first, the line through the first and last period's means, which
    leaves a periodic waveform as it is.
    """
    time, value = _record(time, value, "fundamental")
    if not (period > 0 and count >= 2 and int(count) == count):
        raise MeasureError("fundamental: needs a positive period and two or more periods")
    stop = start + count * period
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError("fundamental: periods outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    first = window_mean(time, value, start, start + period)
    last = window_mean(time, value, stop - period, stop)
    v = v - (last - first) * (t - start - period / 2) / ((count - 1) * period)
    phase = np.exp(-2j * np.pi * (t - start) / period)
    return complex(2 * np.trapezoid(v * phase, t) / (stop - start))


def zero_crossing(x, y, extrapolate=False):
    """x where y, linear between points sorted by x, crosses zero; with extrapolate, the line
    through the two points nearest zero when no pair brackets it."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("zero_crossing: needs two or more points with a value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("zero_crossing: a point is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("zero_crossing: x must rise")
    hit = np.nonzero(y == 0)[0]
    if hit.size:
        return float(x[hit[0]])
    pairs = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if pairs.size:
        k = pairs[0]
    elif extrapolate:
        k = int(np.argmin(np.abs(y[:-1]) + np.abs(y[1:])))
    else:
        raise MeasureError("zero_crossing: no pair of points brackets zero")
    if y[k + 1] == y[k]:
        raise MeasureError("zero_crossing: flat line")
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def sideband_dbc(deviation, modulation):
    """Narrowband FM: one sideband against the carrier for a frequency deviation of complex
    amplitude deviation at modulation (both Hz)."""
    if not (modulation > 0 and np.isfinite(abs(deviation))):
        raise MeasureError("sideband_dbc: needs a finite deviation and a positive frequency")
    if deviation == 0:
        raise MeasureError("sideband_dbc: no deviation")
    return float(20 * np.log10(abs(deviation) / (2 * modulation)))


def charge_offset(charges, current):
    """Mean charge a cycle over a pump current, as a time: positive for net UP charge."""
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges)):
        raise MeasureError("charge_offset: no charges, or one is not finite")
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"charge_offset: pump current {current} is not positive")
    return float(np.mean(charges) / current)


def worst_of(values):
    """Name and value of the entry of largest magnitude, with its sign."""
    names = list(values)
    if not names:
        raise MeasureError("worst_of: no values")
    worst = largest_magnitude([values[name] for name in names])
    return names[[values[name] for name in names].index(worst)], worst


def period_charges(time, current, start, period, count):
    """Charge of current over count whole periods from start, each period's ends moved to the
    nearest sample. Summing the simulator's own samples by the trapezoid rule keeps the
    point-to-point ringing of trapezoidal integration out of the charge."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise MeasureError("period_charges: time and current must be equal arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("period_charges: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("period_charges: time does not rise")
    if not (period > 0 and count >= 1):
        raise MeasureError("period_charges: period must be positive and count at least 1")
    ends = start + period * np.arange(count + 1)
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise MeasureError("period_charges: periods outside the record")
    marks = [int(np.argmin(np.abs(time - t))) for t in ends]
    return [float(np.trapezoid(current[a:b + 1], time[a:b + 1]))
            for a, b in zip(marks[:-1], marks[1:])]


# phase noise

def kick_shifts(rising, kicks, settle, order=1, guard=0.0):
    """Lasting time shift of the rising crossings at each kick, and the kick's phase in the
    cycle (0 to 1 after the rising crossing before it).

    The crossings between two kicks, from settle after the earlier one to guard before the
    later one, are fitted by a polynomial of order in their count, and both neighbouring fits are taken to the
    crossing nearest the kick. A positive shift is a later crossing, so a phase lag.
    """
    rising = np.asarray(rising, float)
    kicks = np.asarray(kicks, float)
    if rising.ndim != 1 or rising.size < 8 or np.any(np.diff(rising) <= 0):
        raise MeasureError("kick_shifts: rising crossings must be eight or more, in order")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick_shifts: kicks must be given in order")
    if kicks[0] <= rising[0] or kicks[-1] >= rising[-1]:
        raise MeasureError("kick_shifts: every kick must lie inside the record")
    index = np.arange(rising.size, dtype=float)
    bounds = np.concatenate(([rising[0] - 1.0], kicks, [rising[-1] + 1.0]))
    fits = []
    for k in range(kicks.size + 1):
        start = bounds[k] + (settle if k > 0 else 0.0)
        inside = (rising > start) & (rising < bounds[k + 1] - guard)
        if np.count_nonzero(inside) < order + 3:
            raise MeasureError(f"kick_shifts: {np.count_nonzero(inside)} crossings between "
                               f"kicks {k} and {k + 1}")
        fits.append(np.polyfit(index[inside], rising[inside], order))
    shifts, phases = [], []
    for k, kick in enumerate(kicks):
        before = np.nonzero(rising < kick)[0][-1]
        if before == 0:
            raise MeasureError("kick_shifts: a kick in the first cycle of the record")
        period = rising[before] - rising[before - 1]
        phases.append((kick - rising[before]) / period)
        near = before + (1 if kick - rising[before] > period / 2 else 0)
        shifts.append(np.polyval(fits[k + 1], near) - np.polyval(fits[k], near))
    return np.array(phases), np.array(shifts)


def periodic_resample(phases, values, count):
    """Values of a periodic function of phase (0 to 1) at count equal steps from 0, by linear
    interpolation between the given points, across the cycle's end too."""
    phases = np.asarray(phases, float) % 1.0
    values = np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 3:
        raise MeasureError("periodic_resample: three or more points, one value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("periodic_resample: two points at the same phase")
    grid = np.arange(count) / count
    return np.interp(grid, phases, values, period=1.0)


def band_integral(freq, density, low, high):
    """Integral of a density over [low, high] on a rising grid that covers it, with the
    density taken as a power law between grid points."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("band_integral: frequencies must rise, with a density each")
    if not (freq[0] <= low < high <= freq[-1]) or low <= 0:
        raise MeasureError("band_integral: band outside the grid")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("band_integral: density negative or not finite")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    with np.errstate(divide="ignore"):
        logs = np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-300)))
    s = np.exp(logs)
    total = 0.0
    for k in range(f.size - 1):
        f1, f2, s1, s2 = f[k], f[k + 1], s[k], s[k + 1]
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(freq, phase_density, fout, low, high):
    """Rms jitter (s) of a one-sided phase-noise density (rad^2/Hz) over [low, high]."""
    if not fout > 0:
        raise MeasureError("rms_jitter: the carrier must be positive")
    return math.sqrt(band_integral(freq, phase_density, low, high)) / (2 * math.pi * fout)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOISE_LINE = re.compile(rf"^\s*onoise_total(?:_(.+?))?\s*=\s*({NUMBER})\s*$")
FLICKER_PARTS = ("flicker", "1/f", "1overf")


def noise_contributions(text, tolerance=0.01):
    """Integrated output noise (V^2) of each device's parts, {device: {part: value}}, from
    one summary that ngspice printed after a noise run. A device printed without parts has
    the part "".

    A device's own line is left out where its parts are printed, because the compiled
    device models print it beside them with an unrelated value. The parts must add up to
    the total within tolerance.
    """
    total = None
    values = {}
    for line in text.splitlines():
        m = NOISE_LINE.match(line)
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if name is None:
            if total is not None:
                raise MeasureError("noise_contributions: two summaries in the text")
            total = value
        else:
            values.setdefault(name, []).append(value)
    if total is None or not values:
        raise MeasureError("noise_contributions: no noise summary in the text")
    def prefixes(name):
        return [name[:k] for k in range(len(name)) if name[k] == "_" and name[:k] in values]

    parents = {prefix for name in values for prefix in prefixes(name)}
    devices = {}
    for name, found in values.items():
        if name in parents:
            continue
        parent = max(prefixes(name), key=len, default=None)
        if parent is None:
            devices.setdefault(name, {})[""] = sum(v * v for v in found)
        else:
            part = name[len(parent) + 1:]
            devices.setdefault(parent, {})[part] = sum(v * v for v in found)
    summed = sum(sum(parts.values()) for parts in devices.values())
    if not abs(summed - total ** 2) <= tolerance * total ** 2 + 1e-300:
        raise MeasureError(f"noise_contributions: parts add to {math.sqrt(summed):.4g} V, "
                           f"the total is {total:.4g} V")
    return devices


def split_flicker(parts):
    """White and flicker sums of one device's parts."""
    flicker = sum(v for part, v in parts.items() if any(f in part for f in FLICKER_PARTS))
    return sum(parts.values()) - flicker, flicker


def marked_sections(text, marker):
    """Text after each line 'marker KEY', up to the next such line, by KEY."""
    sections = {}
    key = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(marker + " "):
            key = stripped[len(marker) + 1:].strip()
            if key in sections:
                raise MeasureError(f"marked_sections: {marker} {key} twice")
            sections[key] = []
        elif key is not None:
            sections[key].append(line)
    if not sections:
        raise MeasureError(f"marked_sections: no {marker} lines")
    return {key: "\n".join(lines) for key, lines in sections.items()}


def edge_slope(time, value, level, start, stop):
    """Magnitude of the slope (V/s) at the first crossing of level, either way, in
    [start, stop], from the two points about it."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("edge_slope: time and value must be equal arrays")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasureError("edge_slope: window outside the record")
    above = value[inside] >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise MeasureError(f"edge_slope: no crossing of {level:.4g} V in {start:.4g}..{stop:.4g} s")
    k = inside[change[0]]
    return float(abs(value[k + 1] - value[k]) / (time[k + 1] - time[k]))


def pulse_spans(time, value, level, start, stop):
    """Rising and falling crossing of the one pulse in [start, stop]."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"pulse_spans: {rises.size} rising and {falls.size} falling edges "
                           f"in {start:.4g}..{stop:.4g} s, one pulse expected")
    return float(rises[0]), float(falls[0])


# device stress

def peak_magnitude(values, name="peak_magnitude"):
    """Largest magnitude over a record."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: needs a record of finite values")
    return float(np.max(np.abs(values)))


def terminal_stress(drain, gate, source, bulk):
    """Peak voltages between the terminals of one MOS device over a record: vg is the larger
    of |VGS| and |VGD|, vgb is |VGB|, vds is |VDS| and vj the larger of |VDB| and |VSB|. A
    terminal on ground may be given as the number 0."""
    lengths = {np.size(x) for x in (drain, gate, source, bulk) if np.ndim(x) > 0}
    if len(lengths) != 1:
        raise MeasureError("terminal_stress: terminal records of unequal length, or none")
    size = lengths.pop()
    d, g, s, b = (np.broadcast_to(np.asarray(x, float), (size,))
                  for x in (drain, gate, source, bulk))

    def peak(values):
        return peak_magnitude(values, "terminal_stress")

    return {"vg": max(peak(g - s), peak(g - d)), "vgb": peak(g - b), "vds": peak(d - s),
            "vj": max(peak(d - b), peak(s - b))}


def worst_stress(stresses):
    """Largest of each stress figure over several devices."""
    stresses = list(stresses)
    if not stresses:
        raise MeasureError("worst_stress: no devices")
    keys = set(stresses[0])
    if any(set(s) != keys for s in stresses):
        raise MeasureError("worst_stress: devices with different figures")
    return {key: max(s[key] for s in stresses) for key in stresses[0]}


def power_split(total, parts, tolerance):
    """Share by which the parts' sum misses the total; fails beyond tolerance, so that a
    part left out of the sum shows."""
    parts = np.asarray(list(parts), float)
    if parts.size == 0 or not np.all(np.isfinite(parts)) or not np.isfinite(total):
        raise MeasureError("power_split: needs a finite total and one finite part or more")
    if total <= 0:
        raise MeasureError(f"power_split: total {total} is not positive")
    residual = float((parts.sum() - total) / total)
    if abs(residual) > tolerance:
        raise MeasureError(f"power_split: the parts sum to {residual:+.2%} off the total")
    return residual


def decay_time(time, value, rest, spans):
    """Time constant of value's decay towards rest, one exponential through every span.

    Each span has an amplitude of its own. The log of the distance from rest is fitted,
    weighted by the squared distance so that small tails do not set it.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    moments = np.zeros(2)
    for start, stop in spans:
        inside = (time >= start) & (time <= stop)
        distance = value[inside] - rest
        if distance.size < 3 or not (np.all(distance > 0) or np.all(distance < 0)):
            raise MeasureError(f"decay_time: {start:.4g}..{stop:.4g} s does not stay on one "
                               f"side of rest")
        t, y = time[inside], np.log(np.abs(distance))
        weight = distance ** 2
        t = t - np.average(t, weights=weight)
        y = y - np.average(y, weights=weight)
        moments += [np.sum(weight * t * y), np.sum(weight * t * t)]
    if not spans or moments[1] <= 0:
        raise MeasureError("decay_time: no span to fit")
    slope = moments[0] / moments[1]
    if not slope < 0:
        raise MeasureError("decay_time: value does not decay towards rest")
    return float(-1 / slope)


def charge_over_step(charges, steps):
    """Capacitance that gives steps from charges, least squares on the steps."""
    charges, steps = _sequences(charges, steps, "charge_over_step")
    product = float(np.sum(charges * steps))
    if not product > 0:
        raise MeasureError("charge_over_step: the steps do not follow the charges")
    return float(np.sum(charges * charges)) / product


def zero_width_charge(errors, charges):
    """Charge at zero error of a pump pulse, from a line of its own slope on either side of
    zero through the charges at the errors (least squares). Returns the charge and both
    slopes, late side first."""
    errors, charges = _sequences(errors, charges, "zero_width_charge")
    late, early = np.count_nonzero(errors > 0), np.count_nonzero(errors < 0)
    if late < 2 or early < 2:
        raise MeasureError("zero_width_charge: two or more errors of each sign needed")
    columns = np.column_stack((np.maximum(errors, 0), np.minimum(errors, 0),
                               np.ones(errors.size)))
    (late_slope, early_slope, zero), *_ = np.linalg.lstsq(columns, charges, rcond=None)
    return float(zero), float(late_slope), float(early_slope)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", re.I)


def net_capacitance(cards, nets):
    """Capacitance (F) on each of the nets, summed over every capacitor card that touches the
    net, to ground or to another net, as an extracted netlist gives its wiring."""
    totals = dict.fromkeys(nets, 0.0)
    for card in cards:
        fields = card.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"net_capacitance: capacitor card without a value: {card}")
        m = SPICE_VALUE.fullmatch(fields[3])
        if not m:
            raise MeasureError(f"net_capacitance: unreadable value in {card}")
        value = float(m.group(1)) * SPICE_SCALE[m.group(2).lower()]
        for node in set(fields[1:3]):
            if node in totals:
                totals[node] += value
    return totals
