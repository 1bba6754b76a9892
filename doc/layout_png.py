"""Draw each core cell's GDS into a small PNG for the datasheet."""
import os
import sys

import klayout.lay as lay

CELLS = ["int1_sc", "ota", "comparator", "clkgen", "outdrv"]


def main(gds_folder, out_folder):
    layers = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    if not os.path.isfile(layers):
        print(f"layout_png: no layer properties at {layers}")
        return 1
    for cell in CELLS:
        path = os.path.join(gds_folder, f"{cell}.gds")
        if not os.path.isfile(path):
            print(f"layout_png: missing {path}")
            return 1

        # Load the cell with the kit's layer colours, all levels shown
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")

        # Write a PNG of at most 800 pixels on a side
        out = os.path.join(out_folder, f"layout_{cell}.png")
        view.save_image(out, 800, 600)
        print(f"layout_png: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2] if len(sys.argv) > 2 else "doc"))
