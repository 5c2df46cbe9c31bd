* sensor: core and its loop amplifier
.subckt sensor vdd vss ibc ib spd ph1 ph1b ph2 ph2b e1 e2

* core, drains joined to emitters
Xcore vdd vss ibc g1 g2 s1 s2 e1 e2 e1 e2 gref sensor_core
Xloop vdd vss s1 s2 g1 g2 gref ib spd ph1 ph1b ph2 ph2b sensor_loop

.ends sensor
