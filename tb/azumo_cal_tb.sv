// Self-checking bench of azumo_cal around the loop's envelope model.

`timescale 1ns/1ps
module azumo_cal_tb;

  localparam int BLANK = 512;
  localparam int PERIOD = 256;
  localparam int CLOCK_NS = 1000;
  localparam longint US = 1000;
  localparam longint MS = 1_000_000;
  localparam longint LOCK_LIMIT = 8 * MS;
  localparam int FIRST_STEP_NS = (BLANK + 16 + PERIOD) * CLOCK_NS;

  // azumo_cal's state encoding, for the monitors
  localparam int IDLE = 0;
  localparam int WAIT = 1;
  localparam int STEP = 2;
  localparam int SETTLE = 3;
  localparam int LOCKED = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        above;
  logic [3:0]  code;
  logic        lock;
  logic [14:0] th;

  azumo_cal #(.BLANK(BLANK), .PERIOD(PERIOD)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .above(above), .code(code), .lock(lock), .th(th)
  );

  azumo_loop loop (.clk(clk), .en(en), .th(th), .above(above));

  // ---- Clock, stopped low on request ----
  bit clock_on = 1'b1;
  int edges = 0;

  initial forever begin
    #(CLOCK_NS / 2);
    if (clock_on || clk) clk = !clk;
  end

  always @(posedge clk) edges++;

  // ---- Checkers ----
  int failures = 0;
  int case_failures = 0;
  string case_name = "";
  bit checking = 1'b0;
  bit judge_code = 1'b1;     // hold the frozen code against the target
  int expected_code = -1;    // a case's own expectation, -1 for none

  longint released_at = 0;
  bit moved = 1'b0;
  bit frozen = 1'b0;
  bit reset_seen = 1'b0;
  logic [3:0] last_code = 4'd15;
  int lowest_code = 15;
  longint lock_time = 0;
  real lock_amplitude = 0.0;

  task automatic fail(string what);
    failures++;
    case_failures++;
    $display("  %s failed at %0.3f ms: %s", case_name, $realtime / MS, what);
  endtask

  function automatic logic [14:0] thermometer(logic [3:0] value);
    logic [14:0] lines;
    for (int i = 0; i < 15; i++) lines[i] = (int'(value) > i);
    return lines;
  endfunction

  function automatic string state_name(int state);
    case (state)
      IDLE:    return "IDLE";
      WAIT:    return "WAIT";
      STEP:    return "STEP";
      SETTLE:  return "SETTLE";
      LOCKED:  return "LOCKED";
      default: return "unknown state";
    endcase
  endfunction

  function automatic int lowest_above();
    for (int c = 0; c < 16; c++) if (loop.settled(c) >= loop.target) return c;
    return 16;
  endfunction

  always @(posedge en or posedge rst_n) begin
    if (en && rst_n) begin
      released_at = $time;
      moved = 1'b0;
      frozen = 1'b0;
      lowest_code = 15;
    end
  end

  // en or rst_n resets at once, clock or no clock
  always @(negedge en or negedge rst_n) begin
    reset_seen = 1'b1;
    frozen = 1'b0;
    #1;
    if (checking && !(code == 4'd15 && !lock && th == '1))
      fail("en or rst_n low did not reset code, lock and th at once");
  end

  always @(negedge clk) begin
    if (checking) begin
      if (th != thermometer(code)) fail($sformatf("th %h is not the thermometer of code %0d", th, code));
      if (en && rst_n && !reset_seen) begin
        if (int'(code) > int'(last_code) + 1 || int'(last_code) > int'(code) + 1)
          fail($sformatf("code jumped from %0d to %0d", last_code, code));
        if (frozen && (code != last_code || !lock))
          fail($sformatf("code %0d or lock %b moved after lock", code, lock));
        if (code != last_code && !moved) begin
          moved = 1'b1;
          if ($time - released_at < longint'(FIRST_STEP_NS))
            fail($sformatf("first step %0d us after release, inside the blanking",
                           ($time - released_at) / US));
        end
      end
      if (int'(code) < lowest_code) lowest_code = int'(code);
    end
    last_code = code;
    reset_seen = 1'b0;
  end

  // Lock: within 8 ms of release, on a settled amplitude, at the last code above the target.
  // A code settled 2 sigma under the target wins a majority of 16 samples about once in 1e9,
  // but one 2 sigma above it shows a sample below in 16 a third of the time and is kept,
  // so the code above the crossing counts as right until 4 sigma.
  real settled_now;
  real settled_below;

  always @(posedge lock) begin
    if (checking && en && rst_n) begin
      settled_now = loop.settled(int'(code));
      settled_below = (code == 4'd0) ? 0.0 : loop.settled(int'(code) - 1);
      frozen = 1'b1;
      lock_time = $time - released_at;
      lock_amplitude = loop.amplitude;
      if (lock_time > LOCK_LIMIT) fail($sformatf("lock after %0.3f ms", real'(lock_time) / MS));
      if (loop.amplitude < 0.98 * settled_now || loop.amplitude > 1.02 * settled_now)
        fail($sformatf("lock at %0.1f mV while code %0d settles at %0.1f mV",
                       1e3 * loop.amplitude, code, 1e3 * settled_now));
      if (judge_code && settled_now < loop.target - 2.0 * loop.sigma)
        fail($sformatf("code %0d settles at %0.1f mV, under the target", code, 1e3 * settled_now));
      if (judge_code && code != 4'd0 && settled_below > loop.target + 4.0 * loop.sigma)
        fail($sformatf("code %0d kept although code %0d settles at %0.1f mV", code, code - 1,
                       1e3 * settled_below));
      if (expected_code >= 0 && int'(code) != expected_code)
        fail($sformatf("lock at code %0d, expected %0d", code, expected_code));
    end
  end

  // Each decision against its rule: STEP steps down on 16 of 16 above, SETTLE locks on 8 of 16
  int state_before;
  int code_before;
  int above_count;
  int code_after;
  int state_after;

  always @(posedge clk) begin
    if (checking && dut.rst_q && int'(dut.timer) == PERIOD - 1
        && (int'(dut.state) == STEP || int'(dut.state) == SETTLE)) begin
      state_before = int'(dut.state);
      code_before = int'(code);
      above_count = $countones(dut.hist);
      if (state_before == SETTLE) begin
        code_after = (above_count >= 8 || code_before == 15) ? code_before : code_before + 1;
        state_after = (above_count >= 8) ? LOCKED : SETTLE;
      end else if (above_count == 16) begin
        code_after = (code_before > 0) ? code_before - 1 : 0;
        state_after = (code_before > 0) ? STEP : SETTLE;
      end else begin
        code_after = (code_before == 15) ? 15 : code_before + 1;
        state_after = (code_before == 15) ? WAIT : SETTLE;
      end
      #1;
      if (int'(code) != code_after || int'(dut.state) != state_after || lock != (state_after == LOCKED))
        fail($sformatf("%s at code %0d with %0d of 16 above gave code %0d, lock %b, %s",
                       state_name(state_before), code_before, above_count, code, lock,
                       state_name(int'(dut.state))));
    end
  end

  // ---- Monitors of the logic's branches ----
  int settle_decisions = 0;
  int returns_to_wait = 0;

  always @(posedge clk) begin
    if (dut.rst_q && int'(dut.timer) == PERIOD - 1) begin
      if (int'(dut.state) == SETTLE) settle_decisions++;
      if (int'(dut.state) == STEP && dut.hist != 16'hffff && dut.code == 4'd15) returns_to_wait++;
    end
  end

  // ---- Sequencing ----
  int case_count = 0;

  // Everything off, the model at rest with its defaults, then rst_n high with en still low.
  task automatic begin_case(string name);
    checking = 1'b0;
    en = 1'b0;
    rst_n = 1'b0;
    clock_on = 1'b1;
    repeat (10) @(posedge clk);
    case_count++;
    case_name = name;
    case_failures = 0;
    judge_code = 1'b1;
    expected_code = -1;
    settle_decisions = 0;
    returns_to_wait = 0;
    loop.limit = 0.195;
    loop.gain_full = 2.5;
    loop.step_db = 0.8;
    loop.drift_db = 0.0;
    loop.tau_bias = 20e-6;
    loop.tau_sink = 15e-6;
    loop.target = 0.2;
    loop.sigma = 2e-3;
    loop.hover = 1'b0;
    loop.seed = 32'h9e37_79b9 * case_count;
    loop.rest();
    checking = 1'b1;
    #300 rst_n = 1'b1;
    repeat (5) @(posedge clk);
  endtask

  // Inputs change 300 ns after a rising edge, away from the logic's sampling.
  task automatic set_en(logic value);
    @(posedge clk);
    #300 en = value;
  endtask

  task automatic wait_state(int state, output bit reached);
    longint start = $time;
    while (int'(dut.state) != state && $time - start < 9 * MS) #(CLOCK_NS);
    reached = (int'(dut.state) == state);
    if (!reached) fail($sformatf("%s not reached within 9 ms", state_name(state)));
  endtask

  // IDLE with the reset released lasts one clock, from rst_q's rise to the next edge.
  task automatic wait_released(output bit reached);
    reached = 1'b0;
    for (int i = 0; i < 10 && !reached; i++) begin
      @(posedge clk);
      #300 reached = dut.rst_q && int'(dut.state) == IDLE;
    end
    if (!reached) fail("IDLE with the reset released not seen");
  endtask

  task automatic wait_lock(longint limit, output bit locked);
    longint start = $time;
    while (!lock && $time - start < limit) #(CLOCK_NS);
    locked = lock;
    if (!locked) fail($sformatf("no lock within %0d ms", limit / MS));
  endtask

  // Locked for 1 ms while the loop gain drifts 1.5 dB down: the code must stay.
  task automatic hold_locked();
    loop.drift_db = -1.5;
    #(1 * MS);
    loop.drift_db = 0.0;
  endtask

  task automatic end_case(string summary);
    $display("%-16s %s  %s", case_name, case_failures == 0 ? "pass" : "FAIL", summary);
    checking = 1'b0;
    en = 1'b0;
  endtask

  function automatic string lock_summary();
    return $sformatf("code %0d at %0.1f mV after %0.2f ms", code, 1e3 * lock_amplitude,
                     real'(lock_time) / MS);
  endfunction

  // ---- Cases ----

  task automatic calibrate(string name, real gain_full, real step_db);
    bit locked;
    int expected;
    begin_case(name);
    loop.gain_full = gain_full;
    loop.step_db = step_db;
    expected = lowest_above();
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    if (locked) hold_locked();
    end_case($sformatf("x(15) %0.2f, %0.1f dB a code: %s (crossing at code %0d)",
                       gain_full, step_db, lock_summary(), expected));
  endtask

  // Code 15 settles 2 sigma above the target, the least margin that row settle_margin leaves:
  // a decision at 15 sometimes sees a sample below and goes back to WAIT, and the logic must
  // still lock at 15 in time. Within 1 sigma there is no bound, since WAIT and STEP have no
  // majority rule.
  task automatic margin_at_15(string name);
    bit locked;
    real low = 1.0;
    real high = 4.0;
    begin_case(name);
    for (int i = 0; i < 40; i++) begin
      loop.gain_full = 0.5 * (low + high);
      if (loop.settled(15) > loop.target + 2.0 * loop.sigma) high = loop.gain_full;
      else low = loop.gain_full;
    end
    expected_code = 15;
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    if (locked) hold_locked();
    end_case($sformatf("x(15) %0.3f settles at %0.1f mV: %0d returns to WAIT, %s", loop.gain_full,
                       1e3 * loop.settled(15), returns_to_wait, lock_summary()));
  endtask

  // No code reaches the target: the logic waits at code 15 and never locks.
  task automatic short_of_target(string name);
    begin_case(name);
    loop.gain_full = 1.3;
    set_en(1'b1);
    #(9 * MS);
    if (lock || moved || code != 4'd15) fail("code left 15 or lock rose below the target");
    end_case($sformatf("x(15) %0.2f settles at %0.1f mV: code %0d, lock %b after 9 ms",
                       loop.gain_full, 1e3 * loop.settled(15), code, lock));
  endtask

  // en falls after lock and returns. The hold node discharges while en is low, and the
  // oscillation decays with the amplifier off.
  task automatic en_pulse(string name, int low_us);
    bit locked;
    int first;
    begin_case(name);
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    first = int'(code);
    #(200 * US);
    set_en(1'b0);
    repeat (low_us) #(US);
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    if (locked && int'(code) != first) fail($sformatf("relocked at code %0d, first at %0d", code, first));
    if (locked) hold_locked();
    end_case($sformatf("en low %0d us after lock at code %0d: %s", low_us, first, lock_summary()));
  endtask

  // The clock stops after lock and en pulses low: lock and code must reset with no edge, and
  // stay reset when en returns before the clock does.
  task automatic stopped_clock(string name);
    bit locked;
    int first;
    int edges_before;
    begin_case(name);
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    first = int'(code);
    clock_on = 1'b0;
    #(20 * US);
    edges_before = edges;
    en = 1'b0;
    #(50 * US);
    en = 1'b1;
    #(50 * US);
    if (edges != edges_before) fail("the clock did not stop");
    if (lock || code != 4'd15) fail("lock or code came back with the clock stopped");
    clock_on = 1'b1;
    wait_lock(9 * MS, locked);
    if (locked && int'(code) != first) fail($sformatf("relocked at code %0d, first at %0d", code, first));
    end_case($sformatf("en low 50 us with no clock edge after lock at code %0d: %s", first,
                       lock_summary()));
  endtask

  // rst_n low for a few clocks in one of the states, away from the clock's edges.
  task automatic reset_in(string name, int state, int clocks_in);
    bit locked;
    bit reached = 1'b1;
    begin_case(name);
    set_en(1'b1);
    if (state == IDLE) wait_released(reached);
    else wait_state(state, reached);
    repeat (clocks_in) @(posedge clk);
    #300 rst_n = 1'b0;
    #1;
    if (int'(dut.state) != IDLE) fail("state did not return to IDLE");
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b1;
    wait_lock(9 * MS, locked);
    if (locked) hold_locked();
    end_case($sformatf("rst_n low %0d clocks into the state: %s", clocks_in, lock_summary()));
  endtask

  // From the first SETTLE on, the comparator's threshold sits on the reading (p = 0.5).
  // Each SETTLE then locks with p = 0.6 and a failed one raises the code, so the time to lock
  // stays short. Five runs with their own noise.
  task automatic at_threshold(string name);
    bit locked;
    bit reached;
    int entry;
    longint longest = 0;
    string counts = "";
    begin_case(name);
    judge_code = 1'b0;
    for (int run = 0; run < 5; run++) begin
      loop.hover = 1'b0;
      loop.rest();
      settle_decisions = 0;
      set_en(1'b1);
      wait_state(SETTLE, reached);
      entry = int'(code);
      loop.hover = 1'b1;
      wait_lock(9 * MS, locked);
      if (locked && settle_decisions > 16 - entry)
        fail($sformatf("%0d SETTLE decisions from code %0d", settle_decisions, entry));
      counts = {counts, $sformatf(" %0d", settle_decisions)};
      if (locked && lock_time > longest) longest = lock_time;
      set_en(1'b0);
      #(20 * US);
    end
    end_case($sformatf("p 0.5 from the first SETTLE, five runs: SETTLE decisions%s, lock within %0.2f ms",
                       counts, real'(longest) / MS));
  endtask

  // The loop gain sags 6 dB from the first SETTLE on, so every code up to 15 fails, and the
  // code must stay at 15. The gain comes back just after a failed decision at 15, so the next
  // one finds the amplitude settled there and locks.
  task automatic sag_in_settle(string name);
    bit locked;
    bit reached;
    int at_15 = 0;
    begin_case(name);
    judge_code = 1'b0;
    expected_code = 15;
    set_en(1'b1);
    wait_state(SETTLE, reached);
    loop.drift_db = -6.0;
    for (int i = 0; i < 9000 && at_15 < 2; i++) begin
      @(posedge clk);
      #300;
      if (code == 4'd15 && int'(dut.state) == SETTLE && dut.timer == '0) at_15++;
    end
    if (at_15 < 2) fail("SETTLE did not reach code 15 and fail there");
    loop.drift_db = 0.0;
    wait_lock(9 * MS, locked);
    end_case($sformatf("gain 6 dB down from the first SETTLE until a decision at 15 failed: %0d SETTLE decisions, %s",
                       settle_decisions, lock_summary()));
  endtask

  // Code 9 settles 0.2% under the target with x 1.12, relaxing in about 90 us, so it still
  // shows 16 samples above after 256 clocks. The logic steps to 8, and climbs back through
  // SETTLE at 9 to lock at 10.
  task automatic overshoot(string name);
    bit locked;
    begin_case(name);
    loop.sigma = 0.3e-3;
    loop.gain_full = 1.12 * $pow(10.0, 6 * 0.8 / 20.0);
    loop.limit = 1.0;
    loop.limit = 0.998 * loop.target / loop.settled(9);
    expected_code = 10;
    set_en(1'b1);
    wait_lock(9 * MS, locked);
    if (locked && lowest_code != 8) fail($sformatf("lowest code %0d, the overshoot to 8 did not happen",
                                                   lowest_code));
    if (locked) hold_locked();
    end_case($sformatf("code 9 at %0.1f mV: lowest code %0d, %0d SETTLE decisions, %s",
                       1e3 * loop.settled(9), lowest_code, settle_decisions, lock_summary()));
  endtask

  // The supply ramp leaves the hold node at 450 mV, bleeding slowly until the bias is up,
  // while the oscillation regrows from the noise floor. In the long one both outlast the
  // blanking, so the first decision at code 15 finds the hold fallen and the amplitude still
  // small, and the logic must go back to WAIT.
  task automatic supply_kick(string name, real sink, real bias_start, real gain_full,
                            bit back_to_wait);
    bit locked;
    begin_case(name);
    loop.gain_full = gain_full;
    loop.tau_sink = sink;
    loop.tau_bias = bias_start;
    set_en(1'b1);
    loop.rest(0.45);
    #(1 * MS);
    loop.tau_sink = 15e-6;
    wait_lock(9 * MS, locked);
    if (back_to_wait && returns_to_wait == 0) fail("code 15 never went back to WAIT");
    if (locked) hold_locked();
    end_case($sformatf("hold bleeding in %0.0f us, bias in %0.0f us: %0d returns to WAIT, %s",
                       1e6 * sink, 1e6 * bias_start, returns_to_wait, lock_summary()));
  endtask

  // The cases take about 110 ms; a logic that hangs one fails here.
  initial begin
    #(400 * MS);
    fail("the cases ran past 400 ms");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    calibrate("cal_fast", 1.9, 0.8);
    calibrate("cal_typical", 2.5, 0.8);
    calibrate("cal_slow", 3.6, 0.8);
    calibrate("cal_fine_steps", 3.6, 0.6);
    calibrate("cal_code_0", 3.6, 0.3);
    margin_at_15("margin_at_15");
    short_of_target("short_of_target");
    en_pulse("en_pulse_long", 1000);
    en_pulse("en_pulse_short", 30);
    stopped_clock("stopped_clock");
    reset_in("reset_in_idle", IDLE, 0);
    reset_in("reset_in_wait", WAIT, 300);
    reset_in("reset_in_step", STEP, 100);
    reset_in("reset_in_settle", SETTLE, 100);
    reset_in("reset_in_locked", LOCKED, 100);
    at_threshold("at_threshold");
    sag_in_settle("sag_in_settle");
    overshoot("overshoot");
    supply_kick("supply_kick", 200e-6, 20e-6, 2.5, 1'b0);
    supply_kick("supply_kick_long", 800e-6, 400e-6, 1.9, 1'b1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
