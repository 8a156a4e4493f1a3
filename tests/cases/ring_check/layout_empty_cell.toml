about = "a readable GDS whose top cell holds only the rails, with no tap region at all"
cell = "inv_x1"
expect = "fail"
says = ["ring.no_ptap", "ring.no_ntap"]
keep_only = ["Metal1.drawing", "Metal1.text", "prBoundary.boundary"]
