import math

import numpy as np
import pytest

from model import noise, spread
from model.loop import NOMINAL, Filter, Loop

T = 1e-9
Q_MAX = 0.5e-12
KT = noise.K_BOLTZMANN * 300.15


def kicks(gamma, count=32, dq=1e-15, start=0.3e-9, jitter=0.0, seed=1):
    """Kick times over one cycle, starting in a later cycle, and the phase shifts GAMMA gives."""
    rng = np.random.default_rng(seed)
    t = start + 7 * T + (np.arange(count) + jitter * rng.uniform(-0.4, 0.4, count)) * T / count
    x = 2 * np.pi * np.mod(t / T, 1)
    return t, gamma(x) * dq / Q_MAX


def test_sine_isf_from_kicks():
    t, dphi = kicks(np.sin)
    isf = noise.isf_from_kicks(t, dphi, 1e-15, Q_MAX, T)
    assert isf.gamma_rms == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    assert isf.gamma_dc == pytest.approx(0, abs=1e-12)
    assert isf.at(np.pi / 2) == pytest.approx(1, abs=0.01)
    assert np.all(np.diff(isf.x) > 0) and isf.x[0] >= 0 and isf.x[-1] < 2 * np.pi


def test_offset_cosine_isf_from_uneven_negative_kicks():
    t, dphi = kicks(lambda x: 0.3 + np.cos(x), count=48, dq=-2e-15, jitter=1.0)
    isf = noise.isf_from_kicks(t, dphi, -2e-15, Q_MAX, T)
    assert isf.gamma_dc == pytest.approx(0.3, abs=2e-3)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.09 + 0.5), abs=2e-3)


def test_kicks_many_cycles_apart_with_their_own_phase_zero():
    # kick k in cycle 3 k of a ring whose period is 0.2% longer than the nominal T
    period = 1.002 * T
    x = 2 * np.pi * np.arange(24) / 24
    t0 = 3 * np.arange(24) * period + 0.1e-9
    isf = noise.isf_from_kicks(t0 + x / (2 * np.pi) * period, np.sin(x) * 1e-15 / Q_MAX, 1e-15, Q_MAX, period, t0=t0)
    assert isf.gamma_rms == pytest.approx(1 / math.sqrt(2), abs=1e-9)
    assert isf.x == pytest.approx(x, abs=1e-9)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t0, np.zeros(24), 1e-15, Q_MAX, period, t0=t0[:5])


def test_isf_scales_with_q_max_and_charge():
    t, dphi = kicks(np.sin)
    one = noise.isf_from_kicks(t, dphi, 1e-15, Q_MAX, T)
    assert noise.isf_from_kicks(t, dphi, 1e-15, 2 * Q_MAX, T).gamma_rms == pytest.approx(2 * one.gamma_rms)
    assert noise.isf_from_kicks(t, dphi, 2e-15, Q_MAX, T).gamma_rms == pytest.approx(one.gamma_rms / 2)


@pytest.mark.parametrize("bad", [
    dict(t_kick=None), dict(dphi=None), dict(q_max=None), dict(q_max=0.0), dict(period=-1e-9),
    dict(dq=0.0), dict(t_kick=[]), dict(dphi=[0.1, 0.2]), dict(dphi=np.full(32, np.nan)),
    dict(t_kick=np.zeros(32)), dict(dphi="large"),
])
def test_isf_bad_inputs_fail(bad):
    t, dphi = kicks(np.sin)
    args = dict(t_kick=t, dphi=dphi, dq=1e-15, q_max=Q_MAX, period=T) | bad
    with pytest.raises(ValueError):
        noise.isf_from_kicks(**args)


def test_ltv_relation_by_hand():
    # Gamma_rms 1, 1 pA/sqrt(Hz), q_max 0.5 pC, 1 MHz: 1e-24 / (8 pi^2 0.25e-24 1e12)
    level = noise.phase_noise(1e6, 1.0, 0.0, Q_MAX, 1e-24)
    assert level[0] == pytest.approx(10 * math.log10(4 / (8 * math.pi**2 * 1e12)), abs=1e-9)
    assert level[0] == pytest.approx(-132.95, abs=0.01)


def test_white_current_through_the_isf_gives_the_ltv_relation():
    # phi(T) = sum Gamma(x_k) i_k dt / q_max, i_k white of one-sided density S: variance S/(2 dt);
    # a random walk of Var phi(T) = D T has the two-sided density L = D / (2 pi f)^2.
    rng = np.random.default_rng(7)
    samples, runs, s_i = 32, 60000, 1e-24
    dt = T / samples
    x = 2 * np.pi * (np.arange(samples) + 0.5) / samples
    gamma = 0.2 + np.sin(x)
    phi = (rng.standard_normal((runs, samples)) * math.sqrt(s_i / (2 * dt))) @ gamma * dt / Q_MAX
    f = np.array([1e6, 1e7])
    simulated = 10 * np.log10(np.mean(phi**2) / T / (2 * np.pi * f) ** 2)
    isf = noise.Isf(x, gamma)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.04 + 0.5))
    model = noise.phase_noise(f, isf.gamma_rms, isf.gamma_dc, Q_MAX, s_i)
    assert np.max(np.abs(model - simulated)) < 0.1


