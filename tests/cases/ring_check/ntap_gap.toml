about = "a 0.2 um gap cut through the ntap middle bar"
cell = "inv_x4"
expect = "fail"
says = ["ring.pmos"]
[gap]
ring = "ntap"
width_um = 0.2
