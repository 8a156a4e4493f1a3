.SUBCKT tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO net1 VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 net1 net1 VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
R0 VSS sub! ptap1 A=1.905p P=14.62u
R1 VDD well ntap1 A=2.469p P=18.38u
.ENDS
