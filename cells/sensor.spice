* sensor: core and its loop OTA
.subckt sensor vdd vss ibc ib ph1 ph1b ph2 ph2b e1 e2

* core, drains joined to emitters
Xcore vdd vss ibc g1 g2 s1 s2 e1 e2 e1 e2 gref sensor_core

* loop OTA: s1 falls as I1 grows, so g1 must rise: s2 to the plus input, g1 from the plus output
* Its CMFB runs from power-up, not from rstb: held through reset, it kept the legs off until release.
Xloop vdd vss s2 s1 g1 g2 gref ib ph1 ph1b ph2 ph2b vdd ota

* loop compensation, 1.5 pF a gate: the pair's 0.7 pF gate load on s1 and the fold node otherwise sit
* near the crossover (38 deg at tt, fast speed)
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends sensor
