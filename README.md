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
kit standard cells at the logic crossings, the logic through d_cosim in the loop bench. They
predate the switch of azumo_amp to its extracted layout, whose figures are in `doc/layout.md`.
Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and
capacitors worst case), fast_hot (ff, 1.32 V, 85 C, best case). Mismatch rows run 10 fixed-seed
samples at every corner. The rows pm_tia, pm_mid, pm_sq, trip_sine, trip_mismatch, cmp_offset,
cmp_time and det_settle were rerun bench by bench with `signoff sim` after the stab bench, the
detector and the comparator changed, and so were the loop and start-up rows at tt; the other figures are
from the last whole run. The loop's own numerical error (about 13 ppm of frequency at tt) and
the blocks at the crossings between the corners are in `doc/crossings.md`. The last column
says whether the row is met; every open or unbuilt row stands on `signoff/pending` with its
reason, so the verdict is SIGNOFF OPEN. R1-R13 are the design
review's findings and S1-S3 a second review's cases, in `doc/design_review.rst`.

| row | limit | tt | slow_cold | fast_hot | unit | status |
|---|---|---|---|---|---|---|
| Transimpedance, code 15 (`tz_full`) | >= 121 | 124.9 | 128.3 | 121.4 | dBohm | met |
| Transimpedance, code 0 (`tz_low`) | <= 116 | 113 | 115.2 | 110.6 | dBohm | met |
| Phase, least over codes (`phase_min`) | >= 160 | 190.1 | 182 | 194.2 | deg | met |
| Phase, greatest over codes (`phase_max`) | <= 200 | 193 | 186.8 | 196.2 | deg | met |
| Loop: envelope growth over 400 cycles (`loop_growth`) | >= 5 | 277.7 | 184.3 | 147.6 | % | met |
| Loop: frequency error, last 100 cycles (`loop_freq`) | +-300 | -101.7 | -163.8 | -11.7 | ppm | met |
| Loop: supply current (tt) (`idd`) | <= 1.5 | 1.264 |  |  | mA | met |
| Loop: clock swing (clock_tt at tt) (`clock`) | >= 90 | 100.2 | 100.4 | 100.1 | % | met |
| Input noise current (stretch, .noise estimate) (`noise`) | <= 1 | 0.9061 |  |  | pA/rtHz | met (stretch) |
| Phase margin, TIA (`pm_tia`) | >= 45 | 54.2 | 54.86 | 54.54 | deg | met |
| Phase margin, mid, worse of codes 0 and 15 with azumo_out as its load (R16) (`pm_mid`) | >= 45 | 56.83 | 58.94 | 56.38 | deg | met |
| Phase margin, squarer (`pm_sq`) | >= 45 | 71.34 | 56.13 | 79.7 | deg | met |
| Start-up settling (`startup`) | <= 200 | 15.99 | 22.99 | 20.99 | us | met |
| Largest code step (R5) (`code_step`) | <= 0.8 | 0.809 | 0.9603 | 0.7475 | dB | **open** (pending) |
| Least code step (R5) (`code_monotonic`) | >= 0.05 | 0.6992 | 0.7305 | 0.6466 | dB | met |
| Saturated drive (R6, S1) (`sat_drive`) | 230-260 | 259.1 | 188.5 | 243.3 | mV | **open** (pending) |
| Settled code-15 amplitude (S3) (`settle_margin`) | >= 223 | 199.7 | 170 | 213.7 | mV | **open** (pending) |
| Least Vds - Vdsat, code 0 (R7) (`headroom`) | >= 100 | 216 | 182.9 | 120.1 | mV | met |
| Stage current vs replica after a step (R8) (`code_step_current`) | +-3 | -0.1699 | -0.2166 | -0.1283 | % | met |
| Main gate less replica gate (R8) (`gate_track`) | +-5 | -0.0037 | -0.0019 | 0.0016 | mV | met |
| First-cycle motional current vs 28.7 nA (R1) (`kick_current`) | +-5 | 0.01512 | 0.07711 | -0.07415 | % | met |
| Resonator series resonance (R2) (`res_f0`) | +-5 | 0 | 0 | 0 | ppm | met |
| Detector trip, sine (R3, R19) (`trip_sine`) | 174.6-185.4 | 180 | 180.4 | 182.1 | mV | met |
| Comparator decision at 1 mV (`cmp_time`) | <= 50 | 5.349 | 6.243 | 6.206 | ns | met |
| Squarer swing from 20 mV (`sq_small`) | >= 90 | 100.6 | 100.8 | 100.4 | % | met |
| Squarer duty at 200 mV (`sq_duty`) | 45-55 | 51.25 | 50.59 | 51.98 | % | met |
| Squarer input capacitance (`sq_load`) | <= 200 | 109.3 | 59.39 | 114.9 | fF | met |
| Detector settling after an 8% step (`det_settle`) | <= 37 | 8.242 | 12.01 | 5.052 | us | met |
| Detector trip with the chain's own limited wave (S2) (`trip_limited`) | 184-216 | no trip | no trip | no trip | mV | **open** (pending): best excess of the hold node over its reference -11.4 / -21.6 / -4.2 mV |
| Detector trip, sine, 10 mismatch samples (R3, R4, R19) (`trip_mismatch`) | 174.6-185.4 | 179.0-181.7 | 179.4-181.9 | 181.0-183.5 | mV | met |
| Comparator offset, sigma of 10 mismatch samples (R4, R19) (`cmp_offset`) | <= 1 | 0.5977 | 0.6027 | 0.5999 | mV | met |
| Comparator wrong decisions at +-1 mV, of 8 (`cmp_errors`) | 0 | 0 | 0 | 0 |  | met |
| Frozen amplitude and lock time (`frozen`, `lock`), model agreement (`model_agree`), logic bench and reset test (`logic_bench`, `logic_reset`), logic flow (`flow_route`, `flow_slack_slow`, `flow_slack_fast`) | | | | | | **not built** (pending) |

## Commands

    make          # gm/ID tables (build/gmid) and the logic's Verilator library for d_cosim
    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole-circuit loop bench at tt, printing its figures
    make crossings  # the blocks' short benches at the crossings between the corners (doc/crossings.md)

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
