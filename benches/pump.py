"""Pump bench: PFD, charge pump, loop filter and bias block on transistors, from real drivers.

Two ngspice runs on the corner signoff gives (figures from the schematic: transistors with
junction areas and estimated wire loads):

  1. DC, one session: the pump's output held by a bench source swept over vcp 0.3-1.5 V, its
     controls (up/upb/dn/dnb, en, trim, icp) driven by kit inverters, ibias from citrell_bias.
     Sweeps with UP steered to vcp (DN to the dump node), then DN steered to vcp, then en low
     with both switches on vcp (leakage).
       icp_up_ua, icp_dn_ua        at vcp 0.9 V
       cp_mismatch_worst_pct       worst |Iup - Idn| / Idn(0.9 V) over the sweep
       cp_current_err_worst_pct    worst departure of either current from its 0.9 V value
       cp_off_na                   worst |current| into vcp with en low (both switches on vcp)
  2. Transient in lock: ref and div from one pulse shape (50 ps edges behind 100 ohm, kit
     inverters), aligned; PFD into the pump into the filter, filter nodes started at 0.9 V;
     the pump's current into the filter read through a 0 V ammeter.
       cp_charge_fc                net charge into vcp per reference cycle (mean of 20)
       pfd_up_width_ps, pfd_dn_width_ps, pfd_min_pulse_ps   UP and DN pulse widths at vdd/2,
                                   each on its vcp-side switch gate (upb low, dn high)
       static_phase_ps             the ref-to-div offset that cancels that charge,
                                   cp_charge / Icp (positive: ref must lag div)
       pump_power_mw               PFD + pump supply power over the window (the bias block's
                                   own is printed apart as bias_power_mw)

Codes: icp = 0101 (15 of 30 units: 5.0 uA from an exact 10 uA ibias), trim = 00000, psel = 01.
The reference-spur figure waits for the trim logic and is not printed here.
Exits non-zero when any simulation or measure fails.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402

T_REF = 10e-9
ICP = 0b0101          # ibias x 15/30 (5.0 uA from 10 uA)
TRIM = 0
VCP_LO, VCP_HI, VCP_STEP = 0.3, 1.5, 0.05
CYCLES = 20           # measured cycles of the lock run
SKIP = 10             # cycles for the servo and filter to settle first
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
# A start for the level shifter's degeneration chain in citrell_bias: from an all-zero guess
# Newton's first steps overflow the xhigh_po body expression there (an ngspice error).
NODESET = ".nodeset v(xbias.sn)=0.3 v(xbias.snm)=0.2 v(xbias.snn)=0.1"


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_levels():
    levels = {f"icp{3 - k}": b for k, b in enumerate(bits(ICP, 4))}
    levels |= {f"trim{4 - k}": b for k, b in enumerate(bits(TRIM & 31, 5))}
    return levels


def driven(name, level, vdd):
    """A static control through a kit inverter: the source holds the complement."""
    return (f"v_{name} s_{name} 0 {vdd * (1 - level):.4f}\n"
            f"x_{name} s_{name} 0 0 vio vio {name} sky130_fd_sc_hd__inv_1")


def preamble(c, kit):
    return f""".include {c['header']}
