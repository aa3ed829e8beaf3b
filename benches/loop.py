"""Loop bench: Citrell's closed loop at the corner signoff gives, spread off, from preset codes
and voltages, as the specification's composite (Check).

The whole transistor loop settling from a 1 ns phase error costs far more than 30 minutes a
corner (measured: doc/loop-cost.md), so this bench runs the composite that the specification
puts in its place, and names the run of each figure:

  1. fit (schematic): the transistor bias, ring and three buffers, open loop, at three control
     voltages: the ring frequency f(vc) as a quadratic, the control voltage of 1.0 GHz
     (vc_lock_v) and the local gain there (kvco_mhz_per_v).
  2. transistors alone, started in lock (schematic): every analog block as transistors
     (cells/citrell.spice), the ratio word from rtl/citrell_mash.sv co-simulated in Icarus by
     d_cosim through kit buffer cells, the reference through a kit inverter; the filter preset to
     vc_lock, the pump enabled from the start (settled at the operating point) and the PFD
     3 ns before the first compared edge, the reference placed TR_LEAD ahead of the divided
     edge, ten reference cycles with the loop closed: tr_count_errors (cycles whose count of output edges is not 10),
     tr_dvc_mv (the change of vc, positive when the correction has the right sign, since ref
     leads), tr_fout_mhz, and power_mw from the IP's supply current.
  3. settling (composite): the transistor PFD, pump, filter and bias, with the ring, level shifter
     and divider as their phase (cells/behavioural/citrell_vcodiv_b.spice, fitted in step 1),
     filter preset to vc_lock, a 1 ns reference phase error, run to settling plus 100 reference
     cycles: lock_phase_ps and lock_freq_mhz over the last 100 reference cycles (model/lock.py,
     interpolated crossings; the output frequency is n times the divided frequency of the phase
     model), settle_ns, and the cost per reference cycle.

The whole-transistor settling run is `make loop-full` (benches/loop_full.py); its recorded
results are in doc/loop-cost.md. Exits non-zero when any simulation or measure fails.
"""
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import lock, ngspice  # noqa: E402

ROOT = ngspice.ROOT
T_REF = 10e-9            # 100 MHz reference
N_RATIO = 10             # spread off: n = 10 constant
PHASE_STEP = 1e-9        # the specification's reference phase error: ref leads by 1 ns
TR_LEAD = 400e-12        # transistor run: ref leads by 400 ps, so UP must win and vc rise
TR_CYCLES = 10           # transistor run: reference cycles with the loop closed
SETTLE = float(os.environ.get("CITRELL_LOOP_SETTLE_US", "14")) * 1e-6  # settling run before the window
WINDOW_CYCLES = 100
TSTEP = 20e-12           # trap, 50 steps a VCO period at 1 GHz (transistor ring)
TMAX_PHASE = 100e-12     # settling run: no 1 GHz node; the PFD's edges set the steps
T_RSTB = 40e-9           # divider reset released after the logic's first words (d_cosim starts at 0000)
FIT_VC = (0.7, 0.9, 1.1)
COSIM = "mash.vvp"       # a link in the run folder: ngspice lowers the case of paths in sim_args

# Preset codes by corner (the calibration logic sets them in the product; it is not built yet):
# the band of 1.0 GHz near vc 0.9 V from the ring bench, and the pump range code that brings
# Icp*Kvco nearest 5 uA x 100 MHz/V from the ring bench's local Kvco and the pump's range law
# (Icp = ibias*(10 + icp[2:0])/(30 - 13*icp3), ibias about 11 uA).
PRESETS = {"tt": (15, 1), "ss_hot": (31, 5), "ff_cold": (4, 0)}
_corner = os.environ.get("SIGNOFF_CORNER", "tt")
BAND = int(os.environ.get("CITRELL_BAND", PRESETS.get(_corner, PRESETS["tt"])[0]))
ICP = int(os.environ.get("CITRELL_ICP", PRESETS.get(_corner, PRESETS["tt"])[1]))
TRIM = 0                                           # pump trim: nominal


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def codes(vdd):
    """Static codes from the outside world (register values), held constant: DC levels."""
    levels = {f"band{5 - k}": b for k, b in enumerate(bits(BAND, 6))}
    levels |= {f"icp{3 - k}": b for k, b in enumerate(bits(ICP, 4))}
    levels |= {f"trim{4 - k}": b for k, b in enumerate(bits(TRIM & 31, 5))}
    levels |= {"en": 1, "pd": 0, "preset_en": 0, "psel1": 0, "psel0": 1}
    return "\n".join(f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items())


