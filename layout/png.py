# ------------------------------------------------------------------
# png.py - small PNG of a drawn layout
# ------------------------------------------------------------------
"""Write a small PNG of a drawn layout (the datasheet's and the design notes' layout figure).

Usage: $PYTHON_EXE layout/png.py GDS PNG
Needs the klayout Python module and PDK_ROOT (the kit's layer colours, sky130A.lyp).
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: png.py GDS PNG")
    gds, png = argv[1], argv[2]
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"png.py: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print(f"png.py: wrote {png} from {gds}")


if __name__ == "__main__":
    main(sys.argv)
