"""The front's div stage and the PFD's ref stage are the divider's output stage."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import front  # noqa: E402


def devices(path):
    """{name: (nodes, model, w, l)} of the MOS lines of a cell file."""
    out = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and "_01v8" in words[5]:
            size = dict(re.findall(r"\b(w|l)=([\d.]+)", line))
            out[words[0]] = (words[1:5], words[5], float(size["w"]), float(size["l"]))
    return out


def capacitors(path):
    """{name: (node, fF)} of the estimated wire loads of a cell file."""
    return {m[1]: (m[2], float(m[3])) for m in re.finditer(r"(?m)^(cw_\S+)\s+(\S+)\s+\S+\s+([\d.]+)f", (ROOT / path).read_text())}


MMD = devices("cells/citrell_mmd.spice")
PFD = devices("cells/citrell_pfd.spice")
# the PFD's ref stage, device by device, against the divider's
PFD_STAGE = {"xrs1": "xd09", "xrs2": "xd10", "xrs3": "xd11", "xrs4": "xd12", "xrs5": "xd13", "xrs6": "xd14",
             "xrs9": "xd15", "xrs10": "xd16", "xrs11": "xd17", "xrs12": "xd18", "xrs13": "xd19", "xrs14": "xd20"}


@pytest.mark.parametrize("name", sorted(front.STAGE))
def test_the_front_stage_has_the_dividers_sizes(name):
    _, model, w, l = MMD[name]
    assert front.STAGE[name] == (model, w)
    assert l == 0.15


def test_dk_gates_are_the_registers_clocked_gates():
    gated = [d for d in MMD.values() if d[0][1] == "dk"]
    assert len(gated) == 16
    for model in (front.NFET, front.PFET):
        assert sum(w for _, m, w, _ in gated if m == model) == pytest.approx(front.DK_GATES[model])


def test_wires_are_the_dividers_and_the_tops():
    mmd = capacitors("cells/citrell_mmd.spice")
    for net, ff in front.WIRES_FF.items():
        assert mmd[f"cw_{net}"] == (net, ff)
    assert capacitors("cells/citrell.spice")["cw_div"] == ("div", front.ROUTE_FF)


@pytest.mark.parametrize("name", sorted(PFD_STAGE))
def test_the_pfd_ref_stage_has_the_dividers_sizes(name):
    _, model, w, l = PFD[name]
    assert (model, w, l) == MMD[PFD_STAGE[name]][1:]


def test_the_pfd_ref_stage_has_the_dividers_loads():
    assert PFD["xrs7"][1:3] == (front.NFET, front.DK_GATES[front.NFET])
    assert PFD["xrs8"][1:3] == (front.PFET, front.DK_GATES[front.PFET])
    assert PFD["xrs15"][1:3] == (front.NFET, front.LOGIC_INPUT[front.NFET])
    assert PFD["xrs16"][1:3] == (front.PFET_HVT, front.LOGIC_INPUT[front.PFET_HVT])
    pfd = capacitors("cells/citrell_pfd.spice")
    assert pfd["cw_rdb"][1] == front.WIRES_FF["db"]
    assert pfd["cw_rdk"][1] == front.WIRES_FF["dk"]
    assert pfd["cw_rdv1"][1] == front.WIRES_FF["dv1"]
    assert pfd["cw_rdv2"][1] == front.WIRES_FF["dv2"]
    assert pfd["cw_refi"] == ("refi", front.WIRES_FF["div"])
    assert pfd["cw_refr"] == ("refi", front.ROUTE_FF)


def test_the_flops_and_arbiter_take_the_stage_output():
    for name in ("xmu1", "xmu5", "xmi1", "xmi2"):
        assert PFD[name][0][1] == "refi"
    assert not [n for n, d in PFD.items() if d[0][1] == "ref" and n not in ("xrs1", "xrs2")]


def test_the_fragment_is_the_stage():
    lines = front.div_stage("clk", "div", "vddf", "0", prefix="f").splitlines()
    sizes = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("xfd") and words[0][3:].isdigit():
            sizes["xd" + words[0][3:]] = (words[5], float(re.search(r"\bw=([\d.]+)", line)[1]))
    assert sizes == front.STAGE
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("x")}
    assert gates["xfd10"] == "clk" and gates["xfd09"] == "clk" and gates["xfd15"] == "fdb"


def test_pulse_crosses_half_supply_at_the_asked_time():
    a = front.pulse_values(1.8, 20e-12, 100)
    assert a[2] + a[3] / 2 == pytest.approx(front.T_REF / 2 + 20e-12)
    assert a[3] == pytest.approx(125e-12)


def test_pwl_crosses_half_supply_at_the_asked_times():
    text = front.pwl(1.8, [0.0, 30e-12], 50)
    values = [float(x) for x in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.8]
    assert rises == pytest.approx([front.T_REF / 2, 1.5 * front.T_REF + 30e-12])


def test_an_edge_before_time_zero_fails():
    with pytest.raises(ValueError):
        front.pulse_values(1.8, -5.1e-9, 100)
