"""Phase noise and random jitter from impulse sensitivity functions and device noise: the linear
time-variant model ("Voltage-Controlled Oscillator (VCO)", EECS 270C lecture slides, "Impulse
Sensitivity Function (1)-(7)" and "Phase Noise Calculation"), then shaped by the loop.

ISF from charge kicks. A charge dq put on a node at phase x of the cycle shifts the phase by
    dphi(x) = Gamma(x) dq / q_max,        Gamma(x) = dphi(x) q_max / dq,    q_max = C_node V_swing
    gamma_rms^2 = 1/(2 pi) int Gamma^2 dx,      gamma_dc = 1/(2 pi) int Gamma dx

A source. A noise current i = alpha(x) n(t) on that node, n stationary with white density S_w
(one-sided, A^2/Hz) and flicker K/f; alpha^2 = S(x) / S_max from .noise at the cycle's bias
points, and Gamma_eff = Gamma alpha (separately for the white and the flicker part):
    L(df) = count (gamma_rms,eff^2 S_w + gamma_dc,eff^2 K / df) / (8 pi^2 q_max^2 df^2)
For stationary white noise this is L = gamma_rms^2 (i_n^2/df) / (8 pi^2 q_max^2 df^2); the flicker
term comes in through gamma_dc alone (the 1/f^3 corner is f_1/f gamma_dc^2 / gamma_rms^2).

In the loop (L is the two-sided phase density; a one-sided density S gives S/2), s = j 2 pi f:
    ring                 L_out = |E|^2 L_ring,                    E = 1/(1 + G)
    pump current S_cp    L_out = |H|^2 (2 pi / Icp)^2 S_cp / 2     (S_cp averaged over the reference cycle)
    filter resistor R    L_out = |E|^2 |2 pi Kvco / s|^2 |T_R|^2 4 k T R / 2
    voltage at vc S_v    L_out = |E|^2 |2 pi Kvco / s|^2 S_v / 2
    ring frequency S_f   L_out = |E|^2 S_f / (2 f^2)   (Hz^2/Hz one-sided, e.g. the bias block's
                         vtune and nbias through the ring's sensitivities, summed in amplitude)
    MASH of order m      L_out = |H/N|^2 (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^(2 (m - 1))
where T_R is the open-loop transfer from R's series noise voltage to vc.

Random jitter over f1..f2 at f0:  rj = sqrt(2 int 10^(L/10) df) / (2 pi f0), with L taken as a
power law between grid points (exact for straight lines on a log-log plot).
"""
import math
from dataclasses import dataclass

import numpy as np

K_BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi


def _array(name, value, size=None):
    if value is None:
        raise ValueError(f"{name}: missing")
    try:
        out = np.atleast_1d(np.asarray(value, dtype=float))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from error
    if out.ndim != 1 or out.size == 0:
        raise ValueError(f"{name}: expected a non-empty sequence")
    if not np.all(np.isfinite(out)):
        raise ValueError(f"{name}: NaN or infinite")
    if size is not None and out.size not in (1, size):
        raise ValueError(f"{name}: {out.size} values, expected {size}")
    return out


def _positive(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r}: must be a finite positive number")
    return float(value)


def cycle_mean(x, y):
    """1/(2 pi) int y dx over one cycle; X sorted phases in [0, 2 pi), trapezoids, periodic."""
    xs = np.append(x, x[0] + TWO_PI)
    ys = np.append(y, y[0])
    return float(np.sum(np.diff(xs) * (ys[1:] + ys[:-1]) / 2) / TWO_PI)


@dataclass(frozen=True)
class Isf:
    x: np.ndarray          # phase in the cycle, rad, sorted in [0, 2 pi)
    gamma: np.ndarray

    @property
    def gamma_rms(self):
        return math.sqrt(cycle_mean(self.x, self.gamma**2))

    @property
    def gamma_dc(self):
        return cycle_mean(self.x, self.gamma)

    def at(self, x):
        """Gamma at phases X, linear between samples, periodic."""
        return np.interp(np.mod(x, TWO_PI), self.x, self.gamma, period=TWO_PI)


