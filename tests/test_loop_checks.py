"""Short tests of the loop bench's measurements (benches/loop.py): synthetic edge times with known
counts, words, vc change and frequency; the count of a ring; the ring's fit; the filter's fit; the
model-against-run comparison."""
import math
import pathlib
import sys

import numpy as np
import pytest

from model import cycles, lock, ngspice, step  # noqa: E402

sys.path.append(str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import front  # noqa: E402
import loop  # noqa: E402
from model.loop import NOMINAL, Filter, Loop  # noqa: E402


def edges(f_out=1.0e9, n=10, cycles=10, first=50e-9, skip=None, words=None):
    out = first - 5e-9 + np.arange(int((cycles + 2) * max(n, 15) * 1.2)) / f_out + 0.3e-9
    lengths = np.full(cycles + 1, n) if words is None else np.concatenate([words, [n]])
    div = first + np.concatenate([[0], np.cumsum(lengths)]) / f_out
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
    assert list(r["tr_counts"]) == [10] * 10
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


WORDS = np.array([10, 9, 12, 8, 10, 11, 9, 13, 7, 10])


def test_counts_against_changing_words():
    div, out = edges(words=WORDS)
    r = loop.transistor_checks(div, out, vc_ramp(50e-9, 0), 50e-9, ratios=WORDS)
    assert r["tr_count_errors"] == 0
    assert list(r["tr_counts"]) == list(WORDS)


def test_words_one_cycle_late_are_caught():
    div, out = edges(words=WORDS)
    late = np.concatenate([[10], WORDS[:-1]])
    assert loop.transistor_checks(div, out, vc_ramp(50e-9, 0), 50e-9, ratios=late)["tr_count_errors"] >= 8


def test_wrong_number_of_words_fails():
    div, out = edges(words=WORDS)
    with pytest.raises(ngspice.SimulationFailed):
        loop.transistor_checks(div, out, vc_ramp(50e-9, 0), 50e-9, ratios=WORDS[:9])


def bit_waves(words, times, vdd=1.8):
    """n3..n0 as (t, v) steps: word k from times[k] on (100 ps edges)."""
    waves = []
    for bit in (3, 2, 1, 0):
        t, v = [0.0], [vdd * ((words[0] >> bit) & 1)]
        for k in range(1, len(words)):
            t += [times[k], times[k] + 100e-12]
            v += [v[-1], vdd * ((words[k] >> bit) & 1)]
        t.append(times[-1] + 20e-9)
        v.append(v[-1])
        waves.append((np.array(t), np.array(v)))
    return waves


def test_words_read_at_the_pins():
    changes = np.arange(len(WORDS)) * 10e-9
    waves = bit_waves(WORDS, changes)
    assert list(loop.words_at(changes + 5e-9, waves, 1.8)) == list(WORDS)
    assert list(loop.words_at(changes[1:] - 1e-9, waves, 1.8)) == list(WORDS[:-1])


def test_a_word_read_mid_edge_fails():
    changes = np.arange(len(WORDS)) * 10e-9
    with pytest.raises(ValueError):
        loop.words_at(changes[1:3] + 50e-12, bit_waves(WORDS, changes), 1.8)


def test_three_bit_waves_fail():
    changes = np.arange(len(WORDS)) * 10e-9
    with pytest.raises(ValueError):
        loop.words_at(changes + 5e-9, bit_waves(WORDS, changes)[:3], 1.8)


@pytest.mark.parametrize("f_hz, cycles, count", [(1.0e9, 1024, 1024), (0.999e9, 1024, 1022), (2.0e9, 1024, 2048),
                                                 (1.0e9, 4096, 4096), (0.5e9, 4096, 2048)])
def test_count_of_a_ring(f_hz, cycles, count):
    assert loop.count_of(f_hz, cycles) == count


@pytest.mark.parametrize("f_hz", [0.0, -1e9, float("nan")])
def test_count_of_nothing_fails(f_hz):
    with pytest.raises(ngspice.SimulationFailed):
        loop.count_of(f_hz, 1024)


def test_fit_of_a_known_quadratic_in_any_order():
    vcs = [1.05, 0.75, 0.9]
    f = lambda v: 1.0e9 + 120e6 * (v - 0.95) - 30e6 * (v - 0.95) ** 2
    fit = loop.fit_quadratic(vcs, [f(v) for v in vcs])
    assert fit["vc_lock"] == pytest.approx(0.95, abs=1e-9)
    assert fit["kvco"] == pytest.approx(120e6, rel=1e-9)
    assert loop.f_of(fit, 1.2) == pytest.approx(f(1.2), rel=1e-12)


def test_fit_of_a_falling_ring_fails():
    with pytest.raises(ngspice.SimulationFailed):
        loop.fit_quadratic([0.75, 0.9, 1.05], [1.02e9, 1.0e9, 0.98e9])


def test_fit_that_misses_1ghz_fails():
    with pytest.raises(ngspice.SimulationFailed):
        loop.fit_quadratic([0.75, 0.9, 1.05], [0.80e9, 0.81e9, 0.82e9])


FREQ = np.logspace(np.log10(3e3), np.log10(30e6), 41)
KNOWN = Filter(r1=21e3, c1=250e-12, c2=6.3e-12, r3=44e3, c3=3.0e-12)


def impedances(f):
    s = 2j * np.pi * FREQ
    z = f.z(s)
    return z * (1 + s * f.r3 * f.c3), z


def test_filter_fit_recovers_known_values():
    filt, worst = loop.fit_filter(FREQ, *impedances(KNOWN))
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(filt, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_refuses_another_structure():
    z_vcp, z_vc = impedances(KNOWN)
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ, z_vcp, z_vc * (1 + 2j * np.pi * FREQ * 1e-7))    # an extra pole at 1.6 MHz


def test_filter_fit_refuses_garbled_data():
    z_vcp, z_vc = impedances(KNOWN)
    z_vc[3] = np.nan
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ, z_vcp, z_vc)
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ[:5], z_vcp[:5], z_vc[:5])


