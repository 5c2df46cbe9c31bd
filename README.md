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
| sensor_loop | cells/sensor_loop.spice | vdd vss s1 s2 g1 g2 gref ib ph1 ph1b ph2 ph2b |
| sensor | cells/sensor.spice | vdd vss ibc ib ph1 ph1b ph2 ph2b e1 e2 |
| preamp | cells/preamp.spice | vdd vss inp inn outp outn vcm ib ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb |
| modulator | cells/modulator.spice | vdd vss inp inn vref vcm ib1 ib2 ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs |
| sonde | cells/sonde.spice | vdd vss clk vref speed rst_n bs e1 e2 spd rstb |

sonde outputs the synchronised speed (spd) and the restart (rstb). The decimator must take its speed and
its reset from these two pins, never from the asynchronous speed and rst_n pins, so that a speed change
always restarts it on the same clock edge as the analog blocks.

## Layout

The sensor core is drawn (layout/sensor_core.tcl): Magic Tcl that places the kit's own device generators
and joins them with straight routes, 165.2 by 215.3 um. Every device size is one variable at the top of
the script. One row of 24 res_high_po units holds R1 and R2 interleaved (R2 at the centre of R1's ten
units), the replica's RR, a dummy at each end and one between the degeneration pair and the replica's
units. Above it, M1 sits at the centroid of M2's ten units, the tail mirror beside them with MT0 at the
centre of its ten outputs and the replica's MR0, MRS1 and MRS2 at its end, and the replica's follower
MRF shares MR1's well. The pnp pair is a 6 by 8 array whose outer ring is dummies, with the 4 by 6
interior drawn as ABBAAB / BAABBA / BAABBA / ABBAAB, so that both legs share the array's centre and
every row and column is balanced. `make layout` writes build/layout/sensor_core.gds (not committed) and
doc/sensor_core.png from it.

![sensor core layout](doc/sensor_core.png)

signoff/sensor_core.toml signs the drawn core off alone: Magic DRC, netgen LVS against
cells/sensor_core.spice, capacitance extraction, and one row on the extracted netlist (the loop-forced
ratio at a held operating point, both speeds, every corner, and I2 at tt within 10 % of 40 uA).
signoff/sonde.toml simulates that extraction in every bench, so the ratio and residual rows are judged on the drawn core.

## Results

All figures below come from one run of CI (`bash .ci/run` on a clean clone of commit 28f0895, empty HOME,
eight cores): `signoff run` whole on signoff/sensor_core.toml, then on signoff/sonde.toml. Every block is
on transistors with junction areas; the sensor core is its drawn layout, extracted with capacitance only,
and every other block is schematic with estimated wire loads. Options: Gear integration, klu, ngspice's
default tolerances, one thread a run. signoff/sensor_core.toml printed SIGNOFF PASS (DRC, LVS, extraction,
its ratio row at every corner and both speeds, its planted layout fault caught). signoff/sonde.toml printed
SIGNOFF FAIL: function_tt gave no figure at tt, -40 C, fast speed (below), which was not on the pending
list in that run; it was added to signoff/pending afterwards and CI was not run again. Every other
failure was on the list. CI took 2095 s of wall time.

### The whole chain

Density error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256
weighted cycles; its limit is 0.5 %FS.

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital budget) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | no figure: rstb rose at 5.4 us during the supply ramp | | | | 256.9 | |
| tt, 1.8 V, 27 C | fast | 0.090 | 0.5363 / 0.5372 | 60.42 | 295.0 + 10 | 186.9 | 913 |
| tt, 1.8 V, 125 C | fast | 0.159 | 0.7143 / 0.7159 | 80.52 | 389.3 + 10 | 187.8 | 933 |
| tt, 1.8 V, -40 C | low-power | 0.154 | 0.4148 / 0.4163 | 46.82 | 72.2 + 3 | 264.9 | 1341 |
| tt, 1.8 V, 27 C | low-power | 0.156 | 0.5356 / 0.5372 | 60.42 | 95.8 + 3 | 199.4 | 834 |
| tt, 1.8 V, 125 C | low-power | 0.170 | 0.7142 / 0.7159 | 80.52 | 130.1 + 3 | 201.1 | 757 |
| slow (ss, 1.62 V, -40 C) | fast | no figure: the chain restarted at 175.5 and 255.5 us | | | | 185.8 | |
| slow (ss, 1.62 V, -40 C) | low-power | 0.159 | 0.4147 / 0.4163 | 46.82 | 54.1 + 3 | 200.8 | 764 |
| fast (ff, 1.98 V, 125 C) | fast | 0.164 | 0.7165 / 0.7181 | 80.76 | 548.1 + 10 | 185.5 | 822 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.167 | 0.7165 / 0.7181 | 80.76 | 193.8 + 3 | 199.5 | 727 |

- function_tt is met at five of its six points; at tt, -40 C, fast speed rstb rose during the supply
  ramp with rst_n low, so the bench's check for a single reset release failed (signoff/pending).
- chain_corners is met at five of six points; slow, fast speed gives no figure because three flops of the
  clock generator fall in one solver step (doc/design-notes.md). A hand run of that deck past the restart
  gave 0.071 %FS on the window after the second release.
