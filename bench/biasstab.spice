* biasstab: phase margin of azumo_bias's vbn loop (OTA, forced leg and its mirror)
.include ../cells/azumo_bias.spice
* The loop is opened at the OTA's input xi by the double injection of bench stab: a 0 V source
* Vp (voltage run) and a current source Ip into the gate side (current run), combined as
*   Tv = -v(x)/v(xi), ia = i(Vp), T = (Tv*ia + ia - 1)/(Tv*(1 - ia) + 2 - ia).
* The bias cell is built here from its two parts, so the core is the one that the loop sees in
* the cell. vbn carries the gates of a flat-current mirror as a load (about 0.1 pF).
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Xinv enb vdd vdd 0 sg13g2_inv_1
Xcore vdd 0 vdd enb vgn vbp azumo_bias_core
Xvbn vdd 0 vdd enb vref vgn vbn x xi azumo_bias_vbn
Vp xi x dc 0 ac 0
Ip 0 xi dc 0 ac 0
XCL vbn 0 cap_cmim w=8u l=8u
.save v(x) v(xi) i(Vp)
.control
op
alter Vp acmag=1
ac dec 50 1e3 1e9
alter Vp acmag=0
alter Ip acmag=1
ac dec 50 1e3 1e9
let tv = -ac1.v(x)/ac1.v(xi)
let ia = ac2.i(Vp)
let t = (tv*ia + ia - 1)/(tv*(1 - ia) + 2 - ia)
let t_mag = mag(t)
let t_ph = 180/pi*cph(t)
settype notype t_mag t_ph
meas ac t_bias_lf find t_mag at=1e3
meas ac fc_bias when t_mag=1 fall=LAST
meas ac ph_bias find t_ph at=fc_bias
let pmb = 180 - abs(ph_bias)
let fcb = fc_bias/1e6
echo "t_bias_1khz = $&t_bias_lf"
echo "fc_bias_mhz = $&fcb"
echo "pm_bias_deg = $&pmb"
.endc
.end
