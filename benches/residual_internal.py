"""Residual bench in internal mode: the core's 8 dVbe / Vref with Vref from the on-chip reference.

The reference drives the vref net that the bias and the sensor use, as in the IP with refon high. Its trim
code is searched at 27 C first (the code that brings Vref nearest 0.900 V); then, at that code and at
both end codes, the sensor is taken at a held operating point a temperature, as benches/residual.py takes
it, and the reading is trimmed at 0 and 100 C.
"""

import os
import re
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from sonde.trim import residual  # noqa: E402

# the residual bench's temperatures, anchor, bisection and deck runner: the same held operating points
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from residual import ANCHOR, BISECT, TEMPERATURES, run_deck, sensor_cells  # noqa: E402
TARGET_V = 0.9
CODES = 32
END_CODES = (0, CODES - 1)

DECK = """sonde-delta core residual in internal mode, clocks held in phase 2
.include {header}
.include {netlist}
{sensor}

* supply and pins through their source impedances
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vground vss 0 0
vspeed speedsrc 0 {{speed * vdd}}
rspeed speedsrc spd 1k
vrefon refonsrc 0 {{vdd}}
rrefon refonsrc refon 1k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 1k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
vtrim4 trimsrc4 0 0
rtrim4 trimsrc4 trim4 1k

* clocks held in phase 2 with the restart over, as the clock generator leaves them
vph1 ph1 0 0
vph1b ph1b 0 {{vdd}}
vph2 ph2 0 {{vdd}}
vph2b ph2b 0 0
vrstb rstb 0 {{vdd}}

* the reference on the vref net, with sonde's wire load, then the bias and the sensor on it
xreference vdd vss spd refon trim0 trim1 trim2 trim3 trim4 vref reference
cw_vref vref vss 50f
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
xsensor vdd vss ibc ib3 spd ph1 ph1b ph2 ph2b e1 e2 sensor
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

* the DACs' mean current from vref, as budgeted for each speed
idac vref vss {{speed * 0.34u + (1 - speed) * 0.08u}}

{anchor}
.csparam pinhigh = {{vdd}}

.control
set num_threads=1

* set the trim pins to a code
define bit(code, k) floor(code / 2^k) - 2 * floor(code / 2^(k + 1))

* search at 27 C: every code, the one nearest the target
option temp=27
let best = -1
let error = 1
let code = 0
while code < {codes}
  let k = 0
  while k < 5
    let level = bit(code, k) * pinhigh
    alter vtrim$&k dc = level
    let k = k + 1
  end
  op
  let vr = v(vref)
  echo "code $&code $&vr"
  if abs(vr - {target}) lt error
    let error = abs(vr - {target})
    let best = code
  end
  destroy all
  let code = code + 1
end
echo "trimmed $&best"

* each code: the trimmed one, then both ends
foreach c $&best {end_codes}
  let k = 0
  while k < 5
    let level = bit($c, k) * pinhigh
    alter vtrim$&k dc = level
    let k = k + 1
  end
  foreach t {temperatures}
    option temp=$t
{bisect}    let dvbe = v(e2) - v(e1)
    let vr = v(vref)
    echo "point $c $t $&dvbe $&vr"
    destroy all
  end
end
.endc
.end
"""


def parse(text):
    """The search's Vref a code, the code it chose, and (dVbe, Vref) by code and temperature."""
    search = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^code (\S+) (\S+)$", text, re.MULTILINE)}
    chosen = re.search(r"^trimmed (\S+)$", text, re.MULTILINE)
    points = {}
    for m in re.finditer(r"^point (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE):
        points[(int(float(m.group(1))), float(m.group(2)))] = (float(m.group(3)), float(m.group(4)))
    if len(search) != CODES or chosen is None:
        raise ValueError(f"the trim search gave {len(search)} of {CODES} codes")
    return search, int(float(chosen.group(1))), points


def nearest_code(search, target=TARGET_V):
    """The code whose Vref lies nearest the target; the lower code on a tie."""
    codes = sorted(search)
    if codes != list(range(CODES)):
        raise ValueError("the search must hold every code once")
    values = np.array([search[c] for c in codes])
    if not np.all(np.isfinite(values)):
        raise ValueError("a code's Vref is not a number")
    return int(np.argmin(np.abs(values - target)))


def reading_residual(points, code, temperatures=TEMPERATURES):
    """Residual of 8 dVbe / Vref after the two-point trim, at one code: errors by temperature and the worst."""
    missing = [t for t in temperatures if (code, float(t)) not in points]
    if missing:
        raise ValueError(f"code {code}: no point at {missing} C")
    dvbe = np.array([points[(code, float(t))][0] for t in temperatures])
    vref = np.array([points[(code, float(t))][1] for t in temperatures])
    if np.any(vref <= 0):
        raise ValueError(f"code {code}: Vref is not positive")
    return residual(np.array(temperatures, dtype=float), 8 * dvbe / vref)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        sensor=sensor_cells(),
        anchor=ANCHOR,
        bisect=BISECT,
        codes=CODES,
        target=TARGET_V,
        end_codes=" ".join(str(c) for c in END_CODES),
        temperatures=" ".join(str(t) for t in TEMPERATURES),
    )
    print(f"residual_internal: trim search, then {len(TEMPERATURES)} temperatures at three codes, "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    stdout = run_deck(folder, "residual_internal", text)

    try:
        search, chosen, points = parse(stdout)
        code = nearest_code(search)
        if code != chosen:
            raise ValueError(f"the deck chose code {chosen}, the nearest is {code}")
        results = {c: reading_residual(points, c) for c in (code,) + END_CODES}
    except ValueError as error:
        sys.exit(f"{error}; see residual_internal.log")

    print(f"trim_code = {code}")
    print(f"vref_trimmed_v = {search[code]:.6f}")
    error, worst = results[code]
    for t, e in zip(TEMPERATURES, error):
        print(f"residual_trimmed_{t if t >= 0 else 'm' + str(-t)}_c = {e:.4f}")
    print(f"residual_trimmed_c = {worst:.4f}")
    for c in END_CODES:
        print(f"residual_code{c}_c = {results[c][1]:.4f}")
    print(f"residual_c = {max(r[1] for r in results.values()):.4f}")


if __name__ == "__main__":
    main()
