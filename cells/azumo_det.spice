* azumo_det: AC-coupled NMOS source-follower peak detector with a replica reference

.subckt azumo_det vdd vss in vref pk ref en

* ---- input coupling and gate bias ----
XCC in g cap_cmim w=50u l=50u
* Divider from vref, two units up and seven down. The two upper units are 2% longer, so
* the gap under vref is 181 mV and the folded stage's flat-topped wave trips at about the
* target. Units of about 100 um2, since the ratio's error goes straight into the trip.
XRD1 vref gu1 vss rppd w=1u l=99u
XRD2 gu1 g vss rppd w=1u l=99u
XRD3 g gd3 vss rppd w=1u l=97u
XRD4 gd3 gd4 vss rppd w=1u l=97u
XRD5 gd4 gd5 vss rppd w=1u l=97u
XRD6 gd5 gd6 vss rppd w=1u l=97u
XRD7 gd6 gd7 vss rppd w=1u l=97u
XRD8 gd7 gd8 vss rppd w=1u l=97u
XRD9 gd8 vss vss rppd w=1u l=97u

* ---- followers, equal W/L ----
* 64 um2 each for the offset. At 0.15 and 0.68 uA they run at 5 and 21 nA/um, deep in weak
* inversion (gm/ID near 30 at L = 2u, tables tt).
XM1 vdd g pk vss sg13_lv_nmos w=32u l=2u ng=4 ad=8.48p as=9.68p pd=34.12u ps=50.42u
XM2 vdd vref ref vss sg13_lv_nmos w=32u l=2u ng=4 ad=8.48p as=9.68p pd=34.12u ps=50.42u

* ---- hold capacitors ----
* 10 pF on pk keeps the ripple near 1 mV pp. The same 10 pF on ref keeps the comparator's
* kickback symmetric.
XCH pk vss cap_cmim w=82u l=82u
XCR ref vss cap_cmim w=82u l=82u

* ---- sinks ----
* Mirror ratios 2 : 9 : 40 of the reference: 150 nA detector sink, 675 nA replica sink (N = 4.5).
* L = 5u for the area of the two sinks that set N.
XM3 pk nb vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.33p as=1.7p pd=10.53u ps=20.68u
XM4 ref nb vss vss sg13_lv_nmos w=45u l=5u ng=5 ad=4.77p as=5.85p pd=29.1u ps=40.7u
XM5 nb nb vss vss sg13_lv_nmos w=200u l=5u ng=20 ad=53p as=56.4p pd=210.6u ps=226.8u
* reference (vdd - VGS)/R = 3 uA, 1258 squares
XRB ne nb vss rppd w=0.5u l=629u
* wire load of the mirror gate line
XCWB nb vss cparasitic c=5f

* ---- enable ----
X1 enb en vdd vss sg13g2_inv_1
XM6 ne enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* discharge: 10 pF in under 0.5 us
XM7 pk enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* The gate is clamped to vss while en is low. Without the clamp the follower, still driven
* through the coupling cap, recharges pk against XM7 (pk sat at 190 mV 1 us after en fell).
XM8 g enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends azumo_det
