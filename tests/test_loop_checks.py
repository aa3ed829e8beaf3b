"""Short tests of the loop bench's transistor-run figures (benches/loop.py transistor_checks):
synthetic edge times with known counts, vc change and frequency."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from model import ngspice  # noqa: E402


def edges(f_out=1.0e9, n=10, cycles=10, first=50e-9, skip=None):
    out = first - 5e-9 + np.arange(int((cycles + 2) * n * 1.2)) / f_out + 0.3e-9
    div = first + np.arange(cycles + 2) * n / f_out
    if skip is not None:
        out = np.delete(out, np.searchsorted(out, div[skip]) + 2)
    return div, out


def vc_ramp(first, slope):
    t = np.linspace(0, first + 200e-9, 2000)
    return t, 0.9 + slope * np.clip(t - first, 0, None)


def test_known_counts_frequency_and_rising_vc():
    div, out = edges()
    r = loop.transistor_checks(div, out, vc_ramp(50e-9, 3e4), 50e-9)
    assert r["tr_count_errors"] == 0
    assert r["tr_counts_min"] == r["tr_counts_max"] == 10
    assert r["tr_fout_mhz"] == pytest.approx(1000.0, abs=0.01)
    assert r["tr_dvc_mv"] == pytest.approx(3.0, rel=1e-3)      # 3e4 V/s over 100 ns


def test_falling_vc_reads_negative():
    div, out = edges()
    assert loop.transistor_checks(div, out, vc_ramp(50e-9, -3e4), 50e-9)["tr_dvc_mv"] < 0


@pytest.mark.parametrize("skip", [0, 9])
def test_a_missing_output_edge_is_counted_first_or_last(skip):
    div, out = edges(skip=skip)
    assert loop.transistor_checks(div, out, vc_ramp(50e-9, 0), 50e-9)["tr_count_errors"] == 1


def test_divide_by_five_is_not_ten():
    div, out = edges(n=5)
    r = loop.transistor_checks(div, out, vc_ramp(50e-9, 0), 50e-9)
    assert r["tr_count_errors"] == 10
    assert r["tr_fout_mhz"] == pytest.approx(1000.0, abs=0.01)


def test_too_few_divided_edges_fails():
    div, out = edges()
    with pytest.raises(ngspice.SimulationFailed):
        loop.transistor_checks(div[:5], out, vc_ramp(50e-9, 0), 50e-9)


def test_output_not_spanning_fails():
    div, out = edges()
    with pytest.raises(ngspice.SimulationFailed):
        loop.transistor_checks(div, out[out < div[3]], vc_ramp(50e-9, 0), 50e-9)
