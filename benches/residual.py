"""Residual bench: the core's 8 dVbe / Vref from -40 to 125 C, after a two-point trim at 0 and 100 C.

The sensor runs in its loop with its bias, the clocks held in phase 2, at a held operating point a
temperature (design review R4): the loop OTA's CMFB node is anchored to its clocked charge balance.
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

# The loop OTA's CMFB node touches only capacitors and gates while the clocks are held. Clocked, its two
# 50 fF sampling capacitors act as 1 / (2 Cs f) toward vbn + output CM - vcmref, so the anchor is that
# resistance, and the control section bisects its source onto that target at each temperature.
ANCHOR = """* the loop OTA's CMFB node, anchored to its clocked charge balance (benches/residual.py)
.param ranchor = {(1u + 3u * (1 - speed)) / 100f}
vanchor anchor 0 0.6
ranchor anchor xsensor.xloop.xota.cmc {ranchor}
"""

# Bisect the anchor to 1 uV (the CMFB's charge balance error rises with it), then hold it at the middle of
# the last bracket and leave that operating point for the caller to read.
BISECT = """set low = 0
set high = 2
repeat 21
  let anchor = ($low + $high) / 2
  alter vanchor dc = anchor
  op
  let error = anchor - v(xsensor.xloop.xota.vbn) - (v(xsensor.g1) + v(xsensor.g2)) / 2 + v(xsensor.gref)
  if error gt 0
    set high = "$&anchor"
  else
    set low = "$&anchor"
  end
  destroy all
end
let anchor = ($low + $high) / 2
alter vanchor dc = anchor
op
"""


def sensor_cells():
    """The sensor's own netlists, which the benches include beside signoff's netlist."""
    text = ""
    for cell in ("sensor_loop", "sensor"):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            text += handle.read()
    return text


def run_deck(folder, name, text):
    """Write the deck, run ngspice on it in the folder, keep its log, and stop on a failed run."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed ({run.returncode}); see {name}.log")
    return run.stdout


DECK = """sonde-delta core residual over temperature, clocks held in phase 2
.include {header}
.include {netlist}
{sensor}

* supply, reference and pins through their source impedances
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {{vref}}
rreference reference vref 50
vspeed speedsrc 0 {{speed * vdd}}
rspeed speedsrc spd 1k

* clocks held in phase 2 with the restart over, as the clock generator leaves them
vph1 ph1 0 0
vph1b ph1b 0 {{vdd}}
vph2 ph2 0 {{vdd}}
vph2b ph2b 0 0
vrstb rstb 0 {{vdd}}

* bias and the sensor, the bias's other OTA currents into rough stand-ins for the OTAs' input diodes
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
xsensor vdd vss ibc ib3 spd ph1 ph1b ph2 ph2b e1 e2 sensor
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

{anchor}
.control
set num_threads=1
foreach t {temperatures}
  option temp=$t

{bisect}  let dvbe = v(e2) - v(e1)
  let vr = v(vref)
  echo "point $t $&dvbe $&vr"
  destroy all
end
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        sensor=sensor_cells(),
        anchor=ANCHOR,
        bisect=BISECT,
        temperatures=" ".join(str(t) for t in TEMPERATURES),
    )
    print(f"residual: {len(TEMPERATURES)} temperatures at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    stdout = run_deck(folder, "residual", text)

    points = {}
    for match in re.finditer(r"^point (\S+) (\S+) (\S+)$", stdout, re.MULTILINE):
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
