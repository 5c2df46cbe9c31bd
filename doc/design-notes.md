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

## Comparator decisions wrong inside the modulator

A hand run of the preamp and modulator gave 6 wrong decisions in 25, though the comparator alone decided
1 mV correctly. With the lean clock generator and Gear integration the chain showed the same fault: 33 of
249 decisions on an int2 output larger than 5 mV went the wrong way at tt, 27 C, fast, and 39 of 253 at
low-power (signoff sim chain, method=gear, reltol 1e-3). A hand run of clkgen and the comparator alone
(tt, 27 C, 150 random inputs from 1 to 200 mV behind 10 kohm and 0.5 pF) gave 46 wrong of 107 inputs
above 5 mV. In the waveform, the step that holds lat's rise was 0.9 ns long, and in it xn, xp, outn and
outp all fell together: the whole decision took less than one step, and the solver landed on either
side. The same run at reltol 1e-4 (trapezoidal) or with a 1 ns maximum step decided every input
correctly, so the circuit was sound and the simulation was not resolving it.

The comparator's tail is now a weak device (W/L 1/0.5) and each of xn, xp, outn and outp carries a
34 fF MIM plate, so the decision takes a few ns, which the step control follows. The same hand run then
gave 1 wrong of 107 (a 27 mV input), and its misses under 5 mV all lay on one side, from the bench's
one-sided kickback. The chain's own count is printed by the chain bench as comparator_wrong.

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

## Chain run too slow for signoff's time-out: the clock generator

The first clock generator delayed each phase edge by an RC on kit passives between kit inverters, and used
kit OR gates, multi-finger kit buffers and eight flops (435 MOSFETs). The chain at tt, 27 C, fast took
2342 s of CPU and 450 accepted timepoints a clock period, past signoff's 30-minute time-out. The
clock generator alone, driving 100 fF a phase, took 420 timepoints a period at reltol 1e-4 (hand run of
clkgen with kit models, 20 us). Counting where those timepoints fall showed that each edge event costs
about 40 to 50 of them, whatever its slope, so the count is set by the number of separate edge events a
period and by reltol, not by slow ramps alone.

The clock generator was redrawn with as few edge events as the phases need: the clock and two delayed
copies of it (D and 2D, each a long-channel inverter slewing a MIM plate and a plain inverter) feed one
NAND or NOR per phase copy, and each output is one wide device a side. It has three events for each
clock edge (advanced copy falls, late copy falls, the other phase rises) and seven flops. Timepoints are
listed in the README's results.

## Phase generator: a node name used twice

The first netlist of the new clock generator gave phase 1 stuck at 0.29 V. The restart counter's next-state
nodes were named n0 and n1, and n1 was also the phase-1 NOR output, so the counter's gate fought the NOR.
The counter's nodes are now c0 and c1.

## Flops clocked on the wrong edge at ff

With the delays' long-channel gates (about 130 fF) on the flops' clock node, clki's edges slowed at ff,
1.98 V, 125 C until the kit flops let data through on the falling edge: rstb rose after two cycles
instead of four, and spd changed half a period early (hand run of clkgen, ff, 20 us). The delays now take
their own inverter (clkd), and clki drives the flops and the phase gates only. The same run then gave
rstb's four-cycle restart and spd on the rising edge at tt, ss at 1.62 V and ff at 1.62 and 1.98 V.

## Trapezoidal ringing on the supply in the quiet part of each phase

With the lean clock generator the chain takes 20 ns steps between edge events, far longer than the time
constant of the 1 ohm supply source into the chain's capacitance. Under the trapezoidal rule that node
rang from point to point without decay: the supply current alternated between -243 and -407 uA and e1
between 679.9 and 680.3 mV on successive timepoints (signoff sim chain at tt, 27 C, fast, trapezoidal,
reltol 1e-3). The sampled dVbe read 60.88 mV, the drift before the sampling instant was 5.2 mV, and the
density error was 0.25 %FS at 27 C and 0.51 %FS at 125 C. The chain now integrates with Gear's second-order
method (method=gear in the configuration's [spice] options), which damps the stiff node. The same run
then gave a drift of 0.2 uV, dVbe 60.73 mV and 0.081 %FS at fast, 0.063 %FS at low-power.

reltol is left at ngspice's default of 1e-3. At 1e-4 the clock generator alone takes about three times as
many timepoints, because each edge event is resolved more finely. A chain run at 1e-4 with Gear was
started to compare the density and stopped after 40 minutes unfinished, so the two tolerances have not
been compared on the chain.

## The chain restarted itself at tt, -40 C, low-power: a clock edge crossed in one step

In the chain run at tt, -40 C, low-power, rstb fell at 662 us and rose again four cycles later, though
rst_n and speed were steady (signoff sim chain --corner tt --at speed=0 --at temp=-40). The same deck run
by hand to 700 us with the clock generator's nodes saved showed the cause: at the clock's rising edge at
654 us, all three speed flops (sp1, sp2, sp3, each with D = 0) went to 1 together, and their shift out
(sp2 and sp3 differing for a cycle) pulled go low for one cycle and rstb low for four. Inside sp1 the
master's stored node fell from 1.8 to 0.06 V within one 0.52 ns step that held the whole clock edge;
physically no flop can take a 1 with 0 at every input.

Normally ngspice lands on the clock source's breakpoint at the start of each edge and then takes steps of
0.1 ns and less through it. At some edges the source's next breakpoint (the end of its 1 ns rise) was evidently
missing from ngspice's table, as steps crossed it, and the first step after the edge matched a tenth of
the step before it: 0.5 to 2 ns at
low-power, where the quiet steps reach 160 ns. Counting steps that cross the clock's mid level in a hand
run to 240 us (tt, -40 C, low-power): 13 of 119 edges were crossed in steps over 0.2 ns, up to 2.0 ns,
and three edges had no point inside their ramp; at fast speed (40 ns quiet steps, tt, 27 C, 150 us) the
longest crossing step was 0.63 ns. Step control by truncation error does not catch this: after a long
quiet step its divided differences see little, and each kit device's own charge is below ngspice's
charge tolerance of 10 fC.

Tried first: a 34 fF MIM plate on the flops' clock and on each flop output, as on the comparator's nodes.
The same point then restarted earlier, at 234 us (signoff sim chain at tt, -40 C, low-power): the step
that crossed the edge was still accepted. The plates were removed. Tried: ngspice's minbreak option at
1e-15; the run's timepoints did not change at all.

Fix, in the chain bench: a second pulse source, loading only its own resistor, with one corner 1 ns
before each clock edge and its other corners on the clock's own. Each edge now starts from a step of at
most 1 ns, so the first step into it is 0.1 ns or less. Hand run to 240 us at tt, -40 C, low-power: no
edge crossed in a step over 0.4 ns, no edge without points inside it, no flop changed, and 3 % more
timepoints than without the guide (guide on the rising edges only; the bench guides both). The whole
chain bench with the guide on both edges (signoff sim chain, tt, low-power): at -40 C one release of rstb,
0.060 %FS, 263 timepoints a period, 1330 s of CPU; at 27 C 0.093 %FS and 211 timepoints a period, 13
more than the run without the guide, so chain_timepoints is now missed at low-power. The residual and
startup benches carry the same guide.

The residual bench, which runs the same clocks, gave 8.98 C at fast, fast speed before it carried the
guide, with dVbe at 0 and 75 C about 1.1 mV off the line of its neighbours; with the guide the same point
gives 0.711 C (CI runs of signoff run before and after). Those two temperatures' runs were very likely
crossing clock edges in single steps too; that was not examined point by point.

## Held operating points pulled off by leakage through 1 Tohm anchors

The stability bench follows design review R4: a clocked transient to steady state, the clock held in one
phase, and each capacitor-only node (CMFB control nodes, virtual grounds) anchored to its transient value.
Through 1 Tohm, switch leakage and gmin pulled the CMFB node 0.18 V and the virtual grounds about 0.1 V off
their transient values at tt; gmin stepping failed, the OTAs railed and the loop gains came out near 0.1
(signoff sim stability at tt, fast). The anchors are now 1 kohm in series with 1 MH: stiff at DC, absent
from the AC runs. Plain 1 Mohm anchors read 1 to 2 deg high at quarter bias. The held operating point
also leaves the comparator's latches and the flops metastable, and their crossover current moved vdd by
54 uV and int2's output common mode by 8.6 mV, so the supply is held at its transient value there. The
ratio bench, which takes no transient, anchors the loop OTA's CMFB node through 1/(2 Cs f), what the
switched capacitors look like when clocked, and bisects the anchor's voltage onto the CMFB's charge
balance; through 1 Tohm the node sat 40 mV off at -40 C from off-switch leakage.

## Sensor loop phase margin 38 deg at tt, fast

The stability bench gave the sensor loop 37.9 deg at tt, full bias (crossover 23.5 MHz), 30.5 deg at
fast and 53.3 deg at tt, quarter bias (signoff sim stability, schematic). A differential kick on g1 and
g2 in a plain transient, with no anchors, rang with a damping ratio of about 0.3, which agrees. The s1
node (R1 in parallel with 1/gm of M1) carries the loop OTA's 50/2.5 input gate, about 0.7 pF: a pole
near 30 MHz, with the OTA's fold-node pole near it. A trial with ideal capacitors of 1 and 2 pF on each
of g1 and g2 gave 63.6 and 72.6 deg at tt, fast (11 and 7.1 MHz crossover), 70.7 deg at fast with 2 pF.

Fix: a MIM capacitor on each gate, now in cells/sensor_loop.spice, the loop OTA with its compensation,
which the sensor and every sensor bench instantiate (the benches used to copy the sensor's wiring).
With 1.5 pF and the first core currents: 69.8 deg at tt, fast speed, 78.4 at tt, low-power, 66.3 at fast,
72.8 and 79.0 at slow (signoff sim stability, one point each, schematic). After the core current was
halved for the residual (below), the s1 pole moved down and 1.5 pF gave 60.2 and 57.1 deg at tt and fast,
fast speed; 2 pF gives 64.4, 68.1 and 66.6 deg at tt, fast and slow, fast speed, and 77 to 78 deg at
low-power (schematic core). A slip that puts both capacitors on g1 still gave 72.7 deg, so the planted
fault for this loop is a tenth of the width instead (38.6 deg at tt, fast speed).

## Sensor legs held off regulation through reset

The startup row was missed at low-power (126.9 us at tt, 121.4 at slow, 114 at fast; signoff sim
startup). rstb precharged the loop OTA's CMFB node for the whole reset (design review R5), so the loop's
outputs sat near the lower rail and I1 and I2 read 10 % and 2 % high until rstb rose, two and four cycles
after rst_n: 24 us at low-power. Each case was then reset release, restart and about 10 us.

Fix: the loop OTA's rstb is tied high in cells/sensor_loop.spice, so its CMFB runs from power-up and the
bias start-up alone brings the loop up. signoff sim startup then gave 14.1 us at tt, low-power, 5.35 us at
tt, fast speed and 23.8 us at slow, low-power; with the final core currents, 19.4 us at slow, low-power
and 6.8 us at fast, fast speed.

## Sensor tail headroom and I2 R2 at slow

The ratio bench at slow, -40 C (40 seeds) gave I2 R2 of 181.5 mV mean, against the 200 mV of design
review R7, and 108 mV of tail-mirror headroom. Moving the replica's tail stand-in from 7 to 10 or 11 Ru
and raising the core current 12 % gave 177 to 197 mV of headroom and 211 mV of I2 R2, but pulled the
loop's gate common mode to 236 to 267 mV at slow, 125 C, under the loop OTA's output range. 9 Ru was
taken, with 159 mV of headroom and 210 mV of I2 R2 (signoff sim ratio, slow, schematic).

## Residual of 0.59 C at tt and 0.77 C at fast: the pnps' high-injection bow

After the changes above the residual bench gave 0.590 C at tt, 0.771 C at fast and 0.489 C at slow (fast
speed, schematic). dVbe over VT ln 10 grows from 1.7 % at -40 C to 3 % at 125 C, and the trimmed reading
bows up at both ends. The kit's pnp model has a high-injection knee (ikf 0.39 mA a unit, with nkf 0.43
and ikf falling 0.25 %/K), which at 11 uA in each of Q2's units already adds about VT ln 1.02 to dVbe,
and more when hot, as the PTAT bias current rises too. Scaling only the core current gave 0.38, 0.34 and
0.29 C at tt and 0.50, 0.43 and 0.34 C at fast for 0.5, 0.4 and 0.3 of the current.

First attempt: 0.45 of a unit and Ru 145 um long. The current came out lower than in proportion, I2 R2 was
167 mV at slow, -40 C and the ratio's 3 sigma bound 9.769, a miss, with pm_loop 60.2 and 57.1 deg at tt
and fast, fast speed on 1.5 pF (signoff sim ratio and stability, schematic).

Fix: the core current is half a unit of the bias (about 2.1 uA a tail unit at tt, so I2 is 19 uA), and
Ru is 165 um long instead of 58, so that I2 R2 stays at 210 mV at slow, -40 C. The residual is now 0.36,
0.31 and 0.46 C at tt, slow and fast (signoff sim residual, both speeds, extracted core).

## Residual bench: transient replaced by a held operating point

The residual bench ran the sensor with its bias and clocks for 150 us and ten periods at each of eight
temperatures, about 1100 s of CPU a point, six points in CI. It now takes each temperature at a held
operating point, as the ratio bench does: clocks held in phase 2 and the loop OTA's CMFB node anchored
through 1/(2 Cs f), bisected onto its charge balance. Both versions on the same cells at tt, fast speed
gave 0.5896 C (transient) and 0.5898 C (held), and the held bench takes 16 s.

## Drawn core: metal1 gaps at the gate contacts

The first DRC of layout/sensor_core.tcl found 102 met1.2 errors. With botc 0 the generator moves the
MOS device up inside its ring, but the gate-pad offsets had been measured on a device with both gate
contacts, so the gate extensions left a 0.125 um gap to the pad. Fix: offsets taken from units drawn
with botc 0.

## Drawn core: wire resistance pulled the ratio 0.4 % low

A trial extraction with resistance ("rc") gave a ratio of 9.955 to 9.963: R2's current crossed about
27 ohm of riser, vias and bus between the loop's sense points. Fix: the tail riser lands on R2's top pad
and R1 branches off it, and the s1 and s2 pins sit on the resistors' own end pads. The same trial then
gave 9.994 to 9.995. The configurations extract capacitance only.

## Settling measures that started on a clock breakpoint

The settle bench's first searches started exactly on a clock edge and ngspice's meas reported a crossing
before the search's start; the searches now start a quarter period early. At the bench's first maximum
step of period/25 the settling times moved by up to a factor of two and the preamp's error by about 10 %;
at period/200 slow, fast speed agrees with a reltol 1e-5 run (0.0175 %, 164 and 409 ns).

## Regular-Vt switches near threshold at the slow corner

At ss, 1.62 V and -40 C the regular-Vt transmission gates barely conducted between 0.8 and 0.9 V. That
range holds both emitters, vcm, vref and every virtual ground. A hand DC run of a single gate (1 mV
across it, gates at the rails) gave these on-resistances:

| Gate (n W/L, p W/L, um) | 0.80 V | 0.85 V | 0.90 V |
|---|---|---|---|
| regular 4/0.15, 8/0.15 (the old input gate) | 32 kohm | 144 kohm | 247 kohm |
| lvt 4/0.15, 8/0.35 | 2.5 kohm | 3.4 kohm | 3.0 kohm |
| lvt 2/0.15, 4/0.35 | 6.3 kohm | 7.7 kohm | 6.2 kohm |
| lvt 1/0.15, 2/0.35 | 15 kohm | 16 kohm | 13 kohm |
| lvt 0.42/0.15, 0.84/0.35 | 47 kohm | 42 kohm | 31 kohm |

In the settle bench at slow, -40 C and fast speed, int1 ended its phase 12 % short (err_pct 11.99), C1's
plate 5.1 mV short of the emitter and int1's reference plate 45.6 mV short (signoff sim settle --corner
slow --at speed=1 --at temp=-40, schematic).

