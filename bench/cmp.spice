* cmp: azumo_cmp offset sign, decision time at 1 mV overdrive, average current at 1 MHz
* Inputs from sources through 1 kohm onto 10 pF (the detector's hold capacitors), common
* mode 0.5 V, inp - inn alternating +1 mV / -1 mV (1 mV overdrive) each cycle (changed while clk is low), so
* `above` toggles at every decision. clk: 1 MHz pulse through a kit buffer (real edges).
* Prints cmp_errors (wrong decisions out of 8), cmp_td_ns (clk edge at the comparator to
* `above`, worst of four), cmp_idd_ua (mean comparator supply current over 8 cycles).

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0
VCK ck0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
XCKB clk ck0 vdd vss sg13g2_buf_1
VP sp 0 pwl(0 0.501 1.05u 0.501 1.06u 0.499 2.05u 0.499 2.06u 0.501 3.05u 0.501 3.06u 0.499
+ 4.05u 0.499 4.06u 0.501 5.05u 0.501 5.06u 0.499 6.05u 0.499 6.06u 0.501 7.05u 0.501 7.06u 0.499
+ 8.05u 0.499 8.06u 0.501)
VN sn 0 0.5
RP sp inp 1k
RN sn inn 1k
XCP inp vss cap_cmim w=82u l=82u
XCN inn vss cap_cmim w=82u l=82u
XDUT vddc vss inp inn clk above azumo_cmp
* load: one kit flip-flop input
XL q1 above vdd vss sg13g2_buf_1
.save v(clk) v(above) i(vddc) v(inp) v(inn) v(vddc)

.control
tran 0.05n 9u 0 0.2n
let half = v(vddc)[0]/2
* decisions at 0.5u + n*1u; + at n even (0,2,4,6), - at n odd
let errs = 0
let n = 0
while n lt 8
  let ts = 1.4u + n*1u
  let vv = -1
  meas tran vv find v(above) at=$&ts
  let want = 1 - (n - 2*floor(n/2))
  let got = 0
  if vv gt half
    let got = 1
  end
  if got ne want
    let errs = errs + 1
  end
  let n = n + 1
end
meas tran tda trig v(clk) val=$&half rise=3 targ v(above) val=$&half td=2.5u cross=1
meas tran tdb trig v(clk) val=$&half rise=4 targ v(above) val=$&half td=3.5u cross=1
meas tran tdc trig v(clk) val=$&half rise=5 targ v(above) val=$&half td=4.5u cross=1
meas tran tdd trig v(clk) val=$&half rise=6 targ v(above) val=$&half td=5.5u cross=1
meas tran iavg avg i(vddc) from=1u to=9u
let tdns = tda
if tdb gt tdns
  let tdns = tdb
end
if tdc gt tdns
  let tdns = tdc
end
if tdd gt tdns
  let tdns = tdd
end
let tdns = 1e9*tdns
let iua = -1e6*iavg
echo "cmp_errors = $&errs"
echo "cmp_td_ns = $&tdns"
echo "cmp_idd_ua = $&iua"
.endc
.end
