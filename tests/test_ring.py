"""Short tests of the ring bench's measurement code (benches/ring.py): band overlaps, the tuning
sign (review R1), one oscillation mode, the run window, the settling check, and the frequency
measures run by ngspice on signals of known frequency. Known answers are written here."""
import importlib.util
import itertools
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ngspice import SimulationFailed, run  # noqa: E402

# the bench by its path: a script beside it (benches/model.py) must not shadow the model package
_spec = importlib.util.spec_from_file_location("ring", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring)


# --- overlaps: share of the wider band's width, in band order

def test_overlap_known_answer():
    # bands 100-200 and 150-260 MHz: 50 MHz shared, wider band 110 MHz wide
    assert ring.overlaps({0: (100.0, 200.0), 1: (150.0, 260.0)}) == pytest.approx([100 * 50 / 110])


def test_overlap_reads_either_end_order():
    assert ring.overlaps({0: (200.0, 100.0), 1: (260.0, 150.0)}) == pytest.approx([100 * 50 / 110])


def test_overlap_of_disjoint_bands_is_zero():
    assert ring.overlaps({0: (100.0, 200.0), 1: (210.0, 300.0)}) == [0.0]


@pytest.mark.parametrize("ends, least_at", [
    ({0: (100.0, 200.0), 1: (190.0, 290.0), 2: (200.0, 300.0)}, 0),  # least overlap first
    ({0: (100.0, 200.0), 1: (110.0, 210.0), 2: (200.0, 300.0)}, 1),  # least overlap last
])
def test_overlap_least_found_in_both_orders(ends, least_at):
    shares = ring.overlaps(ends)
    assert len(shares) == 2
    assert min(shares) == pytest.approx(10.0)
    assert shares[least_at] == pytest.approx(10.0)
    assert shares[1 - least_at] == pytest.approx(90.0)


@pytest.mark.parametrize("ends", [
    {},
    {0: (100.0, 200.0)},
    {0: (100.0, 200.0), 2: (150.0, 260.0)},  # band 1 missing
    {0: (100.0, 200.0), 1: (150.0, float("nan"))},
    {0: (100.0, 200.0), 1: (150.0, "260")},
    {0: (100.0, 200.0), 1: (150.0,)},
    {0: (100.0, 200.0), 1: (0.0, 260.0)},
    {0: (100.0, 100.0), 1: (100.0, 100.0)},  # no width
])
def test_overlap_missing_or_garbled_fails(ends):
    with pytest.raises(SimulationFailed):
        ring.overlaps(ends)


# --- the tuning sign (review R1): f(1.5 V) must exceed f(0.3 V)

def test_wrong_sign_known_answer():
    ends = {0: (100.0, 200.0), 1: (210.0, 205.0), 2: (300.0, 300.0), 3: (310.0, 400.0)}
    assert ring.wrong_sign(ends) == [1, 2]


def test_right_sign_passes():
    assert ring.wrong_sign({0: (100.0, 200.0), 1: (150.0, 260.0)}) == []


def test_wrong_sign_missing_band_fails():
    with pytest.raises(SimulationFailed):
        ring.wrong_sign({0: (100.0, 200.0), 2: (150.0, 260.0)})


# --- one oscillation mode: ring and clock buffer agree within 1%

def test_one_mode_passes_within_one_percent():
    ring.one_mode({"f": 1000.0, "f_buf": 1009.0}, ["f", "f_buf"])
    ring.one_mode({"f": 1000.0, "f_buf": 991.0}, ["f", "f_buf"])


@pytest.mark.parametrize("values", [
    {"f": 1000.0, "f_buf": 500.0},   # buffer misses every other edge
    {"f": 1000.0, "f_buf": 2000.0},  # ring in a mode at half the buffer's rate
    {"f": 1000.0, "f_buf": 1011.0},
    {"f": 0.0, "f_buf": 0.0},
    {"f": -1000.0, "f_buf": -1000.0},
    {"f": 1000.0, "f_buf": float("nan")},
    {"f": float("nan"), "f_buf": 1000.0},
    {"f": 1000.0},
    {"f_buf": 1000.0},
])
def test_one_mode_refuses(values):
    with pytest.raises(SimulationFailed):
        ring.one_mode(values, ["f", "f_buf"])


