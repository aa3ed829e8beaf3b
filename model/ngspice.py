"""Run one ngspice deck on the corner that signoff hands over, and read back its figures.

Every bench and the model call ngspice through here, so that a failed run is never read as a
figure: an ngspice error, a failed .meas, a missing vector file or a run that ends early all
raise SimulationFailed, and the bench exits non-zero.

The corner comes from signoff: $SIGNOFF_HEADER (models, temperature, seed, .param vdd) and
$SIGNOFF_NETLIST (the leaf cells of the bench). The joining netlist cells/citrell.spice is
included by the decks that need it. Each deck runs with one thread.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationFailed(RuntimeError):
    """An ngspice run that gives no trustworthy figures."""


def corner():
    """The corner signoff asked for: name, process, vdd and temperature, from its environment."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"not started by signoff: {', '.join(missing)} unset (run 'signoff sim signoff/citrell.toml BENCH --corner tt')")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
    }


def kit_cells(names, folder):
    """Write the kit's standard cells NAMES (full names) to FOLDER/kitcells.spice, a run-time copy."""
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        found = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not found:
            raise SimulationFailed(f"kit cell {name} not found in {KIT_CELLS}")
        parts.append(found[0])
    path = pathlib.Path(folder) / "kitcells.spice"
    path.write_text("* run-time copy of kit cells, written by model/ngspice.py\n" + "\n".join(parts) + "\n")
    return path


def run(deck, folder, name, minutes=30, expect=()):
    """Run DECK (text) in FOLDER as NAME.sp; return (log text, {measure: value}).

    EXPECT names measures that must be present in the result. Any ngspice error or failed
    measure raises SimulationFailed.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"{path} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, path)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice exited {done.returncode} on {path}; see {folder / (name + '.log')}")
    values = measures(log)
    lost = [key for key in expect if key not in values]
    if lost:
        raise SimulationFailed(f"{path}: no value for {', '.join(lost)}")
    return log, values


ERRORS = re.compile(r"(?im)^(?:.*\berror\b.*|.*\bfailed\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*|.*non-existent node.*)$")
HARMLESS = re.compile(r"(?i)(warning: (?!.*non-existent node).*|.*no compatibility mode selected.*)")


def check(log, path="deck"):
    """Raise SimulationFailed where LOG shows an error, a failed measure or an aborted run."""
    bad = [line.strip() for line in ERRORS.findall(log) if not HARMLESS.fullmatch(line.strip())]
    if bad:
        raise SimulationFailed(f"{path}: {bad[0]}")


def measures(log):
    """Every 'name = number' a measure or echo printed, the last value of each name."""
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", log):
        values[key.lower()] = float(value)
    return values


def read_table(path, columns):
    """Read a wrdata file (pairs of time, value columns) into {name: (t, y)} numpy arrays."""
    import numpy as np

    path = pathlib.Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationFailed(f"missing or empty vector file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"garbled vector file {path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(columns)}
