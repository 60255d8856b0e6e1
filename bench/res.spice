* res: series resonance of the resonator model (design review R2)
* The drive port is held by a 1 V AC source; the motional current is in phase with it at the
* series resonance. A 10 Hz linear sweep around f0 finds that zero crossing, and the figure is
* its distance from 17.22 MHz in ppm (R2: within 5 ppm).
.include resonator.spice
Xres d s resonator kick=0
Vd d 0 dc 0 ac 1
Rs s 0 1k
.control
ac lin 4001 17.2meg 17.24meg
let ph = 180 / pi * cph(v.xres.vsense#branch)
meas ac f_series_hz when ph = 0
let f_err = (f_series_hz / 17.22e6 - 1) * 1e6
echo "f_series_hz = $&f_series_hz"
echo "res_f_err_ppm = $&f_err"
.endc
.end
