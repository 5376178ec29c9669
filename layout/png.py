# Generates doc/core_layout.png from build/layout/core.gds.
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
if not os.path.exists(source):
    sys.exit(f"{source} is missing: run make layout first")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 900)
print(f"{target}: {os.path.getsize(target)} bytes")
