"""Loop bench: the closed loop at the corner, as the specification's composite (Check) on the
codes that calibration and the trim in lock pick, and the model against it.

Every phase error is t_div - t_refi at the PFD's flops (positive: div later, ref leads); at the
pins it also holds the ref stage's delay, about 185 ps.
"""
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import front  # noqa: E402
import pump  # noqa: E402
from model import calibration, cycles, lock, ngspice, step  # noqa: E402
from model.loop import NOMINAL, Filter, Loop  # noqa: E402

ROOT = ngspice.ROOT
T_REF = 10e-9            # 100 MHz reference
N_RATIO = 10             # spread off: n = 10 constant
PHASE_STEP = 1e-9        # the settling run's phase error at its first compared edge: the release may come
                         # at any phase; 1 ns keeps the PFD linear and the step comparable with the model
CP_EN_AT = 1e-9          # the release: cp_en rises here, pfd_en the sequencer's gap later
RELEASE_MARGIN = 3e-9    # pfd_en rises this long before the first compared edge
NEVER = math.inf
TR_LEAD = 400e-12        # transistor runs: ref leads by 400 ps, so UP must win and vc rise
TR_CYCLES = 10           # transistor runs: reference cycles with the loop closed
SETTLE_FLOOR = 8e-6      # settling run before the window: 1.15 x the model's time to 50 ps + 1 us,
SETTLE_MAX = 60e-6       # at least the floor; a longer one fails (ss_hot: the model 74.2 ps at 15 us, the run 76.1 ps)
# SETTLE_MAX is a cost bound: 60 us is about 2,400 CPU-s of the composite (0.4 CPU-s a cycle),
# the loop bench's whole share of CI at a corner.
WINDOW_CYCLES = 100
SMALL_STEP = 30e-12      # after the window: ref leads by 30 ps more, no frequency error
SMALL_CYCLES = 300       # the small step's settling; over 400 its error moved 0.07% at most, none worse
OFFSET_CYCLES = 200      # started in lock, before the small step; with 150 the small step's error rose (ss_hot)
PROBE_EDGES = 3          # the open probe that places the run started in lock
RECORD_END = 12e-9       # a composite record ends this long after a reference edge at the source
T_DIV0 = 25e-9           # the phase model's first rising divided edge
REF_DELAY = 0.0          # ref's source to its pin, and the phase model's edge to div's pin,
DIV_DELAY = 0.0          # as placed; the open probe measures what they are
TSTEP = 20e-12           # trap, 50 steps a VCO period at 1 GHz (transistor ring)
TMAX_PHASE = 300e-12     # composite: no 1 GHz node; the PFD's and pump's edges set the steps
GUARD_BOUND = 300e-12    # the divided edge's step guard stays on until the model is within this
T_RSTB = 12e-9           # divider reset released once the words at its pins read 10 (from 1 ns, tt)
COSIM = "mash.vvp"       # a link in the run folder: ngspice lowers the case of paths in sim_args
WORD_SAMPLE = 1e-9       # a cycle's word is read at the divider's pins this long before its edge
SPREAD_SKIP = 4          # spread on: the ten cycles start this many after the first compared edge;
                         # the modulator's first words are 10 by design (tt: 10 10 10 10 9 12 ...)
SPREAD_RATIO = 9.975     # the co-simulated modulator's fixed ratio with spread on (tb/citrell_mash_cosim.sv)

# The bias cell's preset select (cells/citrell_bias.spice): psel1 psel0, and the nominal voltage
# that the logic's Kvco count divides by.
PSEL = {"lo": ((0, 0), 0.75), "centre": ((0, 1), 0.90), "hi": ((1, 0), 1.05)}
# The ring's start kicks the bias's vtune loop, which rings back over 45-60 ns (ff_cold band 2:
# vtune +28 mV at 7-12 ns, the ring 1.1% slow; ss_hot band 9 still 0.09% slow at 50 ns). Every
# ring frequency is read after it, and every closed transistor run compares edges after it.
RING_STOP = 65e-9        # ring transient; the product counts for 10 us on a running ring
RING_SETTLED = 55e-9     # frequency from clk_out's edges after this (within 0.03% of 80 ns, three corners)
RING_EARLY = (40e-9, 50e-9)   # an earlier window: the ring's drift from it to the last
RING_DRIFT_MAX = 0.25    # % between the two windows, else the ring has not settled (start window: 1.1%)
RING_EDGES_MIN = 6
TR_FIRST = RING_SETTLED  # transistor runs: the first compared divided edge comes after the ring's start has settled
FILTER_F = (3e3, 30e6)   # AC span of the filter fit


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def codes(vdd, band, icp, trim=0, psel="centre", preset_en=0):
    """Static codes from the outside world (register values), held constant: DC levels."""
    levels = {f"band{5 - k}": b for k, b in enumerate(bits(band, 6))}
    levels |= {f"icp{3 - k}": b for k, b in enumerate(bits(icp, 4))}
    levels |= {f"trim{4 - k}": b for k, b in enumerate(bits(trim & 31, 5))}
    (p1, p0), _ = PSEL[psel]
    levels |= {"en": 1, "pd": 0, "preset_en": preset_en, "psel1": p1, "psel0": p0}
    return "\n".join(f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items())


KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_1"]


def header(c, folder, code_text, extra="", kit=True):
    kit_line = f".include {ngspice.kit_cells(KIT, folder)}" if kit else ""
    return f""".include {c['header']}
.include {c['netlist']}
.include {ROOT / 'cells/citrell.spice'}
{kit_line}
{extra}
* supplies: the IP's (measured for power) and the kit cells' (reference and code buffers)
vdd_ip vdda 0 {c['vdd']}
vdd_io vio 0 {c['vdd']}
{code_text}
"""


def first_crossing(at):
    """The first time AT + k T_REF (k any integer) at which a front edge that starts at or after
    t = 0 can cross vdd/2."""
    start = at % T_REF
    return start + T_REF if start < front.ramp(front.REF_EDGE_PS) else start


def reference(vdd, at):
    """The reference from the front (benches/front.py): its source crosses vdd/2 at AT + k T_REF,
    through the front's source resistance into the IP's ref pin (refc)."""
    return (f"v_ref refs 0 {front.pulse(vdd, first_crossing(at) - T_REF / 2, front.REF_EDGE_PS)}\n"
            f"r_ref refs refc {front.SOURCE_OHMS}")


def step_source(vdd, name, at):
    return f"v_{name} {name} 0 " + ("0" if at is None else f"pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})")


def report(figures):
    """Print each figure as `name = value`, the form signoff reads."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


ANALYSIS_TIME = re.compile(rf"(?m)^Total analysis time \(seconds\) = ({ngspice.NUMBER})\s*$")
ITERATIONS = re.compile(rf"(?m)^Transient iterations = ({ngspice.NUMBER})\s*$")


def transient_iterations(log):
    """Newton iterations of a run's transient as `rusage all` prints them: a cost that does not
    move with the machine's load. A log without the line fails."""
    found = ITERATIONS.findall(log)
    if not found:
        raise ngspice.SimulationFailed("no 'Transient iterations' in the run's log (rusage all)")
    return int(float(found[-1]))


def analysis_cpu_s(log):
    """The CPU seconds of a run's analyses, as `rusage time` prints them (the deck's reading and
    the model setup not included); a log without the line fails."""
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise ngspice.SimulationFailed("no 'Total analysis time' in the run's log (rusage time)")
    return float(found[-1])


# ---------------------------------------------------------------------------------------------
# 1. calibration on the transistor ring

