sonde-delta start-up of the bias, sensor and clocks
.include $ROOT/cells/sensor_loop.spice

* clock period at the run's speed and at the other one
.param period = {1u + 3u * (1 - speed)}
.param other = {1u + 3u * speed}
.csparam period = {period}
.csparam other = {other}

* case timing, set by the control section for each case
.param tramp = 10u
.param tclock = 0
.param treset = 100u
.param pulses = 1e9
.param ttoggle = 1

* supply, reference and pins through their source impedances
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vreset resetsrc 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
rreset resetsrc rst_n 1k

* clock: the run's rate from tclock for a number of pulses, then the other rate from ttoggle
vclock clock clocknew pulse(0 {vdd} {tclock + period / 2} 1n 1n {period / 2 - 1n} {period} {pulses})
vclocknew clocknew 0 pulse(0 {vdd} {ttoggle + other / 2} 1n 1n {other / 2 - 1n} {other})
rclock clock clk 50
* timestep guide, as in the chain bench: a breakpoint 1 ns before each clock edge at either rate
vguide guide guidenew pulse(0 1 {tclock + period / 2 - 1n} 1n 1n {period / 2 - 1n} {period} {pulses})
vguidenew guidenew 0 pulse(0 1 {ttoggle + other / 2 - 1n} 1n 1n {other / 2 - 1n} {other})
rguide guide 0 1k

* speed pin follows the supply, and changes with the clock's rate
vspeed speedsrc 0 pwl(0 0 {tramp} {speed * vdd} {ttoggle} {speed * vdd} {ttoggle + 1n} {(1 - speed) * vdd})
rspeed speedsrc speed 1k

* clocks and bias, the bias's other OTA currents into rough stand-ins for the OTAs' input diodes
xclkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd clkgen
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias
rib0 vdd ib0 100k
rib1 vdd ib1 100k
rib2 vdd ib2 100k

* the sensor joined as in cells/sensor.spice, with an ammeter in each leg
xcore vdd vss ibc g1 g2 s1 s2 d1 d2 e1 e2 gref sensor_core
xloop vdd vss s1 s2 g1 g2 gref ib3 spd ph1 ph1b ph2 ph2b sensor_loop
vleg1 d1 e1 0
vleg2 d2 e2 0
ce1 e1 vss 50f
ce2 e2 vss 50f

* the phases' other loads, the preamplifier's and modulator's switches
cph1 ph1 vss 80f
cph1b ph1b vss 80f
cph2 ph2 vss 80f
cph2b ph2b vss 80f
cph1a ph1a vss 100f
cph1ab ph1ab vss 100f
cph2a ph2a vss 100f
cph2ab ph2ab vss 100f
clat lat vss 20f
cspd spd vss 5f

.control
set num_threads=1
save i(vleg1) i(vleg2) v(rstb) v(vdd)

* Each case's time runs from its reference instant to the last instant at which either leg's current,
* averaged over 4 us (whole periods at both speeds) and placed at the middle of that span, lies outside
* 1 % of its final value, the mean of the case's last ten periods. Every case runs at least 110 us past
* its reference, so a leg that has not settled reads above the limit. Points are taken every 50 ns.
let step = 50n
let window = 4u
let span = 110u

* case 1: 10 us ramp, reset released 90 us later; at its end the speed toggles with the clock's rate
let toggle = 100u + 40 * period
let count = floor(toggle / period + 0.5)
let stop = toggle + 40 * other
let stop = stop * (stop ge toggle + span) + (toggle + span) * (stop lt toggle + span)
alterparam tramp = 10u
alterparam tclock = 0
alterparam treset = 100u
alterparam pulses = $&count
alterparam ttoggle = $&toggle
reset
tran $&step $&stop 0 200n

