# -----------------------------------------------------------------------------
# png.py  Picture of a drawn cell for the documents
# -----------------------------------------------------------------------------
"""$PYTHON_EXE layout/png.py CELL.gds OUT.png: the cell with the kit's layer colours."""

import os
import sys

import klayout.db  # noqa: F401  (loads the layout module before lay)
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 400)
