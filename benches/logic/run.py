#!/usr/bin/env python3
import argparse
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = ["registers.sv", "divider_count.sv", "lock_detector.sv", "sequencer.sv", "nasrel_logic.sv"]


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="cocotb testbench of the logic against the loop model")
    parser.add_argument("--parameters", default=os.environ.get("NASREL_MODEL_PARAMETERS",
                                                               str(ROOT / "tests" / "cases" / "model_tt.json")))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--tests", default=None, help="comma-separated test names, all when omitted")
    arguments = parser.parse_args()

    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        fail(f"model parameters {parameters} not found")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("Icarus Verilog not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed in this Python")

    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "build"
    build.mkdir(parents=True, exist_ok=True)
    figures = build / "figures.json"
    results = build / "results.xml"
    for stale in (figures, results):
        stale.unlink(missing_ok=True)

    # BUILD AND RUN
    began = time.time()
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(HERE), str(ROOT)]
    runner = get_runner("icarus")
    sources = [Path(arguments.rtl) / name for name in SOURCES]
    try:
        runner.build(sources=sources, hdl_toplevel="nasrel_logic", build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=build / "build.log")
        runner.test(test_module="test_logic", hdl_toplevel="nasrel_logic", build_dir=build, results_xml=str(results),
                    testcase=arguments.tests, log_file=build / "test.log",
                    extra_env={"NASREL_MODEL_PARAMETERS": str(parameters),
                               "LOGIC_FIGURES": str(figures)})
    except (SystemExit, Exception) as error:
        fail(f"simulation did not complete ({error!r}), see {build}")

    # RESULTS
    if not results.is_file():
        fail(f"no results from the simulation, see {build / 'test.log'}")
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), failed))
    if not cases:
        fail("the simulation ran no cases")
    values = json.loads(figures.read_text()) if figures.is_file() else {}

    for name, failed in cases:
        print(f"{'FAIL' if failed else 'pass'}  {name}")
    print(f"failures = {sum(failed for _, failed in cases)}")
    print(f"cases = {len(cases)}")
    if "unknown_outputs" in values:
        print(f"unknown_outputs = {values.pop('unknown_outputs')}")
    elif arguments.tests is None:
        fail("the reset case recorded no count of unknown outputs")
    for name, value in sorted(values.items()):
        print(f"{name} = {value}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    print(f"run time {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
