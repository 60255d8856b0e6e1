* azumo_det: AC-coupled NMOS source-follower peak detector with a replica reference
*
* Ports: vdd vss in vref pk ref en
*   in    the drive node D, coupled through a cmim
*   vref  0.8 V reference; the detector gate is biased at 7/9*vref by an rppd divider
*   pk    held peak (hold cmim, small sink); discharged to vss while en is low
*   ref   replica follower from vref at N = 4.5 times the detector's sink current
*   en    active high, full-swing logic level
* The trip is 189 mV of sine amplitude at `in`, set so that the chain's own limited wave trips
* it at a 200 mV fundamental. The follower conducts longer on the wave's compressed top than on
* a sine, so it reads the limited wave higher than its upward crest (162-167 mV at a 200 mV
* fundamental): a 167 mV sine trip tripped the limited wave at 172.5 mV, a 200 mV one near
* 215 mV (bench triplim, tt). pk = ref when the amplitude a satisfies
*   k*a = (vref - Vg) + nUt*ln(sqrt(2*pi*k*a/(nUt))/N)
* with k = 0.957, the share of the swing that reaches the gate (3.75 pF against the gate and
* the divider; AC at tt). Both followers sit in weak inversion at equal W/L: a follower that
* conducts only at the crest sits nUt*ln(I0(a/nUt)) - a below its DC value, and the replica at N
* times the sink current takes nUt*ln(N) off the reference. The log term is flat in
* temperature where its derivative in nUt vanishes, N = sqrt(2*pi*k*a/(nUt))/sqrt(e) = 3.1 to
* 3.8 at 180 mV (nUt 42 to 27 mV). At N = 4.5 the formula puts the term at +9 mV cold and +4 mV
* hot, but the trip runs put k*a - gap at only +1 to +3 mV, so the gap was set from them: a
* gap of 2/10*vref (160 mV) tripped at 167.9 mV at tt with 3.0 pF of coupling, 3/14*vref
* (171 mV) with 3.75 pF at 180.0 mV, 3/15*vref (160 mV) at 166.5 mV, and 2/9*vref (178 mV)
* at 188.2 mV.
* Mismatch: followers 64 um2 each (0.49 mV sigma a device), sinks at L = 5u (detector sink
* 50 um2, 0.55 mV; replica sink 225 um2) and divider units of 97 um2 (0.16 mV on g).
* Current: 4.4 uA from vdd at tt (3 uA reference, 0.15 uA sink, 0.68 uA replica sink;
* 3.2 / 6.0 uA at slow_cold / fast_hot) and 2.1-2.5 uA from vref (divider), far inside 40 uA.
* Simulated (tt / slow_cold / fast_hot), comparator input gates on pk and ref:
*   bench/trip.spice, trip amplitude 188.2 / 188.2 / 190.5 mV (mismatch samples: the sign-off
*   run's row trip_mismatch)
*   bench/det.spice (205.4 mV stepped down 8% to 189 mV): ripple, settling and levels in the
*   sign-off run (row det_settle)
* The trip at fast_hot rose by 1.1 mV when the comparator's input pair (the load on pk and ref
* in bench/trip.spice) grew to 96 um2. The pair's gate leakage, about 11 nA a side at 0.67 V
* at fast_hot (op), adds 7% to the 150 nA sink on pk but only 1.6% to the replica's.
* Clocked by the real comparator, the decision sees pk 0.5 / 0.7 / 1.4 mV above ref at these
* trips (its sampled kickback), so the trip as the comparator reads it is 0.7 to 2 mV lower.

.subckt azumo_det vdd vss in vref pk ref en

* ---- input coupling and gate bias ----
XCC in g cap_cmim w=50u l=50u
* Divider of nine equal 25.3 kohm units (two up, seven down): g = 7/9*vref, a gap of
* 178 mV. 39 kohm Thevenin, so with the coupling cap the high-pass corner sits near 1 MHz.
* The units are 97 um2 each because the divider's ratio error goes straight into the trip.
XRD1 vref gu1 vss rppd w=1u l=97u
XRD2 gu1 g vss rppd w=1u l=97u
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
