// Reset test of azumo_cal in Icarus: no output bit may be X or Z once reset has acted.

`timescale 1ns/1ps
module azumo_cal_reset_tb;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        above = 1'bx;
  wire  [3:0]  code;
  wire         lock;
  wire  [14:0] th;

  int unknowns = 0;

  azumo_cal dut (
      .clk(clk), .rst_n(rst_n), .en(en), .above(above), .code(code), .lock(lock), .th(th)
  );

  task automatic clocks(int count);
    repeat (count) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  task automatic check(string where);
    int bits = 0;
    logic [19:0] outputs;
    #1;
    outputs = {lock, code, th};
    for (int i = 0; i < 20; i++) if ($isunknown(outputs[i])) bits++;
    $display("%-48s code %b lock %b th %b", where, code, lock, th);
    unknowns += bits;
  endtask

  initial begin
    // power-up: every input unknown, then rst_n low
    #100 rst_n = 1'b0;
    check("rst_n low, clk en above unknown");

    clk = 1'b0;
    clocks(3);
    check("rst_n low, three clocks, en above unknown");

    // en low holds the reset by itself
    en = 1'b0;
    #300 rst_n = 1'b1;
    clocks(3);
    check("en low, rst_n high, above unknown");

    // release; above may stay unknown in the blanking
    #300 en = 1'b1;
    clocks(4);
    check("released four clocks, above unknown");
    above = 1'b1;
    clocks(5000);
    check("5000 clocks with above high, locked at code 0");

    // en falls with the clock stopped
    #300 en = 1'b0;
    check("en low, clock stopped");

    // rst_n low with en unknown, clock unknown
    rst_n = 1'b0;
    #100 en = 1'bx;
    clk = 1'bx;
    check("rst_n low, en and clk unknown");
    clk = 1'b0;
    en = 1'b1;
    #300 rst_n = 1'b1;
    clocks(20);
    check("released again, twenty clocks");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
