import json
import math
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, ReadWrite, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugel import cases, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = model.FREF
TREF = 1 / FREF
FS = 1e-15

ADDRESS = dict(CTRL=0x00, STATUS=0x04, BANK=0x08, PTRIM=0x0C, ITRIM=0x10, PRESET31=0x14,
               PRESET32=0x18, WP=0x1C, WI=0x20, TI=0x24, P_TARGET=0x28, I_TARGET=0x2C,
               REACH_MARGIN=0x30)
STATE = dict(BIAS=0, CHOOSE=1, SEARCH=2, TRIM=3, SETTLE=4, CLOSED=5, FAIL=6)
# fields of tb_top.controls, most significant first
CONTROLS = (("EN", 1), ("BANK", 5), ("PTRIM", 5), ("ITRIM", 5), ("NSEL", 1), ("PFD_EN", 1),
            ("PUMP_EN", 1), ("VI_SEL", 2), ("CALP_UP", 1), ("CALP_DN", 1), ("CALI_UP", 1))

# plant steps while the loop is open, and while closed, where they start in a clk2 cycle
OPEN_STEP = 320e-9
CLOSED_STEP = 2 * TREF
CLOSED_PHASE = 2.5e-9
SLOTS = 4


class BenchError(RuntimeError):
    pass


def load_case(corner):
    path = CASES / f"plant_{corner}.json"
    if not path.is_file():
        raise BenchError(f"no plant case {path.relative_to(ROOT)}")
    return json.loads(path.read_text())


def preset_word(code, ptrim, itrim):
    return 1 << 15 | itrim << 10 | ptrim << 5 | code


def target_frequency(ndiv):
    return ndiv * FREF


def mid_frequencies(case):
    """Oscillator frequency of every code with VI at VI_MID and VP at VREF."""
    oscillator = cases.oscillator(case)
    return [float(oscillator.frequency(code, case["vi_mid"], case["vref"]))
            for code in range(model.CODES)]


def shifted_case(case, scale):
    """The case with every oscillator frequency scaled, as if the bank had moved."""
    moved = json.loads(json.dumps(case))
    for key in ("bank_f_lo", "bank_f_mid", "bank_f_hi"):
        moved[key] = [f * scale for f in case[key]]
    kp = case["kp"]
    moved["kp"] = [k * scale for k in kp] if isinstance(kp, list) else kp * scale
    if case.get("tuning"):
        tuning = moved["tuning"]
        tuning["bank_f"] = [[f * scale for f in row] for row in tuning["bank_f"]]
    return moved


def moved_code(case, code, hz):
    """The case with one code's frequencies moved by hz at every VI and VP."""
    moved = json.loads(json.dumps(case))
    for key in ("bank_f_lo", "bank_f_mid", "bank_f_hi"):
        moved[key][code] += hz
    if case.get("tuning"):
        row = moved["tuning"]["bank_f"][code]
        moved["tuning"]["bank_f"][code] = [f + hz for f in row]
    return moved


def bank_step(case, code):
    mids = mid_frequencies(case)
    return mids[code] - mids[code + 1] if code < 31 else mids[30] - mids[31]


def nearest_codes(case, ndiv, counts=2, window=2048):
    """Codes whose VI_MID frequency is nearest the channel, within counts at W = window."""
    target = target_frequency(ndiv)
    errors = [abs(f - target) for f in mid_frequencies(case)]
    least = min(errors)
    slack = counts * target / window
    return {code for code, error in enumerate(errors) if error <= least + slack}


def trim_ranges(dp, di, registers):
    """Trims of the model's rule for every count difference within two of dp and di.

    Every count of the logic may differ by one from the plant's own edges in a window of
    the same length, so a difference may differ by two.
    """
    near = [model.trim_codes(dp + a, di + b, registers) for a in range(-2, 3) for b in range(-2, 3)]
    return dict(ptrims=range(min(t[0] for t in near), max(t[0] for t in near) + 1),
                itrims=range(min(t[1] for t in near), max(t[1] for t in near) + 1),
                saturations={t[2] for t in near})


