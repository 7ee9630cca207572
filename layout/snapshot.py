import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIDE = 1000                # pixels along the longer side


def snapshot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    scale = SIDE / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(png, int(box.width() * scale), int(box.height() * scale))


if __name__ == "__main__":
    for name in os.environ.get("BLOCKS", "stage1 stage2 stage3 stage4 bias_core").split():
        snapshot(os.path.join(ROOT, "build", "layout", f"{name}.gds"), os.path.join(ROOT, "doc", f"{name}_layout.png"))
