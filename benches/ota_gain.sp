sonde-delta OTA DC gain, drawn OTA, CMFB held in phase 2
.include $ROOT/cells/ota.spice
.include $ROOT/cells/bias.spice

* supply, reference and pins through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vspeed speedsrc 0 {speed * vdd}
rspeed speedsrc spd 1k

* clocks held in phase 2 with the restart over
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vrstb rstb 0 {vdd}

* bias: ib0 is the preamplifier's current, the OTA's heaviest use; vcm (0.8 V) is its vcmref
* The other currents go into rough stand-ins for their OTAs' input diodes.
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
vib ibota ib0 0
ribc vdd ibc 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k
rib3 vdd ib3 100k

* the OTA in unity feedback at DC, as the preamplifier in its offset-storing phase, so its inputs sit
* at its output common mode; at the test frequency the inductors are open and the inputs are driven
xota vdd vss inp inn outp outn vcm ibota spd ph1 ph1b ph2 ph2b rstb ota
lfbp outn inp 1e9
lfbn outp inn 1e9
cinp sigp inp 1
cinn sign inn 1
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

* The CMFB node is anchored through the resistance of its clocked sampling capacitors (2 x 50 fF a
* period), as in the core bench, and its source is bisected until the control's charge balance holds:
* cmc sits at vbn plus the output common mode's offset from vcmref.
.param ranchor = {(1u + 3u * (1 - speed)) / 100f}
vanchor anchor 0 0.6
ranchor anchor xota.cmc {ranchor}

.control
set num_threads=1

* bisect the anchor to 1 uV
set low = 0
set high = 2
repeat 21
  let anchor = ($low + $high) / 2
  alter vanchor dc = anchor
  op
  let error = anchor - v(xota.vbn) - (v(outp) + v(outn)) / 2 + v(vcm)
  if error gt 0
    set high = "$&anchor"
  else
    set low = "$&anchor"
  end
  destroy all
end

* the operating point at the middle of the last bracket, from pins and labelled nets only
let anchor = ($low + $high) / 2
alter vanchor dc = anchor
op
let out_cm_mv = 500 * (v(outp) + v(outn))
let vcmref_mv = 1000 * v(vcm)
let out_diff_mv = 1000 * (v(outp) - v(outn))
let ib_ua = 1e6 * i(vib)
let cmfb_error_mv = 1000 * (anchor - v(xota.vbn) - (v(outp) + v(outn)) / 2 + v(vcm))
let fold_p_mv = 1000 * v(xota.fp)
let fold_n_mv = 1000 * v(xota.fn)
print out_cm_mv vcmref_mv out_diff_mv ib_ua cmfb_error_mv fold_p_mv fold_n_mv

* differential gain at 1 Hz, far under the output pole, against the inputs' own difference
ac lin 1 1 1
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_db
.endc
.end
