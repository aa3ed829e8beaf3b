"""Known-answer tests of model/hold.py on linear tables:
f(b, vc, T) = 700 MHz + 17 MHz b + 100 MHz/V (vc - 0.9 V) + drift (T - 27 C), bands 10..25,
vc 0.3..1.5 V in 0.1 V steps; counts at 0.9 V are floor(f * 1024 / 1 GHz)."""
from types import SimpleNamespace

import numpy as np
import pytest

from model import hold
from model.calibration import band_search

VC = np.round(np.arange(0.3, 1.501, 0.1), 3)
BANDS = range(10, 26)


def f_lin(band, vc, temp, drift):
    return 700e6 + 17e6 * band + 100e6 * (vc - 0.9) + drift * (temp - 27)


def tables(drift, temps=(-40.0, 27.0, 125.0), bands=BANDS):
    return {t: {b: (VC, f_lin(b, VC, t, drift)) for b in bands} for t in temps}


def nearest(count_at):
    """Stand-in chooser: the band whose count is nearest 1024."""
    counts = {b: count_at(b) for b in BANDS}
    band = min(counts, key=lambda b: abs(counts[b] - 1024))
    return SimpleNamespace(band=band, cal_fail=False, path=sorted(counts.items()), reason="")


@pytest.mark.parametrize("chooser", [nearest, band_search, None])
def test_linear_table_cooling_drift(chooser):
    # -40 C: band 16 counts 1009 (985.4 MHz), band 17 1026 (1002.4): 17. 125 C: band 18 1010, 19 1027: 19.
    # band 19 at -40 C runs 1036.4 MHz at 0.9 V: 995 MHz at 0.9 - 0.414; band 17 at 125 C 969.4: 1000 at 0.9 + 0.306.
    result = hold.hold_vc(tables(-0.2e6, bands=range(64)), chooser=chooser)
    assert result.bands == {-40.0: 17, 125.0: 19}
    assert result.vc_min_v == pytest.approx(0.486, abs=1e-9)
    assert result.vc_max_v == pytest.approx(1.206, abs=1e-9)
    assert result.at_min == (19, -40.0, 995e6) and result.at_max == (17, 125.0, 1000e6)
    assert result.vc[(17, 27.0, 995e6)] == pytest.approx(0.9 + (995 - 989) / 100)
    assert result.beyond == []


def test_linear_table_warming_drift_in_both_orders():
    # -40 C: band 18 counts 1016 (992.6 MHz), 19 1033: 18. 125 C: band 16 1015, 17 1032 (1008.6): 17.
    # band 18 at 125 C runs 1025.6 MHz at 0.9 V: 995 at 0.594; band 17 at -40 C 975.6: 1000 at 1.144.
    forward = tables(+0.2e6)
    backward = {t: dict(reversed(forward[t].items())) for t in reversed(forward)}
    for table in (forward, backward):
        result = hold.hold_vc(table, chooser=nearest)
        assert result.bands == {-40.0: 18, 125.0: 17}
        assert result.vc_min_v == pytest.approx(0.594, abs=1e-9)
        assert result.vc_max_v == pytest.approx(1.144, abs=1e-9)
        assert result.at_min == (18, 125.0, 995e6) and result.at_max == (17, -40.0, 1000e6)


def test_unequal_ends_worst_taken_either_way():
    cooling = hold.hold_vc(tables(-0.2e6), chooser=nearest)
    warming = hold.hold_vc(tables(+0.2e6), chooser=nearest)
    assert cooling.vc_min_v < warming.vc_min_v and cooling.vc_max_v > warming.vc_max_v


