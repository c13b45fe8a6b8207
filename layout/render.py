"""Render a layout to a picture"""

import argparse
import os
import sys

import klayout.lay as lay


# Read the command line
parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG picture with the kit's layer colours.")
parser.add_argument("--gds", required=True)
parser.add_argument("--top", required=True)
parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties (.lyp)")
parser.add_argument("--out", required=True)
parser.add_argument("--width", type=int, default=1000)
args = parser.parse_args()

# Refuse missing inputs
for path in (args.gds, args.layers):
    if not os.path.isfile(path):
        sys.exit(f"render: {path} is not a file")

# Load the cell with the kit's colours
view = lay.LayoutView()
view.load_layout(args.gds, True)
layout = view.cellview(0).layout()
top = layout.cell(args.top)
if top is None:
    sys.exit(f"render: {args.gds} holds no cell {args.top}")
view.cellview(0).cell = top
view.load_layer_props(args.layers)
view.max_hier()
view.zoom_fit()

# Keep the aspect ratio of the cell
box = top.dbbox()
height = max(1, int(args.width * box.height() / box.width()))
view.save_image(args.out, args.width, height)
print(f"render: {args.top} written to {args.out}, {args.width} x {height} pixels")
