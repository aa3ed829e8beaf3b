"""Short tests of the divider bench's measurement (benches/mmd.py analyse): synthetic clk, div
and reset waveforms with known counts."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import mmd  # noqa: E402
from model import ngspice  # noqa: E402

VDD = 1.8
F = 1.0e9
T = 1.0 / F
DT = T / 50


def square(t, edges, width):
    """A 0/VDD wave high for WIDTH after each rising edge time, with 10 ps ramps."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / 10e-12, 0, 1) * np.clip((e + width - t) / 10e-12 + 1, 0, 1)
    return VDD * np.clip(v, 0, 1)


def table(counts, delay=180e-12, release=11.6e-9):
    n_clk = int(release / T) + 4 + int(sum(counts)) + 20
    t = np.arange(0, n_clk * T, DT)
    clk_edges = np.arange(1, n_clk) * T + 0.1e-9
    clk = square(t, clk_edges, T / 2)
    first = clk_edges[clk_edges > release][3]
    div_edges = [first]
    for c in counts:
        div_edges.append(div_edges[-1] + c * T)
    div = square(t, np.array(div_edges) + delay, T)
    rstb = VDD * np.clip((t - release) / 50e-12, 0, 1)
    iclk = np.zeros_like(t)
    return {"clk": (t, clk), "div": (t, div), "rstb": (t, rstb), "iclk": (t, iclk)}


def test_known_counts_give_no_error_and_the_delay():
    words = [10, 4, 15, 7, 12]
    r = mmd.analyse(table(words), words, VDD, F)
    assert r["errors"] == 0
    assert r["reset_edges"] == 4
    assert r["delay"] == pytest.approx(180e-12, abs=2e-12)


@pytest.mark.parametrize("where", [0, -1])
def test_one_wrong_count_is_found_first_or_last(where):
    words = [10, 4, 15, 7, 12]
    counts = list(words)
    counts[where] = words[where] - 1
    assert mmd.analyse(table(counts), words, VDD, F)["errors"] == 1


def test_factor_of_two_in_the_clock_fails():
    words = [10, 10, 10]
    with pytest.raises(ngspice.SimulationFailed):
        mmd.analyse(table(words), words, VDD, F / 2)


def test_missing_cycles_count_as_errors():
    words = [10, 10, 10, 10]
    assert mmd.analyse(table(words[:2]), words, VDD, F)["errors"] >= 2


def test_no_divided_edge_fails():
    words = [10, 10]
    tab = table(words)
    t = tab["div"][0]
    tab["div"] = (t, np.zeros_like(t))
    with pytest.raises(ngspice.SimulationFailed):
        mmd.analyse(tab, words, VDD, F)
