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
| vdd, vss | supply | 1.08 to 1.32 V, 1.46 mA at 1.2 V and 27 C (bench loop, tt) |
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
degenerated output stage whose source resistance is one of 16 steps of about 0.8 dB. With the
resonator's 180 degrees the loop is positive at resonance. The output stage is also where the
chain limits. Its input device's drain current is folded through an NMOS and a PMOS cascode
into RL, which runs to vss, and a PMOS fold source carries twice RL's rest current, so RL's
current can only move between zero and that source's current: the drive has a true ceiling,
about 230 mV of fundamental, set by a copy of vbn times rppd and so by vref. Two weak-inversion
catches round the knee below it. The settled amplitude at a code is where the chain's
large-signal transimpedance falls to the motional resistance, about 235 mV at code 15.

A source-follower peak detector compares the drive with a replica of vref, and a StrongARM
comparator samples the result every microsecond. Both followers run in weak inversion at
equal W/L, the reference's at 4.5 times the detector's sink current, and the detector's gate
sits 181 mV under vref on an rppd divider. pk meets ref at a sine amplitude of about 192 mV
(bench trip), and the folded stage's flat-topped wave trips within a few millivolts of that
as a fundamental (bench cal, row trip_limited); the gap was set from trip runs, since the
weak-inversion estimate k*a = gap + nUt*ln(sqrt(2*pi*k*a/nUt)/N), with k = 0.957 of the
swing reaching the gate, reads 1 to 6 mV high against them. The calibration logic (`rtl/azumo_cal.sv`,
`doc/logic.md`) waits 512 clocks after enable and then for 16 samples above target, steps the
code down every 256 clocks while all of the last 16 samples are above, steps back up on the
first code that falls below, and locks once a 256-clock SETTLE sees at least 8 of 16 above.
At tt the loop starts at code 15, and the ten mismatch samples of the results run freeze codes
5 to 8, 3.1 to 3.9 ms after enable (model with logic, bench cal; the figure below is sample 1).

The code is frozen once, at the supply and temperature of the calibration, and does not follow
later changes of either. The drive then follows the chain's gain at the frozen code, so the
frozen amplitude of 160 to 240 mV holds at the calibration's own supply and temperature, and a
code frozen at one end of the range and held at the other can settle outside it. It does, low,
for a calibration at tt, 1.32 V, -40 C held at tt, 1.08 V, 85 C, where the chain's gain at
codes 5 to 8 is 1.1 to 1.3 dB lower (bench tz at those two ends); no bench of the project
runs that sequence. A clock generator that must hold the drive over such a change has to
calibrate again (en low, then high).

The clock comes from an AC-coupled self-biased inverter and a kit buffer on d.

## Results

The table is from one clean-clone run of `.ci/run` (`make test` with an empty HOME, at commit
fde6025, the circuit as it stands), at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
passives worst case) and fast_hot (ff, 1.32 V, 85 C, passives best case). A range spans the 10
fixed-seed mismatch samples of a row that has them, or the supply and temperature ends for the
rows named ends. The view column says what was simulated: "extracted chain" is azumo_amp from
its layout (capacitance only) with the other blocks as schematics, "model" is
`model/azumo_amp.va` with its parameters from the stages' schematics at the same corner and
sample. The table is written by `python3 scripts/results_table.py signoff/azumo.toml`; open
rows are on `signoff/pending`.

Every calibration sample of that run gave its figures. On the model, code 15 settles at 223.2
to 259.0 mV at tt, 211.2 to 252.3 mV at slow_cold and 232.3 to 264.6 mV at fast_hot, and the
frozen codes are 5 to 8, 4 to 10 and 9 to 11. In three samples (tt 8, fast_hot 1 and 8) the
limit legs ran again at a 1 ns step after a transient stopped (doc/notes.md).

Three rows need a word beside their figures. The frozen amplitude holds at the supply and
temperature at which the calibration ran (see Operation). The start-up row is measured with en
rising together with the supply, both ramped over 10 us (bench start). When en rises after a
long power-down with the supply already on, the output stage's cascode bias (vbc, pp) starts
near its zero-current state and leaves it on sub-threshold current only, so at slow_cold those
nodes settle many times later than the row's figure, though still far inside the 8 ms to lock.
No bench of the project runs that case.
The closed loop's frequency misses at slow_cold, and by more at the slow corner's 1.08 V, 85 C
end: -437.4 ppm (`signoff sim signoff/azumo.toml loop --corner slow_cold --at temp=85` on the
circuit as it stands).

