# sonde_digital: sinc3 decimator

sonde_digital turns the modulator's bitstream bs into a 24-bit code equal to the bitstream density mu
times 2^24. It is a third-order cascaded integrator-comb filter that decimates by R = 1024 at the fast
speed and by R = 2048 at the low-power speed. It is synthesisable SystemVerilog (rtl/sonde_digital.sv)
and goes through the kit's stock OpenROAD flow on sky130hd (flow/). Its bit-true reference is the model
in model/sonde/sinc3.py: the RTL gives exactly its codes.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | the IP's clock, 1 MHz fast or 250 kHz low-power; every register takes its rising edge |
| rst_n | in | 1 | restart, active low: connect sonde's rstb, never the IP's rst_n pin |
| spd | in | 1 | speed: 1 for R = 1024, 0 for R = 2048; connect sonde's spd, never the IP's speed pin |
| bs | in | 1 | modulator bitstream from sonde's bs pin |
| code | out | 24 | last conversion's code, held until the next |
| valid | out | 1 | high for one clock period after each new code |

rstb and spd come out of the clock generator's synchronisers, so a speed change restarts the analog
blocks and the decimator on the same clock edge. Connecting the asynchronous pins instead would let the
decimator switch R in mid-conversion and give wrong codes.

## Operation

Each rising clock edge adds bs into three cascaded integrators, each taking the new sum of the one before.
On the last clock of each conversion (clock kR - 1 after the restart, k = 1, 2, ...) the three combs take
the third integrator's new sum once, and their output y is the sum of 3R - 2 bits weighted by the sinc3
triangle, so 0 <= y <= R^3. The code is

    code = y >> (3 log2 R - 24), held to 2^24 - 1,

that is, the sinc3-weighted density of the window times 2^24, rounded down. Only a stream of all ones
reaches R^3, and it reads 2^24 - 1.

valid is a strobe: it rises on the same edge that loads a new code and falls one clock later, and code
holds between strobes. Sample both on the rising edge of clk. From a restart until the first strobe,
code reads 0.

| | Fast (spd = 1) | Low-power (spd = 0) |
|---|---|---|
| R | 1024 | 2048 |
| Conversion | 1.024 ms at 1 MHz | 8.192 ms at 250 kHz |
| Right shift of y | 6 | 9 |
| First valid code after rst_n rises | 3072 clocks, 3.072 ms | 6144 clocks, 24.576 ms |

## Restart

rst_n clears every register at once, whatever the clock does, and its release must be synchronous to a
rising edge of clk (sonde's rstb is). The first clock after the release is clock 0 of the first
conversion. The first two conversions see only part of the sinc3 window, so valid stays low for them and
the third conversion gives the first code. A speed change pulls rstb low for 4 clock cycles through the
clock generator, which restarts the decimator in the same way. The clock must run at the new speed's rate
before that restart ends.

A conversion that ends on the very edge at which rstb falls is lost: its strobe lasts only until rstb
clears it, a few ns, and is not seen on the next rising edge.

## Implementation

| Register | Bits | Clock |
|---|---|---|
| integrators | 3 x 34 | clk |
| comb delays | 3 x 34 | conversion clock |
| code | 24 | conversion clock |
| conversion count since restart | 2 | conversion clock |
| clock count | 11 | clk |
| valid | 1 | clk |

Every register is 3 log2 2048 + 1 = 34 bits wide, so the wrap-around of two's complement arithmetic is
exact at both ratios. The clock counter runs modulo 2048 and marks the last clock of a conversion when
its low 10 bits are all ones and, at low-power, its top bit too. The comb delays, the code and the
conversion count take a clock gated by the kit's dlclkp (the flow's OPENROAD_CLKGATE map), so they see
one edge a conversion. The combs' input is forced to zero between conversions, so their subtractors
switch only on the last clock.

## Timing constraints

flow/sonde_digital.sdc constrains clk at 1000 ns, the period of the fastest clock the IP takes, so the
low-power clock, four times slower, is covered too. A tighter period would buy nothing: the longest path
(bs into the three integrators) takes under 30 ns at the slow corner, and a tighter clock would only let
the flow upsize cells and spend current. bs changes a few ns after clk falls, so it is timed from the
falling edge, with 110 ns allowed for a duty cycle of up to 60 % and the bs flop's delay. rst_n and spd
leave the clock generator at most 10 ns and at least 0.5 ns after the rising edge. The 0.5 ns is an
estimate of the clock generator's fastest path and sets the hold and removal checks (in the chain decks
of the CI run of bc5854c, schematic, rstb rose 0.66 ns after clk's 50 % point at fast, 0.86 to 0.88 ns at
tt and 1.46 to 1.47 ns at slow), which the flow meets
with delay cells on both inputs. Every cell and net is derated by 5 %, early and late, and the flow
repairs hold to a margin of 0.2 ns at both corners.

## Results

Every figure below was printed the same by the CI run of bc5854c (`bash .ci/run` on a clean clone).

Logic (RTL in Icarus with the kit's clock-gate model, `signoff sim signoff/sonde.toml logic`):

| Check | Result |
|---|---|
| Codes compared with the model over 12 cases (five mu from 0.35 to 0.75 at each speed, restarts, full scale) | 54 compared, 0 failed |
| Clocks with a wrong valid, a moved code or an output in reset | 0 |
| Reset test: samples with an unknown output after reset, inputs unknown at start | 0 of 4117 |
| Verilator lint (-Wall) | clean |

Flow (OpenROAD flow on sky130hd, one core, `signoff sim signoff/sonde.toml flow`, routed):

| Figure | Value |
|---|---|
| Cells after synthesis | 1495 (242 flops, 1 clock gate), 15773 um2 |
| Standard cells placed, with clock tree, buffers and taps | 2052, 17405 um2 |
| Die | 189.2 by 189.2 um, core 34543 um2 at 50 % utilisation |
| Router violations | 0 |
| Setup slack, slow (ss, 1.60 V, 100 C) | 362.3 ns |
| Hold slack, slow | 0.661 ns |
| Setup slack, fast (ff, 1.95 V, -40 C) | 381.4 ns |
| Hold slack, fast | 0.193 ns |
| Supply current at typical, 1.8 V, fast speed (1 MHz, R = 1024) | 6.44 uA (budget 10 uA) |
| Supply current at typical, 1.8 V, low-power (250 kHz, R = 2048) | 1.64 uA (budget 3 uA) |

The slow and fast Liberty are the kit's nearest to the IP's range: the hd library stops at 100 C and
1.95 V, against the IP's 125 C and 1.98 V. The current is the flow's report_power at the typical
Liberty with the extracted parasitics and the switching of a zero-delay run of the routed netlist on the
model bitstream for mu = 0.5294 (27 C). A zero-delay run has no glitches, so the combinational part
(about a fifth of the total) reads low.

![routed decimator](sonde_digital.png)
