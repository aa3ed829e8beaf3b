"""Known-answer tests of model/lock.py on signals generated here (trapezoid clocks).

Each clock is piecewise linear with 40 ps edges sampled every 10 ps, so an edge's 50% point
always lies between two samples on the ramp and its interpolated time is exact.
"""
import math

import numpy as np
import pytest

from model import lock

VDD = 1.8
TH = VDD / 2
T_REF = 10e-9
RISE = 40e-12
DT = 10e-12


def clock(t, rising, duty_time):
    """Samples at T of a clock rising (50% point) at each time in RISING, high for DUTY_TIME."""
    points = []
    for r in rising:
        f = r + duty_time
        points += [(r - RISE / 2, 0.0), (r + RISE / 2, VDD), (f - RISE / 2, VDD), (f + RISE / 2, 0.0)]
    bt, bv = zip(*points)
    return np.interp(t, bt, bv, left=0.0, right=0.0)


def loop_signals(errors, f_out=1.0e9, ref_duty=0.5, div_duty=0.5, out_duty=0.5, cycles=None):
    """(ref, div, out): ref at 100 MHz from 7 ns, div edge k at ref edge k + ERRORS[k]."""
    errors = np.asarray(errors, dtype=float)
    n = errors.size
    t = np.arange(0.0, 7e-9 + n * T_REF + 5e-9, DT)
    ref_edges = 7e-9 + T_REF * np.arange(n)
    div_edges = ref_edges + errors
    out_period = 1.0 / f_out
    out_edges = 1e-9 + out_period * np.arange(int((t[-1] - 2e-9) / out_period))
    ref = (t, clock(t, ref_edges, ref_duty * T_REF))
    div = (t, clock(t, div_edges, div_duty * T_REF))
    out = (t, clock(t, out_edges, out_duty * out_period))
    return ref, div, out


def test_frequency_exact_not_halved_or_doubled():
    ref, div, out = loop_signals(np.zeros(104), f_out=1000.05e6)
    r = lock.measure(ref, div, out, TH)
    assert r["lock_freq_mhz"] == pytest.approx(1000.05, abs=1e-3)
    assert r["div_freq_mhz"] == pytest.approx(100.0, abs=1e-4)


def test_frequency_from_div_cross_check():
    # div at 100.005 MHz: its edges come 0.5 ps earlier each cycle
    errors = -0.5e-12 * np.arange(104)
    ref, div, out = loop_signals(errors)
    r = lock.measure(ref, div, out, TH)
    assert r["div_freq_mhz"] == pytest.approx(1e-6 / (T_REF - 0.5e-12), abs=1e-5)
    assert r["div_freq_mhz"] > 100.004


def test_ref_leading_is_positive():
    r = lock.measure(*loop_signals(np.full(104, 30e-12)), TH)
    assert r["lock_phase_ps"] == pytest.approx(30.0, abs=0.01)
    assert r["lock_phase_worst_ps"] == pytest.approx(30.0, abs=0.01)
    assert r["mean_phase_ps"] == pytest.approx(30.0, abs=0.01)


def test_ref_lagging_is_negative_peak_positive():
    r = lock.measure(*loop_signals(np.full(104, -30e-12)), TH)
    assert r["lock_phase_ps"] == pytest.approx(30.0, abs=0.01)
    assert r["lock_phase_worst_ps"] == pytest.approx(-30.0, abs=0.01)


def test_rising_edges_only_with_30_percent_duty():
    # div high for 30% of the period, ref for 50%: falling edges are 2 ns apart, rising 20 ps
    ref, div, out = loop_signals(np.full(104, 20e-12), div_duty=0.3, out_duty=0.3)
    r = lock.measure(ref, div, out, TH)
    assert r["lock_phase_ps"] == pytest.approx(20.0, abs=0.01)
    assert r["lock_freq_mhz"] == pytest.approx(1000.0, abs=1e-3)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_found_first_or_last(where):
    errors = np.full(104, 10e-12)
    errors[-101 if where == "first" else -1] = -40e-12
    errors[-1 if where == "first" else -101] = 25e-12
    r = lock.measure(*loop_signals(errors), TH)
    assert r["lock_phase_ps"] == pytest.approx(40.0, abs=0.01)
    assert r["lock_phase_worst_ps"] == pytest.approx(-40.0, abs=0.01)