Every switch that passes 0.5 to 1.1 V is now an lvt transmission gate with its pfet at l = 0.35, the
shortest lvt pfet the kit models. The preamp's input gates are 4/8, its offset-storing gates 2/4. In
the modulator, int1's sampling, shorting, reference and OTA-side gates and int2's sampling and OTA-side
gates are 2/4, int2's reference gates 1/2 and the reset gates 1/2. The OTA's CMFB gates are 0.42/0.84, and
the two that pass vbn and cmc, which were single regular nfets, are transmission gates now. Switches
to vss stay regular nfets.

Leakage on held nodes was checked at fast (ff, 1.98 V, 125 C) with 0.3 V across an off gate. A 4/8 lvt
gate leaks 34 pA, 2/4 18 pA and 1/2 9 pA, against 18 pA for the old regular 4/8 gate. Junctions carry
most of it. On the preamp's input node, 18 pA over a 500 ns phase moves the output by about 17 uV, or
3e-5 of 8 dVbe at 125 C.

The same settle run now gives err_pct 3.2e-5 %, a plate error of 0.6 uV and a reference plate error
of 0.36 uV.
The stability bench's held operating points at slow now agree with the transient within 0.33 to 3.95 mV
at fast speed and 0.04 to 0.94 mV at low-power (24 to 387 mV before), so its slow phase margins stand.

At tt, 27 C, fast speed the chain now gives 0.095 %FS (density 0.53979 against 0.54074), against
0.065 %FS (0.54009 against 0.54075) for the previous cells in the same run (signoff sim chain --corner tt
--at speed=1 --at temp=27, schematic). The lvt pfets at l = 0.35 carry more channel charge than the
regular ones at 0.15, which is the likely cause of the 0.03 %FS shift. It was not examined further.

## OTA output range when hot: cascode bias

The cascode bias diodes (XMcn 1/4, XMcb 1.5/4) ran at 12 to 13 times the cascodes' current density with a
longer l than the cascodes. At fast the preamp's ib is 16.7 uA (9.4 uA at tt), vcn reached 1.14 V, the
sinks had 0.38 V where 0.25 V was needed, and the top sources 0.63 V. The output range where Rout stays
above 30 % of its peak was 0.63 to 1.08 V at fast and 0.51 to 0.93 V at ss, 1.62 V, 125 C.

First attempt: replicas at the cascodes' own density, each over a res_high_po drop (30 kohm, 0.14 V at
the preamp's tt current). Rout at 0.8 V fell from 19 Mohm to 2.8 Mohm at tt, because the drop scales
with ib and ib spans 0.6 to 17 uA over the four OTAs, both speeds and the corners. A drop that suits
17 uA leaves the sinks and top sources in triode at 1 uA. Second attempt: replicas at 8 times the
density over a 10 kohm drop, with wider cascodes and sinks. The hot range was met, but the quarter-bias
Rout fell to 18 Mohm from 29 Mohm, and the preamp's gain error at slow, 125 C, low-power grew to -0.37 %
(signoff sim settle --corner slow --at speed=0 --at temp=125, schematic). The drop adds margin only at
high current, where the range is tight, and none at low current, where the top sources need it.

Fix: the replicas have the cascodes' own l, at 12 times the nmos cascodes' density and 16 times the pmos
cascodes', with no resistor. A density ratio gives n VT ln k in weak inversion and (sqrt(k) - 1) Vov in
strong inversion, so it follows vdsat at every ib. The nmos cascodes are 24/1, the sinks 24/2 and the
pmos cascodes 60/1.5, for lower vdsat at 17 uA. The vbn diode, the tail and the pmos-bias sink are twice
as wide, so the sinks still carry 2 ib at vbn. The OTA's ports and currents are unchanged.

Hand DC run of cells/ota.spice alone, at ib from the bias block's currents into OTA loads, cmc held at
vbn, one output swept with the other at 0.8 V:

| Case | ib (uA) | Range, old | Range, new | Rout at 0.5 / 0.8 / 1.1 V, old (Mohm) | Same, new |
|---|---|---|---|---|---|
| preamp, tt, 27 C | 9.4 | 0.44 to 1.17 V | 0.35 to 1.29 V | 10.5 / 19.3 / 12.1 | 14.2 / 18.4 / 16.9 |
| preamp, tt, 125 C | 12.2 | 0.56 to 1.01 V | 0.45 to 1.15 V | 1.6 / 14.8 / 1.7 | 9.0 / 17.0 / 9.1 |
| preamp, ss, 1.62 V, 125 C | 9.55 | 0.51 to 0.93 V | 0.42 to 1.04 V | 4.3 / 13.3 / 0.87 | 12.7 / 19.3 / 2.5 |
| preamp, fast | 16.7 | 0.63 to 1.08 V | 0.49 to 1.25 V | 0.46 / 11.7 / 2.8 | 4.9 / 13.6 / 11.5 |
| preamp, tt, low-power | 2.35 | 0.29 to 1.42 V | 0.24 to 1.48 V | 23.6 / 29.3 / 31.2 | 29.3 / 31.9 / 31.5 |
| loop, slow | 2.5 | 0.25 to 1.30 V | 0.22 to 1.34 V | 21.9 / 25.5 / 25.1 | 23.0 / 23.2 / 20.9 |
| loop, fast | 7.9 | 0.48 to 1.27 V | 0.39 to 1.41 V | 8.5 / 20.5 / 20.1 | 13.2 / 19.5 / 20.7 |

The upper end at ss, 1.62 V, 125 C is still short of the preamp's 1.12 V swing there, because the top
sources and the pmos cascodes share 0.5 V of headroom under that supply.

## OTA output range at 1.62 V, 125 C with low passives

The window above was taken at the slow corner at 125 C, whose resistors are high. With low resistors
the constant-gm bias gives the preamp 15.5 uA of ib at ss and 15.1 uA at ff (1.62 V, 125 C), the 16x
replica then sits deep in strong inversion (vdsat 0.67 V), and the top sources take 0.46 V of the 0.5 V
that a 1.12 V output leaves them and the pmos cascodes. The same hand DC run gave 0.49 to 0.94 V at ss and
0.45 to 0.94 V at ff, and the settle bench's preamp gain error was -0.948 % and -1.041 %.

Tried first: wider top sources alone. They mirror the ib diode, so the current doubled. Scaling the
whole pmos mirror lowered the top sources' vdsat but left their Vsd where the replica put it. A narrower
density ratio alone (more replica width) gave the room, but dropped the top sources into their
high-conductance region at quarter bias.

Fix: the pmos mirror (ib diode, top sources and the two ib/2 legs) at half its density and l=4, the pmos
cascodes four times as wide (240/1.5), and the replica 3.5/1.5, 17 times the cascodes' density. The
cascodes stay near moderate inversion at 15 uA, so the replica's strong-inversion term shrinks, and the
top sources get 0.29 V instead of 0.46 V. Currents and ports are unchanged.

| Point (schematic) | Window, before | Window, after | Preamp gain error, before | After |
|---|---|---|---|---|
| ss, 1.62 V, 125 C, low passives, fast speed | 0.49 to 0.94 V | 0.48 to 1.15 V | -0.948 % | -0.261 % |
| ff, 1.62 V, 125 C, low passives, fast speed | 0.45 to 0.94 V | 0.45 to 1.14 V | -1.041 % | -0.275 % |

At the other points the change costs gain where the bias is low, because the top sources now keep less
Vsd at quarter bias (signoff sim settle, schematic):

| Point | Speed | Before | After |
|---|---|---|---|
| slow, 125 C | fast | -0.303 % | -0.225 % |
| slow, 125 C | low-power | -0.213 % | -0.282 % |
| slow, -40 C | low-power | -0.353 % | -0.380 % |
| tt, 27 C | fast | -0.146 % | -0.208 % |
| tt, 27 C | low-power | -0.231 % | -0.271 % |

The stability bench at tt (both speeds), fast and slow (fast speed) still gives every phase margin at
59 deg or more (pm_int2 59.4 deg at fast is the lowest) and every cm_mismatch at 3.1 mV or less.
The lower end is now as tight as the upper one: at 0.48 V the sinks and nmos cascodes hold only 3 to 5
Mohm at both points, so the last 0.02 % of gain error there is on the nmos side.

