about = "a gap of one 5 nm grid step in the ntap middle bar"
cell = "inv_x1"
expect = "fail"
says = ["ring.pmos"]
[gap]
ring = "ntap"
width_um = 0.005