def count_of(f_hz, cycles, n=N_RATIO):
    """DIV edges in CYCLES reference cycles of a ring at F_HZ, rounded down (the logic's counter)."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise ngspice.SimulationFailed(f"ring frequency {f_hz!r}")
    return int(math.floor(f_hz * cycles * T_REF / n + 1e-9))


class Ring:
    """The whole IP (cells/citrell.spice) as in calibration: PFD off, pump on, filter preset on
    at the preset that psel selects, the divider running at n = 10. One short transient a (band,
    preset), kept, so a band the search counts twice is simulated once."""

    def __init__(self, c, folder, progress):
        self.c, self.folder = c, pathlib.Path(folder)
        self.progress = progress
        self.runs = {}
        self.drifts = []
        self.clock_rise_ps = {}
        self.cpu_s = 0.0

    def deck(self, band, preset):
        vdd = self.c["vdd"]
        return f"""* Citrell loop bench, step 1: the whole IP open loop, preset on (band {band}, preset {preset})
{header(self.c, self.folder, codes(vdd, band, 0, psel=preset, preset_en=1), kit=False)}
v_cp_en cp_en 0 {vdd}
v_pfd_en pfd_en 0 0
v_ref refc 0 0
v_rstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})
v_n3 n3 0 {vdd}
v_n2 n2 0 0
v_n1 n1 0 {vdd}
v_n0 n0 0 0
xdut vdda 0 refc en cp_en pfd_en pd rstb preset_en psel1 psel0
+ band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0
+ n3 n2 n1 n0 div clk_out vc order busy citrell
cload clk_out 0 20f   $ the PHY's clock input and its route
.ic v(xdut.o1p)={vdd} v(xdut.o1n)={vdd - 0.6}
.control
set num_threads=1
option method=trap klu
tran {TSTEP:.3e} {RING_STOP:.3e} 0 {TSTEP:.3e}
meas tran vc_v avg v(vc) from={RING_SETTLED:.3e} to={RING_STOP:.3e}
meas tran vpre_v avg v(xdut.vpreset) from={RING_SETTLED:.3e} to={RING_STOP:.3e}
rusage time
set numdgt=15
wrdata {self.folder}/{self.name(band, preset)}.txt v(clk_out) v(xdut.clk_div)
.endc
.end
"""

    def measure(self, band, preset):
        """(frequency Hz, vc V) of BAND at PRESET, simulated once."""
        key = (band, preset)
        if key not in self.runs:
            name = self.name(band, preset)
            before = children_cpu_s()
            self.progress.start(name, RING_STOP)
            log, v = ngspice.run(self.deck(band, preset), self.folder, name, expect=["vc_v", "vpre_v"])
            self.progress.end(name, RING_STOP, children_cpu_s() - before)
            self.cpu_s += analysis_cpu_s(log)
            if abs(v["vc_v"] - v["vpre_v"]) > 5e-3 or not 0.3 <= v["vc_v"] <= 1.5:
                raise ngspice.SimulationFailed(f"band {band}, preset {preset}: vc {v['vc_v']:.4f} V against vpreset {v['vpre_v']:.4f} V")
            waves = ngspice.read_table(self.folder / f"{name}.txt", ["out", "clk"])
            f, drift = settled_frequency(*waves["out"], self.c["vdd"])
            self.runs[key] = (f, v["vc_v"])
            self.clock_rise_ps[key] = median_rise_ps(waves["clk"], self.c["vdd"], RING_SETTLED)
            self.drifts.append(drift)
            print(f"ring band {band} preset {preset}: {f / 1e6:.3f} MHz at vc {v['vc_v']:.4f} V, "
                  f"{drift:+.3f}% from {RING_EARLY[0] * 1e9:g}-{RING_EARLY[1] * 1e9:g} ns (schematic)", flush=True)
        return self.runs[key]

    @staticmethod
    def name(band, preset):
        return f"ring_b{band}_{preset}"

    def count(self, band, preset, cycles):
        return count_of(self.measure(band, preset)[0], cycles)


def ring_frequency(t, v, vdd, settled=RING_SETTLED, least=RING_EDGES_MIN, until=math.inf):
    """Mean frequency of clk_out from its rising edges from SETTLED to UNTIL: (edges - 1) over
    the time from the first to the last; fewer than LEAST edges fail."""
    try:
        edges = lock.rising_edges(t, v, vdd / 2, "clk_out")
    except ValueError as error:
        raise ngspice.SimulationFailed(f"the ring does not run: {error}") from error
    edges = edges[(edges >= settled) & (edges <= until)]
    if edges.size < least:
        raise ngspice.SimulationFailed(f"{edges.size} rising edges of clk_out from {settled * 1e9:g} ns, fewer than {least}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(t, v, vdd, settled=RING_SETTLED, early=RING_EARLY, most=RING_DRIFT_MAX):
    """(frequency after SETTLED, its drift in % from the EARLY window): a ring whose frequency
    still moves by more than MOST % between the two windows has not settled, and fails."""
    f = ring_frequency(t, v, vdd, settled)
    drift = 100 * (f / ring_frequency(t, v, vdd, early[0], until=early[1]) - 1)
    if not abs(drift) <= most:
        raise ngspice.SimulationFailed(f"the ring has not settled: {drift:+.3f}% from {early[0] * 1e9:g}-{early[1] * 1e9:g} ns "
                                       f"to after {settled * 1e9:g} ns, more than {most}%")
    return f, drift


def fit_quadratic(vcs, freqs):
    """f(vc) through three (vc, f) points as f0 + k1 x + k2 x^2, x = vc - 0.9; the vc of 1.0 GHz
    nearest 0.9 V within 0.3-1.5 V, and the slope there. Fails where f does not rise with vc."""
    vcs, freqs = np.asarray(vcs, dtype=float), np.asarray(freqs, dtype=float)
    order = np.argsort(vcs)
    vcs, freqs = vcs[order], freqs[order]
    if vcs.size != 3 or not np.all(np.isfinite(freqs)) or not np.all(np.diff(vcs) > 0):
        raise ngspice.SimulationFailed(f"three distinct presets needed for the fit: vc {vcs}")
    if not np.all(np.diff(freqs) > 0):
        raise ngspice.SimulationFailed(f"the ring's frequency does not rise with vc (review R1): {freqs / 1e6} MHz at {vcs} V")
    k2, k1, f0 = np.polyfit(vcs - 0.9, freqs, 2)
    roots = [r.real for r in np.roots([k2, k1, f0 - 1e9]) if abs(r.imag) < 1e-9 and -0.6 <= r.real <= 0.6]
    if not roots:
        raise ngspice.SimulationFailed(f"1.0 GHz not reached within vc 0.3-1.5 V: f = {freqs / 1e6} MHz at {vcs} V")
    dv = min(roots, key=abs)
    return {"f0": f0, "k1": k1, "k2": k2, "vc_lock": 0.9 + dv, "kvco": k1 + 2 * k2 * dv}


def f_of(fit, vc):
    x = vc - 0.9
    return fit["f0"] + fit["k1"] * x + fit["k2"] * x * x


def calibrate(c, folder, progress):
    """The calibration's band, Kvco count and pump range on the transistor ring; the fit."""
    ring = Ring(c, folder, progress)
    band = calibration.band_search(lambda b: ring.count(b, "centre", calibration.BAND_CYCLES))
    print("calibration path (band:count, 1024 cycles at the centre preset): "
          + " ".join(f"{b}:{n}" for b, n in band.path), flush=True)
    if band.cal_fail:
        raise ngspice.SimulationFailed(f"calibration fails in band search: {band.reason}")
    preset_of = {PSEL[p][1]: p for p in ("lo", "hi")}
    kvco = calibration.kvco_count(lambda v, cycles: ring.count(band.band, preset_of[v], cycles),
                                  PSEL["lo"][1], PSEL["hi"][1])
    if kvco.cal_fail:
        raise ngspice.SimulationFailed(f"calibration fails in the Kvco count: counts {kvco.counts} (review R1)")
    icp = calibration.pump_range(kvco.kvco_hz_per_v)
    points = [ring.measure(band.band, p) for p in ("lo", "centre", "hi")]
    fit = fit_quadratic([p[1] for p in points], [p[0] for p in points])
    print(f"calibration codes: band {band.band}, icp {icp} ({icp:04b}); the trim in lock follows", flush=True)
    report({
        "cal_band": band.band,
        "cal_icp": icp,
        "cal_band_count": band.path[[b for b, _ in band.path].index(band.band)][1],
        "cal_kvco_count_lo": kvco.counts[0],
        "cal_kvco_count_hi": kvco.counts[1],
        "cal_kvco_mhz_per_v": kvco.kvco_hz_per_v / 1e6,
        "ring_runs": len(ring.runs),
        "ring_settle_drift_pct": max(ring.drifts, key=abs),
        "ring_cpu_s": ring.cpu_s,
        "vpreset_lo_v": points[0][1],
        "vpreset_centre_v": points[1][1],
        "vpreset_hi_v": points[2][1],
        "vc_lock_v": fit["vc_lock"],
        "kvco_mhz_per_v": fit["kvco"] / 1e6,
    })
    # the phase model's output edge is fitted to this
    clock = ring.clock_rise_ps[(band.band, "centre")]
    print(f"divider clock (clk_div) on band {band.band} at the centre preset: {clock:.1f} ps 10-90% (schematic)", flush=True)
    report({"div_clock_rise_ps": clock})
    return {"band": band.band, "icp": icp, "trim": None, "fit": fit, "clock_ps": clock}


