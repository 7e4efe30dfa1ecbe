"""Layout plot.

Draws a GDS with the kit's KLayout layer colours into a PNG, the whole cell or
the box x0 y0 x1 y1 (um) of it. Run with a Python that has the klayout module
($PYTHON_EXE here):

    $PYTHON_EXE scripts/plot_layout.py build/layout/zam_slice4.gds doc/slice_layout.png
    $PYTHON_EXE scripts/plot_layout.py build/layout/zam_strip4.gds doc/array_layout.png 0 0 12 5.65
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown: wells, diffusion, taps, poly, contacts, li, metal1 to metal3 and vias
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def plot(gds, png, box=None, width=800, height=720):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no layout {gds}; run make layout first")
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(colours):
        raise SystemExit(f"plot_layout: no kit layer colours at {colours}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    shown = 0
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        shown += layer.visible
    if not shown:
        raise SystemExit("plot_layout: none of the plotted layers is in the colour file")
    view.max_hier()
    if box:
        height = round(width * (box[3] - box[1]) / (box[2] - box[0]))
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot_layout: {gds} -> {png}, {shown} layers, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png [x0 y0 x1 y1]")
    plot(*sys.argv[1:3], [float(value) for value in sys.argv[3:]] or None)
