import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

FREF = 200e6
TREF = 1 / FREF
CLK2 = 2 * TREF
CHANNELS = (31, 32)

# register reset values of sugel_ctrl
REGISTERS = dict(P_TARGET=7319, I_TARGET=3478, REACH_MARGIN=12, WP=17, WI=15, TI=7)

TRIM_OFFSET = 16
CODES = 32
BANDWIDTH_TARGET = 4.0e6
ZERO_TARGET = 0.58e6


class ModelError(ValueError):
    pass


def rounded_ratio(numerator, denominator):
    """round(numerator / denominator) as the logic does it, in integers."""
    return (2 * numerator + denominator) // (2 * denominator)


# linear sampled loop

@dataclass
class Loop:
    """Sampled model of the dual-path loop, one sample a reference edge.

    e[n] is the divider edge minus the reference edge at sample n (s), and x[n] the
    divider edge against its nominal time. A pulse of width e puts the charge Ip*e on CP,
    which returns to VREF through RP, and Ii*e on CI. The proportional charge moves the
    oscillator by KP*Ip*e/CP*exp(-t/tau) with tau = RP*CP, so the oscillator gains
    KP*Ip*RP*e*(1 - exp(-t/tau)) cycles; the integral charge steps the frequency by
    KI*Ii*e/CI for good. The divider turns oscillator cycles into time at its edges by
    T/N. With the loop delay d of the PFD and divider (d < T), sample n+j sees what the
    oscillator gained up to jT - d:

        x[n+j] -= e[n] * (a*(1 - gamma*beta**j) + b*(j - delta)),   j >= 1

        a = Ip*RP*KP*T/N        b = Ii*KI*T**2/(CI*N)
        beta = exp(-T/tau)      gamma = exp(d/tau)      delta = d/T

    KP and KI are in Hz/V. Summed over j, the open loop from e to -x is

        L(z) = a/(z - 1) + b*z/(z - 1)**2 - a*gamma*beta/(z - beta) - b*delta/(z - 1)

    When VP's decay after a pulse is measured apart from RP and CP, tau is that decay and
    the proportional charge integrates to Ip*e*tau/CP, so RP is replaced by tau/CP in a.
    A pump's charge at zero width (Qp, Qi) acts as a constant error Qp/Ip or Qi/Ii on its
    own path, which the loop answers from the first pulse on.

    With CP and d at zero it is the core form k*(z - alpha)/(z - 1)**2 with k = a + b and
    alpha = a/(a + b). The core closed loop has a pole at z = -1 where
    k*(1 + alpha) = 2a + b = 4. Near z = exp(sT) = 1 + sT the core form is the s-domain
    L(s) = wc*(s + wz)/s**2 with wc = Ip*RP*KP/N and wz = Ii*KI/(CI*Ip*RP*KP), and the
    ripple pole and the delay carry over as 1/(1 + s*tau) on the proportional term and
    exp(-s*d) on the whole.
    """

    ip: float
    rp: float
    cp: float
    kp: float
    ii: float
    ki: float
    ci: float
    ndiv: int
    delay: float = 0.0
    tref: float = TREF
    decay: float = None
    qp_zero: float = 0.0
    qi_zero: float = 0.0

    def __post_init__(self):
        for name in ("ip", "rp", "kp", "ii", "ki", "ci", "ndiv", "tref"):
            value = getattr(self, name)
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"loop parameter {name} = {value} must be positive")
        if self.cp < 0 or not 0 <= self.delay < self.tref:
            raise ModelError(f"cp = {self.cp} and delay = {self.delay} out of range")
        if self.decay is not None and not (self.decay > 0 and self.cp > 0):
            raise ModelError(f"a decay of {self.decay} needs a positive decay and CP")
        if not (math.isfinite(self.qp_zero) and math.isfinite(self.qi_zero)):
            raise ModelError("charges at zero width must be finite")

    @classmethod
    def from_gains(cls, k, alpha, tref=TREF, cp=0.0, delay=0.0):
        """Core parameters k and alpha with RP, KP, KI and N at one."""
        a, b = k * alpha, k * (1 - alpha)
        return cls(ip=a / tref, rp=1.0, cp=cp, kp=1.0, ii=b / tref**2, ki=1.0, ci=1.0,
                   ndiv=1, delay=delay, tref=tref)

    @property
    def rpulse(self):
        """The resistance that turns a proportional charge into VP's integral, tau/CP."""
        return self.rp if self.decay is None else self.decay / self.cp

    @property
    def a(self):
        return self.ip * self.rpulse * self.kp * self.tref / self.ndiv

    @property
    def b(self):
        return self.ii * self.ki * self.tref**2 / (self.ci * self.ndiv)

    @property
    def k(self):
        return self.a + self.b

    @property
    def alpha(self):
        return self.a / (self.a + self.b)

    @property
    def tau(self):
        return self.rp * self.cp if self.decay is None else self.decay

    @property
    def beta(self):
        return math.exp(-self.tref / self.tau) if self.tau > 0 else 0.0

    @property
    def wc(self):
        return self.ip * self.rpulse * self.kp / self.ndiv

    @property
    def wz(self):
        return self.ii * self.ki / (self.ci * self.ip * self.rpulse * self.kp)

    @property
    def fc(self):
        return self.wc / (2 * math.pi)

    @property
    def fz(self):
        return self.wz / (2 * math.pi)

    @property
    def fp(self):
        return math.inf if self.tau == 0 else 1 / (2 * math.pi * self.tau)

    def polynomials(self, core=False):
        """Numerator and denominator of L(z), highest power first."""
        a, b = self.a, self.b
        if core:
            return np.array([a + b, -a]), np.array([1.0, -2.0, 1.0])
        proportional, integral = self.path_polynomials()
        one = np.array([1.0, -1.0])
        return (np.polyadd(proportional, integral),
                np.polymul(np.polymul(one, one), [1.0, -self.beta]))

    def open_loop(self, f, core=False):
        z = np.exp(2j * np.pi * np.asarray(f, float) * self.tref)
        numerator, denominator = self.polynomials(core)
        return np.polyval(numerator, z) / np.polyval(denominator, z)

    def closed_loop(self, f, core=False):
        gain = self.open_loop(f, core)
        return gain / (1 + gain)

    def poles(self, core=False):
        numerator, denominator = self.polynomials(core)
        return np.roots(np.polyadd(denominator, numerator))

    def stable(self, core=False):
        return bool(np.max(np.abs(self.poles(core))) < 1)

    def bandwidth(self, core=False):
        """-3 dB frequency of the reference-to-output phase transfer (Hz)."""
        return _falls_below(lambda f: np.abs(self.closed_loop(f, core)), 1 / math.sqrt(2),
                            self.tref, "closed loop")

    def crossover(self, core=False):
        return _falls_below(lambda f: np.abs(self.open_loop(f, core)), 1.0, self.tref,
                            "open loop")

    def phase_margin(self, core=False):
        """Degrees, from the unwrapped phase of L at its unity-gain frequency."""
        fc = self.crossover(core)
        grid = np.concatenate((np.geomspace(fc * 1e-3, fc, 400), [fc]))
        phase = np.unwrap(np.angle(self.open_loop(grid, core)))
        if phase[0] > 0:
            phase -= 2 * np.pi
        return 180 + math.degrees(phase[-1])

    def path_polynomials(self):
        """Numerators of the proportional and integral parts of L(z) over its denominator."""
        beta = self.beta
        tail = math.exp(-(self.tref - self.delay) / self.tau) if self.tau > 0 else 0.0
        delta = self.delay / self.tref
        one = np.array([1.0, -1.0])
        pole = np.array([1.0, -beta])
        proportional = self.a * np.polymul(one, pole) - self.a * tail * np.polymul(one, one)
        integral = self.b * np.polymul([1.0, 0.0], pole) - self.b * delta * np.polymul(one, pole)
        return proportional, integral

    def zero_width_response(self, cycles):
        """Phase error e[n] from the pumps' charges at zero width, which start with the
        first pulse at n = 0; it ends at -Qi/Ii."""
        if not self.stable():
            raise ModelError("closed loop is unstable")
        numerator, denominator = self.polynomials()
        proportional, integral = self.path_polynomials()
        drive = -(self.qp_zero / self.ip * proportional + self.qi_zero / self.ii * integral)
        return filter_sequence(drive, np.polyadd(denominator, numerator), np.ones(int(cycles)))

    def step_response(self, cycles, core=False):
        """Phase error e[n] after a unit step of the reference phase at n = 0."""
        if not self.stable(core):
            raise ModelError("closed loop is unstable")
        numerator, denominator = self.polynomials(core)
        return filter_sequence(denominator, np.polyadd(denominator, numerator),
                               np.ones(int(cycles)))

    # noise transfers to the output phase

    def path_loops(self, f):
        """Proportional and integral parts of L(z), which sum to it."""
        z = np.exp(2j * np.pi * np.asarray(f, float) * self.tref)
        tail = math.exp(-(self.tref - self.delay) / self.tau) if self.tau > 0 else 0.0
        delta = self.delay / self.tref
        proportional = self.a / (z - 1) - self.a * tail / (z - self.beta)
        integral = self.b * z / (z - 1) ** 2 - self.b * delta / (z - 1)
        return proportional, integral

    def noise_gains(self, f):
        """Squared transfers from each kind of source to the output phase (rad^2/Hz per
        unit^2/Hz), all from the sampled open loop G = L(z).

        oscillator   phase noise of the free-running oscillator, high-passed by 1/(1+G)
        edge         timing noise at the PFD (s^2/Hz), (2 pi fout)^2 |G/(1+G)|^2, which is
                     N*G/(1+G) on the reference phase
        proportional current noise into VP (A^2/Hz): a pulse of width e carries Ip*e, so a
                     current i is an error i*T/Ip through the proportional part Gp alone
        integral     current noise into VI (A^2/Hz), i*T/Ii through the integral part Gi
        vp           voltage noise on VP (V^2/Hz), 2 pi KP/(j omega) through 1/(1+G)
        """
        f = np.asarray(f, float)
        gain = self.open_loop(f)
        proportional, integral = self.path_loops(f)
        fout = self.ndiv / self.tref
        rest = 1 / (1 + gain)
        return {
            "oscillator": np.abs(rest) ** 2,
            "edge": (2 * np.pi * fout) ** 2 * np.abs(gain * rest) ** 2,
            "proportional": (2 * np.pi * fout * self.tref / self.ip) ** 2
            * np.abs(proportional * rest) ** 2,
            "integral": (2 * np.pi * fout * self.tref / self.ii) ** 2
            * np.abs(integral * rest) ** 2,
            "vp": (self.kp / f) ** 2 * np.abs(rest) ** 2,
        }

    # s-domain counterpart

    def open_loop_s(self, f, core=False):
        s = 2j * np.pi * np.asarray(f, float)
        tau = 0.0 if core else self.tau
        delay = 0.0 if core else self.delay
        return self.wc * (1 / (1 + s * tau) + self.wz / s) / s * np.exp(-s * delay)

    def closed_loop_s(self, f, core=False):
        gain = self.open_loop_s(f, core)
        return gain / (1 + gain)

    def bandwidth_s(self, core=False):
        return _falls_below(lambda f: np.abs(self.closed_loop_s(f, core)), 1 / math.sqrt(2),
                            self.tref, "s-domain closed loop")

    def step_response_s(self, times, core=False):
        """Phase error after a unit reference step, without the delay, by residues."""
        wc, wz = self.wc, self.wz
        tau = 0.0 if core else self.tau
        # E(s)/s = s*(1 + s*tau) / (tau*s^3 + s^2 + wc*(1 + wz*tau)*s + wc*wz)
        numerator = np.array([tau, 1.0, 0.0])
        denominator = np.array([tau, 1.0, wc * (1 + wz * tau), wc * wz])
        if tau == 0:
            numerator, denominator = numerator[1:], denominator[1:]
        roots = np.roots(denominator)
        slope = np.polyder(denominator)
        times = np.asarray(times, float)
        response = np.zeros(times.shape, complex)
        for root in roots:
            response += np.polyval(numerator, root) / np.polyval(slope, root) * np.exp(root * times)
        return response.real


