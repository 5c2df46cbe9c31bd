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

## Sensor loop phase margin 38 deg at tt, fast (open)

The stability bench gives the sensor loop 37.9 deg at tt, full bias (crossover 23.5 MHz), 30.5 deg at
fast and 53.3 deg at tt, quarter bias (signoff sim stability, schematic). A differential kick on g1 and
g2 in a plain transient, with no anchors, rang with a damping ratio of about 0.3, which agrees. The s1
node (R1 = 10 Ru, about 67 kohm, in parallel with 1/gm of M1) carries the loop OTA's 50/2.5 input gate,
about 0.7 pF: a pole near 30 MHz, with the OTA's fold-node pole near it. A trial with ideal capacitors of
1 and 2 pF on each of g1 and g2 gave 63.6 and 72.6 deg at tt, fast (11 and 7.1 MHz crossover), 70.7 deg
at fast with 2 pF. Not yet in cells/sensor.spice: the chain's emitter settling and the startup row must
be run again with it.

## Sensor legs held off regulation through reset (open)

The startup row is missed at low-power (126.9 us at tt, 121.4 at slow, 114 at fast; signoff sim
startup). rstb precharges the loop OTA's CMFB node for the whole reset (design review R5), so the loop's
outputs sit near the lower rail and I1 and I2 read 10 % and 2 % high until rstb rises, two and four cycles
after rst_n: 24 us at low-power. Each case is then reset release, restart and about 10 us. With the loop
OTA's rstb tied high, a trial copy of the deck gave 3.9 to 10.5 us at tt, fast and 5.5 to 30.8 us at
slow, low-power: the bias start-up alone brings the loop up. Not yet in the cell.

## Settling measures that started on a clock breakpoint

The settle bench's first searches started exactly on a clock edge and ngspice's meas reported a crossing
before the search's start; the searches now start a quarter period early. At the bench's first maximum
step of period/25 the settling times moved by up to a factor of two and the preamp's error by about 10 %;
at period/200 slow, fast speed agrees with a reltol 1e-5 run (0.0175 %, 164 and 409 ns).
