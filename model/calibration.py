"""The logic's calibration steps in Python (the architecture, "Logic": citrell_band, citrell_seq,
citrell_trim): band search, Kvco count, pump range and pump trim. One function a step, each
deterministic and each taking the plant as a callback, so that the logic's bench, the model and
the loop bench run the same algorithm.

Band search (6 bits, counts of DIV edges over 1024 reference cycles at the centre preset;
1024 counts = 1.0 GHz, one count = 0.98 MHz; frequency rises with the band code):
    SAR from the top bit: a trial band b | 2^k is kept while its count <= target (still slow
    or exact); the result b is the highest band not above target, with the count of its kept
    trial (band 0, kept by no trial, is counted after the search). Then a count at b + 1
    (always a new count, though its trial may have been counted), and the nearer of the two
    to the target is kept (a tie keeps b).
    cal_fail: the search rails (b = 63 still slow, b = 0 still fast); the count does not rise
    from b to b + 1 (review R1); the kept band misses the target by more than MISS_LIMIT counts,
    a fixed bound from the band table (half the widest step + 2 counts). A bound from the step
    between the visited bands can never fire, since the nearer band is always within half of it.
Kvco count (two presets, CYCLES reference cycles each, counts of DIV edges):
    Kvco = (c_hi - c_lo) * N * fref / CYCLES / (v_hi - v_lo);  cal_fail if c_hi - c_lo <= 0.
Pump range (4 bits): the code whose Icp(code) * Kvco is nearest the target by ratio,
    |ln(Icp Kvco / target)|; a tie goes to the smaller current.
    Default law, the pump cell's: Icp = ibias * (10 + c[2:0]) / (30 - 13 c[3]).
Trim (signed 5 bits, -16..15, UP = DN (1 + TRIM_STEP t), -32% to +30%): SAR on the offset
    code t + 16 from its top bit; each decision takes `votes` reference cycles of the PFD's
    order output (1: div's edge came first in lock, so UP is too strong); a trial is kept
    unless more than half of its votes are 1. The result is the largest trim at which UP is
    not yet too strong.
Release (citrell_seq): after the Kvco count the centre preset is held PRESET_HOLD reference
    cycles (the band search's own hold), then preset_en falls as cp_en rises, on the pump code
    already applied, and pfd_en rises PUMP_SETTLE cycles later. release_timing() reads both
    from the RTL, so that a bench starts the loop as the logic releases it.
"""
import math
import pathlib
import re
from dataclasses import dataclass, field

BAND_BITS = 6
BAND_CYCLES = 1024
KVCO_CYCLES = 4096
N_RATIO = 10
FREF = 100e6
IBIAS = 10e-6            # the pump's reference current (bias cell)
TRIM_STEP = 0.02         # UP's share a trim code (the pump cell's legs of 2 units in 100)
# Set on the model bench's cases at tt, ss_hot and ff_cold (calibration at -40 / 27 / 125 C
# crossed with running there, 1000 and 995 MHz, the pump's gain near lock 1.06-1.09x its DC
# current). Kvco counts 91.1-110.7 MHz/V; the law's codes change at Icp 3.496 / 3.830 / 4.163 uA
# (codes 0/1, 1/2, 2/3), so every target in 372.7-379.4 gives the same codes: 1 at tt, 0-1 at
# ss_hot, 1-2 at ff_cold. At 297 (code 0 everywhere) the bandwidth spans 216-275 kHz, at 380
# (ff_cold calibrated at 125 C takes code 3) 237-358 kHz, against the 231-354.5 kHz of the
# row's window with 10% margin (model bench, signoff sim at each target).
GAIN_TARGET = 3.76e-6 * 100e6
# Band search miss bound in counts of 1024 cycles, the logic's MISS_LIMIT: half a 76-count step
# + 2. The tt ring table's widest step is band 1 to 2, 34.6 MHz at vc 0.3 V and 37.9 at 1.5 V
# (about 37 counts at 0.9 V between them), so the bound holds for rings up to 2.05 times that fast.
MISS_LIMIT = 40
RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl"


@dataclass
class BandResult:
    band: int
    path: list = field(default_factory=list)      # (band, count) in the order counted
    cal_fail: bool = False
    reason: str = ""


@dataclass
class KvcoResult:
    kvco_hz_per_v: float
    counts: tuple
    cal_fail: bool = False


def _count(count_at, band, path):
    value = count_at(band)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"count at band {band}: {value!r} is not a count")
    path.append((band, value))
    return value


