* vdsat: output-stage headroom at code 0 (R7)
.include ../cells/azumo_out.spice
* Operating point of azumo_out at code 0 (all th low) with its bias; prints the least Vds - Vdsat
* over the main stack (input device XM1, NMOS cascode XM2, PMOS source XMP at x, fold source XMF
* and PMOS cascode XM3). At code 0 the
* segment switches are all off and the source path is the whole rppd chain, so no switch sits in
* the path; the gain lines and en come from kit buffers. Input driven through 1 kohm (the mid
* stage's output) from a 0 V source; out loaded with 1 pF + 0.3 pF of cmim. The device probes
* read the stage schematic's instance names, which the flat extracted netlist does not keep.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Vens ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Xth0 th0 0 vdd 0 sg13g2_buf_1
Xth1 th1 0 vdd 0 sg13g2_buf_1
Xth2 th2 0 vdd 0 sg13g2_buf_1
Xth3 th3 0 vdd 0 sg13g2_buf_1
Xth4 th4 0 vdd 0 sg13g2_buf_1
Xth5 th5 0 vdd 0 sg13g2_buf_1
Xth6 th6 0 vdd 0 sg13g2_buf_1
Xth7 th7 0 vdd 0 sg13g2_buf_1
Xth8 th8 0 vdd 0 sg13g2_buf_1
Xth9 th9 0 vdd 0 sg13g2_buf_1
Xth10 th10 0 vdd 0 sg13g2_buf_1
Xth11 th11 0 vdd 0 sg13g2_buf_1
Xth12 th12 0 vdd 0 sg13g2_buf_1
Xth13 th13 0 vdd 0 sg13g2_buf_1
Xth14 th14 0 vdd 0 sg13g2_buf_1
Xb vdd 0 en vref vbn vbp azumo_bias
Vin vi 0 dc 0 ac 0
Rsrc vi in 1k
Xdut vdd 0 in out th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_out
XCL1 out 0 cap_cmim w=25.8u l=25.8u
XCL2 out 0 cap_cmim w=14.1u l=14.1u
.control
op
let m_in = 1000*(abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[vds]) - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss])
let m_cas = 1000*(abs(@n.xdut.xcore.xm2.nsg13_lv_nmos[vds]) - @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss])
let m_p = 1000*(abs(@n.xdut.xcore.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp.nsg13_lv_pmos[vdss]))
let m_f = 1000*(abs(@n.xdut.xcore.xmf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmf.nsg13_lv_pmos[vdss]))
let m_c3 = 1000*(abs(@n.xdut.xcore.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xm3.nsg13_lv_pmos[vdss]))
let m_min = m_in
if m_cas < m_min
  let m_min = m_cas
end
if m_p < m_min
  let m_min = m_p
end
if m_f < m_min
  let m_min = m_f
end
if m_c3 < m_min
  let m_min = m_c3
end
let idd_ua = -1e6*i(vdd)
echo "vds_vdsat_in_mv = $&m_in"
echo "vds_vdsat_cas_mv = $&m_cas"
echo "vds_vdsat_psrc_mv = $&m_p"
echo "vds_vdsat_fold_mv = $&m_f"
echo "vds_vdsat_pcas_mv = $&m_c3"
echo "vds_vdsat_min_mv = $&m_min"
echo "idd_out_ua = $&idd_ua"
.endc
.end
