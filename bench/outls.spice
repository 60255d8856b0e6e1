* outls: azumo_out gain at 17.22 MHz over the 16 codes, and its large-signal drive
.include ../cells/azumo_out.spice
* AC at 17.22 MHz from a 1 kohm source, out loaded with 1 pF + 0.3 pF of cmim, all 16 codes:
* gain at codes 15 and 0, the largest and least step, the phase at codes 15 and 0.
* Large signal at code 15: a sine at 17.22 MHz through the 1 kohm source, 10 to 300 mV, 2 us;
* the fundamental of out over the last 20 cycles (DFT by integration), and its peaks above and
* below the DC. The project bias (azumo_bias) runs from vdd; its vbn current is flat over VDD.
* The gain lines and en come from kit buffers, set by the sources Vth0..Vth14 that the
* control section alters for each code.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Vens ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Vth0 tc0 0 dc {vdd}
Xtb0 th0 tc0 vdd 0 sg13g2_buf_1
Vth1 tc1 0 dc {vdd}
Xtb1 th1 tc1 vdd 0 sg13g2_buf_1
Vth2 tc2 0 dc {vdd}
Xtb2 th2 tc2 vdd 0 sg13g2_buf_1
Vth3 tc3 0 dc {vdd}
Xtb3 th3 tc3 vdd 0 sg13g2_buf_1
Vth4 tc4 0 dc {vdd}
Xtb4 th4 tc4 vdd 0 sg13g2_buf_1
Vth5 tc5 0 dc {vdd}
Xtb5 th5 tc5 vdd 0 sg13g2_buf_1
Vth6 tc6 0 dc {vdd}
Xtb6 th6 tc6 vdd 0 sg13g2_buf_1
Vth7 tc7 0 dc {vdd}
Xtb7 th7 tc7 vdd 0 sg13g2_buf_1
Vth8 tc8 0 dc {vdd}
Xtb8 th8 tc8 vdd 0 sg13g2_buf_1
Vth9 tc9 0 dc {vdd}
Xtb9 th9 tc9 vdd 0 sg13g2_buf_1
Vth10 tc10 0 dc {vdd}
Xtb10 th10 tc10 vdd 0 sg13g2_buf_1
Vth11 tc11 0 dc {vdd}
Xtb11 th11 tc11 vdd 0 sg13g2_buf_1
Vth12 tc12 0 dc {vdd}
Xtb12 th12 tc12 vdd 0 sg13g2_buf_1
Vth13 tc13 0 dc {vdd}
Xtb13 th13 tc13 vdd 0 sg13g2_buf_1
Vth14 tc14 0 dc {vdd}
Xtb14 th14 tc14 vdd 0 sg13g2_buf_1
Xb vdd 0 en vref vbn vbp azumo_bias
Vin vi 0 dc 0 ac 1 sin(0 10m 17.22meg)
Rsrc vi in 1k
Xdut vdd 0 in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_out
XCL1 out 0 cap_cmim w=25.8u l=25.8u
XCL2 out 0 cap_cmim w=14.1u l=14.1u
.save v(out) v(vdd)
.control
op
let tvo = v(out)
let tvd = v(vdd)
set vdc = "$&tvo"
set vddv = "$&tvd"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = $vddv
alter vth12 dc = $vddv
alter vth13 dc = $vddv
alter vth14 dc = $vddv
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g15 = "$&tg"
let tp = 180/pi*cph(v(out))
set p15 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = $vddv
alter vth12 dc = $vddv
alter vth13 dc = $vddv
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g14 = "$&tg"
let tp = 180/pi*cph(v(out))
set p14 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = $vddv
alter vth12 dc = $vddv
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g13 = "$&tg"
let tp = 180/pi*cph(v(out))
set p13 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = $vddv
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g12 = "$&tg"
let tp = 180/pi*cph(v(out))
set p12 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g11 = "$&tg"
let tp = 180/pi*cph(v(out))
set p11 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g10 = "$&tg"
let tp = 180/pi*cph(v(out))
set p10 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g9 = "$&tg"
let tp = 180/pi*cph(v(out))
set p9 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g8 = "$&tg"
let tp = 180/pi*cph(v(out))
set p8 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g7 = "$&tg"
let tp = 180/pi*cph(v(out))
set p7 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g6 = "$&tg"
let tp = 180/pi*cph(v(out))
set p6 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g5 = "$&tg"
let tp = 180/pi*cph(v(out))
set p5 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = 0
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g4 = "$&tg"
let tp = 180/pi*cph(v(out))
set p4 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = 0
alter vth4 dc = 0
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g3 = "$&tg"
let tp = 180/pi*cph(v(out))
set p3 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = 0
alter vth3 dc = 0
alter vth4 dc = 0
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g2 = "$&tg"
let tp = 180/pi*cph(v(out))
set p2 = "$&tp"
alter vth0 dc = $vddv
alter vth1 dc = 0
alter vth2 dc = 0
alter vth3 dc = 0
alter vth4 dc = 0
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g1 = "$&tg"
let tp = 180/pi*cph(v(out))
set p1 = "$&tp"
alter vth0 dc = 0
alter vth1 dc = 0
alter vth2 dc = 0
alter vth3 dc = 0
alter vth4 dc = 0
alter vth5 dc = 0
alter vth6 dc = 0
alter vth7 dc = 0
alter vth8 dc = 0
alter vth9 dc = 0
alter vth10 dc = 0
alter vth11 dc = 0
alter vth12 dc = 0
alter vth13 dc = 0
alter vth14 dc = 0
ac lin 1 17.22meg 17.22meg
let tg = db(v(out))
set g0 = "$&tg"
let tp = 180/pi*cph(v(out))
set p0 = "$&tp"
let mx = 0
let d1 = $g1 - $g0
if d1 > mx
  let mx = d1
