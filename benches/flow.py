"""Logic block flow bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("dq_ctrl", "lane_rx")
CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
LAYOUT_FIGURES = ("antenna_nets", "signal_nets", "unrouted_nets", "cells", "fill_cells", "decap_cells", "tap_cells")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
UNIT = re.compile(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*(fs|ps|ns|us)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")

# Lines that OpenSTA's path reports are made of
PATH_LINES = (
    re.compile(r"^Startpoint: \S.*$"),
    re.compile(r"^Endpoint: \S.*$"),
    re.compile(r"^\s+\(.*\)$"),
    re.compile(r"^Path Group: \S.*$"),
    re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^Corner: \S+$"),
    re.compile(r"^\s*(Fanout\s+)?(Cap\s+)?(Slew\s+)?Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(r"^\s*-?\d+(\.\d+)?(\s+-?\d+(\.\d+)?)*(\s+[\^v])?(\s+\S.*)?$"),
)
HEADER_KEYS = ("block", "stage", "corner", "clocks", "parasitics", "libraries")
UNIT_KEYS = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")


class ReportError(ValueError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def section_slack(lines, kind, where):
    """Worst slack of one section of path reports, in the report's time unit."""
    want = {"setup": "max", "hold": "min"}[kind]
    if not lines or any(line.strip() == "No paths found." for _, line in lines):
        raise ReportError(f"{where}: no {kind} paths")
    slacks, starts = [], 0
    for number, line in lines:
        if not line.strip():
            continue
        found = SLACK.match(line)
        if found:
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise ReportError(f"{where}:{number}: slack {value} marked {found.group(2)}")
            slacks.append(value)
            continue
        if line.startswith("Startpoint: "):
            starts += 1
        if line.startswith("Path Type: ") and line.split()[-1] != want:
            raise ReportError(f"{where}:{number}: a {line.split()[-1]} path in the {kind} section")
        if not any(pattern.match(line) for pattern in PATH_LINES):
            raise ReportError(f"{where}:{number}: unparsed line: {line.strip()}")
    if starts != len(slacks):
        raise ReportError(f"{where}: {starts} paths but {len(slacks)} slacks in the {kind} section")
    return min(slacks)


def parse_timing(text, block, corner, where="timing report"):
    """Worst setup and hold slack in ns from a routed timing report of final_timing.tcl."""
    header = {}
    sections = {}
    current = None
    unit_ns = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"{where}:{number}: section {current} twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append((number, line))
            continue
        if not line.strip():
            continue
        key = line.split()[0]
        if key in HEADER_KEYS:
            header[key] = line[len(key):].strip()
        elif key in UNIT_KEYS:
            if key == "time":
                found = UNIT.match(line)
                if not found:
                    raise ReportError(f"{where}:{number}: unparsed time unit: {line.strip()}")
                unit_ns = float(found.group(1) or 1) * TIME_UNITS_NS[found.group(2)]
        else:
            raise ReportError(f"{where}:{number}: unparsed line: {line.strip()}")

    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise ReportError(f"{where}: header lacks {', '.join(missing)}")
    expected = {"block": block, "stage": "routed", "corner": corner, "clocks": "propagated"}
    for key, value in expected.items():
        if header[key] != value:
            raise ReportError(f"{where}: {key} is {header[key]}, not {value}")
    if unit_ns is None:
        raise ReportError(f"{where}: no time unit")
    if list(sections) != ["setup", "hold", "end"]:
        raise ReportError(f"{where}: sections {list(sections)}, not setup, hold and end")
    if any(line.strip() for _, line in sections["end"]):
        raise ReportError(f"{where}: lines after the end")
    setup = section_slack(sections["setup"], "setup", where) * unit_ns
    hold = section_slack(sections["hold"], "hold", where) * unit_ns
    return setup, hold


def parse_router_drc(report, log, where="router"):
    """Violations that the detailed router left, from its report, checked against its log."""
    markers = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    stray = [line for line in report.splitlines()
             if line.strip() and not line.startswith("violation type:")
             and not re.match(r"^\s+(srcs|bbox|type|layer|comment)\b|^\s+\S+:", line)]
    if stray:
        raise ReportError(f"{where}: unparsed line in the DRC report: {stray[0].strip()}")
    counts = [int(found.group(1)) for found in map(ROUTER_COUNT.search, log.splitlines()) if found]
    if not counts:
        raise ReportError(f"{where}: the route log gives no violation count")
    if counts[-1] != markers:
        raise ReportError(f"{where}: the route log ends on {counts[-1]} violations, its report holds {markers}")
    return markers


def parse_layout(text, where="layout report"):
    """Figures of layout_check.tcl: name = integer, each once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep:
            raise ReportError(f"{where}:{number}: unparsed line: {line.strip()}")
        if name in ("database", "die_um"):
            continue
        if name not in LAYOUT_FIGURES or not re.fullmatch(r"\d+", value.strip()):
            raise ReportError(f"{where}:{number}: unparsed line: {line.strip()}")
        if name in figures:
            raise ReportError(f"{where}:{number}: {name} twice")
        figures[name] = int(value)
    missing = [name for name in LAYOUT_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{where}: lacks {', '.join(missing)}")
    if figures["signal_nets"] == 0 or figures["cells"] == 0:
        raise ReportError(f"{where}: no cells or no signal nets")
    return figures


def figures_of(work, block):
    reports = Path(work) / "reports" / "asap7" / block / "base"
    logs = Path(work) / "logs" / "asap7" / block / "base"
    drc = parse_router_drc(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"),
                           str(reports / "5_route_drc.rpt"))
    layout = parse_layout(read_report(reports / "layout_check.rpt"), str(reports / "layout_check.rpt"))
    slacks = {}
    for corner in CORNERS:
        path = reports / f"final_timing_{corner}.rpt"
        slacks[corner] = parse_timing(read_report(path), block, corner, str(path))
    say(f"{block}: {drc} router DRC markers, {layout['antenna_nets']} antenna nets, "
        f"{layout['unrouted_nets']} unrouted of {layout['signal_nets']} nets")
    say(f"{block}: {layout['cells']} standard cells; left out {layout['fill_cells']} fill, "
        f"{layout['decap_cells']} decap and {layout['tap_cells']} tap cells")
    return {
        "violations": drc + layout["antenna_nets"] + layout["unrouted_nets"],
        "setup_slack_slow_ns": slacks["slow"][0],
        "setup_slack_fast_ns": slacks["fast"][0],
        "hold_slack_slow_ns": slacks["slow"][1],
        "hold_slack_fast_ns": slacks["fast"][1],
        "cells": layout["cells"],
    }


def run_flow(block, work, threads):
    """Run flow/run.sh on the block; CPU seconds of all its processes, or an error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    say(f"{block}: flow/run.sh {block} --work {work} --threads {threads}")
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), block, "--work", str(work),
                           "--threads", str(threads)], cwd=ROOT, stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    say(f"{block}: flow exited {done.returncode} after {time.monotonic() - start:.0f} s wall, {cpu:.0f} CPU-s")
    if done.returncode != 0:
        raise ReportError(f"flow/run.sh {block} exited {done.returncode}")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--threads", type=int, default=4)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the work folder; prints no cpu_s")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) / args.block if os.environ.get("SIGNOFF_DIR") else \
        ROOT / "build" / "flow" / args.block
    try:
        cpu = None if args.reports_only else run_flow(args.block, work, args.threads)
        figures = figures_of(work, args.block)
    except (ReportError, OSError) as error:
        say(f"{args.block}: FAILED: {error}")
        return 1

    for name in ("violations", "cells"):
        print(f"{name} = {figures[name]}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
