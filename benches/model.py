"""Model bench: the model's block runs at one corner and speed, and its resolution through sinc3.

The chain bench (benches/chain.py) runs the same block runs and judges the model's agreement on its own
whole-chain run."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from sonde import blocks, chain, density, sinc3  # noqa: E402

CONVERSIONS = 32
SEEDS = (1, 2, 3, 4)

PINS = """* supply, reference and speed through their source impedances
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {{vref}}
rreference reference vref 50
vspeed speedsrc 0 {{speed * vdd}}
rspeed speedsrc spd 1k
"""

HELD = """* clocks held in phase {phase} with the restart over
vph1 ph1 0 {ph1}
vph1b ph1b 0 {ph1b}
vph2 ph2 0 {ph2}
vph2b ph2b 0 {ph2b}
vrstb rstb 0 {{{{vdd}}}}
"""

# Each held CMFB node is anchored through the resistance its clocked 50 fF capacitors present, and
# its source is bisected to the clocked charge balance: cmc = vbn + output common mode - vcmref.
BISECT = """  set low{n} = 0
  set high{n} = 2
"""
BISECT_STEP = """    let anchor{n} = ($low{n} + $high{n}) / 2
    alter vanchor{n} dc = anchor{n}
"""
BISECT_JUDGE = """    let error{n} = anchor{n} - v({ota}.vbn) - (v({outp}) + v({outn})) / 2 + v({vcmref})
    if error{n} gt 0
      set high{n} = "$&anchor{n}"
    else
      set low{n} = "$&anchor{n}"
    end
"""
BISECT_FINAL = """  let anchor{n} = ($low{n} + $high{n}) / 2
  alter vanchor{n} dc = anchor{n}
"""
ANCHOR = """vanchor{n} anchor{n} 0 0.6
ranchor{n} anchor{n} {ota}.cmc {{(1u + 3u * (1 - speed)) / 100f}}
"""


def bisection(anchors):
    """Control lines that bisect every anchor at once, 21 steps, then set each to its bracket's middle."""
    lines = "".join(BISECT.format(n=n) for n in range(len(anchors)))
    lines += "  repeat 21\n"
    lines += "".join(BISECT_STEP.format(n=n) for n in range(len(anchors)))
    lines += "    op\n"
    lines += "".join(BISECT_JUDGE.format(n=n, **anchor) for n, anchor in enumerate(anchors))
    lines += "    destroy all\n  end\n"
    lines += "".join(BISECT_FINAL.format(n=n) for n in range(len(anchors)))
    return lines


def held(phase):
    on, off = "{{vdd}}", "0"
    if phase == 1:
        return HELD.format(phase=1, ph1=on, ph1b=off, ph2=off, ph2b=on)
    return HELD.format(phase=2, ph1=off, ph1b=on, ph2=on, ph2b=off)


