import math

import pytest

from model.calibration import (GAIN_TARGET, MISS_LIMIT, band_search, kvco_count, pump_law, pump_range,
                               release_timing, rtl_parameter, trim_sar)

STEP_MHZ = 17.0           # band step of the synthetic table
COUNT_PER_HZ = 1024 / 1e9


def table(f0_mhz, step=STEP_MHZ):
    """A monotone synthetic ring: band b runs at f0 + b * step (MHz); counts over 1024 cycles."""
    return lambda band: int(math.floor((f0_mhz + band * step) * 1e6 * COUNT_PER_HZ))


@pytest.mark.parametrize("place", [0.0, 0.2, 0.45, 0.55, 0.8, 0.99])
def test_band_search_finds_the_nearest_band_within_a_step(place):
    # the target 1.0 GHz sits PLACE of a step above band 30
    f0 = 1000 - (30 + place) * STEP_MHZ
    counts = table(f0)
    r = band_search(counts)
    best = min(range(64), key=lambda b: (abs(counts(b) - 1024), b))
    assert not r.cal_fail, r.reason
    assert r.band == best
    assert r.band == (30 if place < 0.5 else 31)
    assert abs(counts(r.band) - 1024) <= STEP_MHZ / 2 + 2
    assert len(r.path) == 7
    assert all(c == counts(b) for b, c in r.path)


def test_band_search_path_is_the_binary_search():
    r = band_search(table(1000 - 30.2 * STEP_MHZ))
    assert [b for b, _ in r.path][:6] == [32, 16, 24, 28, 30, 31]


def test_band_near_the_bottom_and_top():
    assert band_search(table(1000 - 0.3 * STEP_MHZ)).band == 0
    assert band_search(table(1000 - 63 * STEP_MHZ)).band == 63


def test_rail_slow_fails():
    r = band_search(table(1000 - 70 * STEP_MHZ))
    assert r.cal_fail and r.band == 63 and "slow" in r.reason


def test_rail_fast_fails():
    r = band_search(table(1000 + 5 * STEP_MHZ))
    assert r.cal_fail and r.band == 0 and "fast" in r.reason


def test_recount_not_above_the_band_fails():
    # a plant that drifts slow between the search and the count at b + 1
    rising = table(1000 - 30.3 * STEP_MHZ)
    calls = []
    def drifting(b):
        calls.append(b)
        return rising(b) - (40 if len(calls) == 7 else 0)
    r = band_search(drifting)
    assert r.cal_fail and "does not rise" in r.reason


def test_non_monotone_table_misses():
    # a dip: band 32 (the first trial) runs 150 MHz slow, so the search goes up past the target
    line = table(1000 - 31.5 * 30.0, step=30.0)
    r = band_search(lambda b: line(b) - (150 if b == 32 else 0), miss_limit=30 / 2 + 2)
    assert r.cal_fail and "misses" in r.reason


def test_dead_band_bit_misses_against_the_fixed_bound():
    # band bit 2 has no effect: bands 12..15 run as 8..11, and the target sits at band 13.4
    line = table(1000 - 13.4 * STEP_MHZ)
    dead = lambda b: line(b & ~4)
    r = band_search(dead, miss_limit=STEP_MHZ / 2 + 2)
    assert r.cal_fail and "misses" in r.reason
    assert [b for b, _ in r.path][-1] == 16
    # the step between the visited bands 15 and 16 is 5 steps wide, so half of it never fires
    assert abs(dead(r.band) - 1024) <= (dead(16) - dead(15)) / 2
    assert not band_search(line, miss_limit=STEP_MHZ / 2 + 2).cal_fail


def test_miss_limit_is_the_logic_bound():
    assert MISS_LIMIT == 40
    # band 3 of a 100 MHz-step table at 39.5 and at 44 counts above the target
    near = band_search(table(1000 - 3 * 100.0 + 39.5 / 1.024, step=100.0))
    assert near.band == 3 and not near.cal_fail and near.path[-1][1] == 1024 + 39
    far = band_search(table(1000 - 3 * 100.0 + 44 / 1.024, step=100.0))
    assert far.band == 3 and far.cal_fail and "misses" in far.reason


def test_falling_table_fails():
    r = band_search(lambda b: 2000 - 17 * b)       # negative band gain: rails fast at 0
    assert r.cal_fail


def test_wide_residual_fails_against_the_bound():
    r = band_search(table(1000 - 30.5 * 40.0, step=40.0), miss_limit=17 / 2 + 2)
    assert r.cal_fail and "misses" in r.reason
    assert not band_search(table(1000 - 30.5 * 40.0, step=40.0)).cal_fail
    assert band_search(table(1000 - 3.5 * 100.0, step=100.0)).cal_fail


@pytest.mark.parametrize("bad", [None, 3.5, -1, True])
def test_garbled_count_raises(bad):
    with pytest.raises(ValueError):
        band_search(lambda b: bad)


def test_kvco_count_known_slope():
    kvco = 97e6
    count = lambda v, cycles: int(math.floor((1e9 + kvco * (v - 0.9)) / 10 * cycles * 10e-9))
    r = kvco_count(count)
    assert not r.cal_fail
    assert r.kvco_hz_per_v == pytest.approx(kvco, rel=0.005)
    assert r.counts[0] < r.counts[1]