- supply_fast (305.0 uA) and supply_lp (98.8 uA) are met at tt, 1.8 V, 27 C with the decimator's budget.
- chain_timepoints is missed at slow, low-power (200.8) and has no figure at slow, fast speed.

### The other benches

| Row (bench) | Worst figure and where (CI run) | Limit | Status |
|---|---|---|---|
| ratio (ratio.sp, 40 seeds a point, drawn core) | 9.838, the 3 sigma bound at slow, -40 C, fast speed; 8 bounds from 9.838 to 10.147 | 9.8 to 10.2 | met |
| residual (residual.py, held operating points, drawn core) | 0.459 C at fast, low-power; 0.310 to 0.459 C over the six points | 0.5 C | met |
| pm_loop (stability.sp) | 65.4 deg at tt, fast speed; 65.4 to 79.2 | 55 deg | met |
| pm_preamp, pm_int1, pm_int2 (worse phase) | 83.7 (slow, fast speed), 73.8 and 68.6 deg (fast, fast speed) | 55 deg | met |
| cm_mismatch_loop, _preamp, _int1, _int2 | 0.41, 1.56, 8.19 (fast, low-power) and 4.59 mV | 10 mV | met |
| startup (10 us and 1 ms ramps, clock 50 us late, speed toggle) | 26 us at slow, low-power; 8.2 to 26 us | 100 us | met |
| settling (settle.sp, slow, 125 C) | 0 % at both speeds | 0.05 % | met |
| sensor_core's core_ratio (signoff/sensor_core.toml, extracted, no mismatch) | 10.000 at every corner and both speeds | 9.8 to 10.2 | met |

Both planted faults were caught in that run: the sensor loop's compensation at a tenth of its width fails
pm_loop, and M1's gate taken to the g2 track fails LVS.

Other figures:

| Figure | Value | Run | Source |
|---|---|---|---|
| Chain density offset over seeds 1 to 10, tt, 27 C, fast | mean -0.046 %FS, standard deviation 0.345 %FS | `make offset-mismatch` on commit 41d1761 | schematic, drawn core extracted |
| Crossings (ff at 1.62 V, 125 C; passives against transistors) | all met except the ratio at ff, 1.62 V, 125 C (9.843 nominal): doc/crossings.md | `make crossings` on commit 41d1761 | schematic, drawn core extracted |
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |

### Sensor core at 4 and 40 uA (schematic, before the redraw)

The core now runs at the specification's 4 and 40 uA with 12 pnp units a side, its tail stand-in
follows the tail mirror's vdsat, and its core current comes from vref across Ru units in the bias block.
The drawn core has not been redrawn to this device list yet, so signoff/sonde.toml simulates the
schematic core for now (its layout key is removed), and CI has not been run on it. Every figure below
is schematic, nominal devices unless seeds are given, one bench at one corner at a time with
`signoff sim` (fast speed unless stated).

| Figure | Value | Run |
|---|---|---|
| I1, I2 at tt, 27 C | 4.051, 40.51 uA, ratio 10.000 | `core --corner tt --at speed=1` on signoff/sensor_core.toml without its layout lines |
| I2 R2 (drop_mv) | 305.7 mV (slow, -40 C) to 317.3 mV (ff, 1.62 V, 125 C) | `ratio --samples 0` at each point below |
| Gates' common mode (gate_cm_mv) | 399.7 (slow, -40 C), 621.8 (slow, 125 C), 1059.9 (fast), 725.5 (ff, 1.62 V, 125 C), 585.8 (ss, 1.62 V, 125 C, low passives), 713.5 (tt) | the same runs; crossings from benches/crossings.toml |
| Tail headroom over vdsat at slow, -40 C | 100.9 mV nominal, 77.6 mV at the worst of 40 seeds | `ratio --corner slow` |
| Ratio, 3 sigma bounds of 40 seeds at slow | 9.889 to 10.115 (-40 C, fast), 9.895 to 10.110 (-40 C, low-power), 9.893 to 10.112 (125 C, fast), 9.896 to 10.109 (125 C, low-power) | `ratio --corner slow`, each point |
| Residual | 0.153 C (tt), 0.149 C (slow), 0.161 C (fast), the same at both speeds to 0.001 C | `residual`, each corner and speed |
| pm_loop, pm_bias | 72.97 and 75.08 deg (tt), 76.53 and 73.75 deg (slow), 67.40 and 76.48 deg (fast) | `stability --at speed=1` |
| Startup (worst case of the four) | 14 us (tt, fast speed), 16.4 us (tt, low-power), 20.7 us (slow, fast speed), 38.4 us (slow, low-power; 26 us with the last core) | `startup`, each corner and speed |

## Commands

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run one conversion of the whole chain at tt, 27 C, fast speed. It prints the density and the temperature
it reads, and writes doc/chain_tt_fast.png with the integrators and the bitstream:

    make convert

Run the tests (pytest, then the core's layout, then `signoff run` whole on signoff/sensor_core.toml and
signoff/sonde.toml):

    make test

## Pending

signoff/pending lists every row not met and every part not built yet, with its reason. CI prints it.
