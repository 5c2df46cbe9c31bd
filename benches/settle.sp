sonde-delta settling of the preamplifier and the first integrator
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/modulator.spice

* clock: a run of normal periods, then stretched ones whose phases last 2.5 periods each
* A stretched phase holds the same charges as a normal one, so its late samples give the settled value
* that a normal phase ends short of. maxstep resolves the settling tails (a coarser step moved the settling
* times by up to half).
.param period = {1u + 3u * (1 - speed)}
.param normal = 20
.param stretched = 6
.param window = {normal * period + period / 2}
.csparam period = {period}
.csparam window = {window}
.csparam stretched = {stretched}
.csparam level = {vdd}
.csparam tstop = {window + stretched * 5 * period + period / 10}
.csparam maxstep = {period / 200}

* supply, reference and pins through their source impedances
vsupply supply 0 pwl(0 0 {2 * period} {vdd})
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vclock clock stretch pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period} {normal})
vstretch stretch 0 pulse(0 {vdd} {window} 1n 1n {2.5 * period - 1n} {5 * period} {stretched})
rclock clock clk 50
vspeed speedsrc 0 pwl(0 0 {2 * period} {speed * vdd})
rspeed speedsrc speed 1k
vreset resetsrc 0 pwl(0 0 {3.25 * period} 0 {3.25 * period + 1n} {vdd})
rreset resetsrc rst_n 1k

* emitters: Vbe of the 4 uA diode and dVbe = (kT/q) ln 10 above it, both rising with the supply
* Each source has the sensor's own output impedance, re = VT / I (an AC run of sensor_core with its gates
* held gave 6.6 and 0.68 kohm at tt, 27 C, 9.0 and 0.92 kohm at ss, 125 C), and the capacitance of the
* diodes and the pair's drains from the same run. Vbe is the line through that run's 0.804, 0.679 and
* 0.485 V at -40, 27 and 125 C, within 5 mV.
be1 e1source 0 v = (0.679 - 1.93m * (temper - 27)) * min(time / (2 * {period}), 1)
be2 e2source 0 v = (0.679 - 1.93m * (temper - 27) + 8.617333e-5 * (temper + 273.15) * ln(10)) * min(time / (2 * {period}), 1)
re1 e1source e1 r = {8.617333e-5 * (temper + 273.15) / 4u}
re2 e2source e2 r = {8.617333e-5 * (temper + 273.15) / 40u}
ce1 e1 vss 150f
ce2 e2 vss 900f

* clocks and bias
xclkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd clkgen
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias

* preamplifier and modulator, as in the chain
xpreamp vdd vss e2 e1 pre_p pre_n vcm ib0 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb preamp
xmodulator vdd vss pre_p pre_n vref vcm ib1 ib2 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs modulator

* the sensor's bias inputs, left out here: each current sinks through about its diode's drop
rcore vdd ibc 150k
rloop vdd ib3 150k

* wire loads of the chain's long nets, and the decimator's inputs
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_pre_p pre_p vss 20f
cw_pre_n pre_n vss 20f
cw_vcm vcm vss 50f
cw_vref vref vss 50f
cbs bs 0 5f
cspd spd 0 5f
crstb rstb 0 5f

.control
set num_threads=1
option numdgt=9
save v(ph1) v(ph1a) v(ph2) v(ph2a) v(rstb) v(bs) v(vref) v(e1) v(e2) v(pre_p) v(pre_n)
save v(xpreamp.ap) v(xpreamp.an) v(xmodulator.o1p) v(xmodulator.o1n) v(xmodulator.r1p) v(xmodulator.r1n)
tran 2n $&tstop 0 $&maxstep
rusage accept
rusage trantime

let half = level / 2
let high = 0.9 * level
let pre = v(pre_p) - v(pre_n)
let int1 = v(xmodulator.o1p) - v(xmodulator.o1n)
let dvbe = v(e2) - v(e1)
let refplate = v(vref) - v(xmodulator.r1n) + v(xmodulator.r1p)

* take each phase's length, from its start to 5 ns before its advanced copy falls, in the last normal period
* Each search starts a quarter period before the clock edge, as a search that starts on a breakpoint can
* report a crossing before it.
let before = window - 1.25 * period
meas tran rise1 when v(ph1)=half rise=1 from=$&before
meas tran fall1 when v(ph1a)=high fall=1 from=$&before
let after = window - 0.75 * period
meas tran rise2 when v(ph2)=half rise=1 from=$&after
let ahead = window - 0.25 * period
meas tran fall2 when v(ph2a)=high fall=1 from=$&ahead
let amplify = fall1 - 5n - rise1
let integrate = fall2 - 5n - rise2

