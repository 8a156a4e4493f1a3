about = "no GDS where the check looks"
cell = "inv_x1"
expect = "error"
layout = "missing"