def test_double_q_max_is_six_db_lower():
    f = np.array([1e6, 5e6])
    diff = noise.phase_noise(f, 1.86, -0.26, Q_MAX, 1e-24, 1e-18) - noise.phase_noise(f, 1.86, -0.26, 2 * Q_MAX, 1e-24, 1e-18)
    assert diff == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_flicker_corner_by_gamma_dc():
    # K = S_w f_c: the 1/f^3 corner lies at f_c gamma_dc^2 / gamma_rms^2, 3.01 dB above white alone.
    s_w, f_c, g_rms, g_dc = 1e-24, 10e6, 1.0, 0.25
    corner = f_c * g_dc**2 / g_rms**2
    both = noise.phase_noise(corner, g_rms, g_dc, Q_MAX, s_w, s_w * f_c)
    white = noise.phase_noise(corner, g_rms, g_dc, Q_MAX, s_w)
    assert both - white == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise.phase_noise(1e3, g_rms, 0.0, Q_MAX, s_w, s_w * f_c) == pytest.approx(noise.phase_noise(1e3, g_rms, 0.0, Q_MAX, s_w))


@pytest.mark.parametrize("bad", [dict(q_max=None), dict(q_max=0), dict(s_white=None), dict(gamma_rms=float("nan")),
                                 dict(f=[0.0, 1e6]), dict(f=None), dict(k_flicker=-1.0), dict(gamma_dc=None)])
def test_phase_noise_missing_inputs_fail(bad):
    args = dict(f=[1e6], gamma_rms=1.0, gamma_dc=0.0, q_max=Q_MAX, s_white=1e-24) | bad
    with pytest.raises(ValueError):
        noise.phase_noise(**args)


def test_cyclostationary_weighting():
    # Gamma = cos; white S_w (1 + cos x)/2: mean cos^2 (1 + cos)/2 = 1/4;
    # flicker K (1 + cos x)/2: mean cos |cos(x/2)| = 2/(3 pi), though gamma_dc is 0.
    x = 2 * np.pi * np.arange(64) / 64
    isf = noise.Isf(x, np.cos(x))
    eff = noise.cyclostationary(isf, 1e-24 * (1 + np.cos(x)) / 2, 1e-18 * (1 + np.cos(x)) / 2, x=x)
    assert eff.gamma_rms == pytest.approx(0.5, abs=1e-9)
    assert eff.gamma_dc == pytest.approx(2 / (3 * math.pi), abs=1e-3)
    assert eff.s_white == pytest.approx(1e-24) and eff.k_flicker == pytest.approx(1e-18)
    stationary = noise.cyclostationary(isf, 1e-24)
    assert stationary.gamma_rms == pytest.approx(isf.gamma_rms) and stationary.gamma_dc == pytest.approx(0, abs=1e-12)
    level = noise.source_noise([1e6], isf, Q_MAX, 1e-24, count=6)
    assert level == pytest.approx(noise.phase_noise([1e6], isf.gamma_rms, 0.0, Q_MAX, 1e-24) + 10 * math.log10(6))


@pytest.mark.parametrize("bad", [dict(s_white=None), dict(s_white=[1e-24, 2e-24]), dict(s_white=-1e-24),
                                 dict(s_white=[1e-24, 2e-24], x=[0.0]), dict(k_flicker=[np.nan])])
def test_cyclostationary_bad_inputs_fail(bad):
    x = 2 * np.pi * np.arange(16) / 16
    args = dict(isf=noise.Isf(x, np.sin(x)), s_white=1e-24) | bad
    with pytest.raises(ValueError):
        noise.cyclostationary(**args)


def test_rj_of_a_flat_level_by_hand():
    # sqrt(2 * 1e-10 * 19e6) / (2 pi 1e9) = 9.811 ps
    f = np.logspace(5, 8, 7)
    assert noise.rj_ps(f, np.full(f.size, -100.0)) == pytest.approx(9.811, abs=1e-3)


def test_rj_of_a_power_law_on_a_coarse_grid():
    # L = -80 dB - 20 log10(f / 1 MHz): 1e-8 1e12 (1/1e6 - 1/2e7) = 9.5e-3, rj = sqrt(0.019) / (2 pi 1e9)
    f = np.array([0.5e6, 3e6, 30e6])
    level = -80 - 20 * np.log10(f / 1e6)
    assert noise.rj_ps(f, level) == pytest.approx(math.sqrt(0.019) / (2 * math.pi * 1e9) * 1e12, rel=1e-9)
    assert noise.rj_ps(f, level, f0=2e9) == pytest.approx(noise.rj_ps(f, level) / 2)


