* sonde-delta analog top
.subckt sonde vdd vss clk vref speed rst_n bs e1 e2 spd rstb

* clocks, restart and bias
xclkgen vdd vss clk rst_n speed ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb spd clkgen
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias

* sensor, preamplifier and modulator
xsensor vdd vss ibc ib3 spd ph1 ph1b ph2 ph2b e1 e2 sensor
xpreamp vdd vss e2 e1 pre_p pre_n vcm ib0 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb preamp
xmodulator vdd vss pre_p pre_n vref vcm ib1 ib2 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs modulator

* estimated wire loads of the long nets
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_pre_p pre_p vss 20f
cw_pre_n pre_n vss 20f
cw_vcm vcm vss 50f
cw_vref vref vss 50f
.ends sonde
