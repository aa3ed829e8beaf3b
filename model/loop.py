"""The charge-pump loop in the phase domain: filter impedance, open and closed loop, bandwidth,
peaking and phase margin (the architecture, "Frequency plan and loop").

    Z(s) = 1 / (s C2 + 1/(R1 + 1/(s C1)) + s C3/(1 + s R3 C3)) * 1/(1 + s R3 C3)
    G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / s / N
    H(s) = N G / (1 + G)   (reference phase to output phase),  E(s) = 1 / (1 + G)

SI units; Kvco in Hz per volt of vc. Every input must be finite and positive (C2, R3, C3 may be
zero), or ValueError.
"""
import math
from dataclasses import dataclass

import numpy as np


def _positive(name, value, zero_ok=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (value == 0 and not zero_ok):
        raise ValueError(f"{name} = {value!r}: must be a finite {'non-negative' if zero_ok else 'positive'} number")


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        _positive("r1", self.r1)
        _positive("c1", self.c1)
        for name in ("c2", "r3", "c3"):
            _positive(name, getattr(self, name), zero_ok=True)

    def z(self, s):
        """Transimpedance vc / I_pump (V/A)."""
        s = np.asarray(s, dtype=complex)
        third = s * self.c3 / (1 + s * self.r3 * self.c3)
        z_vcp = 1 / (s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)) + third)
        return z_vcp / (1 + s * self.r3 * self.c3)


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    filt: Filter
    fref: float = 100e6

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "fref"):
            _positive(name, getattr(self, name))

    def open(self, s):
        s = np.asarray(s, dtype=complex)
        return self.icp / (2 * np.pi) * self.filt.z(s) * 2 * np.pi * self.kvco / s / self.n

    def closed(self, s):
        g = self.open(s)
        return self.n * g / (1 + g)

    def error(self, s):
        return 1 / (1 + self.open(s))

    def _gain(self, f):
        return np.abs(self.closed(2j * np.pi * np.asarray(f, dtype=float))) / self.n

    def bandwidth_hz(self):
        """Lowest frequency where |H/N| falls to 1/sqrt(2), found on a log grid and bisected."""
        f = np.logspace(1, math.log10(self.fref / 2), 4000)
        below = np.nonzero(self._gain(f) < 1 / math.sqrt(2))[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("no -3 dB point below half the reference frequency")
        lo, hi = f[below[0] - 1], f[below[0]]
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if self._gain(mid) >= 1 / math.sqrt(2) else (lo, mid)
        return math.sqrt(lo * hi)

    def peaking_db(self):
        f = np.logspace(1, math.log10(self.fref / 2), 8000)
        return max(0.0, float(20 * np.log10(self._gain(f).max())))

    def phase_margin_deg(self):
        """180 degrees plus the open loop's phase where |G| = 1."""
        f = np.logspace(1, math.log10(self.fref / 2), 8000)
        mag = np.abs(self.open(2j * np.pi * f))
        cross = np.nonzero(mag < 1)[0]
        if cross.size == 0 or cross[0] == 0:
            raise ValueError("the open loop does not cross unity gain in range")
        fc = f[cross[0]]
        return float(180 + np.degrees(np.angle(self.open(2j * np.pi * fc))))


NOMINAL = Filter(r1=24e3, c1=230e-12, c2=5.75e-12, r3=40e3, c3=3.3e-12)
