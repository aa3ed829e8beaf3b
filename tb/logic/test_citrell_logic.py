import math
import os
import random
import pathlib
import sys

import cocotb

ROOT = pathlib.Path(os.environ.get("CITRELL_ROOT", pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb/logic"))

import analysis  # noqa: E402
from bench import Bench, rise_ps  # noqa: E402
from model import calibration  # noqa: E402
from plant import PRESET_V, REF_PS, VC_RANGE, Plant, Ring, RingTable  # noqa: E402

TABLE = RingTable.read(ROOT / "tests/cases/ring_tuning_tt.csv")
MISMATCH = 0.043                 # the pump's UP over DN, less one, before trim
CAL_CYCLES = 60_000              # pd pulse to lock, trim and spread, with margin
TRIANGLE = 2 * 1587
LONG_WAIT = 2 * (2560 + 4096) + 100   # both Kvco counts with their holds

# REGISTER MAP
CTRL, BAND_SET, ICP_SET, TRIM_SET, N_INT, STEP, DEPTH = range(7)
STATUS, RESULT, COUNT, KVCO_LO, KVCO_HI, RESULT_TRIM, FLAGS = range(7, 14)
RESETS = {CTRL: 0x0003, BAND_SET: 32, ICP_SET: 1, TRIM_SET: 0, N_INT: 10, STEP: 33, DEPTH: 52371}
OUTPUT_RESETS = {"band": 32, "icp": 1, "trim": 0, "preset_en": 1, "psel": 1, "pd": 0, "cp_en": 0,
                 "pfd_en": 0, "div_rstb": 0, "cal_done": 0, "cal_fail": 0, "locked": 0,
                 "spread_on": 0, "trim_flag": 0}


def signed5(value):
    value &= 0x1F
    return value - 32 if value & 0x10 else value


def ended(b):
    return b.now.cal_fail or (b.now.cal_done and b.now.locked)


def spreading(b):
    return b.now.cal_fail or b.now.spread_on


async def start(dut, case, ring, **plant):
    plant.setdefault("mismatch", MISMATCH)
    b = Bench(dut, Plant(ring, **plant), case)
    vc_log = []
    order_log = []
    votes_log = []
    frequency_log = []
    votes = dut.dut.u_trim.ones
    b.hooks.append(lambda bench: (vc_log.append(bench.plant.vc), order_log.append(bench.plant.order),
                                  votes_log.append(votes.value.to_unsigned()),
                                  frequency_log.append(bench.plant.frequency)))
    b.vc_log = vc_log
    b.order_log = order_log
    b.votes_log = votes_log
    b.frequency_log = frequency_log
    await b.reset()
    b.reset_at = b.cycle + 1
    return b


def last_pd_pulse(b, before=None):
    pulses = [cycle for cycle, value in analysis.changes(b.trace, "pd", 0, before) if value == 1 and cycle > 0]
    return pulses[-1] if pulses else None


def search_after_pd(b, pulse):
    """The first cycle of the band search that the pd pulse at PULSE starts, None if not seen."""
    try:
        return analysis.search_after_pd(b.trace, pulse if pulse is not None else 0)
    except analysis.TraceError as error:
        b.check(False, f"band search not seen: {error}")
        return None


def search_after_release(b, after):
    """The first cycle of the band search that starts with the bias running after AFTER."""
    try:
        return analysis.search_after_release(b.trace, after)
    except analysis.TraceError as error:
        b.check(False, f"band search not seen: {error}")
        return None


def check_release(b, after, code):
    """The loop's start after the Kvco count that closed at AFTER (fourth review F6): the centre
    preset held the preset hold and six time constants, then preset_en low and cp_en high in one
    cycle on the pump code CODE already applied, then pfd_en PUMP_SETTLE cycles (at least
    200 ns) after cp_en. Returns the cycles of the release, or None."""
    try:
        r = analysis.release(b.trace, after)
    except analysis.TraceError as error:
        b.check(False, f"loop start not seen: {error}")
        return None
    needed = max(analysis.PRESET_HOLD, math.ceil(6 * b.plant.tau / 10e-9))
    b.check(r["psel"] == 1, f"preset {r['psel']:02b} held before the loop starts, centre wanted")
    b.check(r["held"] >= needed, f"centre preset held {r['held']} cycles before the loop starts, {needed} needed")
    settled = abs(b.vc_log[r["fall"] - 1] - PRESET_V[1])
    b.check(settled <= 0.15 * math.exp(-6), f"vc {settled * 1e3:.2f} mV from the centre preset at release")
    b.check(r["cp_en"] == r["fall"], f"cp_en rises at {r['cp_en']}, preset_en falls at {r['fall']}")
    gap = r["pfd_en"] - r["cp_en"]
    b.check(gap == analysis.PUMP_SETTLE and gap * 10 >= 200,
            f"pfd_en {gap} cycles after cp_en; PUMP_SETTLE {analysis.PUMP_SETTLE}, at least 20")
    b.check(r["icp_set"] < r["cp_en"] and r["icp_moves"] == 0,
            f"icp set at {r['icp_set']}, cp_en at {r['cp_en']}, {r['icp_moves']} changes until pfd_en")
    icp = analysis.value_at(b.trace, "icp", r["cp_en"])
    b.check(icp == code, f"icp {icp} at cp_en, model {code}")
    return r


async def check_calibration(b, start, expect_fail_reason=None):
    """Compares the calibration whose band search starts at cycle START with model/calibration.py
    on the plant's own DIV edges in the logic's count windows: band path, chosen band, counts,
    Kvco counts, pump code and cal_fail with its reason, then the loop's start. Returns the
    model's band result."""
    trace, plant = b.trace, b.plant
    if start is None:
        return None
    try:
        windows = analysis.band_windows(trace, start)
    except analysis.TraceError as error:
        b.check(False, f"band search not seen: {error}")
        return None
    used = []

    def count_at(band):
        k = len(used)
        window = windows[k]
        seen = analysis.value_at(trace, "band", window[0] + analysis.BAND_LAG + 1)
        b.check(seen == band, f"trial {k}: logic counts band {seen}, model band {band}")
        count = analysis.window_count(plant, window, rise_ps)
        used.append((band, count, window))
        return count

    result = calibration.band_search(count_at)
    b.log_path = [(band, count) for band, count, _ in used]
    b.dut._log.info("%s: band path %s -> band %d%s", b.case, b.log_path, result.band,
                    f" ({result.reason})" if result.cal_fail else "")

    # preset held at least six time constants before each count (review D12)
    for band, _, window in used:
        held, needed = analysis.held_cycles(trace, window, plant.tau)
        b.check(held >= needed, f"band {band}: preset held {held} cycles before its count, {needed} needed")

    last_close = used[-1][2][1]
    chosen_seen = analysis.value_at(trace, "band", last_close + analysis.BAND_LAG + 2)
    if result.cal_fail:
        reason = analysis.reason_code(result.reason)
        await b.run(50)
        b.check(b.now.cal_fail == 1, f"model: {result.reason}; logic shows no cal_fail")
        flags = await b.read(FLAGS)
        b.check(flags >> 8 == reason, f"cal_fail reason {flags >> 8}, model {reason} ({result.reason})")
        if expect_fail_reason is not None:
            b.check(reason == expect_fail_reason, f"model's reason {reason}, case wants {expect_fail_reason}")
        return result
    if expect_fail_reason not in (None, analysis.FAIL_KVCO):
        b.check(False, f"model calibrates band {result.band}; case wants cal_fail {expect_fail_reason}")
    b.check(chosen_seen == result.band, f"chosen band {chosen_seen}, model {result.band}")

    # Kvco count and pump code
    try:
        lo, hi, psel_seen = analysis.kvco_windows(trace, last_close)
    except analysis.TraceError as error:
        b.check(False, f"Kvco count not seen: {error}")
        return result
    to_hi = next((cycle for cycle, value in psel_seen if value == 2), None)
    back = next((cycle for cycle, value in psel_seen if value == 1 and to_hi and cycle > to_hi), None)
    b.check(to_hi == lo[1], f"high preset at cycle {to_hi}, the low count closes at {lo[1]}")
    b.check(back == hi[1], f"centre preset at cycle {back}, the high count closes at {hi[1]}")
    counts = {}

    def count_at_vc(v, cycles):
        window = lo if v == 0.75 else hi
        held, needed = analysis.held_cycles(trace, window, plant.tau)
        b.check(held >= needed, f"preset {v} V held {held} cycles before its count, {needed} needed")
        settled = abs(b.vc_log[window[0] - analysis.SYNC] - v)
        b.check(settled <= 0.3 * math.exp(-6), f"vc {settled * 1e3:.2f} mV from the {v} V preset at its count")
        counts[v] = analysis.window_count(plant, window, rise_ps)
        return counts[v]

    kvco = calibration.kvco_count(count_at_vc)
    registers = {}
    for name, addr in (("count", COUNT), ("lo", KVCO_LO), ("hi", KVCO_HI), ("result", RESULT)):
        registers[name] = await b.read(addr)
    chosen_count = [count for band, count, _ in used if band == result.band][-1]
    b.check(registers["count"] == chosen_count, f"result_count {registers['count']}, plant {chosen_count}")
    b.check(registers["lo"] == counts[0.75], f"kvco_lo {registers['lo']}, plant {counts[0.75]}")
    b.check(registers["hi"] == counts[1.05], f"kvco_hi {registers['hi']}, plant {counts[1.05]}")
    b.check((registers["result"] & 0x3F) == result.band, f"result_band {registers['result'] & 0x3F}, model {result.band}")
    if kvco.cal_fail:
        await b.run(50)
        b.check(b.now.cal_fail == 1, "model: Kvco count does not rise; logic shows no cal_fail")
        flags = await b.read(FLAGS)
        b.check(flags >> 8 == analysis.FAIL_KVCO, f"cal_fail reason {flags >> 8}, model {analysis.FAIL_KVCO}")
        if expect_fail_reason is None:
            b.check(False, "Kvco count failed")
        result.kvco_failed = True
        return result
    code = calibration.pump_range(kvco.kvco_hz_per_v)
    b.check((registers["result"] >> 8) & 0xF == code, f"pump code {(registers['result'] >> 8) & 0xF}, model {code}")
    b.check(b.now.icp == code, f"icp output {b.now.icp}, model {code}")
    b.dut._log.info("%s: Kvco counts %s (%.1f MHz/V), pump code %d", b.case, counts, kvco.kvco_hz_per_v / 1e6, code)
    result.release = check_release(b, hi[1], code)
    return result


def check_trim(b, after, offset_pct, expect_flag=False):
    """The trims tried and kept against calibration.trim_sar on the plant's own order bits in
    the logic's vote windows, and the result within one step of the static offset's trim."""
    try:
        trials, windows = analysis.trim_votes(b.trace, after)
        result, asked = analysis.trim_against_model(b.order_log, trials, windows)
    except analysis.TraceError as error:
        b.check(False, f"trim not seen: {error}")
        return
    b.check(asked == trials[:len(asked)], f"trims tried {trials}, model {asked}")
    # The logic's count of ones at each decision against the plant's order bits in its window
    for k, (first, last) in enumerate(windows[:len(asked)]):
        decision = last + analysis.ORDER_LAG - 1
        counted = b.votes_log[decision] if decision < len(b.votes_log) else None
        wanted = sum(b.order_log[first:last])
        b.check(counted == wanted, f"trial {k}: the logic counts {counted} ones, the plant's window {wanted}")
    b.check(b.now.trim == result, f"trim {b.now.trim}, model {result}")
    if offset_pct is None:
        b.check(b.now.trim_flag == int(expect_flag), f"trim_flag {b.now.trim_flag}, expected {int(expect_flag)}")
        return
    ideal, _ = analysis.trim_trials(offset_pct)
    b.check(abs(b.now.trim - ideal) <= 1, f"trim {b.now.trim}, static offset's trim {ideal}")
    b.check(b.now.trim_flag == int(expect_flag), f"trim_flag {b.now.trim_flag}, expected {int(expect_flag)}")
    b.dut._log.info("%s: trims %s -> %d (static offset's %d)", b.case, trials, b.now.trim, ideal)


async def full_start(dut, case, ring, settle=TRIANGLE, **plant):
    """Cold start to spread on; checks against the model and a triangle in lock."""
    b = await start(dut, case, ring, **plant)
    done = await b.run(CAL_CYCLES, until=spreading)
    attempt = last_pd_pulse(b)
    b.check(attempt is not None, "no pd pulse at start-up")
    result = await check_calibration(b, search_after_pd(b, attempt))
    return b, done, result


async def cold_start(dut, speed):
    case = f"cold_start_{speed:.2f}".replace(".", "p")
    ring = Ring(TABLE, speed=speed)
    reachable = not calibration.band_search(lambda band: ring.count(band, 0.9, 1024)).cal_fail
    b, done, result = await full_start(dut, case, ring)
    if not reachable:
        b.check(b.now.cal_fail == 1, "an unreachable ring did not end in cal_fail")
        b.finish("cal_fail as the model")
        return
    b.check(done and b.now.spread_on == 1, f"spread not on after {b.cycle} cycles (cal_done {b.now.cal_done}, "
                                            f"cal_fail {b.now.cal_fail}, locked {b.now.locked})")
    b.check(b.now.cal_done == 1 and b.now.locked == 1, "not calibrated and locked")
    release = analysis.changes(b.trace, "preset_en", 0)
    released = [cycle for cycle, value in release if value == 0]
    check_trim(b, released[-1] if released else 0, MISMATCH * 100)

    # calibration time, and the loop's acquisition from pfd_en
    spread_at = next((c for c, v in analysis.changes(b.trace, "spread_on", b.reset_at) if v == 1), None)
    start = getattr(result, "release", None) if result is not None else None
    timing = "no loop start seen"
    if spread_at is not None and start is not None:
        pfd_at = start["pfd_en"]
        locked_at = next((c for c, v in analysis.changes(b.trace, "locked", pfd_at) if v == 1), None)
        if locked_at is not None:
            timing = (f"spread on {spread_at - b.reset_at} cycles ({(spread_at - b.reset_at) / 100:.1f} us) after "
                      f"reset, centre held {start['held']} cycles, pfd_en {pfd_at - start['cp_en']} after cp_en, "
                      f"locked {locked_at - pfd_at} cycles after pfd_en")
    b.dut._log.info("%s: %s", case, timing)
    mark = b.cycle
    await b.run(TRIANGLE + 200)
    locked = [v for _, v in analysis.changes(b.trace, "locked", mark)]
    b.check(locked == [1], f"lock not held over a triangle of spread: {locked}")
    vc = b.vc_log[mark:]
    b.check(VC_RANGE[0] < min(vc) and max(vc) < VC_RANGE[1], f"vc {min(vc):.3f}..{max(vc):.3f} V at a rail")
    b.check(b.plant.guessed_ratios == 0, f"{b.plant.guessed_ratios} DIV cycles with a guessed ratio")
    bandwidth = b.plant.loop(b.now.band, b.now.icp).bandwidth_hz()
    b.finish(f"{timing}, band {b.now.band}, icp {b.now.icp}, trim {b.now.trim}, vc {min(vc):.3f}..{max(vc):.3f} V, "
             f"loop {bandwidth / 1e3:.0f} kHz on the band's chord Kvco")


# ---------------------------------------------------------------------- COLD STARTS
@cocotb.test()
async def cold_start_0p45(dut):
    await cold_start(dut, 0.45)


@cocotb.test()
async def cold_start_0p75(dut):
    await cold_start(dut, 0.75)


@cocotb.test()
async def cold_start_1p00(dut):
    await cold_start(dut, 1.0)


@cocotb.test()
async def cold_start_1p30(dut):
    await cold_start(dut, 1.3)


# ---------------------------------------------------------------------- BAND SEARCH
@cocotb.test()
async def target_within_step(dut):
    """The target at several places within one 17 MHz band step (review R2)."""
    b = None
    for place in (0.05, 0.3, 0.49, 0.51, 0.7, 0.95):
        ring = Ring(RingTable.synthetic(1e9 - (21 + place) * 17e6, 17e6, 100e6))
        if b is None:
            b = await start(dut, "target_within_step", ring)
        else:
            b.plant.ring = ring
            await b.write(CTRL, 0x0003 | 1 << 5)
        mark = b.cycle
        await b.run(20_000, until=lambda x: x.now.cal_fail or (x.now.psel == 2 and x.cycle > mark + 5000))
        attempt = last_pd_pulse(b)
        result = calibration.band_search(lambda band: ring.count(band, 0.9, 1024))
        miss = ring.count(result.band, 0.9, 1024) - 1024
        b.check(result.band in (21, 22) and not result.cal_fail and abs(miss) <= 17e6 * 1.024e-6 / 2 + 1,
                f"place {place}: model band {result.band} misses by {miss} counts")
        await b.run(LONG_WAIT)
        await check_calibration(b, search_after_pd(b, attempt))
    b.finish("6 places")



@cocotb.test()
async def ring_too_slow(dut):
    b, _, _ = await full_start(dut, "ring_too_slow", Ring(TABLE, speed=0.35))
    b.check(b.now.cal_fail == 1, "no cal_fail")
    b.finish("cal_fail, rail slow")


@cocotb.test()
async def ring_too_fast(dut):
    b, _, _ = await full_start(dut, "ring_too_fast", Ring(TABLE, speed=1.45))
    b.check(b.now.cal_fail == 1, "no cal_fail")
    b.finish("cal_fail, rail fast")


@cocotb.test()
async def negative_kvco(dut):
    """Frequency falling with vc (review R1): the Kvco count does not rise."""
    ring = Ring(RingTable.synthetic(1e9 - 30.4 * 17e6, 17e6, -90e6))
    b = await start(dut, "negative_kvco", ring)
    await b.run(CAL_CYCLES, until=ended)
    result = await check_calibration(b, search_after_pd(b, last_pd_pulse(b)), expect_fail_reason=analysis.FAIL_KVCO)
    b.check(b.now.cal_fail == 1, "no cal_fail")
    b.check(result is not None and getattr(result, "kvco_failed", False), "model's Kvco count did not fail")
    b.finish("cal_fail, Kvco")


@cocotb.test()
async def dead_band_bit(dut):
    """Band bit 2 has no effect, target in its hole (review E7)."""
    ring = Ring(TABLE, speed=1.04, dead_bits=4)
    b = await start(dut, "dead_band_bit", ring)
    await b.run(CAL_CYCLES, until=ended)
    result = await check_calibration(b, search_after_pd(b, last_pd_pulse(b)), expect_fail_reason=4)
    b.check(b.now.cal_fail == 1, "no cal_fail")
    b.finish(result.reason if result else "")


@cocotb.test()
async def counts_above_2047(dut):
    """First trials above 2047 counts (review E6): band 32 counts 2369 at speed 1.3 of the table,
    and past 4095 on a table whose upper half runs at 4.5-5 GHz: the counter saturates and the
    search still finds the band."""
    b, done, result = await full_start(dut, "counts_above_2047", Ring(TABLE, speed=1.3))
    first = b.log_path[0] if getattr(b, "log_path", None) else (None, 0)
    b.check(first[1] > 2047, f"first trial counts {first[1]}")
    b.check(done and b.now.spread_on == 1 and result is not None and not result.cal_fail, "no spread after lock")

    low = RingTable.synthetic(1e9 - 6.3 * 35e6, 35e6, 110e6)
    points = low.points[:16] + [[(0.3, 4.5e9 + 8e6 * (band - 16)), (1.5, 4.6e9 + 8e6 * (band - 16))]
                                for band in range(16, 64)]
    b.plant.ring = Ring(RingTable(points))
    await b.write(CTRL, 0x0003 | 1 << 5)
    await b.run(CAL_CYCLES, until=lambda x: x.now.cal_fail or (x.now.spread_on and x.cycle > b.cycle))
    attempt = last_pd_pulse(b)
    result = await check_calibration(b, search_after_pd(b, attempt))
    path = b.log_path
    b.check(path[0][1] > 4095, f"first trial counts {path[0][1]}, meant past 4095")
    b.check(result is not None and not result.cal_fail and result.band == 6, f"band {result.band if result else '-'}")
    b.finish(f"first trials {first[1]} and {path[0][1]} counts")


# ---------------------------------------------------------------------- LOCK
@cocotb.test()
async def lock_timeout(dut):
    """A dead pump: the loop never locks; three retries from the band search with the bias
    running, then cal_fail (review R9)."""
    b = await start(dut, "lock_timeout", Ring(TABLE), icp_gain=0.0)
    finished = await b.run(5 * (CAL_CYCLES + 32 * 1024), until=lambda x: x.now.cal_fail)
    b.check(finished and b.now.cal_fail == 1, "no cal_fail")
    pulses = [c for c, v in analysis.changes(b.trace, "pd", 0) if v == 1 and c > 0]
    retried = [c for c, v in analysis.changes(b.trace, "preset_en", 0) if v == 1 and c > 0]
    b.check(len(pulses) == 1, f"{len(pulses)} pd pulses, the start's alone wanted")
    b.check(len(retried) == 3, f"{1 + len(retried)} calibrations, 4 wanted")
    flags = await b.read(FLAGS)
    b.check((flags >> 1) & 7 == 3, f"retries {(flags >> 1) & 7}")
    b.check(flags >> 8 == analysis.FAIL_LOCK, f"reason {flags >> 8}")
    if retried:
        await check_calibration(b, search_after_release(b, retried[-1] - 1))
    b.finish(f"{1 + len(retried)} calibrations, {len(pulses)} pd pulse, reason {flags >> 8}")


@cocotb.test()
async def dead_ring(dut):
    """The bias stays stuck through the start's pd pulse: no DIV edge in a window, pd again, then
    the ring starts and the calibration ends as a cold start."""
    ring = Ring(TABLE)
    b = await start(dut, "dead_ring", ring, dead_pulses=1)
    done = await b.run(2 * CAL_CYCLES, until=spreading)
    pulses = [c for c, v in analysis.changes(b.trace, "pd", 0) if v == 1 and c > 0]
    b.check(len(pulses) == 2, f"{len(pulses)} pd pulses, 2 wanted (the start's and the dead window's)")
    b.check(done and b.now.spread_on == 1 and b.now.cal_done == 1, "not calibrated with spread on")
    flags = await b.read(FLAGS)
    b.check((flags >> 1) & 7 == 1, f"retries {(flags >> 1) & 7}, 1 wanted")
    if pulses:
        await check_calibration(b, search_after_pd(b, pulses[-1]))
    want = calibration.band_search(lambda band: ring.count(band, 0.9, 1024)).band
    b.check(b.now.band == want, f"band {b.now.band}, the model's {want}")
    b.finish(f"pd pulses at cycles {' '.join(map(str, pulses))}, band {b.now.band}, retries {(flags >> 1) & 7}")


@cocotb.test()
async def slip_during_spread(dut):
    """The ring slows 4% with spread on: a slip, lost, spread off, n = 10, a new calibration."""
    b, done, _ = await full_start(dut, "slip_during_spread", Ring(TABLE))
    b.check(done and b.now.spread_on, "spread not on")
    await b.run(1000)
    b.plant.ring.speed = 0.96
    mark = b.cycle
    await b.run(20_000, until=lambda x: x.now.locked == 0)
    lost_at = b.cycle
    b.check(b.now.locked == 0, "locked held with the ring 4% slow")
    await b.run(3)
    b.check(b.now.spread_on == 0, "spread still on after lost")
    b.check(b.now.trim == 0, f"trim {b.now.trim} after lost, 0 wanted")
    mash = dut.dut.u_mash
    held = [mash.e1.value.to_unsigned(), mash.e2.value.to_unsigned(), mash.e3.value.to_unsigned()]
    b.check(held == [0, 0, 1 << 19], f"MASH accumulators {held} after lost, cleared wanted")
    status = await b.read(STATUS)
    b.check(status >> 5 & 1 == 1, f"status lost bit not set ({status:#06x})")
    status = await b.read(STATUS)
    b.check(status >> 5 & 1 == 0, "lost bit not cleared by its read")
    ratios = {}
    b.hooks.append(lambda x: ratios.setdefault(x.now.n, x.cycle - lost_at)
                   if x.now.div_rstb and not x.now.spread_on and x.cycle > lost_at + 64 else None)
    recovered = await b.run(2 * CAL_CYCLES, until=lambda x: x.now.spread_on == 1)
    b.hooks.pop()
    b.check(set(ratios) <= {10}, "n between lost and spread on took " + ", ".join(
        f"{n} (first {at} cycles after lost)" for n, at in sorted(ratios.items())))
    b.check(recovered and b.now.locked, "no recovery to lock and spread")

    # bias, ring and divider kept running (fourth review F5)
    pd_seen = analysis.changes(b.trace, "pd", mark)
    b.check(pd_seen == [(mark, 0)], f"pd after the slip: {pd_seen[:4]}")
    reset_seen = analysis.changes(b.trace, "div_rstb", mark)
    b.check(reset_seen == [(mark, 1)], f"div_rstb after the slip: {reset_seen[:4]}")
    rises = [r for r in b.plant.rises if r >= rise_ps(mark)] + [b.plant.t]
    gap = max(y - x for x, y in zip(rises, rises[1:]))
    b.check(gap <= 2 * REF_PS, f"DIV edges up to {gap / 1000:.1f} ns apart after the slip, 20 ns at most")
    await check_calibration(b, search_after_release(b, mark))
    b.finish(f"lost at {lost_at - mark} cycles, recalibrated to band {b.now.band}, pd low, "
             f"DIV edges at most {gap / 1000:.1f} ns apart")


@cocotb.test()
async def override_release(dut):
    """The loop's start with the pump code written: straight after the band search, which held
    the centre preset throughout; then with band and code written: the centre preset's hold
    once the bias has settled."""
    b = await start(dut, "override_release", Ring(TABLE))
    await b.run(4)                                    # the register port leaves reset
    detail = []
    for name, control in (("icp", 1 << 3), ("band and icp", 1 << 2 | 1 << 3)):
        await b.write(BAND_SET, b.now.band)
        await b.write(ICP_SET, 3)
        await b.write(CTRL, 0x0003 | control | 1 << 5)
        mark = b.cycle
        done = await b.run(CAL_CYCLES, until=lambda x: x.cycle > mark + 8 and (x.now.cal_fail or x.now.cal_done))
        b.check(done and b.now.cal_done == 1 and b.now.locked == 1, f"{name} written: not calibrated and locked")
        counted = [v for _, v in analysis.changes(b.trace, "psel", mark)]
        b.check(counted == [1], f"{name} written: presets {counted}, the centre alone wanted")
        r = check_release(b, mark, 3)
        if r is not None:
            detail.append(f"{name} written: centre held {r['held']} cycles")
    b.finish(", ".join(detail))


@cocotb.test()
async def temperature_ramp(dut):
    """Calibrated at -40 C, then a ramp to 125 C in lock with spread on."""
    ring = Ring(TABLE, temperature=-40.0)
    b, done, _ = await full_start(dut, "temperature_ramp", ring)
    b.check(done and b.now.spread_on, "spread not on")
    cycles = 60_000
    mark = b.cycle

    def heat(x):
        x.plant.ring.temperature = -40.0 + 165.0 * min(1.0, (x.cycle - mark) / cycles)

    b.hooks.append(heat)
    await b.run(cycles + 2000)
    b.hooks.pop()
    locked = [v for _, v in analysis.changes(b.trace, "locked", mark)]
    b.check(locked == [1], f"lock lost during the ramp: {locked}")
    vc = b.vc_log[mark:]
    b.check(VC_RANGE[0] < min(vc) and max(vc) < VC_RANGE[1], f"vc {min(vc):.3f}..{max(vc):.3f} V")
    b.finish(f"vc {vc[0]:.3f} -> {vc[-1]:.3f} V")


# ---------------------------------------------------------------------- RATIO
def mean(values):
    return sum(values) / len(values) if values else math.nan


async def check_ratio(b, ring, ratio, mark, done):
    """The calibration started after MARK at n_int RATIO: the model's band on the plant's counts,
    n = RATIO from the band search to spread on, the output at RATIO x 100 MHz before spread on
    and at the modulator's mean ratio over a triangle of spread."""
    search = search_after_pd(b, last_pd_pulse(b))
    result = await check_calibration(b, search)
    want = calibration.band_search(lambda band: ring.count(band, 0.9, 1024, ratio=ratio))
    b.check(done and b.now.spread_on == 1 and b.now.locked == 1, f"n_int {ratio}: not locked with spread on")
    b.check(result is not None and result.band == want.band == b.now.band,
            f"n_int {ratio}: band {b.now.band}, model {want.band} at ratio {ratio}")
    spread_at = next((c for c, v in analysis.changes(b.trace, "spread_on", mark) if v == 1 and c > mark), None)
    if search is None or spread_at is None:
        b.check(False, f"n_int {ratio}: no band search or spread on seen")
        return ""
    ratios = {v for _, v in analysis.changes(b.trace, "n", search + 64, spread_at)}
    b.check(ratios == {ratio}, f"n_int {ratio}: n took {sorted(ratios)} from the band search to spread on")
    released = [c for c, v in analysis.changes(b.trace, "preset_en", mark) if v == 0 and c > mark]
    check_trim(b, released[-1] if released else mark, MISMATCH * 100)
    before = mean(b.frequency_log[spread_at - 200:spread_at])
    b.check(abs(before / (ratio * 1e8) - 1) <= 1e-4, f"n_int {ratio}: {before / 1e6:.3f} MHz before spread on")

    offsets = []
    handle = profile(b.dut)
    b.hooks.append(lambda x: offsets.append(handle.value.to_unsigned()))
    start_at = b.cycle
    await b.run(TRIANGLE)
    b.hooks.pop()
    spread = mean(b.frequency_log[start_at + 1:start_at + 1 + TRIANGLE])
    expected = 1e8 * (ratio - mean(offsets) / 2 ** 20)
    b.check(abs(spread / expected - 1) <= 2e-4,
            f"n_int {ratio}: {spread / 1e6:.3f} MHz over a triangle, modulator's mean {expected / 1e6:.3f}")
    locked = [v for _, v in analysis.changes(b.trace, "locked", spread_at)]
    b.check(locked == [1], f"n_int {ratio}: lock not held over a triangle: {locked}")
    vc = b.vc_log[start_at:]
    b.check(VC_RANGE[0] < min(vc) and max(vc) < VC_RANGE[1], f"vc {min(vc):.3f}..{max(vc):.3f} V at a rail")
    b.check(b.plant.guessed_ratios == 0, f"{b.plant.guessed_ratios} DIV cycles with a guessed ratio")
    bandwidth = b.plant.loop(b.now.band, b.now.icp, n=ratio).bandwidth_hz()
    return (f"n_int {ratio}: band {b.now.band}, icp {b.now.icp}, trim {b.now.trim}, {before / 1e6:.3f} MHz "
            f"before spread, {spread / 1e6:.3f} over a triangle (modulator {expected / 1e6:.3f}), "
            f"loop {bandwidth / 1e3:.0f} kHz on the band's chord Kvco")


async def ratio_start(dut, ratio):
    ring = Ring(TABLE)
    b = await start(dut, f"ratio_{ratio}", ring)
    await b.run(4)
    await b.write(N_INT, ratio)
    read = await b.read(N_INT)
    b.check(read == ratio, f"n_int written {ratio}: reads {read}")
    flags = await b.read(FLAGS)
    b.check(flags & 1 == 0, f"n_int written {ratio}: clamp flag set")
    await b.write(CTRL, 0x0003 | 1 << 5)
    mark = b.cycle
    done = await b.run(CAL_CYCLES, until=lambda x: x.cycle > mark + 8 and spreading(x))
    detail = await check_ratio(b, ring, ratio, mark, done)
    b.finish(detail)


@cocotb.test()
async def ratio_9(dut):
    await ratio_start(dut, 9)


@cocotb.test()
async def ratio_11(dut):
    await ratio_start(dut, 11)


@cocotb.test()
async def ratio_write_in_lock(dut):
    """n_int written in lock with spread on: n stays at 10 until a recalibration takes 11."""
    ring = Ring(TABLE)
    b, done, _ = await full_start(dut, "ratio_write_in_lock", ring)
    b.check(done and b.now.spread_on == 1, "spread not on")
    mark = b.cycle
    await b.write(N_INT, 11)
    taken = set()
    integer = set()
    seq, ssc = dut.dut.u_seq.ratio, dut.dut.u_ssc.n_int
    b.hooks.append(lambda x: (taken.add(seq.value.to_unsigned()), integer.add(ssc.value.to_unsigned())))
    await b.run(2 * TRIANGLE)
    b.hooks.pop()
    b.check(taken == {10} and integer == {9}, f"ratio {sorted(taken)}, integer part {sorted(integer)} after the write")
    locked = [v for _, v in analysis.changes(b.trace, "locked", mark)]
    b.check(locked == [1], f"lock not held after the write: {locked}")
    words = {v for _, v in analysis.changes(b.trace, "n", mark)}
    b.check(min(words) >= 6 and max(words) <= 14, f"n took {sorted(words)} after the write")
    held = mean(b.frequency_log[mark:mark + 2 * TRIANGLE])
    b.check(abs(held / 1e9 - 1) <= 0.004, f"{held / 1e6:.3f} MHz after the write")
    await b.write(CTRL, 0x0003 | 1 << 5)
    again = b.cycle
    done = await b.run(CAL_CYCLES, until=lambda x: x.cycle > again + 8 and spreading(x))
    detail = await check_ratio(b, ring, 11, again, done)
    b.finish(f"{held / 1e6:.3f} MHz over two triangles after the write; then {detail}")


# ---------------------------------------------------------------------- SPREAD AND REGISTERS
def profile(dut):
    return dut.dut.u_ssc.offset


@cocotb.test()
async def spread_writes(dut):
    """Step and depth written mid-triangle take effect at D = 0; out-of-range writes clamp and
    flag, never wrap (review R10)."""
    b, done, _ = await full_start(dut, "spread_writes", Ring(TABLE))
    b.check(done and b.now.spread_on, "spread not on")
    offsets = []
    handle = profile(dut)
    b.hooks.append(lambda x: offsets.append(handle.value.to_unsigned()))
    await b.run(800)                                  # mid-way down the first triangle
    mark = len(offsets)
    await b.write(STEP, 50)
    await b.write(DEPTH, 30000)
    await b.run(2 * TRIANGLE + 400)
    seq = offsets[mark:]
    zero = next((i for i, d in enumerate(seq) if d == 0), None)
    b.check(zero is not None, "D never returned to 0")
    if zero is not None:
        before = [y - x for x, y in zip(seq[:zero], seq[1:zero]) if y != x]
        after = seq[zero:]
        b.check(max(seq[:zero] + [0]) <= 52371 and all(abs(d) == 33 or d in (0,) or abs(d) < 33 for d in before),
                f"old triangle's steps {sorted(set(before))}")
        b.check(max(after) == 30000, f"new depth {max(after)}, 30000 written")
        steps = {abs(y - x) for x, y in zip(after, after[1:]) if y != x}
        b.check(max(steps) == 50, f"new steps {sorted(steps)}")
    for addr, value, want in ((STEP, 0, 1), (STEP, 5000, 1023), (DEPTH, 60000, 52371), (BAND_SET, 100, 63),
                              (ICP_SET, 99, 15), (TRIM_SET, -100, -16), (TRIM_SET, 300, 15), (N_INT, 2, 9),
                              (N_INT, 20, 11), (N_INT, 8, 9), (N_INT, 12, 11), (TRIM_SET, 0x8000, -16)):
        await b.write(addr, value)
        read = await b.read(addr)
        got = signed5(read) if addr == TRIM_SET else read
        b.check(got == want, f"register {addr} written {value}: reads {got}, {want} wanted")
        flags = await b.read(FLAGS)
        b.check(flags & 1 == 1, f"register {addr} written {value}: no clamp flag")
        flags = await b.read(FLAGS)
        b.check(flags & 1 == 0, f"register {addr}: clamp flag not cleared by its read")
    b.hooks.pop()
    b.check(max(offsets) <= 52371, f"D reached {max(offsets)}")
    b.finish(f"D max {max(offsets)}")


@cocotb.test()
async def spread_on_off(dut):
    """Spread off mid-triangle ends at D = 0, then n is 10 on every cycle (review R11); back on."""
    b, done, _ = await full_start(dut, "spread_on_off", Ring(TABLE))
    b.check(done and b.now.spread_on, "spread not on")
    await b.run(700)
    await b.write(CTRL, 0x0001)
    handle = profile(dut)
    off_at = None
    ratios = set()

    def watch(x):
        nonlocal off_at
        if off_at is None and not x.now.spread_on:
            off_at = x.cycle
            x.check(handle.value.to_unsigned() == 0, "spread off with D not 0")
        if off_at is not None and x.cycle > off_at + 16:
            ratios.add(x.now.n)

    b.hooks.append(watch)
    await b.run(TRIANGLE + 4000)
    b.hooks.pop()
    b.check(off_at is not None, "spread never went off")
    b.check(ratios == {10}, f"n took {sorted(ratios)} with spread off")
    b.check(b.now.locked == 1, "lock lost with spread off")
    await b.write(CTRL, 0x0003)
    back = await b.run(2000, until=lambda x: x.now.spread_on == 1)
    b.check(back, "spread not back on")
    await b.run(TRIANGLE)
    b.check(b.now.locked == 1 and [v for _, v in analysis.changes(b.trace, "locked", off_at or 0)] == [1],
            "lock lost across spread off and on")
    b.finish("n 10 with spread off")


@cocotb.test()
async def order_stuck(dut):
    """The PFD's order flop stuck at 1: the trim runs to -16 and is flagged (review R13)."""
    b = await start(dut, "order_stuck", Ring(TABLE))
    b.plant.order_stuck = 1
    done = await b.run(CAL_CYCLES, until=spreading)
    b.check(done and b.now.cal_done == 1, "calibration did not end")
    released = [c for c, v in analysis.changes(b.trace, "preset_en", 0) if v == 0]
    want, asked = analysis.trim_trials(100.0)
    tried = [v for _, v in analysis.changes(b.trace, "trim", released[-1] if released else 0)]
    b.check(b.now.trim == want == -16, f"trim {b.now.trim}, model {want}")
    b.check(b.now.trim_flag == 1, "trim_flag not set")
    result_trim = await b.read(RESULT_TRIM)
    b.check(signed5(result_trim) == -16, f"result_trim {signed5(result_trim)}")
    b.finish(f"trims {tried}")


@cocotb.test()
async def order_random(dut):
    """The order bit drawn at random each cycle (fixed seed): the logic's count of ones at every
    decision equals the plant's bits in the vote window, and the trim the model's on them."""
    b = await start(dut, "order_random", Ring(TABLE))
    b.plant.order_noise = random.Random(20261224)
    done = await b.run(CAL_CYCLES, until=spreading)
    b.check(done and b.now.cal_done == 1, "calibration did not end")
    released = [c for c, v in analysis.changes(b.trace, "preset_en", 0) if v == 0]
    check_trim(b, released[-1] if released else 0, None)
    tried = [v for _, v in analysis.changes(b.trace, "trim", released[-1] if released else 0)]
    b.finish(f"trims {tried}")


@cocotb.test()
async def reset_mid_calibration(dut):
    """Reset asserted mid band search and mid Kvco count: every output at its reset value."""
    b = await start(dut, "reset_mid_calibration", Ring(TABLE))
    for when in (2000 + 2560 + 3000, 2000 + 2560 + 8 * 1040 + 3000):
        await b.run(when)
        dut.rstb.value = 0
        await b.step()
        await b.step()
        for name, value in OUTPUT_RESETS.items():
            b.check(getattr(b.now, name) == value, f"reset at {when}: {name} = {getattr(b.now, name)}, {value} wanted")
        await b.run(4)
        dut.rstb.value = 1
    done = await b.run(CAL_CYCLES, until=spreading)
    b.check(done and b.now.spread_on == 1, "no calibration after the resets")
    await check_calibration(b, search_after_pd(b, last_pd_pulse(b)))
    b.finish("outputs at reset values")


@cocotb.test()
async def register_resets(dut):
    """Reset values of the register map, read back through the port."""
    b = await start(dut, "register_resets", Ring(TABLE))
    dut.rstb.value = 0
    for addr, want in RESETS.items():
        value = await b.read(addr)
        b.check(value == want, f"register {addr} reads {value:#06x} in reset, {want:#06x} wanted")
    dut.rstb.value = 1
    await b.run(4)
    for addr, want in RESETS.items():
        value = await b.read(addr)
        b.check(value == want, f"register {addr} reads {value:#06x} after reset, {want:#06x} wanted")
    status = await b.read(STATUS)
    b.check(status & 0x3F == 0, f"status {status:#06x} after reset")
    flags = await b.read(FLAGS)
    b.check(flags == 0, f"flags {flags:#06x} after reset")
    b.finish("map reset values")

