"""Flow bench: the decimator through the kit's stock OpenROAD flow, its corners and its current."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from sonde import decimator_current  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
WORK = os.path.join(ROOT, "build", "flow")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
PLACE = os.path.join("sky130hd", "sonde_digital", "base")
RESULTS = os.path.join(WORK, "results", PLACE)
REPORTS = os.path.join(WORK, "reports", PLACE)
LOGS = os.path.join(WORK, "logs", PLACE)
LIBERTY = {
    "SLOW_LIB": os.path.join(CELLS, "lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "FAST_LIB": os.path.join(CELLS, "lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    "TYPICAL_LIB": os.path.join(CELLS, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
}
VOLTS = 1.8
# speed: (case, clock period in ns)
SPEEDS = {"fast": ("mu0.5294_fast", 1000), "lp": ("mu0.5294_lp", 4000)}
# the flow's own worst slack must agree with the worse corner's within this
AGREEMENT_NS = 0.025


def stop(message):
    print(f"flow bench cannot run: {message}", flush=True)
    sys.exit(1)


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        with open(log) as handle:
            print("".join(handle.readlines()[-20:]))
        stop(f"{command[0]} exited with {result.returncode}; log {log}")


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        stop(f"{path} is missing or empty")
    return path


def main():
    started = time.time()
    for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} not found")
    for path in LIBERTY.values():
        need(path)
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    # synthesis to routing and the final reports, one core
    print("running the flow (synthesis to routing)", flush=True)
    run(
        ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={HERE}/config.mk", f"SONDE_ROOT={ROOT}", f"WORK_HOME={WORK}",
         "NUM_CORES=1", "finish"],
        os.path.join(WORK, "make.log"),
    )
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc", "6_final.gds"):
        need(os.path.join(RESULTS, name))
    with open(need(os.path.join(LOGS, "6_report.json"))) as handle:
        final = json.load(handle)
    with open(need(os.path.join(LOGS, "5_2_route.json"))) as handle:
        routed = json.load(handle)
    with open(need(os.path.join(REPORTS, "synth_stat.txt"))) as handle:
        synthesised = handle.read()

    # router violations, from its metrics and its own DRC report
    violations = routed.get("detailedroute__route__drc_errors")
    if violations is None:
        stop("the router's metrics hold no violation count")
    drc_report = os.path.join(REPORTS, "5_route_drc.rpt")
    if not os.path.isfile(drc_report):
        stop(f"{drc_report} is missing")
    with open(drc_report) as handle:
        listed = sum(1 for line in handle if line.startswith("violation type"))
    if listed != violations:
        stop(f"the router counts {violations} violations, its report lists {listed}")

    # slack at each corner
    corners_report = os.path.join(REPORTS, "corners.rpt")
    environment = dict(os.environ, RESULTS=RESULTS, REPORT=corners_report, **LIBERTY)
    run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "corners.tcl")],
        os.path.join(LOGS, "corners.log"), environment)
    slack = {}
    with open(need(corners_report)) as handle:
        for line in handle:
            corner, check, value = line.split()
            slack[corner, check] = float(value)
    if len(slack) != 4 or any(abs(value) > 1e29 for value in slack.values()):
        stop(f"{corners_report} lacks a corner's slack")
    for check in ("setup", "hold"):
        flow_worst = final.get(f"finish__timing__{check}__ws")
        if flow_worst is None:
            stop(f"the flow's final metrics hold no {check} slack")
        worse = min(slack["slow", check], slack["fast", check])
        if abs(flow_worst - worse) > AGREEMENT_NS:
            stop(f"the flow's worst {check} slack {flow_worst} ns disagrees with the corners' {worse} ns")

    # switching activity from the routed netlist on the modulator's bitstream, then power at typical
    simulation = os.path.join(WORK, "routed_tb.vvp")
    models = [os.path.join(CELLS, "verilog", name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", simulation, *models,
         os.path.join(RESULTS, "6_final.v"), os.path.join(ROOT, "benches", "logic_tb.sv")],
        os.path.join(LOGS, "routed_tb.log"))
    current = {}
    for speed, (case, period) in SPEEDS.items():
        vcd = os.path.join(WORK, f"{speed}.vcd")
        log = os.path.join(LOGS, f"routed_{speed}.log")
        run(["vvp", "-n", simulation, f"+case={os.path.join(ROOT, 'tests', 'cases', case + '.case')}",
             f"+name={case}", f"+vcd={vcd}"], log)
        with open(log) as handle:
            summary = re.search(r"^case \S+: .*codes compared (\d+), failures (\d+)$", handle.read(), re.M)
        if summary is None or int(summary.group(1)) == 0:
            stop(f"the routed netlist's run on {case} did not finish")
        if int(summary.group(2)) != 0:
            stop(f"the routed netlist gives {summary.group(2)} wrong codes on {case}")
        print(f"routed netlist, {case}: {summary.group(1)} codes, all equal to the reference", flush=True)
        report = os.path.join(REPORTS, f"power_{speed}.rpt")
        environment = dict(os.environ, RESULTS=RESULTS, REPORT=report, VCD=vcd, PERIOD_NS=str(period), **LIBERTY)
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "power.tcl")],
            os.path.join(LOGS, f"power_{speed}.log"), environment)
        with open(need(report)) as handle:
            total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", handle.read(), re.M)
        if total is None:
            stop(f"{report} holds no total")
        current[speed] = float(total.group(1)) / VOLTS * 1e6
        os.remove(vcd)

    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", synthesised, re.M)
    print(f"synthesised cells {cells.group(1) if cells else '?'}; placed instances {final.get('finish__design__instance__count__stdcell')} "
          f"with {final.get('finish__design__instance__area__stdcell')} um2 of cells in a core of "
          f"{final.get('finish__design__core__area')} um2")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow bench: {time.time() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slack['slow', 'setup']:.3f}")
    print(f"hold_slack_slow_ns = {slack['slow', 'hold']:.3f}")
    print(f"setup_slack_fast_ns = {slack['fast', 'setup']:.3f}")
    print(f"hold_slack_fast_ns = {slack['fast', 'hold']:.3f}")
    print(f"decimator_ua_fast = {current['fast']:.2f}")
    print(f"decimator_ua_lp = {current['lp']:.2f}")

    # The chain bench adds flow/decimator_current.csv to the supply rows: `make decimator-flow` writes it,
    # and any other run holds it to this report within 10 %.
    if os.environ.get("SONDE_WRITE_CURRENT") == "1":
        decimator_current.write(current)
        print(f"wrote {decimator_current.PATH}")
    try:
        committed = decimator_current.read()
    except (OSError, ValueError) as error:
        stop(f"flow/decimator_current.csv: {error}")
    drift = max(abs(committed[pin] / current[name] - 1) for name, pin in decimator_current.SPEEDS.items())
    print(f"decimator_current_drift_pct = {100 * drift:.2f}")
    if drift > 0.10:
        stop(f"flow/decimator_current.csv is {100 * drift:.1f} % off this report: run make decimator-flow")


if __name__ == "__main__":
    main()
