import math

from model import calibration

BIAS_SETTLE = calibration.rtl_parameter("BIAS_SETTLE", "citrell_logic")
PRESET_HOLD, PUMP_SETTLE = calibration.release_timing()
COUNT_GAP = 16           # ref cycles from a band change to its count
SHORT = calibration.BAND_CYCLES
LONG = calibration.KVCO_CYCLES
SYNC = 3                 # a DIV count read at edge e holds the DIV edges before edge e - 3
TRIM_SETTLE = 128        # cycles from a trim trial to its first vote
VOTES = 256
TRIAL = TRIM_SETTLE + 1 + VOTES - 1
# A vote at edge v counts the PFD's event at edge v - 3: the order latch settles after its own
# edge, then two synchroniser flops. The plant's cycle c holds the event at edge c + 1.
ORDER_LAG = 4
BAND_LAG = 1             # the band output is registered once more than the search's own band
REASONS = {"slow": 1, "fast": 2, "does not rise": 3, "misses": 4}
FAIL_KVCO, FAIL_LOCK, FAIL_NO_DIV = 5, 6, 7


class TraceError(Exception):
    """The logic's outputs do not show the step that the analysis looks for."""


def changes(trace, name, start=0, end=None):
    """[(START, value there)] and then (cycle, value) at each change of NAME before END; TRACE is
    a list of (cycle, controls), one entry a change of any output."""
    out = []
    for cycle, c in trace:
        if end is not None and cycle >= end:
            break
        value = getattr(c, name)
        if cycle <= start:
            out = [(start, value)]
        elif not out or value != out[-1][1]:
            out.append((cycle, value))
    return out


def value_at(trace, name, cycle):
    value = None
    for at, c in trace:
        if at > cycle:
            break
        value = getattr(c, name)
    return value


def search_after_pd(trace, attempt):
    """First cycle of the band search that the pd pulse at cycle ATTEMPT starts: the bias's
    settling after pd falls."""
    pd_fall = next((cycle for cycle, value in changes(trace, "pd", attempt) if value == 0 and cycle > attempt), None)
    if pd_fall is None:
        raise TraceError(f"no pd pulse ends after cycle {attempt}")
    return pd_fall + BIAS_SETTLE


def search_after_release(trace, after):
    """First cycle of the band search that a lost lock or a lock timeout after cycle AFTER starts
    with the bias running: the filter's preset taken again."""
    start = next((cycle for cycle, value in changes(trace, "preset_en", after) if value == 1 and cycle > after), None)
    if start is None:
        raise TraceError(f"the preset is not taken again after cycle {after}")
    return start


def band_windows(trace, start):
    """Count windows (first, last) of the band search that starts near cycle START: the first
    window closes one cycle before the first band change after the preset hold, each later one
    opens COUNT_GAP cycles after the previous closed. Eight windows at most."""
    earliest = start + PRESET_HOLD + SHORT - 8
    first = next((cycle for cycle, _ in changes(trace, "band", earliest)[1:]), None)
    if first is None:
        raise TraceError(f"the band does not change after cycle {earliest}")
    close = first - BAND_LAG
    windows = [(close - SHORT, close)]
    for _ in range(7):
        open_ = windows[-1][1] + COUNT_GAP
        windows.append((open_, open_ + SHORT))
    return windows


def kvco_windows(trace, after):
    """(lo window, hi window, psel changes seen) of the Kvco count that starts after cycle AFTER."""
    seen = changes(trace, "psel", after)
    to_lo = next((cycle for cycle, value in seen if value == 0 and cycle > after), None)
    if to_lo is None:
        raise TraceError(f"psel never selects the low preset after cycle {after}")
    lo = (to_lo + PRESET_HOLD, to_lo + PRESET_HOLD + LONG)
    hi = (lo[1] + PRESET_HOLD, lo[1] + PRESET_HOLD + LONG)
    return lo, hi, seen


