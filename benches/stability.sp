sonde-delta stability: each OTA's loop gain in its held phases, and a common-mode kick
.include $ROOT/cells/sensor_loop.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/modulator.spice

* clock period, cycles to steady state before the clock stops, kicks after it
.param period = {1u + 3u * (1 - speed)}
.param cycles = 32
.param stop = {cycles * period}
.param kick = 10u
.csparam period = {period}
.csparam supply = {vdd}
.csparam thold1 = {stop - 10n}
.csparam thold2 = {stop - period / 2 - 10n}
.csparam tkick = {stop + period / 2}
.csparam tstop = {stop + 4.5 * period}
.csparam maxstep = {period / 25}

* supply, reference and pins through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 50
vclock clock 0 dc 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period} {cycles})
rclock clock clk 50
vspeed speedsrc 0 {speed * vdd}
rspeed speedsrc spd 1k
vreset resetsrc 0 {vdd}
rreset resetsrc rst_n 1k
vrestart restartsrc 0 dc {vdd} pwl(0 0 {4 * period} 0 {4 * period + 1n} {vdd})
rrestart restartsrc rstb 1k

* clocks and bias
* Restart and speed come from the bench, not from clkgen's flops, so that no flop state enters a held
* operating point. The clock pin alone holds a phase: clkgen's phase logic is combinational.
xclkgen vdd vss clk rst_n spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb_sync spd_sync clkgen
xbias vdd vss spd vref rstb ibc ib0 ib1 ib2 ib3 vcm bias

* sensor block, broken at the loop OTA's outputs
xcore vdd vss ibc g1c g2c s1 s2 e1 e2 e1 e2 gref sensor_core
xloop vdd vss s1 s2 g1 g2 gref ib3 spd ph1 ph1b ph2 ph2b sensor_loop
vbreak1 g1c g1 dc 0 ac 0
vbreak2 g2c g2 dc 0 ac 0

* preamplifier and modulator, each OTA loaded by its next stage, with sonde's wire loads
xpreamp vdd vss e2 e1 pre_p pre_n vcm ib0 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab rstb preamp
xmodulator vdd vss pre_p pre_n vref vcm ib1 ib2 spd ph1 ph1b ph2 ph2b ph1a ph1ab ph2a ph2ab lat rstb bs modulator
cbs bs 0 5f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_pre_p pre_p vss 20f
cw_pre_n pre_n vss 20f
cw_vcm vcm vss 50f
cw_vref vref vss 50f

* shunt injection at each OTA's outputs: a common-mode kick in the transient, differential in the AC runs
isense1 0 g1 dc 0 ac 0 pwl(0 0 {stop + 0.5 * period} 0 {stop + 0.5 * period + 1n} {kick} {stop + 0.5 * period + 6n} {kick} {stop + 0.5 * period + 7n} 0)
isense2 0 g2 dc 0 ac 0 pwl(0 0 {stop + 0.5 * period} 0 {stop + 0.5 * period + 1n} {kick} {stop + 0.5 * period + 6n} {kick} {stop + 0.5 * period + 7n} 0)
ipre1 0 pre_n dc 0 ac 0 pwl(0 0 {stop + 1.5 * period} 0 {stop + 1.5 * period + 1n} {kick} {stop + 1.5 * period + 6n} {kick} {stop + 1.5 * period + 7n} 0)
ipre2 0 pre_p dc 0 ac 0 pwl(0 0 {stop + 1.5 * period} 0 {stop + 1.5 * period + 1n} {kick} {stop + 1.5 * period + 6n} {kick} {stop + 1.5 * period + 7n} 0)
iint11 0 xmodulator.o1p dc 0 ac 0 pwl(0 0 {stop + 2.5 * period} 0 {stop + 2.5 * period + 1n} {kick} {stop + 2.5 * period + 6n} {kick} {stop + 2.5 * period + 7n} 0)
iint12 0 xmodulator.o1n dc 0 ac 0 pwl(0 0 {stop + 2.5 * period} 0 {stop + 2.5 * period + 1n} {kick} {stop + 2.5 * period + 6n} {kick} {stop + 2.5 * period + 7n} 0)
iint21 0 xmodulator.o2p dc 0 ac 0 pwl(0 0 {stop + 3.5 * period} 0 {stop + 3.5 * period + 1n} {kick} {stop + 3.5 * period + 6n} {kick} {stop + 3.5 * period + 7n} 0)
iint22 0 xmodulator.o2n dc 0 ac 0 pwl(0 0 {stop + 3.5 * period} 0 {stop + 3.5 * period + 1n} {kick} {stop + 3.5 * period + 6n} {kick} {stop + 3.5 * period + 7n} 0)

