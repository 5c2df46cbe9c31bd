* clock generator
.subckt clkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd

* Every edge event costs the chain some 40 timepoints, so each clock edge makes exactly three: the
* advanced copy falls with clk, the late copy D later, the other phase rises 2D later. Gates and drivers
* are single devices a side. Measured with 100 fF a phase: advance 4.4 to 10 ns, non-overlap 6.9 to 19 ns
* from ff, 1.98 V, 125 C to ss, 1.62 V, -40 C (both limits 2 ns).

* buffer the clock pin
XPi0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNi0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPi1 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives seven flops
XNi1 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPi2 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delays' 130 fF of long gates, kept off the flops' clock
XNi2 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delayed clocks: da lags clk by D, db by about 2D
* Each is a long-channel inverter slewing a MIM plate, then a plain inverter: a ramp of a few ns, not an RC tail.
XPda rda clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ nfet l=8 slows da's rise to match its fall at ff
XNda rda clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCda rda vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPeda da rda vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNeda da rda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPdb rdb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2D: non-overlap is db less da
XNdb rdb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCdb rdb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ four times da's plate: db lags da by 6.9 ns or more
XPedb db rdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNedb db rdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 1 (clk high): advanced copy clk.db, late copy da.db
XPx1aa x1a clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPx1ab x1a db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNx1aa x1a clki x1ax vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNx1ab x1ax db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPx1a x1 da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPx1b x1 db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNx1a x1 da x1x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNx1b x1x db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 (clk low): advanced copy !clk.!db, late copy !da.!db
XPy2aa y2ax clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPy2ab y2a db y2ax vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNy2aa y2a clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNy2ab y2a db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPy2a y2x da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPy2b y2 db y2x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNy2a y2 da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNy2b y2 db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pre-drivers: both senses of each copy at medium strength
XPu1a u1a x1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu1a u1a x1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPv1a v1a u1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv1a v1a u1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu1 u1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu1 u1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPv1 v1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv1 v1 u1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu2a u2a y2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu2a u2a y2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPv2a v2a u2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv2a v2a u2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu2 u2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu2 u2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPv2 v2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv2 v2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch-gate drivers: one wide device a side for about 100 fF of gates and wire
XPo1a ph1a v1a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo1a ph1a v1a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo1ab ph1ab u1a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo1ab ph1ab u1a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo1 ph1 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo1 ph1 v1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo1b ph1b u1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo1b ph1b u1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo2a ph2a u2a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo2a ph2a u2a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo2ab ph2ab v2a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo2ab ph2ab v2a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo2 ph2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo2 ph2 u2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPo2b ph2b v2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNo2b ph2b v2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* comparator clock: a copy of ph1a on its own driver
XPlat lat v1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNlat lat v1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* synchronise rst_n and speed, two flops each; a third flop keeps the previous speed
* The reset pair clears at once on rst_n, so rstb is low whenever rst_n is, from power-up on; its
* release still takes two clock edges.
Xr1 vdd vss clki vdd rst_n rs1 clkgen_flop
Xr2 vdd vss clki rs1 rst_n rs2 clkgen_flop
Xs1 vdd vss clki speed vdd sp1 clkgen_flop
Xs2 vdd vss clki sp1 vdd sp2 clkgen_flop
Xs3 vdd vss clki sp2 vdd sp3 clkgen_flop

* restart: go falls for a reset or for one cycle after a speed change
Xchg sp2 sp3 vss vss vdd vdd chg sky130_fd_sc_hd__xor2_1
Xgo chg rs2 vss vss vdd vdd go sky130_fd_sc_hd__and2b_1

* count 00, 01, 10, 11 and hold while go is high; clear while it is low
Xc0 q1 q0b go vss vss vdd vdd c0 sky130_fd_sc_hd__o21a_1
Xc1 q1 q0 go vss vss vdd vdd c1 sky130_fd_sc_hd__o21a_1
Xq0 vdd vss clki c0 vdd q0 clkgen_flop
Xq1 vdd vss clki c1 vdd q1 clkgen_flop
XPq0b q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNq0b q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rstb falls with go and rises after the count: four cycles low; rst_n itself holds it low, whatever
* state the flops take while the supply is still too low for their clear to win
Xrb q1 q0 go rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__and4_2
Xsp sp2 vss vss vdd vdd spd sky130_fd_sc_hd__buf_2

* wire loads
Cw1 ph1 vss 20f
Cw2 ph1b vss 20f
Cw3 ph2 vss 20f
Cw4 ph2b vss 20f
Cw5 ph1a vss 20f
Cw6 ph1ab vss 20f
Cw7 ph2a vss 20f
Cw8 ph2ab vss 20f
Cw9 lat vss 20f
Cw10 rstb vss 20f
Cw11 spd vss 10f

.ends clkgen

* static master-slave flop, rising edge, asynchronous clear on rn (tie rn to vdd where unused)
* The kit's flops carry no junction areas, so each storage node holds a femtocoulomb or two, under
* ngspice's charge tolerance, and the step control never looked at them: three fell in one solver step
* at slow. Every device here carries its junctions, and the master and slave nodes each carry a MIM plate
* of some 12 fF, so a state holds about 20 fC, twice that tolerance: with junctions alone (3 to 4 fF) four
* of these flops still fell in one step at slow (doc/design-notes.md).
.subckt clkgen_flop vdd vss ck d rn q

* local clock: cn is ck inverted, cp is ck
XPc1 cn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNc1 cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPc2 cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNc2 cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* master: follows d while ck is low
XNm1 d cn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm1 d cp m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCm m vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12 fF: the master's state above the charge tolerance

* mb is m and rn inverted: a clear forces it high
XPa1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPa2 mb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNa1 mb m ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNa2 ma rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* master keeper, closed while ck is high
XPk1 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNk1 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNk2 mf cp m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk2 mf cn m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* slave: takes mb while ck is high
XNs1 mb cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPs1 mb cn s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCs s vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12 fF, as the master's
XPr s rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a clear charges the slave's plate directly, not through a transmission gate

* slave inverted, then two stages to q
* Clock to q must outlast the next flop's master closing, which ends when cp has risen: without the two
* stages a synchroniser's second flop took its first's new value on the same edge at ff, 1.98 V.
XPq qa s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNq qa s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPo1 qx qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNo1 qx qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPo2 q qx vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNo2 q qx vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84

* slave keeper, qa and rn inverted, closed while ck is low: a clear forces s high and q low
XPb1 sf qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPb2 sf rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNb1 sf qa sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNb2 sb rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNk3 sf cn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk3 sf cp s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends clkgen_flop
