import os
import pya

source = os.environ.get("SOURCE_GDS", "build/layout/portis_core_magic.gds")
output = os.environ.get("OUTPUT_GDS", "build/layout/portis_core.gds")

layout = pya.Layout()
layout.read(source)
poly_res = layout.layer(128, 0)
gate_poly = layout.layer(5, 0)
ext_block = layout.layer(111, 0)

# Magic writes rppd without its EXTBlock, so it is added as the kit's PCell draws it:
# 0.2 um beside the body and 0.18 um beyond the contact heads.
added = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(poly_res))
    if bodies.is_empty():
        continue
    heads = pya.Region(cell.shapes(gate_poly))
    for body in bodies.each():
        body_region = pya.Region(body)
        box = (heads.interacting(body_region.sized(5)) + body_region).bbox()
        across = round(0.2 / layout.dbu)
        along = round(0.18 / layout.dbu)
        if box.height() >= box.width():
            box = box.enlarged(across, along)
        else:
            box = box.enlarged(along, across)
        cell.shapes(ext_block).insert(box)
        added += 1

layout.write(output)
print(f"extblock.py: {added} EXTBlock shapes, wrote {output}")
