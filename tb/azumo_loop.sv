// Envelope model of the loop around azumo_cal: amplitude at D, detector hold node, comparator.

`timescale 1ns/1ps
module azumo_loop (
    input  logic        clk,
    input  logic        en,
    input  logic [14:0] th,
    output logic        above
);

  localparam real TAU_ENV = 18.5e-6;
  localparam real STEP = 0.25e-6;
  localparam int STEP_NS = 250;
  localparam int NODES = 16;
  localparam real PI = 3.141592653589793;

  // loop
  real limit = 0.195;
  real gain_full = 2.4;
  real step_db = 0.8;
  real drift_db = 0.0;
  real tau_bias = 20e-6;
  real noise_floor = 1e-6;

  // detector
  real tau_charge = 2e-6;
  real tau_sink = 15e-6;
  real tau_discharge = 1e-6;

  // comparator
  real target = 0.2;
  real sigma = 2e-3;
  bit hover = 0;   // threshold sits on the reading itself, so p = 0.5
  int unsigned seed = 32'h1234_5678;

  real amplitude = 1e-6;
  real bias = 0.0;
  real hold = 0.0;

  // Fundamental of tanh(v sin t), midpoint rule over a quarter period
  function automatic real describing(real v);
    /*verilator no_inline_task*/
    real sum = 0.0;
    for (int k = 0; k < NODES; k++) begin
      real s = $sin((k + 0.5) * PI / (2.0 * NODES));
      sum += $tanh(v * s) * s;
    end
    return 2.0 * sum / NODES;
  endfunction

  function automatic int code_of(logic [14:0] lines);
    int n = 0;
    for (int i = 0; i < 15; i++) n += int'(lines[i]);
    return n;
  endfunction

  function automatic real loop_gain(int code);
    return gain_full * $pow(10.0, ((code - 15) * step_db + drift_db) / 20.0);
  endfunction

  // Resonator envelope driven through the tanh limit's describing function. It grows as
  // e^((x - 1) t / tau) from the floor, settles where Vs f(x A / Vs) = A and relaxes in
  // tau / (1 - x f'), which is 21 us at x = 2.4 but 36 us at 1.4 and 79 us at 1.14.
  function automatic real slope(real a, real x);
    return (limit * describing(x * a / limit) - a) / TAU_ENV;
  endfunction

  // Settled amplitude at loop gain x, by bisection; 0 when the loop can't start.
  function automatic real settled_at(real x, real vs);
    /*verilator no_inline_task*/
    real low = 0.0;
    real high = 1.3 * vs;
    if (x <= 1.0) return 0.0;
    for (int i = 0; i < 50; i++) begin
      real mid = 0.5 * (low + high);
      if (vs * describing(x * mid / vs) > mid) low = mid;
      else high = mid;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real settled(int code);
    return settled_at(loop_gain(code), limit);
  endfunction

  // Uniform in [0, 1) from xorshift32; twelve of them less 6 make a unit normal.
  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return real'(seed) / 4294967296.0;
  endfunction

  function automatic real normal();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += uniform();
    return sum - 6.0;
  endfunction

  // Start of a case: oscillation gone, amplifier off, hold node at `stale`.
  task automatic rest(real stale = 0.0);
    amplitude = noise_floor;
    bias = 0.0;
    hold = stale;
  endtask

  // envelope, midpoint rule
  task automatic advance();
    real x;
    real half;
    bias += ((en ? 1.0 : 0.0) - bias) * STEP / tau_bias;
    x = loop_gain(code_of(th)) * bias;
    half = amplitude + 0.5 * STEP * slope(amplitude, x);
    amplitude += STEP * slope(half, x);
    if (amplitude < noise_floor) amplitude = noise_floor;

    if (!en)                  hold -= hold * STEP / tau_discharge;
    else if (amplitude > hold) hold += (amplitude - hold) * STEP / tau_charge;
    else                      hold -= (hold - amplitude) * STEP / tau_sink;
  endtask

  initial forever begin
    #(STEP_NS);
    advance();
  end

  // The latch decides on the rising edge and its output settles 20 ns later.
  always @(posedge clk) above <= #20 (hold + sigma * normal() > (hover ? hold : target));

endmodule
