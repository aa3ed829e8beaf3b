"""Model bench: every block of Citrell measured at the corner signoff gives, then the phase-domain
model (the architecture, "Verification": model; design review D10-D13, E1-E5). Block figures
are schematic figures (transistors with junction areas and estimated wire loads); loop figures
are the model's, from those blocks; the jitter is an estimate from the ISF and .noise.

Runs, all with one thread:
  dc        operating points: the bias block's presets (psel 00, 01, 10) at -40, 27 and 125 C,
            and the pump's UP and DN currents into vcp held at 0.9 V at its 16 range codes at
            the corner's temperature (the cell's law against its currents).
  filter    .ac of citrell_lpf at the three temperatures: R1, C1, C2, R3, C3 fitted to Z(vcp)
            and Z(vc) (model/measure.py).
  tune_T    one transient a temperature of the ring with its bias and three buffers, from its
            operating point at band 32 and the centre preset. Static band bits and vc through
            1 k are altered between windows (the run pauses, alters and resumes): first the
            bands that the band search visits at the centre preset (a bisection on the frequency
            measured in the run, so that every band that calibration.band_search asks for is
            counted; a band within 3% of 1.0 GHz read again 25 ns on), then the band nearest
            1.0 GHz and its neighbours at the vc of VC_CORE, vc outer and rising (a vc step
            settles in about 40 ns, a band change of one unit in a few, with a tail of about
            20 ns): the neighbours soon after their band changes, for plots only; the band
            nearest 1.0 GHz last, its table read by the figures.
            Frequency over whole periods between zero crossings of stage 2's differential output
            in each window; each window must be flat (first and last periods within
            WINDOW_FLAT) and the clock buffer's output must agree within 1%.
  moreN_T   a further transient at T for the points that a figure reads and T's table lacks
            (bands chosen at other temperatures, vc beyond VC_CORE: needed_points), until none
            is lacking.
  trim_N    benches/pump.py's trim_in_lock at each code picked (at the corner's temperature):
            citrell_trim's SAR on the transistor PFD's order output in lock, with vcp held at
            the vc where the loop locks (1.0 GHz on the band chosen at the corner's temperature;
            a code that only another calibration temperature picks, on the band chosen there at
            that temperature). The logic trims after lock and runs on the trimmed code, so every
            later pump figure is taken at it.
  dc_codes  the pump's currents at the codes that calibration picks, each at its trimmed code,
            at the three temperatures.
  near_N    benches/pump.py's near_lock_gain at each code picked and its trim (at the corner's
            temperature): the charge per second of phase error near lock against the DC
            current, and the UP and DN pulse widths of its lock run.
  isf_*     at the corner's temperature, on the band chosen there at the vc of 1.0 GHz: an
            unkicked reference run and one run a device group of stage 2 (pair, load, tail:
            found by their connections in the ring's stage subcircuit), each with KICKS charge
            kicks spread over one period, then KICKS_2X at twice the charge (the two sizes must
            agree: linear); each kick's shift is read between kicks against the reference run,
            its phase from the reference run's own crossings; the node capacitance from the
            load kicks, read over the whole kick and KICK_MARGIN either side.
  noise     .noise at CYCLE_POINTS bias points of the reference run's cycle: every device of a
            group on the kicked side with its terminals held at that point, its current noise
            (white and K/f over the jitter band); resistors as 4kT I/V (the kit's xhigh_po body
            is silent in .noise).
  sens      the ring and its buffers on the same band, vtune and nbias held by bench sources at
            their mean levels in the ISF reference run and stepped by +-SENS_STEP one at a
            time: df/dvtune and df/dnbias, the symmetric slopes.
  bias_noise  .noise of the ring, buffers and bias block at their operating point on that band
            and vc, one output kt v(vtune) + kn v(nbias) (Hz/rtHz, the correlation kept), with
            every element's contribution, summed by the bias cell's sections (its '* ---'
            headings in cells/citrell_bias.spice; the bench netlist has no comments).
  pump_noise  .noise of the pump's current into vcp held at that vc, UP and DN both on (the
            reset pulse), at the code picked there and its trim, with the bias block's ibias.

Then the model (model/): hold (hold.py), the loop at every calibration temperature crossed with
every running temperature (band search and Kvco count at the calibration temperature with the
preset settled, the pump code of the cell's law as the logic picks it, then Icp as the DC
current at the running temperature times the code's gain near lock over its DC current, the
local Kvco at the operating vc on that band and the filter at the running temperature: loop.py;
the pump's figures at the trimmed code),
spread (spread.py), and the random jitter estimate at the corner's temperature (noise.py): the
ring's device groups through E, the bias block's groups as frequency noise through E, the pump
through H (its density with both switches on times the pulse's duty, which bounds its flicker
part from above), the filter resistors and the modulator through the loop.

Prints hold_vc_min_v, hold_vc_max_v, spread_peak_pct, bw_khz twice (the lowest case, then the
highest: each is judged against its end of the window; bw_min_* and bw_max_* name their
calibration and running temperatures), peaking_db (the largest case), rj_ps (an estimate, with
each source's share: rj_<source>_ps, rj_share_<source>_pct), isf_rms_pair, isf_rms_load,
isf_rms_tail, kvco_cold_mhz_per_v, kvco_hot_mhz_per_v, icp_gain_ratio, trim_code (the trim at the
code picked at the corner's temperature; a line gives each trim's path) and supporting figures,
and each run group's CPU time (cpu_*_s, bench_cpu_s); writes tuning_T.csv (band, vc, frequency
at every measured point, a file a temperature) and pn_sources.csv (each source's phase noise at
the output and the total, 10 kHz-100 MHz) in its run folder, for doc/plots/make_plots.py.
The three temperatures' first tuning runs, and the four ISF runs, go side by side on the cores
that sat idle just before them (model/ngspice.py side_by_side), else one after the other: the
same decks either way, so the same figures.
Exits non-zero when a simulation or a measurement fails.

CPU time (signoff sim at tt / ss_hot / ff_cold beside other simulations, load about 5-7): 589 /
727 / 813 s, of which tuning 292 / 273 / 255, the trims in lock 81 / 171 / 212 and the pump's
currents with the near-lock runs 74 / 166 / 207 (one code picked at tt, two at ss_hot and
ff_cold), ISF 101 / 82 / 90, sensitivity 8-12, .noise of the bias block and the pump 3-4, device
noise 4-5, dc and filter 17-34. Each code that calibration picks costs a trim (81-106 s) and a
near-lock run with its currents (74-104 s).
"""
import math
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import calibration, hold, measure, ngspice, noise, spread  # noqa: E402
from model.loop import Filter, Loop  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import SimulationFailed  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
VC_GRID = tuple(round(0.3 + 0.1 * k, 1) for k in range(13))
# The first pass sweeps VC_CORE: the presets (0.75-1.05 V) and the vc of 995-1000 MHz at every
# corner so far (0.72-0.94 V) with the points around them that the local slope reads; any point
# a figure reads beyond it is swept in a further run.
VC_CORE = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
PSEL = {"lo": (0, 0), "centre": (0, 1), "hi": (1, 0)}     # (psel1, psel0): 0.75, 0.90, 1.05 V nominal
NOMINAL = {"lo": 0.75, "centre": 0.9, "hi": 1.05}
F_TARGET = 1.0e9
F_SPREAD_LOW = 995e6
N_RATIO = calibration.N_RATIO
FREF = calibration.FREF
F_THRESH = (1024 + 1) * N_RATIO * FREF / calibration.BAND_CYCLES   # count <= 1024 below this

# Transients: trap, 20 ps steps (50 a cycle at 1 GHz), each from the operating point at its first
# band and vc. Each window starts a settling time after its change and is moved on by its own
# length while its first and last periods differ by more than RUN_FLAT (at most MAX_MOVES times);
# the bench then needs them within WINDOW_FLAT. Settling, period by period, in scratch runs at tt
# (schematic, -40 and 125 C) and in the tuning runs of the CI run of d6f1f46:
#   from the operating point     within 0.05% after 30-45 ns (band 32, band 6)
#   a band change of one unit    within 0.05% in 2-8 ns (longest at -40 C), then a tail of
#                                0.05-0.1% over about 20 ns (vtune's load changes with the band)
#   a 0.1 V step of vc           rings with the bias's vc-to-vtune loop, period about 20 ns:
#                                0.1-0.5% off at 20 ns, 0.03-0.09% at 40 ns, 0.01-0.035% at
#                                50 ns, 0.01% at 60 ns (-40 and 125 C)
#   a 0.4 V jump of vc           within 0.06% at 60 ns, 0.03% at 80 ns; 0.6 V: 0.03% at 70-78 ns
# So read (band 6 at tt), the table lies within 0.012% of runs held 160 ns at one band and vc
# (-40, 27, 125 C: seven points); reading 6 ns after a band change it lay 0.065-0.10% off.
TSTEP = 20e-12
START_SETTLE = 40e-9
SCAN_SETTLE = {2: 12e-9, 3: 9e-9, 4: 5e-9, 5: 3.5e-9, 6: 2.5e-9, 7: 2.5e-9}
SCAN_WIN = 4e-9
SCAN_NEAR = 0.03        # a scan window this near 1.0 GHz is read again (band-change tail: about a count)
BAND_SETTLE = 6e-9      # a neighbour band's window (plots only)
NEAR_SETTLE = 25e-9     # a band whose table the figures read
VC_SETTLE = 40e-9       # a step of 0.1 V
VC_JUMP_SETTLE = 200e-9  # more for each volt beyond 0.1 V
SWEEP_WIN = 3.5e-9
# The first pass reads a table's point this long after its vc step (two neighbours between):
# a further run waits as long after each vc step and after its start.
TABLE_SETTLE = VC_SETTLE + 2 * SWEEP_WIN + BAND_SETTLE + NEAR_SETTLE
RUN_FLAT = 1e-3
MAX_MOVES = 12
WINDOW_FLAT = 3e-3
PERIODS = 2             # whole periods a sweep window (the scan's: 1)
AGREE = 0.01
# ISF: kicks of KICK_Q spread over one period, then KICKS_2X at twice the charge; a kick is a
# 5-10-5 ps trapezoid; the shift is read from KICK_SETTLE after it to KICK_GUARD before the next.
KICKS = 20
KICKS_2X = 4
KICK_Q = 6e-15
# Scratch run at tt: a pair kick's phase settles within 1.5 ns; after it the kicked run drifts
# from the reference by about 0.02 ps a ns (slow bias nodes), a few % of a shift in 3 ns.
KICK_SPACING = 4e-9
KICK_SETTLE = 1.5e-9
KICK_GUARD = 0.2e-9
# The kicks start once the run is flat (from the operating point: within 0.05% after 45 ns).
T_KICK = 60e-9
KICK_EDGE, KICK_FLAT = 5e-12, 10e-12
KICK_DURATION = 2 * KICK_EDGE + KICK_FLAT
KICK_MARGIN = KICK_EDGE   # the node's step is read from this long before a kick to this long after it
LINEAR = 0.20           # the two sizes' Gamma agree within 20% of the group's peak
CYCLE_POINTS = 8
NOISE_BAND = (0.5e6, 40e6)   # the jitter band's offsets (1-20 MHz) with a margin
NOISE_FIT = 0.15
IDLE = 1e-3             # a device under this share of its group's largest current is off
GROUPS = ("pair", "load", "tail")
# Sensitivity: vtune and nbias held at the bias block's levels by bench sources and stepped by
# SENS_STEP. Scratch run at tt, band 6: the ring settles within 0.01% 4 ns after a vtune step and
# 6 ns after an nbias step; with the bias block in place a series step rings with its vtune loop
# (period about 30 ns, 0.1 MHz off after 50 ns), so the block is not in this run. At ss_hot the
# frequency bends with nbias: +4.0 and +7.0 MHz for the two halves of +-10 mV (27.5% apart), so
# the steps are 5 mV and the symmetric slope is taken.
SENS_STEP = 5e-3
SENS_SETTLE = 8e-9
SENS_WIN = 10e-9
SENS_PERIODS = 8
SENS_FLAT = 3e-4
SENS_LINEAR = 0.25
NOISE_GRID = (1e4, 1e8, 20)  # .noise of the bias block and the pump: 10 kHz-100 MHz, 20 a decade
# the bias cell's section headings: keyword of the lead -> device group (first match)
BIAS_GROUPS = (("ptat", "ptat"), ("temperature", "temperature"), ("shifter", "level_shifter"),
               ("tail", "tail_bias"), ("preset", "preset"), ("mirror", "mirrors"), ("start", "start_up"),
               ("power", "power_down"), ("iref", "reference"), ("reference", "reference"), ("filter", "filters"))
