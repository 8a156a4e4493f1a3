about = "inv_x1 drawn with the frame's earlier contact phase: rail contacts at x = 0.48 k and side-bar contacts from the rail line"
cells = ["inv_x1"]
expect = "fail"
says = ["Cnt.b@VDD", "Cnt.b@VSS"]
[template]
rail_contact_phase = 0
strap_contact_start = 0
