// azumo_cal: calibration logic of the Azumo sustaining amplifier.
//
// Sets the 4-bit gain code of the output stage from the comparator's `above` (drive amplitude
// above target), and freezes it. The code is decoded here to 15 thermometer lines th[14:0]
// (th[i] = 1 when code > i), which switch the output stage's 15 equal-ratio degeneration
// segments.
//
// Sequence (all counts in cycles of clk, the 1 MHz calibration clock):
//   IDLE    code 15, lock 0; left on the first clock after reset is released.
//   WAIT    `above` is ignored for BLANK clocks after enable, then the logic waits for
//           16 consecutive samples above (a stale peak from before a restart can't pass).
//   STEP    every 256 clocks: if all of the last 16 samples were above and code > 0, the code
//           steps down and STEP goes on; above at code 0 goes to SETTLE; otherwise the code
//           steps up one (saturating at 15) and goes to SETTLE, except that not above at
//           code 15 returns to WAIT.
//   SETTLE  256 clocks; lock when at least 8 of the last 16 samples are above, else code + 1
//           (saturating) and SETTLE again. The majority rule bounds the time to lock near
//           the threshold.
//   LOCKED  code frozen, lock 1, until en or rst_n falls.
// en low or rst_n low resets asynchronously, so a stopped clock can't hold an old lock;
// release is synchronous through two flip-flops. `above` comes from another clock phase
// (the comparator fires on the rising edge) and goes through two flip-flops.

`timescale 1ns/1ps
module azumo_cal #(
    parameter int BLANK = 512,   // clocks of blanking after enable
    parameter int PERIOD = 256   // clocks between decisions in STEP and SETTLE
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
  logic       rst_q;       // synchronous reset release, active low
  logic [1:0] above_sync;
  logic       sample;      // the synchronised comparator decision
  logic [15:0] hist;       // the last 16 samples, newest in bit 0
  logic [4:0] run;         // consecutive samples above, saturating at 16
  logic [4:0] ones;        // number of ones in hist
  logic [TW-1:0] timer;
  state_t     state;

  assign arst_n = rst_n & en;

  // Reset: asserted at once, released on the second clock edge.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rst_sync <= 2'b00;
    else         rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_q = rst_sync[1];

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) above_sync <= 2'b00;
    else         above_sync <= {above_sync[0], above};
  end
  assign sample = above_sync[1];

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(hist[i]);
  end

  // rst_q falls at once with en or rst_n (its flip-flops are cleared asynchronously) and rises
  // on the second clock edge after both are high: asynchronous assertion, synchronous release.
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
              timer <= TW'(BLANK);   // no second blanking: wait for 16 above again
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

  // 4-to-15 thermometer decoder.
  always_comb begin
    for (int i = 0; i < 15; i++) th[i] = (code > 4'(i));
  end

endmodule
