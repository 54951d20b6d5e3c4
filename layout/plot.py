# =============================================================================
# plot.py  PNG views of the stage layout
# =============================================================================
# Usage: python3 layout/plot.py GDS_FOLDER DOC_FOLDER

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Views: picture, layout, longer side in pixels
VIEWS = [("stage_layout.png", "stage.gds",      1200),
         ("mdac_array.png",   "mdac_array.gds", 900)]


def plot(gds, png, longest):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    scale = longest / max(box.width(), box.height())
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))


def main():
    gds_folder, doc_folder = sys.argv[1], sys.argv[2]
    os.makedirs(doc_folder, exist_ok=True)
    for png, gds, longest in VIEWS:
        plot(os.path.join(gds_folder, gds), os.path.join(doc_folder, png), longest)


if __name__ == "__main__":
    main()
