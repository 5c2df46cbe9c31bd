"""Full-conversion bench: the whole chain on transistors and the decimator's RTL in one ngspice run.

The circuit is benches/chain.sp's, with its pins, sources and loads: cells/sonde.spice with the sensor
core drawn and extracted and every other block schematic. The decimator (rtl/sonde_digital.sv, through
benches/full_conversion_top.sv) runs in Icarus inside the same ngspice run through d_cosim, fed from
sonde's clk, rstb, spd and bs pins. The run goes on through the decimator's first valid code, the third
conversion after the restart, and the code is checked against the bit-true sinc3 (model/sonde/sinc3.py)
fed with the same run's bitstream, taken at the clock's rising edges after the restart.

A command bench (benches/convert.toml, full_conversion): it includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR. SONDE_FULL_CONVERSION_CLOCKS, if set, stops the run that
many clock periods after the reset pin's release, for a short check of the connections; the default runs
through the first valid code.
"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, HERE)

import chain as chain_bench  # noqa: E402  (benches/chain.py: the kit cells that the parents use)
from sonde import density, sinc3  # noqa: E402

RTL = [
    os.path.join(HERE, "full_conversion_top.sv"),  # first, so that its timescale holds for the RTL too
    os.path.join(ROOT, "rtl", "sonde_digital.sv"),
]
# the decimator's clock gate, simulated as the logic bench does: the flow's map onto the kit's dlclkp
CLOCK_GATE = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "cells_clkgate_hd.v")
CELL_MODELS = [
    os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name)
    for name in ("primitives.v", "sky130_fd_sc_hd.v")
]
CODE_NODES = [f"dcode{bit}" for bit in range(23, -1, -1)]
EVENT_NODES = ["dclk", "drstb", "dspd", "dbs", "dvalid"] + CODE_NODES
ANALOG = ["v(clk)", "v(bs)", "v(rstb)", "v(spd)", "v(e1)", "v(e2)", "v(vref)", "v(xdut.ph2a)"]
TRESET = 40e-6  # the reset pin's release in benches/chain.sp
MARGIN_CLOCKS = 16  # clock periods run past the first valid strobe

DIGITAL = """
* The decimator in Icarus through d_cosim, on sonde's own clk, rstb, spd and bs pins (never the
* asynchronous speed and rst_n pins). Each pin is read at half the supply.
abridge [clk rstb spd bs] [dclk drstb dspd dbs] tobits
.model tobits adc_bridge in_low={half} in_high={half}
adecimator [dclk drstb dspd dbs] [dvalid {codes}] decimator
.model decimator d_cosim simulation="ivlng" sim_args=["{vvp}"]

* run length: {clocks} clock periods after the reset pin's release
.csparam full_tstop = {{treset + {clocks} * period}}
.csparam full_periods = {{treset / period + {clocks}}}

.control
set num_threads=1
* ngspice cuts trtol from its default of 7 to 1 once a deck holds an XSPICE device, which takes the chain
* some 2.7 times the timepoints; the decimator's inputs are read from the analog nodes and drive none, so
* the analog steps are kept as the chain bench takes them.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=9
save {analog}
tran 2n $&full_tstop 0 $&maxstep
let timepoints = length(time)
let timepoints_per_period = timepoints / $&full_periods
print timepoints timepoints_per_period
rusage accept
rusage trantime
wrdata full_conversion.dat {analog}
eprvcd {events} > full_conversion.vcd
.endc
.end
"""


def fail(message):
    print(f"full_conversion: {message}", flush=True)
    sys.exit(1)


def compile_rtl(folder):
    """The wrapper and the decimator into a .vvp in the run's own folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for path in [*RTL, CLOCK_GATE, *CELL_MODELS]:
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    vvp = os.path.join(folder, "full_conversion.vvp")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "full_conversion_top", "-o", vvp,
               "-DOPENROAD_CLKGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=", *RTL, CLOCK_GATE, *CELL_MODELS]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        fail(f"iverilog exited with {result.returncode}")
    return vvp


