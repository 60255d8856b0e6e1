# Crossings of the corners

The three sign-off corners pair slow transistors with low supply, cold and worst-case
passives, and fast transistors with high supply, heat and best-case passives. The
specification's ranges allow other pairings, so each block's shortest bench was run once at
four of them, outside CI, on the schematics and with the TIA's Cf at 10 fF (it is 24 fF now,
and the whole-circuit benches simulate the chain extracted). The folded output stage was run at
the crossings later, with benches tz, vdsat and step; its section follows the findings.

| corner | transistors | VDD | temperature | rppd and cmim |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | worst case (the sign-off corner) |
| fast_hot_low | ff | 1.08 V | 85 C | best case |
| ss_passives_best | ss | 1.2 V | 27 C | best case |
| ff_passives_worst | ff | 1.2 V | 27 C | worst case |

The corners are defined in `crossings/azumo_crossings.toml`, which includes
`signoff/azumo.toml` and adds them, so every row is judged there too. It lives outside
`signoff/`, so CI does not run it. The table below was made by

    make crossings

which runs

    signoff sim crossings/azumo_crossings.toml biasflat tzchain stab trip det cmp cmpoff sq cin \
        --corner slow_cold,fast_hot_low,ss_passives_best,ff_passives_worst --samples 0 -j 2

and the tt and fast_hot columns, for comparison, by the same benches on
`signoff/azumo.toml` with `--corner tt,fast_hot`. More benches are added with
`make crossings CROSSING_BENCHES="tz ltz ..."`, and more corners with `CROSSING_CORNERS`.
Mismatch is left out (offsets are nominal).

## Results

| bench | figure | limit | unit | tt | fast_hot | slow_cold | fast_hot_low | ss_passives_best | ff_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| biasflat | I(vbn) x R | flat (no row) | mV | 99.73 | 99.75 | 99.71 | 99.78 | 99.65 | 99.8 |
| biasflat | vbp unit current |  | uA | 10.38 | 14.9 | 6.639 | 13.69 | 11.14 | 9.691 |
| tzchain | TIA transimpedance |  | dBohm | 91.81 | 91.03 | 92.47 | 91 | 90.92 | 92.63 |
| tzchain | TIA open-loop gain |  |  | 31.87 | 29.88 | 30.77 | 27.59 | 32.18 | 32.53 |
| tzchain | mid gain |  | dB | 17.95 | 16.56 | 19.25 | 16.48 | 16.59 | 19.27 |
| tzchain | TIA + mid transimpedance |  | dBohm | 109.8 | 107.6 | 111.7 | 107.5 | 107.5 | 111.9 |
| tzchain | TIA + mid phase |  | deg | 24.77 | 27.71 | 17.62 | 25.72 | 29.88 | 19.12 |
| stab | pm_tia | >= 45 | deg | 54.2 | 54.54 | 54.86 | 55.58 | 53.02 | 55.2 |
| stab | pm_mid, code 15 | >= 45 | deg | 56.83 | 56.38 | 58.94 | 58.2 | 54.78 | 58.44 |
| stab | pm_mid, code 0 | >= 45 | deg | 61.6 | 60.55 | 65.58 | 62.57 | 59.34 | 63.25 |
| stab | pm_sq | >= 45 | deg | 71.34 | 79.7 | 56.13 | 73.52 | 62.51 | 78.68 |
| trip | trip_sine | 183.3-194.7 | mV | 188.2 | 190.5 | 188.2 | 191.1 | 188.0 | 189.6 |
| det | det_settle | <= 37 | us | 8.59 | 5.342 | 12.53 | 6.096 | 7.720 | 9.344 |
| det | pk ripple |  | mV pp |  |  | 0.6587 | 1.133 | 0.9163 | 0.7807 |
| cmp | cmp_time | <= 50 | ns | 5.349 | 6.206 | 6.243 | 6.432 | 6.228 | 4.91 |
| cmp | cmp_errors | 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp | comparator current | <= 5 | uA | 0.9432 | 1.5 | 0.6666 | 1.158 | 0.8105 | 1.106 |
| cmpoff | offset without mismatch |  | mV | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | -0.01 |
| sq | sq_small | >= 90 | % | 100.6 | 100.4 | 100.8 | 100.5 | 100.8 | 100.5 |
| sq | sq_duty | 45-55 | % | 51.25 | 51.98 | 50.59 | 51.59 | 51.11 | 51.44 |
| cin | sq_load | <= 200 | fF | 109.3 | 114.9 | 59.39 | 106 | 97.25 | 116.8 |
| cin | detector input capacitance |  | fF | 164.5 | 170.3 | 160.6 | 170.9 | 165.5 | 164.1 |

