"""Short tests of model/ngspice.py: reading figures from a log, refusing a failed run, and reading
vector files. Known-answer text is written here; ngspice runs only for the pipe session, on a
deck of two elements."""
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
    "1 noise simulation(s) aborted",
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


STAT_LINE = ("cpu  101 2 53 804 55 6 7 8 0 0\n"
             "cpu0 100 0 50 800 50 0 0 0 0 0\n"
             "cpu1 1 2 3 4 5 6 7 8 0 0\n")


def test_cpu_times_known_answer(tmp_path):
    path = tmp_path / "stat"
    path.write_text(STAT_LINE)
    assert ngspice.cpu_times(path, [0]) == (850, 1000)
    assert ngspice.cpu_times(path, [1]) == (9, 36)
    assert ngspice.cpu_times(path, [0, 1]) == (859, 1036)


def test_cpu_times_counts_only_the_allowed_cores(tmp_path):
    path = tmp_path / "stat"
    path.write_text(STAT_LINE)
    assert ngspice.cpu_times(path, [1, 0]) == ngspice.cpu_times(path, [0, 1])
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.cpu_times(path, [2])


@pytest.mark.parametrize("text", [None, "", "intr 1 2 3\n", "cpu0 1 2 x 4 5 6 7 8\n", "cpu0 1 2 3 4\n"])
def test_cpu_times_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "stat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.cpu_times(path, [0])


@pytest.mark.parametrize("idle_share, cores, expected", [(0.75, 8, 6), (0.1, 8, 0), (1.0, 2, 2), (0.49, 2, 0)])
def test_idle_cores_from_two_readings(idle_share, cores, expected):
    readings = iter([(0, 0), (round(1000 * idle_share), 1000)])
    assert ngspice.idle_cores(0, lambda: next(readings), cores) == expected


def test_side_by_side_keeps_order_and_runs_alone_on_a_busy_machine():
    import threading
    seen = []

    def job(x):
        seen.append(threading.current_thread().name)
        return 2 * x

    assert ngspice.side_by_side(job, [3, 1, 2], idle=0) == [6, 2, 4]
    assert set(seen) == {threading.main_thread().name}
    seen.clear()
    assert ngspice.side_by_side(job, [3, 1, 2], idle=8) == [6, 2, 4]
    assert threading.main_thread().name not in seen


def test_side_by_side_raises_a_failed_run_after_all_end():
    done = []

    def job(x):
        if x == 1:
            raise ngspice.SimulationFailed("run 1 failed")
        done.append(x)
        return x

    with pytest.raises(ngspice.SimulationFailed):
        ngspice.side_by_side(job, [0, 1, 2], idle=3)
    assert sorted(done) == [0, 2]


# the pipe session

RC = """* pipe session test: 1 V step through 1 k into 1 pF
v1 a 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 a b 1k
c1 b 0 1p
.options method=trap
.end
"""


def test_session_answers_each_step_and_resumes_after_an_alter(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as run:
        v = run.send(["stop when time = 3n", "tran 1p 20n 0 10p", "meas tran vb find v(b) at=3n"], expect=["vb"])
        assert v["vb"] == pytest.approx(1 - np.exp(-2), abs=2e-3)
        run.send(["alter @v1[pulse] = [ 0 2 1n 1p 1p 100n 200n ]"])
        v = run.send(["stop when time = 12n", "resume", "meas tran vb2 find v(b) at=12n"], expect=["vb2"])
        assert v["vb2"] == pytest.approx(2.0, abs=2e-3)
    assert "stop when time = 3n" in (tmp_path / "rc.log").read_text()


def test_session_refuses_a_failed_measure_and_a_missing_value(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as run:
        run.send(["stop when time = 3n", "tran 1p 20n 0 10p"])
        with pytest.raises(ngspice.SimulationFailed):
            run.send(["meas tran vx when v(b)=5 rise=1"])
        with pytest.raises(ngspice.SimulationFailed):
            run.send(["let x = 1"], expect=["x"])


def test_session_that_ends_before_its_answer_fails(tmp_path):
    run = ngspice.Session(RC, tmp_path, "rc")
    with pytest.raises(ngspice.SimulationFailed):
        run.send(["quit"])
    run.process.wait()
