import numpy as np
import pytest
from scipy import linalg

from model.cycles import FilterModes, Pump, Ring, settle
from model.loop import NOMINAL, Filter, Loop
from model.step import settling

ICP, KVCO, N, T = 4.4e-6, 127e6, 10, 10e-9
EVEN = Pump(up=ICP, down=ICP, near=ICP)


def lock_ring(kvco=KVCO, vc_lock=0.9):
    return Ring(1e9, kvco, 0.0, vc_lock)


def test_filter_modes_match_the_matrix_exponential():
    modes = FilterModes(NOMINAL)
    f = NOMINAL
    g1, g3 = 1 / f.r1, 1 / f.r3
    a = np.array([[-g1 / f.c1, g1 / f.c1, 0, 0],
                  [g1 / f.c2, -(g1 + g3) / f.c2, g3 / f.c2, 1 / f.c2],
                  [0, g3 / f.c3, -g3 / f.c3, 0],
                  [0, 0, 0, 0]])
    x0 = np.array([0.8, 0.95, 0.85, 3e-6])
    for dt in (1e-12, 3e-9, 400e-9):
        expected = (linalg.expm(a * dt) @ x0)[:3]
        got = modes.state(modes.advance(modes.modes(x0[:3]), x0[3], dt))
        assert np.max(np.abs(got - expected)) < 1e-9


def test_charge_into_the_filter_is_kept():
    modes = FilterModes(NOMINAL)
    x = modes.state(modes.advance(modes.modes(np.full(3, 0.9)), 5e-6, 2e-6))
    charge = NOMINAL.c1 * (x[0] - 0.9) + NOMINAL.c2 * (x[1] - 0.9) + NOMINAL.c3 * (x[2] - 0.9)
    assert charge == pytest.approx(5e-6 * 2e-6, rel=1e-9)


@pytest.mark.parametrize("first", [4e-12, -6e-12])
def test_small_phase_step_follows_the_linear_model(first):
    run = settle(EVEN, NOMINAL, lock_ring(), N, 0.9, first, 2000)
    linear = settling(Loop(ICP, KVCO, N, NOMINAL), run.t_ref, step_s=first)
    assert run.slips == 0
    assert np.max(np.abs(run.error - linear)) < 0.03 * abs(first)


def test_small_frequency_step_follows_the_linear_model():
    dv = 0.1e-3
    run = settle(EVEN, NOMINAL, lock_ring(), N, 0.9 + dv, -2e-12, 2000)
    linear = settling(Loop(ICP, KVCO, N, NOMINAL), run.t_ref, step_s=-2e-12, df_hz=KVCO * dv)
    assert np.max(np.abs(linear)) < 10e-12      # every window within the near-lock span
    assert np.max(np.abs(run.error - linear)) < 0.03 * np.max(np.abs(linear))


def test_open_loop_error_and_slips_against_closed_form():
    # a pump too weak to move vc: the divided edges come N / f apart, f 1% above lock
    weak = Pump(up=1e-15, down=1e-15, near=1e-15)
    run = settle(weak, NOMINAL, Ring(1.01e9, KVCO), N, 0.9, -1e-9, 200)
    k = np.arange(200)
    expected = -1e-9 + k * (N / 1.01e9 - T)
    assert np.max(np.abs(run.error - expected)) < 1e-15
    # the p-th divided edge is lost as the error passes -p T
    assert run.lost_div == int(-expected[-1] // T) == 2
    assert run.lost_ref == 0
    slow = settle(weak, NOMINAL, Ring(0.99e9, KVCO), N, 0.9, 1e-9, 200)
    assert slow.lost_ref == int(slow.error[-1] // T) == 2 and slow.lost_div == 0


@pytest.mark.parametrize("high, opens", [(5.4e-9, 0.0), (5.0e-9, 0.4e-9)])
def test_down_window_opens_only_once_the_reference_falls(high, opens):
    # DN's window closes on the reference flop's precharge: past the reference's high time a
    # fast ring's correction a cycle stops growing with the error. Microfarads keep vc still.
    still = Filter(r1=1e3, c1=1e-6, c2=1e-6, r3=1e3, c3=1e-6)
    pump = Pump(up=1e-6, down=1e-6, near=1e-6)
    run = settle(pump, still, Ring(1.01e9, KVCO), N, 0.9, -1e-9, 80, ref_high=high, opens=opens)
    e = -1e-9 + np.arange(80) * (N / 1.01e9 - T)
    assert np.max(np.abs(run.error - e)) < 1e-13
    assert e[-1] < -T / 2 - 2e-9 and run.slips == 0
    expected = -1e-6 * np.cumsum(np.minimum(-e, T - 5.4e-9))
    assert np.max(np.abs(run.charge - expected)) < 1e-4 * abs(expected[-1])


@pytest.mark.parametrize("blind, lost", [(0.0, 0), (1e-9, 1)])
def test_an_edge_within_the_blind_time_after_a_reset_is_lost(blind, lost):
    # the divided edge 9.52 ns early at the end comes 0.48 ns after the reference edge before
    still = Filter(r1=1e3, c1=1e-6, c2=1e-6, r3=1e3, c3=1e-6)
    pump = Pump(up=1e-6, down=1e-6, near=1e-6)
    run = settle(pump, still, Ring(1.01e9, KVCO), N, 0.9, -1e-9, 87, blind=blind)
    e = -1e-9 + np.arange(87) * (N / 1.01e9 - T)
    assert e[-1] == pytest.approx(-9.515e-9, abs=1e-12)
    assert run.lost_div == lost and run.lost_ref == 0
    last = run.charge[-1] - run.charge[-2]
    if lost:
        # the slip leaves the reference first: UP until the divided edge
        assert last == pytest.approx(1e-6 * (T + e[-1]), rel=1e-3)
    else:
        assert last == pytest.approx(-1e-6 * (T - 5e-9), rel=1e-3)


@pytest.mark.parametrize("df, slips", [(1e6, False), (30e6, True)])
def test_a_frequency_step_slips_only_beyond_the_pfd_range(df, slips):
    ring = Ring(1e9, KVCO, 0.0, 0.9)
    dv = df / KVCO
    run = settle(EVEN, NOMINAL, ring, N, 0.9 + dv, -1e-9, 3000)
    linear = settling(Loop(ICP, KVCO, N, NOMINAL), run.t_ref, step_s=-1e-9, df_hz=df)
    if slips:
        assert np.min(linear) < -2 * T
        assert run.lost_div > 0
    else:
        assert np.min(linear) > -T / 2
        assert run.slips == 0
        assert np.max(np.abs(run.error - linear)) < 0.03 * np.max(np.abs(linear))
        assert abs(run.error[-1]) < 5e-12


@pytest.mark.parametrize("case", ["far", "pump", "filter"])
def test_bad_inputs_fail(case):
    with pytest.raises(ValueError):
        if case == "far":
            settle(EVEN, NOMINAL, lock_ring(), N, 0.9, 6e-9, 10)
        elif case == "pump":
            Pump(up=-1e-6, down=1e-6, near=1e-6)
        else:
            FilterModes(Filter(r1=10e3, c1=200e-12, c2=0, r3=0, c3=0))
