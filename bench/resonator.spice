* resonator: bench model of the 17.22 MHz wine-glass MEMS disk (orthogonal-electrode sense)
*
* Series RLC motional branch from the drive port D to ground, with Lm and Cm written as
* expressions of f0, Q and Rm, so that the series resonance sits at f0 exactly (rounded values
* as typed, 6.451 H and 13.24 aF, would put it 68 ppm high). A 0 V source senses the motional
* current; a current-controlled source returns it, inverted, into the sense port S, which gives
* the 180 degree transmission at resonance. Cft = 2 fF feedthrough from D to S (not inverted);
* 1 pF from each port to ground.
*
* Start: a 100 ps current pulse of `kick` across Cm at t = 0, after a normal operating point
* (no .ic: an .ic on Cm would drive DC through Rm and Lm). The default 2.65 uA puts
* 2.65 uA * 100 ps / Cm = 20 V on Cm, the state of a 20 mV swing at D: a tenth of the 200 mV
* target, a motional current of 28.7 nA peak. kick = 0 starts from rest.
*
* This is a bench model, not part of the IP: its controlled and ideal sources stand for the
* resonator, not for any circuit.

.param res_f0 = 17.22e6
.param res_q = 1000
.param res_rm = 698e3
.param res_w0 = {2 * 3.141592653589793 * res_f0}
.param res_lm = {res_q * res_rm / res_w0}
.param res_cm = {1 / (res_w0 * res_w0 * res_lm)}

.subckt resonator d s params: kick=2.65e-6
Rm d m1 {res_rm}
Lm m1 m2 {res_lm}
Cm m2 m3 {res_cm}
Vsense m3 0 0
Fret s 0 Vsense 1
Ikick m2 m3 PULSE(0 {kick} 0 10p 10p 90p 1)
Cft d s 2f
Cd d 0 1p
Cs s 0 1p
.ends resonator
