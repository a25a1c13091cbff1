# Kit rppd PCell for the amplifier layout
import pya

# Draw the PCell with the sizes passed by layout/ota.tcl
layout = pya.Layout()
layout.dbu = 0.001
params = {"w": f"{w}e-6", "l": f"{l}e-6", "b": int(b), "ps": "0.18e-6"}
pcell = layout.create_cell("rppd", "SG13_dev", params)
if pcell is None:
    raise SystemExit("rppd: the SG13_dev library is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
top = layout.create_cell(name)
top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
top.flatten(True)

# Drop the text and pin shapes, which Magic would read as labels
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) in ((63, 0), (8, 2), (8, 25)):
        top.shapes(index).clear()

# Report the two end contacts, lower one first
contacts = layout.layer(6, 0)
region = pya.Region(top.begin_shapes_rec(contacts)).merged()
ends = sorted((box.center().y * layout.dbu, box.center().x * layout.dbu) for box in (polygon.bbox() for polygon in region.each()))
if len(ends) != 2:
    raise SystemExit(f"rppd: expected two end contacts, found {len(ends)}")
layout.write(out)
box = top.dbbox()
print("rppd ends", ends[0][1], ends[0][0], ends[1][1], ends[1][0], "box", box.left, box.bottom, box.right, box.top)
