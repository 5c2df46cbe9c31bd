# Review table

Each case of the plan's design review (R1 to R10, S1 to S4), of the review of the first landing (V1 to
V7) of the corners landing (W1 to W6, with P1 to P3 on its repairs) and of the landing with the model and the
decimator (X1 to X5) and of the plan's parts beyond the specification (Q1 to Q6), recorded in
doc/design_review.rst, is covered by the test or run below. The result column says what
has been run so far, and says so where nothing has.

| Case | Covered by | Result |
|---|---|---|
| R1 modulator unstable with one DAC | tests/test_loop.py (mu 0.35 to 0.75 within 1e-4, both integrators within 0.3 V per side); chain rows | pytest passes on the behavioural loop (model). The chain converts at tt at both speeds and three temperatures (README, schematic). |
| R2 sampling charge at the emitters | chain bench: dVbe taken at the preamp's sampling instants, emitter_settle_uv | Missed at fast speed. CI run on a clean clone of 79da0aa (schematic, drawn core extracted): emitter_settle_uv 9.22 uV at slow, 5.43 uV at tt, 125 C, 3.21 uV at fast, 1.73 and 1.23 uV at tt, 27 and -40 C, fast speed, against the plan's 1 uV; 0.08 uV or less at low-power (signoff/pending, budget_emitter_settle). At slow the preamp OTA's common mode, kicked because e2 takes C1's charge ten times faster than e1, pulls current through C1; narrower e2 gates cut it to about 1 uV but made the slow chain restart, and were not kept. Through the two-point trim the drift leaves at most 5.3 mK at tt and 26 mK with slow's figure at -40 C (doc/design-notes.md, "Emitters still moving at the end of ph2 at fast speed"). |
| R3 pfet_01v8 pair has no headroom cold | pfet_01v8_lvt pair in cells/sensor_core.spice; ratio row at slow, -40 C; startup row; ratio bench prints headroom_mv | Ratio bench at slow, -40 C, 40 seeds (signoff sim ratio --corner slow, schematic): ratio 9.9964 +/- 3 x 0.059, within 9.8 to 10.2; the tail mirror's Vsd less vdsat is 108 mV on average and 73 mV at the worst seed. |
| R4 AC benches without an operating point | stability bench: held phase, capacitor-only nodes anchored to the transient, Tian loop breaking, cm_mismatch_*_mv with project rows failing above 10 mV, a common-mode kick for each CMFB loop | CI run of signoff run (schematic): mismatch 0.01 to 4.6 mV at tt and fast; 24 to 387 mV at slow for preamp, int1 and int2, whose phases do not settle there (V3), so those three rows stand in signoff/pending. The anchors are 1 kohm in series with 1 MH in the held operating point instead of 1 Tohm: at 1 Tohm, switch leakage and gmin pulled the nodes 0.1 to 0.18 V off. |
| R5 zero-current state of the sensor loop | phases running from power-up (cells/clkgen.spice), the loop OTA's CMFB free from rstb (cells/sensor_loop.spice), bias start-up (cells/bias.spice); startup bench (10 us and 1 ms ramps, clock 50 us late, speed toggle) | CI run on 28f0895: met at every corner and speed, 8.2 to 26 us. The 1 ms ramp case starts its clock at 900 us, 90 % of the way up. |
| R6 speed change in mid-conversion | clkgen restarts on a change of spd; startup bench speed toggle; logic bench | CI run on bc5854c: the legs recover within 7.9 to 40.8 us of a speed toggle at every corner (startup bench); the logic bench's restarts case gives every code of the model and no valid before the third conversion after each restart (0 of 54 codes failed, RTL). |
| R7 ratio budget worked at 27 C | ratio row at slow, -40 and 125 C, both speeds, 40 seeds; ratio bench prints drop_mv | CI run on 28f0895: met, worst bound 9.838 (slow, -40 C, fast speed). I2 R2 averages 214.6 mV at slow, -40 C (signoff sim ratio, drawn core). The loop offset sigma is still about 1 mV against 0.6 mV. |
| R8 preamp the slowest settler | preamp OTA biased at 90 uA; settle bench prints preamp_err_pct | Settle bench at slow, 125 C (signoff sim settle, schematic): int1 0.000015 %, preamp 0.017 % at fast speed; int1 0 %, preamp 0.00006 % at low-power. The same bench at slow, -40 C gives 12.3 % (V3). |
| R9 int1 offset missing from the budget | mismatch run of the chain's density offset over seeds (make offset-mismatch) | `make offset-mismatch JOBS=4` on commit c2ea2a7 (signoff sim chain at tt, 27 C, fast speed, seeds 1 to 10, drawn core extracted, every other block schematic; the circuits of the CI run on 79da0aa): density offset -0.4185, +0.3308, -0.3053, -0.1200, -0.2894, +0.0197, -0.0515, +0.1831, +0.0482 and -0.1666 %FS; mean -0.077 %FS, standard deviation 0.232 %FS; the reading 28.74 to 32.73 C, standard deviation 1.30 K. None exceeds the 0.5 %FS of the chain rows, which are judged on nominal devices. The spread is untrimmed offset, which the two-point trim removes. At seeds 1, 5, 6, 8 and 10 the chain bench stopped in the model's comparator run after the chain's figures (doc/design-notes.md, open). |
| R10 CI time | .ci/run prints its wall time | CI run on a clean clone of 79da0aa: 2435 s on eight cores, past the specification's 30-minute aim, under the 45 minutes aimed at since W6 (X1). The CI run on a clean clone of 5b76d85, with the on-chip reference's benches, 2979 s. |
| S1 decimator needs spd and rstb | sonde's spd and rstb pins, loaded in the chain bench | The chain runs with both pins loaded. The logic bench drives spd and rst_n as those pins change, and 0 of 54 codes fail (CI run on bc5854c, RTL). rstb rose 0.66 to 1.47 ns after clk's rising edge in the CI run's chain decks, above the 0.5 ns that the flow's hold checks assume. |
| S2 integrators' margin in the holding phase | stability bench in both phases | pm_int1 73.9 to 80.5 deg and pm_int2 69.4 to 73.6 deg, the worse phase, at every corner and speed (holding phase the worse at tt); slow figures stand on operating points that miss R4's 10 mV. |
| S3 ratio and residual at one speed | locked ratio and residual rows at both speeds | CI run on 28f0895 (drawn core extracted): ratio met at both speeds (worst bound 9.838); residual met at every corner and both speeds (0.310 to 0.459 C). |
| S4 supply rows without the decimator | chain bench adds the decimator's budget to idd_ua | CI run on bc5854c: 351.4 uA fast and 145.7 uA low-power at tt, 27 C, each with the routed decimator's 6.44 and 1.64 uA (flow bench, typical Liberty, flow/decimator_current.csv); the flow bench's fresh report agreed with that file within 0.03 %. |
| V1 chain cost | chain bench: timepoints_per_period and tran_cpu_s; project row chain_timepoints | CI run on 28f0895: 185.5 to 201.1 timepoints a period, 257 and 265 at tt, -40 C; chain_timepoints missed at slow, low-power (200.8). 727 to 1341 s of CPU a chain run with runs sharing the machine (README). |
| V2 sampling instant | tests/test_density.py (synthetic edge kick); chain bench's emitter_settle_uv | pytest passes; the kick that the 50 % instant reads (about 180 uV) is absent at the new instant. dVbe at tt, 27 C reads 60.73 mV. |
| V3 switches at slow | chain_corners at slow; settle bench | lvt switches (doc/design-notes.md). settle at slow, -40 C, fast speed: 3.2e-5 % (was 12 %), plate errors under 1 uV (signoff sim settle). CI run on 28f0895: slow, low-power 0.159 %FS (was 0.61); slow, fast speed gives no figure (the chain restarts itself, signoff/pending), and a hand run past the restart gave 0.071 %FS (was 18.35). cm_mismatch at slow 1.4 to 4.6 mV (was 24 to 387). |
| V4 OTA range when hot | chain_corners at fast; OTA output range at every corner | Cascode bias at a fixed density ratio. CI run on 28f0895: fast 0.164 and 0.167 %FS (was 0.52 at fast speed). The preamp's range at fast is 0.49 to 1.25 V (was 0.63 to 1.08) in a hand DC run of cells/ota.spice. |
| V5 sensor headroom at slow | ratio bench: drop_mv and the tail's headroom | Ratio bench at slow, -40 C, fast speed, 40 seeds, drawn core (signoff sim ratio): drop_mv 214.6 mean, headroom_mv 204.7 mean. The ratio row is met in the CI run on 28f0895 (worst bound 9.838). |
| V6 preamp gain at swing | the preamp's gain error at -40 and 125 C | Settle bench (signoff sim settle, schematic): -0.158 % at tt, -40 C and -0.187 % at tt, 125 C, fast speed; -0.303 % at slow, 125 C (was -0.84); -0.23 % at tt, 27 C, low-power (was -0.15); about -1 % at 1.62 V, 125 C at the crossings (doc/crossings.md). |
| V7 documents | README and doc/ | One folder, doc/. Each figure in the README names its run. |
| W1, P3 core below the specification's currents | core bench (I1, I2), project row core_i2; ratio row at slow; residual row | CI run on 3429a76 (drawn core extracted): I2 40.49 to 40.53 uA at tt (core_i2, 36 to 44), I1 4.05 uA; 12 pnp units a side; ratio 3 sigma bounds 9.913 to 10.095 over the four slow points, 40 seeds each; residual 0.148 to 0.161 C at every corner and both speeds (0.459 C before). |
| W2, P2 preamp swing at 1.62 V, 125 C | settle bench's preamp gain error at the crossings and at low-power; the chain at both 1.62 V, 125 C points, both speeds | The OTA's half-density pmos mirror widened the window at ss, 1.62 V, 125 C, low passives from 0.49-0.94 V to 0.48-1.15 V (make crossings on 6e241ee: gain error -0.275 and -0.261 %, was -1.04 and -0.95). Its speed switch, longer pmos cascodes and wider sinks then gave -0.213 % (ff) and -0.217 % (ss) there, and -0.16 to -0.20 % at tt and slow at both speeds (signoff sim settle, schematic, drawn core extracted): inside the 0.25 % budget at every point measured. The chain at both crossings, both speeds, with the plated flops: 0.217 to 0.259 %FS, one release each (signoff sim chain on d4a81a7, before the speed switch). |
| W3 rstb rising with rst_n low | asynchronous clear of the reset synchroniser, and rst_n as an input of rstb's gate; startup bench's rstb_in_reset_mv and project row rstb_in_reset; function_tt | CI run on f1c9461: rstb_in_reset 0.012 to 17.0 mV at every corner and speed (limit 250); function_tt met at all six points with one release each (0.099 to 0.142 %FS). The CI run on 3429a76 gave 0.018 to 28.6 mV and function_tt met too. |
| W4 chain restarting itself at slow | the clock generator's own flops with junction areas and a 12 fF plate on each storage node, rst_n in rstb's gate; chain_corners at slow on the CI deck and on it with its stop moved; every chain point | Hand runs on d4a81a7 (signoff sim chain, --samples 0): one release at all 10 CI points and at the four 1.62 V, 125 C crossing points; the slow, fast speed CI deck and the same deck with its stop moved by 3 ns each gave 0.1185 %FS (62594 and 62634 timepoints, 1163 and 1158 s). CI run on a clean clone of f1c9461: chain_corners met at all six points, slow 0.110 and 0.088 %FS, one release in each of the 12 runs; rstb_in_reset 0.012 to 17.0 mV. |
| W5, P1 loop leaving its range at ff, 1.62 V, 125 C | gate_cm_mv from the ratio and core benches; ratio row; pm_bias and op_mismatch_bias rows; startup row | Drawn core extracted: gates at 398 to 400 mV (slow, core bench), 1058 to 1060 mV (fast), 729 mV (ff, 1.62 V, 125 C, make crossings; 176 before, ratio 10.000, was 9.843), 588 mV (ss, 1.62 V, 125 C, low passives, signoff sim ratio on 6e241ee); slow, 125 C seeds 568 to 669 mV (CI). CI run on 3429a76: pm_bias 73.7 to 76.5 deg, op_mismatch_bias under 0.011 mV, startup 11 to 50.05 us. |
| W6 CI time | chain reset released at 40 us; the README's bench table with each bench's time | CI run on bc5854c: 5134 s, past the 45 minutes aimed at; spec stage 3675 s (12 chain runs 892 to 2278 s each, six model runs with their own chain runs 898 to 995 s), planted faults 1406 s (the model fault runs three more chains). Three tries to cut the chain's cost (clock generator variants, solver settings; doc/design-notes.md, "CI over 45 minutes") were not kept. A DAC decode that cut the -40 C runs by 5 % was tried before and not kept. |
| X1 each chain point once | chain bench as a command bench (benches/chain.py) with the model's block runs and agreement; function_tt at -40 and 125 C; the model bench with no chain; .ci/run counts the chain runs | CI run on a clean clone of 79da0aa: 2435 s (spec stage 2074 s, planted faults 317 s), ten chain runs in all (21 on bc5854c, 5134 s); function_tt met at its four points, chain_corners at its six, model_agreement 0.006 to 0.055 %FS from the chain bench; the model's planted fault still fails resolution_lp; 3 of 3 planted faults caught. |
| X2 emitters at fast speed | the chain bench's emitter_settle_uv at every chain point; the two runs named in doc/design-notes.md | Not mended: narrower e2 gates brought slow to about 1 uV but restarted the slow chain, and were not kept. CI run on 79da0aa: 9.22 uV at slow and 5.43 uV at tt, 125 C, fast speed. Effect after the two-point trim at most 5.3 mK at tt and 26 mK with slow's figure (doc/design-notes.md); the budget stands in signoff/pending. |
| X3 accuracy in degrees | the datasheet's "Accuracy of the reading", generated by doc/datasheet.py from the CI build, and `make offset-mismatch` | CI run on 79da0aa: read 2.30 to 5.69 K above the die before trim at the ten chain points; trimmed on tt's -40 and 125 C runs, tt at 27 C reads 0.178 K (fast) and 0.224 K (low-power) low; ten seeds on c2ea2a7 read 28.74 to 32.73 C (standard deviation 1.30 K); residual after the two-point trim 0.147 to 0.161 C (residual row). |
| X4 a decimated code from the transistors | `make full-conversion` (chain with the decimator's RTL in the same ngspice run, d_cosim on Icarus), the code checked against the bit-true sinc3 on the run's bitstream | `make full-conversion` on a clean clone of 79da0aa: code 8984069 at clock 3072 after the restart (as expected), equal to the bit-true sinc3 on the run's bitstream (difference 0); density 0.535492 against 0.536567 expected (0.107 %FS); 7081 s of CPU. |
| X5 the main command | `make convert` on a clean clone with an empty HOME | Run on a clean clone of 79da0aa with an empty HOME: exit status 0, progress printed every 5 % of the run, density 0.535429 (expected 0.536567), temperature read 30.34 C, agreement 0.030 %FS, the plot written; 12.5 minutes with other runs sharing the machine. |
| Q1 a drift limit against the residual row | residual_internal, residual_internal_seeds and residual_internal_goal (benches/residual_internal.py); the trim bench's printed drift | CI run on a clean clone of 5b76d85: residual_internal 0.158 to 0.199 C at every corner and both speeds (0.5 C; the 0.25 C goal met too); 20 seeds at tt, each trimmed, 0.136 to 0.330 C. The drift printed by the trim bench is about 200 ppm/K (box method), as designed for the reading. |
| Q2 a PTAT-resistor trim turning errors into drift | the trim on the output resistor; residual_internal at the searched code and both end codes, and over 20 seeds | CI run on a clean clone of 5b76d85: residual_internal 0.158 to 0.199 C, its worst over the searched and both end codes; seeds 0.136 to 0.330 C. |
| Q3 the divider's current not scaling with speed | the buffer's output device unscaled; ref_current_fast and ref_current_lp at tt | CI run on a clean clone of 5b76d85: 11.99 uA at fast speed and 11.73 uA at low-power (20 and 15 uA), the vcm divider included. |
| Q4 the trim step coarser than the value's tolerance | ref_value after the trim search (benches/ref_trim.sp), steps of 0.27 % | CI run on a clean clone of 5b76d85: 0.8992 to 0.9007 V at every corner and both speeds (0.900 V +/- 0.2 %). |
| Q5 a change of refon during conversions | refon synchronised in the clock generator, a change restarting the chain; the startup bench's refon case | Not built: sonde has no refon pin yet (signoff/pending, sonde_refon_trim_pins). The reference's own start-up after refon rises is in ref_startup (26.1 to 36.9 us, 100 us). |
| Q6 the chain-run count in CI | ten external-mode chain runs and one internal-mode run in CI | The ten external-mode runs are in (X1). The internal-mode run is not built (signoff/pending, chain_internal). |
