.SUBCKT clkbuf_x16 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MN0 net1 A VSS sub! sg13_lv_nmos w=3.7u l=0.13u ng=5 m=1
MP0 net1 A VDD well sg13_lv_pmos w=8u l=0.13u ng=5 m=1
MN1 X net1 VSS sub! sg13_lv_nmos w=11.84u l=0.13u ng=16 m=1
MP1 X net1 VDD well sg13_lv_pmos w=25.6u l=0.13u ng=16 m=1
R0 VSS sub! ptap1 A=6.657p P=56.86u
R1 VDD well ntap1 A=7.221p P=60.62u
.ENDS