def isf_from_kicks(t_kick, dphi, dq, q_max, period, t0=0.0):
    """Gamma = dphi q_max / dq at x = 2 pi ((t_kick - t0) mod period) / period.

    DPHI (rad) is the lasting phase shift each kick of charge DQ (C; one value or one a kick)
    caused, positive when the kicked run's later crossings come early. T0 is the time of phase
    zero: one value, or one a kick (the crossing before each kick, for kicks many cycles apart)."""
    q_max = _positive("q_max", q_max)
    period = _positive("period", period)
    t_kick = _array("t_kick", t_kick)
    dphi = _array("dphi", dphi, t_kick.size)
    dq = _array("dq", dq, t_kick.size)
    if dphi.size != t_kick.size:
        raise ValueError(f"dphi: {dphi.size} values for {t_kick.size} kicks")
    if np.any(dq == 0):
        raise ValueError("dq: a kick of zero charge")
    if t_kick.size < 4:
        raise ValueError(f"{t_kick.size} kicks: at least four over the cycle")
    t0 = _array("t0", t0, t_kick.size)
    x = TWO_PI * np.mod((t_kick - t0) / period, 1.0)
    order = np.argsort(x)
    x = x[order]
    if np.any(np.diff(x) <= 1e-9):
        raise ValueError("two kicks at the same phase")
    return Isf(x, (dphi * q_max / dq)[order])


def q_max_of(c_node, v_swing):
    """q_max = C_node V_swing (peak to peak), as the published ring's 1.13 pF x 601 mV = 679 fC."""
    return _positive("c_node", c_node) * _positive("v_swing", v_swing)


def phase_noise(f, gamma_rms, gamma_dc, q_max, s_white, k_flicker=0.0, count=1):
    """L(f) in dBc/Hz: count (gamma_rms^2 S_w + gamma_dc^2 K/f) / (8 pi^2 q_max^2 f^2)."""
    f = _array("f", f)
    if np.any(f <= 0):
        raise ValueError("f: offsets must be positive")
    gamma_rms = _positive("gamma_rms", gamma_rms)
    if gamma_dc is None or not math.isfinite(gamma_dc):
        raise ValueError(f"gamma_dc = {gamma_dc!r}: must be finite")
    q_max = _positive("q_max", q_max)
    s_white = _positive("s_white", s_white)
    if k_flicker is None or not math.isfinite(k_flicker) or k_flicker < 0:
        raise ValueError(f"k_flicker = {k_flicker!r}: must be finite and >= 0")
    count = _positive("count", count)
    density = gamma_rms**2 * s_white + gamma_dc**2 * k_flicker / f
    return 10 * np.log10(count * density / (8 * math.pi**2 * q_max**2 * f**2))


@dataclass(frozen=True)
class Effective:
    gamma_rms: float       # sqrt(mean Gamma^2 S_w(x) / S_w,max)
    gamma_dc: float        # mean Gamma sqrt(K(x) / K_max)
    s_white: float         # S_w,max, A^2/Hz
    k_flicker: float       # K_max, A^2


def cyclostationary(isf, s_white, k_flicker=0.0, x=None):
    """Gamma_eff = Gamma alpha for a source whose densities vary over the cycle.

    S_WHITE (A^2/Hz) and K_FLICKER (A^2; the flicker density is K/f) are one value each
    (stationary) or one value at each bias phase X (rad), linear between them, periodic."""
    def over_cycle(name, value):
        value = _array(name, value)
        if value.size == 1:
            return np.full(isf.x.size, value[0])
        if x is None:
            raise ValueError(f"{name}: values over the cycle need their phases x")
        xs = _array("x", x, value.size)
        if xs.size != value.size:
            raise ValueError(f"x: {xs.size} phases for {value.size} values of {name}")
        return np.interp(isf.x, np.mod(xs, TWO_PI), value, period=TWO_PI)

    s = over_cycle("s_white", s_white)
    k = over_cycle("k_flicker", k_flicker)
    if np.any(s < 0) or np.any(k < 0) or s.max() <= 0:
        raise ValueError("densities must be >= 0 with some white noise")
    gamma_rms = math.sqrt(cycle_mean(isf.x, isf.gamma**2 * s / s.max()))
    gamma_dc = cycle_mean(isf.x, isf.gamma * np.sqrt(k / k.max())) if k.max() > 0 else isf.gamma_dc
    return Effective(gamma_rms, gamma_dc, float(s.max()), float(k.max()))


def source_noise(f, isf, q_max, s_white, k_flicker=0.0, x=None, count=1):
    """L(f) of COUNT devices alike, each with this ISF and these densities (cyclostationary)."""
    eff = cyclostationary(isf, s_white, k_flicker, x)
    return phase_noise(f, eff.gamma_rms, eff.gamma_dc, q_max, eff.s_white, eff.k_flicker, count)


def power_sum(*levels):
    """10 log10 of the sum of 10^(L/10): uncorrelated sources together."""
    if not levels:
        raise ValueError("no levels")
    return 10 * np.log10(sum(10 ** (np.asarray(level, dtype=float) / 10) for level in levels))


