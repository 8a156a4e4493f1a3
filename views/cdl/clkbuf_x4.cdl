.SUBCKT clkbuf_x4 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MN0 net1 A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 net1 A VDD well sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
MN1 X net1 VSS sub! sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X net1 VDD well sg13_lv_pmos w=6.4u l=0.13u ng=4 m=1
R0 VSS sub! ptap1 A=2.985p P=24.22u
R1 VDD well ntap1 A=3.549p P=27.98u
.ENDS
