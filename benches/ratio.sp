sonde-delta sensor ratio, clocks held in phase 2
.include $ROOT/cells/sensor_loop.spice

* supply, reference and pins through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vspeed speedsrc 0 {speed * vdd}
rspeed speedsrc spd 1k

* clocks held in phase 2 with the restart over, as the clock generator leaves them
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vrstb rstb 0 {vdd}

* bias, its other OTA currents into rough stand-ins for the OTAs' input diodes
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

* the sensor joined as in cells/sensor.spice, with an ammeter in each leg
xcore vdd vss ibc g1 g2 s1 s2 d1 d2 e1 e2 gref sensor_core
xloop vdd vss s1 s2 g1 g2 gref ib3 spd ph1 ph1b ph2 ph2b sensor_loop
* a tail unit's copy at the tail's bias, for its vdsat, since extraction renames the core's devices
xtailcopy tailcopy ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
etailcopy tailcopy 0 xcore.tail 0 1
vleg1 d1 e1 0
vleg2 d2 e2 0
ce1 e1 vss 50f
ce2 e2 vss 50f

* The loop OTA's CMFB node touches only capacitors and gates while the clocks are held. Clocked, its two
* 50 fF sampling capacitors act as 1 / (2 Cs f) toward vbn + output CM - vcmref, so the anchor is that
* resistance and the control section bisects its source onto that target. A 1 Tohm anchor would lose
* to the off switches' leakage when hot.
.param ranchor = {(1u + 3u * (1 - speed)) / 100f}
vanchor anchor 0 0.6
ranchor anchor xloop.xota.cmc {ranchor}

.control
set num_threads=1

* bisect the anchor to 1 uV: the CMFB's charge balance error rises with it
set low = 0
set high = 2
repeat 21
  let anchor = ($low + $high) / 2
  alter vanchor dc = anchor
  op
  let error = anchor - v(xloop.xota.vbn) - (v(g1) + v(g2)) / 2 + v(gref)
  if error gt 0
    set high = "$&anchor"
  else
    set low = "$&anchor"
  end
  destroy all
end

* take the figures at the middle of the last bracket
let anchor = ($low + $high) / 2
alter vanchor dc = anchor
op
let i1_ua = 1e6 * i(vleg1)
let i2_ua = 1e6 * i(vleg2)
let ratio = i(vleg2) / i(vleg1)
let drop_mv = 1000 * (v(xcore.tail) - v(s2))
let vsd_tail_mv = 1000 * (v(vdd) - v(xcore.tail))
let vdsat_tail_mv = 1000 * abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_mv = vsd_tail_mv - vdsat_tail_mv
let gate_cm_mv = 500 * (v(g1) + v(g2))
let loop_offset_mv = 1000 * (v(s1) - v(s2))
let cmfb_error_mv = 1000 * (anchor - v(xloop.xota.vbn) - (v(g1) + v(g2)) / 2 + v(gref))
print ratio i1_ua i2_ua drop_mv headroom_mv vsd_tail_mv vdsat_tail_mv loop_offset_mv gate_cm_mv cmfb_error_mv
rusage time
.endc
.end
