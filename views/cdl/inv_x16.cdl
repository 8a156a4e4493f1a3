.SUBCKT inv_x16 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS sub! sg13_lv_nmos w=11.84u l=0.13u ng=16 m=1
MP0 Y A VDD well sg13_lv_pmos w=17.92u l=0.13u ng=16 m=1
R0 VSS sub! ptap1 A=5.361p P=45.34u
R1 VDD well ntap1 A=5.925p P=49.1u
.ENDS
