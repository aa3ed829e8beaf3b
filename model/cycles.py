import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)


@dataclass(frozen=True)
class Pump:
    """i into vcp: +up with UP alone, -down with DN alone, else 0; over the first SPAN of a window
    +-near instead, so a window of width w carries near w up to SPAN and near SPAN + i (w - SPAN)
    beyond."""
    up: float            # A, UP's DC current
    down: float          # A, DN's DC current
    near: float          # A, charge a second of error near lock
    span: float = 10e-12  # s, the width over which the near-lock gain holds

    def __post_init__(self):
        for name in ("up", "down", "near", "span"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"pump {name} = {value!r}: must be finite and positive")


@dataclass(frozen=True)
class Ring:
    """f(vc) = f0 + k1 (vc - vmid) + k2 (vc - vmid)^2 in Hz; the divided phase theta in cycles
    follows d theta/dt = f(vc) / N, a divided edge where theta passes an integer."""
    f0: float
    k1: float
    k2: float = 0.0
    vmid: float = 0.9

    def frequency(self, vc):
        x = np.asarray(vc, dtype=float) - self.vmid
        return self.f0 + self.k1 * x + self.k2 * x * x


class FilterModes:
    """model/loop.py's filter, x = (v1 on C1, vcp on C2, vc on C3), under the pump's current i:

        C1 dv1/dt = (vcp - v1) / R1
        C2 dvcp/dt = i - (vcp - v1) / R1 - (vcp - vc) / R3
        C3 dvc/dt = (vcp - vc) / R3

    solved exactly in the modes of dx/dt = A x + b i (real, one of them zero):
    z = V^-1 x, dz/dt = lambda z + g i."""

    def __init__(self, filt):
        if min(filt.c2, filt.r3, filt.c3) <= 0:
            raise ValueError("the edge-by-edge model needs C2, R3 and C3 above zero")
        g1, g3 = 1 / filt.r1, 1 / filt.r3
        a = np.array([[-g1 / filt.c1, g1 / filt.c1, 0.0],
                      [g1 / filt.c2, -(g1 + g3) / filt.c2, g3 / filt.c2],
                      [0.0, g3 / filt.c3, -g3 / filt.c3]])
        lam, v = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) > 0:
            raise ValueError(f"complex filter modes {lam}")
        self.lam = lam.real
        self.v = v.real
        self.v_inv = np.linalg.inv(self.v)
        self.g = self.v_inv @ np.array([0.0, 1 / filt.c2, 0.0])
        self.out = self.v[2]                     # vc = out . z

    def modes(self, x):
        return self.v_inv @ x

    def state(self, z):
        return self.v @ z

    def advance(self, z, i, dt):
        """z after DT (s, scalar or array) at the constant pump current I; the zero mode's
        ramp comes out of the same formula, expm1(lambda t) / lambda -> t."""
        dt = np.asarray(dt, dtype=float)[..., None]
        growth = np.where(np.abs(self.lam) * dt < 1e-12, dt, np.expm1(self.lam * dt) / np.where(self.lam == 0, 1, self.lam))
        return z * np.exp(self.lam * dt) + self.g * i * growth

    def vc(self, z, i, dt):
        return self.advance(z, i, dt) @ self.out


@dataclass
class Run:
    t_ref: np.ndarray      # s, the compared reference edges, k T
    t_div: np.ndarray      # s, the divided edges, from the first compared one
    lost_ref: int          # reference edges that met UP already set
    lost_div: int          # divided edges that met DN already set
    vc: np.ndarray         # V, vc at each reference edge
    charge: np.ndarray     # C, the pump's charge into vcp up to each reference edge

    @property
    def error(self):
        """t_div - t_ref paired by count from the first compared pair (the phase, unwrapped)."""
        return self.t_div[:self.t_ref.size] - self.t_ref

    @property
    def slips(self):
        return self.lost_ref + self.lost_div


