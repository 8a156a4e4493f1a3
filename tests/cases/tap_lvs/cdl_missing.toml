about = "no CDL where the check looks"
cell = "inv_x1"
expect = "error"
netlist = "missing"
