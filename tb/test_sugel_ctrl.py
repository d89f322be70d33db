import json

import cocotb
from cocotb.triggers import First, ReadOnly, Timer

from harness import (ADDRESS, STATE, TREF, Bench, bank_step, decode, load_case,
                     mid_frequencies, model, moved_code, nearest_codes, preset_word, rail_offset,
                     railed_case, reference_trims, shifted_case, target_frequency)

CLK2 = 2 * TREF
QUALIFY = 16 * 1024 * TREF
LOCK_TIMEOUT = 150e-6
RESET_OUTPUTS = dict(EN=0, BANK=16, PTRIM=16, ITRIM=16, NSEL=0, PFD_EN=0, PUMP_EN=0, VI_SEL=2,
                     CALP_UP=0, CALP_DN=0, CALI_UP=0)
STATUS_OUTPUTS = ("lock", "lol", "cal_fail", "trim_sat")

_references = {}


def calibrated(case, ndiv):
    """Code and reference trims of a channel, as presets for cases that start closed."""
    key = (json.dumps(case, sort_keys=True), ndiv)
    if key not in _references:
        mids = mid_frequencies(case)
        code = min(nearest_codes(case, ndiv), key=lambda c: abs(mids[c] - target_frequency(ndiv)))
        _references[key] = dict(code=code, **reference_trims(case, code, ndiv))
    return _references[key]


async def preset_start(bench, case=None, channel=0):
    """Both presets from the reference of case, loop closed on channel without calibration."""
    words = []
    for ndiv in (31, 32):
        ref = calibrated(case or bench.case, ndiv)
        words.append(preset_word(ref["code"], ref["ptrim"], ref["itrim"]))
    await bench.write("PRESET31", words[0])
    await bench.write("PRESET32", words[1])
    await bench.write("CTRL", 2 | channel)
    return await bench.until_state("CLOSED", 10e-6)


class Recorder:
    """Times of every change of a signal while running."""

    def __init__(self, bench, signal):
        self.bench = bench
        self.signal = signal
        self.changes = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await self.signal.value_change
            await ReadOnly()
            self.changes.append((self.bench.now(), int(self.signal.value)))
            await Timer(1, unit="step")

    def rises(self, after=0.0):
        return [t for t, v in self.changes if v and t >= after]


def check(failures, condition, message):
    if not condition:
        failures.append(message)


def verdict(bench, failures):
    bench.finish()
    assert not failures, "; ".join(failures)


async def lock_within(bench, timeout=LOCK_TIMEOUT):
    start = bench.now()
    if await bench.until(lambda: bench.status("lock"), timeout):
        return bench.now() - start
    return None


def slowness(bench, start, error):
    """How slow FDIV ran since start, in ppm, from the plant's phase error."""
    return (bench.plant.phase_error - error) / (bench.now() - start) * 1e6


# registers

