# Design notes: failures met, their causes and fixes

Each entry: what failed, its cause, its fix. Newest last.

- **The 180 mV sine trip put the trip on the chain's own wave near 215 mV, and a 167 mV one
  put it at 172.5 mV (bench triplim, tt; row 184-216 mV).** Cause: on the output stage's
  compressed top the follower conducts over a longer part of each cycle than on a sine, so
  the detector reads the limited wave higher than its upward crest (162-167 mV at a 200 mV
  fundamental). Setting the sine trip to that crest went the wrong way. Fix: the sine trip
  interpolated between the two runs, 189 mV (divider 2/9 of vref: 188.2 / 188.2 / 190.5 mV,
  bench trip), and the rows trip_sine and trip_mismatch at 189 mV +- 3%.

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
- **The flow script found no antenna count after a clean route.** Cause: check_antennas writes
  only the violating nets to `drt_antennas.log`, so the file is empty when clean, and its counts
  (ANT-0001, ANT-0002) go to the route log. Fix: `flow/flow.py` reads the last counts from
  `5_2_route.log` and checks the DRC report's markers against the router's last pass there.
- **The logic bench took two minutes of CPU to build, into 57 MB of C++.** Cause: Verilator
  inlines functions and unrolls their loops, so the loop model's bisection (50 passes over a
  16-node describing function) was copied into every place that called it. Fix: the two
  functions carry `/*verilator no_inline_task*/` and take all they use as arguments (a
  non-inlined function may not read module variables). The build is now 0.45 MB and takes
  13 to 17 s.
- **The logic bench hung on a copy whose en did not reset the logic.** Cause: case
  reset_in_idle waited for the reset flip-flops' output to rise, and it had risen already.
  Fix: every wait of the bench has a limit, and a watchdog at 400 ms of simulated time counts
  a failure and prints the figure.
- **The supply-kick case started with the detector's hold at 106 mV, not 450 mV.** Cause: the
  stale hold was set before en rose, and the model discharges the hold while en is low. Fix:
  the hold is set just after en rises.

## Bias, transimpedance stage, intermediate stage

- **Bias start-up leg stayed on: 2.3x the current and the wrong temperature drift.** Cause:
  with MN1 in weak inversion its gate sat near 0.28 V and a 2u/0.5u sense device could not
  pull against the start-up pull-up. Fix: the sense device is a 10u/1u copy of MN1 and the
  pull-up a 0.5u/20u device.
- **The constant-gm core's I*R was not proportional to absolute temperature (+34% at
  fast_hot), so no ratio could flatten vbn.** Cause: MN1 in moderate inversion (1.7 uA/um)
  left a 1/(mu R) term. Fix: MN1 20u and MN2 160u at 0.5 uA/um.
- **The VGS/R leg drifted only +-5%.** Cause: MN3 in moderate inversion. Fix: MN3 20u in weak
  inversion (about +-30%), balanced by roughly equal PTAT and CTAT currents; I(vbn)*R then
  holds within +1.3% over the corners (bench biasflat).
- **A plain common-source TIA gave A of 20-25.** Cause: intrinsic gain about 23 at L = 0.3u,
  and the output sits at one VGS. Fix: an NMOS cascode over an L = 0.13u input device.
- **TIA gain fell from 36 to 25 by 3 MHz.** Cause: the load PMOS's Cgd coupled the output into
  its own gate and vbp. Fix: a 50 kohm / 4 pF filter on each stage's PMOS gate.
- **Cascode in triode at fast_hot (A = 15).** Cause: a triode-device cascode bias put the
  cascode's source at 0.31 V against a VGS1 of 0.37 V. Fix: a weak-inversion diode sets the
  cascode and follows VGS1 over the corners.
- **Mid output stuck at 0.16 V.** Cause: a 30 mV VGS difference between the TIA output and the
  mid gate multiplied by (R1 + R2)/Rin. Fix: a DC-blocking Cc in series with Rin.
- **Plain common-source mid: -3.5 degrees of lead and +-1.5 dB of gain over corners.** Cause:
  loop gain 2.8, crossing at 12.6 MHz. Fix: cascoded mid.
- **Cascoded mid with a pure R-C-R T had 11-13 degrees of margin.** Cause: the loop factor
  kept falling above the T's zero and the gate pole was low. Fix: R3 in series with C1,
  network impedances halved, part of the lead from the Rin-Cc high-pass.
- **TIA margin 44 degrees once the mid was cascoded.** Cause: the mid's input became a virtual
  ground, loading the TIA on Rin. Fix: Cf of about 10 fF across Rf (-2.5 degrees at 17.22 MHz).
- **Tian probe formula divided by zero.** Cause: Ti = ia/(1 - ia) with ia = 1 when the gate
  side draws no AC current. Fix: the combined form (Tv*ia + ia - 1)/(Tv*(1 - ia) + 2 - ia).
- **The stab bench's reference chain made loop gains read 1.0, and later spoiled the
  squarer's probe.** Cause: its 1 A drive stayed on in the probed runs through the shared
  bias line. Fix: it has its own run, last, and its drive is switched off after it.
- **The squarer's probe found no crossing in the merged stab bench.** Cause: its section
  named the ground vss, which the rest of the deck calls 0, so vss floated. Fix: the section
  ties vss to 0.
- **I(vbn) x R is flat only at the three sign-off corners.** At the crossings (ff at 1.08 V and
  85 C; ss and ff at 1.2 V and 27 C with crossed passives) bench biasflat reads -5.6%, +5.7% and
  -5.2% against tt. Cause: the CTAT share, a weak-inversion VGS over rppd, follows the process
  corner (+-5% at room temperature), and the current moves about 3% per 120 mV of supply. At
  the sign-off corners process and temperature happen to cancel. Not fixed yet; listed in
  signoff/pending (bias_flat_crossings), details in doc/crossings.md.
- **Fix of the entry above: vbn's current is now vref/8 over a 38-square rppd unit.** An OTA
  holds 3/4 of vref across six such units and a cascoded mirror copies the current into the
  vbn diode. Bench biasflat then reads 99.73 mV at tt and 99.65 to 99.80 mV at every corner,
  end and crossing (within -0.08% / +0.07%).
- **biasflat's NMOS test mirror read the drift of its own drain, not the unit's.** With its
  drain at 0.5 V it read 0.7%, 3.0% and 4.9% above the vbn unit at slow_cold, tt and fast_hot
  (a scratch run of the unit and one copy). Cause: at L = 1u the NMOS has gm/gds of only about
  35, and the unit's VGS runs from 0.48 V (slow_cold) to 0.36 V (fast_hot). Fix: the copy's
  drain follows vbn, so biasflat reads the unit's current. Note that the output stage's copies,
  with their drains near 0.2 V, read 9.8%, 12.8% and 7.9% below the unit there (same scratch
  run), so their own spread of about +-2.5% still lies between vref and the limit level.
- **The first OTA had 1.2 mV of systematic offset at slow_cold and 1.0 mV at fast_hot.** Cause:
  its tail came from the constant-gm core, whose current spans 0.64 to 1.43 times the forced
  current over the corners, so its loads ran at another current density than the mirror whose
  gate they drive. Fix: the tail copies vbn (plus a 0.26 uA core share that starts the OTA),
  which gives -0.64 mV at slow_cold and +0.06 mV at fast_hot (scratch operating points), at most
  0.11% of the forced 0.6 V.
- **The mirror's drains sat only 0.12 V below vdd at slow_cold.** Cause: the first cascode bias
  was a strong-inversion diode fed from the core, whose VSG drifts less than the cascodes' over
  the corners. Fix: a diode at the cascodes' current density over a triode device, fed from
  vbn, puts the drains 0.17 to 0.32 V below vdd over the corners and ends and leaves the forced
  leg's cascode 0.18 V at ff, 1.08 V, 85 C (scratch operating points).

## Output stage

- **A plain diode replica could not hold the main current within 3% of 8x the replica.**
  Cause: the NMOS current moves 6% per 100 mV of Vds at L = 0.5u, and the main device's drain
  sits at another voltage than a diode's. Fix: a 1:8 copy of the whole leg with an OTA holding
  its load node at the main stage's; the step bench now reads -0.17% at tt.
