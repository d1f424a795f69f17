#!/usr/bin/env python3
"""Run the controller through the stock OpenROAD flow, then time the routed block at its slow and fast corners."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
PRODUCTS = ("1_2_yosys.v", "6_final.odb", "6_final.gds", "6_final.spef", "6_final.v")
SETTINGS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTE_METRICS = {
    "detailedroute__route__drc_errors": "detailed routing violations",
    "detailedroute__antenna__violating__nets": "nets that break the antenna rule",
}


class FlowError(Exception):
    pass


def flow_inputs(makefile=ROOT / "flow/Makefile.inc"):
    """The files that FLOW_INPUTS lists in the flow's makefile."""
    text = Path(makefile).read_text().replace("\\\n", " ")
    for line in text.splitlines():
        name, separator, value = line.partition(":=")
        if separator and name.strip() == "FLOW_INPUTS":
            return [ROOT / word for word in value.split()]
    raise FlowError(f"{makefile} sets no FLOW_INPUTS")


def check_built(results, inputs):
    """The products of an earlier run, each newer than every input of the flow."""
    products = [Path(results) / name for name in PRODUCTS]
    missing = [str(path) for path in products if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise FlowError(f"no routed block to judge ({', '.join(missing)}): run make flow first")
    oldest = min(path.stat().st_mtime for path in products)
    for path in inputs:
        if not path.is_file():
            raise FlowError(f"the flow's input {path} is missing")
        if path.stat().st_mtime > oldest:
            raise FlowError(f"{path} is newer than the routed block: run make flow again")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def orfs(work, arguments, log):
    """One call of the stock flow's Makefile, with every output under work."""
    command = ["make", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *arguments]
    with open(log, "a") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} exited with {result.returncode} (see {log})")


def settings(work, log):
    """The flow's folders and corner libraries, as its Makefile sets them from config.mk."""
    orfs(work, [f"print-{name}" for name in SETTINGS], log)
    found = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            found[name] = value.strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise FlowError(f"the flow's Makefile gave no {', '.join(missing)}")
    return found


def read_route(path):
    """Routing and antenna violations from the detailed router's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    counts = {}
    for key, what in ROUTE_METRICS.items():
        if key not in metrics:
            raise FlowError(f"{path} gives no count of {what} ({key})")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def read_slacks(text, source):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"{source}: worst {side} slack reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{source}: worst {side} slack {value!r} is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"{source}: worst {side} slack is {value}, so no path was timed")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{source}: no worst {side} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst(slacks, check):
    """The smallest slack of one check over every corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(corner[check] for corner in slacks.values())


def timing(corner, liberty, results, reports, log):
    """One openroad session with this corner's Liberty alone, on the routed block and its SPEF."""
    variables = dict(os.environ, SIGSTEP_ROOT=str(ROOT), SIGSTEP_CORNER=corner, SIGSTEP_LIBERTY=liberty,
                     SIGSTEP_RESULTS=results, SIGSTEP_REPORTS=reports)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow/timing.tcl")]
    result = subprocess.run(command, env=variables, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner exited with {result.returncode} (see {log})")
    return read_slacks(result.stdout, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/flow",
                        help="folder of every output (default: build/flow)")
    parser.add_argument("--built", action="store_true",
                        help="judge the block that make flow routed, instead of routing it again")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        work.mkdir(parents=True, exist_ok=True)
        log = work / ("judge.log" if args.built else "flow.log")
        log.write_text("")
        found = settings(work, log)

        results = Path(found["RESULTS_DIR"])
        minutes = None
        if args.built:
            check_built(results, flow_inputs())
        else:
            # a fresh run, so no figure comes from an earlier one
            for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
                shutil.rmtree(found[name], ignore_errors=True)
            start = time.monotonic()
            orfs(work, ["finish"], log)
            minutes = (time.monotonic() - start) / 60
            for name in PRODUCTS:
                if not (results / name).is_file() or (results / name).stat().st_size == 0:
                    raise FlowError(f"the flow wrote no {results / name}")

        route = read_route(Path(found["LOG_DIR"]) / "5_2_route.json")

        slacks = {}
        for corner in CORNERS:
            libraries = found[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise FlowError(f"{corner.upper()}_LIB_FILES names {len(libraries)} files, expected one")
            slacks[corner] = timing(corner, libraries[0], str(results), found["REPORTS_DIR"],
                                    work / f"timing_{corner}.log")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if minutes is not None:
        print(f"flow_minutes = {minutes:.1f}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner][check]:.4f}")
    print(f"drt_violations = {route['detailedroute__route__drc_errors']}")
    print(f"antenna_violations = {route['detailedroute__antenna__violating__nets']}")
    print(f"route_violations = {sum(route.values())}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