## Preamplifier gain error against temperature

The settle bench's preamp gain error (the preamp's settled output against 8 dVbe), schematic:

| Point | Speed | Gain error |
|---|---|---|
| tt, -40 C | fast | -0.158 % |
| tt, 27 C | fast | -0.146 % (was -0.13 to -0.15 %) |
| tt, 125 C | fast | -0.187 % |
| tt, 27 C | low-power | -0.231 % (was -0.146 %) |
| fast | fast | -0.194 % |
| slow, -40 C | fast | -0.170 % |
| slow, 125 C | fast | -0.303 % (was -0.84 %) |
| slow, -40 C | low-power | -0.353 % |
| slow, 125 C | low-power | -0.213 % (was -0.15 %) |

At tt and fast speed the error moves by 0.03 % from -40 to 125 C, about 0.02 %FS. The architecture's
0.25 % budget is still missed at slow, 125 C, fast speed (the upper swing at 1.62 V) and at slow, -40 C,
low-power. At low-power the new bias costs gain: at tt the error grew from -0.146 to -0.231 % (0.045 %FS
at 27 C), because the pmos replica's margin at quarter bias is n VT ln 16, and the top sources keep only
0.12 V (slow, -40 C, 1.5 uA of ib) to 0.14 V (tt, 2.35 uA), where their output conductance is high. A
larger density ratio gives that back but takes the upper swing at ss, 1.62 V, 125 C.

## Preamplifier gain error at a quarter bias and at 1.62 V, 125 C

The preamplifier's gain error was 0.27 to 0.38 % at low-power and 0.26 to 0.28 % at both 1.62 V, 125 C
crossings with low passives, against the architecture's 0.25 % budget. Both causes lay in the OTA. At a
quarter bias the pmos replica's margin, n VT ln 17, left the top sources 0.11 to 0.14 V, where their ro
is a sixth of its value at 0.2 V (0.56 against 3.4 Mohm at ss, -40 C). At full bias, 1.62 V and 125 C the
output range ends near 0.48 and 1.12 V, where the sinks and the cascodes run short of Vds, and the gain
at those ends sets the error of a 0.32 V swing.

Fix. The speed now reaches the OTA (port spd after ib, wired through preamp, modulator, sensor_loop,
sensor, sonde and the benches). At low-power spd opens a bypass switch, and three more units of the pmos
replica in series make it four times as long, so the top sources get n VT ln 68 while the full-bias
replica is as it was. The pmos cascodes are 280/1.75 (from 240/1.5) with the replica at the same l, and
they and the top sources are drawn in two fingers, so that the fold node carries half of their
junctions. The sinks are 74/2 (from 24/2) and the vbn diode, the tail and the replica's sink are three
times as wide, so every current is as before and the sinks' lower vdsat widens the lower end. The sinks
carry 3 % over 2 ib at vbn, which holds the output common mode under vcmref (at 72 um it sat 0.8 to
1.2 mV over it). Co is 0.55 pF a side (from 0.5) to give back the phase margin that the longer cascodes
took.

Settle bench, preamp_gain_err_pct, schematic with the drawn core extracted. The after column is the
design with 72 um sinks, run at every point; the 74 um sinks were run where marked and moved the figure
by under 0.002 %.

| Point | Before | After |
|---|---|---|
| tt, 27 C, fast speed | -0.213 % | -0.176 % |
| tt, 27 C, low-power | -0.27 % | -0.166 % |
| slow, -40 C, low-power | -0.38 % | -0.197 % (74 um: -0.197 %) |
| slow, 125 C, low-power | -0.28 % | -0.159 % |
| slow, 125 C, fast speed | -0.23 % | -0.186 % |
| ff, 1.62 V, 125 C, low passives, fast speed | -0.275 % | -0.215 % (74 um: -0.213 %) |
| ss, 1.62 V, 125 C, low passives, fast speed | -0.261 % | -0.217 % (74 um: -0.217 %) |

Stability bench (signoff sim signoff/sonde.toml stability --corner C --at speed=S), schematic with the
drawn core extracted, phase margins in deg, worse phase. Before is commit d4a81a7 (fast, fast speed from
the README's CI run); after is the 72 um design at tt and slow and the 74 um one at fast.

| Corner, speed | pm_loop | pm_preamp | pm_int1 | pm_int2 | worst cm_mismatch (mV) |
|---|---|---|---|---|---|
| tt, fast speed, before / after | 67.3 / 68.3 | 81.7 / 81.1 | 68.1 / 68.8 | 62.2 / 63.4 | 1.96 / 3.29 (int2) |
| tt, low-power, before / after | 75.5 / 79.3 | 80.1 / 84.4 | 69.2 / 75.7 | 64.2 / 72.1 | 1.34 / 3.32 (int2) |
| slow, fast speed, before / after | 70.3 / 72.1 | 79.3 / 79.3 | 72.0 / 73.7 | 61.7 / 64.6 | 2.34 / 3.83 (preamp) |
| slow, low-power, after | 81.7 | 83.9 | 79.2 | 74.5 | 3.19 (int2) |
| fast, fast speed, before / after | 61.6 / 61.1 | 76.4 / 73.6 | 65.2 / 63.6 | 59.4 / 58.1 | 4.16 (int1) |
| fast, low-power, after | 74.5 | 82.4 | 70.6 | 66.5 | 7.14 (int1) |

The common-mode loop is slower: the sinks' gate loads cmc three times as much, so the divider from Cc
onto cmc is a third of what it was, and a common-mode kick takes about twice as long to settle (stability
bench, cmfb_settle_ns, 444 against 199 ns at tt, fast speed and 2100 ns at slow, low-power). It settles
within a phase at fast speed, but at slow, low-power it takes 2100 ns against a 2 us phase (1311 ns
with the old sinks and the speed switch). This is still open. The output common mode at the end of the amplifying phase (a hand
run of the settle deck at the crossings) is 0.799 V at ff, 1.62 V, 125 C, against 0.799 V before.
At ss, 1.62 V, 125 C it read 0.801 V with the 72 um sinks, and was not run again with 74 um.

On the final cell (74 um sinks), with the one-gate DAC decode of the last section in the modulator
(commit ef8ae9d), signoff sim settle at tt, 27 C gave -0.176 % at fast speed and -0.166 % at low-power,
and -0.158 % at slow, 125 C, low-power; signoff sim stability at tt, fast speed and slow, low-power
(--samples 0) met every row, pm_int2 63.4 and 74.5 deg. Those were not run again after the decode was
taken out. The whole chain on that cell with the kit's DAC control gates (commit 899b7c8) (signoff sim chain --samples 0, schematic,
drawn core extracted, one rstb release each, no wrong comparator decision): slow, -40 C 0.110 %FS at fast
speed (184.6 timepoints a period) and 0.088 %FS at low-power (195.4); tt, 27 C, low-power 0.126 %FS
(204.2), against 0.119, 0.167 and 0.199 %FS on the OTA before. With the one-gate DAC decode of the last
section also in, fast, 125 C read 0.124 and 0.125 %FS (0.166 and 0.209 before).

Tried first, and dropped:
- Pmos cascodes 400/2.5 and nmos cascodes 48/2, with the speed switch: -0.199 % at ff, 1.62 V, 125 C,
  but at fast, fast speed the phase margins fell to 38.5 deg (int2), 45.5 (int1), 49.5 (loop) and 56.3
  (preamp). The cascodes' gate capacitance on the fold node grew 2.8 times and brought its pole onto the
  crossover.
- The speed switch built from a 0.7 um replica finger and a switched 2.8 um one: -0.212 % at slow,
  -40 C, low-power, but tt, fast speed went from -0.213 to -0.229 %. The narrow finger's Vt is not the
  3.5 um replica's, and the full-bias margin moved with it. Series units of the full width leave the
  full-bias replica as it was.
- Pmos cascodes 280/1.75 with 72 um sinks and Co 0.5 pF: pm_int2 55.1 deg at fast, fast speed, and
  56.8 deg with the two-finger drawing; Co 0.55 pF gives 58.1 deg.
- Cc and Cs three times as large (300 and 150 fF) with Co 0.35 pF, to give the common-mode loop its
  divider back: the kick settled in 230 ns at fast, fast speed and 1071 ns at slow, low-power, with the
  same phase margins, but cm_mismatch_int1 read 10.9 mV at fast, low-power, over its 10 mV row.
- In the hand DC run (the OTA with the bias block, cmc held at vbn, one output swept): an nmos replica
  ratio of 8 or 14 instead of 12 (8 cost 30 % of the gain at tt, 14 took the lower end at ss, 1.62 V,
  125 C), top sources at l 6 (less gain than at l 4 in this model), and a full-bias pmos ratio of 12
  instead of 17 (35 % less gain everywhere).

## The chain restarted itself at slow: three flops fell in one step

With the lvt switches and the new cascode bias, the chain at slow restarted once at each speed: rstb
fell at 237.03 us at fast speed and at 778.0 us at low-power, though rst_n and speed were steady (signoff
sim chain --corner slow --at speed=1, and --at speed=0 --at temp=-40). The deck that signoff wrote,
run by hand to 239 us with the clock generator's nodes saved, showed the cause at fast speed. 28 ns
after the clock's falling edge, with clki low and none of their inputs moving, rs1, sp1 and q1 went
from 1.62 V to 0 V within one 1.5 ns step. Each of those flops holds D = 1 and saw no clock edge, so none
can take a 0 there. This is the same kind of solver fault as the restart at tt, -40 C, low-power above,
but away from the clock edges that the bench's guide covers. Each run is repeatable to
the picosecond, so the same deck restarts at the same point every time.

The chain bench's own figures cannot be taken at slow while it stands, because its window needs a single
reset release. These runs had the sensor core as it was before its current was halved.

Tried, on the same hand deck to 239 us: a maximum step of period/50 instead of period/25 (no flop fell,
536 s of CPU); trtol=1 (no flop fell, 1595 s); reltol=1e-4 (no flop fell, 1769 s). Each tighter step
control removes the fall, which points at the solver rather than the circuit, but the two cheaper ones
cost two to three times the CPU of the whole bench as it stands. A maximum step of period/10, tried on the whole
chain at tt, 27 C, low-power for chain_timepoints, saved 9 timepoints a period but made rstb rise once
during the supply ramp, at 6 us, with rst_n low. The chain bench kept period/25, and chain_corners at
slow stayed in signoff/pending until the fix below.

Hand run of the same deck at slow, fast speed, with its stop moved from 400 to 550 us, figures from
benches/chain_figures.py on the window after the second release (schematic): density 0.41697 against
0.41768 expected, 0.071 %FS (18.35 %FS before the switches were mended), dVbe 46.98 mV, no wrong
comparator decision in 243, 186 timepoints a period. At slow, low-power the window before the restart
holds only 133 cycles after settling, and the triangular weight over those gives 0.177 %FS (0.61 %FS
before). That figure uses a shorter window than the row's and is not the row's figure.

A review run of the CI deck of commit eff818e by hand, with signoff's start-up file, repeated exactly
(74326 accepted timepoints, restarts at 175.5 and 255.5 us), and with its stop moved by 3 ns the restarts
stayed. At 170.03 us rs1, sp1 and q0 fell from 1.620 to 0.005 V in one 1.47 ns step, 30 ns after the
clock's falling edge, with vdd, the clock and their D inputs flat. chgtol = 1e-16 removed the restart at
3.6 times the timepoints and 2.2 times the CPU (1046 s against 484 s). The same fall restarted the chain
at ff, 1.62 V, 125 C, fast speed.

The cause is the kit flops' netlists. They carry no junction areas, so a storage node holds one or two
femtocoulombs, under ngspice's charge tolerance of 10 fC, and the step control does not see a latch
change state inside a step. Fix: the clock generator's seven flops are now its own (clkgen_flop in
cells/clkgen.spice), a static master-slave flop of 30 devices that each carry their junction areas, so
every storage node holds 3 to 4 fF of drain junction and gate. It costs no timepoints: the clock
generator alone, 100 fF a phase, takes 166 accepted timepoints a period at tt against 175 with the kit
flops (hand run, 90 us).

