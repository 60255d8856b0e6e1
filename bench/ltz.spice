* ltz: large-signal transimpedance of the chain against input amplitude at full code (R6)
*
* Six copies of the chain share one bias block, each driven at S by a 17.22 MHz sine current
* of its own amplitude (0.05 to 2 uA peak) through the resonator's source impedance, and loaded
* at D as in the tz bench (the 1 pF port, the detector, the squarer). After 10 us (the AC
* couplings settled), scripts/measure.py takes the fundamental of D over the last 34 cycles:
* the chain's describing function. Figures: the drive and transimpedance at each amplitude;
* settled_mv (where the large-signal transimpedance falls to Rm = 698 kohm, interpolated
* log-log between the legs: the amplitude that the closed loop settles at, full code);
* sat_drive_mv (the fundamental at 2 uA, the saturated drive; budget 245 +- 15 mV); x_small;
* mean_shift_mv (D's mean less its operating point, at the settled point); fund_ratio_min (the
* least ratio of adjacent legs' fundamentals, under 1 for a fold-over); crest_max_mv (the
* largest excursion of D from its mean in any leg).
* Maximum step T/116: the figures are amplitudes, not frequencies.
* The run ends at 10 us: at 8 us the 2 uA leg's crest still moved about 0.2% a microsecond at
* slow_cold (the main gate's mean and the servo settling), at 10 us about 0.14%, and every
* fundamental under 0.05% (17-cycle windows a microsecond apart, schematic chain).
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

Xl0 vdd vbn vbp vref en d0 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.05u
Xl1 vdd vbn vbp vref en d1 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.1u
Xl2 vdd vbn vbp vref en d2 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.15u
Xl3 vdd vbn vbp vref en d3 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.3u
Xl4 vdd vbn vbp vref en d4 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=0.6u
Xl5 vdd vbn vbp vref en d5 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ltzleg amp=2u
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) 
.options klu
.control
op
wrdata ltzrest.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 0.1n 10u 8u 1n
wrdata ltz.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) 
.endc
.end
