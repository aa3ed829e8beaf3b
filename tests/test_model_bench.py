"""Short tests of the model bench's own measurement code (benches/model.py): the node capacitance
read on the bench's own kick, the bias block's device groups, the held levels and the grid of
the .noise densities. Known answers are written here."""
import importlib.util
import pathlib
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.ngspice import SimulationFailed  # noqa: E402

# the bench by its path: its own name would shadow the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def pwl_current(text, t):
    """The current of the bench's PWL kick source at the times T."""
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", text[text.index("(") + 1:text.rindex(")")])]
    times, values = numbers[0::2], numbers[1::2]
    return np.interp(t, times, values)


# --- node capacitance on the bench's own trapezoid

@pytest.mark.parametrize("step", [0.5e-12, 4e-12])
def test_node_capacitance_on_the_bench_kick(step):
    # 0.8 pF on a node swinging 0.55 V at 1 GHz; twenty kicks spread over the cycle, each the
    # bench's own 5-10-5 ps trapezoid of KICK_Q, read with the bench's duration and margin
    c_node, f0 = 0.8e-12, 1e9
    times = [2e-9 + k * 4.05e-9 for k in range(20)]
    t = np.arange(0, times[-1] + 2e-9, step)
    i = pwl_current(bench.kick_pwl(times, [1] * len(times)), t)
    q = np.concatenate(([0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))))
    assert q[-1] == pytest.approx(20 * bench.KICK_Q, rel=1e-3)
    v_ref = 0.275 * np.sin(2 * np.pi * f0 * t)
    v = v_ref + q / c_node
    read = measure.node_capacitance(t, v, t, v_ref, times, bench.KICK_DURATION, bench.KICK_Q,
                                    margin=bench.KICK_MARGIN)
    assert read == pytest.approx(c_node, rel=0.02)
    # the first cut's window (15 ps from the kick's start) saw 12.5 of its 15 ps of charge
    early = measure.node_capacitance(t, v, t, v_ref, times, bench.KICK_EDGE + bench.KICK_FLAT, bench.KICK_Q, margin=0)
    assert early / c_node > 1.15


# --- the bias block's device groups

def strip(text):
    """The cell as signoff hands it to a bench: no comments."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


CELL = """* a bias block
.subckt citrell_bias vdd vss pd vc psel1 psel0 vtune nbias ibias vpreset
* --- Iref = vdd/2 over Rb
xa1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* --- PTAT core: OTA_P, mirror
xp8 pm pm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xq2 vss vss qc sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
* --- static RC filters, on the gate lines
xrf1 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=90
.ends citrell_bias
"""


def test_bias_sections_by_heading():
    found = bench.bias_sections(strip(CELL), CELL)
    assert found == {"xa1": "reference", "xrb": "reference", "xp8": "ptat", "xq2": "ptat", "xrf1": "filters"}
    other = CELL.replace("static RC filters", "gate smoothing network")
    assert bench.bias_sections(strip(other), other)["xrf1"] == "gate_smoothing_network"


def test_bias_sections_of_the_landed_cell():
    source = (ROOT / "cells" / "citrell_bias.spice").read_text()
    found = bench.bias_sections(strip(source), source)
    assert {"ptat", "level_shifter", "tail_bias", "preset", "mirrors", "reference"} <= set(found.values())


def test_bias_sections_fail_on_a_device_the_source_lacks():
    netlist = strip(CELL).replace("xrb rb", "xrb rb vss vss r 1k\nxnew rb")
    with pytest.raises(SimulationFailed):
        bench.bias_sections(netlist, CELL)
    with pytest.raises(SimulationFailed):
        bench.bias_sections(strip(CELL), CELL.replace("citrell_bias", "citrell_other"))


# --- held levels and densities on the offsets' grid

def test_bias_levels_are_the_cycle_means():
    t = np.linspace(0, 20e-9, 4001)
    ref = {"vtune": (t, 0.68 + 0.01 * np.sin(2 * np.pi * 1e9 * t)), "nbias": (t, np.where(t < 5e-9, 0.0, 0.845))}
    vt, vn = bench.bias_levels({"ref": ref, "t0": 5e-9})
    assert vt == pytest.approx(0.68, abs=1e-5) and vn == pytest.approx(0.845, abs=1e-9)
    with pytest.raises(SimulationFailed):
        bench.bias_levels({"ref": {"vtune": ref["vtune"]}, "t0": 5e-9})


def test_on_grid_is_log_log():
    fn = np.array([1e4, 1e6, 1e8])
    s = 1e-10 / fn                                     # a flicker density: exact on a log-log line
    f = np.logspace(4, 8, 9)
    assert bench.on_grid(f, fn, s, "test") == pytest.approx(1e-10 / f, rel=1e-9)
    with pytest.raises(SimulationFailed):
        bench.on_grid(np.logspace(3, 8, 9), fn, s, "test")
    with pytest.raises(SimulationFailed):
        bench.on_grid(f, fn, np.array([1.0, 0.0, 1.0]), "test")


# --- where each pump code is trimmed

def line_table(f_at_06, slope):
    vcs = np.round(np.arange(0.6, 1.25, 0.1), 1)
    return vcs, f_at_06 + slope * (vcs - 0.6)


def trim_tables():
    # bands 6 and 7 at each temperature, 100 MHz/V: 1.0 GHz at vc 0.90 / 0.85 V and 0.80 / 0.95 V
    return {-40.0: {6: line_table(970e6, 100e6), 7: line_table(975e6, 100e6)},
            27.0: {6: line_table(980e6, 100e6), 7: line_table(985e6, 100e6)},
            125.0: {6: line_table(990e6, 100e6), 7: line_table(965e6, 100e6)}}


def test_trim_vcs_at_the_corner_and_at_another_calibration():
    picks = {-40.0: SimpleNamespace(band=6), 27.0: SimpleNamespace(band=7), 125.0: SimpleNamespace(band=7)}
    codes = {-40.0: 4, 27.0: 5, 125.0: 5}
    vcs = bench.trim_vcs(trim_tables(), picks, codes, 27.0)
    # code 5 at the corner's own lock (band 7 at 27 C), code 4 where -40 C's loop locks
    assert sorted(vcs) == [4, 5]
    assert vcs[5] == pytest.approx(0.75)
    assert vcs[4] == pytest.approx(0.9)


def test_trim_vcs_takes_the_corner_first_in_either_order():
    picks = {T: SimpleNamespace(band=7) for T in bench.TEMPS}
    codes = {T: 5 for T in bench.TEMPS}
    assert bench.trim_vcs(trim_tables(), picks, codes, 125.0) == {5: pytest.approx(0.95)}
    assert bench.trim_vcs(trim_tables(), picks, codes, -40.0) == {5: pytest.approx(0.85)}


def test_trim_vcs_refuses_a_target_beyond_the_table():
    tables = trim_tables()
    tables[27.0][7] = line_table(1010e6, 100e6)
    picks = {T: SimpleNamespace(band=7) for T in bench.TEMPS}
    with pytest.raises(SimulationFailed):
        bench.trim_vcs(tables, picks, {T: 5 for T in bench.TEMPS}, 27.0)