MODEL = Loop(icp=4.4e-6, kvco=127e6, n=10, filt=NOMINAL)
T_EDGES = 30e-9 + np.arange(1500) * 10e-9


def test_step_comparison_of_the_model_with_itself_is_zero():
    err = step.settling(MODEL, T_EDGES - T_EDGES[0], step_s=1e-9, df_hz=-1e6)
    pct, _ = loop.step_error(T_EDGES, err, MODEL, -1e6)
    assert pct < 1e-6


def test_step_comparison_finds_a_known_bump():
    t = T_EDGES - T_EDGES[0]
    bump = 0.3e-9 * np.exp(-((t - 5e-6) / 0.3e-6) ** 2)
    err = step.settling(MODEL, t, step_s=1e-9, df_hz=-1e6) + bump
    pct, at = loop.step_error(T_EDGES, err, MODEL, -1e6)
    assert pct == pytest.approx(30.0, abs=0.2)
    assert at == pytest.approx(5e-6, abs=20e-9)


def test_step_comparison_catches_a_swapped_frequency_sign_and_double_gain():
    t = T_EDGES - T_EDGES[0]
    err = step.settling(MODEL, t, step_s=1e-9, df_hz=-1e6)
    assert loop.step_error(T_EDGES, err, MODEL, +1e6)[0] > 50
    double = Loop(icp=8.8e-6, kvco=127e6, n=10, filt=NOMINAL)
    assert loop.step_error(T_EDGES, step.settling(double, t, step_s=1e-9), MODEL, 0.0)[0] > 20


def wrapped(e, period=10e-9):
    return (e + period / 2) % period - period / 2


@pytest.mark.parametrize("df", [3e6, 30e6])
def test_edge_by_edge_comparison_of_the_model_with_itself_is_zero(df):
    pump = cycles.Pump(up=4.2e-6, down=4.6e-6, near=4.4e-6)
    ring = cycles.Ring(1e9 + df, 127e6)
    run = cycles.settle(pump, NOMINAL, ring, 10, 0.9, -1e-9, 1500)
    pct, _, slips, slips_model, lost = loop.cycle_step_error(T_EDGES, wrapped(run.error), pump, NOMINAL, ring, 0.9)
    assert pct < 1e-6
    assert slips == slips_model == loop.periods_gained(run.error)
    assert (lost > 0) == (df > 10e6)


