about = "a gap of one 5 nm grid step in the ptap middle bar, the least gap that can be drawn"
cell = "inv_x1"
expect = "fail"
says = ["ring.nmos"]
[gap]
ring = "ptap"
width_um = 0.005
