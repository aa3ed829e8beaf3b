"""Lock figures of a closed-loop run, from its sampled waveforms.

Inputs are (time, voltage) arrays as ngspice writes them: the reference and the divided clock at
the PFD's inputs and the VCO's output after its buffer. Edges are rising crossings of one
threshold (vdd/2), placed between samples by linear interpolation.

  phase error e = t_div - t_ref for each reference edge and the divided edge nearest to it;
                  positive when ref leads (the divided edge comes later).
  lock_phase_ps   the peak |e| over the last CYCLES reference cycles (CYCLES + 1 edges); the
                  signed error at that peak is lock_phase_worst_ps, the mean is mean_phase_ps.
  lock_freq_mhz   the output's mean frequency over the same window: the output's rising edges
                  counted between the window's first and last reference edges, with the
                  fractions at both ends interpolated, over the time between them.
  div_freq_mhz    the divided clock's mean frequency over the window (times N, a cross-check).
  settle_ns       from the first reference edge compared to the first one after which |e|
                  stays below BOUND (50 ps); settle_at_ns is that edge's time in the run.

A reference edge is compared only where the divided record covers half a reference period on
either side of it, so a record that ends between a reference edge and its divided edge does not
pair the wrong edges. Anything that gives no trustworthy figure raises ValueError: missing,
empty or garbled data, NaN, time that does not increase, a signal that never crosses, fewer
than CYCLES reference cycles to measure.

Run as `python3 -m model.lock FILE` on a wrdata file with columns t ref t div t out.
"""
import argparse
import math
import pathlib
import sys

import numpy as np

CYCLES = 100        # the window: the last 100 reference cycles
BOUND_PS = 50.0     # the settling bound on |phase error|