| row | limit | tt | slow_cold | fast_hot | unit | view | status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 17.22 MHz, full code, both port capacitances (transistors; extracted once drawn) (`tz_full`) | >= 121 | 125.89 | 127.11 | 123.53 | dBohm | extracted chain | met |
| Transimpedance at 17.22 MHz, lowest code (transistors; extracted once drawn) (`tz_low`) | <= 116 | 113.93 | 115.97 | 111.34 | dBohm | extracted chain | met |
| Amplifier phase at 17.22 MHz, least over the 16 codes, in (0, 360] (transistors; extracted once drawn) (`phase_min`) | >= 160 | 181.64 | 172.19 | 187.46 | deg | extracted chain | met |
| Amplifier phase at 17.22 MHz, greatest over the 16 codes, in (0, 360] (transistors; extracted once drawn) (`phase_max`) | <= 200 | 185.75 | 177.43 | 190.63 | deg | extracted chain | met |
| Closed loop at full code from a tenth of target: envelope growth over 400 cycles (whole circuit, transistors) (`loop_growth`) | >= 5 | 274.39 | 236.46 | 229.3 | % | extracted chain | met |
| Closed loop at full code: frequency over the last 100 cycles against 17.22 MHz (whole circuit, transistors) (`loop_freq`) | +-300 | -179.43 | -374.45 | -144.07 | ppm | extracted chain | **open** (pending) |
| Drive amplitude after calibration, target 200 mV peak (model with logic; detector and comparator offsets from transistor mismatch samples) (`frozen`) | 160-240 | 190.17-205.18 | 191.59-200.63 | 195.16-209.46 | mV | model from the stages' schematics; detector and comparator schematics | met |
| Enable to lock (model with logic, mismatch samples) (`lock`) | <= 8 | 3.0915-3.8595 | 2.5795-4.1155 | 2.3235-2.8355 | ms | model from the stages' schematics; detector and comparator schematics | met |
| Supply current, mean over the last 100 cycles of the closed loop (whole circuit, transistors) (`idd`) | <= 1.5 | 1.4569 |  |  | mA | extracted chain | met |
| Input-referred noise current at 17.22 MHz, full code: an estimate from .noise on the schematic (`noise`) | <= 1 | 0.90757 |  |  | pA/rtHz | extracted chain | met (stretch) |
| Clock output swing over the last 100 cycles, share of the supply (whole circuit, transistors) (`clock_tt`) | >= 90 | 100.11 |  |  | % | extracted chain | met |
| Clock output swing over the last 100 cycles, share of the supply (whole circuit, transistors) (`clock`) | >= 90 | 100.11 | 100.29 | 100.07 | % | extracted chain | met |
| Phase margin of the transimpedance stage's loop, with its real source and load (transistors) (`pm_tia`) | >= 45 | 67.333 | 69.213 | 65.485 | deg | schematic | met |
| Phase margin of the intermediate amplifier's T-network loop, with its real source and load (transistors) (`pm_mid`) | >= 45 | 54.177 | 56.21 | 54.114 | deg | schematic | met |
| Phase margin of the squarer's self-biased inverter loop (transistors) (`pm_sq`) | >= 45 | 71.345 | 56.127 | 79.701 | deg | schematic | met |
| From supply and enable to every self-biased and AC-coupled node settled (whole circuit, transistors) (`startup`) | <= 200 | 16.99 | 14.99 | 13.99 | us | extracted chain | met |
| Model minus transistors, full-code transimpedance at 17.22 MHz (model parameters from block simulations at the same corner) (`model_agree`) | +-1 | -0.3805 | -0.50661 | -0.26234 | dB | model against the extracted chain | met |
| Failed checks of the self-checking logic bench around the model (`logic_bench`) | 0 | 0 |  |  |  | RTL (Verilator, Icarus) | met |
| Unknown output bits after reset, in Icarus (`logic_reset`) | 0 | 0 |  |  |  | RTL (Verilator, Icarus) | met |
| Routing, DRC and antenna violations of the logic through the kit's stock OpenROAD flow (`flow_route`) | 0 | 0 |  |  |  | routed logic (OpenROAD) | met |
| Worst setup or hold slack of the routed logic at the slow Liberty corner, 5% derate (`flow_slack_slow`) | >= 0 | 0.2916 |  |  | ns | routed logic (OpenROAD) | met |
| Worst setup or hold slack of the routed logic at the fast Liberty corner, 5% derate (`flow_slack_fast`) | >= 0 | 0.1233 |  |  | ns | routed logic (OpenROAD) | met |
| Series resonance of the resonator model against 17.22 MHz (R2) (`res_f0`) | +-5 | 0 | 0 | 0 | ppm | configured | met |
| Detector trip amplitude by bisection with a sine, 192 mV +- 3%, where the folded output stage's limited wave trips at about the same fundamental (R3, R19) (`trip_sine`) | 186.2-197.8 | 191.48 | 191.39 | 193.87 | mV | schematic | met |
| Largest transimpedance step between adjacent codes at 17.22 MHz (R5) (`code_step`) | <= 0.8 | 0.79943 | 0.76184 | 0.82408 | dB | extracted chain | **open** (pending) |
| Least transimpedance step between adjacent codes: the code is monotonic (R5) (`code_monotonic`) | >= 0.05 | 0.79238 | 0.70596 | 0.8002 | dB | extracted chain | met |
| Saturated drive at D (fundamental, 2 uA input), flat over supply and temperature (R6; second review, case 1) (`sat_drive`) | 230-260 | 232.32 | 228.57 | 231.27 | mV | extracted chain | **open** (pending) |
| Settled full-code amplitude from the describing function, at least 3% above the highest trip allowed, 216 mV (second review, case 3) (`settle_margin`) | >= 223 | 237.63 | 231.08 | 241.56 | mV | extracted chain | met |
| Mean of D less its rest level at the settled full-code point: the limit is symmetric (second review, case 1) (`mean_shift`) | +-20 | 4.5906 | 4.3808 | 4.1263 | mV | extracted chain | met |
| Least ratio of adjacent legs' fundamentals at D, full code: the drive never falls as the input rises (second review, case 1) (`no_fold_over`) | >= 1 | 0.98699 | 0.99265 | 0.96012 |  | extracted chain | **open** (pending) |
| Largest excursion of D from its mean at any drive up to 2 uA, full code: the limit has a ceiling (R18) (`crest`) | <= 240 | 222.38 | 211.62 | 241.7 | mV | extracted chain | **open** (pending) |
| Small-signal loop gain of the lowest code whose settled amplitude reaches the 200 mV trip, on the model from the stages' block simulations (R17) (`cross_x`) | >= 1.4 | 1.1855-1.4125 | 1.231-1.8742 | 1.2113-1.4194 |  | model from the stages' schematics; detector and comparator schematics | **open** (pending) |
| Step in settled amplitude from that code to the code below, on the model (R17) (`cross_step`) | <= 12 | 4.4142-15.243 | 1.5114-8.0951 | 7.0114-19.648 | % | model from the stages' schematics; detector and comparator schematics | **open** (pending) |
| Full-code transimpedance inside the band that puts x(15) at 1.9-3.6 (R17) (`tz_margin`) | 122.5-128 | 125.89 | 127.11 | 123.53 | dBohm | extracted chain | met |
| Full-code transimpedance at both supply and both temperature ends of each corner (R23) (`tz_full_ends`) | 122.5-128 | 124.83-126.74 | 126.89-128.75 | 122.53-124.53 | dBohm | extracted chain | **open** (pending) |
| Lowest-code transimpedance at both supply and both temperature ends of each corner (R23) (`tz_low_ends`) | <= 116 | 113.4-114.3 | 115.58-116.44 | 111.02-112.02 | dBohm | extracted chain | **open** (pending) |
| Least amplifier phase over the codes at both supply and both temperature ends (R23) (`phase_min_ends`) | >= 160 | 178.75-181.96 | 171.56-175.02 | 185.37-189.03 | deg | extracted chain | met |
| Largest amplifier phase over the codes at both supply and both temperature ends (R23) (`phase_max_ends`) | <= 200 | 182.69-186.43 | 176.42-180.51 | 188.51-192.49 | deg | extracted chain | met |
| Largest code step at both supply and both temperature ends of each corner (R23) (`code_step_ends`) | <= 0.8 | 0.76983-0.858 | 0.76184-0.84276 | 0.78164-0.88162 | dB | extracted chain | **open** (pending) |
| vbn unit current times a 38-square rppd, within +-1% of its tt value of 99.73 mV: a ratio of vref (R35) (`bias_flat`) | 0.09873-0.10073 | 0.099731 | 0.09971 | 0.099751 | V | schematic | met |
| vbn unit current times a 38-square rppd at both supply and both temperature ends of each corner (R35) (`bias_flat_ends`) | 0.09873-0.10073 | 0.099724-0.099758 | 0.09971-0.09973 | 0.099726-0.099779 | V | schematic | met |
| Phase margin of the bias cell's vbn loop (its OTA, forced leg and mirror), opened at the OTA's input (`pm_bias`) | >= 45 | 76.362 | 79.5 | 73.5 | deg | schematic | met |
| Supply current of the bias cell at tt (`bias_current`) | <= 60 | 48.382 |  |  | uA | schematic | met |
| Phase margin of the output stage's replica loop, the worse of codes 0 and 15 (R15) (`pm_rep`) | >= 45 | 59.414 | 62.828 | 57.519 | deg | schematic | met |
| Least Vds - Vdsat in the output stack at code 0 (R7) (`headroom`) | >= 100 | 163.22 | 192.66 | 103.44 | mV | schematic | met |
| Output stage current against 8x the replica's, 10 us after one code step (R8) (`code_step_current`) | +-3 | 0.1208 | 0.31221 | 0.039289 | % | schematic | met |
| Output stage main gate less replica gate after start-up (R8) (`gate_track`) | +-5 | 0.1271 | 0.2087 | 0.0814 | mV | extracted chain | met |
| First-cycle motional current of the loop against 28.7 nA, a tenth of target (R1) (`kick_current`) | +-5 | -0.0050871 | -0.027526 | -0.041568 | % | extracted chain | met |
| Detector trip as the fundamental at D, with the output stage's own limited wave on the transistor detector, less the comparator's offset (second review, case 2) (`trip_limited`) | 184-216 | 186.5-192.29 | 186.12-199.36 | 188.39-192.71 | mV | model from the stages' schematics; detector and comparator schematics | met |
| Detector trip by bisection with a sine, 192 mV +- 3%, every mismatch sample (R3, R4, R19) (`trip_mismatch`) | 186.2-197.8 | 190.03-192.69 | 190.02-192.56 | 192.56-195.04 | mV | schematic | met |
| Settled full-code amplitude on the model less the sample's own trip and three noise sigmas: code 15 clears the trip with room (R25) (`cal_margin`) | >= 10 | 30.591-71.509 | 11.591-65.941 | 39.29-74.825 | mV | model from the stages' schematics; detector and comparator schematics | met |
| Comparator input offset, standard deviation over the mismatch samples (R4, R19) (`cmp_offset`) | <= 1 | 0.59397 | 0.60341 | 0.59675 | mV | model from the stages' schematics; detector and comparator schematics | met |
| Comparator decision time at 1 mV overdrive (`cmp_time`) | <= 50 | 5.3494 | 6.2431 | 6.206 | ns | schematic | met |
| Wrong comparator decisions at +-1 mV, of 8 (`cmp_errors`) | 0 | 0 | 0 | 0 |  | schematic | met |
| Squarer output swing from a 20 mV peak input, share of the supply (`sq_small`) | >= 90 | 100.59 | 100.83 | 100.36 | % | schematic | met |
| Squarer duty cycle from a 200 mV peak input (`sq_duty`) | 45-55 | 51.253 | 50.592 | 51.984 | % | schematic | met |
| Squarer input capacitance at 17.22 MHz, a load on D (`sq_load`) | <= 200 | 109.3 | 59.388 | 114.89 | fF | schematic | met |
| Detector hold node settled after an 8% amplitude step, inside one relaxation time of the loop (`det_settle`) | <= 37 | 8.7057 | 12.592 | 5.2836 | us | schematic | met |

