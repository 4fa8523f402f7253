# Layout plot of the drawn core
#
# klayout -zz -r layout/plot_layout.py [-rd gds=build/layout/kt_core.gds] [-rd png=doc/kt_core_layout.png]

import os
import sys

import pya

gds = globals().get("gds") or "build/layout/kt_core.gds"
png = globals().get("png") or "doc/kt_core_layout.png"
width = int(globals().get("width") or 1200)

if not os.path.isfile(gds):
    print(f"plot_layout: {gds} is missing; run make layout first", file=sys.stderr)
    sys.exit(1)

# view the whole hierarchy with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    print(f"plot_layout: no layer properties at {properties}; using KLayout's defaults")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# keep the core's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} px) from {gds}")
