* tz: transimpedance and phase of the chain at 17.22 MHz over the 16 gain codes
*
* Sixteen copies of the test leg, one a code, share one bias block; each drives azumo_amp's
* input S with 1 A AC through the resonator's source impedance (698 kohm || 1 pF, AC-coupled,
* since the resonator passes no DC at S) and loads its output D with the resonator's 1 pF port,
* the detector and the squarer. The gain lines come from kit buffers set by the leg's code.
* Transimpedance = v(D) / 1 A; phase in (0, 360]. The feedthrough Cft belongs to the loop and
* is left out here. Figures: tz_full_dbohm (code 15), tz_low_dbohm (code 0), phase_min_deg and
* phase_max_deg over the codes, max_step_db and min_step_db between adjacent codes (R5:
* <= 0.8 dB, and > 0 for a monotonic code).

Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Xbias vdd 0 en vref vbn vbp azumo_bias

.subckt tzleg vdd vbn vbp vref en d params: code=15
Vc0 c0 0 {code > 0 ? vdd : 0}
Xb0 th0 c0 vdd 0 sg13g2_buf_1
Vc1 c1 0 {code > 1 ? vdd : 0}
Xb1 th1 c1 vdd 0 sg13g2_buf_1
Vc2 c2 0 {code > 2 ? vdd : 0}
Xb2 th2 c2 vdd 0 sg13g2_buf_1
Vc3 c3 0 {code > 3 ? vdd : 0}
Xb3 th3 c3 vdd 0 sg13g2_buf_1
Vc4 c4 0 {code > 4 ? vdd : 0}
Xb4 th4 c4 vdd 0 sg13g2_buf_1
Vc5 c5 0 {code > 5 ? vdd : 0}
Xb5 th5 c5 vdd 0 sg13g2_buf_1
Vc6 c6 0 {code > 6 ? vdd : 0}
Xb6 th6 c6 vdd 0 sg13g2_buf_1
Vc7 c7 0 {code > 7 ? vdd : 0}
Xb7 th7 c7 vdd 0 sg13g2_buf_1
Vc8 c8 0 {code > 8 ? vdd : 0}
Xb8 th8 c8 vdd 0 sg13g2_buf_1
Vc9 c9 0 {code > 9 ? vdd : 0}
Xb9 th9 c9 vdd 0 sg13g2_buf_1
Vc10 c10 0 {code > 10 ? vdd : 0}
Xb10 th10 c10 vdd 0 sg13g2_buf_1
Vc11 c11 0 {code > 11 ? vdd : 0}
Xb11 th11 c11 vdd 0 sg13g2_buf_1
Vc12 c12 0 {code > 12 ? vdd : 0}
Xb12 th12 c12 vdd 0 sg13g2_buf_1
Vc13 c13 0 {code > 13 ? vdd : 0}
Xb13 th13 c13 vdd 0 sg13g2_buf_1
Vc14 c14 0 {code > 14 ? vdd : 0}
Xb14 th14 c14 vdd 0 sg13g2_buf_1
Iin 0 s dc 0 ac 1
Rsrc s sx 698k
Cblk sx 0 1u
Csrc s 0 1p
Xamp vdd 0 s d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_amp
Cd d 0 1p
Xdet vdd 0 d vref pk ref en azumo_det
Xsq vdd 0 d clk en azumo_sq
.ends tzleg

Xl0 vdd vbn vbp vref en d0 tzleg code=0
Xl1 vdd vbn vbp vref en d1 tzleg code=1
Xl2 vdd vbn vbp vref en d2 tzleg code=2
Xl3 vdd vbn vbp vref en d3 tzleg code=3
Xl4 vdd vbn vbp vref en d4 tzleg code=4
Xl5 vdd vbn vbp vref en d5 tzleg code=5
Xl6 vdd vbn vbp vref en d6 tzleg code=6
Xl7 vdd vbn vbp vref en d7 tzleg code=7
Xl8 vdd vbn vbp vref en d8 tzleg code=8
Xl9 vdd vbn vbp vref en d9 tzleg code=9
Xl10 vdd vbn vbp vref en d10 tzleg code=10
Xl11 vdd vbn vbp vref en d11 tzleg code=11
Xl12 vdd vbn vbp vref en d12 tzleg code=12
Xl13 vdd vbn vbp vref en d13 tzleg code=13
Xl14 vdd vbn vbp vref en d14 tzleg code=14
Xl15 vdd vbn vbp vref en d15 tzleg code=15
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) 
.options klu
.control
ac lin 1 17.22meg 17.22meg
let phmin = 1000
let phmax = -1000
let stepmax = -1000
let stepmin = 1000
let prev = 0
let k = 0
while k < 16
  let tzk = db(v(d$&k))
  let phk = 180 / pi * ph(v(d$&k))
  if phk <= 0
    let phk = phk + 360
  end
  echo "code $&k tz_dbohm $&tzk phase_deg $&phk"
  if phk < phmin
    let phmin = phk
  end
  if phk > phmax
    let phmax = phk
  end
  if k > 0
    let st = tzk - prev
    if st > stepmax
      let stepmax = st
    end
    if st < stepmin
      let stepmin = st
    end
  end
  if k = 0
    let tzlow = tzk
  end
  if k = 15
    let tzfull = tzk
    let ph15 = phk
  end
  let prev = tzk
  let k = k + 1
end
echo "tz_full_dbohm = $&tzfull"
echo "tz_low_dbohm = $&tzlow"
echo "phase_full_deg = $&ph15"
echo "phase_min_deg = $&phmin"
echo "phase_max_deg = $&phmax"
echo "max_step_db = $&stepmax"
echo "min_step_db = $&stepmin"
.endc
.end