def _falls_below(magnitude, level, tref, what):
    grid = np.geomspace(1e-5 / tref, 0.5 / tref, 3000)
    values = magnitude(grid) - level
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"{what}: no crossing of {level:.3f} below half the reference")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if magnitude(np.array([middle]))[0] - level < 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def filter_sequence(numerator, denominator, x):
    """y = N(z)/D(z) x, both polynomials in z of the same degree, highest power first."""
    numerator = np.asarray(numerator, float)
    denominator = np.asarray(denominator, float)
    if len(numerator) < len(denominator):
        numerator = np.concatenate((np.zeros(len(denominator) - len(numerator)), numerator))
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    order = len(denominator) - 1
    y = np.zeros(len(x))
    for n in range(len(x)):
        total = sum(numerator[j] * x[n - j] for j in range(order + 1) if n - j >= 0)
        total -= sum(denominator[j] * y[n - j] for j in range(1, order + 1) if n - j >= 0)
        y[n] = total
    return y


def pulse_step(before, error, current, cp, tau, delay, lead, settle, zero=0.0):
    """VP step from lead before the earlier of REF and FDIV to settle after the later one.

    VP starts before (volts from rest) and decays with tau. A pulse of current as long as
    the error starts delay after the earlier edge and charges CP, and the pump's charge at
    zero width arrives at the pulse's end. Works on arrays.
    """
    before, error = np.asarray(before, float), np.asarray(error, float)
    width = np.abs(error)
    tail = settle - delay
    pulse = np.sign(error) * current * tau / cp * (np.exp(-tail / tau)
                                                   - np.exp(-(tail + width) / tau))
    kick = zero / cp * np.exp(-tail / tau)
    return before * np.expm1(-(width + lead + settle) / tau) + pulse + kick


