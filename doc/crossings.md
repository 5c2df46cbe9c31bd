# Crossings

The specification's corners put the slow transistors at the lowest supply and coldest temperature, and
the fast ones at the highest supply and hottest temperature. The crossings below are the other ends that
its ranges allow. Each block's shortest bench was run once at each, at fast speed, on nominal devices:

    make crossings

It runs the ratio (sensor core, loop amplifier, bias), settle (preamplifier and first integrator),
stability (every OTA in its loop) and startup (bias, sensor and clocks) benches through
benches/crossings.toml, which adds these corners to the project's configuration. Slow and cold is the
slow corner itself, which CI runs. The comparator has no bench shorter than the whole chain, so it was
not run at the crossings.

| Crossing | Process, supply, temperature, passives |
|---|---|
| fast_low_supply | ff, 1.62 V, 125 C, resistors and capacitors low |
| slow_passives_low | ss, 1.62 V, -40 C, resistors and capacitors low |
| fast_passives_high | ff, 1.98 V, 125 C, resistors and capacitors high |

## Results

From one run of `make crossings` on commit 41d1761 (sensor core extracted from its layout, every other
block schematic). The settle bench runs at 125 C at every corner, as its row asks.

| Figure (limit) | fast_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|
| ratio (9.8 to 10.2) | 9.843 | 10.000 | 10.000 |
| loop offset (mV) | -9.12 | 0.00 | 0.00 |
| sensor gate common mode (mV) | 176 | 343 | 683 |
| I2 R2, drop_mv | 572 | 270 | 464 |
| tail headroom (mV) | 285 | 209 | 440 |
| int1 settling error, % (0.05) | 1.5e-5 | 6.4e-5 | 6.3e-5 |
| preamp settling error, % | 0.00019 | 0.00022 | 0.013 |
| preamp gain error, % | -1.04 | -0.95 | -0.17 |
| pm_loop, deg (55) | 97.2 | 63.1 | 68.1 |
| pm_preamp, pm_int1, pm_int2, deg (55) | 82.7, 75.0, 68.8 | 78.8, 82.0, 72.2 | 90.0, 76.9, 71.8 |
| cm_mismatch loop, preamp, int1, int2, mV (10) | 0.01, 0.12, 2.2, 2.2 | 0.18, 0.51, 0.50, 2.3 | 0.14, 6.2, 5.5, 5.8 |
| startup, us (100) | 40.4 | 12.5 | 4.1 |

## What misses

At fast_low_supply the sensor loop leaves its range. The ff pnps' Vbe at 125 C is low, the current of
the constant-gm bias is high, and the supply is 1.62 V, so the loop must pull the pair's gates down to
176 mV, below the loop OTA's output range. Its gain falls (the 97 deg phase margin shows a loop with
little gain, not a better one), the loop keeps 9.1 mV of offset, and the ratio is 9.843 on nominal
devices, with no room left for mismatch. This crossing is listed in signoff/pending
(crossing_fast_low_supply) and is not mended yet. The likely repair is less tail drop in the replica
when the supply is low, or a loop OTA output stage that reaches nearer vss.

The preamplifier's gain error is about 1 % at 1.62 V and 125 C at both crossings that have that supply,
against the 0.25 % that the architecture budgets. It is a figure, not a row; the chain rows at the slow
corner (1.62 V, -40 C) are where such an error would show as a density error.
