"""Pump bench: PFD, charge pump, loop filter and bias block on transistors, from real drivers;
the trim in lock, the reference spur with the ring's gain.

Six ngspice runs at a corner, four in a mismatch sample (below), on what signoff gives (figures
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
     ammeter at 0.3 to 1.5 V in 0.2 V steps (alter), aligned edges, a transient from the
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
  5. Trim in lock and ripple, one session driven cycle by cycle through a pipe (model/ngspice.py
     Session; trim_in_lock): the deck of 2 with ref and div from PULSE sources whose delay the
     session moves between cycles, vcp and vc held at 0.9 V (the centre preset; the band search
     leaves vc within about +-0.11 V of it) through 1 ohm, pump code ICP. citrell_trim's
     algorithm, model/calibration.py's trim_sar (the RTL's SAR: majority of `order` over 256
     cycles a decision), asks for the order bit at each trial code; the bench starts a transient
     from the operating point at that code (a trim step inside a running transient settles in
     more than 60 ns) and moves div to the code's lock point, where the pump's net charge a
     cycle is zero (the loop's static offset at that code): a Newton step on the charge a cycle
     with the measured slope, until the charge is within LOCK_TOL_PS of it. There the order bit
     is read: which side of the order circuit's own threshold the lock point lies. With no noise
     in a transient the bit is the same in every settled cycle, so one cycle's bit stands for
     the 256 votes. A code whose lock point is not reached in LOCK_CYCLES cycles, order bits that
     do not follow the lock points, or a first trial that is not trim 0, fail the run. The final
     code is then run at aligned edges, and locked again within FINAL_TOL_PS; the filter is let
     go (the hold resistors to 1 Tohm) and RIPPLE_WARM + RIPPLE_CYCLES cycles run at that lock
     point, each of whose charge must stay within LOCK_TOL_PS (in lock). A plain line gives the
     path (trial codes and bits).
       trim_code, trim_at_end      the SAR's result; 1 where every bit was the same (the SAR ended
                                   at a range end without reaching the order's threshold)
       q_trimmed_fc                charge a cycle at the final code, aligned edges
       spo_trimmed_ps              the static offset at the final code: the skew of ref behind
                                   div at the PFD's pins at its lock point (positive: ref must lag
                                   div; the bench drivers' own mismatch left out)
       vc_ripple_mv                amplitude at 100 MHz of vc over the last RIPPLE_CYCLES cycles,
                                   linear trend removed (ripple_amplitudes); vc_ripple_2x_mv and
                                   vc_ripple_3x_mv at 200 and 300 MHz
       vtune_ripple_mv, nbias_ripple_mv  the same at 100 MHz on the ring's own inputs
  6. The ring's gain, one session through a pipe (ring_gain): the ring, citrell_bias and three
     citrell_buf as the model bench's fixture (its window lines and settling), vc through 1 k
     from a bench source set to the centre preset read at the operating point, band bits
     altered between windows. calibration.band_search asks for counts at the centre preset
     (the ring's frequency over the whole periods of a window, as the DIV edges 1024 reference
     cycles would count); a plain line gives its path. On the band found, vc at 0.8 and 1.0 V.
       band_1ghz, kvco_mhz_per_v   the band and its chord slope over 0.8-1.0 V (the slope at 0.9
                                   V of a quadratic f(vc))
       ref_spur_dbc                20 log10(Kvco a1 / (2 fref)), a1 = vc_ripple_mv: narrowband FM,
                                   each sideband Kvco a1 / (2 fref) of the carrier (spur_dbc)

The spur counts the vc path only: Kvco is the ring's DC gain through the level shifter, which
at 100 MHz passes less than at DC, so it bounds the ripple that reaches vtune from vc from
above. Ripple that reaches the ring's vtune and nbias by other paths (ibias, the supplies) is
not in it: vtune_ripple_mv and nbias_ripple_mv show the former here, with the ring's inputs
loaded by 100 fF each in place of the ring.

A mismatch sample ($SIGNOFF_SEED set, the header's title "* tt sample N") runs what mismatch
bears on: run 1 at 0.3, 0.9 and 1.5 V without the leakage sweep (icp_up_ua, icp_dn_ua,
cp_mismatch_0v9_pct), run 3 at 0.3 and 1.5 V (q_vcp_lo_fc, q_vcp_hi_fc; q_0v9_fc is the trim
search's first trial, trim 0 at aligned edges, its two cycles agreeing as a held run's), runs 5
and 6. It has no trim-end runs: the trim in lock shows whether the trim reaches the order's
threshold (trim_at_end). The pulse, gain, linearity, offset in ps and start figures are corner
figures: their rows have no samples. Every deck of a run places the bias block first and then
the PFD, pump and filter in the same order, so a sample draws the same value for each device
in every deck (the ring's deck has the bias block alone of the four). The kit draws one
unit's mismatch for a device of m units (its mult parameter stays 1 unless given), so the
pump's arrays (m = 10 to 100) vary as single units would: a pfet of 100 units W 1 L 2 varied 6%
rms in current over twelve draws, 0.4% with mult = 100 (scratch), so the samples' UP/DN
mismatch is about ten times that of the arrays as drawn.

CPU seconds (this process's ngspice children, printed as cpu_<run>_s and bench_cpu_s), one
bench at a time beside another worker's simulations (load 1-4 on 8 cores), scratch runs of
this bench and of the bench before the trim and spur (9578c1e's cells and bench):
                   DC    2 lock   3 held   4 start   5 trim + ripple   6 ring   whole run
  tt corner        111   116      121      10        47                45       451 (before: 430)
  tt sample 2      12    -        25       -         51                40       128 (before: 85)
Run 5 is 10-15 cycles in lock (each 2.3-4 CPU-s), five operating points and the ripple's 3
cycles; run 6 about 250 ns of the ring at 20 ps steps. Under signoff sim's nine runs at once
the same runs read 43-95 (run 5) and 42-68 (run 6) CPU-s.

near_lock_gain (for the model and loop benches) runs a short lock deck at a given pump code,
four aligned cycles, two more measured, then div at -10, 0 and +10 ps for two cycles each, and a
DC point at vcp 0.9 V. It returns the charge per second of phase error near lock, the pump's DC
current (Iup + Idn) / 2 and their ratio: 1.290 at tt on the first cut's cells (35 CPU-s,
scratch), 1.078 / 1.089 / 1.069 at tt / ss_hot / ff_cold on the PFD and pump of 6e7b984 (the
pump bench's gain_ratio, signoff sim). trim_in_lock (for the loop bench) runs 5 at a given pump
code and vcp, without the ripple run.

Codes: icp = 0101 (15 of 30 units: 5.0 uA from an exact 10 uA ibias), trim = 00000, psel = 01.
The switching transients run at reltol 1e-4 and chgtol 1e-16 (the default 1e-14 C is some 2000
times the charge of one picosecond of pump current): at the default reltol the charge a cycle
against phase is a staircase with +-0.1 fC jumps, and at the default chgtol neighbouring 10 ps
steps scatter by +-0.02 fC (scratch lock decks, tt); 20 ps and 10 ps largest steps agree to
0.001 fC. Run 5 takes 100 ps as its largest step: against 20 ps the charge a cycle moved by
0.0007 fC or less at -20, 0 and +20 ps, and vc's ripple at 100-300 MHz by under 1% (tt and tt
sample 2, scratch); at reltol 1e-5 vc's ripple moved by under 1% too. The
start run uses gear: under trap its current creeps by 1-2% with every node settled.
Exits non-zero when any simulation or measure fails, and when a run found no operating point.
"""
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import front  # noqa: E402
from model import calibration, measure, ngspice  # noqa: E402