* series injection in each switched-capacitor loop's feedback branch
* A current J across a branch of admittance Y is the Norton form of a source J / Y in series with it, so
* these loops are broken without an edit to their cells. Y is the feedback capacitors' own value, plus the
* copied switch below for the preamplifier.
inpre1 pre_n xpreamp.xp dc 0 ac 0
inpre2 pre_p xpreamp.xn dc 0 ac 0
inint11 xmodulator.o1p xmodulator.sp1 dc 0 ac 0
inint12 xmodulator.o1n xmodulator.sn1 dc 0 ac 0
inint21 xmodulator.o2p xmodulator.sp2 dc 0 ac 0
inint22 xmodulator.o2n xmodulator.sn2 dc 0 ac 0

* series and shunt injection in the bias's core-current loop, across its top unit XRbt (xt to xs)
inbias xbias.xt xbias.xs dc 0 ac 0
isbias 0 xbias.xt dc 0 ac 0

* copy of that unit, for its admittance at the run's temperature
xrbcopy rbcopya rbcopyb vss sky130_fd_pr__res_high_po w=5.73 l=134.5
vrbcopya rbcopya 0 dc 0 ac 0
vrbcopyb rbcopyb 0 dc 0 ac 1

* copy of the preamplifier's offset-storing switch (XSfpn, XSfpp), biased as the original
* Its admittance, from vsfcopya, is needed to better than 1/T: the switch model's gds alone misses its
* diffusion resistance by 4 % and turns the loop gain's sign at 10 kHz. The bench checks the copy's gds.
xsfcopyn sfcopya sfcopyg sfcopyb sfcopyvss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfcopyp sfcopya sfcopygb sfcopyb sfcopyvdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsfcopya sfcopya 0 dc 0.8 ac 0
vsfcopyb sfcopyb 0 dc 0.8 ac 1
vsfcopyg sfcopyg 0 0
vsfcopygb sfcopygb 0 {vdd}
vsfcopyvss sfcopyvss 0 0
vsfcopyvdd sfcopyvdd 0 {vdd}

* anchors of the capacitor-only nodes, numbered as the list in the control section
* Open (1 Tohm) in the transient; 1 kohm in a held operating point, because at 1 Tohm the off switches'
* leakage and gmin pulled cmc 0.18 V and the virtual grounds 0.1 V off their transient values at tt.
* The 1 MH in series keeps them out of the loop-gain runs: 1 Mohm anchors read 1 to 2 deg high at
* quarter bias.
va1 a1 0 0.8
ra1 a1 b1 1e12
la1 b1 xloop.xota.cmc 1meg
va2 a2 0 0.8
ra2 a2 b2 1e12
la2 b2 xpreamp.xota.cmc 1meg
va3 a3 0 0.8
ra3 a3 b3 1e12
la3 b3 xmodulator.xint1.cmc 1meg
va4 a4 0 0.8
ra4 a4 b4 1e12
la4 b4 xmodulator.xint2.cmc 1meg
va5 a5 0 0.8
ra5 a5 b5 1e12
la5 b5 xpreamp.xp 1meg
va6 a6 0 0.8
ra6 a6 b6 1e12
la6 b6 xpreamp.xn 1meg
va7 a7 0 0.8
ra7 a7 b7 1e12
la7 b7 xmodulator.sp1 1meg
va8 a8 0 0.8
ra8 a8 b8 1e12
la8 b8 xmodulator.sn1 1meg
va9 a9 0 0.8
ra9 a9 b9 1e12
la9 b9 xmodulator.sp2 1meg
va10 a10 0 0.8
ra10 a10 b10 1e12
la10 b10 xmodulator.sn2 1meg
va11 a11 0 0.8
ra11 a11 b11 1e12
la11 b11 xmodulator.a1p 1meg
va12 a12 0 0.8
ra12 a12 b12 1e12
la12 b12 xmodulator.a1n 1meg
va13 a13 0 0.8
ra13 a13 b13 1e12
la13 b13 xmodulator.r1p 1meg
va14 a14 0 0.8
ra14 a14 b14 1e12
la14 b14 xmodulator.r1n 1meg
va15 a15 0 0.8
ra15 a15 b15 1e12
la15 b15 xmodulator.a2p 1meg
va16 a16 0 0.8
ra16 a16 b16 1e12
la16 b16 xmodulator.a2n 1meg