def test_linear_comparison_reads_the_run_across_a_slip():
    t = T_EDGES - T_EDGES[0]
    err = step.settling(MODEL, t, step_s=-1e-9, df_hz=30e6)
    assert err.min() < -10e-9
    assert loop.step_error(T_EDGES, wrapped(err), MODEL, 30e6)[0] < 1e-6


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "nostep"])
def test_step_comparison_refuses_garbled_runs(case):
    err = step.settling(MODEL, T_EDGES - T_EDGES[0], step_s=1e-9)
    t = T_EDGES.copy()
    if case == "short":
        t, err = t[:5], err[:5]
    elif case == "nan":
        err[7] = np.nan
    elif case == "backwards":
        t[9] = t[8]
    else:
        err[0] = 0.0
    with pytest.raises(ValueError):
        loop.step_error(t, err, MODEL, 0.0)


def square(f_hz, stop=loop.RING_STOP, vdd=1.8, start=0.3e-9, late_hz=None, change=52e-9, smooth=False):
    """A clock at F_HZ, or at F_HZ up to CHANGE and LATE_HZ after it (continuous phase); SMOOTH:
    a sine, whose crossings the linear interpolation places to well under a picosecond."""
    t = np.arange(0, stop, 5e-12)
    late_hz = f_hz if late_hz is None else late_hz
    phase = f_hz * (t - start) + (late_hz - f_hz) * np.clip(t - change, 0, None)
    wave = np.sin(2 * np.pi * phase)
    return t, vdd * (0.5 + 0.5 * wave if smooth else wave > 0)


@pytest.mark.parametrize("f_hz", [0.6e9, 1.0e9, 1.37e9])
def test_ring_frequency_of_a_known_clock(f_hz):
    assert loop.ring_frequency(*square(f_hz), 1.8) == pytest.approx(f_hz, rel=1e-3)


def test_ring_frequency_of_too_few_edges_fails():
    with pytest.raises(ngspice.SimulationFailed):
        loop.ring_frequency(*square(0.3e9), 1.8)


def test_a_stopped_ring_fails():
    t = np.arange(0, loop.RING_STOP, 5e-12)
    with pytest.raises(ngspice.SimulationFailed):
        loop.ring_frequency(t, np.full_like(t, 1.8), 1.8)


def test_settle_length_follows_the_model():
    t = np.linspace(0, 25e-6, 2501)
    e = step.settling(MODEL, t, step_s=1e-9, df_hz=-1e6)
    settled = t[np.flatnonzero(np.abs(e) >= 50e-12)[-1] + 1]
    length, how = loop.settle_length(MODEL, 1e-9, -1e6)
    assert length == pytest.approx(1.15 * settled + 1e-6, abs=20e-9)
    assert "1.15 x" in how


def test_a_slow_loop_is_lengthened_past_25_us_not_clipped():
    """The run of a loop that settles late gets its whole length (it was clipped to 25 us)."""
    slow = Loop(icp=1.1e-6, kvco=127e6, n=10, filt=NOMINAL)
    t = np.linspace(0, 60e-6, 6001)
    e = step.settling(slow, t, step_s=1e-9, df_hz=-1e6)
    settled = t[np.flatnonzero(np.abs(e) >= 50e-12)[-1] + 1]
    length, _ = loop.settle_length(slow, 1e-9, -1e6)
    assert length > 25e-6
    assert length == pytest.approx(1.15 * settled + 1e-6, abs=20e-9)


def test_a_loop_too_slow_for_the_bench_fails():
    with pytest.raises(ngspice.SimulationFailed):
        loop.settle_length(Loop(icp=0.5e-6, kvco=127e6, n=10, filt=NOMINAL), 1e-9, -1e6)


