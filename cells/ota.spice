* folded-cascode OTA
.subckt ota vdd vss inp inn outp outn vcmref ib spd ph1 ph1b ph2 ph2b rstb

* bias from ib
* 1 ib reference diode, regular pfet for its Early voltage and matching
* 20 squares per ib at l=4: the top sources' vdsat leaves the cascodes room under 1.62 V when hot
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ib/2 to the nmos diode
XMpb vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nmos unit, 36 um per ib at l=2, as the sinks
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascode bias: replicas of the cascodes at the same l, nmos at 12 and pmos at 17 times their current density
* A replica at the cascodes' own density over a fixed res_high_po drop cannot serve every use: ib spans
* 0.6 to 17 uA over the four instances, both speeds and the corners, and a drop sized for the sinks at
* 1 uA starves the output range at 17 uA. A density ratio tracks vdsat in weak and strong inversion.
XMpc vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pmos replica: at a quarter bias spd opens XSs, and three more units in series make it four times as
* long. n VT ln 17 left the top sources 0.11 to 0.14 V there, where their ro is a sixth of its value at
* 0.2 V, and the upper swing at 1.62 V, 125 C binds at full bias only. The units are as wide as the
* full-bias replica, because narrow fingers shift its Vt (0.7 um ones cost 9 % of the gain at tt).
XMcb vcp vcp m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1.75 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74
XMcs1 m0 vcp m1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1.75 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74
XMcs2 m1 vcp m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1.75 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74
XMcs3 m2 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1.75 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74
* 10/0.15 bypass, 2 mV at 8 uA; spdb from a local inverter
XSs m0 spdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIn spdb spd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIp spdb spd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnc vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* input pair and tail
* 3.5 ib tail, pair in weak inversion; l=2.5 for gain, area for offset
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=126 l=2 nf=1 ad=36.54 as=36.54 pd=252.58 ps=252.58

* folded cascode
* 3.75 ib top sources, l=4 regular pfet: the fold node's output resistance sets the gain
XMp1 fn ib vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=4 nf=2 ad=43.5 as=87 pd=300.58 ps=601.16
XMp2 fp ib vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=4 nf=2 ad=43.5 as=87 pd=300.58 ps=601.16
* 2 ib per output branch; l=1.75 trades cascode gain against the fold-node pole (l=2.5 cost int2 21 deg)
* 280 um keeps the cascodes near moderate inversion at 15 uA of ib, so the 17x replica leaves the top
* sources about 0.3 V at 1.62 V and 125 C. Two fingers with the source inside halve its junction on
* the fold node, as do the top sources' two fingers on their drains.
XMc1 outn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=1.75 nf=2 ad=81.2 as=40.6 pd=561.16 ps=280.58
XMc2 outp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=1.75 nf=2 ad=81.2 as=40.6 pd=561.16 ps=280.58
XMn1 outn vcn sn vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMn2 outp vcn sp vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* CMFB-driven sinks; 72 um for vdsat, which sets the lower end of the range hot, and 2 um more so that
* they carry 3 % over 2 ib at vbn: that holds the output common mode under vcmref (0.8 mV over at 72 um)
XMs1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=74 l=2 nf=1 ad=21.46 as=21.46 pd=148.58 ps=148.58
XMs2 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=74 l=2 nf=1 ad=21.46 as=21.46 pd=148.58 ps=148.58

* output compensation
* 0.55 pF per side keeps the lightest loop (int2 holding) below the fold-node pole
XCo1 outp vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XCo2 outn vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

* switched-capacitor CMFB
* Cc 100 fF senses the outputs; Cs 50 fF refreshes it from vcmref and vbn each ph1
XCc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCc2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCs1 lp x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs2 ln x sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ph1: Cs across vcmref and vbn
* Minimum lvt transmission gates, 50 kohm at worst (ss, 1.62 V, -40 C): a few ns on Cs
XSn1 lp ph1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp1 lp ph1b vcmref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn2 ln ph1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp2 ln ph1b vcmref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn5 x ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp5 x ph1b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ph2: Cs across the outputs and cmc
XSn3 lp ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp3 lp ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn4 ln ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp4 ln ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn6 x ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp6 x ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge cmc to vbn while rstb is low
XSr cmc rstb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