def deck(folder, header, netlist, vvp, vdd, clocks):
    """benches/chain.sp's circuit, the decimator beside it, and this bench's own run and records."""
    with open(os.path.join(ROOT, "benches", "chain.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    circuit = body.split("\n.control", 1)[0]
    if not re.search(r"^xdut vdd vss clk vref speed rst_n bs e1 e2 spd rstb sonde$", circuit, re.MULTILINE):
        fail("benches/chain.sp no longer instantiates sonde as this bench expects")
    kit = os.path.join(folder, "kit_cells.spice")
    with open(kit, "w") as handle:
        handle.write(chain_bench.kit_cells(netlist))
    digital = DIGITAL.format(half=f"{vdd / 2:.6g}", codes=" ".join(CODE_NODES), vvp=vvp, clocks=clocks,
                             analog=" ".join(ANALOG), events=" ".join(EVENT_NODES))
    text = (f"{title}, with the decimator's RTL through d_cosim\n.include {header}\n.include {netlist}\n"
            f".include {kit}\n{circuit.replace('$ROOT', ROOT)}\n{digital}")
    path = os.path.join(folder, "full_conversion.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read_vcd(path):
    """Each event node's changes as (times in s, values), from ngspice's eprvcd."""
    names, scale = {}, None
    changes = {}
    now = 0.0
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
                if not match:
                    fail(f"unread timescale line in the VCD: {line}")
                unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match.group(2)]
                scale = int(match.group(1)) * unit
            elif line.startswith("$var"):
                fields = line.split()
                names[fields[3]] = fields[4]
                changes[fields[4]] = ([], [])
            elif line.startswith("#"):
                now = int(line[1:]) * scale
            elif line and line[0] in "01xXzZ" and line[1:] in names:
                times, values = changes[names[line[1:]]]
                times.append(now)
                values.append(1 if line[0] == "1" else (0 if line[0] == "0" else -1))
    if scale is None or set(changes) != set(EVENT_NODES):
        fail("the VCD lacks its timescale or an event node")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def value_before(events, instants):
    """An event node's value just before each instant (changes at the very instant not yet taken)."""
    times, values = events
    index = np.searchsorted(times, instants, side="left") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], -1)


def value_at(events, instants):
    """An event node's value once every change at the instant has been taken."""
    times, values = events
    index = np.searchsorted(times, instants, side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], -1)


def rises(events):
    times, values = events
    previous = np.concatenate(([0], values[:-1]))
    return times[(values == 1) & (previous != 1)]


