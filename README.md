# sonde-delta

sonde-delta is a die-temperature-to-digital IP for SKY130 that works from 1.62 to 1.98 V and from
-40 to 125 C. A fully differential feedback loop forces a 10:1 current ratio into two pnp_05v5 diodes by
equalising the drops across a 10:1 res_high_po degeneration pair in the PMOS sources. A correlated
double-sampling preamplifier gains their PTAT dVbe by 8, and a second-order switched-capacitor
delta-sigma modulator balances 8 dVbe against the bench's 0.9 V reference, so the bitstream density is
mu = 8 dVbe / Vref. A sinc3 decimator is to turn the bitstream into a code linear in absolute temperature.

```
        clk, rst_n, speed -> clkgen -> ph1 ph2 ph1a ph2a (and complements), lat, rstb, spd
                    spd -> bias -> ibc, ib0..ib3 (full or 1/4), vcm
  sensor (core + loop ota) --e2, e1--> preamp (CDS x8) --> modulator (int1, int2, comparator) --bs--> decimator
```

## Blocks

| Block | File | Ports (in order) |
|---|---|---|
| sensor_core | cells/sensor_core.spice | vdd vss ibc g1 g2 s1 s2 d1 d2 e1 e2 gref |
| ota | cells/ota.spice | vdd vss inp inn outp outn vcmref ib ph1 ph1b ph2 ph2b rstb |
| bias | cells/bias.spice | vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm |
| comparator | cells/comparator.spice | vdd vss inp inn clk q qb |
| clkgen | cells/clkgen.spice | vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd |
| sensor | cells/sensor.spice | vdd vss ibc ib ph1 ph1b ph2 ph2b rstb e1 e2 |
| preamp | cells/preamp.spice | vdd vss inp inn outp outn vcm ib ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb |
| modulator | cells/modulator.spice | vdd vss inp inn vref vcm ib1 ib2 ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs |
| sonde | cells/sonde.spice | vdd vss clk vref speed rst_n bs e1 e2 spd rstb |

sonde outputs the synchronised speed (spd) and the restart (rstb). The decimator must take its speed and
its reset from these two pins, never from the asynchronous speed and rst_n pins, so that a speed change
always restarts it on the same clock edge as the analog blocks.

## Results

Figures from the whole chain on transistors (schematic, with junction areas and estimated wire loads),
each from one `signoff sim signoff/sonde.toml chain` run at the corner, speed and temperature given, with
the configuration's options (Gear integration, klu, ngspice's default tolerances, one thread). Density
error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256 weighted cycles;
its limit is 0.5 %FS.

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital budget) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | 0.048 | 0.4173 / 0.4178 | 46.98 | 253.0 + 10 | 243 | 1305 |
| tt, 1.8 V, 27 C | fast | 0.069 | 0.5393 / 0.5400 | 60.73 | 327.5 + 10 | 182 | 1270 |
| tt, 1.8 V, 125 C | fast | 0.390 | 0.7180 / 0.7219 | 81.19 | 430.1 + 10 | 176 | 1192 |
| tt, 1.8 V, -40 C | low-power | no figure: the chain restarted at 662 us | - | - | - | 263 | - |
| tt, 1.8 V, 27 C | low-power | 0.099 | 0.5390 / 0.5400 | 60.73 | 128.0 + 3 | 198 | 1146 |
| tt, 1.8 V, 125 C | low-power | 0.135 | 0.7206 / 0.7219 | 81.19 | 170.8 + 3 | 194 | 1080 |
| slow (ss, 1.62 V, -40 C) | fast | 18.347 | 0.2293 / 0.4128 | 46.43 | 200.2 + 10 | 183 | 1384 |
| slow (ss, 1.62 V, -40 C) | low-power | 0.627 | 0.4109 / 0.4172 | 46.92 | 75.3 + 3 | 203 | 1281 |
| fast (ff, 1.98 V, 125 C) | fast | 0.519 | 0.7207 / 0.7259 | 81.64 | 602.1 + 10 | 180 | 1281 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.125 | 0.7247 / 0.7259 | 81.64 | 247.7 + 3 | 192 | 1123 |

The runs at 27 and 125 C and at slow and fast shared eight cores ten to a machine, and the two at tt,
-40 C ran three to a machine, so their CPU times are longer than a run alone. The comparator made no
wrong decision on an int2 output over 5 mV in any run that gave figures (comparator_wrong = 0 of 240 to
246 judged). Runs: `signoff sim signoff/sonde.toml chain --corner tt --at speed=0,1 --at
temp=-40,27,125`, whose two cold runs hit the 30-minute time-out then in force and were run again with
`--at temp=-40` under the present hour; `--corner slow --at speed=0,1 --at temp=-40`; and `--corner fast
--at speed=0,1 --at temp=125`.

What is met and what is not:
- function_tt is met at five of its six points. At tt, -40 C, low-power, rstb fell at 662 us and rose
  again four cycles later, with rst_n and speed steady, so the run has only 155 cycles after its last
  release and gives no figure. The same clock generator alone at that point (1.3 ms) shows no such
  restart; the cause is not found, and the row stands in signoff/pending.
- chain_corners misses at slow (V3 of the review: regular-Vt switches near threshold at ss, 1.62 V,
  -40 C) and at fast with fast speed (V4: the OTAs' output range when hot). Both stand in
  signoff/pending with their figures.
- supply_fast and supply_lp are met at tt, 1.8 V, 27 C with the decimator's budgeted 10 and 3 uA.
- chain_timepoints (200 or fewer a period) is met at tt, 27 and 125 C and at fast. It is missed at tt,
  -40 C (243 and 263) and at slow, low-power (203).

Other figures:

| Figure | Value | Run | Source |
|---|---|---|---|
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |
| Clock phases, 100 fF a phase | advance 4.4 to 10 ns, non-overlap 6.9 to 19 ns, from ff, 1.98 V, 125 C to ss, 1.62 V, -40 C; restart 4 cycles | hand run of cells/clkgen.spice alone, 20 us | schematic |
| Bias currents at tt, 27 C, speed 1 | ibc 4.58 uA, ib0 9.39 uA, ib1 6.27 uA, ib3 4.20 uA | hand run of cells/bias.spice with diode loads | schematic |

The first landing's chain took 2342 s of CPU and 450 timepoints a period at tt, 27 C, fast; doc/design-notes.md
tells what changed. In CI (`bash .ci/run` on a clean clone, eight cores) the same twelve chain runs gave the
same figures, with 820 to 2040 s of transient CPU each (the most at tt, -40 C), and the whole of CI took
4007 s of wall time, past the 30 minutes it aims at.

The residual bench (sensor, bias and clocks, eight temperatures, two-point trim at 0 and 100 C, schematic)
gave 0.545 C at tt, 0.455 C at slow, 0.712 C at fast and low-power and 8.98 C at fast and fast speed in that
CI run, against a limit of 0.5 C that the specification states for the extracted core.

## Commands

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run one conversion of the whole chain at tt, 27 C, fast speed. It prints the density and the temperature
it reads, and writes doc/chain_tt_fast.png with the integrators and the bitstream:

    make convert

Run the tests (pytest, then `signoff run signoff/sonde.toml` whole):

    make test

## Pending

signoff/pending lists every row not met and every part not built yet, with its reason. CI prints it.
