"""The loop's phase error at the PFD after a step, from the error transfer of model/loop.py.

With the filter's impedance written as a ratio of polynomials,
    Z(s) = (1 + s R1 C1) / (s D(s)),
    D(s) = C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1),
the open loop is G(s) = K (1 + s R1 C1) / (s^2 D(s)), K = Icp Kvco / N, and
    E(s) = 1 / (1 + G) = s^2 D / (s^2 D + K (1 + s R1 C1)).
Phase error e = t_div - t_ref in seconds (positive when the reference leads, as model/lock.py):
    reference phase step of step_s:        e(s) = step_s E(s) / s
    output frequency df_hz above lock:     e(s) = -(df_hz / (N fref)) E(s) / s^2
(the divided edges come early by df/(N fref) of elapsed time). A start with the filter's
capacitors all offset by dv from their locked voltage is the frequency case with
df = f(vc_lock + dv) - f(vc_lock): shifting the states by dv leaves only the VCO's offset.
The rational forms are inverted in state space (scipy.signal.tf2ss, a matrix exponential) with s scaled by the loop's crossover region
(1e6 rad/s), so that the coefficients stay near unity.
"""
import math
from dataclasses import replace

import numpy as np
from scipy import linalg, optimize, signal

SCALE = 1e6     # rad/s: s = SCALE * p


def _polynomials(loop):
    """(numerator, denominator) of E(s) in p = s/SCALE, highest power first."""
    f = loop.filt
    a = np.array([f.r1 * f.c1 * SCALE, 1.0])          # 1 + s R1 C1
    b = np.array([f.r3 * f.c3 * SCALE, 1.0])          # 1 + s R3 C3
    d = f.c2 * np.polymul(a, b)
    d = np.polyadd(d, f.c1 * b)
    d = np.polyadd(d, f.c3 * a)
    k = loop.icp * loop.kvco / loop.n
    s2d = np.polymul([SCALE**2, 0.0, 0.0], d)         # s^2 D with s = SCALE p
    den = np.polyadd(s2d, k * a)
    num = np.trim_zeros(s2d, "f")
    den = np.trim_zeros(den, "f")
    return num / den[0], den / den[0]


def _times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or np.any(t < 0):
        raise ValueError("t must be a non-empty array of finite times >= 0")
    return t


def _response(num, den, t):
    """Step response of num/den (in p) at times T (s): the impulse response of num/(den p),
    C expm(A SCALE t) B in state space, summed over the poles where they are distinct."""
    den = np.polymul(den, [1.0, 0.0])
    while num.size > 1 and num[-1] == 0 and den[-1] == 0:        # common factors of p cancel
        num, den = num[:-1], den[:-1]
    a, b, c, d = signal.tf2ss(num, den)
    if np.any(np.abs(d) > 0):
        raise ValueError("the step response's transfer is not strictly proper")
    lam, v = linalg.eig(a)
    if np.linalg.cond(v) < 1e8:                       # distinct poles: modal sum
        left = (c @ v).ravel()
        right = np.linalg.solve(v, b).ravel()
        return np.real(np.exp(np.outer(t * SCALE, lam)) @ (left * right))
    return np.array([(c @ linalg.expm(a * SCALE * tk) @ b).item() for tk in t])


def phase_error_step(loop, step_s, t):
    """Phase error (s) at times T (s) after a reference phase step of STEP_S (s) at t = 0."""
    num, den = _polynomials(loop)
    return step_s * _response(num, den, _times(t))


def freq_step(loop, df_hz, t):
    """Phase error (s) at times T (s) with the output DF_HZ above its locked frequency from t = 0."""
    num, den = _polynomials(loop)
    # E/s^2 = (E/s)/s: one more integrator, in p; 1/SCALE turns p-time back into seconds
    return -(df_hz / (loop.n * loop.fref)) / SCALE * _response(num, np.polymul(den, [1.0, 0.0]), _times(t))


def settling(loop, t, step_s=0.0, df_hz=0.0):
    """Phase error (s) at T for a reference phase step and an output frequency error together."""
    return phase_error_step(loop, step_s, t) + freq_step(loop, df_hz, t)


