from dataclasses import dataclass

from ..template import T, rule
from .frame import contact


@dataclass
class FingerRow:
    """A MOS diffusion with its gates: columns of source and drain between gate fingers."""

    x0: int
    fingers: int
    bottom: int
    width: int

    @property
    def top(self):
        return self.bottom + self.width

    @property
    def length(self):
        return 2 * rule("Cnt.c") + rule("Cnt.a") + self.fingers * T.finger_pitch

    @property
    def x1(self):
        return self.x0 + self.length

    def column(self, k):
        """Centre of source/drain column k (0 .. fingers)."""
        return self.x0 + rule("Cnt.c") + rule("Cnt.a") // 2 + k * T.finger_pitch

    def gate(self, k):
        left = self.x0 + rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f") + k * T.finger_pitch
        return left, left + T.gate_length


def contact_centres(low, high):
    """Contact centres from low upward at Cnt.a + Cnt.b pitch, all within [low, high]."""
    half = rule("Cnt.a") // 2
    centres = []
    y = low + half
    while y + half <= high:
        centres.append(y)
        y += T.contact_pitch
    return centres


def draw_row(canvas, row, gate_reach):
    """Diffusion and gate fingers; gate_reach is the y that the gates run to on the contact side."""
    canvas.box("Activ.drawing", row.x0, row.bottom, row.x1, row.top)
    endcap = rule("Gat.c")
    for k in range(row.fingers):
        left, right = row.gate(k)
        if gate_reach > row.top:
            canvas.box("GatPoly.drawing", left, row.bottom - endcap, right, gate_reach)
        else:
            canvas.box("GatPoly.drawing", left, gate_reach, right, row.top + endcap)


def draw_gate_strap(canvas, row, contact_y, contacts=None):
    """Poly strap joining every gate, contacted at each x of contacts (default: once above column 0)."""
    half = rule("Cnt.a") // 2
    pad = half + rule("Cnt.d")
    contacts = contacts or [row.column(0)]
    left = min(contacts[0] - pad, row.gate(0)[0])
    right = max(contacts[-1] + pad, row.gate(row.fingers - 1)[1])
    canvas.box("GatPoly.drawing", left, contact_y - pad, right, contact_y + pad)
    for x in contacts:
        contact(canvas, x, contact_y)
    return contacts[0]


def draw_column(canvas, x, centres, low, high):
    """Contacts at the given centres and a Metal1 strip from low to high over them."""
    half = rule("Cnt.a") // 2
    for y in centres:
        contact(canvas, x, y)
    canvas.box("Metal1.drawing", x - half, low, x + half, high)
