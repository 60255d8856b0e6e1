* stab: phase margin of each feedback loop of Azumo: TIA, mid and squarer (Tian / Middlebrook double injection)
.include ../cells/azumo_tia.spice
.include ../cells/azumo_mid.spice
.include ../cells/azumo_out.spice
* Each loop is opened at an amplifier gate by a probe: a 0 V source Vp (voltage injection) and
* a current source Ip into the gate side (current injection), two AC runs per loop:
*   Tv = -v(ret)/v(gate) (voltage run); ia = i(Vp), the share of the injected 1 A that flows
*   into the return side (current run), Ti = ia/(1 - ia);
*   T = (Tv*Ti - 1)/(Tv + Ti + 2) = (Tv*ia + ia - 1)/(Tv*(1 - ia) + 2 - ia)
*   (Middlebrook's double injection as combined by Tian et al., IEEE Circuits and Devices 2001;
*   the second form stays finite when the gate side draws no current).
* T is the return ratio of a negative-feedback loop (positive real at low frequency);
* phase margin = 180 - |phase(T)| where |T| falls through 1 for the last time.
* Two chains, each azumo_tia -> azumo_mid -> azumo_out with the resonator's sense port at S and
* its 1 pF drive port, the detector and the squarer at D. Chain 1 runs at code 15 and carries
* the TIA probe and one mid probe, chain 2 runs at code 0 and carries the other mid probe;
* pm_mid_deg is the worse of the two. Each chain has its own azumo_bias, so an injection does
* not reach the other chain through a shared bias line.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Vens ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
* bias of the reference chain below
Xb vdd 0 vdd vref vbn vbp azumo_bias

* gain lines from kit buffers, all at one code
.subckt codelines vdd th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 params: level=0
Vc c 0 {level}
Xb0 th0 c vdd 0 sg13g2_buf_1
Xb1 th1 c vdd 0 sg13g2_buf_1
Xb2 th2 c vdd 0 sg13g2_buf_1
Xb3 th3 c vdd 0 sg13g2_buf_1
Xb4 th4 c vdd 0 sg13g2_buf_1
Xb5 th5 c vdd 0 sg13g2_buf_1
Xb6 th6 c vdd 0 sg13g2_buf_1
Xb7 th7 c vdd 0 sg13g2_buf_1
Xb8 th8 c vdd 0 sg13g2_buf_1
Xb9 th9 c vdd 0 sg13g2_buf_1
Xb10 th10 c vdd 0 sg13g2_buf_1
Xb11 th11 c vdd 0 sg13g2_buf_1
Xb12 th12 c vdd 0 sg13g2_buf_1
Xb13 th13 c vdd 0 sg13g2_buf_1
Xb14 th14 c vdd 0 sg13g2_buf_1
.ends codelines

* chain 1, code 15
Xb15 vdd 0 en vref vbn15 vbp15 azumo_bias
Xc15 vdd h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 codelines level={vdd}
* sense port: 1 pF to ground and the resonator's 698 kohm at resonance (DC-blocked by 1 uF,
* as the motional branch is at DC)
Cs s 0 1p
Rs s sr 698k
Cblk sr 0 1u
* TIA (amplifier + Rf), opened at the gate
XTA vdd 0 tg tout vbp15 azumo_tia_amp
XTF s tout 0 azumo_tia_rf
Vpt tg s dc 0 ac 0
Ipt 0 tg dc 0 ac 0
* mid (amplifier + T network), opened at the gate
XMA vdd 0 mg mout vbp15 azumo_mid_amp
XMN tout mout mn 0 azumo_mid_net
Vpm mg mn dc 0 ac 0
Ipm 0 mg dc 0 ac 0
XCW11 tout 0 cparasitic c=5f
XCW12 mout 0 cparasitic c=5f
XO vdd 0 mout d h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 vbn15 vbp15 en azumo_out
Cd d 0 1p
XCWD d 0 cparasitic c=10f
XD vdd 0 d vref pk ref en azumo_det
XQ vdd 0 d clk en azumo_sq

