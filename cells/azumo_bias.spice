* azumo_bias: constant-gm reference (vbp) and flat-I*R current (vbn) for Azumo
* Ports: vdd vss en vbn vbp. en high runs the bias; en low turns it off (vbp to vdd, vbn to vss).
* vbp: gate of the diode PMOS unit w=4u l=1u at 10 uA (XMP2), from a beta multiplier whose NMOS
*   pair runs in weak inversion: I = n*Ut*ln(8)/Rs (PTAT), gm of a mirrored stage tracks 1/R.
* vbn: gate of the diode NMOS unit w=2u l=1u at 10 uA (XMNO), fed with a PTAT share (XMP6, copy
*   of the core) plus a CTAT share (XMP5: VGS of weak-inversion MN3 forced across rppd R2 by the
*   MN3/MN4 loop). The share ratio cancels the drift of I*R (R any rppd) over the corners.
* Current: core 2 x 10 uA, CTAT leg 5 + 5 uA, vbn unit 10 uA, start-up 0.2 uA: about 40 uA.
* Simulated (signoff/azumo.toml): bench/biasflat.spice (10 us supply ramp), I(vbn unit) * R for
*   a 38-square rppd: 98.8 mV at tt, 100.1 mV slow_cold (+1.3%), 99.2 mV fast_hot (+0.4%);
*   at tt and 1.08 / 1.32 V: -3.1% / +2.7%. vbp unit 10.4 / 6.6 / 14.9 uA (constant gm).
*   Bias cell supply current 42 / 33 / 53 uA. en low (a scratch run, not kept): vbp at vdd,
*   vbn below 1 uV, supply current below 3 uA at every corner.
.subckt azumo_bias vdd vss en vref vbn vbp
* en inverter (kit cell at the logic crossing)
Xinv enb en vdd vss sg13g2_inv_1

* ---- constant-gm core (beta multiplier, K = 8) ----
* PMOS mirror, unit w=4u l=1u at 10 uA: 2.5 uA/um, gm/ID about 10 at L=1u (tables tt)
XMP1 vgn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MN1 diode: 10 uA in 20u at L=1u, 0.5 uA/um, gm/ID 22 (tables tt: weak inversion, so that
* dVGS = n*Ut*ln(8) and I*Rs is PTAT, not 1/(mu*R)); MN2 = 8 x MN1
XMN1 vgn vgn vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMN2 vbp vgn ns vss sg13_lv_nmos w=160u l=1u ng=16 ad=28.9p as=28.9p pd=175.8u ps=175.8u
* Rs = 30 squares, 7.8 kohm typ: 10.4 uA at tt
XRS ns vss vss rppd w=1u l=30u

* ---- start-up: st is high while the core is off and pulls vbp down; once the core runs,
* XMS3 (a 1:2 copy of MN1, 5 uA capacity) holds st low against the 0.5u/20u pull-up ----
XMS2 st enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3 st vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMS4 st enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1 vbp st vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- CTAT leg: MN3 carries a 5 uA PTAT copy (MP3); MN4 drives R2 until V(x) = VGS(MN3) ----
XMP3 y vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MN3: 5 uA in 20u, 0.25 uA/um, gm/ID about 25 (tables tt): weak inversion, VGS about 0.21 V,
* its drift (-30% / +33% at fast_hot / slow_cold) balances the PTAT share
XMN3 y x vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
* MN4: follower into R2, 10u/0.5u, about 0.5 uA/um
XMN4 vbc y x vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* R2 = 160 squares at w=0.5u, 41.6 kohm typ: 5 uA of CTAT current
XR2 x vss vss rppd w=0.5u l=80u
* 37 fF at y: dominant pole of the MN3/MN4 loop
XCY y vss cap_cmim w=5u l=5u
* MP4: diode for the CTAT current, 4u/1u (1.3 uA/um)
XMP4 vbc vbc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- vbn unit: PTAT copy (MP6, 1.65u of the 4u unit: 4.3 uA) + CTAT copy (MP5 1:1: 5 uA) ----
XMP6 vbn vbp vdd vdd sg13_lv_pmos w=1.65u l=1u ng=1 ad=0.561p as=0.561p pd=3.98u ps=3.98u
XMP5 vbn vbc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNO vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- en low: every gate to its off rail ----
XMF1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF2 vbc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF3 vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF4 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF5 y enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends azumo_bias
