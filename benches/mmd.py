"""Divider bench: citrell_mmd through citrell_buf, the ratio word changed every division cycle.

The divider's clock comes from buffer 1 (citrell_buf), driven by a CML-like differential pair of
sine sources (0.6 V peak to peak on each side, centred at vdd - 0.3 V) behind 400 ohm, the ring's
load resistance. The ratio word and rstb come from sources with 80 ps edges through kit buffer
cells (sky130_fd_sc_hd__buf_2), as the logic drives them; div is loaded by a kit buffer (the
logic's ratio FIFO clock), a kit inverter (a PFD input) and 10 fF of route.

The word follows tests/cases/mmd_words.txt: 145 words over 4..15 holding every ordered pair of
ratios once (4 -> 15, 15 -> 4 and each ratio twice in a row among them). Word k is applied 20 ps
after the k-th div rising edge (at the source; the kit buffer adds ~100 ps) and, by the divider's
timing (cells/citrell_mmd.spice: the word is captured at div's rising edge), sets the cycle that
starts at the next div rising edge. The first word is applied before rstb rises and sets the
first cycle. A short first run at the same clock and reset finds the first div edge, so that
the changes can be placed right after each div edge of the long run.

Per clock frequency (1.0 GHz, and 1.5 GHz for the speed margin), from interpolated crossings
of clk (the divider's input pin) and div at vdd/2: every interval between successive div rising
edges in clk periods, against the word applied for that cycle.

Prints (figures from the schematic, at the corner signoff gives):
  mmd_count_errors       cycles at 1.0 GHz with a wrong count (or off the clk grid); 0 to pass
  mmd_cycles             cycles checked at 1.0 GHz
  mmd_fmax_errors        the same at 1.5 GHz
  mmd_fmax_ok            1 if the 1.5 GHz run also gave 0 errors
  mmd_reset_edges        clk rising edges from rstb's rise to the first div rising edge
  div_delay_ps           clk rising to div rising at 1.0 GHz, mean over the checked edges
  div_delay_spread_ps    max - min of that delay over all checked edges (every ratio, every change)
  div_delay_fmax_ps      the mean delay at 1.5 GHz
  mmd_power_mw           the divider's supply power at 1.0 GHz over the word sequence
  mmd_clk_cin_ff         the clk pin's switched capacitance: charge into clk on a rising edge / vdd
Exits non-zero when a simulation fails, a measure is missing or no div edge is found.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402

ROOT = ngspice.ROOT
WORDS_FILE = ROOT / "tests/cases/mmd_words.txt"
F_MAIN = 1.0e9
F_MAX = 1.5e9
RELEASE_PERIODS = 11.5   # rstb's source rises this many clk periods (+100 ps) after t = 0:
                         # with the buffers' delays, in the middle of a clk low phase at the pins
EDGE = 80e-12           # word and reset source edges, 0 to 100%
AFTER_DIV = 20e-12      # a word change starts this long after the div edge it follows
R_SOURCE = 400.0        # CML source resistance, each side
KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]


def release(period):
    """When rstb's source rises."""
    return RELEASE_PERIODS * period + 100e-12


