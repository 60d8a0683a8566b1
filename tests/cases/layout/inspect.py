# Prints what a GDS written by layout/csa_core.py holds, for tests/test_layout.py: the texts of the
# top cell (layer/datatype) and each kit PCell instance with its parameters; with -rd where=1, each
# instance's line ends in the centre of its bounding box (x y, um). Run with
#   klayout -zz -r tests/cases/layout/inspect.py -rd gds=FILE -rd top=CELL [-rd where=1]
import pya

ly = pya.Layout()
ly.read(gds)
cell = ly.cell(top)
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in cell.shapes(li).each():
        if s.is_text():
            print(f"text {s.text_string} {info.layer}/{info.datatype}")
for inst in cell.each_inst():
    child = ly.cell(inst.cell_index)
    name = child.basic_name()
    params = {k: v for k, v in inst.pcell_parameters_by_name().items() if k in ("w", "l", "ng", "b")} if inst.is_pcell() else {}
    line = f"inst {name} " + " ".join(f"{k}={v}" for k, v in sorted(params.items()))
    if globals().get("where"):
        c = inst.dbbox().center()
        line += f" at {c.x:.3f} {c.y:.3f}"
    print(line)
