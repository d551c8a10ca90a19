#!/usr/bin/env python3
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ("batrim_ref", "batrim_bias", "batrim_stage1", "batrim_stage2")
WIDTH = 640

# wells, diffusion, poly, resistor body, metal 1 to 4 and the MIM plate, with their labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}


def render(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "2")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{cell}.png"), WIDTH, height)


if __name__ == "__main__":
    for name in CELLS:
        render(name)