def test_a_small_start_takes_the_floor_and_says_so():
    length, how = loop.settle_length(MODEL, 1e-13, 0.0)
    assert length == loop.SETTLE_FLOOR
    assert "floor" in how


def test_release_plan_enables_in_order_and_ends_after_an_edge():
    plan = loop.release_plan(15.858e-6, -1e-9, 200e-9)
    assert plan.cp_en_at == loop.CP_EN_AT
    assert plan.pfd_en_at == pytest.approx(loop.CP_EN_AT + 200e-9)
    assert plan.first == pytest.approx(plan.pfd_en_at + loop.RELEASE_MARGIN)     # div leads: its edge first
    assert plan.edges == 1585 + loop.WINDOW_CYCLES + 1
    assert plan.edge(0) == pytest.approx(plan.first + 1e-9 - loop.REF_DELAY)
    assert plan.tstop - plan.edge(plan.edges - 1) == pytest.approx(12e-9, abs=1e-15)
    assert plan.step_at is None


def test_release_plan_with_ref_first_keeps_both_edges_after_pfd_en():
    plan = loop.release_plan(10e-6, 1e-9, 300e-9)
    assert plan.pfd_en_at == pytest.approx(loop.CP_EN_AT + 300e-9)
    assert plan.first - 1e-9 == pytest.approx(plan.pfd_en_at + loop.RELEASE_MARGIN)  # ref leads: its edge first


@pytest.mark.parametrize("error", [-4e-12, 9e-12])
def test_in_lock_plan_steps_the_reference(error):
    plan = loop.in_lock_plan(error)
    assert plan.step_at == loop.OFFSET_CYCLES
    assert plan.edges == loop.OFFSET_CYCLES + loop.SMALL_CYCLES + 1
    assert plan.edge(0) == pytest.approx(loop.T_DIV0 - error - loop.REF_DELAY)
    assert plan.edge(plan.step_at - 1) - plan.edge(plan.step_at - 2) == pytest.approx(loop.T_REF, abs=1e-15)
    assert plan.edge(plan.step_at) - plan.edge(plan.step_at - 1) == pytest.approx(loop.T_REF - 30e-12, abs=1e-15)
    assert plan.edge(plan.step_at + 1) - plan.edge(plan.step_at) == pytest.approx(loop.T_REF, abs=1e-15)
    assert min(plan.first, plan.first - error) - plan.pfd_en_at == pytest.approx(loop.RELEASE_MARGIN)
    assert plan.cp_en_at is None


