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
third row under its transistors for its eleven capacitors. The stages sit side by side (TIA,
mid, output stage from the left) and their channels share the lowest five slots: vss, vdd,
vbp, the TIA's output and the mid's output. These tracks run to the block edges, so the
stages join where they abut. The output stage takes vbp too, for the PTAT unit that biases
its PMOS source at x. Every other track spans only its own stubs, which lets short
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

## Output stage

The output stage's transistor row starts with the input device beside the intermediate stage,
and the gain switches follow it at once, each pair under the tap that it grounds, so the
source node s stays short. Then come the rest of the main leg (the NMOS cascode, the PMOS
source at x, the fold source, the PMOS cascode and the two catches), the gate path (precharge
switch, pseudo-resistor in its own well on g, enable inverter), the mean servo, the replica
leg, the catches' replicas, the replica loop's amplifier, the bias of pq, the flat-current
mirrors with the fold unit, the vref leg and the diodes of the two cascode gates. A PMOS whose
source is not vdd (the two cascodes at y, the input pairs of the servo and of the replica's
amplifier, the cascodes of vref and vcp) gets a well tie to vdd under it, drawn like the
substrate tie of an NMOS.

The code-15 path carries the whole signal current, and a single via is 9 ohm in the kit's
extraction, so it does not go through the channel alone. A Metal2 strap under the row joins the
input device's source bar (a via on every source strip) to the drain of the code-15 switch,
whose drain strips each get a column of vias and whose source takes vss on a stub at every
source strip.

Above the channel, the degeneration arrays lie over their switches. The resistor strings (the
RL row, RKB, RK2, RUB, RU2, RLP, RQ, RPQ, RVG and RYA) follow over the devices to the right of
the capacitor row, because their rail stubs cross the whole channel on Metal5 and would meet
the capacitors' straps.

The capacitor row under the devices holds, from the left, the coupling capacitor, the
pseudo-resistor's two midpoint capacitors, the replica gate's, the two catch couplers, the
servo's low-pass, the filter of pq and the filters of vref, vcg and vcp. Every coupler has its
bottom plate on the side that drives it and its top plate on the gate side, and every filter
has its bottom plate on the rail.

| capacitor | top plate | bottom plate |
|---|---|---|
| XCC | gm | in |
| XCQ1, XCQ2 | q | gm, g |
| XCK, XCU | cg, cu | out |
| XCG, XCLP, XCVR, XCVG | g, olp, vref, vcg | vss |
| XCPQ, XCVP | pq, vcp | vdd |

LVS takes a cap_cmim's first terminal as its top plate, so the schematic must list the
couplers in this order (for example `XCC gm in`).

## Matching

- The TIA's input device and its PMOS load are split in halves and placed load, input, input,
  load, so both have their centroid at the same point.
- Rf, Rin, R1, R2, R3 and the two bias filter resistors are strings of equal segments with a
  dummy segment at each end, both dummy ends on vss.
- The output stage's main and replica degeneration arrays are interleaved segment by segment
  (main 13, replica 13, main 12, ...), turned so that they run along the row, with a dummy of
  each width at the ends. Each pair of switches sits under the tap that it grounds.
- RL, the replica's eight RL units and the vref string's eighteen are one row of 27 equal
  segments with dummies.

The drawn fingers differ from the schematic in two devices (TIA load 28 x 5 um against
35 x 4 um, TIA input 6 x 10 um against 5 x 12 um), so that each splits in equal halves. LVS
compares total width and length, and a schematic run with the TIA load at 28 fingers moved
tz_full by 0.01 dB (bench tz, tt).

Each resistor segment has two contact heads of 35 ohm at w=1u that a single schematic
resistor doesn't have. The strings are therefore cut into few long segments (Rf 4, R1 and
R2 4 each, Rin 2), which leaves Rf and the T network about 0.5% above their schematic values.

## Checking

