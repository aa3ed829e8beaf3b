"""Ring bench: every band of citrell_ring at the control-voltage ends, driven by citrell_bias
and loaded by three citrell_buf (divider, clock output, dummy), as in the product.

Session 1 runs all 64 bands at vc = 0.3 V and 1.5 V in one ngspice session (alter on the band
and vc sources), 50 steps a cycle of the band below at the same vc, with margin. Session 2 runs
the three bands nearest 1.0 GHz by those ends at vc = 0.9 V (power, swing) and takes the
nearest; session 2b runs it at 0.8 and 1.0 V (local Kvco), and once more at 0.9 V with 20 fF on
every output (node charge). Session 3 powers the ring up from zero at -40, 27 and 125 C, one
transient a temperature: that band at 0.9 V (start-up, drift); at -40 and 125 C, vc stepped over
0.3-1.5 V inside the same run (the shifter's slope, and Kvco from 0.8 and 1.0 V, each read after
a 150 ns hold); then bands 0 and 63 at 0.9 V (their drift). Session 4 runs bands 0 and 63 at 0.9
V and reads the least V_DS - V_DSsat of stage 2's pair and tail devices over the cycle.
Frequency comes from interpolated zero crossings of the differential stage-2 output (the clock
buffer's input). Figures are schematic figures at the corner signoff hands over.

Operating points are checked (key nodes within the rails at t = 0: an op outside them fails the
bench); the temperature runs start from zero supply (the start silicon has).

Prints fmin_mhz, fmax_mhz, overlap_min_pct, band_1ghz, kvco_mhz_per_v, drift_pct (the largest
minus the smallest frequency over -40, 27 and 125 C, % of the band of 1 GHz at 0.9 V),
drift_b0_pct, drift_b63_pct, swing_min_v, kvco_cold_hot_ratio (with the vc points and holds it
used), shifter_slope_dev_pct, sat_margin_min_mv, qmax_pc, ring_power_mw and the supporting
figures; writes $SIGNOFF_DIR/tuning.csv (band, vc_v, f_mhz). Exits non-zero if any simulation or
measure fails, if the ring fails to start from zero supply at any of the three temperatures, or
if any band's f(1.5 V) <= f(0.3 V) (review R1: the tuning sign).
"""
import csv
import math
import os
import re
import sys
import time
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model.ngspice import SimulationFailed, corner, run  # noqa: E402

BANDS = range(64)
VC_ENDS = (0.3, 1.5)
VC_LOCAL = (0.8, 0.9, 1.0)
TEMPS = (-40.0, 27.0, 125.0)
TARGET_MHZ = 1000.0
# Transients. The band ends: 3 periods after 2.5 ns of start-up; each run's length is set from
# a frequency already measured below it (at 0.3 V the band under it; at 1.5 V the faster of the
# same band at 0.3 V and the band under it at 1.5 V), so the window always holds the periods, and
# its step from the band under it at the same vc (STEPS_A_CYCLE). The chosen band (Kvco, power, node charge): 10 periods, 12 ps steps.
ENDS = dict(step="tstep", stop="tstop", settle="2.5n", periods=3)
ENDS_WINDOW = 4.4  # periods of the slowest guess after the settle: the first rise and 3 more
PROBE_F = 20e-15  # added on every output for the node charge
LOCAL = dict(step="12p", stop="18n", settle="3n", periods=10)
F_FLOOR_GHZ = 0.4  # the first run's window: 2.5 ns + ENDS_WINDOW periods at 400 MHz
AGREE = 0.01  # the clock buffer's output must give the same frequency (one oscillation mode)
# Power-up runs (drift, start-up): every supply, the enable, the band bits and vc ramp from 0 V
# in RAMP; kicks of the start-up source at 30 and 60 ns stand in for noise (a simulated ring is
# exactly balanced); two windows of POWERUP periods after POWERUP_T0 must agree within SETTLED
# (the bias alone settles within 1 mV of every node by 300 ns at tt -40 C, ss_hot and ff_cold;
# the PTAT core is the slowest).
RAMP = "10n"
POWERUP_T0 = 300e-9
POWERUP = 8
SETTLED = 0.001


def sources(vdd, powerup=None):
    """Supplies, enable, vc and band sources: constant (altered later), or, for POWERUP = (band,
    vc), ramps from 0 V in RAMP to their values."""
    if powerup is None:
        level = dict(vdd="{vdd}", vc="0.9", **{f"b{k}": "0" for k in range(6)})
    else:
        band, vc = powerup
        level = dict(vdd=f"{vdd}", vc=f"{vc}", **{f"b{k}": f"{vdd if (band >> k) & 1 else 0}" for k in range(6)})
        level = {key: f"pwl(0 0 {RAMP} {value})" for key, value in level.items()}
    return "\n".join([
        "* supplies, each measured apart (ring, bias, buffers)",
        f"vring vdd_r 0 {level['vdd']}",
        f"vbias vdd_b 0 {level['vdd']}",
        f"vbuf vdd_f 0 {level['vdd']}",
        "* controls through 1 k, as from logic; vc through 1 k from the filter side",
        f"ven en_s 0 {level['vdd']}",
        "ren en_s en 1k",
        "vpd pd 0 0",
        f"vvc vc_s 0 {level['vc']}",
        "rvc vc_s vc 1k",
        "vps1 ps1 0 0",
        "vps0 ps0 0 0",
    ] + [f"vb{k} b{k}s 0 {level[f'b{k}']}" for k in range(5, -1, -1)])


