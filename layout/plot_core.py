import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(TECH)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 480, 840)


if __name__ == "__main__":
    main()
