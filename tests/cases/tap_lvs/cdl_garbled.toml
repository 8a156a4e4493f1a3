about = "a CDL file of random bytes"
cell = "inv_x1"
expect = "error"
netlist = "garbled"
