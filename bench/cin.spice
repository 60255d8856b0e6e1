* cin: input capacitance of azumo_sq and azumo_det at 17.22 MHz (AC, at the operating point)
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 0.8
VENS ens 0 {vdd}
XENB en ens vdd vss sg13g2_buf_1
VS1 in1 0 dc 0.6 ac 1
VS2 in2 0 dc 0.6 ac 1
XSQ vdd vss in1 clk_out en azumo_sq
XCL clk_out vss cap_cmim w=11.5u l=11.5u
XDET vdd vss in2 vref pk ref en azumo_det
.control
ac lin 1 17.22e6 17.22e6
let csq = -imag(i(vs1))/(2*pi*17.22e6)
let cdet = -imag(i(vs2))/(2*pi*17.22e6)
let csqff = 1e15*csq
let cdetff = 1e15*cdet
echo "sq_cin_ff = $&csqff"
echo "det_cin_ff = $&cdetff"
.endc
.end
