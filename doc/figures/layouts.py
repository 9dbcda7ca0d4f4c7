# ============================================================================
# layouts.py    pictures of the drawn cells for the datasheet
# ============================================================================
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE doc/figures/layouts.py build/gds doc/figures fdccii subtractor gain_res
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def picture(gds, png):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


def main():
    if len(sys.argv) < 4:
        print("usage: layouts.py GDS_FOLDER PNG_FOLDER CELL...", file=sys.stderr)
        return 2
    source, target, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    for cell in cells:
        gds = os.path.join(source, f"{cell}.gds")
        if not os.path.isfile(gds):
            print(f"no layout {gds}", file=sys.stderr)
            return 1
        picture(gds, os.path.join(target, f"layout_{cell}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
