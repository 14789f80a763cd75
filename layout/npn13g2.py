import os
import pya

output = os.environ.get("NPN_GDS", "build/layout/npn13g2_nx10.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("npn13g2_nx10")

# the kit's pcells take their parameters as strings
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": "10", "le": "0.9u", "we": "0.07u"})
if device is None:
    raise SystemExit("npn13g2.py: SG13_dev npn13G2 pcell not found")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

layout.write(output)
print(f"npn13g2.py: wrote {output}, bbox {top.dbbox()}")