* chain 2, code 0
Xb00 vdd 0 en vref vbn00 vbp00 azumo_bias
Xc00 vdd l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 codelines level=0
Cs0 s0 0 1p
Rs0 s0 sr0 698k
Cblk0 sr0 0 1u
XT0 vdd 0 s0 tout0 vbp00 azumo_tia
XMA0 vdd 0 mg0 mout0 vbp00 azumo_mid_amp
XMN0 tout0 mout0 mn0 0 azumo_mid_net
Vpm0 mg0 mn0 dc 0 ac 0
Ipm0 0 mg0 dc 0 ac 0
XCW01 tout0 0 cparasitic c=5f
XCW02 mout0 0 cparasitic c=5f
XO0 vdd 0 mout0 d0 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 vbn00 vbp00 en azumo_out
Cd0 d0 0 1p
XCWD0 d0 0 cparasitic c=10f
XD0 vdd 0 d0 vref pk0 ref0 en azumo_det
XQ0 vdd 0 d0 clk0 en azumo_sq

* the TIA and mid closed (azumo_tia, azumo_mid) on the 0.3 pF stand-in of the first cut, driven
* from their own sense port: the transimpedance at 17.22 MHz is printed beside the margins
* (own run, probes off)
Ir 0 s2 dc 0 ac 0
Cs2 s2 0 1p
Rs2 s2 sr2 698k
Cblk2 sr2 0 1u
XT2 vdd 0 s2 tout2 vbp azumo_tia
XM2 vdd 0 tout2 mout2 vbp azumo_mid
XCL2 mout2 0 cap_cmim w=14.1u l=14.1u
XCW2 mout2 0 cparasitic c=100f
.save v(s) v(tg) v(mg) v(mn) i(Vpt) i(Vpm) v(mg0) v(mn0) i(Vpm0) v(mout2) v(mout) v(mout0) v(d) v(d0)
.control
op
* TIA: voltage run, then current run
alter @Vpt[acmag] = 1
ac dec 50 1e5 3e9
alter @Vpt[acmag] = 0
alter @Ipt[acmag] = 1
ac dec 50 1e5 3e9
alter @Ipt[acmag] = 0
* mid: voltage run, then current run
alter @Vpm[acmag] = 1
ac dec 50 1e5 3e9
alter @Vpm[acmag] = 0
alter @Ipm[acmag] = 1
ac dec 50 1e5 3e9
alter @Ipm[acmag] = 0
* mid at code 0: voltage run, then current run
alter @Vpm0[acmag] = 1
ac dec 50 1e5 3e9
alter @Vpm0[acmag] = 0
alter @Ipm0[acmag] = 1
ac dec 50 1e5 3e9
alter @Ipm0[acmag] = 0
let tvt = -ac1.v(s)/ac1.v(tg)
let iat = ac2.i(Vpt)
let tt = (tvt*iat + iat - 1)/(tvt*(1 - iat) + 2 - iat)
let tvm = -ac3.v(mn)/ac3.v(mg)
let iam = ac4.i(Vpm)
let tm = (tvm*iam + iam - 1)/(tvm*(1 - iam) + 2 - iam)
let tvm0 = -ac5.v(mn0)/ac5.v(mg0)
let iam0 = ac6.i(Vpm0)
let tm0 = (tvm0*iam0 + iam0 - 1)/(tvm0*(1 - iam0) + 2 - iam0)
let tt_mag = mag(tt)
let tt_ph = 180/pi*cph(tt)
let tm_mag = mag(tm)
let tm_ph = 180/pi*cph(tm)
let tm0_mag = mag(tm0)
let tm0_ph = 180/pi*cph(tm0)
settype notype tt_mag tt_ph tm_mag tm_ph tm0_mag tm0_ph
* low-frequency loop gains, for the record
meas ac t_tia_lf find tt_mag at=1e6
meas ac t_mid_lf find tm_mag at=1e6
meas ac t_mid0_lf find tm0_mag at=1e6
meas ac fc_tia when tt_mag=1 fall=LAST
meas ac ph_tia find tt_ph at=fc_tia
meas ac fc_mid when tm_mag=1 fall=LAST
meas ac ph_mid find tm_ph at=fc_mid
meas ac fc_mid0 when tm0_mag=1 fall=LAST
meas ac ph_mid0 find tm0_ph at=fc_mid0
let pmt = 180 - abs(ph_tia)
let pmm15 = 180 - abs(ph_mid)
let pmm0 = 180 - abs(ph_mid0)
let pmm = pmm15
if pmm0 lt pmm
  let pmm = pmm0
