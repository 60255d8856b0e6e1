* azumo_out: output stage of the Azumo sustaining amplifier (AC-coupled degenerated cascode
* with a soft symmetric limit)
* Ports: vdd vss in out th14..th0 vbn vbp en. th[i] = 1 when code > i (code 15 = all ones =
* highest gain); vbn flat-I*R bias, vbp constant-gm bias, en high = on.
* Gain = RL/(1/gm + Rs(code)), the 15 rppd segments tapped to vss by kit NMOS switches (the
* switch of the highest line that is on takes the current). The stage limits on both
* excursions of its current through two weak-inversion catches at the cascode's source x,
* each with a replica-set onset (a flat current times rppd), so out follows roughly
* Vs*tanh(u/Vs) at the settled point. The gate is biased from a 1:8 replica of the whole leg
* (azumo_out_rep, its OTA holding the replica's load node at vref) through a PMOS
* pseudo-resistor whose gate follows the midpoint of its terminals, and a slow servo holds the
* mean of out at vref. azumo_out_rep is a sub-cell so that bench/stab.spice can open its loop.
* Current 0.62 mA at tt (0.49 slow_cold, 0.79 fast_hot), bench vdsat.
* Simulated (clean-clone run of .ci/run, signoff/azumo.toml; chain extracted, stages alone from
* their schematics), tt / slow_cold / fast_hot:
*   chain at full code, bench ltz: settled amplitude 236.9 / 239.2 / 198.0 mV, mean of D at
*   the settled point -0.1 / +2.6 / -2.8 mV from rest, no fold-over (least ratio of adjacent
*   legs 1.19 / 1.13 / 1.28); at 2 uA in, 352 / 324 / 337 mV fundamental and a crest of
*   389 / 297 / 402 mV, both above their rows (doc/notes.md says why);
*   crossing, bench cross: the trip is first reached at x = 1.93 (tt) and 2.28
*   (slow_cold), none at fast_hot; the step from the code below 6.3 / 4.5 %;
*   chain, bench tz: Tz(15) 125.0 / 128.4 / 121.4 dBohm, Tz(0) 113.2 / 115.9 / 110.1 dBohm,
*   largest step 0.81 / 0.89 / 0.76 dB;
*   least Vds - Vdsat at code 0 (bench vdsat): 196 / 135 / 102 mV;
*   main current against 8x the replica's 10 us after a code 8 -> 7 step (bench step):
*   -2.82 / -2.14 / -2.86 %, gain step 0.78 / 0.81 / 0.76 dB;
*   replica loop margin, worse of codes 0 and 15 (bench stab): 75.2 / 74.5 / 75.9 deg.
.subckt azumo_out vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en
Xcore vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en g sr pq vcg vref azumo_out_core
Xrep vdd vss th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn pq vcg vref g sr f f azumo_out_rep
.ends azumo_out

.subckt azumo_out_core vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en g sr pq vcg vref

* main leg
* 8 pF coupling against about 0.6 pF of gate: 0.93 of the input reaches gm
XCC in gm cap_cmim w=73u l=73u
* gm/ID 15 at L=0.5u (tables tt), 3.3 uA/um: 144u for 480 uA, 1/gm about 140 ohm
XM1 x gm s vss sg13_lv_nmos w=144u l=0.5u ng=16 ad=24.48p as=27.54p pd=149.4u ps=168.1u
* gm/ID 17 at L=0.13u (tables tt), about 2.7 uA/um
XM2 out vcg x vss sg13_lv_nmos w=72u l=0.13u ng=24 ad=12.24p as=13.26p pd=80.16u ps=86.84u
* RL 1.2 kohm
XRL vdd out vss rppd w=2u l=9.231u
* 230 uA of the 480 uA enters x here, so RL carries 250 uA. The source copies the constant-gm
* unit (vbp, 22 units of 4u/1u), not the flat current: its share of the input device's current
* falls cold and rises hot, against the input device's gm/ID, and narrows the gain's spread over
* the corners by about 1.3 dB against a flat-current source (bench tz). vbp is filtered as in the TIA.
XMP x pq vdd vdd sg13_lv_pmos w=88u l=1u ng=22 ad=15.3p as=16.32p pd=98.7u ps=105.0u
XRPQ vbp pq vss rppd w=0.5u l=192u
XCPQ pq vdd cap_cmim w=52u l=52u
* degeneration: code k leaves through th(k-1)'s switch; code 0 through the whole chain
XSA14 s th14 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA13 s a13 vss rppd w=20u l=0.758u   $ 11.6 ohm
XSA13 a13 th13 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA12 a13 a12 vss rppd w=20u l=0.856u   $ 12.9 ohm
XSA12 a12 th12 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA11 a12 a11 vss rppd w=20u l=0.962u   $ 14.2 ohm
XSA11 a11 th11 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA10 a11 a10 vss rppd w=20u l=1.077u   $ 15.7 ohm
XSA10 a10 th10 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA9 a10 a9 vss rppd w=20u l=1.204u   $ 17.4 ohm
XSA9 a9 th9 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA8 a9 a8 vss rppd w=20u l=1.342u   $ 19.2 ohm
XSA8 a8 th8 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA7 a8 a7 vss rppd w=20u l=1.492u   $ 21.1 ohm
XSA7 a7 th7 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA6 a7 a6 vss rppd w=20u l=1.657u   $ 23.3 ohm
XSA6 a6 th6 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA5 a6 a5 vss rppd w=20u l=1.836u   $ 25.6 ohm
XSA5 a5 th5 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA4 a5 a4 vss rppd w=20u l=2.032u   $ 28.2 ohm
XSA4 a4 th4 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA3 a4 a3 vss rppd w=20u l=2.245u   $ 30.9 ohm
XSA3 a3 th3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA2 a3 a2 vss rppd w=20u l=2.476u   $ 33.9 ohm
XSA2 a2 th2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA1 a2 a1 vss rppd w=20u l=2.730u   $ 37.2 ohm
XSA1 a1 th1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRA0 a1 a0 vss rppd w=20u l=3.001u   $ 40.8 ohm
XSA0 a0 th0 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XRAE a0 vss vss rppd w=20u l=3.809u   $ 51.3 ohm

* flat-current mirrors from vbn (units w=2u l=1u at 10 uA), cascoded from vbc so that their
* drains sit near 0.2 V at every supply
XMF nf vbn vss vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMFC pp vbc nf vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMPVB vbc pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMVB vbc vbc vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS diode for the sources at x: gm/ID 14 at L=0.5u (tables tt), 11.5 uA
XMP0 pp pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* RL replica string: 25 uA through ten units of RL, vref = vdd - 0.30 V (the rest level of
* out, 0.30 V of cut-off room) and vcg = vdd - 0.09 V; both are rppd ratios against the flat current
XRS0 vdd rs1 vss rppd w=2u l=9.231u
XRS1 rs1 rs2 vss rppd w=2u l=9.231u
XRS2 rs2 vcg vss rppd w=2u l=9.231u
XRS3 vcg rs4 vss rppd w=2u l=9.231u
XRS4 rs4 rs5 vss rppd w=2u l=9.231u
XRS5 rs5 rs6 vss rppd w=2u l=9.231u
XRS6 rs6 rs7 vss rppd w=2u l=9.231u
XRS7 rs7 rs8 vss rppd w=2u l=9.231u
XRS8 rs8 rs9 vss rppd w=2u l=9.231u
XRS9 rs9 vref vss rppd w=2u l=9.231u
XMS ns vbn vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XMSC vref vbc ns vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XCVG vcg vdd cap_cmim w=26u l=26u
XCVR vref vdd cap_cmim w=26u l=26u

* gate bias path
* The pseudo-resistor's gate q sits at the replica source sr for DC and follows the midpoint of
* gm and g through two equal caps, so its VSG is the same for either sign of the swing and a
* large swing does not pump gm's mean. Weak inversion near 1 uS a square at VSG 0.32 V:
* w=4u l=1u is about 0.25 Mohm, 2 us against the coupling cap.
XMR gm q g g sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCQ1 gm q cap_cmim w=12.9u l=12.9u
XCQ2 g q cap_cmim w=12.9u l=12.9u
XRQ sr q vss rppd w=0.5u l=480u
* precharge while en is low
XINV enb en vdd vss sg13g2_inv_1
XMPC gm enb g vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* mean servo
* Under a large drive the input device's square law raises its mean current and pulls the mean
* of out down, and the catches below centre on that mean. A slow OTA compares out (through a
* 1.6 MHz low-pass) with vref and trims gm through the pseudo-resistor: its 0.25 uA tail gives
* at most 60 mV of trim, and a loop gain near 7 at code 15 (by hand) keeps its crossing (about
* 0.5 MHz) under the low-pass pole. Its mirrors sit at L = 4u: at L = 1u their drain voltages
* unbalanced them enough to hold out about 15 mV above vref, and the step bench read -3.36 %.
XRLP out olp vss rppd w=0.5u l=192u
XCLP olp vss cap_cmim w=25.8u l=25.8u
XSVT svt vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSV1 sv1 olp svt vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSV2 sv2 vref svt vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVP1 sv1 sv1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVP2 sv2 sv2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVP3 gm sv1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVP4 sn sv2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSVN1 sn sn vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSVN2 gm sn vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* downward catch
* XMK feeds x from vdd once out falls below its mean, so RL's current stops growing. Its gate
* cg follows out through XCK and rests at h, where the 1:10 replica XMKR carries I_k = 5 uA with
* its gate I_k*XRK2 below h: XMK carries 50 uA when out has fallen about I_k*XRK2/0.85 below its
* mean (0.85 is XCK's share against XMK's gate). Weak inversion makes the catch current grow
* about e-fold per 40 mV of out beyond that, the rate that tanh asks for near 0.8 Vs.
XMK x cg vdd vdd sg13_lv_pmos w=450u l=0.13u ng=45 ad=76.5p as=79.9p pd=463.2u ps=483.9u
XCK out cg cap_cmim w=51.6u l=51.6u
* 100 kohm with XCK: 0.4 MHz corner
XRKB h cg vss rppd w=0.5u l=192u
XMKR h kg vdd vdd sg13_lv_pmos w=45u l=0.13u ng=5 ad=7.65p as=9.18p pd=48.06u ps=57.24u
XRK2 h kg vss rppd w=1u l=100u
XMKS kg vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* upward catch, the NMOS mirror of the downward one
* XMU sinks from x once out rises above its mean, so the cascode keeps RL's current up. XMUR
* (1:10) carries I_k from XMUS with its gate kn I_k*XRU2 above hn, where XMU's gate rests.
XMU x cu vss vss sg13_lv_nmos w=120u l=0.13u ng=12 ad=20.4p as=22.1p pd=123.4u ps=133.6u
XCU out cu cap_cmim w=51.6u l=51.6u
XRUB hn cu vss rppd w=0.5u l=192u
XMUS kn pp vdd vdd sg13_lv_pmos w=4.35u l=0.5u ng=1 ad=1.48p as=1.48p pd=9.38u ps=9.38u
XRU2 kn hn vss rppd w=1u l=120u
XMUR hn kn vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=14.72u ps=29.44u

* estimated wire loads, not extracted
XCWo out vss cparasitic c=10f
XCWx x vss cparasitic c=10f
XCWs s vss cparasitic c=10f
XCWgm gm vss cparasitic c=5f
XCWg g vss cparasitic c=5f
XCWcg cg vss cparasitic c=5f
XCWcu cu vss cparasitic c=5f
.ends azumo_out_core

.subckt azumo_out_rep vdd vss th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn pq vcg vref g sr f fi
* replica leg, 1:8: 1/8 the widths, 8x each resistor, same th lines
XM1R xr g sr vss sg13_lv_nmos w=18u l=0.5u ng=2 ad=3.06p as=6.12p pd=18.68u ps=37.36u
XM2R f vcg xr vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
XMPR xr pq vdd vdd sg13_lv_pmos w=11u l=1u ng=3 ad=2.49p as=2.49p pd=15.43u ps=15.43u
XRLR0 vdd fr1 vss rppd w=2u l=9.231u
XRLR1 fr1 fr2 vss rppd w=2u l=9.231u
XRLR2 fr2 fr3 vss rppd w=2u l=9.231u
XRLR3 fr3 fr4 vss rppd w=2u l=9.231u
XRLR4 fr4 fr5 vss rppd w=2u l=9.231u
XRLR5 fr5 fr6 vss rppd w=2u l=9.231u
XRLR6 fr6 fr7 vss rppd w=2u l=9.231u
XRLR7 fr7 f vss rppd w=2u l=9.231u
XSB14 sr th14 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB13 sr b13 vss rppd w=2.5u l=0.760u   $ 92.8 ohm
XSB13 b13 th13 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB12 b13 b12 vss rppd w=2.5u l=0.858u   $ 103.0 ohm
XSB12 b12 th12 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB11 b12 b11 vss rppd w=2.5u l=0.964u   $ 114.0 ohm
XSB11 b11 th11 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB10 b11 b10 vss rppd w=2.5u l=1.079u   $ 126.0 ohm
XSB10 b10 th10 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB9 b10 b9 vss rppd w=2.5u l=1.206u   $ 139.1 ohm
XSB9 b9 th9 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB8 b9 b8 vss rppd w=2.5u l=1.345u   $ 153.5 ohm
XSB8 b8 th8 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB7 b8 b7 vss rppd w=2.5u l=1.495u   $ 169.1 ohm
XSB7 b7 th7 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB6 b7 b6 vss rppd w=2.5u l=1.660u   $ 186.2 ohm
XSB6 b6 th6 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB5 b6 b5 vss rppd w=2.5u l=1.840u   $ 204.9 ohm
XSB5 b5 th5 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB4 b5 b4 vss rppd w=2.5u l=2.036u   $ 225.3 ohm
XSB4 b4 th4 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB3 b4 b3 vss rppd w=2.5u l=2.250u   $ 247.4 ohm
XSB3 b3 th3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB2 b3 b2 vss rppd w=2.5u l=2.481u   $ 271.4 ohm
XSB2 b2 th2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB1 b2 b1 vss rppd w=2.5u l=2.736u   $ 297.8 ohm
XSB1 b1 th1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRB0 b1 b0 vss rppd w=2.5u l=3.008u   $ 326.0 ohm
XSB0 b0 th0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRBE b0 vss vss rppd w=2.5u l=3.817u   $ 410.0 ohm

* OTA holding f at vref, one stage, its dominant pole at g; fi is its input (f in azumo_out)
XMT tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA1 d1 fi tail vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMA2 d2 vref tail vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* loads in weak inversion keep the pair's Vds near 0.15 V
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMP3 g d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMGS g vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2 pF at g
XCG g vss cap_cmim w=36.5u l=36.5u
.ends azumo_out_rep
