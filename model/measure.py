"""Block measurements for the model: frequency per window, counts, kick phase shifts, tuning
tables, local gain, the filter from its transimpedances, and device noise densities.

Every input is checked; anything that gives no trustworthy figure raises MeasureError: a missing,
empty or garbled signal, NaN, time that does not increase, a window with too few crossings, a
kicked run whose crossings cannot be paired with the reference run's.

    rising crossings     t_c = t_i - v_i (t_i+1 - t_i) / (v_i+1 - v_i)   (linear between samples)
    frequency in window  f = m / (t_c[2m] - t_c[0]), m = (n - 1) // 2 whole periods over the n
                         crossings (either direction) inside it
    count                floor(f cycles / (N fref)): DIV edges in CYCLES reference cycles
    kick phase shift     d_k = mean(t_kicked - t_ref) over the crossings (either direction) in
                         the window after kick k;
                         dphi_k = -2 pi f0 (d_k - d_k-1), positive when crossings come early
    node capacitance     C = mean over kicks of dq / dv, dv the kicked node's step from a margin
                         before the kick to a margin after its end, against the reference read
                         d_k-1 earlier
    local gain           slope of the parabola through the three table points nearest vc
                         (the nearest and one each side)
    grid span            the grid points that those two read for a set of vc: at each, the
                         parabola's three or the interpolation's two (below, above; on a point,
                         it and the one below), the end's at an end; least to greatest
    filter               R1, C1, C2, R3, C3 fitted to Z(vcp) and Z(vc) of an .ac of the cell
    device noise         S(f) = S_w + K / f, least squares over the .noise points
    sensitivity          df/dx = (f(x + h) - f(x - h)) / 2h, the two halves within a share
                         of the whole change (linear over the steps)
    noise by group       each element's .noise contribution (V^2/Hz at the output) summed by
                         group; the elements must add up to the output's total
"""
import math
import re

import numpy as np


class MeasureError(ValueError):
    """A measurement that gives no trustworthy figure."""


def signal(t, v, name="signal"):
    """T, V as checked float arrays: one dimension, equal length >= 2, finite, time rising."""
    if t is None or v is None:
        raise MeasureError(f"{name}: missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from error
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"{name}: expected two one-dimensional arrays of equal length")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase at sample {int(np.argmax(np.diff(t) <= 0)) + 1}")
    return t, v


def crossings(t, v, level=0.0, name="signal", both=False):
    """Times where V rises (BOTH: rises or falls) through LEVEL, interpolated between samples."""
    t, v = signal(t, v, name)
    x = v - level
    up = (x[:-1] < 0) & (x[1:] >= 0)
    i = np.nonzero(up | ((x[:-1] >= 0) & (x[1:] < 0)) if both else up)[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def window_frequency(t, v, start, stop, periods=2, level=0.0, name="signal"):
    """Frequency (Hz) over the whole periods between crossings of one direction inside
    [START, STOP] (either direction may start: m = (n - 1) // 2 periods from the first of n
    crossings); at least PERIODS periods, and the record must reach past STOP."""
    t, v = signal(t, v, name)
    if not stop > start:
        raise MeasureError(f"{name}: window {start:g}-{stop:g} s is empty")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"{name}: record {t[0]:g}-{t[-1]:g} s does not cover {start:g}-{stop:g} s")
    tc = crossings(t, v, level, name, both=True)
    tc = tc[(tc >= start) & (tc <= stop)]
    m = (tc.size - 1) // 2
    if m < periods:
        raise MeasureError(f"{name}: {tc.size} crossings in {start * 1e9:.2f}-{stop * 1e9:.2f} ns, "
                           f"need {2 * periods + 1}")
    return m / (tc[2 * m] - tc[0])


def window_flatness(t, v, start, stop, level=0.0, name="signal"):
    """|first period / last period - 1| over the rising crossings inside [START, STOP]: a window
    still settling shows it (needs three crossings)."""
    tc = crossings(t, v, level, name, both=True)
    tc = tc[(tc >= start) & (tc <= stop)]
    if tc.size < 3:
        raise MeasureError(f"{name}: {tc.size} crossings in {start * 1e9:.2f}-{stop * 1e9:.2f} ns, need 3")
    return abs((tc[2] - tc[0]) / (tc[-1] - tc[-3]) - 1)


def windows_frequency(t, v, windows, periods=2, level=0.0, name="signal"):
    """window_frequency for each (start, stop) of WINDOWS."""
    if not windows:
        raise MeasureError(f"{name}: no windows")
    return [window_frequency(t, v, a, b, periods, level, name) for a, b in windows]