def test_window_is_the_last_100_cycles():
    errors = np.full(110, 10e-12)
    errors[-102] = 500e-12          # just before the window
    assert lock.measure(*loop_signals(errors), TH)["lock_phase_ps"] == pytest.approx(10.0, abs=0.01)
    errors[-101] = 500e-12          # its first edge
    assert lock.measure(*loop_signals(errors), TH)["lock_phase_ps"] == pytest.approx(500.0, abs=0.01)


def test_settling_time():
    errors = np.full(150, 10e-12)
    errors[:20] = np.linspace(1e-9, 60e-12, 20)
    errors[5] = -2e-9 + 1e-9         # a large error of either sign
    r = lock.measure(*loop_signals(errors), TH)
    assert r["settle_ns"] == pytest.approx(200.0, abs=1e-6)
    assert r["settle_at_ns"] == pytest.approx(207.0, abs=1e-6)


def test_settling_never():
    errors = np.full(120, 10e-12)
    errors[-1] = 50.5e-12            # the last edge outside the bound
    r = lock.measure(*loop_signals(errors), TH)
    assert math.isinf(r["settle_ns"])


def test_start_drops_early_edges():
    errors = np.full(130, 10e-12)
    errors[:3] = 3e-9
    r = lock.measure(*loop_signals(errors), TH, start=30e-9)
    assert r["settle_ns"] == pytest.approx(0.0, abs=1e-6)
    assert r["settle_at_ns"] == pytest.approx(37.0, abs=1e-6)


def test_interpolation_between_coarse_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9])
    v = np.array([0.0, 0.5, 1.5, 1.8, 0.2, 0.0, 1.7])
    edges = lock.rising_edges(t, v, TH)
    assert edges == pytest.approx([1.4e-9, 5e-9 + 0.9 / 1.7 * 1e-9], abs=1e-18)


def test_interpolation_coarse_clock():
    # 1 GHz sine sampled every 50 ps: the zero crossing at 0.25 ns + k ns, read within 0.2 ps
    t = np.arange(0, 20e-9, 50e-12)
    v = TH + TH * np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
    edges = lock.rising_edges(t, v, TH)
    assert np.max(np.abs(edges - (0.25e-9 + 1e-9 * np.arange(edges.size)))) < 0.2e-12


@pytest.mark.parametrize("bad", ["none", "empty", "nan", "backwards", "length", "flat"])
def test_bad_signal_fails(bad):
    ref, div, out = loop_signals(np.zeros(104))
    t, v = div
    if bad == "none":
        div = None
    elif bad == "empty":
        div = (np.array([]), np.array([]))
    elif bad == "nan":
        v = v.copy()
        v[5000] = np.nan
        div = (t, v)
    elif bad == "backwards":
        t = t.copy()
        t[5000] = t[4998]
        div = (t, v)
    elif bad == "length":
        div = (t, v[:-1])
    elif bad == "flat":
        div = (t, np.full_like(v, 0.3))
    with pytest.raises(ValueError):
        lock.measure(ref, div, out, TH)


def test_too_few_cycles_fails():
    with pytest.raises(ValueError, match="fewer"):
        lock.measure(*loop_signals(np.zeros(60)), TH)


def test_output_not_spanning_window_fails():
    ref, div, (t, v) = loop_signals(np.zeros(104))
    v = np.where(t > 0.5e-6, 0.0, v)
    with pytest.raises(ValueError, match="span"):
        lock.measure(ref, div, (t, v), TH)


