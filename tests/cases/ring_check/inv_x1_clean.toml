about = "inv_x1 as generated"
cell = "inv_x1"
expect = "pass"
