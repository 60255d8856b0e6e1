* step: one code step in transistors (R8)
.include ../cells/azumo_out.spice
* azumo_out with its bias, settled at code 8 (operating point), th7 stepped low at 2 us by a kit
* buffer (code 7). Prints the main input device's current against 8x the replica's, averaged over
* 1 us ending 10 us after the step (i_ratio_err_pct), and the gain step from a 5 mV, 17.22 MHz sine
* through 1 kohm, its fundamental at out over 1 us before the step and 1 us ending 10 us after
* (gain_step_db). Every th line comes from a kit buffer; out loaded with 1 pF + 0.3 pF of cmim.
* The device probes read the stage schematic's instance names, which the flat extracted
* netlist does not keep, so the bench includes azumo_out itself.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Vens ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Vst stin 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
Xdrv st stin vdd 0 sg13g2_buf_1
Xbuf0 th0 vdd vdd 0 sg13g2_buf_1
Xbuf1 th1 vdd vdd 0 sg13g2_buf_1
Xbuf2 th2 vdd vdd 0 sg13g2_buf_1
Xbuf3 th3 vdd vdd 0 sg13g2_buf_1
Xbuf4 th4 vdd vdd 0 sg13g2_buf_1
Xbuf5 th5 vdd vdd 0 sg13g2_buf_1
Xbuf6 th6 vdd vdd 0 sg13g2_buf_1
Xbuf7 th7 st vdd 0 sg13g2_buf_1
Xbuf8 th8 0 vdd 0 sg13g2_buf_1
Xbuf9 th9 0 vdd 0 sg13g2_buf_1
Xbuf10 th10 0 vdd 0 sg13g2_buf_1
Xbuf11 th11 0 vdd 0 sg13g2_buf_1
Xbuf12 th12 0 vdd 0 sg13g2_buf_1
Xbuf13 th13 0 vdd 0 sg13g2_buf_1
Xbuf14 th14 0 vdd 0 sg13g2_buf_1
Xb vdd 0 en vref vbn vbp azumo_bias
Vin vi 0 dc 0 sin(0 5m 17.22meg)
Rsrc vi in 1k
Xdut vdd 0 in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_out
XCL1 out 0 cap_cmim w=25.8u l=25.8u
XCL2 out 0 cap_cmim w=14.1u l=14.1u
.save v(out) v(th7) @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xrep.xm1r.nsg13_lv_nmos[ids]
.control
tran 0.1n 12u 0 0.25n
let i1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let i1r = @n.xdut.xrep.xm1r.nsg13_lv_nmos[ids]
meas tran i_main_before avg i1 from=0.9998u to=1.9871u
meas tran i_rep_before avg i1r from=0.9998u to=1.9871u
meas tran i_main_after avg i1 from=11.0129u to=12u
meas tran i_rep_after avg i1r from=11.0129u to=12u
let sn = v(out)*sin(2*pi*17.22e6*time)
let cs = v(out)*cos(2*pi*17.22e6*time)
meas tran sb integ sn from=0.9998u to=1.9871u
meas tran cb integ cs from=0.9998u to=1.9871u
meas tran sa integ sn from=11.0129u to=12u
meas tran ca integ cs from=11.0129u to=12u
let err_before = 100*(i_main_before/(8*i_rep_before) - 1)
let err_after = 100*(i_main_after/(8*i_rep_after) - 1)
let gstep = 20*log10(sqrt(sb^2+cb^2)/sqrt(sa^2+ca^2))
let ib_ua = 1e6*i_main_before
let ia_ua = 1e6*i_main_after
echo "i_main_code8_ua = $&ib_ua"
echo "i_main_code7_ua = $&ia_ua"
echo "i_ratio_err_code8_pct = $&err_before"
echo "i_ratio_err_pct = $&err_after"
echo "gain_step_db = $&gstep"
.endc
.end
