* azumo_mid: intermediate gain stage of Azumo (TIA output to the output stage)
* Ports: vdd vss in out vbp. Cascoded NMOS common source, PMOS current-source load from vbp,
* series input Rin (through Cc) and an R-C-R T network (R1, C1 + R3 to vss, R2) in shunt-shunt
* feedback from out to the gate; the gate is self-biased through R1 + R2 (out = gate = VGS).
* Gain about -(R1 + R2 + R1*R2/(R3 + 1/jwC1))/(Rin + 1/jwCc) within the loop gain. The phase
* lead of the chain comes from the T network's zero and from the Rin-Cc high-pass; R3 stops
* the T network's lead from growing above 17.22 MHz, for the loop's phase margin.
* Current 250 uA + 10 uA cascode bias leg. The amplifier and the network are sub-cells so that
* bench/stab.spice can open the T loop at the gate with a Tian probe; azumo_mid joins them.
* Simulated (signoff/azumo.toml): bench/tzchain.spice (gain 17.95 dB at tt, 19.25 slow_cold,
* 16.56 fast_hot; TIA+mid lead +24.8 / +17.6 / +27.7 deg) and bench/stab.spice (pm_mid_deg
* 56.4 / 58.3 / 56.2).
.subckt azumo_mid vdd vss in out vbp
XA vdd vss g out vbp azumo_mid_amp
XN in out g vss azumo_mid_net
.ends azumo_mid

.subckt azumo_mid_net in out g vss
* Cc: 2.6 pF cmim (42u x 42u at about 1.5 fF/um2), a DC block (the TIA's output level does
* not shift the self-biased gate) and, with Rin, a high-pass at 3.6 MHz that gives about
* 12 deg of the lead at 17.22 MHz; its drift with the RC corner runs against the T network's
XCC in ci cap_cmim w=42u l=42u
* Rin 15.6 kohm (60 squares): the TIA's load; 60 rather than 64 squares gives the chain
* 0.5 dB more, for tz_full at fast_hot (120.9 dBohm at 64), and costs the TIA a little of its
* open-loop gain (29.9 at fast_hot, from 30.5)
XRIN ci g vss rppd w=1u l=60u
* T network: R1 = R2 = 34.5 kohm (132.5 squares each), C1 0.66 pF cmim (21u x 21u) with R3
* 3.9 kohm (15 squares) in its arm; the network's impedances are kept low so that the gate
* node's pole stays well above the loop's crossing (about 43 MHz)
XR1 out t vss rppd w=1u l=132.5u
XR2 t g vss rppd w=1u l=132.5u
XC1 t t3 cap_cmim w=21u l=21u
XR3 t3 vss vss rppd w=1u l=15u
.ends azumo_mid_net

.subckt azumo_mid_amp vdd vss g out vbp
* M1: 250 uA at gm/ID 14, L=0.13u, 7.7 uA/um (tables tt) -> W=33u, gm about 3.7 mS;
* VGS 0.48 V (tt) leaves room under out = VGS for M1 and the cascode, as in the TIA
XM1 x g vss vss sg13_lv_nmos w=33u l=0.13u ng=3 ad=7.48p as=7.48p pd=45.36u ps=45.36u
* M2 cascode: L=0.3u, gm/ID 15 (4.8 uA/um, tables tt) -> W=52u
XM2 out vc x vss sg13_lv_nmos w=52u l=0.3u ng=4 ad=11.05p as=11.05p pd=66.7u ps=66.7u
* load: 25 repeated 4u/1u units of the vbp unit, 250 uA
XMP out pg vdd vdd sg13_lv_pmos w=100u l=1u ng=25 ad=17.68p as=17.68p pd=112.8u ps=112.8u
* vbp filter: 50 kohm rppd and a 4 pF cmim to vdd, as in the TIA
XRB vbp pg vss rppd w=0.5u l=96u
XCB pg vdd cap_cmim w=52u l=52u
* cascode gate: bias leg as in the TIA (10 uA, MT at the density of M2, MB a weak-inversion diode)
XMPB vc pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT vc vc m vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB m m vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
.ends azumo_mid_amp
