from ..layout.mos import FingerRow, contact_centres, draw_column, draw_gate_strap, draw_row
from ..template import T, rule
from .base import Mos, signal_pin, sites_for, start

DRIVES = (1, 4)


def pin_track(design, low, high, centre):
    """The Metal2 track nearest centre whose landing pad lies within [low, high]."""
    reach = rule("V1.a") // 2 + rule("V1.c")
    tracks = [x for x in range(T.pin_pitch, design.width, T.pin_pitch) if low <= x - reach and x + reach <= high]
    if not tracks:
        raise ValueError(f"{design.name}: no Metal2 track between {low} and {high}")
    return min(tracks, key=lambda x: (abs(x - centre), x))


def inverter(drive):
    """inv_xN: N fingers of the kit's inv_1 pair, gates joined in poly inside each ring."""
    name = f"inv_x{drive}"
    fingers = drive
    probe = FingerRow(0, fingers, T.nmos_bottom, T.nmos_width)
    design = start(name, sites_for(probe.length))
    canvas = design.canvas
    width = design.width
    x0 = (width - probe.length) // 2 // rule("grid") * rule("grid")
    nmos = FingerRow(x0, fingers, T.nmos_bottom, T.nmos_width)
    pmos = FingerRow(x0, fingers, T.pmos_bottom, T.pmos_width)
    half = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    spacing = rule("M1.b")

    # GATES: POLY STRAPS INSIDE EACH RING, CONTACTED ABOVE COLUMN 0
    nmos_gate_y = T.nmos_gate_contact + half
    pmos_gate_y = T.pmos_gate_contact + half
    draw_row(canvas, nmos, nmos_gate_y)
    draw_row(canvas, pmos, pmos_gate_y)
    a_x = draw_gate_strap(canvas, nmos, nmos_gate_y)
    draw_gate_strap(canvas, pmos, pmos_gate_y)
    a_bottom = nmos_gate_y - half - endcap
    a_top = pmos_gate_y + half + endcap
    canvas.box("Metal1.drawing", a_x - half, a_bottom, a_x + half, a_top)

    # SOURCE AND DRAIN COLUMNS
    enclosure = rule("Cnt.c")
    n_contacts = contact_centres(nmos.bottom + enclosure, nmos.top - enclosure)
    p_contacts = contact_centres(max(pmos.bottom + enclosure, a_top + spacing + endcap), pmos.top - enclosure)
    n_low = n_contacts[0] - half - endcap
    n_high = n_contacts[-1] + half + endcap
    p_low = p_contacts[0] - half - endcap
    p_high = p_contacts[-1] + half + endcap
    if n_high + spacing > a_bottom:
        raise ValueError(f"{name}: NMOS source metal runs into the gate contact")
    drains = []
    for k in range(fingers + 1):
        x = nmos.column(k)
        if k % 2 == 0:
            draw_column(canvas, x, n_contacts, 0, n_high)
            draw_column(canvas, x, p_contacts, p_low, T.height)
        else:
            draw_column(canvas, x, n_contacts + p_contacts, n_low, p_high)
            drains.append(x)

    # PINS: A ON THE FIRST TRACK, Y ON THE TRACK NEAREST THE DRAIN BAR
    y_low = drains[0] - half
    y_high = drains[-1] + half
    signal_pin(design, "A", "INPUT", T.pin_pitch, a_x + half, a_x + half)
    y_x = pin_track(design, a_x + half + spacing, width - half - spacing, (y_low + y_high) // 2)
    signal_pin(design, "Y", "OUTPUT", y_x, y_low, y_high)

    design.devices = [
        Mos("MN0", "Y", "A", "VSS", "sub!", "sg13_lv_nmos", T.nmos_width * fingers, fingers, T.gate_length),
        Mos("MP0", "Y", "A", "VDD", "well", "sg13_lv_pmos", T.pmos_width * fingers, fingers, T.gate_length),
    ]
    design.verilog = "not (Y, A);"
    design.ports = ["Y", "A", "VDD", "VSS"]
    return design
