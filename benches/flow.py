#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib import cores  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA_SCRIPT = ROOT / "flow/corner_timing.tcl"
DESIGN = "driqo_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ["slow", "fast"]
STA_FIGURES = ["setup", "hold", "p_delay"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]


class BenchError(Exception):
    pass


def read_metrics(text, keys, source):
    """Named values of an ORFS metrics file, each of which must be a number."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable metrics in {source}: {error}")
    if not isinstance(metrics, dict):
        raise BenchError(f"unreadable metrics in {source}")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{source} has no number under {key}")
        values[key] = value
    return values


def route_violations(metrics_text, drc_text, route_log):
    """DRC markers and antenna violations after detailed routing, each checked against a second record."""
    metrics = read_metrics(metrics_text, ["detailedroute__route__drc_errors",
                                          "detailedroute__antenna__violating__nets"], "the route metrics")
    drc = metrics["detailedroute__route__drc_errors"]
    antenna = metrics["detailedroute__antenna__violating__nets"]
    if drc < 0 or antenna < 0 or drc != int(drc) or antenna != int(antenna):
        raise BenchError(f"route metrics out of range: {drc} DRC errors, {antenna} antenna nets")

    # the router leaves its DRC report empty when it ends clean
    markers = len(re.findall(r"^violation type:", drc_text, re.M))
    if markers != drc:
        raise BenchError(f"the DRC report holds {markers} markers and the metrics count {drc}")

    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", route_log, re.M)
    if not found:
        raise BenchError("the route log has no antenna check")
    if int(found[-1]) != antenna:
        raise BenchError(f"the last antenna check finds {found[-1]} nets and the metrics count {antenna}")
    return int(drc), int(antenna)


def read_sta(text, corner):
    """Worst setup and hold slack and the p delay of one corner's timing run."""
    values = {}
    for name in STA_FIGURES:
        found = re.findall(rf"^sta {corner} {name} (\S+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the {corner} timing run gives {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"the {corner} timing run gives {name} as {found[0]}")
        if value != value or abs(value) > 1e3:
            raise BenchError(f"the {corner} timing run gives {name} as {found[0]}, so no path was timed")
        values[name] = value
    if not re.search(rf"^sta {corner} done$", text, re.M):
        raise BenchError(f"the {corner} timing run did not reach its end")
    return values


def worst_timing(by_corner):
    """Least setup and hold slack and the longest p delay over the corners."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise BenchError(f"no timing at {', '.join(missing)}")
    return {
        "setup": min(by_corner[c]["setup"] for c in CORNERS),
        "hold": min(by_corner[c]["hold"] for c in CORNERS),
        "p_delay": max(by_corner[c]["p_delay"] for c in CORNERS),
    }


def design_size(metrics_text):
    """Standard-cell area and count at the end of the flow, fill and taps left out."""
    keys = ["finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell"]
    metrics = read_metrics(metrics_text, keys, "the finish metrics")
    area, count = (metrics[key] for key in keys)
    if area <= 0 or count <= 0:
        raise BenchError(f"finish metrics out of range: {area} um2, {count} cells")
    return area, int(count)


def flow_make(flow_home, work, *targets, log=None):
    cores = os.environ.get("FLOW_CORES", "1")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
               *targets]
    if log is None:
        return subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)


def liberty_of(flow_home, work, corner):
    name = f"{corner.upper()}_LIB_FILES"
    run = flow_make(flow_home, work, f"print-{name}")
    found = re.findall(rf"^{name}: (.+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1 or len(found[0].split()) != 1:
        raise BenchError(f"the flow gives no single Liberty file for the {corner} corner")
    return Path(found[0].strip())


def log_tail(path, lines=30):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


def run_flow(flow_home, work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    # the flow runs on one core (NUM_CORES), so it holds one token of the run's pool
    with cores.core():
        started = time.monotonic()
        run = flow_make(flow_home, work, "finish", log=log)
        runtime = time.monotonic() - started
    if run.returncode != 0:
        raise BenchError(f"the flow stopped with exit {run.returncode}:\n{log_tail(log)}")
    return runtime


def corner_timing(flow_home, work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    files = {"FLOW_ODB": results / "6_final.odb", "FLOW_SPEF": results / "6_final.spef",
             "FLOW_LIBERTY": liberty_of(flow_home, work, corner), "FLOW_SDC": SDC}
    for path in files.values():
        if not path.is_file():
            raise BenchError(f"missing {path}")
    environment = dict(os.environ, FLOW_CORNER=corner, **{key: str(path) for key, path in files.items()})
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=work,
                             env=environment, stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"the {corner} timing run failed:\n{log_tail(log)}")
    return read_sta(text, corner)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    try:
        runtime = run_flow(flow_home, work)
        for path in (logs / "5_2_route.json", logs / "5_2_route.log", reports / "5_route_drc.rpt",
                     logs / "6_report.json"):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        drc, antenna = route_violations((logs / "5_2_route.json").read_text(),
                                        (reports / "5_route_drc.rpt").read_text(),
                                        (logs / "5_2_route.log").read_text(errors="replace"))
        area, cells = design_size((logs / "6_report.json").read_text())
        by_corner = {corner: corner_timing(flow_home, work, corner) for corner in CORNERS}
        worst = worst_timing(by_corner)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"route_violations = {drc + antenna}")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {by_corner[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {by_corner[corner]['hold']:.4f}")
    print(f"p_delay_ns = {worst['p_delay']:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    print(f"runtime_s = {runtime:.0f}")


if __name__ == "__main__":
    main()
