sonde-delta bias: OTA currents at full and low-power bias

* supply and reference through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vrstb rstb 0 {vdd}

* one bias block at each level of spd, each output into the diode its user puts there
* ib0..ib3 feed the OTAs' XMib (pfet_01v8 w=80 l=4); ibc feeds the core's tail diode.
xfull vdd vss vdd vref rstb ibc_f ib0_f ib1_f ib2_f ib3_f vcm_f bias
xlow vdd vss vss vref rstb ibc_l ib0_l ib1_l ib2_l ib3_l vcm_l bias

vfull0 ib0_f d0f 0
xd0f d0f d0f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vfull1 ib1_f d1f 0
xd1f d1f d1f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vfull2 ib2_f d2f 0
xd2f d2f d2f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vfull3 ib3_f d3f 0
xd3f d3f d3f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vfullc ibc_f dcf 0
xdcf dcf dcf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

vlow0 ib0_l d0l 0
xd0l d0l d0l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vlow1 ib1_l d1l 0
xd1l d1l d1l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vlow2 ib2_l d2l 0
xd2l d2l d2l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vlow3 ib3_l d3l 0
xd3l d3l d3l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vlowc ibc_l dcl 0
xdcl dcl dcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

.control
set num_threads=1
op

* each output's current in uA (the ammeters read the sink's current as negative), full over low-power,
* and the worst distance from 4
let errs = vector(4)
foreach k 0 1 2 3
  let full = -1e6 * i(vfull$k)
  let low = -1e6 * i(vlow$k)
  let ratio = full / low
  echo ib{$k}_full_ua = $&full
  echo ib{$k}_low_ua = $&low
  echo ratio_ib{$k} = $&ratio
  let errs[$k] = abs(ratio / 4 - 1)
end
let full = -1e6 * i(vfullc)
let low = -1e6 * i(vlowc)
echo ibc_full_ua = $&full
echo ibc_low_ua = $&low
let worst = 100 * vecmax(errs)
echo ratio_err_pct = $&worst
.endc
.end
