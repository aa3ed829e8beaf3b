import math

import numpy as np
import pytest
from scipy import linalg

from model.loop import NOMINAL, Filter, Loop
from model import step as step_module
from model.step import freq_step, phase_error_step, settling

ICP, KVCO, N, C1 = 5e-6, 100e6, 10, 230e-12


def second_order(r1):
    loop = Loop(ICP, KVCO, N, Filter(r1=r1, c1=C1, c2=0, r3=0, c3=0))
    k = ICP * KVCO / N
    wn = math.sqrt(k / C1)
    zeta = k * r1 / (2 * wn)
    return loop, wn, zeta


@pytest.mark.parametrize("r1", [5e3, 12e3])
def test_phase_step_of_second_order_loop_against_closed_form(r1):
    loop, wn, zeta = second_order(r1)
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.linspace(0, 30e-6, 3001)
    e = phase_error_step(loop, 1e-9, t)
    expected = 1e-9 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert np.max(np.abs(e - expected)) < 1e-3 * 1e-9
    # the undershoot: first minimum at wd t = pi - atan(...) closed form
    t_min = (math.pi - math.atan2(2 * zeta * math.sqrt(1 - zeta**2), 1 - 2 * zeta**2)) / wd
    e_min = 1e-9 * math.exp(-zeta * wn * t_min) * (math.cos(wd * t_min) - zeta * wn / wd * math.sin(wd * t_min))
    assert e.min() == pytest.approx(e_min, rel=1e-2)
    assert e.min() < 0
    assert e[0] == pytest.approx(1e-9, rel=1e-6)


def test_damping_changes_the_undershoot():
    light, _, z1 = second_order(4e3)
    heavy, _, z2 = second_order(12e3)
    t = np.linspace(0, 30e-6, 3001)
    assert z1 < z2
    assert phase_error_step(light, 1e-9, t).min() < 2 * phase_error_step(heavy, 1e-9, t).min()


def test_frequency_step_of_second_order_loop_against_closed_form():
    loop, wn, zeta = second_order(12e3)
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.linspace(0, 30e-6, 3001)
    e = freq_step(loop, 1e6, t)
    expected = -(1e6 / (N * 100e6)) * np.exp(-zeta * wn * t) * np.sin(wd * t) / wd
    assert np.max(np.abs(e - expected)) < 1e-3 * np.max(np.abs(expected))
    assert e[np.argmax(np.abs(e))] < 0          # output fast: divided edges early


def state_space(loop, t, step_s, dv):
    """The averaged loop as four states (C1, C2, C3 voltages and e), caps offset by dv at start:
    x(t) = expm(A t) x0."""
    f = loop.filt
    g1, g3, gp = 1 / f.r1, 1 / f.r3, loop.icp * loop.fref
    a = np.array([[-g1 / f.c1, g1 / f.c1, 0, 0],
                  [g1 / f.c2, -(g1 + g3) / f.c2, g3 / f.c2, gp / f.c2],
                  [0, g3 / f.c3, -g3 / f.c3, 0],
                  [0, 0, -loop.kvco / (loop.n * loop.fref), 0]])
    x0 = np.array([dv, dv, dv, step_s])
    return np.array([(linalg.expm(a * tk) @ x0)[3] for tk in t])


@pytest.mark.parametrize("step_s, dv", [(1e-9, 0.0), (0.0, 0.01), (1e-9, -0.02)])
def test_third_order_loop_against_its_state_equations(step_s, dv):
    loop = Loop(ICP, KVCO, N, NOMINAL)
    t = np.linspace(0, 20e-6, 201)
    e = settling(loop, t, step_s=step_s, df_hz=KVCO * dv)
    ref = state_space(loop, t, step_s, dv)
    assert np.max(np.abs(e - ref)) < 2e-3 * max(np.max(np.abs(ref)), 1e-12)


def test_error_goes_to_zero():
    loop = Loop(ICP, KVCO, N, NOMINAL)
    t = np.array([0.0, 60e-6, 80e-6])
    assert abs(phase_error_step(loop, 1e-9, t)[-1]) < 1e-13
    assert abs(freq_step(loop, 2e6, t)[-1]) < 1e-13


def test_unsorted_times_keep_their_places():
    loop = Loop(ICP, KVCO, N, NOMINAL)
    t = np.array([5e-6, 0.0, 1e-6])
    e = phase_error_step(loop, 1e-9, t)
    assert e[1] == pytest.approx(1e-9)
    assert e[0] == pytest.approx(phase_error_step(loop, 1e-9, np.array([5e-6]))[0])


