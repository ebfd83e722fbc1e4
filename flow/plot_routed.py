import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 640
SHOWN = {  # routing layers of the platform's layer properties, with colours of our own
    "M1 drawing": 0x9a9a9a,
    "M2 drawing": 0x2a6fdb,
    "M3 drawing": 0xd6452b,
    "M4 drawing": 0x2ca05a,
    "M5 drawing": 0xb04fc4,
    "M6 drawing": 0xe0a010,
    "M7 drawing": 0x202020,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    gds = args.work / "results" / "asap7" / "dtcpll_logic" / "base" / "6_final.gds"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, layers):
        if not path.exists():
            sys.exit(f"plot_routed: {path} is missing")

    # VIEW
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        name = " ".join(properties.name.split()[3:])
        properties.visible = name in SHOWN
        if name in SHOWN:
            properties.fill_color = properties.frame_color = SHOWN[name]
            properties.dither_pattern = 0
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # IMAGE
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH, height)
    print(f"plot_routed: {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