Offsets without mismatch sit at the bisection's 20 uV resolution. The trip and det rows were
rerun after the detector's sine trip moved to 189 mV (`make crossings CROSSING_BENCHES="trip
det"`); their tt and fast_hot columns are the clean-clone CI run's, which does not print the
ripple. The stab rows predate the output stage's rework; the CI run gives pm_mid 55.4 / 57.2 /
55.2 degrees at tt / slow_cold / fast_hot with the reworked stage, and the crossings were not
rerun for it.

## Findings

Every row that these benches carry holds at every crossing. The smallest margins are the
TIA and mid phase margins at ss_passives_best (53.0 and 54.8 degrees) and the detector's
sine trip at fast_hot_low (191.1 mV, 3.6 mV under the top of the 189 mV +-3% window before
mismatch, whose spread over ten samples is about +-1.5 mV).

The bias block's I(vbn) x R was not flat at the crossings in its first form: it held within
1.3% over the three sign-off corners but moved -5.6% at fast_hot_low and +5.7% / -5.2% at
ss_passives_best / ff_passives_worst, because its CTAT share (a weak-inversion VGS over an
rppd) followed the transistor corner. vbn's current is now vref/8 over a 38-square rppd unit,
forced by an OTA, and the biasflat row above (rerun with `make crossings
CROSSING_BENCHES=biasflat` after the bench's test copy began to read the unit itself) stays
within -0.08% / +0.07% of tt at every crossing. Anything set by vbn's current times rppd, such
as the output stage's limit level, is then a ratio of vref, as the detector's trip is.

The TIA and mid lose gain at fast_hot_low and ss_passives_best, but no more than at
fast_hot: their transimpedance is 107.5 dBohm at both, against 107.6 at fast_hot. The TIA's
open-loop gain falls to 27.6 at fast_hot_low (29.9 at fast_hot, 30 in the budget) while its
transimpedance stays at 91.0 dBohm. Whether the whole chain keeps Tz(15) >= 121 dBohm there
depends on the output stage and is left to its rerun (`make crossings CROSSING_BENCHES=tz`).

## The folded output stage at the crossings

`make crossings CROSSING_BENCHES="biasflat tzchain stab trip det cmp cmpoff sq cin tz vdsat step"`
ran every bench above and the output stage's tz (chain extracted), vdsat and step at the four
crossings, with the detector's trip at 192 mV. The blocks above hold as before, with the trip
at 191.3-194.4 mV (row 186.2-197.8) and pm_tia at least 65.2 and pm_mid at least 52.2 degrees
(ss_passives_best). Bench tz, vdsat and step were run again on the chain as it stands (bench tz
with one chain a code on its own bias, the code-0 end segment at 4.765 um, XRVG at 323
squares) with `signoff sim crossings/azumo_crossings.toml tz vdsat step --corner
slow_cold,fast_hot_low,ss_passives_best,ff_passives_worst --samples 0`, which gives the table.

| figure | limit | slow_cold | fast_hot_low | ss_passives_best | ff_passives_worst |
|---|---|---|---|---|---|
| Tz(15), extracted (dBohm) | >= 121; 122.5-128 | 127.11 | 122.53 | 122.82 | 128.78 |
| Tz(0), extracted (dBohm) | <= 116 | 115.97 | 111.02 | 111.52 | 116.18 |
| phase over the codes (deg) | 160-200 | 172.2-177.4 | 185.4-188.5 | 189.7-192.6 | 172.9-178.4 |
| largest code step (dB) | <= 0.8 | 0.762 | 0.783 | 0.765 | 0.858 |
| least Vds - Vdsat in the output stack (mV) | >= 100 | 192.7 | 90.1 | 157.8 | 170.0 |
| output stage current (uA) | | 519 | 952 | 803 | 730 |
| replica ratio error at a code step (%) | <= 3 | 0.31 | 0.05 | 0.18 | 0.05 |

At ff_passives_worst, where fast devices meet worst-case passives, the
chain has the highest gain of any pairing: Tz(15) 128.78 dBohm, Tz(0) 116.18 dBohm and a
largest step of 0.858 dB, and up to 129.73 and 116.59 dBohm at its supply and temperature
ends. This is the spread that tz_full_ends and tz_low_ends already list, where the mid's gain
follows R*C and the output stage's follows gm. At the other extreme, ss_passives_best's 1.08 V,
85 C end reads Tz(15) 121.82 dBohm, above tz_full's 121 but under tz_margin's 122.5. At
fast_hot_low, fast and hot at 1.08 V, the NMOS cascode keeps 90.1 mV beyond saturation and the
input device 90.4 mV (103.4 mV at fast_hot, the input device). These findings are on
`signoff/pending` (crossings_tz, crossings_headroom). Bench ltz and bench triplim were not run
at the crossings.

## The loop bench's own numerical error

The loop bench (tt) was run once as it stands (maximum step 116.1 ps, T/500) and once from a
scratch copy with every step halved (58.05 ps). Both runs used the same netlist, with the
comparator as it stood before its input sampling was added (the comparator only loads pk and
ref, which the loop's figures do not read):

| run | growth_pct | freq_err_ppm | idd_ma | d_amp_end_mv |
|---|---|---|---|---|
| maximum step 116.1 ps | 277.8 | -101.7 | 1.2641 | 197.67 |
| maximum step 58.05 ps | 277.6 | -91.5 | 1.2640 | 197.56 |
| difference | -0.2 | +10.2 | 0 | -0.11 |

Trapezoidal integration lowers the frequency by (wh)^2/12, 13 ppm at T/500 and 3.3 ppm at
T/1000, so the expected difference is about 10 ppm, as measured. The normal run therefore reads
the frequency about 13 ppm low, and its growth is good to a few tenths of a percent. Commands:
`signoff sim signoff/azumo.toml loop --corner tt`, and the same with a configuration that adds
the scratch deck as a bench. With the final cells (comparator with input sampling) the normal
run reads 277.7% and -101.7 ppm, the same as above. The normal run took 15 minutes and the halved one 27 minutes on
one core each, side by side.

## Solver and run length of the long benches

The long transient benches (loop, start, ltz, triplim and the two decks of cross) and bench tz
run with ngspice's KLU solver (`.options klu`) in place of its default sparse solver. Bench
start ends at 250 us in place of 500 us, and the large-signal legs of cross measure the window
from 4 to 6 us in place of 6 to 8 us. Each bench was run at tt before and after the change with
`signoff sim signoff/azumo.toml BENCH --corner tt`, two runs at a time on the shared machine,
while the configuration still simulated the chain's schematic.
The times are the user CPU time of each run.

| bench | CPU before (s) | CPU after (s) | figures before | figures after |
|---|---|---|---|---|
| loop | 803 | 629 | growth_pct 200.882, freq_err_ppm 20.625, clk_swing_pct 100.17, idd_ma 1.32693, d_amp_end_mv 153.78 | 200.883, 20.618, 100.185, 1.32693, 153.78 |
| start | 801 | 297 | settle_us 16.99, gate_err_mv -2.8287 | 16.99, -2.8287 |
| ltz | 429 | 257 | sat_drive_mv 355.266, crest_max_mv 385.109, settled_mv 236.266, mean_shift_mv -4.4496, fund_ratio_min 1.19128, x_small 2.3627 | 355.264, 385.143, 236.265, -4.4491, 1.19128, 2.3627 |
| triplim | 433 | 301 | trip_limited_mv 196.646, sine_trip_for_200_mv 164.13 | 196.646, 164.13 |
| cross | 494 | 277 | x_cross 1.89712, step_cross_pct 6.4730 | 1.89712, 6.4741 |
| tz (five points) | 135 | 95 | every figure of the five points | the same to the digits printed |

KLU changes only the order of the arithmetic, so its figures agree with the sparse solver's to
the digits printed, apart from the crest of D. That is the largest sample of the wave, and a
peak can fall up to half a step from a sample, which reads it up to 0.14 mV low at T/116 and
385 mV. The 0.03 mV move is inside that. In the same way the clock's swing is read from its
sampled extremes, and the loop's frequency moved by 0.007 ppm against its 10 ppm error above.

The start run's nodes settle through the detector's hold, whose time constant is about 2.3 us
(10 pF against the follower's gm at the 150 nA sink). In the 500 us run no node moved by more
than 1 uV after 50 us, and truncating its record at 230, 250 and 300 us gives the same
settle_us. A 250 us run leaves 50 us after the row's 200 us, and scripts/measure.py fails any
node that is still outside its 2 mV after 225 us.

The cross legs are driven at the trip current, so their drives sit between 150 and 260 mV. A
full record of bench ltz at tt shows its 173 and 229 mV legs within 0.02 mV of their 8 us
values from 6 us on. In the cross run the six drives moved by 0.6 to 4 uV and the step by
0.001 percentage points. The ltz and triplim runs keep their length because they have not
settled. In the same full record the crest of the 2 uA leg still falls about 3 mV per
microsecond at 8 us and the saturated drive about 1 mV per microsecond, and triplim's trip
falls about 0.3 mV per microsecond at 10 us (the detector's hold).