# --- the window of a band-end run and the settling check of a power-up run

def test_window_known_answer():
    line = ring.window("flow")
    assert line.startswith("let tstop = ")
    tstop = eval(line.split("=", 1)[1], {"flow": 1.0})  # the frequency in GHz
    assert tstop == pytest.approx(2.5e-9 + 4.4e-9)  # 2x or 1/2 of the periods fails
    assert eval(line.split("=", 1)[1], {"flow": 0.5}) == pytest.approx(2.5e-9 + 8.8e-9)
    # the first rise after the settle and 3 periods more fit in a ring 1% faster than its guess
    assert ring.ENDS_WINDOW / 1.01 > 1 + ring.ENDS["periods"]


def test_settled_passes_equal_windows():
    ring.settled({"f_a": 1000.0, "f_m": 1000.5}, ["f"])


@pytest.mark.parametrize("values", [
    {"f_a": 995.0, "f_m": 1000.0},  # still moving by 0.5%
    {"f_a": 1005.0, "f_m": 1000.0},
    {"f_a": 1000.0, "f_m": 0.0},
    {"f_a": float("nan"), "f_m": 1000.0},
])
def test_settled_refuses_a_moving_ring(values):
    with pytest.raises(SimulationFailed):
        ring.settled(values, ["f"])


def test_settled_missing_value_fails():
    with pytest.raises(SimulationFailed):
        ring.settled({"f_m": 1000.0}, ["f"])


# --- the frequency measures, run by ngspice on known signals

