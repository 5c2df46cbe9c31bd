sonde-delta reference: start-up after the supply's ramp and after refon rises, code 16

* case timing, set by the control section for each case: the supply ramps over tramp, refon follows it
* until ton, where it rises with a 1 ns edge if it was held low
.param tramp = 10u
.param ton = 0
.param held = 0

* supply and pins through their source impedances
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vground vss 0 0
vspeed speedsrc 0 pwl(0 0 {tramp} {speed * vdd})
rspeed speedsrc spd 1k
vrefon refonsrc 0 pwl(0 0 {tramp} {(1 - held) * vdd} {max(ton, tramp + 1u)} {(1 - held) * vdd} {max(ton, tramp + 1u) + 1n} {vdd})
rrefon refonsrc refon 1k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 1k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
vtrim4 trimsrc4 0 pwl(0 0 {tramp} {vdd})
rtrim4 trimsrc4 trim4 1k
vrstb rstb 0 pwl(0 0 {tramp} {vdd})

* the reference and its load: the bias (vcm divider, core-current amplifier) and the DACs' mean current
xreference vdd vss spd refon trim0 trim1 trim2 trim3 trim4 vref reference
cw_vref vref vss 50f
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
ribc vdd ibc 100k
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k
rib3 vdd ib3 100k
idac vref vss {speed * 0.34u + (1 - speed) * 0.08u}

.control
set num_threads=1
save v(vref) v(vdd)

* Each case's time runs from its reference instant (the supply's top, or refon's rise) to the last
* instant at which vref lies outside 0.1 % of its final value, the mean of the run's last 20 us. Each
* run goes 300 us past its reference, so a case that has not settled reads 200 us or more.
let step = 20n
let span = 300u
let worst = 0
foreach case 1 2 3
  if $case = 1
    alterparam tramp = 10u
    alterparam held = 0
    alterparam ton = 0
    let start = 10u
    set name = ramp10
  end
  if $case = 2
    alterparam tramp = 1m
    alterparam held = 0
    alterparam ton = 0
    let start = 1m
    set name = ramp1000
  end
  if $case = 3
    alterparam tramp = 10u
    alterparam held = 1
    alterparam ton = 100u
    let start = 100u
    set name = refon
  end
  reset
  let stop = start + span
  tran $&step $&stop 0 500n
  linearize v(vref)
  let size = length(time)
  let index = vector(size)
  let tail = time ge stop - 20u
  let final = mean(v(vref) * tail) / mean(tail)
  let outside = abs(v(vref) - final) gt 1e-3 * final
  let last = vecmax(index * outside)
  let settle = 1e6 * (time[last] - start)
  let settle = settle * (settle gt 0)
  echo ref_startup_{$name}_us = $&settle
  let figure = 1e3 * final
  echo vref_final_{$name}_mv = $&figure
  let worst = worst * (worst ge settle) + settle * (worst lt settle)
end
echo ref_startup_us = $&worst
.endc
.end