- **The first pseudo-resistor bias collapsed at code 15.** Cause: a PMOS diode drawing 1 uA
  from the replica gate, only 0.35 V at code 15. Fix: the pseudo-resistor's gate on the
  replica's source node.
- **Mirrors from vbn ran 14-24% high and followed VDD.** Cause: their drains on supply-referred
  nodes. Fix: cascoded mirrors from a separate bias diode.
- **Cascode triode entry does not limit the downward swing.** Cause: once the cascode is in
  triode the output follows node x down, and at code 15 the input device is hardly
  degenerated: 850 mV of downward swing at 300 mV in. Attempt 1: a catch device at x (drain to
  vdd, gate 0.12 V below the cascode's) cut the output fundamental at 300 mV in only from 449
  to 409 mV, at 1 dB of gain, and was removed. Still open (row sat_drive).
- **Downward limit, attempts 2 and 3.** A fixed-gate NMOS catch at x can't limit: x moves only
  about 50 mV before the cascode enters triode, and a catch idle at rest needs about 0.24 V of
  control. A PMOS catch at x with its gate driven from out directly limits at a level set by
  the PMOS threshold (moves with corner). What stands: a PMOS catch (200u/0.13u) whose gate is
  coupled from out through 2 pF and biased from a 1:10 replica set a flat current times rppd
  (0.26 V) below it, so that it takes 50 uA once out falls 0.26 V below its mean. Output stage
  alone, 300 mV in: 272 / 243 / 257 mV fundamental (tt / slow_cold / fast_hot), from 435 /
  424 / 407 mV; chain with 2 uA in: 239 / 177 / 230 mV against 230-260 mV. Cause of what is
  left: under large drive the gate's average slides 0.34 V (tt) to 0.38 V (slow_cold) below
  its bias through the pseudo-resistor, and the stage clips high for two thirds of a cycle.
  Settings of the catch's drop from 0.20 to 0.32 V all left slow_cold about 65 mV below tt; a
  linear gate resistor in place of the pseudo-resistor lost the limit (505 mV). The next fix
  needs a gate bias that the drive does not pull, or a bound on the input device's peak
  current. Row sat_drive stays open.
- **The detector never trips on the chain's own wave (second review, case 2, shown).** Bench
  triplim: at full code with 0.1-0.3 uA in, the fundamental at D reaches 163-209 mV at tt,
  but the upward excursion of D stops near 0.15 V (the stage clips upward at I_RL*RL, 0.2 V,
  and the mean of D moves with the drive), so the detector's hold node stays at least 11.4 mV
  (tt), 21.6 mV (slow_cold) and 4.2 mV (fast_hot) under its reference: no trip at any drive,
  and calibration would never leave WAIT. (Before the downward catch: 17 mV under at tt.) Cause: the
  detector reads the positive peak, which the output stage clips first. Not fixed in the
  first cut; row trip_limited stays open. Ways out: the limit made symmetric about a fixed
  mean with its upward level above the trip, or a detector of the side that limits last.
- **The chain's full-code transimpedance was 120.86 dBohm at fast_hot (row: 121).** Cause:
  the gain of the first two stages falls 2.3 dB from tt to fast_hot. Fix: the mid's input
  resistor from 64 to 60 squares, +0.5 dB at every corner: 121.42 at fast_hot, and code 0
  still 115.2 dBohm at slow_cold (row: 116). Its cost: the heavier load takes the TIA's
  open-loop gain to 29.9 at fast_hot, just under the 30 of R13's budget (bench tzchain); the
  TIA's transimpedance there is still 91.0 dBohm.
- **Largest code step 0.96 dB at slow_cold (0.81 at tt).** Cause: the segments were sized for
  equal ratios of 1/gm + Rs with the typical 1/gm; cold and slow, 1/gm is smaller, the range
  grows to 13.1 dB and the steps grow toward code 15. Not fixed; row code_step open. Way
  out: a range of about 11 dB centred on the corners, or a smaller share of 1/gm.
- **Output pole at 85 MHz, short of 100 MHz.** Cause: RL rose to 1.13 kohm for +15.5 dB at code
  15 with 480 uA. Not fixed in the first cut; the chain's phase still lands at 191-194 degrees.

- **The one-sided limit gave way to two matched catches (second review's R14).** The stage
  now limits on both excursions of its current. A PMOS catch (XMK) feeds x from vdd once out
  falls below its mean, and an NMOS catch (XMU) sinks from x once out rises above it. Each
  catch's gate follows out through a cap and rests at a level set by its own 1:10 replica,
  carrying 5 uA with its gate a flat current times rppd away, so the onset does not move with
  the corner. We chose weak inversion on purpose. For tanh the catch current needed at an
  excursion y of the ceiling Vs is (Vs/RL)(atanh(y) - y), which grows about e-fold per 25-35 mV
  between 0.3 and 0.9 Vs, close to what a weak-inversion catch does through its coupling cap
  (about 40 mV at out). The cut-off room is 0.30 V, beyond the catches' onset.
- **A sink at the array's foot cost 6.5 dB of gain.** We tried bounding the input device's
  current with a 960u/0.13u NMOS under the whole array, in triode at rest and saturating near
  twice the stage current. The full-code chain fell to 116.9 dBohm at 0.1 uA (from 123). Cause:
  a short device saturates softly, and at 58 mV and 443 uA it showed 303 ohm (gds 3.3 mS) in
  series with every code. Fix: removed. A long device would need about four times the width.
- **Without a servo, D's mean fell with the drive.** With the catches and the symmetric
  pseudo-resistor alone, ltz at tt gave a mean shift of -9 mV at 0.1 uA, -32 mV at 0.3 uA and
  -314 mV at 2 uA. Cause: with its gate's mean held, the input device's square law raises its
  mean current, and the catches centre on out's mean because their gates are AC-coupled. Fix:
  a slow OTA compares out (through a 1.6 MHz low-pass) with vref and trims gm through the
  pseudo-resistor. The mean shift is now -2 mV at 0.3 uA (scratch run, tt).
- **The servo and the catches do not hold 2 uA (rows sat_drive and crest).** At 2 uA the mid's
  output swings 0.11-1.02 V, the main gate swings 0.43 V each way about g, and the input
  device's current peaks at 6.9 mA, of which the downward catch supplies up to 5.9 mA (scratch
  run, tt). The catch current grows about e-fold per 40 mV of out, so absorbing milliamps
  costs 150-200 mV beyond the onset, and the mean still falls 0.3 V. Attempt 1 was the foot
  sink above. Attempt 2 raised the servo's range eightfold (2 uA tail, degenerated pair): no
  change at 2 uA (361 mV fundamental, mean -314 mV), because at that swing the pseudo-resistor
  conducts strongly both ways and pins gm's mean to g. Attempt 3 widened the downward catch to
  450u and moved its onset in (XRK2 100 squares): the settled point became more symmetric
  (+178 / -219 mV at 0.3 uA, from +180 / -237 mV) but 2 uA still gave 362 mV and a crest of
  384 mV. What is left needs a bound on the input device's current that costs no small-signal
  gain at code 15, or a catch drive with more than unity gain from out.
- **The catches cost about 0.5 dB of small-signal gain.** At rest each carries 1-3 uA, so its
  gm against RL is a few percent of feedback. This shows in Tz(15) and grows hot.
- **The PMOS source at x now copies the constant-gm unit.** With the flat current, Tz(15)
  spread over 8.3 dB from fast_hot to slow_cold (RL 1.2 kohm, bench tz); with vbp it is
  7.0 dB (121.3 to 128.3 dBohm), since the source's share of the stage current falls cold and
  rises hot against the input device's gm/ID. This still misses the 122.5-128 dBohm band at
  both extremes, and the code steps (12.6 dB over 15 codes at slow_cold) stay above 0.8 dB. The
  remaining spread is mostly the first two stages' (about 4.1 dB). The row tz_full (121 dBohm)
  holds at fast_hot with RL at 1.2 kohm, up from 1.13 kohm to pay back the catches' loss.
- **The cascode gate sat too low for code 0 at 1.08 V.** With vcg eight string units under
  vdd (0.23 V) the input device kept only 5 mV beyond Vdsat at slow_cold. Three units (0.09 V)
  give 121 mV (bench vdsat).

- **The detector now trips on the chain's own wave, at the top of its row.** Bench triplim:
  214.6 mV at tt and 215.3 mV at slow_cold (row 184-216 mV); at fast_hot the six legs reach
  only 204 mV of fundamental and the hold node stays 4.6 mV under its reference, so no trip
  is printed. The wave is lopsided the other way now: the upward side is compressed more, and
  at a 200 mV fundamental its upward peak is 164 / 167 / 162 mV (tt / slow_cold / fast_hot).
  A detector whose sine trip sits near 180 mV would trip near 229 mV on this wave, so for a
  200 mV trip it needs a sine trip near 165 mV, or a more symmetric limit.
- **The stage current sits 2.5-3.5% under 8x the replica's (row code_step_current).** Bench
  step: -3.36 / -2.52 / -3.53 % (tt / slow_cold / fast_hot), the same before and after the
  code step, from -0.17% at tt in the first cut. Cause: the servo's own offset. Its output
  mirrors (4u/1u and 2u/1u at 0.2 uA) differ by 26% in current through their drain voltages,
  and the servo then holds out about 15 mV above vref (an operating point at tt). Lengthening
  the mirrors to L = 4u halved the mismatch (-2.96% at tt, an operating point only) but was
  not carried into the cell. The fix is a servo whose output stage is balanced at gm's level,
  or a servo that only acts beyond a few tens of mV. The same offset shows in gate_track
  (bench start): the main gate sits -3.1 / -1.8 / -4.4 mV from the replica's (row +-5 mV).

- **After the rework the step bench read -3.36 % (row +-3 %, tt).** Cause: the mean servo's
  mirrors at L = 1u were unbalanced by their drain voltages and held out about 15 mV above
  vref, which the replica does not copy. Fix: the servo's mirrors at L = 4u: -2.82 / -2.14 /
  -2.86 % (bench step, tt / slow_cold / fast_hot). The offset itself is smaller, not gone.

- **The catches alone had no ceiling (rows sat_drive, crest, settle_margin).** Cause: a
  weak-inversion catch grows only e-fold per 40 mV of out, so the settled amplitude grew as
  x^0.58 and 2 uA in gave 324-352 mV of fundamental. Fix: the cascode now folds. An NMOS
  cascode runs from x up to a fold node y, a PMOS fold source carries I_F into y, a PMOS
  cascode takes the rest to out and RL runs from out to vss. RL's current then stays within
  0 and I_F on both sides, and the replica loop rests it at I_F/2, so out stays within
  I_F/2 * RL of its rest level. The PMOS source at x stays, so the input device carries more
  than RL's current and the gain is not tied to the ceiling. The catches stay at x and give
  the soft knee below the bound.
- **The first fold came out as a hard clip.** With the catches as they were (onset 100 and
  120 squares, 0.85 of out on their gates), the stage alone settled at 207 mV at x = 1.4 and
  214 mV at x = 1.9 (scratch run of the stage with a sine through 1 kohm, tt), where tanh
  gives a ratio of 1.19. Cause: the catches conducted too little at 100-170 mV of out, so the
  wave reached the bound while still nearly linear. Fix: coupling caps 48 um square (about
  0.9 of out on the gates), onsets at 138 and 161 squares and the ceiling at about 225 mV:
  217 mV at x = 1.4 and 239 mV at x = 1.9, and a fitted Vs of 200 mV (same scratch run).
- **The upward ceiling sat 9% under the downward one.** Cause: at I_F the PMOS cascode's VSG
  rose about 100 mV and pushed the fold source toward triode, so out stopped at 367 mV
  against 405 mV (scratch run, tt). Fix: the cascode from 96 to 160 um and y held about
  0.38 V under vdd by a diode at the cascode's density.
- **The first replica OTA held f 12.6 mV above vref.** Its output branch (an NMOS mirror of
  one side against a PMOS source) was unbalanced by its drain voltages. Fix: a plain
  five-transistor OTA with a PMOS pair (f now rests near 0.22 V) and an L = 2u mirror: 3.5 mV.
- **The fold current ran 16% low at slow_cold with an ideal flat I*R (scratch run).** Cause:
  the cascode of the vbn mirror took its gate from one strong-inversion diode, so the mirror's
  drain sat at 0.23 V against the vbn diode's 0.47 V, and DIBL at L = 1u moves the current
  about 0.45% for every 10 mV. Dropping the cascode gave +14% at fast_hot instead. Fix: the
  cascode gate from two stacked unit diodes, so the drain sits near vbn's own VGS: -2.1 /
  -0.5 / +0.3% (slow_cold / tt / fast_hot), and the rest level of out within 214.6-219.9 mV over
  the corners and temperatures (scratch run, bias as drawn).
- **Gain over temperature (R24, R38).** With the PMOS source at x copying vbp alone, the
  stage's gain fell 1.8 dB from -40 to 85 C (tt, stage alone): gm/ID of the input device falls
  about as 1/T, and about 40% of its current (the fold's share) is flat. Fix: the source's
  unit carries 1.1 PTAT units less 0.75 flat units, so the input device's current rises
  about as T: +0.29 / -0.49 dB at -40 / 85 C (stage alone, tt). The catches rest at 25 uS together (0.3 dB of
  loss at tt, from 1 dB), since their onsets moved out.
- **The supply share is still -0.63 / +0.52 dB (stage alone at tt, 1.08 / 1.32 V; budget
  +-0.2).** Cause: vbp's current moves about +-3.6% over the supply range (the constant-gm
  core has no cascode), and the PTAT-less-flat source multiplies that about 2.3 times in
  the input device's current. A plain vbp copy gave -0.40 / +0.34 dB. Attempt: a resistor
  from the source's diode node to vss, meant to take a current that grows with vdd; it added
  instead and the source's current doubled (scratch run, not kept). What is left needs a
  cascoded constant-gm core in azumo_bias, or a PTAT current of the output stage's own.

- **The chain still folds over at 2 uA (rows no_fold_over and sat_drive, schematic chain,
  bench ltz).** The fundamental peaks near 0.3 uA and falls by 1.5-2.7% to 2 uA, because D's
  duty moves to 0.55-0.58 there and its upward excursion stops 15-40 mV short of the downward
  one. Attempt 1, the fold alone with the ceiling near 216 mV: least ratio 0.985 / 0.987 /
  0.968 and sat_drive 220.5 / 223.3 / 219.4 mV (tt / slow_cold / fast_hot). Attempt 2, a mean
  servo (PMOS pair, L = 4u mirror) and the ceiling raised 6% through RL: 0.986 / 0.984 / 0.973
  and 228.7 / 230.4 / 228.1 mV; settled_mv 234.2 / 236.2 / 236.0, crest 209 / 215 / 223 mV,
  mean_shift -2.5 / -1.4 / -3.7 mV, all met. Attempt 3, the upward catch's onset from 161 to
  180 squares: 0.972 and 228.1 mV at fast_hot, no change, so that catch is not what stops
  the upward side. Not found yet; the intermediate stage's clipped wave at 2 uA is the next
  suspect.
- **The mean servo no longer costs the step bench its margin.** With the PMOS pair and the
  L = 4u mirror at gm's level the main current sits +0.11% / +0.04% from 8x the replica 10 us
  after the code step (bench step, tt / fast_hot), from -2.82% / -2.86%.
- **Bench ltz read its 2 uA leg while the crest still moved.** At 8 us the crest of that leg
  moved about 0.4 mV (0.2%) a microsecond at slow_cold, while every fundamental moved under
  0.05% (17-cycle windows ending at 7 and 8 us, schematic chain). Fix, partial: the run ends
  at 10 us (about 11 instead of 9 minutes at slow_cold), where that crest still moves about
  0.14% a microsecond (row target 0.1%); the figures themselves did not change beyond
  0.06 mV (sat_drive 230.45 against 230.50 mV). A start nearer the settled state is not done.
- **Why the 2 uA leg was lopsided (rows sat_drive, crest, no_fold_over).** We probed the 2 uA
  leg inside the chain (a copy of bench ltz with that leg alone, 8 us, gear for clean branch
  currents, schematic chain). Two stages each take a share.
  The output stage's upper half was short. In the lower half the input device pulls x and y
  down to about 30 mV while RL's current is 0, and at each rise of out y comes back to 0.88 V
  in about 2 ns. Through XMF's gate-drain capacitance that step lifted pf, so I_F fell from
  305 to 219 uA and came back on pf's diode with about 14 ns. RL's current follows I_F, so out
  crept up along that recovery and stopped at 432 mV against I_F * RL = 465 mV, while its fall
  (RL against 1.8 pF, 2.7 ns) was sharp (tt). With 100 pF on pf as a check, pf moved 1.2 mV,
  I_F held 302 uA and the top went flat at 445 mV.
  The intermediate stage set the duty. Its output rests at 0.50 V, clips 0.39 V under that
  (M1 and the cascode in triode) and rises 0.53 V over it (tt; 0.31 and 0.48 V at fast_hot).
  The pseudo-resistor centres the main gate's peaks on g, which is also about where the stage
  turns over, and the skewed wave spends more than half the cycle below its peaks' midpoint
  (median 147 mV under g at tt). D then sat in its upper half for 0.55 (tt) to 0.58
  (fast_hot) of the cycle. With the droop gone this shows fully: at fast_hot D's mean rose
  33 mV at 2 uA and its downward excursion reached 253 mV.
- **Attempt 1: the fold source's gate filtered.** XMF's gate takes pf through 20 kohm with
  20 pF to vdd (0.5 us, about nine periods), so y's step only moves it 3 mV. Bench ltz copy at
  tt: sat_drive 246.2 mV, crest 231.4 mV, settled 249.0 mV, mean_shift 4.1 mV, but the least
  ratio 0.987 (249.5 mV at 0.6 uA, 246.2 mV at 2 uA, D's mean 19.5 mV up at 2 uA). At
  fast_hot the 2 uA leg's crest was 253 mV. The flat top is needed, but the duty is left.
- **Attempt 2: more servo.** With the filter, the mean servo's tail 8x (2 uA) took the 2 uA
  leg at fast_hot from a mean of +33 to +24 mV and a crest of 241 mV. Not kept: at that swing
  the pseudo-resistor conducts hard both ways and pins the gate, and an 8x servo would put its
  loop's crossing near its own 1.6 MHz low-pass. Halving the downward catch (onset kept in weak
  inversion) changed nothing (+31.6 mV), so the catches do not set the duty.
- **Attempt 3: the intermediate stage's rest raised.** A 345 kohm rppd from the mid's gate to
  vss lifts out by about I*(R1 + R2). At 79 mV of lift tt came out even (duty 0.52, mean
  -1.4 mV, 256 mV at 2 uA), but at 100 mV slow_cold turned the other way (its top clips near
  vdd: duty 0.44, mean -41.5 mV) while fast_hot still read 0.55. A fixed lift can't follow
  the corners, since the room over the rest grows with vdd and the room under it shrinks with
  VGS. Not kept.
- **Attempt 4: a top clamp in the intermediate stage.** A PMOS diode (4u/0.5u) from
  out to g, in its own well on out, conducts once out rises about one threshold over g. The
  room under the rest is also about one threshold (VGS less the stack's saturation voltages),
  so both sides clip near the same distance at every corner. It is off at lock, where out
  moves tens of mV, and it carries only what Rin draws from g. Copy of bench ltz with the 2u
  clamp: tt sat_drive 249.1 mV, crest 220.5, settled 248.9, mean_shift 3.8, least ratio
  0.998; fast_hot 252.5, 227.5, 249.5, 2.3, 0.996. With 4u (0.6 and 2 uA legs alone): ratio
  1.0004 at slow_cold and 0.998 at fast_hot.
  Bench ltz on the extracted chain with the 4u clamp (tt / slow_cold / fast_hot): sat_drive
  248.9 / 243.2 / 252.2 mV, crest 228.7 / 221.7 / 234.4 mV, settled 248.4 / 241.4 / 249.6 mV,
  mean_shift 10.8 / 10.0 / 9.5 mV, least ratio 1.0003 / 1.0004 / 0.9989. fast_hot still
  folds over by 0.1% (252.5 mV at 0.6 uA, 252.2 mV at 2 uA, D's mean 18 mV up at 2 uA), so
  no_fold_over stays open there. The filter run was drawn as one 115 um cap, since split in
  three for the kit's MIM area limit (the same 20 pF).
- **The two changes cost the small-signal chain gain and phase (rows tz_low, phase).** Bench
  tz on the drawn chain: Tz(15) 126.47 / 127.76 / 123.93 dBohm, Tz(0) 114.62 / 116.74 /
  111.81 dBohm, phase 175.0-179.3 / 163.4-169.1 / 182.4-185.5 deg (tt / slow_cold /
  fast_hot), against Tz(0) 115.92 dBohm at slow_cold and 173.5-193.8 deg before. So tz_low
  now fails at slow_cold by 0.74 dB, and the phase sits 8-12 deg under the 188-198 deg that
  the loop's frequency wants. A copy of bench tz at tt on the schematic chain splits the cause:
  the first cut 125.46 dBohm and 182.5-189.6 deg; the gate filter alone 125.83 dBohm and
  183.0-186.3 deg (I_F no longer follows y at small signal); the clamp alone 125.78 dBohm and
  176.5-183.9 deg; both 126.15 dBohm and 177.0-180.6 deg. The clamp's gate capacitance (about
  30 fF from g to out, its well on out) sits across the T network and takes about 6 deg, which
  also lifted pm_mid to 68-69 deg (bench stab). A smaller clamp (0.5u/0.13u) or a clamp
  whose gate hangs on the T network's midpoint should give back most of it; not tried yet.
  The other rows hold on the schematic: pm_rep 57.1-62.5 deg, headroom 101.8 mV at fast_hot,
  code_step_current 0.03-0.31%. Attempts 1 and 4 were drawn and signed off (azumo_amp.toml,
  on a branch) but not merged: tz_low is a binding row, and 163-169 deg at slow_cold would
  pull the loop's frequency further than the -375 ppm it reads now. The schematic stays as
  before both.

- **One chain alone missed tz_low at slow_cold (116.03 dBohm, row 116), where bench tz had
  read 115.93.** Cause: the bench drove sixteen chains at once, one a code, on one azumo_bias,
  vref and en, so each leg's signal reached the others through those lines. Every figure of
  the bench held the other legs' signal as well as its own (phases up to about 4 deg off), and
  the degeneration's code-0 end had been sized against that reading. Fix, bench: one chain in
  azumo_core on its own bias, the gain lines moved with alter, one AC run a code. Fix, circuit:
  the end segment, which only code 0 uses, from 4.38 to 4.765 um (main) and 4.39 to 4.775 um
  (replica), 1.25 times the first cut's: Tz(0) 115.97 dBohm at slow_cold (bench tz,
  extracted). Its step had been the smallest at every corner and is now 0.754 / 0.792 /
  0.801 dB (slow_cold / tt / fast_hot), from 0.687 / 0.723 / 0.729. Every other step at tt
  sits at 0.795-0.800 dB, so a longer whole set would have taken code_step at tt past 0.8.
  The longer segment lifts s at code 0 by about 2 mV at fast_hot, where the input device had
  1.8 mV to spare (bench vdsat, row headroom 100 mV), so XRVG went from 320 to 323 squares and
  x rose about 4 mV: headroom 103.4 mV at fast_hot (101.8 before). At 324 squares the NMOS
  cascode became the least device at fast_hot_low, 89.2 mV against the 89.5 mV that listed
  crossing had; at 323 the input device and the cascode keep 90.4 and 90.1 mV there.

## Spread of the full-code transimpedance

- **Where the 8.7 dB of Tz(15) over the ends comes from.** We split it with a scratch copy of
  bench tz (legs at codes 15 and 0, the bench's source and load), moving one model corner,
  the temperature or the supply away from tt at a time and reading each stage's gain at
  17.22 MHz. From 124.86 dBohm at tt:

  | moved to | TIA | mid | output stage | Tz(15) |
  |---|---|---|---|---|
  | rppd wcs / bcs | +0.82 / -0.91 | +0.72 / -0.76 | +0.18 / -0.20 | +1.72 / -1.87 dB |
  | cmim wcs / bcs | 0 | +0.58 / -0.64 | +0.04 / -0.05 | +0.60 / -0.66 dB |
  | -40 C / 85 C | -0.12 / +0.11 | +0.11 / -0.09 | +1.28 / -1.13 | +1.27 / -1.11 dB |
  | 1.08 V / 1.32 V | 0 | -0.06 / +0.04 | -0.41 / +0.35 | -0.49 / +0.40 dB |
  | ss / ff | 0 | 0 | +0.32 / -0.22 | +0.32 / -0.20 dB |

  The parts add up to the corners (+3.34 dB at slow_cold, -3.57 dB at fast_hot) and to the
  ends (129.19 dBohm at slow_cold, 1.32 V, -40 C and 120.52 at fast_hot, 1.08 V, 85 C). The
  TIA's share is Rf itself. The mid's share follows the product R*C, because the T network
  places 17.22 MHz between its zero (11.4 MHz) and the R3 pole (62 MHz), where its gain
  rises about 6 dB for every e-fold of RC (by hand). That slope is what gives the network its
  lead (about 54 degrees alone, half of which the mid's own loop takes back), so it can't be
  flattened without giving up the chain's phase. In the output stage the input device's gm
  stays within 6.9 to 7.3 mS at the corners and the ends (operating point), because the cold
  rise of gm/ID and the PTAT source cancel the fall of RL's current at wcs. So gm*RL follows RL
  (+0.92 dB at slow_cold, -0.75 dB at fast_hot), and the catches add the rest. XMU rests
  at 0.37 / 2.17 / 5.6 uA (slow_cold / tt / fast_hot, gm 14 / 61 / 131 uS), because its gate
  sits a flat voltage below the replica's and weak inversion turns that into exp(-V/nUt). The
  two catches' feedback through RL then costs about 0.6 / 1.0 / 1.6 dB (shrinking both coupling
  caps to 1 um square gave that much back). The supply share comes from the output stage too.
- **Why the rows can't all be met by the output stage.** With even steps the largest step is
  about range/15, so the range from code 0 to 15 must stay under about 11.7 dB. Then Tz(0) <=
  116 puts Tz(15) under about 127.7 dBohm, and tz_margin puts it over 122.5, a window of
  5.2 dB. The TIA and the mid alone span 4.5 dB over the ends (112.22 against 107.72 dBohm),
  which leaves 0.7 dB for everything in the output stage. The output stage can't make up the
  rest through gm either, since its range, (1/gm + Rs(0))/(1/gm + Rs(15)), grows with gm*R.
  Raising the current at fast_hot to lift Tz(15) there takes the range past 11.7 dB.
- **Attempt: a source current steeper than PTAT (not kept).** The output stage's PMOS source
  was fed from a local diode carrying 2.08 vbp units less 1.126 flat (vbn) units, so that its
  current falls to about a third of tt's cold and rises about 1.8x hot (five added devices, a
  scratch copy of azumo_out). Tz(15) read 124.92 / 127.09 / 121.98 dBohm (tt / slow_cold /
  fast_hot), and 128.41 at slow_cold, 1.32 V, -40 C and 121.01 at fast_hot, 1.08 V, 85 C (scratch
  copy of bench tz). The spread over the ends fell from 8.7 to 7.4 dB and slow_cold came into
  the band, but fast_hot stayed 0.5 dB under it. The supply share grew from +0.99 to +1.32 dB
  between 1.08 and 1.32 V at slow_cold, because the new mirrors' drains follow vdd. The range
  fell to 11.6 dB at slow_cold and rose to 11.8 dB at fast_hot, 1.32 V. The same subtraction
  made in azumo_bias for the whole vbp line (no layout change) read 124.90 / 127.25 / 121.83,
  128.62 and 120.88, with the TIA and the mid at about half their current at slow_cold.
- **Attempt: the catches' offset made PTAT (not kept).** Each catch's replica current I_k was
  taken from vbp instead of the flat current, so that the rest current's exp(-I_k R/nUt)
  stops growing hot (scratch copy of azumo_out). Tz(15) read 125.09 / 127.75 / 122.16 dBohm,
  128.83 at slow_cold, 1.32 V, -40 C and 121.34 at fast_hot, 1.08 V, 85 C (scratch copy of bench
  tz), 7.5 dB over the ends. Its cost is the onset of the limit, which then moves about +-20%
  with temperature, and sat_drive and crest already miss. The two attempts together would
  leave about 6.2 dB, still wider than the 5.2 dB window. What is left needs the first two
  stages' 4.5 dB to come out, for example a mid whose gain falls with R through a gm from the
  constant-gm bias, or a code range wide enough to take the spread with more codes.

- **With the folded output stage the spread over the twelve ends fell from 8.8 to 6.1 dB, and
  Tz(0) at slow_cold now misses (bench tz, schematic chain with today's TIA and mid).** Tz(15)
  spans 122.20 dBohm (fast_hot, 1.08 V, 85 C) to 128.32 (slow_cold, 1.32 V, -40 C); at the
  three corners 125.60 / 126.74 / 123.31 (tt / slow_cold / fast_hot). The output stage's own
  gain at code 15 (stage alone, 1 kohm source, 1.3 pF load) spans 14.81-16.95 dB over the
  ends; from 15.95 dB at tt its shares are +0.29 / -0.49 dB for -40 / 85 C, -0.63 / +0.52
  for 1.08 / 1.32 V, -0.38 / +0.35 for ss / ff and +0.24 / -0.31 for the rppd and cmim
  corners. Its range from code 0 to 15 is 9.8-11.3 dB over the ends (10.7 at tt), so Tz(0)
  reads 116.56 dBohm at slow_cold and up to 117.02 at its 1.32 V, -40 C end (row 116), while
  the largest step reads 0.808 dB at fast_hot, 1.32 V, -40 C (row 0.8). A 12% longer array
  (scratch, tt: 11.3 dB) widens the range but would raise that step further. Both rows need the range to move
  less over the ends (the supply share above) and Tz(15) at slow_cold to come down with the
  intermediate stage's passive share.

- **The mid could not hold its gain over the passive corners and keep the chain's lead.**
  Two redesigns of the intermediate stage were built and not kept; the T-network mid of the
  first cut stands. Attempt 1: the gain set by resistor ratios, (R1 + R2 + R3)/Rin with two
  C + R arms giving zeros at 54 and 81 MHz (the sum of (w*tau)^2/(1 + (w*tau)^2) 0.135) moved
  only +0.27 / -0.24 dB over rppd and cmim at wcs/wcs and bcs/bcs together, but the chain's
  phase at code 15 fell to 155.5-163.9 deg over the twelve ends (bench tz on the schematic, the
  first output stage), under the phase_min row. Cause: the mid's loop gain at f0 is only about
  3.3, so the loop hands back about half of any zero's lead and doubles its slope with R*C;
  each degree of lead cost about 0.03 dB of passive spread. Four variants (one zero near
  45 MHz, three arms, a wider M1, the mid at 400 uA) gained at most 2.5 deg. Attempt 2: Cz
  (about 1 pF) across Rin with its zero near 19 MHz and a PMOS follower that takes the output
  stage's input capacitance off the mid's loop: 185.9-190.6 deg at code 15 over the ends, but
  +0.91 / -0.83 dB over the passive corners and 104 uA more, which the 1.5 mA row can't take
  beside the folded output stage (752 uA). Attempt 3, the TIA's Cf from 10 to 5 fF, gave
  1.3-1.5 deg; the layout's smallest cmim is 8.5 fF. The split of each by cause:
  ratio mid +0.13 / -0.13 dB (rppd), +0.12 / -0.12 (cmim), +0.07 /
  -0.16 (-40 / 85 C), -0.08 / +0.06 (1.08 / 1.32 V); Cz mid +0.43 / -0.43, +0.44 / -0.44,
  +0.03 / -0.12, -0.09 / +0.06 (scratch copies of bench tzchain with the corner libraries
  included directly, MOS tt, 27 C, 1.2 V). What is left needs the mid's gain-bandwidth into the
  output stage raised about threefold, at current that the supply row does not leave today.
- **Code 0 read 116.71 dBohm at slow_cold on the extracted chain with the folded stage (row
  tz_low, 116).** Cause: the folded stage's code range is 10.5 dB at slow_cold (10.7 at tt),
  short of the 11.5-12 dB that the plan asks, since its 1/gm and switch resistance sit near
  160 ohm against the 104 ohm the first cut's segments were sized for. Fix: every segment,
  main and replica, 1.15 times longer: 115.92 dBohm at slow_cold (bench tz, extracted). At
  1.11 times it read 116.12; at 1.2 times the input device kept only 93.5 mV beyond Vdsat at
  fast_hot, code 0 (bench vdsat, row 100 mV), where 1.15 leaves 101.8 mV. The largest step
  grows to 0.83 dB at fast_hot (row code_step, listed).
- **The spread of Tz(15) with the folded output stage.** Bench tz on the extracted chain now
  spans 122.45-128.77 dBohm over the twelve ends (6.3 dB, from 8.8). The output stage's own
  gain at code 15 (alone, 1 kohm source, 1.3 pF load, schematic) moves +0.29 / -0.49 dB with
  temperature, -0.63 / +0.52 dB with the supply, -0.38 / +0.35 dB with the MOS corner and
  +0.24 / -0.31 dB with the passives; the TIA (+0.82 / -0.91 dB, Rf) and the mid (+1.50 /
  -1.62 dB over rppd and cmim together) are as in the first split above. The mid's share is
  now most of what is left; the supply share is the output stage's PMOS source, whose vbp
  copy moves about 3.6% over 1.08-1.32 V.

## Detector, comparator, squarer

- **Detector trip moved 13 mV over the corners** (208.7 / 202.6 / 196.2 mV with the replica at
  8x and the gate at 0.75 vref). Cause: the crest deficit's residue nUt ln(sqrt(2 pi a/nUt)/N)
  moves with temperature, and the coupling passes only 0.94 of the input. Fix: N = 4.5, where
  the residue is nearly flat in temperature, and the gate at 7/9 vref: 200.5-201.1 mV.
- **pk sat at 190 mV 1 us after en fell.** Cause: the follower, still driven through the
  coupling capacitor, recharged pk against the discharge switch. Fix: a switch holds the
  follower's gate at vss while en is low: 0.05 mV.
- **The comparator repeated its previous decision at +-1 mV.** Cause: a NAND input's
  capacitance depends on the latch's state, loading the side of the last decision. Fix: kit
  buffers between the StrongARM outputs and the NAND latch; it resolves +-0.25 mV.
- **Comparator offset sigma 1.72 mV** with an input pair of 12 um2. Fix: input pair 24 um2,
  latch devices at L = 1u: 1.22-1.24 mV over 10 samples.
- **Comparator offset sigma 1.24 mV against the 1.0 mV row.** Cause: the 24 um2 input pair
  alone gives 1.13 mV for the pair (the kit's 3.9 mV*um is a device's sigma, and the header
  had counted it once). Fix: input pair 96 um2 at L = 2u and latch devices of 8 um2: sigma
  0.62 / 0.63 / 0.62 mV over 10 samples at tt / slow_cold / fast_hot (0.60 at each after the
  sampling below); the decision time grew from 2.8 to 4.8 ns at tt.
- **The squarer loaded D with 0.22 pF.** Cause: Miller effect shrinks the 500 kohm feedback to
  about 16 kohm at the gate, so D sees the whole coupling capacitor. Fix: 0.2 pF coupling and a
  1 Mohm feedback resistor: 109 fF, still full swing from 20 mV.
- **The detector's first divider for a 180 mV trip tripped at 167.9 mV (tt).** The
  followers had grown to 64 um2 and the sinks to L = 5u for the offset, and the gap was set
  to 2/10 of vref (160 mV) from the formula's log term of about +7 mV. Cause: with these
  devices the trip runs put that term near +1 mV, and flatter in temperature than the formula
  says. Fix: the gap at 3/14 of vref (171 mV, fourteen equal units).
- **The trip then sat 1.5 to 2.9 mV high (181.5 / 181.7 / 182.9 mV).** Cause: the larger
  follower gate takes a larger share of the swing from the 3.0 pF coupling cap. Fix: 3.75 pF
  (k = 0.957), which gives 179.8 / 180.2 / 181.0 mV at tt / slow_cold / fast_hot.
- **With the 96 um2 pair the comparator moved the detector's trip by about 8% in a clocked run.**
  A scratch run of azumo_det and azumo_cmp together at the sine trip (tt, 180 mV) put pk
  10.5 mV above ref at each decision instant (3.0 mV with the 24 um2 pair); the trip bench,
  with static gates as the load, cannot see it. Cause: the pair draws about 0.3 pC from each
  gate when it turns on and returns it at precharge, and pk recovers from the upward kick only
  through its 150 nA sink, while ref's follower is on all the time. Fix: the gates are sampled
  onto their own 2 pF by transmission gates that open before the delayed clock starts the
  decision and close after the precharge. pk less ref at the decision is now 0.5 / 0.7 /
  1.4 mV at tt / slow_cold / fast_hot. A first cut with 2u NMOS switches read a 2.3 mV offset
  at slow_cold without mismatch, because the switch hardly conducts at 0.55 V there and the
  2 pF did not settle; the transmission gates (8u each) read 0.01 mV.
- **The trip at fast_hot rose from 181.0 to 182.1 mV when the comparator's input pair grew to
  96 um2.** Cause: the pair's gate leakage, about 11 nA a side at 0.67 V at fast_hot (op),
  adds 7% to the 150 nA sink on pk and only 1.6% to the replica's 675 nA. Not changed: the
  trip stays inside 180 mV +-3% with mismatch. A larger sink, or a pair with less leakage,
  would remove it.
- **Bench: the comparator's decision time read 1003 ns.** Cause: the measure counted output
  crossings from power-up, and the latch sometimes powered up in the first decision's state.
  Fix: the first crossing after each clock edge.

## Benches

- **The large-signal bench ran past signoff's 15-minute limit.** Cause: twelve copies of the
  chain, each with a detector and a squarer, over 10 us at a 0.2 ns step. Fix: two benches of
  six copies each at a T/116 step (ltz for the describing function, triplim for the trip with
  the limited wave), about 6 minutes each.
- **The start bench stopped with "timestep too small", and took 15 minutes.** Cause: the
  resonator was in place, so the loop started oscillating from the supply ramp's kick over
  500 us; and trapezoidal integration stalled at a long step. Fix: the start bench keeps the
  resonator's port capacitances without the motional branch ("no motion"), uses gear
  integration (it judges levels, not frequencies) and a 50 ns step: about 7 minutes.
- **The start bench's detector nodes never settled to 2 mV.** Cause: the comparator's
  kickback moves ref by about 2.5 mV after each decision and it recovers within the clock
  period: a steady ripple, not a settling. Fix: the nodes are read 10 ns before each rising
  clock edge, where the comparator reads them: settle 21 us at tt.
- **Bench start ran into its 15-minute time-out at tt in CI.** Cause: the 480 clock cycles of
  the 500 us run set its steps (115,000 of them, 801 s at tt beside one other run), and CI
  ran eight benches at once. Fix: the run ends at 250 us, 50 us after the row's limit and over 20 time constants of
  the detector's hold, and uses KLU: 297 s at tt with the same figures.
- **Bench stab stopped with "Too few parameters for subcircuit type azumo_out".** Cause: the
  output stage gained the port vbp for its PMOS source at x, and stab's two chains still
  called it with the old port list. Fix: both calls pass their chain's vbp. At tt the bench
  gives pm_tia 54.1, pm_mid 55.3, pm_sq 71.3 and pm_rep 75.1 degrees.
- **A 250 ns maximum step did not make bench start cheaper (12.1 against 12.9 CPU-minutes at
  tt, same figures).** Cause: the clock's edges, every 0.5 us from 20 us on, set the step, not
  the maximum. Fix: the record ends at 100 us. The 250 us run showed no node moving more than
  0.6 uV after 50 us at tt, and the 100 us run gives the same figures at tt, slow_cold and
  fast_hot in 5.0 CPU-minutes at tt.

## Layout

- **LVS found vdd and the TIA's output shorted.** Cause: the kit's pmos PCell draws its first
  source and drain strips twice, so splitting the sorted first-metal strips into sources and
  drains by turns took a drain for a source and tied it to the source bar. Fix: the script
  drops repeated shapes before it counts strips.
- **DRC failed Act.d, pSD.g and LU.a at the single-finger PMOS of the TIA's cascode bias.**
  Cause: the well tie under the source bar only ran under the source strips, 0.23 um of
  diffusion on a one-finger device. Fix: every tie strip starts 1.2 um left of the device.
- **DRC failed TM1.a at the intermediate stage's capacitors.** Cause: the top-plate strap was
  placed for a TopMetal1 plate 0.04 um outside the MIM, as at 2.6 um and 52 um, but the PCell
  insets the plate by a size-dependent amount (0.42 um at 21 um), leaving a narrow step. Fix:
  the strap takes the plate's edge from the PCell's own shape.
- **The script's short check stopped the TIA: pg and vss met on Metal3.** Cause: the resistor
  and capacitor stubs came down on Metal3 from the row above the channel while the devices'
  stubs went up on Metal3 from below, at the same x. Fix: the row above uses Metal5, the
  devices Metal3, so the two can't meet whatever their positions.
- **The short check stopped the output stage twice.** The row above the channel met the
  straps of the capacitors under the devices on Metal5 (gm against vss), and the first gain
  switch was placed on the input device's substrate tie stub (th14 against vss). Fix: the
  resistor row started right of the capacitors, and the switches 14 um past the last device.
  Once the arrays were turned across, the resistor strings went back over the devices at a
  position that the check passes.
- **LVS of the output stage refused the schematic.** Cause: the estimated wire loads
  (cparasitic) are ideal elements to LVS, and the layout replaces them. Fix: once
  azumo_amp got its layout key in signoff/azumo.toml, the wire loads were taken out of
  cells/azumo_amp.spice and cells/azumo_out.spice, and LVS checks the drawn view against
  those files directly.
- **The first sign-off run of the drawn core judged amp_tz_full on the schematic.** Cause: the
  bias block was listed as a cell with no layout, so the row was held back as not drawn.
  Fix: the amp bench includes the bias schematic itself, and the configuration lists
  azumo_amp alone.
- **Bench tz on the extracted chain did not finish its operating point in 15 minutes (tt).**
  It was run from a scratch configuration with azumo_amp's layout key set. Cause: sixteen
  copies of the extracted chain (about 1,650 wiring capacitors each) under ngspice's default
  sparse solver; a single copy (bench amp) converges in under 10 s at codes 15 and 0. Fix:
  bench tz sets `.options klu`, and each point runs in about two minutes.
- **The extracted chain had 0.7 dB more transimpedance than the schematic at every code,
  which put tz_low at 116.23 dBohm at slow_cold (bench tz, row <= 116).** Cause: Rf, R1 and
  R2 were cut into ten segments each, and every segment adds two 35 ohm contact heads (Rf
  then 1.6% high); a schematic with Rf in the same ten segments reproduced half of the TIA's
  extra 0.35 dB (bench tzchain, tt). Fix: Rf, R1 and R2 in four segments, Rin in two: tz_low
  115.86 dBohm at slow_cold.
- **The extracted chain lagged the schematic by 5 degrees at code 15, slow_cold (177.5 against
  182.4, bench tz).** Cause: the mid's output ran the whole width of the mid and then along
  the output stage to its coupling capacitor, and the gate gm ran 250 um back to the input
  device (98 fF and 105 fF of wiring). Fix: the main leg sits at the output stage's left end
  beside the coupling capacitor, whose top-plate strap is on its left, and the inter-stage
  tracks run only from their stubs to the shared edge: 179.4 degrees, 53 fF and 89 fF.
- **DRC failed M5.b between a resistor stub and a capacitor's top-plate island, where the
  script's short check had passed.** Cause: the check only caught overlapping nets, and the
  two shapes were 0.02 um apart. Fix: the check counts anything closer than 0.21 um as
  touching, so spacing faults on Metal3 to Metal5 stop the script too.
- **Bench start did not finish its 500 us in 15 minutes on the extracted chain (tt).** Cause:
  the extracted chain slows the run about threefold. The first 60 us took 246 s with KLU,
  86 s with the stage schematics, and more than 280 s on the extracted chain without KLU.
  Bench loop on the extracted chain had not finished at tt after its 30 minutes (`signoff sim
  signoff/azumo.toml loop --corner tt` with the layout key set, 1806 s of wall time).
  Not fixed: at about 45 minutes a corner for start alone, the extracted chain puts CI past
  its 200 CPU-minute budget, so signoff/azumo.toml keeps the schematic of azumo_amp and the
  drawn core is signed off alone (signoff/pending, layout_chain).
- **The cause of the threefold slowdown was the fingers.** Magic writes every finger of a
  transistor as a device of its own, 385 MOS instances against the schematic's 80, and the
  PSP model's evaluation sets the time of each step. Fix: scripts/merge_fingers.py folds the
  fingers that share all four nets, length and finger width into one device with ng, as the
  schematic writes them (81 devices), and `make extracted` writes the netlist that
  signoff/azumo.toml simulates. A 1.5 us cut of bench loop at tt took 62 s of CPU time on it,
  48 s on the schematic and 134 s with Magic's separate fingers, all with KLU. The folded
  netlist reads 0.2 dB less Tz(15) and 4 degrees more phase than Magic's fingers at tt (bench
  tz, 125.09 against 125.29 dBohm, 191.9-195.4 against 187.6-192.0 degrees). The DC current
  is the same, but the kit's model gives a 16-finger device about 10% less drain-gate
  capacitance than sixteen one-finger devices of the same size (a scratch ngspice run of one
  16 x 9u/0.5u NMOS at tt). We simulate the folded form, which is the device that the
  schematic and the kit's PCell describe.
- **The extracted chain read 201.2 degrees at ff, 1.32 V, -40 C (bench tz, row phase_max_ends,
  200).** The schematic had read 197.5 at fast_hot, and the wiring and the folded devices
  added about 2 degrees of lead. Fix: the TIA's Cf from 10 to 24 fF (4 x 4 um), which lags
  Tz by about 3.5 degrees more for 0.03 dB: 198.4 there and 177.7 degrees at least
  (slow_cold), with pm_tia at 65.5-69.2 degrees (benches tz and stab, three corners).

## Model and calibration bench

- **The first model oscillated near 300 MHz through the feedthrough.** Cause: its phase lead at
  f0 was a flat cos/sin mix of the sense current and its derivative, so the gain kept rising
  with frequency and the 2 fF Cft closed a loop above unity. Fix: the phase is a band-pass of
  Q = 1 detuned from f0 (model/azumo_amp.va), which rolls off on both sides as the chain does.
- **One output-stage copy read 50 dB of gain in the block AC run.** Cause: the chain in the same
  deck took its 1 A test current, and its nodes at 10^5 V reached the copies through the
  shared reference and enable lines (the detector's and the precharge switch's capacitance).
  Fix: the chain gets its own bias, enable and reference lines and a 1 uA test current; the
  copy then reads 5.51, the value of the output stage alone.
- **The calibration transient stopped with "timestep too small" at 2 us, then at 0.7 ms.**
  Cause: the detector's stand-in took the square root of a tank's energy, whose derivative is
  unbounded near zero, and trrandom's steps hit the same node. Fix: a lock-in at f0 (two
  products with cos and sin, each low-passed at 0.5 us) reads the fundamental, and the
  comparator's noise is a seeded PWL. The run then goes to lock.