def _signal(t, v, name):
    """T, V as float arrays, checked: one dimension, equal length, finite, time increasing."""
    if t is None or v is None:
        raise ValueError(f"{name}: missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from error
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{name}: expected one-dimensional arrays")
    if t.size == 0 or v.size == 0:
        raise ValueError(f"{name}: empty")
    if t.size != v.size:
        raise ValueError(f"{name}: {t.size} times but {v.size} values")
    if t.size < 2:
        raise ValueError(f"{name}: a single sample")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not increase at sample {int(np.argmax(np.diff(t) <= 0)) + 1}")
    return t, v


def rising_edges(t, v, threshold, name="signal"):
    """Times at which V rises through THRESHOLD, interpolated linearly between samples.

    A rising crossing is a sample below the threshold followed by one at or above it.
    Raises ValueError on bad input or when the signal never rises through the threshold.
    """
    t, v = _signal(t, v, name)
    if threshold is None or not math.isfinite(threshold):
        raise ValueError(f"{name}: threshold {threshold!r}")
    below = v < threshold
    k = np.flatnonzero(below[:-1] & ~below[1:])
    if k.size == 0:
        raise ValueError(f"{name}: never rises through {threshold:g} V (range {v.min():g} to {v.max():g} V)")
    return t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def phase_errors(ref_edges, div_edges, period, div_span):
    """(reference edge times, e = t_div - t_ref) for the reference edges that can be compared.

    DIV_SPAN is (first, last) time of the divided clock's record; a reference edge is compared
    only where that record covers PERIOD/2 on either side of it. Each is paired with the nearest
    divided edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0:
        raise ValueError("no divided edges to pair")
    inside = (ref_edges - period / 2 >= div_span[0]) & (ref_edges + period / 2 <= div_span[1])
    ref = ref_edges[inside]
    if ref.size == 0:
        return ref, ref
    k = np.clip(np.searchsorted(div_edges, ref), 1, max(div_edges.size - 1, 1))
    before = div_edges[k - 1]
    after = div_edges[np.minimum(k, div_edges.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(ref - before), after, before)
    return ref, nearest - ref


def measure(ref, div, out, threshold, cycles=CYCLES, start=None, bound_ps=BOUND_PS, stop=None):
    """Lock figures from REF, DIV and OUT, each a (time, voltage) pair; see the module's text.

    START (s), when given, drops every edge before it (the run's start-up). STOP (s), when
    given, ends the window at the last reference edge before it; the divided and output edges
    after it stay, so that the last reference edge still has its pair. Returns a dict:
    lock_phase_ps, lock_phase_worst_ps, mean_phase_ps, lock_freq_mhz, div_freq_mhz, settle_ns,
    settle_at_ns (math.inf for both when the last compared edge is still outside BOUND),
    window_start_ns, window_end_ns, compared (the number of reference edges compared).
    """
    if cycles < 1:
        raise ValueError(f"cycles = {cycles}: at least one")
    signals = {}
    for name, pair in (("ref", ref), ("div", div), ("out", out)):
        if pair is None or len(pair) != 2:
            raise ValueError(f"{name}: expected a (time, voltage) pair")
        t, v = _signal(pair[0], pair[1], name)
        edges = rising_edges(t, v, threshold, name)
        if start is not None:
            edges = edges[edges >= start]
        if edges.size < 2:
            raise ValueError(f"{name}: {edges.size} rising edges after the start")
        signals[name] = (t, edges)
    ref_edges, div_edges, out_edges = (signals[name][1] for name in ("ref", "div", "out"))
    period = float(np.median(np.diff(ref_edges)))
    if stop is not None:
        ref_edges = ref_edges[ref_edges < stop]
    div_t = signals["div"][0]
    div_span = (max(div_t[0], start if start is not None else div_t[0]), div_t[-1])
    t_ref, err = phase_errors(ref_edges, div_edges, period, div_span)
    if t_ref.size < cycles + 1:
        raise ValueError(f"{t_ref.size} reference edges to compare, fewer than the {cycles + 1} of {cycles} cycles")
    window = slice(t_ref.size - cycles - 1, t_ref.size)
    w_ref, w_err = t_ref[window], err[window]
    worst = int(np.argmax(np.abs(w_err)))
    t_a, t_b = w_ref[0], w_ref[-1]

    if out_edges[0] > t_a or out_edges[-1] < t_b:
        raise ValueError("out: its edges do not span the window")
    count = np.interp([t_a, t_b], out_edges, np.arange(out_edges.size, dtype=float))
    f_out = (count[1] - count[0]) / (t_b - t_a)
    w_div = w_ref + w_err
    f_div = cycles / (w_div[-1] - w_div[0])

    bad = np.flatnonzero(np.abs(err) >= bound_ps * 1e-12)
    if bad.size == 0:
        settle_at = t_ref[0]
    elif bad[-1] == t_ref.size - 1:
        settle_at = math.inf
    else:
        settle_at = t_ref[bad[-1] + 1]
    return {
        "lock_phase_ps": float(abs(w_err[worst]) * 1e12),
        "lock_phase_worst_ps": float(w_err[worst] * 1e12),
        "mean_phase_ps": float(np.mean(w_err) * 1e12),
        "lock_freq_mhz": float(f_out / 1e6),
        "div_freq_mhz": float(f_div / 1e6),
        "settle_ns": float((settle_at - t_ref[0]) * 1e9),
        "settle_at_ns": float(settle_at * 1e9),
        "window_start_ns": float(t_a * 1e9),
        "window_end_ns": float(t_b * 1e9),
        "compared": int(t_ref.size),
    }


def read_wrdata(path):
    """(ref, div, out) as (time, voltage) pairs from a wrdata file with columns t ref t div t out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    if path.stat().st_size == 0:
        raise ValueError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled ({error})") from error
    if data.size == 0:
        raise ValueError(f"{path}: no samples")
    if data.shape[1] != 6:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 6 (t ref t div t out)")
    return tuple((data[:, 2 * k], data[:, 2 * k + 1]) for k in range(3))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lock", description="Lock figures from a wrdata file (t ref t div t out).")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply (V); the threshold is half of it")
    parser.add_argument("--ratio", type=float, default=10.0, help="division ratio N, for the divided cross-check")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--start", type=float, default=None, help="ignore edges before this time (s)")
    parser.add_argument("--bound-ps", type=float, default=BOUND_PS)
    args = parser.parse_args(argv)
    try:
        ref, div, out = read_wrdata(args.file)
        r = measure(ref, div, out, args.vdd / 2, cycles=args.cycles, start=args.start, bound_ps=args.bound_ps)
    except ValueError as error:
        print(f"model.lock: {error}", file=sys.stderr)
        return 1
    print(f"lock_phase_ps = {r['lock_phase_ps']:.3f}")
    print(f"lock_phase_worst_ps = {r['lock_phase_worst_ps']:.3f}")
    print(f"mean_phase_ps = {r['mean_phase_ps']:.3f}")
    print(f"lock_freq_mhz = {r['lock_freq_mhz']:.6f}")
    print(f"lock_freq_div_mhz = {r['div_freq_mhz'] * args.ratio:.6f}")
    print(f"settle_ns = {r['settle_ns']:.1f}")
    print(f"settle_at_ns = {r['settle_at_ns']:.1f}")
    if math.isinf(r["settle_ns"]):
        print(f"model.lock: |phase error| is still {args.bound_ps:g} ps or more at the last edge compared", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