def header(c, folder, extra=""):
    kit = ngspice.kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"], folder)
    return f""".include {c['header']}
.include {c['netlist']}
.include {ROOT / 'cells/citrell.spice'}
.include {kit}
{extra}
* supplies: the IP's (measured for power) and the kit cells' (reference and code buffers)
vdd_ip vdda 0 {c['vdd']}
vdd_io vio 0 {c['vdd']}
{codes(c['vdd'])}
"""


def reference(vdd, delay):
    """The reference: 50 ps edges behind 100 ohm into a kit inverter (inverted at the source)."""
    return f"""vref refsrc 0 pulse({vdd} 0 {delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
rref refsrc refin 100
xrefinv refin 0 0 vio vio refc sky130_fd_sc_hd__inv_2
"""


def step(vdd, name, at):
    return f"v_{name} {name} 0 " + ("0" if at is None else f"pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})")


# ---------------------------------------------------------------------------------------------
# 1. fit: ring, bias and buffers open loop at three control voltages

def fit_ring(c, folder):
    vdd = c["vdd"]
    runs = "\n".join(
        f"alter v_vc dc={vc}\ntran {TSTEP:.3e} 40n 0 {TSTEP:.3e}\n"
        f"meas tran fr{k}a when v(clk_out)={vdd / 2} rise=20\nmeas tran fr{k}b when v(clk_out)={vdd / 2} rise=30\n"
        f"let f{k} = 10/(fr{k}b - fr{k}a)\necho f_fit{k} = $&f{k}"
        for k, vc in enumerate(FIT_VC))
    deck = f"""* Citrell loop bench, step 1: ring, bias and buffers open loop (fit of f(vc))
{header(c, folder)}
v_vc vc 0 {FIT_VC[0]}
xbias vdda 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
xring vdda 0 en vtune nbias band5 band4 band3 band2 band1 band0 o1p o1n o2p o2n o3p o3n citrell_ring
xbuf1 vdda 0 o1p o1n clk_div citrell_buf
xbuf2 vdda 0 o2p o2n clk_out citrell_buf
xbuf3 vdda 0 o3p o3n dummy_out citrell_buf
cdiv clk_div 0 23f    $ the divider's clock input (mmd bench: 23 fF)
cout clk_out 0 25f    $ the output route and the PHY's clock input
cdum dummy_out 0 1f   $ dummy buffer stub
rib ibias 0 60k       $ the pump's NMOS diode at ibias, as a resistor near its voltage
cvp vpreset 0 1p
.ic v(o1p)={vdd} v(o1n)={vdd - 0.6}
.control
set num_threads=1
option method=trap
{runs}
.endc
.end
"""
    _, values = ngspice.run(deck, folder, "fit", expect=[f"f_fit{k}" for k in range(len(FIT_VC))])
    f = np.array([values[f"f_fit{k}"] for k in range(len(FIT_VC))])
    x = np.array(FIT_VC) - 0.9
    k2, k1, f0 = np.polyfit(x, f, 2)
    for vc, fk in zip(FIT_VC, f):
        print(f"fit_f_mhz_vc{int(round(vc * 100))} = {fk / 1e6:.3f}")
    if not np.all(np.diff(f) > 0):
        raise ngspice.SimulationFailed(f"the ring's frequency does not rise with vc (review R1): {f}")
    roots = [r.real for r in np.roots([k2, k1, f0 - 1e9]) if abs(r.imag) < 1e-12 and -0.6 <= r.real <= 0.6]
    if not roots:
        raise ngspice.SimulationFailed(f"band {BAND} does not reach 1.0 GHz within vc 0.3-1.5 V: f = {f / 1e6} MHz at {FIT_VC}")
    dv = min(roots, key=abs)
    return {"f0": f0, "k1": k1, "k2": k2, "vc_lock": 0.9 + dv, "kvco": k1 + 2 * k2 * dv}


# ---------------------------------------------------------------------------------------------
# 2. transistors alone, started in lock

