* azumo_out: output stage of the Azumo sustaining amplifier
.subckt azumo_out vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en
* The replica leg and its OTA are a sub-cell so that bench/stab.spice can open their loop.
Xcore vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en g sr pq vcg vcp pf vref azumo_out_core
Xrep vdd vss th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pq vcg vcp pf vref g sr f f azumo_out_rep
.ends azumo_out

.subckt azumo_out_core vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en g sr pq vcg vcp pf vref

* main leg
* Signal path: the input device's current change goes up the NMOS cascode into the fold node y,
* and RL takes what the fold source I_F leaves, so RL's current stays within 0 and I_F.
* That bound is the limit's ceiling on both sides, +-I_F/2 * RL about the rest level.
* 8 pF coupling against about 0.6 pF of gate: 0.93 of the input reaches gm
XCC gm in cap_cmim w=73u l=73u
* gm/ID about 16 at L=0.5u (tables tt): about 6 mS at the 374 uA of bench step (tt), 15.5 dB at code 15
XM1 x gm s vss sg13_lv_nmos w=144u l=0.5u ng=16 ad=24.48p as=27.54p pd=149.4u ps=168.1u
* NMOS cascode x to y, L=0.13u at about 2.6 uA/um, for a low impedance at x
XM2 y vcg x vss sg13_lv_nmos w=60u l=0.13u ng=20 ad=10.2p as=11.22p pd=66.8u ps=73.48u
* PMOS source at x, 22 units of 4u/1u: it carries the input device's current beyond the
* fold's share, so the gain (gm/ID * I_M1 * RL) is not tied to the ceiling (I_F/2 * RL)
XMP x pq vdd vdd sg13_lv_pmos w=88u l=1u ng=22 ad=14.96p as=16.32p pd=95.48u ps=104.2u

* The source's unit carries 1.1 PTAT units (vbp) less 0.75 flat units (vbn). The input
* device's current then rises about as fast as T, so its gm holds while gm/ID falls with
* temperature; a plain vbp copy left 1.8 dB of gain between -40 and 85 C.
XMPT npt vbp vdd vdd sg13_lv_pmos w=4.4u l=1u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XNPT npt npt vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNPS pqd npt vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPS pqd pf vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPD pqd pqd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 50 kohm and 4 pF filter the source's gate
XRPQ pqd pq vss rppd w=0.5u l=192u
XCPQ pq vdd cap_cmim w=52u l=52u

* fold source: 36 units of 10u/1u (5u fingers) carrying I_F, twice RL's rest current
XMF y pf vdd vdd sg13_lv_pmos w=360u l=1u ng=72 ad=61.2p as=62.9p pd=384.5u ps=395.2u
* PMOS cascode y to out: wide enough that at I_F (the upward ceiling) its VSG rises little
* and the fold source stays saturated
XM3 out vcp y vdd sg13_lv_pmos w=160u l=0.3u ng=20 ad=27.2p as=29.92p pd=166.8u ps=183.5u
* RL about 1.45 kohm to vss; the replica and the vref string use the same unit
XRL out vss vss rppd w=2u l=11.5u

* degeneration: code k leaves through th(k-1)'s switch; code 0 through the whole chain.
* Lengths 1.15 times the first cut's equal-ratio set. The end segment, which only code 0
* uses, is 1.25 times, so that Tz(0) clears 116 dBohm at slow_cold. Its step was the
* smallest at every corner, while a longer whole set would take the others past 0.8 dB at tt.
XSA14 s th14 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA13 s a13 vss rppd w=20u l=0.872u
XSA13 a13 th13 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA12 a13 a12 vss rppd w=20u l=0.984u
XSA12 a12 th12 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA11 a12 a11 vss rppd w=20u l=1.106u
XSA11 a11 th11 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA10 a11 a10 vss rppd w=20u l=1.239u
XSA10 a10 th10 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA9 a10 a9 vss rppd w=20u l=1.385u
XSA9 a9 th9 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA8 a9 a8 vss rppd w=20u l=1.543u
XSA8 a8 th8 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA7 a8 a7 vss rppd w=20u l=1.716u
XSA7 a7 th7 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA6 a7 a6 vss rppd w=20u l=1.906u
XSA6 a6 th6 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA5 a6 a5 vss rppd w=20u l=2.111u
XSA5 a5 th5 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA4 a5 a4 vss rppd w=20u l=2.337u
XSA4 a4 th4 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA3 a4 a3 vss rppd w=20u l=2.582u
XSA3 a3 th3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA2 a3 a2 vss rppd w=20u l=2.847u
XSA2 a2 th2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA1 a2 a1 vss rppd w=20u l=3.139u
XSA1 a1 th1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA0 a1 a0 vss rppd w=20u l=3.451u
XSA0 a0 th0 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRAE a0 vss vss rppd w=20u l=4.765u

