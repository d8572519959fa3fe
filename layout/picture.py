import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/cestra_ota.gds")
    parser.add_argument("--output", default="doc/ota_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(kit)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    outline = view.active_cellview().cell.dbbox()
    height = int(args.width * outline.height() / outline.width()) + 40
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
