* inv_x1, extracted by Magic
.subckt inv_x1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 2.0171e-16
Cw1 A VSS 2.9066e-16
Cw2 A Y 1.3825e-16
Cw3 VDD VSS 2.575e-16
Cw4 VDD Y 2.8574e-16
Cw5 VSS Y 2.9852e-16
.ends inv_x1
