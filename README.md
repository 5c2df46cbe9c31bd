# sonde-delta

sonde-delta is a die-temperature-to-digital IP for SKY130 that works from 1.62 to 1.98 V and from
-40 to 125 C. A fully differential feedback loop forces a 10:1 current ratio into two pnp_05v5 diodes by
equalising the drops across a 10:1 res_high_po degeneration pair in the PMOS sources. A correlated
double-sampling preamplifier gains their PTAT dVbe by 8, and a second-order switched-capacitor
delta-sigma modulator balances 8 dVbe against the bench's 0.9 V reference, so the bitstream density is
mu = 8 dVbe / Vref. A sinc3 decimator turns the bitstream into a code linear in absolute temperature.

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
| sonde_digital | rtl/sonde_digital.sv | clk rst_n spd bs code[23:0] valid |

sonde outputs the synchronised speed (spd) and the restart (rstb). The decimator must take its speed and
its reset from these two pins, never from the asynchronous speed and rst_n pins, so that a speed change
always restarts it on the same clock edge as the analog blocks.

## Decimator

sonde_digital (rtl/sonde_digital.sv) is a sinc3 decimator in SystemVerilog that gives code = mu x 2^24
once a conversion, with R = 1024 at the fast speed and 2048 at low-power, and a one-clock valid strobe
from the third conversion after each restart. doc/decimator.md is its datasheet. Its bit-true reference
is model/sonde/sinc3.py. benches/logic_cases.py runs the behavioural loop at fixed inputs and seeds and
writes the bitstreams and reference codes into tests/cases/, which the logic bench reads. The flow bench
(flow/flow.py) takes it through the kit's stock OpenROAD flow on sky130hd, one core, in 330 s of wall time in the CI run of bc5854c.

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

All figures below come from one run of CI (`bash .ci/run` on a clean clone of commit bc5854c, empty HOME,
CI=true, eight cores): `signoff run` whole on signoff/sensor_core.toml, then on signoff/sonde.toml. Every
analog block is on transistors with junction areas; the sensor core is its drawn layout, extracted with
capacitance only, and every other block is schematic with estimated wire loads. Options: Gear
integration, klu, ngspice's default tolerances, one thread a run. signoff/sensor_core.toml printed
SIGNOFF PASS (DRC, LVS, extraction, core_ratio at every corner and both speeds, core_i2 at tt, its planted
layout fault caught). signoff/sonde.toml printed SIGNOFF OPEN: 29 of its 30 rows were met, and the one
that failed, chain_timepoints, is on the pending list; its three planted faults were caught. CI took
5134 s of wall time, past the 45 minutes aimed at and the specification's 30-minute aim (below, "CI's time").

### The whole chain

Density error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256
weighted cycles; its limit is 0.5 %FS. The reset is released at 40 us. Every run had one rstb release
and no comparator decision against the sign of an int2 output over 5 mV. Supply is the analog block's
current over the window plus the routed decimator's (6.44 uA fast, 1.64 uA low-power, from the flow
bench's power report at typical, flow/decimator_current.csv).

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | 0.105 | 0.4153 / 0.4163 | 46.82 | 285.0 + 6.44 | 251.2 | 2275 |
| tt, 1.8 V, 27 C | fast | 0.114 | 0.5354 / 0.5366 | 60.35 | 344.9 + 6.44 | 187.3 | 1463, 1477 |
| tt, 1.8 V, 125 C | fast | 0.123 | 0.7120 / 0.7132 | 80.21 | 427.3 + 6.44 | 187.4 | 1496 |
| tt, 1.8 V, -40 C | low-power | 0.099 | 0.4153 / 0.4163 | 46.82 | 129.0 + 1.64 | 260.3 | 2131 |
| tt, 1.8 V, 27 C | low-power | 0.126 | 0.5353 / 0.5366 | 60.35 | 144.0 + 1.64 | 204.2 | 1435, 1440 |
| tt, 1.8 V, 125 C | low-power | 0.142 | 0.7118 / 0.7132 | 80.21 | 165.9 + 1.64 | 197.7 | 1379 |
| slow (ss, 1.62 V, -40 C) | fast | 0.110 | 0.4153 / 0.4164 | 46.83 | 230.9 + 6.44 | 184.6 | 960 |
| slow (ss, 1.62 V, -40 C) | low-power | 0.088 | 0.4155 / 0.4164 | 46.83 | 105.6 + 1.64 | 195.4 | 898 |
| fast (ff, 1.98 V, 125 C) | fast | 0.124 | 0.7123 / 0.7135 | 80.25 | 591.1 + 6.44 | 189.0 | 939 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.125 | 0.7123 / 0.7135 | 80.25 | 232.4 + 1.64 | 200.5 | 889 |

