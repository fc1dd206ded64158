import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (189, 0), (189, 4)}


def draw(cell, target, size=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join("build", "gds", f"{cell}.gds"), True)
    view.load_layer_props(PROPERTIES)
    for node in view.each_layer():
        info = node.source_layer, node.source_datatype
        node.visible = info not in HIDDEN and info[1] in (0, 25)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(200, int(size * box.height() / box.width()))
    view.save_image_with_options(target, size, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    if len(sys.argv) > 2:
        draw(sys.argv[1], sys.argv[2], 1200, [float(value) for value in sys.argv[3:7]])
    else:
        os.makedirs(os.path.join("doc", "img"), exist_ok=True)
        for cell in sys.argv[1:] or ["obl_rcg", "obl_regamp", "obl_mirror"]:
            draw(cell, os.path.join("doc", "img", f"layout_{cell}.png"))