def slowest_pole(loop):
    """The closed loop's slowest pole (1/s, positive): the real one near the filter's zero, on
    which the tail of a settling decays."""
    _, den = _polynomials(loop)
    poles = np.roots(den) * SCALE
    real = poles[np.abs(poles.imag) <= 1e-6 * np.abs(poles)].real
    if real.size == 0 or np.any(real >= 0):
        raise ValueError(f"no stable real closed-loop pole: {poles}")
    return float(-real.max())


def step_fit(loop, t, err, t_step, step_s):
    """A run's phase errors ERR (s) at reference edges T (s) around a reference phase step of
    STEP_S (s) at the edge T_STEP, against LOOP's response to that step:

        err = offset + tail exp(-p (t - t_step)) + [t >= t_step] step_s E(t - t_step)

    offset (the static offset) and tail (what is left of an earlier settling, on the loop's
    slowest pole p) by least squares. Returns {offset_s, tail_s, residual_s (at every edge),
    rms_s and worst_s (over the edges from T_STEP on)}."""
    t = np.asarray(t, dtype=float)
    err = np.asarray(err, dtype=float)
    if t.ndim != 1 or t.shape != err.shape or t.size < 20:
        raise ValueError(f"step fit: {t.size} edges, at least 20 needed with one error each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(err))) or np.any(np.diff(t) <= 0):
        raise ValueError("step fit: times must increase and every value be finite")
    after = t >= t_step
    if after.sum() < 10 or (~after).sum() < 10:
        raise ValueError(f"step fit: {(~after).sum()} edges before the step and {after.sum()} after it, at least 10 each")
    if not (math.isfinite(step_s) and abs(step_s) > 0):
        raise ValueError(f"step fit: step of {step_s!r} s")
    since = t - t_step
    response = np.zeros_like(t)
    response[after] = phase_error_step(loop, step_s, since[after])
    basis = np.column_stack([np.ones_like(t), np.exp(-slowest_pole(loop) * since)])
    coef, *_ = np.linalg.lstsq(basis, err - response, rcond=None)
    residual = err - response - basis @ coef
    return {"offset_s": float(coef[0]), "tail_s": float(coef[1]), "residual_s": residual,
            "rms_s": float(np.sqrt(np.mean(residual[after] ** 2))),
            "worst_s": float(np.max(np.abs(residual[after])))}


def fit_gain(loop, t, err, t_step, step_s, bounds=(0.25, 4.0)):
    """The multiplier of LOOP's Icp whose step_fit leaves the least rms residual after the
    step, searched within BOUNDS; one at a bound fails (the run does not follow the model's
    shape)."""
    def rms(log_gain):
        return step_fit(replace(loop, icp=loop.icp * math.exp(log_gain)), t, err, t_step, step_s)["rms_s"]

    lo, hi = (math.log(b) for b in bounds)
    grid = np.linspace(lo, hi, 41)
    best = int(np.argmin([rms(x) for x in grid]))
    if best in (0, grid.size - 1):
        raise ValueError(f"step fit: the best Icp multiplier lies at the bound {math.exp(grid[best]):.3g}")
    found = optimize.minimize_scalar(rms, bracket=(grid[best - 1], grid[best], grid[best + 1]), tol=1e-6)
    return float(math.exp(found.x))


def offset_fit(loop, t, err):
    """A run started in lock, its phase errors ERR (s) at reference edges T (s): the pump's
    offset acts on the loop as a reference phase step, so

        err = final + (start - final) E(t - t[0]),

    E the error response to a unit step. final (the static offset) and start by least squares;
    returns {final_s, start_s, rms_s}."""
    t = np.asarray(t, dtype=float)
    err = np.asarray(err, dtype=float)
    if t.ndim != 1 or t.shape != err.shape or t.size < 20:
        raise ValueError(f"offset fit: {t.size} edges, at least 20 needed with one error each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(err))) or np.any(np.diff(t) <= 0):
        raise ValueError("offset fit: times must increase and every value be finite")
    unit = phase_error_step(loop, 1.0, t - t[0])
    basis = np.column_stack([1 - unit, unit])
    (final, start), *_ = np.linalg.lstsq(basis, err, rcond=None)
    residual = err - basis @ np.array([final, start])
    return {"final_s": float(final), "start_s": float(start), "rms_s": float(np.sqrt(np.mean(residual**2)))}
