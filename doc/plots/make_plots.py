"""Make the documentation's plots from a bench run (small PNGs, committed with this generator).

    python3 doc/plots/make_plots.py ring RUN_FOLDER [RUN_NAME]  # ring tuning curves, RUN_FOLDER/tuning.csv
    python3 doc/plots/make_plots.py lock RUN_FOLDER [RUN_NAME]  # lock transient, the settling run's waves

RUN_FOLDER is the bench's run folder under build/signoff/; RUN_NAME (default: the folder) names
the run in the plot's title.
Each plot says that it comes from the schematic (transistors with estimated wire loads).
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import lock, ngspice  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def ring(run, label):
    rows = np.genfromtxt(run / "tuning.csv", delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    names = rows.dtype.names
    for band in np.unique(rows[names[0]]):
        pick = rows[rows[names[0]] == band]
        ax.plot(pick[names[1]], pick[names[2]] / (1e6 if pick[names[2]].max() > 1e5 else 1), lw=0.7, color="C0")
    ax.axhspan(900, 1100, color="C1", alpha=0.15, label="0.9-1.1 GHz")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Ring tuning, every band, from its ends at vc 0.3 and 1.5 V (schematic)\nrun: ring bench, {label}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "ring_tuning.png")


def lock_transient(run, label):
    """The settling run's phase error and vc: the loop bench's composite (loop/settle.txt), or the
    whole-transistor run (loop_full/wave.txt) when RUN is a loop_full run."""
    if (run / "loop_full/wave.txt").exists():
        waves = ngspice.read_table(run / "loop_full/wave.txt", ["ref", "div", "out", "vc"])
        what, name = "whole loop on transistors (make loop-full)", "lock_transient_full.png"
    else:
        settle = next(p for p in (run / "loop/settle/settle.txt", run / "loop/settle.txt") if p.exists())
        waves = ngspice.read_table(settle, ["ref", "div", "vc"])
        what, name = "composite: transistor PFD, pump, filter, bias; ring and divider as their phase", "lock_transient.png"
    vdd = float(np.max(waves["ref"][1]))
    ref = lock.rising_edges(*waves["ref"], vdd / 2, "ref")
    div = lock.rising_edges(*waves["div"], vdd / 2, "div")
    t_div = waves["div"][0]
    t_ref, err = lock.phase_errors(ref, div, 10e-9, (t_div[0], t_div[-1]))
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    a.plot(t_ref * 1e6, err * 1e12, ".", ms=1.5)
    a.axhline(50, color="C3", lw=0.6)
    a.axhline(-50, color="C3", lw=0.6)
    a.set_ylabel("phase error t_div - t_ref (ps)")
    a.grid(alpha=0.3)
    t, vc = waves["vc"]
    step = max(1, t.size // 20000)
    b.plot(t[::step] * 1e6, vc[::step], lw=0.6)
    b.set_ylabel("vc (V)")
    b.set_xlabel("time (us)")
    b.grid(alpha=0.3)
    a.set_title(f"Lock from a 1 ns phase error (the composite also starts 1 MHz off), spread off, schematic\n{what}\nrun: loop bench, {label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(HERE / name)


if __name__ == "__main__":
    kind, folder = sys.argv[1], pathlib.Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else str(folder)
    {"ring": ring, "lock": lock_transient}[kind](folder, label)
