* reference: trimmed current-mode bandgap and its buffer
.subckt reference vdd vss spd refon trim0 trim1 trim2 trim3 trim4 vref

* core mirror: three equal branches and the amplifiers' bias, 1 uA each at tt, 27 C
* lvt, because a regular pfet's gate would sit under the amplifier's output range at ss, 1.62 V, -40 C
XM1 m1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 128 um2 for flicker and mismatch; vdsat near 0.2 V
XM2 m2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 m3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes: the branches end at a Vbe and at 0.9 V, and uncascoded their mirror ratio moved 0.1 %
* over the supply's range (0.9 mV of Vref)
XC1 a pc m1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: vbg's cascode keeps 0.2 V and more at 1.62 V
XC2 b pc m2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC3 vbg pc m3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCb pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode bias diode at a quarter of the current
XCk pc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of XAd's current

* pnp 1:8 in a 3 x 3 common centroid: Q1 at the centre, the eight units of Q2 around it
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 0.5 uA at tt, 27 C
XQ2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Every resistor is built of one 21 kohm unit of the narrow res_high_po, so that each ratio is a
* count of units and holds over process and temperature.
* PTAT resistor: 5 units, 0.5 uA of (kT/q) ln 8
XRp_1 b r0_1 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 107 kohm
XRp_2 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRp_3 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRp_4 r0_3 r0_4 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRp_5 r0_4 e2 vss sky130_fd_pr__res_high_po w=0.35 l=21
* CTAT resistors: 61 units on a, 60.5 on b, about 12.1 times the PTAT one, for the reading's smallest
* residual after its trim (the flattest Vref needs about 10.9, and leaves 0.5 C and more at both ends)
XR1a_1 a r1a_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_4 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_5 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_6 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_7 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_8 r1a_7 r1a_8 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_9 r1a_8 r1a_9 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_10 r1a_9 r1a_10 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_11 r1a_10 r1a_11 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_12 r1a_11 r1a_12 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_13 r1a_12 r1a_13 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_14 r1a_13 r1a_14 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_15 r1a_14 r1a_15 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_16 r1a_15 r1a_16 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_17 r1a_16 r1a_17 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_18 r1a_17 r1a_18 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_19 r1a_18 r1a_19 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_20 r1a_19 r1a_20 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_21 r1a_20 r1a_21 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_22 r1a_21 r1a_22 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_23 r1a_22 r1a_23 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_24 r1a_23 r1a_24 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_25 r1a_24 r1a_25 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_26 r1a_25 r1a_26 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_27 r1a_26 r1a_27 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_28 r1a_27 r1a_28 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_29 r1a_28 r1a_29 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_30 r1a_29 r1a_30 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_31 r1a_30 r1a_31 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_32 r1a_31 r1a_32 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_33 r1a_32 r1a_33 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_34 r1a_33 r1a_34 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_35 r1a_34 r1a_35 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_36 r1a_35 r1a_36 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_37 r1a_36 r1a_37 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_38 r1a_37 r1a_38 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_39 r1a_38 r1a_39 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_40 r1a_39 r1a_40 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_41 r1a_40 r1a_41 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_42 r1a_41 r1a_42 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_43 r1a_42 r1a_43 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_44 r1a_43 r1a_44 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_45 r1a_44 r1a_45 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_46 r1a_45 r1a_46 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_47 r1a_46 r1a_47 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_48 r1a_47 r1a_48 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_49 r1a_48 r1a_49 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_50 r1a_49 r1a_50 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_51 r1a_50 r1a_51 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_52 r1a_51 r1a_52 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_53 r1a_52 r1a_53 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_54 r1a_53 r1a_54 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_55 r1a_54 r1a_55 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_56 r1a_55 r1a_56 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_57 r1a_56 r1a_57 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_58 r1a_57 r1a_58 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_59 r1a_58 r1a_59 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_60 r1a_59 r1a_60 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1a_61 r1a_60 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_1 b r1b_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_4 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_5 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_6 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_7 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_8 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_9 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_10 r1b_9 r1b_10 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_11 r1b_10 r1b_11 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_12 r1b_11 r1b_12 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_13 r1b_12 r1b_13 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_14 r1b_13 r1b_14 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_15 r1b_14 r1b_15 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_16 r1b_15 r1b_16 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_17 r1b_16 r1b_17 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_18 r1b_17 r1b_18 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_19 r1b_18 r1b_19 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_20 r1b_19 r1b_20 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_21 r1b_20 r1b_21 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_22 r1b_21 r1b_22 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_23 r1b_22 r1b_23 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_24 r1b_23 r1b_24 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_25 r1b_24 r1b_25 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_26 r1b_25 r1b_26 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_27 r1b_26 r1b_27 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_28 r1b_27 r1b_28 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_29 r1b_28 r1b_29 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_30 r1b_29 r1b_30 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_31 r1b_30 r1b_31 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_32 r1b_31 r1b_32 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_33 r1b_32 r1b_33 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_34 r1b_33 r1b_34 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_35 r1b_34 r1b_35 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_36 r1b_35 r1b_36 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_37 r1b_36 r1b_37 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_38 r1b_37 r1b_38 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_39 r1b_38 r1b_39 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_40 r1b_39 r1b_40 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_41 r1b_40 r1b_41 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_42 r1b_41 r1b_42 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_43 r1b_42 r1b_43 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_44 r1b_43 r1b_44 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_45 r1b_44 r1b_45 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_46 r1b_45 r1b_46 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_47 r1b_46 r1b_47 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_48 r1b_47 r1b_48 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_49 r1b_48 r1b_49 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_50 r1b_49 r1b_50 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_51 r1b_50 r1b_51 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_52 r1b_51 r1b_52 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_53 r1b_52 r1b_53 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_54 r1b_53 r1b_54 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_55 r1b_54 r1b_55 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_56 r1b_55 r1b_56 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_57 r1b_56 r1b_57 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_58 r1b_57 r1b_58 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_59 r1b_58 r1b_59 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_60 r1b_59 r1b_60 vss sky130_fd_pr__res_high_po w=0.35 l=21
XR1b_61 r1b_60 vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ half a unit short of XR1a: two units in parallel
XR1b_62 r1b_60 vss vss sky130_fd_pr__res_high_po w=0.35 l=21

