"""PNG of the drawn quantizer core: string, one comparator and the unit-cap array side by side.

Run with `klayout -zz -r layout/plot_core.py -rd out=doc/img/quantizer_core.png` after `make layout`.
"""

import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["saunify_string", "saunify_comparator", "saunify_unitcaps"]
GAP_UM = 10.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
target = globals().get("out", os.path.join(root, "doc/img/quantizer_core.png"))

# place the three cells in one row, bottoms aligned
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("quantizer_core")
x = 0.0
for name in CELLS:
    source = db.Layout()
    source.read(os.path.join(root, "build/layout", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# render with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, 1600, 640)
print(f"wrote {target}")
