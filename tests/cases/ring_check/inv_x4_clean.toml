about = "inv_x4 as generated"
cell = "inv_x4"
expect = "pass"
