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
 [azumo_bias] ── vbn (vref/R), vbp (constant gm)         rtl/azumo_cal.sv ◄─ clk_cal, rst_n, en
                                                          └─► code[3:0], lock, th[14:0]
 azumo_amp = tia + mid + out (the drawn core); azumo_core = every analog block wired
```

| block | file | what it is |
|---|---|---|
| azumo_bias | cells/azumo_bias.spice | constant-gm reference (vbp) and a current of vref/8 over a 38-square rppd, forced by an OTA (vbn), so that any I*R on vbn is a ratio of vref |
| azumo_tia | cells/azumo_tia.spice | cascoded common source, PMOS load, 40 kohm rppd feedback |
| azumo_mid | cells/azumo_mid.spice | cascoded common source, series input, R-C-R T network in shunt-shunt feedback |
| azumo_out | cells/azumo_out.spice | AC-coupled degenerated NMOS input with a PMOS source at its drain, folded through NMOS and PMOS cascodes into RL to vss, so that RL's current is bounded to [0, I_F] (the limit's ceiling); 15 equal-ratio rppd segments; two replica-set weak-inversion catches (the soft knee); a mean servo; 1:8 replica bias through a pseudo-resistor whose gate follows the midpoint of its terminals |
| azumo_det | cells/azumo_det.spice | weak-inversion follower peak detector with its replica reference |
| azumo_cmp | cells/azumo_cmp.spice | StrongARM comparator, SR latch of kit cells |
| azumo_sq | cells/azumo_sq.spice | AC-coupled self-biased inverter squarer, kit clock buffer |
| azumo_cal | rtl/azumo_cal.sv | calibration state machine and 4-to-15 thermometer decoder |

## Results

`doc/datasheet.md` has every row at the three corners, from the clean-clone run of `.ci/run`
at fde6025 (the circuit as it stands). In short, at tt / slow_cold / fast_hot, with each row's
status as the datasheet gives it:

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| full-code transimpedance, extracted (dBohm) | 125.89 | 127.11 | 123.53 | >= 121, met |
| lowest-code transimpedance, extracted (dBohm) | 113.93 | 115.97 | 111.34 | <= 116, met |
| closed-loop frequency error, whole circuit (ppm) | -179.4 | -374.5 | -144.1 | +-300, open |
| supply current, whole circuit (mA) | 1.457 | | | <= 1.5, met |
| frozen amplitude, model with logic (mV) | 190.2-205.2 | 191.6-200.6 | 195.2-209.5 | 160-240, met |
| enable to lock, worst sample (ms) | 3.86 | 4.12 | 2.84 | <= 8, met |
| saturated drive at 2 uA, extracted (mV) | 232.3 | 228.6 | 231.3 | 230-260, open |

The closed loop's frequency also misses at the slow corner's 1.08 V, 85 C end, by more than at
slow_cold itself: -437.4 ppm (`signoff sim signoff/azumo.toml loop --corner slow_cold --at
temp=85`). The frozen amplitude holds at the supply and temperature at which the calibration
ran: the code does not follow later changes of either, so the drive then follows the chain's
gain at the frozen code, and a code frozen at one end of the range and held at the other can
settle outside 160 to 240 mV (it does, low, for a calibration at tt, 1.32 V, -40 C held at tt,
1.08 V, 85 C, where the gain at codes 5 to 8 is 1.1 to 1.3 dB lower by bench tz; no bench runs
that sequence).

The open rows, each with its best figure and attempts, are on `signoff/pending`: the closed
loop's frequency at slow_cold and its 1.08 V, 85 C end, the code step and the spread over the
supply and temperature ends, the saturated drive, crest and fold-over of the limit at large
drive, the crossing on the model, the model's trip against the transistors', and CI's CPU
budget (184 CPU-minutes in that run). signoff/azumo_amp.toml (the drawn core: DRC, LVS,
amp_tz_full) is SIGNOFF PASS.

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

CI (`.ci/run`) installs what it uses, runs `make test` and lists each bench's CPU time
(`scripts/cputime.py`); CI may take 170 CPU-minutes (signoff/pending, ci_budget).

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
