# Crossings

The specification's corners put the slow transistors at the lowest supply and coldest temperature, and
the fast ones at the highest supply and hottest temperature. The crossings below are the other ends that
its ranges allow. Each block's shortest bench was run once at each, at fast speed, on nominal devices:

    make crossings

It runs the ratio (sensor core, loop amplifier, bias), settle (preamplifier and first integrator),
stability (every OTA in its loop) and startup (bias, sensor and clocks) benches, and the whole chain at
both 1.62 V, 125 C points at both speeds, through
benches/crossings.toml, which adds these corners to the project's configuration. Slow and cold is the
slow corner itself, which CI runs. The comparator has no bench shorter than the whole chain, so it was
not run at the crossings.

| Crossing | Process, supply, temperature, passives |
|---|---|
| fast_low_supply | ff, 1.62 V, 125 C, resistors and capacitors low |
| slow_passives_low | ss, 1.62 V, -40 C, resistors and capacitors low |
| fast_passives_high | ff, 1.98 V, 125 C, resistors and capacitors high |

## Results

From one run of `make crossings` on the tree of commit 6e241ee less its last change to the startup
bench (the drawn core extracted from its layout, every other block schematic). The startup bench's
rstb_in_reset_mv was taken afterwards on 6e241ee by `signoff sim benches/crossings.toml startup --corner
fast_low_supply --at speed=1 --samples 0` (0.0099 mV); the other two crossings' figures for it come from
the first run, which judged rstb from the start of the ramp. The settle bench runs at 125 C at every
corner, as its row asks.

| Figure (limit) | fast_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|
| ratio (9.8 to 10.2) | 10.000 | 10.000 | 10.000 |
| I1, I2 (uA) | 4.55, 45.5 | 4.81, 48.1 | 3.41, 34.1 |
| sensor gate common mode (mV) | 729 (176 on the last core) | 376 | 1099 |
| I2 R2, drop_mv | 317 | 306 | 318 |
| tail headroom over vdsat (mV) | 177 | 98 | 222 |
| int1 settling error, % (0.05) | 1.5e-5 | 6.4e-5 | 6.3e-5 |
| preamp settling error, % | 0.000095 | 0.00013 | 0.015 |
| preamp gain error, % | -0.275 (was -1.04) | -0.212 | -0.261 at 125 C (was -0.95) |
| pm_loop, deg (55) | 63.3 | 64.4 | 69.1 |
| pm_preamp, pm_int1, pm_int2, deg (55) | 75.0, 66.1, 59.4 | 73.3, 69.8, 60.4 | 84.1, 68.4, 62.1 |
| pm_bias, deg (55) | 77.3 | 74.4 | 77.6 |
| cm_mismatch loop, preamp, int1, int2, mV (10) | 0.16, 0.04, 3.1, 2.5 | 0.11, 0.12, 0.52, 0.83 | 0.28, 5.9, 4.1, 1.6 |
| startup, us (100) | 13.6 | 23.5 | 8.95 |
| rstb_in_reset, mV (250) | 0.0099 | 30.6 | not rerun |

The preamp gain error of the slow_passives_low column is taken at 125 C (the settle bench's
temperature); the other figures of that column are at -40 C.

The whole chain at the two 1.62 V, 125 C points, density error against 8 dVbe / Vref on the row's window
(limit 0.5 %FS), one rstb release in every run:

| Point | Fast speed | Low-power |
|---|---|---|
| ff, 1.62 V, 125 C | 0.228 %FS | 0.253 %FS |
| ss, 1.62 V, 125 C, low passives | 0.217 %FS (0.726 on the last OTA) | 0.241 %FS (0.179) |

The same four runs again after the clock generator's flops gained their 12 fF plates and rstb its gate
on rst_n (signoff sim benches/crossings.toml chain --corner C --at speed=S --at temp=125 --samples 0 on
commit d4a81a7, one rstb release in every run): 0.2279 and 0.2588 %FS at ff, 1.62 V, 125 C (fast speed,
low-power), 0.2169 and 0.2415 %FS at ss, 1.62 V, 125 C with low passives. The other benches were not run
again at the crossings after that change.

