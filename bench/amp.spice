* amp: transimpedance of the drawn chain alone at 17.22 MHz, full code
*
* azumo_amp (extracted) at code 15 with its bias block, S fed by 1 A AC through the resonator's
* 698 kohm (AC-coupled, as the resonator passes no DC), S and D each loaded with the
* resonator's 1 pF port. No detector or squarer on D. Gain lines and enable from kit buffers.
* The bias block is its schematic, included here because it is not a cell of this configuration.

.include ../cells/azumo_bias.spice

Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Xbias vdd 0 en vref vbn vbp azumo_bias

* gain lines, all high at code 15
Vcode code 0 {vdd}
Xb0 th0 code vdd 0 sg13g2_buf_1
Xb1 th1 code vdd 0 sg13g2_buf_1
Xb2 th2 code vdd 0 sg13g2_buf_1
Xb3 th3 code vdd 0 sg13g2_buf_1
Xb4 th4 code vdd 0 sg13g2_buf_1
Xb5 th5 code vdd 0 sg13g2_buf_1
Xb6 th6 code vdd 0 sg13g2_buf_1
Xb7 th7 code vdd 0 sg13g2_buf_1
Xb8 th8 code vdd 0 sg13g2_buf_1
Xb9 th9 code vdd 0 sg13g2_buf_1
Xb10 th10 code vdd 0 sg13g2_buf_1
Xb11 th11 code vdd 0 sg13g2_buf_1
Xb12 th12 code vdd 0 sg13g2_buf_1
Xb13 th13 code vdd 0 sg13g2_buf_1
Xb14 th14 code vdd 0 sg13g2_buf_1

* resonator ports
Iin 0 s dc 0 ac 1
Rsrc s sx 698k
Cblk sx 0 1u
Csrc s 0 1p
Cd d 0 1p

Xamp vdd 0 s d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_amp

.save v(d)
.control
ac lin 1 17.22meg 17.22meg
let tz = db(v(d))
let phase = 180 / pi * ph(v(d))
if phase <= 0
  let phase = phase + 360
end
echo "tz_full_dbohm = $&tz"
echo "phase_full_deg = $&phase"
.endc
.end