# ---------------------------------------------------------------------------------------------
# 2. the pump's current at the code, the filter as netlisted

def pump_current(c, folder, cal):
    vdd, vc = c["vdd"], cal["fit"]["vc_lock"]
    deck = f"""* Citrell loop bench, step 2: the pump's UP and DN currents at the code, vcp at vc_lock
{header(c, folder, codes(vdd, cal['band'], cal['icp'], cal['trim']), kit=False)}
v_cp_en cp_en 0 {vdd}
v_vcx vcx 0 {vc:.5f}
v_vcp vcp 0 {vc:.5f}
v_up up 0 {vdd}
v_upb upb 0 0
v_dn dn 0 0
v_dnb dnb 0 {vdd}
xbias vdda 0 pd vcx psel1 psel0 vtune nbias ibias vpreset citrell_bias
xcp   vdda 0 cp_en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
.control
set num_threads=1
op
let i_up = i(v_vcp)
echo i_up_a = $&i_up
alter v_up dc=0
alter v_upb dc={vdd}
alter v_dn dc={vdd}
alter v_dnb dc=0
op
let i_dn = -i(v_vcp)
echo i_dn_a = $&i_dn
let vpre = v(vpreset)
echo vpreset_v = $&vpre
.endc
.end
"""
    _, v = ngspice.run(deck, folder, "pump", expect=["i_up_a", "i_dn_a", "vpreset_v"])
    # i(v_vcp) is the current into vcp's source: positive when the pump sources into vcp
    if not (v["i_up_a"] > 0 and v["i_dn_a"] > 0):
        raise ngspice.SimulationFailed(f"pump current of the wrong sign: UP {v['i_up_a']:.3e} A, DN {-v['i_dn_a']:.3e} A")
    return v["i_up_a"], v["i_dn_a"], v["vpreset_v"]


def fit_filter(freq, z_vcp, z_vc):
    """R1, C1, C2, R3, C3 (model/loop.py's Filter) from the impedances vcp/I and vc/I (complex,
    V/A) of a current into vcp at FREQ (Hz): least squares on the logs, from the nominal."""
    freq = np.asarray(freq, dtype=float)
    z_vcp, z_vc = np.asarray(z_vcp, dtype=complex), np.asarray(z_vc, dtype=complex)
    if freq.size < 10 or z_vcp.shape != freq.shape or z_vc.shape != freq.shape or not (
            np.all(np.isfinite(z_vcp)) and np.all(np.isfinite(z_vc)) and np.all(np.abs(z_vcp) > 0) and np.all(np.abs(z_vc) > 0)):
        raise ValueError("filter fit: garbled or missing impedance data")
    s = 2j * np.pi * freq
    nominal = np.array([NOMINAL.r1, NOMINAL.c1, NOMINAL.c2, NOMINAL.r3, NOMINAL.c3])

    def residual(x):
        f = Filter(*(nominal * np.exp(x)))
        z3 = f.z(s)
        z2 = z3 * (1 + s * f.r3 * f.c3)
        d = np.concatenate([np.log(z2 / z_vcp), np.log(z3 / z_vc)])
        return np.concatenate([d.real, d.imag])

    sol = optimize.least_squares(residual, np.zeros(5), method="lm", xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(sol.x))))
    if not sol.success or worst > 0.02:
        raise ValueError(f"filter fit: the netlisted filter does not follow R1 C1 | C2, R3 C3 (worst log error {worst:.3g})")
    return Filter(*(nominal * np.exp(sol.x))), worst


def filter_values(c, folder, vc):
    deck = f"""* Citrell loop bench, step 2: the filter's impedance as netlisted, at vc_lock
.include {c['header']}
.include {c['netlist']}
vdd_ip vdda 0 {c['vdd']}
v_pre preset_en 0 0
v_vp vpreset 0 {vc:.5f}
v_set vset 0 {vc:.5f}
rset vset vcp 1e9     $ sets the operating point only: 5000x C1's impedance at 3 kHz
i_ac 0 vcp dc 0 ac 1
xlpf vdda 0 vcp vc vpreset preset_en citrell_lpf
.control
set num_threads=1
ac dec 10 {FILTER_F[0]:.3e} {FILTER_F[1]:.3e}
set numdgt=12
wrdata {folder}/filter.txt real(v(vcp)) imag(v(vcp)) real(v(vc)) imag(v(vc))
.endc
.end
"""
    ngspice.run(deck, folder, "filter")
    table = ngspice.read_table(folder / "filter.txt", ["vcp_re", "vcp_im", "vc_re", "vc_im"])
    freq = table["vcp_re"][0]
    filt, worst = fit_filter(freq, table["vcp_re"][1] + 1j * table["vcp_im"][1], table["vc_re"][1] + 1j * table["vc_im"][1])
    return filt, worst


# ---------------------------------------------------------------------------------------------
# 3. transistors alone, started in lock

def transistor_deck(c, folder, cal, vc0, pfd_en_at, ref_delay, tstop, spread=False, window=TR_CYCLES):
    vdd = c["vdd"]
    return f"""* Citrell loop bench, step 3: the whole transistor loop, spread {'on' if spread else 'off'}
{header(c, folder, codes(vdd, cal['band'], cal['icp'], cal['trim']))}
{reference(vdd, ref_delay)}
v_cp_en cp_en 0 {vdd}
{step_source(vdd, 'pfd_en', pfd_en_at)}
v_rstb rstb 0 pwl(0 0 {T_RSTB:.3e} 0 {T_RSTB + 50e-12:.3e} {vdd})
v_lrstb lrstb 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})   $ a reset pulse: the RTL resets on its falling edge
v_low lowin 0 0
v_spread spreadin 0 {vdd if spread else 0}

* the ratio word: citrell_mash in Icarus (d_cosim), bits through kit buffers to the divider; the
* divider stays in reset until the logic's first words are out (T_RSTB)
aref [refc div lrstb spreadin lowin] [d_ref d_div d_rstb d_spread d_recentre] a2d
* one threshold: between in_low and in_high the bridge gives X, and Icarus takes 0-X and X-1
* as two rising edges, so the modulator and the ratio FIFO stepped twice on some edges
.model a2d adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)
amash [d_ref d_div d_rstb d_spread d_recentre] [d_n3 d_n2 d_n1 d_n0] mash
.model mash d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=100p
ad2a [d_n3 d_n2 d_n1 d_n0] [an3 an2 an1 an0] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
xb3 an3 0 0 vio vio n3 sky130_fd_sc_hd__buf_2
xb2 an2 0 0 vio vio n2 sky130_fd_sc_hd__buf_2
xb1 an1 0 0 vio vio n1 sky130_fd_sc_hd__buf_2
xb0 an0 0 0 vio vio n0 sky130_fd_sc_hd__buf_2

xdut vdda 0 refc en cp_en pfd_en pd rstb preset_en psel1 psel0
+ band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0
+ n3 n2 n1 n0 div clk_out vc order busy citrell
cload clk_out 0 20f   $ the PHY's clock input and its route
xdivload div 0 0 vio vio div_logic sky130_fd_sc_hd__clkbuf_1   $ the logic's input on div

* filter preset to the locked voltage (review R7), ring started off balance
.ic v(xdut.vcp)={vc0:.5f} v(xdut.xlpf.n1)={vc0:.5f} v(vc)={vc0:.5f}
.ic v(xdut.o1p)={vdd} v(xdut.o1n)={vdd - 0.6}

.control
set num_threads=1
option method=trap klu
save v(refc) v(div) v(clk_out) v(vc) v(n3) v(n2) v(n1) v(n0) v(xdut.clk_div) i(vdd_ip)
tran {TSTEP:.3e} {tstop:.6e} 0 {TSTEP:.3e}
set numdgt=15
wrdata {folder}/wave.txt v(refc) v(div) v(clk_out) v(vc) v(n3) v(n2) v(n1) v(n0) v(xdut.clk_div)
meas tran i_ip avg i(vdd_ip) from={max(tstop - window * T_REF, 0):.6e} to={tstop:.6e}
rusage time
.endc
.end
"""


