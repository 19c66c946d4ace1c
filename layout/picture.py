"""PNG pictures of the drawn leaves, from their GDS files, for the README.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE layout/picture.py build/layout doc/img
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["core_pair", "varactor_pair", "band_bank", "tail_mirror",
          "cml_buffer", "cml_divider_first", "cml_divider_second", "cml_to_cmos", "tspc_divider"]
PIXELS_PER_UM = 6
LAYERS = {  # (layer, datatype): colour, drawn bottom to top
    (64, 20): 0x9999ff,  # nwell
    (65, 20): 0x66cc66,  # diffusion
    (66, 20): 0xcc3333,  # poly
    (67, 20): 0x996633,  # li1
    (68, 20): 0x3366ff,  # met1
    (69, 20): 0xff66cc,  # met2
    (70, 20): 0x33cccc,  # met3
    (89, 44): 0xffcc00,  # capm
    (71, 20): 0x9933ff,  # met4
    (72, 20): 0x666666,  # met5
}


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    cell_view = view.active_cellview()
    layout = cell_view.layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if layer < 68 else 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = cell_view.cell.dbbox()
    width = max(200, int(box.width() * PIXELS_PER_UM))
    height = max(200, int(box.height() * PIXELS_PER_UM))
    view.zoom_box(box)
    view.save_image(png, width, height)
    if layout.top_cell() is None:
        raise RuntimeError(f"no top cell in {gds}")


def main():
    if len(sys.argv) != 3:
        print("usage: picture.py GDS_FOLDER PNG_FOLDER", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    for leaf in LEAVES:
        gds = os.path.join(source, leaf + ".gds")
        if not os.path.exists(gds):
            print(f"picture: no {gds}", file=sys.stderr)
            return 1
        picture(gds, os.path.join(target, f"layout_{leaf}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