@pytest.mark.parametrize("t", [np.array([]), np.array([-1e-6, 0.0]), np.array([np.nan]), np.zeros((2, 2))])
def test_bad_times_fail(t):
    with pytest.raises(ValueError):
        phase_error_step(Loop(ICP, KVCO, N, NOMINAL), 1e-9, t)


def test_slowest_pole_of_an_overdamped_second_order_loop():
    loop, wn, zeta = second_order(60e3)
    assert zeta > 1
    assert step_module.slowest_pole(loop) == pytest.approx(wn * (zeta - math.sqrt(zeta**2 - 1)), rel=1e-6)


def test_an_underdamped_second_order_loop_has_no_real_pole():
    with pytest.raises(ValueError):
        step_module.slowest_pole(second_order(5e3)[0])


def test_slowest_pole_of_the_third_order_loop_is_its_smallest_real_root():
    loop = Loop(ICP, KVCO, N, NOMINAL)
    t = np.array([30e-6, 40e-6])
    e = phase_error_step(loop, 1e-9, t)
    assert math.log(e[0] / e[1]) / 10e-6 == pytest.approx(step_module.slowest_pole(loop), rel=1e-3)


def small_step_run(gain, offset=-9e-12, tail=15e-12, step_s=30e-12):
    true = Loop(ICP * gain, KVCO, N, NOMINAL)
    t = np.arange(501) * 10e-9
    t_step = t[100]
    since = t - t_step
    e = offset + tail * np.exp(-step_module.slowest_pole(true) * since)
    e[100:] += phase_error_step(true, step_s, since[100:])
    return t, e, t_step


def test_step_fit_recovers_offset_and_tail():
    t, e, t_step = small_step_run(1.0)
    fit = step_module.step_fit(Loop(ICP, KVCO, N, NOMINAL), t, e, t_step, 30e-12)
    assert fit["offset_s"] == pytest.approx(-9e-12, abs=1e-15)
    assert fit["tail_s"] == pytest.approx(15e-12, abs=1e-15)
    assert fit["worst_s"] < 1e-16


def test_step_fit_of_a_step_of_the_wrong_sign_shows():
    t, e, t_step = small_step_run(1.0, step_s=-30e-12)
    assert step_module.step_fit(Loop(ICP, KVCO, N, NOMINAL), t, e, t_step, 30e-12)["worst_s"] > 30e-12


@pytest.mark.parametrize("gain", [0.7, 1.3, 2.0])
def test_fit_gain_finds_a_known_multiplier(gain):
    t, e, t_step = small_step_run(gain)
    assert step_module.fit_gain(Loop(ICP, KVCO, N, NOMINAL), t, e, t_step, 30e-12) == pytest.approx(gain, rel=1e-3)


def test_fit_gain_at_its_bound_fails():
    t, e, t_step = small_step_run(6.0)
    with pytest.raises(ValueError):
        step_module.fit_gain(Loop(ICP, KVCO, N, NOMINAL), t, e, t_step, 30e-12)


@pytest.mark.parametrize("case", ["short", "nan", "no edges before"])
def test_step_fit_refuses_bad_runs(case):
    t, e, t_step = small_step_run(1.0)
    if case == "short":
        t, e = t[95:110], e[95:110]
    elif case == "nan":
        e[300] = np.nan
    else:
        t_step = t[3]
    with pytest.raises(ValueError):
        step_module.step_fit(Loop(ICP, KVCO, N, NOMINAL), t, e, t_step, 30e-12)


@pytest.mark.parametrize("final, gain", [(-15e-12, 1.0), (8e-12, 1.3)])
def test_offset_fit_finds_where_a_run_comes_to_rest(final, gain):
    loop = Loop(ICP * gain, KVCO, N, NOMINAL)
    t = 24e-9 + np.arange(201) * 10e-9
    err = final + (0.5e-12 - final) * phase_error_step(loop, 1.0, t - t[0])
    fit = step_module.offset_fit(loop, t, err)
    assert fit["final_s"] == pytest.approx(final, abs=1e-15)
    assert fit["start_s"] == pytest.approx(0.5e-12, abs=1e-15)
    assert abs(step_module.offset_fit(Loop(ICP * gain * 2, KVCO, N, NOMINAL), t, err)["final_s"] - final) > 0.5e-12


@pytest.mark.parametrize("case", ["short", "nan", "backwards"])
def test_offset_fit_refuses_bad_runs(case):
    t = np.arange(201) * 10e-9
    err = np.full(201, -1e-11)
    if case == "short":
        t, err = t[:10], err[:10]
    elif case == "nan":
        err[3] = np.nan
    else:
        t[7] = t[6]
    with pytest.raises(ValueError):
        step_module.offset_fit(Loop(ICP, KVCO, N, NOMINAL), t, err)