def deck(body, powerup=None):
    """The bench netlist around the cells, with a .control BODY; POWERUP = (band, vc) ramps the
    sources from zero for a transient started with uic (no operating point)."""
    c = corner()
    kick = "pulse(0 300u 0.1n 20p 20p 0.3n 1)" if powerup is None else "pulse(0 300u 30n 20p 20p 0.3n 30n 2)"
    first = guesses(c["vdd"]) if powerup is None else "* no first guesses: the run starts from zero (uic)"
    keep = saved()
    return f"""* citrell ring bench: ring + bias + three buffers ({c['name']})
.include {c['header']}
.include {c['netlist']}
{sources(c['vdd'], powerup)}
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
xbias vdd_b 0 pd vc ps1 ps0 vtune nbias ibias vpreset citrell_bias
* the pump's input diode takes ibias; the filter's preset gate loads vpreset
xpump ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpre vpreset 0 1p
xring vdd_r 0 en vtune nbias b5 b4 b3 b2 b1 b0 o1p o1n o2p o2n o3p o3n citrell_ring
xbuf1 vdd_f 0 o1p o1n div_clk citrell_buf
xbuf2 vdd_f 0 o2p o2n clk_out citrell_buf
xbuf3 vdd_f 0 o3p o3n dummy citrell_buf
* next stages: the divider's TSPC clock, the clock output's route, the dummy's stub
cdiv div_clk 0 10f
cout clk_out 0 20f
cdum dummy 0 5f
* probes for the node charge: 1 aF here, PROBE_F in one run (alter)
cq1 o1p 0 1e-18
cq2 o1n 0 1e-18
cq3 o2p 0 1e-18
cq4 o2n 0 1e-18
cq5 o3p 0 1e-18
cq6 o3n 0 1e-18
* start-up kick from outside: 300 uA for 0.3 ns pulled from o1p (~0.3 V). Holding o1p/o1n
* apart by .ic instead let the operating point land on a false solution (ff_cold, band 18).
ikick o1p 0 {kick}
{first}
{keep}
.control
set num_threads=1
option method=trap
{body}
.endc
.end
"""


def saved():
    """The .save line: the vectors that the measures read."""
    vectors = [f"v({node})" for node in OP_NODES + ["clk_out", "ibias"] if node not in ("vtune", "nbias")]
    vectors += ["v(vtune)", "v(nbias)", "i(vring)", "i(vbias)", "i(vbuf)"]
    return ".save " + " ".join(vectors)


def guesses(vdd):
    """First guesses for the operating point. A power-up deck has none: it starts from zero (a
    nodeset there gave a start inconsistent with zero supply and a time step too small at
    ff, -40 C)."""
    return f"""* first guesses for the operating point (typical values): the kit's xhigh_po expression
* overflows on wild Newton trials, and ngspice reports that as an error; with the reference
* divider's sw and r off their guesses and no guess for the fast-start latch, each operating
* point took about 2,600 iterations of gmin stepping (44 with these; ring_ends deck, tt)
.nodeset v(o2p)={vdd - 0.3:.3f} v(o2n)={vdd - 0.3:.3f} v(o3p)={vdd - 0.3:.3f} v(o3n)={vdd - 0.3:.3f}
.nodeset v(xbias.pg)=0.43 v(xbias.nd)=0.79 v(nbias)=0.9 v(ibias)=0.79 v(xbias.rb)={vdd / 2:.3f}
.nodeset v(vtune)=0.78 v(xbias.x)={0.842 * vdd:.3f} v(xbias.r)={0.842 * vdd:.3f} v(xbias.rtap)={0.842 * vdd:.3f}
.nodeset v(xbias.sv)=0.28 v(xbias.at)=0.18 v(xbias.q)={0.458 * vdd:.3f} v(xbias.sw)={0.458 * vdd:.3f}
.nodeset v(xbias.a1)=0.64 v(xbias.o1)={vdd - 0.68:.3f} v(xbias.o2)={vdd - 0.75:.3f} v(xbias.ot)=0.74
.nodeset v(xbias.top)={vdd:.3f} v(xbias.tm)={vdd:.3f} v(xbias.tc)={vdd:.3f} v(xbias.fast)=0 v(xbias.fastb)={vdd:.3f}
.nodeset v(xbias.y)=0.85 v(xbias.yf)=0.85 v(xbias.ndq)=0.79 v(xbias.qt)=0.63 v(xbias.qp)=0.77
{ring_nodesets(vdd)}"""