def _s(f):
    f = _array("f", f)
    if np.any(f <= 0):
        raise ValueError("f: offsets must be positive")
    return f, 2j * np.pi * f


def ring_in_loop(loop, f, l_ring):
    """|E|^2 L_ring."""
    f, s = _s(f)
    return _array("l_ring", l_ring, f.size) + 20 * np.log10(np.abs(loop.error(s)))


def pump_in_loop(loop, f, s_cp):
    """|H|^2 (2 pi / Icp)^2 S_cp / 2."""
    f, s = _s(f)
    s_cp = _array("s_cp", s_cp, f.size)
    if np.any(s_cp <= 0):
        raise ValueError("s_cp: densities must be positive")
    return 10 * np.log10(np.abs(loop.closed(s)) ** 2 * (TWO_PI / loop.icp) ** 2 * s_cp / 2)


def vc_in_loop(loop, f, s_v):
    """|E|^2 |2 pi Kvco / s|^2 S_v / 2, for a voltage density S_v (V^2/Hz) at vc."""
    f, s = _s(f)
    s_v = _array("s_v", s_v, f.size)
    if np.any(s_v <= 0):
        raise ValueError("s_v: densities must be positive")
    return 10 * np.log10(np.abs(loop.error(s) * TWO_PI * loop.kvco / s) ** 2 * s_v / 2)


def frequency_in_loop(loop, f, s_f):
    """|E|^2 S_f / (2 f^2), for a noise density S_f (Hz^2/Hz) of the ring's frequency."""
    f, s = _s(f)
    s_f = _array("s_f", s_f, f.size)
    if np.any(s_f <= 0):
        raise ValueError("s_f: densities must be positive")
    return 10 * np.log10(np.abs(loop.error(s)) ** 2 * s_f / (2 * f**2))


def resistor_transfer(filt, f, which):
    """T_R: vc per volt of series noise in R1 ('r1') or R3 ('r3'), pump open (a current source).

    Z1 = R1 + 1/(s C1), Y2 = s C2, Z3 = R3 + 1/(s C3) (vcp to ground through vc);
    r1: vcp = e Zr / (Zr + Z1), Zr = 1/(Y2 + 1/Z3);  vc = vcp / (1 + s R3 C3)
    r3: vc = e (1/(s C3)) / (Z3 + Za),  Za = 1/(Y2 + 1/Z1);   with no C3, vc = vcp + e."""
    f, s = _s(f)
    z1 = filt.r1 + 1 / (s * filt.c1)
    y2 = s * filt.c2
    y3 = s * filt.c3 / (1 + s * filt.r3 * filt.c3)
    if which == "r1":
        return 1 / (1 + z1 * (y2 + y3)) / (1 + s * filt.r3 * filt.c3)
    if which == "r3":
        if filt.c3 == 0:
            return np.ones_like(s)
        za = 1 / (y2 + 1 / z1)
        return (1 / (s * filt.c3)) / (filt.r3 + 1 / (s * filt.c3) + za)
    raise ValueError(f"which = {which!r}: 'r1' or 'r3'")


def resistor_in_loop(loop, f, which, temp_c=27.0):
    """A filter resistor's 4 k T R through T_R, the ring's gain and E."""
    r = {"r1": loop.filt.r1, "r3": loop.filt.r3}.get(which)
    if r is None:
        raise ValueError(f"which = {which!r}: 'r1' or 'r3'")
    if r == 0:
        raise ValueError(f"{which} is zero: no noise to give")
    s_v = 4 * K_BOLTZMANN * (temp_c + 273.15) * r * np.abs(resistor_transfer(loop.filt, f, which)) ** 2
    return vc_in_loop(loop, f, s_v)


def mash_phase(f, fref, order=3):
    """(2 pi)^2 / (12 fref) (2 sin(pi f / fref))^(2 (m - 1)): the modulator's divider phase (rad^2/Hz)."""
    f = _array("f", f)
    fref = _positive("fref", fref)
    return TWO_PI**2 / (12 * fref) * (2 * np.sin(np.pi * f / fref)) ** (2 * (order - 1))


def mash_in_loop(loop, f, order=3):
    """|H/N|^2 times the modulator's divider phase."""
    f, s = _s(f)
    return 10 * np.log10(np.abs(loop.closed(s) / loop.n) ** 2 * mash_phase(f, loop.fref, order))