* output resistor: 39.5 units, then five segments of 16, 8, 4, 2 and 1 ninths of a unit, shorted while
* their bit is low: 0.27 % a step, +/-4.1 % about code 16
* Every segment is made of whole units in series and parallel. Short trim resistors (l 1.32) carried the
* heads' temperature coefficient, and the trim then moved the drift by 13 ppm/K from end code to end code.
XRo_1 vbg ro_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_2 ro_1 ro_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_3 ro_2 ro_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_4 ro_3 ro_4 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_5 ro_4 ro_5 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_6 ro_5 ro_6 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_7 ro_6 ro_7 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_8 ro_7 ro_8 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_9 ro_8 ro_9 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_10 ro_9 ro_10 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_11 ro_10 ro_11 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_12 ro_11 ro_12 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_13 ro_12 ro_13 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_14 ro_13 ro_14 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_15 ro_14 ro_15 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_16 ro_15 ro_16 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_17 ro_16 ro_17 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_18 ro_17 ro_18 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_19 ro_18 ro_19 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_20 ro_19 ro_20 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_21 ro_20 ro_21 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_22 ro_21 ro_22 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_23 ro_22 ro_23 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_24 ro_23 ro_24 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_25 ro_24 ro_25 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_26 ro_25 ro_26 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_27 ro_26 ro_27 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_28 ro_27 ro_28 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_29 ro_28 ro_29 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_30 ro_29 ro_30 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_31 ro_30 ro_31 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_32 ro_31 ro_32 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_33 ro_32 ro_33 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_34 ro_33 ro_34 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_35 ro_34 ro_35 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_36 ro_35 ro_36 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_37 ro_36 ro_37 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_38 ro_37 ro_38 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_39 ro_38 ro_39 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRo_40 ro_39 t4 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ half a unit, two in parallel: code 16 near 0.9 V at tt
XRo_41 ro_39 t4 vss sky130_fd_pr__res_high_po w=0.35 l=21

* bit 4, 16/9: one unit, then one unit across three in series and two in parallel
XRt4_1 t4 s4a vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_2 s4a t3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_3 s4a s4b vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_4 s4b s4c vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_5 s4c s4d vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_6 s4d t3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt4_7 s4d t3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XSt4 t4 trimb4 t3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 45 ohm at 1.62 V against a 2.4 kohm step