def read_words(path=WORDS_FILE):
    """The word sequence: whitespace-separated integers in 4..15, '#' starts a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationFailed(f"missing word file {path}")
    text = path.read_text()
    tokens = " ".join(line.split("#")[0] for line in text.splitlines()).split()
    words = [int(t) for t in tokens]
    if len(words) < 2 or any(w < 4 or w > 15 for w in words):
        raise ngspice.SimulationFailed(f"{path}: words must be at least two integers in 4..15")
    return words


def pwl_bit(times, levels, vdd, name):
    """A PWL source text: the bit holds levels[0] from t=0 and takes levels[k] at times[k]."""
    pts = [(0.0, levels[0] * vdd)]
    for t, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            pts.append((t, before * vdd))
            pts.append((t + EDGE, after * vdd))
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    return f"v{name} s{name} 0 PWL({body})"


def deck(c, folder, f_clk, words, change_times, tstop, driver="buf"):
    """The bench deck. driver 'buf' is the product's (citrell_buf); 'kit' a kit inverter chain
    fed by a pulse, for working on the divider before buffer 1 exists (not used by main)."""
    vdd = c["vdd"]
    period = 1.0 / f_clk
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    kit = ngspice.kit_cells(KIT, folder)
    lines = [
        f"* citrell_mmd at {f_clk / 1e9:.2f} GHz, corner {c['name']}",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {kit}",
        f"vddm vddm 0 {vdd}",
        f"vdda vdda 0 {vdd}",
    ]
    if driver == "buf":
        lines += [
            f"vinp sp 0 SIN({vdd - 0.3:.4f} 0.3 {f_clk:.6e} 0 0 0)",
            f"vinn sn 0 SIN({vdd - 0.3:.4f} 0.3 {f_clk:.6e} 0 0 180)",
            f"rsp sp inp {R_SOURCE}",
            f"rsn sn inn {R_SOURCE}",
            "xbuf vdda 0 inp inn clkd citrell_buf",
        ]
    else:
        lines += [
            f"vck sck 0 PULSE(0 {vdd} 0 {0.15 * period:.4e} {0.15 * period:.4e} {0.35 * period:.4e} {period:.6e})",
            "xi1 sck 0 0 vdda vdda cki sky130_fd_sc_hd__inv_2",
            "xi2 cki 0 0 vdda vdda clkd sky130_fd_sc_hd__inv_4",
        ]
    lines += [
        "cw_clk clkd 0 3f",
        "vclk clkd clk 0",
        "xdut vddm 0 clk rstb n3 n2 n1 n0 div citrell_mmd",
        "cw_div div 0 10f",
        "xld1 div 0 0 vdda vdda ld1 sky130_fd_sc_hd__buf_2",
        "xld2 div 0 0 vdda vdda ld2 sky130_fd_sc_hd__inv_2",
    ]
    times = [0.0] + list(change_times)
    for bit in range(4):
        levels = [(w >> bit) & 1 for w in words[: len(times)]]
        lines.append(pwl_bit(times, levels, vdd, f"n{bit}"))
        lines.append(f"xbn{bit} sn{bit} 0 0 vdda vdda n{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        f"vrstb srstb 0 PWL(0 0 {release(period):.4e} 0 {release(period) + EDGE:.4e} {vdd})",
        "xbr srstb 0 0 vdda vdda rstb sky130_fd_sc_hd__buf_2",
        f".tran 1p {tstop:.6e} 0 {period / 60:.4e}",
        ".options method=trap",
        "* the vectors the measures read",
        ".save v(clk) v(div) v(rstb) i(vclk) i(vddm)",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran i_mmd avg i(vddm) from={release(period) + 4 * period:.6e} to={tstop:.6e}",
        "wrdata mmd.txt v(clk) v(div) v(rstb) i(vclk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising(t, y, level):
    """Interpolated times where y crosses level upwards."""
    above = y >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def simulate(c, folder, name, f_clk, words, change_times, tstop, driver):
    folder = pathlib.Path(folder)
    _, values = ngspice.run(deck(c, folder, f_clk, words, change_times, tstop, driver), folder, name, expect=["i_mmd"])
    table = ngspice.read_table(folder / "mmd.txt", ["clk", "div", "rstb", "iclk"])
    return values, table


def analyse(table, words, vdd, f_clk):
    """Counts, delays and clk charge from the run's vectors."""
    t, clk = table["clk"]
    div = table["div"][1]
    rstb = table["rstb"][1]
    iclk = table["iclk"][1]
    period = 1.0 / f_clk
    release = rising(t, rstb, vdd / 2)
    if len(release) != 1:
        raise ngspice.SimulationFailed(f"rstb rose {len(release)} times")
    tc = rising(t, clk, vdd / 2)
    tc = tc[tc > release[0] - 2 * period]
    td = rising(t, div, vdd / 2)
    td = td[td > release[0]]
    if len(td) < 2 or len(tc) < 10:
        raise ngspice.SimulationFailed(f"{len(td)} div and {len(tc)} clk rising edges after reset")
    measured_period = np.median(np.diff(tc))
    if abs(measured_period - period) > 0.01 * period:
        raise ngspice.SimulationFailed(f"clk period {measured_period:.4e} s, source {period:.4e} s")
    cycles = min(len(words), len(td) - 1)
    counts = np.diff(td[: cycles + 1]) / period
    errors = 0
    for k in range(len(words)):
        if k >= cycles:
            errors += 1                     # a cycle that never ended is a wrong count
            continue
        if round(counts[k]) != words[k] or abs(counts[k] - round(counts[k])) > 0.2:
            errors += 1
    delays = []
    for edge in td[: cycles + 1]:
        before = tc[tc < edge]
        if len(before) == 0:
            raise ngspice.SimulationFailed("a div edge with no clk edge before it")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    reset_edges = int(np.sum((tc > release[0]) & (tc < td[0])))
    # switched capacitance of the clk pin: charge in over each checked rising edge
    charges = []
    for edge in tc[(tc > td[0]) & (tc < td[cycles] - period)]:
        window = (t > edge - period / 4) & (t < edge + period / 4)
        charges.append(np.trapezoid(iclk[window], t[window]))
    if not charges:
        raise ngspice.SimulationFailed("no clk edge for the input charge")
    return {
        "errors": errors,
        "cycles": len(words),
        "reset_edges": reset_edges,
        "delay": float(np.mean(delays)),
        "spread": float(np.max(delays) - np.min(delays)),
        "cin": float(np.mean(charges)) / vdd,
        "window": (td[0], td[cycles]),
    }


