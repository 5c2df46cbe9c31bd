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
and joins them with straight routes, 131.8 by 221.7 um. One row of 33 res_high_po units holds R1 and R2
interleaved (R2 at the centre of R1's ten units), the replica's RT and RR, and a dummy at each end and
between the groups. Above it, M1 sits at the centroid of M2's ten units with a dummy at each end, the tail
mirror beside them with MT0 at the centre of its ten outputs, and the pnp pair is drawn as ABBA / BAAB in
the middle rows of a 6 by 4 array whose outer units are dummies. `make layout` writes
build/layout/sensor_core.gds (not committed) and doc/sensor_core.png from it.

![sensor core layout](doc/sensor_core.png)

signoff/sensor_core.toml signs the drawn core off alone: Magic DRC, netgen LVS against
cells/sensor_core.spice, capacitance extraction, and one row on the extracted netlist (the loop-forced
ratio at a held operating point, both speeds, every corner). signoff/sonde.toml simulates that extraction
in every bench, so the ratio and residual rows are judged on the drawn core.

## Results

All figures below come from one run of CI (`bash .ci/run` on a clean clone of commit 094504e, empty HOME,
eight cores), that is `signoff run signoff/sonde.toml` whole, and are schematic figures: every block on
transistors, with junction areas and estimated wire loads, under the configuration's options (Gear
integration, klu, ngspice's default tolerances, one thread a run). That run printed SIGNOFF OPEN: every
row not met stands in signoff/pending. CI took 3630 s of wall time, past the 30 minutes it aims at.

### The whole chain

Density error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256
weighted cycles; its limit is 0.5 %FS. The chain bench puts a breakpoint 1 ns before each clock edge
(doc/design-notes.md tells why).

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital budget) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | 0.042 | 0.4173 / 0.4178 | 46.98 | 253.0 + 10 | 243 | 1734 |
| tt, 1.8 V, 27 C | fast | 0.063 | 0.5394 / 0.5400 | 60.73 | 327.5 + 10 | 195 | 1113 |
| tt, 1.8 V, 125 C | fast | 0.390 | 0.7180 / 0.7219 | 81.19 | 430.2 + 10 | 189 | 1047 |
| tt, 1.8 V, -40 C | low-power | 0.060 | 0.4172 / 0.4178 | 46.98 | 97.8 + 3 | 263 | 1484 |
| tt, 1.8 V, 27 C | low-power | 0.093 | 0.5391 / 0.5400 | 60.73 | 128.0 + 3 | 211 | 966 |
| tt, 1.8 V, 125 C | low-power | 0.135 | 0.7206 / 0.7219 | 81.19 | 170.8 + 3 | 197 | 847 |
| slow (ss, 1.62 V, -40 C) | fast | 18.353 | 0.2293 / 0.4128 | 46.43 | 200.2 + 10 | 183 | 959 |
| slow (ss, 1.62 V, -40 C) | low-power | 0.615 | 0.4110 / 0.4172 | 46.92 | 75.3 + 3 | 196 | 810 |
| fast (ff, 1.98 V, 125 C) | fast | 0.519 | 0.7207 / 0.7259 | 81.64 | 602.1 + 10 | 191 | 923 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.131 | 0.7246 / 0.7259 | 81.64 | 247.7 + 3 | 204 | 775 |

The comparator made no wrong decision on an int2 output over 5 mV in any run (comparator_wrong = 0 of
238 to 248 judged), and rstb rose once in each. The CPU times are those of runs sharing eight cores with
the rest of CI. `signoff sim signoff/sonde.toml chain --corner tt --at speed=0 --at temp=-40` runs one
point alone.

- function_tt is met at all six points (worst 0.390 %FS, tt, 125 C, fast).
- chain_corners misses at slow (V3 of the review of the first landing: regular-Vt switches near
  threshold at ss, 1.62 V, -40 C) and at fast with fast speed (V4: the OTAs' output range when hot).
- supply_fast and supply_lp are met at tt, 1.8 V, 27 C with the decimator's budgeted 10 and 3 uA.
- chain_timepoints (200 or fewer a period) is missed at tt, 27 C, low-power (211), at tt, -40 C (243 and
  263) and at fast, low-power (204).

### The other benches

| Row (bench) | Figures, tt / slow / fast, low-power then fast speed | Limit | Status |
|---|---|---|---|
| ratio (ratio.sp, 40 seeds a point) | slow only: mean -/+ 3 sigma 9.819 to 10.174 at -40 C, fast speed (worst); 9.825 to 10.168 low-power; 9.886 to 10.111 at 125 C | 9.8 to 10.2 | met |
| residual (residual.py, two-point trim at 0 and 100 C) | 0.544, 0.545 / 0.453, 0.455 / 0.711, 0.711 C | 0.5 C | missed at tt and fast; the row asks for the drawn core |
| pm_loop (stability.sp) | 53.3, 37.9 / 55.8, 43.3 / 47.5, 30.5 deg | 55 deg | missed except at slow, low-power |
| pm_preamp (stability.sp, worse of two phases) | 85.5, 84.5 / 94.1, 82.9 / 85.1, 84.5 deg | 55 deg | met; slow stands on an operating point that misses R4's 10 mV |
| pm_int1 (stability.sp, worse of two phases) | 78.9, 80.5 / 75.9, 73.9 / 77.0, 75.8 deg | 55 deg | met; likewise at slow |
| pm_int2 (stability.sp, worse of two phases) | 73.6, 71.8 / 72.9, 73.6 / 72.6, 69.4 deg | 55 deg | met; likewise at slow |
| cm_mismatch_loop, _preamp, _int1, _int2 (stability.sp, project rows) | 0.01 to 4.6 mV except at slow: preamp 161 mV (low-power), int1 387 mV (fast speed), int2 24 and 104 mV | 10 mV | missed at slow (V3) |
| startup (startup.sp, worst of 10 us and 1 ms ramps, clock 50 us late, speed toggle) | 126.8, 99.3 / 121.4, 98.2 / 118.0, 96.9 us | 100 us | missed at low-power |
| settling (settle.sp, slow, 125 C) | int1 0 and 1.5e-5 %; preamp 6e-5 and 0.017 % | 0.05 % | met |

Further figures of those runs: the ratio bench's I2 R2 (drop_mv) averages 181.5 mV at slow, -40 C against
the 200 mV of design review R7, and the tail mirror's headroom 108 mV; the settle bench gives the
preamp's gain error as -0.15 % at low-power and -0.84 % at fast speed at slow, 125 C (review V6).

Other figures:

| Figure | Value | Run | Source |
|---|---|---|---|
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |
| Clock phases, 100 fF a phase | advance 4.4 to 10 ns, non-overlap 6.9 to 19 ns, from ff, 1.98 V, 125 C to ss, 1.62 V, -40 C; restart 4 cycles | hand run of cells/clkgen.spice alone, 20 us | schematic |
| Bias currents at tt, 27 C, speed 1 | ibc 4.58 uA, ib0 9.39 uA, ib1 6.27 uA, ib3 4.20 uA | hand run of cells/bias.spice with diode loads | schematic |

The first landing's chain took 2342 s of CPU and 450 timepoints a period at tt, 27 C, fast; doc/design-notes.md
tells what changed.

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
