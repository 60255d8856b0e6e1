* biasflat: azumo_bias unit currents and I*R after a 10 us supply ramp
* The supply and en ramp together from 0 to vdd in 10 us (en tied to vdd), vref from 0 to 0.8 V
* with them; figures at 99 us.
* Test mirrors copy each unit: NMOS w=2u l=1u from vbn, its drain held at vbn by Edn, and PMOS
* w=4u l=1u from vbp into 0.5 V. R is a 38-square rppd (about 10 kohm) of the same kind,
* measured with 1 V: i_r_vbn = I(vbn unit) * R in volts, the figure that must stay flat.
* The NMOS copy's drain follows vbn because at L = 1u a copy into 0.5 V reads 0.7% to 4.9%
* above the unit from slow_cold to fast_hot (a scratch run of the unit and one copy), which
* would hide the unit's own drift.
Vdd vdd 0 pwl 0 0 10u {vdd}
Vref vrefs 0 pwl 0 0 10u 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Xb vdd 0 vdd vref vbn vbp azumo_bias
XTN dn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Edn de 0 vbn 0 1
Vdn dn de 0
XTP dp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vdp dp 0 0.5
XRT rt 0 0 rppd w=1u l=38u
Vrt rt 0 1
.save i(Vdn) i(Vdp) i(Vrt) i(Vdd)
.control
tran 0.1u 100u
meas tran in_a find i(Vdn) at=99u
meas tran ip_a find i(Vdp) at=99u
meas tran ir_a find i(Vrt) at=99u
meas tran idd_a find i(Vdd) at=99u
let i_vbn_ua = -in_a*1e6
let i_vbp_ua = ip_a*1e6
let r_kohm = -1/ir_a/1e3
let i_r_vbn = i_vbn_ua*r_kohm*1e-3
let i_r_vbp = i_vbp_ua*r_kohm*1e-3
* supply current of the bias cell alone (the PMOS test mirror draws its copy from vdd too)
let idd_bias_ua = -idd_a*1e6 - i_vbp_ua
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "r_kohm = $&r_kohm"
echo "i_r_vbn = $&i_r_vbn"
echo "i_r_vbp = $&i_r_vbp"
echo "idd_bias_ua = $&idd_bias_ua"
* start-up: the last time that the vbn copy was more than 1% from its value at 99 us
let vbn_err = abs(i(Vdn)/in_a - 1)
settype notype vbn_err
meas tran t_vbn_in when vbn_err=0.01 fall=LAST
let vbn_settle_us = t_vbn_in*1e6
echo "vbn_settle_us = $&vbn_settle_us"
.endc
.end