# oscillator table

class Curve:
    """Monotone piecewise-cubic interpolation (Fritsch-Carlson), straight beyond the ends."""

    def __init__(self, x, y):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ModelError("a curve needs two or more (x, y) points")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
            raise ModelError("curve points must have distinct x and finite y")
        h = np.diff(x)
        secant = np.diff(y) / h
        slope = np.empty_like(x)
        if x.size == 2:
            slope[:] = secant[0]
        else:
            slope[0] = ((2 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1])
            slope[-1] = ((2 * h[-1] + h[-2]) * secant[-1] - h[-1] * secant[-2]) / (h[-1] + h[-2])
            for end, near in ((0, 0), (-1, -1)):
                if np.sign(slope[end]) != np.sign(secant[near]):
                    slope[end] = 0.0
            inner = secant[:-1] * secant[1:] > 0
            w1 = 2 * h[1:] + h[:-1]
            w2 = h[1:] + 2 * h[:-1]
            with np.errstate(divide="ignore", invalid="ignore"):
                harmonic = (w1 + w2) / (w1 / secant[:-1] + w2 / secant[1:])
            slope[1:-1] = np.where(inner, harmonic, 0.0)
        self.x, self.y, self.d = x, y, slope
        self.knots, self.values, self.slopes = x.tolist(), y.tolist(), slope.tolist()

    def __call__(self, v):
        v = np.asarray(v, float)
        x, y, d = self.x, self.y, self.d
        k = np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2)
        h = x[k + 1] - x[k]
        s = (v - x[k]) / h
        inside = (s * s * (3 - 2 * s) * (y[k + 1] - y[k]) + y[k]
                  + h * (s * (1 - s) ** 2 * d[k] - s * s * (1 - s) * d[k + 1]))
        below = y[0] + d[0] * (v - x[0])
        above = y[-1] + d[-1] * (v - x[-1])
        return np.where(v < x[0], below, np.where(v > x[-1], above, inside))

    def slope(self, v, step=1e-4):
        return (self(v + step) - self(v - step)) / (2 * step)

    def taylor(self, v):
        """Value, slope and curvature at one point."""
        x, y, d = self.x, self.y, self.d
        if v <= x[0]:
            return float(y[0] + d[0] * (v - x[0])), float(d[0]), 0.0
        if v >= x[-1]:
            return float(y[-1] + d[-1] * (v - x[-1])), float(d[-1]), 0.0
        k = min(bisect.bisect_right(self.knots, v) - 1, len(self.knots) - 2)
        h = self.knots[k + 1] - self.knots[k]
        s = (v - self.knots[k]) / h
        y0, y1, d0, d1 = self.values[k], self.values[k + 1], self.slopes[k], self.slopes[k + 1]
        delta = (y1 - y0) / h
        value = y0 + h * s * (d0 + s * (3 * delta - 2 * d0 - d1 + s * (d0 + d1 - 2 * delta)))
        slope = d0 + s * (2 * (3 * delta - 2 * d0 - d1) + 3 * s * (d0 + d1 - 2 * delta))
        curvature = (2 * (3 * delta - 2 * d0 - d1) + 6 * s * (d0 + d1 - 2 * delta)) / h
        return value, slope, curvature


