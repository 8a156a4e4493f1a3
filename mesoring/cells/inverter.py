from dataclasses import dataclass

from ..layout.mos import FingerRow, contact_centres, draw_column, draw_gate_strap, draw_row
from ..template import T, rule
from .base import Mos, signal_pin, sites_for, start

DRIVES = (1, 2, 4, 8, 16)
FEED = 8  # fingers between gate feeds of a long stage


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
    return min(tracks, key=lambda x: (abs(x - centre), -x))


def track_from(x):
    """The first Metal2 track at or right of x."""
    return -(-x // T.pin_pitch) * T.pin_pitch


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


def draw_pair(design, x0, fingers, pmos_width=T.pmos_width, contacts=None):
    """Diffusions and gates of N fingers from x0, joined by a poly strap inside each ring and in Metal1 across.

    The straps are contacted at each x of contacts, by default once above column 0, and every contact
    gets its own Metal1 column across the middle bars.
    """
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
    gate_x = draw_gate_strap(canvas, nmos, nmos_gate_y, contacts)
    draw_gate_strap(canvas, pmos, pmos_gate_y, contacts)
    gate_bottom = nmos_gate_y - half - endcap
    gate_top = pmos_gate_y + half + endcap
    for x in contacts or [gate_x]:
        canvas.box("Metal1.drawing", x - half, gate_bottom, x + half, gate_top)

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


def draw_stage(design, x0, fingers, pmos_width=T.pmos_width, contacts=None, drain_track=None):
    """An inverting stage of N fingers of the inv_1 pair, each drain column running from NMOS to PMOS."""
    pair = draw_pair(design, x0, fingers, pmos_width, contacts)
    drains = []
    for k in range(fingers + 1):
        x = pair.nmos.column(k)
        if k % 2 == 0:
            draw_sources(design, pair, x)
        elif drain_track:
            draw_column(design.canvas, x, pair.n_contacts, pair.n_low, pair.n_high)
            draw_column(design.canvas, x, pair.p_contacts, pair.p_low, pair.p_high)
            drains.append(x)
        else:
            draw_column(design.canvas, x, pair.n_contacts + pair.p_contacts, pair.n_low, pair.p_high)
            drains.append(x)
    if drain_track:
        if len(drains) != 1:
            raise ValueError(f"{design.name}: only a single drain column can step over to a track")
        step_drain(design, pair, drains[0], drain_track)
    return Stage(pair.gate_x, drains, pair.nmos.x1)


def step_drain(design, pair, drain, track):
    """The drain column's middle on another track: across from the NMOS top, up, and back to the PMOS."""
    canvas = design.canvas
    half = rule("Cnt.a") // 2
    width = rule("M1.a")
    left, right = min(drain, track) - half, max(drain, track) + half
    canvas.box("Metal1.drawing", left, pair.n_high - width, right, pair.n_high)
    canvas.box("Metal1.drawing", track - half, pair.n_high - width, track + half, pair.p_low + width)
    canvas.box("Metal1.drawing", left, pair.p_low, right, pair.p_low + width)


def output_pin(design, name, stage):
    """The output on the Metal2 track nearest the stage's drains, its pad joining them all."""
    half = rule("Cnt.a") // 2
    spacing = rule("M1.b")
    low = stage.drains[0] - half
    high = stage.drains[-1] + half
    x = pin_track(design, stage.gate_x + half + spacing, design.width - half - spacing, (low + high) // 2)
    signal_pin(design, name, "OUTPUT", x, low, high)


def via(design, x, y):
    """Via1 with its Metal1 and Metal2 enclosures."""
    half = rule("V1.a") // 2
    canvas = design.canvas
    canvas.box("Via1.drawing", x - half, y - half, x + half, y + half)
    canvas.box("Metal1.drawing", x - half - rule("V1.c"), y - half - rule("V1.c1"),
               x + half + rule("V1.c"), y + half + rule("V1.c1"))
    canvas.box("Metal2.drawing", x - half - rule("M2.c1"), y - half - rule("Mn.c"),
               x + half + rule("M2.c1"), y + half + rule("Mn.c"))


def metal2_bar(design, xs, y):
    """A Metal2 bar along y through a Via1 at each x."""
    for x in xs:
        via(design, x, y)
    half = rule("V1.a") // 2
    design.canvas.box("Metal2.drawing", xs[0] - half - rule("M2.c1"), y - rule("Mn.a") // 2,
                      xs[-1] + half + rule("M2.c1"), y + rule("Mn.a") // 2)


def long_inverter(design, x0, drive):
    """A stage whose straps are fed every FEED fingers, the feeds joined in Metal2 along the via row.

    The output's drain columns then cannot be joined on the via row, so they meet in Metal2 below it,
    on a bar over the NMOS drains that carries the Y pin.
    """
    row = FingerRow(x0, drive, T.nmos_bottom, T.nmos_width)
    feeds = [row.column(k) for k in range(FEED, drive + 1, FEED)]
    stage = draw_stage(design, x0, drive, contacts=[T.pin_pitch] + feeds)

    # INPUT: PIN ON THE FIRST TRACK, FEEDS ON THE VIA ROW
    metal2_bar(design, [T.pin_pitch] + feeds, T.via_row)
    signal_pin(design, "A", "INPUT", T.pin_pitch, T.pin_pitch, T.pin_pitch, landing=False)

    # OUTPUT: EVERY DRAIN ON A BAR ONE PIN LENGTH BELOW THE VIA ROW
    y = T.via_row - T.pin_length
    metal2_bar(design, stage.drains, y)
    centre = (stage.drains[0] + stage.drains[-1]) // 2
    tracks = range(track_from(stage.drains[0]), stage.drains[-1] + 1, T.pin_pitch)
    if not tracks:
        raise ValueError(f"{design.name}: no Metal2 track over the drains")
    track = min(tracks, key=lambda x: (abs(x - centre), -x))
    signal_pin(design, "Y", "OUTPUT", track, track, track, y, landing=False)


def lean_inverter(design, x0, drive):
    """Gate contacts and their Metal1 column on the A track, as far from the drains as the ring allows.

    With one finger the drain column also steps over to the Y track between the NMOS and the PMOS, so
    that the input and output columns that cross the middle bars face each other across three tracks.
    """
    if drive > 1:
        stage = draw_stage(design, x0, drive, contacts=[T.pin_pitch])
        output_pin(design, "Y", stage)
    else:
        track = track_from(FingerRow(x0, drive, T.nmos_bottom, T.nmos_width).column(1))
        draw_stage(design, x0, drive, contacts=[T.pin_pitch], drain_track=track)
        signal_pin(design, "Y", "OUTPUT", track, track, track)
    signal_pin(design, "A", "INPUT", T.pin_pitch, T.pin_pitch, T.pin_pitch)


def inverter(drive):
    """inv_xN: N fingers of the kit's inv_1 pair."""
    name = f"inv_x{drive}"
    length = row_length(drive)
    design = start(name, sites_for(length))
    x0 = centred(design, length)
    if drive >= FEED:
        long_inverter(design, x0, drive)
    else:
        lean_inverter(design, x0, drive)

    design.devices = [
        Mos("MN0", "Y", "A", "VSS", "sub!", "sg13_lv_nmos", T.nmos_width * drive, drive, T.gate_length),
        Mos("MP0", "Y", "A", "VDD", "well", "sg13_lv_pmos", T.pmos_width * drive, drive, T.gate_length),
    ]
    design.verilog = "not (Y, A);"
    design.ports = ["Y", "A", "VDD", "VSS"]
    return design
