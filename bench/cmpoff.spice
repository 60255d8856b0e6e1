* cmpoff: azumo_cmp input offset by bisection (run with mismatch samples)
* inn at 0.55 V, inp = inn + d through 1 kohm onto 10 pF each; clk (kit buffer) rises at
* 0.5 us and 1.5 us, so each trial decides twice, the first time against the opposite sign
* (-10 mV), which also exposes a memory of the last decision; `above` is read at 1.9 us.
* Eight steps over -5..+5 mV (eight sigma) resolve 40 uV. Prints cmp_offset_mv (inp - inn where the
* decision flips).
VDD vdd 0 {vdd}
VSS vss 0 0
VCK ck0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
XCKB clk ck0 vdd vss sg13g2_buf_1
VP sp 0 pwl(0 0.54 1.05u 0.54 1.06u 0.55)
VN sn 0 0.55
RP sp inp 1k
RN sn inn 1k
XCP inp vss cap_cmim w=82u l=82u
XCN inn vss cap_cmim w=82u l=82u
XDUT vdd vss inp inn clk above azumo_cmp
XL q1 above vdd vss sg13g2_buf_1
.save v(above) v(clk)
.control
let lo = -0.005
let hi = 0.005
let k = 0
while k lt 8
  let d = (lo + hi)/2
  let vp2 = 0.55 + d
  alter @vp[pwl] = [ 0 0.54 1.05u 0.54 1.06u $&vp2 ]
  tran 0.1n 1.9u 0 0.5n
  let vv = -1
  meas tran vv find v(above) at=1.9u
  if vv gt 0.5
    let hi = d
  else
    let lo = d
  end
  destroy
  let k = k + 1
end
let offmv = 1000*(lo + hi)/2
echo "cmp_offset_mv = $&offmv"
.endc
.end
