sonde-delta whole chain on transistors
.include $ROOT/cells/sensor_loop.spice
.include $ROOT/cells/sensor.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/sonde.spice

* clock period and run length: reset released at 40 us, then 4 restart cycles, 32 settling and 256 weighted
* At fast speed the bias and sensor are up by then (the startup bench's worst is 21 us after the 10 us
* ramp); at low-power they take up to 50 us, well inside the 144 us before the window opens.
.param period = {1u + 3u * (1 - speed)}
.param treset = 40u
.csparam tstop = {treset + 300 * period}
.csparam maxstep = {period / 25}
.csparam periods = {treset / period + 300}

* supply, reference and pins through their source impedances
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vclock clock 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclock clock clk 50
* timestep guide: ngspice at times drops the clock source's next breakpoint and crosses a whole clock
* edge in one step after a long quiet one (up to 2 ns at low-power), and a kit flop can then land in the
* wrong state. This source, loading only its own resistor, puts a breakpoint 1 ns before each clock edge,
* so every edge starts from a short step. Its other two corners fall on the clock's own.
vguide guide 0 pulse(0 1 {period / 2 - 1n} 1n 1n {period / 2 - 1n} {period})
rguide guide 0 1k
vspeed speedsrc 0 pwl(0 0 10u {speed * vdd})
rspeed speedsrc speed 1k
vreset resetsrc 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
rreset resetsrc rst_n 1k

* the IP, its outputs loaded as by the decimator's input
xdut vdd vss clk vref speed rst_n bs e1 e2 spd rstb sonde
cbs bs 0 5f
cspd spd 0 5f
crstb rstb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(bs) v(e1) v(e2) v(vref) v(rstb) v(xdut.ph2a) i(vsupply)
save v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n)
tran 2n $&tstop 0 $&maxstep
let timepoints_per_period = length(time) / $&periods
print timepoints_per_period
rusage accept
rusage trantime
wrdata chain.dat v(bs) v(e1) v(e2) v(vref) v(rstb) v(xdut.ph2a) i(vsupply)
wrdata chain_integrators.dat v(xdut.xmodulator.o1p) v(xdut.xmodulator.o1n) v(xdut.xmodulator.o2p) v(xdut.xmodulator.o2n) v(bs)
.endc
.end