WIDE = (1e4, 20e6)          # the in-band window of the rj_wide_ps row, Hz
PN_POINTS = 241         # offsets 10 kHz-100 MHz, 60 a decade
K_BOLTZMANN = 1.380649e-23


# --- the ring fixture (ring + bias + three buffers), as the ring bench builds it

def fixture(c, temp, band, vc, extra=(), save=(), drive=None, first=None):
    """The ring with its bias and three buffers; DRIVE (vtune, nbias) puts bench sources on the
    ring's vtune and nbias in place of the bias block (the sensitivity run). FIRST (lines) in
    place of the bias block's line: another bench's bias instance (xbias on vc, vtune, nbias,
    ibias and vpreset; its supply and preset select its own), placed where its mismatch draw
    is the same as in that bench's other decks."""
    vdd = c["vdd"]
    bits = [(band >> k) & 1 for k in range(6)]
    lines = [
        f"* citrell model bench: ring + bias + three buffers ({c['name']}, {temp:g} C)",
        f".include {c['header']}",
        f".include {c['netlist']}",
        "* supplies and enable at vdd: the run starts from its operating point",
        f"vring vdd_r 0 dc {vdd}",
        f"vbias vdd_b 0 dc {vdd}",
        f"vbuf vdd_f 0 dc {vdd}",
        f"ven en_s 0 dc {vdd}",
        "ren en_s en 1k",
        "vpd pd 0 0",
        "* vc and band bits: static levels through 1 k, altered between windows",
        f"vvc vc_s 0 dc {vc} ac 1",
        "rvc vc_s vc 1k",
        "vps1 ps1 0 0",
        f"vps0 ps0 0 {vdd}",
    ]
    for k in range(5, -1, -1):
        lines += [f"vb{k} b{k}s 0 dc {vdd * bits[k]}", f"rb{k} b{k}s b{k} 1k"]
    if drive is None:
        lines += [
            *(first if first is not None else ["xbias vdd_b 0 pd vc ps1 ps0 vtune nbias ibias vpreset citrell_bias"]),
            "* the pump's input diode takes ibias; the filter's preset gates load vpreset",
            "xpump ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "cpre vpreset 0 1p",
        ]
    else:
        lines += [
            "* the bias block's outputs held by bench sources at its levels, stepped between windows",
            f"vdrt vtune 0 dc {drive[0]:.6f}",
            f"vdrn nbias 0 dc {drive[1]:.6f}",
        ]
    lines += [
        "xring vdd_r 0 en vtune nbias b5 b4 b3 b2 b1 b0 o1p o1n o2p o2n o3p o3n citrell_ring",
        "xbuf1 vdd_f 0 o1p o1n div_clk citrell_buf",
        "xbuf2 vdd_f 0 o2p o2n clk_out citrell_buf",
        "xbuf3 vdd_f 0 o3p o3n dummy citrell_buf",
        "* next stages: the divider's TSPC clock, the clock output's route, the dummy's stub",
        "cdiv div_clk 0 10f",
        "cout clk_out 0 20f",
        "cdum dummy 0 5f",
        "* a start-up kick from outside (a simulated ring is exactly balanced)",
        "ikick o1p 0 pulse(0 300u 1n 20p 20p 0.3n 30n 1)",
        bias_nodesets(pathlib.Path(c["netlist"]).read_text(), c["vdd"]) if drive is None else "* no bias block",
        *extra,
    ]
    if save is not None:
        lines.append(".save " + " ".join(["v(o2p)", "v(o2n)", "v(clk_out)", *save]))
    return "\n".join(lines)


def control(c, temp, body, table, vectors):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"option temp={temp}",
        *body,
        f"wrdata {table} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ])


# --- tuning: windows of (band, vc), each extended until it is flat

class Slot:
    """One window: its vc, its band (known, or printed by the run where the run chose it), the
    whole periods it must hold, its bounds (printed by the run), and whether it is a
    neighbour's, read soon after a band change (plots only, no figure)."""
    def __init__(self, vc, band=None, periods=PERIODS, neighbour=False):
        self.vc, self.band, self.periods, self.neighbour = vc, band, periods, neighbour
        self.window = None


def set_band_lines(vdd, expr):
    """Control lines: band bits from the control vector EXPR."""
    lines = [f"let rem = {expr}"]
    for j in range(5, -1, -1):
        lines += [f"let bit = floor(rem / {2 ** j})", f"let rem = rem - bit * {2 ** j}",
                  f"let lvl = bit * {vdd}", f"alter vb{j} dc = $&lvl"]
    return lines


FLAT_LINES = [
    # one period at the window's start (crossings 1 to 3) and its last (crossings last-2 to last)
    "let d = v(o2p) - v(o2n)",
    "meas tran x1 when d=0 cross=1 from=$&ta to=$&tb",
    "meas tran x3 when d=0 cross=3 from=$&ta to=$&tb",
    "meas tran xl when d=0 cross=last from=$&ta to=$&tb",
    "let tq = xl - 0.75 * (x3 - x1)",
    "meas tran xm when d=0 cross=last from=$&ta to=$&tq",
    "let flat = abs((x3 - x1) / (xl - xm) - 1)",
]


def window_lines(k, settle, win, first, t_stop, flat=RUN_FLAT):
    """Control lines: run window K from SETTLE after time t for WIN, then move it on by WIN
    while its first and last periods differ by more than FLAT, at most MAX_MOVES times;
    print its bounds (wa_K, wb_K) and leave t at its end and f at its last period's frequency."""
    return [
        f"let ta = t + {settle:.4e}",
        f"let tb = ta + {win:.4e}",
        "stop when time = $&tb",
        f"tran {TSTEP:.3e} {t_stop:.6e}" if first else "resume",
        *FLAT_LINES,
        "let moves = 0",
        f"while flat > {flat} and moves < {MAX_MOVES}",
        f"let ta = ta + {win:.4e}",
        f"let tb = tb + {win:.4e}",
        "stop when time = $&tb",
        "resume",
        *FLAT_LINES,
        "let moves = moves + 1",
        "end",
        f"let wa_{k} = ta",
        f"let wb_{k} = tb",
        f"print wa_{k} wb_{k}",
        "let f = 1 / (xl - xm)",
        "let t = tb",
    ]


def vc_settle(step):
    """Settling time after a vc step of STEP volts (and at least a band change's)."""
    if step < 0.02:
        return BAND_SETTLE
    return VC_SETTLE + VC_JUMP_SETTLE * max(0.0, step - 0.1)


def visits(vcs, bands, settles):
    """(vc, band, settle after a band change) in the order run: vc outer and rising (its
    settling is slow, and a table read after steps of one size and sign carries one settling
    error, which its slope does not see), BANDS inner in one order at every vc, each with its
    settle (so each band is read at one time after the vc step and after its band change)."""
    return [(vc, b, w) for vc in vcs for b, w in zip(bands, settles)]


def sweep_lines(vdd, k0, plan, vc_now, band_now, first_settle, first, t_stop):
    """Windows from K0 at the (vc, band) of PLAN (bands as control expressions or codes), from a
    run at VC_NOW and BAND_NOW; the first window waits FIRST_SETTLE, or more where its change
    needs it."""
    body, slots = [], []
    for vc, band, band_settle in plan:
        k = k0 + len(slots)
        settle = 0.0 if slots else first_settle
        body.append(f"let sb = {band}")
        if band != band_now:
            body += set_band_lines(vdd, "sb")
            settle = max(settle, band_settle)
        if vc != vc_now:
            body.append(f"alter vvc dc = {vc}")
            settle = max(settle, vc_settle(abs(vc - vc_now)))
            if band_settle >= NEAR_SETTLE:
                settle = max(settle, TABLE_SETTLE)
        body += window_lines(k, settle, SWEEP_WIN, first and not slots, t_stop)
        body += [f"echo slotband {k} $&sb"]
        slots.append(Slot(vc, band if isinstance(band, int) else None, neighbour=band_settle < NEAR_SETTLE))
        vc_now, band_now = vc, band
    return body, slots


