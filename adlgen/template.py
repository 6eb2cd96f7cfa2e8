from .kit import KitError, load

# adl block frame, um; doc/template.rst gives the reason for each number. The slice pitch and the
# height are whole multiples of the kit's 0.48 um Metal2 pitch (its tech LEF; a test reads it)
STAGE_PITCH = 5.28
STAGES_PER_SLICE = 4
SLICE_PITCH = round(STAGE_PITCH * STAGES_PER_SLICE, 4)
HEIGHT = 15.36

VSS_RAIL_Y = 0.0
NMOS_RING_TOP_Y = 5.6
NWELL_EDGE_Y = 6.4
PMOS_RING_BOTTOM_Y = 7.2
VDD_RAIL_Y = HEIGHT

# ring contacts: along the top and bottom bars at TAP_PITCH, which divides the stage pitch, so that
# abutted bars overlap contact for contact; up the side bars of each ring at a pitch that divides
# that ring's height
TAP_PITCH = 0.44
NMOS_ROW_PITCH = 0.4
PMOS_ROW_PITCH = 0.48
STRAP_WIDTH = 0.3
DATA_Y = 0.5

TRACK_WIDTH = 0.5
TRACK_PITCH = 0.8
TRACKS = ("PH1", "PH2", "PH3", "PH4")

# greatest parameter values that the frame holds, all at once
ROOM = {
    "ring": 1.0,
    "spacing": 1.2,
    "w": 0.8,
    "fingers": 2,
    "stack": 3,
    "diode_w": 0.8,
    "diode_l": 1.0,
    "load": 15.0,
}

# slices in an array: one, up to 64 (256 stages)
BITS = (1, 64)
ARRAYS = {"adl_array4": "4", "adl_array16": "16"}

DEFAULTS = {
    "ring": "0.6u",
    "spacing": "1.2u",
    "w": "0.3u",
    "fingers": "1",
    "stack": "3",
    "diode_w": "0.3u",
    "diode_l": "0.5u",
    "load": "15f",
}

# the driver: its guard ring and the width of its Vdd/4 NMOS switch, which scales every other
# switch; the greatest width keeps the widest switch's gate chain within three stages
DRIVER_DEFAULTS = {"ring": "0.6u", "w": "4u"}
DRIVER_ROOM = {"w": 12.0}

# the driver's design load: arrays of adl_array16 on one driver, and the phase capacitance that
# one array presents at all-ones data (doc/driver.rst, section Design load)
DESIGN_ARRAYS = 4
ARRAY16_PHASE_FF = 300.0
DESIGN_LOAD_FF = DESIGN_ARRAYS * ARRAY16_PHASE_FF

# the output load is a thin-oxide MOS capacitor from Y to the rail of its input device's type, one
# gate across a strip of this width (um); its gate length is the load over this capacitance per
# gate area (fF/um2), the kit's thin oxide in inversion at the held levels (doc/stage.rst)
LOAD_W = 1.0
LOAD_FF_PER_UM2 = 12.0


def track_y(name):
    """Centre line of a phase track, counted down from the VDD rail."""
    index = TRACKS.index(name)
    return round(HEIGHT - (index + 0.5) * TRACK_PITCH, 4)


def track_band_bottom():
    return round(track_y(TRACKS[-1]) - TRACK_WIDTH / 2, 4)


# row cells, on the kit's own site and well line
ROW_SITE = "CoreSite"
ROW_RAIL_WIDTH = 0.44
ROW_WELL_Y = 1.75
ROW_NMOS_TOP = 1.44
ROW_PMOS_BOTTOM = 2.06

# ties and implants as the kit's cells draw them: a tie under each rail, the tie and PMOS pSD
# bands 0.07 um past the cell's sides so that abutted cells' bands overlap
ROW_TIE_WIDTH = 0.3
ROW_PSD_BOTTOM = 1.76
ROW_PSD_OVERHANG = 0.07

# row cell widths: every NMOS 0.5 um and every PMOS 1 um, the driver's unit inverter, so that a
# gdrv cell is the driver's chain stage of its size and a latch is built of the same devices
ROW_DEFAULTS = {"wn": "0.5u", "wp": "1u"}


def row_site(kit_name="ihp-sg13g2"):
    """Width and height of the kit's CoreSite, read from its cell LEF."""
    kit = load(kit_name)
    path = kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not path.is_file():
        raise KitError(f"cell LEF missing: {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["SITE", ROW_SITE]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                return float(words[1]), float(words[3])
            except (IndexError, ValueError):
                raise KitError(f"cell LEF unreadable: {path}: {line.strip()}") from None
    raise KitError(f"site {ROW_SITE} not in {path}")
