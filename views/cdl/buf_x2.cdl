.SUBCKT buf_x2 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MN0 net1 A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 net1 A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X net1 VSS sub! sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 X net1 VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
R0 VSS sub! ptap1 A=2.553p P=20.38u
R1 VDD well ntap1 A=3.117p P=24.14u
.ENDS