def ring_nodesets(vdd):
    """First guesses inside the ring: segment nodes near vdd, tail nodes low."""
    lines = []
    for stage in (1, 2, 3):
        here = f"xring.xs{stage}"
        nodes = [f"v({here}.cs)=0.7", f"v({here}.t)=0.3"]
        for k in range(6):
            nodes += [f"v({here}.t{k})=0.3"]
            nodes += [f"v({here}.s{side}{k})={vdd - 0.05:.3f}" for side in "pn"]
        lines += [".nodeset " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6)]
    return "\n".join(lines)


def name(band, vc, temp=None):
    tag = f"f_b{band}_v{round(vc * 100)}"
    return tag if temp is None else f"{tag}_t{'m' if temp < 0 else ''}{abs(round(temp))}"


def measure(label, run, power=False):
    """Control lines: one transient; the frequency as LABEL (MHz) from the ring's differential
    stage-2 output, and as LABEL_buf from the clock buffer's output; optionally the powers."""
    step, stop, settle, periods = run["step"], run["stop"], run["settle"], run["periods"]
    lines = [
        f"tran {'$&tstep' if step == 'tstep' else step} {'$&tstop' if stop == 'tstop' else stop}",
        *op_range(label),
        "let d = v(o2p) - v(o2n)",
        f"meas tran ta when d=0 rise=1 td={settle}",
        f"meas tran tb when d=0 rise={1 + periods} td={settle}",
        f"let {label} = {periods}/(tb - ta)/1e6",
        f"meas tran ca when v(clk_out)={corner()['vdd'] / 2} rise=1 td={settle}",
        f"meas tran cb when v(clk_out)={corner()['vdd'] / 2} rise={1 + periods} td={settle}",
        f"let {label}_buf = {periods}/(cb - ca)/1e6",
        f"print {label} {label}_buf",
    ]
    if power:
        lines += [
            f"meas tran ir avg i(vring) from={settle} to={stop}",
            f"meas tran ib avg i(vbias) from={settle} to={stop}",
            f"meas tran if avg i(vbuf) from={settle} to={stop}",
            f"meas tran vtune_v avg v(vtune) from={settle} to={stop}",
            "let ring_power_mw = -ir*vdd*1e3",
            "let bias_power_mw = -ib*vdd*1e3",
            "let buf_power_mw = -if*vdd*1e3",
            "let nbias_v = v(nbias)[0]",
            "let ibias_v = v(ibias)[0]",
            "print ring_power_mw bias_power_mw buf_power_mw nbias_v ibias_v",
        ]
    return lines


# Nodes that a false operating point throws outside the rails (seen: stage 3's outputs and load
# units, the replica's r and x); a powered circuit keeps every node within them.
OP_NODES = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "vtune", "nbias", "xbias.r", "xbias.x",
            "xbias.rb", "xbias.pg", "xbias.sv"] + [
    f"xring.xs{k}.{n}" for k in (1, 2, 3) for n in ("cs", "sp0", "sn0", "sp5", "sn5")]
OP_MARGIN = 0.3  # V beyond either rail


def op_range(label):
    """Control lines: LABEL_oplo and LABEL_ophi, the least and greatest of OP_NODES at t = 0."""
    lines = [f"let oplo = v({OP_NODES[0]})[0]", "let ophi = oplo"]
    for node in OP_NODES[1:]:
        lines += [f"let opv = v({node})[0]",
                  "let oplo = (oplo + opv - abs(oplo - opv))/2",
                  "let ophi = (ophi + opv + abs(ophi - opv))/2"]
    return lines + [f"let {label}_oplo = oplo", f"let {label}_ophi = ophi", f"print {label}_oplo {label}_ophi"]


def op_sane(values, labels, vdd):
    """Every run's operating point within the rails (OP_MARGIN); else the bench fails."""
    for label in labels:
        lo, hi = values.get(label + "_oplo"), values.get(label + "_ophi")
        if lo is None or hi is None:
            raise SimulationFailed(f"{label}: no operating-point range")
        if not (math.isfinite(lo) and math.isfinite(hi)) or lo < -OP_MARGIN or hi > vdd + OP_MARGIN:
            raise SimulationFailed(f"{label}: false operating point, a node at {lo:.2f} or {hi:.2f} V (rails 0 and {vdd} V)")


def set_band(band):
    return [f"alter vb{k} dc={corner()['vdd'] if (band >> k) & 1 else 0}" for k in range(6)]


def window(f_ghz_vector):
    """Control line: tstop for ENDS_WINDOW periods, after the settling time, of the frequency
    (GHz) held in F_GHZ_VECTOR."""
    return f"let tstop = {ENDS['settle'][:-1]}e-9 + {ENDS_WINDOW}/({f_ghz_vector}*1e9)"


