# Review table

Each case of the plan's design review (R1 to R10, recorded in doc/design_review.rst) is covered by the
test or run below. The result column says what has been run so far. Where nothing has been run, it says
so.

| Case | Covered by | Result |
|---|---|---|
| R1 modulator unstable with one DAC | tests/test_loop.py (mu 0.35 to 0.75 within 1e-4, both integrators within 0.3 V per side); chain rows | pytest passes on the behavioural loop (model). The chain has not been run on transistors yet. |
| R2 sampling charge at the emitters | chain bench prints emitter_settle_uv; density taken at the preamp's sampling instants (model/sonde/density.py) | The measurement code passes its pytest cases. The chain has not been run yet. |
| R3 pfet_01v8 pair has no headroom cold | pfet_01v8_lvt pair in cells/sensor_core.spice; ratio row at slow, -40 C; startup row | The bench ratio.sp is not written yet, and the core's headroom has not been recorded. |
| R4 AC benches without an operating point | stability bench with cm_mismatch_*_mv and a project row failing above 10 mV | The stability bench is not written yet. |
| R5 zero-current state of the sensor loop | phases running from power-up (cells/clkgen.spice), rstb precharge of each CMFB node (cells/ota.spice), bias start-up (cells/bias.spice); startup bench | The startup bench is not written yet. The bias alone starts from a 10 us ramp at tt, 27 C and at ss, 1.62 V, -40 C (hand run of the bias with diode loads, schematic). |
| R6 speed change in mid-conversion | clkgen restarts on a change of spd; startup bench speed toggle; logic bench | Neither bench is built yet. |
| R7 ratio budget worked at 27 C | ratio row at slow, -40 and 125 C; ratio bench prints drop_mv | Not run yet. |
| R8 preamp the slowest settler | preamp OTA biased at 9 uA (90 uA); settle bench prints preamp_err_pct | The settle bench is not written yet. |
| R9 int1 offset missing from the budget | mismatch run of the chain's density offset over seeds (make target) | Not run yet, because the chain has not run. |
| R10 CI time | .ci/run prints its wall time | CI has not been run yet. |