@pytest.mark.parametrize("f, level", [
    ([2e6, 3e7], [-100.0, -100.0]), ([1e5, 1.5e7], [-100.0, -100.0]), ([1e5, 1e5, 3e7], [-100.0] * 3),
    ([1e5, 3e7], [-100.0, np.nan]), ([1e5, 3e7], [-100.0]), (None, [-100.0]), ([1e5, 3e7], None),
])
def test_rj_bad_inputs_fail(f, level):
    with pytest.raises(ValueError):
        noise.rj_ps(f, level)


def test_budget_shares_in_both_orders():
    f = np.logspace(5, 8, 31)
    a, b = np.full(f.size, -100.0), np.full(f.size, -110.0)
    for levels in ({"ring": a, "pump": b}, {"pump": b, "ring": a}):
        result = noise.budget(f, levels)
        assert result.shares["ring"] == pytest.approx(10 / 11) and result.shares["pump"] == pytest.approx(1 / 11)
        assert result.rj_ps == pytest.approx(9.811 * math.sqrt(1.1), abs=1e-3)
        assert result.rj_by_source["pump"] == pytest.approx(9.811 / math.sqrt(10), abs=1e-3)
        assert result.l_total == pytest.approx(-100 + 10 * math.log10(1.1))


def test_ring_noise_high_passed_by_e():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    f = np.array([1e3, 50e6])
    out = noise.ring_in_loop(loop, f, np.full(2, -100.0))
    assert out[0] < -100 - 40
    assert out[1] == pytest.approx(-100, abs=0.01)


def test_pump_noise_inside_the_bandwidth_by_hand():
    # 0.5 (2 pi 10 / 5 uA)^2 1e-24 = 7.896e-11: -101.03 dBc/Hz
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    out = noise.pump_in_loop(loop, [1e3, 50e6], [1e-24, 1e-24])
    assert out[0] == pytest.approx(10 * math.log10(0.5 * (2 * math.pi * 10 / 5e-6) ** 2 * 1e-24), abs=0.01)
    assert out[0] == pytest.approx(-101.03, abs=0.01)
    assert out[1] < out[0] - 60


def test_vc_noise_outside_the_bandwidth_by_hand():
    # Kvco^2 S_v / (2 f^2) = 1e16 1e-16 / (2 4e14) at 20 MHz: -149.03 dBc/Hz
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    assert noise.vc_in_loop(loop, [20e6], [1e-16])[0] == pytest.approx(-149.03, abs=0.02)


def test_filter_resistors_give_equipartition():
    # the filter is one island of charge (no DC path to ground): all its resistors together put
    # kT (1/C3 - 1/(C1 + C2 + C3)) on vc
    f = np.logspace(-2, 13, 30001)
    v2 = sum(4 * KT * r * np.abs(noise.resistor_transfer(NOMINAL, f, w)) ** 2 for w, r in (("r1", NOMINAL.r1), ("r3", NOMINAL.r3)))
    total = NOMINAL.c1 + NOMINAL.c2 + NOMINAL.c3
    assert np.trapezoid(v2, f) == pytest.approx(KT * (1 / NOMINAL.c3 - 1 / total), rel=2e-3)


def test_r1_alone_gives_equipartition():
    # kT (1/C2 - 1/(C1 + C2)) on vcp
    filt = Filter(r1=24e3, c1=230e-12, c2=5.75e-12, r3=0, c3=0)
    f = np.logspace(-2, 12, 30001)
    v2 = 4 * KT * filt.r1 * np.abs(noise.resistor_transfer(filt, f, "r1")) ** 2
    assert np.trapezoid(v2, f) == pytest.approx(KT * (1 / filt.c2 - 1 / (filt.c1 + filt.c2)), rel=2e-3)


def test_r3_at_low_frequency_by_divider():
    t = noise.resistor_transfer(NOMINAL, [1.0], "r3")
    c = NOMINAL.c1 + NOMINAL.c2
    assert abs(t[0]) == pytest.approx(c / (c + NOMINAL.c3), rel=1e-4)


def test_resistor_noise_in_loop_and_bad_names():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    f = np.logspace(5, 8, 31)
    r1 = noise.resistor_in_loop(loop, f, "r1")
    r3 = noise.resistor_in_loop(loop, f, "r3")
    assert np.all(np.isfinite(r1)) and np.all(np.isfinite(r3))
    assert noise.resistor_in_loop(loop, f, "r1", temp_c=125)[10] - r1[10] == pytest.approx(10 * math.log10(398.15 / 300.15), abs=1e-9)
    with pytest.raises(ValueError):
        noise.resistor_in_loop(loop, f, "r2")