end
let d2 = $g2 - $g1
if d2 > mx
  let mx = d2
end
let d3 = $g3 - $g2
if d3 > mx
  let mx = d3
end
let d4 = $g4 - $g3
if d4 > mx
  let mx = d4
end
let d5 = $g5 - $g4
if d5 > mx
  let mx = d5
end
let d6 = $g6 - $g5
if d6 > mx
  let mx = d6
end
let d7 = $g7 - $g6
if d7 > mx
  let mx = d7
end
let d8 = $g8 - $g7
if d8 > mx
  let mx = d8
end
let d9 = $g9 - $g8
if d9 > mx
  let mx = d9
end
let d10 = $g10 - $g9
if d10 > mx
  let mx = d10
end
let d11 = $g11 - $g10
if d11 > mx
  let mx = d11
end
let d12 = $g12 - $g11
if d12 > mx
  let mx = d12
end
let d13 = $g13 - $g12
if d13 > mx
  let mx = d13
end
let d14 = $g14 - $g13
if d14 > mx
  let mx = d14
end
let d15 = $g15 - $g14
if d15 > mx
  let mx = d15
end
let mn = 99
if d1 < mn
  let mn = d1
end
if d2 < mn
  let mn = d2
end
if d3 < mn
  let mn = d3
end
if d4 < mn
  let mn = d4
end
if d5 < mn
  let mn = d5
end
if d6 < mn
  let mn = d6
end
if d7 < mn
  let mn = d7
end
if d8 < mn
  let mn = d8
end
if d9 < mn
  let mn = d9
end
if d10 < mn
  let mn = d10
end
if d11 < mn
  let mn = d11
end
if d12 < mn
  let mn = d12
end
if d13 < mn
  let mn = d13
end
if d14 < mn
  let mn = d14
end
if d15 < mn
  let mn = d15
