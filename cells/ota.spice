* folded-cascode OTA
.subckt ota vdd vss inp inn outp outn vcmref ib ph1 ph1b ph2 ph2b rstb

* bias from ib
* 1 ib reference diode, regular pfet for its Early voltage and matching
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ib/2 to the nmos diode
XMpb vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* nmos unit, 6 um per ib at l=2, vdsat near 0.14 V
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ib/2 into the long nmos diode: vcn leaves the sinks about 0.25 V
XMpc vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long pmos diode at ib/2: vcp leaves the top sources about 0.4 V
XMcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnc vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair and tail
* 3.5 ib tail, pair in weak inversion; l=2.5 for gain, area for offset
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=2 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58

* folded cascode
* 3.75 ib top sources, l=3 regular pfet: the fold node's output resistance sets the gain
XMp1 fn ib vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=3 nf=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMp2 fp ib vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=3 nf=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
* 2 ib per output branch; l=1.5 trades cascode gain against the fold-node pole
XMc1 outn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMc2 outp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMn1 outn vcn sn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn2 outp vcn sp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* CMFB-driven sinks, nominally 2 ib at vbn
XMs1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMs2 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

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
XSn1 lp ph1 vcmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp1 lp ph1b vcmref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn2 ln ph1 vcmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp2 ln ph1b vcmref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn5 x ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ph2: Cs across the outputs and cmc
XSn3 lp ph2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp3 lp ph2b outp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn4 ln ph2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp4 ln ph2b outn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSn6 x ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge cmc to vbn while rstb is low
XSr cmc rstb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