## Curves

![Transimpedance and phase against code](tz_code.png)

![Fundamental at D against drive, chain and model](limit.png)

![Calibration transient of the model](cal_transient.png)

![The drawn chain](azumo_amp_layout.png)

## The behavioural model

`model/azumo_amp.va` is pin-compatible with azumo_amp. The sense current goes through the
transimpedance of the present code, a band-pass of Q = 1 detuned from f0 that sets the phase
at f0 and rolls the gain off on both sides, and a limit with a ceiling

    v = u / (1 + |u / vs|^p)^(1/p)

to the drive port, where vs is the ceiling and p the sharpness of its knee (about 2.5 is close
to tanh, a large p is a clip). The code is the number of gain lines above half the supply.
Each bench that uses the model builds its parameters itself at its own corner and mismatch
sample (`scripts/blocks.py`, `scripts/cal.py`) from one instance of the chain, the three
stages from their schematics with their own bias and the detector and squarer at D. Sixteen AC
runs, the gain lines moved by `alter` between them, give the transimpedance and phase at each
code. Two transient legs at code 15, 3 us each at a 2 ns step, drive S with sines whose linear
output would be 0.28 V and 0.235 V times the full-code loop gain, and vs and p are fitted to
their describing function; the fit prints its residual, and a fit on its grid's edge voids the
sample. A leg whose transient stops on too small a timestep runs again alone at 1 ns. Later
decks parse the same netlist under the same seed and repeat the code-15 AC point, so that a
different draw would void the sample too.