class Oscillator:
    """f = F_bank(VI) + G_bank(VP), with G_bank(VREF) = 0."""

    def __init__(self, vi_curves, vp_curves, vref):
        if len(vi_curves) != CODES or len(vp_curves) != CODES:
            raise ModelError(f"an oscillator needs curves for all {CODES} bank codes")
        self.vi_curves = list(vi_curves)
        self.vp_curves = list(vp_curves)
        self.vref = vref

    @classmethod
    def from_case(cls, case):
        if isinstance(case.get("oscillator"), Oscillator):
            return case["oscillator"]
        vref = case["vref"]
        vi = [case["vi_lo"], case["vi_mid"], case["vi_hi"]]
        table = np.array([case["bank_f_lo"], case["bank_f_mid"], case["bank_f_hi"]], float).T
        if table.shape != (CODES, 3):
            raise ModelError(f"bank tables need {CODES} frequencies each")
        kp = np.broadcast_to(np.asarray(case["kp"], float), (CODES,))
        span = 0.2
        return cls([Curve(vi, row) for row in table],
                   [Curve([vref - span, vref + span], [-span * k, span * k]) for k in kp], vref)

    def frequency(self, bank, vi, vp):
        return self.vi_curves[bank](vi) + self.vp_curves[bank](vp)

    def lock_vi(self, bank, target, low, high):
        """VI at which the code reaches target with VP at VREF, by bisection in [low, high];
        None when the target lies outside."""
        curve = self.vi_curves[bank]
        f_low, f_high = float(curve(low)) - target, float(curve(high)) - target
        if f_low * f_high > 0:
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if (float(curve(middle)) - target) * f_low > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# nonlinear cycle-by-cycle form

CONTROLS = dict(BANK=0, PTRIM=0, ITRIM=0, NSEL=0, PFD_EN=0, PUMP_EN=0, VI_SEL=0,
                CALP_UP=0, CALP_DN=0, CALI_UP=0, REF_ON=True)
STEP_VOLTS = 0.02
CASE_KEYS = ("vref", "vi_lo", "vi_mid", "vi_hi", "ip_unit", "ii_unit", "calp_up", "calp_dn",
             "cali_up", "vi_leak", "rp", "r_vref", "cp", "ci", "vp_min", "vp_max", "vi_min",
             "vi_max", "delay")


class _Node:
    """VP or VI over one step: v(t) = v0 + slope*t + gap*(exp(-t/tau) - 1), from
    C dv/dt = current - (v - rest)/r, or a ramp when there is no r. A node at its
    compliance and pushed outwards holds there."""

    def __init__(self, v0, current, capacitance, resistance, rest, low, high):
        self.low, self.high = low, high
        self.v0 = v0 = min(max(v0, low), high)
        if resistance is None:
            self.slope, self.gap, self.tau = current / capacitance, 0.0, math.inf
            outwards = self.slope
        else:
            target = rest + current * resistance
            self.slope, self.gap, self.tau = 0.0, v0 - target, resistance * capacitance
            outwards = -self.gap
        if (v0 >= high - 1e-9 and outwards > 0) or (v0 <= low + 1e-9 and outwards < 0):
            self.slope, self.gap = 0.0, 0.0

    def __call__(self, t):
        value = self.v0 + self.slope * t
        if self.gap:
            value += self.gap * math.expm1(-t / self.tau)
        return min(max(value, self.low), self.high)

    def step_limit(self, volts):
        """Time to the compliance or to a change of volts, whichever comes first."""
        if self.slope:
            limit = self.high if self.slope > 0 else self.low
            return min((limit - self.v0) / self.slope, volts / abs(self.slope))
        if not self.gap:
            return math.inf
        target = self.v0 - self.gap
        times = []
        for limit in (self.low, self.high):
            if (target - limit) * (self.v0 - limit) < 0:
                times.append(self.tau * math.log(self.gap / (limit - target)))
        if abs(self.gap) > volts:
            times.append(-self.tau * math.log1p(-volts / abs(self.gap)))
        return min(times, default=math.inf)

    def moments(self, u, expm1):
        """Integrals over [0, u] of w = v - v0 and of w**2."""
        first = self.slope * u * u / 2
        second = self.slope**2 * u**3 / 3
        if self.gap:
            tau, gap = self.tau, self.gap
            decay = -expm1(-u / tau)
            first += gap * (tau * decay - u)
            second += gap * gap * (-tau / 2 * expm1(-2 * u / tau) - 2 * tau * decay + u)
        return first, second

    def offset(self, u, expm1):
        w = self.slope * u
        if self.gap:
            w += self.gap * expm1(-u / self.tau)
        return w


