// azumo_cal_cosim: wrapper of azumo_cal for ngspice's d_cosim (Verilator library built by
// ngspice's vlnggen script). vlnggen reorders ports, so the wrapper has one input vector and
// one output vector:
//   din[0] clk, din[1] rst_n, din[2] en, din[3] above
//   dout[14:0] th_n (th inverted), dout[18:15] code, dout[19] lock
// The gain lines leave inverted and kit inverters at the crossing restore them: an XSPICE
// bridge holds 0 from the operating point until the logic's first event, which through the
// inverters is code 15, the reset state. d_cosim's vectors are listed most significant first.
`timescale 1ns/1ps
module azumo_cal_cosim #(parameter int BLANK = 512, parameter int PERIOD = 256) (
    input  wire [3:0]  din,
    output wire [19:0] dout
);
  wire [3:0]  code;
  wire        lock;
  wire [14:0] th;
  azumo_cal #(.BLANK(BLANK), .PERIOD(PERIOD)) u_cal (
      .clk(din[0]), .rst_n(din[1]), .en(din[2]), .above(din[3]),
      .code(code), .lock(lock), .th(th)
  );
  assign dout = {lock, code, ~th};
endmodule
