from ..template import T, rule
from .base import Mos, signal_pin, sites_for, start
from .inverter import centred, draw_stage, output_pin, row_length

# name: (first-stage fingers, second-stage fingers, PMOS finger width in nm)
BUFFERS = {
    "buf_x2": (1, 2, T.pmos_width),
    "buf_x8": (3, 8, T.pmos_width),
    "clkbuf_x4": (1, 4, 1600),
    "clkbuf_x16": (5, 16, 1600),
}


def buffer(name):
    """Two inverting stages on separate diffusions, the first one's drains joined to the second one's gates."""
    first, second, pmos_width = BUFFERS[name]
    gap = rule("Act.b")
    length = row_length(first) + gap + row_length(second)
    design = start(name, sites_for(length))
    x0 = centred(design, length)
    one = draw_stage(design, x0, first, pmos_width)
    two = draw_stage(design, one.right + gap, second, pmos_width)

    # INNER NET ON THE VIA ROW, OVER THE FIRST STAGE'S SOURCE COLUMNS
    half = rule("Cnt.a") // 2
    pad = rule("V1.a") // 2 + rule("V1.c1")
    design.canvas.box("Metal1.drawing", one.drains[0] - half, T.via_row - pad, two.gate_x + half, T.via_row + pad)

    # PINS
    signal_pin(design, "A", "INPUT", T.pin_pitch, one.gate_x + half, one.gate_x + half)
    output_pin(design, "X", two)

    nmos, pmos = T.nmos_width, pmos_width
    design.devices = [
        Mos("MN0", "net1", "A", "VSS", "sub!", "sg13_lv_nmos", nmos * first, first, T.gate_length),
        Mos("MP0", "net1", "A", "VDD", "well", "sg13_lv_pmos", pmos * first, first, T.gate_length),
        Mos("MN1", "X", "net1", "VSS", "sub!", "sg13_lv_nmos", nmos * second, second, T.gate_length),
        Mos("MP1", "X", "net1", "VDD", "well", "sg13_lv_pmos", pmos * second, second, T.gate_length),
    ]
    design.verilog = "buf (X, A);"
    design.ports = ["X", "A", "VDD", "VSS"]
    return design
