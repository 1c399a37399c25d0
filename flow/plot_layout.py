# ---------------------------------------------------------------------------
# plot_layout.py : PNG view of the routed pll_ctrl from its GDS
# ---------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from plot import draw  # noqa: E402

# Cell outlines and the five metals with their vias
SHOWN = {(235, 4), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20)}


def main():
    parser = argparse.ArgumentParser(description="Draw the routed pll_ctrl to a PNG with KLayout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="pll_ctrl")
    parser.add_argument("--width", type=int, default=800)
    options = parser.parse_args()
    draw(options.gds, options.png, options.cell, SHOWN, 2.0, options.width, "flow/plot_layout.py")


if __name__ == "__main__":
    main()