def count(f_hz, cycles, n=10, fref=100e6):
    """DIV edges counted in CYCLES reference cycles: floor(f cycles / (N fref))."""
    if not (isinstance(f_hz, (int, float, np.floating)) and math.isfinite(f_hz) and f_hz > 0):
        raise MeasureError(f"frequency {f_hz!r}: must be finite and positive")
    return int(math.floor(f_hz * cycles / (n * fref)))


def _paired(a, ref, period, start, stop):
    a = a[(a >= start) & (a <= stop)]
    if a.size == 0 or ref.size < 2:
        return a
    j = np.clip(np.searchsorted(ref, a), 1, ref.size - 1)
    near = np.where(np.abs(ref[j - 1] - a) < np.abs(ref[j] - a), ref[j - 1], ref[j])
    d = a - near
    if np.any(np.abs(d) > period / 4):
        raise MeasureError(f"kicked run {np.max(np.abs(d)) * 1e12:.1f} ps from the reference in "
                           f"{start * 1e9:.2f}-{stop * 1e9:.2f} ns: more than a quarter period")
    return d


def delay_in_window(kicked, ref, start, stop, period):
    """Mean of (kicked - reference) crossing times inside [START, STOP]; KICKED and REF are
    (rising, falling) crossing times, each paired with the nearest reference crossing of the
    same direction, which must lie within a quarter period."""
    d = np.concatenate([_paired(k, r, period, start, stop) for k, r in zip(kicked, ref)])
    if d.size < 1:
        raise MeasureError(f"no kicked crossing in {start * 1e9:.2f}-{stop * 1e9:.2f} ns")
    return float(np.mean(d))


def kick_delays(t, v, t_ref, v_ref, kicks, settle, guard, level=0.0):
    """The kicked run's delay (s) against the reference run, averaged over the crossings (either
    direction) in the window before the first kick (ending GUARD before it, starting SETTLE
    before that) and in [kick + SETTLE, next kick - GUARD] after each kick (the last window ends
    GUARD before the record does): len(KICKS) + 1 delays, positive when the kicked run is late.
    Returns (delays, period)."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0) or not np.all(np.isfinite(kicks)):
        raise MeasureError("kicks: a rising sequence of times")
    kicked = (crossings(t, v, level, "kicked run"), crossings(t, -v, -level, "kicked run"))
    ref = (crossings(t_ref, v_ref, level, "reference run"), crossings(t_ref, -v_ref, -level, "reference run"))
    first = kicks[0] - guard - settle
    rising = ref[0][ref[0] >= first]
    if rising.size < 3 or kicked[0][kicked[0] >= first].size < 3:
        raise MeasureError("fewer than three crossings in a run after the first window starts")
    period = float(np.median(np.diff(rising)))
    ends = np.append(kicks[1:], min(t[-1], t_ref[-1]))
    if first < max(t[0], t_ref[0]) or np.any(ends - kicks <= settle + guard):
        raise MeasureError("kicks: no room for the windows (settle and guard)")
    before = delay_in_window(kicked, ref, first, kicks[0] - guard, period)
    after = [delay_in_window(kicked, ref, k + settle, e - guard, period) for k, e in zip(kicks, ends)]
    return np.array([before, *after]), period


def kick_shifts(t, v, t_ref, v_ref, kicks, settle, guard, level=0.0):
    """Lasting phase shift (rad) of each kick at the times KICKS (rising): the change of the
    kicked run's delay against the reference run across each kick (kick_delays), as a phase.
    Positive when the kicked run's crossings come early. Returns (dphi, f0)."""
    delays, period = kick_delays(t, v, t_ref, v_ref, kicks, settle, guard, level)
    return -2 * math.pi * np.diff(delays) / period, 1 / period


def cycle_phase(times, rising):
    """Each time's place in its cycle, 0..1: (t - c_k) / (c_k+1 - c_k) between the rising
    crossings RISING that bracket it."""
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("cycle phase: need rising crossings in order")
    k = np.searchsorted(rising, times, side="right") - 1
    if np.any(k < 0) or np.any(k >= rising.size - 1):
        raise MeasureError("cycle phase: a time outside the crossings' span")
    return (times - rising[k]) / (rising[k + 1] - rising[k])


