.SUBCKT inv_x4 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS sub! sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD well sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
R0 VSS sub! ptap1 A=2.553p P=20.38u
R1 VDD well ntap1 A=3.117p P=24.14u
.ENDS
