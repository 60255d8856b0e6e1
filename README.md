# Azumo

Azumo is a self-calibrating sustaining amplifier for a 17.22 MHz silicon MEMS reference
oscillator, for a clock generator on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
85 C). A three-stage transimpedance chain holds the resonator (698 kohm motional resistance,
Q = 1000) in oscillation; a peak detector and a StrongARM comparator tell the calibration
logic whether the drive is above its 200 mV target, and the logic sets a 4-bit gain code,
decoded to 15 thermometer lines, and freezes it; a self-biased squarer gives the clock.

```
 resonator S ─┬─[azumo_tia]──[azumo_mid]──[azumo_out]──┬─ resonator D
             1pF  Rf 40k     Rin + R-C-R T   ▲ th[14:0]  ├─[azumo_det]──[azumo_cmp]── above ─┐
                                             │           └─[azumo_sq]── clk_out              │
 [azumo_bias] ── vbn (flat I*R), vbp (constant gm)       rtl/azumo_cal.sv ◄─ clk_cal, rst_n, en
                                                          └─► code[3:0], lock, th[14:0]
 azumo_amp = tia + mid + out (the drawn core); azumo_core = every analog block wired
```

| block | file | what it is |
|---|---|---|
| azumo_bias | cells/azumo_bias.spice | constant-gm reference (vbp) and a current whose product with an rppd resistance is flat (vbn) |
| azumo_tia | cells/azumo_tia.spice | cascoded common source, PMOS load, 40 kohm rppd feedback |
| azumo_mid | cells/azumo_mid.spice | cascoded common source, series input, R-C-R T network in shunt-shunt feedback |
| azumo_out | cells/azumo_out.spice | AC-coupled degenerated cascode, 15 equal-ratio rppd segments, two replica-set weak-inversion catches at the cascode's source (the chain's one soft, symmetric limit), a mean servo, 1:8 replica bias through a pseudo-resistor whose gate follows the midpoint of its terminals |
| azumo_det | cells/azumo_det.spice | weak-inversion follower peak detector with its replica reference |
| azumo_cmp | cells/azumo_cmp.spice | StrongARM comparator, SR latch of kit cells |
| azumo_sq | cells/azumo_sq.spice | AC-coupled self-biased inverter squarer, kit clock buffer |
| azumo_cal | rtl/azumo_cal.sv | calibration state machine and 4-to-15 thermometer decoder |

## Results

Figures of the clean-clone run of `.ci/run` (`make test`: `signoff run` on each configuration),
with an empty HOME. signoff/azumo.toml simulates the drawn core, azumo_amp, from its extracted
layout in every bench that instantiates it (view "extracted chain"): Magic's extraction with
wiring capacitance, each transistor's fingers folded into one device as in the schematic
(`doc/layout.md`). The other blocks are schematics with kit transistors, junction areas and
estimated wire loads, kit rppd and cmim, kit standard cells at the logic crossings, and the
logic through d_cosim in the loop bench. Benches stab, step and vdsat take the three stages
from their schematics (signoff/pending, stages_schematic). signoff prints "met on the
schematic" for every row of this configuration, since some blocks in each run are schematics.
The drawn core is also signed off alone by signoff/azumo_amp.toml (SIGNOFF PASS: DRC and LVS
clean, amp_tz_full 125.52 / 128.96 / 121.81 dBohm, 148,368 um2, 2.62 pF of wiring).

Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors worst case),
fast_hot (ff, 1.32 V, 85 C, best case). Mismatch rows run 10 fixed-seed samples at every corner.
A range in a cell spans the mismatch samples, or the supply and temperature ends of that corner
for the rows named ends. Bench cross gives no value at fast_hot, where no code reaches the trip,
so signoff keeps none of its figures; at tt and slow_cold it printed x_cross 1.93 and 2.28 and a
step of 6.27% and 4.53% (its run log). The blocks at the crossings between the corners and the
loop's own numerical error (about 10 ppm at tt) are in `doc/crossings.md`. Every open or
unbuilt row stands on `signoff/pending` with its reason, so the verdict of signoff/azumo.toml is
SIGNOFF OPEN. R1-R23 and S1-S3 are in `doc/design_review.rst`. The table is written by
`python3 scripts/results_table.py signoff/azumo.toml` from the run's
build/signoff/azumo/spec/values.csv.

