sonde-delta reference: trim search at 27 C, and the trimmed drift from -40 to 125 C

.csparam pinhigh = {vdd}
.csparam target = 0.9

* supply and pins through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vspeed speedsrc 0 {speed * vdd}
rspeed speedsrc spd 1k
vrefon refonsrc 0 {vdd}
rrefon refonsrc refon 1k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 1k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
vtrim4 trimsrc4 0 0
rtrim4 trimsrc4 trim4 1k
vrstb rstb 0 {vdd}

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
define bit(code, k) floor(code / 2^k) - 2 * floor(code / 2^(k + 1))

* every code at the run's temperature (27 C); keep the one nearest 0.900 V
let best = -1
let value = 0
let error = 1
let code = 0
while code < 32
  let k = 0
  while k < 5
    let level = bit(code, k) * pinhigh
    alter vtrim$&k dc = level
    let k = k + 1
  end
  op
  let vr = v(vref)
  if abs(vr - target) lt error
    let error = abs(vr - target)
    let best = code
    let const.value = vr
  end
  destroy all
  let code = code + 1
end
if best lt 0
  echo no code converged: ref_code not measured
end
echo ref_code = $&best
echo vref_v = $&value
let figure = 1e3 * (value - target)
echo vref_error_mv = $&figure

* the trimmed code over temperature, box method against the value at 27 C
let k = 0
while k < 5
  let level = bit(best, k) * pinhigh
  alter vtrim$&k dc = level
  let k = k + 1
end
dc temp -40 125 5
let span = vecmax(v(vref)) - vecmin(v(vref))
let drift = 1e6 * span / (value * 165)
echo ref_drift_ppmk = $&drift
let figure = 1e3 * v(vref)[0]
echo vref_m40_mv = $&figure
let figure = 1e3 * v(vref)[length(v(vref)) - 1]
echo vref_125_mv = $&figure
.endc
.end
