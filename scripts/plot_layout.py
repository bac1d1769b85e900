"""Draw the ring's GDS to a PNG with the kit's layer colours, in KLayout's batch mode.

    $PYTHON_EXE scripts/plot_layout.py build/layout/ring.gds doc/figures/ring_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    gds, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(output), 1200, max(200, round(1200 * box.height() / box.width()) + 40))
    if not output.is_file() or output.stat().st_size == 0:
        raise SystemExit(f"{output}: not written")


if __name__ == "__main__":
    main()
