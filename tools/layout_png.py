import argparse
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG picture with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=640)
args = parser.parse_args()

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# a margin of 2 % round the cell, and the picture's height from its shape
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
view.zoom_box(box)
height = max(120, round(args.width * box.height() / box.width()))
view.save_image(args.png, args.width, height)

# a text chunk after the header names the generator
with open(args.png, "rb") as picture:
    data = picture.read()
text = b"Comment\0rendered by tools/layout_png.py from " + os.path.basename(args.gds).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 25
with open(args.png, "wb") as picture:
    picture.write(data[:header_end] + chunk + data[header_end:])
