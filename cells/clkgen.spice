* clock generator: phases, synchronisers, restart
.subckt clkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd

* buffer the clock pin
Xcin clk vss vss vdd vdd clki sky130_fd_sc_hd__clkbuf_2
Xcinv clki vss vss vdd vdd clkib sky130_fd_sc_hd__clkinv_1

* cross-coupled NOR on the late phases, so each phase starts after the other has fully ended
Xn1 clkib ph2 vss vss vdd vdd x1 sky130_fd_sc_hd__nor2_1
Xn2 clki ph1 vss vss vdd vdd x2 sky130_fd_sc_hd__nor2_1

* delay the start of each phase by an RC on kit passives: non-overlap
* (the kit's delay cells are under a nanosecond, and their hvt bins fail at ss, -40 C)
Xd1i x1 vss vss vdd vdd x1b sky130_fd_sc_hd__clkinv_1
XRd1 x1b x1r vss sky130_fd_pr__res_high_po w=0.35 l=80
XCd1 x1r vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 kohm, 75 fF: > 2 ns at ff, res and cap low
Xd1o x1r vss vss vdd vdd y1 sky130_fd_sc_hd__clkinv_1
Xd2i x2 vss vss vdd vdd x2b sky130_fd_sc_hd__clkinv_1
XRd2 x2b x2r vss sky130_fd_pr__res_high_po w=0.35 l=80
XCd2 x2r vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xd2o x2r vss vss vdd vdd y2 sky130_fd_sc_hd__clkinv_1

* delay the end of each late phase: advance of the early copy
Xe1i y1 vss vss vdd vdd y1b sky130_fd_sc_hd__clkinv_1
XRe1 y1b y1r vss sky130_fd_pr__res_high_po w=0.35 l=80
XCe1 y1r vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as the start delay
Xe1o y1r vss vss vdd vdd z1 sky130_fd_sc_hd__clkinv_1
Xe2i y2 vss vss vdd vdd y2b sky130_fd_sc_hd__clkinv_1
XRe2 y2b y2r vss sky130_fd_pr__res_high_po w=0.35 l=80
XCe2 y2r vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xe2o y2r vss vss vdd vdd z2 sky130_fd_sc_hd__clkinv_1

* early copies rise and fall with y; late copies rise with y and fall with z
Xa1 y1 y1 vss vss vdd vdd pa1 sky130_fd_sc_hd__or2_1 $ tied OR: same rise delay as the late copy
Xa2 y2 y2 vss vss vdd vdd pa2 sky130_fd_sc_hd__or2_1
Xl1 y1 z1 vss vss vdd vdd pl1 sky130_fd_sc_hd__or2_1
Xl2 y2 z2 vss vss vdd vdd pl2 sky130_fd_sc_hd__or2_1

* drive the switch gates
Xb1 pl1 vss vss vdd vdd ph1 sky130_fd_sc_hd__clkbuf_4 $ a few hundred fF of switch gates
Xi1 pl1 vss vss vdd vdd ph1b sky130_fd_sc_hd__clkinv_4
Xb2 pl2 vss vss vdd vdd ph2 sky130_fd_sc_hd__clkbuf_4
Xi2 pl2 vss vss vdd vdd ph2b sky130_fd_sc_hd__clkinv_4
Xb1a pa1 vss vss vdd vdd ph1a sky130_fd_sc_hd__clkbuf_4
Xi1a pa1 vss vss vdd vdd ph1ab sky130_fd_sc_hd__clkinv_4
Xb2a pa2 vss vss vdd vdd ph2a sky130_fd_sc_hd__clkbuf_4
Xi2a pa2 vss vss vdd vdd ph2ab sky130_fd_sc_hd__clkinv_4

* comparator clock: the early copy of ph1
Xbl pa1 vss vss vdd vdd lat sky130_fd_sc_hd__clkbuf_4

* synchronise rst_n and speed, two flops each
Xr1 clki rst_n vss vss vdd vdd rs1 sky130_fd_sc_hd__dfxtp_1
Xr2 clki rs1 vss vss vdd vdd rs2 sky130_fd_sc_hd__dfxtp_1
Xs1 clki speed vss vss vdd vdd sp1 sky130_fd_sc_hd__dfxtp_1
Xs2 clki sp1 vss vss vdd vdd sp2 sky130_fd_sc_hd__dfxtp_1

* detect a change of the synchronised speed
Xs3 clki sp2 vss vss vdd vdd sp3 sky130_fd_sc_hd__dfxtp_1
Xchg sp2 sp3 vss vss vdd vdd chg sky130_fd_sc_hd__xor2_1

* restart counter: cleared by a reset or a change, counts to 4 and holds; rstb is its top bit
Xgo chg rs2 vss vss vdd vdd go sky130_fd_sc_hd__and2b_1
Xt0 q0 q2 vss vss vdd vdd t0 sky130_fd_sc_hd__xnor2_1
Xu0 go t0 vss vss vdd vdd n0 sky130_fd_sc_hd__and2_1
Xc1 q2 q0 vss vss vdd vdd c1 sky130_fd_sc_hd__and2b_1
Xt1 q1 c1 vss vss vdd vdd t1 sky130_fd_sc_hd__xor2_1
Xu1 go t1 vss vss vdd vdd n1 sky130_fd_sc_hd__and2_1
Xt2 q1 q0 q2 vss vss vdd vdd t2 sky130_fd_sc_hd__a21o_1
Xu2 go t2 vss vss vdd vdd n2 sky130_fd_sc_hd__and2_1
Xq0 clki n0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
Xq1 clki n1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xq2 clki n2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

* drive rstb and spd
Xbr q2 vss vss vdd vdd rstb sky130_fd_sc_hd__buf_4
Xbs sp2 vss vss vdd vdd spd sky130_fd_sc_hd__buf_2

* wire loads
Cw1 ph1 vss 20f
Cw2 ph1b vss 20f
Cw3 ph2 vss 20f
Cw4 ph2b vss 20f
Cw5 ph1a vss 20f
Cw6 ph1ab vss 20f
Cw7 ph2a vss 20f
Cw8 ph2ab vss 20f
Cw9 lat vss 20f
Cw10 rstb vss 20f
Cw11 spd vss 10f

.ends clkgen