end
let fct = fc_tia/1e6
let fcm = fc_mid/1e6
let fcm0 = fc_mid0/1e6
echo "t_tia_1mhz = $&t_tia_lf"
echo "fc_tia_mhz = $&fct"
echo "pm_tia_deg = $&pmt"
echo "t_mid15_1mhz = $&t_mid_lf"
echo "fc_mid15_mhz = $&fcm"
echo "pm_mid15_deg = $&pmm15"
echo "t_mid0_1mhz = $&t_mid0_lf"
echo "fc_mid0_mhz = $&fcm0"
echo "pm_mid0_deg = $&pmm0"
echo "pm_mid_deg = $&pmm"
* closed chain, last
alter @Ir[acmag] = 1
ac lin 1 17.22e6 17.22e6
let tzr = db(v(mout2))
echo "tz_chain_ref_dbohm = $&tzr"
alter @Ir[acmag] = 0
.endc
* ---- squarer loop ----
* ---- squarer section: its own copy of the squarer's front end, opened at the inverter ----
VSQSS vss 0 0
VSQD sqd 0 dc 0.6
RSQD sqd sqin 1k
XSQCD sqin vss cap_cmim w=25.8u l=25.8u
XSQFE vdd vss sqin sqg sqy sqfb azumo_sq_fe
VSQI sqy sqfb dc 0 ac 1
ISQI 0 sqy dc 0 ac 0
* inverter 2 of azumo_sq (same devices) and the kit inverter after it
XSQMN2 sqz sqy vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSQMP2 sqz sqy vdd vdd sg13_lv_pmos w=3.5u l=0.3u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XSQ3 sqw sqz vdd vss sg13g2_inv_1
* a whole azumo_sq, disabled and with its input at vss, so that the sign-off netlist carries
* the file that defines azumo_sq_fe (the netlister takes the cells that a deck instantiates)
XSQOFF vdd vss vss sqoff vss azumo_sq
.save v(sqy) i(vsqi)
.control
ac dec 20 1e3 1e10
set sqp1 = $curplot
alter VSQI acmag=0
alter ISQI acmag=1
ac dec 20 1e3 1e10
set sqp2 = $curplot
let sqi1 = {$sqp1}.i(vsqi)
let sqv1 = {$sqp1}.v(sqy)
let sqi2 = {$sqp2}.i(vsqi)
let sqv2 = {$sqp2}.v(sqy)
let sqt = 1/(1/(2*(sqi1*sqv2 - sqv1*sqi2) + sqv1 + sqi2) - 1)
let sqmag = mag(sqt)
let sqph = 180/pi*cph(sqt)
meas ac sq_fu when sqmag=1 fall=1
meas ac sq_phu find sqph at=sq_fu
let pmsq = 180 + sq_phu
let sqdc = sqmag[0]
let sqfu = sq_fu/1e6
echo "pm_sq_deg = $&pmsq"
echo "sq_loop_dc = $&sqdc"
echo "sq_fu_mhz = $&sqfu"
alter VSQI acmag=1
alter ISQI acmag=0
.endc
* ---- end of the squarer section ----
* ---- output stage replica loop section ----
* The replica loop of azumo_out (its OTA holding the replica's load node f at vref through the
* replica gate g) is opened at the OTA's input by the same double injection as above, once with
* every gain line low (code 0) and once with every line high (code 15), since the switched
* replica array sets the loop gain. Each copy is a whole output stage (azumo_out_core with the
* main leg and the bias strings, azumo_out_rep with the replica and the OTA), driven from a
* 1 kohm source and loaded by 1 pF; the lines come from kit buffers.
.include ../cells/azumo_out.spice
VRPE rpen 0 {vdd}
XRPEB rpe rpen vdd 0 sg13g2_buf_1
XRPLO rplo 0 vdd 0 sg13g2_buf_1
XRPHI rphi rpen vdd 0 sg13g2_buf_1
RRPS0 0 rpin0 1k
XRPC0 vdd 0 rpin0 rpout0 rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo vbn vbp rpe rpg0 rpsr0 rppq0 rpcg0 rpcp0 rppf0 rpref0 azumo_out_core
CRPL0 rpout0 0 1p
XRPR0 vdd 0 rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rplo rppq0 rpcg0 rpcp0 rppf0 rpref0 rpg0 rpsr0 rpf0 rpfi0 azumo_out_rep
VRPP0 rpfi0 rpf0 dc 0 ac 0
IRPP0 0 rpfi0 dc 0 ac 0
RRPS15 0 rpin15 1k
XRPC15 vdd 0 rpin15 rpout15 rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi vbn vbp rpe rpg15 rpsr15 rppq15 rpcg15 rpcp15 rppf15 rpref15 azumo_out_core
CRPL15 rpout15 0 1p
XRPR15 vdd 0 rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rphi rppq15 rpcg15 rpcp15 rppf15 rpref15 rpg15 rpsr15 rpf15 rpfi15 azumo_out_rep
VRPP15 rpfi15 rpf15 dc 0 ac 0
IRPP15 0 rpfi15 dc 0 ac 0
.save v(rpf0) v(rpfi0) i(vrpp0) v(rpf15) v(rpfi15) i(vrpp15)
.control
op
alter VRPP0 acmag=1
ac dec 50 1e4 3e9
set rp1 = $curplot
alter VRPP0 acmag=0
alter IRPP0 acmag=1
ac dec 50 1e4 3e9
set rp2 = $curplot
alter IRPP0 acmag=0
alter VRPP15 acmag=1
ac dec 50 1e4 3e9
set rp3 = $curplot
alter VRPP15 acmag=0
alter IRPP15 acmag=1
ac dec 50 1e4 3e9
set rp4 = $curplot
alter IRPP15 acmag=0
let tv0 = -{$rp1}.v(rpf0)/{$rp1}.v(rpfi0)
let ia0 = {$rp2}.i(vrpp0)
let tr0 = (tv0*ia0 + ia0 - 1)/(tv0*(1 - ia0) + 2 - ia0)
let tv15 = -{$rp3}.v(rpf15)/{$rp3}.v(rpfi15)
let ia15 = {$rp4}.i(vrpp15)
let tr15 = (tv15*ia15 + ia15 - 1)/(tv15*(1 - ia15) + 2 - ia15)
let tr0_mag = mag(tr0)
let tr0_ph = 180/pi*cph(tr0)
let tr15_mag = mag(tr15)
let tr15_ph = 180/pi*cph(tr15)
settype notype tr0_mag tr0_ph tr15_mag tr15_ph
meas ac t_rep0_lf find tr0_mag at=1e5
meas ac fc_rep0 when tr0_mag=1 fall=LAST
meas ac ph_rep0 find tr0_ph at=fc_rep0
meas ac t_rep15_lf find tr15_mag at=1e5
meas ac fc_rep15 when tr15_mag=1 fall=LAST
meas ac ph_rep15 find tr15_ph at=fc_rep15
let pmr0 = 180 - abs(ph_rep0)
let pmr15 = 180 - abs(ph_rep15)
let pmr = pmr0
if pmr15 < pmr
  let pmr = pmr15
end
let fcr0 = fc_rep0/1e6
let fcr15 = fc_rep15/1e6
echo "t_rep0_100khz = $&t_rep0_lf"
echo "fc_rep0_mhz = $&fcr0"
echo "pm_rep0_deg = $&pmr0"
echo "t_rep15_100khz = $&t_rep15_lf"
echo "fc_rep15_mhz = $&fcr15"
echo "pm_rep15_deg = $&pmr15"
echo "pm_rep_deg = $&pmr"
.endc
* ---- end of the output stage replica loop section ----
.end