def test_stepped_reference_in_ngspice(tmp_path):
    """The two pulse sources in series give the plan's edges from the run's start: the step's
    edge 30 ps early, every later one too, and no edge lost or added."""
    plan = loop.Plan(first=25e-9, error=1e-9, edges=8, pfd_en_at=20e-9, step_at=4, step_s=30e-12)
    lines = [line for line in loop.stepped_reference(1.8, plan).splitlines() if line.startswith("v")]
    assert len(lines) == 2
    deck = "\n".join(["* stepped reference", *lines, "rload refs 0 1k",
                      ".control", "tran 1p 110n", "set numdgt=15", f"wrdata {tmp_path}/r.txt v(refs)", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "r")
    t, v = ngspice.read_table(tmp_path / "r.txt", ["r"])["r"]
    rising = lock.rising_edges(t, v, 0.9, "ref")
    before = [plan.edge(0) - T for T in (2 * loop.T_REF, loop.T_REF)]
    expected = np.array(before + [plan.edge(k) for k in range(9)])
    assert rising.size == expected.size
    assert np.allclose(rising, expected, atol=0.2e-12)
    rise = loop.rise_times(t, v, 1.8)[1]
    assert np.allclose(rise, front.REF_EDGE_PS * 1e-12, atol=0.5e-12)


@pytest.mark.parametrize("at, first", [(24e-9, 4e-9), (10e-9, 10e-9), (0.03e-9, 10.03e-9), (-1e-9, 9e-9), (0.2e-9, 0.2e-9)])
def test_first_crossing_leaves_room_for_the_edge(at, first):
    assert loop.first_crossing(at) == pytest.approx(first, abs=1e-18)
    assert loop.first_crossing(at) >= front.ramp(front.REF_EDGE_PS) / 2


def test_reference_crosses_where_asked_through_the_front():
    text = loop.reference(1.8, 24e-9)
    assert f"r_ref refs refc {front.SOURCE_OHMS}" in text
    assert front.pulse(1.8, 4e-9 - loop.T_REF / 2, front.REF_EDGE_PS) in text


@pytest.mark.parametrize("rise_ps", [50, 66.7, 105])
def test_edge_width_inverts_the_models_rise(rise_ps):
    w = loop.edge_width(rise_ps * 1e-12)
    x = np.linspace(-0.05, 0.05, 200001)                  # a divided cycle's phase about the edge
    v = 0.5 * (1 + np.tanh(np.sin(2 * np.pi * x) / w))
    t = x * loop.N_RATIO / 1e9
    rise = np.interp(0.9, v, t) - np.interp(0.1, v, t)
    assert rise == pytest.approx(rise_ps * 1e-12, rel=2e-3)


@pytest.mark.parametrize("rise_s", [0.0, -1e-12, math.nan, math.inf, 1.5e-9])
def test_edge_width_of_a_missing_or_absurd_edge_fails(rise_s):
    with pytest.raises(ValueError):
        loop.edge_width(rise_s)


def test_enable_sources_rise_once_stay_high_or_stay_low():
    assert "pwl(0 0 2.010000e-07 0 2.010500e-07 1.8)" in loop.enable_source(1.8, "pfd_en", 201e-9)
    assert "sky130_fd_sc_hd__buf_2" in loop.enable_source(1.8, "pfd_en", 201e-9)
    assert loop.enable_source(1.8, "cp_en", None) == "v_cp_en cp_en 0 1.8"
    assert loop.enable_source(1.8, "pfd_en", loop.NEVER) == "v_pfd_en pfd_en 0 0"


def trapezoid(rise, fall=40e-12, period=10e-9, count=5, vdd=1.8, dt=1e-12):
    """A clock with linear edges: 0-100% in RISE/0.8 up, FALL down."""
    t = np.arange(0, count * period, dt)
    phase = t % period
    ramp = rise / 0.8
    v = np.clip((phase - 1e-9) / ramp, 0, 1)
    v = np.where(phase > 6e-9, np.clip(1 - (phase - 6e-9) / (fall / 0.8), 0, 1), v)
    return t, v * vdd


@pytest.mark.parametrize("rise", [66.7e-12, 133e-12])
def test_rise_time_of_a_known_edge(rise):
    at, times = loop.rise_times(*trapezoid(rise), 1.8)
    assert times.size == 5
    assert np.allclose(times, rise, atol=0.5e-12)
    assert loop.median_rise_ps(trapezoid(rise), 1.8, 0.0) == pytest.approx(rise * 1e12, abs=0.5)


def test_rise_time_reads_the_rising_edge_not_the_falling_one():
    assert loop.median_rise_ps(trapezoid(100e-12, fall=30e-12), 1.8, 0.0) == pytest.approx(100, abs=0.5)
    assert loop.median_rise_ps(trapezoid(30e-12, fall=100e-12), 1.8, 0.0) == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("wave", [(np.array([0.0, 1e-9]), np.array([0.0, 0.5])), (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.8])),
                                  (np.array([]), np.array([]))])
def test_rise_time_of_a_missing_or_garbled_clock_fails(wave):
    with pytest.raises(ValueError):
        loop.median_rise_ps(wave, 1.8, 0.0)


def test_rise_time_after_a_late_start_needs_edges():
    with pytest.raises(ValueError):
        loop.median_rise_ps(trapezoid(70e-12), 1.8, 45e-9)


@pytest.mark.parametrize("value, reference, pct", [(66.7, 70.5, 5.39), (70.5, 66.7, 5.70), (140, 70, 100.0), (35, 70, 50.0)])
def test_agreement_in_both_orders(value, reference, pct):
    assert loop.agreement_pct(value, reference) == pytest.approx(pct, abs=0.01)


