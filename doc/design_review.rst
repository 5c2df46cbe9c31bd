Design review
=============

The plan of sonde-delta was reviewed twice before circuit work: once against the specification, the
architecture and the locked rows (R1 to R10), and once more by reading the plan and the specification
(S1 to S4). Neither review simulated anything. The first landing of the whole chain was then reviewed
with simulations of its own (V1 to V7): the chain at tt, 27 C at both speeds, the other corners, and
single-block decks at slow and fast. Each case below held. The table gives its severity, the fix that
went into the design (or that it still needs), and the test or run that covers it. Whether each test has
been built and what it has shown is kept in doc/review.md. The corners landing was reviewed once more
(W1 to W6, and P1 to P3 on its repairs), the landing with the model and the decimator once more
(X1 to X5), and the plan's parts beyond the specification (the chain runs in CI, the drawn OTA and the
on-chip reference) once more (Q1 to Q6). Y1 was found in the bias after that, and its runs are in
doc/design-notes.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Only int1 took the reference. int2's loop, z^2 - 2z + (1 + k a1 a2), has its poles outside the
       unit circle for any gain, so both integrators clip.
     - serious
     - int2 has its own bipolar DAC centred on Vref/2. Coefficients a1 = 1/4, a2 = 1/2 and an int2 DAC
       step of Vref/4 come from the behavioural loop (model/sonde/loop.py).
     - tests/test_loop.py: mu from 0.35 to 0.75 converts within 1e-4 with both integrators within
       0.3 V per side, and the loop without int2's DAC fails; the chain rows.
   * - R2
     - The preamplifier's sampling charge shifts the time average of V(e2) - V(e1) by 1 to 2 mV, which
       would bias the density row's reference.
     - serious
     - The expected density takes dVbe at the preamplifier's sampling instants. C1's input plates move
       only between e1 and e2. Each emitter must settle to 1 uV by the end of ph2.
     - chain bench: emitter_settle_uv beside density_err_pct.
   * - R3
     - A pfet_01v8 pair needs 1.23 V of source-gate voltage at ss, 1.62 V, -40 C, which leaves no room
       for its gate.
     - serious
     - M1, M2 and the replica are pfet_01v8_lvt, and so is every stacked PMOS where headroom needs it.
     - ratio row at slow, -40 C; startup row; the headroom comment in cells/sensor_core.spice.
   * - R4
     - A switched-capacitor node has no DC path, so the AC benches had no operating point.
     - serious
     - The stability bench runs the clocked transient first, holds the switches in the named phase and
       anchors each capacitor-only node to its transient value through 1 Tohm. It fails when the
       operating point's output common mode is more than 10 mV from the transient's.
     - stability bench: cm_mismatch_*_mv for each loop.
   * - R5
     - The sensor loop could start with both legs near zero current when the phases wait for reset.
     - serious
     - The phases run from power-up whatever rst_n does. rstb precharges the CMFB control nodes. The bias
       has a start-up circuit and no second stable state.
     - startup row: 10 us and 1 ms ramps, clock 50 us late.
   * - R6
     - A speed change in mid-conversion gave wrong codes marked valid.
     - serious
     - speed is synchronised once (spd). Its change pulls rstb low for 4 cycles, clears the integrators and
       restarts the decimator, which holds valid low for three conversions.
     - startup bench: speed-toggle case. logic bench: the restarts case (R 1024 to 2048 and back, each
       restart 4 cycles of rstb, one restart before the third conversion, one asynchronous reset).
   * - R7
     - The ratio budget was worked at 27 C, but the row is judged at -40 C, where I2 R2 falls.
     - serious
     - I2 R2 >= 200 mV at every corner and temperature. Loop OTA offset sigma <= 0.6 mV.
     - ratio row; the ratio bench prints drop_mv.
   * - R8
     - The preamplifier, with a feedback factor near 1/5, is the slowest settler.
     - serious
     - Its OTA is biased at 90 uA full. Its offset is left to CDS.
     - settle bench: preamp_err_pct beside err_pct; the chain rows.
   * - R9
     - int1's offset was missing from the density budget (0.18 %FS per 0.8 mV).
     - serious
     - Budget line: systematic offset <= 0.3 mV. The random part belongs to the untrimmed spread.
     - a mismatch run of the chain's density over seeds, as a make target. Not run yet (listed in
       signoff/pending).
   * - R10
     - CI would have run past 30 minutes.
     - serious
     - Start-up limit 100 us and reset released after it. The startup bench runs bias, sensor and clocks
       only. CI prints its wall time.
     - .ci/run's printed wall time, recorded in the README.
   * - S1
     - clkgen makes spd and rstb inside sonde, which has no pins for them, so a decimator could only take
       the asynchronous speed pin and could miss a restart.
     - serious
     - sonde has spd and rstb as outputs, and sonde_digital takes its spd and rst_n from them.
     - cells/sonde.spice ports; the chain bench loads both pins. The logic bench drives the decimator's
       spd and rst_n as those pins change.
   * - S2
     - The integrators' phase margin was judged only while integrating, but the holding phase has a higher
       feedback factor and a lighter load, and the comparator decides in it.
     - serious
     - The stability bench takes each integrator in both phases, each with that phase's load, and prints
       the worse margin.
     - stability bench: pm_int1_deg and pm_int2_deg.
   * - S3
     - The ratio and residual rows were judged at one speed, though the loop OTA's bias changes by four.
     - serious
     - The locked ratio and residual rows now hold at both speeds, at the same limits, corners,
       temperatures and seeds.
     - ratio and residual rows.
   * - S4
     - The supply rows read only the analog chain's current, without the decimator.
     - serious
     - The chain bench adds the decimator's current to idd_ua and prints both parts. The part is the
       routed decimator's, from the flow bench's power report at 1.8 V on the typical Liberty, which
       `make decimator-flow` writes into flow/decimator_current.csv; the flow bench in CI fails if a
       fresh report differs from that file by more than 10 %.
     - chain bench: idd_analog_ua, idd_digital_ua and idd_ua; flow bench: decimator_ua_fast,
       decimator_ua_lp and decimator_current_drift_pct.

   * - V1
     - One chain run took 2342 s of CPU at tt, 27 C, fast, past signoff's 30-minute time-out, with 450
       accepted timepoints a period. The clock generator's RC-delayed kit inverters made most of them.
     - serious
     - A lean clock generator: the clock and two delayed copies feed one gate per phase copy, three edge
       events per clock edge, single-device drivers, seven flops. klu and Gear integration in the
       [spice] options.
     - chain bench prints timepoints_per_period and tran_cpu_s; project row chain_timepoints holds the
       first at 200 or fewer. The README records each chain run's CPU time.
   * - V2
     - dVbe was read at the 50 % point of ph2a's fall, when the edge had already kicked e1 by 180 uV
       through C1: the expected density was 0.115 %FS low, and emitter_settle_uv read 0.
     - serious
     - dVbe, Vref and the bits are taken 5 ns before ph2a's 90 % crossing. emitter_settle_uv is the
       emitters' worst drift over the 100 ns before that instant.
     - tests/test_density.py: a synthetic edge kick that the 50 % instant reads and the quiet instant does
       not; the chain bench's emitter_settle_uv.
   * - V3
     - Regular-Vt transmission gates are near threshold at ss, 1.62 V, -40 C between 0.8 and 0.9 V: 31 to
       876 kohm, so C1 ends 3.3 mV short of e2 and the density misses by 17.5 %FS at slow and fast speed.
     - serious
     - lvt transmission gates (pfet l 0.35) on every switch that passes 0.5 to 1.1 V, 4/8 at the
       preamplifier's inputs down to 0.42/0.84 in the CMFB, each sized for its node's RC at the slow corner.
     - chain_corners at slow; the settle bench's plate errors at slow.
   * - V4
     - The OTA's cascode bias diodes run at 12 to 13 times the cascodes' current density, so the output
       range shrinks when hot and the preamp's gain error grows to about 1 %.
     - serious
     - Cascode bias from replicas of the cascodes at their own l and a fixed current-density ratio (12 for
       the nmos, 16 for the pmos), with wider cascodes and sinks. A fixed res_high_po drop was tried and
       dropped: the OTAs' ib spans 0.6 to 17 uA.
     - chain_corners at fast; each OTA's output range at every corner; the preamp's gain error at fast.
   * - V5
     - At slow the tail mirror keeps 83 mV above vdsat (100 mV asked) and I2 R2 is 183 mV (200 mV asked).
     - serious
     - The replica's tail stand-in is 9 Ru (10 or more pulled the loop's gates under its OTA's range at
       slow, 125 C); the core current is half a unit of the bias and Ru 165 um long, so that I2 R2 is
       210 mV at slow while the pnps' high-injection bow stays small.
     - ratio bench: drop_mv and the tail's headroom at slow, -40 and 125 C.
   * - V6
     - The preamp reads 0.13 to 0.15 % low at tt, and its output resistance falls at the ends of its swing,
       so the error grows with temperature and the trim does not remove it.
     - moderate
     - Follows from V4's fix; the gain error is recorded against temperature.
     - the preamp's gain error at -40 and 125 C.
   * - V7
     - Documents stood in two folders, and the README quoted hand runs with bench current sources.
     - minor
     - One folder, doc/. Each figure names the run that made it.
     - README and doc/.
   * - W1
     - The core ran at 1.87 and 18.67 uA at tt instead of the specification's 4 and 40 uA. Four pnp units a
       side at 4 uA a unit would put the residual at fast past its margin (0.50 C measured at 5 uA a unit).
     - serious
     - 4 and 40 uA at tt with 12 pnp units a side (3.3 uA a unit in Q2), a 4 x 6 common centroid in a
       6 x 8 array with 24 dummies; Ru at w 5.73, twice the width, l 134.5.
     - core bench (I1, I2 at tt); ratio row over 40 seeds at slow; residual row.
   * - W5, P1
     - The replica's tail stand-in was 9 Ru and the core current came from the constant-gm bias, so I1 R1
       spread from 215 to 572 mV and the loop's gates fell to 176 mV at ff, 1.62 V, 125 C, under the loop
       OTA's output range (ratio 9.843 on nominal devices). No number of Ru serves both ends.
     - serious
     - The stand-in is two tail units and a tail-unit follower whose gate sits on a diode at 6 times the
       tail's current density, so the tail's Vsd follows its vdsat. ibc comes from vref / 3 across nine Ru
       units in the bias block (its own loop, start-up and 2 pF compensation), so I1 R1 holds near 300 mV.
     - gate_cm_mv from the ratio and core benches at slow -40 and 125 C, fast and both 1.62 V, 125 C
       crossings; the ratio row; pm_bias and op_mismatch_bias rows from the stability bench; startup row.
   * - W2, P2
     - At 1.62 V and 125 C the preamp's OTA kept its output resistance only from 0.42 to 1.04 V, short of
       its 0.32 V a side around 0.8 V, so its gain error was about -1 % and the chain at ss, 1.62 V,
       125 C with low passives read 0.726 %FS. A lower output common mode cannot mend it, because the
       offset-storing phase ties the inputs (0.75 V or more) to the outputs.
     - serious
     - The OTA's pmos mirror runs at half its density at l = 4 and its pmos cascodes are four times as
       wide, with their replica at 17 times the cascodes' density, in every use of the cell. The window
       at 1.62 V, 125 C, low passives widened from 0.49 to 0.94 V to 0.48 to 1.15 V (ss) and from 0.45 to
       0.94 V to 0.45 to 1.14 V (ff). That left the gain error there at -0.26 and -0.28 % and the
       low-power gain error at -0.27 % (tt) and -0.38 % (slow, -40 C). The speed now reaches the OTA: at
       low-power its pmos replica is four times as long, and the pmos cascodes are 280/1.75 with sinks
       74/2, so the gain error is -0.16 to -0.22 % at every point measured.
     - the settle bench's preamp gain error at both 1.62 V, 125 C crossings, at slow 125 C and at slow,
       -40 C, low-power; the chain at both crossings, both speeds (make crossings); stability rows.
   * - W3
     - The reset synchroniser's kit flops had no asynchronous reset, so rstb rose at 5.4 us during the
       supply ramp with rst_n low (tt, -40 C, fast speed, and ff, 1.62 V, -40 C, low-power).
     - serious
     - The synchroniser's two flops clear asynchronously on rst_n (D of the first tied high), so rstb is
       low whenever rst_n is; its release stays synchronous.
     - startup bench: rstb_in_reset_mv in every case with a reset, project row rstb_in_reset; function_tt
       and chain_corners at every point (single release).
   * - W4
     - At slow, fast speed three kit flops holding D = 1 fell in one 1.47 ns solver step away from any
       clock edge, and the chain restarted at 104.5, 175.5 and 255.5 us (and at ff, 1.62 V, 125 C). The
       kit flops carry no junction areas, so their nodes' charge is under ngspice's charge tolerance.
     - serious
     - The clock generator's seven flops are its own static master-slave flop, every device with its
       junction areas, and a 12 fF MIM plate on each master and slave node, so a state holds about 20 fC,
       twice ngspice's charge tolerance (junctions alone, 3 to 4 fF, held on the last core and not on the
       4 and 40 uA one). A pfet on rn clears each slave's plate directly, and rst_n is an input of rstb's
       gate, so rstb is low whenever rst_n is. chgtol = 1e-16 also removes the restart, at 2.2 times the
       CPU, and was not taken.
     - chain_corners at slow, fast speed on the CI deck and on the same deck with its stop moved by 3 ns;
       every chain point in CI; chain_timepoints.
   * - W6
     - Ten chain runs took most of CI's 1721 s, and the model's chain runs are still to come; the 45
       minutes of CI have to hold them.
     - moderate
     - The chain's reset is released at 40 us, once the bias and sensor are up, instead of at 100 us.
       The README prints each bench's CPU.
     - .ci/run's printed wall time; the README's bench table.
   * - X1
     - CI simulated the same chain points two and three times: 18 chain runs in the specification stage
       for ten distinct points (tt, 27 C twice at each speed, and six more inside the model bench), and
       three more under the model's planted fault.
     - moderate
     - The chain bench is a command bench (benches/chain.py): it runs benches/chain.sp once a point and
       then the model's block runs at the same corner, and prints the model's agreement with that same
       run. function_tt holds tt at -40 and 125 C and chain_corners every corner, so ten chain runs in
       all. The model bench keeps its block runs and the resolution and runs no chain.
     - .ci/run's printed wall time and each stage's time in the README; the chain runs counted from the
       run's folders; the model's planted fault still fails resolution_lp.
   * - X2
     - At fast speed the emitters still move when the preamplifier samples them: 9.2 uV over the 100 ns
       before the instant at slow and 5.4 uV at tt, 125 C, against R2's 1 uV. The density rows do not
       see it, because the expected value takes the same samples; the reading does.
     - moderate
     - See doc/design-notes.md, "Emitters still moving at the end of ph2 at fast speed": what was tried, and the drift's effect in
       kelvin after the two-point trim.
     - the chain bench's emitter_settle_uv at every chain point; the two runs named in that note.
   * - X3
     - The datasheet gave the density error in kelvin, which is not the reading's error, and no
       accuracy as a user reads it; the spread over mismatch was last measured on the previous core.
     - moderate
     - A datasheet section on the reading: the code to temperature with its nominal constants, the error
       before trim at every chain point (generated from the CI build), the spread over ten seeds on
       today's circuit, and the residual after the two-point trim.
     - doc/datasheet.py on the CI build; `make offset-mismatch`.
   * - X4
     - No run showed a decimated code from the transistors: the decimator was checked on the model's
       bitstreams only, and the chain runs end before sinc3's first valid code.
     - moderate
     - `make full-conversion` runs the whole chain with the decimator's RTL in the same ngspice run
       (d_cosim on Icarus) through its first valid code at tt, 27 C, fast speed, and checks that code
       against the bit-true sinc3 on the run's own bitstream. It takes hours, so it is not in CI.
     - that make target; its code, the check and its CPU in the README.
   * - X5
     - `make convert`, the README's main command, ran twelve minutes silent and then failed without its
       plot, because `signoff sim --at speed=1` judged a low-power row on the fast-speed run.
     - serious
     - It runs the chain bench through a configuration of its own with no row (benches/convert.toml,
       which shares signoff/sonde.benches.toml with the sign-off configuration), prints the chain's
       progress every 5 % of the run, then the density and the temperature read, and writes the plot; it
       fails only when the run fails.
     - `make convert` on a clean clone with an empty HOME.
   * - Q1
     - The plan's 20 ppm/K drift limit and the residual row cannot both hold: a Banba bandgap tuned for
       its flattest Vref is curved, and leaves 0.69 C at -40 C in the reading from the reference alone.
     - serious
     - The ratio of the CTAT to the PTAT resistors is set for the smallest residual of the reading
       (about 12.1 in cells/reference.spice), and Vref's drift is printed with no limit.
     - residual_internal at every corner and both speeds, residual_internal_seeds over 20 seeds at tt,
       each trimmed, and the trim bench's printed drift (benches/ref_trim.sp, benches/residual_internal.py).
   * - Q2
     - A trim of the PTAT resistor turns every non-PTAT error of Vref (the amplifier's offset times its
       gain, the resistor ratio, the mirror) into drift, some 20 ppm/K for each 0.6 %.
     - moderate
     - The trim scales the output resistor (trim0..trim4, steps of a ninth of a unit), a scale error
       that the reading's two-point trim removes.
     - residual_internal at the searched code and at both end codes; residual_internal_seeds.
   * - Q3
     - The vcm divider's 5.4 uA does not scale with speed, so an output stage scaled by spd would not fit
       the current budget.
     - serious
     - The buffer's output device is not scaled by spd; low-power budget 15 uA.
     - ref_current_fast and ref_current_lp at tt (benches/ref_current.sp).
   * - Q4
     - A trim of +/-8 % in 32 codes is a 0.5 % step, coarser than Vref's +/-0.2 %.
     - moderate
     - +/-4 % in 32 steps (0.27 % a step, a ninth of a 21 kohm unit).
     - ref_value after the trim search at every corner and both speeds (benches/ref_trim.sp).
   * - Q5
     - A change of refon during conversions was not handled: vref decays, int1 saturates, and valid stays
       high over corrupted conversions.
     - moderate
     - refon synchronised like speed in the clock generator, a change restarting the chain; the datasheet
       asks for a change only while rst_n is low. Not built yet: sonde has no refon pin
       (signoff/pending, sonde_refon_trim_pins).
     - the startup bench's case that toggles refon, and the decimator's reset test, once the pin is in.
   * - Q6
     - The plan's count of chain runs in CI left out the internal-mode run, and the extracted OTA slows
       each run.
     - moderate
     - Ten external-mode runs and one internal-mode run at tt, 27 C, fast speed in CI; the internal mode's
       other points as a make target. Not built yet (signoff/pending, chain_internal).
     - .ci/run's printed wall time and the README's stage times.
   * - Y1
     - Full OTA bias was 4.0 to 4.8 times low-power, not 4: unequal-width mirror devices.
     - minor
     - Four equal units an output, one always on.
     - bias_speed_ratio at every corner (benches/bias_speed.sp).

Lesser findings, mended in the plan without a test of their own: which copy of a phase is early (ph1a and
ph2a fall first, and non-overlap counts from the later copy); the preamplifier's offset-storing phase has a
higher crossover than its amplifying phase; the DAC must put a differential Vref across Cr1 = Cs1; one
diode unit per leg gives 0.7 to 1.4 C of residual, so each leg has four.