.control
set num_threads=1
set anchored = ( xloop.xota.cmc xpreamp.xota.cmc xmodulator.xint1.cmc xmodulator.xint2.cmc xpreamp.xp xpreamp.xn xmodulator.sp1 xmodulator.sn1 xmodulator.sp2 xmodulator.sn2 xmodulator.a1p xmodulator.a1n xmodulator.r1p xmodulator.r1n xmodulator.a2p xmodulator.a2n )
save xbias.gc xbias.xt xbias.xs i(vrbcopya) g1 g2 g1c g2c pre_p pre_n xmodulator.o1p xmodulator.o1n xmodulator.o2p xmodulator.o2n i(vbreak1) i(vbreak2) i(vsfcopya) ph2a ph2ab vdd vss $anchored

* capacitor-only nodes in each held phase: cmc, and in ph1 the preamplifier's inputs and the virtual
* grounds; in ph2 the virtual grounds, the shorted sampling plates and int1's reference plates
compose held1 values 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0
compose held2 values 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1

* run the clocked chain to steady state, then hold ph2 and kick each OTA's output common mode
tran 2n $&tstop 0 $&maxstep
rusage accept
rusage trantime
set tranplot = $curplot
let cm1 = (v(g1) + v(g2)) / 2
let cm2 = (v(pre_p) + v(pre_n)) / 2
let cm3 = (v(xmodulator.o1p) + v(xmodulator.o1n)) / 2
let cm4 = (v(xmodulator.o2p) + v(xmodulator.o2n)) / 2
let dm1 = v(g1) - v(g2)
let dm2 = v(pre_n) - v(pre_p)
let dm3 = v(xmodulator.o1p) - v(xmodulator.o1n)
let dm4 = v(xmodulator.o2p) - v(xmodulator.o2n)

* results, by loop (sensor, preamplifier, int1, int2, bias) and held phase (ph1, then ph2)
setplot const
let pm = vector(10)
let ugf = vector(10)
let crossings = vector(10)
let cmerr = vector(10)
let dmerr = vector(10)
let settle = vector(4)
let copyerr = 0
let loop = 0
setplot $tranplot

* time each kick to settle within 1 % of its peak
* The reference is the line through the window's settled tail, 0.6 and 0.95 of a period after the kick,
* because leakage makes a held output drift: 0.07 mV/us at fast, enough to pass 1 % of a quarter-bias kick.
let index = vector(length(time))
let kicked = 0
foreach cm cm1 cm2 cm3 cm4
  let start = tkick + kicked * period
  let window = (time ge start) * (time le start + 0.95 * period)
  let early = floor(length(time) * mean(time le start + 0.6 * period) + 0.5)
  let late = vecmax(index * window)
  let line = {$cm}[early] + (time - time[early]) * ({$cm}[late] - {$cm}[early]) / (time[late] - time[early])
  let excursion = abs({$cm} - line) * window
  let over = excursion gt 0.01 * vecmax(excursion)
  let const.settle[kicked] = 1e9 * (time[vecmax(index * over) + 1] - start)
  let kicked = kicked + 1
end

