* azumo_sq: squarer, AC-coupled self-biased inverter, two inverters and a kit clock driver
*
* Ports: vdd vss in clk_out en
*   in       the drive node D (17.22 MHz sine, about 1 kohm source), coupled through a cmim
*   clk_out  full-swing clock, 0.2 pF load; held low while en is low
*   en       active high, full-swing logic level
* Chain: cmim -> inverter 1 (rppd feedback resistor from its output to its input sets both at
* its own switching point) -> inverter 2 (same N/P ratio, so it switches at inverter 1's DC
* level) -> kit inverter -> kit NAND with en -> kit inverter driving clk_out.
* azumo_sq_fe is the front end (coupling capacitor, inverter 1, feedback resistor) with the
* feedback resistor's far end brought out as `fb`, so that a loop-gain probe can be set
* between y and fb; azumo_sq ties fb to y.
* Current: 51 uA at tt with a 20 mV input (inverters 1 and 2 at their switching points),
* 31 uA at 200 mV (inverter 1 swings); 15 / 113 uA at slow_cold / fast_hot (20 mV): below the
* 100 uA budget at tt, as the self-biased inverters follow the process.
* Input capacitance from `in` at 17.22 MHz: 109 fF at tt (bench/cin.spice).
* Simulated (tt / slow_cold / fast_hot): bench/sq.spice, clk_out swing 100% of vdd
* from 20 mV and from 200 mV, duty 51.3 / 50.5 / 52.0% at 200 mV; bench/stab.spice,
* phase margin of the feedback-resistor loop 71 / 56 / 80 deg.

.subckt azumo_sq_fe vdd vss in g y fb
* coupling: 0.2 pF. At 17.22 MHz g sees Rf/(1+A) = 32 kohm (1 Mohm, A about 30) beside
* the gate: omega*Cc*R = 0.7, so about 0.55 of the input reaches g, and `in` sees about
* 0.11 pF (inside the 0.2 pF allowed on D). A 0.5 pF / 500 kohm first cut loaded D with
* 0.22 pF.
XCC in g cap_cmim w=11.5u l=11.5u
* inverter 1, L = 0.3u for an intrinsic gain near 20. At VGS = VDD/2 = 0.6 V (tables tt, L=0.3u):
* NMOS 47.8 uA/um, gm/ID 6.2; PMOS 6.6 uA/um, gm/ID 8.1 -> Wn = 1u, Wp = 7u (ratio 7.2 puts
* the switching point near VDD/2), about 47 uA; gm 0.57 mS, voltage gain about 30.
XMN1 y g vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP1 y g vdd vdd sg13_lv_pmos w=7u l=0.3u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* feedback resistor: 1 Mohm rppd (3846 squares). Loop: the pole at g (Rf*(Cc + Cg), about
* 0.3 us) is dominant, the output pole at y (hundreds of MHz) second: unity loop gain near
* 10 MHz, phase margin 71 deg at tt (Tian probe).
XRF fb g vss rppd w=0.5u l=1923u
.ends azumo_sq_fe

.subckt azumo_sq vdd vss in clk_out en
XFE vdd vss in g y y azumo_sq_fe
* inverter 2: half of inverter 1 at the same ratio and length (switches at inverter 1's DC
* level), about 23 uA at its switching point
XMN2 z y vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 z y vdd vdd sg13_lv_pmos w=3.5u l=0.3u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
* inverter 3 (kit), enable gate (kit NAND: en low -> u high -> clk_out low), clock driver
X3 w z vdd vss sg13g2_inv_1
X4 u w en vdd vss sg13g2_nand2_1
X5 clk_out u vdd vss sg13g2_inv_2
.ends azumo_sq
