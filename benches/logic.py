"""The logic's self-checking bench as the signoff bench `logic`: the cocotb cases of
tb/logic/test_citrell_logic.py on Icarus around rtl/citrell_logic.sv and a plant in Python, then
the Icarus reset bench tb/citrell_logic_reset_tb.sv. Works in $SIGNOFF_DIR (else build/logic).

Prints:
  failures        failed checks over all cases; a case that crashed or left no record counts one
  reset_unknowns  the reset bench's count of unknown outputs
  cases, bench_cpu_s, and a line `case NAME: pass|FAIL (detail)` for each case; a cold start's
                  detail gives the time from reset to spread on, the centre preset's hold and the
                  cycles from cp_en to pfd_en and from pfd_en to locked
Exits non-zero when either bench cannot build or run, or prints no figures.
"""
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["citrell_mash.sv", "citrell_band.sv", "citrell_lockdet.sv", "citrell_trim.sv", "citrell_regs.sv",
       "citrell_ssc.sv", "citrell_seq.sv", "citrell_logic.sv"]
HARNESS = "tb/logic/citrell_logic_harness.sv"
RESET_TB = "tb/citrell_logic_reset_tb.sv"


def read_cases(records_path, results_xml):
    """Case name -> (failed checks, detail) from the bench's records and cocotb's results file.
    A test that cocotb reports failed without a record of failed checks counts one failure."""
    if not results_xml.is_file():
        raise RuntimeError(f"{results_xml}: missing; cocotb did not run")
    records = {}
    if records_path.is_file():
        for number, line in enumerate(records_path.read_text().splitlines(), start=1):
            try:
                record = json.loads(line)
                records[record["case"]] = (int(record["failures"]), str(record["detail"]))
            except (ValueError, KeyError, TypeError) as error:
                raise RuntimeError(f"{records_path}:{number}: unreadable record {line!r}") from error
    cases = {}
    try:
        tree = ElementTree.parse(results_xml)
    except ElementTree.ParseError as error:
        raise RuntimeError(f"{results_xml}: {error}") from error
    for test in tree.iter("testcase"):
        name = test.get("name")
        broken = test.find("failure") is not None or test.find("error") is not None
        failures, detail = records.get(name, (None, ""))
        if failures is None:
            message = next((e.get("message", "") for e in list(test) if e.tag in ("failure", "error")), "")
            cases[name] = (1, f"no record: {message[:160] or 'crashed'}")
        elif broken and failures == 0:
            cases[name] = (1, f"test failed after its checks: {detail}")
        else:
            cases[name] = (failures, detail)
    if not cases:
        raise RuntimeError(f"{results_xml}: no test cases")
    return cases


def reset_unknowns(log_text):
    found = re.findall(r"^reset_unknowns = (\d+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"reset bench: {len(found)} 'reset_unknowns = N' lines")
    return int(found[0])


def run_cocotb(out):
    from cocotb_tools.runner import get_runner
    records = out / "results.jsonl"
    records.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL] + [ROOT / HARNESS], includes=[ROOT / "rtl"],
                 hdl_toplevel="citrell_logic_harness", build_dir=out / "sim", timescale=("1ns", "1ps"),
                 always=True, log_file=out / "build.log")
    results_xml = out / "results.xml"
    results_xml.unlink(missing_ok=True)
    runner.test(test_module="test_citrell_logic", hdl_toplevel="citrell_logic_harness",
                build_dir=out / "sim", test_dir=ROOT / "tb/logic", results_xml=str(results_xml),
                extra_env={"LOGIC_RESULTS": str(records), "CITRELL_ROOT": str(ROOT),
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "tb/logic"), str(ROOT)])},
                log_file=out / "cocotb.log", seed=1,
                testcase=os.environ.get("LOGIC_CASES", "").split() or None)
    return read_cases(records, results_xml)


def run_reset(out):
    tb = ROOT / RESET_TB
    if not tb.is_file():
        raise RuntimeError(f"{RESET_TB} is missing")
    vvp = out / "citrell_logic_reset_tb.vvp"
    top = "citrell_logic_reset_tb"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(vvp), "-s", top]
                   + [str(ROOT / "rtl" / name) for name in RTL] + [str(tb)]
                   + [str(p) for p in sorted((ROOT / "tb").glob("citrell_logic_plant.sv"))], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (out / "reset.log").write_text(run.stdout + run.stderr)
    return reset_unknowns(run.stdout)


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)
    try:
        cases = run_cocotb(out)
        unknowns = run_reset(out)
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, (failures, detail) in cases.items():
        print(f"case {name}: {'pass' if failures == 0 else 'FAIL'} ({detail})")
    print(f"cases = {len(cases)}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {sum(f for f, _ in cases.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
