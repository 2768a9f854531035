#!/usr/bin/env python3
"""Generates docs/plots/core_layout.png from build/gds/kudtick_core.gds (make gds first).

Run from the project root: $PYTHON_EXE layout/plot.py
Shows wells, diffusion, poly, metal1-4 and the MIM layer of the core, flattened, with its port
labels.
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "kudtick_core.gds")
PNG = os.path.join(ROOT, "docs", "plots", "core_layout.png")

# (layer, datatype, fill colour, dither pattern, name) drawn bottom first
LAYERS = [
    (64, 20, 0xd8d8b0, 0, "nwell"),
    (65, 20, 0x40a040, 0, "diff"),
    (65, 44, 0x70c070, 0, "tap"),
    (66, 20, 0xd03030, 0, "poly"),
    (67, 20, 0xa060d0, 5, "li1"),
    (68, 20, 0x3060e0, 0, "met1"),
    (69, 20, 0xe08020, 0, "met2"),
    (70, 20, 0x20a0a0, 0, "met3"),
    (89, 44, 0x806040, 9, "capm"),
    (71, 20, 0x909090, 2, "met4"),
    (69, 16, 0x000000, 1, "met2 pin (port labels)"),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make gds")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    view.load_layout(GDS, True)
    view.clear_layers()
    for layer, dt, color, dither, name in LAYERS:
        p = lay.LayerProperties()
        p.source = f"{layer}/{dt}@1"
        p.fill_color = color
        p.frame_color = color
        p.dither_pattern = dither
        p.name = name
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    bb = view.active_cellview().cell.dbbox()
    width = 1000
    height = int(width * bb.height() / bb.width()) + 20
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, width, height)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