* flat-current mirrors from vbn (units w=2u l=1u), cascoded from vbc
XMF0 nf vbn vss vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMFC pp vbc nf vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMPVB vbc pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMVB vbc vbc vb0 vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMVB0 vb0 vb0 vss vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u

* PMOS diode for the catch replica and the cascode gates, about 11 uA
XMP0 pp pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* fold unit: two vbn units into a PMOS diode of 20u/1u (two fold units)
XMFN nfn vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMFNC pf vbc nfn vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMFD pf pf vdd vdd sg13_lv_pmos w=35u l=1u ng=7 ad=6.8p as=6.8p pd=42.72u ps=42.72u

* vref: one fold unit through 18 RL units, so vref = I_F/2 * RL. Its cascode (gate vcp)
* puts the unit's drain where the fold source's drain sits.
XMVR vra pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMVRC vref vcp vra vdd sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRR0 vref vr1 vss rppd w=2u l=11.5u
XRR1 vr1 vr2 vss rppd w=2u l=11.5u
XRR2 vr2 vr3 vss rppd w=2u l=11.5u
XRR3 vr3 vr4 vss rppd w=2u l=11.5u
XRR4 vr4 vr5 vss rppd w=2u l=11.5u
XRR5 vr5 vr6 vss rppd w=2u l=11.5u
XRR6 vr6 vr7 vss rppd w=2u l=11.5u
XRR7 vr7 vr8 vss rppd w=2u l=11.5u
XRR8 vr8 vr9 vss rppd w=2u l=11.5u
XRR9 vr9 vr10 vss rppd w=2u l=11.5u
XRR10 vr10 vr11 vss rppd w=2u l=11.5u
XRR11 vr11 vr12 vss rppd w=2u l=11.5u
XRR12 vr12 vr13 vss rppd w=2u l=11.5u
XRR13 vr13 vr14 vss rppd w=2u l=11.5u
XRR14 vr14 vr15 vss rppd w=2u l=11.5u
XRR15 vr15 vr16 vss rppd w=2u l=11.5u
XRR16 vr16 vr17 vss rppd w=2u l=11.5u
XRR17 vr17 vss vss rppd w=2u l=11.5u
* vref filter
XCVR vref vss cap_cmim w=26u l=26u