def tune_pass1(c, temp, vc_centre):
    """From the operating point at band 32 and the centre preset: the bisection there (the run
    keeps a trial band while its frequency is below the count threshold of 1024), then the band
    nearest 1.0 GHz and its neighbours over VC_CORE."""
    vdd = c["vdd"]
    t_stop = 20e-6       # far beyond the last window; the run ends at the last window
    body = ["let t = 0", "let band = 0", "let fb = 0", "let fb1 = 1e30"]
    slots = []
    for k in range(1, 8):
        if k <= 6:
            body += [f"let trial{k} = band + {2 ** (6 - k)}"] + set_band_lines(vdd, f"trial{k}")
            var = f"trial{k}"
        else:
            body += ["let x7 = band", "if acc6 = 1", "let x7 = band + 1", "end",
                     "if x7 > 63", "let x7 = 63", "end"] + set_band_lines(vdd, "x7")
            var = "x7"
        settle = START_SETTLE if k == 1 else SCAN_SETTLE[k]
        body += window_lines(k, settle, SCAN_WIN, k == 1, t_stop)
        # a band within SCAN_NEAR of 1.0 GHz is read again NEAR_SETTLE on: its count decides
        body += [f"if abs(f - {F_TARGET:.6e}) < {SCAN_NEAR * F_TARGET:.6e}",
                 *window_lines(k, NEAR_SETTLE, SCAN_WIN, False, t_stop), "end"]
        body += [f"let f{k} = f", f"let b{k} = {var}", f"echo slotband {k} $&{var}"]
        if k <= 6:
            body += [f"let acc{k} = 0", f"if f{k} < {F_THRESH:.10e}", f"let band = trial{k}",
                     f"let acc{k} = 1", "end"]
        slots.append(Slot(vc_centre, periods=1))
    # the nearer of band and band + 1 by their first counts, a tie to band, as
    # calibration.band_search chooses
    for k in range(7, 0, -1):
        body += [f"if b{k} = band", f"let fb = f{k}", "end", f"if b{k} = band + 1", f"let fb1 = f{k}", "end"]
    per_count = N_RATIO * FREF / calibration.BAND_CYCLES
    body += [f"let cb = floor(fb / {per_count:.10e})", f"let cb1 = floor(fb1 / {per_count:.10e})",
             "let near = band", f"if abs(cb1 - {round(F_TARGET / per_count)}) < abs(cb - {round(F_TARGET / per_count)})",
             "let near = band + 1", "end", "let s0 = near - 1", "if s0 < 0", "let s0 = 0", "end",
             "if s0 > 61", "let s0 = 61", "end"]
    # the band nearest 1.0 GHz last at each vc, NEAR_SETTLE after its band change; its
    # neighbours soon after theirs, for plots
    plan = visits(VC_CORE, ["s0", "s0 + 2", "s0 + 1"], [BAND_SETTLE, BAND_SETTLE, NEAR_SETTLE])
    more, sweep = sweep_lines(vdd, 8, plan, vc_centre, "x7", VC_SETTLE, False, t_stop)
    return slots + sweep, body + more


def tune_more(c, temp, missing):
    """From the operating point at the first (vc, band): MISSING {band: [vc, ...]}, vc rising."""
    vcs = sorted({v for vs in missing.values() for v in vs})
    bands = sorted(missing)
    plan = [v for v in visits(vcs, bands, [NEAR_SETTLE] * len(bands)) if v[0] in missing[v[1]]]
    t_stop = 20e-6
    body, slots = sweep_lines(c["vdd"], 1, plan, plan[0][0], plan[0][1], max(START_SETTLE, TABLE_SETTLE), True,
                              t_stop)
    return slots, ["let t = 0"] + body, plan[0][:2]


def run_tune(c, temp, name, folder, slots, body, band0, vc0):
    table = f"{name}.txt"
    deck = fixture(c, temp, band0, vc0) + "\n" + control(c, temp, body, table, ["v(o2p)-v(o2n)", "v(clk_out)"])
    log, values = ngspice.run(deck, folder, name)
    return tune_windows(c, name, folder, slots, log, values)


def tune_windows(c, name, folder, slots, log, values):
    """Each slot's band (printed by the run) and its window's frequency; the clock buffer must
    agree within AGREE and each window must be flat (first and last periods within WINDOW_FLAT)."""
    table = f"{name}.txt"
    bands = {int(k): int(float(b)) for k, b in re.findall(r"(?m)^slotband (\d+) (\S+)\s*$", log)}
    for k, slot in enumerate(slots, start=1):
        if slot.band is None:
            if k not in bands:
                raise SimulationFailed(f"{name}: no band printed for window {k}")
            slot.band = bands[k]
        if f"wa_{k}" not in values or f"wb_{k}" not in values:
            raise SimulationFailed(f"{name}: no bounds printed for window {k}")
        slot.window = (values[f"wa_{k}"], values[f"wb_{k}"])
    data = ngspice.read_table(pathlib.Path(folder) / table, ["d", "clk"])
    t, d = data["d"]
    tk, clk = data["clk"]
    freqs = []
    for k, slot in enumerate(slots, start=1):
        a, b = slot.window
        try:
            f = measure.window_frequency(t, d, a, b, slot.periods, 0.0, f"{name} window {k}")
            f_buf = measure.window_frequency(tk, clk, a, b, 1, c["vdd"] / 2, f"{name} buffer {k}")
            flat = measure.window_flatness(t, d, a, b)
        except MeasureError as error:
            raise SimulationFailed(str(error)) from error
        if flat > WINDOW_FLAT:
            raise SimulationFailed(f"{name} window {k} (band {slot.band}, vc {slot.vc} V): first and last periods "
                                   f"differ by {100 * flat:.2f}% (not settled)")
        if abs(f_buf - f) > AGREE * f:
            raise SimulationFailed(f"{name} window {k}: ring {f / 1e6:.2f} MHz, clock buffer {f_buf / 1e6:.2f} MHz")
        freqs.append(f)
    return freqs


def tuning(c, presets, folder):
    """Tables {T: {band: (vc, f)}}, scan frequencies {T: {band: f}}, band results {T: BandResult},
    and the number of further runs. A further run at T sweeps every point that a figure reads
    and T's table lacks (needed_points); the picks and needs are then taken again."""
    points = {T: {} for T in TEMPS}
    scans = {T: {} for T in TEMPS}
    neighbours = {T: {} for T in TEMPS}
    def first_pass(T):
        vc_centre = presets[T]["centre"]
        slots, body = tune_pass1(c, T, vc_centre)
        return slots, run_tune(c, T, f"tune_{tag(T)}", folder, slots, body, 32, vc_centre)

    for T, (slots, freqs) in zip(TEMPS, ngspice.side_by_side(first_pass, TEMPS)):
        # a band counted twice keeps its first count: the run's bisection took its path on it
        for slot, f in zip(slots[:7], freqs[:7]):
            scans[T].setdefault(slot.band, f)
        for slot, f in zip(slots[7:], freqs[7:]):
            add_points(neighbours[T] if slot.neighbour else points[T], [slot], [f])
    tables = {T: table_of(points[T], T) for T in TEMPS}
    runs = 0
    for _ in range(len(VC_GRID)):
        picks = choose(tables, scans, presets)
        missing = {T: needed_points(tables, picks, presets, T) for T in TEMPS}
        if not any(missing.values()):
            return tables, scans, picks, points, neighbours, runs
        for T in TEMPS:
            if missing[T]:
                runs += 1
                slots, body, (vc0, band0) = tune_more(c, T, missing[T])
                freqs = run_tune(c, T, f"more{runs}_{tag(T)}", folder, slots, body, band0, vc0)
                add_points(points[T], slots, freqs)
                tables[T] = table_of(points[T], T)
    raise SimulationFailed(f"tables still lack points after {runs} further runs: {missing}")


def needed_points(tables, picks, presets, T):
    """{band: [vc, ...]}: the points of VC_GRID that the figures read at T and T's table lacks.
    Bands: those chosen at any temperature (hold, loop, drift). On each, the three points of
    the local slope around the vc of 995 and 1000 MHz at T (on the table so far; beyond it,
    along its end slope), and the two around each preset at T and the centre preset at 27 C
    (Kvco count, drift); a band with no table yet gets VC_CORE as well. A table stays
    contiguous."""
    out = {}
    for band in sorted({p.band for p in picks.values()}):
        at_presets = [presets[T][k] for k in ("lo", "centre", "hi")] + [presets[27.0]["centre"]]
        span = measure.grid_span(at_presets, VC_GRID, 2)
        have = tables[T].get(band)
        if have is None:
            span += list(VC_CORE)
            have_vcs = []
        else:
            span += measure.grid_span([hold.vc_for(have, f)[0] for f in hold.TARGETS], VC_GRID, 3)
            have_vcs = [round(float(v), 1) for v in have[0]]
        lo, hi = min(span + have_vcs), max(span + have_vcs)
        lack = [v for v in VC_GRID if lo <= v <= hi and v not in have_vcs]
        if lack:
            out[band] = lack
    return out


def add_points(points, slots, freqs):
    """Each window's frequency into POINTS {band: {vc: f}}; a point is never measured twice."""
    for slot, f in zip(slots, freqs):
        by_vc = points.setdefault(slot.band, {})
        if slot.vc in by_vc:
            raise SimulationFailed(f"band {slot.band} at vc {slot.vc} V swept twice")
        by_vc[slot.vc] = f


def table_of(points, temp):
    """{band: (vc, f)} from POINTS, each band's vc contiguous on VC_GRID and its f rising."""
    table = {}
    for band, by_vc in sorted(points.items()):
        vcs = sorted(by_vc)
        grid = [v for v in VC_GRID if vcs[0] <= v <= vcs[-1]]
        if vcs != grid:
            raise SimulationFailed(f"band {band} at {temp:g} C: vc points {vcs} are not contiguous on {VC_GRID}")
        fs = np.array([by_vc[v] for v in vcs])
        if np.any(np.diff(fs) <= 0):
            k = int(np.argmax(np.diff(fs) <= 0))
            raise SimulationFailed(
                f"band {band} at {temp:g} C: f falls from {fs[k] / 1e6:.2f} MHz at {vcs[k]} V to {fs[k + 1] / 1e6:.2f} MHz at "
                f"{vcs[k + 1]} V: a negative Kvco, or windows read before a slow settling ended")
        table[band] = (np.array(vcs), fs)
    return table


def write_tables(folder, points, neighbours, scans, presets):
    """tuning_T.csv a temperature: band, vc_v, f_hz at each measured point, and its kind: scan
    (the band search's, at the centre preset), table (what the figures read) or neighbour
    (read soon after a band change, for plots)."""
    for T in TEMPS:
        rows = [(b, presets[T]["centre"], f, "scan") for b, f in sorted(scans[T].items())]
        for kind, found in (("table", points[T]), ("neighbour", neighbours[T])):
            rows += [(b, v, f, kind) for b, by_vc in sorted(found.items()) for v, f in sorted(by_vc.items())]
        text = "band,vc_v,f_hz,kind\n" + "".join(f"{b},{v:.4f},{f:.1f},{k}\n" for b, v, f, k in rows)
        (pathlib.Path(folder) / f"tuning_{tag(T)}.csv").write_text(text)


def tag(T):
    return f"{'m' if T < 0 else ''}{abs(round(T))}"


def choose(tables, scans, presets):
    """calibration.band_search at each temperature on counts at the centre preset: from the scan
    where it measured the band, else from the band's table (linear in vc)."""
    picks = {}
    for T in TEMPS:
        def count_at(band, T=T):
            if band in scans[T]:
                f = scans[T][band]
            elif band in tables[T]:
                f = hold.f_at(tables[T][band], presets[T]["centre"])
            else:
                raise SimulationFailed(f"the band search asks for band {band} at {T:g} C, which was not measured")
            return measure.count(f, calibration.BAND_CYCLES, N_RATIO, FREF)
        result = calibration.band_search(count_at)
        if result.cal_fail:
            raise SimulationFailed(f"band search fails at {T:g} C: {result.reason} (path {result.path})")
        picks[T] = result
    return picks


