about = "the A pin label removed, so every device and net still pairs up and only the deck's port check fails the cell"
cell = "inv_x1"
expect = "fail"
says = ["netlists differ", "Port mismatch"]
remove_label = "A"
