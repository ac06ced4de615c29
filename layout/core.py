import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))

# the tables that write the netlists of core_npn, core_res and core_trim
import gen_core_npn  # noqa: E402
import gen_core_res as res_netlist  # noqa: E402
import gen_core_trim as trim  # noqa: E402

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickgateox": (44, 0), "substrate": (40, 0),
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


# unit pitch and the substrate-tie strip between rows
CORE_NPN_PITCH_X = 7.2
CORE_NPN_PITCH_Y = 8.6
CORE_NPN_STRIP_Y = 4.525
CORE_NPN_STRIP_HEIGHT = 0.8
CORE_NPN_RAIL_HEIGHT = 0.8

# npn13G2 Nx=1 about its origin: outline, collector and base bars
CORE_NPN_UNIT_Y = (-3.33, 3.78)
CORE_NPN_COLLECTOR = (0.9, 1.01, 1.25)
CORE_NPN_BASE = (0.95, -1.26, -1.02)

# collector-base strap and its taps onto the column lines, from the unit's origin
CORE_NPN_STRAP_X = (1.15, 1.65)
CORE_NPN_HEAD_Y = (1.8, 2.6)
CORE_NPN_TAP_Y = 2.2
CORE_NPN_LINE_X = {"X": 1.4, "YQ": -1.4}
CORE_NPN_LINE_WIDTH = 0.6
CORE_NPN_NET = {"q1": "X", "q2": "YQ"}


def core_npn_origin(row, column):
    return column * CORE_NPN_PITCH_X, row * CORE_NPN_PITCH_Y


def core_npn_strip_y(row):
    """Centre of the tie strip just below a row."""
    return (row - 1) * CORE_NPN_PITCH_Y + CORE_NPN_STRIP_Y


def core_npn_strap(leaf, x, y):
    left, right = CORE_NPN_STRAP_X
    for end, bottom, top in (CORE_NPN_COLLECTOR, CORE_NPN_BASE):
        leaf.rect("metal1", x + end, y + bottom, x + right, y + top)
    leaf.rect("metal1", x + left, y + CORE_NPN_BASE[1], x + right, y + CORE_NPN_HEAD_Y[1])
    leaf.rect("metal1", x - right, y + CORE_NPN_HEAD_Y[0], x + right, y + CORE_NPN_HEAD_Y[1])


def core_npn_tap(leaf, x, y):
    """Collector and base up to a column line, with Metal2 padded to its minimum area."""
    leaf.via("metal1", "metal3", x, y, 1, 2)
    leaf.rect("metal2", x - 0.15, y - 0.4, x + 0.15, y + 0.4)


def core_npn_emitter_to_vss(leaf, x, y):
    """Metal2 from the emitter down to the rail below the unit."""
    leaf.rect("metal2", x - 0.5, y + CORE_NPN_STRIP_Y - CORE_NPN_PITCH_Y, x + 0.5, y - 0.7)


def draw_core_npn(leaf):
    units = list(gen_core_npn.placement())
    size = 1 + max(row for row, column, role in units)
    right = (size - 1) * CORE_NPN_PITCH_X
    top = (size - 1) * CORE_NPN_PITCH_Y
    npn = leaf.device("npn13G2", Nx=1)

    # units
    for row, column, role in units:
        x, y = core_npn_origin(row, column)
        leaf.place(npn, x, y)
        core_npn_strap(leaf, x, y)

    # active units: emitter to VSS, collector and base onto X or YQ
    for row, column, role in units:
        if role == "dummy":
            continue
        x, y = core_npn_origin(row, column)
        core_npn_emitter_to_vss(leaf, x, y)
        core_npn_tap(leaf, x + CORE_NPN_LINE_X[CORE_NPN_NET[role]], y + CORE_NPN_TAP_Y)

    # dummies: collector and base down to the tie strip
    for row, column, role in units:
        if role == "dummy":
            x, y = core_npn_origin(row, column)
            leaf.rect("metal1", x + CORE_NPN_STRAP_X[0], core_npn_strip_y(row), x + CORE_NPN_STRAP_X[1], y + CORE_NPN_BASE[2])

    # dummy emitters, one connection each
    for row, column, role in units:
        if role == "dummy":
            x, y = core_npn_origin(row, column)
            core_npn_emitter_to_vss(leaf, x, y)

    # tie strips and VSS rails between rows, joined by spines at both sides
    half_strip = CORE_NPN_STRIP_HEIGHT / 2
    half_rail = CORE_NPN_RAIL_HEIGHT / 2
    for row in range(size + 1):
        y = core_npn_strip_y(row)
        leaf.ptap(-4.8, y - half_strip, right + 9.6, CORE_NPN_STRIP_HEIGHT)
        leaf.rect("metal2", -6.0, y - half_rail, right + 6.0, y + half_rail)
        for column in range(-1, size):
            leaf.via("metal1", "metal2", column * CORE_NPN_PITCH_X + CORE_NPN_PITCH_X / 2, y, 4, 1)
    bottom_strip, top_strip = core_npn_strip_y(0), core_npn_strip_y(size)
    for x in (-6.0, right + 5.0):
        leaf.rect("metal2", x, bottom_strip - half_rail, x + 1.0, top_strip + half_rail)
    leaf.label("VSS", "metal2", -6.0, bottom_strip - half_rail, -5.0, top_strip + half_rail)

    # column lines on Metal3: X up to its bus above the array, YQ down to its bus below
    half_line = CORE_NPN_LINE_WIDTH / 2
    x_bus = top_strip + 2.0
    yq_bus = bottom_strip - 2.0
    for column in range(1, size - 1):
        x = column * CORE_NPN_PITCH_X
        leaf.rect("metal3", x + CORE_NPN_LINE_X["X"] - half_line, CORE_NPN_PITCH_Y + CORE_NPN_UNIT_Y[0],
                  x + CORE_NPN_LINE_X["X"] + half_line, x_bus)
        leaf.rect("metal3", x + CORE_NPN_LINE_X["YQ"] - half_line, yq_bus,
                  x + CORE_NPN_LINE_X["YQ"] + half_line, top - CORE_NPN_PITCH_Y + CORE_NPN_UNIT_Y[1])
    first = CORE_NPN_PITCH_X + CORE_NPN_LINE_X["YQ"] - half_line
    last = right - CORE_NPN_PITCH_X + CORE_NPN_LINE_X["X"] + half_line
    leaf.rect("metal3", first, x_bus, last, x_bus + 1.0)
    leaf.rect("metal3", first, yq_bus - 1.0, last, yq_bus)
    leaf.label("X", "metal3", first, x_bus, first + 2.0, x_bus + 1.0)
    leaf.label("YQ", "metal3", first, yq_bus - 1.0, first + 2.0, yq_bus)


