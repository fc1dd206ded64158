import os
import sys

import klayout.db as db
import klayout.lay as lay

# pcell annotations and pin shapes only clutter a picture this small
HIDDEN = {63, 51, 52, 189}


def draw(cell, target, size=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join("build", "gds", f"{cell}.gds"), True)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in HIDDEN or info.datatype not in (0, 25):
            layout.clear_layer(index)
    view.max_hier()
    box = db.DBox(*window) if window else view.cellview(0).cell.dbbox().enlarged(2, 2)
    height = int(size * box.height() / box.width())
    view.save_image_with_options(target, size, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    if len(sys.argv) > 2:
        draw(sys.argv[1], sys.argv[2], 1200, [float(value) for value in sys.argv[3:7]])
    else:
        os.makedirs(os.path.join("doc", "img"), exist_ok=True)
        for cell in sys.argv[1:] or ["obl_rcg", "obl_regamp", "obl_mirror"]:
            draw(cell, os.path.join("doc", "img", f"layout_{cell}.png"))
