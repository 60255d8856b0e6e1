* sq: azumo_sq swing and duty from 20 mV and 200 mV at 17.22 MHz, and its supply current
* The sine comes through a 1 kohm source (the output stage's drive), DC 0.6 V; clk_out is
* loaded with 0.2 pF (kit cmim stand-in). Each amplitude runs 4 us; the figures are taken
* over the last 1 us (17 cycles): swing = (max - min)/vdd, duty = mean(clk_out)/vdd (edges of
* about 0.1 ns against 58 ns), current = mean of the squarer's own supply.
* Prints sq_swing20_pct, sq_duty20_pct, sq_idd20_ua, sq_swing200_pct, sq_duty200_pct, sq_idd200_ua.

VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VSS vss 0 0
VENS ens 0 {vdd}
XENB en ens vdd vss sg13g2_buf_1
VS src 0 dc 0.6 sin(0.6 0.02 17.22e6)
RS src in 1k
XDUT vdds vss in clk_out en azumo_sq
XCL clk_out vss cap_cmim w=11.5u l=11.5u
.save v(clk_out) i(vdds) v(vdds)

.control
tran 0.05n 4u 0 0.05n
let vd = v(vdds)[0]
meas tran mx20 max v(clk_out) from=3u to=4u
meas tran mn20 min v(clk_out) from=3u to=4u
meas tran av20 avg v(clk_out) from=3u to=4u
meas tran id20 avg i(vdds) from=3u to=4u
let sw20 = 100*(mx20 - mn20)/vd
let du20 = 100*av20/vd
echo "sq_swing20_pct = $&sw20"
echo "sq_duty20_pct = $&du20"
let iua20 = -1e6*id20
echo "sq_idd20_ua = $&iua20"
alter @vs[sin] = [ 0.6 0.2 17.22e6 ]
tran 0.05n 4u 0 0.05n
meas tran mx200 max v(clk_out) from=3u to=4u
meas tran mn200 min v(clk_out) from=3u to=4u
meas tran av200 avg v(clk_out) from=3u to=4u
meas tran id200 avg i(vdds) from=3u to=4u
let vd = v(vdds)[0]
let sw200 = 100*(mx200 - mn200)/vd
let du200 = 100*av200/vd
let iua = -1e6*id200
echo "sq_swing200_pct = $&sw200"
echo "sq_duty200_pct = $&du200"
echo "sq_idd200_ua = $&iua"
.endc
.end
