"""The one front of every bench deck that drives the PFD: what reaches its ref and div pins.

ref: a bench source whose rising edges take REF_EDGE_PS (10-90%), through SOURCE_OHMS into the
IP's ref pin; the IP's own ref stage (a copy of the divider's output stage, inside citrell_pfd)
follows it. div: a copy of the divider's output stage and its loads (citrell_mmd xd09-xd20, the
db and dk wires, div's wire, the top's div route and the logic's input), its db driven as the
divider's is, by the clocked NMOS of its last TSPC stage. That clock comes from a bench source
with DIV_CLOCK_EDGE_PS edges through SOURCE_OHMS (citrell_buf's output at 1 GHz into a 26 fF load
rises in 105 ps 10-90% at tt, scratch deck). With equal edges the two paths are the same circuit,
so aligned sources give aligned edges at the PFD's flops.

Offsets are t_div - t_ref (vdd/2 crossings), positive where div's edge is later. At the pins
they hold the ref stage's delay, since ref's pin lies before its stage and div's after the
divider's; the flops compare div with the stage's output (refi), where the lock rows read them.

div_stage() is the netlist fragment for a bench that drives db's clock from elsewhere (the loop
bench's phase model); front() gives both inputs from two bench waveforms. The fragments go after
the cells under test in a deck, so a mismatch sample draws the cells alike in every deck.
"""

T_REF = 10e-9
SOURCE_OHMS = 100
REF_EDGE_PS = 100         # the default ref edge, 10-90%
EDGES_PS = (50, 100, 150)
DIV_CLOCK_EDGE_PS = 100   # the divider clock's edge at db's driver, 10-90%

PFET, NFET, PFET_HVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
# the divider's output stage by its device names in citrell_mmd: (model, width um); l = 0.15
STAGE = {
    "xd09": (PFET, 1.5),    # db pull-up
    "xd10": (NFET, 1.5),    # db pull-down, clocked, at the output
    "xd11": (NFET, 1.5),    # below it; its gate d0b is high at div's edge
    "xd12": (PFET, 0.42),   # db's reset device, off
    "xd13": (NFET, 1),      # dk, the register clock
    "xd14": (PFET, 2),
    "xd15": (NFET, 0.42),   # three inverters to div's pin
    "xd16": (PFET, 0.84),
    "xd17": (NFET, 1),
    "xd18": (PFET, 2),
    "xd19": (NFET, 2),
    "xd20": (PFET, 4),
}
# dk's load: the summed widths of the ratio register's 16 clocked gates (FR0-FR3)
DK_GATES = {NFET: 5.84, PFET: 5.68}
# the divider's wires (fF), and div's loads outside it
WIRES_FF = {"db": 1, "dk": 3, "dv1": 0.3, "dv2": 0.3, "div": 1}
ROUTE_FF = 5              # the top's div route (citrell cw_div)
LOGIC_INPUT = {NFET: 0.52, PFET_HVT: 0.79}   # a clock buffer's first inverter (sky130_fd_sc_hd__clkbuf_1)


def device(name, d, g, s, b, model, w):
    """A kit MOS line with the cells' junction areas (0.29 um a side, the contacted diffusion)."""
    return (f"{name} {d} {g} {s} {b} {model} w={w:g} l=0.15 ad={0.29 * w:.4g} as={0.29 * w:.4g} "
            f"pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}")


