import bisect
import csv
import math

import numpy as np
from scipy.linalg import expm

from model.calibration import TRIM_STEP, pump_law
from model.loop import NOMINAL, Loop

REF_PS = 10_000              # reference period
REF_RISE_PS = 5_000          # the reference's rising edge inside a plant window
BUSY_PS = 2_500              # the PFD's busy flop samples UP and DN this long after the reference edge
VC_RANGE = (0.3, 1.5)        # the pump's compliance and the ring table's span
PRESET_V = {0: 0.75, 1: 0.90, 2: 1.05}
CAL_RATIO = 10


class RingTable:
    """Frequency (Hz) of each band at points in vc (0.3 and 1.5 V at least), piecewise linear in
    vc between them."""

    def __init__(self, points):
        if not points:
            raise ValueError("a ring table needs bands")
        self.points = []
        for band, curve in enumerate(points):
            curve = sorted((float(v), float(f)) for v, f in curve)
            vcs = [v for v, _ in curve]
            if vcs[0] != VC_RANGE[0] or vcs[-1] != VC_RANGE[1] or len(set(vcs)) != len(vcs):
                raise ValueError(f"band {band}: vc points {vcs} must run from 0.3 to 1.5 V, each once")
            for _, f in curve:
                if not (math.isfinite(f) and f > 0):
                    raise ValueError(f"band {band}: frequency {f!r} must be finite and positive")
            self.points.append(curve)
        self.bands = len(self.points)

    @classmethod
    def read(cls, path, bands=64):
        """Columns band, vc_v, f_mhz; every band at vc 0.3 and 1.5 V, more points allowed."""
        curves = [dict() for _ in range(bands)]
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise ValueError(f"{path}: no rows")
        for number, row in enumerate(rows, start=2):
            try:
                band, vc, f_mhz = int(row["band"]), float(row["vc_v"]), float(row["f_mhz"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: unreadable row {row!r}") from error
            vc = round(vc, 6)
            if not 0 <= band < bands or not VC_RANGE[0] <= vc <= VC_RANGE[1] or vc in curves[band]:
                raise ValueError(f"{path}:{number}: band {band} at {vc} V is repeated or out of the table")
            curves[band][vc] = f_mhz * 1e6
        missing = [(b, v) for b in range(bands) for v in VC_RANGE if v not in curves[b]]
        if missing:
            raise ValueError(f"{path}: {len(missing)} end points missing, first {missing[0]}")
        return cls([list(c.items()) for c in curves])

    @classmethod
    def synthetic(cls, f0_hz, step_hz, kvco_hz_per_v, bands=64):
        """Even band steps; the frequency at vc 0.9 V is f0 + band * step."""
        span = kvco_hz_per_v * (VC_RANGE[1] - VC_RANGE[0]) / 2
        return cls([[(VC_RANGE[0], f0_hz + b * step_hz - span), (VC_RANGE[1], f0_hz + b * step_hz + span)]
                    for b in range(bands)])

    def frequency(self, band, vc):
        curve = self.points[band]
        for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
            if vc <= v1:
                return f0 + (f1 - f0) * (vc - v0) / (v1 - v0)
        (v0, f0), (v1, f1) = curve[-2], curve[-1]
        return f0 + (f1 - f0) * (vc - v0) / (v1 - v0)


class Ring:
    """The table scaled by a speed factor, a linear drift in temperature and dead band bits."""

    def __init__(self, table, speed=1.0, drift_per_k=-0.007 / 165, temperature=27.0, dead_bits=0):
        self.table = table
        self.speed = speed
        self.drift_per_k = drift_per_k
        self.temperature = temperature
        self.dead_bits = dead_bits

    def frequency(self, band, vc):
        vc = min(max(vc, VC_RANGE[0]), VC_RANGE[1])
        band &= ~self.dead_bits
        return (self.speed * self.table.frequency(band, vc)
                * (1 + self.drift_per_k * (self.temperature - 27.0)))

    def count(self, band, vc, cycles, ratio=CAL_RATIO, fref=1e8):
        """DIV edges over CYCLES reference cycles at a held vc, to the nearest count below."""
        return int(math.floor(self.frequency(band, vc) / ratio / fref * cycles))


class Controls:
    """The logic's outputs in one reference cycle, unpacked from the harness's observed word."""
    __slots__ = ("word", "band", "icp", "trim", "preset_en", "psel", "pd", "cp_en", "pfd_en",
                 "div_rstb", "n", "cal_done", "cal_fail", "locked", "spread_on", "trim_flag", "rdata")

    def __init__(self, word):
        self.word = word
        self.band = word & 0x3F
        self.icp = (word >> 6) & 0xF
        raw = (word >> 10) & 0x1F
        self.trim = raw - 32 if raw & 0x10 else raw
        self.preset_en = (word >> 15) & 1
        self.psel = (word >> 16) & 3
        self.pd = (word >> 18) & 1
        self.cp_en = (word >> 19) & 1
        self.pfd_en = (word >> 20) & 1
        self.div_rstb = (word >> 21) & 1
        self.n = (word >> 22) & 0xF
        self.cal_done = (word >> 26) & 1
        self.cal_fail = (word >> 27) & 1
        self.locked = (word >> 28) & 1
        self.spread_on = (word >> 29) & 1
        self.trim_flag = (word >> 30) & 1
        self.rdata = (word >> 31) & 0xFFFF


def pack_stimulus(order, busy, strobe, events, slots=16, time_bits=14):
    """The harness's stimulus word: order, pfd_busy, strobe, then up to SLOTS DIV transitions
    (time in ps after the strobe, level)."""
    if len(events) > slots:
        raise ValueError(f"{len(events)} DIV transitions in one cycle; the harness takes {slots}")
    word = (order & 1) | (busy & 1) << 1 | (strobe & 1) << 2 | len(events) << 3
    last = -1
    for i, (at, level) in enumerate(events):
        if not (isinstance(at, int) and last <= at < REF_PS):
            raise ValueError(f"DIV transition at {at!r} ps: not an increasing time inside the cycle")
        last = at
        word |= (level & 1) << (8 + i) | at << (24 + i * time_bits)
    return word


class Plant:
    """Ring, divider, PFD, pump, filter and preset, advanced one reference cycle a call.

    A window runs from one falling edge of the reference to the next; the reference rises
    REF_RISE_PS into it. Times are integer ps from the start of the simulation."""

    def __init__(self, ring, tau=3.5e-6, mismatch=0.0, icp_gain=1.0, reset_pulse_ps=180,
                 bias_start_ps=1_000_000, bias_stuck=False, dead_pulses=0, filt=NOMINAL, start_ps=REF_PS):
        self.ring = ring
        self.tau = tau
        self.mismatch = mismatch
        self.icp_gain = icp_gain
        self.reset_pulse_ps = reset_pulse_ps
        self.bias_start_ps = bias_start_ps
        self.filt = filt
        self.t = start_ps
        self.preset_decay = math.exp(-REF_PS * 1e-12 / tau)

        # filter states [vcp, v1, vc]: C2 at vcp, R1 to C1, R3 to C3 at vc
        f = filt
        a = np.array([[-(1 / f.r1 + 1 / f.r3) / f.c2, 1 / (f.r1 * f.c2), 1 / (f.r3 * f.c2)],
                      [1 / (f.r1 * f.c1), -1 / (f.r1 * f.c1), 0.0],
                      [1 / (f.r3 * f.c3), 0.0, -1 / (f.r3 * f.c3)]])
        self.step_matrix = expm(a * REF_PS * 1e-12).tolist()
        self.nodes = [PRESET_V[1]] * 3

        self.bias_ready_ps = math.inf if bias_stuck or dead_pulses else bias_start_ps
        self.dead_pulses = dead_pulses    # pd pulses that leave the bias stuck
        self.pd_was = 0
        self.phase = 0.0          # ring cycles since the last DIV rise
        self.modulus = CAL_RATIO
        self.level = 0
        self.rises = []           # every DIV rising edge, ps
        self.up = self.dn = False
        self.reset_at = None
        self.order = 0
        self.busy = 0             # the busy flop's output, sampled at the last reference edge + BUSY_PS
        self.charge = 0.0
        self.frequency = 0.0
        self.guessed_ratios = 0   # second DIV edges in one cycle whose ratio was taken as n's last value
        self.strobe = 0
        self.order_stuck = None   # a PFD order flop stuck at 0 or 1
        self.order_noise = None   # a random.Random: order drawn afresh each cycle

    @property
    def vc(self):
        return self.nodes[2]

    def loop(self, band, icp_code, n=CAL_RATIO):
        """model.loop's Loop at the band's Kvco (chord over the vc range) and the pump's current."""
        return Loop(icp=pump_law(icp_code) * self.icp_gain, kvco=self.kvco(band), n=n, filt=self.filt)

    def kvco(self, band):
        return (self.ring.frequency(band, VC_RANGE[1]) - self.ring.frequency(band, VC_RANGE[0])) / (
            VC_RANGE[1] - VC_RANGE[0])

    def count_rises(self, start_ps, end_ps):
        """DIV rising edges at or after START_PS and before END_PS."""
        return bisect.bisect_left(self.rises, end_ps) - bisect.bisect_left(self.rises, start_ps)

    # ------------------------------------------------------------------ ONE CYCLE
    def step(self, c):
        t0 = self.t

        # bias: pd holds the ring off, and it starts bias_start after pd falls
        if c.pd:
            self.bias_ready_ps = math.inf
        elif self.pd_was and self.dead_pulses:
            self.dead_pulses -= 1
        elif self.pd_was:
            self.bias_ready_ps = t0 + self.bias_start_ps
        self.pd_was = c.pd
        running = t0 >= self.bias_ready_ps
        f = self.ring.frequency(c.band, self.nodes[2]) if running else 0.0
        self.frequency = f

        # The busy flop and the order latch settle after this window's reference edge, so the
        # logic's next edge is the first to see them.
        busy = self.busy
        order = self.order
        events, rises = self._divider(c, f)
        closed = c.pfd_en and c.cp_en and not c.preset_en
        self._pfd(c, rises, closed)
        self._filter(c, closed)

        self.t = t0 + REF_PS
        self.strobe ^= 1
        return pack_stimulus(order, busy, self.strobe, events)

    def _divider(self, c, f):
        events, rises = [], []
        ratio_now = c.n
        if not c.div_rstb:
            # the divider is held: a DIV cycle starts afresh at release
            if self.level:
                events.append((0, 0))
            self.level = 0
            self.phase = 0.0
            self.modulus = CAL_RATIO
            return events, rises
        if f <= 0:
            return events, rises
        per_ps = f * 1e-12
        elapsed = 0.0
        while True:
            target = self.modulus // 2 if self.level else self.modulus
            need = (target - self.phase) / per_ps
            if elapsed + need >= REF_PS:
                self.phase += (REF_PS - elapsed) * per_ps
                break
            elapsed += need
            at = min(int(round(elapsed)), REF_PS - 1)
            if at == REF_RISE_PS:
                at += 1           # never on the reference edge itself: keep the order defined
            if events and at <= events[-1][0]:
                at = events[-1][0] + 1
            if self.level:
                self.level = 0
                self.phase = float(target)
                events.append((at, 0))
            else:
                self.level = 1
                self.phase = 0.0
                events.append((at, 1))
                rises.append(self.t + at)
                self.rises.append(self.t + at)
                # the word read at the last DIV edge sets the cycle that starts here
                if len(rises) > 1 and c.div_rstb and c.spread_on:
                    self.guessed_ratios += 1
                self.modulus = ratio_now
        return events, rises

    def _pfd(self, c, rises, closed):
        t0 = self.t
        if not c.pfd_en:
            self.up = self.dn = False
            self.reset_at = None
            self.busy = 0
            self.charge = 0.0
            return
        ref_at = t0 + REF_RISE_PS
        points = sorted([(r, 1) for r in rises] + [(ref_at, 0), (ref_at + BUSY_PS, 2)])
        end = t0 + REF_PS
        up_ps = dn_ps = 0
        now = t0
        busy = 0
        for at, kind in points + [(end, 3)]:
            # a pending reset inside this stretch
            if self.reset_at is not None and self.reset_at <= at:
                span = self.reset_at - now
                up_ps += span if self.up else 0
                dn_ps += span if self.dn else 0
                now = self.reset_at
                self.up = self.dn = False
                self.reset_at = None
            span = at - now
            up_ps += span if self.up else 0
            dn_ps += span if self.dn else 0
            now = at
            if kind == 0 and not self.up:
                self.order = 1 if self.dn else 0
                self.up = True
            elif kind == 1 and not self.dn:
                self.dn = True
            elif kind == 2:
                busy = 1 if (self.up or self.dn) else 0
            if self.up and self.dn and self.reset_at is None:
                self.reset_at = now + self.reset_pulse_ps
        self.busy = busy
        if self.order_stuck is not None:
            self.order = self.order_stuck
        elif self.order_noise is not None:
            self.order = self.order_noise.getrandbits(1)
        if closed:
            i_dn = pump_law(c.icp) * self.icp_gain
            i_up = i_dn * (1 + TRIM_STEP * c.trim + self.mismatch)
            self.charge = (i_up * up_ps - i_dn * dn_ps) * 1e-12
        else:
            self.charge = 0.0

    def _filter(self, c, closed):
        x = self.nodes
        if c.preset_en:
            target = PRESET_V.get(c.psel)
            if target is None:
                raise ValueError(f"psel {c.psel:02b} selects no preset")
            d = self.preset_decay
            self.nodes = [target + (v - target) * d for v in x]
            return
        if not closed:
            return
        x = [x[0] + self.charge / self.filt.c2, x[1], x[2]]
        m = self.step_matrix
        low, high = VC_RANGE
        self.nodes = [min(max(m[i][0] * x[0] + m[i][1] * x[1] + m[i][2] * x[2], low), high) for i in range(3)]
