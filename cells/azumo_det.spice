* azumo_det: AC-coupled NMOS source-follower peak detector with a replica reference
*
* Ports: vdd vss in vref pk ref en
*   in    the drive node D (17.22 MHz sine), coupled through a cmim
*   vref  0.8 V reference; the detector gate is biased at 7/9*vref by an rppd divider
*   pk    held peak (hold cmim, small sink); discharged to vss while en is low
*   ref   replica follower from vref at N = 4.5 times the detector's sink current
*   en    active high, full-swing logic level
* Trip: pk = ref when the amplitude a at `in` satisfies
*   k*a = (vref - Vg) + nUt*ln(sqrt(2*pi*k*a/(nUt))/N),   k = 0.936 (input attenuation)
* Both followers sit in weak inversion at equal W/L: a follower that conducts only at the
* crest sits nUt*ln(I0(a/nUt)) - a below its DC value, and a replica at N times the sink
* current takes nUt*ln(N) off the reference. N = sqrt(2*pi*a/(nUt)) (about 6) cancels the
* deficit at one temperature but leaves nUt*ln(..) moving 12 mV from -40 to 85 C (a first
* cut at N = 8 with Vg = 0.75*vref tripped at 208.7 / 202.6 / 196.2 mV slow_cold / tt /
* fast_hot). The term is flat in temperature where its derivative in nUt vanishes,
* N = sqrt(2*pi*k*a/(nUt))/sqrt(e) = 3.3 to 4.2; at N = 4.5 it stays within +7.5 to +10.6 mV, taken
* off the divider's gap instead: Vg = 7/9*vref (gap 178 mV) gives 200 mV.
* Current: 4.4 uA from vdd at tt (3 uA reference, 0.15 uA sink, 0.68 uA replica sink;
* 3.1 / 6.0 uA at slow_cold / fast_hot) and 2.6 uA from vref (divider); far inside 40 uA.
* Simulated (tt / slow_cold / fast_hot):
*   bench/trip.spice, trip amplitude 200.5 / 201.1 / 200.7 mV (+0.2 / +0.5 / +0.3%); over ten
*   mismatch samples at tt (signoff run, row trip_mismatch) 197.4 to 204.4 mV; mismatch at
*   slow_cold and fast_hot is not in the sign-off run
*   bench/det.spice, pk ripple 0.95 / 0.64 / 1.46 mV pp; settling after an 8% step
*   down, to 0.2 mV, 5.9 / 7.8 / 4.4 us; pk and ref at 200 mV 0.583 / 0.507 / 0.651 V; pk
*   0.05 / 0.01 / 1.2 mV 1 us after en falls

.subckt azumo_det vdd vss in vref pk ref en

* ---- input coupling and gate bias ----
XCC in g cap_cmim w=50u l=50u
* Divider of fourteen equal 25.3 kohm units (three up, eleven down): g = 11/14*vref, a gap of
* 171 mV. 60 kohm Thevenin, so with the coupling cap the high-pass corner sits near 0.8 MHz.
* The units are 97 um2 each because the divider's ratio error goes straight into the trip.
XRD1 vref gu1 vss rppd w=1u l=97u
XRD2 gu1 gu2 vss rppd w=1u l=97u
XRD3 gu2 g vss rppd w=1u l=97u
XRD4 g gd4 vss rppd w=1u l=97u
XRD5 gd4 gd5 vss rppd w=1u l=97u
XRD6 gd5 gd6 vss rppd w=1u l=97u
XRD7 gd6 gd7 vss rppd w=1u l=97u
XRD8 gd7 gd8 vss rppd w=1u l=97u
XRD9 gd8 gd9 vss rppd w=1u l=97u
XRD10 gd9 gd10 vss rppd w=1u l=97u
XRD11 gd10 gd11 vss rppd w=1u l=97u
XRD12 gd11 gd12 vss rppd w=1u l=97u
XRD13 gd12 gd13 vss rppd w=1u l=97u
XRD14 gd13 vss vss rppd w=1u l=97u

* ---- followers, equal W/L ----
XM1 vdd g pk vss sg13_lv_nmos w=32u l=2u ng=4 ad=8.48p as=9.68p pd=34.12u ps=50.42u
XM2 vdd vref ref vss sg13_lv_nmos w=32u l=2u ng=4 ad=8.48p as=9.68p pd=34.12u ps=50.42u

* ---- hold capacitors ----
* 10 pF on pk keeps the ripple near 1 mV pp. The same 10 pF on ref keeps the comparator's
* kickback symmetric.
XCH pk vss cap_cmim w=82u l=82u
XCR ref vss cap_cmim w=82u l=82u

* ---- sinks ----
XM3 pk nb vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.33p as=1.7p pd=10.53u ps=20.68u
XM4 ref nb vss vss sg13_lv_nmos w=45u l=5u ng=5 ad=4.77p as=5.85p pd=29.1u ps=40.7u
XM5 nb nb vss vss sg13_lv_nmos w=200u l=5u ng=20 ad=53p as=56.4p pd=210.6u ps=226.8u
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