| Run (schematic, drawn core extracted) | Restarts | Timepoints a period | Transient CPU |
|---|---|---|---|
| slow, fast speed, kit flops, CI deck of eff818e (review run) | 2 (175.5, 255.5 us) | 185.8 | 484 s |
| the same, chgtol = 1e-16 (review run) | 0 | 3.6 times as many | 1046 s |
| the same, maximum step period/50 (hand run to 239 us) | 0 | | 536 s |
| the same, trtol = 1 (hand run to 239 us) | 0 | | 1595 s |
| the same, reltol = 1e-4 (hand run to 239 us) | 0 | | 1769 s |
| slow, fast speed, own flops (signoff sim chain --corner slow --at speed=1) | 0 | 184.4 | 1737 s |
| the same deck with its stop moved by 3 ns (hand run, signoff's start-up file) | 0 | 184.5 | 1764 s |

The two own-flop runs were made with the reset released at 40 us and the machine's eight cores shared by
four to six runs, so their CPU is not comparable with the review's 484 s, which ran alone; their
timepoint counts are. Both gave 0.0722 %FS, one rstb release at 44.5 us and no wrong comparator decision
in 240.

## The chain restarted itself at slow again with the core at 4 and 40 uA

In the CI run of commit 3429a76 (the core at 4 and 40 uA, drawn and extracted, and the OTA with the
wider pmos cascodes) the chain restarted itself at slow at both speeds: rstb rose again at 335.5 us at
fast speed and at 410.0 and 694.0 us at low-power, so chain_corners has no figure there. The CI deck of
slow, fast speed, run again by hand with signoff's start-up file and the clock generator's nodes saved,
repeated exactly (62741 accepted timepoints) and showed the cause. At 329.519 us, 19 ns after a rising
clock edge, rs1, rs2, sp1 and sp3 fell from 1.620 to 0.009 V in one 0.98 ns step that followed a 2.6 ns
step, with clki high and vdd, rst_n and speed flat at 1.620 V. Their outputs sit three inverters after
the slave node, and all of it fell inside the step. sp2, q0 and q1, also holding 1, kept their state.

So the own flops' 3 to 4 fF storage nodes are not enough: their charge is still under ngspice's charge
tolerance (10 fC), and in a step where the solver lands the latches in their other state the step
control does not see it. The fix that held on the previous core does not hold on this one, so the next
attempts are storage nodes of 10 fF or more (a plate on each master and slave node), chgtol in the
chain deck alone (2.2 times the CPU on the last core), or fewer flops that hold a 1 through the run.

The first of those was tried on the CI decks of slow, both speeds, run by hand with signoff's start-up
file: a 2.5 by 2.5 um MIM plate on each flop's master and slave node. Both runs had one rstb release
(0.119 %FS at fast speed, 0.167 %FS at low-power; 183.9 and 195.8 timepoints a period; 1260 and 1200 s
of CPU). The clock generator alone with the plates (the hand deck of the section below) kept its release,
clear and restart timing at ss, 1.62 V, -40 C and ff, 1.98 V, 125 C, but at ss rstb rose to 0.32 V at
5.56 us of the 10 us ramp, with about 0.9 V of supply, which the rstb_in_reset row (250 mV from 0.8 V)
would miss: the plates slow the clear while the supply is low. They needed a clear that still wins at low
supply, and a run at every chain point, before they went in.

Fix: the plates, with two changes for the clear. rst_n is now the fourth input of rstb's gate (and4_2 in
place of and3_2), so rstb is low whenever rst_n is, whatever state the flops hold while the supply is too
low for their clear to win; and a pfet on rn charges each slave's plate directly instead of through the
slave's transmission gate. Each storage node now holds about 20 fC at 1.62 V, twice the charge tolerance.
The clock generator alone (hand deck below, 90 us, 100 fF a phase) at tt, ss at 1.62 V -40 C and 125 C, ff
at 1.62 and 1.98 V, 125 C: rstb at most 13.4 mV from 0.8 V of supply (22 mV from the ramp's start),
release 4.5 us after rst_n, clear within 1 ns, a four-cycle restart on the speed change, and 156 to 168
accepted timepoints a period (166 at tt without the plates).

The whole chain with the fix, each run signoff sim chain at its point with --samples 0 on commit d4a81a7
(schematic, drawn core extracted), up to ten runs sharing the machine's eight cores, so the CPU is inflated
by up to a quarter against a run alone; every run had one rstb release:

| Point | Speed | Restarts | %FS | Timepoints a period | Transient CPU |
|---|---|---|---|---|---|
| slow (CI deck) | fast | 0 | 0.1185 | 184.1 | 1163 s |
| slow, the same deck with its stop moved by 3 ns (hand run, signoff's start-up file) | fast | 0 | 0.1185 | 184.2 | 1158 s |
| slow | low-power | 0 | 0.1667 | 195.7 | 1096 s |
| fast | fast | 0 | 0.1664 | 189.0 | 1107 s |
| fast | low-power | 0 | 0.2094 | 200.5 | 1100 s |
| tt, 27 C | fast | 0 | 0.1322 | 189.2 | 1517 s |
| tt, 27 C | low-power | 0 | 0.1989 | 204.8 | 1485 s |
| tt, -40 C | fast | 0 | 0.1172 | 254.7 | 2544 s |
| tt, -40 C | low-power | 0 | 0.1717 | 265.8 | 2271 s |
| tt, 125 C | fast | 0 | 0.1659 | 186.5 | 1505 s |
| tt, 125 C | low-power | 0 | 0.2264 | 200.8 | 1481 s |
| ff, 1.62 V, 125 C, low passives (crossing) | fast | 0 | 0.2279 | 180.1 | 1493 s |
| ss, 1.62 V, 125 C, low passives (crossing) | fast | 0 | 0.2169 | 182.2 | 1486 s |
| ff, 1.62 V, 125 C, low passives (crossing) | low-power | 0 | 0.2588 | 191.2 | 821 s |
| ss, 1.62 V, 125 C, low passives (crossing) | low-power | 0 | 0.2415 | 201.8 | 916 s |

The plates cost 4 timepoints a period at tt, 27 C, low-power (204.8 against 200.75 in the CI run of
3429a76) and none at fast speed. At slow, fast speed the comparator's decisions over the window include one
against the sign of an int2 output of 11 mV (cycle 42), on both slow decks; every other run judged none
wrong. The density there is 0.1185 %FS. The startup bench on the same commit gave rstb_in_reset 17.0 mV
at slow, low-power and 0.018 mV at fast, fast speed (28.6 mV worst in the CI run before), startup 43.4 and
11 us.

## The first own flop released reset one cycle early at ff, 1.98 V

In a hand run of the clock generator alone (tt, ss at 1.62 V, ff at 1.62 and 1.98 V; rst_n released at
30 us, pulsed low at 50.3 us, speed changed at 70.2 us), the first own flop released rstb at 33.5 us at
ff, 1.98 V and at 34.5 us everywhere else. Its output was one inverter after the slave node, so its clock
to q was as short as the time the next flop's master took to close (until cp has risen), and the
synchroniser's second flop took its first's new value on the same edge. Fix: two more inverters to q. The
same run then released rstb 4.5 us after rst_n at every corner, cleared it within 1 ns of rst_n falling,
restarted for four cycles on the speed change, and held it at 16 to 23 mV while rst_n was low.

## rstb rose during the supply ramp at tt, -40 C, fast speed

In the CI run of commit 28f0895 the chain at tt, -40 C, fast speed gave no figure: rstb rose at 5.4 us,
while the supply was still ramping and rst_n was low, and again at reset release, so the chain bench's
check for a single release failed. The clock generator's reset synchroniser (rs1, rs2) and restart
counter were kit flops without an asynchronous reset, so rst_n reached rstb only through two clock edges
at a working supply, and until then the flops' power-up state could raise it. The same point had one
release in the previous CI run; the cell changes in between moved that state. The chain at ff, 1.62 V,
-40 C, low-power did the same in a review run.

Fix: the reset synchroniser's two flops clear asynchronously on rst_n (D of the first tied high), so
rstb is low whenever rst_n is, and its release stays synchronous. Before the logic wakes, near 0.8 V of
supply, rstb drifts up to about 0.1 V (98 mV at slow in the chain run above) and is then pulled to 0. The
startup bench prints the highest rstb while rst_n is low in each case with a reset, and a project row
(rstb_in_reset) holds it under 250 mV: 20.8 mV at tt, fast speed (signoff sim startup).

The first form of that figure took rstb from the start of the ramp and read 322 mV at ff, 1.62 V and
1.98 V, 125 C (make crossings). A hand run of the clock generator alone on the 1 ms ramp at ff, 1.98 V,
125 C showed why: under some 0.45 V of supply no gate switches, every node of the logic floats near the
supply's middle, and rstb peaked at 0.32 V with 0.33 V of supply; from 0.45 V on it read 0 to the end of
reset. The bench now judges rstb from the instant the supply reaches 0.8 V, half the lowest working
supply, where a logic input can first tell a level: 0.0099 mV at ff, 1.62 V, 125 C and 27.5 mV at slow,
low-power (signoff sim startup).

counter are kit flops without an asynchronous reset, so rst_n reaches rstb only through two clock edges
at a working supply, and until then the flops' power-up state can raise it. The same point had one
release in the previous CI run; the cell changes in between moved that state. A maximum step of
period/10 in a trial of the chain at tt, 27 C, low-power showed the same rise at 6 us. Not mended yet:
the likely repair is a synchroniser of flops with an asynchronous reset on rst_n, so that rstb is low as
soon as the logic works, followed by a chain run at that point.

## Sensor core at 4 and 40 uA: a tail stand-in that follows vdsat

The core ran at 1.87 and 18.67 uA instead of the specification's 4 and 40 uA, and its replica's tail
stand-in was 9 Ru, a drop that scales with the core current, which itself came from the constant-gm bias.
At ff, 1.62 V, 125 C the loop's gates sat at 176 mV, under the loop OTA's output range, and the ratio was
9.843 on nominal devices. No number of Ru units fits both ends, as the review of the corners repairs
showed: slow, -40 C needs at least 0.57 I1 R1 of stand-in, ff at 1.62 V allows at most 0.41 I1 R1.

The core now runs 12 pnp units a side (3.3 uA a unit in Q2 at tt) with Ru at w 5.73, and its core
current comes from vref across Ru units (next note), so I1 R1 holds near 300 mV. The stand-in is two
tail units feeding rtail and a tail unit (MRF) as a follower from rtail, its gate on a diode (MRD) at a
fixed multiple of the tail's current density. rtail then sits Vsg(k J) - Vsg(J) under vdd, which
follows vdsat in weak and strong inversion as the OTA's cascode bias does. A hand DC run of the stand-in
alone at 4.4 uA gave these drops (tail unit vdsat in brackets):

| k | tt, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C | ss, 1.62 V, 125 C, low passives |
|---|---|---|---|---|
| 4 | 161 mV (124) | 133 mV (96) | 191 mV (160) | 181 mV (146) |
| 6 | 209 mV | 172 mV | 250 mV | 237 mV |
| 8 | 250 mV | 207 mV | 298 mV | 285 mV |

k = 6 was taken (MRD 4/4 at half the tail's current). With the bias amplifier of the next note the
ratio bench on the schematic core gives I1 = 4.05 uA and I2 = 40.5 uA at tt, 27 C, I2 R2 of 306 to
317 mV, and the gates' common mode at 400 mV (slow, -40 C), 622 mV (slow, 125 C), 1060 mV (fast),
725 mV (ff, 1.62 V, 125 C) and 586 mV (ss, 1.62 V, 125 C, low passives), with 101 mV of tail headroom at
slow, -40 C (signoff sim ratio, --samples 0, fast speed, schematic). Over 40 seeds at slow, -40 C the
headroom's sigma is 12 mV, mostly MRD's mismatch, and its worst seed 78 mV.

## Core current from vref: the first amplifier had no headroom and 49 deg

The core current is a V-to-I loop in the bias block: an amplifier holds xs at v3 = vref / 3, the vcm
divider's tap, across nine Ru units, and MNb's copy MNe sinks ibc. The first amplifier had an lvt pmos
pair at 1.1 uA with W/L 4/1 loads, and MNb, MPd, MPb and MNe at 16/4. The stability bench gave pm_bias
49.0 deg at tt, fast speed, crossover 2.9 MHz (signoff sim stability, schematic). The sense node's pole
(Rb with its own capacitance) and the 64 um^2 gates on gc and dp sat near the crossover. The lvt pair's
source also sat only 0.19 V over gc at tt and 0.08 V at ff, 1.62 V, 125 C, because the pair's Vsg is small
at 0.3 V of input while MNb's gate needs 0.57 to 0.69 V.

Tried: moving the sense to v4 over twelve units. It gave the pair 0.24 V at ff, 1.62 V, 125 C but still
35 deg at tt with 2 pF.

Fix: a regular-Vt pair at 0.28 uA (its source 0.58 V over gc or more, 0.2 V under vdd at ss, 1.62 V,
-40 C), 1/2 mirror loads, and MNb, MPd, MPb and MNe at 8/2. A hand AC run of the bias with the core's
diode as its load, with the stability bench's injections, gave 75.1 deg at tt, 73.6 at ss, 1.62 V, -40 C,
77.2 and 76.4 at ff, 125 C at 1.62 and 1.98 V and 77.4 at ss, 1.62 V, 125 C with low passives, crossover
1.0 to 1.4 MHz (schematic). The stability bench then gave pm_bias 75.08 deg at tt and 76.48 deg at
fast, fast speed, with the held operating point's gate within 0.01 mV of the transient's (signoff sim
stability, schematic).
A hand transient of the bias alone with the core's diode as its load, 10 us and 1 ms supply ramps, gave
the same ibc after both ramps at tt, ss, 1.62 V, -40 C and ff, 125 C at 1.62 and 1.98 V (4.17 to 5.00 uA),
within 1 % of it by 1.3 us after the 10 us ramp's end at worst (ss, -40 C), so no second state was met.

## Drawn core: a wider Ru left I2 R2 under its floor

The first redraw for 12 pnp units a side took Ru at w 5.73 and l 165 with the old tail and bias, which
halved Ru to 9.4 kohm. I2 R2 fell to 178 mV at tt and 112 mV at slow, -40 C, against the 200 mV floor,
the loop's gates sat at 135 mV at slow and the extracted ratio there read 9.957 (signoff run
signoff/sensor_core.toml, extracted). Fix: the core current now comes from vref across Ru units, with
Ru at l 134.5, so that I2 R2 is 306 to 316 mV at every corner (section above).

## Drawn core: units of unequal height on one guard ring

Abutting the 48 um tall follower XMRF against the 16 um replica unit XMR1, and XMN2 against XMN1, gave
61 licon.2 errors: each generator puts its own row of contacts on the shared ring edge, at its own pitch,
and the two rows clashed. Units of unequal height now keep a 1.0 um gap between their rings. The gap then
left XMRF's and XMR1's wells 0.47 um apart (nwell.2a, hvi.5), under the 1.27 um rule, so nwell is painted
across it and both sit in one well on rtail, where both bodies are tied.

## Drawn OTA: gain under 72 dB at the slow corner (open at low-power)

The first complete drawing of the OTA passed DRC and LVS, but its gain row did not: ota_gain read
66.98 dB at slow, fast speed and 70.80 dB at slow, low-power (signoff run signoff/ota.toml,
extracted). The schematic read 67.27 and 71.02 dB at the same points, so the circuit was at fault and
not the layout. At ss, 1.62 V, -40 C and full bias the pmos replica, one unit at 17 times the cascodes'
density, left the top sources 0.14 V of Vsd against a vdsat of 0.08 V. Their output conductance was
7.7 uS, so the fold node held only 108 kohm and the upper half of the output some 10 Mohm. At a quarter
bias the nmos replica left the sinks 0.107 V, where their output conductance (1.55 uS) was five times
the top sources', and both halves of the output held some 100 Mohm.

Fix tried: the pmos replica's bypass shorting only the two units next to vdd, so that XMcb and XMcs1 set
vcp at full bias. It was in the CI run of 3b3bf73 and was taken out after it ("The extracted OTA
restarted the chain at slow, fast speed" below). Tried and not kept (below): the nmos replica as four units in series, with a bypass XSn
driven by spd shortening it to XMcn alone at full bias, so that the sinks got more Vds only at a quarter
bias.

XMcs1 at the units' own l (1.75) gave 73.4 dB at slow, fast speed, but took the top of the output
range at 1.62 V, 125 C. The preamplifier's gain error at ss, 1.62 V, 125 C, low passives, fast speed
(signoff sim benches/crossings.toml settle, schematic) grew from -0.217 % to -0.402 %. XMcs1 at
l=1.35 was the compromise tried:

| XMcs1 | ota_gain at slow, fast speed (schematic) | Preamp gain error at ss, 1.62 V, 125 C |
|---|---|---|
| none (before) | 67.27 dB | -0.217 % |
| 4.08/1.75 | 73.36 dB | -0.402 % |
| 6.12/1.75 | 72.51 dB | -0.274 % |
| 4.08/1.35 | 72.82 dB | -0.305 % |

Extracted (signoff run signoff/ota.toml), in dB:

| Corner | Low-power | Fast speed |
|---|---|---|
| tt | 76.19 | 75.41 |
| slow | 73.33 | 72.62 |
| fast | 77.93 | 76.33 |

Phase margins did not suffer (signoff sim signoff/sonde.toml stability --samples 0, OTA schematic,
worse phase): at tt pm_int2 is 66.8 deg at fast speed and 72.0 at low-power, and at fast, fast speed
pm_loop, pm_preamp, pm_int1 and pm_int2 are 62.3, 75.1, 65.5 and 60.1 deg (58.1 deg for pm_int2 before).
But at fast, low-power the same run put int1's and int2's output common mode 27.2 and 12.4 mV off their
held operating points (cm_mismatch_int1 and _int2, 10 mV, met before at 7.1 and 5.7 mV), and the
extracted OTA 15.6 and 12.3 mV. The nmos replica's series units were the cause: with the pmos change kept
and the nmos replica back at one unit, the same bench read 7.1 and 5.7 mV (schematic). Two and three
units at a quarter bias (each drawn, extracted and run: signoff sim stability --corner fast --at speed=0)
read 23.0 and 10.3 mV and 14.9 and 11.7 mV; both signed off in signoff/ota.toml, so the gain was there.
Since cm_mismatch_int1 was met and ota_gain is new, the nmos replica is one unit again; with the pmos
change, ota_gain at slow, low-power read 70.72 dB (extracted; 72.61 at tt, low-power, 72.60 at slow, fast
speed, 73.8 to 76.3 elsewhere). Without it, as the OTA now is, 66.96 dB at slow, fast speed and 70.80 at
slow, low-power (signoff/pending). What would lift it without moving
int1's common mode is not known yet; the sinks' Vds at a quarter bias is what limits it.

The preamplifier's gain error at ss, 1.62 V, 125 C is now over the architecture's 0.25 % budget (open).
The ff, 1.62 V, 125 C crossing and the whole chain at both crossings were not run again.

## The chain at tt, -40 C took a third more timepoints than at 27 C (open)

In CI the chain at tt, -40 C took 82000 to 86000 accepted timepoints (about 260 a clock period at fast
speed) against 62000 to 64000 at 27 C, and twice the CPU. The CI deck of tt, -40 C, fast speed, run by
hand to 60 us with signoff's start-up file and counted after 45 us, gave 258.5 timepoints a period
against 194.3 for the same deck at 27 C (schematic, drawn core extracted). The extra points sit at the
four late phase events: 8 to 10 ns after each clock edge, where the late copy falls, and some 17 ns after,
where the other phase rises, each costing 12 to 18 points more than at 27 C. The clock edge itself costs
the same at both. Inside each of those windows the transitions ran one after another (the phase gate, the
pre-driver, the drivers, the DAC controls' kit a21oi_1, whose hvt pfets are slow when cold, then the
inv_2 after it), each in steps of 15 to 50 ps, while at 27 C the solver crossed the same cascade in a few
steps of 100 to 900 ps.

Tried, each on that hand deck at tt, -40 C:
- the DAC controls as one gate each from the phases, on regular-Vt devices (nfet gate from the bars, pfet
  gate from the phases): 250.2;
- that, with the clock generator's late drivers fed straight from the phase gates (one stage less each):
  251.0;
- that, with a second inverter after each delay ramp, so that da and db switch sharply: 262.5 (195.5 at
  27 C), because the comparator's regeneration after lat, not db's tail, kept the steps short after the
  ph1 edge;
- that, with the late drivers at half width: 248.1;
- that, with the decode on long devices (l 0.5 and 1) so that the DAC switches turn on slowly: 261.1 and
  263.1.

Last tried, in the modulator, and taken out again: rp and rn hold through ph2 and the gaps whenever the bit leaves their plates where
ph1 put them (rp = ph1 + !bs, rn = ph1 + bs), so each cycle only one of them switches, and only on ph1's
edges; the bit changes while ph1 is still high, so neither glitches. dp and dn stay in ph2. Every control
is one gate from the phases on regular-Vt devices. The same hand decks then gave, in timepoints a period
after 45 us:

| Point (hand deck, 60 us, schematic) | Before | After |
|---|---|---|
| tt, 1.8 V, -40 C | 258.5 | 243.7 |
| tt, 1.8 V, 27 C | 194.3 | 192.5 |
| ss, 1.62 V, -40 C | 186.9 | 194.9 |
| ff, 1.98 V, 125 C | 195.7 | 195.3 |

Non-overlap from the saved phases (50 % crossings, both copies of each phase) is 5.6 to 18.2 ns, the
advance 4.1 to 12.9 ns, and rp or rn is off at least 5.9 ns before ph2 rises wherever dp or dn follows.
The whole chain at tt, -40 C, fast speed (signoff sim chain --corner tt --at speed=1 --at temp=-40,
schematic, drawn core extracted) then took 82225 accepted timepoints, 241.8 a period over the run, against
254.2 in the README's CI run, with density 0.41515 against 0.41633 expected (0.117 %FS, as before), dVbe
46.82 mV, no wrong comparator decision in 247 and 2324 s of CPU on a shared machine. At ss, 1.62 V, -40 C
the count rose by 8 a period, so chain_timepoints at slow, low-power, near its limit before, needs a run.
The goal of about 215 at tt, -40 C is not reached. What is left in each late window is the one DAC control
that still switches there (dn or dp after ph2, rn or rp after ph1, 15 to 18 steps of 15 to 30 ps), the
bs flop's clock nodes and the comparator's regeneration after lat. The next step is DAC switches gated by
the phases themselves, each in series with a device on the bit, so that no control switches at the late
events at all.

With the OTA of the speed switch (section "Preamplifier gain error at a quarter bias and at 1.62 V,
125 C"), the same decode on the whole chain at slow, low-power took 200.51 timepoints a period (signoff
sim chain --corner slow --at speed=0 --at temp=-40 --samples 0, commit ef8ae9d), over the 200 of
chain_timepoints, which that point met before; without it, 195.4 on the same OTA. The decode is not in the modulator, which keeps the kit's
a21oi_1 and inv_2 gates; the tt, -40 C runs still take about 255 to 266 timepoints a period and the most
CPU of CI.

## CI over 45 minutes: where the time goes, three things that did not cut it, and one that did

The CI run of f1c9461 took 2997 s. Read from the run folders' file times, signoff's 202 runs of
signoff/sonde.toml added up to 20254 s of wall time on eight cores (2532 s if packed perfectly): chain
15521, startup 2619, stability 1083, ratio 633, settle 232, residual 166. The stage took 2728 s, and the
planted fault's six stability runs 223 s after it. signoff starts runs in the order of the locked rows, so
the startup runs (330 to 554 s) start last, after the chain's second wave, and finish last. signoff also
runs the chain at tt, 27 C twice at each speed (once for chain_corners, once for function_tt's 27 C; the
two decks are the same), some 2200 s of the 15521.

Every clocked bench pays the clock generator's edges. The clock generator alone (a hand deck written for this,
not one signoff wrote: the clock generator with 100 fF a phase, tt, 1.8 V, counted from 20 to 30 us, run
without signoff's start-up file except in the bypass comparison, so none of its counts is a row's
figure) takes 173 timepoints a period at
27 C and 219 at -40 C, of the chain's 190 and 255: the extra points at -40 C are the four late phase
events (the late copy falling some 8 ns after each clock edge, the other phase rising some 17 ns after),
which at -40 C the solver crosses in steps of about 25 ps and at 27 C in steps of 60 to 300 ps. The
Newton iterations a timepoint are 7.0 at -40 C against 4.2 at 27 C; 24 % of the timepoints are rejected
at both.

Tried, each counted on that deck (timepoints a period at -40 C / 27 C; Newton iterations over 30 us):
- the late phase drivers at a quarter width: 238 / 186;
- 10 fF on each node of the late cascade (x1, u1, v1, y2, u2, v2): 237 / 174; both: 235 / 195;
- the delay stages' long devices shorter (nfet l 8 to 4: 220, iterations -11 %; pfet l 4 to 2: 207,
  -18 %; both: 190 / 183, iterations -31 % at -40 C and +6 % at 27 C; every length 1 with plates seven
  times larger: 220 / 192). The shorter ones also halve the delay that sets non-overlap, and the counts
  move with every change of timing, as the chain's restarts did: none was taken.
- solver settings, not taken: itl4 from 3 to 40 changed nothing (the rejected steps are the truncation
  test's, not Newton's); gmin 1e-11 and 1e-10, nothing; trtol 14 cut the deck to 152 / 124 and the whole
  chain at tt, 27 C, fast speed to 130 timepoints a period, with the same density to six digits
  (0.535429) and about 15 % less CPU, but it loosens the truncation test of every run, and the same chain
  at -40 C was stopped unfinished after 30 minutes of CPU, so its saving there was not measured; device
  bypass (bypass = 1) cut the deck's load time by 27 % with the same counts, but on the whole chain
  (signoff sim chain on 3d34cf6 with it in [spice]) the density error at tt, 27 C rose from 0.114 to
  0.154 %FS at fast speed and from 0.126 to 0.167 %FS at low-power, fast, low-power from 0.125 to 0.172
  %FS, and the emitters' settling residue from 1.7 to 55.9 uV: bypass holds a device's currents while its
  voltages move less than the tolerance, which a microvolt settle needs. Neither is in [spice].

What would cut CI's time is fewer timepoints at each edge of the clock generator at every temperature, or
fewer devices switching with it (its 7 flops are 189 of the chain's 694 MOSFETs). With the model bench
and its planted fault in (CI run of bc5854c), CI took 5134 s: the model bench runs its own chain at each
corner and speed (six more chains), and its fault runs three more at low-power after every other run.
Tying the seven flops' clocks low in the clock generator's hand deck changed its count little (176 / 208
a period, Newton iterations -19 % at -40 C), so the timepoints come from the phase generation itself.

What cut it: each chain point simulated once. The chain bench became a command bench (benches/chain.py)
that runs the chain and then the model's block runs at the same corner, beside the transient, and prints
the model's agreement with that same run; function_tt holds tt at -40 and 125 C only, since
chain_corners holds tt at 27 C; the model bench runs no chain. The CI run on a clean clone of 79da0aa took
2435 s (spec stage 2074 s, planted faults 317 s, the rest 44 s) with ten chain runs in all, against 5134 s
and 21 chain runs on bc5854c: under the 45 minutes aimed at, past the specification's 30-minute aim. The
two tt, -40 C chains (1539 and 1622 s of transient CPU, some 27 minutes of wall time) are the stage's
critical path; a niced full-conversion run and two niced benches of other work shared the machine.
With the on-chip reference's rows in, the CI run on a clean clone of 5b76d85 took 2979 s (spec stage
2571 s, four planted faults 303 s): the reference's residual bench, six corner runs and 20 seeds of 3 to
5 minutes each, runs after the chains and is the new tail, over the 45 minutes by some 5 minutes.

## Decimator over its current budget at the first routing

The first routed decimator drew 14.8 uA at 1 MHz and 3.7 uA at 250 kHz (typical, 1.8 V), against the
architecture's 10 and 3 uA. Every one of its 242 flops took every clock edge, and the clock tree held 39
clkbuf_16: flops and clock tree made 80 % of the power, and the combs' subtractors followed the third
integrator on every clock though their result is taken once a conversion. The comb delays, the code and
the conversion count (128 flops) now take a clock gated by the kit's dlclkp through the flow's
OPENROAD_CLKGATE map, with their enable multiplexers removed, the combs' input is forced to zero
between conversions, and the clock tree is built from clkbuf_2 and clkbuf_4 in clusters of up to 30 sinks.
The current is now 6.44 uA fast and 1.64 uA low-power (python3 flow/flow.py, routed netlist, typical
Liberty, switching from a zero-delay run on the model bitstream for mu = 0.5294). A run with the gate
alone gave 10.1 uA fast and 2.6 uA low-power.

## Power report annotated only the ports

The first power report from a gate-level run's VCD annotated 29 pins, the ports, and took the flow's
default activity everywhere else, which gave 70 uA. OpenROAD's read_vcd annotates instance pins, and a
VCD of the netlist's own scope holds only nets. The routed netlist's run now dumps two levels, the cells'
pins included, and 5845 pins are annotated.

## Integrator clearing is invisible in the codes

A copy of the decimator whose first integrator restarts at 1 in place of 0 passed every comparison of the
logic bench. Any start value of the integrators adds at most a quadratic in time to the third integrator,
and the three combs' third difference removes it, so from the third conversion on the codes are the same.
Only the reset test sees a missing clear, as an unknown output from the third conversion on. The planted
logic fault is therefore a comb taken one clock late, which moves every code.

## Model bench: .noise aborted on the sensor's held operating point

The first sensor deck of benches/model.py ran `noise v(e2, e1) vsupply` after the anchored operating
point. With KLU, ngspice refuses .noise outright. With `option sparse` it printed "Too many iterations
without convergence" and aborted, though the `op` just before converged at once and every retry (itl1
2000, 20 gmin and source steps, a narrower sweep) failed the same way. The cause was the input source:
vsupply has no AC value. Noise is now referred to a source of its own (vquiet, ac 1, into 1 kohm), and
the run converges. Each OTA's noise is referred to its AC drive, which has an AC value. Found at tt,
27 C, fast speed, schematic with the drawn core extracted.

