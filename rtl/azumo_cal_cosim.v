// d_cosim wrapper of azumo_cal with one input and one output vector, since vlnggen reorders ports.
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

  // The gain lines leave inverted and kit inverters at the crossing restore them. An XSPICE
  // bridge holds 0 from the operating point until the logic's first event, which through the
  // inverters is code 15, the reset state. The deck lists each vector most significant bit first.
  assign dout = {lock, code, ~th};
endmodule
