about = "a GDS file of random bytes"
cell = "inv_x1"
expect = "error"
layout = "garbled"
