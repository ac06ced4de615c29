import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["core_npn", "core_curv", "core_res", "core_trim"]
WIDTH = 640


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
                              / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)


def main(names):
    for name in names or LEAVES:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        if not gds.is_file():
            print(f"error: {gds.relative_to(ROOT)} is missing, run make layout first", file=sys.stderr)
            return 1
        png = ROOT / "doc" / f"layout_{name}.png"
        picture(gds, png)
        print(f"wrote {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