* rstb while rst_n is low, from the instant the supply reaches 0.8 V: the reset synchroniser must hold
* it down from power-up on. Under some 0.45 V no gate switches and every node floats near the supply's
* middle (0.32 V at 0.33 V of supply at ff, 125 C on the 1 ms ramp), which no logic input can read.
meas tran logic_ramp10 when v(vdd)=0.8 rise=1
meas tran rstb_reset_ramp10 max v(rstb) from=$&logic_ramp10 to=100u
set held_ramp10 = "$&rstb_reset_ramp10"

* leg currents before the toggle, averaged over the simulator's own points
let from = toggle - 10 * period
meas tran i1_settled avg i(vleg1) from=$&from to=$&toggle
meas tran i2_settled avg i(vleg2) from=$&from to=$&toggle
let i1_ua = 1e6 * i1_settled
let i2_ua = 1e6 * i2_settled
let ratio_clocked = i2_settled / i1_settled
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "ratio_clocked = $&ratio_clocked"

linearize i(vleg1) i(vleg2)
let size = length(time)
let points = floor(window / step + 0.5)
let sum1 = avg(i(vleg1)) * (vector(size) + 1)
let sum2 = avg(i(vleg2)) * (vector(size) + 1)
let mean1 = (sum1[points, size - 1] - sum1[0, size - 1 - points]) / points
let mean2 = (sum2[points, size - 1] - sum2[0, size - 1 - points]) / points
let middle = time[points, size - 1] - window / 2

* settle of the ramp, against the ten periods before the toggle
let start = 10u
let last = floor(toggle / step + 0.5) - 1
let first = last - floor(10 * period / step + 0.5) + 1
let final1 = mean(i(vleg1)[first, last])
let final2 = mean(i(vleg2)[first, last])
let outside = (abs(mean1 - final1) gt 0.01 * final1) + (abs(mean2 - final2) gt 0.01 * final2)
let inside = (middle ge start) * (middle + window / 2 le toggle)
let late = vecmax(middle * (outside gt 0) * inside)
let t_ramp10_us = 1e6 * abs((late - start) * (late gt start))
let previous1 = mean(i(vleg1)[first - (last - first + 1), first - 1])
let drift_ramp10_pct = 100 * abs(final1 - previous1) / final1
set time_ramp10 = "$&t_ramp10_us"
echo "t_ramp10_us = $&t_ramp10_us"
echo "drift_ramp10_pct = $&drift_ramp10_pct"

* recovery from the toggle, against the run's last ten periods at the new rate
let start = toggle
let last = size - 1
let first = last - floor(10 * other / step + 0.5) + 1
let final1 = mean(i(vleg1)[first, last])
let final2 = mean(i(vleg2)[first, last])
let outside = (abs(mean1 - final1) gt 0.01 * final1) + (abs(mean2 - final2) gt 0.01 * final2)
let inside = middle ge start
let late = vecmax(middle * (outside gt 0) * inside)
let t_toggle_us = 1e6 * abs((late - start) * (late gt start))
let previous1 = mean(i(vleg1)[first - (last - first + 1), first - 1])
let drift_toggle_pct = 100 * abs(final1 - previous1) / final1
set time_toggle = "$&t_toggle_us"
echo "t_toggle_us = $&t_toggle_us"
echo "drift_toggle_pct = $&drift_toggle_pct"
destroy all