def one_frequency(c, f_clk, words, driver="buf"):
    """First a short run for the first div edge, then the word sequence; returns the figures."""
    folder = c["dir"] / f"mmd_{f_clk / 1e9:.1f}ghz"
    period = 1.0 / f_clk
    probe_stop = release(period) + 40 * period
    _, table = simulate(c, folder, "first_edge", f_clk, words[:1], [], probe_stop, driver)
    t, div = table["div"]
    td = rising(t, div, c["vdd"] / 2)
    td = td[td > release(period)]
    if len(td) == 0:
        raise ngspice.SimulationFailed(f"no div edge within 40 clk periods of reset at {f_clk:.3e} Hz")
    first = td[0]
    edges = first + period * np.concatenate([[0.0], np.cumsum(words)])
    change_times = [edges[k] + AFTER_DIV for k in range(len(words) - 1)]
    tstop = edges[len(words)] + 3 * period
    values, table = simulate(c, folder, "words", f_clk, words, change_times, tstop, driver)
    figures = analyse(table, words, c["vdd"], f_clk)
    figures["power"] = -values["i_mmd"] * c["vdd"]
    return figures


def main(driver="buf"):
    c = ngspice.corner()
    words = read_words()
    main_run = one_frequency(c, F_MAIN, words, driver)
    fast_run = one_frequency(c, F_MAX, words, driver)
    print(f"mmd_count_errors = {main_run['errors']}")
    print(f"mmd_cycles = {main_run['cycles']}")
    print(f"mmd_fmax_errors = {fast_run['errors']}")
    print(f"mmd_fmax_ok = {1 if fast_run['errors'] == 0 else 0}")
    print(f"mmd_reset_edges = {main_run['reset_edges']}")
    print(f"div_delay_ps = {main_run['delay'] * 1e12:.2f}")
    print(f"div_delay_spread_ps = {main_run['spread'] * 1e12:.3f}")
    print(f"div_delay_fmax_ps = {fast_run['delay'] * 1e12:.2f}")
    print(f"mmd_power_mw = {main_run['power'] * 1e3:.4f}")
    print(f"mmd_clk_cin_ff = {main_run['cin'] * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationFailed as error:
        print(f"mmd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