## Model bench: the OTA's input capacitance read a third of its value

The OTA deck drives each OTA differentially through 1 F, with 1 Gohm from each output to the opposite
input for its operating point. The input capacitance was first taken as Im(i / v) of the drive at
100 kHz, which read 214 fF at tt, fast speed and 424 fF at low-power. At 100 kHz the outputs still swing
some 130 times the input, and the current through 1 Gohm is then as large as the gate's and a quarter
period out of phase, so it cancelled most of it. The deck now subtracts that current, and reads 634 fF at
100 kHz and 632 fF at 10 MHz, where the gain is near 2 and the resistor carries nothing. A deck of the
same run, read at 10 MHz without the correction, gave the same 632 fF.

With Cx = 634 fF and 10 fF of wire, the preamp's feedback factor is C2 / (C1 + C2 + Cx) = 0.159, and the
OTA's 72.0 dB give a gain error of 1 / (beta A) = 0.157 %. That is the 0.13 to 0.15 % of section "Preamp
gain 0.13 to 0.15 % low" and the -0.16 to -0.22 % of the settle bench: the OTA's input capacitance, not
its gain alone, sets it.

## Model bench: the OTA's input noise read nine times low

The first reading took the median output noise from 100 kHz to 1 MHz and divided it by the gain at
100 kHz. The gain falls tenfold over that band, so the result was about nine times low in power. Each
frequency's output noise is now divided by the AC run's gain at that frequency before the median.

