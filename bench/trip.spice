* trip: sine amplitude at the detector input where pk crosses ref

VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 0.8
VENS ens 0 {vdd}
XENB en ens vdd vss sg13g2_buf_1
VS src 0 dc 0.6 sin(0.6 0.2 17.22e6)
RS src in 1k
* the D port's own capacitance
XCD in vss cap_cmim w=25.8u l=25.8u
XDUT vdd vss in vref pk ref en azumo_det
* comparator input pair gates (W=48u L=2u each), tail node at vss
XLP vss pk vss vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
XLN vss ref vss vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
.save v(pk) v(ref)

* pk settles from below with tau = 2 us, so each run takes 12 us and the mean of pk - ref over
* its last microsecond, which averages the ripple. A missing mean stops the search and prints
* no trip.

.control
* Secant search on pk - ref against the amplitude: two first runs at 170 and 210 mV, then
* two secant steps, the second of which lands within 0.001 mV (runs at tt and slow_cold).
let a0 = 0.17
let a1 = 0.21
let g0 = 0
let g1 = 0
let a = a0
let k = 0
let failed = 0
while k lt 4
  alter @vs[sin] = [ 0.6 $&a 17.22e6 ]
  tran 1.45n 12u 0 1.45n
  let dd = v(pk) - v(ref)
  let dm = -999
  meas tran dm avg dd from=11u to=12u
  set mean = "$&dm"
  destroy
  let dm = $mean
  if dm lt -900
    let failed = 1
    echo "trip: pk - ref not measured at step $&k"
    break
  end
  echo "step $&k amplitude $&a pk-ref $&dm"
  if k eq 0
    let g0 = dm
    let a = a1
  else
    let g1 = dm
    let next = a1 - g1*(a1 - a0)/(g1 - g0)
    let a0 = a1
    let g0 = g1
    let a1 = next
    let a = next
  end
  let k = k + 1
end
if failed eq 0
  let tripmv = 1000*a1
  let triperr = 100*(tripmv - 192)/192
  echo "trip_mv = $&tripmv"
  echo "trip_err_pct = $&triperr"
end
.endc
.end