class _Step:
    """Divider phase over one step, from a second-order expansion of F(VI) and G(VP)
    about the step's start."""

    def __init__(self, plant, vp_node, vi_node):
        bank = plant.controls["BANK"]
        self.rate = 0.0 if plant.divider_stall else 1 / plant.ndiv
        f_vi = plant.oscillator.vi_curves[bank].taylor(vi_node.v0)
        f_vp = plant.oscillator.vp_curves[bank].taylor(vp_node.v0)
        self.f0 = f_vi[0] + f_vp[0] + plant.offset_hz
        self.terms = [(vi_node, f_vi[1], f_vi[2]), (vp_node, f_vp[1], f_vp[2])]

    def phase(self, u):
        expm1 = np.expm1 if isinstance(u, np.ndarray) else math.expm1
        total = self.f0 * u
        for node, slope, curvature in self.terms:
            first, second = node.moments(u, expm1)
            total = total + slope * first + curvature / 2 * second
        return self.rate * total

    def frequency(self, u):
        expm1 = np.expm1 if isinstance(u, np.ndarray) else math.expm1
        total = self.f0
        for node, slope, curvature in self.terms:
            w = node.offset(u, expm1)
            total = total + slope * w + curvature / 2 * w * w
        return total

    def solve(self, targets, guess):
        """Times at which the phase reaches targets, by Newton from guess."""
        for _ in range(6):
            change = (self.phase(guess) - targets) / (self.rate * self.frequency(guess))
            guess = guess - change
            if np.max(np.abs(change)) < 1e-17:
                break
        return guess


