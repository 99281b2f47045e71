import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1000


def picture(block):
    gds = ROOT / "build" / "gds" / f"{block}.gds"
    if not gds.is_file():
        raise SystemExit(f"picture: {gds} is missing; run 'make layout'")
    if not LAYERS.is_file():
        raise SystemExit(f"picture: layer properties {LAYERS} not found")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / box.width()))
    output = ROOT / "doc" / f"layout_{block}.png"
    view.save_image(str(output), WIDTH, min(height, 1600))
    print(f"picture: wrote {output}")


def main(blocks):
    if not blocks:
        raise SystemExit("usage: picture.py BLOCK [BLOCK ...]")
    for block in blocks:
        picture(block)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
