about = "a gap of one 5 nm grid step in the ptap middle bar, which the exact area comparison must still catch"
cell = "inv_x1"
expect = "fail"
says = ["netlists differ", "ptap1"]
[gap]
ring = "ptap"
width_um = 0.005
