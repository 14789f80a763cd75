import os
import pya

source = os.environ.get("SOURCE_GDS", "build/layout/portis_core.gds")
output = os.environ.get("OUTPUT_PNG", "doc/portis_core_layout.png")
width = int(os.environ.get("WIDTH", "800"))

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(output, width, height)
print(f"render.py: wrote {output}, {width} x {height} px")
