* StrongARM comparator
.subckt comparator vdd vss inp inn clk q qb

* tail
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak tail: the decision may take a few ns of the 480 ns it has

* input pair: lvt for overdrive at 0.8 V common mode, ss, -40 C; about 10 fF a gate
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair, NMOS
XM3 outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, PMOS
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while clk is low: outputs and internal nodes to vdd
XR1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slow the regeneration to a few ns
* A decision that takes tens of ps falls inside one simulator step at the chain's tolerances and can land
* on either side. These plates spread each node's swing over several steps.
XCx1 xn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCx2 xp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCo1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCo2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* buffer the latch outputs: two stages keep the SR latch's state off outn and outp (hysteresis)
Xbn outn vss vss vdd vdd sn sky130_fd_sc_hd__buf_1
Xbp outp vss vss vdd vdd sp sky130_fd_sc_hd__buf_1

* NAND SR latch: holds the decision while the StrongARM resets; outn low sets q
Xs sn qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xr sp q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

.ends comparator
