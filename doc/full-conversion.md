# Full conversion: the transistors' bitstream through the decimator's RTL

The chain bench (benches/chain.sp) runs 300 clock periods after the reset pin's release and reads the
bitstream's density over a triangular window; the logic bench runs the decimator on the model's
bitstreams. Neither shows a code that the decimator makes from the transistors' own bitstream. The
full-conversion bench does: it runs the whole chain and the decimator in one ngspice run, through the
decimator's first valid code, and checks that code against the bit-true sinc3.

    make full-conversion              # tt, 27 C, fast speed, through the first valid code
    make full-conversion CLOCKS=60    # the same deck stopped 60 clock periods after the reset pin's release

Both go through `signoff sim benches/convert.toml full_conversion --corner tt`, a configuration with no
rows, so the corner's models and the drawn core's extraction come from signoff. The run folder is
build/full_conversion/spec/full_conversion/tt (build/full_conversion_60/... for CLOCKS=60). To read the
figures of a run already made, with no simulation:

    build/venv/bin/python benches/full_conversion.py --read build/full_conversion/spec/full_conversion/tt

## What runs

| Part | Where | How it is simulated |
|---|---|---|
| sonde, its pins, sources and loads | benches/chain.sp, the circuit before its control section | transistors: the sensor core drawn and extracted (capacitance), every other block schematic |
| decimator | rtl/sonde_digital.sv, unchanged | Icarus (zero-delay RTL, the clock gate from the kit's dlclkp model as in the logic bench) inside ngspice through d_cosim (simulation = "ivlng") |
| wrapper | benches/full_conversion_top.sv | one input vector {clk, rstb, spd, bs} and one output vector {valid, code[23:0]}; its timescale (1 ns / 1 ps) holds for the RTL compiled after it |
| pin reading | adc_bridge at vdd / 2 on sonde's clk, rstb, spd and bs pins | the decimator takes spd and rstb from sonde's outputs, never the speed and rst_n pins, and clk from the same node as sonde |

The .vvp is compiled into the run's folder. The run lasts 3 R + 16 clock periods after the reset pin's
release: at the fast speed (R = 1024, 1 MHz) 3088 periods after 40 us, 3.128 ms of simulated time.

## The check

The reference bits are sonde's bs pin at each rising crossing of vdd / 2 of its clk pin after rstb's
release, the edges on which the decimator takes bs. model/sonde/sinc3.py turns the first 3 R of them
into the code of the third conversion after the restart, the first valid one. The bench prints:

| Figure | Meaning |
|---|---|
| code | the code on the decimator's output at its first valid strobe, read from the run's event record |
| reference_code | the bit-true sinc3 on the same run's bits |
| match, code_minus_reference | 1 when they are equal; their difference |
| valid_clock, valid_clock_expected | the clock after the restart on which valid rose; 3 R |
| valid_strobes | strobes in the run (one expected) |
| density, reference_density | code / 2^24 and reference_code / 2^24 |
| density_expected, density_err_pct | 8 dVbe / Vref weighted by the same sinc3 triangle, at the preamplifier's sampling instants; the code's distance from it in % of full scale |
| temp_read_c | the temperature the code reads with the ideal slope, (kT/q) ln 10 |
| clocks_after_restart, rtl_clocks_after_restart | clock edges after the release on the analog record and as the decimator saw them |
| bits_disagree | edges at which the bit on the decimator's input differs from the analog record's |
| bs_edge_margin_ns | how close any change of bs comes to a sampling edge |
| rtl_monitor_wrong | lines of the wrapper's record (clocks taken and ones summed by the first integrator, every 16 clocks) that differ from the analog record's count |
| tran_cpu_s, cpu_s, timepoints, timepoints_per_period | ngspice's transient CPU, the bench's CPU, accepted timepoints |

A mismatch is printed as it is. The bench exits non-zero only when the simulation fails or its record is
incomplete (no single rstb release, the wrong speed on spd, a missing file or log line).

## Results

Short run, `make full-conversion CLOCKS=60` on commit 411f0c8, tt, 1.8 V, 27 C, fast speed, schematic
with the drawn core extracted, one thread: the decimator saw 55 clock edges after the restart, as on the
analog record, took the same 55 bits (29 ones), its first integrator's count matched the record at
clocks 16, 32 and 48, bs never changed within 499.2 ns of a sampling edge, and valid stayed low. 200.1 s
of transient CPU, 18149 timepoints (181.5 a period over the 100 periods, the reset's 40 among them).

The whole conversion at tt, 27 C, fast speed: pending (`make full-conversion` on commit 411f0c8, started
on one core; some two hours of CPU).

## Notes

- ngspice cuts trtol from its default of 7 to 1 once a deck holds an XSPICE device. The first short run
  (same deck without `set xtrtol=7`) took 51120 timepoints (511 a period) and 441 s for the same 100
  periods, 2.8 times the timepoints of the chain bench's setting, and gave the same 55 bits. The
  decimator drives no analog node, so the bench sets `xtrtol=7` and keeps the analog steps as the chain
  bench takes them.
- The decimator is zero-delay RTL and its inputs are ideal thresholds: the bench checks the sampling
  and the arithmetic on the transistors' bitstream, not the routed netlist's timing (the flow bench's)
  nor the decimator's load on the clock pin or its supply current (flow/decimator_current.csv).
- Only the fast speed is run: at low-power the first valid code comes 6144 clocks of 4 us after the
  restart, 24.6 ms, some eight times the fast run's time.
