"""PNG of the drawn quantizer core: the quantizer row with its string, and the unit-cap array.

Run with `klayout -zz -r layout/plot_core.py -rd out=doc/img/quantizer_core.png` after `make layout`.
"""

import os

import klayout.db as db
import klayout.lay as lay

COLUMNS = [["saunify_quantizer"], ["saunify_unitcaps"]]
GAP_UM = 10.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
target = globals().get("out", os.path.join(root, "doc/img/quantizer_core.png"))

# columns side by side
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("quantizer_core")
x = 0.0
for column in COLUMNS:
    y = 0.0
    width = 0.0
    for name in column:
        source = db.Layout()
        source.read(os.path.join(root, "build/layout", f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        y += box.height()
        width = max(width, box.width())
    x += width + GAP_UM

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
view.save_image(target, 1600, 330)
print(f"wrote {target}")
