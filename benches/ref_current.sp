sonde-delta reference: supply current with refon high, and the current into vref with refon low

* case, set by the control section: refon high (on = 1) or low with vref held at 0.9 V by the bench
.param on = 1

* supply and pins through their source impedances
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
rsupplyref supply supplyref 1
vground vss 0 0
vspeed speedsrc 0 {speed * vdd}
rspeed speedsrc spd 1k
vrefon refonsrc 0 pwl(0 0 10u {on * vdd})
rrefon refonsrc refon 1k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 1k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
vtrim4 trimsrc4 0 {vdd}
rtrim4 trimsrc4 trim4 1k
vrstb rstb 0 {vdd}

* the reference and its load: the bias (vcm divider, core-current amplifier) and the DACs' mean current
vammeter supplyref vddref 0
xreference vddref vss spd refon trim0 trim1 trim2 trim3 trim4 vrefpin reference
vpin vrefpin vref 0
cw_vref vref vss 50f
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
ribc vdd ibc 100k
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k
rib3 vdd ib3 100k
idac vref vss {speed * 0.34u + (1 - speed) * 0.08u}

* the bench's hold on vref: open while the reference is on
vhold hold 0 0.9
rhold hold vref {on * 1e12 + (1 - on) * 50}

.control
set num_threads=1
save i(vammeter) i(vpin) v(vref)

* The pin's current is printed as its magnitude, whichever way it flows.
* Each figure is the mean over the last 50 us of a 200 us run whose supply ramps in 10 us: a transient,
* so that no failed operating point stands in for it.
foreach on 1 0
  alterparam on = $on
  reset
  tran 50n 200u 0 500n
  meas tran supply avg i(vammeter) from=150u to=200u
  meas tran pin avg i(vpin) from=150u to=200u
  meas tran level avg v(vref) from=150u to=200u
  if $on = 1
    let figure = 1e6 * supply
    echo ref_current_ua = $&figure
    let figure = 1e3 * level
    echo vref_on_mv = $&figure
  else
    let figure = 1e9 * supply
    echo ref_off_supply_na = $&figure
    let figure = 1e9 * abs(pin)
    echo ref_off_na = $&figure
  end
end
.endc
.end
