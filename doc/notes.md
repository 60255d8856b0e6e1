# Design notes: failures met, their causes and fixes

Each entry: what failed, its cause, its fix. Newest last.

## Benches and logic

- **Resonator parameters did not parse.** `.param res_lm = {... pi ...}` stopped ngspice with
  "Undefined parameter [pi]". Cause: `pi` is a constant of ngspice's control language, not of
  its netlist expressions. Fix: the parameters use a typed 3.141592653589793 (bench `res`
  then finds the series resonance on 17.22 MHz at the sweep's 10 Hz resolution).
- **The logic's code read 0 until `above` rose, then jumped to 15 with lock high.** Cause:
  d_cosim lists a vector's bits most significant first, so the deck's bridges were wired in
  reverse (the logic's clock was `above`, and `lock` was th0). Fix: the decks list
  `[above en rst_n clk_cal]` and `[lock code3..code0 th_n14..th_n0]`; a smoke run then stepped
  the code 15 -> 10 once every 256 clocks after 16 samples above.
- **The gain lines were at code 0 at the operating point.** Cause: an XSPICE bridge holds 0
  from the operating point until the logic's first event (the first clock edge), so the
  output stage would start at code 0 and jump to code 15 half a microsecond into the loop
  run. Fix: the cosim wrapper hands the gain lines out inverted and kit inverters at the
  crossing restore them, so the held 0 is code 15, the reset state.
- **The loop's output stage left its operating point within 10 ns and came back after
  0.7 us.** Cause: rst_n is low from time 0, so the logic's asynchronous reset saw no falling
  edge, and Verilator's zero-initialised registers (code 0) went out at the first evaluation
  until the first clock edge applied the reset. Fix: the Verilator library is built with
  `--x-initial-edge`, so a reset input that starts low resets the logic at its first
  evaluation (a smoke run shows code 15 from the first output event on).
