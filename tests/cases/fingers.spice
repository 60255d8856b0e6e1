* three fingers of one NMOS, drain and source alternating, a lone PMOS, a resistor and a cap
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 vdd g a vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X4 a b vss rppd l=16u w=0.5u
C0 a g 0.13723f
.ends pair
