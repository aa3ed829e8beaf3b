"""Loop bench: the whole Citrell loop on transistors, spread off, from preset codes and voltages.

Every analog block is its transistor cell (cells/citrell.spice joins them); the ratio word comes
from rtl/citrell_mash.sv, co-simulated in Icarus by ngspice's d_cosim, each bit through a kit
buffer cell; the reference is a source with 50 ps edges behind 100 ohm through a kit inverter.

Three steps, all on the same deck (the same cells, loads and codes):
  1. open loop (cp_en low), filter nodes preset to two control voltages: the divided frequency at
     each gives the control voltage of 100.0 MHz by interpolation, the locked voltage;
  2. open loop at that voltage: the divided clock's rising edges, so that the reference can be
     placed 1 ns ahead of them (the specification's phase error);
  3. the closed loop from the locked voltages with the 1 ns error, run until it has settled and
     then for 100 more reference cycles: lock_phase_ps and lock_freq_mhz over the last 100
     reference cycles (model/lock.py, interpolated crossings), power_mw from the IP's supply
     current over the same window, and the cost: simulated and wall time per reference cycle.

Figures are from the schematic (transistors with estimated wire loads), at the corner signoff
gives. Exits non-zero when any simulation fails.
"""
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import lock, ngspice  # noqa: E402

ROOT = ngspice.ROOT
T_REF = 10e-9            # 100 MHz reference
N_RATIO = 10             # spread off: n = 10 constant
PHASE_STEP = 1e-9        # reference leads the divided edge by 1 ns at the start
SETTLE = float(os.environ.get("CITRELL_LOOP_SETTLE_US", "9")) * 1e-6   # run before the window
WINDOW_CYCLES = 100
TSTEP = 20e-12           # trap, 50 steps a VCO period at 1 GHz
T_RSTB = 40e-9           # divider reset released after the logic's first words (d_cosim starts at 0000)
COSIM = "mash.vvp"       # a link in the run folder: ngspice lowers the case of paths in sim_args

# Preset codes at the typical corner (the calibration logic sets them in the product).
BAND = int(os.environ.get("CITRELL_BAND", "32"))   # band of 1.0 GHz at vc ~0.9 V (ring bench)
ICP = int(os.environ.get("CITRELL_ICP", "4"))      # pump range code of 5 uA (pump bench)
TRIM = 0                                           # pump trim: nominal


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(c, folder, vc0, cp_en_at, ref_delay, tstop, save_all):
    """The loop deck: codes, sources, presets, and the run."""
    vdd = c["vdd"]
    kit = ngspice.kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"], folder)
    codes = {f"band{5 - k}": b for k, b in enumerate(bits(BAND, 6))}
    codes |= {f"icp{3 - k}": b for k, b in enumerate(bits(ICP, 4))}
    codes |= {f"trim{4 - k}": b for k, b in enumerate(bits(TRIM & 31, 5))}
    codes |= {"en": 1, "pd": 0, "preset_en": 0, "psel1": 0, "psel0": 1}
    # Static codes from the outside world (register values): DC levels, held constant in this run.
    static = "\n".join(f"v_{name} {name} 0 {vdd * level:.4f}" for name, level in codes.items())
    enable = "0" if cp_en_at is None else f"pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"
    ic_ring = ".ic v(xdut.o1p)={hi} v(xdut.o1n)={lo}".format(hi=vdd, lo=vdd - 0.6)
    save = "" if save_all else "save v(refc) v(div) v(clk_out) v(xdut.vc) i(vdd_ip) i(vdd_io)"
    return f"""* Citrell loop bench: transistor loop, spread off
.include {c['header']}
.include {c['netlist']}
.include {ROOT / 'cells/citrell.spice'}
.include {kit}

* supplies: the IP's (measured for power) and the kit cells' (reference and code buffers)
vdd_ip vdda 0 {vdd}
vdd_io vio 0 {vdd}

* reference: 50 ps edges behind 100 ohm into a kit inverter (inverted at the source)
vref refsrc 0 pulse({vdd} 0 {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
rref refsrc refin 100
xrefinv refin 0 0 vio vio refc sky130_fd_sc_hd__inv_2

* static codes and controls
{static}
vcp_en cp_en 0 {enable}
vrstb rstb 0 pwl(0 0 {T_RSTB:.3e} 0 {T_RSTB + 50e-12:.3e} {vdd})
vlrst lrstb 0 pwl(0 0 1n 0 1.05n {vdd})
vlow lowin 0 0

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

xdut vdda 0 refc en cp_en pd rstb preset_en psel1 psel0
+ band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0
+ n3 n2 n1 n0 div clk_out vc up dn order citrell
cload clk_out 0 20f   $ the PHY's clock input and its route

* filter preset to the locked voltage (review R7), ring started off balance
.ic v(xdut.vcp)={vc0:.5f} v(xdut.xlpf.n1)={vc0:.5f} v(xdut.vc)={vc0:.5f}
{ic_ring}

.control
set num_threads=1
option method=trap
{save}
tran {TSTEP:.3e} {tstop:.6e} 0 {TSTEP:.3e}
set numdgt=15
wrdata {folder}/wave.txt v(refc) v(div) v(clk_out) v(xdut.vc)
meas tran i_ip avg i(vdd_ip) from={max(tstop - WINDOW_CYCLES * T_REF, 0):.6e} to={tstop:.6e}
.endc
.end
"""