WAVES = ["ref", "div", "out", "vc", "n3", "n2", "n1", "n0", "clk"]


def link_cosim(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / COSIM
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/citrell_mash.vvp")


def divided_edge(c, folder, cal, vc0, progress, after=TR_FIRST):
    """Open loop from the preset: the time of the first divided edge after AFTER (the ring and
    the bias settled from the ring's start), the first one the closed runs compare (the runs are
    the same up to the PFD's start; with spread on the first words are 10 too)."""
    vdd = c["vdd"]
    link_cosim(folder)
    probe = after + T_REF + 2e-9                  # one divided cycle, and a ring a few % slow
    progress.start("tr_probe", probe)
    log, _ = ngspice.run(transistor_deck(c, folder, cal, vc0, None, 0.0, probe), folder, "open", expect=["i_ip"])
    progress.end("tr_probe", probe, analysis_cpu_s(log))
    waves = ngspice.read_table(folder / "wave.txt", WAVES)
    edges = lock.rising_edges(*waves["div"], vdd / 2, "div")
    if np.sum(edges > T_RSTB) < 3:
        raise ngspice.SimulationFailed(f"the transistor divider gave {np.sum(edges > T_RSTB)} edges after reset")
    edges = edges[edges >= after]
    if len(edges) < 1:
        raise ngspice.SimulationFailed(f"no divided edge from {after * 1e9:g} to {probe * 1e9:g} ns in the open transistor run")
    return edges[0], analysis_cpu_s(log)


def words_at(times, bit_waves, vdd):
    """The ratio word at the divider's pins at each of TIMES, from (t, v) waves of n3..n0 (most
    significant first). A bit between 20% and 80% of vdd at a sample is a garbled word."""
    if len(bit_waves) != 4:
        raise ValueError(f"{len(bit_waves)} bit waves, expected four (n3..n0)")
    words = np.zeros(len(times), dtype=int)
    for t, v in bit_waves:
        level = np.interp(times, np.asarray(t, dtype=float), np.asarray(v, dtype=float)) / vdd
        if np.any((level > 0.2) & (level < 0.8)) or not np.all(np.isfinite(level)):
            raise ValueError(f"a ratio bit is neither low nor high at a sample: {np.round(level, 2)}")
        words = 2 * words + (level >= 0.5)
    return words


def words_excursion(words, ratio=SPREAD_RATIO):
    """The largest |running sum of (word - RATIO)| over WORDS, in VCO periods: the divider's phase
    walk against a steady ratio. A MASH 1-1-1 read in order keeps it under about 4 (the
    difference of two shaped sums, each under 2); dropped or repeated words walk away."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or words.size == 0 or not np.all(np.isfinite(words)):
        raise ValueError("words: a non-empty list of numbers")
    return float(np.max(np.abs(np.cumsum(words - ratio))))


def transistor_checks(div, out, vc, first, cycles=TR_CYCLES, ratios=None):
    """The transistor run's figures from its rising edges (s) and vc = (t, v): the count of output
    edges in each of CYCLES divided cycles from the divided edge nearest FIRST, how many differ
    from RATIOS (the word of each cycle; N_RATIO in each by default), the change of vc over those
    cycles (mV) and the output frequency (MHz)."""
    div = np.asarray(div, dtype=float)
    out = np.asarray(out, dtype=float)
    div = div[div >= first - T_REF / 2]
    if len(div) < cycles + 1:
        raise ngspice.SimulationFailed(f"{len(div)} divided edges in the closed transistor run, fewer than {cycles + 1}")
    if out.size == 0 or out[0] > div[0] or out[-1] < div[cycles]:
        raise ngspice.SimulationFailed("the output's edges do not span the divided cycles")
    ratios = np.full(cycles, N_RATIO) if ratios is None else np.asarray(ratios, dtype=int)
    if ratios.shape != (cycles,):
        raise ngspice.SimulationFailed(f"{ratios.size} words for {cycles} cycles")
    counts = np.histogram(out, bins=div[:cycles + 1])[0]
    t, v = vc
    dvc = np.interp(div[cycles], t, v) - np.interp(div[0], t, v)
    f_out = (np.searchsorted(out, div[cycles]) - np.searchsorted(out, div[0])) / (div[cycles] - div[0])
    return {
        "tr_count_errors": int(np.sum(counts != ratios)),
        "tr_counts": counts,
        "tr_dvc_mv": float(dvc * 1e3),
        "tr_fout_mhz": float(f_out / 1e6),
        "edges": div[:cycles + 1],
    }


def transistor_run(c, folder, cal, vc0, first, spread, progress, skip=0):
    """One closed run started in lock; the ten cycles checked start SKIP divided edges after FIRST."""
    vdd = c["vdd"]
    link_cosim(folder)
    ref_delay = (first - TR_LEAD) % T_REF
    pfd_en_at = first - TR_LEAD - 3e-9
    start_at = first + skip * T_REF
    tstop = start_at + (TR_CYCLES + 0.5) * T_REF     # half a cycle spare: the ring may run a few % off
    name = "tr_on" if spread else "tr_off"
    progress.start(name, tstop)
    start = time.time()
    log, values = ngspice.run(transistor_deck(c, folder, cal, vc0, pfd_en_at, ref_delay, tstop, spread), folder, "closed", expect=["i_ip"])
    wall = time.time() - start
    progress.end(name, tstop, analysis_cpu_s(log))
    waves = ngspice.read_table(folder / "wave.txt", WAVES)
    div = lock.rising_edges(*waves["div"], vdd / 2, "div")
    out = lock.rising_edges(*waves["out"], vdd / 2, "out")
    edges = div[div >= start_at - T_REF / 2][:TR_CYCLES]
    if len(edges) < TR_CYCLES:
        raise ngspice.SimulationFailed(f"{len(edges)} divided edges in the closed transistor run, fewer than {TR_CYCLES + 1}")
    words = words_at(edges - WORD_SAMPLE, [waves[b] for b in ("n3", "n2", "n1", "n0")], vdd)
    r = transistor_checks(div, out, waves["vc"], start_at, ratios=words)
    r |= {"words": words, "power_mw": -values["i_ip"] * vdd * 1e3, "sim_ns": tstop * 1e9,
          "div_rise_ps": median_rise_ps(waves["div"], vdd, first - T_REF / 2),
          "clock_rise_ps": median_rise_ps(waves["clk"], vdd, first - T_REF / 2),
          "wall_s_per_ref_cycle": wall / (tstop / T_REF), "cpu_s": analysis_cpu_s(log)}
    return r


def transistors(c, folder, cal, vc0, progress):
    """The spread-off and spread-on runs (the probe for the first compared edge first)."""
    first, probe_cpu = divided_edge(c, folder / "tr_probe", cal, vc0, progress)
    off = transistor_run(c, folder / "tr_off", cal, vc0, first, False, progress)
    on = transistor_run(c, folder / "tr_on", cal, vc0, first, True, progress, skip=SPREAD_SKIP)
    for name, r in (("off", off), ("on", on)):
        print(f"transistor run, spread {name} (schematic): words {' '.join(map(str, r['words']))}; "
              f"counts {' '.join(map(str, r['tr_counts']))}", flush=True)
    if np.all(on["words"] == on["words"][0]):
        raise ngspice.SimulationFailed(f"spread on: the co-simulated word never changed ({on['words'][0]}); the count check shows nothing")
    return {
        "tr_count_errors": off["tr_count_errors"] + on["tr_count_errors"],
        "tr_count_errors_off": off["tr_count_errors"],
        "tr_count_errors_on": on["tr_count_errors"],
        "tr_word_changes_on": int(np.sum(np.diff(on["words"]) != 0)),
        "tr_words_excursion_on": words_excursion(on["words"]),     # printed, no row
        "tr_dvc_mv": off["tr_dvc_mv"],      # positive: the correction's sign, since ref leads
        "tr_dvc_on_mv": on["tr_dvc_mv"],
        "tr_fout_mhz": off["tr_fout_mhz"],      # spread off
        "power_mw": off["power_mw"],
        "tr_sim_ns": off["sim_ns"],
        "tr_wall_s_per_ref_cycle": max(off["wall_s_per_ref_cycle"], on["wall_s_per_ref_cycle"]),
        "tr_first_edge_ns": first * 1e9,
        "tr_probe_cpu_s": probe_cpu,
        "tr_off_cpu_s": off["cpu_s"],
        "tr_on_cpu_s": on["cpu_s"],
        "tr_div_rise_ps": off["div_rise_ps"],
        "tr_div_clock_rise_ps": off["clock_rise_ps"],
    }


# ---------------------------------------------------------------------------------------------
# 4. the composite: transistor PFD, pump, filter and bias; the ring and divider as their phase
# The whole transistor loop would take 2.5-4 hours a corner to settle ("The transistor loop's
# cost"); `make loop-full` runs it.

@dataclasses.dataclass(frozen=True)
class Plan:
    """A composite run's timing. FIRST is the phase model's first compared divided edge and
    ERROR the phase error t_div - t_refi placed there, with the reference's delay from its
    source to the PFD's flops taken as REF_DELAY. EDGES reference edges are compared from the one paired
    with FIRST; from index STEP_AT on they come STEP_S earlier (ref leads by STEP_S more). The
    reference runs from the start of the run and the record ends RECORD_END after the last
    compared edge at the source. cp_en rises at CP_EN_AT (None: high from the start), pfd_en at
    PFD_EN_AT (None: never); the phase model's step guard stays on until GUARD_UNTIL."""
    first: float
    error: float
    edges: int
    pfd_en_at: float | None
    cp_en_at: float | None = None
    step_at: int | None = None
    step_s: float = 0.0
    guard_until: float = 0.0
    ref_delay: float = REF_DELAY

    @property
    def delay(self):
        return self.first - self.error - self.ref_delay

    def edge(self, k):
        return self.delay + k * T_REF - (self.step_s if self.step_at is not None and k >= self.step_at else 0.0)

    @property
    def begin(self):
        return self.edge(0) - T_REF / 2

    @property
    def tstop(self):
        return self.edge(self.edges - 1) + RECORD_END


def release_plan(settle, error, gap, guard=0.0, window=WINDOW_CYCLES):
    """The settling run as the logic releases the loop: cp_en at CP_EN_AT, pfd_en GAP later, the
    first compared divided edge RELEASE_MARGIN after pfd_en (or after ref's edge, when ERROR
    puts that later), SETTLE of settling, then the WINDOW-cycle lock window."""
    pfd_en_at = CP_EN_AT + gap
    first = pfd_en_at + RELEASE_MARGIN + max(error, 0.0)
    edges = int(math.floor(settle / T_REF)) + window + 1
    return Plan(first=first, error=error, edges=edges, pfd_en_at=pfd_en_at, cp_en_at=CP_EN_AT,
                guard_until=first + guard)


def in_lock_plan(error, ref_delay=REF_DELAY, offset=OFFSET_CYCLES, small=SMALL_CYCLES, step_s=SMALL_STEP):
    """The run started in lock: the reference placed ERROR ahead of the divided edge at the flops
    (the pump bench's lock point), OFFSET cycles, then the small step at the next edge and SMALL
    cycles of its settling. The pump runs from the start and pfd_en rises RELEASE_MARGIN before
    the earlier of the two first edges."""
    first = T_DIV0
    pfd_en_at = first - RELEASE_MARGIN - max(error, 0.0)
    return Plan(first=first, error=error, edges=offset + small + 1, pfd_en_at=pfd_en_at, step_at=offset,
                step_s=step_s, ref_delay=ref_delay)


def probe_plan(ref_delay=REF_DELAY, edges=PROBE_EDGES):
    """The open probe for the run started in lock: its timing with no phase error placed and the
    PFD never enabled."""
    return Plan(first=T_DIV0, error=0.0, edges=edges, pfd_en_at=None, ref_delay=ref_delay)


def stepped_reference(vdd, plan):
    """reference() from the run's start with the plan's edges. With a step, two pulse sources in
    series: the first stops after the pulse before STEP_AT, where the second, STEP_S earlier in
    phase, starts."""
    start = first_crossing(plan.delay)
    if plan.step_at is None:
        return reference(vdd, start)
    before = int(round((plan.delay - start) / T_REF))
    early = front.pulse(vdd, start - T_REF / 2, front.REF_EDGE_PS, count=before + plan.step_at)
    late = front.pulse(vdd, plan.edge(plan.step_at) - T_REF / 2, front.REF_EDGE_PS)
    return (f"v_ref refs refstep {early}\n"
            f"v_refstep refstep 0 {late}\n"
            f"r_ref refs refc {front.SOURCE_OHMS}")


def enable_source(vdd, name, at):
    """A logic output (cp_en, pfd_en) through a kit buffer: low, rising at AT (None: high from
    the start, or low throughout for NEVER)."""
    if at is None:
        return f"v_{name} {name} 0 {vdd}"
    if at == NEVER:
        return f"v_{name} {name} 0 0"
    return (f"v_{name} {name}_src 0 pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})\n"
            f"x_{name} {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")


def edge_width(rise_s, n=N_RATIO, f=1e9):
    """The phase model's w for a 10-90% rise of RISE_S at its output: tanh(sin(2 pi x) / w) takes
    atanh(0.8) w / pi of a divided cycle (N / F) from 10 to 90%."""
    if not (math.isfinite(rise_s) and 0 < rise_s < 0.1 * n / f):
        raise ValueError(f"divider clock edge {rise_s!r} s")
    return math.pi * rise_s * f / (n * math.atanh(0.8))


def composite_deck(c, folder, cal, vc0, plan, name, tight=False, tmax=TMAX_PHASE):
    vdd, fit = c["vdd"], cal["fit"]
    f_start = f_of(fit, vc0)
    ph0 = (-f_start * (plan.first - DIV_DELAY) / N_RATIO) % 1    # rises where phi/n + ph0 is an integer
    w = edge_width(cal["clock_ps"] * 1e-12)
    # At the default reltol 1e-3 the pump's charge a cycle against phase is a staircase that
    # stalled the loop ("Design failures", Loop). chgtol 1e-16 where the static offset is read:
    # at the default it came out 3-4 ps off (fourth review F2). KLU: phase errors within 2 ps of
    # the default solver's at 35% less CPU (ff_cold, the settling run's first 1.5 us).
    tolerances = "reltol=1e-4 chgtol=1e-16" if tight else "reltol=3e-4"
    return f"""* Citrell loop bench: the composite (transistor PFD, pump, filter, bias; ring, level shifter
* and divider as their phase, fitted in step 1), run {name}
{header(c, folder, codes(vdd, cal['band'], cal['icp'], cal['trim']), '.include ' + str(ROOT / 'cells/behavioural/citrell_vcodiv_b.spice'))}
{stepped_reference(vdd, plan)}
{enable_source(vdd, 'cp_en', plan.cp_en_at)}
{enable_source(vdd, 'pfd_en', NEVER if plan.pfd_en_at is None else plan.pfd_en_at)}
xpfd  vdda 0 pfd_en refc div up upb dn dnb order busy citrell_pfd
xcp   vdda 0 cp_en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
xlpf  vdda 0 vcp vc vpreset preset_en citrell_lpf
xbias vdda 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
xvco  vdda 0 vc divclk citrell_vcodiv_b f0={fit['f0']:.6e} k1={fit['k1']:.6e} k2={fit['k2']:.6e} vmid=0.9 n={N_RATIO} ph0={ph0:.6f}
+ w={w:.5f} rout={front.SOURCE_OHMS} guard_until={plan.guard_until:.6e}
v_front vddf 0 {vdd}
{front.div_stage("divclk", "div", "vddf")}
ctune vtune 0 30f     $ the three triode PMOS gates of the ring and the route
cnb   nbias 0 200f    $ the ring's tail gates and the route

.ic v(vcp)={vc0:.5f} v(xlpf.n1)={vc0:.5f} v(vc)={vc0:.5f} v(xvco.th)=0
.control
set num_threads=1
option method=trap {tolerances} klu
save v(refc) v(div) v(vc) v(divclk) v(xpfd.refi)
tran {TSTEP:.3e} {plan.tstop:.6e} 0 {tmax:.3e}
set numdgt=15
wrdata {folder}/{name}.txt v(refc) v(div) v(vc) v(divclk) v(xpfd.refi)
rusage all
.endc
.end
"""


def composite_run(c, folder, cal, vc0, plan, name, progress, tight=False):
    """Run the composite; (waves, reference edges and phase errors at every compared reference
    edge, cost). The record must reach the plan's end and hold the plan's compared edges."""
    vdd = c["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    progress.start(name, plan.tstop)
    log, _ = ngspice.run(composite_deck(c, folder, cal, vc0, plan, name, tight), folder, name)
    cost = {"cpu_s": analysis_cpu_s(log), "iterations": transient_iterations(log)}
    progress.end(name, plan.tstop, cost["cpu_s"])
    waves = ngspice.read_table(folder / f"{name}.txt", ["ref", "div", "vc", "clk", "refi"])
    t_end = waves["ref"][0][-1]
    if t_end < plan.tstop * (1 - 1e-6):
        raise ngspice.SimulationFailed(f"the composite run {name} stopped at {t_end * 1e6:.3f} us of {plan.tstop * 1e6:.3f} us")
    ref_edges = lock.rising_edges(*waves["refi"], vdd / 2, "refi")
    div_edges = lock.rising_edges(*waves["div"], vdd / 2, "div")
    t_ref, err = lock.phase_errors(ref_edges[ref_edges >= plan.begin], div_edges[div_edges >= plan.begin], T_REF, (plan.begin, t_end))
    if t_ref.size != plan.edges:
        raise ngspice.SimulationFailed(f"{t_ref.size} reference edges compared in the composite run {name}, the plan gives {plan.edges}")
    return waves, t_ref, err, cost


def settling(c, folder, cal, vc0, plan, progress):
    """The settling run from the release: lock figures over its last WINDOW_CYCLES cycles."""
    vdd = c["vdd"]
    start = time.time()
    waves, t_ref, err, cost = composite_run(c, folder, cal, vc0, plan, "settle", progress)
    result = lock.measure(waves["refi"], waves["div"], waves["div"], vdd / 2, cycles=WINDOW_CYCLES, start=plan.begin)
    result |= {"wall": time.time() - start, "cycles": plan.tstop / T_REF, "sim_us": plan.tstop * 1e6, "t_ref": t_ref,
               "err": err, "div_rise_ps": median_rise_ps(waves["div"], vdd, t_ref[-WINDOW_CYCLES]), **cost}
    return result


def probe_error(c, folder, cal, vc_lock, progress):
    """The phase error at the flops that the timing places with no error asked for (the fronts'
    delays against the plan's estimates), from the composite held open at vc_lock."""
    plan = probe_plan()
    _, t_ref, err, cost = composite_run(c, folder, cal, vc_lock, plan, "probe", progress, tight=True)
    if np.ptp(err) > 0.5e-12:
        raise ngspice.SimulationFailed(f"probe: the open composite's phase error moved {np.ptp(err) * 1e12:.2f} ps over "
                                       f"{err.size} edges at vc_lock")
    return float(np.mean(err)), cost["cpu_s"]


def in_lock(c, folder, cal, vc_lock, target, bias, progress):
    """The composite started at the predicted lock point (the filter at vc_lock, the reference
    TARGET ahead of the divided edge at the flops, BIAS the probe's error), at reltol 1e-4 and
    chgtol 1e-16: OFFSET_CYCLES, then the small step."""
    plan = in_lock_plan(target - bias)
    waves, t_ref, err, cost = composite_run(c, folder, cal, vc_lock, plan, "in_lock", progress, tight=True)
    step_at = plan.step_at
    if not (0 < t_ref[step_at] - plan.edge(step_at) < 1e-9):
        raise ngspice.SimulationFailed("the small step's reference edge is not in the run's record")
    return {"t_ref": t_ref, "err": err, "step_at": step_at, "sim_us": plan.tstop * 1e6, "first_error": err[0],
            "div_rise_ps": median_rise_ps(waves["div"], c["vdd"], t_ref[0]),
            "clock_rise_ps": median_rise_ps(waves["clk"], c["vdd"], t_ref[0]), **cost}


def offset_figures(t_ref, err, loop, window=WINDOW_CYCLES):
    """static_offset_ps, where LOOP's response to the offset comes to rest (model/step.py
    offset_fit), its rms residual, the mean phase error over the last WINDOW cycles, and the
    drift over them (the least-squares line's change across the window)."""
    err = np.asarray(err, dtype=float)
    t_ref = np.asarray(t_ref, dtype=float)
    if err.size < window + 1 or not np.all(np.isfinite(err)):
        raise ValueError(f"static offset: {err.size} phase errors, at least {window + 1} finite ones needed")
    fit = step.offset_fit(loop, t_ref, err)
    last_t, last_e = t_ref[-window - 1:], err[-window - 1:]
    slope = np.polyfit(last_t - last_t[0], last_e, 1)[0]
    return {"static_offset_ps": fit["final_s"] * 1e12, "static_offset_fit_rms_ps": fit["rms_s"] * 1e12,
            "static_offset_mean_ps": float(np.mean(last_e) * 1e12),
            "static_offset_drift_ps": float(slope * (last_t[-1] - last_t[0]) * 1e12)}


def rise_times(t, v, vdd, low=0.1, high=0.9):
    """(times at the upper crossing, 10-90% times) of every whole rising edge of V(T): from the
    last rising crossing of LOW x VDD to the next rising crossing of HIGH x VDD, linearly
    interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("rise time: a signal of finite samples with one time each is needed")
    lows = lock.rising_edges(t, v, low * vdd, "rise time, low")
    highs = lock.rising_edges(t, v, high * vdd, "rise time, high")
    k = np.searchsorted(lows, highs) - 1
    keep = k >= 0
    highs, k = highs[keep], k[keep]
    if highs.size == 0:
        raise ValueError("rise time: no whole rising edge")
    return highs, highs - lows[k]


def median_rise_ps(wave, vdd, after):
    """The median 10-90% time of a clock's rising edges after AFTER (s), in ps."""
    at, rise = rise_times(*wave, vdd)
    rise = rise[at > after]
    if rise.size < 3:
        raise ValueError(f"rise time: {rise.size} rising edges after {after * 1e9:.1f} ns, at least 3 needed")
    return float(np.median(rise) * 1e12)


def agreement_pct(value, reference):
    """|VALUE / REFERENCE - 1| in %."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0 and value > 0):
        raise ValueError(f"agreement of {value!r} with {reference!r}: two positive values needed")
    return 100 * abs(value / reference - 1)


# ---------------------------------------------------------------------------------------------
# 5. the model against the composite

def compared_errors(t_ref, err):
    """A run's reference edges from the first (s) and its phase errors made continuous: each
    error pairs its reference edge with the nearest divided edge, so a cycle slip shows as a
    jump of one period, which the unwrap takes out."""
    t_ref = np.asarray(t_ref, dtype=float)
    err = np.asarray(err, dtype=float)
    if t_ref.ndim != 1 or t_ref.shape != err.shape or t_ref.size < 20:
        raise ValueError(f"step comparison: {t_ref.size} edges, at least 20 needed with one error each")
    if not (np.all(np.isfinite(t_ref)) and np.all(np.isfinite(err))) or np.any(np.diff(t_ref) <= 0):
        raise ValueError("step comparison: times must increase and every value be finite")
    if abs(err[0]) < 1e-12:
        raise ValueError("step comparison: no phase step at the first edge")
    return t_ref - t_ref[0], np.unwrap(err, period=T_REF)


def periods_gained(err):
    """Whole reference periods by which a continuous phase error ends: the net cycle slips."""
    return int(round(float(err[-1]) / T_REF))


def trajectory_difference(t, err, model):
    """The largest difference of two trajectories (% of the first error) and its time."""
    diff = np.abs(err - model)
    worst = int(np.argmax(diff))
    return float(100 * diff[worst] / abs(err[0])), float(t[worst])


def step_error(t_ref, err, loop, df_hz):
    """The largest difference (% of the first error, the phase step) between a run's phase errors
    ERR (s) at reference edges T_REF (s), made continuous, and model/step.py's response of LOOP to
    the same start: the first error as a reference phase step at the first edge, and an output
    DF_HZ off its locked frequency. Returns (pct, time of the worst difference from the first
    edge, s)."""
    t, e = compared_errors(t_ref, err)
    return trajectory_difference(t, e, step.settling(loop, t, step_s=e[0], df_hz=df_hz))


def cycle_step_error(t_ref, err, pump_model, filt, ring, vc_start):
    """The same comparison against model/cycles.py, the loop edge by edge from the release with
    every filter node at VC_START: (pct, time of the worst difference, s, the run's net cycle
    slips, the model's, the model's lost edges). The PFD's windows open as the reference falls,
    with no blind time after a reset: the bench measures neither of the transistor PFD's two
    timings."""
    t, e = compared_errors(t_ref, err)
    run = cycles.settle(pump_model, filt, ring, N_RATIO, vc_start, e[0], t.size, period=T_REF)
    pct, at = trajectory_difference(t, e, run.error)
    return pct, at, periods_gained(e), periods_gained(run.error), run.slips


def small_step_error(t_ref, err, step_at, loop, loop_dc, window=WINDOW_CYCLES, step_s=SMALL_STEP):
    """The small step against the model, from the settling run's edges: the WINDOW cycles before
    edge STEP_AT and every edge after it. Returns (the largest difference after the step in %
    of STEP_S with LOOP's Icp, the Icp multiplier on LOOP_DC's that fits the run best, the
    rms residual at that fit in s, the static offset that LOOP's fit finds in s)."""
    t_ref = np.asarray(t_ref, dtype=float)
    err = np.asarray(err, dtype=float)
    if not (window <= step_at < t_ref.size - 10):
        raise ValueError(f"small step: edge {step_at} of {t_ref.size}, with {window} before it and 10 after")
    t, e = t_ref[step_at - window:], err[step_at - window:]
    t_step = t_ref[step_at]
    if not abs((err[step_at] - err[step_at - 1]) - step_s) < 0.5 * abs(step_s):
        raise ValueError(f"small step: the error moved {(err[step_at] - err[step_at - 1]) * 1e12:+.1f} ps at its edge, "
                         f"not about {step_s * 1e12:+.0f} ps")
    fit = step.step_fit(loop, t, e, t_step, step_s)
    gain = step.fit_gain(loop_dc, t, e, t_step, step_s)
    best = step.step_fit(dataclasses.replace(loop_dc, icp=loop_dc.icp * gain), t, e, t_step, step_s)
    return 100 * fit["worst_s"] / abs(step_s), gain, best["rms_s"], fit["offset_s"]


def model_within(loop, step_s, df_hz, bound, most=SETTLE_MAX):
    """The time after which model/step.py's response to the settling run's start stays below
    BOUND; one past MOST fails: the settling run would pass the bench's length."""
    t = np.linspace(0, most, int(round(most / 10e-9)) + 1)
    e = step.settling(loop, t, step_s=step_s, df_hz=df_hz)
    bad = np.flatnonzero(np.abs(e) >= bound)
    if bad.size and bad[-1] == t.size - 1:
        raise ngspice.SimulationFailed(f"the model is still {abs(e[-1]) * 1e12:.0f} ps off at {most * 1e6:g} us: "
                                       f"the settling run would pass the bench's {most * 1e6:g} us")
    return float(t[bad[-1] + 1]) if bad.size else 0.0


def settle_length(loop, step_s, df_hz, bound=50e-12, floor=SETTLE_FLOOR, most=SETTLE_MAX):
    """The settling run's length before its window, and how it was set: 1.15 x the time after
    which model/step.py's response to the same start stays below BOUND, plus 1 us, at least
    FLOOR. A length over MOST fails: the run would cost more than the bench allows."""
    settled = model_within(loop, step_s, df_hz, bound, most)
    length = 1.15 * settled + 1e-6
    if length > most:
        raise ngspice.SimulationFailed(f"the settling run needs {length * 1e6:.2f} us (the model settles at {settled * 1e6:.2f} us), "
                                       f"over the bench's {most * 1e6:g} us")
    if length < floor:
        return floor, f"the floor of {floor * 1e6:g} us (the model settles at {settled * 1e6:.2f} us)"
    return length, f"1.15 x the model's {settled * 1e6:.2f} us to {bound * 1e12:g} ps, plus 1 us"


def near_lock(c, folder, cal):
    """The pump's gain near lock at the calibrated code and trim (benches/pump.py)."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngspice.kit_cells(pump.KIT, folder)
    return pump.near_lock_gain(c, folder, kit, pump.nodeset(c["netlist"].read_text()), icp=cal["icp"], trim=cal["trim"])


def near_span():
    """The pump bench's near-lock transient's length (s)."""
    return pump.rise_time(len(pump.lock_plan(pump.NEAR_PS, pump.NEAR_CYCLES)[0]) - 1)


def trim_code(c, folder, cal):
    """The pump bench's trim in lock (citrell_trim's algorithm on the order output) at the
    calibrated pump code with vcp held at vc_lock: the trim code, the lock point there at the
    flops and at the pins, and the cycles run."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngspice.kit_cells(pump.KIT, folder)
    found = pump.trim_in_lock(c, folder, kit, pump.nodeset(c["netlist"].read_text()), icp=cal["icp"], vcp=cal["fit"]["vc_lock"])
    print("trim in lock (pump bench, schematic): path " + " ".join(f"{t:+d}:{b}" for t, b in found["path"]), flush=True)
    if found["at_end"]:
        raise ngspice.SimulationFailed(f"the trim ended at a range end ({found['trim']:+d}) without reaching the order's threshold")
    return found["trim"], found["lock_point_refi_ps"] * 1e-12, found["lock_point_ps"] * 1e-12, found["cycles"]


def release_gap(rtl=calibration.RTL):
    """pfd_en's delay after cp_en (s) as the sequencer releases the loop, from its parameter in
    the RTL (model/calibration.py release_timing); (gap, what set it)."""
    _, cycles = calibration.release_timing(rtl)
    return cycles * T_REF, f"PUMP_SETTLE = {cycles} reference cycles in citrell_seq"


class Progress:
    """Each ngspice run's start and end on stdout as they happen, with its simulated span and CPU
    seconds (kept by name for the cost figures)."""

    def __init__(self):
        self.cpu = {}

    def start(self, name, span_s=None):
        planned = f", {span_s * 1e6:.3f} us planned" if span_s else ""
        print(f"run {name}: start{planned}", flush=True)

    def end(self, name, span_s, cpu_s):
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu_s
        print(f"run {name}: end, {span_s * 1e6:.3f} us simulated, {cpu_s:.1f} CPU-s", flush=True)

    def serial(self, name, job, span=lambda result: 0.0):
        """JOB() run alone, its CPU seconds from this process's finished children; SPAN(result)
        is its simulated time (s)."""
        before = children_cpu_s()
        self.start(name)
        result = job()
        self.end(name, span(result), children_cpu_s() - before)
        return result


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def first_thread(c, folder, cal, vc_start, plan, vc_lock, progress):
    """The settling run, then the transistor runs."""
    s = settling(c, folder / "settle", cal, vc_start, plan, progress)
    return s, transistors(c, folder, cal, vc_lock, progress)


def main():
    c = ngspice.corner()
    folder = c["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build/cosim/citrell_mash.vvp").exists():
        raise ngspice.SimulationFailed("build/cosim/citrell_mash.vvp is missing: run 'make cosim'")
    progress = Progress()
    wall0 = time.time()
    cal = calibrate(c, folder / "ring", progress)
    fit = cal["fit"]

    trim, lock_point, lock_point_pins, trim_cycles = progress.serial("trim", lambda: trim_code(c, folder / "trim", cal),
                                                                    lambda r: r[3] * T_REF)
    cal["trim"] = trim      # every later run is on this code
    i_up, i_dn, vpreset = progress.serial("pump_op", lambda: pump_current(c, folder / "pump", cal))
    filt, filt_err = progress.serial("filter", lambda: filter_values(c, folder / "filter", fit["vc_lock"]))
    # the pump's charge a second of phase error over -10..+10 ps, the model's Icp
    gain = progress.serial("near_lock", lambda: near_lock(c, folder / "near", cal), lambda r: near_span())
    icp = (i_up + i_dn) / 2
    report({"cal_trim": trim, "pump_lock_point_ps": lock_point * 1e12, "pump_lock_point_pins_ps": lock_point_pins * 1e12,
            "ref_stage_delay_ps": (lock_point_pins - lock_point) * 1e12, "trim_cycles": trim_cycles,
            "icp_up_ua": i_up * 1e6, "icp_dn_ua": i_dn * 1e6, "vpreset_centre_op_v": vpreset,
            "filter_r1_kohm": filt.r1 / 1e3, "filter_c1_pf": filt.c1 * 1e12,
            "filter_c2_pf": filt.c2 * 1e12, "filter_r3_kohm": filt.r3 / 1e3, "filter_c3_pf": filt.c3 * 1e12,
            "filter_fit_log_error": filt_err})
    loop = Loop(icp=gain["gain_a"], kvco=fit["kvco"], n=N_RATIO, filt=filt)
    loop_dc = Loop(icp=icp, kvco=fit["kvco"], n=N_RATIO, filt=filt)
    report({"icp_near_lock_ua": gain["gain_a"] * 1e6, "icp_near_dc_ua": gain["dc_a"] * 1e6, "icp_gain_ratio": gain["ratio"],
            "model_bandwidth_khz": loop.bandwidth_hz() / 1e3, "model_peaking_db": loop.peaking_db(),
            "model_bandwidth_dc_khz": loop_dc.bandwidth_hz() / 1e3})

    # The release: every filter node at the centre preset, the phase model on the calibrated band
    # (so the start's frequency is the band search's own miss), the reference placed so that its
    # phase error and the miss push the same way. The large step is large-signal, where the pump's
    # charge a cycle follows its DC current (third review E3), so the settling run's length comes
    # from the model on the DC current.
    df = f_of(fit, vpreset) - 1e9
    error = -math.copysign(PHASE_STEP, df)
    gap, gap_how = release_gap()
    if "CITRELL_LOOP_SETTLE_US" in os.environ:
        settle, how = float(os.environ["CITRELL_LOOP_SETTLE_US"]) * 1e-6, "CITRELL_LOOP_SETTLE_US"
    else:
        settle, how = settle_length(loop_dc, error, df)
    guard = model_within(loop_dc, error, df, GUARD_BOUND)
    bias, _ = probe_error(c, folder / "in_lock", cal, fit["vc_lock"], progress)
    plan = release_plan(settle, error - bias, gap, guard)
    print(f"release: filter at the centre preset {vpreset:.4f} V, the ring {df / 1e6:+.3f} MHz from 1 GHz there; "
          f"cp_en at {CP_EN_AT * 1e9:g} ns, pfd_en {gap * 1e9:g} ns later ({gap_how}); the reference placed "
          f"{error * 1e12:+.0f} ps from the divided edge", flush=True)
    print(f"settling run: {settle * 1e6:.3f} us before its window, set by {how}; the divided edge's step guard "
          f"for the first {guard * 1e6:.3f} us (the model within {GUARD_BOUND * 1e12:g} ps)", flush=True)
    report({"settle_run_us": settle * 1e6, "settle_guard_us": guard * 1e6, "release_gap_ns": gap * 1e9,
            "settle_vc_start_v": vpreset, "settle_df_start_mhz": df / 1e6, "settle_error_placed_ps": error * 1e12,
            "calibration_wall_s": time.time() - wall0})

    # two ngspice processes side by side when two cores sat idle, else in turn
    jobs = int(os.environ.get("CITRELL_LOOP_JOBS", "0")) or max(1, min(2, ngspice.idle_cores()))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        first_job = pool.submit(first_thread, c, folder, cal, vpreset, plan, fit["vc_lock"], progress)
        lock_job = pool.submit(in_lock, c, folder / "in_lock", cal, fit["vc_lock"], lock_point, bias, progress)
        s, tr = first_job.result()
        held = lock_job.result()
    report(tr)

    before = slice(0, held["step_at"])
    offset = offset_figures(held["t_ref"][before], held["err"][before], loop)
    report(offset | {"static_offset_abs_ps": abs(offset["static_offset_ps"]),
                     "trim_agreement_ps": abs(offset["static_offset_ps"] - lock_point * 1e12),
                     "in_lock_first_error_ps": held["first_error"] * 1e12, "in_lock_probe_ps": bias * 1e12,
                     "in_lock_sim_us": held["sim_us"], "in_lock_iterations": held["iterations"]})
    print(f"divided edge, 10-90% at div's pin: composite {held['div_rise_ps']:.1f} ps, transistor {tr['tr_div_rise_ps']:.1f} ps; "
          f"the divider's clock: phase model {held['clock_rise_ps']:.1f} ps, transistor {tr['tr_div_clock_rise_ps']:.1f} ps "
          f"in lock ({cal['clock_ps']:.1f} ps in calibration, fitted)", flush=True)
    report({"div_rise_composite_ps": held["div_rise_ps"], "div_rise_settle_ps": s["div_rise_ps"],
            "div_rise_transistor_ps": tr["tr_div_rise_ps"],
            "div_rise_mismatch_pct": agreement_pct(held["div_rise_ps"], tr["tr_div_rise_ps"]),
            "model_clock_rise_ps": held["clock_rise_ps"],
            "model_clock_mismatch_pct": agreement_pct(held["clock_rise_ps"], tr["tr_div_clock_rise_ps"])})
    settled = s["settle_at_ns"] < s["window_start_ns"]
    report({
        "lock_phase_ps": s["lock_phase_ps"],
        "lock_phase_mean_ps": s["mean_phase_ps"],
        "lock_freq_mhz": s["lock_freq_mhz"] * N_RATIO,      # n times the phase model's divided frequency
        "settle_ns": s["settle_ns"],
        "settle_freq_ok": int(settled),
        "settle_sim_us": s["sim_us"],
        "settle_wall_s": s["wall"],
        "settle_cpu_s_per_ref_cycle": s["cpu_s"] / s["cycles"],
        "settle_iterations": s["iterations"],
        "lock_run_composite": 1,
    })

    # large step: the settling run from its first compared edge to the window's end, against the
    # edge-by-edge model (the PFD's slips, DC currents, near-lock gain, exact filter, f(vc)) and,
    # printed beside it, the linear model; small step: the run started in lock from WINDOW_CYCLES
    # before its step, about a fitted offset and tail
    pump_model = cycles.Pump(up=i_up, down=i_dn, near=gain["gain_a"])
    ring = cycles.Ring(fit["f0"], fit["k1"], fit["k2"])
    large, at, slips, slips_model, lost = cycle_step_error(s["t_ref"], s["err"], pump_model, filt, ring, vpreset)
    linear, linear_at = step_error(s["t_ref"], s["err"], loop, df)
    large_dc, _ = step_error(s["t_ref"], s["err"], loop_dc, df)
    small, gain_fit, rms, offset_fit = small_step_error(held["t_ref"], held["err"], held["step_at"], loop, loop_dc)
    report({"step_error_pct": max(large, small), "step_large_error_pct": large, "step_large_error_at_us": at * 1e6,
            "step_large_slips": slips, "step_large_slips_model": slips_model, "step_large_lost_edges_model": lost,
            "step_large_error_linear_pct": linear, "step_large_error_linear_at_us": linear_at * 1e6,
            "step_large_error_dc_pct": large_dc, "step_first_error_ps": s["err"][0] * 1e12,
            "step_small_error_pct": small, "step_gain_fit": gain_fit, "step_fit_rms_ps": rms * 1e12,
            "step_fit_offset_ps": offset_fit * 1e12})
    report({f"cpu_{name}_s": cpu for name, cpu in progress.cpu.items()})
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    report({"loop_cpu_s": used.ru_utime + used.ru_stime + mine.ru_utime + mine.ru_stime,
            "loop_wall_s": time.time() - wall0})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
