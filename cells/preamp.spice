* CDS preamplifier, gain 8
.subckt preamp vdd vss inp inn outp outn vcm ib spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb

* amplifier: xp at the OTA's plus input, fed back from outn
Xota vdd vss xp xn outp outn vcm ib spd ph1 ph1b ph2 ph2b rstb ota

* C1, 4 units of 0.5 pF a side: kT/C budget; bottom plate on the emitter side
XC1p1 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1p2 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1p3 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1p4 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n1 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n2 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n3 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n4 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* C2, one unit a side: gain 2 C1 / C2 = 8
XC2p xp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2n xn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input plates: ap on e1 in ph2, on e2 in ph1; an the other way round
* lvt transmission gates, 4/0.15 and 8/0.35: 2.5 to 3.4 kohm at 0.8 to 0.9 V, ss, 1.62 V, -40 C
* Regular-Vt gates of the same size reach 250 kohm there, where both emitters sit when cold.
XSa1n ap ph2 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa1p ap ph2b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSa2n ap ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa2p ap ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSb1n an ph2 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb1p an ph2b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSb2n an ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb2p an ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* offset storing: each input to the opposite output in ph2, opened first on ph2a
* lvt 2/4 um: 6 to 8 kohm at vcm, ss, -40 C; its pole against C1 stays above 10 MHz
XSfpn xp ph2a outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSfpp xp ph2ab outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSfnn xn ph2a outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSfnp xn ph2ab outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cwa ap vss 20f
Cwb an vss 20f
Cwxp xp vss 10f
Cwxn xn vss 10f

.ends preamp
