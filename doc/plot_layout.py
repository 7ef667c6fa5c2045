"""Render a drawn block's GDS to a small PNG with the kit's layer colours and print its size."""

import os
import sys

import klayout.lay as lay

SIZE = 480


def render(gds, png, layers):
    if not os.path.isfile(gds):
        sys.exit(f"missing layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"empty layout {gds}")

    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    scale = SIZE / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    if os.path.exists(png):
        os.remove(png)
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no image written to {png}")

    name = top.name
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py BLOCK.gds BLOCK.png")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    render(sys.argv[1], sys.argv[2], os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