## Model bench: the comparator's decisions flip over a 1.2 mV band

The comparator deck sweeps the input difference from -3 to 3 mV and back at 60 uV a cycle (1 MHz clock,
inputs at 0.8 V behind 1 kohm). At tt, 27 C the decisions changed five times in each sweep, in a band
from -0.63 to 0.63 mV that repeated a pattern of four cycles. The comparator's regeneration falls within a
few solver steps (section "Comparator decisions wrong inside the modulator"), so near zero it decides
either way. The offset is now the middle of the band of each sweep (lowest input decided 1 to highest
decided 0), and the band's width is printed beside it. The loop shapes both, so they do not move the
density.

## Model bench: the parents' kit cells were missing from the chain deck

The model bench's own chain run stopped at once with "unknown subckt ... sky130_fd_sc_hd__dfrtn_1".
signoff writes into $SIGNOFF_NETLIST the kit cells that the listed leaves use, and the modulator's flop,
inverters and a21oi_1 are used by a parent only. The bench now adds every kit cell that the parents
instantiate and the netlist does not define, from the kit's own library.

## Resolution: the sensor's flicker noise is most of it (open)

The sensor's .noise at tt, 27 C (held operating point, each emitter loaded by C1) has the emitters'
difference at 1.84 uV/rtHz at 1 Hz against 10.1 nV/rtHz white. Through sinc3 and above the 32
conversions of a run, its excess over white is 2.6 uV at dVbe at both speeds, 13 mK. The architecture's
noise budget allows below 1 uV (5 mK) for it. It is an estimate from .noise. The same deck with a
noise summary at 10 Hz (`noise v(e2, e1) vquiet lin 1 10 10 1`) puts nearly all of it in the pnp_05v5
units' own flicker term of the kit's model; the loop OTA, the PMOS pair, the resistors and the bias add
less than 1 % of its power. Flicker in a bipolar falls with emitter area at a given current, so more
units per leg is the lever, at the cost of the drawn core's array.

## Emitters still moving at the end of ph2 at fast speed

The chain bench's emitter_settle_uv is the emitters' move over the 100 ns before each of the
preamplifier's sampling instants, worst over the window. The plan's budget is 1 uV. On commit fbc835b it
read 9.22 uV at slow, fast speed (median 3.71) and 5.43 uV at tt, 125 C, fast speed (median 0.65), the CI
run's figures to the last digit (signoff sim signoff/sonde.toml chain --corner slow --at speed=1 and
--corner tt --at speed=1 --at temp=125, --samples 0; schematic, drawn core extracted). At low-power it
reads 0.08 uV or less. The density rows do not see it, since their expected value uses the same samples.

### Cause

The hand decks are signoff's chain deck of fbc835b stopped 30 periods after the reset release, run with
signoff's start-up file, with the sensor's, the preamplifier's and vcm's nodes saved, and judged as the
chain bench judges, on 19 cycles from the fifth after the release. As drawn, the hand deck gave 8.93 uV at slow
against the whole chain's 9.22, so the short run shows the same drift.

Only e1 moves: 8.2 uV on average over the last 100 ns against 0.36 uV on e2, so dVbe moves by 7.9 uV.
At each phase change C1's charge (C1 dVbe) goes into both emitters. e2 (re2 = re1 / 10, 0.9 pF of
diodes and drains) takes it within a few ns, e1 within some 20 ns, so for the first 30 ns of ph2 the
input plates' common mode stands 4.4 mV high. It couples through C1 into the OTA's inputs, which in ph2
are tied to its outputs. The OTA's common-mode loop overshoots to -1.1 mV and returns with a time
constant of about 70 ns at ss, -40 C, still 28 uV over the last 100 ns of ph2. That slope drives a
current through C1 into both emitters, and e1 sits at re1 C1 (about 12 ns) times the slope: the tail
of e1 follows the inputs' common mode throughout the last 300 ns. e2, with a tenth of the resistance,
moves a tenth as far.

