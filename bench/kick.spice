* kick: first-cycle motional current of the closed loop (design review R1)
*
* The loop bench's start alone: resonator with its 2.65 uA, 100 ps charge pulse across Cm at
* t = 0 after a normal operating point, azumo_core at full code (gain lines from kit buffers
* tied high), three cycles at a maximum step of T/500. A tenth of the 200 mV target at D is a
* motional current of 28.7 nA peak; the figure im1_na is the peak over the first cycle, and
* im1_err_pct its distance from 28.7 nA (R1: within 5%).
.include resonator.spice
.include ../cells/azumo_core.spice
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Vclk clks 0 PULSE(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Xbclk clk_cal clks vdd 0 sg13g2_buf_1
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
Xres d s resonator kick=2.65u
Xcore vdd 0 s d vref clk_cal en th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 above clk_out azumo_core
Cclk clk_out 0 0.2p
.save v.xres.vsense#branch
.control
tran 0.1n 174.2n 0 116.1p
let im = abs(v.xres.vsense#branch) * 1e9
meas tran im1_na max im from=0 to=58.07n
let err = (im1_na / 28.7 - 1) * 100
echo "im1_err_pct = $&err"
.endc
.end
