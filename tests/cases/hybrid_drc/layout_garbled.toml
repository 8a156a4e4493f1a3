about = "a GDS of random bytes"
cells = ["inv_x1"]
layout = "garbled"
expect = "error"