| Hand deck, ss, 1.62 V, -40 C, fast speed | e1, worst (uV) | e1, mean (uV) | What it shows |
|---|---|---|---|
| as drawn | 8.93 | -8.24 | |
| preamplifier fed from the emitters by ideal followers (diagnostic, not a circuit) | 0.97 | -0.91 | the sensor's own share |
| input gates twice as wide (8/0.15, 16/0.35) | 7.46 | -6.86 | on-resistance is not the cause |
| the preamp OTA's CMFB refreshed in ph1 instead of ph2 | 12.72 | -11.75 | the refresh in ph2 is not the cause |
| the preamp OTA's vcmref through 200 kohm and 5 pF, or 1 Mohm and 10 pF (ideal) | 9.03, 9.00 | -8.18, -8.07 | vcm's own recovery is not the cause |
| res_high_po (w = 1) in series with the two e2 gates, l = 12, 15, 18 um | 3.11, 0.99, 2.91 | -2.65, -0.40, +1.86 | balancing the plates' time constants removes the tail |
| e2 gates narrower, 1.5/3 and 1.7/3.4 | 2.31, 1.21 | +1.92, -0.79 | the same with the gates alone |

At tt, 125 C the same hand decks gave 5.30 uV as drawn, 8.25 uV with the 15 um resistor, 5.35 and
5.34 uV with the 1.5/3 and 1.7/3.4 gates. Hot, the inputs' common mode has settled by the last 100 ns
(1.8 uV over it as drawn), and e1's late motion follows the sensor loop instead: the loop's gates move
apart by 1.0 mV some 40 ns into ph2 and swing back through 51 uV at 160 ns, which points to the loop's
recovery from the step that C1's charge puts on M1's drain. The deck with ideal followers, which would
show the sensor's own share when hot, was not run to its end. Neither the plates' balance nor the preamplifier's gates
reach that part, and a resistor, whose value falls with temperature while re1 rises, overcorrects the
plates there.

### The narrower gates on the whole chain

Commit dea1443 made the two gates that join the plates to e2 1.6/0.15 and 3.2/0.35. Whole chain
(signoff sim signoff/sonde.toml chain --samples 0, and hand runs of the same deck with signoff's
start-up file; schematic, drawn core extracted):

| Run | emitter_settle_uv (median) | density_err_pct | Timepoints a period | idd_ua | Wrong decisions | rstb releases |
|---|---|---|---|---|---|---|
| slow, fast speed, fbc835b (--corner slow --at speed=1) | 9.22 (3.71) | 0.110 | 184.6 | 237.3 | 0 of 246 | 1 |
| slow, fast speed, dea1443 (--corner slow --at speed=1 --at temp=-40) | 0.75 to 1.58 between restarts | no figure | 185.7 | no figure | no figure | 4 (44.5, 110.5, 205.5, 274.5 us) |
| the same deck, stop moved by +3 and -3 ns (hand runs) | the same | no figure | 185.8, 185.6 | no figure | no figure | 4, at the same instants |
| the same deck with the gates at 1.7/3.4, and its stop moved by +3 ns (hand runs) | 1.36 to 1.46 between restarts | no figure | 185.3, 185.4 | no figure | no figure | 2 (44.5, 130.5 us), both runs |
| tt, 125 C, fast speed, fbc835b (--corner tt --at speed=1 --at temp=125) | 5.43 (0.65) | 0.123 | 187.4 | 433.8 | 0 of 246 | 1 |
| tt, 125 C, fast speed, dea1443 | 5.87 (0.58) | 0.123 | 189.0 | 433.7 | 0 of 249 | 1 |
| tt, 125 C, fast speed, gates at 1.7/3.4 (hand run) | 5.63 (0.62) | 0.123 | 188.6 | 433.6 | 0 of 247 | 1 |
| tt, 27 C, low-power, dea1443 (--corner tt --at speed=0 --at temp=27) | 0.030 (0.009) | 0.132 | 204.5 | 145.7 | 0 of 243 | 1 |
| slow, fast speed, e2 gates of the drawn gates' area, 2.53/0.237 and 5.06/0.553 (hand runs of the deck as written and with its stop moved by +3 ns) | 3.67 to 4.02 between restarts | no figure | 185.0 (+3 ns) | no figure | no figure | 2 (44.5, 247.5 us), both runs |
| tt, 125 C, fast speed, the same gates (hand run) | 5.52 (0.69) | 0.123 | 186.8 | 433.7 | 0 | 1 |

Between its restarts the slow chain met the budget nearly (e1 0.75 to 1.58 uV against 9.22), and the
settle and stability benches held their rows on dea1443: settling 1.5e-4 % against 6.3e-5 % on
fbc835b (limit 0.05 %), the preamplifier's error 0.033 against 0.030 % and its gain error -0.186 %
unchanged (signoff sim settle --corner slow --at speed=1, 125 C); pm_int2 58.07 deg, pm_preamp 74.1 deg,
pm_loop 61.1 deg and every common-mode mismatch under 4.2 mV at the fast corner, fast speed (signoff
sim stability --corner fast --at speed=1). But the slow chain restarted in each of its five runs, 30 ns
after a falling clock edge with the 1.6/3.2 gates and 2.5 ns after a rising one with 1.7/3.4, at the
same instants when the stop moved. The smaller gates take 5 to 15 fF off each phase line, which moves the
clock generator's edges. These restarts were not traced to a node, but the chain's earlier restarts at
slow came from its flops falling inside one solver step (sections above). Until that is closed, a circuit that changes the phases' load cannot be
signed at slow, and hot it bought nothing. Gates of the drawn gates' area (longer and narrower, so that the phases keep their load) corrected
less and restarted too. The gates are back at 4/8 (commit 808102a), so the circuit
is that of fbc835b again, and the budget stays missed at fast speed.

### Effect on the reading

The drift was taken at tt as a function of temperature from the whole chain at 125 C (fbc835b, above)
and from hand decks at -40 and 27 C (the same deck at tt, 1.8 V, fast speed, stopped 22 periods after
the release, 11 cycles judged from the fifth): e1 moved 1.00, 1.57 and 5.43 uV at worst, and dVbe 1.02, 0.94 and
2.44 uV on average. dVbe rises into each sampling instant, so the sampled dVbe is short and the reading
low, by at most the drift (198.4 uV/K of dVbe). A quadratic through the three temperatures, read at
-40 to 125 C and trimmed at 0 and 100 C as the residual bench trims (two_point_trim in
model/sonde/trim.py), gives:

| dVbe error taken as | Before the trim, -40 / 25 / 125 C (mK) | After the trim, worst (mK) |
|---|---|---|
| tt: each point's worst emitter move | -5.0 / -7.7 / -27.4 | 5.3 (at -40 C) |
| tt: each point's mean dVbe move | -5.1 / -4.7 / -12.3 | 2.8 (at -40 C) |
| slow's 9.22 uV at -40 C, tt's at 27 and 125 C: worst emitter move | -46.5 / -8.5 / -27.4 | 26.3 (at -40 C) |
| the same, mean dVbe move (7.87 uV at slow) | -39.7 / -5.3 / -12.3 | 20.3 (at -40 C) |

The last two rows join corners and stand as a bound for a part that is slow when cold. The values at 0
and 100 C are read off the quadratic, not simulated. The drift is a bound, not the error itself: at slow
the tail decays with some 70 ns, so the part still to come at the sampling instant is about a third of
the last 100 ns' move (3.0 uV by an exponential through the mean tail at 100 and 50 ns before the
instant), and at tt, 125 C, where it decays with some 25 ns, well under 0.1 uV. Against the residual
row's 0.5 C the effect is 5 % at most; against the stretch goal of 0.1 C, 26 %. The decimator takes the
bitstream, so the reading's true error is what the preamplifier's CDS takes from both phases' ends; that
was not measured separately.

### What stays open

