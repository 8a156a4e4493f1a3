from ..cells.base import obstruction
from ..template import T

SITE = "MesoSite"
HYBRID = "MesoHybrid"
KIT_SITE_HEIGHT = 3780  # CoreSite of the kit's cells


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return "RECT " + " ".join(um(v) for v in box) + " ;"


def sites():
    width, height = um(T.site_width), um(T.height)
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {width} BY {height} ;\nEND {SITE}\n\n"
            f"SITE {HYBRID}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  ROWPATTERN CoreSite N {SITE} FS ;\n"
            f"  SIZE {width} BY {um(KIT_SITE_HEIGHT + T.height)} ;\nEND {HYBRID}\n\nEND LIBRARY\n")


def gate_area(design, pin):
    """Gate oxide area on an input pin in um2, all fingers of every device whose gate it is."""
    return sum(mos.width * mos.length for mos in design.devices if mos.gate == pin) * 1e-6


def lef(design):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {design.name}", f"  CLASS {design.lef_class} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {design.name} 0 0 ;",
             f"  SIZE {um(design.width)} BY {um(T.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in sorted(design.pins, key=lambda pin: design.ports.index(pin.name)):
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        area = gate_area(design, pin.name) if pin.direction == "INPUT" else 0
        if area:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area:.4f} LAYER Metal1 ;"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {pin.layer} ;"]
        lines += [f"        {rect(box)}" for box in pin.boxes]
        lines += ["    END", f"  END {pin.name}"]
    lines.append("  OBS")
    for layer in ("Metal1", "Metal2"):
        boxes = obstruction(design, layer)
        if boxes or layer == "Metal1":
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {design.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