foreach phase 1 2
  * hold the phase by the clock pin: high for ph1, low for ph2
  setplot $tranplot
  if $phase = 1
    alter vclock dc = supply
    let thold = thold1
    let held = held1
  else
    alter vclock dc = 0
    let thold = thold2
    let held = held2
  end

  * anchor this phase's capacitor-only nodes to their values at its end
  let after = floor(length(time) * mean(time le thold) + 0.5)
  let before = after - 1
  let weight = (thold - time[before]) / (time[after] - time[before])
  let anchor = 0
  foreach node $anchored
    let value = v($node)[before] + weight * (v($node)[after] - v($node)[before])
    let resistance = 1e12 - held[anchor] * (1e12 - 1e3)
    let anchor = anchor + 1
    alter va$&anchor dc = value
    alter ra$&anchor = resistance
  end
  * hold the supply stiff at its transient value
  * A held operating point leaves the comparator's and the flops' latches metastable. Their crossover
  * current through rsupply moved vdd 54 uV, and int2's output common mode 8.6 mV, at tt.
  let value = v(vdd)[before] + weight * (v(vdd)[after] - v(vdd)[before])
  alter vsupply dc = value
  alter rsupply = 1e-6
  let cmheld = vector(4)
  let dmheld = vector(4)
  let ota = 0
  foreach cm cm1 cm2 cm3 cm4
    let cmheld[ota] = {$cm}[before] + weight * ({$cm}[after] - {$cm}[before])
    let ota = ota + 1
  end
  let gcheld = v(xbias.gc)[before] + weight * (v(xbias.gc)[after] - v(xbias.gc)[before])
  let ota = 0
  foreach dm dm1 dm2 dm3 dm4
    let dmheld[ota] = {$dm}[before] + weight * ({$dm}[after] - {$dm}[before])
    let ota = ota + 1
  end

  * take the operating point and compare its outputs with the transient
  op
  let cmop = vector(4)
  let dmop = vector(4)
  let cmop[0] = (v(g1) + v(g2)) / 2
  let cmop[1] = (v(pre_p) + v(pre_n)) / 2
  let cmop[2] = (v(xmodulator.o1p) + v(xmodulator.o1n)) / 2
  let cmop[3] = (v(xmodulator.o2p) + v(xmodulator.o2n)) / 2
  let dmop[0] = v(g1) - v(g2)
  let dmop[1] = v(pre_n) - v(pre_p)
  let dmop[2] = v(xmodulator.o1p) - v(xmodulator.o1n)
  let dmop[3] = v(xmodulator.o2p) - v(xmodulator.o2n)
  let ota = 0
  while ota < 4
    let const.cmerr[const.loop + ota] = 1e3 * abs(cmop[ota] - {$tranplot}.cmheld[ota])
    let const.dmerr[const.loop + ota] = 1e3 * abs(dmop[ota] - {$tranplot}.dmheld[ota])
    let ota = ota + 1
  end
  let const.cmerr[const.loop + 4] = 1e3 * abs(v(xbias.gc) - {$tranplot}.gcheld)

  * bias the switch copy as the original, and check it in ph2, where the switch is on
  let bias = v(xpreamp.xp)
  alter vsfcopya dc = bias
  let bias = v(pre_n)
  alter vsfcopyb dc = bias
  let bias = v(ph2a)
  alter vsfcopyg dc = bias
  let bias = v(ph2ab)
  alter vsfcopygb dc = bias
  let bias = v(vdd)
  alter vsfcopyvdd dc = bias
  let bias = v(vss)
  alter vsfcopyvss dc = bias

  * sensor loop: Tian's series and shunt injections at its real break, differential, one AC run each
  alter @vbreak1[acmag] = 0.5
  alter @vbreak2[acmag] = -0.5
  ac dec 20 10k 1g
  set vrun = $curplot
  alter @vbreak1[acmag] = 0
  alter @vbreak2[acmag] = 0
  alter @isense1[acmag] = 0.5
  alter @isense2[acmag] = -0.5
  ac dec 20 10k 1g
  alter @isense1[acmag] = 0
  alter @isense2[acmag] = 0
  let tv = -({$vrun}.v(g1) - {$vrun}.v(g2)) / ({$vrun}.v(g1c) - {$vrun}.v(g2c))
  let ix = i(vbreak2) - i(vbreak1)
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  set tplot1 = $curplot

  * preamplifier: the same across C2 and the offset-storing switch, outn to xp and outp to xn
  alter @inpre1[acmag] = 0.5
  alter @inpre2[acmag] = -0.5
  ac dec 20 10k 1g
  set vrun = $curplot
  alter @inpre1[acmag] = 0
  alter @inpre2[acmag] = 0
  alter @ipre1[acmag] = 0.5
  alter @ipre2[acmag] = -0.5
  ac dec 20 10k 1g
  alter @ipre1[acmag] = 0
  alter @ipre2[acmag] = 0
  if $phase = 2
    let original = @m.xpreamp.xsfpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xpreamp.xsfpp.msky130_fd_pr__pfet_01v8_lvt[gds]
    let copy = @m.xsfcopyn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsfcopyp.msky130_fd_pr__pfet_01v8_lvt[gds]
    let const.copyerr = 100 * abs(copy / original - 1)
  end
  let w = 2 * pi * real(frequency)
  let y1 = i(vsfcopya) + j(w) * @c.xpreamp.xc2p.c1[capacitance]
  let y2 = i(vsfcopya) + j(w) * @c.xpreamp.xc2n.c1[capacitance]
  let vy = {$vrun}.v(pre_n) - {$vrun}.v(pre_p)
  let tv = -vy / (vy + 0.5 / y1 + 0.5 / y2)
  let ix = y1 * (v(pre_n) - v(xpreamp.xp)) - y2 * (v(pre_p) - v(xpreamp.xn))
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  set tplot2 = $curplot

  * int1: Ci1, o1p to sp1 and o1n to sn1
  alter @inint11[acmag] = 0.5
  alter @inint12[acmag] = -0.5
  ac dec 20 10k 1g
  set vrun = $curplot
  alter @inint11[acmag] = 0
  alter @inint12[acmag] = 0
  alter @iint11[acmag] = 0.5
  alter @iint12[acmag] = -0.5
  ac dec 20 10k 1g
  alter @iint11[acmag] = 0
  alter @iint12[acmag] = 0
  let w = 2 * pi * real(frequency)
  let y1 = j(w) * (@c.xmodulator.xci1p1.c1[capacitance] + @c.xmodulator.xci1p2.c1[capacitance] + @c.xmodulator.xci1p3.c1[capacitance] + @c.xmodulator.xci1p4.c1[capacitance])
  let y2 = j(w) * (@c.xmodulator.xci1n1.c1[capacitance] + @c.xmodulator.xci1n2.c1[capacitance] + @c.xmodulator.xci1n3.c1[capacitance] + @c.xmodulator.xci1n4.c1[capacitance])
  let vy = {$vrun}.v(xmodulator.o1p) - {$vrun}.v(xmodulator.o1n)
  let tv = -vy / (vy + 0.5 / y1 + 0.5 / y2)
  let ix = y1 * (v(xmodulator.o1p) - v(xmodulator.sp1)) - y2 * (v(xmodulator.o1n) - v(xmodulator.sn1))
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  set tplot3 = $curplot

  * int2: Ci2, o2p to sp2 and o2n to sn2
  alter @inint21[acmag] = 0.5
  alter @inint22[acmag] = -0.5
  ac dec 20 10k 1g
  set vrun = $curplot
  alter @inint21[acmag] = 0
  alter @inint22[acmag] = 0
  alter @iint21[acmag] = 0.5
  alter @iint22[acmag] = -0.5
  ac dec 20 10k 1g
  alter @iint21[acmag] = 0
  alter @iint22[acmag] = 0
  let w = 2 * pi * real(frequency)
  let y1 = j(w) * (@c.xmodulator.xci2p1.c1[capacitance] + @c.xmodulator.xci2p2.c1[capacitance])
  let y2 = j(w) * (@c.xmodulator.xci2n1.c1[capacitance] + @c.xmodulator.xci2n2.c1[capacitance])
  let vy = {$vrun}.v(xmodulator.o2p) - {$vrun}.v(xmodulator.o2n)
  let tv = -vy / (vy + 0.5 / y1 + 0.5 / y2)
  let ix = y1 * (v(xmodulator.o2p) - v(xmodulator.sp2)) - y2 * (v(xmodulator.o2n) - v(xmodulator.sn2))
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  set tplot4 = $curplot

  * bias: the core current's loop across XRbt, xt to xs
  alter @inbias[acmag] = 1
  ac dec 20 10k 1g
  set vrun = $curplot
  alter @inbias[acmag] = 0
  alter @isbias[acmag] = 1
  ac dec 20 10k 1g
  alter @isbias[acmag] = 0
  let y = i(vrbcopya)
  let vy = {$vrun}.v(xbias.xt)
  let tv = -vy / (vy + 1 / y)
  let ix = y * (v(xbias.xt) - v(xbias.xs))
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  set tplot5 = $curplot

  * keep the worst phase margin over each loop gain's falling unity crossings
  foreach tplot $tplot1 $tplot2 $tplot3 $tplot4 $tplot5
    setplot $tplot
    let gain = db(t)
    let angle = 180 / pi * cph(t)
    let f = real(frequency)
    let last = length(gain) - 1
    let upper = gain[0, last - 1]
    let lower = gain[1, last]
    let cross = (upper gt 0) * (lower le 0)
    let frac = upper / (upper - lower + 1 - cross)
    let margin = 180 + angle[0, last - 1] + frac * (angle[1, last] - angle[0, last - 1])
    let unity = exp(ln(f[0, last - 1]) + frac * (ln(f[1, last]) - ln(f[0, last - 1])))
    let const.pm[const.loop] = vecmin(margin + 1e6 * (1 - cross))
    let const.ugf[const.loop] = 1e-6 * vecmax(unity * cross)
    let const.crossings[const.loop] = vecmax(cross)
    let const.loop = const.loop + 1
  end