F_FIRST_GHZ = 1.2  # the step of the first run: band 0 runs below this at every corner
# The next band runs at most this much faster than the last one at the same vc (1.046-1.053
# over the three corners), so a run takes 51-53 steps a cycle.
STEP_AHEAD = 1.07
STEPS_A_CYCLE = 50


def step_line(f_ghz_vector):
    """Control line: tstep for STEPS_A_CYCLE steps a cycle at the frequency (GHz) in F_GHZ_VECTOR."""
    return f"let tstep = 1/({f_ghz_vector}*1e9*{STEPS_A_CYCLE})"


def session_ends(folder):
    # every vector carried from one band's run to the next is made here, in the constants
    # plot: one made by let after a tran lives in that tran's plot and is gone at the next
    body = ["let vdd = " + str(corner()["vdd"]), f"let flow = {F_FLOOR_GHZ}", f"let fhigh = {F_FLOOR_GHZ}",
            "let fbelow = 0"]
    body += [f"let fstep{round(vc * 10)} = {F_FIRST_GHZ}" for vc in VC_ENDS]
    expect = []
    for band in BANDS:
        body += set_band(band)
        for vc in VC_ENDS:
            body.append(f"alter vvc dc={vc}")
            body.append(window("flow" if vc == VC_ENDS[0] else "fhigh"))
            body.append(step_line(f"fstep{round(vc * 10)}"))
            body += measure(name(band, vc), ENDS)
            expect += [name(band, vc), name(band, vc) + "_buf"]
            body.append(f"let fstep{round(vc * 10)} = {name(band, vc)}/1000*{STEP_AHEAD}")
            if vc == VC_ENDS[0]:
                body.append(f"let flow = {name(band, vc)}/1000")
                # at 1.5 V the band runs faster than itself at 0.3 V and than the band under it
                # at 1.5 V: its window holds the periods of the faster of the two
                body.append("let fhigh = (flow + fbelow + abs(flow - fbelow))/2")
            else:
                body.append(f"let fbelow = {name(band, vc)}/1000")
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_ends", expect=expect)
    op_sane(values, [label for label in expect if not label.endswith("_buf")], corner()["vdd"])
    one_mode(values, expect)
    return {(band, vc): values[name(band, vc)] for band in BANDS for vc in VC_ENDS}


POWER_KEYS = ("ring_power_mw", "bias_power_mw", "buf_power_mw", "vtune_v", "nbias_v", "ibias_v")


def session_local(folder, bands):
    """Each candidate band at 0.9 V, with its powers and swing."""
    body = ["let vdd = " + str(corner()["vdd"]), "alter vvc dc=0.9"]
    expect = []
    for band in bands:
        label = name(band, 0.9)
        body += set_band(band)
        body += measure(label, LOCAL, power=True)
        body += [f"meas tran swhi max v(o2p) from={LOCAL['settle']} to={LOCAL['stop']}",
                 f"meas tran swlo min v(o2p) from={LOCAL['settle']} to={LOCAL['stop']}",
                 f"let {label}_sw = swhi - swlo"]
        body += [f"let {label}_{key} = {key}" for key in POWER_KEYS]
        body.append("print " + " ".join([f"{label}_sw"] + [f"{label}_{key}" for key in POWER_KEYS]))
        expect += [label, label + "_buf", label + "_sw"] + [f"{label}_{key}" for key in POWER_KEYS]
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_local", expect=expect)
    op_sane(values, [name(band, 0.9) for band in bands], corner()["vdd"])
    one_mode(values, [label for label in expect if label.endswith("_buf")])
    return values


def session_chosen(folder, band, local):
    """The chosen band at the other points of VC_LOCAL, and at 0.9 V with PROBE_F on every output
    (node charge); LOCAL holds its 0.9 V run from session_local, which the same deck and run
    would repeat. Returns its figures under their plain names."""
    body = ["let vdd = " + str(corner()["vdd"])] + set_band(band)
    expect = []
    for vc in VC_LOCAL:
        if vc != 0.9:
            body.append(f"alter vvc dc={vc}")
            body += measure(name(band, vc), LOCAL)
            expect += [name(band, vc), name(band, vc) + "_buf"]
    body.append("alter vvc dc=0.9")
    body += [f"alter cq{k} {PROBE_F}" for k in range(1, 7)]
    body += measure(name(band, 0.9) + "_c", LOCAL)
    expect += [name(band, 0.9) + "_c"]
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_chosen", expect=expect)
    op_sane(values, [label for label in expect if not label.endswith("_buf")], corner()["vdd"])
    one_mode(values, expect)
    label = name(band, 0.9)
    values.update({key: local[key] for key in (label, label + "_buf", label + "_sw")})
    values.update({key: local[f"{label}_{key}"] for key in POWER_KEYS})
    return values


