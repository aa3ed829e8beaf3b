"""Pump bench: PFD, charge pump, loop filter and bias block on transistors, from real drivers.

Four ngspice runs at a corner, two in a mismatch sample (below), on what signoff gives (figures
from the schematic: transistors with junction areas and estimated wire loads):

  1. DC, one session: the pump's output held by a bench source swept over vcp 0.3-1.5 V, its
     controls (up/upb/dn/dnb, en, trim, icp) driven by kit inverters, ibias from citrell_bias.
     Sweeps with UP steered to vcp (DN to the dump node), then DN steered to vcp, then en low
     with both switches on vcp (leakage).
       icp_up_ua, icp_dn_ua        at vcp 0.9 V
       cp_mismatch_0v9_pct         (Iup - Idn) / Idn at 0.9 V, signed
       cp_mismatch_worst_pct       worst |Iup - Idn| / Idn(0.9 V) over the sweep
       cp_current_err_worst_pct    worst departure of either current from its 0.9 V value
       cp_off_na                   worst |current| into vcp with en low (both switches on vcp)
  2. Transient in lock: ref and div from two PWL sources (50 ps edges behind 100 ohm, kit
     inverters); PFD into the pump into the filter, filter nodes started at 0.9 V; the pump's
     current into the filter read through a 0 V ammeter. The PFD's en rises through a kit
     inverter at 1 ns, so the run starts from the PFD's reset state (with en high from the
     start, the operating point left the flops' keeper loops at mid-rail: in tt mismatch sample
     8 both UP switches off and the servo railed, and the charge a cycle rang for about 150 ns).
     Aligned edges first, then div moved against ref from -50 to +50 ps in 10 ps steps
     (positive: div late), two cycles a step.
       cp_charge_fc                net charge into vcp per reference cycle, aligned (mean of 5,
                                   which must agree: a run still settling fails)
       pfd_up_width_ps, pfd_dn_width_ps, pfd_min_pulse_ps   UP and DN pulse widths at vdd/2,
                                   each on its vcp-side switch gate (upb low, dn high), aligned
       pfd_pulse_ps                the wider of the two mean widths
       gain_fc_per_ps              slope of charge a cycle against phase, fit over -10..+10 ps
       gain_near_ua, gain_ratio    that slope as a current, and over the DC current
                                   (Iup + Idn) / 2 at 0.9 V of run 1 (how it was found is printed)
       gain_linearity_pct          largest departure of the slope between neighbouring steps
                                   over -50..+50 ps from its mean (a dead zone shows here)
       static_phase_ps             cp_charge_fc / gain (positive: ref must lag div)
       pump_power_mw               PFD + pump supply power over the aligned cycles (the bias
                                   block's own is printed apart as bias_power_mw)
  3. Static phase offset against vcp, one session: vcp held by a bench source through the
     ammeter at 0.3 to 1.5 V in 0.1 V steps (alter), aligned edges, a transient from the
     operating point at each (PFD en as in 2; one cycle, then two measured, which must agree);
     then trim at its two ends (-16, +15) at 0.9 V.
       q_vcp_lo_fc, q_0v9_fc, q_vcp_hi_fc  untrimmed charge a cycle at 0.3, 0.9 and 1.5 V
       spo_worst_ps, spo_at_0v9_ps the untrimmed offset (charge a cycle / gain), the largest in
                                   magnitude over vcp (printed with its sign), and at 0.9 V
       spo_vcp_lo_ps, spo_vcp_hi_ps at 0.3 and 1.5 V
       trim_lo_fc, trim_hi_fc      charge a cycle at 0.9 V with trim -16 and +15
       trim_margin_fc              how far zero lies inside them: negative by the charge that
                                   the trim cannot reach
  4. Start, one session: cp_en rises through a kit inverter with the bias block running, vcp
     held at 0.9 V, UP steered to vcp, then again with DN steered to vcp.
       cp_start_ns                 the later of the two: from cp_en at vdd/2 until the current
                                   into vcp stays within 2% of its DC value

A mismatch sample ($SIGNOFF_SEED set, the header's title "* tt sample N") runs what mismatch
bears on, 44-58 CPU-seconds a sample against 236-285 for a corner run (tt, scratch runs): run 1
at 0.3, 0.9 and 1.5 V without the leakage sweep (icp_up_ua, icp_dn_ua, cp_mismatch_0v9_pct),
and run 3 at 0.3, 0.9 and 1.5 V and the trim ends (q_*, trim_*). The pulse, gain, linearity,
offset in ps and start figures are corner figures: their rows have no samples.

near_lock_gain (for the model and loop benches) runs a short lock deck at a given pump code,
four aligned cycles, two more measured, then div at -10, 0 and +10 ps for two cycles each, and a
DC point at vcp 0.9 V. It returns the charge per second of phase error near lock, the pump's DC
current (Iup + Idn) / 2 and their ratio: 1.290 at tt on the first cut's cells (35 CPU-s,
scratch), 1.078 / 1.089 / 1.069 at tt / ss_hot / ff_cold on the current ones (the pump bench's
gain_ratio, signoff sim).

Codes: icp = 0101 (15 of 30 units: 5.0 uA from an exact 10 uA ibias), trim = 00000, psel = 01.
The switching transients run at reltol 1e-4 and chgtol 1e-16 (the default 1e-14 C is some 2000
times the charge of one picosecond of pump current): at the default reltol the charge a cycle
against phase is a staircase with +-0.1 fC jumps, and at the default chgtol neighbouring 10 ps
steps scatter by +-0.02 fC (scratch lock decks, tt); 20 ps and 10 ps largest steps agree to
0.001 fC. The start run uses gear: under trap its current creeps by 1-2% with every node
settled. The reference-spur figure waits for the trim logic and is not printed here.
Exits non-zero when any simulation or measure fails, and when a run found no operating point.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402

T_REF = 10e-9
EDGE = 50e-12
ICP = 0b0101          # ibias x 15/30 (5.0 uA from 10 uA)
TRIM = 0
TRIM_ENDS = (-16, 15)
VCP_LO, VCP_HI, VCP_STEP = 0.3, 1.5, 0.05
SKIP = 4              # aligned cycles for the PFD to leave its start state
CYCLES = 5            # aligned cycles measured
PHASES_PS = list(range(-50, 51, 10))
HOLD = 2              # cycles a phase step; the last one is measured
NEAR_PS = [-10, 0, 10]  # the short lock run's phases
NEAR_CYCLES = 2         # its aligned cycles measured, which must agree
SPO_VCP = [round(0.3 + 0.1 * k, 2) for k in range(13)]
SPO_WARM, SPO_CYCLES = 1, 2   # a held-vcp run: one cycle to settle, two measured, which must agree
SAMPLE_VCP = [0.3, 0.9, 1.5]  # a mismatch sample's held-vcp runs (untrimmed)
SAMPLE_DC_STEP = 0.6          # a mismatch sample's DC points: 0.3, 0.9, 1.5 V
SETTLE_FC, SETTLE_REL = 0.005, 0.02   # cycles of one run agree within 5 aC + 2% of the largest
PFD_EN_AT = 1e-9              # the PFD leaves reset (its en rises) before the first ref edge at 5 ns
START_AT, START_RUN = 20e-9, 600e-9
START_TOL = 0.02
TSTEP = "2p 20p"      # print step and largest internal step of the switching transients
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
# Starts for the bias block's level-shifter chain: from an all-zero guess Newton's first steps
# can overflow a resistor body expression there. Applied only to nodes the bias cell has.
NODESETS = {"sn": 0.3, "snm": 0.2, "snn": 0.1}


def run(deck, folder, name, expect=()):
    """ngspice.run, and a failure when the operating point was not found: after gmin and source
    stepping fail, ngspice takes the end of a transient ramp as the operating point and goes on
    without an error (a lock deck then started with vcp at 0 V and its .ic ignored)."""
    log, values = ngspice.run(deck, folder, name, expect=expect)
    if re.search(r"(?im)^\s*warning: source stepping failed", log):
        raise ngspice.SimulationFailed(f"{pathlib.Path(folder) / name}.sp: no operating point (source stepping failed)")
    return log, values


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_levels(trim=TRIM, icp=ICP):
    levels = {f"icp{3 - k}": b for k, b in enumerate(bits(icp, 4))}
    levels |= {f"trim{4 - k}": b for k, b in enumerate(bits(trim & 31, 5))}
    return levels


def driven(name, level, vdd):
    """A static control through a kit inverter: the source holds the complement."""
    return (f"v_{name} s_{name} 0 {vdd * (1 - level):.4f}\n"
            f"x_{name} s_{name} 0 0 vio vio {name} sky130_fd_sc_hd__inv_1")


def pfd_enable(vdd):
    """The PFD's en through a kit inverter: low at the operating point (both flops reset, both
    switches on the dump node), rising at PFD_EN_AT. With en high from the start, the operating
    point leaves the flops' keeper loops balanced at mid-rail, and a mismatch sample can start
    with the UP switches both off and the servo railed."""
    return (f"v_pfd_en s_pfd_en 0 pwl(0 {vdd} {PFD_EN_AT:.4e} {vdd} {PFD_EN_AT + EDGE:.4e} 0)\n"
            f"x_pfd_en s_pfd_en 0 0 vio vio pfd_en sky130_fd_sc_hd__inv_1")


def nodeset(netlist):
    """.nodeset for the bias block's inner nodes that its cell has (none if it has none)."""
    text = netlist.lower()
    body = re.search(r"(?ms)^\.subckt citrell_bias .*?^\.ends", text)
    found = [f"v(xbias.{n})={v}" for n, v in NODESETS.items()
             if body and re.search(rf"[ \t]{n}(?=[ \t\n])", body[0])]
    return ".nodeset " + " ".join(found) if found else ""