def composite_record(errors, end_after):
    """(ref, div) as the composite writes them: div edge k at ref edge k + ERRORS[k], the
    divided clock running on past the last reference edge, the record ending END_AFTER after
    that edge."""
    errors = np.asarray(errors, dtype=float)
    ref_edges = 7e-9 + T_REF * np.arange(errors.size)
    div_edges = np.concatenate([ref_edges + errors, [ref_edges[-1] + errors[-1] + T_REF]])
    t = np.arange(0.0, ref_edges[-1] + end_after, DT)
    return (t, clock(t, ref_edges, T_REF / 2)), (t, clock(t, div_edges, T_REF / 2))


@pytest.mark.parametrize("last", [-12.8e-12, 12.8e-12])
def test_a_record_ending_12_ns_after_a_reference_edge_measures_either_sign(last):
    """The settling run that locked on band 7 failed with the divided edge 12.8 ps early and
    the record ending 9.5 ns after the last compared reference edge."""
    errors = np.full(120, 5e-12)
    errors[-1] = last
    ref, div = composite_record(errors, 12e-9)
    r = lock.measure(ref, div, div, TH)
    assert r["lock_phase_worst_ps"] == pytest.approx(last * 1e12, abs=0.01)
    assert r["window_end_ns"] == pytest.approx((7e-9 + 119 * T_REF) * 1e9, abs=1e-6)
    assert r["lock_freq_mhz"] == pytest.approx(100.0, abs=0.01)


def test_a_record_ending_before_the_next_divided_edge_fails():
    errors = np.full(120, 5e-12)
    errors[-1] = -12.8e-12
    ref, div = composite_record(errors, 9.5e-9)
    with pytest.raises(ValueError, match="span"):
        lock.measure(ref, div, div, TH)


def test_stop_ends_the_window_before_a_step():
    """A 30 ps step from edge 150 on: the window before it sees none of the step, and the last
    reference edge before the stop keeps its divided edge."""
    errors = np.full(200, -9e-12)
    errors[60:150] = np.linspace(12e-12, -9e-12, 90)
    errors[150:] += 30e-12
    ref, div = composite_record(errors, 12e-9)
    stop = 7e-9 + 150 * T_REF - T_REF / 2
    r = lock.measure(ref, div, div, TH, stop=stop)
    assert r["window_end_ns"] == pytest.approx((7e-9 + 149 * T_REF) * 1e9, abs=1e-6)
    assert r["window_start_ns"] == pytest.approx((7e-9 + 49 * T_REF) * 1e9, abs=1e-6)
    assert r["lock_phase_ps"] == pytest.approx(12.0, abs=0.01)
    assert r["mean_phase_ps"] < 5
    assert lock.measure(ref, div, div, TH)["lock_phase_ps"] == pytest.approx(21.0, abs=0.01)


def test_stop_before_enough_cycles_fails():
    ref, div = composite_record(np.zeros(200), 12e-9)
    with pytest.raises(ValueError, match="fewer"):
        lock.measure(ref, div, div, TH, stop=7e-9 + 80 * T_REF)


def write_wrdata(path, ref, div, out):
    np.savetxt(path, np.column_stack([ref[0], ref[1], div[0], div[1], out[0], out[1]]), fmt="%.15e")


def test_cli_reads_wrdata(tmp_path, capsys):
    path = tmp_path / "run.dat"
    write_wrdata(path, *loop_signals(np.full(104, 12e-12), f_out=1000.05e6))
    assert lock.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "lock_phase_ps = 12.000" in text
    assert "lock_freq_mhz = 1000.050000" in text
    assert "lock_freq_div_mhz = 1000.000000" in text
    assert "settle_ns = 0.0" in text


@pytest.mark.parametrize("content", [None, "", "0 0.1 0 0.2 0 oops\n", "0 1 0 1\n1 1 1 1\n"])
def test_cli_bad_file_fails(tmp_path, content):
    path = tmp_path / "run.dat"
    if content is not None:
        path.write_text(content)
    assert lock.main([str(path)]) != 0
    with pytest.raises(ValueError):
        lock.read_wrdata(path)


def test_cli_short_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_wrdata(path, *loop_signals(np.zeros(40)))
    assert lock.main([str(path)]) != 0
