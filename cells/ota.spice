* folded-cascode OTA
.subckt ota vdd vss inp inn outp outn vcmref ib ph1 ph1b ph2 ph2b rstb

* bias from ib
* 1 ib reference diode, regular pfet for its Early voltage and matching
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ib/2 to the nmos diode
XMpb vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* nmos unit, 12 um per ib at l=2, vdsat near 0.1 V
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias: replicas of the cascodes at the same l, nmos at 12 and pmos at 16 times their current density
* A replica at the cascodes' own density over a fixed res_high_po drop cannot serve every use: ib spans
* 0.6 to 17 uA over the four instances, both speeds and the corners, and a drop sized for the sinks at
* 1 uA starves the output range at 17 uA. A density ratio tracks vdsat in weak and strong inversion.
XMpc vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.94 l=1.5 nf=1 ad=0.27 as=0.27 pd=2.46 ps=2.46
XMnc vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair and tail
* 3.5 ib tail, pair in weak inversion; l=2.5 for gain, area for offset
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* folded cascode
* 3.75 ib top sources, l=3 regular pfet: the fold node's output resistance sets the gain
XMp1 fn ib vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=3 nf=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMp2 fp ib vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=3 nf=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
* 2 ib per output branch; l=1.5 trades cascode gain against the fold-node pole
* Widths keep vdsat low at 17 uA of ib (ff, 125 C), where Rout holds 30 % of its peak from 0.49 to 1.25 V
XMc1 outn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMc2 outp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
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
