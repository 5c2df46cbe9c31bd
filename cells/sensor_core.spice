* sensor core: 10:1 degenerated PMOS pair over a pnp pair
.subckt sensor_core vdd vss ibc g1 g2 s1 s2 d1 d2 e1 e2 gref

* at ss, 1.62 V, -40 C the tail mirror keeps about 100 mV over its vdsat, and I2 R2 is 300 mV at every corner

* tail reference, diode at ibc
XMT0 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ W/L 12 at 4.4 uA, L 4 for mirror accuracy

* tail mirror, ten units to 44 uA
XMT1 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ unit as MT0
XMT2 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT3 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT4 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT5 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT6 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT7 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT8 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT9 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMT10 tail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* degeneration R1 = 10 Ru, tail to s1
XR1_1 tail r1_1 vss sky130_fd_pr__res_high_po w=5.73 l=134.5 $ Ru 7.6 kohm at tt: the bias holds ibc Ru at vref / 27, so I1 R1 is 300 mV at every corner
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XR1_10 r1_9 s1 vss sky130_fd_pr__res_high_po w=5.73 l=134.5

* degeneration R2 = Ru, tail to s2
XR2 tail s2 vss sky130_fd_pr__res_high_po w=5.73 l=134.5 $ width twice the last core's for the pair's matching

* pair M1 : M2 = 1 : 10 units, wells on the tail
XM1 d1 g1 s1 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 32 at 4 uA, near weak inversion: the gates sit near 0.4 V at ss, 1.62 V, -40 C
XM2_1 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit as M1
XM2_2 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_3 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_4 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_5 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_6 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_7 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_8 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_9 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_10 d2 g2 s2 tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pnp pair, 12 units each, 4 x 6 common centroid in a ring of dummies
XQ1_1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_3 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_5 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_6 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_7 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_8 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_9 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_10 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_11 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_12 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 3.3 uA a unit at tt keeps the high-injection bow small
XQ2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, 6 x 8 array less the 24 active
XQD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD23 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* replica leg for the loop's common mode: vdd, tail stand-in, R1, M1 unit
XMR0 nref ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tail unit, 4.4 uA
XMN0 nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 at 4.4 uA: vdsat near 0.1 V
XMN1 gref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks 4.4 uA, needs 0.15 V at gref

* tail stand-in: rtail sits Vsg(6 J) - Vsg(J) under vdd, J the tail units' own density
* A drop of Ru units scales with the core current; this one follows the tail's vdsat at any current.
XMRS1 rtail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ two tail units at the tail's Vsd feed the leg and MRF
XMRS2 rtail ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMRF vss vbt rtail rtail sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tail unit as a follower, takes the other 4.4 uA
XMRD vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 times MRF's density: 210 mV at tt, 170 mV at ss, -40 C
XMN2 vbt nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of MN0, 2.2 uA
XRR_1 rtail rr_1 vss sky130_fd_pr__res_high_po w=5.73 l=134.5 $ 10 Ru as R1
XRR_2 rr_1 rr_2 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_3 rr_2 rr_3 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_4 rr_3 rr_4 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_5 rr_4 rr_5 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_6 rr_5 rr_6 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_7 rr_6 rr_7 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_8 rr_7 rr_8 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_9 rr_8 rr_9 vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XRR_10 rr_9 rsrc vss sky130_fd_pr__res_high_po w=5.73 l=134.5
XMR1 gref gref rsrc rtail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit as M1

.ends sensor_core