@cocotb.test()
async def register_defaults(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    expected = dict(CTRL=0, STATUS=0, BANK=16, PTRIM=16, ITRIM=16, PRESET31=0, PRESET32=0,
                    WP=model.REGISTERS["WP"], WI=model.REGISTERS["WI"], TI=model.REGISTERS["TI"],
                    P_TARGET=model.REGISTERS["P_TARGET"], I_TARGET=model.REGISTERS["I_TARGET"],
                    REACH_MARGIN=model.REGISTERS["REACH_MARGIN"])
    for name, value in expected.items():
        got = await bench.read(name)
        check(failures, got == value, f"{name} reads {got:#x} after reset, not {value:#x}")
    verdict(bench, failures)


@cocotb.test()
async def illegal_writes(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    legal = dict(WP=range(13, 18), WI=range(11, 16), TI=range(4, 9))
    for name, values in legal.items():
        for value in values:
            await bench.write(name, value)
            got = await bench.read(name)
            check(failures, got == value, f"legal {name} = {value} reads {got}")
        kept = await bench.read(name)
        for value in (values.start - 1, values.stop, 0, 31, 0x8000 | values.start, 0xFFFF):
            await bench.write(name, value)
            got = await bench.read(name)
            check(failures, got == kept, f"illegal {name} = {value:#x} changed it to {got}")

    names = [name for name in ADDRESS if name not in ("STATUS", "BANK", "PTRIM", "ITRIM")]
    before = {name: await bench.read(name) for name in ADDRESS}
    unknown = [0x01, 0x02, 0x03, 0x05, 0x1E, 0x31, 0x34, 0x38, 0x3C, 0x3F]
    for address in unknown:
        await bench.write(address, 0xFFFF)
        got = await bench.read(address)
        check(failures, got == 0, f"unknown address {address:#04x} reads {got:#x}")
    for name in ("BANK", "PTRIM", "ITRIM"):
        await bench.write(name, 0x0005)
    after = {name: await bench.read(name) for name in ADDRESS}
    for name in names + ["BANK", "PTRIM", "ITRIM"]:
        check(failures, after[name] == before[name],
              f"{name} moved from {before[name]:#x} to {after[name]:#x} on writes elsewhere")
    verdict(bench, failures)


@cocotb.test()
async def legal_windows(dut):
    """Each legal exponent trims by the shifted rule (R6), the reset values in the cold
    starts and the others here; channel 32 stays preset."""
    case = load_case("typical")
    bench = Bench(dut, case)
    await bench.start()
    failures = []
    codes = nearest_codes(case, 31)
    settings = ([dict(wp=wp, wi=11, ti=7) for wp in range(13, 17)]
                + [dict(wp=13, wi=wi, ti=7) for wi in range(12, 15)]
                + [dict(wp=13, wi=11, ti=ti) for ti in (4, 5, 6, 8)])
    # the reach check is not under test here, and its margin leaves some codes at the edge
    await bench.write("REACH_MARGIN", 0)
    await bench.write("PRESET32", preset_word(10, 14, 14))
    await bench.write("CTRL", 2)
    # restart within the settle time after each calibration, so the loop never closes
    finished = (STATE["SETTLE"], STATE["CLOSED"])
    for setting in settings:
        await bench.write("PRESET31", 0)
        await bench.write("WP", setting["wp"])
        await bench.write("WI", setting["wi"])
        await bench.write("TI", setting["ti"])
        await bench.write("CTRL", 2 | 4)
        await bench.until_state("BIAS", 1e-6, step=10e-9)
        if not await bench.until(lambda: bench.state() in finished, 3e-3, step=1e-6):
            failures.append(f"{setting}: calibration did not finish, state {bench.state()}")
            break
        preset = await bench.read("PRESET31")
        got = dict(code=preset & 31, ptrim=preset >> 5 & 31, itrim=preset >> 10 & 31)
        ref = reference_trims(case, got["code"], 31, **setting)
        dut._log.info("%s: code %d ptrim %d itrim %d, rule %d %d (dP %d, dI %d)", setting,
                      got["code"], got["ptrim"], got["itrim"], ref["ptrim"], ref["itrim"],
                      ref["dp"], ref["di"])
        check(failures, got["code"] in codes,
              f"{setting}: code {got['code']}, nearest {sorted(codes)}")
        check(failures, got["ptrim"] in ref["ptrims"],
              f"{setting}: PTRIM {got['ptrim']} outside {list(ref['ptrims'])} by the rule")
        check(failures, got["itrim"] in ref["itrims"],
              f"{setting}: ITRIM {got['itrim']} outside {list(ref['itrims'])} by the rule")
    verdict(bench, failures)


# cold start and channel change

async def cold_start(dut, corner):
    case = load_case(corner)
    bench = Bench(dut, case)
    await bench.start()
    failures = []
    ended = (STATE["CLOSED"], STATE["FAIL"])
    await bench.until(lambda: bench.state() in ended, 5e-3, step=10e-6)
    if bench.state() != STATE["CLOSED"]:
        search = dut.dut.u_bank_search
        raise AssertionError(
            f"loop not closed, state {bench.state()}, CAL_FAIL {bench.status('cal_fail')}, "
            f"N = {31 + bench.controls()['NSEL']}, code {bench.controls()['BANK']}, reach counts "
            f"{int(search.count_lo.value)} and {int(dut.dut.u_freq_count.count.value)} at W = 2048 "
            f"against margin {model.REGISTERS['REACH_MARGIN']}")
    presets = [await bench.read("PRESET31"), await bench.read("PRESET32")]
    saturations = []
    for ndiv, preset in zip((31, 32), presets):
        got = dict(code=preset & 31, ptrim=preset >> 5 & 31, itrim=preset >> 10 & 31)
        ref = reference_trims(case, got["code"], ndiv)
        dut._log.info("%s N = %d: code %d ptrim %d itrim %d, rule %d %d", corner, ndiv,
                      got["code"], got["ptrim"], got["itrim"], ref["ptrim"], ref["itrim"])
        check(failures, preset >> 15, f"N = {ndiv}: preset not marked valid")
        check(failures, got["code"] in nearest_codes(case, ndiv),
              f"N = {ndiv}: code {got['code']}, nearest {sorted(nearest_codes(case, ndiv))}")
        check(failures, got["ptrim"] in ref["ptrims"],
              f"N = {ndiv}: PTRIM {got['ptrim']} outside {list(ref['ptrims'])} by the rule")
        check(failures, got["itrim"] in ref["itrims"],
              f"N = {ndiv}: ITRIM {got['itrim']} outside {list(ref['itrims'])} by the rule")
        saturations.append(ref["saturations"])
    if all(len(options) == 1 for options in saturations):
        saturated = any(next(iter(options)) for options in saturations)
        check(failures, bench.status("trim_sat") == saturated,
              f"TRIM_SAT {bench.status('trim_sat')} where the rule saturates: {saturated}")
    check(failures, not bench.status("cal_fail"), "CAL_FAIL set")

    taken = await lock_within(bench)
    check(failures, taken is not None, f"no LOCK at N = 31 within {LOCK_TIMEOUT * 1e6:.0f} us")
    if taken is None:
        verdict(bench, failures)
    dut._log.info("%s: LOCK at N = 31 %.1f us after closing", corner, taken * 1e6)

    # channel change: one edge, loop kept closed, qualification restarted, no LOL
    words = Recorder(bench, dut.controls)
    lol = Recorder(bench, dut.lol)
    await bench.write("CTRL", 1)
    change = bench.now()
    await bench.wait(1e-6)
    moved = [decode(word) for _, word in words.changes]
    expected = dict(BANK=presets[1] & 31, PTRIM=presets[1] >> 5 & 31, ITRIM=presets[1] >> 10 & 31,
                    NSEL=1, PFD_EN=1)
    first = moved[0] if moved else bench.controls()
    check(failures, len(moved) == 1, f"channel change moved the controls {len(moved)} times")
    for name, value in expected.items():
        check(failures, first[name] == value,
              f"channel change: {name} = {first[name]}, not {value}")
    check(failures, not bench.status("lock"), "LOCK stayed high through the channel change")
    taken = await lock_within(bench)
    check(failures, taken is not None, f"no LOCK at N = 32 within {LOCK_TIMEOUT * 1e6:.0f} us")
    if taken is not None:
        dut._log.info("%s: LOCK at N = 32 %.1f us after the change", corner, taken * 1e6)
        check(failures, bench.now() - change >= QUALIFY,
              f"LOCK {(bench.now() - change) * 1e6:.1f} us after the change, before 16 windows")
    check(failures, not lol.rises() and not bench.status("lol"), "LOL set by the channel change")
    # slips while relocking add whole periods
    aligned = (bench.plant.phase_error + TREF / 2) % TREF - TREF / 2
    check(failures, abs(aligned) < 0.5e-9, f"FDIV {aligned * 1e12:.0f} ps off REF in lock")
    verdict(bench, failures)


@cocotb.test()
async def cold_start_typical(dut):
    await cold_start(dut, "typical")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start(dut, "fast")


# calibration that can't succeed (R3)

async def unreachable(dut, steps):
    typical = load_case("typical")
    mids = mid_frequencies(typical)
    target = target_frequency(31)
    scale = target / (mids[0] + steps * (mids[0] - mids[1]))
    bench = Bench(dut, shifted_case(typical, scale))
    await bench.start()
    failures = []
    failed = await bench.until_state("FAIL", 200e-6, step=2e-6)
    check(failures, failed, f"no FAIL state, state {bench.state()}")
    check(failures, bench.status("cal_fail"), "CAL_FAIL low")
    await bench.wait(20e-6)
    controls = bench.controls()
    check(failures, controls["BANK"] == 0, f"search ended at code {controls['BANK']}, not 0")
    check(failures, not controls["PFD_EN"], "loop closed after CAL_FAIL")
    check(failures, not bench.status("lock"), "LOCK after CAL_FAIL")
    check(failures, bench.state() == STATE["FAIL"], "sequencer left FAIL")
    verdict(bench, failures)


@cocotb.test()
async def unreachable_1p2_steps(dut):
    await unreachable(dut, 1.2)


@cocotb.test()
async def unreachable_1p45_steps(dut):
    await unreachable(dut, 1.45)


# neighbour tie (R7)

@cocotb.test()
async def neighbour_tie(dut):
    case = load_case("typical")
    target = target_frequency(31)
    mids = mid_frequencies(case)
    code = max(c for c in range(31) if mids[c] >= target)
    # codes equally far either side of the channel in whole counts at W = 2048
    counts = max(2, round(0.3 * bank_step(case, code) / target * 2048))
    for c, sign in ((code, 1), (code + 1, -1)):
        case = moved_code(case, c, target * (1 + sign * counts / 2048) - mids[c])
    bench = Bench(dut, case)
    await bench.start()
    failures = []
    search = dut.dut.u_bank_search
    done = await bench.until(lambda: int(search.phase.value) >= 2, 200e-6, step=1e-6)
    check(failures, done, "neighbour check did not finish")
    check(failures, int(search.tie.value), f"no tie seen between codes {code} and {code + 1}")
    got = bench.controls()["BANK"]
    check(failures, got == code + 1, f"tie kept code {got}, not the higher code {code + 1}")
    verdict(bench, failures)


# stalled divider (L5)

@cocotb.test()
async def stalled_divider(dut):
    typical = load_case("typical")
    mids = mid_frequencies(typical)
    target = target_frequency(31)
    # target 0.3 step below code 7, divider dead above code 5 less a quarter step
    scale = target / (mids[7] - 0.3 * (mids[7] - mids[8]))
    case = shifted_case(typical, scale)
    bench = Bench(dut, case)
    bench.stall_above = mid_frequencies(case)[5] - 0.25 * bank_step(case, 5)
    await bench.start()
    failures = []
    search = dut.dut.u_bank_search
    done = await bench.until(lambda: int(search.phase.value) >= 2, 200e-6, step=1e-6)
    check(failures, done, "neighbour check did not finish")
    got = bench.controls()["BANK"]
    check(failures, got == 7, f"search with a stalled divider ended at code {got}, not 7")
    verdict(bench, failures)


# lock detector (R5, L11, C3, L12)

@cocotb.test()
async def railed_2800ppm(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    check(failures, await preset_start(bench), "loop not closed from presets")
    taken = await lock_within(bench)
    if taken is None:
        raise AssertionError("no LOCK before the loop was railed")
    # the oscillator drops so far that VI and VP rail and the loop is still 2800 ppm slow
    lock = Recorder(bench, dut.lock)
    code = bench.controls()["BANK"]
    bench.force(offset_hz=rail_offset(bench.case, code, 31, 2800))
    railed = bench.now()
    lost = await bench.until(lambda: bench.status("lol"), 100e-6, step=0.5e-6)
    check(failures, lost, "no LOL within 100 us of the rail")
    check(failures, not bench.status("lock"), "LOCK high after LOL")
    lol_at, error = bench.now(), bench.plant.phase_error
    await bench.wait(1.2 * QUALIFY)
    slow = slowness(bench, lol_at, error)
    check(failures, slow >= 2800, f"loop only {slow:.0f} ppm slow after the rail")
    check(failures, not lock.rises(lol_at), f"LOCK rose again at {lock.rises(lol_at)}")
    check(failures, bench.status("lol"), "LOL not sticky")
    dut._log.info("LOL %.1f us after the rail, then %.0f ppm slow", (lol_at - railed) * 1e6, slow)
    verdict(bench, failures)


async def railed(dut, ppm, duration):
    """The loop closes railed, so qualification restarts just after each slip."""
    typical = load_case("typical")
    bench = Bench(dut, railed_case(typical))
    await bench.start()
    failures = []
    code = calibrated(typical, 31)["code"]
    bench.force(offset_hz=rail_offset(bench.case, code, 31, ppm))
    check(failures, await preset_start(bench, typical), "loop not closed from presets")
    lock = Recorder(bench, dut.lock)
    windows = Recorder(bench, dut.dut.u_lock_det.windows)
    start, error = bench.now(), bench.plant.phase_error
    await bench.wait(duration)
    slow = slowness(bench, start, error)
    check(failures, abs(slow / ppm - 1) < 0.05, f"railed loop {slow:.0f} ppm slow, not {ppm}")
    restarts = sum(1 for (_, a), (_, b) in zip(windows.changes, windows.changes[1:]) if b < a)
    dut._log.info("%d ppm (%.0f ppm measured): %d qualification restarts in %.0f us, "
                  "windows reached %d", ppm, slow, restarts, duration * 1e6,
                  max((v for _, v in windows.changes), default=0))
    check(failures, not lock.rises(start), f"LOCK rose at {lock.rises(start)}")
    check(failures, restarts >= 2, f"only {restarts} qualification restarts, no slip seen")
    verdict(bench, failures)


@cocotb.test()
async def railed_310ppm(dut):
    await railed(dut, 310, 150e-6)


@cocotb.test()
async def railed_150ppm(dut):
    await railed(dut, 150, 170e-6)


@cocotb.test()
async def reference_dropout(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    check(failures, await preset_start(bench), "loop not closed from presets")
    if await lock_within(bench) is None:
        raise AssertionError("no LOCK before the dropout")
    # stop just after a reference edge, for exactly ten reference cycles
    await bench.wait(TREF - (bench.now() % TREF) + 0.3e-9)
    bench.stop_reference()
    await bench.wait(50e-9)
    bench.start_reference()
    back = bench.now()
    await bench.wait(1e-6)
    check(failures, bench.status("lol"), "no LOL after a 50 ns dropout")
    check(failures, not bench.status("lock"), "LOCK high after the dropout")
    taken = await lock_within(bench)
    check(failures, taken is not None, f"LOCK did not return within {LOCK_TIMEOUT * 1e6:.0f} us")
    if taken is not None:
        returned = bench.now() - back
        dut._log.info("LOCK back %.1f us after the dropout", returned * 1e6)
        check(failures, returned >= QUALIFY, f"LOCK back after {returned * 1e6:.1f} us, "
                                             "less than 16 windows")
    check(failures, bench.status("lol"), "LOL not sticky through the relock")
    verdict(bench, failures)


@cocotb.test()
async def clk2_stopped(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    check(failures, await preset_start(bench), "loop not closed from presets")
    if await lock_within(bench) is None:
        raise AssertionError("no LOCK before clk2 stopped")
    lol = Recorder(bench, dut.lol)
    lock = Recorder(bench, dut.lock)
    # the last clk2 edge is the one just passed
    await bench.wait(CLK2 - (bench.now() % CLK2) + 0.5e-9)
    last_edge = bench.now() - 0.4e-9
    bench.stop_reference()
    await bench.wait(400e-9)
    lol_rises = lol.rises(last_edge)
    lock_falls = [t for t, v in lock.changes if not v and t >= last_edge]
    check(failures, lol_rises and lol_rises[0] - last_edge <= 100e-9,
          f"LOL at {[(t - last_edge) * 1e9 for t in lol_rises]} ns after clk2 stopped")
    check(failures, lock_falls and lock_falls[0] - last_edge <= 100e-9,
          f"LOCK fell at {[(t - last_edge) * 1e9 for t in lock_falls]} ns after clk2 stopped")
    if lol_rises:
        dut._log.info("LOL %.1f ns after the last clk2 edge", (lol_rises[0] - last_edge) * 1e9)
    verdict(bench, failures)


# reset

@cocotb.test()
async def reset_every_state(dut):
    bench = Bench(dut, load_case("typical"))
    await bench.start()
    failures = []
    state = dut.dut.u_seq.state
    presets = [("PRESET31", preset_word(18, 14, 14)), ("PRESET32", preset_word(13, 14, 14)),
               ("CTRL", 2)]
    setup = dict(BIAS=[], CHOOSE=[], SEARCH=[], TRIM=[("WP", 13), ("WI", 11)], SETTLE=presets,
                 CLOSED=presets, FAIL=[("REACH_MARGIN", 255)])
    for name, writes in setup.items():
        for register, value in writes:
            await bench.write(register, value)
        give_up = bench.now() + 1e-3
        while int(state.value) != STATE[name] and bench.now() < give_up:
            await First(state.value_change, Timer(100, unit="us"))
            await ReadOnly()
            await Timer(1, unit="step")
        if int(state.value) != STATE[name]:
            failures.append(f"state {name} never reached")
            continue
        await Timer(3, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        controls = dut.controls.value
        if not controls.is_resolvable:
            failures.append(f"reset in {name}: controls {controls}")
        elif bench.controls() != RESET_OUTPUTS:
            failures.append(f"reset in {name}: controls {bench.controls()}")
        for output in STATUS_OUTPUTS:
            value = getattr(dut, output).value
            if not value.is_resolvable or int(value):
                failures.append(f"reset in {name}: {output} = {value}")
        await Timer(30, unit="ns")
        dut.rst_n.value = 1
        await Timer(1, unit="us")
        check(failures, int(state.value) == STATE["BIAS"],
              f"after reset in {name}: state {int(state.value)}")
        dut._log.info("reset in %s at %.1f us", name, bench.now() * 1e6)
    verdict(bench, failures)