def reference_trims(case, code, ndiv, wp=17, wi=15, ti=7):
    """The model's calibration of the trims at a code, with the ranges the logic may give."""
    registers = dict(model.REGISTERS, WP=wp, WI=wi, TI=ti)
    plant = model.Plant(cases.with_oscillator(case))
    plant.apply(BANK=code, NSEL=ndiv - 31, VI_SEL=2)
    plant.advance(2e-6)
    ptrim, itrim, counts, saturated = model.trim_cal(plant, registers)
    return dict(ptrim=ptrim, itrim=itrim, saturated=saturated, dp=counts["dp"], di=counts["di"],
                **trim_ranges(counts["dp"], counts["di"], registers))


def railed_case(case):
    """The case with VI and VP held at their top compliance, as in a loop railed by an
    unreachable target, so that an oscillator offset sets its error exactly."""
    railed = dict(case)
    railed["vi_min"] = case["vi_max"]
    railed["vp_min"] = case["vp_max"]
    return railed


def rail_offset(case, code, ndiv, ppm):
    """Oscillator offset that leaves the loop ppm slow with VI and VP at their top."""
    top = cases.oscillator(case).frequency(code, case["vi_max"], case["vp_max"])
    return target_frequency(ndiv) * (1 - ppm * 1e-6) - float(top)


def decode(word):
    values = {}
    for name, width in reversed(CONTROLS):
        values[name] = word & ((1 << width) - 1)
        word >>= width
    return values


