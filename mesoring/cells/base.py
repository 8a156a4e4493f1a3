from dataclasses import dataclass, field

import klayout.db as db

from ..layout.canvas import Canvas
from ..layout.frame import draw_frame
from ..template import T, rule


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int  # nm, all fingers together
    fingers: int
    length: int


@dataclass
class Tap:
    name: str
    tie: str
    body: str
    model: str
    area: float  # um2
    perimeter: float  # um


@dataclass
class Pin:
    name: str
    direction: str  # INPUT, OUTPUT, INOUT
    use: str  # SIGNAL, POWER, GROUND
    layer: str
    boxes: list


@dataclass
class Design:
    """A drawn cell with the device list its schematic is written from."""

    name: str
    width: int
    canvas: Canvas
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    ports: list = field(default_factory=list)  # schematic order, as the kit's cells
    verilog: str = ""
    lef_class: str = "CORE"
    solid: bool = False  # tap regions without holes (fill)

    @property
    def area_um2(self):
        return self.width * T.height * 1e-6


def ring_figures(width, solid=False):
    """Area and perimeter of the ptap and ntap rings from the template's numbers, not from drawn shapes."""
    bar = T.tap_bar
    ptap_outer = (width + bar, T.ptap_middle + T.middle_bar + bar // 2)
    ptap_inner = (width - bar, T.ptap_middle - bar // 2)
    ntap_outer = (width + bar, T.height + bar // 2 - T.ntap_middle)
    ntap_inner = (width - bar, T.height - bar // 2 - T.ntap_middle - T.middle_bar)
    if solid:
        ptap_inner = ntap_inner = (0, 0)
    figures = {}
    for name, outer, inner in (("ptap1", ptap_outer, ptap_inner), ("ntap1", ntap_outer, ntap_inner)):
        area = (outer[0] * outer[1] - inner[0] * inner[1]) * 1e-6
        perimeter = 2 * (sum(outer) + sum(inner)) * 1e-3
        figures[name] = (round(area, 6), round(perimeter, 6))
    return figures


def start(name, sites, solid=False):
    """A new design with the template frame drawn and the ring taps listed."""
    width = sites * T.site_width
    canvas = Canvas(name)
    rails = draw_frame(canvas, width, solid)
    design = Design(name, width, canvas, solid=solid)
    design.pins.append(Pin("VDD", "INOUT", "POWER", "Metal1", [rails["VDD"]]))
    design.pins.append(Pin("VSS", "INOUT", "GROUND", "Metal1", [rails["VSS"]]))
    figures = ring_figures(width, solid)
    design.taps.append(Tap("R0", "VSS", "sub!", "ptap1", *figures["ptap1"]))
    design.taps.append(Tap("R1", "VDD", "well", "ntap1", *figures["ntap1"]))
    return design


def signal_pin(design, name, direction, x, pad_x0, pad_x1, y=None, landing=True):
    """A Metal2 pin on track x with its Via1 on the via row (or at y) and a Metal1 landing pad.

    Without landing, only the Metal2 is drawn, for a pin on a Metal2 bar that has its own vias.
    """
    canvas = design.canvas
    y = T.via_row if y is None else y
    half_via = rule("V1.a") // 2
    pad_y = half_via + rule("V1.c1")
    if landing:
        canvas.box("Metal1.drawing", min(pad_x0, x - half_via - rule("V1.c")), y - pad_y,
                   max(pad_x1, x + half_via + rule("V1.c")), y + pad_y)
        canvas.box("Via1.drawing", x - half_via, y - half_via, x + half_via, y + half_via)
    half_pin = T.pin_width // 2
    box = (x - half_pin, y - T.pin_length // 2, x + half_pin, y + T.pin_length // 2)
    canvas.box("Metal2.drawing", *box)
    canvas.box("Metal2.pin", *box)
    canvas.label("Metal2.text", name, x, y)
    design.pins.append(Pin(name, direction, "SIGNAL", "Metal2", [box]))


def sites_for(length):
    """Sites that hold a diffusion of this length with the template's margins on both sides."""
    need = length + 2 * T.device_margin
    return -(-need // T.site_width)


def obstruction(design, layer="Metal1"):
    """Every shape of a metal layer that is not a pin, as rectangles."""
    metal = design.canvas.merged(f"{layer}.drawing")
    for pin in design.pins:
        if pin.layer == layer:
            for box in pin.boxes:
                metal -= db.Region(db.Box(*box))
    boxes = []
    for polygon in metal.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise ValueError(f"{design.name}: {layer} is not rectilinear near {polygon.bbox()}")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes
