"""Full loop run: the whole Citrell loop on transistors settling from a 1 ns reference phase
error, spread off, at the corner signoff gives (`make loop-full`, or
`signoff sim signoff/citrell.toml loop_full --corner tt`).

It costs far more than the 30 minutes a corner that CI gives a bench, so CI runs the
specification's composite (benches/loop.py) and this run's results are recorded in
doc/loop-cost.md, failures too. Same deck and codes as the loop bench's transistor runs: the
calibration's band, Kvco count and pump range on the transistor ring, the pump bench's trim in
lock at that code and vc (as the loop bench), the divided edges
found open loop, then the closed loop from the filter preset at the locked voltage with the
reference 1 ns ahead of the first divided edge after the ring's start has settled (loop.TR_FIRST),
run for 25 us and 100 more reference cycles, the record ending 12 ns after a reference edge.
Figures are from the schematic.
"""
import math
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
from loop import lock, ngspice  # noqa: E402

SETTLE = 25e-6           # before the window (the composite settled by 18.6 us at ss_hot)


def main():
    c = ngspice.corner()
    folder = c["dir"] / "loop_full"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    progress = loop.Progress()
    cal = loop.calibrate(c, folder / "ring", progress)
    cal["trim"] = progress.serial("trim", lambda: loop.trim_code(c, folder / "trim", cal))[0]
    vc = cal["fit"]["vc_lock"]
    first, _ = loop.divided_edge(c, folder / "probe", cal, vc, progress)
    ref_delay = (first - loop.PHASE_STEP) % loop.T_REF
    pfd_en_at = first - loop.PHASE_STEP - 3e-9
    edges = math.ceil((first + SETTLE + loop.WINDOW_CYCLES * loop.T_REF - ref_delay) / loop.T_REF)
    tstop = ref_delay + edges * loop.T_REF + loop.RECORD_END
    run = folder / "full"
    loop.link_cosim(run)
    start = time.time()
    deck = loop.transistor_deck(c, run, cal, vc, pfd_en_at, ref_delay, tstop, window=loop.WINDOW_CYCLES)
    _, values = ngspice.run(deck, run, "full", expect=["i_ip"])
    wall = time.time() - start
    waves = ngspice.read_table(run / "wave.txt", loop.WAVES)
    r = lock.measure(waves["ref"], waves["div"], waves["out"], vdd / 2, cycles=loop.WINDOW_CYCLES, start=pfd_en_at)
    loop.report({
        "lock_phase_ps": r["lock_phase_ps"],
        "lock_phase_mean_ps": r["mean_phase_ps"],
        "lock_freq_mhz": r["lock_freq_mhz"],
        "lock_freq_div_mhz": r["div_freq_mhz"] * loop.N_RATIO,
        "settle_ns": r["settle_ns"],
        "power_mw": -values["i_ip"] * vdd * 1e3,
        "full_wall_s": wall,
        "full_wall_s_per_ref_cycle": wall / (tstop / loop.T_REF),
        "lock_run_transistors": 1,
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationFailed, ValueError) as error:
        print(f"loop_full bench failed: {error}", file=sys.stderr)
        sys.exit(1)