def node_capacitance(t, v, t_ref, v_ref, kicks, duration, dq, delays=None, margin=None):
    """C = dq / dv averaged over the kicks KICKS (start times, rising; DQ a kick, or one a kick):
    dv the kicked node's step from MARGIN before each kick's start to MARGIN after its end
    (DURATION after its start; MARGIN a quarter of DURATION by default), against the reference
    run read DELAYS earlier (the kicked run's delay before each kick; default none), so that the
    node's charge a kick lands on the same point of its cycle in both runs. Kicks spread over
    the cycle give its mean capacitance (a node's capacitance moves with its voltage)."""
    t, v = signal(t, v, "kicked node")
    t_ref, v_ref = signal(t_ref, v_ref, "reference node")
    try:
        kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
        dq = np.broadcast_to(np.asarray(dq, dtype=float), kicks.shape)
        delays = np.zeros_like(kicks) if delays is None else np.asarray(delays, dtype=float)
        duration = float(duration)
        margin = duration / 4 if margin is None else float(margin)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"node capacitance: kicks, charges and delays must match ({error})") from error
    if kicks.ndim != 1 or kicks.size < 1 or delays.shape != kicks.shape \
            or not (np.all(np.isfinite(kicks)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(dq))):
        raise MeasureError("node capacitance: kicks, charges and delays must match and be finite")
    if not (math.isfinite(duration) and duration > 0 and math.isfinite(margin) and margin >= 0):
        raise MeasureError(f"node capacitance: duration {duration!r} and margin {margin!r}")
    start, end = kicks - margin, kicks + duration + margin
    if np.any(start - np.abs(delays) < max(t[0], t_ref[0])) or np.any(end + np.abs(delays) > min(t[-1], t_ref[-1])):
        raise MeasureError("node capacitance: a kick outside the records")
    caps = []
    for a, b, q, d in zip(start, end, dq, delays):
        step = (np.interp(b, t, v) - np.interp(b - d, t_ref, v_ref)) - (np.interp(a, t, v) - np.interp(a - d, t_ref, v_ref))
        if step == 0 or q == 0 or math.copysign(1, step) != math.copysign(1, q):
            raise MeasureError(f"kick of {q:g} C at {(a + margin) * 1e9:.3f} ns moved the node by {step:g} V")
        caps.append(q / step)
    return float(np.mean(caps))


def swing(t, v, start, stop, name="node"):
    """Peak-to-peak of V inside [START, STOP]."""
    t, v = signal(t, v, name)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{name}: no samples in {start:g}-{stop:g} s")
    return float(np.ptp(v[inside]))


def slope_at(vcs, fs, vc):
    """df/dvc at VC from the parabola through the three table points nearest it (the nearest
    and one each side; the end's three at an end): VC lies in the middle interval of the three,
    where the parabola's slope takes the least of the points' own errors."""
    vcs = np.asarray(vcs, dtype=float)
    fs = np.asarray(fs, dtype=float)
    if vcs.ndim != 1 or vcs.size != fs.size or vcs.size < 3:
        raise MeasureError("slope: need a table of three points or more")
    if not (np.all(np.isfinite(vcs)) and np.all(np.isfinite(fs))) or np.any(np.diff(vcs) <= 0):
        raise MeasureError("slope: garbled table")
    if not vcs[0] <= vc <= vcs[-1]:
        raise MeasureError(f"slope: vc {vc:g} V outside the table's {vcs[0]:g}-{vcs[-1]:g} V")
    i = int(np.clip(np.argmin(np.abs(vcs - vc)) - 1, 0, vcs.size - 3))
    a, b, _ = np.polyfit(vcs[i:i + 3], fs[i:i + 3], 2)
    return float(2 * a * vc + b)


def grid_span(values, grid, reach=3):
    """The points of GRID (rising) that slope_at (REACH 3) or linear interpolation (REACH 2)
    reads at VALUES: for a value v, the parabola's three (the grid point nearest v and one each
    side) or the interpolation's two (the point below v and the one above; v on a point: the one
    below and v); the grid's first or last REACH points at its ends (a value beyond the grid
    reads its end points); the whole span from the least of those points to the greatest, as
    a list."""
    if reach not in (2, 3):
        raise MeasureError(f"grid span: reach {reach!r} is 2 (interpolation) or 3 (parabola)")
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < reach or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise MeasureError(f"grid span: need a rising grid of {reach} points or more")
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"grid span: values not numbers ({error})") from error
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasureError("grid span: need finite values")
    if reach == 3:
        nearest = np.argmin(np.abs(grid[None, :] - values[:, None]), axis=1)
        i = np.clip(nearest - 1, 0, grid.size - 3)
    else:
        i = np.clip(np.searchsorted(grid, values) - 1, 0, grid.size - 2)
    return [float(g) for g in grid[int(i.min()):int(i.max()) + reach]]