The budget of 1 uV is missed at fast speed: 9.22 uV at slow, 5.43 uV at tt, 125 C and 3.2 uV at fast in
the CI run. At slow the cause and a fix are known (balance the plates' settling on the e2 side), but the
fix changes the phases' load and the chain then restarts at slow. At hot the sensor loop's recovery
from C1's step on M1's drain is what remains, which neither the preamplifier's gates nor the clock
generator reach.

## Chain bench under mismatch: the model's comparator ramp is too narrow (open)

`make offset-mismatch JOBS=4` on commit c2ea2a7 (signoff sim chain at tt, 27 C, fast speed, seeds 1 to
10, schematic with the drawn core extracted) gave every seed's chain figures, but at seeds 1, 5, 6, 8 and
10 the chain bench then stopped in the model's block runs: the comparator's offset run sweeps its input
from -3 to 3 mV, and with the seed's mismatch the comparator decided both ends of the sweep against the
input's sign (benches/model.py, blocks.comparator_offset), so the bench exited non-zero after printing the
chain's figures and before the agreement. The chain's own figures are read from its log
(benches/offset_spread.py), so the spread is whole. The same seeds' chains had 0 to 11 comparator
decisions against int2's held sign beyond 5 mV, which is the same offset seen from the loop. Nominal
devices, as CI runs them, read an offset of 0 and a band of 1.26 mV. Fix, not made: a wider sweep at the
same slope (some 600 cycles for -9 to 9 mV) costs about a minute more of CPU in each of the chain and
model benches' 16 runs in CI, for a figure that only the mismatch runs need.

## Plan budgets missed while their rows hold (open)

The architecture splits each row into budgets. Five of them are missed by the figures below while every
row they feed is met, so each stands in signoff/pending under a key of its own with its figure:

- Emitters: the sampling charge should have died out to 1 uV by the end of ph2. At fast speed the chain
  bench's emitter_settle_uv reads 9.22 uV at slow, 5.43 at tt, 125 C, 3.21 at fast, 1.73 at tt, 27 C and
  1.23 at tt, -40 C; at low-power 0.08 or less (CI run on a clean clone of 79da0aa, schematic, drawn core
  extracted). Cause, tries and effect: "Emitters still moving at the end of ph2 at fast speed" above.
- Tail headroom: 100 mV over vdsat at slow, -40 C, 1.62 V; 93 mV at ss, 1.62 V, -40 C with low passives
  (doc/crossings.md, run on 29f266a). The ratio there is 10.000. Its cause was not studied further.
- Noise a sample at dVbe: 90 uV in the budget; the model bench reads 97.6 uV at tt, low-power, 110.2 at
  tt, fast speed, 124.6 and 141.8 at fast (an estimate from .noise, CI run on a clean clone of 79da0aa).
  The preamp's OTA alone gives 64.8 to 102.1 uV against 60 for the whole preamp. The preamp's OTA was sized
  for settling and swing (90 uA, V4 and W2); its noise was not sized against this budget. The resolution rows hold with wide margin (19.8 mK against 100, 16.2 mK against 30), so it was left.
- Preamp gain error: 0.25 % in the budget; the model bench reads -0.286 % at slow, fast speed (from the
  preamp OTA's DC gain at its held operating point, 67.2 dB there against the 72 dB that the budget
  asks), -0.12 to -0.19 % at the other points; the cause of the low gain at slow was not studied further.
- The OTA's DC gain, 72 dB in each use at every corner: the model bench's held operating points read the
  preamp's OTA at 67.2 and 70.5 dB at slow (fast speed, low-power) and 72.0 and 72.3 dB at tt, and int1's
  and int2's at 65.9 and 69.8 dB at slow and 70.8 and 71.4 dB at tt; 72.5 to 74.4 dB at fast (same run).
  The density rows take it: slow, fast speed reads 0.110 %FS against 0.5.

## Reference: a cascode bias device outside the kit's bins

The first cut of cells/reference.spice biased the mirror's cascodes from a pfet_01v8_lvt diode of
W/L 0.5/32. The kit's bins stop at L = 20, and ngspice stopped on the missing model before any bench
ran. Two devices of L = 16 in series stood in for it, and the line fix below replaced both with one.

## Reference: the trim moved the drift

The trim segments were first res_high_po of L = 1.32 um (2.3 kohm), while every other resistor is a
21 um unit. The short segments carry much more of the heads' resistance, whose temperature coefficient
differs, so the 71 kohm that the trim adds at code 31 had some 165 ppm/K of its own. Vref's slope then
moved by 13 ppm/K from code 0 to code 31, and the reading's residual at tt was 0.261 C at code 0, 0.209 C
at the searched code and 0.154 C at code 31 (residual_internal, tt, fast speed, schematic with the drawn
core extracted). That is the error that a scale trim is chosen to avoid. Fix: every segment is made of
the same unit in series and parallel (1/9 to 16/9 of a unit, 37 units in all). The three codes then
read 0.261, 0.254 and 0.242 C on the same cells, before the ratio change below.

## Reference: a second state in the bandgap's resistive region

A Banba core has a band of currents where the diodes carry almost nothing and each branch's current
flows in its CTAT resistor. Both amplifier inputs then sit at I R1, the amplifier sees no difference,
and with its systematic offset at zero (its load is half the mirror at half the current) every current
in that band balances. The start-up let go at 15 % of the current, inside the band. With 1 mV of offset
added at the amplifier's input, the start-up bench's 1 ms ramp left vref at 201 mV (tt), and the line
bench's DC sweep at ff landed once on a solution at 109 mV with Q1's emitter at 178 mV. Fixes: the b
side's CTAT resistor is half a unit shorter than a's (60.5 against 61 units), so that b sits under a in
that band and the loop climbs; and the start-up now lets go when Q1's emitter passes an lvt threshold,
not when the amplifier's current does. With -3 and +3 mV of added offset the reference starts in all
three cases at tt, slow and fast (-6 mV at tt too), within 36 us after refon rises (hand runs of the
startup bench's deck). The half unit also moves Vref's slope, so it was sized with the residual: two
units (61 against 59) gave 0.356 C at tt (0.19 C at -40 C and 0.33 C at 125 C, the other way), half a
unit 0.160 C.

## Reference: line regulation at the limit

The line bench read 0.302 mV over 1.62 to 1.98 V at tt against 0.3 mV. The output branch's cascode,
with vbg at 0.89 V under it, had 0.27 V across it at 1.62 V and was close to its knee, while the mirror
devices held 0.46 V, far more than their need. Fix: mirror devices and cascodes twice as wide (vdsat
near 0.2 and 0.1 V) and the cascode bias diode at L = 16, which leaves the mirror some 0.3 V. The line
now reads 0.107 mV at tt, 0.085 mV at slow and 0.151 mV at fast, 27 C.

## Reference: flicker noise of the pnp units (open)

The noise bench reads 81.9 uV rms at vref through sinc3 at R = 2048 (tt, low-power, estimate from .noise)
against 30 uV. At 10 Hz, 93 % of the output's noise power is the pnps' flicker noise: Q1 alone gives
14.4 uV/sqrt(Hz) and Q2's eight units 10.4 uV/sqrt(Hz) together, against 3.9 uV/sqrt(Hz) from the
amplifier's input pair. The kit's card for pnp_05v5_W3p40L3p40 has kf = 4.9e-11 and af = 1.3 on a base
current of some 28 nA a unit, and the core's gain from dVbe to Vref is about 8.3. The emitter's noise
voltage falls only as I^-0.35 with the current, and as N^-0.15 with the units in parallel, so reaching
30 uV this way would need some 17 times the core current, against the 15 uA budget at low-power. Not
fixed. Ways still open: chopping the core's diode pair, which moves their flicker out of the sinc3 band,
or a larger Q1 with fewer PTAT units at a higher current density; each changes the block's architecture
and needs its review.

## Reference: leakage into vref while off

With refon low the buffer's output device XMo (pfet_01v8_lvt, W 44 um) had its gate pulled to vdd, but
at ff, 1.98 V, 125 C it still passed 68.7 nA into vref against 10 nA, and the reference drew 221 nA from
vdd (ref_current bench, fast corner). A regular-Vt switch of L = 0.15 um in XMo's source cut that only to
20 nA: the switch leaked with its drain 50 mV under vdd, and the lvt device behind it passed the same
current with a gate 50 mV above its source. Fix: the switch (XMos) at L = 1 um, and the six small
inverters of the trim and refon inputs at L = 0.5 um. Off, the pin then took 0.038 nA and the supply
7.4 nA at the fast corner. At W = 10 um the switch's 3 kohm degenerated XMo and the line bench rose from
0.107 to 0.176 mV at tt and to 0.230 mV at fast, so it is W = 40 um: 0.129 and 0.177 mV, with 0.25 nA
into the pin and 7.6 nA from the supply while off.

## The extracted OTA restarted the chain at slow, fast speed (open)

With the drawn OTA's extraction in every bench and its pmos cascode replica at two units at full bias
(XMcs1 at l=1.35, for ota_gain at slow), the CI run on a clean clone of 3b3bf73 met every phase-margin
and common-mode row on the extracted OTA, but the chain at slow, fast speed restarted itself: rstb rose
at 44.5 us, the release, and again at 68.5 us, with rst_n and speed steady, so chain_corners had no
figure there. It is the kind of solver event described above ("The chain restarted itself at slow"):
the clock generator's flops hold some 20 fC a storage node, and a change of the circuit's timing moves
where the solver's steps fall. The other nine chain runs had one release each: density error 0.068 to
0.136 %FS (0.071 at tt, 27 C, fast speed against 0.114 on the schematic OTA), with about the same
timepoints a period (188.8 against 187.3 at tt, 27 C, fast speed) but nearly twice the transient CPU
(1719 against 947 s there, 3269 against 1622 s at tt, -40 C), with a full-conversion run sharing the
machine besides; the chains alone took 55 minutes of the run's wall time.

The extracted OTA in every bench and the pmos replica's change were taken out again, so that the
circuits of every chain are those of the CI runs before (79da0aa), whose chains released once at every
point; the OTA stays drawn, to the circuit that every bench simulates, and signed off alone in
signoff/ota.toml. A mend needs runs at slow, fast speed on the CI deck and on the same deck with its
stop moved, and then every chain point: storage nodes of more charge in the clock generator's flops
(with the startup bench's rstb_in_reset at low supply), or fewer flops holding a 1 through the run.
Figures of that run on the extracted OTA, worst over the six points (stability bench): pm_loop 62.3,
pm_preamp 74.7, pm_int1 65.9, pm_int2 61.9 deg, all at fast, fast speed; cm_mismatch_int1 7.16 mV at
fast, low-power. The settle bench at slow, 125 C read the preamp's gain error as -0.151 % (low-power)
and -0.153 % (fast speed); the same bench on the schematic of that circuit -0.157 and -0.160 %.

## Low-power OTA bias 1/4.4 of full, not a quarter

Each OTA current of cells/bias.spice (ib0 to ib3) was an always-on nfet_01v8 and a switched one three
times as wide, both at L = 4 um (XM0a 1.035 um and XM0b 3.11 um, for instance). The kit's nfet_01v8 gives
a narrow device less current a micron, the more so at ss and cold, so the switched device carried 3.4 to
3.8 times the always-on one. Full over low-power current was 4.27 to 4.42 at tt, 4.65 to 4.81 at slow and
4.01 to 4.09 at fast, each output into its OTA's diode (bias_speed bench, `signoff sim` at each corner,
schematic). No bench had measured the outputs at both levels of spd, and every row that uses the
low-power bias held with it. The bias_speed bench and its row bias_speed_ratio (each ratio within 5 %
of 4) came with the fix; on the old circuit they read 10.6 % at tt and 20.4 % at slow, and 2.2 % at fast.

First try, not kept: the switched part as three instances of the always-on device, which keeps the
low-power currents. The ratios came to 3.980 to 3.987, but full fell by 10 % at tt (ib0 9.41 to 8.48 uA),
17 % at slow (5.90 to 4.89 uA) and 2 % at fast. At slow, fast speed the model bench read the preamp's OTA
at 66.59 dB (67.18 before) and int1's at 65.44 dB (65.91), so the preamp's gain error went from -0.286 to
-0.349 %, a listed miss (budget_preamp_gain_error) a fifth worse, and the drawn OTA's ota_gain there fell
from 66.96 to 66.39 dB (`signoff sim` of the model bench and of signoff/ota.toml's ota_gain at slow, fast
speed). The stability and settle benches at slow and fast, fast speed met their rows.

Fix: each output is four equal units, one always on and three switched, whose W and L are chosen so
that the four give the earlier full current at tt, slow and fast: ib0 1.5/5.73 um, ib1 and ib2
1.15/6.32 um, ib3 0.8/6.31 um. At L near 6 um the units track Mn1 over the corners as the earlier wide
device did. The full currents moved by at most 0.2 %, and the ratios are 3.987 to 3.993 (0.24, 0.32 and
0.23 % from 4 at tt, slow and fast). The low-power currents rose by 10.6 % at tt, 20.8 % at slow and
2.2 % at fast (ib0 2.13 to 2.35, 1.23 to 1.48 and 4.09 to 4.18 uA), so the low-power rows were run again.
Single runs of `signoff sim` on this circuit, low-power, schematic with the drawn core extracted: every
phase-margin and common-mode row met at all three corners (pm_int2 66.5 deg worst, at fast;
cm_mismatch_int1 7.09 mV at fast); settling at slow, 125 C 6.3e-5 %; startup 55.4 us at slow and 43 us at
tt; the drawn OTA's ota_gain 71.12 dB at slow (70.80 before, still missed), 72.88 at tt and 73.91 at fast;
the chain at slow 0.094 %FS with 195.6 timepoints a period, at fast 0.125 %FS with 200.3, at tt, 27 C
0.126 %FS with 204.9 (204.2 before) and 151.4 uA of supply (145.7 before); noise a sample at tt 98.4 uV
(97.6 before). At tt, -40 and 125 C, off the corners the units were chosen at, full differs from the
earlier pair by 1.1 to 2.2 % (more when cold, less when hot; the bias_speed deck at tt, -40 and 125 C on
both circuits, schematic).

The CI run on a clean clone of d81d9ba (the README's figures) met every row that the run before met, with
bias_speed_ratio at 0.23 to 0.32 %. The listed misses moved by a few percent at most: chain_timepoints
204.85 and 200.31 (204.17 and 200.47 before), the drawn OTA's gain at slow 66.98 and 71.12 dB (66.96 and
70.80), the model's preamp gain error at slow, fast speed -0.286 % (the same), the emitters at slow 9.31 uV
(9.22). The 20 seeds of residual_internal_seeds read 0.149 to 0.360 C (0.136 to 0.330 before), each seed at
the same trim code: the added devices take mismatch draws of their own, which moves the draws of every
later device of a seed. At slow, fast speed one bs bit went against int2's sign (next note).

## A bs bit lost at slow, fast speed (open)

In the CI run on a clean clone of d81d9ba the chain at slow, fast speed read comparator_wrong = 1: int2
held +71.0 mV at 102.75 us and the comparator decided 1, but bs fell at 103.030 us, 30 ns after lat's
falling edge and 2 ns before ph2a rose, and came back at 103.518 us, so int1's DAC took a 0 in that ph2.
The density error did not move (0.10975 %FS against 0.10972 on the circuit before, whose run at the same
point read comparator_wrong = 0; `signoff sim` of the chain on 6f28f54), and every row held.

The CI run's deck, run by hand with the comparator's and the bs flop's nodes saved, showed the same event
at the same instant, and the deck with its stop moved by 3 ns (185.10 against 184.98 timepoints a period)
showed it too. At 103.030 us lat, q, rstb and the flop's internal clocks were steady, and the kit flop's
master and slave (sky130_fd_sc_hd__dfrtn_1) both changed state within one 1.3 ns step: the solver fault
of "The chain restarted itself at slow: three flops fell in one step", in the modulator's kit flop this
time. Half a period earlier, at 102.519 us and 2 ns before lat rose, the comparator's NAND latch had
changed state within one 1.5 ns step with both its inputs high, and the flop's master and slave within
the next 1.7 ns with the master's input gates off; that event gave the right bit early. Early bs edges
like it, some 20 ns after clk rises, occur 40 times after 60 us in this run and 28 times in the run on the
circuit before; only the one at 102.52 us was examined.

Not mended here. The mend known from the clock generator is the bs flop as an own flop with junction
areas and a plate on each storage node, judged on the CI deck, the deck with its stop moved and then
every chain point.
