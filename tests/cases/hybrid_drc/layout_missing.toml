about = "no GDS where the check looks"
cells = ["inv_x1"]
layout = "missing"
expect = "error"