# --- dc: presets and pump currents

def dc_session(c, folder, codes, presets=True, name="dc", trims=None):
    """Operating points: the presets at every temperature of TEMPS (PRESETS), and the pump's UP
    and DN currents into vcp held at 0.9 V at CODES {T: [code, ...]}, each at its trim code of
    TRIMS {code: trim} (trim 0 without). Returns ({T: {key: V}}, {T: {code: (up, dn)}})."""
    vdd = c["vdd"]
    trims = trims or {}
    body = []
    for T in TEMPS:
        if not presets and not codes.get(T):
            continue
        body.append(f"option temp={T}")
        for key, (p1, p0) in (PSEL.items() if presets else ()):
            body += [f"alter vps1 dc={vdd * p1}", f"alter vps0 dc={vdd * p0}", "op",
                     f"let pre_{key}_{tag(T)} = v(vpreset)", f"print pre_{key}_{tag(T)}"]
        for code in codes.get(T, ()):
            body += [f"alter vi{k} dc={vdd * ((code >> k) & 1)}" for k in range(4)]
            body += [f"alter vt{k} dc={vdd * ((trims.get(code, 0) & 31) >> k & 1)}" for k in range(5)]
            for side, levels in (("up", (1, 0, 0, 1)), ("dn", (0, 1, 1, 0))):
                body += [f"alter v{n} dc={vdd * lv}" for n, lv in zip(("up", "upb", "dn", "dnb"), levels)]
                sign = "" if side == "up" else "-"
                body += ["op", f"let {side}_{code}_{tag(T)} = {sign}i(vcp)", f"print {side}_{code}_{tag(T)}"]
    lines = [
        f"* citrell model bench: presets and pump currents ({c['name']})",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f"vdd_cp vddc 0 {vdd}",
        f"vdd_b vddb 0 {vdd}",
        "* static controls through 1 k, as from logic",
        f"ven en_s 0 {vdd}", "ren en_s en 1k",
        "vup up_s 0 0", "rup up_s up 1k", "vupb upb_s 0 0", "rupb upb_s upb 1k",
        "vdn dn_s 0 0", "rdn dn_s dn 1k", "vdnb dnb_s 0 0", "rdnb dnb_s dnb 1k",
        *[f"vt{k} trim{k}_s 0 0\nrt{k} trim{k}_s trim{k} 1k" for k in range(5)],
        *[f"vi{k} icp{k}_s 0 0\nri{k} icp{k}_s icp{k} 1k" for k in range(4)],
        "vpd pd 0 0", "vps1 ps1_s 0 0", "rps1 ps1_s ps1 1k", "vps0 ps0_s 0 0", "rps0 ps0_s ps0 1k",
        "* the pump's output held by the bench at 0.9 V",
        "vcp vcp 0 0.9",
        "xcp vddc 0 en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp",
        "vvc vc 0 0.9",
        "xbias vddb 0 pd vc ps1 ps0 vtune nbias ibias vpreset citrell_bias",
        "cl_vtune vtune 0 100f",
        "cl_nbias nbias 0 100f",
        "* the filter's three preset gates on vpreset (off: gate and junction load only)",
        "cl_pre vpreset 0 30f",
        bias_nodesets(c["netlist"].read_text(), c["vdd"]),
        ".control", "set num_threads=1", *body, "quit", ".endc", ".end",
    ]
    expect = [f"pre_{k}_{tag(T)}" for T in TEMPS for k in PSEL] if presets else []
    expect += [f"{s}_{code}_{tag(T)}" for T in TEMPS for code in codes.get(T, ()) for s in ("up", "dn")]
    _, values = ngspice.run("\n".join(lines), folder, name, expect=expect)
    found = {T: {k: values[f"pre_{k}_{tag(T)}"] for k in PSEL} for T in TEMPS} if presets else {}
    icp = {}
    for T in TEMPS:
        for code in codes.get(T, ()):
            up, dn = values[f"up_{code}_{tag(T)}"], values[f"dn_{code}_{tag(T)}"]
            if not (up > 0 and dn > 0):
                raise SimulationFailed(f"pump at code {code}, {T:g} C: up {up:.3e} A, dn {dn:.3e} A")
            icp.setdefault(T, {})[code] = (up, dn)
    for T in found:
        lo, ce, hi = (found[T][k] for k in ("lo", "centre", "hi"))
        if not 0.3 < lo < ce < hi < 1.5:
            raise SimulationFailed(f"presets at {T:g} C out of order: {lo:.3f} {ce:.3f} {hi:.3f} V")
    return found, icp


def bias_nodesets(netlist_text, vdd=1.8):
    """First guesses for the bias block's nodes that the block has (from an all-zero guess
    Newton's first steps overflowed the xhigh_po body expression in the level-shifter chain,
    pump bench; with no guess for the reference divider and the fast-start latch each operating
    point of an ISF run took true gmin stepping, 72 against 41 s a run with these, tt, scratch)."""
    body = re.search(r"(?ims)^\.subckt\s+citrell_bias\s.*?^\.ends", netlist_text)
    guesses = {"sn": 0.3, "snm": 0.2, "snn": 0.1,
               "x": 0.842 * vdd, "r": 0.842 * vdd, "rtap": 0.842 * vdd, "top": vdd,
               "q": 0.458 * vdd, "sw": 0.458 * vdd, "tm": vdd, "tc": vdd, "fast": 0.0, "fastb": vdd,
               "y": 0.85, "yf": 0.85, "ndq": 0.79, "nd": 0.79, "qt": 0.63, "qp": 0.77,
               "o1": vdd - 0.68, "o2": vdd - 0.75, "ot": 0.74}
    have = [n for n in guesses if body and re.search(rf"(?m)\s{n}(\s|$)", body[0])]
    return ".nodeset " + " ".join(f"v(xbias.{n})={guesses[n]:.3f}" for n in have) if have else "* no first guesses"


# --- the filter from its .ac

def filter_session(c, folder):
    vdd = c["vdd"]
    body = []
    for T in TEMPS:
        body += [f"option temp={T}", "ac dec 8 1k 50meg",
                 f"wrdata lpf_{tag(T)}.txt real(v(vcp)) imag(v(vcp)) real(v(vc)) imag(v(vc))"]
    deck = "\n".join([
        f"* citrell model bench: loop filter transimpedance ({c['name']})",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f"vdd vdd 0 {vdd}",
        "vpre vpreset 0 0.9",
        "* preset off through 1 k, as from logic",
        "vpen pen_s 0 0", "rpen pen_s preset_en 1k",
        "xlpf vdd 0 vcp vc vpreset preset_en citrell_lpf",
        "* the pump's current into vcp; 1 G to 0.9 V sets the DC level (0.07% of |Z| at 1 kHz)",
        "iin 0 vcp dc 0 ac 1",
        "rdc vcp vb 1g", "vb vb 0 0.9",
        ".control", "set num_threads=1", *body, "quit", ".endc", ".end"])
    ngspice.run(deck, folder, "filter")
    filters = {}
    guess = (24e3, 230e-12, 5.75e-12, 40e3, 3.3e-12)
    for T in TEMPS:
        data = ngspice.read_table(pathlib.Path(folder) / f"lpf_{tag(T)}.txt", ["ar", "ai", "br", "bi"])
        f = data["ar"][0]
        za = data["ar"][1] + 1j * data["ai"][1]
        zb = data["br"][1] + 1j * data["bi"][1]
        try:
            values, worst = measure.fit_filter(f, za, zb, guess)
        except MeasureError as error:
            raise SimulationFailed(f"filter at {T:g} C: {error}") from error
        filters[T] = (Filter(*values), worst)
    return filters


# --- the stage's device groups