def run(c, folder, name, **kw):
    text = deck(c, folder, **kw)
    start = time.time()
    log, values = ngspice.run(text, folder, name, minutes=int(os.environ.get("CITRELL_LOOP_MINUTES", "55")), expect=["i_ip"])
    waves = ngspice.read_table(folder / "wave.txt", ["ref", "div", "out", "vc"])
    return waves, values, time.time() - start


def div_frequency(waves, vdd):
    t, v = waves["div"]
    edges = lock.rising_edges(t, v, vdd / 2)
    if len(edges) < 4:
        raise ngspice.SimulationFailed(f"the divider gave {len(edges)} edges in the open-loop run")
    span = edges[-1] - edges[2]
    return (len(edges) - 3) / span, edges


def main():
    c = ngspice.corner()
    folder = c["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    vvp = ROOT / "build/cosim/citrell_mash.vvp"
    if not vvp.exists():
        raise ngspice.SimulationFailed(f"{vvp} is missing: run 'make cosim'")
    link = folder / COSIM
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    # 1. the locked control voltage, from the open loop at two presets
    probe = 150e-9
    points = []
    for vc in (0.8, 1.0):
        waves, _, _ = run(c, folder, f"open_{vc:.2f}", vc0=vc, cp_en_at=None, ref_delay=0.0, tstop=probe, save_all=False)
        f_div, _ = div_frequency(waves, vdd)
        points.append((vc, f_div))
        print(f"open_loop_fdiv_mhz_vc{int(vc * 100)} = {f_div / 1e6:.4f}")
    (v1, f1), (v2, f2) = points
    if f2 <= f1:
        raise ngspice.SimulationFailed(f"the loop's gain has the wrong sign: f_div {f1:.4g} Hz at {v1} V, {f2:.4g} Hz at {v2} V")
    kvco = (f2 - f1) * N_RATIO / (v2 - v1)
    vc_lock = v1 + (1.0 / T_REF - f1) * (v2 - v1) / (f2 - f1)
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    if not 0.3 <= vc_lock <= 1.5:
        raise ngspice.SimulationFailed(f"band {BAND} needs vc = {vc_lock:.3f} V for 1.0 GHz, outside 0.3-1.5 V")

    # 2. the divided edges at the locked voltage, to place the reference 1 ns ahead
    waves, _, _ = run(c, folder, "open_lock", vc0=vc_lock, cp_en_at=None, ref_delay=0.0, tstop=probe, save_all=False)
    f_div, edges = div_frequency(waves, vdd)
    first = edges[4]                         # the fifth divided edge is the first one compared
    ref_delay = (first - PHASE_STEP) % T_REF
    cp_en_at = first - PHASE_STEP - 3e-9     # PFD and pump start 3 ns before that reference edge
    print(f"open_loop_fout_mhz = {f_div * N_RATIO / 1e6:.4f}")

    # 3. the closed loop
    tstop = first + SETTLE + WINDOW_CYCLES * T_REF + 2e-9
    waves, values, wall = run(c, folder, "closed", vc0=vc_lock, cp_en_at=cp_en_at, ref_delay=ref_delay, tstop=tstop, save_all=False)
    result = lock.measure(waves["ref"], waves["div"], waves["out"], vdd / 2, cycles=WINDOW_CYCLES, start=first - PHASE_STEP - 1e-9)
    cycles = (tstop - cp_en_at) / T_REF
    print(f"lock_phase_ps = {result['lock_phase_ps']:.3f}")
    print(f"lock_phase_mean_ps = {result['mean_phase_ps']:.3f}")
    print(f"lock_freq_mhz = {result['lock_freq_mhz']:.5f}")
    print(f"lock_freq_div_mhz = {result['div_freq_mhz'] * N_RATIO:.5f}")
    print(f"settle_ns = {result['settle_ns']:.1f}")
    print(f"power_mw = {-values['i_ip'] * vdd * 1e3:.3f}")
    print(f"sim_ns_per_ref_cycle = {T_REF * 1e9:.1f}")
    print(f"wall_s_per_ref_cycle = {wall / cycles:.4f}")
    print(f"loop_wall_s = {wall:.1f}")
    print("loop_run_transistors = 1")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