def band_search(count_at, bits=BAND_BITS, target=1024, miss_limit=MISS_LIMIT):
    """Binary search over BITS band bits on COUNT_AT(band) -> int; see the module's text."""
    top = (1 << bits) - 1
    path = []
    band, c_b = 0, None
    for k in reversed(range(bits)):
        trial = band | (1 << k)
        count = _count(count_at, trial, path)
        if count <= target:
            band, c_b = trial, count
    if c_b is None:                                   # no bit kept: band 0 not counted yet
        c_b = _count(count_at, 0, path)
    if band == top:
        if c_b < target:
            return BandResult(band, path, True, f"rail: band {top} still slow ({c_b} < {target})")
        return BandResult(band, path)
    if band == 0 and c_b > target:
        return BandResult(band, path, True, f"rail: band 0 still fast ({c_b} > {target})")
    c_next = _count(count_at, band + 1, path)
    if c_next <= c_b:
        return BandResult(band, path, True, f"count does not rise from band {band} ({c_b}) to {band + 1} ({c_next})")
    chosen, count = (band, c_b) if abs(c_b - target) <= abs(c_next - target) else (band + 1, c_next)
    if abs(count - target) > miss_limit:
        return BandResult(chosen, path, True, f"band {chosen} misses by {count - target} counts (limit {miss_limit:g})")
    return BandResult(chosen, path)


def kvco_count(count_at_vc, v_lo=0.75, v_hi=1.05, cycles=KVCO_CYCLES, n=N_RATIO, fref=FREF):
    """Kvco (Hz/V) from COUNT_AT_VC(v, cycles) -> DIV edges in CYCLES reference cycles at the
    preset v, at v_lo then v_hi; cal_fail when the count does not rise (negative Kvco, R1)."""
    counts = []
    for v in (v_lo, v_hi):
        value = count_at_vc(v, cycles)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"count at {v} V: {value!r} is not a count")
        counts.append(value)
    diff = counts[1] - counts[0]
    kvco = diff * n * fref / cycles / (v_hi - v_lo)
    return KvcoResult(kvco, tuple(counts), diff <= 0)


def pump_law(code, ibias=IBIAS):
    """The pump cell's range law: Icp = ibias * (10 + code[2:0]) / (30 - 13 code[3])."""
    return ibias * (10 + (code & 7)) / (30 - 13 * ((code >> 3) & 1))


def pump_range(kvco_hz_per_v, icp_of_code=pump_law, target=GAIN_TARGET, codes=range(16)):
    """The code (0..15) whose icp_of_code(code) * Kvco is nearest TARGET by ratio; a tie goes to
    the smaller current. Kvco must be positive."""
    if not (isinstance(kvco_hz_per_v, (int, float)) and math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise ValueError(f"Kvco {kvco_hz_per_v!r}: must be positive (a failed Kvco count is cal_fail)")
    best = None
    for code in codes:
        icp = icp_of_code(code)
        if not icp > 0:
            raise ValueError(f"pump current {icp!r} at code {code}")
        key = (round(abs(math.log(icp * kvco_hz_per_v / target)), 12), icp)
        if best is None or key < best[0]:
            best = (key, code)
    return best[1]


def trim_sar(order_at, bits=5, votes=256):
    """Signed trim (-2^(bits-1) .. 2^(bits-1)-1) by SAR; ORDER_AT(trim) -> the order flop's bit
    for one reference cycle at that trim, asked VOTES times a decision."""
    offset = 1 << (bits - 1)
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        ones = sum(1 for _ in range(votes) if order_at(trial - offset))
        if ones <= votes // 2:
            code = trial
    return code - offset


def rtl_parameter(name, module, rtl=RTL):
    """The default of `parameter int NAME = value` in RTL/MODULE.sv."""
    path = pathlib.Path(rtl) / f"{module}.sv"
    pattern = rf"^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*(?:,|\)|//|$)"
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} defaults of parameter {name}")
    return int(found[0])


def release_timing(rtl=RTL):
    """(PRESET_HOLD, PUMP_SETTLE) in reference cycles: the centre preset's hold before the loop
    starts, as citrell_logic gives it to the sequencer, and cp_en to pfd_en in citrell_seq."""
    return rtl_parameter("PRESET_HOLD", "citrell_logic", rtl), rtl_parameter("PUMP_SETTLE", "citrell_seq", rtl)