- function_tt is met at all six points (0.099 to 0.142 %FS), chain_corners at all six (0.088 to
  0.126 %FS). The density figures are those of the CI run of f1c9461 to the last digit: no circuit
  changed between the two.
- supply_fast (351.4 uA) and supply_lp (145.7 uA) are met at tt, 1.8 V, 27 C.
- chain_timepoints is missed at tt, low-power (204.2) and fast, low-power (200.5); met at slow (184.6 and
  195.4) and at fast speed everywhere (signoff/pending).

The datasheet (doc/datasheet.md) gives these as minimum, typical and maximum, with the plots
doc/density_error.png, doc/supply_current.png and doc/resolution.png, all generated from this run's
build folder by doc/datasheet.py (`make datasheet RUN="..."`).

### The decimator

From the same CI run: the logic bench (RTL in Icarus, with Verilator's lint) and the flow bench (routed
netlist).

| Row (bench) | Figure | Limit | Wall time (s) |
|---|---|---|---|
| logic_bench (logic) | 0 failed of 54 codes over 12 cases, both speeds, restarts | 0 | 3 |
| logic_reset (logic) | 0 unknown outputs after reset | 0 | (same run) |
| flow_violations (flow) | 0 | 0 | 330 |
| setup_slow, hold_slow (flow, ss, 1.60 V, 100 C, 5 % derate) | 362.3 and 0.661 ns | 0 | (same run) |
| setup_fast, hold_fast (flow, ff, 1.95 V, -40 C, 5 % derate) | 381.4 and 0.193 ns | 0 | (same run) |

The routed decimator has 1495 cells after synthesis (242 flops), 17405 um2 of placed cells in a core of
34543 um2, and draws 6.44 uA at 1 MHz and 1.64 uA at 250 kHz (typical, 1.8 V, zero-delay switching on the
model bitstream), which the supply rows above take in place of the architecture's budget of 10 and 3 uA.
The hold checks assume rstb and spd change at least 0.5 ns after clk's rising edge: in the CI run's chain
decks rstb rose 0.66 ns (fast), 0.86 to 0.88 ns (tt) and 1.46 to 1.47 ns (slow) after clk's 50 % point.

### The model

The model (model/sonde/chain.py) follows the signal. dVbe comes from the sensor's held operating point,
split into the ideal (kT/q) ln 10, the loop-forced ratio's error (kT/q) ln(I2 / 10 I1) and the diodes'
own remainder. The preamplifier's gain is 2 C1 / C2, less its OTA's finite gain, 1 / (beta A) with
beta = C2 / (C1 + C2 + Cx), and less its settling at the end of ph1 from the OTA's unity-gain frequency.
The loop (model/sonde/loop.py) takes its coefficients from the capacitors, each integrator leaking by
a / A of its OTA, and the comparator decides against its offset. White noise a sample, referred to
dVbe, comes from kT/C of C1, Cs1 and Cr1 and from the sensor's and the OTAs' .noise. The sensor's flicker
noise is passed through sinc3 and added in quadrature. Every noise figure is an estimate, because ngspice
has no periodic noise analysis.

The model bench (benches/model.py, bench `model` in signoff/sonde.toml) draws every parameter from its
own runs at the corner and speed:

