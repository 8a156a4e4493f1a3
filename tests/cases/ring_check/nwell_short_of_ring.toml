about = "NWell edge raised above the ntap middle bar, which then lies in PWell and no longer closes the ring"
cell = "inv_x1"
expect = "fail"
says = ["ring.pmos"]
[cut]
layer = "NWell.drawing"
box_um = [-1.0, 2.0, 3.0, 2.5]