* settle each stretched phase: the value at a normal phase's end against its settled value
* The settled value is taken 1 and 2 periods later and extrapolated back linearly, so that leakage's slow
* drift over the stretch is not counted as settling.
let preamp_err_pct = 0
let err_pct = 0
let preamp_plate_mv = 0
let int1_ref_plate_mv = 0
let gain_sum = 0
let int1_step_mv = 0
let preamp_settle_ns = 0
let int1_settle_ns = 0
let ref_cycles = 0
let zero_cycles = 0
let cycle = 0
while cycle < stretched
  let start = window + 5 * period * cycle - 0.25 * period

  * preamplifier: amplifying phase; bs from the integrating phase before it
  meas tran quiet when v(ph2a)=high fall=1 from=$&start
  let tq = quiet - 5n
  meas tran p0 find pre at=$&tq
  meas tran bit find v(bs) at=$&tq
  meas tran began when v(ph1)=half rise=1 from=$&start
  let t1 = began + amplify
  let t2 = t1 + period
  let t3 = t1 + 2 * period
  meas tran p1 find pre at=$&t1
  meas tran p2 find pre at=$&t2
  meas tran p3 find pre at=$&t3
  meas tran d0 find dvbe at=$&tq
  meas tran d3 find dvbe at=$&t3
  let final = 2 * p2 - p3
  let pmiss = 100 * abs((p1 - final) / (final - p0))
  let deviation = abs(pre - final)
  let band = 0.0005 * abs(final - p0)
  meas tran inside when deviation=$&band fall=last from=$&began to=$&t3
  if 1e9 * (inside - began) > preamp_settle_ns
    let preamp_settle_ns = 1e9 * (inside - began)
  end
  if pmiss > preamp_err_pct
    let preamp_err_pct = pmiss
  end
  let gain_sum = gain_sum + final / (d0 + d3)
  if bit > half
    meas tran r1 find refplate at=$&t1
    if 1000 * abs(r1) > int1_ref_plate_mv
      let int1_ref_plate_mv = 1000 * abs(r1)
    end
    let ref_cycles = ref_cycles + 1
  end

  * first integrator and the preamplifier's input plates: integrating and sampling phase
  let fall = start + 2.5 * period
  meas tran held when v(ph1a)=high fall=1 from=$&fall
  let th = held - 5n
  meas tran i0 find int1 at=$&th
  meas tran began when v(ph2)=half rise=1 from=$&fall
  let u1 = began + integrate
  let u2 = u1 + period
  let u3 = u1 + 2 * period
  meas tran i1 find int1 at=$&u1
  meas tran i2 find int1 at=$&u2
  meas tran i3 find int1 at=$&u3
  let final = 2 * i2 - i3
  meas tran bit2 find v(bs) at=$&u2
  if bit2 < half
    let zero_cycles = zero_cycles + 1
  end
  let imiss = 100 * abs((i1 - final) / (final - i0))
  let deviation = abs(int1 - final)
  let band = 0.0005 * abs(final - i0)
  meas tran inside when deviation=$&band fall=last from=$&began to=$&u3
  if 1e9 * (inside - began) > int1_settle_ns
    let int1_settle_ns = 1e9 * (inside - began)
  end
  if imiss > err_pct
    let err_pct = imiss
  end
  let istep = 1000 * abs(final - i0)
  if istep > int1_step_mv
    let int1_step_mv = istep
  end
  meas tran a1 find v(xpreamp.ap) at=$&u1
  meas tran n1 find v(xpreamp.an) at=$&u1
  meas tran pe1 find v(e1) at=$&u1
  meas tran pe2 find v(e2) at=$&u1
  let short = 1000 * abs(a1 - pe1)
  if 1000 * abs(pe2 - n1) > short
    let short = 1000 * abs(pe2 - n1)
  end
  if short > preamp_plate_mv
    let preamp_plate_mv = short
  end

  echo "stretched period $&cycle: bs $&bit then $&bit2 V, preamp $&pmiss %, int1 $&imiss % of $&istep mV, plates $&short mV"
  let cycle = cycle + 1
end

* check that the modulator ran through the stretched periods and met bs = 1 there
meas tran lowest min v(rstb) from=$&before to=$&tstop
if lowest < half
  echo "error: rstb fell during the measured periods"
  quit 1
end
if ref_cycles < 1 or zero_cycles < 1
  echo "error: the stretched periods did not hold both values of bs"
  quit 1
end
let preamp_gain_err_pct = 100 * (gain_sum / stretched / 4 - 1)
print err_pct preamp_err_pct preamp_plate_mv int1_ref_plate_mv preamp_gain_err_pct
print int1_step_mv int1_settle_ns preamp_settle_ns
.endc
.end