def bandwidth_ends(cases):
    """The lowest and the highest bandwidth of CASES {key: Hz}: ((key, low), (key, high)), each
    to be judged against its own end of the window."""
    if not cases:
        raise MeasureError("no bandwidth cases")
    for key, bw in cases.items():
        if not (isinstance(bw, (int, float, np.floating)) and math.isfinite(bw) and bw > 0):
            raise MeasureError(f"bandwidth {bw!r} at {key}")
    low = min(cases, key=cases.get)
    high = max(cases, key=cases.get)
    return (low, cases[low]), (high, cases[high])


def worst_peaking(cases):
    """The case (key, peaking) of the highest peaking."""
    if not cases:
        raise MeasureError("no peaking cases")
    for key, p in cases.items():
        if not (isinstance(p, (int, float, np.floating)) and math.isfinite(p)):
            raise MeasureError(f"peaking {p!r} at {key}")
    key = max(cases, key=cases.get)
    return key, cases[key]


def law_error(icp_by_code, law):
    """Largest |Icp(code) / (k law(code)) - 1| with k fitted (least squares on the ratio), and k."""
    if len(icp_by_code) < 2:
        raise MeasureError("pump law: need two codes or more")
    codes = sorted(icp_by_code)
    measured = np.array([icp_by_code[c] for c in codes], dtype=float)
    model = np.array([law(c) for c in codes], dtype=float)
    if not (np.all(np.isfinite(measured)) and np.all(measured > 0)):
        raise MeasureError(f"pump currents {measured.tolist()}: must be finite and positive")
    k = float(np.sum(measured * model) / np.sum(model * model))
    return float(np.max(np.abs(measured / (k * model) - 1))), k


def filter_impedances(r1, c1, c2, r3, c3, f):
    """Z(vcp) and Z(vc) (V/A) of the filter, current into vcp."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y3 = s * c3 / (1 + s * r3 * c3)
    z_vcp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + y3)
    return z_vcp, z_vcp / (1 + s * r3 * c3)


def fit_filter(f, z_vcp, z_vc, guess):
    """R1, C1, C2, R3, C3 from Z(vcp) and Z(vc) at the frequencies F, starting at GUESS; fails
    where the fit leaves more than 2% anywhere."""
    from scipy.optimize import least_squares

    f = np.asarray(f, dtype=float)
    z_vcp = np.asarray(z_vcp, dtype=complex)
    z_vc = np.asarray(z_vc, dtype=complex)
    if f.ndim != 1 or f.size < 6 or z_vcp.shape != f.shape or z_vc.shape != f.shape:
        raise MeasureError("filter: need Z(vcp) and Z(vc) at six frequencies or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z_vcp)) and np.all(np.isfinite(z_vc))) \
            or np.any(f <= 0) or np.any(z_vcp == 0) or np.any(z_vc == 0):
        raise MeasureError("filter: garbled impedances")
    if len(guess) != 5 or not all(g > 0 for g in guess):
        raise MeasureError("filter: a guess of five positive values")

    def residual(p):
        a, b = filter_impedances(*np.exp(p), f)
        return np.concatenate([np.log(a / z_vcp).view(float), np.log(b / z_vc).view(float)])

    fit = least_squares(residual, np.log(guess), method="lm", xtol=1e-12, ftol=1e-12)
    values = np.exp(fit.x)
    worst = float(np.max(np.abs(np.exp(residual(fit.x).view(complex)) - 1)))
    if not fit.success or worst > 0.02:
        raise MeasureError(f"filter: the fit leaves {100 * worst:.2f}% (limit 2%)")
    return tuple(float(x) for x in values), worst


def white_flicker(f, s, limit=0.05):
    """S_w (A^2/Hz) and K (A^2) of S(f) = S_w + K/f by least squares on the ratio, both >= 0;
    fails where the fit leaves more than LIMIT at any point. Returns (S_w, K, worst)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 3 or s.shape != f.shape:
        raise MeasureError("noise: need densities at three frequencies or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise MeasureError("noise: garbled densities (NaN, or not positive)")
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (sw, k), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    sw, k = max(float(sw), 0.0), max(float(k), 0.0)
    worst = float(np.max(np.abs((sw + k / f) / s - 1)))
    if worst > limit:
        raise MeasureError(f"noise: S_w + K/f leaves {100 * worst:.1f}% (limit {100 * limit:g}%)")
    return sw, k, worst


def sensitivity(f_low, f_mid, f_high, step, linear=0.1):
    """df/dx from frequencies at x - STEP, x and x + STEP: (f_high - f_low) / (2 STEP). Fails
    where the halves f_high - f_mid and f_mid - f_low differ by more than LINEAR of the whole
    change (not linear over the steps), or on no change. Returns (slope, miss)."""
    values = [f_low, f_mid, f_high, step]
    if any(isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) or not math.isfinite(x) for x in values):
        raise MeasureError(f"sensitivity: frequencies and step must be finite numbers, got {values!r}")
    if step <= 0 or min(f_low, f_mid, f_high) <= 0:
        raise MeasureError(f"sensitivity: step {step!r} and frequencies must be positive")
    whole = f_high - f_low
    if whole == 0:
        raise MeasureError("sensitivity: no change of frequency over the steps")
    miss = abs((f_high - f_mid) - (f_mid - f_low)) / abs(whole)
    if miss > linear:
        raise MeasureError(f"sensitivity: halves {f_mid - f_low:.4g} and {f_high - f_mid:.4g} Hz differ by "
                           f"{100 * miss:.1f}% of the change (limit {100 * linear:g}%)")
    return whole / (2 * step), miss