def preamble(c, kit):
    return f""".include {c['header']}
.include {c['netlist']}
.include {kit}
vdd_io vio 0 {c['vdd']}
"""


def dut(pfd, cp_out, lpf):
    """The four cells under test, first in every deck and in this order: a mismatch sample then
    draws the same value for each device in every deck of the bench."""
    return (f"* the cells under test first, in the same order in every deck (one mismatch draw a sample)\n"
            f"xpfd vddp 0 {pfd} order citrell_pfd\n"
            f"xcp vddc 0 en up upb dn dnb {cp_out} ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp\n"
            f"xlpf vddc 0 {lpf} vpreset preset_en citrell_lpf\n"
            "xbias vddb 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias")


PARKED_PFD = "pfd_en 0 0 pup pupb pdn pdnb"   # PFD off, its outputs unused
PARKED_LPF = "lvcp lvc"                       # filter on its own held node
LIVE_PFD = "pfd_en ref div up upb dn dnb"     # PFD driving the pump, its en from pfd_enable


def dc_deck(c, folder, kit, ns, step=VCP_STEP, leakage=True, icp=ICP, span=(VCP_LO, VCP_HI), table="dc.txt"):
    """UP steered to vcp, then DN, over vcp SPAN; then (leakage) en low with both switches on vcp."""
    vdd = c["vdd"]
    lo, hi = span
    controls = code_levels(icp=icp) | {"en": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1,
                                "pd": 0, "psel1": 0, "psel0": 1, "pfd_en": 0, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    table = folder / table
    if leakage:
        leak = "\n".join([f"alter v_en dc={vdd}", "alter v_dn dc=0", f"alter v_dnb dc={vdd}", "alter v_up dc=0",
                          f"alter v_upb dc={vdd}", f"dc vcp {lo} {hi + 1e-6} {step}", "let ioff = i(vcp)",
                          f"wrdata {table} dc1.iup dc2.idn dc3.ioff"])
    else:
        leak = f"wrdata {table} dc1.iup dc2.idn"
    return f"""* pump bench, DC: pump currents against vcp
{preamble(c, kit)}
{dut(PARKED_PFD, "vcp", PARKED_LPF)}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
vlf lvcp 0 0.9
{drivers}
* the pump's output held by the bench (the outside world) at the swept voltage
vcp vcp 0 0.9
* the bias block's level-shifter input held at the filter's mid value (it sets vtune only)
vvc vc 0 0.9
* the bias block's ring-side outputs loaded by estimated gate and wire capacitance
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
{ns}
.options method=trap
.control
set num_threads=1
dc vcp {lo} {hi + 1e-6} {step}
let iup = i(vcp)
alter v_up dc={vdd}
alter v_upb dc=0
alter v_dn dc=0
alter v_dnb dc={vdd}
dc vcp {lo} {hi + 1e-6} {step}
let idn = -i(vcp)
{leak}
.endc
.end
"""


def clock_pwl(vdd, delays):
    """PWL of a bench clock source that feeds two kit inverters: rising edges (at the source)
    at T/2 + k T + delays[k], falling T/2 later, 50 ps ramps; low before the first edge."""
    points = [(0.0, 0.0)]
    for k, d in enumerate(delays):
        rise = T_REF / 2 + k * T_REF + d
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def rise_time(k, delay=0.0):
    return T_REF / 2 + k * T_REF + delay


def lock_plan(phases=PHASES_PS, cycles=CYCLES):
    """Per-cycle div delays of the lock run and the cycles measured: (delays, aligned cycle
    indices, {phase_ps: cycle index})."""
    delays = [0.0] * (SKIP + cycles)
    aligned = list(range(SKIP, SKIP + cycles))
    at_phase = {}
    for p in phases:
        delays += [p * 1e-12] * HOLD
        at_phase[p] = len(delays) - 1
    delays += [0.0]
    return delays, aligned, at_phase


def cycle_window(k):
    """Integration window of cycle k: from 3 ns before its source edge, one period long."""
    start = rise_time(k) - 3e-9
    return start, start + T_REF


def clock_front(name, pwl):
    return (f"v{name} {name}s 0 {pwl}\n"
            f"r{name} {name}s {name}in 100\n"
            f"x{name}1 {name}in 0 0 vio vio {name}mid sky130_fd_sc_hd__inv_2\n"
            f"x{name}2 {name}mid 0 0 vio vio {name} sky130_fd_sc_hd__inv_2")


def lock_deck(c, folder, kit, ns, icp=ICP, phases=PHASES_PS, cycles=CYCLES):
    vdd = c["vdd"]
    controls = code_levels(icp=icp) | {"en": 1, "pd": 0, "psel1": 0, "psel0": 1, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    delays, aligned, at_phase = lock_plan(phases, cycles)
    t_end = rise_time(len(delays) - 1)
    a0, _ = cycle_window(aligned[0])
    _, a1 = cycle_window(aligned[-1])
    meas = [f"meas tran i_pfd avg i(vdd_pfd) from={a0:.6e} to={a1:.6e}",
            f"meas tran i_cp avg i(vdd_cp) from={a0:.6e} to={a1:.6e}",
            f"meas tran i_bias avg i(vdd_b) from={a0:.6e} to={a1:.6e}"]
    for j, k in enumerate(aligned):
        w0, w1 = cycle_window(k)
        meas.append(f"meas tran qa{j} integ i(vam) from={w0:.6e} to={w1:.6e}")
        td = rise_time(k) - 1e-9
        meas.append(f"meas tran upw{j} trig v(upb) val={vdd / 2} td={td:.6e} fall=1 targ v(upb) val={vdd / 2} td={td:.6e} rise=1")
        meas.append(f"meas tran dnw{j} trig v(dn) val={vdd / 2} td={td:.6e} rise=1 targ v(dn) val={vdd / 2} td={td:.6e} fall=1")
    for j, p in enumerate(phases):
        w0, w1 = cycle_window(at_phase[p])
        meas.append(f"meas tran qp{j} integ i(vam) from={w0:.6e} to={w1:.6e}")
    meas = "\n".join(meas)
    return f"""* pump bench, transient: PFD, pump and filter in lock, div swept against ref
{preamble(c, kit)}
{dut(LIVE_PFD, "vcpo", "vcp vc")}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
{drivers}
{pfd_enable(vdd)}
{clock_front("ref", clock_pwl(vdd, [0.0] * len(delays)))}
{clock_front("div", clock_pwl(vdd, delays))}
* ammeter: the pump's current into the filter
vam vcpo vcp 0
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
.ic v(vcp)=0.9 v(vc)=0.9 v(xlpf.n1)=0.9
{ns}
.options method=trap reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
tran {TSTEP.split()[0]} {t_end:.6e} 0 {TSTEP.split()[1]}
{meas}
.endc
.end
"""


def held_plan(sample):
    """The held-vcp runs, (name, vcp, trim) each: at a corner the untrimmed sweep over SPO_VCP,
    then the trim ends at 0.9 V; in a mismatch sample, SAMPLE_VCP and the trim ends."""
    vcps = SAMPLE_VCP if sample else SPO_VCP
    return ([(f"v{j}", v, TRIM) for j, v in enumerate(vcps)]
            + [(f"t{name}", 0.9, t) for name, t in zip(("lo", "hi"), TRIM_ENDS)])


def held_measures(plan):
    """The measure names of a held-vcp deck: q<run><k>, one per measured cycle k."""
    return [f"q{name}{k}" for name, _, _ in plan for k in range(SPO_CYCLES)]


def spo_deck(c, folder, kit, ns, plan=None):
    """vcp held by the bench; one transient from the operating point for each run of the plan
    (vcp and trim), SPO_CYCLES cycles measured one by one after SPO_WARM."""
    plan = held_plan(False) if plan is None else plan
    vdd = c["vdd"]
    controls = code_levels() | {"en": 1, "pd": 0, "psel1": 0, "psel0": 1, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    n = SPO_WARM + SPO_CYCLES
    t_end = rise_time(n)
    runs = []
    for name, v, t in plan:
        runs.append(f"alter vcp dc={v}")
        runs += [f"alter v_{b} dc={vdd * (1 - lv):.4f}" for b, lv in code_levels(t).items() if b.startswith("trim")]
        runs.append(f"tran {TSTEP.split()[0]} {t_end:.6e} 0 {TSTEP.split()[1]}")
        for k in range(SPO_CYCLES):
            w0, w1 = cycle_window(SPO_WARM + k)
            runs.append(f"meas tran q{name}{k} integ i(vam) from={w0:.6e} to={w1:.6e}")
    runs = "\n".join(runs)
    return f"""* pump bench, transient: untrimmed offset against vcp, trim ends
{preamble(c, kit)}
{dut(LIVE_PFD, "vcpo", "vcp vc")}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
{drivers}
{pfd_enable(vdd)}
{clock_front("ref", clock_pwl(vdd, [0.0] * (n + 1)))}
{clock_front("div", clock_pwl(vdd, [0.0] * (n + 1)))}
* the pump's output held by the bench through the ammeter (the filter's 236 pF moves < 1 mV a
* cycle); the filter hangs on the held nodes
vam vcpo vcp 0
vcp vcp 0 0.9
vvc vc 0 0.9
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
{ns}
.options method=trap reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
{runs}
.endc
.end
"""


def start_deck(c, folder, kit, ns):
    """cp_en rises at START_AT with the bias running and vcp held at 0.9 V: UP steered to vcp,
    then DN steered to vcp."""
    vdd = c["vdd"]
    controls = code_levels() | {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "pd": 0, "psel1": 0, "psel0": 1,
                                "pfd_en": 0, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    return f"""* pump bench, transient: the pump's start after cp_en
{preamble(c, kit)}
{dut(PARKED_PFD, "vcp", PARKED_LPF)}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
vlf lvcp 0 0.9
{drivers}
* cp_en through a kit inverter: its source falls at START_AT
v_en s_en 0 pwl(0 {vdd} {START_AT:.4e} {vdd} {START_AT + EDGE:.4e} 0)
x_en s_en 0 0 vio vio en sky130_fd_sc_hd__inv_1
vcp vcp 0 0.9
vvc vc 0 0.9
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
{ns}
* gear: under trap the current into vcp creeps by 1-2 % for a microsecond with every node voltage
* settled to 10 uV (scratch start deck, tt); gear's agrees with the operating point
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n {START_RUN:.4e} 0 0.5n
let iup = i(vcp)
let enu = v(en)
wrdata {folder / "start_up.txt"} iup enu
alter v_up dc={vdd}
alter v_upb dc=0
alter v_dn dc=0
alter v_dnb dc={vdd}
tran 0.1n {START_RUN:.4e} 0 0.5n
let idn = -i(vcp)
let end = v(en)
wrdata {folder / "start_dn.txt"} idn end
.endc
.end
"""


def dc_figures(vcp, iup, idn):
    """(Iup, Idn at 0.9 V, worst |Iup - Idn| / Idn(0.9 V) in %, worst departure of either current
    from its 0.9 V value in %) over a sweep of vcp that must cover VCP_LO to VCP_HI."""
    import numpy as np
    vcp, iup, idn = (np.asarray(x, dtype=float) for x in (vcp, iup, idn))
    if vcp.size < 20 or not (vcp.size == iup.size == idn.size) or not np.all(np.isfinite([*vcp, *iup, *idn])):
        raise ngspice.SimulationFailed("DC sweep: too few, unequal or non-finite points")
    if abs(vcp[0] - VCP_LO) > 1e-6 or abs(vcp[-1] - VCP_HI) > 1e-3:
        raise ngspice.SimulationFailed(f"DC sweep covers {vcp[0]:.3f}-{vcp[-1]:.3f} V, not {VCP_LO}-{VCP_HI} V")
    k9 = int(np.argmin(abs(vcp - 0.9)))
    up9, dn9 = iup[k9], idn[k9]
    if not (up9 > 0 and dn9 > 0):
        raise ngspice.SimulationFailed(f"pump currents at 0.9 V have the wrong sign: up {up9:.3e}, dn {dn9:.3e}")
    mismatch = 100 * max(abs(iup - idn)) / dn9
    error = 100 * max(max(abs(iup / up9 - 1)), max(abs(idn / dn9 - 1)))
    return up9, dn9, mismatch, error


def gain_figures(phases_ps, charges_fc):
    """(gain in fC/ps, linearity in %) from the charge a cycle at each phase step.

    The gain is the least-squares slope over the steps within +-10 ps; the linearity is the
    largest departure of the slope between neighbouring steps from the mean slope over the
    whole sweep, in % of that mean. Phases must be increasing and cover -50..+50 ps."""
    import numpy as np
    p, q = np.asarray(phases_ps, dtype=float), np.asarray(charges_fc, dtype=float)
    if p.size < 5 or p.size != q.size or not np.all(np.isfinite([*p, *q])):
        raise ngspice.SimulationFailed("phase sweep: too few, unequal or non-finite points")
    if np.any(np.diff(p) <= 0) or p[0] > -50 or p[-1] < 50:
        raise ngspice.SimulationFailed(f"phase sweep must rise over -50..+50 ps, got {p[0]:.1f}..{p[-1]:.1f}")
    near = abs(p) <= 10 + 1e-9
    if near.sum() < 2:
        raise ngspice.SimulationFailed("phase sweep has fewer than two steps within +-10 ps")
    gain = np.polyfit(p[near], q[near], 1)[0]
    slopes = np.diff(q) / np.diff(p)
    mean = (q[-1] - q[0]) / (p[-1] - p[0])
    if not (gain > 0 and mean > 0):
        raise ngspice.SimulationFailed(f"charge does not rise with phase: gain {gain:.3e}, mean slope {mean:.3e} fC/ps")
    linearity = 100 * max(abs(slopes - mean)) / mean
    return gain, linearity


def spo_figures(vcp, charges_fc, gain_fc_per_ps):
    """(worst offset, offset at 0.9 V, at the lowest vcp, at the highest vcp), in ps, from the
    net charge a cycle at aligned inputs at each vcp. The worst is the largest in magnitude,
    with its sign (positive: ref must lag div)."""
    import numpy as np
    v, q = np.asarray(vcp, dtype=float), np.asarray(charges_fc, dtype=float)
    if v.size < 3 or v.size != q.size or not np.all(np.isfinite([*v, *q])):
        raise ngspice.SimulationFailed("offset sweep: too few, unequal or non-finite points")
    if not gain_fc_per_ps > 0:
        raise ngspice.SimulationFailed(f"pump gain {gain_fc_per_ps} fC/ps is not positive")
    k9 = np.flatnonzero(abs(v - 0.9) < 1e-6)
    if k9.size != 1:
        raise ngspice.SimulationFailed("offset sweep has no point at 0.9 V")
    spo = q / gain_fc_per_ps
    worst = spo[int(np.argmax(abs(spo)))]
    return worst, spo[k9[0]], spo[int(np.argmin(v))], spo[int(np.argmax(v))]


def settled_charge(charges_fc, what):
    """The mean charge a cycle over cycles of one run, which must agree within SETTLE_FC plus
    SETTLE_REL of the largest magnitude: a run still settling from its start fails."""
    import numpy as np
    q = np.asarray(charges_fc, dtype=float)
    if q.size < 2 or not np.all(np.isfinite(q)):
        raise ngspice.SimulationFailed(f"{what}: fewer than two cycles, or non-finite charge")
    spread = q.max() - q.min()
    if spread > SETTLE_FC + SETTLE_REL * max(abs(q)):
        raise ngspice.SimulationFailed(f"{what}: charge a cycle not settled ({', '.join(f'{x:.4f}' for x in q)} fC)")
    return float(q.mean())


def mismatch_0v9(vcp, iup, idn):
    """(Iup, Idn at 0.9 V, (Iup - Idn) / Idn in %, signed: negative when UP is the weaker)."""
    import numpy as np
    v, up, dn = (np.asarray(x, dtype=float) for x in (vcp, iup, idn))
    if v.size < 3 or not (v.size == up.size == dn.size) or not np.all(np.isfinite([*v, *up, *dn])):
        raise ngspice.SimulationFailed("DC points: too few, unequal or non-finite")
    k9 = np.flatnonzero(abs(v - 0.9) < 1e-6)
    if k9.size != 1:
        raise ngspice.SimulationFailed("DC points hold no 0.9 V")
    up9, dn9 = up[k9[0]], dn[k9[0]]
    if not (up9 > 0 and dn9 > 0):
        raise ngspice.SimulationFailed(f"pump currents at 0.9 V have the wrong sign: up {up9:.3e}, dn {dn9:.3e}")
    return up9, dn9, 100 * (up9 - dn9) / dn9


def trim_margin(lo_fc, hi_fc):
    """How far zero lies inside the charge that the trim's two ends give, in fC: positive when
    the trim can cancel the offset, negative by the charge that it cannot reach. The low end
    must give less charge than the high end (UP grows with the trim code)."""
    import numpy as np
    if not np.all(np.isfinite([lo_fc, hi_fc])):
        raise ngspice.SimulationFailed("trim ends: non-finite charge")
    if not lo_fc < hi_fc:
        raise ngspice.SimulationFailed(f"trim acts the wrong way: {lo_fc:.4f} fC at its low end, {hi_fc:.4f} at its high end")
    return min(-lo_fc, hi_fc)


def near_figures(phases_ps, charges_fc, iup, idn):
    """{gain_a, dc_a, ratio}: the charge per second of phase error near lock (A, the
    least-squares slope of the charge a cycle over phases within +-20 ps that straddle zero),
    the pump's DC current (Iup + Idn) / 2, and the first over the second."""
    import numpy as np
    p, q = np.asarray(phases_ps, dtype=float), np.asarray(charges_fc, dtype=float)
    if p.size < 2 or p.size != q.size or not np.all(np.isfinite([*p, *q, iup, idn])):
        raise ngspice.SimulationFailed("near-lock run: too few, unequal or non-finite points")
    if np.any(np.diff(p) <= 0) or p[0] >= 0 or p[-1] <= 0 or max(abs(p)) > 20 + 1e-9:
        raise ngspice.SimulationFailed(f"near-lock phases must rise across zero within +-20 ps, got {p[0]:.1f}..{p[-1]:.1f}")
    if not (iup > 0 and idn > 0):
        raise ngspice.SimulationFailed(f"pump currents at 0.9 V have the wrong sign: up {iup:.3e}, dn {idn:.3e}")
    gain = np.polyfit(p, q, 1)[0] * 1e-3
    if not gain > 0:
        raise ngspice.SimulationFailed(f"charge does not rise with phase near lock: {gain:.3e} A")
    dc = (iup + idn) / 2
    return {"gain_a": float(gain), "dc_a": float(dc), "ratio": float(gain / dc)}


def near_lock_gain(c, folder, kit, ns, icp=ICP, name="pump_near"):
    """The pump's gain near lock at code ICP: a lock run with div at -10, 0 and +10 ps after
    aligned cycles, and a DC point at vcp 0.9 V. Returns near_figures' dict (A, A, ratio)."""
    folder = pathlib.Path(folder)
    run(dc_deck(c, folder, kit, ns, step=0.1, leakage=False, icp=icp, span=(0.9, 0.9),
                        table=f"{name}_dc.txt"), folder, f"{name}_dc")
    data = ngspice.read_table(folder / f"{name}_dc.txt", ["iup", "idn"])
    vcp, iup = data["iup"]
    idn = data["idn"][1]
    if vcp.size != 1 or abs(vcp[0] - 0.9) > 1e-6:
        raise ngspice.SimulationFailed(f"near-lock DC point: {vcp.size} points, not one at 0.9 V")
    _, m = run(lock_deck(c, folder, kit, ns, icp=icp, phases=NEAR_PS, cycles=NEAR_CYCLES), folder, name,
                       expect=[f"qa{k}" for k in range(NEAR_CYCLES)] + [f"qp{j}" for j in range(len(NEAR_PS))])
    settled_charge([m[f"qa{k}"] * 1e15 for k in range(NEAR_CYCLES)], "near-lock run, aligned cycles")
    return near_figures(NEAR_PS, [m[f"qp{j}"] * 1e15 for j in range(len(NEAR_PS))], iup[0], idn[0])


def sample_of(seed, title):
    """The mismatch sample's number, or 0 for a corner run, from $SIGNOFF_SEED and the header's
    title line ("* tt sample 8"); they must agree."""
    found = re.search(r"\bsample (\d+)\s*$", title.strip())
    seed = seed.strip()
    if seed and not (seed.isdigit() and int(seed) > 0):
        raise ngspice.SimulationFailed(f"SIGNOFF_SEED {seed!r} is not a number")
    if not title.startswith("*"):
        raise ngspice.SimulationFailed(f"header starts with {title[:40]!r}, not a title line")
    if bool(seed) != bool(found) or (found and int(found[1]) != int(seed)):
        raise ngspice.SimulationFailed(f"SIGNOFF_SEED {seed!r} and header title {title.strip()!r} disagree on the sample")
    return int(seed) if seed else 0


def settle_time(t, i, t_on, final, tol=START_TOL):
    """Time from t_on until i stays within tol of final to the end of the record. Fails when
    the record does not reach past t_on, is not finite, or ends outside the band."""
    import numpy as np
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if t.size < 10 or t.size != i.size or not np.all(np.isfinite([*t, *i])) or not final:
        raise ngspice.SimulationFailed("start record: too few, unequal or non-finite points")
    if not (t[0] < t_on < t[-1]):
        raise ngspice.SimulationFailed(f"start record {t[0]:.3e}-{t[-1]:.3e} s does not hold cp_en's edge at {t_on:.3e} s")
    outside = np.flatnonzero(abs(i / final - 1) > tol)
    if outside.size and outside[-1] == t.size - 1:
        raise ngspice.SimulationFailed("the pump's current is not within the band at the end of the start record")
    last = t[outside[-1] + 1] if outside.size else t[0]
    return max(last - t_on, 0.0)


def edge_time(t, v, level):
    """First rising crossing of level in v (linear interpolation)."""
    import numpy as np
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if not up.size:
        raise ngspice.SimulationFailed("cp_en never rises in the start record")
    k = up[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def start_time(sides, vdd):
    """The later pump start over SIDES, each (t, current, v(en), DC current): from en's rise
    through vdd/2 until the current stays within START_TOL of its DC value."""
    if not sides:
        raise ngspice.SimulationFailed("no start record")
    return max(settle_time(t, i, edge_time(t, en, vdd / 2), dc) for t, i, en, dc in sides)


def held_charges(s, plan):
    """{run name: settled charge a cycle in fC} from a held-vcp deck's measures."""
    return {name: settled_charge([s[f"q{name}{k}"] * 1e15 for k in range(SPO_CYCLES)], f"held-vcp run {name} ({v} V, trim {t})")
            for name, v, t in plan}


def sample_figures(c, folder, kit, ns):
    """A mismatch sample: what mismatch bears on, the pump's UP/DN currents at three vcp points
    and the untrimmed and trim-end charge with vcp held; the pulse, linearity and start runs are
    corner figures."""
    run(dc_deck(c, folder, kit, ns, step=SAMPLE_DC_STEP, leakage=False), folder, "pump_dc")
    data = ngspice.read_table(folder / "dc.txt", ["iup", "idn"])
    vcp, iup = data["iup"]
    up9, dn9, mismatch9 = mismatch_0v9(vcp, iup, data["idn"][1])
    plan = held_plan(True)
    _, s = run(spo_deck(c, folder, kit, ns, plan), folder, "pump_spo", expect=held_measures(plan))
    q = held_charges(s, plan)
    return {
        "icp_up_ua": up9 * 1e6,
        "icp_dn_ua": dn9 * 1e6,
        "cp_mismatch_0v9_pct": mismatch9,
        "q_vcp_lo_fc": q["v0"],
        "q_0v9_fc": q["v1"],
        "q_vcp_hi_fc": q["v2"],
        "trim_lo_fc": q["tlo"],
        "trim_hi_fc": q["thi"],
        "trim_margin_fc": trim_margin(q["tlo"], q["thi"]),
    }


def corner_figures(c, folder, kit, ns):
    import numpy as np
    vdd = c["vdd"]
    run(dc_deck(c, folder, kit, ns), folder, "pump_dc")
    data = ngspice.read_table(folder / "dc.txt", ["iup", "idn", "ioff"])
    vcp, iup = data["iup"]
    up9, dn9, mismatch, error = dc_figures(vcp, iup, data["idn"][1])
    _, _, mismatch9 = mismatch_0v9(vcp, iup, data["idn"][1])
    ioff = data["ioff"][1]

    _, m = run(lock_deck(c, folder, kit, ns), folder, "pump_tran",
                       expect=["i_pfd", "i_cp", "i_bias"] + [f"qa{k}" for k in range(CYCLES)]
                       + [f"upw{k}" for k in range(CYCLES)] + [f"dnw{k}" for k in range(CYCLES)]
                       + [f"qp{j}" for j in range(len(PHASES_PS))])
    upw = np.array([m[f"upw{k}"] for k in range(CYCLES)])
    dnw = np.array([m[f"dnw{k}"] for k in range(CYCLES)])
    if min(upw.min(), dnw.min()) <= 0 or max(upw.max(), dnw.max()) > T_REF / 2:
        raise ngspice.SimulationFailed(f"implausible pulse widths: up {upw.min():.3e}-{upw.max():.3e}, dn {dnw.min():.3e}-{dnw.max():.3e}")
    charge = settled_charge([m[f"qa{k}"] * 1e15 for k in range(CYCLES)], "lock run, aligned cycles")
    qp = [m[f"qp{j}"] * 1e15 for j in range(len(PHASES_PS))]
    gain, linearity = gain_figures(PHASES_PS, qp)
    near = [j for j, ph in enumerate(PHASES_PS) if abs(ph) <= 10]
    near_lock = near_figures([PHASES_PS[j] for j in near], [qp[j] for j in near], up9, dn9)
    print(f"gain_ratio: least-squares slope of the lock run's charge a cycle at div "
          f"{', '.join(f'{PHASES_PS[j]:+d}' for j in near)} ps, {near_lock['gain_a'] * 1e6:.4f} uA, over "
          f"(Iup + Idn) / 2 at vcp 0.9 V from the DC run, {near_lock['dc_a'] * 1e6:.4f} uA")
    p_pump = -(m["i_pfd"] + m["i_cp"]) * vdd
    p_bias = -m["i_bias"] * vdd

    plan = held_plan(False)
    _, s = run(spo_deck(c, folder, kit, ns, plan), folder, "pump_spo", expect=held_measures(plan))
    q = held_charges(s, plan)
    qv = [q[f"v{j}"] for j in range(len(SPO_VCP))]
    spo_worst, spo9, spo_lo, spo_hi = spo_figures(SPO_VCP, qv, gain)

    run(start_deck(c, folder, kit, ns), folder, "pump_start")
    sides = []
    for side, dc in (("up", up9), ("dn", dn9)):
        st = ngspice.read_table(folder / f"start_{side}.txt", ["i", "en"])
        sides.append((*st["i"], st["en"][1], dc))
    start = start_time(sides, vdd)

    return {
        "icp_up_ua": up9 * 1e6,
        "icp_dn_ua": dn9 * 1e6,
        "cp_mismatch_0v9_pct": mismatch9,
        "cp_mismatch_worst_pct": mismatch,
        "cp_current_err_worst_pct": error,
        "cp_off_na": max(abs(ioff)) * 1e9,
        "cp_charge_fc": charge,
        "pfd_up_width_ps": upw.mean() * 1e12,
        "pfd_dn_width_ps": dnw.mean() * 1e12,
        "pfd_min_pulse_ps": min(upw.min(), dnw.min()) * 1e12,
        "pfd_pulse_ps": max(upw.mean(), dnw.mean()) * 1e12,
        "gain_fc_per_ps": gain,
        "gain_linearity_pct": linearity,
        "gain_near_ua": near_lock["gain_a"] * 1e6,
        "gain_ratio": near_lock["ratio"],
        "static_phase_ps": charge / gain,
        "q_vcp_lo_fc": qv[0],
        "q_0v9_fc": qv[SPO_VCP.index(0.9)],
        "q_vcp_hi_fc": qv[-1],
        "spo_worst_ps": spo_worst,
        "spo_at_0v9_ps": spo9,
        "spo_vcp_lo_ps": spo_lo,
        "spo_vcp_hi_ps": spo_hi,
        "trim_lo_fc": q["tlo"],
        "trim_hi_fc": q["thi"],
        "trim_margin_fc": trim_margin(q["tlo"], q["thi"]),
        "cp_start_ns": start * 1e9,
        "pump_power_mw": p_pump * 1e3,
        "bias_power_mw": p_bias * 1e3,
    }


def main():
    import os
    c = ngspice.corner()
    folder = pathlib.Path(c["dir"]) / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = c["netlist"].read_text()
    for cell in ("citrell_pfd", "citrell_cp", "citrell_lpf", "citrell_bias"):
        if f".subckt {cell} " not in netlist.lower():
            raise ngspice.SimulationFailed(f"{cell} is not in the bench netlist {c['netlist']}")
    title = c["header"].read_text().split("\n", 1)[0]
    sample = sample_of(os.environ.get("SIGNOFF_SEED", ""), title)
    kit = ngspice.kit_cells(KIT, folder)
    ns = nodeset(netlist)
    figures = (sample_figures if sample else corner_figures)(c, folder, kit, ns)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationFailed as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
