import klayout.db as db

from ..template import T, rule


def ring(outer, inner=None):
    """A ring region, or the solid outer box where inner is None."""
    region = db.Region(db.Box(*outer))
    return region if inner is None else region - db.Region(db.Box(*inner))


def ptap_ring(width, solid=False):
    half = T.tap_bar // 2
    top = T.ptap_middle + T.middle_bar
    return ring((-half, -half, width + half, top), None if solid else (half, half, width - half, T.ptap_middle))


def ntap_ring(width, solid=False):
    half = T.tap_bar // 2
    bottom = T.ntap_middle
    return ring((-half, bottom, width + half, T.height + half),
                None if solid else (half, bottom + T.middle_bar, width - half, T.height - half))


def strap_contacts(top_limit, rail_y, direction):
    """Contact centres up (or down) an edge bar, from one contact pitch off the rail."""
    centres = []
    y = rail_y + direction * T.strap_contact_start
    half = rule("Cnt.a") // 2
    while (direction > 0 and y + half <= top_limit) or (direction < 0 and y - half >= top_limit):
        centres.append(y)
        y += direction * T.contact_pitch
    return centres


def contact(canvas, x, y):
    half = rule("Cnt.a") // 2
    canvas.box("Cont.drawing", x - half, y - half, x + half, y + half)


def draw_frame(canvas, width, solid=False):
    """Rails, rings and their straps, wells, implants, tap recognition and boundary; returns the rail boxes.

    A solid frame (the fill cell) has no holes in its tap regions and no device band.
    """
    height = T.height
    half_rail = T.rail_width // 2
    half_bar = T.tap_bar // 2
    half_cont = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    enclosure = rule("Cnt.c")

    # BOUNDARY AND RAILS
    canvas.box("prBoundary.boundary", 0, 0, width, height)
    rails = {}
    for net, y in (("VSS", 0), ("VDD", height)):
        rails[net] = (0, y - half_rail, width, y + half_rail)
        canvas.box("Metal1.drawing", *rails[net])
        canvas.box("Metal1.pin", *rails[net])
        canvas.label("Metal1.text", net, width // 2, y)

    # RINGS
    ptap = ptap_ring(width, solid)
    ntap = ntap_ring(width, solid)
    canvas.region("Activ.drawing", ptap)
    canvas.region("Activ.drawing", ntap)

    # RAIL CONTACTS ON THE OUTER BARS, ONE A SITE IN THE KIT'S PHASE
    for x in range(T.rail_contact_phase, width, T.site_width):
        contact(canvas, x, 0)
        contact(canvas, x, height)

    # EDGE STRAPS: CONTACTS UP EACH VERTICAL BAR, METAL1 DOWN TO THE RAIL
    ptap_top = T.ptap_middle + T.middle_bar - enclosure
    ntap_bottom = T.ntap_middle + enclosure
    up = strap_contacts(ptap_top, 0, +1)
    down = strap_contacts(ntap_bottom, height, -1)
    for x in (0, width):
        for y in up + down:
            contact(canvas, x, y)
        canvas.box("Metal1.drawing", x - half_cont, -half_rail, x + half_cont, up[-1] + half_cont + endcap)
        canvas.box("Metal1.drawing", x - half_cont, down[-1] - half_cont - endcap, x + half_cont, height + half_rail)

    # IMPLANTS: pSD AROUND THE PTAP RING AND OVER THE PMOS BAND, NEVER nSD
    tap_psd = T.tap_psd_enclosure
    psd_top = T.ptap_middle - tap_psd + T.psd_middle_width
    psd_hole = (half_bar + tap_psd, half_bar + tap_psd, width - half_bar - tap_psd, T.ptap_middle - tap_psd)
    canvas.region("pSD.drawing", ring(
        (-half_bar - tap_psd, -half_bar - tap_psd, width + half_bar + tap_psd, psd_top), None if solid else psd_hole))
    if not solid:
        canvas.box("pSD.drawing", half_bar + tap_psd, T.ntap_middle + T.middle_bar + tap_psd,
                   width - half_bar - tap_psd, height - half_bar - tap_psd)

    # WELL
    overhang = half_bar + T.nwell_overhang
    canvas.box("NWell.drawing", -overhang, T.nwell_edge, width + overhang, height + overhang)

    # TAP RECOGNITION FOR THE KIT'S LVS: SUBSTRATE MARKER ON THE PTAP RING ONLY, SO THAT NO GATE IS UNDER IT
    canvas.region("Substrate.drawing", ptap)
    canvas.label("TEXT.drawing", "sub!", width // 2, T.ptap_middle + T.middle_bar // 2)
    canvas.label("TEXT.drawing", "well", width // 2, T.ntap_middle + T.middle_bar // 2)

    return rails