def test_mash_phase_against_the_modulator():
    # 2 pi times the running sum of n - N from model/spread.py against the shaped density
    frac = 2**19 + 0x2B5A1
    n = spread.mash(np.full(2**16, frac))
    phase = 2 * np.pi * np.cumsum(n - 9 - frac / 2**20)
    segments = phase[: 2**16].reshape(64, 1024) * np.hanning(1024)
    density = np.mean(np.abs(np.fft.rfft(segments, axis=1)) ** 2, axis=0) / (100e6 * np.sum(np.hanning(1024) ** 2))
    f = np.fft.rfftfreq(1024, 1 / 100e6)
    band = (f > 10e6) & (f < 40e6)
    ratio_db = 10 * np.log10(np.mean(density[band]) / np.mean(noise.mash_phase(f[band], 100e6)))
    assert abs(ratio_db) < 0.5


def test_mash_in_loop_by_hand_inside_the_bandwidth():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    expect = 10 * math.log10((2 * math.pi) ** 2 / 12e8 * (2 * math.sin(math.pi * 1e-5)) ** 4)
    assert noise.mash_in_loop(loop, [1e3])[0] == pytest.approx(expect, abs=0.01)


def test_loop_budget_gathers_every_source():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    f = np.logspace(5, 8, 61)
    ring = {"pair": -100 - 20 * np.log10(f / 1e6), "load": -106 - 20 * np.log10(f / 1e6)}
    result = noise.loop_budget(loop, f, ring, pump=1e-24, vc={"shifter": 1e-16}, frequency={"bias": 1e4})
    assert set(result.shares) == {"pair", "load", "pump", "r1", "r3", "shifter", "bias", "mash"}
    assert sum(result.shares.values()) == pytest.approx(1)
    assert result.shares["pair"] > result.shares["load"] > 0
    alone = noise.rj_ps(f, noise.ring_in_loop(loop, f, ring["pair"]))
    assert result.rj_by_source["pair"] == pytest.approx(alone)
    assert result.rj_ps == pytest.approx(math.sqrt(sum(v**2 for v in result.rj_by_source.values())))
    assert "mash" not in noise.loop_budget(loop, f, ring, spread_on=False).shares
    with pytest.raises(ValueError):
        noise.loop_budget(loop, f, {})


def test_frequency_noise_outside_the_bandwidth_by_hand():
    # S_f / (2 f^2) = 1e4 / (2 1e14) at 10 MHz: -103.01 dBc/Hz; twice the density, 3.01 dB more
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    one = noise.frequency_in_loop(loop, [10e6, 1e3], [1e4, 1e4])
    assert one[0] == pytest.approx(-103.01, abs=0.03)
    assert noise.frequency_in_loop(loop, [10e6], [2e4])[0] - one[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    # inside the bandwidth the loop takes it out: 1 kHz lies some 50 dB below the open ring
    assert one[1] < 10 * math.log10(1e4 / (2 * 1e6)) - 40
    # a voltage at vc through Kvco is the same thing as its frequency noise
    assert noise.vc_in_loop(loop, [3e6], [1e-16])[0] == pytest.approx(
        noise.frequency_in_loop(loop, [3e6], [1e-16 * 1e16])[0], abs=1e-9)
    for bad in ([0.0, 1e4], [float("nan"), 1e4], None):
        with pytest.raises(ValueError):
            noise.frequency_in_loop(loop, [10e6, 1e3], bad)


def test_split_adds_up_in_power_by_hand():
    f = np.logspace(4, 8, 81)
    levels = {"bias_a": np.full(f.size, -100.0), "bias_b": np.full(f.size, -103.0), "ring": np.full(f.size, -106.0)}
    total, bias, rest = noise.split(f, levels, {"bias_a", "bias_b"}, 1e4, 20e6)
    width = 20e6 - 1e4
    by_hand = lambda dbc: math.sqrt(2 * 10 ** (dbc / 10) * width) / (2 * math.pi * 1e9) * 1e12
    assert rest == pytest.approx(by_hand(-106.0), rel=1e-9)
    assert bias == pytest.approx(math.hypot(by_hand(-100.0), by_hand(-103.0)), rel=1e-9)
    assert total == pytest.approx(math.hypot(bias, rest), rel=1e-9)
    assert noise.split(f, levels, {"ring"})[2] < total


def test_split_needs_both_parts():
    f = np.logspace(4, 8, 11)
    levels = {"a": np.full(f.size, -100.0)}
    with pytest.raises(ValueError):
        noise.split(f, levels, {"a"})
    with pytest.raises(ValueError):
        noise.split(f, levels, set())
