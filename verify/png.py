# PNG of a layout with the kit's layer colours (KLayout LayoutView, no GUI):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r verify/png.py \
#       -rd gds=X.gds -rd png=docs/img/layout_X.png [-rd width=1400]
# The PNG carries the SHA-256 of the GDS it shows (tEXt chunk `gds-sha256`), so that
# verify/png_stale.py can tell when the layout changed and the picture was not refreshed.
import hashlib
import os
import struct
import zlib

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

# insert tEXt gds-sha256 right after IHDR
digest = hashlib.sha256(open(gds, "rb").read()).hexdigest()
data = open(png, "rb").read()
ihdr_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
payload = b"gds-sha256\0" + digest.encode()
chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload + struct.pack(">I", zlib.crc32(b"tEXt" + payload))
open(png, "wb").write(data[:ihdr_end] + chunk + data[ihdr_end:])
print("wrote %s (%dx%d, gds sha256 %s)" % (png, w, h, digest[:12]))