class Plant:
    """The loop around the oscillator table of a plant case, one event at a time.

    Controls take effect from plant.t. VP returns to VREF through RP with CP across it;
    a calibration leg's steady current also moves VREF by its ladder resistance, the pump
    pulses do not. VI follows the selected tap through the tap resistance, taken as that
    of VREF, or integrates its current on CI when released. Both nodes stop at the
    pumps' compliance. The tristate PFD pairs REF and FDIV edges, and the pumps follow it
    after the loop delay. NSEL takes effect at the next FDIV edge, as the divider retimes it.

    A case may give VP's response to a pump pulse apart from RP and CP: cp_pulse, the
    capacitance that a pulse's charge sees, and vp_decay, VP's time constant after it.
    VP then sits on vp_decay/RP and a pulse's current is scaled to give the step of
    cp_pulse. The pumps' charges at zero width (qp_zero, qi_zero) arrive as each pair of
    edges ends its pulse.
    """

    def __init__(self, case, seed=1):
        missing = [key for key in CASE_KEYS if key not in case]
        if missing:
            raise ModelError("plant case lacks " + ", ".join(missing))
        self.case = case
        self.oscillator = Oscillator.from_case(case)
        self.fref = case.get("fref", FREF)
        self.tref = 1 / self.fref
        self.ip_codes = np.asarray(case.get("ip_codes", (TRIM_OFFSET + np.arange(CODES))
                                            * case["ip_unit"]), float)
        self.ii_codes = np.asarray(case.get("ii_codes", (TRIM_OFFSET + np.arange(CODES))
                                            * case["ii_unit"]), float)
        self.vp_capacitance = case.get("vp_decay", case["rp"] * case["cp"]) / case["rp"]
        self.pulse_share = self.vp_capacitance / case.get("cp_pulse", case["cp"])
        self.zero_charges = (case.get("qp_zero", 0.0), case.get("qi_zero", 0.0))
        self.controls = dict(CONTROLS)
        rng = np.random.default_rng(seed)
        self.t = 0.0
        self.vp = case["vref"]
        self.vi = case["vi_mid"]
        self.fdiv_phase = float(rng.uniform(0.0, 1.0))
        self.ref_phase = 0.0
        self.ndiv = 31
        self.next_ndiv = None
        self.pfd = 0
        self.pump = 0
        self.schedule = []
        self.offset_hz = 0.0
        self.divider_stall = False
        self.error_origin = 0.0

    # interface

    @property
    def phase_error(self):
        """REF minus FDIV phase in seconds since the PFD was last enabled; slips add periods."""
        return (self.ref_phase - self.fdiv_phase - self.error_origin) * self.tref

    def apply(self, **controls):
        for name, value in controls.items():
            if name not in CONTROLS:
                raise ModelError(f"unknown control {name}")
            if name == "REF_ON":
                value = bool(value)
            else:
                value = int(value)
                high = {"BANK": 31, "PTRIM": 31, "ITRIM": 31, "VI_SEL": 3}.get(name, 1)
                if not 0 <= value <= high:
                    raise ModelError(f"{name} = {value} outside 0..{high}")
            if name == "PFD_EN" and value != self.controls["PFD_EN"]:
                self.pfd = 0
                self.pump = 0
                self.schedule = []
                if value:
                    self.error_origin = round(self.ref_phase - self.fdiv_phase)
            if name == "NSEL":
                wanted = 31 + value
                self.next_ndiv = wanted if wanted != self.ndiv else None
            self.controls[name] = value

    def force(self, offset_hz=None, divider_stall=None, vi=None, vp=None):
        if offset_hz is not None:
            self.offset_hz = float(offset_hz)
        if divider_stall is not None:
            self.divider_stall = bool(divider_stall)
        if vi is not None:
            self.vi = float(vi)
        if vp is not None:
            self.vp = float(vp)

    def frequency(self):
        return float(self._frequency(self.vi, self.vp))

    def advance(self, dt):
        if dt < 0:
            raise ModelError("advance needs dt >= 0")
        end = self.t + dt
        edges = []
        while self.t < end:
            stop = end
            ref_time = self._next_ref_time()
            if self.controls["PFD_EN"] and ref_time is not None:
                stop = min(stop, ref_time)
            if self.schedule:
                stop = min(stop, self.schedule[0][0])
            crossed = self._run(stop, cut=bool(self.controls["PFD_EN"])
                                or self.next_ndiv is not None)
            edges += crossed
            for edge in crossed:
                self._fdiv_edge(edge)
            if not crossed or self.t >= stop:
                if ref_time is not None and self.t >= ref_time and self.controls["PFD_EN"]:
                    self._ref_edge()
                while self.schedule and self.schedule[0][0] <= self.t:
                    _, self.pump, ends = self.schedule.pop(0)
                    if ends:
                        self._zero_width_charge()
        return edges

    # internals

    def _frequency(self, vi, vp):
        bank = self.controls["BANK"]
        return self.oscillator.frequency(bank, vi, vp) + self.offset_hz

    def _next_ref_time(self):
        if not self.controls["REF_ON"]:
            return None
        return self.t + (math.floor(self.ref_phase) + 1 - self.ref_phase) * self.tref

    def _nodes(self):
        case, c = self.case, self.controls
        enabled = bool(c["PUMP_EN"])
        pump = self.pump if enabled and c["PFD_EN"] else 0
        legs = (c["CALP_UP"] * case["calp_up"] - c["CALP_DN"] * case["calp_dn"]) if enabled else 0.0
        proportional = pump * self.ip_codes[c["PTRIM"]] * self.pulse_share + legs
        vp = _Node(self.vp, proportional, self.vp_capacitance, case["rp"],
                   case["vref"] + legs * case["r_vref"], case["vp_min"], case["vp_max"])
        integral = (pump * self.ii_codes[c["ITRIM"]] + c["CALI_UP"] * case["cali_up"]
                    + case["vi_leak"])
        tap = {1: "vi_lo", 2: "vi_mid", 3: "vi_hi"}.get(c["VI_SEL"])
        if tap is None:
            vi = _Node(self.vi, integral, case["ci"], None, None, case["vi_min"], case["vi_max"])
        else:
            vi = _Node(self.vi, integral, case["ci"], case["r_vref"], case[tap],
                       case["vi_min"], case["vi_max"])
        return vp, vi

    def _run(self, stop, cut):
        """Move towards stop with the present drive and return the FDIV edges passed; with
        cut, stop at the first edge."""
        edges = []
        while self.t < stop:
            vp_node, vi_node = self._nodes()
            width = min(stop - self.t, vp_node.step_limit(STEP_VOLTS),
                        vi_node.step_limit(STEP_VOLTS))
            step = _Step(self, vp_node, vi_node)
            total = step.phase(width)
            first = math.floor(self.fdiv_phase) + 1
            last = math.floor(self.fdiv_phase + total)
            if last >= first:
                if cut:
                    target = first - self.fdiv_phase
                    width = float(step.solve(target, target / total * width))
                    self._move(vp_node, vi_node, width)
                    self.fdiv_phase = float(first)
                    return [self.t]
                targets = np.arange(first, last + 1) - self.fdiv_phase
                times = step.solve(targets, targets / total * width)
                edges.extend((self.t + np.clip(times, 0.0, width)).tolist())
            self.fdiv_phase += total
            self._move(vp_node, vi_node, width)
        return edges

    def _move(self, vp_node, vi_node, width):
        self.vp = vp_node(width)
        self.vi = vi_node(width)
        if self.controls["REF_ON"]:
            self.ref_phase += width / self.tref
        self.t += width

    def _fdiv_edge(self, edge):
        if self.next_ndiv is not None:
            self.ndiv, self.next_ndiv = self.next_ndiv, None
        if not self.controls["PFD_EN"]:
            return
        self.pfd = 0 if self.pfd == 1 else -1
        self._schedule(edge)

    def _ref_edge(self):
        self.ref_phase = round(self.ref_phase)
        self.pfd = 0 if self.pfd == -1 else 1
        self._schedule(self.t)

    def _schedule(self, time):
        when = time + self.case["delay"]
        self.schedule = [item for item in self.schedule if item[0] < when]
        self.schedule.append((when, self.pfd, self.pfd == 0))
        if self.case["delay"] == 0:
            self.pump = self.pfd
            self.schedule.pop()
            if self.pfd == 0:
                self._zero_width_charge()

    def _zero_width_charge(self):
        if not self.controls["PUMP_EN"]:
            return
        case = self.case
        qp, qi = self.zero_charges
        self.vp = min(max(self.vp + qp / case.get("cp_pulse", case["cp"]), case["vp_min"]),
                      case["vp_max"])
        self.vi = min(max(self.vi + qi / case["ci"], case["vi_min"]), case["vi_max"])


# the logic's calibration, counted on the plant

@dataclass
class Calibration:
    code: int
    ptrim: int
    itrim: int
    counts: dict
    cal_fail: bool
    trim_sat: bool


def count_window(plant, cycles, settle=0):
    """FDIV edges in a window of cycles reference periods after settle CLK2 periods."""
    if settle:
        plant.advance(settle * CLK2)
    return len(plant.advance(cycles * plant.tref))


