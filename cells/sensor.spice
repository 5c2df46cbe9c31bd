* sensor: core and its loop OTA
.subckt sensor vdd vss ibc ib ph1 ph1b ph2 ph2b rstb e1 e2

* core, drains joined to emitters
Xcore vdd vss ibc g1 g2 s1 s2 e1 e2 e1 e2 gref sensor_core

* loop OTA: s1 falls as I1 grows, so g1 must rise: s2 to the plus input, g1 from the plus output
Xloop vdd vss s2 s1 g1 g2 gref ib ph1 ph1b ph2 ph2b rstb ota

.ends sensor