end

* print each figure that has its crossings, worst of the two phases
setplot const
if crossings[0] * crossings[5] gt 0
  let worst = pm[0] * (pm[0] le pm[5]) + pm[5] * (pm[0] gt pm[5])
  echo pm_loop_deg = $&worst
else
  echo the sensor loop gain has no unity crossing: pm_loop_deg not measured
end
if (crossings[1] * crossings[6] gt 0) * (copyerr lt 1)
  let worst = pm[1] * (pm[1] le pm[6]) + pm[6] * (pm[1] gt pm[6])
  echo pm_preamp_deg = $&worst
else
  echo no unity crossing, or the switch copy differs from the original by $&copyerr %: pm_preamp_deg not measured
end
if crossings[2] * crossings[7] gt 0
  let worst = pm[2] * (pm[2] le pm[7]) + pm[7] * (pm[2] gt pm[7])
  echo pm_int1_deg = $&worst
else
  echo the int1 loop gain has no unity crossing: pm_int1_deg not measured
end
if crossings[3] * crossings[8] gt 0
  let worst = pm[3] * (pm[3] le pm[8]) + pm[8] * (pm[3] gt pm[8])
  echo pm_int2_deg = $&worst
else
  echo the int2 loop gain has no unity crossing: pm_int2_deg not measured
