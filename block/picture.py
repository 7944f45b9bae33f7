# PNG of a layout from its GDS, with the kit's layer properties: the routed
# block for the library manual, or one cell for its datasheet
#
#   klayout -zz -r block/picture.py -rd gds=GDS -rd png=PNG -rd lyp=LYP [-rd top=CELL -rd scale=PX_PER_UM]
#
# The fill and the met4 and met5 straps are hidden, so that the cells and
# their wiring can be seen. A cell's picture is drawn at a fixed scale, so
# that the datasheets show every cell at the same size, and with its labels.

import sys

import klayout.db as db
import klayout.lay as lay

hidden = {(71, 20), (72, 20)}
width = 1000

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.exit(f"picture: -rd {name}=PATH is missing")
top = globals().get("top", "ncl_pipe")
scale = float(globals()["scale"]) if "scale" in globals() else None
if scale is not None and scale <= 0:
    sys.exit(f"picture: scale {scale} is not a positive number of pixels per um")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if scale is not None else "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

layout = view.cellview(index).layout()
if layout.top_cell() is None or layout.top_cell().name != top:
    sys.exit(f"picture: {gds} has no top cell {top}")

for entry in view.each_layer():
    key = (entry.source_layer, entry.source_datatype)
    if key in hidden or entry.source_datatype not in (20, 44, 16, 5, 0):
        entry.visible = False

view.zoom_fit()
box = layout.top_cell().dbbox()
if scale is not None:
    width = int(round(scale * box.width()))
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
