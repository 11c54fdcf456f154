# PNG of a layout with the kit's layer colours (KLayout LayoutView, no GUI):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r verify/png.py \
#       -rd gds=X.gds -rd png=docs/img/layout_X.png [-rd width=1400]
import os
import pya

w = int(globals().get("width") or 1400)
lv = pya.LayoutView()
lv.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.zoom_fit()
box = lv.active_cellview().cell.dbbox()
h = max(120, int(w * box.height() / box.width()))
lv.save_image(png, w, h)
print("wrote %s (%dx%d)" % (png, w, h))
