import os
import sys

import pya

# Run as: klayout -zz -r tools/layout_png.py -rd gds=build/layout/stage.gds -rd png=doc/img/stage_layout.png
LAYERS = {  # GDS layer/datatype, fill colour
    (64, 20): 0xd0d0ff,   # nwell
    (65, 20): 0x40c040,   # diffusion
    (65, 44): 0xc0a040,   # tap
    (66, 20): 0xe04040,   # poly
    (67, 20): 0x9080c0,   # li
    (68, 20): 0x4060e0,   # met1
    (69, 20): 0xd040d0,   # met2
    (70, 20): 0x40c0c0,   # met3
    (89, 44): 0xe0a000,   # capm
    (71, 20): 0xa0a040,   # met4
}


def render(gds_path, png_path, longest=1200):
    if not os.path.isfile(gds_path):
        sys.exit(f"no layout: {gds_path}")
    view = pya.LayoutView()
    view.load_layout(gds_path, 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = longest / max(box.width(), box.height())
    width, height = max(200, int(box.width() * scale)), max(200, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_fit()
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    render(gds, png)  # noqa: F821, set by klayout's -rd
