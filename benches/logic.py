"""Logic bench: the decimator against the model's codes, and its reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, HERE)

import logic_cases  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "sonde_digital.sv")
TOOLS = ("iverilog", "vvp", "verilator")

# The decimator's clock gate is the flow's own map onto the kit's dlclkp, simulated from the kit's model.
CLOCK_GATE = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "cells_clkgate_hd.v")
CELL_MODELS = [
    os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name)
    for name in ("primitives.v", "sky130_fd_sc_hd.v")
]
SIMULATED = ["-DOPENROAD_CLKGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=", RTL, CLOCK_GATE, *CELL_MODELS]
CASE_LINE = re.compile(r"^case (\S+): segments (\d+), clocks (\d+), codes compared (\d+), failures (\d+)$", re.M)
RESET_LINE = re.compile(r"^reset test: samples (\d+), valid codes (\d+), unknown outputs (\d+)$", re.M)


# A check that can't run fails: a missing tool, a missing or garbled case, or a run without its summary.
def stop(message):
    print(f"logic bench cannot run: {message}", flush=True)
    sys.exit(1)


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        stop(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    # check the tools and the cases before anything runs
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        stop(f"{', '.join(missing)} not found")
    for path in [CLOCK_GATE, *CELL_MODELS]:
        if not os.path.isfile(path):
            stop(f"{path} is missing")
    for name in logic_cases.CASES:
        path = logic_cases.case_path(name)
        if not os.path.isfile(path):
            stop(f"case file {path} is missing")
        try:
            logic_cases.read_case(path)
        except ValueError as error:
            stop(str(error))

    # lint and compile
    print("linting the RTL with Verilator", flush=True)
    run(["verilator", "--lint-only", "-Wall", os.path.join(HERE, "logic_lint.vlt"), RTL, CLOCK_GATE, "--top-module", "sonde_digital"])
    bench = os.path.join(work, "logic_tb.vvp")
    reset = os.path.join(work, "logic_reset_tb.vvp")
    run(["iverilog", "-g2012", "-Wno-timescale", "-o", bench, *SIMULATED, os.path.join(HERE, "logic_tb.sv")])
    run(["iverilog", "-g2012", "-Wno-timescale", "-o", reset, *SIMULATED, os.path.join(HERE, "logic_reset_tb.sv")])

    # every case against its reference codes
    failures = 0
    compared = 0
    for name in logic_cases.CASES:
        output = run(["vvp", "-n", bench, f"+case={logic_cases.case_path(name)}", f"+name={name}"])
        summary = CASE_LINE.findall(output)
        if len(summary) != 1 or summary[0][0] != name:
            print(output)
            stop(f"case {name} did not finish")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(line)
        _, segments, clocks, codes, failed = summary[0]
        print(f"case {name}: {segments} segments, {clocks} clocks, {codes} codes compared, {failed} failures", flush=True)
        failures += int(failed)
        compared += int(codes)
    if compared == 0:
        stop("no code was compared")

    # reset test
    output = run(["vvp", "-n", reset])
    summary = RESET_LINE.findall(output)
    if len(summary) != 1:
        print(output)
        stop("the reset test did not finish")
    samples, valids, unknowns = (int(field) for field in summary[0])
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    if valids == 0:
        stop("the reset test saw no valid code, so its outputs were never exercised")
    print(f"reset test: {samples} samples after reset, {valids} valid codes", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench CPU time: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