@pytest.mark.parametrize("value", [math.nan, 0.0, -70.0])
def test_agreement_of_a_missing_value_fails(value):
    with pytest.raises(ValueError):
        loop.agreement_pct(value, 70.0)
    with pytest.raises(ValueError):
        loop.agreement_pct(70.0, value)


def test_release_gap_read_from_the_rtl(tmp_path):
    (tmp_path / "citrell_seq.sv").write_text("module citrell_seq #(\n    parameter int BIAS_SETTLE = 2000,  // ref cycles\n"
                                             "    parameter int PUMP_SETTLE   = 25,    // ref cycles from cp_en to pfd_en\n) ();\nendmodule\n")
    (tmp_path / "citrell_logic.sv").write_text("module citrell_logic #(\n    parameter int PRESET_HOLD = 2560  // ref cycles\n) ();\nendmodule\n")
    gap, how = loop.release_gap(tmp_path)
    assert gap == pytest.approx(250e-9)
    assert "PUMP_SETTLE = 25" in how


def test_release_gap_of_the_project_rtl():
    gap, _ = loop.release_gap()
    assert 200e-9 <= gap <= 1e-6


@pytest.mark.parametrize("seq", ["module citrell_seq #(parameter int BIAS_SETTLE = 2000) ();\nendmodule\n", None])
def test_release_gap_without_its_parameter_or_file_fails(tmp_path, seq):
    (tmp_path / "citrell_logic.sv").write_text("module citrell_logic #(\n    parameter int PRESET_HOLD = 2560\n) ();\nendmodule\n")
    if seq is not None:
        (tmp_path / "citrell_seq.sv").write_text(seq)
    with pytest.raises((ValueError, OSError)):
        loop.release_gap(tmp_path)


def step_run(gain, step_s=30e-12, offset=-9e-12, tail=20e-12, noise=0.2e-12, window=100, after=400):
    """Phase errors of a loop whose Icp is GAIN x MODEL's: WINDOW edges of a settling tail on
    the slowest pole, then the small step at edge WINDOW."""
    true = Loop(icp=MODEL.icp * gain, kvco=MODEL.kvco, n=10, filt=NOMINAL)
    t = 20e-6 + np.arange(window + after + 1) * 10e-9
    t_step = t[window]
    since = t - t_step
    e = offset + tail * np.exp(-step.slowest_pole(true) * since)
    e[window:] += step.phase_error_step(true, step_s, since[window:])
    return t, e + np.random.default_rng(3).normal(0, noise, t.size)


@pytest.mark.parametrize("gain", [0.8, 1.3])
def test_small_step_finds_the_gain_either_way(gain):
    t, e = step_run(gain)
    nominal = Loop(icp=MODEL.icp * gain, kvco=MODEL.kvco, n=10, filt=NOMINAL)
    pct, fitted, rms, offset = loop.small_step_error(t, e, 100, nominal, MODEL)
    assert fitted == pytest.approx(gain, rel=0.02)
    assert pct < 4
    assert rms == pytest.approx(0.2e-12, rel=0.2)
    assert offset == pytest.approx(-9e-12, abs=0.3e-12)


def test_small_step_against_the_wrong_gain_shows():
    t, e = step_run(1.3)
    assert loop.small_step_error(t, e, 100, MODEL, MODEL)[0] > 10


@pytest.mark.parametrize("case", ["wrong sign", "no step", "too late", "nan"])
def test_small_step_refuses_a_run_without_its_step(case):
    t, e = step_run(1.3, step_s=-30e-12 if case == "wrong sign" else 30e-12)
    at = 100
    if case == "no step":
        e[100:] -= 30e-12
    elif case == "too late":
        at = t.size - 5
    elif case == "nan":
        e[200] = np.nan
    with pytest.raises(ValueError):
        loop.small_step_error(t, e, at, MODEL, MODEL)


