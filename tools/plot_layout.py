#!/usr/bin/env python3
"""Plots build/layout/CELL.gds into doc/CELL.png with the kit's layer colours."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers shown; implants and marker layers are left out to keep the plot readable
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}
LIMIT_BYTES = 200_000


def layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.exists():
        sys.exit(f"no layer properties at {path}")
    return path


def panel_count(box):
    """A long thin cell is cut along its length into panels set side by side."""
    ratio = max(box.width(), box.height()) / max(min(box.width(), box.height()), 1)
    return max(1, round(math.sqrt(ratio / 1.5))) if ratio > 4 else 1


def panels(layout, cell, window, count, folder):
    """Writes a flat copy of the window, cut into panels, and returns its path and extent."""
    top = layout.cell(cell)
    box = window or top.bbox()
    tall = box.height() >= box.width()
    length = box.height() if tall else box.width()
    step = -(-length // count)
    gap = int(0.05 * min(box.width(), box.height())) + 1

    flat = db.Layout()
    flat.dbu = layout.dbu
    out = flat.create_cell(cell)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in SHOWN:
            continue
        region = db.Region(top.begin_shapes_rec(index)) & db.Region(box)
        target = flat.layer(info)
        for part in range(count):
            if tall:
                piece = db.Box(box.left, box.bottom + part * step, box.right, box.bottom + (part + 1) * step)
                shift = db.Vector(part * (box.width() + gap) - box.left, -box.bottom - part * step)
            else:
                piece = db.Box(box.left + part * step, box.bottom, box.left + (part + 1) * step, box.top)
                shift = db.Vector(-box.left - part * step, -(part * (box.height() + gap)) - box.bottom)
            out.shapes(target).insert((region & db.Region(piece)).moved(shift))
    path = Path(folder) / "panels.gds"
    flat.write(str(path))
    return path, out.dbbox()


def plot(cell, source, target, pixels, window=None):
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(cell):
        sys.exit(f"{source} holds no cell {cell}")
    if layout.cell(cell).bbox().empty():
        sys.exit(f"{cell} in {source} is empty")
    box = db.DBox(*window).to_itype(layout.dbu) if window else None

    with tempfile.TemporaryDirectory() as folder:
        count = panel_count(box or layout.cell(cell).bbox())
        path, extent = panels(layout, cell, box, count, folder)
        view = lay.LayoutView()
        view.load_layout(str(path), True)
        view.load_layer_props(str(layer_properties()))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.max_hier()

        scale = pixels / max(extent.width(), extent.height())
        width = max(int(extent.width() * scale), 64)
        height = max(int(extent.height() * scale), 64)
        view.zoom_box(extent.enlarged(0.01 * max(extent.width(), extent.height())))
        view.save_image(str(target), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--pixels", type=int, default=1000, help="length of the long side")
    parser.add_argument("--source", type=Path, help="GDS file, default build/layout/CELL.gds")
    parser.add_argument("--target", type=Path, help="PNG file, default doc/CELL.png")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="part to plot, in um")
    args = parser.parse_args()

    source = args.source or Path("build/layout") / f"{args.cell}.gds"
    if not source.exists():
        sys.exit(f"no layout at {source}; run make {source}")
    target = args.target or Path("doc") / f"{args.cell}.png"
    target.parent.mkdir(exist_ok=True)
    plot(args.cell, source, target, args.pixels, args.window)

    size = target.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"{target} is {size} bytes, over {LIMIT_BYTES}; plot it with fewer --pixels")
    print(f"{target}: {size} bytes")


if __name__ == "__main__":
    main()
