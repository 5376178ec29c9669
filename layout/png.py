# Generates doc/core_layout.png from build/layout/core.gds, and with --blocks doc/stage_layout.png from
# build/layout/tayres.gds with each block's outline and name and the stage's size.
import os
import sys

import klayout.db as db
import klayout.lay as lay

args = [arg for arg in sys.argv[1:] if arg != "--blocks"]
blocks = "--blocks" in sys.argv[1:]
source = args[0] if args else "build/layout/core.gds"
target = args[1] if len(args) > 1 else "doc/core_layout.png"
if not os.path.exists(source):
    sys.exit(f"{source} is missing: run make layout first")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView(True)
view.load_layout(source, True)
if os.path.exists(properties):
    view.load_layer_props(properties)

# outlines and names of the placed blocks on a layer of their own, and the size under the stage
if blocks:
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)
    marks = layout.layer(db.LayerInfo(1000, 0, "blocks"))
    patches = layout.layer(db.LayerInfo(1001, 0, "names"))
    for instance in top.each_inst():
        box = instance.dbbox()
        top.shapes(marks).insert(db.DPath([db.DPoint(box.left, box.bottom), db.DPoint(box.right, box.bottom),
                                           db.DPoint(box.right, box.top), db.DPoint(box.left, box.top),
                                           db.DPoint(box.left, box.bottom)], 0.8))
        # the name on a white patch at the outline's top left corner, so that it reads over the drawing
        name = instance.cell.name
        top.shapes(patches).insert(db.DBox(box.left + 0.4, box.top - 7.5, box.left + 2.5 + 3.6 * len(name),
                                           box.top - 0.4))
        top.shapes(marks).insert(db.DText(name, db.DTrans(box.left + 1.5, box.top - 6.5)))
    outline = top.dbbox()
    size = f"tayres {outline.width():.1f} x {outline.height():.1f} um"
    top.shapes(marks).insert(db.DText(size, db.DTrans(outline.left, outline.bottom - 12.0)))
    mark = lay.LayerPropertiesNode()
    mark.source = "1000/0@1"
    mark.frame_color = 0x000000
    mark.fill_color = 0x000000
    mark.dither_pattern = 1
    mark.width = 2
    patch = lay.LayerPropertiesNode()
    patch.source = "1001/0@1"
    patch.frame_color = 0xffffff
    patch.fill_color = 0xffffff
    patch.dither_pattern = 0
    view.insert_layer(view.end_layers(), patch)
    view.insert_layer(view.end_layers(), mark)
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "6")

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if blocks else "false")
view.zoom_fit()
view.save_image(target, 900, 900)
print(f"{target}: {os.path.getsize(target)} bytes")