# One power-up a temperature: the chosen band at vc 0.9 V (two windows: settled, then the drift
# figure), then at the ends of the range vc stepped over 0.3-1.5 V (the shifter's slope, Kvco at
# 0.8 / 1.0 V), then bands 0 and 63 at 0.9 V (their drift). Each step holds before a window of
# POWERUP periods: KVCO_HOLD at the Kvco points, STEP_HOLD elsewhere.
SWEEP_TEMPS = (-40.0, 125.0)
SWEEP_VC = (0.3, 0.6, 0.8, 1.0, 1.2, 1.5)
KVCO_VC = (0.8, 1.0)
STEP_HOLD = 50e-9
EDGE = 1e-9
# 50 ns after a 0.2 V step the replica loop still moves the ring: with 300 um pairs the Kvco
# ratio at tt read 0.912 there and 0.928 after 150 ns.
KVCO_HOLD = 150e-9
TEMP_STEP = "20p"
SLOW = 0.7  # a window holds POWERUP + 1 periods of a ring at this share of the guess
SLOW_BAND0 = 0.4


def temp_plan(band, f_guess_mhz, sweep=True):
    """The power-up run's steps: [(label tag, band, vc, start of its window, hold before it)],
    and its stop time; SWEEP adds the vc steps. Windows are sized for a ring at SLOW of
    F_GUESS_MHZ (band 0 at SLOW_BAND0)."""
    period = 1 / (SLOW * f_guess_mhz * 1e6)
    steps, t = [], POWERUP_T0

    def step(tag, step_band, vc, hold, slow=SLOW):
        nonlocal t
        t += EDGE + hold if hold else 0.0
        steps.append((tag, step_band, vc, t, hold))
        t += (POWERUP + 1) * period * SLOW / slow

    step("a", band, 0.9, 0.0)
    step("m", band, 0.9, 0.0)
    if sweep:
        for vc in SWEEP_VC:
            step(f"v{round(vc * 100)}", band, vc, KVCO_HOLD if vc in KVCO_VC else STEP_HOLD)
    step("b0", 0, 0.9, STEP_HOLD, SLOW_BAND0)
    step("b63", 63, 0.9, STEP_HOLD)
    return steps, t


def pwl_sources(steps, vdd):
    """PWL texts for vc and the six band bits following STEPS: each value reached its step's hold
    before its window, by an edge of EDGE after the previous window (the first from the ramp)."""
    def pwl(values):
        points = [(0.0, 0.0), (float(RAMP[:-1]) * 1e-9, values[0])]
        for (_, _, _, t, hold), value, previous in zip(steps[1:], values[1:], values[:-1]):
            if value != previous:
                points += [(t - hold - EDGE, previous), (t - hold, value)]
        # times to 0.1 ps, where four digits moved an edge by up to 0.5 ns
        return "pwl(" + " ".join(f"{time * 1e12:.1f}p {value:.4g}" for time, value in points) + ")"
    vc = pwl([vc for _, _, vc, _, _ in steps])
    bits = {k: pwl([vdd if (b >> k) & 1 else 0.0 for _, b, _, _, _ in steps]) for k in range(6)}
    return vc, bits


def measure_windows(label, steps):
    """Control lines: the frequency (MHz) of each step's window of POWERUP periods as LABEL_TAG,
    the clock buffer's over the first settled window as LABEL_buf, and the single-ended swing of
    o2p over that window as LABEL_sw."""
    level = corner()["vdd"] / 2
    lines = ["let d = v(o2p) - v(o2n)"]
    for tag, _, _, t, _ in steps:
        lines += [f"meas tran ta_{tag} when d=0 rise=1 td={t:.5g}",
                  f"meas tran tb_{tag} when d=0 rise={1 + POWERUP} td={t:.5g}",
                  f"let {label}_{tag} = {POWERUP}/(tb_{tag} - ta_{tag})/1e6"]
    lines += [f"meas tran ca when v(clk_out)={level} rise=1 td=tb_a",
              f"meas tran cb when v(clk_out)={level} rise={1 + POWERUP} td=tb_a",
              f"let {label}_buf = {POWERUP}/(cb - ca)/1e6",
              f"meas tran swhi max v(o2p) from=ta_m to=tb_m",
              f"meas tran swlo min v(o2p) from=ta_m to=tb_m",
              f"let {label}_sw = swhi - swlo",
              "print " + " ".join(f"{label}_{tag}" for tag, *_ in steps) + f" {label}_buf {label}_sw"]
    return lines


def settled(values, labels):
    """Each power-up run's two windows must agree within SETTLED: a ring still starting, or a
    bias still moving, fails rather than gives a figure."""
    for label in labels:
        first, last = values.get(label + "_a"), values.get(label + "_m")
        if first is None or last is None:
            raise SimulationFailed(f"{label}: no frequency after power-up")
        if not (math.isfinite(first) and math.isfinite(last)) or not last > 0 or abs(first - last) > SETTLED * last:
            raise SimulationFailed(f"{label}: not settled after power-up ({first:.2f} then {last:.2f} MHz)")


