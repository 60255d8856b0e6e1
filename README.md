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
 azumo_amp = tia + mid + out (the core to be drawn); azumo_core = every analog block wired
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

Figures of `signoff run signoff/azumo.toml` as CI runs it (`make test`), all from the
schematic: kit transistors with junction areas and estimated wire loads, kit rppd and cmim,
kit standard cells at the logic crossings, the logic through d_cosim in the loop bench; no
layout is drawn yet. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and
capacitors worst case), fast_hot (ff, 1.32 V, 85 C, best case). Mismatch rows run 10 fixed-seed
samples at tt. The last column says whether the row is met; every open or unbuilt row stands
on `signoff/pending` with its reason, so the verdict is SIGNOFF OPEN. R1-R13 are the design
review's findings, S1-S3 a second review's cases and R14-R23 the review of the first circuit,
in `doc/design_review.rst`.

The output stage was reworked after that run (one soft, symmetric limit, doc/notes.md). Every
row that the output stage bears on was then run again bench by bench with `signoff sim
signoff/azumo.toml BENCH --corner C` (benches tz, ltz, cross, triplim, stab, vdsat, step,
start and loop), and the table gives those figures. The other rows (detector, comparator,
squarer, resonator, kick and noise benches) are still those of the last whole run; a whole
`signoff run` has not been made since the rework.

