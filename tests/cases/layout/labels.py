# Prints, for tests/test_layout.py, where each port label of a GDS written by layout/csa_core.py sits:
# the cuts under the metal it labels (Via3 in its Metal4 polygon), and whether TopMetal2 lies over that
# point (with the TopVia2 cuts in that TopMetal2 polygon), one line a label:
#   label NAME via3 N topmetal2 0|1 topvia2 N
# Run with  klayout -zz -r tests/cases/layout/labels.py -rd gds=FILE -rd top=CELL
import pya

ly = pya.Layout()
ly.read(gds)
cell = ly.cell(top)


def region(layer, datatype=0):
    return pya.Region(cell.begin_shapes_rec(ly.layer(layer, datatype))).merged()


m4, via3, tm2, tv2 = region(50), region(49), region(134), region(133)
for s in cell.shapes(ly.layer(50, 25)).each():
    if not s.is_text():
        continue
    p = s.text.trans.disp
    spot = pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    under = m4.interacting(spot)
    over = tm2.interacting(spot)
    print(f"label {s.text_string} via3 {via3.inside(under).count()} topmetal2 {1 if over.count() else 0} "
          f"topvia2 {tv2.inside(over).count()}")
