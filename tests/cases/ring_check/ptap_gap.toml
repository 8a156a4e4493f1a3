about = "a 0.2 um gap cut through the ptap middle bar"
cell = "inv_x1"
expect = "fail"
says = ["ring.nmos"]
[gap]
ring = "ptap"
width_um = 0.2