| Block run | What it gives | CPU in the CI run, six points (s) |
|---|---|---|
| capacitors (AC run of each cap_mim_m3_1 size used in cells/preamp.spice, modulator.spice and ota.spice) | C1, C2, Cs1, Cr1, Ci1, Cs2, Cu2, Cw2, Ci2 and the OTA's Co at that corner | 0.14 to 0.18 |
| sensor (held operating point, an ammeter in each leg, each emitter loaded by C1, then .noise) | dVbe, I2 / I1, the emitters' noise spectrum | 2.0 to 4.5 |
| OTA (the preamp's, int1's and int2's OTAs at held operating points, AC and .noise) | DC gain, unity-gain frequency, input capacitance, input noise | 2.9 to 4.1 |
| comparator (200 cycles at 1 MHz on a ramp of -3 to 3 mV and back at 0.8 V) | offset and the width of its band of uncertain decisions | 24 to 29 |
| chain (benches/chain.sp, read by benches/chain_figures.py) | the transistors' density over the window | 867 to 958 |

Resolution is the rms temperature of 32 conversions through the bit-true sinc3 (model/sonde/sinc3.py),
pooled over seeds 1 to 4, in kelvin of the model's own slope. Agreement is |model density - the chain's
density| over the window of 32 settling and 256 weighted cycles, with the model noise-free, as the
transient is. From the CI run (schematic with the drawn core extracted; resolution is an estimate):

| Point | resolution_mk (white, flicker) | Conversion | agreement_pct | Chain / model density |
|---|---|---|---|---|
| tt, 27 C, fast | 17.20 (11.13, 13.11) | 1.024 ms | 0.030 | 0.535429 / 0.535732 |
| tt, 27 C, low-power | 14.78 (6.96, 13.04) | 8.192 ms | 0.055 | 0.535308 / 0.535853 |
| slow, fast | 15.25 (8.92, 12.37) | 1.024 ms | 0.006 | 0.415274 / 0.415213 |
| slow, low-power | 13.56 (5.65, 12.33) | 8.192 ms | 0.012 | 0.415516 / 0.415637 |
| fast, fast | 19.78 (14.33, 13.63) | 1.024 ms | 0.036 | 0.712270 / 0.712633 |
| fast, low-power | 16.18 (8.88, 13.53) | 8.192 ms | 0.030 | 0.712270 / 0.712573 |

resolution_fast (100 mK) and resolution_lp (30 mK) are met at every corner, and the stretch row (10 mK)
is missed, because the sensor's flicker noise alone gives 12 to 14 mK (doc/design-notes.md,
"Resolution: the sensor's flicker noise is most of it"). model_agreement (0.3 %FS) is met at every
corner and both speeds (0.006 to 0.055 %FS).

Noise at tt, 27 C, low-power, per sample at dVbe (estimate, CI run): sensor 33 uV, preamp kT/C 46 uV,
preamp OTA 65 uV, int1 kT/C 32 uV, int1 OTA 33 uV, total 98 uV, against the architecture's budget of
90 uV (110 uV at tt, fast speed, 142 uV at fast, fast speed). The
preamp's gain error from its OTA is -0.149 % there (-0.158 % at fast speed), and its settling error
1.6e-5 %.

![noise estimates](doc/model_noise_tt_lp.png)

