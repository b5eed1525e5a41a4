"""Renders one drawn cell to a small PNG: plot_cell.py GDS CELL PNG [width]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# the kit's colours, minus the marker and label layers that would hide the devices
HIDDEN = {(81, 53), (235, 4)}
LABEL_PURPOSES = {5, 16}


def plot(gds, cell, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype in LABEL_PURPOSES - {5}:
            node.visible = info is not None and info.datatype == 5
    view.max_hier()
    view.zoom_fit()
    height = int(width * layout.cell(cell).dbbox().height() / max(layout.cell(cell).dbbox().width(), 1e-3))
    view.save_image(str(png), width, max(height, 200))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_cell.py GDS CELL PNG [width]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3], *(int(a) for a in sys.argv[4:5]))