For the trip, the same chain runs at the code where the model first settles above 200 mV,
driven to a 200 mV fundamental, and its wave at D (mean and seven harmonics) drives the
transistor detector through 100 ohm with the clocked comparator on pk and ref. Two secant
runs of 14 us find the fundamental where pk - ref, sampled 10 ns before the comparator's last
four edges, equals the comparator's offset from bench cmpoff's bisection. .noise on the
comparator's sampled inputs gives the noise. In the transient a lock-in at f0 reads the
fundamental at D with the detector's 2 us time constant, compares it with the trip plus a
seeded Gaussian value a microsecond, and hands `above` to the logic through d_cosim, at a
maximum step of T/20; the run ends 0.2 ms after lock, and the frozen amplitude is read only if
lock has risen and held. Where code 15 settles more than five noise sigmas under the trip, the
logic can't leave WAIT, so bench cal skips the transient and prints neither figure.

The results run gives, over the ten mismatch samples of each corner:

| corner | frozen amplitude (mV) | frozen code | worst lock (ms) | settled code 15 less trip and 3 sigma (mV) |
|---|---|---|---|---|
| tt | 190.2 to 205.2 | 5 to 8 | 3.86 | 30.6 to 71.5 |
| slow_cold | 191.6 to 200.6 | 4 to 10 | 4.12 | 11.6 to 65.9 |
| fast_hot | 195.2 to 209.5 | 9 to 11 | 2.84 | 39.3 to 74.8 |

