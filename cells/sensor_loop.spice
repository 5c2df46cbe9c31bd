* sensor loop amplifier: the loop OTA and its compensation
.subckt sensor_loop vdd vss s1 s2 g1 g2 gref ib spd ph1 ph1b ph2 ph2b

* s1 falls as I1 grows, so g1 must rise: s2 to the plus input, g1 from the plus output
* The CMFB runs from power-up, not from rstb: held through reset, it kept the legs off until release.
Xota vdd vss s2 s1 g1 g2 gref ib spd ph1 ph1b ph2 ph2b vdd ota

* compensation, 2 pF a gate: the pair's 0.7 pF gate load on s1 and the fold node otherwise sit near
* the crossover (38 deg at tt, fast speed)
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends sensor_loop
