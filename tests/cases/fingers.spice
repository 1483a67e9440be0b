* three fingers of one device (one written with drain and source swapped), a shorted dummy,
* a second device and a resistor segment
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2n ps=1.4m w=2u l=1u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X6 a net_1 vss rppd l=7.47u w=2u
Cw0 a b 1e-15
.ends cell
