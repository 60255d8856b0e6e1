* triplim: the detector's trip with the chain's own limited wave (second review, case 2)
*
* Six copies of the chain at full code share one bias block, each driven at S by a 17.22 MHz
* sine current of its own amplitude around the trip (0.1 to 0.3 uA peak), through the
* resonator's source impedance, and each loaded at D by the 1 pF port, the squarer and the
* transistor detector, whose hold node and reference are saved. After 10 us (couplings and
* detector settled), scripts/measure.py takes the fundamental of D over the last 34 cycles and
* the detector's mean excess over its reference; trip_limited_mv is the fundamental at D where
* that excess crosses zero, interpolated between the legs: the trip that the calibration meets
* at lock, with the wave that the output stage really makes.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Xbias vdd 0 en vref vbn vbp azumo_bias
Xt0 th0 ens vdd 0 sg13g2_buf_1
Xt1 th1 ens vdd 0 sg13g2_buf_1
Xt2 th2 ens vdd 0 sg13g2_buf_1
Xt3 th3 ens vdd 0 sg13g2_buf_1
Xt4 th4 ens vdd 0 sg13g2_buf_1
Xt5 th5 ens vdd 0 sg13g2_buf_1
Xt6 th6 ens vdd 0 sg13g2_buf_1
Xt7 th7 ens vdd 0 sg13g2_buf_1
Xt8 th8 ens vdd 0 sg13g2_buf_1
Xt9 th9 ens vdd 0 sg13g2_buf_1
Xt10 th10 ens vdd 0 sg13g2_buf_1
Xt11 th11 ens vdd 0 sg13g2_buf_1
Xt12 th12 ens vdd 0 sg13g2_buf_1
Xt13 th13 ens vdd 0 sg13g2_buf_1
Xt14 th14 ens vdd 0 sg13g2_buf_1

.subckt ltzleg vdd vbn vbp vref en d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 params: amp=0.1u
Iin 0 s dc 0 SIN(0 {amp} 17.22meg)
Rsrc s sx 698k
Cblk sx 0 1u
Csrc s 0 1p
Xamp vdd 0 s d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_amp
Cd d 0 1p
Xdet vdd 0 d vref pk ref en azumo_det
Xsq vdd 0 d clk en azumo_sq
.ends ltzleg

Xl0 vdd vbn vbp vref en d0 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.1u
Xl1 vdd vbn vbp vref en d1 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.12u
Xl2 vdd vbn vbp vref en d2 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.14u
Xl3 vdd vbn vbp vref en d3 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.17u
Xl4 vdd vbn vbp vref en d4 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.22u
Xl5 vdd vbn vbp vref en d5 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.3u
.save v(d0) v(xl0.pk) v(xl0.ref) v(d1) v(xl1.pk) v(xl1.ref) v(d2) v(xl2.pk) v(xl2.ref) v(d3) v(xl3.pk) v(xl3.ref) v(d4) v(xl4.pk) v(xl4.ref) v(d5) v(xl5.pk) v(xl5.ref) 
.options klu
.control
tran 0.1n 10u 8u 1n
let ov0 = v(xl0.pk) - v(xl0.ref)
let ov1 = v(xl1.pk) - v(xl1.ref)
let ov2 = v(xl2.pk) - v(xl2.ref)
let ov3 = v(xl3.pk) - v(xl3.ref)
let ov4 = v(xl4.pk) - v(xl4.ref)
let ov5 = v(xl5.pk) - v(xl5.ref)
wrdata triplim.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) ov0 ov1 ov2 ov3 ov4 ov5 
.endc
.end
