#!/usr/bin/env python3

import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# benches/model.py would hide the model package, so the bench folder leaves the path
sys.path[:] = [str(ROOT / "tests/logic"), str(ROOT)] + [
    p for p in sys.path if p and Path(p).resolve() != ROOT / "benches"]

from model.params import Params  # noqa: E402

SOURCES = ["rtl/mash.sv", "rtl/regs.sv", "rtl/fdiv_counter.sv", "rtl/cal.sv", "rtl/lockdet.sv",
           "rtl/seq.sv", "rtl/driqo_logic.sv"]
ANALOG = ROOT / "tests/cases/logic_analog.toml"
CASES = ["cold_start_channels", "calibration_fails", "word_change_across_band", "word_loaded_in_standby",
         "standby_and_wake", "ioff_codes", "band_overlap", "bad_writes"]


class BenchError(Exception):
    pass


def read_reset_log(text):
    """Unknown outputs counted by the reset test, and the lines naming them."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1 or "$finish called" not in text:
        raise BenchError("the reset test did not run to its end")
    named = [line for line in text.splitlines() if line.startswith("unknown output ")]
    count = int(found[0])
    if count != len(named):
        raise BenchError(f"the reset test counts {count} unknown outputs and names {len(named)}")
    return count, named


def summarise(entries, selected, report):
    """Figures, checks and misses of the case records, after checking that every case ran to its end."""
    for entry in entries:
        if not {"case", "check"} <= entry.keys():
            raise BenchError(f"unreadable case record {entry}")
    started = {e["case"] for e in entries if e["check"] == "started"}
    completed = {e["case"] for e in entries if e["check"] == "completed"}
    figures = [e for e in entries if e["check"] == "figure"]
    checks = [e for e in entries if e["check"] not in ("started", "completed", "figure")]
    try:
        tests = ElementTree.fromstring(report).iter("testcase") if report else []
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable test report: {error}")
    ran, stopped = [], []
    for test in tests:
        ran.append(test.get("name"))
        if any(test.find(tag) is not None for tag in ("failure", "error", "skipped")):
            stopped.append(test.get("name"))
    missing = sorted(set(selected) - set(ran))
    if stopped or missing or started - completed or not checks:
        raise BenchError(f"the run did not complete: tests that stopped {stopped}, tests not run {missing}, "
                         f"cases without an end {sorted(started - completed)}")
    misses = [e for e in checks if not e["passed"]]
    return figures, checks, misses, completed


def reset_test(work):
    image = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image)]
                           + [str(ROOT / s) for s in SOURCES] + [str(ROOT / "tests/logic/reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the reset test did not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test stopped:\n{run.stdout}{run.stderr}")
    return read_reset_log(run.stdout + run.stderr)


def cases(work, selected):
    from cocotb_tools.runner import get_runner

    # the RTL must release the MMD with the latency the model uses
    latency = Params.load(ANALOG).release_latency
    results = work / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    (work / "results.xml").unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in SOURCES], hdl_toplevel="driqo_logic", build_dir=work / "sim",
                 parameters={"RELEASE_LATENCY": latency}, timescale=("1ps", "1ps"), build_args=["-Wall"],
                 always=True, log_file=work / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    environment = {"LOGIC_ROOT": str(ROOT), "LOGIC_RESULTS": str(results)}
    runner.test(test_module="logic_cases", hdl_toplevel="driqo_logic", build_dir=work / "sim",
                test_dir=work, testcase=selected, seed=1, extra_env=environment,
                results_xml=str(work / "results.xml"), log_file=work / "cases.log")
    if not results.exists():
        raise BenchError(f"no case wrote a result, see {work / 'cases.log'}")
    entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    report = (work / "results.xml").read_text() if (work / "results.xml").exists() else ""
    return summarise(entries, selected, report)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    selected = os.environ["LOGIC_CASES"].split(",") if os.environ.get("LOGIC_CASES") else CASES
    started = time.process_time()

    try:
        unknown, named = reset_test(work)
        figures, checks, misses, completed = cases(work, selected)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    for line in named:
        print(f"logic bench: {line}", file=sys.stderr)
    for entry in misses:
        print(f"logic bench: miss {entry['case']}: {entry['check']} ({entry['detail']})", file=sys.stderr)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system

    for entry in figures:
        print(f"{entry['name']} = {entry['value']:.4g}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(misses)}")
    print(f"checks = {len(checks)}")
    print(f"cases = {len(completed)}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
