* azumo_out: output stage of the Azumo sustaining amplifier (AC-coupled degenerated cascode)
* Ports: vdd vss in out th14..th0 vbn en. th[i] = 1 when code > i (code 15 = all ones = highest gain).
* vbn: gate of the flat-current NMOS unit (w=2u l=1u, 10 uA, I*R_rppd flat). en high = on.
* Current (tt, project bias): 0.60 mA: main leg 0.48 mA, replica 0.06 mA, mirrors, string, OTA
* and catch 0.06 mA (above the 0.5 mA budget: the code-15 gain needs gm of 7 mS beside RL = 1.13 kohm).
* Gain = RL/(1/gm + Rs(code)); Rs from 15 rppd segments tapped to vss by kit NMOS switches (the
* switch of the highest line that is on takes the current), sized from simulated gain at the 16 codes
* so that 1/gm + Rs steps by an equal ratio.
* Limit: upward, cascode cut-off when the input device falls below the PMOS current at x: out rises
* to vdd, I_RL*RL = 0.2 V above its rest (I_RL held by the replica loop at vdd - vref = 7 RL units x
* I_x). Downward, the catch XMK feeds x from vdd once out has fallen about 0.26 V below its average
* (I_k*XRK2, a flat current times rppd, against a matched PMOS replica), so RL's current stops growing.
* Gate bias: a 1:8 replica of the whole leg (input device, 8x array on the same th lines, PMOS at
* xr, cascode, 8*RL) whose load node f is held at vref by a one-stage OTA driving the replica gate
* g; so the replica's drain sits at the main x voltage at every code and VDD (the NMOS's Vds
* dependence is 6%/100 mV at L=0.5u in the kit model; with x 0.1-0.4 V above a plain diode
* replica's drain that is 6-25% by hand). The main
* gate gm follows g through a PMOS pseudo-resistor gate-biased at the replica's VGS (about
* 0.25 Mohm by hand; the step bench settles to 0.3% within 10 us); a kit NMOS switch ties gm to g
* while en is low.
* Simulated with the project bias (azumo_bias), tt / slow_cold / fast_hot (bench/outls.spice,
* bench/step.spice, bench/vdsat.spice):
*   gain at 17.22 MHz from 1 kohm, code 15: 15.17 / 16.69 / 13.86 dB; code 0: 3.84 / 4.27 / 3.39 dB;
*   largest step 0.77 / 0.88 / 0.73 dB, monotonic; phase at code 15 164.0 / 162.0 / 165.8 deg;
*   tt at 1.08 / 1.32 V: code 15 14.77 / 15.51 dB;
*   fundamental of out at code 15, 300 mV in through 1 kohm: 272 / 243 / 257 mV (tt 1.08 / 1.32 V:
*   258 / 285 mV), 243-291 mV over 100-300 mV in at all five; peaks +0.20 V / -0.37 to -0.45 V;
*   main current against 8x the replica's, 10 us after a code 8 -> 7 step: -0.17 / -0.22 / -0.13 %,
*   gain step 0.78 / 0.84 / 0.73 dB (step);
*   least Vds - Vdsat at code 0 (input device, cascode, PMOS source): 216 / 183 / 120 mV (vdsat).
* In the chain (bench/ltz in signoff run signoff/azumo.toml): saturated drive at D with 2 uA in,
* 259.1 / 188.5 / 243.3 mV (row 230-260; a scratch run of the 2 uA leg alone, with no other
* legs on the bias block, gave 239 / 177 / 230 mV; the difference was not examined). The limit there
* also depends on the pseudo-resistor's rectification, which pulls gm's average below g under a large
* swing (0.34 V at tt) and sets the duty of the clipped wave; slow_cold is short of 230 mV.
.subckt azumo_out vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn en

