# Design notes

Design failures met while building sonde-delta, each with its cause and its fix.

## Bias start-up device failed its model check at the slow corner

The weak pull-up of the bias start-up was first a pfet_01v8 of W/L 0.42/20. At ss the kit's bin for that
size has a negative Pclm, and ngspice aborts the transient with a fatal parameter-check error. The device
is now L = 8, which falls in a bin that loads at ss. Hand run of cells/bias.spice with diode loads,
schematic.

## Bias currents came out of ratio at narrow widths

The OTA current mirrors in cells/bias.spice were first scaled by width alone from the 2 um reference at
L = 4. At widths under 1 um the narrow-width effect made ib3 8% and ib1 4% low against the reference.
Those widths were raised by the measured shortfall. Hand run at tt, 27 C, schematic: ibc 4.58 uA,
ib0 9.39 uA, ib1 6.27 uA, ib3 4.20 uA at speed 1.

## Comparator decisions wrong inside the modulator (open)

A hand run of the preamp and modulator with their OTAs, comparator and bs flop, driven by clkgen (tt,
27 C, speed 1, mu = 0.55, 50 us, bench sources for the emitters, vcm and bias), gave 6 wrong decisions in
25, the worst for an int2 difference of -0.12 V. The comparator alone decided inputs of 1, 50 and 125 mV of
either sign correctly. A rerun with a 2 ns maximum step instead of 20 ns gave a different int2 state, so the
simulation step is suspected but not shown. The cause is not found yet.

## Preamp gain 0.13 to 0.15 % low (open)

The same run gave the preamp's output 0.13 to 0.15 % below 8 (e2 - e1) at the end of ph1, though it had
settled to 0.004 %. The error is static, so the OTA's DC gain (near 72 dB) is the suspect. The same run
showed the OTA's output common mode 25 mV below vcmref.

## Sensor legs 2 % low at tt (open)

A hand run of the sensor with its loop ota and clkgen at tt, 27 C (bench current sources for ibc and ib)
gave I1 = 3.914 uA and I2 = 39.14 uA, so the tail delivers 43.1 uA against 44 uA. The tail mirror's
outputs sit at 0.30 V of Vsd while its diode sits at its Vsg, and that mismatch is the suspect. The ratio
itself came out at 9.99995.

## Sensor transient too slow for the ratio row (open)

The same run cost about 1.2 s of CPU per simulated microsecond, 73 s for 60 us. The ratio row needs 160
runs, so its bench must settle in a shorter window or start closer to the settled state.
