import os
import pathlib
import re
import shutil

import numpy as np

from model import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
DRAWS = 24
UNIT = "sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def sample_header(seed):
    """The corner text of one tt mismatch sample, as signoff writes it."""
    continuous = KIT / "continuous"
    files = [continuous / f"{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    files += [KIT / "corners/tt.spice", KIT / "corners/tt/specialized_cells.spice",
              KIT / "rescap/res_typical__cap_typical.spice", KIT / "rescap/res_typical__cap_typical__lin.spice"]
    missing = [str(path) for path in files if not path.exists()]
    assert not missing, f"kit models not found: {missing}"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [f".option seed={seed}", ".temp 27"]
    return "\n".join(lines)


def draw(seed, folder):
    """Currents of the three arrays at one seed: m = 100 with mult, 100 units, m = 100 without mult."""
    units = "\n".join(f"xu{k} dunits g s s {UNIT}" for k in range(100))
    # gate at the pump's mirror gate (tt), drain at mid-rail: saturation, about 6 uA
    deck = f"""* array mismatch, seed {seed}
{sample_header(seed)}
vs s 0 1.8
vg g 0 0.84
vmult dmult 0 0.9
vunits dunits 0 0.9
vbare dbare 0 0.9
xmult dmult g s s {UNIT} m=100 mult=100
xbare dbare g s s {UNIT} m=100
{units}
.control
op
let array_mult = i(vmult)
let array_units = i(vunits)
let array_bare = i(vbare)
print array_mult array_units array_bare
.endc
.end
"""
    _, values = ngspice.run(deck, folder, f"seed{seed}", expect=["array_mult", "array_units", "array_bare"])
    return values["array_mult"], values["array_units"], values["array_bare"]


def test_array_with_mult_varies_as_its_units(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    currents = np.array([draw(seed, tmp_path) for seed in range(1, DRAWS + 1)])
    assert np.all(currents > 1e-6)
    for column in currents.T:
        assert len(np.unique(column)) == DRAWS, "two seeds gave the same draw"
    sigma = currents.std(axis=0, ddof=1) / currents.mean(axis=0)
    mult, units, bare = sigma
    print(f"relative sigma over {DRAWS} draws: {mult:.5f} m = 100 with mult, {units:.5f} 100 units, {bare:.5f} m = 100 without mult")
    assert 1 / 1.5 < mult / units < 1.5, f"sigma {mult:.4f} with mult, {units:.4f} over 100 units"
    assert 7 < bare / units < 14, f"sigma {bare:.4f} without mult, {units:.4f} over 100 units"


KIT_DEVICE = re.compile(r"^x\S+\s.*\bsky130_fd_pr__(?!model__)\w+\s", re.IGNORECASE)


def missing_mult(text, name="deck"):
    """Each kit device instance of TEXT whose m is not matched by an equal mult."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0]
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    faults = []
    for number, line in lines:
        if not KIT_DEVICE.match(line):
            continue
        m = re.search(r"\sm\s*=\s*(\S+)", line, re.IGNORECASE)
        mult = re.search(r"\smult\s*=\s*(\S+)", line, re.IGNORECASE)
        if m and (not mult or mult[1] != m[1]):
            faults.append(f"{name}:{number}: m={m[1]}, mult={mult[1] if mult else 'none'}")
    return faults


def test_every_arrayed_kit_device_carries_mult():
    paths = sorted((ROOT / "cells").glob("*.spice"))
    assert paths, "no cells found"
    arrays = sum(len(re.findall(r"(?im)^x.*\ssky130_fd_pr__.*\sm\s*=", path.read_text())) for path in paths)
    assert arrays > 40
    faults = [fault for path in paths for fault in missing_mult(path.read_text(), path.name)]
    assert not faults, faults


def test_the_static_check_catches_a_lost_mult():
    assert missing_mult("xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4")
    assert missing_mult("xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=2")
    assert missing_mult("xrh top bot vss sky130_fd_pr__res_high_po w=0.35\n+ l=14 m={n}")
    assert not missing_mult("xrh top bot vss sky130_fd_pr__res_high_po w=0.35 l=14 m={n} mult={n}")
    assert not missing_mult("xq1 vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40")
    assert not missing_mult("xinv a y vdd vss sky130_fd_sc_hd__inv_1 m=2")
