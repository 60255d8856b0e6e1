# Calibration logic (azumo_cal)

`rtl/azumo_cal.sv` sets the output stage's 4-bit gain code from the comparator's `above` and
freezes it. It starts at full gain (code 15), steps the code down once every 256 clocks while
the drive amplitude stays above target, and locks on the last code that kept it there. The
code reaches the output stage as 15 thermometer lines th[14:0]. `rtl/azumo_cal_cosim.v` wraps
it for ngspice's d_cosim with one input and one output vector.

| port | direction | function |
|---|---|---|
| clk | in | 1 MHz calibration clock |
| rst_n | in | reset, active low, asynchronous |
| en | in | enable; low resets like rst_n |
| above | in | comparator decision, drive amplitude above target |
| code[3:0] | out | gain code, 15 at reset |
| lock | out | the code is frozen |
| th[14:0] | out | th[i] = 1 when code > i |

The parameters are BLANK = 512 (clocks ignored after enable) and PERIOD = 256 (clocks a
decision).

## Operation

| state | what it does | next |
|---|---|---|
| IDLE | code 15, lock 0 | WAIT on the first clock after the reset is released |
| WAIT | ignores `above` for BLANK clocks, then counts samples above in a row | STEP after 16 in a row |
| STEP | decides every PERIOD clocks on the last 16 samples | 16 of 16 above: code - 1 and STEP again, or SETTLE at code 0. Otherwise code + 1 and SETTLE, except at code 15, which goes back to WAIT without a second blanking |
| SETTLE | decides every PERIOD clocks on the last 16 samples | at least 8 of 16 above: LOCKED. Otherwise code + 1 (never past 15) and SETTLE again |
| LOCKED | code frozen, lock 1 | only a reset |

en low or rst_n low clears the two reset flip-flops at once, and their output is the state
machine's asynchronous reset, so lock falls and the code returns to 15 even with the clock
stopped. The reset is released on the second clock edge after both are high. `above` goes
through two flip-flops: the comparator fires on the rising edge and the logic samples its
output on the next one.

A calibration therefore spends 2 clocks releasing the reset, 1 in IDLE, 512 blanked, at least
17 to see 16 samples above and leave WAIT, and 256 in STEP, so the first step comes 788 clocks
after release at the earliest. Each further code down takes 256 clocks, and the first code
found below target costs one more decision and a SETTLE.
For example, with the crossing five codes below 15 (bench `logic`, case cal_typical) the
logic locks 2.58 ms after enable.

The code moves only when 16 of 16 samples are above, so a code whose amplitude sits within
comparator noise of the target is usually passed over for the code above it. The majority
rule in SETTLE bounds the time to lock once the logic has stepped back up (each SETTLE at
p = 0.5 locks with a probability of 0.6, and a failed one raises the code). WAIT and STEP at
code 15 have no such rule, which is why code 15 must settle clear of the target (see Limits).

## The logic bench

`signoff sim signoff/azumo.toml logic --corner tt` runs the command bench `logic`
(`tb/run.py`). It builds `tb/azumo_cal_tb.sv` and the loop model `tb/azumo_loop.sv` with
Verilator 5 (`--binary --timing`) in the run folder, runs the cases, then compiles and runs the
Icarus reset test `tb/azumo_cal_reset_tb.sv`. It prints `failures = N` and
`reset_unknowns = N` for the rows logic_bench and logic_reset (both must be 0), and exits
non-zero when a build or a run fails or a figure line is missing. The bench has no corner:
the model's parameters are set by each case. The run takes about 16 s of CPU, nearly all of it
the Verilator build, and the cases simulate 106 ms in 0.8 s.

### The loop model

The drive amplitude A (the fundamental at D) follows the resonator's envelope equation through
the describing function f of the output stage's limit, out = Vs tanh(in / Vs):

    dA/dt = (Vs f(x A / Vs) - A) / tau,    tau = 2 Lm / Rm = 18.5 us

