# Azumo datasheet

Azumo is a sustaining amplifier for a 17.22 MHz silicon MEMS reference oscillator, built for a
clock generator on IHP SG13G2 with sg13_lv devices (1.08 to 1.32 V, -40 to 85 C). It holds a
wine-glass disk resonator (698 kohm motional resistance, Q = 1000, 2 fF feedthrough, 1 pF at
each port) in oscillation at a drive of about 200 mV, sets its own loop gain once after enable,
and gives a rail-to-rail clock. The chain's transimpedance at resonance is 125 dBohm at full
gain (tt, extracted), so the loop starts with a gain of about 2.5 and the calibration brings it
down to the lowest code that still holds the drive above target.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, about 1.3 mA at 1.2 V and 27 C |
| s | in | resonator sense port (current input, a virtual ground) |
| d | out | resonator drive port, about 200 mV peak after calibration |
| vref | in | 0.8 V reference from the clock generator; the detector's target is set from it |
| clk_cal | in | 1 MHz calibration clock |
| en | in | enable, active high; low resets the logic and precharges the output stage's bias |
| rst_n | in | reset, active low, asynchronous |
| clk_out | out | the clock, rail to rail |
| code[3:0] | out | frozen gain code, 15 (full gain) at reset |
| lock | out | high once the code is frozen |

## Operation

The chain has three inverting stages: a transimpedance stage with a 40 kohm feedback resistor,
an intermediate stage with an R-C-R T network whose zero gives the chain its phase lead, and a
degenerated cascode whose source resistance is one of 16 steps of about 0.8 dB. With the
resonator's 180 degrees the loop is positive at resonance. The output stage is also where the
chain limits: two weak-inversion catches at the cascode's source hold its current swing, so the
drive grows softly towards a ceiling instead of clipping on a rail. The settled amplitude at a
code is where the chain's large-signal transimpedance falls to the motional resistance.

A source-follower peak detector compares the drive with a replica of vref, and a StrongARM
comparator samples the result every microsecond. The calibration logic (`rtl/azumo_cal.sv`,
`doc/logic.md`) waits 512 clocks after enable and then for 16 samples above target, steps the
code down every 256 clocks while all of the last 16 samples are above, steps back up on the
first code that falls below, and locks once a 256-clock SETTLE sees at least 8 of 16 above.
At tt the loop starts at code 15, grows from noise in about 0.2 ms, and locks at code 12 about
2 ms after enable (figure below).

The clock comes from an AC-coupled self-biased inverter and a kit buffer on d.

## Results

RESULTS

## Curves

![Transimpedance and phase against code](tz_code.png)

![Fundamental at D against drive, chain and model](limit.png)

![Calibration transient of the model](cal_transient.png)

![The drawn chain](azumo_amp_layout.png)

## The behavioural model

`model/azumo_amp.va` is pin-compatible with azumo_amp. The sense current goes through the
transimpedance of the present code, a band-pass of Q = 1 detuned from f0 that sets the phase
at f0 and rolls the gain off on both sides, and the soft limit

    v = (1 - k) vs tanh(u / vs) + k u

to the drive port. The code is the number of gain lines above half the supply. Each bench
that uses the model builds its parameters itself at its own corner and mismatch sample
(`scripts/blocks.py`): one AC run of the stages' schematics gives the TIA's transimpedance and
the mid's gain with their real loads, and the output stage's gain at each of the 16 codes; one
transient drives the output stage alone at code 15 with two sines, whose linear output would be
0.28 V (where a loop gain of 1.4 settles near 200 mV) and 0.235 V times the full-code loop gain
(where code 15 settles), and vs and k are fitted so that the limit's describing function
passes through both. The limit is taken at code 15 only: the catches hold the stage's current at the same
level at every code, and at tt legs at codes 11 and 6 gave the same describing function
against the linear output within 0.8% (a run of scripts/blocks.py's legs at those codes,
outside the benches).

MODEL

## Calibration on transistors

CALRUN

## Not run

- The model is judged against the transistors on its full-code transimpedance (row
  model_agree) and, for the limit, by the plot above against bench ltz's nominal legs. Its
  describing function is fitted at code 15 and checked at codes 11 and 6 at tt only.
- The calibration rows rest on the model. The one calibration on transistors is `make calrun`
  at tt with shortened periods; it is not run at the other corners or under mismatch.
- The trip in bench cal comes from the output stage's wave alone, driven into the detector
  through 100 ohm, with the comparator's offset from its own bisection. The clocked
  comparator's kickback onto the hold node (0.5 to 1.4 mV of pk, bench det) is not in it.
  The chain's own wave on the detector is bench triplim, which `make cross` runs outside CI.
- The comparator's noise is the sampled noise of its input switches and the detector in front
  (.noise while it tracks); the latch's own noise is not included. It is an estimate.
- The logic's flow is judged at the kit's slow and fast Liberty views with the flow's one
  extraction corner (doc/flow.md).
