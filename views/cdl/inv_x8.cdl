.SUBCKT inv_x8 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS sub! sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP0 Y A VDD well sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
R0 VSS sub! ptap1 A=3.417p P=28.06u
R1 VDD well ntap1 A=3.981p P=31.82u
.ENDS
