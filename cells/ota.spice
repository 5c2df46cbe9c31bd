* folded-cascode OTA
.subckt ota vdd vss inp inn outp outn vcmref ib ph1 ph1b ph2 ph2b rstb

* bias from ib
* 1 ib reference diode, regular pfet for its Early voltage and matching
* 20 squares per ib at l=4: the top sources' vdsat leaves the cascodes room under 1.62 V when hot
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ib/2 to the nmos diode
XMpb vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nmos unit, 12 um per ib at l=2, vdsat near 0.1 V
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias: replicas of the cascodes at the same l, nmos at 12 and pmos at 17 times their current density
* A replica at the cascodes' own density over a fixed res_high_po drop cannot serve every use: ib spans
* 0.6 to 17 uA over the four instances, both speeds and the corners, and a drop sized for the sinks at
* 1 uA starves the output range at 17 uA. A density ratio tracks vdsat in weak and strong inversion.
XMpc vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMnc vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair and tail
* 3.5 ib tail, pair in weak inversion; l=2.5 for gain, area for offset
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* folded cascode
* 3.75 ib top sources, l=4 regular pfet: the fold node's output resistance sets the gain
XMp1 fn ib vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=4 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XMp2 fp ib vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=4 nf=1 ad=87 as=87 pd=600.58 ps=600.58
* 2 ib per output branch; l=1.5 trades cascode gain against the fold-node pole
* 240 um keeps the cascodes near moderate inversion at 15 uA of ib, so the 17x replica gives the top
* sources 0.29 V, not 0.46 V, at 1.62 V and 125 C, and Rout holds 30 % of its peak up to 1.14 V there
XMc1 outn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMc2 outp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMn1 outn vcn sn vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMn2 outp vcn sp vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* CMFB-driven sinks, nominally 2 ib at vbn
XMs1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMs2 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output compensation
* 0.5 pF per side keeps the lightest loop (int2 holding) below the fold-node pole
XCo1 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCo2 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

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
