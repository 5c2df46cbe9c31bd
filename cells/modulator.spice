* second-order switched-capacitor delta-sigma modulator
.subckt modulator vdd vss inp inn vref vcm ib1 ib2 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs

* integrators: the plus side (sp1, sp2) feeds the OTA's minus input and is fed back from outp
Xint1 vdd vss sn1 sp1 o1p o1n vcm ib1 spd ph1 ph1b ph2 ph2b rstb ota
Xint2 vdd vss sn2 sp2 o2p o2n vcm ib2 spd ph1 ph1b ph2 ph2b rstb ota

* comparator and bs flop: decide at lat's rise, take q at its fall
Xcmp vdd vss o2p o2n lat q qb comparator
Xff lat q rstb vss vss vdd vdd bs sky130_fd_sc_hd__dfrtn_1

* DAC controls: rp, rn on in ph1 and in ph2 when bs is 0 (rp) or 1 (rn); dp, dn in ph2 when bs is 1 (dp) or 0 (dn)
Xbsb bs vss vss vdd vdd bsb sky130_fd_sc_hd__inv_1
Xrp0 ph2 bsb ph1 vss vss vdd vdd rpb sky130_fd_sc_hd__a21oi_1
Xrp1 rpb vss vss vdd vdd rp sky130_fd_sc_hd__inv_2
Xrn0 ph2 bs ph1 vss vss vdd vdd rnb sky130_fd_sc_hd__a21oi_1
Xrn1 rnb vss vss vdd vdd rn sky130_fd_sc_hd__inv_2
Xdp0 ph2 bs vss vss vdd vdd dpb sky130_fd_sc_hd__nand2_1
Xdp1 dpb vss vss vdd vdd dp sky130_fd_sc_hd__inv_2
Xdn0 ph2 bsb vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1
Xdn1 dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* reset: short the integrating caps while rstb is low
Xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* Every switch that passes 0.5 to 1.1 V is an lvt transmission gate (pfet l=0.35, the kit's shortest lvt
* pfet): regular-Vt gates sit near threshold there at ss, 1.62 V, -40 C. Switches to vss stay regular nfets.

* ---- int1 ----
* Cs1, one 0.5 pF unit a side: samples the preamp in ph1, input plates shorted in ph2
XCs1p t1p a1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1n t1n a1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XS1pn a1p ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1pp a1p ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1nn a1n ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1np a1n ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1sn a1p ph2 a1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1sp a1p ph2b a1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cr1 = Cs1: on vss (plus side) and vref (minus side) in ph1, plates shorted in ph2 when bs is 1
XCr1p t1p r1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCr1n t1n r1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XR1pn r1p rp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1nn r1n rp vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1np r1n rpb vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1sn r1p dp r1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1sp r1p dpb r1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA-side plates: vcm in ph1, virtual ground in ph2, both opened on the advanced copy
XT1pn t1p ph1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1pp t1p ph1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1nn t1n ph1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1np t1n ph1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV1pn t1p ph2a sp1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV1pp t1p ph2ab sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV1nn t1n ph2a sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV1np t1n ph2ab sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ci1, four units a side: Cs1 / Ci1 = 1/4
XCi1p1 sp1 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p2 sp1 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p3 sp1 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p4 sp1 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n1 sn1 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n2 sn1 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n3 sn1 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n4 sn1 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XZ1pn sp1 rst o1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1pp sp1 rstb o1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZ1nn sn1 rst o1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1np sn1 rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- int2 ----
* Cs2, one unit a side: samples int1's held output in ph1, input plates shorted in ph2
XCs2p t2p a2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2n t2n a2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XS2pn a2p ph1 o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2pp a2p ph1b o1p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2nn a2n ph1 o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2np a2n ph1b o1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2sn a2p ph2 a2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2sp a2p ph2b a2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cr2, 62.5 fF pairs: in ph1 u on vref and w on vss; in ph2 both to vref on the plus side when bs is 1,
* both to vss otherwise, and the minus side the other way round
XCu2p t2p u2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCw2p t2p w2p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCu2n t2n u2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCw2n t2n w2n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* plus side: u on vref (rn), on vss (dn); w on vss (rp), on vref (dp)
XU2pr u2p rn vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2pq u2p rnb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2pg u2p dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2pg w2p rp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2pr w2p dp vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2pq w2p dpb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minus side: u on vref (rp), on vss (dp); w on vss (rn), on vref (dn)
XU2nr u2n rp vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2nq u2n rpb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2ng u2n dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2ng w2n rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2nr w2n dn vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2nq w2n dnb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA-side plates
XT2pn t2p ph1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2pp t2p ph1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2nn t2n ph1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2np t2n ph1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV2pn t2p ph2a sp2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2pp t2p ph2ab sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV2nn t2n ph2a sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2np t2n ph2ab sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ci2, two units a side: Cs2 / Ci2 = 1/2, Cr2 / Ci2 = 1/8
XCi2p1 sp2 o2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi2p2 sp2 o2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi2n1 sn2 o2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi2n2 sn2 o2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XZ2pn sp2 rst o2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ2pp sp2 rstb o2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZ2nn sn2 rst o2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ2np sn2 rstb o2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cwa1p a1p vss 20f
Cwa1n a1n vss 20f
Cwt1p t1p vss 10f
Cwt1n t1n vss 10f
Cwo1p o1p vss 20f
Cwo1n o1n vss 20f
Cwo2p o2p vss 20f
Cwo2n o2n vss 20f

.ends modulator
