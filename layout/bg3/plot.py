"""Draws doc/plots/core_bg3_layout.png from build/layout/bg3/core.gds (run with $PYTHON_EXE)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import plot  # noqa: E402

ROOT = plot.ROOT
GDS = os.path.join(ROOT, "build", "layout", "bg3", "core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "core_bg3_layout.png")

# SG13G2 layer/datatype, colour, and whether the layer is filled
LAYERS = [
    ((31, 0), 0xB0B0B0, False),  # NWell
    ((32, 0), 0x806040, False),  # nBuLay
    ((1, 0), 0x40A040, True),  # Activ
    ((5, 0), 0xD04040, True),  # GatPoly
    ((111, 0), 0xE0A000, False),  # EXTBlock over the resistors
    ((8, 0), 0x3070E0, True),  # Metal1
    ((10, 0), 0xE040A0, True),  # Metal2
    ((30, 0), 0x20B0B0, True),  # Metal3
    ((50, 0), 0x8080F0, True),  # Metal4
    ((67, 0), 0x606060, False),  # Metal5
    ((36, 0), 0xF08020, False),  # MIM
    ((126, 0), 0xC0A060, False),  # TopMetal1
]

LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]

if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    plot.main(gds, png, layers=LAYERS, labels=LABELS, top_labels=True)
