.SUBCKT fill VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=1.5288p P=5.48u
R1 VDD well ntap1 A=2.262p P=7.36u
.ENDS