def read_raw(path):
    """An ngspice ASCII rawfile of real vectors (one plot) as {name: array}."""
    import pathlib

    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"missing or empty rawfile {path}")
    text = path.read_text()
    head, found, body = text.partition("\nValues:\n")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    flags = re.search(r"(?m)^Flags:\s*(\S+)", head)
    if not (found and variables and points and "\nVariables:\n" in head):
        raise MeasureError(f"{path}: not an ASCII rawfile")
    if not flags or flags[1] != "real":
        raise MeasureError(f"{path}: only real vectors are read (flags {flags[1] if flags else None})")
    count, rows = int(variables[1]), int(points[1])
    listed = head.split("\nVariables:\n", 1)[1].splitlines()
    if len(listed) < count or count < 2 or rows < 1:
        raise MeasureError(f"{path}: {len(listed)} variables listed, header says {count}")
    names = []
    for k, line in enumerate(listed[:count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(k):
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(words[1])
    if len(set(names)) != count:
        raise MeasureError(f"{path}: a vector named twice")
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled values ({error})") from error
    if numbers.size != rows * (count + 1):
        raise MeasureError(f"{path}: {numbers.size} numbers for {rows} points of {count} vectors")
    table = numbers.reshape(rows, count + 1)
    if np.any(table[:, 0] != np.arange(rows)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: point numbers out of order, or NaN")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def noise_by_group(vectors, group_of, total="onoise_spectrum", prefix="onoise", tolerance=0.01):
    """Output noise power (V^2/Hz, or the output's unit squared) by group, from the per-element
    densities of one .noise run (ngspice's noise1 plot with a summary at every point): VECTORS
    {name: density}, 'frequency' and TOTAL among them. An element's own vector is one that no
    other vector extends by '.' or '_' (those are its parts: flicker, thermal, ...). GROUP_OF(name)
    gives the element's group, or None for one outside every group. The elements' powers must add
    up to TOTAL's within TOLERANCE at every point. Returns (frequency, {group: power}, outside),
    outside the power of the elements outside every group."""
    if "frequency" not in vectors or total not in vectors:
        raise MeasureError(f"noise: no 'frequency' or '{total}' vector")
    f = np.asarray(vectors["frequency"], dtype=float)
    whole = np.asarray(vectors[total], dtype=float) ** 2
    if f.ndim != 1 or f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0) or whole.shape != f.shape:
        raise MeasureError("noise: frequencies must be positive and rising, one total a point")
    names = [n for n in vectors if n.startswith(prefix) and n != total]
    elements = [n for n in names if not any(m != n and (n.startswith(m + ".") or n.startswith(m + "_")) for m in names)]
    if not elements:
        raise MeasureError("noise: no element's contribution in the run (a summary at every point is needed)")
    groups, outside = {}, np.zeros_like(f)
    for name in elements:
        density = np.asarray(vectors[name], dtype=float)
        if density.shape != f.shape or not np.all(np.isfinite(density)):
            raise MeasureError(f"noise: {name} garbled")
        group = group_of(name)
        if group is None:
            outside = outside + density**2
        else:
            groups[group] = groups.get(group, np.zeros_like(f)) + density**2
    summed = outside + sum(groups.values(), np.zeros_like(f))
    if not np.all(whole > 0) or np.max(np.abs(summed / whole - 1)) > tolerance:
        raise MeasureError(f"noise: the elements add up to {np.max(np.abs(summed / np.where(whole > 0, whole, 1) - 1)) * 100:.2f}% "
                           f"off the total (limit {100 * tolerance:g}%)")
    return f, groups, outside
