# Bounding-box area of a GDS top cell: klayout -b -r verify/area.py -rd gds=X.gds [-rd top=T]
import pya
ly = pya.Layout()
ly.read(gds)
t = ly.cell(top) if "top" in globals() and top else ly.top_cell()
b = t.dbbox()
print("area %s: %.3f x %.3f um = %.5f mm2" % (t.name, b.width(), b.height(), b.width() * b.height() * 1e-6))
