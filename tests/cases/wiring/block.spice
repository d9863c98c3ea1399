* case, extracted by Magic
.subckt case en vdd vss
X0 y a vdd vdd sg13_lv_pmos ad=0.335p pd=1.67u as=0.335p ps=1.67u w=1u l=0.13u pre_layout=0
X1 y a vss vss sg13_lv_nmos ad=0.1675p pd=1.17u as=0.1675p ps=1.17u w=0.5u l=0.13u pre_layout=0
X2 xsecond_p y xsecond_a vdd sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.3u l=0.13u pre_layout=0
Cw0 a y 6.0e-16
Cw1 a vss 1.5e-15
Cw2 y vss 2.25e-15
Cw3 en y 3.0e-16
Cw4 en vss 2.0e-15
Cw5 out vss 1.0e-15
Cw6 vdd vss 4.0e-15
.ends case
