import math

import pytest

from model.loop import NOMINAL, Filter, Loop


def second_order(icp, kvco, n, r1, c1):
    wn = math.sqrt(icp * 2 * math.pi * kvco / (2 * math.pi * n * c1))
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta**2
    return wn / (2 * math.pi) * math.sqrt(a + math.sqrt(a * a + 1)), zeta


@pytest.mark.parametrize("r1", [10e3, 24e3, 60e3])
def test_second_order_bandwidth_closed_form(r1):
    loop = Loop(icp=5e-6, kvco=100e6, n=10, filt=Filter(r1=r1, c1=230e-12, c2=0, r3=0, c3=0))
    expected, _ = second_order(5e-6, 100e6, 10, r1, 230e-12)
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=2e-3)


def test_peaking_grows_as_damping_falls():
    low = Loop(5e-6, 100e6, 10, Filter(r1=5e3, c1=230e-12, c2=0, r3=0, c3=0))
    high = Loop(5e-6, 100e6, 10, Filter(r1=60e3, c1=230e-12, c2=0, r3=0, c3=0))
    assert low.peaking_db() > 3 * high.peaking_db() > 0


def test_nominal_loop_of_the_architecture():
    loop = Loop(icp=5e-6, kvco=100e6, n=10, filt=NOMINAL)
    assert loop.bandwidth_hz() == pytest.approx(297e3, rel=0.05)
    assert 0.8 < loop.peaking_db() < 1.6
    assert 50 < loop.phase_margin_deg() < 70


def test_bandwidth_scales_with_loop_gain():
    one = Loop(5e-6, 100e6, 10, NOMINAL).bandwidth_hz()
    two = Loop(10e-6, 100e6, 10, NOMINAL).bandwidth_hz()
    assert 1.4 < two / one < 2.2


def test_low_frequency_gain_is_n_and_error_vanishes():
    loop = Loop(5e-6, 100e6, 10, NOMINAL)
    assert abs(loop.closed(2j * math.pi * 10)) == pytest.approx(10, rel=1e-3)
    assert abs(loop.error(2j * math.pi * 10)) < 1e-3


@pytest.mark.parametrize("bad", [dict(icp=-5e-6), dict(kvco=float("nan")), dict(n=0)])
def test_bad_input_fails(bad):
    args = dict(icp=5e-6, kvco=100e6, n=10, filt=NOMINAL) | bad
    with pytest.raises(ValueError):
        Loop(**args)


def test_missing_filter_value_fails():
    with pytest.raises(ValueError):
        Filter(r1=24e3, c1=None, c2=0, r3=0, c3=0)
