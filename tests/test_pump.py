"""Short tests of the pump bench's measurements (benches/pump.py): known answers, both orders,
garbled input."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from model import ngspice  # noqa: E402

VCP = np.linspace(pump.VCP_LO, pump.VCP_HI, 25)
PHASES = np.array(pump.PHASES_PS, dtype=float)
SPO_VCP = np.array(pump.SPO_VCP)
G = 0.0055  # fC/ps: 5.5 uA


def test_equal_flat_currents():
    up9, dn9, mismatch, error = pump.dc_figures(VCP, np.full(25, 5e-6), np.full(25, 5e-6))
    assert (up9, dn9) == (5e-6, 5e-6)
    assert mismatch == 0 and error == 0


@pytest.mark.parametrize("where", [0, -1])
def test_worst_point_found_at_either_end(where):
    iup = np.full(25, 5e-6)
    iup[where] = 5.1e-6
    _, _, mismatch, error = pump.dc_figures(VCP, iup, np.full(25, 5e-6))
    assert mismatch == pytest.approx(2.0)
    assert error == pytest.approx(2.0)


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP, np.full(25, -5e-6), np.full(25, 5e-6))


def test_short_sweep_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP[:10], np.full(10, 5e-6), np.full(10, 5e-6))


def test_garbled_values_fail():
    iup = np.full(25, 5e-6)
    iup[3] = np.nan
    with pytest.raises(ngspice.SimulationFailed):
        pump.dc_figures(VCP, iup, np.full(25, 5e-6))


# gain and linearity of the charge a cycle against phase

def test_straight_line_gives_its_slope_and_no_departure():
    gain, linearity = pump.gain_figures(PHASES, G * PHASES + 0.1)
    assert gain == pytest.approx(G)
    assert linearity == pytest.approx(0, abs=1e-9)


def test_doubled_slope_near_zero():
    # q = G p + 10 G sign(p): slope 2G within +-10 ps, G outside; mean slope 1.2 G
    q = G * PHASES + 10 * G * np.sign(PHASES)
    gain, linearity = pump.gain_figures(PHASES, q)
    assert gain == pytest.approx(2 * G)
    assert linearity == pytest.approx(100 * 0.8 / 1.2)


@pytest.mark.parametrize("step", [0, -1])
def test_a_bent_end_step_is_found_at_either_end(step):
    q = G * PHASES
    if step == 0:
        q[0] -= 10 * G      # the first step twice as steep
    else:
        q[-1] += 10 * G     # the last step twice as steep
    _, linearity = pump.gain_figures(PHASES, q)
    mean = 110 * G / 100
    assert linearity == pytest.approx(100 * (2 * G - mean) / mean)


def test_charge_falling_with_phase_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.gain_figures(PHASES, -G * PHASES)


@pytest.mark.parametrize("phases", [PHASES[:-1], PHASES[::-1], PHASES[1:]])
def test_sweep_short_of_50ps_or_out_of_order_fails(phases):
    with pytest.raises(ngspice.SimulationFailed):
        pump.gain_figures(phases, G * phases)


def test_garbled_charge_fails():
    q = G * PHASES
    q[4] = np.nan
    with pytest.raises(ngspice.SimulationFailed):
        pump.gain_figures(PHASES, q)


# static phase offset against vcp

def test_flat_offset():
    worst, at9, lo, hi = pump.spo_figures(SPO_VCP, np.full(7, 0.11), G)
    assert worst == pytest.approx(-20) and at9 == pytest.approx(-20)
    assert lo == pytest.approx(-20) and hi == pytest.approx(-20)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_with_its_sign(order):
    q = np.zeros(7)
    q[0], q[-1] = (-0.33, 0.22)[::order]
    worst, _, lo, hi = pump.spo_figures(SPO_VCP, q, G)
    assert worst == pytest.approx(60)
    assert (lo, hi) == pytest.approx((-q[0] / G, -q[-1] / G))


def test_offset_at_0v9_is_read_at_0v9():
    q = (SPO_VCP - 0.6) * 0.1
    _, at9, _, _ = pump.spo_figures(SPO_VCP, q, G)
    assert at9 == pytest.approx(-0.03 / G)


def test_offset_without_a_0v9_point_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.spo_figures(SPO_VCP + 0.05, np.zeros(7), G)


@pytest.mark.parametrize("gain", [0, -G, np.nan])
def test_offset_with_no_positive_gain_fails(gain):
    with pytest.raises(ngspice.SimulationFailed):
        pump.spo_figures(SPO_VCP, np.zeros(7), gain)


def test_garbled_offset_fails():
    q = np.zeros(7)
    q[5] = np.inf
    with pytest.raises(ngspice.SimulationFailed):
        pump.spo_figures(SPO_VCP, q, G)


# the pump's start

T = np.arange(0, 600e-9, 0.1e-9)
T_ON = 20e-9


def rising(tau, final=5e-6):
    return np.where(T > T_ON, final * (1 - np.exp(-(T - T_ON) / tau)), 0.0)


def en_edge(at=T_ON, vdd=1.8):
    return np.clip((T - at + 25e-12) / 50e-12, 0, 1) * vdd


def test_exponential_start_settles_in_tau_ln50():
    assert pump.settle_time(T, rising(20e-9), T_ON, 5e-6) == pytest.approx(20e-9 * np.log(50), abs=0.2e-9)


def test_overshoot_settles_when_it_last_leaves_the_band():
    i = np.where(T > T_ON, 5e-6 * (1 + 0.1 * np.exp(-(T - T_ON) / 30e-9)), 0.0)
    assert pump.settle_time(T, i, T_ON, 5e-6) == pytest.approx(30e-9 * np.log(5), abs=0.2e-9)


def test_a_late_excursion_counts():
    i = rising(10e-9)
    i[(T > 300e-9) & (T < 301e-9)] *= 1.05
    assert pump.settle_time(T, i, T_ON, 5e-6) == pytest.approx(301e-9 - T_ON, abs=0.2e-9)


def test_start_not_settled_at_the_end_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.settle_time(T, rising(200e-9), T_ON, 5e-6)


def test_start_against_the_wrong_final_value_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.settle_time(T, rising(20e-9), T_ON, 2.5e-6)


def test_start_edge_outside_the_record_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.settle_time(T, rising(20e-9), 1e-6, 5e-6)


def test_garbled_start_record_fails():
    i = rising(20e-9)
    i[100] = np.nan
    with pytest.raises(ngspice.SimulationFailed):
        pump.settle_time(T, i, T_ON, 5e-6)


def test_en_edge_found_at_half_supply():
    assert pump.edge_time(T, en_edge(), 0.9) == pytest.approx(T_ON, abs=1e-12)


def test_en_that_never_rises_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.edge_time(T, np.zeros_like(T), 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_later_side_is_the_start(order):
    sides = [(T, rising(10e-9), en_edge(), 5e-6), (T, rising(30e-9, 4e-6), en_edge(), 4e-6)][::order]
    assert pump.start_time(sides, 1.8) == pytest.approx(30e-9 * np.log(50), abs=0.2e-9)


# deck pieces

def test_lock_plan_holds_each_phase_and_measures_its_last_cycle():
    delays, aligned, at_phase = pump.lock_plan()
    assert all(delays[k] == 0 for k in aligned)
    assert list(at_phase) == pump.PHASES_PS
    for p, k in at_phase.items():
        assert delays[k] == pytest.approx(p * 1e-12) and delays[k - 1] == delays[k]


def test_clock_pwl_puts_half_supply_where_asked():
    pwl = pump.clock_pwl(1.8, [0.0, 20e-12])
    points = np.array(pwl[4:-1].split(), dtype=float).reshape(-1, 2)
    ends = points[1:][np.diff(points[:, 1]) > 0]
    ramp = pump.REF_EDGE_PS * 1e-12 / 0.8
    assert ends[:, 0] - ramp / 2 == pytest.approx([pump.T_REF / 2, 1.5 * pump.T_REF + 20e-12])


def test_nodeset_only_for_nodes_the_bias_cell_has():
    has = ".subckt citrell_bias vdd vss pd\nxmn x vc sn vss nfet\nxr sn snm vss r\n.ends\n"
    assert pump.nodeset(has) == ".nodeset v(xbias.sn)=0.3 v(xbias.snm)=0.2"
    assert pump.nodeset(".subckt citrell_bias vdd vss\nxm a b c d nfet\n.ends\n") == ""


CELLS = ["xbias", "xpfd", "xcp", "xlpf"]


def test_every_deck_starts_with_the_same_cells_in_the_same_order(tmp_path):
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    kit = tmp_path / "kit.spice"
    decks = [make(c, tmp_path, kit, "") for make in (pump.dc_deck, pump.lock_deck, pump.spo_deck, pump.start_deck)]
    decks.append(pump.session_deck(c, kit, ""))
    for deck in decks:
        instances = [line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x"]
        assert instances[:4] == CELLS
        assert not set(CELLS) & set(instances[4:])


def test_the_ring_deck_draws_the_bias_block_first_and_alone_of_the_four(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt citrell_bias vdd vss pd vc psel1 psel0 vtune nbias ibias vpreset\nxm a b c d nfet\n.ends\n")
    c = {"vdd": 1.8, "temp": 27.0, "name": "tt", "header": tmp_path / "h.spice", "netlist": netlist}
    _, deck = pump.ring_deck(c)
    instances = [line.split() for line in deck.splitlines() if line[:1].lower() == "x"]
    assert " ".join(instances[0]) == pump.BIAS
    assert not {"xpfd", "xcp", "xlpf"} & {words[0] for words in instances}
    assert {"xring", "xbuf1", "xbuf2", "xbuf3"} <= {words[0] for words in instances}
    assert ".save v(o2p) v(o2n) v(clk_out) v(vpreset)" in deck


def test_the_sample_decks_start_with_the_same_cells_too(tmp_path):
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    kit = tmp_path / "kit.spice"
    decks = [pump.dc_deck(c, tmp_path, kit, "", step=pump.SAMPLE_DC_STEP, leakage=False),
             pump.spo_deck(c, tmp_path, kit, "", pump.held_plan(True))]
    for deck in decks:
        instances = [line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x"]
        assert instances[:4] == CELLS


@pytest.mark.parametrize("make", [pump.lock_deck, pump.spo_deck, lambda c, folder, kit, ns: pump.session_deck(c, kit, ns)])
def test_a_live_pfd_starts_in_reset(tmp_path, make):
    # its en is low at the operating point (the source of the inverter high) and rises before
    # the first ref edge
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = make(c, tmp_path, tmp_path / "kit.spice", "")
    pfd = next(line for line in deck.splitlines() if line.startswith("xpfd"))
    assert pfd.split()[3] == "pfd_en"
    source = next(line for line in deck.splitlines() if line.startswith("v_pfd_en"))
    points = np.array(source[source.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    assert points[0, 1] == 1.8 and points[-1, 1] == 0
    assert points[-1, 0] < pump.rise_time(0)
    assert "x_pfd_en s_pfd_en 0 0 vio vio pfd_en" in deck


# held-vcp runs and a mismatch sample's figures

def test_held_plans():
    corner, sample = pump.held_plan(False), pump.held_plan(True)
    assert [v for _, v, t in corner if t == 0] == pump.SPO_VCP == [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    assert [(v, t) for name, v, t in corner if name.startswith("t")] == [(0.9, -16), (0.9, 15)]
    # a sample: no trim ends (the trim in lock shows the reach), 0.9 V from the trim search
    assert sample == [("v0", 0.3, 0), ("v1", 1.5, 0)]


def test_each_held_run_sets_every_trim_bit_and_measures_its_cycles(tmp_path):
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    plan = pump.held_plan(True)
    deck = pump.spo_deck(c, tmp_path, tmp_path / "kit.spice", "", plan)
    runs = deck[deck.index("set num_threads"):].split("alter vcp")[1:]
    assert len(runs) == len(plan)
    for (name, v, t), run in zip(plan, runs):
        assert run.startswith(f" dc={v}")
        assert sum(f"alter v_trim{b} dc=" in run for b in range(5)) == 5
        levels = pump.code_levels(t)
        for b in range(5):
            assert f"alter v_trim{b} dc={1.8 * (1 - levels[f'trim{b}']):.4f}" in run
    measured = [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran q")]
    assert measured == pump.held_measures(plan)


def test_settled_cycles_give_their_mean():
    assert pump.settled_charge([-0.069, -0.0695, -0.0692], "x") == pytest.approx(-0.06923, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_still_ringing_fails_in_either_order(order):
    # a start still ringing (a sample whose PFD began at mid-rail: -0.14, then -0.18 fC)
    with pytest.raises(ngspice.SimulationFailed):
        pump.settled_charge([-0.1417, -0.1813][::order], "x")


def test_settling_tolerance_grows_with_the_charge():
    assert pump.settled_charge([-1.00, -1.02], "x") == pytest.approx(-1.01)   # 2% of 1 fC + 5 aC
    with pytest.raises(ngspice.SimulationFailed):
        pump.settled_charge([-1.00, -1.04], "x")


@pytest.mark.parametrize("q", [[0.1], [0.1, np.nan], []])
def test_one_cycle_or_garbled_charge_fails(q):
    with pytest.raises(ngspice.SimulationFailed):
        pump.settled_charge(q, "x")


DC3 = np.array([0.3, 0.9, 1.5])


@pytest.mark.parametrize("up, dn, pct", [(5.052e-6, 6.096e-6, -17.126), (6.298e-6, 5.727e-6, 9.970)])
def test_mismatch_at_0v9_with_its_sign(up, dn, pct):
    up9, dn9, mismatch = pump.mismatch_0v9(DC3, np.array([1e-6, up, 9e-6]), np.array([2e-6, dn, 8e-6]))
    assert (up9, dn9) == (up, dn)
    assert mismatch == pytest.approx(pct, abs=1e-3)


def test_mismatch_without_a_0v9_point_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.mismatch_0v9(DC3 + 0.05, np.full(3, 5e-6), np.full(3, 5e-6))


@pytest.mark.parametrize("up, dn", [(-5e-6, 5e-6), (5e-6, np.nan), (5e-6, -5e-6)])
def test_mismatch_of_wrong_sign_or_garbled_currents_fails(up, dn):
    with pytest.raises(ngspice.SimulationFailed):
        pump.mismatch_0v9(DC3, np.array([5e-6, up, 5e-6]), np.array([5e-6, dn, 5e-6]))


@pytest.mark.parametrize("lo, hi, margin", [(-0.1, 0.25, 0.1), (-0.3, 0.05, 0.05),
                                            (-0.43, -0.075, -0.075), (0.1, 0.3, -0.1)])
def test_trim_margin(lo, hi, margin):
    assert pump.trim_margin(lo, hi) == pytest.approx(margin)


@pytest.mark.parametrize("lo, hi", [(0.25, -0.1), (0.1, 0.1), (np.nan, 0.1), (-0.1, np.inf)])
def test_trim_acting_the_wrong_way_or_garbled_fails(lo, hi):
    with pytest.raises(ngspice.SimulationFailed):
        pump.trim_margin(lo, hi)


@pytest.mark.parametrize("seed, title, sample", [("", "* tt", 0), ("8", "* tt sample 8", 8),
                                                 ("30001", "* tt vdd=1.7 sample 30001", 30001)])
def test_sample_read_from_seed_and_title(seed, title, sample):
    assert pump.sample_of(seed, title) == sample


@pytest.mark.parametrize("seed, title", [("8", "* tt"), ("", "* tt sample 8"), ("3", "* tt sample 8"),
                                         ("x", "* tt sample 8"), ("0", "* tt sample 0"), ("8", ".param a=1")])
def test_seed_and_title_that_disagree_or_are_garbled_fail(seed, title):
    with pytest.raises(ngspice.SimulationFailed):
        pump.sample_of(seed, title)


# gain near lock

NEAR = np.array(pump.NEAR_PS, dtype=float)


@pytest.mark.parametrize("up, dn, slope, ratio", [(5.4e-6, 5.6e-6, G, 1.0), (5.6e-6, 5.4e-6, 1.3 * G, 1.3)])
def test_near_lock_gain_against_the_mean_dc_current(up, dn, slope, ratio):
    r = pump.near_figures(NEAR, slope * NEAR - 0.07, up, dn)
    assert r["gain_a"] == pytest.approx(slope * 1e-3)
    assert r["dc_a"] == pytest.approx(5.5e-6)
    assert r["ratio"] == pytest.approx(ratio)


def test_near_lock_gain_is_the_least_squares_slope():
    # 0 / +0.06 / +0.11 fC at -10 / 0 / +10 ps: slope 0.0055 fC/ps, 5.5 uA
    r = pump.near_figures([-10, 0, 10], [0.0, 0.06, 0.11], 5.5e-6, 5.5e-6)
    assert r["gain_a"] == pytest.approx(5.5e-6)
    assert r["ratio"] == pytest.approx(1.0)


def test_near_lock_charge_falling_with_phase_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.near_figures(NEAR, -G * NEAR, 5e-6, 5e-6)


@pytest.mark.parametrize("phases", [[-30, 0, 30], [10, 0, -10], [0, 10, 20], [-20, -10], [5]])
def test_near_lock_phases_far_from_lock_out_of_order_or_one_sided_fail(phases):
    p = np.array(phases, dtype=float)
    with pytest.raises(ngspice.SimulationFailed):
        pump.near_figures(p, G * p, 5e-6, 5e-6)


@pytest.mark.parametrize("q, up, dn", [([0.0, np.nan, 0.1], 5e-6, 5e-6), ([0.0, 0.05], 5e-6, 5e-6),
                                       ([0.0, 0.05, 0.1], -5e-6, 5e-6), ([0.0, 0.05, 0.1], 5e-6, np.nan)])
def test_near_lock_garbled_or_wrong_sign_input_fails(q, up, dn):
    with pytest.raises(ngspice.SimulationFailed):
        pump.near_figures(NEAR, q, up, dn)


def test_the_near_lock_deck_runs_at_the_given_code(tmp_path):
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.lock_deck(c, tmp_path, tmp_path / "kit.spice", "", icp=0b1010, phases=pump.NEAR_PS,
                          cycles=pump.NEAR_CYCLES)
    for b, level in zip((3, 2, 1, 0), (1, 0, 1, 0)):
        assert f"v_icp{b} s_icp{b} 0 {1.8 * (1 - level):.4f}" in deck
    assert sum(line.startswith("meas tran qp") for line in deck.splitlines()) == len(pump.NEAR_PS)
    assert sum(line.startswith("meas tran qa") for line in deck.splitlines()) == pump.NEAR_CYCLES


# the trim in lock: lock step, first guess, the search against the SAR

def test_newton_step_with_the_right_slope_lands_on_the_lock_point():
    # q = G (d - 12.5): from aligned edges one step reaches +12.5 ps (div late)
    delay, slope = pump.next_delay([(0.0, -12.5 * G)], G)
    assert delay == pytest.approx(12.5) and slope == G


def test_the_secant_of_two_cycles_corrects_a_wrong_slope():
    # the first step with twice the slope goes half way; the secant then lands exactly
    first, _ = pump.next_delay([(0.0, 10 * G)], 2 * G)
    assert first == pytest.approx(-5.0)
    delay, slope = pump.next_delay([(0.0, 10 * G), (first, G * (first + 10))], 2 * G)
    assert delay == pytest.approx(-10.0) and slope == pytest.approx(G)


@pytest.mark.parametrize("points", [[(0.0, 0.05), (0.1, 0.06)], [(0.0, 0.05), (5.0, 0.05 - 5 * G)]])
def test_a_secant_from_cycles_too_close_or_of_the_wrong_sign_is_not_taken(points):
    # 0.1 ps apart, or a charge falling with the delay: the given slope steps instead
    delay, slope = pump.next_delay(points, G)
    assert slope == G and delay == pytest.approx(points[-1][0] - points[-1][1] / G)


@pytest.mark.parametrize("points, gain", [([], G), ([(0.0, np.nan)], G), ([(0.0, 0.1)], 0.0), ([(0.0, 0.1)], -G)])
def test_lock_step_on_garbled_cycles_or_no_positive_slope_fails(points, gain):
    with pytest.raises(ngspice.SimulationFailed):
        pump.next_delay(points, gain)


def test_first_guess_of_a_lock_point():
    assert pump.predicted_delay({}, 0) == 0.0
    assert pump.predicted_delay({0: -8.0}, -8) == pytest.approx(-8.0 - 8 * pump.PHASE_PER_CODE_PS)
    # a line through the two nearest codes, inside and beyond them
    locked = {0: -8.0, -8: 24.0, 8: -50.0}
    assert pump.predicted_delay(locked, -4) == pytest.approx(8.0)
    assert pump.predicted_delay(locked, -12) == pytest.approx(40.0)


class Plant:
    """A LockRun stand-in: q = G (delay - lock(trim)), lock(trim) = -4 ps a code from +7 ps at
    trim 0; the order reads 1 (div first) when the delay is below THRESHOLD ps."""

    def __init__(self, threshold=0.0, lock0=7.0, per_code=-4.0, first_error=0.0):
        self.threshold, self.lock0, self.per_code, self.first_error = threshold, lock0, per_code, first_error
        self.vdd, self.trim, self.index, self.count = 1.8, None, 0, 0
        self.starts = []

    def start(self, trim, vcp):
        self.trim, self.index = trim, 0
        self.starts.append(trim)

    def cycle(self, delay):
        q = G * (delay - (self.lock0 + self.per_code * self.trim)) + (self.first_error if self.index == 0 else 0.0)
        self.index += 1
        self.count += 1
        return q, self.vdd if delay < self.threshold else 0.0


@pytest.mark.parametrize("threshold", [-30.0, -1.5, 0.0, 2.5, 45.0])
def test_the_search_finds_the_code_that_the_sar_finds_on_ideal_bits(threshold):
    from model import calibration
    plant = Plant(threshold)
    search = pump.TrimSearch(plant, 0.9, 1.3 * G)
    found = calibration.trim_sar(search.order_at)
    ideal = calibration.trim_sar(lambda t: int(plant.lock0 + plant.per_code * t < threshold))
    assert found == ideal
    # each trial code its own transient, its bit read at its lock point
    assert plant.starts == search.tried and len(search.tried) == 5
    for t in search.tried:
        assert search.codes[t]["delay_ps"] == pytest.approx(plant.lock0 + plant.per_code * t, abs=pump.LOCK_TOL_PS)


def test_the_first_trial_reads_the_untrimmed_charge_twice_at_aligned_edges():
    plant = Plant(first_error=0.001)
    search = pump.TrimSearch(plant, 0.9, G)
    search.order_at(0)
    assert search.codes[0]["first"] == pytest.approx([G * (0 - 7.0) + 0.001, G * (0 - 7.0)])
    assert search.codes[0]["delay_ps"] == pytest.approx(7.0, abs=pump.LOCK_TOL_PS)


def test_a_lock_point_not_reached_fails():
    class Stuck(Plant):
        def cycle(self, delay):
            self.index += 1
            return 0.05, 0.0      # the charge does not move with the delay
    with pytest.raises(ngspice.SimulationFailed):
        pump.TrimSearch(Stuck(), 0.9, G).order_at(0)


def test_a_lock_point_out_of_reach_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.TrimSearch(Plant(lock0=900.0), 0.9, G).order_at(0)


# the ripple's Fourier amplitude and the spur

def uneven_record(start, stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 100e-12, size=20000)
    t = start - 1e-9 + np.cumsum(steps)
    return t[t < stop + 1e-9]


@pytest.mark.parametrize("phase", [0.0, 1.1, -2.5])
def test_ripple_amplitudes_of_a_known_ripple_on_a_drift(phase):
    start, stop = 52e-9, 82e-9
    t = uneven_record(start, stop)
    w = 2 * np.pi * 100e6
    v = 0.9 + 3e3 * t + 12e-6 * np.cos(w * t + phase) + 6e-6 * np.sin(2 * w * t) - 4e-6 * np.cos(3 * w * t + 0.3)
    a = pump.ripple_amplitudes(t, v, start, stop, [100e6, 200e6, 300e6])
    assert a == pytest.approx([12e-6, 6e-6, 4e-6], rel=2e-3)


def test_ripple_amplitude_of_a_flat_record_is_nil_and_a_spike_train_is_flat():
    start, stop = 0.0, 20e-9
    t = uneven_record(start, stop)
    assert pump.ripple_amplitudes(t, np.full(t.size, 0.9), start, stop, [100e6])[0] < 1e-12
    # a narrow pulse of area A each cycle: every harmonic 2 A / T
    t = np.sort(np.concatenate([t, np.arange(0, 20e-9, 2e-12)]))
    v = 0.9 + sum(np.exp(-((t - (k + 0.5) * 10e-9) / 20e-12) ** 2) * 1e-3 for k in range(2))
    area = 1e-3 * 20e-12 * np.sqrt(np.pi)
    a = pump.ripple_amplitudes(t, v, start, stop, [100e6, 200e6])
    assert a == pytest.approx([2 * area / 10e-9] * 2, rel=0.02)


@pytest.mark.parametrize("start, stop, freqs", [(52e-9, 77e-9, [100e6]), (40e-9, 82e-9, [100e6]),
                                                (52e-9, 82e-9, [150e6]), (52e-9, 82e-9, [0.0]),
                                                (52e-9, 62e-9, [100e6])])
def test_ripple_window_of_no_whole_periods_or_beyond_the_record_fails(start, stop, freqs):
    t = uneven_record(52e-9, 82e-9)
    t = t[t >= 51e-9]
    with pytest.raises(ngspice.SimulationFailed):
        pump.ripple_amplitudes(t, np.full(t.size, 0.9), start, stop, freqs)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "backwards"])
def test_garbled_ripple_record_fails(bad):
    t = uneven_record(0.0, 20e-9)
    v = np.full(t.size, 0.9)
    if bad == "nan":
        v[50] = np.nan
    elif bad == "short":
        t, v = np.linspace(0, 20e-9, 10), np.full(10, 0.9)
    elif bad == "unequal":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(ngspice.SimulationFailed):
        pump.ripple_amplitudes(t, v, 0.0, 20e-9, [100e6])


def test_spur_from_the_architecture_budget():
    # 36 mV of vc ripple at 100 MHz through 100 MHz/V is the -35 dBc of the row (architecture,
    # Budgets); ten times less is 20 dB lower
    assert pump.spur_dbc(100e6, 36e-3) == pytest.approx(-34.89, abs=0.01)
    assert pump.spur_dbc(100e6, 3.6e-3) == pytest.approx(-54.89, abs=0.01)
    assert pump.spur_dbc(200e6, 36e-3) == pytest.approx(-34.89 + 6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-3), (-1e8, 1e-3), (1e8, 0.0), (1e8, np.nan), (np.inf, 1e-3)])
def test_spur_of_no_positive_gain_or_ripple_fails(kvco, ripple):
    with pytest.raises(ngspice.SimulationFailed):
        pump.spur_dbc(kvco, ripple)


def test_the_session_deck_holds_what_the_session_alters(tmp_path):
    c = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.session_deck(c, tmp_path / "kit.spice", "", vcp=0.75)
    for b in range(5):
        assert f"v_trim{b} s_trim{b} 0 " in deck
    assert "vhold vhold 0 0.75" in deck
    assert "rhold_vcp vhold vcp 1" in deck and "rhold_vc vhold vc 1" in deck
    div = next(line for line in deck.splitlines() if line.startswith("v_div "))
    assert div == f"v_div divs 0 {pump.clock_pulse(1.8, 0.0, pump.front.DIV_CLOCK_EDGE_PS)}"
    ref = next(line for line in deck.splitlines() if line.startswith("v_ref "))
    assert ref == f"v_ref refs 0 {pump.clock_pulse(1.8, 0.0)}"
    assert ".save i(vam) v(order) v(busy)" in deck


def test_the_session_alters_the_pulses_it_holds():
    line = pump.alter_pulse("v_div", pump.front.pulse_values(1.8, 20e-12, 100))
    values = [float(x) for x in line[line.rindex("[") + 1:line.rindex("]")].split()]
    assert line.startswith("alter @v_div[pulse] = [")
    assert values[2] + values[3] / 2 == pytest.approx(pump.T_REF / 2 + 20e-12)


class FakeRun:
    """A LockRun stand-in whose order output flips at FLIP ps and whose charge is GAIN (d - ZERO)."""

    def __init__(self, flip, zero=0.0, gain=0.005, vdd=1.8):
        self.flip, self.zero, self.gain, self.vdd = flip, zero, gain, vdd
        self.delays = []

    def cycle(self, delay):
        self.delays.append(delay)
        return self.gain * (delay - self.zero), self.vdd * (delay < self.flip)


@pytest.mark.parametrize("flip", [-7.33, -0.05, 0.0, 3.21, 9.9])
def test_flip_point_is_bracketed_to_a_tenth_of_a_ps(flip):
    run = FakeRun(flip)
    found, tried = pump.flip_point(run, 0.0)
    assert abs(found - flip) <= pump.FLIP_TOL_PS / 2
    assert len(tried) <= pump.FLIP_CYCLES


def test_flip_point_beyond_its_cycles_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.flip_point(FakeRun(100.0), 0.0)


def test_lock_point_newton_reaches_zero_charge():
    run = FakeRun(0.0, zero=12.3)
    delay, _, points = pump.lock_point(run, 0.0, 0.005)
    assert delay == pytest.approx(12.3, abs=pump.FINAL_TOL_PS)


@pytest.mark.parametrize("volts, bit", [(0.01, 0), (1.79, 1)])
def test_busy_reads_its_rails(volts, bit):
    assert pump.busy_bit(volts, 1.8, "test") == bit


def test_busy_between_the_rails_fails():
    with pytest.raises(ngspice.SimulationFailed):
        pump.busy_bit(0.9, 1.8, "test")


def test_order_bits_that_follow_the_lock_points_pass_in_any_order_of_codes():
    codes = {0: {"bit": 1, "delay_ps": -8.0}, -8: {"bit": 0, "delay_ps": 24.0}, -4: {"bit": 0, "delay_ps": 8.0},
             -2: {"bit": 1, "delay_ps": 0.5}, -3: {"bit": 0, "delay_ps": 0.2}}   # a coin toss within the tolerance
    pump.order_follows_lock(codes)
    pump.order_follows_lock({0: {"bit": 1, "delay_ps": -8.0}})


def test_order_bits_against_the_lock_points_fail():
    with pytest.raises(ngspice.SimulationFailed):
        pump.order_follows_lock({0: {"bit": 1, "delay_ps": 12.0}, -8: {"bit": 0, "delay_ps": 3.0}})


def test_a_record_that_ends_a_femtosecond_short_of_its_window_still_covers_it():
    t = uneven_record(52e-9, 82e-9)
    t = t[t < 82e-9 - 1e-15]
    t = np.append(t, 82e-9 - 1e-16)
    assert pump.ripple_amplitudes(t, np.full(t.size, 0.9), 52e-9, 82e-9, [100e6])[0] < 1e-12