| row | limit | tt | slow_cold | fast_hot | unit | view | status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 17.22 MHz, full code, both port capacitances (transistors; extracted once drawn) (`tz_full`) | >= 121 | 125 | 128.4 | 121.4 | dBohm | extracted chain | met |
| Transimpedance at 17.22 MHz, lowest code (transistors; extracted once drawn) (`tz_low`) | <= 116 | 113.2 | 115.9 | 110.1 | dBohm | extracted chain | met |
| Amplifier phase at 17.22 MHz, least over the 16 codes, in (0, 360] (transistors; extracted once drawn) (`phase_min`) | >= 160 | 188.4 | 177.7 | 194.3 | deg | extracted chain | met |
| Amplifier phase at 17.22 MHz, greatest over the 16 codes, in (0, 360] (transistors; extracted once drawn) (`phase_max`) | <= 200 | 191.9 | 183.2 | 196.8 | deg | extracted chain | met |
| Closed loop at full code from a tenth of target: envelope growth over 400 cycles (whole circuit, transistors) (`loop_growth`) | >= 5 | 200.7 | 167.4 | 121.3 | % | extracted chain | met |
| Closed loop at full code: frequency over the last 100 cycles against 17.22 MHz (whole circuit, transistors) (`loop_freq`) | +-300 | -2.393 | -103.5 | 19.11 | ppm | extracted chain | met |
| Drive amplitude after calibration, target 200 mV peak (model with logic; detector and comparator offsets from transistor mismatch samples) (`frozen`) | 160-240 |  |  |  | mV |  | not built (pending) |
| Enable to lock (model with logic, mismatch samples) (`lock`) | <= 8 |  |  |  | ms |  | not built (pending) |
| Supply current, mean over the last 100 cycles of the closed loop (whole circuit, transistors) (`idd`) | <= 1.5 | 1.323 |  |  | mA | extracted chain | met |
| Input-referred noise current at 17.22 MHz, full code: an estimate from .noise on the schematic (`noise`) | <= 1 | 0.9059 |  |  | pA/rtHz | extracted chain | met (stretch) |
| Clock output swing over the last 100 cycles, share of the supply (whole circuit, transistors) (`clock_tt`) | >= 90 | 100.2 |  |  | % | extracted chain | met |
| Clock output swing over the last 100 cycles, share of the supply (whole circuit, transistors) (`clock`) | >= 90 | 100.2 | 100.4 | 100.1 | % | extracted chain | met |
| Phase margin of the transimpedance stage's loop, with its real source and load (transistors) (`pm_tia`) | >= 45 | 67.35 | 69.2 | 65.53 | deg | schematic | met |
| Phase margin of the intermediate amplifier's T-network loop, with its real source and load (transistors) (`pm_mid`) | >= 45 | 54.84 | 56.68 | 54.65 | deg | schematic | met |
| Phase margin of the squarer's self-biased inverter loop (transistors) (`pm_sq`) | >= 45 | 71.34 | 56.13 | 79.7 | deg | schematic | met |
| From supply and enable to every self-biased and AC-coupled node settled (whole circuit, transistors) (`startup`) | <= 200 | 16.99 | 18.99 | 13.99 | us | extracted chain | met |
| Model minus transistors, full-code transimpedance at 17.22 MHz (model parameters from block simulations at the same corner) (`model_agree`) | +-1 |  |  |  | dB |  | not built (pending) |
| Failed checks of the self-checking logic bench around the model (`logic_bench`) | 0 |  |  |  |  |  | not built (pending) |
| Unknown output bits after reset, in Icarus (`logic_reset`) | 0 |  |  |  |  |  | not built (pending) |
| Routing, DRC and antenna violations of the logic through the kit's stock OpenROAD flow (`flow_route`) | 0 |  |  |  |  |  | not built (pending) |
| Worst setup or hold slack of the routed logic at the slow Liberty corner, 5% derate (`flow_slack_slow`) | >= 0 |  |  |  | ns |  | not built (pending) |
| Worst setup or hold slack of the routed logic at the fast Liberty corner, 5% derate (`flow_slack_fast`) | >= 0 |  |  |  | ns |  | not built (pending) |
| Series resonance of the resonator model against 17.22 MHz (R2) (`res_f0`) | +-5 | 0 | 0 | 0 | ppm | configured | met |
| Detector trip amplitude by bisection with a sine, 189 mV +- 3%, where the chain's limited wave trips at a 200 mV fundamental (R3, R19) (`trip_sine`) | 183.3-194.7 | 188.2 | 188.2 | 190.5 | mV | schematic | met |
| Largest transimpedance step between adjacent codes at 17.22 MHz (R5) (`code_step`) | <= 0.8 | 0.8136 | 0.8938 | 0.7613 | dB | extracted chain | **open** (pending) |
| Least transimpedance step between adjacent codes: the code is monotonic (R5) (`code_monotonic`) | >= 0.05 | 0.6945 | 0.7088 | 0.6558 | dB | extracted chain | met |
| Saturated drive at D (fundamental, 2 uA input), flat over supply and temperature (R6; second review, case 1) (`sat_drive`) | 230-260 | 351.8 | 324 | 337 | mV | extracted chain | **open** (pending) |
| Settled full-code amplitude from the describing function, at least 3% above the highest trip allowed, 216 mV (second review, case 3) (`settle_margin`) | >= 223 | 236.9 | 239.2 | 198 | mV | extracted chain | **open** (pending) |
| Mean of D less its rest level at the settled full-code point: the limit is symmetric (second review, case 1) (`mean_shift`) | +-20 | -0.13 | 2.637 | -2.821 | mV | extracted chain | met |
| Least ratio of adjacent legs' fundamentals at D, full code: the drive never falls as the input rises (second review, case 1) (`no_fold_over`) | >= 1 | 1.186 | 1.128 | 1.284 |  | extracted chain | met |
| Largest excursion of D from its mean at any drive up to 2 uA, full code: the limit has a ceiling (R18) (`crest`) | <= 240 | 388.8 | 297.4 | 402.2 | mV | extracted chain | **open** (pending) |
| Small-signal loop gain of the lowest code whose settled amplitude reaches the 200 mV trip (R17) (`cross_x`) | >= 1.4 |  |  |  |  | extracted chain | **open** (pending) |
| Step in settled amplitude from that code to the code below (R17) (`cross_step`) | <= 12 |  |  |  | % | extracted chain | **open** (pending) |
| Full-code transimpedance inside the band that puts x(15) at 1.9-3.6 (R17) (`tz_margin`) | 122.5-128 | 125 | 128.4 | 121.4 | dBohm | extracted chain | **open** (pending) |
| Full-code transimpedance at both supply and both temperature ends of each corner (R23) (`tz_full_ends`) | 122.5-128 | 123.4-126.7 | 126-129.4 | 120.6-124 | dBohm | extracted chain | **open** (pending) |
| Lowest-code transimpedance at both supply and both temperature ends of each corner (R23) (`tz_low_ends`) | <= 116 | 112.3-114 | 114.7-116.3 | 109.7-111.5 | dBohm | extracted chain | **open** (pending) |
| Least amplifier phase over the codes at both supply and both temperature ends (R23) (`phase_min_ends`) | >= 160 | 185.3-188.5 | 177.7-182.1 | 192.2-195.2 | deg | extracted chain | met |
| Largest amplifier phase over the codes at both supply and both temperature ends (R23) (`phase_max_ends`) | <= 200 | 189.2-192.3 | 183-186.4 | 194.7-198.4 | deg | extracted chain | met |
| Largest code step at both supply and both temperature ends of each corner (R23) (`code_step_ends`) | <= 0.8 | 0.7633-0.933 | 0.7771-0.9556 | 0.7499-0.915 | dB | extracted chain | **open** (pending) |
| Phase margin of the output stage's replica loop, the worse of codes 0 and 15 (R15) (`pm_rep`) | >= 45 | 75.17 | 74.55 | 75.91 | deg | schematic | met |
| Least Vds - Vdsat in the output stack at code 0 (R7) (`headroom`) | >= 100 | 196.3 | 134.9 | 102 | mV | schematic | met |
| Output stage current against 8x the replica's, 10 us after one code step (R8) (`code_step_current`) | +-3 | -2.821 | -2.145 | -2.857 | % | schematic | met |
| Output stage main gate less replica gate after start-up (R8) (`gate_track`) | +-5 | -2.816 | -1.648 | -3.837 | mV | extracted chain | met |
| First-cycle motional current of the loop against 28.7 nA, a tenth of target (R1) (`kick_current`) | +-5 | -0.005749 | 0.03359 | -0.08446 | % | extracted chain | met |
| Detector trip as the fundamental at D, with the chain's own limited wave on the transistor detector (second review, case 2) (`trip_limited`) | 184-216 | 195.7 | 195.3 | 194.9 | mV | extracted chain | met |
| Detector trip by bisection with a sine, 189 mV +- 3%, every mismatch sample (R3, R4, R19) (`trip_mismatch`) | 183.3-194.7 | 186.8-189.4 | 186.8-189.4 | 189.2-191.7 | mV | schematic | met |
| Comparator input offset, standard deviation over the mismatch samples (R4, R19) (`cmp_offset`) | <= 1 | 0.5977 | 0.6027 | 0.5999 | mV | schematic | met |
| Comparator decision time at 1 mV overdrive (`cmp_time`) | <= 50 | 5.349 | 6.243 | 6.206 | ns | schematic | met |
| Wrong comparator decisions at +-1 mV, of 8 (`cmp_errors`) | 0 | 0 | 0 | 0 |  | schematic | met |
| Squarer output swing from a 20 mV peak input, share of the supply (`sq_small`) | >= 90 | 100.6 | 100.8 | 100.4 | % | schematic | met |
| Squarer duty cycle from a 200 mV peak input (`sq_duty`) | 45-55 | 51.25 | 50.59 | 51.98 | % | schematic | met |
| Squarer input capacitance at 17.22 MHz, a load on D (`sq_load`) | <= 200 | 109.3 | 59.39 | 114.9 | fF | schematic | met |
| Detector hold node settled after an 8% amplitude step, inside one relaxation time of the loop (`det_settle`) | <= 37 | 8.59 | 12.53 | 5.342 | us | schematic | met |

