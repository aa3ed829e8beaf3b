"""The spread profile and the MASH 1-1-1 through the loop (the architecture, "Frequency plan and
loop"; rtl/citrell_mash.sv).

Profile, one reference cycle a step, period 2 K = 3174 cycles (31.51 kHz):
    D[j] = S j          for j = 0..K,        D[j] = S (2K - j)   for j = K..2K,   S 33, K 1587
    F = 2^20 - 1 - D,   N = N_int + F / 2^20 with N_int 9:   N = 9.99999905 .. 9.95005

MASH 1-1-1, M = 2^20, as the RTL (start: e1 = e2 = 0, e3 = M/2, carry history cleared):
    e1[k] = e1[k-1] + F[k]  mod M, carry c1[k]
    e2[k] = e2[k-1] + e1[k] mod M, carry c2[k]
    e3[k] = e3[k-1] + e2[k] mod M, carry c3[k]
    y[k]  = c1[k] + c2[k] - c2[k-1] + c3[k] - 2 c3[k-1] + c3[k-2],    n[k] = N_int + y[k]

Through the loop, in periodic steady state (whole profile periods, one FFT): the output's
frequency at the reference instants
    f_out = IFFT( H(j 2 pi f)/N * ZOH(f) * FFT(n fref) ),   ZOH(f) = sinc(f/fref) exp(-j pi f/fref)
with H = N G/(1 + G) from model/loop.py (the phase and the frequency see the same transfer).

Peak down-spread, against the spread-off frequency N_off fref (N_off = 10):
    spread_peak_pct = 100 (N_off fref - min f_out) / (N_off fref)
and the overshoot above it, spread_over_pct = 100 (max f_out - N_off fref) / (N_off fref).
"""
from dataclasses import dataclass

import numpy as np

M = 1 << 20
STEP = 33
STEPS = 1587
N_INT = 9
N_OFF = 10


def profile_d(cycles, step=STEP, steps=STEPS):
    """D[j], j = 0..cycles-1: the saturating triangle, `steps` steps of `step` down, then up."""
    if cycles <= 0 or step <= 0 or steps <= 0:
        raise ValueError("cycles, step and steps must be positive")
    if step * steps > M - 1:
        raise ValueError(f"depth {step * steps} wraps the 20-bit word")
    j = np.arange(int(cycles)) % (2 * steps)
    return step * np.where(j <= steps, j, 2 * steps - j)


def profile_frac(cycles, step=STEP, steps=STEPS):
    """F[j] = 2^20 - 1 - D[j]."""
    return M - 1 - profile_d(cycles, step, steps)


def mash(frac, n_int=N_INT):
    """n[k] = N_int + y[k] for the fractional words FRAC[k] (0 <= F < 2^20), from the RTL's start state."""
    frac = np.asarray(frac)
    if frac.ndim != 1 or frac.size == 0:
        raise ValueError("frac: a non-empty sequence of words")
    if not np.issubdtype(frac.dtype, np.integer) or frac.min() < 0 or frac.max() >= M:
        raise ValueError("frac: integers in 0 .. 2^20-1")
    e1, e2, e3 = 0, 0, M // 2
    c2_q = c3_q = c3_qq = 0
    y = np.empty(frac.size, dtype=np.int64)
    for k, f in enumerate(frac.tolist()):
        e1 += f
        c1, e1 = e1 >= M, e1 % M
        e2 += e1
        c2, e2 = e2 >= M, e2 % M
        e3 += e2
        c3, e3 = e3 >= M, e3 % M
        y[k] = c1 + c2 - c2_q + c3 - 2 * c3_q + c3_qq
        c2_q, c3_qq, c3_q = c2, c3_q, c3
    return n_int + y


def through_loop(loop, ratio, fref=None):
    """f_out[k] (Hz) for the ratio sequence RATIO[k], periodic steady state (one FFT)."""
    ratio = np.asarray(ratio, dtype=float)
    if ratio.ndim != 1 or ratio.size < 2 or not np.all(np.isfinite(ratio)):
        raise ValueError("ratio: a finite sequence of at least two words")
    fref = loop.fref if fref is None else fref
    f = np.fft.rfftfreq(ratio.size, 1 / fref)
    h = np.ones(f.size, dtype=complex)
    h[1:] = loop.closed(2j * np.pi * f[1:]) / loop.n
    zoh = np.sinc(f / fref) * np.exp(-1j * np.pi * f / fref)
    return np.fft.irfft(np.fft.rfft(ratio * fref) * h * zoh, n=ratio.size)


@dataclass(frozen=True)
class Spread:
    peak_pct: float        # 100 (N_off fref - min f_out) / (N_off fref)
    over_pct: float        # 100 (max f_out - N_off fref) / (N_off fref)
    mean_ratio: float      # mean of n over the run
    f_min_hz: float
    f_max_hz: float


def spread(loop, periods=8, modulator=True, step=STEP, steps=STEPS, n_off=N_OFF):
    """The output's spread over PERIODS whole profile periods; MODULATOR False feeds N itself."""
    if periods < 1 or int(periods) != periods:
        raise ValueError("periods: a whole number >= 1")
    frac = profile_frac(int(periods) * 2 * steps, step, steps)
    ratio = mash(frac) if modulator else N_INT + frac / M
    f_out = through_loop(loop, ratio)
    f_off = n_off * loop.fref
    return Spread(
        peak_pct=100 * (f_off - f_out.min()) / f_off,
        over_pct=100 * (f_out.max() - f_off) / f_off,
        mean_ratio=float(np.mean(ratio)),
        f_min_hz=float(f_out.min()),
        f_max_hz=float(f_out.max()),
    )


def spread_peak_pct(loop, **options):
    """Peak down-spread of the output frequency (%), modulator on."""
    return spread(loop, **options).peak_pct
