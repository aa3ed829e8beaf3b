import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb/logic"))

import analysis  # noqa: E402
from plant import REF_PS, Controls, Plant, Ring, RingTable, pack_stimulus  # noqa: E402

TABLE_PATH = ROOT / "tests/cases/ring_tuning_tt.csv"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def controls(band=7, icp=0, trim=0, preset_en=0, psel=1, pd=0, cp_en=1, pfd_en=1, div_rstb=1, n=10):
    word = (band | icp << 6 | (trim & 0x1F) << 10 | preset_en << 15 | psel << 16 | pd << 18 | cp_en << 19
            | pfd_en << 20 | div_rstb << 21 | n << 22)
    return Controls(word)


# RING TABLE
def test_table_reads_the_ring_bench_points():
    table = RingTable.read(TABLE_PATH)
    assert table.bands == 64
    assert table.frequency(7, 0.9) == pytest.approx(999.3085e6)
    assert table.frequency(0, 0.9) == pytest.approx((699.775e6 + 809.4996e6) / 2)
    assert table.frequency(63, 1.5) == pytest.approx(2741.506e6)


@pytest.mark.parametrize("text", ["", "band,vc_v,f_mhz\n", "band,vc_v,f_mhz\n0,0.3,700\n",
                                  "band,vc_v,f_mhz\n0,0.3,700\n0,1.5,x\n",
                                  "band,vc_v,f_mhz\n0,0.3,700\n0,0.3,701\n0,1.5,800\n"])
