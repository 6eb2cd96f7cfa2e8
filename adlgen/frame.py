from . import template


def rings(canvas, rules, ring, width):
    """The two guard rings of a block of the given width: ptap around the NMOS region on VSS and
    ntap around the PMOS region on VDD, each bar whole and centred on the frame's edge, and the
    NWell carried past the n+ ring by NW.e."""
    for bar in ring_bars(ring, width, template.VSS_RAIL_Y, template.NMOS_RING_TOP_Y):
        canvas.box("Activ", *bar)
        canvas.box("Metal1", *bar, net="VSS")
        grown = rules.psd_over_ptap
        canvas.box("pSD", bar[0] - grown, bar[1] - grown, bar[2] + grown, bar[3] + grown)
    ring_contacts(canvas, rules, ring, width, template.VSS_RAIL_Y, template.NMOS_RING_TOP_Y,
                  template.NMOS_ROW_PITCH)

    for bar in ring_bars(ring, width, template.PMOS_RING_BOTTOM_Y, template.VDD_RAIL_Y):
        canvas.box("Activ", *bar)
        canvas.box("Metal1", *bar, net="VDD")
    ring_contacts(canvas, rules, ring, width, template.PMOS_RING_BOTTOM_Y, template.VDD_RAIL_Y,
                  template.PMOS_ROW_PITCH)

    well = ring / 2 + rules.well_over_ntap
    canvas.box("NWell", -well, template.NWELL_EDGE_Y, width + well, template.VDD_RAIL_Y + well)


def ring_bars(ring, width, bottom, top):
    half = ring / 2
    return [
        (-half, bottom - half, width + half, bottom + half),
        (-half, top - half, width + half, top + half),
        (-half, bottom - half, half, top + half),
        (width - half, bottom - half, width + half, top + half),
    ]


def ring_contacts(canvas, rules, ring, width, bottom, top, row_pitch):
    # contacts sit on one grid in every cell, so abutted bars overlap contact for contact
    pitch = template.TAP_PITCH
    reach = ring / 2 - rules.activ_over_cont - rules.cont / 2
    places = set()
    count = int(round(width / pitch))
    for index in range(count + 1):
        x = round(index * pitch, 4)
        places.add((x, bottom))
        places.add((x, top))
    rows = int(round((top - bottom) / row_pitch))
    for index in range(rows + 1):
        y = round(bottom + index * row_pitch, 4)
        places.add((0.0, y))
        places.add((width, y))
    for x, y in sorted(places):
        if -reach - 1e-6 <= x <= width + reach + 1e-6:
            canvas.centred("Cont", x, y, rules.cont, rules.cont)
