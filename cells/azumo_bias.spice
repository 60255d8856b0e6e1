* azumo_bias: constant-gm reference (vbp) and a current set by vref over rppd (vbn)
.subckt azumo_bias vdd vss en vref vbn vbp
* en inverter (kit cell at the logic crossing)
Xinv enb en vdd vss sg13g2_inv_1
Xcore vdd vss en enb vgn vbp azumo_bias_core
* the vbn loop's OTA input is a port of its own so that bench biasstab can open the loop
Xvbn vdd vss en enb vref vgn vbn x x azumo_bias_vbn
.ends azumo_bias

.subckt azumo_bias_core vdd vss en enb vgn vbp
* constant-gm core (beta multiplier, K = 8)
* PMOS mirror, unit w=4u l=1u at 10 uA: 2.5 uA/um, gm/ID about 10 at L=1u (tables tt)
XMP1 vgn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MN1 diode: 10 uA in 20u, 0.5 uA/um, gm/ID 22 (tables tt); MN2 = 8 x MN1
XMN1 vgn vgn vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMN2 vbp vgn ns vss sg13_lv_nmos w=160u l=1u ng=16 ad=28.9p as=28.9p pd=175.8u ps=175.8u
* Rs = 30 squares, 7.8 kohm typ: 10.4 uA at tt
XRS ns vss vss rppd w=1u l=30u

* start-up
* st is high while the core is off and pulls vbp down. Once the core runs, XMS3 (a 1:2 copy
* of MN1, 5 uA capacity) holds st low against the 0.5u/20u pull-up.
XMS2 st enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3 st vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMS4 st enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1 vbp st vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* en low: the core off
XMF1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF3 vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends azumo_bias_core

* The OTA holds x at 3/4 of vref across six 38-square units, so the unit current is vref/8
* over one unit (about 10 uA). A cascoded mirror copies it into the vbn diode.
.subckt azumo_bias_vbn vdd vss en enb vref vgn vbn x xi
* 3/4 divider, four equal units of 104 kohm: 1.9 uA from vref
XRV1 vref vd vss rppd w=0.5u l=200u
XRV2 vd dv1 vss rppd w=0.5u l=200u
XRV3 dv1 dv2 vss rppd w=0.5u l=200u
XRV4 dv2 vss vss rppd w=0.5u l=200u

* OTA, NMOS pair at 0.6 V
* The tail copies vbn, so the loads run at the mirror's current density and the OTA's output
* rests at the mirror's gate voltage at every corner (systematic offset under 0.7 mV in
* operating points at the corners and their ends).
* XMTS, a core copy of 0.26 uA, starts the OTA before vbn carries current.
XMT tail vbn vss vss sg13_lv_nmos w=0.8u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTS tail vgn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pair: 2 uA in 10u at L=2u, weak inversion, 20 um2 each for offset
XMA1 da xi tail vss sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMA2 p vd tail vss sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* loads: 0.5 uA/um, the density of the mirror below
XML1 da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XML2 p da vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* forced leg: 10 uA in 20u, gm/ID about 15 (tables tt)
XMM1 c1 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMC1 x vcp c1 vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
* six units of the 38-square rppd that the output stage scales from
XR1 x r1 vss rppd w=1u l=38u
XR2 r1 r2 vss rppd w=1u l=38u
XR3 r2 r3 vss rppd w=1u l=38u
XR4 r3 r4 vss rppd w=1u l=38u
XR5 r4 r5 vss rppd w=1u l=38u
XR6 r5 vss vss rppd w=1u l=38u
* Miller compensation across the forced leg, 1.35 pF and a 5.2 kohm zero resistor: 73 to 80
* degrees of margin at the corners and their ends (bench biasstab)
XCC p cz cap_cmim w=30u l=30u
XRZ cz x vss rppd w=1u l=20u

* vbn leg, a 1:1 copy
XMM2 c2 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMC2 vbn vcp c2 vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
* vbn unit, w=2u l=1u at 10 uA, copied by the output stage
XMNO vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode bias
* A diode at the cascodes' density over a triode device puts the mirror's drains 0.17 to
* 0.32 V below vdd, which leaves the forced leg's cascode 0.18 V at ff, 1.08 V, 85 C
* (operating points at the corners and their ends).
XMBN vcp vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS vcp vgn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT bt vcp vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBP vcp vcp bt vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* en low: the mirror off, vbn to vss
XMF2 p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF4 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends azumo_bias_vbn
