import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "substrate": (40, 0),
    "metal1": (8, 0), "metal1.pin": (8, 2), "via1": (19, 0),
    "metal2": (10, 0), "metal2.pin": (10, 2), "via2": (29, 0),
    "metal3": (30, 0), "metal3.pin": (30, 2), "via3": (49, 0),
    "metal4": (50, 0), "metal4.pin": (50, 2), "via4": (66, 0),
    "metal5": (67, 0), "metal5.pin": (67, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA_LAYER = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5"}


def load_kit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    technology = db.Technology()
    technology.load(str(kit / "tech" / "sg13g2.lyt"))
    db.Technology.register_technology(technology)
    sys.path += [str(kit / "python"), str(kit / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


class Leaf:
    """One leaf cell as its own top cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def device(self, pcell, **params):
        """One PCell variant, drawn once and placed by reference."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            # lengths go in as strings such as '2u', counts as integers
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from the kit's PCell, centred on (x, y)."""
        cell = self.device("via_stack", b_layer=VIA_LAYER[bottom], t_layer=VIA_LAYER[top],
                           vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

    def label(self, port, layer, x1, y1, x2, y2):
        """A port: a pin shape and its text on the same metal."""
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.top.shapes(self.layer(f"{layer}.pin")).insert(db.DText(port, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def ptap(self, x, y, width=1.0, length=1.0):
        self.place(self.device("ptap1", w=f"{width:g}u", l=f"{length:g}u"), x, y)

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


DRAWERS = {}


def main(argv):
    load_kit()
    folder = ROOT / "build" / "gds"
    names = argv or list(DRAWERS)
    unknown = [name for name in names if name not in DRAWERS]
    if unknown:
        print(f"error: no drawing for {' '.join(unknown)}", file=sys.stderr)
        return 1
    for name in names:
        leaf = Leaf(name)
        DRAWERS[name](leaf)
        print(f"wrote {leaf.write(folder).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
