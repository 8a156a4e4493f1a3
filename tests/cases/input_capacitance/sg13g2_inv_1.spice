* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 1.1028e-16
Cw1 A VSS 1.7806e-16
Cw2 A Y 7.236e-17
Cw3 VDD VSS 1.3996e-16
Cw4 VDD Y 1.7546e-16
Cw5 VSS Y 2.1734e-16
.ends sg13g2_inv_1