def stage_groups(netlist_text):
    """The stage subcircuit of citrell_ring (the one it instantiates three times), its port
    map at stage 2, and its devices by group: pair (gate at an input port), tail (gate at
    nbias), load (a non-capacitor with a terminal at op that is neither)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    subckts = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [p for p in m.group(2).split() if "=" not in p]
        subckts[m.group(1).lower()] = (ports, m.group(3))
    if "citrell_ring" not in subckts:
        raise SimulationFailed("citrell_ring is not in the bench netlist")
    ring_ports, ring_body = subckts["citrell_ring"]
    inst = [line.split() for line in ring_body.splitlines() if line.strip().lower().startswith("x")]
    counts = {}
    for words in inst:
        counts[words[-1].lower()] = counts.get(words[-1].lower(), 0) + 1
    stages = [name for name, n in counts.items() if n == 3 and name in subckts]
    if len(stages) != 1:
        raise SimulationFailed(f"citrell_ring: no single stage subcircuit instantiated three times ({counts})")
    stage = stages[0]
    ports, body = subckts[stage]
    for needed_port in ("vdd", "vss", "ip", "in", "op", "on", "nbias"):
        if needed_port not in ports:
            raise SimulationFailed(f"{stage}: port {needed_port} not found in {ports}")
    xs2 = [w for w in inst if w[-1].lower() == stage][1]
    top = dict(zip(["vdd", "vss", "en", "vtune", "nbias", "band5", "band4", "band3", "band2", "band1", "band0",
                    "o1p", "o1n", "o2p", "o2n", "o3p", "o3n"], ["vdd_r", "0", "en", "vtune", "nbias", "b5", "b4",
                                                                "b3", "b2", "b1", "b0", "o1p", "o1n", "o2p", "o2n",
                                                                "o3p", "o3n"]))
    if [p.lower() for p in ring_ports] != list(top):
        raise SimulationFailed(f"citrell_ring ports {ring_ports} differ from the fixture's")
    ring_net = dict(zip(ports, xs2[1:-1]))

    def node(n):
        if n in ring_net:
            outer = ring_net[n]
            return top.get(outer, f"xring.{outer}")
        return f"xring.{xs2[0].lower()}.{n}"

    devices = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xmr" or words[0].startswith("*"):
            continue
        model_at = next((i for i, w in enumerate(words[1:], 1) if w.lower().startswith("sky130_fd_pr__")
                         or w.lower() in subckts), None)
        if model_at is None:
            continue
        model = words[model_at].lower()
        nodes = words[1:model_at]
        if "cap" in model:
            continue
        kind = "mos" if "fet" in model else "two"
        devices.append(dict(name=words[0].lower(), nodes=nodes, model=words[model_at],
                            params=" ".join(w for w in words[model_at + 1:] if not w.startswith("$")), kind=kind))
    groups = {g: [] for g in GROUPS}
    for dev in devices:
        n = dev["nodes"]
        if dev["kind"] == "mos" and n[1] in ("ip", "in"):
            if n[0] == "op":
                groups["pair"].append(dev)
        elif dev["kind"] == "mos" and n[1] == "nbias":
            groups["tail"].append(dev)
        elif "op" in n[:2] and dev["kind"] == "two" or (dev["kind"] == "mos" and n[0] == "op"):
            groups["load"].append(dev)
    for g in GROUPS:
        if not groups[g]:
            raise SimulationFailed(f"{stage}: no {g} device found")
    return stage, groups, node


def kick_nodes(groups, node):
    """Where each group's kicks go (from, to): across the pair device at op (drain to source),
    from vdd into op (the load), from the pair's common source to vss (the tail legs, each
    behind its switch; a kick on a leg's own small drain node moved it far from linear:
    scratch run, tt, 6 fC kicks, 1x and 2x differing by 30% of the peak)."""
    pair = groups["pair"][0]["nodes"]
    return {"pair": (node(pair[0]), node(pair[2])),
            "load": (node("vdd"), node("op")),
            "tail": (node(pair[2]), node("vss"))}


# --- ISF

def kick_times(t0, period):
    """KICKS kicks of size 1 at phases k/KICKS of the period, then KICKS_2X of size 2 at every
    (KICKS/KICKS_2X)-th of those phases; one every KICK_SPACING (rounded to whole periods)."""
    spacing = round(KICK_SPACING / period) * period
    phases = [k / KICKS for k in range(KICKS)] + [k / KICKS for k in range(0, KICKS, KICKS // KICKS_2X)]
    sizes = [1] * KICKS + [2] * KICKS_2X
    # phases rise within each set, so a kick follows the one before by at least SPACING, except
    # at the wrap into the second set, which one extra period covers
    times = [t0 + n * spacing + (p + (n >= KICKS)) * period for n, p in enumerate(phases)]
    return times, sizes, phases, spacing


def kick_pwl(times, sizes):
    amp = KICK_Q / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for t, s in zip(times, sizes):
        points += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {amp * s:.6e}", f"{t + KICK_EDGE + KICK_FLAT:.6e} {amp * s:.6e}",
                   f"{t + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def isf_session(c, band, vc, f0, groups, node, folder):
    T = c["temp"]
    period = 1 / f0
    t0 = T_KICK + KICK_SETTLE + KICK_GUARD
    times, sizes, phases, spacing = kick_times(t0, period)
    t_stop = times[-1] + spacing
    kicks = kick_nodes(groups, node)
    probe = sorted({node(n) for g in GROUPS for d in groups[g] for n in d["nodes"]} - {"0", "vdd_r", "o2p", "o2n"})
    save = [f"v({n})" for n in probe]

    def kick_run(group):
        name = f"isf_{group or 'ref'}"
        extra = [] if group is None else [f"* charge kicks across the {group} of stage 2",
                                           f"ikicks {kicks[group][0]} {kicks[group][1]} {kick_pwl(times, sizes)}"]
        vectors = ["v(o2p)-v(o2n)", "v(o2p)"] + ([] if group else save)
        deck = fixture(c, T, band, vc, extra, [] if group else save) + "\n" + "\n".join([
            ".control", "set num_threads=1", "option method=trap", f"option temp={T}",
            f"tran {TSTEP:.3e} {t_stop:.6e}", f"wrdata {name}.txt {' '.join(vectors)}", "quit", ".endc", ".end"])
        ngspice.run(deck, folder, name)
        cols = ["d", "o2p"] + ([] if group else probe)
        return ngspice.read_table(pathlib.Path(folder) / f"{name}.txt", cols)

    runs = dict(zip((None, *GROUPS), ngspice.side_by_side(kick_run, (None, *GROUPS))))
    t_ref, d_ref = runs[None]["d"]
    f_meas = measure.window_frequency(t_ref, d_ref, t0, t_stop - period, PERIODS)
    rising = measure.crossings(t_ref, d_ref)
    rising = rising[rising >= t0 - 2 * period]
    # each kick's place in the reference run's own cycle (phase 0: stage 2's rising crossing)
    frac = measure.cycle_phase(times, rising)
    out = {"t0": float(rising[1]), "period": 1 / f_meas, "times": times, "frac": frac, "sizes": sizes,
           "ref": runs[None], "probe": probe}
    q_all = {}
    for group in GROUPS:
        t, d = runs[group]["d"]
        try:
            delays, _ = measure.kick_delays(t, d, t_ref, d_ref, times, KICK_SETTLE, KICK_GUARD)
            dphi, _ = measure.kick_shifts(t, d, t_ref, d_ref, times, KICK_SETTLE, KICK_GUARD)
        except MeasureError as error:
            raise SimulationFailed(f"ISF of the {group}: {error}") from error
        out[group] = dphi
        if group == "load":
            # the node's capacitance over the cycle: the single-size kicks, one a twentieth of it
            tk, vk = runs[group]["o2p"]
            tr, vr = runs[None]["o2p"]
            q_all["c_node"] = measure.node_capacitance(tk, vk, tr, vr, times[:KICKS], KICK_DURATION, KICK_Q,
                                                       delays[:KICKS], KICK_MARGIN)
            q_all["swing"] = measure.swing(tr, vr, t0, t_stop, "o2p")
            q_all["swing_diff"] = measure.swing(t_ref, d_ref, t0, t_stop, "o2p - o2n")
    out.update(q_all)
    return out


def isf_figures(isf):
    """Gamma per group from the single-size kicks; the double-size kicks must agree (linear)."""
    q_max = noise.q_max_of(isf["c_node"], isf["swing"])
    result = {"q_max": q_max}
    n1 = KICKS
    for g in GROUPS:
        dphi = np.asarray(isf[g])
        # the kicked run's phase when each kick lands: the reference run's, moved on by the
        # shifts of the kicks before it (a shift ahead makes the next kick land later)
        ahead = np.concatenate(([0.0], np.cumsum(dphi)[:-1])) / (2 * math.pi)
        at = np.mod(np.asarray(isf["frac"]) + ahead, 1.0) * isf["period"]
        one = noise.isf_from_kicks(at[:n1], dphi[:n1], KICK_Q, q_max, isf["period"])
        two = noise.isf_from_kicks(at[n1:], dphi[n1:] / 2, KICK_Q, q_max, isf["period"]) \
            if KICKS_2X >= 4 else None
        peak = float(np.max(np.abs(one.gamma)))
        if peak <= 0:
            raise SimulationFailed(f"ISF of the {g}: no phase shift from any kick")
        if two is not None:
            miss = float(np.max(np.abs(one.at(two.x) - two.gamma))) / peak
        else:
            miss = 0.0
        result[g] = (one, miss)
        if miss > LINEAR:
            raise SimulationFailed(f"ISF of the {g}: kicks of {KICK_Q:g} and {2 * KICK_Q:g} C differ by "
                                   f"{100 * miss:.1f}% of the peak (not linear)")
    return result


# --- .noise at the cycle's bias points

def noise_session(c, isf, groups, node, folder):
    """Each group's device current noise at CYCLE_POINTS points of one cycle of the reference
    run: (phases, S_white per point, K per point, worst fit)."""
    ref = isf["ref"]
    period, t0 = isf["period"], isf["t0"]
    points = [t0 + k * period / CYCLE_POINTS for k in range(CYCLE_POINTS)]
    phases = [2 * math.pi * k / CYCLE_POINTS for k in range(CYCLE_POINTS)]

    def volt(n, t):
        if n == "0":
            return 0.0
        if n == "vdd_r":
            return c["vdd"]
        key = n if n in ref else None
        if key is None:
            raise SimulationFailed(f"noise: node {n} not saved in the reference run")
        tt, vv = ref[key]
        return float(np.interp(t, tt, vv))

    ref = dict(ref)
    t_p, v_p = ref["o2p"]
    ref["o2n"] = (t_p, v_p - ref["d"][1])
    lines = [f"* citrell model bench: device noise at the cycle's bias points ({c['name']})",
             f".include {c['header']}", f".include {c['netlist']}",
             "vin in 0 dc 0 ac 1", "rin in 0 1k"]
    body = ["set num_threads=1", f"option temp={c['temp']}", "op"]
    jobs = []
    for k, t in enumerate(points):
        for g in GROUPS:
            for i, dev in enumerate(groups[g]):
                tag_ = f"k{k}{g[0]}{i}"
                held = {}
                names = []
                for n in dev["nodes"]:
                    if n not in held:
                        held[n] = f"{tag_}_{n}"
                        lines.append(f"vh_{tag_}_{n} {tag_}_{n}_s 0 dc {volt(node(n), t):.6f}")
                    names.append(held[n])
                out = dev["nodes"][0] if g != "load" else ("op" if "op" in dev["nodes"] else dev["nodes"][0])
                # the device's terminal at OUT through an ammeter; the others straight to their sources
                conn = []
                for n in dev["nodes"]:
                    conn.append(f"{tag_}_{n}_d" if n == out else f"{tag_}_{n}_s")
                lines.append(f"vam_{tag_} {tag_}_{out}_s {tag_}_{out}_d dc 0")
                lines.append(f"h_{tag_} nz_{tag_} 0 vam_{tag_} 1")
                lines.append(f"x{tag_} {' '.join(conn)} {dev['model']} {dev['params']}")
                jobs.append((k, g, i, tag_, dev))
    for n, (k, g, i, tag_, dev) in enumerate(jobs):
        body += [f"let i_{tag_} = i(vam_{tag_})", f"let v_{tag_} = v({tag_}_{dev['nodes'][0]}_s) - v({tag_}_{dev['nodes'][1]}_s)",
                 f"print i_{tag_} v_{tag_}"]
    for n, (k, g, i, tag_, dev) in enumerate(jobs):
        body += [f"noise v(nz_{tag_}) vin dec 4 100k 1g", f"setplot noise{2 * n + 1}",
                 f"wrdata nz_{tag_}.txt onoise_spectrum"]
    lines += [".control", *body, "quit", ".endc", ".end"]
    _, values = ngspice.run("\n".join(lines), folder, "noise",
                            expect=[f"i_{j[3]}" for j in jobs] + [f"v_{j[3]}" for j in jobs])
    sw = {g: np.zeros(CYCLE_POINTS) for g in GROUPS}
    kf = {g: np.zeros(CYCLE_POINTS) for g in GROUPS}
    worst = 0.0
    silent = []
    temp_k = c["temp"] + 273.15
    biggest = {}
    for k, g, i, tag_, dev in jobs:
        biggest[(k, g)] = max(biggest.get((k, g), 0.0), abs(values[f"i_{tag_}"]))
    for k, g, i, tag_, dev in jobs:
        if abs(values[f"i_{tag_}"]) < IDLE * biggest[(k, g)]:
            continue    # no current: a leg or segment switched off, whose noise has no path
        data = ngspice.read_table(pathlib.Path(folder) / f"nz_{tag_}.txt", ["s"])
        f, s = data["s"]
        s = s**2
        current = abs(values[f"i_{tag_}"])
        band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
        if dev["kind"] == "two":
            v = abs(values[f"v_{tag_}"])
            if current <= 0 or v <= 0:
                continue
            thermal = 4 * K_BOLTZMANN * temp_k * current / v
            silent.append(float(np.median(s[band])) / thermal)
            sw[g][k] += thermal
            continue
        try:
            w, kk, miss = measure.white_flicker(f[band], s[band], NOISE_FIT)
        except MeasureError as error:
            raise SimulationFailed(f"noise of {dev['name']} at point {k}: {error}") from error
        worst = max(worst, miss)
        sw[g][k] += w
        kf[g][k] += kk
    return phases, sw, kf, worst, silent


# --- the ring's sensitivity to vtune and nbias

def bias_levels(isf):
    """The mean of vtune and nbias over the ISF reference run's cycles."""
    levels = []
    for name in ("vtune", "nbias"):
        if name not in isf["ref"]:
            raise SimulationFailed(f"sensitivity: {name} not saved in the ISF reference run")
        t, v = isf["ref"][name]
        inside = t >= isf["t0"]
        if np.count_nonzero(inside) < 2:
            raise SimulationFailed(f"sensitivity: no samples of {name} after the first kick's cycle")
        span = t[inside][-1] - t[inside][0]
        levels.append(float(np.sum(np.diff(t[inside]) * (v[inside][1:] + v[inside][:-1]) / 2) / span))
    return tuple(levels)


