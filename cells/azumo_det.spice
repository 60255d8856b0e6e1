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
* 1.95 pF against the follower's gate and the divider: 0.936 of the swing reaches the gate
* (fitted from the trip runs).
XCC in g cap_cmim w=36u l=36u
* Divider of nine equal 35.5 kohm units (two up, seven down): g = 7/9*vref = 0.622 V,
* 55 kohm Thevenin; with 2.0 pF at g the high-pass corner is 1.4 MHz, 12x below 17.22 MHz.
* 2.5 uA from vref. Equal units keep the ratio to their mismatch (0.6 V * 0.1% = 0.6 mV).
XRD1 vref gu vss rppd w=0.5u l=68u
XRD2 gu g vss rppd w=0.5u l=68u
XRD3 g gd3 vss rppd w=0.5u l=68u
XRD4 gd3 gd4 vss rppd w=0.5u l=68u
XRD5 gd4 gd5 vss rppd w=0.5u l=68u
XRD6 gd5 gd6 vss rppd w=0.5u l=68u
XRD7 gd6 gd7 vss rppd w=0.5u l=68u
XRD8 gd7 gd8 vss rppd w=0.5u l=68u
XRD9 gd8 vss vss rppd w=0.5u l=68u

* ---- followers: equal W/L, WL = 36 um2 each (mismatch: 3.9 mV*um / 6 um = 0.65 mV) ----
* gm/ID 30 at L=2u (tables tt): 0.0375 uA/um at the replica's 0.68 uA -> W=18u; the
* detector runs at 8 nA/um between crests and about 6x that at the crest (weak inversion).
XM1 vdd g pk vss sg13_lv_nmos w=18u l=2u ng=2 ad=4.77p as=4.77p pd=28.06u ps=28.06u
XM2 vdd vref ref vss sg13_lv_nmos w=18u l=2u ng=2 ad=4.77p as=4.77p pd=28.06u ps=28.06u

* ---- hold capacitors ----
* 10 pF at pk: ripple Isink*T/C = 150 nA * 58 ns / 10 pF = 0.9 mV pp; settling
* tau = C*nUt/Isink = 2 us. The same 10 pF at ref keeps the comparator's kickback symmetric.
XCH pk vss cap_cmim w=82u l=82u
XCR ref vss cap_cmim w=82u l=82u

* ---- sinks: mirror of unit W=2u L=2u at 75 nA (gm/ID 30 at L=2u, tables tt: 0.0375 uA/um) ----
* reference 40 units (3 uA), detector sink 2 units (150 nA), replica sink 9 units (675 nA):
* N = 4.5. Sink WL = 8 um2: 1.4 mV sigma, 4% of current, 1.3 mV of pk through nUt*ln(N).
XM3 pk nb vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=1.06p as=1.06p pd=7.06u ps=7.06u
XM4 ref nb vss vss sg13_lv_nmos w=18u l=2u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u
XM5 nb nb vss vss sg13_lv_nmos w=80u l=2u ng=40 ad=15.5p as=15.5p pd=97.5u ps=97.5u
* Reference current (vdd - VGS)/R = (1.2 - 0.2) V / 327 kohm = 3 uA (rppd, 1258 squares).
XRB ne nb vss rppd w=0.5u l=629u
* estimated wire load of the mirror gate line
XCWB nb vss cparasitic c=5f

* ---- enable ----
* en low: reference switched off (sinks off), the follower's gate clamped and the hold node
* discharged.
X1 enb en vdd vss sg13g2_inv_1
* switch: 2u/0.13u PMOS, 1.3 kohm on, in series with 327 kohm
XM6 ne enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* discharge: 0.5u/0.5u NMOS, about 4 kohm on (10 pF in under 0.5 us), pA off beside 150 nA
XM7 pk enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* gate clamp: 2u/0.13u NMOS holds g near vss while en is low, so that the follower, still
* driven through the coupling capacitor, cannot recharge pk against XM7 (without it pk sat
* at 190 mV 1 us after en fell). Off-state leakage, about 1 nA hot, moves g by 0.1 mV
* through the divider's 55 kohm.
XM8 g enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends azumo_det
