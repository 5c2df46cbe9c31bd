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
| ota | cells/ota.spice | vdd vss inp inn outp outn vcmref ib spd ph1 ph1b ph2 ph2b rstb |
| bias | cells/bias.spice | vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm |
| comparator | cells/comparator.spice | vdd vss inp inn clk q qb |
| clkgen | cells/clkgen.spice | vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd |
| sensor_loop | cells/sensor_loop.spice | vdd vss s1 s2 g1 g2 gref ib spd ph1 ph1b ph2 ph2b |
| sensor | cells/sensor.spice | vdd vss ibc ib spd ph1 ph1b ph2 ph2b e1 e2 |
| preamp | cells/preamp.spice | vdd vss inp inn outp outn vcm ib spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb |
| modulator | cells/modulator.spice | vdd vss inp inn vref vcm ib1 ib2 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs |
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

All figures below come from one run of CI (`bash .ci/run` on a clean clone of commit 3429a76, empty HOME,
CI=true, eight cores): `signoff run` whole on signoff/sensor_core.toml, then on signoff/sonde.toml. Every
block is on transistors with junction areas; the sensor core is its drawn layout, extracted with
capacitance only, and every other block is schematic with estimated wire loads. Options: Gear
integration, klu, ngspice's default tolerances, one thread a run. signoff/sensor_core.toml printed
SIGNOFF PASS (DRC, LVS, extraction, core_ratio at every corner and both speeds, core_i2 at tt, its planted
layout fault caught). signoff/sonde.toml printed SIGNOFF FAIL: chain_corners gave no figure at slow, both
speeds, because the chain restarted itself there (below), and that row was not on the pending list in
that run. It was put on the list afterwards, with commits that change only signoff/pending and the
documents, and CI was not run again. Every other failure was on the list. CI took 3255 s of wall time,
past the 45 minutes aimed at.

### The whole chain

Density error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256
weighted cycles; its limit is 0.5 %FS. The reset is released at 40 us.

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital budget) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | 0.117 | 0.4152 / 0.4163 | 46.82 | 284.4 + 10 | 254.2 | 2299 |
| tt, 1.8 V, 27 C | fast | 0.132 | 0.5352 / 0.5366 | 60.35 | 344.1 + 10 | 189.5 | 1250 |
| tt, 1.8 V, 125 C | fast | 0.166 | 0.7115 / 0.7132 | 80.21 | 426.0 + 10 | 187.1 | 1225 |
| tt, 1.8 V, -40 C | low-power | 0.172 | 0.4146 / 0.4163 | 46.82 | 128.5 + 3 | 265.1 | 2098 |
| tt, 1.8 V, 27 C | low-power | 0.205 | 0.5345 / 0.5366 | 60.35 | 143.4 + 3 | 200.8 | 1179 |
| tt, 1.8 V, 125 C | low-power | 0.226 | 0.7109 / 0.7132 | 80.21 | 165.1 + 3 | 200.7 | 1190 |
| slow (ss, 1.62 V, -40 C) | fast | no figure: rstb rose again at 335.5 us | | | | 184.5 | 1186 |
| slow (ss, 1.62 V, -40 C) | low-power | no figure: rstb rose again at 410.0 and 694.0 us | | | | 195.7 | 1110 |
| fast (ff, 1.98 V, 125 C) | fast | 0.166 | 0.7118 / 0.7135 | 80.25 | 588.2 + 10 | 189.1 | 1117 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.209 | 0.7114 / 0.7135 | 80.25 | 230.7 + 3 | 200.3 | 1053 |

- function_tt is met at all six points (0.117 to 0.226 %FS), one rstb release in each run.
- chain_corners is met at four of six points; at slow the chain restarted itself at both speeds
  (signoff/pending). On the previous core and OTA, with the same clock generator, both slow points had
  one release (0.072 and 0.159 %FS, doc/design-notes.md).
- supply_fast (354.1 uA) and supply_lp (146.4 uA) are met at tt, 1.8 V, 27 C with the decimator's budget.
- chain_timepoints is missed at tt, low-power (200.8) and fast, low-power (200.3), with no figure at slow.

### The other benches

| Row (bench) | Worst figure and where (CI run) | Limit | Margin | Wall time a run, runs (s) |
|---|---|---|---|---|
| ratio (ratio.sp, 40 seeds a point, drawn core) | 10.095, the 3 sigma bound at slow, -40 C, fast speed; 8 bounds from 9.913 to 10.095 | 9.8 to 10.2 | 0.087 | 2 to 7, 160 |
| residual (residual.py, held operating points, drawn core) | 0.161 C at fast, both speeds; 0.148 to 0.161 C | 0.5 C | 0.34 C | 19 to 26, 6 |
| pm_loop (stability.sp) | 61.6 deg at fast, fast speed; 61.6 to 77.2 | 55 deg | 6.6 deg | 125 to 181, 6 |
| pm_preamp, pm_int1, pm_int2 (worse phase) | 76.4, 65.2 and 59.4 deg, all at fast, fast speed | 55 deg | 4.4 deg | (same runs) |
| pm_bias (the core current's loop) | 73.7 deg at slow, low-power | 55 deg | 18.7 deg | (same runs) |
| cm_mismatch_loop, _preamp, _int1, _int2, op_mismatch_bias | 0.34, 2.10, 5.11 (slow, low-power), 2.86 and 0.011 mV | 10 mV | 4.9 mV | (same runs) |
| startup (10 us and 1 ms ramps, clock 50 us late, speed toggle) | 50.05 us at slow, low-power; 11 to 50.05 us | 100 us | 50 us | 390 to 722, 6 |
| rstb_in_reset (startup bench, from 0.8 V of supply) | 28.6 mV at slow, fast speed | 250 mV | 221 mV | (same runs) |
| settling (settle.sp, slow, 125 C) | 1.5e-5 % at low-power, 0 at fast speed | 0.05 % | all | 129 to 146, 2 |
| core_ratio (signoff/sensor_core.toml, extracted, no mismatch) | 10.000 at every corner and both speeds | 9.8 to 10.2 | 0.2 | seconds |
| core_i2 (the same, tt) | 40.53 uA (40.49 to 40.53) | 36 to 44 uA | 3.5 uA | seconds |

The chain runs take most of CI: 12 runs (signoff runs tt, 27 C once for each of its two chain rows) of
1053 to 2299 s of transient CPU each, the tt, -40 C runs the longest. Both planted faults were caught in
that run: the sensor loop's compensation at a tenth of its width fails pm_loop, and M1's gate taken to
the g2 track fails LVS.

Other figures:

| Figure | Value | Run | Source |
|---|---|---|---|
| Crossings (ff at 1.62 V, 125 C; passives against transistors), every bench and the chain at both 1.62 V, 125 C points | every row met; the chain at 0.217 to 0.253 %FS there (0.726 at ss, 1.62 V, 125 C, low passives before the OTA's swing change): doc/crossings.md | `make crossings` on commit 6e241ee | schematic, drawn core extracted |
| Chain density offset over seeds 1 to 10, tt, 27 C, fast | mean -0.046 %FS, standard deviation 0.345 %FS | `make offset-mismatch` on commit 41d1761 (the previous core) | schematic, drawn core extracted |
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |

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
