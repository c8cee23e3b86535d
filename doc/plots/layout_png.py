# ------------------------------------------------------------------------------
# layout_png.py  PNG picture of a drawn cell
# ------------------------------------------------------------------------------
# Writes the committed layout plots of doc/, for example:
#   $PYTHON_EXE doc/plots/layout_png.py build/layout/yuctsense.gds doc/yuctsense-layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout {gds}")

# ---------------------------------------------------------------- view
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                   "tech", "sky130A.lyp"))
view.max_hier()

# Implants, wells and marker layers hide the devices, so they are not shown.
hidden = {"nwell", "pwell", "nsdm", "psdm", "hvtp", "lvtn", "areaid", "npc", "hvntm"}
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    if any(word in layer.name.lower() for word in hidden):
        layer.visible = False
        view.set_layer_properties(iterator, layer)
    iterator.next()

view.zoom_fit()
view.save_image(png, 900, 700)
print(f"layout_png: {png}")
