import os
import sys

import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py IN.gds OUT.png")
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1000, 660)


if __name__ == "__main__":
    main()
