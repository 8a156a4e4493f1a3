.SUBCKT inv_x2 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS sub! sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 Y A VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
R0 VSS sub! ptap1 A=2.121p P=16.54u
R1 VDD well ntap1 A=2.685p P=20.3u
.ENDS
