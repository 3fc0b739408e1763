#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow.py            mt_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/mt_ctrl/config.mk"

PLATFORM = "sky130hd"
DESIGN = "mt_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2


class FlowReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(metrics_path, drc_path):
    """Violations left after detailed routing, from the metrics and DRC report."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{metrics_path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{metrics_path}: no count of routing violations")

    # The router's DRC report lists what is left, and is empty when clean.
    drc_path = Path(drc_path)
    if drc_path.exists():
        listed = len(re.findall(r"^\s*violation type:", drc_path.read_text(), re.M))
        count = max(count, listed)
    return count


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)


def corner_slacks(report_path, corners=CORNERS):
    """Worst setup and hold slack of each corner, in ns."""
    try:
        text = Path(report_path).read_text()
    except OSError as error:
        raise FlowReportError(f"{report_path}: {error}")

    paths = text.split("Startpoint:")[1:]
    if not paths:
        raise FlowReportError(f"{report_path}: no timing paths")

    worst = {}
    for path in paths:
        corner = CORNER.findall(path)
        path_type = PATH_TYPE.findall(path)
        slack = SLACK.findall(path)
        if len(corner) != 1 or len(path_type) != 1 or len(slack) != 1:
            raise FlowReportError(f"{report_path}: unparsed path near '{path.strip()[:60]}'")
        value = float(slack[0][0])
        if (value < 0) != (slack[0][1] == "VIOLATED"):
            raise FlowReportError(f"{report_path}: slack {value} marked {slack[0][1]}")
        key = (corner[0], path_type[0])
        worst[key] = min(value, worst.get(key, value))

    slacks = {}
    for corner in corners:
        for path_type in ("max", "min"):
            if (corner, path_type) not in worst:
                raise FlowReportError(f"{report_path}: no {path_type} path at corner {corner}")
        slacks[corner] = min(worst[corner, "max"], worst[corner, "min"])
    return slacks


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

# Each global derate line covers part of these; a line naming none of a
# group covers the whole group.
DERATE_GROUPS = {
    "kind": ("-cell_delay", "-net_delay"),
    "path": ("-data", "-clock"),
    "edge": ("-rise", "-fall"),
    "side": ("-early", "-late"),
}


def derate_pct(sdc_path):
    """Smallest on-chip-variation derate of the written SDC, in percent."""
    try:
        lines = Path(sdc_path).read_text().splitlines()
    except OSError as error:
        raise FlowReportError(f"{sdc_path}: {error}")

    factors = {}
    found = False
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        found = True

        # a derate on named cells or nets is not a global one
        if "[" in line:
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if "-cell_check" in options:
            continue
        if len(values) != 1:
            raise FlowReportError(f"{sdc_path}: unparsed derate '{line}'")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowReportError(f"{sdc_path}: unparsed derate '{line}'")
        if not set(options) <= {flag for group in DERATE_GROUPS.values() for flag in group}:
            raise FlowReportError(f"{sdc_path}: unknown derate option in '{line}'")
        covered = [[flag for flag in group if flag in options] or list(group)
                   for group in DERATE_GROUPS.values()]
        for slot in product(*covered):
            factors[slot] = factor

    if not found:
        raise FlowReportError(f"{sdc_path}: no set_timing_derate")

    percents = []
    for slot in product(*DERATE_GROUPS.values()):
        factor = factors.get(slot, 1.0)
        percents.append((1.0 - factor if "-early" in slot else factor - 1.0) * 100.0)
    return round(min(percents), 6)


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def stage_dirs(work):
    return {name: Path(work) / name / PLATFORM / DESIGN / VARIANT
            for name in ("logs", "reports", "results", "objects")}


def run_flow(work):
    """Run the flow from a clean folder; return the exit code and the times."""
    for folder in stage_dirs(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    Path(work).mkdir(parents=True, exist_ok=True)
    log_path = Path(work) / f"{DESIGN}_flow.log"

    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={Path(work).resolve()}",
               f"NUM_CORES={NUM_CORES}"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        code = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"sar_flow.py: the flow failed with exit code {code}, log in {log_path}",
              file=sys.stderr)
    return code, wall, usage.ru_utime + usage.ru_stime


def summary(work):
    try:
        metrics = json.loads((stage_dirs(work)["logs"] / "6_report.json").read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
        die = metrics["finish__design__die__area"]
    except (OSError, ValueError, KeyError):
        return "no cell count or die area in the final metrics"
    return f"{cells} standard cells, die area {die:.0f} um^2"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def figures(work):
    folders = stage_dirs(work)
    readers = [
        ("route_violations", lambda: route_violations(folders["logs"] / "5_2_route.json",
                                                      folders["reports"] / "5_route_drc.rpt")),
        ("slack_slow_ns", lambda: corner_slacks(folders["reports"] / "6_finish_corners.rpt")["slow"]),
        ("slack_fast_ns", lambda: corner_slacks(folders["reports"] / "6_finish_corners.rpt")["fast"]),
        ("derate_pct", lambda: derate_pct(folders["results"] / "6_final.sdc")),
    ]
    failed = False
    for name, read in readers:
        try:
            value = read()
        except FlowReportError as error:
            print(f"sar_flow.py: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:g}")
    return not failed


def main(argv):
    parser = argparse.ArgumentParser(description="run mt_ctrl through the stock flow")
    parser.add_argument("--work", type=Path,
                        help="flow folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run")
    args = parser.parse_args(argv[1:])

    if args.work is None:
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
        args.work = base / "flow"

    if not args.reports_only:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                sys.exit(f"sar_flow.py: {name} is not set")
        code, wall, cpu = run_flow(args.work)
        if code != 0:
            return 1
        print(f"sar_flow.py: flow wall {wall:.0f} s, CPU {cpu:.0f} s, {summary(args.work)}",
              file=sys.stderr)

    return 0 if figures(args.work) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
