sonde-delta reference: noise at vref at its operating point, code 16 (estimate from .noise)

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

* .noise needs an input source with an AC value; this one drives only its resistor
vquiet quiet 0 dc 0 ac 1
rquiet quiet 0 1k

.control
set num_threads=1
set wr_singlescale
op

* the sparse solver: KLU breaks .noise
option sparse
noise v(vref) vquiet dec 20 0.1 100meg
setplot noise1
wrdata ref_noise.dat onoise_spectrum
setplot noise2
let total = 1e6 * onoise_total
echo ref_noise_total_uv = $&total
.endc
.end