The plot was made with `build/venv/bin/python benches/model_plot.py DIR doc/model_noise_tt_lp.png "..."`
from the folder of a run of `signoff sim signoff/sonde.toml model --corner tt --at speed=0 --samples 0`
on commit d8a36c9 (the same noise terms as the CI run's, to the microvolt).

The planted fault tests/faults/preamp_c1_unit.patch (C1's units drawn at 1.566 um for 15.66 um) is
caught by the model bench: on a patched clone of commit 80fe883, `signoff sim signoff/sonde.toml model
--corner tt --at speed=0 --samples 0` read C1 as 23.6 fF, the preamp's gain as 0.094 and resolution_mk as
352 mK against 30, and the chain's density fell to 0.0039, 0.39 %FS from the model's (both rows missed).

What the model leaves out, and why it is small: the switches' charge injection and the integrators'
offsets (the chain's density error against 8 dVbe / Vref beyond the preamp's gain error is 0.03 to
0.05 %FS at tt), the sampling charge's mean current through the diodes (the chain's quiet dVbe and the
held operating point's agree within 0.3 uV), slewing and the gain's change over the output swing (the
settle bench's gain error moves by 0.03 % from -40 to 125 C), the reference's sampling through 50 ohm
(0.05 %FS in the architecture's budget), int2's and the comparator's noise (both shaped by the loop),
the OTAs' flicker (the preamp's is cancelled by CDS) and mismatch, since the bench runs nominal devices.

### The other benches

| Row (bench) | Worst figure and where (CI run) | Limit | Margin | Wall time a run, runs (s) |
|---|---|---|---|---|
| ratio (ratio.sp, 40 seeds a point, drawn core) | 10.101, the 3 sigma bound at slow, -40 C, fast speed; 8 bounds from 9.911 to 10.101 | 9.8 to 10.2 | 0.099 | 2 to 6, 160 |
| residual (residual.py, held operating points, drawn core) | 0.161 C at fast, low-power; 0.147 to 0.161 C | 0.5 C | 0.34 C | 16 to 20, 6 |
| pm_loop (stability.sp) | 61.1 deg at fast, fast speed; 61.1 to 81.7 | 55 deg | 6.1 deg | 124 to 153, 6 |
| pm_preamp, pm_int1, pm_int2 (worse phase) | 73.6, 63.6 and 58.1 deg, all at fast, fast speed | 55 deg | 3.1 deg | (same runs) |
| pm_bias (the core current's loop) | 73.7 deg at slow, low-power | 55 deg | 18.7 deg | (same runs) |
| cm_mismatch_loop, _preamp, _int1, _int2, op_mismatch_bias | 2.08, 1.81, 7.14 (fast, low-power), 5.69 and 0.0092 mV | 10 mV | 2.9 mV | (same runs) |
| startup (10 us and 1 ms ramps, clock 50 us late, speed toggle) | 56.65 us at slow, low-power; 18.3 to 56.65 us | 100 us | 43 us | 360 to 569, 6 |
| rstb_in_reset (startup bench, from 0.8 V of supply) | 17.0 mV at slow, low-power; 0.012 to 17.0 mV | 250 mV | 233 mV | (same runs) |
| settling (settle.sp, slow, 125 C) | 6.3e-5 % | 0.05 % | all | 111 to 129, 2 |
| core_ratio (signoff/sensor_core.toml, extracted, no mismatch) | 10.000 at every corner and both speeds | 9.8 to 10.2 | 0.2 | seconds |
| core_i2 (the same, tt) | 40.50 uA | 36 to 44 uA | 3.5 uA | seconds |

The preamplifier's gain error is inside the architecture's 0.25 % at every point measured: -0.16 to
-0.22 % (signoff sim settle at tt, 27 C and slow, 125 C, both speeds, slow, -40 C, low-power, and both
1.62 V, 125 C crossings, schematic with the drawn core extracted; doc/design-notes.md).

### The on-chip reference's benches

cells/reference.spice has its own benches and rows at the end of signoff/sonde.toml (ref_value,
residual_internal and its seeds and goal rows, ref_line, pm_ref, pm_refbuf, ref_startup, ref_current_fast
and _lp, ref_off, ref_off_supply, ref_noise) and a planted fault (the PTAT resistor a unit short, which
fails ref_value). They were run with `signoff sim` at each corner, not yet in a CI run; the figures are in
doc/datasheet.md. Each deck bench takes 1 to 40 s. The residual_internal bench takes about 170 s a run on
one core (the trim search, then eight held temperatures at three codes), so its six corner runs and the
20 seeds of its seeds row add some 75 minutes of CPU to CI, about 10 minutes of wall time on eight cores.
ref_noise misses its limit at every corner (doc/design-notes.md).

### CI's time

CI took 5134 s: signoff/sonde.toml's spec stage 3675 s and its three planted faults 1406 s (the model
fault runs the model bench again, with its own chain run, at each corner at low-power). Read from the run
folders' file times, the stage's 200 runs added up to 27162 s of wall time on eight cores (3395 s if
packed perfectly): chain 16823 (12 runs of 892 to 2278 s; signoff runs tt, 27 C twice at each speed, once
for each of its two chain rows, on the same deck), model 5594 (6 runs, each with its own chain run),
startup 2737, stability 825, ratio 505, flow 330, settle 240, residual 105 and logic 3. signoff starts
runs in the order of the locked rows, so the model's runs start once the chain's first wave is done. The
same chain deck takes more CPU while eight chains share the machine: 1463 to 1477 s at tt, 27 C, fast
speed in the chain bench's first wave, 908 s in the model bench's run later.

Every clocked bench pays the clock generator's edges, and the tt, -40 C chains take a third more
timepoints than at 27 C. The clock generator variants and the solver settings tried against that, and
why none was taken, are in doc/design-notes.md ("CI over 45 minutes"). Every planted fault was caught in
this run: the sensor loop's compensation at a tenth of its width fails pm_loop, the preamplifier's C1
units drawn a tenth as wide fail resolution_lp, the decimator's combs taken one clock late fail
logic_bench, and M1's gate taken to the g2 track fails the core's LVS.

Other figures:

| Figure | Value | Run | Source |
|---|---|---|---|
| Crossings (ff at 1.62 V, 125 C; passives against transistors) | every row met: ratio, settle, stability and startup on the final circuits (signoff sim benches/crossings.toml on e635993), the chain at 0.217 to 0.259 %FS at both 1.62 V, 125 C points with the plated flops (on d4a81a7, before the OTA's speed switch): doc/crossings.md | the runs named in doc/crossings.md | schematic, drawn core extracted |
| Chain density offset over seeds 1 to 10, tt, 27 C, fast | mean -0.046 %FS, standard deviation 0.345 %FS | `make offset-mismatch` on commit 41d1761 (the previous core) | schematic, drawn core extracted |
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |

## Commands

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Set up a fresh machine and run the main job: one window of the whole chain at tt, 27 C, fast speed (the
chain bench through benches/convert.toml, which holds no row). It builds the venv and the core's layout,
prints the chain's progress every 5 % of the run (some 11 minutes on an idle machine), then the density,
the density expected from 8 dVbe / Vref, the temperature read and the model's agreement, and writes
doc/chain_tt_fast.png with the integrators and the bitstream. It fails only when the run fails:

    make convert

Run the whole chain with the decimator's RTL in the same ngspice run (d_cosim on Icarus) through the
first valid code, and check that code against the bit-true sinc3 on the run's own bitstream (some three
hours on one core; `CLOCKS=60` stops it 60 clocks after the restart, to check the connections):

    make full-conversion

Run the whole chain over ten mismatch seeds at tt, 27 C, fast speed and print each seed's density offset
and their spread (`JOBS=4` runs four seeds at once):

    make offset-mismatch

Run the decimator's logic bench (about 5 s) or its flow (330 s on one core in the CI run of bc5854c):

    signoff sim signoff/sonde.toml logic
    signoff sim signoff/sonde.toml flow

Route the decimator again and rewrite flow/decimator_current.csv, the current that the supply rows add
(the flow bench in CI fails if a fresh report is more than 10 % off it):

    make decimator-flow

Write the datasheet's characteristics table and plots from the last `make test` (build/signoff/sonde):

    make datasheet RUN="CI run of commit ..."

Regenerate the logic bench's cases after a change of the model:

    python3 benches/logic_cases.py

Run the tests (pytest, then the core's layout, then `signoff run` whole on signoff/sensor_core.toml and
signoff/sonde.toml):

    make test

## Pending

signoff/pending lists every row not met and every part not built yet, with its reason. CI prints it.
