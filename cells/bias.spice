* bias: constant-gm OTA currents, core current from vref, common-mode divider
.subckt bias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm

* beta multiplier: gm of the unit device set by Rs, K = 4
XMn1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.5 at 4.4 uA: moderate inversion, long for matching
XMn2a nb na ns vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units of Mn1: K = 4
XMn2b nb na ns vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2c nb na ns vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2d nb na ns vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs ns vss vss sky130_fd_pr__res_high_po w=1 l=77 $ 4.6 uA at tt, 27 C; 2.9 uA at ss, 1.62 V, -40 C
XMp1 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, l 2 for its output resistance
XMp2 na nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: pull nb low while na is low, then let go
XMs1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up; l 8, as the l 20 bin fails its model check at ss
XMs2 kick na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers Ms1 once na is up
XMs3 nb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects until the loop runs

* core current: v3 = vref / 3 held across nine units of the core's Ru, so ibc Ru = vref / 27
* A constant-gm current's I R spreads with mobility and temperature; this one's holds at every corner.
XMAt vt nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of Mp1, 0.28 uA: low gm for the 2 pF pole
XMA1 da v3 vt vt sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular Vt lifts vt 0.5 V over gc, 0.2 V under vdd at ss, -40 C
XMA2 gc xs vt vt sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gates keep the mirror pole near 20 MHz
XMA4 gc da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNb dp gc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 keeps gc under 0.7 V at ss, -40 C
XMPd dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gates: the dp pole stays above 40 MHz
XMPb xt dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRbt xt xs vss sky130_fd_pr__res_high_po w=5.73 l=134.5 $ carries the stability bench's series injection; the sense is below it
XRb1 xs xb1 vss sky130_fd_pr__res_high_po w=5.73 l=134.5 $ unit as the core's Ru
XRb2 xb1 xb2 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb3 xb2 xb3 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb4 xb3 xb4 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb5 xb4 xb5 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb6 xb5 xb6 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb7 xb6 xb7 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb8 xb7 xb8 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRb9 xb8 vss vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XCc gc vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: 1.2 MHz crossover, under the pole of Rb and its own capacitance

* ibc: a copy of MNb, speed-independent
XMNe ibc gc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit as MNb, both drains near 1 V

* start-up of the core current: while kick is high, lift gc
* At zero current xs sits under v3, so the amplifier drives gc up too; kick covers the time before nb is up.
XMs4 vdd kick gc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once kick falls

* OTA currents: a quarter always on, three quarters switched by spd
* Four equal units an output keep full at four times low-power, since the kit's nfet_01v8 gives a narrow
* device less current a micron. W and L set full at 9.4, 6.3 and 4.2 uA at tt (ib0, ib1 and ib2, ib3),
* 5.9, 3.9 and 2.5 uA at slow and 16.7, 11.4 and 7.9 uA at fast.
XM0a ib0 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5.73 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2.35 uA at tt, 27 C
XM0b s0 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5.73 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM0c s0 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5.73 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM0d s0 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5.73 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS0 ib0 spd s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a ib1 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88 $ 1.57 uA
XM1b s1 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XM1c s1 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XM1d s1 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XS1 ib1 spd s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a ib2 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88 $ as ib1
XM2b s2 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XM2c s2 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XM2d s2 na vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=6.32 nf=1 ad=0.333 as=0.333 pd=2.88 ps=2.88
XS2 ib2 spd s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3a ib3 na vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=6.31 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1.05 uA
XM3b s3 na vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=6.31 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM3c s3 na vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=6.31 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM3d s3 na vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=6.31 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XS3 ib3 spd s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm = 8/9 vref: one unit over eight, 5 uA from vref
XRv0 vref vcm vss sky130_fd_pr__res_high_po w=1 l=60 $ 19 kohm units, 168 kohm in all
XRv1 vcm v7 vss sky130_fd_pr__res_high_po w=1 l=60
XRv2 v7 v6 vss sky130_fd_pr__res_high_po w=1 l=60
XRv3 v6 v5 vss sky130_fd_pr__res_high_po w=1 l=60
XRv4 v5 v4 vss sky130_fd_pr__res_high_po w=1 l=60
XRv5 v4 v3 vss sky130_fd_pr__res_high_po w=1 l=60
XRv6 v3 v2 vss sky130_fd_pr__res_high_po w=1 l=60
XRv7 v2 v1 vss sky130_fd_pr__res_high_po w=1 l=60
XRv8 v1 vss vss sky130_fd_pr__res_high_po w=1 l=60

* decouple vcm: 10 pF holds the switches' charge, 0.2 us against the divider
XCv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* rstb is not used: the start-up needs no reset
.ends bias