T_REF = 10e-9
EDGE = 50e-12         # the control sources' edges (en, pfd_en)
REF_EDGE_PS = front.REF_EDGE_PS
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
SPO_VCP = [round(0.3 + 0.2 * k, 2) for k in range(7)]
SPO_WARM, SPO_CYCLES = 1, 2   # a held-vcp run: one cycle to settle, two measured, which must agree
SAMPLE_VCP = [0.3, 1.5]       # a mismatch sample's held-vcp runs (untrimmed; 0.9 V from the trim search)
SAMPLE_DC_STEP = 0.6          # a mismatch sample's DC points: 0.3, 0.9, 1.5 V
SETTLE_FC, SETTLE_REL = 0.005, 0.02   # cycles of one run agree within 5 aC + 2% of the largest
PFD_EN_AT = 1e-9              # the PFD leaves reset (its en rises) before the first ref edge at 5 ns
START_AT, START_RUN = 20e-9, 600e-9
START_TOL = 0.02
TSTEP = "2p 20p"      # print step and largest internal step of the switching transients
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
# trim in lock and ripple (one session)
LOCK_TOL_PS = 1.0         # a trial code's lock point: |charge a cycle| at most this many ps of the slope
FINAL_TOL_PS = 0.1        # the final code's (its offset and the ripple run)
LOCK_CYCLES = 5           # cycles a code may take to reach its lock point
LOCK_REACH_PS = 500       # a lock point beyond this from aligned edges fails
PHASE_PER_CODE_PS = -4.0  # first guess of the lock point's move a trim code (3.8-4.1 ps at tt, scratch)
ORDER_READ = 3e-9         # order read this long after the cycle's reference edge at the source
ORDER_CLEAR = 0.1         # an order read farther than this share of vdd from both rails is printed
BUSY_READ_BEFORE = 0.1e-9 # busy read this long before the end of its cycle's window
FLIP_STEP_PS, FLIP_TOL_PS = 2.0, 0.1   # the order's flip point: search steps, bisection bracket
FLIP_CYCLES = 24          # cycles its search may take
BUSY_OFFSET_PS = 3000     # busy read with div this much late and early (at the sources)
BUSY_CYCLES = 3           # cycles a busy run, from the operating point; the last one read
FRONT_CORNERS = ("tt",)   # where the zero-charge and flip points are found against ref's edge
SESSION_STEP = "10p 100p" # print step and largest internal step of the session's transients
SESSION_STOP = 1e-6       # their end time: stops end every cycle long before it
HOLD_OHMS, FREE_OHMS = 1.0, 1e12
RIPPLE_WARM, RIPPLE_CYCLES = 1, 2
RIPPLE_HARMONICS = (1, 2, 3)   # x fref, printed for vc
# the ring's gain
KVCO_VC = (0.8, 1.0)      # its chord: the slope at 0.9 V of a quadratic f(vc)
KVCO_SETTLE = 60e-9       # at least, after each vc step (the model bench's rule asks 40 ns a 0.1 V step, 60 for 0.2 V)
KVCO_WIN = 8e-9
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


BIAS = "xbias vddb 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias"


def dut(pfd, cp_out, lpf):
    """The four cells under test, first in every deck and in this order: a mismatch sample then
    draws the same value for each device in every deck of the bench. The bias block leads, so
    the ring's deck, which has it alone of the four, draws it alike too."""
    return (f"* the cells under test first, in the same order in every deck (one mismatch draw a sample)\n"
            f"{BIAS}\n"
            f"xpfd vddp 0 {pfd} order busy citrell_pfd\n"
            f"xcp vddc 0 en up upb dn dnb {cp_out} ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp\n"
            f"xlpf vddc 0 {lpf} vpreset preset_en citrell_lpf")


PARKED_PFD = "pfd_en 0 0 pup pupb pdn pdnb"   # PFD off, its inputs grounded, its outputs unused
FED_PFD = "pfd_en ref div pup pupb pdn pdnb"  # PFD off, its inputs from the front, its outputs unused
PARKED_LPF = "lvcp lvc"                       # filter on its own held node
LIVE_PFD = "pfd_en ref div up upb dn dnb"     # PFD driving the pump, its en from pfd_enable


