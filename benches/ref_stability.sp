sonde-delta reference: loop gains of the bandgap and of the buffer on its decoupling, code 16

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
vtrim4 trimsrc4 0 {vdd}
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

* Tian's series and shunt injections, the series one across a resistor in each loop as the Norton form
* of a source in series with it: the bandgap's loop across XRs (amplifier output pa to the mirror's gate
* line pg), the buffer's across XRf (vref to the diode-side input fb)
inref xreference.pa xreference.pg dc 0 ac 0
isref 0 xreference.pa dc 0 ac 0
inbuf vref xreference.fb dc 0 ac 0
isbuf 0 vref dc 0 ac 0

* copies of XRs and XRf, for their admittance at the run's temperature
xrscopy rscopya rscopyb vss sky130_fd_pr__res_high_po w=0.35 l=10
vrscopya rscopya 0 dc 0 ac 0
vrscopyb rscopyb 0 dc 0 ac 1
xrfcopy rfcopya rfcopyb vss sky130_fd_pr__res_high_po w=0.35 l=20
vrfcopya rfcopya 0 dc 0 ac 0
vrfcopyb rfcopyb 0 dc 0 ac 1

.control
set num_threads=1
save all

* operating point: no latch and no switched node, so it is the running one
op
let vref_op = v(vref)
echo vref_op_v = $&vref_op

* bandgap: driver side pa, load side pg
alter @inref[acmag] = 1
ac dec 20 10 1g
set vrun = $curplot
alter @inref[acmag] = 0
alter @isref[acmag] = 1
ac dec 20 10 1g
alter @isref[acmag] = 0
let y = i(vrscopya)
let vy = {$vrun}.v(xreference.pa)
let tv = -vy / (vy + 1 / y)
let ix = y * (v(xreference.pa) - v(xreference.pg))
let ti = (1 - ix) / ix
let t = (tv * ti - 1) / (tv + ti + 2)
set tplot1 = $curplot

* buffer: driver side vref, load side fb
alter @inbuf[acmag] = 1
ac dec 20 10 1g
set vrun = $curplot
alter @inbuf[acmag] = 0
alter @isbuf[acmag] = 1
ac dec 20 10 1g
alter @isbuf[acmag] = 0
let y = i(vrfcopya)
let vy = {$vrun}.v(vref)
let tv = -vy / (vy + 1 / y)
let ix = y * (v(vref) - v(xreference.fb))
let ti = (1 - ix) / ix
let t = (tv * ti - 1) / (tv + ti + 2)
set tplot2 = $curplot

* worst phase margin over each loop gain's falling unity crossings, as the stability bench
foreach loop 1 2
  if $loop = 1
    setplot $tplot1
    set stem = ref
  else
    setplot $tplot2
    set stem = refbuf
  end
  let gain = db(t)
  let angle = 180 / pi * cph(t)
  let f = real(frequency)
  let last = length(gain) - 1
  let upper = gain[0, last - 1]
  let lower = gain[1, last]
  let cross = (upper gt 0) * (lower le 0)
  let frac = upper / (upper - lower + 1 - cross)
  let margin = 180 + angle[0, last - 1] + frac * (angle[1, last] - angle[0, last - 1])
  let unity = exp(ln(f[0, last - 1]) + frac * (ln(f[1, last]) - ln(f[0, last - 1])))
  let dcgain = gain[0]
  echo dc_gain_{$stem}_db = $&dcgain
  if vecmax(cross) gt 0
    let figure = vecmin(margin + 1e6 * (1 - cross))
    echo pm_{$stem}_deg = $&figure
    let figure = 1e-3 * vecmax(unity * cross)
    echo ugf_{$stem}_khz = $&figure
  else
    echo the $stem loop gain has no unity crossing: pm_{$stem}_deg not measured
  end
end
.endc
.end