def sens_session(c, band, levels, folder):
    """The ring's df/dvtune and df/dnbias (Hz/V) at band BAND with vtune and nbias held by bench
    sources at LEVELS and stepped by +-SENS_STEP one at a time: {name: (slope, linearity miss)}
    and the frequency at LEVELS."""
    T = c["temp"]
    vt, vn = levels
    plan = [(vt, vn), (vt + SENS_STEP, vn), (vt - SENS_STEP, vn), (vt, vn + SENS_STEP), (vt, vn - SENS_STEP)]
    t_stop = 2e-6
    body = ["let t = 0"]
    for k, (a, b) in enumerate(plan, start=1):
        if k > 1:
            body += [f"alter vdrt dc = {a:.6f}", f"alter vdrn dc = {b:.6f}"]
        body += window_lines(k, START_SETTLE if k == 1 else SENS_SETTLE, SENS_WIN, k == 1, t_stop, SENS_FLAT)
    deck = fixture(c, T, band, 0.9, drive=levels) + "\n" + control(c, T, body, "sens.txt", ["v(o2p)-v(o2n)"])
    _, values = ngspice.run(deck, folder, "sens", expect=[f"w{e}_{k}" for k in range(1, len(plan) + 1) for e in "ab"])
    t, d = ngspice.read_table(pathlib.Path(folder) / "sens.txt", ["d"])["d"]
    freqs = []
    for k in range(1, len(plan) + 1):
        a, b = values[f"wa_{k}"], values[f"wb_{k}"]
        try:
            freqs.append(measure.window_frequency(t, d, a, b, SENS_PERIODS, 0.0, f"sensitivity window {k}"))
            flat = measure.window_flatness(t, d, a, b)
        except MeasureError as error:
            raise SimulationFailed(str(error)) from error
        if flat > 2 * SENS_FLAT:
            raise SimulationFailed(f"sensitivity window {k}: first and last periods differ by {100 * flat:.3f}% "
                                   f"(not settled)")
    out = {}
    try:
        out["vtune"] = measure.sensitivity(freqs[2], freqs[0], freqs[1], SENS_STEP, SENS_LINEAR)
        out["nbias"] = measure.sensitivity(freqs[4], freqs[0], freqs[3], SENS_STEP, SENS_LINEAR)
    except MeasureError as error:
        raise SimulationFailed(str(error)) from error
    return out, freqs[0]


# --- the bias block's noise into the ring, and the pump's

def bias_sections(netlist_text, source_text):
    """{instance: group} of citrell_bias's devices: each instance under its section heading
    ('* --- heading') in the cell's source SOURCE_TEXT (the bench netlist carries no comments),
    named by BIAS_GROUPS (the first keyword found in the heading's lead, before any ':' or ','),
    else by the lead's first three words. Every device of the bench netlist's citrell_bias must
    be in the source."""
    def body(text, where):
        found = re.search(r"(?ims)^\.subckt\s+citrell_bias\s.*?^\.ends", re.sub(r"\n\+", " ", text))
        if not found:
            raise SimulationFailed(f"citrell_bias is not in {where}")
        return found[0].splitlines()[1:]

    def instance(line):
        words = line.split()
        return words[0].lower() if words and words[0][0].lower() in "xmrqdc" else None

    group, out = "other", {}
    for line in body(source_text, "the cell's source"):
        heading = re.match(r"\*\s*---\s*(.*)", line.strip())
        if heading:
            lead = re.split(r"[:,]", heading[1], maxsplit=1)[0].lower()
            group = next((name for key, name in BIAS_GROUPS if key in lead), None) \
                or "_".join(re.findall(r"[a-z0-9]+", lead)[:3]) or "other"
        elif instance(line):
            out[instance(line)] = group
    used = [instance(line) for line in body(netlist_text, "the bench netlist") if instance(line)]
    lost = sorted(set(used) - set(out))
    if not used or lost:
        raise SimulationFailed(f"citrell_bias: devices {lost[:5]} of the bench netlist are not in the cell's source")
    return out


def bias_noise_session(c, band, vc, sens, sections, folder):
    """.noise of the ring's frequency through vtune and nbias at band BAND and vc VC (the ring
    and its buffers loading the bias block at their operating point): one output, e1 and e2
    summing kt v(vtune) + kn v(nbias), so that S_f keeps the two's correlation. Returns
    (frequency, {group: S_f (Hz^2/Hz)}, outside: the power of the devices outside the block)."""
    T = c["temp"]
    kt, kn = sens["vtune"][0], sens["nbias"][0]
    extra = ["* the ring's frequency noise: vtune and nbias through their measured sensitivities",
             f"efvt fpart 0 vtune 0 {kt:.6e}", f"efnb fsum fpart nbias 0 {kn:.6e}"]
    lo, hi, per_decade = NOISE_GRID
    deck = fixture(c, T, band, vc, extra, save=None) + "\n" + "\n".join([
        ".control", "set num_threads=1", f"option temp={T}",
        f"noise v(fsum) vvc dec {per_decade} {lo:g} {hi:g} 1", "setplot noise1", "set filetype=ascii",
        "write bias_noise.raw", "quit", ".endc", ".end"])
    ngspice.run(deck, folder, "bias_noise")

    def group_of(name):
        found = re.search(r"\.xbias\.([^.]+)", name)
        if not found:
            return None
        if found[1] not in sections:
            raise MeasureError(f"bias noise: {name} is no device of citrell_bias")
        return sections[found[1]]

    try:
        return measure.noise_by_group(measure.read_raw(pathlib.Path(folder) / "bias_noise.raw"), group_of)
    except MeasureError as error:
        raise SimulationFailed(str(error)) from error


