# ==============================================================================
# layout_png.py   Pictures of the drawn cells for the documents
# ==============================================================================
"""Run inside KLayout: klayout -zz -r scripts/layout_png.py -rd cells="a b" -rd folder=build/gds -rd output=doc/x.png

Each cell is drawn to its own picture beside the output, and the pictures are then set side by
side into the output by scripts/plot.py's layout command."""

import pya

names = cells.split()  # noqa: F821 (set by -rd)

for name in names:
    view = pya.LayoutView()
    view.load_layout(f"{folder}/{name}.gds", 0)  # noqa: F821
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(f"{output}.{name}.png", 420, 360)  # noqa: F821
