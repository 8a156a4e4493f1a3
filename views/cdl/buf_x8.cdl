.SUBCKT buf_x8 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MN0 net1 A VSS sub! sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
MP0 net1 A VDD well sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
MN1 X net1 VSS sub! sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP1 X net1 VDD well sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
R0 VSS sub! ptap1 A=4.281p P=35.74u
R1 VDD well ntap1 A=4.845p P=39.5u
.ENDS