def transistor_deck(c, folder, vc0, pfd_en_at, ref_delay, tstop, window=TR_CYCLES):
    vdd = c["vdd"]
    return f"""* Citrell loop bench, step 2: the whole transistor loop, spread off
{header(c, folder)}
{reference(vdd, ref_delay)}
v_cp_en cp_en 0 {vdd}
{step(vdd, 'pfd_en', pfd_en_at)}
v_rstb rstb 0 pwl(0 0 {T_RSTB:.3e} 0 {T_RSTB + 50e-12:.3e} {vdd})
v_lrstb lrstb 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})   $ a reset pulse: the RTL resets on its falling edge
v_low lowin 0 0

* the ratio word: citrell_mash in Icarus (d_cosim), bits through kit buffers to the divider; the
* divider stays in reset until the logic's first words are out (T_RSTB)
aref [refc div lrstb lowin lowin] [d_ref d_div d_rstb d_spread d_recentre] a2d
.model a2d adc_bridge(in_low={vdd * 0.45:.3f} in_high={vdd * 0.55:.3f} rise_delay=1e-12 fall_delay=1e-12)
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
+ n3 n2 n1 n0 div clk_out vc up dn order citrell
cload clk_out 0 20f   $ the PHY's clock input and its route

* filter preset to the locked voltage (review R7), ring started off balance
.ic v(xdut.vcp)={vc0:.5f} v(xdut.xlpf.n1)={vc0:.5f} v(vc)={vc0:.5f}
.ic v(xdut.o1p)={vdd} v(xdut.o1n)={vdd - 0.6}

.control
set num_threads=1
option method=trap
save v(refc) v(div) v(clk_out) v(vc) i(vdd_ip)
tran {TSTEP:.3e} {tstop:.6e} 0 {TSTEP:.3e}
set numdgt=15
wrdata {folder}/wave.txt v(refc) v(div) v(clk_out) v(vc)
meas tran i_ip avg i(vdd_ip) from={max(tstop - window * T_REF, 0):.6e} to={tstop:.6e}
.endc
.end
"""


def divided_edge(c, folder, vc0):
    """Open loop from the preset: the time of the third divided edge after the divider's reset,
    the first one the closed run compares (the runs are the same up to the pump's start)."""
    vdd = c["vdd"]
    link = folder / COSIM
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/citrell_mash.vvp")
    probe = T_RSTB + 6 * T_REF
    ngspice.run(transistor_deck(c, folder, vc0, None, 0.0, probe), folder, "open", expect=["i_ip"])
    waves = ngspice.read_table(folder / "wave.txt", ["ref", "div", "out", "vc"])
    edges = lock.rising_edges(*waves["div"], vdd / 2, "div")
    edges = edges[edges > T_RSTB]
    if len(edges) < 3:
        raise ngspice.SimulationFailed(f"the transistor divider gave {len(edges)} edges after reset")
    return edges[2], edges


def transistor_checks(div, out, vc, first, cycles=TR_CYCLES, ratio=N_RATIO):
    """The transistor run's figures from its rising edges (s) and vc = (t, v): the count of output
    edges in each of CYCLES divided cycles from the divided edge nearest FIRST, how many differ
    from RATIO, the change of vc over those cycles (mV) and the output frequency (MHz)."""
    div = np.asarray(div, dtype=float)
    out = np.asarray(out, dtype=float)
    div = div[div >= first - T_REF / 2]
    if len(div) < cycles + 1:
        raise ngspice.SimulationFailed(f"{len(div)} divided edges in the closed transistor run, fewer than {cycles + 1}")
    if out.size == 0 or out[0] > div[0] or out[-1] < div[cycles]:
        raise ngspice.SimulationFailed("the output's edges do not span the divided cycles")
    counts = np.histogram(out, bins=div[:cycles + 1])[0]
    t, v = vc
    dvc = np.interp(div[cycles], t, v) - np.interp(div[0], t, v)
    f_out = (np.searchsorted(out, div[cycles]) - np.searchsorted(out, div[0])) / (div[cycles] - div[0])
    return {
        "tr_count_errors": int(np.sum(counts != ratio)),
        "tr_counts_min": int(counts.min()),
        "tr_counts_max": int(counts.max()),
        "tr_dvc_mv": float(dvc * 1e3),
        "tr_fout_mhz": float(f_out / 1e6),
    }


def transistors(c, folder, vc0):
    vdd = c["vdd"]
    first, _ = divided_edge(c, folder, vc0)
    ref_delay = (first - TR_LEAD) % T_REF
    pfd_en_at = first - TR_LEAD - 3e-9
    tstop = first + TR_CYCLES * T_REF + 1e-9
    start = time.time()
    _, values = ngspice.run(transistor_deck(c, folder, vc0, pfd_en_at, ref_delay, tstop), folder, "closed", expect=["i_ip"])
    wall = time.time() - start
    waves = ngspice.read_table(folder / "wave.txt", ["ref", "div", "out", "vc"])
    div = lock.rising_edges(*waves["div"], vdd / 2, "div")
    out = lock.rising_edges(*waves["out"], vdd / 2, "out")
    return transistor_checks(div, out, waves["vc"], first) | {
        "power_mw": -values["i_ip"] * vdd * 1e3,
        "tr_sim_ns": tstop * 1e9,
        "tr_wall_s_per_ref_cycle": wall / (tstop / T_REF),
    }


