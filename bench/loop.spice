* loop: the whole circuit in closed loop at full code, started at a tenth of target

.include resonator.spice
.include ../cells/azumo_core.spice

Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
* Bench logic sources, each through a kit buffer: en high from the start, rst_n released
* after 0.2 us, clk_cal 1 MHz with 0.2 ns edges.
Ven ens 0 {vdd}
Vrst rsts 0 PWL(0 0 0.2u 0 0.2002u {vdd})
Vclk clks 0 PULSE(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Xben en ens vdd 0 sg13g2_buf_1
Xbrst rst_n rsts vdd 0 sg13g2_buf_1
Xbclk clk_cal clks vdd 0 sg13g2_buf_1

Xres d s resonator kick=2.65u
Xcore vdd 0 s d vref clk_cal en th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 above clk_out azumo_core
Cclk clk_out 0 0.2p

* The calibration logic. Vectors are listed most significant bit first.
aadc [above en rst_n clk_cal] [d_above d_en d_rst d_clk] adcb
.model adcb adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p
acal [d_above d_en d_rst d_clk] [d_lock d_c3 d_c2 d_c1 d_c0 d_thn14 d_thn13 d_thn12 d_thn11 d_thn10 d_thn9 d_thn8 d_thn7 d_thn6 d_thn5 d_thn4 d_thn3 d_thn2 d_thn1 d_thn0 ] null cal
.model cal d_cosim simulation="$ROOT/build/vl/azumo_cal_cosim.so"
adac [d_thn14 d_thn13 d_thn12 d_thn11 d_thn10 d_thn9 d_thn8 d_thn7 d_thn6 d_thn5 d_thn4 d_thn3 d_thn2 d_thn1 d_thn0 d_lock] [thn14 thn13 thn12 thn11 thn10 thn9 thn8 thn7 thn6 thn5 thn4 thn3 thn2 thn1 thn0 lock] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Xi0 th0 thn0 vdd 0 sg13g2_inv_1
Xi1 th1 thn1 vdd 0 sg13g2_inv_1
Xi2 th2 thn2 vdd 0 sg13g2_inv_1
Xi3 th3 thn3 vdd 0 sg13g2_inv_1
Xi4 th4 thn4 vdd 0 sg13g2_inv_1
Xi5 th5 thn5 vdd 0 sg13g2_inv_1
Xi6 th6 thn6 vdd 0 sg13g2_inv_1
Xi7 th7 thn7 vdd 0 sg13g2_inv_1
Xi8 th8 thn8 vdd 0 sg13g2_inv_1
Xi9 th9 thn9 vdd 0 sg13g2_inv_1
Xi10 th10 thn10 vdd 0 sg13g2_inv_1
Xi11 th11 thn11 vdd 0 sg13g2_inv_1
Xi12 th12 thn12 vdd 0 sg13g2_inv_1
Xi13 th13 thn13 vdd 0 sg13g2_inv_1
Xi14 th14 thn14 vdd 0 sg13g2_inv_1
Rlock lock 0 1meg

.save v(d) v(clk_out) i(vdd) v.xres.vsense#branch
* 420 cycles at T/300. Trapezoidal steps of h lower the frequency by about (wh)^2/12, so the
* frequency reads 37 ppm low (23 ppm under T/500 at tt), growth, current and swing the same.
* The logic stays in its blanking, at code 15, for the whole run.
.options maxstep=193.6p klu
.control
tran 0.1n 24.39u 0 193.6p
wrdata loop.txt v(d) v(clk_out) i(vdd) v.xres.vsense#branch
.endc
.end