def test_frequency_beyond_the_table_is_reported_beyond_its_ends():
    # -1 MHz/K: band 14 at -40 C (1005 MHz at 0.9 V), band 23 at 125 C (993 MHz).
    # band 23 at -40 C: 1158 MHz at 0.9 V, so 995 MHz needs 0.9 - 1.63 V; band 14 at 125 C: 840, 1000 at 2.5 V.
    result = hold.hold_vc(tables(-1.0e6), chooser=nearest)
    assert result.bands == {-40.0: 14, 125.0: 23}
    assert result.vc_min_v == pytest.approx(-0.73, abs=1e-9)
    assert result.vc_max_v == pytest.approx(2.5, abs=1e-9)
    assert (23, -40.0, 995e6, "below") in result.beyond
    assert (14, 125.0, 1000e6, "above") in result.beyond
    assert result.vc_min_v < VC[0] and result.vc_max_v > VC[-1]


def test_read_tables_round_trip(tmp_path):
    path = tmp_path / "tuning.txt"
    rows = ["temp_c band vc_v f_hz"] + [
        f"{t:g} {b} {v:.3f} {f_lin(b, v, t, -0.2e6):.6e}" for t in (125.0, -40.0, 27.0) for b in BANDS for v in VC[::-1]
    ]
    path.write_text("\n".join(rows) + "\n")
    result = hold.hold_vc(hold.read_tables(path), chooser=nearest)
    assert result.vc_min_v == pytest.approx(0.486, abs=1e-6)
    assert result.vc_max_v == pytest.approx(1.206, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "temp_c band vc f_hz\n27 15 0.9 1e9\n",
    "temp_c band vc_v f_hz\n",
    "temp_c band vc_v f_hz\n27 15 0.9\n",
    "temp_c band vc_v f_hz\n27 15 0.9 fast\n",
    "temp_c band vc_v f_hz\n27 15.5 0.9 1e9\n",
    "temp_c band vc_v f_hz\n27 15 0.9 1e9\n27 15 0.9 1.1e9\n",
])
def test_garbled_table_file_fails(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text)
    with pytest.raises(hold.HoldError):
        hold.read_tables(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(hold.HoldError):
        hold.read_tables(tmp_path / "none.txt")


def garble(table, temp, band, vc=None, f=None):
    table[temp][band] = (table[temp][band][0] if vc is None else vc, table[temp][band][1] if f is None else f)
    return table


@pytest.mark.parametrize("table", [
    {},
    tables(-0.2e6, temps=(-40.0, 27.0)),
    tables(-0.2e6, temps=(27.0, 125.0)),
    garble(tables(-0.2e6), 27.0, 17, f=np.where(VC > 1, np.nan, f_lin(17, VC, 27, 0))),
    garble(tables(-0.2e6), 27.0, 17, vc=VC[::-1]),
    garble(tables(-0.2e6), 27.0, 17, f=f_lin(17, VC, 27, 0)[::-1]),
    garble(tables(-0.2e6), 27.0, 17, f=f_lin(17, VC, 27, 0)[:-1]),
    garble(tables(-0.2e6), 27.0, 17, vc=[0.9], f=[1e9]),
    {-40.0: tables(-0.2e6)[-40.0], 125.0: tables(-0.2e6)[125.0], 27.0: {}},
    {-40.0: tables(-0.2e6)[-40.0], 125.0: {64: (VC, f_lin(20, VC, 125, 0))}},
    {-40.0: tables(-0.2e6)[-40.0], 125.0: {12: (VC, None)}},
])
def test_garbled_table_fails(table):
    with pytest.raises(hold.HoldError):
        hold.hold_vc(table, chooser=nearest)


def test_band_missing_at_the_middle_temperature_fails():
    table = tables(-0.2e6)
    del table[27.0][19]
    with pytest.raises(hold.HoldError, match="band 19"):
        hold.hold_vc(table, chooser=nearest)


def test_band_search_visiting_an_unmeasured_band_fails():
    with pytest.raises(hold.HoldError, match="lacks"):
        hold.hold_vc(tables(-0.2e6), chooser=band_search)


def test_calibration_failure_fails():
    def failing(count_at):
        return SimpleNamespace(band=63, cal_fail=True, path=[(63, count_at(20))], reason="rail")
    with pytest.raises(hold.HoldError, match="calibration fails"):
        hold.hold_vc(tables(-0.2e6), chooser=failing)