def offset_run(final, start=1e-12, gain=1.0, edges=201):
    true = Loop(icp=MODEL.icp * gain, kvco=MODEL.kvco, n=10, filt=NOMINAL)
    t = 30e-9 + np.arange(edges) * 10e-9
    return t, final + (start - final) * step.phase_error_step(true, 1.0, t - t[0])


@pytest.mark.parametrize("final", [-37.5e-12, 12e-12])
def test_static_offset_where_the_run_comes_to_rest(final):
    t, err = offset_run(final)
    r = loop.offset_figures(t, err, MODEL)
    assert r["static_offset_ps"] == pytest.approx(final * 1e12, abs=0.01)
    assert r["static_offset_fit_rms_ps"] < 0.01
    assert r["static_offset_mean_ps"] == pytest.approx(np.mean(err[-101:]) * 1e12)


@pytest.mark.parametrize("slope", [-2e-12, 3e-12])
def test_static_offset_drift_over_the_last_hundred_cycles(slope):
    t, err = offset_run(5e-12, start=5e-12)
    assert loop.offset_figures(t, err, MODEL)["static_offset_drift_ps"] == pytest.approx(0, abs=1e-6)
    err = err + slope * (t - t[0]) / 1e-6          # ps a microsecond: the last 100 cycles span 1 us
    r = loop.offset_figures(t, err, MODEL)
    assert r["static_offset_drift_ps"] == pytest.approx(slope * 1e12, abs=0.1)


@pytest.mark.parametrize("err", [np.full(60, -1e-11), np.array([np.nan] * 201)])
def test_static_offset_of_a_short_or_garbled_run_fails(err):
    with pytest.raises(ValueError):
        loop.offset_figures(30e-9 + np.arange(err.size) * 10e-9, err, MODEL)


def test_settled_ring_reads_its_late_frequency_and_no_drift():
    f, drift = loop.settled_frequency(*square(1.0e9, smooth=True), 1.8)
    assert f == pytest.approx(1.0e9, rel=1e-4)
    assert abs(drift) < 0.005


@pytest.mark.parametrize("late_hz, sign", [(1.002e9, 1), (0.998e9, -1)])
def test_settle_drift_has_the_sign_of_the_change(late_hz, sign):
    f, drift = loop.settled_frequency(*square(1.0e9, late_hz=late_hz, smooth=True), 1.8)
    assert f == pytest.approx(late_hz, rel=1e-4)               # the late window, not the early one
    assert drift == pytest.approx(sign * 0.2, abs=0.005)


@pytest.mark.parametrize("late_hz", [1.011e9, 0.989e9])
def test_a_ring_still_moving_fails(late_hz):
    """The calibration's old 5-16 ns window read the ff_cold ring 1.1% slow."""
    with pytest.raises(ngspice.SimulationFailed):
        loop.settled_frequency(*square(1.0e9, late_hz=late_hz, smooth=True), 1.8)


def test_a_run_too_short_for_the_settled_window_fails():
    with pytest.raises(ngspice.SimulationFailed):
        loop.settled_frequency(*square(1.0e9, stop=50e-9), 1.8)


def test_analysis_time_read_from_the_log_last_one_wins():
    log = "Total analysis time (seconds) = 1.5\nother = 2\nTotal analysis time (seconds) = 12.25\n"
    assert loop.analysis_cpu_s(log) == 12.25


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = \n", "Total elapsed time (seconds) = 3.0\n"])
def test_a_log_without_the_analysis_time_fails(log):
    with pytest.raises(ngspice.SimulationFailed):
        loop.analysis_cpu_s(log)


# the co-simulated modulator at 9.975 read in order (digital scratch run, DIV every 10 ns), and
# the words that the divider read in the loop's spread-on transistor run at ff_cold (CI run)
CLEAN_WORDS = [9, 12, 8, 11, 10, 10, 9, 11, 10, 9, 11, 10, 9, 11, 9, 11, 9, 10, 12, 7, 12, 9, 11]
TORN_WORDS = [9, 8, 11, 10, 9, 9, 8, 11, 10, 9, 10, 11, 9]