def div_stage(clock, div="div", vdd="vddf", vss="0", prefix="f"):
    """The divider's output stage with its loads: db's driver clocked by CLOCK, dk and its load,
    the three inverters to DIV and DIV's loads. Inner nodes and devices carry PREFIX."""
    n = lambda x: f"{prefix}{x}"    # noqa: E731
    m = STAGE
    lines = [
        f"* the divider's output stage and its loads (citrell_mmd xd09-xd20), db's clock from {clock}",
        device(f"x{n('d09')}", n("db"), clock, vdd, vdd, *m["xd09"]),
        device(f"x{n('d10')}", n("db"), clock, n("d0f"), vss, *m["xd10"]),
        device(f"x{n('d11')}", n("d0f"), vdd, vss, vss, *m["xd11"]),
        device(f"x{n('d12')}", n("db"), vdd, vdd, vdd, *m["xd12"]),
        device(f"x{n('d13')}", n("dk"), n("db"), vss, vss, *m["xd13"]),
        device(f"x{n('d14')}", n("dk"), n("db"), vdd, vdd, *m["xd14"]),
        device(f"x{n('dkn')}", vss, n("dk"), vss, vss, NFET, DK_GATES[NFET]),
        device(f"x{n('dkp')}", vdd, n("dk"), vdd, vdd, PFET, DK_GATES[PFET]),
        device(f"x{n('d15')}", n("dv1"), n("db"), vss, vss, *m["xd15"]),
        device(f"x{n('d16')}", n("dv1"), n("db"), vdd, vdd, *m["xd16"]),
        device(f"x{n('d17')}", n("dv2"), n("dv1"), vss, vss, *m["xd17"]),
        device(f"x{n('d18')}", n("dv2"), n("dv1"), vdd, vdd, *m["xd18"]),
        device(f"x{n('d19')}", div, n("dv2"), vss, vss, *m["xd19"]),
        device(f"x{n('d20')}", div, n("dv2"), vdd, vdd, *m["xd20"]),
        device(f"x{n('lgn')}", vss, div, vss, vss, NFET, LOGIC_INPUT[NFET]),
        device(f"x{n('lgp')}", vdd, div, vdd, vdd, PFET_HVT, LOGIC_INPUT[PFET_HVT]),
        f"c{n('d0f')} {n('d0f')} {vss} 0.2f",
    ]
    lines += [f"c{n(w)} {div if w == 'div' else n(w)} {vss} {WIRES_FF[w]:g}f" for w in WIRES_FF]
    lines.append(f"c{n('route')} {div} {vss} {ROUTE_FF:g}f  $ the top's div route")
    return "\n".join(lines)


def ramp(edge_ps):
    """The 0-100% ramp of a linear edge that takes EDGE_PS from 10 to 90%, in seconds."""
    if not edge_ps > 0:
        raise ValueError(f"edge {edge_ps!r} ps is not positive")
    return edge_ps * 1e-12 / 0.8


def pulse_values(vdd, delay, edge_ps, period=T_REF):
    """PULSE parameters of a clock whose rising edges cross vdd/2 at period/2 + k period + DELAY
    (s) with EDGE_PS 10-90% edges, high for half a period between the crossings."""
    r = ramp(edge_ps)
    start = period / 2 + delay - r / 2
    if start < 0:
        raise ValueError(f"a delay of {delay * 1e12:.1f} ps puts the first edge before t = 0")
    return [0, vdd, start, r, r, period / 2 - r, period]


def pulse(vdd, delay, edge_ps, period=T_REF, count=None):
    """pulse_values as a PULSE source, stopping after COUNT pulses when given."""
    a = pulse_values(vdd, delay, edge_ps, period)
    tail = "" if count is None else f" {count}"
    return f"pulse({a[0]} {a[1]:g} {a[2]:.6e} {a[3]:.4e} {a[4]:.4e} {a[5]:.6e} {a[6]:.6e}{tail})"


def pwl(vdd, delays, edge_ps, period=T_REF):
    """PWL of a clock whose k-th rising edge crosses vdd/2 at period/2 + k period + DELAYS[k],
    EDGE_PS 10-90% edges, falling half a period later; low before the first edge."""
    r = ramp(edge_ps)
    points = [(0.0, 0.0)]
    for k, d in enumerate(delays):
        rise = period / 2 + k * period + d - r / 2
        fall = rise + period / 2
        if rise <= points[-1][0]:
            raise ValueError(f"edge {k} at {rise:.4e} s does not follow the one before")
        points += [(rise, 0.0), (rise + r, vdd), (fall, vdd), (fall + r, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def front(vdd, ref_wave, div_wave, ref="ref", div="div", supply="vddf"):
    """Both PFD inputs: ref from REF_WAVE through SOURCE_OHMS into REF; div's stage clocked from
    DIV_WAVE through SOURCE_OHMS, its output on DIV; the stage on its own bench supply SUPPLY."""
    return f"""* the front: ref into the IP's ref pin, div from the divider's stage (benches/front.py)
v_ref refs 0 {ref_wave}
r_ref refs {ref} {SOURCE_OHMS}
v_div divs 0 {div_wave}
r_div divs divclk {SOURCE_OHMS}
v_front {supply} 0 {vdd}
{div_stage("divclk", div, supply)}"""
