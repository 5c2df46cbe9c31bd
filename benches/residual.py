"""Residual bench: the core's 8 dVbe / Vref from -40 to 125 C, after a two-point trim at 0 and 100 C.

The sensor runs in its loop with its bias and clocks, one transient a temperature in one ngspice run.
dVbe is averaged over ten clock periods once the loop has settled.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from sonde.trim import residual  # noqa: E402

# both ends, both trim points and the middle, where a trimmed reading's bow is largest
TEMPERATURES = [-40, -20, 0, 25, 50, 75, 100, 125]

DECK = """sonde-delta core residual over temperature
.include {header}
.include {netlist}
{sensor}
.param period = {{1u + 3u * (1 - speed)}}
.csparam tstop = {{150u + 10 * period}}
.csparam tavg = {{150u}}

* supply, reference and pins through their source impedances
vsupply supply 0 pwl(0 0 10u {{vdd}})
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {{vref}}
rreference reference vref 50
vclock clock 0 pulse(0 {{vdd}} {{period / 2}} 1n 1n {{period / 2 - 1n}} {{period}})
rclock clock clk 50
* timestep guide, as in the chain bench: a breakpoint 1 ns before each clock edge
vguide guide 0 pulse(0 1 {{period / 2 - 1n}} 1n 1n {{period / 2 - 1n}} {{period}})
rguide guide 0 1k
vspeed speedsrc 0 pwl(0 0 10u {{speed * vdd}})
rspeed speedsrc speed 1k
vreset resetsrc 0 pwl(0 0 100u 0 100.001u {{vdd}})
rreset resetsrc rst_n 1k

* clocks, bias and the sensor, its emitters loaded by the preamplifier's input switches
xclkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd clkgen
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
xsensor vdd vss ibc ib3 ph1 ph1b ph2 ph2b rstb e1 e2 sensor
ce1 e1 vss 50f
ce2 e2 vss 50f
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

.control
set num_threads=1
foreach t {temperatures}
  option temp=$t
  tran 5n $&tstop $&tavg
  let dv = v(e2) - v(e1)
  meas tran dvbe avg dv from=$&tavg to=$&tstop
  meas tran vr avg v(vref) from=$&tavg to=$&tstop
  echo "point $t $&dvbe $&vr"
  destroy all
end
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(ROOT, "cells", "sensor.spice")) as handle:
        sensor = handle.read()
    deck = os.path.join(folder, "residual.sp")
    with open(deck, "w") as handle:
        handle.write(
            DECK.format(
                header=os.environ["SIGNOFF_HEADER"],
                netlist=os.environ["SIGNOFF_NETLIST"],
                sensor=sensor,
                temperatures=" ".join(str(t) for t in TEMPERATURES),
            )
        )
    print(f"residual: {len(TEMPERATURES)} temperatures at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "residual.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed ({run.returncode}); see residual.log")

    points = {}
    for match in re.finditer(r"^point (\S+) (\S+) (\S+)$", run.stdout, re.MULTILINE):
        points[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    missing = [t for t in TEMPERATURES if t not in points]
    if missing:
        sys.exit(f"no dVbe at {missing} C; see residual.log")

    temps = np.array(TEMPERATURES, dtype=float)
    dvbe = np.array([points[t][0] for t in TEMPERATURES])
    vref = np.array([points[t][1] for t in TEMPERATURES])
    error, worst = residual(temps, 8 * dvbe / vref)
    for t, d, e in zip(TEMPERATURES, dvbe, error):
        print(f"dvbe_mv_{t if t >= 0 else 'm' + str(-t)} = {1e3 * d:.5f}")
    print(f"residual_cold_c = {error[0]:.4f}")
    print(f"residual_hot_c = {error[-1]:.4f}")
    print(f"residual_c = {worst:.4f}")


if __name__ == "__main__":
    main()