class Bench:
    """sugel_ctrl in the loop of a model Plant.

    While PFD_EN is low the divider edges come from an oscillator in the testbench
    top whose period follows the plant at every control change, and every OPEN_STEP
    while the plant still moves. While the loop is closed the plant moves one clk2
    cycle at a time and its own FDIV edges are placed in the simulator.
    """

    def __init__(self, dut, case, seed=1):
        self.top = dut
        self.case = case
        self.plant = model.Plant(cases.with_oscillator(case), seed)
        self.word = None
        self.applied = {}
        self.ref_on = True
        self.stall_above = None
        self.slot = 0
        self.violations = []
        self.kick = Event()

    # set-up

    async def start(self, reset_cycles=4):
        self.top.rst_n.value = 0
        self.top.clk2_run.value = 1
        await Timer(reset_cycles * 10, unit="ns")
        cocotb.start_soon(self._drive())
        cocotb.start_soon(self._watch_legs())
        await FallingEdge(self.top.clk2)
        self.top.rst_n.value = 1

    def finish(self):
        if self.violations:
            raise AssertionError("; ".join(self.violations[:5]))

    # time

    @staticmethod
    def now():
        return get_sim_time("fs") * FS

    async def wait(self, seconds):
        await Timer(round(seconds / FS), unit="fs")

    # register port

    async def write(self, name, value):
        top = self.top
        await FallingEdge(top.clk2)
        top.psel.value = 1
        top.pwrite.value = 1
        top.paddr.value = ADDRESS[name] if isinstance(name, str) else name
        top.pwdata.value = value
        await FallingEdge(top.clk2)
        top.penable.value = 1
        await FallingEdge(top.clk2)
        top.psel.value = 0
        top.penable.value = 0
        top.pwrite.value = 0

    async def read(self, name):
        top = self.top
        await FallingEdge(top.clk2)
        top.psel.value = 1
        top.pwrite.value = 0
        top.paddr.value = ADDRESS[name] if isinstance(name, str) else name
        await FallingEdge(top.clk2)
        top.penable.value = 1
        await ReadOnly()
        value = int(top.prdata.value)
        await FallingEdge(top.clk2)
        top.psel.value = 0
        top.penable.value = 0
        return value

    # state of the logic

    def controls(self):
        return decode(int(self.top.controls.value))

    def status(self, name):
        return int(getattr(self.top, name.lower()).value)

    def state(self):
        return int(self.top.dut.u_seq.state.value)

    async def until(self, condition, timeout, step=1e-6):
        """Poll condition every step; False if it never held before timeout."""
        end = self.now() + timeout
        while self.now() < end:
            if condition():
                return True
            await self.wait(max(min(step, end - self.now()), FS))
        return bool(condition())

    async def until_state(self, state, timeout, step=0.5e-6):
        return await self.until(lambda: self.state() == STATE[state], timeout, step)

    # plant and reference

    def force(self, **overrides):
        """Plant test hooks, effective now."""
        if self.plant.t < self.now():
            self.plant.advance(self.now() - self.plant.t)
        self.plant.force(**overrides)
        self.kick.set()

    def stop_reference(self):
        """Reference and clk2 stop together, as when REFIN is lost."""
        self.ref_on = False
        self.top.clk2_run.value = 0
        self.kick.set()

    def start_reference(self):
        self.ref_on = True
        self.top.clk2_run.value = 1
        self.kick.set()

    def _apply(self):
        word = int(self.top.controls.value)
        if word == self.word and self.applied.get("REF_ON") == self.ref_on:
            return False
        values = decode(word)
        values["REF_ON"] = self.ref_on
        changed = {name: value for name, value in values.items()
                   if name != "EN" and self.applied.get(name) != value}
        if changed:
            self.plant.apply(**changed)
        self.word = word
        self.applied = values
        return True

    def _stall(self):
        if self.stall_above is None:
            return False
        stalled = self.plant.frequency() > self.stall_above
        if stalled != self.plant.divider_stall:
            self.plant.force(divider_stall=stalled)
        return stalled

    def _place(self, edge):
        slot = getattr(self.top, f"edge_slot{self.slot}")
        slot.value = round(edge / FS)
        self.slot = (self.slot + 1) % SLOTS

    async def _drive(self):
        top, plant = self.top, self.plant
        change = top.controls.value_change
        open_step = round(OPEN_STEP / FS)
        last = None
        while True:
            now = self.now()
            if plant.t < now:
                plant.advance(now - plant.t)
            if self._apply() or self.kick.is_set():
                last = None
            stalled = self._stall()
            if self.applied["PFD_EN"] and self.applied["EN"]:
                top.nco_on.value = 0
                top.use_edges.value = 1
                cycles = math.floor((plant.t - CLOSED_PHASE) / CLOSED_STEP + 1e-6) + 1
                boundary = cycles * CLOSED_STEP + CLOSED_PHASE
                for edge in plant.advance(boundary - plant.t):
                    self._place(edge)
                last = None
                await Timer(round((boundary - now) / FS), unit="fs")
                continue

            top.use_edges.value = 0
            frequency = plant.frequency()
            if self.applied["EN"] and not stalled and frequency > 0:
                top.nco_period.value = plant.ndiv / frequency * 1e9
                top.nco_on.value = 1
            else:
                top.nco_on.value = 0

            # a plant at rest needs no steps until the next change
            self.kick.clear()
            if frequency == last and self.stall_above is None:
                await First(change, self.kick.wait())
            else:
                await First(change, self.kick.wait(), Timer(open_step, unit="fs"))
            last = frequency
            await ReadWrite()

    async def _watch_legs(self):
        top = self.top
        state = top.dut.u_seq.state
        while True:
            await First(top.controls.value_change, state.value_change)
            await ReadOnly()
            values = decode(int(top.controls.value))
            on = values["CALP_UP"] or values["CALP_DN"] or values["CALI_UP"]
            at = f"at {self.now() * 1e6:.3f} us"
            if on and not values["PUMP_EN"]:
                self.violations.append(f"calibration leg on with PUMP_EN low {at}")
            if on and values["PFD_EN"]:
                self.violations.append(f"calibration leg on with PFD_EN high {at}")
            if values["PFD_EN"] and int(state.value) != STATE["CLOSED"]:
                self.violations.append(f"PFD_EN high outside the closed loop {at}")
            await Timer(1, unit="step")
