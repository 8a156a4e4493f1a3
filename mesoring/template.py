"""The MesoSite template: every fixed number of the cells, in nm, with the kit rule that sets it.

doc/template.rst carries the same table; tests/test_template.py holds the two equal.
"""
from dataclasses import dataclass
from functools import lru_cache

from . import kit

# Rules that the kit's rule table leaves out, with the value of the kit's layout rules
MISSING_RULES = {
    "M2.c1": 50,  # Metal2 endcap enclosure of Via1
}


def rule(name):
    if name in MISSING_RULES:
        return MISSING_RULES[name]
    return kit.rule_nm(name)


@dataclass(frozen=True)
class Item:
    name: str
    value: int  # nm
    source: str  # kit rule or reason


@lru_cache(maxsize=None)
def table():
    items = []

    def put(name, value, source):
        if value % rule("grid"):
            raise ValueError(f"template item {name} = {value} nm is off the {rule('grid')} nm grid")
        items.append(Item(name, value, source))
        return value

    # SITE AND RAILS
    site_width = put("site_width", 480, "Metal2 pitch of the kit's tech LEF (CoreSite width)")
    track = put("track", 420, "Metal1 pitch of the kit's tech LEF")
    tracks = 12
    height = put("height", tracks * track, "12 Metal1 tracks; the rings fit, so no 13th track")
    put("rail_width", 440, "the kit's rail and follow-pin width")
    put("pin_width", 200, "Metal2 WIDTH of the kit's tech LEF (M2.a)")
    put("pin_pitch", site_width, "Metal2 tracks at x = 0.48 k, offset 0")

    # RINGS
    bar = put("tap_bar", rule("Cnt.a") + 2 * rule("Cnt.c"), "Cnt.a + 2 Cnt.c: a contacted bar")
    middle_bar = put("middle_bar", rule("Act.a"), "Act.a: the middle bars carry no contact")
    tap_psd = put("tap_psd_enclosure", rule("pSD.c1"), "pSD.c1")
    contact_pitch = put("contact_pitch", rule("Cnt.a") + rule("Cnt.b"), "Cnt.a + Cnt.b")
    put("rail_contact_phase", site_width // 2,
        "rail contacts at x = 0.24 + 0.48 k, where the kit's cells tap their rails (Cnt.b in MesoHybrid rows)")
    put("strap_contact_start", contact_pitch, "side-bar contacts start one contact pitch from the rail line")

    # NMOS STACK, FROM THE VSS RAIL UP
    ptap_bottom_top = bar // 2
    psd_bottom_top = ptap_bottom_top + tap_psd
    nmos_bottom = put("nmos_bottom", psd_bottom_top + rule("pSD.j"),
                      "pSD.j from the bottom pSD band (bar/2 + pSD.c1)")
    nmos_width = put("nmos_width", 740, "the kit's inv_1 NMOS finger")
    nmos_top = nmos_bottom + nmos_width
    nmos_gate_contact = put("nmos_gate_contact", nmos_top + rule("Cnt.e"), "Cnt.e above the NMOS")
    ptap_middle = put("ptap_middle", nmos_gate_contact + rule("Cnt.a") + rule("Cnt.e"),
                      "Cnt.e above the gate contact (Gat.d is met with it)")
    ptap_middle_top = ptap_middle + middle_bar
    put("psd_middle_width", rule("pSD.a"), "pSD.a over the ptap middle bar")

    # WELL AND PMOS STACK
    nwell_edge = put("nwell_edge", ptap_middle_top + rule("NW.f"), "NW.f above the ptap middle bar")
    ntap_middle = put("ntap_middle", nwell_edge + rule("NW.e"), "NW.e above the NWell edge")
    pmos_gate_contact = put("pmos_gate_contact", ntap_middle + middle_bar + rule("Cnt.e"),
                            "Cnt.e above the ntap middle bar")
    pmos_bottom = put("pmos_bottom", pmos_gate_contact + rule("Cnt.a") + rule("Cnt.e"),
                      "Cnt.e above the gate contact")
    pmos_width = put("pmos_width", 1120, "the kit's inv_1 PMOS finger")
    put("gate_length", rule("Gat.a1"), "Gat.a1 and Gat.a2")
    put("nwell_overhang", rule("NW.e"), "NW.e around the ntap bars")

    # FINGERS, ACROSS THE CELL
    put("finger_pitch", rule("Cnt.a") + 2 * rule("Cnt.f") + rule("Gat.a1"), "Cnt.a + 2 Cnt.f + Gat.a1")
    put("device_margin", bar // 2 + tap_psd + rule("pSD.d"),
        "bar/2 + pSD.c1 + pSD.d from the cell edge to N+ or P+ Activ")

    # PINS AND MIDDLE CROSSINGS
    put("via_row", nwell_edge, "Via1 of each pin centred on the NWell edge, between the middle bars")
    put("pin_length", 5 * track // 2 - (5 * track // 2) % rule("grid"), "two and a half Metal1 tracks of Metal2")

    names = [item.name for item in items]
    assert len(names) == len(set(names))
    return {item.name: item for item in items}


def value(name):
    return table()[name].value


@dataclass(frozen=True)
class Template:
    """Derived positions that the generator draws from, all in nm."""

    def __getattr__(self, name):
        return value(name)


T = Template()