signoff sim exits non-zero for these four runs, because the supply rows (tt only in the
specification's configuration) are also printed at these points: 543 and 538 uA at fast speed, 214 and
198 uA at low-power. They are not rows at a crossing.

After that, the OTA gained its speed switch, longer pmos cascodes and wider sinks (doc/design-notes.md,
"Preamplifier gain error at a quarter bias and at 1.62 V, 125 C"). The settle bench then gave a preamp
gain error of -0.213 % at fast_low_supply (a hand run of signoff's settle deck) and -0.217 % at ss, 1.62 V,
125 C with low passives (signoff sim benches/crossings.toml settle --corner slow_passives_low --at speed=1
--at temp=125 --samples 0), both on the final OTA, schematic with the drawn core extracted. Neither the
chain nor the other benches were run at the crossings on that OTA.

The benches (not the chain) again on commit 29f266a, with the plated flops and the OTA's speed switch
(signoff sim benches/crossings.toml BENCH --corner C --at speed=1 --samples 0, for ratio, settle,
stability and startup at each crossing; schematic, drawn core extracted). Every row was met:

| Figure (limit) | fast_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|
| ratio (9.8 to 10.2) | 10.000 | 10.000 | 10.000 |
| I1, I2 (uA) | 4.55, 45.5 | 4.80, 48.0 | 3.41, 34.1 |
| sensor gate common mode (mV) | 729 | 381 | 1099 |
| tail headroom over vdsat (mV) | 176 | 93 | 222 |
| int1 settling error, % (0.05) | 6.3e-5 | 0 | 6.3e-5 |
| preamp gain error at 125 C, % | -0.213 | -0.217 | -0.153 |
| pm_loop, deg (55) | 63.0 | 66.5 | 69.0 |
| pm_preamp, pm_int1, pm_int2, deg (55) | 72.4, 64.5, 58.3 | 73.1, 71.3, 62.6 | 82.4, 67.8, 61.9 |
| pm_bias, deg (55) | 77.3 | 74.4 | 77.6 |
| cm_mismatch loop, preamp, int1, int2, mV (10) | 0.19, 0.74, 4.2, 3.7 | 0.81, 0.57, 0.92, 1.5 | 0.84, 7.6, 5.4, 2.5 |
| startup, us (100) | 21.1 | 32.8 | 15.8 |
| rstb_in_reset, mV (250) | 0.012 | 7.2 | 0.016 |

## On-chip reference

The reference's short benches (ref_trim, ref_stability, ref_startup, ref_current) were run once at each
crossing, fast speed, nominal devices, by `signoff sim benches/crossings.toml BENCH --corner CORNER
--at speed=1 --samples 0` (not part of `make crossings`). Every row held:

| Crossing | Vref after trim (V) | pm_ref (deg) | pm_refbuf (deg) | Start-up (us) | Supply on (uA) | Into vref, off (nA) | Supply off (nA) |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 125 C, low passives | 0.90026 | 65.6 | 69.2 | 28.8 | 13.00 | 0.25 | 7.53 |
| ss, 1.62 V, -40 C, low passives | 0.89974 | 56.1 | 67.7 | 23.0 | 14.19 | 0.005 | 0.04 |
| ff, 1.98 V, 125 C, high passives | 0.90129 | 67.4 | 70.8 | 48.1 | 10.19 | 0.25 | 7.59 |

The bandgap loop's margin is thinnest at ss with low passives (56.1 deg against 55), where the core's
resistors are smallest and its crossover highest.

## What misses

Nothing at the crossings misses a row. The preamplifier's gain error at 1.62 V and 125 C is -0.213 and
-0.217 % on the final OTA, inside the 0.25 % that the architecture budgets (-0.275 and -0.261 % in the
table above, on the OTA before). The tail's headroom over its vdsat at ss, 1.62 V, -40 C with low
passives is 93 mV on 29f266a (98 mV before), 7 mV short of the architecture's 100 mV; the ratio there is
10.000. cm_mismatch_preamp at ff, 1.98 V, 125 C with high passives reads 7.6 mV, the closest to its 10 mV.
