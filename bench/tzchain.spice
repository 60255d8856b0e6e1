* tzchain: transimpedance and phase of azumo_tia + azumo_mid at 17.22 MHz
.include ../cells/azumo_tia.spice
.include ../cells/azumo_mid.spice
* Source: 1 A AC through 698 kohm || 1 pF (the resonator port at resonance; the 698 kohm is
* DC-blocked by 1 uF, as the motional branch is at DC). Load: the output stage's input,
* 0.3 pF cmim + 100 fF estimated wire. Both stages invert: the chain's phase is nominally 0;
* the T network and the input high-pass make it lead (target +20 to +26 deg).
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Xb vdd 0 vdd vref vbn vbp azumo_bias
Iin 0 s dc 0 ac 1
Cs s 0 1p
Rs s sr 698k
Cblk sr 0 1u
Xt vdd 0 s tout vbp azumo_tia
Xm vdd 0 tout mout vbp azumo_mid
XCL mout 0 cap_cmim w=14.1u l=14.1u
XCW mout 0 cparasitic c=100f
.save v(s) v(tout) v(mout)
.control
op
ac dec 50 1e6 1e9
let tzt = db(v(tout))
let aol = mag(v(tout)/v(s))
let pht = 180/pi*cph(v(tout))
let gmd = db(v(mout)/v(tout))
let tzc = db(v(mout))
let phc = 180/pi*cph(v(mout))
meas ac tz_tia_dbohm find tzt at=17.22e6
meas ac a_tia find aol at=17.22e6
meas ac ph_tia_deg find pht at=17.22e6
meas ac g_mid_db find gmd at=17.22e6
meas ac tz_chain_dbohm find tzc at=17.22e6
meas ac ph_chain_deg find phc at=17.22e6
echo "tz_tia_dbohm = $&tz_tia_dbohm"
echo "a_tia = $&a_tia"
echo "ph_tia_deg = $&ph_tia_deg"
echo "g_mid_db = $&g_mid_db"
echo "tz_chain_dbohm = $&tz_chain_dbohm"
echo "ph_chain_deg = $&ph_chain_deg"
.endc
.end
