"""Short tests of the pump bench's DC figures (benches/pump.py dc_figures): known currents."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from model import ngspice  # noqa: E402

VCP = np.linspace(pump.VCP_LO, pump.VCP_HI, 25)


def test_equal_flat_currents():
    up9, dn9, mismatch, error = pump.dc_figures(VCP, np.full(25, 5e-6), np.full(25, 5e-6))
    assert (up9, dn9) == (5e-6, 5e-6)
    assert mismatch == 0 and error == 0


@pytest.mark.parametrize("where", [0, -1])
def test_worst_point_found_at_either_end(where):
    iup = np.full(25, 5e-6)
    iup[where] = 5.1e-6
    _, _, mismatch, error = pump.dc_figures(VCP, iup, np.full(25, 5e-6))
    assert mismatch == pytest.approx(2.0)
    assert error == pytest.approx(2.0)


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP, np.full(25, -5e-6), np.full(25, 5e-6))


def test_short_sweep_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP[:10], np.full(10, 5e-6), np.full(10, 5e-6))


def test_garbled_values_fail():
    iup = np.full(25, 5e-6)
    iup[3] = np.nan
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP, iup, np.full(25, 5e-6))