Every sample locks. The crossing, the lowest code whose settled amplitude reaches 200 mV, lies
at x = 1.19 to 1.87 with steps of up to 19.6% to the code below (rows cross_x and cross_step,
listed): the folded stage's limit is sharper than tanh (p of 2.75 to 10.5 in the samples'
fits, 28 of 30 between 2.75 and 5), so codes far below 15 still settle above the trip.


## Calibration on transistors

`make calrun` runs the whole circuit on transistors at tt (bench calrun, `doc/calrun.md`) with
the logic built for a 32-clock blanking and a 32-clock step period, starting from 150 mV at D,
and the model through the same logic, start and 360 us run (bench calmodel, in
`calrun/azumo_calrun.toml`). The figures here are from its run on the first output stage; on
the folded stage its transistor run has not finished (Not run, below). The model steps 15, 14,
13, 12, 11 every 32 us from 85 us on, finds code 11 at 194.8 mV under its 199.4 mV trip,
returns to 12, and locks at 245 us with 202.7 mV at D. The transistors step once further, to
code 10, return through two SETTLEs, and lock at 307.5 us on code 12 with 205.4 mV. Their trip
on the chain's own wave, with the clocked comparator, is 193.7 mV, 5.7 mV under the model's,
which is why the model stops one code earlier near the crossing (`doc/calrun.md`).


## Not run

- The model is judged against the transistors on its full-code transimpedance (row
  model_agree). Its limit is fitted at code 15 only, on two legs of 3 us (which read the
  fundamental up to 0.3% low against 8 us).
- The calibration rows rest on the model. The one calibration on transistors, `make calrun`
  at tt with shortened periods, was made on the first output stage. Rerun on the folded one,
  its transistor run did not finish within its 150-minute time-out on a loaded machine, so
  it has no figure there; it is not run at the other corners or under mismatch.
- The trip in bench cal comes from the chain's own wave, rebuilt from seven harmonics and
  driven into the detector through 100 ohm, with the clocked comparator running for 14 us; the
  kickback that builds up over a longer run is not in it (signoff/pending, calrun_trip).
- `make crossings` was rerun on the folded output stage with benches tz, vdsat and step added
  (doc/crossings.md); ltz, triplim and `make cross` were not rerun there.
- Benches ltz and triplim drive six chains at once on one bias, and `make cross` sixteen, the
  way that made bench tz read Tz(0) 0.1 dB low; whether their figures move with one chain a
  run has not been measured (signoff/pending, shared_bias_legs).
- The comparator's noise is the sampled noise of its input switches and the detector in front
  (.noise while it tracks); the latch's own noise is not included. It is an estimate.
- The logic's flow is judged at the kit's slow and fast Liberty views with the flow's one
  extraction corner (doc/flow.md).
