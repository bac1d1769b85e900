import sys
from pathlib import Path

import klayout.lay as lay

# sky130 drawing layers of the routing metals, bottom up
METALS = [("met1", 68, 20, 0x0000ff), ("met2", 69, 20, 0xff00ff), ("met3", 70, 20, 0x00a0a0),
          ("met4", 71, 20, 0xe08000), ("met5", 72, 20, 0x008000)]


def main():
    gds, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"{gds}: no routed layout; run make flow first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    view.clear_layers()
    for name, layer, datatype, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 640, 640)
    if not output.is_file() or output.stat().st_size == 0:
        raise SystemExit(f"{output}: not written")


if __name__ == "__main__":
    main()
