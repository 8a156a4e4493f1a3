from dataclasses import dataclass

from ..layout.mos import FingerRow, contact_centres, draw_column, draw_gate_strap, draw_row
from ..template import T, rule
from .base import Mos, signal_pin, sites_for, start

DRIVES = (1, 4)


@dataclass
class Stage:
    """An inverting stage as drawn: its Metal1 gate column and drain columns."""

    gate_x: int
    drains: list
    right: int  # right edge of the diffusions


def row_length(fingers):
    return FingerRow(0, fingers, T.nmos_bottom, T.nmos_width).length


def pin_track(design, low, high, centre):
    """The Metal2 track nearest centre whose landing pad lies within [low, high]."""
    reach = rule("V1.a") // 2 + rule("V1.c")
    tracks = [x for x in range(T.pin_pitch, design.width, T.pin_pitch) if low <= x - reach and x + reach <= high]
    if not tracks:
        raise ValueError(f"{design.name}: no Metal2 track between {low} and {high}")
    return min(tracks, key=lambda x: (abs(x - centre), x))


def centred(design, length):
    return (design.width - length) // 2 // rule("grid") * rule("grid")


@dataclass
class Pair:
    """One NMOS and one PMOS finger row with gates drawn and joined; contact rows and Metal1 reach of columns."""

    nmos: FingerRow
    pmos: FingerRow
    gate_x: int
    nmos_gate_y: int
    pmos_gate_y: int
    gate_bottom: int
    gate_top: int
    n_contacts: list
    p_contacts: list
    n_low: int
    n_high: int
    p_low: int
    p_high: int


def draw_pair(design, x0, fingers, pmos_width=T.pmos_width):
    """Diffusions and gates of N fingers from x0, joined by a poly strap inside each ring and in Metal1 across."""
    canvas = design.canvas
    nmos = FingerRow(x0, fingers, T.nmos_bottom, T.nmos_width)
    pmos = FingerRow(x0, fingers, T.pmos_bottom, pmos_width)
    half = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    spacing = rule("M1.b")
    if pmos.top + rule("Gat.c") + rule("Gat.d") > T.height - T.tap_bar // 2:
        raise ValueError(f"{design.name}: a PMOS finger of {pmos_width} nm runs into the ntap ring")

    # GATES: POLY STRAPS INSIDE EACH RING, CONTACTED ABOVE COLUMN 0
    nmos_gate_y = T.nmos_gate_contact + half
    pmos_gate_y = T.pmos_gate_contact + half
    draw_row(canvas, nmos, nmos_gate_y)
    draw_row(canvas, pmos, pmos_gate_y)
    gate_x = draw_gate_strap(canvas, nmos, nmos_gate_y)
    draw_gate_strap(canvas, pmos, pmos_gate_y)
    gate_bottom = nmos_gate_y - half - endcap
    gate_top = pmos_gate_y + half + endcap
    canvas.box("Metal1.drawing", gate_x - half, gate_bottom, gate_x + half, gate_top)

    # CONTACT ROWS OF THE COLUMNS
    enclosure = rule("Cnt.c")
    n_contacts = contact_centres(nmos.bottom + enclosure, nmos.top - enclosure)
    p_contacts = contact_centres(max(pmos.bottom + enclosure, gate_top + spacing + endcap), pmos.top - enclosure)
    n_high = n_contacts[-1] + half + endcap
    if n_high + spacing > gate_bottom:
        raise ValueError(f"{design.name}: NMOS source metal runs into the gate contact")
    return Pair(nmos, pmos, gate_x, nmos_gate_y, pmos_gate_y, gate_bottom, gate_top, n_contacts, p_contacts,
                n_contacts[0] - half - endcap, n_high, p_contacts[0] - half - endcap, p_contacts[-1] + half + endcap)


def draw_sources(design, pair, x):
    """A source column: contacts in both rows, Metal1 down to VSS and up to VDD."""
    draw_column(design.canvas, x, pair.n_contacts, 0, pair.n_high)
    draw_column(design.canvas, x, pair.p_contacts, pair.p_low, T.height)


def draw_stage(design, x0, fingers, pmos_width=T.pmos_width):
    """An inverting stage of N fingers of the inv_1 pair, each drain column running from NMOS to PMOS."""
    pair = draw_pair(design, x0, fingers, pmos_width)
    drains = []
    for k in range(fingers + 1):
        x = pair.nmos.column(k)
        if k % 2 == 0:
            draw_sources(design, pair, x)
        else:
            draw_column(design.canvas, x, pair.n_contacts + pair.p_contacts, pair.n_low, pair.p_high)
            drains.append(x)
    return Stage(pair.gate_x, drains, pair.nmos.x1)


def output_pin(design, name, stage):
    """The output on the Metal2 track nearest the stage's drains, its pad joining them all."""
    half = rule("Cnt.a") // 2
    spacing = rule("M1.b")
    low = stage.drains[0] - half
    high = stage.drains[-1] + half
    x = pin_track(design, stage.gate_x + half + spacing, design.width - half - spacing, (low + high) // 2)
    signal_pin(design, name, "OUTPUT", x, low, high)


def inverter(drive):
    """inv_xN: N fingers of the kit's inv_1 pair."""
    name = f"inv_x{drive}"
    length = row_length(drive)
    design = start(name, sites_for(length))
    stage = draw_stage(design, centred(design, length), drive)

    # PINS: A ON THE FIRST TRACK, Y ON THE TRACK NEAREST THE DRAIN BAR
    half = rule("Cnt.a") // 2
    signal_pin(design, "A", "INPUT", T.pin_pitch, stage.gate_x + half, stage.gate_x + half)
    output_pin(design, "Y", stage)

    design.devices = [
        Mos("MN0", "Y", "A", "VSS", "sub!", "sg13_lv_nmos", T.nmos_width * drive, drive, T.gate_length),
        Mos("MP0", "Y", "A", "VDD", "well", "sg13_lv_pmos", T.pmos_width * drive, drive, T.gate_length),
    ]
    design.verilog = "not (Y, A);"
    design.ports = ["Y", "A", "VDD", "VSS"]
    return design