where x is the small-signal loop gain of the code on th[14:0] (x(15), less a fixed step in dB
for each code below 15), times a bias factor that rises with a 20 us time constant after en. The
amplitude grows from a 1 uV floor as e^((x - 1) t / tau), settles where Vs f(x A / Vs) = A
(A / Vs = 0.96 at x = 1.4 and 1.20 at x = 2.4, as in the architecture's table) and relaxes in
tau / (1 - x f'). That is 21 us at x = 2.4, 32 us at 1.5, 36 us at 1.4 and 90 us at 1.12. Note
that the budget's 20 us at x >= 1.4 holds only from x = 3 up in this model, but 36 us still
leaves seven time constants in a decision period. With en low the amplifier is off and the
oscillation decays in tau.

| part | model | default |
|---|---|---|
| limit | Vs | 195 mV |
| loop gain | x(15), step a code | 2.5, 0.8 dB |
| detector hold | charges in 2 us, bleeds through its sink in 15 us, discharged in 1 us while en is low | |
| comparator | hold + noise > target on each rising edge, output 20 ns later | 200 mV, sigma 2 mV |
| noise | sum of 12 xorshift32 uniforms less 6, seeded per case | |

### Checks

| check | fails when |
|---|---|
| thermometer | th is not the thermometer of code, at any clock |
| no wrap | the code moves by more than one between clocks with en and rst_n high |
| frozen | the code or lock moves after lock while en and rst_n stay high |
| blanking | the first step after release comes before BLANK + 16 + PERIOD clocks |
| reset at once | 1 ns after en or rst_n falls, code is not 15, lock is not 0 or th is not all ones |
| decisions | a STEP or SETTLE decision differs from its rule for the 16 samples the logic holds |
| lock time | lock comes more than 8 ms after release |
| settled | at lock the amplitude is more than 2% off the frozen code's settled amplitude |
| right code | the frozen code settles more than 2 sigma under the target, or the code below it more than 4 sigma above |

The right-code check allows one code of doubt near the crossing. A code settled 2 sigma under
the target wins 8 of 16 samples about once in 10^9 SETTLEs, but a code settled 2 sigma above
shows a sample below in 16 about a third of the time, so the logic then keeps the code above
it, as designed. Cases with a known answer also check their own code.

### Cases and results

Results of `signoff sim signoff/azumo.toml logic --corner tt` (failures = 0). Lock times are
from the last release of en or rst_n.

| case | sequence | result |
|---|---|---|
| cal_fast | x(15) = 1.9, 0.8 dB a code | code 13 at 205.5 mV after 1.81 ms |
| cal_typical | x(15) = 2.5, 0.8 dB a code | code 10 at 205.3 mV after 2.58 ms |
| cal_slow | x(15) = 3.6, 0.8 dB a code | code 6 at 204.9 mV after 3.60 ms |
| cal_fine_steps | x(15) = 3.6, 0.6 dB a code | code 3 at 204.9 mV after 4.37 ms |
| cal_code_0 | x(15) = 3.6, 0.3 dB a code, every code above target | code 0 at 229.6 mV after 4.88 ms |
| margin_at_15 | code 15 settles 2 sigma above target (204.0 mV) | one return to WAIT, code 15 after 1.63 ms |
| short_of_target | x(15) = 1.3, code 15 settles at 172.4 mV | code 15, no lock in 9 ms |
| en_pulse_long | en low for 1 ms after lock | relocked at code 10 after 2.58 ms |
| en_pulse_short | en low for 30 us after lock | relocked at code 10 after 2.58 ms |
| stopped_clock | clock stopped after lock, en low for 50 us and back, clock restarted 50 us later | reset with no edge, relocked at code 10 |
| reset_in_idle, _wait, _step, _settle, _locked | rst_n low for 3 clocks in each state | code 10 after 2.58 ms each time |
| at_threshold | comparator at p = 0.5 from the first SETTLE on, five runs | 2, 1, 2, 2 and 4 SETTLE decisions, lock within 3.35 ms |
| sag_in_settle | loop gain 6 dB down from the first SETTLE until a decision at 15 fails | code held at 15, lock at 15 after 4.12 ms |
| overshoot | code 9 settles 0.2% under target and relaxes in 90 us | steps to 8, back through SETTLE at 9, lock at 10 after 3.09 ms |
| supply_kick | hold left at 450 mV by the supply ramp, bleeding in 200 us, oscillation from the floor | code 10 after 2.58 ms |
| supply_kick_long | as supply_kick, but the hold bleeds in 800 us and the bias starts in 400 us, past the blanking | one return to WAIT at code 15, code 13 after 2.21 ms |

The reset test drives every input X at power-up, then counts X or Z bits of code, lock and th
at eight points: rst_n low with clk, en and above unknown, after three clocks so, with en
low alone, four clocks after release with above still unknown, locked at code 0 after 5000
clocks, en low with the clock stopped, rst_n low with en and clk unknown, and 20 clocks after
a second release. It found none (reset_unknowns = 0).

### Planted fault

`tests/faults/logic_code_wraps_at_15.patch` leaves out STEP's branch for code 15, so a
decision at code 15 without 16 samples above takes code + 1, which wraps to 0. Run by hand on a
patched copy, the bench gives failures = 4: margin_at_15 and supply_kick_long each report the
decision against its rule and the code's jump from 15 to 0.

## Limits

Near the target at code 15 the time to lock has no bound, because a decision at 15 that misses
one sample goes back to WAIT. In a scratch copy of the bench (not kept) with code 15 settled
k sigma above the target, eight seeds each, every run locked within 2.9 ms at k = 1.5 and 2,
three of eight took longer than 8 ms at k = 1 (up to 11.6 ms), and at k = 0.5 only one locked
within 20 ms. The logic therefore relies on row settle_margin, which puts code 15 at least 3%
above the highest trip, and case margin_at_15 runs it at 2 sigma.