def bank_search(plant, registers=REGISTERS):
    """Binary search at W = 2^9, neighbour check at W = 2^11 and reach check; the plant is
    left at the chosen code with VI_SEL at MID."""
    counts = {}
    plant.apply(VI_SEL=2, PFD_EN=0, PUMP_EN=0)
    target = 1 << 9
    code = 0
    for bit in (4, 3, 2, 1, 0):
        trial = code | 1 << bit
        plant.apply(BANK=trial)
        count = count_window(plant, target, 64)
        counts[f"search_{trial}"] = count
        if count >= target or (trial < 16 and 2 * count < target):
            code = trial

    target = 1 << 11
    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]
    distance = {}
    for c in neighbours:
        plant.apply(BANK=c)
        counts[f"neighbour_{c}"] = count_window(plant, target, 64)
        distance[c] = abs(counts[f"neighbour_{c}"] - target)
    best = min(distance.values())
    tied = [c for c in neighbours if distance[c] == best]
    if len(tied) > 1:
        for c in tied:
            plant.apply(BANK=c)
            counts[f"tie_{c}"] = count_window(plant, target, 64)
            distance[c] = abs(counts[f"tie_{c}"] - target)
        best = min(distance[c] for c in tied)
        tied = [c for c in tied if distance[c] == best]
    code = max(tied)

    plant.apply(BANK=code, VI_SEL=1)
    counts["reach_lo"] = count_window(plant, target, 64)
    plant.apply(VI_SEL=3)
    counts["reach_hi"] = count_window(plant, target, 64)
    plant.apply(VI_SEL=2)
    margin = registers["REACH_MARGIN"]
    cal_fail = not counts["reach_lo"] + margin <= target <= counts["reach_hi"] - margin
    return code, counts, cal_fail


def trim_codes(dp, di, registers=REGISTERS):
    """PTRIM and ITRIM from the count differences, with the logic's integer rounding."""
    saturated = False
    codes = []
    for difference, target, shift in (
            (dp, registers["P_TARGET"], registers["WP"] - 17),
            (di, registers["I_TARGET"], registers["WI"] - 15 + registers["TI"] - 7)):
        if difference <= 0:
            codes.append(CODES - 1)
            saturated = True
            continue
        numerator, denominator = target, difference
        if shift >= 0:
            numerator <<= shift
        else:
            denominator <<= -shift
        code = rounded_ratio(numerator, denominator) - TRIM_OFFSET
        if not 0 <= code <= CODES - 1:
            saturated = True
            code = min(max(code, 0), CODES - 1)
        codes.append(code)
    return codes[0], codes[1], saturated


def trim_cal(plant, registers=REGISTERS):
    """Proportional then integral gain calibration at the plant's code, as the logic counts."""
    counts = {}
    plant.apply(PUMP_EN=1, PFD_EN=0, VI_SEL=2, CALP_UP=1, CALP_DN=0, CALI_UP=0)
    counts["p_up"] = count_window(plant, 1 << registers["WP"], 1 << 8)
    plant.apply(CALP_UP=0, CALP_DN=1)
    counts["p_dn"] = count_window(plant, 1 << registers["WP"], 1 << 8)
    plant.apply(CALP_DN=0)

    plant.advance((1 << 8) * CLK2)
    plant.apply(VI_SEL=0)
    counts["i_before"] = count_window(plant, 1 << registers["WI"])
    plant.apply(CALI_UP=1)
    plant.advance((1 << registers["TI"]) * CLK2)
    plant.apply(CALI_UP=0)
    counts["i_after"] = count_window(plant, 1 << registers["WI"], 1 << 6)
    plant.apply(VI_SEL=2)

    counts["dp"] = counts["p_up"] - counts["p_dn"]
    counts["di"] = counts["i_after"] - counts["i_before"]
    ptrim, itrim, saturated = trim_codes(counts["dp"], counts["di"], registers)
    return ptrim, itrim, counts, saturated


def calibrate(plant, ndiv, registers=REGISTERS):
    plant.apply(NSEL=ndiv - 31, PFD_EN=0, PUMP_EN=0, VI_SEL=2, CALP_UP=0, CALP_DN=0, CALI_UP=0)
    plant.advance(4 * plant.tref * ndiv)
    code, counts, cal_fail = bank_search(plant, registers)
    ptrim, itrim, trim_counts, saturated = trim_cal(plant, registers)
    counts.update(trim_counts)
    return Calibration(code, ptrim, itrim, counts, cal_fail, saturated)


# in lock

def settle_in_lock(plant, setting, hold):
    """Start the plant at a setting's lock VI with VP at VREF, enable the PFD and run hold."""
    ndiv, code, ptrim, itrim, vi = setting
    plant.apply(BANK=code, PTRIM=ptrim, ITRIM=itrim, NSEL=ndiv - 31, PUMP_EN=1, VI_SEL=0,
                CALP_UP=0, CALP_DN=0, CALI_UP=0, PFD_EN=0)
    plant.force(vi=vi, vp=plant.case["vref"])
    plant.advance(ndiv * plant.tref * 2)
    plant.apply(PFD_EN=1)
    plant.advance(hold)


# relock

