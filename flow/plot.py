"""Picture of the routed fcount, drawn by KLayout from the flow's GDS.

Usage, from the project's root, after sh flow/run.sh:
    $PYTHON_EXE flow/plot.py GDS LYP PNG TITLE...

GDS is the routed layout (build/flow/results/sky130hd/fcount/base/6_final.gds),
LYP the platform's layer properties, PNG the picture to write and each TITLE a
line drawn above the layout (the run that made it and its figures, the first
two lines of build/flow/flow_summary.txt). A last line names this script. flow/flow.mk has the make
rule that writes doc/img/fcount_routed.png.
"""

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 850
TEXT_SIZE = 16
# The routing layers and the cell boundary; the devices under them would
# hide the wires.
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    gds, lyp, png = sys.argv[1:4]
    lines = sys.argv[4:] + ["drawn by flow/plot.py from 6_final.gds: met1 to met5 and the cell boundary"]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-text-size", str(TEXT_SIZE))
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        shown = (props.source_layer, props.source_datatype) in SHOWN
        if props.visible != shown:
            props.visible = shown
            view.set_layer_properties(layers, props)
        layers.next()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    margin = 0.04 * box.width()
    # Room above the layout for the title.
    zoom = db.DBox(box.left - margin, box.bottom - margin,
                   box.right + margin, box.top + (0.05 + 0.035 * len(lines)) * box.height())
    view.zoom_box(zoom)

    # Each line is a ruler's label: a line of zero length, drawn in screen
    # pixels whatever the zoom.
    for row, text in enumerate(lines):
        label = lay.Annotation()
        anchor = db.DPoint(box.left, box.top + (0.035 * (len(lines) - row)) * box.height())
        label.p1 = anchor
        label.p2 = anchor
        label.fmt = text
        label.style = lay.Annotation.StyleLine
        label.outline = lay.Annotation.OutlineDiag
        label.main_position = lay.Annotation.PositionP1
        label.main_xalign = lay.Annotation.AlignLeft
        label.main_yalign = lay.Annotation.AlignBottom
        view.insert_annotation(label)

    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