# ---------------------------------------------------------------------------------------------
# 3. settling: transistor PFD, pump, filter and bias; the ring and divider as their phase

def settling(c, folder, fit):
    vdd = c["vdd"]
    t_div0 = 25e-9                                # the phase model's first rising divided edge
    ph0 = 1 - (1e9 * t_div0 / N_RATIO) % 1        # rises where phi/n + ph0 is an integer
    ref_delay = t_div0 - PHASE_STEP - 60e-12      # kit inverter: about 60 ps to its 50% point
    tstop = t_div0 + SETTLE + WINDOW_CYCLES * T_REF + 2e-9
    vc0 = fit["vc_lock"]
    deck = f"""* Citrell loop bench, step 3: settling run of the composite (transistor PFD, pump, filter,
* bias; ring, level shifter and divider as their phase, fitted in step 1)
{header(c, folder, '.include ' + str(ROOT / 'cells/behavioural/citrell_vcodiv_b.spice'))}
{reference(vdd, ref_delay)}
v_cp_en cp_en 0 {vdd}
{step(vdd, 'pfd_en', t_div0 - PHASE_STEP - 3e-9)}
xpfd  vdda 0 pfd_en refc div up upb dn dnb order citrell_pfd
xcp   vdda 0 cp_en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
xlpf  vdda 0 vcp vc vpreset preset_en citrell_lpf
xbias vdda 0 pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
xvco  vdda 0 vc div citrell_vcodiv_b f0={fit['f0']:.6e} k1={fit['k1']:.6e} k2={fit['k2']:.6e} vmid=0.9 n={N_RATIO} ph0={ph0:.6f}
cdiv  div 0 5f        $ the divider-to-PFD route
ctune vtune 0 30f     $ the three triode PMOS gates of the ring and the route
cnb   nbias 0 200f    $ the ring's tail gates and the route

.ic v(vcp)={vc0:.5f} v(xlpf.n1)={vc0:.5f} v(vc)={vc0:.5f} v(xvco.th)=0
.control
set num_threads=1
option method=trap reltol=1e-4
save v(refc) v(div) v(vc)
tran {TSTEP:.3e} {tstop:.6e} 0 {TMAX_PHASE:.3e}
set numdgt=15
wrdata {folder}/settle.txt v(refc) v(div) v(vc)
.endc
.end
"""
    start = time.time()
    ngspice.run(deck, folder, "settle", minutes=int(os.environ.get("CITRELL_LOOP_MINUTES", "50")))
    wall = time.time() - start
    waves = ngspice.read_table(folder / "settle.txt", ["ref", "div", "vc"])
    result = lock.measure(waves["ref"], waves["div"], waves["div"], vdd / 2, cycles=WINDOW_CYCLES, start=t_div0 - PHASE_STEP - 1e-9)
    result["wall"] = wall
    result["cycles"] = tstop / T_REF
    result["sim_us"] = tstop * 1e6
    return result


def report(figures):
    """Print each figure as `name = value`, the form signoff reads."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def fitted(c, folder):
    """Step 1 with its figures printed; fails where the band cannot reach 1.0 GHz in 0.3-1.5 V."""
    fit = fit_ring(c, folder)
    report({"vc_lock_v": fit["vc_lock"], "kvco_mhz_per_v": fit["kvco"] / 1e6})
    if not 0.3 <= fit["vc_lock"] <= 1.5:
        raise ngspice.SimulationFailed(f"band {BAND} needs vc = {fit['vc_lock']:.3f} V for 1.0 GHz, outside 0.3-1.5 V")
    return fit


def main():
    c = ngspice.corner()
    folder = c["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build/cosim/citrell_mash.vvp").exists():
        raise ngspice.SimulationFailed("build/cosim/citrell_mash.vvp is missing: run 'make cosim'")
    fit = fitted(c, folder)
    report(transistors(c, folder, fit["vc_lock"]))
    s = settling(c, folder, fit)
    report({
        "lock_phase_ps": s["lock_phase_ps"],
        "lock_phase_mean_ps": s["mean_phase_ps"],
        "lock_freq_mhz": s["lock_freq_mhz"] * N_RATIO,      # n times the phase model's divided frequency
        "settle_ns": s["settle_ns"],
        "settle_sim_us": s["sim_us"],
        "settle_wall_s_per_ref_cycle": s["wall"] / s["cycles"],
        "settle_wall_s": s["wall"],
        "lock_run_composite": 1,
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
