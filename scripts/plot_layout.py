import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render the drawn core to a PNG with the kit's layer colours.")
parser.add_argument("gds", nargs="?", default="build/layout/dtr_core.gds")
parser.add_argument("png", nargs="?", default="doc/dtr_core.png")
parser.add_argument("--cell", default="dtr_core")
parser.add_argument("--width", type=int, default=700)
args = parser.parse_args()

properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if not properties.exists():
    sys.exit(f"plot_layout: no layer properties at {properties}")
layout = db.Layout()
layout.read(args.gds)
if not layout.has_cell(args.cell):
    sys.exit(f"plot_layout: {args.gds} holds no cell {args.cell}")
box = layout.cell(args.cell).dbbox()

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(str(properties))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.select_cell(layout.cell(args.cell).cell_index(), 0)
view.zoom_box(box.enlarged(2, 2))
height = round(args.width * (box.height() + 4) / (box.width() + 4))
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.png, args.width, height)
print(f"wrote {args.png}: {box.width():.1f} x {box.height():.1f} um")