def relock_time(plant, start, new, tolerance=10e-6, span=15e-6, hold=3e-6):
    """Time from a channel change until the frequency over every FDIV period stays within
    tolerance of the new channel. The plant is locked on the start channel first; start and
    new are (ndiv, code, ptrim, itrim, vi) with vi the start's lock VI."""
    settle_in_lock(plant, start, hold)
    plant.advance(CLK2 - plant.t % CLK2)

    ndiv, code, ptrim, itrim, _ = new
    change = plant.t
    plant.apply(BANK=code, PTRIM=ptrim, ITRIM=itrim, NSEL=ndiv - 31)
    edges = np.array(plant.advance(span))
    if edges.size < 3:
        raise ModelError("relock: the divider gave no edges")
    target = ndiv * plant.fref
    periods = np.diff(edges)
    frequency = ndiv / periods
    # the first period after the change may still hold the old modulus
    outside = np.nonzero(np.abs(frequency / target - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = edges[outside[-1] + 1]
    if edges[-1] - last < hold:
        raise ModelError(f"relock: still outside {tolerance * 1e6:.0f} ppm "
                         f"{(last - change) * 1e6:.2f} us after the change")
    return last - change


# static phase error

def static_phase_error(plant, setting, hold=5e-6, span=1e-6):
    """Mean of FDIV edge less REF edge over span, after hold in lock. setting is (ndiv,
    code, ptrim, itrim, vi) with vi the lock VI. Without the pumps' charges at zero width
    only the leakage into VI is left to set it."""
    settle_in_lock(plant, setting, hold)
    edges = np.array(plant.advance(span))
    if edges.size < 2:
        raise ModelError("static phase error: the divider gave no edges")
    errors = edges - np.round(edges / plant.tref) * plant.tref
    if np.ptp(errors) > plant.tref / 4:
        raise ModelError("static phase error: the loop is not in lock")
    return float(np.mean(errors))


# register targets

def fit_targets(loop, calibration, registers=REGISTERS, bandwidth=BANDWIDTH_TARGET,
                zero=ZERO_TARGET):
    """P_TARGET and I_TARGET that would give this loop the bandwidth and the zero, if the
    trims did not round. Ip scales with 16 + PTRIM and Ii with 16 + ITRIM."""
    def scaled(x):
        y = x * zero / loop.fz
        return replace(loop, ip=loop.ip * x, ii=loop.ii * y), y

    low, high = 0.2, 5.0
    if not scaled(low)[0].bandwidth() < bandwidth < scaled(high)[0].bandwidth():
        raise ModelError("fit_targets: the bandwidth is out of the scaling's reach")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if scaled(middle)[0].bandwidth() < bandwidth:
            low = middle
        else:
            high = middle
    x = math.sqrt(low * high)
    y = scaled(x)[1]
    counts = calibration.counts
    p_target = (x * (TRIM_OFFSET + calibration.ptrim) * counts["dp"]
                * 2.0 ** (17 - registers["WP"]))
    i_target = (y * (TRIM_OFFSET + calibration.itrim) * counts["di"]
                * 2.0 ** (15 - registers["WI"] + 7 - registers["TI"]))
    return p_target, i_target


# noise

def edge_density(sigma, tref=TREF):
    """One-sided density (s^2/Hz) of a white timing error of sigma rms an edge, one edge a
    reference period, spread over 0 to half the reference."""
    return 2 * sigma ** 2 * tref


def windowed_density(density, white, duty):
    """Low-frequency density of a noise current that flows a share duty of each reference
    period, such as a pump's in the reset overlap. The part above white is narrowband and is
    scaled by duty^2, as its mean over the window is held; white noise, flat far beyond the
    reference, is scaled by duty, as its folded images add up."""
    density = np.asarray(density, float)
    if not 0 < duty <= 1 or np.any(density < 0) or white < 0:
        raise ModelError("windowed_density: duty in (0, 1], densities not negative")
    white = np.minimum(white, density)
    return duty ** 2 * (density - white) + duty * white


def oscillator_phase_noise(offsets, sensitivity, white, flicker=None, flicker_at=None):
    """One-sided phase noise (rad^2/Hz) of the free-running oscillator at the offsets from
    one group of sources, after the impulse sensitivity function.

    sensitivity is d(phase)/d(charge) (rad/C) at equally spaced phases of the cycle, white
    the group's one-sided density (A^2/Hz) of current into the tank at those phases, and
    flicker one row a device of signed root densities (A/rtHz) at flicker_at, falling as
    1/f. White noise sees the mean of sensitivity^2 * white, each device's flicker the
    square of the mean of sensitivity times its root density.
    """
    offsets = np.asarray(offsets, float)
    sensitivity = np.asarray(sensitivity, float)
    white = np.asarray(white, float)
    if sensitivity.shape != white.shape or sensitivity.ndim != 1 or sensitivity.size < 4:
        raise ModelError("oscillator_phase_noise: one sensitivity and density a phase")
    if np.any(white < 0) or np.any(offsets <= 0):
        raise ModelError("oscillator_phase_noise: negative density or offset")
    omega = 2 * np.pi * offsets
    result = np.mean(sensitivity ** 2 * white) / omega ** 2
    if flicker is not None:
        flicker = np.atleast_2d(np.asarray(flicker, float))
        if flicker.shape[1] != sensitivity.size or not flicker_at > 0:
            raise ModelError("oscillator_phase_noise: flicker needs a value a phase")
        upconverted = np.sum(np.mean(sensitivity * flicker, axis=1) ** 2)
        result = result + upconverted * flicker_at / offsets / omega ** 2
    return result


def amplitude_loop_phase_noise(offsets, density, detector_gain, pushing, bandwidth):
    """One-sided phase noise (rad^2/Hz) at the offsets from noise at the amplitude loop's
    input (density, V^2/Hz at the detector's output). Inside the loop's bandwidth the loop
    moves the tank amplitude by the input noise over the detector's gain (V/V); above it
    the integrator lets through a share that falls as one pole. pushing (Hz/V) turns the
    amplitude into frequency."""
    offsets = np.asarray(offsets, float)
    density = np.asarray(density, float)
    if density.shape != offsets.shape or np.any(density < 0) or np.any(offsets <= 0):
        raise ModelError("amplitude_loop_phase_noise: a density a positive offset")
    if detector_gain == 0 or not bandwidth > 0:
        raise ModelError("amplitude_loop_phase_noise: detector gain and bandwidth needed")
    amplitude = density / detector_gain ** 2 / (1 + (offsets / bandwidth) ** 2)
    return pushing ** 2 * amplitude / offsets ** 2