* ---- main leg ----
* Coupling: 8 pF cmim against about 0.6 pF of gate: 0.93 of the input reaches gm.
XCC in gm cap_cmim w=73u l=73u
* Input device: gm/ID 15 at L=0.5u (tables tt): about 3.3 uA/um -> W=144u for 480 uA, 1/gm about 140 ohm.
XM1 x gm s vss sg13_lv_nmos w=144u l=0.5u ng=16 ad=24.48p as=27.54p pd=149.4u ps=168.1u
* Cascode: gm/ID 17 at L=0.13u (tables tt): about 2.7 uA/um -> W=72u for 190 uA; the low VGS
* puts its triode entry near out - 0.2 V with the gate one RL unit below vdd.
XM2 out vcg x vss sg13_lv_nmos w=72u l=0.13u ng=24 ad=12.24p as=13.26p pd=80.16u ps=86.84u
* RL: 1.13 kohm rppd (w=2u). Gate-to-out -3 dB at 85 MHz (AC, tt): short of 100 MHz; 1.3 pF of
* port and loads with RL alone is 108 MHz, the drains at out and x take the rest.
XRL vdd out vss rppd w=2u l=8.560u
* PMOS source at x: 290 uA of the 480 uA, so RL carries 190 uA (I_RL*RL = 0.2 V of upward room).
* gm/ID 14 at L=0.5u (tables tt): 1.07 uA/um -> W=260u (26 fingers of the 10u diode pp, 11.5 uA).
XMP x pp vdd vdd sg13_lv_pmos w=260u l=0.5u ng=26 ad=44.2p as=47.6p pd=268.8u ps=289.5u
* Degeneration array (main): segments w=20u; switches w=40u L=0.13u (Ron about 16 ohm, counted in
* the taps). Code k>0: the current leaves through th(k-1)'s switch; code 0: through the whole chain.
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

* ---- replica leg, 1:8 (1/8 the widths, 8x each resistor, same th lines) ----
XM1R xr g sr vss sg13_lv_nmos w=18u l=0.5u ng=2 ad=3.06p as=6.12p pd=18.68u ps=37.36u
XM2R f vcg xr vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
XMPR xr pp vdd vdd sg13_lv_pmos w=32.5u l=0.5u ng=3 ad=7.367p as=7.367p pd=44.69u ps=44.69u
XRLR0 vdd fr1 vss rppd w=2u l=8.560u
XRLR1 fr1 fr2 vss rppd w=2u l=8.560u
XRLR2 fr2 fr3 vss rppd w=2u l=8.560u
XRLR3 fr3 fr4 vss rppd w=2u l=8.560u
XRLR4 fr4 fr5 vss rppd w=2u l=8.560u
XRLR5 fr5 fr6 vss rppd w=2u l=8.560u
XRLR6 fr6 fr7 vss rppd w=2u l=8.560u
XRLR7 fr7 f vss rppd w=2u l=8.560u
* Degeneration array (replica): 2.5u segments of the same lengths (8x each), switches W/8.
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