end
if crossings[4] * crossings[9] gt 0
  let worst = pm[4] * (pm[4] le pm[9]) + pm[9] * (pm[4] gt pm[9])
  echo pm_bias_deg = $&worst
else
  echo the bias loop gain has no unity crossing: pm_bias_deg not measured
end

* phase margins and unity-gain frequencies by phase
let measured = 0
foreach stem loop_ph1 preamp_amplify int1_hold int2_hold bias_ph1 loop_ph2 preamp_store int1_integrate int2_integrate bias_ph2
  if crossings[measured] gt 0
    let figure = pm[measured]
    echo pm_{$stem}_deg = $&figure
    let figure = ugf[measured]
    echo ugf_{$stem}_mhz = $&figure
  end
  let measured = measured + 1
end

* operating points against the transient, worse phase
let figure = cmerr[0] * (cmerr[0] ge cmerr[5]) + cmerr[5] * (cmerr[0] lt cmerr[5])
echo cm_mismatch_loop_mv = $&figure
let figure = cmerr[1] * (cmerr[1] ge cmerr[6]) + cmerr[6] * (cmerr[1] lt cmerr[6])
echo cm_mismatch_preamp_mv = $&figure
let figure = cmerr[2] * (cmerr[2] ge cmerr[7]) + cmerr[7] * (cmerr[2] lt cmerr[7])
echo cm_mismatch_int1_mv = $&figure
let figure = cmerr[3] * (cmerr[3] ge cmerr[8]) + cmerr[8] * (cmerr[3] lt cmerr[8])
echo cm_mismatch_int2_mv = $&figure
let figure = cmerr[4] * (cmerr[4] ge cmerr[9]) + cmerr[9] * (cmerr[4] lt cmerr[9])
echo op_mismatch_bias_mv = $&figure
let figure = dmerr[0] * (dmerr[0] ge dmerr[5]) + dmerr[5] * (dmerr[0] lt dmerr[5])
echo dm_mismatch_loop_mv = $&figure
let figure = dmerr[1] * (dmerr[1] ge dmerr[6]) + dmerr[6] * (dmerr[1] lt dmerr[6])
echo dm_mismatch_preamp_mv = $&figure
let figure = dmerr[2] * (dmerr[2] ge dmerr[7]) + dmerr[7] * (dmerr[2] lt dmerr[7])
echo dm_mismatch_int1_mv = $&figure
let figure = dmerr[3] * (dmerr[3] ge dmerr[8]) + dmerr[8] * (dmerr[3] lt dmerr[8])
echo dm_mismatch_int2_mv = $&figure

* common-mode kicks in the held ph2
let figure = settle[0]
echo cmfb_settle_loop_ns = $&figure
let figure = settle[1]
echo cmfb_settle_preamp_ns = $&figure
let figure = settle[2]
echo cmfb_settle_int1_ns = $&figure
let figure = settle[3]
echo cmfb_settle_int2_ns = $&figure
let figure = vecmax(settle)
echo cmfb_settle_ns = $&figure
.endc
.end
