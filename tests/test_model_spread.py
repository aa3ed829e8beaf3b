import math

import numpy as np
import pytest

from model import spread as sp
from model.loop import NOMINAL, Filter, Loop

PERIOD = 2 * sp.STEPS


def test_profile_triangle():
    d = sp.profile_d(2 * PERIOD)
    assert d[0] == 0 and d[1] == 33 and d[sp.STEPS] == 52371 and d[PERIOD] == 0
    assert np.all(np.abs(np.diff(d)) == 33)
    assert d.max() == 52371 and d.min() == 0
    assert 100e6 / PERIOD == pytest.approx(31.51e3, abs=10)


def test_profile_mean_ratio_and_peak():
    ratio = sp.N_INT + sp.profile_frac(PERIOD) / sp.M
    assert 9.95 < ratio.mean() < 10.00
    assert ratio.max() == pytest.approx(10 - 1 / sp.M)
    assert ratio.min() == pytest.approx(9 + (2**20 - 1 - 52371) / 2**20)
    assert ratio.min() == pytest.approx(9.95005, abs=1e-5)
    assert 100 * (10 - ratio.min()) / 10 == pytest.approx(0.4995, abs=1e-4)


def test_profile_that_wraps_fails():
    with pytest.raises(ValueError):
        sp.profile_d(10, step=33, steps=40000)


@pytest.mark.parametrize("frac", [1, 33, 2**19 + 12345, 2**20 - 1 - 52371, 2**20 - 1])
def test_mash_mean_ratio(frac):
    n = sp.mash(np.full(2**16, frac))
    assert abs(n.mean() - (9 + frac / 2**20)) < 1e-4


def test_mash_mean_ratio_on_the_profile():
    frac = sp.profile_frac(2**16)
    assert abs(sp.mash(frac).mean() - (9 + frac / 2**20).mean()) < 1e-4


def test_mash_words_and_shaped_error():
    frac = sp.profile_frac(3 * PERIOD)
    n = sp.mash(frac)
    assert n.min() >= 9 - 3 and n.max() <= 9 + 4
    assert set(np.unique(n)) > {9, 10}
    s = np.cumsum(n - 9 - frac / 2**20)
    assert np.all(np.abs(s) < 2)


def test_mash_starts_at_ten_without_a_step():
    assert list(sp.mash(sp.profile_frac(8))) == [10] * 8


def test_mash_of_zero_is_integer():
    assert np.all(sp.mash(np.zeros(100, dtype=int), n_int=10) == 10)


@pytest.mark.parametrize("bad", [[], [-1, 5], [2**20], [0.5, 1.0], np.zeros((2, 2), dtype=int)])
def test_mash_garbled_words_fail(bad):
    with pytest.raises(ValueError):
        sp.mash(np.asarray(bad))


def test_through_loop_scales_and_delays_a_sine_by_h():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    size, bin_ = 2**15, 30
    fm = bin_ * loop.fref / size
    k = np.arange(size)
    out = sp.through_loop(loop, 10 + 0.01 * np.cos(2 * np.pi * bin_ * k / size))
    h = loop.closed(2j * np.pi * fm) / loop.n * np.sinc(fm / loop.fref) * np.exp(-1j * np.pi * fm / loop.fref)
    expect = 10 * loop.fref + 0.01 * loop.fref * np.abs(h) * np.cos(2 * np.pi * bin_ * k / size + np.angle(h))
    assert np.abs(h) > 1.1
    assert np.max(np.abs(out - expect)) < 1e-6 * 0.01 * loop.fref


def test_wide_loop_passes_the_profile_peak():
    wide = Loop(5e-3, 100e6, 10, Filter(r1=1.77e3, c1=230e-12, c2=0, r3=0, c3=0))
    assert wide.bandwidth_hz() > 10e6
    assert sp.spread(wide, periods=1, modulator=False).peak_pct == pytest.approx(0.4995, abs=5e-4)


def test_narrow_loop_trims_the_peak():
    wn = math.sqrt(5e-6 * 100e6 / (10 * 100e-9))
    narrow = Loop(5e-6, 100e6, 10, Filter(r1=2 / (100e-9 * wn), c1=100e-9, c2=0, r3=0, c3=0))
    assert narrow.bandwidth_hz() < 15e3
    peak = sp.spread(narrow, periods=1, modulator=False).peak_pct
    assert 0.2497 < peak < 0.35


def test_nominal_loop_peak_spread():
    result = sp.spread(Loop(5e-6, 100e6, 10, NOMINAL), periods=4)
    assert 0.45 < result.peak_pct < 0.55
    assert result.peak_pct == pytest.approx(0.513, abs=0.003)
    assert 0 < result.over_pct < 0.05
    assert abs(result.mean_ratio - 9.975027) < 1e-4
    assert sp.spread_peak_pct(Loop(5e-6, 100e6, 10, NOMINAL), periods=4) == result.peak_pct


@pytest.mark.parametrize("bad", [dict(periods=0), dict(periods=1.5)])
def test_bad_periods_fail(bad):
    with pytest.raises(ValueError):
        sp.spread(Loop(5e-6, 100e6, 10, NOMINAL), **bad)


def test_garbled_ratio_fails():
    with pytest.raises(ValueError):
        sp.through_loop(Loop(5e-6, 100e6, 10, NOMINAL), [10.0, float("nan"), 10.0])


def test_steady_state_agrees_with_a_zoh_discretisation():
    # H/N = k (1 + s R1 C1) / (s D(s) + k (1 + s R1 C1)), k = Icp Kvco / N, D the filter's denominator
    from scipy import signal

    loop, f = Loop(5e-6, 100e6, 10, NOMINAL), NOMINAL
    both = np.polymul([f.r1 * f.c1, 1], [f.r3 * f.c3, 1])
    den = np.polyadd(np.polyadd(np.polymul([f.c2, 0], both), np.polymul([f.c1, 0], [f.r3 * f.c3, 1])),
                     np.polymul([f.c3, 0], [f.r1 * f.c1, 1]))
    k = loop.icp * loop.kvco / loop.n
    num = k * np.array([f.r1 * f.c1, 1])
    bd, ad, _ = signal.cont2discrete((num, np.polyadd(np.polymul(den, [1, 0]), num)), 1 / loop.fref, method="zoh")
    ratio = sp.N_INT + sp.profile_frac(12 * PERIOD) / sp.M
    f_out = signal.lfilter(bd.ravel(), ad, (ratio - 10) * loop.fref)[-4 * PERIOD:]
    assert 100 * -f_out.min() / (10 * loop.fref) == pytest.approx(sp.spread(loop, periods=2, modulator=False).peak_pct, abs=1e-5)
