// Calibration logic of the Azumo sustaining amplifier. After enable it ignores the comparator
// for BLANK clocks, waits for 16 samples above target in a row, then lowers the gain code once
// every PERIOD clocks while all of the last 16 samples stay above. When they don't, the code
// goes back up one and is frozen (lock) once at least half of the last 16 samples are above,
// each failed try raising it one more. en or rst_n low resets it at once, clock or no clock.

`timescale 1ns/1ps
module azumo_cal #(
    parameter int BLANK = 512,   // clocks ignored after enable
    parameter int PERIOD = 256   // clocks a decision in STEP and SETTLE
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        above,
    output logic [3:0]  code,
    output logic        lock,
    output logic [14:0] th
);

  typedef enum logic [2:0] {IDLE, WAIT, STEP, SETTLE, LOCKED} state_t;

  localparam int TW = $clog2(BLANK + 1);

  logic       arst_n;
  logic [1:0] rst_sync;
  logic       rst_q;       // active low
  logic [1:0] above_sync;
  logic       sample;
  logic [15:0] hist;       // newest in bit 0
  logic [4:0] run;         // samples above in a row, up to 16
  logic [4:0] ones;
  logic [TW-1:0] timer;
  state_t     state;

  assign arst_n = rst_n & en;

  // Reset: asserted at once by en or rst_n, released on the second clock edge. The state
  // machine takes rst_q as its asynchronous reset, so a stopped clock can't hold an old lock.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rst_sync <= 2'b00;
    else         rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_q = rst_sync[1];

  // comparator sample, two flip-flops
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) above_sync <= 2'b00;
    else         above_sync <= {above_sync[0], above};
  end
  assign sample = above_sync[1];

  // ones in the last 16 samples
  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(hist[i]);
  end

  // state machine
  always_ff @(posedge clk or negedge rst_q) begin
    if (!rst_q) begin
      state <= IDLE;
      code  <= 4'd15;
      lock  <= 1'b0;
      hist  <= '0;
      run   <= '0;
      timer <= '0;
    end else begin
      hist <= {hist[14:0], sample};
      run  <= sample ? ((run == 5'd16) ? run : run + 5'd1) : 5'd0;
      case (state)
        IDLE: begin
          state <= WAIT;
          timer <= '0;
          run   <= '0;
        end
        WAIT: begin
          if (timer < TW'(BLANK)) begin
            timer <= timer + 1'b1;
            run   <= '0;
          end else if (run == 5'd16) begin
            state <= STEP;
            timer <= '0;
          end
        end
        STEP: begin
          if (timer == TW'(PERIOD - 1)) begin
            timer <= '0;
            if (hist == 16'hffff) begin
              if (code != 4'd0) code <= code - 4'd1;
              else              state <= SETTLE;
            end else if (code == 4'd15) begin
              state <= WAIT;
              timer <= TW'(BLANK);   // blanking already spent, so only 16 above again
              run   <= '0;
            end else begin
              code  <= code + 4'd1;
              state <= SETTLE;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end
        SETTLE: begin
          if (timer == TW'(PERIOD - 1)) begin
            timer <= '0;
            if (ones >= 5'd8) begin
              state <= LOCKED;
              lock  <= 1'b1;
            end else if (code != 4'd15) begin
              code <= code + 4'd1;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end
        LOCKED: begin
          lock <= 1'b1;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // thermometer decoder, th[i] = 1 when code > i
  always_comb begin
    for (int i = 0; i < 15; i++) th[i] = (code > 4'(i));
  end

endmodule