CURV_PITCH_X = 10.0
CURV_PITCH_Y = 9.6
CURV_COLUMNS = 4
CURV_ROWS = 4
CURV_LINE_E3 = 4.4
CURV_LINE_IQ4 = 5.6
CURV_LEFT = -5.0
CURV_RIGHT = CURV_COLUMNS * CURV_PITCH_X - 2.5
CURV_CONTACT = 0.16


def curv_is_q3(row, column):
    return (row + column) % 2 == 0


def curv_contacts(leaf, x1, x2, y):
    """A row of gate contacts between x1 and x2, centred on y."""
    count = int((x2 - x1 - CURV_CONTACT) // 0.36) + 1
    start = (x1 + x2) / 2 - ((count - 1) * 0.36 + CURV_CONTACT) / 2
    for i in range(count):
        x = start + i * 0.36
        leaf.rect("cont", x, y - CURV_CONTACT / 2, x + CURV_CONTACT, y + CURV_CONTACT / 2)


def curv_npn_array(leaf):
    npn = leaf.device("npn13G2", Nx=1)
    top = (CURV_ROWS - 1) * CURV_PITCH_Y

    for row in range(CURV_ROWS):
        for column in range(CURV_COLUMNS):
            x, y = column * CURV_PITCH_X, row * CURV_PITCH_Y
            leaf.place(npn, x, y)

            # collector and base strapped beside the emitter
            for side in (-1, 1):
                leaf.rect("metal1", x + side * 0.675, y - 1.26, x + side * 0.925, y + 1.25)

            line = CURV_LINE_E3 if curv_is_q3(row, column) else CURV_LINE_IQ4
            leaf.rect("metal1", x + 0.675, y + 0.98, x + line + 0.2, y + 1.28)
            leaf.via("metal1", "metal2", x + line, y + 1.13)

    # substrate ties below every row and above the last
    strips = [row * CURV_PITCH_Y - 5.03 for row in range(CURV_ROWS)] + [top + 4.45]
    for bottom in strips:
        leaf.ptap(-4.0, bottom, CURV_COLUMNS * CURV_PITCH_X + 0.5, 1.0)
    return strips, top


def curv_sink(leaf, strips):
    """The hot-end sinks below the first two columns, each one unit with its collector and base on its tap: the
    sink of VREF with its emitter on RT, the sink of VPTAT with its emitter on ground. A tie strip of their own
    runs below them, joined to the array's first strip on Metal1 at the left."""
    y = -CURV_PITCH_Y
    strip = y - 5.03
    for column, tap, emitter in ((0, "TAP", "RT"), (1, "PTAP", None)):
        x = column * CURV_PITCH_X
        leaf.place(leaf.device("npn13G2", Nx=1), x, y)
        for side in (-1, 1):
            leaf.rect("metal1", x + side * 0.675, y - 1.26, x + side * 0.925, y + 1.25)
        leaf.rect("metal1", x - 0.925, y + 0.98, x + 0.925, y + 1.28)
        leaf.label(tap, "metal1", x + 0.675, y - 1.26, x + 0.925, y + 1.25)

        # emitter down on Metal2, to a pin short of the tie strip or onto it
        if emitter:
            leaf.rect("metal2", x - 0.3, strip + 1.6, x + 0.3, y - 0.7)
            leaf.label(emitter, "metal2", x - 0.3, strip + 1.6, x + 0.3, strip + 2.2)
        else:
            leaf.rect("metal2", x - 0.3, strip + 0.2, x + 0.3, y - 0.7)
            leaf.via("metal1", "metal2", x, strip + 0.5, 2, 1)

    leaf.ptap(-4.0, strip, CURV_PITCH_X + 10.0, 1.0)
    leaf.rect("metal1", -3.9, strip + 0.2, -3.4, strips[0] + 0.8)


def draw_core_curv(leaf):
    strips, top = curv_npn_array(leaf)
    curv_sink(leaf, strips)
    bus_iq4 = top + 6.6
    bus_e3 = top + 7.8

    # collector lines up to the buses
    for column in range(CURV_COLUMNS):
        x = column * CURV_PITCH_X
        leaf.rect("metal2", x + CURV_LINE_E3 - 0.2, 0.6, x + CURV_LINE_E3 + 0.2, bus_e3 + 0.3)
        leaf.via("metal2", "metal3", x + CURV_LINE_E3, bus_e3)
        leaf.rect("metal2", x + CURV_LINE_IQ4 - 0.2, 0.6, x + CURV_LINE_IQ4 + 0.2, bus_iq4 + 0.3)
        leaf.via("metal2", "metal3", x + CURV_LINE_IQ4, bus_iq4)
    last = (CURV_COLUMNS - 1) * CURV_PITCH_X
    leaf.rect("metal3", CURV_LEFT - 0.3, bus_iq4 - 0.3, last + CURV_LINE_IQ4 + 0.3, bus_iq4 + 0.3)
    leaf.rect("metal3", CURV_LINE_E3 - 0.3, bus_e3 - 0.3, CURV_RIGHT + 0.3, bus_e3 + 0.3)

    # weak-inversion pair, abba
    tie = bus_e3 + 1.0
    leaf.ptap(-4.0, tie, CURV_COLUMNS * CURV_PITCH_X + 0.5, 1.0)
    rail_e3 = tie + 2.0
    rail_iq4 = rail_e3 + 0.9
    rail_ie = rail_e3 + 1.8
    base = rail_e3 + 2.8
    nmos = leaf.device("nmosHV", w="5u", l="2u", ng=1)
    first = 8.0
    pitch = 4.0
    width = 2.68
    terminals = {"e3": [], "IQ4": [], "ie": []}
    for i, name in enumerate("ABBA"):
        x = first + i * pitch
        mirrored = i >= 2
        if mirrored:
            leaf.place(nmos, x + width, base, 2, True)
        else:
            leaf.place(nmos, x, base)
        source, drain = (x + 2.53, x + 0.15) if mirrored else (x + 0.15, x + 2.53)
        if name == "A":
            terminals["e3"].append(source)
            leaf.rect("metal1", drain - 0.15, base + 4.7, drain + 0.15, base + 5.63)
        else:
            terminals["IQ4"].append(source)
            terminals["ie"].append(drain)

        # gate contact above the channel
        leaf.rect("gatpoly", x + 0.34, base + 5.0, x + 2.34, base + 5.75)
        curv_contacts(leaf, x + 0.34 + 0.1, x + 2.34 - 0.1, base + 5.48)
    leaf.rect("thickgateox", first - 0.6, base - 0.52, first + 3 * pitch + width + 0.6, base + 6.1)
    leaf.rect("metal1", first - 0.2, base + 5.33, first + 3 * pitch + width + 0.2, base + 5.63)
    leaf.label("IQ3", "metal1", first - 0.2, base + 5.33, first + 0.4, base + 5.63)

    rails = {"e3": rail_e3, "IQ4": rail_iq4, "ie": rail_ie}
    for net, xs in terminals.items():
        for x in xs:
            leaf.rect("metal1", x - 0.15, rails[net] - 0.2, x + 0.15, base + 0.3)
            leaf.via("metal1", "metal2", x, rails[net])
    riser = first + 3 * pitch + width + 1.5
    leaf.rect("metal2", min(terminals["e3"]) - 0.3, rail_e3 - 0.2, CURV_RIGHT + 0.2, rail_e3 + 0.2)
    leaf.rect("metal2", CURV_LEFT - 0.2, rail_iq4 - 0.2, max(terminals["IQ4"]) + 0.3, rail_iq4 + 0.2)
    leaf.rect("metal2", min(terminals["ie"]) - 0.3, rail_ie - 0.2, riser + 0.2, rail_ie + 0.2)
    leaf.label("IQ4", "metal2", CURV_LEFT - 0.2, rail_iq4 - 0.2, CURV_LEFT + 0.6, rail_iq4 + 0.2)

    # pair rails down to the npn buses
    leaf.rect("metal2", CURV_RIGHT - 0.2, bus_e3, CURV_RIGHT + 0.2, rail_e3 + 0.2)
    leaf.via("metal2", "metal3", CURV_RIGHT, bus_e3)
    leaf.rect("metal2", CURV_LEFT - 0.2, bus_iq4, CURV_LEFT + 0.2, rail_iq4 + 0.2)
    leaf.via("metal2", "metal3", CURV_LEFT, bus_iq4)

    # emitter spines and their ties
    for column in range(CURV_COLUMNS):
        x = column * CURV_PITCH_X
        leaf.rect("metal2", x - 0.3, strips[0] + 0.2, x + 0.3, tie + 0.8)
        for bottom in strips + [tie]:
            leaf.via("metal1", "metal2", x, bottom + 0.5, 2, 1)
    leaf.label("VSS", "metal1", -3.5, strips[0] + 0.2, -2.5, strips[0] + 0.8)

    # mirror into the output
    origin = riser - 11.5
    low = base + 5.63 + 3.5
    pmos = leaf.device("pmosHV", w="2u", l="10u", ng=1)
    leaf.place(pmos, origin, low)
    leaf.place(pmos, origin, low + 5.0, 0, True)
    leaf.rect("psd", origin - 0.18, low - 0.4, origin + 10.86, low + 5.4)
    leaf.rect("gatpoly", origin + 0.34, low + 2.0, origin + 10.34, low + 3.0)
    curv_contacts(leaf, origin + 0.6, origin + 10.1, low + 2.5)
    leaf.rect("metal1", origin + 0.5, low + 2.35, riser + 0.2, low + 2.65)
    leaf.rect("metal1", origin + 10.45, low + 1.9, origin + 10.61, low + 2.65)
    leaf.via("metal1", "metal2", riser, low + 2.5)
    leaf.rect("metal2", riser - 0.2, rail_ie, riser + 0.2, low + 2.6)

    leaf.rect("metal1", origin + 10.38, low + 4.7, origin + 10.68, low + 6.0)
    leaf.via("metal1", "metal2", origin + 10.53, low + 5.75)
    leaf.rect("metal2", origin + 10.2, low + 5.5, origin + 11.2, low + 6.0)
    leaf.label("VREF", "metal2", origin + 10.2, low + 5.5, origin + 11.2, low + 6.0)

    # sources and well tie on the rail
    leaf.rect("metal1", origin - 0.9, low, origin - 0.4, low + 5.0)
    leaf.rect("metal1", origin - 0.9, low + 0.7, origin + 0.23, low + 1.3)
    leaf.rect("metal1", origin - 0.9, low + 3.7, origin + 0.23, low + 4.3)
    leaf.place(leaf.device("ntap1", w="1u", l="5u"), origin - 2.6, low)
    leaf.rect("metal1", origin - 1.8, low + 2.0, origin - 0.8, low + 3.0)
    leaf.rect("nwell", origin - 3.0, low - 0.8, origin + 11.4, low + 5.8)
    leaf.rect("thickgateox", origin - 0.62, low - 0.62, origin + 11.3, low + 5.62)
    leaf.label("VREG", "metal1", origin - 0.9, low + 1.5, origin - 0.4, low + 3.5)


# core puts circuits/ on the path

RES_STRINGS = res_netlist.STRINGS
# two dummies a row, one at each end
RES_ROWS = len(RES_STRINGS) * res_netlist.DUMMIES // 2
RES_PITCH = 3.0
RES_ROW_PITCH = 51.0
RES_BOTTOM_END = -0.28
RES_TOP_END = 38.52

# r1 links span many columns, so its tracks and risers are wide to keep their resistance out of the ratios
RES_TRACK_OFFSET = [1.6, 3.3, 4.2, 5.1]
RES_TRACK_WIDTH = [2.0, 0.36, 0.36, 0.36]
RES_RISER_WIDTH = [2.0, 0.5, 0.5, 0.5]
RES_RISER_VIAS = [3, 1, 1, 1]
RES_EDGE_OFFSET = [0.0, 2.4, 3.6, 4.8]


def res_row_counts(count):
    """Units of one string in each row, extras placed symmetrically about the middle row."""
    counts = [count // RES_ROWS] * RES_ROWS
    order = sorted(range(RES_ROWS), key=lambda row: (abs(row - (RES_ROWS - 1) / 2), row))
    extra = count % RES_ROWS
    for row in (order if extra % 2 else order[::-1])[:extra]:
        counts[row] += 1
    return counts


def res_rows():
    """The string index of every active unit, row by row, left to right."""
    per_row = [res_row_counts(item.units) for item in RES_STRINGS]
    rows = []
    for row in range(RES_ROWS):
        units = []
        for index, counts in enumerate(per_row):
            count = counts[row]
            units += [((k + 0.5) / count, index) for k in range(count)]
        rows.append([index for _, index in sorted(units)])
    return rows


def res_track_y(row, side, index):
    base = row * RES_ROW_PITCH
    if side == "top":
        return base + 38.85 + RES_TRACK_OFFSET[index]
    return base - 0.61 - RES_TRACK_OFFSET[index]


def res_end_y(row, side):
    return row * RES_ROW_PITCH + (RES_TOP_END if side == "top" else RES_BOTTOM_END)


def res_drop(leaf, x, row, side, index):
    """Metal1 from a unit end to its string's track, with the via."""
    end = res_end_y(row, side)
    track = res_track_y(row, side, index)
    low, high = (end, track + 0.2) if track > end else (track - 0.2, end)
    leaf.rect("metal1", x - 0.4, low, x + 0.4, high)
    leaf.via("metal1", "metal2", x, track, 2, 1)


def res_track(leaf, x1, x2, row, side, index):
    y = res_track_y(row, side, index)
    half = RES_TRACK_WIDTH[index] / 2
    leaf.rect("metal2", min(x1, x2) - max(half, 0.4), y - half, max(x1, x2) + max(half, 0.4), y + half)


def res_edge(right, width, index):
    return width + 3.5 + RES_EDGE_OFFSET[index] if right else -5.0 - RES_EDGE_OFFSET[index]


def draw_core_res(leaf):
    devices = {item.device: leaf.device(item.device, w=res_netlist.UNIT_W, l=res_netlist.UNIT_L, b=0)
               for item in RES_STRINGS}
    rows = res_rows()
    widest = max(len(units) for units in rows) + 2
    width = widest * RES_PITCH
    height = (RES_ROWS - 1) * RES_ROW_PITCH
    ties = (-2.0, width + 2.0)

    # unit and dummy placement, rows centred on one axis
    centres = []
    for row, units in enumerate(rows):
        y = row * RES_ROW_PITCH
        first = (widest - len(units) - 2) / 2 * RES_PITCH
        xs = [first + (i + 1) * RES_PITCH for i in range(len(units))]
        centres.append([x + 1.0 for x in xs])
        for x, index in zip(xs, units):
            leaf.place(devices[RES_STRINGS[index].device], x, y)

        # a row's end dummies stand for one string's dummies in the netlist
        for x in (first, first + (len(units) + 1) * RES_PITCH):
            leaf.place(devices[RES_STRINGS[row].device], x, y)
            for side in ("top", "bottom"):
                end = res_end_y(row, side)
                tie = ties[0] if x < width / 2 else ties[1]
                leaf.rect("metal1", x + 1.0, end - 0.15, tie, end + 0.15)

    # substrate ties on both sides, joined over every row
    bottom = -6.0
    for x in ties:
        leaf.ptap(x - 0.5, bottom, 1.0, height + 52.0)
    leaf.rect("metal1", -2.42, bottom + 1.0, -1.6, bottom + 3.0)
    leaf.label("VSS", "metal1", -2.42, bottom + 1.0, -1.6, bottom + 3.0)

    # series strings, row by row in a snake
    for index, item in enumerate(RES_STRINGS):
        start_port, end_port = item.top, item.bottom
        path = []
        for row, units in enumerate(rows):
            columns = [i for i, unit_index in enumerate(units) if unit_index == index]
            if row % 2:
                columns.reverse()
            path += [(row, centres[row][i]) for i in columns]

        for k in range(len(path) - 1):
            side = "top" if k % 2 == 0 else "bottom"
            (row_a, x_a), (row_b, x_b) = path[k], path[k + 1]
            res_drop(leaf, x_a, row_a, side, index)
            res_drop(leaf, x_b, row_b, side, index)
            if k + 1 in item.taps:
                y = res_track_y(row_a, side, index)
                leaf.label(item.taps[k + 1], "metal2", x_a - 0.2, y - 0.18, x_a + 0.2, y + 0.18)
            if row_a == row_b:
                res_track(leaf, x_a, x_b, row_a, side, index)
                continue

            # next row through a metal3 riser beside the array
            edge = res_edge(row_a % 2 == 0, width, index)
            res_track(leaf, x_a, edge, row_a, side, index)
            res_track(leaf, x_b, edge, row_b, side, index)
            y_a, y_b = res_track_y(row_a, side, index), res_track_y(row_b, side, index)
            half = RES_RISER_WIDTH[index] / 2
            leaf.rect("metal3", edge - half, y_a - half, edge + half, y_b + half)
            vias = RES_RISER_VIAS[index]
            leaf.via("metal2", "metal3", edge, y_a, vias, vias)
            leaf.via("metal2", "metal3", edge, y_b, vias, vias)

        # ports at the free ends
        ends = [(path[0], "bottom", start_port), (path[-1], "bottom" if len(path) % 2 == 0 else "top", end_port)]
        for (row, x), side, port in ends:
            res_drop(leaf, x, row, side, index)
            leftward = (row % 2 == 0) == (port == start_port)
            y = res_track_y(row, side, index)

            # an end on ground goes down onto the tie strip, which already carries the VSS pin
            if port == "VSS":
                tie = ties[0] if leftward else ties[1]
                res_track(leaf, x, tie, row, side, index)
                leaf.via("metal1", "metal2", tie, y, 2, 1)
                continue

            edge = res_edge(not leftward, width, index)
            res_track(leaf, x, edge, row, side, index)
            leaf.label(port, "metal2", edge - 0.2, y - 0.18, edge + 0.2, y + 0.18)


# rows from the bottom: ground rail, resistor units, tap channel, switches, gate channel, input stages
CORE_TRIM_RAIL = (0.0, 1.0)
CORE_TRIM_UNIT_Y = 2.5
CORE_TRIM_UNIT_GAP = 1.2
CORE_TRIM_ROW_GAP = 2.4
CORE_TRIM_ROW_X = 3.0
CORE_TRIM_TAP_TRACK_Y = 14.0
CORE_TRIM_SWITCH_RAIL = (27.0, 27.8)
CORE_TRIM_SWITCH_Y = 29.0
CORE_TRIM_GATE_TRACK_Y = 40.6
CORE_TRIM_STAGE_Y = 50.0
CORE_TRIM_TRACK_PITCH = 1.0
CORE_TRIM_TRACK_WIDTH = 0.4
CORE_TRIM_WIRE = 0.4
CORE_TRIM_COLUMN_X = 4.0
CORE_TRIM_COLUMN_PITCH = 15.0
CORE_TRIM_EDGE = 1.0

# switch straps and the landing of their verticals, from the switch origin
CORE_TRIM_STRAP_Y = {"lower": (0.8, 3.8), "upper": (6.2, 9.2)}
CORE_TRIM_STRAP_VIA_Y = {"lower": 2.3, "upper": 7.7}
CORE_TRIM_STRAP_X = {"lower": 1.0, "upper": 7.6}
CORE_TRIM_GATE_X = 4.3
CORE_TRIM_GATE_BAR_Y = 10.4

# input stage, from the stage origin
CORE_TRIM_NMOS_Y = 2.0
CORE_TRIM_PMOS_Y = 5.6
CORE_TRIM_VREG_RAIL = (8.6, 9.6)
CORE_TRIM_LOW_Y = 4.0
CORE_TRIM_HIGH_Y = 4.8
CORE_TRIM_OUTPUT_VIA_Y = 4.9
CORE_TRIM_STAGE_X = {"clamp": 0.3, "first": 8.2, "second": 10.4, "driver": 12.1}



def core_trim_size(text):
    """PCell parameters and numbers in um from a netlist size such as 'w=1u l=1u ng=1'."""
    params, numbers = {}, {}
    for item in text.split():
        key, value = item.split("=")
        if key == "ng":
            params[key] = numbers[key] = int(value)
        else:
            params[key] = value
            numbers[key] = float(value.rstrip("u"))
    return params, numbers


def core_trim_via(leaf, bottom, top, x, y, columns=1, rows=1):
    """Via stack with pads on the metals between, which alone would be under the minimum area."""
    leaf.via(bottom, top, x, y, columns, rows)
    levels = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    for metal in levels[levels.index(bottom) + 1:levels.index(top)]:
        leaf.rect(metal, x - 0.22, y - 0.22, x + 0.22, y + 0.22)


def core_trim_contact(leaf, x, y):
    """Contact on a gate poly, with a Metal1 pad tall enough for the minimum area."""
    leaf.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    leaf.rect("metal1", x - 0.13, y - 0.21, x + 0.13, y + 0.21)


def core_trim_vertical(leaf, metal, x, y1, y2):
    half = CORE_TRIM_WIRE / 2
    leaf.rect(metal, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def core_trim_rows():
    """Resistor rows from the left, each with its units in series order and a dummy at either end."""
    rows, x = [], CORE_TRIM_ROW_X
    for string in trim.STRINGS:
        nodes = trim.taps(string)
        for row in string.rows:
            width = float(trim.row_width(row).rstrip("u"))
            units = []
            for position, segment in enumerate(trim.string_segments(string)):
                if segment.row == row:
                    chain = list(reversed(trim.unit_nodes(segment, nodes[position + 1], nodes[position])))
                    units += list(zip(chain[:-1], chain[1:]))
            pitch = width + CORE_TRIM_UNIT_GAP
            rows.append({"name": row, "x": x, "width": width, "pitch": pitch, "units": units})
            x += (len(units) + 2) * pitch - CORE_TRIM_UNIT_GAP + CORE_TRIM_ROW_GAP
    return rows, x - CORE_TRIM_ROW_GAP


def core_trim_resistors(leaf, taps):
    """Serpentine rows of rppd units; taps collects the point where each tap node leaves a row."""
    rows, right = core_trim_rows()
    bottom = (CORE_TRIM_UNIT_Y - 0.43, CORE_TRIM_UNIT_Y - 0.13)
    top = (CORE_TRIM_UNIT_Y + 10.13, CORE_TRIM_UNIT_Y + 10.43)
    tap_nodes = {node for string in trim.STRINGS for node in trim.taps(string)[1:]}

    # ground ties between and beside the rows
    gaps = [rows[0]["x"] - CORE_TRIM_ROW_GAP / 2]
    gaps += [row["x"] + (len(row["units"]) + 2) * row["pitch"] - CORE_TRIM_UNIT_GAP + CORE_TRIM_ROW_GAP / 2
             for row in rows]
    for x in gaps:
        leaf.rect("metal1", x - 0.3, CORE_TRIM_RAIL[0], x + 0.3, top[1])

    for row in rows:
        width, pitch = row["width"], row["pitch"]
        cell = leaf.device("rppd", w=trim.row_width(row["name"]), l=trim.TRIM_L, b=0)
        count = len(row["units"]) + 2
        for slot in range(count):
            leaf.place(cell, row["x"] + slot * pitch, CORE_TRIM_UNIT_Y)

        # dummies: both heads to ground
        for slot in (0, count - 1):
            x = row["x"] + slot * pitch
            leaf.rect("metal1", x + 0.02, CORE_TRIM_RAIL[0], x + width - 0.02, bottom[1])
            if slot == 0:
                leaf.rect("metal1", x - CORE_TRIM_ROW_GAP / 2 - 0.3, top[0], x + width - 0.02, top[1])
            else:
                leaf.rect("metal1", x + 0.02, top[0], x + width + CORE_TRIM_ROW_GAP / 2 + 0.3, top[1])

        # series units, joined alternately at the top and the bottom heads
        for index, (low, high) in enumerate(row["units"]):
            x = row["x"] + (index + 1) * pitch
            start_head = bottom if index % 2 == 0 else top
            end_head = top if index % 2 == 0 else bottom
            if index == 0:
                if low == "VSS":
                    leaf.rect("metal1", x + 0.02, CORE_TRIM_RAIL[0], x + width - 0.02, bottom[1])
                elif low in tap_nodes:
                    taps.setdefault(low, []).append((x + width / 2, sum(start_head) / 2))
            if index + 1 < len(row["units"]):
                leaf.rect("metal1", x + 0.02, end_head[0], x + pitch + width - 0.02, end_head[1])
                joint = x + width + CORE_TRIM_UNIT_GAP / 2
            else:
                joint = x + width / 2
            if high in tap_nodes:
                if end_head is not top:
                    raise ValueError(f"tap {high} ends on a lower head")
                taps.setdefault(high, []).append((joint, sum(end_head) / 2))
    return right + CORE_TRIM_ROW_GAP / 2


def core_trim_switch(leaf, x, lower, upper, drops):
    """One shorting switch; drops collects the landings of its straps, and the gate landing is returned."""
    params, size = core_trim_size(trim.SWITCH)
    y = CORE_TRIM_SWITCH_Y
    leaf.place(leaf.device("nmosHV", **params), x, y)
    finger = size["w"] / size["ng"]
    step = size["l"] + 0.38
    activ = size["ng"] * step + 0.3
    for strip in range(size["ng"] + 1):
        side = "lower" if strip % 2 == 0 else "upper"
        leaf.via("metal1", "metal2", x + 0.15 + strip * step, y + CORE_TRIM_STRAP_VIA_Y[side], 1, 6)
    for side, node in (("lower", lower), ("upper", upper)):
        y1, y2 = CORE_TRIM_STRAP_Y[side]
        leaf.rect("metal2", x - 0.2, y + y1, x + activ + 0.2, y + y2)
        if node == "VSS":
            if side != "lower":
                raise ValueError("a switch has ground on its upper side")
            leaf.rect("metal2", x + 0.3, CORE_TRIM_SWITCH_RAIL[0], x + 1.7, y + y2)
            leaf.via("metal1", "metal2", x + 1.0, sum(CORE_TRIM_SWITCH_RAIL) / 2, 2, 1)
        else:
            strap_x, strap_y = x + CORE_TRIM_STRAP_X[side], y + CORE_TRIM_STRAP_VIA_Y[side]
            core_trim_via(leaf, "metal2", "metal4", strap_x, strap_y)
            drops.setdefault(node, []).append((strap_x, strap_y))

    # gates joined by a poly bar above the active area
    poly_end = 0.34 + (size["ng"] - 1) * step + size["l"]
    bar = (y + finger + 0.18, y + finger + 0.62)
    leaf.rect("gatpoly", x + 0.34, bar[0], x + poly_end, bar[1])
    middle = y + CORE_TRIM_GATE_BAR_Y
    contact = 0.5
    while contact + 0.15 <= poly_end:
        leaf.rect("cont", x + contact - 0.08, middle - 0.08, x + contact + 0.08, middle + 0.08)
        contact += 0.5
    leaf.rect("metal1", x + 0.3, middle - 0.18, x + contact - 0.5 + 0.2, middle + 0.18)
    leaf.rect("thickgateox", x - 0.27, y - 0.52, x + activ + 0.27, bar[1] + 0.34)
    leaf.via("metal1", "metal2", x + CORE_TRIM_GATE_X, middle)
    return x + CORE_TRIM_GATE_X, middle


def core_trim_inverter(leaf, x, y, nmos, pmos):
    """NMOS below, PMOS above, one poly gate through both; returns the gate and output x."""
    n_params, n_size = core_trim_size(nmos)
    p_params, p_size = core_trim_size(pmos)
    length = n_size["l"]
    leaf.place(leaf.device("nmosHV", **n_params), x, y + CORE_TRIM_NMOS_Y)
    leaf.place(leaf.device("pmosHV", **p_params), x, y + CORE_TRIM_PMOS_Y)
    n_top = y + CORE_TRIM_NMOS_Y + n_size["w"]
    p_top = y + CORE_TRIM_PMOS_Y + p_size["w"]
    left, gate, right = x + 0.15, x + 0.34 + length / 2, x + length + 0.53


    leaf.rect("gatpoly", x + 0.34, n_top + 0.1, x + 0.34 + length, y + CORE_TRIM_PMOS_Y - 0.1)
    leaf.rect("metal1", left - 0.08, y + CORE_TRIM_RAIL[1] - 0.1, left + 0.08, y + CORE_TRIM_NMOS_Y + 0.1)
    leaf.rect("metal1", left - 0.08, p_top - 0.1, left + 0.08, y + CORE_TRIM_VREG_RAIL[0] + 0.1)
    leaf.rect("metal1", right - 0.08, n_top - 0.1, right + 0.08, y + CORE_TRIM_PMOS_Y + 0.1)
    return gate, right


def core_trim_stage(leaf, x, y, pin):
    """Clamp, keeper and three inverters of one trim input; returns the output landing."""
    clamp_params, clamp = core_trim_size(trim.CLAMP)
    keeper_params, keeper = core_trim_size(trim.KEEPER)
    low, high = y + CORE_TRIM_LOW_Y, y + CORE_TRIM_HIGH_Y

    # clamp with its gate on VREG
    clamp_x = x + CORE_TRIM_STAGE_X["clamp"]
    leaf.place(leaf.device("nmosHV", **clamp_params), clamp_x, y + CORE_TRIM_NMOS_Y)
    clamp_top = y + CORE_TRIM_NMOS_Y + clamp["w"]
    clamp_gate = clamp_x + 0.34 + clamp["l"] / 2
    inner = clamp_x + clamp["l"] + 0.53
    leaf.rect("gatpoly", clamp_x + 0.34, clamp_top + 0.1, clamp_x + 0.34 + clamp["l"], clamp_top + 0.66)
    core_trim_contact(leaf, clamp_gate, clamp_top + 0.42)
    leaf.via("metal1", "metal2", clamp_gate, clamp_top + 0.42)
    core_trim_vertical(leaf, "metal2", clamp_gate, clamp_top + 0.42, y + sum(CORE_TRIM_VREG_RAIL) / 2)
    leaf.via("metal1", "metal2", clamp_gate, y + sum(CORE_TRIM_VREG_RAIL) / 2)

    # pin on the clamp drain
    pin_x, pin_y = clamp_x + 0.15, y + CORE_TRIM_NMOS_Y + clamp["w"] / 2
    leaf.via("metal1", "metal2", pin_x, pin_y)
    leaf.rect("metal2", pin_x - 0.45, pin_y - 0.9, pin_x + 0.25, pin_y + 0.9)
    leaf.label(pin, "metal2", pin_x - 0.45, pin_y - 0.9, pin_x + 0.25, pin_y + 0.9)

    # keeper, its drain over the clamp source
    keeper_x = inner - 0.15
    leaf.place(leaf.device("pmosHV", **keeper_params), keeper_x, y + CORE_TRIM_PMOS_Y)
    keeper_top = y + CORE_TRIM_PMOS_Y + keeper["w"]
    keeper_gate = keeper_x + 0.34 + keeper["l"] / 2
    keeper_source = keeper_x + keeper["l"] + 0.53
    leaf.rect("metal1", inner - 0.08, clamp_top - 0.1, inner + 0.08, keeper_top)
    leaf.rect("gatpoly", keeper_gate - 0.2, high - 0.18, keeper_gate + 0.2, y + CORE_TRIM_PMOS_Y - 0.1)
    core_trim_contact(leaf, keeper_gate, high)
    leaf.rect("metal1", keeper_source - 0.08, keeper_top - 0.1, keeper_source + 0.08,
              y + CORE_TRIM_VREG_RAIL[0] + 0.1)

    # three inverters: clamp node to bar, bar to bit, bit to the switch gate
    first_gate, _ = core_trim_inverter(leaf, x + CORE_TRIM_STAGE_X["first"], y, trim.FIRST_N, trim.FIRST_P)
    second_gate, bit = core_trim_inverter(leaf, x + CORE_TRIM_STAGE_X["second"], y, trim.SECOND_N,
                                          trim.SECOND_P)
    driver_gate, output = core_trim_inverter(leaf, x + CORE_TRIM_STAGE_X["driver"], y, trim.DRIVER_N,
                                             trim.DRIVER_P)
    core_trim_contact(leaf, first_gate, low)
    core_trim_contact(leaf, second_gate, high)
    core_trim_contact(leaf, driver_gate, low)
    leaf.rect("metal1", inner - 0.08, low - 0.15, first_gate, low + 0.15)
    leaf.rect("metal1", keeper_gate, high - 0.15, second_gate, high + 0.15)
    leaf.rect("metal1", bit - 0.08, low - 0.15, driver_gate, low + 0.15)

    core_trim_via(leaf, "metal1", "metal4", output, y + CORE_TRIM_OUTPUT_VIA_Y)

    # one implant over the PMOS row, whose own implants sit closer than their spacing
    _, driver = core_trim_size(trim.DRIVER_P)
    leaf.rect("psd", keeper_x - 0.18, y + CORE_TRIM_PMOS_Y - 0.4, output + 0.33,
              y + CORE_TRIM_PMOS_Y + driver["w"] + 0.4)
    return output, y + CORE_TRIM_OUTPUT_VIA_Y


def core_trim_channel(leaf, first_y, order, lower, upper, lower_metal, upper_metal, ends=None):
    """Horizontal Metal3 tracks, one a net, with straight verticals down and up to their landings."""
    ends = ends or {}
    for index, net in enumerate(order):
        track = first_y + index * CORE_TRIM_TRACK_PITCH
        points = lower.get(net, []) + upper.get(net, [])
        xs = [x for x, _ in points] + ([ends[net]] if net in ends else [])
        half = CORE_TRIM_TRACK_WIDTH / 2
        leaf.rect("metal3", min(xs) - 0.3, track - half, max(xs) + 0.3, track + half)
        for x, y in lower.get(net, []):
            core_trim_vertical(leaf, lower_metal, x, y, track)
            core_trim_via(leaf, lower_metal, "metal3", x, track)
        for x, y in upper.get(net, []):
            core_trim_vertical(leaf, upper_metal, x, track, y)
            core_trim_via(leaf, "metal3", upper_metal, x, track)


def draw_core_trim(leaf):
    # resistor rows and their ground rail
    heads = {}
    right = core_trim_resistors(leaf, heads)
    for points in heads.values():
        for x, y in points:
            leaf.via("metal1", "metal2", x, y)
    width = right + CORE_TRIM_EDGE + 1.0

    # switches in table order, each at its own column
    straps, gates = {}, {}
    for index, segment in enumerate(trim.SEGMENTS):
        string = next(s for s in trim.STRINGS if s.name == segment.string)
        nodes = trim.taps(string)
        position = trim.string_segments(string).index(segment)
        x = CORE_TRIM_COLUMN_X + index * CORE_TRIM_COLUMN_PITCH
        gate_point = core_trim_switch(leaf, x, nodes[position], nodes[position + 1], straps)
        gates.setdefault(trim.gate(segment.bit), []).append(gate_point)

    # input stages in bit order, the level stages over the level switches
    outputs = {}
    stage_left = CORE_TRIM_COLUMN_X - 0.8
    stage_right = CORE_TRIM_COLUMN_X + (len(trim.BITS) - 1) * CORE_TRIM_COLUMN_PITCH + 14.0
    for index, (bit, pin) in enumerate(trim.BITS):
        x = CORE_TRIM_COLUMN_X + index * CORE_TRIM_COLUMN_PITCH
        outputs.setdefault(trim.gate(bit), []).append(core_trim_stage(leaf, x, CORE_TRIM_STAGE_Y, pin))
    y = CORE_TRIM_STAGE_Y
    leaf.rect("nwell", stage_left, y + CORE_TRIM_PMOS_Y - 0.62, stage_right, y + CORE_TRIM_VREG_RAIL[1] + 0.3)
    leaf.rect("thickgateox", stage_left, y + CORE_TRIM_NMOS_Y - 0.6, stage_right,
                          y + CORE_TRIM_PMOS_Y + 2.62)
    leaf.rect("metal1", stage_left, y + CORE_TRIM_VREG_RAIL[0], stage_right, y + CORE_TRIM_VREG_RAIL[1])
    leaf.label("VREG", "metal1", stage_left, y + CORE_TRIM_VREG_RAIL[0], stage_left + 2.0,
               y + CORE_TRIM_VREG_RAIL[1])
    for index in range(len(trim.BITS)):
        x = CORE_TRIM_COLUMN_X + index * CORE_TRIM_COLUMN_PITCH
        leaf.place(leaf.device("ntap1", w="1u", l="1u"), x + 3.0, y + CORE_TRIM_VREG_RAIL[0])
        leaf.ptap(x + 4.0, y + CORE_TRIM_RAIL[0])
        leaf.ptap(x + 13.9, y + CORE_TRIM_RAIL[0])

    # tap channel: Metal2 down to the heads, Metal4 up to the switch straps
    order = [node for string in trim.STRINGS for node in trim.taps(string)[1:]]
    ports = {string.port: width for string in trim.STRINGS}
    core_trim_channel(leaf, CORE_TRIM_TAP_TRACK_Y, order, heads, straps, "metal2", "metal4", ports)
    for string in trim.STRINGS:
        track = CORE_TRIM_TAP_TRACK_Y + order.index(string.port) * CORE_TRIM_TRACK_PITCH
        half = CORE_TRIM_TRACK_WIDTH / 2
        leaf.label(string.port, "metal3", width - 1.0, track - half, width, track + half)

    # gate channel: Metal2 down to the switch gates, Metal4 up to the stage outputs
    order = [trim.gate(bit) for bit, _ in trim.BITS]
    core_trim_channel(leaf, CORE_TRIM_GATE_TRACK_Y, order, gates, outputs, "metal2", "metal4")

    # ground rails, their ties and the edge straps that join them
    for y1, y2 in (CORE_TRIM_RAIL, CORE_TRIM_SWITCH_RAIL,
                   (CORE_TRIM_STAGE_Y + CORE_TRIM_RAIL[0], CORE_TRIM_STAGE_Y + CORE_TRIM_RAIL[1])):
        leaf.rect("metal1", 0.0, y1, width, y2)
        for x in (CORE_TRIM_EDGE, width - CORE_TRIM_EDGE):
            leaf.via("metal1", "metal2", x, (y1 + y2) / 2, 2, 2)
    for x in (CORE_TRIM_EDGE, width - CORE_TRIM_EDGE):
        leaf.rect("metal2", x - 0.4, CORE_TRIM_RAIL[0], x + 0.4, CORE_TRIM_STAGE_Y + CORE_TRIM_RAIL[1])
    x = 2.0
    while x + 1.0 < width:
        leaf.ptap(x, CORE_TRIM_RAIL[0])
        x += 12.0
    for index in range(len(trim.SEGMENTS) + 1):
        x = CORE_TRIM_COLUMN_X + index * CORE_TRIM_COLUMN_PITCH - 3.7
        leaf.ptap(x, sum(CORE_TRIM_SWITCH_RAIL) / 2 - 0.5)
    leaf.label("VSS", "metal1", 0.0, CORE_TRIM_RAIL[0], 2.0, CORE_TRIM_RAIL[1])


DRAWERS = {"core_npn": draw_core_npn, "core_curv": draw_core_curv, "core_res": draw_core_res,
           "core_trim": draw_core_trim}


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