* ---- flat-current mirrors from vbn (units w=2u l=1u at 10 uA) ----
* The NMOS's Vds dependence at L=1u is about 4.5%/100 mV in the tables' model, so the two mirrors
* that set I_p and I_x are cascoded from vbc (a diode at 4x the unit's density, about 0.65 V): their
* Vds stays near 0.2 V at every VDD instead of following vdd.
* XMF/XMFC: 1.15 units, 11.5 uA into the PMOS diode XMP0 (26 copies of it give the 290 uA at x).
XMF nf vbn vss vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMFC pp vbc nf vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u
XMPVB vbc pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMVB vbc vbc vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS diode for the x sources: gm/ID 14 at L=0.5u (tables tt), 1.07 uA/um -> W=10u for 11.5 uA.
XMP0 pp pp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* RL replica string: about 25 uA (2.5 units, cascoded) through 7 units of RL's geometry:
* vref = vdd - 7 RL*I_x = vdd - 0.2 V = the rest level of out; vcg = vdd - 1 RL*I_x.
* Both are ratios of rppd to the flat current's rppd, decoupled to vdd.
XRS0 vdd vcg vss rppd w=2u l=8.560u
XRS1 vcg rs2 vss rppd w=2u l=8.560u
XRS2 rs2 rs3 vss rppd w=2u l=8.560u
XRS3 rs3 rs4 vss rppd w=2u l=8.560u
XRS4 rs4 rs5 vss rppd w=2u l=8.560u
XRS5 rs5 rs6 vss rppd w=2u l=8.560u
XRS6 rs6 vref vss rppd w=2u l=8.560u
XMS ns vbn vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XMSC vref vbc ns vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XCVG vcg vdd cap_cmim w=26u l=26u
XCVR vref vdd cap_cmim w=26u l=26u

* ---- OTA holding f at vref (one stage, dominant pole at g) ----
XMT tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Pair: gm/ID about 18 at L=1u (tables tt): about 1 uA/um -> W=5u for 5 uA each.
XMA1 d1 f tail vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMA2 d2 vref tail vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* Loads: weak inversion (0.25 uA/um at L=0.5u) keeps the pair's Vds near 0.15 V at vdd - 0.2 V inputs.
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMP3 g d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
* g sink: 5 uA, the half tail that XMP3 copies at balance (no systematic offset).
XMGS g vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2 pF at g: dominant pole of the loop (unity gain near 20 MHz at code 15 by hand).
XCG g vss cap_cmim w=36.5u l=36.5u

* ---- gate bias path to the main gate ----
* Pseudo-resistor: PMOS between g and gm, its gate on the replica source sr and its well on g,
* so VSG = VGS of the replica device (about 0.32 V tt, at every code: the leg's current is fixed).
* In weak inversion its channel conductance at Vds=0 is I_F/Ut: about 0.05 uA/um at VSG 0.32 V,
* L=0.5u (tables tt) -> about 1 uS a square: w=4u l=1u for about 0.25 Mohm, so that with the
* 8 pF coupling capacitor tau is about 2 us (high-pass corner near 80 kHz).
XMR gm sr g g sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Precharge: gm tied to g while en is low.
XINV enb en vdd vss sg13g2_inv_1
XMPC gm enb g vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- estimated wire loads (not extracted): the stage's large devices spread over about
* 100 um, so out, x and the array's top node s each carry about 10 fF of metal; the gate
* lines gm, g and cg about 5 fF ----
XCWo out vss cparasitic c=10f
XCWx x vss cparasitic c=10f
XCWs s vss cparasitic c=10f
XCWgm gm vss cparasitic c=5f
XCWg g vss cparasitic c=5f
XCWcg cg vss cparasitic c=5f
* ---- downward limit: replica-referenced catch at x ----
* Below rest the cascode takes the input device's extra current from RL until it enters triode
* near out - 0.2 V, and then out follows x down. XMK (PMOS, drain at x) is driven from out
* through XCK: when out falls, XMK feeds x from vdd and RL's current stops growing. Its gate rests
* at h (through XRKB) and follows out's swing about its average. h is the drain of the replica
* XMKR (1:10 of XMK), whose gate kg sits XRK2*I_k below h: XMKR carries I_k = 5 uA (XMKS, half a
* vbn unit), so XMK carries 10*I_k = 50 uA when out has fallen I_k*XRK2 = 0.26 V below its
* average, at every corner (matched PMOS, and a flat current times rppd). At rest it is 0.26 V
* below that (weak inversion: well under 1 uA, its gm a few uS beside 1/RL = 0.88 mS).
* Sizes: gm/ID 25 at L=0.13u (tables tt): 0.27 uA/um -> W=20u for 5 uA (replica); XMK 10x.
* L=0.13u keeps XMK's gate small (XCK of 2 pF against it loses under 0.1 dB of swing at cg).
XMK x cg vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 ad=34p as=37.4p pd=206.8u ps=227.5u
XCK out cg cap_cmim w=36.5u l=36.5u
* 100 kohm: with XCK 2 pF the corner is 0.8 MHz, far below 17.22 MHz.
XRKB h cg vss rppd w=0.5u l=192u
XMKR h kg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
* 200 squares, 52 kohm typ: 0.26 V at 5 uA.
XRK2 h kg vss rppd w=1u l=200u
XMKS kg vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends azumo_out
