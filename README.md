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

| Figure | Value | Run | Source |
|---|---|---|---|
| Behavioural loop, mu 0.35 to 0.75 | converts within 1e-4, integrators within 0.3 V per side | tests/test_loop.py | model |
| Bias currents at tt, 27 C, speed 1 | ibc 4.58 uA, ib0 9.39 uA, ib1 6.27 uA, ib3 4.20 uA | hand run of cells/bias.spice with diode loads | schematic |
| Bias core current at ss, 1.62 V, -40 C | ibc 2.88 uA | the same hand run | schematic |
| Sensor at tt, 27 C, speed 1 (real loop ota and clkgen, bench current sources for ibc and ib) | I1 3.914 uA, I2 39.14 uA, ratio 9.99995, I2 R2 264.2 mV, gates 0.715 / 0.712 V | hand run, 60 us transient averaged over its last 10 us | schematic |

No transistor-level row of the specification has been run yet. Every row stands in signoff/pending with
its reason.

## Commands

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run one conversion of the whole chain at tt, 27 C, fast speed. It prints the density and the temperature
it reads, and writes docs/chain_tt_fast.png with the integrators and the bitstream:

    make convert

Run the tests (pytest, then `signoff run signoff/sonde.toml` whole):

    make test

## Pending

signoff/pending lists every row not met and every part not built yet, with its reason. CI prints it.
