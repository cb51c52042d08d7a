#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DESIGN = "nasrel_logic"
CORNERS = ("slow", "fast")
UNCONSTRAINED_PS = 1e6


class FlowError(Exception):
    pass


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(flow_home, work, threads, *targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"NASREL_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", *targets]
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-routing metrics in {metrics}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{metrics} holds no count of routing violations")
    return value


def corner_slacks(report):
    if not report.is_file():
        raise FlowError(f"no corner report {report}")
    slacks = {}
    for line in report.read_text().splitlines():
        found = re.fullmatch(r"(corner (\w+)|all) setup (\S+) hold (\S+)", line.strip())
        if found is None:
            raise FlowError(f"unreadable line in {report}: {line!r}")
        name = found.group(2) or "all"
        try:
            setup, hold = float(found.group(3)), float(found.group(4))
        except ValueError:
            raise FlowError(f"unreadable slack in {report}: {line!r}")
        # OpenSTA reports an unconstrained corner as a slack of 1e30
        if not (abs(setup) < UNCONSTRAINED_PS and abs(hold) < UNCONSTRAINED_PS):
            raise FlowError(f"no constrained path in {report}: {line!r}")
        if name in slacks:
            raise FlowError(f"{report} has two lines for {name}")
        slacks[name] = (setup, hold)
    for corner in (*CORNERS, "all"):
        if corner not in slacks:
            raise FlowError(f"{report} has no line for {corner}")
    return slacks


def finish_metrics(logs):
    metrics = logs / "6_report.json"
    if not metrics.is_file():
        raise FlowError(f"no final metrics in {metrics}")
    values = json.loads(metrics.read_text())
    keys = ("finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__instance__count__stdcell",
            "finish__design__instance__area__stdcell", "finish__design__instance__utilization")
    missing = [key for key in keys if not isinstance(values.get(key), (int, float))]
    if missing:
        raise FlowError(f"{metrics} lacks {', '.join(missing)}")
    return values


def figures(logs, reports):
    violations = route_violations(logs)
    slacks = corner_slacks(reports / "7_corners.rpt")
    final = finish_metrics(logs)

    # The corner report must agree with the flow's own worst slack over both corners.
    for index, kind in enumerate(("setup", "hold")):
        flow_value = final[f"finish__timing__{kind}__ws"]
        if abs(slacks["all"][index] - flow_value) > 0.5:
            raise FlowError(f"worst {kind} slack {slacks['all'][index]} ps of the corner report differs from "
                            f"the flow's {flow_value} ps")
        if abs(min(slacks[corner][index] for corner in CORNERS) - slacks["all"][index]) > 0.5:
            raise FlowError(f"the worst {kind} slack over both corners is not the smaller of the two")

    values = {"route_violations": violations}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ps"] = round(slacks[corner][0], 1)
        values[f"hold_slack_{corner}_ps"] = round(slacks[corner][1], 1)
    values["cells"] = final["finish__design__instance__count__stdcell"]
    values["cell_area_um2"] = round(final["finish__design__instance__area__stdcell"], 1)
    values["utilisation_pct"] = round(100 * final["finish__design__instance__utilization"], 1)
    return values


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow for ASAP7")
    parser.add_argument("--threads", type=int, default=2)
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not name the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    began = time.time()

    # FLOW
    if make(flow_home, work, arguments.threads, log=work / "flow.log") != 0:
        fail(f"the flow stopped, see {work / 'flow.log'}")
    if make(flow_home, work, arguments.threads, "run", f"RUN_SCRIPT={HERE / 'corners.tcl'}",
            "RUN_LOG_NAME_STEM=7_corners", log=work / "corners.log") != 0:
        fail(f"the corner report stopped, see {work / 'corners.log'}")

    # FIGURES
    try:
        values = figures(logs, reports)
    except FlowError as error:
        fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    print(f"run time {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