@pytest.fixture
def bench_corner(tmp_path, monkeypatch):
    """The environment signoff would hand over (only vdd and the folder are read here)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found: the frequency-measure tests cannot run")
    for key, value in dict(SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                           SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                           SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(key, value)
    return tmp_path


def held(level=1.5):
    """The nodes whose operating point the bench checks, held at LEVEL (V)."""
    return [f"vop{k} {node} 0 {level}" for k, node in enumerate(ring.OP_NODES) if node not in ("o2p", "o2n")]


def signals(f_ring_hz, f_buf_hz, duty=0.3):
    """o2p/o2n in antiphase at F_RING_HZ (0.3 V a side about 1.5 V); clk_out a 0-1.8 V pulse
    train at F_BUF_HZ with DUTY high, so that a rise-to-fall count would be off by a part of a
    period; the other checked nodes held at 1.5 V."""
    period = 1 / f_buf_hz
    return "\n".join(held() + [
        f"vp o2p 0 sin(1.5 0.3 {f_ring_hz:.6g})",
        f"vn o2n 0 sin(1.5 -0.3 {f_ring_hz:.6g})",
        f"vc clk_out 0 pulse(0 1.8 0.1n 10p 10p {duty * period - 10e-12:.6g} {period:.6g})",
        "rp o2p 0 1k", "rn o2n 0 1k", "rc clk_out 0 1k",
    ])


def measure_deck(f_ring_hz, f_buf_hz, lines):
    return "* known signals for the ring bench's measures\n" + signals(f_ring_hz, f_buf_hz) + \
        "\n.control\n" + "\n".join(lines + ["quit"]) + "\n.endc\n.end\n"


def test_frequency_measure_known_answer(bench_corner):
    _, values = run(measure_deck(1.25e9, 1.25e9, ring.measure("f", ring.LOCAL)), bench_corner, "known",
                    expect=["f", "f_buf"])
    assert values["f"] == pytest.approx(1250.0, rel=1e-3)
    assert values["f_buf"] == pytest.approx(1250.0, rel=1e-3)
    ring.one_mode(values, ["f_buf"])
    ring.op_sane(values, ["f"], 1.8)


def test_frequency_measure_sees_a_slower_buffer(bench_corner):
    _, values = run(measure_deck(1.25e9, 0.9e9, ring.measure("f", ring.LOCAL)), bench_corner, "slow",
                    expect=["f", "f_buf"])
    assert values["f"] == pytest.approx(1250.0, rel=1e-3)
    assert values["f_buf"] == pytest.approx(900.0, rel=1e-3)
    with pytest.raises(SimulationFailed):
        ring.one_mode(values, ["f_buf"])


def test_frequency_measure_buffer_at_half_rate_fails(bench_corner):
    # 625 MHz gives too few buffer edges in the window: the measure fails, and so must the run
    with pytest.raises(SimulationFailed):
        run(measure_deck(1.25e9, 0.625e9, ring.measure("f", ring.LOCAL)), bench_corner, "half",
            expect=["f", "f_buf"])


def test_window_measures_known_answer(bench_corner):
    steps, stop = ring.temp_plan(15, 1000.0)
    lines = [f"tran 20p {stop:.5g}"] + ring.measure_windows("f", steps)
    tags = [tag for tag, *_ in steps]
    _, values = run(measure_deck(0.9e9, 0.9e9, lines), bench_corner, "windows",
                    expect=[f"f_{tag}" for tag in tags] + ["f_buf", "f_sw"])
    for tag in tags:
        assert values[f"f_{tag}"] == pytest.approx(900.0, rel=1e-3)
    assert values["f_buf"] == pytest.approx(900.0, rel=1e-3)
    assert values["f_sw"] == pytest.approx(0.6, rel=0.01)  # 0.3 V amplitude: 0.6 V p-p
    ring.settled({"f_a": values["f_a"], "f_m": values["f_m"]}, ["f"])


def test_temp_plan_order_and_windows():
    steps, stop = ring.temp_plan(15, 1000.0)
    tags = [tag for tag, *_ in steps]
    assert tags == ["a", "m", "v30", "v60", "v80", "v100", "v120", "v150", "b0", "b63"]
    starts = [t for _, _, _, t, _ in steps]
    assert starts == sorted(starts) and stop > starts[-1]
    period = 1 / (ring.SLOW * 1000e6)
    # each window holds POWERUP + 1 periods of a slow ring
    assert starts[0] == pytest.approx(ring.POWERUP_T0)
    assert starts[1] - starts[0] == pytest.approx((ring.POWERUP + 1) * period)
    assert stop - starts[-1] == pytest.approx((ring.POWERUP + 1) * period)
    assert [b for _, b, _, _, _ in steps][-2:] == [0, 63]
    assert [vc for _, _, vc, _, _ in steps][2:8] == [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]


def test_temperatures():
    # drift over -40, 27 and 125 C; the vc sweep (slope, Kvco ratio) at the two ends only
    assert ring.TEMPS == (-40.0, 27.0, 125.0)
    assert ring.SWEEP_TEMPS == (-40.0, 125.0)


def test_temp_plan_without_sweep():
    steps, stop = ring.temp_plan(15, 1000.0, sweep=False)
    assert [tag for tag, *_ in steps] == ["a", "m", "b0", "b63"]
    assert [vc for _, _, vc, _, _ in steps] == [0.9] * 4
    full, full_stop = ring.temp_plan(15, 1000.0)
    assert stop < full_stop


def test_temp_plan_holds():
    # 150 ns before each Kvco window (0.8 and 1.0 V), 50 ns before every other vc or band step,
    # after a 1 ns edge at the end of the previous window
    steps, _ = ring.temp_plan(15, 1000.0)
    period = 1 / (ring.SLOW * 1000e6)
    holds = {tag: hold for tag, _, _, _, hold in steps}
    assert ring.KVCO_HOLD >= 150e-9 and ring.STEP_HOLD == pytest.approx(50e-9)
    assert holds["v80"] == holds["v100"] == pytest.approx(ring.KVCO_HOLD)
    for tag in ("v30", "v60", "v120", "v150", "b0", "b63"):
        assert holds[tag] == pytest.approx(ring.STEP_HOLD), tag
    assert holds["a"] == holds["m"] == 0.0
    for (_, _, _, t0, _), (tag, _, _, t1, hold) in zip(steps, steps[1:]):
        window = (ring.POWERUP + 1) * period * (ring.SLOW / ring.SLOW_BAND0 if tag == "b63" else 1)
        assert t1 - t0 == pytest.approx(window + (ring.EDGE + hold if hold else 0.0)), tag
    assert ring.KVCO_VC == (0.8, 1.0)
    assert set(ring.KVCO_VC) <= set(ring.SWEEP_VC)


def test_pwl_holds_before_the_kvco_windows():
    # the vc edge into 0.8 V and into 1.0 V lies KVCO_HOLD before its window, and vc holds its
    # value over the whole hold and window
    steps, _ = ring.temp_plan(15, 1000.0)
    vc, _ = ring.pwl_sources(steps, 1.8)
    period = 1 / (ring.SLOW * 1000e6)
    for tag, _, level, t, hold in steps[2:8]:
        assert pwl_value(vc, t - hold) == pytest.approx(level, abs=1e-3), tag
        assert pwl_value(vc, t + (ring.POWERUP + 1) * period - 1e-12) == pytest.approx(level, abs=1e-3), tag
        assert pwl_value(vc, t - hold - 0.5e-9) != pytest.approx(level), tag
    starts = {tag: (t, hold) for tag, _, _, t, hold in steps}
    for tag in ("v80", "v100"):
        t, hold = starts[tag]
        assert hold >= 150e-9
        assert pwl_value(vc, t - 150e-9) == pytest.approx(float(tag[1:]) / 100, abs=1e-3)
        assert pwl_value(vc, t - 151e-9) != pytest.approx(float(tag[1:]) / 100)


def pwl_value(text, t):
    """The value of an ngspice pwl(...) text at time T (linear between points)."""
    numbers = [float(x[:-1]) * 1e-12 if x.endswith("p") else float(x) for x in text[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_pwl_sources_follow_the_plan():
    steps, _ = ring.temp_plan(21, 1000.0)  # band 21 = 010101: bits 0, 2, 4 set
    vc, bits = ring.pwl_sources(steps, 1.8)
    for tag, band, level, t, _ in steps:
        assert pwl_value(vc, t) == pytest.approx(level), tag
        for k in range(6):
            assert pwl_value(bits[k], t) == pytest.approx(1.8 if (band >> k) & 1 else 0.0), (tag, k)
    assert pwl_value(vc, 0.0) == 0.0  # from zero supply


# --- the shifter's slope, the node charge, the drift

def test_slope_deviation_known_answer():
    line = {v: 1000 + 100 * v for v in (0.3, 0.6, 0.8, 0.9, 1.0, 1.2, 1.5)}
    assert ring.slope_deviation(line) == pytest.approx(0.0, abs=1e-9)
    low = dict(line)
    low[0.3] = low[0.6] - 0.3 * 50  # half the slope on the lowest segment
    assert ring.slope_deviation(low) == pytest.approx(50.0)
    high = dict(line)
    high[1.5] = high[1.2] + 0.3 * 130  # 30% steeper on the highest segment
    assert ring.slope_deviation(high) == pytest.approx(30.0)
    both = dict(low)
    both[1.5] = high[1.5]
    assert ring.slope_deviation(both) == pytest.approx(50.0)  # the worst, wherever it lies
    both_other = dict(high)
    both_other[0.3] = both_other[0.6] - 0.3 * 90  # 10% low at the bottom, 30% high at the top
    assert ring.slope_deviation(both_other) == pytest.approx(30.0)


@pytest.mark.parametrize("points", [
    {0.3: 1000.0, 0.6: 1030.0, 0.9: 1060.0},  # no 0.8 / 1.0
    {0.3: 1000.0, 0.8: 1050.0, 1.0: 1050.0, 1.5: 1100.0},  # mid slope zero
    {0.3: 1100.0, 0.8: 1050.0, 1.0: 1030.0, 1.5: 1000.0},  # falling: wrong sign
    {0.3: 1000.0, 0.8: 1050.0, 1.0: float("nan"), 1.5: 1100.0},
    {0.8: 1050.0, 1.0: 1070.0},
])
def test_slope_deviation_refuses(points):
    with pytest.raises(SimulationFailed):
        ring.slope_deviation(points)


def test_node_charge_known_answer():
    # 20 fF on every node stretches 1.000 ns to 1.020 ns: C_node 1 pF; at 0.5 V, 0.5 pC
    assert ring.node_charge(1.0e-9, 1.02e-9, 20e-15, 0.5) == pytest.approx(0.5)
    assert ring.node_charge(1.0e-9, 1.04e-9, 20e-15, 0.5) == pytest.approx(0.25)


@pytest.mark.parametrize("args", [
    (1.02e-9, 1.0e-9, 20e-15, 0.5),  # swapped: the period shrank
    (1.0e-9, 1.0e-9, 20e-15, 0.5),
    (1.0e-9, 1.02e-9, 20e-15, 0.0),
    (1.0e-9, float("nan"), 20e-15, 0.5),
    (1.0e-9, None, 20e-15, 0.5),
])
def test_node_charge_refuses(args):
    with pytest.raises(SimulationFailed):
        ring.node_charge(*args)


@pytest.mark.parametrize("order", list(itertools.permutations((990.0, 1003.0, 1010.0))))
def test_drift_largest_minus_smallest_in_every_order(order):
    # 1010 - 990 = 20 MHz of 1000: 2%, wherever the extremes lie; the ends alone would give
    # 2.0, 1.3 or 0.7%
    by_temp = dict(zip(ring.TEMPS, order))
    assert ring.drift(by_temp, 1000.0) == pytest.approx(2.0)
    assert ring.drift(by_temp) == pytest.approx(100 * 20 / ((990 + 1003 + 1010) / 3))


def test_drift_sees_a_bow_at_room_temperature():
    # equal ends and 27 C 1% high: 1%, where the ends alone give 0
    assert ring.TEMPS == (-40.0, 27.0, 125.0)
    assert ring.drift({-40.0: 1000.0, 27.0: 1010.0, 125.0: 1000.0}, 1000.0) == pytest.approx(1.0)
    assert ring.drift({-40.0: 1000.0, 27.0: 990.0, 125.0: 1000.0}, 1000.0) == pytest.approx(1.0)


@pytest.mark.parametrize("by_temp, ref", [
    ({-40.0: 1010.0, 125.0: 990.0}, 1000.0),  # 27 C missing
    ({-40.0: 1010.0, 27.0: 1000.0, 125.0: 990.0, 80.0: 995.0}, 1000.0),
    ({-40.0: 1010.0, 0.0: 1000.0, 125.0: 990.0}, 1000.0),
    ({-40.0: float("nan"), 27.0: 1000.0, 125.0: 990.0}, 1000.0),
    ({-40.0: 1010.0, 27.0: 0.0, 125.0: 990.0}, 1000.0),
    ({-40.0: 1010.0, 27.0: "1000", 125.0: 990.0}, 1000.0),
    ({-40.0: 1010.0, 27.0: 1000.0, 125.0: 990.0}, float("nan")),
    ({-40.0: 1010.0, 27.0: 1000.0, 125.0: 990.0}, 0.0),
    ([1010.0, 1000.0, 990.0], 1000.0),
])
def test_drift_refuses(by_temp, ref):
    with pytest.raises(SimulationFailed):
        ring.drift(by_temp, ref)


def test_step_line_known_answer():
    line = ring.step_line("fhigh")
    assert line.startswith("let tstep = ")
    assert eval(line.split("=", 1)[1], {"fhigh": 2.0}) == pytest.approx(1 / (2e9 * 50))  # 10 ps at 2 GHz


def test_sat_lines_known_answer(bench_corner):
    # three probes: margins 0.20 V-0.05 V swinging, 0.12 V steady, -0.3 V on a leg that carries 0.5 uA
    deck = "* sat\n" + "\n".join(held()) + "\nvp o2p 0 1.5\nvn o2n 0 1.5\nvc clk_out 0 0\n" + \
        "va a 0 sin(0.125 0.075 1e9)\nvb b 0 0.12\nvz z 0 -0.3\nvi i1 0 1e-3\nvj i2 0 0.5e-6\n" + \
        "ra a 0 1k\nrb b 0 1k\nrz z 0 1k\nri i1 0 1k\nrj i2 0 1k\n.control\ntran 10p 4n\n" + \
        "\n".join(ring.sat_lines("s", [("v(a)", "v(i1)"), ("v(b)", "v(i1)"), ("v(z)", "v(i2)")], "1n", "4n")) + \
        "\nquit\n.endc\n.end\n"
    _, values = run(deck, bench_corner, "sat", expect=["s_sat"])
    assert values["s_sat"] == pytest.approx(50.0, abs=1.0)  # least of 50 and 120 mV; the off leg skipped
    order = [("v(b)", "v(i1)"), ("v(a)", "v(i1)")]  # the other order gives the same least
    lines = ring.sat_lines("s", order, "1n", "4n")
    deck2 = deck.split(".control")[0] + ".control\ntran 10p 4n\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"
    _, values2 = run(deck2, bench_corner, "sat2", expect=["s_sat"])
    assert values2["s_sat"] == pytest.approx(50.0, abs=1.0)


def test_frequency_measure_without_oscillation_fails(bench_corner):
    # a still ring: no zero crossing, so the measures fail and the run must raise
    deck = "* still ring\nvp o2p 0 1.5\nvn o2n 0 1.5\nvc clk_out 0 0\n" + "\n".join(held()) + "\n.control\n" + \
        "\n".join(ring.measure("f", ring.LOCAL) + ["quit"]) + "\n.endc\n.end\n"
    with pytest.raises(SimulationFailed):
        run(deck, bench_corner, "still", expect=["f", "f_buf"])


def test_name_tags_are_distinct():
    tags = {ring.name(b, vc, t) for b in (0, 63) for vc in (0.3, 1.5) for t in (None, -40.0, 125.0)}
    assert len(tags) == 12
    assert ring.name(15, 0.9, -40.0) != ring.name(15, 0.9, 40.0)
    assert math.isclose(float(ring.name(7, 0.8).split("_v")[1]), 80)


# --- the operating-point check: every checked node within the rails at t = 0

def test_op_range_known_answer(bench_corner):
    deck = "* op range\n" + "\n".join(held(1.2)) + "\nvp o2p 0 -0.5\nvn o2n 0 9\n.control\n" + \
        "tran 10p 1n\n" + "\n".join(ring.op_range("f") + ["quit"]) + "\n.endc\n.end\n"
    _, values = run(deck, bench_corner, "oprange", expect=["f_oplo", "f_ophi"])
    assert values["f_oplo"] == pytest.approx(-0.5)
    assert values["f_ophi"] == pytest.approx(9.0)
    with pytest.raises(SimulationFailed):
        ring.op_sane(values, ["f"], 1.8)


@pytest.mark.parametrize("lo, hi", [(-0.31, 1.5), (0.5, 2.11), (float("nan"), 1.5)])
def test_op_sane_refuses_outside_the_rails(lo, hi):
    with pytest.raises(SimulationFailed):
        ring.op_sane({"f_oplo": lo, "f_ophi": hi}, ["f"], 1.8)


def test_op_sane_passes_within_the_rails_and_fails_missing():
    ring.op_sane({"f_oplo": -0.29, "f_ophi": 2.09}, ["f"], 1.8)
    with pytest.raises(SimulationFailed):
        ring.op_sane({"f_oplo": 0.5}, ["f"], 1.8)


def test_sat_runs_hold_their_periods():
    # 10 periods after the settle and the first rise fit band 0 at 0.6 GHz and band 63 at 2.3 GHz
    for band, slowest_hz in ((0, 0.6e9), (63, 2.3e9)):
        run_ = ring.SAT_RUNS[band]
        settle, stop = (float(run_[key][:-1]) * 1e-9 for key in ("settle", "stop"))
        need = settle + (1 + run_["periods"]) / slowest_hz
        assert need < stop < 2 * need
    assert set(ring.SAT_RUNS) == set(ring.SAT_BANDS)
