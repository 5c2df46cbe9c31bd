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

The OTA is drawn the same way (layout/ota.tcl), 91.4 by 190.6 um, in one column mirrored about the input
pair's axis. From the bottom: the CMFB capacitors (Cs1 and Cs2 abutted on the axis, Cc1 and Cc2 outside
them), the CMFB switches in an nmos and a pmos row, the sinks (ABBAABBA) with the output capacitors at
their sides, the nmos cascodes (ABBA), the tail with the vbn diode and XMnc at its centre, the input pair
(dummy, ABBA, dummy), the pmos cascodes and the top sources (each interleaved ABBA...), and on top the
pmos bias row with the cascode replicas and the pmos replica's speed bypass. Every row sits on one shared guard ring,
and every net that leaves a row climbs on its own metal3 riser. `make layout` writes
build/layout/ota.gds and doc/ota.png.

![OTA layout](doc/ota.png)

signoff/ota.toml signs the drawn OTA off alone: DRC, LVS against cells/ota.spice, capacitance
extraction, and the OTA's DC gain on the extracted netlist (at least 72 dB, biased as the preamplifier's,
every corner and both speeds), with a planted layout fault that LVS must catch. signoff/sonde.toml still
simulates the OTA's schematic: with the extraction in every bench, the chain at slow, fast speed restarted
itself (signoff/pending, ota_extracted_in_benches), and the OTA's DC gain is under 72 dB at slow
(signoff/pending).

## Results

All figures below come from one run of CI (`bash .ci/run` on a clean clone of commit d81d9ba, empty HOME,
CI=true, eight cores), unless a row names another run: `signoff run` whole on signoff/sensor_core.toml,
signoff/ota.toml and signoff/sonde.toml. Every analog block is on transistors with junction areas; the
sensor core is its drawn layout, extracted with capacitance only, and every other block is schematic with
estimated wire loads. Options: Gear integration, klu, ngspice's default tolerances, one thread a run.
signoff/sensor_core.toml printed SIGNOFF PASS (DRC, LVS, extraction, core_ratio at every corner and both
speeds, core_i2 at tt, its planted layout fault caught). signoff/ota.toml printed SIGNOFF OPEN: DRC, LVS,
extraction and its planted layout fault passed, and ota_gain at slow is on the pending list.
signoff/sonde.toml printed SIGNOFF OPEN: 41 of its 43 rows were met, the two that failed
(chain_timepoints and ref_noise) are on the pending list, and its four planted faults were caught. CI took
3899 s of wall time with ten whole-chain runs, past the 45 minutes aimed at and the specification's
30-minute aim (below, "CI's time"). The datasheet's generated sections come from this run.

### The whole chain

Density error is |density - 8 dVbe/Vref| in % of full scale over the window of 32 settling and 256
weighted cycles; its limit is 0.5 %FS. The reset is released at 40 us. Every run had one rstb release.
Nine had no comparator decision against the sign of an int2 output over 5 mV; at slow, fast speed one bit
in 242 went against an int2 output of +71 mV (doc/design-notes.md, "A bs bit lost at slow, fast speed").
Supply is the analog block's
current over the window plus the routed decimator's (6.44 uA fast, 1.64 uA low-power, from the flow
bench's power report at typical, flow/decimator_current.csv). Each point is simulated once: the chain
bench (benches/chain.py) runs benches/chain.sp, then the model's block runs at the same corner, and prints
the model's density against that same run (agreement). Emitters is emitter_settle_uv, how far e2 - e1
moves over the 100 ns before the preamplifier samples it.

