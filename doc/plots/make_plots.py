"""Make the documentation's plots from a bench run (small PNGs, committed with this generator).

    python3 doc/plots/make_plots.py ring RUN_FOLDER [RUN_NAME]  # ring tuning curves, RUN_FOLDER/tuning.csv
    python3 doc/plots/make_plots.py lock RUN_FOLDER [RUN_NAME [OUT]]  # lock transient, the settling run's waves
    python3 doc/plots/make_plots.py tuning RUN_FOLDER [RUN_NAME]  # model bench: tuning_T.csv at -40, 27, 125 C
    python3 doc/plots/make_plots.py noise RUN_FOLDER [RUN_NAME]   # model bench: pn_sources.csv

RUN_FOLDER is the bench's run folder under build/signoff/; RUN_NAME (default: the folder) names
the run in the plot's title.
Each plot says that it comes from the schematic (transistors with estimated wire loads); the model
bench's say "model from schematic blocks" (figures of the model, built from blocks measured on
the schematic).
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


def lock_transient(run, label, out=None):
    """The settling run's phase error and vc: the loop bench's composite (loop/settle/settle.txt),
    or the whole-transistor run (loop_full/wave.txt) when RUN is a loop_full run. Written to OUT,
    else beside this script."""
    if (run / "loop_full/wave.txt").exists():
        waves = ngspice.read_table(run / "loop_full/wave.txt", ["ref", "div", "out", "vc"])
        what, name = "whole loop on transistors (make loop-full)", "lock_transient_full.png"
        start = "from a 1 ns phase error"
    else:
        waves = ngspice.read_table(run / "loop/settle/settle.txt", ["ref", "div", "vc"])
        what, name = "composite: transistor PFD, pump, filter, bias; ring and divider as their phase", "lock_transient.png"
        start = "as the logic releases the loop (centre preset, cp_en then pfd_en, trimmed code)"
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
    a.set_title(f"Lock {start}, spread off, schematic\n{what}\nrun: {label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(pathlib.Path(out) if out else HERE / name)


def model_file(run, name):
    """NAME in the model bench's run folder: RUN itself or its model/ folder."""
    for path in (run / name, run / "model" / name):
        if path.is_file():
            return path
    raise SystemExit(f"{name} not found in {run} or {run / 'model'}")


def read_csv(path, columns):
    """Rows of a bench's table whose first columns are COLUMNS; numbers finite, a text column
    (kind) allowed."""
    rows = np.atleast_1d(np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8"))
    if rows.dtype.names is None or tuple(rows.dtype.names[:len(columns)]) != tuple(columns):
        raise SystemExit(f"{path}: columns {rows.dtype.names}, expected {columns} first")
    numeric = [n for n in rows.dtype.names if rows.dtype[n].kind in "if"]
    if rows.size == 0 or not set(columns) <= set(numeric) or not all(np.all(np.isfinite(rows[n])) for n in numeric):
        raise SystemExit(f"{path}: empty or unparsed rows")
    return rows


TEMPS = (("m40", -40, "C0"), ("27", 27, "C2"), ("125", 125, "C3"))


def tuning(run, label):
    """The bands that the model bench swept near 1 GHz, one colour a temperature: the table that
    the figures read solid, its neighbours (read soon after a band change) dashed; the spread
    window 995-1000 MHz marked."""
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for name, temp, colour in TEMPS:
        path = model_file(run, f"tuning_{name}.csv")
        rows = read_csv(path, ("band", "vc_v", "f_hz"))
        if "kind" not in rows.dtype.names or not set(rows["kind"]) <= {"scan", "table", "neighbour"}:
            raise SystemExit(f"{path}: no kind column, or an unknown kind")
        first = True
        for kind, style in (("table", "o-"), ("neighbour", ".--")):
            pick_kind = rows[rows["kind"] == kind]
            for band in np.unique(pick_kind["band"]):
                pick = np.sort(pick_kind[pick_kind["band"] == band], order="vc_v")
                ax.plot(pick["vc_v"], pick["f_hz"] / 1e6, style, ms=2.5, lw=0.8 if kind == "table" else 0.6,
                        color=colour, label=f"{temp} C" if first else None)
                ax.annotate(str(int(band)), (pick["vc_v"][-1], pick["f_hz"][-1] / 1e6), fontsize=6,
                            color=colour, xytext=(3, 0), textcoords="offset points", va="center")
                first = False
    ax.axhspan(995, 1000, color="C1", alpha=0.3, label="spread 995-1000 MHz")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Tuning near 1 GHz at -40, 27, 125 C, bands labelled; dashed: neighbours, for plots only\n"
                 f"(model from schematic blocks) run: model bench, {label}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "model_tuning.png")


def noise_plot(run, label):
    """Phase noise at the output by source and in total, 10 kHz-100 MHz; the jitter band marked."""
    path = model_file(run, "pn_sources.csv")
    rows = read_csv(path, ("offset_hz",))
    names = rows.dtype.names[1:]
    if not names or names[-1] != "total":
        raise SystemExit(f"{path}: the last column must be total")
    f = rows["offset_hz"]
    keep = (f >= 1e4 * (1 - 1e-9)) & (f <= 1e8 * (1 + 1e-9))
    if f[keep].size < 2:
        raise SystemExit(f"{path}: no offsets in 10 kHz-100 MHz")
    # the bias block's device groups as one curve, with its largest group dashed beside it
    curves = {n: rows[n][keep] for n in names if not n.startswith("bias_")}
    bias = [n for n in names if n.startswith("bias_")]
    if bias:
        powers = {n: 10 ** (rows[n][keep] / 10) for n in bias}
        curves["bias block"] = 10 * np.log10(sum(powers.values()))
        largest = max(bias, key=lambda n: float(np.sum(powers[n])))
        curves[f"{largest} (largest bias group)"] = rows[largest][keep]
    curves["total"] = curves.pop("total")
    # C7 (grey) is the jitter band's shading
    colours = [f"C{k}" for k in (0, 1, 2, 3, 4, 5, 6, 8, 9)]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for i, (name, level) in enumerate(curves.items()):
        total = name == "total"
        ax.semilogx(f[keep], level, lw=1.6 if total else 0.9, color="k" if total else colours[i % len(colours)],
                    ls="--" if "largest" in name else "-", label=name)
    ax.axvspan(1e6, 20e6, color="C7", alpha=0.15, label="1-20 MHz (rj_ps)")
    ax.set_xlim(1e4, 1e8)
    # the modulator's noise falls to nothing at the reference's 100 MHz: the scale follows the total
    total = rows["total"][keep]
    ax.set_ylim(float(np.min(total)) - 50, float(np.max(total)) + 10)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("phase noise at the output (dBc/Hz)")
    ax.set_title(f"Phase noise by source, spread on, loop closed (model from schematic blocks)\n"
                 f"run: model bench, {label}", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(HERE / "model_noise.png")


if __name__ == "__main__":
    kind, folder = sys.argv[1], pathlib.Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else str(folder)
    if kind == "lock":
        lock_transient(folder, label, sys.argv[4] if len(sys.argv) > 4 else None)
    else:
        {"ring": ring, "tuning": tuning, "noise": noise_plot}[kind](folder, label)
