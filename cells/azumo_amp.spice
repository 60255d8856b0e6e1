* azumo_amp: the sustaining amplifier's chain, transimpedance stage, intermediate stage and
* switched-gain output stage (the drawn core of Azumo)
*
* Ports: vdd vss in out th14..th0 vbn vbp en
*   in   sense port S of the resonator (current input)
*   out  drive port D of the resonator (voltage output, about 200 mV peak at lock)
*   th   thermometer gain lines from the calibration logic, th[i] = 1 when code > i
*   vbn  flat-I*R bias for the output stage; vbp constant-gm bias for the first two stages
*   en   active high; low precharges the output stage's gate bias
* Three inverting stages: the chain's transimpedance is inverting (180 degrees at
* resonance), which with the resonator's 180 degree transmission closes a positive loop.
* Budget (architecture, typ): 91.6 dBohm + 17.5 dB + 15.5 / 4 dB = 124.6 / 113 dBohm unloaded.

.include azumo_tia.spice
.include azumo_mid.spice
.include azumo_out.spice

.subckt azumo_amp vdd vss in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en
Xtia vdd vss in n1 vbp azumo_tia
Xmid vdd vss n1 n2 vbp azumo_mid
Xout vdd vss n2 out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_out
* Estimated wire loads between stages (about 50 um of metal each).
XCW1 n1 vss cparasitic c=5f
XCW2 n2 vss cparasitic c=5f
.ends azumo_amp