def dc_deck(c, folder, kit, ns, step=VCP_STEP, leakage=True, icp=ICP, span=(VCP_LO, VCP_HI), table="dc.txt", trim=TRIM):
    """UP steered to vcp, then DN, over vcp SPAN; then (leakage) en low with both switches on vcp."""
    vdd = c["vdd"]
    lo, hi = span
    controls = code_levels(trim=trim, icp=icp) | {"en": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1,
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


def clock_pwl(vdd, delays, edge_ps=REF_EDGE_PS):
    """PWL of a bench clock source (front.pwl): rising edges crossing vdd/2 at T/2 + k T +
    delays[k], falling T/2 later, EDGE_PS 10-90% edges; low before the first edge."""
    return front.pwl(vdd, delays, edge_ps, T_REF)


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


def live_front(c, kit, drivers, ref_wave, div_wave):
    """The cells with the PFD driving the pump, their supplies, the code drivers, the PFD's
    enable, then the front (benches/front.py): ref from REF_WAVE into the IP's ref pin, div from
    the divider's stage clocked by DIV_WAVE."""
    vdd = c["vdd"]
    return f"""{preamble(c, kit)}
{dut(LIVE_PFD, "vcpo", "vcp vc")}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
{drivers}
{pfd_enable(vdd)}
{front.front(vdd, ref_wave, div_wave)}"""


def lock_deck(c, folder, kit, ns, icp=ICP, phases=PHASES_PS, cycles=CYCLES, trim=TRIM):
    vdd = c["vdd"]
    controls = code_levels(trim=trim, icp=icp) | {"en": 1, "pd": 0, "psel1": 0, "psel0": 1, "preset_en": 0}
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
{live_front(c, kit, drivers, clock_pwl(vdd, [0.0] * len(delays)), clock_pwl(vdd, delays, front.DIV_CLOCK_EDGE_PS))}
* ammeter: the pump's current into the filter
vam vcpo vcp 0
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
cl_busy busy 0 5f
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
    then the trim ends at 0.9 V; in a mismatch sample SAMPLE_VCP only (the trim in lock shows
    whether the trim reaches the lock point's threshold)."""
    vcps = SAMPLE_VCP if sample else SPO_VCP
    ends = [] if sample else [(f"t{name}", 0.9, t) for name, t in zip(("lo", "hi"), TRIM_ENDS)]
    return [(f"v{j}", v, TRIM) for j, v in enumerate(vcps)] + ends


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
{live_front(c, kit, drivers, clock_pwl(vdd, [0.0] * (n + 1)), clock_pwl(vdd, [0.0] * (n + 1), front.DIV_CLOCK_EDGE_PS))}
* the pump's output held by the bench through the ammeter (the filter's 236 pF moves < 1 mV a
* cycle); the filter hangs on the held nodes
vam vcpo vcp 0
vcp vcp 0 0.9
vvc vc 0 0.9
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
cl_busy busy 0 5f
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
    then DN steered to vcp. The PFD is off (en low) with ref and div running from the front."""
    vdd = c["vdd"]
    controls = code_levels() | {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "pd": 0, "psel1": 0, "psel0": 1,
                                "pfd_en": 0, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    return f"""* pump bench, transient: the pump's start after cp_en
{preamble(c, kit)}
{dut(FED_PFD, "vcp", PARKED_LPF)}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
vlf lvcp 0 0.9
{drivers}
{front.front(vdd, clock_pwl(vdd, [0.0] * int(START_RUN / T_REF)), clock_pwl(vdd, [0.0] * int(START_RUN / T_REF), front.DIV_CLOCK_EDGE_PS))}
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
    net charge a cycle at aligned inputs at each vcp: -charge / gain, the lock point's t_div -
    t_ref against aligned edges (positive: div's edge later). The worst is the largest in
    magnitude, with its sign."""
    import numpy as np
    v, q = np.asarray(vcp, dtype=float), np.asarray(charges_fc, dtype=float)
    if v.size < 3 or v.size != q.size or not np.all(np.isfinite([*v, *q])):
        raise ngspice.SimulationFailed("offset sweep: too few, unequal or non-finite points")
    if not gain_fc_per_ps > 0:
        raise ngspice.SimulationFailed(f"pump gain {gain_fc_per_ps} fC/ps is not positive")
    k9 = np.flatnonzero(abs(v - 0.9) < 1e-6)
    if k9.size != 1:
        raise ngspice.SimulationFailed("offset sweep has no point at 0.9 V")
    spo = -q / gain_fc_per_ps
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


def near_lock_gain(c, folder, kit, ns, icp=ICP, name="pump_near", trim=TRIM):
    """The pump's gain near lock at code ICP and TRIM: a lock run with div at -10, 0 and +10 ps after
    aligned cycles, and a DC point at vcp 0.9 V. Returns near_figures' dict (A, A, ratio)."""
    folder = pathlib.Path(folder)
    run(dc_deck(c, folder, kit, ns, step=0.1, leakage=False, icp=icp, trim=trim, span=(0.9, 0.9),
                        table=f"{name}_dc.txt"), folder, f"{name}_dc")
    data = ngspice.read_table(folder / f"{name}_dc.txt", ["iup", "idn"])
    vcp, iup = data["iup"]
    idn = data["idn"][1]
    if vcp.size != 1 or abs(vcp[0] - 0.9) > 1e-6:
        raise ngspice.SimulationFailed(f"near-lock DC point: {vcp.size} points, not one at 0.9 V")
    _, m = run(lock_deck(c, folder, kit, ns, icp=icp, trim=trim, phases=NEAR_PS, cycles=NEAR_CYCLES), folder, name,
                       expect=[f"qa{k}" for k in range(NEAR_CYCLES)] + [f"qp{j}" for j in range(len(NEAR_PS))])
    settled_charge([m[f"qa{k}"] * 1e15 for k in range(NEAR_CYCLES)], "near-lock run, aligned cycles")
    return near_figures(NEAR_PS, [m[f"qp{j}"] * 1e15 for j in range(len(NEAR_PS))], iup[0], idn[0])


# ---- TRIM IN LOCK AND RIPPLE: ONE SESSION

def clock_pulse(vdd, delay, edge_ps=REF_EDGE_PS):
    """PULSE of a bench clock source (front.pulse): rising edges crossing vdd/2 at T/2 + k T + DELAY (s)."""
    return front.pulse(vdd, delay, edge_ps, T_REF)


def session_deck(c, kit, ns, icp=ICP, vcp=0.9):
    """PFD, pump and filter from real drivers, ref and div from PULSE sources whose delay the
    session moves between cycles; vcp and vc held through HOLD_OHMS by the bench (released for
    the ripple run); the pump's current into vcp through an ammeter."""
    vdd = c["vdd"]
    controls = code_levels(icp=icp) | {"en": 1, "pd": 0, "psel1": 0, "psel0": 1, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    return f"""* pump bench, trim in lock and ripple: div's delay and the trim moved inside one session
{live_front(c, kit, drivers, clock_pulse(vdd, 0.0), clock_pulse(vdd, 0.0, front.DIV_CLOCK_EDGE_PS))}
* ammeter: the pump's current into the filter
vam vcpo vcp 0
* the filter's outer nodes held at vcp by the bench through {HOLD_OHMS:g} ohm; released to
* {FREE_OHMS:g} ohm for the ripple run
vhold vhold 0 {vcp}
rhold_vcp vhold vcp {HOLD_OHMS:g}
rhold_vc vhold vc {HOLD_OHMS:g}
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
cl_busy busy 0 5f
{ns}
.save i(vam) v(order) v(busy) v(vcp) v(vc) v(vtune) v(nbias) v(ref) v(div) v(xpfd.refi)
.options method=trap reltol=1e-4 chgtol=1e-16
.end
"""


class LockRun:
    """session_deck's ngspice session, a reference cycle at a time. Each transient starts from
    the operating point at its trim and held vcp; div's delay is set before each cycle, at the
    start of its window (3 ns before the reference edge, where div is low at either delay).
    A phase step settles within its first cycle; a trim step inside a running transient does
    not (the servo's gate: the charge a cycle was still 0.17 fC off 60 ns after trim 0 to +8,
    tt, scratch), so every trim starts a transient of its own."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.trim = None
        self.index = 0        # the next cycle of the running transient
        self.delay_ps = None
        self.count = 0
        self.released = False
        self.ref_edge_ps = REF_EDGE_PS   # the edge asked for the next cycles
        self.ref_source_ps = REF_EDGE_PS # the edge the ref source holds
        self.busy_v = []                 # busy at the end of each cycle of the running transient

    def start(self, trim, vcp):
        """A new transient at TRIM with vcp held at VCP; the next cycle is its first."""
        lines = ["delete all", f"alter vhold dc={vcp}", f"alter rhold_vcp = {HOLD_OHMS:g}", f"alter rhold_vc = {HOLD_OHMS:g}"]
        lines += [f"alter v_{b} dc={self.vdd * (1 - lv):.4f}" for b, lv in code_levels(trim).items() if b.startswith("trim")]
        self.session.send(lines)
        self.trim, self.index, self.delay_ps, self.released = trim, 0, None, False
        self.busy_v = []

    def cycle(self, delay_ps):
        """The next cycle with div's source DELAY_PS late against ref's (negative: div leads):
        (charge into vcp over the cycle in fC, the order output's voltage ORDER_READ after the
        edge). busy's voltage at the cycle's end goes to busy_v."""
        if self.trim is None:
            raise ngspice.SimulationFailed("lock run: a cycle asked for before any transient was started")
        k = self.index
        w0, w1 = cycle_window(k)
        self.count += 1
        n = self.count
        lines = []
        if delay_ps != self.delay_ps:
            lines.append(alter_pulse("v_div", front.pulse_values(self.vdd, delay_ps * 1e-12, front.DIV_CLOCK_EDGE_PS, T_REF)))
        if self.ref_edge_ps != self.ref_source_ps:
            lines.append(alter_pulse("v_ref", front.pulse_values(self.vdd, 0.0, self.ref_edge_ps, T_REF)))
        step, largest = SESSION_STEP.split()
        lines += [f"stop when time = {w1:.6e}",
                  f"tran {step} {SESSION_STOP:.3e} 0 {largest}" if k == 0 else "resume",
                  f"meas tran q_{n} integ i(vam) from={w0:.6e} to={w1:.6e}",
                  f"meas tran order_{n} find v(order) at={rise_time(k) + ORDER_READ:.6e}",
                  f"meas tran busy_{n} find v(busy) at={w1 - BUSY_READ_BEFORE:.6e}"]
        values = self.session.send(lines, expect=[f"q_{n}", f"order_{n}", f"busy_{n}"])
        self.index, self.delay_ps, self.ref_source_ps = k + 1, delay_ps, self.ref_edge_ps
        self.busy_v.append(values[f"busy_{n}"])
        return values[f"q_{n}"] * 1e15, values[f"order_{n}"]

    def skews_ps(self):
        """t_div - t_ref at the PFD's pins (vdd/2) in the last cycle run, and t_div - t_refi (the
        ref stage's output inside the PFD), ps: positive where div's edge is later."""
        k = self.index - 1
        w0, w1 = cycle_window(k)
        n = self.count
        half = self.vdd / 2
        v = self.session.send([f"meas tran edge_ref_{n} when v(ref)={half} rise=1 from={w0:.6e} to={w1:.6e}",
                               f"meas tran edge_refi_{n} when v(xpfd.refi)={half} rise=1 from={w0:.6e} to={w1:.6e}",
                               f"meas tran edge_div_{n} when v(div)={half} rise=1 from={w0:.6e} to={w1:.6e}"],
                              expect=[f"edge_ref_{n}", f"edge_refi_{n}", f"edge_div_{n}"])
        return ((v[f"edge_div_{n}"] - v[f"edge_ref_{n}"]) * 1e12, (v[f"edge_div_{n}"] - v[f"edge_refi_{n}"]) * 1e12)

    def release(self):
        """The filter's outer nodes let go: vcp and vc follow the pump from here."""
        self.session.send([f"alter rhold_vcp = {FREE_OHMS:g}", f"alter rhold_vc = {FREE_OHMS:g}"])
        self.released = True

    def record(self, path):
        """vc, vtune, nbias and vcp of the running transient to PATH (wrdata)."""
        self.session.send([f"wrdata {path} v(vc) v(vtune) v(nbias) v(vcp)"])


def alter_pulse(source, values):
    """The control line that gives SOURCE's PULSE the parameters VALUES."""
    return f"alter @{source}[pulse] = [ " + " ".join(f"{x:.6e}" for x in values) + " ]"


def next_delay(points, gain_fc_per_ps):
    """(next div delay in ps, slope used in fC/ps) toward the lock point of one code from its
    cycles so far, POINTS [(delay ps, charge fC)]: a Newton step on the charge a cycle, with the
    slope of the last two cycles where their delays differ by 0.2 ps or more and the slope lies
    within 0.5-2x GAIN, else GAIN. The charge rises with the delay (div later: UP wider)."""
    import math
    if not points or not all(math.isfinite(x) for pair in points for x in pair):
        raise ngspice.SimulationFailed(f"lock step: no or non-finite cycles {points}")
    if not (math.isfinite(gain_fc_per_ps) and gain_fc_per_ps > 0):
        raise ngspice.SimulationFailed(f"lock step: gain {gain_fc_per_ps} fC/ps is not positive")
    slope = gain_fc_per_ps
    if len(points) >= 2:
        (p0, q0), (p1, q1) = points[-2:]
        if abs(p1 - p0) >= 0.2:
            secant = (q1 - q0) / (p1 - p0)
            if 0.5 * gain_fc_per_ps <= secant <= 2 * gain_fc_per_ps:
                slope = secant
    p, q = points[-1]
    return p - q / slope, slope


def predicted_delay(locked, trim):
    """First guess of TRIM's lock point (div delay, ps) from the codes already locked, LOCKED
    {trim: delay}: a line through the two nearest, or from the one along PHASE_PER_CODE_PS;
    aligned edges before any."""
    if not locked:
        return 0.0
    near = sorted(locked, key=lambda t: (abs(t - trim), t))[:2]
    if len(near) == 1:
        return locked[near[0]] + PHASE_PER_CODE_PS * (trim - near[0])
    (t0, t1) = near
    return locked[t0] + (locked[t1] - locked[t0]) * (trim - t0) / (t1 - t0)


class TrimSearch:
    """calibration.trim_sar's ORDER_AT(trim) on the transistor PFD in lock: at each trial code the
    div delay is moved to the code's lock point (the charge a cycle within LOCK_TOL_PS of the
    slope) and the order output read there. In a transient there is no noise, so every settled
    cycle at a lock point gives the same bit: one cycle's bit stands for the RTL's 256 votes
    (cached, so the SAR's votes all read it). A threshold of the order circuit within LOCK_TOL_PS
    of a lock point can read either way, as it would for the RTL's majority under jitter. The
    first cycle of a transient counts: its charge lay within 0.0022 fC (0.4 ps of phase) of the
    next cycle's at the same delay (tt and tt sample 2, scratch). The first trial starts with two
    cycles at aligned edges (the untrimmed charge, which must agree as a held-vcp run's). A code
    whose lock point is not reached in LOCK_CYCLES cycles fails the run."""

    def __init__(self, run, vcp, gain_fc_per_ps):
        self.run, self.vcp, self.gain = run, vcp, gain_fc_per_ps
        self.codes = {}       # trim -> {"bit", "delay_ps", "order_v", "cycles", "first"}
        self.tried = []

    def order_at(self, trim):
        if trim not in self.codes:
            self.codes[trim] = self.lock(trim, first=() if self.codes else (0.0, 0.0))
            self.tried.append(trim)
        return self.codes[trim]["bit"]

    def lock(self, trim, first=(), tol_ps=LOCK_TOL_PS):
        """Lock point of TRIM within TOL_PS: {"bit", "delay_ps", "order_v", "cycles", "first",
        "charge_fc"}. FIRST: delays run first (their charges in "first"); the search then starts
        from this code's last lock point, else a Newton step from the cycles of FIRST, else a
        guess from the codes locked so far."""
        if self.run.trim != trim:
            self.run.start(trim, self.vcp)
        early = [(d, self.run.cycle(d)[0]) for d in first]
        locked = {t: v["delay_ps"] for t, v in self.codes.items()}
        if trim in locked:
            delay = locked[trim]
        elif early:
            delay = next_delay(early, self.gain)[0]
        else:
            delay = predicted_delay(locked, trim)
        points = []
        for _ in range(LOCK_CYCLES):
            if abs(delay) > LOCK_REACH_PS:
                raise ngspice.SimulationFailed(f"trim {trim}: the lock point lies beyond {LOCK_REACH_PS} ps "
                                               f"(next delay {delay:+.1f} ps after {points})")
            charge, volts = self.run.cycle(delay)
            points.append((delay, charge))
            if abs(charge) <= tol_ps * self.gain:
                return {"bit": int(volts > self.run.vdd / 2), "delay_ps": delay, "order_v": volts,
                        "cycles": points, "first": [q for _, q in early], "charge_fc": charge}
            delay, self.gain = next_delay(points, self.gain)
        raise ngspice.SimulationFailed(f"trim {trim}: lock point not reached in {LOCK_CYCLES} cycles: "
                                       + ", ".join(f"{d:+.2f} ps {q:+.4f} fC" for d, q in points))


def order_follows_lock(codes):
    """The order bits must follow the lock points: no code whose bit is 1 (div first) may lock
    with div later by more than 2 LOCK_TOL_PS than a code whose bit is 0 (each lock point is
    known within LOCK_TOL_PS). CODES {trim: {"bit", "delay_ps"}}."""
    ones = [v["delay_ps"] for v in codes.values() if v["bit"] == 1]
    zeros = [v["delay_ps"] for v in codes.values() if v["bit"] == 0]
    if ones and zeros and max(ones) > min(zeros) + 2 * LOCK_TOL_PS:
        raise ngspice.SimulationFailed("the order output does not follow the lock point: "
                                       + ", ".join(f"trim {t:+d} at {v['delay_ps']:+.2f} ps reads {v['bit']}"
                                                   for t, v in sorted(codes.items())))


def trim_in_lock(c, folder, kit, ns, icp=ICP, vcp=0.9, gain_fc_per_ps=None, ripple=False, name="pump_trim"):
    """citrell_trim's algorithm (calibration.trim_sar) on the transistor PFD's order output in
    lock with vcp held at VCP, pump code ICP. GAIN_FC_PER_PS: the first slope of the lock search
    (default: the cell's law at ICP from a 10 uA ibias); the search takes the measured slope
    from its second cycle on. The final code is locked again within FINAL_TOL_PS after a cycle
    at aligned edges. Returns {"trim", "path" [(trial, bit)], "at_end" (the bit never changed:
    the SAR ended at a range end), "q_untrimmed_fc" (trim 0 at aligned edges, the mean of the
    first trial's two aligned cycles, which must agree), "q_trimmed_fc" (the final code at
    aligned edges), "lock_point_ps" (the final code's lock point, t_div - t_ref at the PFD's
    pins: positive where div's edge is later), "lock_point_refi_ps" (t_div - t_refi, against the
    ref stage's output inside the PFD), "delay_trimmed_ps" (the lock point at the bench's
    sources, div's against ref's), "gain_fc_per_ps" (the last slope of the lock search), "codes",
    "cycles", "unclean" (order reads away from the rails), "busy_lock_v" (busy at the end of
    each cycle at the final code's lock point)} and, with RIPPLE, "ripple": the free filter's
    record (t, vc, vtune, nbias, vcp), its window (whole cycles, each in lock) and the charges of
    its cycles."""
    import numpy as np
    folder = pathlib.Path(folder)
    gain = gain_fc_per_ps if gain_fc_per_ps is not None else calibration.pump_law(icp) * 1e3
    with ngspice.Session(session_deck(c, kit, ns, icp, vcp), folder, name) as session:
        lock = LockRun(session, c["vdd"])
        search = TrimSearch(lock, vcp, gain)
        final = calibration.trim_sar(search.order_at)
        path = [(t, search.codes[t]["bit"]) for t in search.tried]
        order_follows_lock(search.codes)
        if path[0][0] != 0:
            raise ngspice.SimulationFailed(f"trim search: its first trial is trim {path[0][0]}, not 0")
        untrimmed = settled_charge(search.codes[0]["first"], "trim 0 at aligned edges")
        settled = search.lock(final, first=(0.0,), tol_ps=FINAL_TOL_PS)
        pins, inner = lock.skews_ps()
        in_lock = lock.busy_v[-(len(settled["cycles"]) + len(settled["first"])):]
        out = {"trim": final, "path": path, "at_end": int(len({b for _, b in path}) == 1),
               "q_untrimmed_fc": untrimmed, "q_trimmed_fc": settled["first"][0],
               "lock_point_ps": pins, "lock_point_refi_ps": inner, "delay_trimmed_ps": settled["delay_ps"],
               "gain_fc_per_ps": search.gain, "codes": search.codes, "cycles": lock.count,
               "unclean": [(t, v["order_v"]) for t, v in search.codes.items()
                           if min(v["order_v"], c["vdd"] - v["order_v"]) > ORDER_CLEAR * c["vdd"]]}
        if ripple:
            lock.release()
            charges = [lock.cycle(settled["delay_ps"])[0] for _ in range(RIPPLE_WARM + RIPPLE_CYCLES)]
            if any(abs(q) > LOCK_TOL_PS * search.gain for q in charges):
                raise ngspice.SimulationFailed(f"ripple run: the free filter left lock (charge a cycle {charges} fC)")
            in_lock += lock.busy_v[-len(charges):]
            last = lock.index - 1
            window = (cycle_window(last - RIPPLE_CYCLES + 1)[0], cycle_window(last)[1])
            lock.record(folder / f"{name}_ripple.txt")
            table = ngspice.read_table(folder / f"{name}_ripple.txt", ["vc", "vtune", "nbias", "vcp"])
            t = table["vc"][0]
            if not all(np.array_equal(table[k][0], t) for k in table):
                raise ngspice.SimulationFailed("ripple record: its columns do not share one time axis")
            out["ripple"] = {"t": t, **{k: table[k][1] for k in table}, "window": window, "charges": charges}
    out["busy_lock_v"] = in_lock
    return out


def lock_point(run, delay_ps, gain_fc_per_ps, tol_ps=FINAL_TOL_PS):
    """The div delay (ps, at the sources) where the charge a cycle is within TOL_PS of the slope,
    by Newton steps from DELAY_PS in the running transient: (delay, slope, cycles)."""
    points = []
    gain = gain_fc_per_ps
    for _ in range(LOCK_CYCLES):
        if abs(delay_ps) > LOCK_REACH_PS:
            raise ngspice.SimulationFailed(f"lock point beyond {LOCK_REACH_PS} ps (next delay {delay_ps:+.1f} ps after {points})")
        charge = run.cycle(delay_ps)[0]
        points.append((delay_ps, charge))
        if abs(charge) <= tol_ps * gain:
            return delay_ps, gain, points
        delay_ps, gain = next_delay(points, gain)
    raise ngspice.SimulationFailed(f"lock point not reached in {LOCK_CYCLES} cycles: "
                                   + ", ".join(f"{d:+.2f} ps {q:+.4f} fC" for d, q in points))


def flip_point(run, centre_ps, step_ps=FLIP_STEP_PS, tol_ps=FLIP_TOL_PS, most=FLIP_CYCLES):
    """The div delay (ps, at the sources) where the order output changes, one cycle a trial:
    steps of STEP_PS from CENTRE_PS until the bit changes, then bisection until the bracket is
    TOL_PS or less; (its midpoint, the trials). Order reads 1 while div's edge comes first, so
    the bit falls as the delay grows. More than MOST cycles, or a bit that rises with the delay,
    fail."""
    tried = []

    def bit(delay):
        if len(tried) >= most:
            raise ngspice.SimulationFailed(f"order flip not found in {most} cycles: "
                                           + ", ".join(f"{d:+.3f} ps:{b}" for d, b in tried))
        volts = run.cycle(delay)[1]
        tried.append((delay, int(volts > run.vdd / 2)))
        return tried[-1][1]

    first = bit(centre_ps)
    direction = 1 if first else -1
    near, far = centre_ps, centre_ps + direction * step_ps
    while bit(far) == first:
        near, far = far, far + direction * step_ps
    lo, hi = sorted((near, far))
    while hi - lo > tol_ps:
        mid = (lo + hi) / 2
        if bit(mid):
            lo = mid
        else:
            hi = mid
    ones = [d for d, b in tried if b]
    zeros = [d for d, b in tried if not b]
    if ones and zeros and max(ones) > min(zeros):
        raise ngspice.SimulationFailed("the order bit does not fall with the delay: "
                                       + ", ".join(f"{d:+.3f} ps:{b}" for d, b in sorted(tried)))
    return (lo + hi) / 2, tried


def busy_bit(volts, vdd, what):
    """busy's logic level from its voltage; a read away from both rails fails."""
    if min(volts, vdd - volts) > ORDER_CLEAR * vdd:
        raise ngspice.SimulationFailed(f"busy {what} reads {volts:.3f} V, away from both rails")
    return int(volts > vdd / 2)


def front_and_busy(c, folder, kit, ns, trim, delay_ps, gain_fc_per_ps, icp=ICP, vcp=0.9, edges=front.EDGES_PS,
                   name="pump_front"):
    """At code TRIM with vcp held at VCP, one session: for each ref edge of EDGES (ps, 10-90%) the
    zero-charge point, found from DELAY_PS (the lock point at the sources), and the order's flip
    point; then busy with div BUSY_OFFSET_PS late and early, each in a transient from the
    operating point. Returns {"edges": {edge: {"lock_ps", "lock_refi_ps", "flip_ps",
    "flip_refi_ps", "delay_ps", "flip_delay_ps", "cycles", "tried"}}, "busy_late", "busy_early",
    "busy_late_v", "busy_early_v"}; points are t_div - t_ref at the PFD's pins (and against refi),
    delays at the sources."""
    folder = pathlib.Path(folder)
    vdd = c["vdd"]
    out = {"edges": {}}
    with ngspice.Session(session_deck(c, kit, ns, icp, vcp), folder, name) as session:
        run = LockRun(session, vdd)
        gain = gain_fc_per_ps
        if edges:
            run.start(trim, vcp)
        for edge in edges:
            run.ref_edge_ps = edge
            first = run.count
            delay, gain, _ = lock_point(run, delay_ps, gain)
            pins, inner = run.skews_ps()
            flip, tried = flip_point(run, delay)
            out["edges"][edge] = {"lock_ps": pins, "lock_refi_ps": inner, "flip_ps": pins + flip - delay,
                                  "flip_refi_ps": inner + flip - delay, "delay_ps": delay, "flip_delay_ps": flip,
                                  "cycles": run.count - first, "tried": tried}
            delay_ps = delay
        for key, offset in (("late", BUSY_OFFSET_PS), ("early", -BUSY_OFFSET_PS)):
            run.ref_edge_ps = REF_EDGE_PS
            run.start(trim, vcp)
            for _ in range(BUSY_CYCLES):
                run.cycle(offset)
            out[f"busy_{key}_v"] = run.busy_v[-1]
            out[f"busy_{key}"] = busy_bit(run.busy_v[-1], vdd, f"with div {offset:+g} ps")
    return out


def ripple_amplitudes(t, v, start, stop, freqs):
    """Amplitude (peak, V) of each of FREQS (Hz) in V(T) over [START, STOP], after removing a
    straight line: (2 / T) |integral of (v - line) exp(-j 2 pi f t) dt|, by the trapezoid rule
    on the simulator's own (uneven) time points, the window's ends interpolated. The line's
    slope is the least-squares slope of the means over each period of the lowest frequency, its
    level the window's mean;
    which no harmonic of it moves (a least-squares line through the points would take part of
    the fundamental: a sine over whole periods is not orthogonal to time). The window must hold
    two or more periods of the lowest frequency and whole periods of every frequency, and the
    record must cover it."""
    import numpy as np
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 20 or t.size != v.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ngspice.SimulationFailed("ripple record: too few, unequal or non-finite points")
    if np.any(np.diff(t) < 0):
        raise ngspice.SimulationFailed("ripple record: time runs backwards")
    span = stop - start
    slack = 1e-6 * span     # the run stops on the window's end, which rounding may leave a femtosecond short
    if not (stop > start and t[0] <= start + slack and t[-1] >= stop - slack):
        raise ngspice.SimulationFailed(f"ripple record {t[0]:.4e}-{t[-1]:.4e} s does not cover {start:.4e}-{stop:.4e} s")
    freqs = list(freqs)
    for f in freqs:
        if not (f > 0 and abs(span * f - round(span * f)) < 1e-6 and round(span * f) >= 1):
            raise ngspice.SimulationFailed(f"ripple window of {span:.4e} s holds no whole number of periods of {f:g} Hz")
    periods = round(span * min(freqs))
    if periods < 2:
        raise ngspice.SimulationFailed(f"ripple window holds {periods} period of {min(freqs):g} Hz, fewer than two")
    edges = start + np.arange(periods + 1) * span / periods
    inside = (t > start) & (t < stop)
    tw = np.unique(np.concatenate([edges, t[inside]]))
    vw = np.interp(tw, t, v)
    if tw.size < 20:
        raise ngspice.SimulationFailed(f"ripple window holds {tw.size} points")
    h = np.diff(tw)
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        k = (tw >= a) & (tw <= b)
        means.append(np.trapezoid(vw[k], tw[k]) / (b - a))
    slope = np.polyfit((edges[:-1] + edges[1:]) / 2 - start, means, 1)[0]
    weight = np.zeros_like(tw)
    weight[:-1] += h / 2
    weight[1:] += h / 2
    x = tw - start
    rest = vw - slope * x
    rest = rest - np.sum(weight * rest) / span   # the mean too: the rule is not exact on a constant
    return [float(2 / span * abs(np.sum(weight * rest * np.exp(-2j * np.pi * f * x)))) for f in freqs]


def spur_dbc(kvco_hz_per_v, ripple_v, fref=calibration.FREF):
    """Reference spur in dBc from vc ripple of amplitude RIPPLE_V at FREF through KVCO (narrowband
    FM: each sideband beta / 2 = Kvco a1 / (2 fref) of the carrier)."""
    import math
    values = (kvco_hz_per_v, ripple_v, fref)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise ngspice.SimulationFailed(f"spur: Kvco {kvco_hz_per_v!r} Hz/V, ripple {ripple_v!r} V, fref {fref!r} Hz must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * fref))


# ---- THE RING'S GAIN: BAND OF 1 GHZ AND KVCO AT VC 0.9 V

def model_bench():
    """benches/model.py as a module (its ring fixture and window control lines)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", pathlib.Path(__file__).resolve().parent / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_deck(c):
    """The ring, citrell_bias and three citrell_buf: the model bench's fixture at band 32 and vc
    0.9 V, its bias block in this bench's place and form (first, so drawn as in this bench's
    other decks)."""
    vdd = c["vdd"]
    first = ["* the bias block first, as in this bench's other decks (one mismatch draw a sample)", BIAS,
             f"vdd_bias vddb 0 {vdd}", "v_psel1 psel1 0 0", f"v_psel0 psel0 0 {vdd}"]
    bench = model_bench()
    return bench, bench.fixture(c, c["temp"], 32, 0.9, save=("v(vpreset)",), first=first) + "\n.end\n"


class RingRun:
    """ring_deck's session, window by window with the model bench's window lines (each moved on
    while its first and last periods differ by more than RUN_FLAT); the frequency over the whole
    periods of stage 2's differential output in each window."""

    def __init__(self, session, bench, vdd):
        self.session, self.bench, self.vdd = session, bench, vdd
        self.k = 0
        self.band = 32

    def window(self, settle, win, first=False):
        b = self.bench
        self.k += 1
        k = self.k
        v = self.session.send(b.window_lines(k, settle, win, first, SESSION_STOP) + ["print flat", "print f"],
                              expect=[f"wa_{k}", f"wb_{k}", "flat", "f"])
        a, z, f_last = v[f"wa_{k}"], v[f"wb_{k}"], v["f"]
        if not (f_last > 0 and z > a):
            raise ngspice.SimulationFailed(f"ring window {k}: frequency {f_last} Hz over {a:.4e}-{z:.4e} s")
        if v["flat"] > b.WINDOW_FLAT:
            raise ngspice.SimulationFailed(f"ring window {k} (band {self.band}): first and last periods differ by "
                                           f"{100 * v['flat']:.2f}% (not settled)")
        periods = int((z - a) * f_last) - 1
        if periods < 2:
            raise ngspice.SimulationFailed(f"ring window {k}: {periods} whole periods")
        w = self.session.send([f"meas tran xa_{k} when d=0 cross=1 from={a:.6e} to={z:.6e}",
                               f"meas tran xb_{k} when d=0 cross={2 * periods + 1} from={a:.6e} to={z:.6e}"],
                              expect=[f"xa_{k}", f"xb_{k}"])
        return periods / (w[f"xb_{k}"] - w[f"xa_{k}"])

    def set_band(self, band):
        self.session.send(self.bench.set_band_lines(self.vdd, str(band)))
        self.band = band

    def set_vc(self, vc):
        self.session.send([f"alter vvc dc = {vc}"])


def ring_gain(c, folder, name="pump_ring"):
    """The band of 1.0 GHz by calibration.band_search on counts from the ring's frequency at the
    centre preset (its voltage from the operating point), each read in a window after its band
    change with the model bench's scan settling (the first from the operating point); then on
    that band vc at KVCO_VC, each read KVCO_SETTLE or more after its step. The model bench reads
    a scan window near 1.0 GHz again 25 ns on (a band change's tail moves a count by about
    one); this bench does not: where two bands lie within a count of equally near, it may
    take the other, whose slope differs by about 3% (108 / 111 / 114 MHz/V over 0.3-1.5 V at
    bands 6 / 7 / 8, the ring bench's tt table). Returns {"band", "path", "preset_v",
    "kvco_hz_per_v", "f_lo", "f_hi"}."""
    bench, deck = ring_deck(c)
    with ngspice.Session(deck, folder, name) as session:
        v = session.send(["op", "let preset = v(vpreset)", "print preset"], expect=["preset"])
        preset = v["preset"]
        if not 0.75 < preset < 1.05:
            raise ngspice.SimulationFailed(f"centre preset {preset:.4f} V outside the presets' span")
        session.send([f"alter vvc dc = {preset:.6f}", "setplot const", "let t = 0"])
        ring = RingRun(session, bench, c["vdd"])
        calls = []

        def count_at(band):
            calls.append(band)
            if len(calls) == 1:
                if band != 32:
                    raise ngspice.SimulationFailed(f"the band search starts at band {band}, the fixture at 32")
                f = ring.window(bench.START_SETTLE, bench.SCAN_WIN, first=True)
            else:
                if band != ring.band:
                    ring.set_band(band)
                f = ring.window(bench.SCAN_SETTLE.get(len(calls), bench.SCAN_SETTLE[7]), bench.SCAN_WIN)
            return measure.count(f, calibration.BAND_CYCLES, calibration.N_RATIO, calibration.FREF)

        found = calibration.band_search(count_at)
        if found.cal_fail:
            raise ngspice.SimulationFailed(f"band search fails: {found.reason} (path {found.path})")
        freqs = []
        before = preset
        for vc in KVCO_VC:
            settle = bench.vc_settle(abs(vc - before))
            before = vc
            if found.band != ring.band:
                ring.set_band(found.band)
                settle = max(settle, bench.NEAR_SETTLE)
            ring.set_vc(vc)
            freqs.append(ring.window(max(settle, KVCO_SETTLE), KVCO_WIN))
    kvco = (freqs[1] - freqs[0]) / (KVCO_VC[1] - KVCO_VC[0])
    if not kvco > 0:
        raise ngspice.SimulationFailed(f"the ring's frequency does not rise with vc on band {found.band}: {freqs} Hz at {KVCO_VC} V")
    return {"band": found.band, "path": found.path, "preset_v": preset, "kvco_hz_per_v": kvco,
            "f_lo": freqs[0], "f_hi": freqs[1]}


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


def cpu_s():
    """CPU seconds of this process's finished children (every ngspice run and session)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def front_figures(c, folder, kit, ns, trim, cost, edges):
    """At a corner, front_and_busy at the trimmed code: busy with div late and early, and for
    each ref edge of EDGES the zero-charge and flip points; lines printed, figures returned."""
    mark = cpu_s()
    found = front_and_busy(c, folder, kit, ns, trim["trim"], trim["delay_trimmed_ps"], trim["gain_fc_per_ps"],
                           edges=edges)
    cost["front"] = cpu_s() - mark
    out = {"busy_late": found["busy_late"], "busy_early": found["busy_early"]}
    print(f"busy with div {BUSY_OFFSET_PS:+d} / {-BUSY_OFFSET_PS:+d} ps at the sources: "
          f"{found['busy_late_v']:.3f} / {found['busy_early_v']:.3f} V", flush=True)
    points = found["edges"]
    for edge, p in points.items():
        print(f"ref edge {edge} ps: zero charge at {p['lock_ps']:+.2f} ps, order flips at {p['flip_ps']:+.2f} ps "
              f"(t_div - t_ref at the pins; against refi {p['lock_refi_ps']:+.2f} / {p['flip_refi_ps']:+.2f} ps), "
              f"{p['cycles']} cycles; flip trials " + " ".join(f"{d:+.3f}:{b}" for d, b in p["tried"]), flush=True)
        out[f"lock_point_e{edge}_ps"] = p["lock_ps"]
        out[f"arbiter_flip_e{edge}_ps"] = p["flip_ps"]
    if points:
        locks = [p["lock_ps"] for p in points.values()]
        flips = [p["flip_ps"] for p in points.values()]
        out["front_match_ps"] = max(abs(p["lock_ps"] - p["flip_ps"]) for p in points.values())
        out["lock_point_move_ps"] = max(locks) - min(locks)
        out["arbiter_flip_move_ps"] = max(flips) - min(flips)
    return out


def lock_figures(c, folder, kit, ns, gain_fc_per_ps, cost):
    """The trim in lock, the ripple with the filter free at its lock point, the ring's gain and
    the spur; their lines printed, their figures returned."""
    mark = cpu_s()
    trim = trim_in_lock(c, folder, kit, ns, gain_fc_per_ps=gain_fc_per_ps, ripple=True)
    cost["trim"] = cpu_s() - mark
    print("trim path (trial: order bit, 1 = div's edge first, UP too strong): "
          + " ".join(f"{t:+d}:{b}" for t, b in trim["path"]) + f", final {trim['trim']:+d}"
          + f", {trim['cycles']} cycles in lock", flush=True)
    for t, volts in trim["unclean"]:
        print(f"trim {t:+d}: order read {volts:.3f} V, away from both rails", flush=True)
    busy = [busy_bit(v, c["vdd"], "in lock") for v in trim["busy_lock_v"]]
    print(f"lock point at trim {trim['trim']:+d}: {trim['lock_point_ps']:+.2f} ps t_div - t_ref at the pins, "
          f"{trim['lock_point_refi_ps']:+.2f} ps against refi, {trim['delay_trimmed_ps']:+.2f} ps at the sources; "
          f"busy over its {len(busy)} cycles in lock " + "".join(map(str, busy)), flush=True)
    rec = trim["ripple"]
    fref = calibration.FREF
    harmonics = [k * fref for k in RIPPLE_HARMONICS]
    vc = ripple_amplitudes(rec["t"], rec["vc"], *rec["window"], harmonics)
    vtune = ripple_amplitudes(rec["t"], rec["vtune"], *rec["window"], [fref])[0]
    nbias = ripple_amplitudes(rec["t"], rec["nbias"], *rec["window"], [fref])[0]
    mark = cpu_s()
    ring = ring_gain(c, folder)
    cost["ring"] = cpu_s() - mark
    print("band search path (band:count, 1024 cycles at the centre preset "
          f"{ring['preset_v']:.4f} V): " + " ".join(f"{b}:{n}" for b, n in ring["path"]), flush=True)
    figures = {
        "trim_code": trim["trim"],
        "trim_at_end": trim["at_end"],
        "q_trimmed_fc": trim["q_trimmed_fc"],
        "lock_point_ps": trim["lock_point_ps"],
        "lock_point_refi_ps": trim["lock_point_refi_ps"],
        "busy_lock": max(busy),
        "vc_ripple_mv": vc[0] * 1e3,
    }
    figures |= {f"vc_ripple_{k}x_mv": a * 1e3 for k, a in zip(RIPPLE_HARMONICS[1:], vc[1:])}
    figures |= {
        "vtune_ripple_mv": vtune * 1e3,
        "nbias_ripple_mv": nbias * 1e3,
        "band_1ghz": ring["band"],
        "kvco_mhz_per_v": ring["kvco_hz_per_v"] / 1e6,
        "ref_spur_dbc": spur_dbc(ring["kvco_hz_per_v"], vc[0], fref),
    }
    return trim, figures


def sample_figures(c, folder, kit, ns, cost):
    """A mismatch sample: what mismatch bears on, the pump's UP/DN currents at three vcp points,
    the untrimmed charge with vcp held there, the trim in lock, the ripple, the ring's gain and
    the spur; the pulse, linearity and start runs are corner figures."""
    mark = cpu_s()
    run(dc_deck(c, folder, kit, ns, step=SAMPLE_DC_STEP, leakage=False), folder, "pump_dc")
    cost["dc"] = cpu_s() - mark
    data = ngspice.read_table(folder / "dc.txt", ["iup", "idn"])
    vcp, iup = data["iup"]
    up9, dn9, mismatch9 = mismatch_0v9(vcp, iup, data["idn"][1])
    plan = held_plan(True)
    mark = cpu_s()
    _, s = run(spo_deck(c, folder, kit, ns, plan), folder, "pump_spo", expect=held_measures(plan))
    cost["held"] = cpu_s() - mark
    q = held_charges(s, plan)
    trim, lock = lock_figures(c, folder, kit, ns, (up9 + dn9) / 2 * 1e3, cost)
    return {
        "icp_up_ua": up9 * 1e6,
        "icp_dn_ua": dn9 * 1e6,
        "cp_mismatch_0v9_pct": mismatch9,
        "q_vcp_lo_fc": q["v0"],
        "q_0v9_fc": trim["q_untrimmed_fc"],
        "q_vcp_hi_fc": q["v1"],
    } | lock


def corner_figures(c, folder, kit, ns, cost):
    import numpy as np
    vdd = c["vdd"]
    mark = cpu_s()
    run(dc_deck(c, folder, kit, ns), folder, "pump_dc")
    cost["dc"] = cpu_s() - mark
    data = ngspice.read_table(folder / "dc.txt", ["iup", "idn", "ioff"])
    vcp, iup = data["iup"]
    up9, dn9, mismatch, error = dc_figures(vcp, iup, data["idn"][1])
    _, _, mismatch9 = mismatch_0v9(vcp, iup, data["idn"][1])
    ioff = data["ioff"][1]

    mark = cpu_s()
    _, m = run(lock_deck(c, folder, kit, ns), folder, "pump_tran",
                       expect=["i_pfd", "i_cp", "i_bias"] + [f"qa{k}" for k in range(CYCLES)]
                       + [f"upw{k}" for k in range(CYCLES)] + [f"dnw{k}" for k in range(CYCLES)]
                       + [f"qp{j}" for j in range(len(PHASES_PS))])
    cost["phase"] = cpu_s() - mark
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
    mark = cpu_s()
    _, s = run(spo_deck(c, folder, kit, ns, plan), folder, "pump_spo", expect=held_measures(plan))
    cost["held"] = cpu_s() - mark
    q = held_charges(s, plan)
    qv = [q[f"v{j}"] for j in range(len(SPO_VCP))]
    spo_worst, spo9, spo_lo, spo_hi = spo_figures(SPO_VCP, qv, gain)

    mark = cpu_s()
    run(start_deck(c, folder, kit, ns), folder, "pump_start")
    cost["start"] = cpu_s() - mark
    sides = []
    for side, dc in (("up", up9), ("dn", dn9)):
        st = ngspice.read_table(folder / f"start_{side}.txt", ["i", "en"])
        sides.append((*st["i"], st["en"][1], dc))
    start = start_time(sides, vdd)

    trim, lock = lock_figures(c, folder, kit, ns, gain, cost)
    lock |= front_figures(c, folder, kit, ns, trim, cost, front.EDGES_PS if c["name"] in FRONT_CORNERS else ())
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
        "static_phase_ps": -charge / gain,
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
    } | lock


def main():
    import os
    c = ngspice.corner()
    folder = pathlib.Path(c["dir"]) / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = c["netlist"].read_text()
    for cell in ("citrell_pfd", "citrell_cp", "citrell_lpf", "citrell_bias", "citrell_ring", "citrell_buf"):
        if f".subckt {cell} " not in netlist.lower():
            raise ngspice.SimulationFailed(f"{cell} is not in the bench netlist {c['netlist']}")
    title = c["header"].read_text().split("\n", 1)[0]
    sample = sample_of(os.environ.get("SIGNOFF_SEED", ""), title)
    kit = ngspice.kit_cells(KIT, folder)
    ns = nodeset(netlist)
    cost = {}
    figures = (sample_figures if sample else corner_figures)(c, folder, kit, ns, cost)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in cost.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"bench_cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationFailed as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