def test_words_read_in_order_stay_near_the_ratio():
    assert loop.words_excursion(CLEAN_WORDS) < 2.5


def test_torn_words_walk_away():
    assert loop.words_excursion(TORN_WORDS) > 4


def test_excursion_of_a_known_walk_either_sign():
    assert loop.words_excursion([10, 10, 10, 10], ratio=9.5) == pytest.approx(2.0)
    assert loop.words_excursion([9, 9, 9, 9], ratio=9.5) == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [[], [10, float("nan")]])
def test_excursion_of_no_words_fails(bad):
    with pytest.raises(ValueError):
        loop.words_excursion(bad)



def test_logic_inputs_cross_one_threshold(tmp_path):
    """A band between in_low and in_high gives X on ref and DIV edges, which Icarus counts as two
    rising edges (the spread-on words walked 7.75 VCO periods at ff_cold)."""
    import re
    deck = loop.transistor_deck({"vdd": 1.8, "header": "h", "netlist": "n"}, tmp_path,
                                {"band": 6, "icp": 4, "trim": 0}, 0.9, 50e-9, 1e-9, 150e-9, spread=True)
    low, high = re.search(r"adc_bridge\(in_low=([0-9.]+) in_high=([0-9.]+)", deck).groups()
    assert float(low) == float(high) == pytest.approx(0.9)


def test_behavioural_divider_and_its_step_guard_in_ngspice(tmp_path):
    """The phase model at a fixed vc 0.1 V above vmid: divided edges n / f(vc) apart, the step
    guard's bump centred on each edge, its width the given sigma, and gone after guard_until."""
    f_vc = 1.0e9 + 1.2e8 * 0.1 + 3e7 * 0.01
    deck = f"""* behavioural divider
.include {loop.ROOT / 'cells/behavioural/citrell_vcodiv_b.spice'}
vdd vdd 0 1.8
vc vc 0 1.0
xvco vdd 0 vc div citrell_vcodiv_b f0=1e9 k1=1.2e8 k2=3e7 vmid=0.9 n=10 ph0=0.5
xoff vdd 0 vc other citrell_vcodiv_b f0=1e9 k1=1.2e8 k2=3e7 vmid=0.9 n=10 ph0=0.5 guard_until=50n
cdiv div 0 5f
.control
option method=trap reltol=3e-4
tran 1p 200n 0 20p
set numdgt=15
wrdata {tmp_path}/v.txt v(div) v(xvco.guard) v(xoff.guard)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "v")
    table = ngspice.read_table(tmp_path / "v.txt", ["div", "guard", "off"])
    edges = lock.rising_edges(*table["div"], 0.9, "div")
    assert np.allclose(np.diff(edges), 10 / f_vc, atol=0.5e-12)
    t, g = table["guard"]
    for edge in edges:
        near = np.abs(t - edge) < 1e-9
        centre = np.trapezoid(t[near] * g[near], t[near]) / np.trapezoid(g[near], t[near])
        assert abs(centre - edge) < 2e-12                        # the bump sits on the edge, within the RC of rout
        assert np.interp(edge + 100e-12, t, g) == pytest.approx(np.exp(-1), abs=0.02)     # 1/e at sigma
    assert np.max(g[np.abs(((t - edges[0]) + 5e-9) % (10 / f_vc) - 5e-9) > 1e-9]) < 1e-6
    t, g = table["off"]
    assert np.max(g[t < 15e-9]) > 0.97 and np.max(g[t > 150e-9]) < 1e-4      # guard_until 50 ns


def test_transient_iterations_read_from_the_log():
    log = "Transient iterations = 127570\nTransient timepoints = 32385\nTransient iterations = 131076\n"
    assert loop.transient_iterations(log) == 131076


@pytest.mark.parametrize("log", ["", "Total iterations = 128254\n", "Transient iterations = \n"])
def test_a_log_without_transient_iterations_fails(log):
    with pytest.raises(ngspice.SimulationFailed):
        loop.transient_iterations(log)
