* start: start-up of every self-biased and AC-coupled node from a supply ramp (no motion)
*
* The supply ramps from 0 to vdd in 10 us, en rises with it through a kit buffer, the
* calibration clock runs from 20 us. The resonator's ports are in place (1 pF each and the 2 fF
* feedthrough) without its motional branch, so that nothing oscillates. After
* 100 us, scripts/measure.py takes the last time that each of the twelve listed nodes was more
* than 2 mV from its final value, each read 10 ns before every rising edge of clk_cal (where
* the comparator reads pk and ref: its kickback moves ref by about 2.5 mV after each decision
* and is gone before the next): settle_us is the latest of them (row: <= 200 us). The nodes:
* both bias lines, the sense port, the TIA's output, the mid's coupling node and output, the
* output stage's main gate, the drive port, the detector's hold, reference and follower gate,
* and the squarer's input. gate_err_mv is the main gate less the replica gate at the end (R8:
* within 5 mV). The gain lines are held at code 15 by kit buffers; the logic is not in this run.
* The run ends at 100 us, so it can show settle_us up to 90 us: measure.py fails a node that
* still moves in the last tenth of the record, and a design that settles later than that fails
* the row rather than passing it. The slowest time constant is the detector's hold, 10 pF
* against its follower's 4 uS at the 150 nA sink (about 2.3 us). The 250 us record that this run
* replaces gave the same figures at tt, slow_cold and fast_hot (16.99 / 18.99 / 13.99 us, -2.74
* / -1.64 / -3.73 mV) in 12.9 CPU-minutes at tt against 5.0 for this one, and in it no node
* moved more than 0.6 uV after 50 us at tt, read at the clock's reading instants. A maximum step
* of 250 ns in place of 50 ns saved nothing (12.1 CPU-minutes at tt, same figures), since the
* clock's edges set the step.
.include ../cells/azumo_core.spice
Vdd vdd 0 PWL(0 0 10u {vdd})
Vref vrefs 0 PWL(0 0 10u 0.8)
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 PWL(0 0 10u {vdd})
Xben en ens vdd 0 sg13g2_buf_1
Vclk clks 0 PULSE(0 {vdd} 20u 0.2n 0.2n 0.4998u 1u)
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
Cd d 0 1p
Cs s 0 1p
Cft d s 2f
Xcore vdd 0 s d vref clk_cal en th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 above clk_out azumo_core
Cclk clk_out 0 0.2p
.save v(xcore.vbn) v(xcore.vbp) v(s) v(xcore.xamp.n1) v(xcore.xamp.xmid_xn_ci) v(xcore.xamp.n2) v(xcore.xamp.xout_xcore_gm) v(d) v(xcore.pk) v(xcore.ref) v(xcore.xdet.g) v(xcore.xsq.g) v(xcore.xamp.xout_g)
* Gear integration: this run judges levels, not frequencies, and gear keeps the MOS models
* from stalling at a long step. With reltol at 1e-4 the folded output stage stopped the run at
* slow_cold with "timestep too small" at the clock buffer's first edges.
.options method=gear klu
.control
tran 50n 100u 0 50n
wrdata start.txt v(xcore.vbn) v(xcore.vbp) v(s) v(xcore.xamp.n1) v(xcore.xamp.xmid_xn_ci) v(xcore.xamp.n2) v(xcore.xamp.xout_xcore_gm) v(d) v(xcore.pk) v(xcore.ref) v(xcore.xdet.g) v(xcore.xsq.g)
meas tran gmain find v(xcore.xamp.xout_xcore_gm) at=99u
meas tran grep find v(xcore.xamp.xout_g) at=99u
let gerr = (gmain - grep) * 1e3
echo "gate_err_mv = $&gerr"
.endc
.end