def pump_noise_session(c, code, trim, vcp, folder):
    """.noise of the pump's current into vcp held at VCP with UP and DN both on (the PFD's reset
    pulse), at code CODE and trim TRIM with the bias block's ibias: (frequency, S_i in A^2/Hz)."""
    vdd = c["vdd"]
    levels = {"en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels |= {f"trim{k}": (trim & 31) >> k & 1 for k in range(5)} | {f"icp{k}": (code >> k) & 1 for k in range(4)}
    lo, hi, per_decade = NOISE_GRID
    lines = [
        f"* citrell model bench: pump noise with UP and DN on ({c['name']})",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f"vdd_cp vddc 0 {vdd}",
        f"vdd_b vddb 0 {vdd}",
        "* static controls through 1 k, as from logic",
        *[f"v{n} {n}_s 0 {vdd * v}\nr{n} {n}_s {n} 1k" for n, v in levels.items()],
        "vpd pd 0 0", "vps1 ps1 0 0", f"vps0 ps0 0 {vdd}",
        "* the pump's output held by the bench; hcp reads its current as a voltage (1 V/A)",
        f"vcp vcp 0 dc {vcp:.6f}",
        "hcp nzcp 0 vcp 1",
        "xcp vddc 0 en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp",
        f"vvc vc 0 dc {vcp:.6f} ac 1",
        "xbias vddb 0 pd vc ps1 ps0 vtune nbias ibias vpreset citrell_bias",
        "cl_vtune vtune 0 100f",
        "cl_nbias nbias 0 100f",
        "cl_pre vpreset 0 30f",
        bias_nodesets(c["netlist"].read_text(), c["vdd"]),
        ".control", "set num_threads=1", f"option temp={c['temp']}",
        f"noise v(nzcp) vvc dec {per_decade} {lo:g} {hi:g}", "setplot noise1",
        "wrdata pump_noise.txt onoise_spectrum", "quit", ".endc", ".end",
    ]
    ngspice.run("\n".join(lines), folder, "pump_noise")
    f, density = ngspice.read_table(pathlib.Path(folder) / "pump_noise.txt", ["s"])["s"]
    if f.size < 2 or not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise SimulationFailed("pump noise: garbled or empty density")
    return f, density**2


def on_grid(f, fn, s, name):
    """S on the offsets F, log-log between the .noise points FN (which must span F)."""
    if fn[0] > f[0] * (1 + 1e-9) or fn[-1] < f[-1] * (1 - 1e-9) or np.any(s <= 0):
        raise SimulationFailed(f"{name}: .noise points {fn[0]:g}-{fn[-1]:g} Hz do not span {f[0]:g}-{f[-1]:g} Hz, "
                               f"or a density is not positive")
    return np.exp(np.interp(np.log(f), np.log(fn), np.log(s)))


def trim_vcs(tables, picks, codes, T):
    """{code: vc}: where each pump code is trimmed in lock. The code picked at the corner's
    temperature T at the vc where that loop locks (1.0 GHz on its band at T); a code that only
    another calibration temperature picks, at the vc where the loop calibrated there locks."""
    out = {}
    for Tc in [T] + [Tx for Tx in TEMPS if Tx != T]:
        if codes[Tc] in out:
            continue
        vc, _, side = operating(tables, picks[Tc].band, Tc, F_TARGET)
        if side:
            raise SimulationFailed(f"1.0 GHz lies {side} band {picks[Tc].band}'s table at {Tc:g} C: no vc to trim at")
        out[codes[Tc]] = vc
    return out


def pump_trims(c, vcs, folder, kit, ns):
    """pump.trim_in_lock at each code of VCS {code: vc} with vcp held at its vc, at the corner's
    temperature: {code: its result (trim, path, at_end, offsets)}."""
    from benches import pump

    out = {}
    for code, vc in sorted(vcs.items()):
        found = pump.trim_in_lock(c, folder, kit, ns, icp=code, vcp=vc, name=f"trim_{code}")
        print(f"trim path at code {code:04b}, vcp held at {vc:.4f} V (trial:order bit): "
              + " ".join(f"{t}:{b}" for t, b in found["path"]), flush=True)
        out[code] = {**found, "vc": vc}
    return out


def pump_gains(c, trims, folder, kit, ns):
    """pump.near_lock_gain at each code of TRIMS {code: trim} at its trim, at the corner's
    temperature, with its lock run's UP and DN pulse widths: {code: (dict, pulse s)}."""
    from benches import pump

    out = {}
    for code, trim in sorted(trims.items()):
        name = f"near_{code}"
        gain = pump.near_lock_gain(c, folder, kit, ns, icp=code, name=name, trim=trim)
        log = (pathlib.Path(folder) / f"{name}.log").read_text()
        values = ngspice.measures(log)
        widths = {side: [values.get(f"{side}w{j}") for j in range(pump.NEAR_CYCLES)] for side in ("up", "dn")}
        if any(w is None or not 0 < w < pump.T_REF for ws in widths.values() for w in ws):
            raise SimulationFailed(f"near-lock run at code {code}: UP and DN widths {widths} not all read")
        out[code] = (gain, max(float(np.mean(ws)) for ws in widths.values()))
    return out


# --- the model

def hold_figures(tables, picks, presets):
    """hold.hold_vc at each end on the band the band search chose there (from the counts this
    bench measured), the least and greatest vc over both ends."""
    out = []
    for end in hold.ENDS:
        try:
            out.append(hold.hold_vc(tables, chooser=lambda _count_at, end=end: picks[end], ends=(end,),
                                    vc_centre=presets[end]["centre"]))
        except hold.HoldError as error:
            raise SimulationFailed(f"hold: {error}") from error
    low = min(out, key=lambda h: h.vc_min_v)
    high = max(out, key=lambda h: h.vc_max_v)
    beyond = sorted({b for h in out for b in h.beyond})
    return low, high, beyond


def icp_at(icp, T, code, gains=None):
    """The pump's DC current (Iup + Idn) / 2 at T and CODE; with GAINS {code: (near-lock figures,
    pulse)}, times the code's gain near lock over its DC current (the loop's small-signal Icp)."""
    up, dn = icp[T][code]
    return (up + dn) / 2 * (1.0 if gains is None else gains[code][0]["ratio"])


def operating(tables, band, T, f_target):
    """vc of F_TARGET on BAND at T and the local Kvco there; a target beyond the table is
    reported (the slope is then taken at the table's end)."""
    vcs, fs = tables[T][band]
    vc, side = hold.vc_for((vcs, fs), f_target)
    at = min(max(vc, vcs[0]), vcs[-1])
    return vc, measure.slope_at(vcs, fs, at), side


def pump_codes(tables, picks, presets):
    """At each calibration temperature: the Kvco count on the band chosen there (presets as
    measured there) and the pump code of the cell's law for it (calibration.pump_range's
    default), as the logic picks it. Returns ({T: code}, {T: Kvco})."""
    codes, kvco_counts = {}, {}
    for Tc in TEMPS:
        band = picks[Tc].band
        actual = {NOMINAL["lo"]: presets[Tc]["lo"], NOMINAL["hi"]: presets[Tc]["hi"]}

        def count_at_vc(v, cycles, Tc=Tc, band=band, actual=actual):
            return measure.count(hold.f_at(tables[Tc][band], actual[v]), cycles, N_RATIO, FREF)

        k = calibration.kvco_count(count_at_vc, NOMINAL["lo"], NOMINAL["hi"])
        if k.cal_fail:
            raise SimulationFailed(f"Kvco count fails at {Tc:g} C on band {band}: counts {k.counts}")
        codes[Tc], kvco_counts[Tc] = calibration.pump_range(k.kvco_hz_per_v), k.kvco_hz_per_v
    return codes, kvco_counts


def loop_grid(tables, picks, codes, icp, gains, filters):
    """Every calibration temperature crossed with every running temperature, at 1000 and 995 MHz:
    {(Tc, Tr, f): (loop, bandwidth, peaking, vc, Kvco)} and the cases beyond a table."""
    cases, beyond = {}, []
    for Tc in TEMPS:
        band = picks[Tc].band
        for Tr in TEMPS:
            for f_op in (F_TARGET, F_SPREAD_LOW):
                vc, kv, side = operating(tables, band, Tr, f_op)
                if side:
                    beyond.append((Tc, Tr, f_op, side))
                lp = Loop(icp_at(icp, Tr, codes[Tc], gains), kv, f_op / FREF, filters[Tr][0])
                cases[(Tc, Tr, f_op)] = (lp, lp.bandwidth_hz(), lp.peaking_db(), vc, kv)
    return cases, beyond


def jitter(c, cases, isf_fig, noise_data, bias_noise, pump_noise):
    """Random jitter 1-20 MHz, spread on, at the corner's temperature calibrated there: the ring's
    device groups (ISF and .noise, cyclostationary) through E, the bias block's groups as the
    ring's frequency noise through E, the pump (UP and DN on, times the pulse's duty) through H,
    R1 and R3 through the loop, and the modulator through H/N."""
    T = c["temp"]
    if T not in TEMPS:
        raise SimulationFailed(f"corner temperature {T:g} C is not one of {TEMPS}")
    lp = cases[(T, T, F_TARGET)][0]
    phases, sw, kf, _, _ = noise_data
    f = np.logspace(4, 8, PN_POINTS)
    counts = {"pair": 6, "load": 6, "tail": 3}   # 3 stages x 2 sides; one tail a stage
    levels = {}
    for g in GROUPS:
        isf_g = isf_fig[g][0]
        l_ring = noise.source_noise(f, isf_g, isf_fig["q_max"], sw[g], kf[g], phases, counts[g])
        levels[f"ring_{g}"] = noise.ring_in_loop(lp, f, l_ring)
    fn, by_group, _ = bias_noise
    for g, s_f in sorted(by_group.items()):
        if np.all(s_f == 0):
            continue
        levels[f"bias_{g}"] = noise.frequency_in_loop(lp, f, on_grid(f, fn, s_f, f"bias noise, {g}"))
    fp, s_on, duty = pump_noise
    levels["pump"] = noise.pump_in_loop(lp, f, on_grid(f, fp, s_on * duty, "pump noise"))
    levels["r1"] = noise.resistor_in_loop(lp, f, "r1", T)
    levels["r3"] = noise.resistor_in_loop(lp, f, "r3", T)
    levels["mash"] = noise.mash_in_loop(lp, f)
    return noise.budget(f, levels), f, levels


def write_noise(folder, f, levels, total):
    """pn_sources.csv: offset_hz, each source's phase noise at the output (dBc/Hz) and the
    total, the curves that rj_ps integrates over 1-20 MHz."""
    names = list(levels)
    rows = [",".join(["offset_hz", *names, "total"])]
    for i, fi in enumerate(f):
        rows.append(",".join([f"{fi:.6e}", *(f"{levels[n][i]:.3f}" for n in names), f"{total[i]:.3f}"]))
    (pathlib.Path(folder) / "pn_sources.csv").write_text("\n".join(rows) + "\n")


def cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    start = time.time()
    cost = {}
    c = ngspice.corner()
    folder = c["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = c["netlist"].read_text()
    for cell in ("citrell_ring", "citrell_bias", "citrell_buf", "citrell_cp", "citrell_lpf", "citrell_pfd"):
        if f".subckt {cell} " not in netlist.lower():
            raise SimulationFailed(f"{cell} is not in the bench netlist {c['netlist']}")
    stage, groups, node = stage_groups(netlist)
    sections = bias_sections(netlist, (ngspice.ROOT / "cells" / "citrell_bias.spice").read_text())
    T = c["temp"]
    if T not in TEMPS:
        raise SimulationFailed(f"corner temperature {T:g} C is not one of {TEMPS}")

    # blocks: presets, pump codes at the corner's temperature, filter, tuning
    mark = cpu_s()
    presets, icp = dc_session(c, folder, {T: range(16)})
    filters = filter_session(c, folder)
    cost["dc_filter"] = cpu_s() - mark
    mark = cpu_s()
    tables, scans, picks, points, neighbours, more_runs = tuning(c, presets, folder)
    cost["tuning"] = cpu_s() - mark
    write_tables(folder, points, neighbours, scans, presets)
    low, high, beyond = hold_figures(tables, picks, presets)

    # the law's codes, each trimmed in lock where its loop locks; their DC currents at the
    # trimmed code at every running temperature and gain near lock
    from benches import pump
    codes, kvco_counts = pump_codes(tables, picks, presets)
    mark = cpu_s()
    kit = ngspice.kit_cells(pump.KIT, folder)
    ns = pump.nodeset(netlist)
    trims = pump_trims(c, trim_vcs(tables, picks, codes, T), folder, kit, ns)
    cost["trim"] = cpu_s() - mark
    mark = cpu_s()
    trim_of = {code: found["trim"] for code, found in trims.items()}
    _, icp_run = dc_session(c, folder, {Tr: sorted(trim_of) for Tr in TEMPS}, presets=False, name="dc_codes",
                            trims=trim_of)
    gains = pump_gains(c, trim_of, folder, kit, ns)
    cost["pump"] = cpu_s() - mark

    # the loop at every calibration and running temperature, both spread ends
    cases, loop_beyond = loop_grid(tables, picks, codes, icp_run, gains, filters)
    (bw_lo_key, bw_lo), (bw_hi_key, bw_hi) = measure.bandwidth_ends({k: v[1] for k, v in cases.items()})
    pk_key, pk = measure.worst_peaking({k: v[2] for k, v in cases.items()})
    spreads = {k: spread.spread_peak_pct(v[0]) for k, v in cases.items() if k[2] == F_TARGET}
    sp_key = max(spreads, key=lambda k: abs(spreads[k] - 0.5))

    # ISF and device noise on the band chosen at the corner's temperature, at 1.0 GHz
    band = picks[T].band
    vc_op, kv_op, side = operating(tables, band, T, F_TARGET)
    if side:
        raise SimulationFailed(f"1.0 GHz lies {side} band {band}'s table at {T:g} C: no ISF operating point")
    f_op = float(np.interp(vc_op, *tables[T][band]))
    mark = cpu_s()
    isf = isf_session(c, band, vc_op, f_op, groups, node, folder)
    isf_fig = isf_figures(isf)
    cost["isf"] = cpu_s() - mark
    mark = cpu_s()
    noise_data = noise_session(c, isf, groups, node, folder)
    cost["device_noise"] = cpu_s() - mark

    # the bias block's noise through the ring's sensitivities, and the pump's
    mark = cpu_s()
    levels_op = bias_levels(isf)
    sens, f_sens = sens_session(c, band, levels_op, folder)
    cost["sensitivity"] = cpu_s() - mark
    mark = cpu_s()
    bias_noise = bias_noise_session(c, band, vc_op, sens, sections, folder)
    code = codes[T]
    fp, s_on = pump_noise_session(c, code, trim_of[code], vc_op, folder)
    pulse = gains[code][1]
    duty = pulse / (1 / FREF)
    cost["bias_pump_noise"] = cpu_s() - mark
    rj, f_pn, levels = jitter(c, cases, isf_fig, noise_data, bias_noise, (fp, s_on, duty))
    write_noise(folder, f_pn, levels, rj.l_total)

    bias_sources = {name for name in levels if name.startswith("bias_")}
    wide, wide_bias, wide_rest = noise.split(f_pn, levels, bias_sources, WIDE[0], WIDE[1])
    _, rj_bias, rj_rest = noise.split(f_pn, levels, bias_sources)
    wide_by_source = noise.budget(f_pn, levels, WIDE[0], WIDE[1]).rj_by_source

    kv_cold = operating(tables, picks[-40.0].band, -40.0, F_TARGET)[1]
    kv_hot = operating(tables, picks[125.0].band, 125.0, F_TARGET)[1]

    # figures that rows read: bw_khz twice, its lowest and its highest case
    out = [
        ("hold_vc_min_v", low.vc_min_v),
        ("hold_vc_max_v", high.vc_max_v),
        ("spread_peak_pct", spreads[sp_key]),
        ("bw_khz", bw_lo / 1e3),
        ("bw_khz", bw_hi / 1e3),
        ("peaking_db", pk),
        ("rj_ps", rj.rj_ps),
        ("rj_wide_ps", wide),
        ("isf_rms_pair", isf_fig["pair"][0].gamma_rms),
        ("isf_rms_load", isf_fig["load"][0].gamma_rms),
        ("isf_rms_tail", isf_fig["tail"][0].gamma_rms),
        ("kvco_cold_mhz_per_v", kv_cold / 1e6),
        ("kvco_hot_mhz_per_v", kv_hot / 1e6),
    ]
    for name, value in out:
        if not math.isfinite(value):
            raise SimulationFailed(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
    print(f"rj_wide_bias_ps = {wide_bias:.3f}")
    print(f"rj_wide_rest_ps = {wide_rest:.3f}")
    print(f"rj_bias_ps = {rj_bias:.3f}")
    print(f"rj_rest_ps = {rj_rest:.3f}")
    for at, label in ((1e4, "10khz"), (3e4, "30khz"), (1e5, "100khz"), (1e6, "1mhz")):
        print(f"pn_{label}_dbc = {float(np.interp(math.log(at), np.log(f_pn), rj.l_total)):.2f}")
    print("rj_ps is an estimate (the model's phase noise from the ISF and .noise of the blocks; "
          "ngspice has no periodic noise analysis), judged at tt; rj_wide_ps the same over 10 kHz-20 MHz")

    # supporting figures
    print(f"bw_min_khz = {bw_lo / 1e3:.2f}")
    print(f"bw_min_cal_c = {bw_lo_key[0]:g}")
    print(f"bw_min_run_c = {bw_lo_key[1]:g}")
    print(f"bw_min_f_mhz = {bw_lo_key[2] / 1e6:g}")
    print(f"bw_max_khz = {bw_hi / 1e3:.2f}")
    print(f"bw_max_cal_c = {bw_hi_key[0]:g}")
    print(f"bw_max_run_c = {bw_hi_key[1]:g}")
    print(f"bw_max_f_mhz = {bw_hi_key[2] / 1e6:g}")
    print(f"peaking_worst_cal_c = {pk_key[0]:g}")
    print(f"peaking_worst_run_c = {pk_key[1]:g}")
    print(f"phase_margin_min_deg = {min(v[0].phase_margin_deg() for v in cases.values()):.2f}")
    for Tx in TEMPS:
        print(f"band_{tag(Tx)} = {picks[Tx].band}")
        print(f"icp_code_{tag(Tx)} = {codes[Tx]}")
        print(f"kvco_count_{tag(Tx)}_mhz_per_v = {kvco_counts[Tx] / 1e6:.3f}")
        print(f"trim_code_{tag(Tx)} = {trim_of[codes[Tx]]}")
        print(f"icp_dc_{tag(Tx)}_ua = {icp_at(icp_run, Tx, codes[Tx]) * 1e6:.4f}")
        print(f"gain_law_ratio_{tag(Tx)} = {icp_at(icp_run, Tx, codes[Tx], gains) * kvco_counts[Tx] / calibration.GAIN_TARGET:.4f}")
        for key in ("lo", "centre", "hi"):
            print(f"preset_{key}_{tag(Tx)}_v = {presets[Tx][key]:.4f}")
        r1, c1, c2, r3, c3 = (getattr(filters[Tx][0], a) for a in ("r1", "c1", "c2", "r3", "c3"))
        print(f"filter_{tag(Tx)}_r1_kohm = {r1 / 1e3:.3f}")
        print(f"filter_{tag(Tx)}_c1_pf = {c1 * 1e12:.2f}")
        print(f"filter_{tag(Tx)}_c2_pf = {c2 * 1e12:.3f}")
        print(f"filter_{tag(Tx)}_r3_kohm = {r3 / 1e3:.3f}")
        print(f"filter_{tag(Tx)}_c3_pf = {c3 * 1e12:.3f}")
        print(f"filter_{tag(Tx)}_fit_pct = {100 * filters[Tx][1]:.3f}")
    law_err, ibias = measure.law_error({cd: icp_at(icp, T, cd) for cd in range(16)}, calibration.pump_law)
    print(f"icp_law_err_{tag(T)}_pct = {100 * law_err:.3f}")
    print(f"icp_scale_{tag(T)} = {ibias:.4f}")
    mism = max(abs(icp[T][cd][0] / icp[T][cd][1] - 1) for cd in range(16))
    print(f"icp_mismatch_{tag(T)}_pct = {100 * mism:.3f}")
    print(f"icp_gain_ratio = {gains[code][0]['ratio']:.4f}")
    print(f"trim_code = {trim_of[code]}")
    print(f"icp_near_lock_ua = {gains[code][0]['gain_a'] * 1e6:.4f}")
    for cd, found in sorted(trims.items()):
        print(f"trim_code{cd} = {found['trim']}")
        print(f"trim_vc_code{cd}_v = {found['vc']:.4f}")
        print(f"trim_at_end_code{cd} = {found['at_end']}")
        print(f"trim_lock_point_code{cd}_ps = {found['lock_point_ps']:.2f}")
        print(f"trim_lock_point_refi_code{cd}_ps = {found['lock_point_refi_ps']:.2f}")
        print(f"trim_delay_code{cd}_ps = {found['delay_trimmed_ps']:.2f}")
        print(f"trim_q_untrimmed_code{cd}_fc = {found['q_untrimmed_fc']:.4f}")
    for cd, (g, width) in sorted(gains.items()):
        print(f"icp_trim0_dc_code{cd}_ua = {icp_at(icp, T, cd) * 1e6:.4f}")
        print(f"icp_gain_code{cd}_ua = {g['gain_a'] * 1e6:.4f}")
        print(f"icp_gain_ratio_code{cd} = {g['ratio']:.4f}")
        print(f"pfd_pulse_code{cd}_ps = {width * 1e12:.1f}")
    print(f"loop_cases_beyond_table = {len(loop_beyond)}")
    print(f"hold_cases_beyond_table = {len(beyond)}")
    print(f"hold_min_band = {low.at_min[0]}")
    print(f"hold_min_temp_c = {low.at_min[1]:g}")
    print(f"hold_max_band = {high.at_max[0]}")
    print(f"hold_max_temp_c = {high.at_max[1]:g}")
    d = tables[-40.0].get(picks[27.0].band), tables[125.0].get(picks[27.0].band)
    f_cold = float(np.interp(presets[27.0]["centre"], *d[0]))
    f_hot = float(np.interp(presets[27.0]["centre"], *d[1]))
    print(f"drift_pct = {100 * (f_cold - f_hot) / F_TARGET:.3f}")
    print(f"isf_q_max_fc = {isf_fig['q_max'] * 1e15:.2f}")
    print(f"isf_c_node_ff = {isf['c_node'] * 1e15:.2f}")
    print(f"isf_swing_v = {isf['swing']:.4f}")
    # the published ring's q_max is C_out times its output's swing, the output marked across the
    # pair (+ Vout -): on that normalisation each Gamma grows by the differential over the
    # single-ended swing
    norm = isf["swing_diff"] / isf["swing"]
    print(f"isf_swing_diff_v = {isf['swing_diff']:.4f}")
    print(f"isf_norm_ratio = {norm:.4f}")
    for g in GROUPS:
        print(f"isf_rms_{g}_published_norm = {isf_fig[g][0].gamma_rms * norm:.4f}")
    for g in GROUPS:
        print(f"isf_dc_{g} = {isf_fig[g][0].gamma_dc:.4f}")
        print(f"isf_linear_miss_{g}_pct = {100 * isf_fig[g][1]:.2f}")
    print(f"ring_vtune_v = {levels_op[0]:.4f}")
    print(f"ring_nbias_v = {levels_op[1]:.4f}")
    print(f"ring_f_held_mhz = {f_sens / 1e6:.3f}")
    for name, (slope, miss) in sens.items():
        print(f"ring_k_{name}_mhz_per_v = {slope / 1e6:.2f}")
        print(f"ring_k_{name}_linear_miss_pct = {100 * miss:.2f}")
    fn, by_group, outside = bias_noise
    s_total = sum(by_group.values())
    for at, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        i = int(np.argmin(np.abs(np.log(fn / at))))
        print(f"bias_sf_{label}_hz_per_rthz = {math.sqrt(s_total[i]):.2f}")
    i = int(np.argmin(np.abs(np.log(fn / 1e6))))
    print(f"bias_noise_outside_pct = {100 * outside[i] / (outside[i] + s_total[i]):.4f}")
    print(f"pump_noise_on_1mhz_pa_per_rthz = {math.sqrt(float(np.interp(1e6, fp, s_on))) * 1e12:.3f}")
    print(f"pump_noise_duty = {duty:.5f}")
    for name, ps in rj.rj_by_source.items():
        print(f"rj_{name}_ps = {ps:.3f}")
        print(f"rj_share_{name}_pct = {100 * rj.shares[name]:.2f}")
        print(f"rj_wide_{name}_ps = {wide_by_source[name]:.3f}")
    print(f"noise_fit_worst_pct = {100 * noise_data[3]:.2f}")
    if noise_data[4]:
        print(f"res_noise_sim_ratio = {float(np.median(noise_data[4])):.4f}")
    print(f"tune_more_runs = {more_runs}")
    for Tx in TEMPS:
        print(f"tune_points_{tag(Tx)} = {sum(len(v) for v in points[Tx].values())}")
    print(f"isf_band = {band}")
    print(f"isf_vc_v = {vc_op:.4f}")
    for name, used in cost.items():
        print(f"cpu_{name}_s = {used:.1f}")
    print(f"bench_cpu_s = {cpu_s():.1f}")
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(2)
