"""A picture of a built cell, rendered by KLayout with the kit's layer colours."""

from pathlib import Path

import klayout.db as db

from .kit import KitError

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


def render(kit, gds, png, width=1400, height=None):
    """Write png from the top cell of gds, every level of the hierarchy shown."""
    from klayout import lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise KitError(f"no layout to render: {gds}; run make cells first")
    properties = kit.root / LAYER_PROPERTIES
    if not properties.is_file():
        raise KitError(f"layer properties missing: {properties}")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = height or int(round(width * box.height() / box.width())) + 40
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    return png
