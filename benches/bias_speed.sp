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

vm0f ib0_f d0f 0
xd0f d0f d0f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm1f ib1_f d1f 0
xd1f d1f d1f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm2f ib2_f d2f 0
xd2f d2f d2f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm3f ib3_f d3f 0
xd3f d3f d3f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vmcf ibc_f dcf 0
xdcf dcf dcf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

vm0l ib0_l d0l 0
xd0l d0l d0l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm1l ib1_l d1l 0
xd1l d1l d1l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm2l ib2_l d2l 0
xd2l d2l d2l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vm3l ib3_l d3l 0
xd3l d3l d3l vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vmcl ibc_l dcl 0
xdcl dcl dcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

.control
set num_threads=1
op

* each output's current in uA (the ammeters read the sink's current as negative)
let full0 = -1e6 * i(vm0f)
let full1 = -1e6 * i(vm1f)
let full2 = -1e6 * i(vm2f)
let full3 = -1e6 * i(vm3f)
let fullc = -1e6 * i(vmcf)
let low0 = -1e6 * i(vm0l)
let low1 = -1e6 * i(vm1l)
let low2 = -1e6 * i(vm2l)
let low3 = -1e6 * i(vm3l)
let lowc = -1e6 * i(vmcl)
echo ib0_full_ua = $&full0
echo ib0_low_ua = $&low0
echo ib1_full_ua = $&full1
echo ib1_low_ua = $&low1
echo ib2_full_ua = $&full2
echo ib2_low_ua = $&low2
echo ib3_full_ua = $&full3
echo ib3_low_ua = $&low3
echo ibc_full_ua = $&fullc
echo ibc_low_ua = $&lowc

* full over low-power for each output, and the worst distance from 4
let ratio0 = full0 / low0
let ratio1 = full1 / low1
let ratio2 = full2 / low2
let ratio3 = full3 / low3
echo ratio_ib0 = $&ratio0
echo ratio_ib1 = $&ratio1
echo ratio_ib2 = $&ratio2
echo ratio_ib3 = $&ratio3
let err0 = abs(ratio0 / 4 - 1)
let err1 = abs(ratio1 / 4 - 1)
let err2 = abs(ratio2 / 4 - 1)
let err3 = abs(ratio3 / 4 - 1)
* the larger of two is (a + b + |a - b|) / 2
let worst01 = (err0 + err1 + abs(err0 - err1)) / 2
let worst23 = (err2 + err3 + abs(err2 - err3)) / 2
let worst = 50 * (worst01 + worst23 + abs(worst01 - worst23))
echo ratio_err_pct = $&worst
.endc
.end