def release(trace, after):
    """The loop's start after cycle AFTER: {"fall": preset_en's fall, "cp_en", "pfd_en": their
    rises, "held": cycles of unchanged preset (psel and preset_en) with the bias settled before
    the fall, "psel": the preset held, "icp_set": icp's last change before cp_en rises,
    "icp_moves": changes of icp from cp_en's rise to pfd_en's}."""
    def first(name, value):
        return next((cycle for cycle, v in changes(trace, name, after) if v == value and cycle > after), None)

    fall, cp_rise, pfd_rise = first("preset_en", 0), first("cp_en", 1), first("pfd_en", 1)
    if None in (fall, cp_rise, pfd_rise):
        raise TraceError(f"preset_en falls at {fall}, cp_en rises at {cp_rise}, pfd_en at {pfd_rise} after {after}")
    last = max(cycle for name in ("preset_en", "psel") for cycle, _ in changes(trace, name, 0, fall))
    pd_falls = [cycle for cycle, value in changes(trace, "pd", 0, fall) if value == 0 and cycle > 0]
    if pd_falls:
        last = max(last, pd_falls[-1] + BIAS_SETTLE)
    icp = changes(trace, "icp", 0, cp_rise + 1)
    return {"fall": fall, "cp_en": cp_rise, "pfd_en": pfd_rise, "held": fall - last,
            "psel": value_at(trace, "psel", fall - 1), "icp_set": icp[-1][0] if len(icp) > 1 else 0,
            "icp_moves": len(changes(trace, "icp", cp_rise, pfd_rise + 1)) - 1}


def window_count(plant, window, rise_ps):
    """DIV edges that the logic's count over WINDOW holds, from the plant's own edges."""
    first, last = window
    return plant.count_rises(rise_ps(first - SYNC), rise_ps(last - SYNC))


def reason_code(text):
    for key, code in REASONS.items():
        if key in text:
            return code
    raise ValueError(f"no reason code for {text!r}")


def held_cycles(trace, window, tau_s, period_s=10e-9):
    """Cycles from the last change of preset_en or psel before the window's first counted edge,
    and the cycles that six time constants of the preset path take."""
    start = window[0] - SYNC
    last = 0
    for name in ("preset_en", "psel"):
        for cycle, _ in changes(trace, name, 0, start + 1):
            last = max(last, cycle)
    return start - last, math.ceil(6 * tau_s / period_s)


def trim_trials(offset_pct, bits=5, votes=256):
    """calibration.trim_sar on a loop whose static phase offset has the sign of TRIM_STEP t +
    OFFSET_PCT / 100 (order 1 while UP is too strong): (result, the trims tried in order)."""
    asked = []

    def order_at(trim):
        if not asked or asked[-1] != trim:
            asked.append(trim)
        return 100 * calibration.TRIM_STEP * trim + offset_pct > 0

    return calibration.trim_sar(order_at, bits=bits, votes=votes), asked


def trim_votes(trace, after):
    """(trial trims seen, [(first, last) cycles of the plant's order bits each trial votes on])
    for the trim that starts after cycle AFTER. The first trial (trim 0) is seen by the first
    change of the trim output, one cycle after its decision."""
    seen = changes(trace, "trim", after)
    if len(seen) < 2:
        raise TraceError(f"the trim output does not change after cycle {after}")
    start = seen[1][0] - 1 - TRIAL
    trials = [seen[0][1]] + [value for _, value in seen[1:]]
    windows = []
    for k in range(len(trials)):
        first_vote = start + k * TRIAL + TRIM_SETTLE + 1
        windows.append((first_vote - ORDER_LAG, first_vote - ORDER_LAG + VOTES))
    return trials, windows


def trim_against_model(order_log, trials, windows, bits=5):
    """calibration.trim_sar on the plant's order bits in the logic's vote windows: (result, the
    trials it asked for, mismatches between them and TRIALS)."""
    asked, stream = [], []

    def order_at(trim):
        if not stream:
            asked.append(trim)
            k = len(asked) - 1
            if k >= len(windows):
                raise TraceError(f"the model asks for trial {k + 1}; the logic ran {len(windows)}")
            first, last = windows[k]
            stream.extend(order_log[first:last])
        return stream.pop(0)

    result = calibration.trim_sar(order_at, bits=bits, votes=VOTES)
    return result, asked