| Corner | Speed | Density error (%FS) | Density / expected | dVbe (mV) | Supply (uA, analog + digital) | Emitters (uV) | Agreement (%FS) | Timepoints a period | Transient CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | fast | 0.105 | 0.4153 / 0.4163 | 46.82 | 288.1 + 6.44 | 1.17 | 0.024 | 250.3 | 2166 |
| tt, 1.8 V, 27 C | fast | 0.114 | 0.5354 / 0.5366 | 60.35 | 344.4 + 6.44 | 1.81 | 0.030 | 187.4 | 1102 |
| tt, 1.8 V, 125 C | fast | 0.129 | 0.7119 / 0.7132 | 80.21 | 422.6 + 6.44 | 5.50 | 0.030 | 186.7 | 1016 |
| tt, 1.8 V, -40 C | low-power | 0.087 | 0.4155 / 0.4163 | 46.82 | 135.5 + 1.64 | 0.02 | 0.018 | 260.8 | 2004 |
| tt, 1.8 V, 27 C | low-power | 0.126 | 0.5353 / 0.5366 | 60.35 | 149.8 + 1.64 | 0.02 | 0.048 | 204.9 | 1009 |
| tt, 1.8 V, 125 C | low-power | 0.142 | 0.7118 / 0.7132 | 80.21 | 170.0 + 1.64 | 0.07 | 0.055 | 198.2 | 980 |
| slow (ss, 1.62 V, -40 C) | fast | 0.110 | 0.4153 / 0.4164 | 46.83 | 231.5 + 6.44 | 9.31 | 0.006 | 185.0 | 1136 |
| slow (ss, 1.62 V, -40 C) | low-power | 0.094 | 0.4155 / 0.4164 | 46.83 | 112.4 + 1.64 | 0.03 | 0.024 | 195.6 | 1066 |
| fast (ff, 1.98 V, 125 C) | fast | 0.124 | 0.7123 / 0.7135 | 80.25 | 590.3 + 6.44 | 3.17 | 0.036 | 188.7 | 1324 |
| fast (ff, 1.98 V, 125 C) | low-power | 0.125 | 0.7123 / 0.7135 | 80.25 | 234.2 + 1.64 | 0.01 | 0.030 | 200.3 | 1249 |

- function_tt is met at its four points (0.087 to 0.142 %FS), chain_corners at its six (0.094 to
  0.126 %FS).
- model_agreement (0.3 %FS) is met at all six chain_corners points (0.006 to 0.048 %FS), read from the
  chain bench.
- supply_fast (350.8 uA) and supply_lp (151.4 uA) are met at tt, 1.8 V, 27 C.
- chain_timepoints is missed at tt, low-power (204.9) and fast, low-power (200.3); met at slow (185.0 and
  195.6) and at fast speed everywhere (signoff/pending).
- The emitters' budget (1 uV) is missed at fast speed: 9.31 uV at slow, 5.50 uV at tt, 125 C. The density
  rows do not see it, because the expected value takes the same samples; after the two-point trim it moves
  the reading by at most 5.3 mK at tt and 26 mK with slow's figure of an earlier run, 9.2 uV
  (doc/design-notes.md, "Emitters still moving at the end of ph2 at fast speed"; signoff/pending).