.include {c['netlist']}
.include {kit}
vdd_io vio 0 {c['vdd']}
"""


def dc_deck(c, folder, kit):
    vdd = c["vdd"]
    controls = code_levels() | {"en": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1,
                                "pd": 0, "psel1": 0, "psel0": 1}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    table = folder / "dc.txt"
    return f"""* pump bench, DC: pump currents against vcp
{preamble(c, kit)}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
{drivers}
* the pump's output held by the bench (the outside world) at the swept voltage
vcp vcp 0 0.9
xcp vddc 0 en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
* the bias block's level-shifter input held at the filter's mid value (it sets vtune only)
vvc vc 0 0.9
xbias vddb 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
* the bias block's ring-side outputs loaded by estimated gate and wire capacitance
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
{NODESET}
.options method=trap
.control
set num_threads=1
dc vcp {VCP_LO} {VCP_HI + 1e-6} {VCP_STEP}
let iup = i(vcp)
alter v_up dc={vdd}
alter v_upb dc=0
alter v_dn dc=0
alter v_dnb dc={vdd}
dc vcp {VCP_LO} {VCP_HI + 1e-6} {VCP_STEP}
let idn = -i(vcp)
alter v_en dc={vdd}
alter v_dn dc=0
alter v_dnb dc={vdd}
alter v_up dc=0
alter v_upb dc={vdd}
dc vcp {VCP_LO} {VCP_HI + 1e-6} {VCP_STEP}
let ioff = i(vcp)
wrdata {table} dc1.iup dc2.idn dc3.ioff
.endc
.end
"""


def tran_deck(c, folder, kit):
    vdd = c["vdd"]
    controls = code_levels() | {"en": 1, "pd": 0, "psel1": 0, "psel0": 1, "preset_en": 0}
    drivers = "\n".join(driven(n, v, vdd) for n, v in controls.items())
    t0 = SKIP * T_REF + 2e-9
    t1 = t0 + CYCLES * T_REF
    edge = 50e-12
    # ref and div: the same edges from two sources, inverted twice by kit cells (1 ns first edge)
    src = f"pulse({vdd} 0 1n {edge} {edge} {T_REF / 2 - edge:.4e} {T_REF:.4e})"
    meas = [f"meas tran q_net integ i(vam) from={t0:.6e} to={t1:.6e}",
            f"meas tran i_pfd avg i(vdd_pfd) from={t0:.6e} to={t1:.6e}",
            f"meas tran i_cp avg i(vdd_cp) from={t0:.6e} to={t1:.6e}",
            f"meas tran i_bias avg i(vdd_b) from={t0:.6e} to={t1:.6e}"]
    for k in range(CYCLES):
        n = SKIP + 1 + k
        meas.append(f"meas tran upw{k} trig v(upb) val={vdd / 2} fall={n} targ v(upb) val={vdd / 2} rise={n}")
        meas.append(f"meas tran dnw{k} trig v(dn) val={vdd / 2} rise={n} targ v(dn) val={vdd / 2} fall={n}")
    meas = "\n".join(meas)
    return f"""* pump bench, transient: PFD, pump and filter in lock, ref and div aligned
{preamble(c, kit)}
vdd_pfd vddp 0 {vdd}
vdd_cp vddc 0 {vdd}
vdd_b vddb 0 {vdd}
{drivers}
vref rsrc 0 {src}
rref rsrc rin 100
xref1 rin 0 0 vio vio rmid sky130_fd_sc_hd__inv_2
xref2 rmid 0 0 vio vio ref sky130_fd_sc_hd__inv_2
vdiv dsrc 0 {src}
rdiv dsrc din 100
xdiv1 din 0 0 vio vio dmid sky130_fd_sc_hd__inv_2
xdiv2 dmid 0 0 vio vio div sky130_fd_sc_hd__inv_2
xpfd vddp 0 en ref div up upb dn dnb order citrell_pfd
xcp vddc 0 en up upb dn dnb vcpo ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
* ammeter: the pump's current into the filter
vam vcpo vcp 0
xlpf vddc 0 vcp vc vpreset preset_en citrell_lpf
xbias vddb 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
cl_vtune vtune 0 100f
cl_nbias nbias 0 100f
cl_order order 0 5f
.ic v(vcp)=0.9 v(vc)=0.9 v(xlpf.n1)=0.9
{NODESET}
* reltol 1e-4: at ngspice's default 1e-3 the charge a cycle against phase offset is a staircase
* with +-0.1 fC jumps (scratch sweep of the ref-to-div offset, tt), the size of what is measured
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 2p {t1 + 1e-9:.6e} 0 5p
{meas}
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


def main():
    c = ngspice.corner()
    folder = pathlib.Path(c["dir"]) / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = c["netlist"].read_text()
    for cell in ("citrell_pfd", "citrell_cp", "citrell_lpf", "citrell_bias"):
        if f".subckt {cell} " not in netlist.lower():
            raise ngspice.SimulationFailed(f"{cell} is not in the bench netlist {c['netlist']}")
    kit = ngspice.kit_cells(KIT, folder)

    ngspice.run(dc_deck(c, folder, kit), folder, "pump_dc")
    import numpy as np
    data = ngspice.read_table(folder / "dc.txt", ["iup", "idn", "ioff"])
    vcp, iup = data["iup"]
    up9, dn9, mismatch, error = dc_figures(vcp, iup, data["idn"][1])
    ioff = data["ioff"][1]

    _, m = ngspice.run(tran_deck(c, folder, kit), folder, "pump_tran",
                       expect=["q_net", "i_pfd", "i_cp", "i_bias"]
                       + [f"upw{k}" for k in range(CYCLES)] + [f"dnw{k}" for k in range(CYCLES)])
    upw = np.array([m[f"upw{k}"] for k in range(CYCLES)])
    dnw = np.array([m[f"dnw{k}"] for k in range(CYCLES)])
    if min(upw.min(), dnw.min()) <= 0 or max(upw.max(), dnw.max()) > T_REF / 2:
        raise ngspice.SimulationFailed(f"implausible pulse widths: up {upw.min():.3e}-{upw.max():.3e}, dn {dnw.min():.3e}-{dnw.max():.3e}")
    charge = m["q_net"] / CYCLES
    vdd = c["vdd"]
    p_pump = -(m["i_pfd"] + m["i_cp"]) * vdd
    p_bias = -m["i_bias"] * vdd

    figures = {
        "icp_up_ua": up9 * 1e6,
        "icp_dn_ua": dn9 * 1e6,
        "cp_mismatch_worst_pct": mismatch,
        "cp_current_err_worst_pct": error,
        "cp_off_na": max(abs(ioff)) * 1e9,
        "cp_charge_fc": charge * 1e15,
        "pfd_up_width_ps": upw.mean() * 1e12,
        "pfd_dn_width_ps": dnw.mean() * 1e12,
        "pfd_min_pulse_ps": min(upw.min(), dnw.min()) * 1e12,
        "static_phase_ps": charge / dn9 * 1e12,
        "pump_power_mw": p_pump * 1e3,
        "bias_power_mw": p_bias * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationFailed as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