* case 2: 10 us ramp, the clock starting 50 us after the supply is up; timed from its first edge
let start = 60u
let stop = 100u + 40 * period
let stop = stop * (stop ge start + span) + (start + span) * (stop lt start + span)
alterparam tclock = 60u
alterparam pulses = 1e9
alterparam ttoggle = 1
reset
tran $&step $&stop 0 200n
meas tran logic_clklate when v(vdd)=0.8 rise=1
meas tran rstb_reset_clklate max v(rstb) from=$&logic_clklate to=100u
set held_clklate = "$&rstb_reset_clklate"
linearize i(vleg1) i(vleg2)
let size = length(time)
let points = floor(window / step + 0.5)
let sum1 = avg(i(vleg1)) * (vector(size) + 1)
let sum2 = avg(i(vleg2)) * (vector(size) + 1)
let mean1 = (sum1[points, size - 1] - sum1[0, size - 1 - points]) / points
let mean2 = (sum2[points, size - 1] - sum2[0, size - 1 - points]) / points
let middle = time[points, size - 1] - window / 2
let last = size - 1
let first = last - floor(10 * period / step + 0.5) + 1
let final1 = mean(i(vleg1)[first, last])
let final2 = mean(i(vleg2)[first, last])
let outside = (abs(mean1 - final1) gt 0.01 * final1) + (abs(mean2 - final2) gt 0.01 * final2)
let late = vecmax(middle * (outside gt 0) * (middle ge start))
let t_clklate_us = 1e6 * abs((late - start) * (late gt start))
let previous1 = mean(i(vleg1)[first - (last - first + 1), first - 1])
let drift_clklate_pct = 100 * abs(final1 - previous1) / final1
set time_clklate = "$&t_clklate_us"
echo "t_clklate_us = $&t_clklate_us"
echo "drift_clklate_pct = $&drift_clklate_pct"
destroy all

* case 3: 1 ms ramp, reset released 90 us after it
* The clock starts at 900 us, 90 % of the way up, and not with the supply: clocked from the start, the
* ramp alone takes some 700 s of CPU at fast speed. The loop's CMFB then starts unrefreshed, as in case 2.
let start = 1m
let stop = 1090u + 40 * period
let stop = stop * (stop ge start + span) + (start + span) * (stop lt start + span)
alterparam tramp = 1m
alterparam tclock = 900u
alterparam treset = 1090u
reset
tran $&step $&stop 0 200n
meas tran logic_ramp1ms when v(vdd)=0.8 rise=1
meas tran rstb_reset_ramp1ms max v(rstb) from=$&logic_ramp1ms to=1090u
set held_ramp1ms = "$&rstb_reset_ramp1ms"
linearize i(vleg1) i(vleg2)
let size = length(time)
let points = floor(window / step + 0.5)
let sum1 = avg(i(vleg1)) * (vector(size) + 1)
let sum2 = avg(i(vleg2)) * (vector(size) + 1)
let mean1 = (sum1[points, size - 1] - sum1[0, size - 1 - points]) / points
let mean2 = (sum2[points, size - 1] - sum2[0, size - 1 - points]) / points
let middle = time[points, size - 1] - window / 2
let last = size - 1
let first = last - floor(10 * period / step + 0.5) + 1
let final1 = mean(i(vleg1)[first, last])
let final2 = mean(i(vleg2)[first, last])
let outside = (abs(mean1 - final1) gt 0.01 * final1) + (abs(mean2 - final2) gt 0.01 * final2)
let late = vecmax(middle * (outside gt 0) * (middle ge start))
let t_ramp1ms_us = 1e6 * abs((late - start) * (late gt start))
let previous1 = mean(i(vleg1)[first - (last - first + 1), first - 1])
let drift_ramp1ms_pct = 100 * abs(final1 - previous1) / final1
set time_ramp1ms = "$&t_ramp1ms_us"
echo "t_ramp1ms_us = $&t_ramp1ms_us"
echo "drift_ramp1ms_pct = $&drift_ramp1ms_pct"
destroy all

* worst case
let worst = $time_ramp10
let worst = worst * (worst ge $time_toggle) + $time_toggle * (worst lt $time_toggle)
let worst = worst * (worst ge $time_clklate) + $time_clklate * (worst lt $time_clklate)
let worst = worst * (worst ge $time_ramp1ms) + $time_ramp1ms * (worst lt $time_ramp1ms)
echo "t_start_us = $&worst"

* highest rstb while rst_n was low and the supply above 0.8 V, over the three cases with a reset
let held = $held_ramp10
let held = held * (held ge $held_clklate) + $held_clklate * (held lt $held_clklate)
let held = held * (held ge $held_ramp1ms) + $held_ramp1ms * (held lt $held_ramp1ms)
let rstb_in_reset_mv = 1000 * held
echo "rstb_in_reset_mv = $&rstb_in_reset_mv"
rusage time
.endc
.end