The schematics carry estimated wire loads (cparasitic) for the benches that simulate them, and
LVS refuses those, so `make layout` also writes a copy of the four stage files without them
(build/layout/schematic/), and the drawn view is checked against that copy.
`signoff/azumo_amp.toml` signs off DRC, LVS, capacitance extraction and the row amp_tz_full
(bench amp: the chain alone at code 15, bias from the azumo_bias schematic). Its fault
`tests/faults/layout_missing_via.patch` leaves out the via on the enable inverter's input, and
LVS catches it.

| block | size (um) | area (um2) |
|---|---|---|
| azumo_tia | 91.4 x 84.3 | 7,705 |
| azumo_mid | 184.0 x 88.2 | 16,229 |
| azumo_out | 753.4 x 204.6 | 154,132 |
| azumo_amp | | 210,475 |

The stage sizes are from `make layout` on each stage alone. azumo_amp's area is the figure
azumo_amp.area_um2 of the run below, which also gives 3.38 pF of wiring capacitance in all
(azumo_amp.wiring_fF).

| figure (extracted, bench amp, `signoff run signoff/azumo_amp.toml`) | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| tz_full_dbohm | 126.49 | 127.74 | 124.03 | >= 121 |
| tz_full_dbohm, with wiring resistance | 125.75 | 127.05 | 122.79 | |

The second row is from `signoff sim` on a copy of signoff/azumo_amp.toml with `parasitics =
"rc"` (bench amp). The wiring resistance costs 0.7 to 1.2 dB at full code. Without the code-15
strap it cost 3.7 dB (122.83 / 124.78 / 119.35 dBohm), because the source current then passed
about 80 ohm of single vias and 0.5 um tracks. The lower codes have not been run with wiring
resistance. Their taps and switches still join through the channel on single via stacks (four
vias from a resistor head to Metal5), which is large against segments of 12 to 51 ohm.

## The chain in signoff/azumo.toml

`signoff/azumo.toml` gives azumo_amp its layout key, so every bench that instantiates the
chain (tz, loop, start, kick, ltz, triplim, cross and noise) simulates it extracted. Its netlist
is `build/layout/azumo_amp.ext.spice`, which `make extracted` writes in two steps. `signoff
extract signoff/azumo_amp.toml azumo_amp` runs Magic's extraction with wiring capacitance,
and `scripts/merge_fingers.py` folds each transistor's fingers back into one device with ng.
Magic writes every finger as a device of its own (385 MOS instances against the schematic's
80), which made the transient benches about three times slower than the schematic. Folded, a
1.5 us cut of bench loop at tt took 62 s of CPU time against 48 s on the schematic. The
benches with many devices (tz, loop, start, ltz, triplim and cross) set KLU, since the default
sparse solver did not finish the operating point of sixteen extracted chains in one deck. Bench
noise keeps Sparse 1.3, because ngspice refuses .noise under KLU.

The netlist is flat, so inner nets take flattened names (the main gate is
`xamp.xout_xcore_gm`, as bench start reads it). Benches stab, step and vdsat open loops or read
nodes inside single stages and still take the stages from their schematics (signoff/pending,
stages_schematic).

The folded devices are the kit's multi-finger model, as the schematic has them. Against
Magic's separate fingers they read 0.2 dB less Tz(15) and about 4 degrees more phase at tt
(bench tz), because the kit's model gives a 16-finger device about 10% less drain-gate
capacitance than sixteen one-finger devices. With the wiring the extracted chain then read
201.2 degrees at ff, 1.32 V, -40 C (row phase_max_ends, 200), and the TIA's Cf went from 10 to
24 fF (`doc/notes.md`). In the extraction of the run in the table above, the largest wiring
loads are on the output stage's fold gate pf (190 fF), out (150 fF), the cascode source x, the
gate gm and the filtered PMOS gate pq (100-120 fF each). The inter-stage net n1 carries 55 fF,
and n2 89 fF with the coupler's bottom plate.
