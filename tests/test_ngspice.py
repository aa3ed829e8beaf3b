"""Short tests of model/ngspice.py: reading figures from a log, refusing a failed run, and reading
vector files. Known-answer text is written here; no simulator runs."""
import numpy as np
import pytest

from model import ngspice


def test_measures_reads_values_and_last_wins():
    log = "f_fit0 = 1.4293E+09\ni_ip                =  -2.500000e-03 from=  0.0e+00 to=  1.0e-07\nf_fit0 = 1.5e9\n"
    values = ngspice.measures(log)
    assert values["f_fit0"] == pytest.approx(1.5e9)
    assert values["i_ip"] == pytest.approx(-2.5e-3)


def test_measures_ignores_words():
    assert "ngspice" not in ngspice.measures("ngspice = circuit simulator\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector xdut.vc",
    "meas tran fr0a when v(clk_out)=0.9 rise=20 failed!",
    "Warning : IC on non-existent node - xdut.vc, ignored",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Error: singular matrix:  check node x",
])
def test_check_refuses_a_failed_run(line):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.check("Circuit: deck\n" + line + "\n")


def test_check_passes_a_clean_log():
    ngspice.check("Circuit: deck\nWarning: no compatibility mode selected!\nNo. of Data Rows : 641\n")


def test_read_table_known_answer(tmp_path):
    path = tmp_path / "w.txt"
    t = np.array([0.0, 1e-9, 2e-9])
    np.savetxt(path, np.column_stack([t, [0, 1, 2], t, [5, 6, 7]]))
    table = ngspice.read_table(path, ["a", "b"])
    assert np.allclose(table["b"][1], [5, 6, 7])
    assert np.allclose(table["a"][0], t)


def test_read_table_wrong_columns_fails(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.read_table(path, ["a", "b", "c"])


@pytest.mark.parametrize("text", [None, "", "1 2 x 4\n"])
def test_read_table_missing_empty_or_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.read_table(path, ["a", "b"])


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.corner()