def settle(pump, filt, ring, n, vc_start, first_error, edges, period=10e-9, ref_high=None, opens=0.0, blind=0.0):
    """The loop from a release: every filter node at VC_START, the PFD armed, the first compared
    divided edge FIRST_ERROR (s, |FIRST_ERROR| < PERIOD / 2) from reference edge 0 at t = 0,
    EDGES reference edges at k PERIOD, each high for REF_HIGH (s, PERIOD / 2 unless given). The
    run starts half a period before edge 0 and ends once the divided edge paired with the last
    reference edge has come; the PFD compares nothing after the last reference edge.

    PFD, tri-state: a reference edge sets UP and a divided edge sets DN, unless that flop is set
    already, when the edge is lost (a cycle slip); with both set, both reset at once. After a
    reset the reference flop's dynamic node precharges OPENS after the reference is low, and
    until then no window is open (a divided edge in that time sets DN, whose window opens
    then); an edge within BLIND of a reset is lost. The divided phase over each stretch between
    events by Gauss-Legendre quadrature of f(vc(t))."""
    ref_high = period / 2 if ref_high is None else ref_high
    if not (abs(first_error) < period / 2):
        raise ValueError(f"first error {first_error!r} s: within half a period")
    if not (0 < ref_high < period / 2 + abs(first_error)) or edges < 1:
        raise ValueError(f"{edges} edges, the reference high for {ref_high!r} s")
    if not (0 <= opens < period / 2 and 0 <= blind < period / 2):
        raise ValueError(f"PFD timing: opens {opens!r} s, blind {blind!r} s")
    modes = FilterModes(filt)
    z = modes.modes(np.full(3, float(vc_start)))
    t = -period / 2
    theta = (t - first_error) * float(ring.frequency(vc_start)) / n
    if not -1 < theta < 0:
        raise ValueError(f"the ring at {vc_start} V does not bring the first divided edge within the half period")
    up = down = False
    armed_at = -math.inf     # the reference flop's dynamic node precharged from then (windows open)
    reset_at = -math.inf
    window = None            # s, when the pump's present window opened
    k_ref, next_div = 0, 0
    t_div, vc_at, charge_at = [], [], []
    charge = 0.0
    lost_ref = lost_div = 0

    def flowing(at):
        return up != down and (up or at >= armed_at)

    def current(at):
        if not flowing(at):
            return 0.0
        near = at - window < pump.span * (1 - 1e-9)
        return (pump.near if near else pump.up) if up else -(pump.near if near else pump.down)

    def phase(z0, i, t0, t1):
        s = t0 + (t1 - t0) * (NODES + 1) / 2
        f = ring.frequency(modes.vc(z0, i, s - t0))
        return (t1 - t0) / 2 * float(WEIGHTS @ f) / n

    def reset(at):
        nonlocal up, down, armed_at, reset_at
        up = down = False
        reset_at = at
        armed_at = max(at, (k_ref - 1) * period + ref_high) + opens

    while k_ref < edges or len(t_div) < edges:
        t_next_ref = k_ref * period
        stop = t_next_ref if k_ref < edges else t + period
        if flowing(t) and window + pump.span > t:
            stop = min(stop, window + pump.span)
        if armed_at > t:
            stop = min(stop, armed_at)
        i = current(t)
        gained = phase(z, i, t, stop)
        if theta + gained >= next_div:
            cross = optimize.brentq(lambda s: theta + phase(z, i, t, s) - next_div, t, stop, xtol=1e-16, rtol=1e-15)
            z = modes.advance(z, i, cross - t)
            charge += i * (cross - t)
            t, theta = cross, float(next_div)
            next_div += 1
            t_div.append(t)
            if k_ref >= edges:
                continue
            if down or t - reset_at < blind:
                lost_div += 1
            elif up:
                reset(t)
            else:
                down, window = True, max(t, armed_at)
            continue
        z = modes.advance(z, i, stop - t)
        charge += i * (stop - t)
        theta += gained
        t = stop
        if down and not up and t == armed_at:
            window = t
        if k_ref < edges and t == t_next_ref:
            vc_at.append(float(z @ modes.out))
            charge_at.append(charge)
            k_ref += 1
            if up or t - reset_at < blind:
                lost_ref += 1
            elif down:
                reset(t)
            else:
                up, window = True, t
    return Run(np.arange(edges) * period, np.array(t_div), lost_ref, lost_div, np.array(vc_at),
               np.array(charge_at))
