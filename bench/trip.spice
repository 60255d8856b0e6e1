* trip: amplitude at the detector input where pk crosses ref, by bisection (R3)
* A 17.22 MHz sine through a 1 kohm source drives azumo_det; vref = 0.8 V from a source;
* the comparator's input pair loads pk and ref (stand-in: kit NMOS gates of the same size).
* Each step runs 12 us (pk settles with tau = 2 us from below, within 0.05 mV by 10 us) and
* compares the mean of v(pk) - v(ref) over the last microsecond (17 cycles, so the 0.9 mV
* ripple averages out). Ten steps over 100-300 mV resolve 0.2 mV.
* Prints trip_mv and trip_err_pct (against 189 mV). A step whose mean is not measured stops
* the search and prints no trip, so the row fails rather than bisecting on a missing value.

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

.control
let lo = 0.1
let hi = 0.3
let k = 0
let failed = 0
while k lt 10
  let a = (lo + hi)/2
  alter @vs[sin] = [ 0.6 $&a 17.22e6 ]
  tran 1.45n 12u 0 1.45n
  let dd = v(pk) - v(ref)
  let dm = -999
  meas tran dm avg dd from=11u to=12u
  if dm eq -999
    let failed = 1
    echo "trip: pk - ref not measured at step $&k"
    break
  end
  if dm gt 0
    let hi = a
  else
    let lo = a
  end
  echo "step $&k amplitude $&a pk-ref $&dm"
  destroy
  let k = k + 1
end
if failed eq 0
  let tripmv = 1000*(lo + hi)/2
  let triperr = 100*(tripmv - 189)/189
  echo "trip_mv = $&tripmv"
  echo "trip_err_pct = $&triperr"
end
.endc
.end