def capacitor_deck(sizes):
    """One AC run: each capacitor size driven alone; C = |Im i| / (2 pi f)."""
    lines = ["sonde-delta model: the capacitors' values at this corner", ".include {header}", ".include {netlist}"]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"vcap{index} plate{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} plate{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"let c{index} = abs(imag(i(vcap{index}))) / (2 * pi * 1meg)")
        lines.append(f'echo "capacitor {w} {l} $&c{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SENSOR = """sonde-delta model: the sensor at a held operating point, its leg currents and its noise
.include {header}
.include {netlist}
.include {root}/cells/sensor_loop.spice

""" + PINS + "\n" + held(2) + """
* bias, its OTA currents into rough stand-ins for the OTAs' input diodes
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

* the sensor joined as in cells/sensor.spice, an ammeter in each leg, each emitter loaded by C1
xcore vdd vss ibc g1 g2 s1 s2 d1 d2 e1 e2 gref sensor_core
xloop vdd vss s1 s2 g1 g2 gref ib3 spd ph1 ph1b ph2 ph2b sensor_loop
vleg1 d1 e1 0
vleg2 d2 e2 0
{loads}

* .noise needs an input source with an AC value; this one drives only its resistor
vquiet quiet 0 dc 0 ac 1
rquiet quiet 0 1k
""" + ANCHOR + """
.control
set num_threads=1
set wr_singlescale
""" + bisection([{"ota": "xloop.xota", "outp": "g1", "outn": "g2", "vcmref": "gref"}]) + """  op
  let dvbe = v(e2) - v(e1)
  let current1 = i(vleg1)
  let current2 = i(vleg2)
  let vr = v(vref)
  echo "sensor $&dvbe $&current1 $&current2 $&vr"

* noise of the emitters' difference with the sparse solver: KLU breaks .noise
  option sparse
  noise v(e2, e1) vquiet dec 20 1 1g
  setplot noise1
  wrdata sensor_noise.dat onoise_spectrum
  setplot noise2
  let total = onoise_total
  echo "sensor_noise $&total"
.endc
.end
"""

OTA_UNITS = [("xota0", "ib0", "o0"), ("xota1", "ib1", "o1"), ("xota2", "ib2", "o2")]

OTA = """sonde-delta model: each modulator OTA at a held operating point, its gain, input capacitance and noise
.include {header}
.include {netlist}

""" + PINS + "\n" + held(1) + """
* bias, ib3 and ibc into rough stand-ins for the sensor's input diodes
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
rcore vdd ibc 150k
rloop vdd ib3 150k

* The preamp's, int1's and int2's OTA on their own currents, each output to the opposite input through
* 1 Gohm for its operating point, driven differentially through 1 F and loaded by the preamp's load.
{otas}

.control
set num_threads=1
set wr_singlescale
""" + bisection([{"ota": ota, "outp": f"{out}p", "outn": f"{out}n", "vcmref": "vcm"} for ota, _, out in OTA_UNITS]) + """  op
{report_op}
  ac dec 20 1 1g
{report_ac}
  option sparse
  noise v(o0p, o0n) vdrive0 dec 10 1k 10meg
  setplot noise1
  wrdata ota0_noise.dat onoise_spectrum
  destroy all
  noise v(o1p, o1n) vdrive1 dec 10 1k 10meg
  setplot noise1
  wrdata ota1_noise.dat onoise_spectrum
.endc
.end
"""

OTA_UNIT = """{ota} vdd vss {out}ip {out}in {out}p {out}n vcm {ib} spd ph1 ph1b ph2 ph2b rstb ota
r{out}fp {out}n {out}ip 1g
r{out}fn {out}p {out}in 1g
c{out}dp {out}dp {out}ip 1
c{out}dn {out}dn {out}in 1
vdrive{index} {out}dp 0 dc 0 ac 0.5
e{out}dn {out}dn 0 {out}dp 0 -1
c{out}lp {out}p 0 {load}
c{out}ln {out}n 0 {load}
""" + ANCHOR

OTA_REPORT_AC = """  let gain{index} = abs((v({out}p) - v({out}n)) / (v({out}ip) - v({out}in)))
  let into{index} = -i(vdrive{index}) - (v({out}ip) - v({out}n)) / 1g
  let input{index} = abs(imag(into{index} / v({out}ip))) / (2 * pi * frequency)
  meas ac gain_dc{index} find gain{index} at=1
  meas ac gain_100k{index} find gain{index} at=100k
  meas ac unity{index} when gain{index}=1
  meas ac input_c{index} find input{index} at=100k
  echo "ota {index} $&gain_dc{index} $&gain_100k{index} $&unity{index} $&input_c{index}"
  wrdata ota{index}_gain.dat gain{index}
"""

COMPARATOR = """sonde-delta model: the comparator's offset, from a slow ramp up and back down at vcm
.include {header}
.include {netlist}

* supply, reference and clock through their source impedances
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vground vss 0 0
.param period = {period}
.csparam period = {period}
.csparam cycles = {cycles}
vclock clock 0 pulse(0 {{vdd}} {{period / 2}} 1n 1n {{period / 2 - 1n}} {{period}})
rclock clock lat 50

* inputs at 0.8 V, the integrators' common mode, the difference swept from -3 to 3 mV and back
vcommon common 0 0.8
vdiff diff 0 pwl(0 -3m {middle} 3m {tstop} -3m)
einp inpsrc common diff 0 0.5
einn innsrc common diff 0 -0.5
rinp inpsrc inp 1k
rinn innsrc inn 1k
xdut vdd vss inp inn lat q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 1n {tstop}
let cycle = 0
while cycle < cycles - 1
  let decide = (cycle + 0.5) * period
  let at = (cycle + 0.99) * period
  meas tran level find v(diff) at=$&decide
  meas tran bit find v(q) at=$&at
  echo "decision $&level $&bit"
  let cycle = cycle + 1
end
rusage trantime
.endc
.end
"""


def run(folder, name, text):
    """Write a deck, run ngspice on it in folder, keep its log; fail on any error."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    began = os.times()
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    ended = os.times()
    cpu = (ended.children_user - began.children_user) + (ended.children_system - began.children_system)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        sys.exit(f"model: ngspice failed on {name} ({run.returncode}); see {name}.log")
    print(f"model: {name} ran in {cpu:.1f} s of CPU", flush=True)
    return run.stdout, cpu


def read_cells():
    cells = {}
    for cell in ("preamp", "modulator", "ota"):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            cells[cell] = handle.read()
    return cells


def block_parameters(folder, header, netlist, temp_c, vdd, speed):
    """The model's block runs at this corner and speed: its parameters, and figures of each block."""
    period = 1e-6 if speed == 1 else 4e-6
    ratio = sinc3.RATIOS[speed]
    cpu = {}
    # capacitors: every size that the model's groups use, at this corner
    cells = read_cells()
    sizes = blocks.geometries(cells)
    text, cpu["capacitors"] = run(folder, "capacitors", capacitor_deck(sizes).format(header=header, netlist=netlist))
    unit = {(w, l): value for w, l, value in blocks.points(text, "capacitor", 3)}
    if set(unit) != set(sizes):
        sys.exit("model: a capacitor size has no value; see capacitors.log")
    capacitors = blocks.capacitances(cells, unit)

    # sensor: dVbe, leg currents and the emitters' noise, each emitter loaded by one side's C1
    c1_units = [(w, l) for group, w, l in blocks.capacitor_instances(cells["preamp"]) if group == "C1p"]
    loads = "\n".join(f"xload{side}{index} e{side} vss sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"
                      for side in (1, 2) for index, (w, l) in enumerate(c1_units))
    text, cpu["sensor"] = run(folder, "sensor", SENSOR.format(header=header, netlist=netlist, root=ROOT, loads=loads,
                                                              n=0, ota="xloop.xota"))
    dvbe, current1, current2, vref_pin = blocks.one_point(text, "sensor", 4)
    blocks.one_point(text, "sensor_noise", 1)
    frequency, _, sensor_white_density, sensor_excess = blocks.white_and_flicker(os.path.join(folder, "sensor_noise.dat"), 100e3)
    sensor_total = float(np.trapezoid(blocks.spectrum(os.path.join(folder, "sensor_noise.dat"))[1] ** 2, frequency))
    sensor_flicker_total = float(np.trapezoid(sensor_excess, frequency))
    if not (current1 > 0 and current2 > 0):
        sys.exit(f"model: sensor legs carry {current1:.3g} and {current2:.3g} A")

    # OTAs: each loaded by C2 in series with C1 and by int1's Cs1 and its wire
    load = capacitors["Cs1"] + 20e-15 + capacitors["C2"] * capacitors["C1"] / (capacitors["C1"] + capacitors["C2"])
    otas = "\n".join(OTA_UNIT.format(ota=ota, ib=ib, out=out, index=index, n=index, load=f"{load:.4g}")
                     for index, (ota, ib, out) in enumerate(OTA_UNITS))
    report_op = "".join(f'  echo "ota_op {index} $&anchor{index}"\n' for index in range(len(OTA_UNITS)))
    report_ac = "".join(OTA_REPORT_AC.format(index=index, out=out) for index, (_, _, out) in enumerate(OTA_UNITS))
    text, cpu["ota"] = run(folder, "ota", OTA.format(header=header, netlist=netlist, otas=otas,
                                                     report_op=report_op, report_ac=report_ac))
    rows = {int(row[0]): row[1:] for row in blocks.points(text, "ota", 5)}
    if sorted(rows) != [0, 1, 2]:
        sys.exit("model: an OTA's figures are missing; see ota.log")
    noise = {}
    for index in (0, 1):
        noise[index] = blocks.input_noise(os.path.join(folder, f"ota{index}_noise.dat"), os.path.join(folder, f"ota{index}_gain.dat"))

    # comparator: offset from a ramp, clocked at 1 MHz at both speeds since it has no speed pin
    cycles = 200
    text, cpu["comparator"] = run(folder, "comparator", COMPARATOR.format(
        header=header, netlist=netlist, cycles=cycles, period=1e-6, middle=cycles * 0.5e-6, tstop=cycles * 1e-6))
    decisions = np.array(blocks.points(text, "decision", 2))
    offset, band = blocks.comparator_offset(decisions[:, 0], (decisions[:, 1] > vdd / 2).astype(int))

    wire = 10e-15  # the preamp's x-node wire load (cells/preamp.spice)
    parameters = chain.Parameters(
        temp_c=temp_c,
        vref=vref_pin,
        period=period,
        ratio=ratio,
        dvbe=dvbe,
        current_ratio=current2 / current1,
        sensor_white=sensor_total - sensor_flicker_total,
        sensor_flicker_density=(frequency, sensor_excess),
        capacitors=capacitors,
        preamp_gain_dc=rows[0][0],
        preamp_unity_hz=rows[0][2],
        preamp_load_c=load,
        preamp_input_c=rows[0][3] + wire,
        preamp_noise=noise[0],
        int1_gain_dc=rows[1][0],
        int1_unity_hz=rows[1][2],
        int1_noise=noise[1],
        int2_gain_dc=rows[2][0],
        comparator_offset=offset,
    )

    # model figures
    figures = {}
    for name, value in capacitors.items():
        figures[f"cap_{name}_ff"] = 1e15 * value
    figures["dvbe_mv"] = 1e3 * dvbe
    figures["current_ratio"] = current2 / current1
    for name, value in chain.dvbe_terms(parameters).items():
        figures[f"dvbe_{name}_mv"] = 1e3 * value
    figures["preamp_ota_gain_db"] = 20 * np.log10(rows[0][0])
    figures["int1_ota_gain_db"] = 20 * np.log10(rows[1][0])
    figures["int2_ota_gain_db"] = 20 * np.log10(rows[2][0])
    figures["preamp_unity_mhz"] = 1e-6 * rows[0][2]
    figures["preamp_input_ff"] = 1e15 * parameters.preamp_input_c
    figures["preamp_gain"] = chain.preamp_gain(parameters)
    figures["preamp_gain_err_pct"] = 100 * (chain.preamp_gain(parameters) * capacitors["C2"] / (2 * capacitors["C1"]) - 1)
    figures["preamp_settle_err_pct"] = 100 * chain.preamp_settling_error(parameters)
    figures["comparator_offset_uv"] = 1e6 * offset
    figures["comparator_band_uv"] = 1e6 * band
    for name, value in chain.noise_terms(parameters).items():
        figures[f"noise_{name}_uv"] = 1e6 * np.sqrt(value)
    figures["noise_total_uv"] = 1e6 * chain.noise_rms(parameters)
    figures["sensor_white_nv_rthz"] = 1e9 * np.sqrt(sensor_white_density)
    for name, value in cpu.items():
        figures[f"cpu_{name}_s"] = value
    return parameters, figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
    print(f"model: {corner}, {temp_c} C, speed {speed}", flush=True)
    parameters, figures = block_parameters(folder, header, netlist, temp_c, vdd, speed)
    print("model: every noise_ figure and the resolution are estimates from .noise", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # resolution over full conversions through the bit-true sinc3 (noise from .noise: an estimate)
    resolution, white, flicker = chain.resolution_k(parameters, CONVERSIONS, SEEDS)
    print(f"conversions = {CONVERSIONS * len(SEEDS)}")
    print(f"conversion_ms = {1e3 * parameters.ratio * parameters.period:.6g}")
    print(f"resolution_white_mk = {1e3 * white:.6g}")
    print(f"resolution_flicker_mk = {1e3 * flicker:.6g}")
    print(f"resolution_mk = {1e3 * resolution:.6g}", flush=True)


def agreement(parameters, transistors):
    """The model's density over the chain's window from a restart, noise-free as the transient is, and
    its distance from the transistors' density in % of full scale."""
    bits = chain.bitstream(parameters, density.SETTLE_CYCLES + density.WINDOW_CYCLES)
    modelled = density.weighted(bits)
    return modelled, 100 * abs(modelled - transistors)


if __name__ == "__main__":
    main()