- **The limited-wave trip with the clocked comparator in the loop cost 90 s a sample.** Cause:
  eight bisection steps of 12 us each with the comparator and its kit cells. Fix: the
  comparator's offset comes from bench cmpoff's bisection, and the detector alone (with the
  comparator's input pair as its load, as in bench trip) is driven by the secant rule until
  pk - ref reaches that offset, in three runs. The clocked comparator's kickback (0.5 to
  1.4 mV on pk, bench det's header) is therefore not in this trip.
- **The loop bench at T/300 saved no time.** A run at tt with a maximum step of T/300 took the
  same 13 minutes as at T/500 (the solver's own step control binds), and moved the frequency
  by -22.5 ppm (-24.9 against -2.4 ppm). The bench stays at T/500.
- **The loop bench took 32 CPU-minutes a corner on the folded stage and extracted chain.**
  At T/500 its 24.4 us run is held to the maximum step, 2.8 Newton iterations a step, 3.6 ms an
  iteration (the PSP devices' evaluation). Fix: T/300, 20.2 CPU-minutes at tt, reading growth
  274.3% against 274.3%, the supply 1.457 mA against 1.457, the drive 204.8 mV against 204.8,
  and the frequency -180.0 against -157.4 ppm, the 23 ppm that (wh)^2/12 predicts (loop, tt,
  the T/500 run by `signoff sim` and the T/300 one on its deck, both on a loaded machine).
- **At fast_hot the model never leaves WAIT.** Code 15 settles at 197 mV on the model (bench
  cal, nominal run), under the 202 mV trip, so the logic waits for 16 samples above that never
  come. This is row tz_margin's shortfall (x(15) about 1.65 at fast_hot against the 1.9 that the
  margin needs) seen through the logic, and it stays listed.
- **A comparator decision stopped the solver at slow_cold.** Bench cal first ran bench cmpoff's
  bisection at a 1 ns step (twice the bench's), which read the same offsets on two samples at
  tt, but sample 10 at slow_cold stopped with "timestep too small" at the clock buffer on its
  second decision (clean-clone run). Fix: cal runs the deck exactly as bench cmpoff has it.
- **Each sample of the model was a patchwork of output-stage copies (R26).** Cause: bench cal
  built one output stage a code and one with its own bias a limit leg, each a separate mismatch
  draw. Fix: one chain a sample (the three stages from their schematics, with its own bias and
  the detector and squarer at D), stepped through the codes by `alter` on the gain-line
  sources and driven at S by `alter` on the sine's amplitude. The limit legs and the trip's
  leg run in later decks of the same netlist under the same seed, which ngspice parses into
  the same die; each of them repeats the code-15 AC point, and a difference of more than one
  part in 10^6 voids the sample (tt, samples 1 and 2: the three runs agree to every printed
  digit).
- **The 3 us limit legs read a little low.** On the chain at tt (sample 1), the leg at a
  280 mV linear amplitude reads 175.75 mV at 3 us and the same to 8 us, and the upper leg
  228.64 mV at 3 us against 229.2 mV from 4 us on (0.26%). Running the upper leg on from the
  end of the lower one, by stop, alter and resume, settled no faster (231.5 mV 1 us later,
  228.4 at 2 us), so each leg starts from the operating point.
- **At a twentieth of a period the lock-in read the amplitude 4.7% low.** Cause: trapezoidal
  integration lowers the resonator's frequency by about (wh)^2/12, 0.8% at T/20, and the
  lock-in's arms (0.5 us) attenuate the 140 kHz beat against f0. Fix: arms of 0.1 us
  (1.6 MHz); then T/20 reads code 15 at 221.2 mV and the frozen amplitude at 211.0 mV against
  222.7 and 212.4 mV at T/40, with the same codes and lock time (tt, sample 1, calmodel deck
  rerun alone). The old 0.5 us arms at T/40 read 0.65% low as well. The transient runs at T/20.
- **The trip with the clocked comparator depends on how long the comparator has run.** At tt
  without mismatch, the chain's own wave at code 12 driven to a 201.5 mV fundamental reads
  pk - ref = 1.1 mV at the last edge of a 12 us run when the comparator is clocked from 6.5 us,
  and 1.2-1.7 mV from 11.5 to 60 us when it is clocked from 0.5 us (scratch runs of the trip
  deck). Each decision kicks pk up, and the 150 nA sink takes it back at only 15 mV/ms, so the
  hold settles higher the longer the comparator runs. Bench cal clocks it from the start of
  each 14 us run: the trip reads 198.3 mV (calmodel, tt, nominal) against 199.4 mV with the
  output stage's wave alone and the comparator's input pair as a stand-in, and against
  193.7 mV in the transistor calibration run, where the comparator had run for hundreds of
  microseconds. Listed as calrun_trip.
- **A fourth secant run on the trip stopped the solver.** It landed within 0.01 mV of the
  offset, the comparator went metastable at an edge and the step fell to 1e-21 s (calmodel,
  tt). Fix: three runs, the third accepted within 0.5 mV of the offset and the trip taken by
  the secant through the last two, and gear integration in the trip deck.
- **Bench cal took about 6 CPU-minutes a sample, 181 in the clean-clone run at ac8d27c.** Per sample (tt,
  sample 1, CPU seconds on a loaded machine): the chain's AC 15, the limit legs 35, the
  comparator's offset 26, the trip leg 26, the trip's secant 72 and the calibration transient
  114-126. The comparator's noise was a PWL source of 17,000 points, which ngspice searches
  from its first point at every iteration: alone on a resistor over 8.5 ms it cost 55 s
  against 12 s for a constant. Fixes: the noise comes from an XSPICE filesource, which keeps
  its place (14 s alone); the secant takes two runs, at 0.18 and 0.20 times the wave, since
  with runs at 0.19 and 0.21 a third run at the two-run answer landed within 0.006 mV of the
  offset; the record ends
  0.2 ms after lock instead of 0.5 ms (over the 30 samples of the clean-clone run the last
  20 us before 0.2 ms read within 0.32 mV of those before 0.5 ms). Same samples, same loaded
  machine: the secant 26% and the transient 30% cheaper; trips within 0.03 mV, the same codes
  and lock times, frozen 1.0 and 1.2 mV higher, because the PWL's corners had been breakpoints
  of the transient's step (inside the 0.65% that T/20 reads under T/40).
- **Any event-driven XSPICE instance doubles the calibration transient's time points.** A
  0.3 ms piece of the calibration deck at T/10 without the logic (gain lines tied high) took
  61,700 time points; with one adc_bridge on a grounded node added, 128,800 and 48,000
  rejected, and trtol, itl3, itl4 or gminsteps change nothing. The deck needs d_cosim and its
  bridges, so the transient stays at about 2.7 ns a step (105 CPU-s at tt, sample 2, loaded).
- **Three samples of bench cal and bench agree at slow_cold gave no figure (clean-clone run
  at 3383926).**
  Causes: at tt samples 7 and 10 an echoed figure lost its first characters where the kit
  resistors' warnings (OSDI, "voltage is greater than specified by vmax", thousands of lines
  during gmin stepping) met it in the log, so one code's transimpedance could not be read; at
  slow_cold one code's operating point failed gmin and source stepping and fell back to a
  transient one, which the benches refuse; and slow_cold sample 8 ran into the bench's
  10-minute time-out with the machine's cores oversubscribed. Fixes: every echo of the
  project's decks goes to a file of its own; the chain's decks carry a 1 Tohm shunt on every
  node (`rshunt`), with which the failing deck converges directly and Tz(15) agrees to the six
  digits printed; the time-out is 25 minutes.
- **Three samples of bench cal gave no figure (clean-clone run at 5a0562c: tt sample 8,
  fast_hot samples 1 and 8).** Cause: in each, the first limit leg's transient stopped with
  "Timestep too small" (timestep 2.5e-21 s, trouble at node vref) between 1.1 and 2.2 us,
  so its record was missing or short, and in fast_hot sample 8 the next leg of the same deck
  failed as well. The run of 5a0562c was the first with XRVG at 323 squares; with 320 the same
  tt sample 8 deck runs through, as it does at a 1 ns step, or at 2 ns without KLU, so the
  stop looks numerical: the integration's, not the circuit's.
  Fix: a leg that stops, and the deck's later legs, run again, each alone in a deck of its own
  at half the step (the same die, checked by the code-15 transimpedance), and any other
  failure still voids the sample. The three samples then gave frozen 205.2 / 204.2 /
  202.6 mV and lock 3.60 / 2.32 / 2.84 ms (scripts/cal.py run by hand in copies of their run
  folders).