The reading: the chain's temperature read with the nominal constants (T = 566.975 mu - 273.15) is 2.3 to
5.7 K above the die before trim (dVbe itself reads 60.35 mV at 27 C against (kT/q) ln 10 = 59.56 mV,
the diodes' own remainder, most of it a scale error that the trim removes); trimmed on tt's -40 and 125 C runs, tt at 27 C reads 0.164 K (fast) and
0.264 K (low-power) low. Over ten mismatch seeds at tt, 27 C, fast speed (`make offset-mismatch JOBS=4` on
commit c2ea2a7, whose circuits are those of this run but for the bias's OTA current units) the reading spread over 28.74 to 32.73 C, standard
deviation 1.30 K, which the two-point trim takes out. The datasheet's section "Accuracy of the reading"
gives each point.

The datasheet (doc/datasheet.md) gives these as minimum, typical and maximum, with the plots
doc/density_error.png, doc/supply_current.png and doc/resolution.png, all generated from this run's
build folder by doc/datasheet.py (`make datasheet RUN="..."`).

### The decimator

From the same CI run: the logic bench (RTL in Icarus, with Verilator's lint) and the flow bench (routed
netlist).

| Row (bench) | Figure | Limit | Wall time (s) |
|---|---|---|---|
| logic_bench (logic) | 0 failed of 54 codes over 12 cases, both speeds, restarts | 0 | 4 |
| logic_reset (logic) | 0 unknown outputs after reset | 0 | (same run) |
| flow_violations (flow) | 0 | 0 | 365 |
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
own runs at the corner and speed, and runs no chain; the chain bench runs the same block runs beside its
transient and compares the model with that run:

| Block run | What it gives | CPU in the CI run's model bench, six points (s) |
|---|---|---|
| capacitors (AC run of each cap_mim_m3_1 size used in cells/preamp.spice, modulator.spice and ota.spice) | C1, C2, Cs1, Cr1, Ci1, Cs2, Cu2, Cw2, Ci2 and the OTA's Co at that corner | 0.2 |
| sensor (held operating point, an ammeter in each leg, each emitter loaded by C1, then .noise) | dVbe, I2 / I1, the emitters' noise spectrum | 2.4 to 5.0 |
| OTA (the preamp's, int1's and int2's OTAs at held operating points, AC and .noise) | DC gain, unity-gain frequency, input capacitance, input noise | 3.0 to 4.8 |
| comparator (200 cycles at 1 MHz on a ramp of -3 to 3 mV and back at 0.8 V) | offset and the width of its band of uncertain decisions | 27.8 to 29.8 |

Resolution is the rms temperature of 32 conversions through the bit-true sinc3 (model/sonde/sinc3.py),
pooled over seeds 1 to 4, in kelvin of the model's own slope. Agreement is |model density - the chain's
density| over the window of 32 settling and 256 weighted cycles, with the model noise-free, as the
transient is; it is the chain bench's figure (benches/chain.py), at the six points of chain_corners.
From the CI run (schematic with the drawn core extracted; resolution is an estimate):

| Point | resolution_mk (white, flicker) | Conversion | agreement_pct | Chain / model density |
|---|---|---|---|---|
| tt, 27 C, fast | 17.19 (11.13, 13.11) | 1.024 ms | 0.030 | 0.535429 / 0.535732 |
| tt, 27 C, low-power | 14.81 (7.01, 13.04) | 8.192 ms | 0.048 | 0.535308 / 0.535792 |
| slow, fast | 15.25 (8.92, 12.37) | 1.024 ms | 0.006 | 0.415274 / 0.415213 |
| slow, low-power | 13.59 (5.72, 12.33) | 8.192 ms | 0.024 | 0.415455 / 0.415698 |
| fast, fast | 19.77 (14.33, 13.63) | 1.024 ms | 0.036 | 0.712270 / 0.712633 |
| fast, low-power | 16.19 (8.89, 13.53) | 8.192 ms | 0.030 | 0.712270 / 0.712573 |

resolution_fast (100 mK) and resolution_lp (30 mK) are met at every corner, and the stretch row (10 mK)
is missed, because the sensor's flicker noise alone gives 12 to 14 mK (doc/design-notes.md,
"Resolution: the sensor's flicker noise is most of it"). model_agreement (0.3 %FS) is met at every
corner and both speeds (0.006 to 0.048 %FS); at tt, -40 and 125 C the chain bench reads 0.018 to 0.055 %FS
(no row).


Noise at tt, 27 C, low-power, per sample at dVbe (estimate, CI run): sensor 33 uV, preamp kT/C 46 uV,
preamp OTA 66 uV, int1 kT/C 32 uV, int1 OTA 34 uV, total 98 uV, against the architecture's budget of
90 uV (110 uV at tt, fast speed, 125 and 142 uV at fast; met at slow, 80 and 88 uV; signoff/pending). The
preamp's gain error from its OTA is -0.145 % there (-0.158 % at fast speed), and its settling error
4.0e-6 %; at slow, fast speed it is -0.286 %, past the 0.25 % budget, with the preamp's OTA at 67.2 dB
(signoff/pending).

![noise estimates](doc/model_noise_tt_lp.png)

The plot was made with `build/venv/bin/python benches/model_plot.py DIR doc/model_noise_tt_lp.png "..."`
from the CI run's model folder at tt, low-power (build/signoff/sonde/spec/model/tt_speed_0).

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
| ratio (ratio.sp, 40 seeds a point, drawn core) | 9.907, the 3 sigma bound at slow, -40 C, fast speed; 8 bounds from 9.907 to 10.092 | 9.8 to 10.2 | 0.107 | 2 to 6, 160 |
| residual (residual.py, held operating points, drawn core) | 0.161 C at fast, both speeds; 0.147 to 0.161 C | 0.5 C | 0.34 C | 14 to 23, 6 |
| pm_loop (stability.sp) | 61.1 deg at fast, fast speed; 61.1 to 81.4 | 55 deg | 6.1 deg | 132 to 202, 6 |
| pm_preamp, pm_int1, pm_int2 (worse phase) | 73.6, 63.6 and 58.1 deg, all at fast, fast speed | 55 deg | 3.1 deg | (same runs) |
| pm_bias (the core current's loop) | 73.7 deg at slow, low-power | 55 deg | 18.7 deg | (same runs) |
| cm_mismatch_loop, _preamp, _int1, _int2, op_mismatch_bias | 2.05, 2.53 (slow, fast speed), 7.09, 5.64 (fast, low-power) and 0.0091 mV | 10 mV | 2.9 mV | (same runs) |
| bias_speed_ratio (bias_speed.sp: full over low-power current of ib0 to ib3, each into its OTA's diode) | 0.32 % from 4 at slow; 0.23 to 0.32 % | 5 % | 4.7 % | under 1, 3 |
| startup (10 us and 1 ms ramps, clock 50 us late, speed toggle) | 55.4 us at slow, low-power; 18.25 to 55.4 us | 100 us | 44.6 us | 417 to 777, 6 |
| rstb_in_reset (startup bench, from 0.8 V of supply) | 18.0 mV at slow, fast speed; 0.012 to 18.0 mV | 250 mV | 232 mV | (same runs) |
| settling (settle.sp, slow, 125 C) | 6.3e-5 % | 0.05 % | all | 169 to 182, 2 |
| core_ratio (signoff/sensor_core.toml, extracted, no mismatch) | 10.000 at every corner and both speeds | 9.8 to 10.2 | 0.2 | seconds |
| core_i2 (the same, tt) | 40.47 uA (fast speed) and 40.50 uA (low-power) | 36 to 44 uA | 3.5 uA | seconds |

The preamplifier's gain error is inside the architecture's 0.25 % at every point measured with the
settle bench: -0.16 to -0.22 % (signoff sim settle at tt, 27 C and slow, 125 C, both speeds, slow, -40 C,
low-power, and both 1.62 V, 125 C crossings, schematic with the drawn core extracted; doc/design-notes.md).
The model bench's figure from the OTA's DC gain at its held operating point is -0.286 % at slow, fast
speed (signoff/pending, budget_preamp_gain_error).

### The on-chip reference's benches

cells/reference.spice (a leaf, not yet inside sonde: signoff/pending, sonde_refon_trim_pins) has its own
benches and rows at the end of signoff/sonde.toml and a planted fault (its PTAT resistor a unit short,
which fails ref_value). From the CI run (schematic; the residual bench with the drawn sensor core
extracted), every corner and both speeds unless named:

| Row | Figure | Limit |
|---|---|---|
| ref_value (trim search at 27 C) | 0.8992 to 0.9007 V | 0.900 V +/- 0.2 % |
| residual_internal, and its goal | 0.158 to 0.199 C | 0.5 C (goal 0.25 C) |
| residual_internal_seeds (20 seeds at tt, fast speed, each trimmed) | 0.149 to 0.360 C | 0.5 C |
| ref_line (1.62 to 1.98 V, 27 C) | 0.103 to 0.177 mV | 0.3 mV |
| pm_ref, pm_refbuf | 57.8 deg (slow), 67.8 deg (tt, low-power) | 55 deg |
| ref_startup | 26.1 to 36.9 us | 100 us |
| ref_current_fast, ref_current_lp (tt) | 11.99 and 11.73 uA | 20 and 15 uA |
| ref_off, ref_off_supply (fast, refon low) | 0.25 nA into vref, 7.6 nA from vdd | 10 and 100 nA |
| ref_noise (low-power, through sinc3 at R = 2048, an estimate from .noise) | 78.8 to 85.2 uV | 30 uV, missed (signoff/pending) |

ref_noise is missed at every corner: 93 % of it is the pnp units' flicker noise on the kit's card
(doc/design-notes.md). The seeds' figures differ from the 0.136 to 0.330 C of the CI run of 5b76d85
because the bias's added devices take their own mismatch draws, which moves every later device's draw of
the same seed; each seed's trim code is the same. The residual_internal bench takes 3 to 5 minutes a run
(the trim search, then eight held temperatures at three codes), so its six corner runs and 20 seeds add
the most of the reference's time to CI.

### CI's time

CI took 3899 s on eight cores: signoff/sonde.toml's spec stage 3066 s and its four planted faults 752 s;
the venv, pytest, the layouts and the sensor core's and OTA's sign-offs took the rest. It ran ten
whole-chain decks in all, one at each point of function_tt and chain_corners (.ci/run counts them in the
run's folders). No other simulation ran on the machine during it. The 45 minutes aimed at are missed by some 20 minutes and
the specification's 30-minute aim by 35.

Read from the run folders' file times, the stage's 258 runs took, each from its first file to its last:
chain 985 to 2173 s (10 runs, 13110 s in all), startup 417 to 777 s (6, 3623), residual_internal 154 to
247 s (26, 4549), stability 132 to 202 s (6, 1011), ratio 492 s over 160 runs, flow 365, settle 351 over
2, model 36 to 42 s (6, 233), residual 110 over 6, and the reference's other benches and bias_speed under
a minute each. Eight chains start together; the two fast-corner chains start when the first two of those
finish, some 17 minutes in, and end some 37 and 39 minutes in, after the two tt, -40 C chains (2004 and
2166 s of transient CPU, the longest). The startup bench and then the reference's residual bench (six
corner runs and 20 seeds) take the freed cores and make the stage's tail, which ends 51 minutes in. The
same ten chains took 793 to 1629 s each in the CI run of 79da0aa: at about the same timepoints a period
(187.3 and 187.4 at tt, 27 C, fast speed) each took 6 to 63 % more transient CPU this time. The planted
faults' stability runs took 202 to 283 s each against the spec stage's 132 to 202.

The last CI run, on a clean clone of 7dfd696 (whose circuits are those of d81d9ba; the bias-speed bench
only computes its worst ratio more simply), took 3162 s: spec stage 2750 s, planted faults 324 s, every
row's figure the same as above to the last digit, the ten chains 968 to 1981 s of transient CPU each.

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
| Chain density offset over seeds 1 to 10, tt, 27 C, fast | -0.42 to +0.33 %FS, mean -0.077 %FS, standard deviation 0.232 %FS; the reading 28.74 to 32.73 C, standard deviation 1.30 K (nominal devices 30.43 C). At seeds 1, 5, 6, 8 and 10 the chain bench stopped after the chain's figures, in the model's comparator run (doc/design-notes.md, "Chain bench under mismatch") | `make offset-mismatch JOBS=4` on commit c2ea2a7, whose circuits are those of the CI run but for the bias's OTA current units | schematic, drawn core extracted |
| A decimated code from the transistors, `make full-conversion` (tt, 27 C, fast speed, the decimator's RTL in the same ngspice run through d_cosim on Icarus) | code 8984069 at the first valid strobe, clock 3072 after the restart as expected, equal to the bit-true sinc3 (model/sonde/sinc3.py) on the run's own bitstream (difference 0); 1651 ones in 3083 clocks, the RTL's monitor and the bitstream agreeing at every one of its 192 lines; density 0.535492 against 8 dVbe / Vref = 0.536567 over sinc3's window (0.107 %FS), the temperature read 30.38 C; 593275 timepoints (189.7 a period), 7081 s of CPU for the ngspice process (ngspice's own trantime figure 9251 s), 2 h 42 min of wall time with CI and other runs sharing the machine | a clean clone of 79da0aa, whose circuits are those of the CI run but for the bias's OTA current units (at tt, 27 C 0.2 % more full current) | schematic, drawn core extracted; decimator RTL |
| The main command, `make convert` | exit status 0; progress every 5 % of the run; density 0.535429 against 0.536567 expected, the temperature read 30.34 C (with the mean of the run's vref net; 30.42 C with the datasheet's nominal 0.9 V), agreement 0.030 %FS; doc/chain_tt_fast.png written; 23.5 minutes of wall time and 1391 s of transient CPU, with other chain runs sharing the machine | a clean clone of d81d9ba with an empty HOME | schematic, drawn core extracted |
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
first valid code, and check that code against the bit-true sinc3 on the run's own bitstream (about two hours
of CPU on one core, 7081 s on 79da0aa; `CLOCKS=60` stops it 60 clocks after the restart, to check the connections):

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

Run the tests (pytest, then the layouts, then `signoff run` whole on signoff/sensor_core.toml,
signoff/ota.toml and signoff/sonde.toml):

    make test

## Pending

signoff/pending lists every row not met and every part not built yet, with its reason. CI prints it.