* NMOS cascode gate: a diode at XM2's density on 323 squares at the flat current, so x sits
* about 0.42 V above vss at every supply (the input device's room at code 0)
XMPVG vcg pp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMVG vcg vcg cgr vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRVG cgr vss vss rppd w=1u l=323u
XCVG vcg vss cap_cmim w=26u l=26u

* PMOS cascode gate: a diode at XM3's density under 218 squares at the flat current, so y
* sits about 0.38 V under vdd at every supply and the fold source's VSD does not follow vdd
XRYA vdd ya vss rppd w=1u l=218u
XM3B vcp vcp ya vdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMCS vcp vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCVP vcp vdd cap_cmim w=26u l=26u

* gate bias path
* The pseudo-resistor's gate q sits at the replica source sr for DC and follows the midpoint of
* gm and g through two equal caps, so its VSG is the same for either sign of the swing and a
* large swing does not pump gm's mean. Weak inversion near 1 uS a square at VSG 0.32 V:
* w=4u l=1u is about 0.25 Mohm, 2 us against the coupling cap.
XMR gm q g g sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCQ1 q gm cap_cmim w=12.9u l=12.9u
XCQ2 q g cap_cmim w=12.9u l=12.9u
XRQ sr q vss rppd w=0.5u l=480u

* precharge while en is low
XINV enb en vdd vss sg13g2_inv_1
XMPC gm enb g vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* downward catch
* XMK feeds x from vdd once out falls below its mean, so RL's current falls more slowly than
* the input device's rises. Its gate cg follows out through XCK (about 0.9 of out) and rests
* at h, where the 1:10 replica XMKR carries I_k = 5 uA with its gate I_k*XRK2 below h. Weak
* inversion makes the catch current grow about e-fold per 40 mV of out, the soft knee of the
* limit; the fold's bound is the ceiling beyond it. 200u/0.13u (10u fingers) keeps the gate's
* load on out small.
XMK x cg vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 ad=34p as=37.4p pd=206.8u ps=227.5u
XCK cg out cap_cmim w=48u l=48u
* 100 kohm with XCK: 0.3 MHz corner
XRKB h cg vss rppd w=0.5u l=192u
XMKR h kg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XRK2 h kg vss rppd w=1u l=138u
XMKS kg vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* upward catch, the NMOS mirror of the downward one: XMU sinks from x once out rises, XMUR
* (1:10) carries I_k with its gate I_k*XRU2 above hn, where XMU's gate rests
XMU x cu vss vss sg13_lv_nmos w=60u l=0.13u ng=10 ad=10.2p as=12.24p pd=63.4u ps=76.08u
XCU cu out cap_cmim w=48u l=48u
XRUB hn cu vss rppd w=0.5u l=192u
XMUS kn pp vdd vdd sg13_lv_pmos w=4.35u l=0.5u ng=1 ad=1.48p as=1.48p pd=9.38u ps=9.38u
XRU2 kn hn vss rppd w=1u l=161u
XMUR hn kn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* mean servo
* At full drive the intermediate stage's wave is lopsided and the limited wave's duty moved to
* 0.56, which lowered the fundamental as the drive rose (a fold-over). A slow OTA compares out
* (through a 1.6 MHz low-pass) with vref and trims gm through the pseudo-resistor, which holds
* the duty near 0.5. Its 0.25 uA tail gives at most about 60 mV at gm; the PMOS pair suits
* out's low level and the L=4u mirror keeps its offset small, since any net current into gm
* moves the main leg off 8x the replica.
XRLP out olp vss rppd w=0.5u l=192u
XCLP olp vss cap_cmim w=25.8u l=25.8u
XSVT sva vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSVD sva sva vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSVTP svt sva vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSV1 sv1 olp svt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSV2 gm vref svt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVN1 sv1 sv1 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSVN2 gm sv1 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads, not extracted
XCWo out vss cparasitic c=10f
XCWx x vss cparasitic c=10f
XCWy y vss cparasitic c=10f
XCWs s vss cparasitic c=10f
XCWgm gm vss cparasitic c=5f
XCWg g vss cparasitic c=5f
XCWcg cg vss cparasitic c=5f
XCWcu cu vss cparasitic c=5f
.ends azumo_out_core

.subckt azumo_out_rep vdd vss th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pq vcg vcp pf vref g sr f fi
* replica leg, 1:8: 1/8 the widths, 8x each resistor, same th lines
XM1R xr g sr vss sg13_lv_nmos w=18u l=0.5u ng=2 ad=3.06p as=6.12p pd=18.68u ps=37.36u
XM2R yr vcg xr vss sg13_lv_nmos w=7.5u l=0.13u ng=2 ad=1.275p as=2.55p pd=8.18u ps=16.36u
XMPR xr pq vdd vdd sg13_lv_pmos w=11u l=1u ng=3 ad=2.493p as=2.493p pd=16.03u ps=16.03u
XMFR yr pf vdd vdd sg13_lv_pmos w=45u l=1u ng=9 ad=8.5p as=8.5p pd=53.4u ps=53.4u
XM3R f vcp yr vdd sg13_lv_pmos w=20u l=0.3u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XRLR0 f fr1 vss rppd w=2u l=11.5u
XRLR1 fr1 fr2 vss rppd w=2u l=11.5u
XRLR2 fr2 fr3 vss rppd w=2u l=11.5u
XRLR3 fr3 fr4 vss rppd w=2u l=11.5u
XRLR4 fr4 fr5 vss rppd w=2u l=11.5u
XRLR5 fr5 fr6 vss rppd w=2u l=11.5u
XRLR6 fr6 fr7 vss rppd w=2u l=11.5u
XRLR7 fr7 vss vss rppd w=2u l=11.5u
XSB14 sr th14 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB13 sr b13 vss rppd w=2.5u l=0.874u
XSB13 b13 th13 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB12 b13 b12 vss rppd w=2.5u l=0.987u
XSB12 b12 th12 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB11 b12 b11 vss rppd w=2.5u l=1.109u
XSB11 b11 th11 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB10 b11 b10 vss rppd w=2.5u l=1.241u
XSB10 b10 th10 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB9 b10 b9 vss rppd w=2.5u l=1.387u
XSB9 b9 th9 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB8 b9 b8 vss rppd w=2.5u l=1.547u
XSB8 b8 th8 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB7 b8 b7 vss rppd w=2.5u l=1.719u
XSB7 b7 th7 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB6 b7 b6 vss rppd w=2.5u l=1.909u
XSB6 b6 th6 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB5 b6 b5 vss rppd w=2.5u l=2.116u
XSB5 b5 th5 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB4 b5 b4 vss rppd w=2.5u l=2.341u
XSB4 b4 th4 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB3 b4 b3 vss rppd w=2.5u l=2.587u
XSB3 b3 th3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB2 b3 b2 vss rppd w=2.5u l=2.853u
XSB2 b2 th2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB1 b2 b1 vss rppd w=2.5u l=3.146u
XSB1 b1 th1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB0 b1 b0 vss rppd w=2.5u l=3.459u
XSB0 b0 th0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRBE b0 vss vss rppd w=2.5u l=4.775u

* OTA holding f at vref, PMOS pair (f sits near 0.23 V), its dominant pole at g; fi is its
* input (f in azumo_out)
XMT tail pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMA1 d1 fi tail vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMA2 g vref tail vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
* NMOS mirror at L=2u, in weak inversion near g's level, for a small systematic offset
XMN1 d1 d1 vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMN2 g d1 vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
* 2 pF at g
XCG g vss cap_cmim w=36.5u l=36.5u
.ends azumo_out_rep