def simulate(folder, vdd, speed):
    """Compile the RTL, write the deck and run it; the CPU seconds that ngspice took."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    whole = sinc3.FIRST_VALID * sinc3.RATIOS[speed]
    clocks = int(os.environ.get("SONDE_FULL_CONVERSION_CLOCKS") or whole + MARGIN_CLOCKS)
    print(f"full_conversion: {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP')} C, "
          f"speed {speed}, {clocks} clock periods after the reset pin's release", flush=True)
    vvp = compile_rtl(folder)
    path = deck(folder, header, netlist, vvp, vdd, clocks)

    # ngspice on one thread, its log written as it goes
    log = os.path.join(folder, "full_conversion.log")
    began = os.times()
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    ended = os.times()
    with open(log) as handle:
        text = handle.read()
    if run.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        fail(f"ngspice failed ({run.returncode}); see {log}")
    return (ended.children_user - began.children_user) + (ended.children_system - began.children_system)


def held_parameter(folder, name):
    """A parameter of the run, from the header that signoff wrote into its folder."""
    with open(os.path.join(folder, "header.spice")) as handle:
        found = re.findall(rf"^\.param {name}=(\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        fail(f"header.spice gives {name} {len(found)} times")
    return float(found[0])


def figures(folder, vdd, speed):
    """The run's figures, from the files that its deck and the RTL wrote in its folder."""
    ratio = sinc3.RATIOS[speed]
    whole = sinc3.FIRST_VALID * ratio
    log = os.path.join(folder, "full_conversion.log")
    with open(log) as handle:
        text = handle.read()
    tran = re.findall(r"^Transient analysis time = (\S+)$", text, re.MULTILINE)
    points = re.findall(r"^timepoints = (\S+)$", text, re.MULTILINE)
    per_period = re.findall(r"^timepoints_per_period = (\S+)$", text, re.MULTILINE)
    if len(tran) != 1 or len(points) != 1 or len(per_period) != 1:
        fail(f"ngspice's log lacks its transient time or timepoints; see {log}")
    # the analog record: the clock's rising edges after rstb's release are the decimator's sampling edges
    data = np.loadtxt(os.path.join(folder, "full_conversion.dat"), skiprows=1)
    wave = {name: data[:, index] for index, name in enumerate(["time", *ANALOG])}
    time = wave["time"]
    threshold = vdd / 2
    releases = density.crossings(time, wave["v(rstb)"], threshold, rising=True)
    if releases.size != 1:
        fail(f"rstb rose {releases.size} times; one release expected")
    release = releases[0]
    edges = density.crossings(time, wave["v(clk)"], threshold, rising=True)
    edges = edges[edges > release]
    bits = (density.sample(time, wave["v(bs)"], edges) > threshold).astype(int)
    if np.any((density.sample(time, wave["v(spd)"], edges) > threshold) != bool(speed)):
        fail("spd is not at the bench's speed over the run")
    # how close bs ever changes to a sampling edge: the reference is only as good as this margin
    turns = np.concatenate([density.crossings(time, wave["v(bs)"], threshold, rising=rising) for rising in (True, False)])
    turns = turns[turns > release]
    nearest = np.min(np.abs(turns[:, None] - edges[None, :]), axis=1) if turns.size and edges.size else np.array([np.inf])

    # the event record: what the RTL was given and what it gave
    events = read_vcd(os.path.join(folder, "full_conversion.vcd"))
    digital_release = rises(events["drstb"])
    if digital_release.size != 1:
        fail(f"the decimator's rstb rose {digital_release.size} times; one release expected")
    digital_edges = rises(events["dclk"])
    digital_edges = digital_edges[digital_edges > digital_release[0]]
    digital_bits = value_before(events["dbs"], digital_edges)
    strobes = rises(events["dvalid"])

    # the RTL's own count of clocks and ones, written by the wrapper every 16 clocks
    with open(os.path.join(folder, "full_conversion_rtl.txt")) as handle:
        monitor = [tuple(int(field) for field in match) for match in
                   re.findall(r"^rtl_monitor (\d+) (\d+) (\d+) (\d+) (\d+)$", handle.read(), re.MULTILINE)]
    monitor_wrong = sum(1 for taken, ones, *_ in monitor if taken > bits.size or ones != int(bits[:taken].sum()))

    results = {
        "clocks_after_restart": edges.size,
        "rtl_clocks_after_restart": digital_edges.size,
        "bits_ones": int(bits.sum()),
        "bits_disagree": int(np.sum(digital_bits[: bits.size] != bits[: digital_bits.size]))
                         + abs(digital_bits.size - bits.size),
        "bs_edge_margin_ns": 1e9 * float(nearest.min()),
        "rtl_monitor_lines": len(monitor),
        "rtl_monitor_wrong": monitor_wrong,
        "rtl_last_ones": monitor[-1][1] if monitor else -1,
        "valid_strobes": strobes.size,
    }

    if edges.size >= whole:
        # the bit-true reference on this run's bitstream: conversion 3 after the restart
        reference = int(sinc3.codes(bits[:whole], ratio)[0])
        if strobes.size:
            strobe = strobes[0]
            code_bits = [value_at(events[name], np.array([strobe]))[0] for name in CODE_NODES]
            known = all(bit in (0, 1) for bit in code_bits)
            code = int("".join(str(bit) for bit in code_bits), 2) if known else -1
            strobe_clock = int(np.sum(digital_edges <= strobe))
        else:
            code, strobe_clock = -1, -1
        # the sinc3 triangle over the same clocks, applied to 8 dVbe and Vref at the preamp's sampling instants
        instants = density.quiet_instants(time, wave["v(xdut.ph2a)"], vdd)
        instants = instants[instants > release][:whole]
        kernel = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio))
        weights = np.zeros(whole)
        weights[whole - kernel.size:] = kernel[::-1]
        dvbe = density.sample(time, wave["v(e2)"] - wave["v(e1)"], instants)
        vref = density.sample(time, wave["v(vref)"], instants)
        expected = density.PREAMP_GAIN * float(np.dot(weights, dvbe)) / float(np.dot(weights, vref))
        results.update({
            "code": code,
            "reference_code": reference,
            "match": int(code == reference),
            "code_minus_reference": code - reference if code >= 0 else -1,
            "valid_clock": strobe_clock,
            "valid_clock_expected": whole,
            "density": code / 2**sinc3.CODE_BITS if code >= 0 else -1,
            "reference_density": reference / 2**sinc3.CODE_BITS,
            "density_expected": expected,
            "density_err_pct": 100 * abs(code / 2**sinc3.CODE_BITS - expected) if code >= 0 else -1,
            "temp_read_c": density.temperature_c(code / 2**sinc3.CODE_BITS, float(np.mean(vref))) if code >= 0 else -1,
        })
    else:
        print(f"full_conversion: {edges.size} clocks after the restart, short of the {whole} of the first valid code: "
              "connections only", flush=True)

    results.update({
        "tran_cpu_s": float(tran[0]),
        "timepoints": float(points[0]),
        "timepoints_per_period": float(per_period[0]),
    })
    return results


def main():
    # `--read FOLDER` reads the figures of a run already made, with no simulation
    if len(sys.argv) == 3 and sys.argv[1] == "--read":
        folder = sys.argv[2]
        vdd, speed = held_parameter(folder, "vdd"), int(round(held_parameter(folder, "speed")))
        cpu = None
    else:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
        cpu = simulate(folder, vdd, speed)
    results = figures(folder, vdd, speed)
    if cpu is not None:
        results["cpu_s"] = cpu
    for name, value in results.items():
        print(f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
