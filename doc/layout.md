# Azumo drawn core (azumo_amp)

The chain's three stages are drawn by one gdstk script, `layout/azumo_amp.py`, which takes
every device from the kit's PCells (nmos, pmos, rppd, cmim of SG13_dev, made one at a time
through KLayout's Python) and the enable inverter from the kit's standard cells. `make layout`
writes `build/layout/azumo_amp.gds` and, for checking a stage alone, `azumo_tia.gds`,
`azumo_mid.gds` and `azumo_out.gds`. `make plot` redraws the picture below.

![azumo_amp](azumo_amp_layout.png)

## Floorplan

Each stage is a row of transistors under a channel of horizontal Metal4 tracks, one track a
net, with its resistors and capacitors in a row above the channel. The output stage has a
third row under its transistors for its five capacitors. The stages sit side by side (TIA,
mid, output stage from the left) and their channels share the lowest five slots: vss, vdd,
vbp, the TIA's output and the mid's output. These tracks run to the block edges, so the
stages join where they abut. Every other track spans only its own stubs, which lets short
nets (the degeneration taps, the gain lines) share a slot end to end.

| layer | use |
|---|---|
| Metal1 | device strips, gate bars, source bars on their diffusion ties, resistor joins |
| Metal2 | drain bars |
| Metal3 | stubs from the transistor row up to the channel |
| Metal4 | channel tracks (power 1.2 um, signals 0.5 um) |
| Metal5 | stubs from the resistor row down to the channel, capacitor bottom plates |
| TopMetal1 | capacitor top plates, strapped down to a Metal5 island at their track |

Because the transistor row only uses Metal3 and the resistor row only Metal5, their stubs
can't meet whatever their positions. The script still checks that no two nets overlap on
Metal3 to Metal5 before it writes the GDS, and it stops with the two nets if they do.

A transistor gets a contacted poly bar over its fingers, a source bar under them and a drain
bar on Metal2 across the middle. Where the source is vss (or vdd for a PMOS) the source bar
sits on a substrate or well tie. An NMOS whose source is another net gets a separate vss tie
under it, so every device is within the 20 um of the latch-up rules.

## Matching

- The TIA's input device and its PMOS load are split in halves and placed load, input, input,
  load, so both have their centroid at the same point.
- Rf, Rin, R1, R2, R3 and the two bias filter resistors are strings of equal segments with a
  dummy segment at each end, both dummy ends on vss.
- The output stage's main and replica degeneration arrays are interleaved segment by segment
  (main 13, replica 13, main 12, ...), turned so that they run along the row, with a dummy of
  each width at the ends. Each pair of switches sits under the tap that it grounds.
- RL, the replica's eight RL units and the reference string's seven are one row of equal
  segments with dummies.

The drawn fingers differ from the schematic in two devices (TIA load 28 x 5 um against
35 x 4 um, TIA input 6 x 10 um against 5 x 12 um), so that each splits in equal halves. LVS
compares total width and length, and a schematic run with the TIA load at 28 fingers moved
tz_full by 0.01 dB (bench tz, tt).

Each resistor segment has two contact heads of 35 ohm at w=1u that a single schematic
resistor doesn't have. The strings are therefore cut into few long segments (Rf 4, R1 and
R2 4 each, Rin 2), which leaves Rf and the T network about 0.5% above their schematic values.

## Checking

The drawn view is checked against `build/layout/schematic/`, the stage files without their
estimated wire loads (cparasitic), which LVS refuses as ideal elements and which the
extraction replaces. `signoff/azumo_amp.toml` signs off DRC, LVS, capacitance extraction and
the row amp_tz_full (bench amp: the chain alone at code 15, bias from the azumo_bias
schematic). Its fault `tests/faults/layout_missing_via.patch` leaves out the via on the
enable inverter's input, and LVS catches it.

| block | size (um) | area (um2) |
|---|---|---|
| azumo_tia | 90.0 x 84.3 | 7,587 |
| azumo_mid | 184.0 x 88.2 | 16,229 |
| azumo_out | 414.1 x 160.8 | 66,588 |
| azumo_amp | 688.1 x 165.5 | 113,877 |

| figure (extracted, bench amp) | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| tz_full_dbohm | 125.58 | 129.16 | 121.97 | >= 121 |

At the crossings the same bench gives 121.17 dBohm (fast_hot at 1.08 V) and 130.12 dBohm
(slow_cold at 1.32 V).

The chain's other rows stay in `signoff/azumo.toml`, which still simulates azumo_amp's
schematic. Bench tz run on the extracted chain (from a scratch configuration with the layout
key set, and `.options klu` added, since the default solver did not finish the operating
point of its sixteen copies in 15 minutes) gives:

| figure (extracted, bench tz) | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| tz_full_dbohm | 125.30 | 128.90 | 121.72 | >= 121 |
| tz_low_dbohm | 113.49 | 115.86 | 110.89 | <= 116 |
| phase_min_deg | 188.65 | 179.37 | 193.28 | >= 160 |
| phase_max_deg | 191.84 | 184.72 | 195.46 | <= 200 |
| max_step_db | 0.81 | 0.96 | 0.74 | <= 0.8 |

The largest wiring loads are on the output stage's gate gm (89 fF, mostly the coupling
capacitor's bottom plate and strap), its cascode source x (85 fF), and the two inter-stage
nets n1 and n2 (54 fF and 53 fF), against the 5 fF to 10 fF that the schematic estimates.
