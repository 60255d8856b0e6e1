* tz: transimpedance and phase of the chain at 17.22 MHz over the 16 gain codes

.include ../cells/azumo_core.spice

* One chain, in azumo_core on its own bias, stepped through the codes with alter. Several
* legs on one bias would reach each other through vbn, vbp, vref and en, and each figure
* would then hold the other legs' signal as well as its own.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Vclk clks 0 0
Xbclk clk_cal clks vdd 0 sg13g2_buf_1

* gain lines, all low (code 0)
Vc0 c0 0 0
Xb0 th0 c0 vdd 0 sg13g2_buf_1
Vc1 c1 0 0
Xb1 th1 c1 vdd 0 sg13g2_buf_1
Vc2 c2 0 0
Xb2 th2 c2 vdd 0 sg13g2_buf_1
Vc3 c3 0 0
Xb3 th3 c3 vdd 0 sg13g2_buf_1
Vc4 c4 0 0
Xb4 th4 c4 vdd 0 sg13g2_buf_1
Vc5 c5 0 0
Xb5 th5 c5 vdd 0 sg13g2_buf_1
Vc6 c6 0 0
Xb6 th6 c6 vdd 0 sg13g2_buf_1
Vc7 c7 0 0
Xb7 th7 c7 vdd 0 sg13g2_buf_1
Vc8 c8 0 0
Xb8 th8 c8 vdd 0 sg13g2_buf_1
Vc9 c9 0 0
Xb9 th9 c9 vdd 0 sg13g2_buf_1
Vc10 c10 0 0
Xb10 th10 c10 vdd 0 sg13g2_buf_1
Vc11 c11 0 0
Xb11 th11 c11 vdd 0 sg13g2_buf_1
Vc12 c12 0 0
Xb12 th12 c12 vdd 0 sg13g2_buf_1
Vc13 c13 0 0
Xb13 th13 c13 vdd 0 sg13g2_buf_1
Vc14 c14 0 0
Xb14 th14 c14 vdd 0 sg13g2_buf_1

* 1 A into S; both resonator ports carry their 1 pF, clk_out its 0.2 pF
Iin 0 s dc 0 ac 1
Cs s 0 1p
Cd d 0 1p
Xcore vdd 0 s d vref clk_cal en th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 above clk_out azumo_core
Cclk clk_out 0 0.2p

.save v(d)
.options klu
.control
* Each ac run takes its own operating point, and its results go to a new plot, so every
* vector that the loop keeps is made before the first run. Each plot is destroyed once read:
* a run that fails then leaves no v(d), the count of good codes falls short, and no figure
* is printed, where a kept plot would hand the last code's v(d) on as this one's.
let vsup = @vdd[dc]
let good = 0
let fresh = 0
let phmin = 1000
let phmax = -1000
let stepmax = -1000
let stepmin = 1000
let prev = 0
let tzk = 0
let phk = 0
let st = 0
let line = 0
let tzlow = 0
let tzfull = 0
let ph15 = 0
let k = 0
while k < 16
  if k > 0
    let line = k - 1
    alter vc$&line dc = $&vsup
  end
  ac lin 1 17.22meg 17.22meg
  let fresh = 0
  let fresh = length(v(d))
  let good = good + fresh
  let tzk = db(v(d))
  let phk = 180 / pi * ph(v(d))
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
  destroy
  let k = k + 1
end
if good = 16
  echo "tz_full_dbohm = $&tzfull"
  echo "tz_low_dbohm = $&tzlow"
  echo "phase_full_deg = $&ph15"
  echo "phase_min_deg = $&phmin"
  echo "phase_max_deg = $&phmax"
  echo "max_step_db = $&stepmax"
  echo "min_step_db = $&stepmin"
else
  echo "tz: only $&good of 16 codes gave a result, so no figure is printed"
end
.endc
.end
