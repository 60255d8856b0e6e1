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

The drawn fingers differ from the schematic in a few devices (TIA load 28 x 5 um against
35 x 4 um, TIA input 6 x 10 um against 5 x 12 um, replica PMOS 5 x 6.5 um against
3 x 10.8 um). LVS compares total width and length, and a schematic run with the TIA load at
28 fingers moved tz_full by 0.01 dB (bench tz, tt).

## Checking

The drawn view is checked against `build/layout/schematic/`, the stage files without their
estimated wire loads (cparasitic), which LVS refuses as ideal elements and which the
extraction replaces. `signoff/azumo_amp.toml` signs off DRC, LVS, capacitance extraction and
the row amp_tz_full (bench amp: the chain alone at code 15, bias from the azumo_bias
schematic). Its fault `tests/faults/layout_missing_via.patch` leaves out the via on the
enable inverter's input, and LVS catches it.

| block | size (um) | area (um2) |
|---|---|---|
| azumo_tia | 103.2 x 84.3 | 8,700 |
| azumo_mid | 214.8 x 88.2 | 18,945 |
| azumo_out | 415.8 x 160.8 | 66,871 |
| azumo_amp | 733.8 x 165.5 | 121,451 |

| figure (extracted, bench amp) | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| tz_full_dbohm | 126.08 | 129.74 | 122.42 | >= 121 |

At the crossing fast_hot with 1.08 V the same bench gives 121.62 dBohm.