def _power_law_integral(f, p):
    """int p df over the grid, p a power law between points."""
    b = np.log(p[1:] / p[:-1]) / np.log(f[1:] / f[:-1])
    ratio = f[1:] / f[:-1]
    near = np.abs(b + 1) < 1e-9
    safe = np.where(near, 0.0, b + 1)
    pieces = np.where(near, p[:-1] * f[:-1] * np.log(ratio),
                      p[:-1] * f[:-1] * (ratio ** safe - 1) / np.where(near, 1.0, safe))
    return float(np.sum(pieces))


def integrated(f, l_dbc, f1=1e6, f2=20e6):
    """int_f1^f2 10^(L/10) df (rad^2 / 2), the grid cut to f1..f2 (L log-log interpolated there)."""
    f = _array("f", f)
    l_dbc = _array("l_dbc", l_dbc, f.size)
    if f.size < 2 or l_dbc.size != f.size:
        raise ValueError("f and l_dbc: equal sequences of at least two points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f: positive and rising")
    if not (0 < f1 < f2) or f[0] > f1 * (1 + 1e-12) or f[-1] < f2 * (1 - 1e-12):
        raise ValueError(f"the grid {f[0]:g}-{f[-1]:g} Hz does not cover {f1:g}-{f2:g} Hz")
    inside = (f > f1) & (f < f2)
    ends = np.interp(np.log([f1, f2]), np.log(f), l_dbc)
    fs = np.concatenate(([f1], f[inside], [f2]))
    ls = np.concatenate(([ends[0]], l_dbc[inside], [ends[1]]))
    return _power_law_integral(fs, 10 ** (ls / 10))


def rj_ps(f, l_dbc, f1=1e6, f2=20e6, f0=1e9):
    """sqrt(2 int_f1^f2 10^(L/10) df) / (2 pi f0), in ps."""
    f0 = _positive("f0", f0)
    return math.sqrt(2 * integrated(f, l_dbc, f1, f2)) / (TWO_PI * f0) * 1e12


@dataclass(frozen=True)
class Budget:
    l_total: np.ndarray        # dBc/Hz on the grid
    rj_ps: float               # all sources
    rj_by_source: dict         # name -> ps, each alone
    shares: dict               # name -> fraction of the integrated phase power


def budget(f, levels, f1=1e6, f2=20e6, f0=1e9):
    """Random jitter of uncorrelated sources LEVELS {name: L(f)} and each one's share."""
    if not levels:
        raise ValueError("no sources")
    powers = {name: integrated(f, l_dbc, f1, f2) for name, l_dbc in levels.items()}
    total = sum(powers.values())
    return Budget(
        l_total=power_sum(*levels.values()),
        rj_ps=math.sqrt(2 * total) / (TWO_PI * f0) * 1e12,
        rj_by_source={name: math.sqrt(2 * p) / (TWO_PI * f0) * 1e12 for name, p in powers.items()},
        shares={name: p / total for name, p in powers.items()},
    )


def split(f, levels, part, f1=1e6, f2=20e6, f0=1e9):
    """Random jitter (ps) of all LEVELS, of the sources named in PART, and of the rest, each
    integrated over f1..f2 as budget does."""
    inside = {name: level for name, level in levels.items() if name in part}
    outside = {name: level for name, level in levels.items() if name not in part}
    if not inside or not outside:
        raise ValueError("split: both parts need at least one source")
    return (budget(f, levels, f1, f2, f0).rj_ps, budget(f, inside, f1, f2, f0).rj_ps,
            budget(f, outside, f1, f2, f0).rj_ps)


def loop_budget(loop, f, ring, pump=None, vc=None, temp_c=27.0, spread_on=True, f1=1e6, f2=20e6, f0=1e9,
                frequency=None):
    """The output's budget: RING {name: L_ring} through E, PUMP (S_cp) through H, R1 and R3,
    VC {name: S_v} at vc, FREQUENCY {name: S_f} of the ring, and the modulator while spread is
    on; each a source of the budget."""
    if not ring:
        raise ValueError("ring: no oscillator sources")
    levels = {name: ring_in_loop(loop, f, level) for name, level in ring.items()}
    if pump is not None:
        levels["pump"] = pump_in_loop(loop, f, pump)
    for which in ("r1", "r3"):
        if getattr(loop.filt, which) > 0:
            levels[which] = resistor_in_loop(loop, f, which, temp_c)
    for name, s_v in (vc or {}).items():
        levels[name] = vc_in_loop(loop, f, s_v)
    for name, s_f in (frequency or {}).items():
        levels[name] = frequency_in_loop(loop, f, s_f)
    if spread_on:
        levels["mash"] = mash_in_loop(loop, f)
    return budget(f, levels, f1, f2, f0)
