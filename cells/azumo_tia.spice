* azumo_tia: transimpedance stage of Azumo (sense port S to the intermediate stage)
* Ports: vdd vss in out vbp. NMOS common source with an NMOS cascode, PMOS current-source load
* mirrored from vbp (L=1u as the bias unit), Rf = 40 kohm rppd from out to in, which also sets
* the DC operating point (in = out = VGS of M1). Current 350 uA + 10 uA cascode bias leg.
* The cascode keeps the open-loop gain A at 30 or more with an input device short enough for
* the 1.2 pF input budget (and with a VGS high enough to leave room for two devices under
* out = VGS), and it removes the Miller capacitance from in to out.
* Tz = Rf*A/(1 + A + j*w*Rf*Cin).
* Simulated (signoff/azumo.toml): bench/tzchain.spice with azumo_mid as load, A = 31.9 at tt,
* 30.8 slow_cold, 29.9 fast_hot (just under the 30 of the budget at fast_hot, since the mid's
* input resistor went from 64 to 60 squares), Tz 91.8 / 92.5 / 91.0 dBohm with Cf at 10 fF;
* bench/stab.spice with Cf at 24 fF, pm_tia_deg 67.3 / 69.2 / 65.5.
* The amplifier and Rf are sub-cells so that bench/stab.spice can open the loop at the gate
* with a Tian probe; azumo_tia joins them.
.subckt azumo_tia vdd vss in out vbp
XA vdd vss in out vbp azumo_tia_amp
XF in out vss azumo_tia_rf
.ends azumo_tia

* Rf: 153.5 squares of rppd at w=1u, 40 kohm typ (+-10% at the resistor corners).
* Cf: cmim across Rf, its zero near 1/(2*pi*Rf*Cf) lifts the loop's phase at the crossing
* (about 80 MHz) for the phase margin; it costs Tz about -w*Rf*Cf rad at 17.22 MHz.
.subckt azumo_tia_rf a b vss
XRF a b vss rppd w=1u l=153.5u
* Cf about 24 fF (4u x 4u): zero near 165 MHz, -6 deg of Tz at 17.22 MHz. It was 10 fF until the
* extracted chain read 201.2 deg at ff, 1.32 V, -40 C (bench tz, row 200). The extra lag puts
* it at 198.4 deg there, and the least phase over the ends is 177.7 deg (row 160).
XCF a b cap_cmim w=4u l=4u
.ends azumo_tia_rf

.subckt azumo_tia_amp vdd vss g out vbp
* M1 input: 350 uA at gm/ID 15, L=0.13u: 5.8 uA/um (tables tt) -> W=60u, gm about 5.6 mS,
* VGS about 0.46 V (tt) / 0.58 V (slow_cold) / 0.35 V (fast_hot), Cgs about 60 fF
XM1 x g vss vss sg13_lv_nmos w=60u l=0.13u ng=5 ad=12.24p as=12.24p pd=74.04u ps=74.04u
* M2 cascode: L=0.3u for a higher ro, gm/ID 15 (4.8 uA/um, tables tt) -> W=72u, VGS about 0.36 V
XM2 out vc x vss sg13_lv_nmos w=72u l=0.3u ng=8 ad=13.77p as=13.77p pd=84.06u ps=84.06u
* load: 35 repeated 4u/1u units of the vbp unit, 350 uA (2.5 uA/um, gm/ID about 9, tables tt)
XMP out pg vdd vdd sg13_lv_pmos w=140u l=1u ng=35 ad=24.48p as=24.48p pd=156.2u ps=156.2u
* vbp filter: 50 kohm rppd (192 squares) and a 4 pF cmim to vdd, corner about 0.6 MHz. The
* load's Cgd couples the output into its gate; the cap holds that gate (1.8% of the swing with
* 1 pF cut A from 36 to 29 at 17.22 MHz) and keeps the swing off the shared vbp line.
XRB vbp pg vss rppd w=0.5u l=96u
XCB pg vdd cap_cmim w=52u l=52u
* cascode gate: 10 uA from a vbp unit into MT (diode, density of M2) over MB (diode, 0.5 uA/um
* at L=1u, weak inversion, gm/ID 22, tables tt): V(x) = V(m) = VGS(MB), 0.24 V at tt, which
* follows VGS of M1 over the corners (0.30 V slow_cold, 0.17 V fast_hot) and keeps both M1
* and M2 out of triode under out = VGS(M1)
XMPB vc pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT vc vc m vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB m m vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
.ends azumo_tia_amp