* bit 3, 8/9: one unit across eight in series
XRt3_1 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_2 t3 s3_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_3 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_4 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_5 s3_3 s3_4 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_6 s3_4 s3_5 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_7 s3_5 s3_6 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_8 s3_6 s3_7 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt3_9 s3_7 t2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XSt3 t3 trimb3 t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bit 2, 4/9: two units in parallel across four in series
XRt2_1 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt2_2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt2_3 t2 s2_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt2_4 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt2_5 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt2_6 s2_3 t1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XSt2 t2 trimb2 t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bit 1, 2/9: four units in parallel across two in series
XRt1_1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt1_2 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt1_3 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt1_4 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt1_5 t1 s1_1 vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt1_6 s1_1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=21
XSt1 t1 trimb1 t0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bit 0, 1/9: nine units in parallel
XRt0_1 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_2 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_3 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_4 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_5 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_6 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_7 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_8 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XRt0_9 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=21
XSt0 t0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim bits inverted: a segment is in while its bit is high; l 0.5 for leakage while off, hot
XIt4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIt4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIt3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIt3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIt2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIt2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIt1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIt1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIt0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIt0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* core amplifier: b to the diode side, so that a rise of b lifts pg and cuts the current
* Its inputs sit at a Vbe, 0.43 to 0.79 V over the corners: an lvt nmos pair leaves the tail 0.1 V and more.
XA1 ld b ta vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 128 um2 a device for offset, weak inversion
XA2 pa a ta vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XA3 ld ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XM1 at half its current: pa balances at pg's own level
XA4 pa ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAt ta nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA, copy of XAd
XAd nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 4 keeps its Vgs under the tail's headroom

* gate line
XRs pa pg vss sky130_fd_pr__res_high_po w=0.35 l=10 $ carries the stability bench's series injection
XCp pg vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF beside the mirror's gates: the dominant pole

* start-up: pull pg low until Q1's emitter a passes an lvt threshold
* Below some 0.4 V on a the diodes carry nothing and both inputs sit at I R1, so the loop has no
* direction of its own there (a state at 12 % of the current held at ff); the start-up carries it past.
* Above, XR1b's half unit less puts b under a and the loop climbs to its operating point.
XMs1a k1 refonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four in series: 0.3 uA at tt
XMs1b k2 refonb k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1c k3 refonb k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1d kick refonb k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2 kick a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: on with a at Vbe, 0.43 V at ff, 125 C
XMs3 pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* off while refon is low: gate lines to the rails, start-up held, vref left to the bench
* l 2 on the switches that touch pg and o1: at l 0.15 their leakage, 1.3 nA at 125 C, read as 0.15 mV of offset
XIrn refonb refon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIrp refonb refon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOff1 pg refon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOff2 o1 refon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOff3 nb refonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOff4 kick refonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* buffer: two stages, Miller compensated; vref, through XRf, to the diode side
* spd is not used. The vcm divider draws its 5.4 uA at both speeds, and a bias that moved with spd
* would move the buffer's systematic offset, and Vref with it, between the speeds.
XRf vref fb vss sky130_fd_pr__res_high_po w=0.35 l=20 $ carries the stability bench's series injection; no current at DC
XB1 bd fb tb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2: its flicker reaches vref at unity gain
XB2 o1 vbg tb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB3 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.875 l=2 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33 $ at 0.25 uA, the density of XMo
XB4 o1 bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.875 l=2 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
XBt tb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA: gm sets the crossover against Cc
XMo vref o1 so vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=2 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ 5.9 uA: divider and sink; weak inversion for gm, the second pole on 50 pF
XMos so refonb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ regular Vt, l 1: opens XMo's source while refon is low (XMo alone leaked 69 nA into vref at ff, 125 C); 1 kohm on
XMk vref nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA, keeps XMo on without the divider

* Miller capacitor, 15 pF: crossover near 60 kHz, under the output pole of XMo's gm on 50 pF
XCc1 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc2 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc3 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc4 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc5 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc6 o1 vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* decoupling, 49 pF
XCd1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd3 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd4 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd5 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd6 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd7 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd8 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd9 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd10 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd11 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd12 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd13 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd14 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd15 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd16 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd17 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd18 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd19 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd20 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends reference
