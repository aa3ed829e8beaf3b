"""Short tests of model/measure.py: known answers written here, worsts picked in both orders,
garbled or missing input fails."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def sine(f, t0, t1, step=20e-12, phase=0.0):
    t = np.arange(t0, t1, step)
    return t, np.sin(2 * np.pi * f * t + phase)


# --- frequency per window

def test_window_frequency_known_answer():
    t, v = sine(1.013e9, 0, 20e-9)
    assert measure.window_frequency(t, v, 2e-9, 18e-9) == pytest.approx(1.013e9, rel=2e-5)


def test_windows_of_two_frequencies_in_one_record():
    t1, v1 = sine(0.9e9, 0, 10e-9)
    t2 = np.arange(10e-9 + 20e-12, 20e-9, 20e-12)
    v2 = np.sin(2 * np.pi * 1.1e9 * (t2 - 10e-9) + 2 * np.pi * 0.9e9 * 10e-9)
    t, v = np.concatenate([t1, t2]), np.concatenate([v1, v2])
    f = measure.windows_frequency(t, v, [(1e-9, 9.5e-9), (11e-9, 19.5e-9)])
    assert f == pytest.approx([0.9e9, 1.1e9], rel=1e-4)


def test_window_frequency_of_an_uneven_duty_cycle():
    # 30% duty: half periods of 0.3 and 0.7 ns; whole periods are counted, either edge first
    t, v = sine(1.0e9, 0, 20e-9, step=5e-12)
    square = np.where(v > np.sin(np.pi * 0.2), 1.0, -1.0) + 0.01 * v
    for start in (2e-9, 2.25e-9, 2.5e-9, 2.8e-9):
        assert measure.window_frequency(t, square, start, start + 3.1e-9) == pytest.approx(1.0e9, rel=1e-3)


def test_window_needs_periods_and_coverage():
    t, v = sine(1e9, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.window_frequency(t, v, 1e-9, 2.5e-9, periods=2)
    with pytest.raises(MeasureError):
        measure.window_frequency(t, v, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.window_frequency(t, v, 5e-9, 5e-9)


def test_flat_signal_fails():
    t = np.arange(0, 10e-9, 20e-12)
    with pytest.raises(MeasureError):
        measure.window_frequency(t, np.zeros_like(t), 1e-9, 9e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "none"])
def test_garbled_signal_fails(bad):
    t, v = sine(1e9, 0, 10e-9)
    if bad == "nan":
        v = v.copy()
        v[100] = np.nan
    elif bad == "short":
        v = v[:-1]
    elif bad == "backwards":
        t = t.copy()
        t[50] = t[49]
    else:
        v = None
    with pytest.raises(MeasureError):
        measure.window_frequency(t, v, 1e-9, 9e-9)


def test_flatness_sees_a_window_still_settling():
    t, v = sine(1e9, 0, 10e-9)
    assert measure.window_flatness(t, v, 1e-9, 9e-9) < 1e-3
    chirp = np.sin(2 * np.pi * (1e9 * t + 2e16 * t**2))     # 1.0 GHz rising by 4% a 1 ns
    assert measure.window_flatness(t, chirp, 1e-9, 6e-9) > 0.05
    with pytest.raises(MeasureError):
        measure.window_flatness(t, v, 1e-9, 1.8e-9)


def test_count_is_floor_of_div_edges():
    # 1.0 GHz over 1024 reference cycles of 10 ns at N 10: 1024 edges; 0.999 GHz: 1022.976 -> 1022
    assert measure.count(1.0e9, 1024) == 1024
    assert measure.count(0.999e9, 1024) == 1022
    with pytest.raises(MeasureError):
        measure.count(float("nan"), 1024)
    with pytest.raises(MeasureError):
        measure.count(-1e9, 1024)


# --- kick phase shifts

def shifted_record(f, shifts, kicks, t1, step=5e-12):
    """A sine whose phase steps by SHIFTS[k] (rad, positive = ahead) at KICKS[k]."""
    t = np.arange(0, t1, step)
    phase = 2 * np.pi * f * t
    for dphi, tk in zip(shifts, kicks):
        phase = phase + dphi * (t >= tk)
    return t, np.sin(phase)


def test_kick_shifts_known_answer_and_sign():
    f = 1e9
    kicks = [10e-9, 18e-9, 26e-9]
    shifts = [0.05, -0.02, 0.11]
    t, v = shifted_record(f, shifts, kicks, 34e-9)
    t_ref, v_ref = sine(f, 0, 34e-9, step=5e-12)
    dphi, f0 = measure.kick_shifts(t, v, t_ref, v_ref, kicks, settle=2e-9, guard=1e-9)
    assert f0 == pytest.approx(f, rel=1e-4)
    assert dphi == pytest.approx(shifts, abs=2e-3)


def test_kick_shift_of_a_late_run_is_negative():
    t, v = shifted_record(1e9, [-0.1], [10e-9], 20e-9)
    t_ref, v_ref = sine(1e9, 0, 20e-9, step=5e-12)
    dphi, _ = measure.kick_shifts(t, v, t_ref, v_ref, [10e-9], settle=2e-9, guard=1e-9)
    assert dphi[0] == pytest.approx(-0.1, abs=2e-3)


def test_kick_shifts_fail_on_an_unpaired_run():
    t, v = sine(1.2e9, 0, 20e-9, step=5e-12)
    t_ref, v_ref = sine(1e9, 0, 20e-9, step=5e-12)
    with pytest.raises(MeasureError):
        measure.kick_shifts(t, v, t_ref, v_ref, [10e-9], settle=2e-9, guard=1e-9)


def test_kick_shifts_need_room():
    t, v = sine(1e9, 0, 20e-9, step=5e-12)
    with pytest.raises(MeasureError):
        measure.kick_shifts(t, v, t, v, [10e-9, 11e-9], settle=2e-9, guard=1e-9)
    with pytest.raises(MeasureError):
        measure.kick_shifts(t, v, t, v, [12e-9, 11e-9], settle=2e-9, guard=1e-9)


def test_cycle_phase_known_answer():
    rising = np.array([1.0, 2.0, 3.1, 4.0]) * 1e-9
    frac = measure.cycle_phase([1.25e-9, 2.55e-9, 3.19e-9, 3.91e-9], rising)
    assert frac == pytest.approx([0.25, 0.5, 0.1, 0.9])
    with pytest.raises(MeasureError):
        measure.cycle_phase([0.5e-9], rising)
    with pytest.raises(MeasureError):
        measure.cycle_phase([4.5e-9], rising)


def test_node_capacitance_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    v_ref = np.zeros_like(t)
    v = np.where(t >= 0.5e-9, 1e-3, 0.0)   # 0.2 fC on 0.2 pF: 1 mV
    assert measure.node_capacitance(t, v, t, v_ref, [0.49e-9], 0.02e-9, 0.2e-15) == pytest.approx(0.2e-12)
    with pytest.raises(MeasureError):
        measure.node_capacitance(t, -v, t, v_ref, [0.49e-9], 0.02e-9, 0.2e-15)


def test_node_capacitance_over_a_cycle_on_a_delayed_run():
    # a swinging node; the kicked run lags the reference by 40 ps before its kicks, which put
    # 1 mV (0.2 pF) and 0.5 mV (0.4 pF) on it: the mean of 0.2 and 0.4 pF
    t = np.arange(0, 10e-9, 1e-12)
    swing = lambda x: 0.3 * np.sin(2 * np.pi * 1e9 * x)
    v_ref = swing(t)
    v = swing(t - 40e-12) + 1e-3 * (t >= 2.5e-9) + 0.5e-3 * (t >= 5.5e-9)
    kicks, delays = [2.49e-9, 5.49e-9], [40e-12, 40e-12]
    c = measure.node_capacitance(t, v, t, v_ref, kicks, 0.02e-9, 0.2e-15, delays)
    assert c == pytest.approx(0.3e-12, rel=1e-3)
    # read without the delay, the slope of the swing spoils the steps
    assert abs(measure.node_capacitance(t, v, t, v_ref, kicks, 0.02e-9, 0.2e-15) / 0.3e-12 - 1) > 0.02


def test_node_capacitance_reads_the_whole_kick():
    # a 5-10-5 ps trapezoid of 6 fC on 0.8 pF: read over the whole kick it gives 0.8 pF; read
    # over its first 15 ps it sees 5.25 of the 6 fC land (1.14x)
    t = np.arange(0, 200e-12, 0.5e-12)
    amp = 6e-15 / 15e-12
    i = amp * np.interp(t, [50e-12, 55e-12, 65e-12, 70e-12], [0, 1, 1, 0], left=0, right=0)
    q = np.concatenate(([0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))))
    v, z = q / 0.8e-12, np.zeros_like(t)
    assert measure.node_capacitance(t, v, t, z, [50e-12], 20e-12, 6e-15, margin=5e-12) == pytest.approx(0.8e-12, rel=1e-3)
    assert measure.node_capacitance(t, v, t, z, [50e-12], 20e-12, 6e-15) == pytest.approx(0.8e-12, rel=1e-3)
    early = measure.node_capacitance(t, v, t, z, [50e-12], 15e-12, 6e-15, margin=0.0)
    assert early == pytest.approx(0.8e-12 * 6 / 5.25, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.node_capacitance(t, v, t, z, [50e-12], 20e-12, 6e-15, margin=-1e-12)
    with pytest.raises(MeasureError):
        measure.node_capacitance(t, v, t, z, [50e-12], 0.0, 6e-15)


def test_node_capacitance_fails_on_garbled_input():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t >= 0.5e-9, 1e-3, 0.0)
    z = np.zeros_like(t)
    for kicks, delays in (([], None), ([0.49e-9], [0, 0]), ([float("nan")], None), ([1.5e-9], None)):
        with pytest.raises(MeasureError):
            measure.node_capacitance(t, v, t, z, kicks, 0.02e-9, 0.2e-15, delays)
    with pytest.raises(MeasureError):
        measure.node_capacitance(t, z, t, z, [0.49e-9], 0.02e-9, 0.2e-15)     # no step
    with pytest.raises(MeasureError):
        measure.node_capacitance(t[:1], v[:1], t, z, [0.49e-9], 0.02e-9, 0.2e-15)


def test_kick_delays_known_answer():
    # the kicked run is early by 0.05 / (2 pi f) after the first kick, then 0.03 rad less so
    f = 1e9
    t, v = shifted_record(f, [0.05, -0.02], [10e-9, 18e-9], 26e-9)
    t_ref, v_ref = sine(f, 0, 26e-9, step=5e-12)
    delays, period = measure.kick_delays(t, v, t_ref, v_ref, [10e-9, 18e-9], settle=2e-9, guard=1e-9)
    unit = 1 / (2 * np.pi * f)
    assert period == pytest.approx(1 / f, rel=1e-4)
    assert delays == pytest.approx([0.0, -0.05 * unit, -0.03 * unit], abs=0.3e-12)


# --- table slope, worsts, law

def test_slope_known_answer_on_a_parabola():
    vc = np.arange(0.3, 1.51, 0.1)
    f = 1e9 + 120e6 * (vc - 0.9) - 30e6 * (vc - 0.9) ** 2
    assert measure.slope_at(vc, f, 0.9) == pytest.approx(120e6, rel=1e-6)
    assert measure.slope_at(vc, f, 1.25) == pytest.approx(120e6 - 60e6 * 0.35, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.slope_at(vc, f, 1.6)
    with pytest.raises(MeasureError):
        measure.slope_at(vc[:2], f[:2], 0.35)


def test_slope_takes_the_three_nearest_points():
    # a wrong point two above vc (or two below) must not enter the slope; one beside it must
    vc = np.round(np.arange(0.3, 1.51, 0.1), 1)
    f = 1e9 + 120e6 * (vc - 0.9)
    bad = f + np.where(vc == 1.0, 5e6, 0.0)
    assert measure.slope_at(vc, bad, 0.81) == pytest.approx(120e6, rel=1e-9)
    assert measure.slope_at(vc, bad, 1.19) == pytest.approx(120e6, rel=1e-9)
    assert measure.slope_at(vc, bad, 0.89) != pytest.approx(120e6, rel=1e-3)
    assert measure.slope_at(vc, bad, 1.11) != pytest.approx(120e6, rel=1e-3)


def test_bandwidth_ends_show_both_ends_in_both_orders():
    # 215 kHz meets its end of the window, 395 kHz misses the other: neither may hide the other
    a = {("cold", "hot"): 215e3, ("hot", "cold"): 395e3, ("mid", "mid"): 300e3}
    for cases in (a, dict(reversed(list(a.items())))):
        low, high = measure.bandwidth_ends(cases)
        assert low == (("cold", "hot"), 215e3)
        assert high == (("hot", "cold"), 395e3)
    assert measure.bandwidth_ends({1: 250e3}) == ((1, 250e3), (1, 250e3))
    for bad in ({1: float("nan")}, {}, {1: -3e5}, {1: None}):
        with pytest.raises(MeasureError):
            measure.bandwidth_ends(bad)


def test_worst_peaking_both_orders():
    a = {1: 0.8, 2: 1.9}
    assert measure.worst_peaking(a) == (2, 1.9)
    assert measure.worst_peaking(dict(reversed(list(a.items())))) == (2, 1.9)
    with pytest.raises(MeasureError):
        measure.worst_peaking({})


def law(code):
    return 10e-6 * (10 + (code & 7)) / (30 - 13 * ((code >> 3) & 1))


def test_law_error_known_answer():
    icp = {c: 1.1 * law(c) for c in range(16)}
    icp[5] *= 1.04
    err, k = measure.law_error(icp, law)
    assert k == pytest.approx(1.1, rel=5e-3)
    assert err == pytest.approx(0.04, abs=5e-3)
    with pytest.raises(MeasureError):
        measure.law_error({5: 0.0, 6: 1e-6}, law)


# --- filter and noise

NOMINAL = (24e3, 230e-12, 5.75e-12, 40e3, 3.3e-12)


def test_fit_filter_recovers_known_values():
    f = np.logspace(3, 7.7, 30)
    true = (26e3, 210e-12, 6.3e-12, 37e3, 3.6e-12)
    a, b = measure.filter_impedances(*true, f)
    values, worst = measure.fit_filter(f, a, b, NOMINAL)
    assert values == pytest.approx(true, rel=1e-3)
    assert worst < 1e-3


def test_filter_impedance_known_answer():
    # at 10 Hz the filter is C1 + C2 + C3 alone; far above, C2 and C3 through R3
    a, b = measure.filter_impedances(*NOMINAL, [10.0])
    assert abs(a[0]) == pytest.approx(1 / (2 * np.pi * 10 * (230e-12 + 5.75e-12 + 3.3e-12)), rel=1e-3)
    assert abs(b[0]) == pytest.approx(abs(a[0]), rel=1e-3)


def test_fit_filter_fails_on_garbled_or_unfit_data():
    f = np.logspace(3, 7.7, 30)
    a, b = measure.filter_impedances(*NOMINAL, f)
    with pytest.raises(MeasureError):
        measure.fit_filter(f, a * np.where(f > 1e6, 1.3, 1.0), b, NOMINAL)
    bad = a.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_filter(f, bad, b, NOMINAL)


def test_white_flicker_known_answer():
    f = np.logspace(3, 9, 25)
    sw, k, worst = measure.white_flicker(f, 4e-24 + 2e-18 / f)
    assert sw == pytest.approx(4e-24, rel=1e-3)
    assert k == pytest.approx(2e-18, rel=1e-3)
    assert worst < 1e-6


def test_white_flicker_limit_is_kept():
    f = np.logspace(6, 7.5, 8)
    s = 4e-22 + 1e-14 / f**0.85          # a flicker slope flatter than 1/f
    with pytest.raises(MeasureError):
        measure.white_flicker(f, s, limit=0.01)
    sw, k, worst = measure.white_flicker(f, s, limit=0.2)
    assert 0.01 < worst <= 0.2


def test_white_flicker_fails_on_garbled_or_other_shapes():
    f = np.logspace(3, 9, 25)
    with pytest.raises(MeasureError):
        measure.white_flicker(f, 1e-30 * f**2)
    with pytest.raises(MeasureError):
        measure.white_flicker(f, -np.ones_like(f))
    with pytest.raises(MeasureError):
        measure.white_flicker(f[:2], np.ones(2))


def test_swing_known_answer():
    t, v = sine(1e9, 0, 10e-9)
    assert measure.swing(t, 0.3 * v, 1e-9, 9e-9) == pytest.approx(0.6, rel=5e-3)


# --- the grid points that the figures read

GRID = tuple(round(0.3 + 0.1 * k, 1) for k in range(13))


def test_grid_span_known_answers():
    assert measure.grid_span([0.72], GRID) == [0.6, 0.7, 0.8]
    assert measure.grid_span([0.78], GRID) == [0.7, 0.8, 0.9]
    assert measure.grid_span([0.72], GRID, 2) == [0.7, 0.8]
    # on a point: the parabola takes one each side, the interpolation the point below and it
    assert measure.grid_span([0.9], GRID) == [0.8, 0.9, 1.0]
    assert measure.grid_span([0.9], GRID, 2) == [0.8, 0.9]
    # a span of several values, in either order
    assert measure.grid_span([0.755, 1.047], GRID, 2) == [0.7, 0.8, 0.9, 1.0, 1.1]
    assert measure.grid_span([1.047, 0.755], GRID, 2) == [0.7, 0.8, 0.9, 1.0, 1.1]
    assert measure.grid_span([0.97, 0.72], GRID) == [0.6, 0.7, 0.8, 0.9, 1.0, 1.1]


def test_grid_span_at_and_beyond_the_ends():
    assert measure.grid_span([0.2], GRID) == [0.3, 0.4, 0.5]
    assert measure.grid_span([0.31], GRID) == [0.3, 0.4, 0.5]
    assert measure.grid_span([0.31], GRID, 2) == [0.3, 0.4]
    assert measure.grid_span([1.45], GRID) == [1.3, 1.4, 1.5]
    assert measure.grid_span([1.6], GRID, 2) == [1.4, 1.5]


def test_grid_span_holds_the_points_that_slope_at_reads():
    vcs = np.array(GRID)
    fs = 1e9 + 1e8 * (vcs - 0.9) + 3e7 * (vcs - 0.9) ** 2 + 2e7 * (vcs - 0.9) ** 3
    for vc in (0.3, 0.41, 0.72, 0.9, 1.05, 1.44, 1.5):
        span = measure.grid_span([vc], GRID)
        inside = (vcs >= span[0] - 1e-9) & (vcs <= span[-1] + 1e-9)
        # the slope on the span alone equals the slope on the whole grid
        assert measure.slope_at(vcs[inside], fs[inside], vc) == pytest.approx(measure.slope_at(vcs, fs, vc), rel=1e-9)


def test_grid_span_fails_on_garbled_input():
    for values in ([], [float("nan")], ["x"], None, [[0.5, 0.6]]):
        with pytest.raises(MeasureError):
            measure.grid_span(values, GRID)
    for grid in ((0.3, 0.4), (0.3, 0.5, 0.4), (0.3, float("nan"), 0.5)):
        with pytest.raises(MeasureError):
            measure.grid_span([0.4], grid)
    with pytest.raises(MeasureError):
        measure.grid_span([0.4], GRID, 4)


# --- sensitivity

def test_sensitivity_known_answer_and_sign():
    # f = 1 GHz - 454 MHz/V (x - x0) + 2 GHz/V^2 (x - x0)^2 over +-10 mV: the slope is exact
    f = lambda dx: 1e9 - 454e6 * dx + 2e9 * dx**2
    slope, miss = measure.sensitivity(f(-0.01), f(0.0), f(0.01), 0.01)
    assert slope == pytest.approx(-454e6, rel=1e-12)
    assert miss == pytest.approx(2 * 2e9 * 1e-4 / (2 * 454e6 * 0.01), rel=1e-9)
    up, _ = measure.sensitivity(f(0.01), f(0.0), f(-0.01), 0.01)
    assert up == pytest.approx(454e6, rel=1e-12)


def test_sensitivity_fails_where_not_linear_or_garbled():
    with pytest.raises(MeasureError):
        measure.sensitivity(0.99e9, 1.0e9, 1.0e9, 0.01)            # one half flat
    with pytest.raises(MeasureError):
        measure.sensitivity(1e9, 1e9, 1e9, 0.01)                   # no change
    for bad in ((float("nan"), 1e9, 1.01e9, 0.01), (0.99e9, 1e9, 1.01e9, 0.0), (None, 1e9, 1.01e9, 0.01),
                (0.99e9, 1e9, 1.01e9, True)):
        with pytest.raises(MeasureError):
            measure.sensitivity(*bad)


# --- rawfile and noise by group

RAW = """Title: * a test deck
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {n}
No. Points: 2
Variables:
{variables}
Values:
{values}
"""


def write_raw(path, vectors, flags="real", points=2):
    names = list(vectors)
    variables = "\n".join(f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names))
    values = "\n".join(f" {i}\t" + "\n\t".join(f"{vectors[n][i]:.9e}" for n in names) + "\n" for i in range(2))
    path.write_text(RAW.format(n=len(names), variables=variables, values=values).replace("Flags: real", f"Flags: {flags}")
                    .replace("No. Points: 2", f"No. Points: {points}"))
    return path


def noise_vectors():
    # elements a (in group g1, with two parts), b (g2) and c (outside); the total is their power sum
    a, b, c = np.array([3.0, 1.0]), np.array([4.0, 2.0]), np.array([0.0, 2.0])
    return {"frequency": np.array([1e6, 1e7]), "inoise_spectrum": np.array([1.0, 1.0]),
            "onoise.m.xbias.xa.msky": a, "onoise.m.xbias.xa.msky.id": a * 0.6, "onoise.m.xbias.xa.msky.1overf": a * 0.8,
            "onoise_r.xbias.xb.rbody": b, "onoise_r.xbias.xb.rbody_thermal": b,
            "onoise_r.rvc": c, "onoise_spectrum": np.sqrt(a**2 + b**2 + c**2)}


def group_of(name):
    return {"xa": "g1", "xb": "g2"}.get(name.split(".xbias.")[1].split(".")[0]) if ".xbias." in name else None


def test_read_raw_and_noise_by_group_known_answer(tmp_path):
    vectors = measure.read_raw(write_raw(tmp_path / "n.raw", noise_vectors()))
    assert vectors["onoise_r.xbias.xb.rbody"] == pytest.approx([4.0, 2.0])
    f, groups, outside = measure.noise_by_group(vectors, group_of)
    assert f == pytest.approx([1e6, 1e7])
    assert groups["g1"] == pytest.approx([9.0, 1.0]) and groups["g2"] == pytest.approx([16.0, 4.0])
    assert outside == pytest.approx([0.0, 4.0])


def test_noise_by_group_fails_when_the_elements_miss_the_total():
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.05
    with pytest.raises(MeasureError):
        measure.noise_by_group(vectors, group_of)
    lost = {k: v for k, v in noise_vectors().items() if not k.startswith("onoise.m")}
    with pytest.raises(MeasureError):
        measure.noise_by_group(lost, group_of)
    with pytest.raises(MeasureError):
        measure.noise_by_group({k: v for k, v in noise_vectors().items() if k != "frequency"}, group_of)
    parts_only = {k: v for k, v in noise_vectors().items() if k in ("frequency", "onoise_spectrum")}
    with pytest.raises(MeasureError):
        measure.noise_by_group(parts_only, group_of)


def test_read_raw_fails_on_garbled_files(tmp_path):
    good = noise_vectors()
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    with pytest.raises(MeasureError):
        measure.read_raw(write_raw(tmp_path / "c.raw", good, flags="complex"))
    with pytest.raises(MeasureError):
        measure.read_raw(write_raw(tmp_path / "p.raw", good, points=3))
    cut = write_raw(tmp_path / "t.raw", good)
    cut.write_text(cut.read_text()[:-40])
    with pytest.raises(MeasureError):
        measure.read_raw(cut)
    bad = write_raw(tmp_path / "x.raw", good)
    bad.write_text(bad.read_text().replace("3.000000000e+00", "3.0e+0x", 1))
    with pytest.raises(MeasureError):
        measure.read_raw(bad)