end
echo "gain_code15_db = $g15"
echo "gain_code0_db = $g0"
echo "max_step_db = $&mx"
echo "min_step_db = $&mn"
echo "phase_code15_deg = $p15"
echo "phase_code0_deg = $p0"
alter vth0 dc = $vddv
alter vth1 dc = $vddv
alter vth2 dc = $vddv
alter vth3 dc = $vddv
alter vth4 dc = $vddv
alter vth5 dc = $vddv
alter vth6 dc = $vddv
alter vth7 dc = $vddv
alter vth8 dc = $vddv
alter vth9 dc = $vddv
alter vth10 dc = $vddv
alter vth11 dc = $vddv
alter vth12 dc = $vddv
alter vth13 dc = $vddv
alter vth14 dc = $vddv
alter @vin[sin] = [ 0 10m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is10 integ sn from=0.8418u to=1.9942u
meas tran ic10 integ cs from=0.8418u to=1.9942u
meas tran vmax10 max v(out) from=0.8418u to=1.9942u
meas tran vmin10 min v(out) from=0.8418u to=1.9942u
let f10 = 1000*2/(1.9942u-0.8418u)*sqrt(is10^2+ic10^2)
let up10 = 1000*(vmax10 - $vdc)
let dn10 = 1000*($vdc - vmin10)
echo "out_fund_10mv_mv = $&f10"
echo "out_up_10mv_mv = $&up10"
echo "out_down_10mv_mv = $&dn10"
alter @vin[sin] = [ 0 30m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is30 integ sn from=0.8418u to=1.9942u
meas tran ic30 integ cs from=0.8418u to=1.9942u
meas tran vmax30 max v(out) from=0.8418u to=1.9942u
meas tran vmin30 min v(out) from=0.8418u to=1.9942u
let f30 = 1000*2/(1.9942u-0.8418u)*sqrt(is30^2+ic30^2)
let up30 = 1000*(vmax30 - $vdc)
let dn30 = 1000*($vdc - vmin30)
echo "out_fund_30mv_mv = $&f30"
echo "out_up_30mv_mv = $&up30"
echo "out_down_30mv_mv = $&dn30"
alter @vin[sin] = [ 0 60m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is60 integ sn from=0.8418u to=1.9942u
meas tran ic60 integ cs from=0.8418u to=1.9942u
meas tran vmax60 max v(out) from=0.8418u to=1.9942u
meas tran vmin60 min v(out) from=0.8418u to=1.9942u
let f60 = 1000*2/(1.9942u-0.8418u)*sqrt(is60^2+ic60^2)
let up60 = 1000*(vmax60 - $vdc)
let dn60 = 1000*($vdc - vmin60)
echo "out_fund_60mv_mv = $&f60"
echo "out_up_60mv_mv = $&up60"
echo "out_down_60mv_mv = $&dn60"
alter @vin[sin] = [ 0 100m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is100 integ sn from=0.8418u to=1.9942u
meas tran ic100 integ cs from=0.8418u to=1.9942u
meas tran vmax100 max v(out) from=0.8418u to=1.9942u
meas tran vmin100 min v(out) from=0.8418u to=1.9942u
let f100 = 1000*2/(1.9942u-0.8418u)*sqrt(is100^2+ic100^2)
let up100 = 1000*(vmax100 - $vdc)
let dn100 = 1000*($vdc - vmin100)
echo "out_fund_100mv_mv = $&f100"
echo "out_up_100mv_mv = $&up100"
echo "out_down_100mv_mv = $&dn100"
alter @vin[sin] = [ 0 200m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is200 integ sn from=0.8418u to=1.9942u
meas tran ic200 integ cs from=0.8418u to=1.9942u
meas tran vmax200 max v(out) from=0.8418u to=1.9942u
meas tran vmin200 min v(out) from=0.8418u to=1.9942u
let f200 = 1000*2/(1.9942u-0.8418u)*sqrt(is200^2+ic200^2)
let up200 = 1000*(vmax200 - $vdc)
let dn200 = 1000*($vdc - vmin200)
echo "out_fund_200mv_mv = $&f200"
echo "out_up_200mv_mv = $&up200"
echo "out_down_200mv_mv = $&dn200"
alter @vin[sin] = [ 0 300m 17.22meg ]
tran 0.1n 2u 0 0.2n
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran is300 integ sn from=0.8418u to=1.9942u
meas tran ic300 integ cs from=0.8418u to=1.9942u
meas tran vmax300 max v(out) from=0.8418u to=1.9942u
meas tran vmin300 min v(out) from=0.8418u to=1.9942u
let f300 = 1000*2/(1.9942u-0.8418u)*sqrt(is300^2+ic300^2)
let up300 = 1000*(vmax300 - $vdc)
let dn300 = 1000*($vdc - vmin300)
echo "out_fund_300mv_mv = $&f300"
echo "out_up_300mv_mv = $&up300"
echo "out_down_300mv_mv = $&dn300"
.endc
.end