def test_table_refuses_a_garbled_or_short_file(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        RingTable.read(path, bands=1)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        RingTable.read(tmp_path / "none.csv")


def test_ring_speed_drift_and_dead_bit():
    table = RingTable.read(TABLE_PATH)
    ring = Ring(table, speed=0.5)
    assert ring.frequency(7, 0.9) == pytest.approx(0.5 * 999.3085e6)
    cold, hot = Ring(table, temperature=-40).frequency(7, 0.9), Ring(table, temperature=125).frequency(7, 0.9)
    assert (cold - hot) / Ring(table).frequency(7, 0.9) == pytest.approx(0.007, rel=1e-6)
    assert Ring(table, dead_bits=4).frequency(13, 0.9) == table.frequency(9, 0.9)
    assert Ring(table).frequency(7, 2.0) == table.frequency(7, 1.5)


# PLANT
def run(plant, c, cycles):
    for _ in range(cycles):
        plant.step(c)


@pytest.mark.parametrize("f_hz, n", [(1.0e9, 10), (2.5e9, 10), (0.9e9, 6)])
def test_divider_counts_ring_cycles(f_hz, n):
    ring = Ring(RingTable.synthetic(f_hz, 0.0, 1e6))
    plant = Plant(ring, bias_start_ps=0)
    run(plant, controls(n=n, preset_en=1, cp_en=0, pfd_en=0), 1000)
    start, end = plant.t - 900 * REF_PS, plant.t
    assert plant.count_rises(start, end) == pytest.approx(f_hz / n * 9e-6, abs=1)


def test_divider_held_in_reset_gives_no_edges():
    plant = Plant(Ring(RingTable.synthetic(1e9, 0.0, 1e6)), bias_start_ps=0)
    run(plant, controls(div_rstb=0, preset_en=1), 100)
    assert plant.rises == []


def test_preset_settles_with_its_time_constant():
    plant = Plant(Ring(RingTable.read(TABLE_PATH)), tau=3.5e-6)
    run(plant, controls(preset_en=1, psel=0), 350)
    assert plant.vc == pytest.approx(0.75 + 0.15 * math.exp(-1), abs=1e-4)
    run(plant, controls(preset_en=1, psel=0), 6 * 350 - 350)
    assert abs(plant.vc - 0.75) <= 0.15 * math.exp(-6) * 1.01


@pytest.mark.parametrize("mismatch, order", [(0.043, 1), (-0.043, 0)])
def test_loop_locks_and_order_follows_the_pump_mismatch(mismatch, order):
    plant = Plant(Ring(RingTable.read(TABLE_PATH)), mismatch=mismatch, bias_start_ps=0)
    run(plant, controls(), 30_000)
    assert plant.frequency == pytest.approx(1e9, rel=1e-5)
    seen = []
    for _ in range(2000):
        plant.step(controls())
        seen.append(plant.order)
    assert sum(seen) == (2000 if order else 0)
    assert plant.busy == 0


def test_trim_moves_the_order_and_stuck_order_holds():
    plant = Plant(Ring(RingTable.read(TABLE_PATH)), mismatch=0.043, bias_start_ps=0)
    run(plant, controls(trim=-8), 30_000)
    assert plant.order == 0
    plant.order_stuck = 1
    run(plant, controls(trim=-8), 10)
    assert plant.order == 1


def test_busy_flop_reaches_the_logic_one_cycle_later():
    # DIV at 50 MHz from the first window: UP is still high 2.5 ns after the first reference edge
    plant = Plant(Ring(RingTable.synthetic(0.5e9, 0.0, 1e6)), bias_start_ps=0)
    words = [plant.step(controls(cp_en=0)) for _ in range(2)]
    assert plant.busy == 1
    assert [(word >> 1) & 1 for word in words] == [0, 1]
    words = [plant.step(controls(cp_en=0, pfd_en=0)) for _ in range(2)]
    assert [(word >> 1) & 1 for word in words] == [1, 0]


def test_ring_out_of_range_slips():
    plant = Plant(Ring(RingTable.read(TABLE_PATH), speed=0.8), bias_start_ps=0)
    run(plant, controls(), 20_000)
    assert plant.vc == pytest.approx(1.5)
    assert plant.count_rises(plant.t - 10_000 * REF_PS, plant.t) < 9000


def test_stimulus_word_and_its_limits():
    word = pack_stimulus(1, 0, 1, [(250, 1), (5250, 0)])
    assert word & 0xFF == 0b00010101
    assert (word >> 8) & 0xFFFF == 0b01
    assert (word >> 24) & 0x3FFF == 250 and (word >> 38) & 0x3FFF == 5250
    with pytest.raises(ValueError):
        pack_stimulus(0, 0, 0, [(10, 1)] * 17)
    with pytest.raises(ValueError):
        pack_stimulus(0, 0, 0, [(300, 1), (200, 0)])
    with pytest.raises(ValueError):
        pack_stimulus(0, 0, 0, [(REF_PS, 1)])


# ANALYSIS
class FakePlant:
    def __init__(self, rises):
        self.rises = rises

    def count_rises(self, start, end):
        return sum(1 for r in self.rises if start <= r < end)


def test_window_count_reads_three_cycles_back():
    plant = FakePlant([5000 + 10_000 * k + 300 for k in range(100)])
    rise = lambda e: 5000 + 10_000 * e
    assert analysis.window_count(plant, (10, 20), rise) == 10
    plant.rises.append(rise(16) + 1)
    assert analysis.window_count(plant, (10, 20), rise) == 11
    plant.rises.append(rise(18) + 1)                  # past the window's last counted edge
    assert analysis.window_count(plant, (10, 20), rise) == 11


def test_changes_and_values():
    trace = [(0, controls(band=32)), (5, controls(band=16)), (9, controls(band=16, trim=3)), (12, controls(band=24))]
    assert analysis.changes(trace, "band", 0) == [(0, 32), (5, 16), (12, 24)]
    assert analysis.changes(trace, "band", 6) == [(6, 16), (12, 24)]
    assert analysis.value_at(trace, "band", 11) == 16


def test_trim_against_model_uses_the_order_bits_given():
    # order 1 while trim > -5: the model keeps -8, rejects -4, keeps -6, keeps -5
    trials = [0, -8, -4, -6, -5]
    windows = [(k * 400, k * 400 + 256) for k in range(5)]
    log = []
    for trial in trials:
        log += [1 if trial > -5 else 0] * 256 + [0] * 144
    result, asked = analysis.trim_against_model(log, trials, windows)
    assert asked == trials and result == -5
    flipped = [1 - bit for bit in log]
    result, asked = analysis.trim_against_model(flipped, trials, windows)
    assert result != -5 and asked[1] != -8


def test_held_cycles_counts_from_the_last_preset_change():
    trace = [(0, controls(preset_en=1, psel=1)), (100, controls(preset_en=1, psel=0))]
    held, needed = analysis.held_cycles(trace, (2663, 6759), 3.5e-6)
    assert (held, needed) == (2560, 2100)


def release_trace(gap=32, icp_at=2500, fall=2620, psel_at=60, icp=3):
    """Kvco count ending at PSEL_AT, the centre preset, icp set at ICP_AT, the loop's start at FALL."""
    cycles = sorted({0, psel_at, icp_at, fall, fall + gap})
    trace = []
    for cycle in cycles:
        trace.append((cycle, controls(psel=1 if cycle >= psel_at else 2, preset_en=int(cycle < fall),
                                      cp_en=int(cycle >= fall), pfd_en=int(cycle >= fall + gap),
                                      icp=icp if cycle >= icp_at else 1)))
    return trace


def test_release_reads_the_hold_gap_and_pump_code():
    r = analysis.release(release_trace(), 10)
    assert (r["fall"], r["cp_en"], r["pfd_en"], r["held"], r["psel"]) == (2620, 2620, 2652, 2560, 1)
    assert (r["icp_set"], r["icp_moves"]) == (2500, 0)
    late = analysis.release(release_trace(icp_at=2630), 10)
    assert late["icp_moves"] == 1
    same = analysis.release(release_trace(icp_at=2620), 10)
    assert same["icp_set"] == same["cp_en"]
    with pytest.raises(analysis.TraceError):
        analysis.release(release_trace(), 3000)


def test_release_counts_the_hold_from_the_settled_bias():
    pulse = [(0, controls(preset_en=1, cp_en=0, pfd_en=0)), (5, controls(preset_en=1, cp_en=0, pfd_en=0, pd=1)),
             (21, controls(preset_en=1, cp_en=0, pfd_en=0))]
    start = 21 + analysis.BIAS_SETTLE + 2560
    trace = pulse + [(start, controls(cp_en=1, pfd_en=0)), (start + 32, controls())]
    assert analysis.release(trace, 0)["held"] == 2560
    assert analysis.search_after_pd(trace, 5) == 21 + analysis.BIAS_SETTLE


def test_search_after_release_finds_the_preset_taken_again():
    trace = [(0, controls()), (400, controls(preset_en=1, cp_en=0, pfd_en=0))]
    assert analysis.search_after_release(trace, 100) == 400
    with pytest.raises(analysis.TraceError):
        analysis.search_after_release(trace, 400)


# RUNNER
def test_read_cases_counts_records_and_crashes(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="x"/></testcase>'
                   '<testcase name="c"><error message="boom"/></testcase></testsuite></testsuites>')
    records = tmp_path / "r.jsonl"
    records.write_text('{"case": "a", "checks": 5, "failures": 0, "detail": "ok"}\n'
                       '{"case": "b", "checks": 5, "failures": 3, "detail": "three"}\n')
    cases = logic_bench.read_cases(records, xml)
    assert cases == {"a": (0, "ok"), "b": (3, "three"), "c": (1, "no record: boom")}


def test_read_cases_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(RuntimeError):
        logic_bench.read_cases(tmp_path / "r.jsonl", tmp_path / "none.xml")
    xml = tmp_path / "results.xml"
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(RuntimeError):
        logic_bench.read_cases(tmp_path / "r.jsonl", xml)
    xml.write_text('<testsuites><testsuite><testcase name="a"/></testsuite></testsuites>')
    records = tmp_path / "r.jsonl"
    records.write_text("{not json\n")
    with pytest.raises(RuntimeError):
        logic_bench.read_cases(records, xml)
    xml.write_text("<testsuites><testsuite/></testsuites>")
    records.write_text("")
    with pytest.raises(RuntimeError):
        logic_bench.read_cases(records, xml)


def test_reset_unknowns_line():
    assert logic_bench.reset_unknowns("x\nreset_unknowns = 3\nfailures = 0\n") == 3
    with pytest.raises(RuntimeError):
        logic_bench.reset_unknowns("failures = 0\n")
    with pytest.raises(RuntimeError):
        logic_bench.reset_unknowns("reset_unknowns = 1\nreset_unknowns = 2\n")
