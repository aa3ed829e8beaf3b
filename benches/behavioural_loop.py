"""Behavioural loop bench: benches/behavioural_loop.sp with its start set, run, and measured.

Runs (each one ngspice run of the deck, one thread, trap, 20 ps at most a step):
  phase  the specification's start: filter nodes at the locked voltage, VCO at 1.0 GHz,
         the reference 1 ns ahead of the divided edges;
  freq   the VCO 1 MHz fast at the locked voltage (a band's residual), no phase error;
  both   the two together.
Each prints, with the run's name: lock_phase_ps, lock_phase_worst_ps (signed, + when ref
leads), lock_freq_mhz (VCO output), lock_freq_div_mhz (N x the divided clock), settle_ns (from
the first reference edge to the first after which |phase error| stays below 50 ps), the
control voltage at the end, and the cost: wall seconds per reference cycle simulated.
Every figure is behavioural. The lock window is the last 100 reference cycles; a run fails when
it has not settled before that window starts, or when any simulation or measurement fails.

    python3 benches/behavioural_loop.py [phase freq both] [--stop-us US] [--folder DIR]
"""
import argparse
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import lock, ngspice  # noqa: E402

ROOT = ngspice.ROOT
DECK = ROOT / "benches/behavioural_loop.sp"
VDD = 1.8
N_RATIO = 10
T_REF = 10e-9
# case: (reference phase error s, VCO frequency error Hz, run length s). The lengths cover the
# settling measured on this bench (phase 7.6 us; a 1 MHz error leaves a tail through the
# filter's zero, R1*C1 = 5.5 us, that takes about 14.5 us) plus the 100-cycle window.
CASES = {"phase": (1e-9, 0.0, 12e-6), "freq": (0.0, 1e6, 18e-6), "both": (1e-9, 1e6, 18e-6)}


def deck(tphase, df, tstop):
    """The bench deck with its includes made absolute and its start parameters set."""
    text = DECK.read_text().replace(".include ../cells/", f".include {ROOT}/cells/")
    for name, value in (("tphase", tphase), ("df", df), ("tstop", tstop)):
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:.9g}", text)
        if count != 1:
            raise ngspice.SimulationFailed(f"{DECK}: no single '.param {name}=' line")
    return text


def run(case, folder, tstop=None):
    tphase, df, length = CASES[case]
    tstop = tstop or length
    folder = pathlib.Path(folder) / case
    start = time.time()
    ngspice.run(deck(tphase, df, tstop), folder, "behavioural_loop")
    wall = time.time() - start
    ref, div, out = lock.read_wrdata(folder / "behavioural_loop.dat")
    r = lock.measure(ref, div, out, VDD / 2)
    vc = ngspice.read_table(folder / "behavioural_loop_vc.dat", ["vc", "vcp"])["vc"][1]
    if not r["settle_at_ns"] < r["window_start_ns"]:
        raise ngspice.SimulationFailed(f"run {case}: not settled within 50 ps before the lock window "
                                       f"({r['settle_at_ns']:.1f} ns against {r['window_start_ns']:.1f} ns): run longer")
    tag = f"behavioural_{case}"
    print(f"run {tag}: tphase = {tphase * 1e9:g} ns, df = {df / 1e6:g} MHz, tstop = {tstop * 1e6:g} us (behavioural)")
    print(f"{tag}_lock_phase_ps = {r['lock_phase_ps']:.3f}")
    print(f"{tag}_lock_phase_worst_ps = {r['lock_phase_worst_ps']:.3f}")
    print(f"{tag}_mean_phase_ps = {r['mean_phase_ps']:.3f}")
    print(f"{tag}_lock_freq_mhz = {r['lock_freq_mhz']:.6f}")
    print(f"{tag}_lock_freq_div_mhz = {r['div_freq_mhz'] * N_RATIO:.6f}")
    print(f"{tag}_settle_ns = {r['settle_ns']:.1f}")
    print(f"{tag}_vc_end_v = {vc[-1]:.5f}")
    print(f"{tag}_wall_s = {wall:.1f}")
    print(f"{tag}_wall_ms_per_ref_cycle = {wall / (tstop / T_REF) * 1e3:.2f}")
    return r


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="*", default=["phase", "freq"], choices=sorted(CASES))
    parser.add_argument("--stop-us", type=float, default=None, help="run length (us); each case has its own by default")
    parser.add_argument("--folder", default=str(ROOT / "build/behavioural_loop"))
    args = parser.parse_args(argv)
    for case in args.cases:
        run(case, args.folder, args.stop_us * 1e-6 if args.stop_us else None)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationFailed, ValueError) as error:
        print(f"behavioural loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
