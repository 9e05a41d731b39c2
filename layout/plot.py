"""Draws doc/plots/core_layout.png from build/layout/core.gds (run with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "core_layout.png")

# layer/datatype, colour, and whether the layer is filled
LAYERS = [
    ((64, 20), 0xB0B0B0, False),  # nwell
    ((65, 20), 0x40A040, True),  # diffusion
    ((66, 20), 0xD04040, True),  # poly
    ((86, 20), 0xE0A000, False),  # poly resistor marker
    ((67, 20), 0x9050C0, True),  # li
    ((68, 20), 0x3070E0, True),  # metal1
    ((69, 20), 0xE040A0, True),  # metal2
    ((70, 20), 0x20B0B0, True),  # metal3
    ((89, 44), 0xF08020, False),  # MIM
    ((71, 20), 0x8080F0, True),  # metal4
    ((72, 20), 0x606060, False),  # metal5
]


# text purposes of the metal layers that carry the labels
LABELS = [(layer, 5) for layer in range(68, 73)]


def main(gds=GDS, png=PNG, width=1200, layers=LAYERS, labels=LABELS, top_labels=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    view.set_config("apply-text-trans", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, filled in layers:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if filled else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in labels:
        text = lay.LayerProperties()
        text.source = f"{layer}/{datatype}@1" + (" #0..1" if top_labels else "")
        text.frame_color = 0x000000
        view.insert_layer(view.end_layers(), text)
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(25, 10)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:2] or [GDS], *sys.argv[2:3] or [PNG])
