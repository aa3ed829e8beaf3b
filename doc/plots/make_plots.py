"""Make the documentation's plots from a bench run (small PNGs, committed with this generator).

    python3 doc/plots/make_plots.py ring RUN_FOLDER   # ring tuning curves, from RUN_FOLDER/tuning.csv
    python3 doc/plots/make_plots.py lock RUN_FOLDER   # lock transient, from RUN_FOLDER/loop/wave.txt

RUN_FOLDER is the bench's run folder under build/signoff/ (it names the run in the plot's title).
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


def ring(run):
    rows = np.genfromtxt(run / "tuning.csv", delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    names = rows.dtype.names
    for band in np.unique(rows[names[0]]):
        pick = rows[rows[names[0]] == band]
        ax.plot(pick[names[1]], pick[names[2]] / (1e6 if pick[names[2]].max() > 1e5 else 1), lw=0.7, color="C0")
    ax.axhspan(900, 1100, color="C1", alpha=0.15, label="0.9-1.1 GHz")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Ring tuning curves, every band (schematic)\nrun: {run}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "ring_tuning.png")


def lock_transient(run):
    waves = ngspice.read_table(run / "loop/wave.txt", ["ref", "div", "out", "vc"])
    vdd = float(np.max(waves["ref"][1]))
    ref = lock.rising_edges(*waves["ref"], vdd / 2, "ref")
    div = lock.rising_edges(*waves["div"], vdd / 2, "div")
    t_div = waves["div"][0]
    t_ref, err = lock.phase_errors(ref, div, 10e-9, (t_div[0], t_div[-1]))
    keep = np.abs(err) < 5e-9
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    a.plot(t_ref[keep] * 1e6, err[keep] * 1e12, ".", ms=2)
    a.axhline(50, color="C3", lw=0.6)
    a.axhline(-50, color="C3", lw=0.6)
    a.set_ylabel("phase error t_div - t_ref (ps)")
    a.grid(alpha=0.3)
    t, vc = waves["vc"]
    b.plot(t * 1e6, vc, lw=0.6)
    b.set_ylabel("vc (V)")
    b.set_xlabel("time (us)")
    b.grid(alpha=0.3)
    a.set_title(f"Lock transient, transistor loop, spread off (schematic)\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "lock_transient.png")


if __name__ == "__main__":
    kind, folder = sys.argv[1], pathlib.Path(sys.argv[2])
    {"ring": ring, "lock": lock_transient}[kind](folder)
