# ============================================================================
# picture.py   PNG of a GDS layout for the design notes
# ============================================================================
# klayout -zz -r layout/picture.py -rd gds=build/layout/ota.gds \
#     -rd png=doc/ota_layout.png

import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/ota.gds")
png = globals().get("png", "doc/ota_layout.png")
width = int(globals().get("width", "900"))

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# text layers and the PCells' own markers only clutter the picture
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (8, 2), (31, 2), (5, 2)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
outline = view.active_cellview().cell.dbbox()
height = int(width * outline.height() / outline.width())
view.save_image_with_options(png, width, height, 1, 2, 0, db.DBox(), False)
print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")