| row | limit | tt | slow_cold | fast_hot | unit | status |
|---|---|---|---|---|---|---|
| Transimpedance, code 15 (`tz_full`) | >= 121 | 124.9 | 128.3 | 121.3 | dBohm | met |
| Transimpedance, code 0 (`tz_low`) | <= 116 | 113.1 | 115.7 | 110.1 | dBohm | met |
| Phase, least over codes (`phase_min`) | >= 160 | 190.5 | 181.3 | 195.5 | deg | met |
| Phase, greatest over codes (`phase_max`) | <= 200 | 193.9 | 186.3 | 197.9 | deg | met |
| Loop: envelope growth over 400 cycles (`loop_growth`) | >= 5 | 200.5 | 165.2 | 121.1 | % | met |
| Loop: frequency error, last 100 cycles (`loop_freq`) | +-300 | 30.35 | -49.19 | 37.79 | ppm | met |
| Loop: supply current (tt) (`idd`) | <= 1.5 | 1.325 |  |  | mA | met |
| Loop: clock swing (clock_tt at tt) (`clock`) | >= 90 | 100.2 | 100.4 | 100.1 | % | met |
| Input noise current (stretch, .noise estimate) (`noise`) | <= 1 | 0.9061 |  |  | pA/rtHz | met (stretch) |
| Phase margin, TIA (`pm_tia`) | >= 45 | 54.72 | 55.38 | 55.23 | deg | met |
| Phase margin, mid (`pm_mid`) | >= 45 | 56.43 | 58.28 | 56.17 | deg | met |
| Phase margin, squarer (`pm_sq`) | >= 45 | 71.34 | 56.13 | 79.7 | deg | met |
| Start-up settling (`startup`) | <= 200 | 20.99 | 15.99 | 20.99 | us | met |
| Largest code step (R5) (`code_step`) | <= 0.8 | 0.813 | 0.897 | 0.761 | dB | **open** (pending) |
| Least code step (R5) (`code_monotonic`) | >= 0.05 | 0.695 | 0.709 | 0.656 | dB | met |
| Saturated drive (R6, S1) (`sat_drive`) | 230-260 | 357.9 | 319.7 | 349.9 | mV | **open** (pending) |
| Settled code-15 amplitude (S3) (`settle_margin`) | >= 223 | 236.6 | 239.5 | 197.4 | mV | **open** (pending) |
| Mean of D at the settled point (R14) (`mean_shift`) | +-20 | -4.7 | -2.7 | -5.3 | mV | met |
| Least ratio of adjacent legs' drive, no fold-over (R14) (`no_fold_over`) | >= 1 | 1.19 | 1.13 | 1.29 |  | met |
| Crest of D at any drive (R18) (`crest`) | <= 240 | 377.8 | 283.8 | 406.8 | mV | **open** (pending) |
| x of the code that first reaches the trip (R17) (`cross_x`) | >= 1.4 | 1.91 | 2.25 | no crossing |  | **open** (pending) |
| Step in settled amplitude there (R17) (`cross_step`) | <= 12 | 6.4 | 4.6 | no crossing | % | **open** (pending) |
| Transimpedance margin, code 15 (R17) (`tz_margin`) | 122.5-128 | 124.9 | 128.3 | 121.3 | dBohm | **open** (pending) |
| Code 15 at the supply and temperature ends (R23) (`tz_full_ends`) | 122.5-128 | 123.3-126.7 | 126.0-129.3 | 120.5-123.9 | dBohm | **open** (pending) |
| Code 0 at the ends (R23) (`tz_low_ends`) | <= 116 | 113.9 | 116.2 | 111.4 | dBohm | **open** (pending) |
| Least phase at the ends (R23) (`phase_min_ends`) | >= 160 | 187.8 | 181.3 | 193.3 | deg | met |
| Greatest phase at the ends (R23) (`phase_max_ends`) | <= 200 | 194.4 | 189.4 | 199.8 | deg | met |
| Largest code step at the ends (R23) (`code_step_ends`) | <= 0.8 | 0.935 | 1.016 | 0.917 | dB | **open** (pending) |
| Phase margin, output-stage replica loop (R15) (`pm_rep`) | >= 45 | 75.2 | 74.5 | 75.9 | deg | met |
| Least Vds - Vdsat, code 0 (R7) (`headroom`) | >= 100 | 199.4 | 136.3 | 105.9 | mV | met |
| Stage current vs replica after a step (R8) (`code_step_current`) | +-3 | -3.363 | -2.517 | -3.527 | % | **open** (pending) |
| Main gate less replica gate (R8) (`gate_track`) | +-5 | -3.147 | -1.804 | -4.420 | mV | met |
| First-cycle motional current vs 28.7 nA (R1) (`kick_current`) | +-5 | 0.01512 | 0.07711 | -0.07415 | % | met |
| Resonator series resonance (R2) (`res_f0`) | +-5 | 0 | 0 | 0 | ppm | met |
| Detector trip, sine (R3) (`trip_sine`) | 184-216 | 200.5 | 201.1 | 200.7 | mV | met |
| Comparator decision at 1 mV (`cmp_time`) | <= 50 | 2.78 | 3.603 | 2.642 | ns | met |
| Squarer swing from 20 mV (`sq_small`) | >= 90 | 100.6 | 100.8 | 100.4 | % | met |
| Squarer duty at 200 mV (`sq_duty`) | 45-55 | 51.25 | 50.59 | 51.98 | % | met |
| Squarer input capacitance (`sq_load`) | <= 200 | 109.3 | 59.39 | 114.9 | fF | met |
| Detector settling after an 8% step (`det_settle`) | <= 37 | 5.922 | 7.836 | 4.356 | us | met |
| Detector trip with the chain's own limited wave (S2) (`trip_limited`) | 184-216 | 214.6 | 215.3 | no trip | mV | **open** (pending): at fast_hot the legs reach 204 mV and the hold node ends 4.6 mV under its reference |
| Detector trip, sine, 10 mismatch samples (R3, R4) (`trip_mismatch`) | 184-216 | 197.4-204.4 |  |  | mV | met |
| Comparator offset, sigma of 10 mismatch samples (R4) (`cmp_offset`) | <= 1.7 | 1.236 |  |  | mV | met |
| Comparator wrong decisions at +-1 mV, of 8 (`cmp_errors`) | 0 | 0 | 0 | 0 |  | met |
| Frozen amplitude and lock time (`frozen`, `lock`), model agreement (`model_agree`), logic bench and reset test (`logic_bench`, `logic_reset`), logic flow (`flow_route`, `flow_slack_slow`, `flow_slack_fast`) | | | | | | **not built** (pending) |

## Commands

    make          # gm/ID tables (build/gmid) and the logic's Verilator library for d_cosim
    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole-circuit loop bench at tt, printing its figures

CI (`.ci/run`) installs what it uses and runs `make test`; on a clean clone with an empty HOME
it took 13 minutes on 8 cores and ended in SIGNOFF OPEN (the run whose figures the table gives).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`);
`signoff/azumo.toml` is its configuration and includes the specification's locked limits,
`signoff/azumo.limits.toml`, unchanged. Its last line is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the list of
what is not met or not built yet, with its best figure and reason.

## Layout of the repository

`cells/` blocks (hand-written SPICE), `rtl/` logic, `bench/` ngspice decks (the resonator
model in `bench/resonator.spice`), `scripts/` gm/ID tables (`gmid.py`) and the measurements
that benches call (`measure.py`), `tests/` pytest, `signoff/` configuration, limits and the
pending list, `doc/` the design review table (`design_review.rst`) and the design notes
(`notes.md`).
