# Layout plots

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def render(gds, output):
    # Load the block with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the block's aspect ratio
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(output, WIDTH, height)
    print(f"render: wrote {output} ({WIDTH} x {height})", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py BLOCK.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
