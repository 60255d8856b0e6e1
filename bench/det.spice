* det: detector ripple, settling after an 8% amplitude step, levels, current, discharge

VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 0.8
VENS ens 0 pwl(0 {vdd} 40u {vdd} 40.1u 0)
XENB en ens vdd vss sg13g2_buf_1
* 8% down to the sine trip at 20 us, one code step of the envelope; en falls at 40 us
BS src 0 V = 0.6 + (time < 20u ? 0.2086 : 0.192)*sin(2*pi*17.22e6*time)
RS src in 1k
XCD in vss cap_cmim w=25.8u l=25.8u
XDUT vdd vss in vref pk ref en azumo_det
.save v(pk) v(ref) i(vdd) i(vref)
.control
tran 1.45n 41u 0 1.45n
meas tran rip pp v(pk) from=18u to=20u
meas tran pkf avg v(pk) from=39u to=40u
meas tran reff avg v(ref) from=39u to=40u
meas tran idd avg i(vdd) from=39u to=40u
meas tran iref avg i(vref) from=39u to=40u
meas tran pkoff find v(pk) at=41u
let ripmv = 1000*rip
let iddua = -1e6*idd
let irefua = -1e6*iref
let pkoffmv = 1000*pkoff
set s_rip = "$&ripmv"
set s_pk = "$&pkf"
set s_ref = "$&reff"
set s_idd = "$&iddua"
set s_iref = "$&irefua"
set s_off = "$&pkoffmv"
* one-cycle running mean of pk, then the last time it is 0.2 mV away from the final value
linearize v(pk)
let pkf = $s_pk
let tc = 58.07n
let np = length(v(pk))
let dt = time[1] - time[0]
let nw = floor(tc/dt)
let k = floor(39.9u/dt)
let tset = 0
while k gt 0
  let lo = k - nw
  if lo lt 0
    let lo = 0
  end
  let m = mean(v(pk)[lo,k])
  if abs(m - pkf) gt 0.2m
    let tset = time[k] - 20u
    break
  end
  let k = k - 20
end
let setus = 1e6*tset
echo "det_ripple_mv = $s_rip"
echo "det_settle_us = $&setus"
echo "det_pk_v = $s_pk"
echo "det_ref_v = $s_ref"
echo "det_idd_ua = $s_idd"
echo "det_iref_ua = $s_iref"
echo "det_pk_off_mv = $s_off"
.endc
.end
