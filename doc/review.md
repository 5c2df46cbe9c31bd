# Review table

Each case of the plan's design review (R1 to R10, S1 to S4) and of the review of the first landing (V1 to
V7), recorded in doc/design_review.rst, is covered by the test or run below. The result column says what
has been run so far, and says so where nothing has.

| Case | Covered by | Result |
|---|---|---|
| R1 modulator unstable with one DAC | tests/test_loop.py (mu 0.35 to 0.75 within 1e-4, both integrators within 0.3 V per side); chain rows | pytest passes on the behavioural loop (model). The chain converts at tt at both speeds and three temperatures (README, schematic). |
| R2 sampling charge at the emitters | chain bench: dVbe taken at the preamp's sampling instants, emitter_settle_uv | emitter_settle_uv is 0.01 to 2.4 uV at tt and fast, 3.2 uV at slow, low-power, and 230 uV at slow, fast speed, where the input switches are too slow (V3). |
| R3 pfet_01v8 pair has no headroom cold | pfet_01v8_lvt pair in cells/sensor_core.spice; ratio row at slow, -40 C; startup row | The bench ratio.sp is not written yet, and the core's headroom has not been recorded. |
| R4 AC benches without an operating point | stability bench with cm_mismatch_*_mv and a project row failing above 10 mV | The stability bench is not written yet. |
| R5 zero-current state of the sensor loop | phases running from power-up (cells/clkgen.spice), rstb precharge of each CMFB node (cells/ota.spice), bias start-up (cells/bias.spice); startup bench | The startup bench is not written yet. Every chain run starts from a 10 us supply ramp with reset held for 100 us and converts. |
| R6 speed change in mid-conversion | clkgen restarts on a change of spd; startup bench speed toggle; logic bench | The hand run of clkgen alone shows rstb low for four cycles after a change of spd at tt, ss and ff. Neither bench is built yet. |
| R7 ratio budget worked at 27 C | ratio row at slow, -40 and 125 C; ratio bench prints drop_mv | Not run yet. |
| R8 preamp the slowest settler | preamp OTA biased at 90 uA; settle bench prints preamp_err_pct | The settle bench is not written yet. |
| R9 int1 offset missing from the budget | mismatch run of the chain's density offset over seeds (make target) | Not run yet. |
| R10 CI time | .ci/run prints its wall time | 4007 s on a clean clone with eight cores, past the 30-minute aim. One chain run costs 14 to 34 minutes of CPU there, so the chain bench has a 60-minute time-out. |
| S1 decimator needs spd and rstb | sonde's spd and rstb pins, loaded in the chain bench | The chain runs with both pins loaded. The decimator is not built yet. |
| S2 integrators' margin in the holding phase | stability bench in both phases | Not built yet. |
| S3 ratio and residual at one speed | locked ratio and residual rows at both speeds | Both rows stand in signoff/pending (no layout, no ratio bench). |
| S4 supply rows without the decimator | chain bench adds the decimator's budget to idd_ua | 337.5 uA fast and 131.0 uA low-power at tt, 27 C, with 10 and 3 uA budgeted for the decimator. |
| V1 chain cost | chain bench: timepoints_per_period and tran_cpu_s; project row chain_timepoints | 175 to 198 timepoints a period at tt (27 and 125 C) and fast, 203 at slow, low-power, more at tt, -40 C; 1080 to 1380 s of CPU with runs sharing the machine (README). |
| V2 sampling instant | tests/test_density.py (synthetic edge kick); chain bench's emitter_settle_uv | pytest passes; the kick that the 50 % instant reads (about 180 uV) is absent at the new instant. dVbe at tt, 27 C reads 60.73 mV. |
| V3 switches at slow | chain_corners at slow; settle bench | Not mended yet: 18.3 %FS at slow, fast speed, and 0.63 %FS at low-power. |
| V4 OTA range when hot | chain_corners at fast; OTA output range at every corner | Not mended yet: 0.52 %FS at fast, fast speed. |
| V5 sensor headroom at slow | ratio bench: drop_mv and the tail's headroom | Not mended yet; the ratio bench is not written. |
| V6 preamp gain at swing | the preamp's gain error at -40 and 125 C | Not recorded yet. The density error at tt grows from 0.07 %FS at 27 C to 0.39 %FS at 125 C, fast speed. |
| V7 documents | README and doc/ | One folder, doc/. Each figure in the README names its run. |