def session_temp(folder, band, f_guess_mhz):
    """Each temperature: one power-up from zero (the start-up proof), then the steps of
    temp_plan, with the vc sweep at SWEEP_TEMPS. Returns {temp: {tag: MHz, 'sw': V}}."""
    vdd = corner()["vdd"]
    result = {}
    for temp in TEMPS:
        steps, stop = temp_plan(band, f_guess_mhz, sweep=temp in SWEEP_TEMPS)
        vc_pwl, bit_pwl = pwl_sources(steps, vdd)
        label = name(band, 0.9, temp)
        body = ["let vdd = " + str(vdd), f"option temp={temp}", f"tran {TEMP_STEP} {stop:.5g} uic"]
        body += measure_windows(label, steps) + ["quit"]
        text = deck("\n".join(body), powerup=(band, 0.9))
        text = re.sub(r"(?m)^vvc vc_s 0 .*$", f"vvc vc_s 0 {vc_pwl}", text)
        for k in range(6):
            text = re.sub(rf"(?m)^vb{k} b{k}s 0 .*$", f"vb{k} b{k}s 0 {bit_pwl[k]}", text)
        tag = f"ring_temp_{'m' if temp < 0 else ''}{abs(round(temp))}"
        expect = [f"{label}_{t}" for t, *_ in steps] + [label + "_buf", label + "_sw"]
        _, values = run(text, folder, tag, expect=expect)
        settled(values, [label])
        one_mode({label: values[label + "_m"], label + "_buf": values[label + "_buf"]}, [label + "_buf"])
        figures = {t: values[f"{label}_{t}"] for t, *_ in steps}
        if not all(math.isfinite(v) and v > 0 for v in figures.values()):
            raise SimulationFailed(f"{label}: a window without a frequency: {figures}")
        figures["sw"] = values[label + "_sw"]
        result[temp] = figures
    return result


def slope_deviation(points):
    """POINTS maps vc (V) -> f (MHz), at least 0.8, 1.0 and two more. The slope of each
    neighbouring pair against the mid slope (0.8 to 1.0 V); returns the largest deviation, %.
    Missing points, fewer than four, or a mid slope that is not positive fail."""
    if not all(v in points for v in (0.8, 1.0)) or len(points) < 4:
        raise SimulationFailed(f"slope: points missing: {sorted(points)}")
    if not all(isinstance(f, (int, float)) and math.isfinite(f) for f in points.values()):
        raise SimulationFailed(f"slope: garbled points {points!r}")
    mid = (points[1.0] - points[0.8]) / 0.2
    if not mid > 0:
        raise SimulationFailed(f"slope: mid slope {mid:.2f} MHz/V is not positive")
    grid = sorted(points)
    slopes = [(points[b] - points[a]) / (b - a) for a, b in zip(grid, grid[1:])]
    return max(abs(slope / mid - 1) for slope in slopes) * 100


def node_charge(period0, period1, added_f, swing):
    """q_max (pC) = C_node x swing, with C_node (F) = ADDED_F x T0 / (T1 - T0): the period grows
    by the share of a capacitance ADDED_F put on every output. Anything not finite, a period that
    does not grow, or a swing that is not positive fails."""
    values = (period0, period1, added_f, swing)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SimulationFailed(f"node charge: garbled input {values!r}")
    if not (period1 > period0 > 0 and added_f > 0 and swing > 0):
        raise SimulationFailed(f"node charge: periods {period0:.4g}, {period1:.4g} s, swing {swing:.3g} V")
    return added_f * period0 / (period1 - period0) * swing * 1e12


def one_mode(values, labels):
    """The ring's differential output and the clock buffer's output must agree: a ring caught
    in a mixed mode (its two halves not in antiphase) or a buffer that misses edges fails, and
    so does a missing or non-finite figure."""
    for label in labels:
        if label.endswith("_buf"):
            ring, buf = values.get(label[:-4]), values.get(label)
            if ring is None or buf is None:
                raise SimulationFailed(f"{label[:-4]}: no frequency from the ring or the clock buffer")
            if not (math.isfinite(ring) and math.isfinite(buf)) or not ring > 0 or abs(buf - ring) > AGREE * ring:
                raise SimulationFailed(f"{label[:-4]}: ring {ring:.2f} MHz, clock buffer {buf:.2f} MHz")


def checked_ends(ends):
    """ENDS (band -> (f at 0.3 V, f at 1.5 V)) with every band from the lowest to the highest
    present and every frequency finite and positive; anything else fails."""
    bands = sorted(ends)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise SimulationFailed(f"band ends missing: have {bands}")
    for band in bands:
        pair = ends[band]
        if len(pair) != 2 or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in pair):
            raise SimulationFailed(f"band {band}: garbled ends {pair!r}")
    return bands


