* noise: input-referred noise current of the chain at 17.22 MHz, full code (stretch row)
*
* .noise on the extracted chain at code 15: azumo_amp with its bias, fed from the resonator's source
* impedance (698 kohm || 1 pF, AC-coupled; its own thermal noise, 0.15 pA/rtHz, is included),
* loaded by the 1 pF port, the detector and the squarer. in_parthz is inoise_spectrum at
* 17.22 MHz, in pA/rtHz: an estimate, since ngspice has no periodic noise analysis.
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
Iin 0 s dc 0 ac 1
Rsrc s sx 698k
Cblk sx 0 1u
Csrc s 0 1p
Xamp vdd 0 s d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_amp
Cd d 0 1p
Xdet vdd 0 d vref pk ref en azumo_det
Xsq vdd 0 d clk en azumo_sq
.control
noise v(d) Iin lin 2 17.22meg 17.23meg
setplot noise1
let in_pa = inoise_spectrum[0] * 1e12
let on_nv = onoise_spectrum[0] * 1e9
echo "out_nvrthz = $&on_nv"
echo "in_parthz = $&in_pa"
.endc
.end
