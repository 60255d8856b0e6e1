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
| azumo_out | cells/azumo_out.spice | AC-coupled degenerated cascode, 15 equal-ratio rppd segments, 1:8 replica bias through a gate-biased pseudo-resistor |
| azumo_det | cells/azumo_det.spice | weak-inversion follower peak detector with its replica reference |
| azumo_cmp | cells/azumo_cmp.spice | StrongARM comparator, SR latch of kit cells |
| azumo_sq | cells/azumo_sq.spice | AC-coupled self-biased inverter squarer, kit clock buffer |
| azumo_cal | rtl/azumo_cal.sv | calibration state machine and 4-to-15 thermometer decoder |

## Results

RESULTS_TABLE

## Commands

    make          # gm/ID tables (build/gmid) and the logic's Verilator library for d_cosim
    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole-circuit loop bench at tt, printing its figures

CI (`.ci/run`) installs what it uses and runs `make test`.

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
