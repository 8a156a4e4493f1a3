from ..layout.mos import draw_column
from ..template import T, rule
from .base import Mos, sites_for, start
from .inverter import Stage, centred, draw_pair, draw_sources, output_pin, row_length


def tie(name):
    """tiehi and tielo: the output device's gate is held by a diode-connected device of the other type.

    tiehi holds the PMOS gate low through a diode-connected NMOS, tielo holds the NMOS gate high through a
    diode-connected PMOS, so that no gate is tied straight to a rail.
    """
    high = name == "tiehi"
    length = row_length(1)
    design = start(name, sites_for(length))
    canvas = design.canvas
    pair = draw_pair(design, centred(design, length), 1)
    half = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    pad = rule("V1.a") // 2 + rule("V1.c1")
    draw_sources(design, pair, pair.nmos.column(0))

    # DRAINS: THE DIODE'S TO ITS OWN GATE CONTACT, THE OUTPUT'S DOWN OR UP TO THE VIA ROW
    drain = pair.nmos.column(1)
    if high:
        diode_top = pair.nmos_gate_y + half + endcap
        draw_column(canvas, drain, pair.n_contacts, pair.n_low, diode_top)
        canvas.box("Metal1.drawing", pair.gate_x - half, pair.gate_bottom, drain + half, diode_top)
        draw_column(canvas, drain, pair.p_contacts, T.via_row - pad, pair.p_high)
    else:
        diode_bottom = pair.pmos_gate_y - half - endcap
        draw_column(canvas, drain, pair.p_contacts, diode_bottom, pair.p_high)
        canvas.box("Metal1.drawing", pair.gate_x - half, diode_bottom, drain + half, pair.gate_top)
        draw_column(canvas, drain, pair.n_contacts, pair.n_low, T.via_row + pad)
    output = "L_HI" if high else "L_LO"
    output_pin(design, output, Stage(pair.gate_x, [drain], pair.nmos.x1))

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
