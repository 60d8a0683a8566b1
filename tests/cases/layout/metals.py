# Prints what tests/test_layout.py checks of the first two metals of a GDS written by layout/csa_core.py:
# the count of Metal2 islands, of Metal1 islands under M1.d's 0.09 um2, and of Metal2 spaces under M2.b's
# 0.21 um (notches included). Run with
#   klayout -zz -r tests/cases/layout/metals.py -rd gds=FILE -rd top=CELL
import pya

ly = pya.Layout()
ly.read(gds)
cell = ly.cell(top)
m1 = pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
m2 = pya.Region(cell.begin_shapes_rec(ly.layer(10, 0))).merged()
small = [p for p in m1.each() if p.area() * ly.dbu ** 2 < 0.09 - 1e-9]
print(f"metal2_islands {m2.count()}")
print(f"metal1_small {len(small)}")
print(f"metal2_space {m2.space_check(int(round(0.21 / ly.dbu))).count()}")
