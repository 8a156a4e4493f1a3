from ..layout.mos import FingerRow, contact_centres, draw_column, draw_gate_strap, draw_row
from ..template import T, rule
from .base import Mos, sites_for, start
from .inverter import Stage, centred, output_pin, row_length


def tie(name):
    """tiehi and tielo: the output device's gate is held by a diode-connected device of the other type.

    tiehi holds the PMOS gate low through a diode-connected NMOS, tielo holds the NMOS gate high through a
    diode-connected PMOS, so that no gate is tied straight to a rail.
    """
    high = name == "tiehi"
    length = row_length(1)
    design = start(name, sites_for(length))
    canvas = design.canvas
    x0 = centred(design, length)
    nmos = FingerRow(x0, 1, T.nmos_bottom, T.nmos_width)
    pmos = FingerRow(x0, 1, T.pmos_bottom, T.pmos_width)
    half = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    spacing = rule("M1.b")
    pad = rule("V1.a") // 2 + rule("V1.c1")

    # GATES: BOTH ON THE HOLD NET
    nmos_gate_y = T.nmos_gate_contact + half
    pmos_gate_y = T.pmos_gate_contact + half
    draw_row(canvas, nmos, nmos_gate_y)
    draw_row(canvas, pmos, pmos_gate_y)
    gate_x = draw_gate_strap(canvas, nmos, nmos_gate_y)
    draw_gate_strap(canvas, pmos, pmos_gate_y)
    gate_bottom = nmos_gate_y - half - endcap
    gate_top = pmos_gate_y + half + endcap
    canvas.box("Metal1.drawing", gate_x - half, gate_bottom, gate_x + half, gate_top)

    # SOURCES TO THE RAILS
    enclosure = rule("Cnt.c")
    n_contacts = contact_centres(nmos.bottom + enclosure, nmos.top - enclosure)
    p_contacts = contact_centres(max(pmos.bottom + enclosure, gate_top + spacing + endcap), pmos.top - enclosure)
    n_low = n_contacts[0] - half - endcap
    n_high = n_contacts[-1] + half + endcap
    p_low = p_contacts[0] - half - endcap
    p_high = p_contacts[-1] + half + endcap
    source = nmos.column(0)
    draw_column(canvas, source, n_contacts, 0, n_high)
    draw_column(canvas, source, p_contacts, p_low, T.height)

    # DRAINS: THE DIODE'S TO ITS OWN GATE CONTACT, THE OUTPUT'S DOWN OR UP TO THE VIA ROW
    drain = nmos.column(1)
    if high:
        diode_top = nmos_gate_y + half + endcap
        draw_column(canvas, drain, n_contacts, n_low, diode_top)
        canvas.box("Metal1.drawing", gate_x - half, gate_bottom, drain + half, diode_top)
        draw_column(canvas, drain, p_contacts, T.via_row - pad, p_high)
    else:
        diode_bottom = pmos_gate_y - half - endcap
        draw_column(canvas, drain, p_contacts, diode_bottom, p_high)
        canvas.box("Metal1.drawing", gate_x - half, diode_bottom, drain + half, gate_top)
        draw_column(canvas, drain, n_contacts, n_low, T.via_row + pad)
    output = "L_HI" if high else "L_LO"
    output_pin(design, output, Stage(gate_x, [drain], nmos.x1))

    if high:
        design.devices = [
            Mos("MN0", "net1", "net1", "VSS", "sub!", "sg13_lv_nmos", T.nmos_width, 1, T.gate_length),
            Mos("MP0", output, "net1", "VDD", "well", "sg13_lv_pmos", T.pmos_width, 1, T.gate_length),
        ]
        design.verilog = "buf (L_HI, 1'b1);"
    else:
        design.devices = [
            Mos("MN0", output, "net1", "VSS", "sub!", "sg13_lv_nmos", T.nmos_width, 1, T.gate_length),
            Mos("MP0", "net1", "net1", "VDD", "well", "sg13_lv_pmos", T.pmos_width, 1, T.gate_length),
        ]
        design.verilog = "buf (L_LO, 1'b0);"
    design.ports = [output, "VDD", "VSS"]
    return design


def fill():
    """One site of solid ptap and ntap, so that a row of fill keeps the rings of its neighbours closed."""
    design = start("fill", 1, solid=True)
    design.lef_class = "CORE SPACER"
    design.ports = ["VDD", "VSS"]
    return design
