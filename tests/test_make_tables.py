import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_tables", ROOT / "doc/make_tables.py")
mt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mt)
CASE = ROOT / "tests/cases/values_small.csv"


def sheet(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("head\n<!-- ROWS_BEGIN -->\nold\n<!-- ROWS_END -->\ntail\n")
    return path


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def test_rows_with_known_values(tmp_path):
    path = sheet(tmp_path)
    mt.main(["x", str(CASE), "run A", str(path)])
    text = path.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "\nold\n" not in text
    assert "of run A" in text
    assert "| 1976 | 1509 | 2580 | met |" in line_of(text, "range_high")
    bw = line_of(text, "bandwidth")
    assert "210 to 390 kHz" in bw and "| 300 | 395 | 205 | not met |" in bw
    assert "not in this run" in line_of(text, "lock_phase")


def test_worst_sample_in_both_orders(tmp_path):
    for order in (1, -1):
        lines = CASE.read_text().splitlines()
        case = tmp_path / f"v{order}.csv"
        case.write_text("\n".join([lines[0]] + lines[1:][::order]) + "\n")
        path = sheet(tmp_path)
        mt.main(["x", str(case), "run B", str(path)])
        # 54.0 is 1 % outside 47..53, 49.0 is 2 % inside: the sample with less margin is shown
        assert "| 54 |" in line_of(path.read_text(), "duty_cycle")


def test_margin_sign():
    assert mt.margin({"max": 40}, 8.9) == pytest.approx(31.1)
    assert mt.margin({"min": 210, "max": 390}, 395) == pytest.approx(-5)
    assert mt.margin({"min": 210, "max": 390}, 205) == pytest.approx(-5)


@pytest.mark.parametrize("body", [
    "row,where,value,unit\npower,tt,1,mW\n",
    "row,where,value,unit,netlist\npower,tt,abc,mW,configured\n",
    "row,where,value,unit,netlist\npower,tt,nan,mW,configured\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nnosuchrow,tt,1,mW,configured\n",
])
def test_garbled_input_fails(tmp_path, body):
    case = tmp_path / "bad.csv"
    case.write_text(body)
    with pytest.raises(ValueError):
        mt.main(["x", str(case), "run C", str(sheet(tmp_path))])


def test_missing_file_or_markers_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        mt.main(["x", str(tmp_path / "none.csv"), "run D", str(sheet(tmp_path))])
    bare = tmp_path / "bare.md"
    bare.write_text("no markers\n")
    with pytest.raises(SystemExit):
        mt.main(["x", str(CASE), "run E", str(bare)])


def test_mismatch_samples_count_at_their_corner(tmp_path):
    for order in (1, -1):
        rows = ["ref_spur_mismatch,tt sample 1,-161.4,dBc,schematic",
                "ref_spur_mismatch,tt sample 2,-30.0,dBc,schematic",
                "ref_spur_mismatch,tt sample 3,-163.7,dBc,schematic"][::order]
        case = tmp_path / f"s{order}.csv"
        case.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
        path = sheet(tmp_path)
        mt.main(["x", str(case), "run C", str(path)])
        line = line_of(path.read_text(), "ref_spur_mismatch")
        assert "| -30 |  |  | not met |" in line