## Commands

    make          # gm/ID tables (build/gmid), the logic's Verilator library for d_cosim, the drawn core
                  # (build/layout) and its extracted netlist with the fingers folded
    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole-circuit loop bench at tt, printing its figures
    make plot     # doc/azumo_amp_layout.png from the drawn core
    make cross    # the trip's crossing and the trip on the chain's own wave, on transistor legs
    make calrun   # the whole circuit calibrating on transistors at tt, short periods (doc/calrun.md)
    make crossings  # the blocks' short benches at the crossings between the corners (doc/crossings.md)
    python3 scripts/plots.py       # the datasheet's curves from the last `signoff run`

CI (`.ci/run`) installs what it uses and runs `make test`. CITIME

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`);
`signoff/azumo.toml` is its configuration and includes the specification's locked limits,
`signoff/azumo.limits.toml`, unchanged. Its last line is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the list of
what is not met or not built yet, with its best figure and reason.

## Layout of the repository

`cells/` blocks (hand-written SPICE), `rtl/` logic, `model/` the chain's behavioural model
(Verilog-A for OpenVAF), `bench/` ngspice decks (the resonator model in
`bench/resonator.spice`), `tb/` the logic's Verilator bench and Icarus reset test, `flow/` the
logic's OpenROAD flow settings and script, `layout/` the drawn core's gdstk script and its
plot, `scripts/` gm/ID tables (`gmid.py`), the measurements that benches call (`measure.py`),
the model's block simulations (`blocks.py`) and its command benches (`cal.py`, `agree.py`), the
transistor crossing bench (`cross.py`), the folding of the extracted fingers
(`merge_fingers.py`), the results table (`results_table.py`) and the datasheet's curves
(`plots.py`), `tests/` pytest and the planted faults (`tests/faults/`), `signoff/`
configurations, limits and the pending list, `crossings/` and `calrun/` configurations that CI
does not run, `doc/` the datasheet (`datasheet.md`), the design review table
(`design_review.rst`), the design notes (`notes.md`), the logic (`logic.md`), its flow
(`flow.md`), the layout (`layout.md`), the calibration on transistors (`calrun.md`) and the
crossings (`crossings.md`).