@pytest.mark.parametrize("kvco", [-80e6, 0.0])
def test_kvco_count_negative_or_flat_fails(kvco):
    count = lambda v, cycles: int(math.floor((1e9 + kvco * (v - 0.9)) / 10 * cycles * 10e-9))
    r = kvco_count(count)
    assert r.cal_fail
    assert r.kvco_hz_per_v <= 0


def test_kvco_count_rejects_a_garbled_count():
    with pytest.raises(ValueError):
        kvco_count(lambda v, cycles: float("nan"))


def test_pump_law_of_the_cell():
    assert pump_law(0b0101) == pytest.approx(5e-6)
    assert pump_law(0) == pytest.approx(10e-6 / 3)
    assert pump_law(15) == pytest.approx(10e-6)
    steps = sorted(pump_law(c) for c in range(16))
    assert max(b / a for a, b in zip(steps, steps[1:])) <= 1.1


@pytest.mark.parametrize("kvco, code", [(60e6, 0b1001), (30e6, 15), (80e6, 0b0100), (100e6, 1), (92e6, 2),
                                        (120e6, 0), (200e6, 0)])
def test_pump_range_picks_the_nearest_code(kvco, code):
    # the default target is 3.76 uA x 100 MHz/V: 60 MHz/V wants 6.27 uA (6.47 at code 1001
    # against 5.67 at 0111 and 5.88 at 1000), 80 MHz/V 4.70 uA (4.67 at code 0100), 100 MHz/V
    # 3.76 uA (3.667 at code 1), 92 MHz/V 4.09 uA (4.0 at code 2), 120 MHz/V 3.13 uA (below
    # code 0's 3.33)
    assert GAIN_TARGET == pytest.approx(376)
    assert pump_range(kvco) == code
    g = [abs(math.log(pump_law(c) * kvco / GAIN_TARGET)) for c in range(16)]
    assert g[code] == min(g)
    assert pump_range(kvco / 2, target=GAIN_TARGET / 2) == code


def test_pump_range_tie_goes_to_smaller_current_in_both_orders():
    # codes 0 and 1 give 4 and 6 uA; the target 4.898... uA x 1e8 lies at their geometric mean
    target = math.sqrt(4e-6 * 6e-6) * 1e8
    rising = {0: 4e-6, 1: 6e-6}
    falling = {0: 6e-6, 1: 4e-6}
    assert pump_range(1e8, rising.get, target=target, codes=range(2)) == 0
    assert pump_range(1e8, falling.get, target=target, codes=range(2)) == 1
    assert pump_range(1e8, rising.get, target=target * 1.01, codes=range(2)) == 1


@pytest.mark.parametrize("kvco", [0.0, -1e8, float("nan")])
def test_pump_range_refuses_a_failed_kvco(kvco):
    with pytest.raises(ValueError):
        pump_range(kvco)


@pytest.mark.parametrize("mismatch_pct", [-4.5, 0.3, 7.6, -15.2])
def test_trim_sar_converges_to_the_known_trim(mismatch_pct):
    # UP = DN (1 + (t + mismatch)/100): UP too strong (order = 1) once t + mismatch > 0
    r = trim_sar(lambda t: t + mismatch_pct > 0)
    assert r == math.ceil(-mismatch_pct) - 1 if float(-mismatch_pct).is_integer() else math.floor(-mismatch_pct)
    assert r + mismatch_pct <= 0 < r + 1 + mismatch_pct


def test_trim_sar_majority_of_votes():
    # 40% of cycles say 'too strong' at every trim: never a majority, so every trial is kept
    calls = iter(range(10**6))
    assert trim_sar(lambda t: next(calls) % 5 < 2) == 15
    calls = iter(range(10**6))
    assert trim_sar(lambda t: next(calls) % 5 < 3) == -16


def test_trim_sar_rails():
    assert trim_sar(lambda t: False) == 15
    assert trim_sar(lambda t: True) == -16


# RELEASE
def test_rtl_parameter_reads_a_default(tmp_path):
    (tmp_path / "m.sv").write_text("module m #(\n    parameter int A = 12,   // a\n"
                                   "    parameter int AB = 7  // b\n) ();\nendmodule\n")
    assert rtl_parameter("A", "m", tmp_path) == 12
    assert rtl_parameter("AB", "m", tmp_path) == 7


def test_rtl_parameter_refuses_a_missing_or_repeated_default(tmp_path):
    (tmp_path / "m.sv").write_text("module m #(\n    parameter int B = 2,\n    parameter int B = 3\n) ();\n"
                                   "endmodule\n")
    for name in ("C", "B"):
        with pytest.raises(ValueError):
            rtl_parameter(name, "m", tmp_path)
    with pytest.raises(OSError):
        rtl_parameter("A", "none", tmp_path)


def test_release_timing_of_the_rtl():
    hold, settle = release_timing()
    # six 3.5 us time constants of the preset path, and the pump's 200 ns start
    assert hold * 10e-9 >= 6 * 3.5e-6
    assert settle * 10e-9 >= 200e-9
    assert hold == rtl_parameter("PRESET_HOLD", "citrell_band")