def overlaps(ends):
    """Overlap of each neighbouring pair of bands over vc 0.3-1.5 V, as a share (%) of the
    wider band's width; ENDS maps band -> (f at 0.3 V, f at 1.5 V)."""
    shares = []
    for band in checked_ends(ends)[:-1]:
        lo1, hi1 = sorted(ends[band])
        lo2, hi2 = sorted(ends[band + 1])
        wide = max(hi1 - lo1, hi2 - lo2)
        if wide <= 0:
            raise SimulationFailed(f"bands {band} and {band + 1} have no width")
        shares.append(100.0 * max(0.0, min(hi1, hi2) - max(lo1, lo2)) / wide)
    return shares


def wrong_sign(ends):
    """Bands whose frequency does not rise from vc = 0.3 V to 1.5 V (review R1)."""
    return [band for band in checked_ends(ends) if ends[band][1] <= ends[band][0]]


SAT_BANDS = (0, 63)
# band 0 runs near 0.6 GHz at ss_hot (10 periods after 3 ns need 20 ns) and below 1 GHz at
# ff_cold; band 63 above 2.3 GHz at 0.9 V at every corner and up to 3.1 GHz
SAT_RUNS = {0: dict(step="16p", stop="24n", settle="3n", periods=10),
            63: dict(step="8p", stop="12n", settle="3n", periods=10)}
SAT_DEVICES = {"pair": ["xpairp", "xpairn"], "tail": ["xtail"] + [f"xtail{k}" for k in range(6)]}


def sat_probes():
    """(margin, current) vector expressions of stage 2's pair and tail devices."""
    probes = []
    for devices in SAT_DEVICES.values():
        for dev in devices:
            here = f"@m.xring.xs2.{dev}.msky130_fd_pr__nfet_01v8"
            probes.append((f"{here}[vds] - {here}[vdsat]", f"{here}[id]"))
    return probes


def sat_lines(label, probes, start, stop):
    """Control lines: the least margin (mV) over START-STOP among PROBES (margin V, current A)
    whose current passes 1 uA somewhere in the window, as LABEL_sat (1e9 if none conducts)."""
    lines = [f"let {label}_sat = 1e9"]
    for margin, current in probes:
        lines += [f"let m = {margin}",
                  f"let i = {current}",
                  f"meas tran mlo min m from={start} to={stop}",
                  f"meas tran imax max i from={start} to={stop}",
                  "if imax > 1e-6",
                  f"  let {label}_sat = ({label}_sat + mlo*1e3 - abs({label}_sat - mlo*1e3))/2",
                  "end"]
    return lines + [f"print {label}_sat"]


def session_sat(folder):
    """Bands 0 and 63 at vc 0.9 V: the least saturation margin of stage 2's pair and tails over
    the settled window (tail legs that are off are skipped)."""
    saves = []
    for dev in (d for devices in SAT_DEVICES.values() for d in devices):
        here = f"@m.xring.xs2.{dev}.msky130_fd_pr__nfet_01v8"
        saves += [f"{here}[vds]", f"{here}[vdsat]", f"{here}[id]"]
    body = ["let vdd = " + str(corner()["vdd"]), "save " + " ".join(saves)]
    expect = []
    for band in SAT_BANDS:
        body += set_band(band) + ["alter vvc dc=0.9"]
        label = name(band, 0.9) + "_q"
        body += measure(label, SAT_RUNS[band])
        body += sat_lines(label, sat_probes(), SAT_RUNS[band]["settle"], SAT_RUNS[band]["stop"])
        expect += [label, label + "_sat"]
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_sat", expect=expect)
    margins = [values[name(band, 0.9) + "_q_sat"] for band in SAT_BANDS]
    if not all(math.isfinite(m) and abs(m) < 1e6 for m in margins):
        raise SimulationFailed(f"saturation margins not measured: {margins}")
    return dict(zip(SAT_BANDS, margins))


def drift(by_temp, ref=None):
    """Drift, % of REF (default: the mean), as the largest minus the smallest of BY_TEMP's
    frequencies (temperature -> MHz). Every temperature of TEMPS must be there, each frequency
    finite and positive; anything else fails."""
    if not isinstance(by_temp, dict) or sorted(by_temp) != sorted(TEMPS):
        raise SimulationFailed(f"drift: need {TEMPS} C, have {by_temp!r}")
    values = list(by_temp.values())
    if ref is None and all(isinstance(v, (int, float)) for v in values):
        ref = sum(values) / len(values)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values + [ref]):
        raise SimulationFailed(f"drift: garbled input {by_temp!r}, reference {ref!r}")
    return 100 * (max(values) - min(values)) / ref


