import os
import sys

import klayout.lay as lay

WIDTH_PX = 1000
MAX_HEIGHT_PX = 1400


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = min(MAX_HEIGHT_PX, int(WIDTH_PX * box.height() / box.width()) + 1)
    view.save_image(png, WIDTH_PX, height)
    print(f"{cell.name}, {box.width():.2f} x {box.height():.2f} um, {WIDTH_PX} x {height} px, "
          f"{os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