def main():
    start = time.process_time()
    children = os.times()
    c = corner()
    folder = c["dir"] / "ring"
    f = session_ends(folder)
    ends = {band: (f[band, 0.3], f[band, 1.5]) for band in BANDS}
    wrong = wrong_sign(ends)
    share = overlaps(ends)
    # the band whose mid-control estimate lies nearest 1 GHz, and its neighbours, at 0.9 V
    guess = min(BANDS, key=lambda b: abs(sum(ends[b]) / 2 - TARGET_MHZ))
    candidates = [b for b in (guess - 1, guess, guess + 1) if b in BANDS]
    local = session_local(folder, candidates)
    band = min(candidates, key=lambda b: abs(local[name(b, 0.9)] - TARGET_MHZ))
    local = session_chosen(folder, band, local)
    temps = session_temp(folder, band, local[name(band, 0.9)])
    sat = session_sat(folder)

    rows = [(b, vc, f[b, vc]) for b in BANDS for vc in VC_ENDS]
    rows += [(band, vc, local[name(band, vc)]) for vc in VC_LOCAL]
    with open(c["dir"] / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vc_v", "f_mhz"])
        writer.writerows(sorted(rows))

    f09 = local[name(band, 0.9)]
    cold, hot = SWEEP_TEMPS
    kvco = (local[name(band, 1.0)] - local[name(band, 0.8)]) / 0.2
    low, high = KVCO_VC
    kvco_end = {t: (temps[t][f"v{round(high * 100)}"] - temps[t][f"v{round(low * 100)}"]) / (high - low)
                for t in SWEEP_TEMPS}
    if not all(k > 0 for k in kvco_end.values()):
        raise SimulationFailed(f"Kvco at the temperature ends not positive: {kvco_end}")
    sweep = {t: {vc: temps[t][f"v{round(vc * 100)}"] for vc in SWEEP_VC} | {0.9: temps[t]["m"]}
             for t in SWEEP_TEMPS}
    slope_dev = max(slope_deviation(sweep[t]) for t in SWEEP_TEMPS)
    f_c = local[name(band, 0.9)]
    f_p = local[name(band, 0.9) + "_c"]
    qmax = node_charge(1e-6 / f_c, 1e-6 / f_p, PROBE_F, local[name(band, 0.9) + "_sw"])
    swing_min = min([local[name(band, 0.9) + "_sw"]] + [temps[t]["sw"] for t in TEMPS])

    print(f"fmin_mhz = {min(v for pair in ends.values() for v in pair):.2f}")
    print(f"fmax_mhz = {max(v for pair in ends.values() for v in pair):.2f}")
    print(f"overlap_min_pct = {min(share):.2f}")
    print(f"band_1ghz = {band}")
    print(f"f_band_1ghz_mhz = {f09:.2f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"kvco_cold_mhz_per_v = {kvco_end[cold]:.2f}")
    print(f"kvco_hot_mhz_per_v = {kvco_end[hot]:.2f}")
    print(f"kvco_cold_hot_ratio = {kvco_end[cold] / kvco_end[hot]:.3f}")
    print(f"kvco_vc_low_v = {low}")
    print(f"kvco_vc_high_v = {high}")
    print(f"kvco_hold_ns = {KVCO_HOLD * 1e9:.0f}")
    print(f"sweep_hold_ns = {STEP_HOLD * 1e9:.0f}")
    print(f"shifter_slope_dev_pct = {slope_dev:.2f}")
    print(f"band_mid_pct = {100 * (f09 - ends[band][0]) / (ends[band][1] - ends[band][0]):.2f}")
    print(f"drift_pct = {drift({t: temps[t]['m'] for t in TEMPS}, f09):.3f}")
    print(f"drift_b0_pct = {drift({t: temps[t]['b0'] for t in TEMPS}):.3f}")
    print(f"drift_b63_pct = {drift({t: temps[t]['b63'] for t in TEMPS}):.3f}")
    for t, word in zip(TEMPS, ("cold", "room", "hot")):
        print(f"f_{word}_mhz = {temps[t]['m']:.2f}")
    print(f"swing_min_v = {swing_min:.4f}")
    print(f"qmax_pc = {qmax:.4f}")
    print(f"sat_margin_min_mv = {min(sat.values()):.1f}")
    print(f"sat_margin_b0_mv = {sat[0]:.1f}")
    print(f"sat_margin_b63_mv = {sat[63]:.1f}")
    steps = [ends[b + 1][0] - ends[b][0] for b in BANDS if b + 1 in BANDS]
    print(f"step_max_mhz = {max(steps):.2f}")
    print(f"step_min_mhz = {min(steps):.2f}")
    for key in POWER_KEYS:
        print(f"{key} = {local[key]:.4f}")
    print(f"wrong_sign_bands = {len(wrong)}")
    done = os.times()
    cpu = (done.children_user + done.children_system) - (children.children_user + children.children_system)
    print(f"bench_cpu_minutes = {(cpu + time.process_time() - start) / 60:.2f}")
    if wrong:
        print(f"bands with f(1.5 V) <= f(0.3 V): {wrong}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(2)
